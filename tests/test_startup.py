# =============================================================================
# test_startup.py    start-up bench wait against the sequencer's
# =============================================================================
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def constant(path, pattern):
    found = re.findall(pattern, (ROOT / path).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path}: {len(found)} matches of {pattern}"
    return int(found[0])


def test_bench_wait_is_the_sequencers():
    bench = constant("benches/startup.sp", r"^let settle_cycles = (\d+)\s*$")
    logic = constant("rtl/edern_ctrl.sv", r"localparam int SETTLE_CYCLES = (\d+);")
    assert bench == logic

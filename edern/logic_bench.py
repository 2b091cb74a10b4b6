# =============================================================================
# logic_bench.py    Icarus testbenches and reset test of edern_ctrl
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

from edern.spice import ROOT

RTL = ("rtl/edern_ctrl.sv", "rtl/edern_health.sv")

# Testbench top, its sources and the cases that it must report
BENCHES = {
    "edern_ctrl_tb": (
        ("tests/logic/edern_slow_model.sv", "tests/logic/edern_ctrl_tb.sv"),
        ("search_t16_1p34", "search_t16_2p00", "search_t16_2p84",
         "code0_kept", "code0_short", "code31_1p99", "code31_2p05", "code31_long", "code0_phases",
         "stall_search_high", "stall_search_low", "stall_run_high", "stall_run_low",
         "stall_at_start", "stall_in_warmup",
         "release_phases", "drop_in_search", "drop_in_run", "run_levels", "latency",
         "count_saturated", "code31_over", "code31_under", "code0_over", "code0_under",
         "outputs_on_clock"),
    ),
    "edern_health_tb": (
        ("tests/logic/edern_slow_model.sv", "tests/logic/edern_health_tb.sv"),
        ("rct_38", "rct_39", "apt_682", "apt_683", "stuck_stream", "biased_p75", "silent_loop",
         "drop_in_startup", "mode_xor", "mode_xor_stuck", "mode_latched", "health_fail_sticky",
         "unbiased_stream", "jitter_40ns"),
    ),
    "edern_ctrl_reset_tb": (
        ("tests/logic/edern_slow_model.sv", "tests/logic/edern_ctrl_reset_tb.sv"),
        ("reset_en_low", "reset_release"),
    ),
}
RESET_CASES = ("reset_en_low", "reset_release")

END_LINE = "end of bench"
CASE_LINE = re.compile(r"case (\w+) (PASS|FAIL)((?: \w+=\S+)*)")
MINUTES = 5


class BenchError(RuntimeError):
    pass


def parse_log(text, expected):
    """Case results of one testbench log, as {name: (passed, {key: value})}.

    Every expected case must appear exactly once, every line that starts
    with "case" must parse, and the log must reach its end line.
    """
    results = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == END_LINE:
            ended = True
        if not line.startswith("case"):
            continue
        match = CASE_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"unparsed case line: {line!r}")
        name, verdict, fields = match.groups()
        if name in results:
            raise BenchError(f"case {name} reported twice")
        values = dict(field.split("=", 1) for field in fields.split())
        results[name] = (verdict == "PASS", values)
    if not ended:
        raise BenchError("the testbench stopped before its end line")
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    unexpected = [name for name in results if name not in expected]
    if unexpected:
        raise BenchError(f"unexpected case {', '.join(unexpected)}")
    return results


def summarize(results):
    """failures and reset_unknowns over every case of every testbench."""
    failures = sum(1 for passed, _ in results.values() if not passed)
    unknowns = 0
    for name in RESET_CASES:
        try:
            unknowns += int(results[name][1]["unknowns"])
        except (KeyError, ValueError):
            raise BenchError(f"case {name} has no unknowns count") from None
    return failures, unknowns


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran past {MINUTES} minutes") from None
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}: {text.strip()[-400:]}")
    return result.stdout


def run_bench(folder, top, sources, expected):
    image = folder / f"{top}.vvp"
    files = [str(ROOT / path) for path in RTL + sources]
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + files, folder, f"{top}.compile.log")
    return parse_log(run(["vvp", "-n", str(image)], folder, f"{top}.log"), expected)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench")
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, (sources, expected) in BENCHES.items():
        results.update(run_bench(folder, top, sources, expected))

    for name, (passed, values) in results.items():
        fields = " ".join(f"{key}={value}" for key, value in values.items())
        print(f"{'PASS' if passed else 'FAIL'}  {name:<18} {fields}")
    failures, unknowns = summarize(results)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

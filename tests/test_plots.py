# =============================================================================
# test_plots.py    trim-log reader of the datasheet plots
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def log_of(periods):
    lines = ["trim run", "ts_code0_us = 2.88"]
    lines += [f"period of code {code}: {value} us" for code, value in enumerate(periods)]
    return "\n".join(lines)


def test_periods_in_code_order():
    periods = [3.0 - 0.05 * code for code in range(32)]
    values = plots.trim_periods(log_of(periods))
    assert values[0] == pytest.approx(3.0)
    assert values[31] == pytest.approx(1.45)
    assert values[16] > values[17]


def test_code_written_as_real():
    text = "\n".join(f"period of code {float(code):e}: 2.0 us" for code in range(32))
    assert len(plots.trim_periods(text)) == 32


def test_missing_code_fails():
    with pytest.raises(ValueError):
        plots.trim_periods(log_of([2.0] * 31))


def test_unmeasured_period_fails():
    periods = [2.0] * 32
    periods[5] = -1e6
    with pytest.raises(ValueError):
        plots.trim_periods(log_of(periods))

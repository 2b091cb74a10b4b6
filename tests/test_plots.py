# =============================================================================
# test_plots.py    trim-log reader of the datasheet plots
# =============================================================================
import importlib.util
from pathlib import Path

import numpy as np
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


def test_bench_figures_read():
    text = "sigma_ratio = 7.6\nts_us = 2.01279\ncomparator_pole_mhz = 2.38611\ncode = 13\n"
    figures = plots.bench_figures(text, ("ts_us", "comparator_pole_mhz"))
    assert figures == {"ts_us": pytest.approx(2.01279), "comparator_pole_mhz": pytest.approx(2.38611)}


@pytest.mark.parametrize("text", ["ts_us = 2.0\n", "ts_us = 2.0\ncomparator_pole_mhz = -1\n",
                                  "ts_us = 2.0\ncomparator_pole_mhz = nan\n", ""])
def test_missing_or_bad_bench_figure_fails(text):
    with pytest.raises(ValueError):
        plots.bench_figures(text, ("ts_us", "comparator_pole_mhz"))


def test_weight_envelope():
    ts, pole = 2e-6, 2e6
    assert plots.weight_envelope(1 / ts, ts, pole) == pytest.approx(16 / (1 + (0.25) ** 2))
    assert plots.weight_envelope(pole, ts, pole) == pytest.approx(8.0)
    # The weight is zero at 2/T_S, but its envelope is not.
    assert plots.weight_envelope(2 / ts, ts, pole) == pytest.approx(16 / (1 + 0.5 ** 2))
    assert plots.weight_envelope(0.1 / ts, ts, pole) == pytest.approx(16 * np.sin(np.pi * 0.05) ** 4, rel=1e-3)

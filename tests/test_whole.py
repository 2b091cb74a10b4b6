# =============================================================================
# test_whole.py    whole-bench figures on made-up waveforms
# =============================================================================
import numpy as np
import pytest

from edern.waves import crossings, mean_between, read_table
from edern.whole import CODE_SIGNALS, SIGNALS, judge, main

VDD = 1.8
STEP = 0.1e-9
T_EN = 2e-6
T_RUN = 10e-6
T_S = 2e-6
T_TFF = 43.3e-9
LAG = 190e-9
T_PRE = T_EN + 4e-6
I_PD = 10.4e-6


def square(time, period, start, phase=0.0):
    """1.8 V square wave of 50% duty from start, with 0.2 ns edges."""
    position = ((time - start) / period + phase) % 1.0
    wave = np.where(position < 0.5, VDD, 0.0)
    wave[time < start] = 0.0
    return wave


def step(time, at):
    """Low, then high from at; at may be a (rise, fall) pair or None."""
    if at is None:
        return np.zeros_like(time)
    rise, fall = at if isinstance(at, tuple) else (at, np.inf)
    return ((time >= rise) & (time < fall)) * VDD


def pulse(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


def make_table(stuck_bit=None, cal_level=0.0, first_edge=T_RUN + 0.3e-6, stop=T_RUN + 11e-6,
               glitch=None, fail_at=None, code=22, health_fail_at=None, ready_at=None):
    time = np.arange(0, stop, STEP)
    slow = square(time, T_S, first_edge)
    if glitch is not None:
        slow[(time >= glitch) & (time < glitch + 50e-9)] = VDD
    tff = square(time, T_TFF, T_RUN, phase=0.13)
    slow_edges = crossings(time, slow, VDD / 2, "rise")
    valid_starts = slow_edges[1:] + LAG
    bit = np.zeros_like(time)
    for edge, start in zip(slow_edges[1:], valid_starts):
        state = np.interp(edge, time, tff) > VDD / 2
        value = VDD if state else 0.0
        if stuck_bit is not None:
            value = VDD * stuck_bit
        bit[time >= start] = value
    run = (time >= T_RUN).astype(float) * VDD
    table = {
        "time": time,
        SIGNALS["vdd"]: np.full_like(time, VDD),
        SIGNALS["en"]: (time >= T_EN).astype(float) * VDD,
        SIGNALS["bit"]: bit,
        SIGNALS["valid"]: pulse(time, valid_starts, 31.25e-9),
        SIGNALS["slow"]: slow,
        SIGNALS["tff"]: tff,
        SIGNALS["bias_en"]: np.full_like(time, VDD),
        SIGNALS["pre"]: np.where(time < T_PRE, VDD, 0.0),
        SIGNALS["cal"]: np.where(time >= T_RUN, cal_level, VDD),
        SIGNALS["ring_en"]: run,
        SIGNALS["cal_done"]: run,
        SIGNALS["cal_fail"]: np.zeros_like(time) if fail_at is None else (time >= fail_at) * VDD,
        SIGNALS["ready"]: np.zeros_like(time) if ready_at is None else (time >= ready_at) * VDD,
        SIGNALS["health_fail"]: step(time, health_fail_at),
        SIGNALS["idd"]: np.where(time >= T_RUN, -300e-6, np.where(time >= T_EN, -100e-6, -I_PD)),
    }
    for index, name in enumerate(CODE_SIGNALS):
        table[name] = np.full_like(time, VDD if code >> (4 - index) & 1 else 0.0)
    return table


def test_crossings_rise_and_fall():
    time = np.linspace(0, 4, 401)
    wave = np.sin(2 * np.pi * time / 2)
    rise = crossings(time, wave, 0.5, "rise")
    fall = crossings(time, wave, 0.5, "fall")
    assert rise == pytest.approx([1 / 6, 2 + 1 / 6], abs=2e-3)
    assert fall == pytest.approx([5 / 6, 2 + 5 / 6], abs=2e-3)


def test_mean_between():
    time = np.linspace(0, 10, 101)
    assert mean_between(time, time, 2, 4) == pytest.approx(3)


def test_true_bits_counted():
    table = make_table()
    levels = table[SIGNALS["bit"]][table[SIGNALS["valid"]] > 0]
    assert levels.min() == 0 and levels.max() == VDD
    figures = judge(table)
    assert figures["bits"] == 5
    assert figures["bits_false"] == 0
    assert figures["ts_mean_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["first_bit_us"] == pytest.approx((T_RUN + 0.3e-6 + T_S + LAG - T_EN) * 1e6, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(300, rel=1e-3)


def test_start_up_figures():
    figures = judge(make_table())
    assert figures["pre_release_us"] == pytest.approx(4.0, abs=1e-3)
    assert figures["first_slow_us"] == pytest.approx(4.3, abs=1e-3)
    assert figures["discard_period_us"] == pytest.approx(2.0, abs=1e-3)


def test_power_down_current_and_edges():
    figures = judge(make_table())
    assert figures["idd_pd_ua"] == pytest.approx(0.4, abs=0.01)
    assert figures["slow_edges_pd"] == 0
    assert judge(make_table(glitch=1e-6))["slow_edges_pd"] == 2


def test_supply_not_settled_fails():
    table = make_table()
    table[SIGNALS["vdd"]] = np.where(table["time"] < T_EN + 1e-6, VDD / 2, VDD)
    with pytest.raises(ValueError):
        judge(table)


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_bit_gives_none(stuck):
    figures = judge(make_table(stuck_bit=stuck))
    assert figures["bits_false"] > 0
    assert figures["bits"] == 0


def test_calibration_left_on_gives_none():
    figures = judge(make_table(cal_level=VDD))
    assert figures["controls_ok"] == 0
    assert figures["bits"] == 0


def test_final_code_read_most_significant_first():
    assert judge(make_table(code=22))["code"] == 22
    assert judge(make_table(code=1))["code"] == 1


def test_calibration_failure_gives_none():
    good = judge(make_table())
    assert good["cal_fail"] == 0 and good["bits"] == 5
    figures = judge(make_table(fail_at=T_RUN + 6e-6))
    assert figures["cal_fail"] == 1
    assert figures["bits"] == 0


def test_short_run_gives_no_period():
    figures = judge(make_table(stop=T_RUN + 5e-6))
    assert "ts_mean_us" not in figures
    assert figures["bits"] == 2


def test_missing_signal_fails():
    table = make_table()
    del table[SIGNALS["tff"]]
    with pytest.raises(ValueError):
        judge(table)


def test_table_file(tmp_path, capsys):
    table = make_table()
    names = list(table)
    path = tmp_path / "whole.txt"
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    assert set(read_table(path)) == set(names)
    assert main(["whole", str(path)]) == 0
    assert "bits = 5" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "volts a b\n1 2 3\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1\n1 2 3\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "whole.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")


def test_bit_at_a_tff_edge_is_skipped():
    # The third SLOW edge lands on a tff edge: that bit is neither true nor false.
    table = make_table()
    time = table["time"]
    slow_edges = crossings(time, table[SIGNALS["slow"]], VDD / 2, "rise")
    tff_edges = crossings(time, table[SIGNALS["tff"]], VDD / 2, "both")
    nearest = tff_edges[np.argmin(np.abs(tff_edges - slow_edges[2]))]
    shift = slow_edges[2] - nearest
    moved = make_table(first_edge=T_RUN + 0.3e-6 - shift)
    figures = judge(moved)
    assert figures["bits_skipped"] >= 1
    assert figures["bits_false"] == 0


# -----------------------------------------------------------------------------
# Health status
# -----------------------------------------------------------------------------

def test_quiet_health_outputs_give_zero():
    figures = judge(make_table())
    assert figures["health_fail"] == 0
    assert figures["ready_seen"] == 0
    assert figures["bits"] == 5


def test_health_fail_seen_late_or_briefly():
    assert judge(make_table(health_fail_at=T_RUN + 10.5e-6))["health_fail"] == 1
    assert judge(make_table(health_fail_at=(T_RUN + 3e-6, T_RUN + 3.2e-6)))["health_fail"] == 1


def test_health_fail_before_enable_is_ignored():
    figures = judge(make_table(health_fail_at=(0.2e-6, T_EN - 0.5e-6)))
    assert figures["health_fail"] == 0


def test_ready_seen():
    assert judge(make_table(ready_at=T_RUN + 8e-6))["ready_seen"] == 1


@pytest.mark.parametrize("key", ["health_fail", "ready"])
def test_missing_health_column_fails(key):
    table = make_table()
    del table[SIGNALS[key]]
    with pytest.raises(ValueError, match="table lacks"):
        judge(table)


def test_table_file_prints_health_figures(tmp_path, capsys):
    table = make_table(health_fail_at=T_RUN + 4e-6)
    names = list(table)
    path = tmp_path / "whole.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]))
    assert main(["whole", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "health_fail = 1" in out
    assert "ready_seen = 0" in out

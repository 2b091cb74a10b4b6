# =============================================================================
# test_sweeps.py    crossing and mismatch tables on made-up runs
# =============================================================================
from pathlib import Path

import pytest

from edern.sweeps import (collect, crossing_table, main, mismatch_summary, read_figures,
                          shared_draws, spread, step_table, values_of, worst)

CASES = Path(__file__).parent / "cases" / "sweeps"


def table_line(table, *cells):
    start = "| " + " | ".join(cells) + " |"
    lines = [line for line in table.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"no single line starts {start!r}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_reads_echoed_figures_and_skips_measure_lines():
    figures = read_figures(CASES / "crossings" / "loop" / "ss_hot" / "run.log")
    assert figures["ts_us"] == pytest.approx([2.303])
    assert figures["swing_mv"] == pytest.approx([78.88])
    assert "vmax" not in figures


def test_a_repeated_name_keeps_every_value():
    figures = read_figures(CASES / "repeated" / "duty" / "tt" / "run.log")
    assert figures["ts"] == pytest.approx([4.174175e-07, 4.589958e-07])
    runs = collect([CASES / "repeated"])
    assert worst(values_of(runs["duty"]["tt"], "ts", "duty"), "max") == pytest.approx(4.589958e-07)


def test_samples_and_corners_are_split():
    runs = collect([CASES / "crossings"])
    assert sorted(runs) == ["loop", "settling", "trim"]
    assert sorted(runs["trim"]) == ["ff_lowv", "ss_hot"]
    assert sorted(sample for sample, _ in runs["trim"]["ss_hot"]) == [1, 2, 3]
    assert runs["loop"]["ss_hot"][0][0] is None


def test_samples_leave_the_run_without_mismatch_out():
    runs = collect([CASES / "mismatch"])
    values = values_of(runs["amp_loop"]["tt"], "out_dc_v", "amp_loop")
    assert sorted(values) == pytest.approx([0.90, 0.92, 0.94])


@pytest.mark.parametrize("case", ["erred", "empty"])
def test_bad_logs_fail(case):
    with pytest.raises(ValueError):
        collect([CASES / case])


@pytest.mark.parametrize("name", ["ts_us", "swing_mv"])
def test_a_garbled_figure_fails_when_it_is_needed(name):
    runs = collect([CASES / "garbled"])
    assert values_of(runs["loop"]["tt"], "slope_v_per_us", "loop") == pytest.approx([0.07])
    with pytest.raises(ValueError):
        values_of(runs["loop"]["tt"], name, "loop")


def test_missing_folder_and_log_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        collect([tmp_path / "absent"])
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        collect([tmp_path])


def test_a_command_bench_is_read_from_its_command_log(tmp_path):
    for run, ratio in (("tt", "6.5"), ("tt_sample_1", "7.4"), ("tt_sample_2", "5.9")):
        folder = tmp_path / "spec" / "jitter" / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"search: code 14\nsigma_ratio = {ratio}\n")
    summary = mismatch_summary(collect([tmp_path]))
    assert table_line(summary, "jitter.sigma_ratio", "tt")[2:5] == ["2", "5.9", "7.4"]


def test_missing_figure_fails():
    runs = collect([CASES / "crossings"])
    with pytest.raises(ValueError):
        values_of(runs["loop"]["ss_hot"], "phase_margin_deg", "loop")


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[2.2, 2.4], [2.4, 2.2]])
def test_worst_in_both_orders(values):
    assert worst(values, "min") == 2.2
    assert worst(values, "max") == 2.4


def test_spread_uses_sample_sigma():
    least, greatest, sigma = spread([0.90, 0.92, 0.94])
    assert (least, greatest) == pytest.approx((0.90, 0.94))
    assert sigma == pytest.approx(0.02)
    assert spread([1.0])[2] is None
    with pytest.raises(ValueError):
        spread([])


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_crossing_table_takes_each_worst_and_judges_the_aim():
    table, _ = crossing_table(collect([CASES / "crossings"]))
    # worst code 0 is sample 2 at ss_hot and sample 1 at ff_lowv
    assert table_line(table, "trim", "ts_code0_us", "ss_hot")[3:5] == ["3", "2.2"]
    assert table_line(table, "trim", "ts_code0_us", "ss_hot")[7] == "met"
    assert table_line(table, "trim", "ts_code0_us", "ff_lowv")[4] == "0.8"
    assert table_line(table, "trim", "ts_code0_us", "ff_lowv")[7] == "missed"
    assert table_line(table, "trim", "ts_code31_us", "ss_hot")[4] == "1.8"
    assert table_line(table, "trim", "ts_code31_us", "ff_lowv")[4] == "0.46"
    assert table_line(table, "loop", "swing_mv", "ss_hot")[4] == "78.88"


def test_a_run_without_a_figure_is_marked_and_reported():
    table, problems = crossing_table(collect([CASES / "crossings"]))
    line = table_line(table, "trim", "max_step_pct", "ss_hot")
    assert line[3:5] == ["3", "4.1"]
    assert "1 runs missing" in line[7]
    assert problems == ["trim at ss_hot: 1 of 3 runs give no max_step_pct"]
    assert main(["crossings", str(CASES / "crossings")]) == 1


def test_an_unlisted_bench_shows_every_figure():
    table, _ = crossing_table(collect([CASES / "crossings"]))
    assert table_line(table, "settling", "vref_settle_us", "ss_hot")[5] == "2.5"
    assert table_line(table, "settling", "bias_settle_us", "ss_hot")[5] == "1.5"


def test_step_table_names_the_largest_step_and_its_code():
    table = step_table(collect([CASES / "crossings"]))
    # sample 3 at ss_hot prints no step and is left out
    assert table_line(table, "ss_hot")[1:6] == ["2", "4.1", "2", "16", "0 (1), 16 (1)"]
    assert table_line(table, "ff_lowv")[1:5] == ["2", "3.3", "1", "17"]


def test_step_table_is_empty_without_trim():
    assert step_table(collect([CASES / "mismatch"])) == ""


def test_mismatch_summary():
    summary = mismatch_summary(collect([CASES / "mismatch"]))
    assert table_line(summary, "amp_loop.phase_margin_deg", "tt")[2:4] == ["3", "79.5"]
    assert table_line(summary, "amp_loop.out_dc_v", "tt")[3:6] == ["0.9", "0.94", "0.02"]
    assert table_line(summary, "amp_loop.vth_dc_v", "tt")[5] == "0.002"
    assert table_line(summary, "jitter.sigma_ratio", "tt")[2:4] == ["2", "8.5"]


def test_mismatch_summary_needs_samples():
    with pytest.raises(ValueError):
        mismatch_summary(collect([CASES / "crossings"]))


# -----------------------------------------------------------------------------
# Multiplied instances
# -----------------------------------------------------------------------------

def test_shared_draws_finds_multipliers_on_continuation_lines():
    found = shared_draws((CASES / "netlists" / "pair.spice").read_text())
    assert ("XM2", "mult", "2") in found
    assert ("XM2", "m", "2") in found
    assert ("XR1", "m", "{units}") in found
    assert all(name not in ("XM1", "XC1") for name, _, _ in found)


def test_command_line_fails_on_bad_input(capsys):
    assert main(["crossings", str(CASES / "garbled")]) == 1
    assert main(["crossings", str(CASES / "erred")]) == 1
    assert main(["mismatch", str(CASES / "mismatch"), "--netlists", str(CASES / "netlists")]) == 0
    assert "pair: XM2 mult=2" in capsys.readouterr().out


def test_expected_trim_misses_are_read():
    runs = collect([CASES / "expected_misses"])
    assert values_of(runs["trim"]["tt"], "max_step_pct", "trim") == pytest.approx([2.827])


def test_a_miss_outside_may_fail_is_refused():
    with pytest.raises(ValueError):
        collect([CASES / "unexpected_miss"])


def test_calibration_table_takes_the_shortest_code0_and_longest_code31():
    # the shortest code 0 is the first sample at ff_cold and the second at
    # ss_hot, the longest code 31 the other way round
    table, problems = crossing_table(collect([CASES / "calibration"]))
    assert problems == []
    assert table_line(table, "cal", "ts_code0_us", "ff_cold")[3:5] == ["2", "1.9"]
    assert table_line(table, "cal", "ts_code0_us", "ss_hot")[4] == "3.1"
    assert table_line(table, "cal", "ts_code31_us", "ff_cold")[4] == "1.2"
    assert table_line(table, "cal", "ts_code31_us", "ss_hot")[4] == "1.95"
    assert table_line(table, "cal", "swing_code0_mv", "ss_hot")[5:7] == ["100", "104"]


def test_calibration_run_with_an_unexpected_miss_is_refused(tmp_path):
    run = tmp_path / "spec" / "cal" / "ff_cold_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Error: measure  rise2  : out of interval\nts_code0_us = 2.0\n")
    with pytest.raises(ValueError):
        collect([tmp_path])


def test_a_post_script_log_is_read_in_place_of_the_deck_log():
    # the whole bench's deck log prints no figure, its post script does
    table, problems = crossing_table(collect([CASES / "calibration"]))
    assert problems == []
    assert table_line(table, "whole", "bits", "ff_cold")[3:5] == ["2", "6"]
    assert table_line(table, "whole", "first_bit_us", "ff_cold")[4] == "32.16"

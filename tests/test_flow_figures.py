# =============================================================================
# test_flow_figures.py    Tests of the flow report parsing
# =============================================================================

import json

import pytest

from edern.flow_figures import (
    FigureError,
    antenna_nets,
    drc_errors,
    figures,
    main,
    read_slacks,
    worst_slacks,
)

TIMING = """\
slack slow max 17.7875
slack slow min 0.3134
slack fast max 19.6702
slack fast min 0.1281
Startpoint: en (input port clocked by clk_ref)
          17.79   slack (MET)
[INFO ANT-0002] Found 0 net violations.
antenna_nets 0
"""

ROUTE = json.dumps({
    "detailedroute__route__drc_errors__iter:0": 30,
    "detailedroute__route__drc_errors__iter:1": 0,
    "detailedroute__route__drc_errors": 0,
})


def timing(slow_max, slow_min, fast_max, fast_min, antennas=0):
    return (f"slack slow max {slow_max}\nslack slow min {slow_min}\n"
            f"slack fast max {fast_max}\nslack fast min {fast_min}\n"
            f"antenna_nets {antennas}\n")


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_known_slacks():
    slacks = read_slacks(TIMING)
    assert slacks["slow", "max"] == pytest.approx(17.7875)
    assert slacks["fast", "min"] == pytest.approx(0.1281)
    assert worst_slacks(TIMING) == pytest.approx((17.7875, 0.1281))


def test_worst_setup_in_either_corner():
    assert worst_slacks(timing(2.5, 0.3, 5.0, 0.4))[0] == pytest.approx(2.5)
    assert worst_slacks(timing(5.0, 0.3, 2.5, 0.4))[0] == pytest.approx(2.5)


def test_worst_hold_in_either_corner():
    assert worst_slacks(timing(2.5, 0.3, 5.0, 0.6))[1] == pytest.approx(0.3)
    assert worst_slacks(timing(2.5, 0.6, 5.0, 0.3))[1] == pytest.approx(0.3)


def test_negative_slack_kept():
    setup, hold = worst_slacks(timing(-1.25, 0.2, 3.0, -0.05))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(-0.05)


def test_missing_corner_fails():
    text = "slack slow max 1.0\nslack slow min 0.1\nslack fast max 2.0\n"
    with pytest.raises(FigureError, match="fast min"):
        read_slacks(text)


def test_empty_report_fails():
    with pytest.raises(FigureError):
        read_slacks("")


def test_garbled_slack_fails():
    with pytest.raises(FigureError, match="not a number"):
        read_slacks(timing("1.0x", 0.1, 2.0, 0.2))


def test_untimed_corner_fails():
    with pytest.raises(FigureError, match="no path"):
        read_slacks(timing(1.0e30, 0.1, 2.0, 0.2))


def test_repeated_slack_fails():
    with pytest.raises(FigureError, match="twice"):
        read_slacks(timing(1.0, 0.1, 2.0, 0.2) + "slack slow max 3.0\n")


def test_unknown_corner_fails():
    with pytest.raises(FigureError, match="unknown"):
        read_slacks(timing(1.0, 0.1, 2.0, 0.2) + "slack nokit max 3.0\n")


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

def test_drc_count_read():
    assert drc_errors(ROUTE) == 0
    assert drc_errors(json.dumps({"detailedroute__route__drc_errors": 7})) == 7


def test_drc_missing_metric_fails():
    with pytest.raises(FigureError, match="no detailedroute"):
        drc_errors(json.dumps({"detailedroute__route__drc_errors__iter:0": 30}))


def test_drc_garbled_fails():
    with pytest.raises(FigureError, match="not JSON"):
        drc_errors('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FigureError, match="not a count"):
        drc_errors(json.dumps({"detailedroute__route__drc_errors": "ERR"}))
    with pytest.raises(FigureError, match="not a count"):
        drc_errors(json.dumps({"detailedroute__route__drc_errors": -1}))


def test_antenna_count_read():
    assert antenna_nets(timing(1.0, 0.1, 2.0, 0.2, antennas=3)) == 3


def test_antenna_line_missing_fails():
    with pytest.raises(FigureError, match="found 0"):
        antenna_nets("slack slow max 1.0\n")


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

def test_figures_add_drc_and_antennas():
    route = json.dumps({"detailedroute__route__drc_errors": 2})
    lines = figures(timing(4.0, 0.25, 3.5, 0.15, antennas=1), route)
    assert lines == [
        "setup_slack_ns = 3.5000",
        "hold_slack_ns = 0.1500",
        "violations = 3",
    ]


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "timing.log").write_text(TIMING)
    (tmp_path / "route.json").write_text(ROUTE)
    status = main(["--timing", str(tmp_path / "timing.log"),
                   "--route", str(tmp_path / "route.json")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 17.7875",
        "hold_slack_ns = 0.1281",
        "violations = 0",
    ]


def test_main_missing_report_fails(tmp_path, capsys):
    (tmp_path / "route.json").write_text(ROUTE)
    status = main(["--timing", str(tmp_path / "timing.log"),
                   "--route", str(tmp_path / "route.json")])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_main_garbled_report_fails(tmp_path, capsys):
    (tmp_path / "timing.log").write_text("Error: read_db failed\n")
    (tmp_path / "route.json").write_text(ROUTE)
    status = main(["--timing", str(tmp_path / "timing.log"),
                   "--route", str(tmp_path / "route.json")])
    assert status != 0
    assert capsys.readouterr().out == ""

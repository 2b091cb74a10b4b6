# =============================================================================
# test_flow_figures.py    Tests of the flow report parsing
# =============================================================================

import json

import pytest

from edern.flow_figures import (
    FigureError,
    antenna_nets,
    drc_errors,
    corner_currents,
    figures,
    logic_current_ua,
    main,
    read_slacks,
    unregistered_controls,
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
power slow supply 1.60
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.07e-05   2.84e-06   1.25e-06   7.48e-05  45.0%
Combinational          5.28e-06   3.79e-06   8.84e-07   9.96e-06   6.0%
Clock                  5.09e-05   3.01e-05   2.22e-07   8.13e-05  49.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.27e-04   3.67e-05   2.35e-06   1.66e-04 100.0%
                          76.5%      22.1%       1.4%
power fast supply 1.95
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.07e-04   4.22e-06   1.20e-07   1.11e-04  46.3%
Combinational          7.78e-06   5.63e-06   1.31e-09   1.34e-05   5.6%
Clock                  7.09e-05   4.47e-05   7.43e-10   1.16e-04  48.1%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.86e-04   5.46e-05   1.22e-07   2.40e-04 100.0%
                          77.2%      22.7%       0.1%
"""

POWER = TIMING[TIMING.index("power slow"):]

ROUTE = json.dumps({
    "detailedroute__route__drc_errors__iter:0": 30,
    "detailedroute__route__drc_errors__iter:1": 0,
    "detailedroute__route__drc_errors": 0,
})


# Routed netlist in the form the flow writes: pre and health_fail from flops
# through buffers, code[4] from a set flop, the others from reset flops, and
# bias_en the one control behind a gate.
NETLIST = """\
module edern_ctrl (bias_en,
    cal,
    clk_ref,
    en,
    pre,
    ring_en,
    code,
    ready,
    health_fail);
 output bias_en;
 output cal;
 input clk_ref;
 input en;
 output pre;
 output ring_en;
 output [4:0] code;
 output ready;
 output health_fail;

 wire net5;
 wire net6;
 wire \\state[0] ;
 wire \\state[1] ;
 wire _012_;
 wire net8;

 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.D(_012_),
    .Q(\\state[0] ),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\state[1]$_DFF_PN0_  (.D(_012_),
    .Q(\\state[1] ),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__nor2_1 _300_ (.A(\\state[0] ),
    .B(\\state[1] ),
    .Y(bias_en));
 sky130_fd_sc_hd__dfstp_1 \\pre$_DFF_PN1_  (.D(_012_),
    .Q(net5),
    .SET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__buf_2 rebuffer3 (.A(net5),
    .X(net6));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output16 (.A(net6),
    .X(pre));
 sky130_fd_sc_hd__dfrtp_1 \\cal$_DFF_PN0_  (.D(_012_),
    .Q(cal),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\ring_en$_DFF_PN0_  (.D(_012_),
    .Q(ring_en),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfstp_1 \\code[4]$_DFF_PN1_  (.D(_012_),
    .Q(code[4]),
    .SET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\code[3]$_DFF_PN0_  (.D(_012_),
    .Q(code[3]),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\code[2]$_DFF_PN0_  (.D(_012_),
    .Q(code[2]),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\code[1]$_DFF_PN0_  (.D(_012_),
    .Q(code[1]),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\code[0]$_DFF_PN0_  (.D(_012_),
    .Q(code[0]),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\ready$_DFF_PN0_  (.D(_012_),
    .Q(ready),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\health_fail$_DFF_PN0_  (.D(_012_),
    .Q(net8),
    .RESET_B(en),
    .CLK(clk_ref));
 sky130_fd_sc_hd__buf_2 output20 (.A(net8),
    .X(health_fail));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_12 ();
endmodule
"""

GATED = ("sky130_fd_sc_hd__nor2_1 _300_ (.A(\\state[0] ),\n    .B(\\state[1] ),\n    .Y(bias_en));")
FLOPPED = ("sky130_fd_sc_hd__dfrtp_1 _300_ (.D(\\state[0] ),\n    .Q(bias_en),\n"
           "    .RESET_B(en),\n    .CLK(clk_ref));")


def timing(slow_max, slow_min, fast_max, fast_min, antennas=0):
    return (f"slack slow max {slow_max}\nslack slow min {slow_min}\n"
            f"slack fast max {fast_max}\nslack fast min {fast_min}\n"
            f"antenna_nets {antennas}\n" + POWER)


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
# Registered controls
# -----------------------------------------------------------------------------

def test_control_behind_a_gate_counts():
    assert unregistered_controls(NETLIST) == 1


def test_direct_and_buffered_flops_count_zero():
    assert unregistered_controls(NETLIST.replace(GATED, FLOPPED)) == 0


def test_inverter_is_not_a_buffer():
    inverted = NETLIST.replace("sky130_fd_sc_hd__buf_2 rebuffer3", "sky130_fd_sc_hd__inv_2 rebuffer3")
    inverted = inverted.replace(".X(net6)", ".Y(net6)")
    assert unregistered_controls(inverted) == 2


def test_control_from_an_input_or_a_latch_counts():
    from_input = NETLIST.replace(".A(net5),\n    .X(net6)", ".A(en),\n    .X(net6)")
    assert unregistered_controls(from_input) == 2
    latch = NETLIST.replace("sky130_fd_sc_hd__dfrtp_1 \\cal$", "sky130_fd_sc_hd__dlxtp_1 \\cal$")
    assert unregistered_controls(latch) == 2


def test_control_through_an_assign_is_followed():
    netlist = NETLIST.replace(".Q(ring_en)", ".Q(net9)").replace("endmodule", " assign ring_en = net9;\nendmodule")
    assert unregistered_controls(netlist) == 1
    tied = NETLIST.replace(".Q(ring_en)", ".Q(net9)").replace("endmodule", " assign ring_en = 1'b0;\nendmodule")
    assert unregistered_controls(tied) == 2


def test_health_outputs_are_checked():
    flopped = NETLIST.replace(GATED, FLOPPED)
    gated = flopped.replace("sky130_fd_sc_hd__buf_2 output20 (.A(net8),\n    .X(health_fail));",
                            "sky130_fd_sc_hd__and2_1 output20 (.A(net8),\n    .B(en),\n    .X(health_fail));")
    assert unregistered_controls(gated) == 1
    with pytest.raises(FigureError, match="no output ready"):
        unregistered_controls(flopped.replace(" output ready;\n", ""))


def test_missing_output_fails():
    with pytest.raises(FigureError, match="no output code"):
        unregistered_controls(NETLIST.replace("output [4:0] code;", "output [3:0] code;"))
    with pytest.raises(FigureError, match="no output pre"):
        unregistered_controls(NETLIST.replace(" output pre;\n", ""))


def test_undriven_output_fails():
    with pytest.raises(FigureError, match="no driver"):
        unregistered_controls(NETLIST.replace(".Q(cal)", ".Q(net7)"))


def test_garbled_netlist_fails():
    with pytest.raises(FigureError):
        unregistered_controls("")
    with pytest.raises(FigureError, match="no module"):
        unregistered_controls("Error: write_verilog failed\n")
    with pytest.raises(FigureError, match="endmodule"):
        unregistered_controls(NETLIST[:NETLIST.index(" sky130_fd_sc_hd__dfrtp_1 \\code[0]")])
    with pytest.raises(FigureError):
        unregistered_controls(NETLIST.replace(".Q(cal),", ".Q(cal) .D2,"))
    with pytest.raises(FigureError, match="two drivers"):
        unregistered_controls(NETLIST.replace(".Q(\\state[1] )", ".Q(\\state[0] )"))


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def test_known_power_report():
    currents = corner_currents(TIMING)
    assert currents["slow"] == pytest.approx(1.66e-4 / 1.60)
    assert currents["fast"] == pytest.approx(2.40e-4 / 1.95)
    assert logic_current_ua(TIMING) == pytest.approx(123.08, abs=0.01)


def test_larger_corner_current_kept():
    report = POWER.replace("1.86e-04   5.46e-05   1.22e-07   2.40e-04", "1.00e-05   1.00e-05   1.00e-07   2.01e-05")
    assert logic_current_ua(report) == pytest.approx(1.66e-4 / 1.60 * 1e6)


def test_missing_power_report_fails():
    with pytest.raises(FigureError, match="no power for slow, fast"):
        corner_currents(TIMING[:TIMING.index("power slow")])
    with pytest.raises(FigureError, match="no power for fast"):
        corner_currents(TIMING[:TIMING.index("power fast")])


def test_power_report_without_total_fails():
    cut = TIMING.replace("Total                  1.27e-04   3.67e-05   2.35e-06   1.66e-04 100.0%\n", "")
    with pytest.raises(FigureError, match="power slow has 0 Total lines"):
        corner_currents(cut)


@pytest.mark.parametrize("old, new, message", [
    ("2.35e-06   1.66e-04 100.0%", "2.35e-06   nan 100.0%", "not finite"),
    ("2.35e-06   1.66e-04 100.0%", "2.35e-06   1.66e-O4 100.0%", "not a number"),
    ("2.35e-06   1.66e-04 100.0%", "2.35e-06   -1.66e-04 100.0%", "negative"),
    ("power slow supply 1.60", "power slow supply 0", "not positive"),
    ("power slow supply 1.60", "power slow supply V", "not a number"),
    ("power fast supply 1.95", "power nokit supply 1.95", "unknown power corner"),
    ("power fast supply 1.95", "power slow supply 1.95", "twice"),
])
def test_garbled_power_report_fails(old, new, message):
    with pytest.raises(FigureError, match=message):
        corner_currents(TIMING.replace(old, new))


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

def test_figures_add_drc_and_antennas():
    route = json.dumps({"detailedroute__route__drc_errors": 2})
    lines = figures(timing(4.0, 0.25, 3.5, 0.15, antennas=1), route, NETLIST)
    assert lines == [
        "setup_slack_ns = 3.5000",
        "hold_slack_ns = 0.1500",
        "violations = 3",
        "unregistered_controls = 1",
        "logic_current_ua = 123.08",
    ]


def write_reports(folder, timing_text=TIMING, netlist=NETLIST):
    if timing_text is not None:
        (folder / "timing.log").write_text(timing_text)
    (folder / "route.json").write_text(ROUTE)
    if netlist is not None:
        (folder / "6_final.v").write_text(netlist)
    return ["--timing", str(folder / "timing.log"), "--route", str(folder / "route.json"),
            "--netlist", str(folder / "6_final.v")]


def test_main_prints_figures(tmp_path, capsys):
    status = main(write_reports(tmp_path, netlist=NETLIST.replace(GATED, FLOPPED)))
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 17.7875",
        "hold_slack_ns = 0.1281",
        "violations = 0",
        "unregistered_controls = 0",
        "logic_current_ua = 123.08",
    ]


def test_main_missing_report_fails(tmp_path, capsys):
    status = main(write_reports(tmp_path, timing_text=None))
    assert status != 0
    assert capsys.readouterr().out == ""


def test_main_missing_netlist_fails(tmp_path, capsys):
    status = main(write_reports(tmp_path, netlist=None))
    assert status != 0
    assert capsys.readouterr().out == ""


def test_main_garbled_netlist_fails(tmp_path, capsys):
    status = main(write_reports(tmp_path, netlist=NETLIST[:400]))
    assert status != 0
    assert capsys.readouterr().out == ""


def test_main_garbled_report_fails(tmp_path, capsys):
    status = main(write_reports(tmp_path, timing_text="Error: read_db failed\n"))
    assert status != 0
    assert capsys.readouterr().out == ""


def test_main_missing_power_fails(tmp_path, capsys):
    status = main(write_reports(tmp_path, timing_text=TIMING[:TIMING.index("power slow")]))
    assert status != 0
    assert capsys.readouterr().out == ""

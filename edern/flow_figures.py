# =============================================================================
# flow_figures.py    Slack, violation and power figures from the flow
# =============================================================================

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
SIDES = ("max", "min")
DRC_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports an endpoint-free corner as a slack near 1e30.
NO_PATH_NS = 1.0e6

# Outputs that must leave a flip-flop (the controls to analog pins and the
# health status), and the cells that may pass them on
CONTROLS = ("bias_en", "pre", "cal", "ring_en",
            "code[4]", "code[3]", "code[2]", "code[1]", "code[0]",
            "ready", "health_fail")
CELL_PREFIX = "sky130_fd_sc_hd__"
FLOP_CELL = re.compile(r"s?e?df[a-z0-9]*")
BUFFER_CELL = re.compile(r"(buf|clkbuf|bufbuf|clkdlybuf4s[0-9]+|dlygate4sd[0-9]|dlymetal6s[0-9]s)")
FLOP_OUTPUTS = ("Q", "Q_N")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK")

SLACK_LINE = re.compile(r"^slack[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^antenna_nets[ \t]+(\S+)[ \t]*$", re.MULTILINE)
POWER_LINE = re.compile(r"^power[ \t]+(\S+)[ \t]+supply[ \t]+(\S+)[ \t]*$", re.MULTILINE)
TOTAL_LINE = re.compile(r"^Total[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+\S+%[ \t]*$", re.MULTILINE)


class FigureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Timing report
# -----------------------------------------------------------------------------

def read_slacks(text):
    slacks = {}
    for corner, side, value in SLACK_LINE.findall(text):
        if corner not in CORNERS or side not in SIDES:
            raise FigureError(f"unknown slack line: {corner} {side}")
        if (corner, side) in slacks:
            raise FigureError(f"slack {corner} {side} is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"slack {corner} {side} is not a number: {value}") from None
        if not math.isfinite(slack) or abs(slack) > NO_PATH_NS:
            raise FigureError(f"slack {corner} {side} times no path: {value}")
        slacks[corner, side] = slack

    missing = [f"{corner} {side}" for corner in CORNERS for side in SIDES
               if (corner, side) not in slacks]
    if missing:
        raise FigureError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(text):
    slacks = read_slacks(text)
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    return setup, hold


def read_count(value, what):
    if isinstance(value, bool):
        raise FigureError(f"{what} is not a count: {value}")
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, str) and value.strip().isdigit():
        value = int(value)
    if not isinstance(value, int) or value < 0:
        raise FigureError(f"{what} is not a count: {value}")
    return value


def antenna_nets(text):
    found = ANTENNA_LINE.findall(text)
    if len(found) != 1:
        raise FigureError(f"expected one antenna_nets line, found {len(found)}")
    return read_count(found[0], "antenna_nets")


# -----------------------------------------------------------------------------
# Power report
# -----------------------------------------------------------------------------

def read_number(value, what):
    try:
        number = float(value)
    except ValueError:
        raise FigureError(f"{what} is not a number: {value}") from None
    if not math.isfinite(number):
        raise FigureError(f"{what} is not finite: {value}")
    return number


def corner_currents(text):
    """Total current in A at each corner, from the power report and its supply."""
    markers = list(POWER_LINE.finditer(text))
    currents = {}
    for index, marker in enumerate(markers):
        corner = marker.group(1)
        if corner not in CORNERS:
            raise FigureError(f"unknown power corner: {corner}")
        if corner in currents:
            raise FigureError(f"power {corner} is reported twice")
        supply = read_number(marker.group(2), f"supply of {corner}")
        if supply <= 0:
            raise FigureError(f"supply of {corner} is not positive: {marker.group(2)}")
        end = markers[index + 1].start() if index + 1 < len(markers) else len(text)
        totals = TOTAL_LINE.findall(text, marker.end(), end)
        if len(totals) != 1:
            raise FigureError(f"power {corner} has {len(totals)} Total lines")
        power = read_number(totals[0][3], f"total power of {corner}")
        if power < 0:
            raise FigureError(f"total power of {corner} is negative: {totals[0][3]}")
        currents[corner] = power / supply

    missing = [corner for corner in CORNERS if corner not in currents]
    if missing:
        raise FigureError("no power for " + ", ".join(missing))
    return currents


def logic_current_ua(text):
    """The larger of the corners' currents, in uA."""
    return max(corner_currents(text).values()) * 1e6


# -----------------------------------------------------------------------------
# Detailed-route metrics
# -----------------------------------------------------------------------------

def drc_errors(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FigureError(f"route metrics have no {DRC_METRIC}")
    return read_count(metrics[DRC_METRIC], DRC_METRIC)


# -----------------------------------------------------------------------------
# Routed netlist
# -----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>[0-9]*'[bBdDhHoO][0-9a-fA-FxXzZ_]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<symbol>[()\[\]{},.;:=])
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FigureError(f"netlist has an unreadable character: {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


def statements(text):
    """The statements of module edern_ctrl, each a list of token values."""
    body = []
    inside = False
    ended = False
    current = []
    for kind, value in tokens(text):
        if not inside:
            if value == "module":
                inside = True
                current = [value]
            continue
        if kind == "name" and value == "endmodule" and not current:
            ended = True
            break
        current.append(value)
        if value == ";":
            body.append(current)
            current = []
    if not body or body[0][:2] != ["module", "edern_ctrl"]:
        raise FigureError("netlist has no module edern_ctrl")
    if not ended or current:
        raise FigureError("netlist module edern_ctrl has no endmodule")
    return body[1:]


def net_name(words):
    """Net name of one connection: a name with an optional bit select."""
    if len(words) == 1 and re.fullmatch(r"[0-9]*'[bBdDhHoO][0-9a-fA-FxXzZ_]+", words[0]):
        return "constant " + words[0]
    if len(words) == 1 and re.fullmatch(r"[A-Za-z_].*", words[0]):
        return words[0]
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{words[0]}[{words[2]}]"
    raise FigureError(f"netlist connection not understood: {' '.join(words)}")


def declared(words):
    """Names of one input, output or wire declaration."""
    rest = words[1:-1]
    width = None
    if rest[:1] == ["["]:
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
            raise FigureError(f"netlist range not understood: {' '.join(words)}")
        width = (int(rest[1]), int(rest[3]))
        rest = rest[5:]
    names = rest[0::2]
    if not names or any(separator != "," for separator in rest[1::2]):
        raise FigureError(f"netlist declaration not understood: {' '.join(words)}")
    if width is None:
        return names
    low, high = sorted(width)
    return [f"{name}[{bit}]" for name in names for bit in range(high, low - 1, -1)]


def read_netlist(text):
    """Output ports and drivers of the routed netlist.

    Returns (outputs, drivers), where drivers maps a net to
    (cell type, pin, {pin: net}) for a cell, to ("assign", net) for an
    alias, or to ("input",) for an input port.
    """
    outputs, drivers, inputs = set(), {}, set()

    def drive(net, driver):
        if net in drivers:
            raise FigureError(f"netlist net {net} has two drivers")
        drivers[net] = driver

    for words in statements(text):
        head = words[0]
        if head in ("input", "output", "inout", "wire"):
            names = declared(words)
            if head == "output":
                outputs.update(names)
            elif head == "input":
                inputs.update(names)
            continue
        if head == "assign":
            if "=" not in words:
                raise FigureError(f"netlist assign not understood: {' '.join(words)}")
            split = words.index("=")
            drive(net_name(words[1:split]), ("assign", net_name(words[split + 1:-1])))
            continue
        if len(words) < 5 or words[2] != "(" or words[-2] != ")":
            raise FigureError(f"netlist statement not understood: {' '.join(words[:8])}")
        cell = words[0]
        pins = {}
        connections = words[3:-2]
        index = 0
        while index < len(connections):
            if connections[index] == ",":
                index += 1
                continue
            if connections[index] != "." or connections[index + 2:index + 3] != ["("]:
                raise FigureError(f"netlist pin list of {words[1]} not understood")
            pin = connections[index + 1]
            close = connections.index(")", index + 3)
            inner = connections[index + 3:close]
            if inner:
                pins[pin] = net_name(inner)
            index = close + 1
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drive(net, (cell, pin, pins))
    for net in inputs:
        drive(net, ("input",))
    return outputs, drivers


def cell_kind(cell):
    if not cell.startswith(CELL_PREFIX):
        return "other"
    base = re.sub(r"_[0-9]+$", "", cell[len(CELL_PREFIX):])
    if FLOP_CELL.fullmatch(base):
        return "flop"
    if BUFFER_CELL.fullmatch(base):
        return "buffer"
    return "other"


def registered(net, drivers):
    """True when a flip-flop output drives net directly or through buffers."""
    seen = set()
    while net not in seen:
        seen.add(net)
        if net.startswith("constant "):
            return False
        if net not in drivers:
            raise FigureError(f"netlist net {net} has no driver")
        driver = drivers[net]
        if driver[0] == "assign":
            net = driver[1]
            continue
        if driver[0] == "input":
            return False
        cell, pin, pins = driver
        kind = cell_kind(cell)
        if kind == "flop":
            return pin in FLOP_OUTPUTS
        if kind != "buffer" or "A" not in pins:
            return False
        net = pins["A"]
    raise FigureError(f"netlist net {net} drives itself through buffers")


def unregistered_controls(text):
    outputs, drivers = read_netlist(text)
    missing = [name for name in CONTROLS if name not in outputs]
    if missing:
        raise FigureError("netlist has no output " + ", ".join(missing))
    return sum(1 for name in CONTROLS if not registered(name, drivers))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(timing_text, route_text, netlist_text):
    setup, hold = worst_slacks(timing_text)
    violations = drc_errors(route_text) + antenna_nets(timing_text)
    unregistered = unregistered_controls(netlist_text)
    current = logic_current_ua(timing_text)
    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"violations = {violations}",
        f"unregistered_controls = {unregistered}",
        f"logic_current_ua = {current:.2f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edern.flow_figures")
    parser.add_argument("--timing", required=True, help="log of final_timing.tcl, with its power reports")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--netlist", required=True, help="final Verilog netlist of the flow")
    args = parser.parse_args(argv)

    try:
        with open(args.timing) as file:
            timing_text = file.read()
        with open(args.route) as file:
            route_text = file.read()
        with open(args.netlist) as file:
            netlist_text = file.read()
        lines = figures(timing_text, route_text, netlist_text)
    except (OSError, FigureError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# sweeps.py    crossing and mismatch tables from signoff runs
# =============================================================================
"""Tables of the crossing and mismatch sweeps, read from the folders that
`signoff sim --out FOLDER` leaves (FOLDER/spec/BENCH/RUN/run.log, post.log
for a bench with a post script, or command.log for a command bench).

    python3 -m edern.sweeps crossings FOLDER...     (also the calibration check)
    python3 -m edern.sweeps mismatch FOLDER... [--netlists build/netlist]
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
ERROR_LINE = re.compile(r"^\s*(?:Error|ERROR)\b")
MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\S+)\s")

# Measures that a bench expects to fail, as in its may_fail list: the trim
# bench counts rising edges past the end of its window.
MAY_FAIL = {"trim": {f"rise{count}" for count in range(1, 7)},
            "cal":  {f"rise{count}" for count in range(4, 7)}}

# Figures shown for each bench, with the direction that is worse ("spread"
# has none).  A bench that is not listed shows the spread of every figure.
KEY_FIGURES = {
    "amp_loop": [("phase_margin_deg", "min"), ("out_dc_v", "spread"), ("vth_dc_v", "spread")],
    "ota_loop": [("phase_margin_deg", "min"), ("ota_tail_vsd_v", "min"), ("cmp_tail_vsd_v", "min")],
    "loop":     [("ts_us", "spread"), ("swing_mv", "min"), ("slope_v_per_us", "spread")],
    "trim":     [("ts_code0_us", "min"), ("ts_code31_us", "max"), ("max_step_pct", "max")],
    "ring":     [("tf_ns", "spread"), ("start_periods", "max"), ("still_mv", "max")],
    "duty":     [("duty_err_pct", "max")],
    "startup":  [("settle_worst_us", "max"), ("settle_margin_pct", "min")],
    "jitter":   [("sigma_ratio", "min")],
    "cal":      [("ts_code0_us", "min"), ("ts_code31_us", "max"), ("swing_code0_mv", "spread")],
    "whole":    [("bits", "min"), ("first_bit_us", "max"), ("ts_mean_us", "spread"), ("code", "spread")],
}

# Design aim of the trim range, inside the specification's 2.0 us and 5 %
TRIM_AIM = {"ts_code0_us": ("min", 2.10), "ts_code31_us": ("max", 1.90), "max_step_pct": ("max", 5.0)}


# -----------------------------------------------------------------------------
# Reading runs
# -----------------------------------------------------------------------------

def read_figures(path, may_fail=()):
    """Figures printed as "name = value" in one run.log, as name -> values.

    A name may be printed several times.  A value that is not a finite
    number is kept as None, so that a table that needs it fails.  A log
    with an ngspice error, or with no figure at all, is refused, except for
    the failed measures named in may_fail.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        expected = MEASURE_ERROR.match(line)
        if expected and expected.group(1) in may_fail:
            continue
        if ERROR_LINE.match(line):
            raise ValueError(f"{path}: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise ValueError(f"{path} prints no figure")
    return figures


def collect(folders):
    """Every run under FOLDER/spec/BENCH/RUN, as bench -> corner -> list of runs.

    FOLDER may also be the spec folder itself.  A run is (sample, figures),
    with sample None for the run without mismatch.
    """
    runs = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            spec = Path(folder)
        if not spec.is_dir():
            raise FileNotFoundError(f"{folder} is missing")
        benches = [entry for entry in sorted(spec.iterdir()) if entry.is_dir()]
        if not benches:
            raise ValueError(f"{spec} holds no bench")
        for bench in benches:
            for run in sorted(entry for entry in bench.iterdir() if entry.is_dir()):
                match = RUN_NAME.match(run.name)
                sample = int(match.group("sample")) if match.group("sample") else None
                # A bench with a post script prints its figures there.
                log = run / "run.log"
                if (run / "post.log").is_file():
                    log = run / "post.log"
                elif not log.is_file() and (run / "command.log").is_file():
                    log = run / "command.log"
                figures = read_figures(log, MAY_FAIL.get(bench.name, ()))
                corner_runs = runs.setdefault(bench.name, {}).setdefault(match.group("corner"), [])
                corner_runs.append((sample, figures))
    return runs


def chosen_runs(corner_runs):
    """Figures of the samples of a corner, or of the run without mismatch
    when there are no samples."""
    sampled = [figures for sample, figures in corner_runs if sample is not None]
    return sampled if sampled else [figures for _, figures in corner_runs]


def values_of(corner_runs, name, where):
    """Values of one figure over the samples of a corner, or over the run
    without mismatch when there are no samples.  A run that lacks the
    figure is refused."""
    values = []
    for figures in chosen_runs(corner_runs):
        if name not in figures:
            raise ValueError(f"{where} lacks {name}")
        if None in figures[name]:
            raise ValueError(f"{where} prints {name} as no number")
        values.extend(figures[name])
    return values


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def worst(values, sense):
    if not values:
        raise ValueError("no value to judge")
    return min(values) if sense == "min" else max(values)


def spread(values):
    """Least, greatest and sample sigma (n - 1); sigma is None for one value."""
    if not values:
        raise ValueError("no value to judge")
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return min(values), max(values), sigma


def meets_aim(name, value):
    sense, bound = TRIM_AIM[name]
    return value >= bound if sense == "min" else value <= bound


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def number(value):
    return "-" if value is None else f"{value:.4g}"


def crossing_table(runs):
    """Markdown table, one line per bench, figure and corner, and the list
    of figures that some run did not print as a number."""
    lines = ["| Bench | Figure | Corner | Runs | Worst | Least | Greatest | Aim |",
             "|-------|--------|--------|------|-------|-------|----------|-----|"]
    problems = []
    for bench in sorted(runs):
        for corner in sorted(runs[bench]):
            corner_runs = runs[bench][corner]
            figures = KEY_FIGURES.get(bench)
            if figures is None:
                names = sorted(set().union(*(f for _, f in corner_runs)))
                figures = [(name, "spread") for name in names]
            for name, sense in figures:
                where = f"{bench} at {corner}"
                chosen = chosen_runs(corner_runs)
                values, lacking = [], 0
                for figures_of_run in chosen:
                    try:
                        values.extend(values_of([(None, figures_of_run)], name, where))
                    except ValueError:
                        lacking += 1
                runs_count = len(chosen)
                if lacking:
                    problems.append(f"{where}: {lacking} of {runs_count} runs give no {name}")
                if not values:
                    lines.append(f"| {bench} | {name} | {corner} | {runs_count} | missing | - | - | |")
                    continue
                least, greatest, _ = spread(values)
                shown = "-" if sense == "spread" else number(worst(values, sense))
                aim = ""
                if bench == "trim" and name in TRIM_AIM:
                    aim = "met" if meets_aim(name, worst(values, TRIM_AIM[name][0])) else "missed"
                if lacking:
                    aim = f"{aim}, {lacking} runs missing".lstrip(", ")
                lines.append(f"| {bench} | {name} | {corner} | {runs_count} | {shown} | "
                             f"{number(least)} | {number(greatest)} | {aim} |")
    return "\n".join(lines) + "\n", problems


def step_table(runs):
    """Markdown table of the largest trim step at each corner: the sample
    that gives it, its lower code, and how often each code holds the
    largest step over the samples.  Empty when there is no trim run."""
    corners = runs.get("trim", {})
    if not corners:
        return ""
    lines = ["| Corner | Samples | Largest step (%) | Sample | Code | Codes over samples |",
             "|--------|---------|------------------|--------|------|--------------------|"]
    for corner in sorted(corners):
        found = []
        for sample, figures in corners[corner]:
            steps = figures.get("max_step_pct", [])
            codes = figures.get("worst_step_code", [])
            if len(steps) == 1 and len(codes) == 1 and None not in steps + codes:
                found.append((steps[0], sample, int(codes[0])))
        sampled = [entry for entry in found if entry[1] is not None]
        found = sampled if sampled else found
        if not found:
            lines.append(f"| {corner} | 0 | missing | - | - | |")
            continue
        step, sample, code = max(found, key=lambda entry: entry[0])
        counts = {}
        for _, _, each in found:
            counts[each] = counts.get(each, 0) + 1
        spread_of_codes = ", ".join(f"{each} ({counts[each]})" for each in sorted(counts, key=lambda c: (-counts[c], c)))
        lines.append(f"| {corner} | {len(found)} | {number(step)} | {'-' if sample is None else sample} | "
                     f"{code} | {spread_of_codes} |")
    return "\n".join(lines) + "\n"


def mismatch_summary(runs):
    """Worst phase margin, the two DC levels' spread and the worst jitter ratio."""
    lines = ["| Figure | Corner | Samples | Least | Greatest | Sigma |",
             "|--------|--------|---------|-------|----------|-------|"]
    wanted = [("amp_loop", "phase_margin_deg"), ("amp_loop", "out_dc_v"),
              ("amp_loop", "vth_dc_v"), ("jitter", "sigma_ratio")]
    found = False
    for bench, name in wanted:
        for corner, corner_runs in sorted(runs.get(bench, {}).items()):
            if not any(sample is not None for sample, _ in corner_runs):
                raise ValueError(f"{bench} at {corner} has no mismatch sample")
            values = values_of(corner_runs, name, f"{bench} at {corner}")
            least, greatest, sigma = spread(values)
            lines.append(f"| {bench}.{name} | {corner} | {len(values)} | {number(least)} | "
                         f"{number(greatest)} | {number(sigma)} |")
            found = True
    if not found:
        raise ValueError("no amp_loop or jitter run found")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Copies that share one mismatch draw
# -----------------------------------------------------------------------------

MULTIPLIER = re.compile(r"\b(m|mult|mf)\s*=\s*([^\s]+)", re.IGNORECASE)


def shared_draws(text):
    """Instances of a netlist with a multiplier above 1, as (name, key, value).

    Continuation lines are joined first.  A multiplier that is not a plain
    number is reported too, since its value can't be checked here.
    """
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        for key, value in MULTIPLIER.findall(line):
            try:
                above = float(value) > 1
            except ValueError:
                above = True
            if above:
                found.append((words[0], key, value))
    return found


def netlist_report(folder):
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise FileNotFoundError(f"{folder} holds no netlist")
    lines = []
    for path in paths:
        for name, key, value in shared_draws(path.read_text()):
            lines.append(f"{path.stem}: {name} {key}={value}")
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edern.sweeps")
    parser.add_argument("table", choices=["crossings", "mismatch"])
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--netlists", help="also list multiplied instances of these netlists")
    args = parser.parse_args(argv)
    try:
        runs = collect(args.folders)
        problems = []
        if args.table == "crossings":
            table, problems = crossing_table(runs)
            print(table, end="")
            steps = step_table(runs)
            if steps:
                print(f"\nLargest trim step, by its lower code\n\n{steps}", end="")
        else:
            print(mismatch_summary(runs), end="")
        if args.netlists:
            shared = netlist_report(args.netlists)
            print(f"\nInstances with a multiplier above 1 in {args.netlists}: {len(shared)}")
            for line in shared:
                print(f"  {line}")
    except (OSError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"sweeps: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

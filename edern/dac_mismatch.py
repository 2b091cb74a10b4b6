# =============================================================================
# dac_mismatch.py    DAC current mismatch and trim step estimate
# =============================================================================
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from edern.spice import ROOT, SimulationError, run_deck

CODES = 32
SEEDS = range(1, 41)

# Model sets, each loaded from its library at tt_mm (mismatch switch on)
MODEL_SETS = {
    "binned":     "libs.tech/ngspice/sky130.lib.spice",
    "continuous": "libs.tech/combined/sky130.lib.spice",
}

# Unit groups that the codes isolate: (units, code on, code off, group also removed)
UNIT_GROUPS = [
    (1,  1,  0,  None),
    (2,  2,  0,  None),
    (4,  4,  0,  None),
    (8,  8,  0,  None),
    (16, 16, 0,  None),
    (1,  18, 16, 1),
    (2,  20, 16, 2),
    (4,  24, 16, 3),
]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

LINE = re.compile(r"^dac_code\s+(\S+)\s+iout\s+(\S*)\s+vout\s+(\S*)\s*$")


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def parse_table(text):
    """Output current and level at every code from a run's log."""
    currents = {}
    levels = {}
    for line in text.splitlines():
        if not line.startswith("dac_code"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise TableError(f"unparsed line: {line!r}")
        try:
            code = int(match.group(1))
            current = float(match.group(2))
            level = float(match.group(3))
        except ValueError:
            raise TableError(f"unparsed line: {line!r}") from None
        if not 0 <= code < CODES:
            raise TableError(f"code {code} out of range")
        if code in currents:
            raise TableError(f"code {code} printed twice")
        if not math.isfinite(current) or current <= 0 or not math.isfinite(level):
            raise TableError(f"code {code}: current {current}, level {level}")
        currents[code] = current
        levels[code] = level
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise TableError(f"no current for codes {missing}")
    if not re.search(r"^dac_done\s*$", text, re.MULTILINE):
        raise TableError("the run did not reach its end")
    return ([currents[code] for code in range(CODES)],
            [levels[code] for code in range(CODES)])


def period_steps(currents):
    """Ramp period step from each code to the next, in %."""
    values = np.asarray(currents, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TableError("need 32 positive finite currents")
    return np.abs(values[:-1] / values[1:] - 1) * 100


def worst_step(currents):
    """Largest step in % and the code it starts from."""
    steps = period_steps(currents)
    code = int(np.argmax(steps))
    return float(steps[code]), code


def unit_sigma(tables):
    """Relative sigma of one unit in %, from the unit groups of every sample.

    Each group is taken relative to its own sample's mean unit, so the shared
    reference drops out, and then relative to its mean over the samples,
    because the groups differ by up to 2 % without mismatch (the half-weight
    units sit behind a second switch).
    """
    units = np.array([count for count, _, _, _ in UNIT_GROUPS], dtype=float)
    ratios = []
    for currents in tables:
        values = np.array([currents[on] - currents[off]
                           - (currents[2 ** less] - currents[0] if less is not None else 0)
                           for _, on, off, less in UNIT_GROUPS])
        unit = values.sum() / units.sum()
        if not unit > 0:
            raise TableError("mean unit current is not positive")
        ratios.append(values / (units * unit))
    if len(ratios) < 2:
        raise TableError("unit sigma needs at least two samples")
    ratios = np.array(ratios)
    spread = ((ratios - ratios.mean(axis=0)) ** 2 * units).sum()
    freedom = (len(UNIT_GROUPS) - 1) * (len(ratios) - 1)
    return 100 * math.sqrt(spread / freedom)


def summary(samples):
    """Figures of one model set from {seed: currents}."""
    if not samples:
        raise TableError("no samples")
    worst = {seed: worst_step(currents) for seed, currents in samples.items()}
    seed = max(worst, key=lambda key: worst[key][0])
    return {
        "samples":    len(samples),
        "unit_sigma": unit_sigma(samples.values()),
        "worst":      worst[seed][0],
        "code":       worst[seed][1],
        "seed":       seed,
        "p90":        float(np.percentile([step for step, _ in worst.values()], 90)),
    }


# -----------------------------------------------------------------------------
# Netlist for the binned models
# -----------------------------------------------------------------------------

def split_fingers(text):
    """Netlist with every multi-finger kit MOS drawn as one instance a finger.

    The binned models choose their bin from the whole width, so a device of
    many fingers either finds no bin or lands on a wide-device bin.
    """
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)

    lines = []
    for line in logical:
        fields = line.split()
        finger = re.search(r"\bnf=(\d+)\b", line)
        if not fields or not fields[0].upper().startswith("X") or "sky130_fd_pr__" not in line \
                or not finger or int(finger.group(1)) == 1:
            lines.append(line)
            continue
        count = int(finger.group(1))
        shared = {"w", "ad", "as", "pd", "ps"}
        parts = []
        for field in fields[1:]:
            key, _, value = field.partition("=")
            if key.lower() in shared:
                parts.append(f"{key}={float(value) / count:.6g}")
            elif key.lower() == "nf":
                parts.append("nf=1")
            else:
                parts.append(field)
        for index in range(count):
            lines.append(f"{fields[0]}_F{index} " + " ".join(parts))
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_sample(folder, library, netlist, seed):
    """Currents of one seeded sample; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # A seed set in .spiceinit leaves the agauss draws of .param lines
    # unrepeatable in ngspice 45; .option seed fixes them.
    header = folder / "models.spice"
    header.write_text(f".lib {library} tt_mm\n.option seed={seed}\n")
    log = run_deck(folder, "run", "", header, netlist, includes=["benches/dac_mismatch.sp"], minutes=10)
    try:
        return parse_table(log)
    except TableError as error:
        raise SimulationError(f"{folder}: {error}") from None


def run_set(out, name, pdk_root, netlist, seeds, jobs):
    library = Path(pdk_root) / "sky130A" / MODEL_SETS[name]
    if not library.is_file():
        raise SimulationError(f"{library} is missing")
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    if name == "binned":
        netlist_used = folder / "idac_fingers.spice"
        netlist_used.write_text(split_fingers(netlist.read_text()))
    else:
        netlist_used = netlist

    def one(seed):
        return run_sample(folder / f"seed_{seed:02d}", library, netlist_used, seed)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(seeds, pool.map(one, seeds)))
    return results


def table(figures, levels):
    lines = [
        "| Model set | Samples | Unit sigma (%) | Worst step (%) | From code | Seed | Worst step, 90th percentile (%) | IOUT (V) |",
        "|-----------|---------|----------------|----------------|-----------|------|---------------------------------|----------|",
    ]
    for name, row in figures.items():
        low, high = levels[name]
        lines.append(f"| {name} | {row['samples']} | {row['unit_sigma']:.2f} | {row['worst']:.2f} "
                     f"| {row['code']} to {row['code'] + 1} | {row['seed']} | {row['p90']:.2f} "
                     f"| {low:.3f} to {high:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seeded DC Monte Carlo of the DAC on both model sets")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "dac_mismatch")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "idac.spice")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--samples", type=int, default=len(SEEDS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    if not args.pdk_root:
        print("PDK_ROOT is not set and --pdk-root is not given", file=sys.stderr)
        return 1
    if not args.netlist.is_file():
        print(f"{args.netlist} is missing", file=sys.stderr)
        return 1
    seeds = list(range(1, args.samples + 1))
    out = args.out.resolve()
    netlist = args.netlist.resolve()

    figures = {}
    levels = {}
    try:
        for name in MODEL_SETS:
            results = run_set(out, name, args.pdk_root, netlist, seeds, args.jobs)
            figures[name] = summary({seed: currents for seed, (currents, _) in results.items()})
            every = [level for _, sample in results.values() for level in sample]
            levels[name] = (min(every), max(every))
    except (SimulationError, TableError) as error:
        print(f"dac mismatch: {error}", file=sys.stderr)
        return 1

    text = table(figures, levels)
    (out / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

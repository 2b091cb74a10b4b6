# =============================================================================
# plots.py    datasheet plots drawn from sign-off runs
# =============================================================================
"""Draw the datasheet's plots from the folders that the runs leave.

    python3 doc/plots.py --run build/signoff/edern --trim build/datasheet/trim \
        --label "CI run of commit abc1234" --trim-label "make datasheet-runs on commit abc1234"

--run is the output folder of `signoff run signoff/edern.toml`; --trim is the
output folder of `make datasheet-runs`. The trim plot carries --trim-label and
the others --label, so a figure always names the run that made it.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from edern.jitter import comparator_response, read_noise_table  # noqa: E402
from edern.waves import read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
PERIOD_LINE = re.compile(r"^period of code (\S+): (\S+) us$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
TARGET_US = 2.0
SIZE = (6.4, 3.6)


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def trim_periods(log_text):
    """T_S in us for codes 0 to 31 from the trim bench's log."""
    periods = {}
    for line in log_text.splitlines():
        match = PERIOD_LINE.match(line.strip())
        if match:
            periods[int(float(match.group(1)))] = float(match.group(2))
    if sorted(periods) != list(range(32)):
        raise ValueError(f"trim log holds periods of {len(periods)} codes, not 32")
    values = np.array([periods[code] for code in range(32)])
    if np.any(values <= 0):
        raise ValueError("trim log holds an unmeasured period")
    return values


def bench_figures(log_text, names):
    """Figures printed as 'name = value' by a command bench, for each of
    names."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure line {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("bench log holds no " + ", ".join(missing))
    if not all(np.isfinite(value) and value > 0 for value in figures.values()):
        raise ValueError("a bench figure is not positive")
    return figures


def weight_envelope(freq_hz, ts_s, pole_hz):
    """Upper envelope of the period weight 16 sin^4(pi f T_S / 2), which is
    16 from 1/T_S up, times the comparator's power response."""
    freq = np.asarray(freq_hz, dtype=float)
    weight = np.where(freq < 1 / ts_s, 16.0 * np.sin(np.pi * freq * ts_s / 2) ** 4, 16.0)
    return weight * comparator_response(freq, pole_hz)


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_trim(trim_folder, label, path):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(32)
    for corner in CORNERS:
        log = Path(trim_folder) / "spec" / "trim" / corner / "run.log"
        axes.plot(codes, trim_periods(log.read_text()), marker=".", label=corner)
    axes.axhline(TARGET_US, color="grey", linestyle="--", linewidth=0.8)
    axes.axhspan(1.84, 2.16, color="grey", alpha=0.12)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("T_S (us)")
    axes.set_title("Slow period against code, relaxation loop in calibration mode")
    axes.legend()
    finish(figure, axes, label, path)


def plot_noise(run_folder, label, path):
    folder = Path(run_folder) / "spec" / "jitter" / "tt"
    figures = bench_figures((folder / "command.log").read_text(), ("ts_us", "comparator_pole_mhz"))
    ts = figures["ts_us"] * 1e-6
    pole = figures["comparator_pole_mhz"] * 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, name in (("run", "run mode"), ("cal", "calibration mode")):
        freq, density = read_noise_table(folder / f"noise_{mode}.txt")
        axes.loglog(freq, density * 1e9, label=f"VTHC, {name}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_xlim(1e4, 1e9)

    # The weight itself swings between 0 and 16 every 2/T_S, far finer than
    # a log grid resolves above a few MHz, so its envelope is drawn.
    weight_axes = axes.twinx()
    grid = np.logspace(4, 9, 2000)
    weight_axes.loglog(grid, weight_envelope(grid, ts, pole), color="black", linestyle=":",
                       label=f"period weight envelope, comparator pole {pole * 1e-6:.2f} MHz")
    weight_axes.set_ylabel("period weight x comparator response")
    axes.legend(loc="lower left")
    weight_axes.legend(loc="upper right", fontsize=7)
    axes.set_title("Noise at the comparator threshold, tt")
    finish(figure, axes, label, path)


def plot_startup(run_folder, label, path):
    table = read_table(Path(run_folder) / "spec" / "whole" / "tt" / "whole.txt")
    time = table["time"]
    supply = float(np.max(table["v(vdd)"]))
    en_rise = time[np.argmax(table["v(en)"] > supply / 2)]
    micro = (time - en_rise) * 1e6
    code = sum(((table[f"v(code{bit})"] > supply / 2) * (1 << bit)) for bit in range(5))
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(micro, table["v(xtrng.xcore.vtri)"], linewidth=0.6)
    top.set_ylabel("VTRI (V)")
    middle.step(micro, code, where="post")
    middle.set_ylabel("CODE")
    for offset, name in enumerate(("xtrng.ctl_pre", "xtrng.ctl_cal", "xtrng.ctl_ring_en", "valid")):
        bottom.plot(micro, table[f"v({name})"] / supply + 1.2 * offset, linewidth=0.6)
        bottom.text(micro[-1], 1.2 * offset + 0.3, " " + name.split("_", 1)[-1].upper(), fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("time after EN rises (us)")
    top.set_title("Start-up and calibration, whole circuit at tt")
    finish(figure, bottom, label, path)


def finish(figure, axes, label, path):
    figure.text(0.01, 0.01, label, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True)
    parser.add_argument("--trim", required=True)
    parser.add_argument("--label", required=True)
    parser.add_argument("--trim-label", required=True)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args(argv)
    out = Path(args.out)
    plot_trim(args.trim, args.trim_label, out / "ts_vs_code.png")
    plot_noise(args.run, args.label, out / "noise_density.png")
    plot_startup(args.run, args.label, out / "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

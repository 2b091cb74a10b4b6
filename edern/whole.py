# =============================================================================
# whole.py    raw bits, period, first bit and current of the whole bench
# =============================================================================
"""Figures of the whole-circuit bench from the table that benches/whole.sp
writes.  Run as `python3 -m edern.whole [TABLE]`; the table defaults to
whole.txt in $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from edern.waves import crossings, mean_between, read_table, value_at

# A bit is judged only where the tff has toggled this often since the
# previous bit, and its SLOW edge lies this far from every tff edge.
MIN_TOGGLES = 10
EDGE_GUARD_S = 0.2e-9

# VALID follows its SLOW edge by the synchroniser and the read delay, six
# CLK_REF cycles, so a longer gap means the two are not paired.
MAX_VALID_LAG_S = 400e-9

# The bench's IBIAS source hangs on VDD, so it is taken out of the
# power-down current, which is averaged over the last half microsecond
# before EN rises and after VDD has settled.
BENCH_IBIAS_A = 10e-6
POWER_DOWN_WINDOW_S = 0.5e-6

SIGNALS = {
    "vdd":         "v(vdd)",
    "en":          "v(en)",
    "bit":         "v(bit)",
    "valid":       "v(valid)",
    "slow":        "v(xtrng.xcore.slow_int)",
    "tff":         "v(xtrng.xcore.tff_q)",
    "bias_en":     "v(xtrng.ctl_bias_en)",
    "pre":         "v(xtrng.ctl_pre)",
    "cal":         "v(xtrng.ctl_cal)",
    "ring_en":     "v(xtrng.ctl_ring_en)",
    "cal_done":    "v(cal_done)",
    "cal_fail":    "v(cal_fail)",
    "ready":       "v(ready)",
    "health_fail": "v(health_fail)",
    "idd":         "i(vdd)",
}

CODE_SIGNALS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]

# Run-mode level of each control at edern_core's pins: True is high.
RUN_LEVELS = {"bias_en": True, "pre": False, "cal": False, "ring_en": True}

# Outputs of edern_trng over the bit window: a search that failed, or one
# that never finished, delivers no bits.
STATUS_LEVELS = {"cal_done": True, "cal_fail": False}


def judge(table):
    """Return the bench's figures as a dict; a figure that can't be had is left out."""
    missing = [name for name in list(SIGNALS.values()) + CODE_SIGNALS if name not in table]
    if missing:
        raise ValueError(f"table lacks {', '.join(missing)}")
    time = table["time"]
    wave = {key: table[name] for key, name in SIGNALS.items()}
    supply = float(np.max(wave["vdd"]))
    level = supply / 2

    figures = {}
    en_rise = crossings(time, wave["en"], level, "rise")
    if en_rise.size == 0:
        raise ValueError("EN never rises")
    t_en = en_rise[0]
    t_end = time[-1]
    figures["stop_us"] = (t_end - t_en) * 1e6

    # power-down, EN low and VDD settled
    settled = time[wave["vdd"] >= 0.99 * supply]
    if settled.size == 0 or settled[0] >= t_en:
        raise ValueError("VDD does not settle before EN rises")
    start = max(settled[0], t_en - POWER_DOWN_WINDOW_S)
    figures["idd_pd_ua"] = (-mean_between(time, wave["idd"], start, t_en) - BENCH_IBIAS_A) * 1e6
    slow_all = crossings(time, wave["slow"], level, "both")
    figures["slow_edges_pd"] = int(np.count_nonzero(slow_all < t_en))

    # start-up: PRE release, first ramp and the discarded period
    slow_rise = crossings(time, wave["slow"], level, "rise")
    pre_fall = crossings(time, wave["pre"], level, "fall")
    pre_fall = pre_fall[pre_fall > t_en]
    if pre_fall.size:
        t_pre = pre_fall[0]
        figures["pre_release_us"] = (t_pre - t_en) * 1e6
        after_pre = slow_rise[slow_rise > t_pre]
        if after_pre.size:
            figures["first_slow_us"] = (after_pre[0] - t_pre) * 1e6
        if after_pre.size >= 2:
            figures["discard_period_us"] = (after_pre[1] - after_pre[0]) * 1e6
    valid_rise = crossings(time, wave["valid"], level, "rise")
    valid_fall = crossings(time, wave["valid"], level, "fall")
    tff_edges = crossings(time, wave["tff"], level, "both")
    valid_rise = valid_rise[valid_rise > t_en]

    figures["bits_delivered"] = len(valid_rise)
    figures["cal_fail"] = int(np.max(wave["cal_fail"][time > t_en]) > level)
    figures["health_fail"] = int(np.max(wave["health_fail"][time > t_en]) > level)
    figures["ready_seen"] = int(np.max(wave["ready"][time > t_en]) > level)
    figures["code"] = sum(1 << (4 - index) for index, name in enumerate(CODE_SIGNALS)
                          if table[name][-1] > level)
    if valid_rise.size == 0:
        figures["bits"] = 0
        return figures
    figures["first_bit_us"] = (valid_rise[0] - t_en) * 1e6

    # pair each VALID with its SLOW edge and judge its bit
    true_bits = 0
    false_bits = 0
    skipped = 0
    bit_edges = []
    previous_edge = None
    for rise in valid_rise:
        earlier = slow_rise[slow_rise < rise]
        if earlier.size == 0 or rise - earlier[-1] > MAX_VALID_LAG_S:
            false_bits += 1
            continue
        edge = earlier[-1]
        bit_edges.append(edge)
        after = valid_fall[valid_fall > rise]
        read_time = after[0] if after.size else t_end
        bit_value = value_at(time, wave["bit"], read_time) > level
        tff_value = value_at(time, wave["tff"], edge) > level
        start = previous_edge if previous_edge is not None else (earlier[-2] if earlier.size > 1 else t_en)
        toggles = np.count_nonzero((tff_edges > start) & (tff_edges <= edge))
        previous_edge = edge
        if np.any(np.abs(tff_edges - edge) < EDGE_GUARD_S):
            skipped += 1
        elif toggles >= MIN_TOGGLES and bit_value == tff_value:
            true_bits += 1
        else:
            false_bits += 1

    # controls at run-mode levels over the bit window
    window = time >= bit_edges[0] if bit_edges else time >= valid_rise[0]
    controls_ok = True
    for key, high in {**RUN_LEVELS, **STATUS_LEVELS}.items():
        samples = wave[key][window]
        if high and np.min(samples) < level or not high and np.max(samples) > level:
            controls_ok = False
    figures["bits_true"] = true_bits
    figures["bits_false"] = false_bits
    figures["bits_skipped"] = skipped
    figures["controls_ok"] = int(controls_ok)
    figures["bits"] = true_bits if false_bits == 0 and controls_ok else 0

    # four periods from the first bit's SLOW edge
    if bit_edges:
        following = slow_rise[slow_rise >= bit_edges[0]]
        if following.size >= 5:
            figures["ts_mean_us"] = (following[4] - following[0]) / 4 * 1e6
            close = max(following[4], valid_rise[min(3, valid_rise.size - 1)])
            figures["window_end_us"] = (close - t_en) * 1e6
        figures["idd_ua"] = -mean_between(time, wave["idd"], bit_edges[0], t_end) * 1e6
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "whole.txt")
    figures = judge(read_table(path))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import os
from pathlib import Path

import numpy as np

PAIRS = ("iq_i", "iq_q", "vga_i", "vga_q", "sum", "buffer_in", "buffer_mid", "buffer_out")
KICK = 0.1e-9
MODES = ("differential", "common")
EARLY = (0.02e-9, 0.32e-9)
LATE = (0.7e-9, 1.0e-9)
STATES = 16


def swing(time, value, start, stop):
    """Peak-to-peak of what is left once a straight line through the window is taken off."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 50:
        raise SystemExit(f"fewer than 50 samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    slope, offset = np.polyfit(time[inside], value[inside], 1)
    rest = value[inside] - (slope * time[inside] + offset)
    return np.ptp(rest)


def ring_ratios(time, voltages):
    ratios = {}
    for index, pair in enumerate(PAIRS):
        positive, negative = voltages[:, 2 * index], voltages[:, 2 * index + 1]
        for mode in MODES:
            signal = positive - negative if mode == "differential" else (positive + negative) / 2
            early = swing(time, signal, KICK + EARLY[0], KICK + EARLY[1])
            late = swing(time, signal, KICK + LATE[0], KICK + LATE[1])
            ratios[(pair, mode)] = late / early if early > 0 else np.inf
    return ratios


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = (-np.inf, None, None)
    for state in range(STATES):
        data = np.loadtxt(run / f"kick_state_{state}")
        if data.ndim != 2 or data.shape[1] != 4 * len(PAIRS):
            raise SystemExit(f"kick_state_{state}: expected {2 * len(PAIRS)} vectors")
        ratios = ring_ratios(data[:, 0], data[:, 1::2])
        for key, ratio in ratios.items():
            if not np.isfinite(ratio) or ratio > worst[0]:
                worst = (ratio, state, key)
    ratio, state, (pair, mode) = worst
    print(f"ring_ratio_max = {ratio:.4g}")
    print(f"note: slowest decay in state {state}, {pair} pair, {mode} kick")


if __name__ == "__main__":
    main()

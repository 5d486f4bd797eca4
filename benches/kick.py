import os
from pathlib import Path

import numpy as np

from phasor.ring import ring_ratio, worst

PAIRS = ("iq_i", "iq_q", "vga_i", "vga_q", "sum", "buffer_in", "buffer_mid", "buffer_out")
KICK = 0.1e-9
EARLY = (KICK + 0.02e-9, KICK + 0.32e-9)
LATE = (KICK + 0.7e-9, KICK + 1.0e-9)
# the states that benches/kick.sp strikes
STATES = (6, 8, 9, 11, 12)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    ratios = {}
    for state in STATES:
        data = np.loadtxt(run / f"kick_state_{state}")
        if data.ndim != 2 or data.shape[1] != 4 * len(PAIRS):
            raise SystemExit(f"kick_state_{state}: expected {2 * len(PAIRS)} vectors")
        time, voltages = data[:, 0], data[:, 1::2]
        for index, pair in enumerate(PAIRS):
            positive, negative = voltages[:, 2 * index], voltages[:, 2 * index + 1]
            ratios[(state, pair, "differential")] = ring_ratio(time, positive - negative, EARLY, LATE)
            ratios[(state, pair, "common")] = ring_ratio(time, (positive + negative) / 2, EARLY, LATE)
    ratio, (state, pair, mode) = worst(ratios)
    print(f"ring_ratio_max = {ratio:.4g}")
    print(f"note: slowest decay in state {state}, {pair} pair, {mode} mode")


if __name__ == "__main__":
    main()

import os
from pathlib import Path

import numpy as np

from phasor.ring import swing

STAGES = ("q1", "q3", "q4", "vga_ce_a", "vga_ce_b", "vga_unit", "buffer_ce", "buffer_cb")
WINDOW = (0.7e-9, 1.2e-9)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(run / "compression_out")
    if data.ndim != 2 or data.shape[1] != 2 * len(STAGES):
        raise SystemExit(f"compression_out: expected {len(STAGES)} collector currents")
    time = data[:, 0]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    for index, stage in enumerate(STAGES):
        current = data[:, 2 * index + 1]
        bias = np.mean(current[inside])
        peak = swing(time, current, *WINDOW) / 2
        print(f"peak_ratio_{stage} = {peak / bias:.4f}")


if __name__ == "__main__":
    main()

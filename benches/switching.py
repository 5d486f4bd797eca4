import os
from pathlib import Path

import numpy as np

SETTLED = 150e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(run / "switching_out")
    if data.ndim != 2 or data.shape[1] != 22:
        raise SystemExit("switching_out: expected eleven vectors")
    time = data[:, 0]
    vcc, sum_p, sum_n = data[:, 1], data[:, 3], data[:, 5]
    nodes = data[:, 7::2]
    keep = time > SETTLED
    collectors = np.max([vcc, sum_p, sum_n], axis=0)[keep]
    emitters_units = np.min(nodes[keep][:, [0, 1, 4, 5]], axis=1)
    ce_vce = np.min(nodes[keep][:, [0, 1, 4, 5]] - nodes[keep][:, [2, 3, 6, 7]], axis=1)
    unit_vce = collectors - emitters_units
    print(f"vce_max_v = {np.max(unit_vce):.4f}")
    print(f"vce_min_v = {np.min(ce_vce):.4f}")
    print(f"x_min_v = {np.min(emitters_units):.4f}")
    print(f"note: highest unit VCE at {1e9 * time[keep][np.argmax(unit_vce)]:.2f} ns, lowest CE VCE at {1e9 * time[keep][np.argmin(ce_vce)]:.2f} ns")


if __name__ == "__main__":
    main()

import os
from pathlib import Path

import numpy as np

from phasor.switching import switching_figures

SETTLED = 150e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = np.loadtxt(run / "switching_out")
    if data.ndim != 2 or data.shape[1] != 22:
        raise SystemExit("switching_out: expected eleven vectors")
    values = data[:, 1::2]
    collectors = values[:, 0:3]
    x_nodes = values[:, [3, 4, 7, 8]]
    ce_emitters = values[:, [5, 6, 9, 10]]
    figures = switching_figures(data[:, 0], collectors, x_nodes, ce_emitters, SETTLED)
    for name in ("vce_max_v", "vce_min_v", "x_min_v"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"note: highest unit VCE at {1e9 * figures['vce_max_at']:.2f} ns, lowest CE VCE at {1e9 * figures['vce_min_at']:.2f} ns")


if __name__ == "__main__":
    main()

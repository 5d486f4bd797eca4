import os
from pathlib import Path

import numpy as np

from phasor.noise import device_shares, noise_figure_db, read_noise_print

STATES = 16


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    states = [read_noise_print(run / f"noise_state_{state}") for state in range(STATES)]
    figures = np.array([noise_figure_db(values["inoise_spectrum"]) for values in states])
    print(f"nf_avg_79_db = {np.mean(figures):.4f}")
    print(f"nf_worst_79_db = {np.max(figures):.4f}")
    for state, value in enumerate(figures):
        print(f"nf_state_{state}_db = {value:.4f}")
    devices = device_shares(states[0])
    resistors = [name for name in devices if name.startswith("n.") and ".xr" in name]
    print(f"noise_devices_state_0 = {len(devices)}")
    print(f"noise_poly_resistors_state_0 = {len(resistors)}")
    for name, share in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"note: state 0 noise share {100 * share:5.1f} % {name}")


if __name__ == "__main__":
    main()

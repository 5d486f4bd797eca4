import os
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
STATES = 16
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_print(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if "inoise_spectrum" not in values or "onoise_spectrum" not in values:
        raise SystemExit(f"{path}: no noise spectrum was printed")
    return values


def noise_figure_db(values):
    # the source resistor is noiseless, so all of inoise is the circuit's own
    return 10.0 * np.log10(1.0 + values["inoise_spectrum"] ** 2 / (4.0 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    states = [read_print(run / f"noise_state_{state}") for state in range(STATES)]
    figures = np.array([noise_figure_db(values) for values in states])
    if not np.all(np.isfinite(figures)):
        raise SystemExit("a noise figure is not finite")
    print(f"nf_avg_79_db = {np.mean(figures):.4f}")
    print(f"nf_worst_79_db = {np.max(figures):.4f}")
    for state, value in enumerate(figures):
        print(f"nf_state_{state}_db = {value:.4f}")
    total = states[0]["onoise_spectrum"] ** 2
    shares = {
        name[len("onoise_"):]: value ** 2 / total
        for name, value in states[0].items()
        if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")
    }
    # a device's total is printed beside its parts (name_rb, name_ic ...); keep the totals
    devices = {name: share for name, share in shares.items() if not any(name.startswith(other + "_") for other in shares)}
    resistors = [name for name in devices if name.startswith("n.") and ".xr" in name]
    print(f"noise_devices_state_0 = {len(devices)}")
    print(f"noise_poly_resistors_state_0 = {len(resistors)}")
    for name, share in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"note: state 0 noise share {100 * share:5.1f} % {name}")


if __name__ == "__main__":
    main()

import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


def read_noise_print(path):
    """The name = value lines that ngspice's 'print all' writes for a one-point .noise run."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: {line.strip()}") from None
    if "inoise_spectrum" not in values or "onoise_spectrum" not in values:
        raise NoiseError(f"{path}: no noise spectrum was printed")
    return values


def noise_figure_db(input_noise, source_ohms=50.0):
    """Noise figure against a 290 K source from the input-referred noise of a circuit whose own
    source resistor is noiseless, in V/sqrt(Hz) referred to the source's open-circuit voltage."""
    if not np.isfinite(input_noise) or input_noise < 0:
        raise NoiseError(f"input noise {input_noise} is not a density")
    return float(10.0 * np.log10(1.0 + input_noise**2 / (4.0 * BOLTZMANN * SOURCE_KELVIN * source_ohms)))


def device_shares(values):
    """Each device's share of the output noise power; a device's parts (name_rb, name_ic) are left
    out where its total is printed too."""
    total = values["onoise_spectrum"] ** 2
    shares = {
        name[len("onoise_"):]: value**2 / total
        for name, value in values.items()
        if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")
    }
    return {name: share for name, share in shares.items() if not any(name.startswith(other + "_") for other in shares)}

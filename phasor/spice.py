from pathlib import Path

import numpy as np


class SpiceOutputError(ValueError):
    pass


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of complex vectors: a scale, real and imaginary column each."""
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file (did the simulation run?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 * vectors:
            raise SpiceOutputError(f"{path}:{number}: expected {3 * vectors} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SpiceOutputError(f"{path}:{number}: {error}") from None
    if not rows:
        raise SpiceOutputError(f"{path}: no data")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.allclose(data[:, 0::3], scale[:, None]):
        raise SpiceOutputError(f"{path}: the vectors have different scales")
    values = data[:, 1::3] + 1j * data[:, 2::3]
    if not np.all(np.isfinite(values)):
        raise SpiceOutputError(f"{path}: a value is not finite")
    return scale, values


def read_sparameters(path):
    """Two-port S-parameters from a wrdata file of s_1_1 s_2_1 s_1_2 s_2_2."""
    frequency, values = read_wrdata(path, 4)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return frequency, s

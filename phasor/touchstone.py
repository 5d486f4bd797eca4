from pathlib import Path

import numpy as np
import skrf


class TouchstoneError(ValueError):
    pass


def write_touchstone(path, frequency, s, comment=""):
    """Write a two-port Touchstone file in real and imaginary form, 50 ohm."""
    s = np.asarray(s, dtype=complex)
    lines = []
    if comment:
        lines.append(f"! {comment}")
    lines.append("# Hz S RI R 50")
    for point, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in values)
        lines.append(f"{point:.9e} {fields}")
    Path(path).write_text("\n".join(lines) + "\n")


def _data_rows(path):
    rows = []
    try:
        text = Path(path).read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        line = Path(path).read_bytes()[: error.start].count(b"\n") + 1
        raise TouchstoneError(f"{path}:{line}: a byte that is not text") from None
    for number, line in enumerate(text.splitlines(), start=1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 9:
            raise TouchstoneError(f"{path}:{number}: a two-port line needs 9 numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TouchstoneError(f"{path}:{number}: {error}") from None
        if not all(np.isfinite(values)):
            raise TouchstoneError(f"{path}:{number}: a value that is not a finite number")
        rows.append(values)
    return rows


def read_state(path, points=None):
    """Read one state's two-port file; a short, garbled or empty file raises TouchstoneError."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    rows = _data_rows(path)
    if not rows:
        raise TouchstoneError(f"{path}: no data")
    if points is not None and len(rows) != points:
        raise TouchstoneError(f"{path}: {len(rows)} frequency points, expected {points}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: {error}") from None
    if network.nports != 2 or len(network.f) != len(rows):
        raise TouchstoneError(f"{path}: read {network.nports} ports and {len(network.f)} points")
    if np.any(np.diff(network.f) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not rise")
    return network


def read_states(folder, pattern="state_{:02d}.s2p", states=16, points=None):
    return [read_state(Path(folder) / pattern.format(state), points) for state in range(states)]

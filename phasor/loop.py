import numpy as np


class LoopError(ValueError):
    pass


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of real and imaginary parts."""
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise LoopError(f"{path}: unread data: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise LoopError(f"{path}: expected frequency, real and imaginary parts on at least 10 rows")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: not a finite number")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2]


def resonances(frequency, impedance):
    """Each parallel resonance as its frequency and damping ratio.

    A parallel resonance is where the node's susceptance rises through zero. Its damping ratio is
    G / (omega dB/domega), half the inverse of its Q, whatever node it is seen from; a negative
    ratio is a pole pair in the right half-plane.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * frequency
    susceptance, conductance = admittance.imag, admittance.real
    found = []
    for k in range(len(frequency) - 1):
        if susceptance[k] < 0 <= susceptance[k + 1]:
            part = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
            slope = (susceptance[k + 1] - susceptance[k]) / (omega[k + 1] - omega[k])
            at = omega[k] + part * (omega[k + 1] - omega[k])
            level = conductance[k] + part * (conductance[k + 1] - conductance[k])
            found.append((at / (2 * np.pi), level / (at * slope)))
    return found


def least_damped(sweeps):
    """The lowest damping ratio over named sweeps, with its name and frequency."""
    worst = None
    for name, (frequency, impedance) in sweeps.items():
        for at, damping in resonances(frequency, impedance):
            if worst is None or damping < worst[0]:
                worst = (damping, name, at)
    if worst is None:
        raise LoopError("no parallel resonance in any sweep")
    return worst

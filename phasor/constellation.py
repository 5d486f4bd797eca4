import numpy as np

from phasor.decode import STATES


def wrap_degrees(value):
    return (np.asarray(value, dtype=float) + 180.0) % 360.0 - 180.0


class Constellation:
    """S21 of the 16 states, or of the 32 fine states, on a common frequency grid.

    s21 is shaped (states, frequencies) and s11 likewise. Every figure follows the architecture's
    definitions: phases relative to state 0, errors wrapped to +-180 degrees, RMS phase error over
    every state but state 0, average gain as the mean of the gains in dB, and RMS gain error as their
    standard deviation about that mean.
    """

    def __init__(self, frequency, s21, s11=None, states=STATES):
        self.frequency = np.asarray(frequency, dtype=float)
        self.s21 = np.asarray(s21, dtype=complex)
        self.s11 = None if s11 is None else np.asarray(s11, dtype=complex)
        if states not in (16, 32):
            raise ValueError(f"a constellation has 16 or 32 states, not {states}")
        self.states = states
        self.step = 360.0 / states
        if self.s21.ndim != 2 or self.s21.shape[0] != states:
            raise ValueError(f"expected {states} states of S21, got shape {self.s21.shape}")
        if self.s21.shape[1] != self.frequency.size:
            raise ValueError("S21 and the frequency grid differ in length")
        if self.s11 is not None and self.s11.shape != self.s21.shape:
            raise ValueError("S11 and S21 differ in shape")

    @classmethod
    def from_networks(cls, networks, states=STATES):
        frequency = networks[0].f
        for network in networks[1:]:
            if network.f.shape != frequency.shape or not np.allclose(network.f, frequency):
                raise ValueError("the states were simulated on different frequency grids")
        s21 = np.array([network.s[:, 1, 0] for network in networks])
        s11 = np.array([network.s[:, 0, 0] for network in networks])
        return cls(frequency, s21, s11, states)

    def index(self, frequency):
        position = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[position] - frequency) > 1e-6 * frequency:
            raise ValueError(f"{frequency / 1e9:g} GHz is not on the simulated grid")
        return position

    def band(self, low, high):
        selected = np.flatnonzero((self.frequency >= low * (1 - 1e-9)) & (self.frequency <= high * (1 + 1e-9)))
        if selected.size == 0:
            raise ValueError(f"no simulated point between {low / 1e9:g} and {high / 1e9:g} GHz")
        return selected

    def gain_db(self, frequency):
        return 20.0 * np.log10(np.abs(self.s21[:, self.index(frequency)]))

    def relative_phase(self, frequency):
        column = self.s21[:, self.index(frequency)]
        return wrap_degrees(np.angle(column / column[0], deg=True)) % 360.0

    def phase_error(self, frequency):
        requested = self.step * np.arange(self.states)
        return wrap_degrees(self.relative_phase(frequency) - requested)

    def rms_phase_error(self, frequency):
        return float(np.sqrt(np.mean(self.phase_error(frequency)[1:] ** 2)))

    def average_gain(self, frequency):
        return float(np.mean(self.gain_db(frequency)))

    def rms_gain_error(self, frequency):
        return float(np.std(self.gain_db(frequency)))

    def rms_gain_error_worst(self, low, high):
        return max(self.rms_gain_error(self.frequency[position]) for position in self.band(low, high))

    def s11_worst_db(self, low, high):
        if self.s11 is None:
            raise ValueError("no S11 was read")
        return float(np.max(20.0 * np.log10(np.abs(self.s11[:, self.band(low, high)]))))

    def iq_axes(self, frequency):
        """The I and Q axes from the states that weight one path alone (0 and 8, 4 and 12 of 16)."""
        column = self.s21[:, self.index(frequency)]
        quarter = self.states // 4
        return (column[0] - column[2 * quarter]) / 2.0, (column[quarter] - column[3 * quarter]) / 2.0

    def iq_phase_imbalance(self, frequency):
        in_phase, quadrature = self.iq_axes(frequency)
        return float(wrap_degrees(np.angle(quadrature / in_phase, deg=True) - 90.0))

    def iq_gain_imbalance_db(self, frequency):
        in_phase, quadrature = self.iq_axes(frequency)
        return float(20.0 * np.log10(np.abs(quadrature) / np.abs(in_phase)))

import math
import re
from pathlib import Path

from phasor.decode import STATES

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class AgreementError(ValueError):
    pass


def read_figures(path):
    """Every "name = number" line of a bench log; a line that names a figure but holds no number fails."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file (did the bench run?)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise AgreementError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise AgreementError(f"{path}:{number}: {name} is not finite")
        figures[name] = value
    return figures


def state_figures(figures, source):
    """Each state's gain in dB and phase in degrees, from gain_state_K_db and phase_state_K_deg."""
    gains, phases = [], []
    for state in range(STATES):
        for name, into in ((f"gain_state_{state}_db", gains), (f"phase_state_{state}_deg", phases)):
            if name not in figures:
                raise AgreementError(f"{source}: no {name}")
            into.append(figures[name])
    return gains, phases


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def compare(transient, reference):
    """Differences of each state's gain and phase, transient less reference, and the worst of each.

    Both arguments are (gains, phases) for the 16 states. The worst is the largest in magnitude, and
    keeps its sign and its state.
    """
    gains, phases = transient
    reference_gains, reference_phases = reference
    if not all(len(values) == STATES for values in (gains, phases, reference_gains, reference_phases)):
        raise AgreementError(f"expected {STATES} states on both sides")
    gain = [ours - theirs for ours, theirs in zip(gains, reference_gains)]
    phase = [wrap(ours - theirs) for ours, theirs in zip(phases, reference_phases)]
    worst_gain = max(range(STATES), key=lambda state: abs(gain[state]))
    worst_phase = max(range(STATES), key=lambda state: abs(phase[state]))
    return {
        "gain": gain,
        "phase": phase,
        "worst_gain": (gain[worst_gain], worst_gain),
        "worst_phase": (phase[worst_phase], worst_phase),
    }

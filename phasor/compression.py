import re

import numpy as np

from phasor.bipolars import number, read_device_table
from phasor.tone import tone_phasor

CONDUCTING_AMPERES = 10e-6
STATE_LINE = re.compile(r"^state\s+(\d+)\s+(\S+)$")
CHOSEN_LINE = re.compile(r"^compressing_state\s+(\d+)$")


class CompressionError(ValueError):
    pass


def read_sp_gains(path):
    """Each state's .sp gain at the tone and the state that the deck chose as the highest."""
    gains, chosen = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        state, chosen_match = STATE_LINE.match(line), CHOSEN_LINE.match(line)
        if state:
            gains[int(state.group(1))] = _number(state.group(2), line)
        elif chosen_match:
            chosen = int(chosen_match.group(1))
        else:
            raise CompressionError(f"{path}: unread line: {line}")
    if sorted(gains) != list(range(16)):
        raise CompressionError(f"{path}: gains for states {sorted(gains)}, expected 0 to 15")
    if chosen is None:
        raise CompressionError(f"{path}: no compressing state")
    if gains[chosen] != max(gains.values()):
        raise CompressionError(f"{path}: state {chosen} is not the highest-gain state")
    return gains, chosen


def tone_gain_db(time, output, frequency, amplitude, start, stop):
    """Transducer gain from an open-circuit source peak behind 50 ohm to the output across 50 ohm."""
    if amplitude <= 0:
        raise CompressionError("the tone amplitude must be positive")
    return 20 * np.log10(2 * abs(tone_phasor(time, output, frequency, start, stop)) / amplitude)


def small_tone_error(tone_gains, sp_gains):
    """Largest distance of the small tone's gain from .sp over the states run, with its state."""
    if not tone_gains:
        raise CompressionError("no small-tone gain was read")
    missing = sorted(set(tone_gains) - set(sp_gains))
    if missing:
        raise CompressionError(f"no .sp gain for states {missing}")
    errors = {state: tone_gains[state] - sp_gains[state] for state in tone_gains}
    for state, error in errors.items():
        if not np.isfinite(error):
            raise CompressionError(f"state {state}: the small-tone error is not a finite number")
    state = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[state]), state


def read_swing(path):
    """Each bipolar's highest and lowest VCE and mean emitter current under the tone."""
    return read_device_table(path, 3, CompressionError)


def swing_figures(devices):
    """Highest VCE of every bipolar and lowest VCE of those carrying over 10 uA, with where they occur."""
    if not devices:
        raise CompressionError("no bipolar was read")
    high = max(devices.items(), key=lambda item: item[1][0])
    conducting = {name: values for name, values in devices.items() if abs(values[2]) > CONDUCTING_AMPERES}
    if not conducting:
        raise CompressionError("no bipolar conducts more than 10 uA")
    low = min(conducting.items(), key=lambda item: item[1][1])
    return {
        "vce_max_v": high[1][0],
        "vce_min_v": low[1][1],
        "worst_high": (high[1][0], high[0]),
        "worst_low": (low[1][1], low[0]),
    }


def _number(text, line):
    return number(text, line, CompressionError)
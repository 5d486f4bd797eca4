import numpy as np


class RingError(ValueError):
    pass


def swing(time, value, start, stop):
    """Peak-to-peak of what is left in a window once a straight line through it is taken off."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 50:
        raise RingError(f"fewer than 50 samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    slope, offset = np.polyfit(time[inside], value[inside], 1)
    return float(np.ptp(value[inside] - (slope * time[inside] + offset)))


def ring_ratio(time, value, early, late):
    """Swing in the late window against that in the early one: under 1 where ringing decays."""
    first = swing(time, value, *early)
    if first <= 0:
        raise RingError("the kick left no swing in the early window")
    return swing(time, value, *late) / first


def worst(ratios):
    """The largest ratio and its key."""
    if not ratios:
        raise RingError("no ringing was measured")
    key = max(ratios, key=lambda item: ratios[item])
    return ratios[key], key

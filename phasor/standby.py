import re

import numpy as np

from phasor.bipolars import number, read_device_table

SP_LINE = re.compile(r"^s21\s+(\S+)\s+(\S+)$")


class StandbyError(ValueError):
    pass


def read_limits(path):
    """Each bipolar's limits over the transient, as phasor/netlist.py's limit lines print them.

    The values are the highest VCE, the highest VCE while conducting, the lowest VCE while carrying,
    the highest reverse VEB, and whether the device ever conducted and ever carried (1 or 0).
    """
    devices = read_device_table(path, 6, StandbyError)
    for device, values in devices.items():
        if values[4] not in (0.0, 1.0) or values[5] not in (0.0, 1.0):
            raise StandbyError(f"{path}: a condition flag of {device} is neither 0 nor 1")
    return devices


def limit_figures(devices):
    """Worst HBT voltages over the transient, each with the device where it occurs.

    vce_max_v counts a device only at times when its emitter current exceeds 1 uA, vce_min_v only at
    times when it exceeds 10 uA, and an empty set of either fails. vce_off_max_v and
    veb_reverse_max_v count every device at every time.
    """
    if not devices:
        raise StandbyError("no bipolar was read")
    conducting = {name: values for name, values in devices.items() if values[4] == 1.0}
    carrying = {name: values for name, values in devices.items() if values[5] == 1.0}
    if not conducting:
        raise StandbyError("no bipolar conducts more than 1 uA")
    if not carrying:
        raise StandbyError("no bipolar carries more than 10 uA")
    high = max(conducting, key=lambda name: conducting[name][1])
    low = min(carrying, key=lambda name: carrying[name][2])
    off = max(devices, key=lambda name: devices[name][0])
    reverse = max(devices, key=lambda name: devices[name][3])
    return {
        "vce_max_v": (conducting[high][1], high),
        "vce_min_v": (carrying[low][2], low),
        "vce_off_max_v": (devices[off][0], off),
        "veb_reverse_max_v": (devices[reverse][3], reverse),
    }


def read_sp(path):
    """S21 at the tone from the deck's one-line .sp record."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise StandbyError(f"{path}: expected one line, found {len(lines)}")
    match = SP_LINE.match(lines[0])
    if not match:
        raise StandbyError(f"{path}: unread line: {lines[0]}")
    value = complex(_number(match.group(1), lines[0]), _number(match.group(2), lines[0]))
    if value == 0:
        raise StandbyError(f"{path}: S21 is zero")
    return value


def window_average(time, value, start, stop):
    """Time average of a waveform between start and stop, over ngspice's uneven steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop:
        raise StandbyError("the averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise StandbyError("the averaging window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def tone_error(tone, reference):
    """Gain in dB and phase in degrees of a tone's S21 against the .sp S21."""
    ratio = complex(tone) / complex(reference)
    if ratio == 0:
        raise StandbyError("the tone's output is zero")
    return 20 * np.log10(abs(ratio)), float(np.angle(ratio, deg=True))


def wake_time(delays, gain_errors, phase_errors, gain_limit=0.5, phase_limit=2.0):
    """Delay of the earliest window from which every later window lies within both limits.

    If the last window lies outside either limit the phase shifter has not woken within the run, and
    the answer is infinite, which fails any row.
    """
    delays = np.asarray(delays, dtype=float)
    gain_errors = np.asarray(gain_errors, dtype=float)
    phase_errors = np.asarray(phase_errors, dtype=float)
    if delays.size == 0 or not delays.shape == gain_errors.shape == phase_errors.shape:
        raise StandbyError("expected one gain and one phase error for each window")
    if np.any(np.diff(delays) <= 0):
        raise StandbyError("the window delays do not rise")
    inside = (np.abs(gain_errors) <= gain_limit) & (np.abs(phase_errors) <= phase_limit)
    if not inside[-1]:
        return float("inf")
    first = delays.size - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    return float(delays[first])


def settling_time(time, value, start, tolerance=0.01):
    """Time after start until a waveform stays within tolerance of its final value.

    The final value is the last sample, so the run must end well after the waveform settles.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or start >= time[-1]:
        raise StandbyError("the start lies outside the simulated time")
    final = value[-1]
    if final == 0:
        raise StandbyError("the final value is zero, so a relative band has no width")
    after = time >= start
    outside = np.abs(value[after] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    times = time[after]
    if last + 1 >= times.size:
        raise StandbyError("the waveform has not settled by the end of the run")
    return float(times[last + 1] - start)


def _number(text, line):
    return number(text, line, StandbyError)
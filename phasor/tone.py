from pathlib import Path

import numpy as np

from phasor.constellation import wrap_degrees
from phasor.decode import STATES

SAMPLES_PER_PERIOD = 64


def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude of one tone over the whole periods between start and stop.

    The samples may be unevenly spaced, as ngspice leaves them; they are interpolated onto an even
    grid first. The phase is that of a cosine referred to time zero.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise ValueError("the window holds less than one period of the tone")
    if start < time[0] or start + periods / frequency > time[-1]:
        raise ValueError("the window lies outside the simulated time")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    inside = (time >= start - 1.0 / frequency) & (time <= grid[-1] + 1.0 / frequency)
    if np.count_nonzero(inside) < 4 * periods:
        raise ValueError("the window holds fewer than four samples a period")
    samples = np.interp(grid, time[inside], value[inside])
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def function_figures(first, second, states=STATES, drift_limit=1.0):
    """Phase figures of the stepped-state transient, over the 16 states or the 32 fine states.

    first and second hold each state's output phasor in its two windows, state k asking for
    360 k / states degrees. A state whose phase moves by more than drift_limit degrees between them
    has not settled and is given an error of 180 degrees. The RMS phase error is taken over every
    state but state 0, as the sp bench takes it.
    """
    if states not in (16, 32):
        raise ValueError(f"the function bench steps 16 or 32 states, not {states}")
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    if first.shape != (states,) or second.shape != (states,):
        raise ValueError(f"expected {states} phasors for each window")
    drift = np.abs(wrap_degrees(np.angle(second / first, deg=True)))
    relative = np.angle(second / second[0], deg=True)
    requested = 360.0 / states * np.arange(states)
    error = np.abs(wrap_degrees(relative - requested))
    error = np.where(drift > drift_limit, 180.0, error)
    if drift[0] > drift_limit:
        error[:] = 180.0
    return {
        "error": error,
        "drift": drift,
        "gain": 20.0 * np.log10(np.abs(second)),
        "phase": np.round(relative, 9) % 360.0,
        "rms_phase_error_deg": float(np.sqrt(np.mean(error[1:] ** 2))),
        "worst_phase_error_deg": float(np.max(error)),
        "worst_settling_drift_deg": float(np.max(drift)),
    }


def windows(time, envelope):
    """Start and stop of each stretch where a window source is fully on."""
    on = envelope > 0.999
    edges = np.flatnonzero(np.diff(on.astype(int)))
    starts = [time[index + 1] for index in edges if on[index + 1]]
    stops = [time[index] for index in edges if not on[index + 1]]
    return list(zip(starts, stops))


def usage(path):
    """ngspice's transient analysis time and time-point count from a `rusage all` record."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" in line:
            name, _, value = line.partition("=")
            values[name.strip()] = value.split()[0] if value.split() else ""
    try:
        return float(values["Transient analysis time"]), int(values["Transient timepoints"])
    except (KeyError, ValueError):
        raise SystemExit(f"{path}: no transient time or point count") from None

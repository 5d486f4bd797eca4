import math
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from phasor.constellation import Constellation, wrap_degrees
from phasor.decode import LEVELS, STATES
from phasor.spice import SpiceOutputError, read_wrdata
from phasor.tone import tone_phasor

TONE = 79e9
FIT_FREQUENCIES = (76e9, 79e9, 81e9)
SOURCE_OHMS = 50.0
ONE_DB = 10 ** (-1 / 20)
SIDES = ("i", "q")
AC_NODES = ("rfin", "i_p", "i_n", "q_p", "q_n", "sum_p", "sum_n", "rfout")
TONE_NODES = ("i_p", "i_n", "q_p", "q_n", "sum_p", "sum_n", "rfout")
TONE_LINE = re.compile(r"^tone\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$")


class ModelError(ValueError):
    pass


def amplitude_of_dbm(power_dbm):
    """Open-circuit peak of a source behind 50 ohm that delivers power_dbm into a matched load."""
    return math.sqrt(8.0 * SOURCE_OHMS * 10 ** ((power_dbm - 30.0) / 10.0))


def dbm_of_amplitude(amplitude):
    return 10.0 * math.log10(amplitude**2 / (8.0 * SOURCE_OHMS)) + 30.0


@dataclass
class Stage:
    """A bandpass of gain, centre and Q, a first-order all-pass (0 for none), then a tanh of its knee."""

    gain: float
    centre: float
    q: float
    allpass: float = 0.0
    knee: float = math.inf

    def response(self, frequency):
        return stage_response(frequency, self.gain, self.centre, self.q, self.allpass)

    def compress(self, amplitude):
        """Fundamental of the tanh's output for a sine of this amplitude at its input."""
        amplitude = np.asarray(amplitude, dtype=float)
        if math.isinf(self.knee):
            return amplitude
        return amplitude * compression(amplitude / self.knee)


def stage_response(frequency, gain, centre, q, allpass=0.0):
    ratio = np.asarray(frequency, dtype=float) / centre
    response = gain * (1j * ratio / q) / (1.0 - ratio**2 + 1j * ratio / q)
    if allpass > 0:
        normal = np.asarray(frequency, dtype=float) / allpass
        response = response * (1.0 - 1j * normal) / (1.0 + 1j * normal)
    return response


def _log_misfit(model, measured):
    ratio = np.log(np.asarray(model) / np.asarray(measured))
    return np.concatenate([ratio.real, ratio.imag])


def fit_stage(frequency, response):
    """Bandpass and all-pass of least log misfit (1 neper against 1 radian) to a complex response.

    Both signs of the gain, with and without the all-pass, are tried from a grid of starting
    centres and Qs. Returns the stage and its misfit as RMS dB and RMS degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 3:
        raise ModelError("a stage fit needs a response at three or more frequencies")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError("a stage response is zero or not finite")
    middle = float(np.median(frequency))
    scale = float(np.mean(np.abs(response)))
    best = None
    for sign in (1.0, -1.0):
        for with_allpass in (False, True):
            for centre in (0.6, 0.8, 1.0, 1.25, 1.6):
                for q in (0.5, 1.5, 4.0):
                    start = [math.log(scale), math.log(centre), math.log(q)]
                    if with_allpass:
                        start.append(math.log(1.5))

                    def misfit(values, sign=sign, with_allpass=with_allpass):
                        allpass = middle * math.exp(values[3]) if with_allpass else 0.0
                        model = stage_response(frequency, sign * math.exp(values[0]), middle * math.exp(values[1]),
                                               math.exp(values[2]), allpass)
                        return _log_misfit(model, response)

                    bounds = ([-30, math.log(0.1), math.log(0.05)] + ([math.log(0.02)] if with_allpass else []),
                              [30, math.log(10.0), math.log(50.0)] + ([math.log(50.0)] if with_allpass else []))
                    try:
                        result = least_squares(misfit, start, bounds=bounds, x_scale=1.0, max_nfev=400)
                    except ValueError:
                        continue
                    cost = float(np.sum(result.fun**2))
                    # the all-pass must earn its place
                    if with_allpass:
                        cost *= 1.0 + 1e-6
                    if best is None or cost < best[0] - 1e-12:
                        best = (cost, sign, with_allpass, result.x)
    if best is None:
        raise ModelError("no stage fit converged")
    _, sign, with_allpass, values = best
    stage = Stage(
        gain=sign * math.exp(values[0]),
        centre=middle * math.exp(values[1]),
        q=math.exp(values[2]),
        allpass=middle * math.exp(values[3]) if with_allpass else 0.0,
    )
    ratio = stage.response(frequency) / response
    misfit_db = float(np.sqrt(np.mean((20.0 * np.log10(np.abs(ratio))) ** 2)))
    misfit_deg = float(np.sqrt(np.mean(np.angle(ratio, deg=True) ** 2)))
    return stage, misfit_db, misfit_deg


def level_matrix():
    """Each state's signed level of each side, as (16, 2) integers."""
    return np.array(LEVELS, dtype=int)


def side_weight(level, weights):
    """The complex weight of a signed level: 1 at level 3, the fitted levels 1 and 2, and the
    crossed outputs' factor with a minus sign for a negative level."""
    if level == 0:
        return 0.0
    weight = 1.0 if abs(level) == 3 else weights["levels"][abs(level) - 1]
    return weight if level > 0 else -weight * weights["crossed"]


def state_weight(state, column, weights):
    """One side's weight in a state, with the summing node's factor of the odd states."""
    weight = side_weight(LEVELS[state][column], weights[SIDES[column]])
    return weight * weights["odd"] if state % 2 else weight


def fit_weights(v_i, v_q, v_sum):
    """Each side's gain to the summing node at level 3, the weights of its other levels and the odd states' factor.

    v_i, v_q and v_sum are the 16 states' phasors at one frequency. The summing node is taken as
    the sum over the sides of gain times weight times input. The weight is 1 at level 3, complex
    at levels 1 and 2, and a negative level takes minus the weight times a complex factor of the
    crossed outputs. In the odd states, where seven units are signed against five in states 0, 4,
    8 and 12, the whole sum takes one more complex factor; the diagonal states' eight signed units
    cannot be told from the level-2 weights, which hold them. The least squares, relative to each
    state's summing node, starts from the decode table's weights. Returns ({"i": {"gain",
    "levels", "crossed"}, "q": {...}, "odd": factor}, the RMS residual against the RMS
    summing-node phasor).
    """
    v_i, v_q, v_sum = (np.asarray(values, dtype=complex) for values in (v_i, v_q, v_sum))
    if not v_i.shape == v_q.shape == v_sum.shape == (STATES,):
        raise ModelError(f"expected {STATES} states of each phasor")
    if np.any(v_sum == 0):
        raise ModelError("the summing node carries no signal in a state")
    inputs = (v_i, v_q)

    def unpack(values):
        numbers = values[0::2] + 1j * values[1::2]
        weights = {side: {"gain": numbers[4 * column], "crossed": numbers[4 * column + 1], "levels": numbers[4 * column + 2:4 * column + 4]}
                   for column, side in enumerate(SIDES)}
        weights["odd"] = numbers[8]
        return weights

    def predicted(values):
        weights = unpack(values)
        return np.array([sum(weights[side]["gain"] * state_weight(state, column, weights) * inputs[column][state]
                             for column, side in enumerate(SIDES)) for state in range(STATES)])

    def misfit(values):
        error = (predicted(values) - v_sum) / np.abs(v_sum)
        return np.concatenate([error.real, error.imag])

    levels = level_matrix()
    start = []
    for column in range(2):
        full = [state for state in range(STATES) if levels[state, column] == 3 and levels[state, 1 - column] == 0]
        gain = np.mean(v_sum[full] / inputs[column][full])
        for number in (gain, 1.0, 0.4, 0.8):
            start += [complex(number).real, complex(number).imag]
    start += [1.0, 0.0]
    result = least_squares(misfit, start)
    residual = float(np.sqrt(np.mean(np.abs(predicted(result.x) - v_sum) ** 2)) / np.sqrt(np.mean(np.abs(v_sum) ** 2)))
    return unpack(result.x), residual


def compression(normalised):
    """Fundamental of tanh(a sin t) against a, for each normalised amplitude a (1 at a = 0)."""
    normalised = np.atleast_1d(np.asarray(normalised, dtype=float))
    angle = (np.arange(720) + 0.5) * (2.0 * np.pi / 720)
    ratio = np.ones_like(normalised)
    large = normalised > 1e-6
    fundamental = 2.0 * np.mean(np.tanh(np.outer(normalised[large], np.sin(angle))) * np.sin(angle), axis=1)
    ratio[large] = fundamental / normalised[large]
    return ratio


def tanh_one_db_amplitude():
    """The input amplitude, in knees, at which a tanh's fundamental gain has fallen by 1 dB."""
    low, high = 0.0, 10.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if compression(middle)[0] > ONE_DB:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def predicted_magnitudes(drive, knee, weights=None):
    """|sum over columns of weight times drive|, each drive compressed by a tanh of this knee first.

    drive holds each reading's uncompressed signal at the tanh of each column (one column, or one a
    side where two add at the stage's output), and weights what each column passes on.
    """
    drive = np.asarray(drive, dtype=complex)
    if drive.ndim == 1:
        drive = drive[:, None]
    weights = np.ones(drive.shape, dtype=complex) if weights is None else np.broadcast_to(np.asarray(weights, dtype=complex), drive.shape)
    factor = compression(np.abs(drive).ravel() / knee).reshape(drive.shape)
    return np.abs(np.sum(weights * drive * factor, axis=1))


def fit_knee(drive, measured, weights=None, ceiling=1000.0):
    """Knee of least dB misfit between measured magnitudes and the tanh-compressed drive.

    A stage that shows no compression gets ceiling times its largest drive, which leaves it
    linear. Returns (knee, RMS dB misfit, whether it hit the ceiling).
    """
    drive = np.asarray(drive, dtype=complex)
    if drive.ndim == 1:
        drive = drive[:, None]
    measured = np.asarray(measured, dtype=float)
    if drive.shape[0] != measured.size or measured.size < 2:
        raise ModelError("a knee fit needs two or more readings with their drives")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0) or not np.all(np.isfinite(drive)):
        raise ModelError("a stage amplitude is zero, negative or not finite")
    largest = float(np.max(np.abs(drive)))
    if largest <= 0:
        raise ModelError("a stage's drive is zero")

    def misfit(knee):
        predicted = predicted_magnitudes(drive, knee, weights)
        return float(np.sqrt(np.mean((20.0 * np.log10(measured / predicted)) ** 2)))

    knees = largest * np.logspace(math.log10(0.05), math.log10(ceiling), 400)
    costs = np.array([misfit(knee) for knee in knees])
    best = int(np.argmin(costs))
    if best == knees.size - 1:
        return float(knees[-1]), float(costs[-1]), True
    low, high = knees[max(best - 1, 0)], knees[best + 1]
    for _ in range(60):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    knee = 0.5 * (low + high)
    return float(knee), misfit(knee), False


def p1db(power_dbm, gain_db):
    """Input power where the gain first falls 1 dB below that of the lowest power.

    Between the two powers that bracket the fall, the logarithm of the drop is interpolated
    linearly in power, since a weak compression grows with the square of the amplitude; a drop
    of zero or less there falls back to a straight line. The powers must rise, and a sweep that
    never falls 1 dB fails rather than report its last point.
    """
    power = np.asarray(power_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if power.size != gain.size or power.size < 2:
        raise ModelError("a P1dB sweep needs two or more powers with their gains")
    if not np.all(np.diff(power) > 0):
        raise ModelError("the sweep's powers must rise")
    if not np.all(np.isfinite(gain)):
        raise ModelError("a gain of the sweep is not finite")
    drop = gain[0] - gain
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise ModelError(f"the gain fell only {np.max(drop):.2f} dB up to {power[-1]:g} dBm, short of 1 dB")
    upper = int(beyond[0])
    lower = upper - 1
    if drop[lower] > 0:
        share = math.log(1.0 / drop[lower]) / math.log(drop[upper] / drop[lower])
    else:
        share = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    return float(power[lower] + share * (power[upper] - power[lower]))


def read_ac(path, frequencies=None):
    """One state's ac run: the frequency and the phasor of each node in AC_NODES."""
    try:
        frequency, values = read_wrdata(path, len(AC_NODES))
    except SpiceOutputError as error:
        raise ModelError(f"block ac result: {error}") from None
    if frequencies is not None:
        missing = [f for f in frequencies if not np.any(np.abs(frequency - f) <= 1e-6 * f)]
        if missing:
            raise ModelError(f"{path}: no point at {', '.join(f'{f / 1e9:g}' for f in missing)} GHz")
    return frequency, {node: values[:, column] for column, node in enumerate(AC_NODES)}


def block_responses(runs, frequency, source=1.0):
    """Each block's response from the 16 states' ac runs, at the points of frequency.

    runs[state] is (frequency grid, {node: phasor}) with a source of the given open-circuit
    amplitude behind 50 ohm. Returns the I and Q generator responses referred to the incident
    voltage (the mean over the states), each side's gain and weights to the summing node, the
    combiner response (the mean of rfout over the summing node over the states), the circuit's
    S21 and the weights' misfit at each point.
    """
    if sorted(runs) != list(range(STATES)):
        raise ModelError(f"ac results for states {sorted(runs)}, expected 0 to 15")
    incident = source / 2.0
    result = {"iq_i": [], "iq_q": [], "vga_i": [], "vga_q": [], "buffer": [], "s21": [], "weights": [], "weight_misfit": []}
    for point in frequency:
        columns = []
        for state in range(STATES):
            grid, nodes = runs[state]
            index = np.flatnonzero(np.abs(grid - point) <= 1e-6 * point)
            if index.size != 1:
                raise ModelError(f"state {state}: no ac point at {point / 1e9:g} GHz")
            columns.append({node: nodes[node][index[0]] for node in AC_NODES})
        v_i = np.array([c["i_p"] - c["i_n"] for c in columns])
        v_q = np.array([c["q_p"] - c["q_n"] for c in columns])
        v_sum = np.array([c["sum_p"] - c["sum_n"] for c in columns])
        v_out = np.array([c["rfout"] for c in columns])
        if np.any(np.abs(v_sum) == 0) or np.any(np.abs(v_i) == 0) or np.any(np.abs(v_q) == 0):
            raise ModelError(f"a block node carries no signal at {point / 1e9:g} GHz")
        # the model's I and Q paths do not see the state, so the weights are fitted to the mean
        gains, misfit = fit_weights(np.full(STATES, np.mean(v_i)), np.full(STATES, np.mean(v_q)), v_sum)
        result["iq_i"].append(np.mean(v_i) / incident)
        result["iq_q"].append(np.mean(v_q) / incident)
        result["vga_i"].append(gains["i"]["gain"])
        result["vga_q"].append(gains["q"]["gain"])
        result["buffer"].append(np.mean(v_out / v_sum))
        result["s21"].append(2.0 * v_out / source)
        result["weights"].append(gains)
        result["weight_misfit"].append(misfit)
    for key in ("iq_i", "iq_q", "vga_i", "vga_q", "buffer"):
        result[key] = np.array(result[key])
    result["s21"] = np.array(result["s21"]).T
    return result


def read_tone(path):
    """A tone run's time and the differential I, Q and summing-node voltages and rfout."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the tone run finish?)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: garbled: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != 2 * len(TONE_NODES):
        raise ModelError(f"{path}: expected {2 * len(TONE_NODES)} columns of {len(TONE_NODES)} nodes, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    time = data[:, 0]
    if not np.allclose(data[:, 0::2], time[:, None]):
        raise ModelError(f"{path}: the nodes have different time scales")
    value = {node: data[:, 2 * column + 1] for column, node in enumerate(TONE_NODES)}
    return time, {
        "i": value["i_p"] - value["i_n"],
        "q": value["q_p"] - value["q_n"],
        "sum": value["sum_p"] - value["sum_n"],
        "out": value["rfout"],
    }


def tone_phasors(time, signals, windows, frequency=TONE):
    """Each signal's phasor in each window of whole periods: {signal: array over the windows}."""
    return {name: np.array([tone_phasor(time, value, frequency, start, stop) for start, stop in windows])
            for name, value in signals.items()}


def amplitude_key(amplitude):
    """An amplitude as the model deck writes it and ngspice echoes it back."""
    return f"{amplitude:.9g}"


def read_model_tones(path, states, amplitudes):
    """The model sweep's lines 'tone STATE AMPLITUDE COSINE SINE', one for every state and amplitude."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the model sweep run?)")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = TONE_LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: unread line: {line}")
        try:
            state, amplitude, cosine, sine = int(match.group(1)), *(float(match.group(k)) for k in (2, 3, 4))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line}") from None
        if not all(math.isfinite(value) for value in (amplitude, cosine, sine)):
            raise ModelError(f"{path}:{number}: a value is not finite")
        found[(state, amplitude_key(amplitude))] = complex(cosine, sine)
    wanted = [(state, amplitude_key(amplitude)) for state in states for amplitude in amplitudes]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ModelError(f"{path}: {len(missing)} of {len(wanted)} tones missing, first state {missing[0][0]} at {missing[0][1]} V")
    return {key: found[key] for key in wanted}


def state_check(model_s21, circuit_s21, gain_tolerance_db, phase_tolerance_deg):
    """Each state's gain and phase of the model less the circuit's, at one frequency, and the worst.

    The phases compared are those of S21 itself, not relative to state 0, so a common error shows.
    A state off by more than either tolerance is listed in failures. The worst of each is the
    largest in magnitude, with its sign and state.
    """
    model_s21 = np.asarray(model_s21, dtype=complex)
    circuit_s21 = np.asarray(circuit_s21, dtype=complex)
    if model_s21.shape != (STATES,) or circuit_s21.shape != (STATES,):
        raise ModelError(f"expected {STATES} states of S21 on both sides")
    gain = 20.0 * np.log10(np.abs(model_s21) / np.abs(circuit_s21))
    phase = wrap_degrees(np.angle(model_s21 / circuit_s21, deg=True))
    worst_gain = int(np.argmax(np.abs(gain)))
    worst_phase = int(np.argmax(np.abs(phase)))
    failures = [state for state in range(STATES)
                if abs(gain[state]) > gain_tolerance_db or abs(phase[state]) > phase_tolerance_deg]
    return {
        "gain": gain,
        "phase": phase,
        "worst_gain": (float(gain[worst_gain]), worst_gain),
        "worst_phase": (float(phase[worst_phase]), worst_phase),
        "failures": failures,
    }


def rms_phase_error(s21):
    """RMS phase error of 16 states' S21 at one frequency, as the sp bench defines it."""
    s21 = np.asarray(s21, dtype=complex)
    return Constellation(np.array([TONE]), s21[:, None]).rms_phase_error(TONE)


# tone steps of the circuit run: each level is held, and read over its last whole periods
TONE_SETTLE = 0.3e-9
TONE_HOLD = 0.19e-9
TONE_RAMP = 0.01e-9
TONE_READ_PERIODS = 8
TONE_SAVE_FROM = 0.15e-9


def tone_schedule(levels_dbm, frequency=TONE):
    """The envelope's PWL points (time, open-circuit amplitude), each level's read window and the stop time."""
    if len(levels_dbm) < 2 or any(b <= a for a, b in zip(levels_dbm, levels_dbm[1:])):
        raise ModelError("the tone levels must be two or more and rise")
    amplitudes = [amplitude_of_dbm(level) for level in levels_dbm]
    points = [(0.0, amplitudes[0])]
    ends = []
    time = TONE_SETTLE
    for index, amplitude in enumerate(amplitudes):
        if index:
            points.append((time + TONE_RAMP, amplitude))
            time += TONE_RAMP + TONE_HOLD
        points.append((time, amplitude))
        ends.append(time)
    read = TONE_READ_PERIODS / frequency
    windows = [(end - read, end) for end in ends]
    return points, windows, ends[-1]


def circuit_deck(header, netlist, root, levels_dbm, frequency=TONE):
    """The whole circuit's deck: ac at 76 to 81 GHz in every state, then the tone steps in state 0 and the highest-gain state."""
    points, _, stop = tone_schedule(levels_dbm, frequency)
    pwl = " ".join(f"{time * 1e9:.4f}n {amplitude:.6g}" for time, amplitude in points)
    nodes = " ".join(f"v(xdut.{node})" if node != "rfout" else "v(rfout)" for node in TONE_NODES)
    ac_nodes = " ".join(f"v({node})" if node in ("rfin", "rfout") else f"v(xdut.{node})" for node in AC_NODES)
    states = " ".join(str(state) for state in range(STATES))
    return f"""drift-phasor model bench: the whole circuit's block nodes, ac in every state and stepped tones
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.include {root}/benches/static_bits.spice
.include {root}/benches/held_bits.spice

* the ac source drives the ac runs, and the tone in series with it drives the transients
venvelope envelope 0 pwl({pwl})
vport_in source 0 dc 0 ac 1 portnum 1 z0 50
btone rfin source v = v(envelope) * sin({2 * math.pi * frequency:.12g} * time)
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set worst_state = 0
set worst_gain = 0
foreach code {states}
  .include {root}/benches/static_bits.control
  ac lin 6 76g 81g
  wrdata ac_state_$code {ac_nodes}
  let gain = mag(v(rfout)[3])
  if gain > $worst_gain
    set worst_gain = "$&gain"
    set worst_state = $code
  end
  destroy all
end
echo "compressing_state $worst_state" >> compressing_state
if $worst_state > 0
  set tone_states = ( 0 $worst_state )
else
  set tone_states = ( 0 )
end
foreach code $tone_states
  alterparam state = $code
  reset
  * trap at 0.2 ps agrees with .sp; reset drops options set in control, so they follow it
  option method=trap reltol=1e-4
  save {nodes}
  tran 0.2p {stop * 1e9:.4f}n {TONE_SAVE_FROM * 1e9:.4f}n 0.2p
  wrdata tone_state_$code {nodes}
  destroy all
end
.endc
.end
"""


def read_compressing_state(path, circuit_s21):
    """The state the deck chose for its second tone run, which must be the highest-gain state at 79 GHz."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the ac runs finish?)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    match = re.match(r"^compressing_state\s+(\d+)$", lines[0]) if len(lines) == 1 else None
    if not match:
        raise ModelError(f"{path}: expected one line 'compressing_state N'")
    state = int(match.group(1))
    highest = int(np.argmax(np.abs(circuit_s21)))
    if state != highest:
        raise ModelError(f"{path}: state {state} was chosen, but state {highest} has the highest gain")
    return state


# the model's own runs: a tone of each amplitude, read over whole periods after it settles
MODEL_STOP = 0.4e-9
MODEL_READ = 0.2e-9


def model_window(frequency):
    periods = math.ceil(MODEL_READ * frequency)
    return MODEL_STOP - periods / frequency, MODEL_STOP


def model_card(stages, weights, name="phasor_card"):
    """The .model card of the fitted model; stages maps iq_i, iq_q, vga_i, vga_q and buffer to a Stage."""
    lines = [f".model {name} phasor state={{state}}"]
    for key in ("iq_i", "iq_q", "vga_i", "vga_q", "buffer"):
        stage = stages[key]
        lines.append(f"+ {key}_gain={stage.gain:.9g} {key}_centre={stage.centre:.9g} {key}_q={stage.q:.9g} "
                     f"{key}_allpass={stage.allpass:.9g} {key}_knee={stage.knee:.9g}")
    for side in SIDES:
        for level in (1, 2):
            value = complex(weights[side]["levels"][level - 1])
            lines.append(f"+ weight_{side}_{level}={value.real:.9g} weight_{side}_{level}_quadrature={value.imag:.9g}")
        value = complex(weights[side]["crossed"])
        lines.append(f"+ weight_{side}_crossed={value.real:.9g} weight_{side}_crossed_quadrature={value.imag:.9g}")
    value = complex(weights["odd"])
    lines.append(f"+ weight_odd={value.real:.9g} weight_odd_quadrature={value.imag:.9g}")
    return "\n".join(lines) + "\n"


def model_deck(card, osdi, amplitudes, frequencies=(TONE,), states=range(STATES), sp=True):
    """The model's deck: .sp at 76 to 81 GHz in each state, then a tone of each amplitude at each frequency.

    Each tone's cosine and sine integrals over its window are echoed to model_tones as
    'tone STATE AMPLITUDE COSINE SINE', one file a frequency.
    """
    blocks = []
    for index, frequency in enumerate(frequencies):
        start, stop = model_window(frequency)
        blocks.append(f"""  alterparam frequency = {frequency:.9g}
  foreach amplitude {" ".join(amplitude_key(a) for a in amplitudes)}
    alterparam amplitude = $amplitude
    reset
    option method=trap reltol=1e-4
    tran 0.2p {MODEL_STOP * 1e9:.4f}n 0 0.2p
    meas tran cosine integ v(cosine) from={start * 1e9:.6f}n to={stop * 1e9:.6f}n
    meas tran sine integ v(sine) from={start * 1e9:.6f}n to={stop * 1e9:.6f}n
    echo "tone $code $amplitude $&cosine $&sine" >> model_tones_{index}
    destroy all
  end""")
    sweep = "\n".join(blocks)
    sp_lines = """  reset
  sp lin 6 76g 81g
  wrdata model_sp_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
""" if sp else ""
    return f"""drift-phasor model: small signal and tone sweeps of the fitted Verilog-A model
.param state = 0
.param amplitude = 0.02
.param frequency = 79e9
.include {card}
nphasor rfin rfout phasor_card
vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {{amplitude}} {{frequency}})
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50
* the fundamental's cosine and sine parts, integrated over the window
bcosine cosine 0 v = v(rfout) * cos(6.283185307179586 * {{frequency}} * time)
bsine sine 0 v = v(rfout) * sin(6.283185307179586 * {{frequency}} * time)

.control
pre_osdi {osdi}
set num_threads=1
foreach code {" ".join(str(state) for state in states)}
  alterparam state = $code
{sp_lines}{sweep}
end
.endc
.end
"""


def tone_gains(tones, frequency, states, amplitudes):
    """Each state's gain in dB at each amplitude, from the cosine and sine integrals of model_tones."""
    start, stop = model_window(frequency)
    gains = {}
    for state in states:
        row = []
        for amplitude in amplitudes:
            integral = tones[(state, amplitude_key(amplitude))]
            phasor = 2.0 * (integral.real - 1j * integral.imag) / (stop - start)
            if phasor == 0:
                raise ModelError(f"state {state}: the model's output is zero at {amplitude:g} V")
            row.append(20.0 * math.log10(2.0 * abs(phasor) / amplitude))
        gains[state] = np.array(row)
    return gains


def run_tool(command, log, minutes, cwd):
    """Run a tool into its log and return its seconds; a non-zero exit, a time-out or an ngspice error line fails."""
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired:
            raise ModelError(f"{' '.join(map(str, command))} ran past {minutes} minutes (log {log})") from None
    if status != 0:
        raise ModelError(f"{' '.join(map(str, command))} exited {status} (log {log})")
    errors = [line for line in Path(log).read_text(errors="replace").splitlines() if line.lower().startswith("error")]
    if errors:
        raise ModelError(f"{log}: {errors[0]}")
    return time.monotonic() - start


def model_s21(stages, weights, state, frequency, weight_frequency=TONE):
    """The model's small-signal S21 in one state, from its equations: what model/phasor.va computes."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros(frequency.shape, dtype=complex)
    for column, side in enumerate(SIDES):
        weight = complex(state_weight(state, column, weights))
        weight = weight.real + 1j * weight.imag * frequency / weight_frequency
        total = total + stages[f"iq_{side}"].response(frequency) * stages[f"vga_{side}"].response(frequency) * weight
    return total * stages["buffer"].response(frequency)

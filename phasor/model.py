import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from phasor.constellation import Constellation, wrap_degrees
from phasor.decode import FINE_STATES, LEVELS, STATES, fine_units
from phasor.noise import BOLTZMANN, SOURCE_KELVIN, NoiseError, noise_figure_db

TONE = 79e9
FIT_FREQUENCIES = (76e9, 79e9, 81e9)
SOURCE_OHMS = 50.0
ONE_DB = 10 ** (-1 / 20)
SIDES = ("i", "q")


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


# the 4-bit odd states sign seven units, five on one side and two on the other
ODD_SIGNED_UNITS = 7
LEVEL_OF_UNITS = {0: 0, 2: 1, 4: 2, 5: 3}


def unit_weight(units, weights):
    """The complex weight of a signed unit count: that of its level at 0, 2, 4 and 5 units, the fine
    weights at 1 and 3 units, and the crossed outputs' factor with a minus sign below zero."""
    magnitude = abs(units)
    if magnitude in LEVEL_OF_UNITS:
        return side_weight(LEVEL_OF_UNITS[magnitude] * (1 if units > 0 else -1), weights)
    weight = weights["fine"][magnitude // 2]
    return weight if units > 0 else -weight * weights["crossed"]


def fine_state_weight(fine_state, column, weights):
    """One side's weight in fine state 2 state + fine, with the odd states' summing-node factor
    wherever seven units are signed; an even fine state takes exactly state_weight's weight."""
    units = fine_units(fine_state)
    weight = unit_weight(units[column], weights[SIDES[column]])
    return weight * weights["odd"] if abs(units[0]) + abs(units[1]) == ODD_SIGNED_UNITS else weight


def fit_fine_weights(v_i, v_q, v_sum, weights):
    """Each side's weights of 1 and 3 units from the odd fine states' summing node, the rest held.

    v_i, v_q and v_sum are the 16 odd fine states' phasors (fine states 1, 3 to 31) at one
    frequency, and weights the 16 states' fit at that frequency (fit_weights), whose gains, level
    weights, crossed factors and odd states' factor stay as they are. Each 1 or 3 unit weight
    enters the summing node linearly, so the least squares, relative to each state's summing node,
    is solved directly. Returns (weights with each side's "fine" weights of 1 and 3 units added,
    the RMS residual against the RMS summing-node phasor).
    """
    odd_states = range(1, FINE_STATES, 2)
    v_i, v_q, v_sum = (np.asarray(values, dtype=complex) for values in (v_i, v_q, v_sum))
    if not v_i.shape == v_q.shape == v_sum.shape == (len(odd_states),):
        raise ModelError(f"expected {len(odd_states)} odd fine states of each phasor")
    if np.any(v_sum == 0) or not np.all(np.isfinite(v_sum)):
        raise ModelError("the summing node carries no signal in a fine state")
    inputs = (v_i, v_q)
    known = np.zeros(v_sum.size, dtype=complex)
    coefficients = np.zeros((v_sum.size, 2 * len(SIDES)), dtype=complex)
    for row, fine_state in enumerate(odd_states):
        units = fine_units(fine_state)
        load = weights["odd"] if abs(units[0]) + abs(units[1]) == ODD_SIGNED_UNITS else 1.0
        for column, side in enumerate(SIDES):
            drive = weights[side]["gain"] * load * inputs[column][row]
            if abs(units[column]) in LEVEL_OF_UNITS:
                known[row] += drive * unit_weight(units[column], weights[side])
            else:
                sign = 1.0 if units[column] > 0 else -weights[side]["crossed"]
                coefficients[row, 2 * column + abs(units[column]) // 2] += drive * sign
    scale = np.abs(v_sum)[:, None]
    solution, _, rank, _ = np.linalg.lstsq(coefficients / scale, (v_sum - known) / scale[:, 0], rcond=None)
    if rank < coefficients.shape[1]:
        raise ModelError("the odd fine states do not hold every weight of 1 and 3 units")
    fitted = {side: dict(weights[side], fine=[complex(solution[2 * column]), complex(solution[2 * column + 1])])
              for column, side in enumerate(SIDES)}
    fitted["odd"] = weights["odd"]
    predicted = known + coefficients @ solution
    residual = float(np.sqrt(np.mean(np.abs(predicted - v_sum) ** 2)) / np.sqrt(np.mean(np.abs(v_sum) ** 2)))
    return fitted, residual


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


def stage_knees(readings, weights, incident):
    """Each stage's knee from the circuit's stepped tones, with each stage's input as read.

    readings[state] holds the tone phasors of "i", "q", "sum" and "out" at each level, incident the
    incident voltage of each level, and weights the 16 states' fit at the tone. Each I/Q generator
    path is driven by its small-signal gain times the incident voltage; the VGAs, which share one
    knee, by each side's level-3 gain times its read input, passed on by its state's weight and
    scaled to the summing node at the lowest level; the buffer by the summing node as read. Returns
    ({stage: (knee, RMS dB misfit, whether it hit the ceiling)}, {state: the output's gain drop
    at each level against the lowest}).
    """
    incident = np.asarray(incident, dtype=float)
    states = sorted(readings)
    knees = {}
    for side in SIDES:
        drive = np.concatenate([readings[s][side][0] / incident[0] * incident for s in states])
        measured = np.concatenate([np.abs(readings[s][side]) for s in states])
        knees[f"iq_{side}"] = fit_knee(drive, measured)
    drives, passes, measured = [], [], []
    for state in states:
        columns = []
        passed = []
        for column, side in enumerate(SIDES):
            columns.append(weights[side]["gain"] * readings[state][side])
            passed.append(state_weight(state, column, weights))
        columns = np.array(columns).T
        linear = columns @ np.array(passed)
        scale = readings[state]["sum"][0] / linear[0]
        drives.append(columns)
        passes.append(np.tile(np.array(passed) * scale, (incident.size, 1)))
        measured.append(np.abs(readings[state]["sum"]))
    knee = fit_knee(np.vstack(drives), np.concatenate(measured), np.vstack(passes))
    knees["vga_i"] = knees["vga_q"] = knee
    drive = np.concatenate([readings[s]["sum"] * readings[s]["out"][0] / readings[s]["sum"][0] for s in states])
    measured = np.concatenate([np.abs(readings[s]["out"]) for s in states])
    knees["buffer"] = fit_knee(drive, measured)
    drops = {}
    for state in states:
        gain = 20 * np.log10(np.abs(readings[state]["out"]) / incident)
        drops[state] = gain[0] - gain
    return knees, drops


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
            columns.append({node: values[index[0]] for node, values in nodes.items()})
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


def fine_responses(runs, weights, iq_i, iq_q, frequency=TONE, source=1.0):
    """The odd fine states' S21 and the weights of 1 and 3 units, at one frequency.

    runs[k] is odd fine state k's ac run, read as the 16 states' are for block_responses, and
    weights, iq_i and iq_q are block_responses' weights and I and Q generator responses at the
    same frequency. The I and Q inputs are taken as the model sees them, the generator's response
    times the incident voltage, whatever the state. Returns {"s21": the 16 odd fine states' S21,
    "weights": the weights with the fine ones added, "weight_misfit": the fit's residual}.
    """
    odd_states = list(range(1, FINE_STATES, 2))
    if sorted(runs) != odd_states:
        raise ModelError(f"ac results for fine states {sorted(runs)}, expected the odd ones from 1 to {FINE_STATES - 1}")
    incident = source / 2.0
    columns = []
    for fine_state in odd_states:
        grid, nodes = runs[fine_state]
        index = np.flatnonzero(np.abs(grid - frequency) <= 1e-6 * frequency)
        if index.size != 1:
            raise ModelError(f"fine state {fine_state}: no ac point at {frequency / 1e9:g} GHz")
        columns.append({node: values[index[0]] for node, values in nodes.items()})
    v_sum = np.array([c["sum_p"] - c["sum_n"] for c in columns])
    v_out = np.array([c["rfout"] for c in columns])
    if np.any(np.abs(v_sum) == 0) or np.any(np.abs(v_out) == 0):
        raise ModelError(f"a fine state's summing node or output carries no signal at {frequency / 1e9:g} GHz")
    count = len(odd_states)
    fitted, misfit = fit_fine_weights(np.full(count, iq_i * incident), np.full(count, iq_q * incident), v_sum, weights)
    return {"s21": 2.0 * v_out / source, "weights": fitted, "weight_misfit": misfit}


def fine_s21(states_s21, odd_s21):
    """The 32 fine states' S21: the 16 states' at the even fine states, the odd fine states' between."""
    states_s21, odd_s21 = (np.asarray(values, dtype=complex) for values in (states_s21, odd_s21))
    if states_s21.shape != (STATES,) or odd_s21.shape != (FINE_STATES - STATES,):
        raise ModelError(f"expected {STATES} states and {FINE_STATES - STATES} odd fine states of S21")
    result = np.empty(FINE_STATES, dtype=complex)
    result[0::2], result[1::2] = states_s21, odd_s21
    return result


def average_noise_figure(input_noise):
    """Each state's noise figure against a 290 K source and their average in dB, as the noise row takes it.

    input_noise holds each of the 16 states' input-referred noise at one frequency, in V/sqrt(Hz)
    referred to the source's open-circuit voltage, as ngspice's inoise_spectrum gives it with
    noiseless terminations. Returns (average in dB, each state's figure in dB).
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if input_noise.shape != (STATES,):
        raise ModelError(f"expected the input noise of {STATES} states, got {input_noise.size}")
    try:
        figures = np.array([noise_figure_db(value) for value in input_noise])
    except NoiseError as error:
        raise ModelError(str(error)) from None
    return float(np.mean(figures)), figures


def noise_density(nf_db, source_ohms=SOURCE_OHMS):
    """Power density, in V^2/Hz, of the noise voltage in series with a 290 K source of source_ohms that
    gives a noiseless two-port this noise figure; noise_figure_db of its root gives the figure back."""
    if not math.isfinite(nf_db) or nf_db < 0:
        raise ModelError(f"a noise figure of {nf_db} dB has no noise density")
    return (10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * SOURCE_KELVIN * source_ohms


def fit_noise_density(input_noise):
    """The model's input noise density from the circuit's input-referred noise in the 16 states.

    The model's noise source sits ahead of every stage, so its noise figure is the same in every
    state; the density is chosen to give the average of the circuit's figures in dB. Returns
    (density in V^2/Hz, the circuit's average figure, each state's figure).
    """
    average, figures = average_noise_figure(input_noise)
    return noise_density(average), average, figures


def state_check(model_s21, circuit_s21, gain_tolerance_db, phase_tolerance_deg):
    """Each state's gain and phase of the model less the circuit's, at one frequency, and the worst.

    Both hold the 16 states or the 32 fine states. The phases compared are those of S21 itself, not relative to state 0, so a common error shows.
    A state off by more than either tolerance is listed in failures. The worst of each is the
    largest in magnitude, with its sign and state.
    """
    model_s21 = np.asarray(model_s21, dtype=complex)
    circuit_s21 = np.asarray(circuit_s21, dtype=complex)
    if model_s21.shape != circuit_s21.shape or model_s21.shape not in ((STATES,), (FINE_STATES,)):
        raise ModelError(f"expected {STATES} or {FINE_STATES} states of S21 on both sides")
    gain = 20.0 * np.log10(np.abs(model_s21) / np.abs(circuit_s21))
    phase = wrap_degrees(np.angle(model_s21 / circuit_s21, deg=True))
    worst_gain = int(np.argmax(np.abs(gain)))
    worst_phase = int(np.argmax(np.abs(phase)))
    failures = [state for state in range(model_s21.size)
                if abs(gain[state]) > gain_tolerance_db or abs(phase[state]) > phase_tolerance_deg]
    return {
        "gain": gain,
        "phase": phase,
        "worst_gain": (float(gain[worst_gain]), worst_gain),
        "worst_phase": (float(phase[worst_phase]), worst_phase),
        "failures": failures,
    }


def rms_phase_error(s21):
    """RMS phase error of 16 states' or 32 fine states' S21 at one frequency, as the sp bench defines it."""
    s21 = np.asarray(s21, dtype=complex)
    return Constellation(np.array([TONE]), s21[:, None], states=s21.size).rms_phase_error(TONE)


def model_s21(stages, weights, state, frequency, weight_frequency=TONE, fine=0):
    """The model's small-signal S21 in state and fine, from its equations: what model/phasor.va computes."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros(frequency.shape, dtype=complex)
    for column, side in enumerate(SIDES):
        weight = complex(fine_state_weight(2 * state + fine, column, weights))
        weight = weight.real + 1j * weight.imag * frequency / weight_frequency
        total = total + stages[f"iq_{side}"].response(frequency) * stages[f"vga_{side}"].response(frequency) * weight
    return total * stages["buffer"].response(frequency)

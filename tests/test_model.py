import math

import numpy as np
import pytest

from phasor.decode import FINE_STATES, LEVELS, STATES, fine_units
from phasor.model import (
    FIT_FREQUENCIES,
    TONE,
    ModelError,
    Stage,
    amplitude_of_dbm,
    average_noise_figure,
    block_responses,
    dbm_of_amplitude,
    fine_responses,
    fine_s21,
    fine_state_weight,
    fit_fine_weights,
    fit_knee,
    fit_noise_density,
    fit_stage,
    fit_weights,
    model_s21,
    noise_density,
    p1db,
    rms_phase_error,
    side_weight,
    stage_knees,
    state_weight,
    state_check,
    tanh_one_db_amplitude,
    unit_weight,
)
from phasor.noise import BOLTZMANN, SOURCE_KELVIN

FREQUENCY = np.array(FIT_FREQUENCIES)


def fundamental_of_tanh(amplitude, knee):
    """The fundamental of knee tanh(amplitude sin t / knee), by FFT of a sampled period."""
    time = np.arange(1024) / 1024
    wave = knee * np.tanh(amplitude * np.sin(2 * np.pi * time) / knee)
    return 2 * abs(np.fft.rfft(wave)[1]) / time.size


def test_bandpass_of_known_centre_q_and_gain_is_recovered():
    known = Stage(gain=2.5, centre=77.5e9, q=3.2)
    stage, misfit_db, misfit_deg = fit_stage(FREQUENCY, known.response(FREQUENCY))
    assert stage.gain == pytest.approx(2.5, rel=1e-6)
    assert stage.centre == pytest.approx(77.5e9, rel=1e-6)
    assert stage.q == pytest.approx(3.2, rel=1e-6)
    assert misfit_db < 1e-6 and misfit_deg < 1e-5


def test_bandpass_with_all_pass_and_negative_gain_is_recovered():
    known = Stage(gain=-0.8, centre=83e9, q=1.4, allpass=140e9)
    stage, _, misfit_deg = fit_stage(FREQUENCY, known.response(FREQUENCY))
    assert stage.gain == pytest.approx(-0.8, rel=1e-5)
    assert stage.allpass == pytest.approx(140e9, rel=1e-4)
    assert misfit_deg < 1e-4


def test_centre_reads_where_the_phase_crosses_zero():
    known = Stage(gain=1.0, centre=79e9, q=2.0)
    assert abs(np.angle(known.response(79e9))) < 1e-12
    assert abs(known.response(79e9)) == pytest.approx(1.0)


def test_a_factor_of_two_or_a_swapped_sign_moves_the_fit():
    known = Stage(gain=1.5, centre=79e9, q=2.0)
    doubled, _, _ = fit_stage(FREQUENCY, 2 * known.response(FREQUENCY))
    swapped, _, _ = fit_stage(FREQUENCY, -known.response(FREQUENCY))
    assert doubled.gain == pytest.approx(3.0, rel=1e-6)
    assert swapped.gain == pytest.approx(-1.5, rel=1e-6)
    assert np.allclose(swapped.response(FREQUENCY), -known.response(FREQUENCY), rtol=1e-6)


def test_stage_fit_refuses_a_missing_or_zero_point():
    with pytest.raises(ModelError, match="three or more"):
        fit_stage(FREQUENCY[:2], np.ones(2, dtype=complex))
    with pytest.raises(ModelError, match="zero or not finite"):
        fit_stage(FREQUENCY, np.array([1.0, 0.0, 1.0], dtype=complex))


def test_tanh_one_db_point_matches_its_fundamental():
    amplitude = tanh_one_db_amplitude()
    assert fundamental_of_tanh(amplitude, 1.0) / amplitude == pytest.approx(10 ** (-1 / 20), abs=1e-4)
    assert fundamental_of_tanh(0.9 * amplitude, 1.0) / (0.9 * amplitude) > 10 ** (-1 / 20)


def test_tanh_of_known_knee_gives_its_known_p1db():
    # the reference at -50 dBm is linear to 1e-4 dB, so the sweep's P1dB is the tanh's own
    knee, gain = 0.3, 2.0
    powers = np.concatenate([[-50.0], np.arange(-20.0, 6.0, 1.0)])
    gains = []
    for power in powers:
        incident = amplitude_of_dbm(power) / 2
        gains.append(20 * math.log10(fundamental_of_tanh(gain * incident, knee) / incident))
    expected = dbm_of_amplitude(2 * tanh_one_db_amplitude() * knee / gain)
    assert expected == pytest.approx(-9.42, abs=0.01)
    assert p1db(powers, gains) == pytest.approx(expected, abs=0.01)
    assert p1db(powers, np.array(gains) + 6.0) == pytest.approx(expected, abs=0.01)
    coarse = np.concatenate([[0], np.arange(1, powers.size, 2)])
    assert p1db(powers[coarse], np.array(gains)[coarse]) == pytest.approx(expected, abs=0.02)
    assert p1db(powers, np.array(gains) * 2) != pytest.approx(expected, abs=0.5)


def test_p1db_takes_the_first_fall_of_one_db():
    assert p1db([0, 1, 2, 3], [10.0, 10.0, 8.0, 6.0]) == pytest.approx(1.5)
    assert p1db([0, 1, 2, 3], [10.0, 9.75, 8.0, 6.0]) == pytest.approx(1 + 2 / 3)
    assert p1db([0, 1, 2, 3], [10.0, 9.0, 10.0, 6.0]) == pytest.approx(1.0)


def test_p1db_fails_when_the_sweep_stops_short():
    with pytest.raises(ModelError, match="short of 1 dB"):
        p1db([0, 1, 2], [10.0, 9.8, 9.5])
    with pytest.raises(ModelError, match="must rise"):
        p1db([0, 2, 1], [10.0, 9.0, 8.0])


def test_known_knee_is_recovered_from_tone_levels():
    knee, gain = 0.25, 3.0
    incident = np.array([amplitude_of_dbm(level) / 2 for level in (-30, -15, -12, -9, -6)])
    measured = np.array([fundamental_of_tanh(gain * value, knee) for value in incident])
    fitted, misfit_db, ceiling = fit_knee(gain * incident, measured)
    assert fitted == pytest.approx(knee, rel=1e-3)
    assert misfit_db < 1e-3 and not ceiling
    halved, _, _ = fit_knee(gain * incident, np.array([fundamental_of_tanh(gain * value, knee / 2) for value in incident]))
    assert halved == pytest.approx(knee / 2, rel=1e-3)


def test_a_linear_stage_reaches_the_ceiling():
    drive = np.array([0.01, 0.1, 0.2])
    knee, _, ceiling = fit_knee(drive, drive)
    assert ceiling and knee == pytest.approx(1000 * 0.2)


def test_knee_of_two_sides_in_quadrature():
    knee = 0.4
    drive = np.array([[0.05, 0.05j], [0.3, 0.3j], [0.5, 0.5j]])
    weights = np.array([0.8, 0.8])
    measured = np.abs([0.8 * fundamental_of_tanh(abs(row[0]), knee) * (1 + 1j) for row in drive])
    fitted, _, _ = fit_knee(drive, measured, weights)
    assert fitted == pytest.approx(knee, rel=1e-3)


def sides(state):
    return complex(1.0, 0.1) * (1 + 0.01 * state), complex(0.05, 1.1) * (1 - 0.01 * state)


def summing_node(weights):
    v_i, v_q, v_sum = [], [], []
    for state in range(STATES):
        i, q = sides(state)
        v_sum.append(sum(weights[side]["gain"] * state_weight(state, column, weights) * value
                         for column, (side, value) in enumerate((("i", i), ("q", q)))))
        v_i.append(i)
        v_q.append(q)
    return np.array(v_i), np.array(v_q), np.array(v_sum)


KNOWN_WEIGHTS = {
    "i": {"gain": 1.2 + 0.1j, "crossed": 0.99 - 0.04j, "levels": [0.41 + 0.02j, 0.79 - 0.03j]},
    "q": {"gain": 1.1 - 0.2j, "crossed": 0.96 - 0.06j, "levels": [0.38 - 0.01j, 0.82 + 0.05j]},
    "odd": 0.995 - 0.025j,
}


def test_level_weights_and_crossed_outputs_are_recovered_from_the_summing_node():
    fitted, misfit = fit_weights(*summing_node(KNOWN_WEIGHTS))
    for side in ("i", "q"):
        assert fitted[side]["gain"] == pytest.approx(KNOWN_WEIGHTS[side]["gain"], abs=1e-7)
        assert fitted[side]["crossed"] == pytest.approx(KNOWN_WEIGHTS[side]["crossed"], abs=1e-7)
        assert np.allclose(fitted[side]["levels"], KNOWN_WEIGHTS[side]["levels"], atol=1e-7)
    assert fitted["odd"] == pytest.approx(KNOWN_WEIGHTS["odd"], abs=1e-7)
    assert misfit < 1e-9


def test_swapped_crossed_outputs_are_fitted_as_a_sign():
    weights = {"i": dict(KNOWN_WEIGHTS["i"]), "q": dict(KNOWN_WEIGHTS["q"], crossed=-1.0), "odd": 1.0}
    fitted, _ = fit_weights(*summing_node(weights))
    assert fitted["q"]["crossed"] == pytest.approx(-1.0, abs=1e-7)
    assert fitted["i"]["crossed"] == pytest.approx(KNOWN_WEIGHTS["i"]["crossed"], abs=1e-7)


def test_side_weight_follows_the_decode_levels():
    weights = {"levels": [0.4, 0.8], "crossed": 1.0}
    assert [side_weight(level, weights) for level in (-3, -2, -1, 0, 1, 2, 3)] == [-1.0, -0.8, -0.4, 0.0, 0.4, 0.8, 1.0]


def s21_of(errors_db, errors_deg):
    phase = 22.5 * np.arange(STATES) + np.asarray(errors_deg)
    return 10 ** (np.asarray(errors_db) / 20) * np.exp(1j * np.deg2rad(phase))


@pytest.mark.parametrize("first, second", [(2, 9), (9, 2)])
def test_worst_state_is_found_in_either_order(first, second):
    gain, phase = np.zeros(STATES), np.zeros(STATES)
    gain[first], gain[second] = 0.3, -0.4
    phase[first], phase[second] = -1.0, 2.5
    check = state_check(s21_of(gain, phase), s21_of(np.zeros(STATES), np.zeros(STATES)), 0.5, 3.0)
    assert check["worst_gain"] == (pytest.approx(-0.4), second)
    assert check["worst_phase"] == (pytest.approx(2.5), second)
    assert check["failures"] == []


def test_a_factor_of_two_or_a_swapped_sign_fails_the_state_check():
    circuit = s21_of(np.zeros(STATES), np.zeros(STATES))
    doubled = circuit.copy()
    doubled[5] *= 2
    swapped = circuit.copy()
    swapped[11] *= -1
    assert state_check(doubled, circuit, 0.5, 3.0)["failures"] == [5]
    assert state_check(swapped, circuit, 0.5, 3.0)["failures"] == [11]
    assert state_check(-circuit, circuit, 0.5, 3.0)["failures"] == list(range(STATES))


def ac_runs(gain=0.5):
    """The 16 states' block nodes on a 76 to 81 GHz grid, as read_ac gives them, from known blocks."""
    grid = np.arange(76e9, 81.5e9, 1e9)
    runs = {}
    ideal = {side: {"gain": 1.0, "crossed": 1.0, "levels": [0.4, 0.8]} for side in ("i", "q")}
    ideal["odd"] = 1.0
    _, _, totals = summing_node(ideal)
    for state in range(STATES):
        i, q = sides(state)
        total = totals[state]
        runs[state] = (grid, {"rfin": np.full(grid.size, 0.5 + 0j), "i_p": np.full(grid.size, i / 2), "i_n": np.full(grid.size, -i / 2),
                              "q_p": np.full(grid.size, q / 2), "q_n": np.full(grid.size, -q / 2),
                              "sum_p": np.full(grid.size, total / 2 + 0.01), "sum_n": np.full(grid.size, -total / 2 + 0.01),
                              "rfout": np.full(grid.size, gain * total)})
    return runs


def test_block_responses_of_known_blocks():
    blocks = block_responses(ac_runs(), FIT_FREQUENCIES)
    assert blocks["buffer"] == pytest.approx(np.full(3, 0.5))
    assert blocks["iq_i"][0] == pytest.approx(np.mean([sides(s)[0] for s in range(STATES)]) / 0.5)
    # the synthetic I and Q drift by 1 % a state, which the weights fitted to their mean absorb
    assert abs(blocks["vga_q"][1] - 1.0) < 0.05
    assert np.allclose(blocks["weights"][1]["i"]["levels"], [0.4, 0.8], atol=0.05)
    assert abs(blocks["weights"][1]["q"]["crossed"] - 1.0) < 0.1
    assert blocks["s21"].shape == (STATES, 3)
    assert blocks["s21"][0, 1] == pytest.approx(2 * 0.5 * sides(0)[0])


def test_missing_ac_state_fails():
    runs = ac_runs()
    del runs[7]
    with pytest.raises(ModelError, match="expected 0 to 15"):
        block_responses(runs, FIT_FREQUENCIES)


def test_a_dead_block_node_fails():
    runs = ac_runs()
    runs[2][1]["sum_p"] = runs[2][1]["sum_n"].copy()
    with pytest.raises(ModelError, match="carries no signal"):
        block_responses(runs, FIT_FREQUENCIES)


def test_model_levels_round_as_the_decode_table():
    # model/phasor.va and benches/static_bits.spice both round 3 cos and 3 sin of 22.5 k degrees this way
    for state in range(STATES):
        level_i = math.floor(3 * math.cos(state * math.pi / 8) + 0.5)
        level_q = math.floor(3 * math.sin(state * math.pi / 8) + 0.5)
        assert (level_i, level_q) == LEVELS[state]


FINE_WEIGHTS = {
    "i": dict(KNOWN_WEIGHTS["i"], fine=[0.19 + 0.01j, 0.62 - 0.02j]),
    "q": dict(KNOWN_WEIGHTS["q"], fine=[0.21 - 0.015j, 0.58 + 0.03j]),
    "odd": KNOWN_WEIGHTS["odd"],
}
ODD_FINE_STATES = range(1, FINE_STATES, 2)


def test_even_fine_states_take_the_16_states_weights():
    for state in range(STATES):
        for column in range(2):
            assert fine_state_weight(2 * state, column, FINE_WEIGHTS) == state_weight(state, column, FINE_WEIGHTS)


def test_unit_weights_follow_the_fine_decode():
    weights = {"levels": [0.4, 0.8], "fine": [0.2, 0.6], "crossed": 1.0}
    assert [unit_weight(units, weights) for units in range(-5, 6)] == [-1.0, -0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    crossed = dict(weights, crossed=0.9j)
    assert unit_weight(-3, crossed) == pytest.approx(-0.54j)
    assert unit_weight(3, crossed) == pytest.approx(0.6)


def test_seven_signed_units_take_the_odd_states_factor():
    weights = {side: {"levels": [0.4, 0.8], "fine": [0.2, 0.6], "crossed": 1.0} for side in ("i", "q")}
    weights["odd"] = 0.5
    # fine state 3 signs (4, 3) units, fine state 1 (5, 1)
    assert fine_units(3) == (4, 3) and fine_units(1) == (5, 1)
    assert fine_state_weight(3, 0, weights) == pytest.approx(0.4)
    assert fine_state_weight(3, 1, weights) == pytest.approx(0.3)
    assert fine_state_weight(1, 0, weights) == pytest.approx(1.0)
    assert fine_state_weight(1, 1, weights) == pytest.approx(0.2)


def fine_summing_node(weights):
    v_i, v_q, v_sum = [], [], []
    for row, fine_state in enumerate(ODD_FINE_STATES):
        i, q = sides(row)
        v_sum.append(sum(weights[side]["gain"] * fine_state_weight(fine_state, column, weights) * value
                         for column, (side, value) in enumerate((("i", i), ("q", q)))))
        v_i.append(i)
        v_q.append(q)
    return np.array(v_i), np.array(v_q), np.array(v_sum)


def test_weights_of_one_and_three_units_are_recovered_from_the_odd_fine_states():
    held = {side: {key: value for key, value in FINE_WEIGHTS[side].items() if key != "fine"} for side in ("i", "q")}
    held["odd"] = FINE_WEIGHTS["odd"]
    fitted, misfit = fit_fine_weights(*fine_summing_node(FINE_WEIGHTS), held)
    for side in ("i", "q"):
        assert np.allclose(fitted[side]["fine"], FINE_WEIGHTS[side]["fine"], atol=1e-9)
        assert fitted[side]["levels"] == held[side]["levels"] and fitted[side]["gain"] == held[side]["gain"]
    assert misfit < 1e-9


def test_a_doubled_or_swapped_fine_weight_moves_the_fit():
    changed = {"i": dict(FINE_WEIGHTS["i"], fine=[2 * FINE_WEIGHTS["i"]["fine"][0], FINE_WEIGHTS["i"]["fine"][1]]),
               "q": dict(FINE_WEIGHTS["q"], fine=[FINE_WEIGHTS["q"]["fine"][0], -FINE_WEIGHTS["q"]["fine"][1]]),
               "odd": FINE_WEIGHTS["odd"]}
    fitted, _ = fit_fine_weights(*fine_summing_node(changed), FINE_WEIGHTS)
    assert fitted["i"]["fine"][0] == pytest.approx(2 * FINE_WEIGHTS["i"]["fine"][0], abs=1e-9)
    assert fitted["q"]["fine"][1] == pytest.approx(-FINE_WEIGHTS["q"]["fine"][1], abs=1e-9)


def test_fine_weight_fit_refuses_missing_or_dead_states():
    v_i, v_q, v_sum = fine_summing_node(FINE_WEIGHTS)
    with pytest.raises(ModelError, match="16 odd fine states"):
        fit_fine_weights(v_i[:15], v_q[:15], v_sum[:15], FINE_WEIGHTS)
    v_sum[4] = 0
    with pytest.raises(ModelError, match="no signal"):
        fit_fine_weights(v_i, v_q, v_sum, FINE_WEIGHTS)


def fine_runs(weights, iq_i, iq_q, buffer=0.5):
    """The odd fine states' block nodes at 79 GHz from the model's own equations."""
    runs = {}
    grid = np.array(FIT_FREQUENCIES)
    for fine_state in ODD_FINE_STATES:
        total = sum(weights[side]["gain"] * fine_state_weight(fine_state, column, weights) * value * 0.5
                    for column, (side, value) in enumerate((("i", iq_i), ("q", iq_q))))
        runs[fine_state] = (grid, {"sum_p": np.full(3, total / 2), "sum_n": np.full(3, -total / 2), "rfout": np.full(3, buffer * total)})
    return runs


def test_fine_responses_give_the_odd_states_s21_and_weights():
    iq_i, iq_q = 2.0 + 0.3j, 0.2 - 2.1j
    result = fine_responses(fine_runs(FINE_WEIGHTS, iq_i, iq_q), KNOWN_WEIGHTS, iq_i, iq_q)
    assert np.allclose(result["weights"]["q"]["fine"], FINE_WEIGHTS["q"]["fine"], atol=1e-9)
    expected = 2 * 0.5 * sum(FINE_WEIGHTS[side]["gain"] * fine_state_weight(1, column, FINE_WEIGHTS) * value * 0.5
                             for column, (side, value) in enumerate((("i", iq_i), ("q", iq_q))))
    assert result["s21"][0] == pytest.approx(expected)
    runs = fine_runs(FINE_WEIGHTS, iq_i, iq_q)
    del runs[17]
    with pytest.raises(ModelError, match="expected the odd ones"):
        fine_responses(runs, KNOWN_WEIGHTS, iq_i, iq_q)


def test_fine_s21_interleaves_the_states():
    states = np.arange(STATES) + 0j
    odd = np.arange(STATES) + 100j
    result = fine_s21(states, odd)
    assert result[4] == 2 and result[5] == 2 + 100j and result.size == FINE_STATES
    with pytest.raises(ModelError, match="odd fine states"):
        fine_s21(states, odd[:15])


def test_fine_rms_phase_error_of_a_known_constellation():
    errors = np.zeros(FINE_STATES)
    errors[7], errors[20] = 3.1, -3.1
    s21 = np.exp(1j * np.deg2rad(11.25 * np.arange(FINE_STATES) + errors))
    assert rms_phase_error(s21) == pytest.approx(3.1 * math.sqrt(2 / 31))
    assert rms_phase_error(s21[0::2]) == pytest.approx(3.1 / math.sqrt(15))


def kt_50():
    return 4 * BOLTZMANN * SOURCE_KELVIN * 50.0


def test_known_density_gives_its_known_noise_figure():
    # a density of 4 k T0 R times 10^1.5 - 1 doubles the source's noise 31.6 times over: 15 dB
    density = kt_50() * (10 ** 1.5 - 1)
    assert noise_density(15.0) == pytest.approx(density, rel=1e-12)
    fitted, average, figures = fit_noise_density(np.full(STATES, math.sqrt(density)))
    assert average == pytest.approx(15.0, abs=1e-9) and fitted == pytest.approx(density, rel=1e-9)
    assert np.allclose(figures, 15.0)
    assert noise_density(0.0) == 0.0


def test_a_factor_of_two_in_the_density_is_caught():
    density = noise_density(15.0)
    doubled, _ = average_noise_figure(np.full(STATES, math.sqrt(2 * density)))
    # 3 dB more noise power than the circuit's own, less in the figure since the source's share stays
    assert doubled - 15.0 == pytest.approx(10 * math.log10((2 * (10 ** 1.5 - 1) + 1) / 10 ** 1.5), abs=1e-9)
    assert 2.8 < doubled - 15.0 < 3.0


def test_density_gives_the_average_figure_in_db_not_of_the_powers():
    low, high = noise_density(12.0), noise_density(18.0)
    noise = np.sqrt([low, high] * (STATES // 2))
    density, average, _ = fit_noise_density(noise)
    assert average == pytest.approx(15.0, abs=1e-9)
    assert density == pytest.approx(noise_density(15.0), rel=1e-9)
    reversed_density, _, _ = fit_noise_density(noise[::-1])
    assert reversed_density == pytest.approx(density, rel=1e-12)


@pytest.mark.parametrize("noise", [np.full(STATES - 1, 1e-9), np.append(np.full(STATES - 1, 1e-9), math.nan),
                                   np.append(np.full(STATES - 1, 1e-9), -1e-9)])
def test_missing_or_garbled_noise_fails(noise):
    with pytest.raises(ModelError):
        fit_noise_density(noise)


def test_negative_or_unknown_figure_has_no_density():
    for figure in (-0.1, math.nan, math.inf):
        with pytest.raises(ModelError, match="no noise density"):
            noise_density(figure)


def test_known_knees_are_recovered_from_the_tone_readings():
    """Stepped tones through known tanh stages in state 0: the I/Q path, the VGA and the buffer."""
    incident = np.array([amplitude_of_dbm(level) / 2 for level in (-30.0, -12.0, -9.0, -6.0)])
    weights = {side: {"gain": 0.5, "levels": [0.4, 0.8], "crossed": 1.0} for side in ("i", "q")}
    weights["odd"] = 1.0
    iq_knee, vga_knee, buffer_knee = 0.6, 0.3, 0.45
    i = np.array([fundamental_of_tanh(2.5 * value, iq_knee) for value in incident])
    summed = np.array([fundamental_of_tanh(0.5 * value, vga_knee) for value in i])
    out = np.array([fundamental_of_tanh(1.3 * value, buffer_knee) for value in summed])
    readings = {0: {"i": i + 0j, "q": 1e-3 * i + 0j, "sum": summed + 0j, "out": out + 0j}}
    knees, drops = stage_knees(readings, weights, incident)
    # each drive is scaled from the -30 dBm reading, whose own slight compression leaves a few tenths of a percent
    assert knees["iq_i"][0] == pytest.approx(iq_knee, rel=1e-2)
    assert knees["vga_i"][0] == pytest.approx(vga_knee, rel=1e-2) and knees["vga_q"] == knees["vga_i"]
    assert knees["buffer"][0] == pytest.approx(buffer_knee, rel=1e-2)
    assert drops[0][0] == 0 and drops[0][-1] > 0.5


def test_ideal_fine_decode_leaves_the_decode_tables_phase_error():
    # I and Q in exact quadrature with the decode table's weights: the 31 fine states leave 1.6 degrees RMS
    stages = {key: Stage(gain=1.0, centre=TONE, q=2.0) for key in ("iq_i", "vga_i", "vga_q", "buffer")}
    stages["iq_q"] = Stage(gain=-1.0, centre=TONE, q=2.0, allpass=TONE)
    weights = {side: {"levels": [0.4, 0.8], "fine": [0.2, 0.6], "crossed": 1.0} for side in ("i", "q")}
    weights["odd"] = 1.0
    s21 = np.array([model_s21(stages, weights, fine_state // 2, TONE, fine=fine_state % 2) for fine_state in range(FINE_STATES)])
    ideal = np.array([complex(*fine_units(fine_state)) for fine_state in range(FINE_STATES)])
    assert np.allclose(s21 / s21[0], ideal / ideal[0])
    assert rms_phase_error(s21) == pytest.approx(1.6, abs=0.05)
    assert rms_phase_error(s21[0::2]) == pytest.approx(0.5, abs=0.05)

import math

import numpy as np
import pytest

from phasor.decode import LEVELS, STATES
from phasor.model import (
    AC_NODES,
    FIT_FREQUENCIES,
    ModelError,
    Stage,
    amplitude_of_dbm,
    block_responses,
    dbm_of_amplitude,
    fit_knee,
    fit_stage,
    fit_weights,
    p1db,
    read_ac,
    read_compressing_state,
    read_model_tones,
    read_tone,
    side_weight,
    state_weight,
    state_check,
    tanh_one_db_amplitude,
    tone_schedule,
)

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


def write_ac(path, frequency, nodes):
    rows = []
    for index, point in enumerate(frequency):
        fields = []
        for node in AC_NODES:
            value = nodes[node][index]
            fields += [f"{point:.6e}", f"{value.real:.9e}", f"{value.imag:.9e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def ac_runs(tmp_path, gain=0.5):
    grid = np.arange(76e9, 81.5e9, 1e9)
    runs = {}
    ideal = {side: {"gain": 1.0, "crossed": 1.0, "levels": [0.4, 0.8]} for side in ("i", "q")}
    ideal["odd"] = 1.0
    _, _, totals = summing_node(ideal)
    for state in range(STATES):
        i, q = sides(state)
        total = totals[state]
        nodes = {"rfin": np.full(grid.size, 0.5), "i_p": np.full(grid.size, i / 2), "i_n": np.full(grid.size, -i / 2),
                 "q_p": np.full(grid.size, q / 2), "q_n": np.full(grid.size, -q / 2),
                 "sum_p": np.full(grid.size, total / 2 + 0.01), "sum_n": np.full(grid.size, -total / 2 + 0.01),
                 "rfout": np.full(grid.size, gain * total)}
        write_ac(tmp_path / f"ac_state_{state}", grid, nodes)
        runs[state] = read_ac(tmp_path / f"ac_state_{state}", FIT_FREQUENCIES)
    return runs


def test_block_responses_of_known_blocks(tmp_path):
    blocks = block_responses(ac_runs(tmp_path), FIT_FREQUENCIES)
    assert blocks["buffer"] == pytest.approx(np.full(3, 0.5))
    assert blocks["iq_i"][0] == pytest.approx(np.mean([sides(s)[0] for s in range(STATES)]) / 0.5)
    # the synthetic I and Q drift by 1 % a state, which the weights fitted to their mean absorb
    assert abs(blocks["vga_q"][1] - 1.0) < 0.05
    assert np.allclose(blocks["weights"][1]["i"]["levels"], [0.4, 0.8], atol=0.05)
    assert abs(blocks["weights"][1]["q"]["crossed"] - 1.0) < 0.1
    assert blocks["s21"].shape == (STATES, 3)
    assert blocks["s21"][0, 1] == pytest.approx(2 * 0.5 * sides(0)[0])


def test_missing_ac_state_fails(tmp_path):
    runs = ac_runs(tmp_path)
    del runs[7]
    with pytest.raises(ModelError, match="expected 0 to 15"):
        block_responses(runs, FIT_FREQUENCIES)


def test_missing_or_garbled_ac_file_fails(tmp_path):
    ac_runs(tmp_path)
    with pytest.raises(ModelError, match="no such file"):
        read_ac(tmp_path / "ac_state_16")
    path = tmp_path / "ac_state_3"
    path.write_text(path.read_text().replace("e+10", "e+1O", 1))
    with pytest.raises(ModelError, match="ac_state_3"):
        read_ac(path)
    lines = (tmp_path / "ac_state_4").read_text().splitlines()
    (tmp_path / "ac_state_4").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(ModelError, match="no point at 79, 81 GHz"):
        read_ac(tmp_path / "ac_state_4", FIT_FREQUENCIES)


def test_a_dead_block_node_fails(tmp_path):
    runs = ac_runs(tmp_path)
    runs[2][1]["sum_p"] = runs[2][1]["sum_n"].copy()
    with pytest.raises(ModelError, match="carries no signal"):
        block_responses(runs, FIT_FREQUENCIES)


def write_tone(path, columns, rows=200):
    time = np.arange(rows) * 1e-12
    data = np.column_stack([value for _ in range(columns) for value in (time, np.sin(time * 5e11))])
    np.savetxt(path, data)


def test_tone_file_with_a_missing_node_or_garbled_value_fails(tmp_path):
    write_tone(tmp_path / "tone_state_0", 7)
    time, signals = read_tone(tmp_path / "tone_state_0")
    assert sorted(signals) == ["i", "out", "q", "sum"] and np.allclose(signals["i"], 0)
    write_tone(tmp_path / "tone_state_1", 6)
    with pytest.raises(ModelError, match="expected 14 columns"):
        read_tone(tmp_path / "tone_state_1")
    path = tmp_path / "tone_state_0"
    path.write_text(path.read_text().replace("e-", "e_", 1))
    with pytest.raises(ModelError, match="garbled"):
        read_tone(path)
    with pytest.raises(ModelError, match="no such file"):
        read_tone(tmp_path / "tone_state_9")


@pytest.mark.parametrize("highest", [3, 12])
def test_compressing_state_must_be_the_highest_gain(tmp_path, highest):
    s21 = np.ones(STATES, dtype=complex)
    s21[highest] = 1.2
    s21[15 - highest] = 1.1
    path = tmp_path / "compressing_state"
    path.write_text(f"compressing_state {highest}\n")
    assert read_compressing_state(path, s21) == highest
    path.write_text(f"compressing_state {15 - highest}\n")
    with pytest.raises(ModelError, match=f"state {highest} has the highest gain"):
        read_compressing_state(path, s21)
    path.write_text("compressing_state\n")
    with pytest.raises(ModelError, match="expected one line"):
        read_compressing_state(path, s21)


def test_model_tones_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "model_tones_0"
    path.write_text("tone 0 0.02 1e-13 2e-13\ntone 1 0.02 1e-13 2e-13\ntone 0 0.04 1e-13 2e-13\n")
    assert len(read_model_tones(path, [0, 1], [0.02])) == 2
    with pytest.raises(ModelError, match="1 of 4 tones missing, first state 1 at 0.04 V"):
        read_model_tones(path, [0, 1], [0.02, 0.04])
    path.write_text("tone 0 0.02 1e-13 2e-13\ntone 1 0.02 cosine sine\n")
    with pytest.raises(ModelError, match="not a number"):
        read_model_tones(path, [0, 1], [0.02])
    path.write_text("tone 0 0.02 1e-13\n")
    with pytest.raises(ModelError, match="unread line"):
        read_model_tones(path, [0], [0.02])
    with pytest.raises(ModelError, match="no such file"):
        read_model_tones(tmp_path / "model_tones_1", [0], [0.02])


def test_tone_schedule_reads_each_level_before_the_next_ramp():
    points, windows, stop = tone_schedule((-30.0, -12.0))
    assert points[0] == (0.0, pytest.approx(0.02))
    assert points[-1][1] == pytest.approx(0.1589, rel=1e-3)
    assert windows[0][1] <= points[1][0] and windows[1][1] == pytest.approx(stop)
    assert windows[1][0] > points[2][0]
    with pytest.raises(ModelError, match="rise"):
        tone_schedule((-12.0, -30.0))


def test_model_levels_round_as_the_decode_table():
    # model/phasor.va and benches/static_bits.spice both round 3 cos and 3 sin of 22.5 k degrees this way
    for state in range(STATES):
        level_i = math.floor(3 * math.cos(state * math.pi / 8) + 0.5)
        level_q = math.floor(3 * math.sin(state * math.pi / 8) + 0.5)
        assert (level_i, level_q) == LEVELS[state]

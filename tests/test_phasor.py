from pathlib import Path

import numpy as np
import pytest

from phasor import Constellation, TouchstoneError, mu_edwards_sinsky, off_words, read_state, read_states
from phasor.tone import function_figures, tone_phasor, usage, windows

CASES = Path(__file__).resolve().parent / "cases"
POINTS = 41


def constellation_of(folder):
    return Constellation.from_networks(read_states(CASES / folder, points=POINTS))


def synthetic(phase_errors, gains_db=None, frequency=(79e9,)):
    frequency = np.asarray(frequency)
    gains_db = np.zeros(16) if gains_db is None else np.asarray(gains_db)
    phase = 22.5 * np.arange(16) + np.asarray(phase_errors)
    column = 10 ** (gains_db / 20) * np.exp(1j * np.deg2rad(phase))
    return Constellation(frequency, np.repeat(column[:, None], frequency.size, axis=1))


def test_alternating_errors_give_four_degrees():
    constellation = constellation_of("alternating")
    assert constellation.rms_phase_error(79e9) == pytest.approx(4.0, abs=1e-6)
    assert constellation.rms_gain_error(79e9) == pytest.approx(1.0, abs=1e-6)
    assert constellation.average_gain(79e9) == pytest.approx(0.0, abs=1e-6)


def test_phase_error_is_not_halved_or_doubled():
    constellation = synthetic([0.0] + [2.0] * 15)
    assert constellation.rms_phase_error(79e9) == pytest.approx(2.0, abs=1e-9)


def test_state_zero_is_the_reference():
    constellation = synthetic([30.0] + [0.0] * 15)
    assert constellation.rms_phase_error(79e9) == pytest.approx(30.0, abs=1e-9)


def test_swapped_iq_sign_is_caught():
    constellation = constellation_of("reversed")
    assert constellation.rms_phase_error(79e9) > 90.0
    assert abs(constellation.iq_phase_imbalance(79e9)) == pytest.approx(180.0, abs=1e-6)


def test_iq_phase_imbalance_sign():
    errors = np.zeros(16)
    errors[4] = errors[12] = 3.0
    assert synthetic(errors).iq_phase_imbalance(79e9) == pytest.approx(3.0, abs=1e-9)
    errors[4] = errors[12] = -3.0
    assert synthetic(errors).iq_phase_imbalance(79e9) == pytest.approx(-3.0, abs=1e-9)


def test_truncated_file_fails_clearly():
    with pytest.raises(TouchstoneError, match="9 numbers"):
        read_state(CASES / "truncated.s2p")


def test_short_file_fails_clearly():
    with pytest.raises(TouchstoneError, match="expected 41"):
        read_state(CASES / "short.s2p", points=POINTS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        read_state(tmp_path / "state_00.s2p")


def test_garbled_number_fails(tmp_path):
    text = (CASES / "alternating" / "state_00.s2p").read_text().replace("1.000000000e-01", "1.0O0e-01", 1)
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text(text)
    with pytest.raises(TouchstoneError):
        read_state(garbled)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_no_number_fails_with_its_line(tmp_path, value):
    lines = (CASES / "alternating" / "state_00.s2p").read_text().splitlines()
    fields = lines[5].split()
    fields[3] = value
    lines[5] = " ".join(fields)
    path = tmp_path / "state_00.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match=r"state_00\.s2p:6: .*finite"):
        read_state(path)


def test_binary_junk_fails_with_its_line(tmp_path):
    text = (CASES / "alternating" / "state_00.s2p").read_bytes()
    lines = text.split(b"\n")
    lines[3] = b"\x89PNG\x00\xff\xfe junk"
    path = tmp_path / "state_00.s2p"
    path.write_bytes(b"\n".join(lines))
    with pytest.raises(TouchstoneError, match=r"state_00\.s2p:4: .*not text"):
        read_state(path)


@pytest.mark.parametrize("worst_state", [0, 15])
def test_worst_s11_in_either_order(worst_state):
    frequency = np.array([76e9, 79e9, 81e9])
    s11 = np.full((16, 3), 0.1, dtype=complex)
    s11[worst_state, 0 if worst_state else 2] = 0.5
    s11[15 - worst_state, 1] = 0.3
    constellation = Constellation(frequency, np.ones((16, 3)), s11)
    assert constellation.s11_worst_db(76e9, 81e9) == pytest.approx(20 * np.log10(0.5))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_rms_gain_in_either_order(reverse):
    frequency = np.array([76e9, 79e9, 81e9])
    spread = np.array([0.5, 1.5, 1.0])[::-1 if reverse else 1]
    gains = np.outer(np.where(np.arange(16) % 2, 1.0, -1.0), spread)
    s21 = 10 ** (gains / 20)
    constellation = Constellation(frequency, s21)
    assert constellation.rms_gain_error_worst(76e9, 81e9) == pytest.approx(1.5)


def test_off_grid_frequency_fails():
    with pytest.raises(ValueError, match="not on the simulated grid"):
        synthetic(np.zeros(16)).gain_db(78.7e9)


def test_mu_known_answer():
    s = np.array([[0.5, 0.1], [2.0, 0.5]])
    assert mu_edwards_sinsky(s) == pytest.approx(0.75 / 0.675)


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_minimum_in_either_order(reverse):
    stable = np.array([[0.1, 0.01], [1.0, 0.1]])
    marginal = np.array([[0.5, 0.1], [2.0, 0.5]])
    stack = np.array([stable, marginal][::-1 if reverse else 1])
    assert np.min(mu_edwards_sinsky(stack)) == pytest.approx(0.75 / 0.675)


def test_reset_state_words():
    assert off_words(0) == (0b110110110, 0b011011011)
    assert off_words(8) == (0b101101101, 0b011011011)
    assert off_words(2) == (0b011110110, 0b011110110)


def test_every_group_has_one_destination_on():
    for state in range(16):
        for word in off_words(state):
            for group in range(3):
                bits = (word >> (3 * group)) & 0b111
                assert bits in (0b110, 0b101, 0b011)


def test_tone_phase_from_uneven_samples():
    frequency = 79e9
    generator = np.random.default_rng(7)
    time = np.sort(generator.uniform(0.0, 2e-9, 40000))
    value = 0.3 * np.cos(2 * np.pi * frequency * time + np.deg2rad(30.0)) + 0.05
    phasor = tone_phasor(time, value, frequency, 0.5e-9, 1.5e-9)
    assert np.angle(phasor, deg=True) == pytest.approx(30.0, abs=0.05)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)


def test_tone_window_outside_run_fails():
    time = np.linspace(0.0, 1e-9, 1000)
    with pytest.raises(ValueError, match="outside"):
        tone_phasor(time, np.zeros_like(time), 79e9, 0.5e-9, 1.5e-9)


def ideal_phasors(error_state=None, error=0.0):
    phase = 22.5 * np.arange(16)
    if error_state is not None:
        phase[error_state] += error
    return np.exp(1j * np.deg2rad(phase))


@pytest.mark.parametrize("state", [1, 15])
def test_function_worst_error_in_either_order(state):
    phasors = ideal_phasors(state, 7.0)
    figures = function_figures(phasors, phasors)
    assert figures["worst_phase_error_deg"] == pytest.approx(7.0)


def test_unsettled_state_fails():
    first = ideal_phasors()
    second = ideal_phasors(5, 1.5)
    figures = function_figures(first, second)
    assert figures["worst_settling_drift_deg"] == pytest.approx(1.5)
    assert figures["worst_phase_error_deg"] == pytest.approx(180.0)


def fine_phasors(errors=None):
    phase = 11.25 * np.arange(32)
    for state, error in (errors or {}).items():
        phase[state] += error
    return np.exp(1j * np.deg2rad(phase))


def test_fine_states_ask_for_eleven_degree_steps():
    figures = function_figures(fine_phasors(), fine_phasors(), states=32)
    assert figures["worst_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    coarse = function_figures(ideal_phasors(), ideal_phasors(), states=16)
    assert coarse["worst_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


def test_fine_rms_is_over_the_31_states_but_state_0():
    phasors = fine_phasors({state: 2.0 for state in range(1, 32)})
    figures = function_figures(phasors, phasors, states=32)
    assert figures["rms_phase_error_deg"] == pytest.approx(2.0, abs=1e-9)
    single = fine_phasors({9: -3.1})
    assert function_figures(single, single, states=32)["rms_phase_error_deg"] == pytest.approx(3.1 / np.sqrt(31))


def test_fine_states_turned_the_wrong_way_fail():
    backwards = np.conj(fine_phasors())
    figures = function_figures(backwards, backwards, states=32)
    assert figures["error"][1] == pytest.approx(22.5)
    assert figures["worst_phase_error_deg"] == pytest.approx(180.0)


@pytest.mark.parametrize("errors", [{1: 7.0, 31: 3.0}, {1: 3.0, 31: 7.0}])
def test_fine_worst_error_in_either_order(errors):
    phasors = fine_phasors(errors)
    figures = function_figures(phasors, phasors, states=32)
    assert figures["worst_phase_error_deg"] == pytest.approx(7.0)


@pytest.mark.parametrize("drifts", [{4: 0.4, 27: 1.6}, {4: 1.6, 27: 0.4}])
def test_fine_drift_in_either_order(drifts):
    figures = function_figures(fine_phasors(), fine_phasors(drifts), states=32)
    assert figures["worst_settling_drift_deg"] == pytest.approx(1.6)
    assert figures["worst_phase_error_deg"] == pytest.approx(180.0)


def test_fine_figures_need_32_phasors():
    with pytest.raises(ValueError, match="32 phasors"):
        function_figures(ideal_phasors(), ideal_phasors(), states=32)
    with pytest.raises(ValueError, match="16 or 32"):
        function_figures(fine_phasors()[:24], fine_phasors()[:24], states=24)


def test_windows_of_a_gated_envelope():
    time = np.arange(12.0)
    envelope = np.array([0, 0, 1, 1, 1, 0, 0, 0.5, 1, 1, 0, 0], dtype=float)
    assert windows(time, envelope) == [(2.0, 4.0), (8.0, 9.0)]


def test_usage_reads_time_and_points(tmp_path):
    path = tmp_path / "usage"
    path.write_text("Transient timepoints = 4201\nTransient analysis time = 13.5\n")
    assert usage(path) == (13.5, 4201)
    path.write_text("Transient analysis time = 13.5\n")
    with pytest.raises(SystemExit, match="no transient time or point count"):
        usage(path)

import numpy as np
import pytest

from phasor.decode import STATES
from phasor.model import FIT_FREQUENCIES, ModelError, Stage
from phasor.model_runs import (
    AC_NODES,
    circuit_deck,
    model_card,
    model_deck,
    read_ac,
    read_compressing_state,
    read_input_noise,
    read_model_tones,
    read_s21,
    read_tone,
    tone_schedule,
)


def write_ac(path, frequency, nodes):
    rows = []
    for index, point in enumerate(frequency):
        fields = []
        for node in AC_NODES:
            value = nodes[node][index]
            fields += [f"{point:.6e}", f"{value.real:.9e}", f"{value.imag:.9e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")



def test_missing_or_garbled_ac_file_fails(tmp_path):
    grid = np.arange(76e9, 81.5e9, 1e9)
    for state in range(5):
        write_ac(tmp_path / f"ac_state_{state}", grid, {node: np.full(grid.size, 0.1 + 0.2j * column) for column, node in enumerate(AC_NODES)})
    frequency, nodes = read_ac(tmp_path / "ac_state_0", FIT_FREQUENCIES)
    assert frequency.size == 6 and nodes["q_p"][2] == pytest.approx(0.1 + 0.6j)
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


NOISE_PRINT = """frequency = 7.900000000e+10
inoise_spectrum = 3.162277660e-09
onoise_nphasor = 4.743416490e-09
onoise_nphasor_input = 4.743416490e-09
onoise_spectrum = 4.743416490e-09
"""


def test_input_noise_is_read_from_the_print(tmp_path):
    path = tmp_path / "noise_state_0"
    path.write_text(NOISE_PRINT)
    assert read_input_noise(path) == pytest.approx(3.16227766e-9, rel=1e-9)


def test_missing_or_garbled_noise_print_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        read_input_noise(tmp_path / "noise_state_3")
    path = tmp_path / "noise_state_1"
    path.write_text(NOISE_PRINT.replace("3.162277660e-09", "3.16227766O-09"))
    with pytest.raises(ModelError, match="inoise_spectrum"):
        read_input_noise(path)
    path.write_text(NOISE_PRINT.replace("inoise_spectrum = 3.162277660e-09\n", ""))
    with pytest.raises(ModelError, match="no noise spectrum"):
        read_input_noise(path)


def write_sparameters(path, frequencies, s21):
    rows = [" ".join(f"{point:.6e} {part.real:.9e} {part.imag:.9e}" for part in (0, s21, 0, 0)) for point in frequencies]
    path.write_text("\n".join(rows) + "\n")


def test_s21_is_read_at_the_tone(tmp_path):
    path = tmp_path / "model_sp_state_0"
    write_sparameters(path, np.arange(76e9, 81.5e9, 1e9), 0.5 - 1.5j)
    assert read_s21(path) == pytest.approx(0.5 - 1.5j)
    write_sparameters(path, (76e9, 78e9), 0.5 - 1.5j)
    with pytest.raises(ModelError, match="no point at 79 GHz"):
        read_s21(path)
    with pytest.raises(ModelError, match="no such file"):
        read_s21(tmp_path / "model_sp_fine_state_3")


STAGES = {key: Stage(gain=1.5, centre=79e9, q=2.0, allpass=0.0, knee=0.4) for key in ("iq_i", "iq_q", "vga_i", "vga_q", "buffer")}
WEIGHTS = {side: {"levels": [0.4, 0.8], "fine": [0.19 + 0.01j, 0.61 - 0.02j], "crossed": 1.0} for side in ("i", "q")}
WEIGHTS["odd"] = 0.99 - 0.02j


def card_values(card):
    return dict(field.split("=") for line in card.splitlines() if line.startswith("+") for field in line[1:].split())


def test_card_carries_the_fine_weights_and_the_noise_density():
    card = model_card(STAGES, WEIGHTS, 2.5e-17)
    assert card.startswith(".model phasor_card phasor state={state} fine={fine}")
    values = card_values(card)
    assert float(values["weight_q_one_unit"]) == pytest.approx(0.19)
    assert float(values["weight_i_three_units_quadrature"]) == pytest.approx(-0.02)
    assert float(values["noise_density"]) == pytest.approx(2.5e-17)
    assert float(card_values(model_card(STAGES, WEIGHTS))["noise_density"]) == 0.0
    without = {side: {key: value for key, value in WEIGHTS[side].items() if key != "fine"} for side in ("i", "q")}
    without["odd"] = 1.0
    with pytest.raises(KeyError):
        model_card(STAGES, without)


def test_model_deck_runs_noise_and_the_fine_states_only_with_sp(tmp_path):
    deck = model_deck(tmp_path / "card.spice", tmp_path / "phasor.osdi", [0.02])
    assert ".param fine = 0" in deck
    assert "noise v(rfout) vport_in lin 1 79g 79g 1" in deck and "model_noise_state_$code" in deck
    assert "alterparam fine = 1" in deck and "model_sp_fine_state_$&fine_state" in deck
    sweep = model_deck(tmp_path / "card.spice", tmp_path / "phasor.osdi", [0.02], sp=False)
    assert "noise v(rfout)" not in sweep and "alterparam fine" not in sweep and ".param fine = 0" in sweep


def test_circuit_deck_runs_noise_on_the_default_solver_and_the_odd_fine_states(tmp_path):
    deck = circuit_deck("header.spice", "cells.spice", tmp_path, (-30.0, -12.0))
    assert "noise v(rfout) vport_in lin 1 79g 79g 1" in deck and "print all > noise_state_$code" in deck
    # KLU breaks .noise, so no solver is named
    assert "klu" not in deck.lower()
    assert "foreach code 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31\n" in deck
    assert "benches/fine_bits.control" in deck and "wrdata ac_fine_state_$code" in deck

import math

import numpy as np
import pytest

from phasor.dynamic_range import (
    DynamicRangeError,
    bound_db_hz,
    compression_parts,
    corner_range,
    current_factor,
    dynamic_range_db_hz,
    needed_db_hz,
    read_card,
    slowest,
    stage_drives,
)
from phasor.model import TONE, Stage, amplitude_of_dbm, p1db
from phasor.model_runs import model_card

WEIGHTS = {
    "i": {"levels": [0.4, 0.8], "fine": [0.2, 0.6], "crossed": 1.0},
    "q": {"levels": [0.4, 0.8], "fine": [0.2, 0.6], "crossed": 1.0},
    "odd": 1.0,
}


def linear(gain):
    """A stage centred on the tone with no all-pass, so its response there is exactly its gain."""
    return Stage(gain=gain, centre=TONE, q=3.0, allpass=0.0, knee=1e6)


def chain(iq_gain=2.0, iq_knee=1.0):
    stages = {key: linear(1.0) for key in ("iq_i", "iq_q", "vga_i", "vga_q", "buffer")}
    stages["iq_i"] = Stage(gain=iq_gain, centre=TONE, q=3.0, allpass=0.0, knee=iq_knee)
    return stages


def test_two_blocks_of_known_parts_give_the_known_bound():
    assert bound_db_hz({"a": 4.0, "b": 1.0}, {"a": 1.0, "b": 4.0}) == pytest.approx(174 - 20 * math.log10(4.0))


def test_a_factor_of_two_in_one_part_moves_the_bound():
    base = bound_db_hz({"a": 4.0, "b": 1.0}, {"a": 1.0, "b": 4.0})
    doubled = bound_db_hz({"a": 4.0, "b": 1.0}, {"a": 2.0, "b": 4.0})
    assert base - doubled == pytest.approx(20 * math.log10((math.sqrt(8) + 2) / 4))


def test_moving_gain_between_blocks_leaves_the_bound_alone():
    # gain g ahead of block b divides its noise part by g and multiplies its compression part by g
    for gain in (0.25, 1.0, 3.0):
        assert bound_db_hz({"a": 4.0, "b": 1.0 / gain}, {"a": 1.0, "b": 4.0 * gain}) == pytest.approx(174 - 20 * math.log10(4.0))


def test_the_bound_is_reached_only_at_the_best_distribution():
    noise, compression = {"a": 4.0, "b": 1.0}, {"a": 1.0, "b": 4.0}
    result = corner_range(noise, compression, -7.0, 18.0)
    assert result["state"] == pytest.approx(174 - 20 * math.log10(5.0))
    assert result["state"] < result["bound"]
    best = corner_range({"a": 4.0, "b": 4.0}, {"a": 1.0, "b": 1.0}, -7.0, 18.0)
    assert best["state"] == pytest.approx(best["bound"])


def test_both_rows_with_no_margin_need_148_2_db_hz():
    assert needed_db_hz(-12.0, 14.0) == pytest.approx(148.18, abs=0.01)
    assert needed_db_hz(-10.0, 13.0) == pytest.approx(151.22, abs=0.01)
    assert dynamic_range_db_hz(-12.0, 10 ** 1.4 - 1) == pytest.approx(needed_db_hz(-12.0, 14.0))


@pytest.mark.parametrize("noise, compression", [({"a": 1.0}, {"a": 1.0, "b": 1.0}), ({"a": -1.0}, {"a": 1.0}), ({"a": math.nan}, {"a": 1.0}), ({"a": 0.0}, {"a": 1.0})])
def test_missing_or_garbled_parts_fail(noise, compression):
    with pytest.raises(DynamicRangeError):
        bound_db_hz(noise, compression)


def test_one_compressing_stage_gives_the_p1db_of_its_tone_sweep():
    stages = chain(iq_gain=2.0, iq_knee=0.3)
    parts = compression_parts(stages, WEIGHTS)
    assert parts["vga"] < 1e-6 * parts["iqgen"] and parts["output"] < 1e-6 * parts["iqgen"]
    powers = np.concatenate(([-50.0], np.arange(-10.5, -8.5, 0.005)))
    # the stage sees half of the open-circuit source at a matched input, times its gain
    drives = np.array([2.0 * amplitude_of_dbm(level) / 2 for level in powers])
    gains = 20 * np.log10(stages["iq_i"].compress(drives) / drives)
    assert -10 * math.log10(parts["iqgen"]) == pytest.approx(p1db(powers, gains), abs=0.01)


def test_twice_the_gain_ahead_of_a_knee_is_four_times_its_part():
    single = compression_parts(chain(iq_gain=2.0), WEIGHTS)["iqgen"]
    double = compression_parts(chain(iq_gain=4.0), WEIGHTS)["iqgen"]
    assert double / single == pytest.approx(4.0)


def test_a_side_at_level_zero_has_no_share():
    _, shares = stage_drives(chain(), WEIGHTS, state=0)
    assert shares["iq_i"] == 1.0 and shares["iq_q"] == 0.0 and shares["buffer"] == 1.0


@pytest.mark.parametrize("q_sign", [1.0, -1.0])
def test_both_sides_share_the_output_in_a_diagonal_state(q_sign):
    # state 14 crosses the q outputs, which a q path of opposite sign turns back into phase
    stages = chain(iq_gain=1.0)
    stages["iq_q"] = linear(q_sign * 1.0)
    drives, shares = stage_drives(stages, WEIGHTS, state=2 if q_sign > 0 else 14)
    assert shares["iq_i"] == pytest.approx(0.5) and shares["iq_q"] == pytest.approx(0.5)
    assert drives["buffer"] == pytest.approx(1.6)


def test_a_swapped_sign_cancels_the_output_and_fails():
    stages = chain()
    stages["iq_i"] = linear(1.0)
    stages["iq_q"] = linear(-1.0)
    with pytest.raises(DynamicRangeError, match="passes nothing"):
        stage_drives(stages, WEIGHTS, state=2)


def test_card_round_trip(tmp_path):
    stages = chain(iq_gain=2.5, iq_knee=0.7)
    path = tmp_path / "card.spice"
    path.write_text(model_card(stages, WEIGHTS))
    read_stages, read_weights = read_card(path)
    assert read_stages["iq_i"] == stages["iq_i"]
    assert read_weights["i"]["levels"] == [0.4, 0.8] and read_weights["odd"] == 1.0


def test_card_without_a_knee_fails(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(model_card(chain(), WEIGHTS).replace(" vga_i_knee=", " vga_i_kne="))
    with pytest.raises(DynamicRangeError, match="vga_i_knee"):
        read_card(path)


@pytest.mark.parametrize("text", ["x", "nan", "-1"])
def test_garbled_card_fails(tmp_path, text):
    path = tmp_path / "card.spice"
    path.write_text(model_card(chain(), WEIGHTS).replace(" buffer_knee=1000000", f" buffer_knee={text}"))
    with pytest.raises(DynamicRangeError):
        read_card(path)


def test_missing_card_fails(tmp_path):
    with pytest.raises(DynamicRangeError, match="missing"):
        read_card(tmp_path / "card.spice")


@pytest.mark.parametrize("values", [{"tt": 149.0, "ss_cold": 145.7, "ff_hot": 150.1}, {"ff_hot": 150.1, "ss_cold": 145.7, "tt": 149.0}])
def test_slowest_corner_in_any_order(values):
    assert slowest(values) == ("ss_cold", 145.7)


def test_current_factor_of_a_shortfall():
    assert current_factor(3.0103) == pytest.approx(2.0, rel=1e-4)
    assert current_factor(-1.0) == 1.0

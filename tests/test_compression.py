import numpy as np
import pytest

from phasor.compression import (
    CompressionError,
    read_sp_gains,
    read_swing,
    small_tone_error,
    swing_figures,
    tone_gain_db,
)

TONE = 79e9


def tone(amplitude, phase=0.3, seconds=1.0e-9, step=0.2e-12):
    time = np.arange(0.0, seconds, step)
    return time, amplitude * np.cos(2 * np.pi * TONE * time + phase)


def sp_file(tmp_path, gains, chosen):
    lines = [f"state {state} {gain}" for state, gain in enumerate(gains)] + [f"compressing_state {chosen}"]
    path = tmp_path / "compression_sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_matched_gain_of_one_reads_zero_db():
    time, output = tone(0.05)
    assert tone_gain_db(time, output, TONE, 0.1, 0.6e-9, 1.0e-9) == pytest.approx(0.0, abs=0.02)


def test_half_the_output_reads_six_db_less():
    time, output = tone(0.025)
    assert tone_gain_db(time, output, TONE, 0.1, 0.6e-9, 1.0e-9) == pytest.approx(-6.021, abs=0.02)


def test_sign_of_the_output_does_not_change_gain():
    time, output = tone(-0.05)
    assert tone_gain_db(time, output, TONE, 0.1, 0.6e-9, 1.0e-9) == pytest.approx(0.0, abs=0.02)


def test_zero_amplitude_fails():
    time, output = tone(0.05)
    with pytest.raises(CompressionError):
        tone_gain_db(time, output, TONE, 0.0, 0.6e-9, 1.0e-9)


@pytest.mark.parametrize("chosen", [3, 12])
def test_highest_gain_state_is_read_in_any_position(tmp_path, chosen):
    gains = [1.0] * 16
    gains[chosen] = 2.0
    read, state = read_sp_gains(sp_file(tmp_path, gains, chosen))
    assert state == chosen and read[chosen] == 2.0


def test_chosen_state_that_is_not_highest_fails(tmp_path):
    gains = [1.0] * 16
    gains[5] = 2.0
    with pytest.raises(CompressionError, match="not the highest"):
        read_sp_gains(sp_file(tmp_path, gains, 4))


def test_missing_state_fails(tmp_path):
    path = sp_file(tmp_path, [1.0] * 16, 0)
    path.write_text(path.read_text().replace("state 7 1.0\n", ""))
    with pytest.raises(CompressionError, match="expected 0 to 15"):
        read_sp_gains(path)


def test_garbled_gain_fails(tmp_path):
    path = sp_file(tmp_path, [1.0] * 16, 0)
    path.write_text(path.read_text().replace("state 7 1.0", "state 7 "))
    with pytest.raises(CompressionError):
        read_sp_gains(path)


def swing_file(tmp_path, rows, count=None):
    lines = [f"bipolars = {len(rows) if count is None else count}"]
    lines += [f"{name} {high} {low} {emitter}" for name, high, low, emitter in rows]
    path = tmp_path / "swing"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vce_in_either_order(tmp_path, order):
    rows = [("xdut.xq1", 1.2, 0.7, -2e-3), ("xdut.xq2", 1.6, 0.3, -2e-3)][::order]
    figures = swing_figures(read_swing(swing_file(tmp_path, rows)))
    assert figures["vce_max_v"] == 1.6 and figures["vce_min_v"] == 0.3
    assert figures["worst_low"][1] == "xdut.xq2"


def test_lowest_vce_skips_devices_that_carry_no_current(tmp_path):
    rows = [("xdut.xq1", 1.2, 0.7, -2e-3), ("xdut.xoff", 1.3, 0.05, -1e-9)]
    figures = swing_figures(read_swing(swing_file(tmp_path, rows)))
    assert figures["vce_min_v"] == 0.7 and figures["vce_max_v"] == 1.3


def test_no_conducting_device_fails(tmp_path):
    with pytest.raises(CompressionError, match="10 uA"):
        swing_figures(read_swing(swing_file(tmp_path, [("xdut.xoff", 1.3, 0.05, -1e-9)])))


def test_fewer_devices_than_the_netlist_fails(tmp_path):
    with pytest.raises(CompressionError, match="holds 3"):
        read_swing(swing_file(tmp_path, [("xdut.xq1", 1.2, 0.7, -2e-3)], count=3))


def test_unmeasured_device_fails(tmp_path):
    path = swing_file(tmp_path, [("xdut.xq1", 1.2, 0.7, -2e-3)])
    path.write_text(path.read_text().replace("1.2 0.7", "1.2"))
    with pytest.raises(CompressionError, match="unread line"):
        read_swing(path)


@pytest.mark.parametrize("order", [1, -1])
def test_small_tone_error_takes_the_larger_in_either_order(order):
    states = [0, 6][::order]
    tone_gains = {states[0]: 5.0, states[1]: 9.0}
    sp_gains = {states[0]: 5.2, states[1]: 12.1}
    error, state = small_tone_error(tone_gains, sp_gains)
    assert error == pytest.approx(3.1) and state == states[1]


def test_small_tone_error_counts_a_tone_above_sp():
    error, state = small_tone_error({0: 4.0, 6: 7.0}, {0: 4.1, 6: 6.2})
    assert error == pytest.approx(0.8) and state == 6


def test_small_tone_error_without_sp_gain_fails():
    with pytest.raises(CompressionError, match="no .sp gain"):
        small_tone_error({0: 4.0, 6: 7.0}, {0: 4.1})


def test_small_tone_error_of_nothing_fails():
    with pytest.raises(CompressionError, match="no small-tone"):
        small_tone_error({}, {0: 4.1})


def test_small_tone_error_not_a_number_fails():
    with pytest.raises(CompressionError, match="finite"):
        small_tone_error({0: float("nan")}, {0: 4.1})

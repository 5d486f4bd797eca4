import numpy as np
import pytest

from phasor.netlist import limit_lines
from phasor.standby import StandbyError, limit_figures, read_limits, read_sp, settling_time, tone_error, wake_time, window_average


def limits_file(tmp_path, rows, count=None):
    path = tmp_path / "standby_limits"
    lines = [f"bipolars = {len(rows) if count is None else count}"] + rows
    path.write_text("\n".join(lines) + "\n")
    return path


def test_limit_lines_write_every_figure():
    lines = limit_lines([("xdut.xq1", ["xdut.c1", "xdut.b1", "0", "0"])], "$limits_file")
    assert "let vce = v(xdut.c1) - 0" in lines
    assert "let conducting = abs(@q.xdut.xq1.qnpn13g2[ie]) gt 1e-06" in lines
    assert "let carrying = abs(@q.xdut.xq1.qnpn13g2[ie]) gt 1e-05" in lines
    assert lines[-1].startswith('echo "xdut.xq1 $&vce_high $&vce_conducting_high $&vce_carrying_low $&veb_reverse')


def test_limit_figures_pick_the_worst_in_either_order(tmp_path):
    rows = [
        "xa 2.6 1.2 0.9 0.3 1 1",
        "xb 1.4 1.4 0.5 1.1 1 1",
    ]
    for ordered in (rows, rows[::-1]):
        figures = limit_figures(read_limits(limits_file(tmp_path, ordered)))
        assert figures["vce_max_v"] == (1.4, "xb")
        assert figures["vce_min_v"] == (0.5, "xb")
        assert figures["vce_off_max_v"] == (2.6, "xa")
        assert figures["veb_reverse_max_v"] == (1.1, "xb")


def test_devices_outside_a_condition_do_not_count(tmp_path):
    rows = [
        "xoff 2.7 -1000 1000 1.5 0 0",
        "xon 1.2 1.1 0.8 0.2 1 1",
        "xweak 1.9 1.8 1000 0.1 1 0",
    ]
    figures = limit_figures(read_limits(limits_file(tmp_path, rows)))
    assert figures["vce_max_v"] == (1.8, "xweak")
    assert figures["vce_min_v"] == (0.8, "xon")
    assert figures["vce_off_max_v"] == (2.7, "xoff")
    assert figures["veb_reverse_max_v"] == (1.5, "xoff")


def test_no_carrying_device_fails(tmp_path):
    with pytest.raises(StandbyError, match="10 uA"):
        limit_figures(read_limits(limits_file(tmp_path, ["xa 1.2 1.1 1000 0.2 1 0"])))


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(StandbyError, match="netlist holds 3"):
        read_limits(limits_file(tmp_path, ["xa 1.2 1.1 0.8 0.2 1 1"], count=3))
    with pytest.raises(StandbyError, match="not a number"):
        read_limits(limits_file(tmp_path, ["xa 1.2 nan?? 0.8 0.2 1 1"]))
    with pytest.raises(StandbyError, match="unread line"):
        read_limits(limits_file(tmp_path, ["xa 1.2 1.1 0.8"]))
    with pytest.raises(StandbyError, match="flag"):
        read_limits(limits_file(tmp_path, ["xa 1.2 1.1 0.8 0.2 0.5 1"]))
    path = tmp_path / "headless"
    path.write_text("xa 1.2 1.1 0.8 0.2 1 1\n")
    with pytest.raises(StandbyError, match="number of bipolars"):
        read_limits(path)


def test_sp_record(tmp_path):
    path = tmp_path / "standby_sp"
    path.write_text("s21 -0.5 1.5\n")
    assert read_sp(path) == complex(-0.5, 1.5)
    path.write_text("s21 -0.5\n")
    with pytest.raises(StandbyError):
        read_sp(path)
    path.write_text("")
    with pytest.raises(StandbyError):
        read_sp(path)


def test_window_average_of_a_step_over_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    value = np.array([0.0, 0.0, 2.0, 2.0, 2.0])
    # zero to 1, a ramp to 2 by 1.5, then 2: the mean from 0 to 4 is (0.5 + 5) / 4
    assert window_average(time, value, 0.0, 4.0) == pytest.approx(5.5 / 4)
    assert window_average(time, value, 2.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(StandbyError, match="outside"):
        window_average(time, value, 5.0, 11.0)


def test_tone_error_sign_and_size():
    gain, phase = tone_error(2.0 * np.exp(1j * np.radians(10.0)), 1.0 * np.exp(1j * np.radians(4.0)))
    assert gain == pytest.approx(6.0206, abs=1e-4)
    assert phase == pytest.approx(6.0)
    gain, phase = tone_error(0.5, 1.0)
    assert gain == pytest.approx(-6.0206, abs=1e-4)


def test_wake_time_is_the_first_of_the_settled_windows():
    delays = [0.1, 0.2, 0.3, 0.5, 0.7]
    assert wake_time(delays, [-200, -3, 0.2, 0.1, 0.0], [90, 10, 1.0, 0.5, 0.1]) == 0.3
    # a later window outside the phase limit restarts the count
    assert wake_time(delays, [0.1, 0.1, 0.1, 0.1, 0.1], [0.1, 0.1, 3.0, 0.5, 0.1]) == 0.5
    # a window outside the gain limit alone, low or high, does the same
    assert wake_time(delays, [0.1, -0.6, 0.1, 0.6, 0.1], [0.1, 0.1, 0.1, 0.1, 0.1]) == 0.7
    assert wake_time(delays, [0.0] * 5, [0.0] * 5) == 0.1


def test_wake_time_fails_when_the_last_window_is_out():
    assert wake_time([0.1, 0.2], [0.0, 0.7], [0.0, 0.0]) == float("inf")
    assert wake_time([0.1, 0.2], [0.0, 0.0], [0.0, -2.5]) == float("inf")
    with pytest.raises(StandbyError):
        wake_time([], [], [])
    with pytest.raises(StandbyError):
        wake_time([0.2, 0.1], [0.0, 0.0], [0.0, 0.0])


def test_settling_time_of_an_exponential():
    time = np.linspace(0.0, 30.0, 300001)
    value = 2.0 * (1.0 - np.exp(-np.clip(time - 1.0, 0.0, None)))
    # within 1 % of the final value after ln(100) time constants from the start at 1
    assert settling_time(time, value, 1.0) == pytest.approx(np.log(100.0), abs=1e-3)
    assert settling_time(time, -value, 1.0) == pytest.approx(np.log(100.0), abs=1e-3)
    with pytest.raises(StandbyError, match="outside"):
        settling_time(time, value, 31.0)
    with pytest.raises(StandbyError, match="zero"):
        settling_time(time, 0.0 * value, 1.0)


def test_a_condition_flag_other_than_0_or_1_fails(tmp_path):
    with pytest.raises(StandbyError, match="condition flag of xa"):
        read_limits(limits_file(tmp_path, ["xa 1.2 1.1 0.8 0.2 0.5 1"]))

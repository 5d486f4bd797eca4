import numpy as np
import pytest

from phasor.noise import NoiseError, device_shares, noise_figure_db, read_noise_print
from phasor.ring import RingError, ring_ratio, worst
from phasor.switching import switching_figures


def test_six_db_pad_gives_six_db():
    # input-referred noise of a matched 6.02 dB resistive pad at 290 K, from ngspice .noise
    assert noise_figure_db(1.544995e-09) == pytest.approx(6.0, abs=0.01)


def test_noiseless_circuit_gives_zero():
    assert noise_figure_db(0.0) == pytest.approx(0.0)


def test_noise_print_without_spectrum_fails(tmp_path):
    path = tmp_path / "noise_state_0"
    path.write_text("onoise_spectrum = 1e-9\n")
    with pytest.raises(NoiseError, match="no noise spectrum"):
        read_noise_print(path)


def test_garbled_noise_value_fails(tmp_path):
    path = tmp_path / "noise_state_0"
    path.write_text("inoise_spectrum = 1e-9\nonoise_spectrum = 2e-9\nonoise_q1 = 1.0e-9x\n")
    with pytest.raises(NoiseError):
        read_noise_print(path)


def test_shares_keep_device_totals():
    values = {"onoise_spectrum": 2.0, "onoise_q1": 1.0, "onoise_q1_rb": 0.5, "onoise_r1": 1.0}
    assert device_shares(values) == {"q1": pytest.approx(0.25), "r1": pytest.approx(0.25)}


def kicked(growth, seconds=1.2e-9):
    time = np.linspace(0.0, seconds, 12001)
    after = np.clip(time - 0.1e-9, 0.0, None)
    return time, np.where(time > 0.1e-9, np.exp(growth * after) * np.sin(2 * np.pi * 60e9 * after), 0.0) + 0.3 * time / seconds


def test_decay_ratio_known_answer():
    time, value = kicked(-1.0 / 0.2e-9)
    ratio = ring_ratio(time, value, (0.12e-9, 0.42e-9), (0.8e-9, 1.1e-9))
    assert ratio == pytest.approx(np.exp(-0.68e-9 / 0.2e-9), rel=0.25)
    assert ratio < 0.1


def test_growing_ring_is_caught():
    time, value = kicked(1.0 / 0.5e-9)
    assert ring_ratio(time, value, (0.12e-9, 0.42e-9), (0.8e-9, 1.1e-9)) > 1.0


def test_no_swing_fails():
    time = np.linspace(0.0, 1.2e-9, 2000)
    with pytest.raises(RingError, match="no swing"):
        ring_ratio(time, np.zeros_like(time), (0.12e-9, 0.42e-9), (0.8e-9, 1.1e-9))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_ratio_in_either_order(reverse):
    items = [("a", 0.02), ("b", 0.4), ("c", 0.1)]
    ratios = dict(items[::-1] if reverse else items)
    assert worst(ratios) == (0.4, "b")


@pytest.mark.parametrize("at_end", [False, True])
def test_switching_extremes_in_either_order(at_end):
    time = np.linspace(0.0, 400e-9, 401)
    collectors = np.full((401, 3), 2.5)
    x_nodes = np.full((401, 2), 1.2)
    emitters = np.full((401, 2), 0.2)
    low = 390 if at_end else 200
    x_nodes[low, 1] = 0.6
    x_nodes[5, 0] = 0.1
    figures = switching_figures(time, collectors, x_nodes, emitters, 150e-9)
    assert figures["vce_max_v"] == pytest.approx(1.9)
    assert figures["vce_min_v"] == pytest.approx(0.4)
    assert figures["x_min_v"] == pytest.approx(0.6)


def test_switching_needs_settled_points():
    time = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(ValueError, match="settles"):
        switching_figures(time, np.ones((11, 3)), np.ones((11, 2)), np.zeros((11, 2)), 150e-9)

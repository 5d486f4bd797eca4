import numpy as np
import pytest

from phasor.loop import LoopError, least_damped, read_impedance, resonances

FREQUENCY = np.linspace(1e9, 200e9, 2000)


def tank(conductance, inductance=100e-12, capacitance=40e-15, frequency=FREQUENCY):
    omega = 2 * np.pi * frequency
    return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def write(path, frequency, impedance):
    rows = np.column_stack([frequency, impedance.real, impedance.imag])
    np.savetxt(path, rows)
    return path


def test_tank_gives_its_resonance_and_damping():
    inductance, capacitance, conductance = 100e-12, 40e-15, 1e-3
    found = resonances(FREQUENCY, tank(conductance, inductance, capacitance))
    assert len(found) == 1
    centre = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    damping = conductance / 2 * np.sqrt(inductance / capacitance)
    assert found[0][0] == pytest.approx(centre, rel=1e-3)
    assert found[0][1] == pytest.approx(damping, rel=0.02)


def test_negative_conductance_gives_a_negative_damping():
    found = resonances(FREQUENCY, tank(-0.5e-3))
    assert found[0][1] < 0
    assert found[0][1] == pytest.approx(-0.5 * resonances(FREQUENCY, tank(1e-3))[0][1], rel=0.02)


def test_damping_does_not_depend_on_the_node_impedance_level():
    low = resonances(FREQUENCY, tank(1e-3))[0][1]
    high = resonances(FREQUENCY, 4 * tank(1e-3 / 4, 400e-12, 10e-15))[0][1]
    assert high == pytest.approx(low, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_least_damped_in_either_order(order):
    items = [("stable", (FREQUENCY, tank(2e-3))), ("ringing", (FREQUENCY, tank(-0.2e-3, 60e-12)))][::order]
    sweeps = dict(items)
    damping, name, at = least_damped(sweeps)
    assert name == "ringing" and damping < 0
    assert at == pytest.approx(1 / (2 * np.pi * np.sqrt(60e-12 * 40e-15)), rel=1e-3)


def test_no_resonance_fails():
    resistor = np.full(len(FREQUENCY), 50.0 + 0j)
    with pytest.raises(LoopError, match="no parallel resonance"):
        least_damped({"resistor": (FREQUENCY, resistor)})


def test_file_round_trip(tmp_path):
    frequency, impedance = read_impedance(write(tmp_path / "z", FREQUENCY, tank(1e-3)))
    assert resonances(frequency, impedance)[0][1] == pytest.approx(resonances(FREQUENCY, tank(1e-3))[0][1])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "z"
    np.savetxt(path, np.column_stack([FREQUENCY, FREQUENCY]))
    with pytest.raises(LoopError, match="expected"):
        read_impedance(path)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "z", FREQUENCY, tank(1e-3))
    path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(LoopError, match="unread"):
        read_impedance(path)


def test_not_a_number_fails(tmp_path):
    impedance = tank(1e-3)
    impedance[5] = np.nan
    with pytest.raises(LoopError, match="finite"):
        read_impedance(write(tmp_path / "z", FREQUENCY, impedance))

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from phasor.decode import STATES
from phasor.model import Stage, amplitude_of_dbm, compression, model_s21, noise_density
from phasor.model_runs import model_card, model_deck, read_input_noise, read_model_tones, tone_gains
from phasor.noise import noise_figure_db
from phasor.spice import read_sparameters

ROOT = Path(__file__).resolve().parents[1]
STAGES = {
    "iq_i": Stage(gain=1.3, centre=78e9, q=2.0, allpass=120e9, knee=50.0),
    "iq_q": Stage(gain=-1.2, centre=81e9, q=1.5, knee=50.0),
    "vga_i": Stage(gain=0.9, centre=80e9, q=1.2, knee=50.0),
    "vga_q": Stage(gain=0.95, centre=77e9, q=1.1, allpass=200e9, knee=50.0),
    "buffer": Stage(gain=-1.4, centre=79.5e9, q=2.5, knee=50.0),
}
WEIGHTS = {
    "i": {"gain": 1.0, "crossed": 0.98 - 0.05j, "levels": [0.38 + 0.02j, 0.81 - 0.04j], "fine": [0.21 - 0.01j, 0.57 + 0.03j]},
    "q": {"gain": 1.0, "crossed": 1.01 + 0.03j, "levels": [0.42 - 0.03j, 0.77 + 0.01j], "fine": [0.18 + 0.02j, 0.63 - 0.02j]},
    "odd": 0.99 - 0.03j,
}


def compile_model(folder):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed, so the model cannot be checked"
    subprocess.run(["openvaf", str(ROOT / "model/phasor.va"), "-o", str(folder / "phasor.osdi")], check=True, capture_output=True)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The Verilog-A model compiled with OpenVAF and run in ngspice's .sp in every state, fine clear and set."""
    folder = tmp_path_factory.mktemp("model")
    compile_model(folder)
    (folder / "card.spice").write_text(model_card(STAGES, WEIGHTS))
    states = " ".join(str(state) for state in range(STATES))
    runs = "".join(f"""alterparam fine = {fine}
foreach code {states}
  alterparam state = $code
  reset
  sp lin 6 76g 81g
  wrdata sp_fine_{fine}_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end
""" for fine in (0, 1))
    (folder / "model.sp").write_text(f"""model check
.param state = 0
.param fine = 0
.include card.spice
nphasor rfin rfout phasor_card
vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi {folder / "phasor.osdi"}
set num_threads=1
{runs}.endc
.end
""")
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return {(state, fine): read_sparameters(folder / f"sp_fine_{fine}_state_{state}") for state in range(STATES) for fine in (0, 1)}


@pytest.mark.parametrize("fine", [0, 1])
def test_model_equations_match_the_fit_in_every_state(simulated, fine):
    for state in range(STATES):
        frequency, s = simulated[(state, fine)]
        expected = model_s21(STAGES, WEIGHTS, state, frequency, fine=fine)
        assert np.allclose(s[:, 1, 0], expected, rtol=1e-4, atol=1e-9), f"state {state}, fine {fine}"


def test_model_input_and_output_are_matched(simulated):
    _, s = simulated[(0, 0)]
    assert np.all(np.abs(s[:, 0, 0]) < 1e-6) and np.all(np.abs(s[:, 1, 1]) < 1e-6)
    assert np.all(np.abs(s[:, 0, 1]) < 1e-9)


def test_tanh_of_the_last_stage_compresses_as_its_fundamental(tmp_path):
    """A tone on the compiled model, with only the buffer's knee in reach, against the tanh's describing function."""
    stages = {key: Stage(stage.gain, stage.centre, stage.q, stage.allpass, knee=1e3) for key, stage in STAGES.items()}
    stages["buffer"].knee = 0.2
    compile_model(tmp_path)
    (tmp_path / "card.spice").write_text(model_card(stages, WEIGHTS))
    amplitudes = [amplitude_of_dbm(-40.0), amplitude_of_dbm(-10.0)]
    (tmp_path / "model.sp").write_text(model_deck(tmp_path / "card.spice", tmp_path / "phasor.osdi", amplitudes, states=[0], sp=False))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    gains = tone_gains(read_model_tones(tmp_path / "model_tones_0", [0], amplitudes), 79e9, [0], amplitudes)[0]
    drive = abs(model_s21(stages, WEIGHTS, 0, 79e9)) * np.array(amplitudes) / 2
    expected = 20 * np.log10(compression(drive[0] / 0.2)[0] / compression(drive[1] / 0.2)[0])
    assert expected > 1.0
    assert gains[0] - gains[1] == pytest.approx(expected, abs=0.02)


def model_noise_figure(folder, density, state):
    """The compiled model's noise figure at 79 GHz from its own .noise, with the given input density."""
    (folder / "card.spice").write_text(model_card(STAGES, WEIGHTS, density))
    (folder / "noise.sp").write_text(f"""model noise check
.param state = {state}
.param fine = 0
.include card.spice
nphasor rfin rfout phasor_card
vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi {folder / "phasor.osdi"}
set num_threads=1
noise v(rfout) vport_in lin 1 79g 79g 1
setplot noise1
print all > noise_print
.endc
.end
""")
    (folder / "noise_print").unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return noise_figure_db(read_input_noise(folder / "noise_print"))


def test_known_density_gives_the_known_noise_figure_on_the_model(tmp_path):
    compile_model(tmp_path)
    density = noise_density(15.0)
    assert model_noise_figure(tmp_path, density, 0) == pytest.approx(15.0, abs=1e-4)
    # the source sits ahead of every stage, so every state has the same figure
    assert model_noise_figure(tmp_path, density, 5) == pytest.approx(15.0, abs=1e-4)
    doubled = model_noise_figure(tmp_path, 2 * density, 0)
    assert doubled - 15.0 == pytest.approx(10 * math.log10((2 * (10 ** 1.5 - 1) + 1) / 10 ** 1.5), abs=1e-4)
    assert model_noise_figure(tmp_path, 0.0, 0) == pytest.approx(0.0, abs=1e-9)

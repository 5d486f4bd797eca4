import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from phasor.decode import STATES
from phasor.model import (
    Stage,
    amplitude_of_dbm,
    compression,
    model_card,
    model_deck,
    model_s21,
    read_model_tones,
    tone_gains,
)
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
    "i": {"gain": 1.0, "crossed": 0.98 - 0.05j, "levels": [0.38 + 0.02j, 0.81 - 0.04j]},
    "q": {"gain": 1.0, "crossed": 1.01 + 0.03j, "levels": [0.42 - 0.03j, 0.77 + 0.01j]},
    "odd": 0.99 - 0.03j,
}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The Verilog-A model compiled with OpenVAF and run in ngspice's .sp in every state."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed, so the model cannot be checked"
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/phasor.va"), "-o", str(folder / "phasor.osdi")], check=True, capture_output=True)
    (folder / "card.spice").write_text(model_card(STAGES, WEIGHTS))
    states = " ".join(str(state) for state in range(STATES))
    (folder / "model.sp").write_text(f"""model check
.param state = 0
.include card.spice
nphasor rfin rfout phasor_card
vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi {folder / "phasor.osdi"}
set num_threads=1
foreach code {states}
  alterparam state = $code
  reset
  sp lin 6 76g 81g
  wrdata sp_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return {state: read_sparameters(folder / f"sp_state_{state}") for state in range(STATES)}


def test_model_equations_match_the_fit_in_every_state(simulated):
    for state in range(STATES):
        frequency, s = simulated[state]
        expected = model_s21(STAGES, WEIGHTS, state, frequency)
        assert np.allclose(s[:, 1, 0], expected, rtol=1e-4, atol=1e-9), f"state {state}"


def test_model_input_and_output_are_matched(simulated):
    _, s = simulated[0]
    assert np.all(np.abs(s[:, 0, 0]) < 1e-6) and np.all(np.abs(s[:, 1, 1]) < 1e-6)
    assert np.all(np.abs(s[:, 0, 1]) < 1e-9)


def test_tanh_of_the_last_stage_compresses_as_its_fundamental(tmp_path):
    """A tone on the compiled model, with only the buffer's knee in reach, against the tanh's describing function."""
    stages = {key: Stage(stage.gain, stage.centre, stage.q, stage.allpass, knee=1e3) for key, stage in STAGES.items()}
    stages["buffer"].knee = 0.2
    subprocess.run(["openvaf", str(ROOT / "model/phasor.va"), "-o", str(tmp_path / "phasor.osdi")], check=True, capture_output=True)
    (tmp_path / "card.spice").write_text(model_card(stages, WEIGHTS))
    amplitudes = [amplitude_of_dbm(-40.0), amplitude_of_dbm(-10.0)]
    (tmp_path / "model.sp").write_text(model_deck(tmp_path / "card.spice", tmp_path / "phasor.osdi", amplitudes, states=[0], sp=False))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    gains = tone_gains(read_model_tones(tmp_path / "model_tones_0", [0], amplitudes), 79e9, [0], amplitudes)[0]
    drive = abs(model_s21(stages, WEIGHTS, 0, 79e9)) * np.array(amplitudes) / 2
    expected = 20 * np.log10(compression(drive[0] / 0.2)[0] / compression(drive[1] / 0.2)[0])
    assert expected > 1.0
    assert gains[0] - gains[1] == pytest.approx(expected, abs=0.02)

import subprocess
import sys
from pathlib import Path

import pytest

from phasor.agreement import AgreementError, compare, read_figures, state_figures

ROOT = Path(__file__).resolve().parents[1]


def write_log(path, gains, phases, extra=""):
    lines = [f"gain_state_{state}_db = {gain}\nphase_state_{state}_deg = {phase}" for state, (gain, phase) in enumerate(zip(gains, phases))]
    path.write_text("worst_phase_error_deg = 3.2\n" + "\n".join(lines) + "\n" + extra)
    return path


def reference():
    return [4.0 + 0.01 * state for state in range(16)], [22.5 * state for state in range(16)]


def test_known_differences(tmp_path):
    gains, phases = reference()
    ours = [gain - 0.05 for gain in gains], [phase + 0.2 for phase in phases]
    ours[0][9] -= 0.1
    ours[1][5] -= 0.5
    result = compare(
        state_figures(read_figures(write_log(tmp_path / "function.log", *ours)), "function"),
        state_figures(read_figures(write_log(tmp_path / "sp.log", gains, phases)), "sp"),
    )
    assert result["gain"][0] == pytest.approx(-0.05)
    assert result["worst_gain"] == (pytest.approx(-0.15), 9)
    assert result["worst_phase"] == (pytest.approx(-0.3), 5)


def test_phase_wraps_across_zero():
    gains, phases = reference()
    ours = list(phases)
    ours[15] = 359.9
    theirs = list(phases)
    theirs[15] = 0.1
    result = compare((gains, ours), (gains, theirs))
    assert result["worst_phase"] == (pytest.approx(-0.2), 15)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    gains, phases = reference()
    gain_steps = [0.02, -0.12, 0.08] + [0.0] * 13
    phase_steps = [0.1, 0.3, -0.45] + [0.0] * 13
    if reverse:
        gain_steps.reverse()
        phase_steps.reverse()
    ours = [gain + step for gain, step in zip(gains, gain_steps)], [phase + step for phase, step in zip(phases, phase_steps)]
    result = compare(ours, (gains, phases))
    assert result["worst_gain"] == (pytest.approx(-0.12), 14 if reverse else 1)
    assert result["worst_phase"] == (pytest.approx(-0.45), 13 if reverse else 2)


def test_missing_state_fails(tmp_path):
    gains, phases = reference()
    path = write_log(tmp_path / "sp.log", gains[:15], phases[:15])
    with pytest.raises(AgreementError, match="no gain_state_15_db"):
        state_figures(read_figures(path), "sp")


def test_garbled_number_fails(tmp_path):
    gains, phases = reference()
    path = write_log(tmp_path / "function.log", gains, phases)
    path.write_text(path.read_text().replace("phase_state_3_deg = 67.5", "phase_state_3_deg = 67.5x"))
    with pytest.raises(AgreementError, match="phase_state_3_deg is not a number"):
        read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(AgreementError, match="no such file"):
        read_figures(tmp_path / "post.log")


def test_script_fails_on_missing_log(tmp_path):
    gains, phases = reference()
    sp = write_log(tmp_path / "sp.log", gains, phases)
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "agreement.py"), str(tmp_path / "absent.log"), str(sp)],
        capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT)},
    )
    assert run.returncode != 0
    assert "no such file" in run.stderr

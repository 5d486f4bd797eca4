import statistics

import pytest

import numpy as np

from phasor import write_touchstone
from phasor.report import fine_constellation_table, mismatch_table


def write_samples(folder, imbalances):
    for number, imbalance in enumerate(imbalances, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"rms_phase_79_deg = {2.0 + number}\niq_phase_imbalance_deg = {imbalance}\ngain_avg_79_db = 9.5\n")


def test_mean_and_three_sigma(tmp_path):
    imbalances = [1.0, -2.0, 3.5, 0.5]
    write_samples(tmp_path, imbalances)
    table = mismatch_table(tmp_path, 4)
    assert f"mean {statistics.mean(imbalances):+.2f} deg, 3 sigma {3 * statistics.stdev(imbalances):.2f} deg" in table
    assert table.splitlines()[1].split() == ["tt_sample_1", "3.00", "+1.00"]


def test_samples_in_number_order(tmp_path):
    write_samples(tmp_path, [0.1 * number for number in range(12)])
    rows = mismatch_table(tmp_path, 12).splitlines()[1:13]
    assert [row.split()[0] for row in rows] == [f"tt_sample_{number}" for number in range(1, 13)]


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(SystemExit, match="3 mismatch samples, expected 12"):
        mismatch_table(tmp_path, 12)


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "post.log").write_text("rms_phase_79_deg = 4.0\n")
    with pytest.raises(SystemExit, match="no iq_phase_imbalance_deg"):
        mismatch_table(tmp_path, 2)


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_1" / "post.log").write_text("rms_phase_79_deg = 4.0\niq_phase_imbalance_deg = nan?\n")
    with pytest.raises(SystemExit, match="not a number"):
        mismatch_table(tmp_path, 2)


def write_fine_states(folder, error_degrees):
    frequency = np.array([76e9, 79e9, 81e9])
    for fine_state in range(32):
        phase = np.radians(11.25 * fine_state + error_degrees.get(fine_state, 0.0))
        s = np.zeros((3, 2, 2), dtype=complex)
        s[:, 1, 0] = 2.0 * np.exp(1j * phase)
        s[:, 0, 0] = 0.1
        write_touchstone(folder / f"sp_fine_{fine_state:02d}.s2p", frequency, s)


def test_fine_table_shows_each_state_error(tmp_path):
    write_fine_states(tmp_path, {5: 4.0, 30: -2.0})
    rows = fine_constellation_table(tmp_path).splitlines()
    assert rows[6].split() == ["5", "+3,", "+4", "6.02", "60.25", "+4.00"]
    assert rows[31].split()[-1] == "-2.00"
    expected = np.sqrt((4.0 ** 2 + 2.0 ** 2) / 31)
    assert f"RMS phase error at 79 GHz   {expected:7.2f} deg" in rows


def test_fine_table_needs_every_state(tmp_path):
    write_fine_states(tmp_path, {})
    (tmp_path / "sp_fine_17.s2p").unlink()
    with pytest.raises(ValueError, match="sp_fine_17.s2p: no such file"):
        fine_constellation_table(tmp_path)

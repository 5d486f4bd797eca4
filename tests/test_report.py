import statistics

import pytest

from phasor.report import mismatch_table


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

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from bench_times import bench_times, table  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, moment in (("cells.spice", start), ("run.log", (start + stop) / 2), ("post.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (moment, moment))


def test_runs_add_up_by_bench_and_place(tmp_path):
    make_run(tmp_path / "phasor/spec/sp/tt", 1000.0, 1014.0)
    make_run(tmp_path / "phasor/spec/sp/ss_hot", 1000.0, 1020.0)
    make_run(tmp_path / "phasor/spec/noise/tt", 2000.0, 2005.0)
    make_run(tmp_path / "phasor/faults/q_balun_reversed/run/spec/sp/tt", 3000.0, 3030.0)
    make_run(tmp_path / "core/spec/sp/tt", 4000.0, 4007.0)
    totals = bench_times(tmp_path)
    assert totals[("sp", "phasor")] == [2, pytest.approx(34.0)]
    assert totals[("noise", "phasor")] == [1, pytest.approx(5.0)]
    assert totals[("sp", "phasor, fault q_balun_reversed")] == [1, pytest.approx(30.0)]
    assert totals[("sp", "core")] == [1, pytest.approx(7.0)]
    lines = table(totals).splitlines()
    assert lines[2] == "| sp | phasor | 2 | 34 |"
    assert lines[-1] == "| all | | 5 | 76 |"


def test_a_run_without_files_fails(tmp_path):
    (tmp_path / "phasor/spec/sp/tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="fewer than two files"):
        bench_times(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        bench_times(tmp_path)

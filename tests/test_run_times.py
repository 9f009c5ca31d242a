import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import run_times  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("cells.spice", start + 1), ("run.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_run_lasts_from_first_to_last_file(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1360.0)
    assert run_times.run_seconds(tmp_path / "run") == pytest.approx(360.0)


def test_longest_and_total_in_both_orders(tmp_path):
    make_run(tmp_path / "spec" / "s1" / "ff", 0.0, 300.0)
    make_run(tmp_path / "spec" / "s1" / "ss", 0.0, 120.0)
    make_run(tmp_path / "spec" / "s1" / "tt", 0.0, 600.0)
    make_run(tmp_path / "spec" / "noise" / "ff", 0.0, 500.0)
    make_run(tmp_path / "spec" / "noise" / "tt", 0.0, 100.0)
    result = run_times.summary(run_times.bench_times(tmp_path))
    assert result["s1"] == (3, pytest.approx(600.0), pytest.approx(1020.0))
    assert result["noise"] == (2, pytest.approx(500.0), pytest.approx(600.0))


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)
    (tmp_path / "spec" / "s1" / "tt").mkdir(parents=True)
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)

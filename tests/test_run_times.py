import os

import pytest

from tools import run_times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_times_by_bench(tmp_path):
    make_run(tmp_path / "cal" / "tt", 1000, 1600)
    make_run(tmp_path / "cal" / "slow", 1000, 1900)
    make_run(tmp_path / "stab" / "tt", 1000, 1030)
    times = run_times.bench_times(tmp_path)
    assert times["cal"] == (2, pytest.approx(1500), pytest.approx(900))
    assert times["stab"] == (1, pytest.approx(30), pytest.approx(30))


def test_run_without_a_deck_fails(tmp_path):
    (tmp_path / "cal" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path, capsys):
    assert run_times.main(["run_times", str(tmp_path / "absent")]) == 1

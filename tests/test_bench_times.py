"""Tests of the bench times."""

import os

import pytest

from bolsterhold.bench_times import TimesError, bench_times, report, run_seconds


def make_run(folder, start, end, name="run"):
    folder.mkdir(parents=True)
    (folder / f"{name}.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / f"{name}.log").write_text("log\n")
    os.utime(folder / f"{name}.log.cmd", (start, start))
    os.utime(folder / f"{name}.log", (end, end))


def test_a_run_lasts_from_deck_to_log(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1042.5)
    assert run_seconds(tmp_path / "run") == pytest.approx(42.5)


def test_a_command_bench_lasts_from_command_to_log(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1480.0, name="command")
    assert run_seconds(tmp_path / "run") == pytest.approx(480.0)


def test_a_log_older_than_its_deck_fails(tmp_path):
    make_run(tmp_path / "run", 1042.5, 1000.0)
    with pytest.raises(TimesError):
        run_seconds(tmp_path / "run")


def test_a_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(TimesError):
        run_seconds(folder)


def test_a_run_with_no_command_file_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("log\n")
    with pytest.raises(TimesError):
        run_seconds(folder)


def test_benches_sum_and_take_the_longest_in_either_order(tmp_path):
    make_run(tmp_path / "offset" / "tt_sample_1", 0.0, 10.0)
    make_run(tmp_path / "offset" / "tt_sample_2", 0.0, 30.0)
    make_run(tmp_path / "trip" / "ss_cold", 0.0, 90.0)
    make_run(tmp_path / "trip" / "tt", 0.0, 80.0)
    times = bench_times(tmp_path)
    assert times == {"offset": (2, 40.0, 30.0), "trip": (2, 170.0, 90.0)}
    assert "3.5 core-minutes" in report("bolsterhold", times)


def test_a_missing_spec_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times(tmp_path / "absent")


def test_a_bench_with_no_run_fails(tmp_path):
    (tmp_path / "trip").mkdir()
    with pytest.raises(TimesError):
        bench_times(tmp_path)

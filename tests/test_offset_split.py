"""Tests of the offset split."""

import math

import pytest

from bolsterhold.offset_split import SplitError, read_folder, read_run, report, sigma, split


def log(preamp, full):
    return (f"offset: step 9 source -8.375 mV held -8.87 mV, Q high\nfull_mv = {full}\n"
            f"preamp_v            =  -7.4e-03\npreamp_mv = {preamp}\n")


def make_runs(spec, corner, pairs):
    for sample, (preamp, full) in enumerate(pairs, start=1):
        run = spec / "offset_split" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log(preamp, full))


def test_a_run_gives_preamplifier_then_full():
    assert read_run(log(-7.42289, -8.94119)) == (-7.42289, -8.94119)


def test_a_run_without_its_full_offset_fails():
    with pytest.raises(SplitError):
        read_run("preamp_mv = 1.0\n")


def test_a_garbled_value_fails():
    with pytest.raises(SplitError):
        read_run(log("nan(0)x", 1.0))


def test_an_unbracketed_search_fails():
    with pytest.raises(SplitError):
        read_run(log(1.0, 999))


def test_sigma_of_a_known_set():
    assert sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))


def test_sigma_of_one_sample_fails():
    with pytest.raises(SplitError):
        sigma([2.0])


def test_split_keeps_the_stages_apart():
    # the latch stage adds +1 or -1 mV on a preamplifier of +-3 mV
    rows = [(1, 3.0, 4.0), (2, -3.0, -4.0), (3, 3.0, 2.0), (4, -3.0, -2.0)]
    preamp, full, rest = split(rows)
    assert preamp == pytest.approx(math.sqrt(36 / 3))
    assert full == pytest.approx(math.sqrt(40 / 3))
    assert rest == pytest.approx(math.sqrt(4 / 3))


def test_a_folder_is_read_per_corner_in_sample_order(tmp_path):
    spec = tmp_path / "spec"
    make_runs(spec, "tt", [(1.0, 2.0), (-1.0, -2.5)])
    make_runs(spec, "ff_hot", [(0.5, 3.0), (-0.5, -3.0)])
    corners = read_folder(spec)
    assert list(corners) == ["ff_hot", "tt"]
    assert corners["tt"] == [(1, 1.0, 2.0), (2, -1.0, -2.5)]
    text = report(corners)
    assert "tt_full_sigma_mv = 3.182" in text
    assert "ff_hot_preamp_sigma_mv = 0.707" in text


def test_a_run_without_its_log_fails(tmp_path):
    spec = tmp_path / "spec"
    make_runs(spec, "tt", [(1.0, 2.0)])
    (spec / "offset_split" / "tt_sample_2").mkdir()
    with pytest.raises(SplitError):
        read_folder(spec)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(SplitError):
        read_folder(tmp_path / "spec")

"""Tests of the figure reader."""

import pytest

from bolsterhold.figures import FigureError, judge, main, parse_bound, read


def test_figures_are_read_by_name():
    text = "calibrate on x\nfailures = 0\nchecks = 32623\nother = 3\n"
    assert read(text, ["failures", "checks"]) == {"failures": 0.0, "checks": 32623.0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0\nchecks = many\n",
    "failures = 0\nchecks = nan\n",
    "failures = 0\nchecks = 3\nchecks = 4\n",
    "",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(FigureError):
        read(text, ["failures", "checks"])


def test_bounds_are_judged():
    bounds = [parse_bound("failures<=0"), parse_bound("checks>=1")]
    assert judge({"failures": 0, "checks": 5}, bounds) == []
    assert len(judge({"failures": 2, "checks": 0}, bounds)) == 2
    with pytest.raises(FigureError):
        parse_bound("failures<0")


def test_the_command_fails_on_a_missing_log(tmp_path):
    assert main([str(tmp_path / "none.log"), "failures<=0"]) == 1
    log = tmp_path / "bench.log"
    log.write_text("failures = 0\n")
    assert main([str(log), "failures<=0"]) == 0
    log.write_text("failures = 1\n")
    assert main([str(log), "failures<=0"]) == 1

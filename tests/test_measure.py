"""Tests of the channel bench's figures."""

import pytest

from bolsterhold.measure import (MeasureError, missing_codes, nonmonotonic_steps, read_figures,
                                 width_errors, worst_width_error)


def test_a_full_ramp_misses_no_code():
    codes = [k // 4 for k in range(64)]
    assert missing_codes(codes) == []
    assert nonmonotonic_steps(codes) == 0


def test_missing_codes_are_named():
    codes = [0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]
    assert missing_codes(codes) == [3, 15]


def test_a_step_back_is_counted_in_the_input_direction():
    codes = [0, 1, 2, 1, 2, 3]
    assert nonmonotonic_steps(codes) == 1
    assert nonmonotonic_steps(codes, direction=-1) == 4
    assert nonmonotonic_steps(list(reversed(codes)), direction=-1) == 1


def test_width_error_of_a_known_row():
    trips = {1: 760.0, 2: 780.0, 3: 801.0}
    widths = {1: 16, 2: 17}
    errors = width_errors(widths, 1.25, trips)
    assert errors[1] == pytest.approx(0.0)
    assert errors[2] == pytest.approx((17 * 1.25 - 21.0) / 20.0)
    # a factor of two in the step is seen
    assert worst_width_error(widths, 2.5, trips) == pytest.approx(1.075)


def test_the_worst_width_is_taken_in_either_order():
    trips = {1: 760.0, 2: 780.0, 3: 800.0}
    assert worst_width_error({1: 16, 2: 20}, 1.25, trips) == pytest.approx(0.25)
    assert worst_width_error({1: 20, 2: 16}, 1.25, trips) == pytest.approx(0.25)
    assert worst_width_error({1: 12, 2: 17}, 1.25, trips) == pytest.approx(0.25)
    assert worst_width_error({1: 17, 2: 12}, 1.25, trips) == pytest.approx(0.25)


def test_a_swapped_trip_order_is_seen():
    trips = {1: 780.0, 2: 760.0}
    assert width_errors({1: 16}, 1.25, trips)[1] == pytest.approx(2.0)


@pytest.mark.parametrize("widths, step, trips", [
    ({}, 1.25, {1: 760.0, 2: 780.0}),
    ({1: 16}, 0.0, {1: 760.0, 2: 780.0}),
    ({1: 16}, 1.25, {1: 760.0}),
])
def test_unusable_width_inputs_fail(widths, step, trips):
    with pytest.raises(MeasureError):
        worst_width_error(widths, step, trips)


@pytest.mark.parametrize("codes", [[], [0, 16], [0, -1], [0, "3"], [0, None]])
def test_garbled_codes_fail(codes):
    with pytest.raises(MeasureError):
        missing_codes(codes)


def test_figures_are_read():
    text = "header\ntrip.t1_mv = 7.601e+02\n  trip.t2_mv = 780.5  \nother = 3\n"
    assert read_figures(text, ["trip.t1_mv", "trip.t2_mv"]) == {"trip.t1_mv": 760.1,
                                                                "trip.t2_mv": 780.5}


@pytest.mark.parametrize("text", [
    "trip.t1_mv = 760\n",
    "trip.t1_mv = 760\ntrip.t2_mv = failed\n",
    "trip.t1_mv = 760\ntrip.t2_mv = nan\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        read_figures(text, ["trip.t1_mv", "trip.t2_mv"])

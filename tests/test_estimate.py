"""Tests of the wobbling estimation."""

import pytest

from bolsterhold.estimate import (RowError, error_value, estimate, nominal_table, row_widths,
                                  transition_counts)


def flash_code(level, transitions):
    return sum(1 for t in transitions if t <= level)


def rows_for(transitions, coarse_step, start=0.0):
    return [[flash_code(start + r * coarse_step + w, transitions) for w in range(64)]
            for r in range(16)]


def test_counts_of_a_known_row():
    codes = [0] * 10 + [1] * 20 + [2] * 34
    assert transition_counts(codes) == {1: 10, 2: 30}
    assert row_widths(codes) == {1: 20}


def test_counts_average_a_bubble():
    codes = [3] * 20 + [4, 3, 4, 4] + [4] * 20 + [5] * 20
    assert transition_counts(codes) == {4: 21, 5: 44}
    assert row_widths(codes) == {4: 23}


def test_a_falling_row_contains_no_transition():
    codes = [5] * 32 + [4] * 32
    assert transition_counts(codes) == {}
    assert row_widths(codes) == {}


def test_equal_bins_give_the_nominal_table():
    transitions = [20.0 + 16 * j for j in range(15)]
    table, fail = estimate(rows_for(transitions, 21))
    assert not fail
    assert table == nominal_table()
    for code in range(1, 15):
        assert error_value(code, table) == ((code - 8) * 64 + 32, False)


def test_a_wide_bin_moves_the_levels_above_it():
    # bin 5 (T5 to T6) is 32 steps, every other bin 16: T15 - T1 = 240 steps
    transitions = [10.0]
    for j in range(1, 15):
        transitions.append(transitions[-1] + (32 if j == 5 else 16))
    table, fail = estimate(rows_for(transitions, 21))
    assert not fail
    expected = []
    for j in range(15):
        steps = transitions[j] - transitions[0]
        expected.append(64 + (2 * 14 * 64 * int(steps) * 64 + 240 * 64) // (2 * 240 * 64))
    assert table == expected
    assert abs((table[5] - table[4]) - 2 * (table[4] - table[3])) <= 1
    assert error_value(5, table) == ((table[4] + table[5]) // 2 - 512, False)
    assert error_value(5, table)[0] > error_value(5, nominal_table())[0]


def test_a_narrow_bin_is_not_mistaken_for_a_wide_one():
    # the same bins in the other order: bin 5 narrow, so T'_6 falls below the nominal level
    wide = [10.0]
    narrow = [10.0]
    for j in range(1, 15):
        wide.append(wide[-1] + (24 if j == 5 else 16))
        narrow.append(narrow[-1] + (8 if j == 5 else 16))
    wide_table, _ = estimate(rows_for(wide, 21))
    narrow_table, _ = estimate(rows_for(narrow, 21))
    assert wide_table[5] > 6 * 64 > narrow_table[5]


def test_an_uncovered_bin_fails_with_the_nominal_table():
    transitions = [20.0 + 16 * j for j in range(15)]
    rows = rows_for(transitions, 21)
    rows = [[0] * 64 if r >= 8 else codes for r, codes in enumerate(rows)]
    table, fail = estimate(rows)
    assert fail
    assert table == nominal_table()


def test_a_bin_of_no_width_keeps_its_measured_width():
    transitions = [20.0 + 16 * j for j in range(15)]
    transitions[6] = transitions[5]
    table, fail = estimate(rows_for(transitions, 21))
    assert not fail
    assert table[6] == table[5]
    assert table[4] < table[5] < table[7]


def test_a_table_of_no_width_at_all_fails():
    rows = [[0] * 32 + [15] * 32 for _ in range(16)]
    table, fail = estimate(rows)
    assert fail
    assert table == nominal_table()


def test_end_codes_report_overrange():
    table = nominal_table()
    assert error_value(0, table) == (-480, True)
    assert error_value(15, table) == (480, True)


@pytest.mark.parametrize("row", [
    [0] * 63,
    [0] * 65,
    [0] * 63 + [16],
    [0] * 63 + [-1],
    [0] * 63 + ["3"],
    [0] * 63 + [1.0],
])
def test_garbled_rows_are_refused(row):
    with pytest.raises(RowError):
        transition_counts(row)


def test_a_missing_row_is_refused():
    transitions = [20.0 + 16 * j for j in range(15)]
    with pytest.raises(RowError):
        estimate(rows_for(transitions, 21)[:15])


def test_a_garbled_code_or_table_is_refused():
    with pytest.raises(RowError):
        error_value(16, nominal_table())
    with pytest.raises(RowError):
        error_value(3, nominal_table()[:14])

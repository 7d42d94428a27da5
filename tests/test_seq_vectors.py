"""Tests of the sequencer bench's calibration vectors."""

import pathlib

from bolsterhold import estimate, seq_vectors

CASES = pathlib.Path(__file__).parent / "cases"


def words_of(text):
    words = []
    for line in text.splitlines():
        line = line.split("//")[0]
        words += [int(word, 16) for word in line.split()]
    return words


def test_committed_vectors_match_the_generator(tmp_path):
    for path in seq_vectors.write_cases(tmp_path):
        name = pathlib.Path(path).name
        assert (CASES / name).read_text() == pathlib.Path(path).read_text(), name
    listed = (CASES / "seq_sets.txt").read_text().split()
    assert [pathlib.Path(path).name for path in listed] == \
        [f"seq_{name}.hex" for name, _, _ in seq_vectors.row_sets()]


def test_a_case_holds_rows_table_and_errors():
    words = words_of((CASES / "seq_wide_bin.hex").read_text())
    assert len(words) == seq_vectors.WORDS
    rows = [words[r * 64:(r + 1) * 64] for r in range(16)]
    table, fail = estimate.estimate(rows)
    assert words[1024:1039] == table
    assert words[1039] == int(fail) == 0
    assert words[1040] == (-480) & seq_vectors.ERR_MASK
    assert words[1056:1072] == [1] + [0] * 14 + [1]


def test_the_sets_cover_both_outcomes():
    outcomes = {name: estimate.estimate(rows)[1] for name, rows, _ in seq_vectors.row_sets()}
    assert outcomes["falling"] and outcomes["uncovered"] and outcomes["no_width"]
    assert not outcomes["noisy"] and not outcomes["mixed_direction"]
    assert not outcomes["missing_code"]
    assert estimate.estimate(seq_vectors.row_sets()[0][1])[0] == estimate.nominal_table()


def test_missing_code_is_covered_in_every_bin():
    rows = dict((name, rows) for name, rows, _ in seq_vectors.row_sets())["missing_code"]
    counts = [0] * 15
    for codes in rows:
        for j in estimate.row_widths(codes):
            counts[j] += 1
    assert all(counts[j] > 0 for j in range(1, 15))

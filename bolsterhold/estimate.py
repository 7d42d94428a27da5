"""Wobbling estimation of the flash transition levels."""

LEVELS = 16
TRANSITIONS = 15
ROW_LENGTH = 64
FRACTION_BITS = 6
ONE = 1 << FRACTION_BITS


class RowError(ValueError):
    """A row that cannot be read as 64 codes of 0 to 15."""


def check_row(codes):
    codes = list(codes)
    if len(codes) != ROW_LENGTH:
        raise RowError(f"a row holds {ROW_LENGTH} codes, got {len(codes)}")
    for position, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int):
            raise RowError(f"code {code!r} at position {position} is not an integer")
        if not 0 <= code < LEVELS:
            raise RowError(f"code {code} at position {position} is outside 0-15")
    return codes


def transition_counts(codes):
    """n_j of one row: positions with a code below j, for each transition j the row contains."""
    codes = check_row(codes)
    first, last = codes[0], codes[-1]
    return {j: sum(1 for code in codes if code < j)
            for j in range(1, TRANSITIONS + 1) if first < j <= last}


def row_widths(codes):
    """W_j of one row, in wobble steps, for each bin j whose both transitions the row contains."""
    counts = transition_counts(codes)
    return {j: counts[j + 1] - counts[j] for j in range(1, TRANSITIONS) if j in counts and j + 1 in counts}


def nominal_table():
    return [j * ONE for j in range(1, TRANSITIONS + 1)]


def estimate(rows):
    """Table T'_1..T'_15 in 1/64 LSB and the FAIL flag from the 16 calibration rows.

    The widths are averaged as S_j / K_j over the rows that contain them, kept with six
    fraction bits (rounded down), summed from T_1 = 0 and scaled so that T_1 to T_15 span
    14 LSB, rounding half up. A bin that rows contain but in which none saw its code is
    narrower than a fine step and keeps its width of zero.
    """
    rows = list(rows)
    if len(rows) != LEVELS:
        raise RowError(f"calibration takes {LEVELS} rows, got {len(rows)}")

    # sum widths over the rows
    sums = [0] * TRANSITIONS
    counts = [0] * TRANSITIONS
    for codes in rows:
        for j, width in row_widths(codes).items():
            sums[j] += width
            counts[j] += 1

    # keep the nominal table on a bin that no row covers, or when every bin reads no width
    if any(counts[j] == 0 for j in range(1, TRANSITIONS)) or not any(sums[1:]):
        return nominal_table(), True

    # accumulate the averaged widths
    levels = [0]
    for j in range(1, TRANSITIONS):
        levels.append(levels[-1] + (sums[j] * ONE) // counts[j])

    # scale T_1..T_15 onto 1..15 LSB
    span = levels[-1]
    table = [ONE + (2 * 14 * ONE * level + span) // (2 * span) for level in levels]
    return table, False


def error_value(code, table):
    """ERR of one code in 1/64 LSB and the OVR flag."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < LEVELS:
        raise RowError(f"code {code!r} is outside 0-15")
    if len(table) != TRANSITIONS:
        raise RowError(f"a table holds {TRANSITIONS} levels, got {len(table)}")
    if code == 0:
        return -15 * ONE // 2, True
    if code == LEVELS - 1:
        return 15 * ONE // 2, True
    return (table[code - 1] + table[code]) // 2 - 8 * ONE, False

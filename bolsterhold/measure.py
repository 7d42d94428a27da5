"""Figures of the channel bench."""

import math
import re

LSB_MV = 20.0
LEVELS = 16

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    """An input that a figure cannot be taken from."""


def read_figures(text, names):
    """Values of the named figures from ngspice's 'name = number' lines; each must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"figure {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise MeasureError(f"figure {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("figures missing from the run: " + ", ".join(missing))
    return found


def check_codes(codes):
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < LEVELS:
            raise MeasureError(f"code {code!r} is outside 0-15")
    return codes


def missing_codes(codes):
    """Codes 0-15 that never appear."""
    seen = set(check_codes(codes))
    return [code for code in range(LEVELS) if code not in seen]


def nonmonotonic_steps(codes, direction=1):
    """Steps from one code to the next against the input's direction."""
    codes = check_codes(codes)
    if direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    return sum(1 for a, b in zip(codes, codes[1:]) if (b - a) * direction < 0)


def width_errors(widths_counts, step_mv, trips_mv):
    """Error in LSB of each row width against the trip bench, for bins j with width W_j."""
    if not widths_counts:
        raise MeasureError("the row holds no whole bin")
    if not step_mv > 0:
        raise MeasureError(f"fine step {step_mv} mV is not positive")
    errors = {}
    for j, counts in widths_counts.items():
        if j not in trips_mv or j + 1 not in trips_mv:
            raise MeasureError(f"trip points {j} and {j + 1} are needed for bin {j}")
        dc_width = trips_mv[j + 1] - trips_mv[j]
        errors[j] = (counts * step_mv - dc_width) / LSB_MV
    return errors


def worst_width_error(widths_counts, step_mv, trips_mv):
    """Largest magnitude of the width errors, in LSB."""
    return max(abs(error) for error in width_errors(widths_counts, step_mv, trips_mv).values())

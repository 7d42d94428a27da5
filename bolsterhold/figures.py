"""Figures that a bench prints as name = number."""

import argparse
import math
import pathlib
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    """A figure that is missing, printed twice or not a number."""


def read(text, names):
    """The named figures of a bench's output, each printed exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FigureError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise FigureError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing " + ", ".join(missing))
    return found


def parse_bound(text):
    """NAME<=X or NAME>=X."""
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(<=|>=)(-?[0-9.]+)", text)
    if not match:
        raise FigureError(f"bound {text!r} is not NAME<=X or NAME>=X")
    return match.group(1), match.group(2), float(match.group(3))


def judge(figures, bounds):
    """The bounds that the figures break, as text."""
    broken = []
    for name, sign, limit in bounds:
        value = figures[name]
        if (sign == "<=" and value > limit) or (sign == ">=" and value < limit):
            broken.append(f"{name} = {value:g} breaks {sign} {limit:g}")
    return broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the figures of a bench's log.")
    parser.add_argument("log")
    parser.add_argument("bounds", nargs="+", help="NAME<=X or NAME>=X")
    args = parser.parse_args(argv)
    try:
        bounds = [parse_bound(text) for text in args.bounds]
        figures = read(pathlib.Path(args.log).read_text(), [name for name, _, _ in bounds])
    except (OSError, FigureError) as error:
        print(f"{args.log}: {error}", file=sys.stderr)
        return 1
    broken = judge(figures, bounds)
    for text in broken:
        print(f"{args.log}: {text}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

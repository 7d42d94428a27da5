"""Comparator offset split: the preamplifier's own offset against the whole comparator's."""

import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "bench/offset_split.toml"
BENCH = "offset_split"
FIGURES = ("preamp_mv", "full_mv")
FAILED_MV = 999


class SplitError(ValueError):
    """A run whose offsets cannot be read."""


def read_run(log_text):
    """The preamplifier and full offsets in mV that one run printed."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise SplitError(f"{len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SplitError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]) or abs(values[name]) >= FAILED_MV:
            raise SplitError(f"{name} = {found[0]}: the run did not find the offset")
    return values["preamp_mv"], values["full_mv"]


def read_folder(spec_folder):
    """Per corner, the (sample, preamplifier mV, full mV) of every run, in sample order."""
    bench = Path(spec_folder) / BENCH
    if not bench.is_dir():
        raise SplitError(f"no {BENCH} runs under {spec_folder}")
    corners = {}
    for run in bench.iterdir():
        match = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        if not match or not run.is_dir():
            continue
        log = run / "run.log"
        if not log.is_file():
            raise SplitError(f"{run} has no run.log")
        try:
            preamp, full = read_run(log.read_text())
        except SplitError as error:
            raise SplitError(f"{run.name}: {error}") from None
        corners.setdefault(match.group(1), []).append((int(match.group(2)), preamp, full))
    if not corners:
        raise SplitError(f"no sample runs under {bench}")
    return {corner: sorted(rows) for corner, rows in sorted(corners.items())}


def sigma(values):
    """Sample standard deviation about the mean."""
    if len(values) < 2:
        raise SplitError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def split(rows):
    """Sigmas of the preamplifier, of the whole comparator and of what the latch stage adds."""
    preamp = [row[1] for row in rows]
    full = [row[2] for row in rows]
    rest = [row[2] - row[1] for row in rows]
    return sigma(preamp), sigma(full), sigma(rest)


def report(corners):
    lines = []
    for corner, rows in corners.items():
        lines.append(f"offset split at {corner} (mV, input referred)")
        lines.append(f"{'sample':>6} {'preamp':>8} {'full':>8} {'rest':>8}")
        for sample, preamp, full in rows:
            lines.append(f"{sample:>6} {preamp:>8.3f} {full:>8.3f} {full - preamp:>8.3f}")
        preamp_sigma, full_sigma, rest_sigma = split(rows)
        lines.append(f"{corner}_preamp_sigma_mv = {preamp_sigma:.3f}")
        lines.append(f"{corner}_full_sigma_mv = {full_sigma:.3f}")
        lines.append(f"{corner}_rest_sigma_mv = {rest_sigma:.3f}")
    return "\n".join(lines)


def main(argv):
    out = argv[0] if argv else "build/offset_split"
    corners = argv[1] if len(argv) > 1 else "tt,ff_hot"
    samples = argv[2] if len(argv) > 2 else "20"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corners, "--samples", samples,
               "--out", out, "-j", "2"]
    print("offset split:", " ".join(command), flush=True)
    if subprocess.run(command).returncode != 0:
        print("offset split: the simulation failed", file=sys.stderr)
        return 1
    try:
        print(report(read_folder(Path(out) / "spec")))
    except SplitError as error:
        print(f"offset split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

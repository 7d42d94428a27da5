"""Wall time of each bench in a sign-off run."""

import os
import sys
from pathlib import Path


class TimesError(ValueError):
    """A run folder that a bench time cannot be read from."""


def run_seconds(run_folder):
    """Seconds from a run's start (its *.log.cmd, the command line) to the last write of its log."""
    folder = Path(run_folder)
    starts = sorted(folder.glob("*.log.cmd"))
    if len(starts) != 1:
        raise TimesError(f"{folder} holds {len(starts)} command files, not one")
    log = starts[0].with_suffix("")
    if not log.is_file():
        raise TimesError(f"{folder} has no {log.name}")
    seconds = log.stat().st_mtime - starts[0].stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{folder}: its log is older than its command")
    return seconds


def bench_times(spec_folder):
    """For each bench folder under a run's spec/ folder: runs, summed seconds and longest run."""
    spec = Path(spec_folder)
    if not spec.is_dir():
        raise TimesError(f"no sign-off spec folder at {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise TimesError(f"bench {bench.name} has no run folder")
        times[bench.name] = (len(runs), sum(runs), max(runs))
    if not times:
        raise TimesError(f"no bench ran under {spec}")
    return times


def report(name, times):
    lines = [f"bench times of {name} (seconds, one core a run)"]
    lines.append(f"{'bench':<12} {'runs':>5} {'total':>9} {'longest':>9}")
    for bench, (runs, total, longest) in times.items():
        lines.append(f"{bench:<12} {runs:>5} {total:>9.0f} {longest:>9.0f}")
    overall = sum(total for _, total, _ in times.values())
    lines.append(f"{'all':<12} {sum(runs for runs, _, _ in times.values()):>5} {overall:>9.0f}"
                 f"   ({overall / 60:.1f} core-minutes)")
    return "\n".join(lines)


def main(configs):
    if not configs:
        print("bench_times: name at least one configuration", file=sys.stderr)
        return 2
    status = 0
    for config in configs:
        name = Path(config).stem
        try:
            print(report(name, bench_times(Path("build/signoff") / name / "spec")))
        except (TimesError, OSError) as error:
            print(f"bench_times: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

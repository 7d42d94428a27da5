"""Batch runs of ngspice for the channel and the model's parameter bench."""

import shutil
import subprocess
import threading

COSIM_BROKEN = ("mismatched xspice/co-simulator", "unable to open input file")


class SimulationError(RuntimeError):
    """A simulation that failed, timed out or could not be run."""


def run_ngspice(deck, folder, name, shown, seconds=3600):
    """Run one deck in folder, echo the lines that start with shown, and return its log."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # Line-buffer ngspice, which holds its output in a block when it writes to a pipe
    command = ["ngspice", "-b", deck_path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command

    # Kill a run that outlives its time: a d_cosim model that failed to load can leave ngspice
    # waiting with no output.
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       text=True)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH")
        watchdog = threading.Timer(seconds, process.kill)
        watchdog.start()
        try:
            for line in process.stdout:
                log.write(line)
                if line.startswith(shown):
                    print(line.rstrip(), flush=True)
            status = process.wait()
        finally:
            timed_out = not watchdog.is_alive()
            watchdog.cancel()
    if timed_out:
        raise SimulationError(f"{name} simulation timed out after {seconds} s; see {log_path}")

    text = log_path.read_text()
    errors = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal"))
              or "simulation(s) aborted" in line or "timestep too small" in line.lower()
              or any(broken in line.lower() for broken in COSIM_BROKEN)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise SimulationError(f"{name} simulation failed ({detail}); see {log_path}")
    return text

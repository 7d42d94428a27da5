"""Calibration on the real-number model."""

import argparse
import os
import sys
import time
from pathlib import Path

from bolsterhold import channel, estimate, measure, model
from bolsterhold.ngspice import SimulationError

ROOT = model.ROOT
# the specification's corners
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -40), "ss_hot": ("ss", 1.62, 125),
           "ff_hot": ("ff", 1.98, 125)}


def say(text):
    print(f"cal_model: {text}", flush=True)


def mismatch_header(process, vdd, temp, seed):
    """channel's plain header with the kit's mismatch switched on for seed; 0 keeps it off."""
    header = channel.plain_header(process, vdd, temp)
    if seed == 0:
        return header
    switched = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if switched == header:
        raise model.ModelError("the plain header has no MC_MM_SWITCH line to switch on")
    return switched + f".option seed={seed}\n"


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


def run(folder, header, netlist, seed, vrefh, vrefl, sources, given=None):
    started = time.monotonic()

    # Extract the parameters at this corner and sample, or read a given file
    parameter_file = folder / "model_params.txt"
    if given is None:
        say("running the parameter bench (DC sweep, .noise, .ac and a switch-and-hold transient)")
        values = model.extract(folder, header, netlist, vrefh, vrefl)
        model.write_parameters(parameter_file, values, sources + [
            "trips from a DC sweep of the preamplifiers with the latch offset estimated from "
            "its devices' thresholds and the INN pedestal added, noise estimated from .noise"])
        for k in range(1, estimate.TRANSITIONS + 1):
            say(f"comparator {k}: trip {1000 * values[f'trip{k}']:.3f} mV, latch share "
                f"{1000 * values[f'latch_offset{k}']:+.3f} mV (estimate), INN pedestal "
                f"{1000 * values[f'inn_pedestal{k}']:+.3f} mV")
    else:
        say(f"reading the parameters from {given}")
        values = model.read_parameters(given.read_text())
        parameter_file = given
    extracted = time.monotonic() - started
    say(f"comparator noise {1000 * values['noise_rms']:.3f} mV rms (estimate from .noise)")
    step = 1000 * values["fine_share1"] * vrefh / 63
    say(f"fine step at {values['fine_level1']:.2f} V {step:.4f} mV")

    # Calibrate on the model
    vvp = model.build_model(folder)
    say(f"calibrating: 16 rows of 64 steps, input held at {model.ROW_INPUT} V, seed {seed}")
    output = model.run_model(vvp, parameter_file, seed)
    rows, table, fail = model.read_model_output(output, range(estimate.LEVELS))
    result = model.calibration_figures(values, rows, table, fail)

    # Print the tables and the errors
    say("the figure uses bh_seq's table, equal to the Python reference's")
    say(" j  bh_seq   reference   true     error (LSB)")
    for j in range(estimate.TRANSITIONS):
        say(f"{j + 1:2d}  {table[j] / estimate.ONE:7.4f}  {result['reference'][j] / estimate.ONE:8.4f}"
            f"  {result['truth'][j]:8.4f}  {result['errors'][j]:+8.4f}")
    if result["reference_fail"]:
        say("the Python reference raised FAIL and kept the nominal table")
    figures = {"cal_error_lsb": round(result["worst"], 4),
               "fine_span_lsb": round(model.fine_span_lsb(values), 4),
               "smallest_cover": model.smallest_cover(rows),
               "reference_fail": int(result["reference_fail"]),
               "sequencer_fail": fail,
               "noise_mv_rms": round(1000 * values["noise_rms"], 4),
               "parameter_seconds": round(extracted, 1),
               "t8_offset_lsb": round(table[7] / estimate.ONE - 8, 4),
               "t8_true_offset_lsb": round(result["truth"][7] - 8, 4)}
    figures.update({f"error_t{j + 1}_lsb": round(result["errors"][j], 4)
                    for j in range(estimate.TRANSITIONS)})
    show(figures)
    say(f"done in {time.monotonic() - started:.0f} s")


def whole_number(text, what):
    try:
        value = int(text)
    except ValueError:
        raise model.ModelError(f"{what} {text!r} is not a whole number")
    if value < 0:
        raise model.ModelError(f"{what} {text!r} is negative")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="bolsterhold calibration on the model")
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's command bench, from its environment")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold, ss_hot or ff_hot")
    parser.add_argument("--seed", default="3", help="mismatch and noise seed, 0 for none")
    parser.add_argument("--out", default=None, help="run folder")
    parser.add_argument("--params", default="", help="a parameter file to calibrate on, in place "
                        "of the parameter bench")
    arguments = parser.parse_args(argv)

    given = None
    try:
        if arguments.signoff:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VREFH",
                     "SIGNOFF_VREFL")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise model.ModelError("signoff did not set " + ", ".join(missing))
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            seed = whole_number(os.environ.get("SIGNOFF_SEED", "1") or "1", "SIGNOFF_SEED")
            vrefh = channel.number(os.environ["SIGNOFF_VREFH"], "SIGNOFF_VREFH")
            vrefl = channel.number(os.environ["SIGNOFF_VREFL"], "SIGNOFF_VREFL")
            corner = os.environ.get("SIGNOFF_CORNER", "?")
            sources = [f"signoff corner {corner}, seed {seed}"]
        else:
            if arguments.corner not in CORNERS:
                raise model.ModelError(f"unknown corner {arguments.corner!r} "
                                       f"(use one of {', '.join(CORNERS)})")
            seed = whole_number(arguments.seed, "SEED")

            # Refuse a given parameter file that is missing or garbled before anything runs
            if arguments.params:
                given = Path(arguments.params).resolve()
                if not given.is_file():
                    raise model.ModelError(f"parameter file {arguments.params} is missing")
                model.read_parameters(given.read_text())
            process, vdd, temp = CORNERS[arguments.corner]
            vrefh, vrefl = channel.VREFH, channel.VREFL
            folder = Path(arguments.out or ROOT / "build" / "cal_model"
                          / f"{arguments.corner}_seed{seed}").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(mismatch_header(process, vdd, temp, seed))
            netlist = folder / "netlist.spice"
            netlist.write_text(channel.plain_netlist())
            sources = [f"corner {arguments.corner} ({process}, {vdd} V, {temp} C), "
                       f"mismatch seed {seed}, schematic leaves"]
        if given is not None:
            sources = [f"parameters of {arguments.params}, seed {seed}"]
        say(f"{sources[0]}, run folder {folder}")
        run(folder, header, netlist, seed, vrefh, vrefl, sources, given)
    except (model.ModelError, measure.MeasureError, estimate.RowError,
            channel.ChannelError, SimulationError) as error:
        print(f"cal_model: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Real-number model of the channel: its parameters, its runs and its figures."""

import math
import re
import subprocess
import time
from pathlib import Path

from bolsterhold import estimate, kit, measure
from bolsterhold.ngspice import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
TRANSITIONS = estimate.TRANSITIONS
LSB_MV = measure.LSB_MV
ROW_INPUT = 0.74
LEVELS = 3
COARSE_BITS = ("c0", "c1", "c2", "c3")
FINE_BITS = ("f0", "f1", "f2", "f3", "f4", "f5")
LATCH_PAIRS = (("ln", "lp"), ("m4", "m3"), ("m5", "m6"))
SR_LATCH_NODES = {"Q", "QB", "SETB", "RESETB", "SQ", "SQB"}
SWEEP_FILE = "sweep.txt"
FAILED_FIGURE = 99.0
OUTPUT_BOUND = 2.0


class ModelError(RuntimeError):
    """A model input, run or result that cannot be used."""


def say(text):
    print(f"model: {text}", flush=True)


# ---- the comparator front end ----------------------------------------------------------------

def comparator_front(netlist_text):
    """bh_cmp without its SR latch and output inverters, as subcircuit bh_cmp_front.

    The parameter decks need the preamplifier and the StrongARM devices at their operating
    point, and every device costs setup time in ngspice, so the devices that only drive Q and QB
    are left out. The subcircuit is cut from the netlist that is simulated, never retyped.
    """
    text = netlist_text.replace("\n+", " ")
    match = re.search(r"^\.subckt\s+bh_cmp\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError("the netlist holds no bh_cmp subcircuit")
    ports = match.group(1).split()
    if [port.upper() for port in ports] != ["INP", "INN", "CLK", "NB", "Q", "QB", "VDD", "VSS"]:
        raise ModelError(f"bh_cmp has ports {' '.join(ports)}, expected INP INN CLK NB Q QB VDD VSS")
    kept, dropped = [], 0
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() in "XM" and any(node.upper() in SR_LATCH_NODES
                                               for node in words[1:5]):
            dropped += 1
            continue
        kept.append(line.split("$")[0].rstrip())
    if dropped == 0:
        raise ModelError("no SR latch device was found in bh_cmp")
    body = ["* bh_cmp without its SR latch, for the model's parameter decks",
            ".subckt bh_cmp_front INP INN CLK NB VDD VSS"] + kept + [".ends bh_cmp_front"]
    return "\n".join(body) + "\n"


def params_deck(deck_text, includes):
    """The parameter bench's body after its title, behind the header, netlist and front end."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise ModelError("the parameter bench has no title line")
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]) + "\n"


# ---- reading the parameter run -----------------------------------------------------------------

PRINTED = re.compile(r"^\s*@m\.xcmp(\d+)\.x(\w+)\.m\w+\[vth\]\s*=\s*(\S+)\s*$", re.I)


def read_thresholds(text):
    """Threshold of each latch device by comparator and device name, from ngspice's print."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise ModelError(f"threshold {match.group(3)!r} is not a number")
            found[(int(match.group(1)), match.group(2).lower())] = value
    needed = [(k, device) for k in range(1, TRANSITIONS + 1)
              for pair in LATCH_PAIRS for device in pair]
    missing = [f"x{device} of comparator {k}" for k, device in needed if (k, device) not in found]
    if missing:
        raise ModelError("thresholds missing from the run: " + ", ".join(missing[:4])
                         + (" and more" if len(missing) > 4 else ""))
    return found


def latch_offsets(thresholds):
    """Latch offset of each comparator at the preamplifier output (OP - OM), in V.

    Each pair's threshold magnitudes are differenced so that a positive figure needs OP above
    OM to set Q: a weaker XLN (gate OM), a weaker XM4 or a stronger XM6 all do. Each pair is
    taken at full weight, which is an estimate, not a simulation of the regeneration.
    """
    offsets = {}
    for k in range(1, TRANSITIONS + 1):
        total = 0.0
        for against, towards in LATCH_PAIRS:
            total += abs(thresholds[(k, against)]) - abs(thresholds[(k, towards)])
        offsets[k] = total
    return offsets


def read_sweep(text, vdd_bound=2.0):
    """VHOLD and the 15 preamplifier outputs (OP - OM) of the ramp's wrdata table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError("the sweep table holds fewer than two points")
    header = [name.lower() for name in lines[0]]
    wanted = ["v(vhold)"] + [f"d{k}" for k in range(1, TRANSITIONS + 1)]
    for name in wanted:
        if name not in header:
            raise ModelError(f"{name} is missing from the sweep table")
    columns = [header.index(name) for name in wanted]
    inputs, outputs = [], {k: [] for k in range(1, TRANSITIONS + 1)}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"line {number} of the sweep table has {len(fields)} fields, "
                             f"expected {len(header)}")
        try:
            row = [float(fields[c]) for c in columns]
        except ValueError:
            raise ModelError(f"line {number} of the sweep table is not numeric")
        if any(not math.isfinite(value) or abs(value) > vdd_bound for value in row):
            raise ModelError(f"line {number} of the sweep table lies outside the supplies, "
                             "a false operating point")
        inputs.append(row[0])
        for k in range(1, TRANSITIONS + 1):
            outputs[k].append(row[k])
    return inputs, outputs


def crossings(inputs, outputs, level):
    """Inputs at which outputs crosses level, each with its direction (+1 rising, -1 falling)
    and the slope of outputs against inputs there, by linear interpolation."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise ModelError("a sweep needs at least two points of input and output")
    found = []
    for i in range(len(inputs) - 1):
        low, high = outputs[i] - level, outputs[i + 1] - level
        if (low < 0 <= high) or (low > 0 >= high):
            step = inputs[i + 1] - inputs[i]
            if step == 0:
                raise ModelError(f"the output crosses {level:.4g} V with the input still")
            share = -low / (high - low)
            found.append((inputs[i] + share * step, 1 if high > low else -1,
                          (outputs[i + 1] - outputs[i]) / step))
    return found


def ramp_crossing(inputs, outputs, level):
    """Trip of one comparator on an up-and-down ramp: the mean of the input where the output
    rises through level on the way up and falls through it on the way down, so that a lag
    common to both cancels. Each must happen exactly once, and the gain must be positive."""
    top = max(range(len(inputs)), key=lambda i: inputs[i])
    if top == 0 or top == len(inputs) - 1:
        raise ModelError("the sweep does not rise and then fall")
    up = crossings(inputs[:top + 1], outputs[:top + 1], level)
    down = crossings(inputs[top:], outputs[top:], level)
    if len(up) != 1 or len(down) != 1:
        raise ModelError(f"the output crosses {level:.4g} V {len(up)} times on the way up and "
                         f"{len(down)} times on the way down, expected once each")
    (rise, rise_direction, rise_slope), (fall, fall_direction, fall_slope) = up[0], down[0]
    if rise_direction != 1 or fall_direction != -1:
        raise ModelError(f"the output moves against the input at {level:.4g} V")
    if not (rise_slope > 0 and fall_slope > 0):
        raise ModelError("the comparator has no gain at its trip")
    return (rise + fall) / 2, (rise_slope + fall_slope) / 2


def trip_points(inputs, outputs, offsets):
    """Trip point of every comparator, in V: where OP - OM reaches its latch offset."""
    trips, gains = {}, {}
    for k in range(1, TRANSITIONS + 1):
        trips[k], gains[k] = ramp_crossing(inputs, outputs[k], offsets[k])
    return trips, gains


def array_shares(figures):
    """Each plate bit's share of Csum at 0.90 V, and the fine array's share at each held level."""
    shares = {}
    base = figures["ac_none"]
    for bit in COARSE_BITS + FINE_BITS:
        shares[bit] = figures[f"ac_v{bit}"] - base
    fine = [figures[f"ac_fine{i}"] - base for i in range(LEVELS)]
    named = list(shares.items()) + [(f"fine at level {i}", v) for i, v in enumerate(fine)]
    for name, value in named:
        if not 0 < value < 1:
            raise ModelError(f"share of {name} is {value:.4g}, outside 0-1")
    return shares, fine


def ascending(levels, what):
    """Levels that must rise strictly, as the parabolas through them need."""
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise ModelError(f"the {what} levels {levels} do not rise")
    return levels


AC_FIGURES = (["ac_none"] + [f"ac_fine{i}" for i in range(LEVELS)]
              + ["ac_v" + bit for bit in COARSE_BITS + FINE_BITS])
LEVEL_FIGURES = ([f"fine_level{i}_v" for i in range(LEVELS)]
                 + [f"held{i}_v" for i in range(LEVELS)] + [f"input{i}_v" for i in range(LEVELS)])
INN_FIGURES = [f"inn_pedestal{k}_v" for k in range(1, TRANSITIONS + 1)]
INN_PEDESTAL_BOUND = 0.02


def parameters(log_text, sweep_text, vrefh, vrefl):
    """Every model parameter from one run of the parameter bench."""
    thresholds = read_thresholds(log_text)
    offsets = latch_offsets(thresholds)
    inputs, outputs = read_sweep(sweep_text)
    trips, gains = trip_points(inputs, outputs, offsets)
    figures = measure.read_figures(log_text, AC_FIGURES + LEVEL_FIGURES + INN_FIGURES
                                   + ["noise_out_v", "noise_op_op_v", "noise_op_om_v"])
    shares, fine = array_shares(figures)
    for name in ("noise_op_op_v", "noise_op_om_v"):
        if not 0 <= figures[name] <= OUTPUT_BOUND:
            raise ModelError(f"comparator 8's output sits at {figures[name]:.4g} V in the noise "
                             "run, a false operating point")

    # refer the latch offset and the noise to the input
    noise = figures["noise_out_v"] / gains[8]
    if not noise > 0:
        raise ModelError(f"comparator noise {noise:.4g} V is not positive")

    # Move each trip by its INN pedestal: the sweep held INN on its tap, the flash holds it
    # sampled
    result = {"vrefh": vrefh, "vrefl": vrefl, "noise_rms": noise}
    for k in range(1, TRANSITIONS + 1):
        inn = figures[f"inn_pedestal{k}_v"]
        if not abs(inn) < INN_PEDESTAL_BOUND:
            raise ModelError(f"INN pedestal of comparator {k} is {1000 * inn:.4g} mV, "
                             "not a pedestal")
        result[f"trip{k}"] = trips[k] + inn
        result[f"trip_dc{k}"] = trips[k]
        result[f"inn_pedestal{k}"] = inn
        result[f"latch_offset{k}"] = offsets[k] / gains[k]
    for bit, share in shares.items():
        result[f"share_{bit}"] = share
    fine_levels = ascending([figures[f"fine_level{i}_v"] for i in range(LEVELS)], "fine")
    inputs = ascending([figures[f"input{i}_v"] for i in range(LEVELS)], "pedestal")
    for i in range(LEVELS):
        result[f"fine_level{i}"] = fine_levels[i]
        result[f"fine_share{i}"] = fine[i]
        result[f"pedestal_level{i}"] = inputs[i]
        result[f"pedestal{i}"] = figures[f"held{i}_v"] - inputs[i]
    return result


# ---- the parameter file ------------------------------------------------------------------------

PARAMETER_NAMES = (["vrefh", "vrefl", "noise_rms"]
                   + [f"trip{k}" for k in range(1, TRANSITIONS + 1)]
                   + [f"share_{bit}" for bit in COARSE_BITS + FINE_BITS]
                   + [f"fine_level{i}" for i in range(LEVELS)]
                   + [f"fine_share{i}" for i in range(LEVELS)]
                   + [f"pedestal_level{i}" for i in range(LEVELS)]
                   + [f"pedestal{i}" for i in range(LEVELS)])
PARAMETER_LINE = re.compile(r"^([a-z][a-z0-9_]*)[ \t]+([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)$")


def write_parameters(path, values, sources):
    """The model's parameter file: one 'name value' line each, after comment lines."""
    lines = [f"# {line}" for line in sources]
    for name in PARAMETER_NAMES:
        if name not in values or not math.isfinite(values[name]):
            raise ModelError(f"parameter {name} has no value")
        lines.append(f"{name} {values[name]:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(text):
    """The parameter file back, every name present once and numeric."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = PARAMETER_LINE.match(line.strip())
        if not match:
            raise ModelError(f"line {number} of the parameter file is not a name and one "
                             f"number: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        if name in values:
            raise ModelError(f"parameter {name} is given twice")
        values[name] = value
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    return values


# ---- figures of the calibration ------------------------------------------------------------------

def pedestal_at(values, vin):
    """Pedestal at vin, by the parabola through the three measured levels."""
    points = [(values[f"pedestal_level{i}"], values[f"pedestal{i}"]) for i in range(LEVELS)]
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        term = yi
        for j, (xj, _) in enumerate(points):
            if j != i:
                term *= (vin - xj) / (xi - xj)
        total += term
    return total


def true_levels(values):
    """Input transition levels of the converter, lowest first, from the trips and the pedestal."""
    levels = []
    for k in range(1, TRANSITIONS + 1):
        trip = values[f"trip{k}"]
        vin = trip - pedestal_at(values, trip)
        for _ in range(20):
            vin = trip - pedestal_at(values, vin)
        levels.append(vin)

    # Sort the levels: the ones counter's code k changes where the k-th lowest trip is crossed,
    # so a comparator that trips below its neighbour swaps two transitions
    return sorted(levels)


def endpoint_fit(levels):
    """Levels in LSB after the endpoint fit: the first at 1 LSB, the last at 15 LSB."""
    if len(levels) != TRANSITIONS:
        raise ModelError(f"{TRANSITIONS} levels are needed, got {len(levels)}")
    span = levels[-1] - levels[0]
    if not span > 0:
        raise ModelError("the last level does not lie above the first")
    return [1 + 14 * (level - levels[0]) / span for level in levels]


def level_errors(table, truth_lsb):
    """Error of each table entry (1/64 LSB) against the true fitted levels (LSB)."""
    if len(table) != TRANSITIONS or len(truth_lsb) != TRANSITIONS:
        raise ModelError("the table and the true levels each hold 15 entries")
    return [entry / estimate.ONE - truth for entry, truth in zip(table, truth_lsb)]


def worst_error(errors):
    if not errors:
        raise ModelError("no level errors")
    return max(abs(error) for error in errors)


# ---- running the parameter bench -----------------------------------------------------------------

def netlist_text(path, depth=0):
    """A netlist file with its .include lines put in place, one level of files deep at most two."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and depth < 2:
            target = Path(words[1].strip('"'))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(netlist_text(target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def extract(folder, header, netlist, vrefh, vrefl, seconds=600):
    """Run the parameter bench on header and netlist in folder, and return the parameters."""
    started = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    front = folder / "bh_cmp_front.spice"
    front.write_text(comparator_front(netlist_text(netlist)))
    bench = ROOT / "bench" / "model_params.sp"
    if not bench.exists():
        raise ModelError(f"the parameter bench {bench} is missing")
    sweep = folder / SWEEP_FILE
    if sweep.exists():
        sweep.unlink()
    deck = params_deck(bench.read_text(), [Path(header).resolve(), Path(netlist).resolve(),
                                           front.resolve()])
    try:
        log = run_ngspice(deck, folder, "model_params", ("model_params:",), seconds)
    except SimulationError as error:
        raise ModelError(str(error))
    say(f"parameter bench took {time.monotonic() - started:.1f} s")
    if not sweep.exists():
        raise ModelError(f"the parameter bench wrote no sweep table ({sweep})")
    return parameters(log, sweep.read_text(), vrefh, vrefl)


# ---- running the real-number model --------------------------------------------------------------

SOURCES = ("model/bh_model.sv", "model/bh_model_tb.sv", "rtl/bh_seq.sv")
ROW_LINE = re.compile(r"^model: row (\d+):((?: \d+)+)\s*$")
TABLE_LINE = re.compile(r"^model: table (\d+) (\d+)\s*$")
FAIL_LINE = re.compile(r"^model: fail ([01])\s*$")


def build_model(folder):
    """Compile the model, its run and bh_seq with Icarus into folder."""
    target = Path(folder) / "model.vvp"
    try:
        cells = kit.verilog_arguments()
    except kit.KitError as error:
        raise ModelError(str(error)) from None
    command = (["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / s) for s in SOURCES]
               + cells)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH")
    if result.returncode != 0 or not target.exists():
        raise ModelError("the model did not compile: " + (result.stderr.strip() or "no output"))
    return target


def run_model(vvp, parameter_file, seed, row=None, noiseless=False, vin=ROW_INPUT):
    """Run the compiled model and return its output; row selects one row instead of CALIBRATE."""
    command = ["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+seed={seed}",
               f"+vin={vin}"]
    if row is not None:
        command += ["+row", f"+row={row}"]
    if noiseless:
        command.append("+noiseless")
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH")
    lines = []
    for line in process.stdout:
        lines.append(line)
        if line.startswith("model:") and not line.startswith(("model: row", "model: table",
                                                              "model: held")):
            print(line.rstrip(), flush=True)
    status = process.wait()
    text = "".join(lines)
    if status != 0 or "model: failed" in text or "model: done" not in text:
        failed = [line for line in lines if "failed" in line or "FATAL" in line.upper()]
        raise ModelError("the model run failed"
                         + (f": {failed[0].strip()}" if failed else f" (exit status {status})"))
    return text


def read_model_output(text, rows_expected):
    """Rows of codes, the sequencer's table and its FAIL flag from a model run."""
    rows, table, fail = {}, {}, None
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows[int(match.group(1))] = [int(code) for code in match.group(2).split()]
            continue
        match = TABLE_LINE.match(line)
        if match:
            table[int(match.group(1))] = int(match.group(2))
            continue
        match = FAIL_LINE.match(line)
        if match:
            fail = int(match.group(1))
    missing = [r for r in rows_expected if r not in rows]
    if missing:
        raise ModelError("rows missing from the model run: " + ", ".join(map(str, missing)))
    for r in rows_expected:
        estimate.check_row(rows[r])
    if sorted(table) != list(range(1, TRANSITIONS + 1)):
        raise ModelError("the model run did not read out 15 table entries")
    if fail is None:
        raise ModelError("the model run did not report FAIL")
    return [rows[r] for r in rows_expected], [table[j] for j in range(1, TRANSITIONS + 1)], fail


def calibration_figures(values, rows, sequencer_table, sequencer_fail):
    """Both tables, the true levels and the errors; the figure uses the table that counts."""
    reference, reference_fail = estimate.estimate(rows)
    # Take bh_seq's own table, which must equal the Python reference's bit for bit
    if sequencer_table != reference or bool(sequencer_fail) != reference_fail:
        raise ModelError("bh_seq's table differs from the Python reference's")
    table = sequencer_table
    truth = endpoint_fit(true_levels(values))
    errors = level_errors(table, truth)
    return {"reference": reference, "reference_fail": reference_fail, "table": table,
            "truth": truth, "errors": errors, "worst": worst_error(errors)}


def smallest_cover(rows):
    """Fewest rows that contain a whole bin, over bins 1 to 14."""
    counts = [0] * TRANSITIONS
    for codes in rows:
        for j in estimate.row_widths(codes):
            counts[j] += 1
    return min(counts[1:])


def fine_span_lsb(values):
    """Span of the 63 fine steps at the held level where they are smallest, in LSB."""
    smallest = min(values[f"fine_share{i}"] for i in range(LEVELS))
    return smallest * values["vrefh"] / (LSB_MV / 1000.0)


# ---- agreement with the transistor channel -------------------------------------------------------

HELD_LINE = re.compile(r"^model: held (\d+):((?: \S+)+)\s*$")
EXTRAPOLATION_STEPS = 4


def read_held(text, row):
    """The model's held value at each of the row's 64 steps, in V."""
    for line in text.splitlines():
        match = HELD_LINE.match(line)
        if match and int(match.group(1)) == row:
            try:
                held = [float(value) for value in match.group(2).split()]
            except ValueError:
                raise ModelError(f"the model's held values of row {row} are not numeric")
            if len(held) != estimate.ROW_LENGTH:
                raise ModelError(f"the model printed {len(held)} held values of row {row}, "
                                 f"expected {estimate.ROW_LENGTH}")
            return held
    raise ModelError(f"the model printed no held values of row {row}")


def rising(held, what):
    if len(held) < 2 or any(not math.isfinite(v) for v in held):
        raise ModelError(f"the {what} row's held values are missing or not numeric")
    if any(high <= low for low, high in zip(held, held[1:])):
        raise ModelError(f"the {what} row's held value does not rise at every step")
    return held


def position(held, level):
    """Fractional step at which the rising held values reach level, extrapolated at most a few
    steps past either end of the row."""
    last = len(held) - 1
    if level <= held[0]:
        low = 0
    elif level >= held[last]:
        low = last - 1
    else:
        low = max(i for i in range(last) if held[i] <= level)
    found = low + (level - held[low]) / (held[low + 1] - held[low])
    if not -EXTRAPOLATION_STEPS <= found <= last + EXTRAPOLATION_STEPS:
        raise ModelError(f"level {1000 * level:.3f} mV lies {found:.1f} steps along the row, "
                         "too far outside it")
    return found


def contained(held, trips):
    """Transitions j (1-15) whose trip, the j-th lowest, the row's held values cross."""
    ordered = sorted(trips)
    return {j for j in range(1, len(ordered) + 1) if held[0] < ordered[j - 1] <= held[-1]}


def row_error(channel_held, channel_trips, model_held, model_trips, step_mv):
    """Largest difference over the row's transitions between the model's and the channel's
    transition positions, each from its own held values and trip points, in mV along the row.

    The code changes where the held value passes the j-th lowest trip, so both sides' trips are
    sorted. Transitions that either row contains are compared."""
    if not step_mv > 0:
        raise ModelError(f"fine step {step_mv} mV is not positive")
    if len(channel_trips) != TRANSITIONS or len(model_trips) != TRANSITIONS:
        raise ModelError(f"both sides need {TRANSITIONS} trip points")
    rising(channel_held, "channel")
    rising(model_held, "model")
    transitions = contained(channel_held, channel_trips) | contained(model_held, model_trips)
    if not transitions:
        raise ModelError("neither row contains a transition")
    channel_sorted, model_sorted = sorted(channel_trips), sorted(model_trips)
    errors = {j: (position(model_held, model_sorted[j - 1])
                  - position(channel_held, channel_sorted[j - 1])) * step_mv
              for j in sorted(transitions)}
    return errors, max(abs(error) for error in errors.values())


def width_agreement(model_widths, channel_widths, model_step_mv, channel_step_mv):
    """Largest difference of the row's bin widths between model and transistors, in mV, each
    side's widths in its own fine steps."""
    if not channel_widths:
        raise ModelError("the transistor row holds no whole bin")
    if set(model_widths) != set(channel_widths):
        raise ModelError(f"the model row holds bins {sorted(model_widths)}, the transistor row "
                         f"{sorted(channel_widths)}")
    return max(abs(model_widths[j] * model_step_mv - channel_widths[j] * channel_step_mv)
               for j in channel_widths)


def agreement_figures(folder, header, netlist, row, trip_log, channel_codes, channel_held,
                      vrefh, vrefl):
    """The noiseless model on the channel's row, with the parameter bench's figures made on the
    same netlist at the same corner, against the transistor row.

    model_agreement compares the bin widths, model_row_error the transition positions."""
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    say("running the parameter bench on the channel's netlist")
    values = extract(folder, header, netlist, vrefh, vrefl)
    parameter_file = folder / "model_params.txt"
    write_parameters(parameter_file, values, ["the channel's header and netlist, no mismatch"])
    say(f"running the noiseless model on row {row}")
    output = run_model(build_model(folder), parameter_file, 1, row=row, noiseless=True)
    (codes,), _, _ = read_model_output(output, [row])
    model_held = read_held(output, row)
    say("model row codes " + " ".join(str(code) for code in codes))

    channel_trips = [v / 1000.0 for v in read_trip_points(trip_log)]
    model_trips = [values[f"trip{k}"] for k in range(1, TRANSITIONS + 1)]
    channel_step = 1000.0 * (channel_held[-1] - channel_held[0]) / (len(channel_held) - 1)
    model_step = 1000.0 * (model_held[-1] - model_held[0]) / (len(model_held) - 1)
    figures = {"model_fine_step_mv": round(model_step, 4)}
    for k in range(1, TRANSITIONS + 1):
        figures[f"model_trip{k}_shift_mv"] = round(1000.0 * (model_trips[k - 1]
                                                             - channel_trips[k - 1]), 4)
    model_widths = estimate.row_widths(codes)
    channel_widths = estimate.row_widths(channel_codes)
    figures.update({f"model_width{j}_counts": counts for j, counts in model_widths.items()})
    try:
        figures["model_agreement_mv"] = round(width_agreement(model_widths, channel_widths,
                                                              model_step, channel_step), 4)
    except ModelError as error:
        say(f"no agreement figure: {error}")
        figures["model_agreement_mv"] = FAILED_FIGURE
    try:
        errors, worst = row_error(channel_held, channel_trips, model_held, model_trips,
                                  channel_step)
        figures.update({f"t{j}_row_error_mv": round(e, 4) for j, e in errors.items()})
        figures["model_row_error_mv"] = round(worst, 4)
    except ModelError as error:
        say(f"no row error figure: {error}")
        figures["model_row_error_mv"] = FAILED_FIGURE
    return figures


def read_trip_points(trip_log):
    """The 15 trip points of the trip bench, in mV."""
    printed = measure.read_figures(trip_log, [f"t{k}_mv" for k in range(1, TRANSITIONS + 1)])
    return [printed[f"t{k}_mv"] for k in range(1, TRANSITIONS + 1)]

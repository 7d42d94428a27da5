"""Whole channel with bh_seq in d_cosim."""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from bolsterhold import estimate, measure, model
from bolsterhold.ngspice import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130A/libs.tech/combined"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEAVES = ("bh_bootsw", "bh_hold", "bh_ladder", "bh_bias", "bh_cmp", "bh_enc")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CAPACITOR = {"tt": ("typical", "typical"), "ss": ("high", "high"),
                      "ff": ("low", "low"), "sf": ("typical", "typical"),
                      "fs": ("typical", "typical")}
PARAMETER_FILE = {"typical": "nom", "high": "high", "low": "low"}
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-40.0, 125.0)
VREFH = 1.06
VREFL = 0.74

PERIOD_NS = 100
RAMP_SAMPLES = 63
ROW_STEPS = estimate.ROW_LENGTH
CYCLES = RAMP_SAMPLES + 1 + ROW_STEPS
RAMP_START = 0.72
RAMP_END = 1.08
ROW_INPUT = 0.74
INPUT_MOVE_NS = 50
HOLD_READ_NS = 49
CODE_VALID_NS = 80
CODE_READ_NS = 94
PROGRESS_CHUNKS = 16

SAVED = ("b0", "b1", "b2", "b3", "xchan.vhold")
FAILED_FIGURE = 99.0


class ChannelError(RuntimeError):
    """A channel run that could not be set up or read."""


def say(text):
    print(f"channel: {text}", flush=True)


# ---- stimulus ------------------------------------------------------------------------------

def input_levels():
    """VIN of each cycle: the ramp one level a sample, then the row's input."""
    step = (RAMP_END - RAMP_START) / (RAMP_SAMPLES - 1)
    ramp = [RAMP_START + k * step for k in range(RAMP_SAMPLES)]
    return ramp + [ROW_INPUT] * (CYCLES - RAMP_SAMPLES)


def input_pwl(levels, edge_ns=1.0):
    """PWL of VIN that moves to each level after the previous sample's switch has opened."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        move = k * PERIOD_NS - INPUT_MOVE_NS
        points.append((move, levels[k - 1]))
        points.append((move + edge_ns, levels[k]))
    return " ".join(f"{t:g}n {v:.6f}" for t, v in points)


def channel_deck(includes, vvp, row):
    """The 128-cycle deck; includes are the header and netlist files, in order, and vvp is the
    compiled sequencer relative to the run folder."""
    if vvp.is_absolute() or str(vvp) != str(vvp).lower():
        raise ChannelError(f"the d_cosim file {vvp} must be relative to the run folder and in "
                           "lower case, because ngspice lower-cases it")
    row_start_ns = (RAMP_SAMPLES - 1) * PERIOD_NS + 20
    stop_ns = CYCLES * PERIOD_NS
    chunk_ns = stop_ns // PROGRESS_CHUNKS
    row_bits = [(row >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = ["bolsterhold channel, 128 cycles with bh_seq in d_cosim"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {ROOT / 'ip' / 'bh_channel.sp'}", ""]

    lines += ["* supply and references",
              "Vdd vdd 0 {vdd}",
              "Vrefh refh_src 0 {vrefh}",
              "Rrefh refh_src refh 50",
              "Vrefl refl_src 0 {vrefl}",
              "Rrefl refl_src refl 50",
              ""]

    lines += ["* clocks through 50 Ohm, CK_TRK high 0-40 ns, CK_CMP high 50-95 ns",
              "Vtrk trk_src 0 pulse({vdd} 0 40n 200p 200p 59.8n 100n)",
              "Rtrk trk_src ck_trk 50",
              "Vcmp cmp_src 0 pulse(0 {vdd} 50n 200p 200p 44.8n 100n)",
              "Rcmp cmp_src ck_cmp 50",
              ""]

    lines += ["* input ramp, then the row's input, through 1 kOhm",
              f"Vin vin_src 0 pwl({input_pwl(input_levels())})",
              "Rin vin_src vin 1k",
              ""]

    lines += ["* channel",
              "Xchan vin refh refl ck_trk ck_cmp trk_en c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 b0 b1 b2 b3",
              "+ ck_seq vdd 0 bh_channel",
              ""]

    lines += ["* sequencer loads",
              "Cseqclk ck_seq 0 100f",
              "* load estimate: clock pins of the sequencer's 38 flops and about 150 um of wire"]
    lines += [f"Ccode{bit} b{bit} 0 20f" for bit in range(4)]
    lines += ["* load estimate: a flop, the error decoder and about 100 um of wire on each code bit",
              ""]

    lines += ["* sequencer controls: reset until 60 ns, then the row started after the ramp",
              "Vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})",
              f"Vmode mode_src 0 pwl(0 0 {row_start_ns}n 0 {row_start_ns + 1}n {{vdd}})",
              f"Vstart start_src 0 pwl(0 0 {row_start_ns}n 0 {row_start_ns + 1}n {{vdd}})",
              "Vrow1 row_one 0 {vdd}",
              ""]
    row_nodes = ["row_one" if bit else "0" for bit in row_bits]

    lines += ["* bridges into the sequencer",
              "* in_low equals in_high so that no input is ever unknown: Verilog takes 0 to x and",
              "* x to 1 as two rising edges and would clock bh_seq twice.",
              "abridge_in [ck_seq rst_src 0 mode_src start_src " + " ".join(row_nodes)
              + " b3 b2 b1 b0]",
              "+ [d_clk d_rst d_mode1 d_mode0 d_start d_row3 d_row2 d_row1 d_row0"
              " d_code3 d_code2 d_code1 d_code0] bridge_in",
              ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}"
              " rise_delay=50p fall_delay=50p",
              ""]

    lines += ["* sequencer, highest bit first",
              "aseq [d_clk d_rst d_mode1 d_mode0 d_start d_row3 d_row2 d_row1 d_row0"
              " d_code3 d_code2 d_code1 d_code0]",
              "+ [d_trk d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ovr d_busy d_done d_fail",
              "+ d_err10 d_err9 d_err8 d_err7 d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0]"
              " sequencer",
              f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p',
              ""]

    lines += ["* bridges out of the sequencer, into the channel's kit buffers",
              "abridge_out [d_trk d_c0 d_c1 d_c2 d_c3 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5]",
              "+ [trk_en c0 c1 c2 c3 f0 f1 f2 f3 f4 f5] bridge_out",
              ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
              " t_rise=200p t_fall=200p",
              ""]

    lines += ["* KLU took the 128 cycles about a quarter faster than the default solver. At the",
              "* default reltol of 1e-3 the held values at ss_hot lay 0.26 mV below a run at 1e-4;",
              "* 3e-4 comes within 13 uV of it for a tenth more time.",
              ".option klu reltol=3e-4",
              "",
              ".control",
              "set num_threads=1",
              "* Keep trtol at its default of 7: ngspice lowers it to 1 for the XSPICE devices, which",
              "* takes half again as many steps without bringing VHOLD closer to a run at reltol 1e-4.",
              "set xtrtol=7",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(f"v({node})" for node in SAVED)]
    lines += [f"stop when time = {chunk_ns * k}n" for k in range(1, PROGRESS_CHUNKS)]
    lines += ["* Let the step grow to 5 ns between edges. 10 ns moved two code reads.",
              f"tran 1n {stop_ns}n 0 5n",
              "let chunk = 1",
              f"repeat {PROGRESS_CHUNKS - 1}",
              f'  echo "channel: simulated $&chunk of {PROGRESS_CHUNKS} parts"',
              "  let chunk = chunk + 1",
              "  resume",
              "end",
              "wrdata channel.txt " + " ".join(f"v({node})" for node in SAVED),
              'echo "channel: transient done"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(trip_text, includes):
    """The trip bench's body after its title, behind the given header and netlist."""
    lines = trip_text.splitlines()
    if not lines or not lines[0].strip():
        raise ChannelError("the trip bench has no title line")
    deck = [lines[0]] + [f".include {path}" for path in includes] + lines[1:]
    return "\n".join(deck) + "\n"


def plain_header(process, vdd, temp):
    """Models, temperature and parameters of one process corner, as signoff writes them."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = pdk / KIT
    resistor, capacitor = RESISTOR_CAPACITOR[process]
    lines = [f"* run at {process}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{PARAMETER_FILE[resistor]}.spice",
             f".include {kit}/continuous/parameters_cap_{PARAMETER_FILE[capacitor]}.spice"]
    lines += [f".include {kit}/continuous/models_{group}.spice"
              for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{resistor}__cap_{capacitor}.spice",
              f".include {kit}/rescap/res_{resistor}__cap_{capacitor}__lin.spice",
              f".temp {temp}",
              f".param vdd={vdd}",
              f".param vrefh={VREFH}",
              f".param vrefl={VREFL}",
              f".include {pdk / CELLS}"]
    return "\n".join(lines) + "\n"


def plain_netlist():
    return "".join(f".include {ROOT / 'ip' / (leaf + '.sp')}\n" for leaf in LEAVES)


# ---- reading the run -----------------------------------------------------------------------

def read_waveforms(text, names):
    """Columns of a wrdata table (one scale, vector names on the first line) by node name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise measure.MeasureError("the waveform table is empty")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        key = f"v({name})".lower()
        if key not in header:
            raise measure.MeasureError(f"node {name} is missing from the waveform table")
        columns[name] = header.index(key)
    times, values = [], {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise measure.MeasureError(f"line {number} of the waveform table has "
                                       f"{len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasureError(f"line {number} of the waveform table is not numeric")
        times.append(row[0])
        for name in names:
            values[name].append(row[columns[name]])
    if len(times) < 2:
        raise measure.MeasureError("the waveform table holds fewer than two points")
    return times, values


def value_at(times, values, t):
    """Linear interpolation at t, which must lie inside the run."""
    if not times[0] <= t <= times[-1]:
        raise measure.MeasureError(f"time {t:.4g} s lies outside the run "
                                   f"({times[0]:.4g}-{times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (t - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def bit_level(voltage, vdd):
    """Logic level of a code bit, which must sit within 20 percent of a rail."""
    if voltage <= 0.2 * vdd:
        return 0
    if voltage >= 0.8 * vdd:
        return 1
    raise measure.MeasureError(f"code bit at {voltage:.3f} V is between the rails")


def read_codes(times, values, vdd, read_ns):
    """CODE of every cycle from B0..B3, read read_ns into the cycle."""
    codes = []
    for cycle in range(CYCLES):
        t = (cycle * PERIOD_NS + read_ns) * 1e-9
        code = 0
        for bit in range(4):
            try:
                level = bit_level(value_at(times, values[f"b{bit}"], t), vdd)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"cycle {cycle}, B{bit}: {error}")
            code |= level << bit
        codes.append(code)
    return codes


def fine_step_mv(times, vhold):
    """Fine step from the row's held VHOLD at F = 0 and F = 63, just before CK_CMP rises."""
    first = RAMP_SAMPLES + 1
    last = first + ROW_STEPS - 1
    low = value_at(times, vhold, (first * PERIOD_NS + HOLD_READ_NS) * 1e-9)
    high = value_at(times, vhold, (last * PERIOD_NS + HOLD_READ_NS) * 1e-9)
    return 1000.0 * (high - low) / (ROW_STEPS - 1)


def row_held(times, vhold):
    """VHOLD at each step of the row, just before CK_CMP rises."""
    first = RAMP_SAMPLES + 1
    return [value_at(times, vhold, ((first + w) * PERIOD_NS + HOLD_READ_NS) * 1e-9)
            for w in range(ROW_STEPS)]


def code_figures(codes, early_codes, step_mv):
    """Figures of the ramp and the row, and the row's widths in counts."""
    codes = measure.check_codes(codes)
    if len(codes) != CYCLES or len(early_codes) != CYCLES:
        raise measure.MeasureError(f"the run holds {len(codes)} cycles, expected {CYCLES}")
    ramp = codes[:RAMP_SAMPLES]
    row = codes[RAMP_SAMPLES + 1:]
    figures = {"cycles": len(codes),
               "missing_codes": len(measure.missing_codes(ramp)),
               "nonmonotonic_steps": measure.nonmonotonic_steps(ramp),
               "late_codes": sum(1 for a, b in zip(codes, early_codes) if a != b),
               "fine_step_mv": round(step_mv, 4)}

    # Place the transitions of the row
    positions = estimate.transition_counts(row)
    if 1 not in positions:
        figures["t1_position"] = -1
    for j, position in positions.items():
        figures[f"t{j}_position"] = position

    # Size the whole bins
    widths = estimate.row_widths(row)
    for j, counts in widths.items():
        figures[f"width{j}_counts"] = counts
        figures[f"width{j}_mv"] = round(counts * step_mv, 3)
    return figures, widths


def width_figures(widths, step_mv, trips_mv):
    """Each bin's error against the DC trip points and the worst of them, in LSB."""
    figures = {}
    for j, error in measure.width_errors(widths, step_mv, trips_mv).items():
        figures[f"dc_width{j}_mv"] = round(trips_mv[j + 1] - trips_mv[j], 3)
        figures[f"width{j}_error_lsb"] = round(error, 4)
    figures["width_error_lsb"] = round(measure.worst_width_error(widths, step_mv, trips_mv), 4)
    return figures


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


def read_trips(text, bins):
    """Trip points in mV that the row's whole bins need, from the trip bench's log."""
    needed = sorted({j for j in bins} | {j + 1 for j in bins})
    figures = measure.read_figures(text, [f"t{j}_mv" for j in needed])
    return {j: figures[f"t{j}_mv"] for j in needed}


# ngspice lower-cases the whole netlist, d_cosim's file path included, so the compiled sequencer
# is named relative to the run folder, in which ngspice runs, and in lower case.
COSIM_FILE = Path("cosim") / "bh_seq_cosim.vvp"


def build_cosim(folder):
    """Compile bh_seq for d_cosim into folder and return its path relative to folder."""
    result = subprocess.run(["sh", str(ROOT / "scripts" / "build_cosim.sh"),
                             str(folder / COSIM_FILE.parent)],
                            cwd=ROOT, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(line, flush=True)
    if result.returncode != 0:
        raise ChannelError("the d_cosim build failed")
    if not (folder / COSIM_FILE).exists():
        raise ChannelError(f"the d_cosim build wrote no {folder / COSIM_FILE}")
    return COSIM_FILE


# ---- the command ---------------------------------------------------------------------------

def run(folder, includes, vdd, row):
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_cosim(folder)

    # Simulate the 128 cycles
    say(f"simulating {CYCLES} cycles of {PERIOD_NS} ns, ramp then row at coarse level {row}")
    run_ngspice(channel_deck(includes, vvp, row), folder, "channel", ("channel:",))
    say(f"transient took {time.monotonic() - started:.0f} s")
    table = folder / "channel.txt"
    if not table.exists():
        raise ChannelError(f"the channel run wrote no waveform table ({table})")
    times, values = read_waveforms(table.read_text(), SAVED)
    if times[-1] < CYCLES * PERIOD_NS * 1e-9 * 0.999:
        raise ChannelError(f"the channel run stopped at {times[-1]:.4g} s")

    # Read the codes
    codes = read_codes(times, values, vdd, CODE_READ_NS)
    early = read_codes(times, values, vdd, CODE_VALID_NS)
    say("ramp codes " + " ".join(str(code) for code in codes[:RAMP_SAMPLES]))
    say(f"track code {codes[RAMP_SAMPLES]}")
    say("row codes " + " ".join(str(code) for code in codes[RAMP_SAMPLES + 1:]))
    step = fine_step_mv(times, values["xchan.vhold"])
    figures, widths = code_figures(codes, early, step)
    show(figures)
    if figures.get("t1_position") == -1:
        say(f"row {row} does not contain T1")

    # Compare with the trip bench
    if not widths:
        say("the row holds no whole bin, so no width can be compared")
        show({"width_error_lsb": FAILED_FIGURE})
        return
    trip_path = ROOT / "bench" / "trip.sp"
    if not trip_path.exists():
        raise ChannelError(f"the trip bench {trip_path} is missing")
    say("running the trip bench on the same netlist")
    trip_log = run_ngspice(trip_deck(trip_path.read_text(), includes), folder, "trip",
                           ("trip:",))
    show(width_figures(widths, step, read_trips(trip_log, widths)))

    # Compare with the noiseless model on the same row
    held = row_held(times, values["xchan.vhold"])
    show(model.agreement_figures(folder, includes[0], includes[1], row, trip_log,
                                 codes[RAMP_SAMPLES + 1:], held, VREFH, VREFL))
    say(f"done in {time.monotonic() - started:.0f} s")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ChannelError(f"{what} {text!r} is not a number")
    if not math.isfinite(value):
        raise ChannelError(f"{what} {text!r} is not a number")
    return value


def plain_setup(arguments):
    """Check a corner asked for by hand, warn outside the specification's ranges."""
    if arguments.corner not in PROCESSES:
        raise ChannelError(f"unknown process corner {arguments.corner!r} "
                           f"(use one of {', '.join(PROCESSES)})")
    vdd = number(arguments.vdd, "VDD")
    temp = number(arguments.temp, "TEMP")
    row = number(arguments.row, "ROW")
    if row != int(row) or not 0 <= row <= 15:
        raise ChannelError(f"ROW {arguments.row!r} is not a coarse level 0-15")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        say(f"warning: VDD {vdd} V is outside {VDD_RANGE[0]}-{VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        say(f"warning: temperature {temp} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return vdd, temp, int(row)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bolsterhold channel with bh_seq in d_cosim")
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's command bench, from its environment")
    parser.add_argument("--corner", default="tt", help="process corner: tt ss ff sf fs")
    parser.add_argument("--vdd", default="1.8", help="supply in V")
    parser.add_argument("--temp", default="27", help="temperature in C")
    parser.add_argument("--row", default="0", help="coarse level of the wobble row")
    parser.add_argument("--out", default=None, help="run folder")
    arguments = parser.parse_args(argv)

    try:
        if arguments.signoff:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise ChannelError("signoff did not set " + ", ".join(missing))
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
            includes = [Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                        Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
            say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V, "
                f"{os.environ.get('SIGNOFF_TEMP', '?')} C, VREFH "
                f"{os.environ.get('SIGNOFF_VREFH', '?')} V, VREFL "
                f"{os.environ.get('SIGNOFF_VREFL', '?')} V")
            row = 0
        else:
            vdd, temp, row = plain_setup(arguments)
            folder = Path(arguments.out or ROOT / "build" / "channel"
                          / f"{arguments.corner}_{vdd:g}V_{temp:g}C_row{row}").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(plain_header(arguments.corner, vdd, temp))
            netlist = folder / "netlist.spice"
            netlist.write_text(plain_netlist())
            includes = [header, netlist]
            say(f"process {arguments.corner}, VDD {vdd} V, {temp} C, run folder {folder}")
        run(folder, includes, vdd, row)
    except (ChannelError, SimulationError, measure.MeasureError, estimate.RowError,
            model.ModelError) as error:
        print(f"channel: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

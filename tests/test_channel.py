"""Tests of the channel command's stimulus and measurements."""

from pathlib import Path

import pytest

from bolsterhold import channel
from bolsterhold.ngspice import SimulationError, run_ngspice
from bolsterhold.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def square_run(codes, vhold=None):
    """Waveforms of B0..B3 holding each cycle's code from 1 ns to 99 ns."""
    times, values = [], {name: [] for name in channel.SAVED}
    for cycle, code in enumerate(codes):
        for offset in (1, 20, 49, 80, 94, 99):
            t = (cycle * 100 + offset) * 1e-9
            times.append(t)
            for bit in range(4):
                values[f"b{bit}"].append(VDD if (code >> bit) & 1 else 0.0)
            values["xchan.vhold"].append(vhold(t) if vhold else 0.74)
    return times, values


def known_codes():
    ramp = [min(15, k // 4) for k in range(channel.RAMP_SAMPLES)]
    row = [0] * 20 + [1] * 16 + [2] * 17 + [3] * 11
    return ramp + [0] + row


# ---- stimulus ------------------------------------------------------------------------------

def test_the_run_is_128_cycles_of_ramp_track_and_row():
    levels = channel.input_levels()
    assert channel.CYCLES == 128
    assert len(levels) == 128
    assert levels[0] == pytest.approx(0.72)
    assert levels[62] == pytest.approx(1.08)
    assert levels[1] - levels[0] == pytest.approx(0.36 / 62)
    assert levels[63:] == [0.74] * 65


def test_the_input_moves_after_the_previous_switch_opens():
    pwl = channel.input_pwl([0.72, 0.73, 0.73, 0.74])
    assert pwl == "0n 0.720000 50n 0.720000 51n 0.730000 250n 0.730000 251n 0.740000"


def test_the_deck_includes_the_netlists_and_selects_the_row():
    deck = channel.channel_deck([Path("/h/header.spice"), Path("/h/cells.spice")],
                                channel.COSIM_FILE, 5)
    lines = deck.splitlines()
    assert lines[0].startswith("bolsterhold channel")
    assert lines[1:4] == [".include /h/header.spice", ".include /h/cells.spice",
                          f".include {channel.ROOT / 'ip' / 'bh_channel.sp'}"]
    assert 'simulation="ivlng" sim_args=["cosim/bh_seq_cosim.vvp"]' in deck
    # row 5 is 0101, highest bit first
    assert "mode_src start_src 0 row_one 0 row_one b3 b2 b1 b0]" in deck
    assert "tran 1n 12800n" in deck
    assert "save v(b0) v(b1) v(b2) v(b3) v(xchan.vhold)" in deck
    assert " m=" not in deck


def test_the_trip_body_follows_the_same_header_and_netlist():
    deck = channel.trip_deck("trip title\nV1 a 0 1\n.end\n", [Path("/h/a"), Path("/h/b")])
    assert deck.splitlines() == ["trip title", ".include /h/a", ".include /h/b", "V1 a 0 1", ".end"]
    with pytest.raises(channel.ChannelError):
        channel.trip_deck("", [Path("/h/a")])


# ---- reading the run -----------------------------------------------------------------------

def test_waveforms_are_read_by_node_name():
    text = ("time v(xchan.vhold) v(b0) v(b1) v(b2) v(b3)\n"
            "0 0.74 0 0 0 1.8\n"
            "1e-9 0.75 1.8 0 0 1.8\n")
    times, values = channel.read_waveforms(text, channel.SAVED)
    assert times == [0.0, 1e-9]
    assert values["b0"] == [0.0, 1.8]
    assert values["b3"] == [1.8, 1.8]
    assert values["xchan.vhold"] == [0.74, 0.75]


@pytest.mark.parametrize("text", [
    "",
    "time v(b0) v(b1) v(b2) v(b3)\n0 0 0 0 0\n1e-9 0 0 0 0\n",
    "time v(xchan.vhold) v(b0) v(b1) v(b2) v(b3)\n0 0.74 0 0 0 0\n1e-9 0.74 0 x 0 0\n",
    "time v(xchan.vhold) v(b0) v(b1) v(b2) v(b3)\n0 0.74 0 0 0 0\n1e-9 0.74 0 0\n",
])
def test_a_garbled_waveform_table_fails(text):
    with pytest.raises(MeasureError):
        channel.read_waveforms(text, channel.SAVED)


def test_interpolation_and_its_range():
    assert channel.value_at([0.0, 2.0, 4.0], [1.0, 3.0, 7.0], 3.0) == pytest.approx(5.0)
    assert channel.value_at([0.0, 2.0, 4.0], [1.0, 3.0, 7.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        channel.value_at([0.0, 2.0], [1.0, 3.0], 2.5)


def test_a_bit_between_the_rails_fails():
    assert channel.bit_level(0.1, VDD) == 0
    assert channel.bit_level(1.7, VDD) == 1
    with pytest.raises(MeasureError):
        channel.bit_level(0.9, VDD)


def test_codes_are_read_bit_by_bit():
    codes = [(7 * k) % 16 for k in range(channel.CYCLES)]
    times, values = square_run(codes)
    assert channel.read_codes(times, values, VDD, channel.CODE_READ_NS) == codes
    # a swap of B0 and B3 is seen
    values["b0"], values["b3"] = values["b3"], values["b0"]
    assert channel.read_codes(times, values, VDD, channel.CODE_READ_NS) != codes


def test_a_code_bit_stuck_between_the_rails_fails():
    times, values = square_run([3] * channel.CYCLES)
    values["b2"] = [0.9] * len(times)
    with pytest.raises(MeasureError, match="B2"):
        channel.read_codes(times, values, VDD, channel.CODE_READ_NS)


def test_fine_step_from_the_held_row():
    first = channel.RAMP_SAMPLES + 1

    def rising(t):
        cycle = int(t * 1e9 // 100)
        return 0.74 + max(0, cycle - first) * 1.2e-3

    times, values = square_run([0] * channel.CYCLES, rising)
    assert channel.fine_step_mv(times, values["xchan.vhold"]) == pytest.approx(1.2)

    def falling(t):
        return 1.48 - rising(t)

    times, values = square_run([0] * channel.CYCLES, falling)
    assert channel.fine_step_mv(times, values["xchan.vhold"]) == pytest.approx(-1.2)


# ---- figures -------------------------------------------------------------------------------

def test_figures_of_a_known_run():
    codes = known_codes()
    figures, widths = channel.code_figures(codes, codes, 1.25)
    assert figures["cycles"] == 128
    assert figures["missing_codes"] == 0
    assert figures["nonmonotonic_steps"] == 0
    assert figures["late_codes"] == 0
    assert figures["t1_position"] == 20
    assert figures["t2_position"] == 36
    assert figures["t3_position"] == 53
    assert widths == {1: 16, 2: 17}
    assert figures["width1_mv"] == pytest.approx(20.0)
    assert figures["width2_mv"] == pytest.approx(21.25)


def test_a_missing_code_a_step_back_and_a_late_code_are_counted():
    codes = known_codes()
    codes[60:63] = [14, 13, 14]
    early = list(codes)
    early[100] = 5
    figures, _ = channel.code_figures(codes, early, 1.25)
    assert figures["missing_codes"] == 1
    assert figures["nonmonotonic_steps"] == 1
    assert figures["late_codes"] == 1


def test_a_row_above_t1_says_so():
    codes = known_codes()
    codes[channel.RAMP_SAMPLES + 1:] = [1] * 30 + [2] * 34
    figures, widths = channel.code_figures(codes, codes, 1.25)
    assert figures["t1_position"] == -1
    assert figures["t2_position"] == 30
    assert widths == {}


def test_a_code_outside_0_to_15_fails():
    codes = known_codes()
    codes[70] = 16
    with pytest.raises(MeasureError):
        channel.code_figures(codes, codes, 1.25)
    with pytest.raises(MeasureError):
        channel.code_figures(codes[:100], codes[:100], 1.25)


def test_the_worst_width_error_in_either_order():
    trips = {1: 760.0, 2: 780.0, 3: 801.0}
    wide_first = channel.width_figures({1: 20, 2: 17}, 1.25, trips)
    wide_last = channel.width_figures({1: 16, 2: 21}, 1.25, trips)
    assert wide_first["width1_error_lsb"] == pytest.approx(0.25)
    assert wide_first["dc_width2_mv"] == pytest.approx(21.0)
    assert wide_first["width_error_lsb"] == pytest.approx(0.25)
    assert wide_last["width_error_lsb"] == pytest.approx((21 * 1.25 - 21.0) / 20.0)
    # a factor of two in the step and a negative step are caught
    assert channel.width_figures({1: 16}, 2.5, trips)["width_error_lsb"] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        channel.width_figures({1: 16}, -1.25, trips)


def test_trip_points_are_read_for_the_row_bins():
    text = (CASES / "trip_partial.log").read_text()
    with pytest.raises(MeasureError, match="t2_mv"):
        channel.read_trips(text, {1: 16})
    assert channel.read_trips("t1_mv = 758.1\nt2_mv = 777.9\n", {1: 16}) == {1: 758.1, 2: 777.9}
    with pytest.raises(MeasureError):
        channel.read_trips("t1_mv = 758.1\nt2_mv = nan\n", {1: 16})


# ---- the command ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, vdd, temp, row", [
    ("xx", "1.8", "27", "0"),
    ("tt", "high", "27", "0"),
    ("tt", "1.8", "27C", "0"),
    ("tt", "1.8", "nan", "0"),
    ("tt", "1.8", "27", "16"),
])
def test_a_bad_corner_is_refused_before_anything_runs(corner, vdd, temp, row, tmp_path, capsys):
    status = channel.main(["--corner", corner, "--vdd", vdd, "--temp", temp, "--row", row,
                           "--out", str(tmp_path / "run")])
    assert status == 1
    assert "channel: failed" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_a_supply_or_temperature_outside_the_range_warns(capsys):
    class Arguments:
        corner, vdd, temp, row = "ss", "2.1", "150", "3"

    assert channel.plain_setup(Arguments) == (2.1, 150.0, 3)
    out = capsys.readouterr().out
    assert "warning: VDD 2.1 V" in out
    assert "warning: temperature 150.0 C" in out


def test_the_plain_header_follows_the_process():
    header = channel.plain_header("ss", 1.62, -40)
    assert "parameters_fet_ss.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -40" in header
    assert ".param vdd=1.62" in header
    assert "sky130_fd_sc_hd.spice" in header


def test_a_made_up_trip_bench_runs_and_a_broken_one_fails(tmp_path):
    includes = [CASES / "trip_header.spice"]
    deck = channel.trip_deck((CASES / "trip_made_up.sp").read_text(), includes)
    log = run_ngspice(deck, tmp_path, "trip", ("trip:",))
    trips = channel.read_trips(log, {1: 16, 2: 17})
    assert trips == {1: 760.0, 2: 780.0, 3: 801.0}
    figures = channel.width_figures({1: 16, 2: 17}, 1.25, trips)
    assert figures["width_error_lsb"] == pytest.approx((17 * 1.25 - 21.0) / 20.0)

    deck = channel.trip_deck((CASES / "trip_broken.sp").read_text(), includes)
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path, "broken", ("trip:",))


# ---- d_cosim path --------------------------------------------------------------------------

def test_the_deck_refuses_a_sequencer_path_that_ngspice_would_lower_case():
    includes = [Path("/h/header.spice")]
    for vvp in (Path("/Run_TT/cosim/bh_seq_cosim.vvp"), Path("/h/seq.vvp"),
                Path("Cosim/bh_seq_cosim.vvp")):
        with pytest.raises(channel.ChannelError):
            channel.channel_deck(includes, vvp, 0)


def test_the_deck_for_a_mixed_case_folder_names_its_sequencer_in_lower_case(tmp_path):
    folder = tmp_path / "Run_TT_1.8V_27C_row0"
    folder.mkdir()
    vvp = channel.build_cosim(folder)
    deck = channel.channel_deck([folder / "Header.spice"], vvp, 0)
    named = deck.split('sim_args=["')[1].split('"]')[0]
    assert named == named.lower()
    assert not Path(named).is_absolute()
    assert (folder / named).is_file()


def sequencer_deck(path):
    return (CASES / "sequencer_alone.sp").read_text().replace("SEQUENCER_FILE", path)


def test_the_sequencer_runs_in_a_mixed_case_folder(tmp_path):
    folder = tmp_path / "Run_SS_1.62V_125C_row15"
    folder.mkdir()
    vvp = channel.build_cosim(folder)
    log = run_ngspice(sequencer_deck(str(vvp)), folder, "sequencer", ("sequencer:",))
    assert "sequencer: trk_high = 1.8" in log


def test_an_absolute_mixed_case_sequencer_path_fails_the_run(tmp_path):
    folder = tmp_path / "Run_TT"
    folder.mkdir()
    vvp = channel.build_cosim(folder)
    with pytest.raises(SimulationError):
        run_ngspice(sequencer_deck(str(folder / vvp)), folder, "sequencer",
                            ("sequencer:",), seconds=30)


def test_a_run_that_hangs_is_killed_and_fails(tmp_path):
    deck = (CASES / "trip_made_up.sp").read_text().splitlines()
    hung = "\n".join([deck[0], ".control", "shell sleep 30", ".endc", ".end"]) + "\n"
    with pytest.raises(SimulationError, match="timed out"):
        run_ngspice(hung, tmp_path, "hung", ("hung:",), seconds=2)

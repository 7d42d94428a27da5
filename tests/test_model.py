"""Tests of the model's parameter bench readers, its runs and its figures."""

import math
from pathlib import Path

import pytest

from bolsterhold import cal_model, estimate, model
from bolsterhold.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
PARAMETERS = CASES / "model_params_tt.txt"


def sweep_text(inputs, outputs):
    """A wrdata table of VHOLD and d1..d15, with the time column first."""
    lines = ["time v(vhold) " + " ".join(f"d{k}" for k in range(1, 16))]
    for i, vin in enumerate(inputs):
        lines.append(f"{i * 1e-7:.6e} {vin:.9e} "
                     + " ".join(f"{outputs[k][i]:.9e}" for k in range(1, 16)))
    return "\n".join(lines) + "\n"


def ramp(points=73):
    up = [0.72 + 0.36 * i / (points - 1) for i in range(points)]
    return up + up[-2::-1]


def linear_outputs(inputs, trips, gain=8.0, lag=0.0):
    """Preamplifier outputs with a trip and a gain each, limited to 1 V as the preamplifier's
    are; lag shifts the output by a fixed input amount in the direction of travel, as a slow
    preamplifier does on a ramp."""
    top = inputs.index(max(inputs))
    outputs = {}
    for k in range(1, 16):
        outputs[k] = [max(-1.0, min(1.0, gain * (vin - (lag if i <= top else -lag) - trips[k])))
                      for i, vin in enumerate(inputs)]
    return outputs


# ---- the comparator front end ---------------------------------------------------------------

def test_the_front_end_keeps_the_preamplifier_and_latch_and_drops_the_sr_latch():
    text = (model.ROOT / "ip" / "bh_cmp.sp").read_text()
    front = model.comparator_front(text)
    assert ".subckt bh_cmp_front INP INN CLK NB VDD VSS" in front
    for kept in ("XMFP", "XM1", "XM2", "XRLM", "XLP", "XLN", "XM3", "XM6", "XM0"):
        assert any(line.startswith(kept + " ") for line in front.splitlines()), kept
    for dropped in ("XM11", "XM18", "XM19", "XM22"):
        assert not any(line.startswith(dropped + " ") for line in front.splitlines()), dropped


def test_a_netlist_without_bh_cmp_fails():
    with pytest.raises(ModelError, match="no bh_cmp"):
        model.comparator_front(".subckt bh_other A B\nR1 A B 1k\n.ends\n")


def test_the_deck_takes_its_includes_after_the_title():
    deck = model.params_deck("title line\nR1 a 0 1k\n.end\n", [Path("/h/a.spice"), Path("/h/b")])
    assert deck.splitlines()[:3] == ["title line", ".include /h/a.spice", ".include /h/b"]
    with pytest.raises(ModelError, match="title"):
        model.params_deck(".include x\n", [])


# ---- latch thresholds -------------------------------------------------------------------------

def threshold_log(values):
    lines = []
    for (k, device), value in values.items():
        kind = "pfet" if device in ("lp", "ln", "m3", "m4") else "nfet"
        lines.append(f"@m.xcmp{k}.x{device}.msky130_fd_pr__{kind}_01v8_lvt[vth] = {value:.6e}")
    return "\n".join(lines) + "\n"


def all_thresholds(value=0.6):
    return {(k, d): value for k in range(1, 16) for pair in model.LATCH_PAIRS for d in pair}


def test_a_weaker_xln_needs_op_above_om():
    values = all_thresholds()
    values[(3, "ln")] = 0.610
    values[(5, "lp")] = 0.610
    offsets = model.latch_offsets(model.read_thresholds(threshold_log(values)))
    assert offsets[3] == pytest.approx(0.010)
    assert offsets[5] == pytest.approx(-0.010)
    assert offsets[1] == pytest.approx(0.0)


def test_the_pairs_add_with_their_signs():
    values = all_thresholds()
    values[(2, "m4")] = 0.605
    values[(2, "m6")] = 0.598
    offsets = model.latch_offsets(model.read_thresholds(threshold_log(values)))
    # a weaker XM4 and a stronger XM6 both favour OUTN
    assert offsets[2] == pytest.approx(0.005 + 0.002)


def test_a_missing_threshold_fails():
    values = all_thresholds()
    del values[(15, "m5")]
    with pytest.raises(ModelError, match="xm5 of comparator 15"):
        model.read_thresholds(threshold_log(values))


def test_a_garbled_threshold_fails():
    text = threshold_log(all_thresholds()).replace("6.000000e-01", "nonsense", 1)
    with pytest.raises(ModelError, match="not a number"):
        model.read_thresholds(text)


# ---- the ramp and its crossings ---------------------------------------------------------------

NOMINAL = {k: 0.74 + 0.02 * k for k in range(1, 16)}


def test_the_trips_of_a_known_ramp_are_found():
    inputs = ramp()
    trips = {k: NOMINAL[k] + 0.0013 * (-1) ** k for k in range(1, 16)}
    found, gains = model.trip_points(inputs, linear_outputs(inputs, trips),
                                     {k: 0.0 for k in range(1, 16)})
    for k in range(1, 16):
        assert found[k] == pytest.approx(trips[k], abs=1e-7)
        assert gains[k] == pytest.approx(8.0, rel=1e-6)


def test_a_lag_common_to_both_ways_cancels():
    inputs = ramp()
    found, _ = model.trip_points(inputs, linear_outputs(inputs, NOMINAL, lag=0.004),
                                 {k: 0.0 for k in range(1, 16)})
    assert found[7] == pytest.approx(NOMINAL[7], abs=1e-7)


def test_the_latch_offset_moves_the_trip_by_itself_over_the_gain():
    inputs = ramp()
    offsets = {k: 0.0 for k in range(1, 16)}
    offsets[4] = 0.016
    found, _ = model.trip_points(inputs, linear_outputs(inputs, NOMINAL), offsets)
    assert found[4] == pytest.approx(NOMINAL[4] + 0.002, abs=1e-7)
    assert found[5] == pytest.approx(NOMINAL[5], abs=1e-7)


def test_an_output_that_falls_as_the_input_rises_fails():
    inputs = ramp()
    outputs = linear_outputs(inputs, NOMINAL)
    outputs[9] = [-value for value in outputs[9]]
    with pytest.raises(ModelError, match="against the input"):
        model.trip_points(inputs, outputs, {k: 0.0 for k in range(1, 16)})


def test_an_output_that_never_crosses_fails():
    inputs = ramp()
    outputs = linear_outputs(inputs, NOMINAL)
    outputs[2] = [0.5] * len(inputs)
    with pytest.raises(ModelError, match="0 times"):
        model.trip_points(inputs, outputs, {k: 0.0 for k in range(1, 16)})


def test_a_sweep_that_only_rises_fails():
    inputs = [0.72 + 0.005 * i for i in range(73)]
    with pytest.raises(ModelError, match="rise and then fall"):
        model.ramp_crossing(inputs, [8 * (v - 0.9) for v in inputs], 0.0)


def test_the_sweep_table_is_read_by_name():
    inputs = ramp(9)
    outputs = linear_outputs(inputs, NOMINAL)
    read_inputs, read_outputs = model.read_sweep(sweep_text(inputs, outputs))
    assert read_inputs == pytest.approx(inputs)
    assert read_outputs[15] == pytest.approx(outputs[15])


def test_a_false_operating_point_in_the_sweep_fails():
    inputs = ramp(9)
    outputs = linear_outputs(inputs, NOMINAL)
    outputs[3][4] = 1.0678e9
    with pytest.raises(ModelError, match="false operating point"):
        model.read_sweep(sweep_text(inputs, outputs))


def test_a_short_or_garbled_sweep_table_fails():
    text = sweep_text(ramp(9), linear_outputs(ramp(9), NOMINAL))
    with pytest.raises(ModelError, match="d15 is missing"):
        model.read_sweep(text.replace(" d15", " d16", 1))
    lines = text.splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    with pytest.raises(ModelError, match="fields"):
        model.read_sweep("\n".join(lines))
    with pytest.raises(ModelError, match="fewer than two"):
        model.read_sweep(lines[0] + "\n")


# ---- array shares -----------------------------------------------------------------------------

def ac_figures(base=1e-5):
    figures = {"ac_none": base}
    for k, bit in enumerate(model.COARSE_BITS):
        figures[f"ac_v{bit}"] = base + 0.0258 * (1 << k)
    for k, bit in enumerate(model.FINE_BITS):
        figures[f"ac_v{bit}"] = base + 0.00123 * (1 << k)
    for i in range(model.LEVELS):
        figures[f"ac_fine{i}"] = base + 0.0775 + 0.0001 * i
    return figures


def test_each_share_is_taken_against_the_run_with_all_bits_low():
    shares, fine = model.array_shares(ac_figures())
    assert shares["c3"] == pytest.approx(0.2064)
    assert shares["f0"] == pytest.approx(0.00123)
    assert fine == pytest.approx([0.0775, 0.0776, 0.0777])


def test_a_share_outside_0_to_1_fails():
    figures = ac_figures()
    figures["ac_vf2"] = figures["ac_none"] - 1e-6
    with pytest.raises(ModelError, match="share of f2"):
        model.array_shares(figures)


# ---- the parameter file -----------------------------------------------------------------------

def test_the_parameter_file_reads_back(tmp_path):
    values = model.read_parameters(PARAMETERS.read_text())
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, ["a comment"])
    again = model.read_parameters(path.read_text())
    assert path.read_text().startswith("# a comment\n")
    for name in model.PARAMETER_NAMES:
        assert again[name] == pytest.approx(values[name], rel=1e-8)


def test_a_missing_parameter_fails():
    text = "\n".join(line for line in PARAMETERS.read_text().splitlines()
                     if not line.startswith("trip7 "))
    with pytest.raises(ModelError, match="trip7"):
        model.read_parameters(text)


GARBLED = ["share_f5 3.93O2e-02", "trip5 8,386e-01", "trip5 0.84 0.85", "trip5", "Trip5 0.84",
           "trip5 .e3", "trip5 1e", "trip5 1_0", "trip5 nan", "trip5 inf", "trip5 0x1p-3"]


@pytest.mark.parametrize("line", GARBLED)
def test_a_garbled_parameter_fails(line):
    text = "\n".join(line if old.startswith("trip5 ") else old
                     for old in PARAMETERS.read_text().splitlines())
    with pytest.raises(ModelError, match="not a name and one number"):
        model.read_parameters(text)


def test_a_repeated_parameter_fails():
    with pytest.raises(ModelError, match="given twice"):
        model.read_parameters(PARAMETERS.read_text() + "trip1 0.76\n")


def test_the_reader_takes_every_plain_number_form():
    text = PARAMETERS.read_text().replace("trip5 8.406439798e-01", "trip5 +.8406E0")
    assert model.read_parameters(text)["trip5"] == pytest.approx(0.8406)


def test_a_parameter_without_a_value_is_not_written(tmp_path):
    values = model.read_parameters(PARAMETERS.read_text())
    values["share_f3"] = math.nan
    with pytest.raises(ModelError, match="share_f3"):
        model.write_parameters(tmp_path / "p.txt", values, [])


# ---- true levels and errors -------------------------------------------------------------------

def flat_values(pedestal=0.0):
    values = model.read_parameters(PARAMETERS.read_text())
    for k in range(1, 16):
        values[f"trip{k}"] = NOMINAL[k]
    for i in range(model.LEVELS):
        values[f"pedestal{i}"] = pedestal
    return values


def test_a_constant_pedestal_lowers_every_true_level_alike():
    levels = model.true_levels(flat_values(0.002))
    assert levels[0] == pytest.approx(NOMINAL[1] - 0.002)
    assert levels[14] == pytest.approx(NOMINAL[15] - 0.002)


def test_a_comparator_that_trips_below_its_neighbour_swaps_two_levels():
    values = flat_values()
    values["trip1"], values["trip2"] = NOMINAL[1] + 0.004, NOMINAL[1] - 0.003
    levels = model.true_levels(values)
    assert levels[0] == pytest.approx(NOMINAL[1] - 0.003)
    assert levels[1] == pytest.approx(NOMINAL[1] + 0.004)
    assert levels[2] == pytest.approx(NOMINAL[3])
    values["trip1"], values["trip2"] = values["trip2"], values["trip1"]
    assert model.true_levels(values) == pytest.approx(levels)


def test_a_sloped_pedestal_is_solved_at_the_input():
    values = flat_values()
    # pedestal 0.01 * (vin - 0.9): the level satisfies vin + 0.01 (vin - 0.9) = trip
    for i in range(model.LEVELS):
        values[f"pedestal{i}"] = 0.01 * (values[f"pedestal_level{i}"] - 0.9)
    levels = model.true_levels(values)
    assert levels[0] == pytest.approx((NOMINAL[1] + 0.009) / 1.01, abs=1e-9)


def test_the_endpoint_fit_puts_the_ends_at_1_and_15():
    levels = [0.76 + 0.02 * j for j in range(15)]
    levels[7] += 0.004
    fitted = model.endpoint_fit(levels)
    assert fitted[0] == pytest.approx(1.0)
    assert fitted[14] == pytest.approx(15.0)
    assert fitted[7] == pytest.approx(8.2)
    with pytest.raises(ModelError, match="above the first"):
        model.endpoint_fit(levels[::-1])


def test_the_worst_error_is_the_largest_magnitude_in_either_order():
    table = [j * 64 for j in range(1, 16)]
    truth = [float(j) for j in range(1, 16)]
    truth[3] += 0.10
    truth[9] -= 0.25
    errors = model.level_errors(table, truth)
    assert errors[3] == pytest.approx(-0.10)
    assert errors[9] == pytest.approx(0.25)
    assert model.worst_error(errors) == pytest.approx(0.25)
    assert model.worst_error(errors[::-1]) == pytest.approx(0.25)
    truth[3] -= 0.40
    assert model.worst_error(model.level_errors(table, truth)) == pytest.approx(0.30)
    with pytest.raises(ModelError):
        model.worst_error([])


def test_the_fine_span_takes_the_smallest_level():
    values = flat_values()
    values["fine_share0"] = 0.0775
    values["fine_share1"] = 0.070
    values["fine_share2"] = 0.0780
    assert model.fine_span_lsb(values) == pytest.approx(0.070 * values["vrefh"] / 0.02)
    values["fine_share0"], values["fine_share1"] = 0.070, 0.0775
    assert model.fine_span_lsb(values) == pytest.approx(0.070 * values["vrefh"] / 0.02)


# ---- the model run ----------------------------------------------------------------------------

def ideal_rows(step_mv=1.3, coarse_mv=25.0, trips=None):
    trips = trips or {k: 20.0 * k for k in range(1, 16)}
    rows = []
    for r in range(16):
        rows.append([sum(1 for k in range(1, 16) if r * coarse_mv + w * step_mv > trips[k])
                     for w in range(64)])
    return rows


def model_output(rows, table, fail=0):
    lines = [f"model: row {r}: " + " ".join(map(str, codes)) for r, codes in enumerate(rows)]
    lines += [f"model: table {j + 1} {entry}" for j, entry in enumerate(table)]
    return "\n".join(lines + [f"model: fail {fail}", "model: done"]) + "\n"


def test_the_model_output_is_read_back():
    rows = ideal_rows()
    read_rows, table, fail = model.read_model_output(model_output(rows, estimate.nominal_table()),
                                                     range(16))
    assert read_rows == rows and table == estimate.nominal_table() and fail == 0


def test_a_model_output_without_its_table_or_a_row_fails():
    rows = ideal_rows()
    text = model_output(rows, estimate.nominal_table())
    with pytest.raises(ModelError, match="15 table entries"):
        model.read_model_output(text.replace("model: table 15", "model: tabel 15"), range(16))
    with pytest.raises(ModelError, match="rows missing"):
        model.read_model_output(text.replace("model: row 9:", "model: row 99:"), range(16))


def test_a_sequencer_table_that_differs_from_the_reference_fails():
    values = flat_values()
    rows = ideal_rows()
    reference, _ = estimate.estimate(rows)
    assert model.calibration_figures(values, rows, reference, 0)["table"] == reference
    changed = list(reference)
    changed[6] += 1
    with pytest.raises(ModelError, match="differs"):
        model.calibration_figures(values, rows, changed, 0)
    with pytest.raises(ModelError, match="differs"):
        model.calibration_figures(values, rows, reference, 1)


def compiled(tmp_path):
    return model.build_model(tmp_path)


def test_the_noiseless_model_row_follows_its_trips(tmp_path):
    values = flat_values(0.0)
    step = 0.0013
    values["noise_rms"] = 0.0
    for k, bit in enumerate(model.FINE_BITS):
        values[f"share_{bit}"] = step * (1 << k) / values["vrefh"]
    for i in range(model.LEVELS):
        values[f"fine_share{i}"] = step * 63 / values["vrefh"]
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, [])
    output = model.run_model(compiled(tmp_path), path, 1, row=0, noiseless=True)
    (codes,), _, _ = model.read_model_output(output, [0])
    held = model.read_held(output, 0)
    assert held[0] == pytest.approx(0.74, abs=1e-9)
    assert held[63] - held[0] == pytest.approx(63 * step, rel=1e-6)
    # T1 at 0.76 V is 20 mV above the held 0.74 V: 15.4 steps, so 16 positions read code 0
    assert codes.count(0) == 16
    # bin 1 is 20 mV wide: 15 or 16 positions, bin 2 likewise
    widths = estimate.row_widths(codes)
    assert widths[1] in (15, 16) and widths[2] in (15, 16)


def test_a_model_run_with_a_missing_parameter_fails(tmp_path):
    text = "\n".join(line for line in PARAMETERS.read_text().splitlines()
                     if not line.startswith("share_f4 "))
    path = tmp_path / "params.txt"
    path.write_text(text + "\n")
    with pytest.raises(ModelError, match="share_f4 is missing"):
        model.run_model(compiled(tmp_path), path, 1, row=0)


def test_a_model_run_with_an_unreadable_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.run_model(compiled(tmp_path), tmp_path / "absent.txt", 1, row=0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMETERS.read_text().replace("trip3 ", "trip3\n", 1))
    with pytest.raises(ModelError, match="not a name and one number"):
        model.run_model(compiled(tmp_path), garbled, 1, row=0)


@pytest.mark.parametrize("line", GARBLED[:7])
def test_the_model_refuses_a_garbled_parameter(tmp_path, line):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(line if old.startswith("trip5 ") else old
                              for old in PARAMETERS.read_text().splitlines()) + "\n")
    with pytest.raises(ModelError, match="not a name and one number"):
        model.run_model(compiled(tmp_path), path, 1, row=0)


def test_the_model_refuses_a_repeated_parameter(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(PARAMETERS.read_text() + "trip5 0.84\n")
    with pytest.raises(ModelError, match="given twice"):
        model.run_model(compiled(tmp_path), path, 1, row=0)


def test_the_model_takes_its_levels_from_the_file(tmp_path):
    values = flat_values(0.0)
    values["noise_rms"] = 0.0
    for i in range(model.LEVELS):
        values[f"pedestal_level{i}"] = 0.70 + 0.1 * i
        values[f"pedestal{i}"] = 0.002
    path = tmp_path / "params.txt"
    model.write_parameters(path, values, [])
    held = model.read_held(model.run_model(compiled(tmp_path), path, 1, row=0, noiseless=True), 0)
    assert held[0] == pytest.approx(0.742, abs=1e-9)
    values["pedestal1"] = 0.004
    model.write_parameters(path, values, [])
    held = model.read_held(model.run_model(compiled(tmp_path), path, 1, row=0, noiseless=True), 0)
    # parabola through (0.70, 2), (0.80, 4), (0.90, 2) mV at 0.74 V
    assert held[0] == pytest.approx(0.74 + 0.002 + 0.002 * (1 - (0.06 / 0.1) ** 2), abs=1e-9)


def test_the_model_noise_is_seeded(tmp_path):
    path = tmp_path / "params.txt"
    values = model.read_parameters(PARAMETERS.read_text())
    values["noise_rms"] = 0.002
    model.write_parameters(path, values, [])
    vvp = compiled(tmp_path)
    first = model.read_model_output(model.run_model(vvp, path, 5, row=0), [0])[0]
    again = model.read_model_output(model.run_model(vvp, path, 5, row=0), [0])[0]
    other = model.read_model_output(model.run_model(vvp, path, 6, row=0), [0])[0]
    assert first == again
    assert first != other


# ---- agreement --------------------------------------------------------------------------------

def test_the_agreement_is_the_largest_width_difference_in_either_order():
    channel = {1: 15, 2: 16, 3: 14}
    assert model.width_agreement({1: 15, 2: 18, 3: 13}, channel, 1.2, 1.2) == pytest.approx(2.4)
    assert model.width_agreement({1: 13, 2: 16, 3: 15}, channel, 1.2, 1.2) == pytest.approx(2.4)
    assert model.width_agreement(channel, channel, 1.2, 1.2) == 0
    # each side in its own steps: 16 x 1.3 against 16 x 1.2
    assert model.width_agreement(channel, channel, 1.3, 1.2) == pytest.approx(1.6)
    assert model.width_agreement(channel, channel, 1.2, 1.3) == pytest.approx(1.6)


def test_rows_with_different_bins_do_not_agree():
    with pytest.raises(ModelError, match="bins"):
        model.width_agreement({1: 15, 2: 16}, {1: 15, 2: 16, 3: 14}, 1.2, 1.2)
    with pytest.raises(ModelError, match="no whole bin"):
        model.width_agreement({}, {}, 1.2, 1.2)


def linear_row(start=0.7415, step=0.0013):
    return [start + step * w for w in range(64)]


def test_a_position_is_interpolated_between_steps():
    held = linear_row()
    assert model.position(held, 0.7415 + 0.0013 * 15.5) == pytest.approx(15.5)
    assert model.position(held, held[0]) == pytest.approx(0.0)
    assert model.position(held, held[63] + 0.0013) == pytest.approx(64.0)
    with pytest.raises(ModelError, match="outside"):
        model.position(held, held[63] + 0.1)


def test_the_row_error_is_the_position_difference_in_mv():
    trips = [0.74 + 0.02 * k for k in range(1, 16)]
    held = linear_row()
    errors, worst = model.row_error(held, trips, held, trips, 1.3)
    assert sorted(errors) == [1, 2, 3, 4]
    assert worst == 0

    # the model's T2 0.5 mV high and its T3 0.25 mV low, each in either order of the trips
    shifted = list(trips)
    shifted[1] += 0.0005
    shifted[2] -= 0.00025
    errors, worst = model.row_error(held, trips, held, shifted, 1.3)
    assert errors[2] == pytest.approx(0.5)
    assert errors[3] == pytest.approx(-0.25)
    assert worst == pytest.approx(0.5)
    errors, worst = model.row_error(held, shifted[::-1], held, trips[::-1], 1.3)
    assert errors[2] == pytest.approx(-0.5)
    assert worst == pytest.approx(0.5)


def test_a_held_value_error_counts_as_a_row_error():
    trips = [0.74 + 0.02 * k for k in range(1, 16)]
    # the model holds 0.3 mV high: every transition comes 0.3 mV early
    errors, worst = model.row_error(linear_row(), trips, linear_row(0.7418), trips, 1.3)
    assert all(error == pytest.approx(-0.3) for error in errors.values())
    assert worst == pytest.approx(0.3)
    # a model step 2 % small moves the last transition most
    errors, worst = model.row_error(linear_row(), trips, linear_row(step=0.0013 * 0.98), trips,
                                    1.3)
    assert worst == pytest.approx(max(abs(e) for e in errors.values()))
    assert abs(errors[4]) > abs(errors[1]) > 0


def test_the_trips_are_sorted_as_the_ones_counter_needs():
    trips = [0.74 + 0.02 * k for k in range(1, 16)]
    swapped = list(trips)
    swapped[0], swapped[1] = trips[1], trips[0]
    assert model.row_error(linear_row(), trips, linear_row(), swapped, 1.3)[1] == 0


def test_a_transition_in_one_row_alone_is_compared():
    trips = [0.74 + 0.02 * k for k in range(1, 16)]
    model_trips = list(trips)
    model_trips[3] = linear_row()[63] + 0.0004
    # the channel row contains T4 at 0.82 V, the model's lies 0.3 step past its end
    errors, worst = model.row_error(linear_row(), trips, linear_row(), model_trips, 1.3)
    assert errors[4] == pytest.approx((63 + 0.0004 / 0.0013 - (0.82 - 0.7415) / 0.0013) * 1.3)
    assert worst == pytest.approx(errors[4])


def test_a_row_error_needs_whole_rising_rows_and_every_trip():
    trips = [0.74 + 0.02 * k for k in range(1, 16)]
    held = linear_row()
    falling = list(held)
    falling[10] = falling[9]
    with pytest.raises(ModelError, match="does not rise"):
        model.row_error(falling, trips, held, trips, 1.3)
    with pytest.raises(ModelError, match="15 trip points"):
        model.row_error(held, trips[:14], held, trips, 1.3)
    with pytest.raises(ModelError, match="not numeric"):
        model.row_error(held, trips, held[:10] + [math.nan] + held[11:], trips, 1.3)
    with pytest.raises(ModelError, match="contains a transition"):
        model.row_error(held, [1.5] * 15, held, [1.5] * 15, 1.3)
    with pytest.raises(ModelError, match="not positive"):
        model.row_error(held, trips, held, trips, 0.0)


def test_the_held_values_are_read_by_row():
    output = "model: held 3: " + " ".join(f"{v:.9e}" for v in linear_row()) + "\n"
    assert model.read_held(output, 3) == pytest.approx(linear_row())
    with pytest.raises(ModelError, match="no held values of row 0"):
        model.read_held(output, 0)
    with pytest.raises(ModelError, match="printed 63"):
        model.read_held("model: held 3: " + " ".join(["0.7"] * 63) + "\n", 3)
    with pytest.raises(ModelError, match="not numeric"):
        model.read_held("model: held 3: " + " ".join(["0.7"] * 63 + ["x"]) + "\n", 3)


# ---- the command ------------------------------------------------------------------------------

def test_the_header_switches_the_kits_mismatch_on_for_a_seed():
    header = cal_model.mismatch_header("tt", 1.8, 27, 3)
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=3" in header
    plain = cal_model.mismatch_header("tt", 1.8, 27, 0)
    assert ".param MC_MM_SWITCH=0" in plain and "seed" not in plain


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "unknown corner"),
    (["--corner", "ss"], "unknown corner"),
    (["--seed", "three"], "not a whole number"),
    (["--seed", "-1"], "negative"),
])
def test_bad_arguments_are_refused_before_anything_runs(arguments, message, capsys, tmp_path):
    assert cal_model.main(arguments + ["--out", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_a_garbled_or_missing_parameter_file_is_refused_before_anything_runs(capsys, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMETERS.read_text().replace("share_f5 3.830672840e-02",
                                                      "share_f5 3.83O672840e-02"))
    assert cal_model.main(["--params", str(garbled), "--out", str(tmp_path / "run")]) == 1
    assert "not a name and one number" in capsys.readouterr().err
    assert cal_model.main(["--params", str(tmp_path / "absent.txt"),
                           "--out", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_a_given_parameter_file_is_calibrated(capsys, tmp_path):
    assert cal_model.main(["--params", str(PARAMETERS), "--seed", "3",
                           "--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out
    assert "reading the parameters from" in printed
    assert "cal_error_lsb = " in printed


def test_signoff_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cal_model.main(["--signoff"]) == 1
    assert "signoff did not set" in capsys.readouterr().err


# ---- the whole parameter run ------------------------------------------------------------------

def parameter_log(noise_om=0.59):
    lines = [threshold_log(all_thresholds())]
    lines += [f"{name} = {value}" for name, value in ac_figures().items()]
    lines += ["fine_level0_v = 0.76", "fine_level1_v = 0.9", "fine_level2_v = 1.04",
              "input0_v = 0.74", "input1_v = 0.9", "input2_v = 1.06",
              "held0_v = 0.7418", "held1_v = 0.9014", "held2_v = 1.0606",
              "noise_out_v = 0.0036", "noise_op_op_v = 0.60", f"noise_op_om_v = {noise_om}"]
    lines += [f"inn_pedestal{k}_v = {inn(k)}" for k in range(1, 16)]
    return "\n".join(lines) + "\n"


def inn(k):
    return 0.0001 * (k - 8)


def test_a_parameter_run_gives_every_parameter():
    inputs = ramp()
    values = model.parameters(parameter_log(), sweep_text(inputs, linear_outputs(inputs, NOMINAL)),
                              1.06, 0.74)
    assert set(model.PARAMETER_NAMES) <= set(values)
    assert values["noise_rms"] == pytest.approx(0.0036 / 8.0)
    assert values["pedestal0"] == pytest.approx(0.0018)
    assert values["pedestal_level2"] == pytest.approx(1.06)
    assert values["fine_level1"] == pytest.approx(0.9)
    assert values["trip8"] == pytest.approx(0.90, abs=1e-7)
    # each trip moves by its own INN pedestal, with its sign
    assert values["trip1"] == pytest.approx(NOMINAL[1] - 0.0007, abs=1e-7)
    assert values["trip15"] == pytest.approx(NOMINAL[15] + 0.0007, abs=1e-7)


def test_a_missing_or_wild_inn_pedestal_fails():
    inputs = ramp()
    sweep = sweep_text(inputs, linear_outputs(inputs, NOMINAL))
    log = parameter_log().replace("inn_pedestal9_v = 0.0001\n", "")
    with pytest.raises(Exception, match="inn_pedestal9"):
        model.parameters(log, sweep, 1.06, 0.74)
    log = parameter_log().replace("inn_pedestal9_v = 0.0001", "inn_pedestal9_v = 0.5")
    with pytest.raises(ModelError, match="comparator 9"):
        model.parameters(log, sweep, 1.06, 0.74)


def test_levels_that_do_not_rise_fail():
    inputs = ramp()
    sweep = sweep_text(inputs, linear_outputs(inputs, NOMINAL))
    log = parameter_log().replace("input2_v = 1.06", "input2_v = 0.9")
    with pytest.raises(ModelError, match="do not rise"):
        model.parameters(log, sweep, 1.06, 0.74)


def test_a_false_operating_point_in_the_noise_run_fails():
    inputs = ramp()
    with pytest.raises(ModelError, match="false operating point"):
        model.parameters(parameter_log(noise_om=-1.07e9),
                         sweep_text(inputs, linear_outputs(inputs, NOMINAL)), 1.06, 0.74)

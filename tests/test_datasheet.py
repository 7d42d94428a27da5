"""Tests of the datasheet's readers."""

import hashlib
import json

import pytest

from bolsterhold import datasheet


def test_figures_read_with_their_values():
    text = "power: start\nvdd_uw = 229.962\n  vrefh_uw=36.4\nnot a figure = here too\n"
    assert datasheet.read_figures(text) == {"vdd_uw": 229.962, "vrefh_uw": 36.4}


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures("total_uw = nan?\n")


def test_codes_read_in_order():
    text = "channel: ramp codes 0 1 2 15\nchannel: row codes 3 2\n"
    assert datasheet.read_codes(text, "ramp") == [0, 1, 2, 15]
    assert datasheet.read_codes(text, "row") == [3, 2]


@pytest.mark.parametrize("text", [
    "channel: row codes 1 2\n",
    "channel: ramp codes 1 2\nchannel: ramp codes 1 2\n",
    "channel: ramp codes 1 x 2\n",
    "channel: ramp codes 1 16\n",
])
def test_missing_doubled_or_garbled_codes_fail(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(text, "ramp")


def test_a_changed_source_or_build_file_makes_the_run_stale(tmp_path):
    root = tmp_path / "Root"
    build = tmp_path / "Elsewhere"
    (root / "ip").mkdir(parents=True)
    (build / "layout").mkdir(parents=True)
    (root / "ip" / "a.sp").write_text("one")
    (build / "layout" / "a.gds").write_text("two")
    digest = {name: hashlib.sha256(text.encode()).hexdigest()
              for name, text in (("ip/a.sp", "one"), ("build/layout/a.gds", "two"))}
    report = {"inputs": digest}
    assert datasheet.stale_inputs(report, root, build) == []
    (build / "layout" / "a.gds").write_text("three")
    assert datasheet.stale_inputs(report, root, build) == ["build/layout/a.gds"]
    (root / "ip" / "a.sp").unlink()
    assert datasheet.stale_inputs(report, root, build) == ["build/layout/a.gds", "ip/a.sp"]


def test_a_report_without_inputs_fails(tmp_path):
    folder = tmp_path / "signoff" / "bolsterhold"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"inputs": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(tmp_path, tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_report(tmp_path, tmp_path)


def test_rows_show_the_worst_figure_and_an_open_row():
    report = {"figures": {"spec.power": 291.786},
              "checks": {"spec": {"items": [
                  {"name": "power", "status": "pass"},
                  {"name": "cal_error", "status": "fail", "pending": "not built"}]}}}
    lines = datasheet.figure_rows(report, [("power", "300 uW", "schematic"),
                                           ("cal_error", "0.25 LSB", "model")])
    assert lines[2] == "| power | 300 uW | 291.8 | pass | schematic |"
    assert lines[3] == "| cal_error | 0.25 LSB | not measured | fail (open) | model |"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_rows(report, [("track_settle", "0.5 mV", "extracted")])


def test_the_die_is_read_in_microns():
    text = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 250080 125040 ) ;\n"
    assert datasheet.die_size(text) == pytest.approx((250.08, 125.04))


@pytest.mark.parametrize("text", [
    "UNITS DISTANCE MICRONS 1000 ;\n",
    "DIEAREA ( 0 0 ) ( 250080 250080 ) ;\n",
    "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 10 10 ) ( 10 500 ) ;\n",
])
def test_a_def_without_units_or_die_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.die_size(text)


def test_model_errors_are_read_per_corner_and_sample(tmp_path):
    for corner in datasheet.CORNERS:
        for sample in (1, 2):
            folder = tmp_path / "model" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            lines = [f"error_t{j}_lsb = {0.01 * j * sample}" for j in range(1, 16)]
            (folder / "command.log").write_text("\n".join(lines) + "\n")
    errors = datasheet.model_errors(tmp_path)
    assert len(errors["ss_hot"]) == 2
    assert errors["tt"][1][4] == pytest.approx(0.10)
    (tmp_path / "model" / "ff_hot_sample_2" / "command.log").write_text("error_t1_lsb = 0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_errors(tmp_path)


def test_the_spread_of_set_points_in_either_order():
    values = [0.1, -0.3, 0.2]
    mean, sigma, largest = datasheet.spread(values)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(((0.01 + 0.09 + 0.04) / 2) ** 0.5)
    assert largest == pytest.approx(0.3)
    assert datasheet.spread(values[::-1]) == pytest.approx((mean, sigma, largest))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([])


def set_point_run(tmp_path, text):
    spec = tmp_path / "spec"
    for corner in datasheet.CORNERS:
        for sample in (1, 2):
            folder = spec / "model" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text.format(sample=sample))
    return spec


def test_set_points_are_read_per_corner_and_sample(tmp_path):
    spec = set_point_run(tmp_path, "t8_offset_lsb = -0.0{sample}\n")
    offsets = datasheet.model_set_points(spec)
    assert offsets["ss_hot"] == [-0.01, -0.02]


def test_a_sample_without_its_set_point_fails(tmp_path):
    spec = set_point_run(tmp_path, "cal_error_lsb = 0.1\n")
    with pytest.raises(datasheet.DatasheetError, match="t8_offset_lsb"):
        datasheet.model_set_points(spec)


def drawn_array(path, nets):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bh_hold")
    layer = layout.layer(89, 44)
    for index, net in enumerate(nets):
        shape = top.shapes(layer).insert(db.Box(index * 4000, 0, index * 4000 + 1270, 1270))
        if net is not None:
            shape.set_property(datasheet.UNIT_PROPERTY, net)
    layout.write(str(path))


def test_units_are_read_with_their_nets(tmp_path):
    drawn_array(tmp_path / "a.gds", ["PF0", "PC3", "VSS"])
    units = datasheet.read_units(tmp_path / "a.gds")
    assert [unit[0] for unit in sorted(units, key=lambda u: u[1])] == ["PF0", "PC3", "VSS"]
    assert units[0][3] - units[0][1] == pytest.approx(1.27)
    datasheet.plot_array(units, tmp_path / "a.png", "test")
    assert (tmp_path / "a.png").stat().st_size > 0


def test_a_unit_without_its_net_or_of_an_unknown_net_fails(tmp_path):
    drawn_array(tmp_path / "b.gds", ["PF0", None])
    with pytest.raises(datasheet.DatasheetError, match="names no plate net"):
        datasheet.read_units(tmp_path / "b.gds")
    drawn_array(tmp_path / "c.gds", ["PF0", "PX9"])
    with pytest.raises(datasheet.DatasheetError, match="unknown nets"):
        datasheet.plot_array(datasheet.read_units(tmp_path / "c.gds"), tmp_path / "c.png", "t")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_units(tmp_path / "absent.gds")

"""Tests of the kit's cell model lookup."""

import pytest

from bolsterhold import kit


def test_the_models_come_from_the_kit(tmp_path):
    folder = tmp_path / kit.CELL_FOLDER
    folder.mkdir(parents=True)
    for name in kit.FILES:
        (folder / name).write_text("")
    arguments = kit.verilog_arguments(tmp_path)
    assert "-DFUNCTIONAL" in arguments
    assert arguments[-2:] == [str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.verilog_arguments(tmp_path / "nokit")

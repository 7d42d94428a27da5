"""Tests of the sequencer's logic bench and reset test, on the RTL and on broken copies."""

import pathlib
import shutil
import subprocess

import pytest

from bolsterhold import figures, kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "bh_seq.sv"


def broken_copy(folder, patch):
    """A copy of rtl/ with the patch applied."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], check=True)
    return folder / "rtl" / "bh_seq.sv"


def simulate(folder, sources, names):
    program = folder / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in sources]
                   + kit.verilog_arguments(), check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, cwd=ROOT,
                            capture_output=True, text=True)
    return figures.read(result.stdout, names)


def reset_test(folder, rtl):
    return simulate(folder, [rtl, ROOT / "tests" / "bh_seq_reset.sv"],
                    ["unknown_outputs"])["unknown_outputs"]


def logic_bench(folder, rtl):
    return simulate(folder, [rtl, ROOT / "tests" / "bh_seq_rows.sv",
                             ROOT / "tests" / "bh_seq_bench.sv"], ["failures", "checks"])


def test_the_sequencer_resets_every_output(tmp_path):
    assert reset_test(tmp_path, RTL) == 0


def test_the_reset_test_counts_an_output_left_unknown(tmp_path):
    rtl = broken_copy(tmp_path, ROOT / "tests" / "cases" / "reset_ovr_unreset.patch")
    assert reset_test(tmp_path, rtl) >= 1


def test_the_logic_bench_passes_the_sequencer(tmp_path):
    result = logic_bench(tmp_path, RTL)
    assert result["failures"] == 0
    assert result["checks"] > 1000


@pytest.mark.parametrize("fault", ["seq_bin_end", "seq_last_cover_only", "seq_row_ignores_select",
                                   "seq_start_level"])
def test_the_logic_bench_catches_the_planted_fault(tmp_path, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    result = logic_bench(tmp_path, broken_copy(tmp_path, patch))
    assert result["failures"] > 0

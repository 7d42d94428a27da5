"""The kit's functional Verilog models of its standard cells, read where the kit is installed."""

import os
from pathlib import Path

CELL_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FILES = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")


class KitError(RuntimeError):
    """The kit's cell models are not where PDK_ROOT says."""


def verilog_arguments(pdk_root=None):
    """Icarus arguments that add the kit's functional cell models (the clock gate among them)."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    paths = [root / CELL_FOLDER / name for name in FILES]
    for path in paths:
        if not path.is_file():
            raise KitError(f"{path} is missing (set PDK_ROOT to the kit's folder)")
    return list(DEFINES) + [str(path) for path in paths]

"""The kit's sky130_fd_sc_hd files, reached through $PDK_ROOT (zucas/kit.py)."""
from pathlib import Path

from zucas import kit
from zucas.compare import CompareError
from zucas.compare.nearest import KIT_LIBRARY

CORNER_LIB = f"{KIT_LIBRARY}__tt_025C_1v80.lib"


def _ref() -> Path:
    return kit.pdk_root(CompareError) / kit.KIT / "libs.ref" / KIT_LIBRARY


def _must(p: Path, what: str) -> Path:
    if not p.is_file():
        raise CompareError(f"missing kit {what} {p}")
    return p


def gds() -> Path:
    return _must(_ref() / "gds" / f"{KIT_LIBRARY}.gds", "GDS")


def lef() -> Path:
    return _must(_ref() / "lef" / f"{KIT_LIBRARY}.lef", "LEF")


def liberty(corner_file: str = CORNER_LIB) -> Path:
    return _must(_ref() / "lib" / corner_file, "Liberty")


def spice() -> Path:
    """The kit's own (un-extracted) SPICE netlist of every cell, libs.ref/.../spice."""
    return _must(_ref() / "spice" / f"{KIT_LIBRARY}.spice", "SPICE netlist")

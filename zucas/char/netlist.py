"""Cell netlists for simulation, and cell areas from the layout.

netlist_path(): build/pex/zucas12t__<short>.spice (Magic-extracted, with parasitics) or, while
developing, cells/<short>.spice (same subckt name and port order).
"""
import os
import re
from pathlib import Path

from zucas import spice

from zucas.cells import Cell
from zucas.tech import TEMPLATE
from zucas import kit

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)


class NetlistError(Exception):
    pass


def netlist_path(pex_dir, cell: Cell) -> Path:
    """The cell's netlist in pex_dir: zucas12t__<short>.spice, else <short>.spice."""
    d = Path(pex_dir)
    for p in (d / f"{cell.name}.spice", d / f"{cell.short}.spice"):
        if p.is_file():
            return p
    raise NetlistError(f"no netlist for {cell.name} in {d} "
                       f"(looked for {cell.name}.spice and {cell.short}.spice)")


def logical_lines(text):
    """SPICE lines with '+' continuations joined (zucas.spice)."""
    return spice.logical_lines(text, NetlistError)


def subckt_ports(text, name):
    """Port list of `.subckt name ...` in text (parameters after '=' are not ports)."""
    for line in logical_lines(text):
        f = line.split()
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise NetlistError(f"no .subckt {name} in the netlist")


def check_ports(text, cell: Cell):
    ports = subckt_ports(text, cell.name)
    if tuple(ports) != tuple(cell.ports):
        raise NetlistError(f"{cell.name}: .subckt ports {ports} differ from the registry's "
                           f"{list(cell.ports)} (zucas/cells.py)")
    return ports


def for_ngspice(text):
    """The netlist as ngspice needs it: the kit's devices are subcircuits in its models, so a
    source-netlist `M` card of a sky130_fd_pr__ device becomes an `X` card (same nodes, same
    W/L). Extracted netlists already use `X` cards and pass unchanged."""
    out = []
    for raw in text.splitlines():
        s = raw.lstrip()
        if s[:1] in ("M", "m") and KIT_DEVICE.search(s):
            raw = "X" + s
        out.append(raw)
    return "\n".join(out) + "\n"


def count_parasitic_caps(text):
    """Number of C cards (parasitic capacitors in an extracted netlist)."""
    return sum(1 for ln in logical_lines(text) if ln[:1] in ("C", "c"))


# --- area from the layout -----------------------------------------------------------------
def mag_bbox_um(mag_path):
    """FIXED_BBOX of a Magic .mag file in um: (x0, y0, x1, y1)."""
    p = Path(mag_path)
    if not p.is_file():
        raise NetlistError(f"missing layout {p}")
    text = p.read_text()
    per_um = 200.0 if re.search(r"^magscale\s+1\s+2\s*$", text, re.M) else 100.0
    m = re.search(r"^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$", text, re.M)
    if not m:
        raise NetlistError(f"{p}: no FIXED_BBOX property")
    return tuple(int(v) / per_um for v in m.groups())


def cell_area_um2(mag_path):
    """Area = FIXED_BBOX width x row height; the bbox height must be the row height."""
    x0, y0, x1, y1 = mag_bbox_um(mag_path)
    w, h = round(x1 - x0, 4), round(y1 - y0, 4)
    if w <= 0 or abs(h - TEMPLATE.height) > 1e-6:
        raise NetlistError(f"{mag_path}: FIXED_BBOX {w} x {h} um is not a {TEMPLATE.height} um row cell")
    return round(w * TEMPLATE.height, 6)


def pdk_root():
    return kit.pdk_root(NetlistError)


def model_lib():
    p = kit.model_lib(NetlistError)
    return p

"""A kit cell's pins, functions and timing tables from the kit's own Liberty file.

Only the cell's group is cut out of the file and read with zucas.char.libparse (the rest of the
kit file uses statements that reader does not take). Tables are looked up by bilinear
interpolation on the table's own index; a point outside the index is refused.
"""
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from zucas.char import boolexpr, libparse
from zucas.compare import CompareError
from zucas.compare import kitfiles

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict          # output -> Liberty function
    group: object            # libparse.Group of the cell


@lru_cache(maxsize=4)
def _text(path: str, mtime: float) -> str:
    return Path(path).read_text()


def cell_text(name: str, path=None) -> str:
    """The `cell ("name") { ... }` group of the Liberty file, as text."""
    p = Path(path) if path is not None else kitfiles.liberty()
    if not p.is_file():
        raise CompareError(f"missing kit Liberty {p}")
    text = _text(str(p), p.stat().st_mtime)
    m = re.search(r'^[ \t]*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if not m:
        raise CompareError(f"no cell {name} in {p}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        elif c == '"':
            j = text.find('"', i + 1)
            if j < 0:
                break
            i = j
        i += 1
    raise CompareError(f"{p}: cell {name} has no closing brace")


def read_cell(name: str, path=None) -> KitCell:
    try:
        lib = libparse.parse_text('library ("kit") {\n' + cell_text(name, path) + "\n}\n")
    except libparse.LibertyError as e:
        raise CompareError(f"kit Liberty, cell {name}: {e}") from e
    cell = libparse.cells(lib)[name]
    ins, outs, funcs = [], [], {}
    for pin in cell.children("pin"):
        d = pin.attr("direction")
        if d == "input":
            ins.append(pin.args[0])
        elif d == "output":
            outs.append(pin.args[0])
            f = pin.attr("function")
            if not f:
                raise CompareError(f"{name}: output {pin.args[0]} has no function")
            funcs[pin.args[0]] = f
        else:
            raise CompareError(f"{name}: pin {pin.args[0]} direction {d!r}")
    if not ins or not outs:
        raise CompareError(f"{name}: no inputs or no outputs in the kit Liberty")
    for o, f in funcs.items():
        try:
            used = boolexpr.names(boolexpr.parse(f))
        except boolexpr.ExprError as e:
            raise CompareError(f"{name}: function of {o}: {e}") from e
        if not used <= set(ins):
            raise CompareError(f"{name}: function of {o} uses {sorted(used - set(ins))}, not inputs")
    return KitCell(name, tuple(ins), tuple(outs), funcs, cell)


def bilinear(i1, i2, rows, x, y) -> float:
    """Bilinear interpolation of the table rows[i][j] at (index_1 = x, index_2 = y)."""
    def bracket(idx, v, what):
        if not idx[0] <= v <= idx[-1]:
            raise CompareError(f"{what} {v} outside the table's index {idx[0]}..{idx[-1]}")
        for k in range(len(idx) - 1):
            if idx[k] <= v <= idx[k + 1]:
                return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        return len(idx) - 2, 1.0        # a one-point index cannot occur in a 2-D table
    i, fx = bracket(list(i1), x, "index_1")
    j, fy = bracket(list(i2), y, "index_2")
    v = lambda a, b: float(rows[a][b])
    return ((1 - fx) * (1 - fy) * v(i, j) + fx * (1 - fy) * v(i + 1, j)
            + (1 - fx) * fy * v(i, j + 1) + fx * fy * v(i + 1, j + 1))


def timing_value(cell: KitCell, out: str, related: str, sense: str, kind: str,
                 slew: float, load: float) -> float:
    """`kind` (cell_rise, ...) of the arc related -> out with the given timing_sense, at
    (slew ns, load pF). Several arcs of that pin and sense: refused."""
    pin = cell.group.child("pin", out)
    if pin is None:
        raise CompareError(f"{cell.name}: no output pin {out}")
    arcs = [t for t in pin.children("timing") if t.attr("related_pin") == related
            and t.attr("timing_sense") == sense]
    if len(arcs) != 1:
        raise CompareError(f"{cell.name}: {len(arcs)} timing arcs {related} -> {out} with "
                           f"sense {sense} (want exactly 1)")
    try:
        i1, i2, rows = libparse.table(arcs[0], kind)
    except libparse.LibertyError as e:
        raise CompareError(f"{cell.name} {related}->{out}: {e}") from e
    return bilinear(i1, i2, rows, slew, load)

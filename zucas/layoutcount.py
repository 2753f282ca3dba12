"""Counts of shapes in a layout, flattened: the counts of work that size the hang guards
(zucas/guard.py) of the tool runs on a layout (DRC, extraction).

flat_shapes(path) walks the GDSII records: each structure's own elements (BOUNDARY, PATH, BOX,
TEXT) plus, for each placement (SREF, and AREF counted as columns x rows), the placed
structure's flattened count; summed over the top structures (those no other one places). A
file that is not GDSII, is cut short, or places a structure it does not hold raises
LayoutCountError.

mag_rects(path) counts the `rect` lines of a Magic .mag file plus, for each `use` of another
cell (an `array` line multiplies it), that cell's flattened count; the used cell's file is
<folder>/<cell>.mag, the folder named on the `use` line or else the file's own.
"""
import re
import struct
from pathlib import Path

BGNSTR, STRNAME, ENDSTR = 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, BOX = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D
ENDEL, SNAME, COLROW, ENDLIB, HEADER = 0x11, 0x12, 0x13, 0x04, 0x00
SHAPES = (BOUNDARY, PATH, TEXT, BOX)


class LayoutCountError(ValueError):
    pass


def _name(data: bytes) -> str:
    return data.rstrip(b"\0").decode("ascii", "replace")


def structures(data: bytes) -> dict:
    """{structure name: (own shapes, [(placed name, copies)])} of GDSII bytes."""
    out, cur, ref, pos, first = {}, None, None, 0, True
    while True:
        if pos + 4 > len(data):
            raise LayoutCountError("GDS ends before ENDLIB")
        n, rtype = struct.unpack(">HB", data[pos:pos + 3])
        if n < 4 or pos + n > len(data):
            raise LayoutCountError(f"bad record length {n} at byte {pos}")
        if first and rtype != HEADER:
            raise LayoutCountError("not a GDSII file (no HEADER record)")
        first = False
        body = data[pos + 4:pos + n]
        pos += n
        if rtype == ENDLIB:
            break
        if rtype == BGNSTR:
            cur = [None, 0, []]
        elif rtype == STRNAME and cur is not None:
            cur[0] = _name(body)
        elif rtype == ENDSTR and cur is not None:
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is None:
            continue
        elif rtype in SHAPES:
            cur[1] += 1
        elif rtype in (SREF, AREF):
            ref = [None, 1]
            cur[2].append(ref)
        elif rtype == SNAME and ref is not None:
            ref[0] = _name(body)
        elif rtype == COLROW and ref is not None:
            cols, rows = struct.unpack(">hh", body[:4])
            ref[1] = cols * rows
        elif rtype == ENDEL:
            ref = None
    return {k: (own, [tuple(r) for r in refs]) for k, (own, refs) in out.items()}


def flat_shapes(path) -> int:
    """Shapes of the file's top structures, flattened (see the module text)."""
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise LayoutCountError(f"cannot read {path}: {e}") from None
    try:
        sts = structures(data)
    except LayoutCountError as e:
        raise LayoutCountError(f"{path}: {e}") from None
    memo = {}

    def flat(name, seen=()):
        if name not in sts:
            raise LayoutCountError(f"{path}: places structure {name!r}, which it does not hold")
        if name in seen:
            raise LayoutCountError(f"{path}: structure {name!r} places itself")
        if name not in memo:
            own, refs = sts[name]
            memo[name] = own + sum(k * flat(s, seen + (name,)) for s, k in refs)
        return memo[name]
    placed = {s for _, refs in sts.values() for s, _ in refs}
    return sum(flat(t) for t in sts if t not in placed)


def mag_rects(path, _seen=()) -> int:
    """Rectangles of a .mag file, its used cells flattened (see the module text)."""
    path = Path(path).resolve()
    if path in _seen:
        raise LayoutCountError(f"{path}: uses itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise LayoutCountError(f"cannot read {path}: {e}") from None
    total, use = 0, None
    for line in lines:
        f = line.split()
        if not f:
            continue
        if f[0] == "rect":
            total += 1
        elif f[0] == "use":
            if len(f) < 2:
                raise LayoutCountError(f"{path}: unreadable line {line!r}")
            folder = Path(f[3]) if len(f) > 3 else path.parent
            use = mag_rects(folder / f"{f[1]}.mag", _seen + (path,))
            total += use
        elif f[0] == "array" and use is not None:
            m = re.fullmatch(r"array (-?\d+) (-?\d+) -?\d+ (-?\d+) (-?\d+) -?\d+", line.strip())
            if not m:
                raise LayoutCountError(f"{path}: unreadable line {line!r}")
            xlo, xhi, ylo, yhi = map(int, m.groups())
            total += use * ((abs(xhi - xlo) + 1) * (abs(yhi - ylo) + 1) - 1)
        elif f[0] in ("timestamp", "transform", "box"):
            continue
        else:
            use = None
    return total

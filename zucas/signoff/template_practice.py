"""Template practice gate (the specification, section 3.3) on Magic .mag files.

    python -m zucas.signoff.template_practice [--mag DIR] [FILE.mag ...]

With no FILE, every cell of zucas/cells.py (taps and fills included) is read from DIR
(default library/mag). Exit status 0 only if every file passes; 1 if any fails or could not
be checked.

Rules, each on the file as written (no Magic run; every number from zucas/tech.py):
1. Licons: every diffusion node holds at least tech.MIN_DIFF_LICONS (2) licons. A diffusion
   node is a connected piece (shared edge of positive length, not a corner) of one diffusion
   family, channels (nmos, pmos) excluded, so gates split it: ndiff+ndiffc, pdiff+pdiffc,
   psubdiff+psubdiffcont (p tap), nsubdiff+nsubdiffcont (n tap). Its licons are counted as
   Magic's cifoutput cuts each connected contact area (tech.LICON_CIF_CUT, the kit's
   `squares-grid 0 170 170`): n = floor((L - 2 border + spacing) / (size + spacing)) along x and
   along y, licons = nx * ny. (Checked against Magic: 0.17 x 0.17 um gives 1, 0.17 x 0.505 gives
   1, 0.17 x 0.51 gives 2.) The synthesiser draws every licon as its own 0.17 um square, so
   this equals one licon per drawn contact square there. A contact area that is not a
   rectangle is not counted: it fails the file.
2. Poly pads: every poly contact pad is at most tech.POLY_PAD_H_MAX (0.27 um, the thesis's PH)
   tall. For each connected polycont area, with x range [x0, x1] of its bounding box: the pad
   is the poly (poly, polycont, nmos, pmos merged) that covers all of [x0, x1]; its height is
   the vertical extent of the run of such poly that is contiguous with the contact.
3. li1 pins: every port label on locali lies over at least tech.MIN_PIN_CROSSINGS (2) crossings
   of the routing tracks (x = track_x_offset + k track_x_pitch, y = track_y_offset +
   k track_y_pitch, from the cell's origin, the lower-left of FIXED_BBOX; tech.TEMPLATE). A
   crossing counts when the square of an mcon (RULES ct.1, 0.17 um) centred on it lies inside
   the label's rectangle and on the li1 (locali and the contacts of its plane) of the one
   connected li1 piece the label lies on. A label over no li1 or over two li1 pieces fails.
   A registry cell (zucas/cells.py, by the file name) must have an li1 pin for every signal
   port.
4. Grid: every coordinate (rect lines, label rectangles, FIXED_BBOX and MASKHINTS_*
   properties) is a whole number of tech.GRID_UM (0.005 um). A coordinate's length is
   tech.MAG_LAMBDA_UM times n/d of the file's `magscale n d` (none: 1 1).

Could not run (a failure, never a pass): a missing, empty or garbled file, a line or layer
the parser does not know, a file with no `<< end >>`, no FIXED_BBOX, a use of another cell
(not flattened here).
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from zucas import tech
from zucas.rectarea import union_area
from zucas.cells import CELLS, BY_NAME, PLANNED
from zucas.tech import TEMPLATE as T, RULES

ROOT = Path(__file__).resolve().parents[2]
MAGDIR = ROOT / "library" / "mag"


def _f(v) -> Fraction:
    return Fraction(str(v))


GRID = _f(tech.GRID_UM)
LAMBDA = _f(tech.MAG_LAMBDA_UM)
PAD_H_MAX = _f(tech.POLY_PAD_H_MAX)
MCON = _f(RULES["ct.1"])
CUT_BORDER, CUT_SIZE, CUT_SPACE = (_f(v) for v in tech.LICON_CIF_CUT)

# Magic types of the sky130A tech file this gate knows, by role.
DIFF_FAMILIES = {
    "n diffusion": ("ndiff", "ndiffc"),
    "p diffusion": ("pdiff", "pdiffc"),
    "p tap": ("psubdiff", "psubdiffcont"),
    "n tap": ("nsubdiff", "nsubdiffcont"),
}
DIFF_CONTACTS = {fam[1] for fam in DIFF_FAMILIES.values()}
CHANNELS = ("nmos", "pmos")
POLY = ("poly", "polycont", "nmos", "pmos")
LI1 = ("locali", "viali", "polycont") + tuple(sorted(DIFF_CONTACTS))
KNOWN = set(POLY) | set(LI1) | {t for fam in DIFF_FAMILIES.values() for t in fam} | \
    {"nwell", "pwell", "metal1"}
LABEL_LAYERS = KNOWN
PROPERTY_COORDS = re.compile(r"^(FIXED_BBOX|MASKHINTS_[A-Za-z0-9_]+)$")
PROPERTY_TEXT = {"LEFclass", "LEFsite", "LEFsymmetry"}
POWER = {"VPWR", "VGND", "VPB", "VNB"}

INT = r"(-?\d+)"
RECT_RE = re.compile(rf"^rect {INT} {INT} {INT} {INT}$")
FLABEL_RE = re.compile(rf"^flabel (\S+) (?:s )?{INT} {INT} {INT} {INT} -?\d+ \S+ \d+ -?\d+ -?\d+ -?\d+ (\S+)$")
RLABEL_RE = re.compile(rf"^rlabel (\S+) (?:s )?{INT} {INT} {INT} {INT} -?\d+ (\S+)$")
PORT_RE = re.compile(r"^port \d+ \S+( \S+)*$")


class CouldNotRun(Exception):
    """The file could not be checked: a failure, never a pass."""


@dataclass
class Label:
    layer: str
    rect: tuple
    text: str
    port: bool = False


@dataclass
class Mag:
    path: str
    unit: Fraction                 # um per coordinate unit
    layers: dict                   # type -> [(x0, y0, x1, y1)] in file units
    labels: list
    bbox: tuple
    coords: list                   # (value, where) of every coordinate


def parse(text: str, path="mag") -> Mag:
    """Read a .mag completely; anything it does not know raises CouldNotRun."""
    lines = text.splitlines()
    if not any(l.strip() for l in lines):
        raise CouldNotRun(f"{path}: empty file")
    if lines[0].strip() != "magic":
        raise CouldNotRun(f"{path}: line 1 is {lines[0]!r}, not 'magic'")
    tech_seen, scale, section = False, None, None
    layers, labels, coords, bbox, ended = {}, [], [], None, False
    for no, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        where = f"{path}:{no}"
        if not line:
            continue
        if ended:
            raise CouldNotRun(f"{where}: text after '<< end >>': {line!r}")
        m = re.fullmatch(r"<< (\S+) >>", line)
        if m:
            name = m.group(1)
            if name == "end":
                ended = True
            elif name in ("labels", "properties") or name in KNOWN:
                if not tech_seen:
                    raise CouldNotRun(f"{where}: section before the 'tech' line")
                section = name
                if name in KNOWN:
                    layers.setdefault(name, [])
            else:
                raise CouldNotRun(f"{where}: unknown layer or section {name!r}")
            continue
        if section is None:
            if line == "tech sky130A":
                tech_seen = True
            elif line.startswith("tech "):
                raise CouldNotRun(f"{where}: {line!r}: only sky130A is known")
            elif (m := re.fullmatch(r"magscale (\d+) (\d+)", line)):
                n, d = int(m.group(1)), int(m.group(2))
                if n <= 0 or d <= 0 or scale is not None:
                    raise CouldNotRun(f"{where}: bad or repeated magscale {line!r}")
                scale = Fraction(n, d)
            elif re.fullmatch(r"timestamp \d+", line):
                pass
            else:
                raise CouldNotRun(f"{where}: unreadable header line {line!r}")
            continue
        if section in KNOWN:
            m = RECT_RE.match(line)
            if not m:
                raise CouldNotRun(f"{where}: unreadable line in << {section} >>: {line!r}")
            r = tuple(int(v) for v in m.groups())
            if r[2] <= r[0] or r[3] <= r[1]:
                raise CouldNotRun(f"{where}: empty rectangle {line!r}")
            layers[section].append(r)
            coords += [(v, where) for v in r]
        elif section == "labels":
            m = FLABEL_RE.match(line) or RLABEL_RE.match(line)
            if m:
                layer = m.group(1)
                if layer not in LABEL_LAYERS:
                    raise CouldNotRun(f"{where}: label on unknown layer {layer!r}")
                r = tuple(int(v) for v in m.groups()[1:5])
                if r[2] < r[0] or r[3] < r[1]:
                    raise CouldNotRun(f"{where}: inverted label rectangle {line!r}")
                labels.append(Label(layer, r, m.group(6)))
                coords += [(v, where) for v in r]
            elif PORT_RE.match(line):
                if not labels:
                    raise CouldNotRun(f"{where}: port line with no label before it")
                labels[-1].port = True
            else:
                raise CouldNotRun(f"{where}: unreadable label line {line!r}")
        elif section == "properties":
            f = line.split()
            if len(f) < 3 or f[0] != "string":
                raise CouldNotRun(f"{where}: unreadable property line {line!r}")
            if PROPERTY_COORDS.match(f[1]):
                # FIXED_BBOX: one rectangle; MASKHINTS_*: one or more (four coordinates each)
                n = len(f) - 2
                if n < 4 or n % 4 or (f[1] == "FIXED_BBOX" and n != 4) or \
                        not all(re.fullmatch(INT, v) for v in f[2:]):
                    raise CouldNotRun(f"{where}: property {f[1]} is not "
                                      f"{'four coordinates' if f[1] == 'FIXED_BBOX' else 'rectangles of four coordinates'}")
                vals = tuple(int(v) for v in f[2:])
                coords += [(v, where) for v in vals]
                if f[1] == "FIXED_BBOX":
                    bbox = vals
            elif f[1] not in PROPERTY_TEXT:
                raise CouldNotRun(f"{where}: unknown property {f[1]!r}")
    if not tech_seen:
        raise CouldNotRun(f"{path}: no 'tech sky130A' line")
    if not ended:
        raise CouldNotRun(f"{path}: no '<< end >>' line (file cut short?)")
    if bbox is None:
        raise CouldNotRun(f"{path}: no FIXED_BBOX property (the tracks' origin)")
    unit = LAMBDA * (scale if scale is not None else 1)
    return Mag(str(path), unit, layers, labels, bbox, coords)


# ------------------------------------------------------------------------------ geometry
def _touch(a, b):
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def components(rects):
    """Groups of rects joined by shared edges of positive length or overlaps."""
    n = len(rects)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    order = sorted(range(n), key=lambda i: rects[i][0])
    for a_pos, i in enumerate(order):
        a = rects[i]
        for k in order[a_pos + 1:]:
            b = rects[k]
            if b[0] > a[2]:
                break
            if _touch(a, b):
                parent[find(i)] = find(k)
    groups = {}
    for i in range(n):
        groups.setdefault(find(i), []).append(rects[i])
    return list(groups.values())


def _x_covered(rects, ya, yb, x0, x1):
    """Whether rects spanning the slab [ya, yb] cover [x0, x1] in x."""
    spans = sorted((r[0], r[2]) for r in rects if r[1] <= ya and r[3] >= yb and r[2] > x0 and r[0] < x1)
    cur = x0
    for a, b in spans:
        if a > cur:
            return False
        cur = max(cur, b)
        if cur >= x1:
            return True
    return cur >= x1


def covers(rects, box):
    """Whether the union of rects covers box (x0, y0, x1, y1)."""
    x0, y0, x1, y1 = box
    ys = sorted({y0, y1} | {v for r in rects for v in (r[1], r[3]) if y0 < v < y1})
    return all(_x_covered(rects, a, b, x0, x1) for a, b in zip(ys, ys[1:]))


def bbox_of(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def cuts_along(length_um: Fraction) -> int:
    """Licons Magic's cifoutput places along one side of a contact area."""
    return max(0, (length_um - 2 * CUT_BORDER + CUT_SPACE) // (CUT_SIZE + CUT_SPACE))


def pad_extent(poly, contact):
    """(bottom, top) of the poly covering the contact's whole x range, contiguous with it."""
    x0, y0, x1, y1 = contact
    col = [r for r in poly if r[2] > x0 and r[0] < x1]
    ys = sorted({v for r in col for v in (r[1], r[3])})
    slabs = [(a, b, _x_covered(col, a, b, x0, x1)) for a, b in zip(ys, ys[1:])]
    inside = [i for i, (a, b, ok) in enumerate(slabs) if a < y1 and b > y0]
    if not inside or not all(slabs[i][2] for i in inside):
        return None
    lo, hi = min(inside), max(inside)
    while lo > 0 and slabs[lo - 1][2] and slabs[lo - 1][1] == slabs[lo][0]:
        lo -= 1
    while hi + 1 < len(slabs) and slabs[hi + 1][2] and slabs[hi + 1][0] == slabs[hi][1]:
        hi += 1
    return slabs[lo][0], slabs[hi][1]


def _tracks(lo, hi, offset, pitch):
    """Track positions t = offset + k pitch with lo <= t <= hi (Fractions, um)."""
    k = (lo - offset) // pitch
    out = []
    while True:
        t = offset + k * pitch
        if t > hi:
            return out
        if t >= lo:
            out.append(t)
        k += 1


# ------------------------------------------------------------------------------ the rules
@dataclass
class Result:
    path: str
    failures: list = field(default_factory=list)
    error: str = ""                # could not run
    nodes: int = 0
    least_licons: int = 0
    licons: int = 0                # licons counted: diffusion nodes and poly pads
    pads: int = 0
    tallest_pad_um: Fraction = Fraction(0)
    pins: int = 0
    least_crossings: int = 0
    coords: int = 0

    @property
    def ok(self):
        return not self.error and not self.failures

    def summary(self) -> str:
        name = Path(self.path).name
        if self.error:
            return f"FAIL {name}: could not run: {self.error}"
        parts = [f"{self.nodes} diffusion nodes" + (f" (fewest licons on one: {self.least_licons})"
                                                     if self.nodes else ""),
                 f"{self.pads} poly pads" + (f" (tallest {float(self.tallest_pad_um):.3f} um)"
                                             if self.pads else ""),
                 f"{self.pins} li1 pins" + (f" (fewest crossings under one: {self.least_crossings})"
                                            if self.pins else ""),
                 f"{self.coords} coordinates"]
        head = f"{'PASS' if self.ok else 'FAIL'} {name}: " + ", ".join(parts)
        return "\n".join([head] + [f"  {f}" for f in self.failures])


def _um(v, unit):
    return f"{float(v * unit):.4f}".rstrip("0").rstrip(".")


def _box_um(r, unit):
    return "(" + ", ".join(_um(v, unit) for v in r) + ") um"


def check_licons(mag: Mag, res: Result):
    u = mag.unit
    least = None
    for fam, (diff, cont) in DIFF_FAMILIES.items():
        rects = [(r, t) for t in (diff, cont) for r in mag.layers.get(t, [])]
        if not rects:
            continue
        groups = components([r for r, _ in rects])
        conts = set(mag.layers.get(cont, []))
        for g in groups:
            res.nodes += 1
            n = 0
            for area in components([r for r in g if r in conts]):
                bb = bbox_of(area)
                if union_area(area) != (bb[2] - bb[0]) * (bb[3] - bb[1]):
                    res.failures.append(f"licons: {cont} area at {_box_um(bb, u)} is not a "
                                        "rectangle; its licons are not counted")
                    continue
                n += cuts_along((bb[2] - bb[0]) * u) * cuts_along((bb[3] - bb[1]) * u)
            res.licons += n
            least = n if least is None else min(least, n)
            if n < tech.MIN_DIFF_LICONS:
                res.failures.append(f"licons: {fam} node at {_box_um(bbox_of(g), u)} has {n} "
                                    f"licon{'s' if n != 1 else ''}, needs at least "
                                    f"{tech.MIN_DIFF_LICONS}")
    res.least_licons = least or 0


def check_pads(mag: Mag, res: Result):
    u = mag.unit
    poly = [r for t in POLY for r in mag.layers.get(t, [])]
    for area in components(mag.layers.get("polycont", [])):
        res.pads += 1
        bb = bbox_of(area)
        if union_area(area) == (bb[2] - bb[0]) * (bb[3] - bb[1]):
            res.licons += cuts_along((bb[2] - bb[0]) * u) * cuts_along((bb[3] - bb[1]) * u)
        else:
            res.failures.append(f"pad: polycont area at {_box_um(bb, u)} is not a rectangle")
        ext = pad_extent(poly, bb)
        if ext is None:
            res.failures.append(f"pad: polycont at {_box_um(bb, u)} is not covered by poly")
            continue
        h = (ext[1] - ext[0]) * u
        res.tallest_pad_um = max(res.tallest_pad_um, h)
        if h > PAD_H_MAX:
            res.failures.append(f"pad: the poly pad of the polycont at {_box_um(bb, u)} is "
                                f"{float(h):.3f} um tall (poly covering the contact's x range "
                                f"from y {_um(ext[0], u)} to {_um(ext[1], u)}), at most "
                                f"{tech.POLY_PAD_H_MAX} um")


def check_pins(mag: Mag, res: Result, cell=None):
    u = mag.unit
    li = [r for t in LI1 for r in mag.layers.get(t, [])]
    pieces = components(li)
    ox, oy = mag.bbox[0] * u, mag.bbox[1] * u
    half = MCON / 2
    least = None
    pins = [l for l in mag.labels if l.layer == "locali" and l.port]
    for lab in pins:
        res.pins += 1
        x0, y0, x1, y1 = lab.rect
        on = [p for p in pieces if any(min(r[2], x1) > max(r[0], x0) and
                                       min(r[3], y1) > max(r[1], y0) for r in p)]
        if len(on) != 1:
            res.failures.append(f"pin {lab.text}: label {_box_um(lab.rect, u)} lies on "
                                f"{len(on)} li1 pieces, not one")
            least = 0
            continue
        n = 0
        for tx in _tracks(x0 * u + half - ox, x1 * u - half - ox,
                          _f(T.track_x_offset), _f(T.track_x_pitch)):
            for ty in _tracks(y0 * u + half - oy, y1 * u - half - oy,
                              _f(T.track_y_offset), _f(T.track_y_pitch)):
                sq = ((tx + ox - half) / u, (ty + oy - half) / u,
                      (tx + ox + half) / u, (ty + oy + half) / u)
                if covers(on[0], sq):
                    n += 1
        least = n if least is None else min(least, n)
        if n < tech.MIN_PIN_CROSSINGS:
            res.failures.append(f"pin {lab.text}: li1 label {_box_um(lab.rect, u)} covers {n} "
                                f"routing-track crossing{'s' if n != 1 else ''} (an mcon "
                                f"square on the label and its li1), needs at least "
                                f"{tech.MIN_PIN_CROSSINGS}")
    res.least_crossings = least or 0
    if cell is not None:
        have = {l.text for l in pins}
        for p in cell.ports:
            if p not in POWER and p not in have:
                res.failures.append(f"pin {p}: the cell's signal port has no li1 pin label")


def check_grid(mag: Mag, res: Result):
    res.coords = len(mag.coords)
    for v, where in mag.coords:
        q = v * mag.unit / GRID
        if q.denominator != 1:
            res.failures.append(f"grid: {where}: coordinate {v} ({float(v * mag.unit):.4f} um) "
                                f"is off the {tech.GRID_UM} um grid")


def registry_cell(path):
    name = Path(path).stem
    if name in BY_NAME:
        return BY_NAME[name]
    return {c.name: c for c in PLANNED}.get(name)


def check_text(text: str, path="mag", cell=None) -> Result:
    res = Result(str(path))
    try:
        mag = parse(text, path)
    except CouldNotRun as e:
        res.error = str(e)
        return res
    try:
        check_licons(mag, res)
        check_pads(mag, res)
        check_pins(mag, res, cell)
        check_grid(mag, res)
    except Exception as e:          # a crash is a failure, never a pass
        res.error = f"crash: {type(e).__name__}: {e}"
    return res


def check_file(path) -> Result:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        res = Result(str(path))
        res.error = f"cannot read {path}: {e}"
        return res
    return check_text(text, path, registry_cell(path))


def library_files(magdir=MAGDIR):
    return [Path(magdir) / f"{c.name}.mag" for c in CELLS]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mag", default=str(MAGDIR),
                    help="folder of the cells of zucas/cells.py (when no FILE is named)")
    ap.add_argument("files", nargs="*")
    a = ap.parse_args(argv)
    files = [Path(f) for f in a.files] or library_files(a.mag)
    results = [check_file(f) for f in files]
    for r in results:
        print(r.summary())
    bad = [Path(r.path).name for r in results if not r.ok]
    print(f"template practice gate: {len(results) - len(bad)}/{len(results)} files pass"
          + (f"; failing: {' '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

"""Row-boundary DRC gate (the specification, section 10.2; issue 13, section 4): every ordered
pair of row cells across both kinds of row edge, at every alignment of their vertical edges,
checked flattened by Magic drc(full) and the kit's KLayout deck (every rule group on). Both
tools must report zero.

    python -m zucas.signoff.row_boundaries --mag library/mag --run build/row-boundaries [CELL...]

Row cells: every cell of zucas/cells.py of kind logic, tap or fill (CELL narrows the list).
A case is (lower cell a, upper cell b, row edge, offset, b mirrored in X or not). Its block
has two rows, each cell between two tap_1 (as the rows of a block stand): `tap a tap` below,
`tap b tap` above, the upper row flipped in Y against the lower one (rows share their rails):
- across VPWR: the lower row as drawn, the upper row flipped (their VPWR rails meet);
- across VGND: the lower row flipped, the upper row as drawn (their VGND rails meet).
Offsets (upper edge, lower edge): b's left edge on a's left (LL) or right (LR) edge, or b's
right edge on a's left (RL) or right (RR) edge; LR and RL put the cells corner to corner, with
the two rows' taps at the other two corners. With b also mirrored in X, every vertical edge
of each cell, in either orientation, meets every vertical edge of the other (the placer may
mirror any cell in X; a whole block mirrored in X is the same check).

Few tool runs: all blocks of one row edge stand in one layout, each GAP_X (x) or GAP_ROWS rows
(y) from the next, so that no rule reaches from one block to another (the widest reach is the
latch-up rules' distance to a tap, TAP_REACH); the two layouts are flattened and checked side
by side. Each reported error (Magic's every box, the deck's every item) is mapped back to the
one block whose area, grown by MARGIN, holds it, and named by the cells of that block it
touches. An error that maps to no block, an error box or item that cannot be read, a missing
cell, a tool that does not run or a report without its counts fails the gate.
"""
import argparse
import concurrent.futures
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zucas import tech
from zucas.cells import BY_NAME, BY_SHORT, CELLS
from zucas.signoff import klayout_drc, magic_drc
from zucas.signoff.views import MAX_PROCS, ROOT, SignoffError

TAP = BY_SHORT["tap_1"].name
ROW_KINDS = ("logic", "tap", "fill")
BOUNDARIES = ("VPWR", "VGND")
OFFSETS = ("LL", "LR", "RL", "RR")
ROW_H = magic_drc.ROW_H
# Space between blocks: at least the tap reach (LU.2/LU.3: no tap of one block may stand within
# reach of another block's diffusion), on the site grid; in y an even number of rows (the rows'
# flips alternate, so every block of a layout stands alike).
SITE = tech.du(tech.TEMPLATE.site_w)
TAP_REACH = tech.du(tech.TEMPLATE.tap_reach)
GAP_X = -(-TAP_REACH // SITE) * SITE                    # 15.18 um
GAP_ROWS = 2 * -(-TAP_REACH // (2 * ROW_H))              # 4 rows, 19.2 um
# An error belongs to a block if it lies inside the block's cell boxes grown by MARGIN (the
# cells draw at most 0.24 um past their boxes: the rails); far less than half a gap.
MARGIN = tech.du(2.0)
BLOCKS_PER_LINE = 64        # blocks side by side before the next line of blocks (a count)


def short(name: str) -> str:
    return BY_NAME[name].short if name in BY_NAME else name.split("__")[-1]


@dataclass(frozen=True)
class Case:
    lower: str           # cell names
    upper: str
    boundary: str        # "VPWR" or "VGND"
    offset: str          # "LL", "LR", "RL", "RR": upper's edge on lower's edge
    mirror: bool         # upper cell mirrored in X

    def label(self) -> str:
        return (f"{short(self.lower)} / {short(self.upper)}{' (mirrored in X)' if self.mirror else ''}"
                f" across {self.boundary}, {self.offset}")


def row_cells(shorts=None) -> list:
    """Names of the row cells (kind logic, tap or fill), in zucas/cells.py order; `shorts`
    narrows the list (unknown or non-row names are refused)."""
    if shorts is None:
        return [c.name for c in CELLS if c.kind in ROW_KINDS]
    out = []
    for s in shorts:
        if s not in BY_SHORT or BY_SHORT[s].kind not in ROW_KINDS:
            raise SignoffError(f"'{s}' is not a row cell of zucas/cells.py")
        if BY_SHORT[s].name in out:
            raise SignoffError(f"'{s}' named twice")
        out.append(BY_SHORT[s].name)
    if not out:
        raise SignoffError("no row cell to check")
    return out


def cases(names, boundary: str) -> list:
    return [Case(a, b, boundary, o, m) for a in names for b in names
            for m in (False, True) for o in OFFSETS]


@dataclass
class Block:
    case: Case
    x: int                    # left edge of the block (5 nm units)
    k: int                    # row index of its lower row
    insts: list               # (role, cell, x0, x1, k, mirror) left to right, lower row first
    region: tuple = None      # (x0, y0, x1, y1): cell boxes grown by MARGIN

    @property
    def width(self):
        return max(i[3] for i in self.insts) - self.x


def block_insts(case: Case, width: dict, x: int, k: int) -> list:
    """The six instances of a case's block with its left edge at x, lower row k:
    (role, cell, x0, x1, row, mirror)."""
    a, b, wt = case.lower, case.upper, width[TAP]
    dx = {"LL": 0, "LR": width[a], "RL": -width[b], "RR": width[a] - width[b]}[case.offset]
    xa = x + wt + max(0, -dx)
    xb = xa + dx
    out = []
    for row, cell, xc, mirror in (("lower", a, xa, False), ("upper", b, xb, case.mirror)):
        kk = k if row == "lower" else k + 1
        w = width[cell]
        out += [(f"{row} {short(TAP)} (left)", TAP, xc - wt, xc, kk, False),
                (f"{row} {short(cell)}" + (" (mirrored)" if mirror else ""), cell, xc, xc + w, kk,
                 mirror),
                (f"{row} {short(TAP)} (right)", TAP, xc + w, xc + w + wt, kk, False)]
    return out


def layout(boundary: str, names, magdir: Path):
    """(blocks, boxes): every case of `boundary` over `names`, placed in lines of at most
    BLOCKS_PER_LINE blocks. The lower row of each block is even (as drawn) across VPWR, odd
    (flipped) across VGND; magic_drc.use_lines flips odd rows."""
    magdir = Path(magdir).resolve()
    boxes = {c: magic_drc.mag_bbox(magdir / f"{c}.mag") for c in set(names) | {TAP}}
    width = {c: b[2] - b[0] for c, b in boxes.items()}
    blocks, x, line = [], 0, 0
    first = 0 if boundary == "VPWR" else 1
    for n, case in enumerate(cases(names, boundary)):
        if n and n % BLOCKS_PER_LINE == 0:
            x, line = 0, line + 1
        k = first + line * (2 + GAP_ROWS)
        blk = Block(case, x, k, block_insts(case, width, x, k))
        x0 = min(i[2] for i in blk.insts)
        blk.region = (x0 - MARGIN, k * ROW_H - MARGIN, x0 + blk.width + MARGIN,
                      (k + 2) * ROW_H + MARGIN)
        blocks.append(blk)
        x += blk.width + GAP_X
    return blocks, boxes


def write_mag(name: str, blocks, boxes, magdir: Path, out_dir: Path) -> Path:
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    n = 0
    for blk in blocks:
        for _, cell, x0, _, k, mirror in blk.insts:
            lines += magic_drc.use_lines(cell, n, Path(magdir).resolve(), boxes[cell], x0, k, mirror)
            n += 1
    lines.append("<< end >>")
    p = Path(out_dir) / f"{name}.mag"
    p.write_text("\n".join(lines) + "\n")
    return p


# ---------------------------------------------------------------- reports back to blocks
_NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"({_NUM}),({_NUM})")
_GEOMETRY = ("edge-pair", "edge", "polygon", "box", "path")


def klayout_value_box(text: str):
    """Bounding box (5 nm units) of a KLayout report value (`edge-pair: (x,y;x,y)/(...)`,
    `polygon: (...)`, `box: (...)`, `edge: (...)`, coordinates in um). Raises SignoffError on
    any other value or one without coordinates."""
    kind, _, rest = text.partition(":")
    if kind.strip() not in _GEOMETRY:
        raise SignoffError(f"KLayout report value that is not a shape: {text[:80]!r}")
    body = re.sub(r"\s+", "", rest)
    pts = _POINT.findall(body)
    if not pts or re.sub(rf"{_POINT.pattern}|[;()|/]", "", body):
        raise SignoffError(f"KLayout report value that could not be read: {text[:80]!r}")
    xs = [round(float(x) * tech.UNITS_PER_UM) for x, _ in pts]
    ys = [round(float(y) * tech.UNITS_PER_UM) for _, y in pts]
    return min(xs), min(ys), max(xs), max(ys)


def find_block(blocks, box):
    """The one block whose region holds `box` entirely, or None."""
    x0, y0, x1, y1 = box
    hits = [b for b in blocks if b.region[0] <= x0 and x1 <= b.region[2]
            and b.region[1] <= y0 and y1 <= b.region[3]]
    return hits[0] if len(hits) == 1 else None


def touching(blk: Block, box) -> list:
    """Roles of the block's instances whose box (rows of ROW_H) touches the error box."""
    x0, y0, x1, y1 = box
    out = []
    for role, _, a, b, k, _ in blk.insts:
        if a <= x1 and x0 <= b and k * ROW_H <= y1 and y0 <= (k + 1) * ROW_H:
            out.append(role)
    return out


def where(box) -> str:
    x0, y0, x1, y1 = (tech.um(v) for v in box)
    return f"({x0},{y0};{x1},{y1})"


@dataclass
class LayoutResult:
    name: str
    boundary: str
    blocks: list = field(default_factory=list)
    magic: magic_drc.MagicReport = None
    klayout: klayout_drc.KlayoutReport = None
    failures: list = field(default_factory=list)    # the run, or errors mapped to no block
    dirty: dict = field(default_factory=dict)        # Case -> ["tool rule at box: cells"]


def map_errors(res: LayoutResult):
    """Fill res.dirty (and res.failures for what maps to no block) from the two reports."""
    mag, kl = res.magic, res.klayout
    if mag.count and not mag.boxes:
        res.failures.append(f"{res.name}: Magic counted {mag.count} errors but gave no box")
    for why, n in mag.rules.items():
        got = len(mag.boxes.get(why, []))
        if got != n:
            res.failures.append(f"{res.name}: Magic listed {n} boxes of '{why}', printed {got}")
    errors = [("Magic", why, b) for why, bs in mag.boxes.items() for b in bs]
    for cat, vals in kl.values:
        if not vals:
            res.failures.append(f"{res.name}: KLayout item of {cat} without a shape")
            continue
        try:
            bs = [klayout_value_box(v) for v in vals]
        except SignoffError as e:
            res.failures.append(f"{res.name}: {e}")
            continue
        errors.append(("KLayout", cat, (min(b[0] for b in bs), min(b[1] for b in bs),
                                        max(b[2] for b in bs), max(b[3] for b in bs))))
    for tool, rule, box in errors:
        blk = find_block(res.blocks, box)
        if blk is None:
            res.failures.append(f"{res.name}: {tool} {rule} at {where(box)} lies in no block")
            continue
        res.dirty.setdefault(blk.case, []).append(
            f"{tool} {rule} at {where(box)}: {', '.join(touching(blk, box)) or 'no cell'}")


def check_layout(boundary: str, names, magdir: Path, run_dir: Path) -> LayoutResult:
    """Build, flatten and check the layout of one row edge in run_dir/rows_<boundary>."""
    name = f"rows_{boundary.lower()}"
    d = Path(run_dir).resolve() / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    res = LayoutResult(name, boundary)
    try:
        res.blocks, boxes = layout(boundary, names, magdir)
        mag = write_mag(name, res.blocks, boxes, magdir, d)
        gds = d / f"{name}_flat.gds"
        res.magic = magic_drc.run_magic_drc(mag, gds, boxes="all")
        res.klayout = klayout_drc.run(gds, f"{name}_flat", d / f"{name}.lyrdb")
    except SignoffError as e:
        res.failures.append(f"{name}: {e}")
        return res
    if res.klayout.categories <= 0:
        res.failures.append(f"{name}: KLayout report has 0 rule categories (nothing checked)")
    map_errors(res)
    return res


@dataclass
class GateResult:
    names: list
    layouts: list

    @property
    def cases(self) -> list:
        return [b.case for r in self.layouts for b in r.blocks]

    @property
    def dirty(self) -> dict:
        out = {}
        for r in self.layouts:
            out.update(r.dirty)
        return out

    @property
    def failures(self) -> list:
        return [f for r in self.layouts for f in r.failures]

    @property
    def ok(self) -> bool:
        want = len(self.names) ** 2 * len(OFFSETS) * 2
        return (not self.failures and not self.dirty and len(self.layouts) == len(BOUNDARIES)
                and all(len(r.blocks) == want for r in self.layouts))

    def summary(self) -> str:
        s = []
        for r in self.layouts:
            head = f"{r.name}: {len(r.blocks)} blocks across {r.boundary}"
            if r.magic:
                head += f"; magic drc(full) errors={r.magic.count}"
            if r.klayout:
                head += f"; klayout categories={r.klayout.categories} items={r.klayout.count}"
            s.append(head)
            for case, errs in r.dirty.items():
                s.append(f"  DIRTY {case.label()}")
                s += [f"    {e}" for e in errs[:6]]
                if len(errs) > 6:
                    s.append(f"    ... {len(errs) - 6} more")
            s += [f"  FAIL {f}" for f in r.failures]
        n = len(self.cases)
        s.append(f"row-boundary gate: {n - len(self.dirty)}/{n} cases clean in both tools"
                 + ("" if self.ok else "; FAILED"))
        return "\n".join(s)


def gate(magdir, run_dir, shorts=None, procs: int = MAX_PROCS) -> GateResult:
    """Both row edges' layouts over the row cells (or `shorts`), checked side by side."""
    names = row_cells(shorts)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(procs, MAX_PROCS))) as ex:
        layouts = list(ex.map(lambda b: check_layout(b, names, Path(magdir), Path(run_dir)),
                              BOUNDARIES))
    return GateResult(names, layouts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--mag", default=str(ROOT / "library" / "mag"))
    ap.add_argument("--run", default=str(ROOT / "build" / "row-boundaries"))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        res = gate(a.mag, a.run, a.cells or None)
    except SignoffError as e:
        print(f"row-boundary gate: FAILED: {e}", file=sys.stderr)
        return 1
    print(res.summary())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())

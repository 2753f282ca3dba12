"""DRC gate: each cell placed between tap cells in a 3-row array with mirrored rows, one
array of all cells side by side between taps, and the abutment arrays (every ordered pair of
row cells abutted); each array flattened, then Magic `drc(full)` and the kit's KLayout deck
(every rule group on). Both tools must report zero.

    python -m zucas.signoff.magic_drc --mag library/mag --run build/signoff-views/drc [CELL...]

Rows of a cell's array: tap_1 | cell | cell mirrored in X | tap_1; rows 0 and 2 as drawn,
row 1 flipped in Y (rows share their rails). Without CELL: every cell of zucas/cells.py.

Abutment arrays (drc_pairs_<k>): the tap cell's nwell reaches past its sides, so an array
that puts a tap at every cell's left edge hides a cell whose nwell stops short of that edge.
The nodes (cell, mirrored in X) of every non-tap row cell (logic cells and fills) form a
complete directed graph with self-loops; one closed walk uses each edge once, so each ordered
pair (a, b) stands once with a's right edge against b's left edge. The walk is cut into pieces of at most RUN_MAX (or one
pair, if two cells alone are wider) between taps, each piece starting with the cell the
previous one ended with (no pair is lost at a tap); consecutive pieces fill arrays of at most
PAIR_ARRAY_CELLS cells, 3 mirrored rows each.
"""
import argparse
import concurrent.futures
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zucas import tech
from zucas.cells import BY_SHORT, CELLS
from zucas.signoff import klayout_drc
from zucas.signoff.views import MAX_PROCS, ROOT, SignoffError, magic_guard, mag_rects, run_magic

SCRIPT = ROOT / "scripts" / "magic" / "drc_array.tcl"
ROW_H = tech.du(tech.TEMPLATE.height)          # 960 units of 5 nm
N_ROWS = 3
TAP = "tap_1"
# Longest run of cells between two taps in the all-cells array (tap edge to tap edge).
# Kept well under TAP_MAX_SPACING so the array itself never trips the latch-up rule.
RUN_MAX = tech.du(tech.TAP_MAX_SPACING) // 2
# Logic cells per row of one abutment array (a count): more pairs make more arrays, which run
# MAX_PROCS at a time. The KLayout deck took about 5 s an array up to ~100 cells here, so a
# few larger arrays cost less than many small ones.
PAIR_ARRAY_CELLS = 96


def mag_bbox(path: Path):
    """FIXED_BBOX of a .mag (5 nm units); refuses a file without `magscale 1 2` or bbox."""
    if not path.is_file():
        raise SignoffError(f"missing {path}")
    txt = path.read_text()
    if not re.search(r"^magscale 1 2$", txt, re.M):
        raise SignoffError(f"{path}: no 'magscale 1 2' line; units unknown")
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", txt, re.M)
    if not m:
        raise SignoffError(f"{path}: no FIXED_BBOX property")
    x0, y0, x1, y1 = map(int, m.groups())
    if y1 - y0 != ROW_H:
        raise SignoffError(f"{path}: height {tech.um(y1 - y0)} um, not {tech.um(ROW_H)} um")
    if x1 <= x0:
        raise SignoffError(f"{path}: empty FIXED_BBOX")
    return x0, y0, x1, y1


def use_lines(cell: str, n: int, magdir: Path, box, x: int, k: int, mirror: bool = False) -> list:
    """The .mag lines of instance n of `cell` (FIXED_BBOX `box`) with its left edge at x in
    row k: even rows as drawn, odd rows flipped in Y (rows share their rails); mirror: in X."""
    x0, y0, x1, y1 = box
    a, c = (-1, x + x1) if mirror else (1, x - x0)      # local bbox -> [x, x+w]
    e, f = (-1, (k + 1) * ROW_H + y0) if k % 2 else (1, k * ROW_H - y0)
    return [f"use {cell} {cell}_{n} {magdir}", "timestamp 0",
            f"transform {a} 0 {c} 0 {e} {f}", f"box {x0} {y0} {x1} {y1}"]


def array_mag(name: str, magdir: Path, row: list, out_dir: Path, n_rows: int = N_ROWS) -> Path:
    """Write <out_dir>/<name>.mag: `row` is a list of (cell name, mirror_x) placed left to
    right from x=0; rows alternate as drawn / flipped in Y. Returns the file's path."""
    magdir = Path(magdir).resolve()
    boxes = {c: mag_bbox(magdir / f"{c}.mag") for c, _ in row}
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    n = 0
    for k in range(n_rows):
        x = 0
        for cell, mirror in row:
            lines += use_lines(cell, n, magdir, boxes[cell], x, k, mirror)
            n += 1
            x += boxes[cell][2] - boxes[cell][0]
    lines.append("<< end >>")
    p = Path(out_dir) / f"{name}.mag"
    p.write_text("\n".join(lines) + "\n")
    return p


def cell_row(short: str) -> list:
    tap, cell = BY_SHORT[TAP].name, BY_SHORT[short].name
    return [(tap, False), (cell, False), (cell, True), (tap, False)]


def all_cells_row(magdir: Path, shorts) -> list:
    """tap | every non-tap cell side by side | tap, with a tap added before a run grows past
    RUN_MAX."""
    tap = BY_SHORT[TAP].name
    row, run = [(tap, False)], 0
    for s in shorts:
        name = BY_SHORT[s].name
        x0, _, x1, _ = mag_bbox(Path(magdir) / f"{name}.mag")
        if run and run + (x1 - x0) > RUN_MAX:
            row.append((tap, False))
            run = 0
        row.append((name, False))
        run += x1 - x0
    row.append((tap, False))
    return row


def pair_walk(nodes) -> list:
    """Closed walk over the complete directed graph with self-loops on `nodes` (Hierholzer,
    fixed order): each ordered pair (a, b), a == b included, is consecutive exactly once.
    len(walk) == len(nodes)**2 + 1."""
    nodes = list(nodes)
    if not nodes or len(set(nodes)) != len(nodes):
        raise SignoffError(f"pair walk needs distinct nodes, got {nodes!r}")
    nxt = {v: 0 for v in nodes}        # index of the next unused edge v -> nodes[i]
    stack, walk = [nodes[0]], []
    while stack:
        v = stack[-1]
        if nxt[v] < len(nodes):
            stack.append(nodes[nxt[v]])
            nxt[v] += 1
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def walk_pieces(walk, width) -> list:
    """Cut `walk` into pieces whose cells add up to at most RUN_MAX (a piece has at least two
    cells, so a pair wider than RUN_MAX stands alone); each piece starts with the last cell of the one before, so every consecutive pair
    of the walk lies in exactly one piece. `width(node)` in 5 nm units."""
    pieces, s = [], 0
    while s < len(walk) - 1:
        e, run = s + 1, width(walk[s]) + width(walk[s + 1])
        while e + 1 < len(walk) and run + width(walk[e + 1]) <= RUN_MAX:
            e += 1
            run += width(walk[e])
        pieces.append(walk[s:e + 1])
        s = e
    return pieces


def pair_rows(magdir: Path, shorts) -> list:
    """[(array name, row)] of the abutment arrays over the non-tap cells `shorts`: each row is
    tap | piece | tap | piece | ... | tap."""
    names = [BY_SHORT[s].name for s in shorts]
    w = {}
    for n in names:
        x0, _, x1, _ = mag_bbox(Path(magdir) / f"{n}.mag")
        w[n] = x1 - x0
    nodes = [(n, m) for n in names for m in (False, True)]
    pieces = walk_pieces(pair_walk(nodes), lambda node: w[node[0]])
    tap = (BY_SHORT[TAP].name, False)
    rows, row, count = [], [tap], 0
    for p in pieces:
        if count and count + len(p) > PAIR_ARRAY_CELLS:
            rows.append(row)
            row, count = [tap], 0
        row += list(p) + [tap]
        count += len(p)
    rows.append(row)
    return [(f"drc_pairs_{k + 1}", r) for k, r in enumerate(rows)]


def row_pairs(row) -> list:
    """Ordered pairs of abutted non-tap cells in a row: [((cell, mirror), (cell, mirror))]."""
    tap = BY_SHORT[TAP].name
    return [(a, b) for a, b in zip(row, row[1:]) if a[0] != tap and b[0] != tap]


@dataclass
class MagicReport:
    count: int
    rules: dict = field(default_factory=dict)      # why -> number of error boxes
    where: dict = field(default_factory=dict)      # why -> first boxes (um), at most 3
    boxes: dict = field(default_factory=dict)      # why -> every printed box (5 nm units)


def parse_magic(log: str) -> MagicReport:
    """Read the lines drc_array.tcl prints. Raises SignoffError without a count or DONE."""
    m = re.findall(r"^ZUCAS DRC_COUNT (\S*)\s*$", log, re.M)
    if len(m) != 1 or not m[0].isdigit():
        raise SignoffError(f"magic printed no DRC count (found {m!r})")
    if not re.search(r"^ZUCAS DONE ", log, re.M):
        raise SignoffError("magic did not finish the DRC script")
    rep = MagicReport(count=int(m[0]))
    last = None
    for line in log.splitlines():
        r = re.match(r"^ZUCAS DRC_RULE (\d+) (.*)$", line)
        if r:
            last = r.group(2).strip()
            rep.rules[last] = rep.rules.get(last, 0) + int(r.group(1))
            continue
        if not line.startswith("ZUCAS DRC_AT"):
            continue
        a = re.match(r"^ZUCAS DRC_AT (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", line)
        if not a or last is None:
            raise SignoffError(f"magic printed an error box that could not be read: {line!r}")
        box = tuple(int(v) for v in a.groups())          # internal units (5 nm)
        rep.boxes.setdefault(last, []).append(box)
        if len(rep.where.setdefault(last, [])) < 3:
            x0, y0, x1, y1 = (tech.um(v) for v in box)
            rep.where[last].append(f"({x0},{y0};{x1},{y1})")
    if rep.count > 0 and not rep.rules:
        raise SignoffError(f"magic counted {rep.count} errors but listed no rule")
    return rep


def run_magic_drc(mag: Path, gds: Path, boxes=3) -> MagicReport:
    """Magic drc(full) on the flattened array `mag`; writes the flattened GDS to `gds`.
    boxes: error boxes printed (and read) per rule, a number or "all"."""
    mag, gds = Path(mag).resolve(), Path(gds).resolve()
    if not mag.is_file():
        raise SignoffError(f"missing array {mag}")
    if gds.exists():
        gds.unlink()
    r = run_magic(SCRIPT, {"ZUCAS_ARRAY": mag.stem, "ZUCAS_ARRAY_DIR": str(mag.parent),
                           "ZUCAS_GDS": str(gds), "ZUCAS_DRC_BOXES": str(boxes)}, mag.parent,
                  magic_guard(f"Magic drc(full) of {mag.stem}", mag_rects(mag)))
    log = r.stdout + r.stderr
    (mag.parent / f"{mag.stem}.magic.log").write_text(log)
    errs = [l for l in log.splitlines() if l.startswith("ZUCAS ERROR")]
    if errs or r.returncode != 0:
        raise SignoffError(f"{mag.stem}: magic failed: {'; '.join(errs) or 'exit code %d' % r.returncode}")
    rep = parse_magic(log)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SignoffError(f"{mag.stem}: magic wrote no GDS {gds}")
    return rep


def verdict(magic_count, kl_categories, kl_count) -> list:
    """Reasons the array fails (empty list = pass). Both tools must have run and report 0."""
    why = []
    if magic_count is None:
        why.append("Magic gave no count")
    elif magic_count != 0:
        why.append(f"Magic drc(full): {magic_count} errors")
    if kl_categories is None or kl_count is None:
        why.append("KLayout gave no report")
    elif kl_categories <= 0:
        why.append("KLayout report has 0 rule categories (nothing checked)")
    elif kl_count != 0:
        why.append(f"KLayout deck: {kl_count} errors")
    return why


@dataclass
class ArrayResult:
    name: str
    magic: MagicReport = None
    klayout: klayout_drc.KlayoutReport = None
    failures: list = field(default_factory=list)
    report: Path = None          # the KLayout report database
    row: list = field(default_factory=list)    # (cell, mirrored in X) left to right

    @property
    def cells(self) -> set:
        return {c for c, _ in self.row}

    @property
    def ok(self):
        return not self.failures

    def summary(self) -> str:
        s = [f"{self.name}: {'clean' if self.ok else 'FAIL'}"]
        if self.row:
            s.append("  row: " + " | ".join(c.split("__")[-1] + ("(mx)" if m else "")
                                           for c, m in self.row))
        if self.magic:
            s.append(f"  magic drc(full) errors={self.magic.count}")
            for why, n in self.magic.rules.items():
                s.append(f"    {n} x {why} at {self.magic.where.get(why, [])}")
        if self.klayout:
            s.append(f"  klayout categories={self.klayout.categories} items={self.klayout.count}")
            for cat, n in self.klayout.items.items():
                s.append(f"    {n} x {cat} at {self.klayout.where.get(cat, [])}")
        s += [f"  {f}" for f in self.failures]
        return "\n".join(s)


def check_array(name: str, magdir: Path, row: list, run_dir: Path) -> ArrayResult:
    """Build, flatten and check one array in its own folder run_dir/name."""
    d = Path(run_dir).resolve() / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    res = ArrayResult(name, row=list(row))
    try:
        mag = array_mag(name, magdir, row, d)
        gds = d / f"{name}_flat.gds"
        res.magic = run_magic_drc(mag, gds)
        res.report = d / f"{name}.lyrdb"
        res.klayout = klayout_drc.run(gds, f"{name}_flat", res.report)
    except SignoffError as e:
        res.failures.append(str(e))
        return res
    res.failures = verdict(res.magic.count, res.klayout.categories, res.klayout.count)
    return res


def gate(magdir, run_dir, shorts=None, procs: int = MAX_PROCS) -> list:
    """Every array of the DRC gate; returns the ArrayResults (check .ok on each)."""
    magdir = Path(magdir)
    shorts = list(shorts) if shorts else [c.short for c in CELLS]
    for s in shorts:
        if s not in BY_SHORT:
            raise SignoffError(f"unknown cell '{s}'")
    row_cells = [s for s in shorts if BY_SHORT[s].kind != "tap"]   # logic cells and fills
    if not row_cells:
        raise SignoffError("no non-tap cell to check")
    jobs = [(f"drc_{s}", cell_row(s)) for s in row_cells]
    early = []
    try:
        jobs.append(("drc_all", all_cells_row(magdir, row_cells)))
    except SignoffError as e:          # a cell without a usable .mag: that array fails
        early.append(ArrayResult("drc_all", failures=[str(e)]))
    try:
        jobs += pair_rows(magdir, row_cells)
    except SignoffError as e:
        early.append(ArrayResult("drc_pairs", failures=[str(e)]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(procs, MAX_PROCS))) as ex:
        return list(ex.map(lambda j: check_array(j[0], magdir, j[1], run_dir), jobs)) + early


def main(argv=None):
    ap = argparse.ArgumentParser(description="DRC gate: Magic drc(full) and the kit's KLayout deck")
    ap.add_argument("--mag", default=str(ROOT / "library" / "mag"))
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff-views" / "drc"))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        results = gate(a.mag, a.run, a.cells)
    except SignoffError as e:
        print(f"DRC gate: FAILED: {e}", file=sys.stderr)
        return 1
    for r in results:
        print(r.summary())
    bad = [r.name for r in results if not r.ok]
    print(f"DRC gate: {len(results) - len(bad)}/{len(results)} arrays clean in both tools"
          + (f"; failing: {' '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

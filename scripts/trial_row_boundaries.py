"""Trial, not a gate (UNMET.md, 10.2 across row boundaries): every ordered pair (a, b) of the
library's row cells across a row edge, at the four edge alignments, checked by Magic drc(full)
and the kit's KLayout deck (zucas.signoff.magic_drc, zucas.signoff.klayout_drc).

    python scripts/trial_row_boundaries.py --run build/trial-row-boundaries

One block a pair and alignment, flattened and checked alone: three rows, each cell between two
tap_1; row 0 `tap a tap` as drawn, row 1 `tap b tap` mirrored (a VPWR edge between them),
row 2 `tap a tap` as drawn again (a VGND edge between b and it). b's x: its left edge on a's
left (LL) or right (LR) edge, or its right edge on a's left (RL) or right (RR) edge.
Prints one line per block with errors and a count; exits 0 (it judges nothing).
"""
import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zucas.cells import BY_SHORT, CELLS                       # noqa: E402
from zucas.signoff import klayout_drc, magic_drc              # noqa: E402
from zucas.signoff.views import MAX_PROCS                     # noqa: E402

OFFSETS = ("LL", "LR", "RL", "RR")


def block_mag(name, magdir, a, b, off, out_dir):
    """Write <out_dir>/<name>.mag: the three rows of one block (see the module's text)."""
    names = {a, b, BY_SHORT["tap_1"].name}
    box = {c: magic_drc.mag_bbox(magdir / f"{c}.mag") for c in names}
    w = {c: box[c][2] - box[c][0] for c in names}
    tap = BY_SHORT["tap_1"].name
    dx = {"LL": 0, "LR": w[a], "RL": -w[b], "RR": w[a] - w[b]}[off]
    xa = w[tap] + max(0, -dx)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    n = 0
    for k, cell, x in ((0, a, xa), (1, b, xa + dx), (2, a, xa)):
        for c, xc in ((tap, x - w[tap]), (cell, x), (tap, x + w[cell])):
            lines += magic_drc.use_lines(c, n, magdir, box[c], xc, k)
            n += 1
    lines.append("<< end >>")
    d = Path(out_dir) / name
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{name}.mag"
    p.write_text("\n".join(lines) + "\n")
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--mag", default=str(ROOT / "library" / "mag"))
    ap.add_argument("--run", default=str(ROOT / "build" / "trial-row-boundaries"))
    a = ap.parse_args(argv)
    magdir = Path(a.mag).resolve()
    row_cells = [c.name for c in CELLS if c.kind != "tap"] + [BY_SHORT["tap_1"].name]
    jobs = [(x, y, o) for x in row_cells for y in row_cells for o in OFFSETS]

    def one(k):
        x, y, o = jobs[k]
        mag = block_mag(f"blk{k}", magdir, x, y, o, a.run)
        gds = mag.parent / f"{mag.stem}_flat.gds"
        m = magic_drc.run_magic_drc(mag, gds)
        kl = klayout_drc.run(gds, f"{mag.stem}_flat", mag.parent / f"{mag.stem}.lyrdb")
        return x, y, o, m, kl

    bad = 0
    with concurrent.futures.ThreadPoolExecutor(MAX_PROCS) as ex:
        for x, y, o, m, kl in ex.map(one, range(len(jobs))):
            if m.count or kl.count:
                bad += 1
                print(f"{x.split('__')[-1]} / {y.split('__')[-1]} {o}: magic {m.count} "
                      f"{m.rules}; klayout {kl.count} {kl.items}")
    print(f"{len(jobs)} blocks, {bad} with errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())

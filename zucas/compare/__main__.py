"""python -m zucas.compare --out docs/kit_comparison.md --work build/compare [CELL...]

Extracts our cells (from --gds, made by `make views`) and their nearest kit cells from GDS,
simulates each on the shared bench (at most two ngspice sessions at a time), and writes the
Markdown table to --out. The nearest kit cells are also simulated from the kit's own
un-extracted SPICE netlist, for the reported section on the kit's Liberty. The block section
builds and times our block zucas_block (from --lef, --lib and --gds) and the same function
of kit cells, kit_block (zucas/compare/block.py), in --work/block. Any failure exits 1 with
its reason and writes no table.
"""
import argparse
import json
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zucas.cells import BY_SHORT, CELLS
from zucas.char.corners import corner as get_corner
from zucas.compare import CompareError
from zucas.compare import area, bench, dut, extract, figures, kitfiles, kitlib, provenance, table
from zucas.compare import block as blockcmp
from zucas.compare.nearest import KIT_INV, kit_name, nearest

MAX_JOBS = 2          # ngspice sessions (and Magic processes) at a time
ROOT = provenance.ROOT


def our_gds(gds_dir, mag_dir, cell) -> Path:
    """build/gds/<cell>.gds, refused when missing or older than library/mag/<cell>.mag."""
    g = Path(gds_dir) / f"{cell.name}.gds"
    m = Path(mag_dir) / f"{cell.name}.mag"
    if not g.is_file():
        raise CompareError(f"missing {g}: run `make views`")
    if not m.is_file():
        raise CompareError(f"missing {m}")
    if g.stat().st_mtime < m.stat().st_mtime:
        raise CompareError(f"{g} is older than {m}: run `make views`")
    return g


def pin_map(cell, kc) -> dict:
    """Our input pin -> the kit pin it is set against: the same name, or for a complement the
    true pin's name (A_N -> A); None where the kit has no such pin."""
    comp = {c: t for t, c in cell.pairs}
    return {p: (comp.get(p, p) if comp.get(p, p) in kc.inputs else None) for p in cell.inputs}


def liberty_rows(kc, extracted, unextracted):
    """[table.LibRow] at POINTS[0], every arc and kind of the kit cell: the bench on its
    extracted netlist (Figures), on the kit's un-extracted netlist (Figures), and the kit's
    own tt Liberty. Reported, not gated."""
    slew, load = bench.POINTS[0]
    out = []
    if set(extracted.arcs) != set(unextracted.arcs):
        raise CompareError(f"{kc.name}: the extracted and un-extracted sessions differ in arcs: "
                           f"{sorted(extracted.arcs)} vs {sorted(unextracted.arcs)}")
    for (p, o, sense), arc in extracted.arcs.items():
        for kind in figures.KINDS:
            lib = kitlib.timing_value(kc, o, p, sense, kind, slew, load)
            out.append(table.LibRow(kc.name, f"{p} -> {o} ({sense})", kind, arc[0][kind],
                                    unextracted.arcs[(p, o, sense)][0][kind], lib))
    return out


def folder(label: str) -> str:
    """The session folder's name for a Dut label."""
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", label.replace(" + ", "__with__")).strip("_")


def _jsonable(f: figures.Figures):
    return {"arcs": {f"{p}->{o} {s}": {str(k): v for k, v in a.items()}
                     for (p, o, s), a in f.arcs.items()},
            "caps_pf": f.caps, "energy_pj": {f"{p} ({h})": v for (p, h), v in f.energy.items()},
            "leakage_nw": {f"{g:g}": rows for g, rows in f.leakage.items()}}


def compare(out, work, gds_dir="build/gds", mag_dir="library/mag", shorts=None, command="",
            log=print, block=None):
    """Make the comparison and write the table to `out`. Returns (rows, {label: Figures}).
    block: {'lef': folder, 'lib': folder} of our library to add the block section (both
    blocks built in work/block), or None to leave it out."""
    t_start = time.monotonic()
    work = Path(work)
    cells = [c for c in CELLS if c.outputs] if not shorts else []
    for s in shorts or ():
        if s not in BY_SHORT:
            raise CompareError(f"unknown cell '{s}' (not in zucas/cells.py)")
        if not BY_SHORT[s].outputs:
            raise CompareError(f"{s} has no outputs: nothing to compare")
        cells.append(BY_SHORT[s])
    if not cells:
        raise CompareError("no cells to compare")
    kit_of = {c.short: nearest(c.short) for c in cells}
    kit_names = sorted(set(kit_of.values()) | ({kit_name(KIT_INV)} if any(c.pairs for c in cells) else set()))
    kcs = {n: kitlib.read_cell(n) for n in kit_names}
    gds = {c.name: our_gds(gds_dir, mag_dir, c) for c in cells}
    kit_gds = kitfiles.gds()
    kit_lef = kitfiles.lef()
    kit_spice = kitfiles.spice()
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as ex:
        f_ours = ex.submit(extract.extract, list(gds.values()), list(gds), work / "magic" / "ours")
        f_kit = ex.submit(extract.extract, [kit_gds], kit_names, work / "magic" / "kit")
        nets = dict(f_ours.result())
        nets.update(f_kit.result())
    log(f"compare: extracted {len(nets)} cells ({time.monotonic() - t_start:.1f} s)")
    duts = {}
    for kn in sorted(set(kit_of.values())):
        d = dut.kit_unextracted(kcs[kn], kit_spice)
        duts[d.label] = d
    for c in cells:
        duts[c.name] = dut.ours(c, nets[c.name])
        kn = kit_of[c.short]
        duts[kn] = dut.kit(kcs[kn], nets[kn])
        if c.pairs:
            inv = kcs[kit_name(KIT_INV)]
            d = dut.kit_pair(kcs[kn], nets[kn], inv, nets[inv.name])
            duts[d.label] = d
    folders = {label: work / "spice" / folder(label) for label in duts}
    if len(set(folders.values())) != len(folders):
        raise CompareError(f"two sessions share a folder: {sorted(folders)}")
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as ex:
        futs = {label: ex.submit(bench.run, d, folders[label]) for label, d in duts.items()}
        sessions = {label: f.result() for label, f in futs.items()}
    for label, s in sessions.items():
        log(f"compare: {label}: ngspice session {s.seconds:.1f} s")
    figs = {label: figures.figures(s) for label, s in sessions.items()}
    V = get_corner(bench.CORNER).vdd
    summ = {label: figures.summary(f, V) for label, f in figs.items()}
    rows, lib_rows = [], []
    for c in cells:
        kn = kit_of[c.short]
        kc = kcs[kn]
        r = table.Row(c.short, summ[c.name], area.ours(Path(mag_dir) / f"{c.name}.mag"),
                      summ[kn], area.kit(kit_lef, kn), pin_map=pin_map(c, kc),
                      devices={c.name: dut.devices([nets[c.name]]), kn: dut.devices([nets[kn]])})
        if c.pairs:
            inv = kit_name(KIT_INV)
            r.pair = summ[f"{kn} + {inv}"]
            r.pair_area = round(r.kit_area + area.kit(kit_lef, inv), 6)
            r.devices[inv] = dut.devices([nets[inv]])
        rows.append(r)
    for kn in sorted({kit_of[c.short] for c in cells}):
        lib_rows += liberty_rows(kcs[kn], figs[kn], figs[kn + dut.UNEXTRACTED])
    if not lib_rows:
        raise CompareError("no rows for the section on the kit's Liberty")
    out = Path(out)
    try:
        rel = out.resolve().relative_to(ROOT)
    except ValueError:
        rel = out
    made = provenance.commit(ignore=[rel])
    block_lines = ()
    if block is not None:
        b = blockcmp.blocks(work / "block", lef_dir=block["lef"], lib_dir=block["lib"],
                            gds_dir=gds_dir, log=log)
        block_lines = blockcmp.section(b["ours"], b["kit"], b["fast"], commit=made,
                                       command=command,
                                       versions=blockcmp.tool_versions(work / "block"),
                                       settings=b["settings"])
    text = table.text(rows, made, command, V, lib_rows, block_lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    (work / "results.json").write_text(json.dumps({k: _jsonable(f) for k, f in figs.items()}, indent=1))
    log(f"compare: wrote {out} ({time.monotonic() - t_start:.1f} s)")
    return rows, figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m zucas.compare", description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="the Markdown table to write")
    ap.add_argument("--work", required=True, help="run folder (Magic, ngspice)")
    ap.add_argument("--gds", default="build/gds", help="our cells' GDS (from make views)")
    ap.add_argument("--mag", default="library/mag", help="our cells' .mag (area, freshness)")
    ap.add_argument("--lef", default="library/lef", help="our LEF (the block section)")
    ap.add_argument("--lib", default="library/lib", help="our Liberty, three corners (block)")
    ap.add_argument("cells", nargs="*", help="short cell names (default: every cell with outputs)")
    a = ap.parse_args(argv)
    command = "python -m zucas.compare " + shlex.join(argv)
    try:
        compare(a.out, a.work, a.gds, a.mag, a.cells, command,
                block={"lef": a.lef, "lib": a.lib})
    except Exception as e:      # any failure is a non-zero exit with its reason, and no table
        print(f"compare: FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Parasitic (R and C) netlists of cells read from GDS, with the library's own Magic commands.

The extraction commands are not copied: they are the block of scripts/magic/views.tcl between
its "# 2." and "# 3." comment lines (the parasitic netlist of every library cell), read at run
time and run once per cell after `gds read` and `load`. Our cells and the kit's cells go through
the same block. The netlist is put in canonical order (zucas.signoff.views.canonical_pex).

extract(gds_files, cells, run) -> {cell: netlist path}; one Magic process per call.
"""
import shutil
from pathlib import Path

from zucas.compare import CompareError
from zucas.guard import Guard
from zucas.signoff import views

BLOCK_START = "# 2."
BLOCK_END = "# 3."
# Hang guard of the Magic run (zucas/guard.py): start-up GDS_BASE_S plus GDS_MB_S per MB of
# GDS read, then CELL_S per cell extracted. CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on `python -m zucas.compare`: the kit's 4.2 MB GDS, 4 cells extracted,
# 1.91 s; our 4 cells from their own GDS (0.1 MB), 0.42 s.
GDS_BASE_S = 2.0
GDS_MB_S = 1.0
CELL_S = 0.5


def pex_block(script: Path = None) -> str:
    """The parasitic-extraction commands of views.tcl (uses Tcl variables `run` and `cell`)."""
    script = Path(script or views.SCRIPT)
    if not script.is_file():
        raise CompareError(f"missing {script}")
    lines = script.read_text().splitlines()
    starts = [i for i, l in enumerate(lines) if l.startswith(BLOCK_START)]
    ends = [i for i, l in enumerate(lines) if l.startswith(BLOCK_END)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise CompareError(f"{script}: no single '{BLOCK_START}' ... '{BLOCK_END}' block")
    body = lines[starts[0] + 1:ends[0]]
    if not any("ext2spice -o" in l for l in body) or not any("extresist all" in l for l in body):
        raise CompareError(f"{script}: the '{BLOCK_START}' block writes no parasitic netlist")
    return "\n".join(body)


def tcl(gds_files, cells, out: Path, block: str) -> str:
    gl = " ".join("{" + str(Path(g).resolve()) + "}" for g in gds_files)
    cl = " ".join("{" + c + "}" for c in cells)
    return f"""# zucas.compare: read GDS, then the parasitic block of views.tcl for each cell (generated)
proc fail {{code msg}} {{ puts "ZUCAS ERROR $msg"; exit $code }}
drc off
foreach g [list {gl}] {{
    if {{![file isfile $g]}} {{ fail 2 "no such GDS file: $g" }}
    gds read $g
}}
set have [cellname list allcells]
foreach cell [list {cl}] {{
    if {{[lsearch -exact $have $cell] < 0}} {{ fail 3 "no cell $cell in the GDS read" }}
}}
foreach cell [list {cl}] {{
    set run [file join {{{out}}} $cell]
    file mkdir $run
    cd $run
    load $cell
    if {{[cellname list window] ne $cell}} {{ fail 3 "after load the window shows '[cellname list window]', not '$cell'" }}
    select top cell
    if {{[cellname list self] ne $cell}} {{ fail 3 "selected '[cellname list self]', not '$cell'" }}
{block}
    puts "ZUCAS DONE $cell"
}}
quit -noprompt
"""


def extract(gds_files, cells, run) -> dict:
    """Extract every cell of `cells` from the GDS files, in the folder `run` (emptied first).
    Returns {cell: canonical parasitic netlist}. Raises CompareError on any miss."""
    gds_files = [Path(g) for g in gds_files]
    for g in gds_files:
        if not g.is_file():
            raise CompareError(f"missing GDS {g}")
    run = Path(run).resolve()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    script = run / "extract.tcl"
    script.write_text(tcl(gds_files, cells, run, pex_block()))
    mb = sum(g.stat().st_size for g in gds_files) / 1e6
    hang = Guard(f"Magic extraction of {len(cells)} cells from {mb:.1f} MB of GDS", len(cells),
                 "cells", CELL_S, GDS_BASE_S + GDS_MB_S * mb)
    try:
        r = views.run_magic(script, {}, run, hang)
    except views.SignoffError as e:
        raise CompareError(str(e)) from e
    log = r.stdout + r.stderr
    (run / "magic.log").write_text(log)
    errs = [l for l in log.splitlines() if l.startswith("ZUCAS ERROR")]
    if errs or r.returncode != 0:
        why = "; ".join(errs) or f"exit code {r.returncode}"
        raise CompareError(f"magic failed: {why} (log {run / 'magic.log'})")
    out = {}
    for c in cells:
        p = run / c / "pex" / f"{c}.spice"
        if f"ZUCAS DONE {c}" not in log or not p.is_file() or p.stat().st_size == 0:
            raise CompareError(f"{c}: magic wrote no parasitic netlist ({p}; log {run / 'magic.log'})")
        try:
            p.write_text(views.canonical_pex(p.read_text()))
            views.subckt_ports(p.read_text(), c)
        except views.SignoffError as e:
            raise CompareError(f"{c}: {e}") from e
        out[c] = p
    return out

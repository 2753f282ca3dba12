"""Magic views of each cell: GDS, LVS netlist, netlist with parasitics, LEF.

    python -m zucas.signoff.views --mag library/mag --out build CELL...

CELL is a short name from zucas/cells.py. For each cell Magic runs in batch
(scripts/magic/views.tcl, inputs by environment variables) in its own run folder
<out>/signoff-views/<cell>/, at most MAX_PROCS at a time, and the results are copied to
<out>/gds/<cell>.gds, <out>/lvs/<cell>.spice, <out>/pex/<cell>.spice, <out>/lef/<cell>.lef.
Any missing input, wrong cell, missing output, or a .subckt port order in the parasitic or
LVS netlist that differs from cells/<short>.spice fails the run (exit 1) with a message.

extract_views(name, mag, run, ports) does the same for any cell (a synthesised test tree, say):
it runs Magic in `run` and returns the paths of the views there.

The parasitic netlist is rewritten in a canonical order (canonical_pex): Magic writes its
parasitic capacitors in a different order from run to run, which changes the simulated
figures in their last digits; sorted, two extractions of one layout give the same file.
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zucas.cells import BY_SHORT
from zucas import guard, kit, layoutcount

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "magic" / "views.tcl"
CELLS_DIR = ROOT / "cells"
MAX_PROCS = 2            # at most two Magic processes at a time (docs/HELPERS.md)
# Hang guard of one Magic run on a layout (zucas/guard.py), per rectangle of the layout with
# its used cells flattened (zucas.layoutcount.mag_rects). CPU time (user + system) measured at
# aab7be4 with scripts/guard_times.py: the views of each library cell 0.28-0.34 s (16 to 847
# rects), the pin extraction of each 0.29-0.35 s (`make pins`); Magic drc(full) of the DRC
# gate's arrays (python -m zucas.signoff.magic_drc) 0.78-1.05 s up to 6282 rects, 5.15 s for
# drc_pairs_1 (92052 rects) and 8.57 s for drc_pairs_2 (137484 rects): 5.7e-5 s a rect.
MAGIC_BASE_S = 2.0
MAGIC_RECT_S = 1e-4


class SignoffError(Exception):
    """A sign-off step could not run or did not pass."""


def pdk_dir() -> Path:
    return kit.pdk_root(SignoffError) / kit.KIT


def magicrc() -> Path:
    rc = pdk_dir() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise SignoffError(f"missing Magic start-up file {rc}")
    return rc


def magic_guard(what: str, rects: int) -> guard.Guard:
    """The hang guard of a Magic run on a layout of `rects` rectangles (MAGIC_BASE_S)."""
    return guard.Guard(what, rects, "rects", MAGIC_RECT_S, MAGIC_BASE_S)


def mag_rects(mag) -> int:
    """layoutcount.mag_rects, an unreadable layout raising SignoffError."""
    try:
        return layoutcount.mag_rects(mag)
    except layoutcount.LayoutCountError as e:
        raise SignoffError(f"could not run: {e}") from None


def run_magic(script: Path, env: dict, cwd: Path, hang: guard.Guard):
    """Run Magic in batch on a Tcl script under the hang guard `hang`; returns the
    CompletedProcess (stdout+stderr text). A guard hit raises SignoffError ("could not run")."""
    exe = shutil.which("magic")
    if not exe:
        raise SignoffError("magic is not on PATH")
    if not Path(script).is_file():
        raise SignoffError(f"missing Magic script {script}")
    full_env = dict(os.environ)
    full_env.update(env)
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    return guard.run(cmd, hang, error=SignoffError, cwd=cwd, env=full_env, capture_output=True,
                     text=True, stdin=subprocess.DEVNULL)


def subckt_ports(text: str, name: str) -> list:
    """Port names of `.subckt name ...` in SPICE text (with `+` continuation lines)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            ports = tok[2:]
            for more in lines[i + 1:]:
                if more.startswith("+"):
                    ports += more[1:].split()
                else:
                    break
            return [p for p in ports if "=" not in p]
    raise SignoffError(f"no .subckt {name} line found")


def source_ports(short: str) -> list:
    cell = BY_SHORT[short]
    path = CELLS_DIR / f"{short}.spice"
    if not path.is_file():
        raise SignoffError(f"missing source netlist {path}")
    ports = subckt_ports(path.read_text(), cell.name)
    if tuple(ports) != cell.ports:
        raise SignoffError(f"{path}: .subckt ports {ports} differ from zucas/cells.py {list(cell.ports)}")
    return ports


_PARASITIC = re.compile(r"^([CR])\d+\s+(\S+)\s+(\S+)\s+(\S.*?)\s*$")


PEX_DIGITS = 3           # significant digits kept of each parasitic value


def _pex_value(rest: str) -> str:
    """A parasitic value to PEX_DIGITS significant digits, its unit suffix kept: Magic's
    extraction of one layout gives values that differ in the fifth digit from run to run
    (0.32901f and 0.329f were seen), which would make the Liberty differ in its last digit."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", rest)
    if not m:
        raise SignoffError(f"parasitic netlist: unreadable value {rest!r}")
    return f"{float(m.group(1)):.{PEX_DIGITS}g}{m.group(2)}"


def canonical_pex(text: str) -> str:
    """`text` with its parasitic R and C lines in a canonical order, one .subckt at a time:
    each element's two nodes sorted, its value to PEX_DIGITS significant digits (_pex_value),
    the lines sorted by (nodes, value), renumbered R0.. and C0.., and written where the first
    of that subckt's stood (R lines, then C lines). Other lines keep their place. An R or C
    line that does not read as `<name> <node> <node> <value>` raises SignoffError."""
    out, par, first = [], {"R": [], "C": []}, None

    def flush():
        nonlocal par, first
        if first is not None:
            block = []
            for kind in ("R", "C"):
                for i, (a, b, rest) in enumerate(sorted(par[kind])):
                    block.append(f"{kind}{i} {a} {b} {rest}")
            out[first:first] = block
        par, first = {"R": [], "C": []}, None
    for line in text.split("\n"):
        if line[:1] in ("R", "C"):
            m = _PARASITIC.match(line)
            if not m:
                raise SignoffError(f"parasitic netlist: unreadable line {line!r}")
            kind, a, b, rest = m.groups()
            a, b = sorted((a, b))
            par[kind].append((a, b, _pex_value(rest)))
            if first is None:
                first = len(out)
            continue
        if line.lower().startswith(".ends"):
            flush()
        out.append(line)
    flush()
    return "\n".join(out)


def extract_views(name: str, mag, run, ports=None, ports_from: str = "the expected ports") -> dict:
    """Run Magic on one cell `name` drawn in `mag`, in the run folder `run` (emptied first).
    Returns {"gds", "lvs", "pex", "lef": path in run}. With `ports`, the .subckt port order
    of the parasitic and LVS netlists must equal it (`ports_from` names where it came from).
    Raises SignoffError on any miss; the parasitic netlist is canonical_pex'ed in place."""
    mag = Path(mag).resolve()
    if not mag.is_file():
        raise SignoffError(f"{name}: missing {mag}")
    run = Path(run).resolve()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    r = run_magic(SCRIPT, {"ZUCAS_CELL": name, "ZUCAS_MAG": str(mag), "ZUCAS_RUN": str(run)}, run,
                  magic_guard(f"Magic views of {name}", mag_rects(mag)))
    log = r.stdout + r.stderr
    (run / "magic.log").write_text(log)
    errs = [l for l in log.splitlines() if l.startswith("ZUCAS ERROR")]
    if errs or r.returncode != 0 or f"ZUCAS DONE {name}" not in log:
        why = "; ".join(errs) or f"exit code {r.returncode}, no 'ZUCAS DONE' line"
        raise SignoffError(f"{name}: magic failed: {why} (log {run / 'magic.log'})")
    made = {"gds": run / f"{name}.gds", "lvs": run / "lvs" / f"{name}.spice",
            "pex": run / "pex" / f"{name}.spice", "lef": run / f"{name}.lef"}
    for view, p in made.items():
        if not p.is_file() or p.stat().st_size == 0:
            raise SignoffError(f"{name}: magic wrote no {view} view ({p})")
    made["pex"].write_text(canonical_pex(made["pex"].read_text()))
    if ports is not None:
        want = list(ports)
        for view in ("pex", "lvs"):
            got = subckt_ports(made[view].read_text(), name)
            if got != want:
                raise SignoffError(f"{name}: {view} netlist .subckt ports {got} != {ports_from} {want}")
    return made


def build_cell(short: str, magdir: Path, out: Path) -> dict:
    """Run Magic on one library cell; returns {view: path}. Raises SignoffError on any miss."""
    if short not in BY_SHORT:
        raise SignoffError(f"unknown cell '{short}' (not in zucas/cells.py)")
    name = BY_SHORT[short].name
    mag = Path(magdir).resolve() / f"{name}.mag"
    targets = {"gds": out / "gds" / f"{name}.gds", "lvs": out / "lvs" / f"{name}.spice",
               "pex": out / "pex" / f"{name}.spice", "lef": out / "lef" / f"{name}.lef"}
    for t in targets.values():          # no stale view survives a failed run
        if t.exists():
            t.unlink()
    if not mag.is_file():
        raise SignoffError(f"{name}: missing {mag}")
    want = source_ports(short)
    made = extract_views(name, mag, out / "signoff-views" / name, want, f"cells/{short}.spice")
    for view, p in made.items():
        targets[view].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(p, targets[view])
    return targets


def build(cells, magdir, out, procs: int = MAX_PROCS) -> dict:
    """All cells, at most `procs` Magic processes at a time. Returns {short: {view: path}};
    raises SignoffError naming every failed cell."""
    out = Path(out)
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(procs, MAX_PROCS))) as ex:
        futs = {ex.submit(build_cell, c, Path(magdir), out): c for c in cells}
        for f in concurrent.futures.as_completed(futs):
            c = futs[f]
            try:
                results[c] = f.result()
            except SignoffError as e:
                errors.append(str(e))
    if errors:
        raise SignoffError("\n".join(sorted(errors)))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mag", required=True, help="folder with zucas12t__<cell>.mag")
    ap.add_argument("--out", required=True, help="output root (gds/, lvs/, pex/, lef/)")
    ap.add_argument("cells", nargs="+", help="short cell names from zucas/cells.py")
    a = ap.parse_args(argv)
    try:
        res = build(a.cells, a.mag, a.out)
    except SignoffError as e:
        print(f"views: FAILED\n{e}", file=sys.stderr)
        return 1
    for c in a.cells:
        print(f"views: {BY_SHORT[c].name}: " + " ".join(str(p) for p in res[c].values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

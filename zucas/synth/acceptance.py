"""Sign-off of any synthesised cell (the specification, section 5, "Reach"; issue 5, section 5).

    python -m zucas.synth.acceptance NETLIST... --run DIR

synthesises each tree netlist (`python3 -m zucas.synth NETLIST --out DIR`, a fresh process)
and signs the result off; `signoff(netlist, outdir, run)` signs off a layout already written
as outdir/<name>.mag with its reference outdir/<name>.spice (the netlist the synthesiser laid
out, after the merge stage). The steps, each run in run/<name>/ and each recorded with its
reason when it fails:

  synth   the synthesiser in a fresh process (when this module runs it)
  input   the cell (ports, pairs, function) read from the netlist by the input contract
          (zucas.synth.contract), unless the caller gives it
  views   Magic: GDS, LVS netlist, netlist with parasitics (canonical order), LEF
  drc     Magic drc(full) and the kit's KLayout deck, both zero, on flattened 3-row arrays with
          mirrored rows: tap | cell | cell mirrored | tap (right edge against right edge),
          and the cell abutted to itself left edge against left edge and right edge against
          left edge, with no tap between
  lvs     netgen with the kit's setup plus the port order: layout against the reference
  switch  the reference against the input netlist on every complementary input vector at
          switch level (s2_merge.signature), each output pulled low exactly when its function
          is 0, exactly one of X, X_N low; the same ports, the same loads, and every tree
          device of the reference one of the input's (gate, W, L)
  tt, ss  ngspice on the netlist with parasitics against a functional Verilog model of the
          cell on every input vector (zucas.char.funcgate) at tt_025C_1v80 and ss_100C_1v60

A step that cannot run (a missing file or tool, a crash, a run stopped by its hang guard) is a
failure, never a pass. Steps after a failure still run where their inputs exist, so every
reason is listed. A synthesis stopped by its hang guard "could not run" (SynthRun.stopped): its
time is not a measurement, and the benchmark (zucas.synth.bench) reports it as such.
"""
import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from zucas import spice
from zucas.char import boolexpr, funcgate
from zucas.char.corners import CORNERS
from zucas.guard import Guard
from zucas.signoff import lvs as lvs_gate
from zucas.signoff import magic_drc, views
from zucas.char.bench import BenchError
from zucas.char.netlist import NetlistError
from zucas.synth import s1_parse, s2_merge

ROOT = Path(__file__).resolve().parents[2]
TAP_MAG = ROOT / "library" / "mag" / "zucas12t__tap_1.mag"
TAP = "zucas12t__tap_1"
MAX_WORKERS = 2                  # at most two trees at a time (docs/HELPERS.md)
CORNER_STEPS = (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60"))
STEPS = ("synth", "input", "views", "drc", "lvs", "switch", "tt", "ss")   # in run order
# Hang guard of a synthesis in a fresh process (zucas/guard.py), per device of the input
# netlist; not a limit of the specification (10 s, section 5). CPU time (user + system)
# measured at aab7be4 with /usr/bin/time -f "%U %S %e" on `python -m zucas.synth NETLIST --out
# DIR` for each netlist of cells/ and tests/cases/synth/: 0.20 s with no device (fill_1),
# 1.06 s for dcvs_maj3_1 (10 devices: 0.09 s a device), 0.97 s for case_mux4 (16). The bound a
# device is set far above that so that a synthesis slower than the specification's 10 s is
# still measured (a benchmark figure), not stopped: 10 devices, 8 x (1 + 10 x 1) = 88 s.
# The child's address space is capped so that a runaway cannot take the machine.
SYNTH_BASE_S = 1.0
SYNTH_DEVICE_S = 1.0
SYNTH_MAX_AS_BYTES = 4 << 30
RAILS = ("VPWR", "VGND", "VPB", "VNB")
# Failures that name their cause (a missing tool or file, a refused netlist); anything else
# raised by a step is reported as a crash.
EXPECTED = (views.SignoffError, BenchError, NetlistError, lvs_gate.NetlistError,
            s1_parse.ParseError, OSError)
CLI_LINE = re.compile(r"^wrote (.+)\.mag and \.spice: (\d+) devices after merging, (\d+) "
                      r"diffusion breaks, (\d+) sites wide\s*$", re.M)


@dataclass
class Step:
    name: str
    ok: bool
    reason: str = ""
    seconds: float = 0.0


@dataclass
class TreeResult:
    name: str
    netlist: Path
    steps: list = field(default_factory=list)

    @property
    def ok(self):
        """Signed off: every step ran and passed (and there was at least one)."""
        return bool(self.steps) and all(s.ok for s in self.steps)

    @property
    def failed(self):
        return [s for s in self.steps if not s.ok]

    def verdict(self) -> str:
        if self.ok:
            return "signed off"
        f = self.failed
        if not f:
            return "MISS (no step ran)"
        return "MISS (" + "; ".join(f"{s.name}: {s.reason}" for s in f) + ")"

    def summary(self) -> str:
        lines = [f"{self.name}: {self.verdict()}"]
        for s in self.steps:
            lines.append(f"  {s.name:7s} {'pass' if s.ok else 'FAIL'} {s.seconds:7.1f} s"
                         + (f"  {s.reason}" if s.reason else ""))
        return "\n".join(lines)


def _one_line(text, limit=600):
    t = " ".join(str(text).split())
    return t if len(t) <= limit else t[:limit] + " ..."


def _step(result: TreeResult, name: str, fn):
    """Run fn() -> (ok, reason); an exception is a failure with its type and message."""
    t0 = time.perf_counter()
    try:
        ok, reason = fn()
    except EXPECTED as e:                       # a tool or file problem, with its message
        ok, reason = False, f"{type(e).__name__}: {e}"
    except Exception as e:                      # a crash fails the step, never passes it
        where = traceback.extract_tb(e.__traceback__)[-1]
        ok, reason = False, (f"crash: {type(e).__name__}: {e} "
                             f"[{Path(where.filename).name}:{where.lineno}]")
    result.steps.append(Step(name, bool(ok), _one_line(reason), time.perf_counter() - t0))
    return ok


# --- the functional model -------------------------------------------------------------------
def verilog_model(cell) -> str:
    """A plain functional Verilog module of `cell` (signal ports only, in .subckt order): each
    output is its Liberty function; a DCVS cell's outputs are X unless every pair is
    complementary (as the library's models, the specification, section 7)."""
    sig = [p for p in cell.ports if p not in RAILS]
    if sorted(sig) != sorted(tuple(cell.inputs) + tuple(cell.outputs)):
        raise ValueError(f"{cell.name}: signal ports {sig} are not the inputs and outputs")
    L = [f"// functional model of {cell.name}, written by zucas.synth.acceptance",
         "`timescale 1ns / 1ps", f"module {cell.name} ({', '.join(sig)});"]
    L += [f"    input {p};" for p in cell.inputs] + [f"    output {o};" for o in cell.outputs]
    ok = None
    if cell.pairs:
        ok = " & ".join(f"({t} ^ {c})" for t, c in cell.pairs)
        L.append(f"    wire pairs_ok = {ok};")
    for o in cell.outputs:
        expr = boolexpr.to_verilog(boolexpr.parse(cell.functions[o]))
        L.append(f"    assign {o} = {'pairs_ok ? ' + expr + ' : 1' + chr(39) + 'bx' if ok else expr};")
    L += ["endmodule", ""]
    return "\n".join(L)


# --- switch level ---------------------------------------------------------------------------
def switch_check(cell, source: s1_parse.Netlist, reference: s1_parse.Netlist) -> list:
    """Problems (empty = pass) of the reference netlist against the input netlist and the
    cell's function, at switch level on every complementary input vector."""
    probs = []
    if tuple(reference.ports) != tuple(source.ports):
        probs.append(f"reference ports {' '.join(reference.ports)} differ from the input's "
                     f"{' '.join(source.ports)}")
    if reference.name != source.name:
        probs.append(f"reference .subckt {reference.name}, input .subckt {source.name}")
    outs = tuple(cell.outputs)
    sig_src = s2_merge.signature(source, cell.inputs, cell.pairs, outs)
    sig_ref = s2_merge.signature(reference, cell.inputs, cell.pairs, outs)
    vecs = list(s2_merge.input_vectors(cell.inputs, cell.pairs))
    trees = {o: boolexpr.parse(cell.functions[o]) for o in outs}
    for v, a, b in zip(vecs, sig_src, sig_ref):
        at = " ".join(f"{k}={v[k]}" for k in cell.inputs)
        if a != b:
            probs.append(f"at {at}: reference conducts {b}, input {a} "
                         f"(pulled low {outs}, then output pairs shorted)")
        for name, sig in (("input", a), ("reference", b)):
            for o, low in zip(outs, sig[:len(outs)]):
                want_low = boolexpr.evaluate(trees[o], v) == 0
                if low != want_low:
                    probs.append(f"at {at}: {name} {'pulls' if low else 'does not pull'} {o} "
                                 f"low; its function {cell.functions[o]} is {int(not want_low)}")
            if cell.pairs and sum(sig[:len(outs)]) != 1:
                probs.append(f"at {at}: {name} pulls {sum(sig[:len(outs)])} of {outs} low, not one")
            if any(sig[len(outs):]):
                probs.append(f"at {at}: {name} joins two outputs")
        if len(probs) > 8:
            probs.append("... (more)")
            break

    def loads(nl):
        return sorted((frozenset((d.d, d.s)), d.g, d.b, d.w, d.l) for d in nl.devices
                      if d.kind == "p")
    if loads(reference) != loads(source):
        probs.append("the reference's pfets differ from the input's")
    src_n = [(d.g, d.b, d.w, d.l) for d in source.devices if d.kind == "n"]
    for d in reference.devices:
        if d.kind == "n":
            key = (d.g, d.b, d.w, d.l)
            if key not in src_n:
                probs.append(f"reference device {d.name} (gate {d.g}, W {d.w}, L {d.l}, body "
                             f"{d.b}) is none of the input's tree devices")
            else:
                src_n.remove(key)
    return probs


# --- DRC arrays -----------------------------------------------------------------------------
def drc_rows(name: str, width_du: int) -> list:
    """(array name, row) of the cell's DRC arrays. Row: (cell, mirrored in X) left to right.
    The cell between taps (its right edge against its mirror's), then the cell abutted to
    itself without a tap between: left edge to left edge, right edge to left edge; in one row
    when three cells fit within magic_drc.RUN_MAX between taps, else two rows."""
    tap = (TAP, False)
    c, m = (name, False), (name, True)
    rows = [(f"{name}__taps", [tap, c, m, tap])]
    if 3 * width_du <= magic_drc.RUN_MAX:
        rows.append((f"{name}__abut", [tap, m, c, c, tap]))
    else:
        rows += [(f"{name}__abut_ll", [tap, m, c, tap]), (f"{name}__abut_rl", [tap, c, c, tap])]
    return rows


def _drc(name, mag, run):
    magdir = run / "mag"
    if magdir.exists():
        shutil.rmtree(magdir)
    magdir.mkdir(parents=True)
    if not TAP_MAG.is_file():
        return False, f"missing tap cell {TAP_MAG}"
    shutil.copy(mag, magdir / f"{name}.mag")
    shutil.copy(TAP_MAG, magdir / TAP_MAG.name)
    x0, _, x1, _ = magic_drc.mag_bbox(magdir / f"{name}.mag")
    bad = []
    for arr, row in drc_rows(name, x1 - x0):
        r = magic_drc.check_array(arr, magdir, row, run / "drc")
        if not r.ok:
            why = []
            if r.magic:
                why += [f"{n} x {w}" for w, n in r.magic.rules.items()]
            if r.klayout:
                why += [f"{n} x {c} (KLayout)" for c, n in r.klayout.items.items()]
            bad.append(f"{arr}: " + ("; ".join(r.failures + why)))
    return not bad, " | ".join(bad)


# --- one tree -------------------------------------------------------------------------------
def read_cell(netlist):
    """(Cell, Netlist) of a tree netlist by the synthesiser's input contract."""
    from zucas.synth import contract
    return contract.read_dcvs(netlist)


def signoff(netlist, outdir, run, cell=None, result: TreeResult = None) -> TreeResult:
    """Sign off outdir/<name>.mag against outdir/<name>.spice and the input `netlist`, in
    run/<name>/. `cell` (a zucas.cells.Cell) defaults to the contract's reading of `netlist`.
    Returns the TreeResult; never raises for a failed or crashed step."""
    netlist, outdir, run = Path(netlist), Path(outdir), Path(run)
    res = result or TreeResult(netlist.stem, netlist)
    st = {}

    def get_cell():
        st["cell"] = cell if cell is not None else read_cell(netlist)[0]
        st["source"] = s1_parse.read(netlist)
        res.name = st["cell"].name
        return True, ""
    if not _step(res, "input", get_cell):
        return res
    c = st["cell"]
    name = c.name
    work = (run / name).resolve()
    work.mkdir(parents=True, exist_ok=True)
    mag = (outdir / f"{name}.mag").resolve()
    ref = (outdir / f"{name}.spice").resolve()

    def do_views():
        if not mag.is_file():
            return False, f"no layout {mag}"
        st["views"] = views.extract_views(name, mag, work / "views", c.ports,
                                          f"the .subckt of {netlist.name}")
        return True, ""
    _step(res, "views", do_views)

    def do_drc():
        if not mag.is_file():
            return False, f"no layout {mag}"
        return _drc(name, mag, work)
    _step(res, "drc", do_drc)

    def do_lvs():
        if "views" not in st:
            return False, "no extracted netlist (the views step failed)"
        if not ref.is_file():
            return False, f"no reference netlist {ref}"
        v = lvs_gate.lvs(st["views"]["lvs"], ref, name, work / "lvs")
        return v.ok, "; ".join(v.reasons)
    _step(res, "lvs", do_lvs)

    def do_switch():
        if not ref.is_file():
            return False, f"no reference netlist {ref}"
        probs = switch_check(c, st["source"], s1_parse.read(ref))
        return not probs, "; ".join(probs)
    _step(res, "switch", do_switch)

    model = work / "model.v"
    for step, corner in CORNER_STEPS:
        def do_func(corner=corner, step=step):
            if "views" not in st:
                return False, "no netlist with parasitics (the views step failed)"
            model.write_text(verilog_model(c))
            probs = funcgate.check(c, CORNERS[corner], st["views"]["pex"], model,
                                   work / f"func_{step}")
            return not probs, "; ".join(probs[:4]) + (" ..." if len(probs) > 4 else "")
        _step(res, step, do_func)
    (work / "result.txt").write_text(res.summary() + "\n")
    return res


# --- synthesis in a fresh process -----------------------------------------------------------
@dataclass
class SynthRun:
    ok: bool
    reason: str = ""
    seconds: float = 0.0
    max_rss_mb: float = 0.0
    breaks: int = None
    width_sites: int = None
    name: str = None
    stopped: bool = False        # stopped by its hang guard: could not run, no time measured


def _limit_child():
    resource.setrlimit(resource.RLIMIT_AS, (SYNTH_MAX_AS_BYTES, SYNTH_MAX_AS_BYTES))


def synth_command(netlist, outdir, library_short=None) -> list:
    """The command that synthesises one netlist: the synthesiser's own command for a tree,
    this module's runner for a library cell (its Cell comes from zucas/cells.py)."""
    if library_short:
        return [sys.executable, "-m", "zucas.synth.acceptance", "--library-cell", library_short,
                "--out", str(outdir)]
    return [sys.executable, "-m", "zucas.synth", str(netlist), "--out", str(outdir)]


def netlist_devices(netlist) -> int:
    """Element lines of a netlist file (0 if it cannot be read: the synthesiser says why)."""
    try:
        return sum(1 for l in spice.logical_lines(Path(netlist).read_text())
                   if not l.startswith("."))
    except (OSError, UnicodeDecodeError, ValueError):
        return 0


def synth_guard(netlist, library_short=None) -> Guard:
    """The hang guard of one synthesis (SYNTH_BASE_S, SYNTH_DEVICE_S a device)."""
    src = ROOT / "cells" / f"{library_short}.spice" if library_short else Path(netlist)
    return Guard(f"synthesis of {src.name}", netlist_devices(src), "devices", SYNTH_DEVICE_S,
                 SYNTH_BASE_S)


def run_measured(cmd, log: Path, hang: Guard, cwd=ROOT):
    """Run cmd in a fresh process (output to `log`) under the hang guard `hang`. Returns (exit
    code, or None when the guard stopped it, wall seconds by perf_counter around the process,
    peak resident MB of that process from os.wait4, its output)."""
    env = dict(os.environ, PYTHONPATH=str(cwd), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    with open(log, "w") as out:
        t0 = time.perf_counter()
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, preexec_fn=_limit_child)
        deadline = t0 + hang.limit_s
        code = None
        while True:
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                code = os.waitstatus_to_exitcode(status)
                break
            if time.perf_counter() > deadline:
                p.kill()
                _, status, ru = os.wait4(p.pid, 0)
                break
            time.sleep(0.005)
        secs = time.perf_counter() - t0
        p.returncode = -9 if code is None else code      # reaped here, not by Popen
    return code, secs, ru.ru_maxrss / 1024, Path(log).read_text()


def synthesise(netlist, outdir, library_short=None, hang: Guard = None, cwd=ROOT) -> SynthRun:
    """Synthesise in a fresh process under its hang guard (default synth_guard); its wall time
    and peak resident memory are measured (run_measured). A run the guard stops is a failure
    that could not run (SynthRun.stopped, reason "could not run: ..."), with no time."""
    outdir = Path(outdir)
    outdir.parent.mkdir(parents=True, exist_ok=True)
    log = outdir.parent / f".{outdir.name}.synth.log"
    hang = hang or synth_guard(netlist, library_short)
    code, secs, mb, text = run_measured(synth_command(netlist, outdir, library_short), log,
                                        hang, cwd)
    if code is None:
        return SynthRun(False, hang.message(), 0.0, mb, stopped=True)
    run = SynthRun(code == 0, "", secs, mb)
    if code != 0:
        last = [l for l in text.strip().splitlines() if l.strip()]
        run.reason = f"exit {code}: " + _one_line(last[-1] if last else "no message", 400)
        return run
    m = CLI_LINE.search(text)
    if not m:
        run.ok, run.reason = False, f"synthesis printed no result line: {_one_line(text, 300)}"
        return run
    run.name = Path(m.group(1)).name
    run.breaks, run.width_sites = int(m.group(3)), int(m.group(4))
    return run


def check_tree(netlist, run, library_short=None, cell=None) -> tuple:
    """Synthesise one netlist into run/<stem>/out in a fresh process and sign it off.
    Returns (TreeResult, SynthRun); never raises."""
    netlist, run = Path(netlist), Path(run)
    res = TreeResult(netlist.stem, netlist)
    outdir = (run / netlist.stem / "out").resolve()
    if outdir.exists():
        shutil.rmtree(outdir)
    syn = SynthRun(False, "not run")

    def do_synth():
        nonlocal syn
        syn = synthesise(netlist, outdir, library_short)
        return syn.ok, syn.reason
    try:
        if not _step(res, "synth", do_synth):
            return res, syn
        if library_short and cell is None:
            from zucas.cells import BY_SHORT
            cell = BY_SHORT[library_short]
        signoff(netlist, outdir, run, cell, result=res)
    except Exception as e:                      # the harness itself: still a miss
        res.steps.append(Step("harness", False, _one_line(f"crash: {type(e).__name__}: {e}")))
    return res, syn


def check_many(netlists, run, workers=MAX_WORKERS) -> list:
    """check_tree on each netlist, at most `workers` (<= 2) at a time; results in input order."""
    n = max(1, min(workers, MAX_WORKERS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(lambda p: check_tree(p, run)[0], netlists))


# --- the runner for library cells -----------------------------------------------------------
def _library_runner(short, out):
    """Synthesise library cell `short` (zucas/cells.py, cells/<short>.spice) into
    out/<name>.mag and out/<name>.spice; prints the synthesiser command's result line."""
    from zucas.cells import BY_SHORT
    from zucas.synth import build
    from zucas.synth.__main__ import write_outputs
    cell = BY_SHORT[short]
    nl = s1_parse.read(ROOT / "cells" / f"{short}.spice")
    syn = build.synthesise(cell, nl)
    spice = s1_parse.format_netlist(syn.merged, header=(
        f"{cell.name}: the netlist laid out (after the merge stage), from cells/{short}.spice",))
    write_outputs(out, {f"{cell.name}.mag": syn.mag_text, f"{cell.name}.spice": spice})
    print(f"wrote {os.path.join(out, cell.name)}.mag and .spice: {len(syn.merged.devices)} "
          f"devices after merging, {syn.breaks} diffusion breaks, {syn.width_sites} sites wide")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlists", nargs="*")
    ap.add_argument("--run", default=str(ROOT / "build" / "synth-acceptance"))
    ap.add_argument("--library-cell", help="runner: synthesise this zucas/cells.py cell")
    ap.add_argument("--out", help="runner: output folder")
    a = ap.parse_args(argv)
    if a.library_cell:
        try:
            _library_runner(a.library_cell, a.out)
        except Exception as e:
            print(_one_line(f"{a.library_cell}: synthesis failed: {type(e).__name__}: {e}"),
                  file=sys.stderr)
            return 3
        return 0
    if not a.netlists:
        ap.error("no netlist given")
    results = check_many(a.netlists, a.run)
    for r in results:
        print(r.summary())
    good = sum(r.ok for r in results)
    print(f"{good} of {len(results)} signed off")
    return 0 if good == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())

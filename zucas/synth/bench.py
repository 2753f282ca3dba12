"""The synthesiser's benchmark (the specification, section 5; issue 5, section 5).

    python -m zucas.synth.bench [--report build/reports/synth_bench.txt] [--run build/synth-bench]

For every logic cell (zucas/cells.py, not the tap or the fills; source cells/<short>.spice) and
every tree netlist in tests/cases/synth/: synthesis in a fresh process, one at a time (wall time
and peak resident memory of that process, diffusion breaks, width in sites), then the sign-off
of zucas.synth.acceptance, at most two at a time. The report gives each figure, the sign-off
verdict with the failed steps, the median and largest time and the largest memory against
the specification's limits (median <= 1 s, largest <= 10 s, memory <= 500 MB), and the
acceptance count of the trees. A benchmark, not a gate: it exits 0 once the report is written,
unless a run was stopped by its hang guard (zucas/guard.py): that run could not run, it has no
figure, the report says so and the time limits read "could not run: NOT MET", and the exit
code is 1.
"""
import argparse
import concurrent.futures
import platform
import shutil
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from zucas import guard
from zucas.cells import CELLS
from zucas.synth import acceptance

ROOT = acceptance.ROOT
CASES = ROOT / "tests" / "cases" / "synth"
REPORT = ROOT / "build" / "reports" / "synth_bench.txt"
RUN = ROOT / "build" / "synth-bench"
COMMAND = "python -m zucas.synth.bench (make bench)"
# The specification, section 5.
MEDIAN_MAX_S = 1.0
LARGEST_MAX_S = 10.0
MEMORY_MAX_MB = 500.0
ACCEPT_MIN = 18          # trees that must sign off (the specification, section 5)


@dataclass
class Entry:
    label: str                      # library short name or tree file stem
    source: str                     # "library" or "tree"
    netlist: Path
    library_short: str = None
    synth: acceptance.SynthRun = None
    result: acceptance.TreeResult = None


def entries(cases_dir=CASES) -> list:
    out = [Entry(c.short, "library", ROOT / "cells" / f"{c.short}.spice", c.short)
           for c in CELLS if c.kind == "logic"]
    trees = sorted(Path(cases_dir).glob("*.spice"))
    out += [Entry(p.stem, "tree", p) for p in trees]
    return out


def limit_line(what, value, limit, unit, where=""):
    """`what value unit <= limit unit: met` or `NOT MET`; no value is NOT MET."""
    if value is None:
        return f"{what}: no figure: NOT MET (limit {limit:g} {unit})"
    ok = value <= limit
    at = f" ({where})" if where else ""
    return f"{what} {value:.3f} {unit}{at} <= {limit:g} {unit}: {'met' if ok else 'NOT MET'}"


def ran(e) -> bool:
    """The entry's synthesis ran to its end (passed or failed), so its figures are measured."""
    return e.synth is not None and not e.synth.stopped and e.synth.seconds > 0


def stopped(ents) -> list:
    """Entries whose synthesis its hang guard stopped (could not run)."""
    return [e for e in ents if e.synth is not None and e.synth.stopped]


def figures(ents):
    """(median s, (largest s, label), (largest MB, label)) over every synthesis that ran."""
    done = [e for e in ents if ran(e)]
    if not done:
        return None, (None, ""), (None, "")
    med = statistics.median(e.synth.seconds for e in done)
    t = max(done, key=lambda e: e.synth.seconds)
    m = max(done, key=lambda e: e.synth.max_rss_mb)
    return med, (t.synth.seconds, t.label), (m.synth.max_rss_mb, m.label)


STARTUP_CMD = [sys.executable, "-c", "import zucas.synth.__main__"]
STARTUP_RUNS = 3
# Hang guard of the import-only process: the synthesis guard with no device (acceptance.py).
STARTUP_GUARD = guard.Guard("import of the synthesiser", 0, "devices", acceptance.SYNTH_DEVICE_S,
                            acceptance.SYNTH_BASE_S)
# Hang guard of each git command: CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py, 0.00 s for `git rev-parse` and `git status` each.
GIT_S = 5.0


def startup(run_dir):
    """(median s, median MB) of a fresh process that imports the synthesiser and does no work,
    over STARTUP_RUNS runs: the share of each figure that is start-up, not synthesis. A run
    that fails gives (None, None); one stopped by its hang guard raises guard.CouldNotRun."""
    secs, mbs = [], []
    for k in range(STARTUP_RUNS):
        code, s, mb, text = acceptance.run_measured(STARTUP_CMD, Path(run_dir) / f".startup{k}.log",
                                                    STARTUP_GUARD)
        if code is None:
            raise guard.CouldNotRun(STARTUP_GUARD.message())
        if code != 0:
            return None, None
        secs.append(s)
        mbs.append(mb)
    return statistics.median(secs), statistics.median(mbs)


def _git(args) -> str:
    """stdout of `git ARGS` in ROOT; a git stopped by its hang guard raises guard.CouldNotRun."""
    hang = guard.Guard("git " + " ".join(args), 1, "git commands", GIT_S, 0)
    return guard.run(["git"] + args, hang, cwd=ROOT, capture_output=True, text=True).stdout


def git_commit() -> str:
    if shutil.which("git") is None:
        return "unknown (git is not on PATH)"
    try:
        head = _git(["rev-parse", "HEAD"]).strip()
        dirty = _git(["status", "--porcelain", "--untracked-files=no"])
    except OSError as e:
        return f"unknown ({e})"
    if not head:
        return "unknown (git rev-parse gave nothing)"
    if dirty.strip():
        files = " ".join(l[3:] for l in dirty.splitlines() if l.strip())
        return f"{head}, with uncommitted changes to: {files}"
    return head


def _fmt(v, spec):
    """v formatted by spec; None as '-' in the same width."""
    width = int("".join(ch for ch in spec.split(".")[0] if ch.isdigit()) or 0)
    return "-".rjust(width) if v is None else format(v, spec)


def report_text(ents, commit, base=(None, None), startup_stopped: str = None) -> str:
    """The report. `startup_stopped`: the message of an import-only run stopped by its guard."""
    L = ["Synthesiser benchmark (the specification, section 5; issue 5, section 5)",
         f"command: {COMMAND}",
         f"commit: {commit}",
         f"python {platform.python_version()}, {platform.machine()}",
         "",
         "Synthesis: one fresh process per netlist, one at a time: `python3 -m zucas.synth NETLIST "
         "--out DIR` for a tree, `python -m zucas.synth.acceptance --library-cell SHORT --out DIR` "
         "for a library cell. Time: wall clock (perf_counter) around the process, Python start-up "
         "included. Memory: the process's peak resident set size (os.wait4), in MB of 2^20 bytes.",
         "Sign-off (zucas.synth.acceptance), at most two at a time: Magic views; Magic drc(full) "
         "and the KLayout deck between taps and abutted; netgen LVS against the merged netlist; "
         "the merged netlist against the input at switch level; ngspice on the extracted netlist "
         "with parasitics at tt_025C_1v80 and ss_100C_1v60.",
         ""]
    head = f"{'cell':24s} {'source':8s} {'time s':>8s} {'peak MB':>8s} {'breaks':>6s} {'sites':>5s}  sign-off"
    L += [head, "-" * len(head)]
    for e in ents:
        s = e.synth if e.synth is not None and not e.synth.stopped else None
        verdict = e.result.verdict() if e.result else "MISS (not run)"
        if not (e.result and e.result.ok):
            steps = [st.name for st in e.result.failed] if e.result else []
            verdict = "MISS: " + (", ".join(steps) or "not run")
        L.append(f"{e.label:24s} {e.source:8s} {_fmt(s.seconds if s else None, '8.3f')} "
                 f"{_fmt(s.max_rss_mb if s else None, '8.1f')} {_fmt(s.breaks if s else None, '>6')} "
                 f"{_fmt(s.width_sites if s else None, '>5')}  {verdict}")
    med, (big, big_at), (mem, mem_at) = figures(ents)
    n_ran = sum(1 for e in ents if ran(e))
    L += ["", f"Limits (the specification, section 5), over the {n_ran} syntheses that ran "
              "(failed ones included):"]
    stop = stopped(ents)
    if stop:          # a run with no figure: no median or largest can be stated
        why = (f"could not run ({len(stop)} stopped by their hang guard: "
               f"{', '.join(e.label for e in stop)}): NOT MET")
        L += [f"median synthesis time: {why}", f"largest synthesis time: {why}",
              f"largest peak memory: {why}"]
    else:
        L += [limit_line("median synthesis time", med, MEDIAN_MAX_S, "s"),
              limit_line("largest synthesis time", big, LARGEST_MAX_S, "s", big_at),
              limit_line("largest peak memory", mem, MEMORY_MAX_MB, "MB", mem_at)]
    if startup_stopped:
        L.append(f"(start-up not measured: {startup_stopped})")
    elif base[0] is not None:
        L.append(f"(of which start-up: a fresh `python3 -c 'import zucas.synth.__main__'` takes "
                 f"{base[0]:.3f} s and {base[1]:.1f} MB, median of {STARTUP_RUNS}; the figures "
                 "above include it)")
    else:
        L.append("(start-up not measured: the import-only process failed)")
    L.append("")
    trees = [e for e in ents if e.source == "tree"]
    good = [e for e in trees if e.result and e.result.ok]
    L.append(f"Acceptance (tests/cases/synth): {len(good)} of {len(trees)} signed off "
             f"(at least {ACCEPT_MIN} required: {'met' if len(good) >= ACCEPT_MIN else 'NOT MET'})")
    lib = [e for e in ents if e.source == "library"]
    L.append(f"Library cells: {sum(1 for e in lib if e.result and e.result.ok)} of {len(lib)} signed off")
    misses = [e for e in ents if not (e.result and e.result.ok)]
    if misses:
        L += ["", "Misses (every failed step with its reason):"]
        for e in misses:
            if not e.result:
                L.append(f"  {e.label}: not run")
                continue
            for st in e.result.failed:
                L.append(f"  {e.label}: {st.name}: {st.reason}")
    return "\n".join(L) + "\n"


def run(report=REPORT, run_dir=RUN, cases_dir=CASES, workers=acceptance.MAX_WORKERS) -> list:
    run_dir = Path(run_dir).resolve()
    ents = entries(cases_dir)
    if not any(e.source == "tree" for e in ents):
        raise SystemExit(f"bench: no tree netlist in {cases_dir}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for e in ents:                                   # one at a time: nothing else runs
        out = run_dir / e.label / "out"
        if out.exists():
            shutil.rmtree(out)
        e.synth = acceptance.synthesise(e.netlist, out, e.library_short)
        print(f"bench: {e.label}: synthesis "
              + (e.synth.reason if e.synth.stopped else
                 f"{'ok' if e.synth.ok else 'FAILED'} {e.synth.seconds:.2f} s "
                 f"{e.synth.max_rss_mb:.0f} MB"), flush=True)

    def sign(e):
        res = acceptance.TreeResult(e.label, e.netlist)
        res.steps.append(acceptance.Step("synth", e.synth.ok, e.synth.reason, e.synth.seconds))
        if not e.synth.ok:
            return res
        cell = None
        if e.library_short:
            from zucas.cells import BY_SHORT
            cell = BY_SHORT[e.library_short]
        try:
            return acceptance.signoff(e.netlist, run_dir / e.label / "out", run_dir, cell, res)
        except Exception as ex:                      # the harness itself: still a miss
            res.steps.append(acceptance.Step("harness", False, f"crash: {type(ex).__name__}: {ex}"))
            return res
    n = max(1, min(workers, acceptance.MAX_WORKERS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=n) as ex:
        for e, r in zip(ents, ex.map(sign, ents)):
            e.result = r
            print(f"bench: {e.label}: {r.verdict()}"[:300], flush=True)
    try:
        base, start_stop = startup(run_dir), None
    except guard.CouldNotRun as e:
        base, start_stop = (None, None), str(e)
    text = report_text(ents, git_commit(), base, start_stop)
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(text)
    print(f"bench: wrote {report}")
    could_not = [e.synth.reason for e in stopped(ents)] + ([start_stop] if start_stop else [])
    return ents, could_not


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--run", default=str(RUN))
    ap.add_argument("--cases", default=str(CASES))
    a = ap.parse_args(argv)
    _, could_not = run(a.report, a.run, a.cases)
    for why in could_not:
        print(f"bench: {why}", file=sys.stderr)
    return 1 if could_not else 0


if __name__ == "__main__":
    sys.exit(main())

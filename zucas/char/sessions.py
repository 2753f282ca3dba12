"""Characterisation sessions: the plan, the run and the benchmark report.

The specification, section 7: a session never mixes corners; it may hold one cell, several
cells, or a share of one cell's events. Here a session holds one cell at one corner and
EVENTS_PER_SESSION of its events (bench.events), so that no single cell is the long pole; a
cell's first session also takes its leakage operating points, and a cell without inputs (tap,
fill) has one session of operating points only. Sessions of every corner share one pool of
`jobs` worker processes (one ngspice thread each), the largest first by a count of work (its
transients times the element lines of its netlist); nothing in the plan is timed.
"""
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zucas import guard
from zucas.cells import BY_SHORT, PLANNED_BY_SHORT
from zucas.char import bench
from zucas.char.corners import corner as get_corner
from zucas.char.netlist import netlist_path

EVENTS_PER_SESSION = 1
ROOT_HINT = Path(__file__).resolve().parents[2]      # the repository (for git_commit)


@dataclass(frozen=True)
class Session:
    cell: str            # short name
    corner: str
    event_ids: tuple     # indices into bench.events(cell)
    leakage: bool        # takes the cell's leakage operating points

    @property
    def name(self):
        ev = "ops" if not self.event_ids else "e" + "-".join(map(str, self.event_ids))
        return f"{self.cell}__{self.corner}__{ev}"

    def transients(self, n_points=36, histories=len(bench.HISTORIES)):
        return len(self.event_ids) * n_points * histories

    def operating_points(self):
        cell = BY_SHORT[self.cell]
        return len(list(bench.input_states(cell))) if self.leakage else 0


def plan(cells, corner_names, events_per_session=EVENTS_PER_SESSION):
    """Every session of the cells at the corners, in cell, corner and event order."""
    if events_per_session < 1:
        raise ValueError("events_per_session must be at least 1")
    out = []
    for c in cells:
        n = len(bench.events(c)) if c.inputs else 0
        for k in corner_names:
            get_corner(k)
            if n == 0:
                out.append(Session(c.short, k, (), True))
                continue
            for i in range(0, n, events_per_session):
                ids = tuple(range(i, min(n, i + events_per_session)))
                out.append(Session(c.short, k, ids, i == 0))
    return out


def netlist_elements(path: Path) -> int:
    """Element lines (devices, R, C) of a netlist: the size term of a session's work count."""
    n = 0
    for line in Path(path).read_text().splitlines():
        if line[:1].upper() in ("X", "M", "R", "C"):
            n += 1
    return n


def work_count(s: Session, elements: int) -> int:
    """A session's count of work for ordering: (transients + operating points) x elements."""
    return (s.transients() + s.operating_points()) * max(elements, 1)


def _one(args):
    s, pex, work = args
    cell = BY_SHORT[s.cell]
    raw = bench.characterise(cell, get_corner(s.corner), netlist_path(pex, cell),
                             Path(work) / s.name, event_ids=s.event_ids, leakage=s.leakage)
    raw.log = ""                    # the log stays in the session's folder
    return s, raw


def run(sessions, pex, work, jobs):
    """Run the sessions, `jobs` at a time, largest first. Returns ({Session: RawResult},
    wall seconds). Any session that fails fails the run."""
    if jobs < 1:
        raise ValueError("jobs must be at least 1")
    pex = Path(pex)
    size = {}
    for s in sessions:
        if s.cell not in size:
            size[s.cell] = netlist_elements(netlist_path(pex, BY_SHORT[s.cell]))
    order = sorted(sessions, key=lambda s: (-work_count(s, size[s.cell]), s.name))
    t = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        done = dict(ex.map(_one, [(s, str(pex), str(work)) for s in order]))
    return done, time.monotonic() - t


def merged(results):
    """{(cell short, corner): merged RawResult} from {Session: RawResult}."""
    groups = {}
    for s, raw in results.items():
        groups.setdefault((s.cell, s.corner), []).append(raw)
    return {k: bench.merge(v) for k, v in groups.items()}


def default_jobs():
    """Worker processes: $ZUCAS_JOBS, else the cores of this machine."""
    v = os.environ.get("ZUCAS_JOBS")
    return int(v) if v else (os.cpu_count() or 1)


# --- the benchmark report ------------------------------------------------------------------
# The planned cells (zucas/cells.py PLANNED), for the projection: the built cell whose
# measured seconds per transient stand in for theirs, and the devices of its source netlist
# as planned (loads and tree nfets of a shared DCVS tree: xor3 2 + 4 + 4 and two loads; buf_2
# two inverters). The estimate scales the reference's time by
# the ratio of source devices (cells/<reference>.spice): a crude figure, since folding and
# parasitics are not known before a cell is sized and drawn.
PLANNED = tuple((PLANNED_BY_SHORT[short], ref, n_dev) for short, ref, n_dev in (
    ("buf_2", "inv_1", 4), ("inv_4", "inv_1", 2), ("dcvs_xor3_1", "dcvs_maj3_1", 12),
    ("conb_1", "tap_1", 2)))


def devices(path: Path) -> int:
    """Device lines (sky130_fd_pr__ instances) of a netlist (a source netlist: one a device)."""
    return sum(1 for line in Path(path).read_text().splitlines()
               if line[:1].upper() in ("X", "M") and "sky130_fd_pr__" in line)


def lpt_wall(durations, cores):
    """Wall time of durations run `cores` at a time, largest first, each on the first free
    core (the order `run` uses)."""
    free = [0.0] * max(cores, 1)
    for d in sorted(durations, reverse=True):
        i = free.index(min(free))
        free[i] += d
    return max(free) if durations else 0.0


def record(s: Session, raw: bench.RawResult):
    return {"session": s.name, "cell": s.cell, "corner": s.corner,
            "events": len(s.event_ids), "transients": raw.transients,
            "ops": raw.operating_points, "seconds": raw.seconds}


def projection(records, corner_names, cells_dir=ROOT_HINT / "cells"):
    """Projected sessions of the PLANNED cells: [(cell, corner, transients, ops, seconds)],
    seconds = transients x the reference cell's measured seconds per transient (its sessions'
    wall time over its transients, start-up included) x planned devices / the devices of the
    reference's source netlist; a cell without inputs takes the reference's session time."""
    per = {}
    for r in records:
        a = per.setdefault(r["cell"], [0.0, 0, 0])
        a[0] += r["seconds"]
        a[1] += r["transients"]
        a[2] += 1
    out = []
    for cell, ref, n_dev in PLANNED:
        if ref not in per:
            raise ValueError(f"projection: reference cell {ref} was not run")
        secs, tran, n_sess = per[ref]
        ref_dev = max(devices(Path(cells_dir) / f"{ref}.spice"), 1)
        n_ops = len(list(bench.input_states(cell)))
        for s in plan([cell], corner_names):
            n_t = s.transients()
            if n_t:
                sec = n_t * secs / tran * n_dev / ref_dev
            else:
                sec = secs / n_sess
            out.append((cell.short, s.corner, n_t, n_ops if s.leakage else 0, sec))
    return out


# git's hang guard: one command, 5 s (git answers these in well under 0.1 s)
GIT_GUARD = guard.Guard("git", 1, "commands", 5.0, 0.0)


def git_commit(root: Path) -> str:
    """HEAD, and whether zucas/ or cells/ have uncommitted changes; "unknown (why)" when git
    cannot answer."""
    try:
        head = guard.run(["git", "-C", str(root), "rev-parse", "HEAD"], GIT_GUARD,
                         capture_output=True, text=True).stdout.strip()
        d = guard.run(["git", "-C", str(root), "status", "--porcelain", "--", "zucas", "cells"],
                      GIT_GUARD, capture_output=True, text=True).stdout.strip()
    except (OSError, guard.CouldNotRun) as e:
        return f"unknown ({e})"
    if not head:
        return "unknown (git rev-parse gave nothing)"
    return head + (" (with uncommitted changes under zucas/ or cells/)" if d else "")


def report_text(records, wall_s, jobs, command, commit, corner_names, n_cells):
    """The benchmark report; its last line reads
    `library: N cells, three corners, T s wall on C cores`."""
    L = ["Characterisation benchmark (zucas.char.sessions)",
         f"command: {command}", f"commit: {commit}",
         f"settings: {bench.TRANSIENT.text()}; histories {len(bench.HISTORIES)} a point; "
         f"{EVENTS_PER_SESSION} event a session; {jobs} worker processes, one ngspice thread each",
         "",
         f"{'session':44} {'cell':12} {'corner':13} {'transients':>10} {'ops':>4} {'wall s':>8}"]
    for r in sorted(records, key=lambda r: r["session"]):
        L.append(f"{r['session']:44} {r['cell']:12} {r['corner']:13} {r['transients']:>10} "
                 f"{r['ops']:>4} {r['seconds']:>8.1f}")
    tot_t = sum(r["transients"] for r in records)
    tot_s = sum(r["seconds"] for r in records)
    L += ["", f"sessions: {len(records)}, transients: {tot_t}, operating points: "
              f"{sum(r['ops'] for r in records)}, ngspice session time summed: {tot_s:.0f} s"]
    for k in corner_names:
        rs = [r for r in records if r["corner"] == k]
        L.append(f"corner {k}: {len(rs)} sessions, {sum(r['transients'] for r in rs)} transients, "
                 f"{sum(r['seconds'] for r in rs):.0f} s of sessions")
    refs = {ref for _, ref, _ in PLANNED}
    if not refs <= {r["cell"] for r in records}:
        L += ["", f"Projection for the thirteen cells: not made (this run did not hold every "
                  f"reference cell: {', '.join(sorted(refs))})"]
        return _last_line(L, n_cells, corner_names, wall_s, jobs)
    proj = projection(records, corner_names)
    secs = [r["seconds"] for r in records] + [p[4] for p in proj]
    L += ["", "Projection for the thirteen cells of the specification, section 6 (the built cells as "
              "measured; each planned cell's sessions from its counts, at its reference cell's "
              "measured seconds per transient scaled by source devices, a crude estimate):"]
    for cell, ref, n_dev in PLANNED:
        ps = [p for p in proj if p[0] == cell.short]
        L.append(f"  {cell.short:12} sessions {len(ps)}, transients {sum(p[2] for p in ps)}, "
                 f"ops {sum(p[3] for p in ps)}, est. {sum(p[4] for p in ps):.0f} s "
                 f"(reference {ref}; {n_dev} source devices planned)")
    for cores in sorted({jobs, 8}):
        L.append(f"  thirteen cells, three corners: {lpt_wall(secs, cores):.0f} s wall on {cores} "
                 f"cores (largest session first; {sum(secs):.0f} s of sessions)")
    return _last_line(L, n_cells, corner_names, wall_s, jobs)


def _last_line(L, n_cells, corner_names, wall_s, jobs):
    n_k = {1: "one corner", 2: "two corners", 3: "three corners"}.get(len(corner_names),
                                                                      f"{len(corner_names)} corners")
    L.append(f"library: {n_cells} cells, {n_k}, {wall_s:.0f} s wall on {jobs} cores")
    return "\n".join(L) + "\n"

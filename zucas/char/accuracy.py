"""Accuracy study of the characterisation's transient settings (issue 12, section 1).

    python -m zucas.char.accuracy --pex build/pex --work build/char-accuracy \
        --report build/reports/char_accuracy.txt        (make char-accuracy)

Every logic cell, at each of the three corners, runs its first event from both histories at
SAMPLE_POINTS of the grid, once with the REFERENCE settings (a tighter RELTOL and TRTOL and a
25 times finer largest step) and once with each of the CANDIDATES. Each candidate's delays
and transitions are compared with the reference's (relative error), its internal energy per
edge (as zucas.char.liberty computes it) relative to its scale, the greater of the reference's
internal energy and the load's 1/2 C V^2 (an internal energy near zero has no relative error
to speak of), and its pin charge at bench.CAP_POINT. Cost: ngspice's count of time points
(deterministic) and the sessions' wall time. A candidate meets the study when its worst delay
and transition error is within TIME_LIMIT and its worst internal-energy error within
ENERGY_LIMIT of its scale; the report says which candidates meet it and which of
those costs the fewest time points.
"""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from zucas.cells import BY_SHORT, CELLS
from zucas.char import bench
from zucas.char.corners import CORNERS, LOADS_PF, corner as get_corner
from zucas.char.netlist import netlist_path
from zucas.char.sessions import git_commit, ROOT_HINT

SAMPLE_POINTS = ((0, 0), (0, 5), (5, 0), (5, 5), (2, 2), (3, 1))
REFERENCE = bench.Transient(reltol=1e-5, steps_per_window=20000)
# the reference itself against a tighter one, on REF_CHECK (cell, corner)
TIGHTER = bench.Transient(reltol=1e-6, trtol=1.0, steps_per_window=50000)
REF_CHECK = ("dcvs_maj3_1", "tt_025C_1v80")
CANDIDATES = (
    bench.Transient(reltol=1e-4, steps_per_window=2000),
    bench.Transient(reltol=1e-4, steps_per_window=1500),
    bench.Transient(reltol=1e-4, steps_per_window=1250),
    bench.Transient(reltol=1e-4, steps_per_window=1000),
    bench.Transient(reltol=1e-4, trtol=1.0, steps_per_window=1500),
    bench.Transient(reltol=1e-4, trtol=1.0, steps_per_window=1000),
)
TIME_LIMIT = 0.005       # delays and transitions within 0.5 % of the reference
ENERGY_LIMIT = 0.005     # internal energy within 0.5 % of its scale (below)


def figures(raw: bench.RawResult):
    """{(ev, h, si, li, name): value} of one session: 'd:<pin>:<out>:<k>' delays and
    't:<out>:<k>' transitions (s), 'e:<k>' internal energy and 'E:<k>' the load's 1/2 C V^2
    of an edge (J), 'q:<pin>:<k>' input charge (C) at CAP_POINT."""
    V = raw.corner.vdd
    evs = bench.events(raw.cell)
    out = {}
    for (e, h, si, li), m in raw.points.items():
        ev = evs[e]
        c = LOADS_PF[li] * 1e-12
        for k in (1, 2):
            for p, _ in ev.pins:
                for o, _ in ev.outputs:
                    out[(e, h, si, li, f"d:{p}:{o}:{k}")] = m[f"m_d_{p}_{o}_{k}".lower()]
                if (si, li) == bench.CAP_POINT:
                    out[(e, h, si, li, f"q:{p}:{k}")] = m[f"m_q_{p}_{k}".lower()]
            for o, _ in ev.outputs:
                out[(e, h, si, li, f"t:{o}:{k}")] = m[f"m_t_{o}_{k}".lower()]
            e_j = -(m[f"m_e_vpwr_{k}"] + m[f"m_e_vpb_{k}"]) * V
            n = len(ev.outputs)
            out[(e, h, si, li, f"E:{k}")] = 0.5 * c * V * V
            out[(e, h, si, li, f"e:{k}")] = (e_j - n * 0.5 * c * V * V) / n
    return out


def errors(ref: dict, cand: dict):
    """Worst errors of a candidate against the reference: {'time': (rel, key), 'energy':
    (share of the internal energy's scale, key), 'energy_rel': (rel, key), 'charge': (rel,
    key)}."""
    if set(ref) != set(cand):
        raise ValueError("candidate and reference hold different figures")
    worst = {"time": (0.0, None), "energy": (0.0, None), "energy_rel": (0.0, None),
             "charge": (0.0, None)}

    def keep(kind, err, key):
        if err > worst[kind][0]:
            worst[kind] = (err, key)
    for key, r in ref.items():
        c = cand[key]
        kind = key[-1][0]
        if kind in "dt":
            keep("time", abs(c - r) / abs(r), key)
        elif kind == "e":
            scale = max(abs(r), ref[key[:-1] + ("E" + key[-1][1:],)])
            keep("energy", abs(c - r) / scale, key)
            keep("energy_rel", abs(c - r) / abs(r), key)
        elif kind == "q":
            keep("charge", abs(c - r) / abs(r), key)
    return worst


def meets(worst):
    return worst["time"][0] <= TIME_LIMIT and worst["energy"][0] <= ENERGY_LIMIT


def _one(args):
    short, corner_name, si, pex, work = args
    settings = TIGHTER if si == -2 else REFERENCE if si == -1 else CANDIDATES[si]
    cell = BY_SHORT[short]
    t = time.monotonic()
    raw = bench.characterise(cell, get_corner(corner_name), netlist_path(pex, cell),
                             Path(work) / f"{short}__{corner_name}__s{si}", points=list(SAMPLE_POINTS),
                             event_ids=(0,), leakage=False, settings=settings, stats=True)
    return (short, corner_name, si), figures(raw), raw.time_points, time.monotonic() - t


def study(pex, work, jobs, cells=None, corner_names=None):
    cells = cells or [c for c in CELLS if c.inputs]
    corner_names = corner_names or list(CORNERS)
    jobs_list = [(c.short, k, si, str(pex), str(work)) for c in cells for k in corner_names
                 for si in range(-1, len(CANDIDATES))]
    if REF_CHECK[0] in [c.short for c in cells] and REF_CHECK[1] in corner_names:
        jobs_list.append((REF_CHECK[0], REF_CHECK[1], -2, str(pex), str(work)))
    # the reference sessions are the longest: start them first
    jobs_list.sort(key=lambda j: (j[2] >= 0, j[2]))
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(_one, jobs_list))
    figs = {k: f for k, f, _, _ in res}
    cost = {k: (tp, s) for k, _, tp, s in res}
    return figs, cost, cells, corner_names


def report(figs, cost, cells, corner_names, command, commit):
    L = ["Accuracy study of the characterisation's transient settings (zucas.char.accuracy)",
         f"command: {command}", f"commit: {commit}",
         f"sample: first event of each of {', '.join(c.short for c in cells)}, both histories, "
         f"corners {', '.join(corner_names)}, grid points (slew index, load index) "
         f"{', '.join(map(str, SAMPLE_POINTS))}",
         f"reference: {REFERENCE.text()}",
         f"limits: delays and transitions within {TIME_LIMIT:.1%}, internal energy within "
         f"{ENERGY_LIMIT:.1%} of its scale (the greater of itself and the load's 1/2 C V^2)", ""]
    if (REF_CHECK[0], REF_CHECK[1], -2) in figs:
        w = errors(figs[(REF_CHECK[0], REF_CHECK[1], -2)], figs[(REF_CHECK[0], REF_CHECK[1], -1)])
        L.append(f"the reference against a tighter one ({TIGHTER.text()}) on {REF_CHECK[0]} at "
                 f"{REF_CHECK[1]}: worst delay/transition difference {w['time'][0]:.4%}, "
                 f"internal energy {w['energy'][0]:.4%} of its scale")
    ref_tp = sum(cost[(c.short, k, -1)][0] for c in cells for k in corner_names)
    ref_s = sum(cost[(c.short, k, -1)][1] for c in cells for k in corner_names)
    L.append(f"reference: {ref_tp} time points, {ref_s:.0f} s of sessions")
    best = None
    for si, cand in enumerate(CANDIDATES):
        tot = {"time": (0.0, None), "energy": (0.0, None), "energy_rel": (0.0, None),
               "charge": (0.0, None)}
        for c in cells:
            for k in corner_names:
                w = errors(figs[(c.short, k, -1)], figs[(c.short, k, si)])
                for kind, (e, key) in w.items():
                    if e >= tot[kind][0]:
                        tot[kind] = (e, (c.short, k) + tuple(key or ()))
        tp = sum(cost[(c.short, k, si)][0] for c in cells for k in corner_names)
        secs = sum(cost[(c.short, k, si)][1] for c in cells for k in corner_names)
        ok = meets(tot)
        L += [f"candidate {si}: {cand.text()}",
              f"  worst delay/transition error {tot['time'][0]:.3%} at {tot['time'][1]}",
              f"  worst internal-energy error {tot['energy'][0]:.3%} of its scale "
              f"({tot['energy_rel'][0]:.2%} of itself at its worst) at {tot['energy'][1]}",
              f"  worst pin-charge error {tot['charge'][0]:.3%}",
              f"  cost: {tp} time points ({tp / ref_tp:.1%} of the reference's), {secs:.0f} s of sessions",
              f"  {'meets' if ok else 'does NOT meet'} the limits"]
        if ok and (best is None or tp < best[1]):
            best = (si, tp)
    L.append("")
    L.append(f"cheapest candidate that meets the limits: "
             + (f"{best[0]} ({CANDIDATES[best[0]].text()})" if best else "none"))
    L.append(f"the bench's settings (zucas.char.bench.TRANSIENT): {bench.TRANSIENT.text()}")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pex", default="build/pex")
    ap.add_argument("--work", default="build/char-accuracy")
    ap.add_argument("--report", default="build/reports/char_accuracy.txt")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    from zucas.char.sessions import default_jobs
    figs, cost, cells, corners = study(a.pex, a.work, a.jobs or default_jobs())
    cmd = "python -m zucas.char.accuracy " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(figs, cost, cells, corners, cmd, git_commit(ROOT_HINT))
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Load and tree widths of a DCVS cell (the specification, section 4.2).

    python -m zucas.sizing.dcvs --report build/reports/sizing_dcvs.txt --work build/sizing/dcvs dcvs_and2_1

Objective: the least worst-case tt delay (tt_025C_1v80) of X and X_N, over every arc and edge
of the characterisation bench (zucas.char.bench), at input slew 0.1 ns and 0.05 pF on each
output. Constraints, both required:
  1. ratio margin >= 1.5 (zucas.char.ratio: the latch still flips at ss, 1.60 V, -40 C and
     100 C, 3.2 ns input slews, with the loads drawn 1.5 times as wide, in every case of
     ratio.CASES: no load and 0.05 pF on both outputs, each at both temperatures, within
     ratio.FLIP_NS of the start of the input ramp);
  2. at ss_100C_1v60, every output's transition-limited max_capacitance >= MIN_SS_MAXCAP_PF,
     0.055 pF: the output load of the specification, sections 4.2 and 8.1 (0.05 pF), and 10 %
     for the wire from the cell to the block's pin (the specification's constraint alone gave a
     dcvs_maj3_1 at 0.0507 pF, which the routed adder's 1.8 fF of wire on cout took past its
     limit at ss); computed as the Liberty writer does
     (zucas.char.extrema.max_capacitance) on the loads 0.05, 0.1 and 0.2 pF of the grid at
     every input slew ("0.2" in the report means: no transition reaches 1.5 ns up to 0.2 pF).

Each candidate is a real cell: the source netlist with the candidate's widths, synthesised
(zucas.synth), extracted with R and C by Magic (zucas.signoff.views) and simulated on the
extracted netlist. Search space, bounded by counts: the nfets of the tree that pulls X_N low
at one width of the stage's tree widths, those of the tree that pulls X low at one width of
them (a device in both trees takes the larger), both loads at one width of LOAD_WIDTHS.
Stages (STAGES): the first takes trees of one or two fingers of the n row (up to 2 x 0.925 um);
only if none of its points that are checked meets both constraints does the next stage add
three-finger trees (3 x 0.925 um), and its new points are searched the same way: a drive-1
cell takes the fewest fingers that meet the constraints (dcvs_maj3_1's three-high paths need
the third). In each stage the tt delay of every new grid point is simulated; the constraints
are then simulated in order of delay (ties: the smaller area, then the narrower loads and
trees), `jobs` points at a time, until the first point in that order that meets both, at most
MAX_CHECKS points a stage; that point's full ratio margin is then measured
(zucas.char.ratio.margin). Nothing in the search is timed; each point runs in its own folder.
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from zucas.cells import BY_SHORT, PLANNED_BY_SHORT
from zucas.char import bench, ratio
from zucas.char.corners import DEFAULT_MAX_TRANSITION_NS, LOADS_PF, SLEWS_NS, corner
from zucas.char.extrema import largest, max_capacitance
from zucas.char.netlist import cell_area_um2
from zucas.signoff import views
from zucas.synth import build
from zucas.sizing.inverter import git_commit

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"
TREE_WIDTHS = (0.925, 1.3, 1.6, 1.85)    # one finger (the n row: 0.925 um), or two
STAGES = (TREE_WIDTHS, TREE_WIDTHS + (2.775,))     # then three fingers
LOAD_WIDTHS = tuple(round(0.64 + 0.12 * i, 3) for i in range(14))     # 0.64 .. 2.20
MAX_CHECKS = 40
MIN_MARGIN = ratio.MIN_MARGIN
SPEC_SS_MAXCAP_PF = 0.05                 # the specification, sections 4.2 and 8.1
MIN_SS_MAXCAP_PF = 0.055                 # that, and 10 % for the wire to the block's pin
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
DELAY_POINT = (0, 0)                     # (0.1 ns, 0.05 pF)
SS_LOADS = (0, 1, 2)                     # grid loads 0.05, 0.1, 0.2 pF
JOBS = 3                                 # candidates at a time


class SizingError(RuntimeError):
    pass


@dataclass
class Candidate:
    tree_w: tuple            # (width of the tree pulling X_N, of the tree pulling X), um
    load_w: float
    pex: str = ""
    width_sites: int = 0
    area_um2: float = 0.0
    delays_ns: dict = field(default_factory=dict)      # "pin->out rise|fall" -> ns
    worst_delay_ns: float = 0.0
    worst_arc: str = ""
    checked: bool = False                              # constraints simulated
    flips_at_min_margin: bool = False                  # x1 and x1.5 flip, every ratio case
    ss_maxcap_pf: dict = field(default_factory=dict)   # output -> pF
    margin: float = 0.0                                # measured for the chosen one only
    error: str = ""
    stage: int = 0                                     # index in STAGES

    @property
    def feasible(self):
        return (self.checked and not self.error and self.flips_at_min_margin
                and bool(self.ss_maxcap_pf)
                and all(v >= MIN_SS_MAXCAP_PF for v in self.ss_maxcap_pf.values()))

    def key(self):
        """Order of preference: least worst delay, then the smaller area, then the narrower
        loads and trees."""
        return (round(self.worst_delay_ns, 6), self.area_um2, self.load_w, self.tree_w)

    @property
    def name(self):
        return f"xn{self.tree_w[0]:g}_x{self.tree_w[1]:g}_l{self.load_w:g}"


def tree_groups(text, cell):
    """{device name: set of outputs it pulls down}: an nfet belongs to the tree of output O
    when it lies on a path of nfet channels from O to VGND that passes through no other
    output (a device shared by both trees is in both)."""
    devs = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and "sky130_fd_pr__nfet_01v8" in f:
            devs.append((f[0], f[1], f[3]))          # name, drain, source
    groups = {d[0]: set() for d in devs}
    stops = set(cell.outputs) | {"VGND"}

    def walk(node, used, seen, o):
        """Depth-first over simple paths from `node`; `used` devices, `seen` nets so far."""
        for name, a, b in devs:
            if name in used or node not in (a, b):
                continue
            other = b if node == a else a
            if other == "VGND":
                for n in used + [name]:
                    groups[n].add(o)
            elif other not in stops and other not in seen:
                walk(other, used + [name], seen | {other}, o)
    for o in cell.outputs:
        walk(o, [], {o}, o)
    lost = [d for d, g in groups.items() if not g]
    if lost:
        raise SizingError(f"{cell.name}: nfets {lost} lie on no path from an output to VGND")
    return groups


def sized_netlist(text, cell, widths, load_w):
    """The source netlist with each tree's nfets at widths[output] (a device shared by both
    trees at the larger) and both pfet loads at load_w."""
    groups = tree_groups(text, cell)
    out, n_n, n_p = [], 0, 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and "sky130_fd_pr__nfet_01v8" in f:
            w = max(widths[o] for o in groups[f[0]])
            line, k = re.subn(r"\bw=[0-9.]+", f"w={w:g}", line)
            n_n += k
        elif f and f[0][0] in "Xx" and "sky130_fd_pr__pfet_01v8" in f:
            line, k = re.subn(r"\bw=[0-9.]+", f"w={load_w:g}", line)
            n_p += k
        out.append(line)
    if not n_n or n_p != 2:
        raise SizingError(f"{cell.name}: expected tree nfets and two pfet loads, found {n_n} "
                          f"nfet and {n_p} pfet widths")
    return "\n".join(out) + "\n"


def arc_delays(raw):
    """{'A->X rise': ns, ...} from a session at one point, every arc and edge, the worst over
    the events of a pin and over the histories (as zucas.char.liberty writes them)."""
    cell = raw.cell
    n_ev = len(bench.events(cell))
    if len(raw.points) != n_ev * len(raw.histories):
        raise SizingError(f"{cell.name}: {len(raw.points)} points came back")
    out = {}
    for e_i, ev in enumerate(bench.events(cell)):
        for h in raw.histories:
            m = raw.points[(e_i, h) + DELAY_POINT]
            for k in (1, 2):
                for p, p_rises in ev.pins:
                    for o, o_rises in ev.outputs:
                        up = bench.edge_rises(o_rises, h, k)
                        key = f"{p}->{o} {'rise' if up else 'fall'}"
                        d = m[f"m_d_{p}_{o}_{k}".lower()] * 1e9
                        # several events of one pin (other side values), two histories: the worst
                        out[key] = largest([out[key], d]) if key in out else d
    return out


def ss_max_capacitance(raw):
    """Output -> transition-limited max_capacitance (pF) on the grid loads SS_LOADS."""
    cell = raw.cell
    loads = [LOADS_PF[i] for i in SS_LOADS]
    rows = {}          # (output, event, history, edge) -> slew index -> [transition per load]
    for e_i, ev in enumerate(bench.events(cell)):
        for h in raw.histories:
            for si in range(len(SLEWS_NS)):
                for j, li in enumerate(SS_LOADS):
                    m = raw.points[(e_i, h, si, li)]
                    for k in (1, 2):
                        for o, o_rises in ev.outputs:
                            up = bench.edge_rises(o_rises, h, k)
                            row = rows.setdefault((o, e_i, h, up), {}).setdefault(si, [None] * len(loads))
                            row[j] = m[f"m_t_{o}_{k}".lower()] * 1e9
    out = {}
    for o in cell.outputs:
        tables = [[r[si] for si in sorted(r)] for (oo, _, _, _), r in rows.items() if oo == o]
        out[o] = max_capacitance(loads, tables, DEFAULT_MAX_TRANSITION_NS)
    return out


def dcvs_cell(short):
    """The record of a DCVS cell, built (zucas/cells.py CELLS) or planned (PLANNED: sized from
    its source netlist cells/<short>.spice before it is built)."""
    cell = BY_SHORT.get(short) or PLANNED_BY_SHORT.get(short)
    if cell is None or not cell.pairs:
        raise SizingError(f"{short} is not a DCVS cell of zucas/cells.py (built or planned)")
    return cell


def layout_and_delay(short, tree_w, load_w, work: Path) -> Candidate:
    """Synthesise and extract one candidate in its own folder; its tt delays."""
    cell = dcvs_cell(short)
    c = Candidate(tuple(tree_w), load_w)
    run = Path(work) / c.name
    try:
        (run / "cells").mkdir(parents=True, exist_ok=True)
        src = (CELLS_DIR / f"{short}.spice").read_text()
        widths = {"X_N": tree_w[0], "X": tree_w[1]}
        (run / "cells" / f"{short}.spice").write_text(sized_netlist(src, cell, widths, load_w))
        mag = run / f"{cell.name}.mag"
        mag.write_text(build.mag_text_for(cell, str(run / "cells" / f"{short}.spice")))
        made = views.extract_views(cell.name, mag, run / "views", ports=list(cell.ports))
        c.pex = str(made["pex"])
        c.area_um2 = cell_area_um2(mag)
        c.width_sites = round(c.area_um2 / 4.8 / 0.46)
        tt = bench.characterise(cell, corner(TT), made["pex"], run / "tt", points=[DELAY_POINT])
        c.delays_ns = arc_delays(tt)
        c.worst_delay_ns = largest(c.delays_ns.values())
        c.worst_arc = next(k for k, v in c.delays_ns.items() if v == c.worst_delay_ns)
    except (SizingError, bench.BenchError, views.SignoffError, build.SynthesisError,
            ValueError, OSError) as e:
        c.error = f"{type(e).__name__}: {e}"
    return c


def _layout_job(args):
    return layout_and_delay(*args)


def check(short, c: Candidate, work: Path):
    """Both constraints on one candidate: the latch flips with the loads x1 and x1.5 at ss
    in every case of the ratio check (each output load at both temperatures), and the ss
    max_capacitance of every output."""
    cell = dcvs_cell(short)
    run = Path(work) / c.name
    try:
        text = Path(c.pex).read_text()
        per = ratio.verdicts(cell, text, str(run / "ratio_check"), (1.0, MIN_MARGIN))
        c.flips_at_min_margin = ratio.combine(per, (1.0, MIN_MARGIN)) == MIN_MARGIN
        ss = bench.characterise(cell, corner(SS), Path(c.pex), run / "ss",
                                points=[(si, li) for si in range(len(SLEWS_NS)) for li in SS_LOADS])
        c.ss_maxcap_pf = ss_max_capacitance(ss)
        c.checked = True
    except (bench.BenchError, ratio.RatioError, ValueError, OSError) as e:
        c.error = f"{type(e).__name__}: {e}"
    return c


def choose(cands):
    """The feasible candidate that comes first by Candidate.key; None if none."""
    ok = [c for c in cands if c.feasible]
    return min(ok, key=Candidate.key) if ok else None


def _run(fn, items, jobs):
    """fn over items in order; in `jobs` processes (the synthesiser is Python) unless jobs is 1."""
    if jobs == 1:
        return [fn(x) for x in items]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


def _check_job(args):
    return check(*args)


def search(short, work: Path, jobs=JOBS, log=print):
    """Stage by stage (STAGES): every new grid point's layout and tt delay; then the
    constraints in order of delay, `jobs` at a time, until the first feasible point in that
    order (at most MAX_CHECKS a stage); then its full ratio margin. Returns (best, every
    candidate, the index of the stage that gave best or None)."""
    cands, done, best, stage_used = [], set(), None, None
    for k, widths in enumerate(STAGES):
        pts = [(tn, tx, l) for tn in widths for tx in widths for l in LOAD_WIDTHS
               if (tn, tx, l) not in done]
        done.update(pts)
        new = _run(_layout_job, [(short, (tn, tx), l, work) for tn, tx, l in pts], jobs)
        for c in new:
            c.stage = k
            if c.error:
                log(line(c))
        cands += new
        order = sorted((c for c in new if not c.error), key=Candidate.key)[:MAX_CHECKS]
        for i in range(0, len(order), jobs):
            batch = _run(_check_job, [(short, c, work) for c in order[i:i + jobs]], jobs)
            for c, got in zip(order[i:i + jobs], batch):
                c.__dict__.update(got.__dict__)          # results from the worker process
                log(line(c))
            ok = [c for c in order[i:i + jobs] if c.feasible]
            if ok:
                best = ok[0]                             # the first in delay order
                break
        if best is not None:
            stage_used = k
            break
    if best is not None:
        best.margin, _ = ratio.margin(dcvs_cell(short), Path(best.pex).read_text(),
                                      str(Path(work) / best.name / "ratio"))
    return best, cands, stage_used


def line(c: Candidate):
    head = f"tree X_N {c.tree_w[0]:.3f} X {c.tree_w[1]:.3f} load {c.load_w:.3f}:"
    if c.error:
        return f"{head} ERROR {c.error}"
    out = (f"{head} {c.width_sites} sites, worst tt delay {c.worst_delay_ns:.4f} ns "
           f"({c.worst_arc})")
    if c.checked:
        caps = " ".join(f"{o} {v:.4f}" for o, v in c.ss_maxcap_pf.items())
        out += (f"; loads x{MIN_MARGIN:g} {'flip' if c.flips_at_min_margin else 'DO NOT flip'}"
                f"; ss max_capacitance {caps} pF{'  FEASIBLE' if c.feasible else ''}")
    return out


def report(short, best, cands, seconds, command="", commit="", stage_used=None):
    cell = dcvs_cell(short)
    L = [f"{cell.name}: DCVS sizing (the specification, section 4.2), zucas.sizing.dcvs",
         f"command: {command}", f"commit: {commit}",
         f"objective: least worst-case tt delay of X and X_N, every arc and edge, at input slew "
         f"{SLEWS_NS[DELAY_POINT[0]]} ns, {LOADS_PF[DELAY_POINT[1]]} pF on each output",
         f"constraints: the latch flips with the loads drawn {MIN_MARGIN}x as wide (ss, 1.60 V, "
         f"-40 C and 100 C, 3.2 ns slews, output loads of "
         f"{' and '.join(format(x, 'g') for x in ratio.LOADS_PF)} pF, within "
         f"{ratio.FLIP_NS:g} ns of the input ramp's start); ss max_capacitance >= {MIN_SS_MAXCAP_PF} pF on every "
         f"output (loads {', '.join(str(LOADS_PF[i]) for i in SS_LOADS)} pF, every input slew)",
         f"search: each tree at {list(TREE_WIDTHS)} um, loads at {list(LOAD_WIDTHS)} um; if "
         f"no point checked meets both constraints, trees also at {STAGES[1][len(TREE_WIDTHS):]}"
         f" um (three fingers): {len(cands)} layouts in "
         f"{1 + max((c.stage for c in cands), default=0)} stage(s), each synthesised, extracted "
         f"(R, C) and simulated at tt; the constraints simulated in order of delay until the "
         f"first that meets both (at most {MAX_CHECKS} a stage); {seconds:.0f} s",
         ""]
    order = sorted(cands, key=lambda c: (bool(c.error),) + (c.key() if not c.error else (0,)))
    L += [line(c) for c in order]
    L.append("")
    if best is not None:
        L.append(f"chosen in stage {stage_used + 1} (trees at {list(STAGES[stage_used])} um)")
    if best is None:
        L.append("RESULT: no candidate meets both constraints")
    else:
        L.append(f"RESULT: tree X_N {best.tree_w[0]:g} um, tree X {best.tree_w[1]:g} um, loads "
                 f"{best.load_w:g} um: worst tt delay {best.worst_delay_ns:.4f} ns "
                 f"({best.worst_arc}), ss max_capacitance "
                 + ", ".join(f"{o} {v:.4f} pF" for o, v in best.ss_maxcap_pf.items())
                 + f", ratio margin {best.margin:.2f}x, {best.width_sites} sites")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--report", required=True)
    ap.add_argument("--work", default="build/sizing/dcvs")
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    texts, results, bad = [], {}, 0
    for short in a.cells:
        try:
            dcvs_cell(short)
        except SizingError as e:
            print(f"zucas.sizing.dcvs: {e}", file=sys.stderr)
            return 1
        t0 = time.monotonic()
        best, cands, stage_used = search(short, Path(a.work) / short, a.jobs)
        texts.append(report(short, best, cands, time.monotonic() - t0,
                            "python -m zucas.sizing.dcvs " + " ".join(argv if argv is not None else sys.argv[1:]),
                            git_commit(), stage_used))
        results[short] = asdict(best) if best else None
        bad += best is None
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text("\n".join(texts))
    Path(a.report).with_suffix(".json").write_text(json.dumps(results, indent=1, sort_keys=True))
    print("\n".join(texts))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

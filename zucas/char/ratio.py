"""Ratio check of a DCVS cell (the specification, sections 4.2 and 9.2).

The cross-coupled loads and the NMOS trees form a ratioed latch: a tree must pull its output
down against the load that still holds it high. This check drives the extracted netlist (with
parasitics) through every complementary input vector and every single-pair flip from each
(flip_walk), each pair's inputs ramping with 3.2 ns 20-80 % slews, at ss with VPWR = 1.60 V,
in four cases: each load of LOADS_PF on both outputs (none, and the 0.05 pF output load of
section 8.1) at each of -40 C and 100 C. A step flips when, FLIP_NS after the start of its
input ramp, X and X_N are at the cell's function (at or above 90 % / at or below 10 % of VPWR).

The time allowed, FLIP_NS = 10 ns: the 3.2 ns (20-80 %) ramp takes 5.33 ns end to end, and the
outputs must then be at level within less than one period of the block's 5.0 ns clock (the
specification, section 8); a later flip is of no use to that block. The time matters: near its
margin the latch creeps over slowly (on dcvs_xor2_1 at -40 C with no load, factor 3.4 flipped
after 10 ns and before 15 ns). Each vector is held STEP_NS = 2 x FLIP_NS, so a step is read
before the next ramp starts.

The margin of a case is the largest factor k by which both load widths can be multiplied with
every step flipping in time, every smaller factor tried passing too: factors 1 to MAX_FACTOR in
steps of STEPS[0], then each finer step of STEPS between the last factor that passed and the
next of the pass before. The cell's margin is the least over the cases. Each pass is one
ngspice session per case with every factor of the pass in it, JOBS sessions side by side, each
under a hang guard (zucas.guard) sized from its count of work. Each case's margin is then
confirmed in a deck of its own (confirm(); CONFIRM_MAX). The specification, section 4.2,
asks for a margin of at least MIN_MARGIN (1.5).

    python -m zucas.char.ratio --pex build/pex --report build/reports/ratio_margin.txt dcvs_and2_1
"""
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from zucas import guard, kit
from zucas.cells import BY_SHORT
from zucas.char import boolexpr

MAX_FACTOR = 8.0              # factors from 1 to MAX_FACTOR
STEPS = (1.0, 0.25, 0.05, 0.01)     # one pass a step; the margin is found to STEPS[-1]
FINE_STEP = STEPS[-1]
# A pass runs its factors' copies of the cell in one deck, so they share ngspice's time steps;
# near the margin the latch creeps over slowly, and a copy's verdict can then depend on the
# other copies in the deck (dcvs_mux2_1 at 0.05 pF and 100 C: 2.50 flipped among the last
# pass's factors and failed in a deck of its own). The margin found is therefore confirmed in
# a deck of its own, each case's, and lowered by FINE_STEP until it flips there, at most
# CONFIRM_MAX times (past that the search could not decide: an error).
CONFIRM_MAX = 5
MIN_MARGIN = 1.5              # the specification, section 4.2
TEMPS_C = (-40.0, 100.0)
LOADS_PF = (0.0, 0.05)        # on both outputs: none, and the output load of section 8.1
CASES = tuple((load, t) for load in LOADS_PF for t in TEMPS_C)
VDD = 1.60
SECTION = "ss"
SLEW_NS = 3.2                 # 20-80 %
RAMP_NS = SLEW_NS / 0.6       # 0-100 %
FLIP_NS = 10.0                # time allowed for a flip, from the start of the input ramp
STEP_NS = 2 * FLIP_NS         # time per input vector
HI, LO = 0.9, 0.1
JOBS = 2                      # ngspice sessions side by side (one thread each)

# Hang guard of a session: zucas.guard.LOAD_ROOM x (GUARD_BASE_S + cell-steps x GUARD_UNIT_S),
# a cell-step being one factor's copy of the cell through one vector (factors x (vectors + 1)).
# Measured with /usr/bin/time, user + system CPU, in two rounds while other runs held from one
# to all eight cores (the machine was not idle; sharing raises CPU time too): one factor,
# dcvs_and2_1 (9 cell-steps) 4.4-4.5 s, dcvs_maj3_1 (25) 6.8-11.8 s; eight factors,
# dcvs_maj3_1 (200 cell-steps, the four cases) 39.6-70.8 s, at most 0.33 s a cell-step after
# 4 s of start-up; dcvs_xor2_1 (72) 11.3-18.0 s. Bounds, above twice the most seen:
GUARD_BASE_S = 15.0
GUARD_UNIT_S = 0.8


class RatioError(RuntimeError):
    pass


@dataclass
class CaseResult:
    """One case's search: its margin, the verdict of every factor tried, the sessions run."""
    margin: float = 0
    tried: dict = field(default_factory=dict)
    sessions: int = 0
    alone: dict = field(default_factory=dict)     # {k: ok}, each k in a deck of its own


def case_name(case):
    load, t = case
    return f"{'none' if load == 0 else format(load, 'g') + ' pF'}, {t:g} C"


def flip_walk(cell):
    """The cell's complementary vectors in a closed walk that takes every single-pair flip from
    every vector exactly once (an Euler circuit of the directed n-cube: n 2^n steps), so that
    every tree path pulls its output down, against the load, from each vector that leads to it.
    The walk starts at all-zero and ends one flip before it; fixed order (Hierholzer's
    algorithm, lowest pair first)."""
    free = [t for t, _ in cell.pairs]
    n = len(free)
    unused = {v: list(range(n)) for v in range(2 ** n)}     # flips not yet taken, by vertex
    stack, circuit = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            j = unused[v].pop(0)
            stack.append(v ^ (1 << (n - 1 - j)))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    if len(circuit) != n * 2 ** n + 1 or circuit[0] != circuit[-1]:
        raise RatioError(f"{cell.name}: flip walk of {len(circuit)} vertices")
    out = []
    for g in circuit[:-1]:
        v = {}
        for j, t in enumerate(free):
            v[t] = (g >> (n - 1 - j)) & 1
        for t, c in cell.pairs:
            v[c] = 1 - v[t]
        out.append(v)
    return out


def factor_name(k):
    """Instance/subckt suffix of a load factor: 1.25 -> 1p25."""
    return f"{k:.2f}".replace(".", "p")


def meets_min_margin(m):
    """The specification, section 4.2: a margin of at least MIN_MARGIN."""
    return m >= MIN_MARGIN


def judge(want, got, vdd=VDD):
    """One output FLIP_NS into a step: a 1 must be at or above HI * VDD, a 0 at or below
    LO * VDD."""
    return got >= HI * vdd if want else got <= LO * vdd


def scale_loads(netlist_text, cell_name, k, new_name):
    """Copy of the cell's subckt, renamed, with every pfet's w multiplied by k."""
    out, inside, n, found = [], False, 0, False
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            f = line.split()
            if f[1] != cell_name:
                raise RatioError(f"netlist defines {f[1]}, expected {cell_name}")
            line = " ".join([f[0], new_name] + f[2:])
            inside = found = True
        elif low.startswith(".ends"):
            line = ".ends"
            inside = False
        elif inside and "sky130_fd_pr__pfet_01v8" in line:
            m = re.search(r"\bw=([0-9.eE+-]+)", line)
            if not m:
                raise RatioError(f"pfet line without w=: {line}")
            line = line[:m.start()] + f"w={float(m.group(1)) * k:.6g}" + line[m.end():]
            n += 1
        out.append(line)
    if not found:
        raise RatioError(f"no .subckt {cell_name} in the netlist")
    if n == 0:
        raise RatioError("no pfet load found in the netlist")
    return "\n".join(out) + "\n"


def read_times(vecs):
    """The instant each step is read: FLIP_NS after the start of its input ramp (step 0, the
    first vector from the operating point, FLIP_NS after time 0)."""
    return [i * STEP_NS + FLIP_NS for i in range(len(vecs) + 1)]


def deck(cell, netlist_text, temp_c, load_pf, factors):
    lib = kit.model_lib(RatioError)
    vecs = flip_walk(cell)
    lines = [f"* ratio check of {cell.name}, ss, {temp_c} C, {VDD} V, "
             f"{load_pf} pF on both outputs",
             f'.lib "{lib}" {SECTION}', f".temp {temp_c}",
             ".option method=gear reltol=1e-4"]
    for k in factors:
        lines.append(scale_loads(netlist_text, cell.name, k, f"cell_k{factor_name(k)}"))
    lines.append(f"Vpwr vpwr 0 {VDD}")
    # inputs: each input follows its value through the vector sequence, ramping at step starts
    for pin in cell.inputs:
        pts = [(0.0, vecs[0][pin] * VDD)]
        for i in range(1, len(vecs) + 1):
            prev, cur = vecs[i - 1][pin], vecs[i % len(vecs)][pin]
            t0 = i * STEP_NS
            pts.append((t0, prev * VDD))
            pts.append((t0 + RAMP_NS, cur * VDD))
        pwl = " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts)
        lines.append(f"V{pin} in_{pin} 0 PWL({pwl})")
    for k in factors:
        kn = factor_name(k)
        conn = []
        for p in cell.ports:
            if p in cell.inputs:
                conn.append(f"in_{p}")
            elif p in cell.outputs:
                conn.append(f"o_{p}_k{kn}")
            elif p in ("VPWR", "VPB"):
                conn.append("vpwr")
            else:
                conn.append("0")
        lines.append(f"X{kn} {' '.join(conn)} cell_k{kn}")
        if load_pf > 0:
            for o in cell.outputs:
                lines.append(f"C_{o}_k{kn} o_{o}_k{kn} 0 {load_pf}p")
    t_end = (len(vecs) + 1) * STEP_NS
    lines += [".control", f"tran 0.05n {t_end}n"]
    for i, t in enumerate(read_times(vecs)):
        for k in factors:
            kn = factor_name(k)
            for o in cell.outputs:
                lines.append(f"meas tran s{i}_{o}_k{kn} FIND v(o_{o}_k{kn}) AT={t:.3f}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def session_guard(cell, case, factors, vecs):
    return guard.Guard(f"ngspice ratio session {cell.name} {case_name(case)}, "
                       f"{len(factors)} factors", len(factors) * (len(vecs) + 1),
                       "cell-steps", GUARD_UNIT_S, GUARD_BASE_S)


def read_values(stdout):
    vals = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*(s\d+_\w+_k\d+p\d+)\s*=\s*([-0-9.eE+]+)", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def judge_session(cell, vecs, factors, vals, tail=""):
    """{k: every step flipped in time}; every step of every factor must have been measured."""
    verdict = {}
    for k in factors:
        ok = True
        for i in range(len(vecs) + 1):
            v = vecs[i % len(vecs)]
            for o in cell.outputs:
                key = f"s{i}_{o}_k{factor_name(k)}".lower()
                if key not in vals:
                    raise RatioError(f"ngspice gave no value for {key}:\n{tail}")
                want = boolexpr.evaluate(boolexpr.parse(cell.functions[o]), v)
                if not judge(want, vals[key]):
                    ok = False
        verdict[k] = ok
    return verdict


def run(cell, netlist_text, case, factors, workdir):
    """{k: ok} of one session: one case (load, temperature), the given factors."""
    load, temp_c = case
    text, vecs = deck(cell, netlist_text, temp_c, load, factors)
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n")
    with open(os.path.join(workdir, "ratio.sp"), "w") as f:
        f.write(text)
    r = guard.run(["ngspice", "-b", "ratio.sp"], session_guard(cell, case, factors, vecs),
                  error=RatioError, cwd=workdir, capture_output=True, text=True,
                  stdin=subprocess.DEVNULL)
    tail = f"(rc={r.returncode})\n{r.stdout[-1500:]}{r.stderr[-800:]}"
    return judge_session(cell, vecs, factors, read_values(r.stdout), tail)


def sessions(cell, netlist_text, workdir, jobs_by_case):
    """{case: {k: ok}} for {case: factors}, one session per case, JOBS side by side."""
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {c: ex.submit(run, cell, netlist_text, c, fs,
                             os.path.join(workdir, f"L{c[0]:g}_T{c[1]:g}"))
                for c, fs in jobs_by_case.items()}
        return {c: f.result() for c, f in futs.items()}


def verdicts(cell, netlist_text, workdir, factors, cases=CASES):
    """{case: {k: ok}} for the same factors in every case."""
    return sessions(cell, netlist_text, workdir, {c: tuple(factors) for c in cases})


def combine(per_case, factors):
    """Largest factor of `factors` (ascending) up to which every factor passes in every
    case (0: the first fails)."""
    m = 0
    for k in factors:
        if all(v[k] for v in per_case.values()):
            m = k
        else:
            break
    return m


def pass_factors(i, lo, hi):
    """Factors of pass i: the first from 1 to MAX_FACTOR; a later one strictly between lo
    (the last factor that passed) and hi (the next of the pass before)."""
    step = STEPS[i]
    n = round((hi - lo) / step)
    fs = tuple(round(lo + step * j, 2) for j in range(0 if i == 0 else 1, n))
    return tuple(f for f in fs if f <= MAX_FACTOR) if i == 0 else fs


def margins(cell, netlist_text, workdir, cases=CASES):
    """{case: CaseResult}. A case's margin is 0 when the cell as built fails, MAX_FACTOR when
    every factor of the first pass passes (at least that). The cases' searches go pass by
    pass, each pass's sessions side by side."""
    res = {c: CaseResult() for c in cases}
    lo = {c: 1.0 for c in cases}
    hi = {c: MAX_FACTOR + STEPS[0] for c in cases}
    live = list(cases)
    for i, step in enumerate(STEPS):
        todo = {c: pass_factors(i, lo[c], hi[c]) for c in live}
        todo = {c: fs for c, fs in todo.items() if fs}
        if not todo:
            break
        got = sessions(cell, netlist_text, os.path.join(workdir, f"pass{i + 1}"), todo)
        for c, fs in todo.items():
            r = res[c]
            r.tried.update(got[c])
            r.sessions += 1
            mp = combine({c: got[c]}, fs)
            if i == 0:
                r.margin = mp
                if mp == 0 or mp == MAX_FACTOR:
                    live.remove(c)
            elif mp:
                r.margin = mp
            lo[c], hi[c] = r.margin, r.margin + step
    confirm(cell, netlist_text, os.path.join(workdir, "alone"), res)
    return res


def confirm(cell, netlist_text, workdir, res):
    """Lower each case's margin (0 < margin < MAX_FACTOR) by FINE_STEP until it flips in a deck
    of its own (CaseResult.alone); the cases side by side, one session a factor."""
    todo = [c for c, r in res.items() if 0 < r.margin < MAX_FACTOR]
    for n in range(CONFIRM_MAX + 1):
        if not todo:
            return
        got = sessions(cell, netlist_text, os.path.join(workdir, f"try{n + 1}"),
                       {c: (res[c].margin,) for c in todo})
        nxt = []
        for c in todo:
            r = res[c]
            r.sessions += 1
            r.alone[r.margin] = got[c][r.margin]
            if not r.alone[r.margin]:
                if n == CONFIRM_MAX:
                    raise RatioError(f"{cell.name} {case_name(c)}: could not decide the margin: "
                                     f"no factor flips in a deck of its own from "
                                     f"{max(r.alone):.2f} down to {r.margin:.2f}")
                r.margin = round(r.margin - FINE_STEP, 2)
                if r.margin < 1.0:
                    r.margin = 0
                else:
                    nxt.append(c)
        todo = nxt


def least(by_case):
    """(least margin, the cases that give it, in the order of by_case)."""
    low = min(r.margin for r in by_case.values())
    return low, [c for c, r in by_case.items() if r.margin == low]


def margin(cell, netlist_text, workdir, cases=CASES):
    """(the cell's margin: the least over the cases, {case: CaseResult})."""
    by_case = margins(cell, netlist_text, workdir, cases)
    return least(by_case)[0], by_case


def git_commit():
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    g = guard.Guard("git", 1, "commands", 5.0, 0.0)     # git answers in well under 0.1 s
    try:
        head = guard.run(["git", "rev-parse", "HEAD"], g, cwd=root, capture_output=True,
                         text=True).stdout.strip()
        dirty = guard.run(["git", "status", "--porcelain", "--untracked-files=no"], g,
                          cwd=root, capture_output=True, text=True).stdout
    except (OSError, guard.CouldNotRun) as e:
        return f"unknown ({e})"
    files = [l[3:] for l in dirty.splitlines() if l.strip()]
    if not head:
        return "unknown (git rev-parse gave nothing)"
    return f"{head}, with uncommitted changes to: {' '.join(files)}" if files else head


def report_head(command, commit):
    loads = ", ".join("none (0 pF)" if x == 0 else f"{x:g} pF" for x in LOADS_PF)
    return [
        "Ratio margin of the DCVS cells (the specification, section 4.2), zucas.char.ratio",
        f"command: {command}",
        f"commit: {commit}",
        "netlist: each cell's extracted netlist with R and C (build/pex)",
        f"corner: {SECTION} models, VPWR {VDD:.2f} V, at {' and '.join(f'{t:g} C' for t in TEMPS_C)}",
        f"inputs: each pair ramps complementarily, {SLEW_NS:g} ns 20-80 % ({RAMP_NS:.2f} ns "
        f"0-100 %), along a walk that takes every single-pair flip from every complementary "
        f"vector once; each vector held {STEP_NS:g} ns",
        f"loads, on both outputs (X and X_N): {loads}",
        f"time allowed for a flip: {FLIP_NS:g} ns; a step flips when, {FLIP_NS:g} ns after the "
        f"start of its input ramp, X and X_N are at the cell's function: at or above "
        f"{HI * 100:.0f} % of VPWR for a 1, at or below {LO * 100:.0f} % for a 0",
        f"why {FLIP_NS:g} ns: the input ramp ({RAMP_NS:.2f} ns) and then less than one period "
        f"of the block's 5.0 ns clock (the specification, section 8); a later flip is of no "
        f"use to the block",
        f"margin: the largest factor k, to {FINE_STEP}, by which both load pfets' widths can "
        f"be multiplied with every step flipping in time, every smaller factor tried flipping "
        f"too (factors 1 to {MAX_FACTOR:g} in steps of {STEPS[0]:g}, then "
        f"{', '.join(format(s, 'g') for s in STEPS[1:])}); per load and temperature, and the "
        f"cell's margin, the least of them; at least {MIN_MARGIN} required",
        f"confirmed alone: a pass's factors share one deck (and its time steps); each case's "
        f"margin is then run in a deck of its own and lowered by {FINE_STEP} until it flips "
        f"there (at most {CONFIRM_MAX} times)",
        ""]


def report_cell(cell, by_case):
    low, cases = least(by_case)
    rows = [f"{cell.name}: ratio margin {low:.2f}x, least at "
            f"{'; '.join(case_name(c) for c in cases)}; at least {MIN_MARGIN} required: "
            f"{'met' if meets_min_margin(low) else 'NOT MET'}"]
    for c, r in by_case.items():
        fail = min((k for k, ok in r.tried.items() if not ok), default=None)
        alone = "; alone: " + ", ".join(f"{k:.2f} {'flips' if ok else 'fails'}"
                                        for k, ok in sorted(r.alone.items(), reverse=True)) \
            if r.alone else ""
        rows.append(f"  load {case_name(c)}: {r.margin:.2f}x (first factor tried that fails: "
                    f"{'none up to ' + format(MAX_FACTOR, 'g') if fail is None else format(fail, 'g')}"
                    f"{alone})")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--pex", required=True)
    ap.add_argument("--work", default="build/ratio")
    ap.add_argument("--report", default="build/reports/ratio_margin.txt")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    command = "python -m zucas.char.ratio " + " ".join(sys.argv[1:] if argv is None else argv)
    rows, bad, n_sessions = report_head(command, git_commit()), 0, 0
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for short in a.cells:
        cell = BY_SHORT.get(short)
        if cell is None or not cell.pairs:
            raise RatioError(f"{short} is not a DCVS cell")
        path = os.path.join(a.pex, f"{cell.name}.spice")
        if not os.path.isfile(path):
            raise RatioError(f"missing netlist {path}")
        m, by_case = margin(cell, open(path).read(), os.path.join(a.work, short))
        n_sessions += sum(r.sessions for r in by_case.values())
        bad += not meets_min_margin(m)
        rows += report_cell(cell, by_case)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    rows += ["", f"cost: {n_sessions} ngspice sessions, {cpu:.0f} s of ngspice CPU time "
                 f"(user + system of the child processes)"]
    os.makedirs(os.path.dirname(a.report) or ".", exist_ok=True)
    with open(a.report, "w") as f:
        f.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

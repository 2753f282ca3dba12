"""The characterisation bench: ngspice sessions of one corner each.

A session holds one cell at one corner and a share of that cell's events (the specification,
section 7: a session never mixes corners; it may hold a share of one cell's events). The deck
holds the cell, one PULSE source per input, one load capacitor per output and the supplies;
its .control section first takes an `op` per input state (leakage; in the cell's first
session only), then steps through every (event, history, input slew, load) point with
`alter` / `tran` / `meas` / `destroy all`. Results come back as `echo` lines `ZR ...` /
`ZL ...` of key=value pairs; a measurement that fails leaves its value empty and the run is
refused (never read as 0).

Events. Static cell: each input toggles with the other inputs at each set of values that
sensitises every output (binary order). DCVS cell: each pair toggles complementarily (true pin
rises while the complement falls, on the same ramp), the other pairs held at each set of
complementary values that sensitises every output (binary order). An input with several such
sets (maj3: B, C = 0, 1 or 1, 0) gets an event for each; zucas.char.liberty writes the worst of
those of one timing sense, and both senses where they differ (xor2: A with B = 0 and B = 1).

Histories. Each point runs two transients, each of two edges, so that every edge is seen
from both internal-node histories an event can start from: history 0 starts at the DC
operating point with the true pin low, rises it (edge 1, from the DC point) and falls it
(edge 2, after the preceding transition); history 1 starts at the DC point with the true pin
high, falls it (edge 1, from the DC point) and rises it (edge 2, after the preceding
transition). Every output is loaded by the grid load, and each arc is measured from the
switching pin's own 50 % crossing to the output's 50 % crossing.

Transient settings (TRANSIENT): chosen by the accuracy study of zucas.char.accuracy
(docs/char_accuracy.txt names its command, commit and figures).
"""
import itertools
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from zucas import guard
from zucas.cells import Cell
from zucas.char import boolexpr
from zucas.char.corners import (Corner, DELAY_TH, LOADS_PF, RAMP_FULL_PER_SLEW, SLEW_HI,
                                SLEW_LO, SLEWS_NS)
from zucas.char.netlist import check_ports, for_ngspice, model_lib

T0_NS = 0.2                # first edge starts here (after the operating point at t = 0)
SETTLE_TOL = 0.01          # an output must end each window within 1 % of VPWR of its rail
HISTORIES = (0, 1)         # 0: true pin rises first; 1: true pin falls first (both from DC)
CAP_POINT = (0, 0)         # pin capacitance: measured at (slew index, load index) = (0.1 ns, 0.05 pF)


@dataclass(frozen=True)
class Transient:
    """ngspice transient settings of every characterisation point."""
    reltol: float = 1e-4
    trtol: float = 7.0                # ngspice's truncation-error factor (7 is its default)
    steps_per_window: int = 1250      # tran tstep = window / steps (ngspice's largest step)
    settle_base_ns: float = 4.0       # window per edge: ramp + settle_base_ns
    settle_ns_per_pf: float = 250.0   #   + settle_ns_per_pf * load

    def window_ns(self, slew, load):
        return slew * RAMP_FULL_PER_SLEW + self.settle_base_ns + self.settle_ns_per_pf * load

    def guard_factor(self):
        """How many times the work of GUARD_SETTINGS a transient may take, for its hang
        guard: the larger of the step-count ratio and the error-tolerance ratio to the 1/3
        (ngspice's trapezoidal steps scale so), at least 1."""
        d = GUARD_SETTINGS
        tol = (d.reltol * d.trtol) / (self.reltol * self.trtol)
        return max(1.0, self.steps_per_window / d.steps_per_window, tol ** (1 / 3))

    def text(self):
        return (f"RELTOL {self.reltol:g}, TRTOL {self.trtol:g}, {self.steps_per_window} steps a window (largest step), "
                f"window = ramp + {self.settle_base_ns:g} ns + {self.settle_ns_per_pf:g} ns/pF x load")


# The accuracy study (docs/char_accuracy.txt) found 1250 steps a window the cheapest of its
# candidates whose delays and transitions lie within 0.5 % of its reference (0.41 % at worst),
# at 68 % of the time points of 2000 steps.
TRANSIENT = Transient()

# Hang guard of a session (zucas.guard): idle-machine upper bounds, measured with GUARD_SETTINGS
# on dcvs_maj3_1 at tt (the largest netlist of the library): model load and the eight leakage
# operating points 4.5 s; one transient of two windows 0.9 s at (0.1 ns, 0.05 pF) and 1.3 s at
# (3.2 ns, 1.6 pF) (ngspice 45, one thread). Settings with more work scale the unit
# (Transient.guard_factor).
GUARD_SETTINGS = Transient(reltol=1e-4, trtol=7.0, steps_per_window=2000)
GUARD_BASE_S = 10.0
GUARD_TRANSIENT_S = 2.0


class BenchError(Exception):
    pass


@dataclass
class Event:
    pins: tuple            # switching pins: ((pin, rises_in_edge_1), ...)
    static: dict           # held pins -> 0/1
    outputs: tuple         # ((output, rises_in_edge_1), ...)
    power_pin: str         # related_pin for internal power (the true pin)


def _net(pin):
    return "n_" + pin.lower()


def _trees(cell):
    return {o: boolexpr.parse(f) for o, f in cell.functions.items()}


def events(cell: Cell):
    """One event per input (static) or per pair (DCVS) and per set of side values that
    sensitises every output."""
    trees = _trees(cell)
    out = []
    if cell.pairs:
        trues = [t for t, _ in cell.pairs]
        comp = dict(cell.pairs)
        for t, c in cell.pairs:
            others = [x for x in trues if x != t]
            found = 0
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                env0 = {**side, **{comp[k]: 1 - v for k, v in side.items()}}
                res = {}
                for o, tr in trees.items():
                    f0 = boolexpr.evaluate(tr, {**env0, t: 0, c: 1})
                    f1 = boolexpr.evaluate(tr, {**env0, t: 1, c: 0})
                    res[o] = (f0, f1)
                if all(a != b for a, b in res.values()):
                    outs = tuple((o, res[o][1] == 1) for o in cell.outputs)
                    out.append(Event(((t, True), (c, False)), env0, outs, t))
                    found += 1
            if not found:
                raise BenchError(f"{cell.name}: no side values sensitise every output to {t}/{c}")
    else:
        for p in cell.inputs:
            others = [x for x in cell.inputs if x != p]
            found = 0
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                res = {o: (boolexpr.evaluate(tr, {**side, p: 0}), boolexpr.evaluate(tr, {**side, p: 1}))
                       for o, tr in trees.items()}
                if all(a != b for a, b in res.values()):
                    outs = tuple((o, res[o][1] == 1) for o in cell.outputs)
                    out.append(Event(((p, True),), side, outs, p))
                    found += 1
            if not found:
                raise BenchError(f"{cell.name}: no side values sensitise every output to {p}")
    return out


def input_states(cell: Cell):
    """Leakage states: every vector (static) or every complementary vector (DCVS)."""
    if cell.pairs:
        trues = [t for t, _ in cell.pairs]
        comp = dict(cell.pairs)
        for vals in itertools.product((0, 1), repeat=len(trues)):
            env = dict(zip(trues, vals))
            env.update({comp[k]: 1 - v for k, v in zip(trues, vals)})
            yield {p: env[p] for p in cell.inputs}
    else:
        for vals in itertools.product((0, 1), repeat=len(cell.inputs)):
            yield dict(zip(cell.inputs, vals))


def when_string(state):
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def window_ns(slew, load, settings: Transient = TRANSIENT):
    """Length of each edge's window (ns): the ramp, then time to settle."""
    return settings.window_ns(slew, load)


def _pulse(v_start, v_end, td, ramp, pw, per):
    return f"[ {v_start:.6g} {v_end:.6g} {td:.6g}e-9 {ramp:.6g}e-9 {ramp:.6g}e-9 {pw:.6g}e-9 {per:.6g}e-9 ]"


def _dc(v):
    return f"[ {v:.6g} {v:.6g} 0 1e-9 1e-9 1e-9 2e-9 ]"


def edge_rises(rises_in_edge_1, history, k):
    """Whether a pin or output that rises in edge 1 of history 0 rises in edge k of `history`:
    history 1 runs every edge the other way round."""
    return bool(rises_in_edge_1) ^ (history == 1) ^ (k == 2)


def all_points():
    return [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]


def deck(cell: Cell, corner: Corner, netlist_file: Path, points=None, event_ids=None,
         leakage=True, histories=HISTORIES, settings: Transient = TRANSIENT, stats=False):
    """Text of a characterisation deck. points: (slew index, load index) list (default: the
    whole grid); event_ids: indices into events(cell) (default: all); leakage: take the
    operating points; stats: print ngspice's count of time points after each transient."""
    V = corner.vdd
    evs = events(cell)
    ids = list(range(len(evs))) if event_ids is None else list(event_ids)
    pts = points or all_points()
    port_net = {p: _net(p) for p in cell.ports}
    port_net.update({"VPWR": "vpwr", "VGND": "0", "VPB": "vpb", "VNB": "0"})
    L = [f"* zucas characterisation deck: {cell.name} at {corner.name} (generated)",
         f'.lib "{model_lib()}" {corner.section}',
         f'.include "{netlist_file}"',
         f".temp {corner.temp_c:g}",
         f".options reltol={settings.reltol:g} trtol={settings.trtol:g}",
         f"VPWR vpwr 0 {V:g}",
         f"VPB vpb 0 {V:g}"]
    for p in cell.inputs:
        L.append(f"V{p} {_net(p)} 0 pulse(0 0 0 1n 1n 1n 2n)")
    for o in cell.outputs:
        L.append(f"CL{o} {_net(o)} 0 {LOADS_PF[0]}p")
    L.append("X1 " + " ".join(port_net[p] for p in cell.ports) + f" {cell.name}")
    L.append(".control")
    if leakage:     # one operating point per input state
        for k, st in enumerate(input_states(cell)):
            for p, v in st.items():
                L.append(f"alter @v{p.lower()}[pulse] = {_dc(v * V)}")
            L.append("op")
            outs = " ".join(f"v_{o.lower()}=$&v({_net(o)})" for o in cell.outputs)
            L.append(f'echo "ZL st={k} ip=$&vpwr#branch ipb=$&vpb#branch {outs}"')
            L.append("destroy all")
    for e_i in ids:
        ev = evs[e_i]
        for h in histories:
            for si, li in pts:
                L += _transient(ev, e_i, h, si, li, V, settings, stats)
    L += [".endc", ".end", ""]
    return "\n".join(L)


def _transient(ev, e_i, h, si, li, V, settings, stats):
    """Deck lines of one point: sources set, a two-edge transient, its measurements."""
    L = []
    s, c = SLEWS_NS[si], LOADS_PF[li]
    ramp = s * RAMP_FULL_PER_SLEW
    hw = settings.window_ns(s, c)
    t2 = T0_NS + hw
    tstop = T0_NS + 2 * hw
    for p, v in ev.static.items():
        L.append(f"alter @v{p.lower()}[pulse] = {_dc(v * V)}")
    for p, rises in ev.pins:
        a, b = (0.0, V) if edge_rises(rises, h, 1) else (V, 0.0)
        L.append(f"alter @v{p.lower()}[pulse] = " + _pulse(a, b, T0_NS, ramp, hw - ramp, 4 * hw))
    for o, _ in ev.outputs:
        L.append(f"alter cl{o.lower()} = {c:g}e-12")
    L.append(f"tran {hw / settings.steps_per_window:.6g}e-9 {tstop:.6g}e-9")
    keys = []
    for k, ts in ((1, T0_NS), (2, t2)):
        for p, p_rises in ev.pins:
            pr = edge_rises(p_rises, h, k)
            for o, o_rises in ev.outputs:
                orr = edge_rises(o_rises, h, k)
                n = f"m_d_{p}_{o}_{k}".lower()
                L.append(f"meas tran {n} trig v({_net(p)}) val={DELAY_TH * V:.6g} td={ts:.6g}e-9 "
                         f"{'rise' if pr else 'fall'}=1 targ v({_net(o)}) val={DELAY_TH * V:.6g} "
                         f"td={ts:.6g}e-9 {'rise' if orr else 'fall'}=1")
                keys.append(n)
            n = f"m_q_{p}_{k}".lower()
            L.append(f"meas tran {n} integ i(v{p.lower()}) from={ts:.6g}e-9 to={ts + hw:.6g}e-9")
            keys.append(n)
        for o, o_rises in ev.outputs:
            orr = edge_rises(o_rises, h, k)
            lo, hi = SLEW_LO * V, SLEW_HI * V
            a, b, d = (lo, hi, "rise") if orr else (hi, lo, "fall")
            n = f"m_t_{o}_{k}".lower()
            L.append(f"meas tran {n} trig v({_net(o)}) val={a:.6g} td={ts:.6g}e-9 {d}=1 "
                     f"targ v({_net(o)}) val={b:.6g} td={ts:.6g}e-9 {d}=1")
            keys.append(n)
            n = f"m_v_{o}_{k}".lower()
            L.append(f"meas tran {n} find v({_net(o)}) at={ts + hw - 0.001:.6g}e-9")
            keys.append(n)
        for sup in ("vpwr", "vpb"):
            n = f"m_e_{sup}_{k}"
            L.append(f"meas tran {n} integ i({sup}) from={ts:.6g}e-9 to={ts + hw:.6g}e-9")
            keys.append(n)
    if stats:
        L.append("rusage tranpoints")
    L.append(f'echo "ZR ev={e_i} h={h} si={si} li={li} ' + " ".join(f"{k}=$&{k}" for k in keys) + '"')
    L.append("destroy all")
    return L


_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _parse_kv(line):
    out = {}
    for tok in line.split()[1:]:
        if "=" not in tok:
            raise BenchError(f"unparsed field {tok!r} in {line!r}")
        k, v = tok.split("=", 1)
        if not _NUM.match(v):
            raise BenchError(f"measurement {k} failed or unreadable ({v!r}) in: {line}")
        out[k] = float(v)
    return out


@dataclass
class RawResult:
    cell: Cell
    corner: Corner
    leak: list = field(default_factory=list)       # [{st, ip, ipb, v_*}] (first session only)
    points: dict = field(default_factory=dict)     # (ev, history, si, li) -> {key: value}
    seconds: float = 0.0
    log: str = ""
    event_ids: tuple = ()                          # the events this result holds
    histories: tuple = HISTORIES
    n_points: int = 0                              # grid points per event and history
    time_points: int = 0                           # ngspice time points (with stats only)

    @property
    def transients(self):
        return len(self.points)

    @property
    def operating_points(self):
        return len(self.leak)

    def history(self, h):
        """{(ev, si, li): measurements} of one history."""
        return {(e, si, li): m for (e, hh, si, li), m in self.points.items() if hh == h}


def run_ngspice(deck_text, workdir: Path, hang_guard: guard.Guard, name="deck.sp"):
    """Run ngspice in batch in workdir (with a one-thread .spiceinit) under its hang guard;
    return stdout+stderr. A guard hit raises BenchError ("could not run")."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / name).write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = guard.run(["ngspice", "-b", name], hang_guard, error=BenchError, cwd=workdir,
                  capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    out = r.stdout + r.stderr
    (workdir / (name + ".log")).write_text(out)
    return out


def session_guard(cell: Cell, corner: Corner, n_transients: int, what="",
                  settings: Transient = TRANSIENT):
    return guard.Guard(f"ngspice session {cell.name} {corner.name}{what}", n_transients,
                       "transients", round(GUARD_TRANSIENT_S * settings.guard_factor(), 3),
                       GUARD_BASE_S)


def characterise(cell: Cell, corner: Corner, netlist: Path, workdir: Path, points=None,
                 event_ids=None, leakage=True, histories=HISTORIES,
                 settings: Transient = TRANSIENT, stats=False):
    """Run one session (one cell, one corner, the given events) and return its raw
    measurements. Every requested operating point and transient must come back."""
    text = Path(netlist).read_text()
    check_ports(text, cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    local = workdir / f"{cell.name}.spice"
    local.write_text(for_ngspice(text))
    evs = events(cell) if cell.inputs else []
    ids = tuple(range(len(evs))) if event_ids is None else tuple(event_ids)
    if any(not 0 <= e < len(evs) for e in ids) or len(set(ids)) != len(ids):
        raise BenchError(f"{cell.name}: events {ids} not among its {len(evs)} events")
    pts = points or all_points()
    n_tran = len(ids) * len(histories) * len(pts)
    hang = session_guard(cell, corner, n_tran, f" events {','.join(map(str, ids)) or '-'}",
                         settings)
    t = time.monotonic()
    out = run_ngspice(deck(cell, corner, local.name, pts, ids, leakage, histories, settings,
                           stats), workdir, hang)
    res = RawResult(cell, corner, seconds=time.monotonic() - t, log=out, event_ids=ids,
                    histories=tuple(histories), n_points=len(pts))
    for line in out.splitlines():
        if line.startswith("ZL "):
            res.leak.append(_parse_kv(line))
        elif line.startswith("ZR "):
            kv = _parse_kv(line)
            key = (int(kv.pop("ev")), int(kv.pop("h")), int(kv.pop("si")), int(kv.pop("li")))
            if key in res.points:
                raise BenchError(f"{cell.name} {corner.name}: point {key} came back twice")
            res.points[key] = kv
    if stats:
        tp = [int(x) for x in re.findall(r"Transient timepoints\s*=\s*(\d+)", out)]
        if len(tp) != n_tran:
            raise BenchError(f"{cell.name} {corner.name}: {len(tp)} time-point counts for "
                             f"{n_tran} transients")
        res.time_points = tp[-1]        # ngspice counts on over the session
    want_leak = len(list(input_states(cell))) if leakage else 0
    if len(res.leak) != want_leak:
        raise BenchError(f"{cell.name} {corner.name}: {len(res.leak)} of {want_leak} leakage "
                         f"states came back; see {workdir / 'deck.sp.log'}")
    want = {(e, h, si, li) for e in ids for h in histories for si, li in pts}
    if set(res.points) != want:
        raise BenchError(f"{cell.name} {corner.name}: {len(set(res.points) & want)} of "
                         f"{len(want)} points came back; see {workdir / 'deck.sp.log'}")
    return res


def merge(parts):
    """One cell's and corner's RawResult from the results of its sessions: every event once,
    the leakage states from exactly one session."""
    parts = list(parts)
    if not parts:
        raise BenchError("no session results to merge")
    cell, corner = parts[0].cell, parts[0].corner
    out = RawResult(cell, corner, histories=parts[0].histories, n_points=parts[0].n_points)
    for r in parts:
        if (r.cell.name, r.corner.name) != (cell.name, corner.name):
            raise BenchError(f"merging {r.cell.name} {r.corner.name} into {cell.name} {corner.name}")
        if (r.histories, r.n_points) != (out.histories, out.n_points):
            raise BenchError(f"{cell.name} {corner.name}: sessions with different histories or points")
        if r.leak:
            if out.leak:
                raise BenchError(f"{cell.name} {corner.name}: leakage from two sessions")
            out.leak = list(r.leak)
        if set(r.event_ids) & set(out.event_ids):
            raise BenchError(f"{cell.name} {corner.name}: event in two sessions")
        out.event_ids += tuple(r.event_ids)
        out.points.update(r.points)
        out.seconds += r.seconds
        out.time_points += r.time_points
    n_ev = len(events(cell)) if cell.inputs else 0
    if sorted(out.event_ids) != list(range(n_ev)):
        raise BenchError(f"{cell.name} {corner.name}: sessions hold events "
                         f"{sorted(out.event_ids)} of {n_ev}")
    if not out.leak:
        raise BenchError(f"{cell.name} {corner.name}: no session took the leakage states")
    return out

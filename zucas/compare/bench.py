"""The shared bench: one ngspice session per device under test (dut.Dut), one corner, one thread.

Conditions (the same for our cells and the kit's):
- tt_025C_1v80 (zucas.char.corners): kit models section tt, 25 C, VPWR = VPB = 1.8 V.
- Points (input slew ns, load pF): POINTS. Every output carries the point's load.
- Inputs are linear ramps whose 20-80 % time is the slew. One event per input (a static cell)
  or per pair (a DCVS cell, whose true pin rises while its complement falls on the same ramp)
  and per set of values of the other inputs under which every output toggles, in binary order
  (as zucas/char/bench.py): xor2 has two per input (the other at 0 and at 1), maj3 two (the
  others at 0, 1 and 1, 0). Edge 1 (true pin rising) starts at T0_NS, edge 2 (falling) one
  window later.
- Leakage: an operating point per input state (every state; a DCVS cell's complementary states
  only), at gmin GMIN_TABLE (the table's figure) and at ngspice's default GMIN_DEFAULT (the
  committed Liberty's bench has no gmin option; used by the tests to compare like with like).
Waveforms come back through `wrdata` files and are measured in Python (figures.py); leakage
through `echo` lines. Anything missing, failed or unreadable, or a session stopped by its hang
guard ("could not run"), raises CompareError.
"""
import itertools
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zucas.char import boolexpr
from zucas.char.corners import RAMP_FULL_PER_SLEW, corner as get_corner
from zucas.compare import CompareError
from zucas.compare.dut import Dut, net
from zucas import guard, kit

CORNER = "tt_025C_1v80"
POINTS = ((0.1, 0.05), (1.6, 0.4))     # (input slew ns, load pF)
ENERGY_POINT = 0                       # energy and input capacitance at POINTS[0]
CAP_POINT = 0
GMIN_TABLE = 1e-15
GMIN_DEFAULT = 1e-12
T0_NS = 0.5
TAIL_NS = 0.1                          # the run goes on this long after the second window
SETTLE_NS = 4.0                        # window = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
SETTLE_NS_PER_PF = 150.0
SAMPLES_PER_RAMP = 20                  # largest time step = min(ramp / 20, window / 1000)
SAMPLES_PER_WINDOW = 1000
RELTOL = 1e-4
# Hang guard of a session (zucas/guard.py), per analysis (transients and operating points, each
# counted at a transient's bound). CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on `python -m zucas.compare`: 3.6 s for zucas12t__inv_1 (2 transients,
# 4 operating points), 11.7 s for zucas12t__dcvs_maj3_1 (12 and 16), 7.3 s for the kit's maj3_1;
# the smallest ngspice sessions measured, mostly start-up with the kit's models: 3.6-5.9 s.
NGSPICE_BASE_S = 10.0
ANALYSIS_S = 1.0


@dataclass(frozen=True)
class Event:
    pins: tuple        # ((pin, rises in edge 1), ...): the switching pin(s), true pin first
    held: dict         # other inputs -> 0/1
    outputs: tuple     # ((output, rises in edge 1), ...)


def _trees(dut: Dut):
    try:
        return {o: boolexpr.parse(dut.functions[o]) for o in dut.outputs}
    except (KeyError, boolexpr.ExprError) as e:
        raise CompareError(f"{dut.label}: output function: {e}") from e


def drivers(dut: Dut):
    """((true pin, complement or None), ...): what one event switches."""
    if dut.pairs:
        paired = [p for pr in dut.pairs for p in pr]
        if sorted(paired) != sorted(dut.inputs):
            raise CompareError(f"{dut.label}: pairs {dut.pairs} do not cover inputs {dut.inputs}")
        return tuple(dut.pairs)
    return tuple((p, None) for p in dut.inputs)


def _env(others, vals):
    env = {}
    for (t, c), v in zip(others, vals):
        env[t] = v
        if c:
            env[c] = 1 - v
    return env


def events(dut: Dut):
    """One event per driver (input, or DCVS pair) and per set of held values of the others
    under which every output toggles, in binary order of the held values."""
    trees = _trees(dut)
    out = []
    drv = drivers(dut)
    for t, c in drv:
        others = [d for d in drv if d[0] != t]
        found = 0
        for vals in itertools.product((0, 1), repeat=len(others)):
            held = _env(others, vals)
            lo, hi = dict(held, **_env([(t, c)], [0])), dict(held, **_env([(t, c)], [1]))
            f = {o: (boolexpr.evaluate(tr, lo), boolexpr.evaluate(tr, hi)) for o, tr in trees.items()}
            if all(a != b for a, b in f.values()):
                pins = ((t, True),) + (((c, False),) if c else ())
                out.append(Event(pins, held, tuple((o, f[o][1] == 1) for o in dut.outputs)))
                found += 1
        if not found:
            raise CompareError(f"{dut.label}: no held values make {t} toggle every output")
    return out


def states(dut: Dut):
    """Leakage input states: every vector of the free inputs (complements follow their pair)."""
    drv = drivers(dut)
    return [_env(drv, vals) for vals in itertools.product((0, 1), repeat=len(drv))]


def state_name(st):
    return "&".join(p if v else f"!{p}" for p, v in st.items())


def expected(dut: Dut, st):
    trees = _trees(dut)
    return {o: boolexpr.evaluate(tr, st) for o, tr in trees.items()}


def window_ns(slew, load):
    return slew * RAMP_FULL_PER_SLEW + SETTLE_NS + SETTLE_NS_PER_PF * load


def _src(pin):
    return f"vin_{pin.lower()}"


def _cap(out):
    return f"cl_{out.lower()}"


def _pulse(a, b, td, ramp, pw, per):
    return f"[ {a:.6g} {b:.6g} {td:.6g}e-9 {ramp:.6g}e-9 {ramp:.6g}e-9 {pw:.6g}e-9 {per:.6g}e-9 ]"


def _dc(v):
    return f"[ {v:.6g} {v:.6g} 0 1e-9 1e-9 1e-9 2e-9 ]"


def wave_file(e, p):
    return f"w_e{e}_p{p}.txt"


def wave_vectors(dut: Dut, ev: Event):
    vecs = [f"v({net(p)})" for p, _ in ev.pins] + [f"v({net(o)})" for o, _ in ev.outputs]
    vecs += ["i(vpwr)", "i(vpb)"] + [f"i({_src(p)})" for p, _ in ev.pins]
    return vecs


def deck(dut: Dut, model_lib, corner_name=CORNER):
    k = get_corner(corner_name)
    V = k.vdd
    L = [f"* zucas.compare bench: {dut.label} at {k.name} (generated)",
         f'.lib "{model_lib}" {k.section}']
    L += [f'.include "{Path(p).resolve()}"' for p in dut.netlists]
    L += [f".temp {k.temp_c:g}", f".options reltol={RELTOL:g}",
          f"VPWR vpwr 0 {V:g}", f"VPB vpb 0 {V:g}"]
    L += [f"{_src(p)} {net(p)} 0 pulse(0 0 0 1n 1n 1n 2n)" for p in dut.inputs]
    L += [f"{_cap(o)} {net(o)} 0 {POINTS[0][1]:g}p" for o in dut.outputs]
    for i, (sub, conn) in enumerate(dut.instances):
        L.append(f"X{i} " + " ".join(n for _, n in conn) + f" {sub}")
    L += [".control", "set wr_singlescale", "set wr_vecnames"]
    for g in (GMIN_DEFAULT, GMIN_TABLE):
        L.append(f"option gmin={g:g}")
        for s, st in enumerate(states(dut)):
            for p, v in st.items():
                L.append(f"alter @{_src(p)}[pulse] = {_dc(v * V)}")
            L.append("op")
            outs = " ".join(f"{o.lower()}=$&v({net(o)})" for o in dut.outputs)
            L.append(f'echo "ZCMP_LEAK g={g:g} s={s} ip=$&vpwr#branch ipb=$&vpb#branch {outs}"')
            L.append("destroy all")
    L.append(f"option gmin={GMIN_DEFAULT:g}")
    for e, ev in enumerate(events(dut)):
        for pi, (slew, load) in enumerate(POINTS):
            ramp = slew * RAMP_FULL_PER_SLEW
            w = window_ns(slew, load)
            for p, v in ev.held.items():
                L.append(f"alter @{_src(p)}[pulse] = {_dc(v * V)}")
            for p, rises in ev.pins:
                a, b = (0.0, V) if rises else (V, 0.0)
                L.append(f"alter @{_src(p)}[pulse] = " + _pulse(a, b, T0_NS, ramp, w - ramp, 4 * w))
            for o in dut.outputs:
                L.append(f"alter {_cap(o)} = {load:g}e-12")
            step = min(ramp / SAMPLES_PER_RAMP, w / SAMPLES_PER_WINDOW)
            L.append(f"tran {step:.6g}e-9 {T0_NS + 2 * w + TAIL_NS:.6g}e-9 0 {step:.6g}e-9")
            L.append(f"wrdata {wave_file(e, pi)} " + " ".join(wave_vectors(dut, ev)))
            L.append(f'echo "ZCMP_TRAN e={e} p={pi}"')
            L.append("destroy all")
    L += [".endc", ".end", ""]
    return "\n".join(L)


@dataclass
class Session:
    dut: Dut
    corner: str
    leak: dict = field(default_factory=dict)     # (gmin, state index) -> {"ip", "ipb", out: V}
    waves: dict = field(default_factory=dict)    # (event, point) -> {"time"|vector: np.array}
    seconds: float = 0.0


_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(s, where):
    if not _NUM.match(s):
        raise CompareError(f"unreadable number {s!r} in {where}")
    return float(s)


def parse_leak(log: str, dut: Dut) -> dict:
    """{(gmin, state): {...}} from the ZCMP_LEAK lines; every state at both gmins, or raise."""
    out = {}
    keys = {"g", "s", "ip", "ipb"} | {o.lower() for o in dut.outputs}
    for line in log.splitlines():
        if not line.startswith("ZCMP_LEAK"):
            continue
        kv = {}
        for tok in line.split()[1:]:
            if "=" not in tok:
                raise CompareError(f"unparsed field {tok!r} in {line!r}")
            k, v = tok.split("=", 1)
            kv[k] = _number(v, line)
        if set(kv) != keys:
            raise CompareError(f"leakage line with fields {sorted(kv)}, want {sorted(keys)}: {line!r}")
        key = (kv.pop("g"), int(kv.pop("s")))
        if key in out:
            raise CompareError(f"leakage state {key} twice")
        out[key] = kv
    n = len(states(dut))
    want = {(g, s) for g in (GMIN_DEFAULT, GMIN_TABLE) for s in range(n)}
    if set(out) != want:
        raise CompareError(f"{dut.label}: leakage results for {len(out)} of {len(want)} "
                           "(gmin, state) points")
    return out


def parse_wave(path: Path, vectors) -> dict:
    """A wrdata file (one time column, a header line) -> {"time": array, vector: array}."""
    p = Path(path)
    if not p.is_file():
        raise CompareError(f"ngspice wrote no waveform {p}")
    lines = p.read_text().splitlines()
    if not lines:
        raise CompareError(f"empty waveform file {p}")
    head = lines[0].split()
    want = ["time"] + [v.lower() for v in vectors]
    if [h.lower() for h in head] != want:
        raise CompareError(f"{p}: header {head}, want {want}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        f = line.split()
        if len(f) != len(head):
            raise CompareError(f"{p}:{n}: {len(f)} columns, want {len(head)}")
        rows.append([_number(x, f"{p}:{n}") for x in f])
    if len(rows) < 10:
        raise CompareError(f"{p}: {len(rows)} samples")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) < 0):
        raise CompareError(f"{p}: time goes backwards")
    return {h: a[:, i] for i, h in enumerate(want)}


def analyses(dut: Dut) -> int:
    """Transients and operating points of a session (as deck() writes them)."""
    return len(events(dut)) * len(POINTS) + len((GMIN_DEFAULT, GMIN_TABLE)) * len(states(dut))


def run(dut: Dut, workdir, corner_name=CORNER) -> Session:
    """One ngspice session for `dut` in `workdir` (emptied of old waveforms first), under its
    hang guard (NGSPICE_BASE_S, ANALYSIS_S a transient or operating point)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("w_e*_p*.txt"):
        old.unlink()
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "bench.sp").write_text(deck(dut, kit.model_lib(CompareError), corner_name))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    hang = guard.Guard(f"ngspice session {dut.label} in {workdir}", analyses(dut), "analyses",
                       ANALYSIS_S, NGSPICE_BASE_S)
    t = time.monotonic()
    r = guard.run(["ngspice", "-b", "bench.sp"], hang, error=CompareError, cwd=workdir,
                  capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (workdir / "bench.log").write_text(log)
    return collect(dut, workdir, log, corner_name, time.monotonic() - t)


def collect(dut: Dut, workdir, log: str, corner_name=CORNER, seconds=0.0) -> Session:
    """Read a finished session's log and waveform files."""
    s = Session(dut, corner_name, seconds=seconds)
    try:
        s.leak = parse_leak(log, dut)
        for e, ev in enumerate(events(dut)):
            for pi in range(len(POINTS)):
                if f"ZCMP_TRAN e={e} p={pi}" not in log:
                    raise CompareError(f"transient e={e} p={pi} did not finish")
                s.waves[(e, pi)] = parse_wave(Path(workdir) / wave_file(e, pi), wave_vectors(dut, ev))
    except CompareError as err:
        said = [l.strip() for l in log.splitlines() if re.match(r"\s*(error|fatal)", l, re.I)]
        why = f"; ngspice said: {said[0]}" if said else ""
        raise CompareError(f"{dut.label}: {err}{why} (see {Path(workdir) / 'bench.log'})") from err
    return s

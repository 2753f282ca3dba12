"""Each Liberty entry type against a simulation of this file's own (the rules of the project:
tight enough to catch a factor of 2, a swapped edge or sense, and min for max).

Written apart from zucas.char.bench and from tests/test_liberty.py's arc bench: one ngspice
session per cell with one copy of the extracted netlist per measurement, each copy on its own
supply source; waveforms read back with `wrdata` and measured here. Compared with the committed
tt Liberty:
- rise/fall transition (20-80 %) and the timing sense of every arc at 0.4 ns, 0.1 pF, under
  every set of held inputs that sensitises the arc (an XOR's arcs have both senses); where
  several sets give one sense, the greatest, as the Liberty states the worst;
- rise/fall input capacitance of every input (charge from its own source over its edge / V)
  and internal power (supply energy over the edge less 1/2 C V^2 per switching output, shared
  among them), both at 0.1 ns, 0.05 pF, the point the Liberty states for them;
- leakage of every state (`op`) and cell_leakage_power as the greatest of them;
- area against the LEF macro's SIZE.
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import CELLS, BY_SHORT
from zucas.char import boolexpr, libparse
from tooling import views_guard

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "library" / "lib" / "zucas12t__tt_025C_1v80.lib"
PEX = ROOT / "build" / "pex"
VDD = 1.8
T_SLEW = (0.4, 0.1)      # (input slew ns, load pF) for transitions and senses
P_CAP = (0.1, 0.05)      # for capacitance and internal power
T1, WIN = 2.0, 30.0      # first edge at T1 ns; each edge gets WIN ns
LOGIC = [c for c in CELLS if c.outputs]
# Hang guard of a cell's session, per transistor of the copies of the cell in it (measurement
# copies and leakage states, x the extracted netlist's X lines): CPU time (user + system)
# measured at aab7be4 with scripts/guard_times.py on this file's tests: inv_1 5.4 s (4 copies x
# 2), dcvs_and2_1 29.5 s (8 x 10), dcvs_xor2_1 74 s (12 x 14), dcvs_maj3_1 319 s (20 x 26: 0.61 s
# a transistor); the smallest ngspice sessions measured, mostly start-up with the kit's
# models: 3.6-5.9 s (zucas.compare, zucas.sizing, tests/test_tap_dc.py).
NGSPICE_BASE_S = 10.0
TRANSISTOR_S = 1.0


def held_values(cell, pair):
    """Every set of values of the other inputs under which toggling `pair` toggles every
    output (an XOR's other input at 0 and at 1; a MAJ3's two others at 0, 1 and 1, 0)."""
    others = [p for p in cell.pairs if p != pair] if cell.pairs else [(p, None) for p in cell.inputs
                                                                        if p != pair[0]]
    free = [t for t, _ in others]
    found = []
    for bits in range(2 ** len(free)):
        v = {}
        for j, t in enumerate(free):
            v[t] = (bits >> j) & 1
        for t, c in others:
            if c:
                v[c] = 1 - v[t]
        outs = []
        for val in (0, 1):
            w = dict(v, **{pair[0]: val})
            if pair[1]:
                w[pair[1]] = 1 - val
            outs.append([boolexpr.evaluate(boolexpr.parse(cell.functions[o]), w) for o in cell.outputs])
        if all(a != b for a, b in zip(*outs)):
            found.append(v)
    assert found, f"{cell.name}: no values of the other inputs make {pair} toggle every output"
    return found


def pairs_of(cell):
    if cell.pairs:
        return list(cell.pairs)
    return [(p, None) for p in cell.inputs]


def states(cell):
    if cell.pairs:
        free = [t for t, _ in cell.pairs]
    else:
        free = list(cell.inputs)
    for bits in range(2 ** len(free)):
        v = {t: (bits >> j) & 1 for j, t in enumerate(free)}
        for t, c in cell.pairs:
            v[c] = 1 - v[t]
        yield v


def when_of(v, cell):
    return "&".join(p if v[p] else f"!{p}" for p in cell.inputs)


def run_cell(cell, work: Path):
    """One ngspice session: the copies, their waveforms, and the leakage of every state."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    net = (PEX / f"{cell.name}.spice").read_text()
    (work / "dut.spice").write_text(net)
    lines = ["* independent Liberty bench (tests/test_liberty_independent.py)",
             f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             '.include "dut.spice"', ".temp 25"]
    copies, probes = [], []
    for pair in pairs_of(cell):
      for h, held in enumerate(held_values(cell, pair)):
        for tag, (slew, load) in (("t", T_SLEW), ("p", P_CAP)):
            name = f"{tag}_{pair[0]}_{h}"
            ramp = slew / 0.6
            nodes = {"VPWR": f"vdd_{name}", "VPB": f"vdd_{name}", "VGND": "0", "VNB": "0"}
            lines.append(f"Vdd_{name} vdd_{name} 0 {VDD}")
            for p in cell.inputs:
                nodes[p] = f"in_{name}_{p}"
                if p in pair:
                    lo, hi = (0.0, VDD) if p == pair[0] else (VDD, 0.0)
                    t2 = T1 + WIN
                    lines.append(f"Vin_{name}_{p} in_{name}_{p} 0 PWL(0 {lo} {T1}n {lo} {T1 + ramp:.5f}n {hi} "
                                 f"{t2}n {hi} {t2 + ramp:.5f}n {lo})")
                else:
                    lines.append(f"Vin_{name}_{p} in_{name}_{p} 0 {held[p] * VDD}")
            for o in cell.outputs:
                nodes[o] = f"out_{name}_{o}"
                lines.append(f"C_{name}_{o} out_{name}_{o} 0 {load}p")
            lines.append(f"X_{name} " + " ".join(nodes[p] for p in cell.ports) + f" {cell.name}")
            copies.append((name, pair, slew, load))
            probes += [f"v(in_{name}_{pair[0]})", f"i(Vdd_{name})", f"i(Vin_{name}_{pair[0]})"]
            if pair[1]:
                probes.append(f"i(Vin_{name}_{pair[1]})")
            probes += [f"v(out_{name}_{o})" for o in cell.outputs]
    leak = []
    for k, v in enumerate(states(cell)):
        name = f"l{k}"
        nodes = {"VPWR": f"vdd_{name}", "VPB": f"vdd_{name}", "VGND": "0", "VNB": "0"}
        lines.append(f"Vdd_{name} vdd_{name} 0 {VDD}")
        for p in cell.inputs:
            nodes[p] = f"in_{name}_{p}"
            lines.append(f"Vin_{name}_{p} in_{name}_{p} 0 {v[p] * VDD}")
        for o in cell.outputs:
            nodes[o] = f"out_{name}_{o}"
        lines.append(f"X_{name} " + " ".join(nodes[p] for p in cell.ports) + f" {cell.name}")
        leak.append((name, v))
    tstop = T1 + 2 * WIN
    lines += [".control", "op"] + [f"print i(Vdd_{n})" for n, _ in leak]
    # largest step 5 ps: on dcvs_xor2_1 every figure of this file came out within 0.01 % of a
    # run at 2 ps (issue 12), in 40 % of the time
    lines += [f"tran 5p {tstop}n", "set wr_singlescale", "set wr_vecnames",
              "wrdata wave.txt " + " ".join(probes), ".endc", ".end", ""]
    (work / "bench.sp").write_text("\n".join(lines))
    devices = sum(1 for l in net.splitlines() if l[:1] in "Xx")
    r = guard.run(["ngspice", "-b", "bench.sp"],
                  guard.Guard(f"ngspice independent bench of {cell.name}",
                              (len(copies) + len(leak)) * devices, "transistors", TRANSISTOR_S,
                              NGSPICE_BASE_S),
                  cwd=work, capture_output=True, text=True)
    out = r.stdout
    leak_nw = {}
    for n, v in leak:
        m = re.search(rf"i\(vdd_{n}\)\s*=\s*([-0-9.eE+]+)", out, re.I)
        assert m, f"no leakage current for {n}: {out[-1500:]}{r.stderr[-800:]}"
        leak_nw[when_of(v, cell)] = -float(m.group(1)) * VDD * 1e9
    wave = (work / "wave.txt").read_text().splitlines()
    head = wave[0].split()
    cols = {h.lower(): i for i, h in enumerate(head)}
    data = [[float(x) for x in l.split()] for l in wave[1:] if l.strip()]
    assert len(data) > 1000, "waveform too short"
    t = [d[0] * 1e9 for d in data]
    col = lambda name: [d[cols[name.lower()]] for d in data]
    return copies, t, col, leak_nw


def crossing(t, v, level, after, before):
    for k in range(1, len(t)):
        if t[k] <= after or t[k - 1] >= before:
            continue
        a, b = v[k - 1], v[k]
        if (a - level) * (b - level) <= 0 and a != b:
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    raise AssertionError(f"no crossing of {level} V in ({after}, {before}) ns")


def integral(t, y, a, b):
    s = 0.0
    for k in range(1, len(t)):
        if t[k] <= a or t[k - 1] >= b:
            continue
        s += 0.5 * (y[k] + y[k - 1]) * (t[k] - t[k - 1]) * 1e-9
    return s


@pytest.fixture(scope="module")
def lib():
    return libparse.cells(libparse.parse(LIB))


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    if not all((PEX / f"{c.name}.spice").is_file() for c in LOGIC):
        guard.run(["make", "-s", "views"], views_guard(), cwd=ROOT, check=True)
    # one session a cell, side by side (one ngspice thread each)
    with ThreadPoolExecutor(max_workers=len(LOGIC)) as ex:
        futs = {c.short: ex.submit(run_cell, c, tmp_path_factory.mktemp(c.short)) for c in LOGIC}
        return {k: f.result() for k, f in futs.items()}


def table_at(lc, out, pin, kind, slew, load, sense=None):
    i1, i2, rows = libparse.table(libparse.timing(lc, out, pin, sense), kind)
    return float(rows[i1.index(slew)][i2.index(load)])


def worse(d, key, value):
    """d[key] = the greater of value and what an earlier set of held values gave."""
    d[key] = max(d[key], value) if key in d else value


def measured(cell, sim):
    """{(pin, out, sense): {'rise_transition', 'fall_transition'}}, {pin: {'rise', 'fall'}} cap,
    {(true pin, out): {'rise_power'|'fall_power': pJ}}; over several sets of held values, the
    greatest of each (as the Liberty states the worst)."""
    copies, t, col, _ = sim
    arcs, caps, power = {}, {}, {}
    for name, pair, slew, load in copies:
        vin = col(f"v(in_{name}_{pair[0]})")
        edges = [(T1, T1 + WIN, True), (T1 + WIN, T1 + 2 * WIN, False)]
        for a, b, pin_rises in edges:
            outs = {}
            for o in cell.outputs:
                v = col(f"v(out_{name}_{o})")
                t20, t80 = crossing(t, v, 0.2 * VDD, a, b), crossing(t, v, 0.8 * VDD, a, b)
                rises = t80 > t20
                outs[o] = (rises, abs(t80 - t20))
            if name.startswith("t_"):
                for o, (rises, tr) in outs.items():
                    for p in pair:
                        if p is None:
                            continue
                        p_rises = pin_rises if p == pair[0] else not pin_rises
                        sense = "positive_unate" if p_rises == rises else "negative_unate"
                        arc = arcs.setdefault((p, o, sense), {})
                        worse(arc, "rise_transition" if rises else "fall_transition", tr)
            else:
                for p in pair:
                    if p is None:
                        continue
                    i_in = col(f"i(Vin_{name}_{p})")
                    q = integral(t, i_in, a, b)
                    p_rises = pin_rises if p == pair[0] else not pin_rises
                    worse(caps.setdefault(p, {}), "rise" if p_rises else "fall", abs(q) / VDD * 1e12)
                i_dd = col(f"i(Vdd_{name})")
                e = -integral(t, i_dd, a, b) * VDD
                n = len(outs)
                e_int = (e - n * 0.5 * load * 1e-12 * VDD * VDD) / n * 1e12
                for o, (rises, _) in outs.items():
                    worse(power.setdefault((pair[0], o), {}), "rise_power" if rises else "fall_power",
                          e_int)
    return arcs, caps, power


def close(got, ref, rel, floor):
    return abs(got - ref) <= max(rel * abs(ref), floor)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_transitions_and_senses(cell, lib, sims):
    lc = lib[cell.name]
    arcs, _, _ = measured(cell, sims[cell.short])
    assert {(p, o) for p, o, _ in arcs} == {(p, o) for p in cell.inputs for o in cell.outputs}
    for p in cell.inputs:
        for o in cell.outputs:
            senses = sorted(t.attr("timing_sense") for t in libparse.timings(lc, o, p))
            assert senses == sorted(s for pp, oo, s in arcs if (pp, oo) == (p, o)), (p, o, senses)
    for (p, o, sense), m in arcs.items():
        for kind in ("rise_transition", "fall_transition"):
            tab = table_at(lc, o, p, kind, *T_SLEW, sense)
            assert close(m[kind], tab, 0.05, 0.002), (p, o, kind, m[kind], tab)
            # the check would see a factor 2 and the other edge
            other = "fall_transition" if kind == "rise_transition" else "rise_transition"
            assert not close(m[kind], 2 * tab, 0.05, 0.002) and not close(m[kind], tab / 2, 0.05, 0.002)
            if abs(table_at(lc, o, p, other, *T_SLEW, sense) - tab) > 0.1 * tab:
                assert not close(m[kind], table_at(lc, o, p, other, *T_SLEW, sense), 0.05, 0.002)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_input_capacitance(cell, lib, sims):
    lc = lib[cell.name]
    _, caps, _ = measured(cell, sims[cell.short])
    for p in cell.inputs:
        pin = lc.child("pin", p)
        for edge in ("rise", "fall"):
            ref = float(pin.attr(f"{edge}_capacitance"))
            assert close(caps[p][edge], ref, 0.10, 1e-5), (p, edge, caps[p][edge], ref)
            assert not close(caps[p][edge], 2 * ref, 0.10, 1e-5)
        mean = (caps[p]["rise"] + caps[p]["fall"]) / 2
        assert close(mean, float(pin.attr("capacitance")), 0.10, 1e-5)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_internal_power(cell, lib, sims):
    lc = lib[cell.name]
    _, _, power = measured(cell, sims[cell.short])
    seen = 0
    for o in cell.outputs:
        for g in lc.child("pin", o).children("internal_power"):
            p = g.attr("related_pin")
            for kind in ("rise_power", "fall_power"):
                i1, i2, rows = libparse.table(g, kind)
                ref = float(rows[i1.index(P_CAP[0])][i2.index(P_CAP[1])])
                got = power[(p, o)][kind]
                assert close(got, ref, 0.10, 2e-4), (p, o, kind, got, ref)
                if abs(ref) > 1e-3:
                    assert not close(got, 2 * ref, 0.10, 2e-4)
                seen += 1
    assert seen >= 2 * len(cell.outputs)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_leakage_and_worst_state(cell, lib, sims):
    lc = lib[cell.name]
    leak = sims[cell.short][3]
    written = {g.attr("when"): float(g.attr("value")) for g in lc.children("leakage_power")}
    assert set(written) == set(leak)
    for w, v in leak.items():
        assert close(written[w], v, 0.05, 1e-3), (w, written[w], v)
    worst = float(lc.attr("cell_leakage_power"))
    assert close(worst, max(leak.values()), 0.05, 1e-3)
    # the least state would be told apart from the greatest where they differ
    if max(leak.values()) > 1.2 * min(leak.values()) + 2e-3:
        assert not close(worst, min(leak.values()), 0.05, 1e-3)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_area_equals_the_lef_size(cell, lib):
    lef = (ROOT / "library" / "lef" / f"{cell.name}.lef").read_text()
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef)
    assert m, f"no SIZE in {cell.name}.lef"
    assert float(lib[cell.name].attr("area")) == pytest.approx(float(m.group(1)) * float(m.group(2)), rel=1e-6)


def test_worse_keeps_the_greater_in_either_order():
    for a, b in ((0.3, 0.5), (0.5, 0.3)):
        d = {}
        worse(d, "k", a)
        worse(d, "k", b)
        assert d["k"] == 0.5


def test_held_values_of_xor_and_maj3_are_every_sensitising_set():
    x = BY_SHORT["dcvs_xor2_1"]
    assert held_values(x, ("A", "A_N")) == [{"B": 0, "B_N": 1}, {"B": 1, "B_N": 0}]
    m = BY_SHORT["dcvs_maj3_1"]
    got = held_values(m, ("A", "A_N"))
    assert [(v["B"], v["C"]) for v in got] == [(1, 0), (0, 1)]


def test_held_values_refuse_a_pair_that_cannot_toggle():
    # a made-up cell whose output ignores B: no held value lets B toggle it
    from zucas.cells import Cell
    fake = Cell("nokit_t", ("A", "A_N", "B", "B_N", "X", "X_N"), inputs=("A", "A_N", "B", "B_N"),
                outputs=("X", "X_N"), functions={"X": "A", "X_N": "!A"}, pairs=(("A", "A_N"), ("B", "B_N")))
    with pytest.raises(AssertionError):
        held_values(fake, ("B", "B_N"))

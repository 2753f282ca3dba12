"""Kit comparison (zucas.compare; the specification, section 9.3; issue 6, part 4).

The comparison is reported, not gated; these tests check that its figures are right.
(a) Our cells: every figure type the table reports, from the comparison's own bench (not
    zucas/char/bench.py), against the committed tt Liberty at (0.1 ns, 0.05 pF) and
    (1.6 ns, 0.4 pF): delays and transitions of every arc within 5 %, input capacitance
    within 10 %, leakage within 10 % of the mean of the leakage_power states, energy per output
    cycle (the greatest over a pin's events) within 15 % of the Liberty's rise_power +
    fall_power summed over the outputs plus C V^2 per loaded output (the Liberty's internal
    power is the supply energy less 1/2 C V^2 per output edge), area equal. An arc is (pin,
    output, timing sense), set against the Liberty's timing group of that sense; each (pin,
    output) has the senses of the Liberty's groups (an XOR's both). Each check must fail on the
    figures x2 and x0.5, the timing check on a swapped edge and on a flipped sense, and the
    worst-over-arcs figure (against the greatest over every Liberty group) on the least in its
    place.
(b) Kit cells (each nearest kit cell, and each DCVS cell's kit pair): every arc's delays and
    transitions, rise and fall, at both points within 5 % (2 ps floor) and input capacitance
    within 10 % of the project's characterisation bench (zucas/char/bench.py, a deck and
    measurements of its own) run on the same extracted netlists; must fail on x2, x0.5, a
    swapped edge, a swapped sense, the least over arcs for the greatest, and just past each
    limit. The kit's own Liberty is not a reference (its rising arcs sit 1.14-1.36x below
    this bench); its comparison is a reported section of the table, whose presence is tested.
(c) Every worst value taken, on unequal inputs in both orders: over arcs, and over the events
    of one arc (synthetic waveforms through figures.figures).
(d) A missing kit GDS, a missing cell, garbled ngspice output: each fails.
Magic, ngspice or the kit missing: the tests fail (they never skip).
"""
import copy
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT, CELLS, Cell
from zucas.char import bench as charbench
from zucas.char import libparse
from zucas.char.corners import LOADS_PF, SLEWS_NS, corner as char_corner
from zucas.char.netlist import NetlistError, check_ports
from zucas.compare import CompareError
from zucas.compare import __main__ as cmpmain
from zucas.compare import bench, dut, extract, figures, kitfiles, kitlib, nearest, provenance, table
from zucas import guard
from tooling import git_guard, need, views_guard

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
MAG = ROOT / "library" / "mag"
LIB = ROOT / "library" / "lib" / "zucas12t__tt_025C_1v80.lib"
LOGIC = [c for c in CELLS if c.outputs]
VDD = 1.8
TOL_TIME, TOL_CAP, TOL_LEAK, TOL_ENERGY = 0.05, 0.10, 0.10, 0.15
SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
        "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def close(value, ref, rel):
    return abs(value - ref) <= rel * abs(ref)


# --- the run ---------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def run(tmp_path_factory):
    need("magic")
    need("ngspice")
    stale = [c for c in LOGIC if not (GDS / f"{c.name}.gds").is_file()
             or (GDS / f"{c.name}.gds").stat().st_mtime < (MAG / f"{c.name}.mag").stat().st_mtime]
    if stale:
        guard.run(["make", "-s", "views"], views_guard(), cwd=ROOT, check=True)
    tmp = tmp_path_factory.mktemp("compare")
    out = tmp / "kit_comparison.md"
    rows, figs = cmpmain.compare(out, tmp / "work", GDS, MAG, command="pytest tests/test_compare.py",
                                 log=lambda *_: None)
    return {"rows": {r.short: r for r in rows}, "figs": figs, "out": out, "work": tmp / "work"}


@pytest.fixture(scope="module")
def lib():
    return libparse.cells(libparse.parse(LIB))


def lib_value(group, kind, slew, load):
    i1, i2, rows = libparse.table(group, kind)
    return kitlib.bilinear(i1, i2, rows, slew, load)


# --- (a) our cells against the committed Liberty ----------------------------------------------
def senses_of(f, p, o):
    """The timing senses of the arcs p -> o in the figures `f`, sorted."""
    return sorted(s for pp, oo, s in f.arcs if (pp, oo) == (p, o))


def timing_problems(cell, f, lc):
    """Every arc (pin, output, sense), point and kind of the bench figures `f` against the
    Liberty cell `lc`'s timing group of that sense; the senses of each (pin, output) against
    the senses of the Liberty's groups."""
    probs = []
    for p, o in sorted({(p, o) for p, o, _ in f.arcs}):
        try:
            lib_senses = sorted(t.attr("timing_sense") for t in libparse.timings(lc, o, p))
        except libparse.LibertyError as e:
            probs.append(f"{cell.short} {p}->{o}: {e}")
            continue
        if senses_of(f, p, o) != lib_senses:
            probs.append(f"{p}->{o}: senses {senses_of(f, p, o)} vs Liberty {lib_senses}")
    for (p, o, sense), arc in f.arcs.items():
        if arc["sense"] != sense:
            probs.append(f"{p}->{o}: arc keyed {sense} says {arc['sense']}")
        try:
            t = libparse.timing(lc, o, p, sense)
        except libparse.LibertyError as e:
            probs.append(f"{cell.short} {p}->{o} {sense}: {e}")
            continue
        for pi, (slew, load) in enumerate(bench.POINTS):
            for kind in figures.KINDS:
                ref = lib_value(t, kind, slew, load)
                if not close(arc[pi][kind], ref, TOL_TIME):
                    probs.append(f"{cell.short} {p}->{o} {sense} {kind} ({slew}, {load}): "
                                 f"{arc[pi][kind]:.4g} vs Liberty {ref:.4g}")
    return probs


def cap_problems(cell, f, lc):
    probs = []
    for p in cell.inputs:
        pin = lc.child("pin", p)
        for edge, attr in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
            ref = float(pin.attr(attr))
            if not close(f.caps[p][edge], ref, TOL_CAP):
                probs.append(f"{cell.short} {p} {attr}: {f.caps[p][edge]:.4g} vs {ref:.4g}")
    return probs


def leakage_problems(cell, f, lc, gmin):
    ref = figures.mean(float(g.attr("value")) for g in lc.children("leakage_power"))
    got = figures.mean(p for _, p in f.leakage[gmin])
    return [] if close(got, ref, TOL_LEAK) else [f"{cell.short} leakage {got:.4g} vs {ref:.4g} nW"]


def energy_reference(cell, lc, true_pin):
    """Liberty energy of one output cycle of the event on `true_pin` at ENERGY_POINT (pJ)."""
    slew, load = bench.POINTS[bench.ENERGY_POINT]
    e = 0.0
    for o in cell.outputs:
        groups = [g for g in lc.child("pin", o).children("internal_power")
                  if g.attr("related_pin") == true_pin]
        assert len(groups) == 1, f"{cell.short}: {len(groups)} internal_power groups {true_pin}->{o}"
        e += lib_value(groups[0], "rise_power", slew, load) + lib_value(groups[0], "fall_power", slew, load)
    return e + len(cell.outputs) * load * VDD * VDD


def energy_problems(cell, f, lc):
    """Per true pin, the greatest energy over its events (the Liberty states the worst of each
    rise_power and fall_power over them) against energy_reference; every true pin present."""
    probs = []
    trues = [t for t, _ in cell.pairs] if cell.pairs else list(cell.inputs)
    if sorted({p for p, _ in f.energy}) != sorted(trues):
        probs.append(f"{cell.short}: energy for pins {sorted({p for p, _ in f.energy})}, want {sorted(trues)}")
    for p in sorted({p for p, _ in f.energy}):
        e = max(v for (pp, _), v in f.energy.items() if pp == p)
        ref = energy_reference(cell, lc, p)
        if not close(e, ref, TOL_ENERGY):
            probs.append(f"{cell.short} energy of {p}: {e:.4g} vs {ref:.4g} pJ")
    return probs


def ours(run, lib, short):
    cell = BY_SHORT[short]
    return cell, run["figs"][cell.name], lib[cell.name]


# the pins whose arcs are non-unate (both senses on every output); every other pin has one
NON_UNATE = {"dcvs_xor2_1": ("A", "A_N", "B", "B_N"), "dcvs_mux2_1": ("S", "S_N")}


@pytest.mark.parametrize("short", [c.short for c in LOGIC])
def test_our_timing_matches_the_liberty(run, lib, short):
    cell, f, lc = ours(run, lib, short)
    assert {p for p, _, _ in f.arcs} == set(cell.inputs) and {o for _, o, _ in f.arcs} == set(cell.outputs)
    both = NON_UNATE.get(cell.short, ())
    for p in cell.inputs:
        for o in cell.outputs:
            assert len(senses_of(f, p, o)) == (2 if p in both else 1), (p, o, sorted(f.arcs))
    assert timing_problems(cell, f, lc) == []


@pytest.mark.parametrize("short", [c.short for c in LOGIC])
def test_our_capacitance_leakage_energy_area_match_the_liberty(run, lib, short):
    cell, f, lc = ours(run, lib, short)
    assert cap_problems(cell, f, lc) == []
    # like for like (ngspice's default gmin, as the Liberty bench) and the table's own figure
    assert leakage_problems(cell, f, lc, bench.GMIN_DEFAULT) == []
    assert leakage_problems(cell, f, lc, bench.GMIN_TABLE) == []
    assert energy_problems(cell, f, lc) == []
    assert abs(run["rows"][short].ours_area - float(lc.attr("area"))) < 1e-6


def _scaled(f, factor, what):
    g = copy.deepcopy(f)
    if what == "timing":
        for arc in g.arcs.values():
            for pi in range(len(bench.POINTS)):
                arc[pi] = {k: v * factor for k, v in arc[pi].items()}
    elif what == "caps":
        g.caps = {p: {e: v * factor for e, v in c.items()} for p, c in g.caps.items()}
    elif what == "leakage":
        g.leakage = {gm: [(s, v * factor) for s, v in rows] for gm, rows in g.leakage.items()}
    elif what == "energy":
        g.energy = {p: v * factor for p, v in g.energy.items()}
    return g


CHECKS = {
    "timing": timing_problems,
    "caps": cap_problems,
    "leakage": lambda c, f, lc: leakage_problems(c, f, lc, bench.GMIN_DEFAULT),
    "energy": energy_problems,
}


@pytest.mark.parametrize("short", [c.short for c in LOGIC])
@pytest.mark.parametrize("what", sorted(CHECKS))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_each_liberty_check_fails_on_x2_and_x_half(run, lib, short, what, factor):
    cell, f, lc = ours(run, lib, short)
    assert CHECKS[what](cell, _scaled(f, factor, what), lc), f"{what} x{factor} passed"


def test_the_timing_check_fails_on_a_swapped_edge(run, lib):
    """Rise read for fall: every arc whose Liberty rise and fall differ by more than twice the
    tolerance must fail, and the library must hold such arcs for each kind."""
    caught = {k: 0 for k in figures.KINDS}
    for cell in LOGIC:
        f, lc = run["figs"][cell.name], lib[cell.name]
        for (p, o, sense), arc in f.arcs.items():
            t = libparse.timing(lc, o, p, sense)
            for pi, (slew, load) in enumerate(bench.POINTS):
                for kind in figures.KINDS:
                    a, b = lib_value(t, kind, slew, load), lib_value(t, SWAP[kind], slew, load)
                    if abs(a - b) > 2 * TOL_TIME * max(a, b):
                        g = copy.deepcopy(f)
                        g.arcs[(p, o, sense)][pi][kind] = arc[pi][SWAP[kind]]
                        assert timing_problems(cell, g, lc), \
                            f"{cell.short} {p}->{o} {sense} {kind} swapped passed"
                        caught[kind] += 1
    assert all(caught.values()), f"no arc shows a swapped edge for some kind: {caught}"


def flipped(sense):
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]


def flip_sense(f, key):
    """A copy of the figures with the arc `key` moved to the other timing sense (key and label;
    an arc already there, as an XOR's, is replaced)."""
    g = copy.deepcopy(f)
    p, o, s = key
    arc = g.arcs.pop(key)
    arc["sense"] = flipped(s)
    g.arcs[(p, o, flipped(s))] = arc
    return g


def test_the_timing_check_fails_on_a_flipped_sense(run, lib):
    for cell in LOGIC:
        f, lc = run["figs"][cell.name], lib[cell.name]
        for key in f.arcs:
            assert timing_problems(cell, flip_sense(f, key), lc), f"{cell.short} {key} flipped passed"
            g = copy.deepcopy(f)
            g.arcs[key]["sense"] = flipped(key[2])
            assert timing_problems(cell, g, lc), f"{cell.short} {key} label flipped passed"


def test_the_worst_over_arcs_is_the_liberty_greatest_not_least(run, lib):
    """The table's timing figure against the greatest Liberty value over every timing group
    of the cell (every pin, output and sense); the least in its place must fail where the
    groups differ."""
    differ = 0
    for cell in LOGIC:
        f, lc = run["figs"][cell.name], lib[cell.name]
        s = run["rows"][cell.short].ours
        groups = [t for p in cell.inputs for o in cell.outputs for t in libparse.timings(lc, o, p)]
        for pi, (slew, load) in enumerate(bench.POINTS):
            for kind in figures.KINDS:
                refs = [lib_value(t, kind, slew, load) for t in groups]
                assert close(s.timing[(pi, kind)], max(refs), TOL_TIME), (cell.short, pi, kind)
                if max(refs) > (1 + 2 * TOL_TIME) * min(refs):
                    differ += 1
                    least = min(arc[pi][kind] for arc in f.arcs.values())
                    assert not close(least, max(refs), TOL_TIME)
    print(f"{differ} figures whose arcs differ by more than {2 * TOL_TIME:.0%}")


def test_summary_takes_the_greatest_over_unequal_arcs_both_orders():
    """summary() on made-up figures whose two arcs differ, in both orders: each timing figure
    is the greater (the least in its place would fail here)."""
    import dataclasses
    base = figures.Figures("x", ("X",), caps={"A": {"rise": 1e-3, "fall": 1e-3}},
                           energy={("A", "B"): 0.1}, leakage={bench.GMIN_TABLE: [("A", 1.0)]})
    small = {pi: {k: 1.0 for k in figures.KINDS} for pi in range(len(bench.POINTS))}
    large = {pi: {k: 2.0 for k in figures.KINDS} for pi in range(len(bench.POINTS))}
    for order in ((small, large), (large, small)):
        f = dataclasses.replace(base, arcs={("A", "X", "positive_unate"): order[0],
                                            ("B", "X", "positive_unate"): order[1]})
        s = figures.summary(f, 1.8)
        assert all(v == 2.0 for v in s.timing.values()), s.timing


# --- (b) kit cells against the characterisation bench -------------------------------------------
# The kit's own Liberty is no reference here: on this bench and these models its cells' rising
# arcs come out 1.14-1.36x slower than it (reported in the table's last section), so a tolerance
# that passes them would let a factor of 2 through. The kit figures are set instead against the
# project's characterisation bench (zucas/char/bench.py: its own deck and its own measurements)
# run on the same extracted netlists, at the comparison's points, which lie on its grid.
KIT_CELLS = {      # ports in the order of the extracted .subckt line (checked by check_ports)
    "sky130_fd_sc_hd__inv_1": Cell(
        "inv_1", ("VPB", "VNB", "VGND", "VPWR", "A", "Y"), inputs=("A",), outputs=("Y",),
        functions={"Y": "!A"}, full_name="sky130_fd_sc_hd__inv_1"),
    "sky130_fd_sc_hd__and2_1": Cell(
        "and2_1", ("VPWR", "VGND", "X", "B", "A", "VPB", "VNB"), inputs=("A", "B"),
        outputs=("X",), functions={"X": "A & B"}, full_name="sky130_fd_sc_hd__and2_1"),
    "sky130_fd_sc_hd__xor2_1": Cell(
        "xor2_1", ("VNB", "VPB", "VPWR", "VGND", "A", "X", "B"), inputs=("A", "B"),
        outputs=("X",), functions={"X": "A ^ B"}, full_name="sky130_fd_sc_hd__xor2_1"),
    "sky130_fd_sc_hd__maj3_1": Cell(
        "maj3_1", ("VPB", "VNB", "VGND", "VPWR", "X", "C", "A", "B"), inputs=("A", "B", "C"),
        outputs=("X",), functions={"X": "(A & B) | (A & C) | (B & C)"},
        full_name="sky130_fd_sc_hd__maj3_1"),
    "sky130_fd_sc_hd__mux2_1": Cell(
        "mux2_1", ("VGND", "VPWR", "VPB", "VNB", "X", "A1", "S", "A0"), inputs=("A0", "A1", "S"),
        outputs=("X",), functions={"X": "(A0 & !S) | (A1 & S)"},
        full_name="sky130_fd_sc_hd__mux2_1"),
    "sky130_fd_sc_hd__a21o_1": Cell(
        "a21o_1", ("VPWR", "VGND", "VPB", "VNB", "A2", "A1", "B1", "X"),
        inputs=("A1", "A2", "B1"), outputs=("X",), functions={"X": "(A1 & A2) | B1"},
        full_name="sky130_fd_sc_hd__a21o_1"),
}
PAIR_INV = nearest.kit_name(nearest.KIT_INV)
KIT_POWER = ("VPWR", "VGND", "VPB", "VNB")
TOL_KIT, FLOOR_KIT_NS, TOL_KIT_CAP = 0.05, 0.002, 0.10


def grid_points():
    """The comparison's points as (slew index, load index) of the characterisation grid."""
    pts = []
    for slew, load in bench.POINTS:
        assert slew in SLEWS_NS and load in LOADS_PF, f"({slew} ns, {load} pF) is off the grid"
        pts.append((SLEWS_NS.index(slew), LOADS_PF.index(load)))
    return pts


def kit_labels():
    """The kit sessions of the comparison: each nearest kit cell, and each DCVS cell's pair."""
    out = []
    for c in LOGIC:
        kn = nearest.nearest(c.short)
        out.append(kn)
        if c.pairs:
            out.append(f"{kn} + {PAIR_INV}")
    return sorted(set(out))


def kit_record(name):
    assert name in KIT_CELLS, f"no characterisation record for {name}: add it to KIT_CELLS"
    return KIT_CELLS[name]


def extracted(run, name):
    return run["work"] / "magic" / "kit" / name / "pex" / f"{name}.spice"


def pair_record(name):
    """The kit cell `name` driving the kit inverter, both outputs loaded, as one Cell."""
    k = kit_record(name)
    assert len(k.outputs) == 1, f"{name}: a pair needs one output"
    out = k.outputs[0]
    return Cell(f"{k.short}_pair", k.inputs + (out, f"{out}_N") + KIT_POWER, inputs=k.inputs,
                outputs=(out, f"{out}_N"),
                functions={out: k.functions[out], f"{out}_N": f"!({k.functions[out]})"},
                full_name=f"zucas_check__{k.short}__with__inv_1")


def pair_netlist(run, name, folder: Path) -> Path:
    """A netlist whose subckt instantiates the extracted kit cell and kit inverter (included
    from the comparison's own extraction, not copied)."""
    k, inv, pair = kit_record(name), kit_record(PAIR_INV), pair_record(name)
    files = [extracted(run, name), extracted(run, PAIR_INV)]
    for rec, f in ((k, files[0]), (inv, files[1])):
        check_ports(f.read_text(), rec)
    out = k.outputs[0]
    inv_net = {inv.inputs[0]: out, inv.outputs[0]: f"{out}_N"}
    text = ["* check netlist of tests/test_compare.py: a kit cell driving the kit inverter"]
    text += [f'.include "{f.resolve()}"' for f in files]
    text += [".subckt " + " ".join((pair.name,) + pair.ports),
             "Xk " + " ".join(k.ports) + f" {k.name}",
             "Xi " + " ".join(inv_net.get(p, p) for p in inv.ports) + f" {inv.name}",
             ".ends", ""]
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{pair.name}.spice"
    p.write_text("\n".join(text))
    return p


def kit_job(run, label, folder: Path):
    """(Cell, netlist, [extracted netlists it uses]) for one kit session of the comparison."""
    if " + " in label:
        name, inv = label.split(" + ")
        assert inv == PAIR_INV, label
        return pair_record(name), pair_netlist(run, name, folder), [extracted(run, name),
                                                                    extracted(run, inv)]
    return kit_record(label), extracted(run, label), [extracted(run, label)]


def greater(d, key, value):
    """d[key] = the greater of value and what an earlier event put there."""
    d[key] = max(d[key], value) if key in d else value


def char_figures(raw, cell):
    """({(pin, out, sense): {"sense", point index: {kind: ns}}}, {pin: {"rise", "fall": pF}})
    from a characterisation session's raw measurements at grid_points(); over the events that
    show an arc in one sense (or move a pin), the greatest of each figure."""
    V = raw.corner.vdd
    arcs, caps = {}, {}

    def get(m, key, where):
        if key not in m:
            raise AssertionError(f"{cell.name}: no measurement {key} at {where}")
        return m[key]

    grid = grid_points()
    for e, ev in enumerate(charbench.events(cell)):
        for pi, (si, li) in enumerate(grid):
            where = f"event {e}, point {(si, li)}"
            if (e, 0, si, li) not in raw.points:
                raise AssertionError(f"{cell.name}: no results at {where}")
            m = raw.points[(e, 0, si, li)]
            for k in (1, 2):
                for o, o1 in ev.outputs:
                    up = o1 if k == 1 else not o1
                    v_end = get(m, f"m_v_{o}_{k}".lower(), where)
                    if abs(v_end - (V if up else 0.0)) > charbench.SETTLE_TOL * V:
                        raise AssertionError(f"{cell.name}: {o} not settled ({v_end:.4f} V) at {where}")
                for p, p1 in ev.pins:
                    pr = p1 if k == 1 else not p1
                    for o, o1 in ev.outputs:
                        up = o1 if k == 1 else not o1
                        sense = "positive_unate" if p1 == o1 else "negative_unate"
                        arc = arcs.setdefault((p, o, sense), {"sense": sense})
                        fig = arc.setdefault(pi, {})
                        greater(fig, "cell_rise" if up else "cell_fall",
                                get(m, f"m_d_{p}_{o}_{k}".lower(), where) * 1e9)
                        greater(fig, "rise_transition" if up else "fall_transition",
                                get(m, f"m_t_{o}_{k}".lower(), where) * 1e9)
                    if pi == bench.CAP_POINT:
                        q = -get(m, f"m_q_{p}_{k}".lower(), where)
                        greater(caps.setdefault(p, {}), "rise" if pr else "fall", (q if pr else -q) / V * 1e12)
    return arcs, caps


@pytest.fixture(scope="module")
def kitref(run, tmp_path_factory):
    """label -> (Cell, raw session, char_figures) for every kit session of the comparison."""
    need("ngspice")
    tmp = tmp_path_factory.mktemp("kitchar")
    jobs = {label: kit_job(run, label, tmp / cmpmain.folder(label)) for label in kit_labels()}
    tt = char_corner(bench.CORNER)
    with ThreadPoolExecutor(max_workers=cmpmain.MAX_JOBS) as ex:
        # history 0 only (the true pin rises first, from the DC point), as the comparison's
        # bench runs every event
        futs = {label: ex.submit(charbench.characterise, cell, tt, netlist,
                                 tmp / cmpmain.folder(label), points=grid_points(),
                                 histories=(0,))
                for label, (cell, netlist, _) in jobs.items()}
        raws = {label: f.result() for label, f in futs.items()}
    return {label: {"cell": jobs[label][0], "uses": jobs[label][2], "raw": raws[label],
                    "ref": char_figures(raws[label], jobs[label][0])} for label in jobs}


def close_floor(value, ref, rel, floor):
    return abs(value - ref) <= max(rel * abs(ref), floor)


def kit_problems(label, f, ref):
    """The comparison's figures `f` of one kit session against the characterisation bench's
    `ref` (char_figures): every arc, point and kind within TOL_KIT (FLOOR_KIT_NS at least),
    the same senses, input capacitance within TOL_KIT_CAP."""
    arcs, caps = ref
    probs = []
    if set(f.arcs) != set(arcs):
        probs.append(f"{label}: arcs {sorted(f.arcs)} vs characterisation {sorted(arcs)}")
    for key in sorted(set(f.arcs) & set(arcs)):
        a, r = f.arcs[key], arcs[key]
        if a["sense"] != r["sense"] or a["sense"] != key[2]:
            probs.append(f"{label} {key}: sense {a['sense']} vs characterisation {r['sense']}")
        for pi in range(len(bench.POINTS)):
            for kind in figures.KINDS:
                if not close_floor(a[pi][kind], r[pi][kind], TOL_KIT, FLOOR_KIT_NS):
                    probs.append(f"{label} {key} {kind} at {bench.POINTS[pi]}: {a[pi][kind]:.4g} vs "
                                 f"characterisation {r[pi][kind]:.4g} ns")
    if set(f.caps) != set(caps):
        probs.append(f"{label}: capacitance pins {sorted(f.caps)} vs {sorted(caps)}")
    for p in sorted(set(f.caps) & set(caps)):
        for edge in ("rise", "fall"):
            if not close(f.caps[p][edge], caps[p][edge], TOL_KIT_CAP):
                probs.append(f"{label} {p} {edge} capacitance: {f.caps[p][edge]:.4g} vs "
                             f"{caps[p][edge]:.4g} pF")
    return probs


def test_every_kit_session_has_a_characterisation_record():
    for label in kit_labels():
        for name in label.split(" + "):
            kit_record(name)


@pytest.mark.parametrize("label", kit_labels())
def test_kit_sessions_used_the_netlists_the_check_simulates(run, kitref, label):
    """The comparison's session and the check read the same extracted files."""
    deck = (run["work"] / "spice" / cmpmain.folder(label) / "bench.sp").read_text()
    inc = [Path(l.split(None, 1)[1].strip().strip('"')).resolve() for l in deck.splitlines()
           if l.lower().startswith(".include")]
    assert inc == [p.resolve() for p in kitref[label]["uses"]]


@pytest.mark.parametrize("label", kit_labels())
def test_kit_figures_match_the_characterisation_bench(run, kitref, label):
    assert kit_problems(label, run["figs"][label], kitref[label]["ref"]) == []


@pytest.mark.parametrize("label", kit_labels())
@pytest.mark.parametrize("what", ["timing", "caps"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_the_kit_check_fails_on_x2_and_x_half(run, kitref, label, what, factor):
    assert kit_problems(label, _scaled(run["figs"][label], factor, what), kitref[label]["ref"])


def _as_ref(label, ref):
    """Figures equal to the reference, to move one figure just past (or inside) a limit."""
    g = figures.Figures(label, ())
    g.arcs, g.caps = copy.deepcopy(ref[0]), copy.deepcopy(ref[1])
    return g


@pytest.mark.parametrize("label", kit_labels())
def test_the_kit_check_fails_just_past_its_limits(kitref, label):
    ref = kitref[label]["ref"]
    assert kit_problems(label, _as_ref(label, ref), ref) == []
    key = sorted(ref[0])[0]
    for pi in range(len(bench.POINTS)):
        for kind in figures.KINDS:
            r = ref[0][key][pi][kind]
            lim = max(TOL_KIT * r, FLOOR_KIT_NS)
            for side in (1, -1):
                for k, fails in ((1.01, True), (0.99, False)):
                    g = _as_ref(label, ref)
                    g.arcs[key][pi][kind] = r + side * k * lim
                    assert bool(kit_problems(label, g, ref)) == fails, (key, pi, kind, side, k)
    p = sorted(ref[1])[0]
    for edge in ("rise", "fall"):
        r = ref[1][p][edge]
        for side in (1, -1):
            for k, fails in ((1.01, True), (0.99, False)):
                g = _as_ref(label, ref)
                g.caps[p][edge] = r + side * k * TOL_KIT_CAP * r
                assert bool(kit_problems(label, g, ref)) == fails, (p, edge, side, k)


def test_the_kit_check_floor_is_2_ps():
    assert close_floor(0.020 + 0.0019, 0.020, TOL_KIT, FLOOR_KIT_NS)
    assert close_floor(0.020 - 0.0019, 0.020, TOL_KIT, FLOOR_KIT_NS)
    assert not close_floor(0.020 + 0.0021, 0.020, TOL_KIT, FLOOR_KIT_NS)
    assert not close_floor(0.020 - 0.0021, 0.020, TOL_KIT, FLOOR_KIT_NS)
    assert not close_floor(0.400 * 1.051, 0.400, TOL_KIT, FLOOR_KIT_NS)


def test_the_kit_check_fails_on_a_swapped_edge(run, kitref):
    """Rise read for fall: every arc and point whose rise and fall differ by more than twice the
    tolerance must fail, and such arcs must exist for each kind."""
    caught = {k: 0 for k in figures.KINDS}
    for label in kit_labels():
        f, ref = run["figs"][label], kitref[label]["ref"]
        for key, r in ref[0].items():
            for pi in range(len(bench.POINTS)):
                for kind in figures.KINDS:
                    a, b = r[pi][kind], r[pi][SWAP[kind]]
                    if abs(a - b) > 2 * TOL_KIT * max(a, b):
                        g = copy.deepcopy(f)
                        g.arcs[key][pi][kind] = f.arcs[key][pi][SWAP[kind]]
                        assert kit_problems(label, g, ref), f"{label} {key} {kind} swapped passed"
                        caught[kind] += 1
    assert all(caught.values()), f"no kit arc shows a swapped edge for some kind: {caught}"


def test_the_kit_check_fails_on_a_swapped_sense(run, kitref):
    """The arc moved to the other sense (an XOR's arc there replaced), or only its label
    flipped: each must fail."""
    for label in kit_labels():
        f, ref = run["figs"][label], kitref[label]["ref"]
        for key in f.arcs:
            assert kit_problems(label, flip_sense(f, key), ref), f"{label} {key} swapped sense passed"
            g = copy.deepcopy(f)
            g.arcs[key]["sense"] = flipped(key[2])
            assert kit_problems(label, g, ref), f"{label} {key} sense label flipped passed"


def test_the_kit_worst_over_arcs_is_the_greatest_not_least(run, kitref):
    """The table's kit figure (worst over arcs) against the greatest characterisation value
    over the arcs; the least in its place must fail where the arcs differ."""
    differ = 0
    for label in kit_labels():
        f, arcs = run["figs"][label], kitref[label]["ref"][0]
        s = figures.summary(f, VDD)
        for pi in range(len(bench.POINTS)):
            for kind in figures.KINDS:
                refs = [a[pi][kind] for a in arcs.values()]
                assert close_floor(s.timing[(pi, kind)], max(refs), TOL_KIT, FLOOR_KIT_NS), \
                    (label, pi, kind)
                if max(refs) > (1 + 2 * TOL_KIT) * min(refs):
                    differ += 1
                    least = min(a[pi][kind] for a in f.arcs.values())
                    assert not close_floor(least, max(refs), TOL_KIT, FLOOR_KIT_NS)
    assert differ, "no kit session has arcs that differ: min for max is not shown to fail"


@pytest.mark.parametrize("damage", ["arc", "cap_pin", "kind"])
def test_the_kit_check_fails_on_missing_figures(run, kitref, damage):
    label = kit_labels()[0]
    g = copy.deepcopy(run["figs"][label])
    key = sorted(g.arcs)[0]
    if damage == "arc":
        del g.arcs[key]
        assert kit_problems(label, g, kitref[label]["ref"])
    elif damage == "cap_pin":
        del g.caps[sorted(g.caps)[0]]
        assert kit_problems(label, g, kitref[label]["ref"])
    else:
        del g.arcs[key][0]["cell_rise"]
        with pytest.raises(KeyError):
            kit_problems(label, g, kitref[label]["ref"])


@pytest.mark.parametrize("damage", ["measurement", "point", "unsettled"])
def test_garbled_characterisation_results_fail(kitref, damage):
    label = kit_labels()[0]
    raw = copy.deepcopy(kitref[label]["raw"])
    cell = kitref[label]["cell"]
    key = sorted(raw.points)[0]
    if damage == "measurement":
        del raw.points[key][sorted(k for k in raw.points[key] if k.startswith("m_d_"))[0]]
    elif damage == "point":
        del raw.points[key]
    else:
        k = sorted(k for k in raw.points[key] if k.startswith("m_v_"))[0]
        raw.points[key][k] = 0.5 * raw.corner.vdd
    with pytest.raises(AssertionError):
        char_figures(raw, cell)


def test_a_kit_record_unlike_the_extracted_netlist_fails(run, tmp_path):
    """Ports out of the extracted order, or a missing netlist: the characterisation refuses."""
    name = kit_labels()[0].split(" + ")[0]
    rec = kit_record(name)
    wrong = Cell(rec.short, tuple(reversed(rec.ports)), inputs=rec.inputs, outputs=rec.outputs,
                 functions=dict(rec.functions), full_name=rec.name)
    tt = char_corner(bench.CORNER)
    with pytest.raises(NetlistError, match="differ"):
        charbench.characterise(wrong, tt, extracted(run, name), tmp_path / "w", points=grid_points())
    with pytest.raises(FileNotFoundError):
        charbench.characterise(rec, tt, tmp_path / "none.spice", tmp_path / "m", points=grid_points())


# --- the kit's own Liberty: reported, not gated ------------------------------------------------
def test_the_kit_liberty_section_is_in_the_table(run):
    """The section is there, with every arc and kind of every nearest kit cell, each with the
    extracted and the un-extracted bench figure and the kit's Liberty value."""
    text = run["out"].read_text()
    head = "## The kit cells against the kit's own Liberty (reported, not gated)"
    assert text.count(head) == 1
    sec = text.split(head, 1)[1]
    assert "kit cells' rising delays (cell_rise) are " in sec
    assert "From the kit's un-extracted netlist the rising delays are " in sec
    for n in sorted({nearest.nearest(c.short) for c in LOGIC}):
        for (p, o, sense) in run["figs"][n].arcs:
            for kind in figures.KINDS:
                rows = [l for l in sec.splitlines()
                        if l.startswith(f"| {n} | {p} -> {o} ({sense}) | {kind} |")]
                assert len(rows) == 1, (n, p, o, sense, kind)
                assert len([c for c in rows[0].split("|")[1:-1]]) == 8
        assert n + dut.UNEXTRACTED in run["figs"]


def test_no_kit_liberty_rows_fails():
    with pytest.raises(CompareError, match="no kit Liberty rows"):
        table.liberty_section([])


def test_a_missing_kit_spice_netlist_fails(tmp_path, monkeypatch):
    real = kitfiles.gds().parents[3]          # $PDK_ROOT/sky130A
    ref = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    ref.mkdir(parents=True)
    for d in ("lib", "lef", "gds"):
        (ref / d).symlink_to(real / "libs.ref" / "sky130_fd_sc_hd" / d)
    (tmp_path / "sky130A" / "libs.tech").symlink_to(real / "libs.tech")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CompareError, match="missing kit SPICE netlist"):
        kitfiles.spice()
    with pytest.raises(CompareError, match="missing kit SPICE netlist"):
        cmpmain.compare(tmp_path / "t.md", tmp_path / "w", GDS, MAG, log=lambda *_: None)
    assert not (tmp_path / "t.md").exists()


def test_bilinear_interpolation():
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 2.0]
    rows = [["0", "2"], ["1", "3"], ["5", "9"]]
    assert kitlib.bilinear(i1, i2, rows, 0.5, 1.0) == pytest.approx(1.5)
    assert kitlib.bilinear(i1, i2, rows, 2.0, 2.0) == pytest.approx(6.0)
    assert kitlib.bilinear(i1, i2, rows, 3.0, 0.0) == pytest.approx(5.0)
    with pytest.raises(CompareError):
        kitlib.bilinear(i1, i2, rows, 3.5, 1.0)


def test_measurements_on_a_known_waveform():
    from zucas.compare import measure
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.0, 1.0, 1.0, 0.0]
    assert measure.crossing(t, v, 0.5, True, 0.0) == pytest.approx(1.5)
    assert measure.crossing(t, v, 0.2, False, 0.0) == pytest.approx(3.8)
    with pytest.raises(CompareError):
        measure.crossing(t, v, 0.5, True, 2.0)
    assert measure.integral(t, v, 1.0, 3.0) == pytest.approx(1.5)
    assert measure.integral(t, v, 0.5, 1.5) == pytest.approx(0.125)
    assert measure.value_at(t, v, 3.5) == pytest.approx(0.5)
    with pytest.raises(CompareError):
        measure.value_at(t, v, 4.5)


# --- (c) worst values ----------------------------------------------------------------------------
def test_worst_is_the_greatest_both_orders():
    assert figures.worst([1.0, 2.0]) == 2.0
    assert figures.worst([2.0, 1.0]) == 2.0
    with pytest.raises(ValueError):
        figures.worst([])


def _fig(arcs_in_order):
    f = figures.Figures("t", ("X", "X_N"))
    for key, rise in arcs_in_order:
        f.arcs[key] = {"sense": "positive_unate",
                       **{pi: {"cell_rise": rise, "cell_fall": 10 - rise, "rise_transition": rise,
                               "fall_transition": 10 - rise} for pi in range(len(bench.POINTS))}}
    f.energy = {("A", ""): 1.0}
    f.leakage = {bench.GMIN_TABLE: [("A", 1.0)]}
    return f


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_output_both_orders(order):
    arcs = [(("A", "X", "positive_unate"), 1.0), (("A", "X_N", "positive_unate"), 3.0)][::order]
    s = figures.summary(_fig(arcs), VDD)
    for pi in range(len(bench.POINTS)):
        assert s.timing[(pi, "cell_rise")] == 3.0
        assert s.timing[(pi, "cell_fall")] == 9.0
        assert table.worst_delay(s, pi) == 9.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_of_rise_and_fall_both_orders(order):
    s = figures.summary(_fig([(("A", "X", "positive_unate"), 6.0)]), VDD)
    a, b = (s.timing[(0, "cell_rise")], s.timing[(0, "cell_fall")])[::order]
    assert table.worst_delay(s, 0) == max(a, b) == 6.0


MAJ3 = dut.Dut("maj3", (), (), ("A", "B", "C"), ("X",), {"X": "(A & B) | (A & C) | (B & C)"})
XOR2_KIT = dut.Dut("xor2", (), (), ("A", "B"), ("X",), {"X": "A ^ B"})
XOR2_PAIR = dut.Dut("xor2 + inv", (), (), ("A", "B"), ("X", "X_N"), {"X": "A ^ B", "X_N": "!(A ^ B)"})
XOR2_DCVS = dut.Dut("dcvs xor2", (), (), ("A", "A_N", "B", "B_N"), ("X", "X_N"),
                    {"X": "A ^ B", "X_N": "!(A ^ B)"}, (("A", "A_N"), ("B", "B_N")))


def synthetic_session(d, size):
    """A bench session of made-up piecewise-linear waveforms for the Dut d: in event e the
    outputs switch `size(e)` ns after the switching pin's 50 % crossing with a 20-80 % time of
    size(e) / 2 ns (edge 2: 2 size(e) and size(e)), the switching pins' sources deliver
    size(e) fF x VPWR, the supplies draw size(e) uA; leakage at every state fits the function."""
    import numpy as np
    from zucas.char.corners import RAMP_FULL_PER_SLEW
    V = VDD
    s = bench.Session(d, bench.CORNER)
    for si, st in enumerate(bench.states(d)):
        want = bench.expected(d, st)
        for g in (bench.GMIN_DEFAULT, bench.GMIN_TABLE):
            s.leak[(g, si)] = {"ip": -1e-9, "ipb": 0.0, **{o.lower(): want[o] * V for o in d.outputs}}
    for e, ev in enumerate(bench.events(d)):
        x = size(e)
        for pi, (slew, load) in enumerate(bench.POINTS):
            ramp, win = slew * RAMP_FULL_PER_SLEW, bench.window_ns(slew, load)
            t0 = bench.T0_NS
            end = t0 + 2 * win + bench.TAIL_NS
            t = np.linspace(0.0, end, 40001)

            def pwl(points):
                return np.interp(t, [a for a, _ in points], [b for _, b in points])

            w = {"time": t * 1e-9}
            for p, rises in ev.pins:
                lo, hi = (0.0, V) if rises else (V, 0.0)
                w[f"v({dut.net(p)})"] = pwl([(0, lo), (t0, lo), (t0 + ramp, hi), (t0 + win, hi),
                                             (t0 + win + ramp, lo), (end, lo)])
                # edge 1 then edge 2: charge +/- x fF x V, in the sign the pin's edge gives
                sign = -1.0 if rises else 1.0
                w[f"i({bench._src(p)})"] = pwl([(0, 0), (t0, sign), (t0 + win - 1e-3, sign),
                                                (t0 + win, -sign), (end - 1e-3, -sign), (end, 0)]) \
                    * x * 1e-15 * V / (win * 1e-9)
            for o, rises in ev.outputs:
                lo, hi = (0.0, V) if rises else (V, 0.0)
                pts = [(0, lo)]
                for k, (a, b, d50, tr) in enumerate(((lo, hi, x, x / 2), (hi, lo, 2 * x, x))):
                    mid = t0 + k * win + ramp / 2 + d50
                    full = tr / (0.8 - 0.2)
                    pts += [(mid - full / 2, a), (mid + full / 2, b)]
                pts.append((end, lo))
                w[f"v({dut.net(o)})"] = pwl(pts)
            w["i(vpwr)"] = np.full_like(t, -x * 1e-6)
            w["i(vpb)"] = np.zeros_like(t)
            s.waves[(e, pi)] = w
    return s


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_over_two_events_of_one_sense_is_the_greater_both_orders(order):
    """maj3: each pin has two events of one sense (A with B, C = 0, 1 and 1, 0). Made-up
    waveforms whose figures differ between the two, the greater in the first or the second:
    every timing figure and input capacitance is the greater's, energy keeps both events."""
    evs = bench.events(MAJ3)
    assert [(e.pins[0][0], e.held) for e in evs] == [
        ("A", {"B": 0, "C": 1}), ("A", {"B": 1, "C": 0}), ("B", {"A": 0, "C": 1}),
        ("B", {"A": 1, "C": 0}), ("C", {"A": 0, "B": 1}), ("C", {"A": 1, "B": 0})]
    small, large = 0.1, 0.3
    sizes = [(small, large)[::order][e % 2] for e in range(len(evs))]
    f = figures.figures(synthetic_session(MAJ3, lambda e: sizes[e]))
    assert set(f.arcs) == {(p, "X", "positive_unate") for p in "ABC"}
    for arc in f.arcs.values():
        for pi in range(len(bench.POINTS)):
            assert arc[pi]["cell_rise"] == pytest.approx(large, rel=1e-3)
            assert arc[pi]["rise_transition"] == pytest.approx(large / 2, rel=1e-3)
            assert arc[pi]["cell_fall"] == pytest.approx(2 * large, rel=1e-3)
            assert arc[pi]["fall_transition"] == pytest.approx(large, rel=1e-3)
    for p in "ABC":
        assert f.caps[p]["rise"] == pytest.approx(large * 1e-3, rel=1e-3)
        assert f.caps[p]["fall"] == pytest.approx(large * 1e-3, rel=1e-3)
    assert sorted(f.energy) == sorted((e.pins[0][0], bench.state_name(e.held)) for e in evs)
    by_pin = {p: sorted(v for (pp, _), v in f.energy.items() if pp == p) for p in "ABC"}
    assert all(v[0] < v[1] for v in by_pin.values()), by_pin
    s = figures.summary(f, VDD)
    assert s.energy_pj == pytest.approx(figures.mean(f.energy.values()))
    assert min(by_pin["A"]) < s.energy_pj < max(by_pin["A"])


@pytest.mark.parametrize("d", [XOR2_KIT, XOR2_PAIR, XOR2_DCVS], ids=lambda d: d.label)
def test_xor2_arcs_have_both_senses_on_every_pin_and_output(d):
    """An XOR's events (the other input at 0 and at 1) give a positive_unate and a
    negative_unate arc on every (pin, output), each from the one event of its sense: on the
    kit cell, the kit pair and the DCVS cell."""
    evs = bench.events(d)
    assert len(evs) == 4
    sizes = [0.1, 0.2, 0.15, 0.25]
    f = figures.figures(synthetic_session(d, lambda e: sizes[e]))
    assert set(f.arcs) == {(p, o, s) for p in d.inputs for o in d.outputs
                           for s in ("positive_unate", "negative_unate")}
    for (p, o, sense), arc in f.arcs.items():
        assert arc["sense"] == sense
        e = [k for k, ev in enumerate(evs) if p in dict(ev.pins)
             and (dict(ev.pins)[p] == dict(ev.outputs)[o]) == (sense == "positive_unate")]
        assert len(e) == 1, (p, o, sense)
        x, first_up = sizes[e[0]], dict(evs[e[0]].outputs)[o]   # edge 1: x ns, edge 2: 2x ns
        assert arc[0]["cell_rise"] == pytest.approx(x if first_up else 2 * x, rel=1e-3), (p, o, sense)
        assert arc[0]["cell_fall"] == pytest.approx(2 * x if first_up else x, rel=1e-3), (p, o, sense)
    assert len(f.energy) == 4


MUX2_PINS = ("A0", "A1", "S")
MUX2_KIT = dut.Dut("mux2", (), (), MUX2_PINS, ("X",), {"X": "(A0 & !S) | (A1 & S)"})
MUX2_DCVS = dut.Dut("dcvs mux2", (), (), ("A0", "A0_N", "A1", "A1_N", "S", "S_N"), ("X", "X_N"),
                    {"X": "(A0 & !S) | (A1 & S)", "X_N": "!((A0 & !S) | (A1 & S))"},
                    (("A0", "A0_N"), ("A1", "A1_N"), ("S", "S_N")))
AO21_KIT = dut.Dut("a21o", (), (), ("A1", "A2", "B1"), ("X",), {"X": "(A1 & A2) | B1"})
AO21_DCVS = dut.Dut("dcvs ao21", (), (), ("A1", "A1_N", "A2", "A2_N", "B1", "B1_N"), ("X", "X_N"),
                    {"X": "(A1 & A2) | B1", "X_N": "!((A1 & A2) | B1)"},
                    (("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N")))


def _true_held(ev, trues):
    return (ev.pins[0][0], {p: v for p, v in ev.held.items() if p in trues})


@pytest.mark.parametrize("d", [MUX2_KIT, MUX2_DCVS], ids=lambda d: d.label)
def test_mux2_events_and_arcs(d):
    """The mux (pins A0, A1, S): A0 with S = 0 and A1 at 0 and 1, A1 with S = 1 and A0 at 0
    and 1, S with (A0, A1) at (0, 1) and (1, 0); S's arcs have both senses on every output,
    A0's and A1's one (positive on X, negative on X_N)."""
    evs = bench.events(d)
    assert [_true_held(e, MUX2_PINS) for e in evs] == [
        ("A0", {"A1": 0, "S": 0}), ("A0", {"A1": 1, "S": 0}),
        ("A1", {"A0": 0, "S": 1}), ("A1", {"A0": 1, "S": 1}),
        ("S", {"A0": 0, "A1": 1}), ("S", {"A0": 1, "A1": 0})]
    assert len(bench.states(d)) == 8
    f = figures.figures(synthetic_session(d, lambda e: 0.1 * (e + 1)))
    want = set()
    for p in d.inputs:
        for o in d.outputs:
            if p.startswith("S"):
                want |= {(p, o, "positive_unate"), (p, o, "negative_unate")}
            else:
                pos = p.endswith("_N") == o.endswith("_N")
                want.add((p, o, "positive_unate" if pos else "negative_unate"))
    assert set(f.arcs) == want
    # A0's two events (A1 at 0, at 1): the worst is the second's (the greater sizes)
    assert f.arcs[("A0", "X", "positive_unate")][0]["cell_rise"] == pytest.approx(0.2, rel=1e-3)
    assert len(f.energy) == 6


@pytest.mark.parametrize("d", [AO21_KIT, AO21_DCVS], ids=lambda d: d.label)
def test_ao21_events_and_arcs(d):
    """The and-or (pins A1, A2, B1): A1 with A2 = 1, B1 = 0; A2 with A1 = 1, B1 = 0; B1 with
    (A1, A2) at (0, 0), (0, 1), (1, 0); every arc one sense (positive on X)."""
    trues = ("A1", "A2", "B1")
    evs = bench.events(d)
    assert [_true_held(e, trues) for e in evs] == [
        ("A1", {"A2": 1, "B1": 0}), ("A2", {"A1": 1, "B1": 0}),
        ("B1", {"A1": 0, "A2": 0}), ("B1", {"A1": 0, "A2": 1}), ("B1", {"A1": 1, "A2": 0})]
    f = figures.figures(synthetic_session(d, lambda e: 0.1 * (e + 1)))
    assert set(f.arcs) == {(p, o, "positive_unate" if p.endswith("_N") == o.endswith("_N")
                            else "negative_unate") for p in d.inputs for o in d.outputs}
    # B1's worst over its three events is the last's
    assert f.arcs[("B1", "X", "positive_unate")][0]["cell_rise"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("short,kit_short,want", [
    ("dcvs_mux2_1", "mux2_1", {"A0": "A0", "A0_N": "A0", "A1": "A1", "A1_N": "A1", "S": "S",
                               "S_N": "S"}),
    ("dcvs_ao21_1", "a21o_1", {"A1": "A1", "A1_N": "A1", "A2": "A2", "A2_N": "A2", "B1": "B1",
                               "B1_N": "B1"})])
def test_mux2_and_ao21_pins_map_to_the_kit_cells(short, kit_short, want):
    assert nearest.nearest(short) == nearest.kit_name(kit_short)
    kc = kitlib.read_cell(nearest.nearest(short))
    assert sorted(kc.inputs) == sorted(set(want.values())) and kc.outputs == ("X",)
    assert cmpmain.pin_map(BY_SHORT[short], kc) == want
    assert nearest.kit_name(kit_short) in KIT_CELLS


def test_liberty_rows_take_each_arc_of_its_sense():
    """The section on the kit's Liberty: one row per arc (pin, output, sense) and kind, set
    against the kit's timing group of that sense (xor2_1 has both); the extracted and
    un-extracted sessions differing in arcs fails."""
    kc = kitlib.read_cell("sky130_fd_sc_hd__xor2_1")
    f = figures.figures(synthetic_session(XOR2_KIT, lambda e: 0.1 * (e + 1)))
    u = figures.figures(synthetic_session(XOR2_KIT, lambda e: 0.2 * (e + 1)))
    rows = cmpmain.liberty_rows(kc, f, u)
    assert len(rows) == len(f.arcs) * len(figures.KINDS) == 16
    slew, load = bench.POINTS[0]
    differ = 0
    for (p, o, sense), arc in f.arcs.items():
        for kind in figures.KINDS:
            r = [r for r in rows if (r.arc, r.kind) == (f"{p} -> {o} ({sense})", kind)]
            assert len(r) == 1, (p, o, sense, kind)
            assert (r[0].extracted, r[0].unextracted) == (arc[0][kind], u.arcs[(p, o, sense)][0][kind])
            assert r[0].liberty == kitlib.timing_value(kc, o, p, sense, kind, slew, load)
            other = kitlib.timing_value(kc, o, p, flipped(sense), kind, slew, load)
            differ += r[0].liberty != other
    assert differ, "the kit's two senses agree everywhere: the sense is not shown to be used"
    del u.arcs[sorted(u.arcs)[0]]
    with pytest.raises(CompareError, match="differ in arcs"):
        cmpmain.liberty_rows(kc, f, u)


# --- (d) missing and garbled inputs ------------------------------------------------------------
def test_a_missing_kit_gds_fails(tmp_path, monkeypatch):
    """A kit whose every other file is there (links to the real ones) but the GDS."""
    real = kitfiles.gds().parents[3]          # $PDK_ROOT/sky130A
    fake = tmp_path / "sky130A"
    ref = fake / "libs.ref" / "sky130_fd_sc_hd"
    (ref / "gds").mkdir(parents=True)
    for d in ("lib", "lef"):
        (ref / d).symlink_to(real / "libs.ref" / "sky130_fd_sc_hd" / d)
    (fake / "libs.tech").symlink_to(real / "libs.tech")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CompareError, match="missing kit GDS"):
        kitfiles.gds()
    with pytest.raises(CompareError, match="missing kit GDS"):
        cmpmain.compare(tmp_path / "t.md", tmp_path / "w", GDS, MAG, log=lambda *_: None)
    assert not (tmp_path / "t.md").exists()


def test_a_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CompareError):
        kitfiles.gds()


def test_a_missing_gds_file_fails(tmp_path):
    with pytest.raises(CompareError, match="missing GDS"):
        extract.extract([tmp_path / "none.gds"], ["zucas12t__inv_1"], tmp_path / "run")


def test_a_cell_missing_from_the_kit_gds_fails(tmp_path):
    need("magic")
    with pytest.raises(CompareError, match="no cell sky130_fd_sc_hd__nocell_1"):
        extract.extract([kitfiles.gds()], ["sky130_fd_sc_hd__nocell_1"], tmp_path / "run")


def test_a_cell_missing_from_the_kit_liberty_or_the_table_fails():
    with pytest.raises(CompareError, match="no cell"):
        kitlib.read_cell("sky130_fd_sc_hd__nocell_1")
    with pytest.raises(CompareError, match="no nearest kit cell"):
        nearest.nearest("nocell_1")
    with pytest.raises(CompareError):
        cmpmain.compare("unused.md", "unused", GDS, MAG, shorts=["nocell_1"], log=lambda *_: None)


def test_our_gds_missing_or_stale_fails(tmp_path):
    cell = BY_SHORT["inv_1"]
    with pytest.raises(CompareError, match="missing"):
        cmpmain.our_gds(tmp_path, MAG, cell)
    mag = tmp_path / "mag"
    mag.mkdir()
    g = tmp_path / f"{cell.name}.gds"
    g.write_bytes(b"x")
    m = mag / f"{cell.name}.mag"
    m.write_text("x")
    import os
    st = g.stat()
    os.utime(m, (st.st_atime + 10, st.st_mtime + 10))
    with pytest.raises(CompareError, match="older"):
        cmpmain.our_gds(tmp_path, mag, cell)


def test_every_logic_cell_has_a_nearest_kit_cell():
    for c in LOGIC:
        assert nearest.nearest(c.short).startswith("sky130_fd_sc_hd__")


def test_the_extraction_block_is_the_views_scripts(tmp_path):
    block = extract.pex_block()
    for cmd in ("extract do resistance", "extresist all", "ext2spice extresist on", "ext2spice -o"):
        assert cmd in block
    bad = tmp_path / "views.tcl"
    bad.write_text("\n".join(l for l in extract.views.SCRIPT.read_text().splitlines()
                             if not l.startswith("# 3.")))
    with pytest.raises(CompareError):
        extract.pex_block(bad)


def _session_copy(run, tmp_path, label):
    src = run["work"] / "spice" / label
    dst = tmp_path / "s"
    shutil.copytree(src, dst)
    return dst, (dst / "bench.log").read_text()


def _dut(run):
    cell = BY_SHORT["dcvs_and2_1"]
    nets = run["work"] / "magic" / "ours" / cell.name / "pex" / f"{cell.name}.spice"
    return dut.ours(cell, nets)


def test_an_intact_session_reads_back(run, tmp_path):
    d = _dut(run)
    folder, log = _session_copy(run, tmp_path, d.label)
    s = bench.collect(d, folder, log)
    assert figures.figures(s).arcs == run["figs"][d.label].arcs


@pytest.mark.parametrize("damage", ["number", "columns", "header", "file", "leak_value", "leak_line",
                                    "tran_line"])
def test_garbled_ngspice_output_fails(run, tmp_path, damage):
    d = _dut(run)
    folder, log = _session_copy(run, tmp_path, d.label)
    w = folder / bench.wave_file(0, 1)
    lines = w.read_text().splitlines()
    if damage == "number":
        f = lines[50].split()
        f[2] = "1.2.3e-9"
        lines[50] = " ".join(f)
        w.write_text("\n".join(lines))
    elif damage == "columns":
        lines[50] = " ".join(lines[50].split()[:-1])
        w.write_text("\n".join(lines))
    elif damage == "header":
        w.write_text("\n".join(lines[1:]))
    elif damage == "file":
        w.unlink()
    elif damage == "leak_value":
        log = log.replace("ip=", "ip=nan", 1)
    elif damage == "leak_line":
        log = "\n".join(l for i, l in enumerate(log.splitlines())
                        if not (l.startswith("ZCMP_LEAK") and "s=1" in l))
    elif damage == "tran_line":
        log = log.replace("ZCMP_TRAN e=1 p=0", "")
    with pytest.raises(CompareError):
        bench.collect(d, folder, log)


def test_an_unsettled_output_fails(run):
    """An output that has not reached its rail by the window's end is refused."""
    d = _dut(run)
    folder = run["work"] / "spice" / d.label
    s = bench.collect(d, folder, (folder / "bench.log").read_text())
    w = s.waves[(0, 1)]
    key = f"v({dut.net('X')})"
    w[key] = w[key] * 0.9
    with pytest.raises(CompareError, match="not settled|starts at"):
        figures.figures(s)


# --- any cell of the list -----------------------------------------------------------------------
def test_a_dcvs_xor2_runs_on_the_bench_and_fills_a_row(tmp_path):
    """The cells that come next (dcvs_xor2_1 first) take the same path: a DCVS XOR tree of the
    synthesiser's cases (source netlist), its nearest kit cell and the kit pair's wiring."""
    need("ngspice")
    from zucas.cells import Cell
    cell = Cell("dcvs_xor2_1", ("A", "A_N", "B", "B_N", "X", "X_N", "VPWR", "VGND", "VPB", "VNB"),
                inputs=("A", "A_N", "B", "B_N"), outputs=("X", "X_N"),
                functions={"X": "A ^ B", "X_N": "!(A ^ B)"}, pairs=(("A", "A_N"), ("B", "B_N")),
                full_name="case_xor2_shared")
    d = dut.ours(cell, ROOT / "tests" / "cases" / "synth" / "case_xor2_shared.spice")
    evs = bench.events(d)
    assert [e.held for e in evs] == [{"B": 0, "B_N": 1}, {"B": 1, "B_N": 0},
                                     {"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}]
    assert len(bench.states(d)) == 4
    f = figures.figures(bench.run(d, tmp_path / "xor2"))
    assert set(f.arcs) == {(p, o, s) for p in cell.inputs for o in cell.outputs
                           for s in ("positive_unate", "negative_unate")}
    assert all(a["sense"] == k[2] for k, a in f.arcs.items())
    assert len(f.energy) == 4
    s = figures.summary(f, VDD)
    assert all(v > 0 for v in s.timing.values()) and s.energy_pj > s.load_cv2_pj
    kc = kitlib.read_cell(nearest.nearest(cell.short))
    assert kc.name == "sky130_fd_sc_hd__xor2_1"
    assert cmpmain.pin_map(cell, kc) == {"A": "A", "A_N": "A", "B": "B", "B_N": "B"}


# --- the table -------------------------------------------------------------------------------
def test_the_table_names_commit_command_and_every_cell(run):
    text = run["out"].read_text()
    args = ["rev-parse", "--short", "HEAD"]
    head = guard.run(["git", "-C", str(ROOT)] + args, git_guard(args), capture_output=True,
                     text=True, check=True).stdout.strip()
    assert f"Made at commit {head}" in text
    assert "`pytest tests/test_compare.py`" in text
    for c in LOGIC:
        assert f"## {c.short} against {nearest.nearest(c.short)}" in text
        if c.pairs:
            assert f"{nearest.nearest(c.short)} + sky130_fd_sc_hd__inv_1" in text


def test_commit_says_uncommitted_changes_except_the_table(monkeypatch):
    def fake(status):
        def _git(args, root):
            return "abc1234\n" if args[0] == "rev-parse" else status
        return _git
    monkeypatch.setattr(provenance, "_git", fake(""))
    assert provenance.commit() == "abc1234"
    monkeypatch.setattr(provenance, "_git", fake(" M docs/kit_comparison.md\n"))
    assert provenance.commit(ignore=["docs/kit_comparison.md"]) == "abc1234"
    monkeypatch.setattr(provenance, "_git", fake(" M docs/kit_comparison.md\n M zucas/tech.py\n"))
    assert provenance.commit(ignore=["docs/kit_comparison.md"]) == "abc1234 + uncommitted changes"

"""The routed block works after extraction (issue 7, section 2; zucas/block/extsim.py): the
flow's step "extsim" simulates the merged GDS's Magic extraction with parasitic R and C in ngspice at
tt_025C_1v80 and ss_100C_1v60 against the block's Verilog model.

The block flow runs once (tests/conftest.py, shared with tests/test_block.py); its outputs are then damaged on
copies, and the judgement is tried on synthetic measurements and waveforms just inside and just
past each limit. The planted bugs (tests/cases/block/swap_carry_inputs.py, swap_mux_select.py) are placed and routed
from a patched copy of the generated Verilog and must fail the extracted simulation.
"""
import dataclasses
import importlib.util
import random
import re
import shutil
import subprocess
import time
import types
from pathlib import Path

import pytest

from tooling import need
from zucas.block import extsim, flow, gds, netlist, pnr, tools
from zucas.char import corners as char_corners
from zucas.signoff.views import SignoffError, canonical_pex

REPO = tools.REPO
CASES = REPO / "tests" / "cases" / "block"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def run(block_run):
    """The block flow's one run (tests/conftest.py, shared with tests/test_block.py)."""
    for tool in ("magic", "ngspice", "iverilog", "vvp", "openroad", "klayout"):
        need(tool)
    gate, out = block_run["gate"], block_run["out"]
    assert "extsim" in gate.steps, gate.text()
    return dict(block_run, step=gate.steps["extsim"], work=out / "extsim")


# --- the vectors -------------------------------------------------------------------------------
def _carries(a, b, cin):
    return [((a % (1 << i)) + (b % (1 << i)) + cin) >> i for i in range(1, netlist.BITS + 1)]


def test_vectors_cover_the_carry_chain_and_every_toggle():
    vecs = extsim.VECTORS
    assert len(vecs) >= 24 and len(set(vecs)) >= 24, "at least 24 different vectors"
    chain = [(0, 15, 0, 1, 0), (0, 15, 1, 1, 0), (0, 15, 0, 1, 0)]
    assert any(list(vecs[i:i + 3]) == chain for i in range(len(vecs) - 2)), "0000 + 1111 chain"
    # the middle vector sets every carry c1..c4, and the vectors either side clear each
    assert _carries(0, 15, 0) == [0, 0, 0, 0] and _carries(0, 15, 1) == [1, 1, 1, 1]
    block = netlist.block()
    vl = extsim.vector_list(block)
    outs = [block.reference(v) for v in vl]
    # the longest carry chain into z through y[3]: cin alone changes, sel = 1, en = 0, bit 3
    # generates (cout stays 1), and z follows c3 through s[3] and y[3]
    hits = [k for k in range(1, len(vl))
            if {x for x in vl[k] if vl[k][x] != vl[k - 1][x]} == {"cin"}
            and vl[k]["sel"] == 1 and vl[k]["en"] == 0 and outs[k - 1]["cout"] == outs[k]["cout"] == 1
            and outs[k]["z"] != outs[k - 1]["z"]
            and _carries(*vecs[k][:3])[:3] != _carries(*vecs[k - 1][:3])[:3]
            and all(_carries(*vecs[k][:3])[j] != _carries(*vecs[k - 1][:3])[j] for j in range(3))]
    assert hits, "no vector takes cin through c1, c2, c3, s[3] and y[3] into z"
    # and the chain into z through cout (sel = 0, y[3] = a[3] = 1)
    assert any({x for x in vl[k] if vl[k][x] != vl[k - 1][x]} == {"cin"} and vl[k]["sel"] == 0
               and vl[k]["en"] == 0 and outs[k]["cout"] != outs[k - 1]["cout"]
               and outs[k]["z"] != outs[k - 1]["z"] for k in range(1, len(vl)))
    assert {v["sel"] for v in vl} == {0, 1} and {v["en"] for v in vl} == {0, 1}
    for y in block.outputs:
        seq = [o[y] for o in outs]
        pairs = set(zip(seq, seq[1:]))
        assert (0, 1) in pairs and (1, 0) in pairs, (y, seq)


# --- the gate on the real run ------------------------------------------------------------------
def test_extsim_passes_at_tt(run):
    s = run["step"]["summary"]
    tt = s["corners"][TT]
    assert tt["state"] == "pass", run["step"]["problems"]
    assert not [p for p in run["step"]["problems"] if p.startswith(TT)]
    assert tt["function_failures"] == 0 and tt["timing_misses"] == 0 and tt["errors"] == 0
    assert isinstance(tt["worst_slack"], float) and tt["worst_slack"] >= 0.0
    # the worst slack is that of the latest settling of any output in any vector
    assert len(tt["settle"]) > 0
    assert tt["worst_slack"] == pytest.approx(extsim.SAMPLE_NS - max(tt["settle"].values()),
                                              abs=1e-6)


def test_extsim_step_passes_and_prints_the_ss_figure(run):
    step = run["step"]
    assert step["ok"], step["problems"]
    ss = step["summary"]["corners"][SS]
    assert ss["state"] in ("pass", "figure not yet met")
    assert ss["function_failures"] == 0 and ss["errors"] == 0
    head = step["summary"]["headline"]
    assert f"{SS}: {ss['state']}, worst slack " in head
    # the step runs after LVS; the flow records the ss figure as its own step, which never
    # fails the flow
    names = list(run["gate"].steps)
    assert names.index("extsim") > names.index("lvs")
    fig = run["gate"].steps[f"extsim_{SS}"]
    assert fig["figure"] is True
    assert fig["summary"]["slack"] == ss["worst_slack"]
    assert fig["ok"] == (ss["state"] == "pass")
    print(head)
    print(fig["summary"]["headline"])


def test_extraction_has_ground_and_coupling_caps_and_resistors(run):
    spice = Path(run["step"]["summary"]["netlist"])
    text = spice.read_text()
    caps = [ln.split() for ln in text.splitlines() if ln.startswith("C")]
    ground = {"VGND", "VNB", "0"}
    assert any(c[1] in ground or c[2] in ground for c in caps)
    coupling = [c for c in caps if c[1] not in ground | {"VPWR", "VPB"}
                and c[2] not in ground | {"VPWR", "VPB"}]
    assert len(coupling) > 100, len(coupling)
    assert len(re.findall(r"^R\d", text, re.M)) > 100, "resistance is extracted"
    assert canonical_pex(text) == text
    # the top cell's ports are the block's
    facts = extsim.netlist_facts(text, run["setup"].top)
    b = run["setup"].block
    assert sorted(facts["ports"]) == sorted(list(b.inputs) + list(b.outputs) + ["VPWR", "VGND"])


def _sessions(run, corner=None):
    return [x for x in run["step"]["summary"]["sessions"] if corner in (None, x["corner"])]


def test_each_session_is_its_own_one_thread_run_of_one_corner(run):
    n = run["step"]["summary"]["vectors"]
    for c in extsim.CORNERS:
        ss = _sessions(run, c)
        assert len(ss) == len(extsim.shares(n)) > 1, "the vectors are shared out"
        held = [k for x in ss for k in range(x["first"], x["last"] + 1)]
        assert sorted(held) == list(range(n)), "every vector once at each corner"
        corner = char_corners.corner(c)
        for x in ss:
            d = run["work"] / x["folder"]
            assert (d / ".spiceinit").read_text() == "set num_threads=1\n"
            deck = (d / "deck.sp").read_text()
            assert re.search(rf'^\.lib "\S+/sky130A/libs\.tech/combined/sky130\.lib\.spice" '
                             rf'{corner.section}$', deck, re.M)
            assert f".temp {corner.temp_c:g}\n" in deck
            assert f"VPWR n_vpwr 0 {corner.vdd:g}\n" in deck
            assert len(re.findall(r"^\.lib ", deck, re.M)) == 1, "a session never mixes corners"
            assert f"ZUCAS_EXTSIM_DONE {c} {x['first']} {x['last'] - x['first'] + 1}" in deck


def test_report_lists_each_session(run):
    s = run["step"]["summary"]
    text = Path(s["report"]).read_text()
    assert len(s["sessions"]) == len(extsim.CORNERS) * len(extsim.shares(s["vectors"]))
    for x in s["sessions"]:
        # corner, vectors, each phase's transient length, TMAX, time points, wall and CPU time
        row = re.compile(rf"^  {x['corner']} +{x['first']} *- *{x['last']} +"
                         rf"{x['tran_ns']['function']:g} +{x['tran_ns']['timing']:g} +"
                         rf"{x['tmax_ns']['function']:g}/{x['tmax_ns']['timing']:g} +"
                         rf"{x['points']['function']}/{x['points']['timing']} +"
                         rf"{x['seconds']:.1f} +{x['cpu_s']:.1f} +{x['guard_s']}$", re.M)
        assert row.search(text), x
        assert x["tran_ns"]["timing"] == (x["last"] - x["first"] + 1) * 5.0 + 0.5
        assert x["cpu_s"] > 0 and x["seconds"] < x["guard_s"]
    print("\n".join(extsim.sessions_text(s)))


def _ramps(pwl_text):
    f = pwl_text.split()
    pts = [(float(t.rstrip("n")), float(v)) for t, v in zip(f[::2], f[1::2])]
    return [(a, b) for a, b in zip(pts, pts[1:]) if a[1] != b[1]], pts


def test_inputs_follow_section_8_1(run):
    """Every input change: a 0.1 ns 20-80 % ramp whose 50 % point lies 0.5 ns after a clock
    edge of the 5.0 ns period; 0.05 pF on every output; both phases in the one session."""
    b = run["setup"].block
    vecs = extsim.vector_list(b)
    n = len(vecs)
    vdd = 1.8
    for ph in extsim.PHASES:
        slots = extsim.schedule(n, ph)
        length = slots[0][2]
        assert length == (5.0 if ph == "timing" else extsim.FUNCTION_HOLD_NS)
        for x in b.inputs:
            values = [v[x] for v in vecs]
            ramps, pts = _ramps(extsim.pwl(values, slots, extsim.initial_vector(n, ph), vdd))
            assert pts[0] == (0.0, values[extsim.initial_vector(n, ph)] * vdd)
            changes = [k for k in range(n) if values[k] != values[k - 1 if k else
                                                               extsim.initial_vector(n, ph)]]
            assert len(ramps) == len(changes) > 0, x
            for ((t0, v0), (t1, v1)), k in zip(ramps, changes):
                assert (t1 - t0) * 0.6 == pytest.approx(0.1, abs=1e-6)        # 20-80 %
                assert (t0 + t1) / 2 == pytest.approx(k * length + 0.5, abs=1e-6)
                assert {v0, v1} == {0.0, vdd}
    assert extsim.SAMPLE_NS == 4.0 and extsim.LOAD_PF == 0.05
    deck = (run["work"] / _sessions(run, TT)[1]["folder"] / "deck.sp").read_text()
    for y in b.outputs:
        assert re.search(rf"^CL{re.escape(extsim.node(y))} {re.escape(extsim.node(y))} 0 0\.05p$",
                         deck, re.M), y
    assert len(re.findall(r"^tran ", deck, re.M)) == 2
    assert len(re.findall(r"^alter @V\S+\[pwl\] = \[", deck, re.M)) == len(b.inputs)


# --- the shares: each vector entered as in one session ----------------------------------------
def _changes(vecs, x, session, phase, vdd=1.8):
    """(value at t = 0, [(vector, 50 % point after its clock edge, ramp length, from, to)]) of
    input x's PWL in one session."""
    n = len(vecs)
    length = extsim.slot_length(phase)
    slots = extsim.schedule(n, phase, session.first, session.count)
    init = extsim.initial_vector(n, phase, session.first)
    ramps, pts = _ramps(extsim.pwl([v[x] for v in vecs], slots, init, vdd))
    out = []
    for (t0, v0), (t1, v1) in ramps:
        j = int(((t0 + t1) / 2) // length)
        out.append((session.first + j, round((t0 + t1) / 2 - j * length, 6), round(t1 - t0, 6),
                    v0, v1))
    return pts[0][1], out


def _plan_differences(vecs, sessions, phase):
    """Where a corner's shares differ from the single-session plan: the vector each vector is
    entered from, the input changes (time in its slot, ramp, levels), each slot's window."""
    n = len(vecs)
    one = extsim.whole(TT, n)
    diffs = []
    if extsim.entered_from(sessions, phase) != extsim.entered_from([one], phase):
        diffs.append("entered from")
    single_slots = {k: (t, ln) for k, t, ln in extsim.schedule(n, phase)}
    for s in sessions:
        for j, (k, t, ln) in enumerate(extsim.schedule(n, phase, s.first, s.count)):
            if (t + s.first * ln, ln) != single_slots[k] or t != j * ln + extsim.INPUT_DELAY_NS:
                diffs.append(f"slot {k}")
    for x in vecs[0]:
        _, want = _changes(vecs, x, one, phase)
        got = []
        for s in sessions:
            v0, ch = _changes(vecs, x, s, phase)
            prev = vecs[extsim.entered_from([s], phase)[s.first]][x]
            if v0 != prev * 1.8:
                diffs.append(f"{x} starts at {v0} in {s.name}")
            got += ch
        if got != want:
            diffs.append(f"{x} changes")
    return diffs


def test_shares_enter_every_vector_as_the_single_session():
    """Each share of a corner's vectors starts from the operating point of the vector before
    it: every vector is entered from the same vector, by the same input ramps at the same time
    in its slot, as in one session over the whole list; the windows are the same."""
    vecs = extsim.vector_list(netlist.block())
    for n in (1, 2, 5, 6, 17, len(vecs)):
        for per in (1, 2, 4, 5, 6, n):
            sessions = extsim.plan((TT,), n, per)
            assert len(sessions) == -(-n // per)
            sizes = [s.count for s in sessions]
            assert max(sizes) <= per and max(sizes) - min(sizes) <= 1, (n, per, sizes)
            assert [s.first for s in sessions] == [sum(sizes[:i]) for i in range(len(sizes))]
            for ph in extsim.PHASES:
                assert _plan_differences(vecs[:n], sessions, ph) == [], (n, per, ph)
    # the project's plan: every corner's vectors shared out, a session never mixes corners
    n = len(vecs)
    plan = extsim.plan(extsim.CORNERS, n)
    assert len(plan) == len(extsim.CORNERS) * len(extsim.shares(n)) > len(extsim.CORNERS)
    for c in extsim.CORNERS:
        mine = [s for s in plan if s.corner == c]
        assert sum(s.count for s in mine) == n
    with pytest.raises(extsim.ExtsimError):
        extsim.shares(0)
    with pytest.raises(extsim.ExtsimError):
        extsim.entered_from(extsim.plan((TT,), n, 5) + [extsim.Session(TT, 3, 2, n)], "timing")


def test_a_share_from_its_own_operating_point_is_caught(monkeypatch):
    """Must-fail case of the comparison: shares that start from their first vector's own
    operating point (no change into it) differ from the single session."""
    vecs = extsim.vector_list(netlist.block())
    real = extsim.initial_vector

    def own(n, phase, first=0):
        return first if first else real(n, phase, first)
    monkeypatch.setattr(extsim, "initial_vector", own)
    for ph in extsim.PHASES:
        assert "entered from" in _plan_differences(vecs, extsim.plan((TT,), len(vecs), 5), ph)


def test_work_units_and_guards_grow_with_the_count():
    n = 18
    s5, s4 = extsim.Session(TT, 0, 5, n), extsim.Session(TT, 5, 4, n)
    steps5 = sum((5 * extsim.slot_length(ph) + extsim.INPUT_DELAY_NS) / extsim.TMAX_NS[ph]
                 + extsim.EDGE_STEPS * 5 for ph in extsim.PHASES)
    assert extsim.work_units(s5, 1000) == pytest.approx(steps5, abs=0.1)
    assert extsim.work_units(s5, 2000) == pytest.approx(2 * steps5, abs=0.2)
    assert extsim.work_units(s4, 1000) < extsim.work_units(s5, 1000)
    finer = {ph: t / 2 for ph, t in extsim.TMAX_NS.items()}
    assert extsim.work_units(s5, 1000, finer) > extsim.work_units(s5, 1000)
    g = extsim.session_guard(s5, 10000)
    assert g.limit_s == pytest.approx(8 * (extsim.NGSPICE_BASE_S
                                           + g.units * extsim.NGSPICE_UNIT_S))
    assert s5.name in g.what and "could not run" in g.message()


def test_flattened_element_count():
    text = """* a nested netlist
.subckt leaf A B
R1 A m 1
C1 m B 1f
X1 A m B B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt mid A B
Xa A B leaf
Xb B A leaf
C2 A B 1f
.ends
.subckt top A B C
Xm A B mid
Xl B C leaf
R9 A C 1
.ends
"""
    f = extsim.netlist_facts(text, "top")
    assert f["ports"] == ["A", "B", "C"]
    assert f["elements"] == (2 * 3 + 1) + 3 + 1
    assert (f["caps"], f["resistors"], f["devices"]) == (2, 2, 1)
    with pytest.raises(extsim.ExtsimError):
        extsim.netlist_facts(text.replace("Xl B C leaf", "Xl B C nocell"), "top")


def test_canonical_parasitic_order_is_stable(run):
    text = Path(run["step"]["summary"]["netlist"]).read_text()
    lines = text.split("\n")
    # shuffle the R and C lines inside each subckt and swap some nodes: same canonical text
    rng = random.Random(7)
    out, block = [], []
    for ln in lines + [""]:
        if ln[:1] in ("C", "R"):
            f = ln.split()
            block.append(f"{ln[0]}{rng.randrange(10**6)} {f[2]} {f[1]} {f[3]}"
                         if rng.random() < 0.5 else ln)
            continue
        rng.shuffle(block)
        out += block
        block = []
        out.append(ln)
    shuffled = "\n".join(out[:-1])
    assert shuffled != text
    assert canonical_pex(shuffled) == text


# --- synthetic measurements: the limits on each side -------------------------------------------
def _block():
    b = netlist.block()
    vecs = extsim.vector_list(b)
    return b, vecs, [b.reference(v) for v in vecs]


def _meas(expect, outputs, vdd, settle=2.0):
    """A passing measurement set: every output on its expected rail at its read time, and
    settling at `settle` ns wherever its expected value changes (timing phase)."""
    n = len(expect)
    out = []
    for ph in extsim.PHASES:
        for k in range(n):
            prev = expect[extsim.initial_vector(n, ph) if k == 0 else k - 1]
            for y in outputs:
                moved = prev[y] != expect[k][y] and ph == "timing"
                out.append({"phase": ph, "vector": k, "output": y,
                            "v_read": expect[k][y] * vdd, "settle": settle if moved else None})
    return out


def _set(meas, phase, k, y, **kw):
    out = [dict(m) for m in meas]
    hit = [m for m in out if (m["phase"], m["vector"], m["output"]) == (phase, k, y)]
    assert len(hit) == 1
    hit[0].update(kw)
    return out


def _first_change(expect, y):
    return next(k for k in range(1, len(expect)) if expect[k][y] != expect[k - 1][y])


VDD = 1.6


def test_judge_clean_set_passes():
    b, vecs, expect = _block()
    res = extsim.judge(_meas(expect, b.outputs, VDD), expect, b.outputs, len(vecs), VDD)
    assert (res["errors"], res["function"], res["timing"]) == ([], [], [])
    assert res["worst_slack"] == pytest.approx(2.0)


@pytest.mark.parametrize("corner", [TT, SS])
def test_settling_just_past_the_sample_fails_just_before_passes(corner):
    """An output on its rail at the sample that crosses 50 % 1 ps after it fails; 1 ps before
    it passes with a slack of 1 ps. At tt the miss fails the gate; at ss it is a figure."""
    b, vecs, expect = _block()
    base = _meas(expect, b.outputs, VDD)
    k = _first_change(expect, "cout")
    for settle, bad in ((extsim.SAMPLE_NS + 0.001, True), (extsim.SAMPLE_NS - 0.001, False),
                        (extsim.SAMPLE_NS, False)):
        m = _set(base, "timing", k, "cout", settle=settle)
        res = extsim.judge(m, expect, b.outputs, len(vecs), VDD)
        assert bool(res["timing"]) == bad, (settle, res["timing"])
        assert res["worst_slack"] == pytest.approx(extsim.SAMPLE_NS - settle, abs=1e-9)
        assert res["worst"] == (k, "cout")
        problems, unmet = extsim.corner_problems(corner, res, extsim.FAIL_ON_TIMING[corner])
        if not bad:
            assert problems == [] and unmet == []
        elif corner == TT:
            assert problems and unmet == []
        else:
            assert problems == [] and unmet


@pytest.mark.parametrize("phase", extsim.PHASES)
@pytest.mark.parametrize("level", [0, 1])
def test_rail_limit_on_each_side(phase, level):
    """Within 10 % of VDD of the expected rail passes; 1 mV further fails (function phase: a
    functional failure; timing phase: a timing miss)."""
    b, vecs, expect = _block()
    k = next(i for i in range(len(expect)) if expect[i]["s[0]"] == level)
    lim = extsim.RAIL_TOL * VDD
    for v, bad in ((lim - 0.001, False), (lim + 0.001, True)):
        volts = VDD - v if level else v
        m = _set(_meas(expect, b.outputs, VDD), phase, k, "s[0]", v_read=volts)
        res = extsim.judge(m, expect, b.outputs, len(vecs), VDD)
        assert bool(res[phase]) == bad, (phase, level, v, res)
        other = "timing" if phase == "function" else "function"
        assert res[other] == [] and res["errors"] == []


def test_worst_slack_is_the_least_in_either_order():
    b, vecs, expect = _block()
    ks = _first_change(expect, "cout"), _first_change(expect, "p")
    base = _meas(expect, b.outputs, VDD, settle=0.5)
    for s1, s2 in ((1.0, 3.0), (3.0, 1.0)):
        m = _set(_set(base, "timing", ks[0], "cout", settle=s1), "timing", ks[1], "p", settle=s2)
        for order in (m, m[::-1]):
            res = extsim.judge(order, expect, b.outputs, len(vecs), VDD)
            assert res["worst_slack"] == pytest.approx(1.0), (s1, s2)
            assert res["worst"] == ((ks[0], "cout") if s1 == 3.0 else (ks[1], "p"))
            assert res["timing"] == []


def test_missing_or_garbled_measurement_fails():
    b, vecs, expect = _block()
    base = _meas(expect, b.outputs, VDD)
    cases = {
        "missing": base[:5] + base[6:],
        "missing timing": [m for m in base if not (m["phase"] == "timing" and m["vector"] == 3)],
        "no value": _set(base, "timing", 2, "s[1]", v_read=None),
        "nan": _set(base, "function", 2, "s[1]", v_read=float("nan")),
        "nan settle": _set(base, "timing", 2, "cout", settle=float("nan")),
        "no key": [{k: v for k, v in m.items() if k != "settle"} if i == 7 else m
                   for i, m in enumerate(base)],
        "repeated": base + [base[0]],
    }
    for label, m in cases.items():
        res = extsim.judge(m, expect, b.outputs, len(vecs), VDD)
        assert res["errors"], label
        problems, _ = extsim.corner_problems(SS, res, False)
        assert problems, label
    # no expected value (the Verilog model gave x) is an error too
    bad = [dict(e) for e in expect]
    bad[4]["p"] = None
    assert extsim.judge(base, bad, b.outputs, len(vecs), VDD)["errors"]


def test_policy_function_or_errors_make_ss_timing_fail():
    res = {"function": [], "timing": ["vector 1: cout late"], "errors": [], "worst_slack": -0.1,
           "worst": (1, "cout"), "unsettled": False, "settle": {}}
    assert extsim.corner_problems(SS, res, False) == ([], [f"{SS}: timing: vector 1: cout late"])
    assert extsim.corner_problems(TT, res, True)[0]
    for key in ("function", "errors"):
        r = dict(res, **{key: ["x"]})
        problems, unmet = extsim.corner_problems(SS, r, False)
        assert unmet == [] and f"{SS}: timing: vector 1: cout late" in problems
    name, problems, s = extsim.figure({"corners": {SS: {"state": "figure not yet met",
                                                        "worst_slack": -0.1, "worst": [1, "cout"],
                                                        "unsettled": False}},
                                       "unmet": [f"{SS}: timing: vector 1: cout late"]})
    assert name == f"extsim_{SS}" and problems and s["slack"] == -0.1
    assert "-0.1000 ns (cout, vector 1)" in s["headline"]
    assert extsim.figure({})[1], "a figure that was not measured is not met"


# --- synthetic waveforms -------------------------------------------------------------------------
def _waves(expect, outputs, vdd, settle=2.0, edge=0.0002, override=None, session=None):
    """wrdata texts of both phases of a session (default: one over every vector): each output
    steps (over `edge` ns) to its expected value with its 50 % crossing `settle` ns after each
    change (override: {(phase, k, y): settle})."""
    override = override or {}
    n = len(expect)
    session = session or extsim.whole(TT, n)
    texts = {}
    for ph in extsim.PHASES:
        slots = extsim.schedule(n, ph, session.first, session.count)
        end = slots[-1][1] + slots[-1][2]
        pts = {}
        for y in outputs:
            prev = expect[extsim.initial_vector(n, ph, session.first)][y]
            p = [(0.0, prev * vdd)]
            for k, t, _ in slots:
                if expect[k][y] != prev:
                    tc = t + override.get((ph, k, y), settle)
                    p += [(tc - edge / 2, prev * vdd), (tc + edge / 2, expect[k][y] * vdd)]
                    prev = expect[k][y]
            p.append((end, prev * vdd))
            pts[y] = p
        grid = sorted({t for p in pts.values() for t, _ in p})

        def at(p, t):
            for (t0, v0), (t1, v1) in zip(p, p[1:]):
                if t0 <= t <= t1:
                    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
            raise AssertionError(t)
        lines = ["time " + " ".join(f"v({extsim.node(y)})" for y in outputs)]
        for t in grid:
            lines.append(f"{t * 1e-9:.12e} " + " ".join(f"{at(pts[y], t):.8e}" for y in outputs))
        texts[ph] = "\n".join(lines) + "\n"
    return texts


def test_synthetic_waveforms_just_past_the_sample():
    b, vecs, expect = _block()
    res = extsim.judge_waves(_waves(expect, b.outputs, VDD), b, vecs, expect, VDD)
    assert (res["errors"], res["function"], res["timing"]) == ([], [], [])
    assert res["worst_slack"] == pytest.approx(2.0, abs=1e-6)
    for rising in (True, False):        # a rising and a falling output
        k = next(i for i in range(1, len(expect)) if expect[i]["s[3]"] != expect[i - 1]["s[3]"]
                 and expect[i]["s[3]"] == int(rising))
        for settle, bad in ((extsim.SAMPLE_NS + 0.001, True), (extsim.SAMPLE_NS - 0.001, False)):
            w = _waves(expect, b.outputs, VDD, override={("timing", k, "s[3]"): settle})
            res = extsim.judge_waves(w, b, vecs, expect, VDD)
            assert res["errors"] == [] and res["function"] == []
            assert bool(res["timing"]) == bad, (settle, res["timing"])
            assert res["worst_slack"] == pytest.approx(extsim.SAMPLE_NS - settle, abs=1e-6)
            assert res["worst"] == (k, "s[3]")
            assert res["unsettled"] is False
        # settling past the whole period: on the wrong side of 50 % for all of it
        w = _waves(expect, b.outputs, VDD, override={("timing", k, "s[3]"): 5.3})
        res = extsim.judge_waves(w, b, vecs, expect, VDD)
        assert res["unsettled"] is True and res["timing"] and res["errors"] == []
        assert extsim.slack_text(res).startswith("below -1 ns")
    # a glitch: on its rail at the sample, but crossing 50 % twice just after it
    k = _first_change(expect, "s[3]")
    w = _waves(expect, b.outputs, VDD)
    slots = extsim.schedule(len(vecs), "timing")
    lines = w["timing"].splitlines()
    t_s = slots[k][1] + extsim.SAMPLE_NS
    col = 1 + list(b.outputs).index("s[3]")
    ins = []
    for dt, v in ((0.001, expect[k]["s[3]"]), (0.002, 1 - expect[k]["s[3]"]),
                  (0.003, expect[k]["s[3]"])):
        row = [(t_s + dt) * 1e-9] + [expect[k][y] * VDD for y in b.outputs]
        row[col] = v * VDD
        ins.append(" ".join(f"{x:.12e}" for x in row))
    times = [float(ln.split()[0]) * 1e9 for ln in lines[1:]]
    i = 1 + sum(1 for t in times if t < t_s + 0.001)
    glitch = "\n".join(lines[:i] + ins + lines[i:]) + "\n"
    res = extsim.judge_waves(dict(w, timing=glitch), b, vecs, expect, VDD)
    assert res["errors"] == [] and res["timing"], res


def _shared(expect, outputs, vdd, per=5, **kw):
    """simulate_session()-like results of synthetic waveforms for the shares of a corner."""
    out = []
    for s in extsim.plan((TT,), len(expect), per):
        meas, unread, errors = extsim.measure_session(
            _waves(expect, outputs, vdd, session=s, **kw), netlist.block(), s, vdd)
        out.append({"session": s, "meas": meas, "unread": unread, "errors": errors})
    return out


@pytest.mark.parametrize("per", [1, 4, 5, 18])
def test_shares_merged_are_judged_as_one_session(per):
    """The same waveforms cut into shares give the single session's verdict, worst slack and
    rows; a late crossing in any share is a miss, 1 ps inside passes."""
    b, vecs, expect = _block()
    one = extsim.judge_waves(_waves(expect, b.outputs, VDD), b, vecs, expect, VDD)
    res = extsim.judge_corner(_shared(expect, b.outputs, VDD, per), b, vecs, expect, VDD)
    assert (res["errors"], res["function"], res["timing"]) == ([], [], [])
    rows = {r[:4]: r[4:] for r in res["rows"]}
    assert len(rows) == len(res["rows"]) == len(one["rows"])
    for r in one["rows"]:
        v, settle, state = rows[r[:4]]
        assert v == pytest.approx(r[4], abs=1e-9) and state == r[6], r
        assert settle == pytest.approx(r[5], abs=1e-6), r
    assert res["worst_slack"] == pytest.approx(one["worst_slack"], abs=1e-6)
    assert res["worst"] == one["worst"] and res["settle"].keys() == one["settle"].keys()
    # a change entered at the start of a later share
    k = next(s.first for s in extsim.plan((TT,), len(vecs), per) if s.first > 0
             and expect[s.first]["cout"] != expect[s.first - 1]["cout"]) if per < 18 else \
        _first_change(expect, "cout")
    for settle, bad in ((extsim.SAMPLE_NS + 0.001, True), (extsim.SAMPLE_NS - 0.001, False)):
        over = {("timing", k, "cout"): settle}
        r = extsim.judge_corner(_shared(expect, b.outputs, VDD, per, override=over), b, vecs,
                                expect, VDD)
        assert bool(r["timing"]) == bad and r["errors"] == []
        assert r["worst"] == (k, "cout")
        assert r["worst_slack"] == pytest.approx(extsim.SAMPLE_NS - settle, abs=1e-6)


def test_a_share_missing_twice_or_unread_fails():
    b, vecs, expect = _block()
    parts = _shared(expect, b.outputs, VDD)
    for label, rs in (("missing", parts[:1] + parts[2:]), ("twice", parts + parts[1:2])):
        res = extsim.judge_corner(rs, b, vecs, expect, VDD)
        assert res["errors"], label
        assert extsim.corner_problems(SS, res, False)[0], label
    # one share's timing waveforms cut short: its error, its vectors not judged as missing
    s = parts[2]["session"]
    w = _waves(expect, b.outputs, VDD, session=s)
    w["timing"] = "\n".join(w["timing"].splitlines()[:-3])
    meas, unread, errors = extsim.measure_session(w, b, s, VDD)
    assert errors and unread == {("timing", k) for k in range(s.first, s.last + 1)}
    bad = parts[:2] + [dict(parts[2], meas=meas, unread=unread, errors=errors)] + parts[3:]
    res = extsim.judge_corner(bad, b, vecs, expect, VDD)
    assert res["errors"] == errors
    assert extsim.corner_problems(TT, res, True)[0]
    # the waveforms of another share in its place do not span its slots' windows
    w = _waves(expect, b.outputs, VDD, session=parts[3]["session"])
    assert extsim.measure_session(w, b, parts[0]["session"], VDD)[2]


def test_synthetic_function_miss_is_not_a_timing_figure():
    """Wrong value in the function phase (and the timing phase): a functional failure, which
    fails the gate at ss too."""
    b, vecs, expect = _block()
    wrong = [dict(e) for e in expect]
    k = _first_change(expect, "s[2]")
    wrong[k]["s[2]"] = 1 - wrong[k]["s[2]"]
    res = extsim.judge_waves(_waves(wrong, b.outputs, VDD), b, vecs, expect, VDD)
    assert res["function"] and res["errors"] == []
    problems, unmet = extsim.corner_problems(SS, res, False)
    assert problems and unmet == []


def test_garbled_waveforms_fail():
    b, vecs, expect = _block()
    good = _waves(expect, b.outputs, VDD)
    t = good["timing"]
    lines = t.splitlines()
    damaged = {
        "empty": "",
        "garbled number": "\n".join(lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:]),
        "short line": "\n".join(lines[:9] + [lines[9].rsplit(" ", 1)[0]] + lines[10:]),
        "truncated": "\n".join(lines[:len(lines) // 2]),
        "header": t.replace("v(n_cout)", "v(n_nokit)", 1),
        "time back": "\n".join(lines[:9] + [lines[11]] + lines[10:]),
        # every sample still readable, but the last period's end (where a late crossing
        # would be) is missing
        "cut after the last sample": "\n".join(
            ln for i, ln in enumerate(lines)
            if i == 0 or float(ln.split()[0]) * 1e9 <= extsim.schedule(len(vecs), "timing")[-1][1]
            + extsim.SAMPLE_NS + 0.01),
    }
    for label, bad in damaged.items():
        assert bad != t, label
        res = extsim.judge_waves(dict(good, timing=bad), b, vecs, expect, VDD)
        assert res["errors"], label
        assert extsim.corner_problems(SS, res, False)[0], label
    res = extsim.judge_waves({"timing": t}, b, vecs, expect, VDD)
    assert any("function" in e for e in res["errors"])


# --- the real run's outputs, damaged -------------------------------------------------------------
@pytest.mark.parametrize("corner", extsim.CORNERS)
def test_real_waveforms_rejudged_and_damaged(run, corner):
    b, vecs = run["setup"].block, extsim.vector_list(run["setup"].block)
    expect = [b.reference(v) for v in vecs]
    vdd = char_corners.corner(corner).vdd
    n = len(vecs)
    sessions = [s for s in extsim.plan(extsim.CORNERS, n) if s.corner == corner]
    assert [x["folder"] for x in _sessions(run, corner)] == [s.folder for s in sessions]
    texts = {s: {ph: (run["work"] / s.folder / extsim.wave_file(ph)).read_text()
                 for ph in extsim.PHASES} for s in sessions}

    def rejudge(texts):
        rs = []
        for s in sessions:
            meas, unread, errors = extsim.measure_session(texts[s], b, s, vdd)
            rs.append({"session": s, "meas": meas, "unread": unread, "errors": errors})
        return extsim.judge_corner(rs, b, vecs, expect, vdd)
    res = rejudge(texts)
    assert res["errors"] == []
    assert res["worst_slack"] == run["step"]["summary"]["corners"][corner]["worst_slack"]
    for s in (sessions[0], sessions[-1]):
        for ph in extsim.PHASES:
            lines = texts[s][ph].splitlines()
            i = len(lines) // 3
            last = extsim.schedule(n, ph, s.first, s.count)[-1]
            read = last[1] + (extsim.SAMPLE_NS if ph == "timing"
                              else last[2] - extsim.FUNCTION_READ_NS)
            for bad in (lines[:i] + [lines[i] + " 1.0"] + lines[i + 1:],       # an extra column
                        lines[:i] + ["Error: timestep too small"] + lines[i + 1:],
                        lines[:-len(lines) // 10],                               # cut short
                        # cut just after the last read: every value reads, the end is missing
                        [ln for j, ln in enumerate(lines)
                         if j == 0 or float(ln.split()[0]) * 1e9 <= read + 0.05]):
                r = rejudge({**texts, s: dict(texts[s], **{ph: "\n".join(bad)})})
                assert r["errors"], (s.name, ph)
            r = rejudge({**texts, s: {k: v for k, v in texts[s].items() if k != ph}})
            assert r["errors"], (s.name, ph)
    for s, x in zip(sessions, _sessions(run, corner)):
        log = (run["work"] / s.folder / "deck.sp.log").read_text()
        assert extsim.log_problems(log, s.tag, 0) == []
        figs, problems = extsim.log_figures(log)
        assert problems == [] and figs["cpu_s"] == x["cpu_s"] and figs["points"] == x["points"]
    for bad, rc in ((log.replace(f"ZUCAS_EXTSIM_DONE {s.tag}", ""), 0),
                    (log.replace(f"ZUCAS_EXTSIM_DONE {s.tag}",
                                 f"ZUCAS_EXTSIM_DONE {sessions[0].tag}"), 0),
                    (log.replace("ZUCAS_EXTSIM_PHASE timing", ""), 0),
                    (log + "\nError: no such vector v(n_cout)\n", 0),
                    (log + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0),
                    (log, 1), ("", 0)):
        assert extsim.log_problems(bad, s.tag, rc)
    for bad in (re.sub(r"(?m)^Transient timepoints.*$", "", log, count=1),
                re.sub(r"(?m)^Total analysis time.*$", "", log), ""):
        assert extsim.log_figures(bad)[1]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(extsim.ExtsimError):
        extsim.extract(tmp_path / "none.gds", "zucas_block", tmp_path)
    setup = types.SimpleNamespace(block=netlist.block(), verilog=tmp_path / "none.v")
    g = flow.Gate()
    flow._step(g, "extsim", lambda: extsim.step(setup, tmp_path / "none.gds", tmp_path))
    assert not g.steps["extsim"]["ok"] and not g.ok


def test_garbled_netlist_fails(run, tmp_path, monkeypatch):
    text = Path(run["step"]["summary"]["netlist"]).read_text()
    top = run["setup"].top
    # deliberate test damage on copies: an unreadable capacitor line, the capacitors gone, the
    # resistors gone, a port label lost
    assert re.search(r"^C1 ", text, re.M)
    with pytest.raises(SignoffError):
        canonical_pex(re.sub(r"^C1 .*$", "C1 x", text, count=1, flags=re.M))
    no_caps = "\n".join(ln for ln in text.split("\n") if not ln.startswith("C"))
    no_res = "\n".join(ln for ln in text.split("\n") if not ln.startswith("R"))
    lines = text.split("\n")
    i = next(j for j, ln in enumerate(lines) if ln.startswith(f".subckt {top} "))
    j = i + 1
    while lines[j].startswith("+"):
        j += 1
    head = [" ".join(w for w in ln.split(" ") if w != "cout") for ln in lines[i:j]]
    lost = "\n".join(lines[:i] + head + lines[j:])
    assert lost != text
    for label, bad in (("no caps", no_caps), ("no resistors", no_res), ("lost port", lost)):
        p = tmp_path / f"{label.replace(' ', '_')}.spice"
        p.write_text(bad)
        monkeypatch.setattr(extsim, "extract", lambda gds, t, w, p=p: p)
        problems, s = extsim.run(tmp_path / "x.gds", run["setup"].block, run["setup"].verilog,
                                 tmp_path / label.replace(" ", "_"))
        assert problems, label
        assert "corners" not in s, "nothing simulated"


def test_verilog_model_checked_against_the_intended_function(run, tmp_path):
    b = run["setup"].block
    vecs = extsim.vector_list(b)
    expect, problems = extsim.expectation(b, run["setup"].verilog, extsim.DEFAULT_MODELS, vecs,
                                          tmp_path / "good")
    assert problems == [] and expect == [b.reference(v) for v in vecs]
    # deliberate test damage to a copy of the cell models: the maj3 model computes A & B (on
    # both outputs, so that they stay complementary and the block reads a wrong value, not x)
    text = extsim.DEFAULT_MODELS.read_text()
    m = re.search(r"module zucas12t__dcvs_maj3_1\b.*?endmodule", text, re.S)
    assert m
    body = re.sub(r"wire x_f = pairs_ok \? \([^;]*\) : 1'bx;", "wire x_f = pairs_ok ? (A & B) : 1'bx;",
                  m.group(0), count=1)
    body = re.sub(r"wire x_n_f = pairs_ok \? ~\([^;]*\) : 1'bx;",
                  "wire x_n_f = pairs_ok ? ~(A & B) : 1'bx;", body, count=1)
    assert body.count("(A & B) : 1'bx;") == 2
    bad = tmp_path / "models.v"
    bad.write_text(text[:m.start()] + body + text[m.end():])
    _, problems = extsim.expectation(b, run["setup"].verilog, bad, vecs, tmp_path / "bad")
    assert any("intended" in p for p in problems), problems
    with pytest.raises(extsim.ExtsimError):
        extsim.expectation(b, run["setup"].verilog, tmp_path / "none.v", vecs, tmp_path / "none")


# --- hang guards ---------------------------------------------------------------------------------
def _standin(tmp_path, block):
    """A stand-in for the block's netlist: its ports, each output tied to VGND by 1 kOhm (a
    small count of elements, so that a session's guard is short)."""
    ports = list(block.inputs) + list(block.outputs) + ["VPWR", "VGND"]
    f = tmp_path / "standin.spice"
    f.write_text(f".subckt {block.name} " + " ".join(ports) + "\n"
                 + "".join(f"R{i} {y} VGND 1k\n" for i, y in enumerate(block.outputs))
                 + ".ends\n")
    return f


def _patched_extsim(tmp_path, patch_name):
    """zucas/block/extsim.py copied to tmp_path and patched (tests/cases/block/<patch>),
    imported as a module of its own."""
    need("patch")
    copy = tmp_path / "src" / "zucas" / "block" / "extsim.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(REPO / "zucas" / "block" / "extsim.py", copy)
    r = subprocess.run(["patch", "-p1", "-i", str(CASES / patch_name)], cwd=tmp_path / "src",
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "DELIBERATE TEST BUG" in copy.read_text()
    spec = importlib.util.spec_from_file_location("extsim_patched", copy)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("planted", [False, True])
def test_endless_deck_is_stopped_by_its_guard(tmp_path, planted):
    """A planted deck that never ends (tests/cases/block/endless_deck.patch on a copy of
    extsim.py) is stopped by its session's hang guard and fails naming it; the same session
    unpatched ends inside its guard. One vector on a stand-in netlist: a small count."""
    need("ngspice")
    mod = _patched_extsim(tmp_path, "endless_deck.patch") if planted else extsim
    block = netlist.block()
    vecs = mod.vector_list(block)[:1]
    spice = _standin(tmp_path, block)
    facts = mod.netlist_facts(spice.read_text(), block.name)
    session = mod.Session(TT, 0, 1, 1)
    guard = mod.session_guard(session, facts["elements"])
    assert guard.limit_s < 8 * (mod.NGSPICE_BASE_S + 1)
    t0 = time.monotonic()
    if not planted:
        (r,) = mod.run_sessions([session], spice, block.name, facts["ports"], block, vecs,
                                facts["elements"], tmp_path / "run", jobs=1)
        assert time.monotonic() - t0 < guard.limit_s
        assert r["meas"] and r["errors"] == [], r["errors"]
        return
    with pytest.raises(tools.ToolError) as e:
        mod.run_sessions([session], spice, block.name, facts["ports"], block, vecs,
                         facts["elements"], tmp_path / "run", jobs=1)
    took = time.monotonic() - t0
    assert str(e.value) == guard.message(), str(e.value)
    assert str(e.value).startswith(f"could not run: ngspice session {session.name}: stopped by "
                                   f"its hang guard of ")
    assert guard.limit_s <= took < guard.limit_s + 60
    # in the flow, the step then fails and says why
    g = flow.Gate()

    def step():
        raise e.value
    flow._step(g, "extsim", step)
    assert not g.ok and "could not run: ngspice session" in g.steps["extsim"]["problems"][0]


def test_magic_and_icarus_guards_fail_naming_the_guard(run, tmp_path, monkeypatch):
    """A guard too short for the run (the idle costs made tiny on this test's copy of the
    constants) stops Magic and Icarus Verilog; each check fails naming its guard."""
    gds = run["out"] / f"{run['setup'].top}.gds"
    assert gds.is_file()
    g = extsim.extract_guard(gds, run["setup"].top)
    assert g.units == pytest.approx(gds.stat().st_size / 1024, abs=0.1) and g.unit == "KiB of GDS"
    monkeypatch.setattr(extsim, "MAGIC_BASE_S", 0.001)
    monkeypatch.setattr(extsim, "MAGIC_UNIT_S", 0.0)
    with pytest.raises(extsim.ExtsimError, match=r"^could not run: Magic extraction \(R and C\) "
                       rf"of {run['setup'].top}: stopped by its hang guard"):
        extsim.extract(gds, run["setup"].top, tmp_path / "magic")
    monkeypatch.setattr(extsim, "IVERILOG_BASE_S", 0.0001)
    monkeypatch.setattr(extsim, "IVERILOG_UNIT_S", 0.0)
    b = run["setup"].block
    with pytest.raises(tools.ToolError, match=r"^could not run: (iverilog|vvp) of the "):
        extsim.expectation(b, run["setup"].verilog, extsim.DEFAULT_MODELS, extsim.vector_list(b),
                           tmp_path / "verilog")


# --- the planted bugs of issues 7 and 13 -----------------------------------------------------------
@pytest.mark.parametrize("case,want", [
    ("swap_carry_inputs", r"\bu_maj1 \(\.A\(a1_n\), \.A_N\(a\[1\]\)"),
    ("swap_mux_select", r"\bu_mux2 \(.*\.S\(sel_n\), \.S_N\(sel\)")])
def test_planted_swap_before_placement_fails_extsim(run, tmp_path, case, want):
    """A carry cell's A and A_N (issue 7), one mux cell's S and S_N (issue 13), exchanged
    in a copy of the generated Verilog before placement: the routed copy's extracted
    simulation fails against the unpatched block's model."""
    setup = run["setup"]
    src = setup.verilog.read_text()
    bad_v = tmp_path / setup.verilog.name
    bad_v.write_text(_case(case).apply(src))
    assert bad_v.read_text() != src
    assert re.search(want, bad_v.read_text())
    patched = dataclasses.replace(setup, verilog=bad_v)
    routed = pnr.run(patched, tmp_path, [])
    merged = gds.merge(setup.top, routed["def"], [setup.tech_lef] + setup.lefs, setup.cell_gds,
                       tmp_path)
    # expectation from the UNPATCHED block's Verilog; tt only (the failure is functional)
    problems, s = extsim.run(merged, setup.block, setup.verilog, tmp_path / "extsim",
                             corner_names=(TT,))
    print(s["headline"])
    assert problems
    assert s["corners"][TT]["function_failures"] > 0
    assert any(p.startswith(f"{TT}: function: ") for p in problems)


# --- the ss figure: met, or on UNMET.md with its value (issue 7) --------------------------------
UNMET = REPO / "UNMET.md"


def listed_extsim_miss(unmet_text, corner, slack, unsettled, tol=0.02):
    """True if UNMET.md lists the extracted simulation's miss at `corner`: a line naming
    'extracted simulation at <corner>', the worst measured slack ('<slack> ns', to tol) and,
    where an output did not settle within its period, the words 'not settled'."""
    for line in unmet_text.splitlines():
        if f"extracted simulation at {corner}" in line:
            vals = [float(v) for v in re.findall(r"(-?\d+\.\d+) ns", line)]
            if any(abs(v - slack) <= tol for v in vals) and (not unsettled or "not settled" in line):
                return True
    return False


def test_ss_figure_is_met_or_listed_on_unmet(run):
    fig = run["gate"].steps[f"extsim_{SS}"]
    s = fig["summary"]
    print(s["headline"])
    if fig["ok"]:
        return
    assert isinstance(s["slack"], float), s
    assert listed_extsim_miss(UNMET.read_text(), SS, s["slack"], s["unsettled"]), \
        f"the extracted simulation's miss at {SS} is not on UNMET.md: {s['headline']}"


def test_ss_figure_listing_must_fail_cases():
    row = (f"- extracted simulation at {SS}: worst measured slack -0.818 ns (cout, vector 17); "
           f"one output not settled within its period\n")
    assert listed_extsim_miss(row, SS, -0.818, 1)
    assert listed_extsim_miss(row, SS, -0.80, 0)
    assert not listed_extsim_miss(row, SS, -0.85, 1)                      # stale value
    assert not listed_extsim_miss(row.replace("not settled", "late"), SS, -0.818, 1)
    assert not listed_extsim_miss("", SS, -0.818, 0)
    assert not listed_extsim_miss(row.replace(SS, TT), SS, -0.818, 0)

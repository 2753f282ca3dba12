"""The DCVS sizing of the specification, section 4.2 (zucas/sizing/dcvs.py).

(a) The committed widths of each DCVS cell (cells/<cell>.spice) are the ones the recorded
    search chose (docs/sizing_dcvs.txt, RESULT line), and the figures that line reports agree
    with the committed Liberty: the worst tt delay with the greatest cell_rise / cell_fall at
    (0.1 ns, 0.05 pF) over the cell's arcs, each ss max_capacitance with the ss Liberty's.
    (The ratio margin it reports is re-measured by tests/test_ratio.py.) A planned DCVS cell
    (zucas/cells.py PLANNED) whose netlist is written is sized before it is built: its widths
    are checked against its recorded search; it has no Liberty or ratio report yet.
(b) The choice on made-up candidates: the feasible one of least delay, in both orders; a
    candidate just past either constraint (the latch does not flip at x1.5; a max_capacitance
    just below 0.055 pF, the sizing's limit) is never chosen; ties go to the smaller area.
(c) The tree groups and the sized netlist.
"""
import re
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT, CELLS, PLANNED
from zucas.char import libparse
from zucas.sizing import dcvs

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "docs" / "sizing_dcvs.txt"
LIB = ROOT / "library" / "lib"
DCVS = [c for c in CELLS if c.pairs]
# planned DCVS cells whose source netlist is written: sized before they are built
PLANNED_SIZED = [c for c in PLANNED if c.pairs and (ROOT / "cells" / f"{c.short}.spice").is_file()]
SIZED = DCVS + PLANNED_SIZED
RESULT = re.compile(
    r"^RESULT: tree X_N ([0-9.]+) um, tree X ([0-9.]+) um, loads ([0-9.]+) um: worst tt delay "
    r"([0-9.]+) ns \(([^)]*)\), ss max_capacitance (.*?), ratio margin ([0-9.]+)x, (\d+) sites$")


def recorded(cell, path=REPORT):
    text = Path(path).read_text()
    part = re.search(rf"^{re.escape(cell.name)}: DCVS sizing.*?(?=^\S+: DCVS sizing|\Z)", text,
                     re.M | re.S)
    assert part, f"no sizing of {cell.name} in {path}"
    m = [RESULT.match(l) for l in part.group(0).splitlines() if l.startswith("RESULT:")]
    assert len(m) == 1 and m[0], f"no single readable RESULT line for {cell.name} in {path}"
    m = m[0]
    caps = dict((o, float(v)) for o, v in re.findall(r"(\w+) ([0-9.]+) pF", m.group(6)))
    return {"tree": (float(m.group(1)), float(m.group(2))), "load": float(m.group(3)),
            "delay": float(m.group(4)), "caps": caps, "margin": float(m.group(7))}


def committed_widths(cell, text=None):
    """({device: (width, outputs whose tree it lies on)} of the tree nfets, {load widths})."""
    text = text if text is not None else (ROOT / "cells" / f"{cell.short}.spice").read_text()
    groups = dcvs.tree_groups(text, cell)
    tree, loads = {}, set()
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and "sky130_fd_pr__nfet_01v8" in f:
            tree[f[0]] = (float(re.search(r"\bw=([0-9.]+)", line).group(1)), groups[f[0]])
        elif f and f[0][0] in "Xx" and "sky130_fd_pr__pfet_01v8" in f:
            loads.add(float(re.search(r"\bw=([0-9.]+)", line).group(1)))
    return tree, loads


def width_misses(cell, text, r):
    """Where a netlist's widths differ from the recorded choice r: each tree nfet at its tree's
    width (a device on both trees at the larger), both loads at the load width."""
    want = {"X_N": r["tree"][0], "X": r["tree"][1]}
    tree, loads = committed_widths(cell, text)
    miss = [] if tree else ["no tree nfet"]
    miss += [(dev, w, outs) for dev, (w, outs) in tree.items() if w != max(want[o] for o in outs)]
    if {o for _, outs in tree.values() for o in outs} != {"X", "X_N"}:
        miss.append("a tree is missing")
    if loads != {r["load"]}:
        miss.append(("loads", loads))
    return miss


@pytest.mark.parametrize("cell", SIZED, ids=lambda c: c.short)
def test_committed_widths_are_the_recorded_choice(cell):
    text = (ROOT / "cells" / f"{cell.short}.spice").read_text()
    assert width_misses(cell, text, recorded(cell)) == []


@pytest.mark.parametrize("cell", SIZED, ids=lambda c: c.short)
@pytest.mark.parametrize("step", [0.005, -0.005])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_a_width_one_grid_step_off_the_choice_fails(cell, step, kind):
    """The first tree nfet, or the first load, one 0.005 um grid step wider or narrower."""
    text = (ROOT / "cells" / f"{cell.short}.spice").read_text()
    m = re.search(rf"^X\S+ .*sky130_fd_pr__{kind}_01v8 w=([0-9.]+)", text, re.M)
    a, b = m.span(1)
    bad = text[:a] + f"{float(m.group(1)) + step:g}" + text[b:]
    assert width_misses(cell, bad, recorded(cell)) != []


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_recorded_figures_agree_with_the_committed_liberty(cell):
    r = recorded(cell)
    tt = libparse.cells(libparse.parse(LIB / "zucas12t__tt_025C_1v80.lib"))[cell.name]
    vals = []
    for o in cell.outputs:
        for p in cell.inputs:
            for t in libparse.timings(tt, o, p):
                for kind in ("cell_rise", "cell_fall"):
                    i1, i2, rows = libparse.table(t, kind)
                    vals.append(float(rows[0][0]))
    assert (i1[0], i2[0]) == (0.1, 0.05)
    assert r["delay"] == pytest.approx(max(vals), rel=0.01), (r["delay"], max(vals), min(vals))
    ss = libparse.cells(libparse.parse(LIB / "zucas12t__ss_100C_1v60.lib"))[cell.name]
    for o in cell.outputs:
        mc = float(ss.child("pin", o).attr("max_capacitance"))
        assert r["caps"][o] == pytest.approx(min(mc, 0.2), rel=0.01), (o, r["caps"][o], mc)
        assert r["caps"][o] >= dcvs.MIN_SS_MAXCAP_PF


def _cand(delay, area=10.0, flips=True, caps=(0.06, 0.06), load=1.0):
    c = dcvs.Candidate((1.0, 1.0), load, area_um2=area, worst_delay_ns=delay, checked=True,
                       flips_at_min_margin=flips, ss_maxcap_pf={"X": caps[0], "X_N": caps[1]})
    return c


def test_choice_is_the_least_delay_both_orders():
    a, b = _cand(0.6), _cand(0.7)
    assert dcvs.choose([a, b]) is a and dcvs.choose([b, a]) is a


@pytest.mark.parametrize("bad", [dict(flips=False), dict(caps=(0.0549, 0.06)), dict(caps=(0.06, 0.0549))])
def test_a_candidate_just_past_a_constraint_is_never_chosen(bad):
    fast, slow = _cand(0.5, **bad), _cand(0.7)
    assert dcvs.choose([fast, slow]) is slow and dcvs.choose([slow, fast]) is slow
    assert dcvs.choose([fast]) is None


def test_the_sizing_limit_is_the_specifications_and_a_wire_allowance():
    assert dcvs.SPEC_SS_MAXCAP_PF == 0.05 and dcvs.MIN_SS_MAXCAP_PF == pytest.approx(0.055)


def test_at_the_limit_is_feasible_and_ties_go_to_the_smaller_area():
    assert _cand(0.5, caps=(0.055, 0.055)).feasible
    small, big = _cand(0.5, area=10.0), _cand(0.5, area=12.0)
    assert dcvs.choose([big, small]) is small and dcvs.choose([small, big]) is small


def test_an_unchecked_or_failed_candidate_is_not_feasible():
    c = _cand(0.5)
    c.checked = False
    assert not c.feasible
    c = _cand(0.5)
    c.error = "SynthesisError: x"
    assert not c.feasible


def test_tree_groups_and_a_shared_device():
    cell = BY_SHORT["dcvs_and2_1"]
    g = dcvs.tree_groups((ROOT / "cells" / "dcvs_and2_1.spice").read_text(), cell)
    assert g == {"XNA": {"X_N"}, "XNB": {"X_N"}, "XNAN": {"X"}, "XNBN": {"X"}}
    shared = (".subckt s A A_N B B_N X X_N VPWR VGND VPB VNB\n"
              "XN1 X A m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
              "XN2 X_N A_N m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
              "XN3 m B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    g = dcvs.tree_groups(shared, cell)
    assert g["XN3"] == {"X", "X_N"} and g["XN1"] == {"X"} and g["XN2"] == {"X_N"}
    out = dcvs.sized_netlist(shared + "XP1 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                             "XP2 X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n",
                             cell, {"X": 0.925, "X_N": 1.3}, 1.6)
    assert "XN3 m B VGND VNB sky130_fd_pr__nfet_01v8 w=1.3" in out      # shared: the larger
    assert "XN1 X A m VNB sky130_fd_pr__nfet_01v8 w=0.925" in out
    assert out.count("w=1.6") == 2


def test_a_planned_dcvs_cell_can_be_sized_and_others_are_refused():
    """The sizing takes a built DCVS cell or a planned one (zucas/cells.py PLANNED); a planned
    static cell and an unknown name are refused."""
    from zucas.cells import PLANNED_BY_SHORT
    assert dcvs.dcvs_cell("dcvs_maj3_1") is BY_SHORT["dcvs_maj3_1"]
    assert dcvs.dcvs_cell("dcvs_xor3_1") is PLANNED_BY_SHORT["dcvs_xor3_1"]
    for bad in ("buf_2", "inv_1", "no_such_cell"):
        with pytest.raises(dcvs.SizingError):
            dcvs.dcvs_cell(bad)
    assert dcvs.main(["--report", "/dev/null", "no_such_cell"]) == 1


def test_sized_netlist_refuses_a_cell_without_two_loads():
    cell = BY_SHORT["dcvs_and2_1"]
    text = ".subckt s X X_N\nXN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    with pytest.raises(dcvs.SizingError):
        dcvs.sized_netlist(text, cell, {"X": 1, "X_N": 1}, 1.0)


def test_a_report_without_a_result_fails(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text(f"{DCVS[0].name}: DCVS sizing (x)\nRESULT: no candidate meets both constraints\n")
    with pytest.raises(AssertionError):
        recorded(DCVS[0], p)
    p.write_text("nothing\n")
    with pytest.raises(AssertionError):
        recorded(DCVS[0], p)


def _fake_search(monkeypatch, feasible):
    """search() with layouts and checks replaced by made-up ones: delay grows with the load and
    falls with the trees; `feasible(tree_w, load)` decides the constraints."""
    def layout(args):
        short, tree_w, load, work = args
        return dcvs.Candidate(tuple(tree_w), load, pex="x", area_um2=sum(tree_w),
                              worst_delay_ns=load - 0.1 * sum(tree_w))

    def chk(short, c, work):
        ok = feasible(c.tree_w, c.load_w)
        c.checked, c.flips_at_min_margin = True, ok
        c.ss_maxcap_pf = {"X": 0.06 if ok else 0.04, "X_N": 0.06}
        return c
    monkeypatch.setattr(dcvs, "_layout_job", layout)
    monkeypatch.setattr(dcvs, "check", chk)
    monkeypatch.setattr(dcvs.ratio, "margin", lambda *a, **k: (2.0, None))
    monkeypatch.setattr(dcvs.Path, "read_text", lambda self: "")
    return dcvs.search("dcvs_maj3_1", Path("unused"), jobs=1, log=lambda s: None)


def test_search_stays_in_stage_one_when_a_two_finger_point_is_feasible(monkeypatch):
    best, cands, stage = _fake_search(monkeypatch, lambda t, l: max(t) <= 1.85 and l >= 0.76)
    assert stage == 0 and max(best.tree_w) <= 1.85
    assert {c.stage for c in cands} == {0}
    assert len(cands) == len(dcvs.TREE_WIDTHS) ** 2 * len(dcvs.LOAD_WIDTHS)


def test_search_adds_three_fingers_only_when_no_two_finger_point_is_feasible(monkeypatch):
    best, cands, stage = _fake_search(monkeypatch, lambda t, l: min(t) >= 2.775)
    assert stage == 1 and best.tree_w == (2.775, 2.775)
    assert best.load_w == min(dcvs.LOAD_WIDTHS)            # the least delay among the feasible
    n1 = len(dcvs.TREE_WIDTHS) ** 2 * len(dcvs.LOAD_WIDTHS)
    assert len(cands) == len(dcvs.STAGES[1]) ** 2 * len(dcvs.LOAD_WIDTHS)
    assert sum(c.stage == 0 for c in cands) == n1
    # stage 1 checked at most MAX_CHECKS points, none feasible
    assert 0 < sum(c.checked for c in cands if c.stage == 0) <= dcvs.MAX_CHECKS
    best, _, stage = _fake_search(monkeypatch, lambda t, l: False)
    assert best is None and stage is None


CHECKED = re.compile(r"^tree X_N ([0-9.]+) X ([0-9.]+) load ([0-9.]+): \d+ sites, worst tt delay "
                     r"([0-9.]+) ns \([^)]*\); loads x[0-9.]+ (flip|DO NOT flip); ss max_capacitance "
                     r"(.*?) pF(  FEASIBLE)?$")


def checked_lines(cell, path=REPORT):
    text = Path(path).read_text()
    part = re.search(rf"^{re.escape(cell.name)}: DCVS sizing.*?(?=^\S+: DCVS sizing|\Z)", text,
                     re.M | re.S).group(0)
    out = []
    for l in part.splitlines():
        m = CHECKED.match(l)
        if m:
            caps = [float(v) for v in re.findall(r"\w+ ([0-9.]+)", m.group(6))]
            out.append({"w": (float(m.group(1)), float(m.group(2)), float(m.group(3))),
                        "delay": float(m.group(4)), "flips": m.group(5) == "flip", "caps": caps})
    return out


@pytest.mark.parametrize("cell", SIZED, ids=lambda c: c.short)
def test_recorded_choice_is_the_first_feasible_under_the_current_limits(cell):
    """Each recorded search, read under the limits of zucas/sizing/dcvs.py as they are now:
    every point checked ahead of the choice (less delay) fails one, the choice meets both.
    Built cells and the planned cells whose netlist is written (sized before they are built)."""
    r = recorded(cell)
    rows = checked_lines(cell)
    chosen = [k for k, x in enumerate(rows) if x["w"] == (r["tree"][0], r["tree"][1], r["load"])]
    assert len(chosen) == 1, rows
    ok = lambda x: x["flips"] and min(x["caps"]) >= dcvs.MIN_SS_MAXCAP_PF
    assert ok(rows[chosen[0]])
    ahead = [x for x in rows if x["delay"] < rows[chosen[0]]["delay"]]
    assert not [x for x in ahead if ok(x)], [x for x in ahead if ok(x)]

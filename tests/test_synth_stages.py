"""Unit tests of the synthesiser's stages (parse, merge, fold, Euler, place, route, write)."""
import os

import re
from pathlib import Path

import pytest

from zucas import tech
from zucas.cells import CELLS, BY_SHORT
from zucas.synth import s1_parse, s2_merge, s3_fold, s4_euler, s5_place, s6_route, s7_magwrite, build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# --- stage 1: parse -------------------------------------------------------------------
def test_parse_cells():
    for c in CELLS:
        nl = s1_parse.read(os.path.join(ROOT, "cells", f"{c.short}.spice"))
        assert nl.name == c.name and tuple(nl.ports) == c.ports


def test_parse_continuation_and_devices():
    nl = s1_parse.parse(".subckt t A Y VGND VNB\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=0.88 l=0.15\n.ends\n")
    assert nl.devices[0].w == 0.88 and nl.devices[0].kind == "n"


@pytest.mark.parametrize("text", [
    "",                                                                     # nothing
    ".subckt t A Y\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n",  # no .ends
    ".subckt t A Y\nXN0 Y A VGND VNB nokit_nfet w=0.88 l=0.15\n.ends\n",   # unknown model
    ".subckt t A Y\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.881 l=0.15\n.ends\n",  # off grid
    ".subckt t A Y\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88\n.ends\n",  # no L
    ".subckt t A Y\nR1 A Y 100\n.ends\n",                                  # unparsed line
    ".subckt t A A\n.ends\n",                                              # port twice
])
def test_parse_rejects(text):
    with pytest.raises((s1_parse.ParseError, ValueError)):
        s1_parse.parse(text)


# --- stage 2: merge -------------------------------------------------------------------
def test_merge_shares_xor_bottom_devices():
    nl = s1_parse.read(os.path.join(CASES, "merge", "xor2_unshared.spice"))
    ins, pairs, outs = ("A", "A_N", "B", "B_N"), (("A", "A_N"), ("B", "B_N")), ("X", "X_N")
    merged = s2_merge.merge(nl, ins, pairs, outs)
    n_before = sum(d.kind == "n" for d in nl.devices)
    n_after = sum(d.kind == "n" for d in merged.devices)
    assert (n_before, n_after) == (8, 6)
    assert s2_merge.signature(merged, ins, pairs, outs) == s2_merge.signature(nl, ins, pairs, outs)


def test_merge_leaves_and2_alone():
    c = BY_SHORT["dcvs_and2_1"]
    nl = build.netlist_of("dcvs_and2_1")
    assert s2_merge.merge(nl, c.inputs, c.pairs, c.outputs) == s2_merge.dedupe(nl)
    assert len(s2_merge.merge(nl, c.inputs, c.pairs, c.outputs).devices) == 6


def test_merge_never_changes_function():
    # merging m1 into m3 in the and2 trees would short X_N's stack to X's: must be refused
    c = BY_SHORT["dcvs_and2_1"]
    nl = build.netlist_of("dcvs_and2_1")
    ref = s2_merge.signature(nl, c.inputs, c.pairs, c.outputs)
    bad = s2_merge._rename(nl, "n1", "X")
    assert s2_merge.signature(bad, c.inputs, c.pairs, c.outputs) != ref


# --- stage 3: fold --------------------------------------------------------------------
def test_fold_splits_wide_device_and_alternates():
    nl = s1_parse.parse(".subckt t A Y VGND VNB\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15\n.ends\n")
    f = s3_fold.fold(nl, tech.TEMPLATE.w_n_max, tech.TEMPLATE.w_p_max)
    # 2.0 um: 3 fingers at least; 2.0/3 is off the grid, so 4 equal fingers of 0.5 um
    assert [d.w for d in f.devices] == [0.5] * 4
    assert sum(tech.du(d.w) for d in f.devices) == tech.du(2.0)
    assert [d.d for d in f.devices] == ["Y", "VGND", "Y", "VGND"]
    assert {s3_fold.fold_base(d.name) for d in f.devices} == {"XN0"}
    # the fingers share their contacts: one Euler trail, fingers + 1 contact columns
    trails = s4_euler.order_row(f.devices)
    assert len(trails) == 1 and len(trails[0]) == 2 * 4 + 1


def test_fold_falls_back_to_unequal_fingers():
    # 1.855 um = 371 grid steps: no count from 3 to 6 divides it
    nl = s1_parse.parse(".subckt t A Y VGND VNB\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.855 l=0.15\n.ends\n")
    f = s3_fold.fold(nl, tech.TEMPLATE.w_n_max, tech.TEMPLATE.w_p_max)
    assert len(f.devices) == 3 and sum(tech.du(d.w) for d in f.devices) == 371
    assert s3_fold.fold_base("XN0_f12") == "XN0" and s3_fold.fold_base("XN0") is None


def test_fold_keeps_narrow_device():
    nl = build.netlist_of("inv_1")
    assert s3_fold.fold(nl, tech.TEMPLATE.w_n_max, tech.TEMPLATE.w_p_max) == nl


# --- stage 4: Euler -------------------------------------------------------------------
def test_euler_trails_cover_every_device_once():
    nl, rows = build.stages("dcvs_and2_1")
    for k, trails in rows.items():
        devs = [d for t in trails for d in t[1::2]]
        assert sorted(d.name for d in devs) == sorted(d.name for d in nl.devices if d.kind == k)
        for t in trails:
            for i in range(1, len(t), 2):
                assert {t[i - 1], t[i + 1]} == {t[i].d, t[i].s}
    assert s4_euler.breaks(rows["n"]) == 0 and s4_euler.breaks(rows["p"]) == 0


def test_exhaustive_counts_a_forced_break():
    nl = s1_parse.parse(".subckt t A B Y Z VGND VNB\n"
                        "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
                        "XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
                        "XN2 Y A Z VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
                        "XN3 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
                        "XN4 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n.ends\n")
    # degrees: Y 4, VGND 4, Z 2 -> one trail; and a graph with 4 odd vertices needs 2
    assert s4_euler.exhaustive_breaks(nl.devices) == 0
    two = s1_parse.parse(".subckt t A B\n"
                         "XN0 a A b VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
                         "XN1 c A d VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n.ends\n")
    assert s4_euler.exhaustive_breaks(two.devices) == 1
    assert s4_euler.breaks(s4_euler.order_row(two.devices)) == 1


# --- stages 5 and 6: place and route -----------------------------------------------------
def _routed(short):
    cell = BY_SHORT[short]
    nl, rows = build.stages(short)
    return cell, build.route_first(cell, rows)


def _crossings(r):
    """Block routing-track crossings (x = 0.23 + 0.46 k, y = 0.20 + 0.40 j) that an mcon
    centred on them would find covered by the rectangle r (5 nm units)."""
    T = tech.TEMPLATE
    xs = [tech.du(T.track_x_offset) + k * tech.du(T.track_x_pitch) for k in range(40)]
    ys = [tech.du(y) for y in T.tracks_y()]
    return [(x, y) for x in xs for y in ys
            if r.x0 <= x - 17 and x + 17 <= r.x1 and r.y0 <= y - 17 and y + 17 <= r.y1]


@pytest.mark.parametrize("short", ["inv_1", "dcvs_and2_1"])
def test_routed_cells_keep_the_rules_and_pins_cover_two_crossings(short):
    cell, (pl, routed) = _routed(short)
    assert s6_route.check(routed.drawn, routed.width) == []
    assert routed.width % tech.du(tech.TEMPLATE.site_w) == 0
    for p in cell.inputs + cell.outputs:
        pin = routed.pins[p]
        assert pin.layer == "li1" and pin.net == p
        assert len(_crossings(pin)) >= 2, p
        # the pin lies on li1 of its own net
        assert any(s.layer == "li1" and s.net == p and s.x0 <= pin.x0 and s.y0 <= pin.y0
                   and s.x1 >= pin.x1 and s.y1 >= pin.y1 for s in routed.drawn), p


@pytest.mark.parametrize("short", ["inv_1", "dcvs_and2_1"])
def test_poly_contact_pads_are_horizontal_and_at_most_0_27_um_tall(short):
    # the specification, section 3.3 (the thesis, section 3.1.1, Figure 7 b)
    _, (pl, routed) = _routed(short)
    pads = [s for s in routed.drawn if s.layer == "licon" and s.kind != "dcont"]
    assert pads
    for c in pads:
        poly = [s for s in routed.drawn if s.layer == "poly" and s.kind != "gate"
                and s.x0 <= c.x0 and s.x1 >= c.x1 and s.y0 <= c.y0 and s.y1 >= c.y1
                and s.y1 - s.y0 < 2 * (s.x1 - s.x0)]
        tall = [s for s in poly if (s.y1 - s.y0) <= tech.du(0.27) and (s.x1 - s.x0) > (s.y1 - s.y0)]
        assert tall, f"no wide pad of at most 0.27 um around the poly contact at {c}"


def test_routing_is_deterministic():
    a = build.mag_text("dcvs_and2_1")
    assert all(build.mag_text("dcvs_and2_1") == a for _ in range(2))


def test_synthesis_does_not_depend_on_the_string_hash_seed(tmp_path):
    import sys
    from zucas import guard
    from zucas.synth.acceptance import synth_guard
    case = os.path.join(CASES, "synth", "case_maj3.spice")
    out = []
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=ROOT)
        r = guard.run([sys.executable, "-m", "zucas.synth", case, "--out", str(tmp_path / seed)],
                      synth_guard(case), env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        out.append((tmp_path / seed / "case_maj3.mag").read_text())
    assert out[0] == out[1]


def test_route_refuses_vgnd_in_p_row():
    from zucas.synth.s5_place import Contact
    with pytest.raises(s6_route.RouteError):
        s6_route.Grid.strip(Contact("p", 100, "VGND", 800, 900, [(820, 854)]))


def _trail(*widths):
    """A single trail of n devices of the given widths, sharing their contacts."""
    lines = [f"XN{i} n{i} G{i} n{i + 1} VNB sky130_fd_pr__nfet_01v8 w={w} l=0.15" for i, w in enumerate(widths)]
    nl = s1_parse.parse(".subckt t\n" + "\n".join(lines) + "\n.ends\n")
    return [d for d in nl.devices]


def test_unequal_widths_in_one_trail_step_without_a_break():
    devs = _trail(0.88, 0.64, 0.64, 0.88)
    trails = s4_euler.order_row(devs, keep_order=True)
    assert len(trails) == 1
    pl = s5_place.place({"n": trails, "p": []})
    assert pl.breaks == 0 and pl.steps == 2
    # the wide device's gate stands two columns from the stepped contact, poly.7 clear
    for g in pl.gates:
        for r in pl.diffs:
            if r[1] < g.x < r[3]:
                assert (r[4] - r[2]) == (g.y1 - g.y0)
    step_x = [r[3] for r in pl.diffs[:-1]]
    for x in step_x:
        gates = sorted(pl.gates, key=lambda g: abs(g.x - x))[:2]
        narrow, wide = sorted(gates, key=lambda g: g.y1 - g.y0)
        assert abs(x - narrow.x) - 15 >= tech.du(tech.RULES["poly.4"])
        assert abs(wide.x - x) - 15 >= tech.du(tech.RULES["poly.7"])


def test_placements_are_tried_narrowest_first():
    cell = BY_SHORT["dcvs_and2_1"]
    nl, rows = build.stages("dcvs_and2_1")
    widths = [pl.width for pl in build.placements(rows, True, extra_sites=(0,))]
    assert widths == sorted(widths) and len(widths) <= build.MAX_PLACEMENTS


# --- stage 7: .mag writer ---------------------------------------------------------------
def test_writer_removes_same_plane_overlap_and_keeps_stacked_contacts():
    out = s7_magwrite.normalise({"locali": [(0, 0, 100, 100)], "viali": [(10, 10, 44, 44)],
                                 "ndiffc": [(10, 10, 44, 44)], "ndiff": [(0, 0, 60, 60)]})
    assert out["viali"] == [(10, 10, 44, 44)] and out["ndiffc"] == [(10, 10, 44, 44)]
    area = lambda rs: sum((r[2] - r[0]) * (r[3] - r[1]) for r in rs)
    assert area(out["locali"]) == 100 * 100 - 34 * 34
    assert area(out["ndiff"]) == 60 * 60 - 34 * 34


def test_writer_is_byte_stable():
    assert build.mag_text("dcvs_and2_1") == build.mag_text("dcvs_and2_1")
    text = build.mag_text("inv_1")
    assert "timestamp 0" in text and "magscale 1 2" in text
    assert "string FIXED_BBOX 0 0 276 960" in text


@pytest.mark.parametrize("short", ["inv_1", "dcvs_and2_1"])
def test_every_diffusion_node_has_two_contacts(short):
    # layout practice of the specification, section 3.3: the placement the library cell is
    # built from has two licons on every diffusion contact
    nl, rows = build.stages(short)
    cell = BY_SHORT[short]
    pl, _ = build.route_first(cell, rows)
    assert pl.contacts and all(len(c.cuts) >= 2 for c in pl.contacts)
    assert build.one_licon_contacts(pl) == []


def test_a_trail_whose_edge_leaves_one_licon_is_refused(tmp_path):
    """dcvs_and2_1 with its X tree at 1.28 um (two 0.64 um fingers) beside the X_N tree's
    0.925 um fingers in one trail: the trail's edge sits at the row limit, where a 0.64 um
    finger's contacts take one licon. Each width alone would take two; the synthesiser
    refuses the cell with a message instead of drawing one licon."""
    src = (Path(build.CELLS_DIR) / "dcvs_and2_1.spice").read_text()
    bad = re.sub(r"(XN[AB]N .*? w=)[0-9.]+", r"\g<1>1.28", src)
    bad = re.sub(r"(XN[AB] .*? w=)[0-9.]+", r"\g<1>1.85", bad)
    assert bad.count("w=1.28") == 2 and bad.count("w=1.85") == 2
    (tmp_path / "dcvs_and2_1.spice").write_text(bad)
    with pytest.raises(build.SynthesisError, match="one licon"):
        build.mag_text("dcvs_and2_1", str(tmp_path))
    one = s5_place.licon_stack(*s5_place.diff_span("n", 0.64))
    assert len(one) == 2, "alone, a 0.64 um finger takes two licons"


def test_a_narrow_device_gets_one_contact_and_is_seen():
    from zucas.synth import s5_place
    y0, y1 = s5_place.diff_span("p", 0.42)
    assert len(s5_place.licon_stack(y0, y1)) == 1

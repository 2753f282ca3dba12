"""Row-boundary DRC gate (the specification, section 10.2; issue 13, section 4): every ordered
pair of row cells (logic, tap and fill cells of zucas/cells.py) across a VPWR and a VGND row
edge, the upper row mirrored, at the four alignments of their vertical edges, the upper cell
as drawn and mirrored in X; Magic drc(full) and the kit's KLayout deck (every rule group on)
report zero on each, all checked flattened (zucas/signoff/row_boundaries.py).
Plus the must-fail cases: the tap cell as it was before issue 13; one dirty pair among clean
ones (and its control exactly at the rule); missing, garbled and empty inputs; tools that do
not run. Needs magic, klayout and $PDK_ROOT: a missing tool fails these tests (never skips)."""
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from zucas import tech
from zucas.cells import BY_SHORT, CELLS
from zucas.signoff import klayout_drc, magic_drc, row_boundaries as rb, views
from zucas.signoff.views import ROOT, SignoffError

MAGDIR = ROOT / "library" / "mag"
CASES = ROOT / "tests" / "cases" / "row_boundaries"
ROW = [c.name for c in CELLS if c.kind in ("logic", "tap", "fill")]
TAP = BY_SHORT["tap_1"].name


def name(short):
    return BY_SHORT[short].name


def read_patch(path):
    """(key value lines after the leading comment block, the rest after the comment block)."""
    lines = Path(path).read_text().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG"), f"{path}: first line must say so"
    k = next(i for i, l in enumerate(lines) if not l.startswith("#"))
    kv = {}
    for l in lines[k:]:
        if l.strip() and not l.startswith(("---", "+++", "@@", " ", "+", "-")):
            a, b = l.split(None, 1)
            kv[a] = b.strip()
    return kv, lines[k:]


def apply_unified_diff(text, diff_lines):
    """Apply a unified diff (one file) to `text`; every context and removed line must match."""
    assert diff_lines[0].startswith("--- ") and diff_lines[1].startswith("+++ "), diff_lines[:2]
    src, out, pos, i = text.splitlines(), [], 0, 2
    while i < len(diff_lines):
        m = re.match(r"^@@ -(\d+)(?:,(\d+))? \+\d+(?:,\d+)? @@", diff_lines[i])
        assert m, f"not a hunk header: {diff_lines[i]!r}"
        start = int(m.group(1)) - 1
        out += src[pos:start]
        pos, i = start, i + 1
        while i < len(diff_lines) and not diff_lines[i].startswith("@@"):
            tag, body = diff_lines[i][:1], diff_lines[i][1:]
            if tag in (" ", "-"):
                assert pos < len(src) and src[pos] == body, \
                    f"patch does not apply at line {pos + 1}: {body!r}"
                pos += 1
            if tag in (" ", "+"):
                out.append(body)
            i += 1
    return "\n".join(out + src[pos:]) + "\n"


def library_copy(tmp, edit=None, skip=()):
    """Every cell's .mag copied to tmp/mag (but `skip`); edit = (short, text -> text)."""
    d = Path(tmp) / "mag"
    d.mkdir(parents=True)
    for c in CELLS:
        if c.short not in skip:
            shutil.copyfile(MAGDIR / f"{c.name}.mag", d / f"{c.name}.mag")
    if edit:
        p = d / f"{name(edit[0])}.mag"
        p.write_text(edit[1](p.read_text()))
    return d


def paint_corner_met2(text, patch, inset_um):
    """The metal2 rectangle and its via1 of corner_met2.patch, inset_um from the right edge."""
    x0, y0, x1, y1 = map(int, re.search(r"(?m)^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                                        text).groups())
    inset, w = tech.du(float(inset_um)), tech.du(float(patch["width_um"]))
    h, over = tech.du(float(patch["height_um"])), tech.du(float(patch["over_um"]))
    v = tech.du(float(patch["via_um"]))
    rect = (x1 - inset - w, y1 + over - h, x1 - inset, y1 + over)
    xc = (rect[0] + rect[2]) // 2
    via = (xc - v // 2, y1 - v // 2, xc + v // 2, y1 + v // 2)
    lines = text.splitlines()
    for layer in (patch["paint"], patch["via"]):
        assert f"<< {layer} >>" not in lines, "the cell already draws " + layer
    k = next(i for i, l in enumerate(lines) if l in ("<< labels >>", "<< properties >>", "<< end >>"))
    lines[k:k] = [f"<< {patch['paint']} >>", "rect %d %d %d %d" % rect,
                  f"<< {patch['via']} >>", "rect %d %d %d %d" % via]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the gate on the library
@pytest.fixture(scope="module")
def gate_results(tmp_path_factory):
    return rb.gate(MAGDIR, tmp_path_factory.mktemp("rows"))


def test_gate_every_case_clean_in_both_tools(gate_results):
    assert gate_results.ok, gate_results.summary()


def test_gate_covers_every_case_and_both_tools_ran(gate_results):
    assert gate_results.names == ROW
    want = {rb.Case(a, b, e, o, m) for a in ROW for b in ROW for e in ("VPWR", "VGND")
            for o in ("LL", "LR", "RL", "RR") for m in (False, True)}
    got = gate_results.cases
    assert len(got) == len(want) == len(set(got)) and set(got) == want
    assert [r.boundary for r in gate_results.layouts] == ["VPWR", "VGND"]
    for r in gate_results.layouts:
        assert r.magic is not None and r.klayout is not None, r.failures
        assert r.klayout.categories > 100
        assert r.magic.count == 0 and r.klayout.count == 0


def test_row_cells_are_read_from_the_registry():
    """Logic, tap and fill cells join the gate by their kind; others are refused by name."""
    assert rb.row_cells() == ROW
    assert TAP in ROW and {c.name for c in CELLS if c.kind == "fill"} <= set(ROW)
    assert rb.row_cells(["fill_1", "tap_1"]) == [name("fill_1"), TAP]
    for bad in (["conb_1"], ["nokit_cell"], [], ["fill_1", "fill_1"]):
        with pytest.raises(SignoffError):
            rb.row_cells(bad)


def test_gaps_keep_blocks_apart():
    """No rule reaches from one block to the next (the widest: the tap reach), and an error is
    given to a block only within MARGIN of its cells, far less than half a gap."""
    reach = tech.du(tech.TEMPLATE.tap_reach)
    assert rb.GAP_X >= reach and rb.GAP_X % rb.SITE == 0
    assert rb.GAP_ROWS * rb.ROW_H >= reach and rb.GAP_ROWS % 2 == 0
    assert 0 < 4 * rb.MARGIN < min(rb.GAP_X, rb.GAP_ROWS * rb.ROW_H)


@pytest.mark.parametrize("boundary", ["VPWR", "VGND"])
def test_block_layout(boundary, tmp_path):
    """Each block: `tap a tap` in its lower row, `tap b tap` in the row above, flipped against it
    (the VPWR rails meet across VPWR: lower row as drawn; the VGND rails across VGND: lower row
    flipped); b's edge on a's edge as the offset says; the regions of two blocks never meet; the
    written .mag places exactly these instances."""
    blocks, boxes = rb.layout(boundary, ROW, MAGDIR)
    w = {c: b[2] - b[0] for c, b in boxes.items()}
    assert [b.case for b in blocks] == rb.cases(ROW, boundary)
    for b in blocks:
        assert b.k % 2 == (0 if boundary == "VPWR" else 1)
        (_, t0, l0, r0, k0, m0), (_, c0, a0, a1, k1, m1), (_, t1, l1, r1, k2, m2) = b.insts[:3]
        (_, t3, l3, r3, k3, _), (_, c1, b0, b1, k4, m4), (_, t4, l4, r4, k5, _) = b.insts[3:]
        assert (t0, t1, t3, t4) == (TAP,) * 4 and (c0, c1) == (b.case.lower, b.case.upper)
        assert (k0, k1, k2) == (b.k,) * 3 and (k3, k4, k5) == (b.k + 1,) * 3
        assert (r0, l1, r3, l4) == (a0, a1, b0, b1)
        assert a1 - a0 == w[c0] and b1 - b0 == w[c1]
        assert not m1 and m4 == b.case.mirror
        x_upper, x_lower = {"LL": (b0, a0), "LR": (b0, a1), "RL": (b1, a0),
                            "RR": (b1, a1)}[b.case.offset]
        assert x_upper == x_lower, b.case
    regions = sorted(b.region for b in blocks)
    for p in regions:
        for q in regions:
            if p < q:
                assert p[2] < q[0] or q[2] < p[0] or p[3] < q[1] or q[3] < p[1], (p, q)
    mag = rb.write_mag("x", blocks, boxes, MAGDIR, tmp_path).read_text()
    uses = re.findall(r"^use (\S+) \S+ (\S+)$", mag, re.M)
    tr = [tuple(map(int, t.split())) for t in re.findall(r"^transform (.*)$", mag, re.M)]
    assert [u for u, _ in uses] == [i[1] for b in blocks for i in b.insts]
    assert {Path(d) for _, d in uses} == {MAGDIR.resolve()}
    for (role, cell, x0, x1, k, mirror), t in zip([i for b in blocks for i in b.insts], tr):
        assert t[0] == (-1 if mirror else 1) and t[4] == (-1 if k % 2 else 1), (role, t)
        assert t[5] == ((k + 1) * rb.ROW_H if k % 2 else k * rb.ROW_H)


# ---------------------------------------------------------------- the tap before issue 13
# The old tap is judged among the first logic cell, the fills and itself (a third of the
# library's cases, to spare CI time; every other row cell meets it as these do).
OLD_TAP_CELLS = ([next(c.short for c in CELLS if c.kind == "logic")]
                 + [c.short for c in CELLS if c.kind == "fill"] + ["tap_1"])


@pytest.fixture(scope="module")
def old_tap(tmp_path_factory):
    _, diff = read_patch(CASES / "old_tap_implants.patch")
    tmp = tmp_path_factory.mktemp("old_tap")
    d = library_copy(tmp, ("tap_1", lambda t: apply_unified_diff(t, diff)))
    return d, rb.gate(d, tmp / "run", OLD_TAP_CELLS)


def test_old_tap_restored_in_the_copy(old_tap):
    d, _ = old_tap
    text = (d / f"{TAP}.mag").read_text()
    assert "string MASKHINTS_PSDM 0 0 92 226" in text and "string MASKHINTS_NSDM 0 226 92 960" in text
    assert (MAGDIR / f"{TAP}.mag").read_text() != text


def test_old_tap_fails_where_two_taps_meet_at_a_corner_across_vgnd(old_tap):
    """The issue's case: two tap_1 whose corners meet across a VGND row edge (one at the end of
    the lower, mirrored row, the next at the start of the row above), two other cells at the
    other corners: psdm.2 in the kit's deck, the error naming both taps."""
    _, res = old_tap
    assert not res.ok and not res.failures, res.summary()
    corner = {"LR": ("lower tap_1 (right)", "upper tap_1 (left)"),
              "RL": ("lower tap_1 (left)", "upper tap_1 (right)")}
    named = [(case, e) for case, errs in res.dirty.items() for e in errs
             if case.boundary == "VGND" and case.offset in corner and e.startswith("KLayout psdm.2")
             and all(t in e for t in corner[case.offset])
             and rb.short(case.lower) != "tap_1" and rb.short(case.upper) != "tap_1"]
    assert named, res.summary()
    # every pair of two other row cells puts two taps corner to corner in its LR and RL blocks
    others = [c for c in res.names if c != TAP]
    assert len(others) >= 3
    for a in others:
        for b in others:
            for o in corner:
                assert rb.Case(a, b, "VGND", o, False) in res.dirty, (a, b, o)
    # and every error it shows lies at a tap
    for case, errs in res.dirty.items():
        assert all("tap_1" in e.rsplit(": ", 1)[1] for e in errs), (case, errs)


# ---------------------------------------------------------------- one dirty pair among clean
@pytest.fixture(scope="module")
def corner_met2():
    return read_patch(CASES / "corner_met2.patch")[0]


@pytest.fixture(scope="module")
def one_dirty(tmp_path_factory, corner_met2):
    p = corner_met2
    tmp = tmp_path_factory.mktemp("one_dirty")
    d = library_copy(tmp, (p["cell"], lambda t: paint_corner_met2(t, p, p["inset_um"])))
    return rb.gate(d, tmp / "run")


def test_one_dirty_pair_fails_alone_in_both_tools(one_dirty, corner_met2):
    p, res = corner_met2, one_dirty
    lo, up, edge, off, mir = p["dirty_case"].split()
    want = rb.Case(name(lo), name(up), edge, off, mir == "mirrored")
    assert not res.ok and not res.failures, res.summary()
    assert list(res.dirty) == [want], res.summary()
    errs = res.dirty[want]
    assert any(e.startswith("Magic ") and p["magic_expect"] in e for e in errs), errs
    assert any(e.startswith(f"KLayout {p['klayout_expect']} ") for e in errs), errs
    assert len(res.cases) - len(res.dirty) == len(ROW) ** 2 * 16 - 1


def test_one_dirty_pair_exactly_at_the_rule_passes(tmp_path, corner_met2):
    """The control: the same rectangles 0.14 um apart (m2.2 exactly) are clean in both tools."""
    p = corner_met2
    gap = 2 * float(p["control_inset_um"])
    assert abs(gap - 0.14) < 1e-9 and 2 * float(p["inset_um"]) < 0.14
    d = library_copy(tmp_path, (p["cell"], lambda t: paint_corner_met2(t, p, p["control_inset_um"])))
    res = rb.gate(d, tmp_path / "run", [p["cell"]])
    assert res.ok, res.summary()


# ---------------------------------------------------------------- missing, garbled, not run
def test_missing_mag_fails(tmp_path):
    d = library_copy(tmp_path, skip=("fill_2",))
    res = rb.gate(d, tmp_path / "run")
    assert not res.ok and len(res.failures) == 2
    assert all("missing" in f and "fill_2" in f for f in res.failures), res.failures


def test_mag_without_magscale_fails(tmp_path):
    d = library_copy(tmp_path, ("fill_1", lambda t: re.sub(r"(?m)^magscale 1 2\n", "", t)))
    res = rb.gate(d, tmp_path / "run", ["fill_1"])
    assert not res.ok and all("magscale" in f for f in res.failures), res.failures


def _bin(tmp_path, prog, body):
    d = tmp_path / "bin"
    d.mkdir(exist_ok=True)
    p = d / prog
    p.write_text(body)
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return d


def test_no_tools_on_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    res = rb.gate(MAGDIR, tmp_path / "run", ["fill_1"])
    assert not res.ok and len(res.failures) == 2
    assert all("magic is not on PATH" in f for f in res.failures), res.failures


@pytest.mark.parametrize("magic,expect", [
    ("#!/bin/sh\nexit 0\n", "no DRC count"),                                # prints nothing
    ("#!/bin/sh\necho 'ZUCAS DRC_COUNT 0'\necho 'ZUCAS DONE x'\nexit 3\n", "exit code 3"),
    ("#!/bin/sh\nexec sleep 30\n", "could not run"),                        # hangs: its guard
])
def test_magic_that_does_not_run_fails(tmp_path, monkeypatch, magic, expect):
    d = _bin(tmp_path, "magic", magic)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(views, "MAGIC_BASE_S", 0.05)
    monkeypatch.setattr(views, "MAGIC_RECT_S", 0.0)
    res = rb.gate(MAGDIR, tmp_path / "run", ["fill_1"])
    assert not res.ok and len(res.failures) == 2
    assert all(expect in f for f in res.failures), res.failures


KLAYOUT_EMPTY_REPORT = """#!/usr/bin/env python3
import sys
rep = [a.split("=", 1)[1] for a in sys.argv if a.startswith("report=")][0]
open(rep, "w").close()
print("FEOL section\\nBEOL section\\nOFFGRID-ANGLES section")
"""


@pytest.mark.parametrize("klayout,expect", [
    ("#!/bin/sh\nexit 1\n", "klayout exit code 1"),
    ("#!/bin/sh\nexit 0\n", "rule groups did not run"),
    (KLAYOUT_EMPTY_REPORT, "not readable XML"),
])
def test_klayout_that_does_not_run_or_reports_nothing_fails(tmp_path, monkeypatch, klayout, expect):
    d = _bin(tmp_path, "klayout", klayout)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    res = rb.gate(MAGDIR, tmp_path / "run", ["fill_1"])
    assert not res.ok and len(res.failures) == 2
    assert all(expect in f for f in res.failures), res.failures
    assert all(r.magic is not None for r in res.layouts)     # Magic ran; KLayout did not


def test_magic_box_count_switch_refused(tmp_path):
    blocks, boxes = rb.layout("VPWR", [name("fill_1")], MAGDIR)
    mag = rb.write_mag("x", blocks, boxes, MAGDIR, tmp_path)
    with pytest.raises(SignoffError, match="magic failed"):
        magic_drc.run_magic_drc(mag, tmp_path / "x.gds", boxes="some")


@pytest.mark.parametrize("log", [
    "ZUCAS DRC_COUNT 1\nZUCAS DRC_RULE 1 x (a.1)\nZUCAS DRC_AT 0 0 1\nZUCAS DONE x\n",
    "ZUCAS DRC_COUNT 1\nZUCAS DRC_AT 0 0 1 1\nZUCAS DRC_RULE 1 x (a.1)\nZUCAS DONE x\n",
])
def test_magic_box_that_cannot_be_read_is_refused(log):
    with pytest.raises(SignoffError, match="could not be read"):
        magic_drc.parse_magic(log)


# ---------------------------------------------------------------- errors back to their blocks
def _mapped(magic=None, values=(), boundary="VPWR"):
    blocks, _ = rb.layout(boundary, [name("fill_1"), TAP], MAGDIR)
    res = rb.LayoutResult("t", boundary, blocks)
    res.magic = magic or magic_drc.MagicReport(0)
    res.klayout = klayout_drc.KlayoutReport(categories=253, values=list(values))
    for cat, _ in values:
        res.klayout.items[cat] = res.klayout.items.get(cat, 0) + 1
    rb.map_errors(res)
    return blocks, res


def _inside(blk, d=10):
    """A box inside the block's lower cell, near the row edge (5 nm units)."""
    (_, _, a0, a1, k, _) = blk.insts[1]
    y = (k + 1) * rb.ROW_H
    return (a0 + d, y - d, a0 + 2 * d, y + d)


def test_errors_map_to_their_block():
    blocks, _ = _mapped()
    b3, b9 = blocks[3], blocks[9]
    x0, y0, x1, y1 = _inside(b9)
    val = f"edge-pair: ({tech.um(x0)},{tech.um(y0)};{tech.um(x1)},{tech.um(y0)})/" \
          f"({tech.um(x1)},{tech.um(y1)};{tech.um(x0)},{tech.um(y1)})"
    mag = magic_drc.MagicReport(1, rules={"why (r.1)": 1}, boxes={"why (r.1)": [_inside(b3)]})
    _, res = _mapped(mag, [("psdm.2", [val])])
    assert not res.failures, res.failures
    assert set(res.dirty) == {b3.case, b9.case}
    assert res.dirty[b3.case][0].startswith("Magic why (r.1) at ")
    assert res.dirty[b9.case][0].startswith("KLayout psdm.2 at ")
    assert "lower fill_1" in res.dirty[b9.case][0] or "lower tap_1" in res.dirty[b9.case][0]


@pytest.mark.parametrize("bad,expect", [
    ("gap", "lies in no block"),
    ("text", "not a shape"),
    ("garbled", "could not be read"),
    ("none", "without a shape"),
    ("count", "gave no box"),
    ("short", "printed 1"),
])
def test_errors_that_map_nowhere_or_cannot_be_read_fail(bad, expect):
    blocks, _ = _mapped()
    b = blocks[0]
    gap_box = (b.region[2] + rb.GAP_X // 2, b.region[1], b.region[2] + rb.GAP_X // 2 + 4,
               b.region[1] + 4)
    mag, values = None, []
    if bad == "gap":
        mag = magic_drc.MagicReport(1, rules={"w": 1}, boxes={"w": [gap_box]})
    elif bad == "text":
        values = [("nsdm.2", ["text: 'nsdm.2'"])]
    elif bad == "garbled":
        values = [("nsdm.2", ["edge-pair: (0.1,0.2;0.3"])]
    elif bad == "none":
        values = [("nsdm.2", [])]
    elif bad == "count":
        mag = magic_drc.MagicReport(2, rules={"w": 2})
    elif bad == "short":
        mag = magic_drc.MagicReport(2, rules={"w": 2}, boxes={"w": [_inside(b)]})
    _, res = _mapped(mag, values)
    assert any(expect in f for f in res.failures), res.failures
    g = rb.GateResult([name("fill_1"), TAP], [res, res])
    assert not g.ok


def test_gate_result_without_both_layouts_or_all_blocks_fails():
    blocks, res = _mapped()
    assert not res.failures and not res.dirty
    names = [name("fill_1"), TAP]
    assert rb.GateResult(names, [res, res]).ok
    assert not rb.GateResult(names, [res]).ok
    short = rb.LayoutResult("s", "VGND", blocks[:-1], res.magic, res.klayout)
    assert not rb.GateResult(names, [res, short]).ok

"""Characterisation sessions and the benchmark report (zucas/char/sessions.py; issue 12,
section 1): the plan's shares, the order of the run, the report's lines and projection. The
figures themselves come from `make bench-char` (a benchmark that writes a report), never from
a timed test; these tests use made-up session records."""
import re
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT, CELLS
from zucas.char import bench, sessions
from zucas.char.corners import CORNERS

ROOT = Path(__file__).resolve().parents[1]
PEX = ROOT / "build" / "pex"
ALL = list(CORNERS)


def _records(seconds_per_transient=0.5):
    """Made-up records of every session of the library (a second a session start-up)."""
    out = []
    for s in sessions.plan(CELLS, ALL):
        n = s.transients()
        out.append({"session": s.name, "cell": s.cell, "corner": s.corner,
                    "events": len(s.event_ids), "transients": n, "ops": s.operating_points(),
                    "seconds": 1.0 + n * seconds_per_transient})
    return out


@pytest.fixture(scope="module")
def pex():
    for c in CELLS:
        assert (PEX / f"{c.name}.spice").is_file(), f"no extracted netlist {c.name} (make views)"
    return PEX


def test_lpt_wall_is_the_largest_first_schedule_both_orders():
    # 3, 3 | 2 -> 5, 3 | 2 -> 5, 5 | 2 -> 7, 5
    assert sessions.lpt_wall([3, 3, 2, 2, 2], 2) == 7
    assert sessions.lpt_wall([2, 2, 2, 3, 3], 2) == 7
    assert sessions.lpt_wall([1, 9], 4) == 9 and sessions.lpt_wall([9, 1], 4) == 9
    assert sessions.lpt_wall([], 8) == 0


def test_the_plan_counts_transients_and_operating_points():
    plan = sessions.plan(CELLS, ALL)
    maj = [s for s in plan if s.cell == "dcvs_maj3_1" and s.corner == ALL[0]]
    assert len(maj) == len(bench.events(BY_SHORT["dcvs_maj3_1"])) == 6
    assert all(s.transients() == 36 * 2 for s in maj)
    assert [s.operating_points() for s in maj] == [8, 0, 0, 0, 0, 0]
    taps = [s for s in plan if s.cell == "tap_1"]
    assert len(taps) == 3 and all(s.transients() == 0 and s.operating_points() == 1 for s in taps)
    two = sessions.plan([BY_SHORT["dcvs_maj3_1"]], ALL[:1], events_per_session=4)
    assert [s.event_ids for s in two] == [(0, 1, 2, 3), (4, 5)]
    with pytest.raises(ValueError):
        sessions.plan(CELLS, ALL, events_per_session=0)
    with pytest.raises(ValueError):
        sessions.plan(CELLS, ["nokit_025C_1v80"])


def test_the_larger_count_of_work_runs_first_both_orders():
    a = sessions.Session("dcvs_maj3_1", ALL[0], (0,), False)
    b = sessions.Session("inv_1", ALL[0], (0,), False)
    assert sessions.work_count(a, 400) > sessions.work_count(b, 40)
    order = sorted([a, b], key=lambda s: -sessions.work_count(s, {a: 400, b: 40}[s]))
    assert order == [a, b]
    order = sorted([b, a], key=lambda s: -sessions.work_count(s, {a: 400, b: 40}[s]))
    assert order == [a, b]


def test_the_report_lists_every_session_and_ends_with_the_library_line(pex):
    recs = _records()
    text = sessions.report_text(recs, 123.4, 8, "make bench-char", "abc", ALL, len(CELLS))
    lines = text.splitlines()
    assert lines[-1] == f"library: {len(CELLS)} cells, three corners, 123 s wall on 8 cores", lines[-1]
    for r in recs:
        row = [l for l in lines if l.startswith(r["session"] + " ")]
        assert len(row) == 1, r["session"]
        f = row[0].split()
        assert f[1:] == [r["cell"], r["corner"], str(r["transients"]), str(r["ops"]),
                         f"{r['seconds']:.1f}"], row
    for cell, _, _ in sessions.PLANNED:
        assert any(l.strip().startswith(cell.short + " ") for l in lines), cell.short
    assert any("thirteen cells, three corners" in l and "on 8 cores" in l for l in lines)


def test_the_projection_scales_the_reference_cells_measured_time(pex):
    """Twice the measured seconds per transient give twice each planned cell's estimate."""
    one = sessions.projection(_records(0.5), ALL)
    two = sessions.projection(_records(1.0), ALL)
    assert len(one) == len(two)
    for q, p in zip(one, two):
        assert p[:4] == q[:4]
        if p[2]:
            assert q[4] < p[4] < 2.01 * q[4], (p, q)
    xor3 = [p for p in one if p[0] == "dcvs_xor3_1"]
    assert len(xor3) == 3 * 12 and all(p[2] == 72 for p in xor3)   # 3 pairs x 4 side sets


def test_the_projection_is_not_made_without_its_reference_cells(pex):
    recs = [r for r in _records() if r["cell"] != "dcvs_maj3_1"]
    text = sessions.report_text(recs, 10, 8, "x", "y", ALL, 6)
    assert "Projection for the thirteen cells: not made" in text
    assert text.splitlines()[-1] == "library: 6 cells, three corners, 10 s wall on 8 cores"

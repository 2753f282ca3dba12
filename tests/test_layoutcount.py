"""zucas/layoutcount.py: the shape counts that size the hang guards of layout tool runs.

flat_shapes is checked against KLayout's own recursive shape count (klayout.db, from the venv)
on a GDS written here with a placement, an array of placements and a cell placed at two levels,
and on every library cell's GDS; mag_rects on .mag files written here. A file that is not a
layout, or a layout that places a cell it does not hold, raises."""
import struct
from pathlib import Path

import pytest
import klayout.db as db

from zucas import layoutcount
from zucas.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]


def klayout_count(path) -> int:
    ly = db.Layout()
    ly.read(str(path))
    n = 0
    for top in ly.top_cells():
        for li in ly.layer_indexes():
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                n += 1
                it.next()
    return n


def hierarchy_gds(path):
    """TOP: 1 box + 2 x MID + a 2 x 3 array of LEAF; MID: 2 boxes + 1 text + 1 x LEAF;
    LEAF: 3 boxes. Flattened: 1 + 2 x (3 + 3) + 6 x 3 = 31. An unplaced cell SPARE (2 boxes)
    is a second top: 33 in all."""
    ly = db.Layout()
    l1 = ly.layer(68, 20)
    leaf, mid, top, spare = (ly.create_cell(n) for n in ("LEAF", "MID", "TOP", "SPARE"))
    for k in range(3):
        leaf.shapes(l1).insert(db.Box(k * 100, 0, k * 100 + 50, 50))
    mid.shapes(l1).insert(db.Box(0, 0, 10, 10))
    mid.shapes(l1).insert(db.Box(20, 0, 30, 10))
    mid.shapes(l1).insert(db.Text("A", 0, 0))
    mid.insert(db.CellInstArray(leaf.cell_index(), db.Trans(0, 1000)))
    top.shapes(l1).insert(db.Box(0, 0, 5, 5))
    for x in (0, 5000):
        top.insert(db.CellInstArray(mid.cell_index(), db.Trans(x, 0)))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(0, 9000), db.Vector(400, 0),
                                db.Vector(0, 400), 2, 3))
    spare.shapes(l1).insert(db.Box(0, 0, 7, 7))
    spare.shapes(l1).insert(db.Box(9, 0, 17, 7))
    ly.write(str(path))
    return path


def test_flat_shapes_of_a_hierarchy_equals_klayouts_count(tmp_path):
    g = hierarchy_gds(tmp_path / "h.gds")
    assert layoutcount.flat_shapes(g) == klayout_count(g) == 33


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_flat_shapes_of_each_cell_gds_equals_klayouts_count(cell):
    g = ROOT / "build" / "gds" / f"{cell.name}.gds"
    assert g.is_file(), f"missing {g}: run `make views`"
    n = layoutcount.flat_shapes(g)
    assert n > 0 and n == klayout_count(g)


def test_a_file_that_is_not_gds_raises(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    with pytest.raises(layoutcount.LayoutCountError):
        layoutcount.flat_shapes(bad)
    with pytest.raises(layoutcount.LayoutCountError):
        layoutcount.flat_shapes(tmp_path / "none.gds")


def test_a_gds_cut_short_raises(tmp_path):
    g = hierarchy_gds(tmp_path / "h.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(g.read_bytes()[:-40])
    with pytest.raises(layoutcount.LayoutCountError):
        layoutcount.flat_shapes(cut)


def _rec(rtype, data=b""):
    return struct.pack(">HBB", 4 + len(data), rtype, 0) + data


def _name(s):
    b = s.encode()
    return b + b"\0" * (len(b) % 2)


def test_a_placement_of_a_missing_structure_raises(tmp_path):
    # DELIBERATE TEST DAMAGE: TOP places GONE, which the file does not hold
    data = (_rec(0x00, struct.pack(">h", 600)) + _rec(0x05, bytes(24)) + _rec(0x06, _name("TOP"))
            + _rec(0x0A) + _rec(0x12, _name("GONE")) + _rec(0x10, bytes(8)) + _rec(0x11)
            + _rec(0x07) + _rec(0x04))
    g = tmp_path / "missing.gds"
    g.write_bytes(data)
    with pytest.raises(layoutcount.LayoutCountError, match="GONE"):
        layoutcount.flat_shapes(g)


def test_mag_rects_flattens_uses_and_arrays(tmp_path):
    (tmp_path / "leaf.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\nrect 20 0 30 10\n"
        "<< labels >>\nrlabel metal1 0 0 10 10 0 A\n<< end >>\n")
    other = tmp_path / "lib"
    other.mkdir()
    (other / "far.mag").write_text("magic\n<< poly >>\nrect 0 0 1 1\nrect 0 0 2 2\nrect 0 0 3 3\n"
                                   "<< end >>\n")
    (tmp_path / "top.mag").write_text(
        "magic\ntech sky130A\n<< metal2 >>\nrect 0 0 5 5\n"
        "use leaf leaf_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 30 10\n"
        "use leaf leaf_1\narray 0 2 40 0 1 20\ntimestamp 0\ntransform 1 0 0 0 1 100\n"
        "box 0 0 30 10\n"
        f"use far far_0 {other}\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 3 3\n<< end >>\n")
    # 1 own + 2 (leaf_0) + 2 x 3 x 2 (the 3 x 2 array of leaf) + 3 (far) = 18
    assert layoutcount.mag_rects(tmp_path / "top.mag") == 18
    with pytest.raises(layoutcount.LayoutCountError):
        layoutcount.mag_rects(tmp_path / "none.mag")

"""No-kit-copy gate (the specification, section 10.7; issue 2, gate 6): a KLayout XOR of diff,
poly, li1 and met1 finds no cell of ours equal to any sky130_fd_sc_hd cell. The copies of kit
cells below are made in temp dirs only, to show that the check finds a copy."""
import pytest

from zucas.cells import CELLS
from zucas.signoff import kit_xor, views
from zucas.signoff.views import ROOT, SignoffError

import klayout.db as db

MAGDIR = ROOT / "library" / "mag"
KIT_CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("xor_views")
    views.build([c.short for c in CELLS], MAGDIR, out)
    return out / "gds"


@pytest.fixture(scope="module")
def kit():
    return kit_xor.load_kit()


def test_no_cell_equals_a_kit_cell(gds_dir, kit):
    ours = kit_xor.load_ours({c.name: gds_dir / f"{c.name}.gds" for c in CELLS})
    assert len(kit) > 400          # every cell of the kit's library, not a few
    assert kit_xor.find_equal(ours, kit) == []


def test_gate_cli_passes(gds_dir):
    assert kit_xor.main(["--gds", str(gds_dir)]) == 0


def _kit_copy(tmp_path, name, edit=None):
    """DELIBERATE TEST BUG: a copy of a kit cell under one of our names, in a temp GDS."""
    src = db.Layout()
    src.read(str(kit_xor.kit_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(src.cell(KIT_CELL))
    if edit:
        edit(ly, c)
    p = tmp_path / f"{name}.gds"
    ly.write(str(p))
    return p


def test_renamed_kit_cell_is_found(tmp_path, kit):
    name = CELLS[0].name
    p = _kit_copy(tmp_path, name)
    ours = kit_xor.load_ours({name: p})
    assert (name, KIT_CELL) in kit_xor.find_equal(ours, kit)
    assert kit_xor.main(["--gds", str(tmp_path), CELLS[0].short]) == 1


@pytest.mark.parametrize("layer", sorted(kit_xor.LAYERS))
def test_one_layer_different_is_not_equal(tmp_path, kit, layer):
    """All layers but one equal to the kit cell: not a copy (each term of the verdict)."""
    l, d = kit_xor.LAYERS[layer]

    def shift_one(ly, c):
        idx = ly.find_layer(l, d)
        c.flatten(True)
        shapes = c.shapes(idx)
        s = next(iter(shapes.each()))
        s.transform(db.Trans(5, 0))           # 5 nm
    name = CELLS[0].name
    p = _kit_copy(tmp_path, name, shift_one)
    ours = kit_xor.load_ours({name: p})
    assert not kit_xor.equal(ours[name], kit[KIT_CELL])
    assert (name, KIT_CELL) not in kit_xor.find_equal(ours, kit)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SignoffError):
        kit_xor.gate(tmp_path)
    assert kit_xor.main(["--gds", str(tmp_path)]) == 1


def test_garbled_gds_fails(gds_dir, tmp_path):
    name = CELLS[0].name
    b = (gds_dir / f"{name}.gds").read_bytes()
    (tmp_path / f"{name}.gds").write_bytes(b[: len(b) // 2])
    with pytest.raises(SignoffError):
        kit_xor.load_ours({name: tmp_path / f"{name}.gds"})


def test_gds_without_the_cell_or_without_layers_fails(tmp_path):
    ly = db.Layout()
    ly.create_cell("other")
    ly.write(str(tmp_path / "a.gds"))
    with pytest.raises(SignoffError, match="no cell"):
        kit_xor.load_ours({"zucas12t__x": tmp_path / "a.gds"})
    with pytest.raises(SignoffError, match="no shape"):
        kit_xor.load_ours({"other": tmp_path / "a.gds"})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SignoffError):
        kit_xor.load_kit()

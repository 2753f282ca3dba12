"""No-kit-copy gate: KLayout XOR of diff, poly, li1 and met1 between each of our cells' GDS and
every cell of the kit's sky130_fd_sc_hd GDS, both at their own origin. A cell "equals" a kit
cell when all four XORs are empty; the gate fails on any equal pair.

    python -m zucas.signoff.kit_xor --gds build/gds [CELL...]

Runs in any Python that imports the `klayout` module (python3 here, or $PYTHON_EXE).
"""
import argparse
import os
import sys
from pathlib import Path

from zucas.cells import BY_SHORT, CELLS
from zucas.signoff.views import SignoffError, pdk_dir

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
DBU = 0.001   # regions are compared in 1 nm units


def _db():
    try:
        import klayout.db as db
    except ImportError as e:
        raise SignoffError("the klayout Python module is not importable "
                           f"(try $PYTHON_EXE={os.environ.get('PYTHON_EXE')})") from e
    return db


def kit_gds() -> Path:
    p = pdk_dir() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    if not p.is_file():
        raise SignoffError(f"missing kit GDS {p}")
    return p


def read_layout(path):
    db = _db()
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"missing GDS {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:           # KLayout raises RuntimeError on a damaged stream
        raise SignoffError(f"unreadable GDS {path}: {e}") from e
    return ly


def cell_regions(ly, cell) -> dict:
    """Flattened, merged region of each compared layer, in 1 nm units."""
    db = _db()
    scale = db.ICplxTrans(ly.dbu / DBU)
    out = {}
    for lname, (l, d) in LAYERS.items():
        idx = ly.find_layer(l, d)
        reg = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
        out[lname] = reg.transformed(scale).merged()
    return out


def equal(a: dict, b: dict) -> bool:
    """True when the XOR of every compared layer is empty."""
    return all((a[k] ^ b[k]).is_empty() for k in LAYERS)


def load_kit(path=None) -> dict:
    ly = read_layout(path or kit_gds())
    kit = {c.name: cell_regions(ly, c) for c in ly.each_cell()}
    if not kit:
        raise SignoffError(f"no cells in {path or kit_gds()}")
    return kit


def load_ours(gds_paths: dict) -> dict:
    """{cell name: GDS path} -> {cell name: regions}; each GDS must hold that cell with
    something on at least one compared layer."""
    ours = {}
    for name, path in gds_paths.items():
        ly = read_layout(path)
        cell = ly.cell(name)
        if cell is None:
            raise SignoffError(f"{path}: no cell {name}")
        regs = cell_regions(ly, cell)
        if all(r.is_empty() for r in regs.values()):
            raise SignoffError(f"{path}: {name} has no shape on {sorted(LAYERS)}: nothing to compare")
        ours[name] = regs
    return ours


def find_equal(ours: dict, kit: dict) -> list:
    """Every (our cell, kit cell) pair whose four XORs are all empty."""
    return [(o, k) for o, ro in ours.items() for k, rk in kit.items() if equal(ro, rk)]


def gate(gds_dir, shorts=None, kit_path=None):
    """Returns (equal pairs, number of cell pairs compared)."""
    names = [BY_SHORT[s].name for s in shorts] if shorts else [c.name for c in CELLS]
    ours = load_ours({n: Path(gds_dir) / f"{n}.gds" for n in names})
    kit = load_kit(kit_path)
    return find_equal(ours, kit), len(ours) * len(kit)


def main(argv=None):
    ap = argparse.ArgumentParser(description="no cell equals a sky130_fd_sc_hd cell")
    ap.add_argument("--gds", required=True, help="folder with zucas12t__<cell>.gds")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        for s in a.cells:
            if s not in BY_SHORT:
                raise SignoffError(f"unknown cell '{s}'")
        pairs, n = gate(a.gds, a.cells)
    except SignoffError as e:
        print(f"kit XOR: FAILED: {e}", file=sys.stderr)
        return 1
    for o, k in pairs:
        print(f"kit XOR: {o} EQUALS kit cell {k} on {', '.join(LAYERS)}")
    print(f"kit XOR: {n} cell pairs compared on {len(LAYERS)} layers; {len(pairs)} equal")
    return 1 if pairs else 0


if __name__ == "__main__":
    sys.exit(main())

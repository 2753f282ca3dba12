"""Planted synthesiser bugs (the specification, section 9.5): each patch in tests/cases/patches/
is applied to a copy of the synthesiser in a temp dir, the cell is synthesised and extracted
by that copy, and a sign-off check must fail on the result."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import BY_SHORT, CELLS, Cell
from zucas.char import funcgate
from zucas.char.corners import CORNERS
from zucas.signoff import lvs, magic_drc, views
from zucas.synth.acceptance import synth_guard
import tooling
from tooling import views_guard

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "cases" / "patches"
# The copy's synthesis has the synthesiser's guard (zucas.synth.acceptance.synth_guard;
# 0.38-1.36 s measured), its views the `make views` guard for one cell (tests/tooling.py;
# 0.36-0.56 s), Magic's extraction the views' guard (zucas.signoff.views.magic_guard; 0.29-0.30 s);
# `patch` the guard of tooling.patched_copy.


def patched_copy(tmp_path, patch_name):
    """A copy of the product's code, cells and scripts with one deliberate test bug applied."""
    return tooling.patched_copy(tmp_path, PATCHES / patch_name)


def build_and_extract(copy, short):
    env = dict(os.environ, PYTHONPATH=str(copy))
    for cmd, hang in (
            ([sys.executable, "-m", "zucas.synth.build", "--out", str(copy / "mag"), short],
             synth_guard(None, short)),
            ([sys.executable, "-m", "zucas.signoff.views", "--mag", str(copy / "mag"),
              "--out", str(copy / "build"), short], views_guard([short]))):
        r = guard.run(cmd, hang, cwd=copy, env=env, capture_output=True, text=True)
        assert r.returncode == 0, f"{cmd}: {r.stdout[-1500:]}{r.stderr[-1500:]}"
    return copy / "build"


DCVS = [c for c in CELLS if c.pairs]
# The exchanged pair of each DCVS cell: A and A_N where the cell has them, else A1 and A1_N
# (dcvs_mux2_1, dcvs_ao21_1), each its own patch.
SWAP_PATCH = {"A": "swap_a_an_gates.patch", "A1": "swap_a1_a1n_gates.patch"}


def swap_patch(cell):
    pin = "A" if "A" in cell.inputs else "A1"
    assert pin in cell.inputs and f"{pin}_N" in cell.inputs, f"{cell.short}: no pair to exchange"
    return SWAP_PATCH[pin]


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_unpatched_copy_passes_the_function_gate(tmp_path, cell):
    # the same path without the bug passes, so a failure below is the bug's doing
    copy = tmp_path / "repo"
    for part in ("zucas", "cells", "scripts"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    out = build_and_extract(copy, cell.short)
    probs = funcgate.check(cell, CORNERS["tt_025C_1v80"], out / "pex" / f"{cell.name}.spice",
                           ROOT / "library" / "verilog" / "zucas12t.v", tmp_path / "run")
    assert probs == []


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    """Per DCVS cell: the cell built and extracted by a copy of the synthesiser with the
    swap_a_an_gates or swap_a1_a1n_gates patch (swap_patch; made once per cell, on first use)."""
    made = {}

    def get(short):
        if short not in made:
            tmp = tmp_path_factory.mktemp(f"swap_{short}")
            made[short] = (build_and_extract(patched_copy(tmp, swap_patch(BY_SHORT[short])), short),
                           tmp)
        return made[short]
    return get


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_tree_gates_a_and_a_n_exchanged_fail_the_function_gate(swapped, tmp_path, cell, corner):
    out, _ = swapped(cell.short)
    probs = funcgate.check(cell, CORNERS[corner], out / "pex" / f"{cell.name}.spice",
                           ROOT / "library" / "verilog" / "zucas12t.v", tmp_path / "run")
    assert probs, f"the function gate passed a cell whose tree's gates are exchanged ({swap_patch(cell)})"


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_tree_gates_a_and_a_n_exchanged_fail_lvs(swapped, tmp_path, cell):
    out, _ = swapped(cell.short)
    v = lvs.lvs(out / "lvs" / f"{cell.name}.spice", ROOT / "cells" / f"{cell.short}.spice",
                cell.name, tmp_path / "lvs")
    assert not v.ok


# --- folding: a fold shares its contact (the specification, sections 5.2 and 9.5) ----------
FOLD_CASE = ROOT / "tests" / "cases" / "fold" / "fold_inv.spice"
FOLD_CELL = ("Cell('case_fold_inv', ('A', 'Y', 'VPWR', 'VGND', 'VPB', 'VNB'), inputs=('A',), "
             "outputs=('Y',), functions={'Y': '!A'})")
EXTRACT = ROOT / "scripts" / "magic" / "extract_lvs.tcl"


def synth_fold_case(code_root, magdir):
    """Run the synthesiser found at code_root on the fold test case; returns the .mag path."""
    magdir.mkdir(parents=True, exist_ok=True)
    out = magdir / "zucas12t__case_fold_inv.mag"
    prog = ("import sys\nfrom zucas.cells import Cell\nfrom zucas.synth import build\n"
            f"open(sys.argv[2], 'w').write(build.mag_text_for({FOLD_CELL}, sys.argv[1]))\n")
    r = guard.run([sys.executable, "-c", prog, str(FOLD_CASE), str(out)], synth_guard(FOLD_CASE),
                  cwd=code_root, env=dict(os.environ, PYTHONPATH=str(code_root)),
                  capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    shutil.copy(ROOT / "library" / "mag" / "zucas12t__tap_1.mag", magdir)
    return out


def extract(magdir, cell, outdir):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, ZUCAS_MAG_DIR=str(magdir), ZUCAS_CELL=cell, ZUCAS_OUT_DIR=str(outdir))
    r = guard.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(EXTRACT)],
                  views.magic_guard(f"Magic extraction of {cell}",
                                    views.mag_rects(magdir / f"{cell}.mag")),
                  cwd=outdir.parent, env=env, capture_output=True, text=True,
                  stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    return outdir / f"{cell}.spice"


def test_fold_case_folds_shares_contacts_and_signs_off(tmp_path):
    cell = eval(FOLD_CELL)
    from zucas.synth import build
    nl, rows = build.stages_for(cell, FOLD_CASE)
    pl = next(build.placements(rows, False))
    shared = [c for c in pl.contacts if c.fold_shared]
    assert [d.w for d in nl.devices if d.kind == "n"] == [0.7] * 3 and len(shared) == 2
    assert all(len(c.cuts) >= 2 for c in shared)
    magdir = tmp_path / "mag"
    synth_fold_case(ROOT, magdir)
    row = [("zucas12t__tap_1", False), (cell.name, False), (cell.name, True), ("zucas12t__tap_1", False)]
    res = magic_drc.check_array("drc_fold", magdir, row, tmp_path / "drc")
    assert res.ok, res.summary()
    v = lvs.lvs(extract(magdir, cell.name, tmp_path / "ext"), FOLD_CASE, cell.name, tmp_path / "lvs")
    assert v.ok, v.summary()


def test_dropped_fold_contact_fails_lvs(tmp_path):
    copy = patched_copy(tmp_path, "drop_fold_contact.patch")
    cell = eval(FOLD_CELL)
    magdir = tmp_path / "mag"
    synth_fold_case(copy, magdir)
    assert "ndiffc" in (magdir / f"{cell.name}.mag").read_text()
    v = lvs.lvs(extract(magdir, cell.name, tmp_path / "ext"), FOLD_CASE, cell.name, tmp_path / "lvs")
    assert not v.ok, "LVS passed a folded device whose shared contacts were dropped"


def test_dropped_fold_contact_fails_lvs_on_the_library_cell(tmp_path):
    """The same patch on the library's dcvs_and2_1, whose sized trees are folded: the cell the
    patched synthesiser writes fails LVS against cells/dcvs_and2_1.spice."""
    from zucas.synth import build
    cell = BY_SHORT["dcvs_and2_1"]
    pl, _ = build.route_first(cell, build.stages("dcvs_and2_1")[1])
    assert any(c.fold_shared for c in pl.contacts), "dcvs_and2_1 has no folded device any more"
    copy = patched_copy(tmp_path, "drop_fold_contact.patch")
    out = build_and_extract(copy, "dcvs_and2_1")
    v = lvs.lvs(out / "lvs" / f"{cell.name}.spice", ROOT / "cells" / "dcvs_and2_1.spice",
                cell.name, tmp_path / "lvs")
    assert not v.ok, "LVS passed dcvs_and2_1 with its fold contacts dropped"

"""Planted synthesiser bugs (the specification, section 9.5): each patch in tests/cases/patches/
is applied to a copy of the synthesiser in a temp dir, the cell is synthesised and extracted
by that copy, and a sign-off check must fail on the result."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT
from zucas.char import funcgate
from zucas.char.corners import CORNERS
from zucas.signoff import lvs

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "cases" / "patches"


def patched_copy(tmp_path, patch_name):
    """A copy of the product's code, cells and scripts with one deliberate test bug applied."""
    copy = tmp_path / "repo"
    for part in ("zucas", "cells", "scripts"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = PATCHES / patch_name
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"the patch did not apply: {r.stdout}{r.stderr}"
    return copy


def build_and_extract(copy, short):
    env = dict(os.environ, PYTHONPATH=str(copy))
    for cmd in ([sys.executable, "-m", "zucas.synth.build", "--out", str(copy / "mag"), short],
                [sys.executable, "-m", "zucas.signoff.views", "--mag", str(copy / "mag"),
                 "--out", str(copy / "build"), short]):
        r = subprocess.run(cmd, cwd=copy, env=env, capture_output=True, text=True)
        assert r.returncode == 0, f"{cmd}: {r.stdout[-1500:]}{r.stderr[-1500:]}"
    return copy / "build"


def test_unpatched_copy_passes_the_function_gate(tmp_path):
    # the same path without the bug passes, so a failure below is the bug's doing
    copy = tmp_path / "repo"
    for part in ("zucas", "cells", "scripts"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    cell = BY_SHORT["dcvs_and2_1"]
    out = build_and_extract(copy, cell.short)
    probs = funcgate.check(cell, CORNERS["tt_025C_1v80"], out / "pex" / f"{cell.name}.spice",
                           ROOT / "library" / "verilog" / "zucas12t.v", tmp_path / "run")
    assert probs == []


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_tree_gates_a_and_a_n_exchanged_fail_the_function_gate(tmp_path, corner):
    copy = patched_copy(tmp_path, "swap_a_an_gates.patch")
    cell = BY_SHORT["dcvs_and2_1"]
    out = build_and_extract(copy, cell.short)
    probs = funcgate.check(cell, CORNERS[corner], out / "pex" / f"{cell.name}.spice",
                           ROOT / "library" / "verilog" / "zucas12t.v", tmp_path / "run")
    assert probs, "the function gate passed a cell whose tree's A and A_N gates are exchanged"
    # LVS against the source netlist sees it too
    v = lvs.lvs(out / "lvs" / f"{cell.name}.spice", ROOT / "cells" / f"{cell.short}.spice",
                cell.name, tmp_path / "lvs")
    assert not v.ok

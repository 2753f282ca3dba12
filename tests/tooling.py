"""Helpers the tests share: a tool or kit file that is missing fails the test, never skips it;
the hang guards (zucas/guard.py) of the programs that several test files run. A run stopped by
its guard raises zucas.guard.CouldNotRun ("could not run", naming the guard): the test fails."""
import shutil
from pathlib import Path

from zucas import guard, kit
from zucas.cells import CELLS
from zucas.guard import Guard


def need(tool):
    exe = shutil.which(tool)
    assert exe, f"{tool} is not on PATH: this test cannot run, and that is a failure"
    return exe


def magicrc():
    rc = kit.pdk_root(AssertionError) / kit.KIT / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"missing {rc}"
    return rc


# `make views`, per cell of zucas/cells.py: CPU time (user + system) measured at aab7be4 with
# /usr/bin/time -f "%U %S %e" make -s views: 3.1 s for the 7 cells (make -s help alone 0.3 s).
VIEWS_BASE_S = 3.0
VIEWS_CELL_S = 1.0
# One git command: measured as above, 0.00 s for `git rev-parse HEAD` and `git status`.
GIT_S = 5.0


def views_guard(shorts=None) -> Guard:
    """The guard of `make views`, or of `python -m zucas.signoff.views` on the cells `shorts`."""
    if shorts is None:
        return Guard("make views", len(CELLS), "cells", VIEWS_CELL_S, VIEWS_BASE_S)
    return Guard(f"views of {' '.join(shorts)}", len(shorts), "cells", VIEWS_CELL_S,
                 VIEWS_BASE_S)


def git_guard(args) -> Guard:
    return Guard("git " + " ".join(args), 1, "git commands", GIT_S, 0)


# Hang guard of `patch`: CPU time (user + system) measured at aab7be4 with scripts/guard_times.py
# on tests/test_synth_patches.py: 0.00 s.
PATCH_S = 5.0
REPO = Path(__file__).resolve().parents[1]


def patched_copy(tmp_path, patch, parts=("zucas", "cells", "scripts")):
    """A copy of the product's folders `parts` in tmp_path/repo with one deliberate test bug
    (the patch file `patch`, whose first line says so) applied by `patch -p1`."""
    copy = Path(tmp_path) / "repo"
    for part in parts:
        shutil.copytree(REPO / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = Path(patch)
    assert patch.read_text().startswith("DELIBERATE TEST BUG"), patch
    r = guard.run(["patch", "-p1", "--batch", "-F0", "-i", str(patch)],
                  Guard(f"patch {patch.name}", 1, "patches", PATCH_S, 0), cwd=copy,
                  capture_output=True, text=True)
    assert r.returncode == 0, f"the patch did not apply: {r.stdout}{r.stderr}"
    return copy

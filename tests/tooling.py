"""Helpers the tests share: a tool or kit file that is missing fails the test, never skips it;
the hang guards (zucas/guard.py) of the programs that several test files run. A run stopped by
its guard raises zucas.guard.CouldNotRun ("could not run", naming the guard): the test fails."""
import shutil

from zucas import kit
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

"""The DCVS cells' source netlists (cells/<cell>.spice): the device counts each header states
("Tree devices: N with the two trees apart ...; M as written, and K after the merge stage")
against the netlist itself: N counts each tree nfet once per tree it serves
(zucas.sizing.dcvs.tree_groups), M the tree nfets written, K those left by stage 2
(zucas/synth/s2_merge.py). A header without the line, or with a count off by one, fails."""
import re
from pathlib import Path

import pytest

from zucas.cells import CELLS, PLANNED
from zucas.sizing import dcvs
from zucas.synth import s1_parse, s2_merge

ROOT = Path(__file__).resolve().parents[1]
# the DCVS cells whose header states the counts: built, and planned with a netlist written
SHARED = [c for c in CELLS if c.pairs and c.short != "dcvs_and2_1"] + \
    [c for c in PLANNED if c.pairs and (ROOT / "cells" / f"{c.short}.spice").is_file()]
# trees that share no device: the header says why (a shared form was slower)
UNSHARED = ("dcvs_ao21_1",)
W = r"[\s*]+"          # spaces, or a line break and the next comment line's "*"
COUNTS = re.compile(rf"Tree devices:{W}(\d+){W}with the two trees apart{W}\([^)]*\);{W}(\d+){W}as written,"
                    rf"{W}and{W}(\d+){W}after{W}the{W}merge{W}stage")


def stated(text):
    m = COUNTS.search(text)
    assert m, "no 'Tree devices: ...' counts in the header"
    return tuple(int(x) for x in m.groups())


def counted(cell, text, path):
    groups = dcvs.tree_groups(text, cell)
    nl = s1_parse.read(str(path))
    merged = s2_merge.merge(nl, cell.inputs, cell.pairs, cell.outputs)
    return (sum(len(g) for g in groups.values()), len(groups),
            sum(d.kind == "n" for d in merged.devices))


@pytest.mark.parametrize("cell", SHARED, ids=lambda c: c.short)
def test_header_counts_are_the_netlists(cell):
    path = ROOT / "cells" / f"{cell.short}.spice"
    text = path.read_text()
    got = counted(cell, text, path)
    print(f"{cell.short}: apart {got[0]}, written {got[1]}, after merge {got[2]}")
    assert stated(text) == got
    if cell.short in UNSHARED:
        assert got[0] == got[1] == got[2]
    else:
        assert got[0] > got[1], "the two trees share no device"


@pytest.mark.parametrize("cell", SHARED, ids=lambda c: c.short)
@pytest.mark.parametrize("which", [1, 2, 3])
@pytest.mark.parametrize("step", [1, -1])
def test_a_count_off_by_one_fails(cell, which, step):
    path = ROOT / "cells" / f"{cell.short}.spice"
    text = path.read_text()
    m = COUNTS.search(text)
    a, b = m.span(which)
    bad = text[:a] + str(int(text[a:b]) + step) + text[b:]
    assert stated(bad) != counted(cell, text, path)


def test_a_header_without_counts_fails():
    with pytest.raises(AssertionError):
        stated("* zucas12t__x: no counts here\n.subckt x A\n.ends x\n")

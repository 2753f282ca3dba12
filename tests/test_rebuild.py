"""Every cell rebuilt from source (the specification, section 10.1): the synthesiser run on
cells/<cell>.spice writes, byte for byte, the committed library/mag/zucas12t__<cell>.mag."""
import re
import sys
from pathlib import Path

import pytest

from zucas.cells import CELLS
from zucas.synth import build, s1_parse

ROOT = Path(__file__).resolve().parents[1]
MAG = ROOT / "library" / "mag"


def differences(committed: str, rebuilt: str) -> list:
    """Line-level differences (first few), empty when the two texts are equal."""
    if committed == rebuilt:
        return []
    a, b = committed.splitlines(), rebuilt.splitlines()
    out = [f"line {i + 1}: committed {x!r}, rebuilt {y!r}" for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        out.append(f"{len(a)} committed lines, {len(b)} rebuilt")
    return out[:5] or ["texts differ (line endings or trailing text)"]


def committed(cell):
    path = MAG / f"{cell.name}.mag"
    if not path.is_file():
        raise FileNotFoundError(f"no committed {path}")
    return path.read_text()


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_cell_rebuilt_from_source_equals_the_library(cell):
    assert differences(committed(cell), build.mag_text(cell.short)) == []


def test_a_rectangle_moved_by_one_grid_step_is_seen():
    cell = next(c for c in CELLS if c.short == "dcvs_and2_1")
    text = committed(cell)
    m = re.search(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    moved = text[:m.start()] + f"rect {int(m.group(1)) + 1} {m.group(2)} {int(m.group(3)) + 1} {m.group(4)}" + text[m.end():]
    assert differences(moved, build.mag_text(cell.short))


def test_a_truncated_or_empty_library_cell_is_seen():
    cell = CELLS[0]
    text = committed(cell)
    assert differences(text[: len(text) // 2], build.mag_text(cell.short))
    assert differences("", build.mag_text(cell.short))
    assert differences(text + "\n", build.mag_text(cell.short))


def test_a_missing_library_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "MAG", tmp_path)
    with pytest.raises(FileNotFoundError):
        committed(CELLS[0])


def test_a_garbled_source_netlist_fails(tmp_path):
    (tmp_path / "inv_1.spice").write_text(".subckt zucas12t__inv_1 A Y VPWR VGND VPB VNB\nthis is not spice\n.ends\n")
    with pytest.raises(s1_parse.ParseError):
        build.mag_text("inv_1", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        build.mag_text("dcvs_and2_1", str(tmp_path))

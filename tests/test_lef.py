"""LEF gate (the specification, section 10.6; issue 2, gate 4): the committed LEF in library/lef
equals the LEF regenerated from library/mag, byte for byte (Magic writes no date into LEF, so
nothing is stripped). Needs magic and $PDK_ROOT: without them these tests fail."""
import re
import shutil
from pathlib import Path

import pytest

from zucas.cells import CELLS
from zucas.signoff import lef, views
from zucas.signoff.views import ROOT, SignoffError
from zucas.tech import TEMPLATE

MAGDIR = ROOT / "library" / "mag"
COMMITTED = ROOT / "library" / "lef"


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    out = tmp_path_factory.mktemp("lef_regen")
    views.build([c.short for c in CELLS], MAGDIR, out)
    lef.release(out / "lef", out / "released")
    return out / "released"


def test_committed_lef_equals_regenerated(regenerated):
    diffs = lef.compare(COMMITTED, regenerated)
    assert not diffs, "\n".join(diffs)


def test_magic_lef_has_no_date(regenerated):
    for p in regenerated.glob("*.lef"):
        assert not re.search(r"(?i)\b(date|created|20\d\d[-/])", p.read_text()), p


def test_site_definition():
    text = (COMMITTED / lef.SITE_FILE).read_text()
    assert text == lef.site_lef()
    assert f"SITE {TEMPLATE.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.46 BY 4.80 ;\n" in text


def test_every_cell_on_the_site(regenerated):
    for c in CELLS:
        t = (regenerated / f"{c.name}.lef").read_text()
        assert f"  SITE {TEMPLATE.site_name} ;" in t
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", t).groups())
        assert h == round(TEMPLATE.height, 3)
        assert abs(w / TEMPLATE.site_w - round(w / TEMPLATE.site_w)) < 1e-9, f"{c.name}: width {w}"


# ---------------------------------------------------------------- must fail
PIN_PATCH = """# DELIBERATE TEST BUG: the first RECT of the first PIN is moved sideways (0.46 or 0.005 um).
# Applied by tests/test_lef.py to a COPY of library/lef in a temp dir, never to library/lef.
"""


def _copy(tmp):
    d = Path(tmp) / "lef"
    shutil.copytree(COMMITTED, d)
    return d


def move_first_pin_rect(text, dx=0.46):
    lines = text.splitlines(keepends=True)
    in_pin = False
    for i, l in enumerate(lines):
        if re.match(r"^  PIN ", l):
            in_pin = True
        elif in_pin and l.strip().startswith("RECT "):
            x0, y0, x1, y1 = map(float, l.split()[1:5])
            ind = l[: len(l) - len(l.lstrip())]
            lines[i] = f"{ind}RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;\n"
            return "".join(lines), l, lines[i]
    raise AssertionError("no PIN RECT found")


@pytest.mark.parametrize("dx", [0.46, 0.005, -0.005])
def test_pin_moved_off_its_shape_fails(regenerated, tmp_path, dx):
    """Moved by a site, and by one grid step either way."""
    assert PIN_PATCH.startswith("# DELIBERATE TEST BUG")
    d = _copy(tmp_path)
    p = d / f"{CELLS[0].name}.lef"
    text, old, new = move_first_pin_rect(p.read_text(), dx)
    assert old != new
    p.write_text(text)
    diffs = lef.compare(d, regenerated)
    assert len(diffs) == 1 and CELLS[0].name in diffs[0]


def test_missing_lef_fails(regenerated, tmp_path):
    d = _copy(tmp_path)
    (d / f"{CELLS[-1].name}.lef").unlink()
    assert any("missing" in x for x in lef.compare(d, regenerated))


def test_missing_site_lef_fails(regenerated, tmp_path):
    d = _copy(tmp_path)
    (d / lef.SITE_FILE).unlink()
    assert lef.compare(d, regenerated)


def test_truncated_lef_fails(regenerated, tmp_path):
    d = _copy(tmp_path)
    p = d / f"{CELLS[0].name}.lef"
    b = p.read_bytes()
    p.write_bytes(b[: len(b) - 20])
    assert lef.compare(d, regenerated)


def test_extra_lef_fails(regenerated, tmp_path):
    d = _copy(tmp_path)
    (d / "zucas12t__stale_1.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    assert lef.compare(d, regenerated)


def test_release_refuses_truncated_or_missing_source(tmp_path):
    src = tmp_path / "src"
    src.mkdir()
    for c in CELLS:
        shutil.copyfile(COMMITTED / f"{c.name}.lef", src / f"{c.name}.lef")
    t = (src / f"{CELLS[0].name}.lef").read_text()
    (src / f"{CELLS[0].name}.lef").write_text(t[: t.index("END LIBRARY")])
    with pytest.raises(SignoffError):
        lef.release(src, tmp_path / "out")
    (src / f"{CELLS[0].name}.lef").unlink()
    with pytest.raises(SignoffError, match="missing"):
        lef.release(src, tmp_path / "out")

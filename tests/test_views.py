"""Magic views of each cell (zucas/signoff/views.py): GDS, LVS netlist, netlist with parasitics,
LEF; and the ways the step must fail. Needs magic and $PDK_ROOT: without them these tests fail."""
import re
import shutil
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT, CELLS
from zucas.signoff import views
from zucas.signoff.views import ROOT, SignoffError

MAGDIR = ROOT / "library" / "mag"
SHORTS = [c.short for c in CELLS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    return out, views.build(SHORTS, MAGDIR, out)


def test_every_view_written(built):
    out, res = built
    assert set(res) == set(SHORTS)
    for s in SHORTS:
        name = BY_SHORT[s].name
        for view, sub, ext in (("gds", "gds", "gds"), ("lvs", "lvs", "spice"),
                               ("pex", "pex", "spice"), ("lef", "lef", "lef")):
            p = out / sub / f"{name}.{ext}"
            assert res[s][view] == p and p.is_file() and p.stat().st_size > 0
        assert (out / "signoff-views" / name / "magic.log").is_file()


@pytest.mark.parametrize("short", SHORTS)
def test_netlists_port_order_and_parasitics(built, short):
    out, _ = built
    cell = BY_SHORT[short]
    lvs = (out / "lvs" / f"{cell.name}.spice").read_text()
    pex = (out / "pex" / f"{cell.name}.spice").read_text()
    assert views.subckt_ports(pex, cell.name) == list(cell.ports)
    assert views.subckt_ports(lvs, cell.name) == list(cell.ports)
    assert not re.search(r"(?m)^[CR]\d", lvs), "LVS netlist carries parasitics"
    assert re.search(r"(?m)^C\d+ ", pex), "no parasitic capacitance in the pex netlist"
    devs = re.findall(r"(?m)^X\S* .* (sky130_fd_pr__\w+) ", pex)
    if not cell.outputs:                     # tap and fills: no devices, no extresist
        assert devs == []
        assert not re.search(r"(?m)^R\d+ ", pex), "parasitic resistance in a cell without devices"
    else:
        assert devs, "no devices extracted"
        assert re.search(r"(?m)^R\d+ ", pex), "no parasitic resistance (extresist) in the pex netlist"


@pytest.mark.parametrize("short", SHORTS)
def test_gds_holds_the_cell(built, short):
    import klayout.db as db
    out, _ = built
    ly = db.Layout()
    ly.read(str(out / "gds" / f"{BY_SHORT[short].name}.gds"))
    assert [c.name for c in ly.top_cells()] == [BY_SHORT[short].name]


@pytest.mark.parametrize("short", SHORTS)
def test_lef_properties_from_mag(built, short):
    out, _ = built
    name = BY_SHORT[short].name
    mag = (MAGDIR / f"{name}.mag").read_text()
    lef = (out / "lef" / f"{name}.lef").read_text()
    prop = dict(re.findall(r"(?m)^string (\S+) (.*)$", mag))
    x0, y0, x1, y1 = map(int, prop["FIXED_BBOX"].split())
    assert f"  SIZE {(x1 - x0) / 200:.3f} BY {(y1 - y0) / 200:.3f} ;" in lef
    assert f"  SITE {prop['LEFsite']} ;" in lef
    assert f"  CLASS {prop['LEFclass']} ;" in lef
    assert f"  SYMMETRY {prop['LEFsymmetry']} ;" in lef
    pins = re.findall(r"(?m)^  PIN (\S+)$", lef)
    assert sorted(pins) == sorted(BY_SHORT[short].ports)


# ---------------------------------------------------------------- must fail
def _copy_lib(tmp):
    d = Path(tmp) / "mag"
    shutil.copytree(MAGDIR, d)
    return d


def test_missing_mag_fails(tmp_path):
    d = _copy_lib(tmp_path)
    (d / f"{BY_SHORT['inv_1'].name}.mag").unlink()
    assert views.main(["--mag", str(d), "--out", str(tmp_path / "out"), "inv_1"]) == 1
    assert not (tmp_path / "out" / "gds" / f"{BY_SHORT['inv_1'].name}.gds").exists()


def test_unknown_cell_fails(tmp_path):
    assert views.main(["--mag", str(MAGDIR), "--out", str(tmp_path), "nand9_1"]) == 1


def test_truncated_mag_fails(tmp_path):
    """A .mag cut after its header loads as an empty cell: no ports, so the step must fail."""
    d = _copy_lib(tmp_path)
    p = d / f"{BY_SHORT['inv_1'].name}.mag"
    p.write_text("\n".join(p.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(SignoffError) as e:
        views.build_cell("inv_1", d, tmp_path / "out")
    assert "could not run" not in str(e.value)       # a run its hang guard stopped is no pass


SWAP_PATCH = """# DELIBERATE TEST BUG: the port indices of the first two ports are exchanged.
# Applied by tests/test_views.py to a COPY of a .mag in a temp dir, never to library/mag.
"""


def test_port_order_differing_from_source_fails(tmp_path):
    assert SWAP_PATCH.startswith("# DELIBERATE TEST BUG")
    cell = BY_SHORT["dcvs_and2_1"]
    d = _copy_lib(tmp_path)
    p = d / f"{cell.name}.mag"
    text = p.read_text()
    # labels carry `port <index> ...` lines after their flabel/rlabel line
    idx = {}
    lines = text.splitlines()
    for i, l in enumerate(lines):
        m = re.match(r"^[fr]label \S+ .* (\S+)$", l)
        if m and i + 1 < len(lines) and lines[i + 1].startswith("port "):
            idx.setdefault(m.group(1), []).append(i + 1)
    a, b = cell.ports[0], cell.ports[1]
    assert a in idx and b in idx, f"no port lines for {a}, {b}"
    na, nb = lines[idx[a][0]].split()[1], lines[idx[b][0]].split()[1]
    for i in idx[a]:
        lines[i] = re.sub(r"^port \d+", f"port {nb}", lines[i])
    for i in idx[b]:
        lines[i] = re.sub(r"^port \d+", f"port {na}", lines[i])
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(SignoffError, match="ports"):
        views.build_cell("dcvs_and2_1", d, tmp_path / "out")


def test_missing_output_fails(tmp_path, monkeypatch):
    """DELIBERATE TEST BUG on a copy of scripts/magic/views.tcl: the `lef write` line removed."""
    copy = tmp_path / "views.tcl"
    lines = views.SCRIPT.read_text().splitlines()
    kept = [l for l in lines if not l.startswith("lef write")]
    assert len(kept) == len(lines) - 1
    copy.write_text("# DELIBERATE TEST BUG: no LEF written\n" + "\n".join(kept) + "\n")
    monkeypatch.setattr(views, "SCRIPT", copy)
    with pytest.raises(SignoffError, match="no lef view"):
        views.build_cell("inv_1", MAGDIR, tmp_path / "out")


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError, match="magic is not on PATH"):
        views.build_cell("inv_1", MAGDIR, tmp_path / "out")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SignoffError):
        views.build_cell("inv_1", MAGDIR, tmp_path / "out")


def test_subckt_ports_parsing():
    t = ".subckt a X Y\n+ Z W=1\n.ends\n"
    assert views.subckt_ports(t, "a") == ["X", "Y", "Z"]
    with pytest.raises(SignoffError):
        views.subckt_ports(t, "b")


# ---------------------------------------------------------------- byte-stable parasitics
def test_canonical_pex_orders_parasitics():
    """The same R and C elements in another order (and with their nodes swapped) give the same
    text; other lines keep their place."""
    a = ("* x\n.subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
         "R0 A A.t0 12.5\nR1 Y.n0 Y 3.1\nC0 A Y 0.1f\nC1 VGND A 0.02f\nC2 A VGND 0.01f\n.ends\n")
    b = ("* x\n.subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15\n"
         "R7 Y Y.n0 3.1\nC4 A VGND 0.01f\nR3 A.t0 A 12.5\nC9 Y A 0.1f\nC0 A VGND 0.02f\n.ends\n")
    ca, cb = views.canonical_pex(a), views.canonical_pex(b)
    assert ca == cb
    assert ca.splitlines() == ["* x", ".subckt c A Y",
                               "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15",
                               "R0 A A.t0 12.5", "R1 Y Y.n0 3.1",
                               "C0 A VGND 0.01f", "C1 A VGND 0.02f", "C2 A Y 0.1f", ".ends"]
    assert views.canonical_pex(ca) == ca
    with pytest.raises(SignoffError, match="unreadable"):
        views.canonical_pex(a.replace("C1 VGND A 0.02f", "C1 VGND"))


def test_two_extractions_give_identical_netlists(tmp_path):
    """Magic writes the parasitic capacitors in another order from run to run; after
    canonical_pex two extractions of one layout are byte-identical (so is the LVS netlist)."""
    cell = BY_SHORT["dcvs_and2_1"]
    mag = MAGDIR / f"{cell.name}.mag"
    runs = [views.extract_views(cell.name, mag, tmp_path / f"run{k}", cell.ports) for k in (1, 2, 3)]
    for view in ("pex", "lvs", "lef"):
        texts = [r[view].read_bytes() for r in runs]
        assert texts[0] == texts[1] == texts[2], view
    assert re.search(rb"(?m)^C0 ", runs[0]["pex"].read_bytes()), "no parasitic capacitor"


def test_extract_views_any_cell_and_port_order(tmp_path):
    """extract_views works on a cell outside zucas/cells.py's list (a copy under another name)
    and fails when the expected port order differs."""
    cell = BY_SHORT["dcvs_and2_1"]
    text = (MAGDIR / f"{cell.name}.mag").read_text()
    mag = tmp_path / "other_and2.mag"
    mag.write_text(text)
    made = views.extract_views("other_and2", mag, tmp_path / "run", cell.ports)
    assert views.subckt_ports(made["pex"].read_text(), "other_and2") == list(cell.ports)
    swapped = (cell.ports[1], cell.ports[0]) + cell.ports[2:]
    with pytest.raises(SignoffError, match="ports"):
        views.extract_views("other_and2", mag, tmp_path / "run2", swapped)
    with pytest.raises(SignoffError, match="missing"):
        views.extract_views("other_and2", tmp_path / "nothing.mag", tmp_path / "run3")


def test_canonical_pex_rounds_values_to_three_digits():
    """Two extractions of dcvs_xor2_1 gave C123 0.32901f and 0.329f: one canonical line."""
    a = ".subckt x A\nC1 VNB n3 0.32901f\nR1 A n3 134.27\n.ends\n"
    b = ".subckt x A\nC7 n3 VNB 0.329f\nR9 n3 A 134.3\n.ends\n"
    assert views.canonical_pex(a) == views.canonical_pex(b)
    assert "C0 VNB n3 0.329f" in views.canonical_pex(a) and "R0 A n3 134" in views.canonical_pex(a)
    # a fourth-digit difference stays apart
    assert views.canonical_pex(a) != views.canonical_pex(a.replace("0.32901f", "0.331f"))
    with pytest.raises(views.SignoffError):
        views.canonical_pex(a.replace("0.32901f", "0.3x9f"))

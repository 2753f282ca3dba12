"""The fill cells fill_1 and fill_2 (zucas/synth/fillcell.py; the specification, section 6).

Drawing: the generator's .mag holds the rails, wells, labels and implant hints that every logic
cell of library/mag draws at its width (compared shape by shape), and nothing else: no
diffusion, poly or contact below li1. Magic's GDS of it holds nsdm below and psdm above the
implant split, full width, as the logic cells' mask hints, and no diffusion, tap, poly or
licon; its LEF is CLASS CORE SPACER on the library's site with the four power pins; netgen
cannot compare a cell without elements, so the LVS gate's rule for such a cell is held to it.

The stated test of a cell without logic (the specification, section 10.4; zucas.char.funcgate
fill_dc): the extracted netlist's ports are the registry's in order, it holds no device (only
parasitic C cards), and at DC with VPWR and VPB at the corner's supply the current drawn from
VPWR is 0 within 1 nA, at tt and ss. Must fail: a device added, a port missing, two ports
swapped, a current source just past 1 nA either way (just inside passes the current check), a
DC run that prints no or a garbled current, a missing netlist; a drawn frame moved by one grid
step; a fill LEF that is not CORE SPACER (the block flow refuses it).
Needs magic, netgen, ngspice, klayout and $PDK_ROOT: a missing one fails these tests."""
import re
import shutil
from pathlib import Path

import pytest

from zucas.block import flow, tools
from zucas.cells import BY_SHORT, CELLS, Cell
from zucas.char import funcgate
from zucas.char.bench import BenchError
from zucas.char.corners import CORNERS
from zucas.char.netlist import NetlistError
from zucas.signoff import lvs as L
from zucas.signoff import views
from zucas.synth import build, fillcell
from zucas.tech import TEMPLATE as T, du
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
MAGDIR = ROOT / "library" / "mag"
SRC = ROOT / "cells"
FILLS = [c for c in CELLS if c.kind == "fill"]
LOGIC = [c for c in CELLS if c.kind == "logic"]
H = du(T.height)
POWER = ("VPWR", "VGND", "VPB", "VNB")
DEVICE = "X9 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"


def sections(text):
    """({magic type: [rects]}, {label: (layer, rect, port line)}, {property: value})."""
    rects, labels, props, cur = {}, {}, {}, None
    lines = text.splitlines()
    for i, l in enumerate(lines):
        m = re.match(r"^<< (\S+) >>$", l)
        if m:
            cur = m.group(1)
        elif cur not in ("labels", "properties") and l.startswith("rect "):
            rects.setdefault(cur, []).append(tuple(map(int, l.split()[1:5])))
        elif l.startswith("flabel "):
            f = l.split()
            labels[f[-1]] = (f[1], tuple(map(int, f[3:7])), lines[i + 1])
        elif l.startswith("string "):
            k, _, v = l[len("string "):].partition(" ")
            props[k] = v
    return rects, labels, props


def region(rects):
    import klayout.db as db
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(x0, y0, x1, y1))
    return r.merged()


LI1 = ("locali", "viali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont")
MET1 = ("metal1", "viali")


def frame_differences(text, sites):
    """What a cell's .mag draws differently from a fill of `sites` sites on the rails (li1 and
    met1 within each rail's band, the mcons there), the wells, the power labels and the
    implant hints. Empty: the same."""
    import klayout.db as db
    fill = Cell(f"fill_{sites}", POWER, kind="fill")
    want = sections(build._write(*fillcell.fill_layers(fill)))
    got = sections(text)
    w = sites * du(T.site_w)
    out = []
    for t in ("nwell", "pwell"):
        if sorted(got[0].get(t, [])) != sorted(want[0][t]):
            out.append(f"{t}: {got[0].get(t)} != {want[0][t]}")
    for yc in (0, H):
        for name, types, half in (("li1", LI1, du(T.rail_li_w) // 2),
                                  ("met1", MET1, du(T.rail_m1_w) // 2),
                                  ("mcon", ("viali",), du(T.rail_li_w) // 2)):
            band = db.Region(db.Box(0, yc - half, w, yc + half))
            a = region([r for t in types for r in got[0].get(t, [])]) & band
            b = region([r for t in types for r in want[0].get(t, [])]) & band
            if not (a ^ b).is_empty():
                out.append(f"{name} rail at y={yc}: {a} != {b}")
    for p in POWER:
        g, f = got[1].get(p), want[1][p]
        if g is None or g[:2] != f[:2] or g[2].split()[2:] != f[2].split()[2:]:
            out.append(f"label {p}: {g} != {f}")
    for k in ("FIXED_BBOX", "LEFsite", "LEFsymmetry", "MASKHINTS_NSDM", "MASKHINTS_PSDM"):
        if got[2].get(k) != want[2][k]:
            out.append(f"property {k}: {got[2].get(k)!r} != {want[2][k]!r}")
    return out


# ---------------------------------------------------------------- registry and source netlists
def test_registry_and_source_netlists():
    assert [c.short for c in FILLS] == ["fill_1", "fill_2"]
    shorts = [c.short for c in CELLS]
    assert shorts.index("fill_1") == shorts.index("tap_1") + 1
    for c in FILLS:
        assert c.ports == POWER and not c.inputs and not c.outputs and not c.pairs
        text = (SRC / f"{c.short}.spice").read_text()
        assert text.startswith(f"* {c.name}: fill cell")
        assert L.subckt_ports(text, c.name) == POWER
        assert L.elements(text, c.name) == []


@pytest.mark.parametrize("bad", [Cell("fill_x", POWER, kind="fill"),
                                 Cell("fill_1", ("VPWR", "VGND"), kind="fill"),
                                 Cell("fill_1", POWER, kind="tap"),
                                 Cell("fill_1", POWER + ("A",), inputs=("A",), kind="fill")])
def test_generator_refuses_what_is_not_a_fill(bad):
    with pytest.raises(ValueError):
        fillcell.fill_layers(bad)


# ---------------------------------------------------------------- drawing
@pytest.mark.parametrize("fill", FILLS, ids=lambda c: c.short)
def test_fill_draws_the_frame_and_nothing_else(fill):
    text = build.mag_text(fill.short)
    rects, labels, props = sections(text)
    assert set(rects) == {"nwell", "pwell", "locali", "viali", "metal1"}, sorted(rects)
    w = fillcell.fill_sites(fill) * du(T.site_w)
    assert int(fill.short.split("_")[1]) * du(T.site_w) == w
    assert rects["nwell"] == [(0, du(T.nwell_y0), w, H)]
    assert rects["pwell"] == [(0, 0, w, build.PWELL_Y1)]
    split = du(T.implant_split_y)
    assert props == {"FIXED_BBOX": f"0 0 {w} {H}", "LEFclass": "CORE SPACER",
                     "LEFsite": T.site_name, "LEFsymmetry": "X Y",
                     "MASKHINTS_NSDM": f"0 0 {w} {split}", "MASKHINTS_PSDM": f"0 {split} {w} {H}"}
    # an mcon on every vertical track of each rail
    xs = sorted({(r[0] + r[2]) // 2 for r in rects["viali"]})
    assert xs == [du(T.track_x_offset) + k * du(T.track_x_pitch) for k in range(w // du(T.site_w))]
    assert len(rects["viali"]) == 2 * len(xs)
    assert [labels[p][2].split()[1] for p in POWER] == ["1", "2", "3", "4"]
    assert {p: labels[p][0] for p in POWER} == {"VPWR": "metal1", "VGND": "metal1",
                                                "VPB": "nwell", "VNB": "pwell"}


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_logic_cells_draw_the_fill_frame_at_their_width(cell):
    text = (MAGDIR / f"{cell.name}.mag").read_text()
    x0, _, x1, _ = map(int, sections(text)[2]["FIXED_BBOX"].split())
    assert (x1 - x0) % du(T.site_w) == 0
    assert frame_differences(text, (x1 - x0) // du(T.site_w)) == []


def _nudge(text, section, index, dy):
    """DELIBERATE TEST BUG on a copy: rect `index` of `section` moved by dy (5 nm units)."""
    lines, cur, k = text.splitlines(), None, -1
    for i, l in enumerate(lines):
        m = re.match(r"^<< (\S+) >>$", l)
        if m:
            cur = m.group(1)
        elif cur == section and l.startswith("rect "):
            k += 1
            if k == index:
                a, b, c, d = map(int, l.split()[1:5])
                lines[i] = f"rect {a} {b + dy} {c} {d + dy}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("damage", ["nwell", "viali", "label", "hint"])
def test_frame_comparison_fails_one_grid_step_off(damage):
    fill = BY_SHORT["fill_2"]
    text = build.mag_text(fill.short)
    assert frame_differences(text, 2) == []
    if damage in ("nwell", "viali"):
        bad = _nudge(text, damage, 0, 1)
    elif damage == "label":
        bad = re.sub(r"(?m)^(flabel nwell s \d+ )(\d+)",
                     lambda m: f"{m.group(1)}{int(m.group(2)) + 1}", text)
    else:
        bad = re.sub(r"(?m)^(string MASKHINTS_NSDM 0 0 \d+ )(\d+)$",
                     lambda m: f"{m.group(1)}{int(m.group(2)) - 1}", text)
    assert bad != text
    assert frame_differences(bad, 2), damage


# ---------------------------------------------------------------- Magic views of the fills
@pytest.fixture(scope="module")
def made(tmp_path_factory):
    need("magic")
    d = tmp_path_factory.mktemp("fill_views")
    out = {}
    for c in FILLS:
        mag = d / "mag" / f"{c.name}.mag"
        mag.parent.mkdir(exist_ok=True)
        mag.write_text(build.mag_text(c.short))
        out[c.short] = views.extract_views(c.name, mag, d / "run" / c.short, c.ports,
                                           f"cells/{c.short}.spice")
    return out


@pytest.mark.parametrize("fill", FILLS, ids=lambda c: c.short)
def test_gds_implants_full_width_and_no_device_layers(made, fill):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(made[fill.short]["gds"]))
    top = ly.top_cell()
    assert top.name == fill.name

    def shapes(layer, dt):
        li = ly.find_layer(layer, dt)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()
    w = round(fillcell.fill_sites(fill) * T.site_w * 1000)
    split, h, nw = round(T.implant_split_y * 1000), round(T.height * 1000), round(T.nwell_y0 * 1000)
    for (layer, dt), box in {(93, 44): (0, 0, w, split), (94, 20): (0, split, w, h),
                             (64, 20): (0, nw, w, h)}.items():
        got = shapes(layer, dt)
        assert (got ^ db.Region(db.Box(*box))).is_empty(), (layer, dt, str(got))
    for layer, dt in ((65, 20), (65, 44), (66, 20), (66, 44), (95, 20)):   # diff tap poly licon npc
        assert shapes(layer, dt).is_empty(), (layer, dt)


@pytest.mark.parametrize("fill", FILLS, ids=lambda c: c.short)
def test_lef_is_a_core_spacer_with_the_power_pins(made, fill):
    lef = made[fill.short]["lef"].read_text()
    w = fillcell.fill_sites(fill) * T.site_w
    assert "  CLASS CORE SPACER ;\n" in lef
    assert f"  SITE {T.site_name} ;\n" in lef and "  SYMMETRY X Y ;\n" in lef
    assert f"  SIZE {w:.3f} BY {T.height:.3f} ;\n" in lef
    assert re.findall(r"(?m)^  PIN (\S+)$", lef) == list(POWER)
    uses = dict(re.findall(r"(?ms)^  PIN (\S+)$.*?^    USE (\w+) ;", lef))
    assert uses == {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
    # the LEF is written with -pinonly (scripts/magic/views.tcl): the li1 of the rails inside
    # the cell is OBS; nothing else is (no shape of the fill but its rails)
    obs = re.search(r"(?ms)^  OBS\n(.*?)^  END\n", lef)
    if obs:
        layers = re.findall(r"LAYER (\S+) ;", obs.group(1))
        rects = [tuple(map(float, r)) for r in
                 re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", obs.group(1))]
        assert layers == ["li1"], layers
        rail = round(T.rail_li_w / 2, 3)
        for x1, y1, x2, y2 in rects:
            assert (x1, x2) == (0.0, round(w, 3)) and \
                ((y1, y2) == (0.0, rail) or (y1, y2) == (T.height - rail, T.height)), (x1, y1, x2, y2)


@pytest.mark.parametrize("fill", FILLS, ids=lambda c: c.short)
def test_lvs_gate_on_a_cell_without_elements(made, fill, tmp_path):
    need("netgen")
    lay = made[fill.short]["lvs"]
    v = L.lvs(lay, SRC / f"{fill.short}.spice", fill.name, tmp_path / "ok")
    assert v.ok and v.layout_ports == POWER, v.summary()
    text = lay.read_text()
    i = text.lower().index(".ends")
    dev = tmp_path / "dev.spice"
    dev.write_text(text[:i] + DEVICE + "\n" + text[i:])
    assert not L.lvs(dev, SRC / f"{fill.short}.spice", fill.name, tmp_path / "dev").ok
    swapped = tmp_path / "swap.spice"
    swapped.write_text(text.replace(" VPB VNB", " VNB VPB", 1))
    assert swapped.read_text() != text
    assert not L.lvs(swapped, SRC / f"{fill.short}.spice", fill.name, tmp_path / "swap").ok


# ---------------------------------------------------------------- the stated DC test
GATE_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def _with(text, line):
    """DELIBERATE TEST BUG on a copy of an extracted netlist: `line` added before .ends."""
    i = text.lower().index(".ends")
    return "* DELIBERATE TEST BUG: added " + line + "\n" + text[:i] + line + "\n" + text[i:]


@pytest.mark.parametrize("corner", GATE_CORNERS)
@pytest.mark.parametrize("fill", FILLS, ids=lambda c: c.short)
def test_fill_dc_passes(made, fill, corner, tmp_path):
    need("ngspice")
    pex = made[fill.short]["pex"]
    assert funcgate.count_parasitic_caps(pex.read_text()) > 0
    assert funcgate.check(fill, CORNERS[corner], pex, None, tmp_path) == []
    i = funcgate.vpwr_current(fill, CORNERS[corner], pex.read_text(), tmp_path / "i", "fill")
    assert abs(i) <= funcgate.FILL_MAX_CURRENT_A


def test_fill_dc_fails_on_a_device(made, tmp_path):
    need("ngspice")
    fill = FILLS[0]
    bad = tmp_path / "bad.spice"
    bad.write_text(_with(made[fill.short]["pex"].read_text(), DEVICE))
    probs = funcgate.check(fill, CORNERS["tt_025C_1v80"], bad, None, tmp_path / "run")
    assert len(probs) == 1 and "holds no device" in probs[0] and "X9" in probs[0], probs


@pytest.mark.parametrize("edit", ["missing", "swapped"])
def test_fill_dc_fails_on_the_ports(made, tmp_path, edit):
    fill = FILLS[0]
    text = made[fill.short]["pex"].read_text()
    new = text.replace(" VPB VNB\n", " VPB\n" if edit == "missing" else " VNB VPB\n", 1)
    assert new != text
    bad = tmp_path / "bad.spice"
    bad.write_text(new)
    with pytest.raises(NetlistError):
        funcgate.check(fill, CORNERS["tt_025C_1v80"], bad, None, tmp_path / "run")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("amps,past", [(1.02e-9, True), (0.98e-9, False)])
def test_fill_dc_current_limit_each_side(made, tmp_path, amps, past, sign):
    """A current source between VPWR and VGND (an element, so the device check fails too):
    just past 1 nA either way the current check fails, just inside it does not."""
    need("ngspice")
    fill = FILLS[0]
    a, b = ("VPWR", "VGND") if sign > 0 else ("VGND", "VPWR")
    bad = tmp_path / "bad.spice"
    bad.write_text(_with(made[fill.short]["pex"].read_text(), f"I9 {a} {b} DC {amps:g}"))
    probs = funcgate.check(fill, CORNERS["tt_025C_1v80"], bad, None, tmp_path / "run")
    assert any("holds no device" in p for p in probs), probs
    assert any("A from VPWR" in p for p in probs) is past, probs


@pytest.mark.parametrize("log", ["", "ZT i=\n", "ZT i=garbled\n"])
def test_fill_dc_without_a_current_fails(made, tmp_path, monkeypatch, log):
    fill = FILLS[0]
    monkeypatch.setattr(funcgate, "run_ngspice", lambda deck, workdir, hang_guard: log)
    with pytest.raises(BenchError):
        funcgate.check(fill, CORNERS["tt_025C_1v80"], made[fill.short]["pex"], None, tmp_path)


def test_fill_dc_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        funcgate.check(FILLS[0], CORNERS["tt_025C_1v80"], tmp_path / "none.spice", None, tmp_path)


# ---------------------------------------------------------------- the block flow's fillers
def test_flow_fills_with_the_fill_cells_and_refuses_another_class(tmp_path):
    lef_dir = tmp_path / "lef"
    shutil.copytree(ROOT / "library" / "lef", lef_dir)
    s = flow.project_setup(tmp_path / "ok", lef_dir=lef_dir)
    assert s.fillers == sorted(c.name for c in FILLS)
    p = lef_dir / f"{FILLS[0].name}.lef"
    text = p.read_text()
    p.write_text(text.replace("  CLASS CORE SPACER ;", "  CLASS CORE ;", 1))
    assert p.read_text() != text
    with pytest.raises(tools.ToolError, match="CORE SPACER"):
        flow.project_setup(tmp_path / "bad", lef_dir=lef_dir)

"""Template practice gate (issue 13, section 4; the specification, section 3.3) on every
committed .mag of zucas/cells.py, taps and fills included (zucas/signoff/template_practice.py):
at least 2 licons on every diffusion node, every poly pad at most 0.27 um tall, every li1 pin
over at least 2 routing-track crossings, every coordinate on the 0.005 um grid.

Must-fail cases, each a deliberate test bug in tests/cases/template/ applied to a COPY in a
temp dir, each just past its limit: one licon removed from a two-licon contact; a pad 0.275 um
tall; a pin over one crossing; one coordinate half a grid step off (a copy at magscale 1 4).
Beside them the cases at the limit that pass (a pad of exactly 0.27 um, the magscale 1 4 copy
on the grid). Unreadable input (missing, empty, cut short, an unknown layer or line) fails as
"could not run". The licon count is checked against Magic's cifoutput (the cells' GDS from
`make views`, and two merged contact areas either side of the two-licon size), and the
synthesiser with its tall-pad repair removed (a patch on a copy) writes a dcvs_xor2_1 the gate
fails. Needs magic and $PDK_ROOT for those: a missing tool fails the tests."""
import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from zucas import guard, kit, tech
from zucas.cells import BY_SHORT, CELLS
from zucas.signoff import template_practice as tp
from zucas.signoff import views
from zucas.synth import geometry
from zucas.synth.acceptance import synth_guard
from zucas.tech import du, RULES
import tooling
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
MAGDIR = ROOT / "library" / "mag"
GDSDIR = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "template"
WITH_DIFF = [c for c in CELLS if c.kind != "fill"]
LOGIC = [c for c in CELLS if c.outputs]


# ------------------------------------------------------------------ case files and .mag edits
def read_case(name):
    """(key -> [values], [(verdict, {k: v}, expect regex or None)]) of a case file whose
    first line says it is a deliberate test bug."""
    path = CASES / name
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG"), f"{path}: first line must say so"
    kv, cases = {}, []
    for l in lines:
        if not l.strip() or l.startswith("#"):
            continue
        k, v = l.split(None, 1)
        if k == "case":
            m = re.fullmatch(r"(pass|fail)((?: (?!expect )\S+ \S+)*)(?: expect (.*))?", v)
            assert m, f"{path}: unreadable case line {l!r}"
            f = m.group(2).split()
            cases.append((m.group(1), dict(zip(f[0::2], f[1::2])), m.group(3)))
        else:
            kv.setdefault(k, []).append(v.strip())
    return kv, cases


class Mag:
    """A .mag as lines, with rect lines found, removed and added by section."""

    def __init__(self, text):
        self.lines = text.splitlines()

    def text(self):
        return "\n".join(self.lines) + "\n"

    def _section(self, layer):
        try:
            return self.lines.index(f"<< {layer} >>")
        except ValueError:
            return None

    def rects(self, layer):
        out, i = [], self._section(layer)
        if i is None:
            return out
        for k in range(i + 1, len(self.lines)):
            if not self.lines[k].startswith("rect "):
                break
            out.append(tuple(int(v) for v in self.lines[k].split()[1:]))
        return out

    def remove(self, layer, r):
        i = self._section(layer)
        k = self.lines.index(f"rect {r[0]} {r[1]} {r[2]} {r[3]}", i)
        del self.lines[k]

    def add(self, layer, r):
        i = self._section(layer)
        if i is None:
            i = self.lines.index("<< labels >>")
            self.lines.insert(i, f"<< {layer} >>")
        self.lines.insert(i + 1, f"rect {r[0]} {r[1]} {r[2]} {r[3]}")


def library_text(cell):
    path = MAGDIR / f"{cell.name}.mag"
    assert path.is_file(), f"missing {path}"
    return path.read_text()


def check(text, tmp_path, cell, name=None):
    """The gate on a copy written under tmp_path (by file, as the CLI reads it)."""
    p = tmp_path / (name or f"{cell.name}.mag")
    p.write_text(text)
    return tp.check_file(p)


# ------------------------------------------------------------------ the gate on the library
def test_gate_reads_every_cell_of_the_registry():
    assert tp.library_files(MAGDIR) == [MAGDIR / f"{c.name}.mag" for c in CELLS]
    assert {c.kind for c in CELLS} >= {"tap", "fill", "logic"}


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_every_committed_mag_passes(cell):
    r = tp.check_file(MAGDIR / f"{cell.name}.mag")
    assert r.ok, r.summary()
    assert r.coords > 0
    if cell.kind != "fill":
        assert r.nodes >= 2 and r.least_licons >= tech.MIN_DIFF_LICONS, r.summary()
    if cell.outputs:
        assert r.pads >= 1 and r.tallest_pad_um <= Fraction("0.27"), r.summary()
        n_signal = len([p for p in cell.ports if p not in tp.POWER])
        assert r.pins == n_signal and r.least_crossings >= 2, r.summary()


def test_cli_passes_on_the_library_and_fails_on_a_damaged_copy_and_a_missing_file(tmp_path, capsys):
    assert tp.main(["--mag", str(MAGDIR)]) == 0
    out = capsys.readouterr().out
    assert f"{len(CELLS)}/{len(CELLS)} files pass" in out
    cell = BY_SHORT["inv_1"]
    m = Mag(library_text(cell))
    r = m.rects("polycont")[0]
    m.add("poly", (r[0], r[3] + du(RULES["licon.8"]), r[2], r[3] + du(RULES["licon.8"]) + 1))
    bad = tmp_path / f"{cell.name}.mag"
    bad.write_text(m.text())
    assert tp.main([str(MAGDIR / f"{cell.name}.mag"), str(bad)]) == 1
    assert "1/2 files pass" in capsys.readouterr().out
    assert tp.main([str(tmp_path / "none.mag")]) == 1
    assert "could not run" in capsys.readouterr().out
    # the module's command line, as the brief names it
    r = subprocess.run([sys.executable, "-m", "zucas.signoff.template_practice",
                        *[str(MAGDIR / f"{c.name}.mag") for c in CELLS]],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def test_tech_numbers():
    assert tech.POLY_PAD_H_MAX == 0.27           # the thesis's PH
    assert tech.POLY_PAD_H_MAX == round(RULES["licon.1"] + 2 * RULES["licon.8"], 3)
    assert (tech.MIN_DIFF_LICONS, tech.MIN_PIN_CROSSINGS) == (2, 2)
    assert tech.MAG_LAMBDA_UM / 2 == tech.GRID_UM == 1 / tech.UNITS_PER_UM


def test_licon_cut_rule_is_the_kits_cifoutput():
    """tech.LICON_CIF_CUT against `layer CONT allcont` / `squares-grid` of the kit's Magic tech
    file, cifoutput style gdsii (the style Magic's `gds write` uses)."""
    path = kit.pdk_root(AssertionError) / kit.KIT / "libs.tech" / "magic" / "sky130A.tech"
    text = path.read_text()
    out = text[text.index("\ncifoutput"):]
    out = out[out.index("style gdsii"):]
    out = out[:re.search(r"\nstyle ", out[1:]).start() + 1]
    m = re.search(r"\n\s*layer CONT allcont\s*\n\s*squares-grid (\d+) (\d+) (\d+)", out)
    assert m, f"{path}: no `layer CONT allcont` with squares-grid in style gdsii"
    nm = tuple(round(v * 1000) for v in tech.LICON_CIF_CUT)
    assert tuple(int(v) for v in m.groups()) == nm


def gds_licons(gds, box_nm=None):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(66, 44)
    if li is None:
        return 0
    n = 0
    it = ly.top_cell().begin_shapes_rec(li)
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans())
        if box_nm is None or (b.left >= box_nm[0] and b.bottom >= box_nm[1] and
                              b.right <= box_nm[2] and b.top <= box_nm[3]):
            n += 1
        it.next()
    return n


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_licon_count_equals_magics_cut_count(cell):
    """Every licon the gate counts (diffusion nodes and pads) against the licons (66/44) in the
    GDS Magic writes of the committed .mag (`make views`)."""
    gds = GDSDIR / f"{cell.name}.gds"
    assert gds.is_file(), f"missing {gds}: run `make views`"
    r = tp.check_file(MAGDIR / f"{cell.name}.mag")
    assert r.licons == gds_licons(gds), r.summary()


# ------------------------------------------------------------------ must fail: licons
def drop_upper_licon(text):
    kv, _ = read_case("drop_licon.patch")
    pitch = du(RULES["licon.1"]) + du(RULES["licon.2"])
    under = dict(p.split("=") for p in kv["diffusion"][0].split())
    m = Mag(text)
    for ctype in kv["contacts"][0].split():
        cols = {}
        for r in m.rects(ctype):
            cols.setdefault((r[0], r[2]), []).append(r)
        for col in sorted(cols):
            rs = sorted(cols[col], key=lambda r: r[1])
            runs, cur = [], [rs[0]]
            for a, b in zip(rs, rs[1:]):
                if b[1] - a[1] == pitch:
                    cur.append(b)
                else:
                    runs.append(cur)
                    cur = [b]
            runs.append(cur)
            for run in runs:
                if len(run) == 2:
                    up = run[1]
                    m.remove(ctype, up)
                    m.add(under[ctype], up)
                    m.add("locali", up)
                    return m.text(), up
    raise AssertionError("no contact column of exactly two licons")


@pytest.mark.parametrize("cell", WITH_DIFF, ids=lambda c: c.short)
def test_one_licon_removed_from_a_two_licon_contact_fails(cell, tmp_path):
    kv, _ = read_case("drop_licon.patch")
    before = tp.check_file(MAGDIR / f"{cell.name}.mag")
    assert before.ok and before.least_licons >= 2
    text, _ = drop_upper_licon(library_text(cell))
    r = check(text, tmp_path, cell)
    assert not r.ok and not r.error, r.summary()
    assert r.licons == before.licons - 1
    assert any(re.match(kv["expect"][0], f) for f in r.failures), r.summary()


def merged_tap_text(height_um):
    """tap_1 with its p tap's two licons drawn as one contact area height_um tall."""
    m = Mag(library_text(BY_SHORT["tap_1"]))
    cuts = sorted(m.rects("psubdiffcont"), key=lambda r: r[1])
    assert len(cuts) == 2, cuts
    lo, up = cuts
    top = lo[1] + du(height_um)
    assert lo[3] < top <= up[3]
    for layer in ("psubdiff", "locali"):
        for r in m.rects(layer):
            if r[0] == lo[0] and r[1] >= lo[3] and r[3] <= up[1]:
                m.remove(layer, r)           # the diffusion and li1 between the two squares
    m.remove("psubdiffcont", lo)
    m.remove("psubdiffcont", up)
    m.add("psubdiffcont", (lo[0], lo[1], lo[2], top))
    if top < up[3]:
        m.add("psubdiff", (up[0], top, up[2], up[3]))
        m.add("locali", (up[0], top, up[2], up[3]))
    return m.text(), (lo[0], lo[1], lo[2], up[3])


MAGIC_GDS_TCL = """\
drc off
cd $env(ZUCAS_RUN)
load $env(ZUCAS_CELL)
if {[cellname list self] ne $env(ZUCAS_CELL)} { puts "ZUCAS ERROR wrong cell"; exit 3 }
gds write $env(ZUCAS_RUN)/$env(ZUCAS_CELL).gds
puts "ZUCAS DONE"
quit -noprompt
"""


def magic_gds(mag_path: Path, run: Path) -> Path:
    """Magic (batch) writes the GDS of a .mag copy; the script is this test's own."""
    need("magic")
    run.mkdir(parents=True, exist_ok=True)
    name = mag_path.stem
    if mag_path.parent != run:
        shutil.copy(mag_path, run / mag_path.name)
    script = run / "gds.tcl"
    script.write_text(MAGIC_GDS_TCL)
    r = views.run_magic(script, {"ZUCAS_RUN": str(run), "ZUCAS_CELL": name}, run,
                        views.magic_guard(f"gds of {name}", views.mag_rects(run / mag_path.name)))
    gds = run / f"{name}.gds"
    assert r.returncode == 0 and "ZUCAS DONE" in r.stdout and gds.is_file(), r.stdout[-2000:]
    return gds


@pytest.mark.parametrize("case", read_case("merged_licons.patch")[1],
                         ids=lambda c: f"{c[0]}-{c[1]['height']}")
def test_merged_contact_area_counts_as_magic_cuts_it(case, tmp_path):
    verdict, kv, expect = case
    cell = BY_SHORT["tap_1"]
    text, box = merged_tap_text(float(kv["height"]))
    r = check(text, tmp_path, cell)
    assert not r.error, r.summary()
    assert r.ok == (verdict == "pass"), r.summary()
    if expect:
        assert any(re.match(expect, f) for f in r.failures), r.summary()
    gds = magic_gds(tmp_path / f"{cell.name}.mag", tmp_path / "magic")
    box_nm = tuple(v * 5 for v in box)
    assert gds_licons(gds, box_nm) == int(kv["licons"])
    # the whole cell: the gate's count equals Magic's (the n tap's two licons included)
    assert r.licons == gds_licons(gds) == int(kv["licons"]) + 2


# ------------------------------------------------------------------ must fail: pad height
def raised_pad(text, steps, inset):
    m = Mag(text)
    c = m.rects("polycont")[0]
    top = c[3] + du(RULES["licon.8"])
    m.add("poly", (c[0] + inset, top, c[2] - inset, top + steps))
    return m.text()


WITH_PADS = [c for c in CELLS if c.outputs]


@pytest.mark.parametrize("case", read_case("tall_pad.patch")[1], ids=lambda c: c[0])
@pytest.mark.parametrize("cell", WITH_PADS, ids=lambda c: c.short)
def test_pad_one_grid_step_past_0p27_fails_and_at_0p27_passes(cell, case, tmp_path):
    verdict, kv, expect = case
    before = tp.check_file(MAGDIR / f"{cell.name}.mag")
    assert before.ok and before.tallest_pad_um == Fraction("0.27"), before.summary()
    r = check(raised_pad(library_text(cell), int(kv["steps"]), int(kv["inset"])), tmp_path, cell)
    assert not r.error, r.summary()
    assert r.ok == (verdict == "pass"), r.summary()
    if verdict == "fail":
        assert [f for f in r.failures if re.match(expect, f)] == r.failures, r.summary()
        assert len(r.failures) == 1
    else:
        assert expect in r.summary()


# ------------------------------------------------------------------ must fail: pin crossings
def li1_pins(cell):
    m = Mag(library_text(cell))
    out = []
    for i, l in enumerate(m.lines):
        if l.startswith("flabel locali ") and m.lines[i + 1].startswith("port "):
            out.append(l.split()[-1])
    return out


PINS = [(c, p) for c in LOGIC for p in li1_pins(c)]


def test_every_signal_port_has_an_li1_pin():
    for c in LOGIC:
        assert sorted(li1_pins(c)) == sorted(p for p in c.ports if p not in tp.POWER), c.short


def shrink_label(text, pin, units):
    lines = text.splitlines()
    for i, l in enumerate(lines):
        f = l.split()
        if f[:2] == ["flabel", "locali"] and f[-1] == pin:
            x0, y0, x1, y1 = (int(v) for v in f[3:7])
            if y1 - y0 > x1 - x0:
                y1 -= units
            else:
                x1 -= units
            f[3:7] = [str(v) for v in (x0, y0, x1, y1)]
            lines[i] = " ".join(f)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no li1 label {pin}")


@pytest.mark.parametrize("cell,pin", PINS, ids=[f"{c.short}-{p}" for c, p in PINS])
def test_pin_over_one_crossing_fails(cell, pin, tmp_path):
    kv, _ = read_case("one_crossing.patch")
    r = check(shrink_label(library_text(cell), pin, int(kv["shrink_units"][0])), tmp_path, cell)
    assert not r.error, r.summary()
    assert not r.ok and len(r.failures) == 1, r.summary()
    assert re.match(kv["expect"][0].format(pin=pin), r.failures[0]), r.summary()


def test_label_on_no_li1_and_a_missing_pin_fail(tmp_path):
    cell = BY_SHORT["inv_1"]
    text = library_text(cell)
    # the A label moved 2 um right, off every li1 piece... or onto another: never a pass
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("flabel locali") and l.endswith(" A"))
    f = lines[k].split()
    f[3:7] = [str(int(v) + 400 * (j % 2 == 0)) for j, v in enumerate(f[3:7])]
    moved = "\n".join(lines[:k] + [" ".join(f)] + lines[k + 1:]) + "\n"
    r = check(moved, tmp_path, cell)
    assert not r.ok and any(x.startswith("pin A:") for x in r.failures), r.summary()
    # the A label and its port line removed: the registry cell's port has no pin
    gone = "\n".join(lines[:k] + lines[k + 2:]) + "\n"
    r = check(gone, tmp_path, cell)
    assert not r.ok and "pin A: the cell's signal port has no li1 pin label" in r.failures, \
        r.summary()


# ------------------------------------------------------------------ must fail: grid
def finer(text, move):
    """The copy at magscale 1 4: coordinates doubled, the first metal1 rect's bottom moved
    down by `move` units (2.5 nm each)."""
    kv, _ = read_case("off_grid.patch")
    out, section, moved = [], None, False
    for l in text.splitlines():
        f = l.split()
        if l.startswith("magscale "):
            l = "magscale " + kv["magscale"][0]
        elif l.startswith("<< "):
            section = f[1]
        elif f and f[0] == "rect":
            v = [2 * int(x) for x in f[1:]]
            if section == "metal1" and not moved:
                v[1] -= move
                moved = True
            l = "rect " + " ".join(map(str, v))
        elif f and f[0] == "flabel":
            i = 3 if f[2] == "s" else 2
            f[i:i + 4] = [str(2 * int(x)) for x in f[i:i + 4]]
            l = " ".join(f)
        elif f and f[0] == "string" and (f[1] == "FIXED_BBOX" or f[1].startswith("MASKHINTS_")):
            l = " ".join(f[:2] + [str(2 * int(x)) for x in f[2:]])
        out.append(l)
    assert moved
    return "\n".join(out) + "\n"


def figures(r):
    return (r.nodes, r.least_licons, r.licons, r.pads, r.tallest_pad_um, r.pins,
            r.least_crossings, r.coords)


@pytest.mark.parametrize("case", read_case("off_grid.patch")[1],
                         ids=lambda c: f"{c[0]}-move{c[1]['move']}")
@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_coordinate_half_a_grid_step_off_fails(cell, case, tmp_path):
    verdict, kv, expect = case
    orig = tp.check_file(MAGDIR / f"{cell.name}.mag")
    r = check(finer(library_text(cell), int(kv["move"])), tmp_path, cell)
    assert not r.error, r.summary()
    assert r.ok == (verdict == "pass"), r.summary()
    if verdict == "fail":
        assert len(r.failures) == 1 and re.match(expect, r.failures[0]), r.summary()
    if kv["move"] == "0":
        assert figures(r) == figures(orig)


def test_finer_copy_is_the_same_layout_to_magic(tmp_path):
    """The magscale 1 4 copy (coordinates doubled) is the same layout: Magic writes the same
    GDS as from the committed .mag (the unit rule: 0.01 um x n/d)."""
    import klayout.db as db
    cell = BY_SHORT["inv_1"]
    p = tmp_path / "magic" / f"{cell.name}.mag"
    p.parent.mkdir()
    p.write_text(finer(library_text(cell), 0))
    gds = magic_gds(p, tmp_path / "magic")
    ref = GDSDIR / f"{cell.name}.gds"
    assert ref.is_file(), f"missing {ref}: run `make views`"

    def regions(path):
        ly = db.Layout()
        ly.read(str(path))
        out = {}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            reg = db.Region(ly.top_cell().begin_shapes_rec(li))
            if not reg.is_empty():
                out[(info.layer, info.datatype)] = reg.merged()
        return out
    a, b = regions(gds), regions(ref)
    assert sorted(a) == sorted(b)
    for k in a:
        assert (a[k] ^ b[k]).is_empty(), k


# ------------------------------------------------------------------ could not run
def _cut(t):
    return t[:len(t) // 2]


DAMAGE = {
    "empty": lambda t: "",
    "blank lines": lambda t: "\n\n \n",
    "cut short": _cut,
    "garbled": lambda t: "".join(chr((ord(c) * 7) % 94 + 33) if c != "\n" else c for c in t),
    "not magic": lambda t: t.replace("magic\n", "magik\n", 1),
    "unknown layer": lambda t: t.replace("<< metal1 >>", "<< metal1 >>\nrect 0 0 10 10\n<< metal7 >>", 1),
    "unknown line": lambda t: t.replace("<< metal1 >>", "<< metal1 >>\npaint 0 0 10 10", 1),
    "rect of three numbers": lambda t: t.replace("<< metal1 >>", "<< metal1 >>\nrect 0 0 10", 1),
    "empty rect": lambda t: t.replace("<< metal1 >>", "<< metal1 >>\nrect 10 0 10 10", 1),
    "no end": lambda t: t.replace("<< end >>", ""),
    "text after end": lambda t: t + "rect 0 0 1 1\n",
    "use of a cell": lambda t: t.replace("<< labels >>", "use other o1\n<< labels >>", 1),
    "no FIXED_BBOX": lambda t: re.sub(r"(?m)^string FIXED_BBOX .*\n", "", t),
    "unknown property": lambda t: t.replace("<< end >>", "string GDS_FILE x.gds\n<< end >>"),
    "other tech": lambda t: t.replace("tech sky130A", "tech nokit"),
    "bad magscale": lambda t: t.replace("magscale 1 2", "magscale 0 2"),
    "FIXED_BBOX of two rectangles": lambda t: re.sub(r"(?m)^(string FIXED_BBOX .*)$", r"\1 0 0 10 10", t),
    "MASKHINTS of five numbers": lambda t: re.sub(r"(?m)^(string MASKHINTS_NSDM .*)$", r"\1 0", t),
}


def test_maskhints_of_two_rectangles_are_read(tmp_path):
    cell = BY_SHORT["tap_1"]
    text = library_text(cell)
    assert re.search(r"(?m)^string MASKHINTS_NSDM( \d+){8}$", text), "the tap's hints: two rectangles"
    assert check(text, tmp_path, cell).ok


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_unreadable_input_could_not_run(damage, tmp_path, capsys):
    cell = BY_SHORT["dcvs_xor2_1"]
    text = DAMAGE[damage](library_text(cell))
    assert text != library_text(cell)
    r = check(text, tmp_path, cell)
    assert r.error and not r.ok, r.summary()
    assert "could not run" in r.summary()
    assert tp.main([str(tmp_path / f"{cell.name}.mag")]) == 1


def test_missing_and_binary_files_could_not_run(tmp_path):
    r = tp.check_file(tmp_path / "zucas12t__inv_1.mag")
    assert r.error and not r.ok
    b = tmp_path / "zucas12t__inv_1.mag"
    b.write_bytes(bytes(range(256)))
    r = tp.check_file(b)
    assert r.error and not r.ok


# ------------------------------------------------------------------ the synthesiser's side
def test_synthesiser_guard_measures_a_pad_as_the_gate_does():
    """geometry.tall_pads: a same-net poly wire run through the next track under a pad lies
    closer than poly.2 and is bridged to it: the pad is then 0.61 um tall. A wire that ends at
    the pad's column is bridged over part of the pad's width only: 0.27 um."""
    from zucas.synth.geometry import Rect, bridge, tall_pads, PAD_H
    cut = Rect("licon", -17, -17, 17, 17, "n")
    pad = Rect("poly", -33, -27, 33, 27, "n")
    through = Rect("poly", -61, -95, 61, -65, "n")
    ends = Rect("poly", -61, -95, 15, -65, "n")
    tall = tall_pads(bridge([cut, pad, through]))
    assert [(t[0], t[1]) for t in tall] == [(cut, (-95, 27))]
    assert tall_pads(bridge([cut, pad, ends])) == []
    assert PAD_H == 54
    probs = geometry.check(bridge([cut, pad, through]), 400)
    assert any("poly pad of n" in p for p in probs), probs


def patched_synth_copy(tmp_path, patch_name):
    return tooling.patched_copy(tmp_path, CASES / patch_name, parts=("zucas", "cells"))


def synth_copy(copy, short):
    env = dict(os.environ, PYTHONPATH=str(copy))
    r = guard.run([sys.executable, "-m", "zucas.synth.build", "--out", str(copy / "mag"), short],
                  synth_guard(None, short), cwd=copy, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    return copy / "mag" / f"{BY_SHORT[short].name}.mag"


def test_synthesiser_without_its_pad_repair_writes_a_cell_the_gate_fails(tmp_path):
    mag = synth_copy(patched_synth_copy(tmp_path, "no_pad_repair.patch"), "dcvs_xor2_1")
    r = tp.check_file(mag)
    assert not r.ok and not r.error, r.summary()
    assert [f for f in r.failures if f.startswith("pad:")] == r.failures
    assert r.tallest_pad_um == Fraction("0.61"), r.summary()
    # the product's synthesiser writes the committed layout, which passes
    assert (MAGDIR / mag.name).read_text() != mag.read_text()

"""LVS gate and the cases it must fail (the specification, sections 10.3 and 10.8; issue 2,
section 5.2 and the LVS must-fail cases of section 6).

Gate: for every cell of zucas/cells.py, build/lvs/zucas12t__<cell>.spice (Magic `ext2spice lvs`,
written by `make views`, which this test runs when a netlist is missing or older than its .mag)
against cells/<cell>.spice (the source netlist, not derived from the layout), judged by
zucas.signoff.lvs.lvs(): netgen with the kit's setup plus the gate's own port-order check.

Must-fail cases: the patch files in tests/cases/lvs/ (each file's first lines say it is a
deliberate test bug), each applied to a COPY in a temp dir:
- layout-netlist patches: a copy of the netlist Magic extracts (scripts/magic/extract_lvs.tcl)
  from a copy of library/mag/<cell>.mag, damaged by a text edit (W, L, port order, truncation);
- mag patches: a copy of the .mag damaged with Magic (a contact removed, node n1 cut), then
  re-extracted;
- report patches: a copy of the passing netgen report of the undamaged inv_1.
Each undamaged copy is checked to pass first, so that a failure is the patch's doing.
netgen, magic or the kit missing makes these tests fail, never skip.
"""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import BY_SHORT, CELLS
from zucas.signoff import lvs as L
from zucas.signoff import views
from tooling import need, magicrc, views_guard

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lvs"
MAG = ROOT / "library" / "mag"
SRC = ROOT / "cells"
LVS_DIR = ROOT / "build" / "lvs"
WORK = ROOT / "build" / "signoff-lvs"
EXTRACT = ROOT / "scripts" / "magic" / "extract_lvs.tcl"
# Hang guards (zucas/guard.py): Magic's extraction has the views' guard (per rect of the cell,
# zucas.signoff.views.magic_guard); a Magic script of this file's, that guard's start-up and
# rects plus TCL_S a command: CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on this file's tests: 0.26-0.37 s for every Magic run.
TCL_S = 0.05
HEADER = "# DELIBERATE TEST BUG"
# a contact type and the layers it joins: removing the contact leaves these in place
RESIDUES = {"polycont": ("poly", "locali"), "ndiffc": ("ndiff", "locali"),
            "pdiffc": ("pdiff", "locali"), "viali": ("locali", "metal1"),
            "psubdiffcont": ("psubdiff", "locali"), "nsubdiffcont": ("nsubdiff", "locali")}


# --- tools -------------------------------------------------------------------------------





def run_magic(script, cwd, hang, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return guard.run([need("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                      str(script)], hang, cwd=cwd, env=e, capture_output=True, text=True,
                     stdin=subprocess.DEVNULL)


def extract(magdir, cell, outdir, flatten=False):
    """Magic `ext2spice lvs` of magdir/cell.mag into outdir; returns the netlist path."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    hang = views.magic_guard(f"Magic extraction of {cell}",
                             views.mag_rects(Path(magdir) / f"{cell}.mag"))
    r = run_magic(EXTRACT, outdir, hang, {"ZUCAS_MAG_DIR": str(magdir), "ZUCAS_CELL": cell,
                                         "ZUCAS_OUT_DIR": str(outdir),
                                         "ZUCAS_FLATTEN": "1" if flatten else "0"})
    top = f"{cell}_flat" if flatten else cell
    out = outdir / f"{top}.spice"
    assert r.returncode == 0 and out.is_file(), \
        f"Magic extraction of {cell} failed (rc {r.returncode}):\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}"
    return out


def magic_tcl(magdir, lines, work, name):
    """Run Tcl lines in Magic with magdir as working directory; returns stdout."""
    script = Path(work) / f"{name}.tcl"
    script.write_text("\n".join(["snap internal"] + lines + ["quit -noprompt"]) + "\n")
    loaded = [l.split()[1] for l in lines if l.startswith("load ")]
    rects = sum(views.mag_rects(Path(magdir) / f"{c}.mag") for c in loaded)
    hang = guard.Guard(f"Magic script {name}", len(lines) + 2, "commands", TCL_S,
                       views.MAGIC_BASE_S + rects * views.MAGIC_RECT_S)
    r = run_magic(script, magdir, hang)
    assert r.returncode == 0, f"Magic script {script} failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}"
    return r.stdout


# --- patches -----------------------------------------------------------------------------

def read_patch(path):
    lines = Path(path).read_text().splitlines()
    assert lines and lines[0].startswith(HEADER), f"{path.name}: first line must say '{HEADER}'"
    kv = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        k, sep, v = line.partition(":")
        assert sep, f"{path.name}: unparsed line {line!r}"
        assert k.strip() not in kv, f"{path.name}: {k} given twice"
        kv[k.strip()] = v.strip()
    assert "target" in kv, f"{path.name}: no target"
    return kv


PATCHES = sorted(CASES.glob("*.patch"))


def patches(target, key=None):
    out = []
    for p in PATCHES:
        kv = read_patch(p)
        if kv["target"] == target and (key is None or key in kv):
            out.append(p)
    return out


def ids(paths):
    return [p.stem for p in paths]


def _selected(f, model, selector):
    """A device line's fields `f` match `model` and `selector` ("w=<um>" or "gate=<net>")."""
    if not (len(f) > 5 and f[0][:1] in "XxMm" and f[5] == model):
        return False
    key, _, want = selector.partition("=")
    if key == "gate":
        return f[2] == want
    w = next((x for x in f if x.startswith("w=")), None)
    return w is not None and abs(float(w[2:]) - float(want)) < 1e-9


def set_param(text, model, selector, param, value, every=False):
    """Set `param` of the first `model` device line that matches `selector` ("w=<um>" or
    "gate=<net>"), or of every such line (every finger of a folded device) with `every`."""
    out, n = [], 0
    for line in text.splitlines():
        f = line.split()
        if (every or n == 0) and _selected(f, model, selector):
            new, k = re.subn(rf"(\s{param}=)[0-9.eE+-]+", rf"\g<1>{value}", line)
            assert k == 1, f"no single {param}= in {line!r}"
            line, n = new, n + 1
        out.append(line)
    assert n, f"no {model} device with {selector} in the layout netlist"
    return "\n".join(out) + "\n"


def finger_values(drawn, total, values):
    """Widths of one finger that move its device's total width (netgen adds parallel fingers)
    from `total` to each of `values`."""
    return [round(drawn + v - total, 4) for v in values]


def swap_ports(text, cell, a, b):
    out, n = [], 0
    for line in text.splitlines():
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == cell:
            assert a in f[2:] and b in f[2:], f"{a} or {b} not in {line!r}"
            f = [b if x == a else a if x == b else x for x in f]
            line, n = " ".join(f), n + 1
        out.append(line)
    assert n == 1
    return "\n".join(out) + "\n"


def limits(value, step):
    """netgen's MOS tolerance in the kit's setup: a, b differ when |a-b| / ((a+b)/2) > 1 %.
    Returns (pass_hi, fail_hi, pass_lo, fail_lo) on a grid of `step`, exact arithmetic."""
    v, s = Fraction(str(value)), Fraction(str(step))
    V = v / s
    assert V.denominator == 1, f"{value} is off the {step} grid"

    def fails(d):                       # d: signed change in grid steps
        lhs, rhs = 2 * abs(d) * 100, 2 * V + d
        assert lhs != rhs, f"{value}: a grid value lies exactly on the limit"
        return lhs > rhs
    k = 1
    while not fails(k):
        k += 1
    hi = (V + k - 1, V + k)
    k = 1
    while not fails(-k):
        k += 1
    lo = (V - k + 1, V - k)
    return tuple(float(x * s) for x in (*hi, *lo))


def floats(s):
    return [float(x) for x in s.split()]


# --- fixtures ----------------------------------------------------------------------------

@dataclass
class Base:
    dir: Path
    magdir: Path
    extdir: Path
    netlist: Path
    verdict: L.Verdict


@pytest.fixture(scope="session")
def base(tmp_path_factory):
    """Undamaged copy of a cell: .mag copy, its Magic extraction, its (passing) LVS verdict."""
    need("netgen")
    root = tmp_path_factory.mktemp("lvs-base")
    cache = {}

    def get(short):
        if short not in cache:
            name = BY_SHORT[short].name
            src = MAG / f"{name}.mag"
            assert src.is_file(), f"missing {src} (written by the synthesiser: make mag)"
            d = root / short
            (d / "mag").mkdir(parents=True)
            for m in MAG.glob("*.mag"):
                shutil.copy(m, d / "mag" / m.name)
            net = extract(d / "mag", name, d / "ext")
            v = L.lvs(net, SRC / f"{short}.spice", name, d / "lvs")
            assert v.ok, "the undamaged copy must pass before a damaged one can count:\n" + v.summary()
            cache[short] = Base(d, d / "mag", d / "ext", net, v)
        return cache[short]
    return get


@pytest.fixture(scope="session")
def gate_netlists():
    """build/lvs/*.spice, rebuilt by `make views` if one is missing or older than its .mag."""
    stale = []
    for c in CELLS:
        lay, mag = LVS_DIR / f"{c.name}.spice", MAG / f"{c.name}.mag"
        if not lay.is_file() or (mag.is_file() and lay.stat().st_mtime < mag.stat().st_mtime):
            stale.append(c.short)
    if stale:
        r = guard.run(["make", "views"], views_guard(), cwd=ROOT, capture_output=True, text=True,
                      stdin=subprocess.DEVNULL)
        assert r.returncode == 0, (f"`make views` failed (needed for {stale}):\n"
                                   f"{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    return LVS_DIR


# --- the gate ----------------------------------------------------------------------------

@pytest.mark.parametrize("short", [c.short for c in CELLS])
def test_gate_every_cell_matches(short, gate_netlists):
    need("netgen")
    c = BY_SHORT[short]
    v = L.lvs(gate_netlists / f"{c.name}.spice", SRC / f"{short}.spice", c.name, WORK / short)
    assert v.ok, v.summary()
    assert v.layout_ports == c.ports


# --- patch files -------------------------------------------------------------------------

def test_every_patch_says_it_is_a_test_bug():
    assert PATCHES, f"no patch files in {CASES}"
    for p in PATCHES:
        read_patch(p)


def test_patch_set_covers_the_required_cases():
    kinds = {(read_patch(p).get("cell"), read_patch(p).get("param"),
              read_patch(p).get("device", "").split(" ")[0]) for p in patches("layout-netlist", "param")}
    for cell in (c.short for c in CELLS if c.outputs):      # cells with devices
        assert (cell, None, "") in {(read_patch(p).get("cell"), read_patch(p).get("param"), "")
                                    for p in patches("layout-netlist", "swap-ports")}, \
            f"no port-swap patch for {cell}"
        for par in ("w", "l"):
            for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
                assert (cell, par, model) in kinds, f"no {par} patch for a {model} of {cell}"
    assert patches("layout-netlist", "swap-ports")
    assert patches("mag", "remove-contacts") and patches("mag", "cut-between-gates")
    for key in ("truncate-before", "empty", "append"):
        assert patches("report", key), f"no report patch with {key}"


# --- W / L just past netgen's tolerance ---------------------------------------------------

@pytest.mark.parametrize("patch", patches("layout-netlist", "param"),
                         ids=ids(patches("layout-netlist", "param")))
def test_wl_just_past_tolerance_fails_just_inside_passes(patch, base, tmp_path):
    """One device's W or L just past netgen's tolerance fails LVS, just inside passes. A W
    change on a folded device goes on one finger and is judged on the device's total width
    (`total:`); an L change goes on every finger of the device (`change: every finger`)."""
    kv = read_patch(patch)
    b = base(kv["cell"])
    name = BY_SHORT[kv["cell"]].name
    model, selector = kv["device"].split()
    every = kv.get("change", "one finger") == "every finger"
    drawn = float(kv["drawn"])
    total = float(kv.get("total", kv["drawn"]))
    text = b.netlist.read_text()
    lines = [l.split() for l in text.splitlines() if _selected(l.split(), model, selector)]
    widths = [float(next(x for x in f if x.startswith("w="))[2:]) for f in lines]
    assert lines, f"{patch.name}: no {model} with {selector} in the layout netlist"
    if kv["param"] == "w":
        assert not every and abs(sum(widths) - total) < 1e-9 and abs(widths[0] - drawn) < 1e-9, \
            f"{patch.name}: fingers {widths} do not add up to total {total} from drawn {drawn}"
    # the values in the patch file are the limits of netgen's rule, on each grid
    ref = total if kv["param"] == "w" else drawn
    conv = (lambda vs: finger_values(drawn, total, vs)) if kv["param"] == "w" else (lambda vs: list(vs))
    ph, fh, pl, fl = limits(ref, 0.005)
    assert floats(kv["fail"]) == conv([fh, fl]), f"{patch.name}: just-past values are {conv([fh, fl])}"
    assert floats(kv["pass"]) == list(dict.fromkeys(conv([ph, pl]))), \
        f"{patch.name}: just-inside values are {conv([ph, pl])}"
    ph, fh, pl, fl = limits(ref, 0.0001)
    assert floats(kv["fail-fine"]) == conv([fh, fl]) and floats(kv["pass-fine"]) == conv([ph, pl])

    sch = SRC / f"{kv['cell']}.spice"
    for label, expect_ok in (("fail", False), ("fail-fine", False),
                             ("pass", True), ("pass-fine", True)):
        for val in floats(kv[label]):
            tag = f"{label}-{val}"
            dam = tmp_path / f"{tag}.spice"
            dam.write_text(set_param(text, model, selector, kv["param"], val, every))
            v = L.lvs(dam, sch, name, tmp_path / tag)
            if expect_ok:
                assert v.ok, f"{kv['param']}={val} is inside the tolerance:\n" + v.summary()
            else:
                assert not v.ok, f"{kv['param']}={val} passed LVS:\n" + v.summary()
                assert not v.netgen_ok and v.layout_ports == v.schematic_ports, \
                    "LVS (netgen) itself must catch this:\n" + v.summary()
                # netgen names the W/L difference as property errors; in a cell whose two
                # outputs are alike in topology (xor2: X and X_N swap with the inputs), the
                # changed load tells X from X_N and netgen reports it as failed pin matching
                assert any("roperty errors" in r or "failed pin matching" in r
                           for r in v.reasons), v.summary()


@pytest.mark.parametrize("patch", patches("layout-netlist", "swap-ports"),
                         ids=ids(patches("layout-netlist", "swap-ports")))
def test_ports_swapped_fail_the_port_order_check(patch, base, tmp_path):
    kv = read_patch(patch)
    b = base(kv["cell"])
    name = BY_SHORT[kv["cell"]].name
    a, c = kv["swap-ports"].split()
    dam = tmp_path / "swapped.spice"
    dam.write_text(swap_ports(b.netlist.read_text(), name, a, c))
    v = L.lvs(dam, SRC / f"{kv['cell']}.spice", name, tmp_path / "lvs")
    assert not v.ok, v.summary()
    assert v.netgen_ok, "netgen was expected to pass a port swap (it matches pins by name):\n" + v.summary()
    assert any(r.startswith("port order differs") for r in v.reasons), v.summary()


# --- garbled or missing inputs --------------------------------------------------------------

@pytest.mark.parametrize("patch", patches("layout-netlist", "truncate-before-last-device"),
                         ids=ids(patches("layout-netlist", "truncate-before-last-device")))
def test_truncated_layout_netlist_fails(patch, base, tmp_path):
    kv = read_patch(patch)
    b = base(kv["cell"])
    name = BY_SHORT[kv["cell"]].name
    lines = b.netlist.read_text().splitlines()
    last = max(i for i, l in enumerate(lines) if l and l[0] in "XxMm")
    dam = tmp_path / "cut.spice"
    dam.write_text("\n".join(lines[:last]) + "\n")
    v = L.lvs(dam, SRC / f"{kv['cell']}.spice", name, tmp_path / "lvs")
    assert not v.ok, v.summary()


def test_missing_layout_netlist_fails(tmp_path):
    c = BY_SHORT["inv_1"]
    v = L.lvs(tmp_path / "absent.spice", SRC / "inv_1.spice", c.name, tmp_path / "w")
    assert not v.ok and "layout netlist unreadable" in v.reasons[0], v.summary()


def test_missing_schematic_fails(base, tmp_path):
    b = base("inv_1")
    v = L.lvs(b.netlist, tmp_path / "absent.spice", BY_SHORT["inv_1"].name, tmp_path / "w")
    assert not v.ok, v.summary()


def test_wrong_cell_name_fails(base, tmp_path):
    b = base("inv_1")
    v = L.lvs(b.netlist, SRC / "inv_1.spice", "zucas12t__nocell", tmp_path / "w")
    assert not v.ok, v.summary()


def test_netgen_missing_fails(base, tmp_path, monkeypatch):
    b = base("inv_1")
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    v = L.lvs(b.netlist, SRC / "inv_1.spice", BY_SHORT["inv_1"].name, tmp_path / "w")
    assert not v.ok and "netgen not found on PATH" in v.reasons, v.summary()


def test_kit_missing_fails(base, tmp_path, monkeypatch):
    b = base("inv_1")
    monkeypatch.delenv("PDK_ROOT")
    v = L.lvs(b.netlist, SRC / "inv_1.spice", BY_SHORT["inv_1"].name, tmp_path / "w")
    assert not v.ok, v.summary()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    v = L.lvs(b.netlist, SRC / "inv_1.spice", BY_SHORT["inv_1"].name, tmp_path / "w2")
    assert not v.ok, v.summary()


@pytest.mark.parametrize("short", [c.short for c in CELLS if not c.outputs])
def test_device_in_an_element_free_cell_fails(base, tmp_path, short):
    """tap_1 and the fills have no elements, so netgen says 'Not checked': one stray device
    must still fail."""
    b = base(short)
    name = BY_SHORT[short].name
    lines = b.netlist.read_text().splitlines()
    i = next(k for k, l in enumerate(lines) if l.lower().startswith(".ends"))
    lines.insert(i, "X0 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    dam = tmp_path / f"{short}.spice"
    dam.write_text("\n".join(lines) + "\n")
    v = L.lvs(dam, SRC / f"{short}.spice", name, tmp_path / "w")
    assert not v.ok, v.summary()


# --- reports -----------------------------------------------------------------------------

def damage_report(text, kv):
    if kv.get("empty") == "yes":
        return ""
    if "truncate-before" in kv:
        i = text.index(kv["truncate-before"])
        return text[:i]
    if "truncate-after" in kv:
        m = kv["truncate-after"]
        return text[: text.rindex(m) + len(m)] + "\n"
    if "append" in kv:
        return text.rstrip("\n") + "\n" + kv["append"] + "\n"
    if "replace" in kv:
        old, new = [s.strip() for s in kv["replace"].split("=>")]
        assert old in text
        return text.replace(old, new)
    raise AssertionError(f"report patch without an operation: {kv}")


@pytest.mark.parametrize("patch", patches("report"), ids=ids(patches("report")))
def test_damaged_report_fails(patch, base):
    b = base("inv_1")
    text = b.verdict.report.read_text()
    assert L.judge_report(text).ok, "the undamaged report must pass"
    rv = L.judge_report(damage_report(text, read_patch(patch)))
    assert not rv.ok, rv


def test_port_error_line_anywhere_fails(base):
    b = base("inv_1")
    text = b.verdict.report.read_text()
    i = text.index("Final result:")
    bad = text[:i] + "Netlists match uniquely with port errors.\n" + text[i:]
    assert not L.judge_report(bad).ok


# --- damaged layouts (.mag copies, re-extracted) ---------------------------------------------

def mag_rects(text, layer):
    rects, cur = [], None
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
        elif cur == layer and line.startswith("rect "):
            rects.append(tuple(int(x) for x in line.split()[1:5]))
    return rects


def nodes_of(magdir, cell, layer, rects, work):
    lines = [f"load {cell}", "select top cell", "expand"]
    for i, r in enumerate(rects):
        lines += [f"box {r[0]} {r[1]} {r[2]} {r[3]}", "select clear", f"select area {layer}",
                  f'puts "ZNODE {i} [getnode]"']
    out = magic_tcl(magdir, lines, work, "getnode")
    got = dict(re.findall(r"^ZNODE (\d+) (.*)$", out, re.M))
    assert len(got) == len(rects), out[-2000:]
    return [got[str(i)].strip() for i in range(len(rects))]


def ext_devices(ext_text):
    """(model, x, y, [bulk, gate, t1, t2]) of each device line of a Magic .ext file."""
    devs = []
    for line in ext_text.splitlines():
        m = re.match(r"^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$", line)
        if m:
            names = re.findall(r'"([^"]*)"', m.group(4))
            assert len(names) == 4, line
            devs.append((m.group(1), int(m.group(2)), int(m.group(3)), names))
    return devs


def ext_ports(ext_text):
    return set(re.findall(r'^port "([^"]+)"', ext_text, re.M))


def save_edit(magdir, cell, lines, work, name):
    magic_tcl(magdir, [f"load {cell}"] + lines + [f"save {cell}"], work, name)


@pytest.mark.parametrize("patch", patches("mag", "remove-contacts"),
                         ids=ids(patches("mag", "remove-contacts")))
def test_only_contact_of_a_node_removed_fails(patch, base, tmp_path):
    kv = read_patch(patch)
    b = base(kv["cell"])
    name = BY_SHORT[kv["cell"]].name
    node, layer = kv["remove-contacts"].split()
    magdir = tmp_path / "mag"
    shutil.copytree(b.magdir, magdir)
    mag = magdir / f"{name}.mag"
    rects = mag_rects(mag.read_text(), layer)
    nodes = nodes_of(magdir, name, layer, rects, tmp_path)
    mine = [r for r, n in zip(rects, nodes) if n == node]
    # the patch's count of that contact type on the node: 1 means it is the only one
    assert len(mine) == int(kv["count"]), \
        f"{name}: node {node} has {len(mine)} {layer} rects, the patch says {kv['count']} ({nodes})"
    edits = []
    for r in mine:
        edits += [f"box {r[0]} {r[1]} {r[2]} {r[3]}", f"erase {layer}"]
        edits += [f"paint {res}" for res in RESIDUES[layer]]
    save_edit(magdir, name, edits, tmp_path, "remove_contact")
    assert mag_rects(mag.read_text(), layer) != rects, "the contact is still in the copy"
    net = extract(magdir, name, tmp_path / "ext")
    assert net.read_text() != b.netlist.read_text()
    v = L.lvs(net, SRC / f"{kv['cell']}.spice", name, tmp_path / "lvs")
    assert not v.ok, v.summary()
    assert not v.netgen_ok, "netgen itself must fail this:\n" + v.summary()


def gate_rect(text, x, y):
    """The full gate of the device whose .ext point is (x, y): nmos/pmos rects stacked."""
    rects = mag_rects(text, "nmos") + mag_rects(text, "pmos")
    hit = [r for r in rects if r[0] <= x < r[2] and r[1] <= y < r[3]]
    assert len(hit) == 1, f"no single gate tile at ({x}, {y})"
    x1, y1, x2, y2 = hit[0]
    grown = True
    while grown:
        grown = False
        for r in rects:
            if r[0] == x1 and r[2] == x2 and (r[3] == y1 or r[1] == y2):
                y1, y2, grown = min(y1, r[1]), max(y2, r[3]), True
                rects.remove(r)
                break
    return x1, y1, x2, y2


@pytest.mark.parametrize("patch", patches("mag", "cut-between-gates"),
                         ids=ids(patches("mag", "cut-between-gates")))
def test_inner_node_cut_fails(patch, base, tmp_path):
    kv = read_patch(patch)
    b = base(kv["cell"])
    name = BY_SHORT[kv["cell"]].name
    ga, gb, model = kv["cut-between-gates"].split()
    ext = (b.extdir / f"{name}.ext").read_text()
    ports = ext_ports(ext)
    devs = [d for d in ext_devices(ext) if d[0] == model]
    text = (b.magdir / f"{name}.mag").read_text()
    # a device may be folded into fingers: take the finger gated by ga and the finger gated by
    # gb that share one inner node and stand nearest each other along the diffusion
    pairs = []
    for da in (d for d in devs if d[3][1] == ga):
        for db in (d for d in devs if d[3][1] == gb):
            shared = set(da[3][2:]) & set(db[3][2:])
            if len(shared) == 1 and not shared & ports:
                ra, rb = gate_rect(text, da[1], da[2]), gate_rect(text, db[1], db[2])
                left, right = sorted((ra, rb))
                if left[2] < right[0]:
                    pairs.append((right[0] - left[2], da, db, ra, rb))
    assert pairs, f"no {model} fingers gated by {ga} and {gb} side by side on one inner node"
    _, da, db, ra, rb = min(pairs, key=lambda p: (p[0], p[1][1:3], p[2][1:3]))
    magdir = tmp_path / "mag"
    shutil.copytree(b.magdir, magdir)
    left, right = sorted((ra, rb))
    x1, x2 = left[2] + 10, right[0] - 10           # keep 0.05 um from each gate
    assert x2 - x1 >= 10, "no room between the gates"
    y1, y2 = min(ra[1], rb[1]), max(ra[3], rb[3])
    diff = "ndiff,ndiffc" if "nfet" in model else "pdiff,pdiffc"
    save_edit(magdir, name, [f"box {x1} {y1} {x2} {y2}", f"erase {diff}"], tmp_path, "cut")
    net = extract(magdir, name, tmp_path / "ext")
    ext2 = (tmp_path / "ext" / f"{name}.ext").read_text()
    devs2 = [d for d in ext_devices(ext2) if d[0] == model]
    assert len(devs2) == len(devs), "the cut changed the device count"
    at = {(d[1], d[2]): d for d in devs2}
    da2, db2 = at.get((da[1], da[2])), at.get((db[1], db[2]))
    assert da2 and db2, "the two fingers moved"
    assert not set(da2[3][2:]) & set(db2[3][2:]), "the copy still joins the two devices"
    v = L.lvs(net, SRC / f"{kv['cell']}.spice", name, tmp_path / "lvs")
    assert not v.ok, v.summary()
    assert not v.netgen_ok, "netgen itself must fail this:\n" + v.summary()




# --- several cells: one fails, the rest pass --------------------------------------------------

def test_cli_one_cell_fails_the_rest_pass(base, tmp_path, capsys):
    """`python -m zucas.signoff.lvs` over all cells: inv_1 damaged (w-inv_1-nfet.patch, first
    just-past value) fails the run while the other cells still pass."""
    kv = read_patch(CASES / "w-inv_1-nfet.patch")
    lay = tmp_path / "lvs"
    lay.mkdir()
    for c in CELLS:
        shutil.copy(base(c.short).netlist, lay / f"{c.name}.spice")
    model, selector = kv["device"].split()
    bad = floats(kv["fail"])[0]
    f = lay / f"{BY_SHORT['inv_1'].name}.spice"
    f.write_text(set_param(f.read_text(), model, selector, kv["param"], bad))
    rc = L.main(["--layout", str(lay), "--schematic", str(SRC), "--work", str(tmp_path / "w")])
    out = capsys.readouterr().out
    assert rc == 1, out
    for c in CELLS:
        want = "FAIL" if c.short == "inv_1" else "PASS"
        assert f"{c.name}: {want}" in out, out
    rc = L.main(["--layout", str(base("inv_1").netlist.parent), "--schematic", str(SRC),
                 "--work", str(tmp_path / "w2"), "inv_1"])
    assert rc == 0

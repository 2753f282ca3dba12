"""tap_1: the stated DC test of a cell without logic (the specification, section 10.4; issue 2,
section 5.3).

Statement. A row of three abutted cells, tap_1 | inv_1 | tap_1 (library/mag, `magscale 1 2`,
each placed at the sum of the FIXED_BBOX widths to its left), extracted flattened by Magic
(`flatten`, `extract all`, `ext2spice lvs`), with the inverter's own A, Y, VPWR and VGND pin
labels repeated at the top level so that the nets carry those names:
  (a) every pfet of the extracted netlist has its body (bulk) terminal on net VPWR and every
      nfet on net VGND: the taps tie the nwell to VPWR and the substrate to VGND, and nothing
      else in the row does;
  (b) ngspice (the kit's `combined` models, tt, 27 C), with only VPWR = 1.8 V and VGND = 0 V
      driven and no source on any body, sweeps A over 0, 0.9, 1.8 V (DC): Y >= 0.9 * 1.8 V at
      A = 0 and Y <= 0.1 * 1.8 V at A = 1.8 V.
Must fail: the same row without the taps (inv_1 alone) fails (a): Magic leaves the pfet body on
the inverter's own VPB (nwell) net and the nfet body on its VNB (pwell) net, named under the
instance (`zucas12t__inv_1_0.VPB`, `zucas12t__inv_1_0.VNB`), not VPWR and VGND. A row whose
tap .mag is missing, and a DC result that is empty or garbled, fail too. magic or ngspice
missing: the test fails.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import BY_SHORT
from zucas.signoff.views import magic_guard, mag_rects
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
MAG = ROOT / "library" / "mag"
EXTRACT = ROOT / "scripts" / "magic" / "extract_lvs.tcl"
# Hang guard of the ngspice DC sweep: CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on this file's tests: 5.9 s, mostly ngspice's start-up with the kit's
# models (the smallest session measured elsewhere took 3.6 s). Magic's extraction has the
# views' guard (zucas.signoff.views.magic_guard, per rect of the row): 0.34-0.39 s measured.
NGSPICE_BASE_S = 10.0
DC_S = 1.0
VDD = 1.8
TAP, INV = BY_SHORT["tap_1"].name, BY_SHORT["inv_1"].name
TOP_PINS = ("A", "Y", "VPWR", "VGND")       # labels repeated at the top, in this port order
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"




def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    d = Path(root) / "sky130A"
    assert d.is_dir(), f"no sky130A kit at {d}"
    return d


def fixed_width(mag_text, name):
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", mag_text, re.M)
    assert m, f"{name}.mag has no FIXED_BBOX"
    x1, _, x2, _ = map(int, m.groups())
    return x2 - x1


def pin_labels(mag_text, names):
    """{name: (layer, x1, y1, x2, y2)} of the cell's port labels."""
    out = {}
    for m in re.finditer(r"^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$",
                         mag_text, re.M):
        if m.group(6) in names:
            out[m.group(6)] = (m.group(1), *map(int, m.group(2, 3, 4, 5)))
    missing = set(names) - set(out)
    assert not missing, f"{INV}.mag has no label for {missing}"
    return out


def write_row(magdir, cells, top):
    """magdir/top.mag: `use` lines for `cells` abutted left to right; the inverter's pin labels
    repeated at the top. Returns the problems found (missing .mag files)."""
    problems = []
    texts = {}
    for c in set(cells):
        p = magdir / f"{c}.mag"
        if not p.is_file():
            problems.append(f"missing {p.name}")
        else:
            texts[c] = p.read_text()
    if problems:
        return problems
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    x, labels = 0, []
    for i, c in enumerate(cells):
        w = fixed_width(texts[c], c)
        lines += [f"use {c} {c}_{i}", "timestamp 0", f"transform 1 0 {x} 0 1 0",
                  f"box 0 0 {w} 960"]
        if c == INV:
            for k, name in enumerate(TOP_PINS, 1):
                layer, x1, y1, x2, y2 = pin_labels(texts[c], TOP_PINS)[name]
                labels += [f"rlabel {layer} {x1 + x} {y1} {x2 + x} {y2} 0 {name}", f"port {k} nsew"]
        x += w
    lines += ["<< labels >>"] + labels + ["<< end >>"]
    (magdir / f"{top}.mag").write_text("\n".join(lines) + "\n")
    return []


def extract_flat(magdir, top, out):
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, ZUCAS_MAG_DIR=str(magdir), ZUCAS_CELL=top, ZUCAS_OUT_DIR=str(out),
               ZUCAS_FLATTEN="1")
    rc = kit() / "libs.tech" / "magic" / "sky130A.magicrc"
    r = guard.run([need("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(EXTRACT)],
                  magic_guard(f"Magic extraction of {top}", mag_rects(magdir / f"{top}.mag")),
                  cwd=out, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / "magic.log").write_text(r.stdout + r.stderr)
    net = out / f"{top}_flat.spice"
    if r.returncode != 0 or not net.is_file():
        return None, [f"Magic extraction failed (rc {r.returncode}), log {out / 'magic.log'}"]
    if re.search(r"couldn't be read|not found|Error", r.stdout + r.stderr):
        bad = [l for l in (r.stdout + r.stderr).splitlines()
               if re.search(r"couldn't be read|not found|Error", l)]
        return None, [f"Magic reported: {bad[:5]}"]
    return net, []


def parse_netlist(text, top):
    m = re.search(rf"^\.subckt {re.escape(top)}((?:[ \t]+\S+)*)[ \t]*$", text, re.M)
    if not m:
        return None, None, [f"no .subckt {top}"]
    ports = tuple(m.group(1).split())
    devs = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx":
            if len(f) < 6 or f[5] not in (NFET, PFET):
                return None, None, [f"unexpected element: {line}"]
            devs.append({"d": f[1], "g": f[2], "s": f[3], "b": f[4], "model": f[5]})
    return ports, devs, []


def check_bodies(devs):
    """Statement (a). Returns the problems (empty: pass)."""
    problems = []
    n = [d for d in devs if d["model"] == NFET]
    p = [d for d in devs if d["model"] == PFET]
    if len(n) != 1 or len(p) != 1:
        problems.append(f"expected the inverter's 1 nfet and 1 pfet, got {len(n)} and {len(p)}")
    for d in p:
        if d["b"] != "VPWR":
            problems.append(f"pfet body on {d['b']}, not VPWR")
        if "VPWR" not in (d["s"], d["d"]) or "Y" not in (d["s"], d["d"]):
            problems.append(f"pfet is not between VPWR and Y: {d}")
    for d in n:
        if d["b"] != "VGND":
            problems.append(f"nfet body on {d['b']}, not VGND")
        if "VGND" not in (d["s"], d["d"]) or "Y" not in (d["s"], d["d"]):
            problems.append(f"nfet is not between VGND and Y: {d}")
    return problems


def run_dc(net, ports, top, work):
    """Statement (b): ngspice DC sweep of A; returns ({A: Y}, problems)."""
    nodes = {"A": "a", "Y": "y", "VPWR": "vpwr", "VGND": "0"}
    if set(ports) != set(nodes):
        return None, [f"ports {ports}, expected {sorted(nodes)}"]
    lib = kit() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = work / "dc.sp"
    out = work / "dc.txt"
    (work / ".spiceinit").write_text("set num_threads=1\n")
    deck.write_text("\n".join([
        "* tap_1 stated DC test: only VPWR and VGND driven, no body source",
        f".lib {lib} tt",
        f".include {net}",
        f"X1 {' '.join(nodes[p] for p in ports)} {top}",
        f"VPWR vpwr 0 {VDD}",
        "VA a 0 0",
        f".dc VA 0 {VDD} {VDD / 2}",
        ".control",
        "run",
        f"wrdata {out} v(y)",
        "quit",
        ".endc",
        ".end", ""]))
    r = guard.run([need("ngspice"), "-b", str(deck)],
                  guard.Guard(f"ngspice DC sweep of {top}", 1, "DC sweeps", DC_S, NGSPICE_BASE_S),
                  cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (work / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.is_file():
        return None, [f"ngspice failed (rc {r.returncode}), log {work / 'ngspice.log'}"]
    return parse_dc(out.read_text())


def parse_dc(text):
    pts, problems = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        f = line.split()
        try:
            a, y = float(f[0]), float(f[1])
        except (ValueError, IndexError):
            return None, [f"unparsed DC line {line!r}"]
        if len(f) != 2:
            return None, [f"unparsed DC line {line!r}"]
        pts[round(a, 6)] = y
    for a in (0.0, VDD):
        if a not in pts:
            problems.append(f"no DC point at A = {a}")
    return pts, problems


def judge_dc(pts):
    problems = []
    if pts[0.0] < 0.9 * VDD:
        problems.append(f"Y = {pts[0.0]:.4f} V at A = 0 (need >= {0.9 * VDD:.2f})")
    if pts[VDD] > 0.1 * VDD:
        problems.append(f"Y = {pts[VDD]:.4f} V at A = {VDD} (need <= {0.1 * VDD:.2f})")
    return problems


def row(tmp, cells, top, drop=()):
    magdir = tmp / "mag"
    magdir.mkdir(parents=True)
    for c in (TAP, INV):
        src = MAG / f"{c}.mag"
        assert src.is_file(), f"missing {src} (make mag)"
        if c not in drop:
            shutil.copy(src, magdir / src.name)
    problems = write_row(magdir, cells, top)
    if problems:
        return None, None, problems
    net, problems = extract_flat(magdir, top, tmp / "ext")
    if problems:
        return None, None, problems
    ports, devs, problems = parse_netlist(net.read_text(), f"{top}_flat")
    return net, (ports, devs), problems


def test_taps_tie_the_bodies_and_the_inverter_works(tmp_path):
    net, pd, problems = row(tmp_path, [TAP, INV, TAP], "tapinv")
    assert not problems, problems
    ports, devs = pd
    assert not check_bodies(devs), (check_bodies(devs), net.read_text())
    pts, problems = run_dc(net, ports, "tapinv_flat", tmp_path)
    assert not problems, problems
    assert not judge_dc(pts), (judge_dc(pts), pts)


def test_without_taps_the_bodies_are_not_tied(tmp_path):
    net, pd, problems = row(tmp_path, [INV], "invonly")
    assert not problems, problems
    ports, devs = pd
    found = check_bodies(devs)
    assert "pfet body on VPWR" not in found
    assert any(f.startswith("pfet body on") for f in found), (found, net.read_text())
    assert any(f.startswith("nfet body on") for f in found), (found, net.read_text())


def test_missing_tap_mag_fails(tmp_path):
    net, pd, problems = row(tmp_path, [TAP, INV, TAP], "tapinv", drop=(TAP,))
    assert problems and net is None


@pytest.mark.parametrize("text", ["", "0 1.8\n", "0 1.79\n0.9 x\n1.8 0.0\n"],
                         ids=["empty", "one-point", "garbled"])
def test_empty_or_garbled_dc_result_fails(text):
    pts, problems = parse_dc(text)
    assert problems


@pytest.mark.parametrize("pts", [{0.0: 1.61, 1.8: 0.0}, {0.0: 1.8, 1.8: 0.19}],
                         ids=["high-too-low", "low-too-high"])
def test_dc_levels_just_past_the_limit_fail(pts):
    assert judge_dc(pts)


def test_dc_levels_just_inside_the_limit_pass():
    assert not judge_dc({0.0: 1.63, 1.8: 0.17})

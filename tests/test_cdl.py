"""CDL view (the specification, section 7; issue 2, section 4): library/cdl/zucas12t.cdl.

Checks: the committed file equals a fresh `python -m zucas.signoff.cdl` run; it parses; every
cell of zucas/cells.py is there with its port order and PININFO directions; its device count,
terminals, W and L equal cells/<cell>.spice (read here with a parser of the test's own).
Must-fail: the cdl-*.patch files in tests/cases/lvs/, each applied to a COPY (each file's first
lines say it is a deliberate test bug), and a missing source netlist.
"""
import re
import shutil
import sys
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import CELLS
from zucas.signoff import cdl as C

ROOT = Path(__file__).resolve().parents[1]
SRC = ROOT / "cells"
CDL = ROOT / "library" / "cdl" / "zucas12t.cdl"
CASES = ROOT / "tests" / "cases" / "lvs"
HEADER = "# DELIBERATE TEST BUG"
# Hang guard of `python -m zucas.signoff.cdl`, per cell: CPU time (user + system) measured at
# aab7be4 with /usr/bin/time -f "%U %S %e": 0.06 s for the 7 cells.
CDL_BASE_S = 2.0
CDL_CELL_S = 0.2


def cdl_guard():
    return guard.Guard("python -m zucas.signoff.cdl", len(CELLS), "cells", CDL_CELL_S, CDL_BASE_S)


def read_patch(path):
    lines = Path(path).read_text().splitlines()
    assert lines and lines[0].startswith(HEADER), f"{path.name}: first line must say '{HEADER}'"
    kv = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            k, sep, v = line.partition(":")
            assert sep, f"{path.name}: unparsed line {line!r}"
            kv[k.strip()] = v.strip()
    return kv


def cdl_patches(target):
    return [p for p in sorted(CASES.glob("*.patch")) if read_patch(p)["target"] == target]


def source_devices(short):
    """(ports, {name: (d, g, s, b, model, w, l)}) from cells/<short>.spice, parsed here."""
    text = (SRC / f"{short}.spice").read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt in cells/{short}.spice"
    devs = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "XxMm":
            w = float(re.search(r"\bw=(\S+)", line).group(1))
            l = float(re.search(r"\bl=(\S+)", line).group(1))
            devs[f[0][1:]] = (*f[1:5], f[5], w, l)
    return tuple(m.group(2).split()), devs


def cdl_devices(sub):
    return {d.name: (d.d, d.g, d.s, d.b, d.model, d.w, d.l) for d in sub.devices}


def test_committed_cdl_is_the_regenerated_one():
    assert CDL.is_file(), f"missing {CDL} (make cdl)"
    assert CDL.read_text() == C.write_cdl(SRC), "library/cdl/zucas12t.cdl is stale: run make cdl"


def test_cli_writes_the_same_file(tmp_path):
    out = tmp_path / "z.cdl"
    r = guard.run([sys.executable, "-m", "zucas.signoff.cdl", "--out", str(out)], cdl_guard(),
                  cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.read_text() == C.write_cdl(SRC)


def test_every_cell_with_ports_devices_and_sizes():
    got = C.read_cdl(CDL.read_text())
    assert set(got) == {c.name for c in CELLS}
    for c in CELLS:
        sub = got[c.name]
        ports, devs = source_devices(c.short)
        assert sub.ports == ports == c.ports, c.name
        want_dir = {p: ("O" if p in c.outputs else "I") for p in c.ports}
        assert sub.pininfo == tuple(want_dir.items()), c.name
        assert len(sub.devices) == len(devs), c.name
        assert cdl_devices(sub) == devs, c.name
    assert C.compare(CDL.read_text(), SRC) == []


def test_device_lines_in_the_kit_cdl_form():
    """`M<name> D G S B nfet_01v8|pfet_01v8 m=1 w=.. l=.. mult=1`, as the kit's CDL writes them."""
    pat = re.compile(r"^M\S+ \S+ \S+ \S+ \S+ [np]fet_01v8 m=1 w=[0-9.]+ l=[0-9.]+ mult=1$")
    lines = [l for l in CDL.read_text().splitlines() if l.startswith("M")]
    assert lines and all(pat.match(l) for l in lines), lines


def damage(text, kv):
    if kv.get("empty") == "yes":
        return ""
    if "replace-once" in kv:
        old, new = [s.strip() for s in kv["replace-once"].split("=>")]
        assert old in text, old
        return text.replace(old, new, 1)
    if "delete-line" in kv:
        lines = text.splitlines()
        hit = [l for l in lines if l.startswith(kv["delete-line"])]
        assert len(hit) == 1, hit
        return "\n".join(l for l in lines if l not in hit) + "\n"
    if "swap-ports" in kv:
        cell, a, b = kv["swap-ports"].split()
        out = []
        for l in text.splitlines():
            f = l.split()
            if f[:2] == [".SUBCKT", cell]:
                l = " ".join(b if x == a else a if x == b else x for x in f)
            out.append(l)
        assert out != text.splitlines()
        return "\n".join(out) + "\n"
    if "drop-subckt" in kv:
        name = kv["drop-subckt"]
        i = text.index(f".SUBCKT {name} ")
        j = text.index(f".ENDS {name}") + len(f".ENDS {name}")
        return text[:i] + text[j:]
    if "truncate-before" in kv:
        return text[: text.index(kv["truncate-before"])]
    raise AssertionError(f"patch without an operation: {kv}")


@pytest.mark.parametrize("patch", cdl_patches("cdl"), ids=[p.stem for p in cdl_patches("cdl")])
def test_damaged_cdl_fails(patch):
    text = C.write_cdl(SRC)
    assert C.compare(text, SRC) == []
    bad = damage(text, read_patch(patch))
    assert bad != text
    assert C.compare(bad, SRC), f"{patch.name} was not caught"


@pytest.mark.parametrize("patch", cdl_patches("cdl-source"),
                         ids=[p.stem for p in cdl_patches("cdl-source")])
def test_garbled_source_is_refused(patch, tmp_path):
    kv = read_patch(patch)
    cells = tmp_path / "cells"
    shutil.copytree(SRC, cells)
    f = cells / f"{kv['cell']}.spice"
    lines = f.read_text().splitlines()
    i = next(k for k, l in enumerate(lines) if l.lower().startswith(".ends"))
    lines.insert(i, kv["insert-before-ends"])
    f.write_text("\n".join(lines) + "\n")
    with pytest.raises(C.CdlError):
        C.write_cdl(cells)


def test_missing_source_is_refused(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(SRC, cells)
    (cells / "tap_1.spice").unlink()
    with pytest.raises(OSError):
        C.write_cdl(cells)
    r = guard.run([sys.executable, "-m", "zucas.signoff.cdl", "--out", str(tmp_path / "x.cdl"),
                   "--cells-dir", str(cells)], cdl_guard(), cwd=ROOT, capture_output=True,
                  text=True)
    assert r.returncode != 0 and not (tmp_path / "x.cdl").exists()

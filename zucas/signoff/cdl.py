"""CDL view: one file with every cell's .SUBCKT, from the source netlists cells/<cell>.spice.

    python -m zucas.signoff.cdl --out library/cdl/zucas12t.cdl

The format follows the kit's own CDL (libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl):
`.SUBCKT name ports` / `*.PININFO port:dir ...` / `M<name> D G S B nfet_01v8 m=1 w=.. l=.. mult=1`
/ `.ENDS name`, W and L in um, models without the `sky130_fd_pr__` prefix. PININFO directions:
inputs `I`, outputs `O` (from zucas/cells.py); power pins `I`, as the kit's CDL writes them.
The kit's extra layout parameters (sa, sb, sd, area, perim, topography) are not written: the
source netlists do not give them.

`read_cdl` parses a CDL file strictly; `compare` lists every difference between a CDL text and
the source netlists (used by tests/test_cdl.py).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zucas.cells import CELLS, LIBRARY

PREFIX = "sky130_fd_pr__"
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
NUM = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


class CdlError(ValueError):
    pass


@dataclass(frozen=True)
class Dev:
    name: str          # without the element letter, e.g. "NA" for "MNA"
    d: str
    g: str
    s: str
    b: str
    model: str         # full kit name, e.g. sky130_fd_pr__nfet_01v8
    w: float
    l: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    pininfo: tuple = ()        # ((port, dir), ...) from CDL only


def _lines(text: str):
    """(line number, logical line) with `+` continuations joined; blank lines dropped."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not out or out[-1][1].startswith("*"):
                raise CdlError(f"line {n}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line))
    return out


def _params(fields, n, allowed):
    got = {}
    for f in fields:
        m = re.fullmatch(r"(\w+)=(" + NUM + r")", f)
        if not m:
            raise CdlError(f"line {n}: bad parameter {f!r}")
        k = m.group(1).lower()
        if k not in allowed:
            raise CdlError(f"line {n}: unexpected parameter {f!r}")
        if k in got:
            raise CdlError(f"line {n}: parameter {k} given twice")
        got[k] = float(m.group(2))
    for k in ("w", "l"):
        if k not in got:
            raise CdlError(f"line {n}: no {k}=")
    return got


def read_spice(text: str) -> Subckt:
    """One source netlist (cells/<cell>.spice): one .subckt of M/X device lines."""
    name, ports, devs, ended = None, None, [], False
    for n, line in _lines(text):
        if line.startswith("*"):
            continue
        low, f = line.lower(), line.split()
        if low.startswith(".subckt"):
            if name is not None:
                raise CdlError(f"line {n}: second .subckt")
            if len(f) < 2:
                raise CdlError(f"line {n}: bad .subckt line")
            name, ports = f[1], tuple(f[2:])
        elif low.startswith(".ends"):
            if name is None or ended:
                raise CdlError(f"line {n}: .ends without .subckt")
            ended = True
        elif name is None or ended:
            raise CdlError(f"line {n}: line outside the .subckt: {line!r}")
        elif f[0][0] in "MmXx":
            if len(f) < 8 or f[5] not in MODELS:
                raise CdlError(f"line {n}: not a kit MOS line: {line!r}")
            p = _params(f[6:], n, {"w", "l"})
            devs.append(Dev(f[0][1:], f[1], f[2], f[3], f[4], f[5], p["w"], p["l"]))
        else:
            raise CdlError(f"line {n}: unexpected line {line!r}")
    if name is None or not ended:
        raise CdlError("no complete .subckt ... .ends")
    return Subckt(name, ports, tuple(devs))


def direction(cell, port) -> str:
    if port in cell.inputs:
        return "I"
    if port in cell.outputs:
        return "O"
    if port in cell.power:
        return "I"          # as the kit's CDL writes power pins
    raise CdlError(f"{cell.name}: port {port} has no direction in zucas/cells.py")


def fmt(x: float) -> str:
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s


def cdl_subckt(cell, src: Subckt) -> str:
    if src.name != cell.name:
        raise CdlError(f"cells/{cell.short}.spice defines {src.name}, not {cell.name}")
    if tuple(src.ports) != tuple(cell.ports):
        raise CdlError(f"{cell.name}: .subckt ports {src.ports} differ from zucas/cells.py "
                       f"{cell.ports}")
    out = [f".SUBCKT {cell.name} {' '.join(src.ports)}",
           "*.PININFO " + " ".join(f"{p}:{direction(cell, p)}" for p in src.ports)]
    for d in src.devices:
        out.append(f"M{d.name} {d.d} {d.g} {d.s} {d.b} {d.model[len(PREFIX):]} m=1 "
                   f"w={fmt(d.w)} l={fmt(d.l)} mult=1")
    out.append(f".ENDS {cell.name}")
    return "\n".join(out) + "\n"


def write_cdl(cells_dir: Path, cells=CELLS) -> str:
    parts = [f"* {LIBRARY} CDL: every cell's .SUBCKT, from cells/<cell>.spice (source netlists,\n"
             "* not extracted). Written by `python -m zucas.signoff.cdl`; do not edit.\n"]
    for c in cells:
        src = read_spice((Path(cells_dir) / f"{c.short}.spice").read_text())
        parts.append("\n" + cdl_subckt(c, src))
    return "".join(parts)


def read_cdl(text: str) -> dict:
    """name -> Subckt. Strict: any line it does not know is an error."""
    out, cur = {}, None
    for n, line in _lines(text):
        f = line.split()
        up = f[0].upper()
        if up == ".SUBCKT":
            if cur is not None:
                raise CdlError(f"line {n}: .SUBCKT inside {cur['name']}")
            if len(f) < 2:
                raise CdlError(f"line {n}: bad .SUBCKT")
            if f[1] in out:
                raise CdlError(f"line {n}: {f[1]} defined twice")
            cur = {"name": f[1], "ports": tuple(f[2:]), "devs": [], "pininfo": None}
        elif up.startswith("*.PININFO"):
            if cur is None or cur["pininfo"] is not None or cur["devs"]:
                raise CdlError(f"line {n}: misplaced *.PININFO")
            pins = []
            for item in f[1:]:
                m = re.fullmatch(r"([^:\s]+):([IOB])", item)
                if not m:
                    raise CdlError(f"line {n}: bad PININFO item {item!r}")
                pins.append((m.group(1), m.group(2)))
            cur["pininfo"] = tuple(pins)
        elif line.startswith("*"):
            continue
        elif up == ".ENDS":
            if cur is None or len(f) != 2 or f[1] != cur["name"]:
                raise CdlError(f"line {n}: bad .ENDS")
            if cur["pininfo"] is None:
                raise CdlError(f"{cur['name']}: no *.PININFO")
            out[cur["name"]] = Subckt(cur["name"], cur["ports"], tuple(cur["devs"]),
                                      cur["pininfo"])
            cur = None
        elif cur is not None and up.startswith("M"):
            if len(f) < 8 or PREFIX + f[5] not in MODELS:
                raise CdlError(f"line {n}: not a kit MOS line: {line!r}")
            p = _params(f[6:], n, {"w", "l", "m", "mult"})
            if p.get("m", 1) != 1 or p.get("mult", 1) != 1:
                raise CdlError(f"line {n}: m/mult other than 1")
            cur["devs"].append(Dev(f[0][1:], f[1], f[2], f[3], f[4], PREFIX + f[5],
                                   p["w"], p["l"]))
        else:
            raise CdlError(f"line {n}: unexpected line {line!r}")
    if cur is not None:
        raise CdlError(f"{cur['name']}: no .ENDS (file truncated?)")
    return out


def compare(cdl_text: str, cells_dir: Path, cells=CELLS) -> list:
    """Every difference between a CDL text and the source netlists; [] when they agree."""
    try:
        got = read_cdl(cdl_text)
    except CdlError as e:
        return [f"CDL does not parse: {e}"]
    errs = []
    names = [c.name for c in cells]
    for extra in sorted(set(got) - set(names)):
        errs.append(f"{extra}: in the CDL but not in zucas/cells.py")
    for c in cells:
        if c.name not in got:
            errs.append(f"{c.name}: missing from the CDL")
            continue
        g = got[c.name]
        src = read_spice((Path(cells_dir) / f"{c.short}.spice").read_text())
        if g.ports != tuple(src.ports) or g.ports != tuple(c.ports):
            errs.append(f"{c.name}: ports {g.ports}, source {src.ports}, registry {c.ports}")
        want_pi = tuple((p, direction(c, p)) for p in c.ports)
        if g.pininfo != want_pi:
            errs.append(f"{c.name}: PININFO {g.pininfo}, want {want_pi}")
        if len(g.devices) != len(src.devices):
            errs.append(f"{c.name}: {len(g.devices)} devices, source has {len(src.devices)}")
        sd = {d.name: d for d in src.devices}
        gd = {d.name: d for d in g.devices}
        if len(gd) != len(g.devices):
            errs.append(f"{c.name}: repeated device names in the CDL")
        for name in sorted(set(sd) | set(gd)):
            a, b = sd.get(name), gd.get(name)
            if a is None or b is None:
                errs.append(f"{c.name}: device {name} only in {'CDL' if a is None else 'source'}")
            elif a != b:
                errs.append(f"{c.name}: device {name}: CDL {b}, source {a}")
    return errs


def main(argv=None):
    ap = argparse.ArgumentParser(description="write the library's CDL")
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells-dir", default="cells")
    a = ap.parse_args(argv)
    text = write_cdl(Path(a.cells_dir))
    errs = compare(text, Path(a.cells_dir))
    if errs:
        for e in errs:
            print("cdl:", e, file=sys.stderr)
        return 1
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"cdl: wrote {out} ({len(CELLS)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

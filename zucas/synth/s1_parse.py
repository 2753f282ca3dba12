"""Stage 1: read a cell's SPICE netlist (one .subckt) into devices and ports, and write one back.

Accepts `M`/`X` device lines `name d g s b model w=.. l=..` (W, L in um), `+` continuation lines,
`*` comments and an optional `.end` after `.ends`. Any other line is an error, never skipped.
W and L must lie on the 0.005 um grid and are stored as grid values, so that
`parse(format_netlist(nl)) == nl`.
"""
from dataclasses import dataclass, replace
import re

from zucas import tech

MODELS = {tech.NFET: "n", tech.PFET: "p"}
MODEL_OF = {k: m for m, k in MODELS.items()}


class ParseError(ValueError):
    """A netlist line that cannot be read. `line` is the 1-based line number in the text (the
    first physical line of a continued line), `device` the device's name, where known;
    `kind` is "syntax", "model" (not one of MODELS) or "grid" (W or L off the grid)."""

    def __init__(self, problem, line=None, device=None, kind="syntax"):
        super().__init__(problem)
        self.problem, self.line, self.device, self.kind = problem, line, device, kind


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    def other(self, net):
        """The diffusion terminal across the gate from `net`."""
        if net == self.d:
            return self.s
        if net == self.s:
            return self.d
        raise KeyError(f"{net} is not a diffusion terminal of {self.name}")

    def with_(self, **kw):
        return replace(self, **kw)


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        out = set(self.ports)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        return out


def _logical_lines(text):
    """(line number, text) of each logical line: `+` continuations joined, comments and blank
    lines dropped (as zucas.spice.logical_lines, with the line number kept)."""
    out = []
    for no, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ParseError("continuation line with nothing to continue", no)
            out[-1][1] += " " + line[1:].strip()
        else:
            out.append([no, line])
    return [tuple(x) for x in out]


def parse(text: str) -> Netlist:
    name, ports, devices = None, None, []
    ended = end_seen = False
    seen_dev = {}
    last = 0
    for no, line in _logical_lines(text):
        last = no
        low = line.lower()
        if end_seen:
            raise ParseError(f"line after .end: {line}", no)
        if low.startswith(".subckt"):
            if name is not None:
                raise ParseError("more than one .subckt", no)
            f = line.split()
            if len(f) < 2 or low.split()[0] != ".subckt":
                raise ParseError(f"bad .subckt line: {line}", no)
            name, ports = f[1], tuple(f[2:])
            twice = sorted({p for p in ports if ports.count(p) > 1})
            if twice:
                raise ParseError(f"port {twice[0]} is named twice", no)
        elif low.split()[0] == ".ends":
            if name is None or ended:
                raise ParseError(".ends without an open .subckt", no)
            f = line.split()
            if len(f) > 2 or (len(f) == 2 and f[1] != name):
                raise ParseError(f"'{line}' does not close .subckt {name}", no)
            ended = True
        elif low.split()[0] == ".end" and ended:
            end_seen = True
        elif name is not None and not ended and low[0] in "mx":
            dev = _device(line, no)
            if dev.name in seen_dev:
                raise ParseError(f"device {dev.name} is named twice (also on line "
                                 f"{seen_dev[dev.name]})", no, dev.name)
            seen_dev[dev.name] = no
            devices.append(dev)
        else:
            raise ParseError(f"unparsed line: {line}", no)
    if name is None:
        raise ParseError("no .subckt", last or None)
    if not ended:
        raise ParseError(f".subckt {name} has no .ends", last or None)
    return Netlist(name, ports, tuple(devices))


def _device(line, no=None):
    f = line.split()
    if len(f) < 6:
        raise ParseError(f"too few fields (need name d g s b model w= l=): {line}", no, f[0])
    name, d, g, s, b, model = f[:6]
    if model not in MODELS:
        raise ParseError(f"model {model} is not {tech.NFET} or {tech.PFET}", no, name,
                         "model")
    params, raw = {}, {}
    for p in f[6:]:
        m = re.fullmatch(r"(\w+)=([0-9.eE+-]+)(u?)", p)
        if not m:
            raise ParseError(f"unparsed parameter {p!r}", no, name)
        key = m.group(1).lower()
        if key in params:
            raise ParseError(f"parameter {key}= given twice", no, name)
        raw[key] = m.group(2) + m.group(3)
        try:
            params[key] = float(m.group(2))
        except ValueError:
            raise ParseError(f"unparsed parameter {p!r}", no, name) from None
    if set(params) != {"w", "l"}:
        raise ParseError(f"need exactly w= and l= (um), got {' '.join(f[6:]) or 'none'}", no, name)
    for k in ("w", "l"):
        try:
            params[k] = tech.um(tech.du(params[k]))    # grid value, or off the grid
        except ValueError:
            raise ParseError(f"{k.upper()} = {raw[k]} um is off the {tech.GRID_UM} um grid",
                             no, name, "grid") from None
    return Device(name, MODELS[model], d, g, s, b, params["w"], params["l"])


def device_lines(text: str) -> dict:
    """Device name -> line number of its (first) line, for messages about a parsed netlist."""
    out = {}
    for no, line in _logical_lines(text):
        if line[0].lower() in "mx":
            out.setdefault(line.split()[0], no)
    return out


def read(path) -> Netlist:
    with open(path) as f:
        return parse(f.read())


def _num(v):
    """A grid value in um as the shortest decimal text (0.88, 22.48, 1)."""
    return f"{tech.du(v) / tech.UNITS_PER_UM:.3f}".rstrip("0").rstrip(".")


def format_netlist(nl: Netlist, header=()) -> str:
    """SPICE text of `nl` (one .subckt, devices in order) that `parse` reads back equal.
    `header`: comment lines to put first (without the leading '* ')."""
    out = [f"* {h}" for h in header]
    out.append(" ".join((".subckt", nl.name) + tuple(nl.ports)))
    for d in nl.devices:
        out.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {MODEL_OF[d.kind]} w={_num(d.w)} l={_num(d.l)}")
    out.append(f".ends {nl.name}")
    return "\n".join(out) + "\n"

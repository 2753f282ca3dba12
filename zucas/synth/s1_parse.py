"""Stage 1: read a cell's SPICE netlist (one .subckt) into devices and ports.

Accepts `M`/`X` device lines `name d g s b model w=.. l=..` (W, L in um), `+` continuation lines
and `*` comments. Any other line inside the .subckt is an error, never skipped.
"""
from dataclasses import dataclass, replace
import re

from zucas import spice, tech

MODELS = {tech.NFET: "n", tech.PFET: "p"}


class ParseError(ValueError):
    pass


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
    return spice.logical_lines(text, ParseError)


def parse(text: str) -> Netlist:
    name, ports, devices = None, None, []
    ended = False
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if name is not None:
                raise ParseError("more than one .subckt")
            f = line.split()
            if len(f) < 2:
                raise ParseError(f"bad .subckt line: {line}")
            name, ports = f[1], tuple(f[2:])
        elif low.startswith(".ends"):
            if name is None:
                raise ParseError(".ends before .subckt")
            ended = True
        elif name is not None and not ended and low[0] in "mx":
            devices.append(_device(line))
        else:
            raise ParseError(f"unparsed line: {line}")
    if name is None or not ended:
        raise ParseError("no complete .subckt")
    if len(set(ports)) != len(ports):
        raise ParseError("a port is named twice")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ParseError("a device is named twice")
    return Netlist(name, ports, tuple(devices))


def _device(line):
    f = line.split()
    if len(f) < 6:
        raise ParseError(f"too few fields: {line}")
    name, d, g, s, b, model = f[:6]
    if model not in MODELS:
        raise ParseError(f"model {model} is not one of {sorted(MODELS)}")
    params = {}
    for p in f[6:]:
        m = re.fullmatch(r"(\w+)=([0-9.eE+-]+)(u?)", p)
        if not m:
            raise ParseError(f"unparsed parameter {p!r} in: {line}")
        params[m.group(1).lower()] = float(m.group(2))
    if set(params) != {"w", "l"}:
        raise ParseError(f"need exactly w= and l= (um): {line}")
    for k in ("w", "l"):
        tech.du(params[k])  # on grid, or ValueError
    return Device(name, MODELS[model], d, g, s, b, params["w"], params["l"])


def read(path) -> Netlist:
    with open(path) as f:
        return parse(f.read())

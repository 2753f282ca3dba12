"""The synthesiser's input contract (the specification, section 5): read a DCVS tree netlist
and refuse one that cannot become a working cell, naming the problem, the file and the device
or net.

    cell, netlist = read_dcvs("my_xor2.spice")

A DCVS cell here is one .subckt whose ports are input pairs (P and P_N for each input P), X,
X_N, VPWR, VGND, VPB and VNB, in any order; whose nfets (the trees, bodies on VNB) are gated
by the inputs and join only X, X_N, VGND and internal nodes; whose only pfets are the two
cross-coupled loads (sources on VPWR, bodies on VPB); and whose trees pull exactly one of X,
X_N low to VGND on every complementary input vector. X = 1 exactly when X_N is pulled low.
"""
from functools import lru_cache
import math
import re

import networkx as nx

from zucas import kit, tech
from zucas.char import boolexpr
from zucas.cells import Cell, LIBRARY
from zucas.tech import TEMPLATE as T
from . import s1_parse, s2_merge, s3_fold, s5_place

OUTPUTS = ("X", "X_N")
POWER = ("VPWR", "VGND", "VPB", "VNB")
BODY = {"n": "VNB", "p": "VPB"}
KIND_NAME = {"n": "nfet", "p": "pfet"}
MAX_FINGERS = s3_fold.MAX_FINGERS   # the most fingers one device may fold into
MAX_PAIRS = 8        # input pairs: the checks and the merge stage enumerate 2**pairs vectors
MAX_PATHS = 1000     # tree paths read for the printed function before it falls back to minterms


class InputError(ValueError):
    """A netlist that cannot become a working cell. str() is one line: file, problem and the
    device or net."""

    def __init__(self, path, problem, line=None):
        where = f"{path}:{line}" if line else f"{path}"
        self.path, self.problem, self.line = path, problem, line
        super().__init__(re.sub(r"\s*\n\s*", " ", f"{where}: {problem}").strip())


@lru_cache(maxsize=1)
def kit_limits():
    """The kit's least gate length and transistor width in um, read from the Magic tech file's
    DRC rules `poly.1a` and `diff/tap.2` (Magic extracts a narrower nfet as another device)."""
    path = kit.pdk_root() / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.tech"
    text = path.read_text()
    drc = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.S | re.M)
    lam = re.search(r"^cifoutput\s*$.*?^\s*scalefactor\s+(\d+)\s+nanometers", text, re.S | re.M)
    if not drc or not lam:
        raise RuntimeError(f"{path}: no drc section or cifoutput scalefactor: cannot read the "
                           "kit's device limits")
    sf = re.search(r"^\s*scalefactor\s+(\d+)\s*$", drc.group(1), re.M)
    l_min = re.search(r'^\s*width\s+allpoly\S*\s+(\d+)\s+"poly width < %d \(poly\.1a\)"',
                      drc.group(1), re.M)
    w_min = re.search(r'^\s*edge4way\s+\*poly\s+allfetsstd\s+(\d+)\s[^"]*'
                      r'"Transistor width < %d \(diff/tap\.2\)"', drc.group(1), re.M)
    if not (sf and l_min and w_min):
        raise RuntimeError(f"{path}: poly.1a or diff/tap.2 width rule not found: cannot read "
                           "the kit's device limits")
    nm = int(lam.group(1)) / int(sf.group(1))        # nanometres per DRC unit
    return {"l_min": round(int(l_min.group(1)) * nm / 1000, 3),
            "w_min": round(int(w_min.group(1)) * nm / 1000, 3)}


def read_dcvs(path):
    """Read and check a DCVS tree netlist. Returns (Cell, Netlist); raises InputError."""
    path = str(path)
    try:
        with open(path) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(path, f"cannot read the netlist: {e.strerror or e}") from None
    try:
        nl = s1_parse.parse(text)
    except s1_parse.ParseError as e:
        dev = f"device {e.device}: " if e.device else ""
        what = {"model": "model not allowed", "grid": "off the grid"}.get(e.kind, "syntax error")
        raise InputError(path, f"{what}: {dev}{e.problem}", e.line) from None
    lines = s1_parse.device_lines(text)
    sub_line = next((no for no, l in s1_parse._logical_lines(text)
                     if l.lower().startswith(".subckt")), None)

    def fail(problem, device=None):
        raise InputError(path, problem, lines.get(device) if device else sub_line)

    _letter_case(nl, fail)
    inputs, pairs = _ports(nl, fail)
    _devices(nl, fail)
    _loads(nl, fail)
    _trees(nl, inputs, fail)
    _nodes(nl, fail)
    fn = _function(nl, inputs, pairs, fail)
    prefix = f"{LIBRARY}__"
    short = nl.name[len(prefix):] if nl.name.startswith(prefix) and nl.name != prefix else nl.name
    cell = Cell(short, tuple(nl.ports), inputs=inputs, outputs=OUTPUTS,
                functions={"X": fn, "X_N": f"!({fn})"}, pairs=pairs, kind="logic",
                full_name="" if short != nl.name else nl.name)
    assert cell.name == nl.name
    return cell, nl


IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _ports(nl, fail):
    ports = nl.ports
    if not IDENT.fullmatch(nl.name):
        fail(f"cell name {nl.name!r} is not an identifier ([A-Za-z_][A-Za-z0-9_]*): it names "
             "the layout, LEF macro and Verilog module")
    for p in ports:
        if not IDENT.fullmatch(p):
            fail(f"port {p!r} is not an identifier ([A-Za-z_][A-Za-z0-9_]*)")
    for p in OUTPUTS + POWER:
        if p not in ports:
            fail(f"missing port {p}: the ports are input pairs (P, P_N), X, X_N, VPWR, VGND, "
                 "VPB, VNB")
    gates = {d.g for d in nl.devices}
    free = [p for p in ports if p not in OUTPUTS + POWER]
    pairs, taken = [], set()
    for p in free:                        # pairs in the order of their true ports
        if p not in taken and p + "_N" in free and p + "_N" not in taken:
            pairs.append((p, p + "_N"))
            taken |= {p, p + "_N"}
    for p in free:
        if p in taken:
            continue
        if p.endswith("_N") and p in gates:
            t = p[:-2]
            fail(f"input port {p} has no true port {t}" if t not in ports else
                 f"input port {p}: its true port {t} is not free to pair with it")
        if p in gates:
            fail(f"input port {p} has no complement port {p}_N")
        fail(f"extra port {p}: not an input pair (P, P_N), X, X_N or a power port")
    inputs = [p for p in ports if p in taken]
    if not pairs:
        fail("no input pair (P, P_N) among the ports")
    if len(pairs) > MAX_PAIRS:
        fail(f"{len(pairs)} input pairs ({', '.join(t for t, _ in pairs)}): at most {MAX_PAIRS}")
    for t, c in pairs:
        if t not in gates and c not in gates:
            fail(f"extra input pair {t} and {c}: gates no device")
    return tuple(inputs), tuple(pairs)


def _devices(nl, fail):
    lim = kit_limits()
    drawn_l = tech.RULES["poly.1a"]       # the only gate length the layout stages draw
    for d in nl.devices:
        kind = KIND_NAME[d.kind]
        if d.l < lim["l_min"] - 1e-9:
            fail(f"device {d.name}: L = {d.l} um is below the kit's least gate length "
                 f"{lim['l_min']} um (poly.1a)", d.name)
        if abs(d.l - drawn_l) > 1e-9:
            fail(f"device {d.name}: L = {d.l} um; the synthesiser draws every gate at "
                 f"L = {drawn_l} um", d.name)
        if d.w < lim["w_min"] - 1e-9:
            fail(f"device {d.name}: W = {d.w} um is below the kit's least transistor width "
                 f"{lim['w_min']} um (diff/tap.2)", d.name)
        w_row = T.w_n_max if d.kind == "n" else T.w_p_max
        n = math.ceil(round(d.w / w_row, 6))
        if n > MAX_FINGERS:
            fail(f"device {d.name}: W = {d.w} um folds into {n} fingers of the {w_row} um "
                 f"{kind} row; at most {MAX_FINGERS}", d.name)
        try:
            fingers(d)
        except ValueError as e:
            fail(f"device {d.name}: W = {d.w} um cannot be folded into the {w_row} um {kind} "
                 f"row ({e})", d.name)
        else:
            fs = fingers(d)
            narrow = min(f.w for f in fs)
            try:
                cuts = len(s5_place.licon_stack(*s5_place.diff_span(d.kind, narrow)))
            except ValueError:              # too narrow for even one licon
                cuts = 0
            if cuts < 2:
                shape = f"{len(fs)} fingers, the narrowest {narrow} um" if len(fs) > 1 else "one finger"
                fail(f"device {d.name}: W = {d.w} um ({shape}) takes {cuts} licon a contact; the "
                     f"template needs at least two contacts on every diffusion node (the "
                     f"specification, section 3.3)", d.name)
        if d.b != BODY[d.kind]:
            fail(f"device {d.name}: {kind} body on {d.b}, not {BODY[d.kind]}", d.name)


def fingers(d):
    """The device as the fold stage lays it out."""
    return s3_fold.fold(s1_parse.Netlist("one", (), (d,)), T.w_n_max, T.w_p_max).devices


def _loads(nl, fail):
    loads = [d for d in nl.devices if d.kind == "p"]
    if len(loads) != 2:
        names = ", ".join(d.name for d in loads) or "none"
        fail(f"loads: {len(loads)} pfets ({names}); a DCVS cell has exactly two, the "
             "cross-coupled loads", loads[2].name if len(loads) > 2 else None)
    drives = {}
    for d in loads:
        if "VPWR" not in (d.d, d.s):
            fail(f"load {d.name}: source on neither terminal VPWR (drain {d.d}, source {d.s})",
                 d.name)
        out = d.other("VPWR")
        if out not in OUTPUTS or d.g != _partner(out):
            fail(f"load {d.name}: drain {out}, gate {d.g}: not cross-coupled (a load's drain is "
                 "X with gate X_N, or X_N with gate X)", d.name)
        if out in drives:
            fail(f"loads {drives[out]} and {d.name} both drive {out}; the other output "
                 f"{_partner(out)} has no load", d.name)
        drives[out] = d.name


def _partner(out):
    return "X_N" if out == "X" else "X"


def _trees(nl, inputs, fail):
    for d in nl.devices:
        if d.kind != "n":
            continue
        if d.g not in inputs:
            fail(f"tree device {d.name}: gate {d.g} is not an input ({', '.join(inputs)})",
                 d.name)
        for term, net in (("drain", d.d), ("source", d.s)):
            if net in nl.ports and net not in ("X", "X_N", "VGND"):
                fail(f"tree device {d.name}: {term} on port {net}; tree diffusion joins only X, "
                     "X_N, VGND and internal nodes", d.name)


def _letter_case(nl, fail):
    """SPICE names are case-insensitive (netgen reads them so): two names that differ only in
    letter case are one net there, and the netlist means something else than it seems."""
    seen = {}
    for d in nl.devices:
        for net in (d.d, d.g, d.s, d.b):
            other = seen.setdefault(net.lower(), (net, d.name))
            if other[0] != net:
                fail(f"nets {other[0]} and {net} differ only in letter case (SPICE names are "
                     f"case-insensitive): rename one", d.name)
    for p in nl.ports:
        other = seen.get(p.lower())
        if other and other[0] != p:
            fail(f"nets {p} and {other[0]} differ only in letter case (SPICE names are "
                 f"case-insensitive): rename one", other[1])


def _nodes(nl, fail):
    uses = {}
    for d in nl.devices:
        for term, net in (("drain", d.d), ("gate", d.g), ("source", d.s), ("body", d.b)):
            if net not in nl.ports:
                uses.setdefault(net, []).append((d.name, term))
    for net, u in uses.items():
        if len(u) == 1:
            fail(f"floating node {net}: on one device terminal only ({u[0][0]} {u[0][1]})",
                 u[0][0])
    g = nx.Graph()
    for d in nl.devices:
        if d.kind == "n":
            g.add_edge(d.d, d.s)
    for comp in sorted((sorted(c) for c in nx.connected_components(g)), key=lambda c: c[0]):
        if not set(comp) & {"X", "X_N", "VGND"}:
            dev = next(d.name for d in nl.devices if d.d in comp or d.s in comp)
            fail(f"undriven node{'s' if len(comp) > 1 else ''} {', '.join(comp)}: no path joins "
                 f"{'them' if len(comp) > 1 else 'it'} to X, X_N or VGND", dev)


def _show(v, pairs):
    return " ".join(f"{t}={v[t]}" for t, _ in pairs)


def _function(nl, inputs, pairs, fail):
    """Check complementarity on every complementary vector; return X's function in Liberty
    syntax (X = 1 exactly when X_N is pulled low), in terms of the true inputs."""
    table = []
    for v in s2_merge.input_vectors(inputs, pairs):
        x_low, xn_low = s2_merge.conduction(nl, v, OUTPUTS)[:2]
        if x_low == xn_low:
            both = "both X and X_N are" if x_low else "neither X nor X_N is"
            fail(f"f and f-bar trees not complementary: at {_show(v, pairs)} {both} pulled low "
                 "to VGND")
        table.append((v, int(xn_low)))
    trues = [t for t, _ in pairs]
    by_bits = {tuple(v[t] for t in trues): f for v, f in table}
    for i, (t, c) in enumerate(pairs):
        if all(f == by_bits[b[:i] + (1 - b[i],) + b[i + 1:]] for b, f in by_bits.items()):
            fail(f"extra input pair {t} and {c}: the function of X does not depend on it")
    expr = _paths_expr(nl, pairs) or _minterms_expr(table, pairs)
    tree = boolexpr.parse(expr)
    if any(boolexpr.evaluate(tree, {t: v[t] for t, _ in pairs}) != f for v, f in table):
        expr = _minterms_expr(table, pairs)     # a path form that disagrees is not used
    return expr


def _literal(gate, pairs):
    for t, c in pairs:
        if gate == t:
            return (t, 1)
        if gate == c:
            return (t, 0)
    raise KeyError(gate)


def _term_text(term, order):
    lits = sorted(term, key=lambda l: (order[l[0]], -l[1]))
    return " & ".join(t if val else f"!{t}" for t, val in lits)


def _paths_expr(nl, pairs):
    """X_N's pull-down as a sum of the gate literals of each path from X_N to VGND (not through
    X), contradictory and absorbed terms dropped; None past MAX_PATHS paths."""
    g = nx.MultiGraph()
    for d in nl.devices:
        if d.kind == "n" and "X" not in (d.d, d.s):
            g.add_edge(d.d, d.s, key=d.name, lit=_literal(d.g, pairs))
    if "X_N" not in g or "VGND" not in g:
        return None
    terms = set()
    for i, path in enumerate(nx.all_simple_edge_paths(g, "X_N", "VGND")):
        if i >= MAX_PATHS:
            return None
        term = frozenset(g.edges[e]["lit"] for e in path)
        if len({t for t, _ in term}) == len(term):     # no input both true and false
            terms.add(term)
    terms = [t for t in terms if not any(o < t for o in terms)]
    if not terms:
        return None
    order = {t: i for i, (t, _) in enumerate(pairs)}
    texts = sorted(_term_text(t, order) for t in terms)
    texts.sort(key=lambda s: s.count("&"))
    return " | ".join(texts)


def _minterms_expr(table, pairs):
    order = {t: i for i, (t, _) in enumerate(pairs)}
    return " | ".join(_term_text({(t, v[t]) for t, _ in pairs}, order)
                      for v, f in table if f)

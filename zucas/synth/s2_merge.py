"""Stage 2: merge shared nodes and devices of the f and f-bar NMOS trees.

Two internal tree nodes are merged when doing so leaves the conduction of every output to
VGND, and between the two outputs, unchanged for every complementary input vector (checked by
enumeration, so a merge never changes the function). Devices left with the same terminals,
gate, size and model after a merge are one shared device.
"""
from itertools import product

import networkx as nx

from .s1_parse import Netlist

RAILS = ("VPWR", "VGND", "VPB", "VNB")


def input_vectors(inputs, pairs):
    """Every assignment of the inputs; for pairs (t, c) only those with c = not t."""
    paired = {c: t for t, c in pairs}
    free = [i for i in inputs if i not in paired]
    for bits in product((0, 1), repeat=len(free)):
        v = dict(zip(free, bits))
        for c, t in paired.items():
            v[c] = 1 - v[t]
        yield v


def conduction(netlist: Netlist, vector, outputs, ground="VGND"):
    """For the NMOS devices: which of (out, ground) and (out, out') pairs conduct."""
    g = nx.Graph()
    g.add_nodes_from(netlist.nets())
    for d in netlist.devices:
        if d.kind == "n" and vector.get(d.g, 0) == 1:
            g.add_edge(d.d, d.s)
    res = []
    for o in outputs:
        res.append(nx.has_path(g, o, ground))
    for i, a in enumerate(outputs):
        for b in outputs[i + 1:]:
            res.append(nx.has_path(g, a, b))
    return tuple(res)


def signature(netlist, inputs, pairs, outputs):
    return tuple(conduction(netlist, v, outputs) for v in input_vectors(inputs, pairs))


def _rename(netlist, old, new):
    devs = []
    for d in netlist.devices:
        devs.append(d.with_(d=new if d.d == old else d.d, s=new if d.s == old else d.s,
                            g=new if d.g == old else d.g))
    return Netlist(netlist.name, netlist.ports, tuple(devs))


def dedupe(netlist):
    """Collapse devices that have the same model, gate, diffusion nets, bulk, W and L."""
    seen, keep = set(), []
    for d in netlist.devices:
        key = (d.kind, d.g, frozenset((d.d, d.s)), d.b, d.w, d.l)
        if key in seen:
            continue
        seen.add(key)
        keep.append(d)
    return Netlist(netlist.name, netlist.ports, tuple(keep))


def merge(netlist: Netlist, inputs, pairs, outputs) -> Netlist:
    ref = signature(netlist, inputs, pairs, outputs)
    changed = True
    while changed:
        changed = False
        internal = sorted(n for n in netlist.nets() if n not in netlist.ports and n not in RAILS)
        for i, a in enumerate(internal):
            for b in internal[i + 1:]:
                cand = dedupe(_rename(netlist, b, a))
                if len(cand.devices) < len(netlist.devices) and \
                        signature(cand, inputs, pairs, outputs) == ref:
                    netlist, changed = cand, True
                    break
            if changed:
                break
    return dedupe(netlist)

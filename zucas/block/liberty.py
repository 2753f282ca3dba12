"""What the block flow needs from the Liberty: units, cells, pins and their limits."""
from zucas.char import libparse


class LibertyError(Exception):
    pass


def _flat(group):
    """A group's simple attributes, and its complex ones joined (e.g. capacitive_load_unit)."""
    out = {n: str(v).strip().strip('"') for n, v, _ in group.attrs}
    for n, vals, _ in group.complex:
        out[n] = ",".join(str(v).strip().strip('"') for v in vals)
    return out


def read(path) -> dict:
    """{'name', 'attrs', 'cells': {cell: {'attrs', 'pins', 'pg_pins'}}}, read by the
    characterisation's strict Liberty parser (zucas.char.libparse)."""
    try:
        lib = libparse.parse(path)
    except libparse.LibertyError as e:
        raise LibertyError(f"{path}: {e}") from None
    out = {"name": lib.args[0] if lib.args else "", "attrs": _flat(lib), "cells": {}}
    for c in lib.children("cell"):
        out["cells"][c.args[0]] = {
            "attrs": _flat(c),
            "pins": {p.args[0]: _flat(p) for p in c.children("pin")},
            "pg_pins": {p.args[0]: _flat(p) for p in c.children("pg_pin")}}
    return out


def check_for_block(lib: dict, cells) -> list:
    """Problems that would make the block's STA meaningless: units other than the SDC's
    (ns, pF), a used cell missing, an output pin without max_capacitance, an input pin
    without a fanout load."""
    problems = []
    a = lib["attrs"]
    if a.get("time_unit", "").replace(" ", "").lower() != "1ns":
        problems.append(f"time_unit is {a.get('time_unit')!r}, the SDC needs 1ns")
    cap = [x.strip().strip('"').lower() for x in a.get("capacitive_load_unit", "").split(",")]
    try:
        cap_ok = len(cap) == 2 and float(cap[0]) == 1.0 and cap[1] == "pf"
    except ValueError:
        cap_ok = False
    if not cap_ok:
        problems.append(f"capacitive_load_unit is {a.get('capacitive_load_unit')!r}, "
                        "the SDC needs (1,pf)")
    # OpenSTA counts a load pin's fanout_load (or the library's default_fanout_load) toward
    # fanout; with neither, every fanout is 0 and the max fanout limit checks nothing.
    try:
        default_fo = float(a.get("default_fanout_load", "nan"))
    except ValueError:
        default_fo = float("nan")
    for c in cells:
        if c not in lib["cells"]:
            problems.append(f"cell {c} missing from the Liberty")
            continue
        for p, pa in lib["cells"][c]["pins"].items():
            if pa.get("direction") == "input":
                try:
                    fo = float(pa.get("fanout_load", default_fo))
                except ValueError:
                    fo = float("nan")
                if not fo > 0:
                    problems.append(f"{c}/{p}: input pin without a fanout_load (and no "
                                    "default_fanout_load): the max fanout check would see 0")
            if pa.get("direction") == "output":
                v = pa.get("max_capacitance")
                try:
                    ok = v is not None and float(v) > 0
                except ValueError:
                    ok = False
                if not ok:
                    problems.append(f"{c}/{p}: output pin without a max_capacitance ({v!r})")
    return problems

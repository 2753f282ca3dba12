"""Minimal Liberty reader for the block flow: units, cells, pins and their limits."""
import re
from pathlib import Path


class LibertyError(Exception):
    pass


def _groups(text, start=0, end=None):
    """Yield (kind, name, body_start, body_end) of the groups directly inside text[start:end]."""
    end = len(text) if end is None else end
    pat = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
    i = start
    while i < end:
        m = pat.search(text, i, end)
        if not m:
            return
        depth, j = 1, m.end()
        while j < end and depth:
            if text[j] == "{":
                depth += 1
            elif text[j] == "}":
                depth -= 1
            j += 1
        if depth:
            raise LibertyError(f"unbalanced braces after {m.group(0)!r}")
        yield m.group(1), m.group(2).strip().strip('"'), m.end(), j - 1
        i = j


def _attrs(text, start, end):
    """Simple attributes at the top level of text[start:end] (nested groups skipped)."""
    body, depth, out = text[start:end], 0, []
    for ch in body:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif depth == 0:
            out.append(ch)
    flat = "".join(out)
    attrs = {}
    for m in re.finditer(r"(\w+)\s*:\s*([^;]+);", flat):
        attrs[m.group(1)] = m.group(2).strip().strip('"')
    for m in re.finditer(r"(\w+)\s*\(([^)]*)\)\s*;", flat):
        attrs[m.group(1)] = m.group(2).strip()
    return attrs


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ")


def read(path) -> dict:
    text = _strip_comments(Path(path).read_text())
    libs = list(_groups(text))
    if len(libs) != 1 or libs[0][0] != "library":
        raise LibertyError(f"{path}: expected one library group")
    _, libname, s, e = libs[0]
    lib = {"name": libname, "attrs": _attrs(text, s, e), "cells": {}}
    for kind, name, cs, ce in _groups(text, s, e):
        if kind != "cell":
            continue
        cell = {"attrs": _attrs(text, cs, ce), "pins": {}, "pg_pins": {}}
        for k2, n2, ps, pe in _groups(text, cs, ce):
            if k2 == "pin":
                cell["pins"][n2] = _attrs(text, ps, pe)
            elif k2 == "pg_pin":
                cell["pg_pins"][n2] = _attrs(text, ps, pe)
        lib["cells"][name] = cell
    return lib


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

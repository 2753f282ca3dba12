"""Two input pins of an asymmetric cell swapped in the layout (the specification, section 9.5:
the `A1` and `B1` pins of `dcvs_ao21_1`; section 10.8: two inputs of an asymmetric cell
swapped, here `A0` and `A1` of `dcvs_mux2_1`). Each case in tests/cases/pinswap/ is applied to
a copy of the committed `.mag` (label texts exchanged, port lines kept with their names), the
copy's views are made by Magic, and:
- LVS (netgen with the kit's setup) fails it, netgen itself (not only the port-order check);
- the function gate (the extracted netlist against the Verilog model) fails it at tt and ss;
- the pin-geometry gate passes it: every label still sits on its own net's li1, so that gate
  does not catch a swap (stated, and checked, so that this list of the gates that fail it is
  true).
Before the damage the same path on the undamaged copy passes LVS and the function gate.
"""
import re
import shutil
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT
from zucas.char import funcgate
from zucas.char.corners import CORNERS
from zucas.signoff import lvs, pin_geometry, views
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pinswap"
MAGDIR = ROOT / "library" / "mag"
VLOG = ROOT / "library" / "verilog" / "zucas12t.v"
GATE_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LABEL = re.compile(r"^(flabel \S+ \S+ -?\d+ -?\d+ -?\d+ -?\d+ .* )(\S+)$")


def read_case(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG"), f"{path.name}: first line must say so"
    kv = {}
    for line in lines:
        if line.startswith("#") or not line.strip():
            continue
        k, _, v = line.partition(" ")
        assert k in ("cell", "swap_labels") and k not in kv, f"{path.name}: unparsed line {line!r}"
        kv[k] = v.split()
    assert set(kv) == {"cell", "swap_labels"} and len(kv["swap_labels"]) == 2, path.name
    return kv["cell"][0], tuple(kv["swap_labels"])


def swap_labels(text, a, b):
    """The .mag text with the label texts a and b exchanged, each name keeping its own port
    line (the line after its label). Fails unless each name labels exactly one shape."""
    lines = text.splitlines()
    at = {}
    for k, line in enumerate(lines):
        m = LABEL.match(line)
        if m and m.group(2) in (a, b):
            assert m.group(2) not in at, f"label {m.group(2)} twice"
            assert lines[k + 1].startswith("port "), f"label {m.group(2)} has no port line"
            at[m.group(2)] = k
    assert set(at) == {a, b}, f"labels {a} and {b} not both found: {sorted(at)}"
    ka, kb = at[a], at[b]
    out = list(lines)
    out[ka] = LABEL.match(lines[ka]).group(1) + b
    out[kb] = LABEL.match(lines[kb]).group(1) + a
    out[ka + 1], out[kb + 1] = lines[kb + 1], lines[ka + 1]
    return "\n".join(out) + "\n"


CASE_FILES = sorted(CASES.glob("*.txt"))


def test_cases_cover_the_specifications_two_swaps():
    got = {read_case(p) for p in CASE_FILES}
    assert ("dcvs_ao21_1", ("A1", "B1")) in got      # section 9.5
    assert ("dcvs_mux2_1", ("A0", "A1")) in got      # section 10.8 on the other new cell


def test_swap_keeps_port_lines_with_their_names():
    text = ("flabel locali s 0 0 10 10 0 FreeSans 200 0 0 0 A1\nport 1 nsew signal input\n"
            "flabel locali s 20 0 30 10 0 FreeSans 200 0 0 0 B1\nport 5 nsew signal input\n")
    out = swap_labels(text, "A1", "B1").splitlines()
    assert out == ["flabel locali s 0 0 10 10 0 FreeSans 200 0 0 0 B1", "port 5 nsew signal input",
                   "flabel locali s 20 0 30 10 0 FreeSans 200 0 0 0 A1", "port 1 nsew signal input"]
    with pytest.raises(AssertionError):
        swap_labels(text, "A1", "C1")


@pytest.fixture(scope="module", params=CASE_FILES, ids=lambda p: p.stem)
def swapped(request, tmp_path_factory):
    cell, (a, b) = read_case(request.param)
    name = BY_SHORT[cell].name
    tmp = tmp_path_factory.mktemp(request.param.stem)
    out = {}
    for what in ("clean", "swapped"):
        mag = tmp / what / "mag"
        mag.mkdir(parents=True)
        text = (MAGDIR / f"{name}.mag").read_text()
        (mag / f"{name}.mag").write_text(text if what == "clean" else swap_labels(text, a, b))
        out[what] = (mag, views.build_cell(cell, mag, tmp / what / "views"))
    return BY_SHORT[cell], (a, b), tmp, out


def test_undamaged_copy_passes_lvs_and_the_function_gate(swapped):
    cell, _, tmp, out = swapped
    need("ngspice")
    mag, v = out["clean"]
    assert lvs.lvs(v["lvs"], ROOT / "cells" / f"{cell.short}.spice", cell.name, tmp / "lvs-clean").ok
    assert funcgate.check(cell, CORNERS["tt_025C_1v80"], v["pex"], VLOG, tmp / "fn-clean") == []


def test_swapped_pins_fail_lvs(swapped):
    cell, pins, tmp, out = swapped
    _, v = out["swapped"]
    res = lvs.lvs(v["lvs"], ROOT / "cells" / f"{cell.short}.spice", cell.name, tmp / "lvs-bad")
    assert not res.ok, f"LVS passed {cell.short} with {pins} swapped"
    assert not res.netgen_ok, "netgen itself must fail this:\n" + res.summary()


@pytest.mark.parametrize("corner", GATE_CORNERS)
def test_swapped_pins_fail_the_function_gate(swapped, corner):
    cell, pins, tmp, out = swapped
    need("ngspice")
    _, v = out["swapped"]
    probs = funcgate.check(cell, CORNERS[corner], v["pex"], VLOG, tmp / f"fn-bad-{corner}")
    assert probs, f"the function gate passed {cell.short} with {pins} swapped at {corner}"


def test_swapped_pins_pass_the_pin_geometry_gate(swapped):
    """Not a catch: stated so that the docstring's list of gates that fail it stays true."""
    cell, _, tmp, out = swapped
    mag, _ = out["swapped"]
    res = pin_geometry.gate([cell.short], mag, tmp / "swapped" / "views" / "gds",
                            tmp / "swapped" / "views" / "lef", tmp / "pins")
    assert res[0].ok, res[0].summary()

"""Verilog models (the specification, sections 7 and 10.6; issue 2, sections 4 and 5.5).

- The committed library/verilog/zucas12t.v is what zucas.char.verilog writes from the committed
  Liberty, and every specify delay equals the Liberty cell_rise / cell_fall at the table point
  of input slew 0.1 ns and load 0.05 pF (the smallest of each index), digit for digit.
- iverilog compiles it (with and without USE_POWER_PINS) and, on every input vector, its outputs
  equal the functions of zucas/cells.py; a DCVS cell gives X on both outputs whenever a pair
  is not complementary.
- With -gspecify, an output changes the specify delay (to the 1 ps precision) after its input.
Must fail: a delay changed, a path removed, a garbled specify line, a missing file; a model
that does not give X on a non-complementary pair. iverilog missing: the tests fail.
"""
import re
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import CELLS
from zucas.char import boolexpr, funcgate, libparse, verilog
from zucas.char.corners import LOADS_PF, SLEWS_NS
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "library" / "lib" / "zucas12t__tt_025C_1v80.lib"
VLOG = ROOT / "library" / "verilog" / "zucas12t.v"
LOGIC = [c for c in CELLS if c.outputs]
# Hang guard of iverilog on the whole library file, per module: CPU time (user + system)
# measured at aab7be4 with scripts/guard_times.py on this file's tests: 0.01 s or less for
# every iverilog and vvp run, the whole file's 7 modules included.
MODULE_S = 0.5


def vl_guard(what, vectors):
    """The function gate's iverilog/vvp guard (zucas.char.funcgate) for a bench of `vectors`."""
    return guard.Guard(what, vectors, "vectors", funcgate.VECTOR_S, funcgate.VERILOG_BASE_S)




@pytest.fixture(scope="module")
def files():
    assert LIB.is_file(), f"missing {LIB}"
    assert VLOG.is_file(), f"missing {VLOG}"
    return LIB, VLOG


def test_committed_verilog_is_written_from_the_committed_liberty(files):
    assert verilog.verilog_text(LIB) == VLOG.read_text()


def test_specify_delays_equal_liberty_at_smallest_slew_and_load(files):
    assert verilog.check_specify(VLOG, LIB) == []
    # the exact point, restated: row of 0.1 ns, column of 0.05 pF
    mods = verilog.specify_arcs(VLOG.read_text())
    lcells = libparse.cells(libparse.parse(LIB))
    n = 0
    for c in LOGIC:
        for o in c.outputs:
            for p in c.inputs:
                # an arc with two timing groups (XOR: both senses) gets the greater of each
                groups = libparse.timings(lcells[c.name], o, p)
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    at = []
                    for t in groups:
                        i1, i2, rows = libparse.table(t, kind)
                        at.append(float(rows[i1.index(0.1)][i2.index(0.05)]))
                    vals.append(max(at))
                pol, rise, fall = mods[c.name][(p, o)]
                assert (float(rise), float(fall)) == tuple(vals), (c.name, p, o)
                assert pol == ("" if len(groups) == 2 else
                               {"positive_unate": "+", "negative_unate": "-"}[groups[0].attr("timing_sense")])
                n += 1
    assert n == sum(len(c.inputs) * len(c.outputs) for c in LOGIC)
    assert min(SLEWS_NS) == 0.1 and min(LOADS_PF) == 0.05


def test_spec_point_is_the_smallest_both_orders():
    assert verilog.spec_point([0.1, 3.2], [0.05, 1.6]) == (0, 0)
    assert verilog.spec_point([3.2, 0.1], [1.6, 0.05]) == (1, 1)
    assert verilog.spec_point([0.4, 0.1, 3.2], [0.2, 1.6, 0.05]) == (1, 2)


def _damaged(tmp_path, text):
    p = tmp_path / "damaged.v"
    p.write_text(text)
    return p


def test_a_changed_delay_fails(files, tmp_path):
    text = VLOG.read_text()
    m = re.search(r"\(A -=> Y\) = \(([^,]+), ([^)]+)\);", text)
    bad = text.replace(m.group(0), f"(A -=> Y) = ({m.group(1)}, {float(m.group(2)) + 0.001:.6g});")
    probs = verilog.check_specify(_damaged(tmp_path, bad), LIB)
    assert len(probs) == 1 and "A->Y" in probs[0], probs


def test_a_removed_path_and_a_wrong_polarity_fail(files, tmp_path):
    text = VLOG.read_text()
    line = next(l for l in text.splitlines() if l.strip().startswith("(A_N -=> X)"))
    probs = verilog.check_specify(_damaged(tmp_path, text.replace(line + "\n", "")), LIB)
    assert probs == ["zucas12t__dcvs_and2_1 A_N->X: no specify path"], probs
    probs = verilog.check_specify(_damaged(tmp_path, text.replace(line, line.replace("-=>", "+=>"))), LIB)
    assert len(probs) == 1 and "A_N->X" in probs[0], probs


def test_a_garbled_specify_line_and_a_missing_file_fail(files, tmp_path):
    text = VLOG.read_text().replace("    specify\n", "    specify\n        garbled (\n", 1)
    probs = verilog.check_specify(_damaged(tmp_path, text), LIB)
    assert len(probs) == 1 and probs[0].startswith("unreadable input"), probs
    assert verilog.check_specify(tmp_path / "none.v", LIB) != []
    assert verilog.check_specify(VLOG, tmp_path / "none.lib") != []


# --- function, every vector ----------------------------------------------------------------------
def expected(cell, vec):
    if cell.pairs and any(vec[t] == vec[c] for t, c in cell.pairs):
        return {o: "x" for o in cell.outputs}
    return {o: str(boolexpr.evaluate(boolexpr.parse(cell.functions[o]), vec)) for o in cell.outputs}


def model_problems(vfile, cell, work, power_pins):
    vecs = funcgate.vectors(cell, complementary_only=False)
    got = funcgate.verilog_outputs(vfile, cell, vecs, work, power_pins=power_pins)
    return [f"{cell.name} {v}: model {g}, expected {expected(cell, v)}"
            for v, g in zip(vecs, got) if g != expected(cell, v)]


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "USE_POWER_PINS"])
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_model_on_every_input_vector(files, cell, power_pins, tmp_path):
    need("iverilog")
    assert model_problems(VLOG, cell, tmp_path, power_pins) == []


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "USE_POWER_PINS"])
def test_every_module_compiles(files, power_pins, tmp_path):
    need("iverilog")
    args = ["iverilog", "-g2005", "-gspecify", "-o", str(tmp_path / "all.vvp")]
    args += (["-DUSE_POWER_PINS"] if power_pins else []) + [str(VLOG)]
    g = guard.Guard("iverilog of zucas12t.v", len(CELLS), "modules", MODULE_S,
                    funcgate.VERILOG_BASE_S)
    r = guard.run(args, g, capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr
    names = re.findall(r"^module (\w+)", VLOG.read_text(), re.M)
    assert names == [c.name for c in CELLS]


def test_ports_in_subckt_order(files):
    text = VLOG.read_text()
    for c in CELLS:
        m = re.search(rf"^module {c.name} \((.*?)\);", text, re.M | re.S)
        body = m.group(1).replace("`ifdef USE_POWER_PINS", "").replace("`endif", "")
        ports = [p.strip() for p in body.replace("\n", " ").split(",") if p.strip()]
        assert ports == list(c.ports), (c.name, ports)


def test_a_model_without_x_on_a_broken_pair_fails(files, tmp_path):
    need("iverilog")
    cell = next(c for c in LOGIC if c.pairs)
    # DELIBERATE TEST BUG (on a copy): the pair check always says "complementary"
    bad = re.sub(r"wire pairs_ok = [^;]+;", "wire pairs_ok = 1'b1;", VLOG.read_text())
    probs = model_problems(_damaged(tmp_path, bad), cell, tmp_path / "sim", False)
    n_bad = sum(1 for v in funcgate.vectors(cell, complementary_only=False)
                if any(v[t] == v[c] for t, c in cell.pairs))
    assert len(probs) == n_bad > 0, probs


# --- specify delays in simulation ------------------------------------------------------------
@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.short)
def test_specify_delays_act_in_simulation(files, cell, tmp_path):
    need("iverilog")
    mods = verilog.specify_arcs(VLOG.read_text())[cell.name]
    # switch the first input (and its complement) up at 10 ns and down at 20 ns
    first = cell.pairs[0] if cell.pairs else (cell.inputs[0],)
    vec0 = funcgate.vectors(cell)[0]
    others = {}
    for v in funcgate.vectors(cell):      # side values that let the first input through
        if all(v[p] == vec0[p] for p in first):
            flipped = dict(v, **{p: 1 - v[p] for p in first})
            if all(expected(cell, v)[o] != expected(cell, flipped)[o] for o in cell.outputs):
                others = v
                break
    assert others, "no sensitising vector"
    decl = [f"    reg {p};" for p in cell.inputs] + [f"    wire {o};" for o in cell.outputs]
    init = " ".join(f"{p} = 1'b{others[p]};" for p in cell.inputs)
    flip = " ".join(f"{p} = 1'b{1 - others[p]};" for p in first)
    back = " ".join(f"{p} = 1'b{others[p]};" for p in first)
    # only the changes caused by the flip at 10 ns (the start-up settling, from x, comes first)
    mon = "\n".join(f'    always @({o}) if ($realtime >= 10) $display("ZT {o} %b %0.4f", {o}, $realtime);'
                    for o in cell.outputs)
    tb = "\n".join(["`timescale 1ns / 1ps", "module tb;"] + decl + [
        f"    {cell.name} dut ({', '.join(f'.{p}({p})' for p in cell.inputs + cell.outputs)});",
        mon, "    initial begin", f"        {init}", f"        #10 {flip}", f"        #10 {back}",
        "        #10 $finish;", "    end", "endmodule", ""])
    (tmp_path / "tb.v").write_text(tb)
    r = guard.run(["iverilog", "-g2005", "-gspecify", "-o", "tb.vvp", "tb.v", str(VLOG)],
                  vl_guard(f"iverilog of {cell.name}'s specify bench", 3), cwd=tmp_path,
                  capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = guard.run(["vvp", "-n", "tb.vvp"], vl_guard(f"vvp of {cell.name}'s specify bench", 3),
                  cwd=tmp_path, capture_output=True, text=True)
    events = [l.split() for l in r.stdout.splitlines() if l.startswith("ZT ")]
    assert len(events) == 2 * len(cell.outputs), r.stdout
    for _, o, val, t in events:
        t = float(t)
        start = 10.0 if t < 20 else 20.0
        pol, rise, fall = mods[(first[0], o)]
        d = float(rise) if val == "1" else float(fall)
        assert abs(t - start - round(d, 3)) < 1e-6, (o, val, t, d)

"""Function gate (the specification, section 10.4; issue 2, section 5.3): ngspice on the
Magic-extracted netlist with parasitics (build/pex/zucas12t__<cell>.spice) agrees with the
committed Verilog model at tt_025C_1v80 and ss_100C_1v60 on every input vector (DCVS: every
complementary vector), both outputs of a differential cell.

Stated levels (zucas.char.funcgate): each output read at the end of a 20 ns hold with a
0.05 pF load; logic 0 at most 10 % of VPWR, logic 1 at least 90 % of VPWR, anything between
fails. tap_1: the stated DC test (ports as the registry; at most 1 nA drawn from VPWR). The fills:
their stated test (no device, ports as the registry, 0 within 1 nA drawn from VPWR; its must-fail
cases are in tests/test_fill.py).

Must fail: a copy of the extracted dcvs_and2_1 with a tree's A and A_N gates exchanged
(tests/cases/char/swap_a_an_gates.txt); a missing or garbled netlist; a netlist without
parasitics; a missing Verilog model; each side of each level threshold; one output of one
vector wrong while the rest pass. ngspice or iverilog missing: the tests fail.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zucas.cells import BY_SHORT, CELLS
from zucas.char import funcgate
from zucas.char.bench import BenchError
from zucas.char.corners import CORNERS
from zucas.char.netlist import NetlistError
from zucas import guard
from tooling import need, views_guard

ROOT = Path(__file__).resolve().parents[1]
PEX = ROOT / "build" / "pex"
VLOG = ROOT / "library" / "verilog" / "zucas12t.v"
PATCH = ROOT / "tests" / "cases" / "char" / "swap_a_an_gates.txt"
GATE_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
JOBS = 2




@pytest.fixture(scope="module")
def pex_dir():
    if not all((PEX / f"{c.name}.spice").is_file() for c in CELLS):
        guard.run(["make", "-s", "views"], views_guard(), cwd=ROOT, check=True)
    return PEX


@pytest.fixture(scope="module")
def gate_results(pex_dir, tmp_path_factory):
    need("ngspice")
    need("iverilog")
    assert VLOG.is_file(), f"missing {VLOG}"
    base = tmp_path_factory.mktemp("function")
    jobs = [(c, k) for k in GATE_CORNERS for c in CELLS]

    def run(job):
        c, k = job
        return funcgate.check(c, CORNERS[k], pex_dir / f"{c.name}.spice", VLOG, base / k / c.short)
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        res = list(ex.map(run, jobs))
    return {(c.short, k): r for (c, k), r in zip(jobs, res)}


@pytest.mark.parametrize("corner", GATE_CORNERS)
@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.short)
def test_extracted_netlist_agrees_with_verilog_model(gate_results, cell, corner):
    assert gate_results[(cell.short, corner)] == []


# --- the planted fault ------------------------------------------------------------------------
def apply_patch(text, patch_path):
    """Apply a gate-swap rule file to netlist text; the result starts with the file's comments."""
    lines = patch_path.read_text().splitlines()
    head = [l for l in lines if l.startswith("*")]
    assert head and head[0].startswith("* DELIBERATE TEST BUG"), "patch must say it is a test bug"
    rule = next(l.split()[1:] for l in lines if l.startswith("swap_gate_nets"))
    a, b = rule

    def swap(net):
        base, dot, rest = net.partition(".")
        if base == a:
            return b + dot + rest
        if base == b:
            return a + dot + rest
        return net
    out, n = [], 0
    for line in text.splitlines():
        f = line.split()
        if f and f[0][:1] in "XxMm" and any("sky130_fd_pr__" in x for x in f):
            new = swap(f[2])
            if new != f[2]:
                f[2] = new
                n += 1
                line = " ".join(f)
        out.append(line)
    assert n >= 2, f"the patch changed {n} gates (expected the A and the A_N device at least)"
    return "\n".join(head + out) + "\n"


@pytest.mark.parametrize("corner", GATE_CORNERS)
def test_a_and_a_n_gates_exchanged_fails(pex_dir, corner, tmp_path):
    need("ngspice")
    cell = BY_SHORT[next(l.split()[1] for l in PATCH.read_text().splitlines() if l.startswith("cell "))]
    bad = tmp_path / f"{cell.name}.spice"
    bad.write_text(apply_patch((pex_dir / f"{cell.name}.spice").read_text(), PATCH))
    assert bad.read_text().startswith("* DELIBERATE TEST BUG")
    probs = funcgate.check(cell, CORNERS[corner], bad, VLOG, tmp_path / "run")
    assert probs, "the gate passed a cell whose A and A_N gates are exchanged"


# --- inputs removed or garbled ---------------------------------------------------------------
def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        funcgate.check(BY_SHORT["inv_1"], CORNERS["tt_025C_1v80"], tmp_path / "none.spice", VLOG, tmp_path)


def test_a_netlist_with_swapped_ports_fails(pex_dir, tmp_path):
    cell = BY_SHORT["inv_1"]
    text = (pex_dir / f"{cell.name}.spice").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace(f".subckt {cell.name} A Y ", f".subckt {cell.name} Y A ", 1))
    assert bad.read_text() != text
    with pytest.raises(NetlistError):
        funcgate.check(cell, CORNERS["tt_025C_1v80"], bad, VLOG, tmp_path / "run")


def test_a_netlist_without_parasitics_fails(pex_dir, tmp_path):
    cell = BY_SHORT["inv_1"]
    text = (pex_dir / f"{cell.name}.spice").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(l for l in text.splitlines() if not re.match(r"^C\d", l)) + "\n")
    probs = funcgate.check(cell, CORNERS["tt_025C_1v80"], bad, VLOG, tmp_path / "run")
    assert len(probs) == 1 and "no parasitic capacitors" in probs[0]


def test_a_garbled_netlist_fails(pex_dir, tmp_path):
    need("ngspice")
    cell = BY_SHORT["inv_1"]
    text = (pex_dir / f"{cell.name}.spice").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace(".ends", "X9 garbled line no model\n.ends", 1))
    with pytest.raises(BenchError):
        funcgate.check(cell, CORNERS["tt_025C_1v80"], bad, VLOG, tmp_path / "run")


def test_a_missing_verilog_model_fails(pex_dir, tmp_path):
    cell = BY_SHORT["inv_1"]
    with pytest.raises(BenchError):
        funcgate.check(cell, CORNERS["tt_025C_1v80"], pex_dir / f"{cell.name}.spice",
                       tmp_path / "none.v", tmp_path / "run")


# --- the verdict's limits and terms ----------------------------------------------------------
def test_level_thresholds_each_side():
    v = 1.8
    assert funcgate.level(0.10 * v, v) == "0" and funcgate.level(0.10 * v + 1e-6, v) == "?"
    assert funcgate.level(0.90 * v, v) == "1" and funcgate.level(0.90 * v - 1e-6, v) == "?"
    assert funcgate.level(0.0, v) == "0" and funcgate.level(v, v) == "1"


def test_one_wrong_output_fails_while_the_rest_pass():
    cell = BY_SHORT["dcvs_and2_1"]
    k = CORNERS["ss_100C_1v60"]
    vecs = funcgate.vectors(cell)
    want = [{"X": str(v["A"] & v["B"]), "X_N": str(1 - (v["A"] & v["B"]))} for v in vecs]
    good = [{o: (k.vdd if w[o] == "1" else 0.0) for o in w} for w in want]
    assert funcgate.judge(cell, k, vecs, good, want) == []
    for o in ("X", "X_N"):
        for i in (0, len(vecs) - 1):
            bad = [dict(g) for g in good]
            bad[i][o] = k.vdd - bad[i][o]          # one output of one vector at the wrong rail
            probs = funcgate.judge(cell, k, vecs, bad, want)
            assert len(probs) == 1 and f" {o} = " in probs[0], probs
            mid = [dict(g) for g in good]
            mid[i][o] = 0.5 * k.vdd                 # undecided level
            assert len(funcgate.judge(cell, k, vecs, mid, want)) == 1
    xs = [dict(w) for w in want]
    xs[1]["X"] = "x"                                # a model that gives X on a valid vector
    assert len(funcgate.judge(cell, k, vecs, good, xs)) == 1


def test_every_complementary_vector_is_applied():
    cell = BY_SHORT["dcvs_and2_1"]
    seq = funcgate.sequence(cell)
    got = {tuple(sorted(v.items())) for v in seq}
    assert len(got) == 2 ** len(cell.pairs)
    assert all(v[t] != v[c] for v in seq for t, c in cell.pairs)

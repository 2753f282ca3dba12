"""Function gate (the specification, section 10.4): ngspice on the extracted netlist agrees
with the Verilog model on every input vector, both outputs of a differential cell.

Bench: every input vector (DCVS: every complementary vector) is applied in binary order and
then back again (so each vector is also entered from a second neighbour), each held for
HOLD_NS with 0.1 ns (20-80 %) edges; every output is loaded by 0.05 pF (the smallest grid
load). Each output is read at the end of each hold: logic 0 if at most 10 % of VPWR, logic 1
if at least 90 % of VPWR, anything between is a failure. The expected values come from the
Verilog model simulated by iverilog on the same vectors.

Cells with no logic (tap): DC test at the corner's supply: the netlist's ports are exactly the
registry's, and the current drawn from VPWR is at most TAP_MAX_CURRENT_A (no short).

Fill cells (kind "fill"), the stated test (fill_dc): (1) the netlist's .subckt ports are the
registry's, in order; (2) it holds no device: every element line of the .subckt is a parasitic
capacitor (a C card); any other element (X, M, R, D, ... card) fails; (3) at DC (ngspice `op`,
the corner's models and temperature), with VPWR and VPB at the corner's supply and VGND and VNB
at 0 V, the current drawn from VPWR is 0 within FILL_MAX_CURRENT_A (1 nA).
"""
import itertools
import re
from pathlib import Path

from zucas import guard
from zucas.cells import Cell
from zucas.char.bench import BenchError, GUARD_BASE_S, GUARD_TRANSIENT_S, run_ngspice
from zucas.char.corners import Corner, RAMP_FULL_PER_SLEW, LOADS_PF
from zucas.char.netlist import (NetlistError, check_ports, count_parasitic_caps, for_ngspice,
                                logical_lines, model_lib)

HOLD_NS = 20.0
EDGE_SLEW_NS = 0.1
LOW_MAX = 0.10       # fraction of VPWR
HIGH_MIN = 0.90
LOAD_PF = LOADS_PF[0]
TAP_MAX_CURRENT_A = 1e-9
FILL_MAX_CURRENT_A = 1e-9
# Hang guards of iverilog and vvp (zucas/guard.py), per input vector simulated. CPU time (user +
# system) measured at aab7be4 with scripts/guard_times.py on pytest tests/test_verilog.py and
# tests/test_synth_patches.py: 0.01 s or less for every iverilog and vvp run (up to 16 vectors).
VERILOG_BASE_S = 2.0
VECTOR_S = 0.1


def vectors(cell: Cell, complementary_only=True):
    """Input vectors in binary order of the (true) inputs."""
    if cell.pairs and complementary_only:
        trues = [t for t, _ in cell.pairs]
        comp = dict(cell.pairs)
        out = []
        for vals in itertools.product((0, 1), repeat=len(trues)):
            env = dict(zip(trues, vals))
            env.update({comp[t]: 1 - v for t, v in zip(trues, vals)})
            out.append({p: env[p] for p in cell.inputs})
        return out
    return [dict(zip(cell.inputs, vals)) for vals in itertools.product((0, 1), repeat=len(cell.inputs))]


def sequence(cell: Cell):
    v = vectors(cell)
    return v + v[::-1][1:]


# --- Verilog model --------------------------------------------------------------------------
def verilog_outputs(verilog, cell: Cell, vecs, workdir: Path, power_pins=False):
    """Simulate the cell's Verilog model with iverilog on vecs; list of {out: '0'|'1'|'x'|'z'}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(verilog).is_file():
        raise BenchError(f"missing Verilog model {verilog}")
    conns = [f".{p}({p})" for p in cell.inputs + cell.outputs]
    decl = [f"    reg {p};" for p in cell.inputs] + [f"    wire {o};" for o in cell.outputs]
    if power_pins:
        for p in cell.power:
            decl.append(f"    {'supply1' if p in ('VPWR', 'VPB') else 'supply0'} {p};")
            conns.append(f".{p}({p})")
    body = []
    for k, v in enumerate(vecs):
        body.append("        " + " ".join(f"{p} = 1'b{v[p]};" for p in cell.inputs))
        fmt = " ".join("%b" for _ in cell.outputs)
        body.append(f'        #10 $display("ZV {k} {fmt}", {", ".join(cell.outputs)});')
    tb = ["`timescale 1ns / 1ps", "module tb;"] + decl + [
        f"    {cell.name} dut ({', '.join(conns)});", "    initial begin"] + body + [
        "        $finish;", "    end", "endmodule", ""]
    (workdir / "tb.v").write_text("\n".join(tb))
    args = ["iverilog", "-g2005", "-o", "tb.vvp"] + (["-DUSE_POWER_PINS"] if power_pins else []) + \
        ["tb.v", str(Path(verilog).resolve())]
    n = len(vecs)
    r = guard.run(args, guard.Guard(f"iverilog of {cell.name}'s bench", n, "vectors", VECTOR_S,
                                    VERILOG_BASE_S),
                  error=BenchError, cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog failed: {r.stderr.strip()}")
    r = guard.run(["vvp", "-n", "tb.vvp"], guard.Guard(f"vvp of {cell.name}'s bench", n, "vectors",
                                                       VECTOR_S, VERILOG_BASE_S),
                  error=BenchError, cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"vvp failed: {r.stderr.strip()}")
    got = {}
    for line in r.stdout.splitlines():
        if line.startswith("ZV "):
            f = line.split()
            got[int(f[1])] = dict(zip(cell.outputs, (x.lower() for x in f[2:])))
    if sorted(got) != list(range(len(vecs))):
        raise BenchError(f"{cell.name}: Verilog simulation returned {len(got)} of {len(vecs)} vectors")
    return [got[k] for k in range(len(vecs))]


# --- ngspice --------------------------------------------------------------------------------
def _net(p):
    return "n_" + p.lower()


def spice_outputs(cell: Cell, corner: Corner, netlist, vecs, workdir: Path):
    """Output voltages at the end of each hold: list of {out: volts}."""
    text = Path(netlist).read_text()
    check_ports(text, cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cell.spice").write_text(for_ngspice(text))
    V = corner.vdd
    ramp = EDGE_SLEW_NS * RAMP_FULL_PER_SLEW
    port_net = {p: _net(p) for p in cell.ports}
    port_net.update({"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"})
    L = [f"* zucas function gate: {cell.name} at {corner.name} (generated)",
         f'.lib "{model_lib()}" {corner.section}', '.include "cell.spice"',
         f".temp {corner.temp_c:g}", f"VPWR vpwr 0 {V:g}"]
    for p in cell.inputs:
        pts = [f"0 {vecs[0][p] * V:g}"]
        for k in range(1, len(vecs)):
            t = k * HOLD_NS
            pts.append(f"{t:g}n {vecs[k - 1][p] * V:g}")
            pts.append(f"{t + ramp:.6g}n {vecs[k][p] * V:g}")
        L.append(f"V{p} {_net(p)} 0 PWL({' '.join(pts)})")
    for o in cell.outputs:
        L.append(f"CL{o} {_net(o)} 0 {LOAD_PF:g}p")
    L.append("X1 " + " ".join(port_net[p] for p in cell.ports) + f" {cell.name}")
    tstop = len(vecs) * HOLD_NS
    L += [".control", f"tran 0.01n {tstop:g}n"]
    keys = []
    for k in range(len(vecs)):
        for o in cell.outputs:
            n = f"s_{k}_{o.lower()}"
            L.append(f"meas tran {n} find v({_net(o)}) at={(k + 1) * HOLD_NS - 0.01:.6g}n")
            keys.append(n)
    L.append('echo "ZF ' + " ".join(f"{n}=$&{n}" for n in keys) + '"')
    L += [".endc", ".end", ""]
    # hang guard: a vector is HOLD_NS at a 0.01 ns largest step (2000 steps), about a
    # characterisation transient's work (bench.GUARD_TRANSIENT_S bounds that)
    hang = guard.Guard(f"ngspice function deck {cell.name} {corner.name}", len(vecs), "vectors",
                       GUARD_TRANSIENT_S, GUARD_BASE_S)
    out = run_ngspice("\n".join(L), workdir, hang)
    line = [ln for ln in out.splitlines() if ln.startswith("ZF ")]
    if len(line) != 1:
        raise BenchError(f"{cell.name} {corner.name}: no result line; see {workdir / 'deck.sp.log'}")
    vals = {}
    for tok in line[0].split()[1:]:
        k, _, v = tok.partition("=")
        try:
            vals[k] = float(v)
        except ValueError:
            raise BenchError(f"{cell.name} {corner.name}: measurement {k} failed ({v!r})") from None
    return [{o: vals[f"s_{k}_{o.lower()}"] for o in cell.outputs} for k in range(len(vecs))]


def level(volts, vdd):
    if volts <= LOW_MAX * vdd:
        return "0"
    if volts >= HIGH_MIN * vdd:
        return "1"
    return "?"


def judge(cell: Cell, corner: Corner, vecs, volts, expect):
    """Problems (empty = pass) of one cell at one corner."""
    probs = []
    for v, got, want in zip(vecs, volts, expect):
        for o in cell.outputs:
            lv = level(got[o], corner.vdd)
            if want[o] not in ("0", "1"):
                probs.append(f"{cell.name} {corner.name} {v}: Verilog model gives {want[o]!r} on {o}")
            elif lv != want[o]:
                probs.append(f"{cell.name} {corner.name} {v}: {o} = {got[o]:.3f} V "
                             f"(level {lv}), Verilog model {want[o]}")
    return probs


def vpwr_current(cell: Cell, corner: Corner, text, workdir: Path, what="tap"):
    """Current (A) through the VPWR source at DC: VPWR and VPB at the corner's supply, VGND and
    VNB at 0 V, nothing else driven. A run that prints no current raises BenchError."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cell.spice").write_text(for_ngspice(text))
    nets = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    L = [f"* zucas {what} DC test: {cell.name} at {corner.name} (generated)",
         f'.lib "{model_lib()}" {corner.section}', '.include "cell.spice"',
         f".temp {corner.temp_c:g}", f"VPWR vpwr 0 {corner.vdd:g}",
         "X1 " + " ".join(nets[p] for p in cell.ports) + f" {cell.name}",
         ".control", "op", 'echo "ZT i=$&vpwr#branch"', ".endc", ".end", ""]
    hang = guard.Guard(f"ngspice {what} DC test {cell.name} {corner.name}", 1, "operating points",
                       GUARD_TRANSIENT_S, GUARD_BASE_S)
    out = run_ngspice("\n".join(L), workdir, hang)
    m = re.search(r"^ZT i=(\S+)\s*$", out, re.M)
    if not m:
        raise BenchError(f"{cell.name} {corner.name}: {what} DC test gave no current; "
                         f"see {workdir}")
    try:
        return float(m.group(1))
    except ValueError:
        raise BenchError(f"{cell.name} {corner.name}: {what} DC test current {m.group(1)!r} "
                         f"is not a number; see {workdir}") from None


def tap_dc(cell: Cell, corner: Corner, netlist, workdir: Path):
    text = Path(netlist).read_text()
    check_ports(text, cell)
    i = vpwr_current(cell, corner, text, workdir, "tap")
    if abs(i) > TAP_MAX_CURRENT_A:
        return [f"{cell.name} {corner.name}: {i:.3g} A from VPWR (limit {TAP_MAX_CURRENT_A:g} A)"]
    return []


def subckt_elements(text, name):
    """Element lines (every line of the body that is not a dot card) of `.subckt name`."""
    body, inside, found = [], False, 0
    for line in logical_lines(text):
        f = line.split()
        low = f[0].lower()
        if low == ".subckt":
            inside = len(f) > 1 and f[1] == name
            found += inside
        elif low == ".ends":
            inside = False
        elif inside and not low.startswith("."):
            body.append(line)
    if found != 1:
        raise NetlistError(f"{found} definitions of .subckt {name} (need exactly 1)")
    return body


def fill_dc(cell: Cell, corner: Corner, netlist, workdir: Path):
    """The stated test of a fill cell (module docstring): problems, empty = pass."""
    text = Path(netlist).read_text()
    check_ports(text, cell)
    probs = [f"{cell.name}: a fill holds no device, the netlist has {l.split()[0]} ({l})"
             for l in subckt_elements(text, cell.name) if l[:1] not in ("C", "c")]
    i = vpwr_current(cell, corner, text, workdir, "fill")
    if abs(i) > FILL_MAX_CURRENT_A:
        probs.append(f"{cell.name} {corner.name}: {i:.3g} A from VPWR "
                     f"(limit {FILL_MAX_CURRENT_A:g} A)")
    return probs


def check(cell: Cell, corner: Corner, netlist, verilog, workdir: Path, need_parasitics=True):
    """The gate for one cell at one corner: a list of problems (empty = pass)."""
    workdir = Path(workdir)
    if cell.kind == "fill":
        return fill_dc(cell, corner, netlist, workdir / "fill")
    if cell.kind == "tap" or not cell.outputs:
        return tap_dc(cell, corner, netlist, workdir / "tap")
    text = Path(netlist).read_text()
    if need_parasitics and count_parasitic_caps(text) == 0:
        return [f"{netlist}: no parasitic capacitors; not an extraction with parasitics"]
    vecs = sequence(cell)
    expect = verilog_outputs(verilog, cell, vecs, workdir / "verilog")
    volts = spice_outputs(cell, corner, netlist, vecs, workdir / "spice")
    return judge(cell, corner, vecs, volts, expect)

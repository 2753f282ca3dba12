"""Structural Verilog of the routed block `zucas_block`: the block of the specification,
section 8, of the library's built row cells.

Function, on single-rail ports (inputs a[3:0], b[3:0], cin, sel, en; outputs s[3:0], cout,
y[3:0], z, p):
- adder: {cout, s} = a + b + cin;
- mux stage: y[i] = sel ? s[i] : a[i], for i = 0 ... 3;
- and-or stage: z = (y[3] & cout) | en;
- p = (a[0] ^ b[0]) & (a[1] ^ b[1]) & (a[2] ^ b[2]) & (a[3] ^ b[3]): a further port, the
  adder's group propagate (it makes the block use `dcvs_and2_1`, as section 8 asks of every
  built cell).

An `inv_1` makes the complement of each primary input. Bit i: `dcvs_xor2_1` u_hx<i> gives
p<i> = a[i] ^ b[i] (and p<i>_n); `dcvs_xor2_1` u_sx<i> gives s[i] = p<i> ^ c<i> (and s<i>_n);
`dcvs_maj3_1` u_maj<i> gives the carry c<i+1> = maj(a[i], b[i], c<i>), with c0 = cin and
c4 = cout. The late carry goes to the input nearest the outputs in each cell's tree (B of the
xor2, C of the maj3). `dcvs_mux2_1` u_mux<i> gives y[i] (A0 = a[i], A1 = s[i], S = sel).
`dcvs_ao21_1` u_ao gives z (A1 = y[3], A2 = cout, B1 = en). Three `dcvs_and2_1` give p.
Inside the block these signals are the nets s<i>, c4 (cout), y3 and their complements.

Port drivers: every output port is driven by an `inv_1` (u_out_<port>) from the complement
output of the cell that computes it (s[i] from s<i>_n, cout from c4_n, y[i] from y<i>_n, z from
z_n, p from p_n), so that no DCVS output carries the 0.05 pF port load of section 8.1: with
the ports on the DCVS outputs, the tt setup slack was -0.58 ns (b[0] -> z through three DCVS
outputs each loaded by a port; `make block` on the working tree of this change). Section 8
asks for `buf_2` and `inv_4` there once they are built; they are not yet (UNMET.md).
The complement outputs that nothing reads are left unconnected. Taps and fills are not in the
netlist; the flow places them.
"""
import itertools
import re
from dataclasses import dataclass

from zucas.cells import BY_SHORT
from zucas.char import boolexpr

BITS = 4


@dataclass(frozen=True)
class Block:
    name: str
    inputs: tuple             # bit names, e.g. "a[0]"
    outputs: tuple
    instances: tuple          # (instance name, cell short name, ((pin, net), ...)); net None = open
    reference: object         # {input: 0/1} -> {output: 0/1}: the intended function
    # cell records by short name (.name, .inputs, .outputs, .functions); None: zucas.cells
    cells: dict = None
    title: str = "4-bit DCVS ripple-carry adder"      # the Verilog header's words
    function: tuple = ()      # the header's statement of the function, a line each


def library(block: Block) -> dict:
    """The block's cell records by short name (zucas.cells unless the block names others)."""
    return BY_SHORT if block.cells is None else block.cells


def block_reference(values: dict) -> dict:
    """The intended function of the block (the specification, section 8, and the port p)."""
    a = sum(values[f"a[{i}]"] << i for i in range(BITS))
    b = sum(values[f"b[{i}]"] << i for i in range(BITS))
    total = a + b + values["cin"]
    out = {f"s[{i}]": (total >> i) & 1 for i in range(BITS)}
    out["cout"] = (total >> BITS) & 1
    for i in range(BITS):
        out[f"y[{i}]"] = out[f"s[{i}]"] if values["sel"] else values[f"a[{i}]"]
    out["z"] = (out[f"y[{BITS - 1}]"] & out["cout"]) | values["en"]
    out["p"] = int(all(((a >> i) ^ (b >> i)) & 1 for i in range(BITS)))
    return out


INPUTS = tuple([f"a[{i}]" for i in range(BITS)] + [f"b[{i}]" for i in range(BITS)]
               + ["cin", "sel", "en"])
OUTPUTS = tuple([f"s[{i}]" for i in range(BITS)] + ["cout"] + [f"y[{i}]" for i in range(BITS)]
                + ["z", "p"])


FUNCTION = (
    "Function (the specification, section 8; single-rail ports):",
    "  {cout, s} = a + b + cin;",
    "  y[i] = sel ? s[i] : a[i], i = 0 .. 3;",
    "  z = (y[3] & cout) | en;",
    "  p = (a[0] ^ b[0]) & (a[1] ^ b[1]) & (a[2] ^ b[2]) & (a[3] ^ b[3]) (further port: the",
    "    adder's group propagate).",
)


def block() -> Block:
    inputs, outputs = INPUTS, OUTPUTS
    comp = {x: re.sub(r"^(\w+)\[(\d+)\]$", r"\1\2_n", x) if "[" in x else f"{x}_n" for x in inputs}
    insts = []
    for x in inputs:
        insts.append((f"u_inv_{comp[x][:-2]}", "inv_1", (("A", x), ("Y", comp[x]))))

    def pair(x):
        return (x, comp[x]) if x in comp else (x, f"{x}_n")

    carry = "cin"
    for i in range(BITS):
        a, an = pair(f"a[{i}]")
        b, bn = pair(f"b[{i}]")
        c, cn = pair(carry)
        insts.append((f"u_hx{i}", "dcvs_xor2_1", (("A", a), ("A_N", an), ("B", b), ("B_N", bn),
                                                  ("X", f"p{i}"), ("X_N", f"p{i}_n"))))
        insts.append((f"u_sx{i}", "dcvs_xor2_1", (("A", f"p{i}"), ("A_N", f"p{i}_n"), ("B", c),
                                                  ("B_N", cn), ("X", f"s{i}"), ("X_N", f"s{i}_n"))))
        insts.append((f"u_maj{i}", "dcvs_maj3_1", (("A", a), ("A_N", an), ("B", b), ("B_N", bn),
                                                   ("C", c), ("C_N", cn), ("X", f"c{i + 1}"),
                                                   ("X_N", f"c{i + 1}_n"))))
        carry = f"c{i + 1}"
    top = BITS - 1
    for i in range(BITS):
        a, an = pair(f"a[{i}]")
        last = i == top
        insts.append((f"u_mux{i}", "dcvs_mux2_1", (("A0", a), ("A0_N", an), ("A1", f"s{i}"),
                                                   ("A1_N", f"s{i}_n"), ("S", "sel"), ("S_N", "sel_n"),
                                                   ("X", f"y{i}" if last else None), ("X_N", f"y{i}_n"))))
    insts.append(("u_ao", "dcvs_ao21_1", (("A1", f"y{top}"), ("A1_N", f"y{top}_n"), ("A2", f"c{BITS}"),
                                          ("A2_N", f"c{BITS}_n"), ("B1", "en"), ("B1_N", "en_n"),
                                          ("X", None), ("X_N", "z_n"))))

    def and2(name, x, y, out, out_n):
        return (name, "dcvs_and2_1", (("A", x), ("A_N", f"{x}_n"), ("B", y), ("B_N", f"{y}_n"),
                                      ("X", out), ("X_N", out_n)))
    insts.append(and2("u_and01", "p0", "p1", "p01", "p01_n"))
    insts.append(and2("u_and23", "p2", "p3", "p23", "p23_n"))
    insts.append(and2("u_andp", "p01", "p23", None, "p_n"))
    # the port drivers: each output an inv_1 from its cell's complement output
    drive = {f"s[{i}]": f"s{i}_n" for i in range(BITS)}
    drive.update({"cout": f"c{BITS}_n", "z": "z_n", "p": "p_n"})
    drive.update({f"y[{i}]": f"y{i}_n" for i in range(BITS)})
    for y in outputs:
        tag = re.sub(r"\W", "", y)
        insts.append((f"u_out_{tag}", "inv_1", (("A", drive[y]), ("Y", y))))
    return Block("zucas_block", inputs, outputs, tuple(insts), block_reference,
                 title="4-bit DCVS ripple-carry adder, 2:1 mux stage and and-or stage",
                 function=FUNCTION)


class NetlistError(Exception):
    pass


def check(block: Block):
    """Structural checks: every logic pin of every cell named (an output may be left open,
    an input never), one driver per net, every driven net read, port names as declared."""
    drivers, readers = {}, {}
    for x in block.inputs:
        drivers.setdefault(x, []).append("<port>")
    lib = library(block)
    for inst, short, conns in block.instances:
        if short not in lib:
            raise NetlistError(f"{inst}: cell {short} is not in the block's library")
        cell = lib[short]
        pins = [p for p, _ in conns]
        want = list(cell.inputs) + list(cell.outputs)
        if sorted(pins) != sorted(want):
            raise NetlistError(f"{inst}: pins {pins} != cell pins {want}")
        for pin, net in conns:
            if net is None:
                if pin not in cell.outputs:
                    raise NetlistError(f"{inst}: input {pin} left open")
            elif pin in cell.outputs:
                drivers.setdefault(net, []).append(f"{inst}.{pin}")
            else:
                readers.setdefault(net, []).append(f"{inst}.{pin}")
    for y in block.outputs:
        readers.setdefault(y, []).append("<port>")
    for net in set(drivers) | set(readers):
        if len(drivers.get(net, [])) != 1:
            raise NetlistError(f"net {net}: drivers {drivers.get(net, [])}")
        if not readers.get(net):
            raise NetlistError(f"net {net}: not read")


def simulate(block: Block, values: dict) -> dict:
    """Evaluate the netlist with its cells' Liberty functions (library(block)), instances in
    order (the generator writes them in topological order)."""
    nets = {k: int(v) for k, v in values.items()}
    lib = library(block)
    for inst, short, conns in block.instances:
        cell = lib[short]
        env = {p: nets[n] for p, n in conns if p in cell.inputs}
        for p, n in conns:
            if p in cell.outputs and n is not None:
                nets[n] = boolexpr.evaluate(boolexpr.parse(cell.functions[p]), env)
    return {y: nets[y] for y in block.outputs}


def vectors(block: Block):
    """Every input vector, in counting order (first input the least significant bit)."""
    for bits in itertools.product((0, 1), repeat=len(block.inputs)):
        yield dict(zip(block.inputs, bits[::-1]))


def truth_check(block: Block):
    """Compare the netlist with its intended function on every input vector."""
    for env in vectors(block):
        got = simulate(block, env)
        want = block.reference(env)
        for y in block.outputs:
            if got[y] != want[y]:
                raise NetlistError(f"{y} at {env}: netlist {got[y]}, intended {want[y]}")


def _buses(names):
    """Verilog declarations for names: 'a[3:0]' for a[0..3], plain names as they are."""
    out, seen = [], set()
    for n in names:
        m = re.match(r"^(\w+)\[(\d+)\]$", n)
        if not m:
            out.append(n)
        elif m.group(1) not in seen:
            seen.add(m.group(1))
            idx = [int(re.match(r"^\w+\[(\d+)\]$", x).group(1)) for x in names
                   if x.startswith(m.group(1) + "[")]
            out.append(f"[{max(idx)}:{min(idx)}] {m.group(1)}")
    return out


def verilog(block: Block) -> str:
    check(block)
    ports = []
    for n in list(block.inputs) + list(block.outputs):
        base = n.split("[")[0]
        if base not in ports:
            ports.append(base)
    wires = []
    for _, _, conns in block.instances:
        for _, net in conns:
            if net is not None and net.split("[")[0] not in ports and net not in wires:
                wires.append(net)
    lines = [f"// {block.name}: written by zucas.block.netlist ({block.title})."]
    lines += [f"// {t}" for t in block.function]
    lines += [f"module {block.name} ({', '.join(ports)});"]
    lines += [f"  input {d};" for d in _buses(block.inputs)]
    lines += [f"  output {d};" for d in _buses(block.outputs)]
    lines += [f"  wire {w};" for w in wires]
    for inst, short, conns in block.instances:
        pins = ", ".join(f".{p}({'' if n is None else n})" for p, n in conns)
        lines.append(f"  {library(block)[short].name} {inst} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"

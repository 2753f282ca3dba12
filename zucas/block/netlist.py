"""Structural Verilog of the small routed block of issue 2: `zucas_and4`.

A 4-input AND tree in DCVS: `inv_1` makes each input's complement, three `dcvs_and2_1`
form the tree (a&b, c&d, then the AND of the two differential results). Outputs: y = a&b&c&d
and its complement y_n. Taps are not in the netlist; the flow places them.
"""
import itertools
import re
from dataclasses import dataclass

from zucas.cells import BY_SHORT


@dataclass(frozen=True)
class Block:
    name: str
    inputs: tuple
    outputs: tuple
    instances: tuple          # (instance name, cell short name, ((pin, net), ...))
    functions: dict           # output -> Python expression over the inputs (for the self-check)


def and4() -> Block:
    insts = []
    for x in "abcd":
        insts.append((f"u_inv_{x}", "inv_1", (("A", x), ("Y", f"{x}_n"))))

    def and2(name, a, an, b, bn, x, xn):
        return (name, "dcvs_and2_1", (("A", a), ("A_N", an), ("B", b), ("B_N", bn),
                                      ("X", x), ("X_N", xn)))
    insts.append(and2("u_and_ab", "a", "a_n", "b", "b_n", "ab", "ab_n"))
    insts.append(and2("u_and_cd", "c", "c_n", "d", "d_n", "cd", "cd_n"))
    insts.append(and2("u_and_y", "ab", "ab_n", "cd", "cd_n", "y", "y_n"))
    return Block("zucas_and4", ("a", "b", "c", "d"), ("y", "y_n"), tuple(insts),
                 {"y": "a and b and c and d", "y_n": "not (a and b and c and d)"})


class NetlistError(Exception):
    pass


def check(block: Block):
    """Structural checks: every logic pin of every cell connected, one driver per net,
    every net read, port names as declared."""
    drivers, readers = {}, {}
    for x in block.inputs:
        drivers.setdefault(x, []).append("<port>")
    for inst, short, conns in block.instances:
        if short not in BY_SHORT:
            raise NetlistError(f"{inst}: cell {short} is not in zucas.cells")
        cell = BY_SHORT[short]
        pins = [p for p, _ in conns]
        want = list(cell.inputs) + list(cell.outputs)
        if sorted(pins) != sorted(want):
            raise NetlistError(f"{inst}: pins {pins} != cell pins {want}")
        for pin, net in conns:
            if pin in cell.outputs:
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


def _eval_liberty(expr: str, env: dict) -> bool:
    py = expr.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    if "^" in py:
        raise NotImplementedError("xor in a cell function")
    if re.search(r"[^A-Za-z0-9_ ()]", py):
        raise NetlistError(f"function not understood: {expr!r}")
    return bool(eval(py, {"__builtins__": {}}, env))


def simulate(block: Block, values: dict) -> dict:
    """Evaluate the netlist with the cells' Liberty functions (instances in order;
    the generator writes them in topological order)."""
    nets = dict(values)
    for inst, short, conns in block.instances:
        cell = BY_SHORT[short]
        env = {p: nets[n] for p, n in conns if p in cell.inputs}
        for p, n in conns:
            if p in cell.outputs:
                nets[n] = _eval_liberty(cell.functions[p], env)
    return {y: nets[y] for y in block.outputs}


def truth_check(block: Block):
    """Compare the netlist with its intended function on every input vector."""
    for bits in itertools.product((False, True), repeat=len(block.inputs)):
        env = dict(zip(block.inputs, bits))
        got = simulate(block, env)
        for y, expr in block.functions.items():
            want = bool(eval(expr, {"__builtins__": {}}, env))
            if got[y] != want:
                raise NetlistError(f"{y} at {env}: netlist {got[y]}, intended {want}")


def verilog(block: Block) -> str:
    check(block)
    ports = list(block.inputs) + list(block.outputs)
    wires = []
    for _, _, conns in block.instances:
        for _, net in conns:
            if net not in ports and net not in wires:
                wires.append(net)
    lines = [f"// {block.name}: written by zucas.block.netlist (4-input DCVS AND tree).",
             f"module {block.name} ({', '.join(ports)});"]
    lines += [f"  input {x};" for x in block.inputs]
    lines += [f"  output {y};" for y in block.outputs]
    lines += [f"  wire {w};" for w in wires]
    for inst, short, conns in block.instances:
        pins = ", ".join(f".{p}({n})" for p, n in conns)
        lines.append(f"  {BY_SHORT[short].name} {inst} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"

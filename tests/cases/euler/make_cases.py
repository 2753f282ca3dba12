"""Writes the 20 DCVS tree netlists used by the Euler acceptance test (the specification,
section 5): each function's f tree (pulls X_N low) and f-bar tree (pulls X low, the
De Morgan dual with complemented literals), built as series-parallel networks, plus the two
cross-coupled loads. Run from this folder: python3 make_cases.py (outputs are committed).
"""
FUNCS = [
    ("and2", ("and", "A", "B")),
    ("or2", ("or", "A", "B")),
    ("and3", ("and", "A", ("and", "B", "C"))),
    ("or3", ("or", "A", ("or", "B", "C"))),
    ("xor2", ("or", ("and", "A", "!B"), ("and", "!A", "B"))),
    ("xnor2", ("or", ("and", "A", "B"), ("and", "!A", "!B"))),
    ("mux2", ("or", ("and", "!S", "A"), ("and", "S", "B"))),
    ("maj3", ("or", ("and", "A", "B"), ("or", ("and", "A", "C"), ("and", "B", "C")))),
    ("ao21", ("or", ("and", "A1", "A2"), "B1")),
    ("oa21", ("and", ("or", "A1", "A2"), "B1")),
    ("and4", ("and", ("and", "A", "B"), ("and", "C", "D"))),
    ("or4", ("or", ("or", "A", "B"), ("or", "C", "D"))),
    ("ao22", ("or", ("and", "A", "B"), ("and", "C", "D"))),
    ("oa22", ("and", ("or", "A", "B"), ("or", "C", "D"))),
    ("ao211", ("or", ("and", "A", "B"), ("or", "C", "D"))),
    ("ao31", ("or", ("and", "A", ("and", "B", "C")), "D")),
    ("oa211", ("and", ("or", "A", "B"), ("and", "C", "D"))),
    ("a_bc", ("and", "A", ("or", "B", "C"))),
    ("abc_d", ("and", ("or", "A", ("or", "B", "C")), "D")),
    ("ab_bc", ("or", ("and", "A", "B"), ("and", "B", "C"))),
]


def dual(e):
    if isinstance(e, str):
        return e[1:] if e.startswith("!") else "!" + e
    op, a, b = e
    return ("or" if op == "and" else "and", dual(a), dual(b))


def lit(x):
    return x[1:] + "_N" if x.startswith("!") else x


def build(e, top, bot, out, counter):
    if isinstance(e, str):
        counter[0] += 1
        out.append(f"XN{counter[0]} {top} {lit(e)} {bot} VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15")
        return
    op, a, b = e
    if op == "and":
        counter[1] += 1
        mid = f"m{counter[1]}"
        build(a, top, mid, out, counter)
        build(b, mid, bot, out, counter)
    else:
        build(a, top, bot, out, counter)
        build(b, top, bot, out, counter)


def inputs(e, acc):
    if isinstance(e, str):
        acc.add(e.lstrip("!"))
    else:
        inputs(e[1], acc)
        inputs(e[2], acc)
    return acc


for name, f in FUNCS:
    ins = sorted(inputs(f, set()))
    ports = " ".join(f"{i} {i}_N" for i in ins) + " X X_N VPWR VGND VPB VNB"
    lines, counter = [], [0, 0]
    build(f, "X_N", "VGND", lines, counter)
    build(dual(f), "X", "VGND", lines, counter)
    text = [f"* Euler test case {name}: DCVS trees of X = {f}",
            "* written by tests/cases/euler/make_cases.py",
            f".subckt case_{name} {ports}"] + lines + [
            "XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15",
            "XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15",
            f".ends case_{name}"]
    with open(f"{name}.spice", "w") as fh:
        fh.write("\n".join(text) + "\n")

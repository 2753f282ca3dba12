"""Writes the DCVS tree netlists of the synthesiser's acceptance (the specification, section 5;
issue 5, section 5): one `.subckt case_<name>` a file, ports = input pairs, X X_N VPWR VGND VPB VNB.
Tree nfets w=0.88 l=0.15 (bulk VNB), two cross-coupled pfet loads w=0.64 l=0.15 (bulk VPB,
sources VPWR), unless a case is about widths. The f tree pulls X_N low when X = 1; the f-bar
tree pulls X low when X = 0.

Each file's header lines `* function: X = <Liberty expr>`, `* devices: <n> ...`, `* after merge:`
and `* about:` are read by tests/test_synth_acceptance.py, which checks the function, the counts
and the merge stage's result (zucas/synth/s2_merge.py) against the trees at switch level.
Run from this folder: python3 make_cases.py (outputs are committed).
"""
NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"
WN, WP, L = 0.88, 0.64, 0.15


def dual(e):
    """De Morgan dual with complemented literals: the f-bar tree of a series-parallel f tree."""
    if isinstance(e, str):
        return e[1:] if e.startswith("!") else "!" + e
    op, a, b = e
    return ("or" if op == "and" else "and", dual(a), dual(b))


def lit(x):
    return x[1:] + "_N" if x.startswith("!") else x


def sp(e, top, bot, out, ctr, widths=None):
    """nfets of series-parallel expression e between nets top and bot."""
    if isinstance(e, str):
        ctr[0] += 1
        g = lit(e)
        w = (widths or {}).get(g, WN)
        out.append((f"XN{ctr[0]}", top, g, bot, w))
        return
    op, a, b = e
    if op == "and":
        ctr[1] += 1
        mid = f"m{ctr[1]}"
        sp(a, top, mid, out, ctr, widths)
        sp(b, mid, bot, out, ctr, widths)
    else:
        sp(a, top, bot, out, ctr, widths)
        sp(b, top, bot, out, ctr, widths)


def sp_trees(f, fbar=None, widths=None):
    """f tree from X_N, f-bar tree (the dual of f unless given) from X, both to VGND."""
    out, ctr = [], [0, 0]
    sp(f, "X_N", "VGND", out, ctr, widths)
    sp(dual(f) if fbar is None else fbar, "X", "VGND", out, ctr, widths)
    return out


def n(name, d, g, s, w=WN):
    return (name, d, g, s, w)


# name: (inputs in port order, Liberty function of X, nfets, about)
CASES = {}


def case(name, inputs, func, nfets, about):
    CASES[name] = (inputs, func, nfets, about)


case("and2", "A B", "A & B", sp_trees(("and", "A", "B")),
     "series-parallel trees (f series, f-bar parallel); synthesised and signed off before issue 5")
case("or2", "A B", "A | B", sp_trees(("or", "A", "B")),
     "series-parallel trees, the dual of and2")
case("nand2", "A B", "!(A & B)", sp_trees(("or", "!A", "!B")),
     "and2 with the trees on the other outputs: the series stack pulls X low")
case("nor2", "A B", "!(A | B)", sp_trees(("and", "!A", "!B")),
     "or2 with the trees on the other outputs")
case("and3", "A B C", "A & B & C", sp_trees(("and", "A", ("and", "B", "C"))),
     "a three-high series stack against three parallel devices")
case("or3", "A B C", "A | B | C", sp_trees(("or", "A", ("or", "B", "C"))),
     "three parallel devices against a three-high stack")
case("and4", "A B C D", "A & B & C & D",
     sp_trees(("and", ("and", "A", "B"), ("and", "C", "D"))),
     "a four-high series stack: the tallest stack of the set")
case("ao21", "A1 A2 B1", "(A1 & A2) | B1", sp_trees(("or", ("and", "A1", "A2"), "B1")),
     "series-parallel and-or (dcvs_ao21_1 of the specification, section 6)")
case("oa21", "A1 A2 B1", "(A1 | A2) & B1", sp_trees(("and", ("or", "A1", "A2"), "B1")),
     "series-parallel or-and")
case("ao22", "A1 A2 B1 B2", "(A1 & A2) | (B1 & B2)",
     sp_trees(("or", ("and", "A1", "A2"), ("and", "B1", "B2"))),
     "two two-high stacks in parallel against two parallel pairs in series")
case("oa22", "A1 A2 B1 B2", "(A1 | A2) & (B1 | B2)",
     sp_trees(("and", ("or", "A1", "A2"), ("or", "B1", "B2"))),
     "the dual of ao22")
case("aoi21", "A1 A2 B1", "!((A1 & A2) | B1)",
     sp_trees(("and", ("or", "!A1", "!A2"), "!B1")),
     "an and-or-invert form: ao21's trees on the other outputs")
case("oai21", "A1 A2 B1", "!((A1 | A2) & B1)",
     sp_trees(("or", ("and", "!A1", "!A2"), "!B1")),
     "an or-and-invert form")
case("aoi22", "A1 A2 B1 B2", "!((A1 & A2) | (B1 & B2))",
     sp_trees(("and", ("or", "!A1", "!A2"), ("or", "!B1", "!B2"))),
     "an and-or-invert form with two pairs")
# unshared forms: both trees written as sums of products, the shared input at the bottom of
# each stack; the merge stage shares those bottom devices
case("xor2", "A B", "A ^ B",
     [n("XN1", "X_N", "B_N", "p1"), n("XN2", "p1", "A", "VGND"),
      n("XN3", "X_N", "B", "q1"), n("XN4", "q1", "A_N", "VGND"),
      n("XN5", "X", "B", "p2"), n("XN6", "p2", "A", "VGND"),
      n("XN7", "X", "B_N", "q2"), n("XN8", "q2", "A_N", "VGND")],
     "unshared form, 8 tree nfets: the merge stage shares the bottom A and A_N devices (8 to 6)")
case("xnor2", "A B", "!(A ^ B)",
     [n("XN1", "X_N", "B", "p1"), n("XN2", "p1", "A", "VGND"),
      n("XN3", "X_N", "B_N", "q1"), n("XN4", "q1", "A_N", "VGND"),
      n("XN5", "X", "B_N", "p2"), n("XN6", "p2", "A", "VGND"),
      n("XN7", "X", "B", "q2"), n("XN8", "q2", "A_N", "VGND")],
     "unshared form of xnor2 (8 tree nfets); the merge stage shares the bottom devices (8 to 6)")
case("mux2", "A B S", "(A & !S) | (B & S)",
     [n("XN1", "X_N", "A", "p1"), n("XN2", "p1", "S_N", "VGND"),
      n("XN3", "X_N", "B", "q1"), n("XN4", "q1", "S", "VGND"),
      n("XN5", "X", "A_N", "p2"), n("XN6", "p2", "S_N", "VGND"),
      n("XN7", "X", "B_N", "q2"), n("XN8", "q2", "S", "VGND")],
     "unshared form (8 tree nfets), select at the bottom; the merge stage shares it (8 to 6)")
case("maj3", "A B C", "(A & B) | (A & C) | (B & C)",
     sp_trees(("or", ("and", "A", "B"), ("or", ("and", "A", "C"), ("and", "B", "C"))),
              ("or", ("and", "A_N", "B_N"), ("or", ("and", "A_N", "C_N"), ("and", "B_N", "C_N")))),
     "unshared form: both trees sums of products (12 tree nfets; the merge stage shares two)")
# shared-node forms, as written
case("xor2_shared", "A B", "A ^ B",
     [n("XN1", "X_N", "B_N", "p"), n("XN2", "X_N", "B", "q"),
      n("XN3", "X", "B", "p"), n("XN4", "X", "B_N", "q"),
      n("XN5", "p", "A", "VGND"), n("XN6", "q", "A_N", "VGND")],
     "shared-node form (6 tree nfets): both trees share the nodes p, q and the A, A_N devices")
case("maj3_shared", "A B C", "(A & B) | (A & C) | (B & C)",
     [n("XN1", "a1", "A", "VGND"), n("XN2", "a0", "A_N", "VGND"),
      n("XN3", "X_N", "B", "a1"), n("XN4", "h", "B_N", "a1"),
      n("XN5", "h", "B", "a0"), n("XN6", "X", "B_N", "a0"),
      n("XN7", "X_N", "C", "h"), n("XN8", "X", "C_N", "h")],
     "shared-node form (8 tree nfets, a decision tree A, B, C): nodes a1, a0, h shared by both trees")
case("xor3", "A B C", "A ^ B ^ C",
     [n("XN1", "a1", "A", "VGND"), n("XN2", "a0", "A_N", "VGND"),
      n("XN3", "odd", "B", "a0"), n("XN4", "odd", "B_N", "a1"),
      n("XN5", "even", "B", "a1"), n("XN6", "even", "B_N", "a0"),
      n("XN7", "X_N", "C", "even"), n("XN8", "X_N", "C_N", "odd"),
      n("XN9", "X", "C", "odd"), n("XN10", "X", "C_N", "even")],
     "shared-node form (10 tree nfets, three levels): every inner node is shared")
case("mux4", "A B C D S0 S1",
     "(A & !S0 & !S1) | (B & S0 & !S1) | (C & !S0 & S1) | (D & S0 & S1)",
     [n("XN1", "X_N", "A", "d0"), n("XN2", "X", "A_N", "d0"),
      n("XN3", "X_N", "B", "d1"), n("XN4", "X", "B_N", "d1"),
      n("XN5", "X_N", "C", "d2"), n("XN6", "X", "C_N", "d2"),
      n("XN7", "X_N", "D", "d3"), n("XN8", "X", "D_N", "d3"),
      n("XN9", "d0", "S0_N", "sel0"), n("XN10", "d1", "S0", "sel0"),
      n("XN11", "d2", "S0_N", "sel1"), n("XN12", "d3", "S0", "sel1"),
      n("XN13", "sel0", "S1_N", "VGND"), n("XN14", "sel1", "S1", "VGND")],
     "a 4:1 mux, shared-node form (14 tree nfets): data pairs on top, select tree below; 6 input pairs")
# width cases
case("fold8", "A B", "A & B",
     [n("XN1", "X_N", "A", "m1"), n("XN2", "m1", "B", "VGND", 7.04),
      n("XN3", "X", "A_N", "VGND"), n("XN4", "X", "B_N", "VGND")],
     "and2 whose B nfet is 7.04 um wide: folded into 8 fingers of 0.88 um")
case("and3_taper", "A B C", "A & B & C",
     sp_trees(("and", "A", ("and", "B", "C")), widths={"A": 0.64, "B": 0.76, "C": 0.88}),
     "unequal widths in one trail: the series stack tapers 0.64 / 0.76 / 0.88 um (top to bottom)")
case("and2_unequal", "A B", "A & B",
     sp_trees(("and", "A", "B"), widths={"A": 0.64, "B_N": 0.64}),
     "unequal widths in one trail: A and B_N 0.64 um, B and A_N 0.88 um")


def merged_count(name):
    """Tree nfets left after the merge stage (zucas/synth/s2_merge.py)."""
    import os
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
    from zucas.synth import s1_parse, s2_merge
    nl = s1_parse.parse(body(name))
    ins = [p for p in nl.ports if p not in ("X", "X_N", "VPWR", "VGND", "VPB", "VNB")]
    pairs = tuple((p, p + "_N") for p in CASES[name][0].split())
    m = s2_merge.merge(nl, ins, pairs, ("X", "X_N"))
    return sum(d.kind == "n" for d in m.devices)


def body(name):
    inputs, func, nfets, about = CASES[name]
    ins = inputs.split()
    ports = " ".join(f"{i} {i}_N" for i in ins) + " X X_N VPWR VGND VPB VNB"
    lines = [f"* case_{name}: a DCVS tree netlist written by tests/cases/synth/make_cases.py",
             f"* function: X = {func}",
             f"* devices: {len(nfets) + 2} ({len(nfets)} tree nfets, 2 cross-coupled pfet loads)",
             f"* about: {about}",
             f".subckt case_{name} {ports}"]
    for (dn, d, g, s, w) in nfets:
        lines.append(f"{dn} {d} {g} {s} VNB {NF} w={w:g} l={L:g}")
    lines += [f"XPX X X_N VPWR VPB {PF} w={WP:g} l={L:g}",
              f"XPXN X_N X VPWR VPB {PF} w={WP:g} l={L:g}",
              f".ends case_{name}"]
    return "\n".join(lines) + "\n"


def text(name):
    lines = body(name).split("\n")
    at = next(i for i, l in enumerate(lines) if l.startswith("* about:"))
    lines.insert(at, f"* after merge: {merged_count(name)} tree nfets (zucas/synth/s2_merge.py)")
    return "\n".join(lines)


if __name__ == "__main__":
    for name in CASES:
        with open(f"case_{name}.spice", "w") as fh:
            fh.write(text(name))
    print(f"wrote {len(CASES)} cases")

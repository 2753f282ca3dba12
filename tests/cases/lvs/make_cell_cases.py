"""Writes the per-cell LVS must-fail cases of a DCVS cell (W and L of one nfet, gated by the
first pair's true input, and of one pfet just past netgen's tolerance; the second pair's two
ports swapped), from the widths in cells/<cell>.spice:

    build/venv/bin/python tests/cases/lvs/make_cell_cases.py dcvs_xor2_1 dcvs_maj3_1
    build/venv/bin/python tests/cases/lvs/make_cell_cases.py dcvs_mux2_1 dcvs_ao21_1

The limits come from tests/test_lvs.py's own `limits` (the test checks them again). The cases
of inv_1 and dcvs_and2_1 were written earlier in the same form."""
import importlib.util
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT))
from zucas.cells import BY_SHORT  # noqa: E402
spec = importlib.util.spec_from_file_location("test_lvs", ROOT / "tests" / "test_lvs.py")
T = importlib.util.module_from_spec(spec)
spec.loader.exec_module(T)
W_FINGER = 0.925            # widest unfolded n finger (zucas/tech.py: w_n_max)
HEAD = """# DELIBERATE TEST BUG (LVS must-fail case): applied by tests/test_lvs.py to a COPY of the layout
# netlist that Magic extracts, in a temp dir, from a copy of library/mag/zucas12t__{cell}.mag.
# Never applied to the product."""
TOL = """# netgen's MOS tolerance in the kit's setup ({{{p} 0.01}}: |a-b| / mean(a,b) > 1 % fails), wider
# and narrower, on the 0.005 um grid ("fail", "pass"); "fail-fine" and "pass-fine" show the
# same limit at 0.0001 um (values a layout on the grid cannot have)."""


def fmt(vs):
    return " ".join(f"{v:g}" for v in vs)


def devices(cell):
    out = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) >= 6:
            out.append({"gate": f[2], "model": f[5],
                        "w": float(re.search(r"\bw=([0-9.]+)", line).group(1))})
    return out


def w_case(cell, d, kind):
    total = d["w"]
    n = 1 if kind == "pfet" or total <= W_FINGER else -(-round(total * 1000) // round(W_FINGER * 1000))
    drawn = round(total / n, 4)
    ph, fh, pl, fl = T.limits(total, 0.005)
    conv = lambda vs: T.finger_values(drawn, total, vs)
    fph, ffh, fpl, ffl = T.limits(total, 0.0001)
    what = (f"W of the {kind} of {cell} gated by {d['gate']} ({total:g} um"
            + (f", folded into {n} fingers of {drawn:g} um): one finger's W moved so that the "
               f"device's total W (netgen adds parallel fingers) moved just past" if n > 1 else
               ") moved just past"))
    return "\n".join([HEAD.format(cell=cell).replace("Never applied to the product.",
                      "Never applied to the product. Damage made in: the layout netlist copy (text edit of w=)."),
                      f"# What: {what}", TOL.format(p="w"),
                      "target: layout-netlist", f"cell: {cell}", f"device: {d['model']} gate={d['gate']}",
                      "param: w", f"drawn: {drawn:g}", f"total: {total:g}"]
                     + (["change: one finger"] if n > 1 else [])
                     + [f"fail: {fmt(conv([fh, fl]))}", f"pass: {fmt(dict.fromkeys(conv([ph, pl])))}",
                        f"fail-fine: {fmt(conv([ffh, ffl]))}", f"pass-fine: {fmt(conv([fph, fpl]))}"]) + "\n"


def l_case(cell, d, kind):
    ph, fh, pl, fl = T.limits(0.15, 0.005)
    fph, ffh, fpl, ffl = T.limits(0.15, 0.0001)
    return "\n".join([HEAD.format(cell=cell).replace("Never applied to the product.",
                      "Never applied to the product. Damage made in: the layout netlist copy (text edit of l=)."),
                      f"# What: L of the {kind} of {cell} gated by {d['gate']} (w={d['w']:g}) moved just past",
                      TOL.format(p="l"),
                      "# No value on the 0.005 um grid lies inside the tolerance: the just-inside value is the drawn",
                      "# one (0.15).",
                      "target: layout-netlist", f"cell: {cell}", f"device: {d['model']} gate={d['gate']}",
                      "param: l", "drawn: 0.15", "change: every finger",
                      f"fail: {fmt([fh, fl])}", f"pass: {fmt(dict.fromkeys([ph, pl]))}",
                      f"fail-fine: {fmt([ffh, ffl])}", f"pass-fine: {fmt([fph, fpl])}"]) + "\n"


def ports_case(cell, a, b):
    return "\n".join([HEAD.format(cell=cell) + f" What: ports {a} and {b} exchanged in the .subckt line only.",
                      "# netgen matches top-level pins by name, so its report still says the circuits match; the gate's",
                      "# own port-order check must fail it.",
                      "target: layout-netlist", f"cell: {cell}", f"swap-ports: {a} {b}",
                      "expect: netgen-pass gate-fail"]) + "\n"


def main(cells):
    for cell in cells:
        devs = devices(cell)
        c = BY_SHORT[cell]
        # the nfet gated by the first pair's true input; the second pair's ports swapped
        (first, _), (second, second_n) = c.pairs[0], c.pairs[1]
        n = next(d for d in devs if d["model"].endswith("nfet_01v8") and d["gate"] == first)
        p = next(d for d in devs if d["model"].endswith("pfet_01v8") and d["gate"] == "X")
        for kind, d in (("nfet", n), ("pfet", p)):
            (HERE / f"w-{cell}-{kind}.patch").write_text(w_case(cell, d, kind))
            (HERE / f"l-{cell}-{kind}.patch").write_text(l_case(cell, d, kind))
        (HERE / f"ports-swap-{cell}.patch").write_text(ports_case(cell, second, second_n))
        print(f"wrote the W, L and port cases of {cell}")


if __name__ == "__main__":
    main(sys.argv[1:])

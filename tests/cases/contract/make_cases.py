"""Writes the bad and good netlists of tests/cases/contract/ (python3 tests/cases/contract/make_cases.py)."""
import os
OUT = os.path.dirname(os.path.abspath(__file__))
PORTS = "A A_N B B_N X X_N VPWR VGND VPB VNB"
DEV = {
    "XNA": "XNA X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15",
    "XNB": "XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15",
    "XNAN": "XNAN X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15",
    "XNBN": "XNBN X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15",
    "XPX": "XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15",
    "XPXN": "XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15",
}
BAD = "Deliberate bad input for tests/test_synth_contract.py: the synthesiser must refuse it."
GOOD = "Good input for tests/test_synth_contract.py: the synthesiser must accept it."


def write(fname, what, name="t_and2", ports=PORTS, replace=None, add=(), drop=(), good=False, base=True):
    devs = dict(DEV)
    for k, v in (replace or {}).items():
        devs[k] = v
    lines = [f"* {GOOD if good else BAD}", f"* {what}",
             ] + (["* Otherwise the DCVS AND2 of cells/dcvs_and2_1.spice (X = A & B)."] if base else []) + [
             f".subckt {name} {ports}"]
    lines += [v for k, v in devs.items() if k not in drop] + list(add)
    lines.append(f".ends {name}")
    with open(os.path.join(OUT, fname), "w") as f:
        f.write("\n".join(lines) + "\n")


n = lambda nm, d, g, s, w=0.88, l=0.15, b="VNB": f"{nm} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 w={w} l={l}"
p = lambda nm, d, g, s, w=0.64, l=0.15, b="VPB": f"{nm} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 w={w} l={l}"

write("syntax_error.spice", "Syntax error: XNB's width is written w=0,88 (a comma).",
      replace={"XNB": "XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0,88 l=0.15"})
write("model_nokit.spice", "Model not allowed: XNB uses the made-up model nokit_nfet.",
      replace={"XNB": "XNB n1 B VGND VNB nokit_nfet w=0.88 l=0.15"})
write("w_off_grid.spice", "W off the 0.005 um grid: XNB w=0.883.", replace={"XNB": n("XNB", "n1", "B", "VGND", w=0.883)})
write("l_off_grid.spice", "L off the 0.005 um grid: XNA l=0.152.", replace={"XNA": n("XNA", "X_N", "A", "n1", l=0.152)})
write("w_0p415.spice", "W below the kit's least transistor width (0.42 um): XNB w=0.415.",
      replace={"XNB": n("XNB", "n1", "B", "VGND", w=0.415)})
write("w_0p42.spice", "W at the kit's least transistor width (0.42 um), too narrow for two contacts "
      "on each of its diffusion nodes (the specification, section 3.3): XNB w=0.42.",
      replace={"XNB": n("XNB", "n1", "B", "VGND", w=0.42)})
write("w_0p625.spice", "W one grid step below the least n width with two licons per contact "
      "(0.63 um): XNB w=0.625.", replace={"XNB": n("XNB", "n1", "B", "VGND", w=0.625)})
write("ok_w_0p63.spice", "W at the least n width with two licons per contact: XNB w=0.63.",
      replace={"XNB": n("XNB", "n1", "B", "VGND", w=0.63)}, good=True)
write("fold_n_1p255.spice", "XNA w=1.255: folds into two fingers (0.63, 0.625 um); the narrower "
      "takes one licon a contact.", replace={"XNA": n("XNA", "X_N", "A", "n1", w=1.255)})
write("fold_n_0p945.spice", "XNA w=0.945: folds into fingers too narrow for a licon each "
      "(the input checks once failed here with a ValueError instead of refusing).",
      replace={"XNA": n("XNA", "X_N", "A", "n1", w=0.945)})
write("ok_fold_n_1p26.spice", "XNA w=1.26: folds into two fingers of 0.63 um, two licons a contact.",
      replace={"XNA": n("XNA", "X_N", "A", "n1", w=1.26)}, good=True)
write("l_0p145.spice", "L below the kit's least gate length (0.15 um): XNA l=0.145.",
      replace={"XNA": n("XNA", "X_N", "A", "n1", l=0.145)})
write("l_0p155.spice", "L above the only gate length the synthesiser draws (0.15 um): XNA l=0.155.",
      replace={"XNA": n("XNA", "X_N", "A", "n1", l=0.155)})
write("fold_n_7p405.spice", "XNA w=7.405: one grid step past 8 fingers of the 0.925 um n row (9 fingers).",
      replace={"XNA": n("XNA", "X_N", "A", "n1", w=7.405)})
write("ok_fold_n_7p4.spice", "XNA w=7.4: the widest nfet that folds into 8 fingers of the 0.925 um n row.",
      replace={"XNA": n("XNA", "X_N", "A", "n1", w=7.4)}, good=True)
write("fold_p_22p485.spice", "XPX w=22.485: one grid step past 8 fingers of the 2.81 um p row (9 fingers).",
      replace={"XPX": p("XPX", "X", "X_N", "VPWR", w=22.485)})
write("ok_fold_p_22p48.spice", "XPX w=22.48: the widest pfet that folds into 8 fingers of the 2.81 um p row.",
      replace={"XPX": p("XPX", "X", "X_N", "VPWR", w=22.48)}, good=True)
write("floating_node.spice", "Floating node: XN9 hangs from X_N to n9, which no other device touches.",
      add=[n("XN9", "X_N", "A", "n9")])
write("undriven_node.spice", "Undriven nodes: XN9 and XN10 join n5 and n6 to each other only.",
      add=[n("XN9", "n5", "A", "n6"), n("XN10", "n6", "B", "n5")])
write("name_case_clash.spice", "Names that differ only in letter case: XNA and XNB meet at node b, "
      "which SPICE (and netgen) read as the input B.",
      replace={"XNA": n("XNA", "X_N", "A", "b"), "XNB": n("XNB", "b", "B", "VGND")})
write("gate_not_input.spice", "Tree device whose gate is not an input: XNB's gate is the output X.",
      replace={"XNB": n("XNB", "n1", "X", "VGND")})
write("tree_diffusion_on_port.spice", "Tree device with its source on an input port: XNB n1 B A.",
      replace={"XNB": n("XNB", "n1", "B", "A")})
write("loads_diode.spice", "Loads not cross-coupled: XPX's gate is its own drain X (diode-connected).",
      replace={"XPX": p("XPX", "X", "X", "VPWR")})
write("loads_three.spice", "Loads: a third pfet XP3 from VPWR to X, gated by A.",
      add=[p("XP3", "X", "A", "VPWR")])
write("loads_source.spice", "Loads: XPX's source is on VGND, not VPWR.",
      replace={"XPX": p("XPX", "X", "X_N", "VGND")})
write("loads_same_output.spice", "Loads: XPX and XPXN both drive X (X_N has no load).",
      replace={"XPXN": p("XPXN", "X", "X_N", "VPWR")})
write("body_nfet.spice", "Body: XNB's body is on VGND, not VNB.", replace={"XNB": n("XNB", "n1", "B", "VGND", b="VGND")})
write("body_pfet.spice", "Body: XPX's body is on VPWR, not VPB.", replace={"XPX": p("XPX", "X", "X_N", "VPWR", b="VPWR")})
write("not_complementary_neither.spice",
      "Not complementary: the f-bar tree is A_N in series with B_N (should be parallel);\n"
      "* at A=0 B=1 (and at A=1 B=0) neither X nor X_N is pulled low.",
      replace={"XNAN": n("XNAN", "X", "A_N", "m1"), "XNBN": n("XNBN", "m1", "B_N", "VGND")})
write("not_complementary_both.spice",
      "Not complementary: XN9 (gate A) also pulls X low; at A=1 B=1 both X and X_N are low.",
      add=[n("XN9", "X", "A", "VGND")])
write("port_missing.spice", "Missing port: VPB is not in the .subckt line (the loads' bodies are on it).",
      ports="A A_N B B_N X X_N VPWR VGND VNB")
write("port_extra.spice", "Extra port: EN is in the .subckt line and on no device.",
      ports="A A_N B B_N EN X X_N VPWR VGND VPB VNB")
write("port_no_complement.spice", "Input without its pair: B_N is not a port (it still gates XNBN).",
      ports="A A_N B X X_N VPWR VGND VPB VNB")
write("port_extra_pair.spice", "Extra input pair: C and C_N are ports and gate no device.",
      ports="A A_N B B_N C C_N X X_N VPWR VGND VPB VNB")
write("function_ignores_pair.spice",
      "Extra input pair: C and C_N gate devices, but only in terms that others absorb\n"
      "* (X = A & B | A & B & C), so X does not depend on C.",
      ports="A A_N B B_N C C_N X X_N VPWR VGND VPB VNB",
      add=[n("XN9", "X_N", "A", "n2"), n("XN10", "n2", "B", "n3"), n("XN11", "n3", "C", "VGND"),
           n("XN12", "X", "C_N", "n4"), n("XN13", "n4", "A_N", "VGND")])
write("bad_cell_name.spice", "Cell name not an identifier: the .subckt is named my/and2.", name="my/and2")
write("ok_renamed_or2.spice",
      "A DCVS OR2 (X = A | B) whose .subckt name does not follow zucas12t__<cell>, with the\n"
      "* outputs first in its port order.",
      name="my_or2", ports="X X_N B B_N A A_N VGND VPWR VNB VPB", good=True,
      replace={"XNA": n("XNA", "X_N", "A", "VGND"), "XNB": n("XNB", "X_N", "B", "VGND"),
               "XNAN": n("XNAN", "X", "A_N", "n1"), "XNBN": n("XNBN", "n1", "B_N", "VGND")}, base=False)


def and_n(k):
    ins = [chr(ord("A") + i) for i in range(k)]
    ports = " ".join(f"{i} {i}_N" for i in ins) + " X X_N VPWR VGND VPB VNB"
    devs, prev = [], "X_N"
    for j, i in enumerate(ins):
        nxt = "VGND" if j == k - 1 else f"s{j}"
        devs.append(n(f"XT{i}", prev, i, nxt))
        devs.append(n(f"XF{i}", "X", f"{i}_N", "VGND"))
        prev = nxt
    return ports, devs


ports, devs = and_n(8)
write("ok_pairs_8.spice", "AND8: 8 input pairs, the most the contract takes.", name="t_and8",
      ports=ports, drop=list(DEV)[:4], add=devs, good=True, base=False)
ports, devs = and_n(9)
write("pairs_9.spice", "AND9: 9 input pairs, one more than the contract takes (8).", name="t_and9",
      ports=ports, drop=list(DEV)[:4], add=devs, base=False)

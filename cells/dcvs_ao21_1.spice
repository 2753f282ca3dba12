* zucas12t__dcvs_ao21_1: DCVS AO21, X = (A1 & A2) | B1, X_N = !X (pins as the kit's a21o_1).
* Planned cell (zucas/cells.py PLANNED): sized, not yet built through the library's gates.
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* f tree (B1 | A1 & A2) pulls X_N low; f-bar tree (B1_N & (A1_N | A2_N)) pulls X low.
* Tree devices: 6 with the two trees apart (3 each); 6 as written, and 6 after the merge stage
* (zucas/synth/s2_merge.py), which finds no device or node to share. The one sharing the
* function allows, a decision on B1 for both trees (B1 from VGND to X_N, B1_N to a node from
* which A1 and then A2 decide), also has 6 tree devices but puts B1_N in series with every
* path through A1, three high. Both were drawn and simulated at trees 1.85 um and loads
* 1.24 um (zucas.sizing.dcvs.layout_and_delay, run once in the issue 12 session on 91638a8
* with the cell registered; not a committed run): worst tt delay at (0.1 ns, 0.05 pF) 0.924 ns
* shared, 0.755 ns apart, both 14 sites. The trees are written apart.
* Two cross-coupled pfet loads restore the high side.
* Widths from the sizing of the specification, section 4.2 (docs/sizing_dcvs.txt, its part for
* this cell names the command and commit): both trees 1.85 um (each device two fingers), loads
* 1.48 um; worst tt delay 0.690 ns (B1->X_N rise), ss max_capacitance X 0.0638 / X_N 0.0746 pF,
* ratio margin 2.39x, 14 sites.
.subckt zucas12t__dcvs_ao21_1 A1 A1_N A2 A2_N B1 B1_N X X_N VPWR VGND VPB VNB
* f tree: B1, or A1 and A2 in series, from X_N to VGND
XNB1 X_N B1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNA1 X_N A1 m VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNA2 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* f-bar tree: B1_N, then A1_N or A2_N, from VGND to X
XNB1N n B1_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNA1N X A1_N n VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNA2N X A2_N n VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* cross-coupled loads
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.48 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.48 l=0.15
.ends zucas12t__dcvs_ao21_1

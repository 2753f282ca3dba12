* zucas12t__dcvs_mux2_1: DCVS MUX2, X = S ? A1 : A0, X_N = !X (pins as the kit's mux2_1).
* Planned cell (zucas/cells.py PLANNED): sized, not yet built through the library's gates.
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* f tree (S & A1 | S_N & A0) pulls X_N low; f-bar tree (S & A1_N | S_N & A0_N) pulls X low.
* The trees share the decision on S: nodes s1 and s0, and the S and S_N devices, serve both.
* Tree devices: 8 with the two trees apart (4 each: S, S_N and two data devices); 6 as written,
* and 6 after the merge stage (zucas/synth/s2_merge.py), which also gives 6 from the trees
* written apart.
* Two cross-coupled pfet loads restore the high side.
* Widths from the sizing of the specification, section 4.2 (docs/sizing_dcvs.txt, its part for
* this cell names the command and commit): both trees 1.85 um (each device two fingers), loads
* 1.36 um; worst tt delay 0.736 ns (S->X_N rise), ss max_capacitance X 0.0597 / X_N 0.0694 pF,
* ratio margin 2.50x, 14 sites.
.subckt zucas12t__dcvs_mux2_1 A0 A0_N A1 A1_N S S_N X X_N VPWR VGND VPB VNB
* decision on S, shared by both trees
XNS s1 S VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNSN s0 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* S = 1: A1 decides
XNA1 X_N A1 s1 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNA1N X A1_N s1 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* S = 0: A0 decides
XNA0 X_N A0 s0 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNA0N X A0_N s0 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* cross-coupled loads
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.36 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.36 l=0.15
.ends zucas12t__dcvs_mux2_1

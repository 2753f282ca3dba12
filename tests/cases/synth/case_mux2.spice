* case_mux2: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = (A & !S) | (B & S)
* devices: 10 (8 tree nfets, 2 cross-coupled pfet loads)
* after merge: 6 tree nfets (zucas/synth/s2_merge.py)
* about: unshared form (8 tree nfets), select at the bottom; the merge stage shares it (8 to 6)
.subckt case_mux2 A A_N B B_N S S_N X X_N VPWR VGND VPB VNB
XN1 X_N A p1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 p1 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N B q1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 q1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A_N p2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 p2 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X B_N q2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 q2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_mux2

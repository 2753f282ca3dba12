* case_maj3: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = (A & B) | (A & C) | (B & C)
* devices: 14 (12 tree nfets, 2 cross-coupled pfet loads)
* after merge: 10 tree nfets (zucas/synth/s2_merge.py)
* about: unshared form: both trees sums of products (12 tree nfets; the merge stage shares two)
.subckt case_maj3 A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N A m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X_N B m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X A_N m4 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 m4 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN9 X A_N m5 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN10 m5 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN11 X B_N m6 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN12 m6 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_maj3

* case_and3_taper: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = A & B & C
* devices: 8 (6 tree nfets, 2 cross-coupled pfet loads)
* after merge: 6 tree nfets (zucas/synth/s2_merge.py)
* about: unequal widths in one trail: the series stack tapers 0.64 / 0.76 / 0.88 um (top to bottom)
.subckt case_and3_taper A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN2 m1 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XN3 m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 X C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_and3_taper

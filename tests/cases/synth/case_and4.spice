* case_and4: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = A & B & C & D
* devices: 10 (8 tree nfets, 2 cross-coupled pfet loads)
* after merge: 8 tree nfets (zucas/synth/s2_merge.py)
* about: a four-high series stack: the tallest stack of the set
.subckt case_and4 A A_N B B_N C C_N D D_N X X_N VPWR VGND VPB VNB
XN1 X_N A m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m2 B m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 m1 C m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 X D_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_and4

* Euler test case oa22: DCVS trees of X = ('and', ('or', 'A', 'B'), ('or', 'C', 'D'))
* written by tests/cases/euler/make_cases.py
.subckt case_oa22 A A_N B B_N C C_N D D_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X_N B m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X C_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 m3 D_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_oa22

* Euler test case a_bc: DCVS trees of X = ('and', 'A', ('or', 'B', 'C'))
* written by tests/cases/euler/make_cases.py
.subckt case_a_bc A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X B_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m2 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_a_bc

* Euler test case abc_d: DCVS trees of X = ('and', ('or', 'A', ('or', 'B', 'C')), 'D')
* written by tests/cases/euler/make_cases.py
.subckt case_abc_d A A_N B B_N C C_N D D_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X_N B m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N C m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m2 B_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 m3 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 X D_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_abc_d

* Euler test case or2: DCVS trees of X = ('or', 'A', 'B')
* written by tests/cases/euler/make_cases.py
.subckt case_or2 A A_N B B_N X X_N VPWR VGND VPB VNB
XN1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X A_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_or2

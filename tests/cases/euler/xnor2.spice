* Euler test case xnor2: DCVS trees of X = ('or', ('and', 'A', 'B'), ('and', '!A', '!B'))
* written by tests/cases/euler/make_cases.py
.subckt case_xnor2 A A_N B B_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N A_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 X B_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 m3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 m3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_xnor2

* Euler test case maj3: DCVS trees of X = ('or', ('and', 'A', 'B'), ('or', ('and', 'A', 'C'), ('and', 'B', 'C')))
* written by tests/cases/euler/make_cases.py
.subckt case_maj3 A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XN1 X_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N A m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X_N B m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X A_N m4 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 X B_N m4 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN9 m4 A_N m5 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN10 m4 C_N m5 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN11 m5 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN12 m5 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_maj3

* Euler test case mux2: DCVS trees of X = ('or', ('and', '!S', 'A'), ('and', 'S', 'B'))
* written by tests/cases/euler/make_cases.py
.subckt case_mux2 A A_N B B_N S S_N X X_N VPWR VGND VPB VNB
XN1 X_N S_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N S m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X S m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 X A_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 m3 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 m3 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_mux2

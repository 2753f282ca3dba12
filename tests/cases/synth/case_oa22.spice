* case_oa22: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = (A1 | A2) & (B1 | B2)
* devices: 10 (8 tree nfets, 2 cross-coupled pfet loads)
* after merge: 8 tree nfets (zucas/synth/s2_merge.py)
* about: the dual of ao22
.subckt case_oa22 A1 A1_N A2 A2_N B1 B1_N B2 B2_N X X_N VPWR VGND VPB VNB
XN1 X_N A1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X_N A2 m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 m1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A1_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m2 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X B1_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 m3 B2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_oa22

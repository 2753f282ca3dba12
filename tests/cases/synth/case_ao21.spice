* case_ao21: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = (A1 & A2) | B1
* devices: 8 (6 tree nfets, 2 cross-coupled pfet loads)
* after merge: 6 tree nfets (zucas/synth/s2_merge.py)
* about: series-parallel and-or (dcvs_ao21_1 of the specification, section 6)
.subckt case_ao21 A1 A1_N A2 A2_N B1 B1_N X X_N VPWR VGND VPB VNB
XN1 X_N A1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 X A1_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X A2_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 m2 B1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_ao21

* case_maj3_shared: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = (A & B) | (A & C) | (B & C)
* devices: 10 (8 tree nfets, 2 cross-coupled pfet loads)
* after merge: 8 tree nfets (zucas/synth/s2_merge.py)
* about: shared-node form (8 tree nfets, a decision tree A, B, C): nodes a1, a0, h shared by both trees
.subckt case_maj3_shared A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XN1 a1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 a0 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N B a1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 h B_N a1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 h B a0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 X B_N a0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X_N C h VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 X C_N h VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_maj3_shared

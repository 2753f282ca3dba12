* case_xor3: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = A ^ B ^ C
* devices: 12 (10 tree nfets, 2 cross-coupled pfet loads)
* after merge: 10 tree nfets (zucas/synth/s2_merge.py)
* about: shared-node form (10 tree nfets, three levels): every inner node is shared
.subckt case_xor3 A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
XN1 a1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 a0 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 odd B a0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 odd B_N a1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 even B a1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 even B_N a0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X_N C even VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 X_N C_N odd VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN9 X C odd VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN10 X C_N even VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_xor3

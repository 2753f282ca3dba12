* case_mux4: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = (A & !S0 & !S1) | (B & S0 & !S1) | (C & !S0 & S1) | (D & S0 & S1)
* devices: 16 (14 tree nfets, 2 cross-coupled pfet loads)
* after merge: 14 tree nfets (zucas/synth/s2_merge.py)
* about: a 4:1 mux, shared-node form (14 tree nfets): data pairs on top, select tree below; 6 input pairs
.subckt case_mux4 A A_N B B_N C C_N D D_N S0 S0_N S1 S1_N X X_N VPWR VGND VPB VNB
XN1 X_N A d0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X A_N d0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X_N B d1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 X B_N d1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 X_N C d2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 X C_N d2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN7 X_N D d3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN8 X D_N d3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN9 d0 S0_N sel0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN10 d1 S0 sel0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN11 d2 S0_N sel1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN12 d3 S0 sel1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN13 sel0 S1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN14 sel1 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_mux4

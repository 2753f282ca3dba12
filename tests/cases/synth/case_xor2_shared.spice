* case_xor2_shared: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = A ^ B
* devices: 8 (6 tree nfets, 2 cross-coupled pfet loads)
* after merge: 6 tree nfets (zucas/synth/s2_merge.py)
* about: shared-node form (6 tree nfets): both trees share the nodes p, q and the A, A_N devices
.subckt case_xor2_shared A A_N B B_N X X_N VPWR VGND VPB VNB
XN1 X_N B_N p VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X_N B q VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X B p VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 X B_N q VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN5 p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN6 q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_xor2_shared

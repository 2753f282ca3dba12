* case_nand2: a DCVS tree netlist written by tests/cases/synth/make_cases.py
* function: X = !(A & B)
* devices: 6 (4 tree nfets, 2 cross-coupled pfet loads)
* after merge: 4 tree nfets (zucas/synth/s2_merge.py)
* about: and2 with the trees on the other outputs: the series stack pulls X low
.subckt case_nand2 A A_N B B_N X X_N VPWR VGND VPB VNB
XN1 X_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN2 X_N B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN3 X A m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XN4 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends case_nand2

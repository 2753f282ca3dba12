* Deliberate bad input for tests/test_synth_contract.py: the synthesiser must refuse it.
* XNA w=0.945: folds into fingers too narrow for a licon each (the input checks once failed here with a ValueError instead of refusing).
* Otherwise the DCVS AND2 of cells/dcvs_and2_1.spice (X = A & B).
.subckt t_and2 A A_N B B_N X X_N VPWR VGND VPB VNB
XNA X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.945 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNAN X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNBN X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends t_and2

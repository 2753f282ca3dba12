* Good input for tests/test_synth_contract.py: the synthesiser must accept it.
* A DCVS OR2 (X = A | B) whose .subckt name does not follow zucas12t__<cell>, with the
* outputs first in its port order.
.subckt my_or2 X X_N B B_N A A_N VGND VPWR VNB VPB
XNA X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNB X_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNAN X A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNBN n1 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends my_or2

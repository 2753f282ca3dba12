* zucas12t__dcvs_and2_1: DCVS AND2, X = A & B, X_N = !(A & B).
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* f tree (A & B) pulls X_N low; f-bar tree (A_N | B_N) pulls X low;
* two cross-coupled pfet loads restore the high side.
* Widths from the sizing of the specification, section 4.2 (`make sizing`, docs/sizing_dcvs.txt):
* the tree pulling X_N 1.85 um, the tree pulling X 1.6 um (each device two fingers), loads 1.36 um.
.subckt zucas12t__dcvs_and2_1 A A_N B B_N X X_N VPWR VGND VPB VNB
* f tree: series A, B from X_N to VGND
XNA X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* f-bar tree: parallel A_N, B_N from X to VGND
XNAN X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
XNBN X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
* cross-coupled loads
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.36 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.36 l=0.15
.ends zucas12t__dcvs_and2_1

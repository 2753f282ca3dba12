* zucas12t__dcvs_and2_1: DCVS AND2, X = A & B, X_N = !(A & B).
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* f tree (A & B) pulls X_N low; f-bar tree (A_N | B_N) pulls X low;
* two cross-coupled pfet loads restore the high side.
.subckt zucas12t__dcvs_and2_1 A A_N B B_N X X_N VPWR VGND VPB VNB
* f tree: series A, B from X_N to VGND
XNA X_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
* f-bar tree: parallel A_N, B_N from X to VGND
XNAN X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNBN X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
* cross-coupled loads: 0.64 um, the least width with two contacts per drain (the specification,
* section 3.3); not yet sized by the method of section 4.2 (listed on UNMET.md)
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends zucas12t__dcvs_and2_1

* zucas12t__dcvs_xor3_1: DCVS XOR3, X = A ^ B ^ C, X_N = !X (pins as the kit's xor3_1).
* Planned cell (zucas/cells.py PLANNED): sized, not yet built through the library's gates.
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* f tree (odd parity) pulls X_N low; f-bar tree (even parity) pulls X low.
* The trees share a decision on A (nodes pa1, pa0), then on B: node e (A = B, X = C) and node o
* (A != B, X = !C) are shared, and all the A and B devices serve both trees; C decides last.
* Tree devices: 16 with the two trees apart (8 each: A or A_N, two B devices, one C device
* from each of e and o); 10 as written, and 10 after the merge stage
* (zucas/synth/s2_merge.py), which finds nothing more.
* Two cross-coupled pfet loads restore the high side.
* Widths from the sizing of the specification, section 4.2 (docs/sizing_dcvs.txt, its part for
* this cell names the command and commit): both trees 1.85 um (each device two fingers), loads
* 0.88 um; worst tt delay 1.164 ns (A->X_N rise), ss max_capacitance X 0.0662 / X_N 0.0678 pF,
* ratio margin 2.58x, 22 sites.
.subckt zucas12t__dcvs_xor3_1 A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
* decision on A, shared by both trees
XNA pa1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNAN pa0 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* decision on B: A = B leads to e, A != B to o
XNBE e B pa1 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNBNO o B_N pa1 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNBO o B pa0 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNBNE e B_N pa0 VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* decision on C: from e, X = C; from o, X = !C
XNCE X_N C e VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNCNE X C_N e VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNCO X C o VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XNCNO X_N C_N o VNB sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
* cross-coupled loads
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.88 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.88 l=0.15
.ends zucas12t__dcvs_xor3_1

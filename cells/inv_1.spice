* zucas12t__inv_1: static CMOS inverter, Y = !A.
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* Widths from the sizing of the specification, section 4.1 (`make sizing`, docs/sizing_inverter.txt):
* the five-corner average 20-80 % t_r and t_f cross at W_N 0.895 um (W_P = W_T - W_N = 2.795 um);
* drawn one grid step narrower, 0.89/2.80 um: at 0.895 um the n diffusion comes within 0.185 um
* of the gate pad's licon between the rows (licon.14 asks 0.19 um); see UNMET.md.
.subckt zucas12t__inv_1 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.89 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.8 l=0.15
.ends zucas12t__inv_1

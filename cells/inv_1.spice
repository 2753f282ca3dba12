* zucas12t__inv_1: static CMOS inverter, Y = !A.
* Source netlist for the synthesiser and schematic for LVS (written as text, not extracted).
* Devices are X instances of the kit models, as Magic extracts them, so netgen compares like with like.
* Widths: the thesis's W_N/W_P (0.88/2.81 um) until the sizing step of the specification,
* section 4.1, is built (listed on UNMET.md).
.subckt zucas12t__inv_1 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.81 l=0.15
.ends zucas12t__inv_1

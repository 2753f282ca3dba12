* Fold test case: an inverter whose nfet (2.10 um) is wider than the n row allows
* (0.925 um), so stage 3 folds it into three fingers of 0.70 um that share their contacts.
.subckt zucas12t__case_fold_inv A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.81 l=0.15
.ends zucas12t__case_fold_inv

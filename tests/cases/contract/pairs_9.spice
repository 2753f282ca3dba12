* Deliberate bad input for tests/test_synth_contract.py: the synthesiser must refuse it.
* AND9: 9 input pairs, one more than the contract takes (8).
.subckt t_and9 A A_N B B_N C C_N D D_N E E_N F F_N G G_N H H_N I I_N X X_N VPWR VGND VPB VNB
XPX X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XPXN X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XTA X_N A s0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFA X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTB s0 B s1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFB X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTC s1 C s2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFC X C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTD s2 D s3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFD X D_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTE s3 E s4 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFE X E_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTF s4 F s5 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFF X F_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTG s5 G s6 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFG X G_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTH s6 H s7 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFH X H_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XTI s7 I VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFI X I_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
.ends t_and9

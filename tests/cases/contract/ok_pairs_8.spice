* Good input for tests/test_synth_contract.py: the synthesiser must accept it.
* AND8: 8 input pairs, the most the contract takes.
.subckt t_and8 A A_N B B_N C C_N D D_N E E_N F F_N G G_N H H_N X X_N VPWR VGND VPB VNB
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
XTH s6 H VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XFH X H_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
.ends t_and8

* zucas12t CDL: every cell's .SUBCKT, from cells/<cell>.spice (source netlists,
* not extracted). Written by `python -m zucas.signoff.cdl`; do not edit.

.SUBCKT zucas12t__inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:I VGND:I VPB:I VNB:I
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.89 l=0.15 mult=1
MP0 Y A VPWR VPB pfet_01v8 m=1 w=2.8 l=0.15 mult=1
.ENDS zucas12t__inv_1

.SUBCKT zucas12t__dcvs_and2_1 A A_N B B_N X X_N VPWR VGND VPB VNB
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O VPWR:I VGND:I VPB:I VNB:I
MNA X_N A n1 VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNB n1 B VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNAN X A_N VGND VNB nfet_01v8 m=1 w=1.6 l=0.15 mult=1
MNBN X B_N VGND VNB nfet_01v8 m=1 w=1.6 l=0.15 mult=1
MPX X X_N VPWR VPB pfet_01v8 m=1 w=1.36 l=0.15 mult=1
MPXN X_N X VPWR VPB pfet_01v8 m=1 w=1.36 l=0.15 mult=1
.ENDS zucas12t__dcvs_and2_1

.SUBCKT zucas12t__dcvs_xor2_1 A A_N B B_N X X_N VPWR VGND VPB VNB
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O VPWR:I VGND:I VPB:I VNB:I
MNBNF X_N B_N p VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNBF X_N B q VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNB X B p VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNBN X B_N q VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA p A VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNAN q A_N VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MPX X X_N VPWR VPB pfet_01v8 m=1 w=1.24 l=0.15 mult=1
MPXN X_N X VPWR VPB pfet_01v8 m=1 w=1.24 l=0.15 mult=1
.ENDS zucas12t__dcvs_xor2_1

.SUBCKT zucas12t__dcvs_maj3_1 A A_N B B_N C C_N X X_N VPWR VGND VPB VNB
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I X:O X_N:O VPWR:I VGND:I VPB:I VNB:I
MNA a1 A VGND VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNAN a0 A_N VGND VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNBF X_N B a1 VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNBNH h B_N a1 VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNBH h B a0 VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNBN X B_N a0 VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNC X_N C h VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MNCN X C_N h VNB nfet_01v8 m=1 w=2.775 l=0.15 mult=1
MPX X X_N VPWR VPB pfet_01v8 m=1 w=1.12 l=0.15 mult=1
MPXN X_N X VPWR VPB pfet_01v8 m=1 w=1.12 l=0.15 mult=1
.ENDS zucas12t__dcvs_maj3_1

.SUBCKT zucas12t__dcvs_mux2_1 A0 A0_N A1 A1_N S S_N X X_N VPWR VGND VPB VNB
*.PININFO A0:I A0_N:I A1:I A1_N:I S:I S_N:I X:O X_N:O VPWR:I VGND:I VPB:I VNB:I
MNS s1 S VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNSN s0 S_N VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA1 X_N A1 s1 VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA1N X A1_N s1 VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA0 X_N A0 s0 VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA0N X A0_N s0 VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MPX X X_N VPWR VPB pfet_01v8 m=1 w=1.36 l=0.15 mult=1
MPXN X_N X VPWR VPB pfet_01v8 m=1 w=1.36 l=0.15 mult=1
.ENDS zucas12t__dcvs_mux2_1

.SUBCKT zucas12t__dcvs_ao21_1 A1 A1_N A2 A2_N B1 B1_N X X_N VPWR VGND VPB VNB
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I X:O X_N:O VPWR:I VGND:I VPB:I VNB:I
MNB1 X_N B1 VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA1 X_N A1 m VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA2 m A2 VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNB1N n B1_N VGND VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA1N X A1_N n VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MNA2N X A2_N n VNB nfet_01v8 m=1 w=1.85 l=0.15 mult=1
MPX X X_N VPWR VPB pfet_01v8 m=1 w=1.48 l=0.15 mult=1
MPXN X_N X VPWR VPB pfet_01v8 m=1 w=1.48 l=0.15 mult=1
.ENDS zucas12t__dcvs_ao21_1

.SUBCKT zucas12t__tap_1 VPWR VGND
*.PININFO VPWR:I VGND:I
.ENDS zucas12t__tap_1

.SUBCKT zucas12t__fill_1 VPWR VGND VPB VNB
*.PININFO VPWR:I VGND:I VPB:I VNB:I
.ENDS zucas12t__fill_1

.SUBCKT zucas12t__fill_2 VPWR VGND VPB VNB
*.PININFO VPWR:I VGND:I VPB:I VNB:I
.ENDS zucas12t__fill_2

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 308 130 960
<< psubdiff >>
rect 29 101 63 125
rect 29 159 63 193
rect 29 227 63 251
<< nsubdiff >>
rect 29 709 63 733
rect 29 767 63 801
rect 29 835 63 859
<< psubdiffcont >>
rect 29 125 63 159
rect 29 193 63 227
<< nsubdiffcont >>
rect 29 733 63 767
rect 29 801 63 835
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 125
rect 29 159 63 193
rect 29 227 63 243
rect 29 717 63 733
rect 29 767 63 801
rect 29 835 63 943
rect 0 943 29 977
rect 63 943 92 977
<< viali >>
rect 29 -17 63 17
rect 29 943 63 977
<< metal1 >>
rect 0 -48 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 48
rect 0 912 92 943
rect 0 943 29 977
rect 63 943 92 977
rect 0 977 92 1008
<< labels >>
flabel metal1 s 0 912 92 1008 0 FreeSans 200 0 0 0 VPWR
port 1 nsew power inout
flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 92 960
string LEFclass CORE WELLTAP
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 76 0 480 92 884
string MASKHINTS_PSDM 0 76 92 480 0 884 92 960
<< end >>

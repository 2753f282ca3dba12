magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 308 130 960
<< psubdiff >>
rect 29 46 63 70
rect 29 104 63 138
rect 29 172 63 196
<< nsubdiff >>
rect 29 766 63 790
rect 29 824 63 858
rect 29 892 63 916
<< psubdiffcont >>
rect 29 70 63 104
rect 29 138 63 172
<< nsubdiffcont >>
rect 29 790 63 824
rect 29 858 63 892
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 70
rect 29 104 63 138
rect 29 172 63 188
rect 29 774 63 790
rect 29 824 63 858
rect 29 892 63 943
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
string MASKHINTS_PSDM 0 0 92 226
string MASKHINTS_NSDM 0 226 92 960
<< end >>

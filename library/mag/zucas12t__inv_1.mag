magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 308 276 960
<< pwell >>
rect 0 0 276 268
<< nmos >>
rect 123 47 153 225
<< pmos >>
rect 123 353 153 913
<< ndiff >>
rect 67 47 123 89
rect 153 47 209 89
rect 67 89 75 123
rect 109 89 123 123
rect 153 89 167 123
rect 201 89 209 123
rect 67 123 123 157
rect 153 123 209 157
rect 67 157 75 191
rect 109 157 123 191
rect 153 157 167 191
rect 201 157 209 191
rect 67 191 123 225
rect 153 191 209 225
<< pdiff >>
rect 67 353 123 374
rect 153 353 209 374
rect 67 374 75 408
rect 109 374 123 408
rect 153 374 167 408
rect 201 374 209 408
rect 67 408 123 442
rect 153 408 209 442
rect 67 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 209 476
rect 67 476 123 510
rect 153 476 209 510
rect 67 510 75 544
rect 109 510 123 544
rect 153 510 167 544
rect 201 510 209 544
rect 67 544 123 578
rect 153 544 209 578
rect 67 578 75 612
rect 109 578 123 612
rect 153 578 167 612
rect 201 578 209 612
rect 67 612 123 646
rect 153 612 209 646
rect 67 646 75 680
rect 109 646 123 680
rect 153 646 167 680
rect 201 646 209 680
rect 67 680 123 714
rect 153 680 209 714
rect 67 714 75 748
rect 109 714 123 748
rect 153 714 167 748
rect 201 714 209 748
rect 67 748 123 782
rect 153 748 209 782
rect 67 782 75 816
rect 109 782 123 816
rect 153 782 167 816
rect 201 782 209 816
rect 67 816 123 850
rect 153 816 209 850
rect 67 850 75 884
rect 109 850 123 884
rect 153 850 167 884
rect 201 850 209 884
rect 67 884 123 913
rect 153 884 209 913
<< ndiffc >>
rect 75 89 109 123
rect 167 89 201 123
rect 75 157 109 191
rect 167 157 201 191
<< pdiffc >>
rect 75 374 109 408
rect 167 374 201 408
rect 75 442 109 476
rect 167 442 201 476
rect 75 510 109 544
rect 167 510 201 544
rect 75 578 109 612
rect 167 578 201 612
rect 75 646 109 680
rect 167 646 201 680
rect 75 714 109 748
rect 167 714 201 748
rect 75 782 109 816
rect 167 782 201 816
rect 75 850 109 884
rect 167 850 201 884
<< poly >>
rect 123 21 153 47
rect 123 225 153 253
rect 105 253 171 263
rect 105 263 121 297
rect 155 263 171 297
rect 105 297 171 307
rect 123 307 153 353
rect 123 913 153 939
<< polycont >>
rect 121 263 155 297
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 75 17 109 89
rect 167 73 201 89
rect 201 103 247 123
rect 75 123 109 157
rect 167 123 247 157
rect 201 157 247 191
rect 75 191 109 207
rect 167 191 247 207
rect 213 207 247 358
rect 121 247 155 263
rect 29 263 121 297
rect 121 297 155 313
rect 75 358 109 374
rect 167 358 247 374
rect 201 374 247 408
rect 75 408 109 442
rect 167 408 247 442
rect 201 442 247 457
rect 75 476 109 510
rect 167 476 201 510
rect 75 544 109 578
rect 167 544 201 578
rect 75 612 109 646
rect 167 612 201 646
rect 75 680 109 714
rect 167 680 201 714
rect 75 748 109 782
rect 167 748 201 782
rect 75 816 109 850
rect 167 816 201 850
rect 75 884 109 943
rect 167 884 201 900
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 276 977
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 943 63 977
rect 121 943 155 977
rect 213 943 247 977
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 912 276 943
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 276 977
rect 0 977 276 1008
<< labels >>
flabel locali s 29 263 155 297 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 103 247 217 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 912 276 1008 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power inout
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground inout
flabel nwell s 0 308 276 960 0 FreeSans 200 0 0 0 VPB
port 5 nsew power inout
flabel pwell s 0 0 276 268 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 276 960
string LEFclass CORE
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 310
string MASKHINTS_PSDM 0 310 276 960
<< end >>

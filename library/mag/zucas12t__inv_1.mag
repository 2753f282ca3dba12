magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 308 276 960
<< pwell >>
rect 0 0 276 268
<< nmos >>
rect 123 47 153 223
<< pmos >>
rect 123 351 153 913
<< ndiff >>
rect 67 47 123 88
rect 153 47 209 88
rect 67 88 75 122
rect 109 88 123 122
rect 153 88 167 122
rect 201 88 209 122
rect 67 122 123 156
rect 153 122 209 156
rect 67 156 75 190
rect 109 156 123 190
rect 153 156 167 190
rect 201 156 209 190
rect 67 190 123 223
rect 153 190 209 223
<< pdiff >>
rect 67 351 123 373
rect 153 351 209 373
rect 67 373 75 407
rect 109 373 123 407
rect 153 373 167 407
rect 201 373 209 407
rect 67 407 123 441
rect 153 407 209 441
rect 67 441 75 475
rect 109 441 123 475
rect 153 441 167 475
rect 201 441 209 475
rect 67 475 123 509
rect 153 475 209 509
rect 67 509 75 543
rect 109 509 123 543
rect 153 509 167 543
rect 201 509 209 543
rect 67 543 123 577
rect 153 543 209 577
rect 67 577 75 611
rect 109 577 123 611
rect 153 577 167 611
rect 201 577 209 611
rect 67 611 123 645
rect 153 611 209 645
rect 67 645 75 679
rect 109 645 123 679
rect 153 645 167 679
rect 201 645 209 679
rect 67 679 123 713
rect 153 679 209 713
rect 67 713 75 747
rect 109 713 123 747
rect 153 713 167 747
rect 201 713 209 747
rect 67 747 123 781
rect 153 747 209 781
rect 67 781 75 815
rect 109 781 123 815
rect 153 781 167 815
rect 201 781 209 815
rect 67 815 123 849
rect 153 815 209 849
rect 67 849 75 883
rect 109 849 123 883
rect 153 849 167 883
rect 201 849 209 883
rect 67 883 123 913
rect 153 883 209 913
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 75 156 109 190
rect 167 156 201 190
<< pdiffc >>
rect 75 373 109 407
rect 167 373 201 407
rect 75 441 109 475
rect 167 441 201 475
rect 75 509 109 543
rect 167 509 201 543
rect 75 577 109 611
rect 167 577 201 611
rect 75 645 109 679
rect 167 645 201 679
rect 75 713 109 747
rect 167 713 201 747
rect 75 781 109 815
rect 167 781 201 815
rect 75 849 109 883
rect 167 849 201 883
<< poly >>
rect 123 21 153 47
rect 123 223 153 253
rect 105 253 171 263
rect 105 263 121 297
rect 155 263 171 297
rect 105 297 171 307
rect 123 307 153 351
rect 123 913 153 939
<< polycont >>
rect 121 263 155 297
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 75 17 109 88
rect 167 72 201 88
rect 201 103 247 122
rect 75 122 109 156
rect 167 122 247 156
rect 201 156 247 190
rect 75 190 109 206
rect 167 190 247 206
rect 213 206 247 357
rect 121 247 155 263
rect 29 263 121 297
rect 121 297 155 313
rect 75 357 109 373
rect 167 357 247 373
rect 201 373 247 407
rect 75 407 109 441
rect 167 407 247 441
rect 201 441 247 457
rect 75 475 109 509
rect 167 475 201 509
rect 75 543 109 577
rect 167 543 201 577
rect 75 611 109 645
rect 167 611 201 645
rect 75 679 109 713
rect 167 679 201 713
rect 75 747 109 781
rect 167 747 201 781
rect 75 815 109 849
rect 167 815 201 849
rect 75 883 109 943
rect 167 883 201 899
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

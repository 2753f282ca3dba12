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
rect 67 47 123 84
rect 153 47 209 84
rect 67 84 75 118
rect 109 84 123 118
rect 153 84 167 118
rect 201 84 209 118
rect 67 118 123 152
rect 153 118 209 152
rect 67 152 75 186
rect 109 152 123 186
rect 153 152 167 186
rect 201 152 209 186
rect 67 186 123 223
rect 153 186 209 223
<< pdiff >>
rect 67 351 123 377
rect 153 351 209 377
rect 67 377 75 411
rect 109 377 123 411
rect 153 377 167 411
rect 201 377 209 411
rect 67 411 123 445
rect 153 411 209 445
rect 67 445 75 479
rect 109 445 123 479
rect 153 445 167 479
rect 201 445 209 479
rect 67 479 123 513
rect 153 479 209 513
rect 67 513 75 547
rect 109 513 123 547
rect 153 513 167 547
rect 201 513 209 547
rect 67 547 123 581
rect 153 547 209 581
rect 67 581 75 615
rect 109 581 123 615
rect 153 581 167 615
rect 201 581 209 615
rect 67 615 123 649
rect 153 615 209 649
rect 67 649 75 683
rect 109 649 123 683
rect 153 649 167 683
rect 201 649 209 683
rect 67 683 123 717
rect 153 683 209 717
rect 67 717 75 751
rect 109 717 123 751
rect 153 717 167 751
rect 201 717 209 751
rect 67 751 123 785
rect 153 751 209 785
rect 67 785 75 819
rect 109 785 123 819
rect 153 785 167 819
rect 201 785 209 819
rect 67 819 123 853
rect 153 819 209 853
rect 67 853 75 887
rect 109 853 123 887
rect 153 853 167 887
rect 201 853 209 887
rect 67 887 123 913
rect 153 887 209 913
<< ndiffc >>
rect 75 84 109 118
rect 167 84 201 118
rect 75 152 109 186
rect 167 152 201 186
<< pdiffc >>
rect 75 377 109 411
rect 167 377 201 411
rect 75 445 109 479
rect 167 445 201 479
rect 75 513 109 547
rect 167 513 201 547
rect 75 581 109 615
rect 167 581 201 615
rect 75 649 109 683
rect 167 649 201 683
rect 75 717 109 751
rect 167 717 201 751
rect 75 785 109 819
rect 167 785 201 819
rect 75 853 109 887
rect 167 853 201 887
<< poly >>
rect 123 21 153 47
rect 123 223 153 253
rect 59 253 153 263
rect 59 263 75 297
rect 109 263 153 297
rect 59 297 153 307
rect 123 307 153 351
rect 123 913 153 939
<< polycont >>
rect 75 263 109 297
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 75 17 109 84
rect 167 68 201 84
rect 75 118 109 152
rect 167 118 201 152
rect 75 186 109 202
rect 167 186 201 343
rect 59 263 75 297
rect 109 263 125 297
rect 75 361 109 377
rect 75 411 109 445
rect 167 411 201 445
rect 75 479 109 513
rect 167 479 201 513
rect 75 547 109 581
rect 167 547 201 581
rect 75 615 109 649
rect 167 615 201 649
rect 75 683 109 717
rect 167 683 201 717
rect 75 751 109 785
rect 167 751 201 785
rect 75 819 109 853
rect 167 819 201 853
rect 75 887 109 943
rect 167 887 201 903
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 276 977
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 75 263 109 297
rect 167 343 201 377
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
rect 17 257 167 263
rect 17 263 75 297
rect 109 263 167 297
rect 17 297 167 309
rect 109 337 259 343
rect 109 343 167 377
rect 201 343 259 377
rect 109 377 259 389
rect 0 912 276 943
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 276 977
rect 0 977 276 1008
<< labels >>
flabel metal1 s 17 257 167 309 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 109 337 259 389 0 FreeSans 200 0 0 0 Y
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

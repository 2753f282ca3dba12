magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 308 552 960
<< pwell >>
rect 0 0 552 268
<< nmos >>
rect 123 47 153 223
rect 215 47 245 223
rect 307 47 337 223
rect 399 47 429 223
<< pmos >>
rect 215 777 245 905
rect 307 777 337 905
<< ndiff >>
rect 67 47 123 88
rect 153 47 215 88
rect 245 47 307 88
rect 337 47 399 88
rect 429 47 485 88
rect 67 88 75 122
rect 109 88 123 122
rect 153 88 167 122
rect 201 88 215 122
rect 245 88 259 122
rect 293 88 307 122
rect 337 88 351 122
rect 385 88 399 122
rect 429 88 443 122
rect 477 88 485 122
rect 67 122 123 156
rect 153 122 215 156
rect 245 122 307 156
rect 337 122 399 156
rect 429 122 485 156
rect 67 156 75 190
rect 109 156 123 190
rect 153 156 167 190
rect 201 156 215 190
rect 245 156 259 190
rect 293 156 307 190
rect 337 156 351 190
rect 385 156 399 190
rect 429 156 443 190
rect 477 156 485 190
rect 67 190 123 223
rect 153 190 215 223
rect 245 190 307 223
rect 337 190 399 223
rect 429 190 485 223
<< pdiff >>
rect 159 777 215 790
rect 245 777 307 790
rect 337 777 393 790
rect 159 790 167 824
rect 201 790 215 824
rect 245 790 259 824
rect 293 790 307 824
rect 337 790 351 824
rect 385 790 393 824
rect 159 824 215 858
rect 245 824 307 858
rect 337 824 393 858
rect 159 858 167 892
rect 201 858 215 892
rect 245 858 259 892
rect 293 858 307 892
rect 337 858 351 892
rect 385 858 393 892
rect 159 892 215 905
rect 245 892 307 905
rect 337 892 393 905
<< ndiffc >>
rect 75 88 109 122
rect 167 88 201 122
rect 259 88 293 122
rect 351 88 385 122
rect 443 88 477 122
rect 75 156 109 190
rect 167 156 201 190
rect 259 156 293 190
rect 351 156 385 190
rect 443 156 477 190
<< pdiffc >>
rect 167 790 201 824
rect 259 790 293 824
rect 351 790 385 824
rect 167 858 201 892
rect 259 858 293 892
rect 351 858 385 892
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 123 223 153 333
rect 215 223 245 413
rect 307 223 337 253
rect 399 223 429 345
rect 289 253 355 263
rect 289 263 305 297
rect 339 263 355 297
rect 289 297 355 307
rect 59 333 153 343
rect 59 343 75 377
rect 109 343 153 375
rect 399 345 521 375
rect 109 375 125 377
rect 491 375 521 745
rect 59 377 125 387
rect 215 413 309 423
rect 215 423 259 455
rect 293 423 309 457
rect 243 455 259 457
rect 243 457 309 467
rect 59 573 125 583
rect 59 583 75 617
rect 109 583 125 585
rect 109 585 245 615
rect 109 615 125 617
rect 215 615 245 777
rect 59 617 125 627
rect 289 653 355 663
rect 289 663 305 697
rect 339 663 355 697
rect 289 697 355 707
rect 307 707 337 777
rect 445 745 521 775
rect 445 775 493 813
rect 427 813 493 823
rect 427 823 443 857
rect 477 823 493 857
rect 427 857 493 867
rect 215 905 245 931
rect 307 905 337 931
<< polycont >>
rect 305 263 339 297
rect 75 343 109 377
rect 259 423 293 457
rect 75 583 109 617
rect 305 663 339 697
rect 443 823 477 857
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 75 17 109 88
rect 259 17 293 88
rect 167 72 201 88
rect 351 72 385 88
rect 443 72 477 88
rect 75 122 109 156
rect 167 122 201 156
rect 259 122 293 156
rect 351 122 385 156
rect 443 122 477 156
rect 75 190 109 206
rect 167 190 201 663
rect 259 190 293 206
rect 351 190 385 206
rect 443 190 477 423
rect 29 263 63 343
rect 289 263 305 297
rect 339 263 355 297
rect 305 297 339 377
rect 29 343 75 377
rect 109 343 125 377
rect 243 423 259 457
rect 293 423 339 457
rect 397 423 477 457
rect 305 457 339 537
rect 397 457 431 583
rect 59 583 75 617
rect 109 583 125 617
rect 293 583 431 617
rect 397 617 431 743
rect 167 663 305 697
rect 339 663 355 697
rect 167 697 201 790
rect 351 743 431 777
rect 489 743 523 823
rect 259 774 293 790
rect 351 777 385 790
rect 427 823 443 857
rect 477 823 523 857
rect 167 824 201 858
rect 259 824 293 858
rect 351 824 385 858
rect 167 892 201 908
rect 259 892 293 943
rect 351 892 385 908
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 305 977
rect 339 943 397 977
rect 431 943 489 977
rect 523 943 552 977
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 75 583 109 617
rect 259 583 293 617
rect 29 943 63 977
rect 121 943 155 977
rect 213 943 247 977
rect 305 943 339 977
rect 397 943 431 977
rect 489 943 523 977
<< metal1 >>
rect 0 -48 552 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 17 552 48
rect 63 577 121 583
rect 247 577 305 583
rect 63 583 75 617
rect 109 583 121 586
rect 247 583 259 586
rect 293 583 305 617
rect 109 586 259 614
rect 109 614 121 617
rect 247 614 259 617
rect 63 617 121 623
rect 247 617 305 623
rect 0 912 552 943
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 305 977
rect 339 943 397 977
rect 431 943 489 977
rect 523 943 552 977
rect 0 977 552 1008
<< labels >>
flabel locali s 489 743 523 857 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 305 423 339 537 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 305 263 339 377 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 29 263 63 377 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 213 663 339 697 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel locali s 397 423 431 537 0 FreeSans 200 0 0 0 X_N
port 6 nsew signal output
flabel metal1 s 0 912 552 1008 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power inout
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 8 nsew ground inout
flabel nwell s 0 308 552 960 0 FreeSans 200 0 0 0 VPB
port 9 nsew power inout
flabel pwell s 0 0 552 268 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 552 960
string LEFclass CORE
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 552 310
string MASKHINTS_PSDM 0 310 552 960
<< end >>

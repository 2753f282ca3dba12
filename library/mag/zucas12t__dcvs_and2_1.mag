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
rect 146 777 176 905
rect 284 777 314 905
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
rect 67 777 146 790
rect 176 777 284 790
rect 314 777 393 790
rect 67 790 75 824
rect 109 790 146 824
rect 176 790 213 824
rect 247 790 284 824
rect 314 790 351 824
rect 385 790 393 824
rect 67 824 146 858
rect 176 824 284 858
rect 314 824 393 858
rect 67 858 75 892
rect 109 858 146 892
rect 176 858 213 892
rect 247 858 284 892
rect 314 858 351 892
rect 385 858 393 892
rect 67 892 146 905
rect 176 892 284 905
rect 314 892 393 905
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
rect 75 790 109 824
rect 213 790 247 824
rect 351 790 385 824
rect 75 858 109 892
rect 213 858 247 892
rect 351 858 385 892
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 123 223 153 253
rect 215 223 245 413
rect 307 223 337 253
rect 399 223 429 653
rect 59 253 153 263
rect 289 253 355 263
rect 59 263 75 297
rect 109 263 153 297
rect 289 263 305 297
rect 339 263 355 297
rect 59 297 153 307
rect 289 297 355 307
rect 215 413 309 423
rect 215 423 259 457
rect 293 423 309 457
rect 215 457 309 467
rect 59 493 176 503
rect 59 503 75 537
rect 109 503 176 537
rect 59 537 176 547
rect 146 547 176 777
rect 272 567 326 583
rect 272 583 282 617
rect 316 583 326 617
rect 272 617 326 633
rect 284 633 314 777
rect 399 653 493 663
rect 399 663 443 697
rect 477 663 493 697
rect 399 697 493 707
rect 146 905 176 931
rect 284 905 314 931
<< polycont >>
rect 75 263 109 297
rect 305 263 339 297
rect 259 423 293 457
rect 75 503 109 537
rect 282 583 316 617
rect 443 663 477 697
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
rect 167 190 201 503
rect 259 190 293 206
rect 351 190 385 206
rect 443 190 477 583
rect 59 263 75 297
rect 109 263 125 297
rect 289 263 305 297
rect 339 263 355 297
rect 243 423 259 457
rect 293 423 309 457
rect 59 503 75 537
rect 109 503 125 537
rect 351 537 385 790
rect 282 567 316 583
rect 75 617 109 790
rect 282 617 316 633
rect 427 663 443 697
rect 477 663 493 697
rect 213 774 247 790
rect 75 824 109 858
rect 213 824 247 858
rect 351 824 385 858
rect 75 892 109 908
rect 213 892 247 943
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
rect 75 263 109 297
rect 305 263 339 297
rect 259 423 293 457
rect 75 503 109 537
rect 167 503 201 537
rect 351 503 385 537
rect 75 583 109 617
rect 282 583 316 617
rect 443 583 477 617
rect 443 663 477 697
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
rect 17 257 167 263
rect 201 257 351 263
rect 17 263 75 297
rect 109 263 167 297
rect 201 263 305 297
rect 339 263 351 297
rect 17 297 167 309
rect 201 297 351 309
rect 201 417 351 423
rect 201 423 259 457
rect 293 423 351 457
rect 201 457 351 469
rect 63 497 397 503
rect 63 503 75 537
rect 109 503 167 537
rect 201 503 351 537
rect 385 503 397 537
rect 63 537 397 549
rect 63 577 489 583
rect 63 583 75 617
rect 109 583 282 617
rect 316 583 443 617
rect 477 583 489 617
rect 63 617 489 629
rect 385 657 535 663
rect 385 663 443 697
rect 477 663 535 697
rect 385 697 535 709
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
flabel metal1 s 385 657 535 709 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 201 417 351 469 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal1 s 201 257 351 309 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel metal1 s 17 257 167 309 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel metal1 s 63 497 397 549 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel metal1 s 63 577 489 629 0 FreeSans 200 0 0 0 X_N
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

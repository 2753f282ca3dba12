magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 308 736 960
<< pwell >>
rect 0 0 736 268
<< nmos >>
rect 123 47 153 223
rect 215 47 245 223
rect 307 47 337 223
rect 399 47 429 223
<< pmos >>
rect 376 829 406 913
rect 514 829 544 913
<< ndiff >>
rect 67 47 123 84
rect 153 47 215 84
rect 245 47 307 84
rect 337 47 399 84
rect 429 47 485 84
rect 67 84 75 118
rect 109 84 123 118
rect 153 84 167 118
rect 201 84 215 118
rect 245 84 259 118
rect 293 84 307 118
rect 337 84 351 118
rect 385 84 399 118
rect 429 84 443 118
rect 477 84 485 118
rect 67 118 123 152
rect 153 118 215 152
rect 245 118 307 152
rect 337 118 399 152
rect 429 118 485 152
rect 67 152 75 186
rect 109 152 123 186
rect 153 152 167 186
rect 201 152 215 186
rect 245 152 259 186
rect 293 152 307 186
rect 337 152 351 186
rect 385 152 399 186
rect 429 152 443 186
rect 477 152 485 186
rect 67 186 123 223
rect 153 186 215 223
rect 245 186 307 223
rect 337 186 399 223
rect 429 186 485 223
<< pdiff >>
rect 297 829 376 854
rect 406 829 514 854
rect 544 829 623 854
rect 297 854 305 888
rect 339 854 376 888
rect 406 854 443 888
rect 477 854 514 888
rect 544 854 581 888
rect 615 854 623 888
rect 297 888 376 913
rect 406 888 514 913
rect 544 888 623 913
<< ndiffc >>
rect 75 84 109 118
rect 167 84 201 118
rect 259 84 293 118
rect 351 84 385 118
rect 443 84 477 118
rect 75 152 109 186
rect 167 152 201 186
rect 259 152 293 186
rect 351 152 385 186
rect 443 152 477 186
<< pdiffc >>
rect 305 854 339 888
rect 443 854 477 888
rect 581 854 615 888
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 123 223 153 253
rect 215 223 245 653
rect 307 223 337 253
rect 399 223 429 413
rect 59 253 153 263
rect 289 253 355 263
rect 59 263 75 297
rect 109 263 153 295
rect 289 263 305 297
rect 339 263 355 297
rect 109 295 125 297
rect 59 297 125 307
rect 289 297 355 307
rect 335 413 429 423
rect 335 423 351 457
rect 385 423 429 455
rect 385 455 401 457
rect 335 457 401 467
rect 542 493 608 503
rect 542 503 558 505
rect 592 503 608 537
rect 514 505 558 537
rect 514 537 608 547
rect 514 547 544 829
rect 404 573 470 583
rect 404 583 420 585
rect 454 583 470 617
rect 376 585 420 617
rect 376 617 470 627
rect 376 627 406 829
rect 197 653 263 663
rect 197 663 213 697
rect 247 663 263 697
rect 197 697 263 707
rect 376 913 406 939
rect 514 913 544 939
<< polycont >>
rect 75 263 109 297
rect 305 263 339 297
rect 351 423 385 457
rect 558 503 592 537
rect 420 583 454 617
rect 213 663 247 697
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 75 17 109 84
rect 259 17 293 84
rect 167 68 201 84
rect 351 68 385 84
rect 443 68 477 84
rect 75 118 109 152
rect 167 118 201 152
rect 259 118 293 152
rect 351 118 385 152
rect 443 118 477 152
rect 75 186 109 202
rect 167 186 201 583
rect 259 186 293 202
rect 351 186 385 202
rect 443 186 477 503
rect 59 263 75 297
rect 109 263 125 297
rect 289 263 305 297
rect 339 263 355 297
rect 335 423 351 457
rect 385 423 401 457
rect 542 503 558 537
rect 592 503 608 537
rect 305 537 339 854
rect 404 583 420 617
rect 454 583 470 617
rect 581 617 615 854
rect 197 663 213 697
rect 247 663 263 697
rect 443 838 477 854
rect 305 888 339 904
rect 443 888 477 943
rect 581 888 615 904
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 305 977
rect 339 943 397 977
rect 431 943 489 977
rect 523 943 581 977
rect 615 943 673 977
rect 707 943 736 977
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 75 263 109 297
rect 305 263 339 297
rect 351 423 385 457
rect 305 503 339 537
rect 443 503 477 537
rect 558 503 592 537
rect 167 583 201 617
rect 420 583 454 617
rect 581 583 615 617
rect 213 663 247 697
rect 29 943 63 977
rect 121 943 155 977
rect 213 943 247 977
rect 305 943 339 977
rect 397 943 431 977
rect 489 943 523 977
rect 581 943 615 977
rect 673 943 707 977
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 17 736 48
rect 17 257 167 263
rect 201 257 351 263
rect 17 263 75 297
rect 109 263 167 297
rect 201 263 305 297
rect 339 263 351 297
rect 17 297 167 309
rect 201 297 351 309
rect 293 417 443 423
rect 293 423 351 457
rect 385 423 443 457
rect 293 457 443 469
rect 293 497 604 503
rect 293 503 305 537
rect 339 503 443 537
rect 477 503 558 537
rect 592 503 604 537
rect 293 537 604 549
rect 155 577 627 583
rect 155 583 167 617
rect 201 583 420 617
rect 454 583 581 617
rect 615 583 627 617
rect 155 617 627 629
rect 109 657 259 663
rect 109 663 213 697
rect 247 663 259 697
rect 109 697 259 709
rect 0 912 736 943
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 305 977
rect 339 943 397 977
rect 431 943 489 977
rect 523 943 581 977
rect 615 943 673 977
rect 707 943 736 977
rect 0 977 736 1008
<< labels >>
flabel metal1 s 293 417 443 469 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 109 657 259 709 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal1 s 201 257 351 309 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel metal1 s 17 257 167 309 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel metal1 s 155 577 627 629 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel metal1 s 293 497 604 549 0 FreeSans 200 0 0 0 X_N
port 6 nsew signal output
flabel metal1 s 0 912 736 1008 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power inout
flabel metal1 s 0 -48 736 48 0 FreeSans 200 0 0 0 VGND
port 8 nsew ground inout
flabel nwell s 0 308 736 960 0 FreeSans 200 0 0 0 VPB
port 9 nsew power inout
flabel pwell s 0 0 736 268 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 736 960
string LEFclass CORE
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 736 310
string MASKHINTS_PSDM 0 310 736 960
<< end >>

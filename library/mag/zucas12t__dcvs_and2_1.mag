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
rect 376 777 406 905
rect 514 777 544 905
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
rect 297 777 376 790
rect 406 777 514 790
rect 544 777 623 790
rect 297 790 305 824
rect 339 790 376 824
rect 406 790 443 824
rect 477 790 514 824
rect 544 790 581 824
rect 615 790 623 824
rect 297 824 376 858
rect 406 824 514 858
rect 544 824 623 858
rect 297 858 305 892
rect 339 858 376 892
rect 406 858 443 892
rect 477 858 514 892
rect 544 858 581 892
rect 615 858 623 892
rect 297 892 376 905
rect 406 892 514 905
rect 544 892 623 905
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
rect 305 790 339 824
rect 443 790 477 824
rect 581 790 615 824
rect 305 858 339 892
rect 443 858 477 892
rect 581 858 615 892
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
rect 514 547 544 777
rect 404 573 470 583
rect 404 583 420 585
rect 454 583 470 617
rect 376 585 420 617
rect 376 617 470 627
rect 376 627 406 777
rect 197 653 263 663
rect 197 663 213 697
rect 247 663 263 697
rect 197 697 263 707
rect 376 905 406 931
rect 514 905 544 931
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
rect 167 190 201 583
rect 259 190 293 206
rect 351 190 385 206
rect 443 190 477 503
rect 59 263 75 297
rect 109 263 125 297
rect 289 263 305 297
rect 339 263 355 297
rect 335 423 351 457
rect 385 423 401 457
rect 542 503 558 537
rect 592 503 608 537
rect 305 537 339 790
rect 404 583 420 617
rect 454 583 470 617
rect 581 617 615 790
rect 197 663 213 697
rect 247 663 263 697
rect 443 774 477 790
rect 305 824 339 858
rect 443 824 477 858
rect 581 824 615 858
rect 305 892 339 908
rect 443 892 477 943
rect 581 892 615 908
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

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 308 1012 960
<< pwell >>
rect 0 0 1012 268
<< nmos >>
rect 123 47 153 232
rect 215 47 245 232
rect 307 47 337 232
rect 399 47 429 232
rect 537 47 567 207
rect 629 47 659 207
rect 721 47 751 207
rect 813 47 843 207
<< pmos >>
rect 399 641 429 913
rect 491 641 521 913
<< ndiff >>
rect 67 47 123 92
rect 153 47 215 92
rect 245 47 307 92
rect 337 47 399 92
rect 429 47 537 80
rect 567 47 629 80
rect 659 47 721 80
rect 751 47 813 80
rect 843 47 899 80
rect 429 80 489 114
rect 523 80 537 114
rect 567 80 581 114
rect 615 80 629 114
rect 659 80 673 114
rect 707 80 721 114
rect 751 80 765 114
rect 799 80 813 114
rect 843 80 857 114
rect 891 80 899 114
rect 67 92 75 126
rect 109 92 123 126
rect 153 92 167 126
rect 201 92 215 126
rect 245 92 259 126
rect 293 92 307 126
rect 337 92 351 126
rect 385 92 399 126
rect 429 114 537 148
rect 567 114 629 148
rect 659 114 721 148
rect 751 114 813 148
rect 843 114 899 148
rect 67 126 123 160
rect 153 126 215 160
rect 245 126 307 160
rect 337 126 399 160
rect 429 148 489 182
rect 523 148 537 182
rect 567 148 581 182
rect 615 148 629 182
rect 659 148 673 182
rect 707 148 721 182
rect 751 148 765 182
rect 799 148 813 182
rect 843 148 857 182
rect 891 148 899 182
rect 67 160 75 194
rect 109 160 123 194
rect 153 160 167 194
rect 201 160 215 194
rect 245 160 259 194
rect 293 160 307 194
rect 337 160 351 194
rect 385 160 399 194
rect 429 182 537 207
rect 567 182 629 207
rect 659 182 721 207
rect 751 182 813 207
rect 843 182 899 207
rect 67 194 123 232
rect 153 194 215 232
rect 245 194 307 232
rect 337 194 399 232
rect 429 207 522 232
<< pdiff >>
rect 343 641 399 654
rect 429 641 491 654
rect 521 641 577 654
rect 343 654 351 688
rect 385 654 399 688
rect 429 654 443 688
rect 477 654 491 688
rect 521 654 535 688
rect 569 654 577 688
rect 343 688 399 722
rect 429 688 491 722
rect 521 688 577 722
rect 343 722 351 756
rect 385 722 399 756
rect 429 722 443 756
rect 477 722 491 756
rect 521 722 535 756
rect 569 722 577 756
rect 343 756 399 790
rect 429 756 491 790
rect 521 756 577 790
rect 343 790 351 824
rect 385 790 399 824
rect 429 790 443 824
rect 477 790 491 824
rect 521 790 535 824
rect 569 790 577 824
rect 343 824 399 858
rect 429 824 491 858
rect 521 824 577 858
rect 343 858 351 892
rect 385 858 399 892
rect 429 858 443 892
rect 477 858 491 892
rect 521 858 535 892
rect 569 858 577 892
rect 343 892 399 913
rect 429 892 491 913
rect 521 892 577 913
<< ndiffc >>
rect 489 80 523 114
rect 581 80 615 114
rect 673 80 707 114
rect 765 80 799 114
rect 857 80 891 114
rect 75 92 109 126
rect 167 92 201 126
rect 259 92 293 126
rect 351 92 385 126
rect 489 148 523 182
rect 581 148 615 182
rect 673 148 707 182
rect 765 148 799 182
rect 857 148 891 182
rect 75 160 109 194
rect 167 160 201 194
rect 259 160 293 194
rect 351 160 385 194
<< pdiffc >>
rect 351 654 385 688
rect 443 654 477 688
rect 535 654 569 688
rect 351 722 385 756
rect 443 722 477 756
rect 535 722 569 756
rect 351 790 385 824
rect 443 790 477 824
rect 535 790 569 824
rect 351 858 385 892
rect 443 858 477 892
rect 535 858 569 892
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 537 21 567 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 537 207 567 333
rect 629 207 659 345
rect 721 207 751 333
rect 813 207 843 333
rect 123 232 153 333
rect 215 232 245 345
rect 307 232 337 345
rect 399 232 429 333
rect 59 333 153 343
rect 381 333 447 343
rect 519 333 585 343
rect 721 333 843 343
rect 59 343 75 377
rect 109 343 153 375
rect 381 343 397 377
rect 431 343 447 377
rect 519 343 535 377
rect 569 343 585 345
rect 721 343 765 375
rect 799 343 843 375
rect 215 345 337 375
rect 569 345 659 375
rect 109 375 125 377
rect 215 375 245 425
rect 569 375 585 377
rect 749 375 765 377
rect 799 375 815 377
rect 59 377 125 387
rect 381 377 447 387
rect 519 377 585 387
rect 749 377 815 387
rect 169 425 245 455
rect 169 455 199 493
rect 105 493 199 503
rect 335 493 401 503
rect 473 493 539 503
rect 105 503 121 537
rect 155 503 199 535
rect 335 503 351 537
rect 385 503 401 505
rect 473 503 489 537
rect 523 503 539 537
rect 385 505 429 537
rect 155 535 171 537
rect 105 537 171 547
rect 335 537 429 547
rect 473 537 539 547
rect 399 547 429 641
rect 491 547 521 641
rect 399 913 429 939
rect 491 913 521 939
<< polycont >>
rect 75 343 109 377
rect 397 343 431 377
rect 535 343 569 377
rect 765 343 799 377
rect 121 503 155 537
rect 351 503 385 537
rect 489 503 523 537
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 75 17 109 92
rect 489 17 523 80
rect 673 17 707 80
rect 857 17 891 80
rect 581 64 615 80
rect 765 64 799 80
rect 167 76 201 92
rect 259 76 293 92
rect 351 76 385 92
rect 489 114 523 148
rect 581 114 615 148
rect 673 114 707 148
rect 765 114 799 148
rect 857 114 891 148
rect 75 126 109 160
rect 259 126 293 160
rect 167 137 201 160
rect 351 137 385 160
rect 489 182 523 198
rect 581 182 615 263
rect 673 182 707 198
rect 765 182 799 263
rect 857 182 891 198
rect 75 194 109 210
rect 167 194 201 210
rect 259 194 293 423
rect 351 194 385 210
rect 489 263 523 343
rect 581 263 799 297
rect 627 297 661 503
rect 29 343 75 377
rect 109 343 167 377
rect 385 343 397 377
rect 431 343 447 377
rect 489 343 535 377
rect 569 343 585 377
rect 749 343 765 377
rect 799 343 815 377
rect 765 377 799 457
rect 121 423 155 503
rect 259 423 523 457
rect 259 457 293 663
rect 489 457 523 503
rect 105 503 121 537
rect 155 503 171 537
rect 335 503 351 537
rect 385 503 397 537
rect 473 503 489 537
rect 523 503 539 537
rect 615 503 661 537
rect 627 537 661 663
rect 351 638 385 654
rect 443 638 477 654
rect 535 638 569 654
rect 259 663 351 688
rect 569 663 661 688
rect 259 688 385 697
rect 443 688 477 722
rect 535 688 661 697
rect 351 697 385 722
rect 535 697 569 722
rect 351 756 385 790
rect 443 756 477 790
rect 535 756 569 790
rect 351 824 385 858
rect 443 824 477 858
rect 535 824 569 858
rect 351 892 385 908
rect 443 892 477 943
rect 535 892 569 908
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 305 977
rect 339 943 397 977
rect 431 943 489 977
rect 523 943 581 977
rect 615 943 673 977
rect 707 943 765 977
rect 799 943 857 977
rect 891 943 949 977
rect 983 943 1012 977
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 167 103 201 137
rect 351 103 385 137
rect 167 343 201 377
rect 351 343 385 377
rect 397 503 431 537
rect 581 503 615 537
rect 29 943 63 977
rect 121 943 155 977
rect 213 943 247 977
rect 305 943 339 977
rect 397 943 431 977
rect 489 943 523 977
rect 581 943 615 977
rect 673 943 707 977
rect 765 943 799 977
rect 857 943 891 977
rect 949 943 983 977
<< metal1 >>
rect 0 -48 1012 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 17 1012 48
rect 155 97 213 103
rect 339 97 397 103
rect 155 103 167 137
rect 201 103 213 106
rect 339 103 351 106
rect 385 103 397 137
rect 201 106 351 134
rect 201 134 213 137
rect 339 134 351 137
rect 155 137 213 143
rect 339 137 397 143
rect 155 337 213 343
rect 339 337 397 343
rect 155 343 167 377
rect 201 343 213 346
rect 339 343 351 346
rect 385 343 397 377
rect 201 346 351 374
rect 201 374 213 377
rect 339 374 351 377
rect 155 377 213 383
rect 339 377 397 383
rect 385 497 443 503
rect 569 497 627 503
rect 385 503 397 537
rect 431 503 443 506
rect 569 503 581 506
rect 615 503 627 537
rect 431 506 581 534
rect 431 534 443 537
rect 569 534 581 537
rect 385 537 443 543
rect 569 537 627 543
rect 0 912 1012 943
rect 0 943 29 977
rect 63 943 121 977
rect 155 943 213 977
rect 247 943 305 977
rect 339 943 397 977
rect 431 943 489 977
rect 523 943 581 977
rect 615 943 673 977
rect 707 943 765 977
rect 799 943 857 977
rect 891 943 949 977
rect 983 943 1012 977
rect 0 977 1012 1008
<< labels >>
flabel locali s 121 423 155 537 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 765 343 799 457 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 29 343 155 377 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 489 263 523 377 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 581 183 615 297 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel locali s 305 423 431 457 0 FreeSans 200 0 0 0 X_N
port 6 nsew signal output
flabel metal1 s 0 912 1012 1008 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power inout
flabel metal1 s 0 -48 1012 48 0 FreeSans 200 0 0 0 VGND
port 8 nsew ground inout
flabel nwell s 0 308 1012 960 0 FreeSans 200 0 0 0 VPB
port 9 nsew power inout
flabel pwell s 0 0 1012 268 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 1012 960
string LEFclass CORE
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1012 310
string MASKHINTS_PSDM 0 310 1012 960
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 308 1288 960
<< pwell >>
rect 0 0 1288 268
<< nmos >>
rect 123 47 153 232
rect 215 47 245 232
rect 307 47 337 232
rect 399 47 429 232
rect 491 47 521 232
rect 583 47 613 232
rect 675 47 705 232
rect 767 47 797 232
rect 859 47 889 232
rect 951 47 981 232
rect 1043 47 1073 232
rect 1135 47 1165 232
<< pmos >>
rect 583 617 613 913
rect 675 617 705 913
<< ndiff >>
rect 67 47 123 92
rect 153 47 215 92
rect 245 47 307 92
rect 337 47 399 92
rect 429 47 491 92
rect 521 47 583 92
rect 613 47 675 92
rect 705 47 767 92
rect 797 47 859 92
rect 889 47 951 92
rect 981 47 1043 92
rect 1073 47 1135 92
rect 1165 47 1221 92
rect 67 92 75 126
rect 109 92 123 126
rect 153 92 167 126
rect 201 92 215 126
rect 245 92 259 126
rect 293 92 307 126
rect 337 92 351 126
rect 385 92 399 126
rect 429 92 443 126
rect 477 92 491 126
rect 521 92 535 126
rect 569 92 583 126
rect 613 92 627 126
rect 661 92 675 126
rect 705 92 719 126
rect 753 92 767 126
rect 797 92 811 126
rect 845 92 859 126
rect 889 92 903 126
rect 937 92 951 126
rect 981 92 995 126
rect 1029 92 1043 126
rect 1073 92 1087 126
rect 1121 92 1135 126
rect 1165 92 1179 126
rect 1213 92 1221 126
rect 67 126 123 160
rect 153 126 215 160
rect 245 126 307 160
rect 337 126 399 160
rect 429 126 491 160
rect 521 126 583 160
rect 613 126 675 160
rect 705 126 767 160
rect 797 126 859 160
rect 889 126 951 160
rect 981 126 1043 160
rect 1073 126 1135 160
rect 1165 126 1221 160
rect 67 160 75 194
rect 109 160 123 194
rect 153 160 167 194
rect 201 160 215 194
rect 245 160 259 194
rect 293 160 307 194
rect 337 160 351 194
rect 385 160 399 194
rect 429 160 443 194
rect 477 160 491 194
rect 521 160 535 194
rect 569 160 583 194
rect 613 160 627 194
rect 661 160 675 194
rect 705 160 719 194
rect 753 160 767 194
rect 797 160 811 194
rect 845 160 859 194
rect 889 160 903 194
rect 937 160 951 194
rect 981 160 995 194
rect 1029 160 1043 194
rect 1073 160 1087 194
rect 1121 160 1135 194
rect 1165 160 1179 194
rect 1213 160 1221 194
rect 67 194 123 232
rect 153 194 215 232
rect 245 194 307 232
rect 337 194 399 232
rect 429 194 491 232
rect 521 194 583 232
rect 613 194 675 232
rect 705 194 767 232
rect 797 194 859 232
rect 889 194 951 232
rect 981 194 1043 232
rect 1073 194 1135 232
rect 1165 194 1221 232
<< pdiff >>
rect 527 617 583 642
rect 613 617 675 642
rect 705 617 761 642
rect 527 642 535 676
rect 569 642 583 676
rect 613 642 627 676
rect 661 642 675 676
rect 705 642 719 676
rect 753 642 761 676
rect 527 676 583 710
rect 613 676 675 710
rect 705 676 761 710
rect 527 710 535 744
rect 569 710 583 744
rect 613 710 627 744
rect 661 710 675 744
rect 705 710 719 744
rect 753 710 761 744
rect 527 744 583 778
rect 613 744 675 778
rect 705 744 761 778
rect 527 778 535 812
rect 569 778 583 812
rect 613 778 627 812
rect 661 778 675 812
rect 705 778 719 812
rect 753 778 761 812
rect 527 812 583 846
rect 613 812 675 846
rect 705 812 761 846
rect 527 846 535 880
rect 569 846 583 880
rect 613 846 627 880
rect 661 846 675 880
rect 705 846 719 880
rect 753 846 761 880
rect 527 880 583 913
rect 613 880 675 913
rect 705 880 761 913
<< ndiffc >>
rect 75 92 109 126
rect 167 92 201 126
rect 259 92 293 126
rect 351 92 385 126
rect 443 92 477 126
rect 535 92 569 126
rect 627 92 661 126
rect 719 92 753 126
rect 811 92 845 126
rect 903 92 937 126
rect 995 92 1029 126
rect 1087 92 1121 126
rect 1179 92 1213 126
rect 75 160 109 194
rect 167 160 201 194
rect 259 160 293 194
rect 351 160 385 194
rect 443 160 477 194
rect 535 160 569 194
rect 627 160 661 194
rect 719 160 753 194
rect 811 160 845 194
rect 903 160 937 194
rect 995 160 1029 194
rect 1087 160 1121 194
rect 1179 160 1213 194
<< pdiffc >>
rect 535 642 569 676
rect 627 642 661 676
rect 719 642 753 676
rect 535 710 569 744
rect 627 710 661 744
rect 719 710 753 744
rect 535 778 569 812
rect 627 778 661 812
rect 719 778 753 812
rect 535 846 569 880
rect 627 846 661 880
rect 719 846 753 880
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 123 232 153 333
rect 215 232 245 345
rect 307 232 337 345
rect 399 232 429 425
rect 491 232 521 333
rect 583 232 613 345
rect 675 232 705 333
rect 767 232 797 505
rect 859 232 889 333
rect 951 232 981 573
rect 1043 232 1073 493
rect 1135 232 1165 333
rect 105 333 171 343
rect 473 333 539 343
rect 657 333 723 343
rect 841 333 907 343
rect 1117 333 1183 343
rect 105 343 121 377
rect 155 343 171 377
rect 473 343 489 377
rect 523 343 539 345
rect 657 343 673 377
rect 707 343 723 377
rect 841 343 857 377
rect 891 343 907 377
rect 1117 343 1133 377
rect 1167 343 1183 377
rect 215 345 337 375
rect 523 345 613 375
rect 215 375 245 573
rect 523 375 539 377
rect 105 377 171 387
rect 473 377 539 387
rect 657 377 723 387
rect 841 377 907 387
rect 1117 377 1183 387
rect 123 387 153 745
rect 353 425 429 455
rect 353 455 383 505
rect 657 493 723 503
rect 1025 493 1091 503
rect 657 503 673 537
rect 707 503 723 537
rect 1025 503 1041 537
rect 1075 503 1091 537
rect 307 505 383 535
rect 445 505 613 535
rect 767 505 843 535
rect 307 535 337 745
rect 445 535 493 573
rect 583 535 613 617
rect 813 535 843 585
rect 657 537 723 547
rect 1025 537 1091 547
rect 675 547 705 617
rect 197 573 263 583
rect 427 573 493 583
rect 887 573 981 583
rect 197 583 213 617
rect 247 583 263 617
rect 427 583 443 617
rect 477 583 493 617
rect 887 583 903 585
rect 937 583 981 615
rect 813 585 903 615
rect 887 615 903 617
rect 937 615 953 617
rect 197 617 263 627
rect 427 617 493 627
rect 887 617 953 627
rect 123 745 337 775
rect 583 913 613 939
rect 675 913 705 939
<< polycont >>
rect 121 343 155 377
rect 489 343 523 377
rect 673 343 707 377
rect 857 343 891 377
rect 1133 343 1167 377
rect 673 503 707 537
rect 1041 503 1075 537
rect 213 583 247 617
rect 443 583 477 617
rect 903 583 937 617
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 75 17 109 92
rect 443 17 477 92
rect 627 17 661 92
rect 1179 17 1213 92
rect 167 76 201 92
rect 259 76 293 92
rect 351 76 385 92
rect 535 76 569 92
rect 719 76 753 92
rect 811 76 845 92
rect 903 76 937 92
rect 995 76 1029 92
rect 1087 76 1121 92
rect 75 126 109 160
rect 167 126 201 160
rect 351 126 385 160
rect 443 126 477 160
rect 627 126 661 160
rect 811 126 845 160
rect 995 126 1029 160
rect 1179 126 1213 160
rect 259 137 293 160
rect 535 137 569 160
rect 719 137 753 160
rect 903 137 937 160
rect 1087 137 1121 160
rect 75 194 109 210
rect 167 194 201 263
rect 259 194 293 210
rect 351 194 385 263
rect 443 194 477 210
rect 535 194 569 210
rect 627 194 661 210
rect 719 194 753 210
rect 811 194 845 263
rect 903 194 937 210
rect 995 194 1029 263
rect 1087 194 1121 210
rect 1179 194 1213 210
rect 167 263 385 297
rect 765 263 1029 297
rect 765 297 799 503
rect 673 327 707 343
rect 1133 327 1167 343
rect 105 343 121 377
rect 155 343 171 377
rect 397 343 489 377
rect 523 343 539 377
rect 841 343 857 377
rect 891 343 907 377
rect 983 343 1133 377
rect 121 377 155 457
rect 397 377 431 457
rect 673 377 707 393
rect 857 377 891 423
rect 1133 377 1167 393
rect 857 423 1075 457
rect 1041 457 1075 503
rect 673 487 707 503
rect 213 503 247 583
rect 569 503 673 537
rect 765 503 845 537
rect 949 503 983 567
rect 1025 503 1041 537
rect 1075 503 1091 537
rect 535 537 569 642
rect 673 537 707 553
rect 811 537 845 663
rect 443 567 477 583
rect 903 567 983 583
rect 197 583 213 617
rect 247 583 263 617
rect 937 583 983 617
rect 443 617 477 663
rect 903 617 937 633
rect 627 626 661 642
rect 719 626 753 642
rect 753 663 845 697
rect 535 676 569 710
rect 627 676 661 710
rect 719 697 753 710
rect 535 744 569 778
rect 627 744 661 778
rect 719 744 753 778
rect 535 812 569 846
rect 627 812 661 846
rect 719 812 753 846
rect 535 880 569 896
rect 627 880 661 943
rect 719 880 753 896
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
rect 983 943 1041 977
rect 1075 943 1133 977
rect 1167 943 1225 977
rect 1259 943 1288 977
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 259 103 293 137
rect 535 103 569 137
rect 719 103 753 137
rect 903 103 937 137
rect 1087 103 1121 137
rect 673 343 707 377
rect 949 343 983 377
rect 535 503 569 537
rect 443 663 477 697
rect 719 663 753 697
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
rect 1041 943 1075 977
rect 1133 943 1167 977
rect 1225 943 1259 977
<< metal1 >>
rect 0 -48 1288 -17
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 0 17 1288 48
rect 247 97 305 103
rect 523 97 581 103
rect 707 97 765 103
rect 891 97 949 103
rect 1075 97 1133 103
rect 247 103 259 137
rect 293 103 305 106
rect 523 103 535 106
rect 569 103 581 137
rect 707 103 719 137
rect 753 103 765 106
rect 891 103 903 106
rect 937 103 949 106
rect 1075 103 1087 106
rect 1121 103 1133 137
rect 293 106 535 134
rect 753 106 903 134
rect 937 106 1087 134
rect 293 134 305 137
rect 523 134 535 137
rect 753 134 765 137
rect 891 134 903 137
rect 937 134 949 137
rect 1075 134 1087 137
rect 247 137 305 143
rect 523 137 581 143
rect 707 137 765 143
rect 891 137 949 143
rect 1075 137 1133 143
rect 538 143 566 497
rect 661 337 719 343
rect 937 337 995 343
rect 661 343 673 377
rect 707 343 719 346
rect 937 343 949 346
rect 983 343 995 377
rect 707 346 949 374
rect 707 374 719 377
rect 937 374 949 377
rect 661 377 719 383
rect 937 377 995 383
rect 523 497 581 503
rect 523 503 535 537
rect 569 503 581 537
rect 523 537 581 543
rect 431 657 489 663
rect 707 657 765 663
rect 431 663 443 697
rect 477 663 489 666
rect 707 663 719 666
rect 753 663 765 697
rect 477 666 719 694
rect 477 694 489 697
rect 707 694 719 697
rect 431 697 489 703
rect 707 697 765 703
rect 0 912 1288 943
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
rect 983 943 1041 977
rect 1075 943 1133 977
rect 1167 943 1225 977
rect 1259 943 1288 977
rect 0 977 1288 1008
<< labels >>
flabel locali s 213 503 247 617 0 FreeSans 200 0 0 0 A1
port 1 nsew signal input
flabel locali s 949 503 983 617 0 FreeSans 200 0 0 0 A1_N
port 2 nsew signal input
flabel locali s 121 343 155 457 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 857 423 983 457 0 FreeSans 200 0 0 0 A2_N
port 4 nsew signal input
flabel locali s 397 343 431 457 0 FreeSans 200 0 0 0 B1
port 5 nsew signal input
flabel locali s 949 343 1075 377 0 FreeSans 200 0 0 0 B1_N
port 6 nsew signal input
flabel locali s 765 263 891 297 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
flabel locali s 581 503 707 537 0 FreeSans 200 0 0 0 X_N
port 8 nsew signal output
flabel metal1 s 0 912 1288 1008 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power inout
flabel metal1 s 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground inout
flabel nwell s 0 308 1288 960 0 FreeSans 200 0 0 0 VPB
port 11 nsew power inout
flabel pwell s 0 0 1288 268 0 FreeSans 200 0 0 0 VNB
port 12 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 1288 960
string LEFclass CORE
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1288 310
string MASKHINTS_PSDM 0 310 1288 960
<< end >>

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
rect 583 641 613 913
rect 675 641 705 913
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
rect 527 641 583 654
rect 613 641 675 654
rect 705 641 761 654
rect 527 654 535 688
rect 569 654 583 688
rect 613 654 627 688
rect 661 654 675 688
rect 705 654 719 688
rect 753 654 761 688
rect 527 688 583 722
rect 613 688 675 722
rect 705 688 761 722
rect 527 722 535 756
rect 569 722 583 756
rect 613 722 627 756
rect 661 722 675 756
rect 705 722 719 756
rect 753 722 761 756
rect 527 756 583 790
rect 613 756 675 790
rect 705 756 761 790
rect 527 790 535 824
rect 569 790 583 824
rect 613 790 627 824
rect 661 790 675 824
rect 705 790 719 824
rect 753 790 761 824
rect 527 824 583 858
rect 613 824 675 858
rect 705 824 761 858
rect 527 858 535 892
rect 569 858 583 892
rect 613 858 627 892
rect 661 858 675 892
rect 705 858 719 892
rect 753 858 761 892
rect 527 892 583 913
rect 613 892 675 913
rect 705 892 761 913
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
rect 535 654 569 688
rect 627 654 661 688
rect 719 654 753 688
rect 535 722 569 756
rect 627 722 661 756
rect 719 722 753 756
rect 535 790 569 824
rect 627 790 661 824
rect 719 790 753 824
rect 535 858 569 892
rect 627 858 661 892
rect 719 858 753 892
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
rect 215 232 245 585
rect 307 232 337 333
rect 399 232 429 345
rect 491 232 521 585
rect 583 232 613 333
rect 675 232 705 333
rect 767 232 797 333
rect 859 232 889 425
rect 951 232 981 345
rect 1043 232 1073 345
rect 1135 232 1165 333
rect 105 333 171 343
rect 289 333 355 343
rect 583 333 705 343
rect 749 333 815 343
rect 1117 333 1183 343
rect 105 343 121 377
rect 155 343 171 377
rect 289 343 305 377
rect 339 343 355 345
rect 583 343 627 375
rect 661 343 705 375
rect 749 343 765 377
rect 799 343 815 377
rect 1117 343 1133 377
rect 1167 343 1183 377
rect 339 345 429 375
rect 951 345 1073 375
rect 339 375 355 377
rect 611 375 627 377
rect 661 375 677 377
rect 1043 375 1073 733
rect 105 377 171 387
rect 289 377 355 387
rect 611 377 677 387
rect 749 377 815 387
rect 1117 377 1183 387
rect 859 425 935 455
rect 905 455 935 573
rect 565 493 631 503
rect 565 503 581 537
rect 615 503 631 537
rect 675 505 797 535
rect 675 535 705 641
rect 767 535 797 585
rect 565 537 631 547
rect 583 547 613 641
rect 905 573 999 583
rect 905 583 949 615
rect 983 583 999 617
rect 215 585 521 615
rect 767 585 843 615
rect 215 615 263 653
rect 795 615 843 653
rect 933 615 949 617
rect 933 617 999 627
rect 197 653 263 663
rect 795 653 861 663
rect 197 663 213 697
rect 247 663 263 697
rect 795 663 811 697
rect 845 663 861 697
rect 197 697 263 707
rect 795 697 861 707
rect 1025 733 1091 743
rect 1025 743 1041 777
rect 1075 743 1091 777
rect 1025 777 1091 787
rect 583 913 613 939
rect 675 913 705 939
<< polycont >>
rect 121 343 155 377
rect 305 343 339 377
rect 627 343 661 377
rect 765 343 799 377
rect 1133 343 1167 377
rect 581 503 615 537
rect 949 583 983 617
rect 213 663 247 697
rect 811 663 845 697
rect 1041 743 1075 777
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
rect 811 17 845 92
rect 1179 17 1213 92
rect 167 76 201 92
rect 259 76 293 92
rect 351 76 385 92
rect 443 76 477 92
rect 535 76 569 92
rect 627 76 661 92
rect 719 76 753 92
rect 903 76 937 92
rect 995 76 1029 92
rect 1087 76 1121 92
rect 75 126 109 160
rect 259 126 293 160
rect 351 126 385 160
rect 443 126 477 160
rect 627 126 661 160
rect 811 126 845 160
rect 903 126 937 160
rect 995 126 1029 160
rect 1087 126 1121 160
rect 1179 126 1213 160
rect 167 137 201 160
rect 535 137 569 160
rect 719 137 753 160
rect 75 194 109 210
rect 167 194 201 210
rect 259 194 293 263
rect 443 194 477 263
rect 535 194 569 210
rect 627 194 661 263
rect 719 194 753 210
rect 811 194 845 210
rect 995 194 1029 503
rect 1179 194 1213 210
rect 259 263 477 297
rect 535 263 661 297
rect 753 263 799 297
rect 443 297 477 663
rect 535 297 569 487
rect 765 297 799 343
rect 121 327 155 343
rect 155 343 247 377
rect 289 343 305 377
rect 339 343 355 377
rect 611 343 627 377
rect 661 343 707 377
rect 1117 343 1133 377
rect 1167 343 1183 377
rect 121 377 155 393
rect 213 377 247 503
rect 305 377 339 457
rect 673 377 707 457
rect 765 377 799 393
rect 1133 377 1167 583
rect 535 487 615 503
rect 213 503 351 537
rect 535 503 581 537
rect 615 503 1029 537
rect 581 537 615 553
rect 719 537 753 654
rect 213 583 247 663
rect 933 583 949 617
rect 983 583 1167 617
rect 535 638 569 654
rect 627 638 661 654
rect 197 663 213 697
rect 247 663 263 697
rect 443 663 535 697
rect 795 663 811 697
rect 845 663 861 697
rect 1041 663 1075 743
rect 627 688 661 722
rect 719 688 753 722
rect 535 697 569 722
rect 1025 743 1041 777
rect 1075 743 1091 777
rect 535 756 569 790
rect 627 756 661 790
rect 719 756 753 790
rect 535 824 569 858
rect 627 824 661 858
rect 719 824 753 858
rect 535 892 569 908
rect 627 892 661 943
rect 719 892 753 908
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
rect 167 103 201 137
rect 535 103 569 137
rect 719 103 753 137
rect 351 183 385 217
rect 903 183 937 217
rect 1087 183 1121 217
rect 719 263 753 297
rect 351 503 385 537
rect 535 663 569 697
rect 811 663 845 697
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
rect 155 97 213 103
rect 523 97 581 103
rect 707 97 765 103
rect 155 103 167 137
rect 201 103 213 106
rect 523 103 535 106
rect 569 103 581 106
rect 707 103 719 106
rect 753 103 765 137
rect 201 106 535 134
rect 569 106 719 134
rect 201 134 213 137
rect 523 134 535 137
rect 569 134 581 137
rect 707 134 719 137
rect 155 137 213 143
rect 523 137 581 143
rect 707 137 765 143
rect 339 177 397 183
rect 891 177 949 183
rect 1075 177 1133 183
rect 339 183 351 217
rect 385 183 397 186
rect 891 183 903 186
rect 937 183 949 186
rect 1075 183 1087 186
rect 1121 183 1133 217
rect 385 186 903 214
rect 937 186 1087 214
rect 385 214 397 217
rect 891 214 903 217
rect 937 214 949 217
rect 1075 214 1087 217
rect 339 217 397 223
rect 891 217 949 223
rect 1075 217 1133 223
rect 707 257 765 263
rect 707 263 719 266
rect 753 263 765 297
rect 584 266 719 294
rect 584 294 612 346
rect 707 294 719 297
rect 707 297 765 303
rect 492 346 612 374
rect 492 374 520 506
rect 339 497 397 503
rect 339 503 351 537
rect 385 503 397 506
rect 385 506 520 534
rect 385 534 397 537
rect 339 537 397 543
rect 523 657 581 663
rect 799 657 857 663
rect 523 663 535 697
rect 569 663 581 666
rect 799 663 811 666
rect 845 663 857 697
rect 569 666 811 694
rect 569 694 581 697
rect 799 694 811 697
rect 523 697 581 703
rect 799 697 857 703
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
flabel locali s 673 343 707 457 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 213 583 247 697 0 FreeSans 200 0 0 0 A0_N
port 2 nsew signal input
flabel locali s 1041 663 1075 777 0 FreeSans 200 0 0 0 A1
port 3 nsew signal input
flabel locali s 305 343 339 457 0 FreeSans 200 0 0 0 A1_N
port 4 nsew signal input
flabel locali s 949 583 1075 617 0 FreeSans 200 0 0 0 S
port 5 nsew signal input
flabel locali s 121 343 247 377 0 FreeSans 200 0 0 0 S_N
port 6 nsew signal input
flabel locali s 305 263 431 297 0 FreeSans 200 0 0 0 X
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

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
rect 583 665 613 913
rect 675 665 705 913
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
rect 527 665 583 700
rect 613 665 675 700
rect 705 665 761 700
rect 527 700 535 734
rect 569 700 583 734
rect 613 700 627 734
rect 661 700 675 734
rect 705 700 719 734
rect 753 700 761 734
rect 527 734 583 768
rect 613 734 675 768
rect 705 734 761 768
rect 527 768 535 802
rect 569 768 583 802
rect 613 768 627 802
rect 661 768 675 802
rect 705 768 719 802
rect 753 768 761 802
rect 527 802 583 836
rect 613 802 675 836
rect 705 802 761 836
rect 527 836 535 870
rect 569 836 583 870
rect 613 836 627 870
rect 661 836 675 870
rect 705 836 719 870
rect 753 836 761 870
rect 527 870 583 913
rect 613 870 675 913
rect 705 870 761 913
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
rect 535 700 569 734
rect 627 700 661 734
rect 719 700 753 734
rect 535 768 569 802
rect 627 768 661 802
rect 719 768 753 802
rect 535 836 569 870
rect 627 836 661 870
rect 719 836 753 870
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
rect 307 232 337 333
rect 399 232 429 345
rect 491 232 521 345
rect 583 232 613 425
rect 675 232 705 333
rect 767 232 797 345
rect 859 232 889 345
rect 951 232 981 345
rect 1043 232 1073 345
rect 1135 232 1165 333
rect 105 333 171 343
rect 289 333 355 343
rect 657 333 723 343
rect 1117 333 1183 343
rect 105 343 121 377
rect 155 343 171 377
rect 289 343 305 345
rect 339 343 355 377
rect 657 343 673 377
rect 707 343 723 377
rect 1117 343 1133 377
rect 1167 343 1183 377
rect 215 345 305 375
rect 399 345 521 375
rect 767 345 889 375
rect 951 345 1073 375
rect 289 375 305 377
rect 399 375 429 505
rect 859 375 889 733
rect 1043 375 1073 493
rect 105 377 171 387
rect 289 377 355 387
rect 657 377 723 387
rect 1117 377 1183 387
rect 491 425 613 455
rect 491 455 521 585
rect 703 493 769 503
rect 1025 493 1091 503
rect 703 503 719 505
rect 753 503 769 537
rect 1025 503 1041 537
rect 1075 503 1091 537
rect 307 505 429 535
rect 675 505 719 537
rect 307 535 337 813
rect 675 537 769 547
rect 1025 537 1091 547
rect 675 547 705 665
rect 565 573 631 583
rect 565 583 581 617
rect 615 583 631 617
rect 445 585 521 615
rect 445 615 475 733
rect 565 617 631 627
rect 583 627 613 665
rect 427 733 493 743
rect 841 733 907 743
rect 427 743 443 777
rect 477 743 493 777
rect 841 743 857 777
rect 891 743 907 777
rect 427 777 493 787
rect 841 777 907 787
rect 289 813 355 823
rect 289 823 305 857
rect 339 823 355 857
rect 289 857 355 867
rect 583 913 613 939
rect 675 913 705 939
<< polycont >>
rect 121 343 155 377
rect 305 343 339 377
rect 673 343 707 377
rect 1133 343 1167 377
rect 719 503 753 537
rect 1041 503 1075 537
rect 581 583 615 617
rect 443 743 477 777
rect 857 743 891 777
rect 305 823 339 857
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
rect 627 17 661 92
rect 1179 17 1213 92
rect 167 76 201 92
rect 259 76 293 92
rect 351 76 385 92
rect 443 76 477 92
rect 535 76 569 92
rect 719 76 753 92
rect 811 76 845 92
rect 903 76 937 92
rect 995 76 1029 92
rect 1087 76 1121 92
rect 75 126 109 160
rect 259 126 293 160
rect 443 126 477 160
rect 627 126 661 160
rect 811 126 845 160
rect 995 126 1029 160
rect 1179 126 1213 160
rect 167 137 201 160
rect 351 137 385 160
rect 535 137 569 160
rect 719 137 753 160
rect 903 137 937 160
rect 1087 137 1121 160
rect 75 194 109 210
rect 167 194 201 210
rect 351 194 385 210
rect 443 194 477 503
rect 535 194 569 210
rect 627 194 661 210
rect 719 194 753 210
rect 903 194 937 210
rect 995 194 1029 343
rect 1087 194 1121 210
rect 1179 194 1213 210
rect 811 217 845 583
rect 1133 263 1167 343
rect 121 327 155 343
rect 673 327 707 343
rect 155 343 201 377
rect 289 343 305 377
rect 339 343 355 377
rect 707 343 719 377
rect 903 343 1029 377
rect 1121 343 1133 377
rect 1167 343 1183 377
rect 121 377 201 393
rect 305 377 339 423
rect 673 377 707 393
rect 903 377 937 503
rect 167 393 201 423
rect 167 423 247 457
rect 305 423 351 457
rect 1029 423 1075 457
rect 213 457 247 503
rect 1041 457 1075 503
rect 213 503 385 537
rect 443 503 719 537
rect 753 503 769 537
rect 1025 503 1041 537
rect 1075 503 1091 537
rect 351 537 385 743
rect 443 537 477 663
rect 565 583 581 617
rect 615 583 631 617
rect 799 583 845 617
rect 765 617 799 684
rect 443 663 569 697
rect 627 684 661 700
rect 719 684 799 700
rect 535 697 569 700
rect 753 700 799 734
rect 535 734 569 768
rect 627 734 661 768
rect 719 734 799 768
rect 351 743 443 777
rect 477 743 493 777
rect 841 743 857 777
rect 891 743 907 777
rect 753 768 799 777
rect 857 777 891 823
rect 535 802 569 836
rect 627 802 661 836
rect 719 802 753 836
rect 289 823 305 857
rect 339 823 443 857
rect 845 823 891 857
rect 535 870 569 886
rect 627 870 661 943
rect 719 870 753 886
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
rect 351 103 385 137
rect 535 103 569 137
rect 719 103 753 137
rect 903 103 937 137
rect 1087 103 1121 137
rect 259 183 293 217
rect 811 183 845 217
rect 719 343 753 377
rect 1087 343 1121 377
rect 351 423 385 457
rect 995 423 1029 457
rect 719 503 753 537
rect 903 503 937 537
rect 581 583 615 617
rect 765 583 799 617
rect 443 823 477 857
rect 811 823 845 857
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
rect 339 97 397 103
rect 523 97 581 103
rect 707 97 765 103
rect 891 97 949 103
rect 1075 97 1133 103
rect 155 103 167 137
rect 201 103 213 106
rect 339 103 351 106
rect 385 103 397 106
rect 523 103 535 106
rect 569 103 581 137
rect 707 103 719 137
rect 753 103 765 106
rect 891 103 903 106
rect 937 103 949 106
rect 1075 103 1087 106
rect 1121 103 1133 137
rect 201 106 351 134
rect 385 106 535 134
rect 753 106 903 134
rect 937 106 1087 134
rect 201 134 213 137
rect 339 134 351 137
rect 385 134 397 137
rect 523 134 535 137
rect 753 134 765 137
rect 891 134 903 137
rect 937 134 949 137
rect 1075 134 1087 137
rect 155 137 213 143
rect 339 137 397 143
rect 523 137 581 143
rect 707 137 765 143
rect 891 137 949 143
rect 1075 137 1133 143
rect 247 177 305 183
rect 799 177 857 183
rect 247 183 259 217
rect 293 183 305 186
rect 799 183 811 186
rect 845 183 857 217
rect 293 186 811 214
rect 293 214 305 217
rect 799 214 811 217
rect 247 217 305 223
rect 799 217 857 223
rect 707 337 765 343
rect 1075 337 1133 343
rect 707 343 719 377
rect 753 343 765 346
rect 1075 343 1087 346
rect 1121 343 1133 377
rect 753 346 1087 374
rect 753 374 765 377
rect 1075 374 1087 377
rect 707 377 765 383
rect 1075 377 1133 383
rect 339 417 397 423
rect 983 417 1041 423
rect 339 423 351 457
rect 385 423 397 426
rect 983 423 995 426
rect 1029 423 1041 457
rect 385 426 995 454
rect 385 454 397 457
rect 983 454 995 457
rect 339 457 397 463
rect 983 457 1041 463
rect 707 497 765 503
rect 891 497 949 503
rect 707 503 719 537
rect 753 503 765 506
rect 891 503 903 506
rect 937 503 949 537
rect 753 506 903 534
rect 753 534 765 537
rect 891 534 903 537
rect 707 537 765 543
rect 891 537 949 543
rect 569 577 627 583
rect 753 577 811 583
rect 569 583 581 617
rect 615 583 627 586
rect 753 583 765 586
rect 799 583 811 617
rect 615 586 765 614
rect 615 614 627 617
rect 753 614 765 617
rect 569 617 627 623
rect 753 617 811 623
rect 431 817 489 823
rect 799 817 857 823
rect 431 823 443 857
rect 477 823 489 826
rect 799 823 811 826
rect 845 823 857 857
rect 477 826 811 854
rect 477 854 489 857
rect 799 854 811 857
rect 431 857 489 863
rect 799 857 857 863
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
flabel locali s 1133 263 1167 377 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 423 247 537 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 305 823 431 857 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 305 343 339 457 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 765 583 799 697 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel locali s 489 503 615 537 0 FreeSans 200 0 0 0 X_N
port 6 nsew signal output
flabel metal1 s 0 912 1288 1008 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power inout
flabel metal1 s 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 8 nsew ground inout
flabel nwell s 0 308 1288 960 0 FreeSans 200 0 0 0 VPB
port 9 nsew power inout
flabel pwell s 0 0 1288 268 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground inout
<< properties >>
string FIXED_BBOX 0 0 1288 960
string LEFclass CORE
string LEFsite zucas12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1288 310
string MASKHINTS_PSDM 0 310 1288 960
<< end >>

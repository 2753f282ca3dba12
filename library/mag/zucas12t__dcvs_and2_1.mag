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
rect 537 47 567 175
rect 629 47 659 175
rect 721 47 751 175
rect 813 47 843 175
<< pmos >>
rect 399 593 429 913
rect 491 593 521 913
<< ndiff >>
rect 67 47 123 92
rect 153 47 215 92
rect 245 47 307 92
rect 337 47 399 92
rect 429 47 537 98
rect 567 47 629 98
rect 659 47 721 98
rect 751 47 813 98
rect 843 47 899 98
rect 67 92 75 126
rect 109 92 123 126
rect 153 92 167 126
rect 201 92 215 126
rect 245 92 259 126
rect 293 92 307 126
rect 337 92 351 126
rect 385 92 399 126
rect 429 98 489 132
rect 523 98 537 132
rect 567 98 581 132
rect 615 98 629 132
rect 659 98 673 132
rect 707 98 721 132
rect 751 98 765 132
rect 799 98 813 132
rect 843 98 857 132
rect 891 98 899 132
rect 67 126 123 160
rect 153 126 215 160
rect 245 126 307 160
rect 337 126 399 160
rect 429 132 537 175
rect 567 132 629 175
rect 659 132 721 175
rect 751 132 813 175
rect 843 132 899 175
rect 67 160 75 194
rect 109 160 123 194
rect 153 160 167 194
rect 201 160 215 194
rect 245 160 259 194
rect 293 160 307 194
rect 337 160 351 194
rect 385 160 399 194
rect 429 175 522 232
rect 67 194 123 232
rect 153 194 215 232
rect 245 194 307 232
rect 337 194 399 232
<< pdiff >>
rect 343 593 399 630
rect 429 593 491 630
rect 521 593 577 630
rect 343 630 351 664
rect 385 630 399 664
rect 429 630 443 664
rect 477 630 491 664
rect 521 630 535 664
rect 569 630 577 664
rect 343 664 399 698
rect 429 664 491 698
rect 521 664 577 698
rect 343 698 351 732
rect 385 698 399 732
rect 429 698 443 732
rect 477 698 491 732
rect 521 698 535 732
rect 569 698 577 732
rect 343 732 399 766
rect 429 732 491 766
rect 521 732 577 766
rect 343 766 351 800
rect 385 766 399 800
rect 429 766 443 800
rect 477 766 491 800
rect 521 766 535 800
rect 569 766 577 800
rect 343 800 399 834
rect 429 800 491 834
rect 521 800 577 834
rect 343 834 351 868
rect 385 834 399 868
rect 429 834 443 868
rect 477 834 491 868
rect 521 834 535 868
rect 569 834 577 868
rect 343 868 399 913
rect 429 868 491 913
rect 521 868 577 913
<< ndiffc >>
rect 75 92 109 126
rect 167 92 201 126
rect 259 92 293 126
rect 351 92 385 126
rect 489 98 523 132
rect 581 98 615 132
rect 673 98 707 132
rect 765 98 799 132
rect 857 98 891 132
rect 75 160 109 194
rect 167 160 201 194
rect 259 160 293 194
rect 351 160 385 194
<< pdiffc >>
rect 351 630 385 664
rect 443 630 477 664
rect 535 630 569 664
rect 351 698 385 732
rect 443 698 477 732
rect 535 698 569 732
rect 351 766 385 800
rect 443 766 477 800
rect 535 766 569 800
rect 351 834 385 868
rect 443 834 477 868
rect 535 834 569 868
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 537 21 567 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 537 175 567 265
rect 629 175 659 253
rect 721 175 751 265
rect 813 175 843 253
rect 123 232 153 333
rect 215 232 245 345
rect 307 232 337 345
rect 399 232 429 333
rect 611 253 677 263
rect 795 253 861 263
rect 611 263 627 265
rect 661 263 677 297
rect 795 263 811 265
rect 845 263 861 297
rect 537 265 627 295
rect 721 265 811 295
rect 611 295 627 297
rect 795 295 811 297
rect 611 297 677 307
rect 795 297 861 307
rect 105 333 171 343
rect 381 333 447 343
rect 105 343 121 377
rect 155 343 171 377
rect 381 343 397 377
rect 431 343 447 377
rect 215 345 337 375
rect 215 375 245 653
rect 105 377 171 387
rect 381 377 447 387
rect 611 413 677 423
rect 611 423 627 425
rect 661 423 677 457
rect 491 425 627 455
rect 491 455 521 593
rect 611 455 627 457
rect 611 457 677 467
rect 381 493 447 503
rect 381 503 397 537
rect 431 503 447 537
rect 381 537 447 547
rect 399 547 429 593
rect 197 653 263 663
rect 197 663 213 697
rect 247 663 263 697
rect 197 697 263 707
rect 399 913 429 939
rect 491 913 521 939
<< polycont >>
rect 627 263 661 297
rect 811 263 845 297
rect 121 343 155 377
rect 397 343 431 377
rect 627 423 661 457
rect 397 503 431 537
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
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 75 17 109 92
rect 489 17 523 98
rect 673 17 707 98
rect 857 17 891 98
rect 167 76 201 92
rect 259 76 293 92
rect 351 76 385 92
rect 581 82 615 98
rect 765 82 799 98
rect 75 126 109 160
rect 259 126 293 160
rect 489 132 523 148
rect 581 132 615 183
rect 673 132 707 148
rect 765 132 799 183
rect 857 132 891 148
rect 167 137 201 160
rect 351 137 385 160
rect 535 183 799 217
rect 75 194 109 210
rect 167 194 201 210
rect 259 194 293 423
rect 351 194 385 210
rect 535 217 569 503
rect 611 263 627 297
rect 661 263 707 297
rect 765 263 811 297
rect 845 263 891 297
rect 673 297 707 377
rect 121 327 155 343
rect 155 343 167 377
rect 385 343 397 377
rect 431 343 447 377
rect 121 377 155 457
rect 259 423 443 457
rect 611 423 627 457
rect 661 423 677 457
rect 305 457 339 583
rect 381 503 397 537
rect 431 503 569 537
rect 535 537 569 630
rect 213 583 247 663
rect 305 583 385 617
rect 443 614 477 630
rect 351 617 385 630
rect 197 663 213 697
rect 247 663 263 697
rect 351 664 385 698
rect 443 664 477 698
rect 535 664 569 698
rect 351 732 385 766
rect 443 732 477 766
rect 535 732 569 766
rect 351 800 385 834
rect 443 800 477 834
rect 535 800 569 834
rect 351 868 385 884
rect 443 868 477 943
rect 535 868 569 884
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
rect 443 423 477 457
rect 627 423 661 457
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
rect 431 417 489 423
rect 615 417 673 423
rect 431 423 443 457
rect 477 423 489 426
rect 615 423 627 426
rect 661 423 673 457
rect 477 426 627 454
rect 477 454 489 457
rect 615 454 627 457
rect 431 457 489 463
rect 615 457 673 463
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
flabel locali s 213 583 247 697 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 765 263 891 297 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 121 343 155 457 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 673 263 707 377 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel locali s 397 503 523 537 0 FreeSans 200 0 0 0 X
port 5 nsew signal output
flabel locali s 305 423 339 537 0 FreeSans 200 0 0 0 X_N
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

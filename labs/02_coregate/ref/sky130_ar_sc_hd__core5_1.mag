magic
tech sky130A
magscale 1 2
timestamp 1797478118
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 1 21 1103 157
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 131
rect 151 47 181 131
rect 339 47 369 131
rect 423 47 453 131
rect 567 47 597 131
rect 651 47 681 131
rect 735 47 765 131
rect 923 47 953 131
rect 995 47 1025 131
<< scpmoshvt >>
rect 79 329 109 497
rect 151 329 181 497
rect 339 329 369 497
rect 423 329 453 497
rect 567 329 597 497
rect 651 329 681 497
rect 735 329 765 497
rect 923 329 953 497
rect 995 329 1025 497
<< ndiff >>
rect 27 106 79 131
rect 27 72 35 106
rect 69 72 79 106
rect 27 47 79 72
rect 109 47 151 131
rect 181 106 233 131
rect 181 72 191 106
rect 225 72 233 106
rect 181 47 233 72
rect 287 106 339 131
rect 287 72 295 106
rect 329 72 339 106
rect 287 47 339 72
rect 369 47 423 131
rect 453 106 567 131
rect 453 72 489 106
rect 523 72 567 106
rect 453 47 567 72
rect 597 106 651 131
rect 597 72 607 106
rect 641 72 651 106
rect 597 47 651 72
rect 681 106 735 131
rect 681 72 691 106
rect 725 72 735 106
rect 681 47 735 72
rect 765 106 817 131
rect 765 72 775 106
rect 809 72 817 106
rect 765 47 817 72
rect 871 106 923 131
rect 871 72 879 106
rect 913 72 923 106
rect 871 47 923 72
rect 953 47 995 131
rect 1025 106 1077 131
rect 1025 72 1035 106
rect 1069 72 1077 106
rect 1025 47 1077 72
<< pdiff >>
rect 27 477 79 497
rect 27 443 35 477
rect 69 443 79 477
rect 27 409 79 443
rect 27 375 35 409
rect 69 375 79 409
rect 27 329 79 375
rect 109 329 151 497
rect 181 477 233 497
rect 181 443 191 477
rect 225 443 233 477
rect 181 409 233 443
rect 181 375 191 409
rect 225 375 233 409
rect 181 329 233 375
rect 287 477 339 497
rect 287 443 295 477
rect 329 443 339 477
rect 287 329 339 443
rect 369 477 423 497
rect 369 443 379 477
rect 413 443 423 477
rect 369 329 423 443
rect 453 477 567 497
rect 453 443 489 477
rect 523 443 567 477
rect 453 329 567 443
rect 597 477 651 497
rect 597 443 607 477
rect 641 443 651 477
rect 597 409 651 443
rect 597 375 607 409
rect 641 375 651 409
rect 597 329 651 375
rect 681 329 735 497
rect 765 477 817 497
rect 765 443 775 477
rect 809 443 817 477
rect 765 409 817 443
rect 765 375 775 409
rect 809 375 817 409
rect 765 329 817 375
rect 871 477 923 497
rect 871 443 879 477
rect 913 443 923 477
rect 871 409 923 443
rect 871 375 879 409
rect 913 375 923 409
rect 871 329 923 375
rect 953 329 995 497
rect 1025 477 1077 497
rect 1025 443 1035 477
rect 1069 443 1077 477
rect 1025 409 1077 443
rect 1025 375 1035 409
rect 1069 375 1077 409
rect 1025 329 1077 375
<< ndiffc >>
rect 35 72 69 106
rect 191 72 225 106
rect 295 72 329 106
rect 489 72 523 106
rect 607 72 641 106
rect 691 72 725 106
rect 775 72 809 106
rect 879 72 913 106
rect 1035 72 1069 106
<< pdiffc >>
rect 35 443 69 477
rect 35 375 69 409
rect 191 443 225 477
rect 191 375 225 409
rect 295 443 329 477
rect 379 443 413 477
rect 489 443 523 477
rect 607 443 641 477
rect 607 375 641 409
rect 775 443 809 477
rect 775 375 809 409
rect 879 443 913 477
rect 879 375 913 409
rect 1035 443 1069 477
rect 1035 375 1069 409
<< poly >>
rect 79 497 109 523
rect 151 497 181 523
rect 339 497 369 523
rect 423 497 453 523
rect 567 497 597 523
rect 651 497 681 523
rect 735 497 765 523
rect 923 497 953 523
rect 995 497 1025 523
rect 79 265 109 329
rect 151 265 181 329
rect 339 265 369 329
rect 423 265 453 329
rect 567 265 597 329
rect 651 265 681 329
rect 735 314 765 329
rect 735 295 777 314
rect 741 287 777 295
rect 747 265 777 287
rect 923 265 953 329
rect 995 265 1025 329
rect 79 249 181 265
rect 79 215 113 249
rect 147 215 181 249
rect 79 199 181 215
rect 315 249 369 265
rect 315 215 325 249
rect 359 215 369 249
rect 315 199 369 215
rect 411 249 465 265
rect 411 215 421 249
rect 455 215 465 249
rect 411 199 465 215
rect 555 249 609 265
rect 555 215 565 249
rect 599 215 609 249
rect 555 199 609 215
rect 651 249 705 265
rect 651 215 661 249
rect 695 215 705 249
rect 651 199 705 215
rect 747 249 815 265
rect 747 215 771 249
rect 805 215 815 249
rect 747 199 815 215
rect 923 249 1025 265
rect 923 215 957 249
rect 991 215 1025 249
rect 923 199 1025 215
rect 79 131 109 199
rect 151 131 181 199
rect 339 131 369 199
rect 423 131 453 199
rect 567 131 597 199
rect 651 131 681 199
rect 747 174 777 199
rect 741 166 777 174
rect 735 146 777 166
rect 735 131 765 146
rect 923 131 953 199
rect 995 131 1025 199
rect 79 21 109 47
rect 151 21 181 47
rect 339 21 369 47
rect 423 21 453 47
rect 567 21 597 47
rect 651 21 681 47
rect 735 21 765 47
rect 923 21 953 47
rect 995 21 1025 47
<< polycont >>
rect 113 215 147 249
rect 325 215 359 249
rect 421 215 455 249
rect 565 215 599 249
rect 661 215 695 249
rect 771 215 805 249
rect 957 215 991 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1104 561
rect 35 477 69 527
rect 35 409 69 443
rect 35 359 69 375
rect 191 477 225 493
rect 191 409 225 443
rect 295 477 329 493
rect 295 427 329 428
rect 379 477 413 527
rect 379 427 413 443
rect 489 477 523 493
rect 489 427 523 428
rect 607 477 641 493
rect 607 409 641 443
rect 225 375 455 393
rect 191 359 455 375
rect 85 265 119 323
rect 85 249 147 265
rect 85 215 113 249
rect 85 199 147 215
rect 35 106 69 122
rect 35 17 69 72
rect 191 106 225 359
rect 289 265 323 323
rect 289 249 359 265
rect 289 215 325 249
rect 289 199 359 215
rect 421 249 455 359
rect 421 199 455 215
rect 489 375 607 393
rect 775 477 809 527
rect 775 409 809 443
rect 489 357 641 375
rect 191 56 225 72
rect 295 116 329 122
rect 295 56 329 72
rect 489 106 527 357
rect 561 249 599 323
rect 697 265 731 391
rect 775 359 809 375
rect 879 477 913 493
rect 879 409 913 443
rect 561 215 565 249
rect 561 199 599 215
rect 661 249 731 265
rect 695 215 731 249
rect 661 199 731 215
rect 771 249 805 265
rect 879 249 913 375
rect 1035 477 1069 527
rect 1035 409 1069 443
rect 1035 359 1069 375
rect 969 265 1003 323
rect 805 215 913 249
rect 771 199 805 215
rect 523 72 527 106
rect 489 56 527 72
rect 607 116 641 122
rect 607 56 641 72
rect 691 106 725 122
rect 691 17 725 72
rect 775 116 809 122
rect 775 56 809 72
rect 879 106 913 215
rect 957 249 1003 265
rect 991 215 1003 249
rect 957 199 1003 215
rect 879 56 913 72
rect 1035 106 1069 122
rect 1035 17 1069 72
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
rect 1075 -17 1104 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 295 443 329 462
rect 295 428 329 443
rect 489 443 523 462
rect 489 428 523 443
rect 295 106 329 116
rect 295 82 329 106
rect 607 106 641 116
rect 607 82 641 106
rect 775 106 809 116
rect 775 82 809 106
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
<< metal1 >>
rect 0 561 1104 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1104 561
rect 0 496 1104 527
rect 283 462 535 468
rect 283 428 295 462
rect 329 428 489 462
rect 523 428 535 462
rect 283 422 535 428
rect 283 116 821 122
rect 283 82 295 116
rect 329 82 607 116
rect 641 82 775 116
rect 809 82 821 116
rect 283 76 821 82
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel locali 561 221 595 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 85 221 119 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali 289 221 323 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali 697 221 731 255 0 FreeSans 200 0 0 0 D
port 4 nsew signal input
flabel locali 969 221 1003 255 0 FreeSans 200 0 0 0 E
port 5 nsew signal input
flabel metal1 0 -48 1104 48 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 0 496 1104 592 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali 493 221 527 255 0 FreeSans 200 0 0 0 Y
port 10 nsew signal output
flabel locali 493 289 527 323 0 FreeSans 200 0 0 0 Y
port 10 nsew signal output
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
<< end >>

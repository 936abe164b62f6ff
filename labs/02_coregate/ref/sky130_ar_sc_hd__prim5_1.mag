magic
tech sky130A
magscale 1 2
timestamp 1797476570
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 1 21 1195 157
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 131
rect 171 47 201 131
rect 267 47 297 131
rect 363 47 393 131
rect 551 47 581 131
rect 635 47 665 131
rect 823 47 853 131
rect 907 47 937 131
rect 1003 47 1033 131
rect 1087 47 1117 131
<< scpmoshvt >>
rect 79 329 109 497
rect 171 329 201 497
rect 267 329 297 497
rect 363 329 393 497
rect 551 329 581 497
rect 635 329 665 497
rect 823 329 853 497
rect 907 329 937 497
rect 1003 329 1033 497
rect 1087 329 1117 497
<< ndiff >>
rect 27 101 79 131
rect 27 67 35 101
rect 69 67 79 101
rect 27 47 79 67
rect 109 101 171 131
rect 109 67 119 101
rect 153 67 171 101
rect 109 47 171 67
rect 201 101 267 131
rect 201 67 211 101
rect 245 67 267 101
rect 201 47 267 67
rect 297 101 363 131
rect 297 67 307 101
rect 341 67 363 101
rect 297 47 363 67
rect 393 101 445 131
rect 393 67 403 101
rect 437 67 445 101
rect 393 47 445 67
rect 499 101 551 131
rect 499 67 507 101
rect 541 67 551 101
rect 499 47 551 67
rect 581 101 635 131
rect 581 67 591 101
rect 625 67 635 101
rect 581 47 635 67
rect 665 101 717 131
rect 665 67 675 101
rect 709 67 717 101
rect 665 47 717 67
rect 771 101 823 131
rect 771 67 779 101
rect 813 67 823 101
rect 771 47 823 67
rect 853 47 907 131
rect 937 101 1003 131
rect 937 67 947 101
rect 981 67 1003 101
rect 937 47 1003 67
rect 1033 47 1087 131
rect 1117 101 1169 131
rect 1117 67 1127 101
rect 1161 67 1169 101
rect 1117 47 1169 67
<< pdiff >>
rect 27 475 79 497
rect 27 441 35 475
rect 69 441 79 475
rect 27 407 79 441
rect 27 373 35 407
rect 69 373 79 407
rect 27 329 79 373
rect 109 489 171 497
rect 109 455 119 489
rect 153 455 171 489
rect 109 329 171 455
rect 201 475 267 497
rect 201 441 211 475
rect 245 441 267 475
rect 201 407 267 441
rect 201 373 211 407
rect 245 373 267 407
rect 201 329 267 373
rect 297 329 363 497
rect 393 481 445 497
rect 393 447 403 481
rect 437 447 445 481
rect 393 329 445 447
rect 499 475 551 497
rect 499 441 507 475
rect 541 441 551 475
rect 499 407 551 441
rect 499 373 507 407
rect 541 373 551 407
rect 499 329 551 373
rect 581 489 635 497
rect 581 455 591 489
rect 625 455 635 489
rect 581 329 635 455
rect 665 475 717 497
rect 665 441 675 475
rect 709 441 717 475
rect 665 407 717 441
rect 665 373 675 407
rect 709 373 717 407
rect 665 329 717 373
rect 771 481 823 497
rect 771 447 779 481
rect 813 447 823 481
rect 771 329 823 447
rect 853 475 907 497
rect 853 441 863 475
rect 897 441 907 475
rect 853 407 907 441
rect 853 373 863 407
rect 897 373 907 407
rect 853 329 907 373
rect 937 489 1003 497
rect 937 455 947 489
rect 981 455 1003 489
rect 937 329 1003 455
rect 1033 475 1087 497
rect 1033 441 1043 475
rect 1077 441 1087 475
rect 1033 407 1087 441
rect 1033 373 1043 407
rect 1077 373 1087 407
rect 1033 329 1087 373
rect 1117 481 1169 497
rect 1117 447 1127 481
rect 1161 447 1169 481
rect 1117 329 1169 447
<< ndiffc >>
rect 35 67 69 101
rect 119 67 153 101
rect 211 67 245 101
rect 307 67 341 101
rect 403 67 437 101
rect 507 67 541 101
rect 591 67 625 101
rect 675 67 709 101
rect 779 67 813 101
rect 947 67 981 101
rect 1127 67 1161 101
<< pdiffc >>
rect 35 441 69 475
rect 35 373 69 407
rect 119 455 153 489
rect 211 441 245 475
rect 211 373 245 407
rect 403 447 437 481
rect 507 441 541 475
rect 507 373 541 407
rect 591 455 625 489
rect 675 441 709 475
rect 675 373 709 407
rect 779 447 813 481
rect 863 441 897 475
rect 863 373 897 407
rect 947 455 981 489
rect 1043 441 1077 475
rect 1043 373 1077 407
rect 1127 447 1161 481
<< poly >>
rect 79 497 109 523
rect 171 497 201 523
rect 267 497 297 523
rect 363 497 393 523
rect 551 497 581 523
rect 635 497 665 523
rect 823 497 853 523
rect 907 497 937 523
rect 1003 497 1033 523
rect 1087 497 1117 523
rect 79 255 109 329
rect 171 271 201 329
rect 267 287 297 329
rect 267 271 321 287
rect 171 255 225 271
rect 75 239 129 255
rect 75 205 85 239
rect 119 205 129 239
rect 75 189 129 205
rect 171 221 181 255
rect 215 221 225 255
rect 171 205 225 221
rect 267 237 277 271
rect 311 237 321 271
rect 267 221 321 237
rect 363 271 393 329
rect 551 271 581 329
rect 635 271 665 329
rect 823 271 853 329
rect 363 255 469 271
rect 363 221 425 255
rect 459 221 469 255
rect 79 131 109 189
rect 171 131 201 205
rect 267 131 297 221
rect 363 205 469 221
rect 529 255 583 271
rect 529 221 539 255
rect 573 221 583 255
rect 529 205 583 221
rect 625 255 679 271
rect 625 221 635 255
rect 669 221 679 255
rect 625 205 679 221
rect 731 255 853 271
rect 907 255 937 329
rect 1003 271 1033 329
rect 1087 271 1117 329
rect 991 255 1045 271
rect 731 221 741 255
rect 775 221 853 255
rect 731 205 853 221
rect 363 131 393 205
rect 551 131 581 205
rect 635 131 665 205
rect 823 131 853 205
rect 895 239 949 255
rect 895 205 905 239
rect 939 205 949 239
rect 991 221 1001 255
rect 1035 221 1045 255
rect 991 205 1045 221
rect 1087 255 1181 271
rect 1087 221 1137 255
rect 1171 221 1181 255
rect 1087 205 1181 221
rect 895 189 949 205
rect 907 131 937 189
rect 1003 131 1033 205
rect 1087 131 1117 205
rect 79 21 109 47
rect 171 21 201 47
rect 267 21 297 47
rect 363 21 393 47
rect 551 21 581 47
rect 635 21 665 47
rect 823 21 853 47
rect 907 21 937 47
rect 1003 21 1033 47
rect 1087 21 1117 47
<< polycont >>
rect 85 205 119 239
rect 181 221 215 255
rect 277 237 311 271
rect 425 221 459 255
rect 539 221 573 255
rect 635 221 669 255
rect 741 221 775 255
rect 905 205 939 239
rect 1001 221 1035 255
rect 1137 221 1171 255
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
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 35 475 69 491
rect 35 407 69 441
rect 119 489 153 527
rect 119 439 153 455
rect 211 475 245 491
rect 387 481 453 527
rect 387 447 403 481
rect 437 447 453 481
rect 507 475 541 491
rect 211 407 245 441
rect 69 373 169 405
rect 35 357 169 373
rect 507 407 541 441
rect 591 489 625 527
rect 591 439 625 455
rect 675 475 709 491
rect 763 481 829 527
rect 763 447 779 481
rect 813 447 829 481
rect 863 475 897 491
rect 245 398 391 405
rect 245 373 300 398
rect 211 364 300 373
rect 334 364 391 398
rect 211 357 391 364
rect 35 339 69 357
rect 17 305 69 339
rect 119 323 153 357
rect 17 119 51 305
rect 119 289 215 323
rect 181 255 215 289
rect 289 287 323 323
rect 85 239 119 255
rect 277 271 323 287
rect 311 237 323 271
rect 277 221 323 237
rect 181 205 215 221
rect 85 153 119 205
rect 357 187 391 357
rect 507 339 541 373
rect 471 305 541 339
rect 675 407 709 441
rect 863 407 897 441
rect 947 489 981 527
rect 947 439 981 455
rect 1043 475 1077 491
rect 1111 481 1177 527
rect 1111 447 1127 481
rect 1161 447 1177 481
rect 675 339 709 373
rect 819 373 863 405
rect 1043 407 1077 441
rect 897 373 981 405
rect 819 357 981 373
rect 1077 373 1103 405
rect 1043 357 1103 373
rect 675 305 737 339
rect 471 271 505 305
rect 703 271 737 305
rect 425 255 505 271
rect 459 221 505 255
rect 425 205 505 221
rect 539 255 595 271
rect 573 221 595 255
rect 539 205 595 221
rect 307 153 391 187
rect 17 101 69 119
rect 17 67 35 101
rect 17 51 69 67
rect 119 101 153 117
rect 119 17 153 67
rect 211 51 245 67
rect 307 101 341 153
rect 471 119 505 205
rect 561 153 595 205
rect 629 255 669 271
rect 629 221 635 255
rect 629 153 669 221
rect 703 255 775 271
rect 703 221 741 255
rect 703 205 775 221
rect 703 119 737 205
rect 307 51 341 67
rect 403 51 437 67
rect 471 101 541 119
rect 471 67 507 101
rect 471 51 541 67
rect 591 101 625 117
rect 591 17 625 67
rect 675 101 737 119
rect 819 117 853 357
rect 947 323 981 357
rect 947 289 1035 323
rect 1001 255 1035 289
rect 901 239 967 255
rect 901 205 905 239
rect 939 205 967 239
rect 1001 205 1035 221
rect 901 153 967 205
rect 1069 119 1103 357
rect 1137 255 1171 364
rect 1137 205 1171 221
rect 709 67 737 101
rect 675 51 737 67
rect 779 101 853 117
rect 813 67 853 101
rect 779 51 853 67
rect 947 101 981 117
rect 947 17 981 67
rect 1015 101 1165 119
rect 1015 67 1127 101
rect 1161 67 1165 101
rect 1015 51 1165 67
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
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 300 364 334 398
rect 211 101 245 117
rect 211 83 245 101
rect 403 101 437 117
rect 403 83 437 101
rect 1137 364 1171 398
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
<< metal1 >>
rect 0 561 1288 592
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
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 0 496 1288 527
rect 288 398 1183 404
rect 288 364 300 398
rect 334 364 1137 398
rect 1171 364 1183 398
rect 288 358 1183 364
rect 199 117 449 123
rect 199 83 211 117
rect 245 83 403 117
rect 437 83 449 117
rect 199 77 449 83
rect 0 17 1288 48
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
rect 0 -48 1288 -17
<< labels >>
flabel locali 85 221 119 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 289 221 323 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali 561 221 595 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali 629 221 663 255 0 FreeSans 200 0 0 0 D
port 4 nsew signal input
flabel locali 901 221 935 255 0 FreeSans 200 0 0 0 E
port 5 nsew signal input
flabel metal1 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 0 496 1288 592 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali 1037 85 1071 119 0 FreeSans 200 0 0 0 Y
port 10 nsew signal output
flabel locali 1105 85 1139 119 0 FreeSans 200 0 0 0 Y
port 10 nsew signal output
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
<< end >>

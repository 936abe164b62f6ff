magic
tech sky130A
magscale 1 2
timestamp 1797456322
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 27 21 525 157
rect 27 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 106 47 142 131
rect 212 47 248 131
rect 304 47 340 131
rect 410 47 446 131
<< scpmoshvt >>
rect 106 297 156 497
rect 198 297 248 497
rect 304 297 354 497
rect 396 297 446 497
<< ndiff >>
rect 53 106 106 131
rect 53 72 61 106
rect 95 72 106 106
rect 53 47 106 72
rect 142 47 212 131
rect 248 106 304 131
rect 248 72 259 106
rect 293 72 304 106
rect 248 47 304 72
rect 340 47 410 131
rect 446 106 499 131
rect 446 72 457 106
rect 491 72 499 106
rect 446 47 499 72
<< pdiff >>
rect 53 482 106 497
rect 53 448 61 482
rect 95 448 106 482
rect 53 414 106 448
rect 53 380 61 414
rect 95 380 106 414
rect 53 346 106 380
rect 53 312 61 346
rect 95 312 106 346
rect 53 297 106 312
rect 156 297 198 497
rect 248 448 304 497
rect 248 414 259 448
rect 293 414 304 448
rect 248 380 304 414
rect 248 346 259 380
rect 293 346 304 380
rect 248 297 304 346
rect 354 297 396 497
rect 446 482 499 497
rect 446 448 457 482
rect 491 448 499 482
rect 446 414 499 448
rect 446 380 457 414
rect 491 380 499 414
rect 446 346 499 380
rect 446 312 457 346
rect 491 312 499 346
rect 446 297 499 312
<< ndiffc >>
rect 61 72 95 106
rect 259 72 293 106
rect 457 72 491 106
<< pdiffc >>
rect 61 448 95 482
rect 61 380 95 414
rect 61 312 95 346
rect 259 414 293 448
rect 259 346 293 380
rect 457 448 491 482
rect 457 380 491 414
rect 457 312 491 346
<< poly >>
rect 106 497 156 523
rect 198 497 248 523
rect 304 497 354 523
rect 396 497 446 523
rect 106 265 156 297
rect 198 265 248 297
rect 304 265 354 297
rect 396 265 446 297
rect 106 249 446 265
rect 106 215 160 249
rect 194 215 446 249
rect 106 199 446 215
rect 106 131 142 199
rect 212 131 248 199
rect 304 131 340 199
rect 410 131 446 199
rect 106 21 142 47
rect 212 21 248 47
rect 304 21 340 47
rect 410 21 446 47
<< polycont >>
rect 160 215 194 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 61 482 95 527
rect 457 482 491 527
rect 61 414 95 448
rect 61 346 95 380
rect 61 296 95 312
rect 259 448 323 464
rect 293 414 323 448
rect 259 380 323 414
rect 293 346 323 380
rect 259 289 323 346
rect 457 414 491 448
rect 457 346 491 380
rect 457 296 491 312
rect 17 249 225 262
rect 17 215 160 249
rect 194 215 225 249
rect 17 214 225 215
rect 61 106 95 122
rect 61 17 95 72
rect 259 106 293 289
rect 259 56 293 72
rect 457 106 491 122
rect 457 17 491 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
flabel locali 85 221 119 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 0 496 552 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 259 221 293 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel locali 289 357 323 391 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797446449
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 57 21 357 157
rect 57 17 63 21
rect 29 -17 63 17
<< scnmos >>
rect 136 47 172 131
rect 242 47 278 131
<< scpmoshvt >>
rect 136 297 186 497
rect 228 297 278 497
<< ndiff >>
rect 83 106 136 131
rect 83 72 91 106
rect 125 72 136 106
rect 83 47 136 72
rect 172 47 242 131
rect 278 106 331 131
rect 278 72 289 106
rect 323 72 331 106
rect 278 47 331 72
<< pdiff >>
rect 83 482 136 497
rect 83 448 91 482
rect 125 448 136 482
rect 83 414 136 448
rect 83 380 91 414
rect 125 380 136 414
rect 83 346 136 380
rect 83 312 91 346
rect 125 312 136 346
rect 83 297 136 312
rect 186 297 228 497
rect 278 448 331 497
rect 278 414 289 448
rect 323 414 331 448
rect 278 380 331 414
rect 278 346 289 380
rect 323 346 331 380
rect 278 297 331 346
<< ndiffc >>
rect 91 72 125 106
rect 289 72 323 106
<< pdiffc >>
rect 91 448 125 482
rect 91 380 125 414
rect 91 312 125 346
rect 289 414 323 448
rect 289 346 323 380
<< poly >>
rect 136 497 186 523
rect 228 497 278 523
rect 136 265 186 297
rect 228 265 278 297
rect 136 249 278 265
rect 136 215 190 249
rect 224 215 278 249
rect 136 199 278 215
rect 136 131 172 199
rect 242 131 278 199
rect 136 21 172 47
rect 242 21 278 47
<< polycont >>
rect 190 215 224 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 91 482 125 527
rect 91 414 125 448
rect 91 346 125 380
rect 91 296 125 312
rect 289 448 323 464
rect 289 380 323 414
rect 17 249 255 262
rect 17 215 190 249
rect 224 215 255 249
rect 17 214 255 215
rect 91 106 125 122
rect 91 17 125 72
rect 289 106 323 346
rect 289 56 323 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 85 221 119 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 0 496 368 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 289 221 323 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel locali 289 357 323 391 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
<< end >>

# Draws lab 2's reference sky130_ar_sc_hd__prim5_1: f = a'(b + c') + d'e as
# primitive gates (the paper's Fig. 1(b)): inverters An = !A, Cn = !C,
# Dn = !D, n1 = OAI21 !((B + Cn) An), n2 = NAND2 !(Dn E), Y = NAND2 !(n1 n2):
# 20 transistors, six CMOS gates, each its own channel-connected group between
# the rails.  Run from the top of the repository:
#   RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   magic -dnull -noconsole -rcfile $RC labs/02_coregate/ref/draw_prim5.tcl </dev/null
# Optional var: DIR (output folder; default this folder).  Shared procedures:
# labs/draw.tcl (::draw).  Internal units (5 nm) throughout.
#
# 14 sites (6.44 um).  Three diffusion islands, each two gates sharing a
# rail contact (a break between two gates costs 0.52 um more than a shared
# contact, and the nfet network needs three islands at least):
#   I1  INV(A) + OAI21     N  An|A|G|An|x|B|n1|Cn|x      P  An|A|V|An|n1|B|p|Cn|V
#   I2  INV(C) + INV(D)    N  Cn|C|G|D|Dn                P  Cn|C|V|D|Dn
#   I3  NAND2(n2) + NAND2(Y)
#                          N  n2|Dn|y|E|G|n2|z|n1|Y      P  V|Dn|n2|E|V|n2|Y|n1|V
# (x = n1_n1, p = n1_p1, y = n2_n1, z = Y_n1 of the netlist; G/V the rails.)
# Every gate's poly contact sits in one band between the nfets and the
# pfets (contacts at y 1.025, 1.105 or 1.185 um).  Their 0.27 um poly pads
# need 0.21 um between them, so two neighbouring gates' contacts sit 0.48 um
# apart where the gates are 0.42: the end gates' contacts move out over the
# island ends, and I1 and I3 carry 0.16 and 0.06 um of extra gate spacing.
# That makes 13 sites 0.03 um short; the last site is mostly free space at
# the right.  Local interconnect in the band runs at y 0.85 under the
# contacts and y 1.53 over them.  An output joining an nfet and a pfet drain
# in different columns does it over diffusion where the node between them
# has no contact (Y over z, n2 over y and the pfet of Dn, n1 over p and the
# pfet of Cn), so that no output wall stands next to an input contact.
# Metal1 only where local interconnect cannot cross: the strap of x (its two
# nfet drains, either side of n1's) at y 0.5 under the band, and n1 from the
# OAI21 to the output NAND2's gate at y 1.905, over the pfets.  Cn and Dn
# drive their gates across the island breaks (the inverters of C and D face
# the gates they drive).
# Pins (legal mcon positions on the met1 tracks, two each):
#   A (0.51,0.85) (0.51,1.19)   B (1.53,1.19) (1.53,1.53)
#   C (2.89,0.85) (2.89,1.19)   D (3.23,0.85) (3.23,1.19)
#   E (4.59,0.85) (4.59,1.19)   Y (5.27,0.51) (5.61,0.51)
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] draw.tcl]
if {![info exists DIR]} {set DIR $here}

namespace eval ::prim5 {
    namespace path ::draw
    variable cell sky130_ar_sc_hd__prim5_1
    variable W 1288
}

# Diffusion island from x0 to x1: ndiff (W 0.42) and pdiff (W 0.84).
proc ::prim5::island {x0 x1} {
    r $x0 47 $x1 131 ndiff
    r $x0 329 $x1 497 pdiff
}

# Gate column with its left edge at g: one poly strip, L 0.15, an nfet and
# a pfet (the standard-cell device types, for areaid.standardc).
proc ::prim5::gate {g} {
    set g2 [expr {$g + 30}]
    r $g 21 $g2 523 poly
    r $g 47 $g2 131 scnmos
    r $g 329 $g2 497 scpmoshvt
}

# Diffusion contacts in the column at c: nfet side, pfet side (two licons,
# for an output), and the rails' (their li to the rail is drawn here).
proc ::prim5::ncon {c} {r $c 67 [expr {$c+34}] 101 ndiffc}
proc ::prim5::pcon {c} {
    r $c 373 [expr {$c+34}] 407 pdiffc
    r $c 441 [expr {$c+34}] 475 pdiffc
}
proc ::prim5::gnd {c} {
    ncon $c
    r $c 0 [expr {$c+34}] 117 locali
}
# VPWR contact between two gates (li 0.08 past it below) or at an island's
# end (0.08 of pdiff above it, li 0.08 past it sideways).
proc ::prim5::vdd {c} {
    r $c 455 [expr {$c+34}] 489 pdiffc
    r $c 439 [expr {$c+34}] 527 locali
}
proc ::prim5::vddend {c} {
    r $c 447 [expr {$c+34}] 481 pdiffc
    r [expr {$c-16}] 447 [expr {$c+50}] 527 locali
}

# Poly contact at (x, y) with its pad (0.05 either side, 0.08 above and
# below: 0.27 x 0.33 um) and its li (0.08 above and below).
proc ::prim5::pc {x y} {
    r [expr {$x-10}] [expr {$y-16}] [expr {$x+44}] [expr {$y+50}] poly
    r $x $y [expr {$x+34}] [expr {$y+34}] polycont
    r $x [expr {$y-16}] [expr {$x+34}] [expr {$y+50}] locali
}

# li-to-met1 contact at (x, y).
proc ::prim5::mcon {x y} {r $x $y [expr {$x+34}] [expr {$y+34}] viali}

proc ::prim5::wells {W} {
    r -38 261 [expr {$W+38}] 582 nwell
    # the nfets' pwell joined to VNB's labelled square, as lab 1's cells
    r 1 21 1195 157 pwell
    r 29 17 63 21 pwell
    r 29 -17 63 17 pwell
}

proc ::prim5::devices {} {
    # I1: INV(A) + OAI21, diffusion 0.135..2.225 um
    island 27 445
    foreach g {79 171 267 363} {gate $g}
    # I2: INV(C) + INV(D), 2.495..3.585 um
    island 499 717
    foreach g {551 635} {gate $g}
    # I3: NAND2(n2) + NAND2(Y), 3.855..5.845 um
    island 771 1169
    foreach g {823 907 1003 1087} {gate $g}
    # rails: VGND between the gates sharing it, VPWR likewise and at the
    # islands' ends where a pfet source is
    foreach c {119 591 947} {gnd $c; vdd $c}
    foreach c {403 779 1127} {vddend $c}
}

proc ::prim5::nets {} {
    # --- An: drains at I1's left end (0.175 um), gate of the OAI21's series
    # nfet (0.855 um).  The drain column steps left to 0.085 um to clear A's
    # pin; An reaches its gate over the pfet of A, down the rail column
    # above A's contact, then over to the gate.
    ncon 35; pcon 35
    r 17 51 69 119 locali
    r 17 51 51 339 locali
    r 17 305 69 339 locali
    r 35 305 69 491 locali
    r 35 357 169 405 locali
    r 119 289 153 405 locali
    r 119 289 215 323 locali
    pc 181 221
    r 181 205 215 323 locali
    # --- A: contact low in the band, li down to y 0.85 on the x = 0.51 track
    pc 85 205
    r 85 153 119 255 locali
    # --- B: contact high in the band (n1 passes under it at y 0.85), li
    # widened onto the x = 1.53 track up to y 1.53
    pc 277 237
    r 277 221 323 287 locali
    r 289 221 323 323 locali
    # --- x (n1_n1): nfet drains at 1.055 and 2.015 um, strapped in met1 at
    # y 0.5 over n1's drain between them
    ncon 211; ncon 403
    r 211 51 245 117 locali
    r 403 51 437 117 locali
    mcon 211 83; mcon 403 83
    r 199 77 449 123 metal1
    # --- n1: pfet drain at 1.055 um, joined over the pfets of B and Cn to a
    # column over Cn's gate that comes down to y 0.85 and back to the nfet
    # drain at 1.535 um; met1 at y 1.905 to the output NAND2's gate
    pcon 211
    r 211 357 245 491 locali
    r 211 357 391 405 locali
    r 357 153 391 405 locali
    r 307 153 391 187 locali
    ncon 307
    r 307 51 341 187 locali
    mcon 300 364
    r 288 358 1183 404 metal1
    # --- Cn: drains at I2's left end (2.535 um); its gate contact sits in the
    # break (poly from Cn's gate under n1's column), the drain column steps
    # left to meet it
    ncon 507; pcon 507
    r 471 51 541 119 locali
    r 471 51 505 339 locali
    r 471 305 541 339 locali
    r 507 305 541 491 locali
    r 425 205 505 271 locali
    pc 425 221
    r 393 205 415 271 poly
    # --- C, D: contacts mid-band, li on the x = 2.89 and 3.23 tracks
    pc 539 221
    r 539 205 595 271 locali
    r 561 153 595 271 locali
    pc 635 221
    r 629 153 669 271 locali
    # --- Dn: drains at I2's right end (3.375 um), stepping right to the gate
    # contact of the NAND2's Dn in the break
    ncon 675; pcon 675
    r 675 51 737 119 locali
    r 703 51 737 339 locali
    r 675 305 737 339 locali
    r 675 305 709 491 locali
    r 703 205 775 271 locali
    pc 741 221
    r 785 205 823 271 poly
    # --- n2: nfet drain at I3's left end, joined over Dn's nfet to a column
    # over Dn's gate, over the pfets of Dn and E to the pfet drain and on to
    # the rail column, which comes down above E's contact to the gate of
    # the output NAND2
    ncon 779
    r 779 51 853 117 locali
    r 819 51 853 405 locali
    pcon 863
    r 863 357 897 491 locali
    r 819 357 981 405 locali
    r 947 289 981 405 locali
    r 947 289 1035 323 locali
    pc 1001 221
    r 1001 205 1035 323 locali
    # --- E: contact low in the band, li on the x = 4.59 track
    pc 905 205
    r 901 153 967 255 locali
    # --- Y: nfet drain at I3's right end, joined over n1's nfet and z to a
    # column up to the pfet drain at 5.215 um; the li over the nfets carries
    # the pin's mcon positions (y 0.51)
    ncon 1127
    r 1015 51 1165 119 locali
    r 1069 51 1103 405 locali
    pcon 1043
    r 1043 357 1077 491 locali
    # --- n1 at the output NAND2: contact at I3's right end, li up to the
    # met1 at y 1.905
    pc 1137 221
    r 1117 205 1127 271 poly
    r 1137 205 1171 398 locali
    mcon 1137 364
}

proc ::prim5::ports {W} {
    pin 85 221 119 255 locali A 1 input signal
    pin 289 221 323 255 locali B 2 input signal
    pin 561 221 595 255 locali C 3 input signal
    pin 629 221 663 255 locali D 4 input signal
    pin 901 221 935 255 locali E 5 input signal
    # the rails before the well labels inside them (an unnamed `port` takes
    # the first label in the box), as lab 1's cells
    pin 0 -48 $W 48 metal1 VGND 6 bidirectional ground abutment
    pin 0 496 $W 592 metal1 VPWR 9 bidirectional power abutment
    pin 1037 85 1071 119 locali Y 10 output signal
    pin 1105 85 1139 119 locali Y 10 output signal
    pin 29 -17 63 17 pwell VNB 7 bidirectional ground
    pin 29 527 63 561 nwell VPB 8 bidirectional power
}

proc ::prim5::make {dir} {
    variable cell
    variable W
    ::draw::begin $cell
    rails $W
    ::prim5::wells $W
    devices
    nets
    implants $W
    ports $W
    props $W
    save [file join $dir $cell]
}

::draw::setup
::prim5::make $DIR

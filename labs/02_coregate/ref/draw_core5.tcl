# Draws lab 2's reference sky130_ar_sc_hd__core5_1: f = a'(b + c') + d'e as one
# CoreGate, Y = !((A + Bn.C)(D + En)), with lab 1's two-high stacked
# inverters making Bn = !B and En = !E (18 transistors, the netlist
# labs/02_coregate/spice/sky130_ar_sc_hd__core5_1.spice).  Run from the top of
# the repository:
#   RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   magic -dnull -noconsole -rcfile $RC labs/02_coregate/ref/draw_core5.tcl </dev/null
# Optional var: DIR (output folder; default this script's folder).  Shared
# procedures: labs/draw.tcl (::draw).  Internal units (5 nm) throughout.
#
# 12 sites (5.52 um).  Three diffusion strips, left to right:
#   B's inverter   VGND|B|.|B|Bn             (i0 i1 i2)
#   the CoreGate   Yn1|C|.|Bn|Y|A|Yn1|D|VGND|En|Yn1     NMOS (g0 .. g5)
#                  Yp1|C|VPWR|Bn|Yp1|A|Y|D|.|En|VPWR    PMOS
#   E's inverter   En|E|.|E|VGND                (j0 j1 j2)
# one gate order for both networks (an Euler path of each), so every gate is
# one straight poly column.  Each inverter's output column faces the core
# across a diffusion break, next to the gate it drives (Bn the core's second,
# En its last).  11 sites would need the two inverters to share their
# VGND/VPWR column (a break less); then one inverter's output has to cross
# the other's and Y on met1, and we found no such arrangement whose pins all
# reach the met1 tracks within the 0.46 um saved.  What li1 cannot route
# without crossing Y (Y runs from its NMOS drain g2 to its PMOS drain g3, A's
# gate between them) goes on met1 over the diffusion rows, away from the
# pins' tracks: Yn1 (g0 g3 g5) over the NMOS row, Yp1 (g0 g2) over the PMOS
# row.  Bn reaches its gate over the PMOS transistors, below Yp1's pads.
# The gap g2 is 0.30 um wider than a contact needs, so that Y's li column
# keeps li spacing from the gate contacts of Bn and A on both sides; En's
# poly steps 0.06 um right between the rows, so that D's contact pad may
# reach into the gap D|En.  Every signal pin has a 0.17 um li strip on a
# met1 track (x = 0.17 + 0.34 i um) through y = 1.19 and 1.53 um.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] draw.tcl]
if {![info exists DIR]} {set DIR $here}

namespace eval ::core5 {
    namespace path ::draw
    variable cell sky130_ar_sc_hd__core5_1
    variable W 1104
    # rows: NMOS W 0.42, PMOS W 0.84, both L 0.15; gate contacts at y 1.075 um
    variable yn0 47
    variable yn1 131
    variable yp0 329
    variable yp1 497
    variable L 30
    variable ypc 215
    # the three strips: c NAME a contact column, g NAME a gate, u - an
    # uncontacted gap (poly spacing), + N extra space before the next item
    variable strips {
        inv_b  {c i0 g B1 u - g B2 c i2}
        core   {c g0 g C c g1 g Bn + 26 c g2 + 34 g A c g3 g D c g4 g En c g5}
        inv_e  {c j0 g E1 u - g E2 c j2}
    }
}

# Left x of each item of ITEMS laid from X0 (its first contact); returns
# {positions diff_left diff_right}.
proc ::core5::walk {x0 items} {
    set x $x0
    set prev ""
    set pos [dict create]
    foreach {k n} $items {
        switch -- $k {
            c {
                if {$prev eq "g"} {incr x 10}
                dict set pos $n $x
                incr x 34
            }
            g {
                if {$prev eq "c"} {incr x 10}
                dict set pos $n $x
                incr x 30
            }
            u {incr x 42}
            + {incr x $n; continue}
        }
        set prev $k
    }
    list $pos [expr {$x0 - 8}] [expr {$x + 8}]
}

# All positions, keyed by item name; the strips 0.27 um apart.
proc ::core5::place {} {
    variable strips
    set x0 35
    set all [dict create]
    foreach {s items} $strips {
        lassign [walk $x0 $items] pos d0 d1
        set all [dict merge $all $pos]
        dict set all $s [list $d0 $d1]
        set x0 [expr {$d1 + 54 + 8}]
    }
    return $all
}

# A gate: poly column from 0.13 below the NMOS to 0.13 above the PMOS, the
# std-cell device types on both crossings.
proc ::core5::gate {x} {
    variable yn0; variable yn1; variable yp0; variable yp1; variable L
    r $x [expr {$yn0-26}] [expr {$x+$L}] [expr {$yp1+26}] poly
    r $x $yn0 [expr {$x+$L}] $yn1 scnmos
    r $x $yp0 [expr {$x+$L}] $yp1 scpmoshvt
}

# A gate contact at X (its left edge) and y 1.075 um, with its poly pad
# (0.05 um each side, 0.08 um above and below) from P0 to P1.
proc ::core5::pc {x p0 p1} {
    variable ypc
    r $p0 [expr {$ypc-16}] $p1 [expr {$ypc+50}] poly
    r $x $ypc [expr {$x+34}] [expr {$ypc+34}] polycont
}

# Diffusion contacts of column X: NMOS one licon; PMOS MODE hi (one licon
# near the top, so that li may pass below it), two (two licons) or none.
proc ::core5::ncon {x} {
    r $x 72 [expr {$x+34}] 106 ndiffc
}
proc ::core5::pcon {x mode} {
    if {$mode in {hi two}} {r $x 443 [expr {$x+34}] 477 pdiffc}
    if {$mode eq "two"} {r $x 375 [expr {$x+34}] 409 pdiffc}
}

# li rectangle 0.17 um wide on column X from Y0 to Y1.
proc ::core5::col {x y0 y1} {r $x $y0 [expr {$x+34}] $y1 locali}

# An mcon (viali) on column X at Y0 (its met1 is drawn with the wire).
proc ::core5::via {x y0} {r $x $y0 [expr {$x+34}] [expr {$y0+34}] viali}

proc ::core5::body {} {
    variable W; variable yn0; variable yn1; variable yp0; variable yp1
    set p [place]
    dict with p {}
    # diffusion
    foreach s {inv_b core inv_e} {
        lassign [dict get $p $s] d0 d1
        r $d0 $yn0 $d1 $yn1 ndiff
        r $d0 $yp0 $d1 $yp1 pdiff
    }
    # the devices' pwell, joined to VNB's labelled square (as lab 1)
    lassign [dict get $p inv_b] d0
    lassign [dict get $p inv_e] - d1
    r [expr {$d0-26}] 21 [expr {$d1+26}] [expr {$yn1+26}] pwell
    r 29 17 63 21 pwell
    # gates
    foreach g {B1 B2 C Bn A D E1 E2} {gate [dict get $p $g]}
    # En's column: straight through both rows, 0.06 um to the right beside
    # D's pad (y = 0.87 to 1.435 um, in two 0.03 um steps each way, and
    # widened right from 0.075 um off the diffusion), so that the pad keeps
    # poly spacing from it and the bends keep poly width
    set x $En
    r $x [expr {$yn0-26}] [expr {$x+30}] 166 poly
    r [expr {$x+30}] [expr {$yn1+15}] [expr {$x+42}] [expr {$yp0-15}] poly
    r [expr {$x+6}] 166 [expr {$x+42}] 174 poly
    r [expr {$x+12}] 174 [expr {$x+42}] 287 poly
    r [expr {$x+6}] 287 [expr {$x+42}] 295 poly
    r $x 295 [expr {$x+30}] [expr {$yp1+26}] poly
    r $x $yn0 [expr {$x+30}] $yn1 scnmos
    r $x $yp0 [expr {$x+30}] $yp1 scpmoshvt
    # gate contacts: the inverters' on a poly bar across their gate pair;
    # C's pad reaches left (over g0), D's right, En's right of its step
    pc [expr {($B1+30+$B2)/2-17}] $B1 [expr {$B2+30}]
    pc [expr {($E1+30+$E2)/2-17}] $E1 [expr {$E2+30}]
    pc [expr {$C-14}] [expr {$C-24}] [expr {$C+30}]
    pc [expr {$Bn-2}] [expr {$Bn-12}] [expr {$Bn+42}]
    pc [expr {$A-2}] [expr {$A-12}] [expr {$A+42}]
    pc [expr {$D+10}] $D [expr {$D+54}]
    pc [expr {$En+36}] [expr {$En+26}] [expr {$En+80}]
    # diffusion contacts
    foreach c {i0 i2 g0 g2 g3 g4 g5 j0 j2} {ncon [dict get $p $c]}
    foreach {c m} {i0 two i2 two g0 hi g1 hi g2 hi g3 two g5 two j0 two j2 two} {
        pcon [dict get $p $c] $m
    }
    # VGND: NMOS sources to the rail
    foreach c {i0 g4 j2} {col [dict get $p $c] -17 122}
    # VPWR: PMOS sources to the rail (g1 from its one high licon)
    foreach c {i0 g5 j2} {col [dict get $p $c] 359 561}
    col $g1 427 561
    # Bn: the inverter's drain column, over the PMOS gates of C and the
    # core's left end at y = 1.795..1.965 um (below Yp1's pads), down to Bn's
    # gate contact
    col $i2 56 493
    r $i2 359 [expr {$Bn+32}] 393 locali
    col [expr {$Bn-2}] 199 393
    # En: the inverter's drain column, and li at the contacts' height to En's
    # gate contact
    col $j0 56 493
    r [expr {$En+36}] 199 [expr {$En+70}] 265 locali
    r [expr {$En+36}] 215 [expr {$j0+34}] 249 locali
    # Y: NMOS drain g2 up (0.19 um wide: over the x = 2.55 um track), over
    # A's PMOS gate at y = 1.785..1.965 um to the PMOS drain g3
    r $g2 56 [expr {$g2+38}] 393 locali
    r $g2 357 [expr {$g3+34}] 393 locali
    col $g3 357 493
    # Yn1: the NMOS row's met1
    foreach c {g0 g3 g5} {
        col [dict get $p $c] 56 122
        via [dict get $p $c] 82
    }
    r [expr {$g0-12}] 76 [expr {$g5+46}] 122 metal1
    # Yp1: the PMOS row's met1
    foreach c {g0 g2} {
        col [dict get $p $c] 427 493
        via [dict get $p $c] 428
    }
    r [expr {$g0-12}] 422 [expr {$g2+46}] 468 metal1
    # pins: each gate contact's li and a strip on a met1 track through
    # y = 1.19 and 1.53 um: x = 0.51 (B), 1.53 (C), 2.89 (A), 3.57 (D, up to
    # 1.87 um over the uncontacted g4), 4.93 um (E)
    set B [expr {($B1+30+$B2)/2-17}]
    r 85 199 [expr {$B+34}] 265 locali
    r 85 199 119 323 locali
    r 289 199 [expr {$C+20}] 265 locali
    r 289 199 323 323 locali
    r [expr {$A-6}] 199 [expr {$A+32}] 323 locali
    r [expr {$D+10}] 199 731 265 locali
    r 697 199 731 391 locali
    set E [expr {($E1+30+$E2)/2-17}]
    r $E 199 1003 265 locali
    r 969 199 1003 323 locali
}

# Ports, indexed in the kit's order: A B C D E VGND VNB VPB VPWR Y.
proc ::core5::ports {} {
    variable W
    pin 561 221 595 255 locali A 1 input signal
    pin 85 221 119 255 locali B 2 input signal
    pin 289 221 323 255 locali C 3 input signal
    pin 697 221 731 255 locali D 4 input signal
    pin 969 221 1003 255 locali E 5 input signal
    pin 0 -48 $W 48 metal1 VGND 6 bidirectional ground abutment
    pin 0 496 $W 592 metal1 VPWR 9 bidirectional power abutment
    pin 493 221 527 255 locali Y 10 output signal
    pin 493 289 527 323 locali Y 10 output signal
    # the well labels after the rails: a rail's box holds them
    pin 29 -17 63 17 pwell VNB 7 bidirectional ground
    pin 29 527 63 561 nwell VPB 8 bidirectional power
}

proc ::core5::make {dir} {
    variable cell
    variable W
    ::draw::begin $cell
    rails $W
    wells $W
    body
    implants $W
    ports
    props $W
    save [file join $dir $cell]
}

::draw::setup
::core5::make $DIR

# Draws lab 1's references sky130_ar_sc_hd__stkinv_1 and _2 (or, with STUB=1,
# the student stubs: boundary, rails and pin labels).  Run from the top of
# the repository:
#   RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   both refs:   magic -dnull -noconsole -rcfile $RC labs/01_stkinv/ref/draw.tcl </dev/null
#   one cell:    echo 'set CELLS sky130_ar_sc_hd__stkinv_2; source labs/01_stkinv/ref/draw.tcl' |
#                magic -dnull -noconsole -rcfile $RC
#                (sky130_ar_sc_hd__stkinv_1 likewise)
#   both stubs:  echo 'set STUB 1; source labs/01_stkinv/ref/draw.tcl' | magic -dnull -noconsole -rcfile $RC
#                (with CELLS for one stub)
# Optional vars: WN LN WP LP (internal units, 5 nm; every finger of both
# cells), STUB (0/1), CELLS (default both), DIR (output folder; default ref/,
# or stub/ with STUB=1).  Shared procedures: labs/draw.tcl (::draw).
# _1 is 4 sites wide (diff span of the L=0.25 PMOS stack plus diff-to-edge
# spacing does not fit in 3 sites); _2 is two _1 stacks mirrored about one
# shared Y drain column, 6 sites wide.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] draw.tcl]
foreach {v d} {WN 84 LN 36 WP 200 LP 50 STUB 0} {
    if {![info exists $v]} {set $v $d}
}
if {![info exists CELLS]} {set CELLS {sky130_ar_sc_hd__stkinv_1 sky130_ar_sc_hd__stkinv_2}}
if {![info exists DIR]} {
    set DIR [expr {$STUB ? [file join [file dirname $here] stub] : $here}]
}

namespace eval ::stkinv {
    namespace path ::draw
    # cell -> width (internal units), the left edge of the Y drain licons,
    # on the met1 track x = 1.53 um in _1; in _2 centred, so that the two
    # halves mirror onto each other; the proc drawing its devices
    variable cells {
        sky130_ar_sc_hd__stkinv_1 {W 368 xd 289 body ref1}
        sky130_ar_sc_hd__stkinv_2 {W 552 xd 259 body ref2}
    }
}

# One two-high stack pair (NMOS and PMOS) with its sources on the left of the
# drain licon column at XD, their li strapped to the rails.  Returns
# {g2l g1r d0 ybot ytop}: outer gate's left and inner gate's right edge, the
# diff's left edge, the drain li's extent.
proc ::stkinv::stack {xd} {
    global WN LN WP LP
    set g1r [expr {$xd - 11}]                  ;# 0.055 licon-to-gate
    set g2l [expr {$g1r - 2*$LP - 42}]         ;# PMOS gates 0.21 apart
    set xs  [expr {$g2l - 11 - 34}]
    set d0 [expr {$xs - 8}]
    set d1 [expr {$xd + 34 + 8}]
    set yn0 47;  set yn1 [expr {$yn0 + $WN}]
    set yp1 497; set yp0 [expr {$yp1 - $WP}]
    r [expr {$d0-26}] 21 [expr {$d1+26}] [expr {$yn1+26}] pwell
    r $d0 $yn0 $d1 $yn1 ndiff
    r $d0 $yp0 $d1 $yp1 pdiff
    # poly: two gates per strip, joined by a bar at y=1.19um carrying the contact
    r [expr {$g1r-$LN}] 21 $g1r 265 poly
    r [expr {$g1r-$LP}] 199 $g1r 523 poly
    r $g2l 21 [expr {$g2l+$LN}] 265 poly
    r $g2l 199 [expr {$g2l+$LP}] 523 poly
    r $g2l 199 $g1r 265 poly
    r [expr {$g1r-$LN}] $yn0 $g1r $yn1 scnmos
    r $g2l $yn0 [expr {$g2l+$LN}] $yn1 scnmos
    r [expr {$g1r-$LP}] $yp0 $g1r $yp1 scpmoshvt
    r $g2l $yp0 [expr {$g2l+$LP}] $yp1 scpmoshvt
    set ns [licons $xs $yn0 $WN ndiffc]
    set nd [licons $xd $yn0 $WN ndiffc]
    set ps [licons $xs $yp0 $WP pdiffc]
    # Y li must end 0.17 below the VPWR rail li (527) with 0.08 licon overlap
    set pd [licons $xd $yp0 $WP pdiffc [expr {527 - 34 - 16}]]
    r $xs 0 [expr {$xs+34}] [expr {[lindex $ns 1]+16}] locali
    r $xs [expr {[lindex $ps 0]-16}] [expr {$xs+34}] 544 locali
    set yb [expr {[lindex $nd 0]-16}]
    set yt [expr {[lindex $pd 1]+16}]
    r $xd $yb [expr {$xd+34}] $yt locali
    list $g2l $g1r $d0 $yb $yt
}

# Gate contact centred between the pair's gates, 0.11 below the PSDM edge
# (licon.9) at y=271, and A's li on the y=1.19um met1 track from it to 0.17
# short of the Y drain li.
proc ::stkinv::gate {g2l g1r xd} {
    set xc [expr {($g2l + $g1r) / 2}]
    r [expr {$xc-17}] 215 [expr {$xc+17}] 249 polycont
    r 17 214 [expr {$xd-34}] 262 locali
}

# VNB's labelled pwell square joined to the devices' pwell, as the kit's
# cells do, so that VNB's pin is that pwell and the LEF lists no pwell OBS.
proc ::stkinv::vnb {d0} {
    r [expr {$d0-26}] 17 63 21 pwell
}

proc ::stkinv::ref1 {W xd} {
    wells $W
    lassign [stack $xd] g2l g1r d0
    vnb $d0
    gate $g2l $g1r $xd
}

# Two _1 stacks mirrored about the Y drain column: [src] g g [Y] g g [src].
# The inner nodes stay separate; one poly bar under the Y li joins all four
# gate strips, so A needs one contact, on the left.
proc ::stkinv::ref2 {W xd} {
    set axis [expr {$xd + 17}]
    wells $W
    lassign [stack $xd] g2l g1r d0 yb yt
    mirrored $axis {stack $xd}
    vnb $d0
    r $g1r 199 [expr {2*$axis - $g1r}] 265 poly
    gate $g2l $g1r $xd
    # Y's li widened right onto the x=1.53um met1 track over the PMOS half:
    # three mcon positions (y = 1.53, 1.87, 2.21 um)
    r [expr {$xd+34}] 289 323 $yt locali
}

# Y: one label on the drain column between the diffs, one on the x=1.53um track.
proc ::stkinv::ports {W xd} {
    pin 85 221 119 255 locali A 1 input signal
    railports $W
    pin $xd 221 [expr {$xd+34}] 255 locali Y 6 output signal
    pin 289 357 323 391 locali Y 6 output signal
    wellports
}

# Draw CELL (reference, or stub when STUB) and save it in DIR.
proc ::stkinv::make {cell stub dir} {
    variable cells
    set c [dict get $cells $cell]
    dict with c {}
    ::draw::begin $cell
    rails $W
    if {!$stub} {$body $W $xd}
    # the stub carries the MASKHINTS too: without them Magic's GDS leaves
    # implant gaps between devices that the kit's KLayout deck rejects
    implants $W
    ports $W $xd
    props $W
    save [file join $dir $cell]
}

::draw::setup
foreach c $CELLS {::stkinv::make $c $STUB $DIR}

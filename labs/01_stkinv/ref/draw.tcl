# Draws sky130_ar_sc_hd__stkinv_1 (reference, or the student stub with STUB=1).
#   RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   ref:  magic -dnull -noconsole -rcfile $RC labs/01_stkinv/ref/draw.tcl </dev/null
#   stub: echo 'set STUB 1; set OUT labs/01_stkinv/stub/sky130_ar_sc_hd__stkinv_1;
#         source labs/01_stkinv/ref/draw.tcl' | magic -dnull -noconsole -rcfile $RC
# Optional vars: WN LN WP LP (internal units, 5 nm), STUB (0/1), OUT (path, no .mag).
# Units: internal (magscale 1 2). Cell 4 sites wide (diff span of the L=0.25
# PMOS stack plus diff-to-edge spacing does not fit in 3 sites).
foreach {v d} {WN 84 LN 36 WP 200 LP 50 STUB 0} {
    if {![info exists $v]} {set $v $d}
}
if {![info exists OUT]} {
    set OUT [file join [file dirname [info script]] sky130_ar_sc_hd__stkinv_1]
}
units internal
snap internal
drc off
# std-cell device types: only these make Magic emit areaid.standardc (81/4)
tech unlock scnmos
tech unlock scpmoshvt
cellname rename (UNNAMED) sky130_ar_sc_hd__stkinv_1
set W 368
proc r {x1 y1 x2 y2 l} {box $x1 $y1 $x2 $y2; paint $l}
proc lab {x1 y1 x2 y2 l text n cls use {shape ""}} {
    box $x1 $y1 $x2 $y2
    label $text FreeSans 25 0 0 0 c $l
    # by name when the label sits inside another port's label (VNB, VPB)
    set p [expr {$text in {VNB VPB} ? "port $text" : "port"}]
    {*}$p make $n; {*}$p index $n; {*}$p class $cls; {*}$p use $use
    if {$shape ne ""} {{*}$p shape $shape}
}
# licon column (pitch 0.34) centred in a diff of height h from y0; drops
# licons until the top stays <= ymax. Returns {bottom top} of the column.
proc licons {x y0 h type {ymax 1e9}} {
    set n [expr {max(1, ($h - 24 + 34) / 68)}]
    while {1} {
        set yb [expr {$y0 + ($h - (68 * $n - 34)) / 2}]
        set yt [expr {$yb + 68 * $n - 34}]
        if {$yt <= $ymax || $n == 1} break
        incr n -1
    }
    for {set y $yb} {$y < $yt} {incr y 68} {r $x $y [expr {$x+34}] [expr {$y+34}] $type}
    return [list $yb $yt]
}

# --- rails: li + viali + met1, same pitch as the kit (one viali per site)
foreach {yl} {-17 527} {
    r 0 $yl $W [expr {$yl+34}] locali
    for {set x 29} {$x < $W} {incr x 92} {r $x $yl [expr {$x+34}] [expr {$yl+34}] viali}
}
r 0 -48 $W 48 metal1
r 0 496 $W 592 metal1

if {!$STUB} {
    r -38 261 [expr {$W+38}] 582 nwell
    r 29 -17 63 17 pwell
    # Y side (right): drain licon column x 289..323 = the met1 track x=1.53um
    set xd 289
    set g1r [expr {$xd - 11}]                  ;# 0.055 licon-to-gate
    set g2l [expr {$g1r - 2*$LP - 42}]         ;# PMOS gates 0.21 apart
    set xs  [expr {$g2l - 11 - 34}]
    set d0 [expr {$xs - 8}]
    set d1 [expr {$xd + 34 + 8}]
    set yn0 47;  set yn1 [expr {$yn0 + $WN}]
    set yp1 497; set yp0 [expr {$yp1 - $WP}]
    r [expr {$d0-26}] 21 [expr {$d1+26}] [expr {$yn1+26}] pwell
    # join VNB's labelled pwell square to the devices' pwell, as the kit's
    # cells do, so that VNB's pin is that pwell and the LEF lists no pwell OBS
    r [expr {$d0-26}] 17 63 21 pwell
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
    # 0.11 below the PSDM edge (licon.9) at y=271
    r 190 215 224 249 polycont
    set ns [licons $xs $yn0 $WN ndiffc]
    set nd [licons $xd $yn0 $WN ndiffc]
    set ps [licons $xs $yp0 $WP pdiffc]
    # Y li must end 0.17 below the VPWR rail li (527) with 0.08 licon overlap
    set pd [licons $xd $yp0 $WP pdiffc [expr {527 - 34 - 16}]]
    r $xs 0 [expr {$xs+34}] [expr {[lindex $ns 1]+16}] locali
    r $xs [expr {[lindex $ps 0]-16}] [expr {$xs+34}] 544 locali
    r $xd [expr {[lindex $nd 0]-16}] [expr {$xd+34}] [expr {[lindex $pd 1]+16}] locali
    # A: li on the y=1.19um met1 track, 0.17 from the VPWR source li
    r 17 214 255 262 locali
    # implants/HVTP drawn edge to edge like the kit cells, so abutting
    # rows merge instead of leaving sub-0.38um notches (nsdm.1/psdm.1/hvtp.2)
    property MASKHINTS_NSDM 0 -38 $W 203
    property MASKHINTS_PSDM 0 271 $W 582
    property MASKHINTS_HVTP 0 250 $W 544
}

# --- labels / ports (order A VGND VNB VPB VPWR Y as the kit's inv_1)
lab 85 221 119 255 locali A 1 input signal
lab 0 -48 $W 48 metal1 VGND 2 bidirectional ground abutment
lab 0 496 $W 592 metal1 VPWR 5 bidirectional power abutment
lab 289 221 323 255 locali Y 6 output signal
lab 289 357 323 391 locali Y 6 output signal
lab 29 -17 63 17 pwell VNB 3 bidirectional ground
lab 29 527 63 561 nwell VPB 4 bidirectional power

property FIXED_BBOX "0 0 $W 544"
property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y R90"
save $OUT

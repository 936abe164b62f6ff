# Drawing procedures shared by the labs' reference cells (sourced inside Magic
# with the kit's sky130A.magicrc).  Internal units throughout (magscale 1 2:
# 1 unit = 5 nm); every cell is one unithd row, 2.72 um (544) high.
# Magic looks its commands up by the name they were called with (`::port`
# fails), so no proc here may take a Magic command's name: hence `pin`.
namespace eval ::draw {
    variable H 544
    # x-mirror of the drawing around axis (0: none): one half of a symmetric
    # cell is drawn once and painted twice
    variable axis 0
}

# Settings every drawing needs, once per Magic run.
proc ::draw::setup {} {
    units internal
    snap internal
    drc off
    # std-cell device types: only these make Magic emit areaid.standardc (81/4)
    tech unlock scnmos
    tech unlock scpmoshvt
}

# Make NAME the (empty) edit cell.  A cell of that name on the search path is
# not read: the drawing starts from nothing.
proc ::draw::begin {name} {
    # `cellname list exists` answers the name, or 0
    if {[cellname list exists $name] ne "0"} {error "cell $name already drawn in this run"}
    cellname create $name
    load $name -silent
}

proc ::draw::r {x1 y1 x2 y2 l} {
    variable axis
    if {$axis} {lassign [list [expr {2*$axis - $x2}] [expr {2*$axis - $x1}]] x1 x2}
    box $x1 $y1 $x2 $y2
    paint $l
}

# Run BODY with every rectangle mirrored around x = AXIS.
proc ::draw::mirrored {axis body} {
    set ::draw::axis $axis
    try {uplevel 1 $body} finally {set ::draw::axis 0}
}

# A port label; ports with one index may carry several labels.
proc ::draw::pin {x1 y1 x2 y2 l text n cls use {shape ""}} {
    box $x1 $y1 $x2 $y2
    label $text FreeSans 25 0 0 0 c $l
    # by name when the label sits inside another port's label (VNB, VPB)
    set p [expr {$text in {VNB VPB} ? "port $text" : "port"}]
    {*}$p make $n; {*}$p index $n; {*}$p class $cls; {*}$p use $use
    if {$shape ne ""} {{*}$p shape $shape}
}

# licon column (pitch 0.34) centred in a diff of height h from y0; drops
# licons until the top stays <= ymax. Returns {bottom top} of the column.
proc ::draw::licons {x y0 h type {ymax 1e9}} {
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

# Rails of a cell W wide: li + viali + met1, the kit's pitch (one viali per site).
proc ::draw::rails {W} {
    foreach {yl} {-17 527} {
        r 0 $yl $W [expr {$yl+34}] locali
        for {set x 29} {$x < $W} {incr x 92} {r $x $yl [expr {$x+34}] [expr {$yl+34}] viali}
    }
    r 0 -48 $W 48 metal1
    r 0 496 $W 592 metal1
}

# Power ports on the rails and well ports on the left rail squares, indexed in
# the kit's port order (A 1, VGND 2, VNB 3, VPB 4, VPWR 5, Y 6).
proc ::draw::railports {W} {
    pin 0 -48 $W 48 metal1 VGND 2 bidirectional ground abutment
    pin 0 496 $W 592 metal1 VPWR 5 bidirectional power abutment
}
proc ::draw::wellports {} {
    pin 29 -17 63 17 pwell VNB 3 bidirectional ground
    pin 29 527 63 561 nwell VPB 4 bidirectional power
}

# nwell over the PMOS half, 0.19 past both cell edges as the kit's cells, and
# the pwell square under VNB's label (the cell's devices' pwell joins it).
proc ::draw::wells {W} {
    r -38 261 [expr {$W+38}] 582 nwell
    r 29 -17 63 17 pwell
}

# Implants and HVTP drawn edge to edge like the kit cells, so abutting rows
# merge instead of leaving sub-0.38um notches (nsdm.1/psdm.1/hvtp.2).
proc ::draw::implants {W} {
    property MASKHINTS_NSDM 0 -38 $W 203
    property MASKHINTS_PSDM 0 271 $W 582
    property MASKHINTS_HVTP 0 250 $W 544
}

# Boundary and LEF properties of a core cell W wide.
proc ::draw::props {W} {
    variable H
    property FIXED_BBOX "0 0 $W $H"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

#!/usr/bin/env tclsh
# Check a library LEF against the layouts it was written from.
# usage: tclsh views/lef/check_lef.tcl -lef LIB.lef -layout SHAPES.txt ?-tlef TECH.tlef? CELL ...
#   SHAPES.txt: the dump grader/magic/lefshapes.tcl writes of the cells' .mag (ports,
#   FIXED_BBOX, paint per LEF layer); TECH.tlef holds the SITE (default the kit's nom.tlef
#   under $PDK_ROOT/$PDK). The LEF is compared with the layout, not with a regenerated LEF:
#   - header statements once each, END LIBRARY last, one MACRO per cell, no other;
#     no header statement beyond VERSION, BUSBITCHARS, DIVIDERCHAR (NOWIREEXTENSIONATPIN
#     is obsolete since LEF 5.6 and draws OpenROAD's LEFPARS-2008 warning);
#   - CLASS CORE, SITE unithd, SYMMETRY X Y R90, FOREIGN = name at 0 0, ORIGIN 0 0;
#   - SIZE = the .mag's FIXED_BBOX, height = the site height, width a whole number of sites;
#   - PINs = the .mag's ports, DIRECTION/USE/SHAPE from the port's class/use/shape;
#   - every pin RECT lies inside the paint, on its LAYER, connected to a label of
#     that port (so a RECT moved off its shape, or onto another net, is caught);
#   - every label of the port on a layer the pin uses is covered by the pin's RECTs,
#     and every layer a pin uses carries a label of that port;
#   - every OBS RECT lies inside paint of its layer; all numbers on the 0.005 um grid;
#   - each MACRO's PINs in the cell table's pin order (cells.tcl `pins`, views/ports.tcl).
#     LEF readers match pins by name and the LEF standard fixes no pin order; the
#     order compared is that of the PIN statements in the MACRO, which Magic writes
#     in the order of the layout's port numbers, the order its extracted netlist
#     gives the .subckt ports: so the layout's port numbering, and through it the
#     LEF, carries the table's order as the SPICE and Verilog views do;
#   - every statement is one this LEF uses (MACRO: CLASS FOREIGN ORIGIN SIZE
#     SYMMETRY SITE; PIN: DIRECTION USE SHAPE ANTENNAGATEAREA ANTENNADIFFAREA;
#     PORT and OBS: LAYER RECT), every number a number, every MACRO and PIN
#     closed by its END: a cut, garbled or junk line is a finding, never skipped.
# The layout dump is lefshapes.tcl's own file (ARLUNE_SHAPES): a line of it
# that is not one of its keyword lines with integers where it prints them, or
# a dump without UNITS, is a finding.
# Lines: one per finding `LEFCHK <cell|-> <code> <details>`; then
#   `LEFCHK_CELL <cell> <pins> <rects>` per cell checked and `LEFCHK_FAIL <n>`.
# the table's pin order
source [file join [file dirname [file dirname [file normalize [info script]]]] ports.tcl]
namespace eval ::lefchk {
    variable nfail 0
    variable upm 0
    array set dirmap {input INPUT output OUTPUT tristate {OUTPUT TRISTATE} bidirectional INOUT inout INOUT feedthrough FEEDTHRU}
    array set usemap {signal SIGNAL analog ANALOG power POWER ground GROUND clock CLOCK}
    # the statements a MACRO and a PIN of this library's LEF hold
    variable macrostmts {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE}
    variable pinstmts {DIRECTION USE SHAPE ANTENNAGATEAREA ANTENNADIFFAREA}
}

proc ::lefchk::slurp {f} {set h [open $f r]; set d [read $h]; close $h; return $d}
proc ::lefchk::finding {cell code args} {
    variable nfail
    incr nfail
    puts "LEFCHK $cell $code [join $args]"
}
# microns -> internal units; "" when off the internal grid or no number
proc ::lefchk::um2int {v} {
    variable upm
    if {![string is double -strict $v]} {return ""}
    set x [expr {$v * $upm}]
    set r [expr {round($x)}]
    if {abs($x - $r) > 1e-6} {return ""}
    return $r
}
proc ::lefchk::int2um {ir} {
    variable upm
    lmap v $ir {format %.3f [expr {double($v) / $upm}]}
}

# ---------------------------------------------------------------- layout

# lefshapes.tcl's output: dict units, nomag, cells {CELL {magscale bbox ports layers done}}
# with layers {L {pin {magscale types rects} obs {...}}} in the order Magic gave them.
proc ::lefchk::layout {file cells} {
    set d [dict create units 0 nomag "" cells {} bad {}]
    foreach line [split [slurp $file] \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}] || [lindex $line 0] ni {UNITS NO_MAG CELL FIXED_BBOX PORT LAYER RECT END}} {
            dict lappend d bad $line
            continue
        }
        set rest [lassign $line key cell]
        if {![layoutline $key $cell $rest]} {dict lappend d bad $line; continue}
        if {$key eq "UNITS"} {dict set d units $cell; continue}
        if {$cell ni $cells} continue
        switch -- $key {
            NO_MAG {if {[dict get $d nomag] eq ""} {dict set d nomag $cell}}
            CELL {dict set d cells $cell [dict create magscale [lindex $rest 0] bbox {} ports {} layers {} done 0]}
            FIXED_BBOX {dict set d cells $cell bbox [lindex $rest 0]}
            PORT {dict with d cells $cell {lappend ports $rest}}
            LAYER {
                lassign $rest what L ms types
                dict set d cells $cell layers $L $what [dict create magscale $ms types $types rects {}]
            }
            RECT {
                lassign $rest what L
                dict with d cells $cell layers $L $what {lappend rects [lrange $rest 2 5]}
            }
            END {dict set d cells $cell done 1}
        }
    }
    return $d
}

# Is a keyword line of the layout dump whole: its numbers integers, as
# grader/magic/lefshapes.tcl prints them?
proc ::lefchk::layoutline {key cell rest} {
    set ints {}
    switch -- $key {
        UNITS {return [expr {[string is integer -strict $cell] && $cell > 0}]}
        NO_MAG - END {return [expr {$cell ne ""}]}
        CELL {set ints [lindex $rest 0]}
        FIXED_BBOX {set ints [lindex $rest 0]; if {[llength $ints] != 4} {return 0}}
        PORT {set ints [lrange $rest 2 6]; if {[llength $ints] != 5} {return 0}}
        LAYER {if {[llength $rest] != 4} {return 0}; set ints [lindex $rest 2]}
        RECT {set ints [lrange $rest 2 end]; if {[llength $ints] != 4} {return 0}}
    }
    if {$cell eq ""} {return 0}
    foreach v $ints {if {![string is integer -strict $v]} {return 0}}
    return 1
}

# --- geometry on integer rects {x1 y1 x2 y2}
proc ::lefchk::touches {a b} {
    # closed intersection
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc ::lefchk::connects {a b} {
    # overlap, or a shared edge of positive length (corners do not connect)
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set w [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set h [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$w >= 0 && $h >= 0 && ($w > 0 || $h > 0)}
}
# Is rect r inside the union of rects? (elementary cells of the grid of all edges)
proc ::lefchk::covered {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    set near {}
    foreach q $rects {
        if {![touches $q $r]} continue
        lappend near $q
        lassign $q qx1 qy1 qx2 qy2
        foreach v [list $qx1 $qx2] {if {$v > $x1 && $v < $x2} {lappend xs $v}}
        foreach v [list $qy1 $qy2] {if {$v > $y1 && $v < $y2} {lappend ys $v}}
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    # test points, doubled so that midpoints stay integers
    set tx {}; set ty {}
    if {[llength $xs] == 1} {set tx [list [expr {2 * $x1}]]} else {
        for {set i 1} {$i < [llength $xs]} {incr i} {lappend tx [expr {[lindex $xs $i-1] + [lindex $xs $i]}]}
    }
    if {[llength $ys] == 1} {set ty [list [expr {2 * $y1}]]} else {
        for {set i 1} {$i < [llength $ys]} {incr i} {lappend ty [expr {[lindex $ys $i-1] + [lindex $ys $i]}]}
    }
    foreach x $tx {
        foreach y $ty {
            set in 0
            foreach q $near {
                lassign $q qx1 qy1 qx2 qy2
                if {2*$qx1 <= $x && $x <= 2*$qx2 && 2*$qy1 <= $y && $y <= 2*$qy2} {set in 1; break}
            }
            if {!$in} {return 0}
        }
    }
    return 1
}
# Connected groups of rects: list of lists of rects.
proc ::lefchk::uf_root {arr i} {upvar $arr p; while {$p($i) != $i} {set i $p($i)}; return $i}
proc ::lefchk::components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set p($i) $i}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[connects [lindex $rects $i] [lindex $rects $j]]} {
                set a [uf_root p $i]; set b [uf_root p $j]
                if {$a != $b} {set p($a) $b}
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} {lappend g([uf_root p $i]) [lindex $rects $i]}
    foreach k [lsort -integer [array names g]] {lappend groups $g($k)}
    return $groups
}

# ---------------------------------------------------------------- LEF

# statement = tokens up to ';'
proc ::lefchk::stmt {toksv iv} {
    upvar $toksv toks $iv i
    set s {}
    while {$i < [llength $toks] && [lindex $toks $i] ne ";"} {lappend s [lindex $toks $i]; incr i}
    incr i
    return $s
}
# The LEF as a dict: head (statements), macros {NAME {pins pinorder obs stmts}},
# endlib (count), trailing, order, dup.
proc ::lefchk::lefparse {file} {
    set text [slurp $file]
    regsub -all -line {#.*$} $text "" text
    set toks [regexp -all -inline {\S+} [string map {";" " ; "} $text]]
    set i 0; set n [llength $toks]
    set lib [dict create head {} macros {} endlib 0 trailing 0 order {}]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "MACRO"} {
            set name [lindex $toks [expr {$i + 1}]]; incr i 2
            set m [dict create pins {} pinorder {} obs {} stmts {} closed 0]
            while {$i < $n} {
                set t [lindex $toks $i]
                if {$t eq "END"} {
                    set e [lindex $toks [expr {$i + 1}]]; incr i 2
                    if {$e ne $name} {dict lappend m stmts [list BADEND $e]}
                    dict set m closed 1
                    break
                } elseif {$t eq "PIN"} {
                    set pn [lindex $toks [expr {$i + 1}]]; incr i 2
                    set pin [dict create stmts {} rects {} closed 0]
                    while {$i < $n} {
                        set t [lindex $toks $i]
                        if {$t eq "END"} {
                            if {[lindex $toks [expr {$i + 1}]] ne $pn} {dict lappend pin stmts [list BADEND [lindex $toks [expr {$i + 1}]]]}
                            dict set pin closed 1
                            incr i 2
                            break
                        }
                        if {$t eq "PORT"} {
                            incr i
                            set layer ""
                            while {$i < $n && [lindex $toks $i] ne "END"} {
                                set s [stmt toks i]
                                if {[lindex $s 0] eq "LAYER"} {set layer [lindex $s 1]} \
                                elseif {[lindex $s 0] eq "RECT"} {dict lappend pin rects [list $layer {*}[lrange $s 1 end]]} \
                                else {dict lappend pin stmts $s}
                            }
                            incr i
                        } else {
                            dict lappend pin stmts [stmt toks i]
                        }
                    }
                    if {[dict exists $m pins $pn]} {dict lappend m stmts [list DUPPIN $pn]}
                    dict set m pins $pn $pin
                    dict lappend m pinorder $pn
                } elseif {$t eq "OBS"} {
                    incr i
                    set layer ""
                    while {$i < $n && [lindex $toks $i] ne "END"} {
                        set s [stmt toks i]
                        if {[lindex $s 0] eq "LAYER"} {set layer [lindex $s 1]} \
                        elseif {[lindex $s 0] eq "RECT"} {dict lappend m obs [list $layer {*}[lrange $s 1 end]]} \
                        else {dict lappend m stmts [list OBS_STMT [lindex $s 0]]}
                    }
                    incr i
                } else {
                    dict lappend m stmts [stmt toks i]
                }
            }
            dict lappend lib order $name
            if {[dict exists $lib macros $name]} {dict set lib dup $name 1}
            dict set lib macros $name $m
        } elseif {$t eq "END" && [lindex $toks [expr {$i + 1}]] eq "LIBRARY"} {
            dict incr lib endlib
            incr i 2
            if {$i < $n} {dict set lib trailing 1}
        } else {
            dict lappend lib head [stmt toks i]
        }
    }
    return $lib
}

proc ::lefchk::stmtval {stmts key} {
    set r {}
    foreach s $stmts {if {[lindex $s 0] eq $key} {lappend r [lrange $s 1 end]}}
    return $r
}

# ---------------------------------------------------------------- check

# Check LEF against the layout dump LAYOUT of CELLS with the site of TLEF; prints the lines.
proc ::lefchk::check {lef layout tlef cells} {
    variable upm
    variable nfail 0
    # a file that cannot be read is a finding (the check cannot run)
    foreach f [list $lef $layout $tlef] {
        if {![file readable $f] || ![file isfile $f]} {finding - NO_FILE $f}
    }
    if {$nfail} {
        puts "LEFCHK_FAIL $nfail"
        return $nfail
    }
    set lay [layout $layout $cells]
    if {[dict get $lay nomag] ne ""} {
        finding - NO_MAG [dict get $lay nomag]
        puts "LEFCHK_FAIL $nfail"
        return $nfail
    }
    foreach l [dict get $lay bad] {finding - LAYOUT_LINE [string range $l 0 120]}
    set upm [dict get $lay units]
    if {$upm <= 0} {
        finding - NO_UNITS $layout
        puts "LEFCHK_FAIL $nfail"
        return $nfail
    }

    if {![regexp {SITE unithd\s.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [slurp $tlef] -> sitew siteh]} {
        finding - NO_SITE $tlef
        set sitew 0.46; set siteh 2.72
    }
    set lib [lefparse $lef]

    # header: each statement once, END LIBRARY once and last
    foreach kw {VERSION BUSBITCHARS DIVIDERCHAR} {
        set k [llength [stmtval [dict get $lib head] $kw]]
        if {$k != 1} {finding - HEADER_COUNT $kw $k}
    }
    foreach s [dict get $lib head] {
        if {[lindex $s 0] ni {VERSION BUSBITCHARS DIVIDERCHAR}} {finding - HEADER_UNKNOWN [lindex $s 0]}
    }
    if {[dict get $lib endlib] != 1} {finding - END_LIBRARY count [dict get $lib endlib]}
    if {[dict get $lib trailing]} {finding - END_LIBRARY not_last}
    if {[dict exists $lib dup]} {foreach c [dict keys [dict get $lib dup]] {finding $c MACRO_DUP}}
    foreach c [dict keys [dict get $lib macros]] {
        if {$c ni $cells} {finding $c MACRO_EXTRA}
    }
    # macros in CELLS order
    set lo [lmap c [dict get $lib order] {if {$c in $cells} {set c} else continue}]
    if {$lo ne [lmap c $cells {if {$c in $lo} {set c} else continue}]} {finding - MACRO_ORDER $lo}

    foreach cell $cells {
        if {![dict exists $lib macros $cell]} {finding $cell MACRO_MISSING; continue}
        if {![dict exists $lay cells $cell done] || ![dict get $lay cells $cell done]} {
            finding $cell NO_LAYOUT $layout
            continue
        }
        check_cell $cell [dict get $lib macros $cell] [dict get $lay cells $cell] $sitew $siteh
    }
    puts "LEFCHK_FAIL $nfail"
    return $nfail
}

# Check macro M against the cell's layout C.
proc ::lefchk::check_cell {cell m c sitew siteh} {
    variable upm; variable dirmap; variable usemap
    set fb [dict get $c bbox]
    if {[llength $fb] != 4} {finding $cell NO_FIXED_BBOX; set fb {0 0 0 0}}
    set labels [dict get $c ports]
    set scale [dict get $c magscale]

    # paint per LEF layer
    dict for {L sel} [dict get $c layers] {
        foreach what {pin obs} {
            set paint($what,$L) {}
            if {![dict exists $sel $what]} continue
            set paint($what,$L) [dict get $sel $what rects]
            if {$what eq "pin"} {set types($L) [dict get $sel $what types]}
            set fs [dict get $sel $what magscale]
            if {[llength $paint($what,$L)] && $fs ne $scale} {finding $cell MAGSCALE $scale vs $fs}
        }
        set comps($L) [components $paint(pin,$L)]
    }

    # statements of the macro
    variable macrostmts; variable pinstmts
    set st [dict get $m stmts]
    if {![dict get $m closed]} {finding $cell MACRO_UNCLOSED}
    foreach s $st {
        if {[lindex $s 0] in {BADEND DUPPIN OBS_STMT}} {finding $cell [lindex $s 0] [lindex $s 1]; continue}
        if {[lindex $s 0] ni $macrostmts} {finding $cell MACRO_STMT [string range [join $s] 0 80]}
    }
    # the PINs in the cell table's order
    if {![::vports::intable $cell]} {
        finding $cell NO_TABLE_ROW
    } elseif {[dict get $m pinorder] ne [::vports::order $cell]} {
        finding $cell PIN_ORDER lef [list [dict get $m pinorder]] table [list [::vports::order $cell]]
    }
    if {[stmtval $st CLASS] ne {CORE}} {finding $cell CLASS [stmtval $st CLASS]}
    if {[stmtval $st SITE] ne {unithd}} {finding $cell SITE [stmtval $st SITE]}
    if {[stmtval $st SYMMETRY] ne {{X Y R90}}} {finding $cell SYMMETRY [stmtval $st SYMMETRY]}
    set fo [stmtval $st FOREIGN]
    if {[llength $fo] != 1 || [lindex $fo 0 0] ne $cell || \
        ([llength [lindex $fo 0]] > 1 && ([um2int [lindex $fo 0 1]] != 0 || [um2int [lindex $fo 0 2]] != 0))} {
        finding $cell FOREIGN $fo
    }
    set or [stmtval $st ORIGIN]
    if {[llength $or] != 1 || [um2int [lindex $or 0 0]] ne "0" || [um2int [lindex $or 0 1]] ne "0"} {finding $cell ORIGIN $or}
    set sz [stmtval $st SIZE]
    lassign $fb fx1 fy1 fx2 fy2
    set w [expr {$fx2 - $fx1}]; set h [expr {$fy2 - $fy1}]
    if {[llength $sz] != 1 || [lindex $sz 0 1] ne "BY"} {
        finding $cell SIZE $sz
    } else {
        set lw [um2int [lindex $sz 0 0]]; set lh [um2int [lindex $sz 0 2]]
        if {$lw ne $w || $lh ne $h} {finding $cell SIZE [lindex $sz 0] vs FIXED_BBOX $fb}
        if {$lh ne [um2int $siteh]} {finding $cell SITE_HEIGHT [lindex $sz 0 2] vs $siteh}
        if {$lw eq "" || $lw % [um2int $sitew] != 0} {finding $cell SITE_WIDTH [lindex $sz 0 0] vs $sitew}
    }

    # ports of the .mag
    set ports {}
    foreach lab $labels {
        dict lappend ports [lindex $lab 0] $lab
    }
    set pins [dict get $m pins]
    foreach p [dict keys $ports] {if {![dict exists $pins $p]} {finding $cell PIN_MISSING $p}}
    set nrect 0
    foreach p [dict keys $pins] {
        if {![dict exists $ports $p]} {finding $cell PIN_EXTRA $p; continue}
        set pin [dict get $pins $p]
        set plabs [dict get $ports $p]
        lassign [lindex $plabs 0] - - - - - - - cls use shape
        set ps [dict get $pin stmts]
        if {![dict get $pin closed]} {finding $cell PIN_UNCLOSED $p}
        foreach s $ps {
            if {[lindex $s 0] eq "BADEND"} {finding $cell PIN_BADEND $p [lindex $s 1]; continue}
            if {[lindex $s 0] ni $pinstmts} {finding $cell PIN_STMT $p [string range [join $s] 0 80]; continue}
            if {[string match ANTENNA* [lindex $s 0]] && ([llength $s] != 2 || ![string is double -strict [lindex $s 1]])} {
                finding $cell PIN_VALUE $p [join $s]
            }
        }
        if {$cls ne "" && [stmtval $ps DIRECTION] ne [list $dirmap($cls)]} {finding $cell DIRECTION $p [join [stmtval $ps DIRECTION]] vs $cls}
        if {$use ne "" && [stmtval $ps USE] ne [list $usemap($use)]} {finding $cell USE $p [join [stmtval $ps USE]] vs $use}
        set lshape [stmtval $ps SHAPE]
        if {($shape eq "abutment") != ($lshape eq {ABUTMENT})} {finding $cell SHAPE $p [join $lshape] vs $shape}

        # pin rects per layer, in internal units
        set prects [dict get $pin rects]
        if {[llength $prects] == 0} {finding $cell PIN_NO_RECT $p}
        array unset byl
        foreach r $prects {
            incr nrect
            set L [lindex $r 0]
            if {[llength $r] != 5} {finding $cell BAD_RECT $p $r; continue}
            if {[llength [lsearch -all -not -regexp [lrange $r 1 4] {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}]]} {finding $cell BAD_NUMBER $p $r; continue}
            set ir [lmap v [lrange $r 1 4] {um2int $v}]
            if {![info exists comps($L)]} {finding $cell UNKNOWN_LAYER $p $L; continue}
            if {"" in $ir} {finding $cell OFF_GRID $p $r; continue}
            lassign $ir x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {finding $cell BAD_RECT $p $r; continue}
            lappend byl($L) $ir
        }
        foreach L [lsort [array names byl]] {
            # the port's own shapes on L: groups touching one of its labels on L
            set labsL {}
            foreach lab $plabs {
                lassign $lab - type lx1 ly1 lx2 ly2
                if {$type ni $types($L)} continue
                lappend labsL [list $lx1 $ly1 $lx2 $ly2]
            }
            if {[llength $labsL] == 0} {finding $cell PIN_LAYER_UNLABELED $p $L; continue}
            set ownrects {}
            foreach g $comps($L) {
                set hit 0
                foreach q $g {
                    foreach lr $labsL {if {[touches $lr $q]} {set hit 1; break}}
                    if {$hit} break
                }
                if {$hit} {lappend ownrects {*}$g}
            }
            foreach ir $byl($L) {
                if {![covered $ir $ownrects]} {finding $cell PIN_OFF_SHAPE $p $L [int2um $ir]}
            }
            foreach lr $labsL {
                if {![covered $lr $byl($L)]} {finding $cell LABEL_UNCOVERED $p $L [int2um $lr]}
            }
        }
    }
    foreach r [dict get $m obs] {
        incr nrect
        set L [lindex $r 0]
        if {[llength $r] != 5} {finding $cell BAD_RECT OBS $r; continue}
        if {[llength [lsearch -all -not -regexp [lrange $r 1 4] {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}]]} {finding $cell BAD_NUMBER OBS $r; continue}
        set ir [lmap v [lrange $r 1 4] {um2int $v}]
        if {![info exists comps($L)]} {finding $cell UNKNOWN_LAYER OBS $L; continue}
        if {"" in $ir} {finding $cell OFF_GRID OBS $r; continue}
        if {![covered $ir [concat $paint(pin,$L) $paint(obs,$L)]]} {finding $cell OBS_OFF_SHAPE $L [lrange $r 1 4]}
    }
    puts "LEFCHK_CELL $cell [dict size $pins] $nrect"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set pdk [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                       [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]]
    set lef ""; set layout ""; set cells {}
    set tlef [file join $pdk libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    for {set i 0} {$i < $argc} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -lef    {set lef [lindex $argv [incr i]]}
            -layout {set layout [lindex $argv [incr i]]}
            -tlef   {set tlef [lindex $argv [incr i]]}
            default {lappend cells $a}
        }
    }
    if {$lef eq "" || $layout eq "" || ![llength $cells]} {
        puts stderr "usage: check_lef.tcl -lef LIB.lef -layout SHAPES.txt ?-tlef TECH.tlef? CELL ..."
        exit 2
    }
    ::lefchk::check $lef $layout $tlef $cells
}

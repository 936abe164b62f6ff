# LEF views of the library: write them, or check a LEF against the layouts.
# Run with the current folder holding a copy CELL.mag of each cell.
# env: ARLUNE_CELLS  cell names, in library order
#      ARLUNE_MODE   write | check
#      ARLUNE_LEF    write: the library LEF to write; check: the LEF to check
#      ARLUNE_TLEF   (check, optional) tech LEF holding the SITE; default the kit's nom.tlef
#
# write: `lef write -toplayer` per cell (pins on their top layer, OBS for the
#   rest, like the kit's sky130_fd_sc_hd.lef), then one file: the header once,
#   the macros in ARLUNE_CELLS order, END LIBRARY. Magic's LEF has no date or
#   path in it, so the same .mag gives the same bytes.
#   Lines: LEF_CELL <cell> <npins>, then LEF <ncells> <file>.
# check: every finding is one line `LEFCHK <cell|-> <code> <details>`; then
#   `LEFCHK_CELL <cell> <pins> <rects>` per cell checked and `LEFCHK_FAIL <n>`.
#   The LEF is compared with the .mag, not with a regenerated LEF:
#   - header statements once each, END LIBRARY last, one MACRO per cell, no other;
#   - CLASS CORE, SITE unithd, SYMMETRY X Y R90, FOREIGN = name at 0 0, ORIGIN 0 0;
#   - SIZE = the .mag's FIXED_BBOX, height = the site height, width a whole number of sites;
#   - PINs = the .mag's ports, DIRECTION/USE/SHAPE from the port's class/use/shape;
#   - every pin RECT lies inside the paint, on its LAYER, connected to a label of
#     that port (so a RECT moved off its shape, or onto another net, is caught);
#   - every label of the port on a layer the pin uses is covered by the pin's RECTs,
#     and every layer a pin uses carries a label of that port;
#   - every OBS RECT lies inside paint of its layer; all numbers on the 0.005 um grid.

set cells $env(ARLUNE_CELLS)
set mode  $env(ARLUNE_MODE)
set lef   [file normalize $env(ARLUNE_LEF)]

proc slurp {f} {set h [open $f r]; set d [read $h]; close $h; return $d}

foreach cell $cells {
    if {![file exists $cell.mag]} {
        puts "LEF_ERROR no $cell.mag in [pwd]"
        if {$mode eq "check"} {puts "LEFCHK - NO_MAG $cell"; puts "LEFCHK_FAIL 1"}
        quit -noprompt
    }
}

if {$mode eq "write"} {
    set header ""
    set macros ""
    foreach cell $cells {
        load $cell
        file delete -force $cell.lef
        lef write $cell.lef -toplayer
        set text [slurp $cell.lef]
        set i [string first "\nMACRO $cell\n" $text]
        set j [string first "\nEND $cell\n" $text]
        if {$i < 0 || $j < 0} {
            puts "LEF_ERROR $cell no MACRO in $cell.lef"
            quit -noprompt
        }
        if {$header eq ""} {set header [string range $text 0 $i]}
        append macros [string range $text [expr {$i + 1}] [expr {$j + [string length "\nEND $cell\n"] - 1}]]
        puts "LEF_CELL $cell [regexp -all -line {^  PIN } $text]"
    }
    set h [open $lef w]
    fconfigure $h -translation lf
    puts -nonewline $h "${header}${macros}END LIBRARY\n"
    close $h
    puts "LEF [llength $cells] $lef"
    quit -noprompt
}

# ------------------------------------------------------------------ check
set nfail 0
proc finding {cell code args} {
    global nfail
    incr nfail
    puts "LEFCHK $cell $code [join $args]"
}

# LEF layer -> Magic type classes (pin geometry, extra OBS-only types)
array set magclass {
    li1 allli  met1 allm1  met2 allm2  met3 allm3  met4 allm4  met5 allm5
    nwell allnwell  pwell pwell
}
array set obsclass {li1 obsli met1 obsm1 met2 obsm2 met3 obsm3 met4 obsm4 met5 obsm5}

# Internal units per micron (magscale 1 2: 200).
set upm [expr {round(1.0 / [cif scale out])}]
proc um2int {v} {
    global upm
    set x [expr {$v * $upm}]
    set r [expr {round($x)}]
    if {abs($x - $r) > 1e-6} {return ""}
    return $r
}

# Paint rects of a saved .mag (all sections but checkpaint, labels, properties).
proc magrects {file} {
    set rects {}
    set sec ""
    foreach line [split [slurp $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec in {checkpaint labels properties end ""}} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
    }
    return $rects
}
proc magscale {file} {
    if {[regexp -line {^magscale (\d+) (\d+)} [slurp $file] -> a b]} {return "$a $b"}
    return ""
}
# Types that appear in a saved .mag.
proc magtypes {file} {
    set t {}
    foreach {- s} [regexp -all -inline -line {^<< (\S+) >>} [slurp $file]] {
        if {$s ni {checkpaint labels properties end}} {lappend t $s}
    }
    return $t
}

# Labels of the top cell with their ports: list of {text type x1 y1 x2 y2 index class use shape}.
proc maglabels {file} {
    set out {}
    set lines [split [slurp $file] \n]
    set sec ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec ne "labels"} continue
        set w [regexp -all -inline {\S+} $line]
        set kind [lindex $w 0]
        if {$kind ni {rlabel flabel label}} continue
        set type [lindex $w 1]
        set k 2
        if {[lindex $w $k] eq "s"} {incr k}
        lassign [lrange $w $k [expr {$k + 3}]] x1 y1 x2 y2
        if {$kind eq "flabel"} {set text [join [lrange $w [expr {$k + 10}] end]]} \
        else {set text [join [lrange $w [expr {$k + 5}] end]]}
        set port {}
        set nxt [regexp -all -inline {\S+} [lindex $lines [expr {$i + 1}]]]
        if {[lindex $nxt 0] eq "port"} {
            set cls ""; set use ""; set shape ""
            foreach t [lrange $nxt 3 end] {
                if {$t in {input output tristate bidirectional inout feedthrough}} {set cls $t} \
                elseif {$t in {signal analog power ground clock}} {set use $t} \
                elseif {$t in {abutment ring}} {set shape $t}
            }
            lappend out [list $text $type $x1 $y1 $x2 $y2 [lindex $nxt 1] $cls $use $shape]
        }
    }
    return $out
}

# --- geometry on integer rects {x1 y1 x2 y2}
proc touches {a b} {
    # closed intersection
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc connects {a b} {
    # overlap, or a shared edge of positive length (corners do not connect)
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set w [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set h [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$w >= 0 && $h >= 0 && ($w > 0 || $h > 0)}
}
# Is rect r inside the union of rects? (elementary cells of the grid of all edges)
proc covered {r rects} {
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
proc uf_root {arr i} {upvar $arr p; while {$p($i) != $i} {set i $p($i)}; return $i}
proc components {rects} {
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

# --- LEF reader: macros as dicts
proc lefparse {file} {
    set text [slurp $file]
    regsub -all -line {#.*$} $text "" text
    set toks [regexp -all -inline {\S+} [string map {";" " ; "} $text]]
    set i 0; set n [llength $toks]
    # statement = tokens up to ';'
    proc stmt {toksv iv} {
        upvar $toksv toks $iv i
        set s {}
        while {$i < [llength $toks] && [lindex $toks $i] ne ";"} {lappend s [lindex $toks $i]; incr i}
        incr i
        return $s
    }
    set lib [dict create head {} macros {} endlib 0 trailing 0 order {}]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "MACRO"} {
            set name [lindex $toks [expr {$i + 1}]]; incr i 2
            set m [dict create pins {} pinorder {} obs {} stmts {}]
            while {$i < $n} {
                set t [lindex $toks $i]
                if {$t eq "END"} {
                    set e [lindex $toks [expr {$i + 1}]]; incr i 2
                    if {$e ne $name} {dict lappend m stmts [list BADEND $e]}
                    break
                } elseif {$t eq "PIN"} {
                    set pn [lindex $toks [expr {$i + 1}]]; incr i 2
                    set pin [dict create stmts {} rects {}]
                    while {$i < $n} {
                        set t [lindex $toks $i]
                        if {$t eq "END"} {incr i 2; break}
                        if {$t eq "PORT"} {
                            incr i
                            set layer ""
                            while {$i < $n && [lindex $toks $i] ne "END"} {
                                set s [stmt toks i]
                                if {[lindex $s 0] eq "LAYER"} {set layer [lindex $s 1]} \
                                elseif {[lindex $s 0] eq "RECT"} {dict lappend pin rects [list $layer {*}[lrange $s 1 4]]} \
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
                        elseif {[lindex $s 0] eq "RECT"} {dict lappend m obs [list $layer {*}[lrange $s 1 4]]}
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

proc stmtval {stmts key} {
    set r {}
    foreach s $stmts {if {[lindex $s 0] eq $key} {lappend r [lrange $s 1 end]}}
    return $r
}

# Site from the tech LEF.
set pdkdir [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                      [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]]
set tlef [expr {[info exists env(ARLUNE_TLEF)] ? $env(ARLUNE_TLEF) : \
    [file join $pdkdir libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]}]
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
    if {[lindex $s 0] ni {VERSION BUSBITCHARS DIVIDERCHAR NOWIREEXTENSIONATPIN}} {finding - HEADER_UNKNOWN [lindex $s 0]}
}
if {[dict get $lib endlib] != 1} {finding - END_LIBRARY count [dict get $lib endlib]}
if {[dict get $lib trailing]} {finding - END_LIBRARY not_last}
if {[dict exists $lib dup]} {foreach c [dict keys [dict get $lib dup]] {finding $c MACRO_DUP}}
foreach c [dict keys [dict get $lib macros]] {
    if {$c ni $cells} {finding $c MACRO_EXTRA}
}
# macros in ARLUNE_CELLS order
set lo [lmap c [dict get $lib order] {if {$c in $cells} {set c} else continue}]
if {$lo ne [lmap c $cells {if {$c in $lo} {set c} else continue}]} {finding - MACRO_ORDER $lo}

array set dirmap {input INPUT output OUTPUT tristate {OUTPUT TRISTATE} bidirectional INOUT inout INOUT feedthrough FEEDTHRU}
array set usemap {signal SIGNAL analog ANALOG power POWER ground GROUND clock CLOCK}

box values -100000 -100000 100000 100000
foreach cell $cells {
    if {![dict exists $lib macros $cell]} {finding $cell MACRO_MISSING; continue}
    set m [dict get $lib macros $cell]
    load $cell
    set fb [property FIXED_BBOX]
    if {[llength $fb] != 4} {finding $cell NO_FIXED_BBOX; set fb {0 0 0 0}}
    set labels [maglabels $cell.mag]
    set scale [magscale $cell.mag]

    # paint per LEF layer, from a flattened copy
    set flat ${cell}__lefchk
    flatten $flat
    load $flat
    box values -100000 -100000 100000 100000
    foreach L [array names magclass] {
        foreach {what expr} [list pin $magclass($L) obs [expr {[info exists obsclass($L)] ? $obsclass($L) : ""}]] {
            set paint($what,$L) {}
            if {$expr eq ""} continue
            select clear
            select area $expr
            set f ${cell}__lefchk_${what}_$L
            select save $f
            set paint($what,$L) [magrects $f.mag]
            if {$what eq "pin"} {set types($L) [magtypes $f.mag]}
            set fs [magscale $f.mag]
            if {[llength $paint($what,$L)] && $fs ne $scale} {finding $cell MAGSCALE $scale vs $fs}
            file delete -force $f.mag
        }
        set comps($L) [components $paint(pin,$L)]
    }
    select clear

    # statements of the macro
    set st [dict get $m stmts]
    foreach s $st {if {[lindex $s 0] in {BADEND DUPPIN}} {finding $cell [lindex $s 0] [lindex $s 1]}}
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
        lassign $lab text type x1 y1 x2 y2 idx cls use shape
        dict lappend ports $text $lab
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
            set ir [lmap v [lrange $r 1 4] {um2int $v}]
            if {![info exists magclass($L)]} {finding $cell UNKNOWN_LAYER $p $L; continue}
            if {"" in $ir} {finding $cell OFF_GRID $p $r; continue}
            lassign $ir x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {finding $cell BAD_RECT $p $r; continue}
            lappend byl($L) $ir
        }
        foreach L [lsort [array names byl]] {
            # the port's own shapes on L: groups touching one of its labels on L
            set own {}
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
                if {![covered $ir $ownrects]} {
                    finding $cell PIN_OFF_SHAPE $p $L [lmap v $ir {format %.3f [expr {double($v) / $upm}]}]
                }
            }
            foreach lr $labsL {
                if {![covered $lr $byl($L)]} {
                    finding $cell LABEL_UNCOVERED $p $L [lmap v $lr {format %.3f [expr {double($v) / $upm}]}]
                }
            }
        }
    }
    foreach r [dict get $m obs] {
        incr nrect
        set L [lindex $r 0]
        set ir [lmap v [lrange $r 1 4] {um2int $v}]
        if {![info exists magclass($L)]} {finding $cell UNKNOWN_LAYER OBS $L; continue}
        if {"" in $ir} {finding $cell OFF_GRID OBS $r; continue}
        if {![covered $ir [concat $paint(pin,$L) $paint(obs,$L)]]} {finding $cell OBS_OFF_SHAPE $L [lrange $r 1 4]}
    }
    puts "LEFCHK_CELL $cell [dict size $pins] $nrect"
}
puts "LEFCHK_FAIL $nfail"
quit -noprompt

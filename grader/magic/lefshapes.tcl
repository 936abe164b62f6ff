# What views/lef/check_lef.tcl checks a LEF against: each cell's ports, FIXED_BBOX
# and paint per LEF layer. Run with the current folder holding a copy CELL.mag of each cell.
# env: ARLUNE_CELLS  cell names; ARLUNE_SHAPES  the dump file to write
# The dump is a file of its own, not Magic's output: Magic's messages go to its stdout,
# so every line of the dump is one of these, and check_lef.tcl can refuse any other.
# Lines, each a Tcl list, coordinates in internal units:
#   UNITS <per-um>                                internal units per micron, once
#   NO_MAG <cell>                                 CELL.mag missing: nothing follows
#   CELL <cell> <magscale>                        CELL.mag's `magscale a b` ({} if none)
#   FIXED_BBOX <cell> <x1 y1 x2 y2>               as Magic's property gives it
#   PORT <cell> <text> <type> <x1> <y1> <x2> <y2> <index> <class> <use> <shape>
#                                                 per port label of CELL.mag
#   LAYER <cell> pin|obs <lef-layer> <magscale> <types>   per selection of the flattened
#                                                 paint (magscale and Magic types of its save)
#   RECT <cell> pin|obs <lef-layer> <x1> <y1> <x2> <y2>   per paint rect of that selection
#   END <cell>
set cells $env(ARLUNE_CELLS)
set dump [open $env(ARLUNE_SHAPES) w]
proc dumpline {line} {puts $::dump $line}
# LEF layer -> Magic type classes of pin geometry, and of OBS-only types
array set magclass {
    li1 allli  met1 allm1  met2 allm2  met3 allm3  met4 allm4  met5 allm5
    nwell allnwell  pwell pwell
}
array set obsclass {li1 obsli met1 obsm1 met2 obsm2 met3 obsm3 met4 obsm4 met5 obsm5}

proc slurp {f} {set h [open $f r]; set d [read $h]; close $h; return $d}
proc magscale {text} {
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} {return "$a $b"}
    return ""
}
# Paint rects and types of a saved .mag (all sections but checkpaint, labels, properties).
proc magpaint {text rv tv} {
    upvar $rv rects $tv types
    set rects {}; set types {}
    set sec ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} {
            if {$sec ni {checkpaint labels properties end}} {lappend types $sec}
            continue
        }
        if {$sec in {checkpaint labels properties end ""}} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {lappend rects [list $a $b $c $d]}
    }
}
# Port labels of a .mag: {text type x1 y1 x2 y2 index class use shape} each.
proc magports {text} {
    set out {}
    set lines [split $text \n]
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
        set text [join [lrange $w [expr {$k + ($kind eq "flabel" ? 10 : 5)}] end]]
        set nxt [regexp -all -inline {\S+} [lindex $lines [expr {$i + 1}]]]
        if {[lindex $nxt 0] ne "port"} continue
        set cls ""; set use ""; set shape ""
        foreach t [lrange $nxt 3 end] {
            if {$t in {input output tristate bidirectional inout feedthrough}} {set cls $t} \
            elseif {$t in {signal analog power ground clock}} {set use $t} \
            elseif {$t in {abutment ring}} {set shape $t}
        }
        lappend out [list $text $type $x1 $y1 $x2 $y2 [lindex $nxt 1] $cls $use $shape]
    }
    return $out
}

foreach cell $cells {
    if {![file exists $cell.mag]} {dumpline [list NO_MAG $cell]; close $dump; quit -noprompt}
}
dumpline [list UNITS [expr {round(1.0 / [cif scale out])}]]
foreach cell $cells {
    set text [slurp $cell.mag]
    load $cell
    dumpline [list CELL $cell [magscale $text]]
    dumpline [list FIXED_BBOX $cell [property FIXED_BBOX]]
    foreach p [magports $text] {dumpline [list PORT $cell {*}$p]}
    set flat ${cell}__lefchk
    flatten $flat
    load $flat
    box values -100000 -100000 100000 100000
    foreach L [array names magclass] {
        foreach what {pin obs} {
            set expr [expr {$what eq "pin" ? $magclass($L) : ([info exists obsclass($L)] ? $obsclass($L) : "")}]
            if {$expr eq ""} continue
            select clear
            select area $expr
            set f ${cell}__lefchk_${what}_$L
            select save $f
            set saved [slurp $f.mag]
            file delete -force $f.mag
            magpaint $saved rects types
            dumpline [list LAYER $cell $what $L [magscale $saved] $types]
            foreach r $rects {dumpline [list RECT $cell $what $L {*}$r]}
        }
    }
    select clear
    dumpline [list END $cell]
}
close $dump
quit -noprompt

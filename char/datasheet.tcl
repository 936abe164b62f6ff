# Datasheet of one cell beside its kit peer, both characterised the same way
# by char/char.tcl from their own extracted layout (never the kit's Liberty).
#
#   tclsh char/datasheet.tcl ?-cell NAME? ?-out FILE? ?-build DIR? ?-mag {CELL FILE}? ?-jobs N?
#
# Writes views/datasheets/<cell>.md. Every figure row carries its key in
# backticks (`area`, `cell_rise`, `leakage_total(!A)`, ...) so that
# tests/23-datasheet.test can compare it with the independent bench.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval ::datasheet {
    variable corners {tt_025C_1v80 ss_100C_1v60}
}

# The stated point {slew load} of CELL: its grid's 4th slew and 4th load (the
# middle of the kit's 7x7 grid, the bench's on-grid point), which the peer's
# grid must share.
proc ::datasheet::point {cell peer} {
    set c [::char::cell $cell]; set p [::char::cell $peer]
    set s [lindex [dict get $c slews] 3]; set l [lindex [dict get $c loads] 3]
    gridindex [dict get $p slews] $s
    gridindex [dict get $p loads] $l
    list $s $l
}

proc ::datasheet::sig {x {n 4}} {
    if {$x == 0} {return 0}
    set e [expr {int(floor(log10(abs($x))))}]
    set d [expr {max(0, $n - 1 - $e)}]
    return [format %.${d}f $x]
}

proc ::datasheet::gridindex {xs x} {
    set k 0
    foreach v $xs {
        if {abs($v - $x) <= 1e-6 * abs($x)} {return $k}
        incr k
    }
    error "datasheet: $x is not on the grid {$xs}"
}

# Figures of one characterised cell dict (char units: ns pF pJ nW) at the
# point {SLEW LOAD}, in datasheet units (ps fF fJ pW).
proc ::datasheet::figures {c slew load} {
    set i [gridindex [dict get $c slews] $slew]
    set j [gridindex [dict get $c loads] $load]
    set t [lindex [dict get $c timing] 0]
    set vdd [dict get [::char::corner [dict get $c corner]] vdd]
    set f [dict create]
    dict set f area [dict get $c area]
    dict set f capacitance [expr {[dict get $c caps [lindex [dict get $c inputs] 0] capacitance] * 1e3}]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set f $k [expr {[lindex [dict get $t $k] $i $j] * 1e3}]
    }
    set er [lindex [dict get $t rise_power] $i $j]
    set ef [lindex [dict get $t fall_power] $i $j]
    dict set f rise_power [expr {$er * 1e3}]
    dict set f fall_power [expr {$ef * 1e3}]
    dict set f cycle_energy [expr {($er + $ef + $load * $vdd * $vdd) * 1e3}]
    dict for {w sp} [dict get $c leakage_split] {
        dict set f leakage_total($w) [expr {[dict get $sp total] * 1e3}]
        dict set f leakage_channel($w) [expr {[dict get $sp channel] * 1e3}]
        dict set f leakage_body($w) [expr {[dict get $sp body] * 1e3}]
    }
    dict set f cell_leakage [expr {[dict get $c cell_leakage] * 1e3}]
    return $f
}

proc ::datasheet::write {file cell peer res} {
    variable corners
    lassign [point $cell $peer] slew load
    set F {}
    foreach cn $corners {
        dict set F $cn us [figures [dict get $res $cn $cell] $slew $load]
        dict set F $cn peer [figures [dict get $res $cn $peer] $slew $load]
    }
    set c [::char::cell $cell]
    if {[llength [dict get $c inputs]] != 1} {error "datasheet: $cell: one-input cells only"}
    set in [lindex [dict get $c inputs] 0]; set out [dict get $c output]
    set cc [dict get $c function]
    set pgs [join [dict keys [dict get $c pg]] ", "]
    set L {}
    lappend L "# $cell"
    lappend L ""
    lappend L "Y = $cc (lab [::arlune::cells::get $cell lab]); pins $in, $out, $pgs; footprint `[dict get $c footprint]`."
    lappend L "Beside it, the kit peer `$peer` **characterised the same way here** (its own"
    lappend L "layout extracted with R and C, the same ngspice decks); no figure is taken from the kit's Liberty."
    lappend L ""
    lappend L "Conditions: extracted layout (grader/magic/extract.tcl, ARLUNE_MODE=sim), ngspice with the"
    lappend L "sky130 models; corners tt_025C_1v80 (tt, 25 C, 1.80 V) and ss_100C_1v60 (ss, 100 C, 1.60 V)."
    lappend L "Timing and energy at input slew [sig [expr {$slew * 1e3}]] ps (20-80 %) and load [sig [expr {$load * 1e3}]] fF"
    lappend L "(the grid's 4th slew and load); delay 50 % to 50 %, transition 20-80 %, each edge from the DC state"
    lappend L "(char/README.md). Figures are generated (make datasheet) and checked"
    lappend L "against the hand-written bench char/bench/ by tests/23-datasheet.test."
    lappend L ""
    lappend L "| figure | unit | corner | $cell | $peer | ratio |"
    lappend L "|---|---|---|---:|---:|---:|"
    set rows [list \
        [list "Area `area`" um2 area {tt_025C_1v80}] \
        [list "Input capacitance $in `capacitance`" fF capacitance all] \
        [list "Delay $in fall to $out rise `cell_rise`" ps cell_rise all] \
        [list "Delay $in rise to $out fall `cell_fall`" ps cell_fall all] \
        [list "$out rise transition `rise_transition`" ps rise_transition all] \
        [list "$out fall transition `fall_transition`" ps fall_transition all] \
        [list "Switching energy per cycle (both edges, load included) `cycle_energy`" fJ cycle_energy all]]
    foreach s [::char::leak_states $cell] {
        lassign $s w a
        set st [join [lmap p [dict keys $a] {format %s=%s $p [dict get $a $p]}] ,]
        lappend rows [list "Leakage $st total `leakage_total($w)`" pW leakage_total($w) all] \
            [list "... channel `leakage_channel($w)`" pW leakage_channel($w) all] \
            [list "... drain-body `leakage_body($w)`" pW leakage_body($w) all]
    }
    lappend rows [list "Leakage, mean of states `cell_leakage`" pW cell_leakage all]
    foreach r $rows {
        lassign $r label unit key cs
        if {$cs eq "all"} {set cs $corners}
        foreach cn $cs {
            set a [dict get $F $cn us $key]
            set b [dict get $F $cn peer $key]
            set ratio [expr {$b != 0 ? [sig [expr {$a / $b}] 3] : "-"}]
            set cname [expr {$key eq "area" ? "-" : $cn}]
            lappend L "| $label | $unit | $cname | [sig $a] | [sig $b] | $ratio |"
        }
    }
    lappend L ""
    lappend L "Leakage split: channel = through the off transistors' channels; drain-body = reverse"
    lappend L "junction (and GIDL) current of the drains into the wells, i.e. current into VPB plus current out"
    lappend L "of VNB, times VDD (gmin 1e-18 S so the simulator adds no junction current of its own)."
    lappend L "Switching energy per cycle: energy drawn from VPWR and VPB over one rising and one falling"
    lappend L "output edge into the stated load (the Liberty's internal_power rise + fall + C_load*VDD^2)."
    set fh [open $file w]
    puts $fh [join $L \n]
    close $fh
}

proc ::datasheet::make {cell file bdir} {
    variable corners
    set peer [dict get [::char::cell $cell] peer]
    if {$peer eq ""} {error "datasheet: $cell has no peer in the cell table (cells.tcl)"}
    set res [::char::characterise [list $cell $peer] $corners $bdir]
    file mkdir [file dirname $file]
    write $file $cell $peer $res
    return $file
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set cell [lindex [::arlune::cells::names] 0]
    set opts [dict create -cell $cell -out {} -build [file join $::char::root build char datasheet] -mag {} -jobs 3]
    foreach {k v} $::argv {
        if {![dict exists $opts $k]} {puts stderr "usage: datasheet.tcl ?-cell NAME? ?-out FILE? ?-build DIR? ?-mag {CELL FILE}? ?-jobs N?"; exit 2}
        dict set opts $k $v
    }
    set ::char::mag_override [dict get $opts -mag]
    set ::char::maxpar [expr {max(1, min(3, [dict get $opts -jobs]))}]
    set out [dict get $opts -out]
    if {$out eq ""} {set out [file join $::char::root views datasheets [dict get $opts -cell].md]}
    if {[catch {
        set t0 [clock milliseconds]
        puts "DATASHEET [::datasheet::make [dict get $opts -cell] [file normalize $out] [file normalize [dict get $opts -build]]]"
        puts [format "DATASHEETTIME %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    } err]} {
        puts stderr $err
        exit 1
    }
}

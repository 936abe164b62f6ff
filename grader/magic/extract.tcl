# Extract a cell for LVS or for simulation.
# env: ARLUNE_CELL (cell name, .mag in the current folder), ARLUNE_MODE (lvs|sim|flat;
# flat: as lvs, but a cell with children flattened first, one .subckt)
# writes CELL.spice in the current folder; prints one line: EXTRACT <devices> <file>
# (sim also prints the capacitance check, RCNET/RCPAIR/RCTOTAL lines; a failed
# check prints EXTRACT_ERROR and writes no CELL.spice)
set cell $env(ARLUNE_CELL)
set mode $env(ARLUNE_MODE)
source [file join [file dirname [file dirname [file normalize [info script]]]] rcmerge.tcl]

proc slurp {file} {set f [open $file]; set t [read $f]; close $f; return $t}

# ext2spice writes parasitics in hash order, which changes run to run and
# with it the simulator's rounding: sort R and C lines by their nodes and
# renumber them, so one layout gives one netlist.  Returns the device count.
proc sortrc {file} {
    set out {}
    set rc {R {} C {}}
    set n 0
    foreach line [split [slurp $file] \n] {
        if {[regexp {^([RC])\d+ (.*)$} $line -> kind rest]} {
            dict lappend rc $kind $rest
            continue
        }
        if {[string match -nocase .ends* $line]} {
            foreach kind {R C} {
                set i 0
                foreach rest [lsort [dict get $rc $kind]] {
                    lappend out "$kind$i $rest"
                    incr i
                }
            }
            set rc {R {} C {}}
        }
        if {[regexp -nocase {^\s*[xm]\S*\s} $line]} {incr n}
        lappend out $line
    }
    set f [open $file w]
    puts -nonewline $f [join $out \n]
    close $f
    return $n
}

load $cell
# a hierarchical layout is simulated flat: the R-C merge pairs the nets of
# one cell (LVS keeps the hierarchy, which netgen compares as drawn)
if {$mode in {sim flat} && [llength [cellname list children $cell]]} {
    flatten ${cell}__flat
    load ${cell}__flat
    cellname delete $cell
    cellname rename ${cell}__flat $cell
    load $cell
}
select top cell
extract path .
if {$mode eq "sim"} {
    # Devices and R network: extresist, whose capacitances count every
    # coupling capacitor twice (Magic issue #550); kept as CELL.rx.spice.
    # Resistance is only kept if asked for before the first extract.
    extract do resistance
    extract do capacitance
    extract all
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice format ngspice
    ext2spice -o $cell.rx.spice
    # Capacitances: the C-only extraction (CELL.conly.spice), its own pass:
    # with resistance on, Magic's node capacitances move too (VGND +2 %).
    extract no resistance
    extract all
    ext2spice extresist off
    ext2spice -o $cell.conly.spice
    file delete -force $cell.spice
    if {[catch {
        set n [sortrc $cell.rx.spice]
        sortrc $cell.conly.spice
        set conly [slurp $cell.conly.spice]
        set w [::arlune::rc::Weights $cell.res.ext]
        set sim [::arlune::rc::merge [slurp $cell.rx.spice] $conly $w [::arlune::rc::Substrate $cell.ext]]
        set found [::arlune::rc::check $sim $conly]
        # extresist puts a negative capacitance on a node of some layouts
        # (a poly strip left where a device was): a negative share cannot
        # be split, and the net's total comes out wrong.  Then the net is
        # spread over its other nodes, which the check holds as always.
        if {[lindex $found end end] ne "PASS" && [llength [::arlune::rc::Negative $w]]} {
            set sim [::arlune::rc::merge [slurp $cell.rx.spice] $conly [::arlune::rc::Negative $w 0] [::arlune::rc::Substrate $cell.ext]]
            set found [::arlune::rc::check $sim $conly]
            puts "RCCLAMP [llength [::arlune::rc::Negative $w]]"
        }
    } err]} {
        puts "EXTRACT_ERROR [list $err]"
        quit -noprompt
    }
    foreach l $found {puts $l}
    if {[lindex $found end end] ne "PASS"} {
        puts "EXTRACT_ERROR [list "the simulation netlist's capacitances are not the C-only extraction's"]"
        quit -noprompt
    }
    set f [open $cell.spice w]
    puts -nonewline $f [::arlune::rc::tie $sim]
    close $f
} else {
    extract do capacitance
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    set n [sortrc $cell.spice]
}
puts "EXTRACT $n $cell.spice"
quit -noprompt

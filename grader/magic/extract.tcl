# Extract a cell for LVS or for simulation.
# env: ARLUNE_CELL (cell name, .mag in the current folder), ARLUNE_MODE (lvs|sim)
# writes CELL.spice in the current folder; prints one line: EXTRACT <devices> <file>
set cell $env(ARLUNE_CELL)
set mode $env(ARLUNE_MODE)
load $cell
select top cell
extract path .
if {$mode eq "sim"} {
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
} else {
    extract do capacitance
    extract all
    ext2spice lvs
}
ext2spice -o $cell.spice

# ext2spice writes parasitics in hash order, which changes run to run and
# with it the simulator's rounding: sort R and C lines by their nodes and
# renumber them, so one layout gives one netlist.
set f [open $cell.spice]
set lines [split [read $f] \n]
close $f
set out {}
set rc {R {} C {}}
set n 0
foreach line $lines {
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
set f [open $cell.spice w]
puts -nonewline $f [join $out \n]
close $f
puts "EXTRACT $n $cell.spice"
quit -noprompt

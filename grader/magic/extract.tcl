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
set n 0
set f [open $cell.spice]
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^\s*[xm]\S*\s} $line]} {incr n}
}
close $f
puts "EXTRACT $n $cell.spice"
quit -noprompt

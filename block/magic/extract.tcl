# Extract the merged block GDS for LVS (Magic batch), hierarchically.
# env: ARLUNE_GDS, ARLUNE_TOP; writes <top>.spice in the current folder
# prints: EXTRACT <devices in top and cells> <file>
crashbackups stop
locking off
drc off
gds read $env(ARLUNE_GDS)
load $env(ARLUNE_TOP)
select top cell
extract path .
extract do local
# connectivity only: LVS reads no capacitance, coupling or resistance, and the coupling
# caps between the routed wires were nearly all of the step's time (97 s of 100 on a
# 400-cell block, the same netlist written)
extract no all
extract all
ext2spice lvs
ext2spice -o $env(ARLUNE_TOP).spice
set n 0
set f [open $env(ARLUNE_TOP).spice]
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^\s*x\S*\s.*sky130_fd_pr__} $line]} {incr n}
}
close $f
puts "EXTRACT $n $env(ARLUNE_TOP).spice"
quit -noprompt

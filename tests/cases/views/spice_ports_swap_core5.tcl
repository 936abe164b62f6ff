# A deliberate test bug, planted by a test in a copy.
# breaks: ports B and C of .subckt sky130_ar_sc_hd__core5_1 trade places on its .subckt line (devices unchanged: netgen, matching ports by name, would still find the circuits equal)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub -line {^(\.subckt sky130_ar_sc_hd__core5_1 A) B C } $d {\1 C B } d]} {error "spice_ports_swap_core5: no .subckt sky130_ar_sc_hd__core5_1 A B C in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}

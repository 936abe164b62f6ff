# A deliberate test bug, planted by a test in a copy.
# breaks: ports A and Y of .subckt sky130_ar_sc_hd__stkinv_1 trade places on its .subckt line (devices unchanged: netgen, matching ports by name, would still find the circuits equal)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regsub -line {^(\.subckt sky130_ar_sc_hd__stkinv_1) A (.*) Y$} $d {\1 Y \2 A} d]} {error "spice_ports_swap_stkinv: no .subckt sky130_ar_sc_hd__stkinv_1 A ... Y in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}

# A deliberate test bug, planted by a test in a copy.
# breaks: a section removed: the whole .subckt sky130_ar_sc_hd__prim5_1 ... .ends
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices {\n\.subckt sky130_ar_sc_hd__prim5_1 .*?\n\.ends\n} $d m]} {error "spice_subckt_removed: no .subckt sky130_ar_sc_hd__prim5_1 in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d [lindex $m 0] [lindex $m 1] "\n"]; close $f
}

# A deliberate test bug, planted by a test in a copy.
# breaks: a section removed: the whole module sky130_ar_sc_hd__stkinv_2 (from its `celldefine to its `endcelldefine)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices {\n`celldefine\nmodule sky130_ar_sc_hd__stkinv_2 .*?\n`endcelldefine\n} $d m]} {error "verilog_module_removed: no module sky130_ar_sc_hd__stkinv_2 in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d [lindex $m 0] [lindex $m 1] "\n"]; close $f
}

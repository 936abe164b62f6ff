# A deliberate test bug, planted by a test in a copy.
# breaks: a section removed: the whole PIN Y of MACRO sky130_ar_sc_hd__stkinv_1 (its output no longer in the LEF)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set m [string first "MACRO sky130_ar_sc_hd__stkinv_1\n" $d]
    if {$m < 0 || ![regexp -indices -start $m {\n  PIN Y\n.*?\n  END Y\n} $d y]} {error "lef_pin_removed: no PIN Y of stkinv_1 in $in"}
    set f [open $out w]; puts -nonewline $f [string replace $d [lindex $y 0] [lindex $y 1] "\n"]; close $f
}

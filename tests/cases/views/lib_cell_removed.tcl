# A deliberate test bug, planted by a test in a copy.
# breaks: a section removed: the whole cell ("sky130_ar_sc_hd__stkinv_2") group of a Liberty file
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set a [string first "cell (\"sky130_ar_sc_hd__stkinv_2\")" $d]
    set b [string first "cell (\"sky130_ar_sc_hd__prim5_1\")" $d]
    if {$a < 0 || $b < $a} {error "lib_cell_removed: no stkinv_2 group followed by prim5_1's in $in"}
    # from the line of stkinv_2's group to the line of the next group
    set a [string last "\n" $d $a]; set b [string last "\n" $d $b]
    set f [open $out w]; puts -nonewline $f [string replace $d $a [expr {$b - 1}]]; close $f
}

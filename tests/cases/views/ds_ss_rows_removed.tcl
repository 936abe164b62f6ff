# A deliberate test bug, planted by a test in a copy.
# breaks: a section removed from a datasheet: every row of the table at ss_100C_1v60 (the tt rows and the area kept)
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set n [regsub -all -line {^\|[^\n]*\| ss_100C_1v60 \|[^\n]*\n} $d "" d]
    if {!$n} {error "ds_ss_rows_removed: no ss_100C_1v60 row in $in"}
    set f [open $out w]; puts -nonewline $f $d; close $f
}

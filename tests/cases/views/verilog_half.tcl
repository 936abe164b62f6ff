# breaks: every specify path's rise and fall delays halved
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    set o ""
    while {[regexp -indices {=>\s*\S+\)\s*=\s*\(([0-9.]+), ([0-9.]+)\)} $d m r f]} {
        set rv [format %.3f [expr {[string range $d {*}$r] / 2.0}]]
        set fv [format %.3f [expr {[string range $d {*}$f] / 2.0}]]
        set s [string range $d [lindex $m 0] [lindex $m 1]]
        regsub {\([0-9.]+, [0-9.]+\)$} $s "($rv, $fv)" s
        append o [string range $d 0 [expr {[lindex $m 0] - 1}]] $s
        set d [string range $d [expr {[lindex $m 1] + 1}] end]
    }
    set h [open $out w]; puts -nonewline $h "$o$d"; close $h
}

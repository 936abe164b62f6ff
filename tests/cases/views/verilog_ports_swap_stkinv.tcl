# A deliberate test bug, planted by a test in a copy.
# breaks: ports A and Y of module sky130_ar_sc_hd__stkinv_1 trade places in both port lists (with and without USE_POWER_PINS); declarations, function and delays unchanged, so a bench that connects by name still passes
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices {module sky130_ar_sc_hd__stkinv_1 \(.*?\);} $d h]} {error "verilog_ports_swap_stkinv: no module header in $in"}
    set head [string range $d {*}$h]
    set new [regsub -all {\mA\M, (.*?)\mY\M(?=\n)} $head {Y, \1A}]
    if {$new eq $head} {error "verilog_ports_swap_stkinv: no A ... Y port list in $head"}
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$h $new]; close $f
}

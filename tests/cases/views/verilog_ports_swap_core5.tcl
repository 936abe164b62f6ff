# A deliberate test bug, planted by a test in a copy.
# breaks: ports B and C of module sky130_ar_sc_hd__core5_1 trade places in both port lists (with and without USE_POWER_PINS); declarations, function and delays unchanged, so a bench that connects by name still passes
proc damage {in out} {
    set f [open $in]; set d [read $f]; close $f
    if {![regexp -indices {module sky130_ar_sc_hd__core5_1 \(.*?\);} $d h]} {error "verilog_ports_swap_core5: no module header in $in"}
    set head [string range $d {*}$h]
    set new [string map {"B, C," "C, B,"} $head]
    if {$new eq $head} {error "verilog_ports_swap_core5: no B, C in $head"}
    set f [open $out w]; puts -nonewline $f [string replace $d {*}$h $new]; close $f
}

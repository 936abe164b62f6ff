#!/usr/bin/env tclsh
# Simulate the Verilog views with Icarus and compare them with the Liberty.
# usage: tclsh views/verilog/check_verilog.tcl -v LIB.v -lib LIB.lib -dir WORKDIR CELL ...
# Per cell, a generated testbench (iverilog -g2012 -gspecify) applies every input
# vector (output must equal the Liberty function) and every single-input edge from
# every vector: an output that must not move must not, one that must moves after the
# arc's cell_rise (output rising) or cell_fall (output falling) at the table's first
# point, to the picosecond (the point gen_verilog.tcl documents). A model with rise
# and fall swapped or scaled, no specify, or a wrong function fails.
# Lines: VDELAY <cell> <out> <in> <r|f> <vector> <out r|f|none> <ps> <expected-ps>
#        VCHK <cell> <code> <details>   (one per finding)
#        VCHK_CELL <cell> <vectors> <edges>,  VCHK_FAIL <n>
# the Liberty reader (char/libread.tcl)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char libread.tcl]

set vfile ""; set lib ""; set dir ""; set cells {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -v   {set vfile [file normalize [lindex $argv [incr i]]]}
        -lib {set lib [lindex $argv [incr i]]}
        -dir {set dir [file normalize [lindex $argv [incr i]]]}
        default {lappend cells $a}
    }
}
if {$vfile eq "" || $lib eq "" || $dir eq "" || ![llength $cells]} {
    puts stderr "usage: check_verilog.tcl -v LIB.v -lib LIB.lib -dir WORKDIR CELL ..."
    exit 2
}
file mkdir $dir
set nfail 0
proc finding {cell code args} {
    global nfail
    incr nfail
    puts "VCHK $cell $code [join $args]"
}

# the power-pin variant must compile too
if {[catch {exec iverilog -g2012 -gspecify -DUSE_POWER_PINS -o [file join $dir pwr.vvp] $vfile 2>@1} msg]} {
    finding - COMPILE_POWER_PINS [string map {\n " | "} $msg]
}

foreach cell $cells {
    set c [::libread::cell $lib $cell]
    set tns [dict get $c time_ns]
    set outs {}; set ins {}
    dict for {p d} [dict get $c pins] {
        if {[dict get $d direction] eq "output"} {lappend outs $p} elseif {[dict get $d direction] eq "input"} {lappend ins $p}
    }
    set n [llength $ins]
    # expected delays per arc, in ps
    set maxps 1
    foreach o $outs {
        foreach arc [dict get $c pins $o timing] {
            set p [dict get $arc related_pin]
            foreach {k e} {cell_rise r cell_fall f} {
                set ps [expr {round([lindex [dict get $arc $k values] 0 0] * $tns * 1000.0)}]
                set exp($o,$p,$e) $ps
                set maxps [expr {max($maxps, $ps)}]
            }
        }
    }
    # settle and watch time: 10x the largest delay, at least 1 ns
    set wait [format %.3f [expr {max(1.0, 10.0 * $maxps / 1000.0)}]]
    # truth table from the Liberty function
    proc ::eval_out {f vec ins} {
        array set v {}
        set k 0
        foreach p $ins {set v($p) [expr {($vec >> $k) & 1}]; incr k}
        expr [::libread::fexpr $f tcl]
    }
    set tb "`timescale 1ns / 1ps\nmodule tb;\n    reg \[[expr {max($n,1) - 1}]:0\] in;\n    realtime t0;\n"
    foreach o $outs {append tb "    wire $o;\n"}
    set conn {}
    set k 0
    foreach p $ins {lappend conn ".$p\(in\[$k\]\)"; incr k}
    foreach o $outs {lappend conn ".$o\($o\)"}
    append tb "    $cell dut ([join $conn {, }]);\n    initial begin\n"
    set nvec [expr {1 << $n}]
    for {set vec 0} {$vec < $nvec} {incr vec} {
        append tb "        in = $vec; #$wait;\n"
        foreach o $outs {append tb "        \$display(\"VFUNC $o $vec %b\", $o);\n"}
    }
    set w 0
    set nedge 0
    for {set vec 0} {$vec < $nvec} {incr vec} {
        for {set k 0} {$k < $n} {incr k} {
            foreach o $outs {
                set to [expr {$vec ^ (1 << $k)}]
                set e [expr {($to >> $k) & 1 ? "r" : "f"}]
                incr w; incr nedge
                append tb "        in = $vec; #$wait; t0 = \$realtime; in\[$k\] = 1'b[expr {($to >> $k) & 1}];\n"
                append tb "        fork : w$w\n"
                append tb "            begin @($o); \$display(\"VEDGE $o [lindex $ins $k] $e $vec %b %0d\", $o, \$rtoi((\$realtime - t0) * 1000.0 + 0.5)); disable w$w; end\n"
                append tb "            begin #$wait; \$display(\"VEDGE $o [lindex $ins $k] $e $vec none 0\"); disable w$w; end\n"
                append tb "        join\n"
            }
        }
    }
    append tb "        \$finish;\n    end\nendmodule\n"
    set tbf [file join $dir tb_$cell.v]
    set h [open $tbf w]; puts -nonewline $h $tb; close $h
    set vvp [file join $dir tb_$cell.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -s tb -o $vvp $vfile $tbf 2>@1} msg]} {
        finding $cell COMPILE [string map {\n " | "} $msg]
        continue
    }
    set simout [exec vvp -n $vvp 2>@1]
    set nf 0; set ne 0
    foreach line [split $simout \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "VFUNC"} {
            lassign $f - o vec got
            incr nf
            set want [eval_out [dict get $c pins $o function] $vec $ins]
            if {$got ne $want} {finding $cell FUNCTION $o vector $vec got $got want $want}
        } elseif {[lindex $f 0] eq "VEDGE"} {
            lassign $f - o p e vec got ps
            incr ne
            set k [lsearch -exact $ins $p]
            set to [expr {$vec ^ (1 << $k)}]
            set before [eval_out [dict get $c pins $o function] $vec $ins]
            set after [eval_out [dict get $c pins $o function] $to $ins]
            if {$before == $after} {
                set want none; set wps 0
            } else {
                set want [expr {$after ? "r" : "f"}]
                set wps [expr {[info exists exp($o,$p,$want)] ? $exp($o,$p,$want) : "noarc"}]
            }
            set gote [expr {$got eq "none" ? "none" : ($got eq "1" ? "r" : ($got eq "0" ? "f" : "x"))}]
            puts "VDELAY $cell $o $p $e $vec $gote $ps $wps"
            if {$gote ne $want} {
                finding $cell EDGE $o $p $e vector $vec got $gote want $want
            } elseif {$want ne "none" && $ps ne $wps} {
                finding $cell DELAY $o $p $e vector $vec out $want got ${ps}ps want ${wps}ps
            }
        }
    }
    if {$nf != $nvec * [llength $outs]} {finding $cell FUNC_COUNT $nf}
    if {$ne != $nedge} {finding $cell EDGE_COUNT $ne of $nedge}
    puts "VCHK_CELL $cell $nf $ne"
}
puts "VCHK_FAIL $nfail"

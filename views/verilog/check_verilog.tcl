#!/usr/bin/env tclsh
# Simulate the Verilog views with Icarus and compare them with the Liberty, at min, typ and max.
# usage: tclsh views/verilog/check_verilog.tcl -v LIB.v -lib TT.lib -ss SS.lib -dir WORKDIR CELL ...
# Per cell, a generated testbench (iverilog -g2012 -gspecify) applies every input vector
# (output must equal the Liberty function) and every single-input edge from every vector:
# an output that must not move must not, one that must moves after the arc's cell_rise
# (output rising) or cell_fall (output falling), to the picosecond. The bench is compiled
# three times, iverilog -Tmin, -Ttyp and -Tmax (vvp has no +mindelays: the choice is made
# when compiling), and each is held to its own Liberty point, the points gen_verilog.tcl states:
#   min = tt at (index_1[0], index_2[0]); typ = tt at (index_1[(n1-1)/2], index_2[(n2-1)/2]);
#   max = ss at its own table's middle point.
# A model with min and max swapped, rise and fall swapped or scaled, no specify, or a wrong
# function fails.
# Port order: each module's port list is the cell table's pin order (cells.tcl `pins`,
# views/ports.tcl), read from the file's text with USE_POWER_PINS defined (every pin) and
# without it (the table's order without its supplies and wells): flows connect a module by
# position, and the bench below connects by name, so only this catches two ports swapped.
# A cell the table has no row for (a kit cell) is held to its Liberty's order instead, its
# pg_pins then its pins.  A tool that does not run (iverilog, vvp) or a cell whose Liberty or
# module cannot be read is a finding, never a pass.
# Lines: VDELAY <cell> <mode> <out> <in> <r|f> <vector> <out r|f|none> <ps> <expected-ps>
#        VCHK <cell> <code> <details>   (one per finding; DELAY names the mode)
#        VCHK_CELL <cell> <mode> <vectors> <edges>,  VCHK_FAIL <n>
#        VCHK_PORTS <cell> <ports> per cell whose port lists are the table's
# Exit 0 when n is 0, 1 otherwise, 2 on bad usage.
# the Liberty reader (char/libread.tcl)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char libread.tcl]
# the table's pin order
source [file join [file dirname [file dirname [file normalize [info script]]]] ports.tcl]

namespace eval ::vchk {
    variable nfail 0
    # mode -> {corner point}, as the generator's header states them; kept here on purpose,
    # so that a generator reading the wrong point is caught, not copied
    variable modes {min {tt first} typ {tt middle} max {ss middle}}
}

proc ::vchk::finding {cell code args} {
    variable nfail
    incr nfail
    puts "VCHK $cell $code [join $args]"
}

# Table TBL's value at POINT (first | middle: the lower middle index of each axis), in ps.
proc ::vchk::ps {tbl point tns} {
    set rows [dict get $tbl values]
    if {$point eq "first"} {
        set i 0; set j 0
    } else {
        set i [expr {([llength $rows] - 1) / 2}]
        set j [expr {([llength [lindex $rows 0]] - 1) / 2}]
    }
    expr {round([lindex $rows $i $j] * $tns * 1000.0)}
}

# Expected delays of CELL: dict {mode {out,in,r|f ps}}; an arc missing in either corner is
# left out, so its edges show as noarc findings.
proc ::vchk::expected {cell libs} {
    variable modes
    set exp {}
    foreach {m cp} $modes {
        lassign $cp corner point
        set c [::libread::cell [dict get $libs $corner] $cell]
        dict set exp $m {}
        dict for {o d} [dict get $c pins] {
            foreach arc [dict get $d timing] {
                set p [dict get $arc related_pin]
                foreach {k e} {cell_rise r cell_fall f} {
                    if {![dict exists $arc $k]} continue
                    dict set exp $m $o,$p,$e [ps [dict get $arc $k] $point [dict get $c time_ns]]
                }
            }
        }
    }
    return $exp
}

# Output of Liberty function F for input vector VEC (bit k = input k of INS).
proc ::vchk::eval_out {f vec ins} {
    array set v {}
    set k 0
    foreach p $ins {set v($p) [expr {($vec >> $k) & 1}]; incr k}
    expr [::libread::fexpr $f tcl]
}

# The testbench of CELL: every vector, then every single-input edge from every vector,
# each watched for WAIT ns.
proc ::vchk::bench {cell ins outs wait} {
    set n [llength $ins]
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
    for {set vec 0} {$vec < $nvec} {incr vec} {
        for {set k 0} {$k < $n} {incr k} {
            foreach o $outs {
                set to [expr {$vec ^ (1 << $k)}]
                set e [expr {($to >> $k) & 1 ? "r" : "f"}]
                incr w
                append tb "        in = $vec; #$wait; t0 = \$realtime; in\[$k\] = 1'b[expr {($to >> $k) & 1}];\n"
                append tb "        fork : w$w\n"
                append tb "            begin @($o); \$display(\"VEDGE $o [lindex $ins $k] $e $vec %b %0d\", $o, \$rtoi((\$realtime - t0) * 1000.0 + 0.5)); disable w$w; end\n"
                append tb "            begin #$wait; \$display(\"VEDGE $o [lindex $ins $k] $e $vec none 0\"); disable w$w; end\n"
                append tb "        join\n"
            }
        }
    }
    append tb "        \$finish;\n    end\nendmodule\n"
}

# Judge one mode's simulation output SIMOUT of cell dict C against EXP (out,in,edge -> ps).
proc ::vchk::judge {cell mode c ins outs exp simout} {
    set n [llength $ins]
    set nf 0; set ne 0
    foreach line [split $simout \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "VFUNC"} {
            lassign $f - o vec got
            incr nf
            set want [eval_out [dict get $c pins $o function] $vec $ins]
            if {$got ne $want} {finding $cell FUNCTION $mode $o vector $vec got $got want $want}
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
                set wps [expr {[dict exists $exp $o,$p,$want] ? [dict get $exp $o,$p,$want] : "noarc"}]
            }
            set gote [expr {$got eq "none" ? "none" : ($got eq "1" ? "r" : ($got eq "0" ? "f" : "x"))}]
            puts "VDELAY $cell $mode $o $p $e $vec $gote $ps $wps"
            if {$gote ne $want} {
                finding $cell EDGE $mode $o $p $e vector $vec got $gote want $want
            } elseif {$want ne "none" && $ps ne $wps} {
                finding $cell DELAY $mode $o $p $e vector $vec out $want got ${ps}ps want ${wps}ps
            }
        }
    }
    set nvec [expr {1 << $n}]
    if {$nf != $nvec * [llength $outs]} {finding $cell FUNC_COUNT $mode $nf}
    if {$ne != $nvec * $n * [llength $outs]} {finding $cell EDGE_COUNT $mode $ne of [expr {$nvec * $n * [llength $outs]}]}
    puts "VCHK_CELL $cell $mode $nf $ne"
}

# The module headers of Verilog TEXT read with the macros DEFS defined: {name {port ...} ...}
# in file order (a module twice is there twice); `ifdef/`ifndef/`else/`endif followed,
# comments dropped.  An unbalanced conditional is an error.
proc ::vchk::headers {text defs} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set stack {}
    set kept ""
    foreach l [split $text \n] {
        set t [string trim $l]
        if {[regexp {^`(ifdef|ifndef)\s+(\S+)$} $t -> k m]} {
            lappend stack [expr {($m in $defs) == ($k eq "ifdef")}]
            continue
        }
        if {$t eq "`else" || $t eq "`endif"} {
            if {![llength $stack]} {error "$t without `ifdef"}
            if {$t eq "`else"} {lset stack end [expr {![lindex $stack end]}]} else {set stack [lrange $stack 0 end-1]}
            continue
        }
        if {[lsearch -exact $stack 0] < 0} {append kept $l\n}
    }
    if {[llength $stack]} {error "an `ifdef without its `endif"}
    set r {}
    foreach {- name ports} [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(([^)]*)\)\s*;} $kept] {
        set ps [string trim $ports]
        lappend r $name [expr {$ps eq "" ? {} : [lmap p [split $ps ,] {string trim $p}]}]
    }
    return $r
}

# Check the port lists of CELL's module in Verilog TEXT against the table's order (or,
# for a cell the table has no row for, its Liberty cell dict C's: pg_pins, then pins).
proc ::vchk::ports {cell text c} {
    if {[::vports::intable $cell]} {
        set order [::vports::order $cell]; set sup [::vports::supply $cell]; set src table
    } else {
        set order [concat [dict keys [dict get $c pg]] [dict keys [dict get $c pins]]]
        set sup [dict keys [dict get $c pg]]; set src liberty
    }
    set ok 1
    foreach {variant defs want} [list USE_POWER_PINS USE_POWER_PINS $order \
                                     no_power_pins {} [lmap p $order {if {$p in $sup} continue; set p}]] {
        if {[catch {headers $text $defs} hs]} {finding $cell PREPROCESS $variant $hs; set ok 0; continue}
        set got [lmap {n ps} $hs {if {$n ne $cell} continue; set ps}]
        if {[llength $got] == 0} {finding $cell MODULE_MISSING $variant; set ok 0; continue}
        if {[llength $got] > 1} {finding $cell MODULE_DUP $variant [llength $got]; set ok 0; continue}
        if {[lindex $got 0] ne $want} {
            finding $cell PORT_ORDER $variant module [list [lindex $got 0]] $src [list $want]
            set ok 0
        }
    }
    if {$ok} {puts "VCHK_PORTS $cell [llength $order]"}
}

proc ::vchk::cell {cell vfile libs dir} {
    variable modes
    set c [::libread::cell [dict get $libs tt] $cell]
    set outs {}; set ins {}
    dict for {p d} [dict get $c pins] {
        if {[dict get $d direction] eq "output"} {lappend outs $p} elseif {[dict get $d direction] eq "input"} {lappend ins $p}
    }
    ports $cell [::libread::slurp $vfile] $c
    set exp [expected $cell $libs]
    # settle and watch time: 10x the largest delay of any mode, at least 1 ns
    set maxps 1
    dict for {m e} $exp {dict for {k ps} $e {set maxps [expr {max($maxps, $ps)}]}}
    set wait [format %.3f [expr {max(1.0, 10.0 * $maxps / 1000.0)}]]
    set tbf [file join $dir tb_$cell.v]
    set h [open $tbf w]; puts -nonewline $h [bench $cell $ins $outs $wait]; close $h
    foreach m [dict keys $modes] {
        set vvp [file join $dir tb_${cell}_$m.vvp]
        if {[catch {exec iverilog -g2012 -gspecify -T$m -s tb -o $vvp $vfile $tbf 2>@1} msg]} {
            finding $cell COMPILE $m [string map {\n " | "} $msg]
            continue
        }
        if {[catch {exec vvp -n $vvp 2>@1} simout]} {
            finding $cell SIMULATE $m [string map {\n " | "} $simout]
            continue
        }
        judge $cell $m $c $ins $outs [dict get $exp $m] $simout
    }
}

proc ::vchk::main {argv} {
    variable nfail
    set vfile ""; set tt ""; set ss ""; set dir ""; set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -v   {set vfile [file normalize [lindex $argv [incr i]]]}
            -lib {set tt [lindex $argv [incr i]]}
            -ss  {set ss [lindex $argv [incr i]]}
            -dir {set dir [file normalize [lindex $argv [incr i]]]}
            default {lappend cells $a}
        }
    }
    if {$vfile eq "" || $tt eq "" || $ss eq "" || $dir eq "" || ![llength $cells]} {
        puts stderr "usage: check_verilog.tcl -v LIB.v -lib TT.lib -ss SS.lib -dir WORKDIR CELL ..."
        exit 2
    }
    file mkdir $dir
    if {![file isfile $vfile] || ![file readable $vfile]} {
        finding - NO_FILE $vfile
        puts "VCHK_FAIL $nfail"
        exit 1
    }
    # the power-pin variant must compile too
    if {[catch {exec iverilog -g2012 -gspecify -Ttyp -DUSE_POWER_PINS -o [file join $dir pwr.vvp] $vfile 2>@1} msg]} {
        finding - COMPILE_POWER_PINS [string map {\n " | "} $msg]
    }
    foreach cell $cells {
        if {[catch {::vchk::cell $cell $vfile [dict create tt $tt ss $ss] $dir} err]} {
            finding $cell ERROR [string map {\n " | "} $err]
        }
    }
    puts "VCHK_FAIL $nfail"
    exit [expr {$nfail ? 1 : 0}]
}

::vchk::main $argv

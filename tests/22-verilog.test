# Verilog view: regenerated from the Liberty, simulates to the Liberty's function and to its
# min:typ:max delays (min = tt first point, typ = tt middle point, max = ss middle point).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
# the Liberty reader, to read the stated points independently of the generator and checker
source [file join $::t::root char libread.tcl]

namespace eval ::views {
    variable root $::t::root
    variable cases [file join $::t::root tests cases views]
    variable v [file join $::t::root views verilog sky130_ar_sc_hd.v]
}
proc ::views::make {args} {
    set rc [catch {exec make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
proc ::views::damage {name in out} {
    namespace eval ::views::case::$name [list source [file join $::views::cases $name.tcl]]
    ::views::case::${name}::damage $in $out
    return $out
}
# our Liberty and the library's cells, exactly as views.mk uses them
proc ::views::mkvar {name} {
    set mk [file join $::views::root views views.mk]
    set rc [catch {exec make -s --no-print-directory -f $mk --eval "views-print-var: ; @echo \$($name)" views-print-var} out]
    return [lindex [split [string trim $out] \n] end]
}
proc ::views::check {vfile dir} {
    set rc [catch {exec tclsh [file join $::views::root views verilog check_verilog.tcl] -v $vfile \
                       -lib $::lib -ss $::libss -dir $dir {*}$::vcells 2>@1} out]
    return $out
}
# make -f views/views.mk ARGS with PATH set to P: {exit-code output}
proc ::views::makepath {p args} {
    set rc [catch {exec env PATH=$p make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
proc ::views::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
proc ::views::nfail {out} {lindex [::t::lines $out VCHK_FAIL] 0 1}
proc ::views::codes {out} {lmap l [::t::lines $out VCHK] {lindex $l 2}}
# DELAY findings as {mode output-edge}, sorted unique
proc ::views::delays {out} {
    set r {}
    foreach l [::t::lines $out VCHK] {
        if {[lindex $l 2] eq "DELAY"} {lappend r [list [lindex $l 3] [lindex $l 10]]}
    }
    lsort -unique $r
}
# a damaged copy of the committed Verilog through verilog-check: {rc differs codes delays}
proc ::views::mkcheck {name} {
    set bad [::views::damage $name $::views::v [file join $::d $name.v]]
    lassign [::views::make VIEWS_B=$::d VIEWS_V=$bad verilog-check] rc out
    list $rc [string match "*differs from the regenerated Verilog*" $out] \
        [lsort -unique [::views::codes $out]] [::views::delays $out]
}
# a damaged copy through the checker alone: {codes delays nfail}
proc ::views::simcheck {name} {
    set bad [::views::damage $name $::views::v [file join $::d $name.v]]
    set out [::views::check $bad [file join $::d $name]]
    list [lsort -unique [::views::codes $out]] [::views::delays $out] [::views::nfail $out]
}
# index of value X in Liberty index list L (the Liberty prints 6 significant digits)
proc ::views::at {l x} {
    set k 0
    foreach y $l {
        if {abs($y - $x) <= 1e-6 * abs($x)} {return $k}
        incr k
    }
    return -1
}

set d [::t::run views-verilog]
set lib [::views::mkvar VIEWS_LIBERTY]
set libss [::views::mkvar VIEWS_LIBERTY_SS]
set vcells [::views::mkvar VIEWS_CELLS]

test verilog.0 {the Verilog is made from our own tt and ss Liberty, under the cells' own names, and says so} -body {
    set text [::views::slurp $::views::v]
    list [expr {$lib eq [file join $::views::root views lib sky130_ar_sc_hd__tt_025C_1v80.lib]}] \
        [expr {$libss eq [file join $::views::root views lib sky130_ar_sc_hd__ss_100C_1v60.lib]}] \
        [file exists $lib] [file exists $libss] \
        [llength [lsearch -all -inline -not -glob $vcells sky130_ar_sc_hd__*]] [expr {[llength $vcells] > 0}] \
        [regexp -line {^// from views/lib/sky130_ar_sc_hd__tt_025C_1v80\.lib \(tt\) and views/lib/sky130_ar_sc_hd__ss_100C_1v60\.lib \(ss\);$} $text] \
        [regexp -line {^//   min = tt at the table's first point \(index_1\[0\], index_2\[0\]} $text] \
        [regexp -line {^//   typ = tt at the table's middle point \(index_1\[\(n1-1\)/2\], index_2\[\(n2-1\)/2\]} $text] \
        [regexp -line {^//   max = ss at the middle point} $text] \
        [regexp -nocase {stand-?in|/work/|/home/|/tmp/|20[0-9][0-9]-[0-9][0-9]-[0-9][0-9]} $text]
} -result {1 1 1 1 0 1 1 1 1 1 0}

test verilog.0a {without either Liberty, verilog and verilog-check stop naming it and write nothing} -body {
    set e [file join $d nolib]
    set none [file join $e none.lib]
    set r {}
    foreach var {VIEWS_LIBERTY VIEWS_LIBERTY_SS} {
        lassign [::views::make VIEWS_B=$e $var=$none VIEWS_V=[file join $e out.v] verilog] rc1 out1
        lassign [::views::make VIEWS_B=$e $var=$none verilog-check] rc2 out2
        lappend r [list $rc1 [string match "*verilog: no Liberty $none*" $out1] [file exists [file join $e out.v]] \
            [file exists [file join $e verilog]] $rc2 [string match "*verilog-check: no Liberty $none*" $out2]]
    }
    set r
} -result {{1 1 0 0 1 1} {1 1 0 0 1 1}}

test verilog.1 {make verilog-check: the committed Verilog equals the regenerated one and simulates to the Liberty} -body {
    lassign [::views::make VIEWS_B=$d verilog-check] rc out
    list $rc [::views::nfail $out]
} -result {0 0}

test verilog.2 {every cell under iverilog -Tmin/-Ttyp/-Tmax: each edge at its point's delay, min < typ < max, rise != fall} -body {
    set out [::views::check $::views::v [file join $d ok]]
    set bad {}
    foreach cell $vcells {
        # VDELAY cell mode out in inedge vector outedge ps expected
        array unset ps
        foreach l [::t::lines $out VDELAY] {
            lassign $l - c m o p - vec oe got want
            if {$c ne $cell || $oe eq "none"} continue
            if {$got != $want || $got <= 0} {lappend bad [list $cell $m $o $p $vec $oe $got $want]}
            set ps($m,$o,$p,$oe) $got
        }
        foreach m {min typ max} {
            if {![llength [array names ps $m,*]]} {lappend bad [list $cell $m nomove]}
        }
        foreach k [array names ps min,*] {
            set k [string range $k 4 end]
            if {![info exists ps(typ,$k)] || ![info exists ps(max,$k)] ||
                !($ps(min,$k) < $ps(typ,$k) && $ps(typ,$k) < $ps(max,$k))} {lappend bad [list $cell order $k]}
            lassign [split $k ,] o p oe
            set other $o,$p,[expr {$oe eq "r" ? "f" : "r"}]
            foreach m {min typ max} {
                if {[info exists ps($m,$other)] && $ps($m,$k) == $ps($m,$other)} {lappend bad [list $cell $m $k rise=fall]}
            }
        }
    }
    list [::views::nfail $out] [llength [::t::lines $out VCHK_CELL]] $bad
} -result [list 0 [expr {3 * [llength $vcells]}] {}]

test verilog.3 {rise and fall triples swapped: verilog-check fails on the diff and on every mode's delays} -body {
    ::views::mkcheck verilog_swap
} -result {1 1 DELAY {{max f} {max r} {min f} {min r} {typ f} {typ r}}}

test verilog.4 {one value halved (max fall): verilog-check fails on the diff and on that delay only} -body {
    ::views::mkcheck verilog_half
} -result {1 1 DELAY {{max f}}}

test verilog.5 {min rise 1 ps over the Liberty is caught by the -Tmin simulation} -body {
    ::views::simcheck verilog_1ps
} -result {DELAY {{min r}} 1}

test verilog.5a {typ fall 1 ps under the Liberty is caught by the -Ttyp simulation} -body {
    ::views::simcheck verilog_1ps_typ
} -result {DELAY {{typ f}} 1}

test verilog.5b {max rise 1 ps over the Liberty is caught by the -Tmax simulation} -body {
    ::views::simcheck verilog_1ps_max
} -result {DELAY {{max r}} 1}

test verilog.8 {min and max swapped in every triple: verilog-check fails at min and max, typ still holds} -body {
    ::views::mkcheck verilog_minmax
} -result {1 1 DELAY {{max f} {max r} {min f} {min r}}}

test verilog.7 {each triple is tt at the grid's first point, tt and ss at its middle slew and load (cells.tcl grid)} -body {
    set text [::views::slurp $::views::v]
    set bad {}
    set n 0
    foreach cell $vcells {
        lassign [::arlune::cells::grid $cell] slews loads
        set first [list [lindex $slews 0] [lindex $loads 0]]
        set mid [list [lindex $slews [expr {([llength $slews] - 1) / 2}]] [lindex $loads [expr {([llength $loads] - 1) / 2}]]]
        set tt [::libread::cell $lib $cell]
        set ss [::libread::cell $libss $cell]
        if {![regexp "module $cell \\(.*?endmodule" $text body]} {lappend bad [list $cell nomodule]; continue}
        dict for {o pd} [dict get $tt pins] {
            foreach arc [dict get $pd timing] {
                set p [dict get $arc related_pin]
                set want {}
                foreach k {cell_rise cell_fall} {
                    set t {}
                    foreach {c pt} [list $tt $first $tt $mid $ss $mid] {
                        set a [lsearch -inline -index 1 [dict get $c pins $o timing] $p]
                        set tbl [dict get $a $k]
                        set i [::views::at [dict get $tbl index_1] [lindex $pt 0]]
                        set j [::views::at [dict get $tbl index_2] [lindex $pt 1]]
                        if {$i < 0 || $j < 0} {lappend bad [list $cell $p $o $k nopoint $pt]; continue}
                        lappend t [format %.3f [expr {round([lindex [dict get $tbl values] $i $j] * [dict get $c time_ns] * 1000.0) / 1000.0}]]
                    }
                    lappend want [join $t :]
                }
                incr n
                set line "($p => $o) = ([join $want {, }]);"
                if {[string first $line $body] < 0} {lappend bad [list $cell $line]}
            }
        }
    }
    list [expr {$n > 0}] $bad
} -result {1 {}}

test verilog.6 {generator and checker read any Liberty cell: the kit's 3-input a21oi_1, every edge, every mode} -body {
    set kitlib [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set kitss [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]
    set vf [file join $d a21oi.v]
    exec tclsh [file join $::views::root views verilog gen_verilog.tcl] -lib $kitlib -ss $kitss -o $vf sky130_fd_sc_hd__a21oi_1
    set out [exec tclsh [file join $::views::root views verilog check_verilog.tcl] -v $vf -lib $kitlib -ss $kitss \
                 -dir [file join $d a21oi] sky130_fd_sc_hd__a21oi_1]
    set moved {}
    foreach m {min typ max} {
        lappend moved [llength [lsearch -all -inline -not -index 7 [lsearch -all -inline -index 2 [::t::lines $out VDELAY] $m] none]]
    }
    list [::t::lines $out VCHK_CELL] $moved [::views::nfail $out]
} -result {{{VCHK_CELL sky130_fd_sc_hd__a21oi_1 min 8 24} {VCHK_CELL sky130_fd_sc_hd__a21oi_1 typ 8 24} {VCHK_CELL sky130_fd_sc_hd__a21oi_1 max 8 24}} {10 10 10} 0}

# ------------------------------------------------ port order, and the check's input removed or garbled
# check_verilog.tcl with PATH P: {exit-code output}
proc ::views::checkpath {p vfile dir} {
    set rc [catch {exec env PATH=$p tclsh [file join $::views::root views verilog check_verilog.tcl] -v $vfile \
                       -lib $::lib -ss $::libss -dir $dir {*}$::vcells 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
proc ::views::findings {out} {lmap l [::t::lines $out VCHK] {lrange $l 1 2}}

test verilog.9 {port order: A and Y of stkinv_1 traded, or B and C of core5_1, in both port lists: the checker fails on that alone, one line per list naming both orders; the committed file's lists are the table's} -body {
    set want [lmap c $vcells {list $c [expr {[llength [::arlune::cells::get $c pins]] / 2}]}]
    set r [list [expr {[lmap l [::t::lines [::views::check $::views::v [file join $d ports-ok]] VCHK_PORTS] {lrange $l 1 2}] eq $want}]]
    foreach case {verilog_ports_swap_stkinv verilog_ports_swap_core5} {
        set bad [::views::damage $case $::views::v [file join $d $case.v]]
        lassign [::views::checkpath $::env(PATH) $bad [file join $d $case]] rc out
        lappend r $rc [::t::lines $out VCHK]
    }
    set r
} -result [list 1 \
    1 {{VCHK sky130_ar_sc_hd__stkinv_1 PORT_ORDER USE_POWER_PINS module {Y VGND VNB VPB VPWR A} table {A VGND VNB VPB VPWR Y}} {VCHK sky130_ar_sc_hd__stkinv_1 PORT_ORDER no_power_pins module {Y A} table {A Y}}} \
    1 {{VCHK sky130_ar_sc_hd__core5_1 PORT_ORDER USE_POWER_PINS module {A C B D E VGND VNB VPB VPWR Y} table {A B C D E VGND VNB VPB VPWR Y}} {VCHK sky130_ar_sc_hd__core5_1 PORT_ORDER no_power_pins module {A C B D E Y} table {A B C D E Y}}}]

test verilog.9a {make verilog-check on the Verilog with core5_1's B and C traded fails on the diff and on the port order} -body {
    set bad [file join $d verilog_ports_swap_core5.v]
    lassign [::views::make VIEWS_B=$d VIEWS_V=$bad verilog-check] rc out
    list $rc [string match "*differs from the regenerated Verilog*" $out] [lsort -unique [::views::codes $out]]
} -result {1 1 PORT_ORDER}

test verilog.10 {input removed: no Verilog file, or a file without stkinv_2's module: verilog-check and the checker fail, naming it} -body {
    set none [file join $d none.v]
    lassign [::views::make VIEWS_B=$d VIEWS_V=$none verilog-check] rc out
    set r [list $rc [::t::lines $out VCHK]]
    set bad [::views::damage verilog_module_removed $::views::v [file join $d module_removed.v]]
    lassign [::views::checkpath $::env(PATH) $bad [file join $d module_removed]] rc out
    lappend r $rc [lsort -unique [lmap l [::t::lines $out VCHK] {lrange $l 1 2}]]
} -result [list 1 [list [list VCHK - NO_FILE [file join $d none.v]]] \
               1 {{sky130_ar_sc_hd__stkinv_2 COMPILE} {sky130_ar_sc_hd__stkinv_2 MODULE_MISSING}}]

test verilog.11 {input garbled: the Verilog cut short in the middle, a delay turned into a word, a line of junk: the checker fails on each} -body {
    set r {}
    foreach case {text_cut verilog_delay_word text_junk} {
        set bad [::views::damage $case $::views::v [file join $d garbled-$case.v]]
        lassign [::views::checkpath $::env(PATH) $bad [file join $d garbled-$case]] rc out
        lappend r $rc [expr {[::views::nfail $out] > 0}] [expr {"COMPILE" in [::views::codes $out]}]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1}

test verilog.12 {iverilog or vvp missing (a stub that exits 127 first on PATH): the checker and verilog-check fail, naming the step} -body {
    set r {}
    foreach tool {iverilog vvp} code {COMPILE SIMULATE} {
        set e [file join $d no$tool]
        set p [::t::stubs $e $tool]
        lassign [::views::checkpath $p $::views::v [file join $e sim]] rc out
        lappend r $rc [expr {$code in [::views::codes $out]}] [string match "*$tool: not installed*" $out]
    }
    set e [file join $d noiverilog]
    lassign [::views::makepath [::t::stubs $e iverilog] VIEWS_B=$e verilog-check] rc out
    lappend r $rc [expr {{VCHK_FAIL 0} in [::t::lines $out VCHK_FAIL]}]
} -result {1 1 1 1 1 1 1 0}

cleanupTests

# The characteriser's two methods (char/char.tcl, char/README.md Methods):
# the reference method writes the decks it wrote before the fast one came
# (byte for byte, paths aside), the fast method's parts each do what they
# claim (the cubic crossing, one deck per job, the reduced netlist held to
# the C-only capacitance), and a method, a waveform or a netlist that is not
# there or not right stops the characteriser.  The figures of both methods
# are held to each other in tests/21-liberty.test.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::ct {
    variable root $::t::root
    variable cell sky130_ar_sc_hd__stkinv_1
    variable fix [file join $::t::root tests fixtures char]
}
# char.tcl's procedures in a child interpreter of their own (a test may
# patch one there; the product files stay as they are).
proc ::ct::child {} {
    set i [interp create]
    $i eval [list set ::argv0 x]
    $i eval [list source [file join $::ct::root char char.tcl]]
    $i eval {set ::char::verbose 0}
    return $i
}
proc ::ct::char {args} {
    list [catch {exec tclsh [file join $::ct::root char char.tcl] {*}$args 2>@1} out] $out
}

test char-1 {the reference method writes the decks the characteriser wrote before the fast method (stkinv_1, tt, two grid points; paths aside)} -body {
    set d [::t::run char-1]
    lassign [::ct::char -method reference -cells $::ct::cell -corners tt_025C_1v80 \
                 -points {{3 3} {3 0}} -out [file join $d out] -build $d -jobs 1] rc out
    set r [list $rc]
    foreach k {leak t0} {
        set got [::arlune::slurp [file join $d tt_025C_1v80 decks ${::ct::cell}__tt_025C_1v80__$k.sp]]
        set want [string map [list @BUILD@ $d @ROOT@ $::ct::root @PDK_ROOT@ $::t::pdk_root] \
                      [::arlune::slurp [file join $::ct::fix reference-stkinv_1-tt-$k.sp]]]
        lappend r [expr {$got eq $want}]
    }
    set r
} -result {0 1 1}

test char-2 {the cubic crossing of a smooth edge sampled every 20 ps is within 0.05 ps of the true time; the straight line between two points is off by more than 0.3 ps} -body {
    set i [::ct::child]
    # a tanh edge centred at 300 ps, 60 ps wide, sampled every 20 ps
    set ts {}; set vs {}
    for {set k 0} {$k <= 40} {incr k} {
        set t [expr {$k * 20e-12}]
        lappend ts $t
        lappend vs [expr {0.9 * (1 + tanh(($t - 300e-12) / 60e-12))}]
    }
    set r {}
    foreach f {0.2 0.8} {
        set x [expr {$f * 2 - 1}]
        set exact [expr {300e-12 + 60e-12 * 0.5 * log((1 + $x) / (1 - $x))}]
        set cub [$i eval [list ::char::crossing_cubic $ts $vs [expr {1.8 * $f}] rise]]
        # the straight line through the two points around the crossing
        set k [lsearch -bisect -real $vs [expr {1.8 * $f}]]
        set lin [expr {[lindex $ts $k] + (1.8 * $f - [lindex $vs $k]) * 20e-12 / ([lindex $vs $k+1] - [lindex $vs $k])}]
        lappend r [expr {abs($cub - $exact) < 0.05e-12}] [expr {abs($lin - $exact) > 0.3e-12}]
    }
    interp delete $i
    set r
} -result {1 1 1 1}

test char-3 {the cubic crossing takes the first crossing in the asked direction, and none when the waveform never crosses} -body {
    set i [::ct::child]
    set ts {0 1 2 3 4 5 6 7 8}
    set vs {0 0.5 1.5 1.8 1.5 0.5 0 0.5 1.5}
    set r [list [expr {[$i eval [list ::char::crossing_cubic $ts $vs 0.9 rise]] < 2}] \
               [expr {[$i eval [list ::char::crossing_cubic $ts $vs 0.9 fall]] > 4}] \
               [$i eval [list ::char::crossing_cubic $ts $vs 1.9 rise]]]
    interp delete $i
    set r
} -result {1 1 {}}

test char-4 {a waveform that never crosses its thresholds, or a point whose waveform file is not there, stops the characteriser} -body {
    set d [::t::run char-4]
    set i [::ct::child]
    ::arlune::spit [file join $d flat.wave] "0 1.8\n1e-10 1.8\n2e-10 1.79\n"
    set a [catch {$i eval [list ::char::wave_measure [file join $d flat.wave] 5e-11 1.8 1.8]} e1]
    # a deck's output naming a point whose waveform is missing
    set job [dict create name j file [file join $d j.sp] cell $::ct::cell corner tt_025C_1v80 \
                 fields [$i eval [list ::char::point_fields $::ct::cell]]]
    set b [catch {$i eval [list ::char::parse_out $job "PT a0g0s0 0 0 1 1e-11 1e-15 1e-15 1e-15 1.8 0\nDONE j"]} e2]
    interp delete $i
    list $a [string match "*does not cross*" $e1] $b [string match "*no waveform*" $e2]
} -result {1 1 1 1}

test char-5 {the fast method writes one timing deck per cell, corner and job, each on the reduced models and netlist, and every point of every state in exactly one of them} -body {
    set d [::t::run char-5]
    ::arlune::spit [file join $d cell.reduced.spice] ".subckt sky130_ar_sc_hd__core5_1 A B C D E VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n.ends\n"
    set i [::ct::child]
    $i eval {set ::char::maxpar 3}
    set jobs [$i eval [list ::char::make_decks sky130_ar_sc_hd__core5_1 tt_025C_1v80 \
        [dict create spice [file join $d cell.reduced.spice] ports {A B C D E VGND VNB VPB VPWR Y}] $d]]
    interp delete $i
    set timing [lsearch -all -inline -glob [lmap j $jobs {file tail [dict get $j file]}] {*__t[0-9]*.sp}]
    set pts {}; set libs {}
    foreach j $jobs {
        set t [::arlune::slurp [dict get $j file]]
        lappend libs [lindex [regexp -inline -line {^\.lib (\S+)} $t] 1]
        foreach {- tag ij} [regexp -all -inline -line {^echo "PT (\S+) (\d+ \d+) 1} $t] {lappend pts "$tag $ij"}
    }
    # 25 arc/state pairs x 49 grid points
    list [llength $timing] [llength $pts] [llength [lsort -unique $pts]] \
        [llength [lsearch -all -inline -not -glob $libs *models_tt_*]] \
        [regexp -all -line {^\.include \S+cell\.reduced\.spice$} [::arlune::slurp [dict get [lindex $jobs 1] file]]]
} -result {3 1225 1225 0 1}

# The reduced netlist of core5_1 as the characteriser makes it (Magic's
# extraction in a run folder), with ::arlune::rc::reduce patched in the
# test's interpreter to scale every capacitor on Y by F.
proc ::ct::netlist {f} {
    set d [::t::run char-6-$f]
    set i [::ct::child]
    $i eval [list set ::char::verbose 0]
    set ext [$i eval [list ::char::extract sky130_ar_sc_hd__core5_1 $d]]
    $i eval [list rename ::arlune::rc::reduce ::arlune::rc::reduce_ok]
    $i eval [list proc ::arlune::rc::reduce {sim conly} [string map [list @F@ $f] {
        set t [::arlune::rc::reduce_ok $sim $conly]
        set nets [::arlune::rc::Nets [::arlune::rc::Parse $conly]]
        join [lmap l [split $t \n] {
            if {[regexp {^(C\S*) (\S+) (\S+) (\S+)$} $l -> n a b v] && "Y" in [list [::arlune::rc::Netof $a $nets] [::arlune::rc::Netof $b $nets]]} {
                set l "$n $a $b [::arlune::rc::Fmt [expr {[::arlune::rc::Value $v] * @F@}]]f"
            }
            set l
        }] \n
    }]]
    set sp [file rootname [dict get $ext spice]]
    regsub {\.reduced$} $sp {} sp
    set rc [catch {$i eval [list ::char::netlist sky130_ar_sc_hd__core5_1 $sp.spice]} err]
    interp delete $i
    list $rc $err
}

test char-6a {a reduced netlist with net Y's capacitance 1.1 % high stops the characteriser, naming the net} -body {
    lassign [::ct::netlist 1.011] rc err
    list $rc [string match "*does not keep the C-only capacitance*RCNET Y *FAIL*" $err]
} -result {1 1}

test char-6b {... 0.9 % high: the characteriser goes on (the check's limit is 1 %)} -body {
    lassign [::ct::netlist 1.009] rc err
    list $rc [string match *.reduced.spice $err]
} -result {0 1}

test char-6c {a netlist with no C-only extraction beside it stops the characteriser before any deck, naming the file} -body {
    set d [::t::run char-6c]
    ::arlune::spit [file join $d cell.spice] ".subckt cell A Y\nR0 A Y 10\n.ends\n"
    set i [::ct::child]
    set rc [catch {$i eval [list ::char::netlist cell [file join $d cell.spice]]} err]
    interp delete $i
    list $rc [string match "*no C-only extraction*cell.conly.spice*" $err] [file exists [file join $d cell.reduced.spice]]
} -result {1 1 0}

test char-7 {a method that is not one of the two stops the characteriser before any work} -body {
    set d [::t::run char-7]
    lassign [::ct::char -method nokit -cells $::ct::cell -corners tt_025C_1v80 -out [file join $d out] -build $d] rc out
    list $rc [string match "*unknown method nokit*" $out] [file exists [file join $d extract]]
} -result {1 1 0}

test char-8 {ngspice's output lines come whole through the characteriser's runner and the bench's: 300 echoed lines, each after an operating point whose note goes to stderr (without a line-buffered stdout, 6 of them came cut)} -body {
    set d [::t::run char-8]
    set L [list "* lines" "v1 a 0 dc 1 pulse(0 0 0 1p 1p 1 2)" "r1 a 0 1k" ".control"]
    for {set k 1} {$k <= 300} {incr k} {
        lappend L op "echo \"LINE $k 1.23456789E-12 2.3456789E-12 3.456789E-12 4.56789E-12 5.6789E-12 6.789E-12\""
    }
    lappend L "echo \"DONE lines\"" quit .endc .end
    ::arlune::spit [file join $d lines.sp] [join $L \n]
    set i [::ct::child]
    set outs [$i eval [list ::char::run_jobs [list [dict create name lines file [file join $d lines.sp]]] 1]]
    interp delete $i
    set bench [exec tclsh << [string map [list @ROOT@ $::ct::root @D@ $d] {
        set ::argv0 x; set ::argv {}
        source @ROOT@/char/bench/bench.tcl
        set ::bench::maxpar 1
        puts -nonewline [dict get [::bench::spice [list [list k @D@ lines.sp]]] k]
    }]]
    set whole {^LINE \d+( [0-9.E-]+){6}$}
    set r {}
    foreach out [list [dict get $outs lines] $bench] {
        set lines [lsearch -all -inline -glob [split $out \n] *LINE*]
        lappend r [llength $lines] [llength [lsearch -all -inline -regexp $lines $whole]]
    }
    set r
} -result {300 300 300 300}

cleanupTests

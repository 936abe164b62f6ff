# The kit's models as decks load them (grader/models.tcl): a deck whose
# netlists use only the library's devices loads the corner's parameters and
# those devices' subcircuits (0.1 s instead of 6 s) and gets the same output
# from ngspice, byte for byte; any other device gets the full library and
# still simulates.  The bench's own reduction (char/bench/bench.tcl) is held
# to the same.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::mt {
    variable full [::arlune::models::full]
    # an inverter of the library's two devices, and one of a student's pfet_01v8
    variable inv {.subckt inv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 pd=1.36 as=0.109 ps=1.36
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.218 pd=2.2 as=0.218 ps=2.2
.ends
}
}

# A deck in DIR at kit corner SEC on the inverter netlist NET (file
# inv.spice): the input's DC points and a transient; returns ngspice's
# output lines that carry figures.
proc ::mt::sim {dir sec net {lib ""}} {
    ::arlune::spit [file join $dir inv.spice] $net
    if {$lib eq ""} {set lib $::mt::full}
    set deck [join [list "* models test" ".lib $lib $sec" ".include inv.spice" ".temp 25" \
        ".option gmin=1e-18 abstol=1e-15 reltol=1e-4 itl1=1000" \
        "va a 0 dc 0 pulse(0 1.8 50p 20p 20p 1 2)" "vp p 0 1.8" "x1 a y p 0 inv" "cl y 0 5f" \
        ".control" "op" "print i(vp) v(y)" "alter va dc=1.8" "op" "print i(vp) v(y)" \
        "alter va dc=0" "tran 1p 400p" "meas tran td when v(y)=0.9 fall=1" \
        "meas tran qp integ i(vp) from=0 to=400p" "quit" ".endc" ".end"] \n]
    ::arlune::spit [file join $dir deck.sp] $deck
    ::arlune::spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    set out [::arlune::run $dir ngspice.log [dict create OMP_NUM_THREADS 1] ngspice -b deck.sp]
    join [lmap l [split $out \n] {expr {[regexp {^(i\(vp\)|v\(y\)|td|qp)\s} $l] ? $l : [continue]}}] \n
}

test models-1 {the devices a netlist instantiates and does not define, from X, M and D lines; an R with a model is "?"} -body {
    list [::arlune::models::Used [list $::mt::inv]] \
        [::arlune::models::Used [list "X1 a b c sub\n.subckt sub a b c\nM1 a b c c nmosx w=1\n.ends\nD1 a 0 sky130_fd_pr__diode_pw2nd_05v5 area=1"]] \
        [::arlune::models::Used [list "R1 a b sky130_fd_pr__res_generic_po w=1 l=2\nR2 a 0 {2*r}\nC1 a 0 1f"]]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {nmosx sky130_fd_pr__diode_pw2nd_05v5} ?}

test models-2 {the reduced file holds the corner's parameters whole and the two subcircuits, nothing else of the model files} -body {
    set d [::t::run models-2]
    lassign [::arlune::models::lib ss $d [list $::mt::inv]] f sec
    set t [::arlune::slurp $f]
    list [file tail $f] $sec [regexp -all -line {^\.subckt\s+(\S+)} $t] \
        [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_01v8\s} $t] [regexp -line {^\.subckt\s+sky130_fd_pr__pfet_01v8_hvt\s} $t] \
        [regexp -line {^\.include\s.*continuous/parameters_fet_ss\.spice$} $t] [regexp -line {^\.include\s.*continuous/models_global\.spice$} $t] \
        [regexp -line {^\.include\s.*models_fet\.spice} $t]
} -result {models_ss_nfet_01v8+pfet_01v8_hvt.lib ss 2 1 1 1 1 0}

foreach sec {tt ss} {
    test models-3.$sec "at $sec the reduced library gives ngspice's output of the full library byte for byte (DC points and a transient)" -body {
        set d [::t::run models-3-$sec]
        file mkdir [file join $d full] [file join $d red]
        set a [::mt::sim [file join $d full] $sec $::mt::inv]
        set lib [lindex [::arlune::models::lib $sec [file join $d red] [list $::mt::inv]] 0]
        set b [::mt::sim [file join $d red] $sec $::mt::inv $lib]
        list [expr {[llength [split $a \n]] == 6}] [expr {$a eq $b}] [string match *models_${sec}_* $lib]
    } -result {1 1 1}
}

test models-4 {a student's pfet_01v8 is outside the reduced set: the full library, and the deck simulates (not an error, not a zero)} -body {
    set d [::t::run models-4]
    set net [string map {pfet_01v8_hvt pfet_01v8} $::mt::inv]
    set lib [lindex [::arlune::models::lib tt $d [list $net]] 0]
    set out [::mt::sim $d tt $net $lib]
    set td [lindex [regexp -inline -line {^td\s+=\s+(\S+)} $out] 1]
    list [expr {$lib eq $::mt::full}] [expr {[string is double -strict $td] && $td > 1e-12}]
} -result {1 1}

test models-5 {a deck's .lib line of the full library is pointed at the reduced one for the files it includes; an unknown element keeps the full library} -body {
    set d [::t::run models-5]
    ::arlune::spit [file join $d inv.spice] $::mt::inv
    ::arlune::spit [file join $d res.spice] "R1 a b sky130_fd_pr__res_xhigh_po w=0.35 l=2"
    set a [::arlune::models::deck ".lib $::mt::full tt\n.include inv.spice\nx1 a y p 0 inv" $d]
    set b [::arlune::models::deck ".lib $::mt::full tt\n.include inv.spice\n.include res.spice\nx1 a y p 0 inv" $d]
    list [regexp -line {^\.lib \S+/models_tt_nfet_01v8\+pfet_01v8_hvt\.lib tt$} $a] [regexp -line "^\\.lib [string map {. \\.} $::mt::full] tt\$" $b]
} -result {1 1}

test models-6 {a deck that includes a file that is not there is an error, not the full library by default} -body {
    set d [::t::run models-6]
    list [catch {::arlune::models::deck ".lib $::mt::full tt\n.include nothere.spice" $d} err] [string match "*nothere.spice*" $err]
} -result {1 1}

test models-7 {a corner that the combined library does not have is an error} -body {
    set d [::t::run models-7]
    list [catch {::arlune::models::lib nokit $d [list $::mt::inv]} err] [string match "*no section nokit*" $err]
} -result {1 1}

test models-8 {the bench's own reduction (char/bench/bench.tcl) cuts the same models from the kit: the same lines, and the full library for a pfet_01v8} -body {
    set d [::t::run models-8]
    ::arlune::spit [file join $d inv.spice] $::mt::inv
    ::arlune::spit [file join $d p.spice] [string map {pfet_01v8_hvt pfet_01v8} $::mt::inv]
    set r [exec tclsh << [string map [list @ROOT@ $::t::root @D@ $d] {
        set ::argv0 x; set ::argv {}
        source @ROOT@/char/bench/bench.tcl
        set ::bench::bdir @D@
        puts [list [::bench::models tt @D@/inv.spice] [::bench::models tt @D@/p.spice]]
    }]]
    lassign $r bench full
    set ours [lindex [::arlune::models::lib tt [file join $d ours] [list $::mt::inv]] 0]
    set strip {{f} {join [lmap l [split [::arlune::slurp $f] \n] {expr {[string match {\**} $l] ? [continue] : $l}}] \n}}
    list [expr {[apply $strip $bench] eq [apply $strip $ours]}] [expr {$full eq $::mt::full}]
} -result {1 1}

cleanupTests

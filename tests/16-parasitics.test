# Parasitics of the simulation extraction (grader/magic/extract.tcl, sim mode):
# devices and R network from extresist, every capacitance from the C-only
# extraction (grader/rcmerge.tcl), each net's and each pair's total within 1 %
# of it; the check catches the damaged netlists of tests/cases/parasitics/.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::rct {
    variable cases [lsort [glob [file join $::t::root tests cases parasitics *.case]]]
    variable cell sky130_ar_sc_hd__stkinv_1
}
proc ::rct::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}

# Sim extraction of CELL in a fresh folder NAME: {dir output}.
proc ::rct::extract {cell name {script ""}} {
    set d [::t::run $name]
    if {[catch {::arlune::cells::layout $cell} mag]} {set mag [::arlune::cells::kitlayout $cell]}
    file copy $mag $d
    if {$script eq ""} {set script [file join $::t::root grader magic extract.tcl]}
    list $d [::t::magic $d $script ARLUNE_CELL $cell ARLUNE_MODE sim]
}

# The check's lines on netlist text SIM against the C-only netlist of DIR.
proc ::rct::check {sim dir cell} {
    ::arlune::rc::check $sim [slurp [file join $dir $cell.conly.spice]]
}

# Every finding of the check says PASS (and there is a total line).
proc ::rct::allpass {lines} {
    expr {[llength $lines] > 1 && [lindex $lines end 0] eq "RCTOTAL" &&
          [llength [lsearch -all -inline -not -glob $lines {* PASS}]] == 0}
}

# Apply one `edit` of a case to netlist TEXT (nets from the C-only netlist CONLY).
proc ::rct::edit {text conly op args} {
    set nets [::arlune::rc::Nets [::arlune::rc::Parse $conly]]
    if {$op eq "add"} {
        lassign $args a b v
        return [regsub {\n\.ends} $text "\nCadd $a $b ${v}f\n.ends"]
    }
    if {$op eq "net"} {lassign $args na f; set nb ""} else {lassign $args na nb f}
    set hit {}
    set lines [split $text \n]
    set i 0
    foreach l $lines {
        if {[regexp {^C\S* (\S+) (\S+) (\S+)$} $l -> a b v]} {
            set on [list [::arlune::rc::Netof $a $nets] [::arlune::rc::Netof $b $nets]]
            if {($op eq "net" && $na in $on) || ($op ne "net" && [lsort $on] eq [lsort [list $na $nb]])} {
                lappend hit [list $i [::arlune::rc::Value $v]]
            }
        }
        incr i
    }
    if {![llength $hit]} {error "edit $op $args: no capacitor matches"}
    if {$op eq "largest"} {set hit [lrange [lsort -real -decreasing -index 1 $hit] 0 0]}
    foreach h $hit {
        lassign $h i v
        lassign [lindex $lines $i] name a b
        lset lines $i "$name $a $b [::arlune::rc::Fmt [expr {$v * $f}]]f"
    }
    join $lines \n
}

# One case file (its first line checked, ::t::casefirst): dict breaks cell
# from edits expect.
proc ::rct::load {file} {
    ::t::casefirst $file
    set d [dict create breaks "" cell $::rct::cell from "" edits {} expect ""]
    foreach l [split [slurp $file] \n] {
        if {[regexp {^# breaks: (.*)$} $l -> b]} {dict set d breaks $b; continue}
        if {$l eq "" || [string index $l 0] eq "#"} continue
        switch -- [lindex $l 0] {
            from {dict set d from [lindex $l 1]}
            cell {dict set d cell [lindex $l 1]}
            edit {dict lappend d edits [lrange $l 1 end]}
            expect {dict set d expect [lrange $l 1 end]}
            default {error "$file: cannot read '$l'"}
        }
    }
    foreach k {breaks from expect} {
        if {[dict get $d $k] eq ""} {error "$file has no '$k' line"}
    }
    return $d
}

# Every cell of the table, ours and the kit's peers (a peer made of kit
# cells by its kit cells).
set cells [::arlune::cells::names]
dict for {k row} [dict get [::arlune::cells::table] kit] {
    if {[dict exists $row net]} {
        foreach {kc -} [dict get $row net] {if {$kc ni $cells} {lappend cells $kc}}
    } elseif {$k ni $cells} {
        lappend cells $k
    }
}
set ext {}
foreach c $cells {
    if {[catch {::rct::extract $c rc-$c} r]} {set r [list "" $r]}
    dict set ext $c $r
}
lassign [dict get $ext $::rct::cell] dir1 out1

foreach c $cells {
    test rc.1.$c "$c: the sim netlist's capacitances are the C-only extraction's, per net and per pair within 1 %" -body {
        lassign [dict get $ext $c] d out
        set found [::t::lines $out RC*]
        list [llength [::t::lines $out EXTRACT]] [::rct::allpass $found] \
            [::rct::allpass [::rct::check [::rct::slurp [file join $d $c.spice]] $d $c]]
    } -result {1 1 1}

    test rc.2.$c "$c: the sim netlist keeps the contract: .subckt $c with the table's pins in order, the R network and devices of extresist untouched" -body {
        lassign [dict get $ext $c] d out
        set sim [::rct::slurp [file join $d $c.spice]]
        set rx [::rct::slurp [file join $d $c.rx.spice]]
        set ports [dict get [::arlune::rc::Parse $sim] ports]
        # a kit cell of a peer made of kit cells is in the table only by name
        if {[catch {dict keys [::arlune::cells::get $c pins]} want]} {set want [dict get [::arlune::rc::Parse $rx] ports]}
        set nc {t {join [lsearch -all -inline -not -regexp [split $t \n] {^C\d+ }] \n}}
        list [expr {$ports eq $want}] \
            [expr {[apply $nc $sim] eq [apply $nc $rx]}] \
            [regexp -line "^EXTRACT \[1-9\]\\d* $c.spice$" $out] \
            [regexp -all -line {^C\d+ } $sim] [regexp -all -line {^R\d+ } $sim]
    } -match glob -result {1 1 1 [1-9]* [1-9]*}
}

test rc.3 "one layout gives one sim netlist byte for byte ($::rct::cell extracted twice)" -body {
    lassign [::rct::extract $::rct::cell rc-again] d2 out2
    expr {[::rct::slurp [file join $dir1 $::rct::cell.spice]] eq [::rct::slurp [file join $d2 $::rct::cell.spice]]}
} -result 1

test rc.4 "the double count is gone: pin A's total C of $::rct::cell is the C-only figure within 1 %; extresist's own netlist is more than 3 % over it" -body {
    set conly [::rct::slurp [file join $dir1 $::rct::cell.conly.spice]]
    set nets [::arlune::rc::Nets [::arlune::rc::Parse $conly]]
    foreach k {conly new old} f [list $conly [::rct::slurp [file join $dir1 $::rct::cell.spice]] \
                                     [::rct::slurp [file join $dir1 $::rct::cell.rx.spice]]] {
        set $k [dict get [::arlune::rc::Totals [::arlune::rc::Parse $f] $nets] net A]
    }
    list [expr {$conly > 0.1}] [expr {abs($new / $conly - 1) <= 0.01}] [expr {$old / $conly - 1 > 0.03}]
} -result {1 1 1}

test rc.5 "a check that fails inside the extraction prints EXTRACT_ERROR and no EXTRACT line, and writes no netlist" -body {
    # extract.tcl with the merge undone (extresist's netlist as it was)
    set d [::t::run rc-unfixed]
    set s [file join $d unfixed.tcl]
    set h [open $s w]
    puts $h [list trace add execution source leave [list apply {args {
        if {[info commands ::arlune::rc::merge] ne ""} {proc ::arlune::rc::merge {rx args} {return $rx}}
    }}]]
    puts $h [list source [file join $::t::root grader magic extract.tcl]]
    close $h
    lassign [::rct::extract $::rct::cell rc-unfixed-run $s] d out
    list [llength [::t::lines $out EXTRACT_ERROR]] [llength [::arlune::lines $out EXTRACT]] \
        [file exists [file join $d $::rct::cell.spice]] [lindex [::t::lines $out RCTOTAL] 0 end]
} -result {1 0 0 FAIL}

foreach f $::rct::cases {
    set c [::rct::load $f]
    set name [file rootname [file tail $f]]
    set want [dict get $c expect]
    test rc.6.$name "[dict get $c breaks]: [expr {$want eq "pass" ? "passes" : "caught"}]" -body {
        set cell [dict get $c cell]
        set d [lindex [dict get $ext $cell] 0]
        set src [expr {[dict get $c from] eq "old" ? "$cell.rx.spice" : "$cell.spice"}]
        set text [::rct::slurp [file join $d $src]]
        set conly [::rct::slurp [file join $d $cell.conly.spice]]
        # the characteriser's reduced netlist (::arlune::rc::reduce)
        if {[dict get $c from] eq "reduced"} {set text [::arlune::rc::reduce $text $conly]}
        foreach e [dict get $c edits] {set text [::rct::edit $text $conly {*}$e]}
        set found [::rct::check $text $d $cell]
        set w [lrange $want 1 end]
        if {[lindex $w 0] eq "RCPAIR"} {set w [list RCPAIR {*}[lsort [lrange $w 1 end]]]}
        set hit [lsearch -all -inline -glob $found "$w *"]
        expr {$want eq "pass" ? [::rct::allpass $found] : [list [llength $hit] [lindex $hit 0 end] [lindex $found end end]]}
    } -result [expr {$want eq "pass" ? 1 : {1 FAIL FAIL}}]
}

test rc.7 {a floating net (R pieces, caps, no device, no port) is tied to ground once; a real net's inner R nodes never} -body {
    set text ".subckt c A Y VGND\nX0 Y.t0 A.t0 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A A.n0 10\nR1 A.n0 A.t0 10\nR2 Y Y.t0 5\nR3 f f.n0 3\nC0 A f 0.1f\nC1 f.n0 Y 0.1f\nC2 g A 0.1f\n.ends\n"
    set out [::arlune::rc::tie $text]
    list [regexp -all -line {^RFLOAT} $out] [regexp -line {^RFLOAT\d+ (f|f\.n0) 0 1e15$} $out] [regexp -line {^RFLOAT\d+ g 0 1e15$} $out] \
        [regexp -line {^RFLOAT\d+ (A|A\.n0|Y|Y\.t0)} $out] [expr {[::arlune::rc::tie [string map {"C0 A f" "C0 A x" "C1 f.n0 Y" "C1 x Y" "C2 g A" "C2 x A" "R3 f f.n0 3" ""} $text]] ne $text}]
} -result {2 1 1 0 1}

test rc.8 {each capacitor is split so that every node of both nets keeps its share, in at most n_a + n_b - 1 pieces (2,000 random share sets)} -body {
    expr {srand(7)}
    set bad {}
    for {set t 0} {$t < 2000 && [llength $bad] < 3} {incr t} {
        foreach v {sa sb} {
            set w [lmap k [lrepeat [expr {1 + int(rand() * 6)}] 0] {expr {rand() < 0.2 ? 0.0 : rand()}}]
            set sum [::tcl::mathop::+ 0.0 {*}$w]
            if {$sum == 0} {set w [lrepeat [llength $w] 1.0]; set sum [llength $w]}
            set $v {}
            set k 0
            foreach x $w {lappend $v $v$k [expr {$x / $sum}]; incr k}
        }
        set p [::arlune::rc::Pieces $sa $sb]
        foreach s [list $sa $sb] {
            foreach {n sh} $s {
                set got 0.0
                foreach {x y f} $p {if {$x eq $n || $y eq $n} {set got [expr {$got + $f}]}}
                if {abs($got - $sh) > 1e-12} {lappend bad "$sa | $sb: $n has $got of $sh"}
            }
        }
        if {[llength $p] / 3 > [llength $sa] / 2 + [llength $sb] / 2 - 1} {lappend bad "$sa | $sb: [expr {[llength $p] / 3}] pieces"}
    }
    join $bad \n
} -result {}

foreach c $cells {
    test rc.10.$c "$c: the characteriser's reduced netlist keeps every net's and pair's C-only capacitance, the devices and the resistors, and each pair of signal nets' coupling on one capacitor" -body {
        lassign [dict get $ext $c] d out
        set sim [::rct::slurp [file join $d $c.spice]]
        set conly [::rct::slurp [file join $d $c.conly.spice]]
        set red [::arlune::rc::reduce $sim $conly]
        set nc {t {join [lsearch -all -inline -not -regexp [split [string trim $t] \n] {^C\d+ }] \n}}
        # signal pairs: the nets of each capacitor that touches no supply or well net
        set nets [::arlune::rc::Nets [::arlune::rc::Parse $conly]]
        set pairs {}; set n 0
        foreach cap [dict get [::arlune::rc::Parse $red] caps] {
            lassign $cap a b
            set k [lsort [list [::arlune::rc::Netof $a $nets] [::arlune::rc::Netof $b $nets]]]
            if {[lsearch -regexp $k {^(VPWR|VGND|VPB|VNB)$}] >= 0} continue
            incr n
            dict incr pairs $k
        }
        list [::rct::allpass [::rct::check $red $d $c]] [expr {[apply $nc $red] eq [apply $nc $sim]}] \
            [expr {$n == [dict size $pairs]}] \
            [expr {[regexp -all -line {^C\d+ } $red] <= [regexp -all -line {^C\d+ } $sim]}]
    } -result {1 1 1 1}
}

test rc.11 "lab 2's CoreGate: the reduced netlist has less than half the capacitors of the merged one" -body {
    set c sky130_ar_sc_hd__core5_1
    lassign [dict get $ext $c] d out
    set sim [::rct::slurp [file join $d $c.spice]]
    set red [::arlune::rc::reduce $sim [::rct::slurp [file join $d $c.conly.spice]]]
    expr {2 * [regexp -all -line {^C\d+ } $red] < [regexp -all -line {^C\d+ } $sim]}
} -result 1

test rc.9 "the supply and well nets' side of every capacitor sits on their port node ($::rct::cell; a node of the net's R network carries none)" -body {
    lassign [dict get $ext $::rct::cell] d out
    set bad {}
    foreach l [split [::rct::slurp [file join $d $::rct::cell.spice]] \n] {
        if {![regexp {^C\d+ (\S+) (\S+) } $l -> a b]} continue
        foreach n [list $a $b] {
            if {[regexp {^(VPWR|VGND|VPB|VNB)\.[tn][0-9]+$} $n]} {lappend bad $l}
        }
    }
    list [llength $bad] [regexp -all -line {^C\d+ \S* ?VPWR |^C\d+ \S+ VPWR } [::rct::slurp [file join $d $::rct::cell.spice]]]
} -match glob -result {0 [1-9]*}

cleanupTests

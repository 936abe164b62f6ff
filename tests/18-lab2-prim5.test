# Lab 2's hand-drawn reference sky130_ar_sc_hd__prim5_1 (issue 7): the
# primitive-gate form of f = a'(b + c') + d'e, drawn by
# labs/02_coregate/ref/draw_prim5.tcl.  The committed .mag is what the script
# draws; it is clean in Magic's drc(full) between taps and in abutment rows
# and in the kit's KLayout deck, matches the generated netlist and the
# xschem schematic in netgen, gives every signal pin two
# legal mcon positions, and has the counter's six paths.  Damaged copies (a
# few lines of Magic each) must be caught: A and D swapped, n1 cut, an
# internal node's only contact removed, a spacing one grid under its rule
# (and at it), a pin narrowed to one access position (and to two), a
# transistor across a series pair.  The grader's own DRC, KLayout and xschem
# LVS of the committed cell are read from `make refs`'s grading of lab 2.
# products: refs
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

namespace eval ::p5 {
    variable cell sky130_ar_sc_hd__prim5_1
    variable lab [file join $::t::root labs 02_coregate]
    variable ref [file join $lab ref $cell.mag]
    variable script [file join $lab ref draw_prim5.tcl]
    variable spice [file join $lab spice $cell.spice]
    variable kit [::arlune::kit]
    variable inv1 [file join [dict get $kit kitmag] sky130_fd_sc_hd__inv_1.mag]
}

# A fresh folder build/tests/lab2-prim5-NAME holding a copy of the
# committed cell; with BODY, the copy edited by those Magic commands
# (internal units) and saved.
proc ::p5::copy {name {body ""}} {
    variable cell
    set d [::t::run lab2-prim5-$name]
    file copy $::p5::ref $d
    if {$body ne ""} {
        ::arlune::spit [file join $d edit.tcl] \
            "load $cell\nsnap internal\ndrc off\n$body\nsave $cell\nputs EDITED\nquit -noprompt\n"
        set out [::t::magic $d [file join $d edit.tcl]]
        if {![string match *EDITED* $out]} {error "edit $name did not apply: $out"}
    }
    return $d
}

# The cell as the script draws it now, in build/tests/lab2-prim5-fresh.
proc ::p5::fresh {} {
    set d [::t::run lab2-prim5-fresh]
    ::arlune::spit [file join $d draw.tcl] "set DIR [list $d]\nsource [list $::p5::script]\n"
    ::t::magic $d [file join $d draw.tcl]
    file join $d $::p5::cell.mag
}

# What a .mag draws: rectangles per layer, port labels, properties.
proc ::p5::shapes {mag} {
    set m [::arlune::mag::parse $mag]
    set layers {}
    foreach t [lsort [dict keys [dict get $m layers]]] {
        lappend layers $t [lsort [dict get $m layers $t]]
    }
    set labels [lsort [lmap l [dict get $m labels] {dict remove $l line}]]
    set props [lsort -stride 2 [dict get $m props]]
    list $layers $labels $props
}

# Magic drc(full) of the cell in DIR at STAGE (sandwich|rows), beside inv_1
# in the rows: the error count.  The rows stage also writes
# arlune_drc_rows.gds for the deck.
proc ::p5::drc {dir stage} {
    set out [::arlune::magic $dir drc_$stage.log drc.tcl [dict create ARLUNE_CELL $::p5::cell \
        ARLUNE_STAGE $stage ARLUNE_NEIGHBOURS $::p5::inv1 ARLUNE_MAXBOX 50 ARLUNE_WINDOW 0]]
    lindex [::t::lines $out DRCTOTAL] end 1
}

# The kit's KLayout deck on DIR's arlune_drc_rows.gds: {categories items}.
proc ::p5::deck {dir} {
    set rep [file join $dir klayout_rows.xml]
    ::arlune::run $dir klayout_rows.log {} klayout -b -r [dict get $::p5::kit klayout_drc] \
        -rd input=[file join $dir arlune_drc_rows.gds] -rd topcell=arlune_drc -rd report=$rep \
        -rd feol=1 -rd beol=1 -rd thr=1
    lrange [::arlune::check::KlayoutReport $rep] 0 1
}

# The cell in DIR extracted for LVS: the netlist's path.
proc ::p5::extract {dir} {
    set out [::arlune::magic $dir extract.log extract.tcl \
        [dict create ARLUNE_CELL $::p5::cell ARLUNE_MODE lvs]]
    if {![llength [::t::lines $out EXTRACT]]} {error "no extraction in $dir"}
    file join $dir $::p5::cell.spice
}

# netgen LVS of DIR's extraction against netlist SCHEM as the grader runs
# it: {unique-match property-errors} from the grader's reading of lvs.out.
proc ::p5::lvs {dir schem} {
    set lay [extract $dir]
    file delete [file join $dir lvs.out]
    ::arlune::run $dir netgen.log [dict create ARLUNE_CELL $::p5::cell ARLUNE_LAYOUT $lay \
        ARLUNE_SCHEM $schem ARLUNE_SETUP [dict get $::p5::kit netgen]] \
        netgen -batch source [file join $::t::root grader netgen lvs.tcl]
    lrange [::arlune::check::LvsReport [file join $dir lvs.out]] 0 1
}

# Legal mcon positions per signal pin of the cell in DIR (the grader's
# check::Shapes spec on Magic's GDS of the cell): {pin n ...}.
proc ::p5::access {dir} {
    ::arlune::magic $dir gds.log cellgds.tcl [dict create ARLUNE_CELL $::p5::cell]
    set m [::arlune::mag::parse [file join $dir $::p5::cell.mag]]
    set u [dict get $m unit]
    set um {{r u} {lmap v $r {format %.6f [expr {$v * $u}]}}}
    set spec [list "CELL [apply $um [::arlune::mag::bbox $m] $u]"]
    foreach pin {A B C D E Y} {
        set line "PIN $pin"
        foreach l [::arlune::mag::ports $m $pin] {append line " " [apply $um [dict get $l rect] $u]}
        lappend spec $line
    }
    ::arlune::spit [file join $dir shapes.spec] [join $spec \n]\n
    set out [::arlune::run $dir shapes.log {} [::arlune::python] \
        [file join $::t::root grader klayout geometry.py] \
        input=[file join $dir $::p5::cell.gds] topcell=$::p5::cell spec=[file join $dir shapes.spec]]
    set r {}
    foreach l [::t::lines $out ACCESS] {lappend r [lindex $l 1] [lindex $l 2]}
    return $r
}

# P Pinv T of netlist FILE (grader/paths.tcl).
proc ::p5::paths {file} {
    set c [::arlune::paths::count [::arlune::slurp $file]]
    list [dict get $c P] [dict get $c Pinv] [dict get $c T]
}

# --- the reference ---------------------------------------------------------

test lab2-prim5.1 {the committed .mag is what draw_prim5.tcl draws: the same rectangles per layer, port labels and properties} -body {
    set a [::p5::shapes [::p5::fresh]]
    set b [::p5::shapes $::p5::ref]
    list [expr {$a eq $b}] [expr {[llength [lindex $b 0]] / 2}] [llength [lindex $b 1]]
} -result {1 13 11}

test lab2-prim5.2 {14 sites wide, 2.72 um high, FIXED_BBOX at the origin; no use of another cell; every port on its layer with lab 1's classes} -body {
    set m [::arlune::mag::parse $::p5::ref]
    set ports [lsort -unique [lmap l [dict get $m labels] {list [dict get $l text] [dict get $l layer] [dict get $l dir] [dict get $l use]}]]
    lassign [::arlune::mag::bbox $m] x0 y0 x1 y1
    # a unithd site is 0.46 um, 92 internal units
    list $x0 $y0 [expr {($x1 - $x0) / 92}] [expr {($x1 - $x0) % 92}] [expr {($y1 - $y0) * [dict get $m unit]}] \
        [llength [dict get $m uses]] $ports
} -result {0 0 14 0 2.72 0 {{A locali input signal} {B locali input signal} {C locali input signal} {D locali input signal} {E locali input signal} {VGND metal1 bidirectional ground} {VNB pwell bidirectional ground} {VPB nwell bidirectional power} {VPWR metal1 bidirectional power} {Y locali output signal}}}

set ::p5::graded [file join [dict get [::t::refs 02_coregate] run] prim5_1]
test lab2-prim5.3 {Magic drc(full): clean between taps and in the abutment rows beside itself and inv_1 (the grader's, make refs)} -body {
    lmap st {sandwich rows} {lindex [::t::lines [::arlune::slurp [file join $::p5::graded drc_$st.log]] DRCTOTAL] 0 1}
} -result {0 0}

test lab2-prim5.4 {the kit's KLayout deck (front and back end) on the abutment rows: no item, and it checked something (the grader's, make refs)} -body {
    lassign [::arlune::check::KlayoutReport [file join $::p5::graded klayout_rows.xml]] cats items
    list [expr {$cats > 0}] $items
} -result {1 0}

test lab2-prim5.5 {netgen LVS against the generated netlist: a unique match, no property error} -body {
    ::p5::lvs [::p5::copy lvs] $::p5::spice
} -result {1 0}

test lab2-prim5.6 {netgen LVS against the xschem schematic's netlist: a unique match, no property error (the grader's, make refs)} -body {
    lassign [::arlune::check::LvsReport [file join $::p5::graded lvs lvs.out]] match props empty
    list $match $props $empty [dict get [::t::metrics [file dirname $::p5::graded] prim5_1 lvs] lvs_pass]
} -result {1 0 0 1}

test lab2-prim5.7 {pin access: every signal pin has two legal mcon positions on the met1 tracks} -body {
    ::p5::access [::p5::copy access]
} -result {A 2 B 2 C 2 D 2 E 2 Y 2}

test lab2-prim5.8 {the extracted cell has the counter's figures: six paths, three of them inverters, 20 transistors} -body {
    ::p5::paths [::p5::extract [::p5::copy paths]]
} -result {6 3 20}

# --- damaged copies ----------------------------------------------------------

test lab2-prim5.9 {A and D labels swapped (the function is not symmetric in them): LVS fails, though the extraction is the same circuit} -body {
    set d [::p5::copy swap-ad {
        box 85 221 119 255
        erase labels
        box 629 221 663 255
        erase labels
        box 85 221 119 255
        label D FreeSans 25 0 0 0 c locali
        port make 4
        port class input
        port use signal
        box 629 221 663 255
        label A FreeSans 25 0 0 0 c locali
        port make 1
        port class input
        port use signal
    }]
    list [lindex [::p5::lvs $d $::p5::spice] 0] [::p5::paths [file join $d $::p5::cell.spice]]
} -result {0 {6 3 20}}

test lab2-prim5.10 {n1 cut between the OAI21 and the output NAND2 (its met1 opened at x = 3.0 um): LVS fails} -body {
    set d [::p5::copy n1-cut {
        box 590 358 610 404
        erase metal1
    }]
    lindex [::p5::lvs $d $::p5::spice] 0
} -result 0

test lab2-prim5.11 {the only contact of an internal node removed (Cn's nfet drain): LVS fails} -body {
    set d [::p5::copy cn-contact {
        box 507 67 541 101
        erase ndiffc
        paint ndiff
    }]
    lindex [::p5::lvs $d $::p5::spice] 0
} -result 0

test lab2-prim5.12 {x's met1 strap 0.135 um from the VGND rail (met1.2 is 0.14): Magic DRC fails; at 0.14 um it passes} -body {
    set bad [::p5::copy met1-0135 {
        box 199 75 449 77
        paint metal1
    }]
    set good [::p5::copy met1-0140 {
        box 199 76 449 77
        paint metal1
    }]
    list [expr {[::p5::drc $bad sandwich] > 0}] [::p5::drc $good sandwich]
} -result {1 0}

test lab2-prim5.13 {A's li shortened one grid past the y = 0.85 track: one access position; ending on it: two} -body {
    set r {}
    foreach {name y} {a-one 154 a-two 153} {
        set d [::p5::copy $name "box 85 153 119 189\nerase locali\nbox 85 $y 119 189\npaint locali"]
        lappend r [dict get [::p5::access $d] A]
    }
    set r
} -result {1 2}

test lab2-prim5.14 {an nfet gated by n1 across the output NAND2's series pair (Y to VGND, in the right margin): T 21 where the counter had 20, and LVS fails} -body {
    set d [::p5::copy across {
        box 1169 47 1260 131
        paint ndiff
        box 1190 21 1220 157
        paint poly
        box 1181 205 1220 235
        paint poly
        box 1190 157 1220 205
        paint poly
        box 1226 67 1260 101
        paint ndiffc
        box 1226 0 1260 117
        paint locali
    }]
    list [lindex [::p5::lvs $d $::p5::spice] 0] [::p5::paths [file join $d $::p5::cell.spice]]
} -result {0 {6 3 21}}

cleanupTests

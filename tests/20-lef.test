# LEF view: reproducible, equal to the committed file, pins on their shapes, read by
# OpenROAD beside the kit's LEFs without a warning naming it.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::views {
    variable root $::t::root
    variable cases [file join $::t::root tests cases views]
    variable lef [file join $::t::root views lef sky130_ar_sc_hd.lef]
}
# make -f views/views.mk ARGS: {exit-code output}
proc ::views::make {args} {
    set rc [catch {exec make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
# Apply tests/cases/views/NAME.tcl to IN, writing OUT.
proc ::views::damage {name in out} {
    namespace eval ::views::case::$name [list source [file join $::views::cases $name.tcl]]
    ::views::case::${name}::damage $in $out
    return $out
}
proc ::views::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
# N of the report's `LEFCHK_FAIL N` line ("" when there is none)
proc ::views::nfail {out} {lindex [::t::lines $out LEFCHK_FAIL] 0 1}
proc ::views::codes {out} {
    lmap l [::t::lines $out LEFCHK] {lrange $l 2 3}
}

set d [::t::run views-lef]
set cells [lindex [split [string trim [lindex [::views::make views-cells] 1]] \n] end]
# every cell's layout is its reference labs/*/ref/CELL.mag (there is no substitute)
lassign [::views::make VIEWS_B=$d views-mag] magrc magout
set mag [file join $d mag]
# write: grader/magic/lefwrite.tcl; check: grader/magic/lefshapes.tcl dumps the
# layouts, views/lef/check_lef.tcl checks LEF against the dump (as views.mk runs them)
proc ::views::lef {mode lef} {
    if {$mode eq "write"} {
        return [::t::magic $::mag [file join $::views::root grader magic lefwrite.tcl] \
                    ARLUNE_CELLS $::cells ARLUNE_LEF $lef]
    }
    set dump [file join [file dirname $::mag] layout-[file rootname [file tail $lef]].txt]
    ::t::magic $::mag [file join $::views::root grader magic lefshapes.tcl] ARLUNE_CELLS $::cells ARLUNE_SHAPES $dump
    ::views::lefchk $lef $dump
}
# check_lef.tcl on LEF against the layout dump DUMP (made once: lefshapes.tcl's file)
proc ::views::lefchk {lef dump} {
    catch {exec tclsh [file join $::views::root views lef check_lef.tcl] -lef $lef -layout $dump {*}$::cells 2>@1} out
    return $out
}
::views::lef write [file join $d a.lef]
::views::lef write [file join $d b.lef]
# damaged cases start from the committed LEF
set base $::views::lef

test lef.0 {make views-mag copies every cell's reference layout labs/*/ref/CELL.mag, byte for byte} -body {
    set r [list $magrc [llength $cells]]
    foreach c $cells {
        set src [glob -nocomplain [file join $::t::root labs * ref $c.mag]]
        lappend r [expr {[llength $src] == 1 && [file exists [file join $mag $c.mag]] &&
                         [::views::slurp [lindex $src 0]] eq [::views::slurp [file join $mag $c.mag]]}]
    }
    set r
} -result [list 0 [llength $cells] {*}[lrepeat [llength $cells] 1]]

test lef.0a {a cell without a reference layout stops views-mag and lef-check, naming it; nothing stands in} -body {
    set e [file join $d nocell]
    set nc sky130_ar_sc_hd__noref_1
    lassign [::views::make VIEWS_B=$e "VIEWS_CELLS=$cells $nc" views-mag] rc1 out1
    lassign [::views::make VIEWS_B=$e "VIEWS_CELLS=$cells $nc" lef-check] rc2 out2
    list $rc1 [string match "*no reference layout for cell $nc: it is not in the cell table*" $out1] \
        [file exists [file join $e mag $nc.mag]] $rc2 [file exists [file join $e lef-check]]
} -result {1 1 0 1 0}

test lef.1 {the LEF regenerates to the same bytes, with header and END LIBRARY once} -body {
    set a [::views::slurp [file join $d a.lef]]
    list [expr {$a eq [::views::slurp [file join $d b.lef]]}] \
        [regexp -all -line {^VERSION } $a] [regexp -all -line {^  BUSBITCHARS } $a] \
        [regexp -all -line {^END LIBRARY$} $a] [string match "*\nEND LIBRARY\n" $a] \
        [regexp -all -line {^MACRO } $a] [llength $cells] \
        [regexp {CLASS CORE ;.*SYMMETRY X Y R90 ;\s+SITE unithd ;} $a]
} -result [list 1 1 1 1 1 [llength $cells] [llength $cells] 1]

test lef.2 {the regenerated LEF passes the shape check} -body {
    ::views::nfail [::views::lef check [file join $d a.lef]]
} -result 0

test lef.3 {make lef-check: the committed LEF equals the regenerated one and passes the shape check} -body {
    lassign [::views::make VIEWS_B=$d lef-check] rc out
    list $rc [::views::nfail $out]
} -result {0 0}

test lef.4 {pin A shifted 0.05 um: lef-check fails on the diff and on the shape check} -body {
    set bad [::views::damage lef_pin_shift $base [file join $d shift.lef]]
    lassign [::views::make VIEWS_B=$d VIEWS_LEF=$bad lef-check] rc out
    list $rc [string match "*differs from the regenerated LEF*" $out] \
        [expr {{PIN_OFF_SHAPE A} in [::views::codes $out]}] [expr {[::views::nfail $out] > 0}]
} -result {1 1 1 1}

test lef.5 {pin A shifted one grid (0.005 um) is off its shape} -body {
    set bad [::views::damage lef_pin_grid $base [file join $d grid.lef]]
    set out [::views::lef check $bad]
    list [expr {{PIN_OFF_SHAPE A} in [::views::codes $out]}] [expr {[::views::nfail $out] > 0}]
} -result {1 1}

test lef.6 {SIZE height 2.715: lef-check fails on the diff and on the shape check} -body {
    set bad [::views::damage lef_height $base [file join $d height.lef]]
    lassign [::views::make VIEWS_B=$d VIEWS_LEF=$bad lef-check] rc out
    set c [::views::codes $out]
    list $rc [string match "*differs from the regenerated LEF*" $out] \
        [expr {[lsearch -glob $c "SIZE *"] >= 0}] [expr {[lsearch -glob $c "SITE_HEIGHT *"] >= 0}]
} -result {1 1 1 1}

test lef.7 {pin A's RECT on another net's li1 (Y) is off A's shape, A's label uncovered} -body {
    set bad [::views::damage lef_pin_onnet $base [file join $d onnet.lef]]
    set c [::views::codes [::views::lef check $bad]]
    list [expr {{PIN_OFF_SHAPE A} in $c}] [expr {{LABEL_UNCOVERED A} in $c}]
} -result {1 1}

# OpenROAD's read_lef of the kit's tech LEF, the kit's cell LEF, then LEF; the output's
# warnings and errors as block/orfs/check.tcl sees them (the reader ORFS's gate uses).
proc ::views::readlef {lef name} {
    set kit [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd]
    set tcl [file join $::d readlef-$name.tcl]
    set h [open $tcl w]
    foreach f [list [file join $kit techlef sky130_fd_sc_hd__nom.tlef] [file join $kit lef sky130_fd_sc_hd.lef] $lef] {
        puts $h [list read_lef $f]
    }
    close $h
    catch {exec openroad -no_init -no_splash -exit $tcl 2>@1} out
    set log [file join $::d readlef-$name.log]
    set h [open $log w]; puts $h $out; close $h
    catch {exec tclsh [file join $::views::root block orfs check.tcl] $log 2>@1} chk
    list $out $chk
}

test lef.8 {OpenROAD reads the kit's tech and cell LEFs and ours: our cells created, no warning names our file or cells} -body {
    lassign [::views::readlef $base ok] out chk
    # the kit's own LEF draws LEFPARS-2008 (its NOWIREEXTENSIONATPIN): seen, and not ours
    list [string match "*LEF file: $base, created [llength $cells] library cells*" $out] \
        [::t::lines $chk ORFS_FAIL] [regexp -all -line {^ORFS_MSG ours } $chk] \
        [expr {[regexp -all -line {^ORFS_MSG other warning \S+ .*\(LEFPARS-2008\)} $chk] >= 1}]
} -result {1 {{ORFS_FAIL 0}} 0 1}

test lef.9 {our LEF with NOWIREEXTENSIONATPIN put back: OpenROAD's warning names our file, check_lef flags the header} -body {
    file mkdir [file join $d nowireext]
    set bad [::views::damage lef_nowireext $base [file join $d nowireext sky130_ar_sc_hd.lef]]
    lassign [::views::readlef $bad nowireext] out chk
    list [::t::lines $chk ORFS_FAIL] [regexp -all -line {^ORFS_MSG ours warning \S+ .*\(LEFPARS-2008\)} $chk] \
        [expr {{HEADER_UNKNOWN NOWIREEXTENSIONATPIN} in [::views::codes [::views::lef check $bad]]}]
} -result {{{ORFS_FAIL 1}} 1 1}

# ------------------------------------------------ port order, and the check's input removed or garbled
# make -f views/views.mk ARGS with PATH set to P: {exit-code output}
proc ::views::makepath {p args} {
    set rc [catch {exec env PATH=$p make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
# the check's lines naming CELL and CODE
proc ::views::named {out cell code} {lsearch -all -inline [::t::lines $out LEFCHK] "LEFCHK $cell $code *"}
# the layout dump of the committed cells, made once (lefshapes.tcl's own file), for the
# checks of damaged LEF copies and as the base of damaged dumps
set dump [file join $d layout-base.txt]
::t::magic $mag [file join $::views::root grader magic lefshapes.tcl] ARLUNE_CELLS $cells ARLUNE_SHAPES $dump

test lef.10 {port order: PIN A and Y of stkinv_1 traded, or B and C of core5_1 (shapes unchanged): one PIN_ORDER line naming both orders; the committed LEF passes} -body {
    set r [list [::views::nfail [::views::lefchk $base $dump]]]
    foreach {case cell} {lef_pins_swap_stkinv sky130_ar_sc_hd__stkinv_1 lef_pins_swap_core5 sky130_ar_sc_hd__core5_1} {
        set out [::views::lefchk [::views::damage $case $base [file join $d $case.lef]] $dump]
        lappend r [::views::nfail $out] [::views::named $out $cell PIN_ORDER]
    }
    set r
} -result [list 0 1 {{LEFCHK sky130_ar_sc_hd__stkinv_1 PIN_ORDER lef {Y VGND VNB VPB VPWR A} table {A VGND VNB VPB VPWR Y}}} \
               1 {{LEFCHK sky130_ar_sc_hd__core5_1 PIN_ORDER lef {A C B D E VGND VNB VPB VPWR Y} table {A B C D E VGND VNB VPB VPWR Y}}}]

test lef.10a {make lef-check on the LEF with stkinv_1's A and Y traded: fails on the diff and on the pin order} -body {
    set bad [file join $d lef_pins_swap_stkinv.lef]
    lassign [::views::make VIEWS_B=$d VIEWS_LEF=$bad lef-check] rc out
    list $rc [string match "*differs from the regenerated LEF*" $out] [llength [::views::named $out sky130_ar_sc_hd__stkinv_1 PIN_ORDER]]
} -result {1 1 1}

test lef.11 {input removed: lef-check without its LEF fails naming it; a LEF without stkinv_1's PIN Y fails on it} -body {
    set none [file join $d none.lef]
    lassign [::views::make VIEWS_B=$d VIEWS_LEF=$none lef-check] rc out
    set r [list $rc [expr {"LEFCHK - NO_FILE $none" in [::t::lines $out LEFCHK]}] [expr {{LEFCHK_FAIL 0} in [::t::lines $out LEFCHK_FAIL]}]]
    set out [::views::lefchk [::views::damage lef_pin_removed $base [file join $d pin_removed.lef]] $dump]
    lappend r [expr {{PIN_MISSING Y} in [::views::codes $out]}] [::views::nfail $out]
} -result {1 1 0 1 2}

test lef.12 {input garbled: the LEF cut short in the middle, a RECT number turned into a word, a line of junk: each fails, on what it broke} -body {
    set r {}
    foreach {case code} {text_cut {END_LIBRARY count} lef_rect_word {BAD_NUMBER A} text_junk {OBS_STMT @@junk%%}} {
        set out [::views::lefchk [::views::damage $case $base [file join $d garbled-$case.lef]] $dump]
        lappend r [expr {[::views::nfail $out] > 0}] [expr {$code in [::views::codes $out]}]
    }
    set r
} -result {1 1 1 1 1 1}

test lef.13 {the layout dump (Magic's report) missing, cut short, without UNITS, a number turned into a word, a line of junk: each fails} -body {
    set r [list [::views::lefchk $base [file join $d none.txt]]]
    foreach {case code} {text_cut NO_LAYOUT lefdump_units_removed NO_UNITS lefdump_rect_word LAYOUT_LINE text_junk LAYOUT_LINE} {
        set out [::views::lefchk $base [::views::damage $case $dump [file join $d dump-$case.txt]]]
        lappend r [expr {[::views::nfail $out] > 0}] [expr {$code in [lmap l [::t::lines $out LEFCHK] {lindex $l 2}]}]
    }
    set r
} -result [list "LEFCHK - NO_FILE [file join $d none.txt]\nLEFCHK_FAIL 1" 1 1 1 1 1 1 1 1]

test lef.14 {magic missing (a stub that exits 127 first on PATH): lef-check fails, with no shape report passed} -body {
    set e [file join $d nomagic]
    file mkdir $e
    lassign [::views::makepath [::t::stubs $e magic] VIEWS_B=$e lef-check] rc out
    list $rc [llength [::t::lines $out LEFCHK_FAIL]] [string match "*lef: Magic wrote no LEF*" $out]
} -result {1 0 1}

cleanupTests

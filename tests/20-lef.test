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
    set h [open $dump w]
    puts $h [::t::magic $::mag [file join $::views::root grader magic lefshapes.tcl] ARLUNE_CELLS $::cells]
    close $h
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

cleanupTests

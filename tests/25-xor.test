# GDS view and XOR against the kit: every cell holds 81/4, and our cells copy no kit cell.
# Reads the products build/views/sky130_ar_sc_hd.gds with its reports gds.txt and
# gds-layers.txt (`make gds`) and build/views/xor.txt (`make xor`); its damaged copies
# are made and XOR-ed in its run folder build/tests/views-xor.
# products: gds xor
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

namespace eval ::views {
    variable root $::t::root
    variable cases [file join $::t::root tests cases views]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable kitgds [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    variable xor [file join $::t::root grader klayout xor.py]
}
proc ::views::make {args} {
    set rc [catch {exec make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
proc ::views::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}
proc ::views::py {args} {exec $::views::python {*}$args 2>@1}
# XOR of GDS A's cells against the kit: {XOR_EQUAL-n matches lines}
proc ::views::xor {gds cells} {
    set out [py $::views::xor a=$gds cells=$cells]
    list [lindex [::t::lines $out XOR_EQUAL] 0 1] [lmap l [::t::lines $out XOR_MATCH] {lrange $l 2 3}] $out
}
# Kit cells whose LEF width is W, counted from the kit's LEF files (independent of the GDS)
proc ::views::kitwidth {w} {
    set n 0
    foreach f [glob [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd lef *.lef]] {
        set h [open $f]; set t [read $h]; close $h
        incr n [regexp -all -line "^  SIZE [format %.3f $w] BY " $t]
    }
    return $n
}

set d [::t::run views-xor]
set cells [lindex [split [string trim [lindex [::views::make views-cells] 1]] \n] end]
# the products (a missing one is an error of each test that reads it)
proc ::views::gds {} {::t::product views/sky130_ar_sc_hd.gds gds}

test xor.1 {make gds: every library cell holds areaid.standardc 81/4} -body {
    set g [::views::gds]
    set layers [::views::slurp [::t::product views/gds-layers.txt gds]]
    set gdsout [::views::slurp [::t::product views/gds.txt gds]]$layers
    # the GDS in place is whole: read again, it gives the report's layer lines
    set again [::views::py $::views::xor mode=layers layers=81/4 a=$g cells=$cells]
    list [expr {[string trim $again] eq [string trim $layers]}] [::t::lines $gdsout GDS] \
        [llength [::t::lines $gdsout GDS_CELL]] [::t::lines $gdsout GDS_LAYERS_FAIL]
} -result [list 1 [list [list GDS [llength $cells] [file join $::t::root build views sky130_ar_sc_hd.gds]]] \
               [llength $cells] {{GDS_LAYERS_FAIL 0}}]

test xor.2 {a GDS whose cells lost 81/4 fails the layer check} -body {
    set ours [::views::gds]
    set bad [file join $d noareaid.gds]
    ::views::py [file join $::views::cases gds_no_areaid.py] $ours $bad
    set out [::views::py $::views::xor mode=layers layers=81/4 a=$bad cells=$cells]
    list [lsort -unique [lmap l [::t::lines $out GDS_LAYER] {lindex $l 3}]] [::t::lines $out GDS_LAYERS_FAIL]
} -result [list 0 [list "GDS_LAYERS_FAIL [llength $cells]"]]

test xor.3 {make xor: our cells equal no kit cell; every kit cell of equal width compared in 4 orientations} -body {
    # the product report: `make xor` writes it only when it passes, for the cells of the GDS
    set x [::views::slurp [::t::product views/xor.txt xor]]
    set ok 1
    foreach l [::t::lines $x XOR_CELL] {
        lassign $l - c w n
        if {$n != [::views::kitwidth $w]} {set ok 0}
    }
    set ncomp [llength [::t::lines $x XOR]]
    set want [expr {4 * [tcl::mathop::+ 0 {*}[lmap l [::t::lines $x XOR_CELL] {lindex $l 3}]]}]
    list [lmap l [::t::lines $x XOR_CELL] {lindex $l 1}] [::t::lines $x XOR_EQUAL] $ok [expr {$ncomp == $want && $want > 0}]
} -result [list $cells {{XOR_EQUAL 0}} 1 1]

test xor.4 {the kit's inv_1 copied under our name is EQUAL to sky130_fd_sc_hd__inv_1 (R0)} -body {
    set g [file join $d kitcopy.gds]
    ::views::py [file join $::views::cases gds_kit_copy.py] $::views::kitgds sky130_fd_sc_hd__inv_1 $g sky130_ar_sc_hd__xorcase_1
    lassign [::views::xor $g sky130_ar_sc_hd__xorcase_1] n m out
    list [expr {$n >= 1}] [expr {{sky130_fd_sc_hd__inv_1 R0} in $m}] \
        [lsearch -inline [::t::lines $out XOR] {XOR sky130_fd_sc_hd__inv_1 R0 *}] \
        [::t::lines $out XOR_CELL]
} -result {1 1 {XOR sky130_fd_sc_hd__inv_1 R0 0.000000} {{XOR_CELL sky130_ar_sc_hd__xorcase_1 1.380 12 81/4}}}

test xor.5 {mirrored copies of the kit's inv_1 are EQUAL in their orientation (MX, MY, R180)} -body {
    set r {}
    foreach o {MX MY R180} {
        set g [file join $d kitcopy_$o.gds]
        ::views::py [file join $::views::cases gds_kit_copy.py] $::views::kitgds sky130_fd_sc_hd__inv_1 $g sky130_ar_sc_hd__xorcase_1 $o
        lassign [::views::xor $g sky130_ar_sc_hd__xorcase_1] n m
        lappend r [expr {"sky130_fd_sc_hd__inv_1 $o" in $m}]
    }
    set r
} -result {1 1 1}

test xor.6 {just past: the kit's inv_1 with one poly shape grown 5 nm equals no kit cell} -body {
    set g [file join $d kitgrown.gds]
    ::views::py [file join $::views::cases gds_kit_copy.py] $::views::kitgds sky130_fd_sc_hd__inv_1 $g sky130_ar_sc_hd__xorcase_1 R0 5
    lassign [::views::xor $g sky130_ar_sc_hd__xorcase_1] n m out
    set l [lsearch -inline [::t::lines $out XOR] {XOR sky130_fd_sc_hd__inv_1 R0 *}]
    list $n [expr {[lindex $l 3] > 0}]
} -result {0 1}

# grader/magic/gds.tcl on CELL.mag copies in DIR: {GDS lines, whether OUT.gds was written}
proc ::views::gdstcl {dir cell} {
    set g [file join $dir out.gds]
    set out [::t::magic $dir [file join $::views::root grader magic gds.tcl] \
                 ARLUNE_CELLS $cell ARLUNE_GDS $g]
    list [::t::lines $out GDS_ERROR] [file exists $g]
}
proc ::views::damage {name in out} {
    namespace eval ::views::case::$name [list source [file join $::views::cases $name.tcl]]
    ::views::case::${name}::damage $in $out
    return $out
}

test xor.7 {just past: the reference .mag with GDS_FILE added (kit GDS bytes instead of its paint) writes no GDS} -body {
    set c [lindex $cells 0]
    set ok [file join $d gdsfile-ok]
    set bad [file join $d gdsfile-bad]
    file mkdir $ok $bad
    set src [lindex [glob [file join $::t::root labs * ref $c.mag]] 0]
    file copy $src [file join $ok $c.mag]
    ::views::damage mag_gds_file $src [file join $bad $c.mag]
    lassign [::views::gdstcl $ok $c] okerr okgds
    lassign [::views::gdstcl $bad $c] baderr badgds
    list $okerr $okgds [llength $baderr] [string match "*$c.mag carries GDS_FILE*" $baderr] $badgds
} -result {{} 1 1 1 0}

test xor.8 {the kit's inv_1.mag saved under our cell's name writes no GDS (no kit cell stands in)} -body {
    set c [lindex $cells 0]
    set k [file join $d gdsfile-kit]
    file mkdir $k
    file copy [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__inv_1.mag] \
        [file join $k $c.mag]
    lassign [::views::gdstcl $k $c] err gds
    list [llength $err] [string match "*carries GDS_FILE*sky130_fd_sc_hd.gds*" $err] $gds
} -result {1 1 0}

cleanupTests

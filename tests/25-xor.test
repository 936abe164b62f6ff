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

# The XOR report TEXT read as xor.py writes it: {cells problems}, the cells of
# its XOR_CELL lines and one problem per line that is not one of its lines
# with numbers where it prints them, per cell whose candidates are not the
# kit cells of its width, when the comparisons are not 4 per candidate, or
# when it has no `XOR_EQUAL 0` (a kit cell matched, or the report cut short).
proc ::views::xorreport {text} {
    set cells {}; set bad {}; set cand 0; set ncomp 0; set eq {}
    foreach l [split [string trimright $text \n] \n] {
        if {[catch {llength $l}]} {lappend bad "unread: $l"; continue}
        set ok 1
        switch -- [lindex $l 0] {
            XOR_CELL {
                lassign $l - c w n
                set ok [expr {[llength $l] == 5 && [string is double -strict $w] && [string is integer -strict $n]}]
                if {$ok} {
                    lappend cells $c
                    incr cand $n
                    if {$n != [::views::kitwidth $w]} {lappend bad "$c: $n candidates of width $w"}
                }
            }
            XOR {set ok [expr {[llength $l] == 4 && [string is double -strict [lindex $l 3]]}]; incr ncomp}
            XOR_MIN {set ok [expr {[llength $l] == 5 && [string is double -strict [lindex $l 4]]}]}
            XOR_MATCH {lappend bad "match: $l"}
            XOR_EQUAL {set ok [expr {[llength $l] == 2}]; lappend eq [lindex $l 1]}
            default {set ok 0}
        }
        if {!$ok} {lappend bad "unread: $l"}
    }
    if {$eq ne {0}} {lappend bad "XOR_EQUAL lines: {$eq}, not {0}"}
    if {$cand == 0 || $ncomp != 4 * $cand} {lappend bad "$ncomp comparisons for $cand candidates"}
    list $cells $bad
}

test xor.3 {make xor: our cells equal no kit cell; every kit cell of equal width compared in 4 orientations} -body {
    # the product report: `make xor` writes it only when it passes, for the cells of the GDS
    ::views::xorreport [::views::slurp [::t::product views/xor.txt xor]]
} -result [list $cells {}]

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

# ------------------------------------------------ the XOR and the layer check on their input removed or garbled, their tool missing
# make -f views/views.mk ARGS with PATH P: {exit-code output}
proc ::views::makepath {p args} {
    set rc [catch {exec env PATH=$p make -s --no-print-directory -f [file join $::views::root views views.mk] \
                       SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} {*}$args 2>@1} out]
    list [expr {$rc ? 1 : 0}] $out
}
# make xor in folder E on the GDS E/sky130_ar_sc_hd.gds as it is (make -o: never
# remade), with PATH P and make variables ARGS: {exit-code output report-written}
proc ::views::xormake {e p args} {
    file mkdir $e
    lassign [::views::makepath $p VIEWS_B=$e -o [file join $e sky130_ar_sc_hd.gds] {*}$args xor] rc out
    list $rc $out [file exists [file join $e xor.txt]]
}
# xor.py in MODE on GDS: {exit-code passed} (passed: its XOR_EQUAL 0 or GDS_LAYERS_FAIL 0 line)
proc ::views::pymode {mode gds cells} {
    set rc [catch {exec $::views::python $::views::xor mode=$mode a=$gds cells=$cells 2>@1} out]
    list [expr {$rc ? 1 : 0}] [expr {{XOR_EQUAL 0} in [::t::lines $out XOR_EQUAL] || {GDS_LAYERS_FAIL 0} in [::t::lines $out GDS_LAYERS_FAIL]}]
}

test xor.9 {input removed: make xor without its GDS, and the XOR and layer check asked for a cell the GDS lacks: each fails, no report} -body {
    lassign [::views::xormake [file join $d nogds] $::env(PATH)] rc out wrote
    set r [list $rc $wrote]
    set all "$cells sky130_ar_sc_hd__noref_1"
    foreach mode {xor layers} {lappend r {*}[::views::pymode $mode [::views::gds] $all]}
    set r
} -result {1 0 1 0 0 0}

test xor.10 {input garbled: the GDS cut short in the middle, or a line of junk before its first record: make xor, the XOR and the layer check each fail} -body {
    set r {}
    foreach case {text_cut gds_junk} {
        set e [file join $d garbled-$case]
        file mkdir $e
        set g [::views::damage $case [::views::gds] [file join $e sky130_ar_sc_hd.gds]]
        lassign [::views::xormake $e $::env(PATH)] rc out wrote
        lappend r $rc $wrote {*}[::views::pymode xor $g $cells] {*}[::views::pymode layers $g $cells]
    }
    set r
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

test xor.11 {python or KLayout missing: make xor with PYTHON_EXE a stub that exits 127, a path that is not there, or KLayout's module shadowed by one that fails to import; make gds with the stub: each fails and writes nothing} -body {
    set r {}
    set e [file join $d nopython]
    file mkdir $e
    file copy -force [::views::gds] [file join $e sky130_ar_sc_hd.gds]
    ::t::stubs $e python3
    set stub [file join $e stubs python3]
    foreach py [list $stub [file join $e stubs none]] {
        lassign [::views::xormake $e $::env(PATH) PYTHON_EXE=$py] rc out wrote
        lappend r $rc $wrote
    }
    # KLayout's Python module not importable: a package klayout that raises ImportError
    set k [file join $e pymod klayout]
    file mkdir $k
    ::arlune::spit [file join $k __init__.py] "raise ImportError('klayout: not installed (a stub of the test)')\n"
    set rc [catch {exec env PYTHONPATH=[file dirname $k] PATH=$::env(PATH) make -s --no-print-directory \
                       -f [file join $::views::root views views.mk] SHELL=bash {.SHELLFLAGS=-eu -o pipefail -c} \
                       VIEWS_B=$e -o [file join $e sky130_ar_sc_hd.gds] xor 2>@1} out]
    lappend r [expr {$rc ? 1 : 0}] [string match "*klayout: not installed*" $out] [file exists [file join $e xor.txt]]
    set g [file join $d nopython-gds]
    lassign [::views::makepath $::env(PATH) VIEWS_B=$g PYTHON_EXE=$stub gds] rc out
    lappend r $rc [file exists [file join $g sky130_ar_sc_hd.gds]]
} -result {1 0 1 0 1 1 0 1 0}

test xor.12 {the XOR report read by xor.3: missing, cut short in the middle, its count a word, a line of junk: each is refused} -body {
    set x [::t::product views/xor.txt xor]
    set r [list [catch {::views::xorreport [::views::slurp [file join $d none.txt]]}]]
    foreach case {text_cut xor_equal_word text_junk} {
        lassign [::views::xorreport [::views::slurp [::views::damage $case $x [file join $d report-$case.txt]]]] c bad
        lappend r [expr {[llength $bad] > 0}]
    }
    set r
} -result {1 1 1 1}

cleanupTests

# The block's gates cannot be fooled. Every report reader of block/check.tcl, and the full
# gate over every step's findings, fails on an input that is removed (no file, an empty
# file, a required section gone) or garbled (cut short, a number replaced by a word, junk
# lines): a reader prints one UNREAD line (never a count read off part of a report), the
# gate names the missing, duplicated or malformed finding. The LVS source's port order is
# checked against the cell table, and netgen's W/L tolerance is shown on each side. The STA
# step fails when an OpenSTA report command fails (a tiny OpenSTA run, not the block), and
# a missing or crashing openroad or sta stops make (stub tools, the steps' make targets in
# a run folder). The block itself is not rebuilt: the reports are tests/all.tcl's products.
# Cases: tests/cases/block/ (each says what it breaks).
# products: block-route block-census block-gds block-drc-magic block-drc-klayout block-lvs block-sta
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root block testlib.tcl]

::blk::t::make block-route block-census block-gds block-drc-magic block-drc-klayout block-lvs block-sta

proc case {name} {::blk::t::case $name}
proc out {args} {::blk::t::out {*}$args}
set src [file join $::t::root block src arlune_block.v]
set sdc [file join $::t::root block src arlune_block.sdc]
set arspice [::blk::t::var BLOCK_AR_SPICE]

# The verdict of report KIND on FILES: UNREAD (its reader could not read it whole), fail
# (its finding lines fail the gate) or pass.
proc verdict {kind args} {
    set lines [::blk::findings $kind {*}$args]
    if {[lindex $lines 0 0] eq "UNREAD"} {return UNREAD}
    expr {[llength [::blk::gate [join $lines \n]]] ? "fail" : "pass"}
}

# Each reader's real input (what the block's steps read), as the argument list of its kind.
# The route DRC and antenna reports of a clean block are empty files: their garbled cases
# start from the real one-violation reports in tests/cases/block/.
set real [dict create \
    route-drv   [list [out route route_drc.rpt]] \
    antenna     [list [out route antenna.rpt]] \
    magic-drc   [list [out drc magic.log]] \
    klayout-drc [list [out drc klayout.lyrdb]] \
    lvs         [list [out lvs lvs.rpt] [out lvs netgen.log]] \
    ports       [list $arspice] \
    sdc         [list $sdc] \
    sta-corners [list [out sta sta.findings]] \
    source      [list $src] \
    census      [list $src [out census db.txt]]]

# ---- each reader on its real input, on no file and on an empty file --------------------
test block-gates.1 {every reader passes the block's real reports (no reader rejects a real one)} {
    lmap {k a} $real {list $k [verdict $k {*}$a]}
} [lmap k [dict keys $real] {list $k pass}]

test block-gates.2 {no file: every reader prints exactly one UNREAD line and exits 1} {
    set none [file join [::t::folder block-gates.2] none]
    set r {}
    dict for {k a} $real {
        # the last file of the kind is the one removed (lvs: its log, census: the dump)
        set a [lreplace $a end end $none]
        set rc [catch {exec tclsh [file join $::t::root block check.tcl] $k {*}$a} o]
        set o [string map {"\nchild process exited abnormally" ""} $o]
        lappend r [list $k $rc [llength [split $o \n]] [string match "UNREAD $k *no file*" $o]]
    }
    set r
} [lmap k [dict keys $real] {list $k 1 1 1}]

test block-gates.3 {no LVS report (its log there): UNREAD; no source beside a real dump: UNREAD} {
    set none [file join [::t::folder block-gates.3] none]
    list [verdict lvs $none [out lvs netgen.log]] [verdict census $none [out census db.txt]]
} {UNREAD UNREAD}

# An empty file fails every reader but the route DRC and antenna ones, for which an empty
# file is what OpenROAD writes on a clean block (their removal test is the missing file).
test block-gates.4 {an empty file: UNREAD (or a failing verdict) for every reader but route-drv and antenna} {
    set d [::t::run block-gates.4]
    set e $d/empty
    close [open $e w]
    set r {}
    dict for {k a} $real {
        lappend r $k [verdict $k {*}[lreplace $a end end $e]]
    }
    lappend r lvs-report [verdict lvs $e [out lvs netgen.log]] census-source [verdict census $e [out census db.txt]]
} {route-drv pass antenna pass magic-drc UNREAD klayout-drc UNREAD lvs UNREAD ports fail sdc fail sta-corners fail source UNREAD census UNREAD lvs-report UNREAD census-source UNREAD}

# ---- damaged copies of real reports: a section gone, cut short, a word, junk -----------
# {case kind base verdict}: case's edits applied to base (the last argument of the kind).
set cases [list \
    route_drc_cut.txt       route-drv   [case route_drc_one.rpt]   UNREAD \
    route_drc_word.txt      route-drv   [case route_drc_one.rpt]   UNREAD \
    route_drc_junk.txt      route-drv   [case route_drc_one.rpt]   UNREAD \
    antenna_no_net.txt      antenna     [case antenna_one_net.rpt] UNREAD \
    antenna_word.txt        antenna     [case antenna_one_net.rpt] UNREAD \
    antenna_junk.txt        antenna     [case antenna_one_net.rpt] UNREAD \
    magic_drc_no_total.txt  magic-drc   [out drc magic.log]        UNREAD \
    magic_drc_no_cell.txt   magic-drc   [out drc magic.log]        UNREAD \
    magic_drc_cut.txt       magic-drc   [out drc magic.log]        UNREAD \
    magic_drc_word.txt      magic-drc   [out drc magic.log]        UNREAD \
    magic_drc_twice.txt     magic-drc   [out drc magic.log]        UNREAD \
    klayout_cut_in_items.txt    klayout-drc [case klayout_one_item.xml] UNREAD \
    klayout_item_no_category.txt klayout-drc [case klayout_one_item.xml] UNREAD \
    klayout_item_unlisted.txt   klayout-drc [case klayout_one_item.xml] UNREAD \
    klayout_junk.txt        klayout-drc [out drc klayout.lyrdb]    UNREAD \
    klayout_no_items.txt    klayout-drc [out drc klayout.lyrdb]    UNREAD \
    lvs_report_cut.txt      lvs-report  [out lvs lvs.rpt]          UNREAD \
    lvs_report_twice.txt    lvs-report  [out lvs lvs.rpt]          UNREAD \
    lvs_report_garbled.txt  lvs-report  [out lvs lvs.rpt]          fail \
    lvs_log_cut.txt         lvs         [out lvs netgen.log]       UNREAD \
    ports_cell_gone.txt     ports       $arspice                   fail \
    ports_twice.txt         ports       $arspice                   UNREAD \
    sdc_cut.txt             sdc         $sdc                       fail \
    sdc_no_clock.txt        sdc         $sdc                       fail \
    sdc_word.txt            sdc         $sdc                       fail \
    sdc_junk.txt            sdc         $sdc                       fail \
    sta_corners_ss_gone.findings   sta-corners [out sta sta.findings] fail \
    sta_corners_period_word.findings sta-corners [out sta sta.findings] fail \
    sta_corners_junk.findings      sta-corners [out sta sta.findings] fail \
    source_cut.txt          source      $src                       UNREAD \
    source_no_module.txt    source      $src                       UNREAD \
    source_range_word.txt   source      $src                       UNREAD \
    source_junk.txt         source      $src                       UNREAD \
    census_dump_cut.txt     census      [out census db.txt]        UNREAD \
    census_dump_word.txt    census      [out census db.txt]        UNREAD \
    census_dump_junk.txt    census      [out census db.txt]        UNREAD]
set n 0
foreach {c kind base want} $cases {
    incr n
    test block-gates.5.$n "$kind: [::blk::t::breaks [case $c]]" {
        set f [::blk::t::damaged $c $base]
        switch -- $kind {
            lvs-report {verdict lvs $f [out lvs netgen.log]}
            lvs        {verdict lvs [out lvs lvs.rpt] $f}
            census     {verdict census $src $f}
            default    {verdict $kind $f}
        }
    } $want
}

test block-gates.6 {the damaged cases remove and garble the input of every reader} {
    set have {}
    foreach {c kind base want} $cases {dict set have [string map {lvs-report lvs} $kind] 1}
    lmap k [dict keys $real] {expr {[dict exists $have $k] ? [continue] : $k}}
} {}

test block-gates.7 {the hostile review's KLayout report cut inside <items>: no longer 161 categories and 0 items} {
    set f [::blk::t::damaged klayout_cut_in_items.txt [case klayout_one_item.xml]]
    list [catch {::blk::klayout_drc $f} e] [string match "*cut short*" $e] [lindex [::blk::findings klayout-drc $f] 0 0]
} {1 1 UNREAD}

# ---- the full gate over every step's findings ------------------------------------------
set allf [list [out sdc.findings] [out route route.findings] [out drc magic.findings] \
    [out drc klayout.findings] [out lvs lvs.findings] [out sta sta.findings] [out census census.findings]]
set all ""
foreach f $allf {append all [::blk::slurp $f] \n}
# the block's findings in one file of a run folder (the base of the gate_* cases)
set allfile [file join [::t::run block-gates-all] all.findings]
set h [open $allfile w]; puts -nonewline $h $all; close $h
# the gated lines of the block's findings (words of a form), one per list element
set gated [lmap l [split $all \n] {expr {[dict exists [::blk::forms] [lindex $l 0]] ? $l : [continue]}}]

test block-gates.8 {the full gate passes the block's real findings, which hold every required line} {
    list [::blk::gate_all $all] [expr {[llength $gated] > 20}]
} {{} 1}

test block-gates.9 {each required line removed alone, the rest intact: the gate fails naming it} {
    set r {}
    foreach l $gated {
        set w [lindex $l 0]
        set key [::blk::line_key $l]
        # a kit master's CELLS line is only what the route reports (nothing to miss it by)
        if {$w eq "CELLS" && ![::blk::ours [lindex $l 1]]} continue
        set text [join [lsearch -all -inline -not -exact [split $all \n] $l] \n]
        set fail [::blk::gate_all $text]
        set named [expr {$w eq "CELLS" ? [llength [lsearch -all $fail "CELLS [lindex $l 1] *"]] : ("MISSING $key (no such finding line)" in $fail)}]
        if {!$named} {lappend r [list $l $fail]}
    }
    set r
} {}

test block-gates.10 {every number of every gated line replaced by a word, by nan and by inf, the rest numbers: the gate fails naming the line} {
    set r {}
    set checked 0
    foreach l $gated {
        set form [dict get [::blk::forms] [lindex $l 0]]
        for {set i 0} {$i < [llength $form]} {incr i} {
            if {[lindex $form $i] ni {#count #num}} continue
            foreach bad {many nan inf} {
                set l2 [lreplace $l [expr {$i + 1}] [expr {$i + 1}] $bad]
                set text [string map [list $l $l2] $all]
                set fail [::blk::gate_all $text]
                incr checked
                if {![llength [lsearch -all -glob $fail "MALFORMED $l2:*'$bad'*"]]} {lappend r [list $l2 $fail]}
            }
        }
    }
    list [expr {$checked > 60}] $r
} {1 {}}

test block-gates.11 {a count of the census line's cells replaced by a word: the gate fails naming it} {
    set l [lsearch -inline -glob $gated "CENSUS *"]
    set d [lrange $l 1 end]
    dict set d cells [lindex [::blk::cells] 0] lots
    set fail [::blk::gate_all [string map [list $l "CENSUS $d"] $all]]
    llength [lsearch -all -glob $fail "MALFORMED CENSUS *'lots' is no count*"]
} 1

test block-gates.12 {each gated line given twice: the gate fails naming it as duplicated} {
    set r {}
    foreach l $gated {
        set fail [::blk::gate_all "$all\n$l"]
        if {"DUPLICATE [::blk::line_key $l]: 2 lines" ni $fail} {lappend r [list $l $fail]}
    }
    set r
} {}

# the hostile review's findings, each one fault among intact lines: {case failure-pattern}
set gcases {
    gate_ss_sta_missing.findings    {MISSING STA ss *}
    gate_ss_checks_missing.findings {MISSING STA_CHECKS ss *}
    gate_sta_nan.findings           {MALFORMED STA ss setup nan *}
    gate_util_na.findings           {MALFORMED UTIL n/a *}
    gate_count_word.findings        {MALFORMED ROUTE_DRV zero*}
    gate_sta_twice.findings         {DUPLICATE STA tt: 2 lines}
    gate_junk.findings              {UNKNOWN the block looks fine}
}
set n 0
foreach {c pat} $gcases {
    incr n
    test block-gates.13.$n "gate: [::blk::t::breaks [case $c]]" {
        set fail [::blk::gate_all [::blk::slurp [::blk::t::damaged $c $allfile]]]
        list [llength $fail] [string match $pat [lindex $fail 0]]
    } {1 1}
}

test block-gates.14 {make's gate: a findings file missing, or none given, fails with FAIL lines and exit 1} {
    set d [::t::run block-gates.14]
    set chk [file join $::t::root block check.tcl]
    set rc1 [catch {exec tclsh $chk gate $d/none.findings {*}[lrange $allf 1 end]} o1]
    set rc2 [catch {exec tclsh $chk gate} o2]
    set rc3 [catch {exec tclsh $chk gate {*}$allf} o3]
    set o1 [string map {"\nchild process exited abnormally" ""} $o1]
    set miss [lsearch -all -inline [split $o2 \n] "FAIL MISSING *"]
    list $rc1 [lrange [split $o1 \n] 0 1] [lindex [split $o1 \n] end] \
        $rc2 [expr {[llength $miss] == [llength [::blk::gate_missing ""]] && [llength $miss] > 10}] \
        $rc3 $o3
} [list 1 [list "FAIL UNREAD gate {no file [file join [::t::folder block-gates.14] none.findings]}" \
    "FAIL MISSING SDC_CHECKED (no such finding line)"] "GATE fail 2" 1 1 0 {GATE pass 0}]

# ---- the LVS source: port order, and netgen's W/L tolerance on each side ----------------
# A copy of our LVS netlist with case CASE's edits (block/testlib.tcl ::blk::t::damaged_spice)
# in run folder NAME: {path changed-values}.
proc lvs_src {name case} {
    lassign [::blk::t::damaged_spice $case [::blk::slurp $::arspice]] sp changed
    set d [::t::run $name-src]
    set head [lmap l [split [::blk::slurp [case $case]] \n] {expr {[string match "#*" $l] ? "*[string range $l 1 end]" : [continue]}}]
    set h [open $d/ar.spice w]; puts $h [join $head \n]\n$sp; close $h
    list $d/ar.spice $changed
}

test block-gates.15 {our LVS netlist lists every cell's ports in the table's order; the LVS step's finding says so} {
    list [::blk::ports_check $arspice] [::blk::t::lines [out lvs lvs.findings] LVS_PORTS]
} [list {} [list [list LVS_PORTS 0 cells [llength [::blk::cells]]]]]

test block-gates.16 {two ports swapped on a cell's .subckt line: netgen still matches, the port-order check fails naming both orders} {
    lassign [lvs_src block-gates.16 lvs_src_ports_swapped.txt] sp
    # what write_cdl would write from that netlist: the cell's instances in its swapped order
    lassign [lindex [::blk::ports_check $sp] 0] cell got want
    set cdl [string map {"\n+" ""} [::blk::slurp [out route 6_final.cdl]]]
    set lines {}
    foreach l [split $cdl \n] {
        if {[lindex $l end] eq $cell} {
            set order [lmap p $want {lindex $l [expr {[lsearch -exact $want $p] + 1}]}]
            set l [join [concat [lindex $l 0] [lmap p $got {lindex $order [lsearch -exact $want $p]}] $cell]]
        }
        lappend lines $l
    }
    set d [file dirname $sp]
    set h [open $d/6_final.cdl w]; puts $h [join $lines \n]; close $h
    set r [::blk::t::lvs_with block-gates.16 [list [::blk::t::var BLOCK_KIT_SPICE] $sp $d/6_final.cdl]]
    set ports [::blk::findings ports $sp]
    list [dict get $r result] [llength [::blk::ports_check $sp]] [expr {$cell in [::blk::cells]}] \
        [expr {[lsort $got] eq [lsort $want] && $got ne $want}] [lindex $ports end] \
        [::blk::gate [lindex $ports end]] [string match "LVS_PORTS_BAD $cell *" [lindex $ports 0]]
} [list match 1 1 1 "LVS_PORTS 1 cells [llength [::blk::cells]]" [list "LVS_PORTS 1 cells [llength [::blk::cells]]"] 1]

# netgen's tolerance (kit setup: tolerance {w 0.01} {l 0.01}), measured on this block:
# a property error when |source - layout| / mean > 1 %, i.e. past +1.005 % on the source
# side. One device of a cell (prim5_1's XN1, in no series or parallel stack, so netgen
# compares it alone) at +1.1 % fails, at +0.9 % passes, for W and for L. Each run is
# netgen on the whole routed block (about 0.6 s of CPU, measured): no smaller stand-in is needed.
set n 0
foreach {c want} {lvs_src_w_past.txt mismatch lvs_src_w_inside.txt match
                  lvs_src_l_past.txt mismatch lvs_src_l_inside.txt match} {
    incr n
    test block-gates.17.$n "LVS source: [::blk::t::breaks [case $c]]" {
        lassign [lvs_src block-gates.17.$n $c] sp changed
        lassign $changed old new
        set rel [expr {abs($new - $old) / (($new + $old) / 2.0)}]
        set r [::blk::t::lvs_with block-gates.17.$n [list [::blk::t::var BLOCK_KIT_SPICE] $sp [out route 6_final.cdl]]]
        list [dict get $r result] [dict get $r why] [expr {$want eq "match" ? $rel < 0.01 : $rel > 0.01}] \
            [expr {abs($rel - 0.01) < 0.0015}]
    } [list $want [expr {$want eq "match" ? {} : [list "property errors sky130_ar_sc_hd__prim5_1"]}] 1 1]
}

# ---- the STA step: a failing report command is an error, never 0 violations ------------
# A tiny OpenSTA run of block/sta.tcl itself: the table's first cell, a flop and the
# cell again between din[0], clk and dout[0], with a SPEF of one R and C per net (clk
# left out: 1 unannotated driver), the committed SDC (or SDC). PLANT is Tcl run before
# block/sta.tcl in the same interpreter (the test's planted fault, in the run's copy of
# the script). Returns {exit-code output}.
proc tiny_sta {name {plant ""} {sdc ""}} {
    set d [::t::run $name]
    set m [lindex [::blk::cells] 0]
    set a [lindex [::arlune::cells::get $m inputs] 0]
    set y [lindex [::arlune::cells::get $m outputs] 0]
    set h [open $d/tiny.v w]
    puts $h "module $::spec::design (clk, din, dout);\n  input clk;\n  input \[0:0\] din;\n  output \[0:0\] dout;\n  wire n1, q;"
    puts $h "  $m u1 (.${a}(din\[0\]), .${y}(n1));\n  sky130_fd_sc_hd__dfxtp_1 ff (.CLK(clk), .D(n1), .Q(q));\n  $m u2 (.${a}(q), .${y}(dout\[0\]));\nendmodule"
    close $h
    set h [open $d/tt.spef w]
    puts $h "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"$::spec::design\"\n*DATE \"-\"\n*VENDOR \"-\"\n*PROGRAM \"-\"\n*VERSION \"-\"\n*DESIGN_FLOW \"-\""
    puts $h "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"
    puts $h "*PORTS\nclk I\ndin\[0\] I\ndout\[0\] O\n"
    foreach {net drv ld} [list "din\[0\]" {*P din[0] I} "*I u1:$a I" n1 "*I u1:$y O" {*I ff:D I} \
                              q {*I ff:Q O} "*I u2:$a I" "dout\[0\]" "*I u2:$y O" {*P dout[0] O}] {
        set p1 [lindex $drv 1]
        set p2 [lindex $ld 1]
        puts $h "*D_NET $net 0.001\n*CONN\n$drv\n$ld\n*CAP\n1 $p2 0.001\n*RES\n1 $p1 $p2 1.0\n*END\n"
    }
    close $h
    set h [open $d/run.tcl w]
    puts $h "$plant\nsource [file join $::t::root block sta.tcl]"
    close $h
    set saved [array get ::env ARLUNE_*]
    array set ::env [list ARLUNE_CORNER tt ARLUNE_VERILOG $d/tiny.v ARLUNE_SDC [expr {$sdc ne "" ? $sdc : $::sdc}] \
        ARLUNE_SPEF $d/tt.spef ARLUNE_AR_LIBDIR [::blk::t::var BLOCK_AR_LIBDIR] ARLUNE_RC_RULES x]
    try {
        set rc [catch {exec sta -no_init -exit $d/run.tcl 2>@1} out]
    } finally {
        foreach k [array names ::env ARLUNE_*] {unset ::env($k)}
        array set ::env $saved
    }
    list $rc $out
}

test block-gates.18 {the STA step on a tiny design prints its slack and check lines (the clock net unannotated)} {
    lassign [tiny_sta block-gates.18] rc out
    list $rc [llength [::t::lines $out STA]] [::t::lines $out STA_CHECKS]
} {0 1 {{STA_CHECKS tt slew 0 cap 0 fanout 0 unconstrained 0 unannotated 1}}}

set n 0
foreach cmd {check_setup report_parasitic_annotation report_check_types} {
    incr n
    test block-gates.19.$n "STA step: $cmd failing is an error of the step (sta exits 1, no STA_CHECKS line), never 0" {
        lassign [tiny_sta block-gates.19.$n "proc ::$cmd {args} {error {planted: $cmd fails}}"] rc out
        list $rc [::t::lines $out STA_CHECKS] [string match "*STA step: `$cmd *` failed: planted: $cmd fails*" $out]
    } {1 {} 1}
}

test block-gates.20 {STA step: report_check_types printing no row while OpenSTA counts slew violations is an error, never 0} {
    set d [::t::folder block-gates.20-sdc]
    file mkdir $d
    set tight [regsub -line {^set_max_transition \S+} [::blk::slurp $::sdc] {set_max_transition 0.01}]
    set h [open $d/tight.sdc w]; puts -nonewline $h $tight; close $h
    lassign [tiny_sta block-gates.20 {} $d/tight.sdc] rc0 out0
    lassign [tiny_sta block-gates.20 "proc ::report_check_types {args} {}" $d/tight.sdc] rc out
    list $rc0 [expr {[lindex [::t::lines $out0 STA_CHECKS] 0 3] > 0}] $rc [::t::lines $out STA_CHECKS] \
        [string match "*report_check_types -max_slew lists 0 violations, OpenSTA counts *" $out]
} {0 1 1 {} 1}

# ---- a missing or crashing openroad or sta stops make ----------------------------------
# The step's own make target, with BLOCK_OUT in a run folder holding what it reads (newer
# than its sources, so make runs that step alone), and a PATH on which openroad and sta
# are absent (the kit's tools are in /usr/local/bin) or stubs: one that exits 127, one
# that exits 0 having written nothing. Returns {make's exit code, the step's output file
# exists, the step's tool was called, upstream products unchanged}.
proc step_with {name stub target tool inputs} {
    set d [::t::run $name]
    set now [clock seconds]
    set age [llength $inputs]
    foreach f $inputs {
        file mkdir [file dirname $d/$f]
        close [open $d/$f w]
        file mtime $d/$f [expr {$now - $age}]
        incr age -1
    }
    set path /usr/bin:/bin
    if {$stub ne "absent"} {
        file mkdir $d/bin
        foreach t {openroad sta} {
            set h [open $d/bin/$t w]
            puts $h [expr {$stub eq "127" ? "#!/bin/sh\nexit 127" : "#!/bin/sh\nexit 0"}]
            close $h
            file attributes $d/bin/$t -permissions 0755
        }
        set path $d/bin:$path
    }
    set before [lmap f $inputs {file mtime $d/$f}]
    set rc [catch {exec env PATH=$path make -C $::t::root BLOCK_OUT=$d BLOCK_AR_SPICE=$d/ar.spice \
        $d/$target 2>@1} out]
    set after [lmap f $inputs {expr {[file exists $d/$f] ? [file mtime $d/$f] : 0}}]
    list $rc [file exists $d/$target] [regexp -- "(^|\\s)$tool -no_init " $out] [expr {$before eq $after}]
}
set n 0
foreach {target tool inputs} {
    route/route.findings  openroad {ar.spice sdc.findings}
    census/census.findings openroad {ar.spice sdc.findings route/route.findings}
    sta/tt.spef           openroad {ar.spice sdc.findings route/route.findings}
    sta/tt.findings       sta      {ar.spice sdc.findings route/route.findings sta/tt.spef}
} {
    foreach stub {absent 127 silent} {
        incr n
        test block-gates.21.$n "make $target with $tool [expr {$stub eq "absent" ? "absent" : ($stub eq "127" ? "exiting 127" : "exiting 0 having written nothing")}]: make fails, no product, nothing upstream remade" {
            step_with block-gates.21.$n $stub $target $tool $inputs
        } {1 0 1 1}
    }
}

cleanupTests

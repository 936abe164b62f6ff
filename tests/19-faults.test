# Faults of the grader's tools and reports, and of the student's input, in
# both labs.  (1) Each tool the grader runs (ngspice, netgen, magic, klayout,
# python, xschem), missing (a stub that exits 127 as a shell reports a
# command not found; python: a $PYTHON_EXE that does not exist) or crashing
# (a stub that kills itself with SIGSEGV), on the lab's reference with the
# items that run it: every such item ERROR naming the tool, exit 3, no
# results.json; never a zero, a pass or a skip.  The stubs are in this
# file's run folder, first on the PATH of each grading; the machine is not
# touched.  (2) The readers of the tools' reports, called in-process on a
# good copy (the references' grading, `make refs`, or
# tests/fixtures/faults/), a removed one, an empty one, a cut one and a
# garbled one (a number replaced by a word): each bad one is TOOLFAIL,
# never a figure; and the student's side kept: ngspice that ran and found
# no point for the student's circuit leaves that point out, no error.
# (3) The student's .mag removed and garbled in lab 2 (lab 1's are in
# tests/12-lab1-input.test, one more here): every item lost with a reason.
# products: refs
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

set root $::t::root
set refs1 [::t::refs 01_stkinv]
set refs2 [::t::refs 02_coregate]
# the references' run folders, one cell each
set r1 [file join [dict get $refs1 run] stkinv_1]
set r2 [file join [dict get $refs2 run] prim5_1]
set ref1 [file join $root labs 01_stkinv ref sky130_ar_sc_hd__stkinv_1.mag]

# What SCRIPT does: ok (with its result), TOOLFAIL (the grader's error),
# or any other error (a reader that crashes is no reader).
proc outcome {script} {
    if {[catch {uplevel 1 $script} r opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        return [expr {$code eq "TOOLFAIL" ? "TOOLFAIL" : "other: $r"}]
    }
    return [list ok $r]
}
proc ok {script} {lindex [uplevel 1 [list outcome $script]] 0}

# Text T with its first match of regexp RE replaced by SUB (an error when
# nothing matches: a garble that garbles nothing proves nothing).
proc garble {t re sub} {
    if {![regexp -line -- $re $t]} {error "garble: no '$re' in the text"}
    regsub -line -- $re $t $sub
}
# T without its lines matching RE (at least one).
proc drop {t re} {
    set ls [split $t \n]
    set keep [lsearch -all -inline -not -regexp $ls $re]
    if {[llength $keep] == [llength $ls]} {error "drop: no '$re' in the text"}
    join $keep \n
}
# T cut at the first character of the first match of RE plus OFF characters.
proc cut {t re {off 0}} {
    if {![regexp -indices -- $re $t at]} {error "cut: no '$re' in the text"}
    string range $t 0 [expr {[lindex $at 0] + $off - 1}]
}
# Write T into file NAME of the folder D; returns its path.
proc put {d name t} {
    set f [file join $d $name]
    ::arlune::spit $f $t
    return $f
}

# ---- (1) the tools, missing and crashing
set labs [dict create 01_stkinv stkinv_1 02_coregate prim5_1]
set tools {ngspice netgen magic klayout xschem python}
# The items of LAB's cell that run TOOL (all of them for magic and python,
# which every cell's set-up runs: Magic reads the cell, the XOR is Python).
proc toolitems {tool lab} {
    set all [lsearch -all -inline -not -exact [dict keys [dict get [::arlune::lab::read [file join $::root labs $lab]] items]] name]
    set two [expr {$lab eq "02_coregate"}]
    # lab 2: the leakage and the tables take the partner cell, whose LVS is netgen's on xschem's netlist
    set pair [expr {$two ? {leakage.tt leakage.ss table.tt table.ss} : {}}]
    switch -- $tool {
        magic - python {return $all}
        klayout {return {drc.klayout standardc}}
        netgen {return [concat lvs $pair]}
        xschem {return [concat lvs [expr {$two ? "paths" : ""}] $pair]}
        ngspice {return [expr {$two ? {function.tt function.ss leakage.tt leakage.ss table.tt table.ss} : {leakage function.tt function.ss}}]}
    }
}
set stubs [::t::run faults/stubs]
set cmds {}
set combos {}
foreach fault {missing crash} {
    foreach tool $tools {
        set bin [file join $stubs $fault-$tool]
        file mkdir $bin
        set name [expr {$tool eq "python" ? "python3" : $tool}]
        set body [expr {$fault eq "missing" ? "echo \"\$0: not found\" >&2\nexit 127" : "kill -SEGV \$\$\nexit 139"}]
        ::arlune::spit [file join $bin $name] "#!/bin/sh\n# a test's stub: $tool $fault\n$body\n"
        file attributes [file join $bin $name] -permissions 0755
        set py [::arlune::python]
        if {$tool eq "python"} {
            # missing: a $PYTHON_EXE that is not there at all
            set py [expr {$fault eq "missing" ? [file join $bin nosuch python3] : [file join $bin $name]}]
        }
        dict for {lab cell} $labs {
            set d [::t::run faults/$fault-$tool-$lab]
            set items [lmap i [toolitems $tool $lab] {string cat $cell . $i}]
            lappend cmds [list env PATH=$bin:$::env(PATH) PYTHON_EXE=$py tclsh [file join $root arlune] grade \
                [file join $root labs $lab] [file join $root labs $lab ref] --run [file join $d run] \
                --items [join $items ,] --json [file join $d results.json]]
            lappend combos [list $fault $tool $lab $cell [toolitems $tool $lab] [file join $d results.json]]
        }
    }
}
set t0 [clock milliseconds]
set toolruns [::t::parallel $cmds]
puts "tool faults: [llength $cmds] gradings in [expr {([clock milliseconds] - $t0) / 1000.0}] s"

set n 0
foreach c $combos g $toolruns {
    lassign $c fault tool lab cell items json
    set how [expr {$fault eq "missing" ? ($tool eq "python" ? "missing (no file at \$PYTHON_EXE)" : "missing (exit 127)") : "crashing (SIGSEGV)"}]
    test faults.[incr n] "$tool $how in lab [string range $lab 1 1]: [join $items {, }] of $cell ERROR naming $tool, exit 3, no results.json" -body {
        lassign $g rc out
        set bad {}
        foreach id $items {
            if {![regexp -line "^$cell\\.[string map {. \\.} $id] ERROR/\\S+ grader error: (.*)\$" $out -> why]} {
                lappend bad "$id is not ERROR"
            } elseif {![string match -nocase *$tool* $why]} {
                lappend bad "$id does not name $tool: $why"
            }
        }
        # nothing else scored: only the name item, which runs no tool
        foreach l [split $out \n] {
            if {[regexp {^(\S+) [0-9.]+/} $l -> id] && $id ne "$cell.name" && $id ne "TOTAL"} {lappend bad "scored: $l"}
        }
        list $rc $bad [file exists $json]
    } -result {3 {} 0}
}

# ---- (2) the readers of the tools' reports

test faults.30 {KlayoutReport: the references' report and one with an item read; removed, empty, cut inside <items> (the hostile find: 161 categories, 0 items), cut before </report-database>, an item without its category, an item not closed: TOOLFAIL} -body {
    set d [::t::run faults/lyrdb]
    set good [::arlune::slurp [file join $r1 klayout_rows.xml]]
    set one [::arlune::slurp [file join $root tests fixtures faults klayout_sandwich-m1.2.xml]]
    set r {}
    lappend r [outcome {lrange [::arlune::check::KlayoutReport [put $d good.xml $good]] 0 1}]
    lappend r [outcome {::arlune::check::KlayoutReport [put $d one.xml $one]}]
    lappend r [ok {::arlune::check::KlayoutReport [file join $d removed.xml]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d empty.xml ""]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d cut-items.xml [cut $good {<items>} 8]]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d cut-item.xml [cut $one {<cell>sky130}]]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d cut-end.xml [cut $one {</report-database>}]]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d nocat.xml [garble $one {^\s*<category>'m1.2'</category>$} ""]]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d word.xml [garble $one {<category>'m1.2'</category>} {<category></category>}]]}]
    lappend r [ok {::arlune::check::KlayoutReport [put $d open.xml [garble $one {^  </item>$} ""]]}]
} -result {{ok {161 0}} {ok {161 1 {m1.2 1}}} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.31 {LvsReport: the references' netgen report reads as a unique match; removed, empty, cut before its final line, a count made a word: TOOLFAIL} -body {
    set d [::t::run faults/lvs]
    set good [::arlune::slurp [file join $r1 lvs lvs.out]]
    set r {}
    lappend r [outcome {lrange [::arlune::check::LvsReport [put $d good.out $good]] 0 2}]
    lappend r [ok {::arlune::check::LvsReport [file join $d removed.out]}]
    lappend r [ok {::arlune::check::LvsReport [put $d empty.out ""]}]
    lappend r [ok {::arlune::check::LvsReport [put $d cut.out [cut $good {Final result}]]}]
    lappend r [ok {::arlune::check::LvsReport [put $d word.out [garble $good {Number of devices: 4} {Number of devices: four}]]}]
} -result {{ok {1 0 0}} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.32 {DrcTotal: the references' Magic DRC output reads 0, a listing with 4 areas 4; its total removed, empty, cut before the total, the total a word, a rule's count a word: TOOLFAIL} -body {
    set good [::arlune::slurp [file join $r1 drc_sandwich.log]]
    set four "DRC style is now \"drc(full)\"\nDRCBOX 100 75 200 88 {Metal1 spacing < 0.14 (met1.2)}\nDRC 4 {Metal1 spacing < 0.14 (met1.2)}\nDRCTOTAL 4\n"
    set r {}
    lappend r [outcome {::arlune::check::DrcTotal $good}]
    lappend r [outcome {::arlune::check::DrcTotal $four}]
    lappend r [ok {::arlune::check::DrcTotal [drop $good {^DRCTOTAL }]}]
    lappend r [ok {::arlune::check::DrcTotal ""}]
    lappend r [ok {::arlune::check::DrcTotal [cut $four {DRCTOTAL}]}]
    lappend r [ok {::arlune::check::DrcTotal [garble $good {^DRCTOTAL 0$} {DRCTOTAL none}]}]
    lappend r [ok {::arlune::check::DrcTotal [garble $four {^DRC 4 } {DRC four }]}]
} -result {{ok 0} {ok 4} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

# lab 1's bench lines the deck echoes (sim.tcl reads them)
set leakwant {{LEAK dut a0} {LEAK dut a1} {LEAK peer a0} {LEAK peer a1}}
set sim1 [::arlune::slurp [file join $r1 sim_tt ngspice.log]]

test faults.33 {Leak: lab 1's bench output gives four leakages; a LEAK line removed, empty output, output cut after the peer's first OP, a current made a word: TOOLFAIL} -body {
    set r {}
    lappend r [outcome {dict keys [::arlune::check::Leak $sim1 $leakwant]}]
    lappend r [ok {::arlune::check::Leak [drop $sim1 {^LEAK peer a1 }] $leakwant}]
    lappend r [ok {::arlune::check::Leak "" $leakwant}]
    lappend r [ok {::arlune::check::Leak [cut $sim1 {OP peer a0}] $leakwant}]
    lappend r [ok {::arlune::check::Leak [garble $sim1 {^(LEAK dut a1) \S+$} {\1 garbled}] $leakwant}]
} -result {{ok {dut peer}} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.34 {Func: lab 1's bench output gives its four FUNC lines; a FUNC line removed, empty output, output cut inside the third, a volt made a word: TOOLFAIL} -body {
    set r {}
    lappend r [outcome {llength [::arlune::check::Func $sim1 4]}]
    lappend r [ok {::arlune::check::Func [drop $sim1 {^FUNC Y A=1 0.000444495}] 4}]
    lappend r [ok {::arlune::check::Func "" 4}]
    lappend r [ok {::arlune::check::Func [cut $sim1 {FUNC Y A=0 1.79818} 14] 4}]
    lappend r [ok {::arlune::check::Func [garble $sim1 {^FUNC Y A=0 1.8$} {FUNC Y A=0 high}] 4}]
} -result {{ok 4} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

set pat2 [::arlune::slurp [file join $r2 patterns_tt ngspice.log]]

test faults.35 {Points: lab 2's bench output gives 32 patterns of low, high and split; an OUT line removed, empty output, output cut half way, a current made a word, a split line short of a figure: TOOLFAIL} -body {
    set r {}
    set p [::arlune::check::Points $pat2 {low high split} 5]
    lappend r [list ok [lmap w {low high split} {dict size [dict get $p $w]}]]
    lappend r [ok {::arlune::check::Points [drop $pat2 {^OUT high 10110 }] {low high split} 5}]
    lappend r [ok {::arlune::check::Points "" {low high split} 5}]
    lappend r [ok {::arlune::check::Points [string range $pat2 0 [expr {[string length $pat2] / 2}]] {low high split} 5}]
    lappend r [ok {::arlune::check::Points [garble $pat2 {^(LEAK low 00111) \S+$} {\1 garbled}] {low high split} 5}]
    lappend r [ok {::arlune::check::Points [garble $pat2 {^(LEAK split 00000 \S+) \S+$} {\1}] {low high split} 5}]
} -result {{ok {32 32 32}} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.36 {Tran: lab 2's transient gives Y in 32 patterns; a TRAN line removed, empty output, output cut before the last, a volt made a word: TOOLFAIL} -body {
    set r {}
    lappend r [outcome {dict size [::arlune::check::Tran $pat2 32]}]
    lappend r [ok {::arlune::check::Tran [drop $pat2 {^TRAN 5 }] 32}]
    lappend r [ok {::arlune::check::Tran "" 32}]
    lappend r [ok {::arlune::check::Tran [cut $pat2 {TRAN 31 }] 32}]
    lappend r [ok {::arlune::check::Tran [garble $pat2 {^TRAN 7 \S+$} {TRAN 7 low}] 32}]
} -result {{ok 32} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.37 {the student's side kept: lines ngspice ends at their label (a point or a measurement it did not find) leave that figure out without an error, in every ngspice reader} -body {
    set r {}
    set s [garble $sim1 {^(LEAK dut a1) \S+$} {\1 }]
    lappend r [dict exists [::arlune::check::Leak $s $leakwant] dut a1]
    set s [garble $sim1 {^(FUNC Y A=0) 1.8$} {\1 }]
    lappend r [lsearch -all -inline -index 2 [::arlune::check::Func $s 4] ""]
    set s [garble $pat2 {^(LEAK low 00111) \S+$} {\1 }]
    set s [garble $s {^(OUT low 00111) \S+$} {\1 }]
    lappend r [dict exists [::arlune::check::Points $s {low high split} 5] low 00111]
    lappend r [dict exists [::arlune::check::Tran [garble $pat2 {^TRAN 7 \S+$} {TRAN 7 }] 32] 7]
} -result {0 {{Y {A 0} {}}} 0 0}

# a real ngspice on a circuit with no operating point (two sources in a
# loop): it runs the deck, finds no point, exits 1
set noop {* a circuit with no operating point: two sources in a loop
V1 a 0 1
V2 a 0 2
.control
set noaskquit
echo "OP dut a0"
op
echo "LEAK dut a0 $&i(v1)"
echo "END"
.endc
.end
}

test faults.38 {Spice: ngspice that ran the deck and found no point for the circuit exits 1: its output is read (the cell's lost point, no figure); no ngspice, one killed, one exiting 2, one printing none of the deck's lines (exit 0 or 1), one whose output stops before the deck's END line: TOOLFAIL} -body {
    set d [::t::run faults/spice]
    set r {}
    set run [file join $d real]
    file mkdir $run
    put $run bench.spice $noop
    set o [outcome {::arlune::check::Spice $run}]
    lappend r [lindex $o 0] [::arlune::check::Leak [lindex $o 1] {{LEAK dut a0}}]
    set saved $::env(PATH)
    foreach {name body} {
        missing {echo "ngspice: not found" >&2; exit 127}
        killed {kill -SEGV $$}
        two {echo "OP dut a0"; exit 2}
        silent0 {echo "ngspice-45 done"; exit 0}
        silent1 {echo "Error: no such file"; exit 1}
        cut {printf 'OP dut a0\nLEAK dut a0 -1e-15\n'; exit 0}
    } {
        set bin [file join $d $name bin]
        file mkdir $bin
        put $bin ngspice "#!/bin/sh\n$body\n"
        file attributes [file join $bin ngspice] -permissions 0755
        put [file join $d $name] bench.spice $noop
        set ::env(PATH) $bin:$saved
        try {lappend r [ok {::arlune::check::Spice [file join $d $name]}]} finally {set ::env(PATH) $saved}
    }
    set r
} -result {ok {} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

set shapes1 [::arlune::slurp [file join $r1 shapes.out]]
set shapewant {RAIL VPWR RAIL VGND ACCESS A ACCESS Y}

test faults.39 {ShapeLines: the references' geometry.py output reads; a pin's line removed, empty output, the last line cut inside a position, a rail's width made a word, a count that is not the positions': TOOLFAIL} -body {
    set r {}
    lappend r [ok {::arlune::check::ShapeLines $shapes1 $shapewant}]
    lappend r [ok {::arlune::check::ShapeLines [drop $shapes1 {^ACCESS Y }] $shapewant}]
    lappend r [ok {::arlune::check::ShapeLines "" $shapewant}]
    lappend r [ok {::arlune::check::ShapeLines [cut $shapes1 {\(1.53,2.21\)} 4] $shapewant}]
    lappend r [ok {::arlune::check::ShapeLines [garble $shapes1 {^RAIL VPWR 0.480000} {RAIL VPWR wide}] $shapewant}]
    lappend r [ok {::arlune::check::ShapeLines [garble $shapes1 {^ACCESS A 4 } {ACCESS A 5 }] $shapewant}]
} -result {ok TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.40 {LayerArea: the references' layers.py output gives areaid.standardc's area; its line removed, empty output, the line cut before its area, the area made a word: TOOLFAIL} -body {
    set good [::arlune::slurp [file join $r1 layers.log]]
    set r {}
    lappend r [outcome {::arlune::check::LayerArea $good 81/4}]
    lappend r [ok {::arlune::check::LayerArea [drop $good {^LAYER 81/4 }] 81/4}]
    lappend r [ok {::arlune::check::LayerArea "" 81/4}]
    lappend r [ok {::arlune::check::LayerArea [cut $good {LAYER 81/4} 11] 81/4}]
    lappend r [ok {::arlune::check::LayerArea [garble $good {^LAYER 81/4 \S+} {LAYER 81/4 most}] 81/4}]
} -result {{ok 5.004800} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.41 {XorMatch: the references' xor.py output reads as no kit copy, a match as one; XOR_EQUAL removed, empty output, cut before XOR_EQUAL, its count a word, a match in no known orientation, a match the count denies: TOOLFAIL} -body {
    set good [::arlune::slurp [file join $r1 xor.log]]
    set match "XOR_MATCH sky130_ar_sc_hd__stkinv_1 sky130_fd_sc_hd__inv_1 MX\nXOR_EQUAL 1\n"
    set r {}
    lappend r [outcome {::arlune::XorMatch $good}]
    lappend r [outcome {::arlune::XorMatch $match}]
    lappend r [ok {::arlune::XorMatch [drop $good {^XOR_EQUAL }]}]
    lappend r [ok {::arlune::XorMatch ""}]
    lappend r [ok {::arlune::XorMatch [cut $good {XOR_EQUAL}]}]
    lappend r [ok {::arlune::XorMatch [garble $good {^XOR_EQUAL 0$} {XOR_EQUAL none}]}]
    lappend r [ok {::arlune::XorMatch [garble $match { MX$} { sideways}]}]
    lappend r [ok {::arlune::XorMatch [garble $match {^XOR_EQUAL 1$} {XOR_EQUAL 0}]}]
} -result {{ok {}} {ok {sky130_ar_sc_hd__stkinv_1 sky130_fd_sc_hd__inv_1 MX}} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.42 {Devices: the references' extracted netlist gives four transistors; removed, empty, cut before .ends, a W made a word, a transistor without its L: TOOLFAIL} -body {
    set d [::t::run faults/devices]
    set good [::arlune::slurp [file join $r1 lvs sky130_ar_sc_hd__stkinv_1.spice]]
    set r {}
    lappend r [outcome {lmap x [::arlune::check::Devices [put $d good.spice $good]] {lindex $x 2}}]
    lappend r [ok {::arlune::check::Devices [file join $d removed.spice]}]
    lappend r [ok {::arlune::check::Devices [put $d empty.spice ""]}]
    lappend r [ok {::arlune::check::Devices [put $d cut.spice [cut $good {.ends}]]}]
    lappend r [ok {::arlune::check::Devices [put $d word.spice [garble $good { w=0.42 } { w=wide }]]}]
    lappend r [ok {::arlune::check::Devices [put $d nol.spice [garble $good { l=0.18$} {}]]}]
} -result {{ok {1 1 0.42 0.42}} TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL TOOLFAIL}

test faults.43 {Nets and Shorts: Magic's extraction without its .ext file or its log is TOOLFAIL, not a count of nets or of shorts} -body {
    set d [::t::run faults/ext]
    set cell sky130_ar_sc_hd__stkinv_1
    file mkdir [file join $d lvs]
    file copy [file join $r1 lvs $cell.spice] [file join $d lvs]
    set ctx [dict create run $d cell $cell]
    list [ok {::arlune::check::Nets $ctx}] [ok {::arlune::check::Shorts $ctx}]
} -result {TOOLFAIL TOOLFAIL}

# Magic that runs but writes nothing readable of the cell: a stub printing
# nothing, and one printing FLAT over a flattened cell that is no layout
set flatcmds {}
foreach {name body} {
    silent {exit 0}
    garbled {echo "FLAT arlune_flat.mag"; echo "not a layout" > arlune_flat.mag; exit 0}
} {
    set bin [file join $stubs flat-$name]
    file mkdir $bin
    ::arlune::spit [file join $bin magic] "#!/bin/sh\n# a test's stub: magic that $name\n$body\n"
    file attributes [file join $bin magic] -permissions 0755
    set d [::t::run faults/flat-$name]
    lappend flatcmds [list env PATH=$bin:$::env(PATH) tclsh [file join $root arlune] grade [file join $root labs 01_stkinv] \
        $ref1 --run [file join $d run] --items stkinv_1.height,stkinv_1.pins --json [file join $d results.json]]
}
set flatruns [::t::parallel $flatcmds]

test faults.44 {Magic exiting 0 without a FLAT or NOCELL line: height and pins ERROR, exit 3, not the student's "could not read the cell"} -body {
    lassign [lindex $flatruns 0] rc out
    list $rc [regexp -all -line {^stkinv_1\.(height|pins) ERROR/\S+ grader error: Magic printed neither FLAT nor NOCELL} $out]
} -result {3 2}

test faults.45 {Magic printing FLAT over a flattened cell that is no layout: height and pins ERROR, exit 3, not the student's lost points} -body {
    lassign [lindex $flatruns 1] rc out
    list $rc [regexp -all -line {^stkinv_1\.(height|pins) ERROR/\S+ grader error: Magic's flattened cell cannot be read} $out]
} -result {3 2}

# ---- (3) the student's input removed and garbled
set lab2 [file join $root labs 02_coregate]
set ref2 [file join $lab2 ref]
set p5 sky130_ar_sc_hd__prim5_1
set c5 sky130_ar_sc_hd__core5_1
# the hand-ins: lab 1's stkinv_1 with a number a word; lab 2's prim5_1
# removed and core5_1 with a number a word; prim5_1 cut short inside a line
# and core5_1 removed; prim5_1 under another name beside core5_1
set h1 [::t::run faults/input-word1]
put $h1 sky130_ar_sc_hd__stkinv_1.mag [garble [::arlune::slurp $ref1] {^rect (\d+) (\d+) (\d+) (\d+)$} {rect \1 \2 wide \4}]
set ha [::t::run faults/input-noprim-wordcore]
put $ha $c5.mag [garble [::arlune::slurp [file join $ref2 $c5.mag]] {^rect (\d+) (\d+) (\d+) (\d+)$} {rect \1 \2 wide \4}]
set hb [::t::run faults/input-cutprim-nocore]
set t [::arlune::slurp [file join $ref2 $p5.mag]]
put $hb $p5.mag [string range $t 0 [expr {[string first "\nrect " $t [expr {[string length $t] / 2}]] + 8}]]
set hc [::t::run faults/input-prim-misnamed]
file copy [file join $ref2 $p5.mag] [file join $hc prim5.mag]
file copy [file join $ref2 $c5.mag] $hc
set inputs {}
# (a file named after no cell stands for a missing cell only when files are handed in one by one)
foreach {name lab h items} [list word1 labs/01_stkinv $h1 {} a labs/02_coregate $ha {} b labs/02_coregate $hb {} \
        c labs/02_coregate [list [file join $hc prim5.mag] [file join $hc $c5.mag]] {prim5_1.name}] {
    lappend inputs [list tclsh [file join $root arlune] grade [file join $root $lab] {*}$h \
        --run [file join [::t::run faults/input-run-$name]] {*}[expr {[llength $items] ? [list --items [join $items ,]] : {}}]]
}
set ingraded [::t::parallel $inputs]

# The lines of OUT of CELL (short name) as {item {score max reason}}.
proc items {out short} {
    set r {}
    foreach l [split $out \n] {
        if {[regexp "^$short\\.(\\S+) (ERROR|\[0-9.\]+)/(\[0-9.\]+) ?(.*)\$" $l -> id s m why]} {dict set r $id [list $s $m $why]}
    }
    return $r
}
# Items of OUT's CELL that are not 0 with a reason matching PAT (the name
# item apart: NAME is what it must score, full or zero).
proc notlost {out short pat name} {
    set bad {}
    dict for {id v} [items $out $short] {
        lassign $v s m why
        if {$id eq "name"} {
            if {$name eq "full" ? $s != $m : $s != 0} {lappend bad "name $v"}
            continue
        }
        if {$s ne "0" || ![string match $pat $why]} {lappend bad "$id $v"}
    }
    list [dict size [items $out $short]] $bad
}

test faults.50 {lab 1: stkinv_1.mag with a number a word (a rect's x2 'wide'): every item but the name lost, the reason naming the file and the line} -body {
    lassign [lindex $ingraded 0] rc out
    list $rc [notlost $out stkinv_1 "sky130_ar_sc_hd__stkinv_1.mag could not be read: line *: bad rect: rect * wide *" full]
} -result {0 {16 {}}}

test faults.51 {lab 2: prim5_1.mag removed: all its 20 items lost (the name too) naming the file; core5_1.mag with a number a word: its 19 items but the name lost naming the file and line; exit 0} -body {
    lassign [lindex $ingraded 1] rc out
    list $rc [notlost $out prim5_1 "no $p5.mag in the hand-in*" zero] \
        [notlost $out core5_1 "$c5.mag could not be read: line *: bad rect: rect * wide *" full]
} -result {0 {20 {}} {20 {}}}

test faults.52 {lab 2: prim5_1.mag cut short inside a rect line: its items but the name lost naming the file; core5_1.mag removed: all its items lost naming the file; exit 0} -body {
    lassign [lindex $ingraded 2] rc out
    list $rc [notlost $out prim5_1 "$p5.mag could not be read: line *: bad rect*" full] \
        [notlost $out core5_1 "no $c5.mag in the hand-in*" zero]
} -result {0 {20 {}} {20 {}}}

test faults.53 {lab 2: prim5_1 handed in as prim5.mag (its name garbled): the name item lost, saying the name it must have} -body {
    lassign [lindex $ingraded 3] rc out
    set v [dict get [items $out prim5_1] name]
    list $rc [lindex $v 0] [string match "*named prim5.mag*must be $p5.mag*" [lindex $v 2]]
} -result {0 0 1}

cleanupTests

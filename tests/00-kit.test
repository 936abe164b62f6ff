# The kit and the lab file: an unknown kit stops with `nokit`; a lab file is
# data read in a safe interpreter; limits are `actual op limit`.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*
package require arlune

set ref [file join $::t::root labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag]

test kit.1 {grading against an unknown kit name stops with nokit and exit 2} -body {
    set env(PDK) nokit
    try {
        lassign [::t::arlune grade [file join $::t::root labs/01_stkinv] $ref --run [::t::run kit-1]] rc out
    } finally {
        set env(PDK) $::t::pdk
    }
    list $rc [string match *nokit* $out]
} -result {2 1}

test kit.2 {a kit root with no sky130A stops with nokit} -body {
    set env(PDK_ROOT) [::t::run kit-empty]
    try {
        lassign [::t::arlune grade [file join $::t::root labs/01_stkinv] $ref --run [::t::run kit-2]] rc out
    } finally {
        set env(PDK_ROOT) $::t::pdk_root
    }
    list $rc [string match *nokit* $out]
} -result {2 1}

test kit.3 {the test suite run against an unknown kit stops with nokit} -body {
    set rc [catch {exec env PDK=nokit tclsh [file join $::t::root tests all.tcl] 00-* 2>@1} out]
    list $rc [string match *nokit* $out] [string match "*0 passed, 1 failed*" $out]
} -result {1 1 1}

test kit.4 {a test file run alone against an unknown kit stops with nokit} -body {
    set rc [catch {exec env PDK=nokit tclsh [file join $::t::root tests 10-lab1-grade.test] 2>@1} out]
    list $rc [string match *nokit* $out]
} -result {1 1}

test lab.1 {lab 1's file reads as data with its items, pins and corners} -body {
    set lab [::arlune::lab::read [file join $::t::root labs/01_stkinv]]
    list [::arlune::cells::oflab [dict get $lab name]] [dict keys [dict get $lab pins]] [dict keys [dict get $lab corners]] \
        [expr {[::tcl::mathop::+ {*}[lmap {k v} [dict get $lab items] {dict get $v weight}]]}]
} -result {{sky130_ar_sc_hd__stkinv_1 sky130_ar_sc_hd__stkinv_2} {A VGND VNB VPB VPWR Y} {tt ss ff_100C ff_n40C tt_100C ss_n40C} 100}

test lab.2 {a lab file cannot run commands: exec is not there} -body {
    set d [::t::run lab-exec]
    set f [open [file join $d lab.tcl] w]
    puts $f "lab x y\nexec touch [file join $d pwned]\npeer c"
    close $f
    list [catch {::arlune::lab::read $d} err] [string match {*invalid command name "exec"*} $err] \
        [file exists [file join $d pwned]]
} -result {1 1 0}

test lab.3 {a lab file that loops forever is stopped by the command limit} -body {
    set d [::t::run lab-loop]
    set f [open [file join $d lab.tcl] w]
    puts $f "lab x y\nwhile 1 {peer c}"
    close $f
    catch {::arlune::lab::read $d} err
} -result 1

test lab.4 {a limit whose value is not a number is refused} -body {
    set d [::t::run lab-limit]
    set f [open [file join $d lab.tcl] w]
    puts $f {item a 1 geometry t {{height_um == {[exec ls]}}}}
    close $f
    list [catch {::arlune::lab::read $d} err] [string match *limit* $err]
} -result {1 1}

test lab.5 {lab 1's hand-in limits are data, and a lab file without one of them is refused} -body {
    set lab [::arlune::lab::read [file join $::t::root labs/01_stkinv]]
    set d [::t::run lab-nolimit]
    set f [open [file join $::t::root labs/01_stkinv/lab.tcl]]
    set text [read $f]
    close $f
    regsub -line {^limit\s+nets\s.*$} $text {} text
    set f [open [file join $d lab.tcl] w]
    puts $f $text
    close $f
    list [dict get $lab limits] [catch {::arlune::lab::read $d} err] [string match "*no limit 'nets'*" $err] \
        [::arlune::lab::within $lab cells 16] [::arlune::lab::within $lab cells 17]
} -result {{file_bytes {<= 1000000} cells {<= 16} shapes_per_layer {<= 20000} label_chars {<= 32} extent_um {<= 50} nets {<= 200} magic_drc_areas {<= 1000} drc_markers {<= 1000}} 1 1 1 0}

test lab.6 {a limit whose value is not a number, or whose operator is unknown, is refused} -body {
    set r {}
    foreach l {{limit cells <= {[exec ls]}} {limit cells ~ 3} {limit cells 3}} {
        set d [::t::run lab-badlimit]
        set f [open [file join $d lab.tcl] w]
        puts $f "lab x y\n$l"
        close $f
        lappend r [catch {::arlune::lab::read $d} err] [string match "*limit NAME OP VALUE*" $err]
    }
    set r
} -result {1 1 1 1 1 1}

test judge.1 {limits compare actual op limit, each side of the limit} -body {
    set r {metrics {h 2.72 n 2} why {}}
    lmap l {{h == 2.72} {h == 2.715} {n >= 2} {n >= 3} {n < 2}} {
        lindex [::arlune::Judge $r [list $l]] 0
    }
} -result {1 0 1 0 0}

test judge.2 {a metric that could not be measured fails with the check's reason} -body {
    lindex [::arlune::Judge {metrics {} why {x {no boundary}}} {{x == 1}}] 2
} -result {{no boundary}}

test judge.3 {two limits that cannot be measured for one reason say it once, and fail both} -body {
    ::arlune::Judge {metrics {} why {a {no cell} b {no cell}}} {{a < 1} {b < 1}}
} -result {0 2 {{no cell}}}

test mag.1 {every standard cell and device .mag of the kit (triangles too) reads as a layout, none "broken"} -body {
    set kitref [file join $::t::pdk_root $::t::pdk libs.ref]
    set files [lsort [glob [file join $kitref sky130_fd_sc_hd mag *.mag] [file join $kitref sky130_fd_pr mag *.mag]]]
    # the files in one slice per core, each parsed by a tclsh of its own,
    # which prints a BAD line per file that does not read and DONE N at its end
    set d [::t::run kit-mag]
    ::arlune::spit [file join $d parse.tcl] [string map [list @GRADER@ [list [file join $::t::root grader]]] {
        lappend auto_path @GRADER@
        package require arlune
        foreach f $argv {
            if {[catch {::arlune::mag::parse $f} e]} {puts "BAD [list [file tail $f]: $e]"}
        }
        puts "DONE [llength $argv]"
    }]
    set n [exec nproc]
    set cmds {}
    for {set i 0} {$i < $n} {incr i} {
        set slice {}
        for {set j $i} {$j < [llength $files]} {incr j $n} {lappend slice [lindex $files $j]}
        lappend cmds [list [info nameofexecutable] [file join $d parse.tcl] {*}$slice]
    }
    set bad {}; set done 0
    foreach r [::t::parallel $cmds $n] {
        lassign $r rc out
        if {$rc} {lappend bad "a parser exited $rc: [string range $out 0 200]"}
        foreach l [split $out \n] {
            if {[regexp {^BAD (.*)$} $l -> b]} {lappend bad [lindex $b 0]}
            if {[regexp {^DONE (\d+)$} $l -> m]} {incr done $m}
        }
    }
    list [expr {$done == [llength $files] && [llength $files] > 700}] [lrange $bad 0 4]
} -result {1 {}}

test sim.1 {a leakage whose operating point needed gmin stepping is refused, the others kept} -body {
    ::arlune::check::Leak [join {
        {OP dut a0} {LEAK dut a0 -1.1E-15}
        {OP dut a1} {Note: Starting dynamic gmin stepping} {LEAK dut a1 -7.4E-08}
        {OP peer a0} {LEAK peer a0 -1.1E-13}
        {OP peer a1} {Note: Transient op started} {LEAK peer a1 -1.5E-12}
    } \n]
} -result {dut {a0 1.1e-15} peer {a0 1.1e-13}}

test extract.1 {one layout gives one netlist: two sim extractions are byte-identical (parasitics sorted)} -body {
    set nets {}
    foreach i {1 2} {
        set d [::t::run extract-$i]
        file copy $ref $d
        ::t::magic $d [file join $::t::root grader magic extract.tcl] \
            ARLUNE_CELL sky130_ar_sc_hd__stkinv_1 ARLUNE_MODE sim
        lappend nets [::arlune::slurp [file join $d sky130_ar_sc_hd__stkinv_1.spice]]
    }
    list [expr {[lindex $nets 0] eq [lindex $nets 1]}] [expr {[regexp -all -line {^C\d+ } [lindex $nets 0]] > 10}]
} -result {1 1}

# A GDS of li1 boxes (um) and the pin-access count geometry.py gives for a
# label at (0.1, 0.1) inside a 2 um cell.
proc access_of {name boxes} {
    set d [::t::run geo-$name]
    set py [::arlune::python]
    set mk [join [list "import klayout.db as db" "ly = db.Layout(); ly.dbu = 0.001" \
        "c = ly.create_cell('T'); l = ly.layer(67, 20)" \
        {*}[lmap b $boxes {string cat "c.shapes(l).insert(db.DBox(" [join $b ,] "))"}] \
        "ly.write('[file join $d t.gds]')"] \n]
    exec $py -c $mk
    ::arlune::spit [file join $d spec] "CELL 0 0 2 2\nPIN A 0.1 0.1 0.1 0.1\n"
    set out [exec $py [file join $::t::root grader klayout geometry.py] input=[file join $d t.gds] topcell=T spec=[file join $d spec]]
    lindex [::arlune::lines $out ACCESS] 0 2
}

test geo.1 {access: a cut across two abutting li1 boxes is covered; one grid apart, neither cut is} -body {
    list [access_of abut {{0 0 0.2 0.34} {0.2 0 0.68 0.34}}] [access_of apart {{0 0 0.2 0.34} {0.205 0 0.68 0.34}}]
} -result {2 0}

test geo.2 {access: edge-sharing boxes join the pin, a box touching it at a corner alone does not} -body {
    list [access_of edge {{0 0 0.34 0.34} {0.34 0 0.68 0.34}}] [access_of corner {{0 0 0.34 0.34} {0.34 0.34 0.68 0.68}}]
} -result {2 1}

set sch [file join $::t::root labs/01_stkinv/xschem/sky130_ar_sc_hd__stkinv_1.sch]
set netlister [file join $::t::root grader/xschem/netlist.sh]

test xschem.1 {the lab schematic netlists in batch as a .subckt with the kit's devices} -body {
    set d [::t::run xschem-ok]
    exec sh $netlister $sch $d
    set t [::arlune::slurp [file join $d sky130_ar_sc_hd__stkinv_1.spice]]
    list [regexp -line {^\.subckt sky130_ar_sc_hd__stkinv_1 A VGND VNB VPB VPWR Y$} $t] \
        [regexp -all {sky130_fd_pr__nfet_01v8 } $t] [regexp -all {sky130_fd_pr__pfet_01v8_hvt } $t]
} -result {1 2 2}

test xschem.2 {a schematic with an unknown symbol fails (xschem itself exits 0)} -body {
    set d [::t::run xschem-missing]
    set bad [file join $d sky130_ar_sc_hd__stkinv_1.sch]
    ::arlune::spit $bad [string map {sky130_fd_pr/nfet_01v8.sym sky130_fd_pr/nfet_01v8_nosuch.sym} \
        [::arlune::slurp $sch]]
    list [catch {exec sh $netlister $bad [file join $d out] 2>@1} out] [string match *FAILED* $out]
} -result {1 1}

cleanupTests

# Hostile and just-past hand-ins (tests/cases/hostile/*.tcl): each gets a
# score and the reason it names, never a grader error; the command line's
# mistakes are usage (exit 2); the run folder never touches a hand-in; two
# graders at once keep their own folders; results.json is valid UTF-8 with
# short reasons; a picture shows the DRC marker where the error is.
# writes: grade
# (hostile-run.4 grades twice at once into the grader's default run folder, build/grade/)
# order: first (one of the longest files)
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

set lab [file join $::t::root labs/01_stkinv]
set cases [file join $::t::root tests cases hostile]

# The helpers a case's body may call (see tests/cases/hostile/README.md).
namespace eval ::case {
    variable dir ""
    variable cell ""
}
proc ::case::ref {{c ""}} {
    if {$c eq ""} {set c $::case::cell}
    ::arlune::slurp [file join $::t::root labs 01_stkinv ref $c.mag]
}
proc ::case::kit {c} {
    ::arlune::slurp [file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd mag $c.mag]
}
proc ::case::link {name target} {
    file mkdir [file dirname [file join $::case::dir $name]]
    file link -symbolic [file join $::case::dir $name] $target
}
proc ::case::put {name text} {
    file mkdir [file dirname [file join $::case::dir $name]]
    ::arlune::spit [file join $::case::dir $name] $text
}
# the shape sections of a .mag (from its first layer to its labels)
proc ::case::paint {t} {
    set a [string first "<< " $t]
    string range $t $a [expr {[string first "<< labels >>" $t] - 1}]
}
proc ::case::ports {t} {string range $t [string first "<< labels >>" $t] end}
proc ::case::rects {n x0 y0 w h pitch cols} {
    set r {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + ($i % $cols) * $pitch}]
        set y [expr {$y0 + ($i / $cols) * $pitch}]
        lappend r [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
    }
    return $r
}
proc ::case::rectlines {rs} {join [lmap r $rs {string cat "rect " $r \n}] ""}
proc ::case::withrects {t layer rs} {
    string map [list "<< $layer >>\n" "<< $layer >>\n[rectlines $rs]"] $t
}
proc ::case::count {t layer} {
    set s [string range $t [string first "<< $layer >>" $t] end]
    set s [string range $s 0 [string first "\n<< " $s 1]]
    regexp -all -line {^rect } $s
}
# TEXT without its LAYER section
proc ::case::without {t layer} {
    set a [string first "<< $layer >>\n" $t]
    if {$a < 0} {error "no $layer in the text"}
    set b [string first "\n<< " $t [expr {$a + 1}]]
    string cat [string range $t 0 $a-1] [string range $t $b+1 end]
}
# TEXT with the rectangles of LAYER that lie inside BOX {x1 y1 x2 y2} moved
# to layer TO ("" deletes them)
proc ::case::move {t layer box to} {
    lassign $box bx1 by1 bx2 by2
    set out {}; set moved {}; set sec ""
    foreach l [split $t \n] {
        if {[regexp {^<< (\S+) >>$} $l -> sec]} {lappend out $l; continue}
        if {$sec eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]
                && $x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} {
            lappend moved $l
            continue
        }
        lappend out $l
    }
    if {![llength $moved]} {error "no $layer rectangle inside $box"}
    set t [join $out \n]
    if {$to eq ""} {return $t}
    string map [list "<< labels >>" "<< $to >>\n[join $moved \n]\n<< labels >>"] $t
}
# TEXT with every label TEXT on layer TO
proc ::case::relabel {t text to} {
    set n 0
    set out [lmap l [split $t \n] {
        if {[regexp "^(\[fr\]label) \\S+ (.* $text)\$" $l -> w rest]} {incr n; set l "$w $to $rest"}
        set l
    }]
    if {!$n} {error "no label $text"}
    join $out \n
}
# the reference above a chain of N child cells, each using the next
proc ::case::chain {n} {
    set u "use c%d c%d_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n"
    for {set i 1} {$i <= $n} {incr i} {
        set body [expr {$i < $n ? [format $u [expr {$i + 1}] [expr {$i + 1}]] : ""}]
        put c$i.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$body<< end >>\n"
    }
    put $::case::cell.mag [string map [list "<< nwell >>" "[format $u 1 1]<< nwell >>"] [ref]]
}

# Header of a case (its first line checked: a hostile hand-in,
# ::t::casefirst): breaks, cell, items, expects.
proc casehead {file} {
    ::t::casefirst $file hostile
    set h [dict create breaks "" cell sky130_ar_sc_hd__stkinv_1 items {} expect {}]
    foreach l [split [::arlune::slurp $file] \n] {
        if {[regexp {^# (breaks|cell|items): (.*)$} $l -> k v]} {dict set h $k $v}
        if {[regexp {^# expect: (\S+) (full|lost|zero) (.*)$} $l -> id how pat]} {
            dict lappend h expect [list $id $how $pat]
        }
    }
    return $h
}

# Write case FILE's hand-in into a fresh folder; returns the folder.
proc build {file} {
    set h [casehead $file]
    set d [file join [::t::run hostile-[file rootname [file tail $file]]] handin]
    file mkdir $d
    set ::case::dir $d
    set ::case::cell [dict get $h cell]
    namespace eval ::case [::arlune::slurp $file]
    return $d
}

# The command grading hand-in folder D's CELL on ITEMS.
proc gradecmd {d cell items args} {
    set s [::arlune::Short $cell]
    list tclsh [file join $::t::root arlune] grade $::lab $d --run [file join [file dirname $d] run] \
        --items [join [lmap i $items {string cat $s . $i}] ,] {*}$args
}

# A grading's output as {id {score max reason}} for CELL's items.
proc parse {cell out} {
    set s [::arlune::Short $cell]
    set r {}
    foreach l [split $out \n] {
        if {[regexp "^$s\\.(\\S+) (ERROR|\[0-9.\]+)/(\[0-9.\]+) ?(.*)\$" $l -> id sc m why]} {
            dict set r $id [list $sc $m $why]
        }
    }
    return $r
}

# Grade hand-in folder D's CELL on ITEMS; {rc out {id {score max reason}}}.
proc gradeitems {d cell items args} {
    lassign [lindex [::t::parallel [list [gradecmd $d $cell $items {*}$args]] 1] 0] rc out
    list $rc $out [parse $cell $out]
}

# Every case's hand-in first, then their gradings side by side.
set files [lsort [glob -directory $cases *.tcl]]
set cmds {}
foreach file $files {
    set h [casehead $file]
    lappend cmds [gradecmd [build $file] [dict get $h cell] [dict get $h items]]
}
set graded [::t::parallel $cmds]

set n 0
foreach file $files g $graded {
    set h [casehead $file]
    test hostile.[incr n] "[file rootname [file tail $file]]: [dict get $h breaks]" -body {
        lassign $g rc out
        set r [parse [dict get $h cell] $out]
        set wrong {}
        foreach e [dict get $h expect] {
            lassign $e id how pat
            if {![dict exists $r $id]} {lappend wrong "$id not graded"; continue}
            lassign [dict get $r $id] s m why
            set ok [expr {$s ne "ERROR" && [switch $how {
                full {expr {$s == $m}}
                lost {expr {$s < $m}}
                zero {expr {$s == 0}}
            }] && [string match $pat $why]}]
            if {!$ok} {lappend wrong "$id $how '$pat': [dict get $r $id]"}
        }
        list $rc $wrong
    } -result {0 {}}
}

# ---- one-edit changes to the reference: never a grader error ----
# A fixed list of single edits to stkinv_1 (each paint layer deleted whole;
# each pin's labels moved to three other layers; a rail deleted or moved to
# metal2; a pin's li1 deleted), graded on the items that extract the cell
# both ways (leakage and function: the LVS extraction for the pin shorts and
# the devices, then the simulation's; the LVS item adds only netgen on the
# first), side by side: each must end in scores and reasons (exit 0), never
# a grader error (exit 3).
proc edits {} {
    set ref [::case::ref sky130_ar_sc_hd__stkinv_1]
    set r {}
    foreach layer {nwell pwell scnmos scpmoshvt ndiff pdiff ndiffc pdiffc poly polycont locali viali metal1} {
        lappend r "$layer deleted" [::case::without $ref $layer]
    }
    foreach {pin tos} {A {metal1 poly nwell} Y {metal1 poly pwell} VPWR {locali metal2 poly}
            VGND {locali metal2 poly} VPB {pwell poly metal2} VNB {nwell poly metal2}} {
        foreach to $tos {lappend r "$pin labels on $to" [::case::relabel $ref $pin $to]}
    }
    lappend r "VGND rail deleted" [::case::move $ref metal1 {0 -48 368 48} ""]
    lappend r "VPWR rail on metal2" [::case::move $ref metal1 {0 496 368 592} metal2]
    lappend r "Y's li1 deleted" [::case::move $ref locali {289 56 323 464} ""]
    return $r
}
# CPU seconds of this process's finished children (the gradings and their
# tools), from /proc: what the edits cost CI
proc childcpu {} {
    set f [open /proc/[pid]/stat]; set st [read $f]; close $f
    set st [string range $st [string last ")" $st]+2 end]
    expr {([lindex $st 13] + [lindex $st 14]) / double([exec getconf CLK_TCK])}
}
set ecmds {}
set enames {}
set i 0
foreach {name text} [edits] {
    set d [file join [::t::run hostile-edit-[incr i]] handin]
    file mkdir $d
    ::arlune::spit [file join $d sky130_ar_sc_hd__stkinv_1.mag] $text
    lappend enames $name
    lappend ecmds [gradecmd $d sky130_ar_sc_hd__stkinv_1 {leakage function.tt}]
}
set t0 [childcpu]
set egraded [::t::parallel $ecmds]
puts "hostile-edit: [llength $ecmds] gradings, [format %.0f [expr {[childcpu] - $t0}]] s of CPU"
set i 0
foreach name $enames g $egraded {
    test hostile-edit.[incr i] "one edit to stkinv_1, $name: scores and reasons (exit 0), no grader error" -body {
        lassign $g rc out
        set r [parse sky130_ar_sc_hd__stkinv_1 $out]
        list $rc [lsort [dict keys $r]] [lsearch -all -inline -index 0 [dict values $r] ERROR]
    } -result {0 {function.tt leakage} {}}
}

# ---- the command line ----
set ref [file join $lab ref]

test hostile-cli.1 {--json into a folder that does not exist: usage (exit 2), no stack trace} -body {
    lassign [::t::arlune grade $lab $ref --items stkinv_1.height --json /nonexistent/dir/r.json --run [::t::run hostile-cli1]] rc out
    list $rc [string match "*--json /nonexistent/dir/r.json: no folder*" $out] [string match "*while executing*" $out]
} -result {2 1 0}

test hostile-cli.2 {a missing lab folder is usage (exit 2)} -body {
    lassign [::t::arlune grade [file join $::t::root labs nosuch] $ref --run [::t::run hostile-cli2]] rc out
    list $rc [string match "*no lab at*" $out]
} -result {2 1}

test hostile-cli.3 {--items naming nothing, an empty id, or a stray comma: usage (exit 2), never TOTAL 0/0} -body {
    set r {}
    foreach v {nosuch stkinv_1.nosuch stkinv_1.height,,stkinv_1.lvs stkinv_9} {
        lassign [::t::arlune grade $lab $ref --items $v --run [::t::run hostile-cli3]] rc out
        lappend r $rc [string match "*TOTAL*" $out]
    }
    set r
} -result {2 0 2 0 2 0 2 0}

test hostile-cli.4 {an option without its value (--json followed by --run) is usage, not a file named --run} -body {
    set d [::t::run hostile-cli4]
    set here [pwd]
    cd $d
    try {
        lassign [::t::arlune grade $lab $ref --json --run [file join $d run] --items stkinv_1.height] rc out
    } finally {cd $here}
    list $rc [string match "*--json needs a value*" $out] [glob -nocomplain -directory $d *]
} -result {2 1 {}}

test hostile-cli.5 {a missing student file loses the name item too} -body {
    set d [::t::run hostile-cli5]
    lassign [::t::arlune grade $lab [file join $d sky130_ar_sc_hd__stkinv_1.mag] --items stkinv_1.name,stkinv_1.height \
        --run [::t::run hostile-cli5-run]] rc out
    list $rc [regexp -line {^stkinv_1.name 0/1 no file sky130_ar_sc_hd__stkinv_1.mag in the hand-in} $out] \
        [regexp -line {^stkinv_1.height 0/} $out]
} -result {0 1 1}

# Folder listing with mtimes and contents, to show nothing changed.
proc snapshot {dir} {
    lmap f [lsort [glob -nocomplain -directory $dir * .*]] {
        if {[file tail $f] in {. ..}} continue
        list [file tail $f] [file mtime $f] [expr {[file isfile $f] ? [::arlune::slurp $f] : "dir"}]
    }
}

test hostile-run.1 {--run given the hand-in's own folder: refused (exit 2), the folder untouched} -body {
    set d [::t::run hostile-run1]
    file copy [file join $ref sky130_ar_sc_hd__stkinv_1.mag] $d
    ::arlune::spit [file join $d notes.txt] "my notes\n"
    set before [snapshot $d]
    after 1100
    lassign [::t::arlune grade $lab $d --run $d --items stkinv_1.height] rc out
    list $rc [string match "*holds the hand-in*" $out] [expr {[snapshot $d] eq $before}]
} -result {2 1 1}

test hostile-run.2 {--run inside the hand-in's folder, or a folder the grader did not make: refused, untouched} -body {
    set d [::t::run hostile-run2]
    set h [file join $d handin]
    file mkdir $h
    file copy [file join $ref sky130_ar_sc_hd__stkinv_1.mag] $h
    set other [file join $d other]
    file mkdir $other
    ::arlune::spit [file join $other keep.txt] "keep\n"
    set before [list [snapshot $h] [snapshot $other]]
    lassign [::t::arlune grade $lab $h --run [file join $h run] --items stkinv_1.height] rc1 out1
    lassign [::t::arlune grade $lab $h --run $other --items stkinv_1.height] rc2 out2
    list $rc1 [string match "*inside the hand-in folder*" $out1] $rc2 [string match "*not empty and was not made by the grader*" $out2] \
        [expr {[list [snapshot $h] [snapshot $other]] eq $before}] [file exists [file join $h run]]
} -result {2 1 2 1 1 0}

test hostile-run.3 {a run folder the grader made is reused; the default folder is a fresh one per grading} -body {
    set d [::t::run hostile-run3]
    set run [file join $d run]
    lassign [::t::arlune grade $lab $ref --run $run --items stkinv_1.height] rc1
    lassign [::t::arlune grade $lab $ref --run $run --items stkinv_1.height] rc2
    list $rc1 $rc2 [file exists [file join $run .arlune-run]]
} -result {0 0 1}

test hostile-run.4 {two graders at once on the default run folder: each its own folder, each the score it gets alone} -body {
    set d [::t::run hostile-run4]
    set broken [file join $d broken]
    file mkdir $broken
    ::arlune::spit [file join $broken sky130_ar_sc_hd__stkinv_1.mag] \
        [string map {"FIXED_BBOX 0 0 368 544" "FIXED_BBOX 0 0 460 500"} [::arlune::slurp [file join $ref sky130_ar_sc_hd__stkinv_1.mag]]]
    set items stkinv_1.height,stkinv_1.lvs,stkinv_1.drc.magic,stkinv_1.access
    set alone {}
    foreach h [list $ref $broken] w {a b} {
        lassign [::t::arlune grade $lab $h --items $items --run [file join $d alone-$w]] rc out
        lappend alone [lindex [split [string trim $out] \n] end]
    }
    set arl [file join $::t::root arlune]
    set a [open "|[list tclsh $arl grade $lab $ref --items $items 2>@1]" r]
    set b [open "|[list tclsh $arl grade $lab $broken --items $items 2>@1]" r]
    set oa [read $a]; set ob [read $b]
    close $a; close $b
    set both [list [lindex [split [string trim $oa] \n] end] [lindex [split [string trim $ob] \n] end]]
    list [expr {$both eq $alone}] [lindex $alone 0] [expr {[lindex $alone 1] ne [lindex $alone 0]}]
} -result {1 {TOTAL 21.50/21.50} 1}

# ---- results.json ----
test hostile-json.1 {non-UTF-8 bytes of a label reach results.json escaped: valid UTF-8, execution_time set} -body {
    set d [build [file join $cases label-nonutf8.tcl]]
    set json [file join [file dirname $d] results.json]
    lassign [gradeitems $d sky130_ar_sc_hd__stkinv_1 {height lvs} --json $json] rc out
    set bytes [::arlune::slurp $json]
    package require json
    set j [json::json2dict [encoding convertfrom utf-8 $bytes]]
    list $rc [regexp {^[\x09\x0a\x0d\x20-\x7e]*$} $bytes] [string is double -strict [dict get $j execution_time]] \
        [string match {*'Y\\xff\\xfe'*} [dict get [lindex [dict get $j tests] 0] output]]
} -result {0 1 1 1}

test hostile-json.2 {a 900 kB unreadable line: every reason short, results.json small} -body {
    set d [build [file join $cases line-900k.tcl]]
    set json [file join [file dirname $d] results.json]
    lassign [::t::arlune grade $lab $d --run [file join [file dirname $d] run] --json $json] rc out
    package require json
    set j [json::json2dict [::arlune::slurp $json]]
    set long 0
    foreach t [dict get $j tests] {if {[string length [dict get $t output]] > 700} {incr long}}
    list $rc [llength [dict get $j tests]] $long [expr {[file size $json] < 50000}]
} -result {0 32 0 1}

# ---- the picture ----
test hostile-png.1 {--png: the DRC marker of met1 spacing lies where the error is; a moved marker fails the same check} -body {
    set mag [::t::damage met1-space-0135]
    set d [::t::run hostile-png1]
    set png [file join $d cell.png]
    lassign [::t::arlune grade $lab $mag --run [file join $d run] --items stkinv_1.drc.magic,stkinv_1.drc.klayout,stkinv_1.access --png $png] rc out
    set f [file join $d cell.stkinv_1.png]
    set view [lrange [lindex [::arlune::lines [::arlune::slurp [file join $d run stkinv_1 picture.log]] PNG] 0] 2 end]
    set py [::arlune::python]
    set pix [file join $::t::root grader klayout pixel.py]
    # the error: between the bar (y >= 0.375) and the rail (y <= 0.24), 0.5 < x < 1.0
    set at [exec $py $pix png=$f view=$view points=0.75,0.3]
    # the same picture with its marker moved 0.6 um: the check at the error must fail
    set marks [file join $d run stkinv_1 picture.marks]
    set moved {}
    foreach l [split [string trim [::arlune::slurp $marks]] \n] {
        if {[lindex $l 0] eq "DRC"} {
            lassign $l k x1 y1 x2 y2
            set l [concat DRC [lmap v [list $x1 $y1 $x2 $y2] {expr {$v + 0.6}}] [lrange $l 5 end]]
        }
        lappend moved $l
    }
    ::arlune::spit [file join $d moved.marks] "[join $moved \n]\n"
    set g [file join $d run stkinv_1 sky130_ar_sc_hd__stkinv_1.gds]
    exec klayout -b -r [file join $::t::root grader klayout picture.py] -rd input=$g \
        -rd topcell=sky130_ar_sc_hd__stkinv_1 -rd marks=[file join $d moved.marks] -rd png=[file join $d moved.png]
    set atmoved [exec $py $pix png=[file join $d moved.png] view=$view points=0.75,0.3]
    list $rc [lindex $at 3] [lindex $atmoved 3]
} -result {0 drc other}

test hostile-png.2 {--png: every legal access position is drawn, and no picture of a cell that is not graded} -body {
    set d [::t::run hostile-png2]
    set png [file join $d ref.png]
    lassign [::t::arlune grade $lab [file join $ref sky130_ar_sc_hd__stkinv_1.mag] --run [file join $d run] \
        --items stkinv_1.access --png $png] rc out
    set marks [::arlune::slurp [file join $d run stkinv_1 picture.marks]]
    set pts [regexp -all -inline -line {^ACCESS \S+ \S+ \S+$} $marks]
    set view [lrange [lindex [::arlune::lines [::arlune::slurp [file join $d run stkinv_1 picture.log]] PNG] 0] 2 end]
    set kinds [lsort -unique [lmap l [split [exec [::arlune::python] [file join $::t::root grader klayout pixel.py] \
        png=[file join $d ref.stkinv_1.png] view=$view points=[join [lmap p $pts {string cat [lindex $p 2] , [lindex $p 3]}] " "]] \n] {lindex $l 3}]]
    list $rc [llength $pts] $kinds [file exists [file join $d ref.stkinv_2.png]]
} -result {0 10 access 0}

test hostile-png.3 {the markers a picture shows are capped at the lab's drc_markers: 1000 drawn for 1000 errors and for 1001} -body {
    set r {}
    foreach c {drc-areas-at-limit drc-areas-past-limit} {
        set d [build [file join $cases $c.tcl]]
        lassign [gradeitems $d sky130_ar_sc_hd__stkinv_1 {drc.magic} --png [file join [file dirname $d] c.png]] rc
        set marks [::arlune::slurp [file join [file dirname $d] run stkinv_1 picture.marks]]
        lappend r $rc [regexp -all -line {^DRC .* magic } $marks]
    }
    set r
} -result {0 1000 0 1000}

cleanupTests

# The picture of a student's cell (grader/klayout/picture.py): on the damaged
# case met1-space-0135 the DRC marker and the pin-access squares land where
# the MARKS file puts them, as grader/klayout/pixel.py reads them back by
# colour; a marker moved off the error fails the same check.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*

namespace eval ::pic {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable picture [file join $::t::root grader klayout picture.py]
    variable pixel [file join $::t::root grader klayout pixel.py]
    # tests/cases/lab1/met1-space-0135.tcl: the bar (0.5..1.0, 0.375..0.675)
    # 0.135 um above the VGND rail's top at 0.24
    variable error {0.5 0.24 1.0 0.375}
    # legal mcon positions on pin A's li1 (0.085..1.275, 1.07..1.31) on the met1 tracks
    variable access {{0.51 1.19} {0.85 1.19}}
}

# Render GDS's CELL with the MARKS text into DIR/NAME.png (WIDTH px if given):
# {the PNG line's view "w h x0 y0 x1 y1", the png, the output}
proc ::pic::render {dir name gds cell marks {width ""}} {
    set m [file join $dir $name.marks]
    set png [file join $dir $name.png]
    ::arlune::spit $m $marks
    set a [list -rd input=$gds -rd topcell=$cell -rd marks=$m -rd png=$png]
    if {$width ne ""} {lappend a -rd width=$width}
    set out [exec klayout -b -r $::pic::picture {*}$a </dev/null 2>@1]
    list [lrange [lindex [::t::lines $out PNG] 0] 2 end] $png $out
}

# pixel.py at POINTS ({x y} ...): the PIXEL lines
proc ::pic::at {png view points} {
    set p [join [lmap xy $points {join $xy ,}] " "]
    ::t::lines [exec $::pic::python $::pic::pixel png=$png view=$view points=$p 2>@1] PIXEL
}

# The check the grader's picture must pass: a DRC marker at the error's centre,
# access squares at the positions given, and no DRC marker on a 0.1 um grid
# over the view farther than 0.05 um from the error.  Returns what fails.
proc ::pic::check {png view} {
    lassign $::pic::error ex0 ey0 ex1 ey1
    lassign $view - - vx0 vy0 vx1 vy1
    set pts [list [list [expr {($ex0 + $ex1) / 2}] [expr {($ey0 + $ey1) / 2}]] {*}$::pic::access]
    for {set x [expr {ceil($vx0 * 10) / 10}]} {$x < $vx1} {set x [expr {$x + 0.1}]} {
        for {set y [expr {ceil($vy0 * 10) / 10}]} {$y < $vy1} {set y [expr {$y + 0.1}]} {
            if {$x > $ex0 - 0.05 && $x < $ex1 + 0.05 && $y > $ey0 - 0.05 && $y < $ey1 + 0.05} continue
            lappend pts [list [format %.2f $x] [format %.2f $y]]
        }
    }
    set lines [::pic::at $png $view $pts]
    if {[llength $lines] != [llength $pts]} {return [list "pixel.py: $lines"]}
    set bad {}
    foreach l $lines k [concat drc [lmap a $::pic::access {string cat access}]] {
        if {$k ne "" && [lindex $l 3] ne $k} {lappend bad "want $k: $l"}
        if {$k eq "" && [lindex $l 3] eq "drc"} {lappend bad "far drc: $l"}
    }
    return $bad
}

set d [::t::run picture]
set cell sky130_ar_sc_hd__stkinv_1
set mag [::t::damage met1-space-0135 $cell]
set dir [file dirname $mag]
::arlune::magic $dir gds.log cellgds.tcl [dict create ARLUNE_CELL $cell]
set gds [file join $dir $cell.gds]
# the cell boundary, from the .mag's FIXED_BBOX (internal units of 5 nm)
regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [::arlune::slurp $mag] -> bx0 by0 bx1 by1
set box [lmap v [list $bx0 $by0 $bx1 $by1] {expr {$v * 0.005}}]
set marks "BOX $box\nDRC $::pic::error magic met1.2 spacing < 0.14um\n"
foreach a $::pic::access {append marks "ACCESS A $a\n"}
set moved "BOX $box\nDRC [lmap v $::pic::error {expr {$v + 0.6}}] magic met1.2 spacing < 0.14um\n"
foreach a $::pic::access {append moved "ACCESS A $a\n"}
lassign [::pic::render $d right $gds $cell $marks] view png out
lassign [::pic::render $d moved $gds $cell $moved] mview mpng

test picture.1 {the damaged cell renders with its one DRC mark and two access positions, all in view} -body {
    list [file exists $gds] [file exists $png] [::t::lines $out MARKS] [::t::lines $out OUTSIDE] [lindex $view 0]
} -result {1 1 {{MARKS 1 2}} {} 1000}

test picture.2 {the picture shows the DRC marker at the error, access squares where given, no DRC marker elsewhere} -body {
    list [::pic::check $png $view] [lmap l [::pic::at $png $view {{0.75 0.3075} {0.51 1.19} {0.85 1.19} {1.5 2.0}}] {lindex $l 3}]
} -result {{} {drc access access other}}

test picture.3 {a DRC marker moved 0.6 um in x and y fails the same check: no drc at the error's centre} -body {
    set bad [::pic::check $mpng $mview]
    set centre [lindex [::pic::at $mpng $mview {{0.75 0.3075}}] 0 3]
    list [llength [::pic::check $png $view]] [expr {[llength $bad] > 0}] \
        [string match "want drc: PIXEL 0.75 0.3075 *" [lindex $bad 0]] [expr {$centre in {other access}}] \
        [lindex [::pic::at $mpng $mview {{1.35 0.9075}}] 0 3]
} -result {0 1 1 1 drc}

test picture.4 {the PNG line: the requested width, square pixels, a viewport holding the BOX, the image that size} -body {
    lassign [::pic::render $d w640 $gds $cell $marks 640] v p
    lassign $v w h x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    set sq [expr {abs(($x1 - $x0) / $w - ($y1 - $y0) / $h) < 1e-6}]
    set holds [expr {$x0 <= $bx0 && $y0 <= $by0 && $x1 >= $bx1 && $y1 >= $by1}]
    set size [exec $::pic::python $::pic::pixel png=$p same=$p 2>@1]
    list $w $sq $holds [expr {$size eq "SAME 0 ${w}x$h ${w}x$h"}] [lindex [::pic::at $p $v {{0.75 0.3075}}] 0 3]
} -result {640 1 1 1 drc}

test picture.5 {two renders of the same input give identical pixels (and bytes); the moved marker's do not} -body {
    lassign [::pic::render $d again $gds $cell $marks] v2 png2
    set same [exec $::pic::python $::pic::pixel png=$png same=$png2 2>@1]
    set other [lindex [exec $::pic::python $::pic::pixel png=$png same=$mpng 2>@1] 1]
    list [expr {$v2 eq $view}] $same [expr {[::arlune::slurp $png] eq [::arlune::slurp $png2]}] [expr {$other > 0}]
} -result [list 1 "SAME 0 [lindex $view 0]x[lindex $view 1] [lindex $view 0]x[lindex $view 1]" 1 1]

cleanupTests

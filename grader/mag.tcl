# Reading Magic .mag text.  Nothing in it is ever evaluated, and no line of
# it is ever parsed as a Tcl list (a student's brace or quote would break
# that): every line is matched against one of the forms Magic writes, else
# the file is called broken.  The file is read line by line, so a huge file
# costs no more memory than its longest line.
namespace eval ::arlune::mag {
    # label text a netlist can carry as a node name (Magic's bus brackets,
    # global ! and the like; no space, quote, brace or backslash)
    variable labelchars {^[A-Za-z0-9_.:/<>\[\]!#+-]+$}
}

# Returns a dict: tech, unit (um per internal unit), layers (type -> rects),
# tris (type -> boxes of triangles), labels (list of dicts: layer text rect
# port dir use line), props (key -> value text), uses (list of dicts: cell
# inst path line tx ty nx ny sx sy), counts (section -> shapes), reach
# (largest |coordinate|, internal units), lines.
proc ::arlune::mag::parse {file} {
    if {![file isfile $file]} {error "no file [file tail $file]" {} MAG}
    if {[file size $file] == 0} {error "[file tail $file] is empty" {} MAG}
    set ch [open $file rb]
    try {
        return [Read $ch [file tail $file]]
    } finally {
        close $ch
    }
}

proc ::arlune::mag::Read {ch name} {
    set m [dict create tech "" unit 0.01 labels {} props {} uses {} counts {} reach 0]
    set section ""
    set layers [dict create]
    set tris [dict create]
    set counts [dict create]
    set n 0
    set int {(-?\d{1,12})}
    while {[gets $ch line] >= 0} {
        incr n
        if {[string first \0 $line] >= 0} {error "$name is not text" {} MAG}
        set line [string trimleft [string trimright $line \r]]
        if {[string trim $line] eq ""} continue
        if {$n == 1} {
            if {[string trim $line] ne "magic"} {error "$name does not start with 'magic': not a Magic layout" {} MAG}
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} break
            continue
        }
        set w [lindex [regexp -inline {^\S+} $line] 0]
        switch -- $w {
            tech {
                if {![regexp {^tech\s+(\S+)\s*$} $line -> t]} {Bad $n "bad tech line" $line}
                dict set m tech $t
            }
            magscale {
                if {![regexp {^magscale\s+(\d{1,6})\s+(\d{1,6})\s*$} $line -> a b] || $a == 0 || $b == 0} {
                    Bad $n "bad magscale" $line
                }
                dict set m unit [expr {0.01 * $a / $b}]
            }
            timestamp - box - parameters {}
            transform {
                set re "^transform\\s+[join [lrepeat 6 $int] {\s+}]\\s*\$"
                if {![regexp $re $line -> a b c d e f] || ![llength [dict get $m uses]]} {
                    Bad $n "bad transform" $line
                }
                Reach m $c $f
                SetUse m tx $c ty $f
            }
            array {
                set re "^array\\s+[join [lrepeat 6 $int] {\s+}]\\s*\$"
                if {![regexp $re $line -> xl xh xs yl yh ys] || ![llength [dict get $m uses]]} {
                    Bad $n "bad array" $line
                }
                SetUse m nx [expr {abs($xh - $xl) + 1}] ny [expr {abs($yh - $yl) + 1}] \
                    sx [expr {abs($xh - $xl) * $xs}] sy [expr {abs($yh - $yl) * $ys}]
                Reach m [expr {abs($xh - $xl) * $xs}] [expr {abs($yh - $yl) * $ys}]
            }
            use {
                if {![regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$} $line -> c i p]} {Bad $n "bad use" $line}
                dict lappend m uses [dict create cell $c inst $i path $p line $n \
                    tx 0 ty 0 nx 1 ny 1 sx 0 sy 0]
            }
            rect - tri {
                set re "^$w\\s+[join [lrepeat 4 $int] {\s+}][expr {$w eq {tri} ? {\s+\S+} : {}}]\\s*\$"
                if {![regexp $re $line -> x1 y1 x2 y2] || $section eq ""} {Bad $n "bad $w" $line}
                if {$x2 < $x1 || $y2 < $y1} {Bad $n "inverted $w" $line}
                Reach m $x1 $y1 $x2 $y2
                if {$w eq "rect"} {dict lappend layers $section [list $x1 $y1 $x2 $y2]} else {dict lappend tris $section [list $x1 $y1 $x2 $y2]}
                dict incr counts $section
            }
            rlabel - flabel {
                if {$section ne "labels"} {Bad $n "label outside the labels section" $line}
                # rlabel LAYER [s] X1 Y1 X2 Y2 POS TEXT
                # flabel LAYER [s] X1 Y1 X2 Y2 POS FONT SIZE ROT OFFX OFFY TEXT
                set re "^$w\\s+(\\S+)\\s+(?:s\\s+)?[join [lrepeat 5 $int] {\s+}]\\s+"
                if {$w eq "flabel"} {append re "\\S+\\s+[join [lrepeat 4 $int] {\s+}]\\s+"}
                append re {(.*)$}
                set g [regexp -inline $re $line]
                if {![llength $g]} {Bad $n "bad label" $line}
                lassign [lrange $g 1 5] layer x1 y1 x2 y2
                Reach m $x1 $y1 $x2 $y2
                dict lappend m labels [dict create layer $layer text [lindex $g end] \
                    rect [list $x1 $y1 $x2 $y2] port "" use "" dir "" line $n]
                dict incr counts labels
            }
            port {
                set labels [dict get $m labels]
                if {![regexp {^port\s+(\d{1,6})\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?(?:\s+\S+)?\s*$} $line -> p - use dir] || ![llength $labels]} {
                    Bad $n "bad port" $line
                }
                set l [lindex $labels end]
                dict set l port $p
                dict set l use $use
                dict set l dir $dir
                lset labels end $l
                dict set m labels $labels
            }
            string - property {
                if {![regexp {^\S+\s+(\S+)\s*(.*)$} $line -> k v]} {Bad $n "bad property" $line}
                dict set m props $k $v
            }
            default {Bad $n "unexpected '[Show $w]'" $line}
        }
    }
    dict set m lines $n
    if {[dict get $m tech] eq ""} {error "no 'tech' line" {} MAG}
    dict set m layers $layers
    dict set m tris $tris
    dict set m counts $counts
    return $m
}

# A broken line: its number and a short, printable excerpt.
proc ::arlune::mag::Bad {n what line} {
    error "line $n: $what: [Show $line]" {} MAG
}

# TEXT as a student can read it in a reason: bytes outside printable ASCII
# as \xNN, and no longer than MAX characters.
proc ::arlune::mag::Show {text {max 60}} {
    set s [::arlune::printable $text]
    if {[string length $s] > $max} {set s "[string range $s 0 $max-1]... ([string length $text] characters)"}
    return $s
}

proc ::arlune::mag::Reach {mv args} {
    upvar 1 $mv m
    set r [dict get $m reach]
    foreach v $args {if {abs($v) > $r} {set r [expr {abs($v)}]}}
    dict set m reach $r
}

proc ::arlune::mag::SetUse {mv args} {
    upvar 1 $mv m
    set uses [dict get $m uses]
    set u [lindex $uses end]
    foreach {k v} $args {dict set u $k $v}
    lset uses end $u
    dict set m uses $uses
}

proc ::arlune::mag::isints {l} {
    foreach v $l {if {![string is integer -strict $v]} {return 0}}
    return [expr {[llength $l] > 0}]
}

# The FIXED_BBOX of M as four integers, or {} when it has none or it is not
# four integers (WHYV then says why).
proc ::arlune::mag::bbox {m {whyv ""}} {
    if {$whyv ne ""} {upvar 1 $whyv why}
    set why "no FIXED_BBOX property: the cell has no boundary (see the stub)"
    if {![dict exists $m props FIXED_BBOX]} {return {}}
    set v [dict get $m props FIXED_BBOX]
    set t [regexp -all -inline {\S+} $v]
    if {[llength $t] != 4 || ![isints $t]} {
        set why "FIXED_BBOX '[Show $v 40]' is not four integers (internal units, as the stub has it): the cell has no boundary"
        return {}
    }
    return $t
}

# Rectangles of all TYPES in M.
proc ::arlune::mag::rects {m types} {
    set r {}
    foreach t $types {
        if {[dict exists $m layers $t]} {lappend r {*}[dict get $m layers $t]}
    }
    return $r
}

# Boxes of the triangles of all TYPES in M.
proc ::arlune::mag::tris {m types} {
    set r {}
    foreach t $types {
        if {[dict exists $m tris $t]} {lappend r {*}[dict get $m tris $t]}
    }
    return $r
}

# Port labels of M named NAME.
proc ::arlune::mag::ports {m name} {
    set r {}
    foreach l [dict get $m labels] {
        if {[dict get $l text] eq $name && [dict get $l port] ne ""} {lappend r $l}
    }
    return $r
}

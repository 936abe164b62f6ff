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
# inst path line tx ty nx ny sx sy orient), counts (section -> shapes), reach
# (largest |coordinate|, internal units), far ({line what} of the field that
# reaches farthest), box (the box of its shapes, labels and property boxes,
# {x1 y1 x2 y2} or {}), lines.
# Every number Magic reads from the file is read here first, as Magic reads
# it (decimal, leading zeros and all): each coordinate and length (shapes,
# labels with their text offset and size, FIXED_BBOX, MASKHINTS_*, a child's
# placement, array and box) counts towards reach; a field Magic would read
# otherwise than written (a timestamp that is no 32-bit number, a transform
# that is no rotation or mirror, a label position or rotation out of range,
# a grid off the kit's) makes the file unreadable.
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
    set m [dict create tech "" unit 0.01 labels {} props {} uses {} counts {} reach 0 far {} box {}]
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
                if {![regexp {^magscale\s+(\d{1,6})\s+(\d{1,6})\s*$} $line -> a b] || [Dec $a] == 0 || [Dec $b] == 0} {
                    Bad $n "bad magscale" $line
                }
                set a [Dec $a]; set b [Dec $b]
                # Magic's sky130A grid is 0.005 um (magscale 1 2): a finer one
                # makes Magic rescale every cell it holds, the kit's too
                if {(2 * $a) % $b} {
                    Bad $n "magscale $a $b gives a grid of [format %.4g [expr {0.01 * $a / $b}]] um, off the kit's 0.005 um grid (Magic writes magscale 1 2 for sky130A)" $line
                }
                dict set m unit [expr {0.01 * $a / $b}]
            }
            timestamp {
                # Magic reads a timestamp as a C int; anything else leaves a
                # child cell unread
                if {![regexp {^timestamp\s+(-?\d{1,10})\s*$} $line -> t] || abs([Dec $t]) > 2147483647} {
                    Bad $n "bad timestamp (a whole number, as Magic writes it)" $line
                }
            }
            parameters {}
            box {
                set re "^box\\s+[join [lrepeat 4 $int] {\s+}]\\s*\$"
                if {![regexp $re $line -> x1 y1 x2 y2] || ![llength [dict get $m uses]]} {
                    Bad $n "bad box" $line
                }
                Reach m $n "a child cell's box" {*}[lmap v [list $x1 $y1 $x2 $y2] {Dec $v}]
            }
            transform {
                set re "^transform\\s+[join [lrepeat 6 $int] {\s+}]\\s*\$"
                if {![regexp $re $line -> a b c d e f] || ![llength [dict get $m uses]]} {
                    Bad $n "bad transform" $line
                }
                lassign [lmap v [list $a $b $c $d $e $f] {Dec $v}] a b c d e f
                # Magic places a child turned or mirrored, never scaled or skewed
                if {[lsearch -exact {{1 0 0 1} {0 1 -1 0} {-1 0 0 -1} {0 -1 1 0} {1 0 0 -1} {-1 0 0 1} {0 1 1 0} {0 -1 -1 0}} [list $a $b $d $e]] < 0} {
                    Bad $n "a transform that scales or skews (Magic only turns or mirrors a child: its first, second, fourth and fifth numbers are each -1, 0 or 1, one of each pair non-zero)" $line
                }
                Reach m $n "a child cell's placement (transform)" $c $f
                SetUse m tx $c ty $f orient [list $a $b $d $e]
            }
            array {
                set re "^array\\s+[join [lrepeat 6 $int] {\s+}]\\s*\$"
                if {![regexp $re $line -> xl xh xs yl yh ys] || ![llength [dict get $m uses]]} {
                    Bad $n "bad array" $line
                }
                lassign [lmap v [list $xl $xh $xs $yl $yh $ys] {Dec $v}] xl xh xs yl yh ys
                SetUse m nx [expr {abs($xh - $xl) + 1}] ny [expr {abs($yh - $yl) + 1}] \
                    sx [expr {($xh - $xl) * $xs}] sy [expr {($yh - $yl) * $ys}]
                Reach m $n "a child cell's array" [expr {($xh - $xl) * $xs}] [expr {($yh - $yl) * $ys}]
            }
            use {
                if {![regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$} $line -> c i p]} {Bad $n "bad use" $line}
                dict lappend m uses [dict create cell $c inst $i path $p line $n \
                    tx 0 ty 0 nx 1 ny 1 sx 0 sy 0 orient {1 0 0 1}]
            }
            rect - tri {
                set re "^$w\\s+[join [lrepeat 4 $int] {\s+}][expr {$w eq {tri} ? {\s+\S+} : {}}]\\s*\$"
                if {![regexp $re $line -> x1 y1 x2 y2] || $section eq ""} {Bad $n "bad $w" $line}
                lassign [lmap v [list $x1 $y1 $x2 $y2] {Dec $v}] x1 y1 x2 y2
                if {$x2 < $x1 || $y2 < $y1} {Bad $n "inverted $w" $line}
                Reach m $n "a $w on $section" $x1 $y1 $x2 $y2
                Grow m $x1 $y1 $x2 $y2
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
                lassign [lmap v [lrange $g 2 end-1] {Dec $v}] x1 y1 x2 y2 pos size rot ox oy
                set layer [lindex $g 1]
                # Magic's nine label positions (centre and the eight compass points)
                if {$pos < 0 || $pos > 8} {Bad $n "label position $pos is not one of Magic's 0 to 8" $line}
                Reach m $n "a label" $x1 $y1 $x2 $y2
                Grow m $x1 $y1 $x2 $y2
                if {$w eq "flabel"} {
                    if {abs($rot) > 360} {Bad $n "label rotation $rot is more than a turn" $line}
                    if {$size < 0} {Bad $n "label size $size is negative" $line}
                    # the text's size and offset are lengths of the layout's grid
                    Reach m $n "a label's text size" $size
                    Reach m $n "a label's text offset" [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
                }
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
                # the properties whose numbers Magic reads as coordinates
                # (ones that are not whole numbers are not kept: see boxes)
                set t [boxes $k $v]
                foreach {x1 y1 x2 y2} $t {
                    Reach m $n "the $k property" $x1 $y1 $x2 $y2
                    Grow m $x1 $y1 $x2 $y2
                }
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

# Coordinates ARGS of line N (WHAT: the field): the file's reach, and the
# field that reaches farthest.
proc ::arlune::mag::Reach {mv n what args} {
    upvar 1 $mv m
    set r [dict get $m reach]
    foreach v $args {
        if {abs($v) > $r || ![llength [dict get $m far]]} {
            set r [expr {abs($v)}]
            dict set m far [list $n $what]
        }
    }
    dict set m reach $r
}

# A rectangle of the layout itself (a shape, a label, a property's box):
# the file's box grows to hold it.
proc ::arlune::mag::Grow {mv x1 y1 x2 y2} {
    upvar 1 $mv m
    set b [dict get $m box]
    if {![llength $b]} {set b [list $x1 $y1 $x2 $y2]}
    lassign $b a c d e
    dict set m box [list [expr {min($a, $x1, $x2)}] [expr {min($c, $y1, $y2)}] [expr {max($d, $x1, $x2)}] [expr {max($e, $y1, $y2)}]]
}

# A number of the file as Magic reads it: decimal, whatever its leading
# zeros (Tcl would take 010 for octal).
proc ::arlune::mag::Dec {v} {
    regsub {^(-?)0+(?=\d)} $v {\1} v
    return $v
}

# The rectangles {x1 y1 x2 y2 ...} property K with value V gives Magic
# (FIXED_BBOX: one, MASKHINTS_*: any number), or {} when it gives none or
# its value is not whole numbers in fours (the grader does not keep it).
proc ::arlune::mag::boxes {k v} {
    if {$k ne "FIXED_BBOX" && ![string match MASKHINTS_* $k]} {return {}}
    set t [regexp -all -inline {\S+} $v]
    if {![isints $t] || [llength $t] % 4 || ($k eq "FIXED_BBOX" && [llength $t] != 4)} {return {}}
    lmap x $t {Dec $x}
}

proc ::arlune::mag::SetUse {mv args} {
    upvar 1 $mv m
    set uses [dict get $m uses]
    set u [lindex $uses end]
    foreach {k v} $args {dict set u $k $v}
    lset uses end $u
    dict set m uses $uses
}

# Are all of L whole decimal numbers, as Magic's %d reads them (12 digits
# at most: more is past any limit)?
proc ::arlune::mag::isints {l} {
    foreach v $l {if {![regexp {^-?\d{1,12}$} $v]} {return 0}}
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
    lmap x $t {Dec $x}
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

# Reading Magic .mag text.  Nothing in it is ever evaluated: every line
# must be one of the forms Magic writes, else the file is called broken.
namespace eval ::arlune::mag {}

# Returns a dict: tech, unit (um per internal unit), layers (type -> rects),
# tris (type -> boxes of triangles),
# labels (list of dicts: layer text rect port dir use), props, uses.
proc ::arlune::mag::parse {file} {
    if {![file isfile $file]} {error "no file [file tail $file]" {} MAG}
    if {[file size $file] == 0} {error "[file tail $file] is empty" {} MAG}
    set text [::arlune::slurp $file]
    if {[string first \0 $text] >= 0} {error "[file tail $file] is not text" {} MAG}
    set lines [split [string map {\r ""} $text] \n]
    set m [dict create tech "" unit 0.01 layers {} labels {} props {} uses {}]
    set section ""
    set layers [dict create]
    set tris [dict create]
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {$n == 1} {
            if {$line ne "magic"} {error "[file tail $file] does not start with 'magic': not a Magic layout" {} MAG}
            continue
        }
        if {[catch {llength $line}]} {error "line $n: cannot be read: $line" {} MAG}
        set w [lindex $line 0]
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        switch -- $w {
            tech {dict set m tech [lindex $line 1]}
            magscale {
                lassign [lrange $line 1 2] a b
                if {![string is integer -strict $a] || ![string is integer -strict $b] || $a <= 0 || $b <= 0} {
                    error "line $n: bad magscale" {} MAG
                }
                dict set m unit [expr {0.01 * $a / $b}]
            }
            timestamp - box - transform - array - parameters {}
            use {dict lappend m uses [lindex $line 1]}
            rect {
                set r [lrange $line 1 4]
                if {[llength $line] != 5 || ![isints $r] || $section eq ""} {
                    error "line $n: bad rect: $line" {} MAG
                }
                lassign $r x1 y1 x2 y2
                if {$x2 < $x1 || $y2 < $y1} {error "line $n: inverted rect: $line" {} MAG}
                dict lappend layers $section $r
            }
            tri {
                # a 45-degree half of its box (Magic's non-Manhattan paint)
                set r [lrange $line 1 4]
                if {[llength $line] != 6 || ![isints $r] || $section eq ""} {
                    error "line $n: bad tri: $line" {} MAG
                }
                dict lappend tris $section $r
            }
            rlabel - flabel {
                if {$section ne "labels"} {error "line $n: label outside labels" {} MAG}
                set t [lrange $line 1 end]
                set layer [lindex $t 0]
                set t [lrange $t 1 end]
                if {[lindex $t 0] eq "s"} {set t [lrange $t 1 end]}
                set r [lrange $t 0 3]
                if {![isints $r] || [llength $t] < 6} {error "line $n: bad label: $line" {} MAG}
                dict lappend m labels [dict create layer $layer text [lindex $t end] rect $r \
                    port "" use "" dir ""]
            }
            port {
                set labels [dict get $m labels]
                if {![llength $labels]} {error "line $n: port without label" {} MAG}
                set l [lindex $labels end]
                dict set l port [lindex $line 1]
                dict set l use [lindex $line 3]
                dict set l dir [lindex $line 4]
                lset labels end $l
                dict set m labels $labels
            }
            string - property {
                dict set m props [lindex $line 1] [lrange $line 2 end]
            }
            default {
                if {$section eq "end"} break
                error "line $n: unexpected '$w'" {} MAG
            }
        }
    }
    if {[dict get $m tech] eq ""} {error "no 'tech' line" {} MAG}
    dict set m layers $layers
    dict set m tris $tris
    return $m
}

proc ::arlune::mag::isints {l} {
    foreach v $l {if {![string is integer -strict $v]} {return 0}}
    return [expr {[llength $l] > 0}]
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

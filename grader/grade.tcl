# Grading one student's .mag against a lab.
namespace eval ::arlune {}

# The run folder and the context every check reads: {ctx fatal namewhy}.
# FATAL is why nothing can be graded (a file that is not a layout, no
# transistors); NAMEWHY why the file name is wrong.
proc ::arlune::Setup {labdir student run} {
    set k [kit]
    set lab [lab::read $labdir]
    set cell [dict get $lab cell]
    file delete -force $run
    file mkdir $run
    set ctx [dict create run $run lab $lab kit $k cell $cell]
    set fatal ""
    set namewhy ""
    if {[file tail $student] ne "$cell.mag"} {
        set namewhy "the file is named [file tail $student]; the lab's cell is $cell, so it must be $cell.mag"
    }
    if {[catch {mag::parse $student} s opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "MAG"} {return -options $opts $s}
        set fatal "the .mag could not be read: $s"
    } elseif {[dict get $s tech] ne "sky130A"} {
        set fatal "the .mag is for tech '[dict get $s tech]', not sky130A"
    } else {
        dict set ctx student $s
        Copy $student [file join $run $cell.mag]
        set out [magic $run flat.log flat.tcl [dict create ARLUNE_CELL $cell]]
        if {![llength [lines $out FLAT]]} {
            set fatal "Magic could not read the cell: [lindex [lines $out NOCELL] 0 1]"
        } else {
            dict set ctx flat [mag::parse [file join $run arlune_flat.mag]]
            # an untouched stub earns nothing for being clean
            if {![llength [check::Devices [check::Extracted $ctx lvs]]]} {
                set fatal "the layout has no transistors yet: draw the cell, then every item is graded"
            }
        }
    }
    list $ctx $fatal $namewhy
}

# Leakage ratios and function of STUDENT at every corner of the lab (ff and
# temperatures beyond CI's tt and ss): {corner metrics ...}.
proc ::arlune::corners {labdir student run} {
    lassign [Setup $labdir $student $run] ctx fatal
    if {$fatal ne ""} {error $fatal {} STUDENT}
    set r {}
    foreach c [dict keys [dict get $ctx lab corners]] {
        lappend r $c [dict get [check::sim $ctx $c] metrics]
    }
    return $r
}

# Grade STUDENT (a .mag path) against LABDIR in the run folder RUN.
# Returns a list of results: {id title score max output status}.
# ONLY, when given, limits grading to those item ids (for tests and reruns).
# The student's file is only read: everything happens on a copy in RUN.
proc ::arlune::grade {labdir student run {only {}}} {
    lassign [Setup $labdir $student $run] ctx fatal namewhy
    set lab [dict get $ctx lab]
    set cache [dict create]
    set results {}
    dict for {id it} [dict get $lab items] {
        if {[llength $only] && $id ni $only} continue
        set max [dict get $it weight]
        set title [dict get $it title]
        set check [dict get $it check]
        if {$check eq "name"} {
            set ok [expr {$namewhy eq ""}]
            lappend results [list $id $title [expr {$ok ? $max : 0}] $max \
                [expr {$ok ? "" : $namewhy}] ok]
            continue
        }
        if {$fatal ne ""} {
            lappend results [list $id $title 0 $max $fatal ok]
            continue
        }
        if {![dict exists $cache $check]} {
            if {[catch {Measure $ctx $check} r opts]} {
                if {[lindex [dict get $opts -errorcode] 0] ni {TOOLFAIL}} {return -options $opts $r}
                set r [dict create error $r]
            }
            dict set cache $check $r
        }
        set r [dict get $cache $check]
        if {[dict exists $r error]} {
            lappend results [list $id $title 0 $max "grader error: [dict get $r error]" error]
            continue
        }
        lassign [Judge $r [dict get $it limits]] pass total reasons
        set score [expr {$total ? round(100.0 * $max * $pass / $total) / 100.0 : 0}]
        lappend results [list $id $title $score $max [join $reasons "; "] ok]
    }
    return $results
}

# Run CHECK (geometry, access, magic_drc, klayout_drc, layers, devices,
# lvs, sim:CORNER) on the context.
proc ::arlune::Measure {ctx check} {
    lassign [split $check :] name arg
    if {$name ni {geometry access magic_drc klayout_drc layers devices lvs sim}} {
        error "lab names unknown check '$check'" {} TOOLFAIL
    }
    if {$arg ne ""} {return [check::$name $ctx $arg]}
    check::$name $ctx
}

# Each limit {metric op value} is `actual op value`; a metric that could not
# be measured fails with the check's reason.
proc ::arlune::Judge {r limits} {
    set pass 0
    set reasons {}
    foreach l $limits {
        lassign $l metric op value
        set why ""
        if {[dict exists $r why $metric]} {set why [dict get $r why $metric]}
        if {![dict exists $r metrics $metric]} {
            set reason [expr {$why ne "" ? $why : "$metric could not be measured"}]
            if {$reason ni $reasons} {lappend reasons $reason}
            continue
        }
        set actual [dict get $r metrics $metric]
        if {[expr [list $actual] $op [list $value]]} {
            incr pass
        } else {
            lappend reasons "$metric = $actual, needs $op $value[expr {$why ne "" ? ": $why" : ""}]"
        }
    }
    list $pass [llength $limits] $reasons
}

# Copy the student's file, dropping GDS_* properties: with them Magic would
# stream some other GDS instead of what the student drew.
proc ::arlune::Copy {from to} {
    # a file saved on Windows: Magic wants plain newlines
    set t [string map {\r ""} [::arlune::slurp $from]]
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^\s*string\s+GDS_} $line]} continue
        lappend out $line
    }
    spit $to [join $out \n]
}

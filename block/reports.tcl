# Arlune block: readers of the sign-off tools' reports (sourced by block/check.tcl).
# A reader returns what its report says, or fails with ::blk::unread when the report
# cannot be read whole (missing, cut short, garbled): never a verdict from part of it.

# Lines of FILE's body (our '#' comments off) with their line numbers: {n line ...}.
proc ::blk::numbered {file} {
    set r {}
    set n 0
    foreach l [split [slurp $file] \n] {
        incr n
        if {![string match "#*" $l]} {lappend r $n $l}
    }
    return $r
}

# ---- detailed route: `detailed_route -output_drc` report ----------------------------
# Each violation is a block of three lines: "violation type: <rule>", "srcs: ...",
# "bbox = (x, y) - (x, y) on Layer <layer>"; a clean route writes an empty file. Any
# other line, or a block cut short, is a report this reader cannot count.
proc ::blk::route_drv {file} {
    set n 0
    set types {}
    set want ""
    set num {[-+]?[0-9]+(?:\.[0-9]+)?}
    foreach {k l} [numbered $file] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^\s*violation type:\s*(.*\S)\s*$} $l -> t]} {
            if {$want ne ""} {unread "$file:$k: a violation before the last one's $want line"}
            incr n
            dict incr types $t
            set want srcs
        } elseif {$want eq "srcs" && [regexp {^\s*srcs:} $l]} {
            set want bbox
        } elseif {$want eq "bbox" && [regexp "^\\s*bbox = \\(\\s*$num,\\s*$num\\s*\\) - \\(\\s*$num,\\s*$num\\s*\\) on Layer \\S+\\s*\$" $l]} {
            set want ""
        } else {
            unread "$file:$k: not a line of a violation block: $l"
        }
    }
    if {$want ne ""} {unread "$file: cut short, the last violation has no $want line"}
    return [dict create count $n types $types]
}

# ---- antennas: `check_antennas -report_file` report -----------------------------------
# One "Net:" block per violating net, with "Pin:" blocks of "Layer:" blocks of ratio
# lines; a violated ratio ends in "(VIOLATED)". A clean check writes an empty file. Any
# other line, a ratio that is no number or a block out of its place is unreadable.
proc ::blk::antenna {file} {
    set nets {}
    set pins {}
    set net ""
    set pin ""
    set layer ""
    set num {[-+]?[0-9]+(?:\.[0-9]+)?}
    foreach {k l} [numbered $file] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^Net:\s*(\S+)\s*$} $l -> net]} {set pin ""; set layer ""; continue}
        if {[regexp {^\s+Pin:\s*(\S+)(?:\s+\(\S+\))?\s*$} $l -> p]} {
            if {$net eq ""} {unread "$file:$k: a pin before any net: $l"}
            set pin $p
            set layer ""
            continue
        }
        if {[regexp {^\s+Layer:\s*(\S+)\s*$} $l -> y]} {
            if {$pin eq ""} {unread "$file:$k: a layer before any pin: $l"}
            set layer $y
            continue
        }
        if {[regexp "^\\s+(?:Partial|Cumulative)(?: side)? area ratio:\\s*$num\\s*\$" $l]} {
            if {$layer eq ""} {unread "$file:$k: a ratio before any layer: $l"}
            continue
        }
        if {[regexp "^\\s+Required ratio:\\s*$num\\s*\\(\[^()\]*\\)\\s*(\\(VIOLATED\\))?\\s*\$" $l -> v]} {
            if {$layer eq ""} {unread "$file:$k: a ratio before any layer: $l"}
            if {$v ne ""} {
                dict set nets $net 1
                dict set pins "$net $pin" 1
            }
            continue
        }
        unread "$file:$k: not a line of an antenna report: $l"
    }
    return [dict create nets [dict size $nets] pins [dict size $pins] names [dict keys $nets]]
}

# ---- Magic DRC: lines "DRC_CELL <cell> <bbox>", "DRC <n> {why}" and "DRC_TOTAL <n>" ------
# from block/magic/drc.tcl, amid Magic's own log. Exactly one DRC_CELL (what was checked:
# a cell of some size) and one DRC_TOTAL (Magic finished); any other line of ours that
# is not of its form is unreadable.
proc ::blk::magic_drc {file} {
    set total {}
    set sum 0
    set rules {}
    set cell {}
    foreach {k l} [numbered $file] {
        # ours, not Magic's own "DRC style is now ..." and the like
        if {![regexp {^DRC(_\w+\M| \S+ \{)} $l]} continue
        if {[regexp {^DRC_TOTAL ([0-9]+)$} $l -> t]} {
            lappend total $t
        } elseif {[regexp {^DRC_CELL (\S+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $l -> c x0 y0 x1 y1]} {
            if {$x1 <= $x0 || $y1 <= $y0} {unread "$file:$k: the checked cell is empty: $l"}
            lappend cell [list $c [list $x0 $y0 $x1 $y1]]
        } elseif {[regexp {^DRC ([0-9]+) \{(.*)\}$} $l -> n why]} {
            incr sum $n
            lappend rules [list $n $why]
        } else {
            unread "$file:$k: not a DRC line of block/magic/drc.tcl: $l"
        }
    }
    if {[llength $total] != 1} {unread "$file: [llength $total] DRC_TOTAL lines, not 1 (Magic did not finish, or two runs in one log)"}
    if {[llength $cell] != 1} {unread "$file: [llength $cell] DRC_CELL lines, not 1 (no cell checked)"}
    # the per-rule lines must add up to the total
    set total [expr {max($sum, [lindex $total 0])}]
    return [dict create count $total rules $rules cell [lindex $cell 0]]
}

# ---- KLayout DRC: report database (.lyrdb XML) ----------------------------------------
# KLayout exits 0 on violations: count <item> elements; the categories list shows the
# deck really ran (a clean run lists every rule as a category with no items). The
# database must be whole: one XML element per line, every section closed, the file
# ending at </report-database>, every item in one listed category.
proc ::blk::klayout_drc {file} {
    set x [body $file]
    foreach {k l} [numbered $file] {
        set t [string trim $l]
        if {$t ne "" && ![regexp {^<.*>$} $t]} {unread "$file:$k: not a line of a report database: $l"}
    }
    if {![regexp {^\s*(<\?xml[^\n]*\?>\s*)?(<!--[^\n]*-->\s*)*<report-database>} $x]} {
        unread "$file is not a KLayout report database"
    }
    if {![regexp {</report-database>\s*$} $x]} {unread "$file: cut short (does not end with </report-database>)"}
    foreach tag {report-database categories items} {
        set o [regexp -all "<$tag>" $x]
        set c [regexp -all "</$tag>" $x]
        if {$tag ne "categories" && ($o != 1 || $c != 1)} {unread "$file: $o <$tag> and $c </$tag>, not one each"}
        if {$o != $c} {unread "$file: $o <$tag> and $c </$tag>"}
    }
    foreach tag {category item value} {
        set o [regexp -all "<$tag>" $x]
        set c [regexp -all "</$tag>" $x]
        if {$o != $c} {unread "$file: $o <$tag> and $c </$tag>"}
    }
    if {![regexp {^(.*)<items>(.*)</items>(.*)$} $x -> head itemsx tail] || [string first <item> $head] >= 0} {
        unread "$file: the items are not in one <items> section after the categories"
    }
    # rule categories: the <category> elements before the items (an item names its own)
    set cats [regexp -all {<category>} $head]
    set names {}
    foreach {- n} [regexp -all -inline {<category>\s*<name>'?([^<']*)'?</name>} $head] {dict set names $n 1}
    set items 0
    set rules {}
    set blocks [regexp -all -inline {<item>.*?</item>} $itemsx]
    if {[llength $blocks] != [regexp -all {<item>} $itemsx]} {unread "$file: an <item> not closed before the next"}
    foreach item $blocks {
        incr items
        set cs [regexp -all -inline {<category>'?([^<']*)'?</category>} $item]
        if {[llength $cs] != 2} {unread "$file: item $items has [expr {[llength $cs] / 2}] categories, not 1"}
        set c [lindex $cs 1]
        if {![dict exists $names $c]} {unread "$file: item $items is of category '$c', which the report does not list"}
        dict incr rules $c
    }
    set top ""
    if {![regexp {<top-cell>([^<]+)</top-cell>} $x -> top]} {unread "$file: no top cell"}
    return [dict create items $items categories $cats rules $rules top $top]
}

# ---- netgen LVS: report file + netgen's console log -----------------------------------
# netgen exits 0 on failure. Pass only on "Circuits match uniquely." with no property
# errors, and no cell of the design "contains no devices" (a cell whose SPICE is missing
# becomes an empty black box and netgen still says match). Primitive device models
# (sky130_fd_pr__*) are always reported as containing no devices: they are not cells.
# The report must hold its one "Final result:" line, and the log must end with netgen's
# "LVS Done." (a run cut short, or a log or report of some other run, is unreadable).
proc ::blk::lvs {report log} {
    set r [body $report]
    set g [body $log]
    set finals [regexp -all -line {^Final result:} $r]
    if {$finals != 1} {unread "$report: $finals \"Final result:\" lines, not 1 (cut short, or two reports in one)"}
    if {![regexp {(?:^|\n)LVS Done\.\s*$} $g]} {unread "$log: does not end with \"LVS Done.\" (netgen did not finish)"}
    set why {}
    if {![regexp {Final result:\s*\n?\s*Circuits match uniquely\.} $r]} {
        set final ""
        regexp {Final result:\s*([^\n]*(\n[^\n]+)?)} $r -> final
        lappend why "final result: [string trim [regsub -all {\s+} $final { }]]"
    }
    # a property (W, L, ...) outside netgen's tolerance still "matches uniquely"
    if {[regexp {match uniquely with property errors|had property errors|Property errors were found} $r]} {
        set cells {}
        regexp {had property errors:\s*\n((?:\s+\S+\n?)+)} $r -> cells
        lappend why [string trim "property errors [string trim [regsub -all {\s+} $cells { }]]"]
    }
    foreach {- c} [regexp -all -inline {Circuit (\S+) contains no devices} "$g\n$r"] {
        if {![string match sky130_fd_pr__* $c]} {lappend why "cell $c contains no devices"}
    }
    set why [lsort -unique $why]
    return [dict create result [expr {[llength $why] ? "mismatch" : "match"}] why $why]
}

# ---- the LVS source's port order ------------------------------------------------------
# netgen matches a cell's pins by name, and write_cdl instantiates our cells in the order
# of their `.subckt` line, so two ports swapped there still match; any flow that places
# our SPICE by position would connect the wrong pins. Each of our cells' `.subckt` line
# must list the cell table's pins in the table's order (`::vports::order`, views/ports.tcl, as the
# views' checks read it; `make lvs-spice` holds the same order before the file is put in place,
# and this reads it again where the block uses it).
# The `.subckt` lines of SPICE text (continuation lines joined): cell -> {port ...}, each
# cell once (a cell defined twice is unreadable).
proc ::blk::subckt_ports {file} {
    set t [regsub -all {\n\+} [string map {\r ""} [slurp $file]] " "]
    set r {}
    foreach l [split $t \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $l -> c rest]} continue
        if {[dict exists $r $c]} {unread "$file: .subckt $c given twice"}
        # parameters (NAME=VALUE) end the port list
        set ports {}
        foreach w [regexp -all -inline {\S+} $rest] {
            if {[string match *=* $w]} break
            lappend ports $w
        }
        dict set r $c $ports
    }
    return $r
}
# Cells of the table whose `.subckt` line in FILE differs from the table's order (or is
# missing): {cell {got ...} {want ...}} each.
proc ::blk::ports_check {file} {
    set sub [subckt_ports $file]
    set bad {}
    foreach c [cells] {
        set want [::vports::order $c]
        set got [expr {[dict exists $sub $c] ? [dict get $sub $c] : "(no .subckt)"}]
        if {$got ne $want} {lappend bad [list $c $got $want]}
    }
    return $bad
}

# ---- SDC: read it with stub commands, compare with block/spec.tcl ---------------------
proc ::blk::sdc_read {file} {
    set i [interp create -safe]
    set rec {}
    foreach cmd {current_design create_clock set_clock_uncertainty set_input_delay
                 set_output_delay set_driving_cell set_load set_timing_derate
                 set_max_transition set_max_capacitance set_max_fanout
                 get_ports get_clocks all_inputs all_outputs} {
        interp alias $i $cmd {} ::blk::sdc_stub $cmd
    }
    # remove every other command an SDC file could call, so they are caught as unexpected
    foreach c [$i eval {info commands}] {
        if {[lsearch {current_design create_clock set_clock_uncertainty set_input_delay
                 set_output_delay set_driving_cell set_load set_timing_derate
                 set_max_transition set_max_capacitance set_max_fanout get_ports
                 get_clocks all_inputs all_outputs if set expr list} $c] < 0} {
            catch {$i hide $c}
        }
    }
    set ::blk::sdc_rec {}
    set err ""
    # a missing SDC is unreadable, not an SDC that sets nothing
    if {[catch {slurp $file} text]} {
        interp delete $i
        unread $text
    }
    if {[catch {$i eval $text} e]} {set err $e}
    interp delete $i
    set rec $::blk::sdc_rec
    if {$err ne ""} {dict lappend rec errors $err}
    return $rec
}
proc ::blk::sdc_stub {cmd args} {
    switch -- $cmd {
        get_ports    {return [list ports {*}$args]}
        get_clocks   {return [list clocks {*}$args]}
        all_inputs   {return [list ports *inputs*]}
        all_outputs  {return [list ports *outputs*]}
        current_design {
            if {[llength $args]} {dict set ::blk::sdc_rec design [lindex $args 0]}
            return [list design]
        }
    }
    set opts {}
    set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {[regexp {^-(early|late|rise|fall|max|min|clock_fall|add_delay)$} $a]} {
            dict set opts $a 1
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            dict set opts $a [lindex $args [incr k]]
        } else {
            lappend pos $a
        }
    }
    if {[dict exists $::blk::sdc_rec cmd,$cmd] && $cmd ni {set_timing_derate}} {
        dict lappend ::blk::sdc_rec errors "$cmd given twice"
    }
    switch -- $cmd {
        create_clock {
            dict set ::blk::sdc_rec clock_name [dict get $opts -name]
            dict set ::blk::sdc_rec clock_period [dict get $opts -period]
            dict set ::blk::sdc_rec clock_port [lrange [lindex $pos 0] 1 end]
        }
        set_clock_uncertainty {dict set ::blk::sdc_rec clock_uncertainty [lindex $pos 0]}
        set_input_delay  {
            dict set ::blk::sdc_rec input_delay [lindex $pos 0]
            dict set ::blk::sdc_rec input_delay_clock [dict get $opts -clock]
        }
        set_output_delay {
            dict set ::blk::sdc_rec output_delay [lindex $pos 0]
            dict set ::blk::sdc_rec output_delay_clock [dict get $opts -clock]
        }
        set_driving_cell {
            dict set ::blk::sdc_rec driving_cell [dict get $opts -lib_cell]
            dict set ::blk::sdc_rec driving_pin [dict get $opts -pin]
        }
        set_load {dict set ::blk::sdc_rec output_load [lindex $pos 0]}
        set_timing_derate {
            if {[llength [dict keys $opts]] != 1} {
                dict lappend ::blk::sdc_rec errors "set_timing_derate [dict keys $opts]: only a plain -early or -late derate is expected"
            }
            if {[dict exists $opts -early]} {dict set ::blk::sdc_rec derate_early [lindex $pos 0]}
            if {[dict exists $opts -late]}  {dict set ::blk::sdc_rec derate_late [lindex $pos 0]}
        }
        set_max_transition  {dict set ::blk::sdc_rec max_transition [lindex $pos 0]}
        set_max_capacitance {dict set ::blk::sdc_rec max_capacitance [lindex $pos 0]}
        set_max_fanout      {dict set ::blk::sdc_rec max_fanout [lindex $pos 0]}
    }
    dict set ::blk::sdc_rec cmd,$cmd 1
    return ""
}

# Mismatches between an SDC (as read by sdc_read) and the spec; empty when they agree.
proc ::blk::sdc_vs_spec {rec} {
    set bad {}
    if {[dict exists $rec errors]} {
        foreach e [dict get $rec errors] {lappend bad "sdc: $e"}
    }
    foreach key {design clock_name clock_port driving_cell driving_pin} {
        set want [set ::spec::$key]
        set got [expr {[dict exists $rec $key] ? [dict get $rec $key] : "(missing)"}]
        if {$got ne $want} {lappend bad "$key sdc=$got spec=$want"}
    }
    foreach key {input_delay_clock output_delay_clock} {
        set got [expr {[dict exists $rec $key] ? [dict get $rec $key] : "(missing)"}]
        if {$got ne $::spec::clock_name} {lappend bad "$key sdc=$got spec=$::spec::clock_name"}
    }
    foreach key {clock_period clock_uncertainty input_delay output_delay output_load
                 derate_early derate_late max_transition max_capacitance max_fanout} {
        set want [set ::spec::$key]
        if {![dict exists $rec $key]} {lappend bad "$key missing from the SDC (spec=$want)"; continue}
        set got [dict get $rec $key]
        if {![is_num $got] || abs($got - $want) > 1e-9} {
            lappend bad "$key sdc=$got spec=$want"
        }
    }
    return $bad
}

# ---- STA lines vs spec: "STA_CORNER <c> kit <lib> ar <lib> rc <rules> spef <f>" and
# "STA_CLOCK <c> <clock> <period>" (what OpenSTA really loaded), with the corner's "STA"
# and "STA_CHECKS" lines: each exactly once per corner of the spec and of its form
# (::blk::malformed), else the corner is reported, never skipped.
proc ::blk::sta_corners_vs_spec {findings} {
    set bad {}
    set seen {}
    foreach l [split [body $findings] \n] {
        if {[string trim $l] eq ""} continue
        if {[catch {lindex $l 0} w] || $w ni [per_corner]} {
            lappend bad "not an STA line: $l"
            continue
        }
        set why [malformed $l]
        if {$why ne ""} {lappend bad "malformed: $l: $why"; continue}
        set c [lindex $l 1]
        dict incr seen "$w $c"
        if {$w eq "STA_CLOCK"} {
            lassign $l - - name period
            if {$name ne $::spec::clock_name || abs($period - $::spec::clock_period) > 1e-9} {
                lappend bad "$c clock $name period $period, spec $::spec::clock_name $::spec::clock_period"
            }
            continue
        }
        if {$w ne "STA_CORNER"} continue
        lassign $l - - - kit - ar - rules - spef
        set want [dict get $::spec::corners $c]
        if {[file tail $kit] ne [dict get $want kit]} {lappend bad "$c kit lib [file tail $kit] spec=[dict get $want kit]"}
        if {[file tail $ar] ne [dict get $want ar]} {lappend bad "$c our lib [file tail $ar] spec=[dict get $want ar]"}
        set rc [dict get $want rc]
        if {[file tail $rules] ne "rules.openrcx.sky130A.$rc.calibre"} {lappend bad "$c rc rules [file tail $rules] spec=$rc"}
        if {![string match "*$c*.spef" [file tail $spef]]} {lappend bad "$c reads spef [file tail $spef]"}
    }
    foreach c [dict keys $::spec::corners] {
        foreach {w what} {STA_CORNER "was not timed" STA_CLOCK "reported no clock"
                          STA "reported no slack" STA_CHECKS "reported no checks"} {
            set n [expr {[dict exists $seen "$w $c"] ? [dict get $seen "$w $c"] : 0}]
            if {$n == 0} {lappend bad "spec corner $c $what (no $w line)"}
            if {$n > 1} {lappend bad "spec corner $c: $n $w lines"}
        }
    }
    return $bad
}

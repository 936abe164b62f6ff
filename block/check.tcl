# Arlune block: parsers and gates for every sign-off report (plain Tcl 8.6).
# Used by the step scripts (to print their finding lines), by block/block.mk and by
# tests/3*-block*.test (on the real reports and on the damaged ones in tests/cases/block/).
#   tclsh block/check.tcl KIND FILE...   prints the finding line(s) for one report:
#     route-drv RPT | antenna RPT | magic-drc LOG | klayout-drc LYRDB | lvs REPORT LOG |
#     sdc SDC | source SOURCE.v | census SOURCE.v DBDUMP | gate FINDINGS...
# Lines of a report starting with '#' are comments (our damaged cases say what they break).
set ::blk_dir [file dirname [file normalize [info script]]]
source [file join $::blk_dir spec.tcl]
# the library's cells come only from the cell table (cells.tcl at the top)
source [file join [file dirname $::blk_dir] grader arlune.tcl]
source [file join [file dirname $::blk_dir] grader cells.tcl]

namespace eval ::blk {
    variable min_ours 200      ;# the issue asks for >= 200 of our cells
    variable min_per_cell 100  ;# and every cell of the table routed, each this many times
    variable min_util 70.0     ;# and >= 70 % core utilisation
    # kit masters allowed in the routed block beside ours: the source's flops and what the
    # flow may add (CTS clock buffers, antenna diodes, taps, fill/decap); anything else
    # means the netlist was optimised (buffering, resizing)
    variable kit_masters {^sky130_fd_sc_hd__(dfxtp_1|clkbuf_\d+|diode_2|tapvpwrvgnd_1|fill_\d+|decap_\d+)$}
}

# Our cells, every one of the table's, in library order.
proc ::blk::cells {} {::arlune::cells::names}
proc ::blk::ours {master} {expr {$master in [cells]}}
proc ::blk::allowed {master} {
    variable kit_masters
    expr {[ours $master] || [regexp $kit_masters $master]}
}

proc ::blk::slurp {file} {
    set f [open $file]
    set d [read $f]
    close $f
    return $d
}

# Text of FILE without our '#' comment lines.
proc ::blk::body {file} {
    set keep {}
    foreach l [split [slurp $file] \n] {
        if {![string match "#*" $l]} {lappend keep $l}
    }
    return [join $keep \n]
}

# ---- detailed route: `detailed_route -output_drc` report ----------------------------
# Each violation is a "violation type: <rule>" block; a clean route writes an empty file.
proc ::blk::route_drv {file} {
    set n 0
    set types {}
    foreach l [split [body $file] \n] {
        if {[regexp {^\s*violation type:\s*(.*\S)} $l -> t]} {
            incr n
            dict incr types $t
        }
    }
    return [dict create count $n types $types]
}

# ---- antennas: `check_antennas -report_file` report -----------------------------------
# One "Net:" block per net, with "Pin:" blocks; a violated ratio ends in "(VIOLATED)".
proc ::blk::antenna {file} {
    set nets {}
    set pins {}
    set net ""
    set pin ""
    foreach l [split [body $file] \n] {
        if {[regexp {^\s*Net:\s*(\S+)} $l -> net]} {set pin ""; continue}
        if {[regexp {^\s*Pin:\s*(\S+)} $l -> pin]} continue
        if {[string match "*(VIOLATED)*" $l]} {
            dict set nets $net 1
            if {$pin ne ""} {dict set pins "$net $pin" 1}
        }
    }
    return [dict create nets [dict size $nets] pins [dict size $pins] names [dict keys $nets]]
}

# ---- Magic DRC: lines "DRC <n> {why}" and "DRC_TOTAL <n>" from block/magic/drc.tcl ----
proc ::blk::magic_drc {file} {
    set total ""
    set sum 0
    set rules {}
    set cell ""
    foreach l [split [body $file] \n] {
        if {[regexp {^DRC_TOTAL (\d+)$} $l -> total]} continue
        if {[regexp {^DRC_CELL (\S+) (.*)$} $l -> c bb]} {set cell [list $c $bb]; continue}
        if {[regexp {^DRC (\d+) \{(.*)\}$} $l -> n why]} {
            incr sum $n
            lappend rules [list $n $why]
        }
    }
    if {$total eq ""} {error "no DRC_TOTAL line in $file (Magic did not finish)"}
    # the per-rule lines must add up to the total
    if {$sum != $total} {set total [expr {max($sum, $total)}]}
    return [dict create count $total rules $rules cell $cell]
}

# ---- KLayout DRC: report database (.lyrdb XML) ----------------------------------------
# KLayout exits 0 on violations: count <item> elements; the categories list shows the
# deck really ran (a clean run lists every rule as a category with no items).
proc ::blk::klayout_drc {file} {
    set x [body $file]
    if {![regexp {<report-database>} $x]} {error "$file is not a KLayout report database"}
    # rule categories: the <category> elements before the items (an item names its own)
    set head [lindex [split [string map [list <items> \x01] $x] \x01] 0]
    set cats [regexp -all {<category>} $head]
    set items 0
    set rules {}
    if {[regexp {<items>(.*)</items>} $x -> itemsx]} {
        foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $itemsx] {
            incr items
            if {[regexp {<category>'?([^<']*)'?</category>} $item -> c]} {dict incr rules $c}
        }
    }
    set top ""
    regexp {<top-cell>([^<]*)</top-cell>} $x -> top
    return [dict create items $items categories $cats rules $rules top $top]
}

# ---- netgen LVS: report file + netgen's console log -----------------------------------
# netgen exits 0 on failure. Pass only on "Circuits match uniquely." with no property
# errors, and no cell of the design "contains no devices" (a cell whose SPICE is missing
# becomes an empty black box and netgen still says match). Primitive device models
# (sky130_fd_pr__*) are always reported as containing no devices: they are not cells.
proc ::blk::lvs {report log} {
    set r [body $report]
    set g [body $log]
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
    if {[catch {$i eval [slurp $file]} e]} {set err $e}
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
        if {![string is double -strict $got] || abs($got - $want) > 1e-9} {
            lappend bad "$key sdc=$got spec=$want"
        }
    }
    return $bad
}

# ---- STA lines vs spec: "STA_CORNER <c> kit <lib> ar <lib> rc <rules> spef <f>" and
# "STA_CLOCK <c> <clock> <period>" (what OpenSTA really loaded) --------------------------
proc ::blk::sta_corners_vs_spec {findings} {
    set bad {}
    set seen {}
    foreach l [split [body $findings] \n] {
        if {[regexp {^STA_CLOCK (\S+) (\S+) (\S+)$} $l -> c name period]} {
            if {$name ne $::spec::clock_name || abs($period - $::spec::clock_period) > 1e-9} {
                lappend bad "$c clock $name period $period, spec $::spec::clock_name $::spec::clock_period"
            }
            dict set clocked $c 1
            continue
        }
        if {![regexp {^STA_CORNER (\S+) kit (\S+) ar (\S+) rc (\S+) spef (\S+)$} $l -> c kit ar rules spef]} continue
        dict set seen $c 1
        if {![dict exists $::spec::corners $c]} {lappend bad "corner $c not in the spec"; continue}
        set want [dict get $::spec::corners $c]
        if {[file tail $kit] ne [dict get $want kit]} {lappend bad "$c kit lib [file tail $kit] spec=[dict get $want kit]"}
        if {[file tail $ar] ne [dict get $want ar]} {lappend bad "$c our lib [file tail $ar] spec=[dict get $want ar]"}
        set rc [dict get $want rc]
        if {[file tail $rules] ne "rules.openrcx.sky130A.$rc.calibre"} {lappend bad "$c rc rules [file tail $rules] spec=$rc"}
        if {![string match "*$c*.spef" [file tail $spef]]} {lappend bad "$c reads spef [file tail $spef]"}
    }
    foreach c [dict keys $::spec::corners] {
        if {![dict exists $seen $c]} {lappend bad "spec corner $c was not timed"}
        if {![info exists clocked] || ![dict exists $clocked $c]} {lappend bad "corner $c reported no clock"}
    }
    return $bad
}

# ---- census: source Verilog vs the routed database dump (block/census.tcl) ------------
# Source instances: {inst {master M pins {P net ...}}}; structural Verilog only.
proc ::blk::verilog_instances {file} {
    set t [regsub -all {//[^\n]*} [slurp $file] {}]
    set t [regsub -all {/\*.*?\*/} $t {}]
    set insts {}
    foreach st [split $t ";"] {
        set st [string trim [regsub -all {\s+} $st { }]]
        if {$st eq "" || [regexp {^(module|input|output|inout|wire|reg|assign|endmodule)\M} $st]} continue
        set st [regsub {^endmodule\s*} $st {}]
        if {![regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $st -> master inst conns]} continue
        set pins {}
        foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
            dict set pins $p $n
        }
        dict set insts $inst [dict create master $master pins $pins]
    }
    return $insts
}

# Ports of the source's module: {name direction ...}, buses bit by bit (din[0] ...).
proc ::blk::verilog_ports {file} {
    set t [regsub -all {//[^\n]*} [slurp $file] {}]
    set t [regsub -all {/\*.*?\*/} $t {}]
    set ports {}
    foreach st [split $t ";"] {
        set st [string trim [regsub -all {\s+} $st { }]]
        if {![regexp {^(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(.*)$} $st -> dir hi lo names]} continue
        foreach n [split $names ,] {
            set n [string trim $n]
            if {$hi eq ""} {dict set ports $n $dir; continue}
            for {set b [expr {min($hi, $lo)}]} {$b <= max($hi, $lo)} {incr b} {dict set ports "$n\[$b\]" $dir}
        }
    }
    return $ports
}

# ---- the source's own structure: what the generator promises --------------------------
# Pin directions of the kit masters the generator writes (ours come from the table).
namespace eval ::blk {
    variable kit_pins {sky130_fd_sc_hd__dfxtp_1 {CLK input D input Q output}}
}
proc ::blk::pin_dirs {master} {
    variable kit_pins
    if {[ours $master]} {
        set d {}
        foreach p [::arlune::cells::get $master inputs] {dict set d $p input}
        foreach p [::arlune::cells::get $master outputs] {dict set d $p output}
        return $d
    }
    if {[dict exists $kit_pins $master]} {return [dict get $kit_pins $master]}
    return ""
}

# The source netlist INSTS (as verilog_instances gives it) with its PORTS (verilog_ports):
# every net driven once (an output of a cell or an input port) and loaded (an input or an
# output port), no net but the clock past the spec's max fanout, no two inputs of one
# instance on one net, no loop through our (combinational) cells, every master and pin
# known. Returns a dict of counts (source_keys) plus `bad`, a list of reasons.
proc ::blk::source_check {insts ports} {
    set c [dict create unknown 0 undriven 0 multidriven 0 unloaded 0 fanout 0 shared 0 loops 0]
    set bad {}
    set drv {}
    set ld {}
    # our cells' combinational edges: net -> {inst ...} loaded, inst -> its output nets
    set loads {}
    set outs {}
    dict for {p dir} $ports {
        if {$dir in {input inout}} {dict lappend drv $p port}
        if {$dir in {output inout}} {dict lappend ld $p port}
    }
    dict for {inst d} $insts {
        set m [dict get $d master]
        set dirs [pin_dirs $m]
        if {![dict size $dirs]} {
            dict incr c unknown
            lappend bad "$inst: master $m of no known pins"
            continue
        }
        set seen {}
        dict for {p n} [dict get $d pins] {
            if {![dict exists $dirs $p]} {
                dict incr c unknown
                lappend bad "$inst: $m has no pin $p"
                continue
            }
            if {$n eq ""} continue
            if {[dict get $dirs $p] eq "output"} {
                dict lappend drv $n $inst/$p
                if {[ours $m]} {dict lappend outs $inst $n}
            } else {
                dict lappend ld $n $inst/$p
                if {[ours $m]} {dict lappend loads $n $inst}
                if {[dict exists $seen $n]} {
                    dict incr c shared
                    lappend bad "$inst: inputs [dict get $seen $n] and $p on one net $n"
                }
                dict set seen $n $p
            }
        }
    }
    foreach n [lsort -unique [concat [dict keys $drv] [dict keys $ld]]] {
        set nd [expr {[dict exists $drv $n] ? [llength [dict get $drv $n]] : 0}]
        set nl [expr {[dict exists $ld $n] ? [llength [dict get $ld $n]] : 0}]
        if {$nd == 0} {dict incr c undriven; lappend bad "net $n has no driver"}
        if {$nd > 1} {dict incr c multidriven; lappend bad "net $n has $nd drivers: [dict get $drv $n]"}
        if {$nl == 0} {dict incr c unloaded; lappend bad "net $n has no load"}
        # the clock port's net is CTS's to buffer
        if {$nl > $::spec::max_fanout && $n ne $::spec::clock_port} {
            dict incr c fanout
            lappend bad "net $n has $nl loads (spec max_fanout $::spec::max_fanout)"
        }
    }
    # loops: Tarjan's strongly connected components over our cells (inst -> inst through
    # the nets of its outputs); a component of two or more, or a cell loading itself, is a loop
    set succ {}
    dict for {inst ns} $outs {
        set s {}
        foreach n $ns {
            if {[dict exists $loads $n]} {lappend s {*}[dict get $loads $n]}
        }
        dict set succ $inst [lsort -unique $s]
    }
    foreach scc [scc $succ] {
        set v [lindex $scc 0]
        if {[llength $scc] > 1 || ([dict exists $succ $v] && $v in [dict get $succ $v])} {
            dict incr c loops
            lappend bad "combinational loop through [llength $scc] of our cells: [lrange [lsort $scc] 0 4]"
        }
    }
    dict set c bad $bad
    return $c
}
proc ::blk::source_keys {} {list unknown undriven multidriven unloaded fanout shared loops}

# Strongly connected components of the graph SUCC {node {successor ...} ...} (Tarjan's,
# iterative: a damaged netlist's loop may be as long as the whole block).
proc ::blk::scc {succ} {
    set index {}; set low {}; set on {}; set stack {}; set comps {}; set i 0
    foreach root [dict keys $succ] {
        if {[dict exists $index $root]} continue
        set work [list [list $root 0]]
        dict set index $root $i; dict set low $root $i; incr i
        lappend stack $root; dict set on $root 1
        while {[llength $work]} {
            lassign [lindex $work end] v k
            set ss [expr {[dict exists $succ $v] ? [dict get $succ $v] : {}}]
            if {$k < [llength $ss]} {
                lset work end 1 [expr {$k + 1}]
                set w [lindex $ss $k]
                if {![dict exists $index $w]} {
                    dict set index $w $i; dict set low $w $i; incr i
                    lappend stack $w; dict set on $w 1
                    lappend work [list $w 0]
                } elseif {[dict exists $on $w]} {
                    dict set low $v [expr {min([dict get $low $v], [dict get $index $w])}]
                }
                continue
            }
            set work [lrange $work 0 end-1]
            if {[llength $work]} {
                set u [lindex $work end 0]
                dict set low $u [expr {min([dict get $low $u], [dict get $low $v])}]
            }
            if {[dict get $low $v] == [dict get $index $v]} {
                set comp {}
                while 1 {
                    set w [lindex $stack end]
                    set stack [lrange $stack 0 end-1]
                    dict unset on $w
                    lappend comp $w
                    if {$w eq $v} break
                }
                lappend comps $comp
            }
        }
    }
    return $comps
}

# DB dump lines: "INST <name> <master> <pin> <net> ..." and "NET <name> <drivers> <loads>".
proc ::blk::census_dump {file} {
    set insts {}
    set nets {}
    foreach l [split [body $file] \n] {
        if {[regexp {^INST (\S+) (\S+)(.*)$} $l -> inst master rest]} {
            set pins {}
            foreach {p n} [string trim $rest] {dict set pins $p $n}
            dict set insts $inst [dict create master $master pins $pins]
        } elseif {[regexp {^NET (\S+) (\d+) (\d+)$} $l -> n d ld]} {
            dict set nets $n [list $d $ld]
        }
    }
    return [dict create insts $insts nets $nets]
}

# The signal pins of our cell M as the table gives them (inputs, then outputs), sorted.
proc ::blk::signal_pins {m} {
    lsort [concat [::arlune::cells::get $m inputs] [::arlune::cells::get $m outputs]]
}

# Source vs routed database. Our instances (any master of the table) must be routed with
# their source master and connections, each input driven and each output loaded; the
# source's kit instances (flops) must be there with their master. `pins` counts our
# instances whose source or routed pins are not exactly the table's inputs and outputs,
# each on a net (a pin left out or open on either side; a multi-input cell has every
# input wired). `cells` counts the routed instances per master of the table (0 for a
# cell not routed at all).
proc ::blk::census {source dump} {
    set src [verilog_instances $source]
    set db [census_dump $dump]
    set dbi [dict get $db insts]
    set nets [dict get $db nets]
    set c [dict create source 0 routed 0 missing 0 master 0 conn 0 pins 0 extra 0 undriven 0 unloaded 0 kit_missing 0]
    set bad {}
    dict for {inst d} $src {
        set m [dict get $d master]
        if {![ours $m]} {
            if {![dict exists $dbi $inst] || [dict get $dbi $inst master] ne $m} {
                dict incr c kit_missing
                lappend bad "$inst ($m) missing or changed in the routed database"
            }
            continue
        }
        dict incr c source
        if {![dict exists $dbi $inst]} {
            dict incr c missing
            lappend bad "$inst missing from the routed database"
            continue
        }
        set r [dict get $dbi $inst]
        # a swap to another of our own cells is still a changed netlist
        if {[dict get $r master] ne $m} {
            dict incr c master
            lappend bad "$inst master [dict get $r master], source $m"
            continue
        }
        set sp [dict get $d pins]
        set rp [dict get $r pins]
        if {[lsort -stride 2 $sp] ne [lsort -stride 2 $rp]} {
            dict incr c conn
            lappend bad "$inst connections $rp, source $sp"
        }
        set want [signal_pins $m]
        set short {}
        foreach {side ps} [list source $sp routed $rp] {
            set open [dict keys [dict filter $ps value {}]]
            lappend open {*}[dict keys [dict filter $ps value -]]
            if {[lsort [dict keys $ps]] ne $want || [llength $open]} {
                lappend short "$side pins [lsort [dict keys $ps]] (open: [lsort -unique $open])"
            }
        }
        if {[llength $short]} {
            dict incr c pins
            lappend bad "$inst [join $short {, }], table $want"
        }
        foreach {k col what} {inputs 0 driver outputs 1 load} {
            foreach p [::arlune::cells::get $m $k] {
                if {![dict exists $rp $p]} continue
                set n [dict get $rp $p]
                if {![dict exists $nets $n] || [lindex [dict get $nets $n] $col] < 1} {
                    dict incr c [expr {$col ? "unloaded" : "undriven"}]
                    lappend bad "$inst/$p net $n has no $what"
                }
            }
        }
    }
    set cells {}
    foreach m [cells] {dict set cells $m 0}
    dict for {inst r} $dbi {
        set m [dict get $r master]
        if {![ours $m]} continue
        dict incr c routed
        dict incr cells $m
        if {![dict exists $src $inst]} {
            dict incr c extra
            lappend bad "$inst ($m) in the routed database but not in the source"
        }
    }
    dict set c cells $cells
    dict set c bad $bad
    return $c
}

# The census line's keys, in print order.
proc ::blk::census_keys {} {
    list source routed missing master conn pins extra undriven unloaded kit_missing cells
}

# Why a census (dict of a CENSUS line) fails its gate: empty when it passes.
proc ::blk::census_short {d} {
    variable min_ours
    variable min_per_cell
    set why {}
    foreach k [census_keys] {
        if {![dict exists $d $k]} {lappend why "no $k"}
    }
    if {[llength $why]} {return $why}
    if {[dict get $d source] < $min_ours} {lappend why "source [dict get $d source] < $min_ours"}
    if {[dict get $d routed] != [dict get $d source]} {
        lappend why "routed [dict get $d routed] != source [dict get $d source]"
    }
    foreach k {missing master conn pins extra undriven unloaded kit_missing} {
        if {[dict get $d $k] != 0} {lappend why "$k [dict get $d $k]"}
    }
    # every cell of the table, not only those the run happened to hold
    foreach m [cells] {
        set n [expr {[dict exists $d cells $m] ? [dict get $d cells $m] : 0}]
        if {$n < $min_per_cell} {lappend why "$m $n < $min_per_cell"}
    }
    return $why
}

# ---- findings -> failures (what each gate requires) ------------------------------------
# The lines every full gate needs (block-gate): a step that printed nothing must not pass.
proc ::blk::gate_required {} {
    list ROUTE_DRV ANTENNA UTIL CELLS DRC_TOTAL KLAYOUT_DRC LVS STA STA_CHECKS SOURCE CENSUS SDC_CHECKED
}
# The required words missing from TEXT.
proc ::blk::gate_missing {text} {
    set seen {}
    foreach l [split $text \n] {dict set seen [lindex $l 0] 1}
    lmap w [gate_required] {expr {[dict exists $seen $w] ? [continue] : $w}}
}

# FINDINGS: text of one or more findings files. Returns a list of failures.
proc ::blk::gate {text} {
    variable min_util
    set fail {}
    set seen {}
    foreach l [split $text \n] {
        set w [lindex $l 0]
        if {$w eq "" || [string match "#*" $w]} continue
        dict set seen $w 1
        switch -- $w {
            UTIL       {if {[lindex $l 1] < $min_util} {lappend fail $l}}
            CELLS      {if {![allowed [lindex $l 1]]} {lappend fail $l}}
            ROUTE_DRV  {if {[lindex $l 1] != 0} {lappend fail $l}}
            ANTENNA    {if {[lindex $l 1] != 0} {lappend fail $l}}
            DRC_TOTAL  {if {[lindex $l 1] != 0} {lappend fail "Magic $l"}}
            KLAYOUT_DRC {
                # KLAYOUT_DRC <items> categories <n>
                if {[lindex $l 1] != 0 || [lindex $l 3] < 1} {lappend fail $l}
            }
            LVS        {if {[lindex $l 1] ne "match"} {lappend fail $l}}
            STA        {
                # STA <corner> setup <wns> hold <wns>
                if {[lindex $l 3] < 0 || [lindex $l 5] < 0} {lappend fail $l}
            }
            STA_CHECKS {
                # STA_CHECKS <corner> slew <n> cap <n> fanout <n> unconstrained <n> unannotated <n>
                foreach {k v} [lrange $l 2 end] {if {$v != 0} {lappend fail $l; break}}
            }
            SOURCE     {
                # SOURCE unknown <n> undriven <n> ... loops <n>
                foreach {k v} [lrange $l 1 end] {if {$v != 0} {lappend fail $l; break}}
            }
            CENSUS     {
                # CENSUS source <n> routed <n> missing <n> ... cells {<master> <n> ...}
                if {[llength [census_short [lrange $l 1 end]]]} {lappend fail $l}
            }
            SPEC       {lappend fail $l}
        }
    }
    return $fail
}

# ---- command line ---------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set args [lassign $argv kind]
    switch -- $kind {
        route-drv {
            set r [::blk::route_drv [lindex $args 0]]
            puts "ROUTE_DRV [dict get $r count]"
            dict for {t n} [dict get $r types] {puts "ROUTE_DRV_TYPE $n {$t}"}
        }
        antenna {
            set r [::blk::antenna [lindex $args 0]]
            puts "ANTENNA [dict get $r nets] pins [dict get $r pins]"
        }
        magic-drc {
            set r [::blk::magic_drc [lindex $args 0]]
            foreach rule [dict get $r rules] {puts "DRC [lindex $rule 0] {[lindex $rule 1]}"}
            puts "DRC_TOTAL [dict get $r count]"
        }
        klayout-drc {
            set r [::blk::klayout_drc [lindex $args 0]]
            dict for {c n} [dict get $r rules] {puts "KLAYOUT_RULE $n {$c}"}
            puts "KLAYOUT_DRC [dict get $r items] categories [dict get $r categories]"
        }
        lvs {
            set r [::blk::lvs {*}$args]
            puts "LVS [dict get $r result] {[join [dict get $r why] {; }]}"
        }
        sdc {
            foreach b [::blk::sdc_vs_spec [::blk::sdc_read [lindex $args 0]]] {puts "SPEC sdc {$b}"}
            puts "SDC_CHECKED [lindex $args 0]"
        }
        sta-corners {
            foreach b [::blk::sta_corners_vs_spec [lindex $args 0]] {puts "SPEC corner {$b}"}
        }
        source {
            set f [lindex $args 0]
            set r [::blk::source_check [::blk::verilog_instances $f] [::blk::verilog_ports $f]]
            set line SOURCE
            foreach k [::blk::source_keys] {lappend line $k [dict get $r $k]}
            puts $line
            foreach b [lrange [dict get $r bad] 0 19] {puts "SOURCE_BAD {$b}"}
        }
        census {
            set r [::blk::census {*}$args]
            set line CENSUS
            foreach k [::blk::census_keys] {lappend line $k [dict get $r $k]}
            puts $line
            foreach b [lrange [dict get $r bad] 0 19] {puts "CENSUS_BAD {$b}"}
        }
        gate {
            set text ""
            foreach f $args {append text [::blk::slurp $f] \n}
            set fail [::blk::gate $text]
            foreach w [::blk::gate_missing $text] {lappend fail "MISSING $w (no such finding line)"}
            foreach f $fail {puts "FAIL $f"}
            puts "GATE [expr {[llength $fail] ? "fail" : "pass"}] [llength $fail]"
            exit [expr {[llength $fail] ? 1 : 0}]
        }
        default {puts stderr "usage: tclsh block/check.tcl KIND FILE..."; exit 2}
    }
}

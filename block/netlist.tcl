# Arlune block: the source netlist's structure and the census of the routed database
# (sourced by block/check.tcl).

# ---- the source Verilog (structural: what block/gen_verilog.tcl writes) ---------------
# Its statements (comments off), each checked: first the module header, then
# declarations (input/output/inout/wire, an optional [N:M] range, names) and instances
# `MASTER INST (.PIN(NET), ...)`, then endmodule. Anything else (an assign, a range that
# is no number, connections that do not parse, a pin or instance given twice, text after
# endmodule, no instance at all) is unreadable. Returns {kind ...} per statement:
# {decl DIR HI LO NAMES} (HI, LO empty without a range) and {inst MASTER NAME PINS}.
proc ::blk::verilog_statements {file} {
    set t [regsub -all {//[^\n]*} [slurp $file] {}]
    set t [regsub -all {/\*.*?\*/} $t {}]
    set sts {}
    foreach st [split $t ";"] {
        set st [string trim [regsub -all {\s+} $st { }]]
        if {$st ne ""} {lappend sts $st}
    }
    set id {[A-Za-z_][A-Za-z0-9_$]*}
    if {![llength $sts] || ![regexp "^module $id ?\\(\[^()\]*\\)\$" [lindex $sts 0]]} {
        unread "$file: no module header"
    }
    if {[lindex $sts end] ne "endmodule"} {unread "$file: does not end with endmodule (cut short?)"}
    set r {}
    set names {}
    foreach st [lrange $sts 1 end-1] {
        if {[regexp "^(input|output|inout|wire) (?:\\\[(\[0-9\]+):(\[0-9\]+)\\\] ?)?(${id}(?: ?, ?${id})*)\$" $st -> dir hi lo ns]} {
            lappend r [list decl $dir $hi $lo [regexp -all -inline {[^ ,]+} $ns]]
            continue
        }
        if {![regexp "^($id) (\\\\\\S+|$id) ?\\((.*)\\)\$" $st -> master inst conns]} {
            unread "$file: not a statement of a structural netlist: [string range $st 0 79]"
        }
        if {[dict exists $names $inst]} {unread "$file: instance $inst given twice"}
        dict set names $inst 1
        set pins {}
        set rest [string trim $conns]
        while {$rest ne ""} {
            if {![regexp {^\.(\w+) ?\( ?([^() ,]*) ?\) ?(?:, ?|$)(.*)$} $rest -> p n rest]} {
                unread "$file: instance $inst: connections that do not parse: [string range $rest 0 79]"
            }
            if {[dict exists $pins $p]} {unread "$file: instance $inst: pin $p given twice"}
            dict set pins $p $n
        }
        lappend r [list inst $master $inst $pins]
    }
    if {![llength [lsearch -all -index 0 $r inst]]} {unread "$file: no instance"}
    return $r
}

# Source instances: {inst {master M pins {P net ...}}}.
proc ::blk::verilog_instances {file} {
    set insts {}
    foreach s [verilog_statements $file] {
        if {[lindex $s 0] ne "inst"} continue
        lassign $s - master inst pins
        dict set insts $inst [dict create master $master pins $pins]
    }
    return $insts
}

# Ports of the source's module: {name direction ...}, buses bit by bit (din[0] ...).
proc ::blk::verilog_ports {file} {
    set ports {}
    foreach s [verilog_statements $file] {
        lassign $s kind dir hi lo names
        if {$kind ne "decl" || $dir eq "wire"} continue
        foreach n $names {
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

# DB dump lines: "INST <name> <master> <pin> <net> ..." and "NET <name> <drivers> <loads>"
# (block/census.tcl). Any other line, an odd pin list, a count that is no count, a name
# given twice, or a dump with no INST or no NET line is unreadable.
proc ::blk::census_dump {file} {
    set insts {}
    set nets {}
    foreach {k l} [numbered $file] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^INST (\S+) (\S+)((?: \S+ \S+)*)$} $l -> inst master rest]} {
            if {[dict exists $insts $inst]} {unread "$file:$k: instance $inst given twice"}
            set pins {}
            foreach {p n} [string trim $rest] {dict set pins $p $n}
            dict set insts $inst [dict create master $master pins $pins]
        } elseif {[regexp {^NET (\S+) ([0-9]+) ([0-9]+)$} $l -> n d ld]} {
            if {[dict exists $nets $n]} {unread "$file:$k: net $n given twice"}
            dict set nets $n [list $d $ld]
        } else {
            unread "$file:$k: not an INST or NET line: $l"
        }
    }
    if {![dict size $insts] || ![dict size $nets]} {
        unread "$file: [dict size $insts] INST and [dict size $nets] NET lines (the dump is cut short or empty)"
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
    if {[catch {dict size $d}]} {return [list "not a list of keys and counts: $d"]}
    foreach k [census_keys] {
        if {![dict exists $d $k]} {
            lappend why "no $k"
        } elseif {$k ne "cells" && ![is_count [dict get $d $k]]} {
            lappend why "$k '[dict get $d $k]' is no count"
        }
    }
    if {![llength $why] && [catch {dict size [dict get $d cells]}]} {lappend why "cells is no list of master and count"}
    if {![llength $why]} {
        dict for {m n} [dict get $d cells] {if {![is_count $n]} {lappend why "cells: $m '$n' is no count"}}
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

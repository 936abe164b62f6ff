# Arlune Liberty characteriser: extracted layout -> ngspice -> NLDM tables.
#
#   tclsh char/char.tcl ?-cells LIST? ?-corners LIST? ?-out DIR? ?-build DIR?
#                       ?-jobs N? ?-library NAME? ?-method fast|reference?
#                       ?-points {{I J} ...}?
#
# Writes DIR/<library>__<corner>.lib for every corner (default: our library's
# cells, CI corners tt_025C_1v80 ss_100C_1v60, out views/lib, build build/char).
#
# Method (see char/README.md for the conventions):
#  * the layout is copied into the build folder and extracted with the shared
#    grader/magic/extract.tcl (ARLUNE_MODE=sim: R and C parasitics); the area
#    comes from the layout's FIXED_BBOX (char/magic/area.tcl);
#  * segments of (corner, arc, side-input state, slews) packed into ngspice
#    decks as the method says (methods below); a deck loads the corner's
#    models once and runs its points with `alter`; each (slew, load) point is
#    two `tran`s, each from the DC state: the input rising, then falling;
#  * thresholds are the kit's: delays 50 % in -> 50 % out, transitions 20-80 %
#    (slew_derate 1.0), input ramps linear with a 20-80 % time equal to the
#    table index (full ramp = slew / 0.6);
#  * internal energy per edge = energy drawn from the supply pins (VPWR, VPB)
#    over the edge's window minus C_load*vdd^2/2 (switching_power_split_model,
#    as the kit's tables);
#  * leakage per `when` state from operating points: sum over supply pins of
#    vdd * current; split into drain-body (current entering VPB plus current
#    leaving VNB, times vdd) and channel (the rest); each pin's current is
#    read where that pin is the 0 V reference (see leak_lines);
#  * pin capacitance = charge the input source delivers over the full rising
#    (falling) edge / vdd, at the grid's middle slew with its smallest load.
package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] grader]
package require arlune

namespace eval ::char {
    variable dir  [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable lib_spice [file join $pdk_root $pdk libs.tech combined sky130.lib.spice]
    variable maxpar 3
    variable chunks {}      ;# slew chunks per (arc, state); {} = enough decks for 2 rounds of maxpar
    variable verbose 1
    # The two methods (char/README.md, Methods).  `fast` is the default;
    # `reference` is the method the tables were first made with, kept to
    # hold the default to it (make lib-reference, tests/21-liberty.test).
    #   models   full: the kit's combined library; reduced: the corner's
    #            parameters and the netlist's devices only (grader/models.tcl)
    #   netlist  merged: the R-C netlist of grader/rcmerge.tcl; reduced:
    #            each pair of signal nets' coupling on one pair of nodes
    #            (::arlune::rc::reduce)
    #   options  the timing decks' .option line (the leakage deck's is
    #            `options` below, whatever the method)
    #   tmax     the time step's cap: {div D cap C}: the output's rough RC
    #            (tau, see window) / D, never above C
    #   measure  linear: output crossings by ngspice's meas (the straight
    #            line between two time points); cubic: on the cubic through
    #            four (crossing_cubic)
    #   idle     pulse width and period of an input held at one level (a
    #            pulse's corners are breakpoints, where the step restarts
    #            small: 1n 2n put 16 steps into every ns of a window)
    #   decks    packed: decks of at most pack_points points; job: one deck
    #            per cell, corner and job (maxpar)
    variable method fast
    variable methods {
        reference {
            models full netlist merged
            options "reltol=1e-4 abstol=1e-15 chgtol=1e-18 itl1=1000"
            tmax {div 50.0 cap 200e-12} measure linear idle {1n 2n} decks packed
        }
        fast {
            models reduced netlist reduced
            options "reltol=1e-4 abstol=1e-12 chgtol=1e-18 itl1=1000 trtol=4 noopiter"
            tmax {div 10.0 cap 1e-8} measure cubic idle {1 2} decks job
        }
    }
    # pin capacitance window: from the start of the input ramp to its end
    # plus this (a stacked cell's floating mid node keeps pulling a little
    # charge for ns; the window is part of the definition)
    variable cap_after 1e-9
    # gmin comes from the corner (corners.tcl): ngspice's default 1e-12 S across
    # every junction would add vdd*1e-12 A of fake leakage (1.8 pA at tt, more
    # than a minimum cell's real leakage). itl1: with gmin that small the
    # operating points need more DC iterations (a deck whose output says a
    # source stepping failed is an error, see parse_out).
    variable options "reltol=1e-4 abstol=1e-15 chgtol=1e-18 itl1=1000"
    # the timing decks' linear solver: KLU takes half the time of the
    # default on an R-C extraction (tables equal to 0.1 %), but at gmin
    # 1e-18 it let a six-cell circuit's operating points fail where the
    # default found them: the leakage deck keeps the default
    variable tran_options "klu"
    # points per timing deck (about 2 minutes of a lab 2 cell)
    variable pack_points 100
    variable packlim 100
    # cell dicts made from the table's rows (::char::cell)
    variable cellcache {}
    # grid points {i j} to simulate ({} = all): a datasheet needs its stated
    # point and the capacitance point only; the Liberty writer refuses a
    # result that lacks any point
    variable points {}
}
source [file join $::char::dir corners.tcl]
source [file join $::char::dir liberty.tcl]

proc ::char::log {msg} {
    variable verbose
    if {$verbose} {puts stderr "char: $msg"}
}

# Setting KEY of the method in use (methods).
proc ::char::m {key} {
    variable methods; variable method
    if {![dict exists $methods $method]} {error "char: unknown method $method (one of: [dict keys $methods])"}
    dict get $methods $method $key
}

# ---------------------------------------------------------------- cell data

# The library's name, from the cell table (cells.tcl).
proc ::char::library {} {dict get [::arlune::cells::table] library}

# The characteriser's dict of one cell, ours or a kit peer, made from its row
# of the cell table:
#   mag       layout (absolute)          pins   ports in the table's order
#   inputs    logic input pins           output the single output pin
#   function  Liberty function of the output ("!A", "!(A&B)", ...)
#   when      leakage states ({} = every input combination)
#   pg        pg pins: name {pg_type rail related-bias-pin} (corners.tcl's pg_roles)
#   slews loads  the table grid          footprint, peer
#   rdrive    rough output resistance (ohm) that only sizes the simulation
#             windows (too small a value is caught by the settle check)
proc ::char::cell {name} {
    variable cellcache
    if {[dict exists $cellcache $name]} {return [dict get $cellcache $name]}
    if {[catch {::arlune::cells::get $name} row]} {error "char: unknown cell $name (not in the cell table cells.tcl)"}
    lassign [dict get $row function] out func
    if {[llength [dict get $row outputs]] != 1} {error "char: $name has outputs {[dict get $row outputs]}; one output only"}
    lassign [::arlune::cells::grid $name] slews loads
    set net [::arlune::cells::net $name]
    set c [dict create mag [expr {[llength $net] ? "" : [::arlune::cells::layout $name]}] net $net \
               pins [dict keys [dict get $row pins]] \
               inputs [dict get $row inputs] output $out function $func when {} \
               pg [pg_of $name [dict get $row pins]] footprint [dict get $row footprint] \
               slews $slews loads $loads rdrive [dict get $row rdrive] \
               peer [expr {[dict exists $row peer] ? [dict get $row peer] : ""}]]
    dict set cellcache $name $c
    return $c
}

# pg pins of a cell from its pin roles (ROLES: {pin role ...}), in port order.
proc ::char::pg_of {name roles} {
    variable pg_roles
    set byrole {}
    foreach {p r} $roles {dict lappend byrole $r $p}
    set pg {}
    foreach {p r} $roles {
        if {![dict exists $pg_roles $r]} continue
        lassign [dict get $pg_roles $r] type rail brole
        set bias {}
        if {$brole ne "" && [dict exists $byrole $brole]} {
            set bias [dict get $byrole $brole]
            if {[llength $bias] != 1} {error "char: $name has $brole pins {$bias}: which biases $p?"}
        }
        dict set pg $p [list $type $rail [lindex $bias 0]]
    }
    return $pg
}

proc ::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {error "char: unknown corner $name (see char/corners.tcl)"}
    return [dict get $corners $name]
}

# Evaluate a Liberty function (! & * | + ^ parentheses) for ASSIGN (pin -> 0/1).
proc ::char::fn_eval {func assign} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|\S} $func] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {![dict exists $assign $tok]} {error "char: function '$func' uses unknown pin $tok"}
            append e [expr {[dict get $assign $tok] ? 1 : 0}]
        } else {
            switch -- $tok {
                ! {append e "!"}
                & - * {append e " && "}
                | - + {append e " || "}
                ^ {append e " ^ "}
                ( - ) {append e $tok}
                default {error "char: cannot read '$tok' in function '$func'"}
            }
        }
    }
    return [expr "($e) ? 1 : 0"]
}

# All 0/1 assignments of PINS, as dicts, in binary order (first pin slowest).
proc ::char::assignments {pins} {
    set r [list [dict create]]
    foreach p $pins {
        set n {}
        foreach a $r {
            lappend n [dict set a $p 0]
            lappend n [dict set a $p 1]
        }
        set r $n
    }
    return $r
}

# Liberty "when" string of an assignment ("!A&B"); "" for none.
proc ::char::when_string {assign} {
    set t {}
    dict for {p v} $assign {lappend t [expr {$v ? $p : "!$p"}]}
    return [join $t &]
}

# Timing arcs of a cell: list of dicts {pin P groups {{sense S when W states {ASSIGN...}}...}}
# A pin whose arcs are all of one sense gets one timing group (tables are the
# worst case over the side-input states that sensitise it); a non-unate pin
# gets one group per side-input state, with a `when`.
proc ::char::arcs {name} {
    set c [cell $name]
    set f [dict get $c function]
    set ins [dict get $c inputs]
    set res {}
    foreach p $ins {
        set others [lsearch -all -inline -exact -not $ins $p]
        set st {}
        foreach a [assignments $others] {
            set f0 [fn_eval $f [dict merge $a [dict create $p 0]]]
            set f1 [fn_eval $f [dict merge $a [dict create $p 1]]]
            if {$f0 != $f1} {
                lappend st [list $a [expr {$f1 ? "positive_unate" : "negative_unate"}]]
            }
        }
        if {![llength $st]} continue
        set senses [lsort -unique [lmap s $st {lindex $s 1}]]
        set groups {}
        if {[llength $senses] == 1} {
            lappend groups [dict create sense [lindex $senses 0] when "" \
                                states [lmap s $st {lindex $s 0}]]
        } else {
            foreach s $st {
                lappend groups [dict create sense [lindex $s 1] \
                                    when [when_string [lindex $s 0]] states [list [lindex $s 0]]]
            }
        }
        lappend res [dict create pin $p groups $groups]
    }
    return $res
}

# Leakage states: list of {when ASSIGN} (every `when` must name one input vector).
proc ::char::leak_states {name} {
    set c [cell $name]
    set ins [dict get $c inputs]
    set whens [dict get $c when]
    if {![llength $whens]} {
        foreach a [assignments $ins] {lappend whens [when_string $a]}
    }
    set r {}
    foreach w $whens {
        set m {}
        foreach a [assignments $ins] {
            if {[fn_eval $w $a]} {lappend m $a}
        }
        if {[llength $m] != 1} {error "char: leakage state '$w' of $name is not one input vector"}
        lappend r [list $w [lindex $m 0]]
    }
    return $r
}

# ---------------------------------------------------------------- extraction

# Run a Magic batch script in DIR with env vars ARLUNE_* (the grader's runner).
proc ::char::run_magic {dir script args} {
    ::arlune::magic $dir magic.log [file normalize $script] $args
}

# Extract NAME into BDIR/extract/NAME; returns dict {spice FILE area A ports {...} ndev N}.
proc ::char::extract {name bdir} {
    variable root; variable dir
    if {[llength [dict get [cell $name] net]]} {return [extract_net $name $bdir]}
    set src [dict get [cell $name] mag]
    if {![file exists $src]} {error "char: layout of $name not found: $src"}
    set d [file join $bdir extract $name]
    file delete -force $d
    file mkdir $d
    file copy $src [file join $d $name.mag]
    set t0 [clock milliseconds]
    set out [run_magic $d [file join $root grader magic extract.tcl] ARLUNE_CELL $name ARLUNE_MODE sim]
    if {![regexp -line {^EXTRACT (\d+) (\S+)$} $out -> ndev sp]} {
        error "char: extraction of $name failed:\n$out"
    }
    if {$ndev < 1} {error "char: extraction of $name found no devices"}
    set out [run_magic $d [file join $dir magic area.tcl] ARLUNE_CELL $name]
    if {![regexp -line {^AREA (\S+) (\S+) (\S+) (\S+)$} $out -> area w h asrc]} {
        error "char: area of $name not found:\n$out"
    }
    if {$asrc ne "FIXED_BBOX"} {log "warning: $name has no FIXED_BBOX; area from its bounding box"}
    set spice [file join $d $sp]
    log [format "cost %s extraction %.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ports [subckt_ports $spice $name]
    set want [lsort [dict get [cell $name] pins]]
    if {[lsort $ports] ne $want} {
        error "char: extracted $name has ports {$ports}, expected {$want}"
    }
    return [dict create spice [netlist $name $spice] area [format %.4f $area] ports $ports ndev $ndev]
}

# The netlist the decks simulate: extraction SPICE as it is (netlist merged),
# or its reduction (::arlune::rc::reduce) beside it, held to the C-only
# extraction's capacitance per net and per pair of nets (::arlune::rc::check).
proc ::char::netlist {name spice} {
    if {[m netlist] eq "merged"} {return $spice}
    set conly [file rootname $spice].conly.spice
    if {![file exists $conly]} {error "char: no C-only extraction $conly of $name"}
    set ct [::arlune::slurp $conly]
    set t [::arlune::rc::reduce [::arlune::slurp $spice] $ct]
    set bad [lsearch -all -inline -not -glob [::arlune::rc::check $t $ct] {* PASS}]
    if {[llength $bad]} {error "char: the reduced netlist of $name does not keep the C-only capacitance: [join $bad {; }]"}
    set f [file rootname $spice].reduced.spice
    ::arlune::spit $f $t\n
    return $f
}

# A row made of kit cells (the table's net): each kit cell extracted from
# its own layout as ours are (extract.tcl, sim), and a subcircuit NAME that
# joins them by ideal wires, the supply and well pins on NAME's own.  Area:
# the kit cells' summed.
proc ::char::extract_net {name bdir} {
    variable root; variable dir
    set c [cell $name]
    set d [file join $bdir extract $name]
    file delete -force $d
    file mkdir $d
    set subs {}; set area 0.0; set ndev 0; set text {}
    set pg [dict keys [dict get $c pg]]
    set body {}
    set k 0
    foreach {kc pins} [dict get $c net] {
        if {![dict exists $subs $kc]} {
            set kd [file join $d $kc]
            file mkdir $kd
            file copy [::arlune::cells::kitlayout $kc] [file join $kd $kc.mag]
            set out [run_magic $kd [file join $root grader magic extract.tcl] ARLUNE_CELL $kc ARLUNE_MODE sim]
            if {![regexp -line {^EXTRACT (\d+) (\S+)$} $out -> n sp]} {error "char: extraction of $kc (in $name) failed:\n$out"}
            set out [run_magic $kd [file join $dir magic area.tcl] ARLUNE_CELL $kc]
            if {![regexp -line {^AREA (\S+) \S+ \S+ FIXED_BBOX$} $out -> a]} {error "char: no FIXED_BBOX area of $kc:\n$out"}
            set f [netlist $kc [file join $kd $sp]]
            dict set subs $kc [list [subckt_ports $f $kc] $n $a]
            append text [::arlune::slurp $f] \n
        }
        lassign [dict get $subs $kc] ports n a
        set area [expr {$area + $a}]
        incr ndev $n
        set nets {}
        foreach p $ports {
            if {[dict exists $pins $p]} {
                lappend nets [dict get $pins $p]
            } elseif {$p in $pg} {
                lappend nets $p
            } else {
                error "char: $name: pin $p of $kc is not wired in the table's net"
            }
        }
        lappend body "X$k [join $nets] $kc"
        incr k
    }
    set ports [dict get $c pins]
    append text ".subckt $name [join $ports]\n[join $body \n]\n.ends\n"
    set spice [file join $d $name.spice]
    ::arlune::spit $spice $text
    return [dict create spice $spice area [format %.4f $area] ports $ports ndev $ndev]
}

proc ::char::subckt_ports {spice name} {
    set f [open $spice]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt " " txt
    foreach l [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n rest] && $n eq $name} {
            return [lmap p [split [string trim $rest]] {if {$p eq "" || [string match *=* $p]} continue; set p}]
        }
    }
    error "char: no .subckt $name in $spice"
}

# ---------------------------------------------------------------- decks

proc ::char::fmt {x} {return [format %.6g $x]}

# Header of a deck: models, temperature, supplies, inputs, DUT, load.
proc ::char::deck_header {name cn ext title inputs_dc options} {
    variable lib_spice
    set c [cell $name]; set k [corner $cn]
    set vdd [dict get $k vdd]
    set L {}
    lappend L "* $title -- generated by char/char.tcl"
    lappend L ".lib [join [models [dict get $ext spice] [dict get $k model]]]"
    lappend L ".temp [dict get $k temp]"
    lappend L ".option $options gmin=[dict get $k gmin]"
    lappend L ".include [dict get $ext spice]"
    dict for {p info} [dict get $c pg] {
        set v [expr {[lindex $info 1] eq "vdd" ? $vdd : 0}]
        lappend L "vp_[string tolower $p] [string tolower $p] 0 dc $v"
    }
    foreach p [dict get $c inputs] {
        set v [expr {[dict get $inputs_dc $p] ? $vdd : 0}]
        lappend L "vi_[string tolower $p] [string tolower $p] 0 dc $v pulse($v $v 0 1p 1p [join [m idle]])"
    }
    set out [string tolower [dict get $c output]]
    lappend L "cload $out 0 1f"
    lappend L "xdut [string tolower [dict get $ext ports]] $name"
    return $L
}

# `.lib` FILE and SECTION of the models for a deck of netlist SPICE at
# model corner SECTION: the kit's combined library, or (models reduced) a file
# of the netlist's devices only beside the netlist, written by
# grader/models.tcl, which falls back to the combined library for a device
# outside its set.
proc ::char::models {spice section} {
    variable lib_spice
    if {[m models] eq "full"} {return [list $lib_spice $section]}
    ::arlune::models::lib $section [file dirname $spice] [list [::arlune::slurp $spice]]
}

# Supply pins at vdd (their currents make the energy and the leakage).
proc ::char::supply_pins {name} {
    set r {}
    dict for {p info} [dict get [cell $name] pg] {
        if {[lindex $info 1] eq "vdd"} {lappend r $p}
    }
    return $r
}

# Timing of one edge: the window plan. Every edge starts from the DC state
# (its own tran): with no earlier edge the stack's floating node is at its
# settled level, the slower history, so the tables bound the delay from above
# (char/README.md, History). Returns dict td tr tstop tmax wend wcap.
#   td    start of the input ramp            tr    full ramp (slew / 0.6)
#   wend  end of the energy window (8 output RC after the ramp, at least
#         the capacitance window)
#   wcap  end of the pin-capacitance window: ramp end + cap_after
proc ::char::window {name slew load} {
    variable cap_after
    set rd [dict get [cell $name] rdrive]
    set tr [expr {$slew * 1e-9 / 0.6}]
    set tau [expr {$rd * ($load * 1e-12 + 2e-15)}]
    set td 0.05e-9
    set wcap [expr {$td + $tr + $cap_after}]
    set wend [expr {max($td + $tr + 8.0 * $tau + 0.2e-9, $wcap)}]
    set tm [m tmax]
    set tmax [expr {min($tau / [dict get $tm div], [dict get $tm cap])}]
    return [dict create td $td tr $tr tstop [expr {$wend + 0.02e-9}] tmax $tmax wend $wend wcap $wcap]
}

# Control lines for the leakage of every state.  Two operating points per
# state: ground at 0 V (ref g), then every source lowered by vdd (ref s, the
# supplies at 0 V).  A pin's current is exact to the last place only where its
# node sits near 0 V: at 1.8 V, double precision resolves the current through
# a rail's sub-ohm extracted resistance to ~2 fA, more than some states' whole
# leakage.  Prints `LEAK state ref <current of every pg pin>`.
proc ::char::leak_lines {name cn} {
    set c [cell $name]; set vdd [dict get [corner $cn] vdd]
    # fA currents: converge them to 1e-18 A (the transients keep abstol 1e-15)
    set L [list "option abstol=1e-18"]
    set f {}
    dict for {p info} [dict get $c pg] {append f " \$&i(vp_[string tolower $p])"}
    set i 0
    foreach s [leak_states $name] {
        lassign $s w a
        foreach ref {g s} shift [list 0 $vdd] {
            dict for {p info} [dict get $c pg] {
                set v [expr {([lindex $info 1] eq "vdd" ? $vdd : 0) - $shift}]
                lappend L "alter vp_[string tolower $p] dc=$v"
            }
            foreach p [dict get $c inputs] {
                lappend L "alter vi_[string tolower $p] dc=[expr {([dict get $a $p] ? $vdd : 0) - $shift}]"
            }
            lappend L "op"
            lappend L "echo \"LEAK $i $ref$f\""
            lappend L "destroy all"
        }
        incr i
    }
    dict for {p info} [dict get $c pg] {
        lappend L "alter vp_[string tolower $p] dc=[expr {[lindex $info 1] eq "vdd" ? $vdd : 0}]"
    }
    lappend L "option abstol=1e-15"
    return $L
}

# Whether grid point I J is simulated (the points variable; {} = every one).
proc ::char::wanted {i j} {
    variable points
    expr {![llength $points] || [list $i $j] in $points}
}

# The fields of a PT line (point_lines prints them in this order).
proc ::char::point_fields {name} {
    set fields [expr {[m measure] eq "cubic" ? "ti" : "dl tt"}]
    foreach p [supply_pins $name] {lappend fields q[string tolower $p]}
    lappend fields qin y0 ye
}

# The waveform file of one edge (measure cubic): the output's points, written
# by ngspice's wrdata beside the deck.
proc ::char::wavefile {name tag i j e} {return "$name.$tag.$i.$j.$e.wave"}

# The first time the waveform TS VS crosses LEVEL going DIR (rise: from below
# to at or above it; fall: the other way), as ngspice's `meas ... when` finds
# it, but on the cubic through the four points around the crossing instead
# of the straight line between two: a coarse time step (tmax) makes the
# line's error, not the simulator's, the larger one (char/README.md,
# Methods).  "" when the waveform never crosses.
proc ::char::crossing_cubic {ts vs level dir} {
    set n [llength $ts]
    for {set k 1} {$k < $n} {incr k} {
        set a [lindex $vs $k-1]; set b [lindex $vs $k]
        if {$dir eq "rise" ? ($a < $level && $b >= $level) : ($a > $level && $b <= $level)} break
    }
    if {$k >= $n} {return ""}
    # four points, two each side where the waveform has them
    set lo [expr {max(0, min($k - 2, $n - 4))}]
    set hi [expr {min($n - 1, $lo + 3)}]
    set t0 [lindex $ts $k-1]
    set xs [lmap t [lrange $ts $lo $hi] {expr {$t - $t0}}]
    set ys [lrange $vs $lo $hi]
    set p {{x} {
        upvar xs xs ys ys level level
        set f 0.0
        foreach xi $xs yi $ys {
            set l 1.0
            foreach xj $xs {if {$xj != $xi} {set l [expr {$l * ($x - $xj) / ($xi - $xj)}]}}
            set f [expr {$f + $yi * $l}]
        }
        expr {$f - $level}
    }}
    # the cubic takes both points' values, which bracket the level: bisect
    set x0 0.0; set x1 [expr {[lindex $ts $k] - $t0}]
    set f0 [apply $p $x0]
    if {$f0 == 0} {return $t0}
    for {set it 0} {$it < 60} {incr it} {
        set xm [expr {($x0 + $x1) / 2.0}]
        set fm [apply $p $xm]
        if {($fm < 0) == ($f0 < 0)} {set x0 $xm; set f0 $fm} else {set x1 $xm}
    }
    expr {$t0 + ($x0 + $x1) / 2.0}
}

# Delay DL and transition TT of one edge from its waveform file FILE (measure
# cubic): output crossings on the cubic (crossing_cubic), input crossing TI
# as ngspice measured it on its straight ramp; the output's direction from
# its level before the edge, Y0.  Errors when a crossing is missing.
proc ::char::wave_measure {file ti y0 vdd} {
    set ts {}; set vs {}
    foreach l [split [::arlune::slurp $file] \n] {
        if {[llength $l] == 2} {lappend ts [lindex $l 0]; lappend vs [lindex $l 1]}
    }
    set d [expr {$y0 > $vdd / 2.0 ? "fall" : "rise"}]
    set lv [expr {$vdd * $::char::th_lo / 100.0}]
    set hv [expr {$vdd * $::char::th_hi / 100.0}]
    set to [crossing_cubic $ts $vs [expr {$vdd * $::char::th_out / 100.0}] $d]
    set ta [crossing_cubic $ts $vs [expr {$d eq "rise" ? $lv : $hv}] $d]
    set tb [crossing_cubic $ts $vs [expr {$d eq "rise" ? $hv : $lv}] $d]
    if {$to eq "" || $ta eq "" || $tb eq ""} {error "char: the output of $file does not cross its thresholds"}
    list [expr {$to - $ti}] [expr {$tb - $ta}]
}

# Control lines of one timing point: two trans, each from the DC state: the
# input PIN rises (edge 1), then falls (edge 2); side inputs are fixed by the
# deck header; the output moves in direction D1 on edge 1, D2 on edge 2.
# Prints `PT tag i j edge <fields>`; returns {lines fields}.
proc ::char::point_lines {name cn tag pin d1 d2 i j slew load} {
    set c [cell $name]; set vdd [dict get [corner $cn] vdd]
    set w [window $name $slew $load]
    set in [string tolower $pin]
    set out [string tolower [dict get $c output]]
    set vm [fmt [expr {$vdd * $::char::th_in / 100.0}]]
    set vo [fmt [expr {$vdd * $::char::th_out / 100.0}]]
    set vl [fmt [expr {$vdd * $::char::th_lo / 100.0}]]
    set vh [fmt [expr {$vdd * $::char::th_hi / 100.0}]]
    set td [fmt [dict get $w td]]; set tr [fmt [dict get $w tr]]
    set wend [fmt [dict get $w wend]]; set wcap [fmt [dict get $w wcap]]
    set L {}
    lappend L "alter cload [fmt [expr {$load * 1e-12}]]"
    set fields [point_fields $name]
    foreach e {1 2} d [list $d1 $d2] din {rise fall} v1 [list 0 $vdd] v2 [list $vdd 0] {
        lappend L "alter @vi_$in\[pulse\] = \[ $v1 $v2 $td $tr $tr 1 2 \]"
        lappend L "tran [fmt [expr {[dict get $w tmax] * 5}]] [fmt [dict get $w tstop]] 0 [fmt [dict get $w tmax]]"
        lappend L "meas tran ti when v($in)=$vm $din=1"
        if {[m measure] eq "cubic"} {
            lappend L "wrdata [wavefile $name $tag $i $j $e] v($out)"
        } else {
            lappend L "meas tran to when v($out)=$vo $d=1"
            if {$d eq "rise"} {
                lappend L "meas tran ta when v($out)=$vl rise=1"
                lappend L "meas tran tb when v($out)=$vh rise=1"
            } else {
                lappend L "meas tran ta when v($out)=$vh fall=1"
                lappend L "meas tran tb when v($out)=$vl fall=1"
            }
            lappend L "let dl = to - ti"
            lappend L "let tt = tb - ta"
        }
        foreach p [supply_pins $name] {
            set pl [string tolower $p]
            lappend L "meas tran q$pl integ i(vp_$pl) from=$td to=$wend"
        }
        lappend L "meas tran qin integ i(vi_$in) from=$td to=$wcap"
        lappend L "meas tran y0 find v($out) at=$td"
        lappend L "meas tran ye find v($out) at=$wend"
        lappend L "echo \"PT $tag $i $j $e[join [lmap f $fields {format { $&%s} $f}] {}]\""
        lappend L "destroy all"
    }
    return [list $L $fields]
}

# ---------------------------------------------------------------- jobs

# The decks of one cell at one corner. Returns list of job dicts
# {name file kind ...}; leakage rides in the first deck.
proc ::char::make_decks {name cn ext bdir} {
    variable chunks
    set c [cell $name]
    set slews [dict get $c slews]; set loads [dict get $c loads]
    set jobs {}
    # the leakage of every state: a deck of its own (the default solver)
    set jn "${name}__${cn}__leak"
    set dc0 [lindex [leak_states $name] 0 1]
    set L [deck_header $name $cn $ext "$name $cn leakage" $dc0 $::char::options]
    lappend L ".control" "set noaskquit" {*}[leak_lines $name $cn]
    lappend L "echo \"DONE $jn\"" "quit" ".endc" ".end"
    set f [file join $bdir decks $jn.sp]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts $fh [join $L \n]; close $fh
    lappend jobs [dict create name $jn file $f cell $name corner $cn fields [point_fields $name]]
    # timing: one segment per (arc, side-input state, slew chunk), packed
    # into decks of at most pack_points points (a deck loads the full
    # models once, 6 s, so a few points per state must not cost a deck
    # each), or (decks job) one slew row per segment, spread over one deck
    # per job
    set vdd [dict get [corner $cn] vdd]
    # (a local count: the namespace's chunks is characterise's to set)
    set nch [expr {[m decks] eq "job" ? [llength $slews] : $chunks}]
    set segs {}
    set ai 0
    foreach arc [arcs $name] {
        set pin [dict get $arc pin]
        set gi 0
        foreach g [dict get $arc groups] {
            set si 0
            foreach st [dict get $g states] {
                set dc [dict merge $st [dict create $pin 0]]
                set f0 [fn_eval [dict get $c function] $dc]
                set d1 [expr {$f0 ? "fall" : "rise"}]
                set d2 [expr {$f0 ? "rise" : "fall"}]
                set n [llength $slews]
                set per [expr {int(ceil(double($n) / $nch))}]
                for {set k 0} {$k < $nch} {incr k} {
                    set lo [expr {$k * $per}]
                    set hi [expr {min($n, $lo + $per) - 1}]
                    if {$lo > $hi} continue
                    set tag "a${ai}g${gi}s${si}"
                    # the state's input levels, whatever the segment before left
                    set L [list "* arc $pin state [when_string $st] slews $lo..$hi"]
                    foreach p [dict get $c inputs] {
                        set v [expr {[dict get $dc $p] ? $vdd : 0}]
                        lappend L "alter vi_[string tolower $p] dc=$v" \
                            "alter @vi_[string tolower $p]\[pulse\] = \[ $v $v 0 1p 1p [join [m idle]] \]"
                    }
                    set npts 0
                    for {set i $lo} {$i <= $hi} {incr i} {
                        for {set j 0} {$j < [llength $loads]} {incr j} {
                            if {![wanted $i $j]} continue
                            incr npts
                            lassign [point_lines $name $cn $tag $pin $d1 $d2 $i $j \
                                         [lindex $slews $i] [lindex $loads $j]] pl fields
                            lappend L {*}$pl
                        }
                    }
                    if {$npts} {lappend segs [list $dc $npts $L]}
                }
                incr si
            }
            incr gi
        }
        incr ai
    }
    set decks {}
    if {[m decks] eq "job"} {
        # the most points first, each to the deck with the fewest so far
        set bins [lrepeat $::char::maxpar {}]; set npts [lrepeat $::char::maxpar 0]
        foreach sg [lsort -decreasing -integer -index 1 $segs] {
            set k [lsearch -exact $npts [tcl::mathfunc::min {*}$npts]]
            lset bins $k [linsert [lindex $bins $k] end $sg]
            lset npts $k [expr {[lindex $npts $k] + [lindex $sg 1]}]
        }
        foreach b $bins {if {[llength $b]} {lappend decks $b}}
    } else {
        set cur {}; set curn 0
        foreach sg $segs {
            if {[llength $cur] && $curn + [lindex $sg 1] > $::char::packlim} {
                lappend decks $cur; set cur {}; set curn 0
            }
            lappend cur $sg; incr curn [lindex $sg 1]
        }
        if {[llength $cur]} {lappend decks $cur}
    }
    set t 0
    foreach dk $decks {
        set jn "${name}__${cn}__t$t"
        set L [deck_header $name $cn $ext "$name $cn timing, [llength $dk] segments" [lindex $dk 0 0] [concat $::char::tran_options [m options]]]
        lappend L ".control" "set noaskquit" "set filetype=ascii"
        foreach sg $dk {lappend L {*}[lindex $sg 2]}
        lappend L "echo \"DONE $jn\"" "quit" ".endc" ".end"
        set f [file join $bdir decks $jn.sp]
        file mkdir [file dirname $f]
        set fh [open $f w]; puts $fh [join $L \n]; close $fh
        lappend jobs [dict create name $jn file $f cell $name corner $cn fields [point_fields $name]]
        incr t
    }
    return $jobs
}

# Run ngspice on every job, at most MAXPAR at a time (one thread each).
# Returns dict jobname -> stdout.
proc ::char::run_jobs {jobs {maxpar {}}} {
    if {$maxpar eq ""} {set maxpar $::char::maxpar}
    variable q $jobs
    variable running 0
    variable outs [dict create]
    variable busy [dict create]
    variable started [dict create]
    variable ended [dict create]
    set ::env(OMP_NUM_THREADS) 1
    set t0 [clock milliseconds]
    while {[llength $q] || $running} {
        while {[llength $q] && $running < $maxpar} {
            set job [lindex $q 0]; set q [lrange $q 1 end]
            set d [file dirname [dict get $job file]]
            set ini [file join $d .spiceinit]
            if {![file exists $ini]} {
                set fh [open $ini w]
                puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
                close $fh
            }
            set here [pwd]; cd $d
            # stdout a line at a time (::arlune::ngspice): a stderr note
            # landed inside a LEAK line at tt_100C_1v80
            set fh [open |[list {*}[::arlune::ngspice] -b [file tail [dict get $job file]] 2>@1] r]
            cd $here
            fconfigure $fh -blocking 0
            dict set busy $fh [list [dict get $job name] ""]
            dict set started [dict get $job name] [clock milliseconds]
            fileevent $fh readable [list ::char::_readable $fh]
            incr running
        }
        vwait ::char::running
    }
    log [format "ran %d decks in %.1f s" [llength $jobs] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # each cell's and corner's share, for the cost of a cell in CI: the sum
    # of its decks' wall times (one thread each: their CPU time only while
    # no more processes run than there are cores)
    set cost {}
    foreach job $jobs {
        if {![dict exists $job cell]} continue
        set k [list [dict get $job cell] [dict get $job corner]]
        dict incr cost $k [expr {[dict get $ended [dict get $job name]] - [dict get $started [dict get $job name]]}]
    }
    dict for {k ms} $cost {log [format "cost %s %s %.1f s of decks" {*}$k [expr {$ms / 1000.0}]]}
    return $outs
}

proc ::char::_readable {fh} {
    variable busy; variable outs; variable running
    lassign [dict get $busy $fh] jn txt
    append txt [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set st [catch {close $fh} err]
        dict unset busy $fh
        if {$st} {append txt "\nEXIT $err"}
        dict set outs $jn $txt
        dict set ::char::ended $jn [clock milliseconds]
        incr running -1
    } else {
        dict set busy $fh [list $jn $txt]
    }
}

# ---------------------------------------------------------------- results

# Parse PT/LEAK lines of a deck's output.
proc ::char::parse_out {job txt} {
    set fields [dict get $job fields]
    set pts {}; set leak {}
    set done 0
    foreach l [split $txt \n] {
        if {[string match "PT *" $l]} {
            set v [lrange $l 1 end]
            lassign $v tag i j e
            set vals [lrange $v 4 end]
            if {[llength $vals] != [llength $fields] || ![string is list $vals]} {
                error "char: [dict get $job name]: bad point line: $l"
            }
            foreach x $vals {
                if {![string is double -strict $x]} {
                    error "char: [dict get $job name]: a measurement failed at point $i $j edge $e: $l\n(see [dict get $job file])"
                }
            }
            set d {}
            foreach f $fields x $vals {dict set d $f $x}
            if {[dict exists $d ti]} {
                # measure cubic: the output's crossings from its waveform
                set vdd [dict get [corner [dict get $job corner]] vdd]
                set wf [file join [file dirname [dict get $job file]] [wavefile [dict get $job cell] $tag $i $j $e]]
                if {![file exists $wf]} {error "char: [dict get $job name]: no waveform $wf"}
                lassign [wave_measure $wf [dict get $d ti] [dict get $d y0] $vdd] dl tt
                dict set d dl $dl
                dict set d tt $tt
                # measured: 20 kB an edge, 200 MB a full run (the deck writes it again)
                file delete $wf
            }
            dict set pts $tag $i $j $e $d
        } elseif {[string match "LEAK *" $l]} {
            set vals [lrange $l 3 end]
            foreach x $vals {
                if {![string is double -strict $x]} {error "char: [dict get $job name]: leakage failed: $l"}
            }
            dict set leak [lindex $l 1] [lindex $l 2] $vals
        } elseif {[string match "DONE *" $l]} {
            set done 1
        }
    }
    if {!$done} {error "char: deck [dict get $job name] did not finish:\n[string range $txt end-2000 end]"}
    if {[regexp -line {^Warning: source stepping failed} $txt]} {
        error "char: deck [dict get $job name]: an operating point did not converge (see [file rootname [dict get $job file]].out)"
    }
    return [list $pts $leak]
}

# Characterise NAME at corner CN from simulator outputs; returns the cell dict
# the Liberty writer takes.
proc ::char::assemble {name cn ext jobs outs} {
    set c [cell $name]; set k [corner $cn]
    set vdd [dict get $k vdd]
    set slews [dict get $c slews]; set loads [dict get $c loads]
    set pts {}; set leak {}
    foreach job $jobs {
        if {[dict get $job cell] ne $name || [dict get $job corner] ne $cn} continue
        lassign [parse_out $job [dict get $outs [dict get $job name]]] p l
        foreach tag [dict keys $p] {
            foreach i [dict keys [dict get $p $tag]] {
                foreach j [dict keys [dict get $p $tag $i]] {
                    foreach e [dict keys [dict get $p $tag $i $j]] {
                        dict set pts $tag $i $j $e [dict get $p $tag $i $j $e]
                    }
                }
            }
        }
        set leak [dict merge $leak $l]
    }
    set supplies [supply_pins $name]
    set res [dict create name $name corner $cn area [dict get $ext area] \
                 footprint [dict get $c footprint] function [dict get $c function] \
                 inputs [dict get $c inputs] output [dict get $c output] \
                 pg [dict get $c pg] slews $slews loads $loads]
    # leakage
    set pgn [dict keys [dict get $c pg]]
    set lk {}; set split {}
    set sum 0.0
    set si 0
    foreach s [leak_states $name] {
        set w [lindex $s 0]
        if {![dict exists $leak $si g] || ![dict exists $leak $si s]} {error "char: no leakage for state $w of $name at $cn"}
        # each pin's current from the point where it sits at 0 V
        set cur [dict create]
        foreach p $pgn xg [dict get $leak $si g] xs [dict get $leak $si s] {
            dict set cur $p [expr {[lindex [dict get $c pg $p] 1] eq "vdd" ? $xs : $xg}]
        }
        set tot 0.0
        foreach p $supplies {set tot [expr {$tot - $vdd * [dict get $cur $p]}]}
        # drain-body: current into the n-well tap plus current out of the p-well tap
        set body 0.0
        dict for {p info} [dict get $c pg] {
            switch -- [lindex $info 0] {
                nwell {set body [expr {$body - $vdd * [dict get $cur $p]}]}
                pwell {set body [expr {$body + $vdd * [dict get $cur $p]}]}
            }
        }
        dict set lk $w [expr {$tot * 1e9}]
        dict set split $w [dict create total [expr {$tot * 1e9}] body [expr {$body * 1e9}] \
                               channel [expr {($tot - $body) * 1e9}]]
        set sum [expr {$sum + $tot * 1e9}]
        incr si
    }
    dict set res leakage $lk
    dict set res leakage_split $split
    dict set res cell_leakage [expr {$sum / [llength [leak_states $name]]}]
    # timing and power
    set timing {}; set caps {}
    set ai 0
    set imid [expr {[llength $slews] / 2}]
    foreach arc [arcs $name] {
        set pin [dict get $arc pin]
        set gi 0
        foreach g [dict get $arc groups] {
            set tabs [dict create]
            set si 0
            foreach st [dict get $g states] {
                set tag "a${ai}g${gi}s${si}"
                set f0 [fn_eval [dict get $c function] [dict merge $st [dict create $pin 0]]]
                # edge 1 = rising input; output goes to !f0
                set e1 [expr {$f0 ? "fall" : "rise"}]
                set e2 [expr {$f0 ? "rise" : "fall"}]
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        if {![wanted $i $j]} continue
                        set cl [expr {[lindex $loads $j] * 1e-12}]
                        foreach e {1 2} dir [list $e1 $e2] {
                            if {![dict exists $pts $tag $i $j $e]} {error "char: point $tag $i $j edge $e of $name at $cn missing"}
                            set d [dict get $pts $tag $i $j $e]
                            set ye [dict get $d ye]
                            set rail [expr {$dir eq "rise" ? $vdd : 0.0}]
                            if {abs($ye - $rail) > 0.01 * $vdd} {
                                error "char: $name $cn $tag point $i $j edge $e: output not settled ($ye V) at the end of its window; raise its rdrive in cells.tcl"
                            }
                            if {abs([dict get $d y0] - ($vdd - $rail)) > 0.01 * $vdd} {
                                error "char: $name $cn $tag point $i $j edge $e: output not at its DC level ([dict get $d y0] V) before the edge"
                            }
                            set q 0.0
                            foreach p $supplies {set q [expr {$q + [dict get $d q[string tolower $p]]}]}
                            set en [expr {-$vdd * $q - 0.5 * $cl * $vdd * $vdd}]
                            set vals [dict create cell_$dir [expr {[dict get $d dl] * 1e9}] \
                                          ${dir}_transition [expr {[dict get $d tt] * 1e9}] \
                                          ${dir}_power [expr {$en * 1e12}]]
                            dict for {t x} $vals {dict lappend tabs $t,$i,$j $x}
                        }
                        # pin capacitance: the largest over the states that
                        # sensitise the pin (its first timing group's)
                        if {$gi == 0 && $i == $imid && $j == 0} {
                            set cr [expr {-[dict get $pts $tag $i $j 1 qin] / $vdd * 1e12}]
                            set cf [expr {[dict get $pts $tag $i $j 2 qin] / $vdd * 1e12}]
                            if {[dict exists $caps $pin]} {
                                set cr [expr {max($cr, [dict get $caps $pin rise_capacitance])}]
                                set cf [expr {max($cf, [dict get $caps $pin fall_capacitance])}]
                            }
                            dict set caps $pin [dict create rise_capacitance $cr fall_capacitance $cf \
                                                    capacitance [expr {($cr + $cf) / 2.0}]]
                        }
                    }
                }
                incr si
            }
            # reduce over states: worst (max) for timing, mean for power
            set tg [dict create related_pin $pin sense [dict get $g sense] when [dict get $g when]]
            foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                set rows {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        # a point not simulated (points) stays empty
                        if {![wanted $i $j]} {lappend row ""; continue}
                        set xs [dict get $tabs $t,$i,$j]
                        if {[string match *power $t]} {
                            set x [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
                        } else {
                            set x [tcl::mathfunc::max {*}$xs]
                        }
                        lappend row $x
                    }
                    lappend rows $row
                }
                dict set tg $t $rows
            }
            lappend timing $tg
            incr gi
        }
        incr ai
    }
    foreach p [dict get $c inputs] {
        if {![dict exists $caps $p]} {error "char: no capacitance for pin $p of $name"}
    }
    dict set res caps $caps
    dict set res timing $timing
    # max_capacitance reads the last slew row: only with every point
    variable points
    dict set res max_capacitance [expr {[llength $points] ? "" : [max_capacitance $name $timing $slews $loads]}]
    return $res
}

# The output's max_capacitance (char/README.md): the load where its
# transition at the table's largest input transition reaches the library's
# max_transition, edge by edge (the smaller of the rise and fall loads: the
# larger transition decides), on the tables as written and interpolated as
# OpenSTA does (linear between load points).  A limit beyond the last load is
# clamped to the last load: past it nothing was simulated.  Written rounded
# down, 1 ppm below the limit, so that a reader that keeps the tables in
# single precision still finds the slew at max_capacitance within the limit.
proc ::char::max_capacitance {name timing slews loads} {
    variable max_transition
    set lim $max_transition
    set cmax [lindex $loads end]
    foreach t $timing {
        foreach k {rise_transition fall_transition} {
            set row [lmap x [lindex [dict get $t $k] end] {::char::liberty::num $x}]
            set c [crossing $loads $row $lim]
            if {$c eq ""} {
                error "char: $name: $k at the largest slew is [lindex $row 0] ns at the smallest load, past max_transition $lim ns"
            }
            set cmax [expr {min($cmax, $c)}]
        }
    }
    if {$cmax < [lindex $loads end]} {set cmax [expr {$cmax * (1.0 - 1e-6)}]}
    return [::char::liberty::num_down $cmax]
}

# The first X where the piecewise-linear Y(XS) reaches LIM; "" when Y starts
# above it, the last X when it never gets there.
proc ::char::crossing {xs ys lim} {
    if {[lindex $ys 0] > $lim} {return ""}
    for {set j 0} {$j < [llength $xs] - 1} {incr j} {
        set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
        if {$y1 >= $lim} {
            set x0 [lindex $xs $j]; set x1 [lindex $xs $j+1]
            return [expr {$x0 + ($lim - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
        }
    }
    return [lindex $xs end]
}

# Characterise CELLS at CORNERS; returns dict corner -> cell -> data.
# Every (cell, corner) deck runs in one pool, at most maxpar at a time.
proc ::char::characterise {cellnames cornernames bdir} {
    set bdir [file normalize $bdir]
    file mkdir $bdir
    set exts {}
    foreach n $cellnames {dict set exts $n [extract $n $bdir]}
    variable chunks
    set saved $chunks
    if {$chunks eq ""} {
        set base 0
        foreach n $cellnames {
            foreach a [arcs $n] {foreach g [dict get $a groups] {incr base [llength [dict get $g states]]}}
        }
        set base [expr {$base * [llength $cornernames]}]
        set chunks [expr {max(1, int(ceil(2.0 * $::char::maxpar / $base)))}]
    }
    # at least two rounds of maxpar timing decks, none above pack_points
    variable packlim
    set total 0
    foreach n $cellnames {
        set np 0
        lassign [::arlune::cells::grid $n] sl ld
        for {set i 0} {$i < [llength $sl]} {incr i} {for {set j 0} {$j < [llength $ld]} {incr j} {if {[wanted $i $j]} {incr np}}}
        foreach a [arcs $n] {foreach g [dict get $a groups] {incr total [expr {$np * [llength [dict get $g states]]}]}}
    }
    set total [expr {$total * [llength $cornernames]}]
    set packlim [expr {max(1, min($::char::pack_points, int(ceil($total / (2.0 * $::char::maxpar)))))}]
    set jobs {}
    try {
        foreach cn $cornernames {
            file delete -force [file join $bdir $cn decks]
            foreach n $cellnames {
                lappend jobs {*}[make_decks $n $cn [dict get $exts $n] [file join $bdir $cn]]
            }
        }
    } finally {
        set chunks $saved
    }
    set outs [run_jobs $jobs]
    foreach job $jobs {
        set f [file rootname [dict get $job file]].out
        set fh [open $f w]; puts -nonewline $fh [dict get $outs [dict get $job name]]; close $fh
    }
    set res {}
    foreach cn $cornernames {
        foreach n $cellnames {
            dict set res $cn $n [assemble $n $cn [dict get $exts $n] $jobs $outs]
        }
    }
    return $res
}

# Characterise and write one Liberty file per corner into OUTDIR; returns the files.
proc ::char::make_libs {cellnames cornernames outdir bdir {library {}}} {
    variable points
    if {[llength $points]} {error "char: a Liberty needs every grid point (points is {$points})"}
    if {$library eq ""} {set library [library]}
    set bdir [file normalize $bdir]; set outdir [file normalize $outdir]
    set res [characterise $cellnames $cornernames $bdir]
    file mkdir $outdir
    set files {}
    foreach cn $cornernames {
        set f [file join $outdir ${library}__$cn.lib]
        ::char::liberty::write $f ${library}__$cn $cn [corner $cn] [lmap n $cellnames {dict get $res $cn $n}]
        # the raw results beside the build, for the datasheet and debugging
        set fh [open [file join $bdir $cn.result.tcl] w]; puts $fh [dict get $res $cn]; close $fh
        log "wrote $f"
        lappend files $f
    }
    return $files
}

# The figures of characterised cell dicts CELLS at the simulated points, one
# line each as `{CELL PIN GROUP INDEX} VALUE`, keyed as libcompare.tcl's
# flatten keys a Liberty file and valued as the Liberty writer writes them:
# a regeneration at some grid points set against the committed Liberty
# (tests/21-liberty.test).  Table indices are 1-based, slew row first.
proc ::char::point_figures {cells} {
    variable points
    set L {}
    foreach c $cells {
        set n [dict get $c name]
        set out [dict get $c output]
        dict for {w v} [dict get $c leakage] {lappend L [list [list $n - leakage_power($w) -] [liberty::num $v]]}
        lappend L [list [list $n - cell_leakage_power -] [liberty::num [dict get $c cell_leakage]]]
        dict for {p cp} [dict get $c caps] {
            foreach k {capacitance rise_capacitance fall_capacitance} {
                lappend L [list [list $n $p $k -] [liberty::num [dict get $cp $k]]]
            }
        }
        foreach t [dict get $c timing] {
            set arc [dict get $t related_pin]
            if {[dict get $t when] ne ""} {append arc ",when=[dict get $t when]"}
            lappend L [list [list $n $out timing($arc) timing_sense] [dict get $t sense]]
            foreach {k grp} {cell_rise timing cell_fall timing rise_transition timing fall_transition timing
                             rise_power internal_power fall_power internal_power} {
                foreach ij $points {
                    lassign $ij i j
                    lappend L [list [list $n $out ${k}($arc) [expr {$i + 1}],[expr {$j + 1}]] \
                                   [liberty::num [lindex [dict get $t $k] $i $j]]]
                }
            }
        }
    }
    return $L
}

# ---------------------------------------------------------------- CLI

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opts [dict create -cells [::arlune::cells::names] -corners $::char::ci_corners \
                  -out [file join $::char::root views lib] \
                  -build [file join $::char::root build char lib] -jobs 3 -library [::char::library] -points {} -method $::char::method]
    foreach {k v} $::argv {
        if {![dict exists $opts $k]} {puts stderr "usage: char.tcl ?-cells L? ?-corners L? ?-out D? ?-build D? ?-jobs N? ?-library NAME? ?-points {{I J} ...}? ?-method fast|reference?"; exit 2}
        dict set opts $k $v
    }
    set ::char::maxpar [expr {max(1, min(3, [dict get $opts -jobs]))}]
    set ::char::points [dict get $opts -points]
    set ::char::method [dict get $opts -method]
    if {![dict exists $::char::methods $::char::method]} {
        puts stderr "char: unknown method $::char::method (one of: [dict keys $::char::methods])"
        exit 2
    }
    if {[llength $::char::points]} {
        # some grid points only: no Liberty, the figures as lines per corner
        if {[catch {
            set res [::char::characterise [dict get $opts -cells] [dict get $opts -corners] [file normalize [dict get $opts -build]]]
            file mkdir [dict get $opts -out]
            foreach cn [dict get $opts -corners] {
                set f [file join [file normalize [dict get $opts -out]] [dict get $opts -library]__$cn.points]
                set fh [open $f w]
                foreach l [::char::point_figures [lmap n [dict get $opts -cells] {dict get $res $cn $n}]] {puts $fh $l}
                close $fh
                puts "POINTS $f"
            }
        } err]} {
            puts stderr $err
            exit 1
        }
        exit 0
    }
    if {[catch {
        set t0 [clock milliseconds]
        foreach f [::char::make_libs [dict get $opts -cells] [dict get $opts -corners] \
                       [file normalize [dict get $opts -out]] [file normalize [dict get $opts -build]] \
                       [dict get $opts -library]] {
            puts "LIB $f"
        }
        puts [format "CHARTIME %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    } err]} {
        puts stderr $err
        exit 1
    }
}

# Leakage paths of a transistor netlist, counted as the CoreGate paper counts
# them (lab 2), and a switch-level evaluator that proves a converted circuit
# computes what the original did.  A leakage path is a channel-connected
# group of transistors (joined through source/drain nets other than the
# rails) that reaches both supply and ground: whatever the inputs, one of its
# stacks is off and leaks.  Plain Tcl: loaded by the arlune package, and a
# script of its own:
#   tclsh grader/paths.tcl count FILE             PATHS P Pinv T, GROUP n devices gates outputs
#   tclsh grader/paths.tcl eval FILE a=0 b=1 ...  NET name value (0, 1 or X)
namespace eval ::arlune::paths {
    # the rails, by name, when the caller names none
    variable supply {VPWR VDD}
    variable ground {VGND VSS 0}
    # passes the last eval took: lets the test see the bound is just enough
    variable passes 0
}
# Nothing in this namespace may call Tcl's own eval by its bare name: the
# evaluator below is ::arlune::paths::eval.

# Lines of a SPICE netlist as lists of words, as ngspice reads them: a `*`
# line and `;` or ` $` to the end of a line are comments (dropped first, so
# a comment never swallows the continuation after it), a `+` line continues
# the line before.
proc ::arlune::paths::Lines {text} {
    set out {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string index [string trimleft $l] 0] eq "*"} continue
        regsub {(;|[ \t]\$).*$} $l {} l
        set w [lsearch -all -inline -not -exact [split [string trim $l] " \t"] ""]
        if {![llength $w]} continue
        if {[string index [lindex $w 0] 0] eq "+" && [llength $out]} {
            set w [lreplace $w 0 0 [string range [lindex $w 0] 1 end]]
            lset out end [concat [lindex $out end] [lsearch -all -inline -not -exact $w ""]]
        } else {
            lappend out $w
        }
    }
    return $out
}

# One transistor line (words W, already known to be M or X) as a dict name
# type (n|p) d g s b, or an error that names the line.  The model is the word
# before the first k=v; an X line of any other model is a subcircuit we
# would have to flatten, and one line must be one transistor (m, nf = 1),
# else the count is wrong.
proc ::arlune::paths::Device {w} {
    set e [lsearch -glob $w *=*]
    if {$e < 0} {set e [llength $w]}
    set model [lindex $w [expr {$e - 1}]]
    set terms [lrange $w 1 [expr {$e - 2}]]
    if {[string match -nocase *nfet* $model]} {
        set type n
    } elseif {[string match -nocase *pfet* $model]} {
        set type p
    } elseif {[string match -nocase m* [lindex $w 0]]} {
        error "[join $w]: model $model is neither an nfet nor a pfet"
    } else {
        error "[join $w]: an instance of $model, not a transistor: flatten the netlist first"
    }
    if {[llength $terms] != 4} {error "[join $w]: a transistor has 4 terminals (d g s b), this line [llength $terms]"}
    foreach p [lrange $w $e end] {
        if {[regexp -nocase {^(m|nf)=(.*)$} $p -> k v] && $v ne "1"} {
            error "[join $w]: $k=$v: one line must be one transistor for the count"
        }
    }
    lassign $terms d g s b
    dict create name [lindex $w 0] type $type d $d g $g s $s b $b
}

# Netlist TEXT (one .subckt, or a flat deck) as a dict: cell, ports, devs
# (list of Device dicts, in netlist order).  Only transistors conduct here:
# C, V, I and D lines are skipped; an R or L line would join two nets the
# evaluator cannot see, so it is refused (count an LVS extraction, not an
# R-extracted one).
proc ::arlune::paths::Parse {text} {
    set d [dict create cell "" ports {} devs {}]
    set nsub 0
    foreach w [Lines $text] {
        set first [lindex $w 0]
        set k [string tolower [string index $first 0]]
        if {[string equal -nocase $first .subckt]} {
            if {[incr nsub] > 1} {error "more than one .subckt ([dict get $d cell], [lindex $w 1]): give one cell, or a flat deck"}
            dict set d cell [lindex $w 1]
            dict set d ports [lmap p [lrange $w 2 end] {if {[string match *=* $p]} break; set p}]
        } elseif {$k eq "."} {
            continue
        } elseif {$k in {m x}} {
            dict lappend d devs [Device $w]
        } elseif {$k in {r l}} {
            error "[join $w]: a resistor or inductor joins nets the count cannot see"
        }
    }
    if {![llength [dict get $d devs]]} {error "no transistor in the netlist"}
    return $d
}

# Channel-connected groups of DEVS: lists of device indices, joined through
# source/drain nets that are not in RAILS, in netlist order.
proc ::arlune::paths::Groups {devs rails} {
    set on {}
    set i 0
    foreach dev $devs {
        foreach t {d s} {
            set n [dict get $dev $t]
            if {$n ni $rails} {dict lappend on $n $i}
        }
        incr i
    }
    set seen {}
    set groups {}
    for {set i 0} {$i < [llength $devs]} {incr i} {
        if {[dict exists $seen $i]} continue
        set g {}
        set todo [list $i]
        dict set seen $i 1
        while {[llength $todo]} {
            set todo [lassign $todo j]
            lappend g $j
            foreach t {d s} {
                set n [dict get [lindex $devs $j] $t]
                if {![dict exists $on $n]} continue
                foreach k [dict get $on $n] {
                    if {![dict exists $seen $k]} {dict set seen $k 1; lappend todo $k}
                }
            }
        }
        lappend groups [lsort -integer $g]
    }
    return $groups
}

# Group G of DEVS as a dict: devices (names), gates (nets), outputs (the nets
# where its nfets and pfets meet: a stack's inner node is no output), supply
# and ground (1 when a source/drain is on that rail).
proc ::arlune::paths::Describe {g devs supply ground} {
    set names {}; set gates {}; set ntouch {}; set ptouch {}
    set up 0; set down 0
    foreach j $g {
        set dev [lindex $devs $j]
        lappend names [dict get $dev name]
        lappend gates [dict get $dev g]
        foreach t {d s} {
            set n [dict get $dev $t]
            if {$n in $supply} {set up 1} elseif {$n in $ground} {set down 1} else {
                dict set [expr {[dict get $dev type] eq "n" ? "ntouch" : "ptouch"}] $n 1
            }
        }
    }
    set outs [lmap n [dict keys $ntouch] {if {![dict exists $ptouch $n]} continue; set n}]
    dict create devices $names gates [lsort -unique $gates] outputs [lsort $outs] supply $up ground $down
}

# Leakage paths of NETLIST (text): dict P (groups that reach supply and
# ground), Pinv (those that are inverters: one gate net for every device,
# plain or stacked), T (transistors), groups (the P groups, each a Describe
# dict).
proc ::arlune::paths::count {netlist {supply ""} {ground ""}} {
    if {$supply eq ""} {set supply $::arlune::paths::supply}
    if {$ground eq ""} {set ground $::arlune::paths::ground}
    set devs [dict get [Parse $netlist] devs]
    set P 0; set Pinv 0; set out {}
    foreach g [Groups $devs [concat $supply $ground]] {
        set d [Describe $g $devs $supply $ground]
        if {![dict get $d supply] || ![dict get $d ground]} continue
        incr P
        if {[llength [dict get $d gates]] == 1} {incr Pinv}
        lappend out $d
    }
    dict create P $P Pinv $Pinv T [llength $devs] groups $out
}

# Nets reachable from the nets START through DEVS of type TYPE whose gate
# value in VALS makes them conduct: always (WANT {1}) or possibly ({1 X}).
# The search never passes through a net in STOP (the other rail, the
# inputs): a driven net is not a wire.  Returns a dict net -> 1.
proc ::arlune::paths::Reach {start devs type vals want stop} {
    set onv [expr {$type eq "n" ? 1 : 0}]
    set adj {}
    foreach dev $devs {
        if {[dict get $dev type] ne $type} continue
        # the device conducts when its gate is 1 (nfet) or 0 (pfet); X may
        set gv [dict get $vals [dict get $dev g]]
        set c [expr {$gv eq "X" ? "X" : $gv == $onv}]
        if {$c ni $want} continue
        dict lappend adj [dict get $dev d] [dict get $dev s]
        dict lappend adj [dict get $dev s] [dict get $dev d]
    }
    set seen [dict create]
    foreach n $start {dict set seen $n 1}
    set todo $start
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {![dict exists $adj $n]} continue
        foreach m [dict get $adj $n] {
            if {[dict exists $seen $m] || $m in $stop} continue
            dict set seen $m 1
            lappend todo $m
        }
    }
    return $seen
}

# Switch-level value of every net of NETLIST (text) with the nets INPUTS at
# VALUES (0/1): dict net -> 0, 1 or X.  A net is 1 when a path of pfets that
# are surely on reaches supply and no path of nfets that may be on (gate 1
# or X) reaches ground; 0 the other way; X otherwise (a fight, or floating).
# An X gate can spoil a value but never make one.  Every net starts at X and
# each pass computes all nets from the last pass's values, until a pass
# changes nothing; a circuit without loops settles within one pass per group
# plus one.  Bounded by that count: a net still changing then is X.
proc ::arlune::paths::eval {netlist inputs values {supply ""} {ground ""}} {
    if {$supply eq ""} {set supply $::arlune::paths::supply}
    if {$ground eq ""} {set ground $::arlune::paths::ground}
    set devs [dict get [Parse $netlist] devs]
    if {[llength $inputs] != [llength $values]} {error "[llength $inputs] inputs, [llength $values] values"}
    set vals [dict create]
    foreach dev $devs {foreach t {d g s} {dict set vals [dict get $dev $t] X}}
    set free [lsort [dict keys $vals]]
    foreach n $free {
        if {$n in $supply} {dict set vals $n 1} elseif {$n in $ground} {dict set vals $n 0}
    }
    foreach n $inputs v $values {
        if {![dict exists $vals $n]} {error "input $n is no net of the netlist"}
        if {$n in $supply || $n in $ground} {error "input $n is a rail"}
        if {$v ni {0 1}} {error "input $n: value $v is not 0 or 1"}
        dict set vals $n $v
    }
    set free [lmap n $free {if {$n in $supply || $n in $ground || $n in $inputs} continue; set n}]
    set rails [concat $supply $ground]
    set bound [expr {[llength [Groups $devs $rails]] + 1}]
    for {set pass 0} {$pass < $bound} {incr pass} {
        set upsure [Reach $supply $devs p $vals {1} [concat $ground $inputs]]
        set upmay [Reach $supply $devs p $vals {1 X} [concat $ground $inputs]]
        set dnsure [Reach $ground $devs n $vals {1} [concat $supply $inputs]]
        set dnmay [Reach $ground $devs n $vals {1 X} [concat $supply $inputs]]
        set next $vals
        set changed {}
        foreach n $free {
            set v X
            if {[dict exists $upsure $n] && ![dict exists $dnmay $n]} {set v 1}
            if {[dict exists $dnsure $n] && ![dict exists $upmay $n]} {set v 0}
            if {$v ne [dict get $vals $n]} {lappend changed $n}
            dict set next $n $v
        }
        set vals $next
        if {![llength $changed]} break
    }
    if {$pass == $bound} {foreach n $changed {dict set vals $n X}}
    set ::arlune::paths::passes [expr {min($pass + 1, $bound)}]
    return $vals
}

# The command line: one line per finding.
proc ::arlune::paths::Main {argv} {
    set usage "usage: paths.tcl count FILE | eval FILE NET=0|1 ..."
    lassign $argv cmd file
    if {$cmd ni {count eval} || $file eq "" || ($cmd eq "count" && [llength $argv] != 2)} {
        puts stderr $usage
        exit 2
    }
    set f [open $file]
    set text [read $f]
    close $f
    if {$cmd eq "count"} {
        set c [count $text]
        puts [list PATHS [dict get $c P] [dict get $c Pinv] [dict get $c T]]
        set i 0
        foreach g [dict get $c groups] {
            puts [list GROUP [incr i] [dict get $g devices] [dict get $g gates] [dict get $g outputs]]
        }
        return
    }
    set ins {}; set vs {}
    foreach a [lrange $argv 2 end] {
        if {![regexp {^([^=]+)=([01])$} $a -> n v]} {puts stderr "$usage\nnot NET=0|1: $a"; exit 2}
        lappend ins $n; lappend vs $v
    }
    set vals [eval $text $ins $vs]
    foreach n [lsort -dictionary [dict keys $vals]] {puts [list NET $n [dict get $vals $n]]}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::arlune::paths::Main $::argv} err]} {
        puts stderr "paths.tcl: $err"
        exit 1
    }
}

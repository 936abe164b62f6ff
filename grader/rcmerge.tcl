# Simulation netlist with the right capacitances (grader/magic/extract.tcl,
# ARLUNE_MODE=sim).  Magic's extresist keeps every coupling capacitor and adds
# it again to the substrate (Magic issue #550), so its netlist is kept only for
# the devices and the R network; every capacitance comes from the C-only
# extraction, spread over the R network's nodes of its net.  Also the check
# that a netlist's per-net and per-pair capacitance equals the C-only one.
# Loaded by the arlune package and sourced by Magic's own Tcl: plain Tcl only.
namespace eval ::arlune::rc {
    # each net's and each pair's total: the C-only figure within this fraction
    variable tol 0.01
    # Supply and well nets (the kit's pg pin names): their side of every
    # capacitor sits on the port node.  A rail is held there by its source;
    # its inner R (up to a few hundred ohm of li1 strap) times a few fF is
    # under a ps.  Spread over the rail's 30-odd nodes, lab 2's capacitors
    # made the matrix dense (1,600 capacitors on 150 nodes, 10 times the
    # C-only netlist's time per step).
    variable rails {VPWR VGND VPB VNB}
}

# Lines of a SPICE netlist with continuation lines joined.
proc ::arlune::rc::Lines {text} {
    regsub -all {\n\+} $text { } text
    split $text \n
}

# A SPICE value in fF ("0.07942f", "0", "1e-16").
proc ::arlune::rc::Value {s} {
    set mult {t 1e27 g 1e24 meg 1e21 k 1e18 m 1e12 u 1e9 n 1e6 p 1e3 f 1 a 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?$} $s -> num sfx] || ![string is double -strict $num]} {
        error "not a SPICE value: $s"
    }
    if {$sfx eq ""} {return [expr {$num * 1e15}]}
    expr {$num * [dict get $mult [string tolower $sfx]]}
}

# fF as written back: fixed point (no exponent next to the suffix) to 1e-9 fF,
# so that a pair split into many pieces still sums to its C-only figure.
proc ::arlune::rc::Fmt {v} {
    set s [string trimright [format %.9f $v] 0]
    string trimright $s .
}

# Netlist TEXT as a dict: cell, ports, nodes (every node name), caps (list of
# {a b fF}), rs (R lines).
proc ::arlune::rc::Parse {text} {
    set d [dict create cell "" ports {} nodes {} caps {} rs {}]
    foreach l [Lines $text] {
        set w [split [string trim $l]]
        set w [lsearch -all -inline -not -exact $w ""]
        if {![llength $w]} continue
        set k [string toupper [string index [lindex $w 0] 0]]
        if {[string equal -nocase [lindex $w 0] .subckt]} {
            dict set d cell [lindex $w 1]
            dict set d ports [lmap p [lrange $w 2 end] {if {[string match *=* $p]} break; set p}]
            foreach p [dict get $d ports] {dict set d nodes $p 1}
        } elseif {$k eq "C"} {
            lassign $w - a b v
            dict lappend d caps [list $a $b [Value $v]]
            dict set d nodes $a 1
            dict set d nodes $b 1
        } elseif {$k eq "R"} {
            dict lappend d rs $l
            dict set d nodes [lindex $w 1] 1
            dict set d nodes [lindex $w 2] 1
        } elseif {$k eq "X"} {
            # terminals: up to the model, the word before the first parameter
            set e [lsearch -glob $w *=*]
            if {$e < 0} {set e [llength $w]}
            foreach n [lrange $w 1 [expr {$e - 2}]] {dict set d nodes $n 1}
        } elseif {$k eq "M"} {
            foreach n [lrange $w 1 4] {dict set d nodes $n 1}
        }
    }
    dict set d nodes [dict keys [dict get $d nodes]]
    return $d
}

# The net (a node of the C-only netlist) that node NODE of an extresist
# netlist belongs to, or "".  extresist names a net's nodes NET.tK (device
# terminals) and NET.nK (branch points); a net it replaced whole (Magic's
# generated a_X_Y# names) loses its "#".
proc ::arlune::rc::Netof {node nets} {
    if {[dict exists $nets $node]} {return $node}
    if {[regexp {^(.*)\.[tn][0-9]+$} $node -> base]} {
        if {[dict exists $nets $base]} {return $base}
        if {[dict exists $nets $base#]} {return $base#}
    }
    return ""
}

# The C-only netlist's nets as a dict (name -> 1).
proc ::arlune::rc::Nets {conly} {
    set nets {}
    foreach n [dict get $conly nodes] {dict set nets $n 1}
    return $nets
}

# The capacitance extresist put on each of its nodes (rnode lines of
# CELL.res.ext, aF; a node drawn twice, as a port with two labels, adds up).
proc ::arlune::rc::Weights {resext} {
    set w {}
    set f [open $resext]
    try {set t [read $f]} finally {close $f}
    foreach l [split $t \n] {
        if {[lindex $l 0] ne "rnode"} continue
        set n [lindex $l 1]
        dict set w $n [expr {([dict exists $w $n] ? [dict get $w $n] : 0.0) + [lindex $l 3]}]
    }
    return $w
}

# The nodes of WEIGHTS (Weights) with a negative capacitance; with a
# FLOOR, WEIGHTS with those nodes set to it instead.
proc ::arlune::rc::Negative {weights {floor ""}} {
    set neg [dict filter $weights script {n w} {expr {$w < 0}}]
    if {$floor eq ""} {return [dict keys $neg]}
    foreach n [dict keys $neg] {dict set weights $n $floor}
    return $weights
}

# The substrate node named in a .ext file ("substrate NAME ...").
proc ::arlune::rc::Substrate {ext} {
    set f [open $ext]
    try {set t [read $f]} finally {close $f}
    if {![regexp -line {^substrate "?([^" ]+)"?} $t -> s]} {error "no substrate line in $ext"}
    return $s
}

# How each net's capacitance is split over its nodes of the R network: dict
# net -> {node share ...}, shares summing to 1.  The share of a node is the
# capacitance extresist put on it over the net's: extresist spreads a net's C
# over its nodes by each node's share of the net's area, which is where the
# C really is; only its total is wrong.  A net whose nodes carry none of it
# is split evenly.  The substrate is ground: its side stays on its one node,
# where the C-only netlist has it.
proc ::arlune::rc::Shares {rx nets weights substrate} {
    set members {}
    foreach n [dict get $rx nodes] {
        set net [Netof $n $nets]
        if {$net eq ""} {error "extresist node $n belongs to no net of the C-only extraction"}
        if {$net ne $substrate} {dict lappend members $net $n}
    }
    set shares [dict create $substrate [list $substrate 1.0]]
    foreach net [dict keys $nets] {
        if {$net eq $substrate} continue
        set ns [expr {[dict exists $members $net] ? [lsort [dict get $members $net]] : [list $net]}]
        set sum 0.0
        foreach n $ns {set sum [expr {$sum + ([dict exists $weights $n] ? [dict get $weights $n] : 0.0)}]}
        set s {}
        foreach n $ns {
            set w [expr {[dict exists $weights $n] ? [dict get $weights $n] : 0.0}]
            lappend s $n [expr {$sum > 0 ? $w / $sum : 1.0 / [llength $ns]}]
        }
        dict set shares $net $s
    }
    return $shares
}

# How one capacitor between nets with node shares SA and SB ({node share
# ...}) is split: {nodeA nodeB fraction ...}.  Each node of either net gets
# its share of the capacitor, as the product split (every node of A to every
# node of B) gives it, but in at most |A| + |B| - 1 pieces, matched in node
# order (the north-west corner of the transport table).  The product split
# made a dense matrix: lab 2's cells had 6,000 capacitors on 150 nodes and
# ngspice spent 30 times longer per time step than on the C-only netlist.
proc ::arlune::rc::Pieces {sa sb} {
    set r {}
    set i 0; set j 0
    set ra [lindex $sa 1]; set rb [lindex $sb 1]
    while 1 {
        set lasta [expr {$i + 2 == [llength $sa]}]
        set lastb [expr {$j + 2 == [llength $sb]}]
        # a net's last node takes all the other net has left: the shares sum
        # to 1 only to rounding, and no node may lose its part
        if {$lasta && $lastb} {
            set f [expr {max($ra, $rb)}]
        } elseif {$lasta} {
            set f $rb
        } elseif {$lastb} {
            set f $ra
        } else {
            set f [expr {min($ra, $rb)}]
        }
        if {$f > 0} {lappend r [lindex $sa $i] [lindex $sb $j] $f}
        if {$lasta && $lastb} break
        set ra [expr {$ra - $f}]; set rb [expr {$rb - $f}]
        if {!$lasta && ($lastb || $ra <= $rb)} {
            incr i 2; set ra [lindex $sa $i+1]
            if {$rb <= 0 && !$lastb} {incr j 2; set rb [lindex $sb $j+1]}
        } else {
            incr j 2; set rb [lindex $sb $j+1]
        }
    }
    return $r
}

# The simulation netlist: RXTEXT (extresist) with its C lines replaced by
# CONLYTEXT's capacitors, each split over the nodes of both its nets (Pieces),
# so each net's total, each pair's total and each node's share stay the
# C-only ones.  R and C lines sorted and renumbered: one layout, one netlist.
proc ::arlune::rc::merge {rxtext conlytext weights substrate} {
    # one R network and one set of caps per subcircuit: a layout with
    # subcells (one .subckt each) is not merged
    foreach t [list $rxtext $conlytext] {
        if {[regexp -all -line -nocase {^\.subckt } $t] != 1} {error "the extraction has subcells, which the R-C merge does not handle: flatten the layout"}
    }
    set rx [Parse $rxtext]
    set conly [Parse $conlytext]
    if {[dict get $rx cell] ne [dict get $conly cell] || [dict get $rx ports] ne [dict get $conly ports]} {
        error "the R and the C-only extraction disagree on the subcircuit: [dict get $rx cell] {[dict get $rx ports]} vs [dict get $conly cell] {[dict get $conly ports]}"
    }
    variable rails
    set shares [Shares $rx [Nets $conly] $weights $substrate]
    foreach net $rails {
        if {[dict exists $shares $net]} {dict set shares $net [list $net 1.0]}
    }
    set c {}
    foreach cap [dict get $conly caps] {
        lassign $cap a b v
        foreach {na nb f} [Pieces [dict get $shares $a] [dict get $shares $b]] {
            set key [lsort [list $na $nb]]
            dict set c $key [expr {([dict exists $c $key] ? [dict get $c $key] : 0.0) + $v * $f}]
        }
    }
    set clines {}
    dict for {key v} $c {
        if {[Fmt $v] in {0 ""}} continue
        lappend clines "[join $key] [Fmt $v]f"
    }
    set out {}
    foreach l [split $rxtext \n] {
        if {[regexp {^[RC]\d+ } $l]} continue
        if {[string match -nocase .ends* $l]} {
            set i 0
            foreach rest [lsort [lmap r [dict get $rx rs] {regsub {^R\d+ } $r {}}]] {lappend out "R$i $rest"; incr i}
            set i 0
            foreach rest [lsort $clines] {lappend out "C$i $rest"; incr i}
        }
        lappend out $l
    }
    join $out \n
}

# The simulation netlist SIMTEXT (merge's) made cheaper to simulate, for the
# characteriser (char/README.md, Methods): the coupling between each pair
# of signal nets, CONLYTEXT's figure, sits on one pair of nodes, the pair
# that merge gave its largest piece; a supply or well net's capacitors stay
# as merge spread them, and so do the resistors.  Each net's and each pair's
# total stay the C-only ones (check holds the result to them).  On lab 2's
# cells 628 capacitors become 291, a quarter less time per step, and the
# tables move by under 0.1 %; putting the supply side on one node too (95
# capacitors) moved a delay by 0.4 %, and shorting the resistors below 30
# ohm a delay at the largest load by 3 ps: neither is done.
proc ::arlune::rc::reduce {simtext conlytext} {
    variable rails
    set nets [Nets [Parse $conlytext]]
    set p [Parse $simtext]
    # capacitance per node pair, then each signal pair's onto its largest piece
    set pc [dict create]
    foreach c [dict get $p caps] {
        lassign $c a b v
        set key [lsort [list $a $b]]
        dict set pc $key [expr {([dict exists $pc $key] ? [dict get $pc $key] : 0.0) + $v}]
    }
    set pairs [dict create]
    foreach key [lsort [dict keys $pc]] {
        set v [dict get $pc $key]
        lassign $key a b
        set na [Netof $a $nets]; set nb [Netof $b $nets]
        if {$na eq "" || $nb eq ""} {error "capacitor node [expr {$na eq "" ? $a : $b}] belongs to no net of the C-only extraction"}
        set nk [expr {$na in $rails || $nb in $rails ? $key : [lsort [list $na $nb]]}]
        if {![dict exists $pairs $nk]} {dict set pairs $nk [list 0.0 -1.0 $a $b]}
        lassign [dict get $pairs $nk] tot big ka kb
        if {$v > $big} {set big $v; set ka $a; set kb $b}
        dict set pairs $nk [list [expr {$tot + $v}] $big $ka $kb]
    }
    set out {}
    foreach l [Lines $simtext] {
        if {[regexp -nocase {^C} $l]} continue
        if {[string match -nocase .ends* $l]} {
            set i 0
            dict for {nk x} $pairs {
                lassign $x tot - a b
                if {[Fmt $tot] in {0 ""}} continue
                lappend out "C$i $a $b [Fmt $tot]f"
                incr i
            }
        }
        lappend out $l
    }
    join $out \n
}

# Capacitance per net and per net pair of netlist P (parsed), nodes mapped
# to NETS: dict {net {NET fF} pair {{A B} fF} stray {NODE ...}}.
proc ::arlune::rc::Totals {p nets} {
    set r [dict create net {} pair {} stray {}]
    foreach n [dict keys $nets] {dict set r net $n 0.0}
    foreach cap [dict get $p caps] {
        lassign $cap a b v
        set na [Netof $a $nets]; set nb [Netof $b $nets]
        foreach x [list $a $b] y [list $na $nb] {
            if {$y eq "" && $x ni [dict get $r stray]} {dict lappend r stray $x}
        }
        if {$na eq "" || $nb eq ""} continue
        dict set r net $na [expr {[dict get $r net $na] + $v}]
        if {$nb ne $na} {dict set r net $nb [expr {[dict get $r net $nb] + $v}]}
        set key [lsort [list $na $nb]]
        dict set r pair $key [expr {([dict exists $r pair $key] ? [dict get $r pair $key] : 0.0) + $v}]
    }
    return $r
}

# Check netlist SIMTEXT against the C-only CONLYTEXT: per net the total
# (ground + all coupling), per pair of nets the coupling, within tol.  One
# line per finding: RCNET NET SIM CONLY PASS|FAIL, RCPAIR A B SIM CONLY
# PASS|FAIL, RCNODE NODE FAIL (a capacitor on no C-only net), and last
# RCTOTAL SIM CONLY NFAIL PASS|FAIL (fF).
proc ::arlune::rc::check {simtext conlytext} {
    variable tol
    set conly [Parse $conlytext]
    set nets [Nets $conly]
    set sim [Parse $simtext]
    set s [Totals $sim $nets]
    set c [Totals $conly $nets]
    set out {}; set nfail 0
    foreach kind {net pair} word {RCNET RCPAIR} {
        set keys [lsort -unique [concat [dict keys [dict get $s $kind]] [dict keys [dict get $c $kind]]]]
        foreach k $keys {
            set sv [expr {[dict exists $s $kind $k] ? [dict get $s $kind $k] : 0.0}]
            set cv [expr {[dict exists $c $kind $k] ? [dict get $c $kind $k] : 0.0}]
            set ok [expr {abs($sv - $cv) <= $tol * abs($cv)}]
            if {!$ok} {incr nfail}
            lappend out [list $word {*}$k [format %.5f $sv] [format %.5f $cv] [expr {$ok ? "PASS" : "FAIL"}]]
        }
    }
    foreach n [dict get $s stray] {lappend out [list RCNODE $n FAIL]; incr nfail}
    set ts 0.0; set tc 0.0
    foreach cap [dict get $sim caps] {set ts [expr {$ts + [lindex $cap 2]}]}
    foreach cap [dict get $conly caps] {set tc [expr {$tc + [lindex $cap 2]}]}
    lappend out [list RCTOTAL [format %.5f $ts] [format %.5f $tc] $nfail [expr {$nfail ? "FAIL" : "PASS"}]]
    return $out
}

# Netlist TEXT with each floating net (R-connected nodes that reach no device
# terminal and no port: a shape drawn apart) tied to ground by 1 Pohm, one
# line "RFLOAT<i> NODE 0 1e15" per net before .ends.  Its nodes connect only
# through capacitors, so the DC matrix is singular and ngspice's operating
# point fails for the whole bench; at DC such a net then sits at 0 V and the
# resistor carries no current, and its RC (1e15 x 1e-15 F = 1 s) leaves the
# net floating over a transient of nanoseconds.
proc ::arlune::rc::tie {text} {
    set d [Parse $text]
    set parent [dict create]
    foreach n [dict get $d nodes] {dict set parent $n $n}
    set find {{parent n} {
        while {[dict get $parent $n] ne $n} {set n [dict get $parent $n]}
        return $n
    }}
    foreach l [dict get $d rs] {
        set w [lsearch -all -inline -not -exact [split [string trim $l]] ""]
        set a [apply $find $parent [lindex $w 1]]
        set b [apply $find $parent [lindex $w 2]]
        if {$a ne $b} {dict set parent $a $b}
    }
    set live [dict create]
    foreach p [dict get $d ports] {dict set live [apply $find $parent $p] 1}
    foreach l [Lines $text] {
        set w [lsearch -all -inline -not -exact [split [string trim $l]] ""]
        set k [string toupper [string index [lindex $w 0] 0]]
        if {$k eq "X"} {
            set e [lsearch -glob $w *=*]
            if {$e < 0} {set e [llength $w]}
            set terms [lrange $w 1 [expr {$e - 2}]]
        } elseif {$k eq "M"} {
            set terms [lrange $w 1 4]
        } else continue
        foreach n $terms {dict set live [apply $find $parent $n] 1}
    }
    set ties {}
    set done [dict create]
    foreach n [lsort [dict get $d nodes]] {
        set r [apply $find $parent $n]
        if {[dict exists $live $r] || [dict exists $done $r] || $n eq "0"} continue
        dict set done $r 1
        lappend ties "RFLOAT[llength $ties] $n 0 1e15"
    }
    if {![llength $ties]} {return $text}
    set i [string last "\n.ends" $text]
    if {$i < 0} {error "no .ends in the simulation netlist"}
    string cat [string range $text 0 $i] [join $ties \n] [string range $text $i end]
}

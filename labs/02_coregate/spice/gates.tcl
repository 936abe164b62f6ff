#!/usr/bin/env tclsh
# Lab 2's schematic-level netlists, written from gate-level descriptions so
# that nobody hand-writes a transistor.  A gate is one static CMOS stage,
# OUT = !(EXPR): its nfets are EXPR (and = series, or = parallel) from OUT to
# VGND, its pfets the dual from OUT to VPWR.  An input inverter is `1l`
# (one nfet, one pfet) or `2l` (lab 1's stacked inverter: two nfets in
# series, two pfets in series, all gates on the input), per cell.
#   tclsh labs/02_coregate/spice/gates.tcl ?OUTDIR?    (default: this folder)
# prints one line per netlist written: SPICE CELL FILE.
namespace eval ::arlune::gates {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]
    # one size for every device: the count, not the drive, is the lesson
    variable size {n {sky130_fd_pr__nfet_01v8 0.42} p {sky130_fd_pr__pfet_01v8_hvt 0.84}}
    variable length 0.15
    # the kit's port order: inputs, rails, outputs
    variable rails {VGND VNB VPB VPWR}

    # circuit -> what (header text), pins (inputs and outputs), and gates
    # (`inv OUT IN`, `gate OUT EXPR`) or bench (a .bench file of the tree)
    variable circuits {
        prim5 {
            what {f = a'(b + c') + d'e as primitive gates (the paper's Fig. 1(b)): inverters on a, c, d; OAI21; NAND2; NAND2}
            pins {A B C D E Y}
            gates {
                inv  An A
                inv  Cn C
                inv  Dn D
                gate n1 {and {or B Cn} An}
                gate n2 {and Dn E}
                gate Y  {and n1 n2}
            }
        }
        core5 {
            what {f = a'(b + c') + d'e as one CoreGate (the paper's Fig. 1(c)): Y = !((a + b'c)(d + e')), inverters on b and e}
            pins {A B C D E Y}
            gates {
                inv  Bn B
                inv  En E
                gate Y {and {or A {and Bn C}} {or D En}}
            }
        }
        literal_prim {
            what {the literal reading f = a(b + c) + de as primitive gates: OAI21, NAND2, NAND2, no inverter}
            pins {A B C D E Y}
            gates {
                gate n1 {and {or B C} A}
                gate n2 {and D E}
                gate Y  {and n1 n2}
            }
        }
        literal_core {
            what {the literal reading f = a(b + c) + de as one CoreGate: Y = !((a' + b'c')(d' + e')), every input inverted}
            pins {A B C D E Y}
            gates {
                inv  An A
                inv  Bn B
                inv  Cn C
                inv  Dn D
                inv  En E
                gate Y {and {or An {and Bn Cn}} {or Dn En}}
            }
        }
        c17_nand {
            what {ISCAS-85 c17 as published: six NAND2 (tests/fixtures/c17.bench)}
            pins {N1 N2 N3 N6 N7 N22 N23}
            bench tests/fixtures/c17.bench
        }
        c17_core {
            what {c17 as one CoreGate per output, factored: 22 = !((1' + 3')(2' + 3 6)), 23 = !(3 6 + 2'7'); inputs 1, 2, 3, 7 inverted}
            pins {N1 N2 N3 N6 N7 N22 N23}
            gates {
                inv  N1n N1
                inv  N2n N2
                inv  N3n N3
                inv  N7n N7
                gate N22 {and {or N1n N3n} {or N2n {and N3 N6}}}
                gate N23 {or {and N3 N6} {and N2n N7n}}
            }
        }
        c17_sop {
            what {c17 as one CoreGate per output, 22 as a sum of products: 22 = !(1'2' + 1'3 6 + 3'2'), 23 = !(3 6 + 2'7'); inputs 1, 2, 3, 7 inverted}
            pins {N1 N2 N3 N6 N7 N22 N23}
            gates {
                inv  N1n N1
                inv  N2n N2
                inv  N3n N3
                inv  N7n N7
                gate N22 {or {and N1n N2n} {and N1n N3 N6} {and N3n N2n}}
                gate N23 {or {and N3 N6} {and N2n N7n}}
            }
        }
    }

    # subckt, circuit, input inverters
    variable cells {
        sky130_ar_sc_hd__prim5_1         prim5        1l
        sky130_ar_sc_hd__prim5_2l        prim5        2l
        sky130_ar_sc_hd__core5_1         core5        2l
        sky130_ar_sc_hd__core5_1l        core5        1l
        sky130_ar_sc_hd__literal_prim    literal_prim 1l
        sky130_ar_sc_hd__literal_core_1l literal_core 1l
        sky130_ar_sc_hd__literal_core_2l literal_core 2l
        sky130_ar_sc_hd__c17_nand        c17_nand     1l
        sky130_ar_sc_hd__c17_core_1l     c17_core     1l
        sky130_ar_sc_hd__c17_core_2l     c17_core     2l
        sky130_ar_sc_hd__c17_sop_1l      c17_sop      1l
        sky130_ar_sc_hd__c17_sop_2l      c17_sop      2l
    }
}

# The gates of a .bench file (ISCAS form), nets named N<name>: a NAND or NOR
# is one CMOS stage, a NOT an inverter; any other gate would be two stages
# and is refused rather than silently built.
proc ::arlune::gates::Bench {file} {
    variable root
    set f [open [file join $root $file]]
    set text [read $f]
    close $f
    set gates {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#" || [regexp {^(INPUT|OUTPUT)\(} $l]} continue
        if {![regexp {^(\S+)\s*=\s*(\w+)\((.*)\)$} $l -> out op args]} {error "$file: cannot read '$l'"}
        set ins [lmap a [split $args ,] {string cat N [string trim $a]}]
        switch -- $op {
            NAND {lappend gates gate N$out [list and {*}$ins]}
            NOR  {lappend gates gate N$out [list or {*}$ins]}
            NOT  {lappend gates inv N$out [lindex $ins 0]}
            default {error "$file: $op is not one CMOS stage"}
        }
    }
    return $gates
}

# EXPR with and/or swapped: the pfet network of a gate.
proc ::arlune::gates::Dual {e} {
    if {[llength $e] == 1} {return $e}
    set op [expr {[lindex $e 0] eq "and" ? "or" : "and"}]
    list $op {*}[lmap c [lrange $e 1 end] {Dual $c}]
}

# EXPR in Liberty syntax, for the netlist's comments.
proc ::arlune::gates::Text {e} {
    if {[llength $e] == 1} {return $e}
    set parts [lmap c [lrange $e 1 end] {
        set t [Text $c]
        expr {[llength $c] > 1 && [lindex $e 0] eq "and" ? "($t)" : $t}
    }]
    join $parts [expr {[lindex $e 0] eq "and" ? " & " : " | "}]
}

# Lines of the devices of network EXPR (and = series, first term nearest
# TOP) of TYPE (n|p) between nets TOP and BOT.  Device and inner-net names
# are counted in the caller's array N: XN1, XP1 ..., OUT_n1, OUT_p1 ...
proc ::arlune::gates::Net {e type top bot out nvar} {
    variable size
    variable length
    upvar 1 $nvar n
    if {[llength $e] == 1} {
        lassign [dict get $size $type] model w
        set b [expr {$type eq "n" ? "VNB" : "VPB"}]
        set name X[string toupper $type][incr n(dev$type)]
        return [list "$name $top $e $bot $b $model L=$length W=$w nf=1 m=1"]
    }
    set kids [lrange $e 1 end]
    set lines {}
    if {[lindex $e 0] eq "or"} {
        foreach c $kids {lappend lines {*}[Net $c $type $top $bot $out n]}
        return $lines
    }
    set a $top
    set left [llength $kids]
    foreach c $kids {
        set z [expr {[incr left -1] ? "${out}_$type[incr n($out$type)]" : $bot}]
        lappend lines {*}[Net $c $type $a $z $out n]
        set a $z
    }
    return $lines
}

# PINS in the kit's order: the inputs, RAILS, then the outputs (the pins
# some gate of GATES drives).
proc ::arlune::gates::Ports {pins gates rails} {
    set outs [lmap {k o e} $gates {set o}]
    concat [lmap p $pins {if {$p in $outs} continue; set p}] $rails [lmap p $pins {if {$p ni $outs} continue; set p}]
}

# The netlist text of CELL: circuit CIRCUIT with input inverters STYLE.
proc ::arlune::gates::Cell {cell circuit style} {
    variable circuits
    variable rails
    set c [dict get $circuits $circuit]
    set gates [expr {[dict exists $c bench] ? [Bench [dict get $c bench]] : [dict get $c gates]}]
    set hasinv [expr {[lsearch -exact [lmap {k o e} $gates {set k}] inv] >= 0}]
    if {$style eq "2l" && !$hasinv} {
        error "$cell: a 2l cell of $circuit, which has no inverter to stack"
    }
    array set n {devn 0 devp 0}
    set inv [expr {!$hasinv ? "no input inverter" : $style eq "2l" ? "input inverters two-high stacked (2L)" : "input inverters plain (1L)"}]
    set out [list "* $cell: [dict get $c what]" \
        "* $inv; W 0.42/0.84 um, L 0.15 um" \
        "* written by labs/02_coregate/spice/gates.tcl from its gate-level description: do not edit" \
        ".subckt $cell [Ports [dict get $c pins] $gates $rails]"]
    foreach {kind o e} $gates {
        if {$kind eq "inv"} {
            lappend out "* $o = !$e"
            # a stacked inverter is a gate whose two stacks are both series
            set ne [expr {$style eq "2l" ? [list and $e $e] : $e}]
            set pe $ne
        } elseif {$kind eq "gate"} {
            lappend out "* $o = !([Text $e])"
            set ne $e
            set pe [Dual $e]
        } else {
            error "$circuit: '$kind' is neither inv nor gate"
        }
        lappend out {*}[Net $ne n $o VGND $o n] {*}[Net $pe p $o VPWR $o n]
    }
    lappend out .ends
    return "[join $out \n]\n"
}

# Write every cell into DIR.
proc ::arlune::gates::main {dir} {
    variable cells
    file mkdir $dir
    foreach {cell circuit style} $cells {
        set file [file join $dir $cell.spice]
        set f [open $file w]
        puts -nonewline $f [Cell $cell $circuit $style]
        close $f
        puts [list SPICE $cell $file]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::arlune::gates::main [expr {[llength $argv] ? [lindex $argv 0] : $::arlune::gates::here}]
}

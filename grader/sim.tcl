# Simulation of the extracted cell: leakage against the kit's peer in both
# input states, and the function, per corner of the lab.
namespace eval ::arlune::check {}

# The kit's peer cell extracted exactly as the student's (junction areas
# and parasitics included), once per run and MODE (sim: R and C; lvs: the
# devices alone, for DC).
proc ::arlune::check::Peer {ctx {mode sim}} {
    set dir [file join [dict get $ctx run] peer_$mode]
    set peer [dict get $ctx lab peer]
    set net [file join $dir $peer.spice]
    if {![file exists $net]} {
        file mkdir $dir
        file copy -force [::arlune::cells::layout $peer] $dir
        magic $dir extract.log extract.tcl [dict create ARLUNE_CELL $peer ARLUNE_MODE $mode]
        if {![file exists $net]} {error "extraction of $peer failed" {} TOOLFAIL}
    }
    return $net
}

# NET's subcircuit CELL renamed CELL__dc into FILE: the DC copy sits in the
# deck beside the one with parasitics.
proc ::arlune::check::DcCopy {net cell file} {
    set t [::arlune::slurp $net]
    regsub -all -line -nocase [string cat {^(\.subckt\s+)} $cell {(\s)}] $t [string cat {\1} $cell {__dc\2}] t
    ::arlune::spit $file $t
}

# Port order of subcircuit CELL in NET.
proc ::arlune::check::Ports {net cell} {
    set t [::arlune::slurp $net]
    # join continuation lines
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    return {}
}

# Expand "Xname PIN=net ... @TAG@" lines into port order; TAGS maps each
# tag to {subcircuit ports}.
proc ::arlune::check::Expand {deck tags} {
    set out {}
    foreach line [split $deck \n] {
        set tag [lindex $line end]
        if {[dict exists $tags $tag]} {
            lassign [dict get $tags $tag] c ports
            set map {}
            foreach pn [lrange $line 1 end-1] {
                lassign [split $pn =] p n
                dict set map $p $n
            }
            set nets {}
            foreach p $ports {
                if {![dict exists $map $p]} {error "port $p of $c is not one of the lab's pins" {} PORT}
                lappend nets [dict get $map $p]
            }
            foreach p [dict keys $map] {
                if {$p ni $ports} {error "the extracted $c has no port $p" {} PORT}
            }
            set line "[lindex $line 0] $nets $c"
        }
        lappend out $line
    }
    join $out \n
}

# Leakage ratios (cell / peer) per state and the function, at CORNER.
proc ::arlune::check::sim {ctx corner} {
    set m {}; set why {}
    set cell [dict get $ctx cell]
    set tag [string map {. _} $corner]
    set k leak_${tag}
    set wf func_${tag}_errors
    set sims [list ${k}_a0_ratio ${k}_a1_ratio $wf]
    set r [SimWhy $ctx]
    if {$r ne ""} {
        foreach x $sims {dict set why $x $r}
        return [dict create metrics $m why $why]
    }
    set net [Extracted $ctx sim]
    set peer [Peer $ctx]
    set pcell [dict get $ctx lab peer]
    set dir [file join [dict get $ctx run] sim_$tag]
    file mkdir $dir
    file copy -force $net [file join $dir dut.spice]
    file copy -force $peer [file join $dir peer.spice]
    DcCopy [Extracted $ctx lvs] $cell [file join $dir dutdc.spice]
    DcCopy [Peer $ctx lvs] $pcell [file join $dir peerdc.spice]
    set c [dict get $ctx lab corners $corner]
    set deck [::arlune::slurp [file join [dict get $ctx lab dir] [dict get $ctx lab deck]]]
    set deck [string map [list @MODELS@ [dict get $ctx kit models] @CORNER@ [dict get $c models] \
        @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd]] $deck]
    set tags [dict create @DUT@ [list $cell [Ports $net $cell]] @PEER@ [list $pcell [Ports $peer $pcell]] \
        @DUTDC@ [list ${cell}__dc [Ports [Extracted $ctx lvs] $cell]] \
        @PEERDC@ [list ${pcell}__dc [Ports [Peer $ctx lvs] $pcell]]]
    if {[catch {Expand $deck $tags} deck opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "PORT"} {return -options $opts $deck}
        foreach x [list ${k}_a0_ratio ${k}_a1_ratio $wf] {dict set why $x "cannot simulate: $deck"}
        return [dict create metrics $m why $why]
    }
    # the kit's models for the devices of these netlists only (grader/models.tcl)
    ::arlune::spit [file join $dir bench.spice] [::arlune::models::deck $deck $dir]
    # the kit's ngspice start-up (ngbehavior=hsa: how nf and W are read, which
    # moves the ss leakage by 5 %), one thread
    ::arlune::spit [file join $dir .spiceinit] \
        "[::arlune::slurp [file join [dict get $ctx kit tech] ngspice spinit]]\nset num_threads=1"
    # a device no model holds stops ngspice (exit 1, no deck lines): the
    # student's, said from its log; any other failure of Spice is the tool's
    set rc [catch {Spice $dir} out opts]
    set log [file join $dir ngspice.log]
    set nomodel [NoModel $ctx [expr {[file exists $log] ? [::arlune::slurp $log] : ""}]]
    if {$nomodel ne ""} {
        foreach x $sims {dict set why $x "cannot simulate: $nomodel"}
        return [dict create metrics $m why $why]
    }
    if {$rc} {return -options $opts $out}
    # every LEAK line the deck echoes must be there (Leak refuses the rest)
    set leak [Leak $out [regexp -all -inline {LEAK \S+ \S+} [join [regexp -all -inline -line {^echo "LEAK \S+ \S+} $deck] \n]]]
    if {![dict exists $leak peer a0] || ![dict exists $leak peer a1]} {
        error "ngspice gave no plain-Newton leakage for the kit's $pcell; see $dir/ngspice.log" {} TOOLFAIL
    }
    set vdd [dict get $c vdd]
    set bad {}; set n 0
    foreach f [Func $out [regexp -all -line {^echo "FUNC } $deck]] {
        lassign $f pin values v
        if {$v eq ""} continue
        incr n
        set want [::arlune::lab::eval [dict get $ctx functions $pin] $values]
        set ok [expr {$want ? $v > 0.9 * $vdd : $v < 0.1 * $vdd}]
        if {!$ok} {
            lappend bad "[join [lmap {pk px} $values {string cat $pk = $px}]]: $pin = [format %.3f $v] V, expected [expr {$want ? $vdd : 0}]"
        }
    }
    if {$n > 0 && $n == [regexp -all -line {^echo "FUNC } $deck]} {
        dict set m $wf [llength $bad]
        dict set why $wf "$corner: [join [lsort -unique $bad] {; }]"
    } else {
        dict set why $wf "$corner: the extracted cell did not simulate; [Excerpt $out]"
    }
    foreach st {a0 a1} {
        set p [dict get $leak peer $st]
        if {![dict exists $m $wf] || [dict get $m $wf] != 0} {
            set why_ "leakage is judged only on a cell that works ($corner function fails)"
        } elseif {[dict exists $leak dut $st] && min([dict get $leak dut $st], $p) < 1e-17} {
            # below what ngspice resolves here (cold corners): no ratio to judge
            set why_ "$corner A=[string index $st 1]: [format %.3g [expr {[dict get $leak dut $st] * 1e12}]] pA vs [format %.3g [expr {$p * 1e12}]] pA, below the bench's 1e-17 A resolution"
        } elseif {[dict exists $leak dut $st]} {
            set d [dict get $leak dut $st]
            dict set m ${k}_${st}_ratio [expr {round($d / $p * 1000) / 1000.0}]
            # the figures themselves, for the datasheet cross-check
            dict set m ${k}_${st}_A $d
            dict set m ${k}_${st}_peer_A $p
            set why_ "$corner A=[string index $st 1]: [format %.3g [expr {$d * 1e12}]] pA vs $pcell [format %.3g [expr {$p * 1e12}]] pA"
        } else {
            set why_ "$corner A=[string index $st 1]: no operating point by plain Newton iteration for the extracted cell (ngspice: [Excerpt $out])"
        }
        dict set why ${k}_${st}_ratio $why_
    }
    return [dict create metrics $m why $why]
}

# Why the cell in CTX cannot be simulated, or "".  Two pins on one net crash
# Magic's resistance extraction, and every floating shape is a net of its
# own that ngspice must solve: both get a reason before any simulation; so
# does a device the models cannot simulate (a reason, not a crash).
proc ::arlune::check::SimWhy {ctx} {
    set shorts [Shorts $ctx]
    set nets [Nets $ctx]
    set lab [dict get $ctx lab]
    if {[llength $shorts]} {
        return "pins [join [lindex $shorts 0] { and }] are one net in the layout: the cell cannot be simulated until each pin has a net of its own"
    } elseif {![::arlune::lab::within $lab nets $nets]} {
        return "the extracted cell has $nets nets, more than the [::arlune::lab::limit $lab nets] the bench simulates: every shape that connects to nothing is a net of its own; remove them"
    }
    foreach d [Devices [Extracted $ctx lvs]] {
        lassign $d name model w l
        if {[string match *nfet_01v8 $model] && $w ne "" && $w < 0.42} {
            return "nfet $name has W = $w um; the kit's nfet_01v8 model has no bin below W = 0.42 um, so the cell cannot be simulated"
        } elseif {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8}} {
            return "$name extracts as $model, which the bench cannot simulate"
        }
    }
    return ""
}

# Why ngspice stopped on the student's cell, when it found no model for one
# of its devices ("could not find a valid modelname" after the device's
# line, in the bench's copies Xd and Xf of the cell), else "".  The kit's
# models are binned by W and L: a device of a size no bin holds (a sliver of
# poly across diffusion makes one a few nm long) has none.
proc ::arlune::check::NoModel {ctx out} {
    # a device of the kit's peer (Xp) without its model too: the models
    # are at fault (a broken library or reduced deck), not the student
    set prev ""
    foreach l [split $out \n] {
        if {[string match "*could not find a valid modelname*" $l]
                && [regexp -nocase {^\s*m\.xp\.} $prev]} {return ""}
        if {[string trim $l] ne ""} {set prev $l}
    }
    set prev ""
    foreach l [split $out \n] {
        if {[string match "*could not find a valid modelname*" $l]
                && [regexp -nocase {^\s*m\.x[df]\.(x[^.\s]+)\.m(\S+)} $prev -> dev model]} {
            # the bench's scale is 1e-6: ngspice's l= and w= are in um
            set size ""
            if {[regexp {l=\s*(?:\S+\s+)?([-+0-9.eE]+)\s+w=\s*([-+0-9.eE]+)} $prev -> l w]
                    && [string is double -strict $l] && [string is double -strict $w]} {
                set size ", W = [format %.3g $w] um, L = [format %.3g $l] um"
            }
            return "[string toupper $dev 0 0] ($model$size) has no model in the kit at its size (ngspice: could not find a valid modelname): look for poly crossing diffusion where no transistor is meant"
        }
        if {[string trim $l] ne ""} {set prev $l}
    }
    return ""
}

# Port pairs Magic's LVS extraction found shorted: {{A B} ...}.
proc ::arlune::check::Shorts {ctx} {
    Extracted $ctx lvs
    set f [file join [dict get $ctx run] lvs extract.log]
    if {![file readable $f]} {error "no log of Magic's extraction $f" {} TOOLFAIL}
    set log [::arlune::slurp $f]
    set r {}
    foreach {- a b} [regexp -all -inline {Ports "([^"]*)" and "([^"]*)" are electrically shorted} $log] {
        lappend r [list $a $b]
    }
    return $r
}

# Nets of the cell as Magic's LVS extraction found them (floating ones too).
proc ::arlune::check::Nets {ctx} {
    Extracted $ctx lvs
    set ext [file join [dict get $ctx run] lvs [dict get $ctx cell].ext]
    if {![file readable $ext]} {error "Magic's extraction wrote no [file tail $ext]" {} TOOLFAIL}
    regexp -all -line {^node } [::arlune::slurp $ext]
}

# The operating points of ngspice output OUT that plain Newton iteration did
# not find: a note of gmin or source stepping or a transient op between an
# "OP who state" line and the next marks that point (dict "who state" -> 1).
proc ::arlune::check::Stepped {out} {
    set op ""
    set stepped {}
    foreach l [split $out \n] {
        if {[regexp {^OP (\S+ ?\S*)} $l -> op]} continue
        if {[regexp -nocase {gmin stepping|source stepping|transient op} $l]} {dict set stepped $op 1}
    }
    return $stepped
}

# Leakage currents in ngspice output OUT: {who {state amps}}, of the points
# plain Newton iteration found (Stepped discards the others; a line ending
# at its label is a point ngspice did not find).  WANT, when given, is the
# deck's lines {LEAK who state ...}: each must be in OUT.  A line missing or
# holding anything but a number is output the grader cannot read: TOOLFAIL.
# (Sign: ngspice's current flows into the source's + terminal.)
proc ::arlune::check::Leak {out {want {}}} {
    set leak {}
    set seen {}
    set stepped [Stepped $out]
    foreach l [split $out \n] {
        if {![regexp {^LEAK (\S+) (\S+)(?: (.*))?$} $l -> who st v]} continue
        dict set seen "LEAK $who $st" 1
        set v [Figure $v $l]
        if {$v ne "" && ![dict exists $stepped "$who $st"]} {
            dict set leak $who $st [expr {-$v}]
        }
    }
    foreach w $want {
        if {![dict exists $seen $w]} {error "ngspice printed no '$w' line" {} TOOLFAIL}
    }
    return $leak
}

# The figure V of ngspice's output line LINE: a number, or "" where ngspice
# printed none (its point or measurement failed; not-a-number and infinite
# values too: no figure of a circuit).  Anything else is TOOLFAIL.
proc ::arlune::check::Figure {v line} {
    set v [string trim $v]
    if {$v eq "" || [regexp -nocase {^[-+]?(nan|inf|infinity)$} $v]} {return ""}
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
        error "ngspice's line '[::arlune::printable [string range $line 0 120]]' holds '[::arlune::printable [string range $v 0 40]]' where a number belongs" {} TOOLFAIL
    }
    return $v
}

# The FUNC lines of ngspice output OUT: {pin {input value ...} volts} each,
# volts "" where ngspice printed none; N lines (the deck's count) or TOOLFAIL.
proc ::arlune::check::Func {out n} {
    set r {}
    foreach l [split $out \n] {
        if {![string match "FUNC *" $l]} continue
        if {![regexp {^FUNC (\S+)((?: [^ =]+=\S+)+)(?: (.*))?$} $l -> pin ins v]} {
            error "ngspice's line '[::arlune::printable [string range $l 0 120]]' is no FUNC line" {} TOOLFAIL
        }
        set values {}
        foreach a $ins {dict set values {*}[split $a =]}
        lappend r [list $pin $values [Figure $v $l]]
    }
    if {[llength $r] != $n} {error "ngspice printed [llength $r] FUNC lines, the deck echoes $n" {} TOOLFAIL}
    return $r
}

# ngspice -b bench.spice in DIR: its output.  ngspice that ran on the deck
# and found the circuit failing (a point not found, a transient aborted)
# exits 1 and its output says so: that is the cell's.  ngspice that did not
# start, was killed, exited otherwise, printed none of the deck's lines
# (each deck's control block begins with an OP line) or stopped before the
# deck's last line (END) is the grader's: TOOLFAIL.
proc ::arlune::check::Spice {dir} {
    set log [file join $dir ngspice.log]
    if {[catch {::arlune::run $dir ngspice.log [dict create OMP_NUM_THREADS 1] ngspice -b bench.spice} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "TOOLFAIL"} {return -options $opts $out}
        if {[lrange $code 1 1] ne "CHILDSTATUS" || [lindex $code 3] != 1} {return -options $opts $out}
        set out [::arlune::slurp $log]
    }
    if {![regexp -line {^OP } $out]} {
        error "ngspice printed none of the deck's lines (no OP line); see $log" {} TOOLFAIL
    }
    if {![regexp -line {^END$} $out]} {
        error "ngspice's output ends before the deck's last line (no END line); see $log" {} TOOLFAIL
    }
    return $out
}

# The first ngspice error line, for a reason a student can act on.
proc ::arlune::check::Excerpt {out} {
    foreach l [split $out \n] {
        if {[regexp -nocase {error|singular|not found|unknown|stepping|transient op} $l]} {return [string trim $l]}
    }
    return "ngspice printed no result"
}

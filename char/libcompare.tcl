# Liberty comparator: committed Liberty vs regenerated Liberty.
#
#   tclsh char/libcompare.tcl ?-rule commit|method? COMMITTED.lib REGENERATED.lib
#
# prints one line per finding
#   LIBDIFF <cell> <pin> <group> <index> <committed> <regenerated>
# and a last line `LIBCOMPARE <figures> <findings>`; exits 1 on any finding.
# A file missing, cut short, holding a line it cannot read or no cell: one
# line `LIBCOMPARE_ERROR <message>`, exit 1.
#
# The rule (one rule for every figure):
#   a number FAILS when |regenerated - committed| > 1 % of |committed|
#   AND |regenerated - committed| > the floor of its kind:
#      time (ns: delays, transitions, slew index, max_transition)   0.0005 ns (0.5 ps)
#      capacitance (pF: pin caps, load index, max_capacitance)      0.00001 pF (0.01 fF)
#      internal energy (pJ: rise_power/fall_power)                  0.00001 pJ (0.01 fJ)
#      leakage (nW: leakage_power, cell_leakage_power)              1e-7 nW (0.1 fW)
#      anything else (area, voltage, temperature, ...)              1e-9
#   i.e. the tolerance is max(1 % of the committed figure, floor): a figure
#   1.1 % off fails when 1.1 % of it is above the floor, a figure 0.9 % off
#   never fails.  A string (function, timing_sense, when, ...) must be equal.
#   A figure or group present on one side only is a finding ("-" on the
#   missing side), so a swapped, lost or extra table is always reported.
#
# The method rule (-rule method): the characteriser's default method against
# its reference method (char/README.md, Methods): 0.5 % instead of 1 %, and a
# time floor of 0.2 ps instead of 0.5 ps; the other floors as above (a
# fall_power near zero is the difference of two energies of some 40 fJ, which
# each method resolves to a few aJ, the reference too against its own
# tighter run).
#
# Keys: <cell> is "-" for library attributes; <pin> is "-" for cell-level
# figures; <group> names the figure, with the timing arc in parentheses
# (cell_rise(A), rise_power(A), timing(A) for timing_sense, leakage_power(!A));
# <index> is "i,j" (1-based slew, load) for table values, index_1:i / index_2:j
# for table indices (index_1:i, index_2:j), "-" for single figures.
namespace eval ::libcmp {
    variable rules {
        commit {rel 0.01  floors {time 0.0005 cap 0.00001 energy 0.00001 leak 0.0000001 other 1e-9}}
        method {rel 0.005 floors {time 0.0002 cap 0.00001 energy 0.00001 leak 0.0000001 other 1e-9}}
    }
}

source [file join [file dirname [file normalize [info script]]] libread.tcl]

# The parsed statements of a Liberty file (char/libread.tcl).
proc ::libcmp::read_file {path} {::libread::read_file $path}

# ---------------------------------------------------------------- flatten

# Flatten a parsed library into a dict {cell pin group index} -> value.
proc ::libcmp::flatten {tree} {
    set d [dict create]
    foreach s $tree {
        if {[lindex $s 0] eq "group" && [lindex $s 1] eq "library"} {
            foreach t [lindex $s 3] {
                lassign $t kind name a3 a4
                switch -- $kind {
                    attr {dict set d [list - - library $name] $a3}
                    complex {
                        if {$name eq "voltage_map"} {
                            dict set d [list - - voltage_map [lindex $a3 0]] [lindex $a3 1]
                        }
                    }
                    group {
                        if {$name eq "cell"} {
                            flat_cell d [lindex $a3 0] $a4
                        } elseif {$name eq "operating_conditions"} {
                            foreach u $a4 {
                                if {[lindex $u 0] eq "attr"} {
                                    dict set d [list - - operating_conditions([lindex $a3 0]) [lindex $u 1]] [lindex $u 2]
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    return $d
}

proc ::libcmp::flat_cell {dv cell body} {
    upvar 1 $dv d
    foreach s $body {
        lassign $s kind name a3 a4
        if {$kind eq "attr"} {
            dict set d [list $cell - $name -] $a3
        } elseif {$kind eq "group"} {
            switch -- $name {
                leakage_power {
                    set w ""; set v ""
                    foreach u $a4 {
                        if {[lindex $u 1] eq "when"} {set w [lindex $u 2]}
                        if {[lindex $u 1] eq "value"} {set v [lindex $u 2]}
                    }
                    dict set d [list $cell - leakage_power($w) -] $v
                }
                pg_pin {
                    foreach u $a4 {
                        if {[lindex $u 0] eq "attr"} {dict set d [list $cell [lindex $a3 0] [lindex $u 1] -] [lindex $u 2]}
                    }
                }
                pin {flat_pin d $cell [lindex $a3 0] $a4}
            }
        }
    }
}

proc ::libcmp::flat_pin {dv cell pin body} {
    upvar 1 $dv d
    foreach s $body {
        lassign $s kind name a3 a4
        if {$kind eq "attr"} {
            dict set d [list $cell $pin $name -] $a3
        } elseif {$kind eq "group" && $name in {timing internal_power}} {
            set rp ""; set w ""
            foreach u $a4 {
                if {[lindex $u 0] eq "attr" && [lindex $u 1] eq "related_pin"} {set rp [lindex $u 2]}
                if {[lindex $u 0] eq "attr" && [lindex $u 1] eq "when"} {set w [lindex $u 2]}
            }
            set arc $rp
            if {$w ne ""} {append arc ",when=$w"}
            foreach u $a4 {
                lassign $u k2 n2 b3 b4
                if {$k2 eq "attr"} {
                    if {$n2 ni {related_pin when}} {
                        dict set d [list $cell $pin ${name}($arc) $n2] $b3
                    }
                } elseif {$k2 eq "group"} {
                    flat_table d $cell $pin ${n2}($arc) $b4
                }
            }
        }
    }
}

proc ::libcmp::flat_table {dv cell pin grp body} {
    upvar 1 $dv d
    foreach u $body {
        lassign $u k n args
        if {$k ne "complex"} continue
        switch -- $n {
            index_1 - index_2 {
                set i 0
                foreach x [split [join $args ,] ,] {
                    incr i
                    dict set d [list $cell $pin $grp ${n}:$i] [string trim $x]
                }
            }
            values {
                set i 0
                foreach row $args {
                    incr i
                    set j 0
                    foreach x [split $row ,] {
                        incr j
                        dict set d [list $cell $pin $grp $i,$j] [string trim $x]
                    }
                }
            }
        }
    }
}

# ---------------------------------------------------------------- compare

# Kind of a figure from its key.
proc ::libcmp::kind {key} {
    lassign $key cell pin grp idx
    set g [regsub {\(.*$} $grp ""]
    if {$g in {cell_rise cell_fall rise_transition fall_transition}} {
        return [expr {[string match index_2* $idx] ? "cap" : "time"}]
    }
    if {$g in {rise_power fall_power}} {
        return [expr {[string match index_1* $idx] ? "time" : ([string match index_2* $idx] ? "cap" : "energy")}]
    }
    if {$g in {leakage_power cell_leakage_power default_cell_leakage_power}} {return leak}
    if {$g in {capacitance rise_capacitance fall_capacitance max_capacitance}} {return cap}
    if {$g eq "max_transition"} {return time}
    return other
}

# Does a committed value C differ from the regenerated value R beyond RULE?
proc ::libcmp::differs {key c r {rule commit}} {
    variable rules
    if {[string is double -strict $c] && [string is double -strict $r]} {
        set dlt [expr {abs(double($r) - double($c))}]
        set fl [dict get $rules $rule floors [kind $key]]
        return [expr {$dlt > [dict get $rules $rule rel] * abs(double($c)) && $dlt > $fl}]
    }
    return [expr {$c ne $r}]
}

# Compare two flattened dicts; returns the LIBDIFF lines (committed first).
proc ::libcmp::compare_dicts {com reg {rule commit}} {
    set out {}
    set keys [lsort -unique [concat [dict keys $com] [dict keys $reg]]]
    foreach k $keys {
        set c [expr {[dict exists $com $k] ? [dict get $com $k] : "-"}]
        set r [expr {[dict exists $reg $k] ? [dict get $reg $k] : "-"}]
        if {![dict exists $com $k] || ![dict exists $reg $k] || [differs $k $c $r $rule]} {
            lassign $k cell pin grp idx
            lappend out [list LIBDIFF $cell $pin $grp $idx $c $r]
        }
    }
    return $out
}

# How much of its tolerance under RULE each kind of figure uses at most:
# {kind {share key committed regenerated} ...}, share = |difference| /
# max(rel x |committed|, floor) (a finding has a share above 1).
proc ::libcmp::margins {com reg {rule commit}} {
    variable rules
    set m {}
    dict for {k c} $com {
        if {![dict exists $reg $k]} continue
        set r [dict get $reg $k]
        if {![string is double -strict $c] || ![string is double -strict $r]} continue
        set kind [kind $k]
        set tol [expr {max([dict get $rules $rule rel] * abs(double($c)), [dict get $rules $rule floors $kind])}]
        set share [expr {abs(double($r) - double($c)) / $tol}]
        if {![dict exists $m $kind] || $share > [lindex [dict get $m $kind] 0]} {
            dict set m $kind [list $share $k $c $r]
        }
    }
    return $m
}

# Compare two Liberty files; returns {nfigures findings}.  A file that cannot
# be read, or holds no cell, is an error: the comparison cannot run.
proc ::libcmp::compare {committed regenerated {rule commit}} {
    set a [flatten [read_file $committed]]
    set b [flatten [read_file $regenerated]]
    foreach f [list $committed $regenerated] d [list $a $b] {
        if {![llength [lsearch -all -inline -not -index 0 [dict keys $d] -]]} {error "no cell in $f"}
    }
    return [list [dict size $a] [compare_dicts $a $b $rule]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set rule commit
    if {[lindex $::argv 0] eq "-rule"} {
        set rule [lindex $::argv 1]
        set ::argv [lrange $::argv 2 end]
    }
    if {[llength $::argv] != 2 || ![dict exists $::libcmp::rules $rule]} {
        puts stderr "usage: libcompare.tcl ?-rule commit|method? COMMITTED.lib REGENERATED.lib"
        exit 2
    }
    # a file that cannot be read is one line and a failure, never a pass
    if {[catch {::libcmp::compare {*}$::argv $rule} res]} {
        puts [list LIBCOMPARE_ERROR [string map {\n " "} $res]]
        exit 1
    }
    lassign $res n diffs
    foreach l $diffs {puts $l}
    # the largest share of its tolerance each kind of figure uses
    dict for {kind x} [::libcmp::margins {*}[lmap f $::argv {::libcmp::flatten [::libcmp::read_file $f]}] $rule] {
        lassign $x share key c r
        puts [list LIBMARGIN $kind [format %.3f $share] {*}$key $c $r]
    }
    puts "LIBCOMPARE $n [llength $diffs]"
    exit [expr {[llength $diffs] ? 1 : 0}]
}

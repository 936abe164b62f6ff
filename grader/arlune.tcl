# Arlune grader: paths, the kit, and running the field's tools.
namespace eval ::arlune {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grader [file join $root grader]
}

# The kit under $PDK_ROOT.  Anything but sky130A stops with `nokit`.
proc ::arlune::kit {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rc [file join $root $pdk libs.tech magic $pdk.magicrc]
    if {$pdk ne "sky130A" || ![file readable $rc]} {
        error "[kitmsg $pdk] (looked under '$root')" {} NOKIT
    }
    set k [dict create root $root pdk $pdk magicrc $rc \
        tech [file join $root $pdk libs.tech] \
        hd [file join $root $pdk libs.ref sky130_fd_sc_hd]]
    dict set k kitmag [file join [dict get $k hd] mag]
    dict set k models [file join [dict get $k tech] combined sky130.lib.spice]
    dict set k netgen [file join [dict get $k tech] netgen ${pdk}_setup.tcl]
    dict set k klayout_drc [file join [dict get $k tech] klayout drc ${pdk}_mr.drc]
    return $k
}

# The whole text of FILE (binary-safe: a student's file may be anything).
proc ::arlune::slurp {file} {
    set f [open $file rb]
    try {return [read $f]} finally {close $f}
}

# Write TEXT to FILE.
proc ::arlune::spit {file text} {
    set f [open $file wb]
    try {puts -nonewline $f $text} finally {close $f}
}

# Run a command in DIR with extra environment ENV (dict), output to LOG.
# Returns the output; a tool that cannot start or exits non-zero raises
# TOOLFAIL, which the grader reports as its own error, never the student's.
proc ::arlune::run {dir log env args} {
    set saved {}
    dict for {k v} $env {
        if {[info exists ::env($k)]} {dict set saved $k $::env($k)}
        set ::env($k) $v
    }
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$args </dev/null 2>@1} out opts]
    } finally {
        cd $here
        dict for {k v} $env {
            if {[dict exists $saved $k]} {set ::env($k) [dict get $saved $k]} else {unset ::env($k)}
        }
    }
    spit [file join $dir $log] $out
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "NONE"} {
            # the tool's own code follows TOOLFAIL: a caller may tell a tool
            # that ran and said no (ngspice's exit 1) from one that did not run
            error "[lindex $args 0] failed ([How $code]); see [file join $dir $log]" {} [list TOOLFAIL {*}$code]
        }
    }
    return $out
}

# What an exec error code CODE says of the tool, in words.
proc ::arlune::How {code} {
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set n [lindex $code 2]
            if {$n == 126 || $n == 127} {return "exit $n: not found or not executable"}
            if {$n > 128} {return "exit $n: killed by signal [expr {$n - 128}]"}
            return "exit $n"
        }
        CHILDKILLED {return "killed by [lindex $code 2]"}
        POSIX {return "could not start: [lindex $code end]"}
    }
    return $code
}

# Magic in batch in DIR on SCRIPT (a name under grader/magic, or a path)
# with the environment ENV; the output is also kept in DIR/LOG.
proc ::arlune::magic {dir log script env} {
    variable grader
    set k [kit]
    if {[file pathtype $script] ne "absolute"} {set script [file join $grader magic $script]}
    run $dir $log $env magic -dnull -noconsole -rcfile [dict get $k magicrc] $script
}

# Lines of OUT that begin with WORD, each as a Tcl list (tool output is
# machine-readable by construction of our scripts; console prose is ignored).
proc ::arlune::lines {out word} {
    set r {}
    foreach l [split $out \n] {
        if {[string match "$word *" $l] || $l eq $word} {
            if {[catch {llength $l}]} continue
            lappend r $l
        }
    }
    return $r
}

# Netlist an xschem schematic in batch into DIR/NAME with the kit's symbols
# (grader/xschem/netlist.sh, which the views' make targets use too).  The
# schematic is ours: any failure is the grader's.
proc ::arlune::xschem {sch dir name} {
    variable grader
    if {[file rootname $name] ne [file rootname [file tail $sch]]} {error "netlist name $name for $sch"}
    # the script runs xschem: its failure is xschem's, named so
    if {[catch {run $dir xschem.log [dict create HOME $dir] sh [file join $grader xschem netlist.sh] $sch $dir} out opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "TOOLFAIL"} {return -options $opts $out}
        error "xschem could not netlist [file tail $sch] ([How [lrange [dict get $opts -errorcode] 1 end]]); see [file join $dir xschem.log]" {} [dict get $opts -errorcode]
    }
    return $out
}

# The command that runs ngspice with its output read by line: stdout a line
# at a time.  Into a pipe ngspice writes stdout a block at a time and its
# stderr notes at once, so a note can land inside a line (seen inside a
# LEAK line of a leakage deck of the characteriser).  The grader's and the
# labs' benches do not use it yet: their plain-Newton check
# (::arlune::check::Stepped) reads the notes between OP lines, which only
# line-buffered output keeps in order, and in order it turns a damaged lab-1
# cell into a grader error (UNMET.md).
proc ::arlune::ngspice {} {list stdbuf -oL ngspice}

# The message an unknown kit stops with (for tests and the CLI alike).
proc ::arlune::kitmsg {pdk} {
    return "nokit: kit '$pdk' is not a sky130A kit (Arlune grades SKY130 only)"
}

# TEXT with every character outside printable ASCII written as \xNN (a
# student's file may hold any byte; results.json must be valid UTF-8).
proc ::arlune::printable {text} {
    if {[regexp {^[\x20-\x7e]*$} $text]} {return $text}
    set out ""
    foreach c [split $text ""] {
        scan $c %c v
        if {$v >= 0x20 && $v <= 0x7e} {
            append out $c
        } elseif {$v <= 0xff} {
            append out [format {\x%02x} $v]
        } else {
            append out [format {\u%04x} $v]
        }
    }
    return $out
}

# The Python that has KLayout's module (the machine's $PYTHON_EXE).
proc ::arlune::python {} {
    expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}
}

# Shared helpers for Arlune's tcltest files.
package require tcltest
namespace eval ::t {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable magicrc [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
}
lappend ::auto_path [file join $::t::root grader]

# A fresh run folder under build/tests/ for one test (one folder per worker).
proc ::t::run {name} {
    set d [file join $::t::root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run a Magic batch script in DIR with env vars ARLUNE_*; return its stdout.
proc ::t::magic {dir script args} {
    set saved [array get ::env ARLUNE_*]
    foreach {k v} $args {set ::env($k) $v}
    set here [pwd]
    cd $dir
    try {
        set out [exec magic -dnull -noconsole -rcfile $::t::magicrc $script </dev/null 2>@1]
    } finally {
        cd $here
        foreach k [array names ::env ARLUNE_*] {unset ::env($k)}
        array set ::env $saved
    }
    return $out
}

# Lines of OUT that start with WORD, as lists.
proc ::t::lines {out word} {
    set r {}
    foreach l [split $out \n] {
        if {[string match "$word *" $l]} {lappend r $l}
    }
    return $r
}

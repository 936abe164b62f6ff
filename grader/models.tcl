# The kit's device models as a deck loads them.  The combined library
# (libs.tech/combined/sky130.lib.spice) defines every device of the kit in
# each corner's section; ngspice takes 6 s to read it, whatever the deck
# simulates.  A deck whose netlists use only the devices of `reduced` loads a
# file written here instead: the corner's section with its parameters and
# global functions whole, and of the model files only those devices'
# subcircuits, copied as they stand (0.1 s; tests/05-models.test runs the
# same decks both ways and asks for the same output, byte for byte).  Any
# other device, or an element whose model cannot be told, gets the full
# library; a file the deck includes that is not there is an error.
# Loaded by the arlune package: plain Tcl.
namespace eval ::arlune::models {
    # The library's devices (the mission's nfet_01v8 and pfet_01v8_hvt).  A
    # student's pfet_01v8 or any other device is outside: the full library.
    variable reduced {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
}

# The combined library of the kit.
proc ::arlune::models::full {} {
    dict get [::arlune::kit] models
}

# Devices (subcircuit or model names, lower case) that the SPICE TEXTS
# instantiate and do not define themselves; "?" stands for an element whose
# model cannot be told (a semiconductor R or C, or a line not understood).
proc ::arlune::models::Used {texts} {
    set defined {}; set used {}
    foreach text $texts {
        regsub -all {\n\+} $text { } text
        foreach l [split $text \n] {
            set w [regexp -all -inline {\S+} [string tolower $l]]
            if {![llength $w]} continue
            set k [string index [lindex $w 0] 0]
            if {[lindex $w 0] in {.subckt .model}} {
                dict set defined [lindex $w 1] 1
                continue
            }
            switch -- $k {
                x {
                    # the word before the first parameter (or the last word)
                    set e [lsearch -glob $w *=*]
                    if {$e < 0} {set e [llength $w]}
                    if {$e < 3} {dict set used ? 1} else {dict set used [lindex $w $e-1] 1}
                }
                m {dict set used [lindex $w 5] 1}
                d {dict set used [lindex $w 3] 1}
                q - j {dict set used ? 1}
                r - c - l {
                    # a value (number, {expression}, 'expression') or a model
                    set v [lindex $w 3]
                    if {$v ne "" && ![regexp {^([-+0-9.]|\{|')} $v] && ![string match *=* $v]} {dict set used ? 1}
                }
            }
        }
    }
    lsort [lmap d [dict keys $used] {expr {[dict exists $defined $d] ? [continue] : $d}}]
}

# The corner section SECTION of the combined library FILE: {params
# {LINE...} keep {FILE...} models {FILE...}}: its .param lines, the files it
# includes whole (parameters and global functions) and its model files.
# Errors when the section or one of its files is not there.
proc ::arlune::models::Section {file section} {
    set dir [file dirname $file]
    set in 0; set params {}; set keep {}; set models {}
    foreach l [split [::arlune::slurp $file] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".lib" && [lindex $w 1] eq $section && [llength $w] == 2} {set in 1; continue}
        if {!$in} continue
        if {[string tolower [lindex $w 0]] eq ".endl"} {set in 2; break}
        if {[string tolower [lindex $w 0]] eq ".param"} {lappend params $l}
        if {[string tolower [lindex $w 0]] eq ".include"} {
            set f [file join $dir [string trim [lindex $w 1] {"'}]]
            if {![file readable $f]} {error "models: $f (section $section of $file) is not there"}
            switch -glob -- [file tail $f] {
                parameters_*.spice - models_global.spice {lappend keep $f}
                models_*.spice {lappend models $f}
            }
        }
    }
    if {$in != 2} {error "models: no section $section in $file"}
    return [dict create params $params keep $keep models $models]
}

# The text of subcircuit NAME (lower case) in one of FILES, `.subckt` to
# its `.ends`; "" when none defines it.
proc ::arlune::models::Block {files name} {
    foreach f $files {
        set t [::arlune::slurp $f]
        # two searches: Tcl's regexp takes one greediness for a whole pattern
        if {![regexp -indices -line -nocase [string cat {^[ \t]*\.subckt[ \t]+} $name {[ \t]}] $t head]} continue
        if {![regexp -indices -line -nocase -start [lindex $head 1] {^[ \t]*\.ends\M.*$} $t tail]} continue
        return [string range $t [lindex $head 0] [lindex $tail 1]]
    }
    return ""
}

# DECK (text) with each `.lib` line of the combined library pointed at the
# library for the devices of the deck and of the files it `.include`s from
# DIR (lib): the grader's and the labs' benches, whose netlists are the
# student's.
proc ::arlune::models::deck {deck dir} {
    set full [full]
    set texts [list $deck]
    foreach {- f} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $deck] {
        set p [file join $dir $f]
        if {![file readable $p]} {error "models: $p, which the deck includes, is not there"}
        lappend texts [::arlune::slurp $p]
    }
    set out {}
    foreach l [split $deck \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".lib" && [llength $w] == 3 && [lindex $w 1] eq $full} {
            set l ".lib [join [lib [lindex $w 2] $dir $texts]]"
        }
        lappend out $l
    }
    join $out \n
}

# `.lib FILE SECTION` for a deck at corner SECTION (tt, ss, ff, ...) whose
# netlists are the SPICE texts TEXTS: FILE is a reduced library written into
# DIR when every device they use is one of `reduced`, else the full library.
# Returns {FILE SECTION}.
proc ::arlune::models::lib {section dir texts} {
    variable reduced
    set full [full]
    set used [Used $texts]
    if {![llength $used]} {return [list $full $section]}
    foreach d $used {
        if {$d ni $reduced} {return [list $full $section]}
    }
    set f [file join $dir models_${section}_[join [lmap d $used {regsub {^sky130_fd_pr__} $d {}}] +].lib]
    if {[file exists $f]} {return [list $f $section]}
    set s [Section $full $section]
    set L [list "* $full, section $section, for the devices [join $used {, }] only" \
               "* (written by grader/models.tcl: parameters whole, those devices' subcircuits as the kit has them)" \
               ".lib $section" {*}[dict get $s params]]
    foreach k [dict get $s keep] {lappend L ".include $k"}
    foreach d $used {
        set b [Block [dict get $s models] $d]
        if {$b eq ""} {return [list $full $section]}
        lappend L $b
    }
    lappend L ".endl $section"
    # written whole or not at all: a deck never reads half a file
    file mkdir $dir
    set tmp $f.[pid].tmp
    ::arlune::spit $tmp [join $L \n]\n
    file rename -force $tmp $f
    return [list $f $section]
}

# Liberty view: OpenSTA reads it and uses it (delays at a grid point, the
# transition and capacitance limits), it is reproducible from the layout
# (regenerated == committed by char/libcompare.tcl's rule), and the comparator
# catches the damaged copies in tests/cases/char/libcmp-*.case.  Every cell of
# the cell table (cells.tcl) is covered.  The committed files are views/lib/,
# or $ARLUNE_VIEWS/lib/ when set (a regenerated set, checked before commit).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::t::root tests cases char damage.tcl]
source [file join $::t::root char libcompare.tcl]

namespace eval ::lt {
    variable root $::t::root
    variable lib [dict get [::arlune::cells::table] library]
    variable cells [::arlune::cells::names]
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable cases [lsort [glob [file join $::t::root tests cases char libcmp-*.case]]]
    variable jobs [expr {[info exists ::env(CHAR_JOBS)] ? $::env(CHAR_JOBS) : 2}]
    # the kit cell our cells drive in the limit test
    variable sink sky130_fd_sc_hd__inv_1
}
proc ::lt::libfile {cn} {file join [::damage::views $::lt::root] lib ${::lt::lib}__$cn.lib}
proc ::lt::kitlib {cn} {file join $::t::pdk_root $::t::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$cn.lib}
proc ::lt::slurp {f} {set h [open $f]; set x [read $h]; close $h; return $x}

# OpenSTA on a tiny netlist: A at SLEW into CELL, LOAD on Y; returns stdout.
proc ::lt::sta {dir lib cell slew load} {
    set v [file join $dir top.v]
    set h [open $v w]
    puts $h "module top (a, y);\n  input a;\n  output y;\n  $cell u1 (.A(a), .Y(y));\nendmodule"
    close $h
    set s [file join $dir sta.tcl]
    set h [open $s w]
    puts $h "read_liberty $lib"
    puts $h "read_verilog $v"
    puts $h "link_design top"
    puts $h "set_input_transition $slew \[get_ports a\]"
    puts $h "set_load $load \[get_ports y\]"
    puts $h "set_input_delay 0 \[get_ports a\]"
    puts $h "set_output_delay 0 \[get_ports y\]"
    puts $h "foreach e {rise fall} {"
    puts $h "  puts \"STA_EDGE \$e\""
    puts $h "  report_checks -unconstrained -\${e}_to \[get_ports y\] -digits 6"
    puts $h "}"
    close $h
    catch {exec sta -no_init -no_splash -exit $s 2>@1} out
    # arrival time at y per output edge: STA_Y_rise T / STA_Y_fall T
    set r {}; set e ""
    foreach l [split $out \n] {
        regexp {^STA_EDGE (\w+)} $l -> e
        if {[regexp {^\s+(\S+)\s+data arrival time} $l -> t]} {lappend r "STA_Y_$e $t"}
    }
    return [join $r \n]
}

# OpenSTA's limit checks at corner CN: each of our cells drives the input A of
# a kit inv_1 through its own net n_<cell>, whose load brings the total on the
# driver to F times its max_capacitance, with a 1.5 ns input transition.
# Returns {section pin status} for every pin of report_check_types's full
# listing (its MET/VIOLATED is slack >= 0; -violators is not used: OpenSTA
# compares its slack with 1e-15 in SI units there, so a max_capacitance excess
# below 1 fF is not listed as a violator).
proc ::lt::limits {dir cn f} {
    variable cells; variable sink
    set d [::libcmp::flatten [::libcmp::read_file [libfile $cn]]]
    set kit [::libcmp::flatten [::libcmp::read_file [kitlib $cn]]]
    # the sink's larger pin capacitance is the one the max_capacitance check adds
    set pin [expr {max([dict get $kit [list $sink A rise_capacitance -]], [dict get $kit [list $sink A fall_capacitance -]])}]
    set v [file join $dir top.v]
    set h [open $v w]
    puts $h "module top (a, [join [lmap c $cells {string cat y_ $c}] {, }]);\n  input a;"
    set loads {}
    foreach c $cells {
        puts $h "  output y_$c;\n  wire n_$c;"
        puts $h "  $c u_$c (.A(a), .Y(n_$c));\n  $sink s_$c (.A(n_$c), .Y(y_$c));"
        set mc [dict get $d [list $c Y max_capacitance -]]
        # 1e-8 pF under the total: OpenSTA sums in single precision, whose
        # last place here is ~3e-9 pF
        dict set loads $c [format %.10f [expr {$f * $mc - $pin - ($f == 1 ? 1e-8 : 0)}]]
    }
    puts $h "endmodule"
    close $h
    set s [file join $dir sta.tcl]
    set h [open $s w]
    puts $h "read_liberty [libfile $cn]\nread_liberty [kitlib $cn]\nread_verilog $v\nlink_design top"
    puts $h "set_input_transition 1.5 \[get_ports a\]"
    dict for {c l} $loads {puts $h "set_load $l \[get_nets n_$c\]"}
    puts $h "report_check_types -max_slew -max_capacitance -max_count 1000 -digits 7"
    close $h
    catch {exec sta -no_init -no_splash -exit $s 2>@1} out
    set r {}; set sec ""
    foreach l [split $out \n] {
        if {[regexp {^(max slew|max capacitance)$} $l -> sec]} continue
        if {[regexp {^(\S+)\s+\S+\s+\S+\s+\S+\s+\((MET|VIOLATED)\)} $l -> p st]} {lappend r [list $sec $p $st]}
    }
    if {![llength $r]} {error "no limit report:\n$out"}
    return $r
}

# The committed table value of CELL at (slew index I, load index J), both 1-based.
proc ::lt::table {cn cell grp i j} {
    set d [::libcmp::flatten [::libcmp::read_file [libfile $cn]]]
    dict get $d [list $cell Y $grp $i,$j]
}

foreach cn $::lt::corners {
    test liberty-1.$cn "OpenSTA reads the committed $cn Liberty with no warning or error, every table cell" -body {
        set d [::t::run liberty-sta-$cn]
        set s [file join $d read.tcl]
        set h [open $s w]
        puts $h "read_liberty [::lt::libfile $cn]"
        foreach c $::lt::cells {puts $h "report_lib_cell ${::lt::lib}__$cn/$c"}
        close $h
        catch {exec sta -no_init -no_splash -exit $s 2>@1} out
        # per reported cell: its function line and its arc
        set seen {}; set cur ""
        foreach l [split $out \n] {
            if {[regexp {^Cell (\S+)$} $l -> cur]} continue
            if {$cur ne ""} {dict lappend seen $cur [string trim $l]}
        }
        set r [list [regexp -all -line -nocase {^\s*(warning|error)} $out]]
        foreach c $::lt::cells {
            lassign [::arlune::cells::get $c function] y f
            set ls [expr {[dict exists $seen $c] ? [dict get $seen $c] : {}}]
            lappend r [expr {"$y output function=$f" in $ls && "A -> Y" in $ls}]
        }
        set r
    } -result [list 0 {*}[lrepeat [llength $::lt::cells] 1]]

    foreach c $::lt::cells {
        test liberty-2.$cn.$c "OpenSTA's delays of $c at a grid point are the $cn table's figures" -body {
            set d [::t::run liberty-sta2-$cn-$c]
            lassign [::arlune::cells::grid $c] slews loads
            set out [::lt::sta $d [::lt::libfile $cn] $c [lindex $slews 3] [lindex $loads 3]]
            set r [lindex [::t::lines $out STA_Y_rise] 0 1]
            set f [lindex [::t::lines $out STA_Y_fall] 0 1]
            set er [::lt::table $cn $c cell_rise(A) 4 4]
            set ef [::lt::table $cn $c cell_fall(A) 4 4]
            list [expr {abs($r - $er) < 2e-6}] [expr {abs($f - $ef) < 2e-6}]
        } -result {1 1}
    }

    test liberty-7.$cn "at $cn, each cell into max_capacitance at a 1.5 ns input transition: OpenSTA finds no slew or capacitance violation" -body {
        set r {}
        foreach x [::lt::limits [::t::run liberty-limit-$cn] $cn 1] {
            if {[lindex $x 2] ne "MET"} {lappend r $x}
        }
        join $r \n
    } -result {}

    test liberty-8.$cn "at $cn, 1.1 % over max_capacitance: OpenSTA finds a max slew and a max capacitance violation on every cell's output" -body {
        set got [::lt::limits [::t::run liberty-limit-over-$cn] $cn 1.011]
        set r {}
        foreach c $::lt::cells {
            foreach sec {{max slew} {max capacitance}} {
                if {[list $sec u_$c/Y VIOLATED] ni $got} {lappend r "$c: no $sec violation"}
            }
        }
        join $r \n
    } -result {}
}

test liberty-3 {regenerated tt and ss Liberty of every table cell equal the committed files (no LIBDIFF)} -body {
    set d [::t::run liberty-regen]
    set rc [catch {exec tclsh [file join $::lt::root char char.tcl] -cells $::lt::cells \
                       -corners $::lt::corners -out [file join $d lib] -build $d -jobs $::lt::jobs 2>@1} out]
    if {$rc} {return "char failed: $out"}
    set diffs {}
    foreach cn $::lt::corners {
        lassign [::libcmp::compare [::lt::libfile $cn] [file join $d lib ${::lt::lib}__$cn.lib]] n dl
        if {$n < 300 * [llength $::lt::cells]} {lappend diffs "$cn: only $n figures"}
        lappend diffs {*}$dl
    }
    join $diffs \n
} -result {}

test liberty-4 {the committed Liberty has the entries the brief asks for, for every table cell} -body {
    set r {}
    foreach cn $::lt::corners {
        set txt [::lt::slurp [::lt::libfile $cn]]
        set d [::libcmp::flatten [::libcmp::read_file [::lt::libfile $cn]]]
        foreach c $::lt::cells {
            foreach k [list [list $c - leakage_power(!A) -] [list $c - leakage_power(A) -] \
                           [list $c - cell_leakage_power -] [list $c - area -] [list $c - cell_footprint -] \
                           [list $c A capacitance -] [list $c A rise_capacitance -] [list $c A fall_capacitance -] \
                           [list $c A max_transition -] \
                           [list $c Y function -] [list $c Y timing(A) timing_sense] \
                           [list $c Y max_capacitance -] [list $c Y max_transition -] \
                           [list $c Y cell_rise(A) 1,1] [list $c Y cell_fall(A) 7,6] \
                           [list $c Y rise_transition(A) 1,1] [list $c Y fall_transition(A) 1,1] \
                           [list $c Y rise_power(A) 1,1] [list $c Y fall_power(A) 1,1] \
                           [list $c VPWR pg_type -] [list $c VGND pg_type -] [list $c VPB pg_type -] [list $c VNB pg_type -]] {
                if {![dict exists $d $k]} {lappend r "$cn: missing $k"}
            }
            if {[dict get $d [list $c Y function -]] ne "(!A)"} {lappend r "$cn $c: function"}
            if {[dict get $d [list $c Y timing(A) timing_sense]] ne "negative_unate"} {lappend r "$cn $c: sense"}
            if {[dict get $d [list $c - cell_footprint -]] ne [::arlune::cells::get $c footprint]} {lappend r "$cn $c: footprint"}
            # the output's limit is the library's, as the input's
            foreach p {A Y} {
                if {[dict get $d [list $c $p max_transition -]] != 1.5} {lappend r "$cn $c: $p max_transition"}
            }
            foreach {p t b} {VPWR primary_power VPB VGND primary_ground VNB VPB nwell {} VNB pwell {}} {
                if {[dict get $d [list $c $p pg_type -]] ne $t} {lappend r "$cn $c: $p pg_type"}
                set rb [expr {[dict exists $d [list $c $p related_bias_pin -]] ? [dict get $d [list $c $p related_bias_pin -]] : ""}]
                if {$rb ne $b} {lappend r "$cn $c: $p related_bias_pin '$rb'"}
            }
        }
        foreach k [list [list - - voltage_map VPWR] [list - - library nom_voltage] [list - - library nom_temperature] \
                       [list - - operating_conditions($cn) voltage]] {
            if {![dict exists $d $k]} {lappend r "$cn: missing $k"}
        }
        if {[dict get $d [list - - library slew_lower_threshold_pct_rise]] != 20} {lappend r "$cn: threshold"}
        if {[dict get $d [list - - library default_max_transition]] != 1.5} {lappend r "$cn: default_max_transition"}
        # stated as the kit states them
        foreach {k v} {switching_power_split_model true in_place_swap_mode match_footprint} {
            if {![dict exists $d [list - - library $k]] || [dict get $d [list - - library $k]] ne $v} {lappend r "$cn: $k"}
        }
        if {![regexp -line {^\s*define\(switching_power_split_model,library,string\);$} $txt]} {lappend r "$cn: no define of switching_power_split_model"}
    }
    join $r \n
} -result {}

# Damaged copies: the committed file plays "committed", the damaged copy plays a
# committed file that drifted; liberty-3 shows committed == regenerated.
set n 0
foreach f $::lt::cases {
    set c [::damage::load $f]
    incr n
    test liberty-5.$n "[file rootname [file tail $f]]: [dict get $c breaks] ([dict get $c expect])" -body {
        set d [::t::run liberty-case-$n]
        set bad [::damage::make $c $::lt::root $d]
        lassign [::libcmp::compare $bad [::lt::libfile [dict get $c from]]] nfig diffs
        ::damage::verdict $c $diffs 3
    } -result [dict get $c expect]
}

test liberty-6 {the comparator's CLI prints LIBDIFF lines and exits 1 on a finding} -body {
    set d [::t::run liberty-cli]
    set c [::damage::load [file join $::t::root tests cases char libcmp-delay-halved.case]]
    set bad [::damage::make $c $::lt::root $d]
    set rc [catch {exec tclsh [file join $::lt::root char libcompare.tcl] $bad [::lt::libfile tt_025C_1v80]} out]
    set l [lindex [::t::lines $out LIBDIFF] 0]
    list $rc [llength [::t::lines $out LIBDIFF]] [lrange $l 1 4]
} -result [list 1 1 [list [lindex $::lt::cells 0] Y cell_fall(A) 4,4]]

cleanupTests

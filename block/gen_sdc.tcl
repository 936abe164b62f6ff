#!/usr/bin/env tclsh
# Writes the block SDC from block/spec.tcl (the SDC is never edited by hand).
# usage: tclsh block/gen_sdc.tcl OUT.sdc      (or: source it and call ::spec::sdc)
source [file join [file dirname [file normalize [info script]]] spec.tcl]
proc ::spec::sdc {} {
    namespace upvar ::spec clock_port cp clock_name cn clock_period p clock_uncertainty u \
        input_delay id output_delay od driving_cell dc driving_pin dp output_load ol \
        derate_early de derate_late dl max_transition mt max_capacitance mc max_fanout mf design d
    return [join [list \
        "# Generated from block/spec.tcl by block/gen_sdc.tcl: do not edit." \
        "current_design $d" \
        "create_clock -name $cn -period $p \[get_ports $cp\]" \
        "set_clock_uncertainty $u \[get_clocks $cn\]" \
        "set_input_delay $id -clock $cn \[get_ports {din*}\]" \
        "set_output_delay $od -clock $cn \[all_outputs\]" \
        "set_driving_cell -lib_cell $dc -pin $dp \[get_ports {din*}\]" \
        "set_load $ol \[all_outputs\]" \
        "set_timing_derate -early $de" \
        "set_timing_derate -late $dl" \
        "set_max_transition $mt \[current_design\]" \
        "set_max_capacitance $mc \[current_design\]" \
        "set_max_fanout $mf \[current_design\]" ""] \n]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set f [open [lindex $argv 0] w]
    puts -nonewline $f [::spec::sdc]
    close $f
}

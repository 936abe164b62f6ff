# Liberty writer for the Arlune characteriser.
#
#   ::char::liberty::write FILE LIBNAME CORNERNAME CORNER CELLS
#
# CORNER is {model M temp T vdd V process P}; CELLS is a list of cell dicts as
# made by ::char::assemble (name area footprint function inputs output pg
# slews loads leakage cell_leakage caps timing max_capacitance).  Units are the kit's:
# ns, pF, V, mA, kohm, nW; internal energy in pJ (pF*V^2).
namespace eval ::char::liberty {}

# Six significant digits in fixed notation (as the kit writes its numbers).
proc ::char::liberty::num {x} {
    set x [expr {double($x)}]
    if {$x == 0.0} {return 0.0000000000}
    set e [expr {int(floor(log10(abs($x))))}]
    set dec [expr {max(1, 5 - $e)}]
    if {$dec > 16} {return [format %.6e $x]}
    return [format %.${dec}f $x]
}

# X rounded down to the digits num writes (a limit must not grow in print).
proc ::char::liberty::num_down {x} {
    set x [expr {double($x)}]
    if {$x <= 0.0} {return [num $x]}
    set e [expr {int(floor(log10($x)))}]
    set dec [expr {max(1, 5 - $e)}]
    set f [expr {10.0 ** $dec}]
    return [format %.${dec}f [expr {floor($x * $f) / $f}]]
}

proc ::char::liberty::q {s} {return "\"$s\""}

proc ::char::liberty::index {xs} {
    return "\"[join [lmap x $xs {num $x}] {, }]\""
}

proc ::char::liberty::table {L ind name tmpl slews loads rows} {
    upvar 1 $L out
    set p [string repeat " " $ind]
    lappend out "$p$name ([q $tmpl]) \{"
    lappend out "$p    index_1([index $slews]);"
    lappend out "$p    index_2([index $loads]);"
    set vl {}
    foreach r $rows {lappend vl [index $r]}
    lappend out "$p    values([join $vl ", \\\n$p        "]);"
    lappend out "$p\}"
}

proc ::char::liberty::write {file libname cname corner cells} {
    set vdd [dict get $corner vdd]
    set L {}
    lappend L "/* $libname: characterised by Arlune char/char.tcl from extracted layout"
    lappend L "   (ngspice, sky130 [dict get $corner model] models, [dict get $corner temp] C, $vdd V). Do not edit: make lib. */"
    lappend L "library ([q $libname]) \{"
    lappend L "    define(switching_power_split_model,library,string);"
    lappend L "    technology(\"cmos\");"
    lappend L "    delay_model : \"table_lookup\";"
    lappend L "    bus_naming_style : \"%s\[%d\]\";"
    lappend L "    time_unit : \"1ns\";"
    lappend L "    voltage_unit : \"1V\";"
    lappend L "    leakage_power_unit : \"1nW\";"
    lappend L "    current_unit : \"1mA\";"
    lappend L "    pulling_resistance_unit : \"1kohm\";"
    lappend L "    capacitive_load_unit(1.0000000000, \"pf\");"
    lappend L "    revision : 1.0000000000;"
    lappend L "    default_cell_leakage_power : 0.0000000000;"
    lappend L "    default_fanout_load : 1.0000000000;"
    lappend L "    default_inout_pin_cap : 0.0000000000;"
    lappend L "    default_input_pin_cap : 0.0000000000;"
    lappend L "    default_max_transition : [num $::char::max_transition];"
    lappend L "    default_output_pin_cap : 0.0000000000;"
    lappend L "    default_leakage_power_density : 0.0000000000;"
    lappend L "    default_operating_conditions : [q $cname];"
    lappend L "    operating_conditions ([q $cname]) \{"
    lappend L "        voltage : [num $vdd];"
    lappend L "        process : [num [dict get $corner process]];"
    lappend L "        temperature : [num [dict get $corner temp]];"
    lappend L "        tree_type : \"balanced_tree\";"
    lappend L "    \}"
    set sizes {}
    foreach c $cells {
        lappend sizes [list [llength [dict get $c slews]] [llength [dict get $c loads]]]
    }
    foreach sz [lsort -unique $sizes] {
        lassign $sz a b
        lappend L "    power_lut_template ([q [ptmpl $a $b]]) \{"
        lappend L "        variable_1 : \"input_transition_time\";"
        lappend L "        variable_2 : \"total_output_net_capacitance\";"
        lappend L "        index_1([q [join [lseq1 $a] {, }]]);"
        lappend L "        index_2([q [join [lseq1 $b] {, }]]);"
        lappend L "    \}"
        lappend L "    lu_table_template ([q [dtmpl $a $b]]) \{"
        lappend L "        variable_1 : \"input_net_transition\";"
        lappend L "        variable_2 : \"total_output_net_capacitance\";"
        lappend L "        index_1([q [join [lseq1 $a] {, }]]);"
        lappend L "        index_2([q [join [lseq1 $b] {, }]]);"
        lappend L "    \}"
    }
    set rails {}
    foreach c $cells {
        dict for {p info} [dict get $c pg] {dict set rails $p [expr {[lindex $info 1] eq "vdd" ? $vdd : 0.0}]}
    }
    foreach p [lsort [dict keys $rails]] {
        lappend L "    voltage_map([q $p], [num [dict get $rails $p]]);"
    }
    # cells that share a cell_footprint swap in place (a resizer may), as the kit's
    lappend L "    in_place_swap_mode : \"match_footprint\";"
    lappend L "    input_threshold_pct_fall : [num $::char::th_in];"
    lappend L "    input_threshold_pct_rise : [num $::char::th_in];"
    lappend L "    nom_process : [num [dict get $corner process]];"
    lappend L "    nom_temperature : [num [dict get $corner temp]];"
    lappend L "    nom_voltage : [num $vdd];"
    lappend L "    output_threshold_pct_fall : [num $::char::th_out];"
    lappend L "    output_threshold_pct_rise : [num $::char::th_out];"
    lappend L "    slew_derate_from_library : 1.0000000000;"
    lappend L "    slew_lower_threshold_pct_fall : [num $::char::th_lo];"
    lappend L "    slew_lower_threshold_pct_rise : [num $::char::th_lo];"
    lappend L "    slew_upper_threshold_pct_fall : [num $::char::th_hi];"
    lappend L "    slew_upper_threshold_pct_rise : [num $::char::th_hi];"
    # internal_power excludes the load's C*V^2/2 (char/README.md), as the kit's
    lappend L "    switching_power_split_model : \"true\";"
    foreach c $cells {
        set a [llength [dict get $c slews]]; set b [llength [dict get $c loads]]
        cell L $c [dtmpl $a $b] [ptmpl $a $b]
    }
    lappend L "\}"
    set fh [open $file w]
    puts $fh [join $L \n]
    close $fh
}

# Template names: the kit's (del_1_7_7, power_outputs_1 for 7x7).
proc ::char::liberty::dtmpl {a b} {return "del_1_${a}_${b}"}
proc ::char::liberty::ptmpl {a b} {
    if {$a == 7 && $b == 7} {return power_outputs_1}
    return "power_outputs_${a}_${b}"
}

proc ::char::liberty::lseq1 {n} {
    set r {}
    for {set i 1} {$i <= $n} {incr i} {lappend r $i}
    return $r
}

proc ::char::liberty::cell {Lname c dtmpl ptmpl} {
    upvar 1 $Lname L
    set slews [dict get $c slews]; set loads [dict get $c loads]
    lappend L ""
    lappend L "    cell ([q [dict get $c name]]) \{"
    dict for {w v} [dict get $c leakage] {
        lappend L "        leakage_power () \{"
        lappend L "            value : [num $v];"
        lappend L "            when : [q $w];"
        lappend L "        \}"
    }
    lappend L "        area : [num [dict get $c area]];"
    lappend L "        cell_footprint : [q [dict get $c footprint]];"
    lappend L "        cell_leakage_power : [num [dict get $c cell_leakage]];"
    foreach p [lsort [dict keys [dict get $c pg]]] {
        lassign [dict get $c pg $p] type rail bias
        lappend L "        pg_pin ([q $p]) \{"
        lappend L "            pg_type : [q $type];"
        if {$type in {nwell pwell}} {
            lappend L "            physical_connection : \"device_layer\";"
        }
        if {$bias ne ""} {lappend L "            related_bias_pin : [q $bias];"}
        lappend L "            voltage_name : [q $p];"
        lappend L "        \}"
    }
    set pwr ""; set gnd ""
    dict for {p info} [dict get $c pg] {
        switch -- [lindex $info 0] {primary_power {set pwr $p} primary_ground {set gnd $p}}
    }
    foreach p [dict get $c inputs] {
        set cp [dict get $c caps $p]
        lappend L "        pin ([q $p]) \{"
        lappend L "            capacitance : [num [dict get $cp capacitance]];"
        lappend L "            clock : \"false\";"
        lappend L "            direction : \"input\";"
        lappend L "            fall_capacitance : [num [dict get $cp fall_capacitance]];"
        lappend L "            max_transition : [num [lindex $slews end]];"
        lappend L "            related_ground_pin : [q $gnd];"
        lappend L "            related_power_pin : [q $pwr];"
        lappend L "            rise_capacitance : [num [dict get $cp rise_capacitance]];"
        lappend L "        \}"
    }
    lappend L "        pin ([q [dict get $c output]]) \{"
    lappend L "            direction : \"output\";"
    lappend L "            function : [q ([dict get $c function])];"
    foreach t [dict get $c timing] {
        lappend L "            internal_power () \{"
        table L 16 fall_power $ptmpl $slews $loads [dict get $t fall_power]
        lappend L "                related_pin : [q [dict get $t related_pin]];"
        table L 16 rise_power $ptmpl $slews $loads [dict get $t rise_power]
        if {[dict get $t when] ne ""} {lappend L "                when : [q [dict get $t when]];"}
        lappend L "            \}"
    }
    lappend L "            max_capacitance : [dict get $c max_capacitance];"
    lappend L "            max_transition : [num $::char::max_transition];"
    lappend L "            power_down_function : [q "(!$pwr + $gnd)"];"
    lappend L "            related_ground_pin : [q $gnd];"
    lappend L "            related_power_pin : [q $pwr];"
    foreach t [dict get $c timing] {
        lappend L "            timing () \{"
        table L 16 cell_fall $dtmpl $slews $loads [dict get $t cell_fall]
        table L 16 cell_rise $dtmpl $slews $loads [dict get $t cell_rise]
        table L 16 fall_transition $dtmpl $slews $loads [dict get $t fall_transition]
        lappend L "                related_pin : [q [dict get $t related_pin]];"
        table L 16 rise_transition $dtmpl $slews $loads [dict get $t rise_transition]
        lappend L "                timing_sense : [q [dict get $t sense]];"
        lappend L "                timing_type : \"combinational\";"
        if {[dict get $t when] ne ""} {lappend L "                when : [q [dict get $t when]];"}
        lappend L "            \}"
    }
    lappend L "        \}"
    lappend L "    \}"
}

# Arlune independent bench: checks a Liberty file (and the datasheet) against
# hand-written SPICE (char/bench/arc.sp for the arc, energy and input charge,
# char/bench/leak.sp for leakage and the function). Deliberately shares no code with
# char/char.tcl, char/liberty.tcl or char/libcompare.tcl: its own extraction
# call, deck, stimulus (PWL), measurement (.meas TRIG/TARG, charges integrated
# in the circuit), Liberty reader, interpolation and area reading.
#
#   tclsh char/bench/bench.tcl ?-cells L? ?-corners L? ?-build DIR? ?-libdir DIR? ?-jobs N?
#
# checks <libdir>/sky130_ar_sc_hd__<corner>.lib for every cell and corner,
# prints one line per check
#   BENCH <cell> <corner> <item> <liberty> <bench> <tolerance> PASS|FAIL
# and `BENCHSUM <checks> <failures>`; exits 1 on any FAIL.
#
# Tolerances (|liberty - bench| must not exceed):
#   the arc, on the grid and interpolated between grid points
#     cell_rise cell_fall rise_transition fall_transition   max(5 %, 2 ps)
#   internal_power rise/fall (pJ)                               max(5 %, 0.1 fJ)
#   pin capacitance, rise/fall capacitance                      2 %
#   leakage_power per when state, cell_leakage_power            max(2 %, 1e-7 nW)
#   timing_sense, function                                      equal
#   area                                                        0.1 %
#   operating_conditions voltage/temperature                    equal to the corner
# The 5 % arc band is what the brief asks; the 2 % elsewhere is tight enough
# that a factor of 2, swapped states and a min-for-max choice are caught
# (tests/24-independent.test shows each).
package require Tcl 8.6

namespace eval ::bench {
    variable dir  [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $dir]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    # The cells this bench knows (one-input inverting cells, ports A VGND VNB VPB VPWR Y).
    #   layout (repo-relative, or PDK: under $PDK_ROOT/$PDK), window per edge (ns)
    variable cells {
        sky130_ar_sc_hd__stkinv_1 {mag labs/01_stkinv/ref/sky130_ar_sc_hd__stkinv_1.mag window 10}
        sky130_fd_sc_hd__inv_1    {mag PDK:libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag window 5}
    }
    # Corners: model, temperature, vdd, gmin (1e-17 S at -40 C: with 1e-18 S
    # the off stack's middle node leaves the DC matrix unsolvable there).
    variable corners {
        tt_025C_1v80 {tt 25 1.8 1e-18}
        ss_100C_1v60 {ss 100 1.6 1e-18}
        ff_n40C_1v95 {ff -40 1.95 1e-17}
        ff_100C_1v95 {ff 100 1.95 1e-18}
    }
    # Points (ns, pF): the on-grid point must be on the Liberty grid; the
    # off-grid one lies between grid points (slew between 0.0531 and 0.1225,
    # load between 0.00952 and 0.0254); pin capacitance at the middle slew
    # with the smallest load (the characteriser's stated condition).
    variable on_slew 0.122474 on_load 0.00952062
    variable off_slew 0.08 off_load 0.015
    variable cap_slew 0.122474 cap_load 0.0005
    variable tol_arc_rel 0.05 tol_arc_abs 0.002
    variable tol_pwr_rel 0.05 tol_pwr_abs 0.0001
    variable tol_tight 0.02
    variable tol_leak_abs 1e-7
    variable tol_area 0.001
    # layouts to use instead of the table above: cell -> .mag (CLI -mag)
    variable mag_override {}
    # ngspice processes at a time (one thread each; CLI -jobs, at most 3)
    variable maxpar 3
}

# ---------------------------------------------------------------- running

proc ::bench::magpath {cell} {
    variable cells; variable root; variable pdk_root; variable pdk; variable mag_override
    if {[dict exists $mag_override $cell]} {return [file normalize [dict get $mag_override $cell]]}
    set m [dict get $cells $cell mag]
    if {[string match PDK:* $m]} {return [file join $pdk_root $pdk [string range $m 4 end]]}
    return [file join $root $m]
}

# Area from the layout text: FIXED_BBOX in internal units, magscale N D
# (sky130: one lambda is 0.01 um, one internal unit 0.01*N/D um).
proc ::bench::area {cell} {
    set f [open [magpath $cell]]; set t [read $f]; close $f
    set n 1; set d 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $t -> n d
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $t -> x1 y1 x2 y2]} {
        return ""
    }
    set u [expr {0.01 * $n / double($d)}]
    return [expr {($x2 - $x1) * $u * ($y2 - $y1) * $u}]
}

# Extract with the shared grader script; returns {spicefile ports}.
proc ::bench::extract {cell bdir} {
    variable root; variable pdk_root; variable pdk
    set d [file join $bdir ext_$cell]
    file delete -force $d; file mkdir $d
    set src [magpath $cell]
    if {![file exists $src]} {error "bench: no layout for $cell at $src"}
    file copy $src [file join $d $cell.mag]
    set here [pwd]; cd $d
    set ::env(ARLUNE_CELL) $cell; set ::env(ARLUNE_MODE) sim
    catch {exec magic -dnull -noconsole -rcfile [file join $pdk_root $pdk libs.tech magic $pdk.magicrc] \
               [file join $root grader magic extract.tcl] </dev/null 2>@1} out
    unset ::env(ARLUNE_CELL) ::env(ARLUNE_MODE)
    cd $here
    if {![regexp -line {^EXTRACT (\d+) (\S+)} $out -> n sp] || $n < 1} {error "bench: extraction of $cell failed:\n$out"}
    set f [open [file join $d $sp]]; set t [read $f]; close $f
    regsub -all {\n\+} $t " " t
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> ports]} {error "bench: no subckt $cell"}
    return [list [file join $d $sp] [string trim $ports]]
}

proc ::bench::write_inc {file cell corner spice ports} {
    variable corners; variable pdk_root; variable pdk; variable cells
    variable on_slew; variable on_load; variable off_slew; variable off_load; variable cap_slew; variable cap_load
    lassign [dict get $corners $corner] model temp vdd gmin
    set w [dict get $cells $cell window]
    set fh [open $file w]
    puts $fh "* bench parameters: $cell at $corner (written by char/bench/bench.tcl)"
    puts $fh ".lib [file join $pdk_root $pdk libs.tech combined sky130.lib.spice] $model"
    puts $fh ".temp $temp"
    puts $fh ".param vdd=$vdd"
    puts $fh ".param sg=${on_slew}n cg=${on_load}p so=${off_slew}n co=${off_load}p sc=${cap_slew}n cc=${cap_load}p"
    puts $fh ".param w=${w}n"
    puts $fh ".include $spice"
    puts $fh ".subckt dut A VGND VNB VPB VPWR Y"
    puts $fh "xc $ports $cell"
    puts $fh ".ends"
    close $fh
    set fh [open [file join [file dirname $file] gmin.inc] w]
    puts $fh "* the corner's gmin for the leakage deck (written by char/bench/bench.tcl)"
    puts $fh ".option gmin=$gmin"
    close $fh
}

# Run the bench for CELLS x CORNERS in BDIR (at most 3 ngspice at a time).
# Returns dict cell -> corner -> figures (Liberty units: ns pF pJ nW).
proc ::bench::run {cellnames cornernames bdir} {
    variable dir
    set bdir [file normalize $bdir]
    file mkdir $bdir
    set runs {}
    foreach cell $cellnames {
        lassign [extract $cell $bdir] spice ports
        foreach cn $cornernames {
            set d [file join $bdir $cell $cn]
            file mkdir $d
            foreach deck {arc.sp leak.sp} {file copy -force [file join $dir $deck] [file join $d $deck]}
            write_inc [file join $d bench.inc] $cell $cn $spice $ports
            set fh [open [file join $d .spiceinit] w]
            puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
            close $fh
            lappend runs [list $cell $cn $d arc] [list $cell $cn $d leak]
        }
    }
    set ::env(OMP_NUM_THREADS) 1
    set outs {}
    # at most maxpar ngspice at a time, one thread each
    variable maxpar
    for {set k 0} {$k < [llength $runs]} {incr k $maxpar} {
        set pipes {}
        foreach r [lrange $runs $k [expr {$k + $maxpar - 1}]] {
            lassign $r cell cn d deck
            set here [pwd]; cd $d
            lappend pipes [list $r [open "|ngspice -b $deck.sp 2>@1"]]
            cd $here
        }
        foreach p $pipes {
            lassign $p r fh
            set txt [read $fh]
            catch {close $fh}
            lassign $r cell cn d deck
            set f [open [file join $d $deck.out] w]; puts -nonewline $f $txt; close $f
            dict set outs $cell $cn $deck $txt
        }
    }
    set res {}
    foreach cell $cellnames {
        foreach cn $cornernames {
            dict set res $cell $cn [figures $cell $cn [dict get $outs $cell $cn arc] [dict get $outs $cell $cn leak]]
        }
    }
    return $res
}

# Values of a `.print dc` listing: dict name -> value (one-point sweeps).
proc ::bench::dc_table {txt} {
    set r {}
    set names {}
    foreach l [split $txt \n] {
        if {[regexp {^Index\s+v-sweep\s+(.*)$} $l -> hdr]} {
            set names $hdr
        } elseif {[llength $names] && [regexp {^0\s} $l]} {
            foreach n $names v [lrange $l 2 end] {dict set r [string tolower $n] $v}
            set names {}
        }
    }
    return $r
}

# Bench figures from the .meas output of one run.
proc ::bench::figures {cell cn txt ltxt} {
    variable corners
    set vdd [lindex [dict get $corners $cn] 2]
    set m {}
    foreach l [split $txt \n] {
        if {[regexp {^(x\d_\w+)\s+=\s+(\S+)} $l -> k v]} {dict set m $k $v}
    }
    set need {x1_dfall x1_sfall x2_drise x2_srise x3_dfall x3_sfall x4_drise x4_srise x1_sin
              x1_y0 x1_y1 x2_y0 x2_y1 x3_y1 x4_y1 x5_y1 x6_y1
              x1_q0 x1_q1 x2_q0 x2_q1 x3_q0 x3_q1 x4_q0 x4_q1 x5_q0 x5_q1 x6_q0 x6_q1}
    foreach k $need {
        if {![dict exists $m $k] || ![string is double -strict [dict get $m $k]]} {
            error "bench: $cell $cn: measurement $k missing:\n[string range $txt end-3000 end]"
        }
    }
    foreach {what t} [list arc.sp $txt leak.sp $ltxt] {
        if {[regexp -line {^Warning: source stepping failed} $t]} {
            error "bench: $cell $cn: an operating point of $what did not converge"
        }
    }
    set dc [dc_table $ltxt]
    foreach k {v(y1) v(y2) vdd1#branch vpb1#branch vss1#branch vnb1#branch vdd2#branch vpb2#branch vss2#branch vnb2#branch} {
        if {![dict exists $dc $k] || ![string is double -strict [dict get $dc $k]]} {
            error "bench: $cell $cn: leakage value $k missing:\n[string range $ltxt end-3000 end]"
        }
    }
    # each arc copy at its DC level before the edge and settled at the end
    foreach {k rail} {x1_y0 1 x1_y1 0 x2_y0 0 x2_y1 1 x3_y1 0 x4_y1 1 x5_y1 0 x6_y1 1} {
        if {abs([dict get $m $k] - $rail * $vdd) > 0.01 * $vdd} {
            error "bench: $cell $cn: output not settled ($k = [dict get $m $k]); widen the window"
        }
    }
    set v [dict create vdd $vdd]
    set y0 [expr {[dict get $dc v(y1)] > $vdd / 2}]
    set y1 [expr {[dict get $dc v(y2)] > $vdd / 2}]
    dict set v y_at_A0 $y0
    dict set v y_at_A1 $y1
    dict set v sense [expr {$y0 && !$y1 ? "negative_unate" : (!$y0 && $y1 ? "positive_unate" : "none")}]
    dict set v input_slew [expr {[dict get $m x1_sin] * 1e9}]
    foreach r {1 3} f {2 4} where {on off} {
        dict set v $where cell_fall [expr {[dict get $m x${r}_dfall] * 1e9}]
        dict set v $where fall_transition [expr {[dict get $m x${r}_sfall] * 1e9}]
        dict set v $where cell_rise [expr {[dict get $m x${f}_drise] * 1e9}]
        dict set v $where rise_transition [expr {[dict get $m x${f}_srise] * 1e9}]
        set cl [expr {$where eq "on" ? $::bench::on_load : $::bench::off_load}]
        set half [expr {0.5 * $cl * $vdd * $vdd}]
        # charges in fC -> energies in pJ (fC * V = fJ = 1e-3 pJ)
        set ef [expr {$vdd * ([dict get $m x${r}_q1] - [dict get $m x${r}_q0]) * 1e-3}]
        set er [expr {$vdd * ([dict get $m x${f}_q1] - [dict get $m x${f}_q0]) * 1e-3}]
        dict set v $where fall_power [expr {$ef - $half}]
        dict set v $where rise_power [expr {$er - $half}]
        dict set v $where supply_energy_fall $ef
        dict set v $where supply_energy_rise $er
        dict set v $where cycle_energy [expr {$ef + $er}]
    }
    set cr [expr {([dict get $m x5_q1] - [dict get $m x5_q0]) / $vdd * 1e-3}]
    set cf [expr {-([dict get $m x6_q1] - [dict get $m x6_q0]) / $vdd * 1e-3}]
    dict set v rise_capacitance $cr
    dict set v fall_capacitance $cf
    dict set v capacitance [expr {($cr + $cf) / 2.0}]
    # leakage (nW): supply power; drain-body = into the n-well tap + out of the p-well tap
    foreach x {1 2} w {!A A} {
        set idd [dict get $dc vdd$x#branch]; set ipb [dict get $dc vpb$x#branch]
        set inb [dict get $dc vnb$x#branch]
        set tot [expr {-$vdd * ($idd + $ipb) * 1e9}]
        set body [expr {$vdd * (-$ipb + $inb) * 1e9}]
        dict set v leakage $w $tot
        dict set v leakage_body $w $body
        dict set v leakage_channel $w [expr {$tot - $body}]
    }
    dict set v cell_leakage [expr {([dict get $v leakage !A] + [dict get $v leakage A]) / 2.0}]
    dict set v area [area $cell]
    return $v
}

# ---------------------------------------------------------------- Liberty reader

# A small reader of its own: returns nested list of {name args attrs children}
# where attrs is a dict of simple and complex attributes.
proc ::bench::lib_read {file} {
    set f [open $file]; set t [read $f]; close $f
    regsub -all {/\*.*?\*/} $t "" t
    regsub -all {\\\s*\n} $t " " t
    set pos 0
    return [lindex [lib_group $t pos] 0]
}

proc ::bench::lib_group {t posv} {
    upvar 1 $posv pos
    set out {}
    set n [string length $t]
    while {1} {
        regexp -start $pos -indices {\A\s*} $t m
        set pos [expr {[lindex $m 1] + 1}]
        if {$pos >= $n} break
        set ch [string index $t $pos]
        if {$ch eq "\}"} {incr pos; break}
        if {$ch eq ";"} {incr pos; continue}
        if {![regexp -start $pos -indices {\A([A-Za-z_][A-Za-z0-9_.]*)\s*([:(])} $t m nm kd]} {
            error "bench: cannot read Liberty near '[string range $t $pos [expr {$pos + 40}]]'"
        }
        set name [string range $t {*}$nm]
        set kind [string range $t {*}$kd]
        set pos [expr {[lindex $m 1] + 1}]
        if {$kind eq ":"} {
            set e [string first ";" $t $pos]
            set val [string trim [string range $t $pos [expr {$e - 1}]]]
            lappend out [list attr $name [string trim $val "\""]]
            set pos [expr {$e + 1}]
            continue
        }
        # arguments up to the closing parenthesis (quoted strings skipped)
        regexp -start $pos -indices {\A((?:"[^"]*"|[^")])*)\)} $t m am
        set args [string range $t {*}$am]
        set pos [expr {[lindex $m 1] + 1}]
        set vals {}
        foreach q [regexp -all -inline {"[^"]*"|[^,\s"]+} $args] {lappend vals [string trim $q "\""]}
        regexp -start $pos -indices {\A\s*(.)} $t m cm
        if {[string range $t {*}$cm] eq "\{"} {
            set pos [expr {[lindex $cm 1] + 1}]
            set body [lindex [lib_group $t pos] 0]
            lappend out [list group $name [lindex $vals 0] $body]
        } else {
            lappend out [list complex $name $vals]
        }
    }
    return [list $out]
}

proc ::bench::find {items kind name {arg *}} {
    set r {}
    foreach it $items {
        if {[lindex $it 0] eq $kind && [lindex $it 1] eq $name && [string match $arg [lindex $it 2]]} {lappend r $it}
    }
    return $r
}

proc ::bench::attr {items name} {
    set a [find $items attr $name]
    if {![llength $a]} {return ""}
    return [lindex $a 0 2]
}

# The table NAME of the timing/internal_power group of pin Y related to A.
proc ::bench::table {grp name} {
    set tb [lindex [find [lindex $grp 3] group $name] 0]
    if {$tb eq ""} {return ""}
    set body [lindex $tb 3]
    set i1 [lmap x [split [lindex [find $body complex index_1] 0 2 0] ,] {string trim $x}]
    set i2 [lmap x [split [lindex [find $body complex index_2] 0 2 0] ,] {string trim $x}]
    set vals {}
    foreach row [lindex [find $body complex values] 0 2] {
        lappend vals [lmap x [split $row ,] {string trim $x}]
    }
    return [list $i1 $i2 $vals]
}

# Value of TABLE at (s, c): exact on the grid, else bilinear between the
# surrounding grid points (the NLDM rule); "" when outside the grid.
proc ::bench::lookup {tab s c} {
    lassign $tab i1 i2 vals
    set a [bracket $i1 $s]; set b [bracket $i2 $c]
    if {$a eq "" || $b eq ""} {return ""}
    lassign $a ia fa; lassign $b ib fb
    set v00 [lindex $vals $ia $ib]
    set v01 [lindex $vals $ia [expr {$ib + 1}]]
    set v10 [lindex $vals [expr {$ia + 1}] $ib]
    set v11 [lindex $vals [expr {$ia + 1}] [expr {$ib + 1}]]
    if {$v01 eq ""} {set v01 $v00; set v11 $v10}
    if {$v10 eq ""} {set v10 $v00; set v11 $v01}
    return [expr {(1 - $fa) * (1 - $fb) * $v00 + (1 - $fa) * $fb * $v01 + $fa * (1 - $fb) * $v10 + $fa * $fb * $v11}]
}

# {index fraction} of x in the increasing list xs (exact hits: fraction 0).
proc ::bench::bracket {xs x} {
    set n [llength $xs]
    for {set k 0} {$k < $n} {incr k} {
        if {abs([lindex $xs $k] - $x) <= 1e-6 * abs($x)} {return [list $k 0.0]}
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set lo [lindex $xs $k]; set hi [lindex $xs [expr {$k + 1}]]
        if {$x > $lo && $x < $hi} {return [list $k [expr {($x - $lo) / ($hi - $lo)}]]}
    }
    return ""
}

proc ::bench::on_grid {tab s c} {
    lassign $tab i1 i2
    set a [bracket $i1 $s]; set b [bracket $i2 $c]
    return [expr {$a ne "" && $b ne "" && [lindex $a 1] == 0.0 && [lindex $b 1] == 0.0}]
}

# ---------------------------------------------------------------- checks

proc ::bench::line {cell cn item lib ben tol ok} {
    set f [expr {$ok ? "PASS" : "FAIL"}]
    set fl [expr {[string is double -strict $lib] ? [format %.6g $lib] : ($lib eq "" ? "-" : $lib)}]
    set fb [expr {[string is double -strict $ben] ? [format %.6g $ben] : ($ben eq "" ? "-" : $ben)}]
    set ft [expr {[string is double -strict $tol] ? [format %.3g $tol] : $tol}]
    return [list BENCH $cell $cn $item $fl $fb $ft $f]
}

proc ::bench::numcheck {cell cn item lib ben rel abs} {
    set tol [expr {max($rel * abs($ben), $abs)}]
    set ok [expr {[string is double -strict $lib] && abs($lib - $ben) <= $tol}]
    return [line $cell $cn $item $lib $ben $tol $ok]
}

# Check one Liberty file for CELL at corner CN against bench figures B.
# Returns the BENCH lines.
proc ::bench::check_lib {libfile cell cn b} {
    variable corners
    variable on_slew; variable on_load; variable off_slew; variable off_load
    variable tol_arc_rel; variable tol_arc_abs; variable tol_pwr_rel; variable tol_pwr_abs; variable tol_tight; variable tol_area
    variable tol_leak_abs
    set out {}
    set lib [lindex [lib_read $libfile] 0]
    set top [lindex $lib 3]
    lassign [dict get $corners $cn] model temp vdd
    # corner identity
    set oc [lindex [find $top group operating_conditions] 0 3]
    lappend out [numcheck $cell $cn voltage [attr $oc voltage] $vdd 0 1e-6]
    lappend out [numcheck $cell $cn temperature [attr $oc temperature] $temp 0 1e-6]
    set c [lindex [find $top group cell $cell] 0 3]
    if {$c eq ""} {
        lappend out [line $cell $cn cell - present 0 0]
        return $out
    }
    set ar [dict get $b area]
    if {$ar ne ""} {lappend out [numcheck $cell $cn area [attr $c area] $ar $tol_area 0]}
    # leakage per state and the cell's figure
    foreach w {!A A} {
        set lv ""
        foreach g [find $c group leakage_power] {
            if {[attr [lindex $g 3] when] eq $w} {set lv [attr [lindex $g 3] value]}
        }
        lappend out [numcheck $cell $cn leakage_power($w) $lv [dict get $b leakage $w] $tol_tight $tol_leak_abs]
    }
    lappend out [numcheck $cell $cn cell_leakage_power [attr $c cell_leakage_power] [dict get $b cell_leakage] $tol_tight $tol_leak_abs]
    # input pin
    set pa [lindex [find $c group pin A] 0 3]
    foreach k {capacitance rise_capacitance fall_capacitance} {
        lappend out [numcheck $cell $cn $k [attr $pa $k] [dict get $b $k] $tol_tight 0]
    }
    # output pin: function, timing group related to A
    set py [lindex [find $c group pin Y] 0 3]
    set fn [attr $py function]
    set ok [expr {[fneval $fn 0] eq [dict get $b y_at_A0] && [fneval $fn 1] eq [dict get $b y_at_A1]}]
    lappend out [line $cell $cn function $fn "Y(A=0)=[dict get $b y_at_A0],Y(A=1)=[dict get $b y_at_A1]" equal $ok]
    set tg ""; set pg ""
    foreach g [find $py group timing] {if {[attr [lindex $g 3] related_pin] eq "A"} {set tg $g}}
    foreach g [find $py group internal_power] {if {[attr [lindex $g 3] related_pin] eq "A"} {set pg $g}}
    set sense [expr {$tg eq "" ? "" : [attr [lindex $tg 3] timing_sense]}]
    lappend out [line $cell $cn timing_sense $sense [dict get $b sense] equal [expr {$sense eq [dict get $b sense]}]]
    foreach {where s l} [list on $on_slew $on_load off $off_slew $off_load] {
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set tab [expr {$tg eq "" ? "" : [table $tg $k]}]
            set v [expr {$tab eq "" ? "" : [lookup $tab $s $l]}]
            if {$where eq "on" && $tab ne "" && ![on_grid $tab $s $l]} {
                lappend out [line $cell $cn $k@grid "off grid" "$s,$l" on-grid 0]
            }
            lappend out [numcheck $cell $cn $k@$where $v [dict get $b $where $k] $tol_arc_rel $tol_arc_abs]
        }
        foreach k {rise_power fall_power} {
            set tab [expr {$pg eq "" ? "" : [table $pg $k]}]
            set v [expr {$tab eq "" ? "" : [lookup $tab $s $l]}]
            lappend out [numcheck $cell $cn $k@$where $v [dict get $b $where $k] $tol_pwr_rel $tol_pwr_abs]
        }
    }
    return $out
}

# Check a datasheet (char/datasheet.tcl's table: | label `key` | unit | corner |
# ours | peer | ratio |) against bench figures RES (cell -> corner -> figures)
# for CELL and PEER. Every figure row is checked; returns the BENCH lines.
#   delays, transitions        max(5 %, 2 ps)    switching energy   5 %
#   input capacitance          2 %               area               0.1 %
#   leakage (total, parts)     max(2 %, 1e-4 pW)
proc ::bench::check_datasheet {file cell peer res} {
    variable tol_arc_rel; variable tol_arc_abs; variable tol_pwr_rel; variable tol_tight; variable tol_area
    variable tol_leak_abs
    set f [open $file]; set t [read $f]; close $f
    set out {}
    set seen 0
    foreach l [split $t \n] {
        if {![regexp {^\|.*`([^`]+)`.*\|} $l -> key]} continue
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        lassign $c label unit corner us pe
        set cns [expr {$corner eq "-" ? [lindex [dict keys [dict get $res $cell]] 0] : $corner}]
        foreach who [list $cell $peer] val [list $us $pe] {
            if {![dict exists $res $who $cns]} {
                lappend out [line $who $cns ds:$key $val "no bench" - 0]
                continue
            }
            set b [dict get $res $who $cns]
            switch -regexp -matchvar mv -- $key {
                {^area$} {
                    set ref [dict get $b area]; set rel $tol_area; set abs 0
                }
                {^capacitance$} {
                    set ref [expr {[dict get $b capacitance] * 1e3}]; set rel $tol_tight; set abs 0
                }
                {^(cell_rise|cell_fall|rise_transition|fall_transition)$} {
                    set ref [expr {[dict get $b on $key] * 1e3}]; set rel $tol_arc_rel; set abs [expr {$tol_arc_abs * 1e3}]
                }
                {^cycle_energy$} {
                    set ref [expr {[dict get $b on cycle_energy] * 1e3}]; set rel $tol_pwr_rel; set abs 0
                }
                {^leakage_(total|channel|body)\((!?A)\)$} {
                    set part [lindex $mv 1]; set w [lindex $mv 2]
                    set k [expr {$part eq "total" ? "leakage" : "leakage_$part"}]
                    set ref [expr {[dict get $b $k $w] * 1e3}]; set rel $tol_tight; set abs [expr {$tol_leak_abs * 1e3}]
                }
                {^cell_leakage$} {
                    set ref [expr {[dict get $b cell_leakage] * 1e3}]; set rel $tol_tight; set abs [expr {$tol_leak_abs * 1e3}]
                }
                default {
                    lappend out [line $who $cns ds:$key $val "no bench figure" - 0]
                    continue
                }
            }
            lappend out [numcheck $who $cns ds:$key $val $ref $rel $abs]
            incr seen
        }
    }
    if {!$seen} {lappend out [line $cell - ds:rows 0 ">0" - 0]}
    return $out
}

# Evaluate a one-input function string for A = a (supports ! ( ) A 0 1).
proc ::bench::fneval {fn a} {
    set e [string map [list A $a] $fn]
    if {![regexp {^[!()01 ]+$} $e]} {return ?}
    return [expr "$e ? 1 : 0"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opts [dict create -cells sky130_ar_sc_hd__stkinv_1 -corners {tt_025C_1v80 ss_100C_1v60} \
                  -build [file join $::bench::root build char bench] \
                  -libdir [file join $::bench::root views lib] -library sky130_ar_sc_hd -mag {} -jobs 3]
    foreach {k v} $::argv {
        if {![dict exists $opts $k]} {puts stderr "usage: bench.tcl ?-cells L? ?-corners L? ?-build D? ?-libdir D? ?-library NAME? ?-mag {CELL FILE ...}? ?-jobs N?"; exit 2}
        dict set opts $k $v
    }
    set ::bench::mag_override [dict get $opts -mag]
    set ::bench::maxpar [expr {max(1, min(3, [dict get $opts -jobs]))}]
    if {[catch {
        set t0 [clock milliseconds]
        set res [::bench::run [dict get $opts -cells] [dict get $opts -corners] [dict get $opts -build]]
        set n 0; set bad 0
        foreach cell [dict get $opts -cells] {
            foreach cn [dict get $opts -corners] {
                set lib [file join [dict get $opts -libdir] [dict get $opts -library]__$cn.lib]
                foreach l [::bench::check_lib $lib $cell $cn [dict get $res $cell $cn]] {
                    puts $l
                    incr n
                    if {[lindex $l end] ne "PASS"} {incr bad}
                }
            }
        }
        set fh [open [file join [dict get $opts -build] bench.result.tcl] w]; puts $fh $res; close $fh
        puts "BENCHSUM $n $bad"
        puts [format "BENCHTIME %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    } err]} {
        puts stderr $err
        exit 1
    }
    exit [expr {$bad ? 1 : 0}]
}

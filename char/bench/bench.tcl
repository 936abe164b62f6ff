# Arlune independent bench: checks a Liberty file (and the datasheet) against
# hand-written SPICE in char/bench/: arc.sp (the arc and its energy), cap.sp
# (input charge), leak.sp (leakage and the function), maxcap.sp (the output
# transition at max_capacitance) and history.sp (the arc after
# an opposite edge). Deliberately shares no code with char/char.tcl,
# char/liberty.tcl, char/libcompare.tcl or char/libread.tcl: its own extraction
# call, decks, stimulus (PWL), measurement (.meas TRIG/TARG, charges integrated
# in the circuit), Liberty reader, interpolation and area reading.  The cells
# (layout, pins, grid, rdrive) are rows of the cell table cells.tcl, read as
# data through ::arlune::cells (grader/cells.tcl).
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
#   default_max_transition, max_transition of A and Y           equal to 1.5 ns
#   max_capacitance against the bench's own inverse interpolation of the
#     written transition tables (last slew row, each edge, linear between
#     loads, clamped to the last load)                          0.1 %
#   max(rise, fall) transition simulated at the largest slew into
#     max_capacitance against Y's max_transition                max(5 %, 2 ps)
#   history (check_history): the from-DC arc at the smallest point max(5 %, 2 ps);
#     after an opposite edge 2, 10, 100 ns earlier, at the smallest and the
#     middle point: the table is no faster, and the after-edge arc at most
#     15 % faster than the table: after <= table <= after / (1 - 15 %)
# The 5 % arc band is what the brief asks; the 2 % elsewhere is tight enough
# that a factor of 2, swapped states and a min-for-max choice are caught
# (tests/24-independent.test shows each).
package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] grader]
package require arlune

namespace eval ::bench {
    variable dir  [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $dir]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    # The pins the decks wire (one-input cells): the table's pins must be these.
    variable pins {A input VGND ground VNB pwell VPB nwell VPWR power Y output}
    # Corners: model, temperature, vdd, gmin (1e-17 S at -40 C: with 1e-18 S
    # the off stack's middle node leaves the DC matrix unsolvable there).
    variable corners {
        tt_025C_1v80 {tt 25 1.8 1e-18}
        ss_100C_1v60 {ss 100 1.6 1e-18}
        ff_n40C_1v95 {ff -40 1.95 1e-17}
        ff_100C_1v95 {ff 100 1.95 1e-18}
    }
    # The library's transition limit (input and output pins, default_max_transition).
    variable max_transition 1.5
    variable tol_arc_rel 0.05 tol_arc_abs 0.002
    variable tol_pwr_rel 0.05 tol_pwr_abs 0.0001
    variable tol_tight 0.02
    variable tol_leak_abs 1e-7
    variable tol_area 0.001
    variable tol_maxcap 0.001
    # History: earlier opposite edges (ns) and the bound of the after-edge
    # delay below the table (char/README.md).
    variable hist_times {2 10 100}
    variable hist_bound 0.15
    # layouts to use instead of the table's: cell -> .mag (CLI -mag)
    variable mag_override {}
    # ngspice processes at a time (one thread each; CLI -jobs, at most 3)
    variable maxpar 3
    # extractions done: cell -> {spice ports}; the run folder
    variable ext {}
    variable bdir ""
    # simulations kept: {maxcap cell corner load} / {history cell corner} -> figures
    variable memo {}
}

# The bench's view of CELL from the cell table: dict layout window rdrive
# and the points (ns, pF) of its grid:
#   on    the middle slew and the 4th load (on the grid; the datasheet's point)
#   off   between grid points: geometric middles of slews 3-4 and loads 4-5
#   cap   pin capacitance at the middle slew with the smallest load (the
#         characteriser's stated condition)
#   small the smallest slew and load      max_slew the largest slew
proc ::bench::spec {cell} {
    variable pins; variable mag_override
    set row [::arlune::cells::get $cell]
    set have [lsort -stride 2 [dict get $row pins]]
    if {$have ne [lsort -stride 2 $pins]} {
        error "bench: $cell has pins {[dict get $row pins]}; the bench decks take {$pins}"
    }
    lassign [::arlune::cells::grid $cell] s l
    if {[llength $s] < 4 || [llength $l] < 5} {error "bench: $cell: grid too small for the bench's points"}
    set m [expr {[llength $s] / 2}]
    set d [dict create rdrive [dict get $row rdrive] \
               on_slew [lindex $s $m] on_load [lindex $l 3] \
               off_slew [gmid [lindex $s 2] [lindex $s 3]] off_load [gmid [lindex $l 3] [lindex $l 4]] \
               cap_slew [lindex $s $m] cap_load [lindex $l 0] \
               small_slew [lindex $s 0] small_load [lindex $l 0] max_slew [lindex $s end]]
    dict set d layout [expr {[dict exists $mag_override $cell] ? [file normalize [dict get $mag_override $cell]] : [::arlune::cells::layout $cell]}]
    # window per edge: every copy settles (12 output RC at the larger arc load)
    set tau [expr {[dict get $d rdrive] * (max([dict get $d on_load], [dict get $d off_load]) + 0.002) * 1e-3}]
    dict set d window [format %.4g [expr {max(10.0, 12.0 * $tau + 1.0)}]]
    return $d
}

proc ::bench::gmid {a b} {format %.6g [expr {sqrt($a * $b)}]}

# ---------------------------------------------------------------- running

proc ::bench::magpath {cell} {dict get [spec $cell] layout}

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
    variable ext
    dict set ext $cell [list [file join $d $sp] [string trim $ports]]
    return [dict get $ext $cell]
}

proc ::bench::write_inc {file cell corner spice ports} {
    variable corners; variable pdk_root; variable pdk
    lassign [dict get $corners $corner] model temp vdd gmin
    set p [spec $cell]
    set fh [open $file w]
    puts $fh "* bench parameters: $cell at $corner (written by char/bench/bench.tcl)"
    puts $fh ".lib [file join $pdk_root $pdk libs.tech combined sky130.lib.spice] $model"
    puts $fh ".temp $temp"
    puts $fh ".param vdd=$vdd"
    puts $fh [format ".param sg=%sn cg=%sp so=%sn co=%sp sc=%sn cc=%sp" {*}[lmap k {on_slew on_load off_slew off_load cap_slew cap_load} {dict get $p $k}]]
    puts $fh ".param w=[dict get $p window]n"
    puts $fh ".include $spice"
    puts $fh ".subckt dut A VGND VNB VPB VPWR Y"
    puts $fh "xc $ports $cell"
    puts $fh ".ends"
    close $fh
    set fh [open [file join [file dirname $file] gmin.inc] w]
    puts $fh "* the corner's gmin for the leakage and history decks (written by char/bench/bench.tcl)"
    puts $fh ".option gmin=$gmin"
    close $fh
}

# A run folder DIR for DECKS (copied from char/bench/) of CELL at corner CN.
proc ::bench::rundir {d cell cn decks} {
    variable dir; variable ext
    file mkdir $d
    foreach deck $decks {file copy -force [file join $dir $deck] [file join $d $deck]}
    write_inc [file join $d bench.inc] $cell $cn {*}[dict get $ext $cell]
    set fh [open [file join $d .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
}

# Run ngspice on RUNS ({key dir deck} ...), at most maxpar at a time, one
# thread each; keeps DIR/DECK.out; returns dict key -> output.
proc ::bench::spice {runs} {
    variable maxpar
    set ::env(OMP_NUM_THREADS) 1
    set outs {}
    for {set k 0} {$k < [llength $runs]} {incr k $maxpar} {
        set pipes {}
        foreach r [lrange $runs $k [expr {$k + $maxpar - 1}]] {
            lassign $r key d deck
            set here [pwd]; cd $d
            lappend pipes [list $r [open "|ngspice -b $deck 2>@1"]]
            cd $here
        }
        foreach p $pipes {
            lassign $p r fh
            set txt [read $fh]
            catch {close $fh}
            lassign $r key d deck
            set f [open [file join $d [file rootname $deck].out] w]; puts -nonewline $f $txt; close $f
            dict set outs $key $txt
        }
    }
    return $outs
}

# Run the bench for CELLS x CORNERS in BDIR.  Returns dict cell -> corner ->
# figures (Liberty units: ns pF pJ nW), or {error MESSAGE} for a cell the
# bench could not run (no layout, failed extraction or simulation).
proc ::bench::run {cellnames cornernames bdir} {
    set bdir [file normalize $bdir]
    set ::bench::bdir $bdir
    file mkdir $bdir
    set runs {}; set res {}
    foreach cell $cellnames {
        if {[catch {
            extract $cell $bdir
            foreach cn $cornernames {
                set d [file join $bdir $cell $cn]
                rundir $d $cell $cn {arc.sp cap.sp}
                foreach k {arc cap} {lappend runs [list [list $cell $cn $k] $d $k.sp]}
                # leakage: ground at 0 V (g), then the supplies at 0 V (s)
                foreach ref {g s} sh {0 {{vdd}}} {
                    rundir $d/leak-$ref $cell $cn leak.sp
                    set fh [open $d/leak-$ref/ref.inc w]; puts $fh ".param sh=$sh"; close $fh
                    lappend runs [list [list $cell $cn leak-$ref] $d/leak-$ref leak.sp]
                }
            }
        } err]} {
            foreach cn $cornernames {dict set res $cell $cn [dict create error $err]}
        }
    }
    set outs [spice $runs]
    foreach cell $cellnames {
        foreach cn $cornernames {
            if {[dict exists $res $cell $cn]} continue
            set o [lmap k {arc cap leak-g leak-s} {dict get $outs [list $cell $cn $k]}]
            if {[catch {figures $cell $cn {*}$o} f]} {
                set f [dict create error $f]
            }
            dict set res $cell $cn $f
        }
    }
    return $res
}

# Output transitions (ns) of CELL at CN with the largest slew into LOAD (pF),
# from char/bench/maxcap.sp: dict rise_transition fall_transition.
proc ::bench::maxcap_sim {cell cn load} {
    variable memo; variable ext; variable corners
    set key [list maxcap $cell $cn $load]
    if {[dict exists $memo $key]} {return [dict get $memo $key]}
    if {![dict exists $ext $cell]} {extract $cell $::bench::bdir}
    set p [spec $cell]
    set d [file join $::bench::bdir $cell $cn maxcap-$load]
    rundir $d $cell $cn maxcap.sp
    set wm [expr {12.0 * [dict get $p rdrive] * ($load + 0.002) * 1e-3 + 1.0}]
    set fh [open [file join $d maxcap.inc] w]
    puts $fh ".param sm=[dict get $p max_slew]n cm=${load}p wm=[format %.4g $wm]n"
    close $fh
    set txt [dict get [spice [list [list x $d maxcap.sp]]] x]
    converged $cell $cn maxcap.sp $txt
    set m [meas $txt]
    set vdd [lindex [dict get $corners $cn] 2]
    foreach k {x1_sfall x2_srise x1_y1 x2_y1} {
        if {![dict exists $m $k]} {error "bench: $cell $cn: maxcap measurement $k missing:\n[string range $txt end-2000 end]"}
    }
    if {[dict get $m x1_y1] > 0.01 * $vdd || [dict get $m x2_y1] < 0.99 * $vdd} {
        error "bench: $cell $cn: maxcap output not settled; widen its window"
    }
    set r [dict create fall_transition [expr {[dict get $m x1_sfall] * 1e9}] \
               rise_transition [expr {[dict get $m x2_srise] * 1e9}]]
    dict set memo $key $r
    return $r
}

# A deck whose DC solution fell back past source stepping starts from no
# known state: its figures are not used.
proc ::bench::converged {cell cn what txt} {
    if {[regexp -line {^Warning: source stepping failed} $txt]} {
        error "bench: $cell $cn: an operating point of $what did not converge"
    }
}

# .meas results of an output: dict name -> value (numbers only).
proc ::bench::meas {txt} {
    set m {}
    foreach l [split $txt \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $l -> k v] && [string is double -strict $v]} {dict set m $k $v}
    }
    return $m
}

# The arc after an opposite edge, from char/bench/history.sp, for CELL at CN:
# dict T -> point -> {cell_rise cell_fall rise_transition fall_transition}
# (ns), T one of hist_times or dc (no earlier edge), point small or middle
# (the on-grid point).
proc ::bench::history {cell cn} {
    variable memo; variable ext; variable hist_times; variable corners
    set key [list history $cell $cn]
    if {[dict exists $memo $key]} {return [dict get $memo $key]}
    if {![dict exists $ext $cell]} {extract $cell $::bench::bdir}
    set p [spec $cell]
    set pts [dict create small [list [dict get $p small_slew] [dict get $p small_load]] \
                 middle [list [dict get $p on_slew] [dict get $p on_load]]]
    set runs {}
    foreach t [concat dc $hist_times] {
        dict for {where pt} $pts {
            set d [file join $::bench::bdir $cell $cn history-$t-$where]
            rundir $d $cell $cn history.sp
            set fh [open [file join $d hist.inc] w]
            puts $fh [format ".param h=%d th=%sn s=%sn c=%sp" [expr {$t ne "dc"}] \
                          [expr {$t eq "dc" ? [lindex $hist_times 0] : $t}] {*}$pt]
            close $fh
            lappend runs [list [list $t $where] $d history.sp]
        }
    }
    set outs [spice $runs]
    set vdd [lindex [dict get $corners $cn] 2]
    set r {}
    foreach t [concat dc $hist_times] {
        foreach where [dict keys $pts] {
            set txt [dict get $outs [list $t $where]]
            converged $cell $cn "history.sp ($t, $where)" $txt
            set m [meas $txt]
            foreach k {r_d r_t f_d f_t r_y0 f_y0 r_y1 f_y1} {
                if {![dict exists $m $k]} {error "bench: $cell $cn: history ($t, $where) measurement $k missing:\n[string range $txt end-2000 end]"}
            }
            # the output at its rail before the measured edge and at the end
            foreach {k rail} {r_y0 0 f_y0 1 r_y1 1 f_y1 0} {
                if {abs([dict get $m $k] - $rail * $vdd) > 0.01 * $vdd} {
                    error "bench: $cell $cn: history ($t, $where) output not settled ($k = [dict get $m $k])"
                }
            }
            dict set r $t $where [dict create cell_rise [expr {[dict get $m r_d] * 1e9}] \
                                    rise_transition [expr {[dict get $m r_t] * 1e9}] \
                                    cell_fall [expr {[dict get $m f_d] * 1e9}] \
                                    fall_transition [expr {[dict get $m f_t] * 1e9}]]
        }
    }
    dict set r points $pts
    dict set memo $key $r
    return $r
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

# Bench figures from the outputs of arc.sp (TXT), cap.sp (CTXT) and leak.sp
# with ground at 0 V (LTXT) and with the supplies at 0 V (STXT).
proc ::bench::figures {cell cn txt ctxt ltxt stxt} {
    variable corners
    set vdd [lindex [dict get $corners $cn] 2]
    set p [spec $cell]
    set m {}
    foreach l [split "$txt\n$ctxt" \n] {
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
    foreach {what t} [list arc.sp $txt cap.sp $ctxt leak.sp $ltxt "leak.sp (supplies at 0 V)" $stxt] {converged $cell $cn $what $t}
    set dc [dc_table $ltxt]
    set ds [dc_table $stxt]
    foreach tab [list $dc $ds] t [list $ltxt $stxt] {
        foreach k {v(y1) v(y2) vdd1#branch vpb1#branch vss1#branch vnb1#branch vdd2#branch vpb2#branch vss2#branch vnb2#branch} {
            if {![dict exists $tab $k] || ![string is double -strict [dict get $tab $k]]} {
                error "bench: $cell $cn: leakage value $k missing:\n[string range $t end-3000 end]"
            }
        }
    }
    # each arc copy at its DC level before the edge and settled at the end
    foreach {k rail} {x1_y0 1 x1_y1 0 x2_y0 0 x2_y1 1 x3_y1 0 x4_y1 1 x5_y1 0 x6_y1 1} {
        if {abs([dict get $m $k] - $rail * $vdd) > 0.01 * $vdd} {
            error "bench: $cell $cn: output not settled ($k = [dict get $m $k]); widen the window"
        }
    }
    set v [dict create vdd $vdd on_point [list [dict get $p on_slew] [dict get $p on_load]]]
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
        set cl [dict get $p ${where}_load]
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
    # leakage (nW): vdd times the current out of the ground pins (by KCL the
    # supplies' current; read with ground at 0 V); drain-body = into the
    # n-well tap (read with the supplies at 0 V) + out of the p-well tap
    foreach x {1 2} w {!A A} {
        set iss [dict get $dc vss$x#branch]; set inb [dict get $dc vnb$x#branch]
        set ipb [dict get $ds vpb$x#branch]
        set tot [expr {$vdd * ($iss + $inb) * 1e9}]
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
    variable tol_arc_rel; variable tol_arc_abs; variable tol_pwr_rel; variable tol_pwr_abs; variable tol_tight; variable tol_area
    variable tol_leak_abs
    if {[dict exists $b error]} {return [list [line $cell $cn bench-run - [dict get $b error] - 0]]}
    set p [spec $cell]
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
    foreach where {on off} {
        set s [dict get $p ${where}_slew]; set l [dict get $p ${where}_load]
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
    lappend out {*}[check_limits $top $pa $py $tg $cell $cn]
    return $out
}

# The transition limits and max_capacitance of CELL (pin groups PA, PY, timing
# group TG of the library TOP) at corner CN.
proc ::bench::check_limits {top pa py tg cell cn} {
    variable max_transition; variable tol_maxcap; variable tol_arc_rel; variable tol_arc_abs
    set out {}
    lappend out [numcheck $cell $cn default_max_transition [attr $top default_max_transition] $max_transition 0 1e-6]
    lappend out [numcheck $cell $cn max_transition(A) [attr $pa max_transition] $max_transition 0 1e-6]
    set ytr [attr $py max_transition]
    lappend out [numcheck $cell $cn max_transition(Y) $ytr $max_transition 0 1e-6]
    set mc [attr $py max_capacitance]
    set rt [expr {$tg eq "" ? "" : [table $tg rise_transition]}]
    set ft [expr {$tg eq "" ? "" : [table $tg fall_transition]}]
    if {$rt eq "" || $ft eq "" || ![string is double -strict $mc] || ![string is double -strict $ytr]} {
        lappend out [line $cell $cn max_capacitance $mc "tables, max_transition(Y)" - 0]
        return $out
    }
    # the bench's own reading: each edge's load at the limit, the smaller wins
    set loads [lindex $rt 1]
    set cr [cross [lindex $rt 1] [lindex $rt 2 end] $ytr]
    set cf [cross [lindex $ft 1] [lindex $ft 2 end] $ytr]
    set own [expr {($cr eq "" || $cf eq "") ? "" : min($cr, $cf)}]
    if {$own eq ""} {
        lappend out [line $cell $cn max_capacitance@table $mc "over the limit at the smallest load" - 0]
    } else {
        lappend out [numcheck $cell $cn max_capacitance@table $mc $own $tol_maxcap 0]
    }
    # simulated at the largest slew into max_capacitance: the larger transition
    # is the limit (below it only when the tables end first, where it is the table's)
    set sim [maxcap_sim $cell $cn $mc]
    set tsim [expr {max([dict get $sim rise_transition], [dict get $sim fall_transition])}]
    set want $ytr
    if {$own ne "" && $own >= [lindex $loads end]} {
        set smax [lindex $rt 0 end]
        set lr [lookup $rt $smax $mc]; set lf [lookup $ft $smax $mc]
        set want [expr {$lr eq "" || $lf eq "" ? "" : max($lr, $lf)}]
    }
    lappend out [numcheck $cell $cn max_capacitance@sim $want $tsim $tol_arc_rel $tol_arc_abs]
    return $out
}

# The first X at which the piecewise-linear Y(XS) reaches LIM; "" when Y
# starts above it; the last X when it never does.
proc ::bench::cross {xs ys lim} {
    if {[lindex $ys 0] > $lim} {return ""}
    set n [llength $xs]
    for {set k 1} {$k < $n} {incr k} {
        set ya [lindex $ys $k-1]; set yb [lindex $ys $k]
        if {$yb >= $lim} {
            set xa [lindex $xs $k-1]; set xb [lindex $xs $k]
            return [expr {$xa + ($xb - $xa) * ($lim - $ya) / ($yb - $ya)}]
        }
    }
    return [lindex $xs end]
}

# History checks of CELL at CN in LIBFILE against H (::bench::history): the
# table is the from-DC arc (arc tolerance, at the smallest point), and after
# an opposite edge T earlier the arc is no slower than the table and at most
# hist_bound faster: after <= table <= after / (1 - hist_bound).
proc ::bench::check_history {libfile cell cn h} {
    variable hist_times; variable hist_bound; variable tol_arc_rel; variable tol_arc_abs
    set out {}
    set top [lindex [lib_read $libfile] 0 3]
    set c [lindex [find $top group cell $cell] 0 3]
    set py [lindex [find $c group pin Y] 0 3]
    set tg ""
    foreach g [find $py group timing] {if {[attr [lindex $g 3] related_pin] eq "A"} {set tg $g}}
    foreach k {cell_rise cell_fall} {
        set tab [expr {$tg eq "" ? "" : [table $tg $k]}]
        foreach where {small middle} {
            lassign [dict get $h points $where] s l
            set v [expr {$tab eq "" ? "" : [lookup $tab $s $l]}]
            if {$where eq "small"} {
                lappend out [numcheck $cell $cn history:$k@$where,dc $v [dict get $h dc $where $k] $tol_arc_rel $tol_arc_abs]
            }
            foreach t $hist_times {
                set a [dict get $h $t $where $k]
                set ok [expr {[string is double -strict $v] && $v >= $a && $v - $a <= $hist_bound * $v}]
                lappend out [line $cell $cn history:$k@$where,${t}ns $v $a "after..after/[expr {1 - $hist_bound}]" $ok]
            }
        }
    }
    return $out
}

# Check a datasheet (char/datasheet.tcl's table: | label `key` | unit | corner |
# ours | peer | ratio |) against bench figures RES (cell -> corner -> figures)
# for CELL and PEER. Every figure row is checked, and the stated point ("input
# slew N ps", "load N fF") against the bench's on-grid point of both cells
# (0.1 %); returns the BENCH lines.
#   delays, transitions        max(5 %, 2 ps)    switching energy   5 %
#   input capacitance          2 %               area               0.1 %
#   leakage (total, parts)     max(2 %, 1e-4 pW)
proc ::bench::check_datasheet {file cell peer res} {
    variable tol_arc_rel; variable tol_arc_abs; variable tol_pwr_rel; variable tol_tight; variable tol_area
    variable tol_leak_abs
    set f [open $file]; set t [read $f]; close $f
    set out {}
    set seen 0
    # the stated point (ps, fF; 4 digits) is the bench's on-grid point of both columns
    set ss ""; set sl ""
    regexp {input slew ([0-9.]+) ps} $t -> ss
    regexp {and load ([0-9.]+) fF} $t -> sl
    foreach who [list $cell $peer] {
        set cn [lindex [dict keys [dict get $res $who]] 0]
        if {![dict exists $res $who $cn on_point]} {
            lappend out [line $who - ds:point "$ss,$sl" "no bench" - 0]
            continue
        }
        lassign [dict get $res $who $cn on_point] s l
        lappend out [numcheck $who - ds:slew $ss [expr {$s * 1e3}] $tol_area 0]
        lappend out [numcheck $who - ds:load $sl [expr {$l * 1e3}] $tol_area 0]
    }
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
            if {[dict exists $b error]} {
                lappend out [line $who $cns ds:$key $val [dict get $b error] - 0]
                continue
            }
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
    set opts [dict create -cells [::arlune::cells::names] -corners {tt_025C_1v80 ss_100C_1v60} \
                  -history tt_025C_1v80 -build [file join $::bench::root build char bench] \
                  -libdir [file join $::bench::root views lib] -library [dict get [::arlune::cells::table] library] \
                  -mag {} -jobs 3]
    foreach {k v} $::argv {
        if {![dict exists $opts $k]} {puts stderr "usage: bench.tcl ?-cells L? ?-corners L? ?-history CORNERS? ?-build D? ?-libdir D? ?-library NAME? ?-mag {CELL FILE ...}? ?-jobs N?"; exit 2}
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
                set lines [::bench::check_lib $lib $cell $cn [dict get $res $cell $cn]]
                if {$cn in [dict get $opts -history]} {
                    if {[catch {::bench::check_history $lib $cell $cn [::bench::history $cell $cn]} h]} {
                        set h [list [::bench::line $cell $cn history - $h - 0]]
                    }
                    lappend lines {*}$h
                }
                foreach l $lines {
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

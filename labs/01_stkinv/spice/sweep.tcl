#!/usr/bin/env tclsh
# Leakage sizing sweep: sky130_ar_sc_hd__stkinv_1 candidates vs sky130_fd_sc_hd__inv_1.
# usage: tclsh sweep.tcl [WORKDIR [extracted.spice ...]]
#   Extra netlists (e.g. Magic extractions of both cells) are simulated too,
#   one instance per .subckt found in them; their ratio is to the extracted
#   sky130_fd_sc_hd__inv_1 when that is one of them (as in the grader's bench).
#   With both extracted cells it also prints their delay and VM at tt.
# Every instance has its own VPWR/VPB/VGND/VNB sources, so at DC the
# terminal currents split the leakage: for the off stack, the rail-side
# source current is the channel part and the well current is the
# drain-to-body part (junction + GIDL + ngspice GMIN across the junction).
#    or: tclsh sweep.tcl -netlist FILE
#   Only writes the candidates' subcircuits (one .subckt each, ports A VGND
#   VNB VPB VPWR Y) to FILE and stops: nothing is simulated (for tests/15;
#   the folder of FILE gets the sweep's .spiceinit, as WORKDIR does).
set netlist ""
if {[lindex $argv 0] eq "-netlist" && [llength $argv] == 2} {
    set netlist [file normalize [lindex $argv 1]]
    set argv [list [file dirname $netlist]]
}
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/cell/sweep"}]]
set extra [lrange $argv 1 end]
file mkdir $work
set pdk [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]]
set lib [file join $pdk libs.tech combined sky130.lib.spice]
# The kit's ngspice start-up (ngbehavior=hsa: how nf and W are read; without
# it the ss 100C leakage moves by 5 %), one thread: ngspice reads .spiceinit
# from its working folder, which is $work (see run), as the grader's bench does.
set fh [open [file join $pdk libs.tech ngspice spinit]]; set init [read $fh]; close $fh
# the kit's models for the devices of each deck only (grader/models.tcl)
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] grader]
package require arlune
proc reduce_models {f} {
    ::arlune::spit $f [::arlune::models::deck [::arlune::slurp $f] [file dirname $f]]
}
set fh [open [file join $work .spiceinit] w]; puts $fh "$init\nset num_threads=1"; close $fh
set corners {{tt 25 1.8} {ss 100 1.6} {ff 100 1.95}}
# 1e-12 is ngspice's default GMIN: it adds 1e-12*V across every reverse-biased
# junction (1.8 pA at tt), more than the real junction leakage; 1e-18 removes it.
set gmins {1e-12 1e-18}
# name WN LN WP LP (um); junction geometry follows ref/draw.tcl
set cands {
    n42_15 0.42 0.15 1.0 0.25   n42_17 0.42 0.17 1.0 0.25   n42_18 0.42 0.18 1.0 0.25
    n42_19 0.42 0.19 1.0 0.25   n42_20 0.42 0.20 1.0 0.25   n42_25 0.42 0.25 1.0 0.25
    n42_50 0.42 0.50 1.0 0.25   n50_18 0.50 0.18 1.0 0.25   n55_15 0.55 0.15 1.0 0.25
    n55_18 0.55 0.18 1.0 0.25   n65_15 0.65 0.15 1.0 0.25   n65_25 0.65 0.25 1.0 0.25
    p42_15 0.42 0.18 0.42 0.15  p42_25 0.42 0.18 0.42 0.25  p55_25 0.42 0.18 0.55 0.25
    p84_15 0.42 0.18 0.84 0.15  p84_25 0.42 0.18 0.84 0.25  p100_15 0.42 0.18 1.0 0.15
    p100_18 0.42 0.18 1.0 0.18  p100_22 0.42 0.18 1.0 0.22  p100_30 0.42 0.18 1.0 0.30
    p100_35 0.42 0.18 1.0 0.35
}

# Stack with drawn junctions: contacted ends 0.265 long (licon + 2 spacings),
# shared middle split between the two devices (as Magic's extraction does).
proc stack {name wn ln wp lp} {
    set gn [expr {2*$lp + 0.21 - 2*$ln}]
    set gp 0.21
    set s ".subckt $name A VGND VNB VPB VPWR Y\n"
    foreach {d g b w l gap top} [list N VNB VNB $wn $ln $gn 0 P VPB VPB $wp $lp $gp 1] {
        set rail [expr {$top ? "VPWR" : "VGND"}]
        set end "[expr {$w*0.265}] [expr {2*($w+0.265)}]"
        set mid "[expr {$w*$gap/2}] [expr {$gap+$w}]"
        set m [expr {$top ? "pfet_01v8_hvt" : "nfet_01v8"}]
        append s [format "X%s1 Y A %s1 %s sky130_fd_pr__%s w=%s l=%s ad=%s pd=%s as=%s ps=%s\n" \
            $d $d $b $m $w $l {*}$end {*}$mid]
        append s [format "X%s2 %s1 A %s %s sky130_fd_pr__%s w=%s l=%s ad=%s pd=%s as=%s ps=%s\n" \
            $d $d $rail $b $m $w $l {*}$mid {*}$end]
    }
    return "$s.ends\n"
}
if {$netlist ne ""} {
    set fh [open $netlist w]
    foreach {n wn ln wp lp} $cands { puts -nonewline $fh [stack $n $wn $ln $wp $lp] }
    close $fh
    exit 0
}
# inv_1: AD/PD as Magic extracts the kit's .mag (its SPICE netlist has none)
set inv {.subckt inv1_ext A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.169 ps=1.82
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.26 ps=2.52
.ends
}
set cells {inv1_ext}
set subs $inv
foreach {n wn ln wp lp} $cands { append subs [stack $n $wn $ln $wp $lp]; lappend cells $n }
set extcells {}
foreach f $extra {
    set fh [open $f]; set t [read $fh]; close $fh
    foreach {- c} [regexp -all -inline -line {^\.subckt\s+(\S+)} $t] { lappend cells $c; lappend extcells $c }
    append subs ".include [file normalize $f]\n"
}
# the reference of each row's ratio
foreach c $cells { set refof([string tolower $c]) inv1_ext }
if {"sky130_fd_sc_hd__inv_1" in $extcells} {
    foreach c $extcells { set refof([string tolower $c]) sky130_fd_sc_hd__inv_1 }
}

proc run {work corner temp vdd gmin cells subs} {
    set f [file join $work leak_${corner}_$gmin.spice]
    set fh [open $f w]
    puts $fh "* leakage $corner $temp C $vdd V gmin=$gmin\n.lib $::lib $corner"
    puts $fh ".option temp=$temp tnom=25 gmin=$gmin\n$subs\nVA a 0 0"
    set pr {}
    foreach c $cells {
        puts $fh "Vp_$c p_$c 0 $vdd\nVb_$c b_$c 0 $vdd\nVg_$c g_$c 0 0\nVn_$c n_$c 0 0"
        puts $fh "X_$c a g_$c n_$c b_$c p_$c y_$c $c"
        foreach s {p b g n} { append pr " i(v${s}_$c)" }
    }
    puts $fh ".control\nop\nprint$pr\nalter va dc=$vdd\nop\nprint$pr\n.endc\n.end"
    close $fh
    reduce_models $f
    # run inside $work: ngspice drops bsim4v5.out into its cwd
    set here [pwd]; cd $work
    set out [exec env OMP_NUM_THREADS=1 ngspice -b [file tail $f] 2>@1]
    cd $here
    set res {}
    foreach {- k v} [regexp -all -inline -line {^i\(v(\w+)\) = (\S+)} $out] { lappend res $k $v }
    if {[llength $res] != 16 * [llength $cells]} { error "ngspice failed, see $f" }
    # first half: A=0, second half: A=1
    set n [expr {[llength $res] / 2}]
    return [list [dict create {*}[lrange $res 0 $n-1]] [dict create {*}[lrange $res $n end]]]
}

proc pA {x} { format %.3g [expr {abs($x) * 1e12}] }
puts "Leakage in pA (supply = I(VPWR)+I(VPB)). A=0: chan = I(VGND), d-b = I(VNB);"
puts "A=1: chan = I(VPWR), d-b = I(VPB). ratio = supply / inv1_ext supply"
puts "(extracted netlists: / extracted sky130_fd_sc_hd__inv_1 supply, if given).\n"
foreach cv $corners {
    lassign $cv corner temp vdd
    foreach gmin $gmins {
        lassign [run $work $corner $temp $vdd $gmin $cells $subs] r0 r1
        puts "### $corner ${temp}C ${vdd}V gmin=$gmin\n"
        puts "| cell | A=0 supply | chan | d-b | ratio | A=1 supply | chan | d-b | ratio |"
        puts "|---|---|---|---|---|---|---|---|---|"
        foreach c $cells {
            set row "| $c "
            set c [string tolower $c]
            foreach r [list $r0 $r1] st {0 1} {
                set sup [expr {[dict get $r p_$c] + [dict get $r b_$c]}]
                set ref [expr {[dict get $r p_$refof($c)] + [dict get $r b_$refof($c)]}]
                set ch [dict get $r [expr {$st ? "p_$c" : "g_$c"}]]
                set db [dict get $r [expr {$st ? "b_$c" : "n_$c"}]]
                append row "| [pA $sup] | [pA $ch] | [pA $db] | [format %.3f [expr {$sup/$ref}]] "
            }
            puts "$row|"
        }
        puts ""
    }
}

# Cost of the stack: delay into 5 fF (input edges 20 ps, 50 % to 50 %) and the
# switching threshold VM (Y = A), tt 25 C 1.8 V, for the extracted cells.
set pair {sky130_ar_sc_hd__stkinv_1 sky130_fd_sc_hd__inv_1}
if {[lindex $pair 0] in $extcells && [lindex $pair 1] in $extcells} {
    set f [file join $work cost_tt.spice]
    set fh [open $f w]
    puts $fh "* delay and VM, tt 25 C 1.8 V\n.lib $lib tt\n.option temp=25 tnom=25\n$subs"
    puts $fh "Vp vp 0 1.8\nVa a 0 pulse(0 1.8 1n 20p 20p 980p 2n)\nVs s 0 0"
    set ms {}
    foreach c $pair k {d p} {
        puts $fh "X$k a 0 0 vp vp y$k $c\nC$k y$k 0 5f\nXs$k s 0 0 vp vp ys$k $c"
        append ms "meas tran hl_$k trig v(a) val=0.9 rise=1 targ v(y$k) val=0.9 fall=1\n"
        append ms "meas tran lh_$k trig v(a) val=0.9 fall=1 targ v(y$k) val=0.9 rise=1\n"
    }
    puts $fh ".control\ntran 1p 4n\n${ms}dc Vs 0 1.8 0.0005\nlet dd = v(ysd) - v(s)\nlet dp = v(ysp) - v(s)"
    puts $fh "meas dc vm_d when dd=0\nmeas dc vm_p when dp=0\n.endc\n.end"
    close $fh
    reduce_models $f
    set here [pwd]; cd $work
    set out [exec env OMP_NUM_THREADS=1 ngspice -b [file tail $f] 2>@1]
    cd $here
    foreach {- k v} [regexp -all -inline -line {^((?:hl|lh|vm)_[dp])\s+=\s+(\S+)} $out] { set cost($k) $v }
    if {[array size cost] != 6} { error "ngspice failed, see $f" }
    puts "### cost tt 25C 1.8V, 5 fF, input edges 20 ps\n"
    puts "| cell | tpHL | tpLH | VM |\n|---|---|---|---|"
    foreach c $pair k {d p} {
        puts [format "| %s | %.0f ps | %.0f ps | %.2f V |" $c [expr {$cost(hl_$k)*1e12}] \
            [expr {$cost(lh_$k)*1e12}] $cost(vm_$k)]
    }
}

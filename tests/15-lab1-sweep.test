# Every figure of labs/01_stkinv/spice/sizing.md's sweep table ("Sweep: ratio
# to extracted inv_1 (A=0 / A=1)"): each candidate row, each column (corner,
# temperature, gmin), A=0 and A=1, against a simulation of our own.
# sweep.tcl is used only to write its candidates' subcircuits (the circuits
# under test, `sweep.tcl -netlist`); the bench below is written here: one
# ngspice deck per column that holds every candidate, the extracted reference
# layout (the bold rows) and the extracted inv_1 (the denominator), each on
# supplies of its own, .op at A=0 and at A=VDD (one powered cell per .op).
#   leakage = I(VPWR) + I(VPB), ratio = leakage / inv_1's in the same deck.
#   The kit's ngspice start-up (spinit) plus `set num_threads=1` is the
#   run folder's .spiceinit; gmin is the column's; with gmin 1e-18 also
#   abstol=1e-18 reltol=1e-4 itl1=1000 (fA currents).
# Tolerance (tests/14's): half a unit of the last printed digit plus 2 %, so
# a factor of 2, swapped states or a wrong corner fail.
source [file join [file dirname [info script]] testlib.tcl]
namespace import ::tcltest::*
package require arlune

set labdir [file join $::t::root labs/01_stkinv]
set md [file join $labdir spice sizing.md]
set lab [::arlune::lab::read $labdir]
# the sizing report is stkinv_1's, the lab's first cell
set cell [lindex [::arlune::cells::oflab [dict get $lab name]] 0]
set peer [dict get $lab peer]
set pdkdir [file join $::t::pdk_root $::t::pdk]

# Markdown tables of FILE: a list of tables, each a list of rows (the
# header first), each row a list of trimmed cells.
proc tables {file} {
    set all {}; set cur {}
    foreach l [split [::arlune::slurp $file] \n] {
        if {[string match |* $l]} {
            if {![regexp {^\|[-| ]+\|$} $l]} {
                lappend cur [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
            }
        } elseif {[llength $cur]} {
            lappend all $cur; set cur {}
        }
    }
    if {[llength $cur]} {lappend all $cur}
    return $all
}

# PRINTED (a figure as the table prints it) agrees with VALUE: within half a
# unit of its last printed digit plus 2 % of it.
proc agree {printed value} {
    set printed [string trim $printed *]
    if {![string is double -strict $printed]} {error "not a figure: '$printed'"}
    set d [expr {[regexp {\.(\d+)$} $printed -> f] ? [string length $f] : 0}]
    expr {abs($value - $printed) <= 0.5 * 10.0**(-$d) + 0.02 * abs($printed)}
}
proc agrees {figs values} {lmap f $figs v $values {agree $f $v}}

# "0.010 / 0.014" (bold or not) -> {0.010 0.014}
proc pair {text} {
    set p [lmap x [split [string map {* ""} $text] /] {string trim $x}]
    if {[llength $p] != 2} {error "not an A=0 / A=1 pair: '$text'"}
    return $p
}

# The lab corner {models temp vdd} with MODELS at TEMP; error unless exactly one.
proc corner {models temp} {
    set hit {}
    dict for {name c} [dict get $::lab corners] {
        if {[dict get $c models] eq $models && [dict get $c temp] == $temp} {
            lappend hit [list $models [dict get $c temp] [dict get $c vdd]]
        }
    }
    if {[llength $hit] != 1} {error "corner $models $temp: lab corners $hit"}
    return [lindex $hit 0]
}

# The sweep table: {cols rows}.  COLS: {header {models temp vdd gmin} ...};
# ROWS: {label {header {a0 a1} ...} ...} in the table's order.
proc sweeptable {tabs} {
    foreach tab $tabs {
        set h [lindex $tab 0]
        if {![string match {cand*} [lindex $h 0]]} continue
        set cols {}
        foreach x [lrange $h 1 end] {
            if {![regexp {^(tt|ss|ff) (-?\d+)C gmin (1e-\d+)$} $x -> m temp g]} {
                error "sweep table: column '$x'"
            }
            lappend cols $x [concat [corner $m $temp] $g]
        }
        set rows {}
        foreach r [lrange $tab 1 end] {
            if {[llength $r] != [llength $h]} {error "sweep table: row '$r'"}
            set figs {}
            foreach x [dict keys $cols] f [lrange $r 1 end] {lappend figs $x [pair $f]}
            lappend rows [lindex $r 0] $figs
        }
        return [list $cols $rows]
    }
    error "sizing.md has no sweep table (first header 'cand ...')"
}

# The devices of each .subckt of a netlist: {name {ports {{model w l} ...}}}.
proc subckts {file} {
    set r {}
    foreach l [split [::arlune::slurp $file] \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $l -> name ports]} {
            set cur $name
            dict set r $name [list $ports {}]
        } elseif {[regexp {^X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+(.*)$} $l -> m ps]} {
            set w [expr {[regexp {\mw=(\S+)} $ps -> w] ? $w : "?"}]
            set L [expr {[regexp {\ml=(\S+)} $ps -> L] ? $L : "?"}]
            dict set r $cur [list [lindex [dict get $r $cur] 0] \
                [concat [lindex [dict get $r $cur] 1] [list [list $m $w $L]]]]
        }
    }
    return $r
}

# The devices a row label names: "N 0.42/0.15" sizes the NMOS and keeps the
# PMOS of sizing.md's sentence, and the other way round.  Sorted {model w l}.
proc rowdevices {label keep} {
    if {![regexp {^\**([NP]) ([\d.]+)/([\d.]+)} $label -> t w l]} {error "row label '$label'"}
    lassign $keep pw pl nw nl
    if {$t eq "N"} {lassign [list $w $l] nw nl} else {lassign [list $w $l] pw pl}
    lsort [list [list nfet_01v8 $nw $nl] [list nfet_01v8 $nw $nl] \
                [list pfet_01v8_hvt $pw $pl] [list pfet_01v8_hvt $pw $pl]]
}
proc norm {devs} {lsort [lmap d $devs {lassign $d m w l; list $m [format %.2f $w] [format %.2f $l]}]}

# ---- the circuits: sweep.tcl's candidates, the extracted cells ----------
set run [::t::run lab1-sweep]
set t0 [clock milliseconds]
file mkdir [file join $run cand] [file join $run ext]
exec tclsh [file join $labdir spice sweep.tcl] -netlist [file join $run cand candidates.spice] 2>@1
set cands [subckts [file join $run cand candidates.spice]]
file copy [file join $pdkdir libs.ref sky130_fd_sc_hd mag $peer.mag] [file join $labdir ref $cell.mag] \
    [file join $run ext]
# the devices alone (LVS extraction: junction areas, no R or C), as the
# grader's leakage bench: DC leakage does not see C, and a sub-ohm supply
# resistor only quantises the solved fA current
foreach c [list $peer $cell] {
    set out [::t::magic [file join $run ext] [file join $::t::root grader magic extract.tcl] \
        ARLUNE_CELL $c ARLUNE_MODE lvs]
    if {![llength [::t::lines $out EXTRACT]]} {error "extraction of $c failed: $out"}
}
set ext [dict merge [subckts [file join $run ext $peer.spice]] [subckts [file join $run ext $cell.spice]]]

# ---- the bench: one deck per column -------------------------------------
lassign [sweeptable [tables $md]] cols rows
set init "[::arlune::slurp [file join $pdkdir libs.tech ngspice spinit]]\nset num_threads=1\n"
set lib [file join $pdkdir libs.tech combined sky130.lib.spice]
set insts [concat [dict keys $cands] [list $cell $peer]]

# The deck of column {models temp vdd gmin}, in DIR.  Every cell is
# instantiated once on supplies of its own, all at 0 V; the control block
# then powers one cell at a time (VPWR = VPB = VDD), runs .op at A=0 and at
# A=VDD and prints its four supply currents.  One powered cell per .op: at
# abstol=1e-18 a Newton iteration over many powered cells does not converge
# (each cell's VDD-side currents carry ~1e-17 A of rounding noise, so the
# chance that all of them pass at once falls with their number), while
# unpowered cells sit at exactly 0 V and 0 A.
proc deck {dir col} {
    lassign $col models temp vdd gmin
    set opt "gmin=$gmin"
    if {$gmin < 1e-15} {append opt " abstol=1e-18 reltol=1e-4 itl1=1000"}
    set d "* leakage of every sweep candidate, $::cell and $::peer (extracted)\n"
    append d "* $models ${temp}C ${vdd}V gmin=$gmin; each instance on supplies of its own\n"
    append d ".lib $::lib $models\n.temp $temp\n.option $opt\n"
    append d ".include [file join $::run cand candidates.spice]\n"
    append d ".include [file join $::run ext $::peer.spice]\n.include [file join $::run ext $::cell.spice]\n"
    append d "vin in 0 0\n"
    set ctl ".control\n"
    set k 0
    foreach c $::insts {
        set ports [lindex [dict get [dict merge $::cands $::ext] $c] 0]
        incr k
        set net [dict create A in VPWR pw$k VPB pb$k VGND gn$k VNB nb$k Y y$k]
        append d "vpw$k pw$k 0 0\nvpb$k pb$k 0 0\nvgn$k gn$k 0 0\nvnb$k nb$k 0 0\n"
        append d "x$k [lmap p $ports {dict get $net $p}] $c\n"
        append ctl "alter vpw$k dc=$vdd\nalter vpb$k dc=$vdd\n"
        foreach s {0 1} a [list 0 $vdd] {
            append ctl "alter vin dc=$a\nop\n"
            foreach v {pw pb gn nb} {append ctl "let $v = i(v$v$k)\n"}
            append ctl "echo \"LEAK $k $s \$&pw \$&pb \$&gn \$&nb\"\n"
        }
        append ctl "alter vpw$k dc=0\nalter vpb$k dc=0\n"
    }
    append d "${ctl}.endc\n.end\n"
    ::arlune::spit [file join $dir leak.cir] $d
}

# Run the column decks, at most 3 ngspice at once (one thread each).
# Returns {header {cell {a0 {pw pb gn nb} a1 {...}}} ...}, currents in A,
# and sets ::trouble(header) to ngspice's convergence notes of that column.
proc bench {} {
    set todo {}
    foreach {h col} $::cols {
        set dir [file join $::run [string map {" " _} $h]]
        file mkdir $dir
        ::arlune::spit [file join $dir .spiceinit] $::init
        deck $dir $col
        lappend todo $h $dir
    }
    set live {}
    set out {}
    foreach {h dir} $todo {
        if {[llength $live] == 6} {
            lassign $live h0 p0; set live [lrange $live 2 end]
            dict set out $h0 [Finish $p0]
        }
        set here [pwd]; cd $dir
        lappend live $h [open |[list env OMP_NUM_THREADS=1 ngspice -b leak.cir 2>@1]]
        cd $here
    }
    foreach {h p} $live {dict set out $h [Finish $p]}
    set r {}
    foreach {h dir} $todo {
        set txt [dict get $out $h]
        ::arlune::spit [file join $dir leak.log] $txt
        set ::trouble($h) [regexp -all -inline -line {^.*(?:stepping|[Tt]ransient op|[Cc]onvergence|[Ee]rror).*$} $txt]
        set v [dict create]
        foreach {- k s cur} [regexp -all -inline -line {^LEAK (\d+) ([01]) (.*)$} $txt] {dict set v $k $s $cur}
        set k 0
        foreach c $::insts {
            incr k
            foreach s {0 1} {
                if {![dict exists $v $k $s] || [llength [dict get $v $k $s]] != 4} {
                    error "ngspice: no leakage of $c at A=$s, see $dir/leak.log"
                }
                dict set r $h $c a$s [dict get $v $k $s]
            }
        }
    }
    return $r
}
proc Finish {p} {
    set t [read $p]
    catch {close $p}
    return $t
}
set sim [bench]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

# leakage (A) of C in state ST (a0|a1) in column H: the supply current
proc leak {h c st} {
    lassign [dict get $::sim $h $c $st] pw pb
    expr {-($pw + $pb)}
}
# the independent ratios {a0 a1} of C in column H (to inv_1 in the same deck)
proc ratios {h c} {
    lmap st {a0 a1} {expr {[leak $h $c $st] / [leak $h $::peer $st]}}
}

# the circuit of each row: bold rows are the extracted layout (as sizing.md
# says), the others the candidate with the devices the label names
if {![regexp {NMOS rows keep the PMOS at 2x ([\d.]+)/([\d.]+)\. The PMOS rows keep the NMOS at 2x ([\d.]+)/([\d.]+)\.} \
        [::arlune::slurp $md] -> kpw kpl knw knl]} {
    error "sizing.md does not say which devices the NMOS and PMOS rows keep"
}
set keep [list $kpw $kpl $knw $knl]
set rowcell {}
foreach label [dict keys $rows] {
    if {[string match {\*\**} $label]} {
        dict set rowcell $label $cell
        continue
    }
    set want [norm [rowdevices $label $keep]]
    set hit {}
    dict for {c pd} $cands {if {[norm [lindex $pd 1]] eq $want} {lappend hit $c}}
    dict set rowcell $label [expr {[llength $hit] == 1 ? [lindex $hit 0] : "none or several: $hit"}]
}
puts "sweep bench: [llength $insts] cells x [dict size $cols] columns, [format %.1f $secs] s"

set n 0
test lab1-sweep.[incr n] {the sweep table has the four columns, tt 25C at both gmins, ss 100C and ff 100C at 1e-18} -body {
    dict keys $cols
} -result {{tt 25C gmin 1e-12} {tt 25C gmin 1e-18} {ss 100C gmin 1e-18} {ff 100C gmin 1e-18}}

test lab1-sweep.[incr n] {each plain row is one sweep candidate, each other candidate has the layout's devices, the bold rows name the layout's devices} -body {
    set layout [norm [lindex [dict get $ext $cell] 1]]
    set plain [lmap {l c} $rowcell {if {$c eq $cell} continue; set c}]
    set other [lmap c [dict keys $cands] {if {$c in $plain} continue; expr {[norm [lindex [dict get $cands $c] 1]] eq $layout}}]
    set bold [lmap {l c} $rowcell {if {$c ne $cell} continue; expr {[norm [rowdevices $l $keep]] eq $layout}}]
    list [llength $plain] [llength [lsort -unique $plain]] $other $bold
} -result {21 21 1 {1 1}}

test lab1-sweep.[incr n] {every operating point converged by Newton iteration alone (no gmin or source stepping, no transient op)} -body {
    lmap h [dict keys $cols] {llength $::trouble($h)}
} -result {0 0 0 0}

dict for {label figs} $rows {
    dict for {h fig} $figs {
        test lab1-sweep.[incr n] "row '[string trim $label *]', $h: A=0 / A=1 ratios within rounding + 2 % of the independent bench" -body {
            agrees $fig [ratios $h [dict get $rowcell $label]]
        } -result {1 1}
    }
}

# Not blind.
proc fails {figs h c} {expr {0 in [agrees $figs [ratios $h $c]]}}
# the number of rows whose figures of column H, mapped by SCRIPT (on $fig),
# fail against column O's simulation
proc failing {h o script} {
    set k 0
    dict for {label figs} $::rows {
        set fig [dict get $figs $h]
        incr k [fails [eval $script] $o [dict get $::rowcell $label]]
    }
    return $k
}
test lab1-sweep.[incr n] {not blind: A=0 and A=1 swapped fail for most rows (at least 90 %) in every column} -body {
    lmap h [dict keys $cols] {expr {[failing $h $h {lreverse $fig}] >= 0.9 * [dict size $rows]}}
} -result {1 1 1 1}

test lab1-sweep.[incr n] {not blind: each column against another column's simulation (other corner or gmin) fails for most rows (at least 90 %)} -body {
    set hs [dict keys $cols]
    lmap h $hs o [list {*}[lrange $hs 1 end] [lindex $hs 0]] {
        expr {[failing $h $o {set fig}] >= 0.9 * [dict size $rows]}
    }
} -result {1 1 1 1}

test lab1-sweep.[incr n] {not blind: every figure doubled fails} -body {
    set k 0
    dict for {label figs} $rows {
        dict for {h fig} $figs {
            set f2 [lmap x $fig {format %.[string length [lindex [split $x .] 1]]f [expr {2 * $x}]}]
            incr k [expr {1 in [agrees $f2 [ratios $h [dict get $rowcell $label]]]}]
        }
    }
    set k
} -result 0

test lab1-sweep.[incr n] {the tolerance is the printed rounding plus 2 %, and just past it fails} -body {
    # 0.014: 0.0005 + 0.00028; 0.551: 0.0005 + 0.01102; 0.008: 0.0005 + 0.00016
    list [agree 0.014 0.01477] [agree 0.014 0.01479] [agree 0.551 0.56250] [agree 0.551 0.56254] \
         [agree 0.008 0.00735] [agree 0.008 0.00733]
} -result {1 0 1 0 1 0}

cleanupTests

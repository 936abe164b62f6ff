# Checks: each measures the student's cell and returns
#   {metrics {name value ...} why {name reason ...}}
# A metric left out means it could not be measured; the item then loses its
# points with the check's reason.  A fault of a tool raises TOOLFAIL instead.
namespace eval ::arlune::check {
    namespace path ::arlune
}

# The student's cell boundary (FIXED_BBOX, internal units), or {} without one.
proc ::arlune::check::Bbox {ctx} {
    set s [dict get $ctx student]
    if {![dict exists $s props FIXED_BBOX]} {return {}}
    set bb [dict get $s props FIXED_BBOX]
    if {[llength $bb] != 4 || ![mag::isints $bb]} {return {}}
    return $bb
}

# Height, width, rails, pins, taps, the standard-cell marker's layers.
proc ::arlune::check::geometry {ctx} {
    set m {}; set why {}
    set s [dict get $ctx student]
    set f [dict get $ctx flat]
    set unit [dict get $s unit]
    set bb [Bbox $ctx]
    if {![llength $bb]} {
        dict set why height_um "no FIXED_BBOX property: the cell has no boundary (see the stub)"
    } else {
        lassign $bb x0 y0 x1 y1
        set w [expr {($x1 - $x0) * $unit}]
        set h [expr {($y1 - $y0) * $unit}]
        dict set m height_um [expr {round($h * 1000) / 1000.0}]
        dict set m width_um [expr {round($w * 1000) / 1000.0}]
        # width off the 0.46 um site grid, in nm
        dict set m width_off_site_nm [expr {round($w * 1000) % 460}]
        dict set m origin_um [expr {round(hypot($x0, $y0) * $unit * 1000) / 1000.0}]
        foreach {rail yc} [list VPWR $h VGND 0.0] {Rail $f $rail $yc $w m why}
    }
    # pins: each lab pin is a port label on its layer
    set missing {}; set wrong {}
    dict for {pin p} [dict get $ctx lab pins] {
        set ls [mag::ports $f $pin]
        if {![llength $ls]} {lappend missing $pin; continue}
        foreach l $ls {
            set layer [dict get $l layer]
            if {$layer ne [dict get $p layer]} {
                lappend wrong "$pin on $layer, not [dict get $p layer]"
                break
            }
        }
    }
    dict set m pins_missing [llength $missing]
    dict set why pins_missing "pins with no port label: $missing"
    dict set m pins_wrong_layer [llength $wrong]
    dict set why pins_wrong_layer [join $wrong {; }]
    set t [mag::rects $f $::arlune::geo::taps]
    dict set m taps [llength $t]
    dict set why taps "tap diffusion drawn in the cell ([lsort -unique [TypesOf $f $::arlune::geo::taps]]): the tap cell provides taps"
    return [dict create metrics $m why $why]
}

proc ::arlune::check::TypesOf {f types} {
    set r {}
    foreach t $types {if {[dict exists $f layers $t]} {lappend r $t}}
    return $r
}

# A rail: the met1 shape under the port label RAIL must be one rectangle
# 0.48 um tall centred on YC um, from x = 0 to the cell's width.
proc ::arlune::check::Rail {f rail yc w mv whyv} {
    upvar 1 $mv m $whyv why
    set unit [dict get $f unit]
    set ls {}
    foreach l [mag::ports $f $rail] {
        if {[dict get $l layer] in {metal1 m1 met1}} {lappend ls $l}
    }
    if {![llength $ls]} {
        dict set why rail_${rail}_width_um "no $rail port label on metal1"
        return
    }
    set g [geo::under [geo::groups [mag::rects $f $::arlune::geo::met1]] [dict get [lindex $ls 0] rect]]
    if {![llength $g]} {
        dict set why rail_${rail}_width_um "the $rail label is on no metal1 shape"
        return
    }
    lassign [geo::bbox $g] x1 y1 x2 y2
    set a 0
    foreach r $g {incr a [geo::area $r]}
    dict set m rail_${rail}_width_um [expr {round(($y2 - $y1) * $unit * 1000) / 1000.0}]
    dict set m rail_${rail}_centre_um [expr {round(($y1 + $y2) / 2.0 * $unit * 1000) / 1000.0}]
    set full [expr {$a == [geo::area [list $x1 $y1 $x2 $y2]] && $x1 == 0 \
        && abs($x2 * $unit - $w) < 1e-6}]
    dict set m rail_${rail}_rectangle $full
    dict set why rail_${rail}_rectangle "the $rail met1 is not one rectangle from x = 0 to the cell's width"
}

# Pin access: legal mcon positions on the kit's met1 track crossings
# (x = 0.17 + 0.34 i, y = 0.17 + 0.34 j um).  Legal: the 0.17 um mcon lies
# inside the pin's li1, and a met1 pad on it (mcon + 0.03 um one way, +0.06 um
# the other, either orientation) keeps met1 spacing (0.14 um) from every
# met1 shape of the cell that is not the pin's, and stays inside the cell.
proc ::arlune::check::access {ctx} {
    set m {}; set why {}
    set f [dict get $ctx flat]
    set unit [dict get $f unit]
    set bb [Bbox $ctx]
    if {![llength $bb]} {
        dict set why access_min "no FIXED_BBOX: pin access is measured inside the cell boundary"
        return [dict create metrics $m why $why]
    }
    lassign $bb bx0 by0 bx1 by1
    set u [expr {1.0 / $unit}]
    set lig [geo::groups [mag::rects $f $::arlune::geo::li1]]
    # triangles count as their whole box here: never a false legal position
    set met [concat [mag::rects $f $::arlune::geo::met1] [mag::tris $f $::arlune::geo::met1]]
    set counts {}
    set min Inf
    dict for {pin p} [dict get $ctx lab pins] {
        if {[dict get $p use] ne "signal"} continue
        set shape {}
        foreach l [mag::ports $f $pin] {
            set g [geo::under $lig [dict get $l rect]]
            if {[llength $g]} {set shape $g; break}
        }
        set pts {}
        if {[llength $shape]} {
            lassign [geo::bbox $shape] sx1 sy1 sx2 sy2
            for {set i 0} {0.17 + 0.34 * $i <= $sx2 * $unit} {incr i} {
                set cx [expr {round((0.17 + 0.34 * $i) * $u)}]
                if {$cx < $sx1} continue
                for {set j 0} {0.17 + 0.34 * $j <= $sy2 * $unit} {incr j} {
                    set cy [expr {round((0.17 + 0.34 * $j) * $u)}]
                    if {$cy < $sy1} continue
                    if {[Via $cx $cy $u $shape $met [list $bx0 $by0 $bx1 $by1]]} {
                        lappend pts [format "(%.2f,%.2f)" [expr {$cx * $unit}] [expr {$cy * $unit}]]
                    }
                }
            }
        }
        dict set m access_$pin [llength $pts]
        lappend counts "$pin [llength $pts] [join $pts {}]"
        set min [expr {min($min, [llength $pts])}]
    }
    if {$min ne "Inf"} {dict set m access_min $min}
    dict set why access_min "legal mcon positions on the met1 tracks per pin: [join $counts {; }]"
    return [dict create metrics $m why $why]
}

proc ::arlune::check::Via {cx cy u shape met cell} {
    set h [expr {round(0.085 * $u)}]
    set cut [list [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]]
    if {![geo::covered $cut $shape]} {return 0}
    set e1 [expr {round(0.03 * $u)}]
    set e2 [expr {round(0.06 * $u)}]
    set sp [expr {0.14 * $u}]
    lassign $cut x1 y1 x2 y2
    foreach {ex ey} [list $e2 $e1 $e1 $e2] {
        set pad [list [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]]
        lassign $pad p1 q1 p2 q2
        lassign $cell c1 d1 c2 d2
        if {$p1 < $c1 || $p2 > $c2 || $q1 < $d1 || $q2 > $d2} continue
        set ok 1
        foreach r $met {
            if {[geo::gap $pad $r] < $sp} {set ok 0; break}
        }
        if {$ok} {return 1}
    }
    return 0
}

# Magic full DRC: tap sandwich and abutment array, flattened.
proc ::arlune::check::magic_drc {ctx} {
    set out [DrcRows $ctx]
    set m {}; set why {}
    if {[llength [lines $out NOBBOX]]} {
        dict set why drc_errors "no FIXED_BBOX: the cell cannot be placed in rows"
        return [dict create metrics $m why $why]
    }
    set tot [lines $out DRCTOTAL]
    if {![llength $tot]} {error "Magic DRC printed no total; see drc.log" {} TOOLFAIL}
    set rules {}
    foreach l [lines $out DRC] {
        # "DRC style is now ..." is Magic's prose, not a finding
        if {[string is integer -strict [lindex $l 1]]} {lappend rules "[lindex $l 2]: [lindex $l 1] areas"}
    }
    dict set m drc_errors [lindex $tot end 1]
    set n [llength [lsearch -all -index 1 [lines $out PLACED] [dict get $ctx cell]]]
    set nb [lmap p [dict get $ctx neighbours] {file rootname [file tail $p]}]
    dict set why drc_errors "Magic drc(full), the cell between taps and in abutment rows beside itself and [join $nb {, }] (it appears $n times): [join $rules {; }]"
    return [dict create metrics $m why $why]
}

# Magic's drc.tcl on the cell's rows (it also writes arlune_drc.gds).
proc ::arlune::check::DrcRows {ctx} {
    magic [dict get $ctx run] drc.log drc.tcl [dict create \
        ARLUNE_CELL [dict get $ctx cell] ARLUNE_NEIGHBOURS [dict get $ctx neighbours]]
}

# The cell's GDS, written by Magic (once per run).
proc ::arlune::check::Gds {ctx} {
    set run [dict get $ctx run]
    set cell [dict get $ctx cell]
    if {![file exists [file join $run $cell.gds]]} {
        set out [magic $run gds.log cellgds.tcl [dict create ARLUNE_CELL $cell]]
        if {![file exists [file join $run $cell.gds]]} {error "Magic wrote no GDS; see gds.log" {} TOOLFAIL}
    }
    file join $run $cell.gds
}

# The kit's KLayout deck with front and back end on, on the same tap
# sandwich and abutment rows as Magic's DRC (written by drc.tcl), so that
# implant and well slivers between neighbours are seen too.  A report that
# lists no category means the deck checked nothing: the grader's fault.
proc ::arlune::check::klayout_drc {ctx} {
    set run [dict get $ctx run]
    set gds [file join $run arlune_drc.gds]
    if {![file exists $gds]} {
        set out [DrcRows $ctx]
        if {[llength [lines $out NOBBOX]]} {
            return [dict create metrics {} why [dict create drc_errors \
                "no FIXED_BBOX: the cell cannot be placed in rows"]]
        }
        if {![file exists $gds]} {error "Magic wrote no array GDS; see drc.log" {} TOOLFAIL}
    }
    set rep [file join $run klayout_drc.xml]
    file delete $rep
    run $run klayout_drc.log {} klayout -b -r [dict get $ctx kit klayout_drc] \
        -rd input=$gds -rd topcell=arlune_drc -rd report=$rep \
        -rd feol=1 -rd beol=1 -rd thr=1
    lassign [KlayoutReport $rep] cats items counts
    if {$cats == 0} {error "KLayout report lists no category: the deck checked nothing" {} TOOLFAIL}
    set m [dict create drc_errors $items]
    set l {}
    dict for {c n} $counts {lappend l "$c ($n)"}
    set why [dict create drc_errors "KLayout sky130A_mr.drc on the tap sandwich and abutment rows: [join $l {; }]"]
    return [dict create metrics $m why $why]
}

# Categories, items, and items per category of a KLayout report database.
proc ::arlune::check::KlayoutReport {file} {
    if {![file readable $file]} {error "no KLayout report $file" {} TOOLFAIL}
    set x [::arlune::slurp $file]
    set cats 0
    if {[regexp {<categories>(.*)</categories>} $x -> c]} {
        set cats [regexp -all {<category>} $c]
    }
    set counts [dict create]
    set items 0
    if {[regexp {<items>(.*)</items>} $x -> it]} {
        foreach {- c} [regexp -all -inline {<item>\s*(?:<tags/>\s*)?<category>([^<]*)</category>} $it] {
            dict incr counts [string trim $c ']
            incr items
        }
        set all [regexp -all {<item>} $it]
        if {$all != $items} {error "KLayout report: $all items, $items read" {} TOOLFAIL}
    }
    list $cats $items $counts
}

# Layers of the GDS: areaid.standardc (81/4) must cover the cell.
proc ::arlune::check::layers {ctx} {
    set gds [Gds $ctx]
    set run [dict get $ctx run]
    set out [run $run layers.log {} klayout -b -r [file join $::arlune::grader klayout layers.py] \
        -rd input=$gds -rd topcell=[dict get $ctx cell] -rd layers=81/4]
    set m {}; set why {}
    set s [dict get $ctx student]
    set a [lindex [lines $out LAYER] 0 2]
    if {$a eq ""} {error "layers.py printed nothing; see layers.log" {} TOOLFAIL}
    if {[llength [set bb [Bbox $ctx]]]} {
        lassign $bb x0 y0 x1 y1
        set u [dict get $s unit]
        set cellarea [expr {($x1 - $x0) * ($y1 - $y0) * $u * $u}]
        dict set m standardc_cover [expr {round($a / $cellarea * 1000) / 1000.0}]
    }
    dict set why standardc_cover "areaid.standardc (81/4) covers [format %.3f $a] um2 of the cell in the GDS; Magic writes it only for scnmos/scpmoshvt devices in a cell with FIXED_BBOX"
    return [dict create metrics $m why $why]
}

# The cell extracted for LVS (once per run): CELL.spice in run/lvs/.
proc ::arlune::check::Extracted {ctx mode} {
    set dir [file join [dict get $ctx run] $mode]
    set cell [dict get $ctx cell]
    set net [file join $dir $cell.spice]
    if {![file exists $net]} {
        file mkdir $dir
        file copy -force [file join [dict get $ctx run] $cell.mag] $dir
        set out [magic $dir extract.log extract.tcl [dict create ARLUNE_CELL $cell ARLUNE_MODE $mode]]
        if {![llength [lines $out EXTRACT]] || ![file exists $net]} {
            error "Magic extraction ($mode) wrote no netlist; see $dir/extract.log" {} TOOLFAIL
        }
    }
    return $net
}

# Devices of an extracted netlist: list of {name model w l} (um).
proc ::arlune::check::Devices {net} {
    set t [::arlune::slurp $net]
    set d {}
    foreach line [split $t \n] {
        if {![regexp -nocase {^\s*x\S*\s} $line]} continue
        set model ""
        set w ""; set l ""
        foreach tok [lrange $line 1 end] {
            if {[regexp {^w=(\S+)$} $tok -> w]} continue
            if {[regexp {^l=(\S+)$} $tok -> l]} continue
            if {[string match sky130_* $tok]} {set model $tok}
        }
        lappend d [list [lindex $line 0] $model [Num $w] [Num $l]]
    }
    return $d
}

# A SPICE number in um (ext2spice writes um, xschem may write 650000u or 0.65e-6).
proc ::arlune::check::Num {v} {
    if {$v eq ""} {return ""}
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $v -> n s]} {
        if {$s eq ""} {return $n}
        # ext2spice writes plain um; a suffixed value is in metres
        return [expr {$n * [dict get $mult [string tolower $s]] * 1e6}]
    }
    return ""
}

# Device rules: nfet_01v8 pull-downs of W >= 0.36 um, pfet_01v8_hvt pull-ups.
proc ::arlune::check::devices {ctx} {
    set net [Extracted $ctx lvs]
    set m {}; set why {}
    set nw Inf; set other {}; set n 0
    foreach d [Devices $net] {
        lassign $d name model w l
        incr n
        # Magic's sky130 tech names a std-cell nfet (pfet_hvt) narrower than
        # 0.42 um special_nfet_01v8 (special_pfet_01v8_hvt): the same device,
        # which the W rule then judges
        if {[string match *nfet_01v8 $model] && $w ne ""} {set nw [expr {min($nw, $w)}]}
        if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8
                sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_pfet_01v8_hvt}} {
            lappend other "$name $model W=$w L=$l"
        }
    }
    dict set m devices $n
    dict set why devices "the layout has no transistors"
    dict set m devices_other [llength $other]
    dict set why devices_other "only nfet_01v8 pull-downs and pfet_01v8_hvt pull-ups are allowed: [join $other {; }]"
    if {$nw ne "Inf"} {
        dict set m nfet_min_w_um $nw
        dict set why nfet_min_w_um "the narrowest nfet is W = $nw um"
    } else {
        dict set why nfet_min_w_um "no nfet_01v8 in the layout"
    }
    return [dict create metrics $m why $why]
}

# netgen LVS against the xschem netlist.  Pass only on a unique match with
# no property errors and no empty (black-box) circuit.
proc ::arlune::check::lvs {ctx} {
    set lay [Extracted $ctx lvs]
    set sch [Schematic $ctx]
    set dir [file dirname $lay]
    file delete [file join $dir lvs.out]
    run $dir netgen.log [dict create ARLUNE_CELL [dict get $ctx cell] ARLUNE_LAYOUT $lay \
        ARLUNE_SCHEM $sch ARLUNE_SETUP [dict get $ctx kit netgen]] \
        netgen -batch source [file join $::arlune::grader netgen lvs.tcl]
    lassign [LvsReport [file join $dir lvs.out]] match props empty ev
    set pass [expr {$match && !$props && !$empty}]
    foreach d [Devices $lay] {
        if {[string match *special_* [lindex $d 1]]} {
            lappend ev "Magic extracts [lindex $d 0] (W = [lindex $d 2] um < 0.42) as [lindex $d 1], which the schematic does not have"
        }
    }
    set m [dict create lvs_pass $pass]
    set why [dict create lvs_pass "netgen LVS against the xschem netlist: [join $ev {; }]"]
    return [dict create metrics $m why $why]
}

# Parse netgen's report: {unique-match property-errors empty-circuits evidence}.
proc ::arlune::check::LvsReport {file} {
    if {![file readable $file]} {error "netgen wrote no report" {} TOOLFAIL}
    set t [::arlune::slurp $file]
    set final [regexp -all -inline {Final result:[^\n]*} $t]
    if {![llength $final]} {error "netgen report has no final result" {} TOOLFAIL}
    set match [expr {[lindex $final end] eq "Final result: Circuits match uniquely."}]
    set props [regexp -all -nocase {property errors were found|There were property errors} $t]
    set empty [regexp -all {contains no devices} $t]
    set ev {}
    # the size table: layout (circuit 1) against schematic (circuit 2)
    foreach what {devices nets} {
        set r [regexp -all -inline "Number of $what: *(\\d+)\[^|\]*\\|Number of $what: *(\\d+)" $t]
        if {[llength $r]} {lappend ev "layout [lindex $r end-1] $what, schematic [lindex $r end] $what"}
    }
    if {$props} {lappend ev "property errors (W, L or model differ from the schematic)"}
    if {$empty} {lappend ev "a circuit contains no devices"}
    lappend ev [string trim [lindex $final end]]
    list $match [expr {$props > 0}] $empty $ev
}

# The lab's xschem schematic netlisted in batch (never by hand).
proc ::arlune::check::Schematic {ctx} {
    set dir [file join [dict get $ctx run] schematic]
    set cell [dict get $ctx cell]
    set net [file join $dir $cell.spice]
    if {[file exists $net]} {return $net}
    file mkdir $dir
    set sch [dict get $ctx schematic]
    ::arlune::xschem $sch $dir $cell.spice
    if {![file exists $net]} {error "xschem wrote no netlist of $sch; see $dir" {} TOOLFAIL}
    set t [::arlune::slurp $net]
    if {![regexp -line "^\\.subckt $cell " $t]} {error "xschem netlist has no .subckt $cell" {} TOOLFAIL}
    return $net
}

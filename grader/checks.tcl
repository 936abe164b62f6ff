# Checks: each measures the student's cell and returns
#   {metrics {name value ...} why {name reason ...}}
# A metric left out means it could not be measured; the item then loses its
# points with the check's reason.  A fault of a tool raises TOOLFAIL instead.
namespace eval ::arlune::check {
    namespace path ::arlune
    # Taps: the tap cell provides them, a library cell must not.
    variable taps {psubdiff nsubdiff psubdiffcont nsubdiffcont mvpsubdiff mvnsubdiff
        mvpsubdiffcont mvnsubdiffcont}
}

# The student's cell boundary (FIXED_BBOX, internal units), or {} without one.
proc ::arlune::check::Bbox {ctx} {
    mag::bbox [dict get $ctx student]
}

# Height, width, rails, pins, taps, the standard-cell marker's layers.
proc ::arlune::check::geometry {ctx} {
    set m {}; set why {}
    set s [dict get $ctx student]
    set f [dict get $ctx flat]
    set unit [dict get $s unit]
    set bb [Bbox $ctx]
    if {![llength $bb]} {
        foreach x {height_um width_um width_off_site_nm origin_um width_sites_over_ref} {
            dict set why $x [NoBbox $ctx]
        }
        foreach rail {VPWR VGND} {
            foreach x {width_um centre_um rectangle} {dict set why rail_${rail}_$x [NoBbox $ctx]}
        }
    } else {
        lassign $bb x0 y0 x1 y1
        set w [expr {($x1 - $x0) * $unit}]
        set h [expr {($y1 - $y0) * $unit}]
        dict set m height_um [expr {round($h * 1000) / 1000.0}]
        dict set m width_um [expr {round($w * 1000) / 1000.0}]
        # width off the 0.46 um site grid, in nm
        dict set m width_off_site_nm [expr {round($w * 1000) % 460}]
        dict set m origin_um [expr {round(hypot($x0, $y0) * $unit * 1000) / 1000.0}]
        # sites beyond the reference's: a cell three times too wide is no answer
        set rw [RefSites [dict get $ctx cell]]
        dict set m width_sites_over_ref [expr {int(ceil($w / 0.46 - 1e-9)) - $rw}]
        dict set why width_sites_over_ref "the cell is [expr {int(ceil($w / 0.46 - 1e-9))}] sites wide; the reference is $rw"
        foreach rail {VPWR VGND} {Rail $ctx $rail m why}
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
    set t [mag::rects $f $::arlune::check::taps]
    dict set m taps [llength $t]
    dict set why taps "tap diffusion drawn in the cell ([lsort -unique [TypesOf $f $::arlune::check::taps]]): the tap cell provides taps"
    return [dict create metrics $m why $why]
}

# The reference cell's width in unithd sites (its FIXED_BBOX).
proc ::arlune::check::RefSites {cell} {
    set r [mag::parse [::arlune::cells::layout $cell]]
    lassign [mag::bbox $r] x0 y0 x1 y1
    expr {int(round(($x1 - $x0) * [dict get $r unit] / 0.46))}
}

proc ::arlune::check::TypesOf {f types} {
    set r {}
    foreach t $types {if {[dict exists $f layers $t]} {lappend r $t}}
    return $r
}

# A rail: the met1 shape under the port label RAIL must be one rectangle
# 0.48 um tall centred on the rail's y, from x = 0 to the cell's width.
proc ::arlune::check::Rail {ctx rail mv whyv} {
    upvar 1 $mv m $whyv why
    set f [dict get $ctx flat]
    set unit [dict get $f unit]
    set ls {}
    foreach l [mag::ports $f $rail] {
        if {[dict get $l layer] in {metal1 m1 met1}} {lappend ls $l}
    }
    if {![llength $ls]} {
        dict set why rail_${rail}_width_um "no $rail port label on metal1"
        return
    }
    lassign [Found [Shapes $ctx] RAIL $rail] - - wu cu full
    if {$wu eq "NONE"} {
        dict set why rail_${rail}_width_um "the $rail label is on no metal1 shape"
        return
    }
    # back on the internal grid, so that the figures round as they always have
    set wi [expr {round($wu / $unit)}]
    set si [expr {round(2 * $cu / $unit)}]
    dict set m rail_${rail}_width_um [expr {round($wi * $unit * 1000) / 1000.0}]
    dict set m rail_${rail}_centre_um [expr {round($si / 2.0 * $unit * 1000) / 1000.0}]
    dict set m rail_${rail}_rectangle $full
    dict set why rail_${rail}_rectangle "the $rail met1 is not one rectangle from x = 0 to the cell's width"
}

# Pin access: legal mcon positions on the kit's met1 track crossings
# (x = 0.17 + 0.34 i, y = 0.17 + 0.34 j um).  Legal: the 0.17 um mcon lies
# inside the pin's li1, and a met1 pad on it (mcon + 0.03 um one way, +0.06 um
# the other, either orientation) keeps met1 spacing (0.14 um) from every
# met1 shape of the cell, the pin's own too, and stays inside the cell.
# Measured by klayout/geometry.py (see Shapes).
proc ::arlune::check::access {ctx} {
    set m {}; set why {}
    if {![llength [Bbox $ctx]]} {
        dict set why access_min "[NoBbox $ctx]: pin access is measured inside the cell boundary"
        return [dict create metrics $m why $why]
    }
    set out [Shapes $ctx]
    set counts {}
    set min Inf
    dict for {pin p} [dict get $ctx lab pins] {
        if {[dict get $p use] ne "signal"} continue
        lassign [Found $out ACCESS $pin] - - n pts
        dict set m access_$pin $n
        lappend counts "$pin $n $pts"
        set min [expr {min($min, $n)}]
    }
    if {$min ne "Inf"} {dict set m access_min $min}
    dict set why access_min "legal mcon positions on the met1 tracks per pin: [join $counts {; }]"
    return [dict create metrics $m why $why]
}

# The rails' and signal pins' lines of klayout/geometry.py on the cell's GDS
# (once per run).  KLayout's regions scale as n log n: the Tcl geometry this
# replaces was quadratic, and a hand-in of thousands of tiny boxes ran for
# many minutes.  Labels come from the flattened .mag, in um.
proc ::arlune::check::Shapes {ctx} {
    set run [dict get $ctx run]
    set cached [file join $run shapes.out]
    if {[file exists $cached]} {return [::arlune::slurp $cached]}
    set f [dict get $ctx flat]
    set u [dict get $f unit]
    set su [dict get $ctx student unit]
    set spec [list "CELL [lmap v [Bbox $ctx] {format %.6f [expr {$v * $su}]}]"]
    set want {}
    # the rails check::geometry measures, by their first metal1 port label
    foreach rail {VPWR VGND} {
        foreach l [mag::ports $f $rail] {
            if {[dict get $l layer] ni {metal1 m1 met1}} continue
            lappend spec "RAIL $rail [lmap v [dict get $l rect] {format %.6f [expr {$v * $u}]}]"
            lappend want RAIL $rail
            break
        }
    }
    dict for {pin p} [dict get $ctx lab pins] {
        if {[dict get $p use] ne "signal"} continue
        set line "PIN $pin"
        foreach l [mag::ports $f $pin] {
            append line " " [lmap v [dict get $l rect] {format %.6f [expr {$v * $u}]}]
        }
        lappend spec $line
        lappend want ACCESS $pin
    }
    set sf [file join $run shapes.spec]
    spit $sf [join $spec \n]\n
    # KLayout's Python module: 0.2 s where `klayout -b` takes 2 s to start
    set out [run $run shapes.log {} [::arlune::python] [file join $::arlune::grader klayout geometry.py] \
        input=[Gds $ctx] topcell=[dict get $ctx cell] spec=$sf]
    ShapeLines $out $want
    spit $cached $out
    return $out
}

# geometry.py's output OUT holds a line for each {WORD NAME} of WANT, each
# of its form: RAIL name NONE, or RAIL name height centre full left right
# (um, full 0 or 1); ACCESS name n and n (x,y) positions.  Else TOOLFAIL.
proc ::arlune::check::ShapeLines {out want} {
    foreach {word name} $want {
        set l [lsearch -inline -exact -index 1 [lines $out $word] $name]
        if {$l eq ""} {error "geometry.py printed no $word line for $name; see shapes.log" {} TOOLFAIL}
        set ok 0
        if {$word eq "RAIL"} {
            set ok [expr {[lrange $l 2 end] eq "NONE" || ([llength $l] == 7 && [lindex $l 4] in {0 1}
                && [llength [lmap v [lrange $l 2 end] {expr {[string is double -strict $v] ? $v : [continue]}}]] == 5)}]
        } elseif {$word eq "ACCESS"} {
            lassign $l - - n pts
            set ok [expr {[llength $l] <= 4 && [string is digit -strict $n]
                && [regexp {^(\(-?[0-9.]+,-?[0-9.]+\))*$} $pts]
                && [regexp -all {\(} $pts] == $n}]
        }
        if {!$ok} {error "geometry.py's line '[::arlune::printable [string range $l 0 120]]' cannot be read; see shapes.log" {} TOOLFAIL}
    }
}

# The line of Shapes' output OUT for WORD NAME (Shapes made sure there is one).
proc ::arlune::check::Found {out word name} {
    lsearch -inline -exact -index 1 [lines $out $word] $name
}

# Magic full DRC: the cell between taps, then (once clean there) the
# abutment rows; flattened.
proc ::arlune::check::magic_drc {ctx} {
    set m {}; set why {}
    set out [DrcStage $ctx sandwich]
    if {[llength [lines $out NOBBOX]]} {
        dict set why drc_errors "[NoBbox $ctx]: the cell cannot be placed in rows"
        return [dict create metrics $m why $why]
    }
    set stage sandwich
    if {[DrcTotal $out] == 0} {
        set out [DrcStage $ctx rows]
        set stage rows
    }
    set rules {}
    foreach l [lines $out DRC] {
        # "DRC style is now ..." is Magic's prose, not a finding
        if {[string is integer -strict [lindex $l 1]]} {lappend rules "[lindex $l 2]: [lindex $l 1] areas"}
    }
    dict set m drc_errors [DrcTotal $out]
    if {[llength [lines $out DRCWINDOW]]} {lappend rules "counted in 1 um windows, as the cell has [dict get $ctx shapes] shapes"}
    if {$stage eq "sandwich"} {
        dict set why drc_errors "Magic drc(full), the cell between two taps: [join $rules {; }] (the abutment rows are checked once the cell is clean between taps)"
    } else {
        set n [llength [lsearch -all -index 1 [lines $out PLACED] [dict get $ctx cell]]]
        set nb [lmap p [dict get $ctx neighbours] {file rootname [file tail $p]}]
        dict set why drc_errors "Magic drc(full), the cell between taps and in abutment rows beside itself and [join $nb {, }] (it appears $n times): [join $rules {; }]"
    }
    return [dict create metrics $m why $why]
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
# implant and well slivers between neighbours are seen too: the sandwich
# first, the rows once it is clean.  A cell on which Magic already finds
# more error areas than the lab's limit is not given to the deck, which
# would spend many minutes listing them.
proc ::arlune::check::klayout_drc {ctx} {
    set m {}; set why {}
    set out [DrcStage $ctx sandwich]
    if {[llength [lines $out NOBBOX]]} {
        dict set why drc_errors "[NoBbox $ctx]: the cell cannot be placed in rows"
        return [dict create metrics $m why $why]
    }
    set lab [dict get $ctx lab]
    set areas [DrcTotal $out]
    if {![::arlune::lab::within $lab magic_drc_areas $areas]} {
        dict set why drc_errors "Magic's DRC finds $areas error areas in the cell between two taps, more than the [::arlune::lab::limit $lab magic_drc_areas] the KLayout deck is run on: fix those first"
        return [dict create metrics $m why $why]
    }
    set stage sandwich
    lassign [Deck $ctx $stage] items counts
    if {$items == 0} {
        DrcStage $ctx rows
        set stage rows
        lassign [Deck $ctx $stage] items counts
    }
    dict set m drc_errors $items
    set l {}
    dict for {c n} $counts {lappend l "$c ($n)"}
    set where [expr {$stage eq "rows" ? "the tap sandwich and abutment rows" : "the cell between two taps (the abutment rows are checked once it is clean)"}]
    set w "KLayout sky130A_mr.drc on $where: [join $l {; }]"
    append w [MaskHints $ctx [dict keys $counts]]
    dict set why drc_errors $w
    return [dict create metrics $m why $why]
}

# Categories, items, and items per category of a KLayout report database.
# A report the deck did not finish (no </categories>, </items> or
# </report-database>), an item without its category or an item not closed is
# one the grader cannot read: TOOLFAIL, never a count.
proc ::arlune::check::KlayoutReport {file} {
    if {![file readable $file]} {error "no KLayout report $file" {} TOOLFAIL}
    set x [::arlune::slurp $file]
    set bad [expr {[string trim $x] eq "" ? "is empty" : ""}]
    foreach {re what} {
        {<report-database>} {no <report-database>}
        {</report-database>\s*$} {no </report-database> at its end (cut short)}
        {<categories>.*</categories>} {no <categories> list}
        {<items>.*</items>|<items/>} {no <items> list}
    } {
        if {$bad eq "" && ![regexp $re $x]} {set bad $what}
    }
    if {$bad ne ""} {error "KLayout report [file tail $file]: $bad" {} TOOLFAIL}
    regexp {<categories>(.*)</categories>} $x -> c
    set cats [regexp -all {<category>} $c]
    set counts [dict create]
    set items 0
    set it ""
    regexp {<items>(.*)</items>} $x -> it
    set all [regexp -all {<item>} $it]
    set closed [regexp -all {</item>} $it]
    foreach {- c} [regexp -all -inline {<item>\s*(?:<tags/>\s*|<tags>[^<]*</tags>\s*)?<category>([^<]+)</category>} $it] {
        set c [string trim $c ']
        if {$c eq ""} continue
        dict incr counts $c
        incr items
    }
    if {$all != $items || $closed != $all} {
        error "KLayout report [file tail $file]: $all items, $closed closed, $items with a category" {} TOOLFAIL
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
    set a [LayerArea $out 81/4]
    if {[llength [set bb [Bbox $ctx]]]} {
        lassign $bb x0 y0 x1 y1
        set u [dict get $s unit]
        set cellarea [expr {($x1 - $x0) * ($y1 - $y0) * $u * $u}]
        dict set m standardc_cover [expr {round($a / $cellarea * 1000) / 1000.0}]
    }
    set nb [expr {[llength $bb] ? "" : "[NoBbox $ctx]; "}]
    dict set why standardc_cover "${nb}areaid.standardc (81/4) covers [format %.3f $a] um2 of the cell in the GDS; Magic writes it only for scnmos/scpmoshvt devices in a cell with FIXED_BBOX"
    return [dict create metrics $m why $why]
}

# The area (um2) layers.py's output OUT gives LAYER: its one number, or TOOLFAIL.
proc ::arlune::check::LayerArea {out layer} {
    set l [lsearch -inline -exact -index 1 [lines $out LAYER] $layer]
    if {$l eq ""} {error "layers.py printed no LAYER $layer line; see layers.log" {} TOOLFAIL}
    set a [lindex $l 2]
    if {[llength $l] != 3 || ![string is double -strict $a] || $a < 0} {
        error "layers.py's line '[::arlune::printable $l]' holds no area" {} TOOLFAIL
    }
    return $a
}

# The cell extracted in MODE (lvs, sim, flat; once per run): CELL.spice in
# run/MODE/.  An extraction that wrote no netlist is the student's when
# Magic said why in terms of the layout (NoNetlist): an error STUDENT with
# the reason, kept in run/MODE/nonetlist.txt so that it is said once; any
# other is the tool's (TOOLFAIL).  Magic that does not start or crashes
# fails in ::arlune::run (TOOLFAIL) before this.
proc ::arlune::check::Extracted {ctx mode} {
    set dir [file join [dict get $ctx run] $mode]
    set cell [dict get $ctx cell]
    set net [file join $dir $cell.spice]
    set lost [file join $dir nonetlist.txt]
    if {[file exists $lost]} {error [::arlune::slurp $lost] {} STUDENT}
    if {![file exists $net]} {
        file mkdir $dir
        file copy -force [file join [dict get $ctx run] $cell.mag] $dir
        set out [magic $dir extract.log extract.tcl [dict create ARLUNE_CELL $cell ARLUNE_MODE $mode]]
        if {![llength [lines $out EXTRACT]] || ![file exists $net]} {
            set why [NoNetlist $ctx $out]
            if {$why eq ""} {error "Magic extraction ($mode) wrote no netlist; see $dir/extract.log" {} TOOLFAIL}
            ::arlune::spit $lost $why
            error $why {} STUDENT
        }
    }
    return $net
}

# Why Magic's extraction output OUT made no netlist, when Magic blamed the
# layout, else "".  extresist prints "Couldn't find wire at X Y" and "Error
# in extracting node NAME" when the label NAME lies on a layer with no shape
# of that layer under it: it has no wire to start the net's resistance
# network from, and the network it writes then names nodes of no net.
# Only with extract.tcl's own EXTRACT_ERROR after it: Magic printing this
# and still writing a netlist is no failure.
proc ::arlune::check::NoNetlist {ctx out} {
    if {![llength [lines $out EXTRACT_ERROR]]} {return ""}
    set names [lsort -unique [regexp -all -inline -line {^Error in extracting node \S+$} $out]]
    if {![llength $names]} {return ""}
    set f [dict get $ctx flat]
    set u [dict get $f unit]
    set said {}
    foreach l $names {
        set name [lindex $l end]
        set where {}
        foreach lab [dict get $f labels] {
            if {[dict get $lab text] ne $name} continue
            lassign [dict get $lab rect] x y
            lappend where "on [dict get $lab layer] at [format %.3f [expr {$x * $u}]], [format %.3f [expr {$y * $u}]] um"
        }
        lappend said "[::arlune::mag::Show $name 40] ([expr {[llength $where] ? [join [lsort -unique $where] {; }] : {no label}}])"
    }
    set pins {}
    dict for {pin p} [dict get $ctx lab pins] {lappend pins "$pin on [dict get $p layer]"}
    return "Magic's resistance extraction found no wire under the label of [join $said {, }] (Magic: '[lindex [regexp -inline -line {^Couldn't find wire at .*$} $out] 0]'), so the cell could not be extracted for simulation: a label names the shape of its own layer that lies under it; put each pin's label on its pin's shape ([join $pins {, }])"
}

# Devices of an extracted netlist: list of {name model w l} (um).  Magic
# writes the netlist, so what cannot be read is its fault (TOOLFAIL): no
# file, no header line of ext2spice, a .subckt not ended (cut short), a
# transistor without W or L, a W or L that is no number.
proc ::arlune::check::Devices {net} {
    if {![file readable $net]} {error "no extracted netlist [file tail $net]" {} TOOLFAIL}
    set t [::arlune::slurp $net]
    if {![string match {\* NGSPICE file created from *} $t]} {
        error "the extracted netlist [file tail $net] does not begin as ext2spice writes it" {} TOOLFAIL
    }
    if {[regexp -all -line -nocase {^\.subckt\s} $t] != [regexp -all -line -nocase {^\.ends\s*$} $t]} {
        error "the extracted netlist [file tail $net] has a .subckt without its .ends (cut short)" {} TOOLFAIL
    }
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
        foreach v [list $w $l] {
            if {($v ne "" && [Num $v] eq "") || ($v eq "" && [string match sky130_fd_pr__*fet* $model])} {
                error "the extracted netlist [file tail $net] has '[::arlune::printable [string range $line 0 120]]': a transistor without W and L as numbers" {} TOOLFAIL
            }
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
# no property errors and no empty (black-box) circuit, and with the ports of
# both netlists in the cell table's order (PortOrder).
proc ::arlune::check::lvs {ctx} {
    set lay [Extracted $ctx lvs]
    set sch [Schematic $ctx]
    set order [PortOrder $ctx $lay $sch]
    set dir [file dirname $lay]
    file delete [file join $dir lvs.out]
    run $dir netgen.log [dict create ARLUNE_CELL [dict get $ctx cell] ARLUNE_LAYOUT $lay \
        ARLUNE_SCHEM $sch ARLUNE_SETUP [dict get $ctx kit netgen]] \
        netgen -batch source [file join $::arlune::grader netgen lvs.tcl]
    lassign [LvsReport [file join $dir lvs.out]] match props empty ev
    set pass [expr {$match && !$props && !$empty && ![llength $order]}]
    foreach s [Shorts $ctx] {lappend ev "pins [join $s { and }] are one net in the layout"}
    foreach d [Devices $lay] {
        if {[string match *special_* [lindex $d 1]]} {
            lappend ev "Magic extracts [lindex $d 0] (W = [lindex $d 2] um < 0.42) as [lindex $d 1], which the schematic does not have"
        }
    }
    set m [dict create lvs_pass $pass]
    # the order first: on a port order alone netgen says the circuits match
    set why [dict create lvs_pass [join [concat $order [list "netgen LVS against the xschem netlist: [join $ev {; }]"]] "; "]]
    return [dict create metrics $m why $why]
}

# Why the ports of the layout's extraction LAY and of the schematic's netlist
# SCH are not in the order of the cell table's pins: one reason per netlist
# out of order, {} when both are in order.  netgen matches pins by name, so
# two ports swapped still match uniquely, while any netlist that places the
# cell by position connects the wrong pins.  A netlist with no .subckt of
# the cell is the grader's fault.
proc ::arlune::check::PortOrder {ctx lay sch} {
    set cell [dict get $ctx cell]
    set want [dict keys [::arlune::cells::get $cell pins]]
    set r {}
    foreach {what net} [list layout $lay schematic $sch] {
        # continuation lines joined; the words after the name are the ports
        regsub -all {\n\+} [::arlune::slurp $net] { } t
        # (blanks, not \s, which would take the next line too)
        if {![regexp -line -nocase "^\[ \t\]*\\.subckt\[ \t\]+${cell}(\[ \t\r\].*)?\$" $t -> rest]} {
            error "the $what netlist [file tail $net] has no .subckt $cell" {} TOOLFAIL
        }
        set got [regexp -all -inline {\S+} $rest]
        if {$got eq $want} continue
        set got [expr {[llength $got] ? [join $got] : "(none)"}]
        set i 0
        set idx [join [lmap p $want {string cat $p " " [incr i]}] ", "]
        if {$what eq "layout"} {
            lappend r "the layout's ports are in the order $got, not the cell table's $want (netgen matches pins by name; a netlist that places the cell by position connects the wrong pins): in Magic select each pin's label and set its index, `port index N`: $idx"
        } else {
            lappend r "the schematic's netlist has its ports in the order $got (the order of the pin symbols in the .sch), not the cell table's $want: the lab's schematic is at fault, not your layout"
        }
    }
    return $r
}

# Parse netgen's report: {unique-match property-errors empty-circuits evidence}.
proc ::arlune::check::LvsReport {file} {
    if {![file readable $file]} {error "netgen wrote no report" {} TOOLFAIL}
    set t [::arlune::slurp $file]
    set final [regexp -all -inline {Final result:[^\n]*} $t]
    if {![llength $final]} {error "netgen report has no final result" {} TOOLFAIL}
    # the size table's figures are read for the reason: each a count
    foreach {- what v} [regexp -all -inline {Number of (devices|nets):\s*(\S*)} $t] {
        if {![string is integer -strict $v]} {
            error "netgen report: 'Number of $what: [::arlune::printable [string range $v 0 40]]' is no count" {} TOOLFAIL
        }
    }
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

# Why the cell has no boundary (none, or not four integers).
proc ::arlune::check::NoBbox {ctx} {
    mag::bbox [dict get $ctx student] why
    return $why
}

# Magic's drc.tcl at STAGE (sandwich|rows), once per run; it also writes
# arlune_drc_STAGE.gds.
proc ::arlune::check::DrcStage {ctx stage} {
    set run [dict get $ctx run]
    set log [file join $run drc_$stage.log]
    if {[file exists $log]} {return [::arlune::slurp $log]}
    # past 5,000 shapes Magic lists its errors in 1 um windows (see drc.tcl):
    # 10,000 touching tiny boxes make 1.1 million error boxes, 0.5 GB at once
    set win [expr {[dict exists $ctx shapes] && [dict get $ctx shapes] > 5000 ? 1 : 0}]
    magic $run drc_$stage.log drc.tcl [dict create ARLUNE_CELL [dict get $ctx cell] \
        ARLUNE_STAGE $stage ARLUNE_NEIGHBOURS [dict get $ctx neighbours] \
        ARLUNE_MAXBOX [::arlune::lab::limit [dict get $ctx lab] drc_markers] ARLUNE_WINDOW $win]
}

# The error-area count of a drc.tcl output.
proc ::arlune::check::DrcTotal {out} {
    set tot [lines $out DRCTOTAL]
    if {![llength $tot]} {error "Magic DRC printed no total; see drc_*.log" {} TOOLFAIL}
    set n [lindex $tot end 1]
    if {[llength [lindex $tot end]] != 2 || ![string is digit -strict $n]} {
        error "Magic DRC's total '[::arlune::printable [lindex $tot end]]' is no count; see drc_*.log" {} TOOLFAIL
    }
    # each rule's line is counted too (DRC n rule; Magic's own DRC prose is
    # no count): they must sum to the total
    set sum 0
    foreach l [lines $out DRC] {
        if {[string is integer -strict [lindex $l 1]]} {incr sum [lindex $l 1]}
    }
    if {$sum != $n} {error "Magic DRC's rules count $sum areas, its total $n; see drc_*.log" {} TOOLFAIL}
    return $n
}

# The kit's deck on arlune_drc_STAGE.gds (once per run): {items counts}.  A
# report that lists no category means the deck checked nothing: the
# grader's fault.
proc ::arlune::check::Deck {ctx stage} {
    set run [dict get $ctx run]
    set rep [file join $run klayout_$stage.xml]
    if {![file exists $rep]} {
        set gds [file join $run arlune_drc_$stage.gds]
        if {![file exists $gds]} {error "Magic wrote no $stage GDS; see drc_$stage.log" {} TOOLFAIL}
        run $run klayout_$stage.log {} klayout -b -r [dict get $ctx kit klayout_drc] \
            -rd input=$gds -rd topcell=arlune_drc -rd report=$rep \
            -rd feol=1 -rd beol=1 -rd thr=1
    }
    lassign [KlayoutReport $rep] cats items counts
    if {$cats == 0} {error "KLayout report lists no category: the deck checked nothing" {} TOOLFAIL}
    list $items $counts
}

# Why implant rules fail in KLayout while Magic is clean, when the cell
# carries no MASKHINTS: "" when that is not the case.
proc ::arlune::check::MaskHints {ctx rules} {
    set implant [lsearch -all -inline -regexp $rules {^(hvtp|nsd|psd|nsdm|psdm|hvi|hvntm)\.}]
    if {![llength $implant]} {return ""}
    set have [lsearch -all -inline [dict keys [dict get $ctx student props]] MASKHINTS_*]
    if {[llength $have] >= 3} {return ""}
    return ". [join $implant {, }]: without MASKHINTS_HVTP, _NSDM and _PSDM properties Magic draws each implant only around each device, and the gaps fail these rules, which Magic's DRC does not check; each property is x1 y1 x2 y2 (internal units), a rectangle Magic fills with that implant in the GDS: keep the stub's (this cell has [expr {[llength $have] ? [join $have {, }] : {none}}])"
}

# DRC error areas in the cell's own frame (um): {x1 y1 x2 y2 source rule}
# per area, from the stage each DRC item reported (Magic's boxes and the
# KLayout report's shapes, mapped back from every placement of the cell in
# the rows and merged), at most the lab's drc_markers of each source.
proc ::arlune::check::Markers {ctx} {
    set run [dict get $ctx run]
    set out [DrcStage $ctx sandwich]
    if {[llength [lines $out NOBBOX]]} {return {}}
    set max [::arlune::lab::limit [dict get $ctx lab] drc_markers]
    set r {}
    set stage [expr {[DrcTotal $out] > 0 ? "sandwich" : "rows"}]
    set out [DrcStage $ctx $stage]
    set boxes {}
    foreach l [lines $out DRCBOX] {lappend boxes [list {*}[lrange $l 1 4] magic [lindex $l 5]]}
    lappend r {*}[Frame $ctx $out $boxes $max]
    foreach stage {sandwich rows} {
        set rep [file join $run klayout_$stage.xml]
        if {![file exists $rep]} continue
        set kout [DrcStage $ctx $stage]
        # the deck reports an error in the cell where it lies: in our cell's
        # own frame already, or in the rows' top cell (then mapped back)
        set own {}; set boxes {}
        set cell [dict get $ctx cell]
        foreach {- cat where vals} [regexp -all -inline {<item>.*?<category>([^<]*)</category>\s*<cell>([^<]*)</cell>.*?<values>(.*?)</values>} [::arlune::slurp $rep]] {
            if {$where ni [list $cell arlune_drc]} continue
            set xs {}; set ys {}
            foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} $vals] {
                lappend xs $x; lappend ys $y
            }
            if {![llength $xs]} continue
            set b [list {*}[lmap v [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {format %.3f $v}] klayout [string trim $cat ']]
            if {$where eq $cell} {
                if {$b ni $own} {lappend own $b}
            } else {
                lappend boxes $b
            }
            if {[llength $own] + [llength $boxes] >= $max} break
        }
        set k [concat $own [Frame $ctx $kout $boxes $max]]
        # the rows' report holds the sandwich's placements too: the later stage wins
        if {[llength $k]} {set kr [lrange $k 0 $max-1]}
    }
    if {[info exists kr]} {lappend r {*}$kr}
    return $r
}

# BOXES (um, the rows' frame) mapped into the cell's frame through the
# placements of the cell in the DRC output OUT, each area once, at most MAX.
proc ::arlune::check::Frame {ctx out boxes max} {
    set cell [dict get $ctx cell]
    set u [dict get $ctx student unit]
    lassign [lindex [lines $out BBOX] 0] - w h
    set seen [dict create]
    set r {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2 src rule
        foreach p [lines $out PLACED] {
            lassign $p - c o px1 py1 px2 py2 ox oy
            if {$c ne $cell} continue
            set ox [expr {$ox * $u}]; set oy [expr {$oy * $u}]
            set ch [expr {$h * $u}]
            # errors within 0.2 um of the placement's shapes belong to it (abutment ones too)
            if {$x2 < $px1 * $u - 0.2 || $x1 > $px2 * $u + 0.2 || $y2 < $py1 * $u - 0.2 || $y1 > $py2 * $u + 0.2} continue
            if {$o eq "MX"} {
                set m [list [expr {$x1 - $ox}] [expr {$oy + $ch - $y2}] [expr {$x2 - $ox}] [expr {$oy + $ch - $y1}]]
            } else {
                set m [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
            }
            set m [lmap v $m {format %.3f $v}]
            if {[dict exists $seen $m]} continue
            dict set seen $m 1
            lappend r [list {*}$m $src $rule]
            if {[llength $r] >= $max} {return $r}
        }
    }
    return $r
}

# The legal pin-access positions the access check found: {pin x y ...}.
proc ::arlune::check::AccessPoints {ctx} {
    set a [access $ctx]
    set r {}
    if {![dict exists $a why access_min]} {return $r}
    foreach part [split [dict get $a why access_min] ";"] {
        if {![regexp {(\S+) \d+ ((?:\([-0-9.]+,[-0-9.]+\))*)\s*$} $part -> pin pts]} continue
        foreach {- x y} [regexp -all -inline {\(([-0-9.]+),([-0-9.]+)\)} $pts] {lappend r $pin $x $y}
    }
    return $r
}

# A picture of the cell (grader/klayout/picture.py) into FILE: the layout in
# the kit's colours, every DRC marker and every legal pin-access position.
proc ::arlune::check::picture {ctx file} {
    set run [dict get $ctx run]
    set u [dict get $ctx student unit]
    set marks {}
    set box [Bbox $ctx]
    # the view: the boundary and every drawn shape (errors lie on them too)
    set bb [expr {[llength $box] ? $box : {Inf Inf -Inf -Inf}}]
    set f [dict get $ctx flat]
    foreach r [concat [mag::rects $f [dict keys [dict get $f layers]]] [mag::tris $f [dict keys [dict get $f tris]]]] {
        lassign $bb a b c d
        lassign $r x1 y1 x2 y2
        set bb [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    if {![llength $box]} {set box $bb}
    lappend marks "BOX [lmap v $box {format %.3f [expr {$v * $u}]}]"
    lappend marks "VIEW [lmap v $bb {format %.3f [expr {$v * $u}]}]"
    foreach m [Markers $ctx] {
        lassign $m x1 y1 x2 y2 src rule
        lappend marks "DRC $x1 $y1 $x2 $y2 $src [::arlune::printable $rule]"
    }
    foreach {pin x y} [AccessPoints $ctx] {lappend marks "ACCESS $pin $x $y"}
    set mf [file join $run picture.marks]
    ::arlune::spit $mf "[join $marks \n]\n"
    set out [run $run picture.log {} klayout -b -r [file join $::arlune::grader klayout picture.py] \
        -rd input=[Gds $ctx] -rd topcell=[dict get $ctx cell] -rd marks=$mf -rd png=[file normalize $file]]
    if {![llength [lines $out PNG]]} {error "picture.py drew nothing; see picture.log" {} TOOLFAIL}
    return [lindex [lines $out PNG] 0]
}

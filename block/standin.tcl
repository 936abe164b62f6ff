#!/usr/bin/env tclsh
# Throw-away stand-in for our views, built ONLY under build/ (never committed):
# the kit's sky130_fd_sc_hd__inv_1 LEF macro, Liberty cell (tt + ss), GDS cell and
# SPICE subckt copied with the name changed to our cell. The real views replace it
# by pointing BLOCK_AR_* (block/block.mk) at views/ and build/views/.
# usage: tclsh block/standin.tcl OUTDIR
set out [file normalize [lindex $argv 0]]
set pdk [file join $env(PDK_ROOT) [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]]
set ref [file join $pdk libs.ref sky130_fd_sc_hd]
set kit sky130_fd_sc_hd__inv_1
set our sky130_ar_sc_hd__stkinv_1
file mkdir $out

proc slurp {f} {set h [open $f]; set d [read $h]; close $h; return $d}
proc spit {f d} {set h [open $f w]; puts -nonewline $h $d; close $h}

# LEF: header lines + the macro, renamed (like Magic `lef write -toplayer`: no tech).
set lef [slurp $ref/lef/sky130_fd_sc_hd.lef]
set head [string range $lef 0 [expr {[string first "MACRO " $lef] - 1}]]
regexp "\nMACRO $kit\n.*?\nEND $kit\n" $lef macro
spit $out/sky130_ar_sc_hd.lef "$head[string map [list $kit $our] [string trimleft $macro]]END LIBRARY\n"

# Liberty: library header (everything before the first cell) + the cell group.
foreach {corner} {tt_025C_1v80 ss_100C_1v60} {
    set lib [slurp $ref/lib/sky130_fd_sc_hd__$corner.lib]
    set first [string first "    cell (" $lib]
    set start [string first "    cell (\"$kit\")" $lib]
    set depth 0
    set i [string first "\{" $lib $start]
    for {} {$i < [string length $lib]} {incr i} {
        set ch [string index $lib $i]
        if {$ch eq "\{"} {incr depth} elseif {$ch eq "\}"} {incr depth -1; if {$depth == 0} break}
    }
    set header [string map [list "library (\"sky130_fd_sc_hd__$corner\")" \
                                 "library (\"sky130_ar_sc_hd__$corner\")"] [string range $lib 0 [expr {$first - 1}]]]
    set cellg [string map [list $kit $our] [string range $lib $start $i]]
    spit $out/sky130_ar_sc_hd__$corner.lib "$header$cellg\n\n\}\n"
}

# SPICE subckt.
set sp [slurp $ref/spice/sky130_fd_sc_hd.spice]
regexp "\n(.subckt $kit .*?\n.ends)\n" $sp -> sub
spit $out/sky130_ar_sc_hd.spice "* stand-in: $kit renamed $our\n[string map [list $kit $our] $sub]\n"

# GDS: the one cell, renamed, by KLayout.
spit $out/rename_gds.py [join [list \
    "import pya" \
    "src = pya.Layout(); src.read('$ref/gds/sky130_fd_sc_hd.gds')" \
    "dst = pya.Layout(); dst.dbu = src.dbu" \
    "c = dst.create_cell('$our')" \
    "c.copy_tree(src.cell('$kit'))" \
    "dst.write('$out/sky130_ar_sc_hd.gds')" ""] \n]
exec klayout -b -r $out/rename_gds.py >@stdout 2>@stderr
puts "STANDIN $out"

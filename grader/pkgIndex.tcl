package ifneeded arlune 0.1 [list apply {dir {
    foreach f {arlune.tcl models.tcl cells.tcl rcmerge.tcl paths.tcl lab.tcl mag.tcl checks.tcl sim.tcl patterns.tcl report.tcl grade.tcl} {
        source [file join $dir $f]
    }
    package provide arlune 0.1
}} $dir]

# Extract parasitics of the routed block for one corner with the kit's OpenRCX rules
# (openroad -no_init -exit block/rcx.tcl). The corner's RC rules come from block/spec.tcl.
# env: ARLUNE_ODB, ARLUNE_CORNER, ARLUNE_SPEF
# prints: RCX <corner> <rc> <rules file> <spef>
source [file join [file dirname [file normalize [info script]]] spec.tcl]
set corner $::env(ARLUNE_CORNER)
set rc [dict get $::spec::corners $corner rc]
set pdk [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
set rules [file join $pdk libs.tech openlane rules.openrcx.sky130A.$rc.calibre]
read_db $::env(ARLUNE_ODB)
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file $rules
write_spef $::env(ARLUNE_SPEF)
puts "RCX $corner $rc $rules $::env(ARLUNE_SPEF)"

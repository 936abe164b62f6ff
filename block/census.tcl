# Dump the routed database for the census (openroad -no_init -exit block/census.tcl).
# env: ARLUNE_ODB, ARLUNE_DUMP
# writes: "INST <name> <master> <pin> <net> ..." for every instance with signal pins
#         (physical-only cells have none) and "NET <name> <drivers> <loads>" for every
#         signal net (a top input port counts as a driver, a top output port as a load).
read_db $::env(ARLUNE_ODB)
set block [ord::get_db_block]
set f [open $::env(ARLUNE_DUMP) w]
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
    set pins {}
    foreach it [$inst getITerms] {
        set mt [$it getMTerm]
        if {[$mt getSigType] in {POWER GROUND}} continue
        set net [$it getNet]
        lappend pins [$mt getName] [expr {$net eq "NULL" ? "-" : [$net getName]}]
    }
    if {[llength $pins]} {puts $f "INST [$inst getName] [[$inst getMaster] getName] $pins"}
}
foreach net [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getNets]] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set drv 0
    set ld 0
    foreach it [$net getITerms] {
        switch -- [$it getIoType] {
            OUTPUT {incr drv}
            INPUT  {incr ld}
            INOUT  {incr drv; incr ld}
        }
    }
    foreach bt [$net getBTerms] {
        switch -- [$bt getIoType] {
            INPUT  {incr drv}
            OUTPUT {incr ld}
            INOUT  {incr drv; incr ld}
        }
    }
    puts $f "NET [$net getName] $drv $ld"
}
close $f
puts "CENSUS_DUMP $::env(ARLUNE_DUMP)"

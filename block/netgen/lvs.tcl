# netgen LVS of the extracted block against the routed database's CDL (netgen -batch source).
# env: ARLUNE_LAYOUT (Magic ext2spice lvs netlist), ARLUNE_SOURCE (list: cell SPICE
#      files then the write_cdl netlist, read into one circuit), ARLUNE_TOP,
#      ARLUNE_SETUP (netgen setup), ARLUNE_REPORT
set top $env(ARLUNE_TOP)
set c1 [readnet spice $env(ARLUNE_LAYOUT)]
set c2 -1
foreach f $env(ARLUNE_SOURCE) {
    if {$c2 < 0} {set c2 [readnet spice $f]} else {readnet spice $f $c2}
}
lvs "$c1 $top" "$c2 $top" $env(ARLUNE_SETUP) $env(ARLUNE_REPORT) -json
quit

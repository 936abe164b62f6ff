# OpenROAD: the instance count of every master in one ORFS database.
# env: ORFS_ODB  the .odb to read.  Lines: `MASTER <name> <count>`, name order.
read_db $::env(ORFS_ODB)
set n [dict create]
foreach i [[ord::get_db_block] getInsts] {
    dict incr n [[$i getMaster] getName]
}
foreach m [lsort [dict keys $n]] {
    puts "MASTER $m [dict get $n $m]"
}

# Merge the routed DEF with the kit's and our cell GDS into one GDS (Magic batch).
# env: ARLUNE_TLEF (kit tech LEF: via definitions), ARLUNE_DEF, ARLUNE_TOP,
#      ARLUNE_GDS_IN (list: cell GDS files, read read-only so they are copied verbatim),
#      ARLUNE_GDS_OUT
# prints: GDS <file> <cells> ; GDS_MISSING <cell> for a DEF master with no layout
drc off
crashbackups stop
locking off
gds readonly true
gds rescale false
foreach f $env(ARLUNE_GDS_IN) {gds read $f}
lef read $env(ARLUNE_TLEF)
def read $env(ARLUNE_DEF)
load $env(ARLUNE_TOP)
select top cell
set missing 0
foreach c [lsort -unique [cellname list children $env(ARLUNE_TOP)]] {
    # a master Magic made up from nothing has no paint and no GDS to copy
    if {[cellname list filepath $c] eq "" && [catch {cellname property $c GDS_FILE}]} {
        puts "GDS_MISSING $c"
        incr missing
    }
}
# no top-level shapes of Magic's own: its hierarchical fix-ups between cells
# (implant patches at row boundaries) made nsdm.1/psdm.1 slivers KLayout flags
cif *hier write disable
cif *array write disable
gds write $env(ARLUNE_GDS_OUT)
puts "GDS $env(ARLUNE_GDS_OUT) [llength [lsort -unique [cellname list children $env(ARLUNE_TOP)]]] missing $missing"
quit -noprompt

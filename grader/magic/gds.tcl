# Write one GDS holding every cell of the library, from the .mag copies.
# env: ARLUNE_CELLS (cell names; each CELL.mag in the current folder),
#      ARLUNE_GDS (output file), ARLUNE_LIB (GDS library name, default sky130_ar_sc_hd).
# The GDS is always what each .mag draws: a .mag carrying GDS_FILE (read from, or
# copied out of, another GDS such as the kit's) would make Magic copy that file's
# bytes instead, so it prints GDS_ERROR and nothing is written, as does a missing CELL.mag.
# Magic stamps BGNLIB/BGNSTR "last modified" with the clock: those dates are
# overwritten with the fixed creation date, so the same .mag gives the same bytes.
# Output lines: GDS_CELL <cell>, then GDS <ncells> <file>; or GDS_ERROR <why>.
set cells $env(ARLUNE_CELLS)
set out [file normalize $env(ARLUNE_GDS)]
gds datestamp 0
# only the library cells, not the temporary top that holds them
gds library yes
# the GDS library name is the temporary top cell's name
set top [expr {[info exists env(ARLUNE_LIB)] ? $env(ARLUNE_LIB) : "sky130_ar_sc_hd"}]
foreach cell $cells {
    if {![file exists $cell.mag]} {
        puts "GDS_ERROR no $cell.mag in [pwd]"
        quit -noprompt
    }
    load $cell
    if {[property GDS_FILE] ne ""} {
        puts "GDS_ERROR $cell.mag carries GDS_FILE [property GDS_FILE]: not its own paint"
        quit -noprompt
    }
}
load $top -silent
box values 0 0 0 0
set x 0
foreach cell $cells {
    box values $x 0 $x 0
    getcell $cell child 0 0
    incr x 10000
    puts "GDS_CELL $cell"
}
select top cell
gds write $out

# GDS records: 2-byte length (incl. header), 2-byte type; BGNLIB 0x0102 and
# BGNSTR 0x0502 hold 12 int16: creation date then modification date.
proc fixdates {file} {
    set f [open $file rb]; set d [read $f]; close $f
    set i 0; set n [string length $d]
    while {$i + 4 <= $n} {
        binary scan $d @${i}SuSu len type
        if {$len < 4} break
        if {($type == 0x0102 || $type == 0x0502) && $len == 28} {
            set d [string replace $d [expr {$i+16}] [expr {$i+27}] [string range $d [expr {$i+4}] [expr {$i+15}]]]
        }
        incr i $len
    }
    set f [open $file wb]; puts -nonewline $f $d; close $f
}
fixdates $out
puts "GDS [llength $cells] $out"
quit -noprompt

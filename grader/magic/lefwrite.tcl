# Write the library LEF from the layouts.
# Run with the current folder holding a copy CELL.mag of each cell.
# env: ARLUNE_CELLS  cell names, in library order
#      ARLUNE_LEF    the library LEF to write
# `lef write -toplayer` per cell (pins on their top layer, OBS for the rest, like
# the kit's sky130_fd_sc_hd.lef), then one file: the header once, the macros in
# ARLUNE_CELLS order, END LIBRARY. Magic's LEF has no date or path in it, so the
# same .mag gives the same bytes. views/lef/check_lef.tcl checks the result.
# Magic's header says NOWIREEXTENSIONATPIN, obsolete since LEF 5.6 (we write 5.7):
# OpenROAD's reader warns on it (LEFPARS-2008) and ignores it, so it is dropped.
# Lines: LEF_CELL <cell> <npins>, then LEF <ncells> <file>; or LEF_ERROR <why>.
set cells $env(ARLUNE_CELLS)
set lef   [file normalize $env(ARLUNE_LEF)]
foreach cell $cells {
    if {![file exists $cell.mag]} {
        puts "LEF_ERROR no $cell.mag in [pwd]"
        quit -noprompt
    }
}
set header ""
set macros ""
foreach cell $cells {
    load $cell
    file delete -force $cell.lef
    lef write $cell.lef -toplayer
    set h [open $cell.lef r]; set text [read $h]; close $h
    set i [string first "\nMACRO $cell\n" $text]
    set j [string first "\nEND $cell\n" $text]
    if {$i < 0 || $j < 0} {
        puts "LEF_ERROR $cell no MACRO in $cell.lef"
        quit -noprompt
    }
    if {$header eq ""} {
        set header [regsub -all -line {^\s*NOWIREEXTENSIONATPIN\M[^\n]*\n} [string range $text 0 $i] ""]
    }
    append macros [string range $text [expr {$i + 1}] [expr {$j + [string length "\nEND $cell\n"] - 1}]]
    puts "LEF_CELL $cell [regexp -all -line {^  PIN } $text]"
}
set h [open $lef w]
fconfigure $h -translation lf
puts -nonewline $h "${header}${macros}END LIBRARY\n"
close $h
puts "LEF [llength $cells] $lef"
quit -noprompt

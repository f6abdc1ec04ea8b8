# 1_cell.tcl -- step 1: draw a cell from its recipe (run inside Magic).
#   env CELL: the cell to build (family_drive, e.g. dff_1); env EBB_BUILD: build folder
#   writes build/<cell>/1_cell/<cell>.mag, its device cells' .mag and <cell>.gds
source [file join [file dirname [file normalize [info script]]] .. scripts ebb.tcl]
if {[catch {
    if {![info exists ::env(CELL)] || ![regexp {^([a-z][a-z0-9]*)_([0-9]+)$} $::env(CELL) - fam drive]} {
        error "1_cell: set CELL to family_drive, e.g. dff_1"
    }
    set args [list -drive $drive]
    if {[info exists ::env(EBB_W)] && $::env(EBB_W) ne ""} {lappend args -w $::env(EBB_W)}
    set c [ebb::cell $fam {*}$args]
    puts "1_cell: wrote [file join [ebb::rundir $c 1_cell] $c.gds]"
} err]} {
    puts stderr "1_cell: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0

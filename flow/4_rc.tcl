# 4_rc.tcl -- step 4 of ebb-scan (Magic): the parasitic netlist of a cell.
#
# Run: EBB_CELL=dff_1 [EBB_BUILD=DIR] magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/4_rc.tcl </dev/null
# Writes BUILD/CELL/4_rc/CELL.rc.spice and the C-only BUILD/CELL/4_rc/CELL.c.spice
# through `ebb::extract CELL -rc` (lib/ebb/extract.tcl); checks/rc.tcl compares them.
# Magic exits 0 after a Tcl error, so every error is caught here and ends in `exit 1`.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists ::env(EBB_CELL)] || $::env(EBB_CELL) eq ""} {error "EBB_CELL is not set"}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    source [file join $root lib ebb extract.tcl]
    set build [expr {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne "" ? $::env(EBB_BUILD) : [file join $root build]}]
    puts "4_rc: wrote [ebb::extract $::env(EBB_CELL) -rc -build $build]"
} err]} {
    puts stderr "4_rc: $err"
    exit 1
}
exit 0

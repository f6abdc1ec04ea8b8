# 3_lvs.tcl -- step 3 of ebb-scan, part 1 (Magic): extract the LVS netlist of a cell.
#
# Run: EBB_CELL=dff_1 [EBB_BUILD=DIR] magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/3_lvs.tcl </dev/null
# Writes BUILD/CELL/3_lvs/CELL.spice through ebb::extract (lib/ebb/extract.tcl).
# Part 2, flow/3_lvs.netgen.tcl, runs netgen; checks/lvs.tcl judges the result.
# Magic exits 0 after a Tcl error, so every error is caught here and ends in `exit 1`.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists ::env(EBB_CELL)] || $::env(EBB_CELL) eq ""} {error "EBB_CELL is not set"}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    source [file join $root lib ebb extract.tcl]
    set build [expr {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne "" ? $::env(EBB_BUILD) : [file join $root build]}]
    puts "3_lvs: wrote [ebb::extract $::env(EBB_CELL) -build $build]"
} err]} {
    puts stderr "3_lvs: $err"
    exit 1
}
exit 0

# 7_views.tcl -- step 7 of ebb-scan: the views of one cell (Magic script).
#
#   CELL=dff_1 [EBB_BUILD=/abs/build] magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/7_views.tcl </dev/null
#
# Runs ebb::views CELL (lib/ebb/views.tcl): writes build/CELL/7_views/{CELL.lef, ebb_site.lef, CELL.cdl}
# and fails when the Liberty files or the Verilog model of ebb::sim are not there. Magic exits 0 after a
# Tcl error, so every error is caught here and ends Magic with exit code 1.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {error "7_views: set CELL"}
    source [file join $root lib ebb views.tcl]
    set files [ebb::views $::env(CELL)]
    puts "7_views: wrote [join $files {, }]"
} e]} {
    puts stderr "7_views: $e"
    exit 1
}
exit 0

# signoff_or.tcl -- OpenROAD part of the dff_block sign-off (run by mk/block.mk).
#   openroad -exit -no_init signoff_or.tcl   with env:
#     EBB_ODB      the routed block (ORFS 6_final.odb)
#     EBB_OUT      output folder
#     EBB_RCX      OpenRCX rules file (the block's RC corner, see spec.yaml)
# Writes: placement.rpt (check_placement; a last line PLACEMENT PASS / PLACEMENT FAIL),
#         rows.rpt (each row: site, origin, orientation; each instance: lower-left corner,
#                   orientation),
#         power.rpt (check_power_grid of VDD and VSS: lines "power <net> PASS|FAIL ..."),
#         dff_block.spef (corner tt), rcx.rpt ("rcx corner <c> model_index <n> rules <file> spef <file>"), dff_block.pwr.v (power-aware netlist).
# Any Tcl error exits 1.

proc fail {msg} { puts "ERROR: signoff_or.tcl: $msg"; exit 1 }
foreach v {EBB_ODB EBB_OUT EBB_RCX} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
foreach f [list $::env(EBB_ODB) $::env(EBB_RCX)] {
    if {![file readable $f]} { fail "cannot read $f" }
}
set out $::env(EBB_OUT)
file mkdir $out

if {[catch {
    read_db $::env(EBB_ODB)
    set block [ord::get_db_block]

    # Placement legality (DPL-0004 odd row, DPL-0006 flipped against its row, overlaps...)
    set rc [catch {check_placement -verbose -report_file_name $out/placement.drc.rpt} msg]
    set fh [open $out/placement.rpt w]
    puts $fh "check_placement: [expr {$rc ? "errors: $msg" : "no errors"}]"
    puts $fh [expr {$rc ? "PLACEMENT FAIL" : "PLACEMENT PASS"}]
    close $fh

    # Rows and double-height instances, for the report and the tests.
    set fh [open $out/rows.rpt w]
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        puts $fh "row [$row getName] site [[$row getSite] getName] x $x y $y orient [$row getOrient] sites [$row getSiteCount]"
    }
    foreach inst [$block getInsts] {
        set m [[$inst getMaster] getName]
        # x y: lower-left corner of the placed cell (whatever its orientation)
        set bb [$inst getBBox]
        set x [$bb xMin]; set y [$bb yMin]
        puts $fh "inst [$inst getName] master $m x $x y $y orient [$inst getOrient] status [$inst getPlacementStatus]"
    }
    close $fh

    # Supply connectivity (the check that the flow's IR-drop step makes): every instance's
    # supply pins reach the grid of VDD and of VSS.
    set fh [open $out/power.rpt w]
    foreach net {VDD VSS} {
        set rc [catch {check_power_grid -net $net -error_file $out/power_$net.rpt} msg]
        puts $fh "power $net [expr {$rc ? "FAIL $msg" : "PASS"}]"
    }
    close $fh

    # Parasitics, tt corner, with the OpenRCX rules (model index 0: the file's only corner).
    define_process_corner -ext_model_index 0 tt
    extract_parasitics -ext_model_file $::env(EBB_RCX)
    write_spef $out/dff_block.spef
    set fh [open $out/rcx.rpt w]
    puts $fh "rcx corner tt model_index 0 rules $::env(EBB_RCX) spef $out/dff_block.spef"
    close $fh

    # Power-aware netlist for LVS.
    write_verilog -include_pwr_gnd $out/dff_block.pwr.v
} err]} {
    fail $err
}
exit 0

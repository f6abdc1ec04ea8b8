# netgen_lvs.tcl -- netgen LVS of dff_block: extracted layout against the power-aware netlist.
#   netgen -batch source netgen_lvs.tcl   with env:
#     EBB_LAYOUT   Magic's extracted netlist of the merged GDS (magic_ext.tcl)
#     EBB_KIT_SPICE the kit's sky130_fd_sc_hd cell netlist
#     EBB_DFF_SPICE cells/dff_1.spice (the hand-written schematic of dff_1)
#     EBB_PWR_V    the power-aware Verilog netlist (OpenROAD write_verilog -include_pwr_gnd)
#     EBB_SETUP    the kit's netgen setup (sky130A_setup.tcl)
#     EBB_REPORT   the report to write
# netgen exits 0 whatever the result: check_lvs.tcl reads the report and the log.
foreach v {EBB_LAYOUT EBB_KIT_SPICE EBB_DFF_SPICE EBB_PWR_V EBB_SETUP EBB_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts "ERROR: netgen_lvs.tcl: $v is not set"; exit 1 }
    if {$v ne "EBB_REPORT" && ![file readable $::env($v)]} { puts "ERROR: netgen_lvs.tcl: cannot read $::env($v)"; exit 1 }
}
set c1 [readnet spice $::env(EBB_LAYOUT)]
set c2 [readnet spice $::env(EBB_KIT_SPICE)]
readnet spice $::env(EBB_DFF_SPICE) $c2
readnet verilog $::env(EBB_PWR_V) $c2
lvs "$c1 dff_block" "$c2 dff_block" $::env(EBB_SETUP) $::env(EBB_REPORT)

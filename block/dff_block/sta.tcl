# sta.tcl -- OpenSTA sign-off timing of dff_block at the tt corner (run by mk/block.mk).
#   sta -no_init -no_splash -exit sta.tcl   with env:
#     EBB_KIT_LIB   the kit's sky130_fd_sc_hd__tt_025C_1v80.lib
#     EBB_DFF_LIB   dff_1__tt_025C_1v80.lib
#     EBB_NETLIST   the routed netlist (ORFS 6_final.v)
#     EBB_SDC       the block's constraint.sdc
#     EBB_SPEF      parasitics of corner tt (signoff_or.tcl, OpenRCX)
#     EBB_OUT       output folder
# Corner-RC pair (spec.yaml, corners): Liberty corner tt <-> extraction corner tt.
# Writes sta.rpt: the paths, then lines "ebb-sta <item> <value>" read by block/check_block.tcl (gate sta) and block/check_spec.tcl.

proc fail {msg} { puts "ERROR: sta.tcl: $msg"; exit 1 }
foreach v {EBB_KIT_LIB EBB_DFF_LIB EBB_NETLIST EBB_SDC EBB_SPEF EBB_OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
    if {$v ne "EBB_OUT" && ![file readable $::env($v)]} { fail "cannot read $::env($v)" }
}
set rpt [file join $::env(EBB_OUT) sta.rpt]
if {[catch {
    define_corners tt
    read_liberty -corner tt $::env(EBB_KIT_LIB)
    read_liberty -corner tt $::env(EBB_DFF_LIB)
    read_verilog $::env(EBB_NETLIST)
    link_design dff_block
    read_sdc $::env(EBB_SDC)
    set_propagated_clock [all_clocks]
    read_spef -corner tt $::env(EBB_SPEF)

    set fh [open $rpt w]
    puts $fh [report_checks -corner tt -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 -unconstrained -endpoint_count 1]
    puts $fh [report_checks -corner tt -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 -endpoint_count 1]
    puts $fh [report_check_types -max_slew -max_capacitance -max_fanout -violators]
    puts $fh "ebb-sta corner tt"
    # The Liberty files that STA holds (all read with -corner tt: one corner).
    foreach l [get_libs *] {
        puts $fh "ebb-sta liberty tt [get_property $l filename]"
    }
    puts $fh "ebb-sta spef tt $::env(EBB_SPEF)"
    puts $fh "ebb-sta sdc $::env(EBB_SDC)"
    puts $fh "ebb-sta setup_slack_ns [format %.4f [worst_slack -max]]"
    puts $fh "ebb-sta hold_slack_ns [format %.4f [worst_slack -min]]"
    puts $fh "ebb-sta setup_tns_ns [format %.4f [total_negative_slack -max]]"
    puts $fh "ebb-sta hold_tns_ns [format %.4f [total_negative_slack -min]]"
    puts $fh "ebb-sta max_slew_violations [sta::max_slew_violation_count]"
    puts $fh "ebb-sta max_capacitance_violations [sta::max_capacitance_violation_count]"
    puts $fh "ebb-sta max_fanout_violations [sta::max_fanout_violation_count]"
    # Every dff_1 data pin must be a timed endpoint (a finite slack both ways).
    set ends 0; set untimed 0
    foreach p [get_pins -hierarchical */D] {
        if {[get_property [get_cells -of_objects $p] ref_name] ne "dff_1"} continue
        incr ends
        set smax [get_property $p slack_max]; set smin [get_property $p slack_min]
        if {![string is double -strict $smax] || ![string is double -strict $smin] || abs($smax) > 1e6 || abs($smin) > 1e6} {
            incr untimed
        }
        puts $fh "ebb-sta endpoint [get_full_name $p] setup_slack_ns $smax hold_slack_ns $smin"
    }
    puts $fh "ebb-sta dff_1_data_pins $ends"
    puts $fh "ebb-sta untimed_dff_1_data_pins $untimed"
    close $fh
} err]} {
    fail $err
}
exit 0

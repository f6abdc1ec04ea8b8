#!/usr/bin/env tclsh
# 3_lvs.netgen.tcl -- step 3 of ebb-scan, part 2: netgen LVS of a cell.
#
# Usage: tclsh flow/3_lvs.netgen.tcl CELL [-build DIR] [-schematic FILE]
#   compares BUILD/CELL/3_lvs/CELL.spice (from flow/3_lvs.tcl) with the schematic
#   (default ROOT/cells/CELL.spice) using the kit's sky130A_setup.tcl, and writes the
#   report BUILD/CELL/3_lvs/CELL.lvs.out and netgen's output BUILD/CELL/3_lvs/netgen.log.
# netgen exits 0 whatever the result; checks/lvs.tcl reads the report.  This script
# exits 1 only when netgen could not be run (missing input, tool, or setup file); an
# old report is deleted first, so a failed run leaves none.
set root [file dirname [file dirname [file normalize [info script]]]]
proc fail {msg} {puts stderr "3_lvs.netgen: $msg"; exit 1}
if {![llength $argv]} {fail "usage: tclsh flow/3_lvs.netgen.tcl CELL \[-build DIR\] \[-schematic FILE\]"}
set cell [lindex $argv 0]
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {fail "bad cell name \"$cell\""}
set opt [dict create -build "" -schematic ""]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opt $k]} {fail "unknown option \"$k\""}
    dict set opt $k $v
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {fail "PDK_ROOT is not set"}
set build [dict get $opt -build]
if {$build eq ""} {
    set build [expr {[info exists env(EBB_BUILD)] && $env(EBB_BUILD) ne "" ? $env(EBB_BUILD) : [file join $root build]}]
}
set build [file normalize $build]
set sch [dict get $opt -schematic]
if {$sch eq ""} {set sch [file join $root cells $cell.spice]}
set sch [file normalize $sch]
set dir [file join $build $cell 3_lvs]
set layout [file join $dir $cell.spice]
set report [file join $dir $cell.lvs.out]
set log [file join $dir netgen.log]
set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
file delete -force $report $log
foreach f [list $layout $sch $setup] {
    if {![file isfile $f]} {fail "missing $f"}
}
# netgen writes its report where it is asked; run it in the step folder
cd $dir
if {[catch {exec netgen -batch lvs "$layout $cell" "$sch $cell" $setup $report >& $log} err]} {
    fail "netgen failed: $err (see $log)"
}
if {![file isfile $report]} {fail "netgen wrote no report $report (see $log)"}
puts "3_lvs.netgen: wrote $report"
exit 0

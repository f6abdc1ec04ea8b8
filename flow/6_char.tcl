#!/usr/bin/env tclsh
# 6_char.tcl -- characterisation step (part `char`): tclsh flow/6_char.tcl CELL ?ebb::sim options?
#   e.g. tclsh flow/6_char.tcl dff_1 -corners {tt ss}
# Runs ebb::sim (lib/ebb/sim.tcl) outside Magic; the RC netlist build/CELL/4_rc/CELL.rc.spice is
# required (a missing netlist is an error). Exits 1 on any error.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib ebb sim.tcl]
source [file join $root lib ebb liberty.tcl]
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh flow/6_char.tcl CELL ?-corners {tt ss}? ?-netlist FILE? ?-build DIR? ?-jobs N? ?-width UM? ?-config DICT?"
    exit 2
}
set t0 [clock milliseconds]
if {[catch {ebb::sim {*}$argv} res]} {
    puts stderr "6_char: $res"
    exit 1
}
foreach {c f} $res {puts "6_char: $c $f"}
puts "6_char: done in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
exit 0

#!/usr/bin/env tclsh
# unmet.tcl -- print the unmet list: every unmet/*.txt file, concatenated into one list.
#
#   tclsh checks/unmet.tcl [DIR]        DIR defaults to the project's unmet/ folder
#
# Each line of a .txt file is `<item> | <reason>` (item: a test name, a figure, or a cell, view,
# corner, command or planted fault of the specification not yet built).  Blank lines and lines
# starting with # are skipped.  The item is what stands before the first |, the reason the rest;
# both must be non-empty.  tests/all.tcl reads the same files: a failing test whose name is an
# item is a listed miss.
#
# Output: a heading, one line `<item> | <reason>` per item (files in name order), then a final
# line `PASS: N unmet items listed` or `FAIL: reason`.  Exit code 0 only on PASS.
# The items themselves do not fail CI; what fails is a list that cannot be read: DIR missing, a
# file that cannot be read, or a malformed line (all malformed lines are named).  A folder with
# no .txt file is an empty list, and the output says so.

set here [file dirname [file normalize [info script]]]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname $here] unmet]}]
if {[llength $argv] > 1} {
    puts "FAIL: usage: unmet.tcl \[DIR\]"
    exit 1
}
if {![file isdirectory $dir]} {
    puts "FAIL: unmet folder $dir does not exist"
    exit 1
}

set items {}
set bad {}
set files [lsort [glob -nocomplain -directory $dir *.txt]]
foreach f $files {
    if {[catch {
        set fh [open $f r]
        fconfigure $fh -encoding utf-8
        set text [read $fh]
        close $fh
    } err]} {
        lappend bad "[file tail $f]: cannot be read: $err"
        continue
    }
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set bar [string first | $line]
        set item [string trim [string range $line 0 [expr {$bar - 1}]]]
        set reason [string trim [string range $line [expr {$bar + 1}] end]]
        if {$bar < 0} {
            lappend bad "[file tail $f]:$n: no `|` (want `item | reason`): $line"
        } elseif {$item eq ""} {
            lappend bad "[file tail $f]:$n: no item before `|`: $line"
        } elseif {$reason eq ""} {
            lappend bad "[file tail $f]:$n: no reason after `|`: $line"
        } else {
            lappend items "$item | $reason"
        }
    }
}

set names [lmap f $files {file tail $f}]
if {[llength $items]} {
    puts "Unmet list ([llength $items] items from [join $names {, }]; printed, not failed):"
} else {
    puts "Unmet list: empty (no item in [llength $files] .txt files under $dir)"
}
foreach i $items {puts $i}
if {[llength $bad]} {
    foreach b $bad {puts "malformed: $b"}
    puts "FAIL: [llength $bad] malformed lines in the unmet list"
    exit 1
}
puts "PASS: [llength $items] unmet items listed"
exit 0

#!/usr/bin/env tclsh
# lvs.tcl -- gate: netgen LVS of a cell's extracted netlist against its schematic.
#
# Usage: tclsh checks/lvs.tcl REPORT LAYOUT_NETLIST SCHEMATIC CELL
#   REPORT          netgen's report file (the last argument of `netgen -batch lvs`)
#   LAYOUT_NETLIST  the extracted netlist (BUILD/CELL/3_lvs/CELL.spice)
#   SCHEMATIC       the hand-written schematic (cells/CELL.spice)
#
# Pass only if all of these hold (the acceptance text of issue 2, gate 2):
#   - both netlists exist, are not empty and hold .subckt CELL; the layout one has devices;
#   - the report's last "Final result:" is "Circuits match uniquely." for CELL, right
#     after "Cell pin lists are equivalent." and "Device classes CELL and CELL are
#     equivalent.", and what follows it is netgen's closing "." line alone or netgen's
#     property-error block (judged by the next item): a report cut short right after the
#     verdict, or one going on with anything else, fails;
#   - no "Property errors were found" and no "with property errors" anywhere in it
#     (netgen prints "Circuits match uniquely." even when W or L is out of tolerance);
#   - the extracted .subckt port order equals the schematic's, name for name (netgen
#     matches top-level pins by name and passes a swap in the .subckt line).
# Prints one line per item, then "PASS" or "FAIL: reason"; exit 0 only on PASS.

namespace eval lvs {}

# lvs::ports -- the port list of .subckt CELL (continuation lines joined); error if none.
proc lvs::ports {file cell} {
    if {![file isfile $file]} {error "missing netlist $file"}
    if {[file size $file] == 0} {error "empty netlist $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set lines {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set found {}
    set devs 0
    set in 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            if {[lindex $w 1] eq $cell} {
                if {[llength $found]} {error "two .subckt $cell in $file"}
                set found [list [lrange $w 2 end]]
                set in 1
            }
            continue
        }
        if {$k eq ".ends"} {set in 0; continue}
        if {$in && [regexp {^[xXmM]} $k]} {incr devs}
    }
    if {![llength $found]} {error "no .subckt $cell in $file"}
    return [list [lindex $found 0] $devs]
}

proc lvs::check {report layout schem cell} {
    set out {}
    if {[catch {lvs::ports $layout $cell} lp]} {return [list 0 {} $lp]}
    if {[catch {lvs::ports $schem $cell} sp]} {return [list 0 {} $sp]}
    lassign $lp lports ldevs
    lassign $sp sports sdevs
    if {$ldevs == 0} {return [list 0 {} "the extracted netlist $layout has no devices"]}
    if {![file isfile $report]} {return [list 0 {} "missing netgen report $report"]}
    set fh [open $report]; set text [read $fh]; close $fh
    if {[string trim $text] eq ""} {return [list 0 {} "empty netgen report $report"]}
    set fails {}

    # 1. netgen's final verdict
    set lines [split [string trimright $text] \n]
    set last -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[string match "Final result:*" [lindex $lines $i]]} {set last $i}
    }
    if {$last < 0} {
        lappend out "netgen verdict: no \"Final result:\" line (report cut short?) FAIL"
        lappend fails "netgen report has no final result"
    } else {
        set verdict [string trim [string range [lindex $lines $last] 13 end]]
        set tail [lrange $lines [expr {$last + 1}] end]
        set prev {}
        for {set i [expr {$last - 1}]} {$i >= 0 && [llength $prev] < 2} {incr i -1} {
            set l [string trim [lindex $lines $i]]
            if {$l ne ""} {lappend prev $l}
        }
        set want [list "Device classes $cell and $cell are equivalent." "Cell pin lists are equivalent."]
        if {$verdict ne "Circuits match uniquely."} {
            lappend out "netgen verdict: \"$verdict\" FAIL"
            lappend fails "netgen: $verdict"
        } elseif {$prev ne $want} {
            lappend out "netgen verdict: the final result does not follow the pin and class match of $cell FAIL"
            lappend fails "netgen report does not show $cell matched"
        } elseif {!([llength $tail] == 1 && [string trim [lindex $tail 0]] eq ".")
                  && [string trim [lindex $tail 0]] ne "Property errors were found."} {
            lappend out "netgen verdict: \"Circuits match uniquely.\" but the report ends early or goes on with something else ([llength $tail] line(s) after it) FAIL"
            lappend fails "netgen report lacks its closing line after the final result"
        } else {
            lappend out "netgen verdict: Circuits match uniquely. ok"
        }
    }
    # 2. property errors
    set perr [regexp -all -line {Property errors were found|with property errors} $text]
    if {$perr} {
        set why {}
        foreach {- l} [regexp -all -inline -line {^\s*(\S+\s+circuit1:.*cutoff.*)$} $text] {lappend why [string trim $l]}
        lappend out "property errors: $perr line(s)[expr {[llength $why] ? ": [join $why {; }]" : ""}] FAIL"
        lappend fails "netgen found property errors"
    } else {
        lappend out "property errors: none ok"
    }
    # 3. port order
    if {$lports ne $sports} {
        lappend out "port order: extracted {$lports} schematic {$sports} FAIL"
        lappend fails "port order differs: extracted {$lports}, schematic {$sports}"
    } else {
        lappend out "port order: {$lports} ok"
    }
    if {[llength $fails]} {return [list 0 $out [join $fails {; }]]}
    return [list 1 $out ""]
}

proc lvs::main {argv} {
    if {[llength $argv] != 4} {
        puts "FAIL: usage: lvs.tcl REPORT LAYOUT_NETLIST SCHEMATIC CELL"
        return 1
    }
    lassign $argv report layout schem cell
    puts "lvs: $cell, report $report"
    lassign [lvs::check $report $layout $schem $cell] ok lines reason
    foreach l $lines {puts $l}
    if {$ok} {puts PASS; return 0}
    puts "FAIL: $reason"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [lvs::main $argv]
}

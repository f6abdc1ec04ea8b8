#!/usr/bin/env tclsh
# xor.tcl -- verdict of the XOR gate (issue 2, sign-off gate 6).
#
# Usage: tclsh checks/xor.tcl CELL REPORT KIT_GDS
#   REPORT: the report of flow/9_xor.py; KIT_GDS: the kit's GDS it was run against.
# The number of cells in KIT_GDS is counted here, independently of the XOR script, by reading the
# GDSII records of the file and counting structure names (STRNAME, record type 0x06).
# PASS only if: the report is complete (every line of a known form, closing `end`), is for CELL and for
# KIT_GDS, covers the layers 65/20 66/20 68/20, the cell has shapes on each, `kitcells` and `compared`
# both equal the count read here (and it is over 0), and no kit cell is listed as equal.
# Prints one line per finding and a final line "PASS" or "FAIL: reason"; exits 0 only on PASS.

# gds_structures -- number of structures (cells) in a GDSII file; raises an error on a malformed file.
proc gds_structures {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    set len [string length $data]
    if {$len < 4} {error "$path is not a GDSII file ($len bytes)"}
    set pos 0
    set n 0
    set ended 0
    while {$pos + 4 <= $len} {
        binary scan $data @${pos}Sucuc reclen rectype dtype
        if {$reclen < 4} {
            # zero padding after ENDLIB is allowed
            if {$ended && $reclen == 0} break
            error "$path: bad GDSII record length $reclen at byte $pos"
        }
        if {$pos == 0 && $rectype != 0x00} {error "$path does not start with a HEADER record"}
        if {$rectype == 0x06} {incr n}
        if {$rectype == 0x04} {set ended 1; break}
        incr pos $reclen
    }
    if {!$ended} {error "$path: no ENDLIB record (file cut short)"}
    return $n
}

proc main {argv} {
    if {[llength $argv] != 3} {
        puts "FAIL: usage: tclsh checks/xor.tcl CELL REPORT KIT_GDS"
        return 1
    }
    lassign $argv cell report kit
    if {![file exists $kit]} {puts "FAIL: kit GDS $kit missing"; return 1}
    if {[catch {gds_structures $kit} nkit]} {puts "FAIL: kit GDS unreadable: $nkit"; return 1}
    if {$nkit <= 0} {puts "FAIL: kit GDS $kit has no cells"; return 1}
    puts "kit cells counted in $kit: $nkit"
    if {![file exists $report]} {puts "FAIL: report $report missing"; return 1}
    set fh [open $report r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    if {![llength $lines] || [lindex $lines 0] ne "ebb-xor 1"} {puts "FAIL: report has no header line"; return 1}
    set seen {}
    set equal {}
    set ended 0
    foreach line [lrange $lines 1 end] {
        if {$ended} {puts "FAIL: line after end: $line"; return 1}
        if {[regexp {^cell (\S+)$} $line - v]} {
            if {$v ne $cell} {puts "FAIL: report is for cell $v, not $cell"; return 1}
            dict set seen cell 1
        } elseif {[regexp {^gds (\S.*)$} $line]} {
            dict set seen gds 1
        } elseif {[regexp {^kit (\S.*)$} $line - v]} {
            if {[file normalize $v] ne [file normalize $kit]} {puts "FAIL: report compared against $v, not $kit"; return 1}
            dict set seen kit 1
        } elseif {[regexp {^layers (.*)$} $line - v]} {
            if {$v ne "65/20 66/20 68/20"} {puts "FAIL: layers '$v', not diff, poly and met1 (65/20 66/20 68/20)"; return 1}
            dict set seen layers 1
        } elseif {[regexp {^shapes (\d+) (\d+) (\d+)$} $line - a b c]} {
            if {$a == 0 || $b == 0 || $c == 0} {puts "FAIL: cell has an empty layer (shapes $a $b $c)"; return 1}
            dict set seen shapes 1
        } elseif {[regexp {^orientations (\d+)$} $line - v]} {
            if {$v < 1} {puts "FAIL: no orientation compared"; return 1}
            dict set seen orientations $v
        } elseif {[regexp {^kitcells (\d+)$} $line - v]} {
            dict set seen kitcells $v
        } elseif {[regexp {^equal (\S+) (\S+)$} $line - k o]} {
            lappend equal "$k ($o)"
        } elseif {[regexp {^compared (\d+)$} $line - v]} {
            dict set seen compared $v
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            puts "FAIL: unparsed line: $line"; return 1
        }
    }
    foreach k {cell gds kit layers shapes orientations kitcells compared} {
        if {![dict exists $seen $k]} {puts "FAIL: report has no $k line"; return 1}
    }
    if {!$ended} {puts "FAIL: report has no end line (cut short)"; return 1}
    set ok 1
    set why {}
    puts "$cell: compared [dict get $seen compared] kit cells in [dict get $seen orientations] orientations; the script counted [dict get $seen kitcells]"
    if {[dict get $seen kitcells] != $nkit} {set ok 0; lappend why "script counted [dict get $seen kitcells] kit cells, the file has $nkit"}
    if {[dict get $seen compared] != $nkit} {set ok 0; lappend why "compared [dict get $seen compared] of $nkit kit cells"}
    foreach e $equal {puts "$cell: equal on diff, poly and met1 to kit cell $e"}
    if {[llength $equal]} {set ok 0; lappend why "equal to [join $equal {, }]"}
    if {!$ok} {puts "FAIL: [join $why {; }]"; return 1}
    puts "PASS"
    return 0
}

if {[catch {main $argv} rc]} {
    puts "FAIL: verdict program error: $rc"
    exit 1
}
exit $rc

#!/usr/bin/env tclsh
# pdk_unchanged.tcl -- fingerprint a folder (the process kit under $PDK_ROOT) and check later
# that nothing under it changed.
#
#   tclsh checks/pdk_unchanged.tcl record DIR FILE   write the fingerprint of DIR to FILE
#   tclsh checks/pdk_unchanged.tcl check  DIR FILE   compare DIR with the fingerprint in FILE
#
# The fingerprint is the sorted list of every entry under DIR (files, folders, symbolic links,
# not following links), each with its type, size, mode, mtime, ctime and link target.  An added,
# removed or rewritten file shows as a difference (a write changes ctime even where mtime is set
# back); the contents are not read.  The issue this serves: as root, Magic's `extract all` writes
# .ext files beside the kit's .mag files unless `extract path` is set, and CI checks that nothing
# under $PDK_ROOT changed.
#
# Output: one line per difference (all of them), then a final line `PASS ...` or `FAIL: reason`.
# Exit code 0 only on PASS.  Anything that stops the check from running (DIR missing or empty,
# FILE missing, garbled or truncated, FILE under DIR, an entry that cannot be read) is a FAIL.

set magic "# ebb-scan pdk_unchanged fingerprint 1"

proc fail {msg} {
    puts "FAIL: $msg"
    exit 1
}

# walk -- append one entry per path under DIR (relative path first) to the list named by VAR.
proc walk {root rel var} {
    upvar 1 $var out
    set dir [expr {$rel eq "" ? $root : "$root/$rel"}]
    set names [glob -nocomplain -directory $dir -tails * .*]
    foreach name [lsort $names] {
        if {$name in {. ..}} continue
        set r [expr {$rel eq "" ? $name : "$rel/$name"}]
        # String concatenation, not [file join]: a name starting with ~ would be read as a home folder.
        set p "$root/$r"
        file lstat $p st
        set link ""
        if {$st(type) eq "link"} {set link [file readlink $p]}
        lappend out [list $r $st(type) $st(size) [format %o $st(mode)] $st(mtime) $st(ctime) $link]
        if {$st(type) eq "directory"} {walk $root $r out}
    }
}

# fingerprint -- the sorted entry list of DIR (an error if DIR is not a folder).
proc fingerprint {dir} {
    if {![file isdirectory $dir]} {error "folder $dir does not exist"}
    set out {}
    walk $dir "" out
    return [lsort -index 0 $out]
}

# under -- is PATH the folder DIR or inside it?
proc under {path dir} {
    set path [file normalize $path]
    set dir [file normalize $dir]
    return [expr {$path eq $dir || [string first "$dir/" $path] == 0}]
}

if {[llength $argv] != 3 || [lindex $argv 0] ni {record check}} {
    puts stderr "usage: pdk_unchanged.tcl record|check DIR FILE"
    fail "bad arguments: $argv"
}
lassign $argv mode dir file
if {$dir eq ""} {fail "no folder given (is PDK_ROOT set?)"}
set ndir [file normalize $dir]
if {![file isdirectory $ndir]} {fail "folder $dir does not exist"}

if {$mode eq "record"} {
    if {[under $file $ndir]} {fail "the fingerprint $file would be written under $dir"}
    if {[catch {fingerprint $ndir} entries]} {fail "cannot read $dir: $entries"}
    if {[llength $entries] == 0} {fail "folder $dir is empty: nothing to fingerprint"}
    if {[catch {
        file mkdir [file dirname [file normalize $file]]
        set fh [open $file w]
        puts $fh $magic
        puts $fh [list root $ndir]
        puts $fh [list entries [llength $entries]]
        foreach e $entries {puts $fh $e}
        puts $fh end
        close $fh
    } err]} {fail "cannot write $file: $err"}
    puts "recorded [llength $entries] entries under $dir in $file"
    puts "PASS: fingerprint recorded"
    exit 0
}

# check
if {![file isfile $file]} {fail "fingerprint $file is missing"}
if {[catch {
    set fh [open $file r]
    set lines [split [read -nonewline $fh] \n]
    close $fh
} err]} {fail "cannot read $file: $err"}
if {[lindex $lines 0] ne $magic} {fail "$file is not a fingerprint (first line [list [lindex $lines 0]])"}
set rootline [lindex $lines 1]
if {![string is list $rootline] || [llength $rootline] != 2 || [lindex $rootline 0] ne "root"} {
    fail "$file: garbled root line"
}
if {[lindex $rootline 1] ne $ndir} {fail "$file fingerprints [lindex $rootline 1], not $ndir"}
set countline [lindex $lines 2]
if {![string is list $countline] || [llength $countline] != 2 || [lindex $countline 0] ne "entries"
    || ![string is digit -strict [lindex $countline 1]]} {fail "$file: garbled entries line"}
if {[lindex $lines end] ne "end"} {fail "$file is truncated (no end line)"}
set old [dict create]
set n 3
foreach line [lrange $lines 3 end-1] {
    incr n
    if {![string is list $line] || [llength $line] != 7} {fail "$file line $n is garbled: $line"}
    dict set old [lindex $line 0] [lrange $line 1 end]
}
if {[dict size $old] != [lindex $countline 1]} {
    fail "$file holds [dict size $old] entries, its header says [lindex $countline 1]"
}
if {[catch {fingerprint $ndir} entries]} {fail "cannot read $dir: $entries"}
set new [dict create]
foreach e $entries {dict set new [lindex $e 0] [lrange $e 1 end]}

set fields {type size mode mtime ctime link}
set added 0; set removed 0; set changed 0
foreach p [lsort [dict keys $new]] {
    if {![dict exists $old $p]} {
        puts "added: $p"
        incr added
        continue
    }
    set a [dict get $old $p]; set b [dict get $new $p]
    if {$a ne $b} {
        set what {}
        foreach f $fields x $a y $b {if {$x ne $y} {lappend what "$f $x -> $y"}}
        puts "changed: $p ([join $what {, }])"
        incr changed
    }
}
foreach p [lsort [dict keys $old]] {
    if {![dict exists $new $p]} {
        puts "removed: $p"
        incr removed
    }
}
set total [expr {$added + $removed + $changed}]
puts "compared [dict size $new] entries under $dir with the fingerprint ([dict size $old] entries)"
if {$total} {
    fail "$total entries under $dir changed ($added added, $removed removed, $changed changed)"
}
puts "PASS: nothing under $dir changed"
exit 0

#!/usr/bin/env tclsh
# all.tcl -- run every tests/*.test file and print one total.
#
# Each .test file runs in its own tclsh process (at most EBB_TEST_JOBS at a time,
# default 4).  A file's counts are read from tcltest's closing line
# "<file>: Total N Passed N Skipped N Failed N"; a file that prints no such line
# (crash, syntax error, killed) counts as one failed test; a file that exits with a
# non-zero code counts one more failed; a file's total is the last such line it prints.
# A skipped test counts as failed: nothing may be skipped.  When no test ran at all the
# exit code is 1.  A failed test whose name starts a line of
# unmet/*.txt is a listed miss: it is printed, and not counted as failed.
# The last line is "N passed, N failed"; the exit code is 0 only when N failed is 0.
#
# Arguments: optional glob patterns of test files (default *.test).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set jobs 4
if {[info exists ::env(EBB_TEST_JOBS)]} {set jobs $::env(EBB_TEST_JOBS)}
set pats [expr {[llength $argv] ? $argv : {*.test}}]
set files {}
foreach p $pats {lappend files {*}[lsort [glob -nocomplain -directory $here $p]]}
set files [lsort -unique $files]

# Listed misses: first field of each unmet line.
set listed {}
foreach f [glob -nocomplain -directory [file join $root unmet] *.txt] {
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [string trim [lindex [split $line |] 0]]
    }
    close $fh
}

array set out {}
set running {}
proc start {f} {
    global running
    set fh [open |[list [info nameofexecutable] $f 2>@1] r]
    fconfigure $fh -blocking 0
    set ::buf($fh) ""
    set ::name($fh) $f
    set ::t0($f) [clock milliseconds]
    fileevent $fh readable [list collect $fh]
    lappend running $fh
}
proc collect {fh} {
    append ::buf($fh) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set rc [catch {close $fh}]
        set ::out($::name($fh)) [list $rc $::buf($fh)]
        set ::secs($::name($fh)) [expr {([clock milliseconds] - $::t0($::name($fh))) / 1000}]
        set i [lsearch $::running $fh]
        set ::running [lreplace $::running $i $i]
        incr ::done
    }
}
set queue $files
set done 0
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

set passed 0; set failed 0; set misses {}
foreach f $files {
    lassign $out($f) rc text
    set tail [file tail $f]
    puts "---- $tail ($secs($f) s)"
    puts -nonewline $text
    set failednames {}
    foreach {- n} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {lappend failednames $n}
    foreach {- n} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED} $text] {lappend failednames $n}
    # the file's own total is the last one it prints (a test body may print another)
    set totals [regexp -all -inline -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $text]
    if {![llength $totals]} {
        puts "all.tcl: $tail printed no tcltest total (crash?): counted as 1 failed"
        incr failed
        continue
    }
    lassign [lrange $totals end-4 end] - t p s fl
    incr passed $p
    set fcount [expr {$fl + $s}]
    if {$rc != 0} {
        puts "all.tcl: $tail exited with a non-zero code after its total: counted as 1 more failed"
        incr fcount
    }
    foreach n [lsort -unique $failednames] {
        if {$n in $listed} {
            lappend misses $n
            incr fcount -1
        }
    }
    if {$fcount < 0} {set fcount 0}
    incr failed $fcount
}
if {[llength $misses]} {
    puts "Listed misses (failing tests on the unmet list, not counted as failed):"
    foreach m $misses {puts "  $m"}
}
if {$passed + $failed == 0} {
    puts "all.tcl: no test ran"
}
puts "$passed passed, $failed failed"
exit [expr {($failed || $passed + $failed == 0) ? 1 : 0}]

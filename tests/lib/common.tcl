# common.tcl -- helpers shared by the tcltest files of ebb-scan.
#
# Source it from a .test file:  source [file join [file dirname [info script]] lib common.tcl]
# It loads tcltest and defines namespace ebbtest.

package require tcltest
namespace import ::tcltest::*

namespace eval ebbtest {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# ebbtest::run -- run a command, never raise.
#   args: the command words (as for exec)
#   result: list {exitcode output} (stdout and stderr merged); exitcode -1 if it could not start
proc ebbtest::run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    # Tcl adds this line when the command exits non-zero; it is not the command's output
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc == 0} {return [list 0 $out]}
    set ec [lindex [dict get $opts -errorcode] 0]
    if {$ec eq "CHILDSTATUS"} {return [list [lindex [dict get $opts -errorcode] 2] $out]}
    return [list -1 $out]
}

# ebbtest::copy_tree -- copy the project's sources (git-tracked and untracked, not ignored,
# without build/) to a fresh temporary folder; optionally apply patches there.
#   args: patch files (paths relative to the project root, or absolute)
#   result: the copy's root folder. Raises an error if a patch does not apply.
proc ebbtest::copy_tree {args} {
    variable root
    set dst [file join [tmpdir] copy-[pid]-[incr ::ebbtest::ncopy]]
    file delete -force $dst
    file mkdir $dst
    set files [exec git -C $root ls-files --cached --others --exclude-standard]
    foreach f [split $files \n] {
        if {$f eq "" || ![file exists [file join $root $f]]} continue
        file mkdir [file dirname [file join $dst $f]]
        file copy -force [file join $root $f] [file join $dst $f]
    }
    foreach p $args {
        if {[file pathtype $p] ne "absolute"} {set p [file join $root $p]}
        exec patch -d $dst -p1 --no-backup-if-mismatch -s -i $p
    }
    return $dst
}

# ebbtest::tmpdir -- a scratch folder for this test process, under build/tests.
proc ebbtest::tmpdir {} {
    variable root
    set d [file join $root build tests [pid]]
    file mkdir $d
    return $d
}
set ::ebbtest::ncopy 0

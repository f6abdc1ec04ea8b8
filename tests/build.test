# build.test -- the build that `make test` runs first (`make -k all`): its exit code, which the
# Makefile writes to build/make-all.rc, and the verdict file of each gate of each cell and of the
# block.  A build or gate that failed, or whose record is missing or garbled, is a failed test here.
#
# The gates and their verdict files are those of mk/*.mk, listed here by name; a PASS verdict
# ends with the line PASS (char.done is written only when ebb::sim ended without error).

source [file join [file dirname [info script]] lib common.tcl]

namespace eval bt {
    variable root $::ebbtest::root
    variable build [file join $root build]
}

# bt::rc -- the exit code recorded in a file: a whole number alone on its line, else an error.
proc bt::rc {f} {
    if {![file exists $f]} {error "no $f: the build's exit code was not recorded (run make test)"}
    set fh [open $f]; set t [string trim [read $fh]]; close $fh
    if {![regexp {^[0-9]+$} $t]} {error "garbled exit code in $f: '$t'"}
    return $t
}

# bt::verdict -- PASS when a verdict file's last non-empty line is PASS, else what it says.
proc bt::verdict {f} {
    if {![file exists $f]} {return missing}
    set fh [open $f]; set t [string trim [read $fh]]; close $fh
    if {$t eq ""} {return empty}
    set last [lindex [split $t \n] end]
    return [expr {$last eq "PASS" ? "PASS" : $last}]
}

test build-all-1.1 {make -k all, run by make test, exited 0} -body {
    bt::rc [file join $bt::build make-all.rc]
} -result 0

test build-all-1.2 {every gate of dff_1 and the block left a PASS verdict} -body {
    set out {}
    foreach f {dff_1/2_drc/verdict.txt dff_1/3_lvs/lvs.verdict dff_1/4_rc/rc.verdict
               dff_1/5_func/func.verdict dff_1/8_viewcheck/verdict.txt dff_1/9_xor/verdict.txt
               block/verdict.txt} {
        set v [bt::verdict [file join $bt::build $f]]
        if {$v ne "PASS"} {lappend out "$f: $v"}
    }
    set c [file join $bt::build dff_1 6_char char.done]
    if {![file exists $c]} {lappend out "dff_1/6_char/char.done: missing"}
    set out
} -result {}

# the readers themselves, on files written here
test build-read-1.1 {exit-code reader: a missing file, a garbled one, an empty one are errors; 2 reads 2} -body {
    set d [ebbtest::tmpdir]
    set a [file join $d rc-a]; set b [file join $d rc-b]; set c [file join $d rc-c]; set e [file join $d rc-e]
    file delete $a
    foreach {f t} [list $b "x\n" $c "2\n" $e ""] {set fh [open $f w]; puts -nonewline $fh $t; close $fh}
    list [catch {bt::rc $a}] [catch {bt::rc $b}] [bt::rc $c] [catch {bt::rc $e}]
} -result {1 1 2 1}

test build-read-1.2 {verdict reader: PASS last passes; FAIL last, missing and empty files do not} -body {
    set d [ebbtest::tmpdir]
    set r {}
    foreach {n t} {p "item ok\nPASS\n" f "item MISS\nFAIL: item\n" e ""} {
        set f [file join $d v-$n]; set fh [open $f w]; puts -nonewline $fh $t; close $fh
        lappend r [bt::verdict $f]
    }
    lappend r [bt::verdict [file join $d v-none]]
} -result {PASS {FAIL: item} empty missing}

cleanupTests

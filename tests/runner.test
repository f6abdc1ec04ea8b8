# runner.test -- tests of the test runner tests/all.tcl and of the CI script .ci/run.
#
# all.tcl is copied into scratch trees (build/tests/<pid>/...) beside small fake .test files and a
# scratch unmet/ folder, so that its root-relative unmet lookup reads the scratch list.  The
# expected totals are counted from the fake files written here (each file's tests read one by one), not by running all.tcl.
# .ci/run is copied with the two check programs into a scratch tree whose Makefile's `test` target
# is a stand-in (printing a chosen closing line), and run on a small scratch kit folder as PDK_ROOT.
# Its install stage (apt-get) is not run here; .ci/run runs it on every CI run.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval runnertest {
    variable root $::ebbtest::root
    variable n 0
}

# runnertest::tree -- a scratch project tree: tests/all.tcl (copy) plus the given files.
#   files: dict relative-path -> contents
#   result: the tree's root folder
proc runnertest::tree {files} {
    variable root
    variable n
    set d [file join [ebbtest::tmpdir] runner-[incr n]]
    file delete -force $d
    file mkdir [file join $d tests] [file join $d unmet]
    file copy [file join $root tests all.tcl] [file join $d tests all.tcl]
    dict for {rel text} $files {
        set p [file join $d $rel]
        file mkdir [file dirname $p]
        set fh [open $p w]
        puts -nonewline $fh $text
        close $fh
    }
    return $d
}

# runnertest::run -- ebbtest::run without the line "child process exited abnormally" that Tcl's
# exec adds after the output of a command that exits non-zero.
proc runnertest::run {args} {
    lassign [ebbtest::run {*}$args] rc out
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}

# runnertest::all -- run the scratch tree's all.tcl; result {exitcode lastline output}
proc runnertest::all {d args} {
    lassign [run [info nameofexecutable] [file join $d tests all.tcl] {*}$args] rc out
    set last [lindex [split [string trimright $out] \n] end]
    return [list $rc $last $out]
}

# Fake test files.  Counted from their tests, one by one: pass 3 passed; fail 1 passed 1 failed; crash 0 passed
# (no total) 1 failed; skip 1 passed 1 skipped (= failed); listed 1 passed 1 failed (listed).
set runnertest::head "package require tcltest\nnamespace import ::tcltest::*\n"
set runnertest::fake [dict create]
dict set runnertest::fake tests/a_pass.test "$runnertest::head
test fake-pass-1.1 {} -body {expr {1+1}} -result 2
test fake-pass-1.2 {} -body {string length abc} -result 3
test fake-pass-1.3 {} -body {list a} -result a
cleanupTests
"
dict set runnertest::fake tests/b_fail.test "$runnertest::head
test fake-fail-1.1 {} -body {expr {1+1}} -result 2
test fake-fail-1.2 {} -body {expr {1+1}} -result 3
cleanupTests
"
dict set runnertest::fake tests/c_crash.test "$runnertest::head
test fake-crash-1.1 {} -body {expr {1+1}} -result 2
error {deliberate crash before cleanupTests}
cleanupTests
"
dict set runnertest::fake tests/d_skip.test "$runnertest::head
testConstraint never 0
test fake-skip-1.1 {} -body {expr {1+1}} -result 2
test fake-skip-1.2 {} -constraints never -body {expr {1+1}} -result 2
cleanupTests
"
dict set runnertest::fake tests/e_listed.test "$runnertest::head
test fake-listed-1.1 {} -body {expr {1+1}} -result 2
test fake-listed-1.2 {} -body {expr {1+1}} -result 3
cleanupTests
"
set runnertest::unmet "# scratch unmet list\n\nfake-listed-1.2 | a listed miss of the scratch tree\n"

proc runnertest::pick {names {unmet ""}} {
    variable fake
    set files [dict create unmet/x.txt $unmet]
    foreach n $names {dict set files tests/$n.test [dict get $fake tests/$n.test]}
    return $files
}

test runner-count-1.1 {all five fake files: passes, fails, crash, skip, listed miss} -body {
    set d [runnertest::tree [runnertest::pick {a_pass b_fail c_crash d_skip e_listed} $runnertest::unmet]]
    lrange [runnertest::all $d] 0 1
} -result {1 {6 passed, 3 failed}}

test runner-count-1.2 {passing file alone: exit 0} -body {
    set d [runnertest::tree [runnertest::pick {a_pass} $runnertest::unmet]]
    lrange [runnertest::all $d] 0 1
} -result {0 {3 passed, 0 failed}}

test runner-count-1.3 {failing file alone: exit 1} -body {
    set d [runnertest::tree [runnertest::pick {b_fail} $runnertest::unmet]]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-count-1.4 {a file that crashes before its total counts as one failed, its passes not counted} -body {
    set d [runnertest::tree [runnertest::pick {c_crash} $runnertest::unmet]]
    lassign [runnertest::all $d] rc last out
    list $rc $last [string match "*c_crash.test printed no tcltest total*" $out]
} -result {1 {0 passed, 1 failed} 1}

test runner-count-1.5 {a skipped test counts as failed} -body {
    set d [runnertest::tree [runnertest::pick {d_skip} $runnertest::unmet]]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-count-1.6 {a failing test listed in unmet/ is printed as a listed miss, not counted} -body {
    set d [runnertest::tree [runnertest::pick {a_pass e_listed} $runnertest::unmet]]
    lassign [runnertest::all $d] rc last out
    list $rc $last [regexp -line {^  fake-listed-1\.2$} $out]
} -result {0 {4 passed, 0 failed} 1}

test runner-count-1.7 {a file with a syntax error counts as one failed} -body {
    set files [runnertest::pick {a_pass} $runnertest::unmet]
    dict set files tests/f_syntax.test "$runnertest::head\ntest fake-syntax-1.1 {} -body \{expr 1\n"
    set d [runnertest::tree $files]
    lrange [runnertest::all $d] 0 1
} -result {1 {3 passed, 1 failed}}

test runner-count-1.8 {the last line of the output is the total} -body {
    set d [runnertest::tree [runnertest::pick {a_pass b_fail} $runnertest::unmet]]
    lassign [runnertest::all $d] rc last out
    string equal [lindex [split $out \n] end] $last
} -result 1

test runner-count-1.9 {file patterns: only the matching files run} -body {
    set d [runnertest::tree [runnertest::pick {a_pass b_fail} $runnertest::unmet]]
    lrange [runnertest::all $d a_*.test] 0 1
} -result {0 {3 passed, 0 failed}}

# Listed misses: the match is on the whole test name, just past it fails.
test runner-listed-2.1 {an unmet item one character longer than the failing test's name does not excuse it} -body {
    set d [runnertest::tree [runnertest::pick {e_listed} "fake-listed-1.2x | near name\n"]]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-2.2 {an unmet item one character shorter does not excuse it} -body {
    set d [runnertest::tree [runnertest::pick {e_listed} "fake-listed-1. | near name\n"]]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-2.3 {a commented-out unmet line does not excuse} -body {
    set d [runnertest::tree [runnertest::pick {e_listed} "# fake-listed-1.2 | commented out\n"]]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-2.4 {one listed failure excuses only itself: another failure in the same file counts} -body {
    set files [runnertest::pick {} "fake-two-1.2 | listed\n"]
    dict set files tests/g_two.test "$runnertest::head
test fake-two-1.1 {} -body {expr 1} -result 1
test fake-two-1.2 {} -body {expr 1} -result 2
test fake-two-1.3 {} -body {expr 1} -result 3
cleanupTests
"
    set d [runnertest::tree $files]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-2.5 {a listed skipped test still counts as failed (nothing may be skipped)} -body {
    set d [runnertest::tree [runnertest::pick {d_skip} "fake-skip-1.2 | listed\n"]]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-2.6 {a listed test in a file of another scratch tree's unmet folder is not excused here} -body {
    # The unmet lookup is relative to all.tcl's own tree: the listing of tree 1 does not reach tree 2.
    set d1 [runnertest::tree [runnertest::pick {e_listed} $runnertest::unmet]]
    set d2 [runnertest::tree [runnertest::pick {e_listed} ""]]
    list [lrange [runnertest::all $d1] 0 1] [lrange [runnertest::all $d2] 0 1]
} -result {{0 {1 passed, 0 failed}} {1 {1 passed, 1 failed}}}

# Robustness of the counting.
test runner-robust-3.1 {a tcltest-like total printed by a test body does not replace the file's own total} -body {
    set files [runnertest::pick {} ""]
    dict set files tests/h_spurious.test "$runnertest::head
puts {h_spurious.test:\tTotal\t9\tPassed\t9\tSkipped\t0\tFailed\t0}
test fake-spurious-1.1 {} -body {expr 1} -result 2
cleanupTests
"
    set d [runnertest::tree $files]
    lrange [runnertest::all $d] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-robust-3.2 {a file that exits non-zero after its total counts one failed} -body {
    set files [runnertest::pick {} ""]
    dict set files tests/i_exit.test "$runnertest::head
test fake-exit-1.1 {} -body {expr 1} -result 1
cleanupTests
exit 3
"
    set d [runnertest::tree $files]
    lrange [runnertest::all $d] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-robust-3.3 {a tests folder with no test file is a failure (ran no test)} -body {
    set d [runnertest::tree [runnertest::pick {} ""]]
    lindex [runnertest::all $d] 0
} -result 1

# ---------------------------------------------------------------- .ci/run
# runnertest::ci -- a scratch tree with .ci/run, the two check programs, an unmet file, a
# Makefile whose `test` recipe is RECIPE, and a scratch kit folder.  Result: {tree kit}.
proc runnertest::ci {recipe {unmet "item | reason\n"}} {
    variable root
    set files [dict create unmet/x.txt $unmet Makefile "test:\n\t@$recipe\n"]
    set d [tree $files]
    file mkdir [file join $d .ci] [file join $d checks]
    file copy [file join $root .ci run] [file join $d .ci run]
    foreach c {unmet.tcl pdk_unchanged.tcl} {
        file copy [file join $root checks $c] [file join $d checks $c]
    }
    set kit [file join $d kit]
    file mkdir [file join $kit sky130A libs.tech magic] [file join $kit sky130A libs.ref]
    foreach f {sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.tech/magic/cell.mag sky130A/libs.ref/a.lib} {
        set fh [open [file join $kit $f] w]; puts $fh "scratch kit file $f"; close $fh
    }
    return [list $d $kit]
}

# runnertest::runci -- run `bash TREE/.ci/run STAGES` with PDK_ROOT=KIT and extra environment;
# result {exitcode lastline output}
proc runnertest::runci {d kit stages {envs {}}} {
    set names [lsort -unique [concat {MAKEFLAGS MFLAGS MAKELEVEL EBB_CI_BUDGET PDK_ROOT PATH} [dict keys $envs]]]
    set saved {}
    foreach v $names {if {[info exists ::env($v)]} {dict set saved $v $::env($v)}}
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL EBB_CI_BUDGET} {unset -nocomplain ::env($v)}
    set ::env(PDK_ROOT) $kit
    foreach {k v} $envs {
        if {$v eq "-unset-"} {unset -nocomplain ::env($k)} else {set ::env($k) $v}
    }
    set r [run bash [file join $d .ci run] {*}$stages]
    foreach v $names {
        if {[dict exists $saved $v]} {set ::env($v) [dict get $saved $v]} else {unset -nocomplain ::env($v)}
    }
    lassign $r rc out
    return [list $rc [lindex [split [string trimright $out] \n] end] $out]
}

set runnertest::stages {pdk-record unmet test pdk-check}

test runner-ci-4.1 {tests pass, kit unchanged, unmet list well formed: exit 0, runner's total last} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lassign [runnertest::runci $d $kit $runnertest::stages] rc last out
    list $rc $last [regexp -line {^ci: PASS$} $out]
} -result {0 {tests: 3 passed, 0 failed} 1}

test runner-ci-4.2 {a failed test fails CI} -body {
    lassign [runnertest::ci {echo "2 passed, 1 failed"; exit 1}] d kit
    lrange [runnertest::runci $d $kit $runnertest::stages] 0 1
} -result {1 {tests: 2 passed, 1 failed}}

test runner-ci-4.3 {a total of 0 failed with a non-zero exit of make test fails CI} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"; exit 1}] d kit
    lassign [runnertest::runci $d $kit $runnertest::stages] rc last out
    list $rc [regexp -line {^ci: FAIL: test$} $out]
} -result {1 1}

test runner-ci-4.4 {no closing total from the runner fails CI} -body {
    lassign [runnertest::ci {echo "all good"}] d kit
    lassign [runnertest::runci $d $kit $runnertest::stages] rc last out
    list $rc $last
} -result {1 {ci: FAIL: test}}

test runner-ci-4.5 {a runner that ran no test fails CI} -body {
    lassign [runnertest::ci {echo "0 passed, 0 failed"}] d kit
    lrange [runnertest::runci $d $kit $runnertest::stages] 0 1
} -result {1 {tests: 0 passed, 0 failed}}

test runner-ci-4.6 {a new .ext file under the kit's magic folder during the tests fails CI} -body {
    lassign [runnertest::ci {touch $(PDK_ROOT)/sky130A/libs.tech/magic/cell.ext; echo "3 passed, 0 failed"}] d kit
    lassign [runnertest::runci $d $kit $runnertest::stages] rc last out
    list $rc [regexp -line {^added: sky130A/libs\.tech/magic/cell\.ext$} $out] \
        [regexp -line {^ci: FAIL: pdk-check$} $out]
} -result {1 1 1}

test runner-ci-4.7 {a malformed unmet line fails CI while the tests pass} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"} "item | reason\nno reason here\n"] d kit
    lassign [runnertest::runci $d $kit $runnertest::stages] rc last out
    list $rc $last [regexp -line {^ci: FAIL: unmet$} $out]
} -result {1 {tests: 3 passed, 0 failed} 1}

test runner-ci-4.8 {pdk-check without a recorded fingerprint fails} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lrange [runnertest::runci $d $kit {pdk-check}] 0 1
} -result {1 {ci: FAIL: pdk-check}}

test runner-ci-4.9 {PDK_ROOT unset fails at once} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lassign [runnertest::runci $d $kit {unmet} {PDK_ROOT -unset-}] rc last out
    list $rc [string match "ci: FAIL: PDK_ROOT is not set*" $last]
} -result {2 1}

test runner-ci-4.10 {an unknown stage name fails} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lindex [runnertest::runci $d $kit {unmett}] 0
} -result 2

test runner-ci-4.11 {every stage's elapsed time is printed} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lassign [runnertest::runci $d $kit $runnertest::stages] rc last out
    lmap s $runnertest::stages {regexp -line "^  [format %-11s $s] PASS +\\d+ s$" $out}
} -result {1 1 1 1}

# The time budget: 60 minutes at most; a lower one for these tests.  Just inside passes, past fails.
test runner-budget-5.1 {EBB_CI_BUDGET=3600 (the limit) is accepted} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lindex [runnertest::runci $d $kit {unmet} {EBB_CI_BUDGET 3600}] 0
} -result 0

test runner-budget-5.2 {EBB_CI_BUDGET=3601 (past the limit) is refused} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lassign [runnertest::runci $d $kit {unmet} {EBB_CI_BUDGET 3601}] rc last out
    list $rc [string match "ci: FAIL: EBB_CI_BUDGET=3601*" $last]
} -result {2 1}

test runner-budget-5.3 {tests that end inside the budget pass} -body {
    lassign [runnertest::ci {sleep 1; echo "3 passed, 0 failed"}] d kit
    lrange [runnertest::runci $d $kit $runnertest::stages {EBB_CI_BUDGET 8}] 0 1
} -result {0 {tests: 3 passed, 0 failed}}

test runner-budget-5.4 {tests that run past the budget are stopped and fail CI} -body {
    lassign [runnertest::ci {sleep 30; echo "3 passed, 0 failed"}] d kit
    set t0 [clock seconds]
    lassign [runnertest::runci $d $kit $runnertest::stages {EBB_CI_BUDGET 4}] rc last out
    list $rc [string match "ci: FAIL: test*" $last] [regexp {did not end within} $out] \
        [expr {[clock seconds] - $t0 < 25}]
} -result {1 1 1 1}

# The tools stage: each tool missing alone fails and is named; all present passes.
set runnertest::needed {magic netgen klayout ngspice iverilog yosys openroad sta tclsh make patch git timeout tee}
# runnertest::fakebin -- a folder for PATH with stand-ins for the EDA tools and links to the real
# commands that .ci/run itself uses, less the names in OMIT.
proc runnertest::fakebin {d omit} {
    set bin [file join $d bin-[join $omit -]]
    file mkdir $bin
    foreach t {magic netgen klayout ngspice iverilog yosys openroad sta} {
        if {$t in $omit} continue
        set fh [open [file join $bin $t] w]; puts $fh "#!/bin/sh\necho stand-in 1.0"; close $fh
        file attributes [file join $bin $t] -permissions 0755
    }
    foreach c {bash tclsh make patch git timeout tee dirname mkdir nproc date id grep tail env cat sed} {
        if {$c in $omit} continue
        set real [auto_execok $c]
        if {$real eq ""} {error "no $c on PATH"}
        file link -symbolic [file join $bin $c] [lindex $real 0]
    }
    return $bin
}

test runner-tools-6.1 {every needed command present: the tools stage passes} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    set bin [runnertest::fakebin $d {}]
    lrange [runnertest::runci $d $kit {tools} [list PATH $bin]] 0 1
} -result {0 {ci: PASS}}

test runner-tools-6.2 {each needed command missing alone fails the tools stage and is named} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    set res {}
    foreach t $runnertest::needed {
        if {$t in {bash}} continue
        set bin [runnertest::fakebin $d [list $t]]
        lassign [runnertest::runci $d $kit {tools} [list PATH $bin]] rc last out
        if {$rc == 0 || ![regexp -line "^ci: missing on PATH: $t$" $out]} {lappend res "$t: rc $rc"}
    }
    set res
} -result {}

test runner-tools-6.3 {a kit folder without sky130A fails the tools stage} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    file delete -force [file join $kit sky130A]
    file mkdir [file join $kit nokit]
    lassign [runnertest::runci $d $kit {tools}] rc last out
    list $rc [regexp {has no sky130A kit} $out]
} -result {1 1}

test runner-tools-6.4 {a FLOW_HOME without OpenROAD-flow-scripts fails the tools stage} -body {
    lassign [runnertest::ci {echo "3 passed, 0 failed"}] d kit
    lassign [runnertest::runci $d $kit {tools} [list FLOW_HOME [file join $d noflow]]] rc last out
    list $rc [regexp {has no OpenROAD-flow-scripts Makefile} $out]
} -result {1 1}

test runner-ci-7.1 {a failed tools stage stops the stages after it} -body {
    lassign [runnertest::ci {touch ran; echo "3 passed, 0 failed"}] d kit
    set bin [runnertest::fakebin $d {sta}]
    lassign [runnertest::runci $d $kit [list tools test] [list PATH $bin]] rc last out
    list $rc [regexp -line {^  test +NOT RUN +0 s$} $out] [file exists [file join $d ran]]
} -result {1 1 0}

file delete -force [ebbtest::tmpdir]
cleanupTests

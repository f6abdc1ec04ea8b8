# pdk.test -- tests of checks/pdk_unchanged.tcl, the check that nothing under $PDK_ROOT changed.
#
# Each case builds a small scratch kit folder (build/tests/<pid>/...), records its fingerprint,
# changes one thing (or nothing), and checks the verdict.  The scratch files' mtimes are set 1000 s
# into the past after they are written, as the kit's own files are old: a change made in the same
# second as the record then still shows.  The expected lines name the paths this file changed.
# One case records and checks the real kit under $PDK_ROOT (read only).

source [file join [file dirname [info script]] lib common.tcl]

namespace eval pdktest {
    variable tool [file join $::ebbtest::root checks pdk_unchanged.tcl]
    variable n 0
}

# pdktest::run -- run the tool; result {exitcode lines} (lines without Tcl's exec message)
proc pdktest::run {args} {
    variable tool
    lassign [ebbtest::run [info nameofexecutable] $tool {*}$args] rc out
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc [split $out \n]]
}

# pdktest::kit -- a scratch kit folder; result {kitdir fingerprintfile}
proc pdktest::kit {} {
    variable n
    set base [file join [ebbtest::tmpdir] pdk-[incr n]]
    file delete -force $base
    set k [file join $base kit]
    set files {
        sky130A/libs.tech/magic/sky130A.magicrc
        sky130A/libs.tech/magic/sky130A.tech
        sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag
        sky130A/libs.ref/sky130_fd_sc_hd/lib/a.lib
        sky130A/.hidden
        {sky130A/a name with spaces.txt}
    }
    foreach f $files {
        file mkdir [file dirname [file join $k $f]]
        set fh [open [file join $k $f] w]; puts $fh "scratch kit file $f"; close $fh
    }
    file link -symbolic [file join $k sky130A libs.ref link.lib] sky130_fd_sc_hd/lib/a.lib
    set past [expr {[clock seconds] - 1000}]
    foreach p [split [exec find $k -depth -not -type l] \n] {file mtime $p $past}
    return [list $k [file join $base fp.txt]]
}

proc pdktest::last {lines} {lindex $lines end}
proc pdktest::verdict {lines} {lindex [split [lindex $lines end] :] 0}

test pdk-same-1.1 {unchanged folder passes} -body {
    lassign [pdktest::kit] k fp
    lassign [pdktest::run record $k $fp] rc1 l1
    lassign [pdktest::run check $k $fp] rc2 l2
    list $rc1 $rc2 [string equal [pdktest::last $l2] "PASS: nothing under $k changed"]
} -result {0 0 1}

test pdk-same-1.2 {reading every file leaves the fingerprint unchanged} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    foreach f [split [exec find $k -type f] \n] {set fh [open $f]; read $fh; close $fh}
    lindex [pdktest::run check $k $fp] 0
} -result 0

test pdk-same-1.3 {the real kit under PDK_ROOT: record then check passes} -body {
    set fp [file join [ebbtest::tmpdir] real-kit.fp]
    lassign [pdktest::run record $::env(PDK_ROOT) $fp] rc1 l1
    lassign [pdktest::run check $::env(PDK_ROOT) $fp] rc2 l2
    list $rc1 $rc2 [pdktest::verdict $l2]
} -result {0 0 PASS}

# One change, all else the same: each must fail and be named.
test pdk-change-2.1 {a new .ext file under the kit's mag folder fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    set fh [open [file join $k sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__inv_1.ext] w]
    puts $fh "timestamp 0"; close $fh
    lassign [pdktest::run check $k $fp] rc l
    list $rc [pdktest::verdict $l] [expr {"added: sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.ext" in $l}]
} -result {1 FAIL 1}

test pdk-change-2.2 {a file rewritten with the same size fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    set f [file join $k sky130A libs.ref sky130_fd_sc_hd lib a.lib]
    set fh [open $f r]; set text [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [string toupper $text]; close $fh
    lassign [pdktest::run check $k $fp] rc l
    list $rc [pdktest::verdict $l] [llength [lsearch -all -glob $l "changed: sky130A/libs.ref/sky130_fd_sc_hd/lib/a.lib (*"]]
} -result {1 FAIL 1}

test pdk-change-2.3 {a removed file fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    file delete [file join $k sky130A libs.tech magic sky130A.tech]
    lassign [pdktest::run check $k $fp] rc l
    list $rc [pdktest::verdict $l] [expr {"removed: sky130A/libs.tech/magic/sky130A.tech" in $l}]
} -result {1 FAIL 1}

test pdk-change-2.4 {a new empty folder fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    file mkdir [file join $k sky130A libs.tech magic run]
    lassign [pdktest::run check $k $fp] rc l
    list $rc [expr {"added: sky130A/libs.tech/magic/run" in $l}]
} -result {1 1}

test pdk-change-2.5 {a new hidden file fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    set fh [open [file join $k sky130A libs.tech .magicrc] w]; close $fh
    lassign [pdktest::run check $k $fp] rc l
    list $rc [expr {"added: sky130A/libs.tech/.magicrc" in $l}]
} -result {1 1}

test pdk-change-2.6 {a new file whose name starts with ~ fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    set fh [open [file join $k sky130A ./~x.ext] w]; close $fh
    lassign [pdktest::run check $k $fp] rc l
    list $rc [expr {"added: sky130A/~x.ext" in $l}]
} -result {1 1}

test pdk-change-2.7 {a changed mode fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    file attributes [file join $k sky130A libs.tech magic sky130A.magicrc] -permissions 0600
    lassign [pdktest::run check $k $fp] rc l
    list $rc [llength [lsearch -all -glob $l "changed: sky130A/libs.tech/magic/sky130A.magicrc (*mode*"]]
} -result {1 1}

test pdk-change-2.8 {a symbolic link pointed elsewhere fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    set ln [file join $k sky130A libs.ref link.lib]
    file delete $ln
    file link -symbolic $ln sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag
    lassign [pdktest::run check $k $fp] rc l
    list $rc [llength [lsearch -all -glob $l "changed: sky130A/libs.ref/link.lib (*link*"]]
} -result {1 1}

test pdk-change-2.9 {a file in a folder with spaces in its name rewritten fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    set fh [open [file join $k sky130A "a name with spaces.txt"] a]; puts $fh more; close $fh
    lassign [pdktest::run check $k $fp] rc l
    list $rc [llength [lsearch -all -glob $l "changed: sky130A/a name with spaces.txt (*size*"]]
} -result {1 1}

# The check cannot run: each of these is a FAIL, never a pass.
test pdk-input-3.1 {record on a missing folder fails} -body {
    set d [file join [ebbtest::tmpdir] no-such-kit]
    lassign [pdktest::run record $d [file join [ebbtest::tmpdir] x.fp]] rc l
    list $rc [pdktest::last $l] [file exists [file join [ebbtest::tmpdir] x.fp]]
} -result [list 1 "FAIL: folder [file join [ebbtest::tmpdir] no-such-kit] does not exist" 0]

test pdk-input-3.2 {check on a folder removed after the record fails} -body {
    lassign [pdktest::kit] k fp
    pdktest::run record $k $fp
    file delete -force $k
    lassign [pdktest::run check $k $fp] rc l
    list $rc [string equal [pdktest::last $l] "FAIL: folder $k does not exist"]
} -result {1 1}

test pdk-input-3.3 {record on an empty folder fails} -body {
    set d [file join [ebbtest::tmpdir] empty-kit]
    file mkdir $d
    lindex [pdktest::run record $d [file join [ebbtest::tmpdir] e.fp]] 0
} -result 1

test pdk-input-3.4 {a fingerprint file under the folder is refused and not written} -body {
    lassign [pdktest::kit] k fp
    set inside [file join $k sky130A fp.txt]
    lassign [pdktest::run record $k $inside] rc l
    list $rc [pdktest::verdict $l] [file exists $inside]
} -result {1 FAIL 0}

test pdk-input-3.5 {a missing fingerprint fails} -body {
    lassign [pdktest::kit] k fp
    lassign [pdktest::run check $k $fp] rc l
    list $rc [string equal [pdktest::last $l] "FAIL: fingerprint $fp is missing"]
} -result {1 1}

# pdktest::garble -- record, then rewrite the fingerprint with CMD applied to its lines
proc pdktest::garble {cmd} {
    lassign [kit] k fp
    run record $k $fp
    set fh [open $fp r]; set lines [split [read -nonewline $fh] \n]; close $fh
    set lines [apply [list lines $cmd] $lines]
    set fh [open $fp w]; puts $fh [join $lines \n]; close $fh
    return [run check $k $fp]
}

test pdk-input-3.6 {an empty fingerprint fails} -body {
    lindex [pdktest::garble {return {}}] 0
} -result 1

test pdk-input-3.7 {a fingerprint cut before its end line fails} -body {
    lassign [pdktest::garble {lrange $lines 0 end-3}] rc l
    list $rc [string match "FAIL: * is truncated*" [pdktest::last $l]]
} -result {1 1}

test pdk-input-3.8 {a fingerprint with one entry line dropped (end line kept) fails} -body {
    lassign [pdktest::garble {lreplace $lines 5 5}] rc l
    list $rc [string match "FAIL: * holds * entries, its header says *" [pdktest::last $l]]
} -result {1 1}

test pdk-input-3.9 {a garbled entry line fails} -body {
    lassign [pdktest::garble {lreplace $lines 4 4 "sky130A \{directory"}] rc l
    list $rc [string match "FAIL: * line 5 is garbled*" [pdktest::last $l]]
} -result {1 1}

test pdk-input-3.10 {a fingerprint with a wrong first line fails} -body {
    lassign [pdktest::garble {lreplace $lines 0 0 "# some other file"}] rc l
    list $rc [string match "FAIL: * is not a fingerprint*" [pdktest::last $l]]
} -result {1 1}

test pdk-input-3.11 {a fingerprint of another folder fails} -body {
    lassign [pdktest::kit] k1 fp1
    lassign [pdktest::kit] k2 fp2
    pdktest::run record $k1 $fp1
    lassign [pdktest::run check $k2 $fp1] rc l
    list $rc [string match "FAIL: * fingerprints *, not *" [pdktest::last $l]]
} -result {1 1}

test pdk-input-3.12 {no arguments, or an unknown mode, fails} -body {
    list [lindex [pdktest::run] 0] [lindex [pdktest::run compare a b] 0]
} -result {1 1}

test pdk-input-3.13 {an empty folder name (PDK_ROOT set but empty) fails} -body {
    lindex [pdktest::run record "" [file join [ebbtest::tmpdir] z.fp]] 0
} -result 1

file delete -force [ebbtest::tmpdir]
cleanupTests

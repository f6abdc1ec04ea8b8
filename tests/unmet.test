# unmet.test -- tests of checks/unmet.tcl, the printer of the unmet list (unmet/*.txt).
#
# Scratch unmet folders are written under build/tests/<pid>/; the expected lines are written out
# here by hand.  One case reads the project's own unmet/ folder and checks it with a parser of its
# own (a regular expression), not the printer's code.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval unmettest {
    variable tool [file join $::ebbtest::root checks unmet.tcl]
    variable n 0
}

# unmettest::run -- run the printer on DIR (no argument: its default); result {exitcode lines}
proc unmettest::run {args} {
    variable tool
    lassign [ebbtest::run [info nameofexecutable] $tool {*}$args] rc out
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc [split $out \n]]
}

# unmettest::folder -- a scratch folder holding FILES (dict name -> contents)
proc unmettest::folder {files} {
    variable n
    set d [file join [ebbtest::tmpdir] unmet-[incr n]]
    file delete -force $d
    file mkdir $d
    dict for {name text} $files {
        set fh [open [file join $d $name] w]
        fconfigure $fh -translation binary
        puts -nonewline $fh $text
        close $fh
    }
    return $d
}

test unmet-list-1.1 {two files: one list, files in name order, lines as item | reason} -body {
    set d [unmettest::folder [dict create \
        b.txt "zeta | reason z\n" \
        a.txt "alpha | reason a\nbeta | reason b\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lrange $l 1 end]
} -result {0 {{alpha | reason a} {beta | reason b} {zeta | reason z} {PASS: 3 unmet items listed}}}

test unmet-list-1.2 {comments, blank lines, CRLF and extra spaces} -body {
    set d [unmettest::folder [dict create a.txt "# comment\r\n\r\n   item one   |   its reason  \r\n\t# indented comment\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lrange $l 1 end]
} -result {0 {{item one | its reason} {PASS: 1 unmet items listed}}}

test unmet-list-1.3 {the item is what stands before the first |; the reason may hold more} -body {
    set d [unmettest::folder [dict create a.txt "x | a | b\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lindex $l 1]
} -result {0 {x | a | b}}

test unmet-list-1.4 {files not ending in .txt are not read} -body {
    set d [unmettest::folder [dict create a.txt "x | y\n" README.md "not a line of the list\n" b.txt.orig "no bar\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lrange $l 1 end]
} -result {0 {{x | y} {PASS: 1 unmet items listed}}}

test unmet-list-1.5 {the heading counts items and names the files} -body {
    set d [unmettest::folder [dict create a.txt "x | y\n" b.txt "z | w\n"]]
    lindex [unmettest::run $d] 1 0
} -result {Unmet list (2 items from a.txt, b.txt; printed, not failed):}

test unmet-list-1.6 {the project's own unmet folder prints every line and passes} -body {
    set expect {}
    foreach f [lsort [glob -directory [file join $::ebbtest::root unmet] *.txt]] {
        set fh [open $f]; set text [read $fh]; close $fh
        foreach line [split $text \n] {
            if {[regexp {^\s*$} $line] || [regexp {^\s*#} $line]} continue
            if {![regexp {^\s*([^|]*?)\s*\|\s*(.*?)\s*$} $line - item reason]} {lappend expect "BAD $line"; continue}
            lappend expect "$item | $reason"
        }
    }
    lassign [unmettest::run] rc l
    list $rc [expr {[lrange $l 1 end-1] eq $expect}] \
        [string equal [lindex $l end] "PASS: [llength $expect] unmet items listed"] [expr {[llength $expect] > 0}]
} -result {0 1 1 1}

# Malformed lines fail; every one is named; the good lines are still printed.
test unmet-bad-2.1 {a line with no |} -body {
    set d [unmettest::folder [dict create a.txt "x | y\nno bar here\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lrange $l end-1 end]
} -result {1 {{malformed: a.txt:2: no `|` (want `item | reason`): no bar here} {FAIL: 1 malformed lines in the unmet list}}}

test unmet-bad-2.2 {a line with no reason} -body {
    set d [unmettest::folder [dict create a.txt "item |\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lrange $l end-1 end]
} -result {1 {{malformed: a.txt:1: no reason after `|`: item |} {FAIL: 1 malformed lines in the unmet list}}}

test unmet-bad-2.3 {a line whose reason is blanks only} -body {
    set d [unmettest::folder [dict create a.txt "item |  \t \n"]]
    lindex [unmettest::run $d] 0
} -result 1

test unmet-bad-2.4 {a line with no item} -body {
    set d [unmettest::folder [dict create a.txt " | a reason\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lindex $l end-1]
} -result {1 {malformed: a.txt:1: no item before `|`: | a reason}}

test unmet-bad-2.5 {one malformed line in the second file among good lines: fails, good lines printed} -body {
    set d [unmettest::folder [dict create a.txt "a1 | r\na2 | r\n" b.txt "b1 | r\nb2\nb3 | r\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lrange $l 1 end]
} -result {1 {{a1 | r} {a2 | r} {b1 | r} {b3 | r} {malformed: b.txt:2: no `|` (want `item | reason`): b2} {FAIL: 1 malformed lines in the unmet list}}}

test unmet-bad-2.6 {every malformed line is named} -body {
    set d [unmettest::folder [dict create a.txt "x\ny |\n| z\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [llength [lsearch -all $l malformed:*]] [lindex $l end]
} -result {1 3 {FAIL: 3 malformed lines in the unmet list}}

# The list cannot be read: FAIL.  An empty list is said plainly.
test unmet-input-3.1 {a missing folder fails} -body {
    set d [file join [ebbtest::tmpdir] no-such-unmet]
    lassign [unmettest::run $d] rc l
    list $rc [lindex $l end]
} -result [list 1 "FAIL: unmet folder [file join [ebbtest::tmpdir] no-such-unmet] does not exist"]

test unmet-input-3.2 {a .txt entry that cannot be read (a folder) fails} -body {
    set d [unmettest::folder [dict create a.txt "x | y\n"]]
    file mkdir [file join $d b.txt]
    lassign [unmettest::run $d] rc l
    list $rc [string match "malformed: b.txt: cannot be read*" [lindex $l end-1]]
} -result {1 1}

test unmet-input-3.3 {an empty folder: the list is empty, said so, and passes} -body {
    set d [unmettest::folder {}]
    lassign [unmettest::run $d] rc l
    list $rc [string match "Unmet list: empty*" [lindex $l 0]] [lindex $l end]
} -result {0 1 {PASS: 0 unmet items listed}}

test unmet-input-3.4 {a file with comments only: empty list} -body {
    set d [unmettest::folder [dict create a.txt "# nothing yet\n"]]
    lassign [unmettest::run $d] rc l
    list $rc [lindex $l end]
} -result {0 {PASS: 0 unmet items listed}}

test unmet-input-3.5 {two arguments fail} -body {
    lindex [unmettest::run a b] 0
} -result 1

file delete -force [ebbtest::tmpdir]
cleanupTests

# unmet.test -- tests of checks/unmet.tcl, the printer of the unmet list (unmet/*.txt).
#
# Scratch unmet folders are written under build/tests/<pid>/; the expected lines are written out
# literally in this file.  One case reads the project's own unmet/ folder and checks it with a parser of its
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


# The README's session table agrees with the code and with the unmet list.
namespace eval unmettest {
    # The session example of the ebb-scan specification (paragraph "ebb-scan is a Tcl package"),
    # its command lines as written there (comments dropped).
    variable session {
        {ebb::cell sdff -drive 1 -w {mn_clk 0.36 mp_fb 0.42}}
        {ebb::extract sdff_1 -rc}
        {ebb::sim sdff_1 -corners {tt ss}}
        {ebb::tune sdff_1 -weights {delay 1 energy 0.5 area 0.3} -grid 3}
        {ebb::meta dff_1 -decades 10}
        {ebb::mtbf -tau 45.45e-12 -T0 428e-12 -tsu 51e-12 -fclk 1e9 -fdata 1e8}
        {ebb::views sdff_1}
        {make block}
    }
}

# unmettest::readme_rows -- rows {command state name} of the README's session table
proc unmettest::readme_rows {} {
    set fh [open [file join $::ebbtest::root README.md]]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| `([^`]+)` \| exists: `([^`]+)`} $line - cmd name]} {
            lappend rows [list $cmd exists $name]
        } elseif {[regexp {^\| `([^`]+)` \| not built} $line - cmd]} {
            lappend rows [list $cmd "not built" ""]
        }
    }
    return $rows
}

# unmettest::items -- every item of unmet/*.txt (parsed here, not by the printer)
proc unmettest::items {} {
    set items {}
    foreach f [glob -directory [file join $::ebbtest::root unmet] *.txt] {
        set fh [open $f]; set text [read $fh]; close $fh
        foreach line [split $text \n] {
            if {[regexp {^\s*#} $line]} continue
            if {[regexp {^\s*([^|]*?)\s*\|} $line - item]} {lappend items $item}
        }
    }
    return $items
}

# unmettest::defined -- is NAME (ebb::x or "make x") defined in lib/ebb/*.tcl or Makefile, mk/*.mk?
proc unmettest::defined {name} {
    set root $::ebbtest::root
    if {[regexp {^make (\S+)$} $name - target]} {
        set files [concat [list [file join $root Makefile]] [glob -nocomplain -directory [file join $root mk] *.mk]]
        set re "(?n)^[string map {. \\. - \\-} $target]\\s*:"
    } else {
        set files [glob -nocomplain -directory [file join $root lib ebb] *.tcl]
        set re "(?n)^\\s*proc\\s+(::)?[string map {: \\:} $name]\\s"
    }
    foreach f $files {
        set fh [open $f]; set text [read $fh]; close $fh
        if {[regexp $re $text]} {return 1}
    }
    return 0
}

test unmet-readme-4.1 {every command of the specification's session example has a row in the README table} -body {
    set cmds [lmap r [unmettest::readme_rows] {lindex $r 0}]
    lmap c $unmettest::session {expr {$c in $cmds ? "" : $c}}
} -result {{} {} {} {} {} {} {} {}}

test unmet-readme-4.2 {each row marked exists names a command defined in lib/ebb or a make target} -body {
    set bad {}
    foreach r [unmettest::readme_rows] {
        lassign $r cmd state name
        if {$state eq "exists" && ![unmettest::defined $name]} {lappend bad $name}
    }
    list [llength [lsearch -all -index 1 [unmettest::readme_rows] exists]] $bad
} -match glob -result {[1-9]* {}}

test unmet-readme-4.3 {each row marked not built is on the unmet list (its command line or its command)} -body {
    set items [unmettest::items]
    set bad {}
    foreach r [unmettest::readme_rows] {
        lassign $r cmd state
        if {$state ne "not built"} continue
        if {$cmd ni $items && [lindex $cmd 0] ni $items} {lappend bad $cmd}
    }
    list [llength [lsearch -all -index 1 [unmettest::readme_rows] "not built"]] $bad
} -match glob -result {[1-9]* {}}

test unmet-readme-4.4 {the check of a defined command finds a missing one missing} -body {
    list [unmettest::defined ebb::no_such_command] [unmettest::defined {make no-such-target}] \
        [unmettest::defined {make unmet}]
} -result {0 0 1}

file delete -force [ebbtest::tmpdir]
cleanupTests

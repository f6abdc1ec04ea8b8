# lvs.test -- extraction (ebb::extract) and the LVS gate (checks/lvs.tcl) of part `lvs`,
# and the planted faults of gates 2 and 3 (tests/faults/lvs-*.patch, sim-*.patch).
#
# lvs-extract-*  ebb::extract's arguments and output (run in Magic on a copy of the built cell)
# lvs-gate-*     the gate on a clean copy of the tree, then on its inputs removed or garbled
# lvs-fault-*    each planted fault applied to a copy of the tree, built with `make cells`
#                and judged with `make lvs`, `make rc` and, where the acceptance text asks,
#                `make func` (ngspice at tt and ss against views/dff_1.v).
# Expected answers come from the acceptance text of issue 2 and from netgen's 1 % tolerance in
# the kit's sky130A_setup.tcl ({w 0.01} {l 0.01}), not from the code under test.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval lvst {
    variable root $::ebbtest::root
    variable cell dff_1
    variable n 0
}

# lvst::verdict -- the last line of a check's output that is PASS or starts with FAIL.
proc lvst::verdict {out} {
    return [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS$|FAIL)}] end]
}
proc lvst::pf {out} {return [lindex [split [lvst::verdict $out] :] 0]}

# lvst::items -- the LVS gate's item lines: {netgen ok|FAIL property ok|FAIL port ok|FAIL}
proc lvst::items {out} {
    set d {netgen none property none port none}
    foreach l [split $out \n] {
        if {[regexp {^netgen verdict: .* (ok|FAIL)$} $l - v]} {dict set d netgen $v}
        if {[regexp {^property errors: .* (ok|FAIL)$} $l - v]} {dict set d property $v}
        if {[regexp {^port order: .* (ok|FAIL)$} $l - v]} {dict set d port $v}
    }
    return $d
}

# lvst::tree -- a copy of the tree with patches applied and the cell built in it.
proc lvst::tree {args} {
    set t [ebbtest::copy_tree {*}$args]
    lassign [ebbtest::run make -C $t BUILD=[file join $t build] cells] rc out
    if {$rc} {error "make cells failed in the copy: [string range $out end-2000 end]"}
    return $t
}
# lvst::gate -- run `make TARGET` in a tree; result {exitcode PASS|FAIL output}.
proc lvst::gate {t target} {
    lassign [ebbtest::run make -C $t BUILD=[file join $t build] $target] rc out
    return [list $rc [lvst::pf $out] $out]
}

# lvst::magic -- run Tcl lines in Magic (sky130A), every error caught; result {exitcode output}.
proc lvst::magic {body} {
    variable root
    set s [file join [ebbtest::tmpdir] m[incr lvst::n].tcl]
    set fh [open $s w]
    puts $fh "if {\[catch {\n    source [list [file join $root lib ebb extract.tcl]]\n    $body\n} err\]} {puts \"ERROR \$err\"; exit 1}\nexit 0"
    close $fh
    return [ebbtest::run magic -dnull -noconsole -rcfile $::ebbtest::magicrc $s < /dev/null]
}

# lvst::cellbuild -- a fresh build folder holding a copy of the built dff_1 (1_cell only).
proc lvst::cellbuild {} {
    variable root; variable cell; variable clean
    set b [file join [ebbtest::tmpdir] b[incr lvst::n]]
    file delete -force $b
    file mkdir [file join $b $cell]
    file copy [file join $clean build $cell 1_cell] [file join $b $cell 1_cell]
    return $b
}

# one clean copy of the tree, built once, for the extraction and gate tests
if {[catch {lvst::tree} lvst::clean]} {
    puts "lvs.test: building the clean copy failed: $lvst::clean"
    set lvst::clean [file join [ebbtest::tmpdir] no-clean-copy]
}

# ---- ebb::extract
test lvs-extract-1.1 {a bad cell name is an error naming it; nothing is written} -body {
    set b [lvst::cellbuild]
    lassign [lvst::magic "ebb::extract {dff-1} -build [list $b]"] rc out
    list $rc [regexp {ERROR ebb::extract: bad cell name "dff-1"} $out] [lsort [glob -nocomplain -tails -directory $b *]]
} -result {1 1 dff_1}
test lvs-extract-1.2 {a cell with no layout is an error naming it and the file; nothing is written} -body {
    set b [lvst::cellbuild]
    lassign [lvst::magic "ebb::extract nocell -rc -build [list $b]"] rc out
    list $rc [regexp {ERROR ebb::extract: no layout for cell "nocell": \S+nocell.mag is missing} $out] \
        [lsort [glob -nocomplain -tails -directory $b *]]
} -result {1 1 dff_1}
test lvs-extract-1.3 {an unknown argument is an error naming it; nothing is written} -body {
    set b [lvst::cellbuild]
    lassign [lvst::magic "ebb::extract dff_1 -cr -build [list $b]"] rc out
    list $rc [regexp {ERROR ebb::extract: unknown argument "-cr"} $out] \
        [lsort [glob -nocomplain -tails -directory [file join $b dff_1] *]]
} -result {1 1 1_cell}
test lvs-extract-1.4 {a garbled layout (a .mag with no shapes) is an error; no netlist is left} -body {
    set b [lvst::cellbuild]
    set fh [open [file join $b dff_1 1_cell dff_1.mag] w]
    puts $fh "magic\ntech sky130A\nmagscale 1 2\n<< end >>"
    close $fh
    lassign [lvst::magic "ebb::extract dff_1 -build [list $b]"] rc out
    list $rc [regexp {ERROR ebb::extract: Magic extracted (nothing|no device)} $out] \
        [file exists [file join $b dff_1 3_lvs dff_1.spice]]
} -result {1 1 0}
test lvs-extract-1.5 {the LVS netlist: subckt dff_1, the schematic's ports, 26 devices, .ext only in the run folder} -body {
    set b [lvst::cellbuild]
    lassign [lvst::magic "puts \"RESULT \[ebb::extract dff_1 -build [list $b]\]\""] rc out
    set f [file join $b dff_1 3_lvs dff_1.spice]
    set fh [open $f]; set t [read $fh]; close $fh
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t - name ports
    set fh [open [file join $::lvst::root cells dff_1.spice]]; set s [read $fh]; close $fh
    regexp -line {^\.subckt\s+dff_1\s+(.*)$} $s - sports
    list $rc $name [expr {[string trim $ports] eq [string trim $sports]}] [regexp -all -line {^X} $t] \
        [llength [glob -nocomplain -directory [file join $b dff_1 1_cell] *.ext]] \
        [expr {[llength [glob -nocomplain -directory [file join $b dff_1 3_lvs work] *.ext]] > 0}] \
        [regexp -all -line {^C} $t]
} -result {0 dff_1 1 26 0 1 0}

test lvs-extract-1.6 {through the package (scripts/ebb.tcl), ebb::extract -rc writes under EBB_BUILD} -body {
    set b [lvst::cellbuild]
    set s [file join [ebbtest::tmpdir] pk[incr lvst::n].tcl]
    set fh [open $s w]
    puts $fh "if {\[catch {\n    source [list [file join $::lvst::root scripts ebb.tcl]]\n    puts \"RESULT \[ebb::extract dff_1 -rc\]\"\n} err\]} {puts \"ERROR \$err\"; exit 1}\nexit 0"
    close $fh
    set old [expr {[info exists ::env(EBB_BUILD)] ? $::env(EBB_BUILD) : ""}]
    set ::env(EBB_BUILD) $b
    lassign [ebbtest::run magic -dnull -noconsole -rcfile $::ebbtest::magicrc $s < /dev/null] rc out
    if {$old eq ""} {unset ::env(EBB_BUILD)} else {set ::env(EBB_BUILD) $old}
    list $rc [regexp -line "^RESULT [file join $b dff_1 4_rc dff_1.rc.spice]\$" $out]
} -result {0 1}

# ---- the gate on the clean copy
test lvs-gate-1.1 {the clean tree passes: unique match, no property error, same port order} -body {
    lassign [lvst::gate $lvst::clean lvs] rc pf out
    list $rc $pf [lvst::items $out]
} -result {0 PASS {netgen ok property ok port ok}}

# garbled inputs: copies of the clean run's files, changed, judged by checks/lvs.tcl
proc lvst::judge {report layout schem {cell dff_1}} {
    lassign [ebbtest::run tclsh [file join $lvst::root checks lvs.tcl] $report $layout $schem $cell] rc out
    return [list $rc [lvst::pf $out] [lvst::verdict $out]]
}
proc lvst::inputs {} {
    variable clean
    set d [file join $clean build dff_1 3_lvs]
    return [list [file join $d dff_1.lvs.out] [file join $d dff_1.spice] [file join $clean cells dff_1.spice]]
}
proc lvst::garble {file how} {
    set fh [open $file]; set t [read $fh]; close $fh
    set lines [split [string trimright $t \n] \n]
    switch -- [lindex $how 0] {
        drop_last {set lines [lrange $lines 0 end-[lindex $how 1]]}
        append {lappend lines [lindex $how 1]}
        empty {set lines {}}
        keep {set lines [lsearch -all -inline -regexp $lines [lindex $how 1]]}
        map {set lines [split [string map [lindex $how 1] [join $lines \n]] \n]}
    }
    set out [file join [ebbtest::tmpdir] g[incr lvst::n]-[file tail $file]]
    set fh [open $out w]; puts -nonewline $fh [join $lines \n][expr {[llength $lines] ? "\n" : ""}]; close $fh
    return $out
}

test lvs-gate-2.1 {a missing report fails} -body {
    lassign [lvst::inputs] r l s
    lrange [lvst::judge [file join [ebbtest::tmpdir] none.out] $l $s] 0 1
} -result {1 FAIL}
test lvs-gate-2.2 {an empty report fails} -body {
    lassign [lvst::inputs] r l s
    lrange [lvst::judge [lvst::garble $r empty] $l $s] 0 1
} -result {1 FAIL}
test lvs-gate-2.3 {a report cut before its final result fails} -body {
    lassign [lvst::inputs] r l s
    lassign [lvst::judge [lvst::garble $r {drop_last 3}] $l $s] rc pf v
    list $rc $pf [string match "*no final result*" $v]
} -result {1 FAIL 1}
test lvs-gate-2.4 {a report cut right after "Circuits match uniquely." (its closing line gone) fails} -body {
    lassign [lvst::inputs] r l s
    lrange [lvst::judge [lvst::garble $r {drop_last 1}] $l $s] 0 1
} -result {1 FAIL}
test lvs-gate-2.5 {"Property errors were found." after a unique match fails} -body {
    lassign [lvst::inputs] r l s
    lassign [lvst::judge [lvst::garble $r {append "Property errors were found."}] $l $s] rc pf v
    list $rc $pf [string match "*property errors*" $v]
} -result {1 FAIL 1}
test lvs-gate-2.6 {a report whose final match is for another cell fails} -body {
    lassign [lvst::inputs] r l s
    lrange [lvst::judge [lvst::garble $r {map {"Device classes dff_1 and dff_1" "Device classes nokit and nokit"}}] $l $s] 0 1
} -result {1 FAIL}
test lvs-gate-2.7 {a missing layout netlist fails} -body {
    lassign [lvst::inputs] r l s
    lrange [lvst::judge $r [file join [ebbtest::tmpdir] none.spice] $s] 0 1
} -result {1 FAIL}
test lvs-gate-2.8 {an empty layout netlist fails} -body {
    lassign [lvst::inputs] r l s
    lassign [lvst::judge $r [lvst::garble $l empty] $s] rc pf v
    list $rc $pf [string match "*empty netlist*" $v]
} -result {1 FAIL 1}
test lvs-gate-2.9 {a layout netlist without devices fails} -body {
    lassign [lvst::inputs] r l s
    lassign [lvst::judge $r [lvst::garble $l {keep {^\.(subckt|ends)}}] $s] rc pf v
    list $rc $pf [string match "*has no devices*" $v]
} -result {1 FAIL 1}
test lvs-gate-2.10 {a missing schematic fails} -body {
    lassign [lvst::inputs] r l s
    lrange [lvst::judge $r $l [file join [ebbtest::tmpdir] none.spice]] 0 1
} -result {1 FAIL}
test lvs-gate-2.11 {a layout netlist whose ports are in another order fails on port order alone} -body {
    lassign [lvst::inputs] r l s
    lassign [lvst::judge $r [lvst::garble $l {map {".subckt dff_1 CLK D " ".subckt dff_1 D CLK "}}] $s] rc pf v
    list $rc $pf [string match "FAIL: port order differs*" $v]
} -result {1 FAIL 1}

# ---- planted faults.  Schematic side: the layout is the clean one, so `make rc` (which
# does not read the schematic) must still pass; LVS alone fails or, inside the limit, passes.
proc lvst::fault {patch {func 0}} {
    set t [lvst::tree [file join tests faults $patch]]
    lassign [lvst::gate $t lvs] rc pf out
    set r [list lvs $pf items [lvst::items $out] rc [lindex [lvst::gate $t rc] 1]]
    if {$func} {lappend r func [lindex [lvst::gate $t func] 1]}
    return $r
}
test lvs-fault-1.1 {two ports swapped in the schematic's .subckt line: LVS alone fails, on port order} -body {
    lvst::fault lvs-sch-ports.patch
} -result {lvs FAIL items {netgen ok property ok port FAIL} rc PASS}
test lvs-fault-1.2 {one device's L 1.07 % longer in the schematic: LVS alone fails, on properties} -body {
    lvst::fault lvs-sch-l-long-past.patch
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS}
test lvs-fault-1.3 {one device's L 0.93 % longer in the schematic: LVS passes} -body {
    lvst::fault lvs-sch-l-long-inside.patch
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS}
test lvs-fault-1.4 {one device's L 1.07 % shorter in the schematic: LVS alone fails} -body {
    lvst::fault lvs-sch-l-short-past.patch
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS}
test lvs-fault-1.5 {one device's L 0.94 % shorter in the schematic: LVS passes} -body {
    lvst::fault lvs-sch-l-short-inside.patch
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS}
test lvs-fault-1.6 {the clock inverter's W 1.02 % wider in the schematic: LVS alone fails} -body {
    lvst::fault lvs-sch-w-wide-past.patch
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS}
test lvs-fault-1.7 {the clock inverter's W 0.98 % wider in the schematic: LVS passes} -body {
    lvst::fault lvs-sch-w-wide-inside.patch
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS}
test lvs-fault-1.8 {the clock inverter's W 1.03 % narrower in the schematic: LVS alone fails} -body {
    lvst::fault lvs-sch-w-narrow-past.patch
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS}
test lvs-fault-1.9 {the clock inverter's W 0.99 % narrower in the schematic: LVS passes} -body {
    lvst::fault lvs-sch-w-narrow-inside.patch
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS}

# Layout side: the recipe cells/dff.tcl is patched and the cell rebuilt in the copy.
test lvs-fault-2.1 {the only contact of a node (XMmp_in_1's gate mcon) removed: LVS fails} -body {
    dict get [lvst::fault lvs-lay-contact.patch] lvs
} -result {FAIL}
test lvs-fault-2.2 {D and CLK swapped in the layout: LVS fails and the functional gate fails} -body {
    set r [lvst::fault sim-lay-swap-dclk.patch 1]
    list [dict get $r lvs] [dict get $r func]
} -result {FAIL FAIL}
test lvs-fault-2.3 {the master latch's storage node m1 cut: LVS fails and the functional gate fails} -body {
    set r [lvst::fault sim-lay-cut-m1.patch 1]
    list [dict get $r lvs] [dict get $r func]
} -result {FAIL FAIL}
test lvs-fault-2.4 {the clock inverter's pfet drawn 0.61 um (1.67 % wide): LVS alone fails} -body {
    lvst::fault lvs-lay-wclk-past.patch 1
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS func PASS}
test lvs-fault-2.5 {the clock inverter's pfet drawn 0.59 um (1.69 % narrow): LVS alone fails} -body {
    lvst::fault lvs-lay-wclk-narrow-past.patch 1
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS func PASS}

if {$::tcltest::numTests(Failed) == 0} {file delete -force [ebbtest::tmpdir]}
cleanupTests

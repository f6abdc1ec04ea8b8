# lvs.test -- extraction (ebb::extract) and the LVS gate (checks/lvs.tcl) of part `lvs`,
# and the planted faults of gates 2 and 3 (tests/faults/lvs-*.patch, sim-*.patch).
#
# lvs-extract-*  ebb::extract's arguments and output (run in Magic on a copy of the built cell)
# lvs-gate-*     the gate on a clean copy of the tree, then on its inputs removed or garbled
# lvs-tol-*      netgen's W and L tolerance, measured on one-device netlists (the arithmetic
#                the fault patches state)
# lvs-fault-*    each planted fault applied to a copy of the tree, built with `make cells`
#                and judged with `make lvs`, `make rc` and, for the drawn W cases, `make func`
#                (ngspice at tt and ss against views/dff_1.v); each checks the reason LVS
#                gives (netgen's final line, the property error with its device and value,
#                the nets or pins netgen reports, the port-order line).  The functional
#                failures of the sim-* faults are checked in tests/func.test.
# Expected answers come from the acceptance texts of issues 2 and 5, from the schematic
# cells/dff_1.spice and from netgen's 1 % tolerance in the kit's sky130A_setup.tcl
# ({w 0.01} {l 0.01}), not from the code under test.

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

# ---- netgen's tolerance, measured on one-device netlists.  The patches' headers state it:
# with {w 0.01} {l 0.01} in the kit's sky130A_setup.tcl, netgen flags a W or L when
# |a - b| / ((a + b) / 2) > 0.01 (over the mean of the two values).  Against 0.64 um the mean
# rule puts the limits at 0.64 * 1.005 / 0.995 = 0.646432 and 0.64 * 0.995 / 1.005 = 0.633632;
# against 0.15 um at 0.151508 and 0.148507.  A rule over the smaller value would fail 0.64641
# (1.0016 %) and 0.63366 (1.0005 %), which the mean rule passes (0.9981 %, 0.9956 %).
# lvst::netgen1 -- one device in each netlist, its property P = A in the first (the layout's
# place) and B in the second; result pass, FAIL (property errors) or "error: ..." (no match).
proc lvst::netgen1 {model p a b} {
    set d [file join [ebbtest::tmpdir] tol[incr lvst::n]]
    file mkdir $d
    set other [expr {$p eq "w" ? "l=0.15" : "w=0.42"}]
    foreach {f name v} [list lay.spice X0 $a sch.spice XM1 $b] {
        set fh [open [file join $d $f] w]
        puts $fh ".subckt t A B G BODY\n$name A G B BODY $model $p=$v $other\n.ends t"
        close $fh
    }
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set rep [file join $d out.txt]
    ebbtest::run netgen -batch lvs "[file join $d lay.spice] t" "[file join $d sch.spice] t" $setup $rep
    if {![file isfile $rep]} {return "error: no report"}
    set fh [open $rep]; set t [read $fh]; close $fh
    if {![regexp {Final result: Circuits match uniquely\.} $t]} {return "error: no unique match"}
    return [expr {[regexp {Property errors were found} $t] ? "FAIL" : "pass"}]
}
test lvs-tol-1.1 {netgen's W tolerance against 0.64 um is 1 % of the mean, in both orders} -body {
    set r {}
    foreach order {ls sl} {
        foreach v {0.64643 0.64644 0.63364 0.63363 0.64641 0.63366} {
            if {$order eq "ls"} {set a 0.64; set b $v} else {set a $v; set b 0.64}
            lappend r [lvst::netgen1 sky130_fd_pr__pfet_01v8_hvt w $a $b]
        }
    }
    set r
} -result {pass FAIL pass FAIL pass pass pass FAIL pass FAIL pass pass}
test lvs-tol-1.2 {netgen's L tolerance against 0.15 um is 1 % of the mean, in both orders} -body {
    set r {}
    foreach order {ls sl} {
        foreach v {0.15150 0.15151 0.14851 0.14850} {
            if {$order eq "ls"} {set a 0.15; set b $v} else {set a $v; set b 0.15}
            lappend r [lvst::netgen1 sky130_fd_pr__nfet_01v8 l $a $b]
        }
    }
    set r
} -result {pass FAIL pass FAIL pass FAIL pass FAIL}

# ---- readers of netgen's report (dff_1.lvs.out), for the reason each fault fails
# lvst::perrs -- property errors: {DEVICE PROP CIRCUIT1 CIRCUIT2} each, DEVICE as netgen names
# the schematic's instance (without its leading X: XMmp_clk_1 is Mmp_clk_1).
proc lvst::perrs {rep} {
    set r {}
    set dev ""
    foreach l [split $rep \n] {
        if {[regexp {^\S+:\S+ vs\. \S+:(\S+):$} $l - d]} {set dev $d; continue}
        if {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $l - p a b]} {
            lappend r [list $dev $p $a $b]
            continue
        }
        set dev ""
    }
    return $r
}
# lvst::nets -- the top cell's net counts {LAYOUT SCHEMATIC} and the schematic nets named in
# netgen's NET mismatch fragments.
proc lvst::nets {rep} {
    set counts {}
    foreach {- a b} [regexp -all -inline -line {^Number of nets: (\d+)[^|]*\|Number of nets: (\d+)} $rep] {
        set counts [list $a $b]
    }
    set frag {}
    set in 0
    foreach l [split $rep \n] {
        if {[string match "NET mismatches*" $l]} {set in 1; continue}
        if {$in && [string match "Netlists do not match*" $l]} {set in 0}
        if {$in && [regexp {\|Net: (\S+)} $l - n]} {lappend frag $n}
    }
    return [list $counts [lsort -unique $frag]]
}
# lvst::pins -- the top cell's pin pairs netgen marks **Mismatch**: {LAYOUT SCHEMATIC} each.
proc lvst::pins {rep} {
    set r {}
    foreach {- a b} [regexp -all -inline -line {^(\S+)\s+\|(\S+) \*\*Mismatch\*\*\s*$} $rep] {lappend r [list $a $b]}
    return $r
}
# lvst::gateonly -- inner nets (not ports) of an extracted netlist that reach gates alone: for
# each, the sorted device kinds (n or p) of its gates.  The clean dff_1 has none.
proc lvst::gateonly {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set use [dict create]
    set ports {}
    foreach l [split $t \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $l - ports]} continue
        if {![regexp {^X} $l]} continue
        lassign $l - d g s b model
        set k [expr {[string match *pfet* $model] ? "p" : "n"}]
        foreach net [list $d $s $b] {dict lappend use $net sd}
        dict lappend use $g $k
    }
    set r {}
    dict for {net u} $use {
        if {"sd" ni $u && $net ni $ports} {lappend r [lsort $u]}
    }
    return [lsort $r]
}
proc lvst::slurp {f} {
    if {![file isfile $f]} {return ""}
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

# ---- planted faults, each applied to a copy of the tree, the cell built there.  Schematic
# side: the layout is the clean one, so `make rc` (which does not read the schematic) must
# still pass; LVS alone fails or, inside the limit, passes.
# lvst::fault -- result dict: lvs PASS|FAIL, items (the gate's item lines), rc PASS|FAIL,
# func PASS|FAIL (when asked), and, not compared whole: tree, report (netgen's), out.
proc lvst::fault {patch {func 0}} {
    set t [lvst::tree [file join tests faults $patch]]
    lassign [lvst::gate $t lvs] rc pf out
    set r [list lvs $pf items [lvst::items $out] rc [lindex [lvst::gate $t rc] 1]]
    if {$func} {lappend r func [lindex [lvst::gate $t func] 1]}
    lappend r tree $t out $out report [lvst::slurp [file join $t build dff_1 3_lvs dff_1.lvs.out]]
    return $r
}
# lvst::summary -- the compared part of a fault's result, with its property errors.
proc lvst::summary {r} {
    set s [dict remove $r tree out report]
    dict set s perrs [lvst::perrs [dict get $r report]]
    return $s
}
test lvs-fault-1.1 {two ports swapped in the schematic's .subckt line: LVS alone fails, on port order} -body {
    set r [lvst::fault lvs-sch-ports.patch]
    list [lvst::summary $r] [regexp -line {^port order: extracted \{CLK D VGND VNB VPB VPWR Q\} schematic \{D CLK VGND VNB VPB VPWR Q\} FAIL$} [dict get $r out]]
} -result {{lvs FAIL items {netgen ok property ok port FAIL} rc PASS perrs {}} 1}
test lvs-fault-1.2 {XMmn_clk_1's L 0.1516 in the schematic (1.061 % of the mean): LVS alone fails, on its L} -body {
    lvst::summary [lvst::fault lvs-sch-l-long-past.patch]
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS perrs {{Mmn_clk_1 l 0.15 0.1516}}}
test lvs-fault-1.3 {XMmn_clk_1's L 0.1515 in the schematic (0.995 %): LVS passes} -body {
    lvst::summary [lvst::fault lvs-sch-l-long-inside.patch]
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS perrs {}}
test lvs-fault-1.4 {XMmn_clk_1's L 0.1485 in the schematic (1.005 %): LVS alone fails, on its L} -body {
    lvst::summary [lvst::fault lvs-sch-l-short-past.patch]
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS perrs {{Mmn_clk_1 l 0.15 0.1485}}}
test lvs-fault-1.5 {XMmn_clk_1's L 0.1486 in the schematic (0.938 %): LVS passes} -body {
    lvst::summary [lvst::fault lvs-sch-l-short-inside.patch]
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS perrs {}}
test lvs-fault-1.6 {XMmp_clk_1's W 0.6465 in the schematic (1.010 %): LVS alone fails, on its W} -body {
    lvst::summary [lvst::fault lvs-sch-w-wide-past.patch]
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS perrs {{Mmp_clk_1 w 0.64 0.6465}}}
test lvs-fault-1.7 {XMmp_clk_1's W 0.6464 in the schematic (0.995 %): LVS passes} -body {
    lvst::summary [lvst::fault lvs-sch-w-wide-inside.patch]
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS perrs {}}
test lvs-fault-1.8 {XMmp_clk_1's W 0.6336 in the schematic (1.005 %): LVS alone fails, on its W} -body {
    lvst::summary [lvst::fault lvs-sch-w-narrow-past.patch]
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS perrs {{Mmp_clk_1 w 0.64 0.6336}}}
test lvs-fault-1.9 {XMmp_clk_1's W 0.6337 in the schematic (0.989 %): LVS passes} -body {
    lvst::summary [lvst::fault lvs-sch-w-narrow-inside.patch]
} -result {lvs PASS items {netgen ok property ok port ok} rc PASS perrs {}}

# Layout side: the recipe cells/dff.tcl is patched and the cell rebuilt in the copy.
test lvs-fault-2.0 {the clean layout has no net that reaches gates alone} -body {
    lvst::gateonly [file join $lvst::clean build dff_1 3_lvs dff_1.spice]
} -result {}
test lvs-fault-2.1 {clkp's only mcon to column 4's gates removed: LVS fails, one net more, clkp split} -body {
    set r [lvst::fault lvs-lay-contact.patch]
    set rep [dict get $r report]
    list [lvst::summary $r] [regexp -line {^Final result: Netlists do not match\.$} $rep] [lvst::nets $rep] \
        [lvst::gateonly [file join [dict get $r tree] build dff_1 3_lvs dff_1.spice]]
} -result {{lvs FAIL items {netgen FAIL property ok port ok} rc PASS perrs {}} 1 {{22 21} clkp} {{n n p p}}}
test lvs-fault-2.2 {CLK and D pin shapes swapped: LVS fails on the top-level pins CLK and D; the drawn shapes are unchanged} -body {
    set r [lvst::fault sim-lay-swap-dclk.patch]
    set rep [dict get $r report]
    # the built cell against the clean one: timestamps aside, every line but the labels is the
    # same, the labels stand at the same places, and a label whose text changed is listed
    set a [split [lvst::slurp [file join $lvst::clean build dff_1 1_cell dff_1.mag]] \n]
    set b [split [lvst::slurp [file join [dict get $r tree] build dff_1 1_cell dff_1.mag]] \n]
    set same [expr {[llength $a] > 10 && [lsearch -all -inline -not -regexp $a {^(timestamp|rlabel) }] eq
                    [lsearch -all -inline -not -regexp $b {^(timestamp|rlabel) }]}]
    set la {}; set lb {}
    foreach l [lsearch -all -inline -regexp $a {^rlabel }] {dict lappend la [lrange $l 0 end-1] [lindex $l end]}
    foreach l [lsearch -all -inline -regexp $b {^rlabel }] {dict lappend lb [lrange $l 0 end-1] [lindex $l end]}
    set diffs {}
    if {[lsort [dict keys $la]] ne [lsort [dict keys $lb]]} {
        set diffs "labels at other places"
    } else {
        dict for {k v} $la {
            if {[dict get $lb $k] ne $v} {lappend diffs [list $v [dict get $lb $k]]}
        }
    }
    list [lvst::summary $r] [regexp -line {^Final result: Top level cell failed pin matching\.$} $rep] \
        [lsort [lvst::pins $rep]] $same [lsort $diffs]
} -result {{lvs FAIL items {netgen FAIL property ok port ok} rc PASS perrs {}} 1 {{CLK D} {D CLK}} 1 {{CLK D} {D CLK}}}
test lvs-fault-2.3 {the master's storage node m1 cut from the gates of I3 and T3's data devices: LVS fails, one net more, m1 split} -body {
    set r [lvst::fault sim-lay-cut-m1.patch]
    set rep [dict get $r report]
    list [lvst::summary $r] [regexp -line {^Final result: Netlists do not match\.$} $rep] [lvst::nets $rep] \
        [lvst::gateonly [file join [dict get $r tree] build dff_1 3_lvs dff_1.spice]]
} -result {{lvs FAIL items {netgen FAIL property ok port ok} rc PASS perrs {}} 1 {{22 21} m1} {{n n p p}}}
test lvs-fault-2.4 {XMmp_clk_1 drawn 0.65 um (1.550 % of the mean): LVS alone fails, on its W} -body {
    lvst::summary [lvst::fault lvs-lay-wclk-past.patch 1]
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS func PASS perrs {{Mmp_clk_1 w 0.65 0.64}}}
test lvs-fault-2.5 {XMmp_clk_1 drawn 0.63 um (1.575 % of the mean): LVS alone fails, on its W} -body {
    lvst::summary [lvst::fault lvs-lay-wclk-narrow-past.patch 1]
} -result {lvs FAIL items {netgen ok property FAIL port ok} rc PASS func PASS perrs {{Mmp_clk_1 w 0.63 0.64}}}

if {$::tcltest::numTests(Failed) == 0} {file delete -force [ebbtest::tmpdir]}
cleanupTests

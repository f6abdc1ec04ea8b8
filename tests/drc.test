# drc.test -- tests of the DRC gate (issue 2, sign-off gate 1; contexts of issue 5, item 4):
# flow/2_drc.tcl, flow/2_drc_contexts.tcl, flow/2_drc_klayout.py, checks/drc.tcl, mk/drc.mk (`make drc`,
# `make drc-run`).
#
# Contexts, in the verdict's order: tap, array, self-h (the cell beside a copy of itself, every pair of
# orientations), self-v (the cell below a copy of itself, every pair of orientations). Each test that
# reads the verdict's items reads all eight (context x tool).
#
# Inputs: near-limit met1/met2 cases made by tests/cases/drc/make_case.tcl (1.38 x 5.44 um cells of two kit
# inv_1 instances plus painted rectangles), near-limit npc cases made by tests/cases/drc/npc_case.py,
# a tapless wide case (make_case.tcl, kind far); the real dff_1 built from source in copies of the tree,
# one clean, one with tests/faults/drc-met1-spacing.patch (0.13 um) and one with
# tests/faults/drc-met1-spacing-inside.patch (0.14 um). Expected answers come from the spacing rules
# (met1 and met2 0.14 um: met1.2/met2.2 in Magic's sky130A deck, m1.2/m2.2 in the KLayout deck; npc
# 0.27 um, npc.2 in the KLayout deck), the cases' drawn geometry and which edges meet in each context
# (flow/2_drc_contexts.tcl's header), worked out in the comments below from the rules and the placements, not from the code under test; the
# planted faults' geometry is measured in their GDS by tests/cases/drc/spaces.py (KLayout, no deck).
#
# Heavy runs (make drc-run, cell builds) are started up front, at most 2 at a time, and the tests
# read their outputs. Verdict tests that damage reports work on copies of a passing run's reports.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval drctest {
    variable root $::ebbtest::root
    variable tmp [file join [ebbtest::tmpdir] drc]
    variable rc $::ebbtest::magicrc
    variable deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    variable res
    array set res {}
    variable nv 0
    # the contexts and tools in the verdict's order (held here, not read from the code under test)
    variable contexts {tap array self-h self-v}
    variable tools {magic klayout}
}
file delete -force $drctest::tmp
file mkdir $drctest::tmp

# drctest::par -- run jobs, at most 2 at a time; each job is {key dir cmd...}: the command runs in dir.
# Fills res(key) with {exitcode output}.
proc drctest::par {jobs} {
    variable res
    while {[llength $jobs]} {
        set batch [lrange $jobs 0 1]
        set jobs [lrange $jobs 2 end]
        set open {}
        foreach j $batch {
            set cmd [lassign $j key dir]
            set fh [open |[list sh -c "cd '$dir' && exec \"\$@\" 2>&1 </dev/null" sh {*}$cmd] r]
            lappend open $key $fh
        }
        foreach {key fh} $open {
            set out [read $fh]
            set code 0
            if {[catch {close $fh} msg opts]} {
                set ec [dict get $opts -errorcode]
                set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            }
            set res($key) [list $code $out]
        }
    }
}

# drctest::casejob -- a job making case NAME (kind gap|edge, GAP in 0.005 um units) as tmp/cases/NAME.gds
proc drctest::casejob {name kind gap} {
    variable tmp; variable rc; variable root
    file mkdir [file join $tmp cases]
    return [list case-$name $tmp env EBB_CASE_NAME=$name EBB_CASE_KIND=$kind EBB_CASE_GAP=$gap \
        EBB_CASE_OUT=[file join $tmp cases] magic -dnull -noconsole -rcfile $rc \
        [file join $root tests cases drc make_case.tcl]]
}

# drctest::drcjob -- a job running `make drc-run` on CELL in GDS into tmp/OUT; extra env words first.
proc drctest::drcjob {key cell gds out {envwords {}}} {
    variable tmp; variable root
    return [list $key $tmp env {*}$envwords make -s -C $root drc-run DRC_CELL=$cell DRC_GDS=$gds \
        DRC_OUT=[file join $tmp $out]]
}

# drctest::status -- the verdict's word (ok / FAIL) for CELL CTX TOOL in an output, or "none".
proc drctest::status {out cell ctx tool} {
    if {[regexp -line "^$cell $ctx $tool: (ok|FAIL)" $out - s]} {return $s}
    return none
}

# drctest::items -- the eight item words of an output, in the order tap magic, tap klayout, array magic,
# array klayout, self-h magic, self-h klayout, self-v magic, self-v klayout.
proc drctest::items {out cell} {
    variable contexts; variable tools
    set r {}
    foreach ctx $contexts {foreach tool $tools {lappend r [status $out $cell $ctx $tool]}}
    return $r
}

# drctest::want -- the eight item words expected when exactly the items in FAILS ({ctx tool} pairs) fail.
proc drctest::want {fails} {
    variable contexts; variable tools
    set r {}
    foreach ctx $contexts {foreach tool $tools {
        lappend r [expr {[list $ctx $tool] in $fails ? "FAIL" : "ok"}]
    }}
    return $r
}

# drctest::failline -- the verdict's final line expected when exactly the items in FAILS fail.
proc drctest::failline {fails} {
    variable contexts; variable tools
    set r {}
    foreach ctx $contexts {foreach tool $tools {
        if {[list $ctx $tool] in $fails} {lappend r "$ctx $tool"}
    }}
    return "FAIL: [join $r {, }]"
}

# drctest::final -- the verdict's last line (PASS or FAIL: ...).
proc drctest::final {out} {
    set last ""
    foreach l [split $out \n] {if {[regexp {^(PASS$|FAIL: )} $l]} {set last $l}}
    return $last
}

# drctest::pathwithout -- a folder of links to every command on PATH except TOOL; returns the folder.
proc drctest::pathwithout {tool} {
    variable tmp
    set d [file join $tmp path-no-$tool]
    file delete -force $d
    file mkdir $d
    foreach dir [split $::env(PATH) :] {
        if {$dir eq "" || ![file isdirectory $dir]} continue
        foreach f [glob -nocomplain -directory $dir *] {
            set t [file tail $f]
            if {$t eq $tool || [file exists [file join $d $t]] || [file type $f] eq "directory"} continue
            if {[catch {file link -symbolic [file join $d $t] $f}]} continue
        }
    }
    return $d
}

# drctest::verdict -- run checks/drc.tcl on CELL DIR; {exitcode output}
proc drctest::verdict {cell dir} {
    variable root
    return [ebbtest::run tclsh [file join $root checks drc.tcl] $cell $dir]
}

# drctest::damaged -- copy of the verdict's inputs (reports and exit-code files) of a passing run folder
# (SRC under tmp) to a new folder; returns it.
proc drctest::damaged {src} {
    variable tmp; variable nv
    set d [file join $tmp v[incr nv]]
    file delete -force $d
    file mkdir $d
    foreach f [glob -directory [file join $tmp $src] *.magic.rpt *.klayout.lyrdb *.klayout.rc magic.rc] {
        file copy $f $d
    }
    return $d
}
proc drctest::readf {p} {set fh [open $p]; set t [read $fh]; close $fh; return $t}
proc drctest::writef {p t} {set fh [open $p w]; puts -nonewline $fh $t; close $fh}
proc drctest::edit {p from to} {
    set t [readf $p]
    if {[string first $from $t] < 0} {error "edit: '$from' not in $p"}
    writef $p [string map [list $from $to] $t]
}

# ---- heavy runs, started before the tests ----
set t0 [clock milliseconds]
# Cases (0.005 um units): gap 26 = 0.13 um, 28 = 0.14 um between two met1 rectangles inside the cell;
# edge 13 = 0.065 um, 14 = 0.07 um from the right edge (mirrored copy in array and self-h: 0.13 / 0.14 um);
# left 13 / 14 from the left edge (mirrored copy in self-h only: 0.13 / 0.14 um);
# top 13 / 14: met2 below the top edge (copy upside down above it in self-v only: 0.13 / 0.14 um);
# far 3220 = the inv_1 pair 16.1 um from both edges of a 33.58 um wide cell.
drctest::par [list [drctest::casejob m1gap_26 gap 26] [drctest::casejob m1gap_28 gap 28] \
                   [drctest::casejob m1edge_13 edge 13] [drctest::casejob m1edge_14 edge 14] \
                   [drctest::casejob m1left_13 left 13] [drctest::casejob m1left_14 left 14] \
                   [drctest::casejob m2top_13 top 13] [drctest::casejob m2top_14 top 14] \
                   [drctest::casejob far_16 far 3220]]
set drctest::cases [file join $drctest::tmp cases]
# npc cases (KLayout-made): npc rectangle 0.26 / 0.27 um from the right edge (npc.2 spacing 0.27 um)
foreach g {260 270} {
    set drctest::res(case-npc_$g) [ebbtest::run klayout -b -r [file join $drctest::root tests cases drc npc_case.py] \
        -rd kit_gds=[file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] \
        -rd name=npc_$g -rd gap=$g -rd out=$drctest::cases]
}
set drctest::copies {}
set drctest::copyerr {}
foreach {k p} {clean {} fault tests/faults/drc-met1-spacing.patch inside tests/faults/drc-met1-spacing-inside.patch} {
    if {[catch {ebbtest::copy_tree {*}$p} d]} {
        dict set drctest::copyerr $k $d
    } else {
        dict set drctest::copies $k $d
    }
}
set jobs {}
foreach k {clean fault} {
    if {[dict exists $drctest::copies $k]} {
        set d [dict get $drctest::copies $k]
        lappend jobs [list dff-$k $d make -s -C $d BUILD=$d/build drc]
    }
}
lappend jobs \
    [drctest::drcjob gap26 m1gap_26 $drctest::cases/m1gap_26.gds gap26] \
    [drctest::drcjob gap28 m1gap_28 $drctest::cases/m1gap_28.gds gap28] \
    [drctest::drcjob edge13 m1edge_13 $drctest::cases/m1edge_13.gds edge13] \
    [drctest::drcjob edge14 m1edge_14 $drctest::cases/m1edge_14.gds edge14] \
    [drctest::drcjob left13 m1left_13 $drctest::cases/m1left_13.gds left13] \
    [drctest::drcjob left14 m1left_14 $drctest::cases/m1left_14.gds left14] \
    [drctest::drcjob top13 m2top_13 $drctest::cases/m2top_13.gds top13] \
    [drctest::drcjob top14 m2top_14 $drctest::cases/m2top_14.gds top14] \
    [drctest::drcjob npc260 npc_260 $drctest::cases/npc_260.gds npc260] \
    [drctest::drcjob npc270 npc_270 $drctest::cases/npc_270.gds npc270] \
    [drctest::drcjob far far_16 $drctest::cases/far_16.gds far]
if {[dict exists $drctest::copies inside]} {
    set d [dict get $drctest::copies inside]
    lappend jobs [list dff-inside $d make -s -C $d BUILD=$d/build drc]
}
lappend jobs \
    [drctest::drcjob nokl m1gap_28 $drctest::cases/m1gap_28.gds nokl [list PATH=[drctest::pathwithout klayout]]] \
    [drctest::drcjob nomagic m1gap_28 $drctest::cases/m1gap_28.gds nomagic [list PATH=[drctest::pathwithout magic]]] \
    [drctest::drcjob wrongname nosuch_cell $drctest::cases/m1gap_28.gds wrongname] \
    [drctest::drcjob kitname sky130_fd_sc_hd__dfxtp_1 $drctest::cases/m1gap_28.gds kitname] \
    [drctest::drcjob halfcell sky130_fd_sc_hd__inv_1 $drctest::cases/m1gap_28.gds halfcell]
drctest::par $jobs
# the planted faults must leave the circuit as it was: LVS of the patched copies (their cells are built)
set jobs {}
foreach k {fault inside} {
    if {[dict exists $drctest::copies $k]} {
        set d [dict get $drctest::copies $k]
        lappend jobs [list lvs-$k $d make -s -C $d BUILD=$d/build lvs]
    }
}
drctest::par $jobs
puts "drc.test: heavy runs took [expr {([clock milliseconds] - $t0) / 1000}] s"

# ---- the cases were made ----
test drc-case-0.1 {the near-limit case layouts were written} -body {
    set r {}
    foreach n {m1gap_26 m1gap_28 m1edge_13 m1edge_14 m1left_13 m1left_14 m2top_13 m2top_14 far_16 npc_260 npc_270} {
        lappend r [lindex $drctest::res(case-$n) 0] [file exists [file join $drctest::cases $n.gds]]
    }
    set r
} -result [lrepeat 11 0 1]

# ---- near-limit cases, both tools, every context ----
# Which contexts fail, worked out from flow/2_drc_contexts.tcl's header and the case geometry:
#   gap (inside the cell)        every context
#   edge (right edge, met1)      array (row A: CELL R0 | CELL MY) and self-h (R0|MY, MX|R180 pairs)
#   left (left edge, met1)       self-h alone (MY|R0, R180|MX pairs); the array puts a kit inv_1 or a tap
#                                at every left edge, or a copy's right edge (row B: MX | R0)
#   top (top edge, met2)         self-v alone (R0/MY below MX/R180); in the array every top edge meets a
#                                kit cell, the row above's bottom edge (row A R0 under row B R0), or nothing
#   npc (right edge, 4.14 um case with its inv_1 in the middle)
#                                array KLayout alone (row B: CELL R0 | inv_1, whose npc runs to its edge);
#                                Magic's deck has no npc spacing rule
test drc-limit-1.1 {met1 0.13 um apart inside the cell: every context fails in both tools} -body {
    lassign $drctest::res(gap26) code out
    list [expr {$code != 0}] [drctest::items $out m1gap_26] [string match "FAIL: *" [drctest::final $out]]
} -result [list 1 [lrepeat 8 FAIL] 1]

test drc-limit-1.2 {met1 0.13 um apart: both tools name the met1 spacing rule in every context} -body {
    set d [file join $drctest::tmp gap26]
    set r {}
    foreach ctx $drctest::contexts {
        lappend r [regexp {Metal1 spacing[^\n]*met1\.2} [drctest::readf $d/$ctx.magic.rpt]] \
                  [regexp {<category>'m1\.2'</category>} [drctest::readf $d/$ctx.klayout.lyrdb]]
    }
    set r
} -result [lrepeat 8 1]

test drc-limit-1.3 {met1 0.14 um apart inside the cell: passes both tools in every context} -body {
    lassign $drctest::res(gap28) code out
    list $code [drctest::items $out m1gap_28] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-limit-1.4 {met1 0.065 um from the right edge: only the array and self-h contexts (mirrored copy 0.13 um away) fail, in both tools} -body {
    lassign $drctest::res(edge13) code out
    list [expr {$code != 0}] [drctest::items $out m1edge_13] [drctest::final $out]
} -result {1 {ok ok FAIL FAIL FAIL FAIL ok ok} {FAIL: array magic, array klayout, self-h magic, self-h klayout}}

test drc-limit-1.5 {met1 0.07 um from the right edge (mirrored copy 0.14 um away): passes} -body {
    lassign $drctest::res(edge14) code out
    list $code [drctest::items $out m1edge_14] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-limit-1.6 {a passing run wrote verdict.txt; a failing one verdict.fail and no verdict.txt} -body {
    list [file exists $drctest::tmp/gap28/verdict.txt] [file exists $drctest::tmp/gap28/verdict.fail] \
         [file exists $drctest::tmp/gap26/verdict.txt] [file exists $drctest::tmp/gap26/verdict.fail]
} -result {1 0 0 1}

test drc-limit-1.7 {npc 0.26 um from the right edge (0.26 um from a kit inv_1's npc in the array): only the array's KLayout item fails, with npc.2} -body {
    lassign $drctest::res(npc260) code out
    list [expr {$code != 0}] [drctest::items $out npc_260] [drctest::final $out] \
        [regexp {<category>'npc\.2'</category>} [drctest::readf $drctest::tmp/npc260/array.klayout.lyrdb]]
} -result {1 {ok ok ok FAIL ok ok ok ok} {FAIL: array klayout} 1}

test drc-limit-1.8 {npc 0.27 um from the right edge: passes} -body {
    lassign $drctest::res(npc270) code out
    list $code [drctest::items $out npc_270] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-limit-1.9 {met1 0.065 um from the left edge: only self-h (a copy mirrored about the left edge, 0.13 um away) fails, in both tools, with met1.2 / m1.2} -body {
    lassign $drctest::res(left13) code out
    set d [file join $drctest::tmp left13]
    list [expr {$code != 0}] [drctest::items $out m1left_13] [drctest::final $out] \
        [regexp {met1\.2} [drctest::readf $d/self-h.magic.rpt]] \
        [regexp {<category>'m1\.2'</category>} [drctest::readf $d/self-h.klayout.lyrdb]]
} -result {1 {ok ok ok ok FAIL FAIL ok ok} {FAIL: self-h magic, self-h klayout} 1 1}

test drc-limit-1.10 {met1 0.07 um from the left edge (mirrored copy 0.14 um away): passes} -body {
    lassign $drctest::res(left14) code out
    list $code [drctest::items $out m1left_14] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-limit-1.11 {met2 0.065 um below the top edge: only self-v (a copy upside down above, 0.13 um away) fails, in both tools, with met2.2 / m2.2} -body {
    lassign $drctest::res(top13) code out
    set d [file join $drctest::tmp top13]
    list [expr {$code != 0}] [drctest::items $out m2top_13] [drctest::final $out] \
        [regexp {met2\.2} [drctest::readf $d/self-v.magic.rpt]] \
        [regexp {<category>'m2\.2'</category>} [drctest::readf $d/self-v.klayout.lyrdb]]
} -result {1 {ok ok ok ok ok ok FAIL FAIL} {FAIL: self-v magic, self-v klayout} 1 1}

test drc-limit-1.12 {met2 0.07 um below the top edge (copy upside down 0.14 um away): passes} -body {
    lassign $drctest::res(top14) code out
    list $code [drctest::items $out m2top_14] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-limit-1.13 {the self-h and self-v markers come from the pairs that put the mirrored edges together: 2 of 16 pairs (left), 4 of 16 stacks (top)} -body {
    # left: L|L with both copies the same way up = (MY,R0) and (R180,MX); top: T|T with the rectangle in
    # the same x range = lower R0 or MY under upper MX or R180 (the rectangle is centred: MY keeps its x).
    set a [drctest::readf $drctest::tmp/left13/self-h.klayout.lyrdb]
    set b [drctest::readf $drctest::tmp/top13/self-v.klayout.lyrdb]
    list [llength [regexp -all -inline {<category>'m1\.2'</category>} $a]] \
         [llength [regexp -all -inline {<category>'m2\.2'</category>} $b]]
} -result {2 4}

# ---- known traps ----
test drc-trap-2.1 {KLayout deck with no rule group set exits 0 with a report of no categories: the verdict fails, in each context} -body {
    set r {}
    foreach ctx $drctest::contexts {
        set d [drctest::damaged gap28]
        set flat [file join $drctest::tmp gap28 $ctx.flat.gds]
        file delete [file join $d $ctx.klayout.lyrdb]
        lassign [ebbtest::run klayout -b -r $drctest::deck -rd input=$flat -rd top_cell=m1gap_28__ctx_${ctx}_flat \
            -rd report=[file join $d $ctx.klayout.lyrdb] -rd thr=1] kcode
        drctest::writef [file join $d $ctx.klayout.rc] "$kcode\n"
        lassign [drctest::verdict m1gap_28 $d] code out
        lappend r [list $kcode [file exists [file join $d $ctx.klayout.lyrdb]] $code \
            [expr {[drctest::items $out m1gap_28] eq [drctest::want [list [list $ctx klayout]]]}] \
            [regexp "$ctx klayout: FAIL 0 rule categories" $out]]
    }
    set r
} -result [lrepeat 4 {0 1 1 1 1}]

test drc-trap-2.2 {a top-cell name that is not in the GDS fails the gate (Magic would load an empty cell)} -body {
    lassign $drctest::res(wrongname) code out
    list [expr {$code != 0}] [drctest::items $out nosuch_cell] \
        [regexp {cell nosuch_cell is not in} [drctest::readf $drctest::tmp/wrongname/magic.log]]
} -result [list 1 [lrepeat 8 FAIL] 1]

test drc-trap-2.3 {a kit cell name that is not in the GDS fails (Magic would load the kit's .mag)} -body {
    lassign $drctest::res(kitname) code out
    list [expr {$code != 0}] [drctest::items $out sky130_fd_sc_hd__dfxtp_1] \
        [regexp {is not in} [drctest::readf $drctest::tmp/kitname/magic.log]]
} -result [list 1 [lrepeat 8 FAIL] 1]

test drc-trap-2.4 {a cell that is in the GDS but not 5.44 um high (a kit inv_1 inside the case) fails} -body {
    lassign $drctest::res(halfcell) code out
    list [expr {$code != 0}] [drctest::items $out sky130_fd_sc_hd__inv_1]
} -result [list 1 [lrepeat 8 FAIL]]

# ---- a tool missing from PATH ----
test drc-tool-3.1 {klayout missing from PATH: the klayout items of every context fail, so the gate fails} -body {
    lassign $drctest::res(nokl) code out
    list [expr {$code != 0}] [drctest::items $out m1gap_28] [string match "FAIL: *" [drctest::final $out]]
} -result {1 {ok FAIL ok FAIL ok FAIL ok FAIL} 1}

test drc-tool-3.2 {magic missing from PATH: the gate fails in every context} -body {
    lassign $drctest::res(nomagic) code out
    list [expr {$code != 0}] [drctest::items $out m1gap_28] [string match "FAIL: *" [drctest::final $out]]
} -result [list 1 [lrepeat 8 FAIL] 1]

test drc-tool-3.3 {a layout that only Magic's deck has rules for (inv_1 pair 16.1 um from any tap, its nwell without a tap): the Magic items alone fail, with nwell.4, LU.2 and LU.3 in every context} -body {
    lassign $drctest::res(far) code out
    set r [list [expr {$code != 0}] [drctest::items $out far_16] [drctest::final $out]]
    foreach ctx $drctest::contexts {
        set m [drctest::readf $drctest::tmp/far/$ctx.magic.rpt]
        lappend r [regexp {\(nwell\.4\)} $m] [regexp {\(LU\.2\)} $m] [regexp {\(LU\.3\)} $m]
    }
    set r
} -result [concat 1 [list {FAIL ok FAIL ok FAIL ok FAIL ok}] \
    [list {FAIL: tap magic, array magic, self-h magic, self-v magic}] [lrepeat 12 1]]

# ---- the verdict on damaged reports (copies of the passing 0.14 um run) ----
test drc-verdict-4.1 {the undamaged copy passes} -body {
    lassign [drctest::verdict m1gap_28 [drctest::damaged gap28]] code out
    list $code [drctest::items $out m1gap_28] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

# Damages of one context's report or exit-code file: {number file-suffix tool action title}. Each is
# applied to each context in turn (test drc-damage-K.C: damage K, context C = 1 tap, 2 array, 3 self-h,
# 4 self-v); that context's item of that tool alone must fail.
set drctest::damages {
    1  magic.rpt      magic   delete      {missing Magic report}
    2  klayout.lyrdb  klayout delete      {missing KLayout report}
    3  klayout.lyrdb  klayout empty       {empty KLayout report}
    4  magic.rpt      magic   empty       {empty Magic report}
    5  magic.rpt      magic   garble      {Magic report with an unparsed line}
    6  klayout.lyrdb  klayout garble      {KLayout report cut in half}
    7  magic.rpt      magic   noend       {Magic report without its end line}
    8  klayout.lyrdb  klayout nocat       {KLayout report with no rule categories}
    9  klayout.lyrdb  klayout onecatless  {KLayout report with one category fewer than 236}
    10 klayout.rc     klayout delete      {no KLayout exit-code file}
    11 magic.rpt      magic   fast        {Magic report of style drc(fast)}
    12 magic.rpt      magic   nototal     {Magic report without a total line}
    13 magic.rpt      magic   content     {Magic content line with a 2.72 um high cell}
    14 klayout.lyrdb  klayout topcell     {KLayout report of another top cell}
    15 klayout.rc     klayout bad         {KLayout exit code 1}
    16 magic.rpt      magic   instances   {Magic report with one instance fewer than the context has}
    17 magic.rpt      magic   other       {Magic report of another context}
    18 klayout.lyrdb  klayout other       {KLayout report of another context}
    19 magic.rpt      magic   context     {Magic report naming another context}
}
# drctest::damage -- apply damage ACT to file P (a report or exit-code file of context CTX in folder D).
proc drctest::damage {d ctx suffix act} {
    set p [file join $d $ctx.$suffix]
    # the context whose report stands in for this one's (action other)
    set o [expr {$ctx eq "tap" ? "array" : "tap"}]
    switch $act {
        delete {file delete $p}
        empty {writef $p ""}
        garble {
            if {[string match *.rpt $p]} {
                edit $p "total 0" "something unexpected\ntotal 0"
            } else {
                set t [readf $p]
                writef $p [string range $t 0 [expr {[string length $t] / 2}]]
            }
        }
        noend {edit $p "total 0\nend" "total 0"}
        nocat {
            set t [readf $p]
            if {![regsub {<categories>.*</categories>(\s*<cells>)} $t "<categories>\n </categories>\\1" t]} {
                error "no categories block in $p"
            }
            writef $p $t
        }
        onecatless {
            set t [readf $p]
            set i [string first "<name>nwell.1</name>" $t]
            set a [string last "<category>" $t $i]
            set b [string first "</category>" $t $i]
            if {$i < 0 || $a < 0 || $b < 0} {error "no nwell.1 category in $p"}
            writef $p [string replace $t $a [expr {$b + [string length "</category>"] - 1}] ""]
        }
        bad {writef $p "1\n"}
        fast {edit $p "style drc(full)" "style drc(fast)"}
        nototal {edit $p "total 0\n" ""}
        content {
            set t [readf $p]
            if {![regsub {fixed_bbox 0 0 (\d+) 1088} $t {fixed_bbox 0 0 \1 544} t]} {error "no content line in $p"}
            writef $p $t
        }
        topcell {edit $p "<top-cell>m1gap_28__ctx_${ctx}_flat</top-cell>" "<top-cell>other</top-cell>"}
        instances {
            set t [readf $p]
            if {![regexp -line {^instances (\d+)$} $t - n]} {error "no instances line in $p"}
            writef $p [string map [list "\ninstances $n\n" "\ninstances [expr {$n - 1}]\n"] $t]
        }
        other {file copy -force [file join $d $o.$suffix] $p}
        context {edit $p "\ncontext $ctx\n" "\ncontext $o\n"}
        default {error "unknown damage $act"}
    }
}
foreach {k suffix tool act title} $drctest::damages {
    set ci 0
    foreach ctx $drctest::contexts {
        incr ci
        test drc-damage-$k.$ci "damaged input fails its item alone: $title, context $ctx" -body {
            set d [drctest::damaged gap28]
            drctest::damage $d $ctx $suffix $act
            lassign [drctest::verdict m1gap_28 $d] code out
            list $code [expr {[drctest::items $out m1gap_28] eq [drctest::want [list [list $ctx $tool]]]}] \
                [drctest::final $out]
        } -result [list 1 1 "FAIL: $ctx $tool"]
    }
}

test drc-verdict-4.11 {Magic exit code 1 (one run for every context): every Magic item fails, the KLayout items pass} -body {
    set d [drctest::damaged gap28]
    drctest::writef [file join $d magic.rc] "1\n"
    lassign [drctest::verdict m1gap_28 $d] code out
    list $code [drctest::items $out m1gap_28] [drctest::final $out]
} -result {1 {FAIL ok FAIL ok FAIL ok FAIL ok} {FAIL: tap magic, array magic, self-h magic, self-v magic}}

test drc-verdict-4.12 {no magic.rc: every Magic item fails} -body {
    set d [drctest::damaged gap28]
    file delete [file join $d magic.rc]
    lassign [drctest::verdict m1gap_28 $d] code out
    list $code [drctest::items $out m1gap_28]
} -result {1 {FAIL ok FAIL ok FAIL ok FAIL ok}}

test drc-verdict-4.20 {the verdict fails with no report folder or bad arguments} -body {
    lassign [drctest::verdict m1gap_28 [file join $drctest::tmp nowhere]] c1 o1
    lassign [ebbtest::run tclsh [file join $drctest::root checks drc.tcl]] c2 o2
    list $c1 [drctest::final $o1] $c2
} -match glob -result {1 {FAIL: no report folder*} 1}

test drc-verdict-4.21 {an empty report folder fails every item} -body {
    set d [file join $drctest::tmp empty-reports]
    file mkdir $d
    lassign [drctest::verdict m1gap_28 $d] code out
    list $code [drctest::items $out m1gap_28]
} -result [list 1 [lrepeat 8 FAIL]]

# one item alone failing (each tool, each context), the others passing: the gate fails and names it
set drctest::marker {<items>
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>CELL</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (0.54,0.8;0.54,1.4)/(0.67,1.4;0.67,0.8)</value>
   </values>
  </item>
 </items>}
# drctest::oneerror -- put one error into the TOOL report of CTX in folder D.
proc drctest::oneerror {d ctx tool} {
    variable marker
    if {$tool eq "magic"} {
        edit [file join $d $ctx.magic.rpt] "total 0" "error 108 160 134 280 Metal1 spacing < 0.14um (met1.2)\ntotal 1"
    } else {
        set p [file join $d $ctx.klayout.lyrdb]
        set t [readf $p]
        if {![regsub {<items>\s*</items>} $t [string map [list CELL m1gap_28__ctx_${ctx}_flat] $marker] t]} {
            error "no empty items block in $p"
        }
        writef $p $t
    }
}
set n 30
foreach ctx $drctest::contexts {
    foreach tool $drctest::tools {
        incr n
        test drc-verdict-4.$n "only $ctx $tool shows one error, the rest pass: FAIL naming it" -body {
            set d [drctest::damaged gap28]
            drctest::oneerror $d $ctx $tool
            lassign [drctest::verdict m1gap_28 $d] code out
            list $code [expr {[drctest::items $out m1gap_28] eq [drctest::want [list [list $ctx $tool]]]}] \
                [drctest::final $out]
        } -result [list 1 1 "FAIL: $ctx $tool"]
    }
}

test drc-verdict-4.40 {two items failing in opposite orders (magic of one context + klayout of another, and the other way round), for tap/array, tap/self-v and self-h/self-v: both named} -body {
    set r {}
    foreach {a b} {tap array array tap tap self-v self-v tap self-h self-v self-v self-h} {
        set d [drctest::damaged gap28]
        drctest::oneerror $d $a magic
        drctest::oneerror $d $b klayout
        lassign [drctest::verdict m1gap_28 $d] code out
        set fails [list [list $a magic] [list $b klayout]]
        lappend r [list $code [expr {[drctest::items $out m1gap_28] eq [drctest::want $fails]}] \
            [expr {[drctest::final $out] eq [drctest::failline $fails]}]]
    }
    set r
} -result [lrepeat 6 {1 1 1}]

test drc-verdict-4.41 {the expected final lines of 4.40, written out} -body {
    list [drctest::failline {{tap magic} {array klayout}}] [drctest::failline {{array magic} {tap klayout}}] \
         [drctest::failline {{self-v magic} {tap klayout}}] [drctest::failline {{self-h magic} {self-v klayout}}]
} -result {{FAIL: tap magic, array klayout} {FAIL: tap klayout, array magic} {FAIL: tap klayout, self-v magic} {FAIL: self-h magic, self-v klayout}}

# ---- the real cell ----
test drc-cell-5.1 {dff_1 built from source passes both tools in every context (make drc in a copy)} -body {
    if {[dict exists $drctest::copyerr clean]} {error "copy failed: [dict get $drctest::copyerr clean]"}
    lassign $drctest::res(dff-clean) code out
    list $code [drctest::items $out dff_1] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-cell-5.2 {planted fault drc-met1-spacing.patch (two met1 wires of different nets 0.13 um apart): both tools report met1.2 / m1.2 in every context, which the unpatched cell's reports do not} -body {
    if {[dict exists $drctest::copyerr fault]} {error "patch did not apply: [dict get $drctest::copyerr fault]"}
    if {[dict exists $drctest::copyerr clean]} {error "copy failed: [dict get $drctest::copyerr clean]"}
    lassign $drctest::res(dff-fault) code out
    set d [file join [dict get $drctest::copies fault] build dff_1 2_drc]
    set c [file join [dict get $drctest::copies clean] build dff_1 2_drc]
    set r [list [expr {$code != 0}] [drctest::items $out dff_1]]
    foreach ctx $drctest::contexts {
        lappend r [regexp {Metal1 spacing[^\n]*met1\.2} [drctest::readf $d/$ctx.magic.rpt]] \
            [regexp {<category>'m1\.2'</category>} [drctest::readf $d/$ctx.klayout.lyrdb]] \
            [regexp {met1\.2} [drctest::readf $c/$ctx.magic.rpt]] \
            [regexp {<category>'m1\.2'</category>} [drctest::readf $c/$ctx.klayout.lyrdb]]
    }
    set r
} -result [concat 1 [list [lrepeat 8 FAIL]] [lrepeat 4 1 1 0 0]]

test drc-cell-5.3 {drc-met1-spacing-inside.patch (the same two wires exactly 0.14 um apart): passes both tools in every context} -body {
    if {[dict exists $drctest::copyerr inside]} {error "patch did not apply: [dict get $drctest::copyerr inside]"}
    lassign $drctest::res(dff-inside) code out
    list $code [drctest::items $out dff_1] [drctest::final $out]
} -result [list 0 [lrepeat 8 ok] PASS]

test drc-cell-5.4 {drc-met1-spacing-inside.patch: no met1 spacing error in any report of either tool} -body {
    if {[dict exists $drctest::copyerr inside]} {error "patch did not apply: [dict get $drctest::copyerr inside]"}
    set d [file join [dict get $drctest::copies inside] build dff_1 2_drc]
    set r {}
    foreach ctx $drctest::contexts {
        lappend r [file exists $d/$ctx.magic.rpt] [regexp {met1\.2} [drctest::readf $d/$ctx.magic.rpt]] \
            [file exists $d/$ctx.klayout.lyrdb] [regexp {<category>'m1\.2'</category>} [drctest::readf $d/$ctx.klayout.lyrdb]]
    }
    set r
} -result [lrepeat 4 1 0 1 0]

test drc-cell-5.5 {make drc wrote the verdict for the clean dff_1 into build/dff_1/2_drc} -body {
    if {[dict exists $drctest::copyerr clean]} {error "copy failed: [dict get $drctest::copyerr clean]"}
    set d [file join [dict get $drctest::copies clean] build dff_1 2_drc]
    set r [file exists $d/verdict.txt]
    foreach ctx $drctest::contexts {lappend r [file exists $d/$ctx.magic.rpt] [file exists $d/$ctx.klayout.lyrdb]}
    set r
} -result [lrepeat 9 1]

# the planted faults' geometry, measured in their GDS (KLayout, met1 68/20, no DRC deck): the spaces under
# 0.141 um that the patched cell has and the unpatched one has not
proc drctest::spaces {k} {
    variable root
    set gds [file join [dict get $drctest::copies $k] build dff_1 1_cell dff_1.gds]
    lassign [ebbtest::run klayout -b -r [file join $root tests cases drc spaces.py] -rd gds=$gds -rd cell=dff_1 \
        -rd layer=68/20 -rd limit=141] code out
    if {$code != 0 || ![regexp -line {^count (\d+)$} $out - n]} {error "spaces.py on $gds: exit $code: $out"}
    set r [regexp -all -inline -line {^space .*$} $out]
    if {[llength $r] != $n} {error "spaces.py on $gds: $n counted, [llength $r] listed"}
    return $r
}
test drc-cell-5.6 {the patches' geometry as their headers state it: 0.13 um (fault) and 0.14 um (inside) between x = 3.065 / 3.055 and 3.195 um on y 0.855 .. 1.085 um; nothing under 0.14 um in the unpatched cell} -body {
    foreach k {clean fault inside} {
        if {![dict exists $drctest::copies $k]} {error "no $k copy: [dict get $drctest::copyerr $k]"}
    }
    set clean [drctest::spaces clean]
    set r {}
    foreach k {fault inside} {
        set new {}
        foreach s [drctest::spaces $k] {if {$s ni $clean} {lappend new $s}}
        lappend r $new
    }
    set under {}
    foreach s $clean {if {[lindex $s 1] < 140} {lappend under $s}}
    lappend r $under
} -result {{{space 130 3065 855 3195 1085}} {{space 140 3055 855 3195 1085}} {}}

test drc-cell-5.7 {the planted faults leave the circuit unchanged: make lvs passes on both patched copies} -body {
    set r {}
    foreach k {fault inside} {
        lassign $drctest::res(lvs-$k) code out
        lappend r $code [regexp -line {^PASS$} $out]
    }
    set r
} -result {0 1 0 1}

cleanupTests

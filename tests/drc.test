# drc.test -- tests of the DRC gate (issue 2, sign-off gate 1): flow/2_drc.tcl, flow/2_drc_contexts.tcl,
# flow/2_drc_klayout.py, checks/drc.tcl, mk/drc.mk (`make drc`, `make drc-run`).
#
# Inputs: near-limit met1 cases made by tests/cases/drc/make_case.tcl (1.38 x 5.44 um cells of two kit
# inv_1 instances plus painted met1 rectangles), near-limit npc cases made by tests/cases/drc/npc_case.py,
# a tapless wide case (make_case.tcl, kind far); the real dff_1 built from source in copies of the tree,
# one clean, one with tests/faults/drc-met1-spacing.patch (0.13 um) and one with
# tests/faults/drc-met1-spacing-inside.patch (0.14 um). Expected answers come from the met1
# spacing rule (0.14 um, met1.2 in Magic's sky130A deck and m1.2 in the KLayout deck) and the cases'
# drawn geometry, not from the code under test.
#
# Heavy runs (make drc-run, cell builds) are started up front, at most 2 at a time, and the tests
# read their outputs. Verdict tests that damage reports work on copies of a passing run's folder.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval drctest {
    variable root $::ebbtest::root
    variable tmp [file join [ebbtest::tmpdir] drc]
    variable rc $::ebbtest::magicrc
    variable deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    variable res
    array set res {}
    variable nv 0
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

# drctest::items -- the four item words of an output, in the order tap magic, tap klayout, array magic, array klayout.
proc drctest::items {out cell} {
    set r {}
    foreach ctx {tap array} {foreach tool {magic klayout} {lappend r [status $out $cell $ctx $tool]}}
    return $r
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

# drctest::damaged -- copy of a passing run folder (SRC under tmp) to a new folder; returns it.
proc drctest::damaged {src} {
    variable tmp; variable nv
    set d [file join $tmp v[incr nv]]
    file delete -force $d
    file copy [file join $tmp $src] $d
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
# edge 13 = 0.065 um, 14 = 0.07 um from the right edge (mirrored copy in the array: 0.13 / 0.14 um);
# far 3220 = the inv_1 pair 16.1 um from both edges of a 33.58 um wide cell.
# (npc cases: made above by tests/cases/drc/npc_case.py.)
drctest::par [list [drctest::casejob m1gap_26 gap 26] [drctest::casejob m1gap_28 gap 28] \
                   [drctest::casejob m1edge_13 edge 13] [drctest::casejob m1edge_14 edge 14] \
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
set jobs [list \
    [drctest::drcjob gap26 m1gap_26 $drctest::cases/m1gap_26.gds gap26] \
    [drctest::drcjob gap28 m1gap_28 $drctest::cases/m1gap_28.gds gap28] \
    [drctest::drcjob edge13 m1edge_13 $drctest::cases/m1edge_13.gds edge13] \
    [drctest::drcjob edge14 m1edge_14 $drctest::cases/m1edge_14.gds edge14] \
    [drctest::drcjob npc260 npc_260 $drctest::cases/npc_260.gds npc260] \
    [drctest::drcjob npc270 npc_270 $drctest::cases/npc_270.gds npc270] \
    [drctest::drcjob far far_16 $drctest::cases/far_16.gds far] \
    [drctest::drcjob nokl m1gap_28 $drctest::cases/m1gap_28.gds nokl [list PATH=[drctest::pathwithout klayout]]] \
    [drctest::drcjob nomagic m1gap_28 $drctest::cases/m1gap_28.gds nomagic [list PATH=[drctest::pathwithout magic]]] \
    [drctest::drcjob wrongname nosuch_cell $drctest::cases/m1gap_28.gds wrongname] \
    [drctest::drcjob kitname sky130_fd_sc_hd__dfxtp_1 $drctest::cases/m1gap_28.gds kitname] \
    [drctest::drcjob halfcell sky130_fd_sc_hd__inv_1 $drctest::cases/m1gap_28.gds halfcell] \
]
foreach {k d} $drctest::copies {
    lappend jobs [list dff-$k $d make -s -C $d BUILD=$d/build drc]
}
drctest::par $jobs
puts "drc.test: heavy runs took [expr {([clock milliseconds] - $t0) / 1000}] s"

# ---- the cases were made ----
test drc-case-0.1 {the near-limit case layouts were written} -body {
    set r {}
    foreach n {m1gap_26 m1gap_28 m1edge_13 m1edge_14 far_16 npc_260 npc_270} {
        lappend r [lindex $drctest::res(case-$n) 0] [file exists [file join $drctest::cases $n.gds]]
    }
    set r
} -result {0 1 0 1 0 1 0 1 0 1 0 1 0 1}

# ---- near-limit cases, both tools, both contexts ----
test drc-limit-1.1 {met1 0.13 um apart inside the cell: every context fails in both tools} -body {
    lassign $drctest::res(gap26) code out
    list [expr {$code != 0}] [drctest::items $out m1gap_26] [string match "FAIL: *" [drctest::final $out]]
} -result {1 {FAIL FAIL FAIL FAIL} 1}

test drc-limit-1.2 {met1 0.13 um apart: both tools name the met1 spacing rule} -body {
    set d [file join $drctest::tmp gap26]
    list [regexp {Metal1 spacing[^\n]*met1\.2} [drctest::readf $d/tap.magic.rpt]] \
         [regexp {<category>'m1\.2'</category>} [drctest::readf $d/tap.klayout.lyrdb]]
} -result {1 1}

test drc-limit-1.3 {met1 0.14 um apart inside the cell: passes both tools in both contexts} -body {
    lassign $drctest::res(gap28) code out
    list $code [drctest::items $out m1gap_28] [drctest::final $out]
} -result {0 {ok ok ok ok} PASS}

test drc-limit-1.4 {met1 0.065 um from the right edge: only the array context (mirrored copy 0.13 um away) fails, in both tools} -body {
    lassign $drctest::res(edge13) code out
    list [expr {$code != 0}] [drctest::items $out m1edge_13] [drctest::final $out]
} -result {1 {ok ok FAIL FAIL} {FAIL: array magic, array klayout}}

test drc-limit-1.5 {met1 0.07 um from the right edge (mirrored copy 0.14 um away): passes} -body {
    lassign $drctest::res(edge14) code out
    list $code [drctest::items $out m1edge_14] [drctest::final $out]
} -result {0 {ok ok ok ok} PASS}

test drc-limit-1.6 {a passing run wrote verdict.txt; a failing one verdict.fail and no verdict.txt} -body {
    list [file exists $drctest::tmp/gap28/verdict.txt] [file exists $drctest::tmp/gap28/verdict.fail] \
         [file exists $drctest::tmp/gap26/verdict.txt] [file exists $drctest::tmp/gap26/verdict.fail]
} -result {1 0 0 1}

test drc-limit-1.7 {npc 0.26 um from the right edge (0.26 um from a kit inv_1's npc in the array): only the array's KLayout item fails, with npc.2} -body {
    lassign $drctest::res(npc260) code out
    list [expr {$code != 0}] [drctest::items $out npc_260] [drctest::final $out] \
        [regexp {<category>'npc\.2'</category>} [drctest::readf $drctest::tmp/npc260/array.klayout.lyrdb]]
} -result {1 {ok ok ok FAIL} {FAIL: array klayout} 1}

test drc-limit-1.8 {npc 0.27 um from the right edge: passes} -body {
    lassign $drctest::res(npc270) code out
    list $code [drctest::items $out npc_270] [drctest::final $out]
} -result {0 {ok ok ok ok} PASS}

# ---- known traps ----
test drc-trap-2.1 {KLayout deck with no rule group set exits 0 with a report of no categories: the verdict fails} -body {
    set d [drctest::damaged gap28]
    set flat [file join $d tap.flat.gds]
    file delete [file join $d tap.klayout.lyrdb]
    lassign [ebbtest::run klayout -b -r $drctest::deck -rd input=$flat -rd top_cell=m1gap_28__ctx_tap_flat \
        -rd report=[file join $d tap.klayout.lyrdb] -rd thr=1] kcode
    drctest::writef [file join $d tap.klayout.rc] "$kcode\n"
    lassign [drctest::verdict m1gap_28 $d] code out
    list $kcode [file exists [file join $d tap.klayout.lyrdb]] $code [drctest::items $out m1gap_28] \
        [regexp {tap klayout: FAIL 0 rule categories} $out]
} -result {0 1 1 {ok FAIL ok ok} 1}

test drc-trap-2.2 {a top-cell name that is not in the GDS fails the gate (Magic would load an empty cell)} -body {
    lassign $drctest::res(wrongname) code out
    list [expr {$code != 0}] [drctest::items $out nosuch_cell] \
        [regexp {cell nosuch_cell is not in} [drctest::readf $drctest::tmp/wrongname/magic.log]]
} -result {1 {FAIL FAIL FAIL FAIL} 1}

test drc-trap-2.3 {a kit cell name that is not in the GDS fails (Magic would load the kit's .mag)} -body {
    lassign $drctest::res(kitname) code out
    list [expr {$code != 0}] [drctest::items $out sky130_fd_sc_hd__dfxtp_1] \
        [regexp {is not in} [drctest::readf $drctest::tmp/kitname/magic.log]]
} -result {1 {FAIL FAIL FAIL FAIL} 1}

test drc-trap-2.4 {a cell that is in the GDS but not 5.44 um high (a kit inv_1 inside the case) fails} -body {
    lassign $drctest::res(halfcell) code out
    list [expr {$code != 0}] [drctest::items $out sky130_fd_sc_hd__inv_1]
} -result {1 {FAIL FAIL FAIL FAIL}}

# ---- a tool missing from PATH ----
test drc-tool-3.1 {klayout missing from PATH: the klayout items fail, so the gate fails} -body {
    lassign $drctest::res(nokl) code out
    list [expr {$code != 0}] [drctest::items $out m1gap_28] [string match "FAIL: *" [drctest::final $out]]
} -result {1 {ok FAIL ok FAIL} 1}

test drc-tool-3.2 {magic missing from PATH: the gate fails} -body {
    lassign $drctest::res(nomagic) code out
    list [expr {$code != 0}] [drctest::items $out m1gap_28] [string match "FAIL: *" [drctest::final $out]]
} -result {1 {FAIL FAIL FAIL FAIL} 1}

test drc-tool-3.3 {a layout that only Magic's deck has rules for (inv_1 pair 16.1 um from any tap, its nwell without a tap): the Magic items alone fail, with nwell.4, LU.2 and LU.3} -body {
    lassign $drctest::res(far) code out
    set m [drctest::readf $drctest::tmp/far/tap.magic.rpt]
    list [expr {$code != 0}] [drctest::items $out far_16] [drctest::final $out] \
        [regexp {\(nwell\.4\)} $m] [regexp {\(LU\.2\)} $m] [regexp {\(LU\.3\)} $m]
} -result {1 {FAIL ok FAIL ok} {FAIL: tap magic, array magic} 1 1 1}

# ---- the verdict on damaged reports (copies of the passing 0.14 um run) ----
test drc-verdict-4.1 {the undamaged copy passes} -body {
    lassign [drctest::verdict m1gap_28 [drctest::damaged gap28]] code out
    list $code [drctest::final $out]
} -result {0 PASS}

# one item damaged at a time: {file action}
set drctest::damages {
    4.2  {tap.magic.rpt delete}        {missing Magic report}
    4.3  {array.klayout.lyrdb delete}  {missing KLayout report}
    4.4  {tap.klayout.lyrdb empty}     {empty KLayout report}
    4.5  {array.magic.rpt empty}       {empty Magic report}
    4.6  {tap.magic.rpt garble}        {Magic report with an unparsed line}
    4.7  {array.klayout.lyrdb garble}  {KLayout report cut in half}
    4.8  {tap.magic.rpt noend}         {Magic report without its end line}
    4.9  {array.klayout.lyrdb nocat}   {KLayout report with no rule categories}
    4.10 {tap.klayout.lyrdb onecatless} {KLayout report with one category fewer than 236}
    4.11 {magic.rc bad}                {Magic exit code 1}
    4.12 {array.klayout.rc delete}     {no KLayout exit-code file}
    4.13 {tap.magic.rpt fast}          {Magic report of style drc(fast)}
    4.14 {array.magic.rpt nototal}     {Magic report without a total line}
    4.15 {tap.magic.rpt content}       {Magic content line with a 2.72 um high cell}
    4.16 {tap.klayout.lyrdb topcell}   {KLayout report of another top cell}
}
foreach {n what title} $drctest::damages {
    test drc-verdict-$n "damaged input fails: $title" -body {
        lassign $what f act
        set d [drctest::damaged gap28]
        set p [file join $d $f]
        switch $act {
            delete {file delete $p}
            empty {drctest::writef $p ""}
            garble {
                if {[string match *.rpt $f]} {
                    drctest::edit $p "total 0" "something unexpected\ntotal 0"
                } else {
                    set t [drctest::readf $p]
                    drctest::writef $p [string range $t 0 [expr {[string length $t] / 2}]]
                }
            }
            noend {drctest::edit $p "total 0\nend" "total 0"}
            nocat {
                set t [drctest::readf $p]
                regsub {<categories>.*</categories>(\s*<cells>)} $t "<categories>\n </categories>\\1" t
                drctest::writef $p $t
            }
            onecatless {
                set t [drctest::readf $p]
                set i [string first "<name>nwell.1</name>" $t]
                set a [string last "<category>" $t $i]
                set b [string first "</category>" $t $i]
                if {$i < 0 || $a < 0 || $b < 0} {error "no nwell.1 category in $p"}
                drctest::writef $p [string replace $t $a [expr {$b + [string length "</category>"] - 1}] ""]
            }
            bad {drctest::writef $p "1\n"}
            fast {drctest::edit $p "style drc(full)" "style drc(fast)"}
            nototal {drctest::edit $p "total 0\n" ""}
            content {
                set t [drctest::readf $p]
                regsub {fixed_bbox 0 0 (\d+) 1088} $t {fixed_bbox 0 0 \1 544} t
                drctest::writef $p $t
            }
            topcell {drctest::edit $p "<top-cell>m1gap_28__ctx_tap_flat</top-cell>" "<top-cell>other</top-cell>"}
        }
        lassign [drctest::verdict m1gap_28 $d] code out
        list [expr {$code != 0}] [string match "FAIL: *" [drctest::final $out]] \
            [expr {[llength [lsearch -all [drctest::items $out m1gap_28] FAIL]] >= 1}]
    } -result {1 1 1}
}

test drc-verdict-4.20 {the verdict fails with no report folder or bad arguments} -body {
    lassign [drctest::verdict m1gap_28 [file join $drctest::tmp nowhere]] c1 o1
    lassign [ebbtest::run tclsh [file join $drctest::root checks drc.tcl]] c2 o2
    list $c1 [drctest::final $o1] $c2
} -match glob -result {1 {FAIL: no report folder*} 1}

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
set n 30
foreach ctx {tap array} {
    foreach tool {magic klayout} {
        incr n
        test drc-verdict-4.$n "only $ctx $tool shows one error, the rest pass: FAIL naming it" -body {
            set d [drctest::damaged gap28]
            if {$tool eq "magic"} {
                drctest::edit [file join $d $ctx.magic.rpt] "total 0" \
                    "error 108 160 134 280 Metal1 spacing < 0.14um (met1.2)\ntotal 1"
            } else {
                set p [file join $d $ctx.klayout.lyrdb]
                set t [drctest::readf $p]
                if {![regsub {<items>\s*</items>} $t [string map [list CELL m1gap_28__ctx_${ctx}_flat] $drctest::marker] t]} {
                    error "no empty items block in $p"
                }
                drctest::writef $p $t
            }
            lassign [drctest::verdict m1gap_28 $d] code out
            set want {}
            foreach c {tap array} {foreach tl {magic klayout} {
                lappend want [expr {$c eq $ctx && $tl eq $tool ? "FAIL" : "ok"}]
            }}
            list $code [expr {[drctest::items $out m1gap_28] eq $want}] [drctest::final $out]
        } -result [list 1 1 "FAIL: $ctx $tool"]
    }
}

test drc-verdict-4.40 {two items failing in opposite orders (tap magic + array klayout, array magic + tap klayout): both named} -body {
    set r {}
    foreach {a b} {tap array array tap} {
        set d [drctest::damaged gap28]
        drctest::edit [file join $d $a.magic.rpt] "total 0" "error 0 0 2 2 x (y)\ntotal 1"
        set p [file join $d $b.klayout.lyrdb]
        set t [drctest::readf $p]
        regsub {<items>\s*</items>} $t [string map [list CELL m1gap_28__ctx_${b}_flat] $drctest::marker] t
        drctest::writef $p $t
        lassign [drctest::verdict m1gap_28 $d] code out
        lappend r $code [drctest::final $out]
    }
    set r
} -result {1 {FAIL: tap magic, array klayout} 1 {FAIL: tap klayout, array magic}}

# ---- the real cell ----
test drc-cell-5.1 {dff_1 built from source passes both tools in both contexts (make drc in a copy)} -body {
    if {[dict exists $drctest::copyerr clean]} {error "copy failed: [dict get $drctest::copyerr clean]"}
    lassign $drctest::res(dff-clean) code out
    list $code [drctest::items $out dff_1] [drctest::final $out]
} -result {0 {ok ok ok ok} PASS}

test drc-cell-5.2 {planted fault drc-met1-spacing.patch (two met1 wires of different nets 0.13 um apart): both tools fail it} -body {
    if {[dict exists $drctest::copyerr fault]} {error "patch did not apply: [dict get $drctest::copyerr fault]"}
    lassign $drctest::res(dff-fault) code out
    set d [file join [dict get $drctest::copies fault] build dff_1 2_drc]
    list [expr {$code != 0}] [drctest::items $out dff_1] \
        [regexp {met1\.2} [drctest::readf $d/tap.magic.rpt]] \
        [regexp {<category>'m1\.2'</category>} [drctest::readf $d/tap.klayout.lyrdb]]
} -result {1 {FAIL FAIL FAIL FAIL} 1 1}

test drc-cell-5.3 {drc-met1-spacing-inside.patch (the same two wires exactly 0.14 um apart): passes both tools in both contexts} -body {
    if {[dict exists $drctest::copyerr inside]} {error "patch did not apply: [dict get $drctest::copyerr inside]"}
    lassign $drctest::res(dff-inside) code out
    list $code [drctest::items $out dff_1] [drctest::final $out]
} -result {0 {ok ok ok ok} PASS}

test drc-cell-5.4 {drc-met1-spacing-inside.patch: no met1 spacing error in any report of either tool} -body {
    if {[dict exists $drctest::copyerr inside]} {error "patch did not apply: [dict get $drctest::copyerr inside]"}
    set d [file join [dict get $drctest::copies inside] build dff_1 2_drc]
    set r {}
    foreach ctx {tap array} {
        lappend r [file exists $d/$ctx.magic.rpt] [regexp {met1\.2} [drctest::readf $d/$ctx.magic.rpt]] \
            [file exists $d/$ctx.klayout.lyrdb] [regexp {<category>'m1\.2'</category>} [drctest::readf $d/$ctx.klayout.lyrdb]]
    }
    set r
} -result {1 0 1 0 1 0 1 0}

test drc-cell-5.5 {make drc wrote the verdict for the clean dff_1 into build/dff_1/2_drc} -body {
    if {[dict exists $drctest::copyerr clean]} {error "copy failed: [dict get $drctest::copyerr clean]"}
    set d [file join [dict get $drctest::copies clean] build dff_1 2_drc]
    list [file exists $d/verdict.txt] [file exists $d/tap.magic.rpt] [file exists $d/array.klayout.lyrdb]
} -result {1 1 1}

cleanupTests

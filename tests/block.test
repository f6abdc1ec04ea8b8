# block.test -- tests of the block gate (issue 2, sign-off gate 7): mk/block.mk (`make block`,
# `make block-run`), block/dff_block/* (config.mk, pdn.tcl, post_pdn.tcl, signoff_or.tcl, sta.tcl,
# merge_prep.py, magic_drc.tcl, magic_ext.tcl, netgen_lvs.tcl, spec.yaml, constraint.sdc),
# block/check_block.tcl and block/check_spec.tcl.
#
# Inputs: the outputs of `make block` in build/block (make test runs `make -k all` first; a missing
# build/block fails the tests that read it); copies of its reports, damaged here; GDS files edited
# here with KLayout (two met1 rectangles in the die margin 0.13 um and 0.14 um apart; the kit's tap
# cells removed); a copy of the tree with tests/faults/block-no-pdn-fix.patch, run through
# `make block-run` (about 1.5 minutes).  Expected answers come from the rules (met1 spacing 0.14 um,
# the sky130 latch-up rules that need taps), from the values written in the cases, and from the
# count of dff_1 instances in block/dff_block/dff_block.v; not from the code under test.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval blocktest {
    variable root $::ebbtest::root
    variable out [file join $root build block]
    variable tmp [file join [ebbtest::tmpdir] block]
    variable check [file join $root block check_block.tcl]
    variable checkspec [file join $root block check_spec.tcl]
    variable src [file join $root block dff_block]
    variable kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    variable rc $::ebbtest::magicrc
    variable n 0
}
file delete -force $blocktest::tmp
file mkdir $blocktest::tmp

# The number of dff_1 instances written in the block's source, counted here.
set blocktest::ndff 0
catch {
    set fh [open [file join $blocktest::src dff_block.v]]
    foreach line [split [read $fh] \n] { if {[regexp {^\s*dff_1\s+\w+\s*\(} $line]} {incr blocktest::ndff} }
    close $fh
}

# ---------------------------------------------------------------- helpers
# ebbtest::run's output, without the line that Tcl's exec adds after a non-zero exit.
proc blocktest::clean {text} {
    return [string trim [regsub -all -line {^child process exited abnormally$} $text {}]]
}
proc blocktest::rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc blocktest::wr {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }
# A fresh scratch folder.
proc blocktest::dir {name} { variable tmp; variable n; set d [file join $tmp [incr n]-$name]; file mkdir $d; return $d }
# Run check_block.tcl GATE ARGS: returns {exitcode lastline}.
proc blocktest::gate {args} {
    variable check
    lassign [ebbtest::run tclsh $check {*}$args] code text
    return [list $code [lindex [split [clean $text] \n] end]]
}
proc blocktest::verdict {args} { return [lindex [gate {*}$args] 1] }
# PASS/FAIL word only.
proc blocktest::word {args} {
    lassign [gate {*}$args] code line
    set w [lindex [split $line :] 0]
    # The exit code must agree with the printed verdict.
    if {($w eq "PASS") != ($code == 0)} {return "inconsistent($code,$line)"}
    return $w
}
# A copy of a real report of build/block, with text replacements (pairs); fails if a pattern is absent.
proc blocktest::damaged {rel name args} {
    variable out
    set t [rd [file join $out $rel]]
    foreach {re sub} $args {
        set k [regsub -all -line -- $re $t $sub t]
        if {$k == 0} {error "pattern '$re' not found in $rel"}
    }
    return [wr [file join [dir $name] [file tail $rel]] $t]
}
# The section of a check_block "all" output for one gate: its verdict line.
proc blocktest::section {text gate} {
    set lines [split $text \n]
    set i [lsearch -exact $lines "== $gate"]
    if {$i < 0} {return none}
    for {incr i} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string match "== *" $l]} {return none}
        if {$l eq "PASS" || [string match "FAIL*" $l]} {return [lindex [split $l :] 0]}
    }
    return none
}
proc blocktest::klayout {script args} {
    set a {}
    foreach {k v} $args {lappend a -rd $k=$v}
    return [ebbtest::run klayout -b -r $script {*}$a]
}
# Run the KLayout deck (all three groups) on GDS with top cell TOP; returns the report path.
proc blocktest::deck {gds top name} {
    variable deck
    set d [dir $name]
    set r [file join $d klayout.lyrdb]
    ebbtest::run klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$r -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
    return $r
}
# Run block/dff_block/magic_drc.tcl on GDS; returns {exitcode reportpath}.
proc blocktest::mdrc {gds top name} {
    variable rc; variable src
    set d [dir $name]
    set code [lindex [ebbtest::run env EBB_GDS=$gds EBB_TOP=$top EBB_OUT=$d magic -dnull -noconsole -rcfile $rc \
        [file join $src magic_drc.tcl] </dev/null] 0]
    return [list $code [file join $d magic_drc.rpt]]
}
# Count of markers of one category in a KLayout report (-1 when the report is missing).
proc blocktest::markers {lyrdb {cat ""}} {
    if {![file exists $lyrdb]} {return -1}
    set t [rd $lyrdb]
    if {$cat eq ""} {return [llength [regexp -all -inline {<item>} $t]]}
    return [llength [regexp -all -inline "<category>'?[string map {. \\.} $cat]'?</category>" $t]]
}
proc blocktest::mtotal {rpt} {
    if {![file exists $rpt] || ![regexp -line {^total (\d+)$} [rd $rpt] - t]} {return -1}
    return $t
}
proc blocktest::mwhy {rpt pat} {
    if {![file exists $rpt]} {return -1}
    set s 0
    foreach {- n w} [regexp -all -inline -line {^error (\d+) (.*)$} [rd $rpt]] { if {[string match $pat $w]} {incr s $n} }
    return $s
}

set blocktest::gds [file join $blocktest::out drc dff_block.signoff.gds]

# ---------------------------------------------------------------- the run of make block
test block-flow-1.1 {make block left a verdict, and it is PASS} -body {
    set v [file join $blocktest::out verdict.txt]
    if {![file exists $v]} {
        set f [file join $blocktest::out verdict.fail]
        return [expr {[file exists $f] ? "failed: [lindex [split [string trim [blocktest::rd $f]] \n] end]" : "no verdict"}]
    }
    lindex [split [string trim [blocktest::rd $v]] \n] end
} -result PASS

test block-flow-1.2 {the block's source writes out at least 12 dff_1 flops (8-bit shift register, 4-bit counter)} -body {
    expr {$blocktest::ndff >= 12}
} -result 1

test block-flow-1.3 {every flop of the routed netlist is dff_1: no kit flop or latch (kit Liberty read here)} -body {
    set lib [blocktest::rd $blocktest::kitlib]
    # Kit cells with an ff or latch group, found here with a different reading from check_block.tcl:
    # split the Liberty at each cell( and look in each part.
    set seq {}
    foreach chunk [lrange [split [string map {"cell (" "\x01"} $lib] "\x01"] 1 end] {
        if {[regexp {^"?(\w+)"?\s*\)} $chunk - name] && [regexp {\m(ff|latch)\s*\(} $chunk]} {lappend seq $name}
    }
    set v [blocktest::rd [file join $blocktest::out orfs results sky130hd dff_block base 6_final.v]]
    set bad {}; set ndff 0
    foreach line [split $v \n] {
        if {[regexp {^\s*(\w+)\s+\S+\s*\(} $line - m]} {
            if {$m in $seq} {lappend bad $m}
            if {$m eq "dff_1"} {incr ndff}
        }
    }
    list [expr {[llength $seq] > 10}] $bad [expr {$ndff == $blocktest::ndff}]
} -result {1 {} 1}

test block-flow-1.4 {the flow ran with the double-height site as ADDITIONAL_SITES and hid/restored the rows for pdngen} -body {
    set log [blocktest::rd [file join $blocktest::out orfs logs sky130hd dff_block base 2_4_floorplan_pdn.log]]
    set fl [blocktest::rd [file join $blocktest::out orfs logs sky130hd dff_block base 2_1_floorplan.log]]
    list [regexp {Added \d+ rows of \d+ site ebbdbl} $fl] [regexp {hid (\d+) double-height rows} $log - a] [regexp {restored (\d+) double-height rows} $log - b] [expr {[info exists a] && [info exists b] && $a == $b && $a > 0}]
} -result {1 1 1 1}

test block-flow-1.5 {rows after the flow: the ebbdbl rows sit on even unithd rows with the same orientation, 0.46 x 5.44 pitch} -body {
    set rows {}
    foreach {- s x y o} [regexp -all -inline -line {^row \S+ site (\S+) x (\S+) y (\S+) orient (\S+) sites \d+$} [blocktest::rd [file join $blocktest::out signoff rows.rpt]]] {
        dict lappend rows $s [list $x $y $o]
    }
    set unit [lsort -integer -index 1 [dict get $rows unithd]]
    set dbl [dict get $rows ebbdbl]
    set y0 [lindex $unit 0 1]
    set bad {}
    foreach r $dbl {
        lassign $r x y o
        set k [expr {($y - $y0) / 2720}]
        set u [lsearch -inline -index 1 $unit $y]
        if {($y - $y0) % 5440 != 0 || $u eq "" || [lindex $u 0] != $x} {lappend bad $r}
    }
    list [expr {[llength $dbl] == [llength $unit] / 2}] $bad
} -result {1 {}}

# ---------------------------------------------------------------- planted fault: the pdn fix removed
# A copy of the tree with the fault runs `make block-run` with the same views as build/block.
set blocktest::fault_out ""
proc blocktest::fault_run {} {
    variable out; variable fault_out
    if {$fault_out ne ""} {return $fault_out}
    set inputs [rd [file join $out inputs.txt]]
    set vars {}
    foreach line [split [string trim $inputs] \n] {
        if {![regexp {^(EBB_\w+)=(\S+)$} $line - k v]} {error "inputs.txt: unparsed line '$line'"}
        lappend vars $k=$v
    }
    set copy [ebbtest::copy_tree tests/faults/block-no-pdn-fix.patch]
    set bo [file join $copy build block]
    lassign [ebbtest::run make -s -C $copy block-run BUILD=[file join $copy build] BLOCK_OUT=$bo {*}$vars] code text
    set fault_out [list $code $text $bo]
    return $fault_out
}

test block-fault-1.1 {block-no-pdn-fix.patch (rail fix removed): the flow still routes, block LVS fails, make fails} -body {
    lassign [blocktest::fault_run] code text bo
    list [expr {$code != 0}] [string trim [blocktest::rd [file join $bo orfs.rc]]] [blocktest::section $text lvs] \
        [file exists [file join $bo verdict.txt]]
} -result {1 0 FAIL 0}

test block-fault-1.2 {block-no-pdn-fix.patch: the layout's VDD and VSS are one net (the short that LVS finds)} -body {
    lassign [blocktest::fault_run] code text bo
    set sp [blocktest::rd [file join $bo lvs dff_block.spice]]
    regexp -line {^\.subckt dff_block (.*)$} $sp - ports
    list [expr {"VSS" in $ports}] [expr {"VDD" in $ports}]
} -result {1 0}

test block-fault-1.3 {the same gate on the unpatched block: LVS passes (so the fault alone made it fail)} -body {
    set t [blocktest::rd [expr {[file exists [file join $blocktest::out verdict.txt]] ? [file join $blocktest::out verdict.txt] : [file join $blocktest::out verdict.fail]}]]
    blocktest::section $t lvs
} -result PASS

test block-fault-1.4 {the patch is a deliberate test bug and names itself so in its first line} -body {
    set t [blocktest::rd [file join $blocktest::root tests faults block-no-pdn-fix.patch]]
    string match -nocase "*deliberate test bug*" [lindex [split $t \n] 0]
} -result 1

# ---------------------------------------------------------------- KLayout DRC gate
test block-drc-1.1 {KLayout report of the block: categories, top cell, 0 markers -> PASS} -body {
    blocktest::word klayout [file join $blocktest::out drc klayout.lyrdb] dff_block
} -result PASS

test block-drc-1.2 {KLayout gate: missing report -> FAIL} -body {
    blocktest::word klayout [file join [blocktest::dir kl-missing] klayout.lyrdb] dff_block
} -result FAIL

test block-drc-1.3 {KLayout gate: report with no rule categories (as the deck writes when no group is set) -> FAIL} -body {
    set t [blocktest::rd [file join $blocktest::out drc klayout.lyrdb]]
    if {![regsub {<categories>.*</categories>} $t "<categories>\n </categories>" t]} {error "no categories section"}
    blocktest::word klayout [blocktest::wr [file join [blocktest::dir kl-nocat] k.lyrdb] $t] dff_block
} -result FAIL

test block-drc-1.4 {KLayout gate: one marker -> FAIL; the same report without it -> PASS (limit 0)} -body {
    set t [blocktest::rd [file join $blocktest::out drc klayout.lyrdb]]
    set t [regsub -all {<item>.*?</item>} $t {}]
    regsub {<items>.*</items>|<items/>} $t {<items>
 </items>} t0
    set one [string map {"<items>" "<items>\n  <item>\n   <tags/>\n   <category>'m1.2'</category>\n   <cell>dff_block</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (1,1;1,2)|(1.13,2;1.13,1)</value>\n   </values>\n  </item>"} $t0]
    list [blocktest::word klayout [blocktest::wr [file join [blocktest::dir kl0] k.lyrdb] $t0] dff_block] \
         [blocktest::word klayout [blocktest::wr [file join [blocktest::dir kl1] k.lyrdb] $one] dff_block]
} -result {PASS FAIL}

test block-drc-1.5 {KLayout gate: report of another top cell -> FAIL} -body {
    blocktest::word klayout [blocktest::damaged drc/klayout.lyrdb kl-top {<top-cell>dff_block</top-cell>} {<top-cell>nokit_block</top-cell>}] dff_block
} -result FAIL

# Near-limit geometry: two met1 rectangles in the die margin (x 1-2 um, y 1-2.5 um), GAP apart.
set blocktest::addm1 [blocktest::wr [file join $blocktest::tmp addm1.py] {
import klayout.db as db
ly = db.Layout(); ly.read(gds)
top = ly.cell(topname)
li = ly.layer(68, 20)
g = float(gap)
top.shapes(li).insert(db.DBox(1.0, 1.0, 1.5, 2.5))
top.shapes(li).insert(db.DBox(1.5 + g, 1.0, 2.0 + g, 2.5))
ly.write(out)
}]
proc blocktest::m1case {gap} {
    variable addm1; variable gds
    set d [dir m1-$gap]
    set o [file join $d m1.gds]
    klayout $addm1 gds $gds topname dff_block gap $gap out $o
    return $o
}

test block-drc-2.1 {met1 spacing 0.13 um added to the block: KLayout m1.2 and Magic met1 spacing each gain markers; 0.14 um adds none} -body {
    set base_k [blocktest::markers [blocktest::deck $blocktest::gds dff_block k-base] m1.2]
    set r {}
    foreach gap {0.13 0.14} {
        set g [blocktest::m1case $gap]
        lappend r [expr {[blocktest::markers [blocktest::deck $g dff_block k-$gap] m1.2] - $base_k}]
        lassign [blocktest::mdrc $g dff_block m-$gap] code rpt
        lappend r [expr {[blocktest::mwhy $rpt "*etal1 spacing*"] > 0}]
    }
    list $base_k {*}$r
} -result {0 1 1 0 0}

test block-drc-2.2 {met1 0.13 um case: both tools' gates FAIL on it; 0.14 um case: the added shapes change neither count} -body {
    set g13 [blocktest::m1case 0.13]
    set g14 [blocktest::m1case 0.14]
    set k13 [blocktest::deck $g13 dff_block k13]
    set k14 [blocktest::deck $g14 dff_block k14]
    lassign [blocktest::mdrc $g13 dff_block m13] - m13
    lassign [blocktest::mdrc $g14 dff_block m14] - m14
    list [blocktest::word klayout $k13 dff_block] [blocktest::word magic $m13 dff_block] \
        [expr {[blocktest::markers $k14] == [blocktest::markers [file join $blocktest::out drc klayout.lyrdb]]}] \
        [expr {[blocktest::mtotal $m14] == [blocktest::mtotal [file join $blocktest::out drc magic_drc.rpt]]}]
} -result {FAIL FAIL 1 1}

test block-drc-3.1 {Magic gate on the block: drc(full) on the flattened block, total 0 -> PASS} -body {
    blocktest::word magic [file join $blocktest::out drc magic_drc.rpt] dff_block
} -result PASS

test block-drc-3.2 {Magic DRC on a missing GDS: the script exits non-zero, writes no report, the gate FAILs} -body {
    lassign [blocktest::mdrc [file join $blocktest::tmp nosuch.gds] dff_block m-missing] code rpt
    list [expr {$code != 0}] [file exists $rpt] [blocktest::word magic $rpt dff_block]
} -result {1 0 FAIL}

test block-drc-3.3 {Magic DRC with a top cell that is not in the GDS (nokit_block): non-zero exit, no report} -body {
    lassign [blocktest::mdrc $blocktest::gds nokit_block m-notop] code rpt
    list [expr {$code != 0}] [file exists $rpt]
} -result {1 0}

test block-drc-3.4 {Magic gate: total 1 -> FAIL, total 0 -> PASS; no total line -> FAIL; two totals -> FAIL} -body {
    set base [regsub -all -line {^(error .*|  at .*)$\n?} [blocktest::rd [file join $blocktest::out drc magic_drc.rpt]] {}]
    set base [regsub -line {^total \d+$} $base {total 0}]
    set d [blocktest::dir mtot]
    list [blocktest::word magic [blocktest::wr $d/t0.rpt $base] dff_block] \
         [blocktest::word magic [blocktest::wr $d/t1.rpt [regsub -line {^total 0$} $base "error 1 Metal1 spacing < 0.14um (met1.2)\ntotal 1"]] dff_block] \
         [blocktest::word magic [blocktest::wr $d/tn.rpt [regsub -line {^total 0$} $base {}]] dff_block] \
         [blocktest::word magic [blocktest::wr $d/t2.rpt "$base\ntotal 0\n"] dff_block]
} -result {PASS FAIL FAIL FAIL}

test block-drc-3.5 {double-height rows are tapped only by the unithd rows' taps: with the kit's taps removed Magic finds latch-up errors} -body {
    set py [blocktest::wr [file join $blocktest::tmp rmcell.py] {
import klayout.db as db
ly = db.Layout(); ly.read(gds)
top = ly.cell(topname)
for inst in list(top.each_inst()):
    if inst.cell.name == cellname:
        inst.delete()
ly.write(out)
}]
    set o [file join [blocktest::dir notap] notap.gds]
    blocktest::klayout $py gds $blocktest::gds topname dff_block cellname sky130_fd_sc_hd__tapvpwrvgnd_1 out $o
    lassign [blocktest::mdrc $o dff_block m-notap] code rpt
    list [expr {[blocktest::mwhy $rpt "*(LU.2)*"] > 0}] [expr {[blocktest::mwhy $rpt "*(LU.3)*"] > 0}] [blocktest::word magic $rpt dff_block]
} -result {1 1 FAIL}

test block-drc-3.6 {the two DRC tools: one tool alone failing fails the block verdict, on either side} -body {
    # A copy of build/block's report files; the two DRC reports made clean (KLayout's items and
    # Magic's errors removed), then one of them damaged.
    set r {}
    foreach bad {none klayout magic} {
        set d [blocktest::dir one-$bad]
        foreach rel {orfs.rc signoff/openroad.rc signoff/power.rpt signoff/placement.rpt signoff/rows.rpt signoff/spec.rc
                     drc/merge.rc drc/merge.rpt signoff/sta.rc signoff/sta.rpt drc/klayout.rc drc/klayout.lyrdb drc/magic.rc
                     drc/magic_drc.rpt lvs/magic.rc lvs/netgen.rc lvs/lvs.rpt lvs/netgen.log} {
            file mkdir [file dirname [file join $d $rel]]
            file copy [file join $blocktest::out $rel] [file join $d $rel]
        }
        file mkdir [file join $d orfs results sky130hd dff_block base]
        file copy [file join $blocktest::out orfs results sky130hd dff_block base 6_final.v] [file join $d orfs results sky130hd dff_block base]
        set kl [regsub -all {<item>.*?</item>} [blocktest::rd $d/drc/klayout.lyrdb] {}]
        set mg [regsub -line {^total \d+$} [regsub -all -line {^(error .*|  at .*)$\n?} [blocktest::rd $d/drc/magic_drc.rpt] {}] {total 0}]
        if {$bad eq "klayout"} {
            regsub {<items>.*</items>|<items/>} $kl "<items>\n  <item>\n   <category>'m1.2'</category>\n   <cell>dff_block</cell>\n  </item>\n </items>" kl
        } elseif {$bad eq "magic"} {
            set mg [regsub -line {^total 0$} $mg "error 1 Metal1 spacing < 0.14um (met1.2)\ntotal 1"]
        }
        blocktest::wr $d/drc/klayout.lyrdb $kl
        blocktest::wr $d/drc/magic_drc.rpt $mg
        lassign [ebbtest::run tclsh $blocktest::check all $d dff_block $blocktest::ndff $blocktest::kitlib [file join $blocktest::src dff_block.v] ebbdbl] code text
        set text [blocktest::clean $text]
        set last [lindex [split $text \n] end]
        # overall: FAIL when a damaged tool fails (whatever the other gates say)
        lappend r [blocktest::section $text klayout] [blocktest::section $text magic_drc] \
            [expr {$bad eq "none" ? "-" : [expr {$code != 0 && [string match "FAIL*" $last]}]}]
    }
    set r
} -result {PASS PASS - FAIL PASS 1 PASS FAIL 1}

# ---------------------------------------------------------------- merged GDS
test block-merge-1.1 {the merged GDS holds dff_block alone at the top and the dff_1 layout equal to the cell's GDS, once per flop} -body {
    blocktest::word merge [file join $blocktest::out drc merge.rpt] $blocktest::ndff
} -result PASS

test block-merge-1.2 {merge gate: a missing merged GDS makes merge_prep.py exit non-zero and the gate FAIL} -body {
    set d [blocktest::dir merge-missing]
    lassign [blocktest::klayout [file join $blocktest::src merge_prep.py] merged [file join $d nosuch.gds] top dff_block \
        dff_gds [file join $d nosuch_dff.gds] out [file join $d o.gds] report [file join $d merge.rpt]] code
    list [expr {$code != 0}] [blocktest::word merge [file join $d merge.rpt] $blocktest::ndff]
} -result {1 FAIL}

test block-merge-1.3 {merge gate: dff_1 in the merged GDS differs from the input (a layer count off by one) -> FAIL; count one short -> FAIL} -body {
    set t [blocktest::rd [file join $blocktest::out drc merge.rpt]]
    regexp -line {^dff_1_in_merged (\d+)/(\d+):(\d+)} $t - l d c
    set d1 [blocktest::dir mg1]
    set a [regsub -line {^dff_1_in_merged (\d+)/(\d+):(\d+)} $t "dff_1_in_merged $l/$d:[expr {$c + 1}]"]
    set b [regsub -line {^dff_1_instances \d+$} $t "dff_1_instances [expr {$blocktest::ndff - 1}]"]
    list [blocktest::word merge [blocktest::wr $d1/a.rpt $a] $blocktest::ndff] [blocktest::word merge [blocktest::wr $d1/b.rpt $b] $blocktest::ndff]
} -result {FAIL FAIL}

# ---------------------------------------------------------------- LVS gate
test block-lvs-1.1 {LVS of the block: match uniquely, no property errors, dff_1 compared at transistor level -> PASS} -body {
    blocktest::word lvs [file join $blocktest::out lvs lvs.rpt] [file join $blocktest::out lvs netgen.log] dff_block
} -result PASS

test block-lvs-1.2 {LVS gate: missing report -> FAIL; missing log -> FAIL} -body {
    set d [blocktest::dir lvs-missing]
    list [blocktest::word lvs $d/lvs.rpt [file join $blocktest::out lvs netgen.log] dff_block] \
         [blocktest::word lvs [file join $blocktest::out lvs lvs.rpt] $d/netgen.log dff_block]
} -result {FAIL FAIL}

test block-lvs-1.3 {LVS gate: "Property errors were found." above a "match uniquely" -> FAIL} -body {
    set r [blocktest::damaged lvs/lvs.rpt lvs-prop {^(Device classes dff_1 and dff_1 are equivalent\.)$} "Property errors were found.\n\\1"]
    blocktest::word lvs $r [file join $blocktest::out lvs netgen.log] dff_block
} -result FAIL

test block-lvs-1.4 {LVS gate: dff_1 flattened as unmatched (compared only as devices of the top) -> FAIL} -body {
    set r [blocktest::damaged lvs/lvs.rpt lvs-flat {^Device classes dff_1 and dff_1 are equivalent\.$} "Flattening unmatched subcell dff_1 in circuit dff_block (1)(12 instances)"]
    blocktest::word lvs $r [file join $blocktest::out lvs netgen.log] dff_block
} -result FAIL

test block-lvs-1.5 {LVS gate: final result other than "Circuits match uniquely." -> FAIL; log without a final result -> FAIL} -body {
    # netgen writes "Final result:" and its verdict on the next line
    set a [blocktest::damaged lvs/netgen.log lvs-final {^Circuits match uniquely\.$} {Netlists do not match.}]
    set b [blocktest::damaged lvs/netgen.log lvs-nofinal {^Final result:.*$} {}]
    list [blocktest::word lvs [file join $blocktest::out lvs lvs.rpt] $a dff_block] [blocktest::word lvs [file join $blocktest::out lvs lvs.rpt] $b dff_block]
} -result {FAIL FAIL}

test block-lvs-1.6 {LVS run on an empty layout netlist: netgen finds no match and the gate FAILs} -body {
    set d [blocktest::dir lvs-empty]
    blocktest::wr $d/empty.spice "* empty\n"
    ebbtest::run env EBB_LAYOUT=$d/empty.spice \
        EBB_KIT_SPICE=[file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        EBB_DFF_SPICE=[file join $blocktest::root cells dff_1.spice] EBB_PWR_V=[file join $blocktest::out signoff dff_block.pwr.v] \
        EBB_SETUP=[file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl] EBB_REPORT=$d/lvs.rpt \
        sh -c "netgen -batch source [file join $blocktest::src netgen_lvs.tcl] > $d/netgen.log 2>&1"
    blocktest::word lvs $d/lvs.rpt $d/netgen.log dff_block
} -result FAIL

# ---------------------------------------------------------------- timing gate (OpenSTA, tt)
test block-sta-1.1 {OpenSTA at tt: setup and hold met, no slew/cap/fanout violation, every dff_1 data pin timed -> PASS} -body {
    blocktest::word sta [file join $blocktest::out signoff sta.rpt] $blocktest::ndff
} -result PASS

test block-sta-1.2 {STA gate: missing report -> FAIL; report without its setup line -> FAIL} -body {
    list [blocktest::word sta [file join [blocktest::dir sta-missing] sta.rpt] $blocktest::ndff] \
         [blocktest::word sta [blocktest::damaged signoff/sta.rpt sta-noline {^ebb-sta setup_slack_ns .*$} {}] $blocktest::ndff]
} -result {FAIL FAIL}

# A report made from the real one with the worst figures and endpoint lines replaced.
proc blocktest::stacase {name setup hold eps} {
    set t [blocktest::rd [file join $blocktest::out signoff sta.rpt]]
    set t [regsub -all -line {^ebb-sta endpoint .*$\n?} $t {}]
    set t [regsub -line {^ebb-sta setup_slack_ns .*$} $t "ebb-sta setup_slack_ns $setup"]
    set t [regsub -line {^ebb-sta hold_slack_ns .*$} $t "ebb-sta hold_slack_ns $hold"]
    set lines {}
    set k 0
    foreach e $eps { lassign $e s h; lappend lines "ebb-sta endpoint x_[incr k]/D setup_slack_ns $s hold_slack_ns $h" }
    set t [regsub -line {^(ebb-sta dff_1_data_pins .*)$} $t "[join $lines \n]\n\\1"]
    return [blocktest::wr [file join [blocktest::dir sta-$name] sta.rpt] $t]
}
proc blocktest::eps {n s h} { set r {}; for {set i 0} {$i < $n} {incr i} {lappend r [list $s $h]}; return $r }

test block-sta-2.1 {STA gate limit 0 on each side: setup -0.0001 FAIL, 0.0000 PASS; hold -0.0001 FAIL, 0.0000 PASS} -body {
    set n $blocktest::ndff
    list [blocktest::word sta [blocktest::stacase s- -0.0001 1.0 [blocktest::eps $n 1.0 1.0]] $n] \
         [blocktest::word sta [blocktest::stacase s0 0.0000 1.0 [blocktest::eps $n 1.0 1.0]] $n] \
         [blocktest::word sta [blocktest::stacase h- 1.0 -0.0001 [blocktest::eps $n 1.0 1.0]] $n] \
         [blocktest::word sta [blocktest::stacase h0 1.0 0.0000 [blocktest::eps $n 1.0 1.0]] $n]
} -result {FAIL PASS FAIL PASS}

test block-sta-2.2 {STA gate: one endpoint alone negative, first or last of the list, setup or hold -> FAIL} -body {
    set n $blocktest::ndff
    set ok [blocktest::eps [expr {$n - 1}] 1.0 1.0]
    list [blocktest::word sta [blocktest::stacase e1 1.0 1.0 [linsert $ok 0 {-0.001 1.0}]] $n] \
         [blocktest::word sta [blocktest::stacase e2 1.0 1.0 [linsert $ok end {-0.001 1.0}]] $n] \
         [blocktest::word sta [blocktest::stacase e3 1.0 1.0 [linsert $ok 0 {1.0 -0.001}]] $n] \
         [blocktest::word sta [blocktest::stacase e4 1.0 1.0 [linsert $ok end {1.0 -0.001}]] $n]
} -result {FAIL FAIL FAIL FAIL}

test block-sta-2.3 {STA gate: one slew, capacitance or fanout violation -> FAIL; one dff_1 data pin untimed -> FAIL; one fewer timed pin -> FAIL} -body {
    set r {}
    foreach k {max_slew_violations max_capacitance_violations max_fanout_violations untimed_dff_1_data_pins} {
        lappend r [blocktest::word sta [blocktest::damaged signoff/sta.rpt sta-$k "^ebb-sta $k 0\$" "ebb-sta $k 1"] $blocktest::ndff]
    }
    lappend r [blocktest::word sta [blocktest::damaged signoff/sta.rpt sta-pins {^ebb-sta dff_1_data_pins \d+$} "ebb-sta dff_1_data_pins [expr {$blocktest::ndff - 1}]"] $blocktest::ndff]
} -result {FAIL FAIL FAIL FAIL FAIL}

test block-sta-2.4 {STA gate: a slack that is not a number -> FAIL} -body {
    blocktest::word sta [blocktest::damaged signoff/sta.rpt sta-nan {^ebb-sta hold_slack_ns .*$} {ebb-sta hold_slack_ns INF}] $blocktest::ndff
} -result FAIL

test block-sta-2.5 {the worst slack that STA reports is the least of the endpoint slacks it lists (both kinds)} -body {
    set t [blocktest::rd [file join $blocktest::out signoff sta.rpt]]
    regexp -line {^ebb-sta setup_slack_ns (\S+)$} $t - ws
    regexp -line {^ebb-sta hold_slack_ns (\S+)$} $t - wh
    set s {}; set h {}
    foreach {- p a b} [regexp -all -inline -line {^ebb-sta endpoint (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$} $t] {lappend s $a; lappend h $b}
    # Outputs are endpoints too, so the worst may be lower than every dff_1 pin's; never higher.
    list [expr {$ws <= [tcl::mathfunc::min {*}$s] + 1e-4}] [expr {$wh <= [tcl::mathfunc::min {*}$h] + 1e-4}]
} -result {1 1}

# ---------------------------------------------------------------- placement and power
test block-place-1.1 {check_placement passed; every dff_1 is on an ebbdbl row, in one of its orientations -> PASS} -body {
    blocktest::word placement [file join $blocktest::out signoff placement.rpt] [file join $blocktest::out signoff rows.rpt] ebbdbl
} -result PASS

test block-place-1.2 {placement gate: check_placement failed -> FAIL; missing rows report -> FAIL; an unparsed line -> FAIL} -body {
    set a [blocktest::damaged signoff/placement.rpt pl-fail {^PLACEMENT PASS$} {PLACEMENT FAIL}]
    set b [blocktest::damaged signoff/rows.rpt pl-garble {^(row .*)$} {\1 extra}]
    list [blocktest::word placement $a [file join $blocktest::out signoff rows.rpt] ebbdbl] \
         [blocktest::word placement [file join $blocktest::out signoff placement.rpt] [file join [blocktest::dir pl-missing] rows.rpt] ebbdbl] \
         [blocktest::word placement [file join $blocktest::out signoff placement.rpt] $b ebbdbl]
} -result {FAIL FAIL FAIL}

test block-place-1.3 {placement gate: one dff_1 moved one unithd row up (odd row) -> FAIL; one flipped against its row -> FAIL} -body {
    set t [blocktest::rd [file join $blocktest::out signoff rows.rpt]]
    regexp -line {^inst (\S+) master dff_1 x (\S+) y (\S+) orient (\S+) status (\S+)$} $t line n x y o st
    set up [string map [list $line "inst $n master dff_1 x $x y [expr {$y + 2720}] orient $o status $st"] $t]
    set fo [dict get {R0 MX MX R0 MY R180 R180 MY} $o]
    set fl [string map [list $line "inst $n master dff_1 x $x y $y orient $fo status $st"] $t]
    set p [file join $blocktest::out signoff placement.rpt]
    set d [blocktest::dir pl-move]
    list [blocktest::word placement $p [blocktest::wr $d/up.rpt $up] ebbdbl] [blocktest::word placement $p [blocktest::wr $d/fl.rpt $fl] ebbdbl]
} -result {FAIL FAIL}

test block-power-1.1 {check_power_grid on VDD and VSS of the routed block -> PASS; one net failing -> FAIL} -body {
    set r [file join $blocktest::out signoff power.rpt]
    list [blocktest::word power $r] [blocktest::word power [blocktest::damaged signoff/power.rpt pw {^power VSS PASS} {power VSS FAIL PSM-0069}]] \
        [blocktest::word power [blocktest::damaged signoff/power.rpt pw2 {^power VDD PASS} {power VDD FAIL PSM-0069}]]
} -result {PASS FAIL FAIL}

# ---------------------------------------------------------------- flops gate
test block-flops-1.1 {flops gate: a kit dfxtp_1 added to the routed netlist -> FAIL; one dff_1 removed -> FAIL; the real netlist -> PASS} -body {
    set v [file join $blocktest::out orfs results sky130hd dff_block base 6_final.v]
    set t [blocktest::rd $v]
    regexp -line {^\s*dff_1 (\S+) \(} $t - one
    set d [blocktest::dir flops]
    set a [string map [list "endmodule" " sky130_fd_sc_hd__dfxtp_1 nokit_ff (.CLK(clk), .D(din), .Q());\nendmodule"] $t]
    set b [regsub -line "^\\s*dff_1 $one \\(" $t " sky130_fd_sc_hd__buf_1 $one ("]
    list [blocktest::word flops $v $blocktest::kitlib [file join $blocktest::src dff_block.v]] \
         [blocktest::word flops [blocktest::wr $d/a.v $a] $blocktest::kitlib [file join $blocktest::src dff_block.v]] \
         [blocktest::word flops [blocktest::wr $d/b.v $b] $blocktest::kitlib [file join $blocktest::src dff_block.v]] \
         [blocktest::word flops $v [file join $d nosuch.lib] [file join $blocktest::src dff_block.v]]
} -result {PASS FAIL FAIL FAIL}

# ---------------------------------------------------------------- the specification file
proc blocktest::spec {args} {
    variable checkspec
    lassign [ebbtest::run tclsh $checkspec {*}$args] code text
    set w [lindex [split [lindex [split [clean $text] \n] end] :] 0]
    if {($w eq "PASS") != ($code == 0)} {return "inconsistent"}
    return $w
}
set blocktest::sdc [file join $blocktest::src constraint.sdc]
set blocktest::yaml [file join $blocktest::src spec.yaml]
set blocktest::starpt [file join $blocktest::out signoff sta.rpt]
set blocktest::rcxrpt [file join $blocktest::out signoff rcx.rpt]

test block-spec-1.1 {the SDC, derates, limits and corner-RC pairs equal what spec.yaml states} -body {
    blocktest::spec $blocktest::yaml $blocktest::sdc $blocktest::starpt $blocktest::rcxrpt
} -result PASS

test block-spec-1.2 {values read here from both files, by a third reading (regexps): period, derates, limits agree} -body {
    set s [blocktest::rd $blocktest::sdc]
    set y [blocktest::rd $blocktest::yaml]
    regexp -line {^create_clock .*-period\s+(\S+)} $s - p1
    regexp -line {^\s+period:\s*(\S+)} $y - p2
    regexp -line {^set_timing_derate -early (\S+)} $s - e1
    regexp -line {^\s+early:\s*(\S+)} $y - e2
    regexp -line {^set_timing_derate -late (\S+)} $s - l1
    regexp -line {^\s+late:\s*(\S+)} $y - l2
    regexp -line {^set_max_transition (\S+)} $s - t1
    regexp -line {^\s+max_transition:\s*(\S+)} $y - t2
    regexp -line {^set_max_fanout (\S+)} $s - f1
    regexp -line {^\s+max_fanout:\s*(\S+)} $y - f2
    regexp -line {^set_max_capacitance (\S+)} $s - c1
    regexp -line {^\s+max_capacitance:\s*(\S+)} $y - c2
    list [expr {$p1 == $p2}] [expr {$e1 == $e2}] [expr {$l1 == $l2}] [expr {$t1 == $t2}] [expr {$f1 == $f2}] [expr {$c1 == $c2}]
} -result {1 1 1 1 1 1}

proc blocktest::sdcvariant {name re sub} {
    variable sdc
    set t [rd $sdc]
    if {[regsub -line -- $re $t $sub t] == 0} {error "no '$re' in the SDC"}
    return [wr [file join [dir spec-$name] constraint.sdc] $t]
}
proc blocktest::yamlvariant {name re sub} {
    variable yaml
    set t [rd $yaml]
    if {[regsub -line -- $re $t $sub t] == 0} {error "no '$re' in spec.yaml"}
    return [wr [file join [dir spec-$name] spec.yaml] $t]
}

test block-spec-2.1 {period 10.001 in the SDC -> FAIL; in the spec instead -> FAIL} -body {
    list [blocktest::spec $blocktest::yaml [blocktest::sdcvariant p1 {-period 10\.0 } {-period 10.001 }] $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec [blocktest::yamlvariant p2 {^(\s+period:) 10\.0$} {\1 10.001}] $blocktest::sdc $blocktest::starpt $blocktest::rcxrpt]
} -result {FAIL FAIL}

test block-spec-2.2 {derates: late 1.06 in the SDC -> FAIL; early and late swapped -> FAIL; a derate missing from the SDC -> FAIL} -body {
    set sw [blocktest::rd $blocktest::sdc]
    set sw [string map {"-early 0.95" "-early X" "-late 1.05" "-late 0.95"} $sw]
    set sw [string map {"-early X" "-early 1.05"} $sw]
    list [blocktest::spec $blocktest::yaml [blocktest::sdcvariant d1 {-late 1\.05$} {-late 1.06}] $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml [blocktest::wr [file join [blocktest::dir spec-sw] c.sdc] $sw] $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml [blocktest::sdcvariant d3 {^set_timing_derate -early .*$} {}] $blocktest::starpt $blocktest::rcxrpt]
} -result {FAIL FAIL FAIL}

test block-spec-2.3 {limits: max_transition 1.51 -> FAIL; max_fanout missing from the spec -> FAIL; max_capacitance missing from the SDC -> FAIL} -body {
    list [blocktest::spec $blocktest::yaml [blocktest::sdcvariant l1 {^set_max_transition 1\.5 } {set_max_transition 1.51 }] $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec [blocktest::yamlvariant l2 {^\s+max_fanout:.*$} {}] $blocktest::sdc $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml [blocktest::sdcvariant l3 {^set_max_capacitance .*$} {}] $blocktest::starpt $blocktest::rcxrpt]
} -result {FAIL FAIL FAIL}

test block-spec-2.4 {an SDC command the check does not know (set_false_path) -> FAIL; an unknown option -> FAIL} -body {
    list [blocktest::spec $blocktest::yaml [blocktest::sdcvariant u1 {^(set_max_fanout .*)$} "\\1\nset_false_path -from \[get_ports clr\]"] $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml [blocktest::sdcvariant u2 {^set_timing_derate -late 1\.05$} {set_timing_derate -late -cell_delay 1.05}] $blocktest::starpt $blocktest::rcxrpt]
} -result {FAIL FAIL}

test block-spec-2.5 {corner-RC pairs: STA read an ss Liberty for tt -> FAIL; another rules file -> FAIL; another model index -> FAIL; SPEF of another corner -> FAIL} -body {
    set a [blocktest::damaged signoff/sta.rpt cr1 {^(ebb-sta liberty tt \S*)sky130_fd_sc_hd__tt_025C_1v80\.lib$} {\1sky130_fd_sc_hd__ss_100C_1v60.lib}]
    set b [blocktest::damaged signoff/rcx.rpt cr2 {rules \S+} {rules /nokit/other.rules}]
    set c [blocktest::damaged signoff/rcx.rpt cr3 {model_index 0} {model_index 1}]
    set e [blocktest::damaged signoff/sta.rpt cr4 {^ebb-sta spef tt (\S+)$} {ebb-sta spef tt /nokit/other.spef}]
    list [blocktest::spec $blocktest::yaml $blocktest::sdc $a $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml $blocktest::sdc $blocktest::starpt $b] \
         [blocktest::spec $blocktest::yaml $blocktest::sdc $blocktest::starpt $c] \
         [blocktest::spec $blocktest::yaml $blocktest::sdc $e $blocktest::rcxrpt]
} -result {FAIL FAIL FAIL FAIL}

test block-spec-2.6 {missing spec, missing SDC, missing STA report -> FAIL} -body {
    set d [blocktest::dir spec-missing]
    list [blocktest::spec $d/spec.yaml $blocktest::sdc $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml $d/c.sdc $blocktest::starpt $blocktest::rcxrpt] \
         [blocktest::spec $blocktest::yaml $blocktest::sdc $d/sta.rpt $blocktest::rcxrpt]
} -result {FAIL FAIL FAIL}

test block-spec-2.7 {the flow and the sign-off read the same SDC file} -body {
    set cfg [blocktest::rd [file join $blocktest::src config.mk]]
    set st [blocktest::rd $blocktest::starpt]
    list [regexp -line {^export SDC_FILE\s*=\s*\$\(EBB_BLOCK_DIR\)/constraint\.sdc$} $cfg] \
        [regexp -line "^ebb-sta sdc [string map {. \\.} $blocktest::sdc]\$" $st]
} -result {1 1}

cleanupTests

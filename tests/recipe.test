# recipe.test -- a second family drawn through the same engine (issue 5, item 2: "The recipe
# stays data ... show it with a test that draws a second, small recipe ... through the same code
# and passes DRC and LVS").
#
# Inputs (tests/cases/recipes/): lat.tcl, the recipe of the family lat (a positive-level D latch,
# cell lat_1, ports CLK D VGND VNB VPB VPWR Q), and lat_1.spice, its hand-written schematic.
# A copy of the tree (tests/lib/common.tcl ebbtest::copy_tree) gets both files in its cells/ and
# nothing else changed; the cell is built and judged there with the project's own targets:
#   make -C COPY BUILD=COPY/build CELLS=lat_1 cells | drc | lvs
#
# recipe-build-*  the build, and that after its runs the copy differs from the tree it was made
#                 from (a snapshot read just before copying: other sessions may edit the working
#                 tree meanwhile) only by the two new files in cells/, every file under lib/ebb/
#                 byte for byte the same: the second cell needed no new drawing code
# recipe-drc-*    the DRC gate (mk/drc.mk: every context, Magic drc(full) and the kit's KLayout deck)
# recipe-lvs-*    the LVS gate (mk/lvs.mk, checks/lvs.tcl)
# recipe-func-*   ngspice (tt, 25 C, 1.80 V, one thread) on the extracted LVS netlist: Q sampled
#                 after each step of a fixed CLK/D sequence, against a latch model written here;
#                 the same check on the planted fault's netlist must not match
# recipe-fault-*  tests/faults/recipe-lat-contact.patch (one wire terminal's contact removed)
#                 must fail the LVS gate, and for that reason: the output inverter's gate net is
#                 left with no source/drain on it
# Expected answers come from the schematic (device count), from the definition of a D latch and
# from the issue's text, not from the code under test.
#
# Scratch space: ebbtest::tmpdir (build/tests/<pid>), or EBB_TEST_TMP/<pid> when that is set
# (a helper session's own folder; only this file's copies go there).

source [file join [file dirname [info script]] lib common.tcl]

if {[info exists ::env(EBB_TEST_TMP)] && $::env(EBB_TEST_TMP) ne ""} {
    proc ebbtest::tmpdir {} {
        set d [file join $::env(EBB_TEST_TMP) [pid]]
        file mkdir $d
        return $d
    }
}

namespace eval rect {
    variable root $::ebbtest::root
    variable cell lat_1
    variable cases [file join $::ebbtest::root tests cases recipes]
    variable fault tests/faults/recipe-lat-contact.patch
}

# rect::tree -- a copy of the tree (patches applied first) with the recipe and the schematic
# from tests/cases/recipes/ (as patched in the copy) put into its cells/.
proc rect::tree {args} {
    set t [ebbtest::copy_tree {*}$args]
    foreach f {lat.tcl lat_1.spice} {
        file copy -force [file join $t tests cases recipes $f] [file join $t cells $f]
    }
    return $t
}

# rect::make -- make TARGET for lat_1 in tree t; result {exitcode output}
proc rect::make {t target} {
    variable cell
    return [ebbtest::run make -C $t BUILD=[file join $t build] CELLS=$cell $target]
}

# rect::final -- the last line of an output that is PASS or starts with FAIL
proc rect::final {out} {
    set last ""
    foreach l [split $out \n] {if {[regexp {^(PASS$|FAIL)} $l]} {set last $l}}
    return $last
}

# rect::sources -- the files of a tree, relative, without build/ (what copy_tree copies, plus
# whatever the test put there)
proc rect::sources {t} {
    set out {}
    set n [string length $t]
    set stack [list $t]
    while {[llength $stack]} {
        set d [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        foreach f [glob -nocomplain -directory $d -types {f d} * .*] {
            if {[file tail $f] in {. ..}} continue
            set rel [string range $f [expr {$n + 1}] end]
            if {$rel eq "build"} continue
            if {[file isdirectory $f]} {lappend stack $f} else {lappend out $rel}
        }
    }
    return [lsort $out]
}

# rect::netlist -- devices of .subckt CELL in a SPICE file: list of {name d g s b model}
proc rect::netlist {file cell} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set devs {}
    set in 0
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {set in [expr {[lindex $w 1] eq $cell}]; continue}
        if {$k eq ".ends"} {set in 0; continue}
        if {$in && [string match {x*} $k]} {lappend devs [lrange $w 0 5]}
    }
    return $devs
}

# rect::out_gate -- in a device list, the gate nets of the devices with a source or drain on
# NET, and for each the number of source/drain terminals on it: list of {gate count}
proc rect::out_gate {devs net} {
    set r {}
    foreach d $devs {
        lassign $d - dn g s
        if {$dn ne $net && $s ne $net} continue
        set n 0
        foreach e $devs {
            if {[lindex $e 1] eq $g} {incr n}
            if {[lindex $e 3] eq $g} {incr n}
        }
        lappend r [list $g $n]
    }
    return [lsort -unique $r]
}

# rect::snapshot -- the repository's source files (git-tracked and untracked, not ignored) and
# their bytes, read just before the copy is made: other sessions may edit the working tree while
# this file runs, so the copy is compared with what it was made from, not with a later state
proc rect::snapshot {} {
    variable root
    set snap [dict create]
    foreach f [split [exec git -C $root ls-files --cached --others --exclude-standard] \n] {
        set p [file join $root $f]
        if {$f eq "" || ![file isfile $p]} continue
        set fh [open $p rb]; dict set snap $f [read $fh]; close $fh
    }
    return $snap
}
# rect::differs -- files of tree t (relative names) whose bytes differ from the snapshot
proc rect::differs {snap t names} {
    set r {}
    foreach f $names {
        set p [file join $t $f]
        if {![file isfile $p]} {lappend r $f; continue}
        set fh [open $p rb]; set d [read $fh]; close $fh
        if {$d ne [dict get $snap $f]} {lappend r $f}
    }
    return $r
}

# ---- the runs (each at most one heavy job at a time)
set rect::t0 [clock seconds]
set rect::snap [rect::snapshot]
set rect::clean [rect::tree]
set rect::cells [rect::make $rect::clean cells]
set rect::drc [rect::make $rect::clean drc]
set rect::lvs [rect::make $rect::clean lvs]
if {[catch {rect::tree $rect::fault} rect::ft]} {
    set rect::fcells [list -1 "copy with $rect::fault failed: $rect::ft"]
    set rect::flvs [list -1 ""]
} else {
    set rect::fcells [rect::make $rect::ft cells]
    set rect::flvs [rect::make $rect::ft lvs]
}

# ---- build
test recipe-build-1.1 {the latch builds in the copy: GDS written, one device cell per device of the schematic} -body {
    lassign $rect::cells rc out
    set dir [file join $rect::clean build lat_1 1_cell]
    set fh [open [file join $rect::cases lat_1.spice]]; set s [read $fh]; close $fh
    set nsch [regexp -all -line {^X\S+\s} $s]
    set fh [open [file join $dir lat_1.mag]]; set m [read $fh]; close $fh
    set uses [regexp -all -line {^use lat_1_X\S+ } $m]
    list $rc [file size [file join $dir lat_1.gds]] $nsch [expr {$uses == $nsch}]
} -match regexp -result {^0 [1-9][0-9]* 14 1$}

test recipe-build-1.2 {after its runs the copy differs from the tree it was made from only by cells/lat.tcl and cells/lat_1.spice} -body {
    set copy [rect::sources $rect::clean]
    set extra {}
    foreach f $copy {if {![dict exists $rect::snap $f]} {lappend extra $f}}
    set missing {}
    foreach f [dict keys $rect::snap] {if {$f ni $copy} {lappend missing $f}}
    set changed [rect::differs $rect::snap $rect::clean [lmap f $copy {expr {[dict exists $rect::snap $f] ? $f : [continue]}}]]
    list extra $extra missing $missing changed $changed
} -result {extra {cells/lat.tcl cells/lat_1.spice} missing {} changed {}}

test recipe-build-1.3 {no file under lib/ebb/ differs between the copy (after its runs) and the repository it was copied from} -body {
    set a [lsort [lsearch -all -inline -glob [dict keys $rect::snap] lib/ebb/*]]
    set b [lsort [lmap f [glob -nocomplain -tails -directory [file join $rect::clean lib ebb] *] {string cat lib/ebb/ $f}]]
    list [expr {[llength $a] > 0}] [expr {$a eq $b}] [rect::differs $rect::snap $rect::clean $a]
} -result {1 1 {}}

# ---- DRC gate: every context, both tools
test recipe-drc-1.1 {the DRC gate passes: every context clean in Magic drc(full) and in the kit's KLayout deck} -body {
    lassign $rect::drc rc out
    set items {}
    foreach {- ctx tool st} [regexp -all -inline -line {^lat_1 (\S+) (magic|klayout): (ok|FAIL)} $out] {
        lappend items "$ctx $tool $st"
    }
    set tools [lsort -unique [lmap i $items {lindex $i 1}]]
    set ctxs [lsort -unique [lmap i $items {lindex $i 0}]]
    set bad [lsearch -all -inline $items {* FAIL}]
    list $rc [rect::final $out] $tools [expr {"tap" in $ctxs && "array" in $ctxs}] $bad \
        [file isfile [file join $rect::clean build lat_1 2_drc verdict.txt]]
} -result {0 PASS {klayout magic} 1 {} 1}

# ---- LVS gate
test recipe-lvs-1.1 {the LVS gate passes: unique match, no property error, the schematic's port order} -body {
    lassign $rect::lvs rc out
    set items {}
    foreach k {{netgen verdict} {property errors} {port order}} {
        lappend items [expr {[regexp -line "^$k: .* (ok|FAIL)\$" $out - v] ? $v : "none"}]
    }
    list $rc [rect::final $out] $items
} -result {0 PASS {ok ok ok}}

# ---- functional check on the extracted netlist
# Steps of 2 ns, one input changing at each step's start (CLK never falls while D moves); Q is
# sampled 1.8 ns into the step.  A positive-level latch: while CLK is 1, Q = D; while 0, Q holds.
namespace eval rect {
    variable steps {{1 1} {1 0} {0 0} {0 1} {1 1} {0 1} {0 0} {1 0} {1 1}}
}
proc rect::model {steps} {
    set q x
    set r {}
    foreach s $steps {
        lassign $s clk d
        if {$clk} {set q $d}
        lappend r $q
    }
    return $r
}
proc rect::sim {netlist} {
    variable steps
    set dir [file join [ebbtest::tmpdir] func]
    file mkdir $dir
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set P 2000; set tr 100; set vdd 1.8
    set pw {}
    foreach i {0 1} {
        set v [lindex $steps 0 $i]
        set pts [list "0 [expr {$v * $vdd}]"]
        set k 0
        foreach s $steps {
            set nv [lindex $s $i]
            if {$nv != $v} {
                lappend pts "[expr {$k * $P}]p [expr {$v * $vdd}]" "[expr {$k * $P + $tr}]p [expr {$nv * $vdd}]"
                set v $nv
            }
            incr k
        }
        lappend pw [join $pts " "]
    }
    set cir [file join $dir lat_1.cir]
    set fh [open $cir w]
    puts $fh "* lat_1 functional check (tests/recipe.test)"
    puts $fh ".lib \"$lib\" tt"
    puts $fh ".include \"$netlist\""
    puts $fh ".temp 25"
    puts $fh "VPWR VPWR 0 $vdd"
    puts $fh "VGND VGND 0 0"
    puts $fh "VCLK CLK 0 PWL([lindex $pw 0])"
    puts $fh "VD D 0 PWL([lindex $pw 1])"
    puts $fh "CQ Q 0 2f"
    puts $fh "Xdut CLK D VGND VGND VPWR VPWR Q lat_1"
    puts $fh ".tran 5p [expr {[llength $steps] * $P}]p"
    for {set k 0} {$k < [llength $steps]} {incr k} {
        puts $fh ".meas tran q$k find v(Q) at=[expr {$k * $P + 9 * $P / 10}]p"
    }
    puts $fh ".control\nset num_threads=1\nrun\nquit\n.endc\n.end"
    close $fh
    set ::env(OMP_NUM_THREADS) 1
    # ngspice writes files (bsim4v5.out) into its working folder: run it in the scratch folder
    set here [pwd]
    cd $dir
    try {
        lassign [ebbtest::run ngspice -b $cir] rc out
    } finally {
        cd $here
    }
    set r {}
    for {set k 0} {$k < [llength $steps]} {incr k} {
        if {![regexp -line "^q$k\\s*=\\s*(\[-+0-9.eE\]+)" $out - v] || ![string is double -strict $v]} {
            lappend r none
        } elseif {$v > 0.9 * $vdd} {
            lappend r 1
        } elseif {$v < 0.1 * $vdd} {
            lappend r 0
        } else {
            lappend r mid
        }
    }
    return [list $rc $r]
}
test recipe-func-1.1 {ngspice on the extracted netlist: Q follows D while CLK is high and holds while low} -body {
    set nl [file join $rect::clean build lat_1 3_lvs lat_1.spice]
    if {![file isfile $nl]} {error "no extracted netlist $nl"}
    lassign [rect::sim $nl] rc got
    set want [rect::model $rect::steps]
    list $rc [expr {$got eq $want}] $got $want
} -result {0 1 {1 0 0 0 1 1 1 0 1} {1 0 0 0 1 1 1 0 1}}
test recipe-func-1.2 {the same check on the planted fault's extracted netlist (m1 off the output inverter's gate) does not match the model} -body {
    set nl [file join $rect::ft build lat_1 3_lvs lat_1.spice]
    if {![file isfile $nl]} {error "no extracted netlist $nl"}
    lassign [rect::sim $nl] rc got
    expr {$got ne [rect::model $rect::steps]}
} -result 1
test recipe-func-1.3 {the latch model of this file, on steps written out in this file} -body {
    rect::model {{0 1} {1 1} {0 0} {1 0} {0 1}}
} -result {x 1 1 0 0}

# ---- planted fault: one wire terminal's contact removed
test recipe-fault-1.1 {the contact removed from the m1 wire's gate terminal: the cell builds, the LVS gate fails on the netgen match} -body {
    lassign $rect::fcells crc cout
    lassign $rect::flvs rc out
    set items {}
    foreach k {{netgen verdict} {property errors} {port order}} {
        lappend items [expr {[regexp -line "^$k: .* (ok|FAIL)\$" $out - v] ? $v : "none"}]
    }
    list $crc [expr {$rc != 0}] [rect::final $out] $items [regexp -line {^netgen verdict: .*Netlists do not match} $out]
} -result {0 1 {FAIL: netgen: Netlists do not match.} {FAIL ok ok} 1}
test recipe-fault-1.2 {the reason: Q's inverter has a gate net with no source/drain on it in the fault, and one with four in the clean cell} -body {
    set clean [rect::out_gate [rect::netlist [file join $rect::clean build lat_1 3_lvs lat_1.spice] lat_1] Q]
    set bad [rect::out_gate [rect::netlist [file join $rect::ft build lat_1 3_lvs lat_1.spice] lat_1] Q]
    list [llength $clean] [lindex $clean 0 1] [llength $bad] [lindex $bad 0 1]
} -result {1 4 1 0}

puts "recipe.test: runs took [expr {[clock seconds] - $rect::t0}] s"
cleanupTests

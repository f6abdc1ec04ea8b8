# func.test -- the functional gate (flow/5_func.tcl, checks/func.tcl) of part `lvs`.
#
# func-stim-*   the fixed stimulus has what the acceptance text asks (counted here).
# func-check-*  checks/func.tcl on sample files written for these tests
#               (tests/cases/func/check-base), each case changing one sample: the 10 % /
#               90 % limits just past and just inside on each side, at each corner with the
#               other corner clean; garbled and missing inputs.
# func-run-*    the real runs: ngspice (tt, ss) on the parasitic netlist of dff_1 against
#               iverilog on views/dff_1.v; a missing or garbled netlist must fail; a clock
#               too fast for ss alone fails ss alone.
# func-fault-*  the planted layout faults tests/faults/sim-*.patch (D and CLK pins swapped,
#               the storage node m1 cut) in a copy of the tree: the gate fails at both
#               corners on the samples each fault predicts.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval funct {
    variable root $::ebbtest::root
    variable base [file join $root tests cases func check-base]
    variable check [file join $root checks func.tcl]
    variable flow [file join $root flow 5_func.tcl]
    variable cell dff_1
}

# funct::case -- copy check-base to a fresh folder, apply edits, return the folder.
#   edits: list of {file sampleindex newvalue} (newvalue "" deletes the line),
#          or {file raw TEXT} to append a raw line, or {file drop} to delete the file.
proc funct::case {edits} {
    variable base
    set d [file join [ebbtest::tmpdir] fcase[incr ::funct::n]]
    file delete -force $d
    file copy $base $d
    foreach e $edits {
        lassign $e f k v
        set p [file join $d $f]
        if {$k eq "drop"} {file delete $p; continue}
        set fh [open $p]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
        if {$k eq "raw"} {
            lappend lines $v
        } else {
            set i [lsearch -regexp $lines "^sample Q $k "]
            if {$i < 0} {error "no sample $k in $p"}
            if {$v eq ""} {
                set lines [lreplace $lines $i $i]
            } else {
                lset lines $i "sample Q $k $v"
            }
        }
        set fh [open $p w]; puts $fh [join $lines \n]; close $fh
    }
    return $d
}
set ::funct::n 0

# funct::judge -- run checks/func.tcl on a case folder; result {exitcode lastline output}.
proc funct::judge {dir {corners {tt ss}} {stim ""}} {
    variable check
    if {$stim eq ""} {set stim [file join $dir case.stim]}
    lassign [ebbtest::run tclsh $check $dir $stim {*}$corners] rc out
    return [list $rc [funct::verdict $out] $out]
}

# funct::verdict -- the last PASS / FAIL line of a check's output ("" if none).
proc funct::verdict {out} {
    return [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS$|FAIL)}] end]
}

# funct::line -- the output line of one corner's summary.
proc funct::corner {out c} {
    foreach l [split $out \n] {
        if {[string match "corner $c: * samples*" $l]} {return [lindex $l end]}
    }
    return none
}

# ---- the stimulus
test func-stim-1.1 {dff_1.stim: at least 16 edges, D held at 0, held at 1 and changing} -body {
    set fh [open [file join $::funct::root tests cases func dff_1.stim]]
    set d {}
    foreach l [split [read $fh] \n] {if {[lindex $l 0] eq "row"} {append d [lindex $l 1]}}
    close $fh
    list [expr {[string length $d] >= 16}] [regexp {00} $d] [regexp {11} $d] [regexp {01|10} $d]
} -result {1 1 1 1}

# ---- the check on written cases (tt VPWR 1.80 V, ss 1.60 V; edge 9 expects 0, edge 4 expects 1)
test func-check-1.1 {clean samples at both corners pass} -body {
    lrange [funct::judge [funct::case {}]] 0 1
} -result {0 PASS}

# ss alone, low side: 10 % of 1.60 V is 0.160 V
test func-check-2.1 {ss alone just past the low limit (0.168 V = 10.5 %) fails, tt stays ok} -body {
    lassign [funct::judge [funct::case {{ss.q 9 0.168}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss] [string match FAIL* $last]
} -result {1 ok FAIL 1}
test func-check-2.2 {ss just inside the low limit (0.152 V = 9.5 %) passes} -body {
    lrange [funct::judge [funct::case {{ss.q 9 0.152}}]] 0 1
} -result {0 PASS}
# ss alone, high side: 90 % of 1.60 V is 1.440 V
test func-check-2.3 {ss alone just past the high limit (1.432 V = 89.5 %) fails, tt stays ok} -body {
    lassign [funct::judge [funct::case {{ss.q 4 1.432}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss]
} -result {1 ok FAIL}
test func-check-2.4 {ss just inside the high limit (1.448 V = 90.5 %) passes} -body {
    lrange [funct::judge [funct::case {{ss.q 4 1.448}}]] 0 1
} -result {0 PASS}
# tt alone: 10 % of 1.80 V is 0.180 V, 90 % is 1.620 V
test func-check-2.5 {tt alone just past the low limit (0.189 V) fails, ss stays ok} -body {
    lassign [funct::judge [funct::case {{tt.q 9 0.189}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss]
} -result {1 FAIL ok}
test func-check-2.6 {tt just inside the low limit (0.171 V) passes} -body {
    lrange [funct::judge [funct::case {{tt.q 9 0.171}}]] 0 1
} -result {0 PASS}
test func-check-2.7 {tt alone just past the high limit (1.611 V) fails, ss stays ok} -body {
    lassign [funct::judge [funct::case {{tt.q 4 1.611}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss]
} -result {1 FAIL ok}
test func-check-2.8 {tt just inside the high limit (1.629 V) passes} -body {
    lrange [funct::judge [funct::case {{tt.q 4 1.629}}]] 0 1
} -result {0 PASS}
test func-check-2.9 {1.448 V is a 1 at ss but undecided at tt: each corner uses its own VPWR} -body {
    lassign [funct::judge [funct::case {{tt.q 4 1.448} {ss.q 4 1.448}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss]
} -result {1 FAIL ok}

test func-check-3.1 {a clear level that differs from the Verilog model fails} -body {
    lassign [funct::judge [funct::case {{ss.q 9 1.60}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss]
} -result {1 ok FAIL}
test func-check-3.2 {a clear level that differs from the Verilog model, low instead of high, fails} -body {
    lassign [funct::judge [funct::case {{tt.q 4 0.0}}]] rc last out
    list $rc [funct::corner $out tt] [funct::corner $out ss]
} -result {1 FAIL ok}
test func-check-3.3 {the Verilog model giving x fails} -body {
    lrange [funct::judge [funct::case {{verilog.q 0 x}}]] 0 0
} -result {1}
test func-check-3.4 {a missing corner file fails} -body {
    lassign [funct::judge [funct::case {{ss.q drop}}]] rc last out
    list $rc [string match "FAIL: corner ss: missing*" $last]
} -result {1 1}
test func-check-3.5 {a missing Verilog file fails} -body {
    lrange [funct::judge [funct::case {{verilog.q drop}}]] 0 0
} -result {1}
test func-check-3.6 {an unparsed line fails} -body {
    lassign [funct::judge [funct::case {{tt.q raw {sample Q seven 1.8}}}]] rc last out
    list $rc [string match "*unparsed line*" $last]
} -result {1 1}
test func-check-3.7 {a missing sample fails} -body {
    lrange [funct::judge [funct::case {{ss.q 17 {}}}]] 0 0
} -result {1}
test func-check-3.8 {a duplicate sample fails} -body {
    lrange [funct::judge [funct::case {{tt.q raw {sample Q 3 0.0}}}]] 0 0
} -result {1}
test func-check-3.9 {a sample that is not a number fails} -body {
    lrange [funct::judge [funct::case {{tt.q 3 nan}}]] 0 0
} -result {1}
test func-check-3.10 {a run whose stated vpwr is not the corner's fails} -body {
    set d [funct::case {}]
    set f [file join $d ss.q]
    set fh [open $f]; set t [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [string map {"vpwr 1.60" "vpwr 1.80"} $t]; close $fh
    lrange [funct::judge $d] 0 0
} -result {1}
test func-check-3.11 {an unknown corner fails} -body {
    lrange [funct::judge [funct::case {}] {tt nokit}] 0 0
} -result {1}
test func-check-3.12 {no corner at all fails} -body {
    lrange [funct::judge [funct::case {}] {}] 0 0
} -result {1}
test func-check-3.13 {a stimulus of 15 edges fails} -body {
    set d [funct::case {}]
    set fh [open [file join $d case.stim]]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0
    foreach l $lines {if {[lindex $l 0] eq "row"} {if {[incr n] > 15} continue}; lappend out $l}
    set fh [open [file join $d short.stim] w]; puts $fh [join $out \n]; close $fh
    lassign [funct::judge $d {tt ss} [file join $d short.stim]] rc last
    list $rc [string match "*15 edges*" $last]
} -result {1 1}
test func-check-3.14 {a stimulus where D is never held at 1 (0 0 1 0 0 1 ...) fails} -body {
    set d [funct::case {}]
    set fh [open [file join $d held.stim] w]
    puts $fh "clock CLK\nperiod_ps 10000\ntransition_ps 100\nload_ff 5\ninputs D\noutputs Q"
    for {set k 0} {$k < 18} {incr k} {puts $fh "row [expr {$k % 3 == 2 ? 1 : 0}]"}
    close $fh
    lassign [funct::judge $d {tt ss} [file join $d held.stim]] rc last
    list $rc [string match "*never held at 1*" $last]
} -result {1 1}

# ---- the real runs (ngspice at tt and ss, one after the other, one thread each)
proc funct::rcnetlist {} {
    variable root; variable cell
    set f [file join $root build $cell 4_rc $cell.rc.spice]
    if {![file isfile $f]} {
        ebbtest::run make -C $root [file join $root build $cell 4_rc $cell.rc.spice]
    }
    return $f
}
proc funct::runflow {build netlist {corners {tt ss}}} {
    variable flow; variable cell; variable root
    set r1 [ebbtest::run tclsh $flow $cell -build $build -netlist $netlist -corners $corners]
    set r2 [ebbtest::run tclsh [file join $root checks func.tcl] [file join $build $cell 5_func] \
        [file join $root tests cases func $cell.stim] {*}$corners]
    return [list [lindex $r1 0] [lindex $r2 0] [funct::verdict [lindex $r2 1]] [lindex $r2 1]]
}

test func-run-1.1 {dff_1's parasitic netlist matches views/dff_1.v at tt and ss} -body {
    set b [file join [ebbtest::tmpdir] frun1]
    file delete -force $b
    lassign [funct::runflow $b [funct::rcnetlist]] f c last out
    list $f $c $last
} -result {0 0 PASS}

test func-run-2.1 {a missing netlist fails the gate} -body {
    set b [file join [ebbtest::tmpdir] frun2]
    file delete -force $b
    lassign [funct::runflow $b [file join $b none.spice]] f c last
    list $f $c [string match FAIL* $last]
} -result {1 1 1}

test func-run-2.2 {a garbled netlist (a device's line cut) fails the gate} -body {
    set b [file join [ebbtest::tmpdir] frun3]
    file delete -force $b
    file mkdir $b
    set fh [open [funct::rcnetlist]]; set lines [split [read $fh] \n]; close $fh
    set i [lsearch -regexp $lines {^X}]
    lset lines $i [lrange [lindex $lines $i] 0 2]
    set g [file join $b garbled.spice]
    set fh [open $g w]; puts $fh [join $lines \n]; close $fh
    lassign [funct::runflow $b $g tt] f c last
    list $f $c [string match FAIL* $last]
} -result {1 1 1}

test func-run-3.1 {at a 1.6 ns clock period (fast-1600.stim) ss alone fails while tt passes} -body {
    set b [file join [ebbtest::tmpdir] frun4]
    file delete -force $b
    set r1 [ebbtest::run tclsh $::funct::flow $::funct::cell -build $b -netlist [funct::rcnetlist] \
        -stim [file join $::funct::root tests cases func fast-1600.stim]]
    set r2 [ebbtest::run tclsh [file join $::funct::root checks func.tcl] [file join $b $::funct::cell 5_func] \
        [file join $::funct::root tests cases func fast-1600.stim] tt ss]
    list [lindex $r1 0] [lindex $r2 0] [funct::corner [lindex $r2 1] tt] [funct::corner [lindex $r2 1] ss]
} -result {0 1 ok FAIL}

# ---- planted faults of the layout (tests/faults/sim-*.patch), each applied to a copy of the
# tree, the cell built there and judged by `make func`.  Their LVS side is in tests/lvs.test.
# funct::faultrun -- result {exitcode PASS|FAIL output} of `make func` in a patched copy.
proc funct::faultrun {patch} {
    set t [ebbtest::copy_tree [file join tests faults $patch]]
    lassign [ebbtest::run make -C $t BUILD=[file join $t build] cells rc] rc out
    if {$rc} {error "make cells rc failed in the copy: [string range $out end-2000 end]"}
    lassign [ebbtest::run make -C $t BUILD=[file join $t build] func] rc out
    return [list $rc [funct::verdict $out] $out]
}
# funct::wrong -- the gate's failing samples at corner C: {EDGE READ EXPECTED} each; a failing
# sample of another kind (undecided level, missing, not a number) gives {EDGE other}.
proc funct::wrong {out c} {
    set r {}
    foreach l [split $out \n] {
        if {[regexp "^corner $c: Q edge (\\d+): \\S+ V reads (\[01\]), Verilog gives (\[01\]) FAIL\$" $l - k a b]} {
            lappend r [list $k $a $b]
        } elseif {[regexp "^corner $c: Q edge (\\d+):.*FAIL\$" $l - k]} {
            lappend r [list $k other]
        }
    }
    return $r
}
# funct::rows -- D for each edge of the fixed stimulus (read here, not through the flow).
proc funct::rows {} {
    set fh [open [file join $::funct::root tests cases func dff_1.stim]]
    set d {}
    foreach l [split [read $fh] \n] {if {[lindex $l 0] eq "row"} {lappend d [lindex $l 1]}}
    close $fh
    return $d
}

# With CLK and D swapped on the pins, the flop's clock pin gets D and its data pin gets CLK.
# D rises only at k*P + P/8 (rows 0 -> 1: edges 4, 10, 12, 15), when CLK is low, so from edge 4
# on Q holds 0: every edge k >= 4 with D = 1 reads 0 where the model gives 1, and no other edge
# k >= 4 fails.  Before edge 4 Q keeps the state it powered up in: edges 0-3 all fail
# (reading 1 where the model gives 0) or none does.
test func-fault-1.1 {CLK and D pins swapped in the layout: the gate fails at tt and ss on the samples the swap predicts} -body {
    lassign [funct::faultrun sim-lay-swap-dclk.patch] rc last out
    set rows [funct::rows]
    set want {}
    for {set k 4} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k] == 1} {lappend want [list $k 0 1]}
    }
    set r [list [expr {$rc != 0}] [string match FAIL* $last]]
    foreach c {tt ss} {
        set late {}; set early {}
        foreach w [funct::wrong $out $c] {
            if {[lindex $w 0] >= 4} {lappend late $w} else {lappend early $w}
        }
        lappend r $c [expr {$late eq $want}] \
            [expr {$early in [list {} {{0 1 0} {1 1 0} {2 1 0} {3 1 0}}]}] [llength $want]
    }
    set r
} -result {1 1 tt 1 1 9 ss 1 1 9}

# With m1 cut from I3's gates, D cannot reach m2, so Q cannot follow D: every sample reads one
# level L, and the failing samples are exactly the edges where D differs from L.
test func-fault-1.2 {the master's storage node m1 cut: the gate fails at tt and ss, Q stuck at one level} -body {
    lassign [funct::faultrun sim-lay-cut-m1.patch] rc last out
    set rows [funct::rows]
    set r [list [expr {$rc != 0}] [string match FAIL* $last]]
    foreach c {tt ss} {
        set wr [funct::wrong $out $c]
        set levels [lsort -unique [lmap w $wr {lindex $w 1}]]
        set ok 0
        if {[llength $levels] == 1 && $levels in {0 1}} {
            set want {}
            for {set k 0} {$k < [llength $rows]} {incr k} {
                if {[lindex $rows $k] != $levels} {lappend want [list $k $levels [lindex $rows $k]]}
            }
            set ok [expr {$wr eq $want}]
        }
        lappend r $c $ok [expr {[llength $wr] > 0}]
    }
    set r
} -result {1 1 tt 1 1 ss 1 1}

# keep the scratch folders only when something failed
if {$::tcltest::numTests(Failed) == 0} {file delete -force [ebbtest::tmpdir]}
cleanupTests

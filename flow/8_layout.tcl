#!/usr/bin/env tclsh
# 8_layout.tcl -- reports/dff_1_layout.md: why dff_1 is as wide as it is, and the sizes tried.
#
#   tclsh flow/8_layout.tcl ?-out FILE?      (make report-layout; default reports/dff_1_layout.md)
#
# Part 1, width: ebb::cell_::plan (lib/ebb/cell.tcl, the code that draws the cell) on the dff
# recipe of the working tree, twice: with the recipe's `gaps` (the drawn width) and with none (the
# least width that the devices, their shared nodes and the diffusion break allow before any gate
# contact or wire needs room).  Per gap: the kind of node in each row and both pitches.
# Part 2, sizes tried: for each run in `runs` below, the size groups of cells/dff.tcl at the run's
# commit and the figures that run wrote to reports/fair_dff_1_tt.dict, read with `git show` from
# the commit that kept the result; the kit's dfxtp_1 of the same run beside them.
# Any error (no git, a missing commit or file, a garbled dict): a message on stderr and exit 1.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
source [file join $root lib ebb ebb.tcl]
# the result-file reader of `make report` (rp::read_fair), without its main
namespace eval rp {variable library_only 1}
source [file join $here 8_report.tcl]

namespace eval lay {
    # {run commit} {commit that committed its result} {what changed}
    variable runs {
        {7e9a5f7 08d3594 {first drawing: I5 at column 0 beside column 1, where the widened shared node leaves it a bare drain; I5 n 0.60 / p 0.89}}
        {3bbffca 395d4a5 {I5 past the diffusion break (column 6) with its own S/D contacts; I5 n 0.61 / p 0.96. The Q fall transition stays 2.3 times the kit's: the stacked T3 gives I5 a slow edge on s1, which it drives directly}}
        {bd71a33 16d8117 {the output buffered as in the kit's dfxtp_1: T3 takes m1 (carried to the top half on column 0's poly line), I4 (n 0.61 / p 0.96) drives I5 from s2; Q transitions within 1.10x of the kit's, CLK-to-Q and setup slower (one stage more, and m1 now loads T3's gates and the crossing); kept.  Before this run, I4 n 0.50 / p 0.75, and I4 n 0.61 / p 0.96 with I5 n 0.50 / p 0.80, were tried on a short bench (a scratch script outside the project: ebb::sim at tt, one slew and load point, fewer bisection steps); its figures are not reported here, and the sizes of this run were chosen from them}}
    }
    variable figs {
        cell_rise {CLK-to-Q, Q rising} ps 1000
        cell_fall {CLK-to-Q, Q falling} ps 1000
        tr_rise {Q transition, rising} ps 1000
        tr_fall {Q transition, falling} ps 1000
        setup_rise {Setup, D rising} ps 1000
        setup_fall {Setup, D falling} ps 1000
        hold_rise {Hold, D rising} ps 1000
        hold_fall {Hold, D falling} ps 1000
        energy {Clock energy per cycle} fJ 1000
    }
}

# lay::git -- output of a git command in the repository; an error naming it when it fails.
proc lay::git {args} {
    global root
    if {[catch {exec git -C $root {*}$args 2>@1} out]} {error "git $args: $out"}
    return $out
}

# lay::recipe -- the recipe dict of cells/dff.tcl, from the working tree or a commit.
#   commit: "" for the working tree; result: the dict r
proc lay::recipe {{commit ""}} {
    global root
    if {$commit eq ""} {
        set fh [open [file join $root cells dff.tcl]]; set t [read $fh]; close $fh
    } else {
        set t [git show $commit:cells/dff.tcl]
    }
    set r {}
    eval $t
    return $r
}

# lay::plan -- plan a recipe with ebb::cell_::plan; result: {need pitches kinds}, with its gaps as given.
proc lay::plan {r} {
    set pl [ebb::cell_::plan $r [dict get $r sizes]]
    set n [dict get $pl ncol]
    set pitches {}
    set kinds {}
    for {set c 0} {$c < $n - 1} {incr c} {
        lappend pitches [expr {[dict get $pl x [expr {$c + 1}]] - [dict get $pl x $c]}]
        set k {}
        foreach hr {Bn Bp Tp Tn} {lappend k [dict get $pl kinds $c,$hr]}
        lappend kinds $k
    }
    return [list [dict get $pl need] $pitches $kinds]
}

proc lay::sites {w} {return [expr {int(ceil($w / $::ebb::t::site - 1e-9))}]}

# lay::fair -- a run's result file as committed at a commit, read and checked in full by
#   rp::read_fair (flow/8_report.tcl); result: {run-commit figures kitcell}
proc lay::fair {commit} {
    set kit sky130_fd_sc_hd__dfxtp_1
    set f [file join $::root build layout-fair-$commit.dict]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh [git show $commit:reports/fair_dff_1_tt.dict]; close $fh
    try {
        set d [rp::read_fair $f dff_1 $kit]
    } on error err {
        error "reports/fair_dff_1_tt.dict at $commit: $err"
    } finally {
        file delete $f
    }
    return [list [dict get $d commit] [dict get $d figures] $kit]
}

proc lay::main {argv} {
    global root
    variable runs
    variable figs
    set out [file join $root reports dff_1_layout.md]
    foreach {k v} $argv {
        if {$k ne "-out"} {error "usage: tclsh flow/8_layout.tcl ?-out FILE?"}
        set out $v
    }
    set r [recipe]
    lassign [plan $r] need pitches kinds
    set r0 $r
    dict set r0 gaps {}
    lassign [plan $r0] need0 pitches0 kinds0

    set L {}
    lappend L "# dff_1: width and sizes"
    lappend L ""
    lappend L "Generated by `make report-layout` (`tclsh flow/8_layout.tcl`) from cells/dff.tcl and lib/ebb/cell.tcl"
    lappend L "(ebb::cell_::plan, the code that draws the cell) as committed with this file (tests/layout.test checks"
    lappend L "that they give this file), and, for the sizes tried, from the result files of `make report-fair` read"
    lappend L "with `git show` at the commits named below."
    lappend L ""
    lappend L "## Width"
    lappend L ""
    lappend L "dff_1 has 26 devices (the schematic cells/dff_1.spice) in 7 columns of four rows, one of them past a"
    lappend L "diffusion break. Pitches from the nets alone: bare stack node 0.36 um, shared contact 0.44 um,"
    lappend L "shared contact with a W step 0.515 um, diffusion break 1.00 um; 0.50 um from each cell edge to the"
    lappend L "nearest gate. The recipe widens gaps where gate contacts and the li1 through the bare nodes need room."
    lappend L ""
    lappend L "| gap | Bn | Bp | Tp | Tn | pitch from the nets (um) | pitch drawn (um) |"
    lappend L "|---|---|---|---|---|---:|---:|"
    set i 0
    foreach k $kinds p0 $pitches0 p $pitches {
        lappend L [format "| %d-%d | %s | %s | %s | %s | %.3f | %.3f |" $i [expr {$i + 1}] {*}$k $p0 $p]
        incr i
    }
    lappend L ""
    set s0 [sites $need0]; set s [sites $need]
    lappend L [format "Least width from the nets: %.3f um, %d sites (%.3f um). Drawn: %.3f um, %d sites (%.3f um, %.2f um2)." \
                   $need0 $s0 [expr {$s0 * 0.46}] $need $s [expr {$s * 0.46}] [expr {$s * 0.46 * 5.44}]]
    lappend L [format "Eight sites (3.68 um, the area of the kit's dfxtp_1) are %.3f um short of the least width from the nets" \
                   [expr {$need0 - 3.68}]]
    lappend L "alone: with this circuit (13 gate columns and one diffusion break) no placement of gate contacts or"
    lappend L "wires can reach them. The kit's dfxtp_1 has 24 devices and no diffusion break in its 16 single-height"
    lappend L "sites; the issue's 8-site probe drew that circuit, not this one."
    lappend L ""
    lappend L "## Sizes tried"
    lappend L ""
    lappend L "Each row is one `make report-fair` run (dff_1 drawn from the sources of its commit and the kit's"
    lappend L "dfxtp_1, the same extraction and bench, tt: models tt, 25 C, 1.80 V); the sizes are the recipe's at"
    lappend L "that commit. Points as in reports/dff_1.md."
    lappend L ""
    set groups {mn_clk mp_clk mn_in mp_in mn_m mp_m mn_fb mp_fb mn_s mp_s mn_s2 mp_s2 mn_out mp_out}
    foreach run $runs {
        lassign $run rc keep what
        if {[string match @* $rc]} continue
        set rr [recipe $rc]
        lassign [fair $keep] fc f kit
        if {$fc ne $rc} {error "reports/fair_dff_1_tt.dict at $keep names run $fc, not $rc"}
        set sz [dict get $rr sizes]
        lappend L "### Run at commit $rc (result committed in $keep)"
        lappend L ""
        lappend L "$what."
        lappend L ""
        lappend L "Sizes (um): [join [lmap g $groups {expr {[dict exists $sz $g] ? "$g [dict get $sz $g]" : "$g -"}}] {, }]."
        lappend L ""
        lappend L "| figure | dff_1 | dfxtp_1 | ratio |"
        lappend L "|---|---:|---:|---:|"
        set d [dict get $f dff_1]; set k [dict get $f $kit]
        foreach {key name unit mul} $figs {
            set a [expr {[dict get $d $key] * $mul}]; set b [expr {[dict get $k $key] * $mul}]
            lappend L [format "| %s | %.1f %s | %.1f %s | %.3f |" $name $a $unit $b $unit [expr {$a / $b}]]
        }
        lappend L ""
    }
    set fh [open $out.tmp w]
    puts -nonewline $fh [join $L \n]
    close $fh
    file rename -force $out.tmp $out
    puts "8_layout: wrote $out"
}

if {[catch {lay::main $argv} err]} {
    puts stderr "8_layout: $err"
    exit 1
}

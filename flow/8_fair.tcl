#!/usr/bin/env tclsh
# 8_fair.tcl -- the fair comparison's kit-cell run (`make report-fair`, mk/views.mk): the kit's flip-flop
# through the same parasitic extraction and the same bench as CELL, at tt, and the small result file that
# `make report` (flow/8_report.tcl) reads.
#
#   tclsh flow/8_fair.tcl CELL [-kitcell NAME] [-build DIR] [-lib FILE] [-out FILE] [-reuse 0|1]
#     CELL      our cell whose report reads the result (dff_1); its committed Liberty -lib
#               (default views/CELL__tt_025C_1v80.lib) gives the points at which the figures are read
#     -kitcell  default sky130_fd_sc_hd__dfxtp_1
#     -build    the run folder (default BUILD/kit_dfxtp_1, BUILD from $EBB_BUILD, else ROOT/build)
#     -out      default reports/kit_dfxtp_1_tt.dict (kit_<kit cell without sky130_fd_sc_hd__>_tt.dict)
#     -reuse 1  skip steps 1-4 below and read DIR/KIT/run.info and the outputs of an earlier run
#
# Steps (DIR = the run folder, KIT = the kit cell):
#   1. Magic runs flow/8_fair_rc.tcl: a scratch copy of $PDK_ROOT/.../mag/KIT.mag goes to DIR/KIT/1_cell/,
#      `extract path` is set, and `ebb::extract KIT -rc -build DIR` (lib/ebb/extract.tcl, unchanged) writes
#      DIR/KIT/4_rc/KIT.rc.spice and KIT.c.spice.
#   2. checks/rc.tcl judges that RC netlist against the C-only one, as `make rc` judges CELL's: it must PASS.
#   3. flow/6_char.tcl KIT -corners tt -jobs 1 -build DIR: ebb::sim with its default settings (the ones that
#      made CELL's Liberty) writes DIR/KIT/6_char/tt.dict and DIR/KIT/7_views/KIT__tt_025C_1v80.lib.
#   4. DIR/KIT/run.info: the commit (HEAD), the git blobs of the extraction and bench code, the kit layout's
#      git blob, and the seconds of steps 1 and 3.
#   5. The figures of that Liberty at the points of CELL's committed Liberty (rp::points and rp::figures of
#      flow/8_report.tcl, the same code that reads CELL's figures) go to -out. Area is not the bench's:
#      ebb::sim writes width x 5.44 um (our double height) for every cell, so the kit cell's area is
#      taken from its layout's FIXED_BBOX (width x height, 7.36 x 2.72 um for dfxtp_1).
# The run refuses to start when the code that makes the figures has uncommitted changes (so the commit it
# names is the code that ran), and it fails when anything under $PDK_ROOT changed (checks/pdk_unchanged.tcl).
# Every failure exits 1 and leaves -out as it was.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval rp {variable library_only 1}
source [file join $here 8_report.tcl]

namespace eval fair {
    # the files whose uncommitted changes stop a run
    variable runfiles {lib/ebb/extract.tcl lib/ebb/sim.tcl lib/ebb/liberty.tcl flow/6_char.tcl
                       flow/8_fair_rc.tcl flow/8_fair.tcl flow/8_report.tcl checks/rc.tcl checks/viewcheck.tcl}
}

# fair::sh -- run a command, its output to LOG; an error naming the log when it fails.
proc fair::sh {log args} {
    if {[catch {exec {*}$args >& $log} err]} {
        set fh [open $log]; set t [read $fh]; close $fh
        error "[lindex $args 0] failed (log $log):\n[join [lrange [split [string trim $t] \n] end-15 end] \n]"
    }
}

proc fair::readf {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}

# fair::bbox_area -- area in um2 of a .mag file's FIXED_BBOX (sky130A: one unit 0.01 um times magscale).
proc fair::bbox_area {mag} {
    set text [readf $mag]
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $text - num den
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text - x1 y1 x2 y2]} {
        error "$mag has no FIXED_BBOX"
    }
    set u [expr {0.01 * double($num) / $den}]
    set w [expr {($x2 - $x1) * $u}]; set h [expr {($y2 - $y1) * $u}]
    if {$w <= 0 || $h <= 0} {error "$mag: FIXED_BBOX $x1 $y1 $x2 $y2 is empty"}
    return [list [expr {$w * $h}] $w $h]
}

proc fair::main {argv} {
    variable runfiles
    global root env
    set cell [lindex $argv 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "usage: tclsh flow/8_fair.tcl CELL \[-kitcell NAME\] \[-build DIR\] \[-lib FILE\] \[-out FILE\] \[-reuse 0|1\]"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    set pdk [file normalize $env(PDK_ROOT)]
    set build [file join $root build]
    if {[info exists env(EBB_BUILD)] && $env(EBB_BUILD) ne ""} {set build $env(EBB_BUILD)}
    set opt [dict create -kitcell sky130_fd_sc_hd__dfxtp_1 -build "" -lib [file join $root views ${cell}__tt_025C_1v80.lib] \
        -out "" -reuse 0]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opt $k]} {error "unknown option $k"}
        dict set opt $k $v
    }
    set kit [dict get $opt -kitcell]
    if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $kit]} {error "-kitcell: \"$kit\" is not a sky130_fd_sc_hd cell name"}
    set ks [string map {sky130_fd_sc_hd__ {}} $kit]
    set dir [dict get $opt -build]
    if {$dir eq ""} {set dir [file join $build kit_$ks]}
    set dir [file normalize $dir]
    if {[string first $pdk/ $dir/] == 0} {error "run folder $dir is under PDK_ROOT"}
    set out [dict get $opt -out]
    if {$out eq ""} {set out [file join $root reports kit_${ks}_tt.dict]}
    set reuse [dict get $opt -reuse]
    if {$reuse ni {0 1}} {error "-reuse must be 0 or 1"}
    set src [file join $pdk sky130A libs.ref sky130_fd_sc_hd mag $kit.mag]
    set srcrel [string range $src [string length $pdk/] end]
    set info [file join $dir $kit run.info]
    set rcnet [file join $dir $kit 4_rc $kit.rc.spice]
    set cnet [file join $dir $kit 4_rc $kit.c.spice]
    set benchlib [file join $dir $kit 7_views ${kit}__tt_025C_1v80.lib]
    set copy [file join $dir $kit 1_cell $kit.mag]
    # the points come from CELL's committed Liberty: read it before the slow steps
    set own [rp::read_cell [dict get $opt -lib] $cell]
    set pt [rp::points $own $cell]

    if {!$reuse} {
        if {[catch {exec git -C $root status --porcelain -- {*}$runfiles} st]} {error "git status: $st"}
        if {[string trim $st] ne ""} {
            error "uncommitted changes in the code that makes the figures (commit them first, so that the\
                result names the code that ran):\n$st"
        }
        set commit [exec git -C $root rev-parse --short=7 HEAD]
        file mkdir $dir
        file delete -force [file join $dir $kit] $info
        set fp [file join $dir pdk.before]
        sh [file join $dir pdk.record.log] tclsh [file join $root checks pdk_unchanged.tcl] record $pdk $fp
        set magic [list magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]]
        set t0 [clock milliseconds]
        set env(EBB_FAIR_BUILD) $dir
        set env(EBB_FAIR_KITCELL) $kit
        sh [file join $dir 8_fair_rc.log] {*}$magic [file join $root flow 8_fair_rc.tcl] < /dev/null
        set tx [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts "8_fair: extracted $kit in $tx s: $rcnet"
        foreach f [list $rcnet $cnet] {
            if {![file isfile $f] || [file size $f] == 0} {error "$f was not written (see [file join $dir 8_fair_rc.log])"}
        }
        sh [file join $dir rc.verdict] tclsh [file join $root checks rc.tcl] $rcnet $cnet $kit
        puts "8_fair: checks/rc.tcl PASS (each net's total capacitance as in the C-only extraction)"
        set t0 [clock milliseconds]
        sh [file join $dir 6_char.log] tclsh [file join $root flow 6_char.tcl] $kit -corners tt -jobs 1 -build $dir
        set tc [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts "8_fair: characterised $kit at tt in $tc s: $benchlib"
        sh [file join $dir pdk.check.log] tclsh [file join $root checks pdk_unchanged.tcl] check $pdk $fp
        set code [rp::blobs $root $rp::codefiles]
        if {[catch {exec git hash-object $src} lblob]} {error "git hash-object $src: $lblob"}
        set fh [open $info w]
        puts $fh [list commit $commit code $code layout [list file $srcrel blob $lblob] seconds [list extract $tx char $tc]]
        close $fh
    }
    if {![file isfile $info]} {error "$info is missing (run without -reuse)"}
    set ri [readf $info]
    foreach f [list $benchlib $copy] {
        if {![file isfile $f]} {error "$f is missing (run without -reuse)"}
    }
    set bench [rp::read_cell $benchlib $kit]
    set f [rp::figures $bench $kit $pt]
    lassign [bbox_area $copy] area w h
    set figs {}
    foreach k $rp::fairkeys {dict set figs $k [format %.7g [expr {$k eq "area" ? $area : [dict get $f $k]}]]}
    set body [dict create format $rp::fairformat kitcell $kit corner tt model tt temp 25 vdd 1.80 \
        command "make report-fair" commit [dict get $ri commit] code [dict get $ri code] layout [dict get $ri layout] \
        points $pt figures $figs seconds [dict get $ri seconds]]
    set L {}
    lappend L "# [file tail $out] -- $kit through this project's parasitic extraction (ebb::extract -rc) and"
    lappend L "# bench (ebb::sim) at tt, read at the points of $cell's committed Liberty; written by `make report-fair`"
    lappend L "# (flow/8_fair.tcl) and read by `make report` (flow/8_report.tcl). CI does not re-run it."
    lappend L "# Units: area um2 (the layout's FIXED_BBOX, [format %.2f $w] x [format %.2f $h] um); times ns; energy pJ;"
    lappend L "# capacitance pF. setup and hold: the passing D edge, as in the Liberty. Do not edit by hand."
    dict for {k v} $body {lappend L [list $k $v]}
    set tmp $out.tmp
    file mkdir [file dirname $out]
    set fh [open $tmp w]; puts $fh [join $L \n]; close $fh
    # the file must read back as the report reads it
    if {[catch {rp::read_fair $tmp $kit} err]} {file delete $tmp; error "the result does not read back: $err"}
    file rename -force $tmp $out
    puts "8_fair: wrote $out"
}

if {[catch {fair::main $argv} e]} {
    puts stderr "8_fair: $e"
    exit 1
}
exit 0

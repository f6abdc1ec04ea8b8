#!/usr/bin/env tclsh
# 8_fair.tcl -- the same-bench run (`make report-fair`, mk/views.mk): CELL (dff_1), drawn from the current
# sources, and the kit's flip-flop, both through the same parasitic extraction and the same bench at tt in
# one run, and the small result file that `make report` (flow/8_report.tcl) reads.
#
#   tclsh flow/8_fair.tcl CELL [-kitcell NAME] [-build DIR] [-out FILE] [-jobs 1|2] [-reuse 0|1]
#     CELL      our cell, family_drive (dff_1); drawn from cells/<family>.tcl by flow/1_cell.tcl
#     -kitcell  default sky130_fd_sc_hd__dfxtp_1
#     -build    the run folder (default BUILD/fair, BUILD from $EBB_BUILD, else ROOT/build)
#     -out      default reports/fair_CELL_tt.dict
#     -jobs     2 (default): the two characterisations run at once, each one tclsh worker with one ngspice
#               thread; 1: one after the other
#     -reuse 1  skip steps 1-6 below and read DIR/run.info and the outputs of an earlier run
#
# Steps (DIR = the run folder, KIT = the kit cell):
#   0. Refuse to start when any file of rp::codefiles CELL (flow/8_report.tcl: drawing, extraction, bench,
#      this run) is untracked or has uncommitted changes: the commit the result names is then the code
#      that ran. Record HEAD, those files' git blobs, and a fingerprint of $PDK_ROOT.
#   1. CELL: Magic runs flow/1_cell.tcl (CELL=CELL, EBB_BUILD=DIR, no EBB_W: the recipe's own sizes) and
#      writes DIR/CELL/1_cell/CELL.mag and .gds; then flow/4_rc.tcl (`ebb::extract CELL -rc`) writes
#      DIR/CELL/4_rc/CELL.rc.spice and CELL.c.spice.
#   2. KIT: Magic runs flow/8_fair_rc.tcl: a scratch copy of $PDK_ROOT/.../mag/KIT.mag goes to
#      DIR/KIT/1_cell/, `extract path` is set, and `ebb::extract KIT -rc -build DIR` writes DIR/KIT/4_rc/.
#   3. checks/rc.tcl judges each RC netlist against its C-only one, as `make rc` does: both must PASS.
#   4. flow/6_char.tcl X -corners tt -jobs 1 -build DIR -netlist DIR/X/4_rc/X.rc.spice for X = CELL and
#      KIT: ebb::sim with its default settings writes DIR/X/6_char/tt.dict and
#      DIR/X/7_views/X__tt_025C_1v80.lib. With -jobs 2 both run at once.
#   5. $PDK_ROOT must be unchanged (checks/pdk_unchanged.tcl), and the code files must still be committed
#      with the blobs of step 0 (a change during the run fails it).
#   6. DIR/run.info: the commit, the code blobs, the kit layout's git blob, the jobs and the seconds.
#   7. Both Liberty files are read at the same points (the middle points of CELL's bench tables; the kit's
#      bench tables must have the same indices) by rp::points and rp::figures of flow/8_report.tcl, and
#      written to -out with the run's record. Area is each layout's FIXED_BBOX (width x height): ebb::sim
#      writes width x 5.44 um (our double height) for every cell, which is wrong for the kit's cell.
# Every failure exits 1 and leaves -out as it was.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval rp {variable library_only 1}
source [file join $here 8_report.tcl]

namespace eval fair {}

# fair::sh -- run a command, its output to LOG; an error naming the log when it fails.
proc fair::sh {log args} {
    if {[catch {exec {*}$args >& $log} err]} {
        error "[lindex $args 0] failed (log $log):\n[fair::tail $log]"
    }
}

proc fair::readf {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}

proc fair::tail {log} {
    if {[catch {readf $log} t]} {return "(no log: $t)"}
    return [join [lrange [split [string trim $t] \n] end-15 end] \n]
}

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

# fair::committed -- an error unless every file is tracked by git and has no uncommitted change.
proc fair::committed {root files} {
    foreach f $files {
        if {[catch {exec git -C $root ls-files --error-unmatch -- $f} err]} {
            error "$f is not tracked by git (commit it first, so that the result names the code that ran)"
        }
    }
    if {[catch {exec git -C $root status --porcelain -- {*}$files} st]} {error "git status: $st"}
    if {[string trim $st] ne ""} {
        error "uncommitted changes in the code that makes the figures (commit them first, so that the\
            result names the code that ran):\n$st"
    }
}

# fair::chars -- run the characterisations (list of {name log command...}), at most JOBS at once; each
#   job's output goes to its log. Returns dict name -> seconds (wall time of that job). An error names
#   every job that failed, after all have ended.
proc fair::chars {jobs specs} {
    variable done
    variable buf
    set secs {}
    set failed {}
    set queue $specs
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set open {}
        foreach s $batch {
            lassign $s name log
            set cmd [lrange $s 2 end]
            set ch [open |[concat $cmd [list 2>@1]] r]
            fconfigure $ch -blocking 0
            set buf($name) ""
            set t0($name) [clock milliseconds]
            fileevent $ch readable [list fair::collect $ch $name]
            dict set open $name [list $ch $log]
        }
        set done {}
        while {[llength $done] < [dict size $open]} {vwait fair::done}
        dict for {name v} $open {
            lassign $v ch log
            fconfigure $ch -blocking 1
            set rc [catch {close $ch} err]
            set fh [open $log w]; puts -nonewline $fh $buf($name); close $fh
            dict set secs $name [expr {([dict get $::fair::tend $name] - $t0($name)) / 1000.0}]
            if {$rc} {lappend failed "$name (log $log):\n[tail $log]"}
        }
    }
    if {[llength $failed]} {error "characterisation failed: [join $failed \n]"}
    return $secs
}

proc fair::collect {ch name} {
    variable buf
    append buf($name) [read $ch]
    if {[eof $ch]} {
        fileevent $ch readable {}
        dict set ::fair::tend $name [clock milliseconds]
        lappend ::fair::done $name
    }
}

proc fair::main {argv} {
    global root env
    set cell [lindex $argv 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "usage: tclsh flow/8_fair.tcl CELL \[-kitcell NAME\] \[-build DIR\] \[-out FILE\] \[-jobs 1|2\] \[-reuse 0|1\]"
    }
    set files [rp::codefiles $cell]
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    set pdk [file normalize $env(PDK_ROOT)]
    set build [file join $root build]
    if {[info exists env(EBB_BUILD)] && $env(EBB_BUILD) ne ""} {set build $env(EBB_BUILD)}
    set opt [dict create -kitcell sky130_fd_sc_hd__dfxtp_1 -build "" -out "" -jobs 2 -reuse 0]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opt $k]} {error "unknown option $k"}
        dict set opt $k $v
    }
    set kit [dict get $opt -kitcell]
    if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $kit]} {error "-kitcell: \"$kit\" is not a sky130_fd_sc_hd cell name"}
    set jobs [dict get $opt -jobs]
    if {$jobs ni {1 2}} {error "-jobs must be 1 or 2 (at most two heavy jobs at once)"}
    set dir [dict get $opt -build]
    if {$dir eq ""} {set dir [file join $build fair]}
    set dir [file normalize $dir]
    if {[string first $pdk/ $dir/] == 0} {error "run folder $dir is under PDK_ROOT"}
    set out [dict get $opt -out]
    if {$out eq ""} {set out [file join $root reports fair_${cell}_tt.dict]}
    set reuse [dict get $opt -reuse]
    if {$reuse ni {0 1}} {error "-reuse must be 0 or 1"}
    set src [file join $pdk sky130A libs.ref sky130_fd_sc_hd mag $kit.mag]
    set srcrel [string range $src [string length $pdk/] end]
    set info [file join $dir run.info]
    set mag [dict create $cell [file join $dir $cell 1_cell $cell.mag] $kit [file join $dir $kit 1_cell $kit.mag]]
    set blib {}
    foreach c [list $cell $kit] {dict set blib $c [file join $dir $c 7_views ${c}__tt_025C_1v80.lib]}

    if {!$reuse} {
        set tall [clock milliseconds]
        committed $root $files
        set commit [exec git -C $root rev-parse --short=7 HEAD]
        set code [rp::blobs $root $files]
        if {![file isfile $src]} {error "the kit's layout $src is missing"}
        if {[catch {exec git hash-object $src} lblob]} {error "git hash-object $src: $lblob"}
        file mkdir $dir
        file delete -force [file join $dir $cell] [file join $dir $kit] $info
        set fp [file join $dir pdk.before]
        sh [file join $dir pdk.record.log] tclsh [file join $root checks pdk_unchanged.tcl] record $pdk $fp
        set magic [list magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]]
        # 1. CELL from the sources: the recipe's own sizes (no EBB_W), into the run folder
        unset -nocomplain env(EBB_W)
        set env(CELL) $cell
        set env(EBB_CELL) $cell
        set env(EBB_BUILD) $dir
        file mkdir [file join $dir $cell 1_cell] [file join $dir $cell 4_rc]
        set t0 [clock milliseconds]
        sh [file join $dir $cell 1_cell 1_cell.log] {*}$magic [file join $root flow 1_cell.tcl] < /dev/null
        set sc [dict create build [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {![file isfile [dict get $mag $cell]]} {error "[dict get $mag $cell] was not written"}
        set t0 [clock milliseconds]
        sh [file join $dir $cell 4_rc 4_rc.log] {*}$magic [file join $root flow 4_rc.tcl] < /dev/null
        dict set sc extract [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts "8_fair: drew $cell in [dict get $sc build] s and extracted it in [dict get $sc extract] s"
        # 2. KIT from its own layout (a scratch copy)
        set t0 [clock milliseconds]
        set env(EBB_FAIR_BUILD) $dir
        set env(EBB_FAIR_KITCELL) $kit
        sh [file join $dir 8_fair_rc.log] {*}$magic [file join $root flow 8_fair_rc.tcl] < /dev/null
        set sk [dict create extract [expr {([clock milliseconds] - $t0) / 1000.0}]]
        puts "8_fair: extracted $kit in [dict get $sk extract] s"
        # 3. both RC netlists judged as `make rc` judges CELL's
        foreach c [list $cell $kit] {
            set rcnet [file join $dir $c 4_rc $c.rc.spice]
            set cnet [file join $dir $c 4_rc $c.c.spice]
            foreach f [list $rcnet $cnet] {
                if {![file isfile $f] || [file size $f] == 0} {error "$f was not written"}
            }
            sh [file join $dir $c 4_rc rc.verdict] tclsh [file join $root checks rc.tcl] $rcnet $cnet $c
            puts "8_fair: checks/rc.tcl PASS for $c (each net's total capacitance as in the C-only extraction)"
        }
        # 4. the bench, the same settings for both
        set specs {}
        foreach c [list $cell $kit] {
            lappend specs [list $c [file join $dir $c 6_char.log] tclsh [file join $root flow 6_char.tcl] $c \
                -corners tt -jobs 1 -build $dir -netlist [file join $dir $c 4_rc $c.rc.spice]]
        }
        set t0 [clock milliseconds]
        set cs [chars $jobs $specs]
        puts "8_fair: characterised $cell and $kit at tt ($jobs at once) in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        dict set sc char [dict get $cs $cell]
        dict set sk char [dict get $cs $kit]
        # 5. the kit unchanged, the code unchanged during the run
        sh [file join $dir pdk.check.log] tclsh [file join $root checks pdk_unchanged.tcl] check $pdk $fp
        committed $root $files
        if {[rp::blobs $root $files] ne $code} {error "the code that makes the figures changed during the run"}
        # 6. the record
        set total [expr {([clock milliseconds] - $tall) / 1000.0}]
        set fh [open $info w]
        puts $fh [list commit $commit code $code layout [list file $srcrel blob $lblob] jobs $jobs \
            seconds [list $cell $sc $kit $sk total $total]]
        close $fh
    }
    # 7. the figures
    if {![file isfile $info]} {error "$info is missing (run without -reuse)"}
    set ri [readf $info]
    foreach f [concat [dict values $blib] [dict values $mag]] {
        if {![file isfile $f]} {error "$f is missing (run without -reuse)"}
    }
    set own [rp::read_cell [dict get $blib $cell] $cell]
    set pt [rp::points $own $cell]
    set kt [rp::read_cell [dict get $blib $kit] $kit]
    set pk [rp::points $kt $kit]
    foreach k $rp::pointkeys {
        if {![rp::same [dict get $pt $k] [dict get $pk $k]]} {
            error "the bench tables differ: $k [dict get $pt $k] for $cell, [dict get $pk $k] for $kit"
        }
    }
    set figs {}
    set sizes {}
    foreach {c tree} [list $cell $own $kit $kt] {
        set f [rp::figures $tree $c $pt]
        lassign [bbox_area [dict get $mag $c]] area w h
        lappend sizes [format "%s %.2f x %.2f um" $c $w $h]
        set g {}
        foreach k $rp::fairkeys {dict set g $k [format %.7g [expr {$k eq "area" ? $area : [dict get $f $k]}]]}
        dict set figs $c $g
    }
    set pts {}
    dict for {k v} $pt {dict set pts $k [format %.7g $v]}
    set body [dict create format $rp::fairformat cell $cell kitcell $kit corner tt model tt temp 25 vdd 1.80 \
        command "make report-fair" jobs [dict get $ri jobs] commit [dict get $ri commit] code [dict get $ri code] \
        layout [dict get $ri layout] points $pts figures $figs seconds [dict get $ri seconds]]
    set L {}
    lappend L "# [file tail $out] -- $cell (drawn from the sources of the commit below) and $kit (its own layout)"
    lappend L "# through this project's parasitic extraction (ebb::extract -rc) and bench (ebb::sim) at tt in one run,"
    lappend L "# read at the same points; written by `make report-fair` (flow/8_fair.tcl), read by `make report`"
    lappend L "# (flow/8_report.tcl). CI does not re-run it. Do not edit by hand."
    lappend L "# Units: area um2 (each layout's FIXED_BBOX: [join $sizes {, }]); times ns; energy pJ;"
    lappend L "# capacitance pF; seconds s. setup and hold: the passing D edge, as in the Liberty; tr_*: Q transition."
    dict for {k v} $body {lappend L [list $k $v]}
    set tmp $out.tmp
    file mkdir [file dirname $out]
    set fh [open $tmp w]; puts $fh [join $L \n]; close $fh
    # the file must read back as the report reads it
    if {[catch {rp::read_fair $tmp $cell $kit} err]} {file delete $tmp; error "the result does not read back: $err"}
    file rename -force $tmp $out
    puts "8_fair: wrote $out"
}

if {[catch {fair::main $argv} e]} {
    puts stderr "8_fair: $e"
    exit 1
}
exit 0

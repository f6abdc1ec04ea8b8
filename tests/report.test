# report.test -- the same-bench comparison in reports/dff_1.md (issue 5, "Targets"): dff_1 and the kit's
# dfxtp_1 through this project's extraction and bench in one run (`make report-fair`, flow/8_fair.tcl,
# flow/8_fair_rc.tcl), its committed result file reports/fair_dff_1_tt.dict, the second table and the
# unmet list unmet/report.txt that flow/8_report.tcl (`make report`) builds from it.
#
# report-table-*   the committed report against the committed result file (second table) and dff_1's
#                  committed Liberty (first table), read here with plain regexps and computed here
# report-code-*    the committed result file names the current code: the git blobs of the files that make
#                  the figures (typed here) and of the kit's layout equal the current ones
# report-unmet-*   unmet/report.txt: one line per target not met and tau, with value, ratio and run
# report-target-*  each target just inside and just past its limit, one target alone not met while the rest
#                  are met; a ratio target that cannot be judged fails the report
# report-greater-* the greater of rise and fall (setup, hold, CLK-to-Q) and the setup + CLK-to-Q sum, with
#                  unequal figures in both orders, on both cells' columns
# report-file-*    a missing, empty, truncated or garbled result file makes the report fail and write nothing
# report-writer-*  flow/8_fair.tcl -reuse on a made-up run folder; missing inputs and unequal bench tables fail
# report-guard-*   flow/8_fair.tcl refuses to start with uncommitted or untracked code (a git copy of the tree)
# report-make-*    the make targets
# None of these runs Magic or ngspice: the slow run is `make report-fair`, outside CI.
# Expected answers are computed here from the issue's targets (typed below) and the files' figures, not
# with flow/8_report.tcl's procs.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval rt {
    variable root $::ebbtest::root
    variable n 0
    variable cell dff_1
    variable kit sky130_fd_sc_hd__dfxtp_1
    variable fair [file join $root reports fair_dff_1_tt.dict]
    variable lib [file join $root views dff_1__tt_025C_1v80.lib]
    variable report [file join $root reports dff_1.md]
    variable unmet [file join $root unmet report.txt]
    variable rep [file join $root flow 8_report.tcl]
    variable fairtool [file join $root flow 8_fair.tcl]
    # the files whose code makes the figures (drawing, extraction and its check, bench, the run and reader)
    variable codefiles {flow/1_cell.tcl scripts/ebb.tcl lib/ebb/ebb.tcl lib/ebb/template.tcl lib/ebb/cell.tcl
        cells/dff.tcl lib/ebb/extract.tcl flow/4_rc.tcl flow/8_fair_rc.tcl checks/rc.tcl lib/ebb/sim.tcl
        lib/ebb/liberty.tcl flow/6_char.tcl flow/8_fair.tcl flow/8_report.tcl checks/viewcheck.tcl}
    # the same-bench rows: name key unit scale decimals target (issue 5, "Targets": {ratio L} or hold's
    # {notgreater}); the tau row is separate
    variable spec {
        "Area" area um2 1 2 {ratio 1.00}
        "CLK-to-Q, Q rising" cell_rise ps 1000 1 {ratio 1.00}
        "CLK-to-Q, Q falling" cell_fall ps 1000 1 {ratio 1.00}
        "Q transition, Q rising" tr_rise ps 1000 1 {ratio 1.10}
        "Q transition, Q falling" tr_fall ps 1000 1 {ratio 1.10}
        "Setup, D rising" setup_rise ps 1000 1 {}
        "Setup, D falling" setup_fall ps 1000 1 {}
        "Setup (greater of the two)" setup ps 1000 1 {}
        "Greater setup + greater CLK-to-Q" setup_c2q ps 1000 1 {ratio 1.00}
        "Hold, D rising" hold_rise ps 1000 1 {}
        "Hold, D falling" hold_fall ps 1000 1 {}
        "Hold (greater of the two)" hold ps 1000 1 {notgreater}
        "Clock energy per cycle (CLK rise + fall internal energy)" energy fJ 1000 1 {ratio 1.00}
        "CLK capacitance" cap_clk fF 1000 2 {}
        "D capacitance" cap_d fF 1000 2 {}
    }
    variable taurow {{Metastability tau} {not measured} {not measured} - {at most the kit's} {not measured: ebb::meta is not built (issue 6)}}
    variable pre "dff_1 against dfxtp_1 on the same bench at tt:"
}

proc rt::readf {f} {
    if {![file exists $f]} {error "input $f is missing"}
    set fh [open $f rb]; set t [read $fh]; close $fh; return $t
}
proc rt::writef {f t} {file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh; return $f}
proc rt::tmp {name} {return [file join [ebbtest::tmpdir] report-[incr rt::n]-$name]}

# rt::fairdict -- a result file as a dict (comment lines dropped), read with plain Tcl.
proc rt::fairdict {{file ""}} {
    if {$file eq ""} {set file $rt::fair}
    set body {}
    foreach l [split [readf $file] \n] {if {[string index $l 0] ne "#"} {lappend body $l}}
    return [join $body \n]
}
proc rt::dictfile {name d} {
    set L {}
    dict for {k v} $d {lappend L [list $k $v]}
    return [writef [tmp $name] [join $L \n]\n]
}
# rt::fairvariant -- a copy of the committed result file (or of the dict BASE) with key paths set to values.
proc rt::fairvariant {name args} {
    set d [fairdict]
    foreach {path v} $args {dict set d {*}$path $v}
    return [dictfile $name $d]
}

# rt::metbase -- a result dict whose dff_1 meets every target: the committed kit figures, dff_1's 0.9 times
# the kit's (setup and hold 50 and 10 ps less than the kit's), so that one figure can be moved alone.
proc rt::metbase {} {
    set d [fairdict]
    set k [dict get $d figures $rt::kit]
    set a {}
    dict for {key v} $k {
        switch -glob -- $key {
            setup_* {dict set a $key [expr {$v - 0.050}]}
            hold_*  {dict set a $key [expr {$v - 0.010}]}
            default {dict set a $key [expr {0.9 * $v}]}
        }
    }
    dict set d figures $rt::cell $a
    return $d
}

# --- a plain reader of our own Liberty (layout of lib/ebb/liberty.tcl's output), for the first table ----
proc rt::pin {lib p} {
    set i [string first "pin (\"$p\")" $lib]
    if {$i < 0} {error "no pin $p"}
    set j [string first "\n        pin (" $lib [expr {$i + 5}]]
    if {$j < 0} {set j end}
    return [string range $lib $i $j]
}
proc rt::tab {text name {after ""}} {
    if {$after ne ""} {
        set i [string first $after $text]
        if {$i < 0} {error "no $after"}
        set text [string range $text $i end]
    }
    if {![regexp "$name \\(\"\[^\"\]*\"\\) \\{(\[^\}\]*)\\}" $text - body]} {error "no $name"}
    set ix {}
    foreach k {index_1 index_2} {
        if {[regexp "$k\\(\"(\[^\"\]*)\"\\)" $body - v]} {
            lappend ix [lmap x [split $v ,] {string trim $x}]
        } else {
            lappend ix {}
        }
    }
    regexp {values\(([^;]*)\);} $body - vals
    set rows {}
    foreach {- r} [regexp -all -inline {"([^"]*)"} $vals] {lappend rows [lmap x [split $r ,] {string trim $x}]}
    return [list {*}$ix $rows]
}
proc rt::mid {l} {return [lindex $l [expr {[llength $l] / 2}]]}
proc rt::at_mid {t} {
    lassign $t i1 i2 rows
    if {[llength $i2]} {return [lindex $rows [expr {[llength $i1] / 2}] [expr {[llength $i2] / 2}]]}
    return [lindex $rows 0 [expr {[llength $i1] / 2}]]
}
# rt::libfigs -- the figures of our Liberty text at its middle points (um2, ns, pJ, pF).
proc rt::libfigs {lib} {
    regexp {\n\s*area : ([-0-9.eE+]+);} $lib - area
    set q [pin $lib Q]; set d [pin $lib D]; set c [pin $lib CLK]
    set f [dict create area $area]
    foreach {k t} {cell_rise cell_rise cell_fall cell_fall tr_rise rise_transition tr_fall fall_transition} {
        dict set f $k [at_mid [tab $q $t {timing_type : "rising_edge"}]]
    }
    foreach k {setup hold} {
        foreach e {rise fall} {
            dict set f ${k}_$e [at_mid [tab $d ${e}_constraint "timing_type : \"${k}_rising\""]]
        }
    }
    dict set f energy [expr {[at_mid [tab $c rise_power]] + [at_mid [tab $c fall_power]]}]
    regexp {\n\s*capacitance : ([-0-9.eE+]+);} $c - cc
    regexp {\n\s*capacitance : ([-0-9.eE+]+);} $d - cd
    dict set f cap_clk $cc
    dict set f cap_d $cd
    return $f
}

# --- the report's tables ----------------------------------------------------------------------------
# rt::rows -- table rows of a part of a report text: dict name -> list of cells.
proc rt::rows {text} {
    set rows {}
    foreach l [split $text \n] {
        if {![string match "| *" $l] || [string match "|---*" $l] || [string match "| figure *" $l]} continue
        set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        dict set rows [lindex $cells 0] [lrange $cells 1 end]
    }
    return $rows
}
proc rt::fairpart {text} {
    set i [string first "through the same extraction and the same bench" $text]
    if {$i < 0} {error "no same-bench section"}
    return [string range $text $i end]
}
proc rt::fairrows {text} {return [rows [fairpart $text]]}
proc rt::firstrows {text} {
    set i [string first "through the same extraction and the same bench" $text]
    return [rows [string range $text 0 $i]]
}

# rt::derive -- the greater values, computed here: setup, hold, the greater CLK-to-Q, and their sum.
proc rt::derive {f} {
    dict set f setup [expr {max([dict get $f setup_rise], [dict get $f setup_fall])}]
    dict set f hold [expr {max([dict get $f hold_rise], [dict get $f hold_fall])}]
    dict set f setup_c2q [expr {[dict get $f setup] + max([dict get $f cell_rise], [dict get $f cell_fall])}]
    return $f
}
# rt::verdict -- met / not met / - for a target, computed here.
proc rt::verdict {target a b} {
    switch -- [lindex $target 0] {
        ratio {return [expr {$a / $b <= [lindex $target 1] + 1e-12 ? "met" : "not met"}]}
        notgreater {return [expr {$a <= $b ? "met" : "not met"}]}
    }
    return "-"
}
proc rt::ttext {target} {
    switch -- [lindex $target 0] {
        ratio {return "at most [lindex $target 1]x"}
        notgreater {return "no greater than the kit's"}
    }
    return "-"
}
# rt::expect -- the expected same-bench rows {dff_1 kit ratio target met} from a result dict.
proc rt::expect {d} {
    set a [derive [dict get $d figures $rt::cell]]; set b [derive [dict get $d figures $rt::kit]]
    set out {}
    foreach {name k unit scale dec target} $rt::spec {
        set va [expr {[dict get $a $k] * $scale}]; set vb [expr {[dict get $b $k] * $scale}]
        dict set out $name [list [format "%.${dec}f %s" $va $unit] [format "%.${dec}f %s" $vb $unit] \
            [format %.3f [expr {$va / $vb}]] [ttext $target] [verdict $target [dict get $a $k] [dict get $b $k]]]
    }
    dict set out [lindex $rt::taurow 0] [lrange $rt::taurow 1 end]
    return $out
}
# rt::notmet -- names of the rows whose target is not met (computed here).
proc rt::notmet {d} {
    set out {}
    dict for {name cells} [expect $d] {if {[lindex $cells 4] eq "not met"} {lappend out $name}}
    return $out
}
# rt::unmetitems -- the items of an unmet-list text (parsed here).
proc rt::unmetitems {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^\s*#} $l] || [string trim $l] eq ""} continue
        if {![regexp {^\s*([^|]*?)\s*\|\s*(.*)$} $l - item reason]} {lappend out "BAD $l"; continue}
        lappend out $item
    }
    return $out
}
proc rt::unmetline {text item} {
    foreach l [split $text \n] {
        if {[string first "$item |" $l] == 0} {return [string range $l [string length "$item |"] end]}
    }
    return ""
}
# rt::run_report -- flow/8_report.tcl dff_1 with a result file; result {exitcode output report-exists
# report-text unmet-text}.
proc rt::run_report {fairfile} {
    set out [tmp r.md]; set u [tmp u.txt]
    lassign [ebbtest::run tclsh $rt::rep dff_1 -fair $fairfile -out $out -unmet $u] rc msg
    set t [expr {[file exists $out] ? [readf $out] : ""}]
    set ut [expr {[file exists $u] ? [readf $u] : ""}]
    return [list $rc $msg [file exists $out] $t $ut]
}

# ---------------------------------------------------------------------------------------------------
test report-table-1.1 {the committed same-bench table: dff_1 and dfxtp_1 from the committed result file, ratio, target, met; the tau row} -body {
    set want [rt::expect [rt::fairdict]]
    set got [rt::fairrows [rt::readf $rt::report]]
    set bad {}
    dict for {name cells} $want {
        if {![dict exists $got $name]} {lappend bad "$name: missing"; continue}
        if {[dict get $got $name] ne $cells} {lappend bad "$name: [dict get $got $name] != $cells"}
    }
    list [dict size $got] [lrange [dict keys $got] 0 1] [lindex [dict keys $got] end] $bad
} -result {16 {Area {CLK-to-Q, Q rising}} {Metastability tau} {}}

test report-table-1.2 {the report names the run's command, commit, corner and result file, says CI does not re-run it, and is not STALE} -body {
    set t [rt::fairpart [rt::readf $rt::report]]
    set d [rt::fairdict]
    list [regexp "one run, `make report-fair` at commit [dict get $d commit], corner tt \\(models tt, 25 C, 1.80 V\\)" $t] \
        [regexp {CI does not re-run\s+`make report-fair`} $t] [regexp {reports/fair_dff_1_tt.dict} $t] [regexp {STALE} $t] \
        [dict get $d command] [dict get $d cell] [dict get $d kitcell] [dict get $d corner] [dict get $d model] \
        [dict get $d temp] [dict get $d vdd]
} -result {1 1 1 0 {make report-fair} dff_1 sky130_fd_sc_hd__dfxtp_1 tt tt 25 1.80}

test report-table-1.3 {the committed report and unmet/report.txt are what flow/8_report.tcl writes now from the committed files} -body {
    lassign [rt::run_report $rt::fair] rc msg ex t u
    list $rc [expr {$t eq [rt::readf $rt::report]}] [expr {$u eq [rt::readf $rt::unmet]}]
} -result {0 1 1}

test report-table-1.4 {the run's points are the middle points of ebb::sim's default tables (typed here)} -body {
    set p [dict get [rt::fairdict] points]
    set bad {}
    foreach {k v} {clk_slew 0.1224745 load 0.0034346 con_clk_slew 0.5 con_d_slew 0.5 pwr_slew 0.1224745} {
        if {abs([dict get $p $k] - $v) > 1e-9} {lappend bad "$k [dict get $p $k] != $v"}
    }
    set bad
} -result {}

test report-table-1.5 {areas: the kit's layout FIXED_BBOX 1472 x 544 half-units of 0.01 um; dff_1 whole 0.46 um sites x 5.44 um} -body {
    set f [dict get [rt::fairdict] figures]
    set k [expr {[dict get $f $rt::cell area] / (0.46 * 5.44)}]
    list [format %.4f [dict get $f $rt::kit area]] [expr {abs($k - round($k)) < 1e-5}]
} -result [list [format %.4f [expr {1472 * 0.005 * 544 * 0.005}]] 1]

test report-table-1.6 {the first table: dff_1's column is its committed Liberty at its middle points (read here)} -body {
    set a [rt::libfigs [rt::readf $rt::lib]]
    set a [rt::derive $a]
    set got [rt::firstrows [rt::readf $rt::report]]
    set bad {}
    foreach {name k unit scale dec} {"Area" area um2 1 1 "CLK-to-Q, Q rising" cell_rise ps 1000 1 "CLK-to-Q, Q falling" cell_fall ps 1000 1
            "Setup (greater of the two)" setup ps 1000 1 "Hold (greater of the two)" hold ps 1000 1
            "Clock energy per cycle (CLK rise + fall internal energy)" energy fJ 1000 1 "D capacitance" cap_d fF 1000 2} {
        set w [format "%.${dec}f %s" [expr {[dict get $a $k] * $scale}] $unit]
        if {[lindex [dict get $got $name] 0] ne $w} {lappend bad "$name: [lindex [dict get $got $name] 0] != $w"}
    }
    list [dict size $got] $bad
} -result {12 {}}

# ---------------------------------------------------------------------------------------------------
test report-code-2.1 {the committed result file names the current code: its files are the list typed here, each git blob as now} -body {
    set d [rt::fairdict]
    set code [dict get $d code]
    set bad {}
    foreach f $rt::codefiles {
        if {![dict exists $code $f]} {lappend bad "$f: not named"; continue}
        set now [exec git hash-object [file join $rt::root $f]]
        if {$now ne [dict get $code $f]} {lappend bad "$f: changed since the run at [dict get $d commit] (re-run make report-fair)"}
    }
    list [expr {[lsort [dict keys $code]] eq [lsort $rt::codefiles]}] $bad
} -result {1 {}}

test report-code-2.2 {the committed result file names the kit's layout and its git blob as it is now} -body {
    set d [rt::fairdict]
    set f [dict get $d layout file]
    list $f [expr {[exec git hash-object [file join $::env(PDK_ROOT) $f]] eq [dict get $d layout blob]}]
} -result {sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfxtp_1.mag 1}

test report-code-2.3 {the run's commit is in this repository's history, and each named blob is the file's blob at that commit} -body {
    set d [rt::fairdict]
    set c [dict get $d commit]
    set bad {}
    if {[catch {exec git -C $rt::root merge-base --is-ancestor $c HEAD}]} {lappend bad "commit $c is not an ancestor of HEAD"}
    dict for {f b} [dict get $d code] {
        if {[catch {exec git -C $rt::root rev-parse $c:$f} h] || $h ne $b} {lappend bad "$f: $h != $b"}
    }
    set bad
} -result {}

test report-code-2.4 {code changed since the run: the report says STALE and the unmet list names what changed} -body {
    lassign [rt::run_report [rt::fairvariant blob.dict {code cells/dff.tcl} [string repeat 0 40]]] rc msg ex t u
    list $rc [regexp {STALE: changed since that run: cells/dff\.tcl\. Re-run `make report-fair`} $t] \
        [regexp "(?n)^[string map {( \\( ) \\)} $rt::pre] figures stale \\| changed since the run .*: cells/dff.tcl; re-run make report-fair$" $u]
} -result {0 1 1}

# ---------------------------------------------------------------------------------------------------
test report-unmet-3.1 {unmet/report.txt: exactly one line per target not met (computed here) and the tau line, each with value, ratio and run} -body {
    set d [rt::fairdict]
    set u [rt::readf $rt::unmet]
    set want [lmap n [rt::notmet $d] {string cat $rt::pre " " $n}]
    lappend want "$rt::pre Metastability tau"
    set rows [rt::expect $d]
    set bad {}
    foreach n [rt::notmet $d] {
        lassign [dict get $rows $n] va vb r
        set line [rt::unmetline $u "$rt::pre $n"]
        foreach s [list "$va against $vb" "ratio $r" "`make report-fair` at commit [dict get $d commit]" "corner tt (models tt, 25 C, 1.80 V)" \
                "target [rt::ttext [lindex $rt::spec [expr {[lsearch -exact $rt::spec $n] + 5}]]]" reports/fair_dff_1_tt.dict] {
            if {[string first $s $line] < 0} {lappend bad "$n: no \"$s\""}
        }
    }
    set tau [rt::unmetline $u "$rt::pre Metastability tau"]
    if {![string match "*not measured: ebb::meta is not built (issue 6)*commit [dict get $d commit]*" $tau]} {lappend bad "tau: $tau"}
    list [expr {[rt::unmetitems $u] eq $want}] $bad
} -result {1 {}}

test report-unmet-3.2 {unmet/report.txt is read by checks/unmet.tcl (alone in a folder): PASS, one item per line} -body {
    set dir [rt::tmp unmet]
    file mkdir $dir
    file copy $rt::unmet [file join $dir report.txt]
    lassign [ebbtest::run tclsh [file join $rt::root checks unmet.tcl] $dir] rc out
    list $rc [string equal [lindex [split $out \n] end] "PASS: [llength [rt::unmetitems [rt::readf $rt::unmet]]] unmet items listed"]
} -result {0 1}

# ---------------------------------------------------------------------------------------------------
# Targets: a made-up result where dff_1 meets every target; then one figure moved alone.

test report-target-4.1 {dff_1 meeting every target: every target row "met", the unmet list holds tau alone} -body {
    lassign [rt::run_report [rt::dictfile met.dict [rt::metbase]]] rc msg ex t u
    set met {}
    dict for {name cells} [rt::fairrows $t] {if {[lindex $cells 3] ne "-"} {lappend met [lindex $cells 4]}}
    list $rc [lsort -unique $met] [rt::unmetitems $u]
} -result [list 0 [lsort -unique {met {not measured: ebb::meta is not built (issue 6)}}] [list "$rt::pre Metastability tau"]]

# rt::moved -- the met base with one dff_1 figure set so that the row's value is F times its limit.
proc rt::moved {row f} {
    set d [rt::metbase]
    set a [dict get $d figures $rt::cell]; set b [rt::derive [dict get $d figures $rt::kit]]
    set i [lsearch -exact $rt::spec $row]
    lassign [lrange $rt::spec [expr {$i + 1}] [expr {$i + 5}]] k - - - target
    set lim [expr {[lindex $target 0] eq "ratio" ? [lindex $target 1] * [dict get $b $k] : [dict get $b $k]}]
    # the limit moved by F: relative for positive figures, by |limit| for hold (negative)
    set v [expr {$lim + ($f - 1.0) * abs($lim)}]
    switch -- $k {
        setup_c2q {
            # the sum: move dff_1's greater setup (setup_fall stays the greater)
            set c2q [expr {max([dict get $a cell_rise], [dict get $a cell_fall])}]
            dict set a setup_fall [expr {$v - $c2q}]
            dict set a setup_rise [expr {min([dict get $a setup_rise], $v - $c2q - 0.001)}]
        }
        hold {
            dict set a hold_rise $v
            dict set a hold_fall [expr {$v - 0.005}]
        }
        default {dict set a $k $v}
    }
    dict set d figures $rt::cell $a
    return [rt::dictfile $k.dict $d]
}
set i 0
foreach row {"Area" "CLK-to-Q, Q rising" "CLK-to-Q, Q falling" "Q transition, Q rising" "Q transition, Q falling"
        "Greater setup + greater CLK-to-Q" "Hold (greater of the two)"
        "Clock energy per cycle (CLK rise + fall internal energy)"} {
    incr i
    test report-target-4.2.$i "$row: 1e-6 past its limit alone is not met (one unmet line besides tau); at the limit and 1e-6 inside, met" -body {
        set out {}
        foreach f {1.000001 1.0 0.999999} {
            lassign [rt::run_report [rt::moved $row $f]] rc msg ex t u
            set nm {}
            dict for {name cells} [rt::fairrows $t] {if {[lindex $cells 4] eq "not met"} {lappend nm $name}}
            lappend out $rc $nm [llength [rt::unmetitems $u]]
        }
        set out
    } -result [list 0 [list $row] 2 0 {} 1 0 {} 1]
}

test report-target-4.3 {a ratio target whose kit figure is not positive (setup + CLK-to-Q of the kit at or below 0) cannot be judged: the report fails and writes nothing} -body {
    set out {}
    foreach s {0 -0.5} {
        set d [rt::fairdict]
        set q [expr {max([dict get $d figures $rt::kit cell_rise], [dict get $d figures $rt::kit cell_fall])}]
        dict set d figures $rt::kit setup_rise [expr {$s - $q}]
        dict set d figures $rt::kit setup_fall [expr {$s - $q - 0.001}]
        lassign [rt::run_report [rt::dictfile nonpos.dict $d]] rc msg ex
        lappend out $rc $ex [regexp {cannot be judged} $msg]
    }
    set out
} -result {1 0 1 1 0 1}

test report-target-4.4 {the hold target judges the greater of D rising and D falling of each cell, in both orders of each} -body {
    # greater: dff_1 -20 ps > kit -50 ps (not met); the least would give -90 < -60 (met)
    set out {}
    foreach {ar af br bf} {-0.020 -0.090 -0.050 -0.060  -0.090 -0.020 -0.050 -0.060
                           -0.020 -0.090 -0.060 -0.050  -0.090 -0.020 -0.060 -0.050} {
        lassign [rt::run_report [rt::fairvariant h.dict {figures dff_1 hold_rise} $ar {figures dff_1 hold_fall} $af \
            "figures $rt::kit hold_rise" $br "figures $rt::kit hold_fall" $bf]] rc msg ex t
        lappend out [lrange [dict get [rt::fairrows $t] "Hold (greater of the two)"] 0 4]
    }
    lsort -unique $out
} -result {{{-20.0 ps} {-50.0 ps} 0.400 {no greater than the kit's} {not met}}}

# ---------------------------------------------------------------------------------------------------
# Greater of two, in both orders, on both columns; the sum.

test report-greater-5.1 {setup: rise greater, then fall greater, on dff_1's column and on the kit's: the greater row shows the greater} -body {
    set out {}
    foreach c [list $rt::cell $rt::kit] col {0 1} {
        foreach {r f} {0.250 0.100 0.100 0.250} {
            lassign [rt::run_report [rt::fairvariant g.dict "figures $c setup_rise" $r "figures $c setup_fall" $f]] rc msg ex t
            lappend out $rc [lindex [dict get [rt::fairrows $t] "Setup (greater of the two)"] $col]
        }
    }
    set out
} -result {0 {250.0 ps} 0 {250.0 ps} 0 {250.0 ps} 0 {250.0 ps}}

test report-greater-5.2 {hold, negative figures: rise greater (less negative), then fall greater, on both columns} -body {
    set out {}
    foreach c [list $rt::cell $rt::kit] col {0 1} {
        foreach {r f} {-0.020 -0.090 -0.090 -0.020} {
            lassign [rt::run_report [rt::fairvariant g.dict "figures $c hold_rise" $r "figures $c hold_fall" $f]] rc msg ex t
            lappend out $rc [lindex [dict get [rt::fairrows $t] "Hold (greater of the two)"] $col]
        }
    }
    set out
} -result {0 {-20.0 ps} 0 {-20.0 ps} 0 {-20.0 ps} 0 {-20.0 ps}}

test report-greater-5.3 {greater setup + greater CLK-to-Q in all four orders, on both columns: 250 + 400 ps (least + least would be 400, the mixed ones 500 and 550)} -body {
    set out {}
    foreach c [list $rt::cell $rt::kit] col {0 1} {
        foreach {sr sf cr cf} {0.250 0.100 0.400 0.300  0.100 0.250 0.400 0.300  0.250 0.100 0.300 0.400  0.100 0.250 0.300 0.400} {
            lassign [rt::run_report [rt::fairvariant s.dict "figures $c setup_rise" $sr "figures $c setup_fall" $sf \
                "figures $c cell_rise" $cr "figures $c cell_fall" $cf]] rc msg ex t
            lappend out [lindex [dict get [rt::fairrows $t] "Greater setup + greater CLK-to-Q"] $col]
        }
    }
    lsort -unique $out
} -result {{650.0 ps}}

test report-greater-5.4 {the sum's target uses the greater of each pair: dff_1 at 650 ps against the kit at 640 ps is not met in every order} -body {
    set out {}
    foreach {sr sf cr cf} {0.250 0.100 0.400 0.300  0.100 0.250 0.300 0.400} {
        lassign [rt::run_report [rt::fairvariant s.dict {figures dff_1 setup_rise} $sr {figures dff_1 setup_fall} $sf \
            {figures dff_1 cell_rise} $cr {figures dff_1 cell_fall} $cf \
            "figures $rt::kit setup_rise" 0.240 "figures $rt::kit setup_fall" 0.200 \
            "figures $rt::kit cell_rise" 0.390 "figures $rt::kit cell_fall" 0.400]] rc msg ex t
        lappend out [lrange [dict get [rt::fairrows $t] "Greater setup + greater CLK-to-Q"] 0 4]
    }
    lsort -unique $out
} -result {{{650.0 ps} {640.0 ps} 1.016 {at most 1.00x} {not met}}}

# ---------------------------------------------------------------------------------------------------
# A missing or garbled result file fails the report.

test report-file-6.1 {make report in a copy of the tree without the result file fails and leaves the report and the unmet list as they were} -body {
    set c [ebbtest::copy_tree]
    file delete [file join $c reports fair_dff_1_tt.dict]
    set before [rt::readf [file join $c reports dff_1.md]]
    set ub [rt::readf [file join $c unmet report.txt]]
    lassign [ebbtest::run make -C $c BUILD=[file join $c build] report] rc out
    list [expr {$rc != 0}] [regexp {fair_dff_1_tt.dict: missing} $out] [expr {[rt::readf [file join $c reports dff_1.md]] eq $before}] \
        [expr {[rt::readf [file join $c unmet report.txt]] eq $ub}]
} -result {1 1 1 1}

test report-file-6.2 {make report in a copy with the result file cut in half fails and leaves the report and the unmet list as they were} -body {
    set c [ebbtest::copy_tree]
    set f [file join $c reports fair_dff_1_tt.dict]
    set t [rt::readf $f]
    rt::writef $f [string range $t 0 [expr {[string length $t] / 2}]]
    set before [rt::readf [file join $c reports dff_1.md]]
    set ub [rt::readf [file join $c unmet report.txt]]
    lassign [ebbtest::run make -C $c BUILD=[file join $c build] report] rc out
    list [expr {$rc != 0}] [regexp {8_report: .*fair_dff_1_tt.dict} $out] [expr {[rt::readf [file join $c reports dff_1.md]] eq $before}] \
        [expr {[rt::readf [file join $c unmet report.txt]] eq $ub}]
} -result {1 1 1 1}

test report-file-6.3 {make report in an unchanged copy of the tree (not a git repository) passes and writes the same same-bench table and unmet list} -body {
    set c [ebbtest::copy_tree]
    lassign [ebbtest::run make -C $c BUILD=[file join $c build] report] rc out
    list $rc [expr {[rt::fairpart [rt::readf [file join $c reports dff_1.md]]] eq [rt::fairpart [rt::readf $rt::report]]}] \
        [expr {[rt::readf [file join $c unmet report.txt]] eq [rt::readf $rt::unmet]}]
} -result {0 1 1}

test report-file-6.4 {an empty result file fails the report, which writes nothing} -body {
    lassign [rt::run_report [rt::writef [rt::tmp empty.dict] ""]] rc msg ex t u
    list $rc $ex [expr {$u eq ""}]
} -result {1 0 1}

# each variant: {name key-path value}; each must fail and write no report
set rt::variants [list \
    nonnumber   {figures dff_1 cell_rise}   0.48x \
    hex         {figures dff_1 cell_fall}   0x1 \
    nan         [list figures $rt::kit energy]      NaN \
    inf         {figures dff_1 setup_rise}  Inf \
    blank       [list figures $rt::kit cap_d]       {} \
    negcap      {figures dff_1 cap_clk}     -0.0017 \
    zerodelay   [list figures $rt::kit cell_rise]   0 \
    zerotrans   {figures dff_1 tr_fall}     0 \
    negarea     [list figures $rt::kit area] -20.0 \
    wrongcell   {cell}                      dff_2 \
    wrongkit    {kitcell}                   sky130_fd_sc_hd__dfxtp_2 \
    nokit       {kitcell}                   nokit \
    corner      {corner}                    ss \
    model       {model}                     ss \
    temp        {temp}                      100 \
    vdd         {vdd}                       1.60 \
    format      {format}                    ebb-fair-1 \
    commit      {commit}                    xyz \
    jobs        {jobs}                      3 \
    blob        {code lib/ebb/sim.tcl}      1234 \
    point       {points con_d_slew}         0 \
    pointtext   {points load}               x \
    seconds     {seconds total}             -1 \
    cellsecs    {seconds dff_1 char}        -1 \
]
set i 0
foreach {name path value} $rt::variants {
    incr i
    test report-file-6.5.$i "a result file with $path = \"$value\" ($name) fails the report, which writes nothing" -body {
        lassign [rt::run_report [rt::fairvariant $name.dict $path $value]] rc msg ex t u
        list $rc $ex [expr {$u eq ""}] [regexp {^8_report: } $msg]
    } -result {1 0 1 1}
}

test report-file-6.6 {a figure missing, an unknown figure, a key twice, no seconds, a code file missing or one too many: each fails} -body {
    set d [rt::fairdict]
    set out {}
    set v $d; dict set v figures dff_1 [dict remove [dict get $d figures dff_1] hold_fall]
    lappend out [lindex [rt::run_report [rt::dictfile miss.dict $v]] 0]
    set v $d; dict set v figures $rt::kit [concat [dict get $d figures $rt::kit] {leakage 1.0}]
    lappend out [lindex [rt::run_report [rt::dictfile extra.dict $v]] 0]
    set L {}
    dict for {k x} $d {lappend L [list $k $x]}
    lappend L [list corner tt]
    lappend out [lindex [rt::run_report [rt::writef [rt::tmp twice.dict] [join $L \n]]] 0]
    lappend out [lindex [rt::run_report [rt::dictfile nosec.dict [dict remove $d seconds]]] 0]
    set v $d; dict set v code [dict remove [dict get $d code] cells/dff.tcl]
    lappend out [lindex [rt::run_report [rt::dictfile nocode.dict $v]] 0]
    set v $d; dict set v code [concat [dict get $d code] [list cells/other.tcl [string repeat a 40]]]
    lappend out [lindex [rt::run_report [rt::dictfile morecode.dict $v]] 0]
    set v $d; dict set v figures [dict remove [dict get $d figures] $rt::kit]
    lappend out [lindex [rt::run_report [rt::dictfile onecell.dict $v]] 0]
} -result {1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------------
# flow/8_fair.tcl writes the result file from a run folder.

# rt::runfolder -- a made-up run folder: dff_1's committed Liberty as dff_1's bench Liberty and, renamed,
# with its CLK-to-Q values times 1.5, as the kit's; a made-up dff_1.mag (11 sites), the kit's .mag copied;
# a run.info.
proc rt::runfolder {args} {
    set o [dict merge {lib 1 info 1 mag 1 index 0} $args]
    set d [tmp run]
    set k $rt::kit
    file mkdir [file join $d $k 1_cell] [file join $d $k 7_views] [file join $d dff_1 1_cell] [file join $d dff_1 7_views]
    file copy [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $k.mag] [file join $d $k 1_cell $k.mag]
    if {[dict get $o mag]} {
        writef [file join $d dff_1 1_cell dff_1.mag] "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< properties >>\nstring FIXED_BBOX 0 0 1012 1088\n<< end >>\n"
    }
    set lib [readf $rt::lib]
    writef [file join $d dff_1 7_views dff_1__tt_025C_1v80.lib] $lib
    if {[dict get $o lib]} {
        set kl [string map [list {cell ("dff_1")} "cell (\"$k\")"] $lib]
        # the kit's CLK-to-Q rise table: each value times 1.5
        set i [string first {cell_rise ("} $kl]
        set j [string first {values(} $kl $i]
        set e [string first {);} $kl $j]
        set vals [string range $kl $j $e]
        regsub -all {[0-9]+\.[0-9]+} $vals {[format %.7f [expr {\0 * 1.5}]]} vals
        set kl [string replace $kl $j $e [subst -nobackslashes -novariables $vals]]
        if {[dict get $o index]} {
            # another middle CLK slew in the kit's CLK-to-Q rise table
            set i [string first {cell_rise ("} $kl]
            set j [string first {0.1224745} $kl $i]
            set kl [string replace $kl $j [expr {$j + 8}] 0.2000000]
        }
        writef [file join $d $k 7_views ${k}__tt_025C_1v80.lib] $kl
    }
    if {[dict get $o info]} {
        set b [string repeat a 40]
        set code {}
        foreach f $rt::codefiles {dict set code $f $b}
        writef [file join $d run.info] [list commit abcdef1 code $code \
            layout [list file sky130A/libs.ref/sky130_fd_sc_hd/mag/$k.mag blob $b] jobs 2 \
            seconds [list dff_1 {build 1.5 extract 0.5 char 400.25} $k {extract 0.75 char 390.5} total 420.0]]
    }
    return $d
}

test report-writer-7.1 {8_fair.tcl -reuse: both cells' figures at the middle points, the FIXED_BBOX areas, the run's record} -body {
    set d [rt::runfolder]
    set out [rt::tmp fair.dict]
    lassign [ebbtest::run tclsh $rt::fairtool dff_1 -build $d -reuse 1 -out $out] rc msg
    set got [rt::fairdict $out]
    set a [rt::libfigs [rt::readf $rt::lib]]
    dict set a area [expr {1012 * 0.005 * 1088 * 0.005}]
    set b $a
    dict set b area [expr {7.36 * 2.72}]
    dict set b cell_rise [expr {[dict get $a cell_rise] * 1.5}]
    set bad {}
    foreach {c want} [list dff_1 $a $rt::kit $b] {
        dict for {k v} $want {
            set g [dict get $got figures $c $k]
            if {abs($g - $v) > 2e-6 * max(abs($v), 1e-9)} {lappend bad "$c $k $g != $v"}
        }
    }
    list $rc [dict get $got commit] [dict get $got command] [dict get $got jobs] [dict get $got seconds total] \
        [lsort [dict keys [dict get $got figures dff_1]]] [expr {[dict get $got figures $rt::kit cell_rise] > [dict get $got figures dff_1 cell_rise]}] $bad
} -result {0 abcdef1 {make report-fair} 2 420.0 {area cap_clk cap_d cell_fall cell_rise energy hold_fall hold_rise setup_fall setup_rise tr_fall tr_rise} 1 {}}

test report-writer-7.2 {8_fair.tcl -reuse without the kit's bench Liberty, run.info or dff_1's layout fails and writes nothing} -body {
    set out {}
    foreach miss {lib info mag} {
        set d [rt::runfolder $miss 0]
        set f [rt::tmp fair.dict]
        lassign [ebbtest::run tclsh $rt::fairtool dff_1 -build $d -reuse 1 -out $f] rc msg
        lappend out $rc [file exists $f]
    }
    set out
} -result {1 0 1 0 1 0}

test report-writer-7.3 {8_fair.tcl: the two bench Liberty files with unequal table indices fail (not read at the same points)} -body {
    set d [rt::runfolder index 1]
    set f [rt::tmp fair.dict]
    lassign [ebbtest::run tclsh $rt::fairtool dff_1 -build $d -reuse 1 -out $f] rc msg
    list $rc [regexp {bench tables differ} $msg] [file exists $f]
} -result {1 1 0}

test report-writer-7.4 {8_fair.tcl refuses a run folder under PDK_ROOT, a kit cell that is not sky130_fd_sc_hd, -jobs 3, and a cell name that is not family_drive} -body {
    set f [rt::tmp fair.dict]
    lassign [ebbtest::run tclsh $rt::fairtool dff_1 -build [file join $::env(PDK_ROOT) x] -out $f] rc1 m1
    lassign [ebbtest::run tclsh $rt::fairtool dff_1 -kitcell nokit_dff -out $f] rc2 m2
    lassign [ebbtest::run tclsh $rt::fairtool dff_1 -jobs 3 -out $f] rc3 m3
    lassign [ebbtest::run tclsh $rt::fairtool dff -out $f] rc4 m4
    list $rc1 [regexp {under PDK_ROOT} $m1] $rc2 [regexp {nokit_dff} $m2] $rc3 [regexp {jobs must be 1 or 2} $m3] \
        $rc4 [regexp {family_drive} $m4] [file exists $f] [file exists [file join $::env(PDK_ROOT) x]]
} -result {1 1 1 1 1 1 1 1 0 0}

# ---------------------------------------------------------------------------------------------------
# The guard: a git copy of the tree, one code file changed or untracked.

proc rt::gitcopy {} {
    set c [ebbtest::copy_tree]
    foreach cmd {{init -q} {add -A} {-c user.name=t -c user.email=t@t commit -q -m copy}} {
        exec git -C $c {*}$cmd
    }
    return $c
}
test report-guard-8.1 {8_fair.tcl in a git copy: an uncommitted change to cells/dff.tcl, or to lib/ebb/sim.tcl, stops the run before anything runs} -body {
    set out {}
    foreach f {cells/dff.tcl lib/ebb/sim.tcl} {
        set c [rt::gitcopy]
        set fh [open [file join $c $f] a]; puts $fh "# a change"; close $fh
        set b [file join $c build fair]
        lassign [ebbtest::run tclsh [file join $c flow 8_fair.tcl] dff_1 -build $b -out [file join $c x.dict]] rc msg
        lappend out $rc [regexp "uncommitted changes.*$f" $msg] [file exists $b] [file exists [file join $c x.dict]]
    }
    set out
} -result {1 1 0 0 1 1 0 0}

test report-guard-8.2 {8_fair.tcl in a git copy: a code file that git does not track stops the run} -body {
    set c [rt::gitcopy]
    exec git -C $c rm -q --cached flow/4_rc.tcl
    exec git -C $c -c user.name=t -c user.email=t@t commit -q -m untrack
    set b [file join $c build fair]
    lassign [ebbtest::run tclsh [file join $c flow 8_fair.tcl] dff_1 -build $b -out [file join $c x.dict]] rc msg
    list $rc [regexp {flow/4_rc.tcl is not tracked} $msg] [file exists $b]
} -result {1 1 0}

# ---------------------------------------------------------------------------------------------------
# The make targets.

test report-make-9.1 {make report-fair runs flow/8_fair.tcl (two jobs unless FAIR_JOBS says 1) and then make report; make all does not run it} -body {
    set b [rt::tmp build]
    lassign [ebbtest::run make -C $rt::root -n BUILD=$b report-fair] rc1 o1
    lassign [ebbtest::run make -C $rt::root -n BUILD=$b FAIR_JOBS=1 report-fair] rc3 o3
    lassign [ebbtest::run make -C $rt::root -n BUILD=$b all] rc2 o2
    list $rc1 [regexp {flow/8_fair.tcl dff_1 -kitcell sky130_fd_sc_hd__dfxtp_1 -jobs 2} $o1] [regexp {8_report.tcl dff_1} $o1] \
        [regexp {\-jobs 1} $o3] $rc2 [regexp {8_fair} $o2] [expr {[string length $o2] > 100}]
} -result {0 1 1 1 0 0 1}

test report-make-9.2 {make report writes reports/dff_1.md and unmet/report.txt} -body {
    lassign [ebbtest::run make -C $rt::root -n report] rc o
    list $rc [regexp {8_report.tcl dff_1 -out \S+/reports/dff_1.md\s+-unmet \S+/unmet/report.txt} $o]
} -result {0 1}

cleanupTests

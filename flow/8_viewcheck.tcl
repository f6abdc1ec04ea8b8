#!/usr/bin/env tclsh
# 8_viewcheck.tcl -- step 8 of ebb-scan: sign-off gate 5, the view checks of one cell.
#
#   tclsh flow/8_viewcheck.tcl CELL [-only ITEMS] [-views DIR] [-out DIR] [-netlist FILE] [-gds FILE]
#                                    [-regen DIR] [-bench FILE]...
#
# Items (default all), each judged by checks/viewcheck.tcl and written to OUT/<item>.rpt:
#   lef        views/CELL.lef equals the regenerated build/CELL/7_views/CELL.lef byte for byte
#   site       views/ebb_site.lef equals the regenerated one
#   cdl        views/CELL.cdl equals the regenerated one
#   verilog    views/CELL.v equals the regenerated one
#   lib_tt lib_ss   each figure of views/CELL__<corner>.lib within 1 % / 0.5 ps of the regenerated one
#   pins       each LEF pin rectangle of views/CELL.lef lies on a same-named pin shape of the layout's GDS
#              (pin shapes dumped by flow/8_viewcheck_pins.py in KLayout)
#   bench_tt   the independent bench (tests/bench/bench.tcl) on the RC netlist at tt: one arc (CLK to Q rise
#              at the middle slew and load) within 5 % or 2 ps, and each Liberty entry type (delay,
#              transition, setup, hold, pin capacitance, clock energy, leakage) within its tolerance
#   bench_ss   the same arc at ss
# The bench figures are written to OUT/bench_<corner>.txt before they are judged; `-bench FILE` (once per
# corner, in the order of the bench items) reuses a bench file instead of simulating (used by tests).
# OUT defaults to build/CELL/8_viewcheck. The last line printed and the last line of OUT/verdict.txt are
# PASS or FAIL: <items>; the exit code is 0 only on PASS.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks viewcheck.tcl]
source [file join $root tests bench bench.tcl]

namespace eval fl {
    variable corners {tt tt_025C_1v80 ss ss_100C_1v60}
    variable allitems {lef site cdl verilog lib_tt lib_ss pins bench_tt bench_ss}
}

# fl::check -- run one sub-command of checks/viewcheck.tcl in its own tclsh; write its output to a
# report. Returns 1 on PASS.
proc fl::check {rpt args} {
    variable ::root
    set rc [catch {exec [info nameofexecutable] [file join $::root checks viewcheck.tcl] {*}$args 2>@1} out]
    # exec adds this line of its own when the check exits non-zero.
    regsub {\nchild process exited abnormally$} $out "" out
    set fh [open $rpt w]; puts $fh $out; close $fh
    set last [lindex [split [string trim $out] \n] end]
    return [expr {$rc == 0 && $last eq "PASS"}]
}

# fl::lib_units -- time, capacitance, energy and leakage units of a Liberty tree, in SI.
proc fl::lib_units {tree} {
    set u [dict create time [expr {[vc::lib_time_unit $tree] * 1e-12}]]
    foreach st [lindex $tree 0 3] {
        lassign $st kind name val
        if {$kind eq "cattr" && $name eq "capacitive_load_unit"} {
            set n [lindex $val 0 1]; set w [string tolower [lindex $val 1 1]]
            set m [dict get {pf 1e-12 ff 1e-15} $w]
            dict set u cap [expr {$n * $m}]
        }
        if {$kind eq "attr" && $name eq "leakage_power_unit"} {
            set v [string trim $val \"]
            if {![regexp {^(\d+)(mW|uW|nW|pW)$} $v - n w]} {error "leakage_power_unit '$v' not understood"}
            dict set u leak [expr {$n * [dict get {mW 1e-3 uW 1e-6 nW 1e-9 pW 1e-12} $w]}]
        }
        if {$kind eq "attr" && $name eq "voltage_unit"} {
            set v [string trim $val \"]
            if {![regexp {^(\d+)(V|mV)$} $v - n w]} {error "voltage_unit '$v' not understood"}
            dict set u volt [expr {$n * [dict get {V 1.0 mV 1e-3} $w]}]
        }
    }
    foreach k {cap leak volt} {if {![dict exists $u $k]} {error "the Liberty has no $k unit"}}
    # Internal power tables are energies in capacitance unit * voltage unit^2.
    dict set u energy [expr {[dict get $u cap] * [dict get $u volt] ** 2}]
    return $u
}

# fl::lib_attr -- a library-level simple attribute (number), error if missing.
proc fl::lib_attr {tree name} {
    foreach st [lindex $tree 0 3] {
        if {[lindex $st 0] eq "attr" && [lindex $st 1] eq $name} {return [string trim [lindex $st 2] \"]}
    }
    error "the Liberty has no $name"
}

# fl::nom -- nominal voltage and temperature: the default operating conditions' group.
proc fl::nom {tree} {
    set oc [lib_attr $tree default_operating_conditions]
    foreach st [lindex $tree 0 3] {
        if {[lindex $st 0] eq "group" && [lindex $st 1] eq "operating_conditions" &&
            [vc::lib_argtext [lindex $st 2]] eq $oc} {
            set v ""; set t ""
            foreach a [lindex $st 3] {
                if {[lindex $a 1] eq "voltage"} {set v [lindex $a 2]}
                if {[lindex $a 1] eq "temperature"} {set t [lindex $a 2]}
            }
            if {$v eq "" || $t eq ""} {error "operating_conditions $oc has no voltage or temperature"}
            return [list $v $t]
        }
    }
    error "no operating_conditions $oc"
}

# fl::find -- the one key of a flattened Liberty that matches a glob pattern; error if none or several.
proc fl::find {flat pat} {
    set ks [lsearch -all -inline -glob [dict keys $flat] $pat]
    if {[llength $ks] != 1} {error "[llength $ks] Liberty entries match $pat"}
    return [lindex $ks 0]
}

# fl::values -- the argument lists of a flattened entry.
proc fl::values {flat key} {return [lindex [dict get $flat $key] 1]}

# fl::when_state -- {clk d q} of a when expression such as "CLK&!D&Q"; error if not of that form.
proc fl::when_state {w} {
    set s [dict create]
    foreach lit [split [string map {" " ""} $w] &] {
        if {![regexp {^(!?)(CLK|D|Q)$} $lit - neg pin]} {error "when '$w' not understood"}
        dict set s $pin [expr {$neg eq "!" ? 0 : 1}]
    }
    foreach p {CLK D Q} {if {![dict exists $s $p]} {error "when '$w' does not fix $p"}}
    return [list [dict get $s CLK] [dict get $s D] [dict get $s Q]]
}

# fl::bench -- run the bench for one corner and write its figures (Liberty units) to file.
#   full: 1 for every entry type, 0 for the arc alone.
proc fl::bench {cell corner libf netlist file work full} {
    set tree [vc::lib_read $libf]
    set flat [vc::lib_flatten $tree]
    set u [lib_units $tree]
    lassign [nom $tree] vdd temp
    # Every deck includes one copy of the netlist, taken now (the build folder may change meanwhile).
    file mkdir $work
    if {![file exists $netlist]} {error "netlist $netlist is missing"}
    file copy -force $netlist [file join $work dut.spice]
    set netlist [file join $work dut.spice]
    set cfg [dict create netlist $netlist cell $cell corner $corner temp $temp vdd $vdd \
        in_pct [lib_attr $tree input_threshold_pct_rise] out_pct [lib_attr $tree output_threshold_pct_rise] \
        lo_pct [lib_attr $tree slew_lower_threshold_pct_rise] hi_pct [lib_attr $tree slew_upper_threshold_pct_rise] \
        derate [lib_attr $tree slew_derate_from_library] work $work]
    # The fall thresholds must equal the rise ones (the bench uses one set).
    foreach {a b} {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise
                   slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} {
        if {[lib_attr $tree $a] != [lib_attr $tree $b]} {error "$a differs from $b: not handled by the bench"}
    }
    set tt [dict get $u time]; set tc [dict get $u cap]
    set lines [list "# bench of $cell at $corner ($vdd V, $temp C) on [file normalize $netlist]" \
                    "# figures in the Liberty's units; written by flow/8_viewcheck.tcl with tests/bench/bench.tcl"]

    # CLK to Q tables: template variables tell which index is the clock slew and which the load.
    set base "/library(*)/cell($cell)/pin(Q)/timing(*timing_type=rising_edge*)"
    set tabs {cell_rise cell_fall rise_transition fall_transition}
    set k [find $flat "$base/cell_rise(*)/values"]
    set tpl [string range [lindex [split $k /] end-1] 10 end-1]
    set vars [dict get [vc::lib_templates $tree] $tpl]
    set ix1 [lindex [fl::values $flat [find $flat "$base/cell_rise(*)/index_1"]] 0]
    set ix2 [lindex [fl::values $flat [find $flat "$base/cell_rise(*)/index_2"]] 0]
    if {[lsort $vars] ne [lsort {input_net_transition total_output_net_capacitance}]} {
        error "CLK-to-Q template $tpl has variables {$vars}"
    }
    set slewfirst [expr {[lindex $vars 0] eq "input_net_transition"}]
    set n1 [llength $ix1]; set n2 [llength $ix2]
    set mid [list [expr {$n1 / 2}] [expr {$n2 / 2}]]
    if {$full} {
        set pts {}
        if {$n1 * $n2 <= 9} {
            for {set i 0} {$i < $n1} {incr i} {for {set j 0} {$j < $n2} {incr j} {lappend pts [list $i $j]}}
        } else {
            set pts [list {0 0} [list 0 [expr {$n2 - 1}]] [list [expr {$n1 - 1}] 0] [list [expr {$n1 - 1}] [expr {$n2 - 1}]] $mid]
        }
    } else {
        set pts [list $mid]
    }
    set sim {}
    foreach p $pts {
        lassign $p i j
        set a [lindex $ix1 $i]; set b [lindex $ix2 $j]
        if {$slewfirst} {set s $a; set c $b} else {set s $b; set c $a}
        lappend sim [list [expr {$s * $tt}] [expr {$c * $tc}]]
    }
    set res [bench::clk2q $cfg $sim]
    foreach p $pts r $res {
        lassign $p i j
        foreach t $tabs {
            set v [expr {[dict get $r $t] / $tt}]
            set kind [expr {$p eq $mid && $t eq "cell_rise" ? "arc" : "table"}]
            lappend lines [format "%s %s %d %d %s %s %.6g" $kind $t $i $j [lindex $ix1 $i] [lindex $ix2 $j] $v]
        }
        if {$full} {
            foreach t {rise_power fall_power} e {q_rise_energy q_fall_energy} {
                lappend lines [format "qpower %s %d %d %s %s %.6g" $t $i $j [lindex $ix1 $i] [lindex $ix2 $j] \
                    [expr {[dict get $r $e] / [dict get $u energy]}]]
            }
        }
    }
    if {$full} {
        # Setup and hold at the middle of each constraint table, with the pushout the Liberty states.
        # The Liberty states its pushout criterion and the Q load of the constraint runs: as the
        # attribute violation_delay_degrade_pct (the kit's way) or in the comment of ebb::sim
        # ("pushout criterion: N %", "Q load during these runs X pF"). Without them this fails.
        set fh [open $libf]; set raw [read $fh]; close $fh
        set load [expr {[lindex [lsort -real [expr {$slewfirst ? $ix2 : $ix1}]] 0] * $tc}]
        if {[regexp {Q load during these runs\s+([0-9.eE+-]+)\s*pF} $raw - cl]} {set load [expr {$cl * 1e-12}]}
        set pushout_c ""
        if {[regexp {pushout criterion: ([0-9.]+) %} $raw - pc]} {set pushout_c [expr {$pc / 100.0}]}
        set cases {}; set clines {}
        foreach tt_ {setup_rising hold_rising} kind {setup hold} {
            foreach t {rise_constraint fall_constraint} dedge {rise fall} {
                set cb "/library(*)/cell($cell)/pin(D)/timing(*timing_type=$tt_*)"
                set k [find $flat "$cb/$t\(*)/values"]
                set pks [lsearch -all -inline -glob [dict keys $flat] "$cb/violation_delay_degrade_pct"]
                if {[llength $pks] == 1} {
                    set pushout [expr {[lindex [fl::values $flat [lindex $pks 0]] 0 0] / 100.0}]
                } elseif {$pushout_c ne ""} {
                    set pushout $pushout_c
                } else {
                    error "$libf states no pushout criterion for $tt_"
                }
                set tpl [string range [lindex [split $k /] end-1] [string length "$t\("] end-1]
                set vars [dict get [vc::lib_templates $tree] $tpl]
                if {[llength $vars] != 2} {error "constraint template $tpl is not two-dimensional"}
                set idx {}
                set pos {}
                foreach v $vars n {1 2} {
                    set ix [lindex [fl::values $flat [find $flat "$cb/$t\(*)/index_$n"]] 0]
                    set m [expr {[llength $ix] / 2}]
                    lappend pos $m
                    lappend idx [lindex $ix $m]
                    switch -- $v {
                        related_pin_transition {set cs [expr {[lindex $ix $m] * $tt}]}
                        constrained_pin_transition {set ds [expr {[lindex $ix $m] * $tt}]}
                        default {error "constraint template $tpl has variable $v"}
                    }
                }
                lappend cases [dict create kind $kind dedge $dedge dslew $ds cslew $cs load $load pushout $pushout]
                lappend clines [list $tt_ $t {*}$pos {*}$idx]
            }
        }
        foreach r [bench::constraints $cfg $cases] cl $clines {
            lappend lines [format "constraint %s %s %d %d %s %s %.6g %.3g" {*}$cl \
                [expr {[dict get $r time] / $tt}] [expr {[dict get $r resolution] / $tt}]]
        }
        # Pin capacitance at the smallest CLK slew of the delay table.
        set s [expr {[lindex [lsort -real [expr {$slewfirst ? $ix1 : $ix2}]] 0] * $tt}]
        set caps [bench::pincaps $cfg {CLK D} $s]
        foreach pin {CLK D} {
            set r [dict get $caps $pin]
            lappend lines [format "capacitance %s %.6g %.6g" $pin [expr {[dict get $r rise] / $tc}] [expr {[dict get $r fall] / $tc}]]
        }
        # Clock energy: the CLK pin's internal power tables at their middle slew.
        set energy [dict create]
        foreach t {rise_power fall_power} e {rise fall} {
            set k [find $flat "/library(*)/cell($cell)/pin(CLK)/internal_power(*)/$t\(*)/index_1"]
            set ix [lindex [fl::values $flat $k] 0]
            set m [expr {[llength $ix] / 2}]
            set s [lindex $ix $m]
            if {![dict exists $energy $s]} {
                dict set energy $s [bench::clock_energy $cfg [expr {$s * $tt}] [expr {[lindex [lsort -real [expr {$slewfirst ? $ix2 : $ix1}]] 0] * $tc}]]
            }
            set r [dict get $energy $s]
            lappend lines [format "power CLK %s %d %s %.6g" $t $m [lindex $ix $m] [expr {[dict get $r $e] / [dict get $u energy]}]]
        }
        # Leakage: every state the Liberty lists.
        set states {}; set whens {}
        foreach k [lsearch -all -inline -glob [dict keys $flat] "/library(*)/cell($cell)/leakage_power(*)/when"] {
            set w [lindex [fl::values $flat $k] 0 0]
            lappend whens $w
            lappend states [when_state $w]
        }
        if {![llength $states]} {error "the Liberty has no leakage_power group with a when"}
        set r [bench::leakage $cfg $states]
        set sum 0
        foreach w $whens s $states {
            set v [expr {[dict get $r $s] / [dict get $u leak]}]
            set sum [expr {$sum + $v}]
            lappend lines [format "leakage %s %.6g" $w $v]
        }
        lappend lines [format "leakage_mean %.6g" [expr {$sum / [llength $states]}]]
    }
    lappend lines END
    set fh [open $file w]; puts $fh [join $lines \n]; close $fh
}

proc fl::main {argv} {
    variable corners; variable allitems
    variable ::root
    set cell [lindex $argv 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        puts "usage: tclsh flow/8_viewcheck.tcl CELL \[-only ITEMS\] \[-views DIR\] \[-out DIR\] \[-netlist FILE\] \[-gds FILE\] \[-regen DIR\] \[-bench FILE\]..."
        puts "FAIL: no cell"
        exit 1
    }
    set build [expr {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne "" ? $::env(EBB_BUILD) : [file join $root build]}]
    set opt [dict create -only $allitems -views [file join $root views] -out [file join $build $cell 8_viewcheck] \
        -netlist [file join $build $cell 4_rc $cell.rc.spice] -gds [file join $build $cell 1_cell $cell.gds] \
        -regen [file join $build $cell 7_views]]
    set benchfiles {}
    foreach {k v} [lrange $argv 1 end] {
        if {$k eq "-bench"} {lappend benchfiles $v; continue}
        if {![dict exists $opt $k]} {puts "FAIL: unknown option $k"; exit 1}
        dict set opt $k $v
    }
    set out [dict get $opt -out]
    set views [dict get $opt -views]; set regen [dict get $opt -regen]
    file mkdir $out
    set verdict {}
    set failed {}
    foreach item [dict get $opt -only] {
        if {$item ni $allitems} {puts "FAIL: unknown item $item"; exit 1}
        set rpt [file join $out $item.rpt]
        set ok 0
        switch -glob -- $item {
            lef {set ok [check $rpt lef [file join $views $cell.lef] [file join $regen $cell.lef]]}
            site {set ok [check $rpt file [file join $views ebb_site.lef] [file join $regen ebb_site.lef]]}
            cdl {set ok [check $rpt file [file join $views $cell.cdl] [file join $regen $cell.cdl]]}
            verilog {set ok [check $rpt file [file join $views $cell.v] [file join $regen $cell.v]]}
            lib_* {
                set c [dict get $corners [string range $item 4 end]]
                set ok [check $rpt lib [file join $views ${cell}__$c.lib] [file join $regen ${cell}__$c.lib]]
            }
            pins {
                set pf [file join $out pins.txt]
                file delete -force $pf
                set rc [catch {exec klayout -b -r [file join $root flow 8_viewcheck_pins.py] \
                    -rd gds=[dict get $opt -gds] -rd cell=$cell -rd out=$pf 2>@1} kout]
                set fh [open [file join $out pins.klayout.log] w]; puts $fh $kout; close $fh
                set ok [check $rpt pins [file join $views $cell.lef] $pf]
            }
            bench_* {
                set corner [string range $item 6 end]
                set c [dict get $corners $corner]
                set bf [file join $out bench_$corner.txt]
                set libf [file join $views ${cell}__$c.lib]
                if {[llength $benchfiles]} {
                    set bf [lindex $benchfiles 0]
                    set benchfiles [lrange $benchfiles 1 end]
                    set rc 0
                } else {
                    file delete -force $bf
                    set rc [catch {fl::bench $cell $corner $libf [dict get $opt -netlist] $bf \
                        [file join $out work_$corner] [expr {$corner eq "tt"}]} e]
                    if {$rc} {
                        set fh [open [file join $out bench_$corner.err] w]; puts $fh $::errorInfo; close $fh
                        set fh [open $bf w]; puts $fh "# bench failed: $e"; close $fh
                    }
                }
                set ok [check $rpt bench $libf $bf $cell]
            }
        }
        set fh [open $rpt]; set text [string trim [read $fh]]; close $fh
        set last [lindex [split $text \n] end]
        if {$ok} {
            lappend verdict "PASS $item"
        } else {
            lappend verdict "FAIL $item: $last (report $rpt)"
            lappend failed $item
        }
        puts [lindex $verdict end]
    }
    if {![llength $verdict]} {lappend failed "no item"}
    lappend verdict [expr {[llength $failed] ? "FAIL: [join $failed {, }]" : "PASS"}]
    set fh [open [file join $out verdict.txt] w]; puts $fh [join $verdict \n]; close $fh
    puts [lindex $verdict end]
    exit [expr {[llength $failed] ? 1 : 0}]
}

fl::main $argv

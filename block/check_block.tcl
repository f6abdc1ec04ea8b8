#!/usr/bin/env tclsh
# check_block.tcl -- verdicts of the dff_block sign-off gate (issue 2, sign-off gate 7).
#
#   tclsh check_block.tcl GATE ARGS...
#
# Gates (each prints one line per item, then a last line "PASS" or "FAIL: reason";
# exit code 0 only on PASS; a missing, empty or unparsed input is a FAIL):
#   rc        NAME RCFILE                  a tool's exit code file holds 0
#   flops     NETLIST KITLIB SOURCE_V      no kit flop or latch in the routed netlist; the count of
#                                          dff_1 instances equals the count in the block's source
#   placement PLACEMENT_RPT ROWS_RPT SITE  check_placement passed; every dff_1 sits on a row of SITE
#                                          (lower-left y = the row's y, orientation one of the row's);
#                                          SITE rows exist
#   power     POWER_RPT                    check_power_grid passed on VDD and on VSS
#   merge     MERGE_RPT EXPECTED_DFF       the merged GDS holds the top cell, the dff_1 layout equal
#                                          (shape count per layer) to the input dff_1 GDS, and
#                                          EXPECTED_DFF instances of it
#   klayout   LYRDB TOP                    the deck's report exists, names TOP, has rule categories,
#                                          and has 0 markers
#   magic     MAGIC_RPT TOP                Magic's drc(full) report on the flattened TOP: total 0
#   lvs       NETGEN_RPT NETGEN_LOG TOP    every compared pair "match uniquely", no property errors,
#                                          dff_1 compared as a circuit (not flattened), final result
#                                          "Circuits match uniquely."
#   sta       STA_RPT EXPECTED_DFF         setup and hold slack >= 0 at tt, no slew/cap/fanout
#                                          violation, every dff_1 data pin timed
#   all       DIR TOP EXPECTED_DFF KITLIB SOURCE_V SITE
#             runs every gate above on DIR's files (the layout of mk/block.mk) and
#             writes nothing; prints each gate's verdict, then PASS or FAIL

namespace eval blk {
    variable items {}
    variable fails {}
}

proc blk::item {name ok text} {
    variable items; variable fails
    puts [format "%-10s %-4s %s" $name [expr {$ok ? "ok" : "MISS"}] $text]
    if {!$ok} {lappend fails "$name: $text"}
}

# A finite decimal number (Tcl's "string is double" also takes Inf and NaN).
proc blk::isnum {x} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]
}

proc blk::slurp {f} {
    if {![file isfile $f]} {error "missing file $f"}
    set fh [open $f]; set t [read $fh]; close $fh
    if {[string trim $t] eq ""} {error "empty file $f"}
    return $t
}

# Each gate proc returns nothing; it records items with blk::item or raises an error
# (turned into a FAIL by the caller).

proc blk::gate_rc {name rcfile} {
    set t [string trim [slurp $rcfile]]
    if {![string is integer -strict $t]} {error "$rcfile holds '$t', not an exit code"}
    item $name [expr {$t == 0}] "exit code $t ($rcfile)"
}

# Kit cells that hold state: every Liberty cell group with an ff, latch or statetable group.
proc blk::seq_cells {libtext} {
    set cells {}
    set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $libtext]
    set n [llength $starts]
    for {set i 0} {$i < $n} {incr i 2} {
        lassign [lindex $starts $i] s -
        lassign [lindex $starts [expr {$i + 1}]] ns ne
        set name [string range $libtext $ns $ne]
        set e [expr {$i + 2 < $n ? [lindex [lindex $starts [expr {$i + 2}]] 0] : [string length $libtext]}]
        set body [string range $libtext $s $e]
        if {[regexp {\n\s*(ff|ff_bank|latch|latch_bank|statetable)\s*\(} $body]} {lappend cells $name}
    }
    return $cells
}

proc blk::gate_flops {netlist kitlib source} {
    set lib [slurp $kitlib]
    set seq [seq_cells $lib]
    if {[llength $seq] < 10} {error "only [llength $seq] sequential cells found in $kitlib: not the kit's Liberty?"}
    item kitseq 1 "[llength $seq] sequential cells in [file tail $kitlib] (e.g. [lrange $seq 0 2])"
    set v [slurp $netlist]
    # Instances: "<master> <name> (" at the start of a statement.
    set masters {}
    foreach {- m} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+\\?[^\s(]+\s*\(} $v] {
        if {$m in {module input output inout wire assign reg endmodule}} continue
        lappend masters $m
    }
    if {[llength $masters] == 0} {error "no instances parsed from $netlist"}
    set kitflops [lsort -unique [lmap m $masters {expr {$m in $seq ? $m : [continue]}}]]
    item kitflops [expr {[llength $kitflops] == 0}] "kit flops/latches in the routed netlist: [expr {[llength $kitflops] ? $kitflops : "none"}]"
    set ndff [llength [lsearch -all -exact $masters dff_1]]
    set src [slurp $source]
    set nsrc [llength [regexp -all -inline -line {^\s*dff_1\s+[A-Za-z_]} $src]]
    item dff_1 [expr {$nsrc > 0 && $ndff == $nsrc}] "dff_1 instances: $ndff in the routed netlist, $nsrc in [file tail $source]"
}

proc blk::gate_placement {prpt rows site} {
    set t [slurp $prpt]
    set lines [split [string trim $t] \n]
    set last [string trim [lindex $lines end]]
    if {$last ni {"PLACEMENT PASS" "PLACEMENT FAIL"}} {error "$prpt: last line '$last' is not a placement verdict"}
    item check_pl [expr {$last eq "PLACEMENT PASS"}] [string trim [lindex $lines 0]]
    set r [slurp $rows]
    set rowy {}
    set nrows 0; set nsite 0; set k 0
    foreach line [split $r \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^row (\S+) site (\S+) x (-?\d+) y (-?\d+) orient (\S+) sites (\d+)$} $line - n s x y o c]} {
            incr nrows
            if {$s eq $site} {incr nsite; dict set rowy $y [list $x $o $c]}
        } elseif {[regexp {^inst (\S+) master (\S+) x (-?\d+) y (-?\d+) orient (\S+) status (\S+)$} $line - n m x y o st]} {
            if {$m ne "dff_1"} continue
            # On a row of SITE, at its y, inside it in x, in an orientation of that row
            # (R0 row: R0 or MY; MX row: MX or R180).
            if {![dict exists $rowy $y]} {
                item onrow 0 "dff_1 $n at y $y is not at the origin of a $site row"
                continue
            }
            lassign [dict get $rowy $y] rx ro -
            set allowed [dict get {R0 {R0 MY} MX {MX R180} MY {MY R0} R180 {R180 MX}} $ro]
            if {$o ni $allowed} {
                item orient 0 "dff_1 $n orientation $o on a $ro row"
            } elseif {$x < $rx} {
                item onrow 0 "dff_1 $n at x $x is left of its row's start $rx"
            } else {
                incr k
            }
        } else {
            error "$rows: unparsed line '$line'"
        }
    }
    item rows [expr {$nsite > 0}] "$nrows rows, $nsite of site $site"
    item onrow [expr {$k > 0}] "$k dff_1 instances on $site rows"
}

proc blk::gate_power {rpt} {
    set t [slurp $rpt]
    foreach net {VDD VSS} {
        if {![regexp -line "^power $net (PASS|FAIL)(.*)\$" $t - v rest]} {error "$rpt has no verdict for $net"}
        item $net [expr {$v eq "PASS"}] "check_power_grid $net: $v [string range [string trim $rest] 0 200]"
    }
}

proc blk::gate_merge {mrpt expected} {
    set t [slurp $mrpt]
    array set kv {}
    foreach line [split [string trim $t] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(\S+) (.*)$} $line - k v]} {error "$mrpt: unparsed line '$line'"}
        set kv($k) $v
    }
    foreach k {top top_cells dff_1_in_merged dff_1_in_input dff_1_instances} {
        if {![info exists kv($k)]} {error "$mrpt: no '$k' line"}
    }
    item top [expr {[llength $kv(top_cells)] == 1 && $kv(top) eq [lindex $kv(top_cells) 0]}] "top cell(s) of the merged GDS: $kv(top_cells)"
    set n [llength $kv(dff_1_in_input)]
    item dff_1gds [expr {$n > 0 && $kv(dff_1_in_merged) eq $kv(dff_1_in_input)}] \
        "dff_1 shapes per layer: merged {$kv(dff_1_in_merged)} input {$kv(dff_1_in_input)}"
    item dff_1ins [expr {$kv(dff_1_instances) == $expected}] "dff_1 instances in the merged GDS: $kv(dff_1_instances) (want $expected)"
}

proc blk::gate_klayout {lyrdb top} {
    set t [slurp $lyrdb]
    if {![regexp {<report-database>} $t]} {error "$lyrdb is not a KLayout report database"}
    if {![regexp {<top-cell>([^<]*)</top-cell>} $t - tc]} {error "$lyrdb names no top cell"}
    item topcell [expr {$tc eq $top}] "report top cell '$tc' (want '$top')"
    # Categories: <categories><category><name>...</name>
    if {![regexp {<categories>(.*)</categories>} $t - cats]} {error "$lyrdb has no categories section"}
    set ncat [llength [regexp -all -inline {<category>} $cats]]
    item categories [expr {$ncat > 0}] "$ncat rule categories"
    if {![regexp {<items>(.*)</items>|<items/>} $t - items]} {error "$lyrdb has no items section"}
    set nitems [llength [regexp -all -inline {<item>} $t]]
    set bycat {}
    foreach {- c} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>\s*)?<category>'?([^<']*)'?</category>} $t] {
        dict incr bycat $c
    }
    item markers [expr {$nitems == 0}] "$nitems markers[expr {$nitems ? " ($bycat)" : ""}]"
}

proc blk::gate_magic {rpt top} {
    set t [slurp $rpt]
    if {![regexp -line {^cell (\S+)$} $t - c]} {error "$rpt names no cell"}
    item cell [expr {$c eq $top}] "cell '$c' (want '$top')"
    if {![regexp -line {^children (\d+)$} $t - kids]} {error "$rpt has no children line"}
    item children [expr {$kids > 0}] "$kids subcells before flattening"
    set totals [regexp -all -inline -line {^total (\S+)$} $t]
    if {[llength $totals] != 2} {error "$rpt has [expr {[llength $totals] / 2}] total lines, want 1"}
    set total [lindex $totals 1]
    if {![string is integer -strict $total]} {error "$rpt: total '$total' is not a count"}
    set errs [regexp -all -inline -line {^error (\d+) (.*)$} $t]
    set sum 0
    foreach {- n -} $errs {incr sum $n}
    item drcfull [expr {$total == 0 && $sum == 0}] "drc(full) errors: $total[expr {$sum ? " ([llength $errs] / 3 kinds, $sum boxes)" : ""}]"
}

proc blk::gate_lvs {rpt log top} {
    set t [slurp $rpt]
    set l [slurp $log]
    set nprop [llength [regexp -all -inline {Property errors were found} $t]]
    item property [expr {$nprop == 0}] "'Property errors were found' $nprop times"
    set bad [regexp -all -inline -line {^.*(?:do not match|Netlists do not match|mismatch|Top level cell failed|No matching pins).*$} $t]
    item mismatch [expr {[llength $bad] == 0}] "mismatch lines: [expr {[llength $bad] ? [lrange $bad 0 2] : "none"}]"
    set nsum [llength [regexp -all -inline -line {^Subcircuit summary:$} $t]]
    set nmatch [llength [regexp -all -inline -line {^Netlists match uniquely\.$} $t]]
    item pairs [expr {$nsum > 0 && $nsum == $nmatch}] "$nmatch of $nsum compared circuits match uniquely"
    foreach c [list dff_1 $top] {
        set eq [regexp -line "^Device classes $c and $c are equivalent\\.\$" $t]
        item $c [expr {$eq}] "$c compared as a circuit: [expr {$eq ? "yes" : "no"}]"
    }
    set flat [regexp -all -inline -line {^Flattening unmatched subcell (\S+) in circuit.*$} $t]
    set fl {}
    foreach {- c} $flat {lappend fl $c}
    item unflat [expr {"dff_1" ni $fl}] "subcells flattened as unmatched: [expr {[llength $fl] ? $fl : "none"}]"
    if {![regexp {Final result:\s*([^\n]*)} $l - fr]} {error "$log has no 'Final result'"}
    item final [expr {[string trim $fr] eq "Circuits match uniquely."}] "final result: [string trim $fr]"
}

proc blk::gate_sta {rpt expected} {
    set t [slurp $rpt]
    array set kv {}
    foreach {- k v} [regexp -all -inline -line {^ebb-sta (\S+) (\S+)$} $t] { set kv($k) $v }
    foreach k {corner setup_slack_ns hold_slack_ns max_slew_violations max_capacitance_violations max_fanout_violations dff_1_data_pins untimed_dff_1_data_pins} {
        if {![info exists kv($k)]} {error "$rpt has no 'ebb-sta $k' line"}
    }
    item corner [expr {$kv(corner) eq "tt"}] "corner $kv(corner)"
    foreach k {setup_slack_ns hold_slack_ns} {
        if {![isnum $kv($k)]} {error "$rpt: $k '$kv($k)' is not a number"}
        item [lindex [split $k _] 0] [expr {$kv($k) >= 0}] "worst $k $kv($k)"
    }
    foreach k {max_slew_violations max_capacitance_violations max_fanout_violations untimed_dff_1_data_pins} {
        if {![string is integer -strict $kv($k)]} {error "$rpt: $k '$kv($k)' is not a count"}
        item [string map {_violations ""} $k] [expr {$kv($k) == 0}] "$k $kv($k)"
    }
    item endpoints [expr {$kv(dff_1_data_pins) == $expected}] "dff_1 data pins timed: $kv(dff_1_data_pins) (want $expected)"
    # Every per-endpoint line agrees with the worst figures.
    set eps [regexp -all -inline -line {^ebb-sta endpoint (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$} $t]
    item eplines [expr {[llength $eps] / 4 == $expected}] "[expr {[llength $eps] / 4}] endpoint lines"
    foreach {- p s h} $eps {
        if {![isnum $s] || ![isnum $h]} {
            item $p 0 "endpoint $p slack '$s' / '$h' not numbers"
        } elseif {$s < 0 || $h < 0} {
            item $p 0 "endpoint $p setup $s hold $h"
        }
    }
}

# Run one gate; return 1 on pass.  Prints the gate's own PASS/FAIL line.
proc blk::run {gate args} {
    variable fails
    set fails {}
    if {[info commands ::blk::gate_$gate] eq ""} {
        puts "FAIL: unknown gate '$gate'"
        return 0
    }
    if {[catch {gate_$gate {*}$args} err]} {
        puts "FAIL: $gate: $err"
        return 0
    }
    if {[llength $fails]} {
        puts "FAIL: $gate: [join $fails {; }]"
        return 0
    }
    puts "PASS"
    return 1
}

proc blk::main {argv} {
    set gate [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {$gate eq "all"} {
        if {[llength $args] != 6} {
            puts "FAIL: usage: check_block.tcl all DIR TOP EXPECTED_DFF KITLIB SOURCE_V SITE"
            return 1
        }
        lassign $args d top n kitlib src site
        set res [file join $d orfs results sky130hd $top base]
        set plan [list \
            orfs      [list rc orfs [file join $d orfs.rc]] \
            flops     [list flops [file join $res 6_final.v] $kitlib $src] \
            openroad  [list rc openroad [file join $d signoff openroad.rc]] \
            power     [list power [file join $d signoff power.rpt]] \
            placement [list placement [file join $d signoff placement.rpt] [file join $d signoff rows.rpt] $site] \
            spec      [list rc spec [file join $d signoff spec.rc]] \
            merge_run [list rc merge [file join $d drc merge.rc]] \
            merge     [list merge [file join $d drc merge.rpt] $n] \
            sta_run   [list rc sta [file join $d signoff sta.rc]] \
            sta       [list sta [file join $d signoff sta.rpt] $n] \
            kl_run    [list rc klayout [file join $d drc klayout.rc]] \
            klayout   [list klayout [file join $d drc klayout.lyrdb] $top] \
            mdrc_run  [list rc magic_drc [file join $d drc magic.rc]] \
            magic_drc [list magic [file join $d drc magic_drc.rpt] $top] \
            magic_ext [list rc magic_ext [file join $d lvs magic.rc]] \
            netgen    [list rc netgen [file join $d lvs netgen.rc]] \
            lvs       [list lvs [file join $d lvs lvs.rpt] [file join $d lvs netgen.log] $top]]
        set bad {}
        foreach {name cmd} $plan {
            puts "== $name"
            if {![run {*}$cmd]} {lappend bad $name}
        }
        if {[llength $bad]} {
            puts "FAIL: block gates failed: $bad"
            return 1
        }
        puts "PASS"
        return 0
    }
    return [expr {[run $gate {*}$args] ? 0 : 1}]
}

exit [blk::main $argv]

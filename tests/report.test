# report.test -- the fair comparison in reports/dff_1.md: the kit's dfxtp_1 through this project's
# extraction and bench (`make report-fair`, flow/8_fair.tcl, flow/8_fair_rc.tcl), its committed result file
# reports/kit_dfxtp_1_tt.dict, and the second table that flow/8_report.tcl (`make report`) builds from it.
#
# report-table-*   the committed report's fair table against the committed result file and dff_1's committed
#                  Liberty, read here with plain regexps (not with flow/8_report.tcl's reader)
# report-file-*    a missing, empty, truncated or garbled result file, a wrong kit cell, corner or point makes
#                  the report fail and write nothing (`make report` in a copy of the tree, and the script);
#                  points just inside the 1e-6 match pass, just past it fail
# report-greater-* the greater of rise and fall, and the shortfall list, with unequal figures in both orders
# report-writer-*  flow/8_fair.tcl -reuse on a made-up run folder (dff_1's own Liberty under the kit cell's
#                  name): the result file holds that Liberty's figures at the middle points, the area of the
#                  layout's FIXED_BBOX; a missing input fails
# report-make-*    make report-fair is not part of `all`; make -n report-fair runs flow/8_fair.tcl
# None of these runs Magic or ngspice: the slow kit-cell run is `make report-fair`, outside CI.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval rt {
    variable root $::ebbtest::root
    variable n 0
    variable kit sky130_fd_sc_hd__dfxtp_1
    variable fair [file join $root reports kit_dfxtp_1_tt.dict]
    variable lib [file join $root views dff_1__tt_025C_1v80.lib]
    variable report [file join $root reports dff_1.md]
    variable rep [file join $root flow 8_report.tcl]
}

proc rt::readf {f} {
    if {![file exists $f]} {error "input $f is missing"}
    set fh [open $f rb]; set t [read $fh]; close $fh; return $t
}
proc rt::writef {f t} {file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh; return $f}
proc rt::tmp {name} {return [file join [ebbtest::tmpdir] report-[incr rt::n]-$name]}

# rt::fairdict -- the committed result file as a dict (comment lines dropped), read with plain Tcl.
proc rt::fairdict {{file ""}} {
    if {$file eq ""} {set file $rt::fair}
    set body {}
    foreach l [split [readf $file] \n] {if {[string index $l 0] ne "#"} {lappend body $l}}
    return [join $body \n]
}
# rt::fairvariant -- a copy of the committed result file with its dict changed: pairs of key paths and values.
proc rt::fairvariant {name args} {
    set d [fairdict]
    foreach {path v} $args {dict set d {*}$path $v}
    set L {}
    dict for {k v} $d {lappend L [list $k $v]}
    return [writef [tmp $name] [join $L \n]\n]
}

# --- a plain reader of our own Liberty (layout of lib/ebb/liberty.tcl's output) ---------------------
# rt::pin -- the text of pin ("P") of the (only) cell, up to the next pin group.
proc rt::pin {lib p} {
    set i [string first "pin (\"$p\")" $lib]
    if {$i < 0} {error "no pin $p"}
    set j [string first "\n        pin (" $lib [expr {$i + 5}]]
    if {$j < 0} {set j end}
    return [string range $lib $i $j]
}
# rt::tab -- {index_1 index_2 rows} of the first group NAME ("cell_rise", ...) after the text AFTER.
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
# rt::at_mid -- a table's value at the middle of its indices.
proc rt::at_mid {t} {
    lassign $t i1 i2 rows
    if {[llength $i2]} {return [lindex $rows [expr {[llength $i1] / 2}] [expr {[llength $i2] / 2}]]}
    return [lindex $rows 0 [expr {[llength $i1] / 2}]]
}
# rt::libfigs -- the report's figures of our Liberty text at its middle points (um2, ns, pJ, pF).
proc rt::libfigs {lib} {
    regexp {\n\s*area : ([-0-9.eE+]+);} $lib - area
    set q [pin $lib Q]; set d [pin $lib D]; set c [pin $lib CLK]
    set f [dict create area $area]
    dict set f cell_rise [at_mid [tab $q cell_rise {timing_type : "rising_edge"}]]
    dict set f cell_fall [at_mid [tab $q cell_fall {timing_type : "rising_edge"}]]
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
# rt::points -- the middle points of our Liberty text (the report's points).
proc rt::points {lib} {
    lassign [tab [pin $lib Q] cell_rise {timing_type : "rising_edge"}] a b
    lassign [tab [pin $lib D] rise_constraint {timing_type : "setup_rising"}] c d
    lassign [tab [pin $lib CLK] rise_power] e
    return [dict create clk_slew [mid $a] load [mid $b] con_clk_slew [mid $c] con_d_slew [mid $d] pwr_slew [mid $e]]
}

# --- the report's fair table --------------------------------------------------------------------
# rt::fairrows -- rows of the second table of a report text: dict name -> list of cells.
proc rt::fairrows {text} {
    set i [string first "through the same extraction and the same bench" $text]
    if {$i < 0} {error "no fair section"}
    set rows {}
    foreach l [split [string range $text $i end] \n] {
        if {![string match "| *" $l] || [string match "|---*" $l] || [string match "| figure *" $l]} continue
        set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        dict set rows [lindex $cells 0] [lrange $cells 1 end]
    }
    return $rows
}
# rt::firstrows -- rows of the first table.
proc rt::firstrows {text} {
    set i [string first "through the same extraction and the same bench" $text]
    set rows {}
    foreach l [split [string range $text 0 $i] \n] {
        if {![string match "| *" $l] || [string match "|---*" $l] || [string match "| figure *" $l]} continue
        set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        dict set rows [lindex $cells 0] [lrange $cells 1 end]
    }
    return $rows
}
# the rows: name key unit scale decimals (typed here from the report's stated units)
set rt::spec {
    "Area" area um2 1 1
    "CLK-to-Q, Q rising" cell_rise ps 1000 1
    "CLK-to-Q, Q falling" cell_fall ps 1000 1
    "Setup, D rising" setup_rise ps 1000 1
    "Setup, D falling" setup_fall ps 1000 1
    "Setup (greater of the two)" setup ps 1000 1
    "Hold, D rising" hold_rise ps 1000 1
    "Hold, D falling" hold_fall ps 1000 1
    "Hold (greater of the two)" hold ps 1000 1
    "Clock energy per cycle (CLK rise + fall internal energy)" energy fJ 1000 1
    "CLK capacitance" cap_clk fF 1000 2
    "D capacitance" cap_d fF 1000 2
}
proc rt::withmax {f} {
    foreach k {setup hold} {
        set r [dict get $f ${k}_rise]; set l [dict get $f ${k}_fall]
        dict set f $k [expr {$r > $l ? $r : $l}]
    }
    return $f
}
# rt::expect -- the expected {dff_1 kit ratio} cells of each fair-table row from two figure dicts.
proc rt::expect {a b} {
    set a [withmax $a]; set b [withmax $b]
    set out {}
    foreach {name k unit scale dec} $rt::spec {
        set va [expr {[dict get $a $k] * $scale}]; set vb [expr {[dict get $b $k] * $scale}]
        dict set out $name [list [format "%.${dec}f %s" $va $unit] [format "%.${dec}f %s" $vb $unit] [format %.2f [expr {$va / $vb}]]]
    }
    return $out
}
# rt::run_report -- flow/8_report.tcl dff_1 with a result file; result {exitcode output outfile-exists text}.
proc rt::run_report {fairfile} {
    set out [tmp r.md]
    lassign [ebbtest::run tclsh $rt::rep dff_1 -fair $fairfile -out $out] rc msg
    set t [expr {[file exists $out] ? [readf $out] : ""}]
    return [list $rc $msg [file exists $out] $t]
}

# ---------------------------------------------------------------------------------------------------
test report-table-1.1 {the committed fair table: dff_1 from its committed Liberty, the kit cell from the committed result file, ratios} -body {
    set d [rt::fairdict]
    set want [rt::expect [rt::libfigs [rt::readf $rt::lib]] [dict get $d figures]]
    set got [rt::fairrows [rt::readf $rt::report]]
    set bad {}
    dict for {name cells} $want {
        if {![dict exists $got $name]} {lappend bad "$name: missing"; continue}
        if {[lrange [dict get $got $name] 0 2] ne $cells} {lappend bad "$name: [lrange [dict get $got $name] 0 2] != $cells"}
    }
    list [dict size $got] $bad
} -result {12 {}}

test report-table-1.2 {the fair table's kit-Liberty column is the first table's kit column; its ratio is same-bench over it} -body {
    set t [rt::readf $rt::report]
    set f [rt::fairrows $t]; set g [rt::firstrows $t]
    set bad {}
    dict for {name cells} $f {
        lassign $cells va vf r1 vb r2
        if {$vb ne [lindex [dict get $g $name] 1]} {lappend bad "$name: $vb != [lindex [dict get $g $name] 1]"}
        # the printed figures are rounded: the ratio of the printed figures is within 0.006 of the printed ratio
        set x [lindex $vf 0]; set y [lindex $vb 0]
        if {abs($x / $y - $r2) > 0.006} {lappend bad "$name: ratio $r2, printed figures give [expr {$x / $y}]"}
    }
    list [dict size $g] $bad
} -result {12 {}}

test report-table-1.3 {the report names the command, the commit and the corner of the kit-cell figures, and says CI does not re-run them} -body {
    set t [rt::readf $rt::report]
    set d [rt::fairdict]
    list [regexp "made by `make report-fair` at commit [dict get $d commit]," $t] \
        [regexp {corner tt \(models tt, 25 C, 1.80 V\)} $t] \
        [regexp {CI does not re-run the kit-cell characterisation} $t] \
        [regexp {reports/kit_dfxtp_1_tt.dict} $t] [regexp {STALE} $t]
} -result {1 1 1 1 0}

test report-table-1.4 {the committed result file was made at the report's points (dff_1's middle table points), at tt, for dfxtp_1} -body {
    set d [rt::fairdict]
    set p [rt::points [rt::readf $rt::lib]]
    set bad {}
    dict for {k v} $p {
        if {abs([dict get $d points $k] - $v) > 1e-9} {lappend bad $k}
    }
    list [dict get $d kitcell] [dict get $d corner] [dict get $d model] [dict get $d temp] [dict get $d vdd] $bad
} -result {sky130_fd_sc_hd__dfxtp_1 tt tt 25 1.80 {}}

test report-table-1.5 {the kit cell's area in the result file is its layout's FIXED_BBOX, 1472 x 544 half-units of 0.01 um} -body {
    format %.4f [dict get [rt::fairdict] figures area]
} -result [format %.4f [expr {1472 * 0.005 * 544 * 0.005}]]

test report-table-1.6 {the committed report is what flow/8_report.tcl writes now from the committed files} -body {
    lassign [rt::run_report $rt::fair] rc msg ex t
    list $rc [expr {$t eq [rt::readf $rt::report]}]
} -result {0 1}

# ---------------------------------------------------------------------------------------------------
# A missing or garbled result file fails the report.

test report-file-2.1 {make report in a copy of the tree without the result file fails and leaves the report as it was} -body {
    set c [ebbtest::copy_tree]
    file delete [file join $c reports kit_dfxtp_1_tt.dict]
    set before [rt::readf [file join $c reports dff_1.md]]
    lassign [ebbtest::run make -C $c BUILD=[file join $c build] report] rc out
    list [expr {$rc != 0}] [regexp {kit_dfxtp_1_tt.dict: missing} $out] [expr {[rt::readf [file join $c reports dff_1.md]] eq $before}]
} -result {1 1 1}

test report-file-2.2 {make report in a copy with the result file cut in half fails and leaves the report as it was} -body {
    set c [ebbtest::copy_tree]
    set f [file join $c reports kit_dfxtp_1_tt.dict]
    set t [rt::readf $f]
    rt::writef $f [string range $t 0 [expr {[string length $t] / 2}]]
    set before [rt::readf [file join $c reports dff_1.md]]
    lassign [ebbtest::run make -C $c BUILD=[file join $c build] report] rc out
    list [expr {$rc != 0}] [regexp {8_report: .*kit_dfxtp_1_tt.dict} $out] [expr {[rt::readf [file join $c reports dff_1.md]] eq $before}]
} -result {1 1 1}

test report-file-2.3 {make report in an unchanged copy of the tree passes (the missing file, not the copy, fails 2.1 and 2.2)} -body {
    set c [ebbtest::copy_tree]
    lassign [ebbtest::run make -C $c BUILD=[file join $c build] report] rc out
    set rc
} -result 0

test report-file-2.4 {an empty result file fails the report, which writes nothing} -body {
    lrange [rt::run_report [rt::writef [rt::tmp empty.dict] ""]] 0 0
} -result {1}

# each variant: {name key-path value}; each must fail and write no report
set rt::variants {
    nonnumber   {figures cell_rise}   0.48x
    hex         {figures cell_fall}   0x1
    nan         {figures energy}      NaN
    inf         {figures setup_rise}  Inf
    blank       {figures cap_d}       {}
    negcap      {figures cap_clk}     -0.0017
    zerodelay   {figures cell_rise}   0
    wrongcell   {kitcell}             sky130_fd_sc_hd__dfxtp_2
    nokit       {kitcell}             nokit
    corner      {corner}              ss
    model       {model}               ss
    temp        {temp}                100
    vdd         {vdd}                 1.60
    format      {format}              ebb-fair-0
    commit      {commit}              xyz
    blob        {code lib/ebb/sim.tcl} 1234
    stalepoint  {points con_d_slew}   0.01
    staleload   {points load}         0.0034347
    seconds     {seconds char}        -1
}
set i 0
foreach {name path value} $rt::variants {
    incr i
    test report-file-2.5.$i "a result file with $path = \"$value\" ($name) fails the report, which writes nothing" -body {
        lassign [rt::run_report [rt::fairvariant $name.dict $path $value]] rc msg ex
        list $rc $ex [regexp {^8_report: } $msg]
    } -result {1 0 1}
}

test report-file-2.6 {a result file with a figure missing, an unknown figure, or a key twice fails the report} -body {
    set d [rt::fairdict]
    set out {}
    set f [dict get $d figures]
    set L {}
    dict for {k v} $d {lappend L [list $k [expr {$k eq "figures" ? [dict remove $f hold_fall] : $v}]]}
    lappend out [lindex [rt::run_report [rt::writef [rt::tmp miss.dict] [join $L \n]]] 0]
    set L {}
    dict for {k v} $d {lappend L [list $k [expr {$k eq "figures" ? [concat $f [list leakage 1.0]] : $v}]]}
    lappend out [lindex [rt::run_report [rt::writef [rt::tmp extra.dict] [join $L \n]]] 0]
    set L {}
    dict for {k v} $d {lappend L [list $k $v]}
    lappend L [list corner tt]
    lappend out [lindex [rt::run_report [rt::writef [rt::tmp twice.dict] [join $L \n]]] 0]
    set L {}
    dict for {k v} $d {if {$k ne "seconds"} {lappend L [list $k $v]}}
    lappend out [lindex [rt::run_report [rt::writef [rt::tmp noseconds.dict] [join $L \n]]] 0]
} -result {1 1 1 1}

test report-file-2.7 {points: 1e-7 relative off passes (just inside the 1e-6 match), 1e-5 off on either side fails, naming make report-fair} -body {
    set d [rt::fairdict]
    set p [dict get $d points clk_slew]
    set out {}
    foreach f {1.0000001 0.9999999 1.00001 0.99999} {
        lassign [rt::run_report [rt::fairvariant pt.dict {points clk_slew} [expr {$p * $f}]]] rc msg
        lappend out $rc [regexp {re-run make report-fair} $msg]
    }
    set out
} -result {0 0 0 0 1 1 1 1}

test report-file-2.8 {the extraction or bench code changed since the run: the report says STALE (printed, not failed)} -body {
    set d [rt::fairdict]
    lassign [rt::run_report [rt::fairvariant blob.dict {code lib/ebb/sim.tcl} [string repeat 0 40]]] rc msg ex t
    list $rc [regexp {STALE: changed since that run: lib/ebb/sim.tcl\. Re-run `make report-fair`} $t]
} -result {0 1}

# ---------------------------------------------------------------------------------------------------
# Greater of two, in both orders; shortfalls in both orders.

proc rt::greater_row {rows name} {return [lindex [dict get $rows $name] 1]}
test report-greater-3.1 {setup: rise greater than fall, then fall greater than rise: the greater row shows the greater} -body {
    set out {}
    foreach {r f} {0.250 0.100 0.100 0.250} {
        lassign [rt::run_report [rt::fairvariant g.dict {figures setup_rise} $r {figures setup_fall} $f]] rc msg ex t
        lappend out $rc [rt::greater_row [rt::fairrows $t] "Setup (greater of the two)"]
    }
    set out
} -result {0 {250.0 ps} 0 {250.0 ps}}

test report-greater-3.2 {hold, negative figures: rise greater (less negative) then fall greater} -body {
    set out {}
    foreach {r f} {-0.020 -0.090 -0.090 -0.020} {
        lassign [rt::run_report [rt::fairvariant g.dict {figures hold_rise} $r {figures hold_fall} $f]] rc msg ex t
        lappend out $rc [rt::greater_row [rt::fairrows $t] "Hold (greater of the two)"]
    }
    set out
} -result {0 {-20.0 ps} 0 {-20.0 ps}}

test report-greater-3.3 {dff_1's committed Liberty has setup fall > rise and hold rise > fall: both orders on dff_1's side} -body {
    set a [rt::libfigs [rt::readf $rt::lib]]
    set rows [rt::fairrows [rt::readf $rt::report]]
    list [expr {[dict get $a setup_fall] > [dict get $a setup_rise]}] [expr {[dict get $a hold_rise] > [dict get $a hold_fall]}] \
        [expr {[lindex [dict get $rows "Setup (greater of the two)"] 0] eq [format "%.1f ps" [expr {[dict get $a setup_fall] * 1000}]]}] \
        [expr {[lindex [dict get $rows "Hold (greater of the two)"] 0] eq [format "%.1f ps" [expr {[dict get $a hold_rise] * 1000}]]}]
} -result {1 1 1 1}

test report-greater-3.4 {shortfall list of the fair table: a kit CLK-to-Q below dff_1's is listed, one above it is not} -body {
    set a [rt::libfigs [rt::readf $rt::lib]]
    set q [dict get $a cell_rise]
    set out {}
    foreach k [list [expr {$q - 0.010}] [expr {$q + 0.010}]] {
        lassign [rt::run_report [rt::fairvariant s.dict {figures cell_rise} $k]] rc msg ex t
        set tail [string range $t [string first "Shortfalls against the kit's cell on the same bench" $t] end]
        lappend out $rc [regexp {\n- CLK-to-Q, Q rising: } $tail]
    }
    set out
} -result {0 1 0 0}

# ---------------------------------------------------------------------------------------------------
# flow/8_fair.tcl writes the result file from a run folder.

# rt::runfolder -- a made-up run folder: the kit's .mag copied to KIT/1_cell, dff_1's committed Liberty
# renamed to the kit cell as the bench's Liberty, and a run.info.
proc rt::runfolder {{lib 1} {info 1}} {
    set d [tmp run]
    set k $rt::kit
    file mkdir [file join $d $k 1_cell] [file join $d $k 7_views]
    file copy [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $k.mag] [file join $d $k 1_cell $k.mag]
    if {$lib} {
        rt::writef [file join $d $k 7_views ${k}__tt_025C_1v80.lib] [string map [list {cell ("dff_1")} "cell (\"$k\")"] [readf $rt::lib]]
    }
    if {$info} {
        set b [string repeat a 40]
        rt::writef [file join $d $k run.info] [list commit abcdef1 code [list lib/ebb/extract.tcl $b lib/ebb/sim.tcl $b lib/ebb/liberty.tcl $b] \
            layout [list file sky130A/libs.ref/sky130_fd_sc_hd/mag/$k.mag blob $b] seconds {extract 12.5 char 400.25}]
    }
    return $d
}

test report-writer-4.1 {8_fair.tcl -reuse: the figures of the bench's Liberty at the middle points, the FIXED_BBOX area, the run's commit} -body {
    set d [rt::runfolder]
    set out [rt::tmp fair.dict]
    lassign [ebbtest::run tclsh [file join $rt::root flow 8_fair.tcl] dff_1 -build $d -reuse 1 -out $out] rc msg
    set got [rt::fairdict $out]
    set want [rt::libfigs [rt::readf $rt::lib]]
    dict set want area [expr {7.36 * 2.72}]
    set bad {}
    dict for {k v} $want {
        if {abs([dict get $got figures $k] - $v) > 1e-6 * max(abs($v), 1e-9)} {lappend bad "$k [dict get $got figures $k] != $v"}
    }
    list $rc [dict get $got commit] [dict get $got command] [dict get $got seconds] [lsort [dict keys [dict get $got figures]]] $bad
} -result {0 abcdef1 {make report-fair} {extract 12.5 char 400.25} {area cap_clk cap_d cell_fall cell_rise energy hold_fall hold_rise setup_fall setup_rise} {}}

test report-writer-4.2 {8_fair.tcl -reuse without the bench's Liberty, or without run.info, fails and writes nothing} -body {
    set out {}
    foreach {lib info} {0 1 1 0} {
        set d [rt::runfolder $lib $info]
        set f [rt::tmp fair.dict]
        lassign [ebbtest::run tclsh [file join $rt::root flow 8_fair.tcl] dff_1 -build $d -reuse 1 -out $f] rc msg
        lappend out $rc [file exists $f]
    }
    set out
} -result {1 0 1 0}

test report-writer-4.3 {8_fair.tcl refuses a run folder under PDK_ROOT and a kit cell name that is not sky130_fd_sc_hd} -body {
    set f [rt::tmp fair.dict]
    lassign [ebbtest::run tclsh [file join $rt::root flow 8_fair.tcl] dff_1 -build [file join $::env(PDK_ROOT) x] -out $f] rc1 m1
    lassign [ebbtest::run tclsh [file join $rt::root flow 8_fair.tcl] dff_1 -kitcell nokit_dff -out $f] rc2 m2
    list $rc1 [regexp {under PDK_ROOT} $m1] $rc2 [regexp {nokit_dff} $m2] [file exists $f] [file exists [file join $::env(PDK_ROOT) x]]
} -result {1 1 1 1 0 0}

# ---------------------------------------------------------------------------------------------------
# The make targets.

test report-make-5.1 {make report-fair runs flow/8_fair.tcl and then make report; make all does not run it} -body {
    set b [rt::tmp build]
    lassign [ebbtest::run make -C $rt::root -n BUILD=$b report-fair] rc1 o1
    lassign [ebbtest::run make -C $rt::root -n BUILD=$b all] rc2 o2
    list $rc1 [regexp {flow/8_fair.tcl dff_1 -kitcell sky130_fd_sc_hd__dfxtp_1} $o1] [regexp {report} $o1] \
        $rc2 [regexp {8_fair} $o2] [expr {[string length $o2] > 100}]
} -result {0 1 1 0 0 1}

cleanupTests

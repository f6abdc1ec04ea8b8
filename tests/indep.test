# indep.test -- sign-off gate 5's comparison of the Liberty with the independent bench
# (tests/bench/bench.tcl, checks/viewcheck.tcl bench, flow/8_viewcheck.tcl bench_tt bench_ss).
#
# indep-bench-*    the bench itself on a small circuit whose answer is known here (an RC load)
# indep-arc-*      the one re-simulated arc: 5 % or 2 ps, whichever is larger, just inside and just past
#                  on each side; one corner alone failing
# indep-type-*     each Liberty entry type of the committed tt Liberty against the bench, and variants
#                  built here from the committed Liberty: halved, doubled, rise and fall swapped, sense
#                  swapped, min for max; each must fail
# indep-garbled-*  a missing, truncated or failed bench file fails
#
# The bench figures of dff_1 come from build/dff_1/8_viewcheck/bench_<corner>.txt when `make viewcheck`
# wrote them from the current RC netlist and committed Liberty; otherwise this file runs the bench
# (about two minutes). Expected answers: the specification's limits (5 %, 2 ps) and numbers computed here.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval it {
    variable root $::ebbtest::root
    variable build [file join $root build]
    if {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne ""} {set build $::env(EBB_BUILD)}
    variable n 0
    variable vc [file join $root checks viewcheck.tcl]
}
source $it::vc
source [file join $it::root tests bench bench.tcl]

proc it::need {f} {
    if {![file exists $f]} {error "input $f is missing (run make first)"}
    return $f
}
proc it::readf {f} {set fh [open $f rb]; set t [read $fh]; close $fh; return $t}
proc it::writef {f t} {file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh; return $f}
proc it::tmp {name} {return [file join [ebbtest::tmpdir] indep-[incr it::n]-$name]}
proc it::verdict {out} {
    # exec adds "child process exited abnormally" when the program exits non-zero.
    regsub {\n?child process exited abnormally\s*$} [string trim $out] "" out
    set last [lindex [split [string trim $out] \n] end]
    if {$last eq "PASS"} {return PASS}
    if {[string match FAIL* $last]} {return FAIL}
    return "?($last)"
}
proc it::check {lib bench} {
    lassign [ebbtest::run tclsh $it::vc bench $lib $bench dff_1] rc out
    return [list $rc [verdict $out] $out]
}
# it::failed -- the figures that failed, by the name the check prints (e.g. "Q cell_rise [0,0] (...)").
proc it::failed {out} {
    set r {}
    foreach l [split $out \n] {
        if {[regexp {^FAIL\s+(.*?)\s+liberty } $l - what]} {
            lappend r [string trim $what]
        } elseif {[regexp {^FAIL\s+(.*)$} $l - what]} {
            lappend r [string trim $what]
        }
    }
    return [lsort -unique $r]
}

proc it::lib {{corner tt_025C_1v80}} {return [need [file join $it::root views dff_1__$corner.lib]]}

# it::bench -- the bench file of a corner (see the header).
proc it::bench {corner} {
    variable build; variable root
    set f [file join $build dff_1 8_viewcheck bench_$corner.txt]
    set net [file join $build dff_1 4_rc dff_1.rc.spice]
    set lib [file join $root views dff_1__[dict get {tt tt_025C_1v80 ss ss_100C_1v60} $corner].lib]
    if {[file exists $f] && [file mtime $f] >= [file mtime [need $net]] && [file mtime $f] >= [file mtime [need $lib]] &&
        [string match *END* [readf $f]]} {
        return $f
    }
    if {[info exists ::it::ran($corner)]} {return $::it::ran($corner)}
    set out [tmp bench-$corner]
    lassign [ebbtest::run env EBB_BUILD=$build tclsh [file join $root flow 8_viewcheck.tcl] dff_1 \
        -only bench_$corner -out $out] rc text
    set ::it::ran($corner) [file join $out bench_$corner.txt]
    return $::it::ran($corner)
}

# ---------------------------------------------------------------------------------------------
# The bench on a circuit with a known answer: an ideal master-slave flip-flop of voltage-controlled
# switches (both switch at CLK = 0.9 V, the 50 % point) whose slave drives Q through 10 kohm into the
# load. Q then moves as an RC step from the CLK 50 % crossing: 50 % delay RC ln 2, 20-80 % transition
# RC ln 4, for rise and fall. With a 10 % pushout, Q must reach 50 % within 1.1 RC ln 2, so the slave
# must hold at least v = 0.9 V * 2^1.1 / (2^1.1 - 1) = 1.6871 V: the D ramp must have gone
# (1.6871 - 0.9) / 1.8 = 0.4373 of its rail-to-rail time past its 50 % point when CLK crosses 50 %.
# Setup = 0.4373 * ramp; hold = 0.4373 * ramp as well (D must stay within that of the rail until then).

set it::rcnet [it::writef [it::tmp idff.spice] {* ideal flip-flop for the bench's known-answer tests (no transistor)
.subckt idff CLK D VGND VNB VPB VPWR Q
Einv nclk 0 VPWR CLK 1
S1 D m nclk 0 swm
Cm m 0 10f
Em mb 0 m 0 1
S2 mb s CLK 0 swm
Cs s 0 10f
Es x 0 s 0 1
R1 x Q 10k
.model swm sw vt=0.9 vh=0.0005 ron=1 roff=1e14
.ends idff
}]
proc it::idcfg {} {
    return [dict create netlist $it::rcnet cell idff corner tt temp 25 vdd 1.8 in_pct 50 out_pct 50 \
        lo_pct 20 hi_pct 80 derate 1.0 work [it::tmp w]]
}

test indep-bench-1.1 {bench::clk2q on the ideal flip-flop: 50 % delays RC ln 2, 20-80 % transitions RC ln 4 (1 %)} -body {
    set r [lindex [bench::clk2q [it::idcfg] {{1e-12 20e-15}}] 0]
    set rc [expr {10e3 * 20e-15}]
    list [expr {abs([dict get $r cell_rise] / ($rc * log(2)) - 1) < 0.01}] \
         [expr {abs([dict get $r cell_fall] / ($rc * log(2)) - 1) < 0.01}] \
         [expr {abs([dict get $r rise_transition] / ($rc * log(4)) - 1) < 0.01}] \
         [expr {abs([dict get $r fall_transition] / ($rc * log(4)) - 1) < 0.01}]
} -result {1 1 1 1}

test indep-bench-1.6 {bench::constraints on the ideal flip-flop: setup and hold 0.4373 of the D ramp (within 1 ps), each edge} -body {
    set ds 0.1e-9
    set ramp [expr {$ds / 0.6}]
    set want [expr {0.4373 * $ramp}]
    set cases {}
    foreach k {setup hold} {
        foreach e {rise fall} {
            lappend cases [dict create kind $k dedge $e dslew $ds cslew 1e-12 load 20e-15 pushout 0.1]
        }
    }
    set r {}
    foreach c [bench::constraints [it::idcfg] $cases] {
        lappend r [expr {abs([dict get $c time] - $want) < 1e-12}]
    }
    set r
} -result {1 1 1 1}

test indep-bench-1.2 {bench: a deck whose measure fails raises an error (no figure is made up)} -body {
    set cfg [it::idcfg]
    catch {bench::run $cfg t "* t\nV1 a 0 0\nR1 a 0 1k\n.meas tran x TRIG v(a) VAL=0.9 RISE=1 TARG v(a) VAL=1 RISE=1\n.tran 1p 1n\n" {x}} e
    string match "bench: deck *measures failed*" $e
} -result 1

test indep-bench-1.3 {bench: a netlist without the cell is an error} -body {
    set cfg [dict replace [it::idcfg] cell nocell]
    catch {bench::clk2q $cfg {{1e-11 1e-15}}} e
    set e
} -result "bench: $it::rcnet has no .subckt nocell"

test indep-bench-1.4 {bench::greater (CLK capacitance, clock energy over D = 0 and 1): unequal inputs, both orders} -body {
    list [bench::greater 1.5e-15 1.2e-15] [bench::greater 1.2e-15 1.5e-15] [bench::greater -2 -3] [bench::greater -3 -2]
} -result {1.5e-15 1.5e-15 -2 -2}

test indep-bench-1.5 {vc::within takes the larger of the relative and the absolute limit, in both orders} -body {
    # 5 % of 100 = 5 > 2: 104.9 passes, 105.1 fails; 5 % of 20 = 1 < 2: 21.9 passes, 22.1 fails
    list [vc::within 104.9 100 0.05 2] [vc::within 105.1 100 0.05 2] [vc::within 21.9 20 0.05 2] [vc::within 22.1 20 0.05 2] \
         [vc::within 95.1 100 0.05 2] [vc::within 94.9 100 0.05 2] [vc::within 18.1 20 0.05 2] [vc::within 17.9 20 0.05 2]
} -result {1 0 1 0 1 0 1 0}

# ---------------------------------------------------------------------------------------------
# The arc: 5 % or 2 ps, whichever is larger

# it::arc_case -- the committed tt Liberty and a bench file whose only line is the arc, with bench value
# set so that liberty = bench * (1 + dev) (dev a fraction); or, with abs, liberty = bench + abs ps.
proc it::arc_line {} {
    foreach l [split [readf [bench tt]] \n] {if {[string match "arc *" $l]} {return $l}}
    error "no arc line"
}
proc it::arc_case {dev {absps ""} {libval ""}} {
    lassign [arc_line] - t i j x1 x2 v
    set lib [lib]
    set tree [vc::lib_read $lib]
    set flat [vc::lib_flatten $tree]
    set k [vc::find1 $flat "/library(*)/cell(dff_1)/pin(Q)/timing(*timing_type=rising_edge*)/$t\(*)/values"]
    set lv [lindex [dict get $flat $k] 1 $i $j]
    if {$libval ne ""} {
        # Put libval into the Liberty at that point (a short delay, where 2 ps is larger than 5 %).
        set text [readf $lib]
        set g [string first {timing_type : "rising_edge"} $text]
        set tt [string first "$t (" $text $g]
        set vv [string first "values(" $text $tt]
        set e [string first ");" $text $vv]
        set nums [regexp -all -inline -indices -- {-?[0-9]+\.[0-9]+} [string range $text $vv $e]]
        set ncol [llength [lindex [dict get $flat $k] 1 0]]
        lassign [lindex $nums [expr {$i * $ncol + $j}]] a z
        set text [string replace $text [expr {$vv + $a}] [expr {$vv + $z}] [format %.7f $libval]]
        set lib [writef [tmp l.lib] $text]
        set lv [format %.7f $libval]
    }
    if {$absps ne ""} {
        set b [expr {$lv - $absps / 1000.0}]
    } else {
        set b [expr {$lv / (1 + $dev)}]
    }
    set bf [writef [tmp b.txt] [format "arc %s %s %s %s %s %.9g\nEND\n" $t $i $j $x1 $x2 $b]]
    return [lrange [it::check $lib $bf] 0 1]
}
test indep-arc-1.1 {arc: Liberty 4.9 % above the bench passes} -body {it::arc_case 0.049} -result {0 PASS}
test indep-arc-1.2 {arc: Liberty 5.1 % above the bench fails} -body {it::arc_case 0.051} -result {1 FAIL}
test indep-arc-1.3 {arc: Liberty 4.9 % below the bench passes} -body {it::arc_case -0.049} -result {0 PASS}
test indep-arc-1.4 {arc: Liberty 5.1 % below the bench fails} -body {it::arc_case -0.051} -result {1 FAIL}
# A 20 ps arc: 5 % is 1 ps, so 2 ps rules.
test indep-arc-2.1 {arc of 20 ps: +1.9 ps passes} -body {it::arc_case 0 1.9 0.020} -result {0 PASS}
test indep-arc-2.2 {arc of 20 ps: +2.1 ps fails} -body {it::arc_case 0 2.1 0.020} -result {1 FAIL}
test indep-arc-2.3 {arc of 20 ps: -1.9 ps passes} -body {it::arc_case 0 -1.9 0.020} -result {0 PASS}
test indep-arc-2.4 {arc of 20 ps: -2.1 ps fails} -body {it::arc_case 0 -2.1 0.020} -result {1 FAIL}

test indep-arc-3.1 {the committed tt and ss Liberty files against the bench on the RC netlist: both pass} -body {
    lassign [it::check [it::lib] [it::bench tt]] rc1 v1 o1
    lassign [it::check [it::lib ss_100C_1v60] [it::bench ss]] rc2 v2 o2
    list $rc1 $v1 $rc2 $v2
} -result {0 PASS 0 PASS}

# One corner alone fails (the ss arc 6 % off, each side) while tt (its arc) passes: the gate fails.
proc it::corner_case {factor} {
    set d [tmp views]
    file mkdir $d
    foreach f [glob [file join $it::root views *]] {file copy $f $d}
    set b [readf [it::bench ss]]
    set new {}
    foreach l [split $b \n] {
        if {[string match "arc *" $l]} {
            set w [split $l]
            set l [join [lreplace $w end end [format %.9g [expr {[lindex $w end] * $factor}]]]]
        }
        lappend new $l
    }
    set bss [writef [tmp bss.txt] [join $new \n]]
    # tt: the arc line alone (the multi-corner item judged here is the arc).
    set btt [writef [tmp btt.txt] "[arc_line]\nEND\n"]
    lassign [ebbtest::run env EBB_BUILD=$it::build tclsh [file join $it::root flow 8_viewcheck.tcl] dff_1 \
        -only {bench_tt bench_ss} -views $d -out [tmp out] -bench $btt -bench $bss] rc text
    list $rc [verdict $text] [regexp {PASS bench_tt} $text] [regexp {FAIL bench_ss} $text]
}
test indep-arc-3.2 {ss bench arc 6 % above the ss Liberty alone: bench_ss fails, bench_tt passes} -body {it::corner_case 1.06} -result {1 FAIL 1 1}
test indep-arc-3.3 {ss bench arc 6 % below the ss Liberty alone: bench_ss fails, bench_tt passes} -body {it::corner_case 0.94} -result {1 FAIL 1 1}

# ---------------------------------------------------------------------------------------------
# Each Liberty entry type against the bench; variants of the committed Liberty that must fail

# it::scale_table -- multiply every number of `values` of table NAME in the timing/power group whose
# header line contains HEAD (the n-th such table after HEAD).
proc it::scale_table {text head name factor} {
    set g [string first $head $text]
    if {$g < 0} {error "no $head in the Liberty"}
    set t [string first "$name (" $text $g]
    if {$t < 0} {error "no $name after $head"}
    set v [string first "values(" $text $t]
    set e [string first ");" $text $v]
    set vals [string range $text $v $e]
    set new [regsub -all -- {-?[0-9]+\.[0-9]+} $vals {[format %.7f [expr {\0 * FACTOR}]]}]
    set new [subst [string map [list FACTOR $factor] $new]]
    return [string replace $text $v $e $new]
}
# it::table_text -- values(...) text of a table.
proc it::table_vals {text head name} {
    set g [string first $head $text]
    set t [string first "$name (" $text $g]
    set v [string first "values(" $text $t]
    set e [string first ");" $text $v]
    return [list $v $e [string range $text $v $e]]
}
# it::swap_tables -- swap the values of tables A and B in the group after HEAD.
proc it::swap_tables {text head a b} {
    lassign [table_vals $text $head $a] va ea ta
    lassign [table_vals $text $head $b] vb eb tb
    if {$va < $vb} {
        set text [string replace $text $vb $eb $ta]
        set text [string replace $text $va $ea $tb]
    } else {
        set text [string replace $text $va $ea $tb]
        set text [string replace $text $vb $eb $ta]
    }
    return $text
}
proc it::set_attr {text head name value} {
    set g [string first $head $text]
    set a [string first "$name :" $text $g]
    set e [string first ";" $text $a]
    return [string replace $text $a $e "$name : $value;"]
}
proc it::get_attr {text head name} {
    set g [string first $head $text]
    set a [string first "$name :" $text $g]
    set e [string first ";" $text $a]
    return [string trim [string range $text [expr {$a + [string length $name] + 2}] [expr {$e - 1}]]]
}
# it::baseline -- the figures of the committed tt Liberty that already fail against the bench.
proc it::baseline {} {
    if {![info exists ::it::base]} {
        lassign [it::check [it::lib] [it::bench tt]] rc v out
        set ::it::base [failed $out]
    }
    return $::it::base
}
# it::run_variant -- judge a variant of the committed tt Liberty against the bench.
#   result: {exitcode verdict caught}: caught is 1 when the variant makes a figure fail that the
#   committed Liberty does not fail (or makes the check stop with an error), 0 otherwise.
proc it::run_variant {text} {
    set f [writef [tmp v.lib] $text]
    lassign [check $f [it::bench tt]] rc v out
    set new {}
    foreach x [failed $out] {if {$x ni [baseline]} {lappend new $x}}
    set compared [regexp -line {^(ok|FAIL)\s+\S+.*liberty } $out]
    set caught [expr {$rc != 0 && ([llength $new] > 0 || !$compared)}]
    return [list $rc $v $caught]
}

test indep-type-1.1 {the committed tt Liberty: every entry type within its tolerance of the bench} -body {
    lassign [it::check [it::lib] [it::bench tt]] rc v out
    # entry types compared (name of the first word after ok/FAIL)
    set types {}
    foreach l [split $out \n] {
        if {[regexp {^(ok|FAIL)\s+(\S+)\s+(\S+)\s+(\S+)} $l - - a b c]} {
            switch -glob -- "$a $b $c" {
                "Q cell_*" {lappend types delay}
                "Q *_transition*" {lappend types transition}
                "D setup_rising*" {lappend types setup}
                "D hold_rising*" {lappend types hold}
                "* *capacitance*" {lappend types capacitance}
                "CLK internal_power*" {lappend types energy}
                "leakage_power *" - "cell_leakage_power *" {lappend types leakage}
            }
        }
    }
    list $rc $v [lsort -unique $types]
} -result {0 PASS {capacitance delay energy hold leakage setup transition}}

set it::Q {timing_type : "rising_edge"}
set it::SU {timing_type : "setup_rising"}
set it::HO {timing_type : "hold_rising"}
set it::CK {pin ("CLK")}
set it::DP {pin ("D")}

# Factor 2 and one half, each entry type.
foreach {n what head table} [list \
    1 delay-rise $it::Q cell_rise  2 delay-fall $it::Q cell_fall \
    3 transition-rise $it::Q rise_transition  4 transition-fall $it::Q fall_transition \
    5 setup-rise $it::SU rise_constraint  6 setup-fall $it::SU fall_constraint \
    7 hold-rise $it::HO rise_constraint  8 hold-fall $it::HO fall_constraint \
    9 energy-rise $it::CK rise_power  10 energy-fall $it::CK fall_power] {
    foreach {m f} {1 0.5 2 2.0} {
        test indep-type-2.$n.$m "$what table times $f fails" -body [list apply {{head table f} {
            it::run_variant [it::scale_table [it::readf [it::lib]] $head $table $f]
        }} $head $table $f] -result {1 FAIL 1}
    }
}
foreach {n pin attr} {1 CLK capacitance 2 CLK rise_capacitance 3 CLK fall_capacitance
                       4 D capacitance 5 D rise_capacitance 6 D fall_capacitance} {
    foreach {m f} {1 0.5 2 2.0} {
        test indep-type-3.$n.$m "$pin $attr times $f fails" -body [list apply {{pin attr f} {
            set t [it::readf [it::lib]]
            set head "pin (\"$pin\")"
            set v [it::get_attr $t $head $attr]
            it::run_variant [it::set_attr $t $head $attr [format %.7f [expr {$v * $f}]]]
        }} $pin $attr $f] -result {1 FAIL 1}
    }
}
# it::leak_states -- the leakage values of the states (leakage_power groups) of a Liberty text.
proc it::leak_states {t} {
    set r {}
    foreach {- v} [regexp -all -inline {leakage_power \(\) \{\s*value : ([0-9.]+)} $t] {lappend r $v}
    return $r
}

# it::scale_leakage -- every state's leakage value and cell_leakage_power times f.
proc it::scale_leakage {t f} {
    set out ""
    set pos 0
    set ms [regexp -all -inline -indices {(?:leakage_power \(\) \{\s*value|cell_leakage_power) : ([0-9.]+)} $t]
    foreach {whole num} $ms {
        lassign $num a z
        append out [string range $t $pos [expr {$a - 1}]]
        append out [format %.7f [expr {[string range $t $a $z] * $f}]]
        set pos [expr {$z + 1}]
    }
    append out [string range $t $pos end]
    return $out
}
foreach {m f} {1 0.5 2 2.0} {
    test indep-type-4.$m "cell_leakage_power and every state's leakage times $f fails" -body [list apply {{f} {
        it::run_variant [it::scale_leakage [it::readf [it::lib]] $f]
    }} $f] -result {1 FAIL 1}
}
test indep-type-4.3 {it::scale_leakage changes the 8 states' leakage and cell_leakage_power, and nothing else} -body {
    set t [it::readf [it::lib]]
    set u [it::scale_leakage $t 2.0]
    set a [regexp -all -inline {[0-9]+\.[0-9]+} $t]; set b [regexp -all -inline {[0-9]+\.[0-9]+} $u]
    set changed 0
    foreach x $a y $b {if {$x != $y} {incr changed}}
    list [llength [it::leak_states $t]] $changed [expr {[regsub -all {[0-9]+\.[0-9]+} $t N] eq [regsub -all {[0-9]+\.[0-9]+} $u N]}]
} -result {8 9 1}

# Swapped edges: rise and fall tables exchanged. Each must fail.
foreach {n what head a b} [list \
    1 delay $it::Q cell_rise cell_fall  2 transition $it::Q rise_transition fall_transition \
    3 setup $it::SU rise_constraint fall_constraint  4 hold $it::HO rise_constraint fall_constraint \
    5 energy $it::CK rise_power fall_power] {
    test indep-type-5.$n "$what: rise and fall swapped fails" -body [list apply {{head a b} {
        it::run_variant [it::swap_tables [it::readf [it::lib]] $head $a $b]
    }} $head $a $b] -result {1 FAIL 1}
}
foreach {n pin} {6 CLK 7 D} {
    test indep-type-5.$n "$pin rise_capacitance and fall_capacitance swapped fails" -body [list apply {{pin} {
        set t [it::readf [it::lib]]
        set head "pin (\"$pin\")"
        set r [it::get_attr $t $head rise_capacitance]; set f [it::get_attr $t $head fall_capacitance]
        set t [it::set_attr $t $head rise_capacitance $f]
        it::run_variant [it::set_attr $t $head fall_capacitance $r]
    }} $pin] -result {1 FAIL 1}
}
# Setup and hold swapped (the constraint sense).
test indep-type-6.1 {setup and hold tables exchanged (timing_type setup_rising <-> hold_rising) fails} -body {
    set t [it::readf [it::lib]]
    set t [string map {setup_rising @@ hold_rising setup_rising} $t]
    set t [string map {@@ hold_rising} $t]
    it::run_variant $t
} -result {1 FAIL 1}
test indep-type-6.2 {the CLK-to-Q arc on the falling edge (timing_type falling_edge) fails} -body {
    set t [string map {{"rising_edge"} {"falling_edge"}} [it::readf [it::lib]]]
    it::run_variant $t
} -result {1 FAIL 1}
test indep-type-6.3 {the CLK-to-Q arc's sense positive_unate (not non_unate) fails} -body {
    set t [string map {non_unate positive_unate} [it::readf [it::lib]]]
    it::run_variant $t
} -result {1 FAIL 1}
test indep-type-6.4 {CLK and D capacitance exchanged fails} -body {
    set t [it::readf [it::lib]]
    set c [it::get_attr $t $it::CK capacitance]; set d [it::get_attr $t $it::DP capacitance]
    set t [it::set_attr $t $it::CK capacitance $d]
    set t [it::set_attr $t $it::DP capacitance $c]
    it::run_variant $t
} -result {1 FAIL 1}

# Min for max: cell_leakage_power is the mean of the states (stated in the Liberty); written as the least
# or the greatest state instead, it must fail.
test indep-type-7.1 {cell_leakage_power written as the least state instead of the mean fails} -body {
    set t [it::readf [it::lib]]
    set v [tcl::mathfunc::min {*}[it::leak_states $t]]
    it::run_variant [it::set_attr $t {cell ("dff_1")} cell_leakage_power $v]
} -result {1 FAIL 1}
test indep-type-7.2 {cell_leakage_power written as the greatest state instead of the mean fails} -body {
    set t [it::readf [it::lib]]
    set v [tcl::mathfunc::max {*}[it::leak_states $t]]
    it::run_variant [it::set_attr $t {cell ("dff_1")} cell_leakage_power $v]
} -result {1 FAIL 1}
test indep-type-7.3 {the worst (latest) CLK-to-Q written as the best: cell_rise table replaced by its least entry fails} -body {
    set t [it::readf [it::lib]]
    lassign [it::table_vals $t $it::Q cell_rise] v e vals
    set nums [regexp -all -inline {[0-9]+\.[0-9]+} $vals]
    set least [tcl::mathfunc::min {*}$nums]
    set new [regsub -all {[0-9]+\.[0-9]+} $vals $least]
    it::run_variant [string replace $t $v $e $new]
} -result {1 FAIL 1}

# ---------------------------------------------------------------------------------------------
# Garbled inputs

test indep-garbled-1.1 {a bench file with no END line (the bench stopped) fails} -body {
    set t [string map {END ""} [it::readf [it::bench tt]]]
    lrange [it::check [it::lib] [it::writef [it::tmp b.txt] $t]] 0 1
} -result {1 FAIL}
test indep-garbled-1.2 {a missing bench file fails} -body {
    lrange [it::check [it::lib] [it::tmp none.txt]] 0 1
} -result {1 FAIL}
test indep-garbled-1.3 {a bench file with a line not understood fails} -body {
    set t [string map {"END" "arc cell_rise\nEND"} [it::readf [it::bench tt]]]
    lrange [it::check [it::lib] [it::writef [it::tmp b.txt] $t]] 0 1
} -result {1 FAIL}
test indep-garbled-1.4 {a bench file without the arc fails} -body {
    set t [regsub -line {^arc .*$} [it::readf [it::bench tt]] ""]
    lrange [it::check [it::lib] [it::writef [it::tmp b.txt] $t]] 0 1
} -result {1 FAIL}
test indep-garbled-1.5 {a truncated Liberty fails the bench check} -body {
    set t [it::readf [it::lib]]
    lrange [it::check [it::writef [it::tmp t.lib] [string range $t 0 [expr {[string length $t] / 2}]]] [it::bench tt]] 0 1
} -result {1 FAIL}
test indep-garbled-1.6 {a bench that cannot run (netlist missing) fails the gate} -body {
    lassign [ebbtest::run env EBB_BUILD=$it::build tclsh [file join $it::root flow 8_viewcheck.tcl] dff_1 \
        -only bench_ss -out [it::tmp out] -netlist [it::tmp none.spice]] rc text
    list $rc [it::verdict $text]
} -result {1 FAIL}
test indep-garbled-1.7 {a bench figure the Liberty's table does not have at that index fails} -body {
    set t [regsub -line {^(arc \S+ \S+ \S+ )(\S+)} [it::readf [it::bench tt]] {\10.9999}]
    lrange [it::check [it::lib] [it::writef [it::tmp b.txt] $t]] 0 1
} -result {1 FAIL}

cleanupTests

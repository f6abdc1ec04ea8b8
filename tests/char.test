# char.test -- tests of part `char`: ebb::sim (lib/ebb/sim.tcl), the Liberty writer/reader and the
# Verilog model (lib/ebb/liberty.tcl), the built views (make char) and the committed ones (views/).
#
# Expected answers are typed here or read from the files with plain regexps, not with the code
# under test. tests/cases/char/toy.lib is a hand-written Liberty file with made-up, unequal figures.

source [file join [file dirname [info script]] lib common.tcl]
set root $::ebbtest::root
source [file join $root lib ebb sim.tcl]
source [file join $root lib ebb liberty.tcl]
set cases [file join $root tests cases char]
set toy [file join $cases toy.lib]

proc readfile {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}
proc writefile {f t} {file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f}
# a variant of toy.lib with one exact text replaced (error if the text is not there exactly once)
proc toyvariant {name from to} {
    set t [readfile $::toy]
    if {[regexp -all -- [string map {\\ \\\\ . \\. ( \\( ) \\) * \\* + \\+ ? \\? [ \\[ ] \\] \{ \\\{ \} \\\} | \\| ^ \\^ $ \\$} $from] $t] != 1} {
        error "toyvariant: '$from' is not in toy.lib exactly once"
    }
    return [writefile [file join [::ebbtest::tmpdir] $name] [string map [list $from $to] $t]]
}
proc near {a b {tol 1e-9}} {expr {abs($a - $b) <= $tol}}

# sta_read: run OpenSTA read_liberty on FILES; result {ok lines}: ok only when sta exits 0, prints
# the marker after the last read, and prints no line with "error" or "warning".
proc sta_read {args} {
    set scr [file join [::ebbtest::tmpdir] sta_read.tcl]
    set s ""
    foreach f $args {append s "read_liberty $f\n"}
    append s "puts EBB_STA_READ_DONE\n"
    writefile $scr $s
    lassign [::ebbtest::run sta -no_init -no_splash -exit $scr] rc out
    set bad {}
    foreach line [split $out \n] {
        if {[regexp -nocase {error|warning} $line]} {lappend bad $line}
    }
    set ok [expr {$rc == 0 && [string match *EBB_STA_READ_DONE* $out] && ![llength $bad]}]
    return [list $ok $out]
}

set built_tt [file join $root build dff_1 7_views dff_1__tt_025C_1v80.lib]
set built_ss [file join $root build dff_1 7_views dff_1__ss_100C_1v60.lib]
set built_v  [file join $root build dff_1 7_views dff_1.v]
set view_tt  [file join $root views dff_1__tt_025C_1v80.lib]
set view_ss  [file join $root views dff_1__ss_100C_1v60.lib]
set view_v   [file join $root views dff_1.v]
set kit_tt   [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# ---------------------------------------------------------------------------------------------
# Bisection on a toy function.

proc toy_at {thr x} {expr {$x >= $thr}}
test char-settle-1.1 {leakage run: after each ramp, flat points 0.02 ns apart at the ramp's level, none at or past the next ramp} -body {
    # a ramp 0 -> 1.8 ending at 1.012 ns and one back ending at 5.012 ns (times in s); 3 points each
    ebb::sim_::settle {0 0 1e-9 0 1.012e-9 1.8 1.05e-9 1.8 1.062e-9 0} 0.02 3
} -result {0 0 1e-9 0 1.012e-9 1.8 1.032000e-09 1.8 1.05e-9 1.8 1.062e-9 0 1.082000e-09 0 1.102000e-09 0 1.122000e-09 0}

test char-bisect-1.1 {bisection finds a threshold to within the bracket / 2^steps, on the passing side} -body {
    set b [ebb::sim_::bisect {toy_at 0.3} -1.0 2.0 12]
    set v [dict get $b value]; set f [dict get $b fail]
    list [expr {$v >= 0.3 && $v - 0.3 <= 3.0 / 4096}] [expr {$f < 0.3}] [near [expr {$v - $f}] [expr {3.0 / 4096}] 1e-12] [dict get $b calls]
} -result {1 1 1 14}
test char-bisect-1.2 {bisection: a threshold just inside the upper end is found} -body {
    set b [ebb::sim_::bisect {toy_at 1.999} -1.0 2.0 12]
    expr {[dict get $b value] >= 1.999 && [dict get $b fail] < 1.999}
} -result 1
test char-bisect-1.3 {bisection: a test that already passes at the lower end is an error} -body {
    ebb::sim_::bisect {toy_at -2.0} -1.0 2.0 12
} -returnCodes error -match glob -result {*passes at the lower end*}
test char-bisect-1.4 {bisection: a test that fails at the upper end is an error} -body {
    ebb::sim_::bisect {toy_at 2.5} -1.0 2.0 12
} -returnCodes error -match glob -result {*fails at the upper end*}
test char-bisect-1.5 {bisection: zero steps and an empty bracket are errors} -body {
    list [catch {ebb::sim_::bisect {toy_at 0.3} -1.0 2.0 0}] [catch {ebb::sim_::bisect {toy_at 0.3} 2.0 -1.0 5}]
} -result {1 1}
proc toy_bad {x} {return maybe}
test char-bisect-1.6 {bisection: a test that answers neither 0 nor 1 is an error} -body {
    ebb::sim_::bisect toy_bad -1.0 2.0 4
} -returnCodes error -match glob -result {*returned 'maybe'*}

# ---------------------------------------------------------------------------------------------
# Pushout criterion, just inside and just past the limit.

test char-pushout-1.1 {pushout: 10 % of 1.0 ns: 1.0999 passes, 1.1001 fails, no capture fails} -body {
    list [ebb::sim_::pushout_ok {ok 1 delay 1.0999} 1.0 0.10] [ebb::sim_::pushout_ok {ok 1 delay 1.1001} 1.0 0.10] \
         [ebb::sim_::pushout_ok {ok 0 delay ""} 1.0 0.10]
} -result {1 0 0}

# ---------------------------------------------------------------------------------------------
# Measurement helpers on toy waveforms.

set T {0 1 2 3 4 5 6}
set Y {0 1 2 3 2 1 0}
test char-measure-1.1 {cross: rising and falling crossings, interpolated} -body {
    list [ebb::sim_::cross $T $Y 1.5 rise] [ebb::sim_::cross $T $Y 1.5 fall] [ebb::sim_::cross $T $Y 2.5 fall 3.2]
} -result {1.5 4.5 3.5}
test char-measure-1.2 {cross: no crossing gives an empty result; after the last crossing too} -body {
    list [ebb::sim_::cross $T $Y 3.5 rise] [ebb::sim_::cross $T $Y 1.5 rise 2.0]
} -result {{} {}}
test char-measure-1.3 {integ: trapezoid integral of a triangle, whole and partial windows} -body {
    list [ebb::sim_::integ $T $Y 0 6] [ebb::sim_::integ $T $Y 0.5 1.5] [ebb::sim_::integ $T $Y 2 4]
} -result {9.0 1.0 5.0}
test char-measure-1.4 {integ: a window outside the run is an error} -body {
    ebb::sim_::integ $T $Y 1 7
} -returnCodes error -match glob -result {*outside the run*}
test char-measure-1.5 {value_at interpolates} -body {
    list [ebb::sim_::value_at $T $Y 2.25] [ebb::sim_::value_at $T $Y 4.5]
} -result {2.25 1.5}
test char-measure-1.9 {sample_before: the last time point at or before tx, no interpolation} -body {
    list [ebb::sim_::sample_before $T $Y 2.9] [ebb::sim_::sample_before $T $Y 3.0] [catch {ebb::sim_::sample_before $T $Y -1}]
} -result {2 3 1}
test char-measure-1.10 {edge_windows: for the largest CLK slew the windows end before the next ramp starts} -body {
    # CLK slew 0.6 ns: ramp 1 ns, half 0.5; rising edge at 7: window 6.3 .. 9.48, falling window 9.48 .. 10.95;
    # the falling ramp starts at 9.5, D moves at 11, the next rising ramp (13) starts at 12.5
    set w [ebb::sim_::edge_windows 7.0 0.6]
    list [format %.2f [lindex $w 0]] [format %.2f [lindex $w 1]] [format %.2f [lindex $w 2]]
} -result {6.30 9.48 10.95}
test char-measure-1.6 {energy and charge_cap: sign and units (ngspice source current is negative when it delivers)} -body {
    # 1 mA drawn for 1 ns from 1.8 V: 1.8 pJ; 1 mA for 1 ns into a pin at 1.8 V: 1 pC / 1.8 V = 0.5556 pF
    set t {0 1e-9 2e-9 3e-9}
    set i {-1e-3 -1e-3 -1e-3 -1e-3}
    list [format %.4f [ebb::sim_::energy $t $i 1.8 1.0 2.0]] [format %.4f [expr {-[ebb::sim_::charge_cap $t $i 1.8 1.0 2.0]}]]
} -result {1.8000 0.5556}
test char-measure-1.7 {pwl: a 0.06 ns slew (20-80 %) is a 0.1 ns ramp centred on its 50 % time} -body {
    ebb::sim_::pwl 0 {{1.0 0.06 1.8} {2.0 0.06 0}}
} -result {0 0 9.500000e-10 0 1.050000e-09 1.8 1.950000e-09 1.8 2.050000e-09 0}
test char-measure-1.8 {pwl: overlapping ramps are an error} -body {
    ebb::sim_::pwl 0 {{1.0 0.6 1.8} {1.5 0.6 0}}
} -returnCodes error -match glob -result {*not after*}

# ---------------------------------------------------------------------------------------------
# Every greatest/least value judged or written, on unequal inputs in both orders.

test char-extreme-1.1 {greatest and least, both orders} -body {
    list [ebb::sim_::greatest {1 2}] [ebb::sim_::greatest {2 1}] [ebb::sim_::least {1 2}] [ebb::sim_::least {2 1}] \
         [ebb::lib_::greatest {-0.03 0.01}] [ebb::lib_::greatest {0.01 -0.03}]
} -result {2 2 1 1 0.01 0.01}
test char-extreme-1.2 {elementwise_max, both orders} -body {
    list [ebb::sim_::elementwise_max {{1 5} {3 2}} {{2 4} {1 6}}] [ebb::sim_::elementwise_max {{2 4} {1 6}} {{1 5} {3 2}}]
} -result {{{2 5} {3 6}} {{2 5} {3 6}}}
proc raw {e0 e1 c0 c1} {
    dict create clk_rise_energy_d0 [list $e0 1.0] clk_rise_energy_d1 [list $e1 1.0] \
        clk_fall_energy_d0 [list $e1 2.0] clk_fall_energy_d1 [list $e0 2.0] \
        cap_clk_rise_d0 [list $c0 9] cap_clk_rise_d1 [list $c1 9] cap_clk_fall_d0 [list $c1 9] cap_clk_fall_d1 [list $c0 9] \
        cap_d_rise {0.0015 9} cap_d_fall {0.0014 9}
}
test char-extreme-1.3 {written: CLK energy and CLK capacitance are the greater of D = 0 and D = 1, both orders} -body {
    set a [ebb::sim_::written [raw 0.010 0.012 0.0020 0.0022]]
    set b [ebb::sim_::written [raw 0.012 0.010 0.0022 0.0020]]
    set out {}
    foreach r [list $a $b] {
        lappend out [dict get $r clk_rise_energy] [dict get $r clk_fall_energy] [dict get $r cap_clk_rise] [dict get $r cap_clk_fall]
    }
    set out
} -result {{0.012 1.0} {0.012 2.0} 0.0022 0.0022 {0.012 1.0} {0.012 2.0} 0.0022 0.0022}
test char-extreme-1.4 {written: clock energy per cycle is rise + fall; D capacitance at the first slew} -body {
    set r [ebb::sim_::written [raw 0.010 0.012 0.0020 0.0022]]
    list [format %.3f [lindex [dict get $r clk_energy_cycle] 0]] [dict get $r cap_d_rise_v] [dict get $r cap_d_fall_v]
} -result {0.024 0.0015 0.0014}
test char-extreme-2.1 {Verilog values: setup and hold are the greater of rise and fall (toy.lib: setup rise > fall, hold fall > rise)} -body {
    set v [ebb::lib_::verilog_values dff_1 $toy]
    list [dict get $v setup] [dict get $v hold]
} -result {0.1200000 0.0100000}
test char-extreme-2.2 {Verilog values: the same with rise and fall swapped (setup fall > rise, hold rise > fall)} -body {
    # first rows of toy.lib's four constraint tables, each unique in the file, swapped rise for fall
    set t [string map {
        {"0.1200000, 0.1500000"}   {"0.0900000, 0.1500000"}
        {"0.0900000, 0.1100000"}   {"0.1200000, 0.1100000"}
        {"-0.0300000, -0.0200000"} {"0.0100000, -0.0200000"}
        {"0.0100000, 0.0300000"}   {"-0.0300000, 0.0300000"}
    } [readfile $toy]]
    set f [writefile [file join [::ebbtest::tmpdir] swapped.lib] $t]
    set v [ebb::lib_::verilog_values dff_1 $f]
    list [dict get $v setup] [dict get $v hold] [regexp -all {"0\.1200000, 0\.1100000"} $t]
} -result {0.1200000 0.0100000 1}
test char-extreme-2.3 {Verilog values: CLK-to-Q rise and fall at the first slew, middle load (toy.lib)} -body {
    set v [ebb::lib_::verilog_values dff_1 $toy]
    list [dict get $v rise] [dict get $v fall] [dict get $v slew] [dict get $v load]
} -result {0.3300000 0.3100000 0.0100000 0.0030000}
test char-extreme-2.4 {Liberty writer: max_transition and max_capacitance are the greatest index values} -body {
    set t [readfile [file join [::ebbtest::tmpdir] mini.lib]]
    # CLK and D carry max_transition (greatest CLK slew, greatest D slew), Q carries max_capacitance
    list [regexp -all {max_capacitance : 0\.0200000;} $t] [regexp -all {max_transition : 0\.5000000;} $t] \
         [regexp -all -line {^\s+max_transition :} $t]
} -setup {
    # a minimal corner dict with made-up figures (2 slews x 2 loads, 1 x 1 constraints)
    set d [dict create cell dff_1 corner tt opcond tt_025C_1v80 vdd 1.8 temp 25 process 1.0 model tt \
        netlist x.spice area 40.0384 leakage {!CLK&!D&!Q 0.04} leakage_mean 0.04 \
        config {clk_slew {0.01 0.5} load {0.0005 0.02} con_clk_slew 0.5 con_d_slew 0.5 con_load 0.003 pushout 0.1 steps 12 leak_hold 200000.0} \
        cap_clk_rise 0.002 cap_clk_fall 0.0019 cap_d_rise_v 0.0016 cap_d_fall_v 0.0015 \
        clk_rise_energy {0.009 0.0091} clk_fall_energy {0.012 0.0121} \
        q_rise_energy {{0.02 0.03} {0.021 0.031}} q_fall_energy {{0.01 -0.01} {0.011 -0.009}} \
        cell_rise {{0.3 0.4} {0.35 0.45}} cell_fall {{0.28 0.38} {0.33 0.43}} \
        rise_transition {{0.03 0.15} {0.05 0.16}} fall_transition {{0.02 0.1} {0.04 0.11}} \
        setup_rise {{0.1}} setup_fall {{0.08}} hold_rise {{-0.02}} hold_fall {{0.01}}]
    ebb::lib_::write_liberty $d [file join [::ebbtest::tmpdir] mini.lib]
} -result {1 2 2}
test char-extreme-2.5 {Liberty writer: an index that is not increasing is an error} -body {
    dict set d config load {0.02 0.0005}
    ebb::lib_::write_liberty $d [file join [::ebbtest::tmpdir] mini2.lib]
} -returnCodes error -match glob -result {*not a list of increasing*}
test char-extreme-2.6 {Liberty writer output parses and passes the sanity checks (mini dict)} -body {
    ebb::lib_::check_file [file join [::ebbtest::tmpdir] mini.lib]
} -result dff_1

# ---------------------------------------------------------------------------------------------
# Liberty reader: sanity checks, and damaged inputs that must fail.

test char-liberty-1.1 {toy.lib parses and passes the sanity checks} -body {
    ebb::lib_::check_file $toy
} -result dff_1
test char-liberty-1.2 {a truncated Liberty file fails the parser} -body {
    set t [readfile $toy]
    set f [writefile [file join [::ebbtest::tmpdir] trunc.lib] [string range $t 0 [expr {[string length $t] / 2}]]]
    ebb::lib_::parse_file $f
} -returnCodes error -match glob -result {*end of file*}
test char-liberty-1.3 {an empty Liberty file fails the parser} -body {
    ebb::lib_::parse_file [writefile [file join [::ebbtest::tmpdir] empty.lib] ""]
} -returnCodes error -match glob -result {*no statements*}
test char-liberty-1.4 {a missing semicolon fails the parser} -body {
    ebb::lib_::parse_file [toyvariant nosemi.lib {area : 40.0384000;} {area : 40.0384000}]
} -returnCodes error -match glob -result {*not ended by ';'*}
test char-liberty-1.5 {an unterminated comment fails the parser} -body {
    ebb::lib_::parse_file [toyvariant nocomment.lib {area : 40.0384000;} {area : 40.0384000; /* open}]
} -returnCodes error -match glob -result {*unterminated comment*}
test char-liberty-1.6 {a missing Liberty file is an error} -body {
    ebb::lib_::parse_file [file join [::ebbtest::tmpdir] nothere.lib]
} -returnCodes error -match glob -result {*does not exist*}
test char-liberty-2.1 {sanity: a delay that decreases with load is a problem} -body {
    ebb::lib_::check_file [toyvariant nonmono.lib {"0.3000000, 0.3300000, 0.4500000"} {"0.3000000, 0.2900000, 0.4500000"}]
} -returnCodes error -match glob -result {*cell_rise: row*decreases with load*}
test char-liberty-2.8 {sanity: equal neighbouring delays (flat in load, just inside) pass} -body {
    ebb::lib_::check_file [toyvariant flat.lib {"0.3000000, 0.3300000, 0.4500000"} {"0.3000000, 0.3000000, 0.4500000"}]
} -result dff_1
test char-liberty-2.2 {sanity: a negative delay is a problem} -body {
    ebb::lib_::check_file [toyvariant negdel.lib {"0.2800000, 0.3100000, 0.4000000"} {"-0.2800000, 0.3100000, 0.4000000"}]
} -returnCodes error -match glob -result {*cell_fall: value -0.2800000 is not positive*}
test char-liberty-2.3 {sanity: a table row short of one value is a problem} -body {
    ebb::lib_::check_file [toyvariant short.lib {"0.0300000, 0.0500000, 0.1600000"} {"0.0300000, 0.0500000"}]
} -returnCodes error -match glob -result {*rise_transition*row of 2 values for 3*}
test char-liberty-2.4 {sanity: a missing hold arc is a problem} -body {
    ebb::lib_::check_file [toyvariant nohold.lib {timing_type : "hold_rising";} {timing_type : "hold_falling";}]
} -returnCodes error -match glob -result {*0 timing groups of type hold_rising*}
test char-liberty-2.5 {sanity: setup + hold not positive is a problem} -body {
    ebb::lib_::check_file [toyvariant window.lib {"-0.0300000, -0.0200000"} {"-0.1300000, -0.0200000"}]
} -returnCodes error -match glob -result {*setup 0.1200000 + hold -0.1300000 is not positive*}
test char-liberty-2.6 {sanity: a zero pin capacitance is a problem} -body {
    ebb::lib_::check_file [toyvariant zerocap.lib {rise_capacitance : 0.0016000;} {rise_capacitance : 0.0000000;}]
} -returnCodes error -match glob -result {*pin D: rise_capacitance = 0.0000000 is not positive*}
test char-liberty-2.7 {sanity: a missing CLK internal power table is a problem} -body {
    ebb::lib_::check_file [toyvariant nopower.lib {fall_power ("ebb_pwr_in_2")} {fall_pwr ("ebb_pwr_in_2")}]
} -returnCodes error -match glob -result {*CLK fall_power*}

# ---------------------------------------------------------------------------------------------
# OpenSTA reads the Liberty files.

test char-sta-1.1 {sta reads toy.lib without errors or warnings} -body {
    lindex [sta_read $toy] 0
} -result 1
test char-sta-1.2 {sta on a truncated Liberty file: the check fails} -body {
    set t [readfile $toy]
    set f [writefile [file join [::ebbtest::tmpdir] trunc_sta.lib] [string range $t 0 [expr {[string length $t] / 2}]]]
    lindex [sta_read $f] 0
} -result 0
foreach {n f} [list 2.1 $built_tt 2.2 $built_ss 2.3 $view_tt 2.4 $view_ss] {
    test char-sta-$n "sta reads [file tail [file dirname [file dirname $f]]]/.../[file tail $f] beside the kit's tt Liberty, no errors or warnings" -body {
        if {![file exists $f]} {error "$f does not exist"}
        lassign [sta_read $kit_tt $f] ok out
        if {!$ok} {error $out}
        set ok
    } -result 1
}

# ---------------------------------------------------------------------------------------------
# The built and committed Liberty files: complete tables, sane values, library names, comment.

foreach {n f lib} [list 3.1 $built_tt ebb_scan__tt_025C_1v80 3.2 $built_ss ebb_scan__ss_100C_1v60 \
                        3.3 $view_tt ebb_scan__tt_025C_1v80 3.4 $view_ss ebb_scan__ss_100C_1v60] {
    test char-liberty-$n "[file tail $f] ([file tail [file dirname $f]]): parses, sane, library $lib, pushout stated" -body {
        set c [ebb::lib_::check_file $f]
        set t [readfile $f]
        list $c [regexp "library \\(\"$lib\"\\)" $t] [regexp {pushout of 10 %} $t] \
            [regexp {slew_derate_from_library : 1\.0+;} $t] [regexp {slew_lower_threshold_pct_rise : 20\.0+;} $t]
    } -result {dff_1 1 1 1 1}
}
test char-liberty-3.5 {built Liberty: area is the layout width times 5.44 (width read from the .mag FIXED_BBOX here)} -body {
    set mag [readfile [file join $root build dff_1 1_cell dff_1.mag]]
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $mag - a b
    regexp {FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $mag - x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 0.01 * $a / double($b)}]
    regexp {area : ([0-9.]+);} [readfile $built_tt] - area
    near $area [expr {$w * 5.44}] 1e-6
} -result 1
test char-liberty-3.6 {built tt Liberty: ss is slower than tt in every CLK-to-Q entry} -body {
    set bad {}
    foreach tn {cell_rise cell_fall} {
        set a [ebb::lib_::table_of {*}[apply {{f tn} {
            lassign [ebb::lib_::cell_of [ebb::lib_::parse_file $f] dff_1] lb cb
            list $lb [ebb::lib_::group [lindex [ebb::lib_::arc $cb Q rising_edge] 3] $tn]}} $built_tt $tn]]
        set b [ebb::lib_::table_of {*}[apply {{f tn} {
            lassign [ebb::lib_::cell_of [ebb::lib_::parse_file $f] dff_1] lb cb
            list $lb [ebb::lib_::group [lindex [ebb::lib_::arc $cb Q rising_edge] 3] $tn]}} $built_ss $tn]]
        foreach ra [lindex $a 2] rb [lindex $b 2] {
            foreach x $ra y $rb {if {!($y > $x)} {lappend bad "$tn tt $x ss $y"}}
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------------------------
# Verilog model: values read from the tt Liberty (checked here with plain regexps), compiles, works.

proc first_row {libtext group} {
    # the first values("...") row after `group (` in the text
    set i [string first "$group (" $libtext]
    if {$i < 0} {error "no $group"}
    regexp -start $i {values\("([^"]*)"} $libtext - row
    return [split [string map {" " ""} $row] ,]
}
foreach {n v lib} [list 1.1 $built_v $built_tt 1.2 $view_v $view_tt] {
    test char-verilog-$n "[file tail [file dirname $v]]/dff_1.v: specify values equal the tt Liberty's" -body {
        set lt [readfile $lib]
        set vt [readfile $v]
        set rise [first_row $lt cell_rise]; set fall [first_row $lt cell_fall]
        set j [expr {[llength $rise] / 2}]
        set s1 [lindex [first_row [string range $lt [string first setup_rising $lt] end] rise_constraint] 0]
        set s2 [lindex [first_row [string range $lt [string first setup_rising $lt] end] fall_constraint] 0]
        set h1 [lindex [first_row [string range $lt [string first hold_rising $lt] end] rise_constraint] 0]
        set h2 [lindex [first_row [string range $lt [string first hold_rising $lt] end] fall_constraint] 0]
        set want [list [format %.3f [lindex $rise $j]] [format %.3f [lindex $fall $j]] \
            [format %.3f [expr {$s1 > $s2 ? $s1 : $s2}]] [format %.3f [expr {$h1 > $h2 ? $h1 : $h2}]]]
        regexp {\(posedge CLK => \(Q : D\)\) = \(([-0-9.]+), ([-0-9.]+)\);} $vt - r f
        regexp {\$setuphold\(posedge CLK, D, ([-0-9.]+), ([-0-9.]+)\);} $vt - su ho
        expr {[list $r $f $su $ho] eq $want ? "ok" : "got [list $r $f $su $ho] want $want"}
    } -result ok
}
test char-verilog-2.1 {dff_1.v: port list with power pins under USE_POWER_PINS, and Q <= D on posedge CLK} -body {
    set vt [readfile $view_v]
    list [regexp {module dff_1 \(CLK, D, Q\n`ifdef USE_POWER_PINS\n\s*, VPWR, VGND, VPB, VNB\n`endif\n\);} $vt] \
         [regexp {always @\(posedge CLK\) Q <= D;} $vt]
} -result {1 1}
test char-verilog-2.2 {dff_1.v compiles in iverilog with and without USE_POWER_PINS, and captures D on each rising edge} -body {
    set dir [::ebbtest::tmpdir]
    set tb [writefile [file join $dir tb_char.v] {
`timescale 1ns / 1ps
module tb;
    reg CLK = 0, D = 0;
    wire Q;
`ifdef USE_POWER_PINS
    dff_1 u (.CLK(CLK), .D(D), .Q(Q), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));
`else
    dff_1 u (.CLK(CLK), .D(D), .Q(Q));
`endif
    integer k;
    reg [7:0] pat = 8'b10110010;
    initial begin
        for (k = 0; k < 8; k = k + 1) begin
            D = pat[k]; #5 CLK = 1; #5 CLK = 0;
            $display("Q=%b", Q);
        end
        $finish;
    end
endmodule
}]
    set out {}
    foreach def {{} -DUSE_POWER_PINS} {
        lassign [::ebbtest::run iverilog -g2005 {*}$def -o [file join $dir tb.vvp] $tb $view_v] rc msg
        if {$rc != 0} {error "iverilog: $msg"}
        lassign [::ebbtest::run vvp -n [file join $dir tb.vvp]] rc msg
        set qs {}
        foreach {- q} [regexp -all -inline {Q=([01x])} $msg] {append qs $q}
        lappend out $qs
    }
    set out
} -result {01001101 01001101}

# ---------------------------------------------------------------------------------------------
# ebb::sim arguments and inputs: errors before anything runs or is written.

test char-args-1.1 {a missing netlist is an error naming it, and no corner dict is written} -body {
    set b [file join [::ebbtest::tmpdir] nonet]
    file delete -force $b
    set rc [catch {ebb::sim dff_1 -build $b -width 7.36} msg]
    list $rc [string match "*[file join $b dff_1 4_rc dff_1.rc.spice]*does not exist*" $msg] \
        [llength [glob -nocomplain [file join $b dff_1 6_char *.dict]]]
} -result {1 1 0}
test char-args-1.2 {a netlist whose .subckt ports are in another order is refused} -body {
    ebb::sim dff_1 -netlist [file join $cases badports.spice] -build [file join [::ebbtest::tmpdir] bp] -width 7.36
} -returnCodes error -match glob -result {*ports 'D CLK VGND VNB VPB VPWR Q', expected 'CLK D VGND VNB VPB VPWR Q'*}
test char-args-1.8 {an empty netlist file is refused} -body {
    ebb::sim dff_1 -netlist [writefile [file join [::ebbtest::tmpdir] empty.spice] ""] -build [file join [::ebbtest::tmpdir] en] -width 7.36
} -returnCodes error -match glob -result {*has no .subckt dff_1*}
test char-args-1.3 {an unknown corner is an error naming it} -body {
    ebb::sim dff_1 -corners {tt nokit} -netlist [file join $root cells dff_1.spice] -width 7.36
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}
test char-args-1.4 {an unknown option and a bad -jobs are errors} -body {
    list [catch {ebb::sim dff_1 -corner tt} m1] [string match *-corner* $m1] \
         [catch {ebb::sim dff_1 -jobs 0 -netlist [file join $root cells dff_1.spice] -width 7.36} m2] [string match *-jobs* $m2]
} -result {1 1 1 1}
test char-args-1.5 {no cell width (no layout, no LEF, no -width) is an error} -body {
    ebb::sim dff_1 -netlist [file join $root cells dff_1.spice] -build [file join [::ebbtest::tmpdir] nowidth]
} -returnCodes error -match glob -result {*no cell width*}
test char-args-2.1 {cell width: from the .mag FIXED_BBOX (magscale 1 2: 1472 units = 7.36 um), else the build LEF} -body {
    set b1 [file join [::ebbtest::tmpdir] w1]
    writefile [file join $b1 dff_1 1_cell dff_1.mag] "magic\ntech sky130A\nmagscale 1 2\nstring FIXED_BBOX 0 0 1472 1088\n"
    set b2 [file join [::ebbtest::tmpdir] w2]
    writefile [file join $b2 dff_1 7_views dff_1.lef] "MACRO dff_1\n  CLASS CORE ;\n  SIZE 8.280 BY 5.440 ;\nEND dff_1\n"
    set b3 [file join [::ebbtest::tmpdir] w3]
    writefile [file join $b3 dff_1 1_cell dff_1.mag] "magic\ntech sky130A\nmagscale 1 2\n"
    list [format %.2f [ebb::sim_::cell_width dff_1 $b1]] [ebb::sim_::cell_width dff_1 $b2] [catch {ebb::sim_::cell_width dff_1 $b3} m] [string match *FIXED_BBOX* $m]
} -result {7.36 8.280 1 1}
test char-args-1.6 {flow/6_char.tcl without the RC netlist exits 1 and names the file} -body {
    set b [file join [::ebbtest::tmpdir] noflow]
    file delete -force $b
    lassign [::ebbtest::run tclsh [file join $root flow 6_char.tcl] dff_1 -build $b -width 7.36] rc out
    list $rc [string match "*dff_1.rc.spice*does not exist*" $out]
} -result {1 1}
test char-args-1.7 {PDK_ROOT unset is an error} -body {
    set scr [writefile [file join [::ebbtest::tmpdir] nopdk.tcl] [format {
        unset -nocomplain env(PDK_ROOT)
        source %s
        if {[catch {ebb::sim dff_1 -netlist %s -width 7.36} m]} {puts "ERR: $m"; exit 1}
        exit 0
    } [file join $root lib ebb sim.tcl] [file join $root cells dff_1.spice]]]
    lassign [::ebbtest::run tclsh $scr] rc out
    list $rc [string match "*PDK_ROOT is not set*" $out]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# A small characterisation on the hand-written schematic (1 x 1 tables, 3 bisection steps):
# tt alone, and tt with ss where ss alone fails (a planted fault in a copy: its model section
# renamed to `nokit`).

set tiny {clk_slew {0.05} load {0.002} con_clk_slew {0.05} con_d_slew {0.05} steps 3 leak_hold 20000.0}
test char-run-1.1 {tiny characterisation at tt on the schematic: dict complete, Liberty sane, sta reads it} -body {
    set b [file join [::ebbtest::tmpdir] tiny]
    file delete -force $b
    set libs [ebb::sim dff_1 -corners tt -netlist [file join $root cells dff_1.spice] -build $b -width 7.36 -config $tiny]
    set d [ebb::sim_::read_dict [file join $b dff_1 6_char tt.dict]]
    set missing {}
    foreach k {cell_rise cell_fall rise_transition fall_transition setup_rise setup_fall hold_rise hold_fall
               q_rise_energy q_fall_energy clk_rise_energy clk_fall_energy clk_energy_cycle cap_clk_rise cap_clk_fall
               cap_d_rise_v cap_d_fall_v leakage leakage_mean} {
        if {![dict exists $d $k]} {lappend missing $k}
    }
    set lib [dict get $libs tt]
    list $missing [ebb::lib_::check_file $lib] [lindex [sta_read $lib] 0] [file exists [file join $b dff_1 7_views dff_1.v]] \
        [dict size [dict get $d leakage]]
} -result {{} dff_1 1 1 8}
foreach {n bad good} {1.2 ss tt 1.3 tt ss} {
    test char-run-$n "tt and ss where only $bad fails (planted fault in a copy): the run fails naming $bad alone, no Liberty" -body {
        set copy [::ebbtest::copy_tree tests/faults/char-$bad-nokit.patch]
        set b [file join $copy build]
        set scr [writefile [file join $copy run.tcl] [format {
            source %s
            source %s
            if {[catch {ebb::sim dff_1 -corners {tt ss} -netlist %s -build %s -width 7.36 -config {%s}} m]} {puts "ERR: $m"; exit 1}
            exit 0
        } [file join $copy lib ebb sim.tcl] [file join $copy lib ebb liberty.tcl] [file join $root cells dff_1.spice] $b $tiny]]
        lassign [::ebbtest::run tclsh $scr] rc out
        list $rc [regexp -line "^ERR: .*failed for corner\\(s\\) $bad\$" $out] [file exists [file join $b dff_1 6_char $good.dict]] \
            [file exists [file join $b dff_1 6_char $bad.dict]] [llength [glob -nocomplain [file join $b dff_1 7_views *.lib]]]
    } -result {1 1 1 0 0}
}

cleanupTests

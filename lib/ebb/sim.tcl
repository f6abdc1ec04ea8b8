# sim.tcl -- ebb::sim: characterise a flip-flop cell in ngspice (part `char`).
#
#   ebb::sim CELL ?-corners {tt ss}? ?-netlist FILE? ?-build DIR? ?-jobs N? ?-width UM? ?-config DICT?
#
# One ngspice process per corner (ngspice -p, one thread: `set num_threads=1`, OMP_NUM_THREADS=1),
# driven from Tcl through a pipe: each run alters the PWL sources and the load, runs `tran`, writes
# the waveforms with `wrdata`, and Tcl measures them (procs below, tested in tests/char.test).
# Corners run as separate tclsh workers (this file run as a script), at most -jobs (default 2) at once.
#
# Input:  the RC-extracted netlist build/CELL/4_rc/CELL.rc.spice (default; a missing file is an error,
#         there is no fallback), subckt CELL with ports CLK D VGND VNB VPB VPWR Q in this order.
# Output: build/CELL/6_char/<corner>.dict (a Tcl dict of every figure; units ns, pF, pJ, nW),
#         build/CELL/7_views/CELL__tt_025C_1v80.lib, CELL__ss_100C_1v60.lib (lib/ebb/liberty.tcl),
#         build/CELL/7_views/CELL.v (Verilog model, delays read back from the tt Liberty file).
#
# Conventions (written into the Liberty header too): delays from 50 % of the input to 50 % of the
# output; transitions 20-80 % with slew_derate_from_library 1.0 (the kit's sky130_fd_sc_hd Liberty
# header), so an input slew S is driven as a linear ramp of S/0.6 from rail to rail.
# Setup and hold: bisection of the D edge (a fixed number of steps) between a bracket whose ends are
# checked first; a trial passes when Q reaches the captured value with a CLK-to-Q delay no more than
# (1 + pushout) times the delay with D far from the edge, and Q holds that value at the end of the run.

namespace eval ebb {}
namespace eval ebb::sim_ {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable here [file dirname [file normalize [info script]]]

    # Corners of the first release (docs/layout-of-the-project.md).
    variable corners {
        tt {model tt temp 25  vdd 1.80 opcond tt_025C_1v80 process 1.0}
        ss {model ss temp 100 vdd 1.60 opcond ss_100C_1v60 process 1.0}
    }
    variable ports {CLK D VGND VNB VPB VPWR Q}

    # Characterisation settings (times ns, capacitances pF). -config overrides any key.
    variable defaults {
        clk_slew      {0.01 0.1224745 0.6507428}
        load          {0.0005 0.0034346 0.0235923}
        con_clk_slew  {0.01 0.5}
        con_d_slew    {0.01 0.5}
        con_load      0.0034346
        d_slew        0.01
        pushout       0.10
        steps         12
        setup_bracket {-0.6 1.5}
        hold_bracket  {-1.0 1.0}
        tmax          0.002
        leak_hold     200000.0
        leak          1
    }
}

# ---------------------------------------------------------------------------------------------
# Pure helpers (no ngspice): PWL ramps, measurements, bisection, extremes.

# ebb::sim_::ramp_time -- full rail-to-rail ramp time of a Liberty slew (20-80 %, derate 1.0).
proc ebb::sim_::ramp_time {slew} {
    return [expr {double($slew) / 0.6}]
}

# ebb::sim_::pwl -- PWL point list (time, volts; seconds) of a signal that starts at v0 and
#   moves to each level in `edges` ({t50 slew level} in ns, t50 = time of the 50 % point).
#   Raises an error if two ramps overlap.
proc ebb::sim_::pwl {v0 edges} {
    set pts [list 0 $v0]
    set last 0.0
    set v $v0
    foreach e $edges {
        lassign $e t50 slew level
        set r [ramp_time $slew]
        set t1 [expr {$t50 - $r / 2.0}]
        set t2 [expr {$t50 + $r / 2.0}]
        if {$t1 <= $last} {error "pwl: ramp at $t50 ns starts at $t1 ns, not after $last ns"}
        lappend pts [format %.6e [expr {$t1 * 1e-9}]] $v [format %.6e [expr {$t2 * 1e-9}]] $level
        set v $level
        set last $t2
    }
    return $pts
}

# ebb::sim_::cross -- first time after `after` at which waveform (t, y) crosses `level` going
#   `dir` (rise or fall), linearly interpolated; "" when it never does.
proc ebb::sim_::cross {t y level dir {after -1e99}} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 < $after} continue
        set y0 [lindex $y [expr {$i - 1}]]
        set y1 [lindex $y $i]
        if {$dir eq "rise"} {
            set hit [expr {$y0 < $level && $y1 >= $level}]
        } elseif {$dir eq "fall"} {
            set hit [expr {$y0 > $level && $y1 <= $level}]
        } else {
            error "cross: dir must be rise or fall, not $dir"
        }
        if {$hit} {
            set t0 [lindex $t [expr {$i - 1}]]
            set tc [expr {$t0 + ($level - $y0) * ($t1 - $t0) / double($y1 - $y0)}]
            if {$tc >= $after} {return $tc}
        }
    }
    return ""
}

# ebb::sim_::value_at -- y at time tx (linear interpolation; clamps to the ends).
proc ebb::sim_::value_at {t y tx} {
    set n [llength $t]
    if {$n == 0} {error "value_at: empty waveform"}
    if {$tx <= [lindex $t 0]} {return [lindex $y 0]}
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$t1 >= $tx} {
            set t0 [lindex $t [expr {$i - 1}]]
            set y0 [lindex $y [expr {$i - 1}]]
            set y1 [lindex $y $i]
            if {$t1 == $t0} {return $y1}
            return [expr {$y0 + ($y1 - $y0) * ($tx - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $y end]
}

# ebb::sim_::sample_before -- y at the last time point at or before tx (error if there is none).
proc ebb::sim_::sample_before {t y tx} {
    set k -1
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $t $i] > $tx} break
        set k $i
    }
    if {$k < 0} {error "sample_before: no time point before $tx"}
    return [lindex $y $k]
}

# ebb::sim_::integ -- trapezoidal integral of (t, y) from ta to tb (ta < tb, both inside t).
proc ebb::sim_::integ {t y ta tb} {
    if {$ta >= $tb} {error "integ: empty window $ta..$tb"}
    if {$ta < [lindex $t 0] || $tb > [lindex $t end]} {error "integ: window $ta..$tb outside the run"}
    set sum 0.0
    set tp $ta
    set yp [value_at $t $y $ta]
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti <= $ta} continue
        if {$ti >= $tb} break
        set yi [lindex $y $i]
        set sum [expr {$sum + 0.5 * ($yi + $yp) * ($ti - $tp)}]
        set tp $ti
        set yp $yi
    }
    set yb [value_at $t $y $tb]
    return [expr {$sum + 0.5 * ($yb + $yp) * ($tb - $tp)}]
}

# ebb::sim_::bisect -- smallest passing value of a monotone pass/fail test, by bisection.
#   test: command prefix, called with one value, returns 1 (pass) or 0 (fail)
#   lo, hi: bracket; test(lo) must fail and test(hi) must pass, else an error (nothing is guessed)
#   steps: number of halvings (a count, not a tolerance)
#   result: dict {value <the passing end after `steps` halvings> fail <the failing end> calls N}
proc ebb::sim_::bisect {test lo hi steps} {
    if {![string is integer -strict $steps] || $steps < 1} {error "bisect: steps must be a positive integer"}
    if {!($lo < $hi)} {error "bisect: bracket $lo..$hi is empty"}
    set calls 0
    set r [{*}$test $hi]; incr calls
    if {$r ni {0 1}} {error "bisect: test returned '$r' at $hi"}
    if {!$r} {error "bisect: the test fails at the upper end $hi of the bracket"}
    set r [{*}$test $lo]; incr calls
    if {$r ni {0 1}} {error "bisect: test returned '$r' at $lo"}
    if {$r} {error "bisect: the test passes at the lower end $lo of the bracket"}
    for {set k 0} {$k < $steps} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set r [{*}$test $mid]; incr calls
        if {$r ni {0 1}} {error "bisect: test returned '$r' at $mid"}
        if {$r} {set hi $mid} else {set lo $mid}
    }
    return [dict create value $hi fail $lo calls $calls]
}

# ebb::sim_::greatest / least -- the largest / smallest of a list of numbers (error on empty).
proc ebb::sim_::greatest {values} {
    if {![llength $values]} {error "greatest: no values"}
    set m [lindex $values 0]
    foreach v $values {if {$v > $m} {set m $v}}
    return $m
}
proc ebb::sim_::least {values} {
    if {![llength $values]} {error "least: no values"}
    set m [lindex $values 0]
    foreach v $values {if {$v < $m} {set m $v}}
    return $m
}

# ebb::sim_::mean -- arithmetic mean (error on empty).
proc ebb::sim_::mean {values} {
    if {![llength $values]} {error "mean: no values"}
    set s 0.0
    foreach v $values {set s [expr {$s + $v}]}
    return [expr {$s / [llength $values]}]
}

# ebb::sim_::elementwise_max -- element by element maximum of two equal-shape matrices (lists of rows).
proc ebb::sim_::elementwise_max {a b} {
    if {[llength $a] != [llength $b]} {error "elementwise_max: shapes differ"}
    set out {}
    foreach ra $a rb $b {
        if {[llength $ra] != [llength $rb]} {error "elementwise_max: shapes differ"}
        set row {}
        foreach x $ra y $rb {lappend row [greatest [list $x $y]]}
        lappend out $row
    }
    return $out
}

# ebb::sim_::energy -- energy (pJ) drawn from a supply of vdd volts whose source current is i
#   (ngspice sign: negative when the source delivers), between a and b ns.
proc ebb::sim_::energy {t i vdd a b} {
    return [expr {-$vdd * [integ $t $i [expr {$a * 1e-9}] [expr {$b * 1e-9}]] * 1e12}]
}

# ebb::sim_::charge_cap -- integral of a source current between a and b ns, divided by vdd, in pF.
proc ebb::sim_::charge_cap {t i vdd a b} {
    return [expr {[integ $t $i [expr {$a * 1e-9}] [expr {$b * 1e-9}]] / $vdd * 1e12}]
}

# ---------------------------------------------------------------------------------------------
# Netlist and area.

# ebb::sim_::check_netlist -- read FILE, check that it defines .subckt CELL with the project's port
#   order; returns the netlist text without .end lines.
proc ebb::sim_::check_netlist {cell file} {
    variable ports
    if {![file exists $file]} {error "ebb::sim: netlist $file does not exist (no fallback)"}
    set fh [open $file]
    set text [read $fh]
    close $fh
    # join continuation lines to read the .subckt line
    set joined [regsub -all {\n\+} $text " "]
    set found ""
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line - name rest] && $name eq $cell} {
            set found [list]
            foreach w $rest {
                if {[string first = $w] >= 0} break
                lappend found $w
            }
            break
        }
    }
    if {$found eq ""} {error "ebb::sim: $file has no .subckt $cell"}
    if {[string toupper $found] ne [string toupper $ports]} {
        error "ebb::sim: .subckt $cell in $file has ports '$found', expected '$ports'"
    }
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend out $line
    }
    return [join $out \n]
}

# ebb::sim_::cell_width -- cell width in um from the layout: FIXED_BBOX of BUILD/CELL/1_cell/CELL.mag,
#   else SIZE of BUILD/CELL/7_views/CELL.lef; "" when neither exists (the committed views/ copies are
#   not read: they may be older than the layout).
proc ebb::sim_::cell_width {cell build} {
    variable root
    set mag [file join $build $cell 1_cell $cell.mag]
    if {[file exists $mag]} {
        set fh [open $mag]; set text [read $fh]; close $fh
        set num 1; set den 1
        regexp -line {^magscale\s+(\d+)\s+(\d+)} $text - num den
        if {![regexp -line {FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text - x1 y1 x2 y2]} {
            error "ebb::sim: $mag has no FIXED_BBOX"
        }
        # sky130A: one lambda is 0.01 um; magscale num/den scales the file's units.
        return [expr {($x2 - $x1) * 0.01 * double($num) / $den}]
    }
    foreach lef [list [file join $build $cell 7_views $cell.lef]] {
        if {![file exists $lef]} continue
        set fh [open $lef]; set text [read $fh]; close $fh
        if {[regexp "MACRO\\s+$cell\\s(.*?)END\\s+$cell" $text - body]
            && [regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body - w h]} {
            return $w
        }
        error "ebb::sim: $lef has no MACRO $cell with a SIZE"
    }
    return ""
}

# ---------------------------------------------------------------------------------------------
# The ngspice session.

# ebb::sim_::open_session -- start ngspice -p on a deck for CORNER in WORKDIR; returns a session dict.
proc ebb::sim_::open_session {cell corner netlist_text workdir} {
    variable corners
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {error "ebb::sim: PDK_ROOT is not set"}
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {error "ebb::sim: model library $models not found"}
    if {![dict exists $corners $corner]} {error "ebb::sim: unknown corner '$corner' (known: [dict keys $corners])"}
    set c [dict get $corners $corner]
    file mkdir $workdir
    set fh [open [file join $workdir dut.spice] w]
    puts $fh $netlist_text
    close $fh
    set vdd [dict get $c vdd]
    set deck [file join $workdir deck.cir]
    set fh [open $deck w]
    puts $fh "* ebb::sim bench for $cell, corner $corner (written by lib/ebb/sim.tcl)"
    puts $fh ".lib $models [dict get $c model]"
    puts $fh ".include [file join $workdir dut.spice]"
    puts $fh ".temp [dict get $c temp]"
    puts $fh ".options method=gear"
    puts $fh "Vvdd vdd 0 $vdd"
    puts $fh "Vclk clk 0 pwl(0 0 1n 0)"
    puts $fh "Vd d 0 pwl(0 0 1n 0)"
    puts $fh "Xdut clk d 0 0 vdd vdd q $cell"
    puts $fh "Cload q 0 1f"
    puts $fh ".end"
    close $fh
    set env(OMP_NUM_THREADS) 1
    set pipe [open [list |ngspice -p -n 2>@1] r+]
    fconfigure $pipe -buffering line
    set log [open [file join $workdir ngspice.log] w]
    set s [dict create pipe $pipe log $log dir $workdir vdd $vdd corner $corner n 0]
    cmd $s "set num_threads=1"
    set out [cmd $s "source $deck"]
    if {[regexp -nocase -line {^.*(error|could not find|unknown subckt|no such).*$} $out line]} {
        close_session $s
        error "ebb::sim: ngspice could not load $deck: $line"
    }
    return $s
}

# ebb::sim_::cmd -- send one command, return its output (up to the echo marker).
proc ebb::sim_::cmd {s c} {
    set pipe [dict get $s pipe]
    set log [dict get $s log]
    puts $log "> $c"
    puts $pipe $c
    puts $pipe "echo @@EBB_DONE@@"
    set out {}
    while {1} {
        if {[gets $pipe line] < 0} {
            puts $log [join $out \n]
            flush $log
            error "ebb::sim: ngspice ended during '$c'"
        }
        if {[string trim $line] eq "@@EBB_DONE@@"} break
        lappend out $line
    }
    set text [join $out \n]
    puts $log $text
    return $text
}

proc ebb::sim_::close_session {s} {
    catch {puts [dict get $s pipe] quit; flush [dict get $s pipe]}
    catch {close [dict get $s pipe]}
    catch {close [dict get $s log]}
}

# ebb::sim_::tran -- one transient run.
#   clk, d: PWL point lists (seconds, volts); load: pF; tstop, tstep, tmax: ns
#   result: dict {t {...} clk {...} d {...} q {...} ivdd {...} iclk {...} id {...}} (seconds, volts, amps)
proc ebb::sim_::tran {s clk d load tstop tstep tmax} {
    cmd $s "alter @vclk\[pwl\] = \[ $clk \]"
    cmd $s "alter @vd\[pwl\] = \[ $d \]"
    cmd $s "alter cload [format %.6e [expr {$load * 1e-12}]]"
    # ngspice sometimes stops with "Timestep too small" at a PWL corner that a time point nearly
    # meets; the same run with a slightly smaller step goes through. Up to 3 retries (a count),
    # each counted in the session's `retries`.
    foreach f {1.0 0.97 0.94 0.91} {
        set out [cmd $s [format "tran %.6e %.6e 0 %.6e" [expr {$f * $tstep * 1e-9}] [expr {$tstop * 1e-9}] [expr {$f * $tmax * 1e-9}]]]
        if {![regexp -nocase {timestep too small} $out]} break
        variable retries
        incr retries
    }
    if {[regexp -nocase -line {^.*(error|aborted|too small|singular).*$} $out line]} {
        error "ebb::sim: tran failed: $line"
    }
    if {![regexp {No\. of Data Rows\s*:\s*(\d+)} $out - rows]} {error "ebb::sim: tran printed no data row count"}
    set f [file join [dict get $s dir] run.txt]
    file delete $f
    cmd $s "wrdata $f v(clk) v(d) v(q) i(vvdd) i(vclk) i(vd)"
    if {![file exists $f]} {error "ebb::sim: wrdata wrote no $f"}
    set fh [open $f]
    set data [read $fh]
    close $fh
    set w [dict create t {} clk {} d {} q {} ivdd {} iclk {} id {}]
    set T {}; set C {}; set D {}; set Q {}; set I {}; set IC {}; set ID {}
    foreach line [split $data \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 12} {error "ebb::sim: unparsed wrdata line '$line'"}
        lassign $line t c - dv - q - i - ic - id
        lappend T $t; lappend C $c; lappend D $dv; lappend Q $q; lappend I $i; lappend IC $ic; lappend ID $id
    }
    if {[llength $T] != $rows} {error "ebb::sim: wrdata gave [llength $T] rows, tran $rows"}
    return [dict create t $T clk $C d $D q $Q ivdd $I iclk $IC id $ID]
}

# ---------------------------------------------------------------------------------------------
# Measurements.

# ebb::sim_::edge_windows -- integration windows of one clock cycle of delay_run: CLK rises (50 %) at te,
#   falls at te + 3, D may move at te + 4 (a ramp of at most 0.1 ns). Result {a b c}: the rising-edge
#   window a..b starts 0.2 ns before the rising ramp and ends 0.02 ns before the falling ramp starts; the
#   falling-edge window b..c ends at te + 3.95, before D moves. D moves at least 1.25 ns before the next
#   rising-edge window opens, so the master latch has settled by then.
proc ebb::sim_::edge_windows {te slew} {
    set h [expr {[ramp_time $slew] / 2.0}]
    return [list [expr {$te - $h - 0.2}] [expr {$te + 3.0 - $h - 0.02}] [expr {$te + 3.95}]]
}

# ebb::sim_::delay_run -- CLK-to-Q, Q transitions, energies and pin charges for one CLK slew and load.
#   Stimulus (ns): CLK rising edges (50 %) at 1, 7, 13, 19, 25, high for 3 ns; D rises at 11, falls at 23.
#   Edge 0 sets Q = 0; edge 1: D = 0, Q stays 0; edge 2: Q rises; edge 3: D = 1, Q stays 1; edge 4: Q falls.
proc ebb::sim_::delay_run {s cfg slew load} {
    set vdd [dict get $s vdd]
    set ds [dict get $cfg d_slew]
    set edges {}
    foreach k {0 1 2 3 4} {
        set te [expr {1.0 + 6.0 * $k}]
        lappend edges [list $te $slew $vdd] [list [expr {$te + 3.0}] $slew 0]
    }
    set clk [pwl 0 $edges]
    set d [pwl 0 [list [list 11.0 $ds $vdd] [list 23.0 $ds 0]]]
    set w [tran $s $clk $d $load 28.0 [dict get $cfg tmax] [dict get $cfg tmax]]
    set t [dict get $w t]; set q [dict get $w q]
    set half [expr {$vdd / 2.0}]
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set r {}
    # Q must stay low through edge 1, rise at edge 2, stay high through 3, fall at 4.
    foreach {tx want} {6.9 0 12.9 0 18.9 1 24.9 1 27.99 0} {
        set v [value_at $t $q [expr {$tx * 1e-9}]]
        if {($want && $v < 0.9 * $vdd) || (!$want && $v > 0.1 * $vdd)} {
            error "ebb::sim: Q is [format %.3f $v] V at $tx ns (slew $slew, load $load), expected [expr {$want ? {high} : {low}}]"
        }
    }
    foreach {k dir} {2 rise 4 fall} {
        set te [expr {(1.0 + 6.0 * $k) * 1e-9}]
        set t50 [cross $t $q $half $dir $te]
        if {$t50 eq ""} {error "ebb::sim: Q does not $dir after edge $k"}
        dict set r cell_$dir [expr {($t50 - $te) * 1e9}]
        if {$dir eq "rise"} {
            set ta [cross $t $q $lo rise $te]; set tb [cross $t $q $hi rise $te]
        } else {
            set ta [cross $t $q $hi fall $te]; set tb [cross $t $q $lo fall $te]
        }
        if {$ta eq "" || $tb eq ""} {error "ebb::sim: Q $dir transition not measurable after edge $k"}
        dict set r ${dir}_transition [expr {($tb - $ta) * 1e9}]
    }
    # Energy drawn from VPWR/VPB in a window: -vdd * integral of i(vvdd), in pJ.
    set ivdd [dict get $w ivdd]
    set half_cv2 [expr {0.5 * $load * $vdd * $vdd}]
    # Windows (ns) of the edges: see edge_windows; edge k has its CLK rising 50 % point at 1 + 6k.
    foreach k {1 2 3 4} {lassign [edge_windows [expr {1.0 + 6.0 * $k}] $slew] wa($k) wb($k) wc($k)}
    # Q internal energy (pJ): supply energy of the CLK rising edge at which Q switches, less half C V^2
    # (the part a power tool counts as switching energy for each Q transition).
    dict set r q_rise_energy [expr {[energy $t $ivdd $vdd $wa(2) $wb(2)] - $half_cv2}]
    dict set r q_fall_energy [expr {[energy $t $ivdd $vdd $wa(4) $wb(4)] - $half_cv2}]
    # CLK internal energy with D constant and Q not switching: edge 1 (D = Q = 0), edge 3 (D = Q = 1).
    dict set r clk_rise_energy_d0 [energy $t $ivdd $vdd $wa(1) $wb(1)]
    dict set r clk_fall_energy_d0 [energy $t $ivdd $vdd $wb(1) $wc(1)]
    dict set r clk_rise_energy_d1 [energy $t $ivdd $vdd $wa(3) $wb(3)]
    dict set r clk_fall_energy_d1 [energy $t $ivdd $vdd $wb(3) $wc(3)]
    # Pin capacitance (pF): charge delivered by the CLK / D source over an edge, divided by vdd.
    set iclk [dict get $w iclk]; set id [dict get $w id]
    dict set r cap_clk_rise_d0 [expr {-[charge_cap $t $iclk $vdd $wa(1) $wb(1)]}]
    dict set r cap_clk_fall_d0 [charge_cap $t $iclk $vdd $wb(1) $wc(1)]
    dict set r cap_clk_rise_d1 [expr {-[charge_cap $t $iclk $vdd $wa(3) $wb(3)]}]
    dict set r cap_clk_fall_d1 [charge_cap $t $iclk $vdd $wb(3) $wc(3)]
    # D edges while CLK is low (master latch open): rise at 11, fall at 23 (between the windows above).
    dict set r cap_d_rise [expr {-[charge_cap $t $id $vdd 10.96 11.8]}]
    dict set r cap_d_fall [charge_cap $t $id $vdd 22.96 23.8]
    return $r
}

# ebb::sim_::con_trial -- one setup or hold trial.
#   kind: setup | hold; dir: rise | fall (the direction of the D edge under test)
#   tc: clk slew, ds: D slew (ns); x: setup time (D 50 % before CLK 50 %) or hold time (D 50 % after CLK 50 %)
#   result: dict {ok 0|1 delay ns-or-""}: ok when Q reaches the captured value and holds it at the end.
#   Setup rise: D 0 -> 1 at tc - x, Q 0 -> 1.  Setup fall: D 1 -> 0, Q 1 -> 0.
#   Hold rise: D = 0 is captured, D rises at tc + x, Q 1 -> 0.  Hold fall: D = 1 captured, falls, Q 0 -> 1.
proc ebb::sim_::con_trial {s cfg kind dir cs ds x} {
    set vdd [dict get $s vdd]
    set ta 1.0; set tcap 7.0
    set clk [pwl 0 [list [list $ta $cs $vdd] [list [expr {$ta + 2.5}] $cs 0] [list $tcap $cs $vdd]]]
    set hi $vdd; set lo 0
    switch -- $kind/$dir {
        setup/rise {set d [pwl 0   [list [list [expr {$tcap - $x}] $ds $hi]]];  set qdir rise}
        setup/fall {set d [pwl $hi [list [list [expr {$tcap - $x}] $ds $lo]]];  set qdir fall}
        hold/rise  {set d [pwl $hi [list [list 2.5 $ds $lo] [list [expr {$tcap + $x}] $ds $hi]]]; set qdir fall}
        hold/fall  {set d [pwl 0   [list [list 2.5 $ds $hi] [list [expr {$tcap + $x}] $ds $lo]]]; set qdir rise}
        default {error "con_trial: kind/dir $kind/$dir"}
    }
    set tstop [expr {$tcap + 2.0}]
    set w [tran $s $clk $d [dict get $cfg con_load] $tstop [dict get $cfg tmax] [dict get $cfg tmax]]
    set t [dict get $w t]; set q [dict get $w q]
    # Q before the capture edge must hold the value set by the first edge.
    set before [value_at $t $q [expr {($tcap - 0.5 * [ramp_time $cs]) * 1e-9}]]
    set qold [expr {$qdir eq "rise" ? 0 : 1}]
    if {($qold && $before < 0.9 * $vdd) || (!$qold && $before > 0.1 * $vdd)} {
        error "ebb::sim: $kind/$dir trial x=$x: Q is [format %.3f $before] V before the capture edge"
    }
    set t50 [cross $t $q [expr {$vdd / 2.0}] $qdir [expr {$tcap * 1e-9}]]
    set end [lindex $q end]
    set holds [expr {$qdir eq "rise" ? $end > 0.9 * $vdd : $end < 0.1 * $vdd}]
    if {$t50 eq "" || !$holds} {return [dict create ok 0 delay ""]}
    return [dict create ok 1 delay [expr {($t50 - $tcap * 1e-9) * 1e9}]]
}

# ebb::sim_::con_pass -- pass/fail of a trial against the pushout limit (for bisect).
proc ebb::sim_::con_pass {s cfg kind dir cs ds dref x} {
    set r [con_trial $s $cfg $kind $dir $cs $ds $x]
    return [pushout_ok $r $dref [dict get $cfg pushout]]
}

# ebb::sim_::pushout_ok -- 1 when a trial result reached its value within (1 + pushout) * dref.
proc ebb::sim_::pushout_ok {r dref pushout} {
    if {![dict get $r ok]} {return 0}
    return [expr {[dict get $r delay] <= (1.0 + $pushout) * $dref}]
}

# ebb::sim_::constraint -- setup or hold time for one D direction at one (CLK slew, D slew).
proc ebb::sim_::constraint {s cfg kind dir cs ds} {
    lassign [dict get $cfg ${kind}_bracket] lo hi
    set ref [con_trial $s $cfg $kind $dir $cs $ds $hi]
    if {![dict get $ref ok]} {error "ebb::sim: $kind/$dir at the bracket end $hi ns does not capture"}
    set dref [dict get $ref delay]
    set b [bisect [list ::ebb::sim_::con_pass $s $cfg $kind $dir $cs $ds $dref] $lo $hi [dict get $cfg steps]]
    return [dict create value [dict get $b value] fail [dict get $b fail] dref $dref calls [dict get $b calls]]
}

# ebb::sim_::settle -- add flat points after each ramp of a PWL point list.
#   pts: {t v t v ...} as ebb::sim_::pwl writes it (t in s); dt: spacing in ns; n: points per ramp
#   result: the list with, after each ramp's end, n points dt apart at the ramp's level (those that
#   fall before the next ramp starts)
proc ebb::sim_::settle {pts dt n} {
    set out {}
    set m [llength $pts]
    for {set i 0} {$i < $m} {incr i 2} {
        set t [lindex $pts $i]; set v [lindex $pts [expr {$i + 1}]]
        lappend out $t $v
        # a ramp ends where the level differs from the point before
        if {$i >= 2 && $v != [lindex $pts [expr {$i - 1}]]} {
            set next [expr {$i + 2 < $m ? [lindex $pts [expr {$i + 2}]] : 1e99}]
            for {set k 1} {$k <= $n} {incr k} {
                set tk [expr {$t + $k * $dt * 1e-9}]
                if {$tk >= $next - 1e-15} break
                lappend out [format %.6e $tk] $v
            }
        }
    }
    return $out
}

# ebb::sim_::leakage_run -- static supply power (nW) in each (CLK, D, Q) state.
#   One long transient; each state is held leak_hold ns and the supply current is read 0.9 of the
#   way through the hold, at the last time point not after that.
proc ebb::sim_::leakage_run {s cfg} {
    set vdd [dict get $s vdd]
    set H [dict get $cfg leak_hold]
    set sl 0.012
    # sequence of {signal level measured-state}: state names as in Liberty `when` strings
    set seq {
        {clk 1 CLK&!D&!Q} {d 1 CLK&D&!Q} {clk 0 !CLK&D&!Q} {d 0 !CLK&!D&!Q}
        {d 1 {}} {clk 1 CLK&D&Q} {d 0 CLK&!D&Q} {clk 0 !CLK&!D&Q} {d 1 !CLK&D&Q}
    }
    set t 1.0
    set ce {}; set de {}; set marks {}
    foreach item $seq {
        lassign $item sig lev state
        set v [expr {$lev ? $vdd : 0}]
        if {$sig eq "clk"} {lappend ce [list $t $sl $v]} else {lappend de [list $t $sl $v]}
        set hold [expr {$state eq "" ? 10.0 : $H}]
        set t [expr {$t + $hold}]
        # read 0.9 of the hold after the edge, at the last time point not after that (no interpolation
        # towards the next edge, whose first time point can lie a whole step later)
        if {$state ne ""} {lappend marks $state [expr {$t - 0.1 * $hold}] [expr {[string first !Q $state] < 0}]}
    }
    set tstop [expr {$t}]
    # The holds are long and their time step coarse; each edge is followed by flat PWL points
    # 0.02 ns apart for 1 ns, so that ngspice steps finely through the clock edge.  Without them
    # the dense dff_1 (commit 1ae9090) lost its state at the falling CLK edge at ss, while a
    # transient with a 1 ps step held it.
    set clk [settle [pwl 0 $ce] 0.02 50]
    set dat [settle [pwl 0 $de] 0.02 50]
    set w [tran $s $clk $dat [dict get $cfg con_load] $tstop [expr {$H / 500.0}] [expr {$H / 500.0}]]
    set tt [dict get $w t]; set q [dict get $w q]; set i [dict get $w ivdd]
    set out {}
    foreach {state tm qhigh} $marks {
        set qv [value_at $tt $q [expr {$tm * 1e-9}]]
        if {($qhigh && $qv < 0.9 * $vdd) || (!$qhigh && $qv > 0.1 * $vdd)} {
            error "ebb::sim: leakage state $state: Q is [format %.3f $qv] V"
        }
        set iv [sample_before $tt $i [expr {$tm * 1e-9}]]
        dict set out $state [expr {-$iv * $vdd * 1e9}]
    }
    return $out
}

# ebb::sim_::written -- add to a corner dict the values that the Liberty file carries and that are
#   derived from several measurements: CLK internal energy per CLK slew, the greater of D = 0 and
#   D = 1 (clk_rise_energy, clk_fall_energy, and their sum clk_energy_cycle); CLK capacitance, the
#   greater of D = 0 and D = 1 at the smallest slew (cap_clk_rise, cap_clk_fall); D capacitance at
#   the smallest slew (cap_d_rise_v, cap_d_fall_v).
proc ebb::sim_::written {r} {
    set er {}; set ef {}
    foreach a [dict get $r clk_rise_energy_d0] b [dict get $r clk_rise_energy_d1] {lappend er [greatest [list $a $b]]}
    foreach a [dict get $r clk_fall_energy_d0] b [dict get $r clk_fall_energy_d1] {lappend ef [greatest [list $a $b]]}
    dict set r clk_rise_energy $er
    dict set r clk_fall_energy $ef
    set cyc {}
    foreach a $er b $ef {lappend cyc [expr {$a + $b}]}
    dict set r clk_energy_cycle $cyc
    dict set r cap_clk_rise [greatest [list [lindex [dict get $r cap_clk_rise_d0] 0] [lindex [dict get $r cap_clk_rise_d1] 0]]]
    dict set r cap_clk_fall [greatest [list [lindex [dict get $r cap_clk_fall_d0] 0] [lindex [dict get $r cap_clk_fall_d1] 0]]]
    dict set r cap_d_rise_v [lindex [dict get $r cap_d_rise] 0]
    dict set r cap_d_fall_v [lindex [dict get $r cap_d_fall] 0]
    return $r
}

# ebb::sim_::char_corner -- every figure of one corner; returns the dict (also written to OUT).
proc ebb::sim_::char_corner {cell corner netlist workdir cfg out} {
    variable corners
    set text [check_netlist $cell $netlist]
    set s [open_session $cell $corner $text $workdir]
    variable retries 0
    set c [dict get $corners $corner]
    set t0 [clock milliseconds]
    set r [dict create cell $cell corner $corner netlist [file normalize $netlist] \
        model [dict get $c model] temp [dict get $c temp] vdd [dict get $c vdd] \
        opcond [dict get $c opcond] process [dict get $c process] \
        units {time ns cap pF energy pJ power nW} config $cfg]
    set code [catch {
        set tabs {}
        foreach slew [dict get $cfg clk_slew] {
            set rows {}
            foreach load [dict get $cfg load] {
                lappend rows [delay_run $s $cfg $slew $load]
            }
            lappend tabs $rows
        }
        # 2-D tables [clk slew][load]
        foreach key {cell_rise cell_fall rise_transition fall_transition q_rise_energy q_fall_energy} {
            set m {}
            foreach rows $tabs {
                set row {}
                foreach x $rows {lappend row [dict get $x $key]}
                lappend m $row
            }
            dict set r $key $m
        }
        # 1-D over clk slew, first load; and per D state
        foreach key {clk_rise_energy_d0 clk_fall_energy_d0 clk_rise_energy_d1 clk_fall_energy_d1
                     cap_clk_rise_d0 cap_clk_fall_d0 cap_clk_rise_d1 cap_clk_fall_d1 cap_d_rise cap_d_fall} {
            set row {}
            foreach rows $tabs {lappend row [dict get [lindex $rows 0] $key]}
            dict set r $key $row
        }
        set r [written $r]
        # Setup and hold tables [clk slew][d slew]
        set calls 0
        foreach kind {setup hold} {
            foreach dir {rise fall} {
                set m {}; set mf {}; set md {}
                foreach cs [dict get $cfg con_clk_slew] {
                    set row {}; set rowf {}; set rowd {}
                    foreach ds [dict get $cfg con_d_slew] {
                        set b [constraint $s $cfg $kind $dir $cs $ds]
                        lappend row [dict get $b value]
                        lappend rowf [dict get $b fail]
                        lappend rowd [dict get $b dref]
                        incr calls [dict get $b calls]
                    }
                    lappend m $row; lappend mf $rowf; lappend md $rowd
                }
                dict set r ${kind}_$dir $m
                dict set r ${kind}_${dir}_failing_end $mf
                dict set r ${kind}_${dir}_dref $md
            }
        }
        dict set r constraint_runs $calls
        if {[dict get $cfg leak]} {
            set lk [leakage_run $s $cfg]
            dict set r leakage $lk
            dict set r leakage_mean [mean [dict values $lk]]
        }
    } msg opts]
    close_session $s
    if {$code} {return -options $opts $msg}
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set r tran_retries $retries
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts $fh "# ebb::sim $cell corner $corner: every figure (units ns, pF, pJ, nW); written by lib/ebb/sim.tcl"
    foreach k [dict keys $r] {puts $fh [list $k [dict get $r $k]]}
    close $fh
    return $r
}

# ebb::sim_::read_dict -- read a <corner>.dict file back.
proc ebb::sim_::read_dict {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        lappend body $line
    }
    set body [join $body \n]
    if {[catch {llength $body} n] || $n % 2 || $n == 0} {error "read_dict: $file is not a Tcl dict"}
    return [dict merge {} $body]
}

# ---------------------------------------------------------------------------------------------
# The command.

proc ebb::sim {cell args} {
    set root $::ebb::sim_::root
    # default build folder: the package's (ebb.tcl, which honours EBB_BUILD), else EBB_BUILD, else ROOT/build
    set build [file join $root build]
    if {[info exists ::ebb::build]} {
        set build $::ebb::build
    } elseif {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne ""} {
        set build $::env(EBB_BUILD)
    }
    set opts [dict create -corners {tt ss} -netlist "" -build $build -jobs 2 -width "" -config {} -reuse 0]
    if {[llength $args] % 2} {error "ebb::sim: options come in pairs: $args"}
    foreach {k v} $args {
        if {![dict exists $opts $k]} {error "ebb::sim: unknown option $k (known: [dict keys $opts])"}
        dict set opts $k $v
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {error "ebb::sim: bad cell name '$cell'"}
    set build [file normalize [dict get $opts -build]]
    set netlist [dict get $opts -netlist]
    if {$netlist eq ""} {set netlist [file join $build $cell 4_rc $cell.rc.spice]}
    set netlist [file normalize $netlist]
    set corners [dict get $opts -corners]
    if {![llength $corners]} {error "ebb::sim: -corners is empty"}
    foreach c $corners {
        if {![dict exists $::ebb::sim_::corners $c]} {error "ebb::sim: unknown corner '$c' (known: [dict keys $::ebb::sim_::corners])"}
    }
    set jobs [dict get $opts -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {error "ebb::sim: -jobs must be a positive integer"}
    set cfg [dict merge {} $::ebb::sim_::defaults]
    foreach {k v} [dict get $opts -config] {
        if {![dict exists $cfg $k]} {error "ebb::sim: unknown -config key $k"}
        dict set cfg $k $v
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "ebb::sim: PDK_ROOT is not set"}
    # Checks before any run: the netlist and the cell width.
    ::ebb::sim_::check_netlist $cell $netlist
    set width [dict get $opts -width]
    if {$width eq ""} {set width [::ebb::sim_::cell_width $cell $build]}
    if {$width eq "" || ![string is double -strict $width] || $width <= 0} {
        error "ebb::sim: no cell width for $cell (no layout .mag or LEF found; give -width)"
    }
    set chardir [file join $build $cell 6_char]
    file mkdir $chardir
    if {[dict get $opts -reuse]} {
        # views only, from the corner dicts of an earlier run (they must exist)
        return [::ebb::sim_::write_views $cell $corners $build $width]
    }
    # A run that fails leaves no view of an earlier run behind.
    foreach c $corners {
        file delete [file join $build $cell 7_views ${cell}__[dict get $::ebb::sim_::corners $c opcond].lib]
    }
    file delete [file join $build $cell 7_views $cell.v]
    # Workers: one tclsh per corner, at most $jobs at once.
    set tclsh [auto_execok tclsh]
    if {$tclsh eq ""} {error "ebb::sim: tclsh not found"}
    set script [file join $::ebb::sim_::here sim.tcl]
    set queue $corners
    set failed {}
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set pipes {}
        foreach c $batch {
            set out [file join $chardir $c.dict]
            file delete $out
            set p [open [list | {*}$tclsh $script --worker $cell $c $netlist [file join $chardir $c] $cfg $out 2>@1] r]
            lappend pipes $c $p
        }
        foreach {c p} $pipes {
            set text [read $p]
            if {[catch {close $p} err]} {
                lappend failed $c
                puts stderr "ebb::sim: corner $c failed:\n$text\n$err"
            } else {
                puts -nonewline $text
            }
        }
    }
    if {[llength $failed]} {error "ebb::sim: characterisation failed for corner(s) $failed"}
    return [::ebb::sim_::write_views $cell $corners $build $width]
}

# ebb::sim_::write_views -- Liberty per corner from BUILD/CELL/6_char/<corner>.dict, checked after
#   writing, and the Verilog model from the tt Liberty; returns {corner libfile ...}.
proc ebb::sim_::write_views {cell corners build width} {
    set chardir [file join $build $cell 6_char]
    set viewdir [file join $build $cell 7_views]
    file mkdir $viewdir
    set libs {}
    foreach c $corners {
        set d [read_dict [file join $chardir $c.dict]]
        if {[dict get $d corner] ne $c || [dict get $d cell] ne $cell} {error "ebb::sim: [file join $chardir $c.dict] is not $cell at $c"}
        dict set d area [expr {$width * 5.44}]
        dict set d width $width
        set lib [file join $viewdir [::ebb::lib_::lib_file_name $cell $d]]
        ::ebb::lib_::write_liberty $d $lib
        ::ebb::lib_::check_file $lib
        lappend libs $c $lib
    }
    if {[dict exists $libs tt]} {
        ::ebb::lib_::write_verilog $cell [dict get $libs tt] [file join $viewdir $cell.v]
    }
    return $libs
}

# Worker entry: tclsh sim.tcl --worker CELL CORNER NETLIST WORKDIR CFG OUT
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
    && [lindex $::argv 0] eq "--worker"} {
    lassign $::argv - cell corner netlist workdir cfg out
    if {[catch {
        set r [::ebb::sim_::char_corner $cell $corner $netlist $workdir $cfg $out]
        puts "ebb::sim: $cell $corner done in [dict get $r seconds] s ([dict get $r constraint_runs] constraint runs)"
    } msg]} {
        puts "ebb::sim: $cell $corner: $msg"
        exit 1
    }
    exit 0
}

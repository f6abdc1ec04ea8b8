# bench.tcl -- the independent bench of ebb-scan's view checks (sign-off gate 5).
#
# It measures a flip-flop's figures with plain SPICE decks that use .meas, written and run here by
# tclsh, and shares no code with the characteriser (lib/ebb/sim.tcl, lib/ebb/liberty.tcl): it does not
# source, call or read anything of theirs. It knows the cell only through its netlist's .subckt line
# (ports CLK D VGND VNB VPB VPWR Q, connected by name) and a configuration dict:
#
#   netlist   SPICE file holding .subckt CELL (the RC netlist, or the schematic)
#   cell      subcircuit name
#   corner    model section of the combined library (tt, ss)
#   temp      temperature, C
#   vdd       supply, V
#   in_pct    input threshold, % of vdd (delays are timed from the input at in_pct ...)
#   out_pct   output threshold, % of vdd (... to the output at out_pct)
#   lo_pct hi_pct  slew thresholds, % of vdd
#   derate    slew derate: a slew value s means (hi-lo) crossing time s*derate (Liberty's
#             slew_derate_from_library)
#   work      folder for decks and logs
#
# Stimulus: every input is a linear ramp from 0 to vdd (or back) whose lo..hi crossing time is
# slew*derate. Each measurement puts several copies of the cell in one deck, each with its own supply
# source, so that one ngspice process (one thread) gives many figures. All results are in SI units.
#
# Procedures (each returns a dict, raises an error if a measure fails or the deck does not run):
#   bench::clk2q     cfg points              points: list of {clk_slew load}; per point a dict with
#                                            cell_rise cell_fall rise_transition fall_transition, and
#                                            q_rise_energy q_fall_energy: energy from VPWR over the rising
#                                            CLK edge at which Q rises (falls), less C(load) VPWR^2 / 2
#   bench::constraints cfg cases            each case: kind setup|hold, dedge rise|fall (the D edge
#                                            judged), dslew, cslew, load, pushout; the smallest D-to-CLK
#                                            (setup) or CLK-to-D (hold) time whose CLK-to-Q delay is at
#                                            most (1+pushout) times the delay with D far from the edge
#   bench::pincaps   cfg pins slew           rise and fall input capacitance of each pin (charge / vdd)
#   bench::clock_energy cfg slew load        energy from VPWR per CLK rise and per CLK fall with D = Q
#                                            held
#   bench::leakage   cfg states              states: list of {clk d q}; power from VPWR per state

namespace eval bench {
    variable ports {CLK D VGND VNB VPB VPWR Q}
    variable nrun 0
}

# bench::greater -- the greater of two numbers (CLK capacitance and clock energy over D = 0 and D = 1).
proc bench::greater {a b} {return [expr {$a >= $b ? $a : $b}]}

# bench::fmt -- a number for a SPICE deck.
proc bench::fmt {x} {return [format %.6g $x]}

# bench::subckt_ports -- the port list of .subckt cell in a netlist file.
proc bench::subckt_ports {netlist cell} {
    if {![file readable $netlist]} {error "bench: netlist $netlist is missing"}
    set fh [open $netlist]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set ps {}
            foreach p [lrange $w 2 end] {
                if {[string first = $p] >= 0} break
                lappend ps $p
            }
            return $ps
        }
    }
    error "bench: $netlist has no .subckt $cell"
}

# bench::inst -- an instance line: map is a dict port -> node.
proc bench::inst {cfg name map} {
    set ps [subckt_ports [dict get $cfg netlist] [dict get $cfg cell]]
    variable ports
    foreach p $ports {if {$p ni $ps} {error "bench: .subckt [dict get $cfg cell] has no port $p"}}
    set nodes {}
    foreach p $ps {
        if {![dict exists $map $p]} {error "bench: port $p of [dict get $cfg cell] is not known to the bench"}
        lappend nodes [dict get $map $p]
    }
    return "X$name [join $nodes { }] [dict get $cfg cell]"
}

# bench::ramp -- full 0..vdd ramp time for a slew value.
proc bench::ramp {cfg slew} {
    set f [expr {([dict get $cfg hi_pct] - [dict get $cfg lo_pct]) / 100.0}]
    return [expr {$slew * [dict get $cfg derate] / $f}]
}

# bench::pwl -- a PWL source text for a digital waveform.
#   edges: list of {time_of_mid_crossing new_level(0|1)}, start level v0; rampt: full ramp time.
#   The mid crossing is at in_pct of the ramp.
proc bench::pwl {cfg v0 edges rampt} {
    set vdd [dict get $cfg vdd]
    set fin [expr {[dict get $cfg in_pct] / 100.0}]
    set pts [list 0 [fmt [expr {$v0 * $vdd}]]]
    set lvl $v0
    foreach e $edges {
        lassign $e t v
        if {$v == $lvl} continue
        # Rising: crosses fin*vdd at start + fin*rampt. Falling: crosses at start + (1-fin)*rampt.
        set start [expr {$v ? $t - $fin * $rampt : $t - (1 - $fin) * $rampt}]
        lappend pts [fmt $start] [fmt [expr {$lvl * $vdd}]] [fmt [expr {$start + $rampt}]] [fmt [expr {$v * $vdd}]]
        set lvl $v
    }
    return "PWL([join $pts { }])"
}

# bench::header -- the first lines of a deck.
proc bench::header {cfg title} {
    if {![info exists ::env(PDK_ROOT)]} {error "bench: PDK_ROOT is not set"}
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {error "bench: model library $lib is missing"}
    return [join [list \
        "* ebb-scan independent bench: $title" \
        ".lib $lib [dict get $cfg corner]" \
        ".include [file normalize [dict get $cfg netlist]]" \
        ".temp [dict get $cfg temp]" \
        ".options reltol=1e-4 method=gear" \
        ""] \n]
}

# bench::write_deck -- write a deck to the work folder; returns its path.
proc bench::write_deck {cfg tag deck} {
    variable nrun
    set dir [dict get $cfg work]
    file mkdir $dir
    set f [file join $dir [format %s_%02d.sp $tag [incr nrun]]]
    set fh [open $f w]; puts $fh $deck; puts $fh ".end"; close $fh
    return $f
}

# bench::parse -- the measures printed by ngspice; every name in want must be there.
proc bench::parse {f out want} {
    set log [file rootname $f].log
    set fh [open $log w]; puts $fh $out; close $fh
    set res [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line - n v] && [string is double -strict $v]} {
            dict set res [string tolower $n] $v
        }
    }
    set missing {}
    foreach w $want {if {![dict exists $res [string tolower $w]]} {lappend missing $w}}
    if {[llength $missing]} {
        error "bench: deck $f: measures failed or missing: [lrange $missing 0 5] (log $log)"
    }
    return $res
}

# bench::run -- run one deck (one ngspice process, one thread); returns dict measure -> value.
proc bench::run {cfg tag deck want} {
    set f [write_deck $cfg $tag $deck]
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $f 2>@1} out
    return [parse $f $out $want]
}

# bench::run_many -- run several decks, at most two ngspice processes at a time (the machine's rule for
# heavy jobs). decks: list of {tag deck want}. Returns the list of result dicts, in order.
proc bench::run_many {cfg decks} {
    variable pending
    set ::env(OMP_NUM_THREADS) 1
    set files {}
    foreach d $decks {lappend files [write_deck $cfg [lindex $d 0] [lindex $d 1]]}
    set queue [lsort -integer [lsearch -all $files *]]
    array unset ::bench::outs
    set running 0
    set ::bench::done 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < 2} {
            set i [lindex $queue 0]; set queue [lrange $queue 1 end]
            set fh [open |[list ngspice -b [lindex $files $i] 2>@1] r]
            fconfigure $fh -blocking 0
            set ::bench::outs($i) ""
            fileevent $fh readable [list bench::collect $fh $i]
            incr running
        }
        vwait ::bench::done
        incr running -1
    }
    set res {}
    foreach f $files d $decks i [lsearch -all $files *] {
        lappend res [parse $f $::bench::outs($i) [lindex $d 2]]
    }
    return $res
}

proc bench::collect {fh i} {
    append ::bench::outs($i) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        incr ::bench::done
    }
}

# bench::clk2q -- CLK-to-Q delays and Q transitions at each {clk_slew load} point.
proc bench::clk2q {cfg points} {
    set vdd [dict get $cfg vdd]
    set vin [expr {[dict get $cfg in_pct] / 100.0 * $vdd}]
    set vout [expr {[dict get $cfg out_pct] / 100.0 * $vdd}]
    set vlo [expr {[dict get $cfg lo_pct] / 100.0 * $vdd}]
    set vhi [expr {[dict get $cfg hi_pct] / 100.0 * $vdd}]
    set maxr 0
    foreach p $points {set maxr [expr {max($maxr, [ramp $cfg [lindex $p 0]])}]}
    # Clock period: long enough for the slowest ramp and output.
    set per [expr {max(4e-9, 6 * $maxr)}]
    set t1 [expr {$per / 2}]
    set t2 [expr {$t1 + $per}]
    set t3 [expr {$t2 + $per}]
    set tend [expr {$t3 + $per / 2}]
    set dr [ramp $cfg 0.02e-9]
    # D moves in the middle of the low phase, away from every CLK edge.
    set d [list [list [expr {$t2 - $per / 4}] 1] [list [expr {$t3 - $per / 4}] 0]]
    set deck [header $cfg "CLK-to-Q"]
    append deck "VD d 0 [pwl $cfg 0 $d $dr]\n"
    set want {}
    set i 0
    foreach p $points {
        lassign $p s c
        set r [ramp $cfg $s]
        set clk [list [list $t1 1] [list [expr {$t1 + $per / 2}] 0] [list $t2 1] [list [expr {$t2 + $per / 2}] 0] [list $t3 1] [list [expr {$t3 + $per / 2}] 0]]
        append deck "VCLK$i clk$i 0 [pwl $cfg 0 $clk $r]\n"
        append deck "VP$i vdd$i 0 [fmt $vdd]\n"
        append deck "[inst $cfg $i [dict create CLK clk$i D d VGND 0 VNB 0 VPB vdd$i VPWR vdd$i Q q$i]]\n"
        append deck "CL$i q$i 0 [fmt $c]\n"
        set ta [fmt [expr {$t2 - $per / 8}]]
        set tb [fmt [expr {$t3 - $per / 8}]]
        append deck ".meas tran cr$i TRIG v(clk$i) VAL=[fmt $vin] TD=$ta RISE=1 TARG v(q$i) VAL=[fmt $vout] TD=$ta RISE=1\n"
        append deck ".meas tran cf$i TRIG v(clk$i) VAL=[fmt $vin] TD=$tb RISE=1 TARG v(q$i) VAL=[fmt $vout] TD=$tb FALL=1\n"
        append deck ".meas tran tr$i TRIG v(q$i) VAL=[fmt $vlo] TD=$ta RISE=1 TARG v(q$i) VAL=[fmt $vhi] TD=$ta RISE=1\n"
        append deck ".meas tran tf$i TRIG v(q$i) VAL=[fmt $vhi] TD=$tb FALL=1 TARG v(q$i) VAL=[fmt $vlo] TD=$tb FALL=1\n"
        # Energy from VPWR over each rising CLK edge at which Q switches: from an eighth of a period
        # before the edge (D moved a quarter period before it) to 10 ps before CLK starts to fall.
        set ea [fmt [expr {$t2 - $per / 8}]]; set eb [fmt [expr {$t2 + $per / 2 - $r / 2 - 10e-12}]]
        set fa [fmt [expr {$t3 - $per / 8}]]; set fb [fmt [expr {$t3 + $per / 2 - $r / 2 - 10e-12}]]
        append deck ".meas tran er$i INTEG i(VP$i) FROM=$ea TO=$eb\n"
        append deck ".meas tran ef$i INTEG i(VP$i) FROM=$fa TO=$fb\n"
        lappend want cr$i cf$i tr$i tf$i er$i ef$i
        incr i
    }
    append deck ".tran 5p [fmt $tend]\n"
    set res [run $cfg clk2q $deck $want]
    set out {}
    set der [dict get $cfg derate]
    for {set i 0} {$i < [llength $points]} {incr i} {
        set c [lindex $points $i 1]
        set half [expr {0.5 * $c * $vdd * $vdd}]
        lappend out [dict create cell_rise [dict get $res cr$i] cell_fall [dict get $res cf$i] \
            rise_transition [expr {[dict get $res tr$i] / $der}] fall_transition [expr {[dict get $res tf$i] / $der}] \
            q_rise_energy [expr {-[dict get $res er$i] * $vdd - $half}] q_fall_energy [expr {-[dict get $res ef$i] * $vdd - $half}]]
    }
    return $out
}

# bench::constraints -- setup and hold times by a parallel search.
#   cases: list of dicts with kind (setup|hold), dedge (rise|fall: the D edge judged), dslew, cslew,
#   load, pushout. Each case has its own decks; two decks run at a time.
# Each round puts n copies per case at evenly spread D times tau (D before CLK for setup, D after CLK
# for hold) and keeps the interval where the verdict (CLK-to-Q delay at most (1+pushout) times the
# reference delay, and Q still at the captured value just before CLK falls again) turns from fail to
# pass; the verdicts must read fail...fail pass...pass, else the
# search stops with an error. After the last round the time is found by linear interpolation of the
# delay between the last failing copy and the first passing one (or is the first passing time when the
# failing copy's Q did not move). The reference copy's D moves a quarter period before the edge.
# Returns a list (one per case) of dicts time refdelay resolution (s).
proc bench::constraints {cfg cases {lo0 -0.4e-9} {hi0 0.6e-9} {n 12} {rounds 3}} {
    set vdd [dict get $cfg vdd]
    set vin [expr {[dict get $cfg in_pct] / 100.0 * $vdd}]
    set vout [expr {[dict get $cfg out_pct] / 100.0 * $vdd}]
    set maxr 0
    foreach c $cases {
        if {[dict get $c kind] ni {setup hold}} {error "bench: kind must be setup or hold"}
        if {[dict get $c dedge] ni {rise fall}} {error "bench: D edge must be rise or fall"}
        set maxr [expr {max($maxr, [ramp $cfg [dict get $c cslew]], [ramp $cfg [dict get $c dslew]])}]
    }
    # Period: D may move up to max(|lo0|, |hi0|) from the edge and must keep clear of the other edges.
    set per [expr {max(2e-9, 2 * max(abs($lo0), abs($hi0)) + 4 * $maxr + 0.4e-9)}]
    set t1 [expr {$per / 2}]
    set t2 [expr {$t1 + $per}]
    set tend [expr {$t2 + $per / 2}]
    set clk [list [list $t1 1] [list [expr {$t1 + $per / 2}] 0] [list $t2 1]]
    # Q is sampled just before CLK would fall again (CLK stays high to the end of the run).
    set tq [expr {$t2 + $per / 2 - $maxr}]
    set lo {}; set hi {}; set out {}
    foreach c $cases {lappend lo $lo0; lappend hi $hi0; lappend out {}}
    set refdelay {}
    for {set round 0} {$round < $rounds} {incr round} {
        set alltaus {}
        set decks {}
        set k 0
        foreach c $cases {
            set kind [dict get $c kind]; set dedge [dict get $c dedge]
            set deck [header $cfg "$kind D $dedge, round [expr {$round + 1}]"]
            set rc [ramp $cfg [dict get $c cslew]]
            set rd [ramp $cfg [dict get $c dslew]]
            # target: the value captured at t2 (setup: the new D; hold: the D held before it changes).
            if {$kind eq "setup"} {
                set target [expr {$dedge eq "rise" ? 1 : 0}]
            } else {
                set target [expr {$dedge eq "rise" ? 0 : 1}]
            }
            set qedge [expr {$target ? "RISE" : "FALL"}]
            append deck "VCLK clk 0 [pwl $cfg 0 $clk $rc]\n"
            set taus {}
            set l [lindex $lo $k]; set h [lindex $hi $k]
            for {set i 0} {$i < $n} {incr i} {lappend taus [expr {$l + ($h - $l) * $i / ($n - 1)}]}
            lappend taus ref
            lappend alltaus $taus
            set i 0
            foreach tau $taus {
                # t1 captures !target, so Q moves at t2 when target is captured.
                if {$tau eq "ref"} {
                    set d [list [list [expr {$t2 - $per / 4}] $target]]
                    if {$kind eq "hold"} {set d [list [list [expr {$t1 + $per / 4}] $target]]}
                } elseif {$kind eq "setup"} {
                    set d [list [list [expr {$t2 - $tau}] $target]]
                } else {
                    set d [list [list [expr {$t1 + $per / 4}] $target] [list [expr {$t2 + $tau}] [expr {!$target}]]]
                }
                append deck "VD$i d$i 0 [pwl $cfg [expr {!$target}] $d $rd]\n"
                append deck "VP$i vdd$i 0 [fmt $vdd]\n"
                append deck "[inst $cfg $i [dict create CLK clk D d$i VGND 0 VNB 0 VPB vdd$i VPWR vdd$i Q q$i]]\n"
                append deck "CL$i q$i 0 [fmt [dict get $c load]]\n"
                set ta [fmt [expr {$t2 - $per / 4}]]
                append deck ".meas tran dq$i TRIG v(clk) VAL=[fmt $vin] TD=$ta RISE=1 TARG v(q$i) VAL=[fmt $vout] TD=$ta $qedge=1\n"
                # Q must still hold the captured value just before CLK falls again.
                append deck ".meas tran qe$i FIND v(q$i) AT=[fmt $tq]\n"
                incr i
            }
            append deck ".tran 10p [fmt $tend]\n"
            lappend decks [list $kind $deck {}]
            incr k
        }
        set results [run_many $cfg $decks]
        set k 0
        foreach c $cases taus $alltaus res $results {
            set what "[dict get $c kind] D [dict get $c dedge]"
            if {![dict exists $res dq$n] || [dict get $res dq$n] <= 0} {
                error "bench: $what: the reference copy gave no delay"
            }
            set ref [dict get $res dq$n]
            if {$round == 0} {lappend refdelay $ref}
            set lim [expr {(1 + [dict get $c pushout]) * $ref}]
            set verdicts {}
            set want [expr {[dict get $c kind] eq "setup" ? ([dict get $c dedge] eq "rise") : ([dict get $c dedge] eq "fall")}]
            for {set i 0} {$i < $n} {incr i} {
                set holds [expr {[dict exists $res qe$i] && abs([dict get $res qe$i] - $want * $vdd) < 0.1 * $vdd}]
                lappend verdicts [expr {$holds && [dict exists $res dq$i] && [dict get $res dq$i] <= $lim}]
            }
            set first [lsearch $verdicts 1]
            if {$first < 0} {error "bench: $what: no time in \[[lindex $lo $k], [lindex $hi $k]\] s passes ($verdicts)"}
            if {$first == 0} {error "bench: $what: every time in \[[lindex $lo $k], [lindex $hi $k]\] s passes"}
            if {[lsearch [lrange $verdicts $first end] 0] >= 0} {
                error "bench: $what: verdicts not monotonic over the D time: $verdicts"
            }
            set tf [lindex $taus [expr {$first - 1}]]
            set tp [lindex $taus $first]
            set step [expr {$tp - $tf}]
            if {$round < $rounds - 1} {
                # Next round: the interval, widened by a fifth of a step on each side (a copy's delay
                # moves a little with the deck's time grid).
                lset lo $k [expr {$tf - $step / 5}]
                lset hi $k [expr {$tp + $step / 5}]
            } else {
                set dp [dict get $res dq$first]
                set kf [expr {$first - 1}]
                if {[dict exists $res dq$kf]} {
                    set df [dict get $res dq$kf]
                    set time [expr {$tf + ($tp - $tf) * ($df - $lim) / ($df - $dp)}]
                } else {
                    set time $tp
                }
                lset out $k [dict create time $time refdelay [lindex $refdelay $k] resolution $step]
            }
            incr k
        }
    }
    return $out
}

# bench::pincaps -- input capacitance of each pin: charge from its source over a rising and a falling
# ramp divided by vdd. CLK is measured with D low and with D high (rise_d0 ... fall_d1; rise and fall
# are the larger of the two); D with CLK low (the master latch open). Returns dict pin -> dict (F).
proc bench::pincaps {cfg pins slew} {
    set vdd [dict get $cfg vdd]
    set r [ramp $cfg $slew]
    set per [expr {max(4e-9, 6 * $r)}]
    set t1 [expr {$per / 2}]
    set t2 [expr {$t1 + $per / 2}]
    set tend [expr {$t2 + $per / 2}]
    set decks {}
    set runs {}
    foreach pin $pins {
        if {$pin eq "CLK"} {lappend runs {CLK 0} {CLK 1}} else {lappend runs [list $pin 0]}
    }
    foreach run $runs {
        lassign $run pin dv
        set deck [header $cfg "pin capacitance $pin"]
        set w [list [list $t1 1] [list $t2 0]]
        append deck "VP vdd 0 [fmt $vdd]\n"
        if {$pin eq "CLK"} {
            append deck "VIN clk 0 [pwl $cfg 0 $w $r]\nVD d 0 [fmt [expr {$dv * $vdd}]]\n"
        } elseif {$pin eq "D"} {
            append deck "VIN d 0 [pwl $cfg 0 $w $r]\nVCLK clk 0 0\n"
        } else {
            error "bench: pincap of pin $pin is not known"
        }
        append deck "[inst $cfg 0 [dict create CLK clk D d VGND 0 VNB 0 VPB vdd VPWR vdd Q q]]\n"
        append deck "CL q 0 1f\n"
        set a [fmt [expr {$t1 - $per / 4}]]; set b [fmt [expr {$t1 + $per / 4}]]
        set c [fmt [expr {$t2 + $per / 4}]]
        append deck ".meas tran qr INTEG i(VIN) FROM=$a TO=$b\n"
        append deck ".meas tran qf INTEG i(VIN) FROM=$b TO=$c\n"
        append deck ".tran 5p [fmt $tend]\n"
        lappend decks [list pincap $deck {qr qf}]
    }
    set out [dict create]
    foreach run $runs res [run_many $cfg $decks] {
        lassign $run pin dv
        # A source's current is positive into its + terminal: charging the pin gives a negative integral.
        set cr [expr {-[dict get $res qr] / $vdd}]
        set cf [expr {[dict get $res qf] / $vdd}]
        if {$pin eq "CLK"} {
            dict set out $pin rise_d$dv $cr
            dict set out $pin fall_d$dv $cf
        } else {
            dict set out $pin rise $cr
            dict set out $pin fall $cf
        }
    }
    if {[dict exists $out CLK]} {
        set c [dict get $out CLK]
        dict set out CLK rise [greater [dict get $c rise_d0] [dict get $c rise_d1]]
        dict set out CLK fall [greater [dict get $c fall_d0] [dict get $c fall_d1]]
    }
    return $out
}

# bench::clock_energy -- energy from VPWR per CLK rise and per CLK fall, D = Q held (no output change).
# Each window runs from a quarter period before an edge to a quarter period after it; leakage over the
# window is not subtracted (tens of pW over a few ns: under 0.1 fJ). Both D = Q = 0 and D = Q = 1 are
# simulated; the result holds each (rise0 fall0 rise1 fall1) and the greater of the two (rise fall).
proc bench::clock_energy {cfg slew load} {
    set vdd [dict get $cfg vdd]
    set r [ramp $cfg $slew]
    set per [expr {max(4e-9, 6 * $r)}]
    # Edges: t1 rise (sets Q = D), t1+per/2 fall, t2 rise, t2+per/2 fall: windows around the last two.
    set t1 [expr {$per / 2}]
    set t2 [expr {$t1 + $per}]
    set tend [expr {$t2 + $per}]
    set clk [list [list $t1 1] [list [expr {$t1 + $per / 2}] 0] [list $t2 1] [list [expr {$t2 + $per / 2}] 0]]
    set deck [header $cfg "clock energy"]
    append deck "VCLK clk 0 [pwl $cfg 0 $clk $r]\n"
    set want {}
    foreach i {0 1} {
        append deck "VD$i d$i 0 [fmt [expr {$i * $vdd}]]\n"
        append deck "VP$i vdd$i 0 [fmt $vdd]\n"
        append deck "[inst $cfg $i [dict create CLK clk D d$i VGND 0 VNB 0 VPB vdd$i VPWR vdd$i Q q$i]]\n"
        append deck "CL$i q$i 0 [fmt $load]\n"
        set a [fmt [expr {$t2 - $per / 4}]]; set b [fmt [expr {$t2 + $per / 4}]]
        set c [fmt [expr {$t2 + 3 * $per / 4}]]
        append deck ".meas tran er$i INTEG i(VP$i) FROM=$a TO=$b\n"
        append deck ".meas tran ef$i INTEG i(VP$i) FROM=$b TO=$c\n"
        lappend want er$i ef$i
    }
    append deck ".tran 5p [fmt $tend]\n"
    set res [run $cfg energy $deck $want]
    set out [dict create]
    foreach i {0 1} {
        # A source's current is negative when it delivers power.
        dict set out rise$i [expr {-[dict get $res er$i] * $vdd}]
        dict set out fall$i [expr {-[dict get $res ef$i] * $vdd}]
    }
    dict set out rise [greater [dict get $out rise0] [dict get $out rise1]]
    dict set out fall [greater [dict get $out fall0] [dict get $out fall1]]
    return $out
}

# bench::leakage -- static power from VPWR (VPB tied to it) in each state {clk d q}. A transient sets
# the state: D = q, a CLK rise at 0.5 ns (and for clk = 0 a CLK fall at 1 ns), then D moves to d at
# 1.5 ns; the state is then held, and the current is averaged from 150 to 200 us (the stacked nodes
# settle through leakage currents over microseconds), and Q is checked there.
proc bench::leakage {cfg states} {
    set vdd [dict get $cfg vdd]
    set deck [header $cfg "leakage"]
    set r [ramp $cfg 0.05e-9]
    set want {}
    set i 0
    foreach s $states {
        lassign $s c d q
        set ce [list {0.5e-9 1}]
        if {!$c} {lappend ce {1e-9 0}}
        append deck "VC$i c$i 0 [pwl $cfg 0 $ce $r]\n"
        append deck "VD$i d$i 0 [pwl $cfg $q [list [list 1.5e-9 $d]] $r]\n"
        append deck "VP$i vdd$i 0 [fmt $vdd]\n"
        append deck "[inst $cfg $i [dict create CLK c$i D d$i VGND 0 VNB 0 VPB vdd$i VPWR vdd$i Q q$i]]\n"
        append deck ".meas tran i$i AVG i(VP$i) FROM=150u TO=200u\n"
        append deck ".meas tran q$i AVG v(q$i) FROM=150u TO=200u\n"
        lappend want i$i q$i
        incr i
    }
    append deck ".options abstol=1e-15\n"
    append deck ".tran 10p 200u 0 5u\n"
    set res [run $cfg leakage $deck $want]
    set out [dict create]
    set i 0
    foreach s $states {
        set q [lindex $s 2]
        set vq [dict get $res q$i]
        if {abs($vq - $q * $vdd) > 0.1 * $vdd} {error "bench: leakage state $s: Q settled at $vq V"}
        dict set out $s [expr {-[dict get $res i$i] * $vdd}]
        incr i
    }
    return $out
}

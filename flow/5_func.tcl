#!/usr/bin/env tclsh
# 5_func.tcl -- step 5 of ebb-scan: the functional runs of one cell (part `lvs`).
#
# Usage: tclsh flow/5_func.tcl CELL [-build DIR] [-corners {tt ss}] [-model FILE]
#                              [-stim FILE] [-netlist FILE]
#   CELL      the cell (its parasitic netlist BUILD/CELL/4_rc/CELL.rc.spice is simulated)
#   -build    build folder (default $env(EBB_BUILD), else ROOT/build)
#   -corners  corners to simulate (default {tt ss}; see `corners` below)
#   -model    the Verilog model (default ROOT/views/CELL.v)
#   -stim     the stimulus file (default ROOT/tests/cases/func/CELL.stim; format there)
#   -netlist  the netlist to simulate (default BUILD/CELL/4_rc/CELL.rc.spice)
#
# Writes to BUILD/CELL/5_func/: for each corner C, C.cir (ngspice bench), C.log and C.q
# (Q sampled after each rising clock edge); tb.v, verilog.log and verilog.q (Q that
# iverilog gives on the Verilog model for the same stimulus).  checks/func.tcl judges
# them.  ngspice runs one thread (OMP_NUM_THREADS=1 and num_threads=1), one corner
# after another.  Exit 0 when every run wrote its samples, 1 otherwise (a run that fails
# leaves no .q file, and the check then fails).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Corners of the first release (docs/layout-of-the-project.md): model section,
# temperature (C), supply (V).
set corners {
    tt {lib tt temp 25 vdd 1.80}
    ss {lib ss temp 100 vdd 1.60}
}

proc fail {msg} {
    puts stderr "5_func: $msg"
    exit 1
}

# read_stim -- parse a stimulus file; result: dict with clock period tr load inputs outputs rows.
proc read_stim {file} {
    if {![file isfile $file]} {error "missing stimulus file $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set s [dict create rows {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            clock - period_ps - transition_ps - load_ff {
                if {[llength $w] != 2} {error "$file:$n: bad line: $l"}
                dict set s [lindex $w 0] [lindex $w 1]
            }
            inputs - outputs {dict set s [lindex $w 0] [lrange $w 1 end]}
            row {dict lappend s rows [lrange $w 1 end]}
            default {error "$file:$n: unknown keyword [lindex $w 0]"}
        }
    }
    foreach k {clock period_ps transition_ps load_ff inputs outputs} {
        if {![dict exists $s $k]} {error "$file: no `$k` line"}
    }
    foreach k {period_ps transition_ps} {
        if {![string is integer -strict [dict get $s $k]] || [dict get $s $k] <= 0} {
            error "$file: $k must be a positive integer"
        }
    }
    if {[dict get $s period_ps] % 40} {error "$file: period_ps must be a multiple of 40"}
    if {![string is double -strict [dict get $s load_ff]]} {error "$file: load_ff is not a number"}
    set ni [llength [dict get $s inputs]]
    if {![llength [dict get $s rows]]} {error "$file: no rows"}
    foreach r [dict get $s rows] {
        if {[llength $r] != $ni} {error "$file: row {$r} has [llength $r] values for $ni inputs"}
        foreach v $r {if {$v ni {0 1}} {error "$file: row {$r}: values must be 0 or 1"}}
    }
    return $s
}

# subckt_ports -- the port list of .subckt CELL in a netlist.
proc subckt_ports {file cell} {
    if {![file isfile $file] || [file size $file] == 0} {error "missing or empty netlist $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $cell} {
            return [lrange $w 2 end]
        }
    }
    error "no .subckt $cell in $file"
}

# pwl -- PWL points for a digital waveform: list of {time_ps value} changes, initial value.
proc pwl {init changes tr vdd} {
    set pts [list 0 [expr {$init * $vdd}]]
    set cur $init
    foreach c $changes {
        lassign $c t v
        if {$v == $cur} continue
        set t0 [expr {$t - $tr / 2.0}]
        set t1 [expr {$t + $tr / 2.0}]
        lappend pts [format %.1fp $t0] [expr {$cur * $vdd}] [format %.1fp $t1] [expr {$v * $vdd}]
        set cur $v
    }
    return $pts
}

proc spice_bench {cell s corner cdict netlist ports out} {
    global env
    set P [dict get $s period_ps]
    set tr [dict get $s transition_ps]
    set vdd [dict get $cdict vdd]
    set rows [dict get $s rows]
    set N [llength $rows]
    set clk [dict get $s clock]
    set conn {}
    foreach p $ports {
        switch -- $p {
            VPWR - VPB {lappend conn VPWR}
            VGND - VNB {lappend conn VGND}
            default {
                if {$p ne $clk && $p ni [dict get $s inputs] && $p ni [dict get $s outputs]} {
                    error "port $p of $cell is not driven or read by the stimulus"
                }
                lappend conn $p
            }
        }
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $lib]} {error "missing model library $lib"}
    set fh [open $out w]
    puts $fh "* functional bench of $cell, corner $corner (flow/5_func.tcl)"
    puts $fh ".lib \"$lib\" [dict get $cdict lib]"
    puts $fh ".include \"$netlist\""
    puts $fh ".temp [dict get $cdict temp]"
    puts $fh "VPWR VPWR 0 $vdd"
    puts $fh "VGND VGND 0 0"
    # clock
    set ch {}
    for {set k 0} {$k < $N} {incr k} {
        lappend ch [list [expr {$k * $P + $P / 2}] 1] [list [expr {($k + 1) * $P}] 0]
    }
    puts $fh "V$clk $clk 0 PWL([join [pwl 0 $ch $tr $vdd] { }])"
    set i 0
    foreach in [dict get $s inputs] {
        set ch {}
        for {set k 1} {$k < $N} {incr k} {
            lappend ch [list [expr {$k * $P + $P / 8}] [lindex $rows $k $i]]
        }
        puts $fh "V$in $in 0 PWL([join [pwl [lindex $rows 0 $i] $ch $tr $vdd] { }])"
        incr i
    }
    foreach o [dict get $s outputs] {
        puts $fh "Cload_$o $o 0 [dict get $s load_ff]f"
    }
    puts $fh "Xdut [join $conn { }] $cell"
    puts $fh ".tran 20p [expr {$N * $P}]p"
    for {set k 0} {$k < $N} {incr k} {
        foreach o [dict get $s outputs] {
            puts $fh ".meas tran s_${o}_$k find v($o) at=[expr {$k * $P + 9 * $P / 10}]p"
        }
    }
    puts $fh ".control"
    puts $fh "set num_threads=1"
    puts $fh "run"
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

proc verilog_bench {cell s out} {
    set P [dict get $s period_ps]
    set rows [dict get $s rows]
    set clk [dict get $s clock]
    set fh [open $out w]
    puts $fh "// functional bench of $cell on its Verilog model (flow/5_func.tcl)"
    puts $fh "`timescale 1ps/1ps"
    puts $fh "module ebb_func_tb;"
    puts $fh "  reg $clk;"
    foreach in [dict get $s inputs] {puts $fh "  reg $in;"}
    foreach o [dict get $s outputs] {puts $fh "  wire $o;"}
    set pins {}
    foreach p [concat [list $clk] [dict get $s inputs] [dict get $s outputs]] {lappend pins ".$p\($p\)"}
    puts $fh "  $cell dut ([join $pins {, }]);"
    puts $fh "  initial begin"
    puts $fh "    $clk = 1'b0;"
    set i 0
    foreach in [dict get $s inputs] {puts $fh "    $in = 1'b[lindex $rows 0 $i];"; incr i}
    set k 0
    foreach r $rows {
        puts $fh "    #[expr {$P / 8}];"
        set i 0
        foreach in [dict get $s inputs] {puts $fh "    $in = 1'b[lindex $r $i];"; incr i}
        puts $fh "    #[expr {$P / 2 - $P / 8}] $clk = 1'b1;"
        puts $fh "    #[expr {9 * $P / 10 - $P / 2}];"
        foreach o [dict get $s outputs] {
            puts $fh "    \$display(\"sample $o $k %b\", $o);"
        }
        puts $fh "    #[expr {$P - 9 * $P / 10}] $clk = 1'b0;"
        incr k
    }
    puts $fh "    \$finish;"
    puts $fh "  end"
    puts $fh "endmodule"
    close $fh
}

# --- arguments
set args $argv
if {![llength $args]} {fail "usage: tclsh flow/5_func.tcl CELL \[-build DIR\] \[-corners LIST\] \[-model FILE\] \[-stim FILE\] \[-netlist FILE\]"}
set cell [lindex $args 0]
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {fail "bad cell name \"$cell\""}
set opt [dict create -build "" -corners {tt ss} -model "" -stim "" -netlist ""]
foreach {k v} [lrange $args 1 end] {
    if {![dict exists $opt $k]} {fail "unknown option \"$k\""}
    dict set opt $k $v
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {fail "PDK_ROOT is not set"}
set build [dict get $opt -build]
if {$build eq ""} {
    set build [expr {[info exists env(EBB_BUILD)] && $env(EBB_BUILD) ne "" ? $env(EBB_BUILD) : [file join $root build]}]
}
set build [file normalize $build]
foreach {k d} [list -model [file join $root views $cell.v] \
                   -stim [file join $root tests cases func $cell.stim] \
                   -netlist [file join $build $cell 4_rc $cell.rc.spice]] {
    if {[dict get $opt $k] eq ""} {dict set opt $k $d}
    dict set opt $k [file normalize [dict get $opt $k]]
}
foreach c [dict get $opt -corners] {
    if {![dict exists $corners $c]} {fail "unknown corner \"$c\" (known: [dict keys $corners])"}
}
if {[catch {read_stim [dict get $opt -stim]} stim]} {fail $stim}

set dir [file join $build $cell 5_func]
file mkdir $dir
foreach f [glob -nocomplain -directory $dir *.q *.log *.cir tb.v tb.vvp] {file delete -force $f}
set env(OMP_NUM_THREADS) 1
set bad 0

# --- ngspice, one corner after another
if {[catch {subckt_ports [dict get $opt -netlist] $cell} ports]} {
    puts stderr "5_func: $ports"
    set bad 1
} else {
    foreach c [dict get $opt -corners] {
        set cd [dict get $corners $c]
        set cir [file join $dir $c.cir]
        set log [file join $dir $c.log]
        if {[catch {spice_bench $cell $stim $c $cd [dict get $opt -netlist] $ports $cir} err]} {
            puts stderr "5_func: $c: $err"; set bad 1; continue
        }
        set rc [catch {exec ngspice -b $cir >& $log} err]
        set fh [open $log]; set text [read $fh]; close $fh
        set samples {}
        set missing 0
        set k 0
        foreach r [dict get $stim rows] {
            foreach o [dict get $stim outputs] {
                if {[regexp -line -nocase "^\\s*s_${o}_$k\\s*=\\s*(\\S+)" $text - v] && [string is double -strict $v]} {
                    lappend samples "sample $o $k $v"
                } else {
                    incr missing
                }
            }
            incr k
        }
        if {$rc || $missing} {
            puts stderr "5_func: $c: ngspice [expr {$rc ? "failed" : "ran"}]; $missing sample(s) missing (see $log)"
            set bad 1
            continue
        }
        set fh [open [file join $dir $c.q] w]
        puts $fh "# corner $c model [dict get $cd lib] temp [dict get $cd temp] vpwr [dict get $cd vdd]"
        puts $fh "# netlist [dict get $opt -netlist]"
        puts $fh [join $samples \n]
        close $fh
        puts "5_func: $c: [llength $samples] samples"
    }
}

# --- iverilog on the Verilog model
set tb [file join $dir tb.v]
set vvp [file join $dir tb.vvp]
set vlog [file join $dir verilog.log]
if {![file isfile [dict get $opt -model]]} {
    puts stderr "5_func: missing Verilog model [dict get $opt -model]"
    set bad 1
} else {
    verilog_bench $cell $stim $tb
    if {[catch {exec iverilog -g2012 -o $vvp $tb [dict get $opt -model] >& $vlog} err]
        || [catch {exec vvp -n $vvp >>& $vlog} err]} {
        puts stderr "5_func: iverilog/vvp failed (see $vlog)"
        set bad 1
    } else {
        set fh [open $vlog]; set text [read $fh]; close $fh
        set lines [regexp -all -inline -line {^sample \S+ \d+ \S+$} $text]
        set fh [open [file join $dir verilog.q] w]
        puts $fh "# iverilog on [dict get $opt -model]"
        puts $fh [join $lines \n]
        close $fh
        puts "5_func: verilog: [llength $lines] samples"
    }
}
exit $bad

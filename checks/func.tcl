#!/usr/bin/env tclsh
# func.tcl -- gate: Q of the parasitic netlist in ngspice equals Q of the Verilog model
# in iverilog after every rising clock edge of the fixed stimulus, at every corner.
#
# Usage: tclsh checks/func.tcl DIR STIM CORNER...
#   DIR     the step folder (BUILD/CELL/5_func) holding CORNER.q and verilog.q
#   STIM    the stimulus file the runs used (for the number of edges and the outputs)
#   CORNER  tt, ss (each must have its CORNER.q)
#
# Limit: an analog sample counts as 0 below 10 % of the corner's VPWR and as 1 above
# 90 % of it; anything between is undecided and fails.  VPWR per corner (the first
# release's corners): tt 1.80 V, ss 1.60 V; the .q file's own vpwr must agree.
# The stimulus must have at least 16 rising edges, each input held at 0 and at 1 over
# two edges in a row and changing between two edges (the acceptance text of issue 2).
#
# Prints one line per corner (and one per failing sample), then "PASS" or
# "FAIL: reason"; exit 0 only on PASS.  Missing file, unparsed line, a duplicate or
# missing sample, an x or z from the Verilog model -> FAIL.

namespace eval func {
    variable vpwr {tt 1.80 ss 1.60}
    variable lo 0.10
    variable hi 0.90
}

# func::stim -- {outputs inputs rows} of a stimulus file (only what the gate needs).
proc func::stim {file} {
    if {![file isfile $file]} {error "missing stimulus $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set outs {}; set ins {}; set rows {}
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            outputs {set outs [lrange $w 1 end]}
            inputs {set ins [lrange $w 1 end]}
            row {lappend rows [lrange $w 1 end]}
        }
    }
    if {![llength $outs]} {error "stimulus $file names no outputs"}
    if {[llength $rows] < 16} {error "stimulus $file has [llength $rows] edges (at least 16 needed)"}
    set i 0
    foreach in $ins {
        set seq {}
        foreach r $rows {lappend seq [lindex $r $i]}
        set s [join $seq ""]
        foreach {pat what} {00 "held at 0" 11 "held at 1"} {
            if {[string first $pat $s] < 0} {error "stimulus $file: $in is never $what over two edges"}
        }
        if {[string first 01 $s] < 0 && [string first 10 $s] < 0} {error "stimulus $file: $in never changes"}
        incr i
    }
    return [list $outs $ins $rows]
}

# func::samples -- dict "OUT K" -> value from a .q file; also the header's vpwr (or "").
proc func::samples {file} {
    if {![file isfile $file]} {error "missing samples $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set d {}
    set vp ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq ""} continue
        if {[string index $l 0] eq "#"} {
            regexp {\mvpwr\s+(\S+)} $l - vp
            continue
        }
        if {![regexp {^sample\s+(\S+)\s+(\d+)\s+(\S+)$} $l - o k v]} {error "unparsed line in $file: $l"}
        if {[dict exists $d "$o $k"]} {error "two samples of $o at edge $k in $file"}
        dict set d "$o $k" $v
    }
    return [list $d $vp]
}

proc func::check {dir stimfile corners} {
    variable vpwr; variable lo; variable hi
    set out {}
    if {![llength $corners]} {return [list 0 {} "no corner given"]}
    if {[catch {func::stim $stimfile} st]} {return [list 0 {} $st]}
    lassign $st outs ins rows
    set n [llength $rows]
    if {[catch {func::samples [file join $dir verilog.q]} vq]} {return [list 0 {} $vq]}
    set vq [lindex $vq 0]
    set expect {}
    foreach o $outs {
        for {set k 0} {$k < $n} {incr k} {
            if {![dict exists $vq "$o $k"]} {return [list 0 {} "Verilog run has no sample of $o at edge $k"]}
            set v [dict get $vq "$o $k"]
            if {$v ni {0 1}} {return [list 0 {} "Verilog model gives $o = $v at edge $k"]}
            dict set expect "$o $k" $v
        }
    }
    if {[dict size $vq] != [dict size $expect]} {return [list 0 {} "verilog.q has samples beyond the stimulus"]}
    set fails {}
    foreach c $corners {
        if {![dict exists $vpwr $c]} {
            lappend out "corner $c: unknown corner FAIL"
            lappend fails "unknown corner $c"
            continue
        }
        set vdd [dict get $vpwr $c]
        if {[catch {func::samples [file join $dir $c.q]} cq]} {
            lappend out "corner $c: $cq FAIL"
            lappend fails "corner $c: $cq"
            continue
        }
        lassign $cq cq hvp
        if {$hvp eq "" || ![string is double -strict $hvp] || abs($hvp - $vdd) > 1e-9} {
            lappend out "corner $c: the run's vpwr ($hvp) is not $vdd V FAIL"
            lappend fails "corner $c: vpwr $hvp"
            continue
        }
        set bad 0
        foreach o $outs {
            for {set k 0} {$k < $n} {incr k} {
                if {![dict exists $cq "$o $k"]} {
                    lappend out "corner $c: $o edge $k: no sample FAIL"
                    incr bad
                    continue
                }
                set v [dict get $cq "$o $k"]
                if {![string is double -strict $v]} {
                    lappend out "corner $c: $o edge $k: not a number ($v) FAIL"
                    incr bad
                    continue
                }
                if {$v < $lo * $vdd} {
                    set lvl 0
                } elseif {$v > $hi * $vdd} {
                    set lvl 1
                } else {
                    lappend out [format "corner %s: %s edge %d: %.4f V is neither below %.3f V nor above %.3f V FAIL" \
                        $c $o $k $v [expr {$lo * $vdd}] [expr {$hi * $vdd}]]
                    incr bad
                    continue
                }
                if {$lvl != [dict get $expect "$o $k"]} {
                    lappend out [format "corner %s: %s edge %d: %.4f V reads %d, Verilog gives %d FAIL" \
                        $c $o $k $v $lvl [dict get $expect "$o $k"]]
                    incr bad
                }
            }
        }
        if {[dict size $cq] != [llength $outs] * $n} {
            lappend out "corner $c: [dict size $cq] samples for [expr {[llength $outs] * $n}] expected FAIL"
            incr bad
        }
        if {$bad} {
            lappend out "corner $c: $bad of [expr {[llength $outs] * $n}] samples wrong FAIL"
            lappend fails "corner $c: $bad sample(s) wrong"
        } else {
            lappend out "corner $c: [expr {[llength $outs] * $n}] samples equal the Verilog model ok"
        }
    }
    if {[llength $fails]} {return [list 0 $out [join $fails {; }]]}
    return [list 1 $out ""]
}

proc func::main {argv} {
    if {[llength $argv] < 3} {
        puts "FAIL: usage: func.tcl DIR STIM CORNER..."
        return 1
    }
    set corners [lrange $argv 2 end]
    puts "func: [lindex $argv 0], stimulus [lindex $argv 1], corners $corners"
    lassign [func::check [lindex $argv 0] [lindex $argv 1] $corners] ok lines reason
    foreach l $lines {puts $l}
    if {$ok} {puts PASS; return 0}
    puts "FAIL: $reason"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [func::main $argv]
}

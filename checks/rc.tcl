#!/usr/bin/env tclsh
# rc.tcl -- gate: every net's total capacitance in the parasitic (RC) netlist equals
# that of the C-only extraction of the same cell, within a stated tolerance.
#
# Usage: tclsh checks/rc.tcl RC_NETLIST CONLY_NETLIST CELL [-reltol R] [-abstol FF]
#
# Why: Magic's RC output can miscount coupling capacitance (it was seen counting a
# port net's capacitance twice and dropping internal nets' coupling), so the RC
# netlist is only trusted when each net's total matches the C-only extraction.
#
# A net's total is the sum of every capacitor with one terminal on the net (a
# capacitor between two nets counts for both; one with both terminals on the same
# net counts for neither).  In the RC netlist the nodes joined by resistors form one
# net; each such group must hold exactly one net name of the C-only netlist (the
# name of the port or node it was split from).  Devices (X lines) must be the same
# multiset of (model, w, l) in both netlists.
#
# Limit: |rc - conly| <= max(reltol * conly, abstol); defaults reltol 0.01 (1 %)
# and abstol 0.001 fF.  Both netlists print values to 5 significant digits, so a
# netlist built to the same totals differs only by rounding, well inside this.
#
# Prints one line per net, then "PASS" or "FAIL: reason"; exit 0 only on PASS.
# Missing file, empty netlist, no subckt CELL, an unparsed line, a hierarchical
# instance, a missing or extra net, a resistor short between two nets -> FAIL.

namespace eval rc {}

# rc::value -- SPICE number with optional scale suffix -> double (SI units).
# Raises an error when the text is not a number.
proc rc::value {text} {
    set t [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $t - num suf]} {
        error "not a number: $text"
    }
    set scale 1.0
    if {[string match meg* $suf]} {
        set scale 1e6
    } elseif {$suf ne ""} {
        switch -- [string index $suf 0] {
            t {set scale 1e12} g {set scale 1e9} k {set scale 1e3}
            m {set scale 1e-3} u {set scale 1e-6} n {set scale 1e-9}
            p {set scale 1e-12} f {set scale 1e-15} a {set scale 1e-18}
            default {error "unknown scale suffix in $text"}
        }
    }
    return [expr {double($num) * $scale}]
}

# rc::lines -- read a SPICE file; return its logical lines (continuations joined,
# comments and blank lines dropped, inline "$" / ";" comments removed).
proc rc::lines {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set out {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s[$;].*$} $l {} l
        set l [string trim $l]
        if {[string index $l 0] eq "+"} {
            if {![llength $out]} {error "continuation line with nothing before it: $raw"}
            lset out end "[lindex $out end] [string range $l 1 end]"
            continue
        }
        lappend out $l
    }
    return $out
}

# rc::parse -- parse subckt CELL of a flat netlist.
# Result: dict with keys ports (list), caps (list of {n1 n2 farads}),
# res (list of {n1 n2 ohms}), devs (list of {model w l}), nodes (list of every node).
# Raises an error on anything it does not understand.
proc rc::parse {file cell} {
    if {![file exists $file]} {error "missing netlist $file"}
    if {[file size $file] == 0} {error "empty netlist $file"}
    set subckts {}
    set cur ""
    set found 0
    set ports {}; set caps {}; set res {}; set devs {}; set inst {}
    set n 0
    foreach l [rc::lines $file] {
        incr n
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [string index [lindex $w 0] 0]]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} {
            if {$cur ne ""} {error "nested .subckt in $file: $l"}
            set cur [lindex $w 1]
            lappend subckts $cur
            if {$cur eq $cell} {
                if {$found} {error "two .subckt $cell in $file"}
                set found 1
                set ports [lrange $w 2 end]
            }
            continue
        }
        if {$kw eq ".ends"} {
            if {$cur eq ""} {error ".ends without .subckt in $file"}
            set cur ""
            continue
        }
        if {$kw eq ".end"} continue
        if {$cur eq ""} {error "line outside any .subckt in $file: $l"}
        if {$cur ne $cell} continue
        switch -- $k {
            c - r {
                if {[llength $w] < 4} {error "unparsed line in $file: $l"}
                foreach p [lrange $w 4 end] {
                    if {![string match *=* $p]} {error "unparsed line in $file: $l"}
                }
                set v [rc::value [lindex $w 3]]
                if {$k eq "c"} {
                    lappend caps [list [lindex $w 1] [lindex $w 2] $v]
                } else {
                    lappend res [list [lindex $w 1] [lindex $w 2] $v]
                }
            }
            x {
                set i [llength $w]
                while {$i > 1 && [string match *=* [lindex $w [expr {$i - 1}]]]} {incr i -1}
                set model [lindex $w [expr {$i - 1}]]
                set nodes [lrange $w 1 [expr {$i - 2}]]
                if {![llength $nodes]} {error "unparsed line in $file: $l"}
                set wv ""; set lv ""
                foreach p [lrange $w $i end] {
                    lassign [split $p =] pk pv
                    switch -- [string tolower $pk] {
                        w {set wv [rc::value $pv]}
                        l {set lv [rc::value $pv]}
                    }
                }
                if {$wv eq "" || $lv eq ""} {error "device without w or l in $file: $l"}
                lappend devs [list $model [format %.4g $wv] [format %.4g $lv]]
                lappend inst [list $model $nodes]
            }
            default {error "unparsed line in $file: $l"}
        }
    }
    if {$cur ne ""} {error "missing .ends in $file"}
    if {!$found} {error "no .subckt $cell in $file"}
    foreach i $inst {
        lassign $i model nodes
        if {$model in $subckts} {error "hierarchical instance of $model in $file (a flat netlist is needed)"}
    }
    set nodes $ports
    foreach c $caps {lappend nodes [lindex $c 0] [lindex $c 1]}
    foreach r $res {lappend nodes [lindex $r 0] [lindex $r 1]}
    foreach i $inst {lappend nodes {*}[lindex $i 1]}
    return [dict create ports $ports caps $caps res $res devs $devs nodes [lsort -unique $nodes]]
}

# rc::groups -- union the nodes joined by resistors; result: dict node -> group root.
proc rc::groups {net} {
    array set up {}
    foreach n [dict get $net nodes] {set up($n) $n}
    proc ::rc::find {arr n} {
        upvar 1 $arr up
        while {$up($n) ne $n} {set up($n) $up($up($n)); set n $up($n)}
        return $n
    }
    foreach r [dict get $net res] {
        lassign $r a b
        set ra [rc::find up $a]; set rb [rc::find up $b]
        if {$ra ne $rb} {set up($ra) $rb}
    }
    set g {}
    foreach n [dict get $net nodes] {dict set g $n [rc::find up $n]}
    return $g
}

# rc::totals -- per-net total capacitance (fF); nodemap maps each node to its net.
proc rc::totals {caps nodemap} {
    set tot {}
    foreach n [lsort -unique [dict values $nodemap]] {dict set tot $n 0.0}
    foreach c $caps {
        lassign $c a b v
        set na [dict get $nodemap $a]; set nb [dict get $nodemap $b]
        if {$na eq $nb} continue
        dict set tot $na [expr {[dict get $tot $na] + $v * 1e15}]
        dict set tot $nb [expr {[dict get $tot $nb] + $v * 1e15}]
    }
    return $tot
}

# rc::compare -- the gate.  Result: list {ok lines reason}.
proc rc::compare {rcfile cfile cell reltol abstol} {
    set out {}
    if {[catch {rc::parse $rcfile $cell} rcn]} {return [list 0 {} $rcn]}
    if {[catch {rc::parse $cfile $cell} cn]} {return [list 0 {} $cn]}
    if {[llength [dict get $cn res]]} {return [list 0 {} "the C-only netlist $cfile has resistors"]}
    if {![llength [dict get $cn caps]]} {return [list 0 {} "the C-only netlist $cfile has no capacitors"]}
    if {![llength [dict get $rcn caps]]} {return [list 0 {} "the RC netlist $rcfile has no capacitors"]}
    if {![llength [dict get $cn devs]]} {return [list 0 {} "the C-only netlist $cfile has no devices"]}
    set d1 [lsort [dict get $rcn devs]]; set d2 [lsort [dict get $cn devs]]
    if {$d1 ne $d2} {return [list 0 {} "devices differ between the RC and C-only netlists"]}
    if {[dict get $rcn ports] ne [dict get $cn ports]} {
        return [list 0 {} "port lists differ: RC {[dict get $rcn ports]} C-only {[dict get $cn ports]}"]
    }
    set cnets [dict get $cn nodes]
    # map each RC node to the one C-only net name in its resistor group
    set g [rc::groups $rcn]
    set names {}
    dict for {n root} $g {
        if {$n in $cnets} {dict lappend names $root $n}
    }
    set map {}
    set bad {}
    dict for {n root} $g {
        if {![dict exists $names $root]} {
            lappend bad "RC node $n belongs to no net of the C-only netlist"
            continue
        }
        set nm [lsort -unique [dict get $names $root]]
        if {[llength $nm] != 1} {
            lappend bad "resistors join nets [join $nm {, }] in the RC netlist"
            continue
        }
        dict set map $n [lindex $nm 0]
    }
    if {[llength $bad]} {return [list 0 {} [lindex [lsort -unique $bad] 0]]}
    set cmap {}
    foreach n $cnets {dict set cmap $n $n}
    set trc [rc::totals [dict get $rcn caps] $map]
    set tc [rc::totals [dict get $cn caps] $cmap]
    set worst ""
    set fails 0
    foreach n [lsort [dict keys $tc]] {
        if {![dict exists $trc $n]} {
            lappend out "net $n: missing in the RC netlist FAIL"
            incr fails
            if {$worst eq ""} {set worst "net $n missing in the RC netlist"}
            continue
        }
        set a [dict get $trc $n]; set b [dict get $tc $n]
        set lim [expr {max($reltol * $b, $abstol)}]
        set diff [expr {$a - $b}]
        set ok [expr {abs($diff) <= $lim}]
        lappend out [format "net %s: RC %.5f fF C-only %.5f fF diff %+.5f fF limit %.5f fF %s" \
            $n $a $b $diff $lim [expr {$ok ? "ok" : "FAIL"}]]
        if {!$ok} {
            incr fails
            if {$worst eq ""} {set worst [format "net %s total %.5f fF against %.5f fF (limit %.5f fF)" $n $a $b $lim]}
        }
    }
    foreach n [lsort [dict keys $trc]] {
        if {![dict exists $tc $n]} {
            lappend out "net $n: missing in the C-only netlist FAIL"
            incr fails
            if {$worst eq ""} {set worst "net $n missing in the C-only netlist"}
        }
    }
    if {$fails} {return [list 0 $out "$fails net(s) out of limit, first: $worst"]}
    return [list 1 $out ""]
}

proc rc::main {argv} {
    set reltol 0.01; set abstol 0.001
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -reltol {set reltol [lindex $argv [incr i]]}
            -abstol {set abstol [lindex $argv [incr i]]}
            default {lappend pos $a}
        }
    }
    if {[llength $pos] != 3 || ![string is double -strict $reltol] || ![string is double -strict $abstol]} {
        puts "FAIL: usage: rc.tcl RC_NETLIST CONLY_NETLIST CELL \[-reltol R\] \[-abstol FF\]"
        return 1
    }
    lassign $pos rcfile cfile cell
    puts "rc: $rcfile against $cfile, cell $cell, limit max($reltol * C-only, $abstol fF) per net"
    lassign [rc::compare $rcfile $cfile $cell $reltol $abstol] ok lines reason
    foreach l $lines {puts $l}
    if {$ok} {puts PASS; return 0}
    puts "FAIL: $reason"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rc::main $argv]
}

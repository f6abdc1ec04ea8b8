#!/usr/bin/env tclsh
# 8_report.tcl -- reports/CELL.md: a cell's figures at tt beside the kit's flip-flop.
#
#   tclsh flow/8_report.tcl CELL [-lib FILE] [-kitlib FILE] [-kitcell NAME] [-out FILE]
#   (make report runs it for every cell of CELLS and writes reports/CELL.md)
#
# Reads the committed Liberty views/CELL__tt_025C_1v80.lib (written by ebb::sim, `make char`) and the
# kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, and writes area,
# CLK-to-Q (rise, fall), D setup and hold (rise, fall, the greater of the two) and clock energy per cycle
# (CLK rise_power + fall_power) of both, at the cell's own table points; the kit's tables are read at the
# same slew and load (bilinear interpolation between the kit's table points, exact on them).
# Shortfalls against the kit are printed in the report, never failed. The report names the command and
# the commit that last changed the Liberty it reads; its text depends only on its inputs.
# Any missing file, cell, table or attribute is an error (exit 1), never a blank figure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks viewcheck.tcl]

namespace eval rp {
    variable kitcells {dff dfxtp_1}
}

# rp::read_cell -- a Liberty tree holding the header and one cell of a (possibly large) Liberty file.
proc rp::read_cell {file cell} {
    if {![file exists $file]} {error "$file: missing"}
    set fh [open $file]; set text [read $fh]; close $fh
    set first [string first "\n    cell (" $text]
    if {$first < 0} {set first [string first "cell (" $text]}
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} {error "$file has no cell $cell"}
    set next [string first "\n    cell (" $text [expr {$at + 10}]]
    if {$next < 0} {
        set body [string range $text $at end]
    } else {
        set body "[string range $text $at $next]\n\}\n"
    }
    set small "[string range $text 0 $first]\n    $body"
    if {[catch {vc::lib_parse_text $small} tree]} {error "$file: $tree"}
    return $tree
}

# rp::interp1 -- linear interpolation of ys over increasing xs at x (clamped outside: an error).
proc rp::interp1 {xs ys x} {
    set n [llength $xs]
    if {$n == 1} {return [lindex $ys 0]}
    if {$x < [lindex $xs 0] - 1e-12 || $x > [lindex $xs end] + 1e-12} {error "$x outside the table index {$xs}"}
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $xs $i]; set b [lindex $xs [expr {$i + 1}]]
        if {$x <= $b + 1e-12} {
            set f [expr {$b == $a ? 0.0 : double($x - $a) / double($b - $a)}]
            return [expr {[lindex $ys $i] + $f * ([lindex $ys [expr {$i + 1}]] - [lindex $ys $i])}]
        }
    }
    return [lindex $ys end]
}

# rp::interp2 -- bilinear interpolation of a table (rows over index_1, columns over index_2).
proc rp::interp2 {ix1 ix2 vals x1 x2} {
    set col {}
    foreach row $vals {lappend col [interp1 $ix2 $row $x2]}
    return [interp1 $ix1 $col $x1]
}

# rp::table -- {index_1 index_2 values variables} of a table group of a cell (glob on the flat keys).
proc rp::table {tree cell pat} {
    set flat [vc::lib_flatten $tree]
    set k [vc::find1 $flat "/library(*)/cell($cell)/$pat/values"]
    set base [string range $k 0 end-6]
    set tpl [lindex [regexp -inline {\(([^()]*)\)/values$} $k] 1]
    set vars [dict get [vc::lib_templates $tree] $tpl]
    set ix1 [lindex [dict get $flat ${base}index_1] 1 0]
    set ix2 {}
    if {[dict exists $flat ${base}index_2]} {set ix2 [lindex [dict get $flat ${base}index_2] 1 0]}
    return [list $ix1 $ix2 [lindex [dict get $flat $k] 1] $vars]
}

# rp::at -- a table's value at named variables (dict variable -> value).
proc rp::at {tab point} {
    lassign $tab ix1 ix2 vals vars
    set x1 [dict get $point [lindex $vars 0]]
    if {$ix2 eq ""} {return [interp1 $ix1 [lindex $vals 0] $x1]}
    set x2 [dict get $point [lindex $vars 1]]
    return [interp2 $ix1 $ix2 $vals $x1 $x2]
}

# rp::attr -- a simple attribute of the cell (glob path below the cell).
proc rp::attr {tree cell pat} {
    set flat [vc::lib_flatten $tree]
    return [lindex [dict get $flat [vc::find1 $flat "/library(*)/cell($cell)/$pat"]] 1 0 0]
}

# rp::greater -- the greater of two numbers (the worst of a setup or hold pair).
proc rp::greater {a b} {return [expr {$a >= $b ? $a : $b}]}

# rp::figures -- the figures of one cell at the given points (ns, pF, um2, pJ).
#   pt: dict with clk_slew load con_clk_slew con_d_slew pwr_slew
proc rp::figures {tree cell pt} {
    set f [dict create area [attr $tree $cell area]]
    set p [dict create input_net_transition [dict get $pt clk_slew] total_output_net_capacitance [dict get $pt load]]
    foreach t {cell_rise cell_fall} {
        dict set f $t [at [table $tree $cell "pin(Q)/timing(*timing_type=rising_edge*)/$t\(*)"] $p]
    }
    set c [dict create related_pin_transition [dict get $pt con_clk_slew] constrained_pin_transition [dict get $pt con_d_slew]]
    foreach k {setup hold} {
        foreach e {rise fall} {
            dict set f ${k}_$e [at [table $tree $cell "pin(D)/timing(*timing_type=${k}_rising*)/${e}_constraint(*)"] $c]
        }
        dict set f $k [greater [dict get $f ${k}_rise] [dict get $f ${k}_fall]]
    }
    set e [dict create input_transition_time [dict get $pt pwr_slew]]
    set er [at [table $tree $cell "pin(CLK)/internal_power(*)/rise_power(*)"] $e]
    set ef [at [table $tree $cell "pin(CLK)/internal_power(*)/fall_power(*)"] $e]
    dict set f energy [expr {$er + $ef}]
    return $f
}

# rp::middle -- the middle entry of a list.
proc rp::middle {l} {return [lindex $l [expr {[llength $l] / 2}]]}

proc rp::git_commit {root file} {
    if {[catch {exec git -C $root log -1 --format=%h -- $file} c] || $c eq ""} {
        return "(not committed)"
    }
    return $c
}

proc rp::main {argv} {
    variable ::root
    set cell [lindex $argv 0]
    if {$cell eq ""} {error "usage: tclsh flow/8_report.tcl CELL \[-lib FILE\] \[-kitlib FILE\] \[-kitcell NAME\] \[-out FILE\]"}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    set opt [dict create -lib [file join $root views ${cell}__tt_025C_1v80.lib] \
        -kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        -kitcell sky130_fd_sc_hd__dfxtp_1 -out [file join $root reports $cell.md]]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opt $k]} {error "unknown option $k"}
        dict set opt $k $v
    }
    set libf [dict get $opt -lib]; set kitf [dict get $opt -kitlib]; set kc [dict get $opt -kitcell]
    set own [read_cell $libf $cell]
    set kit [read_cell $kitf $kc]
    # Points: the cell's own middle table points.
    lassign [table $own $cell "pin(Q)/timing(*timing_type=rising_edge*)/cell_rise(*)"] ix1 ix2 - vars
    set p [dict create [lindex $vars 0] [middle $ix1] [lindex $vars 1] [middle $ix2]]
    lassign [table $own $cell "pin(D)/timing(*timing_type=setup_rising*)/rise_constraint(*)"] cx1 cx2 - cvars
    set c [dict create [lindex $cvars 0] [middle $cx1] [lindex $cvars 1] [middle $cx2]]
    lassign [table $own $cell "pin(CLK)/internal_power(*)/rise_power(*)"] px1
    set pt [dict create clk_slew [dict get $p input_net_transition] load [dict get $p total_output_net_capacitance] \
        con_clk_slew [dict get $c related_pin_transition] con_d_slew [dict get $c constrained_pin_transition] \
        pwr_slew [middle $px1]]
    set a [figures $own $cell $pt]
    set b [figures $kit $kc $pt]
    set rows {
        area          "Area"                         um2 1  lower
        cell_rise     "CLK-to-Q, Q rising"           ps 1000 lower
        cell_fall     "CLK-to-Q, Q falling"          ps 1000 lower
        setup_rise    "Setup, D rising"              ps 1000 lower
        setup_fall    "Setup, D falling"             ps 1000 lower
        setup         "Setup (greater of the two)"   ps 1000 lower
        hold_rise     "Hold, D rising"               ps 1000 lower
        hold_fall     "Hold, D falling"              ps 1000 lower
        hold          "Hold (greater of the two)"    ps 1000 lower
        energy        "Clock energy per cycle (CLK rise + fall internal energy)" fJ 1000 lower
    }
    set com [git_commit $root $libf]
    set L {}
    lappend L "# $cell beside the kit's [string map {sky130_fd_sc_hd__ {}} $kc] at tt (25 C, 1.80 V)" ""
    lappend L "Generated by \`make report\` (\`tclsh flow/8_report.tcl $cell\`) from the committed Liberty"
    lappend L "views/[file tail $libf] (written by \`ebb::sim $cell\`, \`make char\`, on the Magic RC netlist; last"
    lappend L "changed in commit $com) and the kit's [file tail $kitf] (cell $kc). Corner tt: models tt, 25 C, 1.80 V."
    lappend L "Both cells are read at the same points of $cell's tables; the kit's tables are interpolated"
    lappend L "bilinearly between their points (exact where a point is one of the kit's own):"
    lappend L [format "CLK slew %g ns and Q load %g pF (CLK-to-Q); CLK slew %g ns and D slew %g ns (setup, hold);" \
        [dict get $pt clk_slew] [dict get $pt load] [dict get $pt con_clk_slew] [dict get $pt con_d_slew]]
    lappend L [format "CLK slew %g ns (clock energy)." [dict get $pt pwr_slew]]
    lappend L ""
    lappend L "The kit's figures come from the kit's own characterisation, not from this project's bench; the two"
    lappend L "benches were not compared for this report, so part of any difference may be the bench's, not the cell's."
    lappend L "" "| figure | $cell | [string map {sky130_fd_sc_hd__ {}} $kc] | $cell / kit |" "|---|---:|---:|---:|"
    set short {}
    foreach {k name unit scale better} $rows {
        set va [expr {[dict get $a $k] * $scale}]
        set vb [expr {[dict get $b $k] * $scale}]
        set ratio [expr {$vb != 0 ? [format %.2f [expr {$va / $vb}]] : "-"}]
        lappend L [format "| %s | %.1f %s | %.1f %s | %s |" $name $va $unit $vb $unit $ratio]
        if {$va > $vb} {
            lappend short [format "- %s: %.1f %s against %.1f %s (%+.1f %s)" $name $va $unit $vb $unit [expr {$va - $vb}] $unit]
        }
    }
    lappend L "" "## Shortfalls against the kit (printed, not failed)" ""
    if {[llength $short]} {
        lappend L "Figures where $cell is larger (worse) than the kit's cell:" ""
        lappend L {*}$short
    } else {
        lappend L "None: every figure of $cell is at most the kit's."
    }
    lappend L "" "Area: $cell is a double-height cell (5.44 um); the kit's cell is single height (2.72 um)." ""
    set fh [open [dict get $opt -out] w]; puts -nonewline $fh [join $L \n]; close $fh
    puts "8_report: wrote [dict get $opt -out]"
}

if {[catch {rp::main $argv} e]} {
    puts stderr "8_report: $e"
    exit 1
}

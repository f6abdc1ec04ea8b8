#!/usr/bin/env tclsh
# 8_report.tcl -- reports/CELL.md: a cell's figures at tt beside the kit's flip-flop.
#
#   tclsh flow/8_report.tcl CELL [-lib FILE] [-kitlib FILE] [-kitcell NAME] [-fair FILE] [-out FILE]
#   (make report runs it for every cell of CELLS and writes reports/CELL.md)
#
# Reads the committed Liberty views/CELL__tt_025C_1v80.lib (written by ebb::sim, `make char`) and the
# kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, and writes area,
# CLK-to-Q (rise, fall), D setup and hold (rise, fall, the greater of the two), clock energy per cycle
# (CLK rise_power + fall_power) and the CLK and D pin capacitance of both, at the cell's own table points;
# the kit's tables are read at the same slew and load (bilinear interpolation between the kit's table
# points, exact on them).
# A second table (the fair comparison) puts the cell beside the kit's cell run through the same parasitic
# extraction (ebb::extract -rc) and the same bench (ebb::sim) at tt. Those kit figures are slow to make
# (`make report-fair`, flow/8_fair.tcl) and are read here from the committed result file
# reports/kit_<kit cell>_tt.dict (-fair); it must hold every figure, for the same kit cell, at tt and at
# the very points this report reads (else: re-run make report-fair).
# Shortfalls against the kit are printed in the report, never failed. The report names the command and
# the commit that last changed the Liberty it reads; its text depends only on its inputs.
# Any missing file, cell, table or attribute, and a missing or garbled result file, is an error (exit 1),
# never a blank figure; the report is written only when every figure was read.
#
# flow/8_fair.tcl sources this file for its procs: it sets ::rp::library_only first, and the file then
# stops before rp::main.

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
    foreach {k pin} {cap_clk CLK cap_d D} {
        dict set f $k [attr $tree $cell "pin($pin)/capacitance"]
    }
    dict for {k v} $f {
        if {![string is double -strict $v]} {error "cell $cell: $k is \"$v\", not a number"}
    }
    return $f
}

# rp::middle -- the middle entry of a list.
proc rp::middle {l} {return [lindex $l [expr {[llength $l] / 2}]]}

# rp::points -- where a report reads both cells: the middle points of CELL's own tables (CLK-to-Q: CLK
#   slew and Q load; setup and hold: CLK slew and D slew; clock energy: CLK slew).
#   result: dict clk_slew load con_clk_slew con_d_slew pwr_slew (ns, pF)
proc rp::points {own cell} {
    lassign [table $own $cell "pin(Q)/timing(*timing_type=rising_edge*)/cell_rise(*)"] ix1 ix2 - vars
    set p [dict create [lindex $vars 0] [middle $ix1] [lindex $vars 1] [middle $ix2]]
    lassign [table $own $cell "pin(D)/timing(*timing_type=setup_rising*)/rise_constraint(*)"] cx1 cx2 - cvars
    set c [dict create [lindex $cvars 0] [middle $cx1] [lindex $cvars 1] [middle $cx2]]
    lassign [table $own $cell "pin(CLK)/internal_power(*)/rise_power(*)"] px1
    return [dict create clk_slew [dict get $p input_net_transition] load [dict get $p total_output_net_capacitance] \
        con_clk_slew [dict get $c related_pin_transition] con_d_slew [dict get $c constrained_pin_transition] \
        pwr_slew [middle $px1]]
}

proc rp::git_commit {root file} {
    if {[catch {exec git -C $root log -1 --format=%h -- $file} c] || $c eq ""} {
        return "(not committed)"
    }
    return $c
}

namespace eval rp {
    # The rows of both tables: key, name, unit, scale (from um2, ns, pJ, pF), decimals.
    variable rows {
        area          "Area"                         um2 1    1
        cell_rise     "CLK-to-Q, Q rising"           ps  1000 1
        cell_fall     "CLK-to-Q, Q falling"          ps  1000 1
        setup_rise    "Setup, D rising"              ps  1000 1
        setup_fall    "Setup, D falling"             ps  1000 1
        setup         "Setup (greater of the two)"   ps  1000 1
        hold_rise     "Hold, D rising"               ps  1000 1
        hold_fall     "Hold, D falling"              ps  1000 1
        hold          "Hold (greater of the two)"    ps  1000 1
        energy        "Clock energy per cycle (CLK rise + fall internal energy)" fJ 1000 1
        cap_clk       "CLK capacitance"              fF  1000 2
        cap_d         "D capacitance"                fF  1000 2
    }
    # A fair result file (flow/8_fair.tcl writes it): its keys, the keys of its points, its figures
    # (setup and hold as rise and fall only: the report takes the greater itself), and the code files
    # whose git blobs it records.
    variable fairformat ebb-fair-1
    variable fairtop {format kitcell corner model temp vdd command commit code layout points figures seconds}
    variable pointkeys {clk_slew load con_clk_slew con_d_slew pwr_slew}
    variable fairkeys {area cell_rise cell_fall setup_rise setup_fall hold_rise hold_fall energy cap_clk cap_d}
    variable positive {area cell_rise cell_fall energy cap_clk cap_d}
    variable codefiles {lib/ebb/extract.tcl lib/ebb/sim.tcl lib/ebb/liberty.tcl}
}

# rp::num -- a finite decimal number (no hex, no blanks, no Inf or NaN), else an error naming what it is.
proc rp::num {what v} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $v]
        || [catch {expr {abs(double($v)) < 1e30}} ok] || !$ok} {
        error "$what is \"$v\", not a finite number"
    }
    return $v
}

# rp::keys_exactly -- DICT (text) is a dict with exactly the keys KEYS, once each; else an error.
proc rp::keys_exactly {what d keys} {
    if {[catch {llength $d} n] || $n % 2 || $n != 2 * [llength $keys]} {
        error "$what is not a dict of the [llength $keys] keys {$keys}"
    }
    if {[catch {dict size $d} sz] || $sz != [llength $keys]} {error "$what has a key twice"}
    foreach k $keys {
        if {![dict exists $d $k]} {error "$what has no key $k"}
    }
    foreach k [dict keys $d] {
        if {$k ni $keys} {error "$what has an unknown key $k"}
    }
    return $d
}

# rp::read_fair -- the result file of `make report-fair` (reports/kit_<kit cell>_tt.dict), checked in full.
#   Lines that start with # are comments; the rest is a Tcl dict with exactly the keys of rp::fairtop.
#   A missing, empty, truncated or garbled file, a wrong kit cell or corner, a missing, extra or non-numeric
#   figure is an error.
proc rp::read_fair {file kitcell} {
    variable fairformat; variable fairtop; variable pointkeys; variable fairkeys; variable positive
    variable codefiles
    if {![file isfile $file]} {error "$file: missing (the fair comparison's result file; `make report-fair` writes it)"}
    set fh [open $file]; set text [read $fh]; close $fh
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        lappend body $line
    }
    set d [join $body \n]
    if {[catch {keys_exactly "$file" $d $fairtop} err]} {error "$err (garbled or truncated? re-run make report-fair)"}
    if {[dict get $d format] ne $fairformat} {error "$file: format is \"[dict get $d format]\", not $fairformat"}
    if {[dict get $d kitcell] ne $kitcell} {error "$file: kit cell is \"[dict get $d kitcell]\", not $kitcell"}
    if {[dict get $d corner] ne "tt" || [dict get $d model] ne "tt"} {
        error "$file: corner [dict get $d corner], models [dict get $d model]: the report is at tt (models tt)"
    }
    if {[num "$file: temp" [dict get $d temp]] != 25 || [num "$file: vdd" [dict get $d vdd]] != 1.8} {
        error "$file: [dict get $d temp] C, [dict get $d vdd] V: the report is at 25 C, 1.80 V"
    }
    if {[string trim [dict get $d command]] eq ""} {error "$file: no command"}
    if {![regexp {^[0-9a-f]{7,40}$} [dict get $d commit]]} {error "$file: commit \"[dict get $d commit]\" is not a git commit"}
    keys_exactly "$file: code" [dict get $d code] $codefiles
    dict for {f b} [dict get $d code] {
        if {![regexp {^[0-9a-f]{40}$} $b]} {error "$file: code $f: \"$b\" is not a git blob"}
    }
    keys_exactly "$file: layout" [dict get $d layout] {file blob}
    if {![regexp {^[0-9a-f]{40}$} [dict get $d layout blob]]} {error "$file: layout blob is not a git blob"}
    keys_exactly "$file: points" [dict get $d points] $pointkeys
    dict for {k v} [dict get $d points] {
        if {[num "$file: point $k" $v] <= 0} {error "$file: point $k is $v, not positive"}
    }
    keys_exactly "$file: figures" [dict get $d figures] $fairkeys
    dict for {k v} [dict get $d figures] {
        num "$file: figure $k" $v
        if {$k in $positive && $v <= 0} {error "$file: figure $k is $v, not positive"}
    }
    keys_exactly "$file: seconds" [dict get $d seconds] {extract char}
    dict for {k v} [dict get $d seconds] {
        if {[num "$file: seconds $k" $v] < 0} {error "$file: seconds $k is negative"}
    }
    return $d
}

# rp::same -- two numbers equal to 1e-6 relative (table indices written with 7 digits).
proc rp::same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-12)}]
}

# rp::blobs -- git blob hashes of files below ROOT (as `git hash-object` gives them); an error if git fails.
proc rp::blobs {root files} {
    set out {}
    foreach f $files {
        set p [file join $root $f]
        if {![file isfile $p]} {error "$p: missing"}
        if {[catch {exec git hash-object $p} h] || ![regexp {^[0-9a-f]{40}$} $h]} {error "git hash-object $p: $h"}
        dict set out $f $h
    }
    return $out
}

# rp::fmt -- a figure of a row in its unit.
proc rp::fmt {v unit dec} {return [format "%.${dec}f %s" $v $unit]}

# rp::ratio -- a / b to two decimals (as text), "-" when b is 0.
proc rp::ratio {a b} {
    if {$b == 0} {return "-"}
    return [format %.2f [expr {double($a) / $b}]]
}

# rp::worse -- a shortfall line when A is larger than B as printed (DEC decimals), else "".
proc rp::worse {name a b unit dec} {
    set ra [format %.${dec}f $a]; set rb [format %.${dec}f $b]
    if {$ra <= $rb} {return ""}
    return [format "- %s: %s against %s (%+.${dec}f %s)" $name [fmt $a $unit $dec] [fmt $b $unit $dec] [expr {$ra - $rb}] $unit]
}

proc rp::main {argv} {
    variable ::root
    variable rows; variable pointkeys; variable codefiles
    set cell [lindex $argv 0]
    if {$cell eq ""} {error "usage: tclsh flow/8_report.tcl CELL \[-lib FILE\] \[-kitlib FILE\] \[-kitcell NAME\] \[-fair FILE\] \[-out FILE\]"}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    set opt [dict create -lib [file join $root views ${cell}__tt_025C_1v80.lib] \
        -kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        -kitcell sky130_fd_sc_hd__dfxtp_1 -fair "" -out [file join $root reports $cell.md]]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opt $k]} {error "unknown option $k"}
        dict set opt $k $v
    }
    set libf [dict get $opt -lib]; set kitf [dict get $opt -kitlib]; set kc [dict get $opt -kitcell]
    set ks [string map {sky130_fd_sc_hd__ {}} $kc]
    set fairf [dict get $opt -fair]
    if {$fairf eq ""} {set fairf [file join $root reports kit_${ks}_tt.dict]}
    set own [read_cell $libf $cell]
    set kit [read_cell $kitf $kc]
    set pt [points $own $cell]
    set a [figures $own $cell $pt]
    set b [figures $kit $kc $pt]
    # The fair comparison: the kit cell through this project's extraction and bench (committed result).
    set fair [read_fair $fairf $kc]
    foreach k $pointkeys {
        if {![same [dict get $fair points $k] [dict get $pt $k]]} {
            error "$fairf was made at $k = [dict get $fair points $k], this report reads $cell at\
                $k = [dict get $pt $k]: re-run make report-fair"
        }
    }
    set fb [dict get $fair figures]
    foreach k {setup hold} {dict set fb $k [greater [dict get $fb ${k}_rise] [dict get $fb ${k}_fall]]}
    set now [blobs $root $codefiles]
    set changed {}
    foreach f $codefiles {
        if {[dict get $now $f] ne [dict get $fair code $f]} {lappend changed $f}
    }

    set com [git_commit $root $libf]
    set L {}
    lappend L "# $cell beside the kit's $ks at tt (25 C, 1.80 V)" ""
    lappend L "Generated by \`make report\` (\`tclsh flow/8_report.tcl $cell\`) from the committed Liberty"
    lappend L "views/[file tail $libf] (written by \`ebb::sim $cell\`, \`make char\`, on the Magic RC netlist; last"
    lappend L "changed in commit $com), the kit's [file tail $kitf] (cell $kc) and the committed"
    lappend L "result file reports/[file tail $fairf] (\`make report-fair\`). Corner tt: models tt, 25 C, 1.80 V."
    lappend L "Both cells are read at the same points of $cell's tables; the kit's tables are interpolated"
    lappend L "bilinearly between their points (exact where a point is one of the kit's own):"
    lappend L [format "CLK slew %g ns and Q load %g pF (CLK-to-Q); CLK slew %g ns and D slew %g ns (setup, hold);" \
        [dict get $pt clk_slew] [dict get $pt load] [dict get $pt con_clk_slew] [dict get $pt con_d_slew]]
    lappend L [format "CLK slew %g ns (clock energy)." [dict get $pt pwr_slew]]
    lappend L ""
    lappend L "## $cell beside the kit's Liberty"
    lappend L ""
    lappend L "The kit's figures in this first table come from the kit's own characterisation, not from this project's"
    lappend L "bench, so part of any difference may be the bench's, not the cell's. The second table runs the kit's"
    lappend L "cell through this project's extraction and bench."
    lappend L "" "| figure | $cell | $ks | $cell / kit |" "|---|---:|---:|---:|"
    set short {}
    foreach {k name unit scale dec} $rows {
        set va [expr {[dict get $a $k] * $scale}]
        set vb [expr {[dict get $b $k] * $scale}]
        lappend L "| $name | [fmt $va $unit $dec] | [fmt $vb $unit $dec] | [ratio $va $vb] |"
        set w [worse $name $va $vb $unit $dec]
        if {$w ne ""} {lappend short $w}
    }
    lappend L "" "Shortfalls against the kit's Liberty (printed, not failed):" ""
    if {[llength $short]} {
        lappend L {*}$short
    } else {
        lappend L "None: every figure of $cell is at most the kit's."
    }

    lappend L "" "## $cell beside the kit's $ks through the same extraction and the same bench"
    lappend L ""
    lappend L "Here the kit's $ks is taken from its own layout, \$PDK_ROOT/[dict get $fair layout file]"
    lappend L "(read only; a scratch copy under build/), extracted by \`ebb::extract -rc\` (the method that made $cell's"
    lappend L "RC netlist) and characterised by \`ebb::sim\` at tt (the bench that wrote $cell's Liberty), with the same"
    lappend L "table points, so both columns below are read at the same points as the first table. $cell's column"
    lappend L "is its committed Liberty, as above. The kit's area is its layout's FIXED_BBOX (single height, 2.72 um)."
    lappend L ""
    lappend L "The kit cell's figures were made by \`[dict get $fair command]\` at commit [dict get $fair commit],"
    lappend L "corner [dict get $fair corner] (models [dict get $fair model], [dict get $fair temp] C, [dict get $fair vdd] V), in\
        [format %.0f [dict get $fair seconds extract]] s of extraction and [format %.0f [dict get $fair seconds char]] s of"
    lappend L "characterisation, and are kept in reports/[file tail $fairf], from which \`make report\` builds this table."
    lappend L "CI does not re-run the kit-cell characterisation: it only reads that committed file."
    if {[llength $changed]} {
        lappend L "STALE: changed since that run: [join $changed {, }]. Re-run \`make report-fair\`."
    } else {
        lappend L "The extraction and bench code ([join $codefiles {, }]) is the same now as in that run (same git blobs)."
    }
    lappend L "" "| figure | $cell | $ks, same bench | $cell / $ks | $ks, kit's Liberty | same bench / kit's Liberty |"
    lappend L "|---|---:|---:|---:|---:|---:|"
    set short {}
    foreach {k name unit scale dec} $rows {
        set va [expr {[dict get $a $k] * $scale}]
        set vf [expr {[dict get $fb $k] * $scale}]
        set vb [expr {[dict get $b $k] * $scale}]
        lappend L "| $name | [fmt $va $unit $dec] | [fmt $vf $unit $dec] | [ratio $va $vf] | [fmt $vb $unit $dec] | [ratio $vf $vb] |"
        set w [worse $name $va $vf $unit $dec]
        if {$w ne ""} {lappend short $w}
    }
    lappend L "" "Shortfalls against the kit's cell on the same bench (printed, not failed):" ""
    if {[llength $short]} {
        lappend L {*}$short
    } else {
        lappend L "None: every figure of $cell is at most the kit cell's."
    }
    lappend L "" "Area: $cell is a double-height cell (5.44 um); the kit's cell is single height (2.72 um)." ""
    set fh [open [dict get $opt -out] w]; puts -nonewline $fh [join $L \n]; close $fh
    puts "8_report: wrote [dict get $opt -out]"
}

if {[info exists ::rp::library_only]} return
if {[catch {rp::main $argv} e]} {
    puts stderr "8_report: $e"
    exit 1
}

#!/usr/bin/env tclsh
# 8_report.tcl -- reports/CELL.md: a cell's figures at tt beside the kit's flip-flop, and the cell's lines
# of the unmet list (issue 5, "Targets").
#
#   tclsh flow/8_report.tcl CELL [-lib FILE] [-kitlib FILE] [-kitcell NAME] [-fair FILE] [-out FILE] [-unmet FILE]
#   (make report runs it for every cell of CELLS and writes reports/CELL.md; for FAIR_CELL, dff_1, it also
#   writes unmet/report.txt through -unmet; without -unmet no unmet file is written)
#
# First table: the committed Liberty views/CELL__tt_025C_1v80.lib (written by ebb::sim, `make char`) beside
# the kit's $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: area, CLK-to-Q
# (rise, fall), D setup and hold (rise, fall, the greater of the two), clock energy per cycle (CLK
# rise_power + fall_power) and the CLK and D pin capacitance, at the cell's own middle table points; the
# kit's tables are read at the same slew and load (bilinear interpolation between the kit's table points,
# exact on them).
# Second table (the same bench): built from the committed result file reports/fair_CELL_tt.dict (-fair)
# alone. `make report-fair` (flow/8_fair.tcl) made it in one run: CELL drawn from the sources of one commit
# and the kit's cell from its own layout, both through `ebb::extract -rc`, checks/rc.tcl and `ebb::sim` at
# tt with the same settings, both read at the same points. Each row shows CELL, the kit cell, the ratio,
# and, where issue 5 sets one, the target and whether it is met (judged on the unrounded figures). The
# metastability row says that tau is not measured (ebb::meta is not built, issue 6).
# -unmet FILE: one line `<item> | <reason>` for each target not met and for tau, with the figures, the
#   ratio and the run (command, commit, corner) -- the format of checks/unmet.tcl.
# The report names the commit that last changed the Liberty it reads and the commit of the same-bench run;
# when the code that made the run's figures (rp::codefiles, as git blobs) or the kit's layout differs now,
# it says STALE (tests/report.test fails on that). Its text depends only on its inputs.
# Any missing file, cell, table or attribute, and a missing or garbled result file, is an error (exit 1),
# never a blank figure; nothing is written unless every figure was read.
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

# rp::figures -- the figures of one cell at the given points (ns, pF, um2, pJ): area, cell_rise, cell_fall,
#   tr_rise, tr_fall (Q transition, at the CLK-to-Q point), setup_rise/fall, hold_rise/fall and their
#   greater (setup, hold), energy, cap_clk, cap_d.
#   pt: dict with clk_slew load con_clk_slew con_d_slew pwr_slew
proc rp::figures {tree cell pt} {
    set f [dict create area [attr $tree $cell area]]
    set p [dict create input_net_transition [dict get $pt clk_slew] total_output_net_capacitance [dict get $pt load]]
    foreach {k t} {cell_rise cell_rise cell_fall cell_fall tr_rise rise_transition tr_fall fall_transition} {
        dict set f $k [at [table $tree $cell "pin(Q)/timing(*timing_type=rising_edge*)/$t\(*)"] $p]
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
    # The rows of the first table: key, name, unit, scale (from um2, ns, pJ, pF), decimals.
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
    # The rows of the same-bench table: key, name, unit, scale, decimals, target (issue 5, "Targets"):
    #   {ratio L}: CELL / kit at most L; {notgreater}: CELL's figure no greater than the kit's; {}: none.
    variable fairrows {
        area          "Area"                         um2 1    2 {ratio 1.00}
        cell_rise     "CLK-to-Q, Q rising"           ps  1000 1 {ratio 1.00}
        cell_fall     "CLK-to-Q, Q falling"          ps  1000 1 {ratio 1.00}
        tr_rise       "Q transition, Q rising"       ps  1000 1 {ratio 1.10}
        tr_fall       "Q transition, Q falling"      ps  1000 1 {ratio 1.10}
        setup_rise    "Setup, D rising"              ps  1000 1 {}
        setup_fall    "Setup, D falling"             ps  1000 1 {}
        setup         "Setup (greater of the two)"   ps  1000 1 {}
        setup_c2q     "Greater setup + greater CLK-to-Q" ps 1000 1 {ratio 1.00}
        hold_rise     "Hold, D rising"               ps  1000 1 {}
        hold_fall     "Hold, D falling"              ps  1000 1 {}
        hold          "Hold (greater of the two)"    ps  1000 1 {notgreater}
        energy        "Clock energy per cycle (CLK rise + fall internal energy)" fJ 1000 1 {ratio 1.00}
        cap_clk       "CLK capacitance"              fF  1000 2 {}
        cap_d         "D capacitance"                fF  1000 2 {}
    }
    variable taurow "Metastability tau"
    variable taunote "not measured: ebb::meta is not built (issue 6)"
    # A same-bench result file (flow/8_fair.tcl writes it): its keys, the keys of its points, each cell's
    # figures (setup and hold as rise and fall only: the report takes the greater itself), and the keys
    # of its seconds.
    variable fairformat ebb-fair-2
    variable fairtop {format cell kitcell corner model temp vdd command jobs commit code layout points figures seconds}
    variable pointkeys {clk_slew load con_clk_slew con_d_slew pwr_slew}
    variable fairkeys {area cell_rise cell_fall tr_rise tr_fall setup_rise setup_fall hold_rise hold_fall energy cap_clk cap_d}
    variable positive {area cell_rise cell_fall tr_rise tr_fall energy cap_clk cap_d}
    variable cellsecs {build extract char}
    variable kitsecs {extract char}
}

# rp::codefiles -- the files (below the project root) whose code makes the same-bench figures of CELL:
#   drawing (flow/1_cell.tcl, the package loader, template, ebb::cell and the family's recipe), extraction
#   (ebb::extract, flow/4_rc.tcl, flow/8_fair_rc.tcl) and its check (checks/rc.tcl), the bench (ebb::sim,
#   the Liberty writer, flow/6_char.tcl), and the run and its Liberty reader (flow/8_fair.tcl, this file,
#   checks/viewcheck.tcl). flow/8_fair.tcl refuses to run while any of them has uncommitted changes and
#   records their git blobs in the result file.
proc rp::codefiles {cell} {
    if {![regexp {^([a-z][a-z0-9]*)_[0-9]+$} $cell - fam]} {error "cell \"$cell\" is not family_drive (e.g. dff_1)"}
    return [list flow/1_cell.tcl scripts/ebb.tcl lib/ebb/ebb.tcl lib/ebb/template.tcl lib/ebb/cell.tcl cells/$fam.tcl \
        lib/ebb/extract.tcl flow/4_rc.tcl flow/8_fair_rc.tcl checks/rc.tcl \
        lib/ebb/sim.tcl lib/ebb/liberty.tcl flow/6_char.tcl \
        flow/8_fair.tcl flow/8_report.tcl checks/viewcheck.tcl]
}

# rp::derived -- a figure dict with the values the same-bench table adds: setup and hold (the greater of
#   D rising and D falling), c2q (the greater of CLK-to-Q Q rising and Q falling) and setup_c2q = setup +
#   c2q (setup at the setup point, CLK-to-Q at the CLK-to-Q point).
proc rp::derived {f} {
    foreach k {setup hold} {dict set f $k [greater [dict get $f ${k}_rise] [dict get $f ${k}_fall]]}
    dict set f c2q [greater [dict get $f cell_rise] [dict get $f cell_fall]]
    dict set f setup_c2q [expr {[dict get $f setup] + [dict get $f c2q]}]
    return $f
}

# rp::target_text -- a target as the table prints it.
proc rp::target_text {target} {
    switch -- [lindex $target 0] {
        ratio {return [format "at most %.2fx" [lindex $target 1]]}
        notgreater {return "no greater than the kit's"}
        "" {return "-"}
    }
    error "unknown target \"$target\""
}

# rp::judge -- "met" or "not met" for a target, on the unrounded figures A (the cell) and B (the kit):
#   {ratio L}: A / B at most L (B must be positive: else an error, never a verdict); {notgreater}: A at most
#   B. A margin of 1e-9 relative absorbs the arithmetic only (1e-6 past the limit is not met).
proc rp::judge {target a b} {
    switch -- [lindex $target 0] {
        ratio {
            set l [lindex $target 1]
            if {![string is double -strict $l] || $l <= 0} {error "bad ratio target \"$target\""}
            if {$b <= 0} {error "the kit's figure $b is not positive: the ratio target \"$target\" cannot be judged"}
            return [expr {$a <= $l * $b * (1 + 1e-9) ? "met" : "not met"}]
        }
        notgreater {
            return [expr {$a <= $b + 1e-9 * max(abs($a), abs($b)) ? "met" : "not met"}]
        }
    }
    error "unknown target \"$target\""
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

# rp::read_fair -- the result file of `make report-fair` (reports/fair_CELL_tt.dict), checked in full.
#   Lines that start with # are comments; the rest is a Tcl dict with exactly the keys of rp::fairtop.
#   A missing, empty, truncated or garbled file, a wrong cell, kit cell or corner, a code list that is not
#   rp::codefiles CELL, a missing, extra or non-numeric figure or point is an error.
proc rp::read_fair {file cell kitcell} {
    variable fairformat; variable fairtop; variable pointkeys; variable fairkeys; variable positive
    variable cellsecs; variable kitsecs
    if {![file isfile $file]} {error "$file: missing (the same-bench result file; `make report-fair` writes it)"}
    set fh [open $file]; set text [read $fh]; close $fh
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        lappend body $line
    }
    set d [join $body \n]
    if {[catch {keys_exactly "$file" $d $fairtop} err]} {error "$err (garbled or truncated? re-run make report-fair)"}
    if {[dict get $d format] ne $fairformat} {error "$file: format is \"[dict get $d format]\", not $fairformat"}
    if {[dict get $d cell] ne $cell} {error "$file: cell is \"[dict get $d cell]\", not $cell"}
    if {[dict get $d kitcell] ne $kitcell} {error "$file: kit cell is \"[dict get $d kitcell]\", not $kitcell"}
    if {[dict get $d corner] ne "tt" || [dict get $d model] ne "tt"} {
        error "$file: corner [dict get $d corner], models [dict get $d model]: the report is at tt (models tt)"
    }
    if {[num "$file: temp" [dict get $d temp]] != 25 || [num "$file: vdd" [dict get $d vdd]] != 1.8} {
        error "$file: [dict get $d temp] C, [dict get $d vdd] V: the report is at 25 C, 1.80 V"
    }
    if {[string trim [dict get $d command]] eq ""} {error "$file: no command"}
    if {[dict get $d jobs] ni {1 2}} {error "$file: jobs is \"[dict get $d jobs]\", not 1 or 2"}
    if {![regexp {^[0-9a-f]{7,40}$} [dict get $d commit]]} {error "$file: commit \"[dict get $d commit]\" is not a git commit"}
    keys_exactly "$file: code" [dict get $d code] [codefiles $cell]
    dict for {f b} [dict get $d code] {
        if {![regexp {^[0-9a-f]{40}$} $b]} {error "$file: code $f: \"$b\" is not a git blob"}
    }
    keys_exactly "$file: layout" [dict get $d layout] {file blob}
    if {![regexp {^[0-9a-f]{40}$} [dict get $d layout blob]]} {error "$file: layout blob is not a git blob"}
    keys_exactly "$file: points" [dict get $d points] $pointkeys
    dict for {k v} [dict get $d points] {
        if {[num "$file: point $k" $v] <= 0} {error "$file: point $k is $v, not positive"}
    }
    keys_exactly "$file: figures" [dict get $d figures] [list $cell $kitcell]
    foreach c [list $cell $kitcell] {
        keys_exactly "$file: figures of $c" [dict get $d figures $c] $fairkeys
        dict for {k v} [dict get $d figures $c] {
            num "$file: figure $k of $c" $v
            if {$k in $positive && $v <= 0} {error "$file: figure $k of $c is $v, not positive"}
        }
    }
    keys_exactly "$file: seconds" [dict get $d seconds] [list $cell $kitcell total]
    keys_exactly "$file: seconds of $cell" [dict get $d seconds $cell] $cellsecs
    keys_exactly "$file: seconds of $kitcell" [dict get $d seconds $kitcell] $kitsecs
    foreach v [concat [dict values [dict get $d seconds $cell]] [dict values [dict get $d seconds $kitcell]] \
            [list [dict get $d seconds total]]] {
        if {[num "$file: seconds" $v] < 0} {error "$file: a time in seconds is negative ($v)"}
    }
    return $d
}

# rp::stale -- what changed since the run of result D: the code files whose git blob differs now (below
#   ROOT), and the kit's layout under PDK when its blob differs. An empty list: nothing changed.
proc rp::stale {root pdk d} {
    set changed {}
    set now [blobs $root [dict keys [dict get $d code]]]
    dict for {f b} [dict get $d code] {
        if {[dict get $now $f] ne $b} {lappend changed $f}
    }
    set lay [file join $pdk [dict get $d layout file]]
    if {![file isfile $lay] || [catch {exec git hash-object $lay} h] || $h ne [dict get $d layout blob]} {
        lappend changed "\$PDK_ROOT/[dict get $d layout file]"
    }
    return $changed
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

# rp::ratio -- a / b to DEC decimals (as text), "-" when b is 0.
proc rp::ratio {a b {dec 2}} {
    if {$b == 0} {return "-"}
    return [format %.${dec}f [expr {double($a) / $b}]]
}

# rp::worse -- a shortfall line when A is larger than B as printed (DEC decimals), else "".
proc rp::worse {name a b unit dec} {
    set ra [format %.${dec}f $a]; set rb [format %.${dec}f $b]
    if {$ra <= $rb} {return ""}
    return [format "- %s: %s against %s (%+.${dec}f %s)" $name [fmt $a $unit $dec] [fmt $b $unit $dec] [expr {$ra - $rb}] $unit]
}

proc rp::main {argv} {
    variable ::root
    variable rows; variable fairrows; variable taurow; variable taunote
    set cell [lindex $argv 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error "usage: tclsh flow/8_report.tcl CELL \[-lib FILE\] \[-kitlib FILE\] \[-kitcell NAME\] \[-fair FILE\] \[-out FILE\] \[-unmet FILE\]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    set pdk [file normalize $::env(PDK_ROOT)]
    set opt [dict create -lib [file join $root views ${cell}__tt_025C_1v80.lib] \
        -kitlib [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        -kitcell sky130_fd_sc_hd__dfxtp_1 -fair "" -out [file join $root reports $cell.md] -unmet ""]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opt $k]} {error "unknown option $k"}
        dict set opt $k $v
    }
    set libf [dict get $opt -lib]; set kitf [dict get $opt -kitlib]; set kc [dict get $opt -kitcell]
    set ks [string map {sky130_fd_sc_hd__ {}} $kc]
    set fairf [dict get $opt -fair]
    if {$fairf eq ""} {set fairf [file join $root reports fair_${cell}_tt.dict]}
    set own [read_cell $libf $cell]
    set kit [read_cell $kitf $kc]
    set pt [points $own $cell]
    set a [figures $own $cell $pt]
    set b [figures $kit $kc $pt]
    # The same bench: both cells from the committed result file of one run.
    set fair [read_fair $fairf $cell $kc]
    set fp [dict get $fair points]
    set fa [derived [dict get $fair figures $cell]]
    set fk [derived [dict get $fair figures $kc]]
    set changed [stale $root $pdk $fair]
    set run [format "`%s` at commit %s, corner %s (models %s, %s C, %s V)" [dict get $fair command] \
        [dict get $fair commit] [dict get $fair corner] [dict get $fair model] [dict get $fair temp] [dict get $fair vdd]]
    set fairname reports/[file tail $fairf]

    set com [git_commit $root $libf]
    set L {}
    lappend L "# $cell beside the kit's $ks at tt (25 C, 1.80 V)" ""
    lappend L "Generated by \`make report\` (\`tclsh flow/8_report.tcl $cell\`). The first table reads the committed Liberty"
    lappend L "views/[file tail $libf] (written by \`ebb::sim $cell\`, \`make char\`, on the Magic RC netlist; last"
    lappend L "changed in commit $com) and the kit's [file tail $kitf] (cell $kc). The second table reads only the"
    lappend L "committed result file $fairname of one run of \`make report-fair\`, which put both cells through the"
    lappend L "same extraction and the same bench. Corner tt: models tt, 25 C, 1.80 V."
    lappend L ""
    lappend L "## $cell beside the kit's Liberty"
    lappend L ""
    lappend L "The kit's figures in this first table come from the kit's own characterisation, not from this project's"
    lappend L "bench, so part of any difference may be the bench's, not the cell's; and $cell's committed Liberty may be"
    lappend L "older than its layout. Both cells are read at the same points of $cell's tables; the kit's tables are"
    lappend L "interpolated bilinearly between their points (exact where a point is one of the kit's own):"
    lappend L [format "CLK slew %g ns and Q load %g pF (CLK-to-Q); CLK slew %g ns and D slew %g ns (setup, hold);" \
        [dict get $pt clk_slew] [dict get $pt load] [dict get $pt con_clk_slew] [dict get $pt con_d_slew]]
    lappend L [format "CLK slew %g ns (clock energy)." [dict get $pt pwr_slew]]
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

    set sc [dict get $fair seconds $cell]; set sk [dict get $fair seconds $kc]
    lappend L "" "## $cell beside the kit's $ks through the same extraction and the same bench"
    lappend L ""
    set par [expr {[dict get $fair jobs] == 2 ? "the two characterisations at once" : "one characterisation after the other"}]
    lappend L "Both columns come from one run, $run"
    lappend L "($par, [format %.0f [dict get $fair seconds total]] s in all): $cell drawn by \`ebb::cell\` (flow/1_cell.tcl)"
    lappend L "from the sources of that commit into the run folder ([format %.1f [dict get $sc build]] s), the kit's $ks copied"
    lappend L "read-only from \$PDK_ROOT/[dict get $fair layout file]; each extracted by"
    lappend L "\`ebb::extract -rc\` ($cell [format %.1f [dict get $sc extract]] s, $ks [format %.1f [dict get $sk extract]] s),\
        its RC netlist judged by checks/rc.tcl, and characterised"
    lappend L "by \`ebb::sim\` at tt with its default settings ($cell [format %.0f [dict get $sc char]] s,\
        $ks [format %.0f [dict get $sk char]] s, one ngspice thread each). The figures"
    lappend L "are kept in $fairname, from which \`make report\` builds this table; CI does not re-run"
    lappend L "\`make report-fair\`, it only reads that file."
    if {[llength $changed]} {
        lappend L "STALE: changed since that run: [join $changed {, }]. Re-run \`make report-fair\`."
    } else {
        lappend L "The code that made these figures ([dict size [dict get $fair code]] files, rp::codefiles in flow/8_report.tcl)\
            and the kit's layout are the same now as in that run (same git blobs)."
    }
    lappend L ""
    lappend L [format "Points: CLK-to-Q and Q transition (20-80 %%) at CLK slew %g ns and Q load %g pF; setup and hold at CLK slew %g ns" \
        [dict get $fp clk_slew] [dict get $fp load] [dict get $fp con_clk_slew]]
    lappend L [format "and D slew %g ns; clock energy at CLK slew %g ns. Area: each layout's FIXED_BBOX ($cell %.2f x 5.44 um double height," \
        [dict get $fp con_d_slew] [dict get $fp pwr_slew] [expr {[dict get $fa area] / 5.44}]]
    lappend L [format "the kit's %.2f x 2.72 um single height). \"Greater setup + greater CLK-to-Q\" is the greater of setup D rising" \
        [expr {[dict get $fk area] / 2.72}]]
    lappend L "and D falling (at the setup point) plus the greater of CLK-to-Q Q rising and Q falling (at the CLK-to-Q point)."
    lappend L "Targets are issue 5's; a target is judged on the unrounded figures. Hold figures are negative: their ratio is"
    lappend L "printed but the hold target compares the figures themselves (the greater of D rising and D falling)."
    lappend L "" "| figure | $cell | $ks | $cell / $ks | target | met |" "|---|---:|---:|---:|---|---|"
    set notmet {}
    foreach {k name unit scale dec target} $fairrows {
        set va [expr {[dict get $fa $k] * $scale}]
        set vb [expr {[dict get $fk $k] * $scale}]
        set r [ratio $va $vb 3]
        if {$target eq ""} {
            set verdict "-"
        } else {
            set verdict [judge $target [dict get $fa $k] [dict get $fk $k]]
        }
        lappend L "| $name | [fmt $va $unit $dec] | [fmt $vb $unit $dec] | $r | [target_text $target] | $verdict |"
        if {$verdict eq "not met"} {
            set why [format "%s against %s" [fmt $va $unit $dec] [fmt $vb $unit $dec]]
            if {[lindex $target 0] eq "ratio"} {
                append why ", ratio $r, target [target_text $target]"
            } else {
                append why [format " (%+.${dec}f %s), ratio %s, target %s" [expr {$va - $vb}] $unit $r [target_text $target]]
            }
            lappend notmet [list $name $why]
        }
    }
    lappend L "| $taurow | not measured | not measured | - | at most the kit's | $taunote |"
    lappend L "" "Targets not met (also on the unmet list, unmet/report.txt):" ""
    foreach n $notmet {lappend L "- [lindex $n 0]: [lindex $n 1]"}
    lappend L "- $taurow: $taunote; target at most the kit's $ks's tau, both cells measured by ebb::meta in one run."
    lappend L ""

    set U {}
    lappend U "# unmet/report.txt -- part report (make report-fair, make report, reports/$cell.md): the targets of issue 5"
    lappend U "# that $cell does not meet beside the kit's $ks on the same extraction and bench, and tau."
    lappend U "# Written by \`make report\` (flow/8_report.tcl -unmet) from $fairname; do not edit by hand."
    lappend U "# Format: <item> | <reason>. Printed by checks/unmet.tcl; these items do not fail CI."
    set pre "$cell against $ks on the same bench at tt:"
    foreach n $notmet {
        lappend U "$pre [lindex $n 0] | [lindex $n 1]; not met in the run $run, $fairname"
    }
    lappend U "$pre $taurow | $taunote; target at most the kit's $ks's tau, both cells measured by ebb::meta in one run;\
        the run $run measured no tau"
    if {[llength $changed]} {
        lappend U "$pre figures stale | changed since the run $run: [join $changed {, }]; re-run make report-fair"
    }

    set out [dict get $opt -out]
    set uf [dict get $opt -unmet]
    set fh [open $out.tmp w]; puts -nonewline $fh [join $L \n]; close $fh
    if {$uf ne ""} {
        set fh [open $uf.tmp w]; puts $fh [join $U \n]; close $fh
        file rename -force $uf.tmp $uf
        puts "8_report: wrote $uf"
    }
    file rename -force $out.tmp $out
    puts "8_report: wrote $out"
}

if {[info exists ::rp::library_only]} return
if {[catch {rp::main $argv} e]} {
    puts stderr "8_report: $e"
    exit 1
}

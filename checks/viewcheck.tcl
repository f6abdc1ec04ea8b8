#!/usr/bin/env tclsh
# viewcheck.tcl -- verdicts of sign-off gate 5 (view checks) of ebb-scan.
#
# Each sub-command prints one line per item it judged and a final line `PASS` or `FAIL: reason`;
# it exits 0 only on PASS. A missing, empty or unparsed input is FAIL, never a pass.
#
#   tclsh checks/viewcheck.tcl lef    COMMITTED.lef REGENERATED.lef
#       The committed LEF equals the regenerated one byte for byte.
#   tclsh checks/viewcheck.tcl lib    COMMITTED.lib REGENERATED.lib
#       Every entry of the committed Liberty (each attribute and each number of each table), paired with
#       the regenerated one by its group path, lies within 1 % of it, or within 0.5 ps for time values,
#       whichever is larger (the ebb-scan specification, paragraph "CI must run this check"). An entry in
#       one file and not the other, a string that differs, or a count of numbers that differs FAILS.
#   tclsh checks/viewcheck.tcl pins   CELL.lef PINS.txt
#       Each PORT rectangle of each pin of the LEF lies on a same-named pin shape of the layout. PINS.txt is
#       the dump of the layout's GDS written by checks/gdspins.py (KLayout): lines
#       `SHAPE <pin name> <LEF layer> x1 y1 x2 y2` in um, then `END`.
#   tclsh checks/viewcheck.tcl file   COMMITTED REGENERATED
#       Two files are equal byte for byte (site LEF, CDL, Verilog); both must exist and not be empty.
#   tclsh checks/viewcheck.tcl bench  LIB.lib BENCH.txt CELL
#       Compares Liberty entries of CELL with the figures of the independent bench (tests/bench/bench.tcl),
#       as written by flow/8_viewcheck.tcl; the tolerances are vc::tol; see vc::bench_check.
#
# The procedures are also used by tests (source this file; nothing runs when it is sourced).

namespace eval vc {
    # Liberty attributes whose values are times (beside the tables below).
    variable time_attrs {max_transition min_transition default_max_transition min_pulse_width_high
        min_pulse_width_low min_period}
    # Table groups whose values are times.
    variable time_tables {cell_rise cell_fall rise_transition fall_transition rise_constraint
        fall_constraint retaining_rise retaining_fall}
    # Template variables that are times.
    variable time_vars {input_net_transition related_pin_transition constrained_pin_transition
        input_transition_time output_net_transition}
    # Attributes that name an unnamed group (timing, internal_power, leakage_power, ...).
    variable key_attrs {related_pin related_pg_pin related_output_pin timing_type when}
}

# ---------------------------------------------------------------------------------------------------
# Liberty reader

# vc::lib_tokens -- tokens of a Liberty text: list of {kind text line}; kind is w (word), s (string),
# or p (one of ( ) { } : ; ,). Raises an error on a character it does not understand.
proc vc::lib_tokens {text} {
    # Comments and line continuations.
    regsub -all {/\*.*?\*/} $text { } text
    if {[string first "/*" $text] >= 0} {error "unterminated comment"}
    regsub -all {\\[ \t]*\r?\n} $text { } text
    set toks {}
    set i 0; set n [string length $text]; set line 1
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} {incr line; incr i; continue}
        if {[string is space $c]} {incr i; continue}
        if {[string first $c "(){}:;,"] >= 0} {lappend toks [list p $c $line]; incr i; continue}
        if {$c eq "\""} {
            set j [string first "\"" $text [expr {$i + 1}]]
            if {$j < 0} {error "line $line: unterminated string"}
            set s [string range $text [expr {$i + 1}] [expr {$j - 1}]]
            incr line [regexp -all {\n} $s]
            lappend toks [list s $s $line]
            set i [expr {$j + 1}]
            continue
        }
        if {[regexp -start $i -indices {\A[A-Za-z0-9_.+\-!&|*^'\[\]<>=/$%@~?]+} $text m]} {
            lassign $m a b
            lappend toks [list w [string range $text $a $b] $line]
            set i [expr {$b + 1}]
            continue
        }
        error "line $line: character '$c' not understood"
    }
    return $toks
}

# vc::lib_parse_text -- parse a Liberty text into a tree.
#   This reader is kept apart from the characteriser's own (ebb::lib_::parse in lib/ebb/liberty.tcl) on
#   purpose: the view check judges the Liberty that that code writes, so it does not read it with that code.
#   result: list of statements; each is {attr NAME VALUE LINE} (simple), {cattr NAME ARGS LINE} (complex),
#   or {group TYPE ARGS BODY LINE}. ARGS is a list of {kind text}.
proc vc::lib_parse_text {text} {
    set toks [lib_tokens $text]
    set pos 0
    set body [lib_parse_body $toks pos 1]
    if {$pos != [llength $toks]} {error "text after the end of the top group"}
    return $body
}

proc vc::lib_peek {toks pos} {
    if {$pos >= [llength $toks]} {return {eof {} ?}}
    return [lindex $toks $pos]
}

proc vc::lib_parse_body {toks posvar top} {
    upvar $posvar pos
    set out {}
    while 1 {
        lassign [lib_peek $toks $pos] k t line
        if {$k eq "eof"} {
            if {$top} {return $out}
            error "end of file inside a group"
        }
        if {$k eq "p" && $t eq "\}"} {
            if {$top} {error "line $line: '\}' with no open group"}
            incr pos
            return $out
        }
        if {$k eq "p" && $t eq ";"} {incr pos; continue}
        if {$k ne "w"} {error "line $line: expected a name, found '$t'"}
        set name $t
        incr pos
        lassign [lib_peek $toks $pos] k t line2
        if {$k eq "p" && $t eq ":"} {
            incr pos
            set val {}
            while 1 {
                lassign [lib_peek $toks $pos] k t l3
                if {$k eq "eof"} {error "line $line: end of file in attribute $name"}
                if {$k eq "p" && $t eq ";"} {incr pos; break}
                if {$k eq "p"} {error "line $l3: attribute $name: '$t' where ';' was expected"}
                lappend val $t
                incr pos
            }
            if {![llength $val]} {error "line $line: attribute $name has no value"}
            lappend out [list attr $name [join $val { }] $line]
        } elseif {$k eq "p" && $t eq "("} {
            incr pos
            set args {}
            set expect_arg 1
            while 1 {
                lassign [lib_peek $toks $pos] k t l3
                if {$k eq "eof"} {error "line $line: end of file in $name (...)"}
                incr pos
                if {$k eq "p" && $t eq ")"} break
                if {$k eq "p" && $t eq ","} {set expect_arg 1; continue}
                if {$k eq "p"} {error "line $l3: '$t' inside $name (...)"}
                if {!$expect_arg} {
                    # Words separated by spaces inside an argument (rare): join them.
                    lset args end 1 "[lindex $args end 1] $t"
                    continue
                }
                lappend args [list $k $t]
                set expect_arg 0
            }
            lassign [lib_peek $toks $pos] k t l3
            if {$k eq "p" && $t eq "\{"} {
                incr pos
                set b [lib_parse_body $toks pos 0]
                lappend out [list group $name $args $b $line]
            } elseif {$k eq "p" && $t eq ";"} {
                incr pos
                lappend out [list cattr $name $args $line]
            } else {
                error "line $line: $name (...) is followed by '$t', not '\{' or ';'"
            }
        } else {
            error "line $line: name $name is followed by '$t'"
        }
    }
}

# vc::lib_read -- read a Liberty file. Raises an error (with the file name) if it is missing, empty or
# cannot be parsed, or has no library group with at least one cell.
proc vc::lib_read {file} {
    if {![file exists $file]} {error "$file: missing"}
    if {[file size $file] == 0} {error "$file: empty"}
    set fh [open $file]; set text [read $fh]; close $fh
    if {[catch {lib_parse_text $text} tree]} {error "$file: $tree"}
    if {[llength $tree] != 1 || [lindex $tree 0 0] ne "group" || [lindex $tree 0 1] ne "library"} {
        error "$file: not one library group"
    }
    set ncell 0
    foreach st [lindex $tree 0 3] {
        if {[lindex $st 0] eq "group" && [lindex $st 1] eq "cell"} {incr ncell}
    }
    if {$ncell == 0} {error "$file: library has no cell group"}
    return $tree
}

# vc::lib_argtext -- the text of a group's or attribute's arguments, joined by commas.
proc vc::lib_argtext {args} {
    set l {}
    foreach a [lindex $args 0] {lappend l [lindex $a 1]}
    return [join $l ,]
}

# vc::lib_templates -- dict template name -> list of variable names (variable_1, variable_2, ...).
proc vc::lib_templates {tree} {
    set d [dict create]
    foreach st [lindex $tree 0 3] {
        lassign $st kind name args body
        if {$kind ne "group" || ![string match *_template $name]} continue
        set vars {}
        foreach a $body {
            if {[lindex $a 0] eq "attr" && [regexp {^variable_(\d)$} [lindex $a 1] - k]} {
                lset vars [expr {$k - 1}] {}
                lset vars [expr {$k - 1}] [string trim [lindex $a 2] \"]
            }
        }
        dict set d [lib_argtext $args] $vars
    }
    return $d
}

# vc::lib_time_unit -- the library's time unit in ps (e.g. 1000 for "1ns"). Error if missing or unknown.
proc vc::lib_time_unit {tree} {
    foreach st [lindex $tree 0 3] {
        if {[lindex $st 0] eq "attr" && [lindex $st 1] eq "time_unit"} {
            set v [string trim [lindex $st 2] \"]
            if {![regexp {^(1|10|100)(ps|ns)$} $v - n u]} {error "time_unit '$v' not understood"}
            return [expr {$n * ($u eq "ns" ? 1000.0 : 1.0)}]
        }
    }
    error "no time_unit"
}

# vc::lib_flatten -- every entry of a Liberty tree.
#   result: dict key -> {kind values time} where key is the group path plus the attribute name,
#   kind is attr or cattr, values is a list of arguments each a list of items (numbers or strings),
#   and time is 1 when the values are times (see the namespace variables).
proc vc::lib_flatten {tree} {
    set tpl [lib_templates $tree]
    set out [dict create]
    lib_flatten_group [lindex $tree 0] "" $tpl out {}
    return $out
}

proc vc::lib_group_key {st} {
    variable key_attrs
    lassign $st - type args body
    set a [lib_argtext $args]
    if {$a ne ""} {return "$type\($a\)"}
    set kv {}
    foreach b $body {
        if {[lindex $b 0] eq "attr" && [lindex $b 1] in $key_attrs} {
            lappend kv "[lindex $b 1]=[string trim [lindex $b 2] \"]"
        }
    }
    return "$type\([join [lsort $kv] ,]\)"
}

proc vc::lib_flatten_group {st prefix tpl outvar vars {key ""}} {
    upvar $outvar out
    variable time_attrs; variable time_tables; variable time_vars
    lassign $st - type args body
    if {$key eq ""} {set key [lib_group_key $st]}
    set path "$prefix/$key"
    # Template variables of a table group (its one argument names a template).
    if {[llength $args] == 1 && [dict exists $tpl [lib_argtext $args]]} {
        set vars [dict get $tpl [lib_argtext $args]]
    }
    set seen [dict create]
    foreach b $body {
        set kind [lindex $b 0]
        if {$kind eq "group"} {
            # Siblings with the same key are numbered in file order: name, name#2, ...
            set k [lib_group_key $b]
            set n [expr {[dict exists $seen g:$k] ? [dict get $seen g:$k] + 1 : 1}]
            dict set seen g:$k $n
            lib_flatten_group $b $path $tpl out $vars [expr {$n > 1 ? "$k#$n" : $k}]
            continue
        }
        lassign $b kind name val
        set n [expr {[dict exists $seen a:$name] ? [dict get $seen a:$name] + 1 : 1}]
        dict set seen a:$name $n
        set key "$path/$name[expr {$n > 1 ? "#$n" : ""}]"
        set time 0
        if {$kind eq "attr"} {
            set values [list [list [string trim $val \"]]]
            if {$name in $time_attrs} {set time 1}
        } else {
            set values {}
            foreach a $val {
                lassign $a ak at
                if {$ak eq "s" && [regexp {^[\s0-9eE.+\-,]+$} $at]} {
                    set items {}
                    foreach it [split $at ,] {lappend items [string trim $it]}
                    lappend values $items
                } else {
                    lappend values [list $at]
                }
            }
            if {$name eq "values" && $type in $time_tables} {set time 1}
            if {[regexp {^index_(\d)$} $name - k]} {
                set v [lindex $vars [expr {$k - 1}]]
                if {$v eq ""} {
                    error "$path: $name has no template variable (template [lib_argtext $args])"
                }
                if {$v in $time_vars} {set time 1}
            }
        }
        dict set out $key [list $kind $values $time]
    }
    # The group itself is an entry (so that a group with no attributes still pairs).
    dict set out "$path/" [list group {} 0]
}

# vc::isnum -- 1 if s is a number Tcl reads as double.
proc vc::isnum {s} {
    return [expr {[string is double -strict $s]}]
}

# vc::within -- 1 if c lies within the tolerance of r: max(rel*|r|, abs) (abs 0 for non-times).
proc vc::within {c r rel abs} {
    set lim [expr {max($rel * abs($r), $abs)}]
    # A relative slack of 1e-9 absorbs the rounding of the decimal text.
    return [expr {abs($c - $r) <= $lim * (1 + 1e-9) + 1e-15}]
}

# vc::lib_compare -- compare two flattened Liberty dicts.
#   tps: the time tolerance in the library's time unit. Returns {nchecked failures}, failures a list of lines.
proc vc::lib_compare {com reg tabs {rel 0.01}} {
    set fails {}
    set nchk 0
    foreach k [lsort [dict keys $reg]] {
        if {![dict exists $com $k]} {lappend fails "missing in committed: $k"; continue}
    }
    foreach k [lsort [dict keys $com]] {
        if {![dict exists $reg $k]} {lappend fails "extra in committed (not regenerated): $k"; continue}
        lassign [dict get $com $k] ck cv ct
        lassign [dict get $reg $k] rk rv rt
        if {$ck ne $rk} {lappend fails "$k: kind $ck against $rk"; continue}
        if {[llength $cv] != [llength $rv]} {
            lappend fails "$k: [llength $cv] arguments against [llength $rv]"; continue
        }
        set abs [expr {($ct || $rt) ? $tabs : 0.0}]
        set bad {}
        foreach ca $cv ra $rv {
            if {[llength $ca] != [llength $ra]} {set bad "[llength $ca] numbers against [llength $ra]"; break}
            foreach c $ca r $ra {
                incr nchk
                if {[isnum $c] && [isnum $r]} {
                    if {![within $c $r $rel $abs]} {lappend bad "$c against $r"}
                } elseif {$c ne $r} {
                    lappend bad "'$c' against '$r'"
                }
            }
        }
        if {[llength $bad]} {
            lappend fails "$k: [join [lrange $bad 0 3] {; }][expr {[llength $bad] > 4 ? " (and [expr {[llength $bad] - 4}] more)" : ""}]"
        }
    }
    return [list $nchk $fails]
}

# ---------------------------------------------------------------------------------------------------
# LEF reader (the subset Magic writes)

# vc::lef_read -- pins and their port rectangles of the one MACRO in a LEF file.
#   result: dict with macro, size {w h}, pins: dict name -> list of {layer x1 y1 x2 y2}, obs: list.
proc vc::lef_read {file} {
    if {![file exists $file]} {error "$file: missing"}
    if {[file size $file] == 0} {error "$file: empty"}
    set fh [open $file]; set text [read $fh]; close $fh
    set macro ""; set pins [dict create]; set pin ""; set layer ""; set inport 0; set inobs 0
    set size {}; set ended 0; set obs {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set w [regexp -all -inline {[^\s;]+} $line]
        if {![llength $w]} continue
        set k [lindex $w 0]
        if {$k eq "#"} continue
        if {$macro eq ""} {
            if {$k eq "MACRO"} {set macro [lindex $w 1]}
            continue
        }
        if {$ended} {
            if {$k eq "END" && [lindex $w 1] eq "LIBRARY"} {set ended 2}
            continue
        }
        switch -- $k {
            SIZE {set size [list [lindex $w 1] [lindex $w 3]]}
            PIN {set pin [lindex $w 1]; dict set pins $pin {}}
            PORT {if {$pin eq ""} {error "$file:$ln: PORT outside a PIN"}; set inport 1}
            OBS {set inobs 1}
            LAYER {set layer [lindex $w 1]}
            RECT {
                if {[llength $w] != 5} {error "$file:$ln: RECT not understood: $line"}
                foreach v [lrange $w 1 4] {if {![isnum $v]} {error "$file:$ln: RECT not understood: $line"}}
                if {$inport} {
                    dict lappend pins $pin [list $layer {*}[lrange $w 1 4]]
                } elseif {$inobs} {
                    lappend obs [list $layer {*}[lrange $w 1 4]]
                } else {
                    error "$file:$ln: RECT outside PORT and OBS"
                }
            }
            POLYGON {error "$file:$ln: POLYGON is not handled"}
            END {
                set a [lindex $w 1]
                if {$a eq ""} {
                    if {$inport} {set inport 0} elseif {$inobs} {set inobs 0} else {error "$file:$ln: stray END"}
                } elseif {$a eq $pin} {set pin ""} elseif {$a eq $macro} {set ended 1}
            }
        }
    }
    if {$macro eq ""} {error "$file: no MACRO"}
    if {$ended != 2} {error "$file: MACRO $macro or the library does not end (truncated?)"}
    if {![dict size $pins]} {error "$file: MACRO $macro has no PIN"}
    return [dict create macro $macro size $size pins $pins obs $obs]
}

# vc::pins_read -- the layout pin dump of checks/gdspins.py: list of {name layer x1 y1 x2 y2}.
proc vc::pins_read {file} {
    if {![file exists $file]} {error "$file: missing"}
    set fh [open $file]; set text [read $fh]; close $fh
    set res {}; set ended 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -- [lindex $w 0] {
            SHAPE {
                if {[llength $w] != 7} {error "$file: line not understood: $line"}
                foreach v [lrange $w 3 6] {if {![isnum $v]} {error "$file: line not understood: $line"}}
                lappend res [lrange $w 1 end]
            }
            END {set ended 1}
            default {error "$file: line not understood: $line"}
        }
    }
    if {!$ended} {error "$file: no END line (truncated?)"}
    return $res
}

# vc::covered -- 1 if rectangle r {x1 y1 x2 y2} is covered by the union of rectangles rs.
# Coordinates are rounded to 1 nm (the layouts are on a 5 nm grid).
proc vc::covered {r rs} {
    lassign [lmap v $r {expr {round($v * 1000)}}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {return 0}
    set cl {}
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    foreach s $rs {
        lassign [lmap v $s {expr {round($v * 1000)}}] a b c d
        if {$c <= $x1 || $a >= $x2 || $d <= $y1 || $b >= $y2} continue
        lappend cl [list $a $b $c $d]
        foreach v [list $a $c] {if {$v > $x1 && $v < $x2} {lappend xs $v}}
        foreach v [list $b $d] {if {$v > $y1 && $v < $y2} {lappend ys $v}}
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            set in 0
            foreach s $cl {
                lassign $s a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} {set in 1; break}
            }
            if {!$in} {return 0}
        }
    }
    return 1
}

# vc::pins_check -- LEF pins against layout pins. Returns {lines fails}.
proc vc::pins_check {lef shapes} {
    set lines {}; set fails 0
    dict for {pin rects} [dict get $lef pins] {
        if {![llength $rects]} {lappend lines "FAIL pin $pin: no PORT rectangle"; incr fails; continue}
        foreach r $rects {
            lassign $r layer x1 y1 x2 y2
            set same {}
            foreach s $shapes {
                lassign $s n l a b c d
                if {$n eq $pin && $l eq $layer} {lappend same [list $a $b $c $d]}
            }
            if {![llength $same]} {
                lappend lines "FAIL pin $pin $layer ($x1 $y1 $x2 $y2): the layout has no $pin pin shape on $layer"
                incr fails
            } elseif {![covered [list $x1 $y1 $x2 $y2] $same]} {
                lappend lines "FAIL pin $pin $layer ($x1 $y1 $x2 $y2): not on a $pin pin shape of the layout"
                incr fails
            } else {
                lappend lines "ok   pin $pin $layer ($x1 $y1 $x2 $y2)"
            }
        }
    }
    return [list $lines $fails]
}

# ---------------------------------------------------------------------------------------------------
# Liberty against the independent bench

namespace eval vc {
    # Tolerances of the bench comparison: {relative absolute_ps}; a figure passes when
    # |liberty - bench| <= max(relative * |bench|, absolute) (absolute in ps for times, 0 otherwise).
    # arc: the ebb-scan specification's limit for one re-simulated arc (paragraph "CI must run this check").
    # The others are this gate's own, set to catch a factor of 2, a swapped edge or sense, and min for
    # max (tests/indep.test builds those variants from the committed Liberty and shows that they fail).
    # Each was set from a run of the bench against ebb::sim on the same RC netlist (dff_1, tt), where the
    # two agreed within: delays and transitions 1 %, setup and hold 1 ps, pin capacitance 5 %, CLK
    # internal energy 0.1 %, leakage per state 8 % and their mean 1.5 %; and so that the variants fail:
    # table 5 % (cell_rise and cell_fall differ by 9 % to 17 %), power 2 % (CLK rise and fall energy
    # differ by under 3 %), leakage_mean 3 % (the least and greatest states lie 7 % from the mean).
    variable tol [dict create arc {0.05 2.0} table {0.05 2.0} constraint {0.15 5.0} capacitance {0.10 0} \
        power {0.02 0} qpower {0.10 0} leakage {0.10 0} leakage_mean {0.03 0}]
}

# vc::idx_eq -- 1 if two index values are equal to 1e-6 relative.
proc vc::idx_eq {a b} {
    return [expr {[isnum $a] && [isnum $b] && abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-12)}]
}

# vc::find1 -- the one key of a flattened Liberty matching a glob pattern; error if none or several.
proc vc::find1 {flat pat} {
    set ks [lsearch -all -inline -glob [dict keys $flat] $pat]
    if {[llength $ks] != 1} {error "[llength $ks] Liberty entries match $pat"}
    return [lindex $ks 0]
}

# vc::table_at -- value of a table entry key (…/values) at i (and j), after checking the index values.
proc vc::table_at {flat key i j x1 x2} {
    set base [string range $key 0 end-6]
    set vals [lindex [dict get $flat $key] 1]
    set ix1 [lindex [dict get $flat ${base}index_1] 1 0]
    if {![idx_eq [lindex $ix1 $i] $x1]} {error "$base: index_1\[$i\] is [lindex $ix1 $i], the bench ran at $x1"}
    if {$j eq ""} {
        if {[llength $vals] == 1} {return [lindex $vals 0 $i]}
        return [lindex $vals $i 0]
    }
    set ix2 [lindex [dict get $flat ${base}index_2] 1 0]
    if {![idx_eq [lindex $ix2 $j] $x2]} {error "$base: index_2\[$j\] is [lindex $ix2 $j], the bench ran at $x2"}
    set v [lindex $vals $i $j]
    if {$v eq ""} {error "$base: no value at \[$i $j\]"}
    return $v
}

# vc::judge -- one comparison line and its verdict (1 = pass).
proc vc::judge {what lib bench kind tunit} {
    variable tol
    lassign [dict get $tol $kind] rel absps
    set abs [expr {$tunit eq "" ? 0.0 : $absps / $tunit}]
    set ok [within $lib $bench $rel $abs]
    set dev [expr {$bench != 0 ? 100.0 * ($lib - $bench) / abs($bench) : ($lib == 0 ? 0 : 1e9)}]
    set lim [expr {$abs > 0 ? [format "%g %% or %g ps" [expr {100 * $rel}] $absps] : [format "%g %%" [expr {100 * $rel}]]}]
    return [list $ok [format "%-4s %-58s liberty %-11.5g bench %-11.5g %+7.1f %% (limit %s)" \
        [expr {$ok ? "ok" : "FAIL"}] $what $lib $bench $dev $lim]]
}

# vc::bench_check -- compare a Liberty tree with a bench file of flow/8_viewcheck.tcl. Returns {lines fails}.
proc vc::bench_check {tree file cell} {
    if {![file exists $file]} {error "$file: missing"}
    set fh [open $file]; set text [read $fh]; close $fh
    set flat [lib_flatten $tree]
    set tu [lib_time_unit $tree]
    set lines {}; set fails 0; set ended 0; set narc 0
    set q "/library(*)/cell($cell)"
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "#"} continue
        if {$ended} {error "$file: text after END"}
        set res {}
        switch -- [lindex $w 0] {
            arc - table {
                lassign $w kind t i j x1 x2 v
                if {[llength $w] != 7} {error "$file: line not understood: $line"}
                set tk [find1 $flat "$q/pin(Q)/timing(*timing_type=rising_edge*)/$t\(*)/values"]
                set lv [table_at $flat $tk $i $j $x1 $x2]
                lappend res [judge "Q $t \[$i,$j\] ($x1, $x2)" $lv $v $kind $tu]
                if {$kind eq "arc"} {incr narc}
            }
            constraint {
                lassign $w - tt t i j x1 x2 v r
                if {[llength $w] != 9} {error "$file: line not understood: $line"}
                set tk [find1 $flat "$q/pin(D)/timing(*timing_type=$tt*)/$t\(*)/values"]
                set lv [table_at $flat $tk $i $j $x1 $x2]
                # The bench's search resolution widens the absolute limit.
                variable tol
                set keep $tol
                lassign [dict get $tol constraint] rel absps
                dict set tol constraint [list $rel [expr {$absps + $r * $tu}]]
                lappend res [judge "D $tt $t \[$i,$j\] ($x1, $x2)" $lv $v constraint $tu]
                set tol $keep
            }
            capacitance {
                lassign $w - pin r f
                if {[llength $w] != 4} {error "$file: line not understood: $line"}
                find1 $flat "$q/pin($pin)/capacitance"
                foreach a {rise_capacitance fall_capacitance capacitance} b [list $r $f [expr {($r + $f) / 2}]] {
                    set ks [lsearch -all -inline -glob [dict keys $flat] "$q/pin($pin)/$a"]
                    if {![llength $ks]} continue
                    lappend res [judge "$pin $a" [lindex [dict get $flat [lindex $ks 0]] 1 0 0] $b capacitance ""]
                }
            }
            qpower {
                lassign $w - t i j x1 x2 v
                if {[llength $w] != 7} {error "$file: line not understood: $line"}
                set tk [find1 $flat "$q/pin(Q)/internal_power(*related_pin=CLK*)/$t\(*)/values"]
                set lv [table_at $flat $tk $i $j $x1 $x2]
                lappend res [judge "Q internal_power $t \[$i,$j\] ($x1, $x2)" $lv $v qpower ""]
            }
            power {
                lassign $w - pin t m x v
                if {[llength $w] != 6} {error "$file: line not understood: $line"}
                set tk [find1 $flat "$q/pin($pin)/internal_power(*)/$t\(*)/values"]
                set lv [table_at $flat $tk $m "" $x ""]
                lappend res [judge "$pin internal_power $t \[$m\] ($x)" $lv $v power ""]
            }
            leakage {
                lassign $w - when v
                if {[llength $w] != 3} {error "$file: line not understood: $line"}
                set tk [find1 $flat "$q/leakage_power(when=$when)/value"]
                lappend res [judge "leakage_power when $when" [lindex [dict get $flat $tk] 1 0 0] $v leakage ""]
            }
            leakage_mean {
                lassign $w - v
                set tk [find1 $flat "$q/cell_leakage_power"]
                lappend res [judge "cell_leakage_power (mean of the states)" [lindex [dict get $flat $tk] 1 0 0] $v leakage_mean ""]
            }
            END {set ended 1; continue}
            default {error "$file: line not understood: $line"}
        }
        foreach r $res {
            lassign $r ok l
            lappend lines $l
            if {!$ok} {incr fails}
        }
    }
    if {!$ended} {error "$file: no END line (the bench did not finish)"}
    if {$narc == 0} {error "$file: no arc figure"}
    # The CLK-to-Q arc is timed from the rising clock edge and may move Q either way.
    foreach k [lsearch -all -inline -glob [dict keys $flat] "$q/pin(Q)/timing(*)/timing_sense"] {
        set s [lindex [dict get $flat $k] 1 0 0]
        if {$s ne "non_unate"} {lappend lines "FAIL Q timing_sense is $s, not non_unate"; incr fails}
    }
    return [list $lines $fails]
}

# ---------------------------------------------------------------------------------------------------
# Main

proc vc::verdict {fails reason} {
    if {$fails} {puts "FAIL: $reason"; exit 1}
    puts PASS
    exit 0
}

proc vc::main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        lef {
            lassign [lrange $argv 1 end] com reg
            foreach f [list $com $reg] {
                if {$f eq "" || ![file exists $f]} {verdict 1 "LEF file '$f' is missing"}
                if {[file size $f] == 0} {verdict 1 "LEF file $f is empty"}
            }
            # Both must also read as complete LEF (a truncated pair would otherwise be equal).
            foreach f [list $com $reg] {
                if {[catch {lef_read $f} e]} {verdict 1 $e}
            }
            set fh [open $com rb]; set a [read $fh]; close $fh
            set fh [open $reg rb]; set b [read $fh]; close $fh
            if {$a ne $b} {
                set la [split $a \n]; set lb [split $b \n]
                for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
                    if {[lindex $la $i] ne [lindex $lb $i]} {
                        puts "line [expr {$i + 1}]: committed '[lindex $la $i]' regenerated '[lindex $lb $i]'"
                        break
                    }
                }
                verdict 1 "$com differs from $reg"
            }
            puts "ok   $com equals $reg ([string length $a] bytes)"
            verdict 0 ""
        }
        file {
            lassign [lrange $argv 1 end] com reg
            foreach f [list $com $reg] {
                if {$f eq "" || ![file exists $f]} {verdict 1 "file '$f' is missing"}
                if {[file size $f] == 0} {verdict 1 "file $f is empty"}
            }
            set fh [open $com rb]; set a [read $fh]; close $fh
            set fh [open $reg rb]; set b [read $fh]; close $fh
            if {$a ne $b} {verdict 1 "$com differs from $reg"}
            puts "ok   $com equals $reg ([string length $a] bytes)"
            verdict 0 ""
        }
        lib {
            lassign [lrange $argv 1 end] com reg
            if {[catch {
                set ct [lib_read $com]; set rt [lib_read $reg]
                set tu [lib_time_unit $rt]
                if {[lib_time_unit $ct] != $tu} {error "time units differ"}
                set cf [lib_flatten $ct]; set rf [lib_flatten $rt]
            } e]} {verdict 1 $e}
            lassign [lib_compare $cf $rf [expr {0.5 / $tu}]] n fails
            foreach f $fails {puts "FAIL $f"}
            puts "[dict size $cf] entries, $n values compared, [llength $fails] outside 1 % / 0.5 ps"
            if {$n == 0} {verdict 1 "no values compared"}
            verdict [llength $fails] "[llength $fails] Liberty entries of $com differ from $reg"
        }
        pins {
            lassign [lrange $argv 1 end] leff pinsf
            if {[catch {
                set lef [lef_read $leff]
                set shapes [pins_read $pinsf]
            } e]} {verdict 1 $e}
            lassign [pins_check $lef $shapes] lines fails
            foreach l $lines {puts $l}
            verdict $fails "$fails LEF pin rectangles are not on same-named layout pin shapes"
        }
        bench {
            lassign [lrange $argv 1 end] libf benchf cell
            if {[catch {
                set lt [lib_read $libf]
                set res [bench_check $lt $benchf $cell]
            } e]} {verdict 1 $e}
            lassign $res lines fails
            foreach l $lines {puts $l}
            if {![llength $lines]} {verdict 1 "no bench figure compared"}
            verdict $fails "$fails Liberty figures differ from the independent bench"
        }
        default {
            puts "usage: viewcheck.tcl lef|file|lib|pins|bench ..."
            verdict 1 "unknown sub-command '$cmd'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    vc::main $argv
}

# liberty.tcl -- Liberty writer, Liberty reader and Verilog-model writer of ebb-scan (part `char`).
#
#   ebb::lib_::write_liberty DICT FILE   Liberty of one corner from an ebb::sim dict (plus keys area, width)
#   ebb::lib_::parse_file FILE           parse a Liberty file into a tree (errors on any unparsed text)
#   ebb::lib_::check_file FILE           parse + sanity checks; error listing every problem
#   ebb::lib_::write_verilog CELL LIB V  Verilog model whose specify values are read from Liberty LIB
#
# Tree nodes: {group NAME ARGS BODY} | {simple NAME VALUE} | {complex NAME ARGS}; BODY is a list of nodes.

namespace eval ebb {}
namespace eval ebb::lib_ {}

# ---------------------------------------------------------------------------------------------
# Writer.

# ebb::lib_::lib_file_name -- CELL__<opcond>.lib
proc ebb::lib_::lib_file_name {cell d} {
    return "${cell}__[dict get $d opcond].lib"
}

proc ebb::lib_::num {x} {
    return [format %.7f $x]
}
proc ebb::lib_::qlist {xs} {
    set out {}
    foreach x $xs {lappend out [num $x]}
    return "\"[join $out {, }]\""
}
# values("r0c0, r0c1", "r1c0, r1c1") over several lines
proc ebb::lib_::values {m indent} {
    set rows {}
    foreach row $m {lappend rows [qlist $row]}
    return "values([join $rows ", \\\n$indent       "]);"
}

# ebb::lib_::table -- one 2-D table group text.
proc ebb::lib_::table {name tmpl i1 i2 m ind} {
    set s "$ind$name (\"$tmpl\") \{\n"
    append s "$ind    index_1([qlist $i1]);\n"
    if {$i2 ne ""} {append s "$ind    index_2([qlist $i2]);\n"}
    if {$i2 eq ""} {set m [list $m]}
    append s "$ind    [values $m "$ind    "]\n"
    append s "$ind\}\n"
    return $s
}

proc ebb::lib_::write_liberty {d file} {
    set cell [dict get $d cell]
    set cfg [dict get $d config]
    set oc [dict get $d opcond]
    set vdd [dict get $d vdd]
    set cs [dict get $cfg clk_slew]
    set ld [dict get $cfg load]
    set ccs [dict get $cfg con_clk_slew]
    set cds [dict get $cfg con_d_slew]
    foreach {nm xs} [list clk_slew $cs load $ld con_clk_slew $ccs con_d_slew $cds] {
        if {![llength $xs]} {error "write_liberty: index $nm is empty"}
        set prev -1e99
        foreach x $xs {
            if {![string is double -strict $x] || $x <= $prev || $x <= 0} {
                error "write_liberty: index $nm {$xs} is not a list of increasing positive numbers"
            }
            set prev $x
        }
    }
    set n1 [llength $cs]; set n2 [llength $ld]; set c1 [llength $ccs]; set c2 [llength $cds]
    set del "ebb_del_${n1}_${n2}"
    set con "ebb_con_${c1}_${c2}"
    set pin "ebb_pwr_in_${n1}"
    set pout "ebb_pwr_out_${n1}_${n2}"
    set pct [expr {round([dict get $cfg pushout] * 100)}]
    set s ""
    append s "/* $cell, corner [dict get $d corner] ($oc): written by ebb::sim (lib/ebb/sim.tcl, lib/ebb/liberty.tcl).\n"
    append s "   ngspice on [file tail [dict get $d netlist]], models sky130.lib.spice section [dict get $d model],\n"
    append s "   [dict get $d temp] C, VPWR = VPB = [format %.2f $vdd] V, one ngspice process, one thread.\n"
    append s "   Delays 50 % to 50 %; transitions 20-80 %, slew_derate_from_library 1.0 (inputs driven as linear\n"
    append s "   ramps of slew / 0.6 rail to rail).\n"
    append s "   Setup and hold: bisection of the D edge, [dict get $cfg steps] steps inside a bracket whose ends are\n"
    append s "   simulated first; the criterion is a CLK-to-Q pushout of $pct %: a D edge passes when Q reaches the\n"
    append s "   captured value no later than [format %.2f [expr {1 + [dict get $cfg pushout]}]] times the CLK-to-Q delay with D far from the\n"
    append s "   edge, and holds it; the value written is the passing end. Q load during these runs\n"
    append s "   [num [dict get $cfg con_load]] pF.\n"
    append s "   Internal energy: energy drawn from VPWR/VPB during the edge, in pJ. CLK: D constant and Q not\n"
    append s "   switching, the larger of D = 0 and D = 1. Q: the CLK rising edge at which Q switches, less half\n"
    append s "   of C(load) * VPWR^2 (leakage over the window not subtracted).\n"
    append s "   Pin capacitance: charge from the driving source over one edge / VPWR, at the smallest slew;\n"
    append s "   CLK the larger of D = 0 and D = 1; D with CLK low.\n"
    append s "   Leakage: supply current [expr {0.9 * [dict get $cfg leak_hold] / 1000.0}] us into each (CLK, D, Q) state; cell_leakage_power is the mean. */\n"
    append s "library (\"ebb_scan__$oc\") \{\n"
    append s "    technology(\"cmos\");\n"
    append s "    delay_model : \"table_lookup\";\n"
    append s "    bus_naming_style : \"%s\[%d\]\";\n"
    append s "    time_unit : \"1ns\";\n"
    append s "    voltage_unit : \"1V\";\n"
    append s "    leakage_power_unit : \"1nW\";\n"
    append s "    current_unit : \"1mA\";\n"
    append s "    pulling_resistance_unit : \"1kohm\";\n"
    append s "    capacitive_load_unit(1.0000000000, \"pf\");\n"
    append s "    revision : 1.0000000000;\n"
    append s "    default_cell_leakage_power : 0.0000000000;\n"
    append s "    default_fanout_load : 1.0000000000;\n"
    append s "    default_inout_pin_cap : 0.0000000000;\n"
    append s "    default_input_pin_cap : 0.0000000000;\n"
    append s "    default_output_pin_cap : 0.0000000000;\n"
    append s "    default_max_transition : 1.5000000000;\n"
    append s "    default_leakage_power_density : 0.0000000000;\n"
    append s "    default_operating_conditions : \"$oc\";\n"
    append s "    operating_conditions (\"$oc\") \{\n"
    append s "        voltage : [num $vdd];\n"
    append s "        process : [num [dict get $d process]];\n"
    append s "        temperature : [num [dict get $d temp]];\n"
    append s "        tree_type : \"balanced_tree\";\n"
    append s "    \}\n"
    append s "    input_threshold_pct_fall : 50.000000000;\n"
    append s "    input_threshold_pct_rise : 50.000000000;\n"
    append s "    output_threshold_pct_fall : 50.000000000;\n"
    append s "    output_threshold_pct_rise : 50.000000000;\n"
    append s "    slew_derate_from_library : 1.0000000000;\n"
    append s "    slew_lower_threshold_pct_fall : 20.000000000;\n"
    append s "    slew_lower_threshold_pct_rise : 20.000000000;\n"
    append s "    slew_upper_threshold_pct_fall : 80.000000000;\n"
    append s "    slew_upper_threshold_pct_rise : 80.000000000;\n"
    append s "    nom_process : [num [dict get $d process]];\n"
    append s "    nom_temperature : [num [dict get $d temp]];\n"
    append s "    nom_voltage : [num $vdd];\n"
    append s "    voltage_map(\"VGND\", 0.0000000000);\n"
    append s "    voltage_map(\"VNB\", 0.0000000000);\n"
    append s "    voltage_map(\"VPB\", [num $vdd]);\n"
    append s "    voltage_map(\"VPWR\", [num $vdd]);\n"
    append s "    lu_table_template (\"$del\") \{\n"
    append s "        variable_1 : \"input_net_transition\";\n"
    append s "        variable_2 : \"total_output_net_capacitance\";\n"
    append s "        index_1([qlist $cs]);\n"
    append s "        index_2([qlist $ld]);\n"
    append s "    \}\n"
    append s "    lu_table_template (\"$con\") \{\n"
    append s "        variable_1 : \"related_pin_transition\";\n"
    append s "        variable_2 : \"constrained_pin_transition\";\n"
    append s "        index_1([qlist $ccs]);\n"
    append s "        index_2([qlist $cds]);\n"
    append s "    \}\n"
    append s "    power_lut_template (\"$pin\") \{\n"
    append s "        variable_1 : \"input_transition_time\";\n"
    append s "        index_1([qlist $cs]);\n"
    append s "    \}\n"
    append s "    power_lut_template (\"$pout\") \{\n"
    append s "        variable_1 : \"input_transition_time\";\n"
    append s "        variable_2 : \"total_output_net_capacitance\";\n"
    append s "        index_1([qlist $cs]);\n"
    append s "        index_2([qlist $ld]);\n"
    append s "    \}\n"
    append s "\n    cell (\"$cell\") \{\n"
    set I "        "
    append s "${I}area : [num [dict get $d area]];\n"
    if {[dict exists $d leakage]} {
        append s "${I}cell_leakage_power : [num [dict get $d leakage_mean]];\n"
        foreach {st v} [dict get $d leakage] {
            append s "${I}leakage_power () \{\n${I}    value : [num $v];\n${I}    when : \"$st\";\n${I}\}\n"
        }
    }
    append s "${I}ff (\"IQ\",\"IQ_N\") \{\n${I}    clocked_on : \"CLK\";\n${I}    next_state : \"D\";\n${I}\}\n"
    foreach {p type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        append s "${I}pg_pin (\"$p\") \{\n"
        append s "${I}    pg_type : \"$type\";\n"
        if {$bias ne ""} {
            append s "${I}    related_bias_pin : \"$bias\";\n"
        } else {
            append s "${I}    physical_connection : \"device_layer\";\n"
        }
        append s "${I}    voltage_name : \"$p\";\n"
        append s "${I}\}\n"
    }
    set J "${I}    "
    set K "${J}    "
    # CLK
    set cr [dict get $d cap_clk_rise]; set cf [dict get $d cap_clk_fall]
    append s "${I}pin (\"CLK\") \{\n"
    append s "${J}capacitance : [num [expr {($cr + $cf) / 2.0}]];\n"
    append s "${J}rise_capacitance : [num $cr];\n"
    append s "${J}fall_capacitance : [num $cf];\n"
    append s "${J}clock : \"true\";\n"
    append s "${J}direction : \"input\";\n"
    append s "${J}max_transition : [num [greatest $cs]];\n"
    append s "${J}related_ground_pin : \"VGND\";\n"
    append s "${J}related_power_pin : \"VPWR\";\n"
    append s "${J}internal_power () \{\n"
    append s [table rise_power $pin $cs "" [dict get $d clk_rise_energy] $K]
    append s [table fall_power $pin $cs "" [dict get $d clk_fall_energy] $K]
    append s "${J}\}\n"
    append s "${I}\}\n"
    # D
    set dr [dict get $d cap_d_rise_v]; set df [dict get $d cap_d_fall_v]
    append s "${I}pin (\"D\") \{\n"
    append s "${J}capacitance : [num [expr {($dr + $df) / 2.0}]];\n"
    append s "${J}rise_capacitance : [num $dr];\n"
    append s "${J}fall_capacitance : [num $df];\n"
    append s "${J}clock : \"false\";\n"
    append s "${J}direction : \"input\";\n"
    append s "${J}max_transition : [num [greatest $cds]];\n"
    append s "${J}related_ground_pin : \"VGND\";\n"
    append s "${J}related_power_pin : \"VPWR\";\n"
    foreach kind {setup hold} {
        append s "${J}timing () \{\n"
        append s "${K}related_pin : \"CLK\";\n"
        append s "${K}timing_type : \"${kind}_rising\";\n"
        append s "${K}/* pushout criterion: $pct % CLK-to-Q; bisection [dict get $cfg steps] steps */\n"
        append s [table rise_constraint $con $ccs $cds [dict get $d ${kind}_rise] $K]
        append s [table fall_constraint $con $ccs $cds [dict get $d ${kind}_fall] $K]
        append s "${J}\}\n"
    }
    append s "${I}\}\n"
    # Q
    append s "${I}pin (\"Q\") \{\n"
    append s "${J}direction : \"output\";\n"
    append s "${J}function : \"IQ\";\n"
    append s "${J}max_capacitance : [num [greatest $ld]];\n"
    append s "${J}power_down_function : \"(!VPWR + VGND)\";\n"
    append s "${J}related_ground_pin : \"VGND\";\n"
    append s "${J}related_power_pin : \"VPWR\";\n"
    append s "${J}internal_power () \{\n"
    append s "${K}related_pin : \"CLK\";\n"
    append s [table rise_power $pout $cs $ld [dict get $d q_rise_energy] $K]
    append s [table fall_power $pout $cs $ld [dict get $d q_fall_energy] $K]
    append s "${J}\}\n"
    append s "${J}timing () \{\n"
    append s "${K}related_pin : \"CLK\";\n"
    append s "${K}timing_type : \"rising_edge\";\n"
    append s "${K}timing_sense : \"non_unate\";\n"
    append s [table cell_rise $del $cs $ld [dict get $d cell_rise] $K]
    append s [table cell_fall $del $cs $ld [dict get $d cell_fall] $K]
    append s [table rise_transition $del $cs $ld [dict get $d rise_transition] $K]
    append s [table fall_transition $del $cs $ld [dict get $d fall_transition] $K]
    append s "${J}\}\n"
    append s "${I}\}\n"
    append s "    \}\n"
    append s "\}\n"
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $s
    close $fh
    return $file
}

# ---------------------------------------------------------------------------------------------
# Reader.

# ebb::lib_::tokens -- token list of Liberty text: each token {kind text line}; kind is
#   word, string or one of ( ) { } : ; ,
proc ebb::lib_::tokens {text} {
    set toks {}
    set line 1
    set i 0
    set n [string length $text]
    # (no non-greedy quantifier: in Tcl the first quantifier sets the greediness of the whole RE)
    set re {\A(?:(\s+)|(/\*(?:[^*]|\*+[^*/])*\*+/)|(\\\n)|("(?:[^"\\\n]|\\.)*")|([(){}:;,])|([^\s(){}:;,"\\]+))}
    while {$i < $n} {
        if {![regexp -start $i -indices $re $text all ws com cont str pun word]} {
            set bad [string range $text $i [expr {$i + 20}]]
            error "liberty: line $line: cannot read '$bad'"
        }
        # -start with \A anchors at $i in Tcl 8.6
        lassign $all a b
        set t [string range $text $a $b]
        if {[lindex $str 0] >= 0} {
            lappend toks [list string [string range $t 1 end-1] $line]
        } elseif {[lindex $pun 0] >= 0} {
            lappend toks [list $t $t $line]
        } elseif {[lindex $word 0] >= 0} {
            lappend toks [list word $t $line]
        }
        incr line [regexp -all {\n} $t]
        set i [expr {$b + 1}]
    }
    return $toks
}

# ebb::lib_::parse -- parse Liberty text into a list of top-level nodes.
proc ebb::lib_::parse {text} {
    if {[regexp {/\*} [regsub -all {/\*(?:[^*]|\*+[^*/])*\*+/} $text ""]]} {error "liberty: unterminated comment"}
    variable T [tokens $text]
    variable P 0
    set nodes [parse_body 1]
    if {![llength $nodes]} {error "liberty: no statements"}
    return $nodes
}

proc ebb::lib_::peek {} {
    variable T; variable P
    if {$P >= [llength $T]} {return {eof {} ?}}
    return [lindex $T $P]
}
proc ebb::lib_::next {} {
    variable T; variable P
    if {$P >= [llength $T]} {
        set l [expr {[llength $T] ? [lindex $T end 2] : 0}]
        error "liberty: unexpected end of file (after line $l)"
    }
    set t [lindex $T $P]
    incr P
    return $t
}
proc ebb::lib_::expect {kind} {
    set t [next]
    if {[lindex $t 0] ne $kind} {error "liberty: line [lindex $t 2]: expected '$kind', found '[lindex $t 1]'"}
    return $t
}

proc ebb::lib_::parse_body {top} {
    set nodes {}
    while {1} {
        set t [peek]
        set k [lindex $t 0]
        if {$k eq "eof"} {
            if {$top} {return $nodes}
            error "liberty: unexpected end of file inside a group"
        }
        if {$k eq "\}"} {
            if {$top} {error "liberty: line [lindex $t 2]: '\}' without a group"}
            return $nodes
        }
        lappend nodes [parse_statement]
    }
}

proc ebb::lib_::parse_statement {} {
    set t [expect word]
    set name [lindex $t 1]
    set line [lindex $t 2]
    set n [next]
    switch -- [lindex $n 0] {
        : {
            set v [next]
            if {[lindex $v 0] ni {word string}} {error "liberty: line $line: bad value for $name"}
            set e [next]
            if {[lindex $e 0] ne ";"} {error "liberty: line $line: '$name' not ended by ';'"}
            return [list simple $name [lindex $v 1]]
        }
        ( {
            set args {}
            set first 1
            while {1} {
                set a [next]
                if {[lindex $a 0] eq ")"} break
                if {!$first} {
                    if {[lindex $a 0] ne ","} {error "liberty: line $line: expected ',' in $name(...)"}
                    set a [next]
                }
                if {[lindex $a 0] ni {word string}} {error "liberty: line $line: bad argument in $name(...)"}
                lappend args [lindex $a 1]
                set first 0
            }
            set e [next]
            if {[lindex $e 0] eq ";"} {return [list complex $name $args]}
            if {[lindex $e 0] eq "\{"} {
                set body [parse_body 0]
                expect "\}"
                return [list group $name $args $body]
            }
            error "liberty: line $line: '$name(...)' followed by '[lindex $e 1]'"
        }
        default {error "liberty: line $line: '$name' followed by '[lindex $n 1]'"}
    }
}

proc ebb::lib_::parse_file {file} {
    if {![file exists $file]} {error "liberty: $file does not exist"}
    set fh [open $file]
    set text [read $fh]
    close $fh
    return [parse $text]
}

# Tree access.
proc ebb::lib_::groups {body name {arg *}} {
    set out {}
    foreach n $body {
        if {[lindex $n 0] eq "group" && [lindex $n 1] eq $name && [string match $arg [lindex $n 2 0]]} {lappend out $n}
    }
    return $out
}
proc ebb::lib_::group {body name {arg *}} {
    set g [groups $body $name $arg]
    if {[llength $g] != 1} {error "liberty: [llength $g] groups $name ($arg), expected 1"}
    return [lindex $g 0]
}
proc ebb::lib_::attr {body name} {
    set out {}
    foreach n $body {
        if {[lindex $n 0] eq "simple" && [lindex $n 1] eq $name} {lappend out [lindex $n 2]}
    }
    if {[llength $out] != 1} {error "liberty: [llength $out] attributes $name, expected 1"}
    return [lindex $out 0]
}
proc ebb::lib_::cattr {body name} {
    set out {}
    foreach n $body {
        if {[lindex $n 0] eq "complex" && [lindex $n 1] eq $name} {lappend out [lindex $n 2]}
    }
    if {[llength $out] != 1} {error "liberty: [llength $out] complex attributes $name, expected 1"}
    return [lindex $out 0]
}
# split "0.1, 0.2" into numbers (error on a non-number)
proc ebb::lib_::numbers {s} {
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} {error "liberty: '$x' is not a number"}
        lappend out $x
    }
    return $out
}

# ebb::lib_::table_of -- {index_1 index_2 matrix} of a table group, the indices taken from the
#   group itself or else from its template in LIBBODY; the matrix shape is checked.
proc ebb::lib_::table_of {libbody g} {
    set body [lindex $g 3]
    set tmpl [lindex $g 2 0]
    set tb {}
    foreach tt {lu_table_template power_lut_template} {
        foreach x [groups $libbody $tt $tmpl] {set tb [lindex $x 3]}
    }
    set idx {}
    foreach k {index_1 index_2} {
        set v ""
        if {[catch {cattr $body $k} a] == 0} {
            set v [numbers [lindex $a 0]]
        } elseif {$tb ne "" && [catch {cattr $tb $k} a] == 0} {
            set v [numbers [lindex $a 0]]
        }
        lappend idx $v
    }
    lassign $idx i1 i2
    if {![llength $i1]} {error "liberty: table [lindex $g 1] has no index_1"}
    set rows {}
    foreach r [cattr $body values] {lappend rows [numbers $r]}
    if {![llength $i2]} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $i1]} {
            error "liberty: table [lindex $g 1] has [llength [lindex $rows 0]] values for [llength $i1] index points"
        }
        return [list $i1 {} [lindex $rows 0]]
    }
    if {[llength $rows] != [llength $i1]} {
        error "liberty: table [lindex $g 1] has [llength $rows] rows for [llength $i1] index_1 points"
    }
    foreach r $rows {
        if {[llength $r] != [llength $i2]} {
            error "liberty: table [lindex $g 1] has a row of [llength $r] values for [llength $i2] index_2 points"
        }
    }
    return [list $i1 $i2 $rows]
}

# ebb::lib_::cell_of -- {libbody cellbody} of CELL in a parsed tree.
proc ebb::lib_::cell_of {tree cell} {
    set lib [group $tree library]
    set lb [lindex $lib 3]
    set c [group $lb cell $cell]
    return [list $lb [lindex $c 3]]
}

# ebb::lib_::arc -- the timing group of pin PIN with timing_type TYPE.
proc ebb::lib_::arc {cellbody pin type} {
    set p [group $cellbody pin $pin]
    set found {}
    foreach t [groups [lindex $p 3] timing] {
        if {[catch {attr [lindex $t 3] timing_type} tt] == 0 && $tt eq $type} {lappend found $t}
    }
    if {[llength $found] != 1} {error "liberty: pin $pin has [llength $found] timing groups of type $type"}
    return [lindex $found 0]
}

# ebb::lib_::sanity -- list of problems of a parsed flip-flop Liberty (empty: none).
proc ebb::lib_::sanity {tree cell} {
    set probs {}
    if {[catch {cell_of $tree $cell} r]} {return [list $r]}
    lassign $r lb cb
    foreach {a} {time_unit voltage_unit leakage_power_unit slew_derate_from_library
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 input_threshold_pct_rise output_threshold_pct_rise nom_voltage nom_temperature} {
        if {[catch {attr $lb $a} msg]} {lappend probs "library: $msg"}
    }
    foreach a {area cell_leakage_power} {
        if {[catch {attr $cb $a} v]} {lappend probs "cell: $v"; continue}
        if {![string is double -strict $v] || $v <= 0} {lappend probs "cell: $a = $v is not positive"}
    }
    if {[catch {group $cb ff} msg]} {lappend probs "cell: $msg"}
    foreach p {VPWR VGND VPB VNB} {
        if {[catch {group $cb pg_pin $p} msg]} {lappend probs "pg_pin $p: $msg"}
    }
    foreach p {CLK D} {
        if {[catch {group $cb pin $p} g]} {lappend probs "pin $p: $g"; continue}
        foreach a {capacitance rise_capacitance fall_capacitance} {
            if {[catch {attr [lindex $g 3] $a} v]} {lappend probs "pin $p: $v"; continue}
            if {![string is double -strict $v] || $v <= 0} {lappend probs "pin $p: $a = $v is not positive"}
        }
    }
    # CLK internal power (1-D, positive)
    if {![catch {group $cb pin CLK} g]} {
        if {[catch {group [lindex $g 3] internal_power} ip]} {lappend probs "pin CLK: $ip"} else {
            foreach tn {rise_power fall_power} {
                if {[catch {table_of $lb [group [lindex $ip 3] $tn]} t]} {lappend probs "CLK $tn: $t"; continue}
                foreach v [lindex $t 2] {if {$v <= 0} {lappend probs "CLK $tn: value $v is not positive"}}
            }
        }
    }
    # CLK-to-Q: positive, monotone non-decreasing in load
    if {[catch {arc $cb Q rising_edge} a]} {lappend probs $a} else {
        if {[catch {attr [lindex $a 3] related_pin} rp] || $rp ne "CLK"} {lappend probs "Q rising_edge: related_pin is not CLK"}
        foreach tn {cell_rise cell_fall rise_transition fall_transition} {
            if {[catch {table_of $lb [group [lindex $a 3] $tn]} t]} {lappend probs "Q $tn: $t"; continue}
            lassign $t i1 i2 m
            if {![llength $i2]} {lappend probs "Q $tn: not a 2-D table"; continue}
            foreach row $m {
                set prev -1e99
                foreach v $row {
                    if {$v <= 0} {lappend probs "Q $tn: value $v is not positive"}
                    if {$v < $prev} {lappend probs "Q $tn: row {$row} decreases with load"}
                    set prev $v
                }
            }
        }
    }
    # Q internal power: 2-D, complete
    if {![catch {group $cb pin Q} g]} {
        if {[catch {group [lindex $g 3] internal_power} ip]} {lappend probs "pin Q: $ip"} else {
            foreach tn {rise_power fall_power} {
                if {[catch {table_of $lb [group [lindex $ip 3] $tn]} t]} {lappend probs "Q $tn: $t"; continue}
                if {![llength [lindex $t 1]]} {lappend probs "Q $tn: not a 2-D table"}
            }
        }
    }
    # Setup and hold: complete 2-D tables; setup + hold > 0 (a capture window of positive width)
    foreach kind {setup_rising hold_rising} {
        if {[catch {arc $cb D $kind} a]} {lappend probs $a; continue}
        foreach tn {rise_constraint fall_constraint} {
            if {[catch {table_of $lb [group [lindex $a 3] $tn]} t]} {lappend probs "D $kind $tn: $t"; continue}
            set tab($kind,$tn) [lindex $t 2]
        }
    }
    foreach tn {rise_constraint fall_constraint} {
        if {[info exists tab(setup_rising,$tn)] && [info exists tab(hold_rising,$tn)]} {
            foreach rs $tab(setup_rising,$tn) rh $tab(hold_rising,$tn) {
                foreach s $rs h $rh {
                    if {$s eq "" || $h eq ""} {lappend probs "D $tn: setup and hold tables differ in shape"; continue}
                    if {$s + $h <= 0} {lappend probs "D $tn: setup $s + hold $h is not positive"}
                }
            }
        }
    }
    return $probs
}

# ebb::lib_::check_file -- parse FILE and run sanity on its one cell; error listing every problem.
proc ebb::lib_::check_file {file {cell ""}} {
    set tree [parse_file $file]
    if {$cell eq ""} {
        set lib [group $tree library]
        set cells [groups [lindex $lib 3] cell]
        if {[llength $cells] != 1} {error "liberty: $file has [llength $cells] cells"}
        set cell [lindex $cells 0 2 0]
    }
    set p [sanity $tree $cell]
    if {[llength $p]} {error "liberty: $file: [join $p {; }]"}
    return $cell
}

# ---------------------------------------------------------------------------------------------
# Verilog model.

# ebb::lib_::verilog_values -- the specify values read from a Liberty file:
#   dict {rise fall setup hold slew load con_clk_slew con_d_slew}: CLK-to-Q at the first CLK slew
#   and the middle load of the table, setup and hold at the first index of both constraint slews,
#   each the greater of the rise and fall constraint.
proc ebb::lib_::verilog_values {cell lib} {
    lassign [cell_of [parse_file $lib] $cell] lb cb
    set a [arc $cb Q rising_edge]
    set j -1
    foreach tn {cell_rise cell_fall} {
        lassign [table_of $lb [group [lindex $a 3] $tn]] i1 i2 m
        set j [expr {[llength $i2] / 2}]
        set v($tn) [lindex $m 0 $j]
        set slew [lindex $i1 0]; set load [lindex $i2 $j]
    }
    foreach kind {setup hold} {
        set c [arc $cb D ${kind}_rising]
        set vals {}
        foreach tn {rise_constraint fall_constraint} {
            lassign [table_of $lb [group [lindex $c 3] $tn]] ci1 ci2 cm
            lappend vals [lindex $cm 0 0]
        }
        set v($kind) [::ebb::lib_::greatest $vals]
    }
    return [dict create rise $v(cell_rise) fall $v(cell_fall) setup $v(setup) hold $v(hold) \
        slew $slew load $load con_clk_slew [lindex $ci1 0] con_d_slew [lindex $ci2 0]]
}

proc ebb::lib_::greatest {values} {
    if {![llength $values]} {error "greatest: no values"}
    set m [lindex $values 0]
    foreach x $values {if {$x > $m} {set m $x}}
    return $m
}

proc ebb::lib_::write_verilog {cell lib file} {
    set v [verilog_values $cell $lib]
    set f3 {x {format %.3f $x}}
    set r [apply $f3 [dict get $v rise]]; set fl [apply $f3 [dict get $v fall]]
    set su [apply $f3 [dict get $v setup]]; set ho [apply $f3 [dict get $v hold]]
    set s ""
    append s "// $cell: positive-edge D flip-flop of ebb-scan, functional model with a specify block.\n"
    append s "// Written by ebb::lib_::write_verilog (lib/ebb/liberty.tcl). The specify values were read from\n"
    append s "// the Liberty file [file tail $lib]: CLK-to-Q at CLK slew [dict get $v slew] ns and Q load\n"
    append s "// [dict get $v load] pF; setup and hold at CLK slew [dict get $v con_clk_slew] ns and D slew\n"
    append s "// [dict get $v con_d_slew] ns, each the greater of its rise and fall constraint. Units ns.\n"
    append s "`timescale 1ns / 1ps\n"
    append s "module $cell (CLK, D, Q\n"
    append s "`ifdef USE_POWER_PINS\n"
    append s "    , VPWR, VGND, VPB, VNB\n"
    append s "`endif\n"
    append s ");\n"
    append s "    input CLK;\n"
    append s "    input D;\n"
    append s "    output Q;\n"
    append s "`ifdef USE_POWER_PINS\n"
    append s "    input VPWR;\n    input VGND;\n    input VPB;\n    input VNB;\n"
    append s "`endif\n"
    append s "    reg Q;\n"
    append s "    always @(posedge CLK) Q <= D;\n"
    append s "    specify\n"
    append s "        (posedge CLK => (Q : D)) = ($r, $fl);\n"
    append s "        \$setuphold(posedge CLK, D, $su, $ho);\n"
    append s "    endspecify\n"
    append s "endmodule\n"
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $s
    close $fh
    return $file
}

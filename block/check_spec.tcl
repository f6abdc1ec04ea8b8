#!/usr/bin/env tclsh
# check_spec.tcl -- compare dff_block's SDC and sign-off timing set-up with its specification.
#
#   tclsh check_spec.tcl SPEC_YAML SDC [STA_RPT RCX_RPT]
#
# SPEC_YAML is read with tcllib's yaml package.  The SDC is read on its own: each command is run
# in a safe interpreter whose only commands record their arguments (create_clock, set_*, get_ports,
# ...); a command that is not one of the known SDC commands, or an option that is not known, is an
# unparsed line and fails.  Items compared: clocks (name, port, period, uncertainty), input and
# output delays and their ports, output load, driving cell, derates (early, late), limits
# (max_transition, max_capacitance, max_fanout); every figure the spec states must be in the SDC
# with the same value, and every figure the SDC sets must be stated in the spec.
# With STA_RPT (sta.tcl's report) and RCX_RPT (signoff_or.tcl's rcx.rpt): the corner-RC pairs,
# i.e. for each spec corner, the Liberty files that STA read for that corner (by file name), the
# extraction corner whose SPEF STA read for it, and the extraction rules file and model index.
# Prints one line per item and a last line PASS or "FAIL: reason"; exit 0 only on PASS.

package require yaml

set fails {}
proc item {name ok text} {
    puts [format "%-22s %-4s %s" $name [expr {$ok ? "ok" : "MISS"}] $text]
    if {!$ok} {lappend ::fails "$name: $text"}
}
proc slurp {f} {
    if {![file isfile $f]} {error "missing file $f"}
    set fh [open $f]; set t [read $fh]; close $fh
    if {[string trim $t] eq ""} {error "empty file $f"}
    return $t
}
proc num_eq {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

# ---- SDC: record every command in a safe interpreter.
proc sdc_read {file} {
    set text [slurp $file]
    set i [interp create -safe]
    set ::sdc {}
    # Object queries return a tagged list that the setters keep.
    foreach q {get_ports get_clocks get_pins get_cells get_nets} {
        interp alias $i $q {} sdc_query $q
    }
    interp alias $i all_inputs {} sdc_query all_inputs
    interp alias $i all_outputs {} sdc_query all_outputs
    interp alias $i current_design {} sdc_query current_design
    foreach c {create_clock set_clock_uncertainty set_input_delay set_output_delay set_load
               set_driving_cell set_timing_derate set_max_transition set_max_capacitance set_max_fanout} {
        interp alias $i $c {} sdc_cmd $c
    }
    # Any other command is unknown: the safe interp raises "invalid command name".
    if {[catch {$i eval $text} err]} {
        interp delete $i
        error "SDC $file: $err"
    }
    interp delete $i
    return $::sdc
}
proc sdc_query {q args} {
    if {[llength $args] > 1} {error "$q: unexpected arguments $args"}
    return [list $q {*}[lindex $args 0]]
}
# Options each command takes: name -> {flag-with-value ... | boolean flags}
array set ::sdc_opts {
    create_clock          {val {-name -period -waveform} bool {}}
    set_clock_uncertainty {val {} bool {-setup -hold}}
    set_input_delay       {val {-clock} bool {}}
    set_output_delay      {val {-clock} bool {}}
    set_load              {val {} bool {}}
    set_driving_cell      {val {-lib_cell -pin} bool {}}
    set_timing_derate     {val {} bool {-early -late}}
    set_max_transition    {val {} bool {}}
    set_max_capacitance   {val {} bool {}}
    set_max_fanout        {val {} bool {}}
}
proc sdc_cmd {cmd args} {
    set vals [dict get $::sdc_opts($cmd) val]
    set bools [dict get $::sdc_opts($cmd) bool]
    set opts {}; set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {[string index $a 0] eq "-" && ![string is double -strict $a]} {
            if {$a in $vals} {
                incr k
                if {$k >= [llength $args]} {error "$cmd: $a has no value"}
                dict set opts $a [lindex $args $k]
            } elseif {$a in $bools} {
                dict set opts $a 1
            } else {
                error "$cmd: unknown option $a"
            }
        } else {
            lappend pos $a
        }
    }
    lappend ::sdc [list $cmd $opts $pos]
    return ""
}
proc objs {o} {
    # a query result {get_ports a b} -> "a b"; current_design -> "design"
    if {[lindex $o 0] eq "current_design"} {return design}
    if {[lindex $o 0] in {all_inputs all_outputs}} {return [lindex $o 0]}
    return [lsort [lrange $o 1 end]]
}

if {[llength $argv] ni {2 4}} {
    puts "FAIL: usage: check_spec.tcl SPEC_YAML SDC ?STA_RPT RCX_RPT?"
    exit 1
}
lassign $argv specf sdcf starpt rcxrpt

if {[catch {
    set spec [yaml::yaml2dict [slurp $specf]]
    foreach k {design clocks inputs outputs derates limits corners} {
        if {![dict exists $spec $k]} {error "spec $specf has no '$k'"}
    }
    set cmds [sdc_read $sdcf]
    if {[llength $cmds] == 0} {error "SDC $sdcf sets nothing"}
    set used [lrepeat [llength $cmds] 0]
    # find: the commands named cmd (marking them used)
    proc find {cmd} {
        set r {}
        set n 0
        foreach c $::cmds {
            if {[lindex $c 0] eq $cmd} {lappend r $c; lset ::used $n 1}
            incr n
        }
        return $r
    }

    # Clocks
    set sclocks [dict get $spec clocks]
    set cc [find create_clock]
    item clock_count [expr {[llength $cc] == [llength $sclocks]}] "[llength $cc] clocks in the SDC, [llength $sclocks] in the spec"
    set cu [find set_clock_uncertainty]
    foreach sc $sclocks {
        set name [dict get $sc name]
        set hit {}
        foreach c $cc { if {[dict exists [lindex $c 1] -name] && [dict get [lindex $c 1] -name] eq $name} {lappend hit $c} }
        if {[llength $hit] != 1} { item clock_$name 0 "clock $name defined [llength $hit] times in the SDC"; continue }
        lassign [lindex $hit 0] - o p
        item clock_${name}_port [expr {[objs [lindex $p 0]] eq [list [dict get $sc port]]}] "port: SDC [objs [lindex $p 0]], spec [dict get $sc port]"
        item clock_${name}_period [num_eq [dict get $o -period] [dict get $sc period]] "period: SDC [dict get $o -period], spec [dict get $sc period]"
        set u {}
        foreach c $cu { if {[objs [lindex $c 2 1]] eq [list $name]} {lappend u [lindex $c 2 0]} }
        if {[dict exists $sc uncertainty]} {
            item clock_${name}_uncert [expr {[llength $u] == 1 && [num_eq [lindex $u 0] [dict get $sc uncertainty]]}] "uncertainty: SDC {$u}, spec [dict get $sc uncertainty]"
        } else {
            item clock_${name}_uncert [expr {[llength $u] == 0}] "uncertainty: SDC {$u}, spec none"
        }
    }

    # Input and output delays, load, driving cell
    foreach {side cmd} {inputs set_input_delay outputs set_output_delay} {
        set s [dict get $spec $side]
        set d [find $cmd]
        set ports {}; set vals {}
        foreach c $d { lappend vals [lindex $c 2 0]; lappend ports {*}[objs [lindex $c 2 1]] }
        item ${side}_ports [expr {[lsort $ports] eq [lsort [dict get $s ports]]}] "$cmd ports: SDC [lsort $ports], spec [lsort [dict get $s ports]]"
        set ok [expr {[llength $vals] > 0}]
        foreach v $vals { if {![num_eq $v [dict get $s delay]]} {set ok 0} }
        item ${side}_delay $ok "$cmd values: SDC {$vals}, spec [dict get $s delay]"
    }
    set ld [find set_load]
    set lv [lmap c $ld {lindex $c 2 0}]
    set lobj [lmap c $ld {objs [lindex $c 2 1]}]
    item output_load [expr {[llength $ld] == 1 && [num_eq [lindex $lv 0] [dict get $spec outputs load]] && [lindex $lobj 0] eq "all_outputs"}] \
        "set_load: SDC {$lv} on {$lobj}, spec [dict get $spec outputs load] on all outputs"
    set dc [find set_driving_cell]
    set ok [expr {[llength $dc] == 1}]
    if {$ok} {
        lassign [lindex $dc 0] - o p
        set ok [expr {[dict get $o -lib_cell] eq [dict get $spec inputs driving_cell] && [dict get $o -pin] eq [dict get $spec inputs driving_pin]
                      && [lsort [objs [lindex $p 0]]] eq [lsort [dict get $spec inputs ports]]}]
        item driving_cell $ok "set_driving_cell: SDC [dict get $o -lib_cell]/[dict get $o -pin] on [objs [lindex $p 0]], spec [dict get $spec inputs driving_cell]/[dict get $spec inputs driving_pin]"
    } else {
        item driving_cell 0 "set_driving_cell given [llength $dc] times"
    }

    # Derates: set_timing_derate -early X / -late Y, no other scope.
    set td [find set_timing_derate]
    set got {}
    foreach c $td {
        lassign $c - o p
        if {[llength $p] != 1} {error "set_timing_derate with objects or without a value: $c"}
        foreach k {early late} { if {[dict exists $o -$k]} {dict lappend got $k [lindex $p 0]} }
        if {![dict exists $o -early] && ![dict exists $o -late]} {dict lappend got both [lindex $p 0]}
    }
    if {[dict exists $got both]} { item derate_both 0 "set_timing_derate without -early/-late: [dict get $got both]" }
    foreach k {early late} {
        set s [expr {[dict exists $spec derates $k] ? [dict get $spec derates $k] : ""}]
        set g [expr {[dict exists $got $k] ? [dict get $got $k] : ""}]
        item derate_$k [expr {[llength $g] == 1 && $s ne "" && [num_eq [lindex $g 0] $s]}] "derate $k: SDC {$g}, spec {$s}"
    }
    foreach k [dict keys [dict get $spec derates]] {
        if {$k ni {early late}} { item derate_$k 0 "spec derate '$k' is not one this check knows" }
    }

    # Limits on the design.
    set lim [dict get $spec limits]
    foreach {k cmd} {max_transition set_max_transition max_capacitance set_max_capacitance max_fanout set_max_fanout} {
        set l [find $cmd]
        set g [lmap c $l {lindex $c 2 0}]
        set o [lmap c $l {objs [lindex $c 2 1]}]
        if {[dict exists $lim $k]} {
            item $k [expr {[llength $l] == 1 && [num_eq [lindex $g 0] [dict get $lim $k]] && [lindex $o 0] eq "design"}] "$k: SDC {$g} on {$o}, spec [dict get $lim $k] on the design"
        } else {
            item $k [expr {[llength $l] == 0}] "$k: SDC {$g}, spec none"
        }
    }
    foreach k [dict keys $lim] {
        if {$k ni {max_transition max_capacitance max_fanout}} { item limit_$k 0 "spec limit '$k' is not one this check knows" }
    }
    foreach u $used c $cmds {
        if {!$u} { item sdc_extra 0 "SDC command not stated in the spec: $c" }
    }

    # Corner-RC pairs, from what the sign-off run read.
    if {$starpt ne ""} {
        set st [slurp $starpt]
        set rx [slurp $rcxrpt]
        set libs {}; set spefs {}
        foreach {- c f} [regexp -all -inline -line {^ebb-sta liberty (\S+) (\S+)$} $st] { dict lappend libs $c [file tail $f] }
        foreach {- c f} [regexp -all -inline -line {^ebb-sta spef (\S+) (\S+)$} $st] { dict lappend spefs $c $f }
        set rcx {}
        foreach {- c m r s} [regexp -all -inline -line {^rcx corner (\S+) model_index (\S+) rules (\S+) spef (\S+)$} $rx] {
            dict set rcx $c [list $m [file tail $r] $s]
        }
        set scorners [dict get $spec corners]
        set names [lmap c $scorners {dict get $c name}]
        item corner_names [expr {[lsort [dict keys $libs]] eq [lsort $names]}] "Liberty corners read by STA: [lsort [dict keys $libs]], spec [lsort $names]"
        foreach c $scorners {
            set nm [dict get $c name]
            set want [lsort [dict get $c liberty]]
            set have [expr {[dict exists $libs $nm] ? [lsort [dict get $libs $nm]] : {}}]
            item corner_${nm}_liberty [expr {$have eq $want}] "Liberty of corner $nm: read {$have}, spec {$want}"
            set rc [dict get $c rc_corner]
            set sp [expr {[dict exists $spefs $nm] ? [dict get $spefs $nm] : {}}]
            if {![dict exists $rcx $rc]} {
                item corner_${nm}_rc 0 "extraction corner $rc (spec) was not extracted: rcx.rpt has [dict keys $rcx]"
                continue
            }
            lassign [dict get $rcx $rc] m r s
            item corner_${nm}_spef [expr {[llength $sp] == 1 && [lindex $sp 0] eq $s}] "SPEF read for Liberty corner $nm: {$sp}; extraction corner $rc wrote $s"
            item corner_${nm}_rules [expr {$r eq [dict get $c rc_rules]}] "rules of extraction corner $rc: $r, spec [dict get $c rc_rules]"
            item corner_${nm}_model [expr {$m == [dict get $c rc_model_index]}] "model index of extraction corner $rc: $m, spec [dict get $c rc_model_index]"
        }
        foreach c [dict keys $rcx] {
            if {$c ni [lmap x $scorners {dict get $x rc_corner}]} { item rc_extra 0 "extraction corner $c is not in the spec" }
        }
    }
} err]} {
    puts "FAIL: $err"
    exit 1
}
if {[llength $fails]} {
    puts "FAIL: [join $fails {; }]"
    exit 1
}
puts PASS
exit 0

# layout.test -- reports/dff_1_layout.md (flow/8_layout.tcl): dff_1's width from the planner and
# the sizes tried, each with the run that made its figures.
#
# Expected widths are sums written out in this file from the template's pitches (bare 0.36, shared
# contact 0.44, with a W step 0.515, break 1.00, 0.50 to each edge) and the recipe's `gaps`;
# expected figures are read here from the committed result files with git, not through the script.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval lt {
    variable root $::ebbtest::root
}
proc lt::readf {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}
proc lt::report {} {
    variable root
    set f [file join [ebbtest::tmpdir] layout.md]
    file delete $f
    lassign [ebbtest::run tclsh [file join $root flow 8_layout.tcl] -out $f] rc out
    if {$rc != 0} {error "8_layout failed: $out"}
    return [readf $f]
}

test layout-report-1.1 {the committed reports/dff_1_layout.md is what flow/8_layout.tcl writes from the committed recipe and runs} -body {
    expr {[lt::report] eq [lt::readf [file join $lt::root reports dff_1_layout.md]]}
} -result 1

test layout-width-1.1 {least width from the nets: 0.50 + 0.44 + 0.36 + 0.44 + 0.36 + 0.515 + 1.00 + 0.50 = 4.115 um, 9 sites} -body {
    regexp {Least width from the nets: ([0-9.]+) um, ([0-9]+) sites} [lt::report] - w s
    list $w $s
} -result {4.115 9}

test layout-width-1.2 {drawn width: 0.50 + 0.60 + 0.63 + 0.44 + 0.72 + 0.65 + 1.00 + 0.50 = 5.04 um in 11 sites (5.06 um), as the recipe says} -body {
    regexp {Drawn: ([0-9.]+) um, ([0-9]+) sites \(([0-9.]+) um} [lt::report] - w s ws
    set fh [open [file join $lt::root cells dff.tcl]]; set t [read $fh]; close $fh
    set r {}; eval $t
    list $w $s $ws [dict get $r sites]
} -result {5.040 11 5.060 11}

test layout-width-1.3 {the drawn width is the GDS cell's width (make cells)} -body {
    set gds [file join $lt::root build dff_1 1_cell dff_1.gds]
    if {![file exists $gds]} {error "no $gds: run make cells"}
    lassign [ebbtest::run $::env(PYTHON_EXE) [file join $lt::root tests lib gds_facts.py] $gds dff_1] rc out
    set b [lsearch -inline -glob [split $out \n] {bbox235 *}]
    format %.3f [expr {[lindex $b 3] - [lindex $b 1]}]
} -result 5.060

test layout-runs-1.1 {each run's figures in the report are those of its committed result file (read here with git)} -body {
    set t [lt::report]
    set bad {}
    set n 0
    foreach {- rc keep} [regexp -all -inline {### Run at commit ([0-9a-f]+) \(result committed in ([0-9a-f]+)\)} $t] {
        incr n
        lassign [ebbtest::run git -C $lt::root show $keep:reports/fair_dff_1_tt.dict] grc d
        if {$grc != 0} {lappend bad "$keep: no result file"; continue}
        set body {}
        foreach line [split $d \n] {if {[string index [string trim $line] 0] ne "#"} {append body $line \n}}
        if {[dict get $body commit] ne $rc} {lappend bad "$keep names [dict get $body commit]"}
        set f [dict get $body figures]
        # the section of this run, to the next heading
        set i [string first "### Run at commit $rc " $t]
        set j [string first "###" $t [expr {$i + 3}]]
        set sec [string range $t $i [expr {$j < 0 ? "end" : $j - 1}]]
        foreach {key name} {cell_rise {CLK-to-Q, Q rising} cell_fall {CLK-to-Q, Q falling}
                            tr_rise {Q transition, rising} tr_fall {Q transition, falling}
                            energy {Clock energy per cycle}} {
            set want [format %.1f [expr {[dict get $f dff_1 $key] * 1000}]]
            set kit [format %.1f [expr {[dict get $f sky130_fd_sc_hd__dfxtp_1 $key] * 1000}]]
            if {![regexp "\\| [string map {( \\( ) \\)} $name] \\| $want \[a-zA-Z\]+ \\| $kit " $sec]} {lappend bad "$rc $key"}
        }
    }
    list [expr {$n >= 2}] $bad
} -result {1 {}}

test layout-args-1.1 {an unknown option is refused} -body {
    lassign [ebbtest::run tclsh [file join $lt::root flow 8_layout.tcl] -bogus x] rc out
    list $rc [string match *usage* $out]
} -result {1 1}

test layout-args-1.2 {an output file that cannot be written fails, and leaves nothing} -body {
    set f [file join [ebbtest::tmpdir] nosuchdir x.md]
    lassign [ebbtest::run tclsh [file join $lt::root flow 8_layout.tcl] -out $f] rc out
    list $rc [file exists $f]
} -result {1 0}

cleanupTests

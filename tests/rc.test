# rc.test -- the parasitic netlist (ebb::extract -rc) and its gate checks/rc.tcl, part `lvs`.
#
# rc-check-*    checks/rc.tcl on netlists written for these tests (tests/cases/lvs/rc-base.*):
#               the limit max(1 % of the C-only total, 0.001 fF) just past and just inside,
#               above and below, on a net where 1 % rules and on one where 0.001 fF rules,
#               one net alone failing while the rest pass; garbled and missing inputs.
# rc-extract-*  ebb::extract dff_1 -rc on the built cell: the netlist's form, its gate, and
#               Magic's own RC output failing the same gate (the miscount the gate is for).

source [file join [file dirname [info script]] lib common.tcl]

namespace eval rct {
    variable root $::ebbtest::root
    variable cases [file join $root tests cases lvs]
    variable check [file join $root checks rc.tcl]
    variable cell dff_1
}

# rct::variant -- copy a case file with string replacements; result: the new path.
proc rct::variant {name map} {
    variable cases
    set fh [open [file join $cases $name]]; set t [read $fh]; close $fh
    set nt [string map $map $t]
    if {$map ne {} && $nt eq $t} {error "rct::variant: $map changed nothing in $name"}
    set out [file join [ebbtest::tmpdir] v[incr ::rct::n]-$name]
    set fh [open $out w]; puts -nonewline $fh $nt; close $fh
    return $out
}
set ::rct::n 0

# rct::judge -- run the gate; result {exitcode verdict failing-nets ok-nets}.
proc rct::judge {rcfile cfile {cell tcell}} {
    variable check
    lassign [ebbtest::run tclsh $check $rcfile $cfile $cell] rc out
    set verdict [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS$|FAIL)}] end]
    set bad {}; set ok {}
    foreach l [split $out \n] {
        if {[regexp {^net (\S+): .* FAIL$} $l - n]} {lappend bad $n}
        if {[regexp {^net (\S+): .* ok$} $l - n]} {lappend ok $n}
    }
    return [list $rc $verdict $bad $ok]
}

# rct::summary -- {exitcode PASS|FAIL failing-nets ok-nets} of rct::judge's result.
proc rct::summary {j} {
    lassign $j rc v bad ok
    return [list $rc [lindex [split $v :] 0] $bad $ok]
}

proc rct::base {} {return [file join $::rct::cases rc-base.c.spice]}

# ---- the check on written netlists.  Net A: C-only total 0.5 fF, limit 0.005 fF;
# net T: 0.05 fF, limit 0.001 fF (the absolute floor).  C2 (A.n0-VNB, 0.25 fF) and
# C7 (T-VNB, 0.05 fF) are changed; VNB (1.65 fF, limit 0.0165 fF) stays inside.
test rc-check-1.1 {the written RC netlist equals its C-only netlist} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {}] [rct::base]] 0 2
} -result {0 PASS {}}

test rc-check-2.1 {net A alone 1.12 % above (0.5056 fF) fails; the other nets pass} -body {
    rct::summary [rct::judge [rct::variant rc-base.rc.spice {"A.n0 VNB 0.25f" "A.n0 VNB 0.2556f"}] [rct::base]]
} -result {1 FAIL A {T VGND VNB Z}}
test rc-check-2.2 {net A 0.88 % above (0.5044 fF) passes} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"A.n0 VNB 0.25f" "A.n0 VNB 0.2544f"}] [rct::base]] 0 1
} -result {0 PASS}
test rc-check-2.3 {net A alone 1.12 % below (0.4944 fF) fails; the other nets pass} -body {
    rct::summary [rct::judge [rct::variant rc-base.rc.spice {"A.n0 VNB 0.25f" "A.n0 VNB 0.2444f"}] [rct::base]]
} -result {1 FAIL A {T VGND VNB Z}}
test rc-check-2.4 {net A 0.88 % below (0.4956 fF) passes} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"A.n0 VNB 0.25f" "A.n0 VNB 0.2456f"}] [rct::base]] 0 1
} -result {0 PASS}
test rc-check-2.5 {net T alone 0.0011 fF above (past the 0.001 fF floor) fails} -body {
    rct::summary [rct::judge [rct::variant rc-base.rc.spice {"T VNB 0.05f" "T VNB 0.0511f"}] [rct::base]]
} -result {1 FAIL T {A VGND VNB Z}}
test rc-check-2.6 {net T 0.0009 fF above passes} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"T VNB 0.05f" "T VNB 0.0509f"}] [rct::base]] 0 1
} -result {0 PASS}
test rc-check-2.7 {net T alone 0.0011 fF below fails} -body {
    rct::summary [rct::judge [rct::variant rc-base.rc.spice {"T VNB 0.05f" "T VNB 0.0489f"}] [rct::base]]
} -result {1 FAIL T {A VGND VNB Z}}
test rc-check-2.8 {net T 0.0009 fF below passes} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"T VNB 0.05f" "T VNB 0.0491f"}] [rct::base]] 0 1
} -result {0 PASS}
test rc-check-2.9 {the same change on the C-only side (the other order) fails the same net} -body {
    rct::summary [rct::judge [rct::variant rc-base.rc.spice {}] [rct::variant rc-base.c.spice {"A VNB 0.4f" "A VNB 0.4056f"}]]
} -result {1 FAIL A {T VGND VNB Z}}
test rc-check-2.10 {a coupling capacitor counted twice in the RC netlist fails both of its nets} -body {
    rct::summary [rct::judge [rct::variant rc-base.rc.spice {"C0 A Z 0.1f" "C0 A Z 0.1f\nC0b A.n0 Z.t0 0.1f"}] [rct::base]]
} -result {1 FAIL {A Z} {T VGND VNB}}

test rc-check-3.1 {a missing RC netlist fails} -body {
    lrange [rct::judge [file join [ebbtest::tmpdir] none.spice] [rct::base]] 0 0
} -result {1}
test rc-check-3.2 {an empty RC netlist fails} -body {
    set f [file join [ebbtest::tmpdir] empty.spice]
    close [open $f w]
    lrange [rct::judge $f [rct::base]] 0 1
} -match glob -result {1 {FAIL: empty netlist*}}
test rc-check-3.3 {a missing C-only netlist fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {}] [file join [ebbtest::tmpdir] none.spice]] 0 0
} -result {1}
test rc-check-3.4 {an unparsed line (an inductor) fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"R1 Z" "L1 A Z 1n\nR1 Z"}] [rct::base]] 0 1
} -match glob -result {1 {FAIL: unparsed line*}}
test rc-check-3.5 {a capacitor value that is not a number fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"C0 A Z 0.1f" "C0 A Z 0.1q"}] [rct::base]] 0 0
} -result {1}
test rc-check-3.6 {a netlist cut short (no .ends) fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {".ends" ""}] [rct::base]] 0 1
} -match glob -result {1 {FAIL: missing .ends*}}
test rc-check-3.7 {a net missing from the RC netlist fails} -body {
    lassign [rct::judge [rct::variant rc-base.rc.spice {"C7 T VNB 0.05f" ""}] [rct::base]] rc v
    list $rc [string match "*net T missing in the RC netlist*" $v]
} -result {1 1}
test rc-check-3.8 {a net of the RC netlist unknown to the C-only netlist fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"C7 T VNB 0.05f" "C7 T VNB 0.05f\nC8 W VNB 0f"}] [rct::base]] 0 1
} -match glob -result {1 {FAIL: RC node W belongs to no net*}}
test rc-check-3.9 {a resistor joining two nets fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"R1 Z Z.t0 8.25" "R1 Z Z.t0 8.25\nR2 A.n0 Z.t0 1"}] [rct::base]] 0 1
} -match glob -result {1 {FAIL: resistors join nets A, Z*}}
test rc-check-3.10 {a device that differs (W) fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {"w=0.42" "w=0.43"}] [rct::base]] 0 1
} -match glob -result {1 {FAIL: devices differ*}}
test rc-check-3.11 {a C-only netlist holding resistors fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {}] [rct::variant rc-base.rc.spice {}]] 0 1
} -match glob -result {1 {FAIL: the C-only netlist * has resistors}}
test rc-check-3.12 {a cell name not in the netlists fails} -body {
    lrange [rct::judge [rct::variant rc-base.rc.spice {}] [rct::base] nocell] 0 1
} -match glob -result {1 {FAIL: no .subckt nocell*}}
test rc-check-3.13 {an RC netlist without capacitors fails} -body {
    set m {}
    foreach l [split [string trim [exec grep {^C} [file join $::rct::cases rc-base.rc.spice]]] \n] {lappend m "$l\n" ""}
    lrange [rct::judge [rct::variant rc-base.rc.spice $m] [rct::base]] 0 1
} -match glob -result {1 {FAIL: the RC netlist * has no capacitors}}

# ---- the real extraction of dff_1
proc rct::built {} {
    variable root; variable cell
    set mag [file join $root build $cell 1_cell $cell.mag]
    if {![file isfile $mag]} {ebbtest::run make -C $root cells}
    return [file join $root build $cell 1_cell]
}
# rct::extract_rc -- ebb::extract CELL -rc into a fresh build folder; result {exitcode output build}.
proc rct::extract_rc {{cell dff_1}} {
    variable root
    set b [file join [ebbtest::tmpdir] xb[incr ::rct::n]]
    file delete -force $b
    file mkdir [file join $b dff_1]
    file copy [rct::built] [file join $b dff_1 1_cell]
    set s [file join $b run.tcl]
    set script {
if {[catch {
    source {@EXTRACT@}
    puts "RESULT [ebb::extract {@CELL@} -rc -build {@BUILD@}]"
} err]} {puts "ERROR $err"; exit 1}
exit 0
}
    set fh [open $s w]
    puts $fh [string map [list @EXTRACT@ [file join $root lib ebb extract.tcl] @CELL@ $cell @BUILD@ $b] $script]
    close $fh
    lassign [ebbtest::run magic -dnull -noconsole -rcfile $::ebbtest::magicrc $s < /dev/null] rc out
    return [list $rc $out $b]
}
# rct::schports -- the schematic's .subckt port list, read here
proc rct::schports {} {
    variable root; variable cell
    set fh [open [file join $root cells $cell.spice]]; set t [read $fh]; close $fh
    regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t - p
    return [string trim $p]
}

test rc-extract-1.1 {ebb::extract dff_1 -rc: subckt dff_1, schematic port order, resistors, 26 devices} -body {
    lassign [rct::extract_rc] rc out b
    set f [file join $b dff_1 4_rc dff_1.rc.spice]
    set fh [open $f]; set t [read $fh]; close $fh
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t - name ports
    list $rc $name [expr {[string trim $ports] eq [rct::schports]}] \
        [expr {[regexp -all -line {^R} $t] > 0}] [regexp -all -line {^X} $t] \
        [file isfile [file join $b dff_1 4_rc dff_1.c.spice]]
} -result {0 dff_1 1 1 26 1}

test rc-extract-1.2 {the gate passes ebb::extract's RC netlist of dff_1} -body {
    lassign [rct::extract_rc] rc out b
    set d [file join $b dff_1 4_rc]
    lrange [rct::judge [file join $d dff_1.rc.spice] [file join $d dff_1.c.spice] dff_1] 0 1
} -result {0 PASS}

test rc-extract-1.3 {the gate fails Magic's own RC output of dff_1 (the miscount it guards against)} -body {
    lassign [rct::extract_rc] rc out b
    set d [file join $b dff_1 4_rc]
    set raw [file join $d work rc magic.rc.spice]
    lassign [rct::judge $raw [file join $d dff_1.c.spice] dff_1] rc2 v bad
    list $rc $rc2 [expr {[llength $bad] > 0}]
} -result {0 1 1}

test rc-extract-2.1 {ebb::extract -rc of a cell with no layout is an error naming it; nothing written} -body {
    lassign [rct::extract_rc nocell] rc out b
    list $rc [regexp {ERROR ebb::extract: no layout for cell "nocell"} $out] [file exists [file join $b nocell]]
} -result {1 1 0}

if {$::tcltest::numTests(Failed) == 0} {file delete -force [ebbtest::tmpdir]}
cleanupTests

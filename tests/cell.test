# cell.test -- ebb::cell: arguments, the double-height template, and how devices are made.
#
# The layout facts are read from the GDS with KLayout (tests/lib/gds_facts.py) and from the
# saved .mag text, not through the ebb package that drew them.  Expected numbers are the
# specification's (paragraph "Under these commands") and the kit's li1 grid.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval ebbtest::cell {
    variable root $::ebbtest::root
    variable built [file join $root build dff_1 1_cell]
}

# run ebb::cell in Magic with the given arguments, into a scratch build folder;
# result: {exitcode output files-written}
proc ebbtest::cell::try {args} {
    variable root
    set b [file join [ebbtest::tmpdir] cell-[incr ::ebbtest::cell::n]]
    file delete -force $b
    file mkdir $b
    set script [file join $b run.tcl]
    set fh [open $script w]
    puts $fh [list source [file join $root scripts ebb.tcl]]
    puts $fh "if {\[catch {ebb::cell $args} e\]} {puts \"ERROR: \$e\"; exit 1}"
    puts $fh "exit 0"
    close $fh
    set env [list EBB_BUILD=$b]
    lassign [ebbtest::run env {*}$env magic -dnull -noconsole -rcfile $::ebbtest::magicrc $script < /dev/null] rc out
    set files [glob -nocomplain -directory $b -type f */*/*]
    return [list $rc $out $files]
}
set ::ebbtest::cell::n 0

# A bad argument is an error that names it, and nothing is written.
foreach {id args pattern} {
    1.1 {nosuch -drive 1}                 {unknown cell family 'nosuch'}
    1.2 {dff -drive 1 -w {mn_nosuch 0.42}} {unknown device group 'mn_nosuch'}
    1.3 {dff -drive 1 -w {mn_fb 0.355}}    {-w mn_fb 0.355: nfet W must be at least 0.36 um}
    1.4 {dff -drive 1 -w {mp_fb 0.415}}    {-w mp_fb 0.415: pfet W must be at least 0.42 um}
    1.5 {dff -drive 1 -l 0.16}             {-l 0.16: L must be 0.15 um}
    1.6 {dff -drive 1 -l 0.14}             {-l 0.14: L must be 0.15 um}
    1.7 {dff -drive 3}                     {-drive 3 is not built}
    1.8 {dff -drive 1 -w {mp_out 0.97}}    {-w mp_out 0.97: pfet W above the template's 0.96 um}
    1.9 {dff -drive 1 -bogus 1}            {unknown option '-bogus'}
    1.10 {dff -drive 1 -w {mn_out 0.62}}   {-w mn_out 0.62: nfet W above the template's 0.61 um}
    1.11 {dff -drive 1 -w {mp_in 0.60}}    {the node between them needs the plain pitch}
} {
    test cell-args-$id "ebb::cell $args is refused with a clear error and writes nothing" -body {
        lassign [ebbtest::cell::try {*}$args] rc out files
        list $rc [string match *[string map {[ \\[ ] \\] * \\*} $pattern]* $out] $files
    } -result [list 1 1 {}]
}

test cell-args-2.1 "PDK_ROOT unset is an error that names PDK_ROOT, and nothing is written" -body {
    set b [file join [ebbtest::tmpdir] cell-nopdk]
    file delete -force $b; file mkdir $b
    set script [file join $b run.tcl]
    set fh [open $script w]
    puts $fh [list source [file join $::ebbtest::root scripts ebb.tcl]]
    puts $fh {unset ::env(PDK_ROOT)}
    puts $fh "if {\[catch {ebb::cell dff -drive 1} e\]} {puts \"ERROR: \$e\"; exit 1}"
    puts $fh "exit 0"
    close $fh
    lassign [ebbtest::run env EBB_BUILD=$b magic -dnull -noconsole -rcfile $::ebbtest::magicrc $script < /dev/null] rc out
    list $rc [string match "*PDK_ROOT is not set*" $out] [glob -nocomplain -directory $b -type f */*/*]
} -result {1 1 {}}

test cell-args-2.2 "PDK_ROOT naming a folder without sky130A (nokit) is refused" -body {
    set b [file join [ebbtest::tmpdir] cell-nokit]
    file delete -force $b; file mkdir [file join $b nokit]
    set script [file join $b run.tcl]
    set fh [open $script w]
    puts $fh [list source [file join $::ebbtest::root scripts ebb.tcl]]
    puts $fh [list set ::env(PDK_ROOT) [file join $b nokit]]
    puts $fh "if {\[catch {ebb::cell dff -drive 1} e\]} {puts \"ERROR: \$e\"; exit 1}"
    puts $fh "exit 0"
    close $fh
    lassign [ebbtest::run env EBB_BUILD=$b magic -dnull -noconsole -rcfile $::ebbtest::magicrc $script < /dev/null] rc out
    list $rc [string match "*holds no sky130A*" $out] [glob -nocomplain -directory $b -type f */*/*]
} -result {1 1 {}}

# Just inside the limits: the narrowest devices the specification allows are drawn.
test cell-args-3.1 "nfet 0.36 and pfet 0.42 (the limits) are accepted and drawn" -body {
    lassign [ebbtest::cell::try dff -drive 1 -w {mn_clk 0.36 mp_clk 0.42}] rc out files
    list $rc [expr {[lsearch -glob $files *dff_1.gds] >= 0}]
} -result {0 1}

test cell-args-3.2 "a second ebb::cell in one Magic session draws the second call's widths" -body {
    # both calls in one session; the device cell's stored parameters must be the second call's
    set b [file join [ebbtest::tmpdir] cell-twice]
    file delete -force $b; file mkdir $b
    set script [file join $b run.tcl]
    set fh [open $script w]
    puts $fh [list source [file join $::ebbtest::root scripts ebb.tcl]]
    puts $fh "if {\[catch {ebb::cell dff -drive 1; ebb::cell dff -drive 1 -w {mp_clk 0.70}} e\]} {puts \"ERROR: \$e\"; exit 1}"
    puts $fh "exit 0"
    close $fh
    lassign [ebbtest::run env EBB_BUILD=$b magic -dnull -noconsole -rcfile $::ebbtest::magicrc $script < /dev/null] rc out
    set fh [open [file join $b dff_1 1_cell dff_1_XMmp_clk_1.mag]]; set t [read $fh]; close $fh
    list $rc [regexp {string parameters w 0.70 l 0.15 } $t]
} -result {0 1}

# ---- the template, read from the GDS of the default dff_1 (make cells)
proc ebbtest::cell::facts {} {
    variable built
    set gds [file join $built dff_1.gds]
    if {![file exists $gds]} {error "no $gds: run make cells"}
    lassign [ebbtest::run $::env(PYTHON_EXE) [file join $::ebbtest::root tests lib gds_facts.py] $gds dff_1] rc out
    if {$rc != 0} {error "gds_facts failed: $out"}
    return [split $out \n]
}

test cell-template-1.1 "cell boundary is 5.44 um high and a multiple of 0.46 um wide" -body {
    set b [lsearch -inline -glob [ebbtest::cell::facts] {bbox235 *}]
    lassign $b - x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    list $x1 $y1 [format %.3f [expr {$y2 - $y1}]] [expr {abs($w / 0.46 - round($w / 0.46)) < 1e-6}]
} -result {0.000 0.000 5.440 1}

test cell-template-1.2 "met1 rails: VGND at 0 and 5.44, VPWR at 2.72, each 0.48 um wide and full width" -body {
    set f [ebbtest::cell::facts]
    set w [lindex [lsearch -inline -glob $f {bbox235 *}] 3]
    set rails [lsort -real -index 1 [lmap l [lsearch -all -inline -glob $f {rail *}] {lrange $l 1 end}]]
    lmap r $rails {lassign $r y1 y2 x1 x2; list [format %.3f [expr {($y1 + $y2) / 2}]] [format %.3f [expr {$y2 - $y1}]] [expr {$x1 <= 0 && $x2 >= $w}]}
} -result {{0.000 0.480 1} {2.720 0.480 1} {5.440 0.480 1}}

test cell-template-1.3 "areaid.standardc (81/4) covers the whole cell" -body {
    set f [ebbtest::cell::facts]
    set b [lrange [lsearch -inline -glob $f {bbox235 *}] 1 end]
    set s [lrange [lsearch -inline -glob $f {stdc *}] 1 end]
    expr {$b eq $s}
} -result 1

test cell-template-1.4 "pins CLK, D and Q are li1 shapes that hold an mcon on a point of the li1 grid" -body {
    set f [ebbtest::cell::facts]
    lsort [lmap p {CLK D Q} {
        set l [lsearch -inline -glob $f "pin $p 67/5 *"]
        list $p [lindex $l 3]
    }]
} -result {{CLK ok} {D ok} {Q ok}}

test cell-template-1.5 "the pin check itself finds a label off any grid-aligned li1 (case: VGND label on met1 reads bad)" -body {
    set f [ebbtest::cell::facts]
    lindex [lsearch -inline -glob $f "pin VGND 68/5 *"] 3
} -result bad

# ---- devices: each one a gencell subcell with L = 0.15; none painted in the cell itself
test cell-devices-1.1 "the top cell paints no diffusion, implant-free device or gate layer itself" -body {
    set f [ebbtest::cell::facts]
    # 65/20 diff and 65/44 tap must appear only inside subcells
    list [lsearch -all -inline -glob $f {toplayer 65/*}] [lindex [lsearch -inline -glob $f {children *}] 1]
} -result {{} 26}

test cell-devices-1.2 "every child .mag is a gencell nfet_01v8 or pfet_01v8_hvt with L 0.15 and nf 1" -body {
    variable ::ebbtest::cell::built
    set bad {}
    set n 0
    foreach m [glob -directory $::ebbtest::cell::built dff_1_XM*.mag] {
        set fh [open $m]; set t [read $fh]; close $fh
        incr n
        if {![regexp {string gencell (sky130_fd_pr__nfet_01v8|sky130_fd_pr__pfet_01v8_hvt)\n} $t]} {lappend bad $m:gencell}
        if {![regexp {string parameters w [0-9.]+ l 0.15 m 1 nf 1 } $t]} {lappend bad $m:params}
    }
    list $n $bad
} -result {26 {}}

test cell-devices-1.3 "the top .mag paints no transistor type (scnmos, scpmoshvt, ndiff, pdiff)" -body {
    set fh [open [file join $::ebbtest::cell::built dff_1.mag]]; set t [read $fh]; close $fh
    regexp -all -inline {<< (scnmos|scpmoshvt|nmos|pmos|ndiff|pdiff|ndiffc|pdiffc) >>} $t
} -result {}

test cell-devices-1.4 "the cell stores the command that regenerates it" -body {
    set fh [open [file join $::ebbtest::cell::built dff_1.mag]]; set t [read $fh]; close $fh
    regexp {string ebb_command ebb::cell dff -drive 1 -w \{[^\}]*mn_clk 0.42[^\}]*\} -l 0.15} $t
} -result 1

# ---- the dense template: no met2 (the router's layer) anywhere in the cell
test cell-template-2.1 "no met2 (69/20) and no via1 (68/44) anywhere in dff_1, subcells included" -body {
    set f [ebbtest::cell::facts]
    list [lsearch -all -inline -glob $f {layer 69/*}] [lsearch -all -inline -glob $f {layer 68/44}] \
        [expr {[lsearch $f {layer 68/20}] >= 0}] [expr {[lsearch $f {layer 67/20}] >= 0}]
} -result {{} {} 1 1}

# ---- ebb::cell_::plan: what the drawing code derives from the nets of a recipe.
# Expected pitches are the template's numbers read off the gencell device (gate 0.15 um,
# S/D contact 0.22 um from the gate centre, diffusion 0.365 um from it, poly spacing 0.21):
# bare node 0.36, shared contact 0.44, shared contact with a W step 0.515, diffusion break
# 0.365 + 0.27 + 0.365 = 1.00; the first gate 0.50 um from the cell edge.
namespace eval ebbtest::plan {}
proc ebbtest::plan::run {bn bp {sizes {}} {gaps {}}} {
    # a three-column recipe in the bottom half only; devices named N1.. P1..
    set root $::ebbtest::root
    set script [string map [list @ROOT@ $root @BN@ [list $bn] @BP@ [list $bp] @S@ [list $sizes] @G@ [list $gaps]] {
        source [file join @ROOT@ lib ebb ebb.tcl]
        set devices {}
        set sizes {mn_a 0.42 mp_a 0.42}
        foreach s @S@ {lappend sizes {*}$s}
        foreach e [concat @BN@ @BP@] {
            if {$e eq "-"} continue
            set d [lindex $e 0]
            set g [expr {[string index $d 0] eq "N" ? "mn_$d" : "mp_$d"}]
            if {![dict exists $sizes $g]} {dict set sizes $g 0.42}
            lappend devices $d $g
        }
        set n [llength @BN@]
        set r [dict create ports {CLK D VGND VNB VPB VPWR Q} devices $devices sites 20 gaps @G@ \
                   rows [dict create B [dict create n @BN@ p @BP@] T [dict create p [lrepeat $n -] n [lrepeat $n -]]]]
        if {[catch {ebb::cell_::plan $r $sizes} pl]} {puts "ERROR: $pl"; exit 0}
        set xs {}
        dict for {c x} [dict get $pl x] {lappend xs [format %.3f $x]}
        set bare {}
        dict for {d v} [dict get $pl devs] {if {[dict get $v bare] ne "none"} {lappend bare $d:[dict get $v bare]}}
        set kinds {}
        for {set c 0} {$c < $n - 1} {incr c} {lappend kinds [dict get $pl kinds $c,Bn]/[dict get $pl kinds $c,Bp]}
        puts [list x $xs bare [lsort $bare] kinds $kinds]
    }]
    lassign [ebbtest::run tclsh << $script] rc out
    return [string trim $out]
}

test cell-plan-1.1 "a two-device stack node is bare (0.36), a node wired elsewhere is contacted (0.44)" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c y VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c y VPWR}}
} -result {x {0.500 0.860 1.300} bare {N1:r N2:l P1:r P2:l} kinds {bare/bare cont/cont}}

test cell-plan-1.2 "different nets meet in both rows: a diffusion break, 1.00 um between the gates" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c z VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c w VPWR}}
} -result {x {0.500 0.860 1.860} bare {N1:r N2:l P1:r P2:l} kinds {bare/bare break/break}}

test cell-plan-1.3 "a W step at a contacted node: 0.515 um, and the device beside the stack draws a bare drain there" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c y VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c y VPWR}} {mn_N3 0.50}
} -result {x {0.500 0.860 1.375} bare {N1:r N2:l N3:l P1:r P2:l P3:l} kinds {bare/bare cont/cont}}

# the pitch of a gap is the greatest any row asks: once with the wider need in the n row,
# once in the p row
test cell-plan-1.4 "the pitch is the row's greater need: n row contacted (0.44), p row bare (0.36)" -body {
    # Q is a port, so the n node is contacted; u joins only two S/D terminals, so it is bare
    ebbtest::plan::run {{N1 a VGND Q} {N2 b Q y}} {{P1 a VPWR u} {P2 b u w}}
} -result {x {0.500 0.940} bare {P1:r P2:l} kinds cont/bare}

test cell-plan-1.5 "the pitch is the row's greater need: n row bare (0.36), p row contacted (0.44)" -body {
    ebbtest::plan::run {{N1 a VGND u} {N2 b u w}} {{P1 a VPWR Q} {P2 b Q y}}
} -result {x {0.500 0.940} bare {N1:r N2:l} kinds bare/cont}

test cell-plan-1.6 "a recipe's least pitch widens a gap; the contacted node keeps one contact" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c y VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c y VPWR}} {} {1 0.60}
} -result {x {0.500 0.860 1.460} bare {N1:r N2:l N3:l P1:r P2:l P3:l} kinds {bare/bare cont/cont}}

test cell-plan-2.1 "a bare node that joins two widths is refused" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c y VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c y VPWR}} {mn_N2 0.50}
} -match glob -result {ERROR: *bare node x between N1 and N2 joins widths 0.42 and 0.50*}

test cell-plan-2.2 "a stack of three (a device bare on both sides) is refused" -body {
    # y is also a gate (of N3), so the n row's node y is contacted; only P2 sits between two bare nodes
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 y y VGND}} {{P1 a VPWR u} {P2 b u v} {P3 c v VPWR}}
} -match glob -result {ERROR: *device P2 would be bare on both sides*}

test cell-plan-2.3 "a least pitch past 0.72 um at a shared node is refused (the diffusions would part)" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c y VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c y VPWR}} {} {1 0.73}
} -match glob -result {ERROR: *gap 1: row B? shares a node*0.73*}

test cell-plan-2.4 "a widened node between two stack devices is refused: only the plain pitch keeps both contacts" -body {
    # Q (a port) between N2 and N3 is contacted; x and w are stack nodes
    ebbtest::plan::run {{N1 a VGND x} {N2 b x Q} {N3 c Q w} {N4 d w VGND}} {- - - -} {} {1 0.60}
} -match glob -result {ERROR: *N2 and N3 are both bare on their far sides; the node between them needs the plain pitch 0.44*}

test cell-plan-2.5 "a break in one row where the other row shares a node is refused" -body {
    ebbtest::plan::run {{N1 a VGND x} {N2 b x y} {N3 c z VGND}} {{P1 a VPWR u} {P2 b u y} {P3 c y VPWR}}
} -match glob -result {ERROR: *gap 1: row Bp shares a node*pitch of 1.00 um (at most 0.72)*}

cleanupTests

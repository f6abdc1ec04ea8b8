# views.test -- part `views`: ebb::views (lib/ebb/views.tcl) and sign-off gate 5's file checks
# (checks/viewcheck.tcl lef, file, lib, pins; flow/8_viewcheck.tcl), with their planted faults
# (tests/faults/views-*.patch).
#
# views-args-*    ebb::views arguments: errors that name the argument, nothing written
# views-lef-*     the LEF ebb::views writes from the built layout (build/dff_1/1_cell, made by `make cells`)
# views-site-*    ebb_site.lef
# views-cdl-*     the CDL, against the hand-written schematic cells/dff_1.spice
# views-lefeq-*   committed LEF equals the regenerated one; a changed, truncated, empty or missing LEF fails
# views-lib-*     committed Liberty within 1 % / 0.5 ps of the regenerated one, just inside and just past
#                 each limit on each side, missing/extra entries, garbled files, one corner alone failing
# views-pins-*    LEF pins on the layout's pin shapes, one pin alone off its shape (each side, just past and
#                 just inside), garbled inputs, and the planted fault views-lef-pin-moved.patch
# views-fault-*   the planted faults applied to a copy of the tree and judged by flow/8_viewcheck.tcl
# views-report-*  flow/8_report.tcl: interpolation and the greater of rise and fall, in both orders
#                 (its fair-comparison table and result file: tests/report.test)
# Expected answers come from the acceptance text of issue 2 (1 %, 0.5 ps, SITE 0.46 x 5.44), from the
# schematic, and from numbers computed here; not from the code under test.
# Inputs from other parts: build/dff_1/1_cell (make cells), build/dff_1/7_views/*.lib (make char).

source [file join [file dirname [info script]] lib common.tcl]

namespace eval vt {
    variable root $::ebbtest::root
    variable cell dff_1
    variable build [file join $root build]
    if {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne ""} {set build $::env(EBB_BUILD)}
    variable n 0
    variable vc [file join $root checks viewcheck.tcl]
}
source $vt::vc

proc vt::need {f} {
    if {![file exists $f]} {error "input $f is missing (run make first)"}
    return $f
}
proc vt::readf {f} {set fh [open $f rb]; set t [read $fh]; close $fh; return $t}
proc vt::writef {f t} {file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh; return $f}
proc vt::tmp {name} {return [file join [ebbtest::tmpdir] views-[incr vt::n]-$name]}

# vt::verdict -- PASS or FAIL from a check's last line.
proc vt::verdict {out} {
    # exec adds "child process exited abnormally" when the program exits non-zero.
    regsub {\n?child process exited abnormally\s*$} [string trim $out] "" out
    set last [lindex [split [string trim $out] \n] end]
    if {$last eq "PASS"} {return PASS}
    if {[string match FAIL* $last]} {return FAIL}
    return "?($last)"
}
# vt::check -- run checks/viewcheck.tcl; result {exitcode PASS|FAIL output}.
proc vt::check {args} {
    variable vc
    lassign [ebbtest::run tclsh $vc {*}$args] rc out
    return [list $rc [verdict $out] $out]
}

# vt::magic_views -- run ebb::views in Magic on a fresh build folder holding a copy of the built cell
# (1_cell) and, if libs is 1, copies of the Liberty files and Verilog model; pre: Tcl run in Magic just
# before ebb::views; magmap: a string map applied to the copied CELL.mag. Result {exitcode output build}.
proc vt::magic_views {cellarg {libs 1} {pre {}} {magmap {}}} {
    variable root; variable build; variable cell
    set b [tmp build]
    file mkdir [file join $b $cell]
    file copy [need [file join $build $cell 1_cell]] [file join $b $cell 1_cell]
    if {[llength $magmap]} {
        set m [file join $b $cell 1_cell $cell.mag]
        writef $m [string map $magmap [readf $m]]
    }
    if {$libs} {
        file mkdir [file join $b $cell 7_views]
        foreach f {dff_1__tt_025C_1v80.lib dff_1__ss_100C_1v60.lib dff_1.v} {
            file copy [need [file join $build $cell 7_views $f]] [file join $b $cell 7_views $f]
        }
    }
    set s [tmp views.tcl]
    writef $s "if {\[catch {\n source [list [file join $root lib ebb views.tcl]]\n $pre\n ebb::views $cellarg\n} err\]} {puts \"ERROR \$err\"; exit 1}\nexit 0\n"
    set cmd [list env EBB_BUILD=$b magic -dnull -noconsole -rcfile $::ebbtest::magicrc $s]
    lassign [ebbtest::run {*}$cmd < /dev/null] rc out
    return [list $rc $out $b]
}

# One ebb::views run shared by the LEF, site and CDL tests.
set vt::main ""
proc vt::main {} {
    if {$vt::main eq ""} {set vt::main [vt::magic_views dff_1]}
    return $vt::main
}

# ---------------------------------------------------------------------------------------------
# ebb::views arguments

test views-args-1.1 {ebb::views with no argument is an error naming the usage} -body {
    lassign [vt::magic_views "" 1] rc out b
    list $rc [regexp {ERROR usage: ebb::views CELL} $out] [file exists [file join $b dff_1 7_views dff_1.lef]]
} -result {1 1 0}

test views-args-1.2 {ebb::views of an unknown cell names it and writes nothing} -body {
    lassign [vt::magic_views nosuchcell 1] rc out b
    list $rc [regexp {ERROR .*nosuchcell.*missing} $out] [llength [glob -nocomplain [file join $b nosuchcell *]]]
} -result {1 1 0}

test views-args-1.3 {ebb::views with PDK_ROOT unset names PDK_ROOT and writes nothing} -body {
    # Magic needs PDK_ROOT to load the kit's tech, so it is unset inside Magic, before ebb::views.
    lassign [vt::magic_views dff_1 1 {unset ::env(PDK_ROOT)}] rc out b
    list $rc [regexp {ERROR .*PDK_ROOT} $out] [file exists [file join $b dff_1 7_views dff_1.lef]]
} -result {1 1 0}

test views-args-1.4 {ebb::views without the Liberty files of ebb::sim fails naming each missing file} -body {
    lassign [vt::magic_views dff_1 0] rc out b
    list $rc [regexp {dff_1__tt_025C_1v80.lib} $out] [regexp {dff_1__ss_100C_1v60.lib} $out] [regexp {dff_1\.v} $out]
} -result {1 1 1 1}

test views-args-1.5 {a layout whose LEFsite is not ebbdbl: an error naming LEFsite, no LEF written} -body {
    lassign [vt::magic_views dff_1 1 {} {"string LEFsite ebbdbl" "string LEFsite unithd"}] rc out b
    list $rc [regexp {ERROR .*LEFsite is 'unithd'} $out] [file exists [file join $b dff_1 7_views dff_1.lef]]
} -result {1 1 0}

test views-args-1.6 {a layout without FIXED_BBOX: an error naming FIXED_BBOX, no LEF written} -body {
    lassign [vt::magic_views dff_1 1 {} {"string FIXED_BBOX" "string OTHER_BBOX"}] rc out b
    list $rc [regexp {ERROR .*FIXED_BBOX} $out] [file exists [file join $b dff_1 7_views dff_1.lef]]
} -result {1 1 0}

test views-args-1.7 {a layout cut off after its first half (garbled): an error, no LEF written} -body {
    set m [file join $vt::build dff_1 1_cell dff_1.mag]
    set t [vt::readf [vt::need $m]]
    set half [string range $t 0 [expr {[string length $t] / 2}]]
    lassign [vt::magic_views dff_1 1 {} [list $t $half]] rc out b
    list $rc [file exists [file join $b dff_1 7_views dff_1.lef]]
} -result {1 0}

# ---------------------------------------------------------------------------------------------
# The LEF

test views-lef-1.1 {ebb::views on the built dff_1 exits 0 and writes LEF, site LEF and CDL} -body {
    lassign [vt::main] rc out b
    set d [file join $b dff_1 7_views]
    list $rc [file size [file join $d dff_1.lef]] [file exists [file join $d ebb_site.lef]] [file exists [file join $d dff_1.cdl]]
} -match regexp -result {^0 [1-9][0-9]* 1 1$}

test views-lef-1.2 {the LEF is a CORE macro on SITE ebbdbl, SYMMETRY X Y, 5.44 um high, width a multiple of 0.46 um} -body {
    lassign [vt::main] rc out b
    set t [vt::readf [file join $b dff_1 7_views dff_1.lef]]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $t - w h
    set k [expr {$w / 0.46}]
    list [regexp {\n\s*CLASS CORE ;} $t] [regexp {\n\s*SITE ebbdbl ;} $t] [regexp {\n\s*SYMMETRY X Y ;} $t] \
        [regexp {\n\s*FOREIGN dff_1 } $t] $h [expr {abs($k - round($k)) < 1e-6}]
} -result {1 1 1 1 5.440 1}

test views-lef-1.3 {the LEF has the seven pins, supplies with USE POWER or GROUND, CLK with USE CLOCK} -body {
    lassign [vt::main] rc out b
    set t [vt::readf [file join $b dff_1 7_views dff_1.lef]]
    set r {}
    foreach {p use} {CLK CLOCK D SIGNAL Q SIGNAL VPWR POWER VPB POWER VGND GROUND VNB GROUND} {
        lappend r $p [regexp "PIN $p\\n(\[^\\n\]*\\n)*?\\s*USE $use ;" $t]
    }
    set r
} -result {CLK 1 D 1 Q 1 VPWR 1 VPB 1 VGND 1 VNB 1}

test views-lef-1.4 {the LEF holds no date or time and two runs give the same bytes} -body {
    lassign [vt::main] rc out b
    lassign [vt::magic_views dff_1] rc2 out2 b2
    set a [vt::readf [file join $b dff_1 7_views dff_1.lef]]
    set c [vt::readf [file join $b2 dff_1 7_views dff_1.lef]]
    list $rc2 [expr {$a eq $c}] [regexp {20[0-9][0-9]|[0-9]+:[0-9]+:[0-9]+|(Mon|Tue|Wed|Thu|Fri|Sat|Sun) } $a]
} -result {0 1 0}

# D's pin holds its own met1 wire too (Magic writes every shape of the pin's net as pin geometry): the
# wire that joins D's two gate contacts across the m1 strip, which a router may use without a contact
# of its own.
test views-lef-1.5 {the LEF has one OBS section and the pins on li1 (signals; D also on its met1 wire) and met1 (VPWR, VGND)} -body {
    lassign [vt::main] rc out b
    set lef [vc::lef_read [file join $b dff_1 7_views dff_1.lef]]
    set r [regexp -all {\n\s*OBS\s*\n} [vt::readf [file join $b dff_1 7_views dff_1.lef]]]
    foreach p {CLK D Q VPWR VGND} {
        lappend r $p [lsort -unique [lmap x [dict get $lef pins $p] {lindex $x 0}]]
    }
    set r
} -result {1 CLK li1 D {li1 met1} Q li1 VPWR {li1 met1} VGND {li1 met1}}

# ---------------------------------------------------------------------------------------------
# Site LEF

test views-site-1.1 {ebb_site.lef: SITE ebbdbl, CLASS CORE, SYMMETRY X Y, SIZE 0.46 BY 5.44} -body {
    lassign [vt::main] rc out b
    set t [vt::readf [file join $b dff_1 7_views ebb_site.lef]]
    regexp {SITE ebbdbl\n(.*?)END ebbdbl} $t - body
    list [regexp {CLASS CORE ;} $body] [regexp {SYMMETRY X Y ;} $body] \
        [regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $body - w h] [expr {$w == 0.46}] [expr {$h == 5.44}] [regexp {END LIBRARY} $t]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# CDL

# vt::schematic -- devices of cells/dff_1.spice read here: dict name -> {d g s b model w l}.
proc vt::schematic {} {
    set d [dict create]
    foreach l [split [vt::readf [file join $vt::root cells dff_1.spice]] \n] {
        # XMname -> Mname: the kit's CDL names a MOS device M<instance>.
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)} $l - n a b c e m w ll]} {
            dict set d $n [list $a $b $c $e $m $w $ll]
        }
    }
    return $d
}

test views-cdl-1.1 {CDL: .SUBCKT dff_1 CLK D VGND VNB VPB VPWR Q and a kit-style .PININFO} -body {
    lassign [vt::main] rc out b
    set t [vt::readf [file join $b dff_1 7_views dff_1.cdl]]
    list [regexp {\n\.SUBCKT dff_1 CLK D VGND VNB VPB VPWR Q\n\*\.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O\n} $t] \
        [regexp {\n\.ENDS\n} $t]
} -result {1 1}

test views-cdl-1.2 {CDL: every device of the schematic, same nodes, model, W and L, and no other} -body {
    lassign [vt::main] rc out b
    set sch [vt::schematic]
    set got [dict create]
    foreach l [split [vt::readf [file join $b dff_1 7_views dff_1.cdl]] \n] {
        if {[regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+m=1\s+w=(\S+)\s+l=(\S+)\s+mult=1$} $l - n a bb c e m w ll]} {
            dict set got $n [list $a $bb $c $e $m $w $ll]
        }
    }
    list [dict size $sch] [expr {[dict size $got] == [dict size $sch]}] \
        [expr {[lsort -stride 2 -index 0 $got] eq [lsort -stride 2 -index 0 $sch]}]
} -result {26 1 1}

test views-cdl-1.3 {the committed views/dff_1.cdl equals the regenerated one} -body {
    lassign [vt::main] rc out b
    lrange [vt::check file [file join $vt::root views dff_1.cdl] [file join $b dff_1 7_views dff_1.cdl]] 0 1
} -result {0 PASS}

# ---------------------------------------------------------------------------------------------
# Committed LEF against the regenerated one

proc vt::committed {f} {return [vt::need [file join $vt::root views $f]]}

test views-lefeq-1.1 {the committed views/dff_1.lef equals the one ebb::views writes now} -body {
    lassign [vt::main] rc out b
    lrange [vt::check lef [vt::committed dff_1.lef] [file join $b dff_1 7_views dff_1.lef]] 0 1
} -result {0 PASS}

test views-lefeq-1.2 {a LEF that differs in one character fails} -body {
    set t [vt::readf [vt::committed dff_1.lef]]
    set i [string first "RECT" $t]
    set f [vt::writef [vt::tmp a.lef] [string replace $t [expr {$i + 5}] [expr {$i + 5}] 9]]
    lrange [vt::check lef $f [vt::committed dff_1.lef]] 0 1
} -result {1 FAIL}

test views-lefeq-1.3 {a missing committed LEF fails} -body {
    lrange [vt::check lef [vt::tmp none.lef] [vt::committed dff_1.lef]] 0 1
} -result {1 FAIL}

test views-lefeq-1.4 {an empty LEF fails, even against an empty one} -body {
    set f [vt::writef [vt::tmp e.lef] ""]
    set g [vt::writef [vt::tmp e2.lef] ""]
    lrange [vt::check lef $f $g] 0 1
} -result {1 FAIL}

test views-lefeq-1.5 {a truncated LEF fails, even against the same truncated copy} -body {
    set t [vt::readf [vt::committed dff_1.lef]]
    set cut [string range $t 0 [expr {[string length $t] / 2}]]
    set f [vt::writef [vt::tmp t.lef] $cut]
    set g [vt::writef [vt::tmp t2.lef] $cut]
    list [lrange [vt::check lef $f [vt::committed dff_1.lef]] 0 1] [lrange [vt::check lef $f $g] 0 1]
} -result {{1 FAIL} {1 FAIL}}

test views-lefeq-1.6 {the committed ebb_site.lef equals the regenerated one; a changed one fails} -body {
    lassign [vt::main] rc out b
    set reg [file join $b dff_1 7_views ebb_site.lef]
    set t [vt::readf [vt::committed ebb_site.lef]]
    set f [vt::writef [vt::tmp s.lef] [string map {5.440 5.450} $t]]
    list [lrange [vt::check file [vt::committed ebb_site.lef] $reg] 0 1] [lrange [vt::check file $f $reg] 0 1]
} -result {{0 PASS} {1 FAIL}}

# ---------------------------------------------------------------------------------------------
# Committed Liberty against the regenerated one

# vt::libpair -- the committed tt Liberty and the regenerated one.
proc vt::lib_committed {{corner tt_025C_1v80}} {return [vt::committed dff_1__$corner.lib]}
proc vt::lib_regen {{corner tt_025C_1v80}} {return [vt::need [file join $vt::build dff_1 7_views dff_1__$corner.lib]]}

# vt::replace_value -- the Liberty text with the k-th number (0-based) of the `values` of table
# TABLE under the group whose header contains HEAD replaced by NEW.
proc vt::replace_value {text head table k new} {
    set g [string first $head $text]
    if {$g < 0} {error "no $head"}
    set t [string first "$table (" $text $g]
    set v [string first "values(" $text $t]
    set e [string first ");" $text $v]
    set vals [string range $text $v $e]
    set nums [regexp -all -inline -indices -- {-?[0-9]+\.[0-9]+} $vals]
    lassign [lindex $nums $k] a z
    return [string replace $text [expr {$v + $a}] [expr {$v + $z}] $new]
}
# vt::value -- the k-th number of that table.
proc vt::value {text head table k} {
    set g [string first $head $text]
    set t [string first "$table (" $text $g]
    set v [string first "values(" $text $t]
    set e [string first ");" $text $v]
    return [lindex [regexp -all -inline -- {-?[0-9]+\.[0-9]+} [string range $text $v $e]] $k]
}

test views-lib-1.1 {the committed tt and ss Liberty files pass against the regenerated ones} -body {
    list [lrange [vt::check lib [vt::lib_committed] [vt::lib_regen]] 0 1] \
         [lrange [vt::check lib [vt::lib_committed ss_100C_1v60] [vt::lib_regen ss_100C_1v60]] 0 1]
} -result {{0 PASS} {0 PASS}}

# Limits on a number pair (committed c, regenerated r) computed here: a time value r = 0.2 ns has
# 1 % = 2 ps > 0.5 ps, so 1 % rules; r = 0.02 ns has 1 % = 0.2 ps < 0.5 ps, so 0.5 ps rules.
# Both files are written here from the regenerated tt Liberty with one cell_rise number set.
proc vt::lib_case {r c} {
    set t [vt::readf [vt::lib_regen]]
    set reg [vt::writef [vt::tmp r.lib] [vt::replace_value $t {timing_type : "rising_edge"} cell_rise 0 $r]]
    set com [vt::writef [vt::tmp c.lib] [vt::replace_value $t {timing_type : "rising_edge"} cell_rise 0 $c]]
    return [lrange [vt::check lib $com $reg] 0 1]
}
test views-lib-2.1 {1 % side, above: 0.2 ns against 0.2019 ns (+0.95 %) passes} -body {vt::lib_case 0.2000000 0.2019000} -result {0 PASS}
test views-lib-2.2 {1 % side, above: 0.2 ns against 0.2021 ns (+1.05 %) fails} -body {vt::lib_case 0.2000000 0.2021000} -result {1 FAIL}
test views-lib-2.3 {1 % side, below: 0.2 ns against 0.1981 ns (-0.95 %) passes} -body {vt::lib_case 0.2000000 0.1981000} -result {0 PASS}
test views-lib-2.4 {1 % side, below: 0.2 ns against 0.1979 ns (-1.05 %) fails} -body {vt::lib_case 0.2000000 0.1979000} -result {1 FAIL}
test views-lib-2.5 {0.5 ps side, above: 0.02 ns against +0.49 ps passes} -body {vt::lib_case 0.0200000 0.0204900} -result {0 PASS}
test views-lib-2.6 {0.5 ps side, above: 0.02 ns against +0.51 ps fails} -body {vt::lib_case 0.0200000 0.0205100} -result {1 FAIL}
test views-lib-2.7 {0.5 ps side, below: 0.02 ns against -0.49 ps passes} -body {vt::lib_case 0.0200000 0.0195100} -result {0 PASS}
test views-lib-2.8 {0.5 ps side, below: 0.02 ns against -0.51 ps fails} -body {vt::lib_case 0.0200000 0.0194900} -result {1 FAIL}

# A capacitance is not a time: 1 % only, no 0.5 ps floor.
proc vt::cap_case {factor} {
    set t [vt::readf [vt::lib_regen]]
    regexp {pin \("CLK"\) \{\s*capacitance : ([0-9.]+);} $t - c
    set n [format %.7f [expr {$c * $factor}]]
    set com [vt::writef [vt::tmp c.lib] [regsub {(pin \("CLK"\) \{\s*capacitance : )[0-9.]+;} $t "\\1$n;"]]
    return [lrange [vt::check lib $com [vt::lib_regen]] 0 1]
}
test views-lib-3.1 {CLK capacitance +0.9 % passes} -body {vt::cap_case 1.009} -result {0 PASS}
test views-lib-3.2 {CLK capacitance +1.1 % fails} -body {vt::cap_case 1.011} -result {1 FAIL}
test views-lib-3.3 {CLK capacitance -0.9 % passes} -body {vt::cap_case 0.991} -result {0 PASS}
test views-lib-3.4 {CLK capacitance -1.1 % fails} -body {vt::cap_case 0.989} -result {1 FAIL}

test views-lib-4.1 {an entry missing from the committed Liberty fails} -body {
    set t [vt::readf [vt::lib_regen]]
    set com [vt::writef [vt::tmp m.lib] [regsub {\n\s*max_capacitance : [0-9.]+;} $t ""]]
    lrange [vt::check lib $com [vt::lib_regen]] 0 1
} -result {1 FAIL}

test views-lib-4.2 {an entry the regenerated Liberty does not have fails} -body {
    set t [vt::readf [vt::lib_regen]]
    set com [vt::writef [vt::tmp x.lib] [regsub {(pin \("Q"\) \{)} $t "\\1\n            max_fanout : 4.0000000;"]]
    lrange [vt::check lib $com [vt::lib_regen]] 0 1
} -result {1 FAIL}

test views-lib-4.3 {a table with one number fewer fails} -body {
    set t [vt::readf [vt::lib_regen]]
    set com [vt::writef [vt::tmp n.lib] [regsub {(values\("[-0-9.]+), [-0-9.]+} $t {\1}]]
    lrange [vt::check lib $com [vt::lib_regen]] 0 1
} -result {1 FAIL}

test views-lib-4.4 {a string that differs fails (timing_sense)} -body {
    set t [vt::readf [vt::lib_regen]]
    set com [vt::writef [vt::tmp s.lib] [string map {non_unate positive_unate} $t]]
    lrange [vt::check lib $com [vt::lib_regen]] 0 1
} -result {1 FAIL}

test views-lib-5.1 {a truncated committed Liberty fails} -body {
    set t [vt::readf [vt::lib_committed]]
    set com [vt::writef [vt::tmp t.lib] [string range $t 0 [expr {[string length $t] * 2 / 3}]]]
    lrange [vt::check lib $com [vt::lib_regen]] 0 1
} -result {1 FAIL}

test views-lib-5.2 {a missing regenerated Liberty fails} -body {
    lrange [vt::check lib [vt::lib_committed] [vt::tmp none.lib]] 0 1
} -result {1 FAIL}

test views-lib-5.3 {an empty Liberty fails, even against an empty one} -body {
    set a [vt::writef [vt::tmp e1.lib] ""]
    set b [vt::writef [vt::tmp e2.lib] ""]
    lrange [vt::check lib $a $b] 0 1
} -result {1 FAIL}

test views-lib-5.4 {a garbled Liberty (a brace removed) fails} -body {
    set t [vt::readf [vt::lib_committed]]
    set i [string last "\}" $t]
    set com [vt::writef [vt::tmp g.lib] [string replace $t $i $i ""]]
    lrange [vt::check lib $com [vt::lib_regen]] 0 1
} -result {1 FAIL}

test views-lib-5.5 {a Liberty with no time_unit fails (the 0.5 ps limit cannot be set)} -body {
    set t [vt::readf [vt::lib_committed]]
    set com [vt::writef [vt::tmp u.lib] [regsub {\n\s*time_unit : "1ns";} $t ""]]
    set reg [vt::writef [vt::tmp u2.lib] [regsub {\n\s*time_unit : "1ns";} [vt::readf [vt::lib_regen]] ""]]
    lrange [vt::check lib $com $reg] 0 1
} -result {1 FAIL}

# One corner alone fails while the other passes, through flow/8_viewcheck.tcl on a copy of views/.
proc vt::flow {views items args} {
    set out [vt::tmp out]
    lassign [ebbtest::run env EBB_BUILD=$vt::build tclsh [file join $vt::root flow 8_viewcheck.tcl] dff_1 \
        -only $items -views $views -out $out {*}$args] rc text
    return [list $rc [vt::verdict $text] $text]
}
proc vt::views_copy {} {
    set d [vt::tmp views]
    file mkdir $d
    foreach f [glob [file join $vt::root views *]] {file copy $f $d}
    return $d
}
proc vt::nudge {file factor} {
    # every cell_rise value of the file times factor
    set t [vt::readf $file]
    set g [string first {cell_rise (} $t]
    set v [string first "values(" $t $g]
    set e [string first ");" $t $v]
    set vals [string range $t $v $e]
    set new [regsub -all -- {[0-9]+\.[0-9]+} $vals {[format %.7f [expr {\0 * FACTOR}]]}]
    set new [subst [string map [list FACTOR $factor] $new]]
    vt::writef $file [string replace $t $v $e $new]
}
test views-lib-6.1 {the tt Liberty alone 2 % off: lib_tt fails, lib_ss passes, the gate fails} -body {
    set d [vt::views_copy]
    vt::nudge [file join $d dff_1__tt_025C_1v80.lib] 1.02
    lassign [vt::flow $d {lib_tt lib_ss}] rc v text
    list $rc $v [regexp {FAIL lib_tt} $text] [regexp {PASS lib_ss} $text]
} -result {1 FAIL 1 1}

test views-lib-6.2 {the ss Liberty alone 2 % off (below): lib_ss fails, lib_tt passes, the gate fails} -body {
    set d [vt::views_copy]
    vt::nudge [file join $d dff_1__ss_100C_1v60.lib] 0.98
    lassign [vt::flow $d {lib_tt lib_ss}] rc v text
    list $rc $v [regexp {PASS lib_tt} $text] [regexp {FAIL lib_ss} $text]
} -result {1 FAIL 1 1}

test views-lib-6.3 {both committed Liberty files untouched: the gate passes} -body {
    lrange [vt::flow [vt::views_copy] {lib_tt lib_ss}] 0 1
} -result {0 PASS}

# ---------------------------------------------------------------------------------------------
# LEF pins on the layout's pin shapes

set vt::pins ""
proc vt::pins {} {
    if {$vt::pins ne ""} {return $vt::pins}
    set f [vt::tmp pins.txt]
    lassign [ebbtest::run klayout -b -r [file join $vt::root flow 8_viewcheck_pins.py] \
        -rd gds=[vt::need [file join $vt::build dff_1 1_cell dff_1.gds]] -rd cell=dff_1 -rd out=$f] rc out
    if {$rc} {error "pin dump failed: $out"}
    set vt::pins $f
    return $f
}
# vt::pin_items -- {pin verdict ...} of a pins check output: a pin is FAIL when any of its rectangles is.
proc vt::pin_items {out} {
    set r [dict create]
    foreach l [split $out \n] {
        if {[regexp {^(ok|FAIL)\s+pin (\S+) } $l - v p]} {
            if {![dict exists $r $p] || $v eq "FAIL"} {dict set r $p $v}
        }
    }
    return $r
}
# vt::move_pin -- committed LEF text with the first PORT RECT of pin P (on LAYER, if given) changed by
# dx1 dy1 dx2 dy2.
proc vt::move_pin {p d {layer ""}} {
    set t [vt::readf [vt::committed dff_1.lef]]
    set i [string first "PIN $p\n" $t]
    if {$layer ne ""} {set i [string first "LAYER $layer ;" $t $i]}
    set r [string first "RECT " $t $i]
    set e [string first ";" $t $r]
    set coords [lrange [string range $t $r [expr {$e - 1}]] 1 4]
    set new "RECT"
    foreach c $coords dd $d {append new [format " %.3f" [expr {$c + $dd}]]}
    append new " "
    return [vt::writef [vt::tmp moved.lef] [string replace $t $r [expr {$e - 1}] $new]]
}

test views-pins-1.1 {every pin of the committed LEF lies on its layout pin shape} -body {
    set c [vt::check pins [vt::committed dff_1.lef] [vt::pins]]
    list {*}[lrange $c 0 1] [lsort -unique [lmap {p v} [vt::pin_items [lindex $c 2]] {set v}]]
} -result {0 PASS ok}

# Each side of the CLK pin's rectangle pushed 5 nm past the edge that lies on its shape's own edge
# fails alone (the other pins pass); the same rectangle 5 nm inside passes.
foreach {n side d} {
    1 left  {-0.005 0 0 0}
    2 right {0 0 0.005 0}
    3 bottom {0 -0.005 0 0}
    4 top    {0 0 0 0.005}
} {
    test views-pins-2.$n "CLK pin's $side edge 5 nm past the layout shape: CLK alone fails" -body {
        # The CLK rectangle's sides all lie on its shape's boundary (checked in views-pins-2.0).
        set c [vt::check pins [vt::move_pin CLK $d] [vt::pins]]
        set it [vt::pin_items [lindex $c 2]]
        list {*}[lrange $c 0 1] [dict get $it CLK] [lsort -unique [lmap {p v} $it {if {$p eq "CLK"} continue; set v}]]
    } -result {1 FAIL FAIL ok}
    test views-pins-3.$n "CLK pin's $side edge 5 nm inside: passes" -body {
        set c [vt::check pins [vt::move_pin CLK [lmap x $d {expr {-$x}}]] [vt::pins]]
        lrange $c 0 1
    } -result {0 PASS}
}
test views-pins-2.0 {the CLK rectangle of the committed LEF equals the bounding box of the CLK pin shapes (so 5 nm out crosses the edge)} -body {
    set lef [vc::lef_read [vt::committed dff_1.lef]]
    set r [lrange [lindex [dict get $lef pins CLK] 0] 1 4]
    set xs {}; set ys {}
    foreach l [split [vt::readf [vt::pins]] \n] {
        if {[regexp {^SHAPE CLK li1 (\S+) (\S+) (\S+) (\S+)} $l - a b c d]} {lappend xs $a $c; lappend ys $b $d}
    }
    set bb [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    expr {[lmap v $r {format %.3f $v}] eq [lmap v $bb {format %.3f $v}]}
} -result 1

test views-pins-4.1 {Q moved by 0.46 um (one track) off its shape: Q alone fails} -body {
    set c [vt::check pins [vt::move_pin Q {0.46 0 0.46 0}] [vt::pins]]
    set it [vt::pin_items [lindex $c 2]]
    list {*}[lrange $c 0 1] [dict get $it Q] [lsort -unique [lmap {p v} $it {if {$p eq "Q"} continue; set v}]]
} -result {1 FAIL FAIL ok}

test views-pins-4.2 {a supply pin (VPWR's met1 rail) moved down 0.5 um: VPWR alone fails} -body {
    set c [vt::check pins [vt::move_pin VPWR {0 -0.5 0 -0.5} met1] [vt::pins]]
    set it [vt::pin_items [lindex $c 2]]
    list {*}[lrange $c 0 1] [dict get $it VPWR] [lsort -unique [lmap {p v} $it {if {$p eq "VPWR"} continue; set v}]]
} -result {1 FAIL FAIL ok}

test views-pins-4.3 {a pin named in the LEF but absent from the layout fails} -body {
    set t [vt::readf [vt::committed dff_1.lef]]
    set f [vt::writef [vt::tmp r.lef] [string map {"PIN D\n" "PIN DX\n" "END D\n" "END DX\n"} $t]]
    lrange [vt::check pins $f [vt::pins]] 0 1
} -result {1 FAIL}

test views-pins-5.1 {a pin dump with no END line (truncated) fails} -body {
    set t [vt::readf [vt::pins]]
    set f [vt::writef [vt::tmp p.txt] [string map {END ""} $t]]
    lrange [vt::check pins [vt::committed dff_1.lef] $f] 0 1
} -result {1 FAIL}

test views-pins-5.2 {a missing pin dump fails} -body {
    lrange [vt::check pins [vt::committed dff_1.lef] [vt::tmp none.txt]] 0 1
} -result {1 FAIL}

test views-pins-5.3 {a truncated LEF fails the pin check} -body {
    set t [vt::readf [vt::committed dff_1.lef]]
    set f [vt::writef [vt::tmp t.lef] [string range $t 0 [expr {[string length $t] / 2}]]]
    lrange [vt::check pins $f [vt::pins]] 0 1
} -result {1 FAIL}

test views-pins-5.4 {a GDS without the cell: the dump exits non-zero and the gate fails} -body {
    set d [vt::views_copy]
    set f [vt::writef [vt::tmp x.gds] ""]
    lrange [vt::flow $d pins -gds $f] 0 1
} -result {1 FAIL}

test views-pins-5.5 {the pin dump reads labels: the dump of the built GDS names all seven pins} -body {
    set names {}
    foreach l [split [vt::readf [vt::pins]] \n] {if {[regexp {^SHAPE (\S+)} $l - n]} {lappend names $n}}
    lsort -unique $names
} -result {CLK D Q VGND VNB VPB VPWR}

# ---------------------------------------------------------------------------------------------
# Planted faults, applied to a copy of the tree

test views-fault-1.1 {views-lef-pin-moved.patch: the LEF pin check fails on the moved pin alone} -body {
    set t [ebbtest::copy_tree tests/faults/views-lef-pin-moved.patch]
    lassign [vt::flow [file join $t views] pins] rc v text
    set rpt [vt::readf [lindex [regexp -inline {report (\S+pins\.rpt)} $text] 1]]
    set it [vt::pin_items $rpt]
    list $rc $v [lsort -unique [lmap {p v} $it {if {$v ne "FAIL"} continue; set p}]]
} -result {1 FAIL CLK}

test views-fault-1.2 {views-lef-pin-moved.patch: the LEF equality check fails too} -body {
    set t [ebbtest::copy_tree tests/faults/views-lef-pin-moved.patch]
    lrange [vt::flow [file join $t views] lef] 0 1
} -result {1 FAIL}

test views-fault-2.1 {views-lib-delay-halved.patch: the Liberty check fails (tt), ss still passes} -body {
    set t [ebbtest::copy_tree tests/faults/views-lib-delay-halved.patch]
    lassign [vt::flow [file join $t views] {lib_tt lib_ss}] rc v text
    list $rc $v [regexp {FAIL lib_tt} $text] [regexp {PASS lib_ss} $text]
} -result {1 FAIL 1 1}

test views-fault-2.2 {the unpatched copy passes the same items (the fault, not the copy, fails)} -body {
    set t [ebbtest::copy_tree]
    lrange [vt::flow [file join $t views] {lib_tt lib_ss pins lef}] 0 1
} -result {0 PASS}

# ---------------------------------------------------------------------------------------------
# The report

namespace eval rpt {}
proc rpt::load {} {
    if {[info commands ::rp::greater] eq ""} {
        set argv {}
        set src [vt::readf [file join $vt::root flow 8_report.tcl]]
        set src [string range $src 0 [string first "if \{\[catch \{rp::main" $src]-1]
        namespace eval :: [list set root $vt::root]
        namespace eval :: $src
    }
}
test views-report-1.1 {the greater of rise and fall, rise greater and fall greater (both orders)} -body {
    rpt::load
    list [rp::greater 0.12 0.08] [rp::greater 0.08 0.12] [rp::greater -0.03 -0.01] [rp::greater -0.01 -0.03]
} -result {0.12 0.12 -0.01 -0.01}

test views-report-1.2 {bilinear interpolation: exact on table points, linear between them} -body {
    rpt::load
    set ix1 {0.1 0.2}; set ix2 {1 3}; set v {{10 30} {20 60}}
    lmap x [list [rp::interp2 $ix1 $ix2 $v 0.1 1] [rp::interp2 $ix1 $ix2 $v 0.2 3] [rp::interp2 $ix1 $ix2 $v 0.15 2] \
        [rp::interp2 $ix1 $ix2 $v 0.2 2]] {format %.3f $x}
} -result {10.000 60.000 30.000 40.000}

test views-report-1.3 {the report of dff_1: every figure row of both tables (12 in the first, 15 in the same-bench table), the kit cell, the command and commit} -body {
    set f [vt::tmp r.md]
    lassign [ebbtest::run tclsh [file join $vt::root flow 8_report.tcl] dff_1 -out $f] rc out
    set t [vt::readf $f]
    list $rc [regexp {make report} $t] [regexp {commit [0-9a-f]{7}} $t] [regexp {dfxtp_1} $t] \
        [regexp -all {\n\| [A-Z][^|]+ \| -?[0-9.]+ (?:um2|ps|fJ|fF) \|} $t] [regexp {Shortfalls} $t]
} -result {0 1 1 1 27 1}

test views-report-1.4 {the committed reports/dff_1.md is what flow/8_report.tcl writes now} -body {
    set f [vt::tmp r.md]
    lassign [ebbtest::run tclsh [file join $vt::root flow 8_report.tcl] dff_1 -out $f] rc out
    expr {[vt::readf $f] eq [vt::readf [vt::need [file join $vt::root reports dff_1.md]]]}
} -result 1

test views-report-1.5 {a missing Liberty makes the report fail, not print blanks} -body {
    lassign [ebbtest::run tclsh [file join $vt::root flow 8_report.tcl] dff_1 -lib [vt::tmp none.lib] -out [vt::tmp x.md]] rc out
    set rc
} -result 1

cleanupTests

# xor.test -- tests of the XOR gate (issue 2, sign-off gate 6): flow/9_xor.py, checks/xor.tcl,
# mk/xor.mk (`make xor`, `make xor-run`).
#
# Inputs: a kit cell (sky130_fd_sc_hd__dfxtp_1) extracted by flow/9_xor.py into its own GDS under
# build/tests/; a 1.38 x 5.44 um case cell of two kit inv_1 instances plus a met1 rectangle
# (tests/cases/drc/make_case.tcl), which equals no kit cell; a missing and an empty GDS; a GDS whose
# cell has no shapes; the real dff_1 built from source in a copy of the tree. The number of kit cells
# expected is counted here from the kit's GDS by a third way (a byte search for the STRNAME record
# header of each structure name), not by the script or the verdict under test.

source [file join [file dirname [info script]] lib common.tcl]

namespace eval xortest {
    variable root $::ebbtest::root
    variable tmp [file join [ebbtest::tmpdir] xor]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    variable nv 0
}
file delete -force $xortest::tmp
file mkdir $xortest::tmp

# xortest::xor -- make xor-run on CELL in GDS into tmp/OUT: {exitcode output}
proc xortest::xor {cell gds out} {
    variable root; variable tmp
    return [ebbtest::run make -s -C $root xor-run XOR_CELL=$cell XOR_GDS=$gds XOR_OUT=[file join $tmp $out]]
}
proc xortest::final {out} {
    set last ""
    foreach l [split $out \n] {if {[regexp {^(PASS$|FAIL: )} $l]} {set last $l}}
    return $last
}
proc xortest::readf {p} {set fh [open $p]; set t [read $fh]; close $fh; return $t}
proc xortest::writef {p t} {set fh [open $p w]; puts -nonewline $fh $t; close $fh}
# xortest::field -- value of the report line "KEY value" in report file P, or "".
proc xortest::field {p key} {
    if {![file exists $p]} {return ""}
    if {[regexp -line "^$key (.*)\$" [readf $p] - v]} {return $v}
    return ""
}

# Kit cells counted a third way: each structure name is a STRNAME record, whose 4-byte header is
# (length, 0x06, 0x06); count the BGNSTR records (length 28, type 0x05, datatype 0x02) each followed
# by such a header. Byte patterns, not a record walk (checks/xor.tcl walks the records).
proc xortest::kitcount {} {
    variable kit
    set fh [open $kit rb]; set d [read $fh]; close $fh
    set n 0
    set i 0
    set pat [binary format H* 001c0502]
    while {[set i [string first $pat $d $i]] >= 0} {
        binary scan [string range $d [expr {$i + 28}] [expr {$i + 31}]] Sucuc len t dt
        if {$t == 6 && $dt == 6} {incr n}
        incr i 4
    }
    return $n
}
set xortest::nkit [xortest::kitcount]

# inputs
set xortest::dfx [file join $xortest::tmp dfxtp_1.gds]
lassign [ebbtest::run klayout -b -r [file join $xortest::root flow 9_xor.py] -rd extract=sky130_fd_sc_hd__dfxtp_1 \
    -rd kit_gds=$xortest::kit -rd out=$xortest::dfx] xortest::exrc xortest::exout
set xortest::cases [file join $xortest::tmp cases]
lassign [ebbtest::run env EBB_CASE_NAME=m1edge_14 EBB_CASE_KIND=edge EBB_CASE_GAP=14 EBB_CASE_OUT=$xortest::cases \
    magic -dnull -noconsole -rcfile $::ebbtest::magicrc [file join $xortest::root tests cases drc make_case.tcl] \
    < /dev/null] xortest::caserc
set xortest::emptyfile [file join $xortest::tmp empty.gds]
xortest::writef $xortest::emptyfile ""
# a GDS holding a cell named blank with no shapes
set xortest::blank [file join $xortest::tmp blank.gds]
xortest::writef [file join $xortest::tmp blank.py] "import pya\nly = pya.Layout()\nly.create_cell('blank')\nly.write('$xortest::blank')\n"
ebbtest::run klayout -b -r [file join $xortest::tmp blank.py]

test xor-count-0.1 {the kit's GDS holds more than 400 cells (counted here)} -body {
    expr {$xortest::nkit > 400}
} -result 1

test xor-self-1.1 {a kit cell (dfxtp_1, extracted into build/) is found equal to itself: the gate fails and names it} -body {
    lassign [xortest::xor sky130_fd_sc_hd__dfxtp_1 $xortest::dfx self] code out
    set rpt [file join $xortest::tmp self xor.rpt]
    list $xortest::exrc [expr {$code != 0}] [regexp -line {^equal sky130_fd_sc_hd__dfxtp_1 R0$} [xortest::readf $rpt]] \
        [string match "FAIL: *equal to sky130_fd_sc_hd__dfxtp_1*" [xortest::final $out]]
} -result {0 1 1 1}

test xor-self-1.2 {the self-comparison compared every kit cell (count made here)} -body {
    set rpt [file join $xortest::tmp self xor.rpt]
    list [expr {[xortest::field $rpt compared] == $xortest::nkit}] [expr {[xortest::field $rpt kitcells] == $xortest::nkit}]
} -result {1 1}

test xor-self-1.3 {the kit's dfxtp_1 placed mirrored (MX) and moved inside another cell is still found equal} -body {
    set g [file join $xortest::tmp flipped.gds]
    xortest::writef [file join $xortest::tmp flipped.py] [string map [list @KIT@ $xortest::kit @OUT@ $g] {
import pya
kit = pya.Layout()
kit.read('@KIT@')
ly = pya.Layout()
ly.dbu = kit.dbu
top = ly.create_cell('flipped')
sub = ly.create_cell('sub')
sub.copy_tree(kit.cell('sky130_fd_sc_hd__dfxtp_1'))
top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(pya.Trans.M0, 12340, 5670)))
ly.write('@OUT@')
}]
    lassign [ebbtest::run klayout -b -r [file join $xortest::tmp flipped.py]] krc
    lassign [xortest::xor flipped $g flipped] code out
    set rpt [file join $xortest::tmp flipped xor.rpt]
    list $krc [expr {$code != 0}] [regexp -line {^equal sky130_fd_sc_hd__dfxtp_1 MX$} [xortest::readf $rpt]]
} -result {0 1 1}

test xor-pass-2.1 {a cell equal to no kit cell passes, with every kit cell compared} -body {
    lassign [xortest::xor m1edge_14 [file join $xortest::cases m1edge_14.gds] case] code out
    set rpt [file join $xortest::tmp case xor.rpt]
    list $xortest::caserc $code [xortest::final $out] [expr {[xortest::field $rpt compared] == $xortest::nkit}] \
        [regexp -line {^equal } [xortest::readf $rpt]]
} -result {0 0 PASS 1 0}

test xor-input-3.1 {missing input GDS: FAIL} -body {
    lassign [xortest::xor dff_1 [file join $xortest::tmp nosuch.gds] missing] code out
    list [expr {$code != 0}] [string match "FAIL: *" [xortest::final $out]] [file exists [file join $xortest::tmp missing xor.rpt]]
} -result {1 1 0}

test xor-input-3.2 {empty input GDS (0 bytes): FAIL} -body {
    lassign [xortest::xor dff_1 $xortest::emptyfile empty] code out
    list [expr {$code != 0}] [string match "FAIL: *" [xortest::final $out]] [file exists [file join $xortest::tmp empty xor.rpt]]
} -result {1 1 0}

test xor-input-3.3 {a GDS whose cell has no shapes on diff, poly or met1: FAIL} -body {
    lassign [xortest::xor blank $xortest::blank blank] code out
    list [file exists $xortest::blank] [expr {$code != 0}] [string match "FAIL: *" [xortest::final $out]]
} -result {1 1 1}

test xor-input-3.4 {a cell name that is not in the GDS: FAIL} -body {
    lassign [xortest::xor dff_1 [file join $xortest::cases m1edge_14.gds] wrongname] code out
    list [expr {$code != 0}] [string match "FAIL: *" [xortest::final $out]]
} -result {1 1}

# verdict on damaged copies of the passing report
proc xortest::verdict {cell rpt {kit ""}} {
    variable root
    if {$kit eq ""} {set kit $xortest::kit}
    return [ebbtest::run tclsh [file join $root checks xor.tcl] $cell $rpt $kit]
}
proc xortest::damaged {map} {
    variable tmp; variable nv
    set p [file join $tmp v[incr nv].rpt]
    set t [readf [file join $tmp case xor.rpt]]
    foreach {from to} $map {
        if {[string first $from $t] < 0} {error "'$from' not in the report"}
        set t [string map [list $from $to] $t]
    }
    writef $p $t
    return $p
}

test xor-verdict-4.1 {the undamaged report passes} -body {
    lassign [xortest::verdict m1edge_14 [xortest::damaged {}]] code out
    list $code [xortest::final $out]
} -result {0 PASS}

set n 1
foreach {title map} [list \
    {one kit cell fewer compared} [list "compared $xortest::nkit" "compared [expr {$xortest::nkit - 1}]"] \
    {one kit cell more compared} [list "compared $xortest::nkit" "compared [expr {$xortest::nkit + 1}]"] \
    {the script counted one kit cell fewer} [list "kitcells $xortest::nkit" "kitcells [expr {$xortest::nkit - 1}]"] \
    {a kit cell listed as equal} [list "compared" "equal sky130_fd_sc_hd__inv_1 MX\ncompared"] \
    {no end line (cut short)} [list "end\n" ""] \
    {an unparsed line} [list "compared" "something else\ncompared"] \
    {an empty layer of the cell} [list "shapes " "shapes 0 "] \
    {another layer set} [list "layers 65/20 66/20 68/20" "layers 65/20 66/20"] \
    {no compared line} [list "compared $xortest::nkit\n" ""] \
    {report for another cell} [list "cell m1edge_14" "cell other"] \
    {compared against another kit file} [list "kit " "kit /nokit/"] \
] {
    incr n
    test xor-verdict-4.$n "damaged report fails: $title" -body {
        lassign [xortest::verdict m1edge_14 [xortest::damaged $map]] code out
        list $code [string match "FAIL: *" [xortest::final $out]]
    } -result {1 1}
}

test xor-verdict-4.20 {an empty report and a missing report fail} -body {
    set p [file join $xortest::tmp emptyreport.rpt]
    xortest::writef $p ""
    lassign [xortest::verdict m1edge_14 $p] c1 o1
    lassign [xortest::verdict m1edge_14 [file join $xortest::tmp none.rpt]] c2 o2
    list $c1 [string match "FAIL: *" [xortest::final $o1]] $c2 [string match "FAIL: *" [xortest::final $o2]]
} -result {1 1 1 1}

test xor-verdict-4.21 {a kit GDS cut short (no ENDLIB) fails the verdict} -body {
    set p [file join $xortest::tmp cutkit.gds]
    set fh [open $xortest::kit rb]; set d [read $fh 100000]; close $fh
    set fh [open $p wb]; puts -nonewline $fh $d; close $fh
    lassign [xortest::verdict m1edge_14 [file join $xortest::tmp case xor.rpt] $p] code out
    list $code [string match "FAIL: *" [xortest::final $out]]
} -result {1 1}

test xor-cell-5.1 {dff_1 built from source (make xor in a copy of the tree) equals no kit cell} -body {
    set d [ebbtest::copy_tree]
    lassign [ebbtest::run make -s -C $d BUILD=$d/build xor] code out
    set rpt [file join $d build dff_1 9_xor xor.rpt]
    list $code [xortest::final $out] [expr {[xortest::field $rpt compared] == $xortest::nkit}] \
        [file exists [file join $d build dff_1 9_xor verdict.txt]]
} -result {0 PASS 1 1}

cleanupTests

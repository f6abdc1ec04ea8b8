# extract.tcl -- ebb::extract: Magic extraction of an ebb-scan cell (part `lvs`).
#
# Sourced by the package `ebb` (lib/ebb/ebb.tcl); runs inside Magic 8.3 with the
# sky130A technology loaded.  Defines ::ebb::extract and helpers in ::ebb::extract_.
#
#   ebb::extract CELL            -> BUILD/CELL/3_lvs/CELL.spice
#       LVS netlist: flat, no parasitics (ext2spice lvs style), .subckt CELL with the
#       ports in the layout's port order (the LVS gate compares that order with the
#       schematic's; it is not rewritten here).
#   ebb::extract CELL -rc        -> BUILD/CELL/4_rc/CELL.rc.spice  (parasitic netlist)
#                                   BUILD/CELL/4_rc/CELL.c.spice   (C-only, for comparison)
#   option -build DIR            build folder (default: the package's ::ebb::build, else
#                                $env(EBB_BUILD), else ROOT/build)
#
# The layout is read from BUILD/CELL/1_cell/CELL.mag (device subcells beside it).  It is
# flattened into a scratch cell before extraction, and `extract path` is set to the run
# folder before `extract all`, so .ext files go only to the folder `work` of BUILD/CELL/<step>.
#
# How the parasitic netlist is made.  Magic's own RC output (extract do resistance,
# extresist all, ext2spice extresist on) was seen here to put each resisted net's whole
# capacitance, coupling included, to the substrate as distributed node capacitors while
# also keeping the coupling capacitors: on the kit's dfxtp_1 the CLK net came to 0.82 fF
# against 0.49 fF in a C-only extraction (../shared/tool-facts.md says the same).  So the
# RC netlist is built from two Magic runs of the same flattened layout:
#   - from Magic's RC run: the device lines (terminals on the resistor subnodes) and the
#     resistor networks, unchanged;
#   - from the C-only run: every capacitor.  A C-only capacitor between nets A and B is
#     split over the subnode pairs on which Magic's RC run put capacitance between the
#     two nets, in proportion to Magic's values there (the substrate capacitance of a
#     resisted net thus follows Magic's distribution along the net); where Magic's RC run
#     has none between them it goes between the nets' main nodes.
# Magic chooses which nets get resistor networks (extresist tolerance 10): on dff_1 it was
# the 7 port nets of 21; the other nets keep one node each.
# Each net's total capacitance is therefore that of the C-only extraction, which
# checks/rc.tcl then checks independently.  Devices must be the same in both runs.
#
# Errors (a bad cell name, a missing layout, an unknown option, a technology other than
# sky130A) are raised before anything is written.  Stale outputs are deleted before a run,
# so a run that fails leaves no netlist.

namespace eval ebb {
    namespace export extract
}
namespace eval ebb::extract_ {
    # project root: lib/ebb/extract.tcl -> ../..
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable flatprefix ebbflat__
}

# ebb::extract_::build_dir -- the build folder: -build, else the package's ::ebb::build
# (lib/ebb/ebb.tcl), else $env(EBB_BUILD), else ROOT/build.
proc ebb::extract_::build_dir {opt} {
    variable root
    if {$opt ne ""} {return [file normalize $opt]}
    if {[info exists ::ebb::build] && $::ebb::build ne ""} {return [file normalize $::ebb::build]}
    if {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne ""} {
        return [file normalize $::env(EBB_BUILD)]
    }
    return [file join $root build]
}

proc ebb::extract {cell args} {
    set rc 0
    set buildopt ""
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            -rc {set rc 1}
            -build {
                if {$i + 1 >= [llength $args]} {error "ebb::extract: option -build needs a folder"}
                set buildopt [lindex $args [incr i]]
            }
            default {error "ebb::extract: unknown argument \"$a\" (expected -rc or -build DIR)"}
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "ebb::extract: bad cell name \"$cell\" (letters, digits and _ only, starting with a letter)"
    }
    set build [ebb::extract_::build_dir $buildopt]
    set mag [file join $build $cell 1_cell $cell.mag]
    if {![file isfile $mag]} {
        error "ebb::extract: no layout for cell \"$cell\": $mag is missing (make cells draws it)"
    }
    if {[catch {tech name} tn] || $tn ne "sky130A"} {
        error "ebb::extract: Magic's technology is \"$tn\", not sky130A (start Magic with the sky130A magicrc)"
    }
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk [file normalize $::env(PDK_ROOT)]
        if {[string first $pdk/ [file normalize $build]/] == 0} {
            error "ebb::extract: build folder $build is under PDK_ROOT"
        }
    }

    set lvsdir [file join $build $cell 3_lvs]
    set rcdir [file join $build $cell 4_rc]
    if {!$rc} {
        set out [file join $lvsdir $cell.spice]
        file delete -force $out
        ebb::extract_::run $cell $mag [file join $lvsdir work] lvs $out
        return $out
    }
    set rcout [file join $rcdir $cell.rc.spice]
    set cout [file join $rcdir $cell.c.spice]
    file delete -force $rcout $cout
    set raw [file join $rcdir work rc magic.rc.spice]
    set craw [file join $rcdir work conly $cell.c.spice]
    file delete -force $raw $craw
    ebb::extract_::run $cell $mag [file join $rcdir work conly] conly $craw
    ebb::extract_::run $cell $mag [file join $rcdir work rc] rc $raw
    set tmp $rcout.tmp
    ebb::extract_::rebuild $raw $craw $cell $tmp
    file rename -force $tmp $rcout
    file copy -force $craw $cout
    return $rcout
}

# ebb::extract_::run -- one Magic extraction of the flattened cell.
#   mode lvs: ext2spice lvs (no parasitics); conly: the same with every capacitor
#   (cthresh 0); rc: extract do resistance + extresist, resistor networks kept.
# Writes `out` with its .subckt renamed to `cell`.
proc ebb::extract_::run {cell mag dir mode out} {
    variable flatprefix
    file delete -force $dir
    file mkdir $dir
    set flat $flatprefix$cell
    # load the layout from its own folder (its device subcells are beside it)
    load [file rootname $mag]
    if {[cellname list self] ne $cell} {
        error "ebb::extract: loading $mag gave cell \"[cellname list self]\", not \"$cell\""
    }
    if {[lsearch -exact [cellname list allcells] $flat] >= 0} {
        cellname delete $flat
    }
    flatten $flat
    load $flat
    extract path $dir
    extract style ngspice()
    if {$mode eq "rc"} {
        extract do resistance
    } else {
        extract no resistance
    }
    extract all
    if {$mode eq "rc"} {
        extresist tolerance 10
        extresist all
    }
    if {$mode eq "lvs"} {
        ext2spice lvs
    } else {
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice subcircuits top on
        ext2spice scale off
        ext2spice hierarchy off
    }
    ext2spice extresist [expr {$mode eq "rc" ? "on" : "off"}]
    set tmp [file join $dir $flat.spice]
    file delete -force $tmp
    ext2spice -p $dir -o $tmp
    # restore the default for whatever runs next in this Magic
    extract no resistance
    ext2spice extresist off
    load $cell
    cellname delete $flat
    if {![file isfile $tmp] || [file size $tmp] == 0} {
        error "ebb::extract: Magic extracted nothing from $mag ($mode run; an unreadable .mag loads as an empty cell: see Magic's messages)"
    }
    ebb::extract_::rename $tmp $flat $cell $out
}

# ebb::extract_::rename -- copy a netlist, renaming subckt `from` to `to`.
proc ebb::extract_::rename {in from to out} {
    set fh [open $in]; set text [read $fh]; close $fh
    set lines {}
    set seen 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $l - name rest] && $name eq $from} {
            set l ".subckt $to$rest"
            incr seen
        } elseif {[regexp {^\* NGSPICE file created from} $l]} {
            set l "* $to: extracted by ebb::extract from its flattened layout"
        }
        lappend lines $l
    }
    # a .mag that Magic cannot parse loads as an empty cell and extracts to nothing
    if {![regexp -line {^[Xx]} $text]} {
        error "ebb::extract: Magic extracted no device from $to (an unreadable .mag loads as an empty cell: see Magic's messages)"
    }
    if {$seen != 1} {error "ebb::extract: netlist $in has $seen .subckt $from lines (1 expected)"}
    file mkdir [file dirname $out]
    set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
}

# ebb::extract_::cards -- logical lines of a SPICE file (continuations joined, comments,
# blank lines and inline "$" comments dropped).
proc ebb::extract_::cards {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s\$.*$} $l {} l
        if {[string index $l 0] eq "+"} {
            lset out end "[lindex $out end] [string range $l 1 end]"
            continue
        }
        lappend out $l
    }
    return $out
}

# ebb::extract_::num -- a SPICE value to a double.
proc ebb::extract_::num {text} {
    set t [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $t - n s]} {
        error "ebb::extract: not a number: $text"
    }
    set k [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18 {} 1.0]
    if {![dict exists $k $s]} {error "ebb::extract: unknown scale in $text"}
    return [expr {double($n) * [dict get $k $s]}]
}

# ebb::extract_::rebuild -- the parasitic netlist: devices and resistors of Magic's RC run,
# capacitors of the C-only run split as described at the top of this file.
proc ebb::extract_::rebuild {rcfile cfile cell out} {
    set head ""; set devs {}; set res {}; set rcaps {}
    foreach l [ebb::extract_::cards $rcfile] {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -nocase -- [lindex $w 0] {
            .subckt {set head $l}
            .ends - .end {}
            X* {lappend devs $l}
            R* {lappend res [lrange $w 1 3]}
            C* {lappend rcaps [list [lindex $w 1] [lindex $w 2] [ebb::extract_::num [lindex $w 3]]]}
            default {error "ebb::extract: unexpected line in Magic's RC netlist: $l"}
        }
    }
    set cdevs {}; set ccaps {}; set cnodes {}
    foreach l [ebb::extract_::cards $cfile] {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -nocase -- [lindex $w 0] {
            .subckt {lappend cnodes {*}[lrange $w 2 end]}
            .ends - .end {}
            X* {lappend cdevs $l; lappend cnodes {*}[lrange $w 1 4]}
            C* {
                lappend ccaps [list [lindex $w 1] [lindex $w 2] [ebb::extract_::num [lindex $w 3]]]
                lappend cnodes [lindex $w 1] [lindex $w 2]
            }
            default {error "ebb::extract: unexpected line in the C-only netlist: $l"}
        }
    }
    if {$head eq "" || ![llength $devs]} {error "ebb::extract: Magic's RC netlist $rcfile has no subckt or no devices"}
    # devices must agree: same (model w l) multiset
    set key {}
    foreach set [list $devs $cdevs] {
        set k {}
        foreach l $set {
            set w [regexp -all -inline {\S+} $l]
            set p {}
            foreach t $w {if {[regexp -nocase {^([wl])=(.*)$} $t - a b]} {dict set p [string tolower $a] $b}}
            lappend k [list [lindex $w 5] [dict get $p w] [dict get $p l]]
        }
        lappend key [lsort $k]
    }
    if {[lindex $key 0] ne [lindex $key 1]} {
        error "ebb::extract: devices of the RC run and the C-only run differ"
    }
    set cnodes [lsort -unique $cnodes]
    # RC nodes: every node of devices, resistors, capacitors and ports
    set rnodes [lrange [regexp -all -inline {\S+} $head] 2 end]
    foreach l $devs {lappend rnodes {*}[lrange [regexp -all -inline {\S+} $l] 1 4]}
    foreach r $res {lappend rnodes [lindex $r 0] [lindex $r 1]}
    foreach c $rcaps {lappend rnodes [lindex $c 0] [lindex $c 1]}
    set rnodes [lsort -unique $rnodes]
    # union-find over resistors
    array set up {}
    foreach n $rnodes {set up($n) $n}
    foreach r $res {
        set a [ebb::extract_::find up [lindex $r 0]]
        set b [ebb::extract_::find up [lindex $r 1]]
        if {$a ne $b} {set up($a) $b}
    }
    set netof {}
    set rootname {}
    foreach n $rnodes {
        if {$n in $cnodes} {
            set r [ebb::extract_::find up $n]
            if {[dict exists $rootname $r] && [dict get $rootname $r] ne $n} {
                error "ebb::extract: resistors join nets [dict get $rootname $r] and $n"
            }
            dict set rootname $r $n
        }
    }
    foreach n $rnodes {
        set r [ebb::extract_::find up $n]
        if {![dict exists $rootname $r]} {error "ebb::extract: RC node $n belongs to no C-only net"}
        dict set netof $n [dict get $rootname $r]
    }
    foreach n $cnodes {
        if {![dict exists $netof $n]} {error "ebb::extract: net $n of the C-only netlist is not in the RC netlist"}
    }
    # Magic's RC capacitance between each pair of nets, per node pair
    set weights {}
    foreach c $rcaps {
        lassign $c a b v
        set na [dict get $netof $a]; set nb [dict get $netof $b]
        if {$na eq $nb} continue
        if {[string compare $na $nb] > 0} {lassign [list $a $b $na $nb] b a nb na}
        dict lappend weights "$na $nb" [list $a $b $v]
    }
    set fh [open $out w]
    puts $fh "* $cell: parasitic netlist made by ebb::extract -rc."
    puts $fh "* Devices and resistor networks: Magic extract do resistance + extresist."
    puts $fh "* Capacitors: Magic's C-only extraction of the same layout, each split over the"
    puts $fh "* subnodes where Magic's RC run put capacitance between the same two nets."
    puts $fh [regsub {^\.subckt\s+\S+} $head ".subckt $cell"]
    foreach l $devs {puts $fh $l}
    set i 0
    foreach r $res {puts $fh "R$i [join $r { }]"; incr i}
    set i 0
    foreach c $ccaps {
        lassign $c a b v
        if {$a eq $b} continue
        set pair [expr {[string compare $a $b] < 0 ? "$a $b" : "$b $a"}]
        set sum 0.0
        if {[dict exists $weights $pair]} {
            foreach p [dict get $weights $pair] {set sum [expr {$sum + abs([lindex $p 2])}]}
        }
        if {$sum > 0} {
            foreach p [dict get $weights $pair] {
                lassign $p x y wv
                puts $fh [format "C%d %s %s %.6gf" $i $x $y [expr {$v * 1e15 * abs($wv) / $sum}]]
                incr i
            }
        } else {
            puts $fh [format "C%d %s %s %.6gf" $i $a $b [expr {$v * 1e15}]]
            incr i
        }
    }
    puts $fh ".ends"
    close $fh
}

proc ebb::extract_::find {arr n} {
    upvar 1 $arr up
    while {$up($n) ne $n} {
        set up($n) $up($up($n))
        set n $up($n)
    }
    return $n
}

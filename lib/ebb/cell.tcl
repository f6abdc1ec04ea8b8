# cell.tcl -- ebb::cell: size, place and wire one cell of a family, as Magic's device
# generators do it: _defaults, _check, _draw.  Any recipe (cells/<family>.tcl) is drawn by
# this one file on the dense template of lib/ebb/template.tcl.
#
#   ebb::cell FAMILY -drive N ?-w {group width ...}? ?-l 0.15?
#
# A recipe is data (see cells/dff.tcl for the full format):
#   ports, drives, sites, sizes (size group -> W), devices (device -> size group)
#   rows    {B {n ROW p ROW} T {p ROW n ROW}}: each ROW a list, one entry per column,
#           "-" (no device) or {DEVICE GATE LEFTNET RIGHTNET}
#   heads   gate contacts: {COLUMN ROW ZONE DX Y}: the poly segment of COLUMN holding ROW
#           (Bn Bp Tp Tn) gets a licon at x = column x + DX, y = Y in zone ZONE (B or T,
#           y given for the bottom half)
#   gaps    {GAP PITCH ...}: least pitch between column GAP and GAP+1, beyond the derived one
#   wires   met1 and li1 wires between terminals (see ebb::cell_::draw_wire)
#   pins    {NAME HALF x1 y1 x2 y2}: li1 pin shapes
# From the nets alone the code derives: which neighbours share a source/drain, whether a
# shared node is bare (only two S/D terminals and nothing else on the net) or contacted,
# where a row breaks its diffusion, the column pitches, which gates join into one poly
# segment (across the middle rail too), the li1 straps of rail nodes to their rail, and the
# li1 strips that join an nfet and a pfet S/D of the same net in one column.
#
# The parameters are stored as properties of the cell (ebb_family, ebb_drive, ebb_sizes,
# ebb_command), so the layout says how to regenerate itself.

namespace eval ebb::cell_ {
    variable rowsof {B {n p} T {p n}}
}

# ebb::cell_::recipe -- load a family's recipe and return it.
#   family: family name (e.g. dff); result: the recipe dict
#   Raises an error naming the family when cells/<family>.tcl does not exist.
proc ebb::cell_::recipe {family} {
    set f [file join $::ebb::root cells $family.tcl]
    if {![regexp {^[a-z][a-z0-9]*$} $family] || ![file exists $f]} {
        set known [lsort [lmap p [glob -nocomplain -directory [file join $::ebb::root cells] *.tcl] \
                              {file rootname [file tail $p]}]]
        error "ebb::cell: unknown cell family '$family' (known: $known)"
    }
    # the recipe sets the dict r in this proc's scope
    set r {}
    source $f
    return $r
}

# ebb::cell_::_defaults -- the default parameters of a family.
#   family: family name; result: dict {drive 1 sizes {group width ...} l 0.15}
proc ebb::cell_::_defaults {family} {
    set r [recipe $family]
    return [dict create drive 1 sizes [dict get $r sizes] l 0.15]
}

# ebb::cell_::_check -- check and complete the parameters; raise a clear error that names
# the bad argument.  Nothing is written before this passes.
#   family: family name; params: dict from the command line (drive, w, l)
#   result: the completed parameter dict {drive N sizes {...} l 0.15}
proc ebb::cell_::_check {family params} {
    ebb::pdkroot
    set p [_defaults $family]
    set r [recipe $family]
    set drives [dict get $r drives]
    set drive [dict get $params drive]
    if {![string is integer -strict $drive] || $drive ni $drives} {
        error "ebb::cell: -drive $drive is not built for family $family (built: $drives)"
    }
    dict set p drive $drive
    set l [dict get $params l]
    if {![string is double -strict $l] || abs($l - 0.15) > 1e-9} {
        error "ebb::cell: -l $l: L must be 0.15 um (the ebb-scan specification, paragraph \"Under these commands\")"
    }
    set w [dict get $params w]
    if {[llength $w] % 2} {error "ebb::cell: -w needs pairs of group name and width, got '$w'"}
    set sizes [dict get $p sizes]
    foreach {g v} $w {
        if {![dict exists $sizes $g]} {
            error "ebb::cell: -w: unknown device group '$g' (groups: [dict keys $sizes])"
        }
        if {![string is double -strict $v]} {error "ebb::cell: -w $g: width '$v' is not a number"}
        if {[string index $g 1] eq "n"} {
            if {$v < $::ebb::t::wn_min - 1e-9} {error "ebb::cell: -w $g $v: nfet W must be at least $::ebb::t::wn_min um"}
            if {$v > $::ebb::t::wn_max + 1e-9} {
                error "ebb::cell: -w $g $v: nfet W above the template's $::ebb::t::wn_max um"
            }
        } else {
            if {$v < $::ebb::t::wp_min - 1e-9} {error "ebb::cell: -w $g $v: pfet W must be at least $::ebb::t::wp_min um"}
            if {$v > $::ebb::t::wp_max + 1e-9} {
                error "ebb::cell: -w $g $v: pfet W above the template's $::ebb::t::wp_max um"
            }
        }
        # magic::gencell draws W in 0.01 um steps: refuse what it would round
        if {abs($v / 0.01 - round($v / 0.01)) > 1e-6} {
            error "ebb::cell: -w $g $v: width is not a multiple of 0.01 um (gencell's step)"
        }
        dict set sizes $g $v
    }
    # one line, canonical: the sizes go into .mag properties, where a newline breaks the file
    dict set p sizes [list {*}$sizes]
    return $p
}

# ebb::cell -- build one cell: check the arguments, draw, save .mag and GDS.
#   family: family name; args: -drive N, -w {group width ...}, -l 0.15
#   result: the cell name (e.g. dff_1); files in build/<cell>/1_cell/
proc ebb::cell {family args} {
    set params [dict create drive 1 w {} l 0.15]
    if {[llength $args] % 2} {error "ebb::cell: options come in pairs: $args"}
    foreach {k v} $args {
        switch -- $k {
            -drive {dict set params drive $v}
            -w     {dict set params w $v}
            -l     {dict set params l $v}
            default {error "ebb::cell: unknown option '$k' (options: -drive -w -l)"}
        }
    }
    set p [ebb::cell_::_check $family $params]
    return [ebb::cell_::_draw $family $p]
}

# ---------------------------------------------------------------- planning (no Magic calls)

# ebb::cell_::plan -- derive the geometry of a recipe: devices, S/D nodes, column x,
# poly segments.  Pure Tcl, so tests can call it without Magic.
#   r: recipe; sizes: group -> W
#   result: dict with keys ncol x {col x...} devs {name {half row col type w gate l r bare}}
#           nodes {half,row,col,side {net kind x1 x2}} segs {col {{rows net} ...}}
#           width (um) need (least width in um)
proc ebb::cell_::plan {r sizes} {
    variable rowsof
    set rows [dict get $r rows]
    set devgrp [dict get $r devices]
    # every row has the same number of columns
    set ncol -1
    foreach h {B T} {
        foreach t [dict get $rowsof $h] {
            set n [llength [dict get $rows $h $t]]
            if {$ncol < 0} {set ncol $n}
            if {$n != $ncol} {error "ebb: recipe row $h$t has $n columns, the others $ncol"}
        }
    }
    # devices
    set devs [dict create]
    set sdcount [dict create]
    set gatenets [dict create]
    foreach h {B T} {
        foreach t [dict get $rowsof $h] {
            set c 0
            foreach e [dict get $rows $h $t] {
                if {$e ne "-"} {
                    if {[llength $e] != 4} {error "ebb: recipe row $h$t column $c: want {DEVICE GATE LEFT RIGHT} or -, got {$e}"}
                    lassign $e name gate ln rn
                    if {![dict exists $devgrp $name]} {error "ebb: device $name (row $h$t) has no size group in the recipe"}
                    if {[dict exists $devs $name]} {error "ebb: device $name is placed twice"}
                    set grp [dict get $devgrp $name]
                    if {[string index $grp 1] ne $t} {error "ebb: device $name of group $grp stands in the $t row"}
                    dict set devs $name [dict create half $h row $t col $c w [dict get $sizes $grp] \
                                             gate $gate l $ln r $rn bare none]
                    dict incr sdcount $ln
                    dict incr sdcount $rn
                    dict set gatenets $gate 1
                }
                incr c
            }
        }
    }
    if {[lsort [dict keys $devs]] ne [lsort [dict keys $devgrp]]} {
        error "ebb: recipe places {[lsort [dict keys $devs]]} but lists devices {[lsort [dict keys $devgrp]]}"
    }
    set ports [dict get $r ports]
    set rails {VGND VPWR}
    # gaps between columns c and c+1: the least pitch each row asks, and the kind of node
    set need [dict create]
    set kinds [dict create]
    for {set c 0} {$c < $ncol - 1} {incr c} {
        set pmin 0.0
        foreach h {B T} {
            foreach t [dict get $rowsof $h] {
                set a [lindex [dict get $rows $h $t] $c]
                set b [lindex [dict get $rows $h $t] [expr {$c + 1}]]
                if {$a eq "-" || $b eq "-"} {dict set kinds $c,$h$t open; continue}
                set na [lindex $a 3]; set nb [lindex $b 2]
                set wa [dict get $devs [lindex $a 0] w]; set wb [dict get $devs [lindex $b 0] w]
                if {$na ne $nb} {
                    dict set kinds $c,$h$t break
                    set p $::ebb::t::p_break
                } elseif {[dict get $sdcount $na] == 2 && ![dict exists $gatenets $na] \
                              && $na ni $ports && $na ni $rails} {
                    dict set kinds $c,$h$t bare
                    if {abs($wa - $wb) > 1e-9} {
                        error "ebb: bare node $na between [lindex $a 0] and [lindex $b 0] joins widths $wa and $wb: a stack keeps one W"
                    }
                    set p $::ebb::t::p_bare
                } else {
                    dict set kinds $c,$h$t cont
                    set p [expr {abs($wa - $wb) > 1e-9 ? $::ebb::t::p_step : $::ebb::t::p_cont}]
                }
                if {$p > $pmin} {set pmin $p}
            }
        }
        if {[dict exists $r gaps] && [dict exists [dict get $r gaps] $c]} {
            set gx [dict get $r gaps $c]
            if {$gx > $pmin} {set pmin $gx}
        }
        # a shared node must keep its two diffusions overlapped
        foreach h {B T} {
            foreach t [dict get $rowsof $h] {
                set k [dict get $kinds $c,$h$t]
                if {$k in {bare cont} && $pmin > $::ebb::t::p_shmax + 1e-9} {
                    error "ebb: gap $c: row $h$t shares a node, but another row or the recipe asks a pitch of $pmin um (at most $::ebb::t::p_shmax)"
                }
            }
        }
        dict set need $c $pmin
    }
    # column x
    set x [dict create 0 $::ebb::t::edge]
    for {set c 1} {$c < $ncol} {incr c} {
        dict set x $c [ebb::t::g [expr {[dict get $x [expr {$c - 1}]] + [dict get $need [expr {$c - 1}]]}]]
    }
    set last [expr {[dict get $x [expr {$ncol - 1}]] + $::ebb::t::edge}]
    set width [expr {[dict get $r sites] * $::ebb::t::site}]
    # bare sides of devices, and the S/D nodes.  A stack node is bare on both devices.  A
    # contacted node keeps two coincident contacts at the plain pitch; at a wider pitch (a W
    # step, or room for gate contacts) only one device keeps its contact and the other
    # draws a bare drain there, since two contacts that overlap in part are not squares
    # (the kit's KLayout deck, licon.1).
    set bareside [dict create]
    foreach h {B T} {
        foreach t [dict get $rowsof $h] {
            set row [dict get $rows $h $t]
            for {set c 0} {$c < $ncol - 1} {incr c} {
                if {[dict get $kinds $c,$h$t] eq "bare"} {
                    dict set bareside [lindex [lindex $row $c] 0],r 1
                    dict set bareside [lindex [lindex $row [expr {$c + 1}]] 0],l 1
                }
            }
        }
    }
    set keep [dict create]
    foreach h {B T} {
        foreach t [dict get $rowsof $h] {
            set row [dict get $rows $h $t]
            for {set c 0} {$c < $ncol - 1} {incr c} {
                if {[dict get $kinds $c,$h$t] ne "cont"} continue
                set pitch [expr {[dict get $x [expr {$c + 1}]] - [dict get $x $c]}]
                if {$pitch < $::ebb::t::p_cont + 1e-9} {dict set keep $c,$h$t both; continue}
                set a [lindex [lindex $row $c] 0]; set b [lindex [lindex $row [expr {$c + 1}]] 0]
                if {[dict exists $bareside $a,l]} {
                    set k l
                } elseif {[dict exists $bareside $b,r]} {
                    set k r
                } elseif {[dict get $devs $a w] > [dict get $devs $b w] + 1e-9} {
                    set k r
                } else {
                    set k l
                }
                # k: the device that keeps its contact (l: the left one)
                if {$k eq "l"} {
                    if {[dict exists $bareside $b,r]} {error "ebb: gap $c row $h$t: $a and $b are both bare on their far sides; the node between them needs the plain pitch $::ebb::t::p_cont"}
                    dict set bareside $b,l 1
                } else {
                    dict set bareside $a,r 1
                }
                dict set keep $c,$h$t $k
            }
        }
    }
    set nodes [dict create]
    foreach h {B T} {
        foreach t [dict get $rowsof $h] {
            set row [dict get $rows $h $t]
            for {set c 0} {$c < $ncol} {incr c} {
                set e [lindex $row $c]
                if {$e eq "-"} continue
                lassign $e name gate ln rn
                set X [dict get $x $c]
                set bl [dict exists $bareside $name,l]; set br [dict exists $bareside $name,r]
                if {$bl && $br} {
                    error "ebb: device $name would be bare on both sides (a stack of three, or a stack device beside a widened node)"
                }
                if {$bl} {dict set devs $name bare l}
                if {$br} {dict set devs $name bare r}
                set kl [expr {$c > 0 ? [dict get $kinds [expr {$c - 1}],$h$t] : "open"}]
                set kr [expr {$c < $ncol - 1 ? [dict get $kinds $c,$h$t] : "open"}]
                foreach side {l r} k [list $kl $kr] net [list $ln $rn] {
                    set key $h,$t,$c,$side
                    if {$k eq "bare"} {
                        set sx [expr {$side eq "l" ? $X - $::ebb::t::sd_dx : $X + $::ebb::t::sd_dx}]
                        dict set nodes $key [list $net bare $sx $sx]
                        continue
                    }
                    # the contact that serves this node
                    if {$k eq "cont"} {
                        set g [expr {$side eq "l" ? $c - 1 : $c}]
                        set kk [dict get $keep $g,$h$t]
                        if {$kk in {both l}} {
                            set sx [expr {[dict get $x $g] + $::ebb::t::sd_dx}]
                        } else {
                            set sx [expr {[dict get $x [expr {$g + 1}]] - $::ebb::t::sd_dx}]
                        }
                    } else {
                        set sx [expr {$side eq "l" ? $X - $::ebb::t::sd_dx : $X + $::ebb::t::sd_dx}]
                    }
                    dict set nodes $key [list $net cont $sx $sx]
                }
            }
        }
    }
    # poly segments per column: neighbouring rows (Bn Bp Tp Tn) with the same gate net
    set segs [dict create]
    for {set c 0} {$c < $ncol} {incr c} {
        set cur {}
        set curnet ""
        set list {}
        foreach hr {Bn Bp Tp Tn} {
            set h [string index $hr 0]; set t [string index $hr 1]
            set e [lindex [dict get $rows $h $t] $c]
            if {$e eq "-"} {
                if {[llength $cur]} {lappend list [list $cur $curnet]}
                set cur {}; set curnet ""
                continue
            }
            set gnet [lindex $e 1]
            if {[llength $cur] && $gnet eq $curnet} {
                lappend cur $hr
            } else {
                if {[llength $cur]} {lappend list [list $cur $curnet]}
                set cur [list $hr]; set curnet $gnet
            }
        }
        if {[llength $cur]} {lappend list [list $cur $curnet]}
        dict set segs $c $list
    }
    return [dict create ncol $ncol x $x devs $devs nodes $nodes segs $segs kinds $kinds \
                width $width need $last]
}

# ---------------------------------------------------------------- drawing

# ebb::cell_::_draw -- draw a checked cell and write it.
#   family: family name; p: checked parameters
#   result: the cell name
proc ebb::cell_::_draw {family p} {
    set r [recipe $family]
    set cell ${family}_[dict get $p drive]
    set sizes [dict get $p sizes]
    set pl [plan $r $sizes]
    set W [dict get $pl width]
    if {[dict get $pl need] > $W + 1e-9} {
        set s [expr {int(ceil([dict get $pl need] / $::ebb::t::site - 1e-9))}]
        error "ebb: $cell needs [format %.3f [dict get $pl need]] um ($s sites); the recipe gives [dict get $r sites] sites"
    }
    set dir [ebb::rundir $cell 1_cell]
    foreach f [glob -nocomplain -directory $dir *.mag *.gds] {file delete $f}
    set devnames [dict keys [dict get $pl devs]]

    # a fresh cell: drop this cell and its device cells if an earlier call made them (a
    # second ebb::cell in one session must not keep the old devices).  Magic's commands run
    # at level #0: called from a namespace proc they misbehave (docs/notes-on-the-tools.md).
    uplevel #0 {cellname create ebb_scratch}
    uplevel #0 {load ebb_scratch}
    foreach name [concat [list $cell] [lmap d $devnames {string cat ${cell}_ $d}]] {
        if {[uplevel #0 [list cellname list exists $name]] ne "0"} {
            uplevel #0 [list cellname delete $name]
        }
    }
    cellname create $cell
    load $cell
    snap internal
    set H $::ebb::t::H

    # devices
    dict for {name d} [dict get $pl devs] {
        set h [dict get $d half]; set t [dict get $d row]; set w [dict get $d w]
        set X [dict get $pl x [dict get $d col]]
        set yb [expr {$t eq "n" ? $::ebb::t::nd_bot + $w / 2.0 : $::ebb::t::pd_top - $w / 2.0}]
        ebb::t::device $cell $name $t $w $X [ebb::t::my $h $yb] [dict get $d bare]
        load $cell
    }
    # gate poly and contacts
    set heads [heads $r $pl]
    # S/D straps
    straps $pl
    # rails, wells
    rails $W
    # wires
    foreach wdef [dict get $r wires] {draw_wire $wdef $pl $heads}
    # pins and labels
    foreach pdef [dict get $r pins] {pin $pdef}
    labels $r $W

    # properties
    property FIXED_BBOX "0 0 [ebb::t::iu $W] [ebb::t::iu $H]"
    property LEFclass CORE
    property LEFsite ebbdbl
    property LEFsymmetry "X Y"
    set iw [ebb::t::iu $W]
    set mirror {{y} {list [expr {5.44 - [lindex $y 1]}] [expr {5.44 - [lindex $y 0]}]}}
    foreach {lay ys} [list NSDM [list $::ebb::t::nsdm_y [apply $mirror $::ebb::t::nsdm_y]] \
                          PSDM [list $::ebb::t::psdm_y] HVTP [list $::ebb::t::hvtp_y] \
                          NPC [list $::ebb::t::npc_y [apply $mirror $::ebb::t::npc_y]]] {
        set v {}
        foreach y $ys {lappend v 0 [ebb::t::iu [lindex $y 0]] $iw [ebb::t::iu [lindex $y 1]]}
        property MASKHINTS_$lay [join $v " "]
    }
    # areaid.standardc (81/4) over the whole cell: Magic makes it only from standard-cell
    # device types in the same cell, and the devices here are in subcells
    property MASKHINTS_STDCELL "0 0 $iw [ebb::t::iu $H]"
    property ebb_family $family
    property ebb_drive [dict get $p drive]
    property ebb_sizes $sizes
    property ebb_command "ebb::cell $family -drive [dict get $p drive] -w {$sizes} -l [dict get $p l]"

    # write: the cell and its device cells.  Magic's `save PATH` would rename the cell to
    # PATH, so each cell is saved by name from inside the run folder.
    select clear
    box values 0 0 0 0
    set here [pwd]
    cd $dir
    try {
        foreach ch [lmap d $devnames {string cat ${cell}_ $d}] {
            uplevel #0 [list load $ch]
            uplevel #0 [list save $ch]
        }
        uplevel #0 [list load $cell]
        uplevel #0 [list save $cell]
        uplevel #0 [list gds write $cell.gds]
    } finally {
        cd $here
    }
    return $cell
}

# ebb::cell_::rowspan -- y range (cell coordinates) of a row's diffusion for a width w.
#   hr: Bn Bp Tp Tn; w: W in um; result: {y1 y2}
proc ebb::cell_::rowspan {hr w} {
    set h [string index $hr 0]; set t [string index $hr 1]
    if {$t eq "n"} {
        set a $::ebb::t::nd_bot; set b [expr {$::ebb::t::nd_bot + $w}]
    } else {
        set a [expr {$::ebb::t::pd_top - $w}]; set b $::ebb::t::pd_top
    }
    set a [ebb::t::my $h $a]; set b [ebb::t::my $h $b]
    return [lsort -real [list $a $b]]
}

# ebb::cell_::heads -- draw each column's poly segments and their gate contacts.
#   r: recipe; pl: plan; result: dict {col,ROW,ZONE {x y}} of every contact (cell coordinates)
proc ebb::cell_::heads {r pl} {
    set rows [dict get $r rows]
    set out [dict create]
    set want [dict create]
    foreach hd [dict get $r heads] {
        if {[llength $hd] < 5 || [llength $hd] > 6} {error "ebb: head {$hd}: want {COLUMN ROW ZONE DX Y ?ORIENT?}"}
        lassign $hd c hr z dx y o
        if {$o eq ""} {set o vv}
        if {[string length $o] == 1} {append o v}
        if {$hr ni {Bn Bp Tp Tn} || $z ni {B T} || ![regexp {^[vh][vh]$} $o]} {
            error "ebb: head {$hd}: ROW is Bn Bp Tp or Tn, ZONE B or T, ORIENT v h vv vh hv or hh"
        }
        dict lappend want $c [list $hr $z $dx $y $o]
    }
    dict for {c segl} [dict get $pl segs] {
        set X [dict get $pl x $c]
        foreach seg $segl {
            lassign $seg srows net
            # y extent of the segment's devices
            set ys {}
            foreach hr $srows {
                set h [string index $hr 0]; set t [string index $hr 1]
                set e [lindex [dict get $rows $h $t] $c]
                set w [dict get $pl devs [lindex $e 0] w]
                lappend ys {*}[rowspan $hr $w]
            }
            set mine {}
            if {[dict exists $want $c]} {
                foreach hw [dict get $want $c] {
                    if {[lindex $hw 0] in $srows} {lappend mine $hw}
                }
            }
            if {![llength $mine]} {
                error "ebb: column $c: the gate segment {$srows} (net $net) has no contact in the recipe's heads"
            }
            foreach hw $mine {
                lassign $hw hr z dx y o
                set yc [ebb::t::my $z $y]
                set xc [ebb::t::g [expr {$X + $dx}]]
                set ylo [expr {min([tcl::mathfunc::min {*}$ys], $yc)}]
                set yhi [expr {max([tcl::mathfunc::max {*}$ys], $yc)}]
                # the segment's line must not cross a device of another segment
                foreach hr2 {Bn Bp Tp Tn} {
                    if {$hr2 in $srows} continue
                    set h2 [string index $hr2 0]; set t2 [string index $hr2 1]
                    set e2 [lindex [dict get $rows $h2 $t2] $c]
                    if {$e2 eq "-"} continue
                    lassign [rowspan $hr2 [dict get $pl devs [lindex $e2 0] w]] a b
                    if {$a < $yhi && $b > $ylo} {
                        error "ebb: column $c: the contact of segment {$srows} in zone $z crosses the $hr2 device"
                    }
                }
                set ys [list $ylo $yhi]
                # licon, its poly head and li1 pad: the poly encloses the licon by 0.05, and by
                # 0.08 on two opposite sides (licon.8a): in y when ORIENT's first letter is v,
                # in x when h; the li1 pad encloses it by 0.08 on two opposite sides (li.5): in
                # y when the second letter is v, in x when h
                lassign [expr {[string index $o 0] eq "v" ? {0.135 0.165} : {0.165 0.135}}] ex ey
                lassign [expr {[string index $o 1] eq "v" ? {0.085 0.165} : {0.165 0.085}}] lx ly
                ebb::t::paint polycont C [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
                ebb::t::paint poly C [expr {$xc - $ex}] [expr {$yc - $ey}] [expr {$xc + $ex}] [expr {$yc + $ey}]
                ebb::t::paint poly C [expr {min($X - 0.075, $xc - $ex)}] [expr {$yc - 0.135}] \
                    [expr {max($X + 0.075, $xc + $ex)}] [expr {$yc + 0.135}]
                ebb::t::paint locali C [expr {$xc - $lx}] [expr {$yc - $ly}] [expr {$xc + $lx}] [expr {$yc + $ly}]
                dict set out $c,$hr,$z [list $xc $yc]
                foreach s $srows {dict set out $c,$s,$z [list $xc $yc]}
            }
            # the gate line through the segment's rows and out to its contacts
            ebb::t::paint poly C [expr {$X - 0.075}] [lindex $ys 0] [expr {$X + 0.075}] [lindex $ys 1]
        }
    }
    return $out
}

# ebb::cell_::straps -- li1 that the nets alone decide: each rail node to its rail, and a
# strip joining an nfet and a pfet S/D of the same net at the same place in one half.
#   pl: plan
proc ebb::cell_::straps {pl} {
    set nodes [dict get $pl nodes]
    dict for {key v} $nodes {
        lassign [split $key ,] h t c side
        lassign $v net kind x1 x2
        if {$kind ne "cont"} continue
        set a [expr {$x1 - 0.085}]; set b [expr {$x2 + 0.085}]
        if {($net eq "VGND" && $t eq "n") || ($net eq "VPWR" && $t eq "p")} {
            if {$t eq "n"} {
                ebb::t::paint locali $h $a 0.0 $b [expr {$::ebb::t::nd_bot + 0.10}]
            } else {
                ebb::t::paint locali $h $a [expr {$::ebb::t::pd_top - 0.10}] $b 2.72
            }
        } elseif {$net in {VGND VPWR}} {
            error "ebb: $net on a [expr {$t eq "n" ? "nfet" : "pfet"}] S/D (half $h column $c): not drawn by this template"
        }
        # n-p join: the same net at the same place in the other row of this half
        if {$t eq "n" && $net ni {VGND VPWR}} {
            set ok [dict exists $nodes $h,p,$c,$side]
            if {$ok} {
                lassign [dict get $nodes $h,p,$c,$side] pnet pkind px1 px2
                if {$pnet eq $net && $pkind eq "cont"} {
                    # one 0.17 um strip at the middle of the node: the gate contacts of the
                    # two neighbouring columns keep li1 spacing from it
                    set xm [ebb::t::g [expr {(min($x1, $px1) + max($x2, $px2)) / 2.0}]]
                    ebb::t::paint locali $h [expr {$xm - 0.085}] [expr {$::ebb::t::nd_bot - 0.02}] \
                        [expr {$xm + 0.085}] [expr {$::ebb::t::pd_top + 0.02}]
                }
            }
        }
    }
}

# ebb::cell_::rowrange -- the y range (bottom-half coordinates) of the narrowest device in a
# row around a column (the column and its two neighbours): where a node's S/D li1 surely lies,
# from which ebb::cell_::term extends li1 to a wire.
proc ebb::cell_::rowrange {pl h t c} {
    set ws {}
    dict for {name d} [dict get $pl devs] {
        if {[dict get $d half] eq $h && [dict get $d row] eq $t && [dict get $d col] in [list $c [expr {$c + 1}] [expr {$c - 1}]]} {
            lappend ws [dict get $d w]
        }
    }
    set w [tcl::mathfunc::min {*}$ws]
    if {$t eq "n"} {return [list $::ebb::t::nd_bot [expr {$::ebb::t::nd_bot + $w}]]}
    return [list [expr {$::ebb::t::pd_top - $w}] $::ebb::t::pd_top]
}

# ebb::cell_::term -- where a wire terminal is, and the li1 that reaches it.
#   h: the wire's half; y: the wire's y (bottom-half coordinates); tdef: the terminal
#     {sd COLUMN l|r n|p}  the S/D node at that side of the column, in that row
#     {h COLUMN ROW}       the gate contact of the segment holding ROW, in the wire's half
#     {x X}                a point without contact at x = X
#     {c COLUMN DX}        a point without contact at the column's x + DX
#     {mc COLUMN DX}       a contact at the column's x + DX onto li1 that another wire draws
#     {m X}                a contact at x = X onto li1 that another wire draws
#   result: {x contact?}; draws the li1 from the terminal to y
proc ebb::cell_::term {h y tdef pl heads} {
    set kind [lindex $tdef 0]
    switch -- $kind {
        sd {
            lassign $tdef - c side t
            set key $h,$t,$c,$side
            if {![dict exists [dict get $pl nodes] $key]} {error "ebb: wire terminal {$tdef}: no S/D there in half $h"}
            lassign [dict get $pl nodes $key] net k x1 x2
            if {$k ne "cont"} {error "ebb: wire terminal {$tdef}: the node $net there is bare"}
            set x [ebb::t::g [expr {($x1 + $x2) / 2.0}]]
            # li1 from the node's own li1 to y
            set e [rowrange $pl $h $t $c]
            set ya [expr {[lindex $e 0] - 0.02}]; set yb [expr {[lindex $e 1] + 0.02}]
            if {$y - 0.085 < $ya || $y + 0.085 > $yb} {
                ebb::t::paint locali $h [expr {$x - 0.085}] [expr {min($ya, $y - 0.085)}] \
                    [expr {$x + 0.085}] [expr {max($yb, $y + 0.085)}]
            }
            return [list $x 1]
        }
        h {
            lassign $tdef - c hr
            set key $c,$hr,$h
            if {![dict exists $heads $key]} {error "ebb: wire terminal {$tdef}: no gate contact of row $hr in zone $h"}
            lassign [dict get $heads $key] xc yc
            # li1 from the pad to the wire, so that a contact at y lies on li1
            set yl [ebb::t::my $h $y]
            ebb::t::paint locali C [expr {$xc - 0.085}] [expr {min($yl, $yc) - 0.085}] \
                [expr {$xc + 0.085}] [expr {max($yl, $yc) + 0.085}]
            return [list $xc 1]
        }
        x {return [list [lindex $tdef 1] 0]}
        c {return [list [ebb::t::g [expr {[dict get $pl x [lindex $tdef 1]] + [lindex $tdef 2]}]] 0]}
        mc {return [list [ebb::t::g [expr {[dict get $pl x [lindex $tdef 1]] + [lindex $tdef 2]}]] 1]}
        m {return [list [lindex $tdef 1] 1]}
    }
    error "ebb: unknown wire terminal '$tdef'"
}

# ebb::cell_::mcon -- an li1-met1 contact with its met1 pad at (x, y), y for half h.
proc ebb::cell_::mcon {h x y} {
    ebb::t::paint viali $h [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    ebb::t::paint metal1 $h [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# ebb::cell_::draw_wire -- draw one wire of the recipe.
#   wdef: {m1 NET HALF Y TERM ...}: a met1 wire at y with an mcon at each terminal
#         {li NET HALF Y TERM ...}: an li1 wire at y
#         {m1v NET HALF POINT Y1 Y2}, {liv NET HALF POINT Y1 Y2}: a vertical met1 (0.14 wide)
#         or li1 (0.17 wide) piece at the x of POINT ({x X} or {c COLUMN DX})
#   y in bottom-half coordinates (mirrored for T); terminals as in ebb::cell_::term
proc ebb::cell_::draw_wire {wdef pl heads} {
    lassign $wdef kind net h y
    if {$kind in {m1v liv}} {
        # a vertical piece: {m1v|liv NET HALF X Y1 Y2}, x from a terminal-free point
        lassign $wdef kind net h xdef y1 y2
        if {$h ni {B T}} {error "ebb: wire {$wdef}: half must be B or T"}
        set x [lindex [term $h $y1 $xdef $pl $heads] 0]
        if {$kind eq "m1v"} {
            ebb::t::paint metal1 $h [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
        } else {
            ebb::t::paint locali $h [expr {$x - 0.085}] [expr {min($y1, $y2) - 0.085}] \
                [expr {$x + 0.085}] [expr {max($y1, $y2) + 0.085}]
        }
        return
    }
    if {$kind ni {m1 li}} {error "ebb: unknown wire kind '$kind' in {$wdef}"}
    if {$h ni {B T}} {error "ebb: wire {$wdef}: half must be B or T"}
    set xs {}
    foreach tdef [lrange $wdef 4 end] {
        lassign [term $h $y $tdef $pl $heads] x con
        lappend xs $x
        if {$kind eq "m1" && $con} {mcon $h $x $y}
    }
    if {![llength $xs]} {error "ebb: wire {$wdef} has no terminal"}
    set xs [lsort -real $xs]
    if {$kind eq "m1"} {
        ebb::t::paint metal1 $h [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.115}] \
            [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.115}]
    } else {
        ebb::t::paint locali $h [expr {[lindex $xs 0] - 0.085}] [expr {$y - 0.085}] \
            [expr {[lindex $xs end] + 0.085}] [expr {$y + 0.085}]
    }
}

# ebb::cell_::rails -- met1 and li1 rails with mcons on the li1 grid, nwell, pwell.
#   W: cell width (um)
proc ebb::cell_::rails {W} {
    set H $::ebb::t::H
    foreach yc [list 0.0 2.72 $H] {
        ebb::t::paint metal1 C 0.0 [expr {$yc - 0.24}] $W [expr {$yc + 0.24}]
        ebb::t::paint locali C 0.0 [expr {$yc - 0.085}] $W [expr {$yc + 0.085}]
        for {set x 0.23} {$x < $W} {set x [expr {$x + 0.46}]} {
            ebb::t::paint viali C [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        }
    }
    lassign $::ebb::t::nwell_y a b
    ebb::t::paint nwell C -0.19 $a [expr {$W + 0.19}] $b
}

# ebb::cell_::pin -- extra li1 for a pin shape.
#   pdef: {NAME HALF x1 y1 x2 y2} in um (y for that half)
proc ebb::cell_::pin {pdef} {
    lassign $pdef name h x1 y1 x2 y2
    ebb::t::paint locali $h $x1 $y1 $x2 $y2
}

# ebb::cell_::labels -- port labels in the recipe's port order.
#   r: recipe; W: cell width
proc ebb::cell_::labels {r W} {
    set H $::ebb::t::H
    set i 0
    set pins [dict get $r pins]
    set outs [expr {[dict exists $r outputs] ? [dict get $r outputs] : {Q}}]
    foreach port [dict get $r ports] {
        incr i
        set spots {}
        switch -- $port {
            VGND {set spots [list [list metal1 C 0.0 -0.24 $W 0.24] [list metal1 C 0.0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]]]}
            VPWR {set spots [list [list metal1 C 0.0 2.48 $W 2.96]]}
            VPB  {set spots [list [list nwell C 0.145 2.635 0.315 2.805]]}
            VNB  {set spots [list [list pwell C 0.145 -0.085 0.315 0.085] [list pwell C 0.145 [expr {$H - 0.085}] 0.315 [expr {$H + 0.085}]]]}
            default {
                foreach pd $pins {
                    if {[lindex $pd 0] eq $port} {
                        lassign $pd - h x1 y1 x2 y2
                        lappend spots [list locali $h $x1 $y1 $x2 $y2]
                    }
                }
            }
        }
        if {![llength $spots]} {error "ebb: port $port has no pin shape in the recipe"}
        foreach s $spots {
            lassign $s lay h x1 y1 x2 y2
            if {$lay eq "pwell"} {ebb::t::paint pwell $h $x1 $y1 $x2 $y2}
            if {$h ne "C"} {set y1 [ebb::t::my $h $y1]; set y2 [ebb::t::my $h $y2]}
            if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
            box values [ebb::t::iu $x1] [ebb::t::iu $y1] [ebb::t::iu $x2] [ebb::t::iu $y2]
            label $port c $lay
            port make $i
            set dir [expr {$port in $outs ? "output" : "input"}]
            set use signal
            if {$port in {VPWR VPB}} {set use power; set dir inout}
            if {$port in {VGND VNB}} {set use ground; set dir inout}
            port class $dir
            port use $use
        }
    }
}

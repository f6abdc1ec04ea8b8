# cell.tcl -- ebb::cell: size, place and wire one cell of a family, as Magic's device
# generators do it: _defaults, _check, _draw.  The family's recipe (cells/<family>.tcl)
# says which devices, in which columns, and which wires; this file draws any recipe.
#
#   ebb::cell FAMILY -drive N ?-w {group width ...}? ?-l 0.15?
#
# The parameters are stored as properties of the cell (ebb_family, ebb_drive, ebb_sizes,
# ebb_command), so the layout says how to regenerate itself.

namespace eval ebb::cell_ {
    variable families {}
}

# ebb::cell_::recipe -- load a family's recipe and return it.
#   family: family name (e.g. dff); result: dict with keys ports sizes columns wires pins width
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
    # the widest pfet each group may have: less where one of its devices is in a ta column
    set pmax [dict create]
    foreach col [dict get $r columns] {
        set lim [expr {[dict get $col kind] eq "ta" ? $::ebb::t::wp_max_ta : $::ebb::t::wp_max}]
        set grp [dict get $r devices [dict get $col p]]
        if {![dict exists $pmax $grp] || $lim < [dict get $pmax $grp]} {dict set pmax $grp $lim}
    }
    foreach {g v} $w {
        if {![dict exists $sizes $g]} {
            error "ebb::cell: -w: unknown device group '$g' (groups: [dict keys $sizes])"
        }
        if {![string is double -strict $v]} {error "ebb::cell: -w $g: width '$v' is not a number"}
        set type [string index $g 1]
        if {$type eq "n"} {
            if {$v < 0.36 - 1e-9} {error "ebb::cell: -w $g $v: nfet W must be at least 0.36 um"}
            if {$v > $::ebb::t::wn_max + 1e-9} {
                error "ebb::cell: -w $g $v: nfet W above the template's $::ebb::t::wn_max um channel limit"
            }
        } else {
            if {$v < 0.42 - 1e-9} {error "ebb::cell: -w $g $v: pfet W must be at least 0.42 um"}
            set lim [dict get $pmax $g]
            if {$v > $lim + 1e-9} {
                error "ebb::cell: -w $g $v: pfet W above the template's $lim um limit for this group"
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

# ebb::cell_::_draw -- draw a checked cell and write it.
#   family: family name; p: checked parameters
#   result: the cell name
proc ebb::cell_::_draw {family p} {
    set r [recipe $family]
    set cell ${family}_[dict get $p drive]
    set dir [ebb::rundir $cell 1_cell]
    foreach f [glob -nocomplain -directory $dir *.mag *.gds] {file delete $f}
    set sizes [dict get $p sizes]
    set devw [dict get $r devices]

    # a fresh cell: drop this cell and its device cells if an earlier call made them (a
    # second ebb::cell in one session must not keep the old devices).  Magic's commands run
    # at level #0: called from a namespace proc they misbehave (docs/notes-on-the-tools.md).
    uplevel #0 {cellname create ebb_scratch}
    uplevel #0 {load ebb_scratch}
    # the parent first: Magic keeps a cell that is still placed in another
    foreach name [concat [list $cell] [lmap d [dict keys $devw] {string cat ${cell}_ $d}]] {
        if {[uplevel #0 [list cellname list exists $name]] ne "0"} {
            uplevel #0 [list cellname delete $name]
        }
    }
    cellname create $cell
    load $cell
    snap internal
    set W [dict get $r width]
    set H $::ebb::t::H

    # devices and columns
    set geo [dict create]
    foreach col [dict get $r columns] {
        set g [column $cell $col $sizes $devw]
        dict set geo [dict get $col half],[dict get $col c] $g
    }
    load $cell
    # bridges between tristate columns
    foreach b [dict get $r bridges] {bridge $b $geo}
    # rails, wells, implants
    rails $W
    # wires
    foreach wdef [dict get $r wires] {draw_wire $wdef $geo}
    # pins and labels
    foreach pdef [dict get $r pins] {pin $pdef $geo}
    labels $r $W

    # properties
    property FIXED_BBOX "0 0 [ebb::t::iu $W] [ebb::t::iu $H]"
    property LEFclass CORE
    property LEFsite ebbdbl
    property LEFsymmetry "X Y"
    set iw [ebb::t::iu $W]
    foreach {lay ys} [list NSDM [list $::ebb::t::nsdm_y [list [expr {$H - 1.015}] [expr {$H + 0.19}]]] \
                          PSDM [list $::ebb::t::psdm_y] HVTP [list $::ebb::t::hvtp_y] \
                          NPC [list $::ebb::t::npc_y [list [expr {$H - [lindex $::ebb::t::npc_y 1]}] [expr {$H - [lindex $::ebb::t::npc_y 0]}]]]] {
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
        foreach ch [lmap d [dict keys $devw] {string cat ${cell}_ $d}] {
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

# ebb::cell_::side -- -1 for l, +1 for r.
proc ebb::cell_::side {s} {
    switch -- $s {l {return -1} r {return 1}}
    error "ebb: side must be l or r, got '$s'"
}

# ebb::cell_::column -- place one column's devices, gate poly, contacts and strips.
#   cell: the cell; col: recipe dict {half c kind n p ...}; sizes: group widths;
#   devw: device -> group map
#   result: geometry dict (x, wn, wp, pad side, out side) used by wires
proc ebb::cell_::column {cell col sizes devw} {
    namespace upvar ::ebb::t nd_bot nd_bot pd_top pd_top
    set h [dict get $col half]
    set X [ebb::t::colx [dict get $col c]]
    set kind [dict get $col kind]
    set nd [dict get $col n]
    set pd [dict get $col p]
    set wn [dict get $sizes [dict get $devw $nd]]
    set wp [dict get $sizes [dict get $devw $pd]]
    ebb::t::device $cell $nd n $wn $X [ebb::t::my $h [expr {$nd_bot + $wn / 2.0}]]
    load $cell
    ebb::t::device $cell $pd p $wp $X [ebb::t::my $h [expr {$pd_top - $wp / 2.0}]]
    load $cell
    set ps [side [dict get $col pad]]
    set g [dict create x $X wn $wn wp $wp pad $ps half $h kind $kind]
    set ndt [expr {$nd_bot + $wn}]
    set pdb [expr {$pd_top - $wp}]
    # licon x range on the pad side; poly head x range
    set lx1 [expr {$X + $ps * 0.165}]; set lx2 [expr {$X + $ps * 0.335}]
    # li1 pads enclose the licon by 0.08 on both sides in x (Magic's li.5)
    set px1 [expr {$X + $ps * 0.085}]; set px2 [expr {$X + $ps * 0.415}]
    set hx1 [expr {$X - $ps * 0.075}]; set hx2 [expr {$X + $ps * 0.385}]
    lassign $::ebb::t::headn hn1 hn2
    lassign $::ebb::t::headp hp1 hp2
    switch -- $kind {
        inv - tb {
            # one gate line from the nfet to the pfet, a head at the nfet level
            ebb::t::paint poly $h [expr {$X - 0.075}] $ndt [expr {$X + 0.075}] $pdb
            ebb::t::paint poly $h $hx1 $hn1 $hx2 $hn2
            lassign $::ebb::t::licn a b
            ebb::t::paint polycont $h $lx1 $a $lx2 $b
            ebb::t::paint locali $h $px1 [lindex $::ebb::t::padc 0] $px2 [lindex $::ebb::t::padc 1]
            set os [side [dict get $col out]]
            dict set g out $os
            if {$os == $ps} {error "ebb: column $h[dict get $col c]: pad and output on the same side"}
            # output strip: nfet S/D to pfet S/D on side os
            set sx1 [expr {$X + $os * 0.135}]; set sx2 [expr {$X + $os * 0.305}]
            ebb::t::paint locali $h $sx1 [expr {$nd_bot - 0.02}] $sx2 [expr {$pd_top + 0.02}]
            if {$kind eq "inv"} {rails_strips $h $X [expr {-$os}] $wn $wp}
        }
        ta {
            ebb::t::paint poly $h [expr {$X - 0.075}] $ndt [expr {$X + 0.075}] $hn2
            ebb::t::paint poly $h [expr {$X - 0.075}] $hp1 [expr {$X + 0.075}] $pdb
            ebb::t::paint poly $h $hx1 $hn1 $hx2 $hn2
            ebb::t::paint poly $h $hx1 $hp1 $hx2 $hp2
            lassign $::ebb::t::licn a b
            ebb::t::paint polycont $h $lx1 $a $lx2 $b
            lassign $::ebb::t::licp a b
            ebb::t::paint polycont $h $lx1 $a $lx2 $b
            ebb::t::paint locali $h $px1 {*}[lrange $::ebb::t::padn 0 0] $px2 [lindex $::ebb::t::padn 1]
            ebb::t::paint locali $h $px1 {*}[lrange $::ebb::t::padp 0 0] $px2 [lindex $::ebb::t::padp 1]
            set bs [side [dict get $col br]]
            dict set g br $bs
            rails_strips $h $X [expr {-$bs}] $wn $wp
        }
        default {error "ebb: unknown column kind '$kind'"}
    }
    return $g
}

# ebb::cell_::rails_strips -- join a column's S/D strips on side s to the rails
# (nfet to VGND, pfet to VPWR).
proc ebb::cell_::rails_strips {h X s wn wp} {
    namespace upvar ::ebb::t nd_bot nd_bot pd_top pd_top
    set sx1 [expr {$X + $s * 0.135}]; set sx2 [expr {$X + $s * 0.305}]
    ebb::t::paint locali $h $sx1 0.0 $sx2 [expr {$nd_bot + 0.1}]
    ebb::t::paint locali $h $sx1 [expr {$pd_top - 0.1}] $sx2 2.72
}

# ebb::cell_::bridge -- join a ta column's S/D to its tb neighbour's, in both rows.
#   b: {half ca cb}; geo: column geometry
proc ebb::cell_::bridge {b geo} {
    namespace upvar ::ebb::t nd_bot nd_bot pd_top pd_top
    lassign $b h ca cb
    set ga [dict get $geo $h,$ca]
    set gb [dict get $geo $h,$cb]
    set xa [dict get $ga x]; set xb [dict get $gb x]
    if {$xa > $xb} {lassign [list $xa $xb] xb xa}
    set wn [expr {min([dict get $ga wn], [dict get $gb wn])}]
    set wp [expr {min([dict get $ga wp], [dict get $gb wp])}]
    ebb::t::paint locali $h [expr {$xa + 0.135}] [expr {$nd_bot + 0.06}] [expr {$xb - 0.135}] [expr {$nd_bot + $wn - 0.06}]
    ebb::t::paint locali $h [expr {$xa + 0.135}] [expr {$pd_top - $wp + 0.06}] [expr {$xb - 0.135}] [expr {$pd_top - 0.06}]
}

# ebb::cell_::termx -- x of a terminal.
#   half: B or T; term: {c out} {c g} {c gn} {c gp} or {c @ dx}; geo: column geometry
#   result: x in um
proc ebb::cell_::termx {half term geo} {
    lassign $term c what dx
    if {$what eq "@"} {return [expr {[ebb::t::colx $c] + $dx}]}
    if {![dict exists $geo $half,$c]} {error "ebb: wire names column $half$c, which the recipe lacks"}
    set g [dict get $geo $half,$c]
    set X [dict get $g x]
    switch -- $what {
        out {return [expr {$X + [dict get $g out] * 0.22}]}
        g - gn - gp {return [expr {$X + [dict get $g pad] * 0.25}]}
    }
    error "ebb: unknown terminal '$what' in {$term}"
}

# ebb::cell_::mcon -- an li1-met1 contact with its met1 pad at (x, y).
proc ebb::cell_::mcon {h x y} {
    ebb::t::paint viali $h [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    ebb::t::paint metal1 $h [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# ebb::cell_::via1 -- a met1-met2 via with its pads at (x, y), y in cell coordinates.
proc ebb::cell_::via1 {x y} {
    # Magic's via1 type is drawn as the cut plus its 0.055 enclosure (0.26 square)
    ebb::t::paint via1 C [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    ebb::t::paint metal1 C [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    ebb::t::paint metal2 C [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# ebb::cell_::draw_wire -- draw one wire of the recipe.
#   wdef: {track HALF TRACK NET TERM ...} | {spine NET COL DX {HALF TRACK} ...}
#         | {li NET HALF {TERM-or-{c @ dx}} Y TERM Y ...}
proc ebb::cell_::draw_wire {wdef geo} {
    set kind [lindex $wdef 0]
    switch -- $kind {
        track {
            lassign $wdef - h t net
            set y [ebb::t::ty $t]
            set xs {}
            foreach term [lrange $wdef 4 end] {
                set x [termx $h $term $geo]
                lappend xs $x
                if {[lindex $term 1] ne "@"} {mcon $h $x $y}
            }
            set xs [lsort -real $xs]
            ebb::t::paint metal1 $h [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.115}] \
                [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.115}]
        }
        spine {
            lassign $wdef - net c dx
            set x [expr {[ebb::t::colx $c] + $dx}]
            set ys {}
            foreach ht [lrange $wdef 4 end] {
                lassign $ht h t
                set y [ebb::t::my $h [ebb::t::ty $t]]
                lappend ys $y
                via1 $x $y
            }
            set ys [lsort -real $ys]
            ebb::t::paint metal2 C [expr {$x - 0.13}] [lindex $ys 0] [expr {$x + 0.13}] [lindex $ys end]
        }
        li {
            # li1 path through points; each point is {term y} with y a track name
            lassign $wdef - net h
            set pts {}
            foreach {term t} [lrange $wdef 3 end] {
                lappend pts [termx $h $term $geo] [ebb::t::ty $t]
            }
            foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
                if {$x2 eq ""} break
                ebb::t::paint locali $h [expr {min($x1,$x2) - 0.085}] [expr {min($y1,$y2) - 0.085}] \
                    [expr {max($x1,$x2) + 0.085}] [expr {max($y1,$y2) + 0.085}]
            }
        }
        mcon {
            lassign $wdef - h term t
            mcon $h [termx $h $term $geo] [ebb::t::ty $t]
        }
        default {error "ebb: unknown wire kind '$kind'"}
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

# ebb::cell_::pin -- extra li1 for a pin shape and its port label.
#   pdef: {NAME HALF x1 y1 x2 y2} in um (y for that half)
proc ebb::cell_::pin {pdef geo} {
    lassign $pdef name h x1 y1 x2 y2
    ebb::t::paint locali $h $x1 $y1 $x2 $y2
}

# ebb::cell_::labels -- port labels in the recipe's port order.
#   r: recipe; W: cell width
proc ebb::cell_::labels {r W} {
    set H $::ebb::t::H
    set i 0
    set pins [dict get $r pins]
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
            set dir [expr {$port eq "Q" ? "output" : "input"}]
            set use signal
            if {$port in {VPWR VPB}} {set use power; set dir inout}
            if {$port in {VGND VNB}} {set use ground; set dir inout}
            port class $dir
            port use $use
        }
    }
}

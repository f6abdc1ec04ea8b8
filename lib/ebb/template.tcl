# template.tcl -- the double-height cell template (v2, dense rows) and its drawing primitives.
#
# The template (the ebb-scan specification, paragraph "Under these commands"):
#   height 5.44 um; VGND met1 rails centred on y = 0 and y = 5.44, VPWR met1 rail centred
#   on y = 2.72, all 0.48 um wide; width a multiple of the SITE ebbdbl (0.46 x 5.44).
#   Four device rows: bottom half (B) nfets near y = 0 and pfets near the middle rail; top
#   half (T) the same rows mirrored about y = 2.72.  Every y below is given for the bottom
#   half and mirrored (y -> 5.44 - y) for the top half.
#
# Each row is a chain of magic::gencell devices (nf = 1, L = 0.15) on a column grid common
# to the four rows.  Neighbours in a row share a source/drain region: contacted where the
# node is wired, bare (no contact: gencell's drain_proc hook) inside a series stack, and a
# diffusion break only where the neighbouring nodes differ.  nfets are bottom-aligned at
# nd_bot, pfets top-aligned at pd_top, so every W step falls on the gate-contact side.
# A column's gate poly runs through every neighbouring row whose gate is the same net, under
# the middle rail too; each poly segment has at least one gate contact (licon on a poly
# head) in the zone between an nfet row and a pfet row.

namespace eval ebb::t {
    # all numbers in um
    variable H      5.44
    variable site   0.46
    variable rail_w 0.48
    variable L      0.15
    variable nd_bot 0.275     ;# bottom edge of every nfet diffusion (bottom half)
    variable pd_top 2.445     ;# top edge of every pfet diffusion (bottom half)
    # W ranges of the template: nfets 0.36 (the specification's least) to 0.61 um, pfets
    # 0.42 to 0.96 um, in gencell's 0.01 um steps.  The kit's implant and well edges (below)
    # set the upper limits: nsdm encloses n diffusion by 0.125 (0.275 + 0.61 + 0.125 <= 1.015),
    # psdm and nwell enclose p diffusion by 0.125 and 0.18 (2.445 - 0.96 - 0.125 >= 1.355).
    # Wide devices leave less room for the gate contacts of their column and its neighbours:
    # a recipe places those contacts, and the cell's DRC gate judges them.
    variable wn_min 0.36
    variable wn_max 0.61
    variable wp_min 0.42
    variable wp_max 0.96
    # device geometry of magic::gencell (nf = 1, L = 0.15), measured on its cells
    variable sd_dx  0.22      ;# gate centre to S/D contact centre
    variable dhalf  0.365     ;# gate centre to diffusion end
    variable bare_dx 0.0      ;# a bare-drain cell's origin lies this far right of its gate
    # column pitches (gate centre to gate centre) by the kind of node between two devices
    variable p_bare   0.36    ;# shared bare node (gencell bare drains overlapped; 0.355 gives poly.2)
    variable p_cont   0.44    ;# shared contacted node, equal W (contacts coincide)
    variable p_step   0.515   ;# shared contacted node with a W step (../shared/tool-facts.md)
    variable p_shmax  0.72    ;# widest pitch at which the two diffusions still overlap
    variable p_break  1.00    ;# diffusion break: 0.365 + 0.27 (diff spacing) + 0.365
    variable edge     0.50    ;# cell edge to the nearest gate centre (diffusion 0.135 from the edge)
    # implant, well and marker bands (bottom half; mirrored for the top), at the y of the kit's
    # own cells (e.g. inv_1: nwell from 1.305, nsdm to 1.015, psdm from 1.355, hvtp from 1.25,
    # npc 0.975 to 1.345), edge to edge, so that they meet a kit neighbour's bands without a
    # sliver (the kit's KLayout deck, nsdm.1, psdm.1, npc.2, nwell.2a)
    variable nwell_y {1.305 4.135}
    variable nsdm_y  {-0.19 1.015}
    variable psdm_y  {1.355 4.085}
    variable hvtp_y  {1.25 4.19}
    variable npc_y   {0.975 1.345}
    # gencell's well surround of a pfet (its ruleset's sub_surround 0.18 is counted from the
    # gate poly's end, 0.31 um past the diffusion): the cell's nwell band, not the device's,
    # encloses the diffusion by the kit's 0.18 um
    variable p_well_surround 0.05
}

# ebb::t::iu -- um to Magic internal units (0.005 um with the sky130A magscale).
#   v: a length in um; result: integer internal units
proc ebb::t::iu {v} {
    return [expr {int(round($v / 0.005))}]
}

# ebb::t::g -- snap a length to the 0.005 um grid.
#   v: um; result: um on the grid
proc ebb::t::g {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# ebb::t::my -- mirror a bottom-half y into half h.
#   h: B or T; y: y in the bottom half; result: y in the cell
proc ebb::t::my {h y} {
    variable H
    if {$h eq "T"} {return [expr {$H - $y}]}
    return $y
}

# ebb::t::paint -- paint one rectangle, corners in um, y given for half h.
#   layer: Magic layer name; h: B, T, or C (cell coordinates, no mirroring)
#   result: none
proc ebb::t::paint {layer h x1 y1 x2 y2} {
    if {$h ne "C"} {
        set y1 [my $h $y1]
        set y2 [my $h $y2]
    }
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    uplevel #0 [list paint $layer]
}

# ebb::t::bare_drain -- gencell drain_proc hook: draw no contact on the drain side, so the
# drain is bare diffusion (an uncontacted node inside a series stack, or the side of a widened
# shared node that the neighbour's contact serves).  gencell has painted the diffusion already;
# the hook returns its extent, so that gencell's well and implant cover the bare side too (with
# the gate's extent only, the bare p diffusion lay outside the device cell's nwell, and Magic
# read it back from GDS as a p tap).
#   parameters: gencell's parameter dict; result: the bare drain's extent (gencell's box units)
proc ebb::t::bare_drain {parameters} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set ext [dict get $parameters diff_extension]
    set dside [dict get $parameters dside]
    pushbox
    # from the point at the device centre: the drain diffusion, gate edge to diffusion end
    box grow n [expr {$w / 2.0}]um
    box grow s [expr {$w / 2.0}]um
    box move $dside [expr {$l / 2.0}]um
    box grow $dside ${ext}um
    set r [sky130::getbox]
    popbox
    return $r
}

# ebb::t::device -- make one gencell device and place it with its gate centre at (x, y).
#   cell: parent cell; name: device name (e.g. XMmn_clk_1); type: n or p; w: width in um
#   bare: none, l or r (the side whose S/D is bare)
#   result: the child cell's name, <cell>_<name>; it keeps gencell's parameters as properties
proc ebb::t::device {cell name type w x y bare} {
    variable L
    variable bare_dx
    if {$type eq "n"} {
        set dev sky130::sky130_fd_pr__nfet_01v8
        set gt scnfet
    } else {
        set dev sky130::sky130_fd_pr__pfet_01v8_hvt
        set gt scpfethvt
    }
    variable p_well_surround
    set extra {}
    if {$bare ne "none"} {lappend extra drain_proc ::ebb::t::bare_drain}
    if {$type eq "p"} {lappend extra sub_surround $p_well_surround}
    set c [magic::gencell_makecell $dev w $w wmin 0.36 l $L nf 1 m 1 guard 0 \
               viasrc 0 viadrn 0 viagate 0 gate_type $gt topc 0 botc 0 {*}$extra]
    set new ${cell}_$name
    cellname rename $c $new
    load $cell
    box values 0 0 0 0
    # gencell draws the drain on the left; a bare right side is the same cell flipped
    switch -- $bare {
        none {getcell $new child 0 0 parent [iu $x] [iu $y]}
        l    {getcell $new child 0 0 parent [iu [expr {$x + $bare_dx}]] [iu $y]}
        r    {getcell $new h child 0 0 parent [iu [expr {$x - $bare_dx}]] [iu $y]}
        default {error "ebb: bare side must be none, l or r, got '$bare'"}
    }
    identify $name
    select clear
    return $new
}

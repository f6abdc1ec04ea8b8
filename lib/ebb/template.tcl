# template.tcl -- the double-height cell template and the drawing primitives of ebb-scan.
#
# The template (the ebb-scan specification, paragraph "Under these commands"):
#   height 5.44 um; VGND met1 rails centred on y = 0 and y = 5.44, VPWR met1 rail centred
#   on y = 2.72, all 0.48 um wide; width a multiple of the SITE ebbdbl (0.46 x 5.44).
#   Bottom half (B): nfets near y = 0, pfets near the middle rail.  Top half (T): the same
#   rows mirrored about y = 2.72.  Every y below is given for the bottom half and mirrored
#   (y -> 5.44 - y) for the top half.
#
# A cell is drawn as columns of one nfet over one pfet (each a magic::gencell device,
# nf = 1, L = 0.15), on a 1.00 um pitch.  A column is one of:
#   inv  common gate; the S/D on side `out` of both devices joined by a vertical li1 strip
#        (the output); the other side to the rails.
#   tb   common gate; like inv, but the other side joins the neighbouring ta column
#        (a tristate's data devices).
#   ta   separate gates gn (nfet) and gp (pfet); one side (`br`) joins the tb column,
#        the other goes to the rails (a tristate's clock-gated devices).
# Gate contacts are licon on a poly head beside the gate, on the side `pad`; nets between
# columns run on met1 tracks t0..t3 (y below), with met2 spines between the halves.

namespace eval ebb::t {
    # all numbers in um
    variable H      5.44
    variable site   0.46
    variable rail_w 0.48
    variable pitch  1.00      ;# column pitch
    variable x0     0.55      ;# x of column 0's gate centre
    variable nd_bot 0.29      ;# bottom edge of every nfet diffusion (bottom half)
    variable pd_top 2.445     ;# top edge of every pfet diffusion (bottom half)
    variable wn_max 0.42      ;# widest nfet the template's channel allows
    variable wp_max 0.64      ;# widest pfet the template's channel allows
    # widest pfet in a ta column: its gate contact (licon top at 1.615) must stay 0.235 um
    # from the pfet diffusion (Magic's licon.9 + psdm.5a), so the diffusion starts at 1.85
    variable wp_max_ta 0.59
    variable L      0.15
    # met1 tracks (centre y, bottom half)
    variable track  {t0 0.52 t1 0.985 t2 1.53 t3 2.20}
    # licon of the gate contacts: y range (bottom half)
    variable licn   {0.90 1.07}
    variable licp   {1.445 1.615}
    # li1 gate pads: y ranges (bottom half)
    variable padn   {0.90 1.15}
    variable padp   {1.365 1.615}
    variable padc   {0.90 1.615}
    # poly heads around the licon: y ranges (bottom half)
    variable headn  {0.82 1.15}
    variable headp  {1.365 1.695}
    # implant, well and marker bands (bottom half; mirrored for the top)
    variable nwell_y {1.305 4.135}
    variable nsdm_y  {-0.19 1.015}
    variable psdm_y  {1.355 4.085}
    variable hvtp_y  {1.25 4.19}
    # npc band holding every gate contact, run to the cell edges as the kit's cells run
    # theirs, so that a neighbour's npc never lands within npc.2's 0.27 um of ours.
    # It keeps 0.09 um from the nearest gates (ndiff top 0.71, pdiff bottom 1.805).
    variable npc_y   {0.80 1.715}
}

# ebb::t::iu -- um to Magic internal units (0.005 um with the sky130A magscale).
#   v: a length in um; result: integer internal units
proc ebb::t::iu {v} {
    return [expr {int(round($v / 0.005))}]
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

# ebb::t::colx -- x of a column's gate centre.
#   c: column index; result: x in um
proc ebb::t::colx {c} {
    variable x0
    variable pitch
    return [expr {$x0 + $c * $pitch}]
}

# ebb::t::ty -- y of a met1 track in the bottom half.
#   t: t0..t3; result: y in um
proc ebb::t::ty {t} {
    variable track
    if {![dict exists $track $t]} {error "ebb: unknown track '$t' (tracks: [dict keys $track])"}
    return [dict get $track $t]
}

# ebb::t::device -- make one gencell device and place it.
#   cell: parent cell; name: instance/device name (e.g. XMmn_clk_1); type: n or p
#   w: width in um; x, y: centre of the device in the cell (um)
#   result: the child cell's name
# The device cell is named <cell>_<name>; it keeps gencell's parameters as properties.
proc ebb::t::device {cell name type w x y} {
    variable L
    if {$type eq "n"} {
        set dev sky130::sky130_fd_pr__nfet_01v8
        set gt scnfet
    } else {
        set dev sky130::sky130_fd_pr__pfet_01v8_hvt
        set gt scpfethvt
    }
    set c [magic::gencell_makecell $dev w $w wmin 0.36 l $L nf 1 m 1 guard 0 \
               viasrc 0 viadrn 0 viagate 0 gate_type $gt topc 0 botc 0]
    set new ${cell}_$name
    cellname rename $c $new
    load $cell
    box values 0 0 0 0
    getcell $new child 0 0 parent [iu $x] [iu $y]
    identify $name
    select clear
    return $new
}

# views.tcl -- ebb::views CELL: the physical and netlist views of a cell (runs inside Magic 8.3).
#
#   ebb::views CELL
#
# Reads  <build>/CELL/1_cell/CELL.mag (the drawn cell) and cells/CELL.spice (the hand-written schematic).
# Writes <build>/CELL/7_views/:
#   CELL.lef       Magic `lef write`: pins on their label layers, the rest of the layout as OBS shapes;
#                  SITE ebbdbl, CLASS CORE, SYMMETRY X Y, SIZE from FIXED_BBOX, FOREIGN, supply pins with
#                  USE POWER / USE GROUND (and direction INOUT), CLK with USE CLOCK; these port uses are set
#                  on the loaded cell in memory only (the .mag is not saved). Magic's LEF writer puts no date
#                  or user name in the file, so two runs on the same layout give the same bytes
#                  (tests/views.test checks this).
#   ebb_site.lef   SITE ebbdbl, CLASS CORE, SYMMETRY X Y, SIZE 0.46 BY 5.44.
#   CELL.cdl       the schematic as CDL in the style of the kit's CDL: .SUBCKT line in the schematic's port
#                  order, *.PININFO with I for inputs and supplies and O for outputs, M devices with the
#                  kit's short model names and m=1 ... mult=1.
# The Liberty files and the Verilog model in the same folder are written by ebb::sim (part `char`);
# ebb::views checks that they are there and raises an error naming each one that is missing, after it
# has written the files above.
#
# The build folder is $::ebb::build if the package sets it, else $env(EBB_BUILD), else <project>/build.
# Errors are raised with `error`; a calling script catches them and exits 1.

namespace eval ::ebb {}
namespace eval ::ebb::views_ {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # SITE of the project (the ebb-scan specification, paragraph "Under these commands").
    variable site ebbdbl
    variable site_w 0.46
    variable site_h 5.44
    # Supply ports and their LEF use.
    variable supplies {VPWR power VPB power VGND ground VNB ground}
    # Clock ports (LEF USE CLOCK, as the kit's flip-flops).
    variable clocks {CLK}
    # Liberty corners written by ebb::sim, file suffixes.
    variable corners {tt_025C_1v80 ss_100C_1v60}
}

# ebb::views_::builddir -- the build folder (see the file header).
proc ::ebb::views_::builddir {} {
    variable root
    if {[info exists ::ebb::build] && $::ebb::build ne ""} {return $::ebb::build}
    if {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne ""} {return $::env(EBB_BUILD)}
    return [file join $root build]
}

# ebb::views_::fmt -- a length in um with 3 decimals (the LEF style of the kit).
proc ::ebb::views_::fmt {x} {
    return [format %.3f $x]
}

# ebb::views_::site_lef -- the text of ebb_site.lef.
proc ::ebb::views_::site_lef {} {
    variable site; variable site_w; variable site_h
    return [join [list \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "# Double-height site of ebb-scan (the ebb-scan specification, paragraph \"Under these commands\"):" \
        "# two 2.72 um sky130_fd_sc_hd rows, VGND rails on both outer edges, VPWR on the shared middle rail." \
        "SITE $site" \
        "  CLASS CORE ;" \
        "  SYMMETRY X Y ;" \
        "  SIZE [fmt $site_w] BY [fmt $site_h] ;" \
        "END $site" \
        "" \
        "END LIBRARY" \
        ""] \n]
}

# ebb::views_::read_spice -- the .subckt CELL of a SPICE file.
#   result: dict with ports (list) and devices (list of {name nodes model params}), params a list of k=v.
proc ::ebb::views_::read_spice {file cell} {
    if {![file readable $file]} {error "ebb::views: schematic $file is missing"}
    set fh [open $file]; set text [read $fh]; close $fh
    # Join continuation lines.
    set lines {}
    foreach l [split $text \n] {
        set l [string trimright $l "\r"]
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set in 0; set ports {}; set devs {}; set found 0
    foreach l $lines {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $w 0]]
        if {!$in} {
            if {$k eq ".subckt" && [lindex $w 1] eq $cell} {
                set in 1; set found 1
                set ports [lrange $w 2 end]
            }
            continue
        }
        if {$k eq ".ends"} {set in 0; break}
        set first [string toupper [string index $k 0]]
        if {$first ne "X" && $first ne "M"} {
            error "ebb::views: $file: line not understood in .subckt $cell: $t"
        }
        # name d g s b model k=v ...
        if {[llength $w] < 6} {error "ebb::views: $file: device line too short: $t"}
        set params [lrange $w 6 end]
        foreach p $params {
            if {![regexp {^[A-Za-z_]+=\S+$} $p]} {error "ebb::views: $file: parameter not understood: $p in: $t"}
        }
        lappend devs [list [lindex $w 0] [lrange $w 1 4] [lindex $w 5] $params]
    }
    if {!$found} {error "ebb::views: $file has no .subckt $cell"}
    if {$in} {error "ebb::views: $file: .subckt $cell has no .ends"}
    if {![llength $devs]} {error "ebb::views: $file: .subckt $cell has no devices"}
    return [dict create ports $ports devices $devs]
}

# ebb::views_::cdl -- the CDL text of a cell.
#   sch: result of read_spice; outputs: list of output port names.
proc ::ebb::views_::cdl {cell sch outputs} {
    set ports [dict get $sch ports]
    set pininfo {}
    foreach p $ports {lappend pininfo "$p:[expr {$p in $outputs ? {O} : {I}}]"}
    set out [list \
        "* CDL of $cell, written by ebb::views (lib/ebb/views.tcl) from the hand-written schematic cells/$cell.spice." \
        "* Style of the kit's sky130_fd_sc_hd CDL: M devices, short model names, m=1 ... mult=1." \
        "" \
        ".SUBCKT $cell [join $ports { }]" \
        "*.PININFO [join $pininfo { }]"]
    foreach d [dict get $sch devices] {
        lassign $d name nodes model params
        # XMname -> Mname (the kit's CDL names a MOS device M<instance>).
        if {[string toupper [string index $name 0]] eq "X"} {set name [string range $name 1 end]}
        if {[string toupper [string index $name 0]] ne "M"} {set name M$name}
        regsub {^sky130_fd_pr__} $model {} model
        set w ""; set l ""; set rest {}
        foreach p $params {
            lassign [split $p =] k v
            switch -- [string tolower $k] {
                w {set w $v}
                l {set l $v}
                m - mult {if {$v ne "1"} {error "ebb::views: device $name has $k=$v; only 1 is written"}}
                default {lappend rest $p}
            }
        }
        if {$w eq "" || $l eq ""} {error "ebb::views: device $name has no w= or l="}
        lappend out "$name [join $nodes { }] $model m=1 w=$w l=$l mult=1[expr {[llength $rest] ? " [join $rest { }]" : {}}]"
    }
    lappend out ".ENDS" ""
    return [join $out \n]
}

# ebb::views_::mag_ports -- port names, classes and uses of the loaded edit cell, in index order.
proc ::ebb::views_::mag_ports {} {
    set n [port last]
    if {$n eq "" || $n < 1} {error "ebb::views: the cell has no port labels"}
    set res {}
    for {set i [port first]} {$i <= $n} {incr i} {
        if {[catch {port $i name} name]} continue
        lappend res [list $name [port $i class] [port $i use]]
    }
    return $res
}

# ebb::views_::sane_mag -- the .mag to load: the file itself, or, when a property value in its
# << properties >> section runs over several lines (Magic reads a property as one line and stops reading
# the file there), a copy under <build>/CELL/7_views/mag/ in which those lines are joined with spaces.
proc ::ebb::views_::sane_mag {mag outdir} {
    set fh [open $mag]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set out {}; set inprops 0; set joined 0
    foreach l $lines {
        if {[string match "<< properties >>*" $l]} {set inprops 1; lappend out $l; continue}
        if {$inprops && [string match "<< *" $l]} {set inprops 0}
        if {$inprops && ![string match "string *" $l] && [llength $out]} {
            set t [string trim $l]
            if {$t ne ""} {lset out end "[lindex $out end] $t"}
            set joined 1
            continue
        }
        lappend out $l
    }
    if {!$joined} {return $mag}
    set d [file join $outdir mag]
    file mkdir $d
    set copy [file join $d [file tail $mag]]
    set fh [open $copy w]; puts -nonewline $fh [join $out \n]; close $fh
    puts "ebb::views: warning: $mag has a property value over several lines; loading a joined copy $copy"
    return $copy
}

# ebb::views CELL -- write the views (see the file header). Returns the list of files written.
# ::ebb::views_::mcons -- the li1-met1 contacts (viali) that the cell paints itself, in um.
#   cell: the cell; result: list of {x1 y1 x2 y2}, read from the .mag that ebb::cell saved (rect
#   units 0.01 um times magscale).  Magic's `lef write` describes no contact: a router that puts
#   its own mcon on a pin's li1 does not see the cell's, and two overlapping mcons are not a square
#   (the kit's KLayout deck, ct.1; found in the routed block, where OpenROAD dropped an mcon onto
#   dff_1's D pin over the cell's own D contact).
proc ::ebb::views_::mcons {cell} {
    set mag [file join [::ebb::views_::builddir] $cell 1_cell $cell.mag]
    if {![file exists $mag]} {error "ebb::views: no $mag"}
    set fh [open $mag]; set t [read $fh]; close $fh
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $t - num den
    set u [expr {0.01 * double($num) / $den}]
    set out {}
    set in 0
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} {set in [expr {$layer eq "viali"}]; continue}
        if {$in && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line - a b c d]} {
            lappend out [list [expr {$a * $u}] [expr {$b * $u}] [expr {$c * $u}] [expr {$d * $u}]]
        }
    }
    if {![llength $out]} {error "ebb::views: $mag holds no li1-met1 contact (viali)"}
    return $out
}

# ::ebb::views_::mcon_obs -- add the cell's contacts to the OBS of a LEF that Magic wrote, on the
#   technology LEF's cut layer mcon.
#   lef: the file; rects: list of {x1 y1 x2 y2} in um.  Fails if the LEF has no OBS section.
proc ::ebb::views_::mcon_obs {lef rects} {
    set fh [open $lef]; set t [read $fh]; close $fh
    set lines [split $t \n]
    set obs [lsearch -exact $lines "  OBS"]
    if {$obs < 0} {error "ebb::views: $lef has no OBS section"}
    set end [lsearch -exact -start $obs $lines "  END"]
    if {$end < 0} {error "ebb::views: $lef: OBS section not closed"}
    set add [list "      LAYER mcon ;"]
    foreach r [lsort -real -index 1 [lsort -real -index 0 $rects]] {
        lappend add [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$r]
    }
    set lines [concat [lrange $lines 0 [expr {$end - 1}]] $add [lrange $lines $end end]]
    set fh [open $lef w]; puts -nonewline $fh [join $lines \n]; close $fh
}

proc ::ebb::views {args} {
    if {[llength $args] != 1} {error "usage: ebb::views CELL"}
    set cell [lindex $args 0]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ebb::views: PDK_ROOT is not set"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {error "ebb::views: bad cell name '$cell'"}
    set b [::ebb::views_::builddir]
    set celldir [file join $b $cell 1_cell]
    set mag [file join $celldir $cell.mag]
    if {![file readable $mag]} {error "ebb::views: cell $cell: layout $mag is missing (run ebb::cell first)"}
    set schfile [file join $::ebb::views_::root cells $cell.spice]
    set sch [::ebb::views_::read_spice $schfile $cell]
    set out [file join $b $cell 7_views]

    # Load the layout. Its device subcells lie beside it.
    set oldpath [path search]
    path search [concat [list $celldir] $oldpath]
    load [::ebb::views_::sane_mag $mag $out]
    if {[cellname list self] ne $cell} {error "ebb::views: loading $mag gave cell [cellname list self]"}
    select top cell

    # Macro properties set by ebb::cell: checked, never invented here.
    set want [list LEFclass CORE LEFsite $::ebb::views_::site LEFsymmetry {X Y}]
    foreach {k v} $want {
        set have [property $k]
        if {$have ne $v} {error "ebb::views: $cell.mag property $k is '$have', not '$v'"}
    }
    set bb [property FIXED_BBOX]
    if {[llength $bb] != 4} {error "ebb::views: $cell.mag has no FIXED_BBOX"}
    lassign $bb x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    # um per internal unit (FIXED_BBOX is in internal units once the cell is loaded).
    set u [cif scale out]
    set w [expr {round(($x1 - $x0) * $u * 1000) / 1000.0}]
    set h [expr {round(($y1 - $y0) * $u * 1000) / 1000.0}]
    if {abs($h - $::ebb::views_::site_h) > 1e-6} {error "ebb::views: $cell height $h um, not $::ebb::views_::site_h"}
    set nsite [expr {$w / $::ebb::views_::site_w}]
    if {abs($nsite - round($nsite)) > 1e-6} {error "ebb::views: $cell width $w um is not a multiple of $::ebb::views_::site_w"}

    # Ports: the layout's set must equal the schematic's.
    set mp [::ebb::views_::mag_ports]
    set names {}
    set outputs {}
    foreach p $mp {
        lassign $p name class use
        if {$name ni $names} {lappend names $name}
        if {$class eq "output"} {lappend outputs $name}
    }
    if {[lsort $names] ne [lsort [dict get $sch ports]]} {
        error "ebb::views: $cell layout ports {$names} differ from schematic ports {[dict get $sch ports]}"
    }
    # Supply pins: USE POWER / GROUND, direction INOUT (in memory only; the .mag is not saved).
    foreach {name use} $::ebb::views_::supplies {
        if {$name in $names} {
            port $name use $use
            port $name class bidirectional
        }
    }
    foreach name $::ebb::views_::clocks {
        if {$name in $names} {port $name use clock}
    }

    file mkdir $out
    set written {}
    set lef [file join $out $cell.lef]
    file delete -force $lef
    # Detailed OBS (Magic's default), not `-hide`: with -hide one met1 OBS rectangle covers the li1 CLK
    # pin and OpenROAD's detailed router finds no access point to it (part block, DRT-0073).
    lef write [file join $out $cell]
    if {![file exists $lef] || [file size $lef] == 0} {error "ebb::views: Magic wrote no $lef"}
    ::ebb::views_::mcon_obs $lef [::ebb::views_::mcons $cell]
    lappend written $lef

    set sitef [file join $out ebb_site.lef]
    set fh [open $sitef w]; puts -nonewline $fh [::ebb::views_::site_lef]; close $fh
    lappend written $sitef

    set cdlf [file join $out $cell.cdl]
    set fh [open $cdlf w]; puts -nonewline $fh [::ebb::views_::cdl $cell $sch $outputs]; close $fh
    lappend written $cdlf
    path search $oldpath

    # Views written by ebb::sim (part char): must be there.
    set missing {}
    foreach c $::ebb::views_::corners {
        set f [file join $out ${cell}__$c.lib]
        if {![file exists $f] || [file size $f] == 0} {lappend missing $f}
    }
    set f [file join $out $cell.v]
    if {![file exists $f] || [file size $f] == 0} {lappend missing $f}
    if {[llength $missing]} {
        error "ebb::views: wrote [join $written {, }]; missing (run ebb::sim $cell first): [join $missing {, }]"
    }
    return $written
}

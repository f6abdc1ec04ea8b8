# pictures.test -- tests of the pictures (issue 5, item 5): flow/10_pictures.py and mk/pictures.mk
# (`make pictures`).
#
# Inputs are written here, under build/tests/<pid>/pictures/, by KLayout's Python (klayout -b):
# a cell of rectangles 1.0 x 2.0 um on sky130 layers (diff 65/20, poly 66/20, li1 67/20, met1 68/20),
# each moved 0.3 um right of the one before; a cell with no shapes; a text file named .gds.
# The PNG is read back by a decoder written here in Tcl (zlib inflate and the PNG row filters),
# not by KLayout: the expected answers (size, a background corner, a drawn centre, the number of
# colours) come from the rectangles and the requested width, not from the script under test.
# The script needs at least 3 colours besides the background: each layer of the kit's .lyp draws
# in one colour of its own here, so 2 layers must fail and 3 must pass (pictures-colours-2.*).

source [file join [file dirname [info script]] lib common.tcl]

namespace eval pictest {
    variable root $::ebbtest::root
    variable tmp [file join [ebbtest::tmpdir] pictures]
    variable script [file join $::ebbtest::root flow 10_pictures.py]
    variable lyp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    variable n 0
}
file delete -force $pictest::tmp
file mkdir $pictest::tmp

# pictest::gds -- write GDS files in one KLayout run (KLayout takes seconds to start). SPEC is a
# list of {name top layers}: under tmp/NAME, a GDS with top cell TOP holding one 1.0 x 2.0 um
# rectangle per layer of LAYERS ("l/d" ...), the k-th moved 0.3*k um right.
proc pictest::gds {spec} {
    variable tmp
    set py [file join $tmp mkgds.py]
    set fh [open $py w]
    puts $fh {import pya
for line in open(spec).read().splitlines():
    w = line.split()
    out, top, layers = w[0], w[1], w[2:]
    ly = pya.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    for i, ld in enumerate(layers):
        l, d = ld.split("/")
        c.shapes(ly.layer(int(l), int(d))).insert(pya.Box(i * 300, 0, i * 300 + 1000, 2000))
    ly.write(out)}
    close $fh
    set lines {}
    foreach s $spec {
        lassign $s name top layers
        set out [file join $tmp $name]
        file mkdir [file dirname $out]
        lappend lines [join [list $out $top {*}$layers] " "]
    }
    set sf [file join $tmp gds.spec]
    set fh [open $sf w]; puts $fh [join $lines \n]; close $fh
    lassign [ebbtest::run klayout -b -r $py -rd spec=$sf] rc text
    foreach s $spec {
        if {$rc != 0 || ![file exists [file join $tmp [lindex $s 0]]]} {error "could not write test GDS [lindex $s 0]: $text"}
    }
}

# pictest::draw -- run the script: {exitcode output}
proc pictest::draw {gds top out {width 200}} {
    variable script; variable lyp
    file mkdir [file dirname $out]
    return [ebbtest::run klayout -zz -r $script -rd gds=$gds -rd top=$top -rd lyp=$lyp -rd out=$out -rd width=$width]
}

# pictest::png -- decode an 8-bit RGB or RGBA, non-interlaced PNG file.
#   result: dict width height rows (a list of rows, each a list of pixels 0xRRGGBB)
proc pictest::png {path} {
    set fh [open $path rb]; set d [read $fh]; close $fh
    if {[string range $d 0 7] ne "\x89PNG\r\n\x1a\n"} {error "not a PNG: $path"}
    set i 8; set idat ""
    while {$i + 8 <= [string length $d]} {
        binary scan $d @${i}Iua4 len type
        set body [string range $d [expr {$i + 8}] [expr {$i + 7 + $len}]]
        switch -- $type {
            IHDR {binary scan $body IuIucucucucucu w h depth ctype comp filt inter}
            IDAT {append idat $body}
        }
        set i [expr {$i + 12 + $len}]
    }
    if {$depth != 8 || $inter != 0 || $ctype ni {2 6}} {error "PNG kind not decoded here: depth $depth colour type $ctype interlace $inter"}
    set bpp [expr {$ctype == 2 ? 3 : 4}]
    binary scan [zlib decompress $idat] cu* bytes
    set stride [expr {$w * $bpp}]
    if {[llength $bytes] != $h * ($stride + 1)} {error "PNG data size [llength $bytes], expected [expr {$h * ($stride + 1)}]"}
    set prev [lrepeat $stride 0]
    set rows {}
    for {set y 0} {$y < $h} {incr y} {
        set base [expr {$y * ($stride + 1)}]
        set f [lindex $bytes $base]
        set raw [lrange $bytes [expr {$base + 1}] [expr {$base + $stride}]]
        set cur {}
        for {set x 0} {$x < $stride} {incr x} {
            set v [lindex $raw $x]
            set a [expr {$x >= $bpp ? [lindex $cur [expr {$x - $bpp}]] : 0}]
            set b [lindex $prev $x]
            set c [expr {$x >= $bpp ? [lindex $prev [expr {$x - $bpp}]] : 0}]
            switch -- $f {
                0 {}
                1 {incr v $a}
                2 {incr v $b}
                3 {incr v [expr {($a + $b) / 2}]}
                4 {
                    set p [expr {$a + $b - $c}]
                    set pa [expr {abs($p - $a)}]; set pb [expr {abs($p - $b)}]; set pc [expr {abs($p - $c)}]
                    if {$pa <= $pb && $pa <= $pc} {incr v $a} elseif {$pb <= $pc} {incr v $b} else {incr v $c}
                }
                default {error "PNG row filter $f"}
            }
            lappend cur [expr {$v & 255}]
        }
        set prev $cur
        set row {}
        for {set x 0} {$x < $stride} {incr x $bpp} {
            lassign [lrange $cur $x [expr {$x + 2}]] r g bl
            lappend row [expr {($r << 16) | ($g << 8) | $bl}]
        }
        lappend rows $row
    }
    return [dict create width $w height $h rows $rows]
}

# pictest::ncolours -- number of distinct pixel values of a decoded picture
proc pictest::ncolours {pic} {
    set seen [dict create]
    foreach row [dict get $pic rows] {foreach p $row {dict set seen $p 1}}
    return [dict size $seen]
}

# pictest::make -- make pictures in the project with BUILD and CELLS of the test: {exitcode output}
proc pictest::make {build cells args} {
    variable root
    return [ebbtest::run make -s -C $root pictures BUILD=$build CELLS=$cells PICTURES_WIDTH=200 {*}$args]
}

set pictest::four {65/20 66/20 67/20 68/20}
# every GDS input of the tests below, written once
pictest::gds [list \
    [list four.gds t $pictest::four] \
    [list none.gds t {}] \
    [list one.gds t {68/20}] \
    [list two_a.gds t {65/20 68/20}] \
    [list two_b.gds t {68/20 65/20}] \
    [list three.gds t {66/20 67/20 68/20}] \
    [list make1/t/1_cell/t.gds t $pictest::four] \
    [list make2/t/1_cell/t.gds t $pictest::four] \
    [list make2/block/orfs/results/sky130hd/dff_block/base/6_final.gds dff_block $pictest::four] \
    [list make4/t/1_cell/t.gds t $pictest::four] \
    [list make5/t/1_cell/t.gds t $pictest::four]]
proc pictest::in {name} {variable tmp; return [file join $tmp $name]}

test pictures-run-1.1 {four sky130 layers: a PNG of the asked width, background margin, drawn centre, several colours} -body {
    set g [pictest::in four.gds]
    set out [file join $pictest::tmp run1 four.png]
    lassign [pictest::draw $g t $out 200] rc text
    set pic [pictest::png $out]
    set w [dict get $pic width]; set h [dict get $pic height]
    # the rectangles span 1.9 x 2.0 um: a picture higher than wide
    set corner [lindex [dict get $pic rows] 0 0]
    set centre [lindex [dict get $pic rows] [expr {$h / 2}] [expr {$w / 2}]]
    list $rc [expr {[file size $out] > 0}] $w [expr {$h > $w}] [format %06x $corner] [expr {$centre != 0}] \
        [expr {[pictest::ncolours $pic] >= 4}] [file exists $out.tmp]
} -result {0 1 200 1 000000 1 1 0}

test pictures-run-1.2 {a missing GDS fails with a message and writes no PNG} -body {
    set out [file join $pictest::tmp run2 missing.png]
    file mkdir [file dirname $out]
    lassign [pictest::draw [file join $pictest::tmp run2 nosuch.gds] t $out] rc text
    list [expr {$rc != 0}] [regexp {ERROR: GDS not found: .*nosuch\.gds} $text] [file exists $out]
} -result {1 1 0}

test pictures-run-1.3 {a garbled GDS (a text file) fails with a message and writes no PNG} -body {
    set g [file join $pictest::tmp run3 garbled.gds]
    file mkdir [file dirname $g]
    set fh [open $g w]; puts $fh "this is a text file, not GDS\nlayer 68/20 box 0 0 1 1"; close $fh
    set out [file join $pictest::tmp run3 garbled.png]
    lassign [pictest::draw $g t $out] rc text
    list [expr {$rc != 0}] [regexp {ERROR: cannot read .*garbled\.gds} $text] [file exists $out]
} -result {1 1 0}

test pictures-run-1.4 {an empty (0 byte) GDS fails} -body {
    set g [file join $pictest::tmp run4 empty.gds]
    file mkdir [file dirname $g]
    close [open $g w]
    set out [file join $pictest::tmp run4 empty.png]
    lassign [pictest::draw $g t $out] rc text
    list [expr {$rc != 0}] [regexp {ERROR: GDS is empty} $text] [file exists $out]
} -result {1 1 0}

test pictures-run-1.5 {a top cell that the GDS does not hold fails} -body {
    set g [pictest::in four.gds]
    set out [file join $pictest::tmp run5 other.png]
    lassign [pictest::draw $g other $out] rc text
    list [expr {$rc != 0}] [regexp {ERROR: no cell other in} $text] [file exists $out]
} -result {1 1 0}

test pictures-run-1.6 {a cell with no shapes fails} -body {
    set g [pictest::in none.gds]
    set out [file join $pictest::tmp run6 none.png]
    lassign [pictest::draw $g t $out] rc text
    list [expr {$rc != 0}] [regexp {ERROR: cell t in .* has no shapes} $text] [file exists $out]
} -result {1 1 0}

test pictures-run-1.7 {a missing layer properties file fails} -body {
    set g [pictest::in four.gds]
    set out [file join $pictest::tmp run7 four.png]
    file mkdir [file dirname $out]
    lassign [ebbtest::run klayout -zz -r $pictest::script -rd gds=$g -rd top=t \
        -rd lyp=[file join $pictest::tmp run7 nosuch.lyp] -rd out=$out -rd width=200] rc text
    list [expr {$rc != 0}] [regexp {ERROR: layer properties file not found} $text] [file exists $out]
} -result {1 1 0}

test pictures-run-1.8 {a width that is not a whole number, or below 16, fails} -body {
    set g [pictest::in four.gds]
    set out [file join $pictest::tmp run8 four.png]
    lassign [pictest::draw $g t $out 2x] rc1 text1
    lassign [pictest::draw $g t $out 15] rc2 text2
    list [expr {$rc1 != 0}] [regexp {not a whole number} $text1] [expr {$rc2 != 0}] [regexp {outside 16} $text2] \
        [file exists $out]
} -result {1 1 1 1 0}

test pictures-colours-2.1 {one layer alone (one colour besides the background) fails the colour check} -body {
    set g [pictest::in one.gds]
    set out [file join $pictest::tmp col1 one.png]
    lassign [pictest::draw $g t $out] rc text
    list [expr {$rc != 0}] [regexp {ERROR: picture of t has 1 colour\(s\) besides the background} $text] [file exists $out]
} -result {1 1 0}

test pictures-colours-2.2 {two layers (just past the limit), in both orders, fail} -body {
    set r {}
    foreach name {two_a two_b} {
        set g [pictest::in $name.gds]
        set out [file join $pictest::tmp col2 $name.png]
        file mkdir [file dirname $out]
        lassign [pictest::draw $g t $out] rc text
        lappend r [expr {$rc != 0}] [regexp {has 2 colour\(s\)} $text] [file exists $out]
    }
    set r
} -result {1 1 0 1 1 0}

test pictures-colours-2.3 {three layers (just inside the limit) pass, and the PNG holds 4 colours with the background} -body {
    set g [pictest::in three.gds]
    set out [file join $pictest::tmp col3 three.png]
    lassign [pictest::draw $g t $out] rc text
    list $rc [pictest::ncolours [pictest::png $out]]
} -result {0 4}

# make pictures, on a build folder of the test's own (BUILD=...), with the test GDS as the cell t,
# 200 pixels wide.
# -o keeps make from trying to rebuild a cell GDS that the test wrote (its recipe rule would run Magic).

test pictures-make-3.1 {make pictures without a block GDS: the cell's PNG, a message naming make block, exit 0} -body {
    set b [file join $pictest::tmp make1]
    set g [pictest::in make1/t/1_cell/t.gds]
    lassign [pictest::make $b t -o $g] rc text
    set png [file join $b pictures t.png]
    list $rc [file exists $png] [expr {[file exists $png] && [file size $png] > 0}] \
        [regexp {no picture of the routed block: .*6_final\.gds does not exist \(run `make block` first\)} $text] \
        [glob -nocomplain -tails -directory [file join $b pictures] *]
} -result {0 1 1 1 t.png}

test pictures-make-3.2 {make pictures with a block GDS (top cell dff_block): the block's PNG too} -body {
    set b [file join $pictest::tmp make2]
    set g [pictest::in make2/t/1_cell/t.gds]
    lassign [pictest::make $b t -o $g] rc text
    set pic [pictest::png [file join $b pictures dff_block.png]]
    list $rc [lsort [glob -nocomplain -tails -directory [file join $b pictures] *]] [expr {[pictest::ncolours $pic] >= 4}]
} -result {0 {dff_block.png t.png} 1}

test pictures-make-3.3 {make pictures fails when a cell GDS is missing (and cannot be made)} -body {
    set b [file join $pictest::tmp make3]
    file mkdir $b
    lassign [pictest::make $b nocell] rc text
    list [expr {$rc != 0}] [file exists [file join $b pictures nocell.png]]
} -result {1 0}

test pictures-make-3.4 {make pictures fails when a cell's PNG is not written (empty cell GDS), the others still drawn} -body {
    set b [file join $pictest::tmp make4]
    set g1 [pictest::in make4/t/1_cell/t.gds]
    set g2 [file join $b u 1_cell u.gds]
    file mkdir [file dirname $g2]
    close [open $g2 w]
    lassign [pictest::make $b {t u} -o $g1 -o $g2] rc text
    list [expr {$rc != 0}] [regexp {pictures: .*u\.png was not written} $text] [regexp {pictures: FAIL} $text] \
        [file exists [file join $b pictures t.png]] [file exists [file join $b pictures u.png]]
} -result {1 1 1 1 0}

test pictures-make-3.5 {make pictures fails when the block GDS exists but is garbled; an old block PNG is removed} -body {
    set b [file join $pictest::tmp make5]
    set g [pictest::in make5/t/1_cell/t.gds]
    set bg [file join $b block orfs results sky130hd dff_block base 6_final.gds]
    file mkdir [file dirname $bg] [file join $b pictures]
    set fh [open $bg w]; puts $fh "not GDS"; close $fh
    set fh [open [file join $b pictures dff_block.png] w]; puts $fh "old picture"; close $fh
    lassign [pictest::make $b t -o $g] rc text
    list [expr {$rc != 0}] [regexp {ERROR: cannot read .*6_final\.gds} $text] \
        [file exists [file join $b pictures dff_block.png]] [file exists [file join $b pictures t.png]]
} -result {1 1 0 1}

cleanupTests

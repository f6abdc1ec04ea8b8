# 10_pictures.py -- a PNG picture of one cell of a GDS file, drawn by KLayout with a layer
# properties file (the kit's: $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp).
#
#   klayout -zz -r flow/10_pictures.py -rd gds=IN.gds -rd top=CELL -rd lyp=FILE.lyp \
#     -rd out=OUT.png -rd width=PIXELS
#
# The picture shows CELL with every level of its hierarchy, fitted to the cell's bounding box
# (plus a 2 % margin), on a black background, without the grid; it is WIDTH pixels wide and as
# high as the box's aspect ratio gives (at least 16 pixels). Only the layers that the .lyp file
# lists are drawn, with its colours and stipples.
#
# Check before the PNG is kept: the drawn image must hold at least MIN_COLOURS distinct colours
# other than the background (a blank, all-background, one- or two-layer picture fails). The PNG is
# written to OUT.png.tmp, read back (it must be a PNG equal pixel by pixel to the picture drawn),
# then renamed to OUT.png; on any failure no OUT.png is left.
#
# Prints "pictures: OUT.png WxH, at least N colours besides the background" and exits 0, or prints "pictures: ERROR: reason" and
# exits 1 (missing, empty or unreadable GDS or .lyp, no cell of that name, an empty cell, a bad
# width, too few colours, a PNG not written).

import os
import sys
import pya

MIN_COLOURS = 3          # distinct colours besides the background
BACKGROUND = 0xff000000  # ARGB of the background colour set below (#000000)


def fail(msg):
    print("pictures: ERROR: " + msg)
    sys.stdout.flush()
    sys.exit(1)


def arg(name):
    v = globals().get(name)
    if v is None or str(v) == "":
        fail("-rd %s=... not given" % name)
    return str(v)


def colours(pb, enough):
    """Distinct pixel values of a PixelBuffer other than the background, counted row by row until
    ENOUGH are found (a full count of a large picture takes seconds in Python): a set."""
    seen = set()
    for y in range(pb.height()):
        for x in range(pb.width()):
            p = pb.pixel(x, y) | 0xff000000
            if p != BACKGROUND:
                seen.add(p)
        if len(seen) >= enough:
            break
    return seen


def main():
    gds = arg("gds")
    top = arg("top")
    lyp = arg("lyp")
    out = arg("out")
    w = arg("width")
    try:
        width = int(w)
    except ValueError:
        fail("width is not a whole number: %s" % w)
    if width < 16 or width > 20000:
        fail("width %d is outside 16..20000 pixels" % width)
    for (what, p) in (("GDS", gds), ("layer properties file", lyp)):
        if not os.path.isfile(p):
            fail("%s not found: %s" % (what, p))
        if os.path.getsize(p) == 0:
            fail("%s is empty: %s" % (what, p))

    # read the layout first on its own: a garbled file is reported as such
    ly = pya.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        fail("cannot read %s: %s" % (gds, e))
    cell = ly.cell(top)
    if cell is None:
        fail("no cell %s in %s" % (top, gds))
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("cell %s in %s has no shapes" % (top, gds))

    view = pya.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    try:
        idx = view.load_layout(gds, False)
    except Exception as e:
        fail("LayoutView cannot load %s: %s" % (gds, e))
    try:
        view.load_layer_props(lyp)
    except Exception as e:
        fail("cannot load layer properties %s: %s" % (lyp, e))
    if view.begin_layers().at_end():
        fail("no layers in %s" % lyp)
    cv = view.cellview(idx)
    cv.cell = cv.layout().cell(top)
    if cv.cell_name != top:
        fail("could not show cell %s" % top)
    view.max_hier()

    m = 0.02 * max(box.width(), box.height())
    target = box.enlarged(m, m)
    height = max(16, int(round(width * target.height() / target.width())))
    try:
        pb = view.get_pixels_with_options(width, height, 0, 1, 0, target)
    except Exception as e:
        fail("drawing failed: %s" % e)
    seen = colours(pb, MIN_COLOURS)
    if len(seen) < MIN_COLOURS:
        fail("picture of %s has %d colour(s) besides the background (at least %d needed): "
             "too few layers drawn (a layer that %s does not list is not drawn)"
             % (top, len(seen), MIN_COLOURS, os.path.basename(lyp)))

    tmp = out + ".tmp"
    for p in (out, tmp):
        if os.path.exists(p):
            os.remove(p)
    try:
        pb.write_png(tmp)
    except Exception as e:
        fail("cannot write %s: %s" % (tmp, e))
    if not os.path.isfile(tmp) or os.path.getsize(tmp) == 0:
        fail("PNG not written: %s" % tmp)
    try:
        back = pya.PixelBuffer.read_png(tmp)
    except Exception as e:
        os.remove(tmp)
        fail("PNG written but not readable: %s: %s" % (tmp, e))
    if back.width() != width or back.height() != height or back != pb:
        os.remove(tmp)
        fail("PNG read back differs from the picture drawn: %s" % tmp)
    os.rename(tmp, out)
    print("pictures: %s %dx%d, at least %d colours besides the background" % (out, width, height, len(seen)))


try:
    main()
except SystemExit:
    raise
except Exception as e:
    fail("unexpected error: %s" % e)
sys.stdout.flush()
sys.exit(0)

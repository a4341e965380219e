# Renders a GDS to PNG with the layer colours of the IHP SG13G2 kit, every
# hierarchy level shown.
#   klayout -b -r scripts/render_layout.py -rd gds=build/gds/dac_matrix.gds -rd png=build/pictures/dac_matrix.png

import os
import sys

import pya

LONG_SIDE = 2000
DUMMY_SITE = "dac_dummy"
DUMMY_COLOUR = 0xD00000


def fail(message):
    sys.stderr.write("render_layout: %s\n" % message)
    sys.exit(1)


def setting(name):
    value = globals().get(name)
    if not value:
        fail("give the %s file with -rd %s=PATH" % (name, name))
    return value


def main():
    gds = setting("gds")
    png = setting("png")

    # a failed render leaves no picture behind
    if os.path.exists(png):
        os.remove(png)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    layer_properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layer_properties):
        fail("layer properties %s are missing" % layer_properties)
    if not os.path.isfile(gds):
        fail("%s is missing" % gds)

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()

    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, not one" % (gds, len(tops)))
    top = tops[0]
    extent = top.dbbox()
    if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
        fail("%s draws nothing" % gds)

    # dummy sites framed, because they differ from active sites only in their ties
    markers = []
    for instance in top.each_inst():
        if instance.cell.name == DUMMY_SITE:
            marker = pya.Marker(view)
            marker.set(instance.dbbox())
            marker.color = DUMMY_COLOUR
            marker.frame_color = DUMMY_COLOUR
            marker.line_width = 1
            markers.append(marker)

    frame = extent.enlarged(0.01 * extent.width(), 0.01 * extent.height())
    scale = LONG_SIDE / max(frame.width(), frame.height())
    width = max(1, int(round(frame.width() * scale)))
    height = max(1, int(round(frame.height() * scale)))

    view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail("KLayout wrote no picture to %s" % png)
    print("render_layout: %s, %d by %d pixels, %d dummy sites framed" % (png, width, height, len(markers)))


main()

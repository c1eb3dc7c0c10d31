#------------------------------------------------------------------------------
# render_layout.py: writes the comparator placement picture
#------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCE = os.path.join(ROOT, "build", "gds", "comparator.gds")
TARGET = os.path.join(ROOT, "doc", "comparator_placement.png")

# GDS layer, name, colour and stipple (0 solid, 1 hollow, else a KLayout
# dither pattern index), drawn bottom first
LAYERS = [
    (31,  0, "NWell",         "#d8c8a0", 0),
    (1,   0, "Activ",         "#40a040", 0),
    (5,   0, "GatPoly",       "#d03030", 0),
    (8,   0, "Metal1",        "#4060e0", 1),
    (10,  0, "Metal2",        "#a0a000", 1),
    (30,  0, "Metal3",        "#00a0a0", 1),
    (50,  0, "Metal4",        "#909090", 5),
    (67,  0, "Metal5",        "#e08000", 1),
    (36,  0, "MIM",           "#e0007a", 1),
    (189, 4, "empty outline", "#000000", 1),
]
NOTES = 1000

# Captions of the larger parts; the rest show their instance name
CAPTIONS = {
    "Xpair":  "input pair",
    "XT":     "tail",
    "XPAB":   "latch PMOS",
    "Xlatch": "latch NMOS",
}


def caption(name):
    if name == "Xcaps":
        return None
    return CAPTIONS.get(name, name[1:])


def note(shapes, text, x, y, size, align):
    label = db.DText(text, db.DTrans(db.DVector(x, y)), size, 0)
    label.halign = align
    label.valign = db.VAlign.VAlignCenter
    shapes.insert(label)


def main():
    if not os.path.isfile(SOURCE):
        sys.exit("render_layout: %s is missing, run make first" % SOURCE)
    layout = db.Layout()
    layout.read(SOURCE)
    top = layout.cell("comparator")
    if top is None:
        sys.exit("render_layout: %s holds no cell comparator" % SOURCE)
    box = top.dbbox()
    notes = layout.layer(NOTES, 0)
    size = 0.45

    # instance captions
    for instance in top.each_inst():
        text = caption(instance.property(61) or instance.cell.name)
        if text:
            centre = instance.dbbox().center()
            note(top.shapes(notes), text, centre.x, centre.y, size, db.HAlign.HAlignCenter)

    # legend to the right of the cell
    x = box.right + 1.5
    y = box.top - 1.0
    for layer, datatype, name, colour, stipple in LAYERS:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x, y - 0.8, x + 1.6, y))
        note(top.shapes(notes), name, x + 2.0, y - 0.4, size, db.HAlign.HAlignLeft)
        y -= 1.4
    note(top.shapes(notes), "%.2f um by %.2f um" % (box.width(), box.height()),
         box.center().x, box.bottom - 1.2, size * 1.3, db.HAlign.HAlignCenter)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", str(size))
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("cell-box-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = "%d/0@1" % NOTES
    node.name = "notes"
    node.frame_color = 0
    node.fill_color = 0
    view.insert_layer(view.end_layers(), node)

    # 20 pixels a micrometre keeps the file near 50 kB
    frame = db.DBox(box.left - 1.0, box.bottom - 2.5, box.right + 10.0, box.top + 1.0)
    scale = 20.0
    width = int(frame.width() * scale)
    height = int(frame.height() * scale)
    view.save_image_with_options(TARGET, width, height, 1, 1, 0, frame, False)
    print("render_layout: wrote %s, %d by %d pixels, %d bytes"
          % (TARGET, width, height, os.path.getsize(TARGET)))


if __name__ == "__main__":
    main()

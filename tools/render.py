import os
import re
import sys

import pya

SCALE = 100         # pixels per um
LONGEST = 4000      # pixels, longer side of the largest picture
MARGIN = 0.4        # um around the cell
TITLE = 0.5         # um above the margin, for the cell name
PIN_LAYER = re.compile(r"(Top)?Metal\d\.(pin|text)")
NAME_LAYER = pya.LayerInfo(1000, 0)     # not a kit layer, drawn last

# KLayout's batch mode crashes on Qt fonts, so the names are KLayout's own
# bitmap texts. Half the default resolution (1 / OVERSAMPLING) draws them,
# and every line, twice as large, which keeps a pin name readable at SCALE.
OVERSAMPLING = 2
RESOLUTION = 0.25


# KLayout ends with status 0 on sys.exit("message"), so the message is
# printed here and the status given as a number.
def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = globals().get(name, "")
    if not value:
        fail(f"no -rd {name}=...")
    return value


# The kit's own texts are hidden, to be drawn again over the metals.
def take_pin_labels(view, layout, top):
    labels = []
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        if PIN_LAYER.fullmatch(properties.name):
            index = layout.find_layer(properties.source_layer, properties.source_datatype)
            if index is not None:
                labels += [shape.dtext for shape in top.shapes(index).each(pya.Shapes.STexts)]
            hidden = properties.dup()
            hidden.visible = False
            view.set_layer_properties(node, hidden)
        node.next()
    return labels


def main():
    source = setting("gds")
    target = setting("png")
    properties = setting("lyp")
    for path in (source, properties):
        if not os.path.isfile(path):
            fail(f"cannot read {path}")

    if os.path.exists(target):
        os.remove(target)

    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties, True)
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{source} has {len(tops)} top cells")
    top = tops[0]
    cell_box = top.dbbox()
    labels = take_pin_labels(view, layout, top)
    if not labels:
        fail(f"no pin labels in {source}")

    # NAMES
    names = top.shapes(layout.layer(NAME_LAYER))
    for label in labels:
        copy = pya.DText(label.string, pya.DTrans(label.trans.disp))
        copy.halign = pya.HAlign.HAlignCenter
        copy.valign = pya.VAlign.VAlignCenter
        names.insert(copy)
    corner = pya.DVector(cell_box.left, cell_box.top + MARGIN)
    names.insert(pya.DText(top.name, pya.DTrans(corner)))
    name = pya.LayerPropertiesNode()
    name.source_layer = NAME_LAYER.layer
    name.source_datatype = NAME_LAYER.datatype
    view.insert_layer(view.end_layers(), name)

    # FRAME
    frame = cell_box.enlarged(MARGIN, MARGIN)
    frame.top += TITLE
    scale = min(SCALE, LONGEST / max(frame.width(), frame.height()))
    width = round(frame.width() * scale)
    height = round(frame.height() * scale)

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#ffffff")
    view.max_hier()
    view.save_image_with_options(target, width, height, 0, OVERSAMPLING, RESOLUTION, frame, False)
    if not os.path.isfile(target):
        fail(f"KLayout wrote no {target}")


main()

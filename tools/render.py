import os
import sys

import pya

WIDTH = 1600
HEIGHT = 800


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
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(target, WIDTH, HEIGHT, 0, 2, 0)
    if not os.path.isfile(target):
        fail(f"KLayout wrote no {target}")


main()

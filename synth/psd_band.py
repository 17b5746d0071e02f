import os
import re
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "drc", "rule_decks", "layers_def.drc")


# KLayout 0.30 exits 0 and prints nothing on sys.exit with a message, so the
# message is printed here and the exit status given as a number.
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def psd_layer():
    with open(LAYERS) as deck:
        found = re.search(r"^psd_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)", deck.read(), re.M)
    if not found:
        fail(f"psd_band: no psd_drw layer in {LAYERS}")
    return int(found.group(1)), int(found.group(2))


def main():
    with open(band) as text:
        numbers = text.read().split()
    if len(numbers) != 4:
        fail(f"psd_band: {band} must hold four numbers, not {numbers}")
    x0, y0, x1, y1 = (float(number) for number in numbers)

    layout = pya.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"psd_band: {source} has {len(tops)} top cells")
    top = tops[0]
    top.shapes(layout.layer(*psd_layer())).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(target)


main()

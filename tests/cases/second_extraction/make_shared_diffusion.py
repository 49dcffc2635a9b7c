import sys
from pathlib import Path

import klayout.db as db

from mallard_cells.vref.second_extraction import kit_layers

UM = 1000


def main(out: Path) -> None:
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 1 / UM
    top = layout.create_cell("shared_diffusion")

    def box(name, left, bottom, right, top_edge):
        top.shapes(layout.layer(*layers[name])).insert(db.Box(left, bottom, right, top_edge))

    def label(text, x, y):
        top.shapes(layout.layer(*layers["li1.label"])).insert(db.Text(text, x, y))

    # gates of w 2 and w 1 on one stepped region, gate net vx
    stepped = [(0, 0), (0, 2000), (2000, 2000), (2000, 1000), (4000, 1000), (4000, 0)]
    top.shapes(layout.layer(*layers["diff.drawing"])).insert(db.Polygon([db.Point(*point) for point in stepped]))
    box("poly.drawing", 500, -600, 1000, 2200)
    box("poly.drawing", 2800, -600, 3300, 1200)
    box("poly.drawing", 500, -600, 3300, -300)

    # three gates of w 1 in a row, gate net vp
    box("diff.drawing", 0, 5000, 4000, 6000)
    for left in (500, 1800, 3100):
        box("poly.drawing", left, 4600, left + 500, 6200)
    box("poly.drawing", 500, 4300, 3600, 4600)

    # a dummy with both sides on vdd through li, then one device, gate net vo
    box("diff.drawing", 0, 8000, 3000, 9000)
    for left in (500, 2000):
        box("poly.drawing", left, 7600, left + 500, 9200)
    box("poly.drawing", 500, 7300, 3400, 7600)
    box("licon1.drawing", 100, 8400, 270, 8570)
    box("licon1.drawing", 1300, 8400, 1470, 8570)
    box("li1.drawing", 0, 8300, 1600, 8700)
    label("vdd", 800, 8500)
    box("nsdm.drawing", -500, -500, 4500, 9500)

    # gate contacts
    for y, name in ((-450, "vx"), (4450, "vp"), (7450, "vo")):
        box("poly.drawing", 3300, y - 150, 4050, y + 150)
        box("licon1.drawing", 3800, y - 85, 3970, y + 85)
        box("li1.drawing", 3700, y - 170, 4070, y + 170)
        label(name, 3885, y)

    # substrate tap
    box("tap.drawing", 6000, 0, 6500, 9000)
    box("psdm.drawing", 5800, -200, 6700, 9200)
    box("licon1.drawing", 6165, 4400, 6335, 4570)
    box("li1.drawing", 6000, 4300, 6500, 4700)
    label("vss", 6250, 4500)

    layout.write(str(out))


if __name__ == "__main__":
    main(Path(sys.argv[1]))

"""Picture of a built Magic layout in the kit's layer colours, for the documentation.

    python benches/review/layout_picture.py build/vref/mag/mallard_vref.mag doc/vref_layout.png
"""
from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from mallard_cells.kit import pdk_root
from mallard_cells.magic import run_magic
from mallard_cells.markers import MarkerError, read_layout

ROOT = Path(__file__).resolve().parents[2]

# gds layer and datatype of the drawing layers shown
SHOWN = {
    (64, 18): "dnwell",
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (72, 20): "met5",
    (89, 44): "capm",
}
# the capacitor sheet and the metal 5 plate cover most of the cell, so these are drawn hollow
OUTLINED = {"met3", "met4", "met5", "capm"}
HOLLOW_PATTERN = 1
OUTLINE_WIDTH = 2
MARGIN = 0.02
OVERSAMPLING = 3
RULER_STRIP_PIXELS = 30


def write_gds(mag: Path, gds: Path, workdir: Path) -> None:
    script = "\n".join([f"addpath {mag.parent.resolve()}", f"load {mag.stem} -silent",
                        f"gds write {gds.resolve()}"])
    run_magic(script, workdir, "gds_write")
    if not gds.is_file():
        raise RuntimeError(f"magic wrote no {gds}")


def style_layers(view: klay.LayoutView) -> None:
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        name = SHOWN.get((properties.source_layer, properties.source_datatype))
        properties.visible = name is not None
        if name in OUTLINED:
            properties.dither_pattern = HOLLOW_PATTERN
            properties.width = OUTLINE_WIDTH
        view.set_layer_properties(layers, properties)
        layers.next()


def render(gds: Path, png: Path, width: int) -> None:
    view = klay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-ruler-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    style_layers(view)
    view.max_hier()

    # the ruler is drawn in the lower left corner, so a strip is left free below the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    per_pixel = box.width() / width
    box = kdb.DBox(box.left, box.bottom - RULER_STRIP_PIXELS * per_pixel, box.right, box.top)
    height = round(box.height() / per_pixel)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, OVERSAMPLING, 0, box, False)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout", nargs="?", type=Path, default=ROOT / "build" / "vref" / "mag" / "mallard_vref.mag")
    parser.add_argument("picture", nargs="?", type=Path, default=ROOT / "doc" / "vref_layout.png")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()

    # magic leaves a missing subcell empty with only a warning, so the hierarchy is checked first
    try:
        read_layout(args.layout)
    except MarkerError as error:
        sys.exit(f"layout_picture: {error}")

    with tempfile.TemporaryDirectory(prefix="layout_picture_") as scratch:
        gds = Path(scratch) / f"{args.layout.stem}.gds"
        try:
            write_gds(args.layout, gds, Path(scratch))
        except RuntimeError as error:
            sys.exit(f"layout_picture: {error}")
        render(gds, args.picture, args.width)
    print(f"{args.picture}: {args.picture.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

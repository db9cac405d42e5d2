"""Picture of the drawn mux4 for the documentation (run with a Python that has the klayout module)."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/mux4.gds"
PNG = ROOT / "doc/mux4_layout.png"
WIDTH = 1000
TITLE = "mux4: main-tap 4:1 CML multiplexer, SKY130"

# GDS layer, datatype, fill colour, dither pattern (0 solid, 1 hollow), name
LAYERS = [
    (64, 20, 0xc8c8f0, 1, "nwell"),
    (65, 20, 0x30a030, 2, "diff"),
    (65, 44, 0x208020, 3, "tap"),
    (66, 13, 0xd07a20, 2, "poly resistor"),
    (66, 20, 0xd02020, 2, "poly"),
    (67, 20, 0x9040c0, 5, "li"),
    (68, 20, 0x2060e0, 5, "met1"),
    (69, 20, 0xe0a000, 9, "met2"),
    (70, 20, 0x20b0b0, 10, "met3"),
    (67, 44, 0x404040, 0, "mcon"),
    (68, 44, 0x404040, 0, "via1"),
    (69, 44, 0x000000, 0, "via2"),
    (69, 5, 0x000000, 1, "met2 label"),
    (70, 5, 0x000000, 1, "met3 label"),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("mux4")
    box = top.dbbox()

    # The title goes in as polygons on a layer of its own, above the cell
    height = box.width() / 26.0
    title = db.TextGenerator.default_generator().text(TITLE, layout.dbu, height)
    title_box = title.bbox()
    dx = box.center().x / layout.dbu - title_box.center().x
    dy = (box.top + 1.2 * height) / layout.dbu - title_box.bottom
    title_layer = layout.layer(1000, 0)
    top.shapes(title_layer).insert(title.moved(int(dx), int(dy)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(height / 2.0))
    index = view.show_layout(layout, False)
    view.clear_layers()
    for number, datatype, colour, dither, name in LAYERS + [(1000, 0, 0x000000, 0, "title")]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + 3.0 * height).enlarged(1.0, 1.0))
    scale = WIDTH / (box.width() + 2.0)
    view.save_image(str(PNG), WIDTH, int((box.height() + 3.0 * height + 2.0) * scale))
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

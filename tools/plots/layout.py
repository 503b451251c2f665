# ------------------------------------------------------------------
# layout.py  renders drawn leaves to PNG
# ------------------------------------------------------------------
"""Run with $PYTHON_EXE (it has the klayout module) after make layout.

$PYTHON_EXE tools/plots/layout.py [CELL ...] writes doc/img/CELL_layout.png
for each cell named, or for every GDS in build/layout.
"""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "layout"
IMAGES = ROOT / "doc" / "img"
SIZE = 600

# (layer, datatype): fill colour, drawn from the bottom up
LAYERS = {
    (64, 18): 0xf4d0d0,  # deep n-well
    (64, 20): 0xd8e8f8,  # n-well
    (65, 20): 0x3aa655,  # diffusion
    (65, 44): 0x9a9a30,  # tap
    (66, 20): 0xd03030,  # poly
    (68, 20): 0x3060e0,  # metal1
    (69, 20): 0xc040c0,  # metal2
    (70, 20): 0x20b0b0,  # metal3
    (89, 44): 0x707070,  # MIM top plate
    (71, 20): 0xe09020,  # metal4
}


def render(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(BUILT / f"{cell}.gds"), True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        style = layers.current()
        key = (style.source_layer, style.source_datatype)
        style.visible = key in LAYERS
        if style.visible:
            style.fill_color = style.frame_color = LAYERS[key]
            style.dither_pattern = 0
            style.transparent = key[0] in (64, 65, 66)
        view.set_layer_properties(layers, style)
        layers.next()
    view.zoom_box(view.active_cellview().layout().top_cell().dbbox().enlarged(db.DVector(2, 2)))
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = SIZE / max(box.width(), box.height())
    IMAGES.mkdir(parents=True, exist_ok=True)
    view.save_image(str(IMAGES / f"{cell}_layout.png"), max(200, round(box.width() * scale)),
                    max(200, round(box.height() * scale)))


def main(argv):
    cells = argv or sorted(path.stem for path in BUILT.glob("*.gds"))
    for cell in cells:
        if not (BUILT / f"{cell}.gds").is_file():
            raise SystemExit(f"there is no {BUILT / cell}.gds; run make layout")
        render(cell)


if __name__ == "__main__":
    main(sys.argv[1:])

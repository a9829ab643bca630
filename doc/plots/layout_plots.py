# ----------------------------------------------------------------------------
# layout_plots.py   Drawn blocks' GDS to small PNGs
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE (it has the klayout module) from the project root, after make layout.
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT  = Path(__file__).resolve().parents[2]
CELLS = ("pfd", "pump_p", "pump_i")
WIDTH = 480            # pixels; the height follows the cell's aspect

# ---- sky130 layers drawn, bottom to top: (layer, datatype), colour, name
LAYERS = [
    ((64, 20),  0x9a9a9a, "nwell"),
    ((65, 20),  0x3cb44b, "diff"),
    ((65, 44),  0x8fd19e, "tap"),
    ((66, 20),  0xe6194b, "poly"),
    ((67, 20),  0xb07cf0, "li"),
    ((68, 20),  0x4363d8, "m1"),
    ((69, 20),  0xf58231, "m2"),
    ((70, 20),  0x46c8c8, "m3"),
    ((89, 44),  0xf0e442, "capm"),
    ((71, 20),  0xa0522d, "m4"),
]


def render(gds, png, scale_um):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("m2", "m3", "m4", "capm") else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    return box


def main():
    made = 0
    for cell in CELLS:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            continue
        png = ROOT / "doc" / "plots" / f"layout_{cell}.png"
        box = render(gds, png, None)
        print(f"{png.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {WIDTH} px wide "
              f"({box.width() / WIDTH * 1.04:.2f} um a pixel)")
        made += 1
    if made == 0:
        print("no drawn block in build/layout (make layout)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

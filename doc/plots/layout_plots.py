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


def scale_bar(width_um):
    """A round length near a fifth of the cell's width, for the ruler under it."""
    for bar in (200, 100, 50, 20, 10, 5, 2, 1):
        if bar <= width_um / 4:
            return bar
    return 1


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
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

    # scale: a ruler under the cell's lower left corner
    bar = scale_bar(box.width())
    y = box.bottom - box.height() * 0.04
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + bar, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar} um"
    view.insert_annotation(ruler)

    margin = box.width() * 0.02
    frame = db.DBox(box.left - margin, box.bottom - box.height() * 0.09, box.right + margin, box.top + margin)
    view.zoom_box(frame)
    height = max(1, int(WIDTH * frame.height() / frame.width()))
    view.save_image(str(png), WIDTH, height)
    return box, bar


def main():
    made = 0
    for cell in CELLS:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            continue
        png = ROOT / "doc" / "plots" / f"layout_{cell}.png"
        box, bar = render(gds, png)
        print(f"{png.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {WIDTH} px wide, "
              f"ruler {bar} um")
        made += 1
    if made == 0:
        print("no drawn block in build/layout (make layout)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

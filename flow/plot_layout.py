# ==============================================================================
# plot_layout.py        Routed mdll_ctrl drawn small (klayout, $PYTHON_EXE)
# ==============================================================================
# $PYTHON_EXE flow/plot_layout.py [WORK] [PNG]   (WORK: a finished flow/flow.sh folder, default build/flow)
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WORK = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "logic_layout.png")
GDS = WORK / "results" / "asap7" / "mdll_ctrl" / "base" / "6_final.gds"
PIXELS = 640

# (GDS layer, colour): the cells' M1, then the routing layers the flow used (M2 to M7)
LAYERS = [
    (19, 0xc8c8c8, "M1"),
    (20, 0x2f6fd6, "M2"),
    (30, 0x2ca02c, "M3"),
    (40, 0xd62728, "M4"),
    (50, 0xff9f1c, "M5"),
    (60, 0x9467bd, "M6"),
    (70, 0x17becf, "M7"),
]
TITLE_LAYER = (255, 0)


def title_text():
    """The run that made the layout: flow/flow.sh writes run.txt into its folder."""
    run = WORK / "run.txt"
    if not run.is_file():
        sys.exit(f"plot_layout: {run} is missing: WORK is not a folder flow/flow.sh wrote")
    return "mdll_ctrl routed, ORFS asap7: " + run.read_text().strip()


def main():
    if not GDS.is_file():
        sys.exit(f"plot_layout: {GDS} is missing (run flow/flow.sh first)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(GDS), True)
    view.max_hier()
    layout = view.cellview(idx).layout()
    top = layout.top_cell()
    box = top.bbox()

    # the title as polygons above the die, a twentieth of its width high at most
    text = title_text()
    mag = min(box.width() * layout.dbu / (0.62 * len(text)), box.height() * layout.dbu / 20)
    region = db.TextGenerator.default_generator().text(text, layout.dbu, mag)
    tbox = region.bbox()
    shift = db.Trans(box.left - tbox.left, box.top + box.height() // 30 - tbox.bottom)
    top.shapes(layout.layer(*TITLE_LAYER)).insert(region.transformed(shift))

    view.clear_layers()
    for (num, colour, name) in LAYERS + [(TITLE_LAYER[0], 0x000000, "title")]:
        node = lay.LayerPropertiesNode()
        node.source = f"{num}/0@{idx + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if name in ("title", "M1") else 2
        node.transparent = name != "title"
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {PNG} ({PNG.stat().st_size // 1024} kB) from {GDS}")


if __name__ == "__main__":
    main()

# ============================================================================
# plot.py  --  picture of the drawn pump for the documents
# ============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT_PX = 900
LAYERS = ["1/0", "5/0", "31/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0", "128/0"]


def plot(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # drawn layers only; markers and text clutter the picture
    shown = set(LAYERS)
    for node in view.each_layer():
        name = f"{node.source_layer}/{node.source_datatype}"
        node.visible = name in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = int(HEIGHT_PX * box.width() / box.height())
    view.save_image(png, width, HEIGHT_PX)
    size = os.path.getsize(png)
    print(f"plot: {png}, {width} x {HEIGHT_PX} px, {size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"plot: no layout {sys.argv[1]}")
    plot(sys.argv[1], sys.argv[2])

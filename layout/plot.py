import os
import sys

import klayout.db as db
import klayout.lay as lay

source = os.environ.get("LAYOUT", "build/layout/lewleak_core.gds")
target = os.environ.get("PLOT", "doc/plots/lewleak_core_layout.png")
width = int(os.environ.get("PLOT_WIDTH", "560"))

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the cut and marker layers only clutter a picture of this size
hidden = {6, 19, 29, 49, 66, 125, 129, 63, 51, 52, 189, 40, 111, 28, 14}
for layer in view.each_layer():
    if layer.source_layer in hidden:
        layer.visible = False


box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box)
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, width, height)
print(f"{target}: {width} x {height} px from {source}")
sys.exit(0)

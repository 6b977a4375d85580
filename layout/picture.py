import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target, maker = sys.argv[1:4]

# drawing layers only; implants and markers would hide the devices
shown = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
    (67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3",
    (69, 16): "met2 pin",
}

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
for entry in view.each_layer():
    info = layout.get_info(entry.layer_index()) if entry.layer_index() >= 0 else None
    entry.visible = info is not None and (info.layer, info.datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(target, 800, 600)
print(f"{maker}: wrote {target} from {source}")

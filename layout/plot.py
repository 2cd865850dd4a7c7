"""Picture of the drawn core"""

import os

import pya

# load the layout with the kit's layer colours
gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")
view = pya.LayoutView()
view.load_layout(gds, True)
kit = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(png, 1200, 560)
print(f"plot: wrote {png}")

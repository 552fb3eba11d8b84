import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 1200)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"Wrote {png}, {os.path.getsize(png) // 1024} kB")

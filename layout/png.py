# Comparator layout picture
import os

import pya

gds = os.environ.get("ARRAN_GDS", "build/layout/arran_comparator.gds")
png = os.environ.get("ARRAN_PNG", "doc/comparator_layout.png")
size = int(os.environ.get("ARRAN_PNG_SIZE", "900"))
if not os.path.exists(gds):
    raise SystemExit(f"png: {gds} is missing; run make layout first")

print(f"png: drawing {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, size, size)
print(f"png: wrote {png}, {os.path.getsize(png) // 1024} kB")

# ------------------------------------------------------------------
# plot.py -- renders the OTA layout to a small PNG
# ------------------------------------------------------------------
# Usage: python3 layout/plot.py build/layout/ota.gds doc/ota_layout.png

import sys
import klayout.db as db
import klayout.lay as lay

# layer, colour
LAYERS = [
    ((31, 0),  "#d8e8ff"),   # NWell
    ((1, 0),   "#3cb043"),   # Activ
    ((5, 0),   "#d03030"),   # GatPoly
    ((128, 0), "#ff9a3c"),   # PolyRes
    ((8, 0),   "#4060ff"),   # Metal1
    ((10, 0),  "#b040c0"),   # Metal2
    ((30, 0),  "#20a0a0"),   # Metal3
    ((50, 0),  "#c0a000"),   # Metal4
    ((67, 0),  "#808080"),   # Metal5
    ((36, 0),  "#ff60a0"),   # MIM
]

source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()

for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(target, 1200, 400)

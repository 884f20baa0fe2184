# Tile layout picture

import os
import sys

import klayout.lay as lay

# Render build/layout/tile.gds with the kit's layer colours into doc/tile_layout.png.
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tile.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tile_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

print(f"tile_layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# hide the capacitor plates and top metal, which would cover the switches and ladder
hidden = {(36, 0), (67, 0), (126, 0), (125, 0), (129, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1400, 470)
print(f"tile_layout_png: generated {png}")

# SA core layout picture

import sys

import pya

gds = globals().get("gds", "build/layout/sa_core.gds")
png = globals().get("png", "doc/img/sa_core.png")
width = int(globals().get("width", "900"))

# Colours by GDS layer: wells, diffusion, poly, li, metals, MIM
colours = {
    (64, 20): 0xd0d0ff, (65, 20): 0x40c040, (66, 20): 0xe04040, (67, 20): 0x8060e0,
    (68, 20): 0x4080ff, (69, 20): 0xff40ff, (70, 20): 0x00c0c0, (71, 20): 0xc08000,
    (89, 44): 0xffe060,
}

print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer in (70, 71, 89) else 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the aspect of the cell
box = view.box()
height = int(width * box.height() / box.width())
print(f"writing {png} ({width} x {height})")
view.save_image(png, width, height)
sys.exit(0)

# -----------------------------------------------------------------------------
# plot.py  PNG of a GDS layout through KLayout
# -----------------------------------------------------------------------------
#
# klayout -zz -r flow/layout/plot.py -rd gds=build/layout/stage_s.gds -rd png=doc/plots/stage_s_layout.png

import pya

# ------------------------------------------------------------------ layers

# GDS layer, datatype, colour
LAYERS = [
    (64, 18, 0x9c8a6a),  # deep n-well
    (64, 20, 0xc8b88a),  # n-well
    (65, 20, 0x40a040),  # diffusion
    (66, 20, 0xd04040),  # poly
    (66, 13, 0xff8040),  # high-resistance poly marker
    (67, 20, 0x7060c0),  # li
    (68, 20, 0x3070d0),  # metal1
    (69, 20, 0xd0a020),  # metal2
    (70, 20, 0x20a0a0),  # metal3
    (89, 44, 0xa04080),  # MIM top plate
    (71, 20, 0xc05030),  # metal4
]

gds = globals().get("gds", "build/layout/stage_s.gds")
png = globals().get("png", "doc/plots/stage_s_layout.png")
width = int(globals().get("width", "1200"))

# ------------------------------------------------------------------ view

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()

for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if layer in (64, 70, 71) else 0
    view.insert_layer(view.end_layers(), node)

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)

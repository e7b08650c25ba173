# ===========================================================================
# render_layout.py    picture and area of the drawn main OTA
# ===========================================================================

# Generates doc/plots/main_ota_layout.png from build/layout/main_ota.gds.
# Run inside KLayout, which has the view classes:
#   klayout -zz -r scripts/render_layout.py [-rd gds=...] [-rd png=...] [-rd pixels=...]

import pya

# layer, colour, stipple (KLayout's built-in patterns, 0 is solid)
STYLE = [
    ((64, 20), 0x8080ff, 5),
    ((65, 20), 0x00cc00, 3),
    ((65, 44), 0x009900, 2),
    ((66, 20), 0xff0000, 5),
    ((67, 20), 0xb8860b, 9),
    ((68, 20), 0x4682b4, 0),
    ((69, 20), 0xff69b4, 0),
    ((70, 20), 0x20b2aa, 0),
    ((71, 20), 0x9370db, 0),
    ((89, 44), 0xffa500, 1),
]

gds = globals().get("gds", "build/layout/main_ota.gds")
png = globals().get("png", "doc/plots/main_ota_layout.png")
pixels = int(globals().get("pixels", "1400"))

layout = pya.Layout()
layout.read(gds)
cell = layout.cell("main_ota")
if cell is None:
    raise SystemExit(f"{gds} holds no cell main_ota")
box = cell.dbbox()

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("main_ota")
for (number, datatype), colour, stipple in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_box(box.enlarged(1, 1))
height = int(pixels * (box.height() + 2) / (box.width() + 2))
view.save_image(png, pixels, height)

print(f"main_ota: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

import os

import klayout.db as db
import klayout.lay as lay

gds = os.environ.get("GDS", "build/gds/mixer_core.gds")
png = os.environ.get("PNG", "doc/mixer_core_layout.png")

# layer, colour, stipple (0 solid, 1 hollow, 5 and 9 hatched)
shown = [
    ((64, 20), 0xb0e0b0, 1), ((65, 20), 0x20a020, 0), ((65, 44), 0x80c080, 0), ((66, 20), 0xd02020, 0),
    ((67, 20), 0xa0a0ff, 9), ((68, 20), 0x3050ff, 5), ((69, 20), 0xe040e0, 5), ((70, 20), 0x20b0b0, 9),
    ((71, 20), 0xe0a000, 5), ((89, 44), 0x806000, 1),
]

view = lay.LayoutView()
index = view.load_layout(gds, True)
view.clear_layers()
for (number, datatype), colour, stipple in shown:
    entry = lay.LayerPropertiesNode()
    entry.source = f"{number}/{datatype}@{index + 1}"
    entry.fill_color = colour
    entry.frame_color = colour
    entry.dither_pattern = stipple
    view.insert_layer(view.end_layers(), entry)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image_with_options(png, 700, 900, 0, 0, 0, db.DBox(), False)

box = view.active_cellview().cell.dbbox()
print(f"mixer_core: {box.width():.1f} um x {box.height():.1f} um = {box.area():.0f} um2, drawn in {png}")

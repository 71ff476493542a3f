import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mixer_core import Channel  # noqa: E402

gds = os.environ.get("GDS", "build/gds/mixer_core.gds")
png = os.environ.get("PNG", "doc/mixer_core_layout.png")

# layer, colour, stipple (0 solid, 1 hollow, 5 and 9 hatched)
shown = [
    ((64, 20), 0xb0e0b0, 1), ((65, 20), 0x20a020, 0), ((65, 44), 0x80c080, 0), ((66, 20), 0xd02020, 0),
    ((67, 20), 0xa0a0ff, 9), ((68, 20), 0x3050ff, 5), ((69, 20), 0xe040e0, 5), ((70, 20), 0x20b0b0, 9),
    ((71, 20), 0xe0a000, 5), ((89, 44), 0x806000, 1),
]
# every label on one layer of the picture only, so the ports' own labels are not drawn over each other
LABELS = (255, 0)
CENTRE, LEFT, RIGHT = 1, 0, 2

view = lay.LayoutView()
index = view.load_layout(gds, True)
cellview = view.cellview(index)
layout, top = cellview.layout(), cellview.cell
labels = layout.layer(*LABELS)
drawn = top.dbbox()


def label(text, x, y, size, halign=CENTRE):
    shape = db.Text(text, db.Trans(x, y), size, -1)
    shape.halign, shape.valign = halign, CENTRE
    top.shapes(labels).insert(shape)


# the channel is drawn again only for its label points
channel = Channel()
channel.draw()
for sign, side in ((1, "Q"), (-1, "I")):
    for name, (x, y) in channel.blocks.items():
        label(name, sign * x, y, 2200)
    upper = channel.blocks["upper quad"]
    label(side, sign * (upper[0] + 15000), upper[1], 6000)

# one port label a pair, in staggered rows beyond the top and bottom edges; the ports on the centre line as they are
ports = {}
for number in ((69, 5), (70, 5)):
    for shape in top.shapes(layout.layer(*number)).each():
        text = shape.text
        stem = text.string[:-2] if text.string[-2:] in ("_p", "_n") and text.string[:2] != "rf" else text.string
        ports.setdefault(stem, []).append((text.trans.disp.x, text.trans.disp.y))
box = top.bbox()
rows = {}
for stem, points in sorted(ports.items(), key=lambda item: abs(item[1][0][0])):
    x = sum(px for px, _ in points) // len(points)
    y = points[0][1]
    if x == 0:
        label(stem, 600, y, 1200, halign=LEFT)
        continue
    edge = "top" if y > box.center().y else "bottom"
    row = rows[edge, x > 0] = rows.get((edge, x > 0), -1) + 1
    step = 2600 * (row + 1)
    label(stem, x, box.top + step if edge == "top" else box.bottom - step, 1800, halign=LEFT if x > 0 else RIGHT)

view.clear_layers()
for (number, datatype), colour, stipple in shown:
    entry = lay.LayerPropertiesNode()
    entry.source = f"{number}/{datatype}@{index + 1}"
    entry.fill_color = colour
    entry.frame_color = colour
    entry.dither_pattern = stipple
    view.insert_layer(view.end_layers(), entry)
entry = lay.LayerPropertiesNode()
entry.source = f"{LABELS[0]}/{LABELS[1]}@{index + 1}"
entry.frame_color = entry.fill_color = 0x000000
view.insert_layer(view.end_layers(), entry)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "0")
view.zoom_fit()
view.save_image_with_options(png, 760, 1400, 0, 0, 0, db.DBox(), False)

print(f"mixer_core: {drawn.width():.1f} um x {drawn.height():.1f} um = {drawn.area():.0f} um2, drawn in {png}")

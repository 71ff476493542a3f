"""Drawing primitives shared by the block scripts in layout/: the layer map, a sheet of boxes,
via stacks, a guard ring, a row of fingers with dummies, a res_high_po unit and a MIM capacitor.
Sizes are in nm. Each script runs in its own process and draws into the one Layout below."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "m2_label": (69, 5), "m3_label": (70, 5),
}

# all sizes in nm
CUT = 170
END_STRIP = 310
INNER_STRIP = 330
STRAP_GAP = 400
STRAP = 330
BUS = 400
BUS_PITCH = 800
TRACK_SPACE = 400
HEAD = 2080

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


class Sheet:
    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def frame(self, name, outer, inner):
        region = db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))
        self.cell.shapes(layer[name]).insert(region)

    def cuts(self, name, x1, y1, x2, y2, size, space):
        # as many cuts as fit in the box, centred
        pitch = size + space
        nx = max(1, (x2 - x1 - size) // pitch + 1)
        ny = max(1, (y2 - y1 - size) // pitch + 1)
        x0 = (x1 + x2 - (nx - 1) * pitch - size) // 2
        y0 = (y1 + y2 - (ny - 1) * pitch - size) // 2
        x0, y0 = x0 - x0 % 5, y0 - y0 % 5
        for i in range(nx):
            for j in range(ny):
                self.box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        self.box("m1", x - 130, y - 160, x + 130, y + 160)
        self.box("m2", x - 160, y - 130, x + 160, y + 130)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 190, y - 150, x + 190, y + 150)
        self.box("m3", x - 200, y - 200, x + 200, y + 200)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("m3", x - 200, y - 200, x + 200, y + 200)
        self.box("m4", x - 200, y - 200, x + 200, y + 200)

    def place(self, child, x, y, mirror=None):
        # mirror "y" flips x about the y axis, "x" flips y about the x axis
        trans = db.Trans({None: db.Trans.R0, "y": db.Trans.M90, "x": db.Trans.M0}[mirror], x, y)
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))


def contact_span(length):
    # contacts along a strip, 60 nm in from each end
    count = max(1, (length - 120 - CUT) // (2 * CUT) + 1)
    first = (length - (count - 1) * 2 * CUT - CUT) // 2
    return [first - first % 5 + k * 2 * CUT for k in range(count)]


def ring(sheet, box, kind):
    # tap ring on li, strapped on m1 all round
    x1, y1, x2, y2 = box
    width = 290
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sheet.frame("tap", outer, box)
    implant = "psdm" if kind == "n" else "nsdm"
    sheet.frame(implant, (outer[0] - 125, outer[1] - 125, outer[2] + 125, outer[3] + 125),
                (x1 + 125, y1 + 125, x2 - 125, y2 - 125))
    sheet.frame("li", outer, box)
    sheet.frame("m1", outer, box)
    for xa, xb in ((outer[0], x1), (x2, outer[2])):
        sheet.cuts("licon", xa + 60, y1, xb - 60, y2, CUT, CUT)
        sheet.cuts("mcon", xa + 60, y1 + 200, xb - 60, y2 - 200, CUT, 190)
    for ya, yb in ((outer[1], y1), (y2, outer[3])):
        sheet.cuts("licon", x1 + 200, ya + 60, x2 - 200, yb - 60, CUT, CUT)
        sheet.cuts("mcon", x1 + 200, ya + 60, x2 - 200, yb - 60, CUT, 190)
    return outer


def diffusion(sheet, pieces, islands, dummy_left, dummy_right, y0, w, l, tie):
    # the islands' diffusion and two end dummies; strip centres with their nets, gate edges with theirs
    strips_at = []
    fingers = []

    def island(xs, strips, gate_of):
        cursor = xs
        for index, net in enumerate(strips):
            last = index == len(strips) - 1
            width = END_STRIP if index == 0 or last else INNER_STRIP
            centre = cursor + (60 + 85 if index == 0 else 165)
            strips_at.append((centre, net))
            cursor += width
            if not last:
                fingers.append((cursor, gate_of(index)))
                cursor += l
        sheet.box("diff", xs, y0, cursor, y0 + w)

    for xs, (strips, gate_nets) in zip(pieces, islands):
        island(xs, strips, lambda i, g=gate_nets: g[i])

    # end dummies, every terminal on the tie net
    dummies = []
    for xs in (dummy_left, dummy_right):
        before = len(strips_at)
        island(xs, [tie, tie], lambda i: None)
        dummies.append((strips_at[before][0] if xs == dummy_left else strips_at[before + 1][0], fingers[-1][0]))
    return strips_at, fingers, dummies


def strip_contacts(sheet, centre, y0, rows):
    # diffusion contacts, li and mcon of one strip; the li's extent
    for offset in rows:
        sheet.box("licon", centre - 85, y0 + offset, centre + 85, y0 + offset + CUT)
    li_low, li_high = y0 + rows[0] - 80, y0 + rows[-1] + CUT + 80
    sheet.box("li", centre - 85, li_low, centre + 85, li_high)
    sheet.cuts("mcon", centre - 85, li_low, centre + 85, li_high, CUT, 190)
    return li_low, li_high


def finish_row(sheet, dummies, kind, w, l, y0, strap_bottom, first_contact, left, right, ring_outer, tie_y):
    # dummy gates tied through a poly head under their outer strip
    for strip_x, gx in dummies:
        hx1, hx2 = min(strip_x - 165, gx), max(strip_x + 165, gx + l)
        sheet.box("poly", gx, strap_bottom, gx + l, y0 + w + 130)
        sheet.box("poly", hx1, strap_bottom, hx2, strap_bottom + STRAP)
        sheet.box("licon", strip_x - 85, strap_bottom + 80, strip_x + 85, strap_bottom + 80 + CUT)
        sheet.box("npc", hx1 - 100, strap_bottom - 35, hx2 + 100, strap_bottom + STRAP + 35)
        sheet.box("li", strip_x - 85, strap_bottom, strip_x + 85, y0 + first_contact)

    # implants and wells
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, left - 125, y0 - 125, right + 125, y0 + w + 125)
    if kind == "n":
        sheet.box("lvtn", left - 180, y0 - 180, right + 180, y0 + w + 180)
    else:
        sheet.box("nwell", ring_outer[0] - 180, ring_outer[1] - 180, ring_outer[2] + 180, ring_outer[3] + 180)

    # ring ties where the tie bus crosses the ring
    for sx in (ring_outer[0] + 145, ring_outer[2] - 145):
        sheet.via1(sx, tie_y)


def bus_stacks(y_base, w, top_buses, bottom_buses):
    # a row's heights from its ring up: the bottom bus stack, the lower strap, the fingers, the upper strap
    # and the top bus stack, each stack inside the ring so that the ring's m1 crosses no riser
    ring_bottom = y_base + 290
    strap_bottom = ring_bottom + 500 + BUS_PITCH * len(bottom_buses) + 500
    y0 = strap_bottom + STRAP + STRAP_GAP
    strap_top = y0 + w + STRAP_GAP
    bus_y = {net: strap_top + STRAP + 500 + BUS // 2 + k * BUS_PITCH for k, net in enumerate(top_buses)}
    bus_y |= {net: strap_bottom - 500 - BUS // 2 - k * BUS_PITCH for k, net in enumerate(bottom_buses)}
    ring_top = strap_top + STRAP + 500 + BUS_PITCH * len(top_buses) + 500
    return ring_bottom, strap_bottom, y0, strap_top, bus_y, ring_top


def finger_row(sheet, x0, y_base, kind, w, l, islands, gates, top_buses, bottom_buses, tie):
    # islands are lists of strip nets with a gate between each pair; gates maps a gate net to its strap
    dummy_width = 2 * END_STRIP + l
    dummy_left = x0 + 700
    stub_left = dummy_left + dummy_width + 650
    pieces = []
    x = stub_left + 500
    for strips, _ in islands:
        pieces.append(x)
        x += END_STRIP * 2 + l * (len(strips) - 1) + INNER_STRIP * (len(strips) - 2) + 400
    stub_right = x - 400 + 500
    dummy_right = stub_right + 650
    right_edge = dummy_right + dummy_width + 700

    ring_bottom, strap_bottom, y0, strap_top, bus_y, ring_top = bus_stacks(y_base, w, top_buses, bottom_buses)

    strips_at, fingers, dummies = diffusion(sheet, pieces, islands, dummy_left, dummy_right, y0, w, l, tie)

    # diffusion contacts, li, mcon and m1 for every strip
    ring_box = (x0, ring_bottom, right_edge, ring_top)
    ring_outer = ring(sheet, ring_box, kind)
    for net, y in bus_y.items():
        sheet.box("m2", ring_outer[0], y - BUS // 2, ring_outer[2], y + BUS // 2)

    def reach(net, y):
        # a riser runs on to the farther bus of its pair, so p and n cross the same buses
        partner = net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])
        ends = [bus_y[net]]
        if partner != net and partner in bus_y and (bus_y[partner] > y) == (bus_y[net] > y):
            ends.append(bus_y[partner])
        return min(ends) - 160, max(ends) + 160

    rows = contact_span(w)
    for centre, net in strips_at:
        li_low, li_high = strip_contacts(sheet, centre, y0, rows)
        low, high = reach(net, y0 + w // 2)
        sheet.box("m1", centre - 130, min(li_low - 60, low), centre + 130, max(li_high + 60, high))
        sheet.via1(centre, bus_y[net])

    # gates and straps
    for gx, net in fingers:
        side = gates.get(net)
        low, high = y0 - 130, y0 + w + 130
        if side == "top":
            high = strap_top + STRAP
        elif side == "bottom":
            low = strap_bottom
        sheet.box("poly", gx, low, gx + l, high)
    for net, side in gates.items():
        y = strap_top if side == "top" else strap_bottom
        sheet.box("poly", stub_left - 250, y, stub_right + 250, y + STRAP)
        sheet.box("li", stub_left - 250, y, stub_right + 250, y + STRAP)
        sheet.cuts("licon", stub_left - 170, y + 80, stub_right + 170, y + STRAP - 80, CUT, CUT)
        sheet.box("npc", stub_left - 270, y + 65 - 100, stub_right + 270, y + STRAP - 65 + 100)
        for sx in (stub_left, stub_right):
            sheet.box("mcon", sx - 85, y + 80, sx + 85, y + 80 + CUT)
            low, high = reach(net, y)
            sheet.box("m1", sx - 130, min(y + 20, low), sx + 130, max(y + STRAP - 20, high))
            sheet.via1(sx, bus_y[net])

    finish_row(sheet, dummies, kind, w, l, y0, strap_bottom, rows[0], dummy_left, dummy_right + dummy_width, ring_outer,
               bus_y[tie])
    return bus_y, ring_outer


def shielded(nets, side, tie=None):
    # a vss bus on both sides of every bus
    buses = []
    for k, net in enumerate(nets):
        buses += [f"vss#{side}{k}", net]
    return buses + [tie or f"vss#{side}{len(nets)}"]


def resistor(w, l, name):
    # upright, body centred on the origin
    sheet = Sheet(name)
    half_w, half_l = w // 2, l // 2
    sheet.box("poly", -half_w, -half_l - HEAD, half_w, half_l + HEAD)
    sheet.box("polyres", -half_w, -half_l, half_w, half_l)
    # rpm is at least 1.27 um wide
    rpm = max(half_w + 200, 635)
    sheet.box("rpm", -rpm, -half_l - HEAD - 200, rpm, half_l + HEAD + 200)
    sheet.box("psdm", -rpm, -half_l - HEAD - 200, rpm, half_l + HEAD + 200)
    sheet.box("npc", -half_w - 95, -half_l - HEAD - 95, half_w + 95, half_l + HEAD + 95)
    slots = max(1, (w - 720) // 710 + 1)
    first = -((slots - 1) * 710) // 2
    for sign in (1, -1):
        y1, y2 = sign * half_l, sign * (half_l + 2000)
        for k in range(slots):
            cx = first + k * 710
            sheet.box("licon", cx - 95, y1, cx + 95, y2)
        y3, y4 = sign * (half_l - 80), sign * (half_l + HEAD)
        sheet.box("li", -half_w, y3, half_w, y4)
        sheet.cuts("mcon", -half_w + 60, min(y1, y2) + 10, half_w - 60, max(y1, y2) - 10, CUT, 190)
        sheet.box("m1", -half_w + 30, sign * (half_l - 55), half_w - 30, sign * (half_l + 2050))
    return sheet, half_l + HEAD // 2


def capacitor(w, l, name, shift):
    # bottom plate pin below the plate, top plate pin above it; shift staggers the pins of a pair
    sheet = Sheet(name)
    sheet.box("capm", 0, 0, w, l)
    sheet.box("m3", -200, -1600, w + 200, l + 200)
    sheet.box("m4", 195, 195, w - 195, l - 195)
    sheet.cuts("via3", 300, 300, w - 300, l - 300, 200, 200)
    bottom_pin = -500 - 800 * shift
    sheet.box("m2", -200, bottom_pin - 200, w + 200, bottom_pin + 200)
    sheet.cuts("via2", 0, bottom_pin - 100, w, bottom_pin + 100, 200, 200)
    top_pin = l + 1900 + 800 * shift
    sheet.box("m4", 195, l - 195, 1195, top_pin + 300)
    sheet.box("m3", 195, top_pin - 300, 1195, top_pin + 300)
    sheet.cuts("via3", 245, top_pin - 250, 1145, top_pin + 250, 200, 200)
    sheet.box("m2", 195, top_pin - 200, 1195, top_pin + 200)
    sheet.cuts("via2", 245, top_pin - 100, 1145, top_pin + 100, 200, 200)
    return sheet, bottom_pin, top_pin


def gated_row(sheet, x0, y_base, kind, w, l, islands, top_buses, bottom_buses, tie):
    # like finger_row, but every finger has its own gate pad above the row, so a row holds many gate nets;
    # strips reach only the buses below, gate pads only the buses above
    dummy_width = 2 * END_STRIP + l
    dummy_left = x0 + 700
    pieces = []
    x = dummy_left + dummy_width + 650
    for strips, _ in islands:
        pieces.append(x)
        x += END_STRIP * 2 + l * (len(strips) - 1) + INNER_STRIP * (len(strips) - 2) + 400
    dummy_right = x - 400 + 650
    right_edge = dummy_right + dummy_width + 700

    ring_bottom, strap_bottom, y0, strap_top, bus_y, ring_top = bus_stacks(y_base, w, top_buses, bottom_buses)

    strips_at, fingers, dummies = diffusion(sheet, pieces, islands, dummy_left, dummy_right, y0, w, l, tie)

    ring_outer = ring(sheet, (x0, ring_bottom, right_edge, ring_top), kind)
    for net, y in bus_y.items():
        sheet.box("m2", ring_outer[0], y - BUS // 2, ring_outer[2], y + BUS // 2)

    def reach(net):
        partner = net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])
        ends = [bus_y[net]]
        if partner != net and partner in bottom_buses:
            ends.append(bus_y[partner])
        return min(ends) - 160

    rows = contact_span(w)
    for centre, net in strips_at:
        li_low, li_high = strip_contacts(sheet, centre, y0, rows)
        sheet.box("m1", centre - 130, min(li_low - 60, reach(net)), centre + 130, li_high + 60)
        sheet.via1(centre, bus_y[net])

    # one contacted pad a finger, at least a licon and its poly enclosure wide
    pad = max(l, 270)
    for gx, net in fingers:
        if net is None:
            continue
        middle = gx + l // 2
        sheet.box("poly", gx, y0 - 130, gx + l, strap_top)
        sheet.box("poly", middle - pad // 2, strap_top, middle + pad // 2, strap_top + STRAP)
        sheet.box("licon", middle - 85, strap_top + 80, middle + 85, strap_top + 80 + CUT)
        sheet.box("li", middle - 85, strap_top, middle + 85, strap_top + STRAP)
        sheet.box("mcon", middle - 85, strap_top + 80, middle + 85, strap_top + 80 + CUT)
        key = net if net in top_buses else net + "#g"
        sheet.box("m1", middle - 115, strap_top + 20, middle + 115, bus_y[key] + 160)
        sheet.via1(middle, bus_y[key])
    pads = [gx + l // 2 for gx, net in fingers if net is not None]
    sheet.box("npc", min(pads) - pad // 2 - 100, strap_top - 35, max(pads) + pad // 2 + 100, strap_top + STRAP + 35)

    finish_row(sheet, dummies, kind, w, l, y0, strap_bottom, rows[0], dummy_left, dummy_right + dummy_width, ring_outer,
               bus_y[tie])
    return bus_y, ring_outer

import sys
from pathlib import Path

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

    # both bus stacks lie inside the ring, so the ring's m1 crosses no riser
    ring_bottom = y_base + 290
    strap_bottom = ring_bottom + 500 + BUS_PITCH * len(bottom_buses) + 500
    y0 = strap_bottom + STRAP + STRAP_GAP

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

    # diffusion contacts, li, mcon and m1 for every strip
    strap_top = y0 + w + STRAP_GAP
    bus_y = {}
    for k, net in enumerate(top_buses):
        bus_y[net] = strap_top + STRAP + 500 + BUS // 2 + k * BUS_PITCH
    for k, net in enumerate(bottom_buses):
        bus_y[net] = strap_bottom - 500 - BUS // 2 - k * BUS_PITCH
    ring_top = strap_top + STRAP + 500 + BUS_PITCH * len(top_buses) + 500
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
        for offset in rows:
            sheet.box("licon", centre - 85, y0 + offset, centre + 85, y0 + offset + CUT)
        li_low, li_high = y0 + rows[0] - 80, y0 + rows[-1] + CUT + 80
        sheet.box("li", centre - 85, li_low, centre + 85, li_high)
        sheet.cuts("mcon", centre - 85, li_low, centre + 85, li_high, CUT, 190)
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

    # dummy gates tied through a poly head under their outer strip
    for strip_x, gx in dummies:
        hx1, hx2 = min(strip_x - 165, gx), max(strip_x + 165, gx + l)
        sheet.box("poly", gx, strap_bottom, gx + l, y0 + w + 130)
        sheet.box("poly", hx1, strap_bottom, hx2, strap_bottom + STRAP)
        sheet.box("licon", strip_x - 85, strap_bottom + 80, strip_x + 85, strap_bottom + 80 + CUT)
        sheet.box("npc", hx1 - 100, strap_bottom - 35, hx2 + 100, strap_bottom + STRAP + 35)
        sheet.box("li", strip_x - 85, strap_bottom, strip_x + 85, y0 + rows[0])

    # implants and wells
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, dummy_left - 125, y0 - 125, dummy_right + dummy_width + 125, y0 + w + 125)
    if kind == "n":
        sheet.box("lvtn", dummy_left - 180, y0 - 180, dummy_right + dummy_width + 180, y0 + w + 180)
    else:
        sheet.box("nwell", ring_outer[0] - 180, ring_outer[1] - 180, ring_outer[2] + 180, ring_outer[3] + 180)

    # ring ties where the tie bus crosses the ring
    for sx in (ring_outer[0] + 145, ring_outer[2] - 145):
        sheet.via1(sx, bus_y[tie])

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


# the q channel on the right half; the i channel is its mirror
class Channel:
    shared = ["vss", "vdd", "vg_gm"]
    # a vss shield between groups, so each net of a pair has the same neighbours
    groups = [["gate_p", "gate_n"], ["source_p", "source_n"], ["gm_p", "gm_n"], ["mid_p", "mid_n"],
              ["bb_p", "bb_n"], ["itail"], ["ibleed"], ["lol_p", "lol_n"], ["lou_p", "lou_n"]]
    own = [net for group in groups for net in group]
    # lo ports leave across the top, baseband and bias ports across the bottom
    top_ports = ["lol_p", "lol_n", "lou_p", "lou_n"]
    bottom_ports = ["bb_p", "bb_n", "itail", "ibleed"]

    def __init__(self):
        self.sheet = Sheet("mixer_channel")
        self.track_x = {}
        self.shields = []
        order = list(self.shared)
        for group in self.groups:
            self.shields.append(f"shield{len(self.shields)}")
            order += [self.shields[-1]] + group
        self.shields.append(f"shield{len(self.shields)}")
        order.append(self.shields[-1])
        x = 0
        for net in order:
            width = 1000 if net in ("vss", "vdd") else 400
            x += TRACK_SPACE + width // 2
            self.track_x[net] = (x, width)
            x += width // 2
        self.device_x = x + 1500
        self.pins = {net: [] for net in self.track_x if net not in self.shields}
        self.pins["rf_p"] = []
        self.pins["rf_n"] = []
        # label points for the picture
        self.blocks = {}

    def pin(self, net, x, y):
        self.pins[net].append((x, y))

    def buses(self, bus_y, box):
        for key, y in bus_y.items():
            self.pin(key.split("#")[0], box[0], y)

    def draw(self):
        s = self.sheet
        x0 = self.device_x
        y = 2000

        # input coupling: the n capacitor is the p one mirrored below it, bottom plates on rf facing each other
        coupling, bottom, top = capacitor(22000, 22000, "mim_22", 0)
        bias, pin_offset = resistor(690, 20000, "res_0p69_20")
        rx, cx = x0 + 1500, x0 + 3500
        low = y + 2400
        high = low + 22000 + 2 * 1600 + 400
        s.place(coupling, cx, low + 22000, mirror="x")
        s.place(coupling, cx, high)
        gate = {"gate_n": low + 22000 - top, "gate_p": high + top}
        self.pin("rf_n", cx, low + 22000 - bottom)
        self.pin("rf_p", cx, high + bottom)

        # bias resistors beside their capacitors, gate heads level with the top plate pins
        for net, sign in (("gate_n", 1), ("gate_p", -1)):
            centre = gate[net] + sign * pin_offset
            s.place(bias, rx, centre)
            s.via1(rx, gate[net])
            self.pin(net, cx + 700, gate[net])
            s.via1(rx, centre + sign * pin_offset)
            self.pin("vg_gm", rx, centre + sign * pin_offset)
        self.blocks["coupling caps"] = (cx + 11000, high - 1800)
        self.blocks["bias"] = (rx, gate["gate_p"] - pin_offset)
        y = gate["gate_p"] + HEAD + 2000

        # tail: 17 fingers a side and the diode, paired so both centroids lie within 0.06 finger of the middle
        a, b = "source_p", "source_n"
        left_pairs = [a, a, a, b, b, b, b, a]
        right_pairs = [b, b, b, b, a, a, a, a]
        left = [a]
        for net in left_pairs:
            left += ["vss", net]
        left += ["vss", "itail"]
        right = ["vss"]
        for net in right_pairs:
            right += [net, "vss"]
        right += [b]
        islands = [(left, ["itail"] * (len(left) - 1)), (right, ["itail"] * (len(right) - 1))]
        bus_y, box = finger_row(s, x0, y, "n", 8000, 500, islands, {"itail": "top"},
                                shielded(["itail", "source_p", "source_n"], "top"), ["vss"], "vss")
        self.buses(bus_y, box)
        self.blocks["tail"] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        y = box[3] + 2500

        # degeneration, two in parallel
        degeneration, offset = resistor(5730, 1000, "res_5p73_1")
        cy = y + offset + HEAD
        for k in range(2):
            cx = x0 + 4000 + k * 8000
            s.place(degeneration, cx, cy)
            s.via1(cx, cy + offset)
            s.via1(cx, cy - offset)
        s.box("m2", x0, cy + offset - 200, x0 + 4000 + 8000, cy + offset + 200)
        s.box("m2", x0, cy - offset - 200, x0 + 4000 + 8000, cy - offset + 200)
        self.pin("source_p", x0, cy + offset)
        self.pin("source_n", x0, cy - offset)
        self.blocks["degeneration"] = (x0 + 8000, cy)
        y = cy + offset + HEAD + 2000

        # gm pair, units in ABBA BAAB
        unit_p = (["source_p", "gm_p", "source_p"], ["gate_p"] * 2)
        unit_n = (["source_n", "gm_n", "source_n"], ["gate_n"] * 2)
        # common centroid, the right half the left one mirrored with p and n swapped
        order = [unit_p, unit_n, unit_n, unit_p, unit_n, unit_p, unit_p, unit_n]
        bus_y, box = finger_row(s, x0, y, "n", 6000, 150, order,
                                {"gate_p": "top", "gate_n": "bottom"},
                                shielded(["gm_p", "gm_n", "gate_p"], "top"),
                                shielded(["source_p", "source_n", "gate_n"], "bottom", "vss"), "vss")
        self.buses(bus_y, box)
        self.blocks["gm pair"] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        y = box[3] + 2000

        # quads, switches interleaved finger by finger
        for level in ("lower", "upper"):
            inputs = ("gm_p", "gm_n") if level == "lower" else ("mid_p", "mid_n")
            outputs = ("mid_p", "mid_n") if level == "lower" else ("bb_p", "bb_n")
            lo = ("lol_p", "lol_n") if level == "lower" else ("lou_p", "lou_n")
            # the second island is the first mirrored with the signal nets swapped, gates kept on their phase
            strips = [outputs[0], inputs[0], outputs[1], inputs[1]] * 2 + [outputs[0]]
            gate_nets = [lo[k % 2] for k in range(8)]
            swap = {outputs[0]: outputs[1], outputs[1]: outputs[0], inputs[0]: inputs[1], inputs[1]: inputs[0]}
            islands = [(strips, gate_nets), ([swap[net] for net in reversed(strips)], gate_nets[::-1])]
            bus_y, box = finger_row(s, x0, y, "n", 5000, 150, islands, {lo[0]: "top", lo[1]: "bottom"},
                                    shielded([outputs[0], outputs[1], lo[0]], "top"),
                                    shielded([inputs[0], inputs[1], lo[1]], "bottom", "vss"), "vss")
            self.buses(bus_y, box)
            self.blocks[f"{level} quad"] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            y = box[3] + 2000

        # bleeds: 9 fingers a side and the diode, centroids within 0.11 finger of the middle
        left_pairs = ["gm_p", "gm_n", "gm_n", "gm_p"]
        right_pairs = ["gm_n", "gm_n", "gm_p", "gm_p"]
        left = ["gm_p"]
        for net in left_pairs:
            left += ["vdd", net]
        left += ["vdd", "ibleed"]
        right = ["vdd"]
        for net in right_pairs:
            right += [net, "vdd"]
        right += ["gm_n"]
        islands = [(left, ["ibleed"] * (len(left) - 1)), (right, ["ibleed"] * (len(right) - 1))]
        bus_y, box = finger_row(s, x0, y, "p", 6000, 350, islands, {"ibleed": "top"},
                                shielded(["ibleed", "gm_p", "gm_n"], "top"), ["vdd"], "vdd")
        self.buses(bus_y, box)
        self.blocks["bleeds"] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        y = box[3] + 2500

        # loads, vdd heads on top
        load, offset = resistor(2850, 9400, "res_2p85_9p4")
        cy = y + offset + HEAD
        for k, net in enumerate(("bb_p", "bb_n")):
            cx = x0 + 3000 + k * 6000
            s.place(load, cx, cy)
            s.via1(cx, cy + offset)
            head = cy - offset + (500 if k == 0 else -500)
            s.via1(cx, head)
            self.pin(net, cx, head)
        s.box("m2", x0, cy + offset - 200, x0 + 3000 + 6000, cy + offset + 200)
        self.pin("vdd", x0, cy + offset)
        self.blocks["loads"] = (x0 + 6000, cy)
        y = cy + offset + HEAD + 2500

        # 16 um caps: tail and bleed side by side
        caps = [capacitor(16000, 16000, f"mim_16_{k}", k) for k in range(2)]
        y += 2400
        for k, (cap, bottom, top), (top_net, bottom_net) in zip(range(2), caps, (("itail", "vss"), ("ibleed", "vdd"))):
            s.place(cap, x0 + 200 + k * 18600, y)
            self.pin(top_net, x0 + 200 + k * 18600 + 700, y + top)
            self.pin(bottom_net, x0 + 200 + k * 18600, y + bottom)
            self.blocks[f"{top_net[1:]} cap"] = (x0 + 8200 + k * 18600, y + 8000)
        y += 16000 + 3700

        # outputs stacked like the coupling pair, bottom plates on vss facing each other
        cap, bottom, top = caps[0]
        low = y + 2400
        high = low + 16000 + 2 * 1600 + 400
        s.place(cap, x0 + 200, low + 16000, mirror="x")
        s.place(cap, x0 + 200, high)
        self.pin("bb_n", x0 + 200 + 700, low + 16000 - top)
        self.pin("vss", x0 + 200, low + 16000 - bottom)
        self.pin("vss", x0 + 200, high + bottom)
        self.pin("bb_p", x0 + 200 + 700, high + top)
        self.blocks["output caps"] = (x0 + 8200, high - 1800)
        self.top = high + 16000 + 3700
        self.route()

    def route(self):
        s = self.sheet
        # the bottom ports reach the cell's lower edge, below the bias resistor's implant
        lowest_pin = min(y for pins in self.pins.values() for _, y in pins) - 400
        self.low = min(lowest_pin, s.cell.bbox().bottom)
        for shield in self.shields:
            tx, width = self.track_x[shield]
            s.box("m3", tx - width // 2, self.low, tx + width // 2, self.top)
            for _, y in self.pins["vss"]:
                s.via2(tx, y)

        # both tracks of a pair span the same extent
        extent = {}
        for group in [[net] for net in self.shared] + self.groups:
            ys = [y for net in group for _, y in self.pins[net]]
            low, high = min(ys) - 400, max(ys) + 400
            if group[0] in self.top_ports:
                high = self.top
            if group[0] in self.bottom_ports:
                low = self.low
            extent.update({net: (low, high) for net in group})

        for net, pins in self.pins.items():
            if net in ("rf_p", "rf_n"):
                for x, y in pins:
                    s.box("m2", 0, y - 200, x, y + 200)
                continue
            tx, width = self.track_x[net]
            low, high = extent[net]
            s.box("m3", tx - width // 2, low, tx + width // 2, high)
            for x, y in pins:
                start = 0 if net in self.shared else tx - 200
                s.box("m2", start, y - 200, x, y + 200)
                s.via2(tx, y)


def build(path):
    channel = Channel()
    channel.draw()
    top = Sheet("mixer_core")
    top.place(channel.sheet, 0, 0)
    top.place(channel.sheet, 0, 0, mirror="y")

    names = {
        "q": {"bb_p": "bb_q_p", "bb_n": "bb_q_n", "itail": "itail_q", "ibleed": "ibleed_q",
              "lol_p": "lo45_p", "lol_n": "lo45_n", "lou_p": "lo135_p", "lou_n": "lo135_n"},
        "i": {"bb_p": "bb_i_p", "bb_n": "bb_i_n", "itail": "itail_i", "ibleed": "ibleed_i",
              "lol_p": "lo0_p", "lol_n": "lo0_n", "lou_p": "lo90_p", "lou_n": "lo90_n"},
    }
    for side, sign in (("q", 1), ("i", -1)):
        for net, port in names[side].items():
            tx, width = channel.track_x[net]
            edge = channel.top - 300 if net in channel.top_ports else channel.low + 300
            x, y = sign * tx, edge
            top.box("m3", x - width // 2, y - 300, x + width // 2, y + 300)
            top.cell.shapes(layer["m3_label"]).insert(db.Text(port, db.Trans(x, y)))
    for net in ("rf_p", "rf_n", "vg_gm", "vdd", "vss"):
        x, y = channel.pins[net][0]
        top.box("m2", -200, y - 200, 200, y + 200)
        top.cell.shapes(layer["m2_label"]).insert(db.Text(net, db.Trans(0, y)))

    box = top.cell.bbox()
    print(f"mixer_core: {box.width() / 1000:.1f} um x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds")

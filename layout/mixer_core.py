import sys
from pathlib import Path

import klayout.db as db

from primitives import HEAD, TRACK_SPACE, Sheet, capacitor, finger_row, layer, layout, resistor, shielded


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

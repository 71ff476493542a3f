"""lo_network: two RC-CR and polyphase chains side by side, the Q chain on the right and the I chain its mirror.

Each chain is two rows of units between three bands of m2 buses: the bottom band (in_p, in_n, vss, shared by
both chains), the RC-CR row, the middle band (lp and hp), the polyphase row and the top band (the four phases).
Each row is mirrored about its middle with p and n swapped, so matched R and C units mirror each other. Every
riser of a unit runs on to the farther bus of its pair, and every phase riser to the top of the phase buses, so
p and n (and the four phases) cross the same buses. The phases rise on m3 tracks beside the middle to the top
edge, in the order 90, 0 | 45, 135, each pair between vss shields."""

import sys
from pathlib import Path

import klayout.db as db

from primitives import HEAD, Sheet, capacitor, layer, layout, resistor, ring

# device sizes of cells/lo_network.spice in nm: (w, l) of each resistor, the side of each square MIM
SIZES = {
    "i": {"r1": (5730, 1210), "c1": 13160, "r2": (2850, 9030), "c2": 9810},
    "q": {"r1": (2850, 4980), "c1": 24490, "r2": (2850, 6970), "c2": 9330},
}
# phase names: a is the pair from the hp node, b the one from the lp node
PHASES = {"i": {"a": "p0", "b": "p90"}, "q": {"a": "p45", "b": "p135"}}

PITCH = 800
BUS = 400
GAP = 1000          # between the units of a row
CAP_GAP = 1400      # between two capacitors' bottom plates (capm.2b 1.2 um, capm.11 1.34 um from capm)
BAND_GAP = 900      # from a row to the centre of the nearest bus
CENTRE_VSS = (300, 1300)
# the phase channel beside the centre vss track: shields between pairs
CHANNEL = ["a_p", "a_n", "vss#1", "b_p", "b_n", "vss#2"]
CHANNEL_X = {net: 1900 + k * PITCH for k, net in enumerate(CHANNEL)}
ROW2_X0 = CHANNEL_X["vss#2"] + 200 + GAP
ROW1_X0 = 2000
BOTTOM = ["vss", "in_p", "in_n", "vss"]
MIDDLE = ["vss", "lp_p", "lp_n", "vss", "hp_p", "hp_n", "vss"]
TOP = ["vss", "a_p", "a_n", "vss", "b_p", "b_n", "vss"]


def snap(value):
    return int(value) - int(value) % 5


def name_of(value):
    return f"{value / 1000:.2f}".rstrip("0").rstrip(".").replace(".", "p")


def res_height(size):
    return size[1] + 2 * HEAD + 400


def cap_height(side):
    return side + 1600 + 2200


# rows as (kind, up net, down net, mirrored); a row's right half is its left half mirrored with p and n swapped
ROW1 = [("r1", "hp_p", "vss"), ("c1", "hp_p", "in_p"), ("r1", "lp_p", "in_p"), ("c1", "lp_p", "vss")]
ROW2 = [("r2", "b_p", "lp_p"), ("c2", "b_p", "hp_n"), ("r2", "a_p", "hp_p"), ("c2", "a_p", "lp_p")]


def swap(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]] if net[-2:] in ("_p", "_n") else net


def mirrored(row):
    left = [(kind, up, down, False) for kind, up, down in row]
    right = [(kind, swap(up), swap(down), True) for kind, up, down, _ in reversed(left)]
    return left + right


def unit_width(kind, sizes):
    if kind[0] == "r":
        return 2 * max(sizes[kind][0] // 2 + 200, 635)
    return sizes[kind] + 400


def gaps(row):
    return [CAP_GAP if a[0][0] == "c" and b[0][0] == "c" else GAP for a, b in zip(row, row[1:])] + [0]


def row_width(row, x0, sizes):
    return x0 + sum(unit_width(kind, sizes) for kind, *_ in row) + sum(gaps(row))


class Levels:
    """y of every band and row, common to both chains"""

    def __init__(self):
        self.bottom = [200 + k * PITCH for k in range(len(BOTTOM))]
        self.row1 = (self.bottom[-1] + BAND_GAP,)
        h1 = max(max(res_height(s["r1"]), cap_height(s["c1"])) for s in SIZES.values())
        self.row1 = (self.row1[0], self.row1[0] + h1)
        self.middle = [self.row1[1] + BAND_GAP + k * PITCH for k in range(len(MIDDLE))]
        h2 = max(max(res_height(s["r2"]), cap_height(s["c2"])) for s in SIZES.values())
        self.row2 = (self.middle[-1] + BAND_GAP, self.middle[-1] + BAND_GAP + h2)
        self.top = [self.row2[1] + BAND_GAP + k * PITCH for k in range(len(TOP))]
        # the phase buses of both chains reach equally far
        self.phase_end = max(row_width(mirrored(ROW2), ROW2_X0, s) for s in SIZES.values()) + 500


class Chain:
    def __init__(self, tag, levels):
        self.tag = tag
        self.sizes = SIZES[tag]
        self.levels = levels
        self.sheet = Sheet(f"lo_network_chain_{tag}")
        self.shapes = []  # (layer, box, net) of every riser and track, for the spacing check
        self.cells = {}
        self.vss_buses = []

    def cell(self, kind):
        if kind not in self.cells:
            size = self.sizes[kind]
            if kind[0] == "r":
                w, l = size
                self.cells[kind] = resistor(w, l, f"lo_network_res_{name_of(w)}_{name_of(l)}")
            else:
                self.cells[kind] = capacitor(size, size, f"lo_network_mim_{name_of(size)}", 0)
        return self.cells[kind]

    def shape(self, name, box, net):
        self.sheet.box(name, *box)
        self.shapes.append((name, box, net))

    def near(self, name, box, gap):
        return any(other == name and box[0] < b[2] + gap and b[0] < box[2] + gap and box[1] < b[3] + gap
                   and b[1] < box[3] + gap for other, b, _ in self.shapes)

    def riser(self, name, x, width, y_from, y_to, net):
        self.shape(name, (x - width // 2, min(y_from, y_to), x + width // 2, max(y_from, y_to)), net)

    def draw_row(self, row, x0, span, align, above, below):
        # above and below map a net to (its bus's y, the y that its riser reaches)
        s = self.sheet
        x = x0
        for (kind, up, down, flip), gap in zip(row, gaps(row)):
            width = unit_width(kind, self.sizes)
            centre = x + width // 2
            if kind[0] == "r":
                w, l = self.sizes[kind]
                cell, offset = self.cell(kind)
                height = res_height((w, l))
                cy = span[1] - height // 2 if align == "top" else snap((span[0] + span[1]) // 2)
                s.place(cell, centre, cy)
                for net, sign, bands in ((up, 1, above), (down, -1, below)):
                    bus, reach = bands[net]
                    self.riser("m1", centre, 500, cy + sign * (l // 2 + 1000), reach + sign * 160, net)
                    s.via1(centre, bus)
            else:
                side = self.sizes[kind]
                cell, bottom_pin, top_pin = self.cell(kind)
                y = span[1] - 2200 - side if align == "top" else snap(span[0] + (span[1] - span[0] - cap_height(side)) // 2 + 1600)
                left = x + 200
                s.place(cell, left + side if flip else left, y, mirror="y" if flip else None)
                pin = left + side - 695 if flip else left + 695
                bus, reach = above[up]
                self.riser("m3", pin, 1000, y + top_pin, reach + 200, up)
                s.via2(pin, bus)
                bus, reach = below[down]
                # the plate's riser keeps clear of every m3 already drawn, its own net's too
                plate = next(px for px in (left + side // 2, left + side // 2 + 2500, left + side // 2 - 2500)
                             if not self.near("m3", (px - 500, reach - 200, px + 500, y - 1400), 400))
                self.riser("m3", plate, 1000, y - 1400, reach - 200, down)
                s.via2(plate, bus)
            x += width + gap
        return x

    def bands(self, nets, ys, towards, everything=False):
        # each net's bus and the y its riser reaches: the farther bus of its pair, or the farthest phase bus
        where = {}
        for net, y in zip(nets, ys):
            if net != "vss":
                where[net] = y
        out = {}
        for net, y in where.items():
            candidates = list(where.values()) if everything else [y, where.get(swap(net), y)]
            reach = max(candidates) if towards == "up" else min(candidates)
            out[net] = (y, reach)
        vss = [y for net, y in zip(nets, ys) if net == "vss"]
        nearest = min(vss) if towards == "up" else max(vss)
        out["vss"] = (nearest, nearest)
        return out

    def draw(self):
        s, lv = self.sheet, self.levels
        row1, row2 = mirrored(ROW1), mirrored(ROW2)
        end1 = self.draw_row(row1, ROW1_X0, lv.row1, "centre",
                             self.bands(MIDDLE, lv.middle, "up"), self.bands(BOTTOM, lv.bottom, "down"))
        end2 = self.draw_row(row2, ROW2_X0, lv.row2, "top",
                             self.bands(TOP, lv.top, "up", everything=True), self.bands(MIDDLE, lv.middle, "down"))
        self.end = max(end1, end2, lv.phase_end) + 500

        # buses: vss and in run to the middle, where the mirrored chain's meet them
        for nets, ys in ((BOTTOM, lv.bottom), (MIDDLE, lv.middle), (TOP, lv.top)):
            for net, y in zip(nets, ys):
                if net == "vss":
                    start, stop = -200, self.end
                    self.vss_buses.append(y)
                    s.via2((CENTRE_VSS[0] + CENTRE_VSS[1]) // 2, y)
                elif net.startswith("in"):
                    start, stop = -200, self.end
                elif nets is TOP:
                    start, stop = 700, lv.phase_end
                else:
                    start, stop = ROW1_X0, self.end
                s.box("m2", start, y - BUS // 2, stop, y + BUS // 2)

        # phase tracks and their shields, all from the lowest phase bus to the top edge
        for net, x in CHANNEL_X.items():
            low = lv.top[TOP.index(net)] - 200 if not net.startswith("vss") else lv.top[0] - 200
            low = min(low, lv.top[1] - 200)
            self.shape("m3", (x - 200, low, x + 200, self.top_edge), net.split("#")[0])
            if net.startswith("vss"):
                for k, bus in enumerate(TOP):
                    if bus == "vss":
                        s.via2(x, lv.top[k])
            else:
                s.via2(x, lv.top[TOP.index(net)])
        self.shape("m3", (CENTRE_VSS[0], self.bottom_edge, CENTRE_VSS[1], self.top_edge), "vss")
        self.check()

    def check(self):
        # no two nets' risers or tracks on one layer closer than the layer's spacing
        space = {"m1": 140, "m3": 300}
        for k, (name, a, net) in enumerate(self.shapes):
            for other, b, net_b in self.shapes[k + 1:]:
                if other != name or net_b == net:
                    continue
                gap = space[name]
                if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                    raise SystemExit(f"lo_network {self.tag}: {name} of {net} at {a} too near {net_b} at {b}")


def build(path):
    levels = Levels()
    top_band = levels.top[-1] + 200
    ring_box = [None, -1000, None, top_band + 1000]
    chains = {}
    for tag in ("i", "q"):
        chain = Chain(tag, levels)
        chain.bottom_edge = ring_box[1] - 290 - 125
        chain.top_edge = ring_box[3] + 290 + 125
        chain.draw()
        chains[tag] = chain

    top = Sheet("lo_network")
    top.place(chains["q"].sheet, 0, 0)
    top.place(chains["i"].sheet, 0, 0, mirror="y")
    ring_box[0], ring_box[2] = -chains["i"].end - 1000, chains["q"].end + 1000
    outer = ring(top, tuple(ring_box), "n")
    # vss buses on to the ring, tied on its left and right sides
    for tag, sign, edge in (("i", -1, outer[0]), ("q", 1, outer[2])):
        for y in chains[tag].vss_buses:
            top.box("m2", min(sign * chains[tag].end, edge), y - BUS // 2, max(sign * chains[tag].end, edge), y + BUS // 2)
            top.via1(edge - sign * 145, y)

    bottom_edge, top_edge = chains["q"].bottom_edge, chains["q"].top_edge

    def pin(name, x, y, width, metal="m3"):
        top.box(metal, x - width // 2, y - 300 if y == top_edge else y, x + width // 2, y if y == top_edge else y + 300)
        top.cell.shapes(layer[f"{metal}_label"]).insert(db.Text(name, db.Trans(x, y - 150 if y == top_edge else y + 150)))

    # phases across the top, chain by chain: p90_n p90_p p0_n p0_p | p45_p p45_n p135_p p135_n
    for tag, sign in (("i", -1), ("q", 1)):
        for net in ("a_p", "a_n", "b_p", "b_n"):
            port = PHASES[tag][net[0]] + net[1:]
            pin(port, sign * CHANNEL_X[net], top_edge, 400)
    # the lo inputs across the bottom, each stub crossing both input buses
    for net, x in (("in_p", -2200), ("in_n", 2200)):
        top.box("m3", x - 200, bottom_edge, x + 200, levels.bottom[BOTTOM.index("in_n")] + 200)
        top.via2(x, levels.bottom[BOTTOM.index(net)])
        pin(net, x, bottom_edge, 400)
    pin("vss", (CENTRE_VSS[0] + CENTRE_VSS[1]) // 2, bottom_edge, CENTRE_VSS[1] - CENTRE_VSS[0])

    box = top.cell.bbox()
    print(f"lo_network: {box.width() / 1000:.1f} um x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_network.gds")

import sys
from pathlib import Path

import klayout.db as db

from primitives import Sheet, capacitor, finger_row, gated_row, layer, layout, resistor, shielded

PITCH = 800
# signal tracks keep 1.2 um to their partner and to the shields
PAIR_PITCH = 1600
TRACK = 400
LANE = 640
GAP = 400
# half the width of the track column; passives stay outside it
COLUMN_HALF = 20500

# tracks reaching the edges, in order from left to right
BOTTOM_LEFT = ["t3", "t2", "vdd", "vss"]
BOTTOM_RIGHT = ["ibias", "vgate", "t1", "t0"]
TOP_PORTS = ["out_p", "out_n"]
BOTTOM_PORTS = ["in_p", "in_n"] + BOTTOM_LEFT + BOTTOM_RIGHT
# the stage-two pair takes the innermost level of the track column
PAIR_ORDER = ["stage2", "out", "drive", "gate2", "stage1", "gate1", "stage3", "source1", "in"]


def partner(net):
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return None


# one strip of the block in its own coordinates: a row in the middle, passives and side rows beside it
class Band:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.buses = []
        self.points = []

    def row(self, sheet, bus_y, ring_outer, top):
        # centred on x = 0, ring bottom on y = 0
        dx = -(ring_outer[0] + ring_outer[2]) // 2
        dy = -ring_outer[1]
        self.items.append((sheet, dx, dy, None))
        for key, y in bus_y.items():
            self.buses.append((key.split("#")[0], ring_outer[0] + dx, ring_outer[2] + dx, y + dy))
        self.row_half = (ring_outer[2] - ring_outer[0]) // 2

    def side_row(self, made, x, mirror=False):
        # a row beside the track column: each bus rises on m3 into the channel on its own side.
        # mirrored, the row and its risers turn about its own middle
        sheet, bus_y, outer, top = made
        width = outer[2] - outer[0]
        dy = -outer[1]
        if mirror:
            self.items.append((sheet, x + width + outer[0], dy, "y"))
        else:
            self.items.append((sheet, x - outer[0], dy, None))
        counts = {"above": 0, "below": 0}
        for key, y in bus_y.items():
            side = "above" if key in top else "below"
            jog = x + 600 + counts[side] * 800
            if mirror:
                jog = x + width - 600 - counts[side] * 800
            counts[side] += 1
            self.points.append((key.split("#")[0], jog, y + dy, "m3", side, x + 400, x + width - 400))
        return x + width

    def resistor(self, cell, x, top_net, bottom_net):
        # a jog may leave anywhere along the head's m1
        sheet, offset, width = cell
        bottom = -sheet.cell.bbox().bottom
        slack = max(0, (width - 60) // 2 - 150)
        self.items.append((sheet, x, bottom, None))
        self.points.append((top_net, x, bottom + offset, "m1", "above", x - slack, x + slack))
        self.points.append((bottom_net, x, bottom - offset, "m1", "below", x - slack, x + slack))

    def across(self, cell, left_net, right_net):
        # turned a quarter, centred on x = 0, both heads into the channel below
        sheet, offset, width = cell
        half = sheet.cell.bbox().width() // 2
        self.items.append((sheet, 0, half, "r90"))
        self.points.append((left_net, -offset, half, "m1", "below", -offset, -offset))
        self.points.append((right_net, offset, half, "m1", "below", offset, offset))

    def capacitor(self, cell, x, top_net, bottom_net, facing):
        # facing +1: the top plate pin on the right, towards the middle of the block when on the left side
        sheet, bottom_pin, top_pin = cell
        box = sheet.cell.bbox()
        width = box.width() - 400
        y = 1600
        if facing > 0:
            self.items.append((sheet, x + width, y, "y"))
            self.points.append((top_net, x + width - 695, y + top_pin, "m2", "above",
                                x + width - 1045, x + width - 345))
            self.points.append((bottom_net, x + width - 500, y + bottom_pin, "m2", "below", x + 500, x + width - 500))
        else:
            self.items.append((sheet, x, y, None))
            self.points.append((top_net, x + 695, y + top_pin, "m2", "above", x + 345, x + 1045))
            self.points.append((bottom_net, x + 500, y + bottom_pin, "m2", "below", x + 500, x + width - 500))

    def height(self):
        top = 0
        for sheet, dx, dy, mirror in self.items:
            box = sheet.cell.bbox()
            top = max(top, (box.right if mirror == "r90" else box.top) + dy)
        return top


def make_row(name, kind, w, l, islands, top, bottom, tie, gates=None):
    sheet = Sheet(f"lo_buffer_{name}")
    if gates is None:
        bus_y, outer = gated_row(sheet, 0, 0, kind, w, l, islands, top, bottom, tie)
    else:
        bus_y, outer = finger_row(sheet, 0, 0, kind, w, l, islands, gates, top, bottom, tie)
    return sheet, bus_y, outer, top


def plain(*nets):
    return list(nets)


def rows():
    made = {}

    # trim inverters, one island a bit: the first inverter on the left finger, the second on the right
    for kind, w, supply in (("n", 420, "vss"), ("p", 840, "vdd")):
        islands = [([f"bit{k}_b", supply, f"bit{k}"], [f"t{k}", f"bit{k}_b"]) for k in range(4)]
        bottom = [f"bit{k}" for k in range(4)] + [f"bit{k}_b" for k in range(4)] + [supply]
        top = [f"t{k}" for k in range(4)] + [f"bit{k}_b#g" for k in range(4)]
        made[f"inverter_{kind}"] = make_row(f"inverter_{kind}", kind, w, 150, islands, top, bottom, supply)

    # trim switches in two rows, one for each side of stage two: each bit steers its cell into
    # stage2_n or stage2_p, and two switches share each drain strip
    for side, suffix in (("n", ""), ("p", "_b")):
        islands = [([f"cell{k}", f"stage2_{side}", f"cell{k + 1}"], [f"bit{k}{suffix}", f"bit{k + 1}{suffix}"])
                   for k in (0, 2)]
        cells = [f"cell{k}" for k in range(4)]
        top = [f"bit{k}{suffix}" for k in range(4)]
        # the fixed unit's switch on stage2_p faces a shorted dummy on the n side, so both rows are alike
        if side == "p":
            islands.append((["stage2_p", "cell_fixed"], ["vdd"]))
            cells.append("cell_fixed")
            top.append("vdd")
        else:
            islands.append((["vss", "vss"], ["vss"]))
            top.append("vss#g")
        bottom = shielded([f"stage2_{side}"], "bottom") + cells + ["vss"]
        made[f"steer_{side}"] = make_row(f"steer_{side}", "n", 420, 150, islands, top, bottom, "vss")

    # replica stack: pmos loads, nmos sink and tail, replica pair. the pmos row carries only static
    # bias, so it takes 4 um fingers: half the devices for the simulation to evaluate
    strips = ["vdd"]
    for net in ["cm_bias"] * 2 + ["cm_mirror"] + ["cm_bias"] * 2:
        strips += [net, "vdd"]
    made["replica_p"] = make_row("replica_p", "p", 4000, 1000, [(strips, ["cm_mirror"] * (len(strips) - 1))],
                                 plain("cm_mirror", "cm_bias"), plain("vdd"), "vdd", {"cm_mirror": "top"})
    strips = ["vss"]
    for _ in range(6):
        strips += ["cm_tail", "vss"]
    islands = [(["cm_mirror", "vss"], ["ibias"]), (strips, ["cm_tail"] * 12)]
    made["replica_n"] = make_row("replica_n", "n", 2000, 1000, islands, plain("cm_mirror", "ibias"),
                                 plain("cm_tail", "vss"), "vss", {"ibias": "top", "cm_tail": "bottom"})
    made["replica_pair"] = make_row("replica_pair", "n", 2240, 250, [(["cm_tail", "cm_bias"], ["cm_bias"])],
                                    plain("cm_bias"), plain("cm_tail", "vss"), "vss", {"cm_bias": "top"})

    # first pair in ABBA, separate sources for the split tails
    unit_p = (["source1_p", "stage1_n", "source1_p"], ["gate1_p"] * 2)
    unit_n = (["source1_n", "stage1_p", "source1_n"], ["gate1_n"] * 2)
    made["pair1"] = make_row("pair1", "n", 3500, 250, [unit_p, unit_n, unit_n, unit_p],
                             shielded(["stage1_p", "stage1_n", "gate1_p"], "top"),
                             shielded(["source1_p", "source1_n", "gate1_n"], "bottom", "vss"), "vss",
                             {"gate1_p": "top", "gate1_n": "bottom"})

    # second pair in ABBA on one diffusion, sources shared on tail2. the gate on the lower strap carries about
    # 0.6 fF more to vss, so the lower strap takes the p gate here and in the output pair and the n gate in the
    # third pair; with every n gate below, the duty-cycle error at tt was 0.07% in place of 0.01%
    strips = ["tail2", "stage2_n", "tail2", "stage2_p", "tail2", "stage2_p", "tail2", "stage2_n", "tail2"]
    gates = ["gate2_p"] * 2 + ["gate2_n"] * 4 + ["gate2_p"] * 2
    made["pair2"] = make_row("pair2", "n", 8000, 500, [(strips, gates)],
                             shielded(["stage2_p", "stage2_n", "gate2_n"], "top"),
                             shielded(["tail2", "vss#pad", "gate2_p"], "bottom", "vss"), "vss",
                             {"gate2_n": "top", "gate2_p": "bottom"})

    # tails and mirror in one row of 10 um fingers on ibias, the widest finger that divides every tail and
    # the mirror; a drain strip between two sources takes two fingers, so a net with an odd count ends an island.
    # tail4's 26 fingers at both ends, the mirror's one finger at the inner end of the left island; tail3 (10)
    # and tail2 (6) split about the middle; the split first-stage tails (five fingers each) in the middle,
    # alternating p and n, the island mirrored about its middle with p and n swapped
    out_left = ["tail4", "vss"] * 7 + ["ibias"]
    out_right = ["vss", "tail4"] * 7
    side = ["tail3", "vss", "tail3", "vss", "tail3", "vss", "tail2", "vss", "tail2"]
    first = ["source1_p", "vss", "source1_n", "vss", "source1_p", "vss", "source1_n", "vss", "source1_p", "vss",
             "source1_n"]
    islands = [(strips, ["ibias"] * (len(strips) - 1)) for strips in (out_left, side, first, side[::-1], out_right)]
    made["tails"] = make_row("tails", "n", 10000, 1000, islands,
                             shielded(["source1_p", "source1_n"], "top") + ["tail2", "tail3", "tail4", "ibias"],
                             plain("vss"), "vss", {"ibias": "top"})

    # trim units on ibias: 8 and 4 split about the middle, unit0, 2 and the fixed unit in the centre island
    side = ["vss", "cell3", "vss", "cell2", "vss", "cell3", "vss"]
    centre = ["cell0", "vss", "cell1", "vss", "cell_fixed"]
    islands = [(side, ["ibias"] * 6), (centre, ["ibias"] * 4), (side, ["ibias"] * 6)]
    made["units"] = make_row("units", "n", 1000, 3200, islands,
                             plain("cell0", "cell1", "cell2", "cell3", "cell_fixed", "ibias"), plain("vss"), "vss",
                             {"ibias": "top"})

    # limiting pairs, each side one two-finger island
    for name, gate, drain, tail, upper, lower in (("pair3", "stage2", "stage3", "tail3", "p", "n"),
                                                  ("pair4", "stage3", "drive", "tail4", "n", "p")):
        # each drain between two tail strips; single fingers in ABBA put one drain beside the other's tail
        islands = [([tail, f"{drain}_n", tail], [f"{gate}_p"] * 2), ([tail, f"{drain}_p", tail], [f"{gate}_n"] * 2)]
        made[name] = make_row(name, "n", 8000, 150, islands,
                              shielded([f"{drain}_p", f"{drain}_n", f"{gate}_{upper}"], "top"),
                              shielded([tail, "vss#pad", f"{gate}_{lower}"], "bottom", "vss"), "vss",
                              {f"{gate}_{upper}": "top", f"{gate}_{lower}": "bottom"})
    return made


def passives():
    cells = {}
    for name, w, l in (("bias", 350, 20500), ("load1", 2850, 19800), ("load2", 2850, 14500),
                       ("load3", 2850, 8390), ("load4", 5730, 5400), ("out_bias", 350, 9800),
                       ("degeneration", 1410, 1000)):
        cells[name] = resistor(w, l, f"lo_buffer_res_{name}") + (w,)
    for name, size in (("input", 12100), ("interstage", 15700), ("output", 22200), ("neut1", 1170),
                       ("neut2", 1650)):
        cells[name] = capacitor(size, size, f"lo_buffer_mim_{name}", 0)
    return cells


def bands(made, cells):
    order = []

    def band(name, row=None):
        item = Band(name)
        if row is not None:
            item.row(*made[row])
        order.append(item)
        return item

    def beside(item, margin=3000):
        return max(getattr(item, "row_half", 0), COLUMN_HALF) + margin

    def cap_pair(item, cell, x, top, bottom):
        size = cell[0].cell.bbox().width() - 400
        item.capacitor(cell, -x - size, f"{top}_p", f"{bottom}_p", 1)
        item.capacitor(cell, x, f"{top}_n", f"{bottom}_n", -1)
        return x + size + 2500

    def res_pair(item, name, x, top, bottom):
        cell = cells[name]
        half = max(cell[0].cell.bbox().width() // 2, 700)
        for sign, side in ((-1, "p"), (1, "n")):
            top_net = top if top in ("vdd", "cm_bias", "vgate") else f"{top}_{side}"
            bottom_net = bottom if bottom in ("vdd", "cm_bias", "vgate") else f"{bottom}_{side}"
            item.resistor(cell, sign * (x + half), top_net, bottom_net)
        return x + 2 * half + 2000

    # trim units and tails at the bottom, where only static and common-mode nets cross them
    item = band("units", "units")
    replica = made["replica_pair"][2]
    item.side_row(made["replica_pair"], -beside(item) - replica[2] + replica[0])
    band("tails", "tails")

    # gate bias replica, the trim inverters beside it and the input coupling outside them
    band("replica_p", "replica_p")
    item = band("replica_n", "replica_n")
    x = beside(item)
    width = item.side_row(made["inverter_p"], x) - x
    item.side_row(made["inverter_n"], -x - width)
    cap_pair(item, cells["input"], x + width + 3000, "gate1", "in")

    # first stage
    item = band("degeneration")
    item.across(cells["degeneration"], "source1_p", "source1_n")
    cap_pair(item, cells["neut1"], COLUMN_HALF + 3000, "stage1", "gate1")
    item = band("pair1", "pair1")
    x = res_pair(item, "load1", beside(item), "vdd", "stage1")
    x = res_pair(item, "bias", x, "cm_bias", "gate1")
    cap_pair(item, cells["interstage"], x, "gate2", "stage1")

    # second stage right above the interstage coupling
    item = band("pair2", "pair2")
    x = cap_pair(item, cells["neut2"], beside(item), "stage2", "gate2")
    x = res_pair(item, "load2", x, "stage2", "vdd")
    res_pair(item, "bias", x, "cm_bias", "gate2")

    # third stage with the trim switches beside it, each load beside the pair it drives into
    item = band("pair3", "pair3")
    x = beside(item)
    width = item.side_row(made["steer_n"], x) - x
    steer = made["steer_p"][2]
    item.side_row(made["steer_p"], -x - steer[2] + steer[0], mirror=True)
    width = max(width, steer[2] - steer[0])
    x = res_pair(item, "load3", x + width + 1000, "stage3", "vdd")
    res_pair(item, "load4", x, "drive", "vdd")
    item = band("pair4", "pair4")
    x = res_pair(item, "out_bias", beside(item, 2000), "vgate", "out")
    cap_pair(item, cells["output"], x, "out", "drive")
    return order



def lane_key(net, nets):
    other = partner(net)
    return net[:-2] if other in nets else net


class Router:
    def __init__(self, top, order):
        self.top = top
        self.order = order
        self.buses = []
        self.points = []

    def place(self):
        # channels below, between and above the bands, one lane a net or a p/n pair. lanes of the side
        # rows lie next to their own band, behind a vss lane, so their m3 jogs cross no other lane
        count = len(self.order)
        channel = [{} for _ in range(count + 1)]
        for k, band in enumerate(self.order):
            for net, x, y, metal, side, low, high in band.points:
                index = k if side == "below" else k + 1
                channel[index].setdefault(net, set()).add((metal, side))
        self.lanes = {}
        self.shield_lanes = []
        starts = []
        y = 0
        for k in range(count + 1):
            groups = {"from below": [], "middle": [], "from above": []}
            for net in sorted(channel[k]):
                key = lane_key(net, channel[k])
                pins = channel[k][net] | channel[k].get(partner(net) or net, set())
                group = "middle"
                if pins == {("m3", "above")}:
                    group = "from below"
                elif pins == {("m3", "below")}:
                    group = "from above"
                if all(key not in keys for keys in groups.values()):
                    groups[group].append(key)
            keys = groups["from below"]
            if keys and groups["middle"]:
                keys = keys + [None]
            keys = keys + groups["middle"]
            if groups["from above"] and keys:
                keys = keys + [None]
            keys = keys + groups["from above"]
            for index, key in enumerate(keys):
                lane = y + GAP + LANE // 2 + index * LANE
                if key is None:
                    self.shield_lanes.append((k, lane))
                else:
                    self.lanes[(k, key)] = lane
            y += 2 * GAP + LANE * len(keys)
            if k < count:
                starts.append(y)
                y += self.order[k].height()
        for k, band in enumerate(self.order):
            for sheet, dx, dy, mirror in band.items:
                if mirror == "r90":
                    trans = db.Trans(db.Trans.R90, dx, starts[k] + dy)
                    self.top.cell.insert(db.CellInstArray(sheet.cell.cell_index(), trans))
                else:
                    self.top.place(sheet, dx, starts[k] + dy, mirror)
            for net, x1, x2, bus_y in band.buses:
                self.buses.append((net, x1, x2, starts[k] + bus_y))
            for net, x, pin_y, metal, side, low, high in band.points:
                index = k if side == "below" else k + 1
                lane = self.lanes[(index, lane_key(net, channel[index]))]
                self.points.append((net, x, starts[k] + pin_y, metal, index, lane, low, high))
        self.height = y

    def extents(self):
        spans = {}
        for net, x1, x2, y in self.buses:
            spans.setdefault(net, []).append(y)
        for net, x, y, metal, index, lane, *_ in self.points:
            spans.setdefault(net, []).append(lane)
        counts = {}
        for net, *_ in self.buses + self.points:
            counts[net] = counts.get(net, 0) + 1
        for net, number in counts.items():
            if number < 2 and net not in TOP_PORTS + BOTTOM_PORTS:
                raise SystemExit(f"lo_buffer: {net} has one pin only")
        extent = {}
        for net, ys in spans.items():
            low, high = min(ys) - 400, max(ys) + 400
            other = partner(net)
            if other in spans:
                low = min(low, min(spans[other]) - 400)
                high = max(high, max(spans[other]) + 400)
            if net in BOTTOM_PORTS:
                low = 0
            if net in TOP_PORTS:
                high = self.height
            extent[net] = (low, high)
        return extent

    def columns(self, extent):
        # pairs nested about the middle, p mirrored on n, a vss shield between levels; singles outside
        def free(intervals, span):
            return all(span[1] + 1600 < low or span[0] - 1600 > high for low, high in intervals)

        stems = [stem for stem in PAIR_ORDER if stem + "_p" in extent]
        stems += sorted({net[:-2] for net in extent if net.endswith("_p") and partner(net) in extent} - set(stems))
        levels = []
        level_of = {}
        for stem in stems:
            span = extent[stem + "_p"]
            for index, intervals in enumerate(levels):
                if free(intervals, span):
                    break
            else:
                levels.append([])
                index = len(levels) - 1
            levels[index].append(span)
            level_of[stem] = index
        self.track_x = {}
        for stem, index in level_of.items():
            self.track_x[stem + "_p"] = -(PAIR_PITCH // 2 + 2 * PAIR_PITCH * index)
            self.track_x[stem + "_n"] = PAIR_PITCH // 2 + 2 * PAIR_PITCH * index
        self.shields = []
        for index in range(len(levels)):
            offset = 3 * PAIR_PITCH // 2 + 2 * PAIR_PITCH * index
            self.shields += [-offset, offset]
        right_edge = max(self.shields)
        left_edge = -right_edge

        paired = {net for stem in stems for net in (stem + "_p", stem + "_n")}
        singles = [net for net in sorted(extent) if net not in paired and net not in BOTTOM_PORTS]
        sides = {"left": [], "right": []}
        for side, fixed in (("left", reversed(BOTTOM_LEFT)), ("right", BOTTOM_RIGHT)):
            for net in fixed:
                sides[side].append(([extent[net]], [net]))
        toggle = 0
        for net in singles:
            span = extent[net]
            for side in ("left", "right") if toggle == 0 else ("right", "left"):
                placed = False
                for intervals, nets in sides[side]:
                    if free(intervals, span):
                        intervals.append(span)
                        nets.append(net)
                        placed = True
                        break
                if placed:
                    break
            else:
                side = ("left", "right")[toggle]
                sides[side].append(([span], [net]))
            toggle = 1 - toggle
        for side, sign, edge in (("left", -1, left_edge), ("right", 1, right_edge)):
            for index, (intervals, nets) in enumerate(sides[side]):
                for net in nets:
                    self.track_x[net] = edge + sign * (index + 1) * PITCH
        self.vss_x = self.shields + [self.track_x["vss"]]
        half = max(abs(x) for x in self.track_x.values()) + TRACK // 2
        if half > COLUMN_HALF:
            raise SystemExit(f"lo_buffer: the tracks need {half} nm a side, COLUMN_HALF is {COLUMN_HALF}")

    def draw(self):
        s = self.top
        extent = self.extents()
        self.columns(extent)

        def tracks_of(net, y):
            if net != "vss":
                return [self.track_x[net]]
            return [x for x in self.vss_x if x in self.shields or extent["vss"][0] <= y <= extent["vss"][1]]

        # row buses: a via where a track of the net crosses, else the bus runs on to the nearest one
        for net, x1, x2, y in self.buses:
            xs = tracks_of(net, y)
            inside = [x for x in xs if x1 + 250 <= x <= x2 - 250]
            if not inside:
                nearest = min(xs, key=lambda x: min(abs(x - x1), abs(x - x2)))
                end = x1 if abs(nearest - x1) < abs(nearest - x2) else x2
                s.box("m2", min(nearest, end) - 200, y - 200, max(nearest, end) + 200, y + 200)
                inside = [nearest]
            for x in inside:
                s.via2(x, y)

        # passive pins: m1 jog into the lane, then one m2 stub a net and lane to the track.
        # a jog moves along its pin until it clears the other nets' jogs; a jog near one of its own
        # net in the same lane shares that one's via
        stubs = {}
        jogs = {"m1": [], "m3": []}
        vias = {}
        for net, x, y, metal, index, lane, low, high in self.points:
            wire = "m3" if metal == "m3" else "m1"
            own = [v for v in vias.get((net, lane, wire), []) if abs(v - x) < 700 and low <= v <= high]
            candidates = own + [x + sign * step for step in range(0, 6000, 400) for sign in (1, -1)]
            for cx in candidates:
                if not low <= cx <= high:
                    continue
                box = (cx - 200, min(y, lane) - 250, cx + 200, max(y, lane) + 250)
                if not any(other != net and box[0] < b[2] and b[0] < box[2] and box[1] < b[3] and b[1] < box[3]
                           for other, b in jogs[wire]):
                    break
            else:
                raise SystemExit(f"lo_buffer: no room for the jog of {net} at {x}, {y}")
            jogs[wire].append((net, box))
            if metal == "m2":
                s.via1(cx, y)
            if metal == "m3":
                s.via2(cx, y)
                s.box("m3", cx - 200, min(y, lane) - 200, cx + 200, max(y, lane) + 200)
            else:
                s.box("m1", cx - 150, min(y, lane) - 160, cx + 150, max(y, lane) + 160)
            near = [v for v in vias.get((net, lane, wire), []) if abs(v - cx) < 500]
            if near:
                s.box(wire, min(cx, near[0]) - 200, lane - 200, max(cx, near[0]) + 200, lane + 200)
            else:
                (s.via2 if wire == "m3" else s.via1)(cx, lane)
                vias.setdefault((net, lane, wire), []).append(cx)
            stubs.setdefault((net, lane), []).append(cx)
        # vss lanes across the whole channel, tied to every shield they cross
        reach = {}
        for net, x, y, metal, index, lane, *_ in self.points:
            low, high = reach.get(index, (x, x))
            reach[index] = (min(low, x, -COLUMN_HALF), max(high, x, COLUMN_HALF))
        for index, lane in self.shield_lanes:
            low, high = reach[index]
            s.box("m2", low - 200, lane - 200, high + 200, lane + 200)
            for x in self.shields:
                s.via2(x, lane)

        for (net, lane), xs in stubs.items():
            if net == "vss":
                middle = sum(xs) / len(xs)
                track = min(tracks_of(net, lane), key=lambda x: abs(x - middle))
            else:
                track = self.track_x[net]
            low, high = min(xs + [track]), max(xs + [track])
            s.box("m2", low - 200, lane - 200, high + 200, lane + 200)
            s.via2(track, lane)

        # tracks, shields full height
        for net, x in self.track_x.items():
            low, high = extent[net]
            s.box("m3", x - TRACK // 2, low, x + TRACK // 2, high)
        for x in self.shields:
            s.box("m3", x - TRACK // 2, 0, x + TRACK // 2, self.height)

        # ports on the tracks at the edges
        for net in BOTTOM_PORTS + TOP_PORTS:
            x = self.track_x[net]
            y = 300 if net in BOTTOM_PORTS else self.height - 300
            s.cell.shapes(layer["m3_label"]).insert(db.Text(net, db.Trans(x, y)))


def build(path):
    made = rows()
    cells = passives()
    order = bands(made, cells)
    top = Sheet("lo_buffer")
    router = Router(top, order)
    router.place()
    router.draw()

    box = top.cell.bbox()
    print(f"lo_buffer: {box.width() / 1000:.1f} um x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_buffer.gds")

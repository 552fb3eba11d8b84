import math
import re

import pya

# SETTINGS
output = globals().get("output", "build/gds/sar_core.gds")
core_netlist = "spice/sar_core.spice"
cdac_netlist = "spice/cdac.spice"
hold_netlist = "spice/vcm_hold.spice"
switch_netlist = "spice/cm_switch.spice"
comparator_netlist = "spice/strongarm.spice"

BUS_ORDER = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]
SIZE = 16                  # array rows and columns, ring excluded
GRID = 0.005

# array and hold
MARGIN = 0.6               # Metal5 beyond MIM, drawn by the cmim PCell
GAP_ROW = 2.0
GAP_NARROW = 1.6           # MIM to MIM where no routes run
GAP_WIDE = 4.6             # MIM to MIM in a routing channel
GAP_HOLD = 1.8             # hold units: Metal5 over 10 um wide needs 0.6 um space
HOLD_GAP = 4.0             # array frame to the hold's Metal5
FRAME = 1.8                # vss Metal5 frame around the ring
TAP_WIDTH = 0.3
CHANNEL_PITCH = 0.48       # bottom-plate tracks in a channel
BUS_PITCH = 0.7
BAR_WIDTH = 3.0
JUMPER_WIDTH = 2.0
TAB_WIDTH = 1.64
TAB_LAND = 0.63            # TopVia1 half width plus TopMetal1 enclosure
TM1_SPACE = 1.64
MIM_TO_TM1 = 0.6

# comparator and switches
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
LINK_WIDTH = 0.2
LINK_PITCH = 0.6
DEVICE_GAP = 0.6
PMOS_GAP = 0.7             # keeps neighbouring pSD at least 0.31 apart (pSD.b)
GATE_CONTACT_OFFSET = 0.45 # contact centre from the active edge
CLEARANCE = 0.5            # device row to its channels
WELL_WIDTH = 1.05          # isolbox ring beyond its inner p-well
TAIL_GAP = 1.5             # extra space on both sides of the one-finger tail device

# core wiring
WIRE = 0.3
BLOCK_GAP = 2.0            # comparator to each switch
RAIL_WIDTH = 0.6
RAIL_PITCH = 1.2
PIN_PITCH = 3.0

ACTIV, GATPOLY, CONT, NWELL, MIM = (1, 0), (5, 0), (6, 0), (31, 0), (36, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, TV2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = {M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}


# NETLISTS
def lines_of(path):
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.split() for line in lines if line.strip()]


def microns(text):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)(u?)", text)
    if not match:
        raise RuntimeError(f"cannot read the size {text}")
    return float(match.group(1))


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def instance(path, name):
    for words in lines_of(path):
        if words[0].lower() == name:
            return parameters(words)
    raise RuntimeError(f"no instance {name} in {path}")


def cap_units(path):
    """Side and count of the square cap_cmim units of a netlist, which must all be one size."""
    sides = [(microns(p["w"]), microns(p["l"])) for p in
             (parameters(words) for words in lines_of(path) if len(words) >= 4 and words[3] == "cap_cmim")]
    if not sides or len(set(sides)) != 1 or sides[0][0] != sides[0][1]:
        raise RuntimeError(f"the units of {path} are not one square size")
    return sides[0][0], len(sides)


def group_counts(path):
    """Units on each bottom-plate net of the array, in bus order. The drawn groups follow the
    netlist, so the array generator's weights reach the extraction and the model."""
    counts = dict.fromkeys(BUS_ORDER, 0)
    for words in lines_of(path):
        if len(words) >= 4 and words[3] == "cap_cmim":
            if words[1] != "top" or words[2] not in counts:
                raise RuntimeError(f"unit {words[0]} of {path} is not between top and a group")
            counts[words[2]] += 1
    return list(counts.items())


def snap(value):
    return round(value / GRID) * GRID


# CENTROID MAP
def centroid_map():
    """b7 takes the checkerboard, the four central cells take b1, b0 and bd, and the other groups
    fill the rest of the lower half in the order of a Bayer matrix, mirrored through the centre."""
    grid = [[None] * SIZE for _ in range(SIZE)]
    low, high = SIZE // 2 - 1, SIZE // 2
    grid[low][low] = grid[high][high] = "b1"
    grid[low][high] = "b0"
    grid[high][low] = "bd"
    for row in range(SIZE):
        for column in range(SIZE):
            if (row + column) % 2 == 1 and grid[row][column] is None:
                grid[row][column] = "b7"
    half = SIZE // 2
    order = [[0]]
    while len(order) < half:
        n = len(order)
        order = [[4 * order[i % n][j % n] + [[0, 2], [3, 1]][i // n][j // n] for j in range(2 * n)] for i in range(2 * n)]
    lattice = sorted(((row, 2 * k + row % 2) for row in range(half) for k in range(half)
                      if grid[row][2 * k + row % 2] is None), key=lambda cell: order[cell[0]][cell[1] // 2])
    start = 0
    for name in ["b6", "b5", "b4", "b3", "b2", "b7"]:
        pairs = dict(GROUPS)[name] // 2 if name != "b7" else len(lattice) - start
        for row, column in lattice[start:start + pairs]:
            grid[row][column] = grid[SIZE - 1 - row][SIZE - 1 - column] = name
        start += pairs
    for name, count in GROUPS:
        if sum(row.count(name) for row in grid) != count:
            raise RuntimeError(f"group {name} does not have {count} units")
    return grid


def check_centroids(grid, xs, ys, side):
    centre_x, centre_y = (xs[0] + xs[-1] + side) / 2, (ys[0] + ys[-1] + side) / 2
    for name, count in GROUPS:
        cells = [(r, c) for r in range(SIZE) for c in range(SIZE) if grid[r][c] == name]
        dx = sum(xs[c] + side / 2 for _, c in cells) / count - centre_x
        dy = sum(ys[r] + side / 2 for r, _ in cells) / count - centre_y
        # a single unit can only sit in one of the four central cells
        limit_x, limit_y = (1e-6, 1e-6) if count > 1 else (min(b - a for a, b in zip(xs, xs[1:])), ys[1] - ys[0])
        print(f"  centroid {name}: dx {dx:+.4f} um, dy {dy:+.4f} um")
        if abs(dx) > limit_x or abs(dy) > limit_y:
            raise RuntimeError(f"centroid of {name} is off centre")


# SHAPES
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sar_core")


def rect(layer, x1, y1, x2, y2, cell=top):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size, cell=top):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} was not created")
    return cell


def cmim(side):
    cell = pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    plate = cell.dbbox_per_layer(layout.layer(*TM1))
    return cell, plate.left, plate.right      # top-plate metal inside the MIM


def substrate_tie(x, y):
    place(pcell("ptap1", {"w": "0.78u", "l": "0.78u"}), x - 0.39, y - 0.39)
    for metal in (M1, M2, M3, M4, M5):
        square(metal, x, y, 0.5)
    for via in (VIA1, VIA2, VIA3, VIA4):
        square(via, x, y, 0.19)


def vertical(layer, x, y1, y2):
    rect(layer, x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2)


def horizontal(layer, y, x1, x2, width=WIRE):
    rect(layer, min(x1, x2) - WIRE / 2, y - width / 2, max(x1, x2) + WIRE / 2, y + width / 2)


def port_via(x, y):
    """Via2 on a block's Metal2 track, pad stretched along the track."""
    square(VIA2, x, y, 0.19)
    rect(M2, x - 0.25, y - TRACK_WIDTH / 2, x + 0.25, y + TRACK_WIDTH / 2)


# ARRAY
def draw_array(grid, side):
    unit, plate_left, plate_right = cmim(side)
    # Columns pair up around a routing channel: column 2k taps right, 2k+1 taps left. Index 0 is the ring.
    xs = [0.0]
    for column in range(SIZE + 1):
        xs.append(xs[-1] + side + (GAP_WIDE if 0 <= column - 1 < SIZE - 1 and (column - 1) % 2 == 0 else GAP_NARROW))
    ys = [row * (side + GAP_ROW) for row in range(SIZE + 2)]
    inner_x, inner_y = xs[1:-1], ys[1:-1]
    for x in xs:
        for y in ys:
            place(unit, x, y)

    # Ring dummies: top plate tabbed out to the vss frame
    left, right = xs[0] - MARGIN - FRAME, xs[-1] + side + MARGIN + FRAME
    bottom, upper = ys[0] - MARGIN - FRAME, ys[-1] + side + MARGIN + FRAME
    rect(M5, left, bottom, right, ys[0] - MARGIN)
    rect(M5, left, ys[-1] + side + MARGIN, right, upper)
    rect(M5, left, bottom, xs[0] - MARGIN, upper)
    rect(M5, xs[-1] + side + MARGIN, bottom, right, upper)
    middle = side / 2
    for x in xs:
        x += middle
        rect(TM1, x - TAB_WIDTH / 2, ys[0] + plate_right, x + TAB_WIDTH / 2, bottom + FRAME / 2 - TAB_LAND)
        square(TV1, x, bottom + FRAME / 2, 0.42)
        rect(TM1, x - TAB_WIDTH / 2, ys[-1] + plate_left, x + TAB_WIDTH / 2, upper - FRAME / 2 + TAB_LAND)
        square(TV1, x, upper - FRAME / 2, 0.42)
    for y in inner_y:
        y += middle
        rect(TM1, left + FRAME / 2 - TAB_LAND, y - TAB_WIDTH / 2, xs[0] + plate_right, y + TAB_WIDTH / 2)
        square(TV1, left + FRAME / 2, y, 0.42)
        rect(TM1, xs[-1] + plate_left, y - TAB_WIDTH / 2, right - FRAME / 2 + TAB_LAND, y + TAB_WIDTH / 2)
        square(TV1, right - FRAME / 2, y, 0.42)
    inset, centre_y = FRAME / 2, (bottom + upper) / 2
    for x, y in [(left + inset, bottom + inset), (right - inset, bottom + inset), (left + inset, centre_y),
                 (right - inset, centre_y), (left + inset, upper - inset), (right - inset, upper - inset),
                 ((left + right) / 2, upper - inset)]:
        substrate_tie(x, y)

    # Top-plate straps on TopMetal1, one a column, crossing the ring on TopMetal2 to the bar.
    # Their ends keep TopMetal1 space to the ring's plates.
    reach = min(GAP_ROW - MIM_TO_TM1, GAP_ROW + plate_left - TM1_SPACE)
    bar_bottom = upper + TM1_SPACE + 0.2
    bar_middle = bar_bottom + BAR_WIDTH / 2
    for x in inner_x:
        rect(TM1, x + plate_left, inner_y[0] - reach, x + plate_right, inner_y[-1] + side + reach)
        for y in (inner_y[-1] + middle, bar_middle):
            square(TV2, x + middle, y, 0.9)
            square(TM1, x + middle, y, 1.9)
            square(TM2, x + middle, y, 2.0)
        rect(TM2, x + middle - JUMPER_WIDTH / 2, inner_y[-1] + middle, x + middle + JUMPER_WIDTH / 2, bar_middle)

    # Bottom-plate taps and channel tracks. Tracks and taps stay off the straps' columns.
    names = [name for name, _ in GROUPS]
    tracks = {}
    for row in range(SIZE):
        for column in range(SIZE):
            name = grid[row][column]
            if column % 2 == 0:
                channel = inner_x[column] + side + GAP_WIDE / 2
                via_x, tap_y = inner_x[column] + side + MARGIN / 2, inner_y[row] + 0.3 * side
            else:
                channel = inner_x[column] - GAP_WIDE / 2
                via_x, tap_y = inner_x[column] - MARGIN / 2, inner_y[row] + 0.7 * side
            track_x = channel + (names.index(name) - (len(names) - 1) / 2) * CHANNEL_PITCH
            square(VIA4, via_x, tap_y, 0.19)
            square(VIA3, track_x, tap_y, 0.19)
            # Short taps are stretched to the Metal4 minimum area
            overhang = max(0.15, (0.5 - abs(via_x - track_x)) / 2)
            rect(M4, min(via_x, track_x) - overhang, tap_y - TAP_WIDTH / 2, max(via_x, track_x) + overhang, tap_y + TAP_WIDTH / 2)
            tracks.setdefault((name, track_x), []).append(tap_y)

    # Group bus below the frame, pins at its left end
    bus_y = {name: bottom - 1.0 - index * BUS_PITCH for index, name in enumerate(names)}
    for (name, track_x), taps in tracks.items():
        rect(M3, track_x - TRACK_WIDTH / 2, bus_y[name] - 0.15, track_x + TRACK_WIDTH / 2, max(taps) + 0.15)
        square(VIA3, track_x, bus_y[name], 0.19)
    for name in names:
        end = max(x for group, x in tracks if group == name)
        rect(M4, left, bus_y[name] - TAP_WIDTH / 2, end + 0.15, bus_y[name] + TAP_WIDTH / 2)
        label(M4, name, left + 0.2, bus_y[name])

    check_centroids(grid, inner_x, inner_y, side)
    return (left, right, bottom, upper), (bar_bottom, bar_middle)


# HOLD
def draw_hold(count, side, x0, floor, bar_bottom, frame_right):
    """Hold units in as many rows as fit between the frame's floor and the top-plate bar, so that
    the hold bar lines up with the top-plate bar."""
    unit, plate_left, plate_right = cmim(side)
    pitch = side + GAP_HOLD
    rows = min(count, int((bar_bottom - 1.0 - floor + GAP_HOLD) / pitch))
    if rows < 1:
        raise RuntimeError("the hold's unit is taller than the array")
    columns = math.ceil(count / rows)
    rows = math.ceil(count / columns)
    y0 = bar_bottom - 1.0 - side - (rows - 1) * pitch
    reach = min(GAP_ROW - MIM_TO_TM1, GAP_ROW + plate_left - TM1_SPACE)
    strip = y0 - MARGIN - FRAME
    for column in range(columns):
        x = x0 + column * pitch
        height = min(rows, count - column * rows)
        for row in range(height):
            place(unit, x, y0 + row * pitch)
        # Bottom plates joined down each column to the vss strip
        rect(M5, x - MARGIN, strip, x + side + MARGIN, y0 + (height - 1) * pitch + side + MARGIN)
        rect(TM1, x + plate_left, y0 - reach, x + plate_right, bar_bottom)
        substrate_tie(x + side / 2, strip + FRAME / 2)
    right = x0 + (columns - 1) * pitch + side
    rect(M5, frame_right, strip, right + MARGIN, strip + FRAME)
    rect(TM1, x0 + plate_left, bar_bottom, right - side + plate_right, bar_bottom + BAR_WIDTH)
    label(TM1, "hold", right - side / 2, bar_bottom + BAR_WIDTH / 2)
    print(f"Hold: {columns} columns of up to {rows} units")
    return right + MARGIN, x0 + plate_left


# BLOCKS
# A block is a cell of PCell devices in rows. Source, drain and gate stubs on Metal1 drop to
# horizontal Metal2 tracks in channels beside the rows, and vertical Metal1 link columns outside
# the rows join a net's tracks.
class Block:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.tracks = []        # [channel, net, y, [x ...]]
        self.links = []         # (net, x, [y ...])

    def box(self, layer, left, bottom, right, top):
        rect(layer, left, bottom, right, top, self.cell)

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M1, x - 0.125, y - 0.145, x + 0.125, y + 0.145)

    def place(self, master, trans):
        self.cell.insert(pya.DCellInstArray(master.cell_index(), pya.DCplxTrans(trans)))

    def device(self, kind, params, x, baseline, flip=False, mirror=False):
        """Places a PCell with its active's left edge at x and the active's edge that faces the
        gate channel on the baseline (the bottom edge, or the top one when flipped). Returns its
        source/drain stripes and gates left to right, reversed when mirrored, and its box."""
        master = pcell(kind, params)
        active = master.dbbox_per_layer(layout.layer(*ACTIV))
        local = pya.DTrans.R0
        if mirror:
            local = pya.DTrans(pya.DTrans.M90) * local
        if flip:
            local = pya.DTrans(pya.DTrans.M0) * local
        moved = active.transformed(local)
        trans = pya.DTrans(pya.DVector(x - moved.left, baseline - (moved.top if flip else moved.bottom))) * local
        self.place(master, trans)
        if kind in ("ptap1", "ntap1"):
            return [master.dbbox_per_layer(layout.layer(*M1)).transformed(trans)], [], master.dbbox().transformed(trans)
        shapes = lambda layer: [s.dbox.transformed(trans) for s in master.shapes(layout.layer(*layer)).each() if s.is_box()]
        stripes = []
        for b in sorted(shapes(M1), key=lambda b: (b.left, b.bottom)):
            if not any(abs(b.left - u.left) < 1e-6 and abs(b.bottom - u.bottom) < 1e-6 for u in stripes):
                stripes.append(b)
        gates = sorted(shapes(GATPOLY), key=lambda b: b.left)
        if mirror:
            stripes.reverse()
            gates.reverse()
        return stripes, gates, master.dbbox().transformed(trans)

    def row(self, items, baseline, flip=False, gap=DEVICE_GAP, apart=None, extra=0.0):
        """Places (name, kind, params, mirror, ...) items left to right, centred on x = 0, with an
        extra gap on both sides of the item named apart."""
        widths = [pcell(item[1], item[2]).dbbox_per_layer(layout.layer(*ACTIV)).width() for item in items]
        gaps = [gap + (extra if apart in (items[i][0], items[i + 1][0]) else 0.0) for i in range(len(items) - 1)] + [0.0]
        x = snap(-(sum(widths) + sum(gaps)) / 2)
        placed = {}
        for item, width, space in zip(items, widths, gaps):
            placed[item[0]] = self.device(item[1], item[2], x, baseline, flip, item[3])
            x = snap(x + width + space)
        return placed

    def channel(self, name, first_y, direction, nets):
        """Tracks bottom to top or top to bottom. A net may take more than one track, and a pair
        (left, right) shares one track split at the axis."""
        for i, entry in enumerate(nets):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.tracks.append([name, net, first_y + direction * i * TRACK_PITCH, []])
        return first_y + direction * (len(nets) - 1) * TRACK_PITCH

    def track(self, channel, net, near=None):
        """The net's track in a channel: the one nearest to y = near, else the top one."""
        found = [t for t in self.tracks if t[0] == channel and t[1] == net]
        if not found:
            raise RuntimeError(f"no track {net} in channel {channel}")
        return min(found, key=lambda t: abs(t[2] - near)) if near is not None else max(found, key=lambda t: t[2])

    def stripe(self, box, channel, net):
        track = self.track(channel, net, box.center().y)
        if track[2] > box.top:
            self.box(M1, box.left, box.top - 0.01, box.right, track[2])
        else:
            self.box(M1, box.left, track[2], box.right, box.bottom + 0.01)
        self.via1(box.center().x, track[2])
        track[3].append(box.center().x)

    def gate(self, gates, channel, net, below):
        """Poly strap and contact on the channel side of the gates, then a Metal1 stub to the track."""
        left, right = min(g.left for g in gates), max(g.right for g in gates)
        x = snap((left + right) / 2)
        if below:
            centre = min(g.bottom for g in gates) + 0.18 - GATE_CONTACT_OFFSET
        else:
            centre = max(g.top for g in gates) - 0.18 + GATE_CONTACT_OFFSET
        track = self.track(channel, net, centre)
        self.box(GATPOLY, min(left, x - 0.15), centre - 0.15, max(right, x + 0.15), centre + 0.15)
        for g in gates:
            self.box(GATPOLY, g.left, centre if below else g.top - 0.01, g.right, g.bottom + 0.01 if below else centre)
        self.box(CONT, x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        self.box(M1, x - 0.08, track[2] if below else centre - 0.13, x + 0.08, centre + 0.13 if below else track[2])
        self.via1(x, track[2])
        track[3].append(x)

    def wire(self, placed, items, sd_channel, gate_channel, below=True, tap_net="vss"):
        """Stubs of a row whose items end in (source, drain, gate) nets, or None for a tap."""
        for item in items:
            stripes, gates, _ = placed[item[0]]
            if item[-1] is None:
                self.stripe(stripes[0], sd_channel, tap_net)
                continue
            self.stripe(stripes[0], sd_channel, item[-1][0])
            self.stripe(stripes[1], sd_channel, item[-1][1])
            if gate_channel:
                self.gate(gates, gate_channel, item[-1][2], below)

    def finish(self):
        for net, x, extra in self.links:
            ys = list(extra)
            for track in self.tracks:
                if track[1] == net:
                    ys.append(track[2])
                    track[3].append(x)
                    self.via1(x, track[2])
            low, high = min(ys) - 0.145, max(ys) + 0.145
            if high - low < 0.5:
                low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
            self.box(M1, x - LINK_WIDTH / 2, low, x + LINK_WIDTH / 2, high)
        for channel, net, y, xs in self.tracks:
            if not xs:
                raise RuntimeError(f"track {net} in channel {channel} has no connection")
            self.box(M2, min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
        for first in self.tracks:
            for second in self.tracks:
                if first[0] == second[0] and first[1] < second[1] and first[2] == second[2] \
                        and min(second[3]) - max(first[3]) < 0.8 and min(first[3]) - max(second[3]) < 0.8:
                    raise RuntimeError(f"split tracks {first[1]} and {second[1]} in channel {first[0]} meet")

    def port(self, net, channel, x):
        return pya.DPoint(x, self.track(channel, net)[2])


def mos(w, l, ng=1):
    return {"w": "%.3fu" % w, "l": "%.3fu" % l, "ng": ng}


def extent(placed):
    return max(bbox.top for _, _, bbox in placed.values())


PTAP = {"w": "0.78u", "l": "0.78u"}
NTAP = {"w": "1u", "l": "1u"}


# STRONGARM
# The comparator is mirror-symmetric about x = 0. Every channel reads the same from either end
# once the two halves' nets are swapped, nets of one half only share split tracks with their
# mirror images, and every net that both halves share (tail, clk, vss, vdd) has a link column on
# each side, so no track runs beside one drain node only.
def draw_strongarm(wpair, lpair, nf, wtail, ltail):
    block = Block("sar_core_strongarm")
    finger = wpair / 2 / nf
    if nf % 2 or abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise RuntimeError(f"input half of {wpair / 2} um in {nf} fingers: need an even count on the 5 nm grid")
    half, dummy = mos(wpair / 2, lpair, nf), mos(finger, lpair)

    # input quad, two rows crosswise with dummies at both ends
    y = 0.0
    rows = []
    for index, (first, second, drains) in enumerate(((("dip", "inp"), ("din", "inn"), ["dip", "tail", "din"]),
                                                     (("din", "inn"), ("dip", "inp"), ["din", "tail", "dip"]))):
        gates, sd = f"quad{index}_gates", f"quad{index}_sd"
        items = [("tap_left", "ptap1", PTAP, False, None), ("dummy_left", "nmos", dummy, False, ("vss", "vss", "vss")),
                 ("half_left", "nmos", half, False, first), ("half_right", "nmos", half, False, second),
                 ("dummy_right", "nmos", dummy, True, ("vss", "vss", "vss")), ("tap_right", "ptap1", PTAP, False, None)]
        block.channel(gates, y + 2 * TRACK_PITCH, -1, ["inp", "vss", "inn"])
        placed = block.row(items, y + 2 * TRACK_PITCH + CLEARANCE + GATE_CONTACT_OFFSET + 0.15)
        y = block.channel(sd, extent(placed) + CLEARANCE, 1, ["vss"] + drains + ["vss"]) + TRACK_PITCH + 0.2
        for name, nets in (("half_left", first), ("half_right", second)):
            stripes, device_gates, _ = placed[name]
            for i, stripe in enumerate(sorted(stripes, key=lambda b: b.left)):
                block.stripe(stripe, sd, "tail" if i % 2 == 0 else nets[0])
            block.gate(device_gates, gates, nets[1], below=True)
        for name in ("dummy_left", "dummy_right"):
            for stripe in placed[name][0]:
                block.stripe(stripe, sd, "vss")
            block.gate(placed[name][1], gates, "vss", below=True)
        block.wire(placed, [items[0], items[-1]], sd, None)
        rows.append(placed)

    # latch, tail and logic NMOS
    small, latch_n = mos(0.5, 0.13), mos(2.0, 0.2)
    nmos_row = [
        ("tap_left", "ptap1", PTAP, False, None),
        ("norq_n1", "nmos", small, False, ("vss", "q", "reset")),
        ("norq_n2", "nmos", small, False, ("vss", "q", "qb")),
        ("invn_n", "nmos", small, False, ("vss", "set", "outn")),
        ("nlatn", "nmos", latch_n, False, ("dip", "outn", "outp")),
        ("tail", "nmos", mos(wtail, ltail), False, ("vss", "tail", "clk")),
        ("nlatp", "nmos", latch_n, True, ("din", "outp", "outn")),
        ("invp_n", "nmos", small, True, ("vss", "reset", "outp")),
        ("norqb_n2", "nmos", small, True, ("vss", "qb", "q")),
        ("norqb_n1", "nmos", small, True, ("vss", "qb", "set")),
        ("tap_right", "ptap1", PTAP, False, None),
    ]
    block.channel("logic_n_gates", y + 8 * TRACK_PITCH, -1, ["vss", "reset", "qb", "outn", "clk", "outp", "q", "set", "vss"])
    placed = block.row(nmos_row, y + 8 * TRACK_PITCH + CLEARANCE + GATE_CONTACT_OFFSET + 0.15, apart="tail", extra=TAIL_GAP)
    top_n = block.channel("logic_n_sd", extent(placed) + CLEARANCE, 1,
                          ["vss", "tail", ("dip", "din"), ("outn", "outp"), ("set", "reset"), ("q", "qb")])
    block.wire(placed, nmos_row, "logic_n_sd", "logic_n_gates")
    rows.append(placed)

    # PMOS row, flipped so sources and drains face the NMOS row
    big, reset, latch_p = mos(2.0, 0.13), mos(1.0, 0.13), mos(2.0, 0.2)
    pmos_row = [
        ("ntap_left", "ntap1", NTAP, False, None),
        ("norq_p1", "pmos", big, False, ("vdd", "norq", "reset")),
        ("norq_p2", "pmos", big, False, ("norq", "q", "qb")),
        ("invn_p", "pmos", reset, False, ("vdd", "set", "outn")),
        ("rstdn", "pmos", reset, False, ("vdd", "dip", "clk")),
        ("rstn", "pmos", reset, False, ("vdd", "outn", "clk")),
        ("platn", "pmos", latch_p, False, ("vdd", "outn", "outp")),
        ("platp", "pmos", latch_p, True, ("vdd", "outp", "outn")),
        ("rstp", "pmos", reset, True, ("vdd", "outp", "clk")),
        ("rstdp", "pmos", reset, True, ("vdd", "din", "clk")),
        ("invp_p", "pmos", reset, True, ("vdd", "reset", "outp")),
        ("norqb_p2", "pmos", big, True, ("norqb", "qb", "q")),
        ("norqb_p1", "pmos", big, True, ("vdd", "norqb", "set")),
        ("ntap_right", "ntap1", NTAP, False, None),
    ]
    top_p = block.channel("pmos_sd", top_n + TRACK_PITCH + 0.2, 1,
                          [("dip", "din"), ("q", "qb"), ("set", "reset"), ("outn", "outp"), ("norq", "norqb"), "vdd"])
    baseline = top_p + CLEARANCE + 2.0 + 0.31
    placed = block.row(pmos_row, baseline, flip=True, gap=PMOS_GAP)
    if min(bbox.bottom for _, _, bbox in placed.values()) < top_p + CLEARANCE:
        raise RuntimeError("PMOS row overlaps its channel")
    block.channel("pmos_gates", baseline + GATE_CONTACT_OFFSET + 0.15 + CLEARANCE, 1,
                  ["vdd", "set", "q", "outp", "clk", "outn", "qb", "reset", "vdd"])
    block.wire(placed, pmos_row, "pmos_sd", "pmos_gates", below=False, tap_net="vdd")
    well = pya.DBox()
    for _, _, bbox in placed.values():
        well += bbox
    block.box(NWELL, well.left, well.bottom, well.right, well.top)
    rows.append(placed)

    # Link columns, the same order on both sides. A pair's two columns span the same height.
    edge = max(max(-bbox.left, bbox.right) for r in rows for _, _, bbox in r.values()) + 0.8
    columns = [("dip", "din"), ("outn", "outp"), ("set", "reset"), ("q", "qb"), ("tail", "tail"),
               ("clk", "clk"), ("vss", "vss"), ("inp", "inn"), ("vdd", "vdd")]
    link_x = {}
    for i, (left, right) in enumerate(columns):
        x = link_x[left] = link_x[right] = snap(edge + i * LINK_PITCH)
        ys = [track[2] for track in block.tracks if track[1] in (left, right)]
        block.links += [(left, -x, [min(ys), max(ys)]), (right, x, [min(ys), max(ys)])]
    block.finish()

    # q and qb leave from the top of their columns, over the same tracks
    q_top = max(track[2] for track in block.tracks if track[1] in ("q", "qb"))
    for x in (-link_x["q"], link_x["q"]):
        block.via1(x, q_top)
        block.box(M2, x - 0.35, q_top - TRACK_WIDTH / 2, x + 0.35, q_top + TRACK_WIDTH / 2)

    ports = {"inp": block.port("inp", "quad0_gates", -link_x["inp"]), "inn": block.port("inn", "quad0_gates", link_x["inn"]),
             "q": pya.DPoint(-link_x["q"], q_top), "qb": pya.DPoint(link_x["q"], q_top)}
    for net, channel in (("clk", "pmos_gates"), ("vss", "logic_n_gates"), ("vdd", "pmos_gates")):
        ports[net + "_left"] = block.port(net, channel, -link_x[net])
        ports[net + "_right"] = block.port(net, channel, link_x[net])
    return block.cell, ports


# TOP-PLATE SWITCH
def draw_cm_switch(cap_side, iso_width, iso_length, switch_width, switch_length):
    block = Block("sar_core_switch")

    # isolated p-well: switch, bootstrap follower and cascode, body on base
    inner_margin = 0.8
    block.channel("iso_gates", inner_margin + TRACK_PITCH, -1, ["vdd", "gate"])
    iso_row = [
        ("tap", "ptap1", PTAP, False, None),
        ("xsw", "nmos", mos(switch_width, switch_length), False, ("vcm", "top", "gate")),
        ("xin", "nmos", mos(1.0, 0.13), False, ("base", "vcm", "gate")),
        ("xcas", "nmos", mos(1.0, 0.13), False, ("casc", "gate", "vdd")),
    ]
    placed_iso = block.row(iso_row, inner_margin + TRACK_PITCH + CLEARANCE + GATE_CONTACT_OFFSET + 0.15)
    iso_top = block.channel("iso_sd", extent(placed_iso) + CLEARANCE, 1, ["top", "vcm", "base", "gate", "casc"])
    block.wire(placed_iso, iso_row, "iso_sd", "iso_gates", tap_net="base")
    inner = pya.DBox(snap(min(bbox.left for _, _, bbox in placed_iso.values()) - inner_margin), 0.0,
                     snap(max(bbox.right for _, _, bbox in placed_iso.values()) + inner_margin), snap(iso_top + inner_margin))
    if inner.width() + 2 * WELL_WIDTH > iso_length + 1e-6 or inner.height() + 2 * WELL_WIDTH > iso_width + 1e-6:
        raise RuntimeError(f"the switch's isolbox needs l={inner.width() + 2 * WELL_WIDTH:.3f}u "
                           f"w={inner.height() + 2 * WELL_WIDTH:.3f}u, the netlist has l={iso_length}u w={iso_width}u")
    block.place(pcell("isolbox", {"l": "%.3fu" % iso_length, "w": "%.3fu" % iso_width, "cont_ring": "O"}),
                pya.DTrans(pya.DVector(inner.left, inner.bottom)))
    ring_x = inner.left - 0.54                 # the ring's left Metal1 side
    block.via1(ring_x, block.track("iso_gates", "vdd")[2])
    block.track("iso_gates", "vdd")[3].append(ring_x)

    # NMOS on the substrate
    y = inner.top + WELL_WIDTH + 2.0
    block.channel("n_gates", y + TRACK_PITCH, -1, ["enb", "en"])
    small = mos(0.5, 0.13)
    n_row = [
        ("tap_left", "ptap1", PTAP, False, None),
        ("xinvn", "nmos", small, False, ("vss", "enb", "en")),
        ("xbase", "nmos", mos(0.6, 0.13), False, ("vss", "base", "enb")),
        ("xdis", "nmos", mos(1.0, 0.13), False, ("vss", "casc", "enb")),
        ("xpd", "nmos", small, False, ("base", "pgate", "en")),
        ("tap_right", "ptap1", PTAP, False, None),
    ]
    placed_n = block.row(n_row, y + TRACK_PITCH + CLEARANCE + GATE_CONTACT_OFFSET + 0.15)
    n_top = block.channel("n_sd", extent(placed_n) + CLEARANCE, 1, ["vss", "enb", "base", "casc", "pgate"])
    block.wire(placed_n, n_row, "n_sd", "n_gates")

    # PMOS in two wells: vdd, and boost for the charge and gate-drive devices
    p_top = block.channel("p_sd", n_top + TRACK_PITCH + 0.2, 1, ["vdd", "enb", "pgate", "boost", "gate"])
    baseline = p_top + CLEARANCE + 1.0 + 0.31
    p_row = [
        ("tap_vdd", "ntap1", NTAP, False, None),
        ("xinvp", "pmos", mos(1.0, 0.13), False, ("vdd", "enb", "en")),
        ("xpu", "pmos", mos(0.5, 0.13), False, ("vdd", "pgate", "en")),
        ("xchg", "pmos", mos(1.0, 0.13), False, ("vdd", "boost", "gate")),
        ("xon", "pmos", mos(1.0, 0.13), False, ("boost", "gate", "pgate")),
        ("tap_boost", "ntap1", NTAP, False, None),
    ]
    well_gap = 3.0                  # between the vdd and boost wells
    widths = [pcell(item[1], item[2]).dbbox_per_layer(layout.layer(*ACTIV)).width() for item in p_row]
    x = snap(-(sum(widths) + PMOS_GAP * (len(p_row) - 2) + well_gap) / 2)
    placed_p = {}
    for item, width in zip(p_row, widths):
        placed_p[item[0]] = block.device(item[1], item[2], x, baseline, True)
        x = snap(x + width + (well_gap if item[0] == "xpu" else PMOS_GAP))
    if min(bbox.bottom for _, _, bbox in placed_p.values()) < p_top + CLEARANCE:
        raise RuntimeError("PMOS row overlaps its channel")
    gates_top = block.channel("p_gates", baseline + GATE_CONTACT_OFFSET + 0.15 + CLEARANCE, 1, ["en", "gate", "pgate"])
    block.wire(placed_p, p_row[:-1], "p_sd", "p_gates", below=False, tap_net="vdd")
    block.wire(placed_p, p_row[-1:], "p_sd", None, tap_net="boost")
    for group in (("tap_vdd", "xinvp", "xpu"), ("xchg", "xon", "tap_boost")):
        well = pya.DBox()
        for name in group:
            well += placed_p[name][2]
        block.box(NWELL, well.left, well.bottom, well.right, well.top)

    # link columns
    boxes = [bbox for r in (placed_iso, placed_n, placed_p) for _, _, bbox in r.values()]
    left_edge = min(min(b.left for b in boxes), inner.left - WELL_WIDTH) - 0.8
    right_edge = max(max(b.right for b in boxes), inner.right + WELL_WIDTH) + 0.8
    for i, net in enumerate(["gate", "enb", "en", "vdd", "vss"]):
        block.links.append((net, snap(left_edge - i * LINK_PITCH), []))
    block.links += [("casc", snap(right_edge), []), ("pgate", snap(right_edge + LINK_PITCH), [])]

    # bootstrap capacitor above, plates brought down through via stacks
    cap_bottom = gates_top + 3.0
    capacitor = pcell("cmim", {"w": f"{cap_side}u", "l": f"{cap_side}u"})
    mim = capacitor.dbbox_per_layer(layout.layer(*MIM))
    cap_left = snap(-mim.width() / 2)
    block.place(capacitor, pya.DTrans(pya.DVector(cap_left - mim.left, cap_bottom - mim.bottom)))
    cap_right, cap_top = cap_left + mim.width(), cap_bottom + mim.height()
    stack = lambda top_layer, x, y: block.place(
        pcell("via_stack", {"b_layer": "Metal1", "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2}), pya.DTrans(pya.DVector(x, y)))
    base_x, stack_y, base_stack_x = snap(right_edge + 2 * LINK_PITCH + 0.5), snap(cap_bottom - 1.6), snap(cap_right - 1.5)
    stack("Metal5", base_stack_x, stack_y)
    block.box(M5, base_stack_x - 0.35, stack_y - 0.3, base_stack_x + 0.35, cap_bottom)
    block.box(M1, base_stack_x, stack_y - 0.1, base_x, stack_y + 0.1)
    block.links.append(("base", base_x, [stack_y]))
    # The boosted plate's stack stays clear of the vcm and top risers that pass beside the capacitor.
    boost_x, boost_y = snap(right_edge + 2 * LINK_PITCH + 2.5), snap((cap_bottom + cap_top) / 2)
    boost_stack_x = snap(max(cap_right + 0.6 + 1.5, right_edge + 3 * LINK_PITCH + 1.0))
    stack("TopMetal1", boost_stack_x, boost_y)
    block.box(TM1, cap_right - 1.0, boost_y - 0.82, boost_stack_x, boost_y + 0.82)
    block.links.append(("boost", boost_x, [boost_y]))
    block.box(M1, boost_stack_x, boost_y - 0.1, boost_x, boost_y + 0.1)
    top_x, vcm_x = snap(right_edge + 3 * LINK_PITCH), snap(right_edge + 2 * LINK_PITCH)
    block.track("iso_sd", "top")[3].append(top_x)
    block.track("iso_sd", "vcm")[3].append(vcm_x)
    block.finish()

    link_x = {net: x for net, x, _ in block.links}
    return block.cell, {"top": block.port("top", "iso_sd", top_x), "vcm": block.port("vcm", "iso_sd", vcm_x),
                        "en": block.port("en", "n_gates", link_x["en"]), "vdd": block.port("vdd", "p_sd", link_x["vdd"]),
                        "vss": block.port("vss", "n_sd", link_x["vss"])}


# MAIN
unit, _ = cap_units(cdac_netlist)
GROUPS = group_counts(cdac_netlist)
hold_side, hold_count = cap_units(hold_netlist)
sizes = parameters(next(words for words in lines_of(comparator_netlist)
                        if words[0].lower() == ".subckt" and words[1] == "strongarm"))
sizes.update(instance(core_netlist, "xcmp"))
sizes = {name: microns(sizes[name]) for name in ("wpair", "lpair", "wtail", "ltail")} | {"nf": int(sizes["nf"])}
bootstrap, isolbox = instance(switch_netlist, "xcb"), instance(switch_netlist, "xiso")
top_switch = instance(switch_netlist, "xsw")
if bootstrap["w"] != bootstrap["l"]:
    raise RuntimeError("the bootstrap capacitor is not square")
print(f"Array unit {unit} um; hold {hold_count} units of {hold_side} um; comparator {sizes}")

grid = centroid_map()
(frame_left, frame_right, frame_bottom, frame_top), (bar_bottom, bar_middle) = draw_array(grid, unit)
hold_right, hold_bar_left = draw_hold(hold_count, hold_side, frame_right + HOLD_GAP, frame_bottom + FRAME + MARGIN,
                                      bar_bottom, frame_right)
rect(TM1, frame_left, bar_bottom, frame_right, bar_bottom + BAR_WIDTH)
label(TM1, "top", frame_left + 2.0, bar_middle)
label(M5, "vss", frame_left + FRAME / 2, (frame_bottom + frame_top) / 2)

# ACTIVE ROW
# The switches are one cell, placed once as drawn and once mirrored about the comparator's axis,
# which sits in the gap between the two bars. Top and hold then reach their switch and their
# comparator input through mirror-image wires.
comparator, comparator_ports = draw_strongarm(**sizes)
switch, switch_ports = draw_cm_switch(microns(bootstrap["w"]), microns(isolbox["w"]), microns(isolbox["l"]),
                                      microns(top_switch["w"]), microns(top_switch["l"]))
comparator_box, switch_box = comparator.dbbox(), switch.dbbox()
axis = snap((frame_right + hold_bar_left) / 2)
offset = snap(max(-comparator_box.left, comparator_box.right) + BLOCK_GAP + switch_box.right)
run_y = bar_bottom + BAR_WIDTH + 1.0
row_y = snap(run_y + 1.5 - min(comparator_box.bottom, switch_box.bottom))
place(comparator, axis, row_y)
place(switch, axis - offset, row_y)
place(switch, axis + offset, row_y, mirror=True)


def at(ports, name, side=0):
    """A block's port in top-cell coordinates: side -1 is the left switch, +1 the right one, 0 the comparator."""
    point = ports[name]
    return (axis + point.x if side == 0 else axis + side * (offset - point.x)), row_y + point.y


# INPUTS
# Each bar drops to its switch's top track and runs on Metal4 to its comparator input.
for side, net, bar_left, bar_right, pin in ((-1, "top", frame_left, frame_right, "inp"),
                                            (1, "hold", hold_bar_left, hold_right, "inn")):
    switch_x, switch_y = at(switch_ports, "top", side)
    input_x, input_y = at(comparator_ports, pin)
    if not bar_left + 1.0 < switch_x < bar_right - 1.0:
        raise RuntimeError(f"the {net} switch sits off its bar")
    port_via(switch_x, switch_y)
    vertical(M3, switch_x, bar_middle, switch_y)
    square(VIA3, switch_x, bar_middle, 0.19)
    square(M4, switch_x, bar_middle, 0.4)
    square(VIA4, switch_x, bar_middle, 0.19)
    square(M5, switch_x, bar_middle, 0.8)
    square(TV1, switch_x, bar_middle, 0.42)
    square(VIA3, switch_x, run_y, 0.19)
    horizontal(M4, run_y, switch_x, input_x)
    square(VIA3, input_x, run_y, 0.19)
    port_via(input_x, input_y)
    vertical(M3, input_x, run_y, input_y)

# SUPPLIES AND CONTROLS
# Every net that leaves the core climbs on Metal3 over its blocks to a Metal4 rail above the row,
# and its Metal3 pin rises from the rail to the top edge. The clock rises from both sides of the
# comparator, so that neither half's tracks lie under its riser.
rails = ["vss", "vdd", "vcm", "sample_top", "clk"]
row_top = row_y + max(comparator_box.top, switch_box.top)
rail_y = {net: row_top + 1.5 + index * RAIL_PITCH for index, net in enumerate(rails)}
edge_y = rail_y[rails[-1]] + 1.5
drops = {net: [at(comparator_ports, net + "_left"), at(comparator_ports, net + "_right")] for net in ("vss", "vdd", "clk")}
drops["vcm"], drops["sample_top"] = [], []
for side in (-1, 1):
    for net, name in (("vss", "vss"), ("vdd", "vdd"), ("vcm", "vcm"), ("sample_top", "en")):
        drops[net].append(at(switch_ports, name, side))
ground_x = snap(axis - offset + switch_box.left - 1.5)    # left of the top switch
pins_x = {net: axis + (index - 1.5) * PIN_PITCH for index, net in enumerate(rails[:4])}
pins_x["clk"] = axis
for net in rails:
    for x, y in drops[net]:
        port_via(x, y)
        vertical(M3, x, y, rail_y[net])
        square(VIA3, x, rail_y[net], 0.19)
    xs = [x for x, _ in drops[net]] + [pins_x[net]] + ([ground_x] if net == "vss" else [])
    horizontal(M4, rail_y[net], min(xs), max(xs), RAIL_WIDTH)
    square(VIA3, pins_x[net], rail_y[net], 0.19)
    vertical(M3, pins_x[net], rail_y[net], edge_y)
    label(M3, net, pins_x[net], edge_y)

# The vss rail also drops to the array's frame, crossing under the top-plate bar.
square(VIA3, ground_x, rail_y["vss"], 0.19)
vertical(M3, ground_x, frame_top - FRAME / 2, rail_y["vss"])
square(VIA3, ground_x, frame_top - FRAME / 2, 0.19)
square(M4, ground_x, frame_top - FRAME / 2, 0.4)
square(VIA4, ground_x, frame_top - FRAME / 2, 0.19)

for net in ("q", "qb"):
    x, y = at(comparator_ports, net)
    port_via(x, y)
    vertical(M3, x, y, edge_y)
    label(M3, net, x, edge_y)

outline = top.dbbox()
print(f"Core outline {outline.left:.2f} {outline.bottom:.2f} {outline.right:.2f} {outline.top:.2f} "
      f"({outline.width():.2f} x {outline.height():.2f} um)")
layout.write(output)
print(f"Wrote {output}")

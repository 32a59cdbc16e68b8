# ------------------------------------------------------------------------------
# draw.py: bootswitch and holdcap from the kit's PCells
# ------------------------------------------------------------------------------
# Run with KLayout and the kit's KLAYOUT_PATH:
#   klayout -zz -r layout/draw.py -rd out=build/gds [-rd png=doc]

import os

import pya

# ---- Bootstrapped switch sizes (circuit/bootswitch.spice) ---------------------
BOOST_SIDE = 23.0                                  # XCB w = l, um

# name     kind    w     l     ng  drain    gate     source  body
SWITCH = [
    ("XMS",   "nmos", 10.0, 0.13, 2, "VIN",   "GATE",  "VOUT", "VSS"),
    ("XMIN",  "nmos",  4.0, 0.13, 1, "BOT",   "GATE",  "VIN",  "VSS"),
    ("XMBOT", "nmos",  2.0, 0.13, 1, "BOT",   "P1B",   "VSS",  "VSS"),
    ("XMPF",  "nmos",  1.0, 0.13, 1, "PGATE", "GATE",  "BOT",  "VSS"),
    ("XMPS",  "nmos",  1.0, 0.13, 1, "PGATE", "P1",    "BOT",  "VSS"),
    ("XMPR",  "nmos",  4.0, 0.13, 1, "GATE",  "VDD",   "MID",  "VSS"),
    ("XMOFF", "nmos",  0.3, 0.13, 1, "MID",   "P1B",   "VSS",  "VSS"),
    ("XMPU",  "pmos",  1.0, 0.13, 1, "PU",    "P1",    "VDD",  "VDD"),
    ("XMPC",  "pmos",  1.0, 0.13, 1, "PGATE", "VSS",   "PU",   "VDD"),
    ("XMCH",  "pmos",  2.0, 0.13, 1, "VDD",   "GATE",  "TOP",  "TOP"),
    ("XMTG",  "pmos",  1.0, 0.25, 1, "GATE",  "PGATE", "TOP",  "TOP"),
]
SWITCH_PORTS = ["VDD", "VSS", "VIN", "VOUT", "P1", "P1B"]

# Nets of two neighbouring devices, joined by a Metal2 bar at the strap tops
# rather than a track, so the tracks and the boost capacitor stay where they were
LOCAL = {"PU"}

# ---- Hold capacitor array (circuit/holdcap.spice) -----------------------------
UNIT_SIDE = 12.85                                  # cap_cmim w = l, um

# Core rows top to bottom, A on the P side.
CORE = ["ABBA",
        "BAAB",
        "BAAB",
        "ABBA"]

# ---- Layers -------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# ---- Routing pitches, um --------------------------------------------------------
TRACK_WIDTH = 0.40
TRACK_PITCH = 1.00
STRAP_WIDTH = 0.29
VIA = 0.19
PAD = 0.29

# Landing pads; the Metal1 and Metal4 ones stand alone and must meet minimum area
PADS = {"Metal1": 0.31, "Metal2": 0.29, "Metal3": 0.29, "Metal4": 0.40, "Metal5": 0.40}


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, x, y, name):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

    def via(self, x, y, lower, upper):
        """Single vias with landing pads from metal `lower` up to metal `upper`."""
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last):
            self.square(STACK[level], x, y, PADS[STACK[level]])
            self.square("Via%d" % (level + 1), x, y, VIA)
        self.square(upper, x, y, PADS[upper])

    def place(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return pcell.dbbox().moved(x, y)


def um(value):
    return "%gu" % value


# ==============================================================================
# bootswitch
# ==============================================================================
# Devices stand in one row with their gates contacted below. Source and drain
# straps rise on Metal2 to Metal3 tracks above the row, gate straps drop to
# tracks below it, and nets found on both sides are joined left of the row.

def draw_bootswitch(layout):
    cell = layout.create_cell("bootswitch")
    canvas = Canvas(layout, cell)
    above, below = [], []                          # (net, x, y) strap starts
    x = 0.0

    def tie(kind, net):
        nonlocal x
        canvas.place(kind, {"w": "1u", "l": "1u"}, x, 0.0)
        canvas.via(x + 0.5, 0.5, "Metal1", "Metal2")
        above.append((net, x + 0.5, 0.5))
        x += 1.0

    def device(entry):
        nonlocal x
        name, kind, width, length, fingers, drain, gate, source, body = entry
        canvas.place(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, x, 0.0)
        pitch = 0.51 + (length - 0.13)
        nets = [drain if finger % 2 else source for finger in range(fingers + 1)]
        top = width / fingers - PAD / 2
        for finger, net in enumerate(nets):
            xs = x + 0.15 + finger * pitch
            canvas.via(xs, top, "Metal1", "Metal2")
            above.append((net, xs, top))

        # Gate contact below the channel, one poly bar for every finger
        gates = [x + 0.34 + finger * pitch for finger in range(fingers)]
        xg = (gates[0] + gates[-1] + length) / 2
        for left in gates:
            canvas.box("GatPoly", left, 0.0, left + length, -0.52)
        canvas.box("GatPoly", min(gates[0], xg - 0.15), -0.37, max(gates[-1] + length, xg + 0.15), -0.67)
        canvas.square("Cont", xg, -0.52, 0.16)
        canvas.via(xg, -0.52, "Metal1", "Metal2")
        below.append((gate, xg, -0.52))
        x += 0.51 * fingers + 0.30 + (length - 0.13) * fingers

    # NMOS row between substrate ties
    x = 0.0
    tie("ptap1", "VSS")
    x += 1.0
    for entry in SWITCH:
        if entry[1] == "nmos":
            device(entry)
            x += 1.0
    tie("ptap1", "VSS")
    nmos_end = x

    # PMOS wells: VDD for XMPU and XMPC, TOP for XMCH and XMTG
    for well in ("VDD", "TOP"):
        x += 2.5
        start = x
        tie("ntap1", well)
        x += 1.0
        for entry in SWITCH:
            if entry[1] == "pmos" and entry[8] == well:
                device(entry)
                x += 1.0
        height = max([e[2] / e[4] for e in SWITCH if e[1] == "pmos" and e[8] == well] + [1.0])
        canvas.box("NWell", start - 0.31, -0.31, x - 1.0 + 0.31, height + 0.31)
    row_end = x

    # Tracks above and below the row
    height = max(e[2] / e[4] for e in SWITCH)
    nets_above = sorted({net for net, _, _ in above if net not in LOCAL} | {"TOP", "BOT"},
                        key=lambda n: ["VSS", "VIN", "VOUT", "BOT", "MID", "GATE", "PGATE", "VDD", "TOP"].index(n))
    nets_below = sorted({net for net, _, _ in below})
    track_above = {net: height + 1.2 + i * TRACK_PITCH for i, net in enumerate(nets_above)}
    track_below = {net: -1.6 - i * TRACK_PITCH for i, net in enumerate(nets_below)}
    shared = [net for net in nets_below if net in track_above]
    joints = {net: -1.0 - 0.6 * (len(shared) - i) for i, net in enumerate(shared)}

    spans, local = {}, {}
    for net, xs, ys in above:
        if net in LOCAL:
            local.setdefault(net, []).append((xs, ys))
            continue
        canvas.box("Metal2", xs - STRAP_WIDTH / 2, ys, xs + STRAP_WIDTH / 2, track_above[net])
        canvas.via(xs, track_above[net], "Metal2", "Metal3")
        spans.setdefault(("above", net), []).append(xs)
    for net, xs, ys in below:
        canvas.box("Metal2", xs - STRAP_WIDTH / 2, ys, xs + STRAP_WIDTH / 2, track_below[net])
        canvas.via(xs, track_below[net], "Metal2", "Metal3")
        spans.setdefault(("below", net), []).append(xs)
    for net, points in local.items():
        ys = {y for _, y in points}
        if len(points) != 2 or len(ys) != 1:
            raise ValueError("local net %s needs two strap tops at one height, not %s" % (net, points))
        y = ys.pop()
        canvas.box("Metal2", min(x for x, _ in points), y - STRAP_WIDTH / 2,
                   max(x for x, _ in points), y + STRAP_WIDTH / 2)
    for net, xj in joints.items():
        canvas.box("Metal2", xj - STRAP_WIDTH / 2, track_below[net], xj + STRAP_WIDTH / 2, track_above[net])
        canvas.via(xj, track_above[net], "Metal2", "Metal3")
        canvas.via(xj, track_below[net], "Metal2", "Metal3")
        spans[("above", net)].append(xj)
        spans[("below", net)].append(xj)

    # Boost capacitor above the tracks, plates dropped to TOP and BOT
    top_track = max(track_above.values())
    cap_x = 2.0
    cap_y = top_track + 4.0
    canvas.place("cmim", {"w": um(BOOST_SIDE), "l": um(BOOST_SIDE)}, cap_x, cap_y)
    bottom_x = cap_x + 1.0
    canvas.box("Metal5", bottom_x - 0.5, cap_y - 0.6, bottom_x + 0.5, track_above["BOT"])
    canvas.via(bottom_x, track_above["BOT"], "Metal3", "Metal5")
    spans[("above", "BOT")].append(bottom_x)

    plate_x = cap_x + 6.0
    landing = top_track + 1.2
    canvas.box("TopMetal1", plate_x - 1.0, cap_y + 1.0, plate_x + 1.0, landing - 1.0)
    canvas.box("Metal5", plate_x - 0.4, landing + 0.4, plate_x + 0.4, track_above["TOP"])
    canvas.square("TopVia1", plate_x, landing, 0.42)
    canvas.via(plate_x, track_above["TOP"], "Metal3", "Metal5")
    spans[("above", "TOP")].append(plate_x)

    for (side, net), xs in spans.items():
        y = (track_above if side == "above" else track_below)[net]
        canvas.box("Metal3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

    # Port labels on the tracks
    for net in SWITCH_PORTS:
        side = "above" if ("above", net) in spans else "below"
        y = (track_above if side == "above" else track_below)[net]
        canvas.label("Metal3", min(spans[(side, net)]), y, net)
    return cell


# ==============================================================================
# holdcap
# ==============================================================================
# Units stand on a 6 x 6 grid, the core in the middle. Every core unit turns to
# one side, where its bottom plate drops to a Metal4 line and its top plate
# runs on TopMetal1 to a line beside it. Each column has one line pair for
# each side, so both capacitors see the same wiring. The P lines end in buses
# above the array and the N lines in buses below it.

PLATE = 0.6                                        # Metal5 beyond MIM
GAP_X = 14.0
GAP_Y = 2.0


def draw_holdcap(layout):
    cell = layout.create_cell("holdcap")
    canvas = Canvas(layout, cell)
    plate = UNIT_SIDE + 2 * PLATE
    pitch_x = plate + GAP_X
    pitch_y = plate + GAP_Y

    def origin(row, column):
        """Lower-left corner of the unit's Metal5 plate; row 0 at the top."""
        return column * pitch_x, (5 - row) * pitch_y

    # Units
    for row in range(6):
        for column in range(6):
            x, y = origin(row, column)
            canvas.place("cmim", {"w": um(UNIT_SIDE), "l": um(UNIT_SIDE)}, x + PLATE, y + PLATE)

    # Core columns: the side of each net, mirrored about the middle
    sides = {1: ("P", "N"), 2: ("N", "P"), 3: ("P", "N"), 4: ("N", "P")}
    array_top = 6 * pitch_y - GAP_Y
    core_top = origin(1, 0)[1] + plate
    core_bottom = origin(4, 0)[1]
    lines = {"P": [], "N": []}
    for column, (left, right) in sides.items():
        x, _ = origin(0, column)
        for net, direction in ((left, -1), (right, 1)):
            edge = x if direction < 0 else x + plate
            m4 = (edge + direction * 0.6, edge + direction * 2.2)
            tm1 = (edge + direction * 4.0, edge + direction * 6.0)
            lines[net].append((m4, tm1))
            for row in range(1, 5):
                if CORE[row - 1][column - 1] != ("A" if net == "P" else "B"):
                    continue
                _, y = origin(row, column)
                middle = y + plate / 2
                canvas.box("Metal5", edge - direction * 0.1, middle - 1.5, edge + direction * 2.4, middle + 1.5)
                for offset in (-0.8, 0.0, 0.8):
                    canvas.square("Via4", edge + direction * 1.4, middle + offset, VIA)
                canvas.box("TopMetal1", edge - direction * 1.2, middle - 1.0, tm1[1] - direction * 0.5, middle + 1.0)

    # Lines and buses: P above the array, N below it
    ring = 2.0
    bus_p = array_top + ring + 2.0 + 2.0
    bus_n = -(ring + 2.0 + 2.0)
    for net, (bus, far) in {"P": (bus_p, core_bottom), "N": (bus_n, core_top)}.items():
        for m4, tm1 in lines[net]:
            canvas.box("Metal4", m4[0], far, m4[1], bus)
            canvas.box("TopMetal1", tm1[0], far, tm1[1], bus)
        xs = [v for m4, tm1 in lines[net] for v in m4 + tm1]
        m4_bus = (bus, bus + 2.0) if net == "P" else (bus - 2.0, bus)
        tm1_bus = (bus + 3.0, bus + 5.0) if net == "P" else (bus - 5.0, bus - 3.0)
        canvas.box("Metal4", min(xs), m4_bus[0], max(xs), m4_bus[1])
        for m4, tm1 in lines[net]:
            canvas.box("TopMetal1", tm1[0], bus, tm1[1], tm1_bus[0] if net == "P" else tm1_bus[1])
        canvas.box("TopMetal1", min(xs), tm1_bus[0], max(xs), tm1_bus[1])
        canvas.label("Metal4", min(xs) + 1.0, sum(m4_bus) / 2, "X" + net)
        canvas.label("TopMetal1", min(xs) + 1.0, sum(tm1_bus) / 2, "G" + net)

    # Dummies: plates tied together and to a Metal5 ring on VSS
    width = 6 * pitch_x - GAP_X
    canvas.box("Metal5", -ring - 2.0, -ring - 2.0, width + ring + 2.0, -ring)
    canvas.box("Metal5", -ring - 2.0, array_top + ring, width + ring + 2.0, array_top + ring + 2.0)
    canvas.box("Metal5", -ring - 2.0, -ring, -ring, array_top + ring)
    canvas.box("Metal5", width + ring, -ring, width + ring + 2.0, array_top + ring)
    for row in range(6):
        for column in range(6):
            if 1 <= row <= 4 and 1 <= column <= 4:
                continue
            x, y = origin(row, column)
            if column in (0, 5):
                edge = x if column == 0 else x + plate
                direction = -1 if column == 0 else 1
                middle = y + plate / 2
                canvas.box("Metal5", edge, middle - 1.5, edge + direction * (ring + 0.5), middle + 1.5)
                canvas.box("TopMetal1", edge - direction * 1.2, middle - 1.0, edge + direction * 1.9, middle + 1.0)
                canvas.square("TopVia1", edge + direction * 1.0, middle, 0.42)
            else:
                edge = y + plate if row == 0 else y
                direction = 1 if row == 0 else -1
                middle = x + plate / 2
                canvas.box("Metal5", middle - 1.5, edge, middle + 1.5, edge + direction * (ring + 0.5))
                canvas.box("TopMetal1", middle - 1.0, edge - direction * 1.2, middle + 1.0, edge + direction * 1.9)
                canvas.square("TopVia1", middle, edge + direction * 1.0, 0.42)
    canvas.label("Metal5", -ring - 1.0, array_top / 2, "VSS")
    return cell


# ==============================================================================
# Output
# ==============================================================================

def render(path, png):
    view = pya.LayoutView()
    view.load_layout(path, "sg13g2")
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


def main():
    folder = globals().get("out", "build/gds")
    os.makedirs(folder, exist_ok=True)
    for name, draw in (("bootswitch", draw_bootswitch), ("holdcap", draw_holdcap)):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = draw(layout)
        top.flatten(True)
        layout.cleanup()
        path = os.path.join(folder, name + ".gds")
        layout.write(path)
        print("wrote", path)
        if globals().get("png"):
            image = os.path.join(png, name + ".png")
            render(path, image)
            print("wrote", image)


main()

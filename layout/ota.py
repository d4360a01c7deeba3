# ----------------------------------------------------------------------
# ota.py  layout of gaucorr_ota, mirror-symmetric halves
# ----------------------------------------------------------------------
import klayout.db as db

import devices as d
from devices import um

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
# Each device is nf fingers of w; the input pair, tail and every half are
# copies of one cell, so the totals are fingers x w x copies.
# name           model            w      l     nf      copies  schematic
MOS = {
    "tail":     ("nfet_01v8",      6.5,  1.0,   4),   # 2     xtail      w=52
    "steer":    ("nfet_01v8",      4.0,  1.0,   2),   # 1     xsteer_p/n w=8
    "input":    ("nfet_01v8_lvt", 10.0,  1.0,   2),   # 4     xin_p/n    w=80
    "cascode":  ("nfet_01v8_lvt",  6.0,  0.5,   4),   # 1     xcas_p/n   w=24
    "load":     ("pfet_01v8",      8.0,  1.0,   8),   # 1     xload_p/n  w=64
    "sink":     ("nfet_01v8",      2.0,  3.0,   1),   # 1     xsink_p/n  w=2
    "cb_src":   ("pfet_01v8",      4.0,  1.0,   2),   # 1     xcb_src    w=8
    "cb_diode": ("nfet_01v8_lvt",  4.0,  0.5,   1),   # 1     xcb_diode  w=4
    "driver":   ("pfet_01v8_lvt",  9.0,  0.75, 10),   # 1     xdrv_p/n   w=90
    "sink_out": ("nfet_01v8",      8.0,  1.0,   6),   # 1     xsnk_p/n   w=48
}

# level-shift resistor, l in um
SHIFT_L        = 8.0   # xcb_shift l=40 as five segments in series
SHIFT_SEGMENTS = 5     # odd, so the ends leave on opposite sides

# Miller capacitors, eight units a side in columns p n n p: 2116 um2 a side, xcc_p/n w=l=46
CC_UNIT    = 16.265
CC_ROWS    = 4
CC_COLUMNS = ["p", "n", "n", "p"]

# routing
TRACK  = 0.4   # met2 track width
PITCH  = 1.0   # track pitch
STUB   = 0.4   # met3 stub width
RISER  = 0.5   # met4 width from the Miller bottom plates to the cascode nodes
MARGIN = 1.2   # channel edge to row
GAP    = 0.4   # ring to ring in a row


# ----------------------------------------------------------------------
# Routing helpers
# ----------------------------------------------------------------------
class Channel:
    """Horizontal met2 tracks between two rows, reached by met3 stubs."""

    def __init__(self, canvas, bottom, names):
        self.canvas = canvas
        self.bottom = bottom
        self.names = names
        self.top = bottom + 2 * MARGIN + (len(names) - 1) * PITCH

    def y(self, name):
        return self.top - MARGIN - self.names.index(name) * PITCH

    def join(self, name, points, reach=()):
        """Stubs from each (x, y) um down or up to the track, and the track over all of them and reach."""
        level = self.y(name)
        xs = [x for x, _ in points] + list(reach)
        for x, y in points:
            if abs(y - level) > 1e-6:
                self.canvas.wire("met3", [(x, y), (x, level)], STUB)
            self.canvas.via(x, level, "met2", "met3", along="x", stretch="y")
        self.canvas.wire("met2", [(min(xs), level), (max(xs), level)], TRACK)
        return level


def lift(canvas, x, y, below):
    """A via stack from a terminal's metal to met3; returns the point."""
    canvas.via(x, y, below, "met3", along="y" if below == "met1" else "x", stretch="y")
    return x, y


def drain(canvas, placed, indices, y):
    """A strap over the listed strips at y (device-relative) and its lift to met3 at the strap's middle strip."""
    bar = d.strap(canvas, placed, indices, y)
    middle = placed["sd"][indices[len(indices) // 2]].center().x
    return lift(canvas, um(middle), um(bar.center().y), "met2")


def pick(canvas, placed, indices, y, which):
    """A strap like drain(), lifted at the chosen strip nearest to (inner) or farthest from (outer) the axis."""
    bar = d.strap(canvas, placed, indices, y)
    xs = [placed["sd"][index].center().x for index in indices]
    x = min(xs, key=abs) if which == "inner" else max(xs, key=abs)
    return lift(canvas, um(x), um(bar.center().y), "met2")


def gate(canvas, placed, side):
    bar = d.gate_bar(canvas, placed, side, up_to="met3")
    return um(bar.center().x), um(bar.center().y)


def to_ring(canvas, placed, indices, y):
    """Sources to the guard ring: a met2 strap carried to both sides of the met1 frame."""
    bar = d.strap(canvas, placed, indices, y)
    frame = placed["frame"]
    left, right = frame.left + d.nm(0.115), frame.right - d.nm(0.115)
    canvas.box("met2", db.Box(left - d.nm(0.16), bar.bottom, right + d.nm(0.16), bar.top))
    for x in (left, right):
        canvas.via(um(x), um(bar.center().y), "met1", "met2", along="y")


def symmetric_row(canvas, outer, centre, y):
    """Left half (outer first) mirrored, centre devices, then the right half; centred on x = 0."""
    devices = list(outer) + list(centre) + list(reversed(outer))
    mirrors = [True] * len(outer) + [False] * (len(centre) + len(outer))
    width = sum(device.cell.bbox().width() for device in devices) + (len(devices) - 1) * d.nm(GAP)
    placed, left = [], -d.snap(width / 2)
    for index, device in enumerate(devices):
        outline = device.cell.bbox()
        origin = left + (outline.right if mirrors[index] else -outline.left)
        placed.append(d.place(canvas, device, um(origin), y, mirrors[index]))
        if index:
            d.bridge(canvas, placed[-2], placed[-1])
        left = (placed[-1].trans * outline).right + d.nm(GAP)
    return placed


def height(devices):
    return max(um(device.cell.bbox().height()) for device in devices)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    mos = {name: kit.mos(model, w, l, nf) for name, (model, w, l, nf) in MOS.items()}
    dummy = kit.mos(MOS["input"][0], MOS["input"][1], MOS["input"][2], 1)
    shift = kit.resistor(SHIFT_L)
    quarter = {name: value[1] / 4 for name, value in MOS.items()}

    # rows and channels, bottom up
    r3_devices = [mos["steer"], mos["tail"], dummy, mos["input"]]
    r2_devices = [mos["sink_out"], mos["cascode"], mos["sink"], mos["cb_diode"]]
    r1_devices = [mos["driver"], mos["load"], mos["cb_src"]]
    c4 = Channel(canvas, 0.0, ["tail", "in_p", "in_n", "vbn"])
    r3_y = c4.top + height(r3_devices) / 2
    c3 = Channel(canvas, r3_y + height(r3_devices) / 2, ["casc_p", "casc_n", "tail"])
    rs_y = c3.top + height([shift]) / 2
    c2 = Channel(canvas, rs_y + height([shift]) / 2, ["cm_ctrl", "vbn", "cb_mid"])
    r2_y = c2.top + height(r2_devices) / 2
    c1 = Channel(canvas, r2_y + height(r2_devices) / 2, ["vcas", "gate", "out"])
    r1_y = c1.top + height(r1_devices) / 2
    c0 = Channel(canvas, r1_y + height(r1_devices) / 2, ["vbp"])
    buses_y = c0.top + MARGIN

    unit = mos["input"]
    r3 = symmetric_row(canvas, [mos["steer"], mos["tail"], dummy, unit, unit, unit, unit], [], r3_y)
    r2 = symmetric_row(canvas, [mos["sink_out"], mos["cascode"], mos["sink"]], [mos["cb_diode"]], r2_y)
    r1 = symmetric_row(canvas, [mos["driver"], mos["load"]], [mos["cb_src"]], r1_y)
    rs = symmetric_row(canvas, [], [shift] * SHIFT_SEGMENTS, rs_y)
    half = max(um(r3[-1]["tap"].right), um(r1[-1]["tap"].right)) + 3.0

    # Miller capacitor array, its bottom-plate buses just above the driver row
    array = canvas.layout.create_cell(canvas.cell.name + "_cc")
    columns = [("out_" + side, "casc_" + side) for side in CC_COLUMNS]
    buses = d.mim_array(d.Canvas(canvas.layout, array), kit, CC_UNIT, columns, CC_ROWS, 0, 0)
    outline = array.bbox()
    move = db.Trans(-outline.center().x, d.nm(buses_y) - outline.bottom)
    canvas.cell.insert(db.CellInstArray(array.cell_index(), move))
    buses = {net: move * box for net, box in buses.items()}
    left_edge = um((move * outline).left) - 4.0
    right_edge = -left_edge
    out_x = {"p": left_edge + 1.0, "n": right_edge - 1.0}
    spine_x = left_edge + 2.5
    drop_x = {"p": -(half - 2.0), "n": half - 2.0}

    # ------------------------------------------------------------------
    # Input row: steer, tail, dummy, A B B A A B B A, dummy, tail, steer
    # ------------------------------------------------------------------
    steers, tails, dummies, units = [r3[0], r3[-1]], [r3[1], r3[-2]], [r3[2], r3[-3]], r3[3:-3]
    for placed in dummies:
        d.tie(canvas, placed)
    tail_points, casc, inputs = [], {"p": [], "n": []}, {"p": [], "n": []}
    for placed, side in zip(units, "pnnppnnp"):
        casc[side].append(drain(canvas, placed, d.odd(placed.device), quarter["input"]))
        inputs[side].append(gate(canvas, placed, "bottom"))
        tail_points.append(pick(canvas, placed, d.even(placed.device), -quarter["input"], "outer"))
    vbn_points = []
    for placed in tails:
        to_ring(canvas, placed, d.even(placed.device), -quarter["tail"])
        tail_points.append(pick(canvas, placed, d.odd(placed.device), quarter["tail"], "inner"))
        vbn_points.append(gate(canvas, placed, "bottom"))
    for placed, side in zip(steers, "pn"):
        casc[side].append(drain(canvas, placed, d.odd(placed.device), quarter["steer"]))
        tail_points.append(pick(canvas, placed, d.even(placed.device), -quarter["steer"], "outer"))
        vbn_points.append(gate(canvas, placed, "bottom"))

    # ------------------------------------------------------------------
    # Cascodes, sinks, output sinks and the cascode-gate diode
    # ------------------------------------------------------------------
    sink_out = {"p": r2[0], "n": r2[-1]}
    cascode = {"p": r2[1], "n": r2[-2]}
    sink = {"p": r2[2], "n": r2[-3]}
    diode = r2[3]
    out_points = {"p": [], "n": []}
    gate_points = {"p": [], "n": []}
    vcas_points, cm_points = [], []
    for side in "pn":
        placed = sink_out[side]
        to_ring(canvas, placed, d.even(placed.device), -quarter["sink_out"])
        out_points[side].append(pick(canvas, placed, d.odd(placed.device), quarter["sink_out"], "outer"))
        vbn_points.append(gate(canvas, placed, "bottom"))

        placed = cascode[side]
        gate_points[side].append(pick(canvas, placed, d.odd(placed.device), quarter["cascode"], "outer"))
        vcas_points.append(gate(canvas, placed, "top"))
        casc[side].append(pick(canvas, placed, d.even(placed.device), -quarter["cascode"], "inner"))

        placed = sink[side]
        to_ring(canvas, placed, [0], -quarter["sink"])
        gate_points[side].append(drain(canvas, placed, [1], quarter["sink"]))
        cm_points.append(gate(canvas, placed, "bottom"))

    # diode: gate pad joined to the drain strip on met1
    strips, pads = diode["sd"], diode["gate_top"]
    canvas.box("met1", db.Box(strips[1].left, strips[1].top - d.nm(0.2), strips[1].right, pads[0].top))
    canvas.box("met1", db.Box(min(pads[0].left, strips[1].left), pads[0].bottom, max(pads[0].right, strips[1].right), pads[0].top))
    vcas_points.append(drain(canvas, diode, [1], quarter["cb_diode"]))
    mid_points = [drain(canvas, diode, [0], -quarter["cb_diode"])]

    # ------------------------------------------------------------------
    # Loads, drivers and the cascode-gate source
    # ------------------------------------------------------------------
    driver = {"p": r1[0], "n": r1[-1]}
    load = {"p": r1[1], "n": r1[-2]}
    source = r1[2]
    vbp_points = []
    for side in "pn":
        placed = driver[side]
        to_ring(canvas, placed, d.even(placed.device), quarter["driver"])
        out_points[side].append(pick(canvas, placed, d.odd(placed.device), -quarter["driver"], "outer"))
        gate_points[side].append(gate(canvas, placed, "bottom"))

        placed = load[side]
        to_ring(canvas, placed, d.even(placed.device), quarter["load"])
        gate_points[side].append(pick(canvas, placed, d.odd(placed.device), -quarter["load"], "inner"))
        vbp_points.append(gate(canvas, placed, "top"))
    to_ring(canvas, source, [1], quarter["cb_src"])
    vcas_points.append(pick(canvas, source, [0, 2], -quarter["cb_src"], "outer"))
    vbp_points.append(gate(canvas, source, "top"))

    # ------------------------------------------------------------------
    # Level-shift resistor in series
    # ------------------------------------------------------------------
    heads = [placed["ends"] for placed in rs]
    for index in range(len(rs) - 1):
        end = 0 if index % 2 == 0 else 1
        one, two = heads[index][end], heads[index + 1][end]
        y = um(one.center().y)
        for box in (one, two):
            canvas.via(um(box.center().x), y, "met1", "met2", along="y")
        canvas.wire("met2", [(um(one.center().x), y), (um(two.center().x), y)], 0.32)
    first, last = heads[0][1], heads[-1][0]
    mid_points.append(lift(canvas, um(first.center().x), um(first.center().y), "met1"))
    link = lift(canvas, um(last.center().x), um(last.center().y), "met1")

    # ------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------
    c4.join("tail", tail_points + [(0.0, c3.y("tail"))])
    c3.join("tail", [link, (0.0, c3.y("tail"))])
    vbn_x = -half + 1.0
    c4.join("vbn", vbn_points[:4], reach=[left_edge])
    canvas.wire("met3", [(vbn_x, c4.y("vbn")), (vbn_x, c2.y("vbn"))], STUB)
    canvas.via(vbn_x, c4.y("vbn"), "met2", "met3", along="x", stretch="y")
    canvas.via(vbn_x, c2.y("vbn"), "met2", "met3", along="x", stretch="y")
    c2.join("vbn", vbn_points[4:], reach=[vbn_x])
    c4.join("in_p", inputs["p"], reach=[left_edge])
    c4.join("in_n", inputs["n"], reach=[right_edge])
    c3.join("casc_p", casc["p"], reach=[drop_x["p"]])
    c3.join("casc_n", casc["n"], reach=[drop_x["n"]])
    c2.join("cb_mid", mid_points)
    c2.join("cm_ctrl", cm_points, reach=[right_edge])
    c1.join("vcas", vcas_points)
    c0.join("vbp", vbp_points, reach=[left_edge])
    for side in "pn":
        c1.join("gate", gate_points[side])
        c1.join("out", out_points[side], reach=[out_x[side]])

    # ------------------------------------------------------------------
    # Capacitor buses
    # ------------------------------------------------------------------
    for side in "pn":
        bus = buses["out_" + side]
        x = out_x[side]
        reach = db.Box(min(bus.left, d.nm(x) - d.nm(0.25)), bus.bottom, max(bus.right, d.nm(x) + d.nm(0.25)), bus.top)
        canvas.box("met3", reach)
        canvas.wire("met3", [(x, um(bus.center().y)), (x, c1.y("out"))], STUB)
        canvas.via(x, c1.y("out"), "met2", "met3", along="x", stretch="y")

    # Drop each bottom-plate bus on met4 just outside the rows to its cascode
    # track. The drops are mirrored so that casc_p and casc_n carry equal loads.
    for side in "pn":
        x = drop_x[side]
        bus = buses["casc_" + side]
        level = c3.y("casc_" + side)
        canvas.wire("met4", [(x, um(bus.top) - RISER / 2), (x, level)], RISER)
        canvas.cuts("met3", db.Box(d.nm(x - RISER / 2), bus.bottom, d.nm(x + RISER / 2), bus.top))
        canvas.via(x, level, "met2", "met4", along="x", stretch="y")

    # ------------------------------------------------------------------
    # Supplies: vss spine on the left, vdd to the right edge
    # ------------------------------------------------------------------
    dummy_bus = buses["dummy"]
    canvas.box("met3", db.Box(d.nm(spine_x - 0.5), dummy_bus.bottom, dummy_bus.left, dummy_bus.top))
    canvas.via(spine_x, um(dummy_bus.center().y), "met1", "met3", 0.6, 0.6)
    canvas.wire("met1", [(spine_x, um(dummy_bus.center().y)), (spine_x, r3_y)], 1.0)
    # The wire's end runs on by half its width, so it is aimed 0.4 um short
    # of the ring to stop on the ring and clear the steering device's
    # source strip.
    for placed in (r3[0], rs[0], r2[0]):
        frame = placed["frame"]
        canvas.wire("met1", [(spine_x, um(frame.center().y)), (um(frame.left) - 0.4, um(frame.center().y))], 1.0)
    canvas.wire("met1", [(um(r1[-1]["frame"].right) - 0.1, r1_y), (right_edge, r1_y)], 1.0)

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    edge = d.nm(0.4)
    ports = [
        ("met2", left_edge,  c4.y("in_p"),    "in_p"),
        ("met2", right_edge, c4.y("in_n"),    "in_n"),
        ("met2", left_edge,  c4.y("vbn"),     "vbn"),
        ("met2", right_edge, c2.y("cm_ctrl"), "cm_ctrl"),
        ("met2", left_edge,  c0.y("vbp"),     "vbp"),
        ("met3", out_x["p"], c1.y("out"),     "out_p"),
        ("met3", out_x["n"], c1.y("out"),     "out_n"),
        ("met1", right_edge, r1_y,            "vdd"),
        ("met1", spine_x,    r3_y,            "vss"),
    ]
    for layer, x, y, name in ports:
        inward = edge if x < 0 else -edge
        centre = d.nm(x) + inward // 2
        canvas.port(layer, db.Box(centre - 100, d.nm(y) - 100, centre + 100, d.nm(y) + 100), name)

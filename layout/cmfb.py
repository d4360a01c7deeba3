# ----------------------------------------------------------------------
# cmfb.py  layout of gaucorr_cmfb, symmetric about its vertical axis
# ----------------------------------------------------------------------
import collections

import klayout.db as db

import devices as d
from devices import um

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
# name          model            w    l    schematic
MOS = {
    "follower": ("nfet_01v8",      4,   1),    # xfol_tail, xfol_snk, xtail_a/b
    "fol_pair": ("nfet_01v8_lvt",  4,   1),    # xfol_in, xfol_fb
    "sense":    ("nfet_01v8_lvt",  4,   2),    # xsense_p/n, xref_a/b: w=8 as two units each
    "cascode":  ("nfet_03v3_nvt",  4,   0.9),  # xcas_s/r
    "fol_load": ("pfet_01v8_lvt",  8,   1),    # xfol_dio, xfol_mir, xfol_drv as two units
    "mirror":   ("pfet_01v8_lvt",  8,   4),    # xmir_in/out w=16 as two units each
}

# name          segment l  segments   schematic
RES = {
    "top":      (50.0,   16),          # xrt_p/n l=800
    "bottom":   (50.0,    4),          # xrb_p/n l=200
    "comp":     (11.67,   6),          # xrc l=70
    "short":    (20.0,    1),          # xdeg_*, xfol_rz l=20
    "mirror":   (14.5,    1),          # xmdeg_in/out l=14.5
}

# capacitors: attenuator units of 49 um2 (xct two, xcb three), xcc as three
# units of 30 um (2700 um2 for 2700), xfol_cc as drawn
ATT_UNIT  = 7.0
ATT_ORDER = ["dummy", "bottom", "top", "bottom", "top", "bottom", "dummy"]
CC_UNIT   = 30
CC_UNITS  = 3
FOL_CC    = 27.0

# routing
TRACK  = 0.4   # met2 track width
PITCH  = 1.0   # track pitch
STUB   = 0.32  # met3 stub width
MARGIN = 1.2   # channel edge to row
GAP    = 0.4   # ring to ring in a row
LANE   = 1.0   # lane pitch


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
class Channel:
    """Horizontal met2 tracks between two rows; an entry may hold nets that share a track."""

    def __init__(self, bottom, names):
        self.bottom = bottom
        self.names = names
        self.top = bottom + 2 * MARGIN + (len(names) - 1) * PITCH

    def y(self, net):
        for index, entry in enumerate(self.names):
            if net == entry or (isinstance(entry, tuple) and net in entry):
                return self.top - MARGIN - index * PITCH
        raise KeyError(net)


class Router:
    """Collects met3 stubs onto tracks and vertical lanes, then draws and checks them."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.channels = {}
        self.stubs = collections.defaultdict(list)   # (channel, net) -> [(x, y)]
        self.reach = collections.defaultdict(list)   # (channel, net) -> [x]
        self.verticals = []                          # (net, x, y0, y1)

    def add(self, channel, net, point):
        """A met3 stub from point (um) to the net's track in channel."""
        self.channels[id(channel)] = channel
        self.stubs[id(channel), net].append(point)

    def extend(self, channel, net, x):
        """The net's track in channel reaching x um."""
        self.channels[id(channel)] = channel
        self.reach[id(channel), net].append(x)

    def riser(self, net, x, y0, y1):
        """A met3 vertical away from the tracks, kept for the check."""
        self.canvas.wire("met3", [(x, y0), (x, y1)], STUB)
        self.verticals.append((net, x, min(y0, y1), max(y0, y1)))

    def lane(self, net, x, channels):
        levels = [channel.y(net) for channel in channels]
        for channel in channels:
            self.extend(channel, net, x)
            self.canvas.via(x, channel.y(net), "met2", "met3", along="y")
        self.canvas.wire("met3", [(x, min(levels)), (x, max(levels))], STUB)
        self.verticals.append((net, x, min(levels), max(levels)))

    def draw(self):
        keys = set(self.stubs) | set(self.reach)
        for key in keys:
            channel, net = self.channels[key[0]], key[1]
            level = channel.y(net)
            xs = [x for x, _ in self.stubs[key]] + self.reach[key]
            for x, y in self.stubs[key]:
                if abs(y - level) > 1e-6:
                    self.canvas.wire("met3", [(x, y), (x, level)], STUB)
                    self.verticals.append((net, x, min(y, level), max(y, level)))
                self.canvas.via(x, level, "met2", "met3", along="y")
            if max(xs) - min(xs) > 1e-6:
                self.canvas.wire("met2", [(min(xs), level), (max(xs), level)], TRACK)
        self.check()

    def check(self):
        """Reports met3 verticals of different nets whose via pads would come closer than 0.3 um."""
        clash = []
        for i, (net, x, y0, y1) in enumerate(self.verticals):
            for other, x2, z0, z1 in self.verticals[i + 1:]:
                if net != other and abs(x - x2) < 0.63 and y0 < z1 + 0.7 and z0 < y1 + 0.7:
                    clash.append((net, other, round(x, 3), round(x2, 3), round(max(y0, z0), 2)))
        for item in clash:
            print("met3 clash", item)


def lift(canvas, x, y):
    """A via stack from a met1 source or drain strip to met3."""
    canvas.via(x, y, "met1", "met3", along="y")
    return x, y


def sd(canvas, placed, index, y):
    """Strip index of a device lifted to met3 at y um above its origin."""
    strip = placed["sd"][index]
    return lift(canvas, um(strip.center().x), um(placed.trans.disp.y) + y)


def gate(canvas, placed, side):
    bar = d.gate_bar(canvas, placed, side)
    x, y = um(bar.center().x), um(bar.center().y)
    canvas.via(x, y, "met1", "met3", along="x", stretch="y")
    return x, y


def to_ring(canvas, placed, index):
    """A source strip joined to the guard ring on met1 at the device's middle."""
    strip, frame = placed["sd"][index], placed["frame"]
    middle = placed.trans.disp.y
    left = frame.left if strip.center().x < frame.center().x else strip.left
    right = strip.right if strip.center().x < frame.center().x else frame.right
    canvas.box("met1", db.Box(left, middle - d.nm(0.25), right, middle + d.nm(0.25)))


def diode(canvas, placed, index, side):
    """Drain strip index joined to the gate pad on that side."""
    strip, pad = placed["sd"][index], placed["gate_" + side][0]
    if side == "top":
        canvas.box("met1", db.Box(strip.left, strip.top - d.nm(0.2), strip.right, pad.top))
    else:
        canvas.box("met1", db.Box(strip.left, pad.bottom, strip.right, strip.bottom + d.nm(0.2)))
    canvas.box("met1", db.Box(min(pad.left, strip.left), pad.bottom, max(pad.right, strip.right), pad.top))


def gate_link(canvas, placed_list, side, y=None):
    """Gates of several devices joined on met2 along their gate pads."""
    xs = []
    for placed in placed_list:
        bar = d.gate_bar(canvas, placed, side)
        canvas.via(um(bar.center().x), um(bar.center().y), "met1", "met2", along="x")
        xs.append(um(bar.center().x))
        level = um(bar.center().y)
    canvas.wire("met2", [(min(xs), level), (max(xs), level)], 0.26)


def centred_row(canvas, devices, y, mirrors=None, gap=GAP, x=0.0):
    width = sum(um(device.cell.bbox().width()) for device in devices) + gap * (len(devices) - 1)
    return d.row(canvas, devices, x - width / 2, y, mirrors, gap)


def height(devices):
    return max(um(device.cell.bbox().height()) for device in devices)


def jumper(canvas, one, two):
    """Two resistor heads at the same end joined on met2."""
    y = um(one.center().y)
    for box in (one, two):
        canvas.via(um(box.center().x), y, "met1", "met2", along="y")
    canvas.wire("met2", [(um(one.center().x), y), (um(two.center().x), y)], 0.32)


def series(canvas, placed_list):
    """Segments in series, joined alternately at their top and bottom heads; returns the free heads."""
    for index in range(len(placed_list) - 1):
        end = 1 if index % 2 == 0 else 0
        jumper(canvas, placed_list[index]["ends"][end], placed_list[index + 1]["ends"][end])
    last = 0 if len(placed_list) % 2 == 0 else 1
    return placed_list[0]["ends"][0], placed_list[-1]["ends"][last]


def head(box):
    return um(box.center().x), um(box.center().y)


# ----------------------------------------------------------------------
# Capacitor rows
# ----------------------------------------------------------------------
def cap_row(canvas, kit, units, x, y, levels, mirror=False):
    """MIM units left to right from x um, plates' bottom at y um.

    units lists (size, top net, bottom net); a None net makes a dummy, its
    plates shorted and dropped to the "vss" bus. Top plates rise on met4 to
    met3 buses above, bottom plates drop to buses below. levels maps a net to
    (side, index) of its bus, index counted outwards from the row.
    Returns {net: bus box (dbu)}.
    """
    placed, left = [], d.nm(x)
    for size, top, bottom in units:
        device = kit.mim(size, size)
        origin = (left + device["plate"].right if mirror else left - device["plate"].left, d.nm(y) - device["plate"].bottom)
        placed.append(d.place(canvas, device, um(origin[0]), um(origin[1]), mirror))
        left = placed[-1]["plate"].right + d.nm(1.2)  # capm.11: 1.34 from unrelated met3
    plates_top = max(unit["plate"].top for unit in placed)
    plates_bottom = min(unit["plate"].bottom for unit in placed)
    spans = collections.defaultdict(list)
    for unit, (_, top, bottom) in zip(placed, units):
        if top is None:
            spans["vss"].append(unit["plate"])
        else:
            spans[top].append(unit["plate"])
            spans[bottom].append(unit["plate"])
    buses = {}
    for net, (side, index) in levels.items():
        if net not in spans:
            continue
        x0, x1 = min(box.left for box in spans[net]), max(box.right for box in spans[net])
        if side == "top":
            base = plates_top + d.nm(1.5) + index * d.nm(2.5)
            buses[net] = canvas.box("met3", db.Box(x0, base, x1, base + d.nm(1.0)))
        else:
            base = plates_bottom - d.nm(1.5) - index * d.nm(2.5)
            buses[net] = canvas.box("met3", db.Box(x0, base - d.nm(1.0), x1, base))
    for unit, (_, top, bottom) in zip(placed, units):
        rise, drop = unit["top"], unit["bottom"]
        if top is None:
            middle = drop.center().y
            gap = (rise.right, drop.left) if rise.center().x < drop.center().x else (drop.right, rise.left)
            canvas.box("met4", db.Box(gap[0], middle - d.nm(0.5), gap[1], middle + d.nm(0.5)))
            bottom = "vss"
        else:
            target = buses[top]
            stem = db.Box(rise.center().x - d.nm(0.5), rise.top, rise.center().x + d.nm(0.5), target.top)
            canvas.box("met4", stem)
            canvas.cuts("met3", db.Box(stem.left, target.bottom, stem.right, target.top))
        target = buses[bottom]
        canvas.box("met4", db.Box(drop.left, target.bottom, drop.right, drop.bottom))
        canvas.cuts("met3", db.Box(drop.left, target.bottom, drop.right, target.top))
    return buses


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    mos = {name: kit.mos(model, w, l) for name, (model, w, l) in MOS.items()}
    res = {name: kit.resistor(l) for name, (l, _) in RES.items()}
    n2_devices = [mos["follower"], mos["fol_pair"], mos["follower"], mos["follower"],
                  mos["follower"], mos["fol_pair"], mos["follower"]]
    res_devices = [res["comp"]] * 6 + [res["short"]] * 5
    quad_devices = [mos["sense"]] * 10
    nv_devices = [res["mirror"], mos["cascode"], mos["cascode"], res["mirror"]]
    p_devices = [mos["fol_load"], mos["fol_load"], mos["mirror"], mos["mirror"],
                 mos["mirror"], mos["mirror"], mos["fol_load"], mos["fol_load"]]
    chain_devices = [res["top"]] * RES["top"][1] + [res["bottom"]] * RES["bottom"][1]

    # ------------------------------------------------------------------
    # Vertical plan, bottom up
    # ------------------------------------------------------------------
    sample_att = kit.mim(ATT_UNIT, ATT_UNIT)
    sample_cc, sample_fol = kit.mim(CC_UNIT, CC_UNIT), kit.mim(FOL_CC, FOL_CC)
    caps_bottom = 0.0
    caps_plates = caps_bottom + 2 * 2.5 + 1.0
    caps_top = caps_plates + um(sample_fol["plate"].height()) + 1.5 + 2.5 + 1.0
    cb = Channel(caps_top + 1.0, ["fol_cz", "vcm", "vbn"])
    array_depth = 0.5 + 1.0 + 1.5 + um(sample_att["plate"].height()) + 1.5 + 3 * 2.5
    c0_names = ["vcm_copy", "comp", "vcm", "vbn"]
    c0_height = 2 * MARGIN + (len(c0_names) - 1) * PITCH
    c1_bottom = max(cb.top + 0.5 + c0_height + height(n2_devices), cb.top + 0.5 + array_depth)
    c0 = Channel(c1_bottom - height(n2_devices) - c0_height, c0_names)
    n2_y = c0.top + height(n2_devices) / 2
    c1 = Channel(n2_y + height(n2_devices) / 2,
                 [("out_p", "cm_ctrl", "out_n"), "comp", ("tap_p", "tap_n"), "src_a", "src_b",
                  "vcm_copy", "fol_cz", "fol_src", "fol_out", "fol_dio"])
    res_y = c1.top + height(res_devices) / 2
    c2 = Channel(res_y + height(res_devices) / 2,
                 ["tap_p", "tap_n", "vcm_copy", "deg_p", "deg_ra", "deg_rb", "deg_n", "fol_out"])
    quad_y = c2.top + height(quad_devices) / 2
    c3 = Channel(quad_y + height(quad_devices) / 2, ["sdrn", "rdrn", "vdd"])
    nv_y = c3.top + height(nv_devices) / 2
    c4 = Channel(nv_y + height(nv_devices) / 2,
                 ["fol_out", "vcm_copy", "fol_dio", "mdeg_in", "mdeg_out", "ref_drn", "cm_ctrl"])
    p_y = c4.top + height(p_devices) / 2
    top_edge = p_y + height(p_devices) / 2 + 2.0

    # ------------------------------------------------------------------
    # Centre rows
    # ------------------------------------------------------------------
    n2 = centred_row(canvas, n2_devices, n2_y, [False, False, False, False, True, True, True])
    res_pitch = um(res["short"].cell.bbox().width()) + 1.0  # heads clear of the quad's stubs
    rs = centred_row(canvas, res_devices, res_y, gap=1.0, x=-2.5 * res_pitch)
    quad = centred_row(canvas, quad_devices, quad_y, [False] * 5 + [True] * 5)
    nv = centred_row(canvas, nv_devices, nv_y, gap=1.5)
    prow = centred_row(canvas, p_devices, p_y, [False] * 4 + [True] * 4)
    rows = [n2, rs, quad, nv]
    half = max(max(-um(placed["tap"].left), um(placed["tap"].right)) for row in rows + [prow] for placed in row) + 0.5
    spine = half + 0.8
    lanes_left = {net: -(spine + 1.8 + k * LANE) for k, net in
                  enumerate(["vbn", "vcm", "fol_cz", "comp", "fol_out", "tap_p", "vcm_copy"])}
    lanes_right = {net: spine + 1.8 + k * LANE for k, net in
                   enumerate(["vdd", "cm_ctrl", "fol_dio", "tap_n", "vcm_copy"])}
    side_inner = spine + 1.8 + 7 * LANE + 1.5

    router = Router(canvas)

    # ------------------------------------------------------------------
    # Follower, tails and sinks: gates down, drains up
    # ------------------------------------------------------------------
    snk, fol_in, tail_a, fol_tail, tail_b, fol_fb, spare = n2
    quarter = MOS["follower"][1] / 4
    for placed, net in ((snk, "vbn"), (tail_a, "vbn"), (fol_tail, "vbn"), (tail_b, "vbn"),
                        (fol_in, "vcm"), (fol_fb, "vcm_copy")):
        router.add(c0, net, gate(canvas, placed, "bottom"))
    to_ring(canvas, snk, 0)
    router.add(c1, "vcm_copy", sd(canvas, snk, 1, quarter))
    to_ring(canvas, tail_a, 0)
    router.add(c1, "src_a", sd(canvas, tail_a, 1, quarter))
    to_ring(canvas, fol_tail, 0)
    router.add(c1, "fol_src", sd(canvas, fol_tail, 1, quarter))
    to_ring(canvas, tail_b, 1)
    router.add(c1, "src_b", sd(canvas, tail_b, 0, quarter))
    router.add(c1, "fol_out", sd(canvas, fol_in, 0, quarter))
    router.add(c1, "fol_src", sd(canvas, fol_in, 1, quarter))
    router.add(c1, "fol_src", sd(canvas, fol_fb, 0, quarter))
    router.add(c1, "fol_dio", sd(canvas, fol_fb, 1, quarter))
    d.tie(canvas, spare)

    # ------------------------------------------------------------------
    # Compensation chain, degeneration and zero resistors
    # ------------------------------------------------------------------
    start, end = series(canvas, rs[:6])
    router.add(c1, "cm_ctrl", lift(canvas, *head(start)))
    router.add(c1, "comp", lift(canvas, *head(end)))
    for placed, net_bottom, net_top in zip(rs[6:10], ["src_a", "src_a", "src_b", "src_b"],
                                           ["deg_p", "deg_ra", "deg_rb", "deg_n"]):
        low, high = placed["ends"]
        router.add(c1, net_bottom, lift(canvas, *head(low)))
        router.add(c2, net_top, lift(canvas, *head(high)))
    low, high = rs[10]["ends"]
    router.add(c1, "fol_cz", lift(canvas, *head(low)))
    router.add(c2, "fol_out", lift(canvas, *head(high)))

    # ------------------------------------------------------------------
    # Sense quad: d Sp Ra Rb Sn Sn Rb Ra Sp d, all terminals down
    # ------------------------------------------------------------------
    roles = [("tap_p", "deg_p", "sdrn"), ("vcm_copy", "deg_ra", "rdrn"),
             ("vcm_copy", "deg_rb", "rdrn"), ("tap_n", "deg_n", "sdrn")]
    order = [0, 1, 2, 3, 3, 2, 1, 0]
    quarter = MOS["sense"][1] / 4
    for index, (placed, role) in enumerate(zip(quad[1:-1], order)):
        gate_net, source_net, drain_net = roles[role]
        source = 0 if index < 4 else 1
        router.add(c2, gate_net, gate(canvas, placed, "bottom"))
        router.add(c2, source_net, sd(canvas, placed, source, -quarter))
        router.add(c3, drain_net, sd(canvas, placed, 1 - source, quarter))
    for placed in (quad[0], quad[-1]):
        d.tie(canvas, placed)

    # ------------------------------------------------------------------
    # Mirror resistors and native cascodes
    # ------------------------------------------------------------------
    mdeg_in, cas_s, cas_r, mdeg_out = nv
    for placed, net in ((mdeg_in, "mdeg_in"), (mdeg_out, "mdeg_out")):
        low, high = placed["ends"]
        router.add(c3, "vdd", lift(canvas, *head(low)))
        router.add(c4, net, lift(canvas, *head(high)))
    quarter = MOS["cascode"][1] / 4
    diode(canvas, cas_s, 1, "top")
    gate_link(canvas, [cas_s, cas_r], "top")
    router.add(c3, "sdrn", sd(canvas, cas_s, 0, -quarter))
    router.add(c4, "cm_ctrl", sd(canvas, cas_s, 1, quarter))
    router.add(c3, "rdrn", sd(canvas, cas_r, 0, -quarter))
    router.add(c4, "ref_drn", sd(canvas, cas_r, 1, quarter))

    # ------------------------------------------------------------------
    # PMOS row: drv dio in out out in mir drv
    # ------------------------------------------------------------------
    drv_a, dio, mi_a, mo_a, mo_b, mi_b, mir, drv_b = prow
    quarter = MOS["fol_load"][1] / 4
    for placed, source, drain in ((drv_a, 0, 1), (drv_b, 1, 0)):
        to_ring(canvas, placed, source)
        router.add(c4, "vcm_copy", sd(canvas, placed, drain, -quarter))
        router.add(c4, "fol_out", gate(canvas, placed, "bottom"))
    to_ring(canvas, dio, 0)
    diode(canvas, dio, 1, "top")
    router.add(c4, "fol_dio", sd(canvas, dio, 1, -quarter))
    to_ring(canvas, mir, 1)
    router.add(c4, "fol_out", sd(canvas, mir, 0, -quarter))
    gate_link(canvas, [dio, mir], "top")
    for placed, source, drain in ((mi_a, 0, 1), (mi_b, 1, 0)):
        diode(canvas, placed, drain, "bottom")
        router.add(c4, "mdeg_in", sd(canvas, placed, source, -quarter))
        router.add(c4, "ref_drn", sd(canvas, placed, drain, -quarter))
    for placed, source, drain in ((mo_a, 0, 1), (mo_b, 1, 0)):
        router.add(c4, "mdeg_out", sd(canvas, placed, source, -quarter))
        router.add(c4, "cm_ctrl", sd(canvas, placed, drain, -quarter))
    gate_link(canvas, [mi_a, mo_a, mo_b, mi_b], "bottom")

    # ------------------------------------------------------------------
    # Attenuators, mirror images about the axis
    # ------------------------------------------------------------------
    chains, arrays = {}, {}
    for side, sign in (("p", -1), ("n", 1)):
        width = len(chain_devices) * um(res["top"].cell.bbox().width()) + GAP * (len(chain_devices) - 1)
        chain_y = c1.top + height(chain_devices) / 2
        if sign < 0:
            placed = d.row(canvas, chain_devices, -side_inner - width, chain_y)
        else:
            placed = list(reversed(d.row(canvas, list(reversed(chain_devices)), side_inner, chain_y)))
        chains[side] = placed
        first, last = series(canvas, placed)
        tap_head = placed[RES["top"][1] - 1]["ends"][0]
        router.add(c1, "out_" + side, lift(canvas, *head(first)))
        router.add(c1, "tap_" + side, lift(canvas, *head(tap_head)))
        router.add(c1, "vcm_copy", lift(canvas, *head(last)))

    edge_x = 0.0
    for side, sign in (("p", -1), ("n", 1)):
        units = []
        for role in ATT_ORDER:
            if role == "dummy":
                units.append((ATT_UNIT, None, None))
            else:
                units.append((ATT_UNIT, "tap_" + side, "out_" + side if role == "top" else "vcm_copy"))
        pitch = um(sample_att["plate"].width()) + 1.2
        width = pitch * len(units) - 1.2
        plate_y = c1.bottom - 0.5 - 1.0 - 1.5 - um(sample_att["plate"].height())
        x0 = -side_inner - width if sign < 0 else side_inner
        levels = {"tap_" + side: ("top", 0), "vcm_copy": ("bottom", 0), "out_" + side: ("bottom", 1), "vss": ("bottom", 2)}
        arrays[side] = cap_row(canvas, kit, units, x0, plate_y, levels, mirror=sign > 0)
        edge_x = max(edge_x, width + side_inner + 3.0)  # capm.2b: edge strap 1.2 from the plates

    # array buses to the tap track, the vcm_copy lane, the edge strap and the spine
    for side, sign, lanes in (("p", -1, lanes_left), ("n", 1, lanes_right)):
        buses = arrays[side]
        tap_head = chains[side][RES["top"][1] - 1]["ends"][0]
        tap_x = um(tap_head.center().x)
        bus = buses["tap_" + side]
        canvas.box("met3", db.Box(min(bus.left, d.nm(tap_x - 0.5)), bus.bottom, max(bus.right, d.nm(tap_x + 0.5)), bus.top))
        router.add(c1, "tap_" + side, (tap_x, um(bus.center().y)))
        bus = buses["vcm_copy"]
        lane_x = lanes["vcm_copy"]
        reach = db.Box(min(bus.left, d.nm(lane_x)), bus.bottom, max(bus.right, d.nm(lane_x)), bus.top)
        canvas.box("met3", reach)
        router.add(c1, "vcm_copy", (lane_x, um(bus.center().y)))
        bus = buses["out_" + side]
        strap_x = sign * (edge_x - 0.75)
        canvas.box("met3", db.Box(min(bus.left, d.nm(strap_x)), bus.bottom, max(bus.right, d.nm(strap_x)), bus.top))
        bus = buses["vss"]
        inner = bus.right if sign < 0 else bus.left
        canvas.via(um(inner) + sign * 0.5, um(bus.center().y), "met1", "met3", 0.6, 0.6)
        canvas.wire("met1", [(um(inner) + sign * 0.5, um(bus.center().y)), (sign * spine, um(bus.center().y))], 1.0)

    # ------------------------------------------------------------------
    # Compensation and follower capacitors below the rows
    # ------------------------------------------------------------------
    units = [(CC_UNIT, "comp", "vss")] * CC_UNITS + [(FOL_CC, "vcm_copy", "fol_cz")]
    width = um(sample_fol["plate"].width()) + CC_UNITS * um(sample_cc["plate"].width()) + 1.2 * CC_UNITS
    levels = {"comp": ("top", 0), "vcm_copy": ("top", 1), "vss": ("bottom", 0), "fol_cz": ("bottom", 1)}
    caps = cap_row(canvas, kit, units, -width / 2, caps_plates, levels)
    router.add(c0, "comp", (-13.0, um(caps["comp"].center().y)))
    bus = caps["vcm_copy"]
    canvas.box("met3", db.Box(d.nm(14.5), bus.bottom, bus.right, bus.top))
    router.add(c0, "vcm_copy", (15.0, um(bus.center().y)))
    bus = caps["fol_cz"]
    riser = um(bus.right) + 2.0
    canvas.box("met3", db.Box(bus.left, bus.bottom, d.nm(riser + 0.5), bus.top))
    router.add(cb, "fol_cz", (riser, um(bus.center().y)))

    # ------------------------------------------------------------------
    # Lanes
    # ------------------------------------------------------------------
    router.lane("vcm_copy", lanes_left["vcm_copy"], [c0, c1, c2, c4])
    router.lane("vcm_copy", lanes_right["vcm_copy"], [c1])
    router.lane("fol_out", lanes_left["fol_out"], [c1, c2, c4])
    router.lane("fol_cz", lanes_left["fol_cz"], [cb, c1])
    router.lane("comp", lanes_left["comp"], [c0, c1])
    router.lane("vbn", lanes_left["vbn"], [cb, c0])
    router.lane("vcm", lanes_left["vcm"], [cb, c0])
    router.lane("tap_p", lanes_left["tap_p"], [c1, c2])
    router.lane("tap_n", lanes_right["tap_n"], [c1, c2])
    router.lane("fol_dio", lanes_right["fol_dio"], [c1, c4])
    router.lane("cm_ctrl", lanes_right["cm_ctrl"], [c1, c4])

    # ------------------------------------------------------------------
    # Supplies: vss spines on both sides, vdd rail over the PMOS row
    # ------------------------------------------------------------------
    rail_bottom = um(max(placed["frame"].top for placed in prow)) - 0.23
    canvas.rect("met1", -half, rail_bottom, half, top_edge)
    vdd_lane = lanes_right["vdd"]
    router.lane("vdd", vdd_lane, [c3])
    router.riser("vdd", vdd_lane, c3.y("vdd"), top_edge - 1.0)
    canvas.wire("met1", [(half - 0.5, top_edge - 1.0), (vdd_lane, top_edge - 1.0)], 1.0)
    canvas.via(vdd_lane, top_edge - 1.0, "met1", "met3", 0.6, 0.6)

    vss_bus = caps["vss"]
    for sign in (-1, 1):
        x = sign * spine
        canvas.wire("met1", [(x, caps_bottom + 0.5), (x, nv_y)], 1.0)
        canvas.via(x, um(vss_bus.center().y), "met1", "met3", 0.6, 0.6)
        for row in rows:
            frame = row[0]["frame"] if sign < 0 else row[-1]["frame"]
            edge = um(frame.left) + 0.1 if sign < 0 else um(frame.right) - 0.1
            canvas.wire("met1", [(x, um(frame.center().y)), (edge, um(frame.center().y))], 1.0)
        chain = chains["p" if sign < 0 else "n"]
        frame = chain[-1]["frame"]
        edge = um(frame.right) - 0.1 if sign < 0 else um(frame.left) + 0.1
        canvas.wire("met1", [(x, um(frame.center().y)), (edge, um(frame.center().y))], 1.0)

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    for side, sign in (("p", -1), ("n", 1)):
        strap_x = sign * (edge_x - 0.75)
        canvas.rect("met3", strap_x - 0.75, caps_bottom, strap_x + 0.75, top_edge)
        router.extend(c1, "out_" + side, strap_x)
        canvas.via(strap_x, c1.y("out_" + side), "met2", "met3", along="y")
    inside = edge_x - TRACK / 2
    router.extend(cb, "vbn", -inside)
    router.extend(cb, "vcm", -inside)
    router.extend(c4, "cm_ctrl", inside)
    router.draw()

    vbp_y = c4.y("cm_ctrl")
    canvas.wire("met2", [(-inside, vbp_y), (-inside + 2.0, vbp_y)], TRACK)
    boundary = db.Box(d.nm(-edge_x), d.nm(caps_bottom), d.nm(edge_x), d.nm(top_edge))
    canvas.box("boundary", boundary)
    mid = (caps_bottom + top_edge) / 2
    ports = [
        ("met3", -edge_x + 0.4, mid,             "out_p"),
        ("met3",  edge_x - 0.4, mid,             "out_n"),
        ("met2", -edge_x + 0.2, cb.y("vcm"),     "vcm"),
        ("met2", -edge_x + 0.2, cb.y("vbn"),     "vbn"),
        ("met2",  edge_x - 0.2, c4.y("cm_ctrl"), "cm_ctrl"),
        ("met2", -edge_x + 0.2, vbp_y,           "vbp"),
        ("met1",  0.0,          top_edge - 0.2,  "vdd"),
        ("met1", -spine,        caps_bottom + 0.2, "vss"),
    ]
    for layer, x, y, name in ports:
        canvas.port(layer, db.Box(d.nm(x) - 100, d.nm(y) - 100, d.nm(x) + 100, d.nm(y) + 100), name)

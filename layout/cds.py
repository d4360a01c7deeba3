# ----------------------------------------------------------------------
# cds.py  layout of gaucorr_cds, mirror-symmetric halves
# ----------------------------------------------------------------------
import klayout.db as db

import devices as d
from devices import um

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
# name            model            w      l      schematic
MOS = {
    "sample":    ("nfet_03v3_nvt",  4.0,   0.8),   # xn_shr, xn_shs
    "sample_d":  ("nfet_03v3_nvt",  2.0,   0.8),   # xnd_shr, xnd_shs
    "sample_p":  ("pfet_01v8_lvt",  7.0,   0.35),  # xp_shr, xp_shs
    "sample_pd": ("pfet_01v8_lvt",  3.5,   0.35),  # xpd_shr, xpd_shs
    "reset_n":   ("nfet_01v8_lvt",  4.0,   0.35),  # xn_rst
    "reset_p":   ("pfet_01v8_lvt",  8.0,   0.35),  # xp_rst
}
RESET_R = 69.0   # xr_rst, res_high_po_0p35
UNIT    = 6.92   # MIM unit, 100 fF

# Cf columns interleaved, the array its own mirror image with the sides exchanged
CF_COLUMNS = "pnpnpnpn"
CF_ROWS    = 4

# C_R and C_S, 3 units a column, C_R centred like C_S, top plates p n p n.
# A held node must couple alike to both nodes of the other capacitor, or
# the other one's swing reaches it differentially: vss columns part C_R from
# C_S, and the C_S buses lie next to the array, where the C_R stems cross
# both of them.
CRS_COLUMNS = [("vr_p", "vr_n"), ("vss", "vss"), ("vs_n", "vs_p"),
               ("vs_p", "vs_n"), ("vss", "vss"), ("vr_n", "vr_p")]
CRS_ROWS    = 3
CRS_ORDER   = {"top":    ["vs_n", "vs_p", "vss", "vr_p", "vr_n"],
               "bottom": ["vs_p", "vs_n", "vss", "vr_n", "vr_p"]}

# Common-mode hold above C_R and C_S, column for column like them, bottom
# plates on vss. The dummies of its top row carry the held nodes, so a vss
# bus lies next to them; the C_S buses follow, crossed alike by the hold's
# C_R stems, then a spare vss bus ("shield") parts them from the C_R buses.
HOLD_COLUMNS = [("vr_p", "vss"), ("vss", "vss"), ("vs_p", "vss"),
                ("vs_n", "vss"), ("vss", "vss"), ("vr_n", "vss")]
HOLD_ROWS    = 3
HOLD_ORDER   = {"top": ["vss", "vs_p", "vs_n", "shield", "vr_n", "vr_p"]}

# gate nets, axis outward: C_S dummy, C_S gate, C_R gate, C_R dummy, reset
# gate. The two gates turn their output strips to each other, so the output
# leaves between them, away from the held strips, and C_R's track runs
# outward without passing C_S's strips.
N_GATES = ["shs_b", "shs",   "shr",   "shr_b", "ctia_rst"]
P_GATES = ["shs",   "shs_b", "shr_b", "shr",   "ctia_rst_b"]

# phase lines: the x of the pair of risers from the n channel to the p
# channel, one each side of the axis, and of the port at the bottom edge,
# under one of the risers
RISER_X = {"shr": 0.5, "shr_b": 1.5, "shs": 2.5, "shs_b": 3.5}
PORT_X  = {"ctia_rst": 2.5, "shr": 0.5, "shr_b": -1.5, "shs": -0.5, "shs_b": 1.5, "ctia_rst_b": -2.5}

# The reset PMOS gate has a small driver and is held while shs_b falls:
# ctia_rst_b rises on met4 outside the phase risers, over a vss strip on
# met3 that screens it from the phase tracks it crosses, and it has no
# track in the n channel.
RESET_X  = 6.5          # ctia_rst_b risers
RESET_W  = 0.4          # their met4 width
STRIP    = (4.3, 8.4)   # vss strip under them, met3, from and to
JOG_Y    = 0.6          # ctia_rst_b from its port out to the left riser

# The reset gates stand well apart from C_R's dummies: the summing node's
# strips beside a held strip coupled more than all its crossings did.
APART    = 8.0          # reset gates outward of the sample row
OVERHANG = 2.0          # track screens either side of the side lines

# routing
TRACK  = 0.4   # met2 track width
PITCH  = 1.0   # track pitch
STUB   = 0.3   # met3 stub width, for strips 0.64 um apart
LINE   = 0.4   # met3 phase line width
RISER  = 1.0   # met4 side line width
JUMPER = 0.3   # met2 under side lines
RAIL   = 0.8   # met1 supply line width
MARGIN = 1.2   # channel edge to row
AXIS   = 8.6   # axis to the first ring of a half row
SIDE   = 2.0   # side line pitch
EDGE   = 0.4   # port box depth at the cell edge


# ----------------------------------------------------------------------
# Routing helpers
# ----------------------------------------------------------------------
class Channel:
    """Horizontal met2 tracks between two rows, bottom up in the order given."""

    def __init__(self, canvas, bottom, names):
        self.canvas = canvas
        self.bottom = bottom
        self.names = names
        self.top = bottom + 2 * MARGIN + (len(names) - 1) * PITCH
        self.landed = {name: [] for name in names}

    def y(self, name):
        return self.bottom + MARGIN + self.names.index(name) * PITCH

    def track(self, name, xs):
        level = self.y(name)
        self.canvas.wire("met2", [(min(xs), level), (max(xs), level)], TRACK)

    def stub(self, name, x, y):
        """A met3 stub from a lifted point to the track, with its via unless one stands within reach."""
        level = self.y(name)
        self.canvas.wire("met3", [(x, y), (x, level)], STUB)
        if all(abs(x - other) > 0.45 for other in self.landed[name]):
            self.canvas.via(x, level, "met2", "met3", along="y")
            self.landed[name].append(x)

    def land(self, name, x):
        """A via stack from the track up to a met4 side line at x."""
        self.canvas.via(x, self.y(name), "met2", "met4", along="x")


def lift(canvas, placed, indices, y):
    """Source or drain strips strapped on met2 at y (device-relative) and lifted to met3 at the strap's middle."""
    bar = d.strap(canvas, placed, indices, y)
    x, level = um(bar.center().x), um(bar.center().y)
    canvas.via(x, level, "met2", "met3", along="y")
    return x, level


def strap_height(placed, sign):
    """The strap height on a strip, clear of the gate pads at that end."""
    half = um(placed["sd"][0].height()) / 2
    return sign * max(0.0, half - 0.35)


def gate_up(canvas, placed, end):
    bar = d.gate_bar(canvas, placed, end, up_to="met3")
    return um(bar.center().x), um(bar.center().y)


def half_row(canvas, devices, y, side):
    """Devices outward from the axis on one side (+1 right, -1 left), rings joined; the left ones mirrored."""
    if side > 0:
        return d.row(canvas, devices, AXIS, y)
    width = sum(device.cell.bbox().width() for device in devices) + d.nm(0.4) * (len(devices) - 1)
    placed = d.row(canvas, list(reversed(devices)), -AXIS - um(width), y, mirrors=[True] * len(devices))
    return list(reversed(placed))


def beside(canvas, device, neighbour, y, side, gap):
    """One device outward of a row's last ring, gap um apart, its met1 frame bridged to that ring."""
    outline = device.cell.bbox()
    ring = neighbour.trans * neighbour.device.cell.bbox()
    if side > 0:
        x = um(ring.right) + gap - um(outline.left)
    else:
        x = um(ring.left) - gap + um(outline.left)
    placed = d.place(canvas, device, x, y, mirror=side < 0)
    one, two = sorted([neighbour["frame"], placed["frame"]], key=lambda box: box.left)
    canvas.box("met1", db.Box(one.right - d.nm(0.1), d.nm(y - 0.5), two.left + d.nm(0.1), d.nm(y + 0.5)))
    return placed


def array(canvas, kit, name, columns, rows, bottom, mirror_left=False, order=None):
    """A MIM array in a subcell centred on the axis with its lowest bus at bottom um.

    Returns {(net, "top" or "bottom"): met3 bus} and the outline.
    """
    cell = canvas.layout.create_cell(canvas.cell.name + "_" + name)
    sides = {}
    d.mim_array(d.Canvas(canvas.layout, cell), kit, UNIT, columns, rows, 0, 0, sides=sides,
                mirror_left=mirror_left, order=order)
    outline = cell.bbox()
    move = db.Trans(-d.snap(outline.center().x), d.nm(bottom) - outline.bottom)
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), move))
    return {key: move * box for key, box in sides.items()}, move * outline


def extend(canvas, bus, x):
    """A met3 bus carried sideways to a met4 side line at x um, with via3 cuts under the line."""
    left, right = d.nm(x - RISER / 2), d.nm(x + RISER / 2)
    canvas.box("met3", db.Box(min(bus.left, left), bus.bottom, max(bus.right, right), bus.top))
    canvas.cuts("met3", db.Box(left, bus.bottom, right, bus.top))


def jump(canvas, bus, x, under):
    """A met3 bus carried to a met4 side line at x um like extend(), on a narrow met2 jumper under the lines at under."""
    sign = 1 if x > 0 else -1
    y = um(bus.center().y)
    edge = um(bus.right) if sign > 0 else um(bus.left)
    near = min(abs(line) for line in under) - RISER / 2 - 0.6
    far = max(abs(line) for line in under) + RISER / 2 + 0.6
    canvas.rect("met3", edge, um(bus.bottom), sign * near, um(bus.top))
    canvas.rect("met3", sign * far, um(bus.bottom), x + sign * RISER / 2, um(bus.top))
    canvas.cuts("met3", db.Box(d.nm(x - RISER / 2), bus.bottom, d.nm(x + RISER / 2), bus.top))
    for end in (near - 0.25, far + 0.25):
        canvas.via(sign * end, y, "met2", "met3", along="x")
    canvas.wire("met2", [(sign * (near - 0.25), y), (sign * (far + 0.25), y)], JUMPER)


def jump_end(canvas, bus, side, line):
    """A met3 bus carried to the inner edge of a side line at line um, with the pad of a jump() there."""
    near = line - RISER / 2 - 0.6
    edge = um(bus.right) if side > 0 else um(bus.left)
    canvas.rect("met3", edge, um(bus.bottom), side * (line - RISER / 2), um(bus.top))
    canvas.via(side * (near - 0.25), um(bus.center().y), "met2", "met3", along="x")


def screen(canvas, side, near, far, y0, y1, ties, reach=RISER / 2 + 0.15):
    """A met3 vss plate over the side lines from near to far um, reach um past their axes, via3 up to the vss lines at ties."""
    canvas.rect("met3", side * (near - reach), y0, side * (far + reach), y1)
    for x in ties:
        canvas.cuts("met3", db.Box(d.nm(side * x - RISER / 2), d.nm(y0), d.nm(side * x + RISER / 2), d.nm(y1)))


def to_rail(canvas, bus, x):
    """A met3 bus carried sideways to a met1 supply line at x um, with a via stack on it."""
    half = d.nm(RAIL / 2)
    canvas.box("met3", db.Box(min(bus.left, d.nm(x) - half), bus.bottom, max(bus.right, d.nm(x) + half), bus.top))
    canvas.via(x, um(bus.center().y), "met1", "met3", RAIL - 0.3, um(bus.height()) - 0.3)


def edge_line(canvas, layer, x, y0, y1, width):
    """A vertical line from y0 to y1 um that ends flush, for lines that end on the cell edge."""
    return canvas.rect(layer, x - width / 2, y0, x + width / 2, y1)


def port(canvas, layer, x, y, width, text, inward):
    """A port over the last EDGE um of a vertical line that ends on the cell edge at y."""
    box = canvas.rect(layer, x - width / 2, y, x + width / 2, y + inward * EDGE)
    canvas.port(layer, box, text)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    mos = {name: kit.mos(model, w, l) for name, (model, w, l) in MOS.items()}
    resistor = kit.resistor(RESET_R)

    def height(name):
        return um(mos[name].cell.bbox().height())

    # ------------------------------------------------------------------
    # Gate rows and channels, bottom up
    # ------------------------------------------------------------------
    # ctia_rst lowest, so that only the phase ports cross it, and a vss
    # track between it and the phases
    ch_n = Channel(canvas, 0.0, ["ctia_rst", "gnd", "shs_b", "shs", "shr_b", "shr"])
    n_y = ch_n.top + height("reset_n") / 2

    # The summing node and the reset midpoint nearest the rows, where only
    # their own stubs reach them; vss tracks part them from C_R, C_R from
    # C_S and C_S from the output, in the middle on one track for both rows.
    signals = ["sum", "mid", "gnd2", "vr", "gnd", "vs", "gnd3"]
    ch_s = Channel(canvas, n_y + height("reset_n") / 2,
                   ["lo." + net for net in signals] + ["ctia"] + ["hi." + net for net in reversed(signals)])
    p_y = ch_s.top + height("reset_p") / 2
    ch_p = Channel(canvas, p_y + height("reset_p") / 2, ["shr", "shr_b", "shs", "shs_b", "gnd", "ctia_rst_b"])

    n_row, p_row = {}, {}
    for side in (1, -1):
        devices = [mos["sample_d"], mos["sample"], mos["sample"], mos["sample_d"]]
        placed = half_row(canvas, devices, n_y, side)
        thick = placed[0].trans * placed[0].device.cell.bbox()
        for other in placed[1:]:
            thick += other.trans * other.device.cell.bbox()
        canvas.box("hvi", thick)  # hvi.2a: one thick-oxide region over the native gates, 0.4 um apart
        placed.append(beside(canvas, mos["reset_n"], placed[-1], n_y, side, APART))
        n_row[side] = placed
        devices = [mos["sample_pd"], mos["sample_p"], mos["sample_p"], mos["sample_pd"]]
        placed = half_row(canvas, devices, p_y, side)
        placed.append(beside(canvas, mos["reset_p"], placed[-1], p_y, side, APART))
        p_row[side] = placed

    # ------------------------------------------------------------------
    # Gates down to the n channel and up to the p channel
    # ------------------------------------------------------------------
    phase = {name: [] for name in PORT_X}
    for side in (1, -1):
        for placed, net in zip(n_row[side], N_GATES):
            x, y = gate_up(canvas, placed, "bottom")
            ch_n.stub(net, x, y)
            phase[net].append((ch_n, x))
        for placed, net in zip(p_row[side], P_GATES):
            x, y = gate_up(canvas, placed, "top")
            ch_p.stub(net, x, y)
            phase[net].append((ch_p, x))

    # The two halves' held nodes see the same phase lines: a line leaves
    # the n channel upwards as a pair of risers mirrored about the axis.
    for net, x in RISER_X.items():
        for sign in (1, -1):
            canvas.wire("met3", [(sign * x, ch_n.y(net)), (sign * x, ch_p.y(net))], LINE)
            for channel in (ch_n, ch_p):
                canvas.via(sign * x, channel.y(net), "met2", "met3", along="y")
                phase[net].append((channel, sign * x))
    for net, x in PORT_X.items():
        if net == "ctia_rst_b":
            continue
        edge_line(canvas, "met3", x, 0.0, ch_n.y(net), LINE)
        canvas.via(x, ch_n.y(net), "met2", "met3", along="y")
        phase[net].append((ch_n, x))

    # ctia_rst_b: port out to the left riser, risers on met4 over the vss strips
    x = PORT_X["ctia_rst_b"]
    edge_line(canvas, "met3", x, 0.0, JOG_Y + LINE / 2, LINE)
    canvas.wire("met3", [(x, JOG_Y), (-RESET_X, JOG_Y)], LINE)
    canvas.rect("met3", -RESET_X - 0.3, JOG_Y - 0.3, -RESET_X + 0.3, JOG_Y + 0.3)
    canvas.cuts("met3", db.Box(d.nm(-RESET_X - 0.3), d.nm(JOG_Y - 0.3), d.nm(-RESET_X + 0.3), d.nm(JOG_Y + 0.3)))
    strip_bottom = JOG_Y + 0.3 + 0.5
    strip_top = ch_p.y("gnd") + 0.35
    for sign in (1, -1):
        x = sign * RESET_X
        canvas.rect("met4", x - RESET_W / 2, JOG_Y - 0.3, x + RESET_W / 2, ch_p.y("ctia_rst_b"))
        canvas.via(x, ch_p.y("ctia_rst_b"), "met2", "met4", along="x")
        phase["ctia_rst_b"].append((ch_p, x))
        canvas.rect("met3", sign * STRIP[0], strip_bottom, sign * STRIP[1], strip_top)
        for channel in (ch_n, ch_p):
            canvas.via(x, channel.y("gnd"), "met2", "met3", along="x")

    for net, taps in phase.items():
        for channel in (ch_n, ch_p):
            xs = [x for ch, x in taps if ch is channel]
            if xs:
                channel.track(net, xs)
    for channel in (ch_n, ch_p):
        span = max(abs(x) for taps in phase.values() for ch, x in taps if ch is channel)
        channel.track("gnd", [-span, span])

    # ------------------------------------------------------------------
    # Strips to the signal channel: n row below it, p row above it
    # ------------------------------------------------------------------
    reach = {}  # (track, side) -> xs
    for side in (1, -1):
        inner, outer = (0, 1) if side > 0 else (1, 0)
        for group, placed_row, sign in (("lo.", n_row[side], 1), ("hi.", p_row[side], -1)):
            sample_dummy, sample, main, main_dummy, reset = placed_row
            points = []
            for placed, index, track in ((sample, inner, group + "vs"), (main, outer, group + "vr"),
                                         (reset, inner, group + "sum"), (reset, outer, group + "mid")):
                points.append((track,) + lift(canvas, placed, [index], strap_height(placed, sign)))
            for placed, net in ((main_dummy, "vr"), (sample_dummy, "vs")):
                points.append((group + net,) + lift(canvas, placed, [0, 1], strap_height(placed, sign)))

            # output strips of the two gates on one met2 bar, lifted between the rings
            height_here = strap_height(main, sign)
            y = um(main.trans.disp.y) + height_here
            one, two = d.strap(canvas, sample, [outer], height_here), d.strap(canvas, main, [inner], height_here)
            canvas.box("met2", one + two)
            x = um(one.center().x + two.center().x) / 2
            canvas.via(x, y, "met2", "met3", along="y")
            points.append(("ctia", x, y))

            for track, x, y in points:
                ch_s.stub(track, x, y)
                reach.setdefault((track, side), []).append(x)

    # ------------------------------------------------------------------
    # Sample capacitors above the p channel, hold, then Cf above them
    # ------------------------------------------------------------------
    # every array is its own mirror image with the sides exchanged, so
    # plate-to-plate and plate-to-ground parasitics match between the sides
    crs_buses, crs_box = array(canvas, kit, "crs", CRS_COLUMNS, CRS_ROWS, ch_p.top + 1.0, mirror_left=True,
                               order=CRS_ORDER)
    hold_buses, hold_box = array(canvas, kit, "hold", HOLD_COLUMNS, HOLD_ROWS, um(crs_box.top) + 2.0,
                                 mirror_left=True, order=HOLD_ORDER)
    cf_columns = [("sum_" + s, "ctia_" + s) for s in CF_COLUMNS]
    cf_buses, cf_box = array(canvas, kit, "cf", cf_columns, CF_ROWS, um(hold_box.top) + 2.0, mirror_left=True)

    # side lines, right side; the left mirrors them
    x_vs = um(crs_box.right) + 1.5 + RISER / 2
    x_shield = x_vs + SIDE
    x_vr = x_shield + SIDE
    x_guard = x_vr + SIDE
    x_res = um(cf_box.right) + 1.5 + um(resistor.cell.bbox().width()) / 2
    x_mid = x_res + 2.5
    x_ctia = x_mid + SIDE
    x_sum = x_ctia + SIDE
    x_vss = x_sum + SIDE
    cell_half = x_vss + RAIL / 2 + 0.5

    res_y = um(cf_box.center().y)
    resistors = {1: d.place(canvas, resistor, x_res, res_y), -1: d.place(canvas, resistor, -x_res, res_y)}
    top = max(um(cf_box.top), um(resistors[1]["frame"].top)) + 2.0

    # ------------------------------------------------------------------
    # Signal tracks and side lines
    # ------------------------------------------------------------------
    for side in (1, -1):
        s = "n" if side > 0 else "p"
        lines = {"vr": x_vr, "vs": x_vs, "mid": x_mid, "ctia": x_ctia, "sum": x_sum}
        for net, x in lines.items():
            for track in ([net] if net == "ctia" else ["lo." + net, "hi." + net]):
                ch_s.track(track, reach[(track, side)] + [side * x])
                ch_s.land(track, side * x)
        for track in (name for name in ch_s.names if "gnd" in name):
            ch_s.track(track, [side * RESET_X, side * x_vss])
            canvas.via(side * x_vss, ch_s.y(track), "met1", "met2", along="x")
            canvas.via(side * RESET_X, ch_s.y(track), "met2", "met3", along="x")

        # vss on met3 between the held lines and the tracks that pass under
        # them: the summing node, reset midpoint and output under both, C_R's
        # tracks under C_S's line
        for low, high, far, below, above in (("lo.sum", "lo.mid", x_guard, 1.0, 0.6),
                                             ("hi.mid", "hi.sum", x_guard, 0.6, 1.0),
                                             ("ctia",   "ctia",   x_guard, 0.6, 0.6),
                                             ("lo.vr",  "lo.vr",  x_shield, 0.4, 0.4),
                                             ("hi.vr",  "hi.vr",  x_shield, 0.4, 0.4)):
            ties = [x for x in (x_shield, x_guard) if x <= far]
            overhang = OVERHANG if far == x_guard else RISER / 2 + 0.15
            screen(canvas, side, x_vs, far, ch_s.y(low) - below, ch_s.y(high) + above, ties, overhang)

        # sample capacitor buses to their lines, which run down to the bottom
        # edge with vss lines either side of C_R's. C_R's buses pass under
        # C_S's line on met2, below a vss plate on met3. C_S's line
        # and its vss neighbour end under the hold's C_R buses, which reach
        # their line on met3 over those ends.
        for net, x in (("vr", x_vr), ("vs", x_vs), ("vss", x_shield)):
            name = net if net == "vss" else net + "_" + s
            for buses in (crs_buses, hold_buses):
                for (bus_net, _), bus in buses.items():
                    if bus_net != name:
                        continue
                    if net == "vr" and buses is crs_buses:
                        jump(canvas, bus, side * x, [x_vs, x_shield])
                        screen(canvas, side, x_vs, x_shield, um(bus.bottom), um(bus.top), [x_shield])
                    else:
                        extend(canvas, bus, side * x)

        # The other side's C_R buses run on to the edge of C_S's line. That
        # matches what this side's C_R adds to the line through its jumpers,
        # tracks and stubs, so that a step of C_S kicks both reset levels alike.
        other = "vr_" + ("p" if s == "n" else "n")
        for (bus_net, _), bus in crs_buses.items():
            if bus_net == other:
                jump_end(canvas, bus, side, x_vs)
        extend(canvas, hold_buses["shield", "top"], side * x_shield)
        ends = {x_vs:     max(hold_buses[net, "top"].top for net in ("vs_p", "vs_n")),
                x_shield: hold_buses["shield", "top"].top,
                x_vr:     hold_box.top,
                x_guard:  hold_box.top}
        for x, end in ends.items():
            edge_line(canvas, "met4", side * x, 0.0, um(end), RISER)
        for x in (x_shield, x_guard):
            for buses in (crs_buses, hold_buses):
                extend(canvas, buses["dummy", "bottom"], side * x)

        # reset resistor: bottom head on rst_mid, top head on ctia
        low, high = resistors[side]["ends"]
        for head, line in ((low, x_mid), (high, x_ctia)):
            hx, hy = um(head.center().x), um(head.center().y)
            canvas.via(hx, hy, "met1", "met4", height=1.2, along="y")
            canvas.wire("met4", [(hx, hy), (side * line, hy)], RISER)
        mid_top = um(low.center().y)
        canvas.wire("met4", [(side * x_mid, ch_s.y("lo.mid")), (side * x_mid, mid_top)], RISER)

        # output and summing node from the signal channel to the top edge
        extend(canvas, cf_buses["ctia_" + s, "bottom"], side * x_ctia)
        extend(canvas, cf_buses["sum_" + s, "top"], side * x_sum)
        for track, x in (("ctia", x_ctia), ("lo.sum", x_sum)):
            edge_line(canvas, "met4", side * x, ch_s.y(track) - RISER / 2, top, RISER)

        # vss line: n row, dummy buses and resistor ring
        edge_line(canvas, "met1", side * x_vss, 0.0, res_y + 0.5, RAIL)
        for frame, y in ((n_row[side][-1]["frame"], n_y), (resistors[side]["frame"], res_y)):
            edge = um(frame.right if side > 0 else frame.left)
            canvas.rect("met1", edge - side * 0.1, y - 0.5, side * x_vss, y + 0.5)
        for buses in (crs_buses, hold_buses):
            for key in (("dummy", "bottom"), ("vss", "bottom")):
                to_rail(canvas, buses[key], side * x_vss)
        to_rail(canvas, cf_buses["dummy", "bottom"], side * x_vss)

    # ------------------------------------------------------------------
    # vdd: p row halves joined across the axis, down to the bottom edge
    # ------------------------------------------------------------------
    left, right = p_row[-1][0]["frame"], p_row[1][0]["frame"]
    canvas.box("met1", db.Box(left.right - d.nm(0.1), d.nm(p_y - 0.5), right.left + d.nm(0.1), d.nm(p_y + 0.5)))
    edge_line(canvas, "met1", 0.0, 0.0, p_y, RAIL)

    # ------------------------------------------------------------------
    # Ports: amplifier side on top, drivers and readout below
    # ------------------------------------------------------------------
    for side, s in ((-1, "p"), (1, "n")):
        port(canvas, "met4", side * x_ctia, top, RISER, "ctia_" + s, -1)
        port(canvas, "met4", side * x_sum,  top, RISER, "sum_" + s, -1)
        port(canvas, "met4", side * x_vr,   0.0, RISER, "vr_" + s, 1)
        port(canvas, "met4", side * x_vs,   0.0, RISER, "vs_" + s, 1)
    for net, x in PORT_X.items():
        port(canvas, "met3", x, 0.0, LINE, net, 1)
    port(canvas, "met1", 0.0,    0.0, RAIL, "vdd", 1)
    port(canvas, "met1", -x_vss, 0.0, RAIL, "vss", 1)
    canvas.rect("boundary", -cell_half, 0.0, cell_half, top)

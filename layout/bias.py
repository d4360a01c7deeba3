# ----------------------------------------------------------------------
# bias.py  layout of gaucorr_bias, interleaved vcm divider
# ----------------------------------------------------------------------
import klayout.db as db

import devices as d
from devices import um
from cmfb import Channel, Router, cap_row, diode, gate, head, height, lift, sd, to_ring, STUB

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
# name          model            w    l    schematic
MOS = {
    "nmos":     ("nfet_01v8",      8,   1),    # xmn_ref, xmn_cas, copies and their cascodes
    "pmos_ref": ("pfet_01v8",     16,   1),    # xmp_ref
    "pmos_cas": ("pfet_01v8_lvt",  8,   1),    # xmp_cas, xmp_rep
}

# resistor l in um
SHIFT_N = 29.3   # xrn_shift
SHIFT_P = 24.3   # xrp_shift
UNIT    = 79.3   # xrtop_*, xrbot_*

CAP    = 22      # every MIM unit, w = l
TOP    = 12      # divider units above vcm
BOTTOM = 13      # divider units below vcm

# ----------------------------------------------------------------------
# Floor plan, um from the lower left corner
# ----------------------------------------------------------------------
# vbn, vbp and vcm leave on the left edge, which faces the core. The bias
# devices and their bypass capacitors share the bottom band, the divider
# and the vcm filter column the top one, with vcm's own track along the
# top edge between vss lines. vdd rises on the right, vss on the left.
VSS_X   = 1.0    # vss spine on met1
ROWS_X  = 3.0    # devices and the vcm column
GAP     = 0.4    # ring to ring
BAR     = 1.0    # vss bar along the bottom edge
TRACK   = 0.4    # met2 track width
PLATE   = 1.8    # unrelated met3 to a bottom plate, over capm.2b_a


def divider_heads():
    """Bottom and top head nets of the 25 divider units, left to right.

    The bottom string takes the even places and the top string the odd
    ones, running right to left, so both strings meet at vcm in the two
    leftmost units. Each string turns at alternate ends.
    """
    units = {}
    for i in range(BOTTOM):
        first = f"bot{i}" if i else "vcm"
        second = f"bot{i + 1}" if i < BOTTOM - 1 else "vss"
        units[2 * i] = (first, second, i)
    for j in range(TOP):
        first = f"top{j}" if j else "vdd"
        second = f"top{j + 1}" if j < TOP - 1 else "vcm"
        units[2 * (TOP - 1 - j) + 1] = (first, second, j)
    heads = []
    for place in range(TOP + BOTTOM):
        first, second, index = units[place]
        heads.append((second, first) if index % 2 == 0 else (first, second))
    return heads


def flipped_caps(canvas, kit, name, units, levels, x, bottom):
    """A cap_row drawn upside down, so its top-plate buses lie below the plates."""
    cell = canvas.layout.create_cell(canvas.cell.name + "_" + name)
    buses = cap_row(d.Canvas(canvas.layout, cell), kit, units, 0.0, 0.0, levels)
    outline = cell.bbox()
    move = db.Trans(db.Trans.M0, d.nm(x), d.nm(bottom) + outline.top)
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), move))
    return {net: move * box for net, box in buses.items()}, move * outline


def stretch(canvas, bus, x):
    """A met3 bus carried sideways to x um."""
    return canvas.box("met3", db.Box(min(bus.left, d.nm(x)), bus.bottom, max(bus.right, d.nm(x)), bus.top))


def head_to_ring(canvas, placed, end):
    """A resistor head joined to its own guard ring on met1."""
    box, frame = placed["ends"][end], placed["frame"]
    if end == 0:
        canvas.box("met1", db.Box(box.left, frame.bottom, box.right, box.top))
    else:
        canvas.box("met1", db.Box(box.left, box.bottom, box.right, frame.top))


def cap_column(canvas, kit, count, x, y):
    """MIM units stacked upwards from (x, y) um, plates and top plates joined as in mim_array."""
    device = kit.mim(CAP, CAP)
    placed, bottom = [], d.nm(y)
    for _ in range(count):
        origin = (d.nm(x) - device["plate"].left, bottom - device["plate"].bottom)
        placed.append(d.place(canvas, device, um(origin[0]), um(origin[1])))
        bottom = placed[-1]["plate"].top + d.nm(1.6)
    for low, high in zip(placed, placed[1:]):
        canvas.box("met3", db.Box(low["plate"].left, low["plate"].top, low["plate"].right, high["plate"].bottom))
        canvas.box("met4", db.Box(low["bottom"].left, low["bottom"].top, low["bottom"].right, high["bottom"].bottom))
        canvas.box("met4", db.Box(low["top"].left + d.nm(1.0), low["top"].top, low["top"].right - d.nm(1.0), high["top"].bottom))
    return placed


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    nmos = kit.mos(*MOS["nmos"])
    pmos_ref = kit.mos(*MOS["pmos_ref"])
    pmos_cas = kit.mos(*MOS["pmos_cas"])
    shift_n, shift_p, unit = kit.resistor(SHIFT_N), kit.resistor(SHIFT_P), kit.resistor(UNIT)
    quarter_n = MOS["nmos"][1] / 4
    router = Router(canvas)

    # ------------------------------------------------------------------
    # Vertical plan of the bias devices, bottom up
    # ------------------------------------------------------------------
    c0 = Channel(BAR, ["vbn"])
    copy_y = c0.top + height([nmos]) / 2
    cascode_y = copy_y + height([nmos]) + GAP
    c1 = Channel(cascode_y + height([nmos]) / 2, ["vbp", "vcp", "iref"])
    p_devices = [pmos_ref, pmos_ref, pmos_cas, pmos_cas, pmos_cas, pmos_cas]
    p_y = c1.top + height(p_devices) / 2
    c2 = Channel(p_y + height(p_devices) / 2, ["vdd", "pref", "prep"])

    # ------------------------------------------------------------------
    # NMOS columns: copy below, its cascode above
    # ------------------------------------------------------------------
    # pcopy, ref and rcopy share the vbn gate line, the reference in the
    # middle between its two copies, each with its cascode straight above.
    copies = d.row(canvas, [nmos] * 5, ROWS_X, copy_y, gap=GAP)
    cascodes = d.row(canvas, [nmos] * 5, ROWS_X, cascode_y, gap=GAP)
    for placed in (copies[0], copies[-1], cascodes[0], cascodes[-1]):
        d.tie(canvas, placed)
    for low, high in ((copies[0], cascodes[0]), (copies[-1], cascodes[-1])):
        middle = low["frame"].center().x
        canvas.box("met1", db.Box(middle - d.nm(0.5), low["frame"].top - d.nm(0.1),
                                  middle + d.nm(0.5), high["frame"].bottom + d.nm(0.1)))
        canvas.box("met1", db.Box(middle - d.nm(0.5), 0, middle + d.nm(0.5), low["frame"].bottom + d.nm(0.1)))
    for copy, cascode, drain_net in zip(copies[1:-1], cascodes[1:-1], ["vbp", "vbn", "vcp"]):
        router.add(c0, "vbn", gate(canvas, copy, "bottom"))
        to_ring(canvas, copy, 0)
        low = sd(canvas, copy, 1, quarter_n)
        high = sd(canvas, cascode, 1, -quarter_n)
        canvas.wire("met3", [low, high], STUB)
        router.verticals.append(("n" + drain_net, low[0], low[1], high[1]))
        router.add(c1, "iref", gate(canvas, cascode, "top"))
        drain = sd(canvas, cascode, 0, quarter_n)
        router.add(c0 if drain_net == "vbn" else c1, drain_net, drain)

    # ------------------------------------------------------------------
    # PMOS row: d ref d cas rep d
    # ------------------------------------------------------------------
    # The row sits 1 um right of the NMOS columns so that the stubs coming
    # down to c1 clear those coming up from the cascodes by a full pitch.
    prow = d.row(canvas, p_devices, ROWS_X + 1.0, p_y, gap=GAP)
    spare_ref, ref, spare_left, cas, rep, spare_right = prow
    for placed in (spare_ref, spare_left, spare_right):
        d.tie(canvas, placed)
    quarter_ref, quarter_cas = MOS["pmos_ref"][1] / 4, MOS["pmos_cas"][1] / 4
    to_ring(canvas, ref, 0)
    router.add(c1, "vbp", gate(canvas, ref, "bottom"))
    router.add(c2, "pref", sd(canvas, ref, 1, quarter_ref))
    router.add(c1, "vcp", gate(canvas, cas, "bottom"))
    router.add(c1, "vbp", sd(canvas, cas, 0, -quarter_cas))
    router.add(c2, "pref", sd(canvas, cas, 1, quarter_cas))
    diode(canvas, rep, 0, "bottom")
    router.add(c1, "vcp", sd(canvas, rep, 0, -quarter_cas))
    router.add(c2, "prep", sd(canvas, rep, 1, quarter_cas))
    spare_x = um(spare_ref.trans.disp.x)
    router.add(c2, "vdd", lift(canvas, spare_x, p_y + quarter_ref))

    # ------------------------------------------------------------------
    # Shift resistors beside the rows
    # ------------------------------------------------------------------
    right = max(um(prow[-1]["tap"].right), um(copies[-1]["tap"].right))
    iref_x = um(copies[-1]["tap"].right) + 1.2
    rn_x = right + 1.5 + um(shift_n.cell.bbox().width()) / 2
    rn_y = um(-shift_n["ends"][0].bottom) + c0.y("vbn") - 0.3
    rn = d.place(canvas, shift_n, rn_x, rn_y)
    rp_x = rn_x + um(shift_n.cell.bbox().width()) / 2 + GAP + um(shift_p.cell.bbox().width()) / 2
    rp_y = c2.bottom - 0.5 - um(shift_p["ends"][1].top)
    rp = d.place(canvas, shift_p, rp_x, rp_y)
    d.bridge(canvas, rn, rp)
    low, high = rn["ends"]
    router.add(c0, "vbn", lift(canvas, um(low.center().x), c0.y("vbn")))
    router.add(c1, "iref", lift(canvas, *head(high)))
    router.add(c1, "iref", (iref_x, STUB / 2))
    rp_low, rp_high = rp["ends"]
    router.add(c2, "prep", lift(canvas, *head(rp_high)))
    bias_right = um(rp["tap"].right)

    # ------------------------------------------------------------------
    # Bypass capacitors beside the shift resistors
    # ------------------------------------------------------------------
    # cbn below with vss at the bottom edge, cbp flipped above it, so the
    # two bias buses meet in the middle and vdd lies on top.
    vbp_x = bias_right + 1.0
    vbn_x = vbp_x + 1.2
    bypass_x = vbn_x + PLATE
    lower = cap_row(canvas, kit, [(CAP, "vbn", "vss")] * 2, bypass_x, BAR + 1.5,
                    {"vbn": ("top", 0), "vss": ("bottom", 0)})
    upper, upper_box = flipped_caps(canvas, kit, "bypass", [(CAP, "vbp", "vdd")] * 2,
                                    {"vbp": ("top", 0), "vdd": ("bottom", 0)}, bypass_x, um(lower["vbn"].top) + 1.0)
    plates_right = max(box.right for box in list(lower.values()) + list(upper.values()))
    stretch(canvas, lower["vbn"], vbn_x - STUB / 2)
    router.add(c0, "vbn", (vbn_x, um(lower["vbn"].center().y)))
    stretch(canvas, upper["vbp"], vbp_x - STUB / 2)
    router.add(c1, "vbp", (vbp_x, um(upper["vbp"].center().y)))

    # ------------------------------------------------------------------
    # Divider: d B T B T ... T B d
    # ------------------------------------------------------------------
    heads = divider_heads()
    bottom_nets = list(dict.fromkeys(low for low, _ in heads if low != "vss"))
    top_nets = list(dict.fromkeys(high for _, high in heads if high not in ("vcm", "vdd")))
    under = Channel(max(um(upper_box.top), c2.top) + 1.0,
                  [tuple(net for net in bottom_nets if net.startswith("bot")),
                   tuple(net for net in bottom_nets if net.startswith("top"))])
    divider_y = under.top + height([unit]) / 2
    column_right = ROWS_X + um(kit.mim(CAP, CAP)["plate"].width())
    units_row = d.row(canvas, [unit] * (TOP + BOTTOM + 2), column_right + 2.0, divider_y, gap=GAP)
    over = Channel(divider_y + height([unit]) / 2,
                  ["vcm", "vss",
                   tuple(net for net in top_nets if net.startswith("top")),
                   tuple(net for net in top_nets if net.startswith("bot")),
                   "vdd"])
    for placed in (units_row[0], units_row[-1]):
        d.tie(canvas, placed)
    for placed, (low, high) in zip(units_row[1:-1], heads):
        for end, net, channel in ((0, low, under), (1, high, over)):
            if net == "vss":
                head_to_ring(canvas, placed, end)
            else:
                router.add(channel, net, lift(canvas, *head(placed["ends"][end])))
    frame = units_row[0]["frame"]
    canvas.wire("met1", [(VSS_X, divider_y), (um(frame.left) + 0.1, divider_y)], 1.0)
    vdd_x = max(um(units_row[-1]["tap"].right), um(plates_right) + PLATE) + 1.0
    edge_x = vdd_x + 1.0

    # ------------------------------------------------------------------
    # vcm filter column left of the divider
    # ------------------------------------------------------------------
    # The top plates rise on met4 straight onto the vcm track; the bottom
    # plates are vss and face the bias band below.
    column_top = over.y("vcm") - 2.0
    sample = kit.mim(CAP, CAP)
    column = cap_column(canvas, kit, 4, ROWS_X, column_top - 4 * um(sample["plate"].height()) - 3 * 1.6)
    rise = column[-1]["top"]
    stem_x = um(rise.center().x)
    canvas.box("met4", db.Box(rise.center().x - d.nm(0.5), rise.top, rise.center().x + d.nm(0.5), d.nm(over.y("vcm"))))
    canvas.via(stem_x, over.y("vcm"), "met2", "met4", along="y")
    router.extend(over, "vcm", stem_x)
    plate = column[0]["plate"]
    canvas.box("met3", db.Box(d.nm(VSS_X - 0.3), plate.bottom, plate.left, plate.bottom + d.nm(1.0)))
    canvas.via(VSS_X, um(plate.bottom) + 0.5, "met1", "met3", 0.6, 0.6)

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------
    # vss: bar along the bottom edge into the cbn bus, spine up the left
    # side, and met2 lines either side of the vcm track
    canvas.rect("met1", VSS_X - 0.5, 0.0, um(lower["vss"].left) + 1.0, BAR)
    canvas.box("met1", db.Box(rn["frame"].left, 0, rn["frame"].right, rn["frame"].bottom + d.nm(0.1)))
    bus = lower["vss"]
    canvas.via(um(bus.left) + 0.5, um(bus.center().y), "met1", "met3", 0.6, 0.6)
    shield_y = over.y("vcm") + 1.0
    canvas.wire("met1", [(VSS_X, 0.5), (VSS_X, shield_y)], 1.0)
    router.extend(over, "vss", VSS_X)
    router.extend(over, "vss", um(units_row[-1]["frame"].right))
    canvas.via(VSS_X, over.y("vss"), "met1", "met2", along="y")
    vcm_reach = um(units_row[2]["ends"][1].center().x) + 1.0
    canvas.wire("met2", [(VSS_X, shield_y), (vcm_reach, shield_y)], TRACK)
    canvas.via(VSS_X, shield_y, "met1", "met2", along="y")
    top_edge = shield_y + 1.0

    # vdd: spine up the right side from the bottom edge to the divider
    router.add(over, "vdd", (vdd_x, STUB / 2))
    router.extend(c2, "vdd", vdd_x)
    canvas.via(vdd_x, c2.y("vdd"), "met2", "met3", along="y")
    stretch(canvas, upper["vdd"], vdd_x)
    y = um(rp_low.center().y)
    canvas.via(um(rp_low.center().x), y, "met1", "met2", along="y")
    canvas.wire("met2", [(um(rp_low.center().x), y), (vdd_x, y)], 0.32)
    canvas.via(vdd_x, y, "met2", "met3", along="y")

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------
    for channel, net in ((c0, "vbn"), (c1, "vbp"), (over, "vcm")):
        router.extend(channel, net, TRACK / 2)
    router.draw()

    canvas.box("boundary", db.Box(0, 0, d.nm(edge_x), d.nm(top_edge)))
    ports = [
        ("met2", 0.2,    c0.y("vbn"),  "vbn"),
        ("met2", 0.2,    c1.y("vbp"),  "vbp"),
        ("met2", 0.2,    over.y("vcm"), "vcm"),
        ("met3", iref_x, 0.3,          "iref"),
        ("met3", vdd_x,  0.3,          "vdd"),
        ("met1", ROWS_X, 0.3,          "vss"),
    ]
    for layer, x, y, name in ports:
        canvas.port(layer, db.Box(d.nm(x) - 100, d.nm(y) - 100, d.nm(x) + 100, d.nm(y) + 100), name)

# ----------------------------------------------------------------------
# ctia.py  layout of gaucorr_ctia from the three drawn leaves
# ----------------------------------------------------------------------
import klayout.db as db

import cds
import cmfb
import devices as d
from devices import um
import ota

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------
# The CDS network sits at the bottom, where its phase and held-value
# lines leave; the OTA above it with its inputs next to the CDS summing
# lines; the CMFB on top. The OTA and CMFB are mirrored, which puts the
# OTA's in_p on the sum_n side and leaves ctia_p and ctia_n as the only
# nets that change sides, over the OTA.

# heights above the CDS top edge
EXIT    = 1.0    # summing lines out to the port
CROSS   = 2.5    # outputs under the summing lines
DIP     = 3.3    # vbn under the sum_n line, on met1
OTA_Y   = 3.5    # OTA origin

# gap between the OTA and the CMFB, above the OTA's top
OUT_P   = 1.5    # ctia_p across the core
OUT_N   = 6.5    # ctia_n across the core
VSS_Y   = 8.5    # vss to the CMFB spines
CMFB_Y  = 10.0   # CMFB bottom

# side lanes, distance from the axis. A vss lane parts the bias lanes
# from the CMFB's output straps, and a wider one lies under the vdd lane,
# so that every line crossing to the edge on met2 is shielded from vdd.
OUTPUTS = 60.0   # CDS outputs up beside the OTA
SHIELD  = 107.6  # vss, met3
INNER   = 109.0  # vbp (right), cm_ctrl (left)
SPLIT   = 110.5  # vss between vbp and vbn, met3
OUTER   = 112.0  # vbn (right)
GROUND  = 114.4  # vss under the vdd lane, met3
SUPPLY  = 114.5  # vdd, met4
EDGE    = 116.0  # core edge

# wires
SIGNAL  = 0.4    # met2 and met3 signal width
LINE    = 1.0    # met4 width of the CDS side lines
LANE    = 1.0    # vss shield lane width
UNDER   = 2.4    # vss width under the vdd lane
RAIL    = 1.6    # vdd lane and rail width
TAP_Y   = 100.0  # OTA output stubs tapped this far above the OTA origin
BOTTOM  = 2.7    # vdd rail band under the CDS
PORT    = 0.4    # port box depth at the core edge


# ----------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------
class Leaf:
    """A leaf drawn by its own script into a child cell, placed on the axis; ports in core um."""

    def __init__(self, canvas, kit, name, module, mirrored, y):
        cell = canvas.layout.create_cell(name)
        module.draw(d.Canvas(canvas.layout, cell), d.Kit(canvas.layout, name, kit.folder))
        self.y = y
        self.trans = db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, 0, d.nm(y))
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * cell.bbox()
        self.ports = {name: places[-1] for name, places in d.labels(canvas.layout, cell, self.trans).items()}

    def __getitem__(self, name):
        return self.ports[name]

    @property
    def top(self):
        return um(self.box.top)

    @property
    def bottom(self):
        return um(self.box.bottom)


def sign_of(value):
    return 1 if value > 0 else -1


def stack(canvas, x, y, below, above, along=None):
    canvas.via(x, y, below, above, along=along, stretch="y" if along == "x" else "x" if along == "y" else None)


def land(canvas, x, y):
    """A met4 wire ending on a CMFB edge strap: met4 over the strap's width and via3 cuts."""
    canvas.rect("met4", x - 0.75, y - 0.3, x + 0.75, y + 0.3)
    canvas.cuts("met3", db.Box(d.nm(x - 0.75), d.nm(y - 0.3), d.nm(x + 0.75), d.nm(y + 0.3)))


def port(canvas, layer, x, y, width, text, side):
    """A port box over the last PORT um of a line that ends on the core edge; side is the edge, l r b t."""
    half = width / 2
    boxes = {
        "l": (x, y - half, x + PORT, y + half),
        "r": (x - PORT, y - half, x, y + half),
        "b": (x - half, y, x + half, y + PORT),
        "t": (x - half, y - PORT, x + half, y),
    }
    canvas.port(layer, canvas.rect(layer, *boxes[side]), text)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    cds_ = Leaf(canvas, kit, "gaucorr_cds", cds, False, BOTTOM)
    top_cds = cds_.top
    ota_ = Leaf(canvas, kit, "gaucorr_ota", ota, True, top_cds + OTA_Y)
    gap = ota_.top
    cmfb_ = Leaf(canvas, kit, "gaucorr_cmfb", cmfb, True, gap + CMFB_Y)
    cmfb_top = cmfb_.top
    core_top = cmfb_top + 1.4 + 0.5

    exit_y = top_cds + EXIT
    cross_y = top_cds + CROSS
    sides = {"p": -1, "n": 1}

    # ------------------------------------------------------------------
    # Summing nodes: CDS lines up to the OTA inputs, equal on both sides
    # ------------------------------------------------------------------
    # The OTA is mirrored, so in_n (sum_p) is on the left and in_p (sum_n)
    # on the right, one track apart; both lines rise to the higher track
    # so that they carry the same met4. They turn in on met4 and drop to
    # the OTA's track at its edge, two layers over vbn and the vss line
    # below them.
    inputs = {"p": ota_["in_n"], "n": ota_["in_p"]}
    rise = max(y for _, y in inputs.values()) + 0.5
    for s, sign in sides.items():
        x = cds_["sum_" + s][0]
        label_x, level = inputs[s]
        edge_x = label_x + sign * 0.18
        canvas.rect("met4", x - LINE / 2, top_cds, x + LINE / 2, rise)
        canvas.wire("met4", [(x, level), (edge_x, level)], 0.6)
        stack(canvas, edge_x, level, "met2", "met4", along="x")

        # out to the port on met2; the vss lane shields it from the vdd lane
        stack(canvas, x, exit_y, "met2", "met4")
        canvas.wire("met2", [(x, exit_y), (sign * (EDGE - SIGNAL / 2), exit_y)], SIGNAL)
        canvas.rect("met2", sign * (EDGE - 0.5), exit_y - SIGNAL / 2, sign * EDGE, exit_y + SIGNAL / 2)
        port(canvas, "met2", sign * EDGE, exit_y, SIGNAL, "sum_" + s, "l" if sign < 0 else "r")

    # ------------------------------------------------------------------
    # Outputs: under the summing lines, up beside the OTA, across above it
    # ------------------------------------------------------------------
    across = {"p": gap + OUT_P, "n": gap + OUT_N}
    straps = {}
    for s, sign in sides.items():
        x = cds_["ctia_" + s][0]
        lane = sign * OUTPUTS
        canvas.rect("met4", x - LINE / 2, top_cds, x + LINE / 2, cross_y + 0.3)
        stack(canvas, x, cross_y, "met2", "met4")
        canvas.wire("met2", [(x, cross_y), (lane, cross_y)], SIGNAL)
        stack(canvas, lane, cross_y, "met2", "met3")
        canvas.wire("met3", [(lane, cross_y), (lane, across[s])], SIGNAL)

        # the CMFB's edge strap carried down to the OTA's output stub
        edge = cmfb_.box.right if cmfb_["out_" + s][0] > 0 else cmfb_.box.left
        strap_x = um(edge) - sign_of(edge) * 0.75
        straps[s] = strap_x
        tap_y = ota_.y + TAP_Y
        canvas.rect("met3", strap_x - 0.75, tap_y - 0.75, strap_x + 0.75, cmfb_.bottom + 0.5)
        label_x = ota_["out_" + s][0]
        stub_x = label_x + sign_of(label_x) * 0.2  # the OTA's label sits 0.2 um inward of its stub
        stack(canvas, stub_x, tap_y, "met3", "met4", along="y")
        canvas.wire("met4", [(stub_x, tap_y), (strap_x, tap_y)], 0.6)
        land(canvas, strap_x, tap_y)

    # The CDS's ctia_p lane is on the left and the strap of ctia_p on the
    # right: the two outputs change sides here, above the OTA, where ctia_p
    # crosses the ctia_n lane.
    for s in sides:
        lane = sides[s] * OUTPUTS
        y = across[s]
        stack(canvas, lane, y, "met3", "met4", along="x")
        canvas.wire("met4", [(lane, y), (straps[s], y)], 0.6)
        land(canvas, straps[s], y)

    # up through the vdd rail to the top edge
    for s, sign in sides.items():
        x = straps[s]
        canvas.rect("met3", x - 0.75, cmfb_top - 0.5, x + 0.75, core_top)
        port(canvas, "met3", x, core_top, 1.5, "ctia_" + s, "t")

    # ------------------------------------------------------------------
    # Bias: vbn and vbp on the right, cm_ctrl on the left
    # ------------------------------------------------------------------
    # vbn leaves the OTA just under its in_p track, so it drops at once
    # to met1 and crosses the sum_n line three layers under it, on the way
    # to the edge. The left summing line gets the same crossing, on vss.
    x, y = ota_["vbn"]
    dip_x, dip_y = x + 1.3, top_cds + DIP
    canvas.wire("met2", [(x, y), (dip_x, y)], SIGNAL)
    canvas.via(dip_x, y, "met1", "met2", along="y")
    canvas.wire("met1", [(dip_x, y), (dip_x, dip_y), (EDGE - 0.15, dip_y)], 0.3)
    canvas.rect("met1", EDGE - 0.5, dip_y - 0.15, EDGE, dip_y + 0.15)
    port(canvas, "met1", EDGE, dip_y, 0.3, "vbn", "r")
    canvas.wire("met1", [(-dip_x, dip_y), (-SHIELD, dip_y)], 0.3)
    stack(canvas, -SHIELD, dip_y, "met1", "met3", along="y")

    # vbn and vbp meet the leaves in interleaved order, so vbn's last
    # stretch into the CMFB passes under the vbp lane.
    for net, lane, to_edge in (("vbn", OUTER, False), ("vbp", INNER, True), ("cm_ctrl", -INNER, False)):
        start, end = ota_[net], cmfb_[net]
        if net == "vbn":
            start = (lane, dip_y)
            stack(canvas, lane, dip_y, "met1", "met3", along="x")
        else:
            canvas.wire("met2", [start, (lane, start[1])], SIGNAL)
            stack(canvas, lane, start[1], "met2", "met3", along="x")
        canvas.wire("met3", [(lane, start[1]), (lane, end[1])], SIGNAL)
        stack(canvas, lane, end[1], "met2", "met3", along="x")
        canvas.wire("met2", [(lane, end[1]), end], SIGNAL)
        if to_edge:
            y = end[1]
            canvas.wire("met2", [(lane, y), (EDGE - SIGNAL / 2, y)], SIGNAL)
            canvas.rect("met2", EDGE - 0.5, y - SIGNAL / 2, EDGE, y + SIGNAL / 2)
            port(canvas, "met2", EDGE, y, SIGNAL, net, "r")

    # vcm straight out of the CMFB to the edge
    x, y = cmfb_["vcm"]
    canvas.wire("met2", [(x, y), (EDGE - SIGNAL / 2, y)], SIGNAL)
    canvas.rect("met2", EDGE - 0.5, y - SIGNAL / 2, EDGE, y + SIGNAL / 2)
    port(canvas, "met2", EDGE, y, SIGNAL, "vcm", "r")

    # ------------------------------------------------------------------
    # vss lanes on met3
    # ------------------------------------------------------------------
    vss_y = gap + VSS_Y
    lane_bottom = BOTTOM + 0.4
    cds_vss = abs(cds_["vss"][0])
    spine = abs(cmfb_["vss"][0])
    for sign in (-1, 1):
        shield, under = sign * SHIELD, sign * GROUND
        canvas.rect("met3", shield - LANE / 2, lane_bottom, shield + LANE / 2, cmfb_top - 0.5)
        canvas.rect("met3", under - UNDER / 2, lane_bottom, under + UNDER / 2, cmfb_["vcm"][1] + 1.0)
        for y in (BOTTOM + 1.0, vss_y):
            for x in (shield, under):
                stack(canvas, x, y, "met1", "met3", along="y")
        canvas.wire("met1", [(sign * cds_vss, BOTTOM + 1.0), (under, BOTTOM + 1.0)], 0.8)
        canvas.wire("met1", [(under, vss_y), (sign * spine, vss_y), (sign * spine, cmfb_.bottom + 0.5)], 1.0)

    # vss between vbp and vbn where they run side by side
    canvas.rect("met3", SPLIT - 0.3, ota_["vbp"][1], SPLIT + 0.3, cmfb_["vbn"][1] + 0.5)
    stack(canvas, SPLIT, vss_y, "met1", "met3", along="y")

    # OTA spine on the right
    spine_x, spine_y = ota_["vss"]
    canvas.wire("met1", [(spine_x, spine_y), (SHIELD, spine_y)], 1.0)
    stack(canvas, SHIELD, spine_y, "met1", "met3", along="y")

    # ------------------------------------------------------------------
    # vdd: rail under the CDS, lanes on met4, rail over the CMFB
    # ------------------------------------------------------------------
    rail_y = BOTTOM / 2 + 0.1
    canvas.rect("met2", -SUPPLY - RAIL / 2, rail_y - 0.6, SUPPLY + RAIL / 2, rail_y + 0.6)
    vdd_x = cds_["vdd"][0]
    canvas.rect("met1", vdd_x - 0.4, 0.0, vdd_x + 0.4, BOTTOM + 0.5)
    stack(canvas, vdd_x, rail_y, "met1", "met2", along="y")
    port(canvas, "met1", vdd_x, 0.0, 0.8, "vdd", "b")

    # The top rail is met2, on via1 into the CMFB's met1 rail: met1 abutting
    # it would make that rail wide metal, with its larger spacing to the
    # PMOS gate pads under it.
    top_rail = cmfb_top + 0.8
    canvas.rect("met2", -SUPPLY - RAIL / 2, top_rail - 0.6, SUPPLY + RAIL / 2, top_rail + 0.6)
    canvas.rect("met2", -21.0, cmfb_top - 1.0, 21.0, top_rail)
    canvas.cuts("met1", db.Box(d.nm(-20.0), d.nm(cmfb_top - 0.9), d.nm(20.0), d.nm(cmfb_top - 0.1)))
    for sign in (-1, 1):
        lane = sign * SUPPLY
        canvas.rect("met4", lane - RAIL / 2, rail_y - 0.6, lane + RAIL / 2, top_rail + 0.6)
        canvas.via(lane, rail_y, "met2", "met4", 1.0, 0.6)
        canvas.via(lane, top_rail, "met2", "met4", 1.0, 0.6)

    # The OTA's vdd leaves on its left: a met4 branch over the vss lanes,
    # down to met1 clear of them, beside the OTA.
    x, y = ota_["vdd"]
    drop = x - 6.0
    canvas.wire("met4", [(-SUPPLY, y), (drop, y)], 1.0)
    canvas.via(drop, y, "met1", "met4", 0.6, 0.4)
    canvas.wire("met1", [(drop, y), (x, y)], 1.0)

    # ------------------------------------------------------------------
    # CDS lines down through the rail band to the bottom edge
    # ------------------------------------------------------------------
    for net in ("ctia_rst", "ctia_rst_b", "shr", "shr_b", "shs", "shs_b"):
        x = cds_[net][0]
        canvas.rect("met3", x - 0.2, 0.0, x + 0.2, BOTTOM + 0.5)
        port(canvas, "met3", x, 0.0, 0.4, net, "b")
    for net in ("vr_p", "vr_n", "vs_p", "vs_n"):
        x = cds_[net][0]
        canvas.rect("met4", x - LINE / 2, 0.0, x + LINE / 2, BOTTOM + 0.5)
        port(canvas, "met4", x, 0.0, LINE, net, "b")
    for sign in (-1, 1):
        canvas.rect("met1", sign * cds_vss - 0.4, 0.0, sign * cds_vss + 0.4, BOTTOM + 0.5)
    port(canvas, "met1", -cds_vss, 0.0, 0.8, "vss", "b")

    canvas.rect("boundary", -EDGE, 0.0, EDGE, core_top)

# ----------------------------------------------------------------------
# channel.py  layout of gaucorr_channel from the drawn blocks
# ----------------------------------------------------------------------
import os
import pathlib

import klayout.db as db

import devices as d
from devices import um

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------
# The signed-off core keeps its own coordinates, axis at x = 0. The array
# lies under it, turned so that its detector pins form the bottom edge,
# with the code drivers between the two. The bus pair leaves the array at
# its two ends and rises beside the core on met4 between vss shields, the
# same way on both sides, to the summing ports at the core's sides. Every
# line that crosses one bus riser crosses the other too: the inputs run
# the whole width, and the held levels of each side leave on their own
# side. The bias stands right of the core, beside its bias ports.

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
CELL_HEIGHT = 2.72

LEFT      = -136.0   # channel edge: inputs, supplies, held p levels
ARRAY_X   = -114.0   # array origin, turned about the x axis
ARRAY_Y   = -45.0    # array code edge
BIAS_X    = 128.0    # bias origin
BIAS_Y    = 252.0

# bus risers, met4, and their vss shields
RISER     = 119.0
SHIELDS   = (117.4, 120.6)
RISER_W   = 0.6
SHIELD_W  = 0.4

# held levels: met4 down from the core, then met3 to the edges, the
# outer pin (vr) above and the inner one (vs) below a vss shield
HELD      = {"vr_p": -3.0, "vs_p": -6.0, "vr_n": -3.0, "vs_n": -6.0}
HELD_SHIELD   = -4.5     # met3 between the two lines
HELD_SHIELD_W = 1.0
RISER_GAP     = 40.4     # met4 shield between the two risers, |x|

# phase drivers under the core, row origin
PHASE_Y   = -14.0
PHASE_X   = -10.58
FAN       = (-10.0, -9.2, -8.4, -7.6)   # met2 levels to the core's phase pins

# supply straps, met2, to the left edge
VDD_Y     = -16.0
VSS_Y     = -17.6
STRAP_W   = 1.0

# input lines, met2, from the left edge across both risers
INPUT_Y   = -20.0
INPUT_PITCH = 0.8
INPUT_END = 125.0
INPUTS    = ["ctia_rst", "shr", "shs"] + [f"code{j}" for j in range(16)]

# code drivers, row origin, and the two code line jogs under it
CODE_Y    = -41.5
JOG_B     = -43.0    # code_b, met2
JOG_T     = -44.5    # code_t, met3
RAIL_X    = 116.5    # rail risers, met3: vdd on the left, vss on the right

# bias lines between the core's right edge and the bias, met3 lanes
LANES     = {"vbn": 121.5, "vcm": 123.0, "vbp": 125.0}

SIGNAL    = 0.3
PIN       = 0.4


# ----------------------------------------------------------------------
# Blocks and kit cells
# ----------------------------------------------------------------------
class Block:
    """A drawn block read from its GDS into a child cell; pins in channel um."""

    def __init__(self, canvas, path, trans):
        source = db.Layout()
        source.read(str(path))
        top = source.top_cell()
        cell = canvas.layout.create_cell(top.name)
        cell.copy_tree(top)
        self.trans = db.Trans(trans[0], d.nm(trans[1]), d.nm(trans[2]))
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * cell.bbox()
        self.pins = d.labels(canvas.layout, cell, self.trans)

    def __getitem__(self, name):
        return self.pins[name][0]

    def all(self, name):
        return self.pins[name]


class StdCells:
    """The kit's standard cells, copied once and placed with pin contacts."""

    # li1 contact points of each cell's pins, um from its origin, checked
    # against the cell's own li1 when the cell is read
    CONTACTS = {
        "sky130_fd_sc_hd__inv_1": {"A": (0.485, 1.195), "Y": (0.885, 2.05), "width": 1.38},
        "sky130_fd_sc_hd__inv_2": {"A": (0.27, 1.2), "Y": (0.69, 2.05), "width": 1.38},
        "sky130_fd_sc_hd__inv_8": {"A": (1.61, 1.2), "Y": (0.845, 2.1), "width": 4.14},
        "sky130_fd_sc_hd__tapvpwrvgnd_1": {"width": 0.46},
    }

    def __init__(self, canvas):
        self.canvas = canvas
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise RuntimeError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
        source = db.Layout()
        source.read(str(pathlib.Path(pdk) / STDCELLS))
        self.cells = {}
        li1 = source.layer(*d.LAYERS["li1"])
        for name, contacts in self.CONTACTS.items():
            cell = canvas.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            region = db.Region(source.cell(name).begin_shapes_rec(li1)).merged()
            for pin, point in contacts.items():
                if pin != "width" and not region.interacting(db.Region(db.Box(
                        d.nm(point[0]) - 85, d.nm(point[1]) - 85, d.nm(point[0]) + 85, d.nm(point[1]) + 85))).is_empty():
                    continue
                if pin != "width":
                    raise RuntimeError(f"{name} has no li1 under its {pin} contact")
            self.cells[name] = cell

    def place(self, name, x, y):
        """A cell with its origin at (x, y) um; returns its pin contacts in channel um."""
        cell = self.cells[name]
        self.canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(d.nm(x), d.nm(y))))
        return {pin: (x + point[0], y + point[1]) for pin, point in self.CONTACTS[name].items() if pin != "width"}

    def row(self, names, x, y):
        """Cells abutted left to right from x; returns each one's contacts."""
        placed = []
        for name in names:
            placed.append(self.place(name, x, y))
            x += self.CONTACTS[name]["width"]
        return placed, x


# ----------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------
def stack(canvas, x, y, below, above, along=None):
    """A via stack whose pads run along the wire it ends ("x" or "y")."""
    canvas.via(x, y, below, above, along=along)


def contact(canvas, point, above, along=None):
    """A kit cell pin taken up from its own li1: one mcon under a met1 pad
    of minimum area, so that no li1 is added beside the cell's."""
    x, y = d.nm(point[0]), d.nm(point[1])
    canvas.box("mcon", db.Box(x - 85, y - 85, x + 85, y + 85))
    canvas.box("met1", db.Box(x - 145, y - 145, x + 145, y + 145))
    if above != "met1":
        canvas.via(point[0], point[1], "met1", above, along=along)


def port(canvas, layer, x, y, text, ports, width=PIN):
    box = canvas.rect(layer, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    canvas.port(layer, box, text)
    ports.append((text, layer, box))


def strip_labels(layout, top):
    """Leaves' own labels name nets of their own, some of which are other nets here."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    folder = kit.folder.parent
    for name in ("gaucorr_ctia", "gaucorr_array", "gaucorr_bias"):
        if not (folder / f"{name}.gds").exists():
            raise RuntimeError(f"{name}.gds is not drawn yet in {folder}; the channel is assembled from it")
    core = Block(canvas, folder / "gaucorr_ctia.gds", (db.Trans.R0, 0.0, 0.0))
    array = Block(canvas, folder / "gaucorr_array.gds", (db.Trans.M0, ARRAY_X, ARRAY_Y))
    bias = Block(canvas, folder / "gaucorr_bias.gds", (db.Trans.R0, BIAS_X, BIAS_Y))
    cells = StdCells(canvas)
    ports = []
    right = um(bias.box.right)
    bottom = um(array.box.bottom)

    # ------------------------------------------------------------------
    # Bus pair: array ends, risers beside the core, summing ports
    # ------------------------------------------------------------------
    bus_y = array["bus_p"][1]
    for summing, sign in (("sum_p", -1), ("sum_n", 1)):
        end = um(array.box.left) if sign < 0 else um(array.box.right)
        entry_x, entry_y = core[summing]
        riser = sign * RISER
        canvas.wire("met2", [(end, bus_y), (riser, bus_y)], 0.6)
        stack(canvas, riser, bus_y, "met2", "met4")
        canvas.rect("met4", riser - RISER_W / 2, bus_y, riser + RISER_W / 2, entry_y)
        stack(canvas, riser, entry_y, "met2", "met4")
        canvas.wire("met2", [(riser, entry_y), (entry_x, entry_y)], PIN)

        # shields on the array's vss shield lines, which run to each end
        levels = sorted({y for _, y in array.all("vss")}, reverse=True)
        for shield, level in zip(SHIELDS, levels):
            x = sign * shield
            canvas.wire("met2", [(end, level), (x + sign * 0.3, level)], 0.6)
            stack(canvas, x, level, "met2", "met4")
            canvas.rect("met4", x - SHIELD_W / 2, level, x + SHIELD_W / 2, entry_y - 2.0)

    # ------------------------------------------------------------------
    # Held levels out to the edges, each side on its own side
    # ------------------------------------------------------------------
    # A step of the signal line coupled into the held reset line stays in
    # the next chip's CDS value, so the two run apart with vss between
    # them from the core's edge to the channel's.
    for net, y in HELD.items():
        x, _ = core[net]
        edge = LEFT if x < 0 else right
        canvas.rect("met4", x - 0.5, y, x + 0.5, 0.2)
        stack(canvas, x, y, "met3", "met4")
        canvas.wire("met3", [(x, y), (edge - (0.2 if x < 0 else -0.2), y)], PIN)
        port(canvas, "met3", edge + (0.2 if x < 0 else -0.2), y, net, ports)

    half = HELD_SHIELD_W / 2
    for sign, edge in ((-1, LEFT), (1, right)):
        gap = sign * RISER_GAP
        canvas.rect("met3", gap, HELD_SHIELD - half, edge, HELD_SHIELD + half)
        canvas.rect("met4", gap - 0.3, HELD_SHIELD, gap + 0.3, -0.4)
        stack(canvas, gap, HELD_SHIELD, "met3", "met4", along="x")

        # tied to the bus shields where their met4 crosses
        for shield in SHIELDS:
            stack(canvas, sign * shield, HELD_SHIELD, "met3", "met4", along="y")

    # ------------------------------------------------------------------
    # Phase drivers: complement then true gate, as in the schematic
    # ------------------------------------------------------------------
    tap, inv2, inv8 = "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_8"
    placed, row_end = cells.row([tap, inv2, inv2, tap, inv8, inv8, tap, inv8, inv8, tap], PHASE_X, PHASE_Y)
    rst_b, rst_t, shr_b, shr_t, shs_b, shs_t = placed[1], placed[2], placed[4], placed[5], placed[7], placed[8]

    # each complement drives its true gate's input on a met1 bar
    for first, second in ((rst_b, rst_t), (shr_b, shr_t), (shs_b, shs_t)):
        contact(canvas, second["A"], "met1")
        bar = PHASE_Y + 1.62
        canvas.wire("met1", [first["Y"], (first["Y"][0], bar), (second["A"][0], bar), second["A"]], 0.14)

    # outputs up on met2, across on met2, into the core's pins on met3
    fans = (("ctia_rst_b", rst_b, FAN[3]), ("ctia_rst", rst_t, FAN[2]), ("shr_b", shr_b, FAN[1]),
            ("shr", shr_t, FAN[0]), ("shs_b", shs_b, FAN[0]), ("shs", shs_t, FAN[1]))
    for pin, driver, level in fans:
        x, _ = core[pin]
        source = driver["Y"]
        contact(canvas, source, "met2")
        canvas.wire("met2", [source, (source[0], level), (x, level)], SIGNAL)
        stack(canvas, x, level, "met2", "met3", along="y")
        canvas.rect("met3", x - PIN / 2, level, x + PIN / 2, 0.3)

    # rails: vdd from the core's pin, vss to the core's left rail
    canvas.rect("met1", PHASE_X, PHASE_Y + CELL_HEIGHT - 0.24, row_end, PHASE_Y + CELL_HEIGHT + 0.24)
    vss_x, _ = core["vss"]
    canvas.rect("met1", vss_x - 0.4, PHASE_Y - 0.24, row_end, PHASE_Y + 0.24)
    vdd_x, _ = core["vdd"]
    canvas.rect("met1", vdd_x - 0.4, PHASE_Y + CELL_HEIGHT, vdd_x + 0.4, 0.3)
    canvas.rect("met1", vss_x - 0.4, PHASE_Y, vss_x + 0.4, 0.3)
    stack(canvas, vss_x, HELD_SHIELD, "met1", "met3", along="x")
    link = row_end + 0.4
    canvas.rect("met1", row_end - 0.2, PHASE_Y + CELL_HEIGHT - 0.24, link + 0.3, PHASE_Y + CELL_HEIGHT + 0.24)
    stack(canvas, link, PHASE_Y + CELL_HEIGHT, "met1", "met2")
    canvas.wire("met2", [(link, PHASE_Y + CELL_HEIGHT), (link, VDD_Y)], 0.6)
    stack(canvas, vss_x, PHASE_Y, "met1", "met3")
    canvas.wire("met3", [(vss_x, PHASE_Y), (vss_x, VSS_Y)], 0.6)
    stack(canvas, vss_x, VSS_Y, "met2", "met3")

    # ------------------------------------------------------------------
    # Supply straps and input lines from the left edge
    # ------------------------------------------------------------------
    for net, y, end in (("vdd", VDD_Y, right - 1.0), ("vss", VSS_Y, BIAS_X + 3.0)):
        canvas.rect("met2", LEFT, y - STRAP_W / 2, end + 0.5, y + STRAP_W / 2)
        port(canvas, "met2", LEFT + 0.2, y, net, ports)

    lines = {}
    for k, net in enumerate(INPUTS):
        y = INPUT_Y - k * INPUT_PITCH
        lines[net] = y
        canvas.wire("met2", [(LEFT + SIGNAL / 2, y), (INPUT_END, y)], SIGNAL)
        port(canvas, "met2", LEFT + 0.2, y, net, ports, SIGNAL)

    # phase inputs up to the complement drivers
    for net, driver in (("ctia_rst", rst_b), ("shr", shr_b), ("shs", shs_b)):
        x, y = driver["A"]
        stack(canvas, x, lines[net], "met2", "met3", along="y")
        canvas.rect("met3", x - SIGNAL / 2, lines[net], x + SIGNAL / 2, y)
        contact(canvas, driver["A"], "met3")

    # ------------------------------------------------------------------
    # Code drivers, one pair a column between its two code lines
    # ------------------------------------------------------------------
    inv1 = "sky130_fd_sc_hd__inv_1"
    left_rail, right_rail = -RAIL_X - 0.5, RAIL_X + 0.5
    for j in range(16):
        code_t, _ = array[f"code_t{j}"]
        code_b, _ = array[f"code_b{j}"]
        axis = (code_t + code_b) / 2
        (_, first, second), _ = cells.row([tap, inv1, inv1], axis - 1.61, CODE_Y)

        # the code bit in, its complement to the second inverter
        x, y = first["A"]
        stack(canvas, x, lines[f"code{j}"], "met2", "met3", along="y")
        canvas.rect("met3", x - SIGNAL / 2, y, x + SIGNAL / 2, lines[f"code{j}"])
        contact(canvas, first["A"], "met3")
        contact(canvas, second["A"], "met1")
        canvas.wire("met1", [first["Y"], (second["A"][0], first["Y"][1]), second["A"]], 0.14)
        contact(canvas, first["Y"], "met1")

        # code_b: down on met2 under the row, over to its line, into the array on met3
        drop = (axis, first["Y"][1])
        stack(canvas, drop[0], drop[1], "met1", "met2")
        canvas.wire("met2", [drop, (axis, JOG_B), (code_b, JOG_B)], SIGNAL)
        stack(canvas, code_b, JOG_B, "met2", "met3", along="y")
        canvas.rect("met3", code_b - PIN / 2, ARRAY_Y - 0.2, code_b + PIN / 2, JOG_B)

        # code_t: on met3 from the second inverter's output
        contact(canvas, second["Y"], "met3")
        canvas.wire("met3", [second["Y"], (second["Y"][0], JOG_T), (code_t, JOG_T)], SIGNAL)
        canvas.rect("met3", code_t - PIN / 2, ARRAY_Y - 0.2, code_t + PIN / 2, JOG_T)

    canvas.rect("met1", left_rail, CODE_Y - 0.24, right_rail, CODE_Y + 0.24)
    canvas.rect("met1", left_rail, CODE_Y + CELL_HEIGHT - 0.24, right_rail, CODE_Y + CELL_HEIGHT + 0.24)
    stack(canvas, -RAIL_X, CODE_Y + CELL_HEIGHT, "met1", "met3")
    canvas.wire("met3", [(-RAIL_X, CODE_Y + CELL_HEIGHT), (-RAIL_X, VDD_Y)], 0.6)
    stack(canvas, -RAIL_X, VDD_Y, "met2", "met3")

    # vss: code row, array shields and strap on one riser
    shield_y = max(y for _, y in array.all("vss"))
    stack(canvas, RAIL_X, CODE_Y, "met1", "met3")
    canvas.wire("met3", [(RAIL_X, shield_y), (RAIL_X, VSS_Y)], 0.6)
    stack(canvas, RAIL_X, shield_y, "met2", "met3")
    stack(canvas, RAIL_X, VSS_Y, "met2", "met3")

    # ------------------------------------------------------------------
    # Bias lines to the core's right edge
    # ------------------------------------------------------------------
    for net, lane in LANES.items():
        start, end = bias[net], core[net]
        canvas.wire("met2", [start, (lane, start[1])], SIGNAL)
        stack(canvas, lane, start[1], "met2", "met3", along="y")
        canvas.wire("met3", [(lane, start[1]), (lane, end[1])], SIGNAL)
        below = "met1" if net == "vbn" else "met2"
        stack(canvas, lane, end[1], below, "met3", along="y")
        canvas.wire(below, [(lane, end[1]), (end[0] + 0.2, end[1])], SIGNAL)

    # iref out to the right edge under the bias
    x, y = bias["iref"]
    canvas.wire("met3", [(x, y), (x, BIAS_Y - 4.5)], SIGNAL)
    stack(canvas, x, BIAS_Y - 4.5, "met2", "met3", along="y")
    canvas.wire("met2", [(x, BIAS_Y - 4.5), (right - 0.2, BIAS_Y - 4.5)], SIGNAL)
    port(canvas, "met2", right - 0.2, BIAS_Y - 4.5, "iref", ports)

    # bias supplies down to the straps on met4, over the held levels
    for net, strap in (("vdd", VDD_Y), ("vss", VSS_Y)):
        x, y = bias[net]
        layer = "met3" if net == "vdd" else "met1"
        foot = BIAS_Y - 1.5
        canvas.rect(layer, x - 0.4, foot, x + 0.4, y)
        stack(canvas, x, foot, layer, "met4")
        canvas.wire("met4", [(x, foot), (x, strap)], 1.0)
        stack(canvas, x, strap, "met2", "met4")
        if net == "vss":
            stack(canvas, x, HELD_SHIELD, "met3", "met4", along="x")

    # ------------------------------------------------------------------
    # Ports on the blocks' own pins
    # ------------------------------------------------------------------
    for net in ("ctia_p", "ctia_n"):
        x, y = core[net]
        canvas.label("met3", x, y, net, db.Box(d.nm(x) - 60, d.nm(y) - 60, d.nm(x) + 60, d.nm(y) + 60))
        ports.append((net, "met3", db.Box(d.nm(x) - 200, d.nm(y) - 200, d.nm(x) + 200, d.nm(y) + 200)))
    for j in range(16):
        for net in (f"det_a{j}", f"det_b{j}"):
            x, y = array[net]
            canvas.label("met3", x, y, net, db.Box(d.nm(x) - 60, d.nm(y) - 60, d.nm(x) + 60, d.nm(y) + 60))
            ports.append((net, "met3", db.Box(d.nm(x) - 200, d.nm(y) - 200, d.nm(x) + 200, d.nm(y) + 200)))

    strip_labels(canvas.layout, canvas.cell)
    top = um(core.box.top)
    canvas.rect("boundary", LEFT, bottom, right, top)

    # lower left corner to the origin, as the abstract view has it
    canvas.cell.transform(db.Trans(-d.nm(LEFT), -d.nm(bottom)))
    write_lef(canvas, kit.folder.parent / "gaucorr_channel.lef", (LEFT, bottom, right, top), ports)


# ----------------------------------------------------------------------
# Abstract view
# ----------------------------------------------------------------------
LEF_LAYERS = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def write_lef(canvas, path, frame, ports):
    """A block LEF: every port on its own metal, the whole area obstructed on every routing layer."""
    left, bottom, right, top = frame
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO gaucorr_channel",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             "  FOREIGN gaucorr_channel 0 0 ;",
             f"  SIZE {right - left:.3f} BY {top - bottom:.3f} ;"]
    for name, layer, box in ports:
        use = "POWER" if name == "vdd" else "GROUND" if name == "vss" else "SIGNAL"
        direction = "INOUT" if use != "SIGNAL" or name.startswith("det") else \
            "OUTPUT" if name.startswith(("vr", "vs", "ctia_p", "ctia_n")) else "INPUT"
        x0, y0 = um(box.left) - left, um(box.bottom) - bottom
        x1, y1 = um(box.right) - left, um(box.top) - bottom
        lines += [f"  PIN {name}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;",
                  "    PORT",
                  f"      LAYER {LEF_LAYERS[layer]} ;",
                  f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END",
                  f"  END {name}"]
    lines += ["  OBS"]
    for layer in LEF_LAYERS.values():
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {right - left:.3f} {top - bottom:.3f} ;"]
    lines += ["  END", "END gaucorr_channel", "", "END LIBRARY", ""]
    pathlib.Path(path).write_text("\n".join(lines))

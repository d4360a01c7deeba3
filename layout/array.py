# ----------------------------------------------------------------------
# array.py  layout of gaucorr_array, sixteen cells on the row bus
# ----------------------------------------------------------------------
import klayout.db as db

import devices as d
from devices import um

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
# A cell is two two-finger switches, each sharing its bus drain: the left
# one det_a | code | bus_p | code_b | det_b (xm_a_p, xm_b_p), the right one
# det_b | code | bus_n | code_b | det_a (xm_b_n, xm_a_n). The pair is its own
# mirror image with bus_p and bus_n, code and code_b exchanged.
SWITCH = ("nfet_01v8_lvt", 4.0, 0.35, 2)

# The pitch spreads the eighteen columns over the 232 um of the drawn CTIA
# core, so that the bus ends lie under the core's sides and both bus lines
# go up to it alike. A cell alone needs about 9 um.
PITCH   = 12.5
CELLS   = 16
END     = 0.5    # array edge to the dummy column

# bus, bottom up on met2: vss shield, two bus tracks, vss shield
SHIELD_LOW   = 1.0
LOWER        = 2.0
UPPER        = 3.0
SHIELD_HIGH  = 4.0
BUS          = 0.6    # bus and shield width
SHORT        = 1.0    # far end of each bus line short of the array edge

# The bus lines change tracks at the middle of the array, so that each
# spends half its length on each track and their pins lie on one track at
# the two ends. bus_n crosses over bus_p on met3 there.
TWIST        = 1.2    # bus_n via from the twist axis
GAP          = 2.0    # extra space between the two halves for the twist
TWIST_SCREEN = 2.2    # vss lines each side of the twist, met3

# columns
CODE_X   = 4.0    # code_t left and code_b right of the column axis, met3
SCREEN_X = 3.1    # vss lines between the code lines and the bus stubs, met3
LINE     = 0.4    # met3 width of code, detector and bus stub lines
BAR      = 0.3    # met2 width of the gate and detector bars
REACH    = 0.5    # gate bar end short of the other code line
DEVICE_Y = 8.3    # switch centres
STUB_Y   = -1.0   # bus drain taps, from the switch centre
DET_A_Y  = 0.4    # det_a bar, from the switch centre
DET_B_Y  = 1.2    # det_b bar, from the switch centre
TIE      = 0.8    # half width of the met1 ring tie down to the shield
MARGIN   = 1.0    # device outline to the top edge
EDGE     = 0.4    # port box depth at the cell edge


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
def column_x(index):
    """Axis of column index, 0 and CELLS + 1 being the dummies."""
    return END + (index + 0.5) * PITCH + (GAP if index > CELLS // 2 else 0.0)


def bus_track(cell, net):
    """The track that a bus net runs on above a cell."""
    left = cell < CELLS // 2
    return LOWER if (net == "bus_p") == left else UPPER


def centre(box):
    return um(box.center().x), um(box.center().y)


def land(canvas, pads, line_x, reach_x):
    """Gate pads joined by a met2 bar from a code line at line_x to reach_x um, via2 onto the line."""
    _, y = centre(pads[0])
    for pad in pads:
        x, _ = centre(pad)
        canvas.via(x, y, "met1", "met2", along="x", stretch="y")
    canvas.wire("met2", [(min(line_x, reach_x), y), (max(line_x, reach_x), y)], BAR)
    canvas.via(line_x, y, "met2", "met3")


def short_of(target, origin):
    """A point REACH um short of target on the way from origin."""
    return target - REACH if target > origin else target + REACH


def join(canvas, strips, y, lift_x):
    """Source strips joined by a met2 bar at y um, lifted to met3 at lift_x."""
    xs = [centre(strip)[0] for strip in strips]
    for x in xs:
        canvas.via(x, y, "met1", "met2", along="y")
    canvas.wire("met2", [(min(xs), y), (max(xs), y)], BAR)
    canvas.via(lift_x, y, "met2", "met3")


def tie_down(canvas, pair, x, low):
    """Both guard rings to the shields on met1, from the ring bottoms down to the shield at low um."""
    frame = pair[0]["frame"]
    top = um(frame.bottom) + 0.23
    canvas.rect("met1", x - TIE, low - BUS / 2, x + TIE, top)
    for level in (SHIELD_LOW, SHIELD_HIGH):
        if level >= low:
            canvas.cuts("met1", db.Box(d.nm(x - TIE), d.nm(level - BUS / 2), d.nm(x + TIE), d.nm(level + BUS / 2)))


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def draw(canvas, kit):
    switch = kit.mos(*SWITCH)
    outline = switch.cell.bbox()
    pair_width = 2 * um(outline.width()) + 0.4
    width = 2 * END + (CELLS + 2) * PITCH + GAP
    top = DEVICE_Y + um(outline.top) + MARGIN
    middle = column_x(CELLS // 2) + (PITCH + GAP) / 2

    # ------------------------------------------------------------------
    # Shields and bus lines
    # ------------------------------------------------------------------
    for level in (SHIELD_LOW, SHIELD_HIGH):
        canvas.rect("met2", 0.0, level - BUS / 2, width, level + BUS / 2)

    # bus_p: lower track to the twist, a met2 step up, upper track on
    canvas.rect("met2", 0.0, LOWER - BUS / 2, middle + BUS / 2, LOWER + BUS / 2)
    canvas.rect("met2", middle - BUS / 2, LOWER - BUS / 2, middle + BUS / 2, UPPER + BUS / 2)
    canvas.rect("met2", middle - BUS / 2, UPPER - BUS / 2, width - SHORT, UPPER + BUS / 2)

    # bus_n: upper track to the twist, over bus_p on met3, lower track on
    canvas.rect("met2", SHORT, UPPER - BUS / 2, middle - TWIST + BUS / 2, UPPER + BUS / 2)
    canvas.rect("met2", middle + TWIST - BUS / 2, LOWER - BUS / 2, width, LOWER + BUS / 2)
    step = (LOWER + UPPER) / 2
    canvas.wire("met3", [(middle - TWIST, UPPER), (middle - TWIST, step), (middle + TWIST, step),
                         (middle + TWIST, LOWER)], BUS)
    canvas.via(middle - TWIST, UPPER, "met2", "met3")
    canvas.via(middle + TWIST, LOWER, "met2", "met3")

    # vss lines part the bridge from the code lines beside it, which had
    # 0.08 fF more to bus_n than to bus_p without them.
    for sign in (-1, 1):
        screen_x = middle + sign * TWIST_SCREEN
        canvas.rect("met3", screen_x - LINE / 2, SHIELD_LOW - BUS / 2, screen_x + LINE / 2, SHIELD_HIGH + BUS / 2)
        for level in (SHIELD_LOW, SHIELD_HIGH):
            canvas.via(screen_x, level, "met2", "met3")

    # ------------------------------------------------------------------
    # Columns: dummy, sixteen cells, dummy
    # ------------------------------------------------------------------
    for index in range(CELLS + 2):
        x = column_x(index)
        pair = d.row(canvas, [switch, switch], x - pair_width / 2, DEVICE_Y, mirrors=[False, True])
        left, right = pair

        if index in (0, CELLS + 1):
            for placed in pair:
                d.tie(canvas, placed)
            tie_down(canvas, pair, x, SHIELD_LOW)
            continue
        cell = index - 1
        tie_down(canvas, pair, x, SHIELD_HIGH)

        # Both stubs run down to the lower edge of the lower track, so that
        # each crosses the other bus line once.
        for placed, net in ((left, "bus_p"), (right, "bus_n")):
            stub_x, _ = centre(placed["sd"][1])
            stub_y = DEVICE_Y + STUB_Y
            canvas.via(stub_x, stub_y, "met1", "met3", along="y")
            canvas.rect("met3", stub_x - LINE / 2, LOWER - BUS / 2, stub_x + LINE / 2, stub_y)
            canvas.via(stub_x, bus_track(cell, net), "met2", "met3")

        # Code lines rise from the bottom edge over both bus tracks to the
        # top gate pads, each beside its own switch.
        lines = {"code_t": x - CODE_X, "code_b": x + CODE_X}
        gate_top = um(left["gate_top"][0].top) + 0.2
        for net, line_x in lines.items():
            canvas.rect("met3", line_x - LINE / 2, 0.0, line_x + LINE / 2, gate_top)
            pin = canvas.rect("met3", line_x - LINE / 2, 0.0, line_x + LINE / 2, EDGE)
            canvas.port("met3", pin, f"{net}{cell}")

        # A vss line parts each code line from the bus stubs. Without it the
        # side walls put 0.19 fF more on the nearer stub's bus.
        for sign in (-1, 1):
            screen_x = x + sign * SCREEN_X
            canvas.rect("met3", screen_x - LINE / 2, SHIELD_LOW - BUS / 2, screen_x + LINE / 2, gate_top)
            for level in (SHIELD_LOW, SHIELD_HIGH):
                canvas.via(screen_x, level, "met2", "met3")

        # gates: code_t on the bottom pads, code_b on the top pads
        bottom = [left["gate_bottom"][0], right["gate_bottom"][0]]
        upper = [left["gate_top"][1], right["gate_top"][1]]
        land(canvas, bottom, lines["code_t"], short_of(lines["code_b"], lines["code_t"]))
        land(canvas, upper, lines["code_b"], short_of(lines["code_t"], lines["code_b"]))

        # detectors up to the top edge
        det_a_x, _ = centre(left["sd"][0])
        join(canvas, [left["sd"][0], right["sd"][2]], DEVICE_Y + DET_A_Y, det_a_x)
        join(canvas, [left["sd"][2], right["sd"][0]], DEVICE_Y + DET_B_Y, x)
        for net, line_x, low in (("det_a", det_a_x, DET_A_Y), ("det_b", x, DET_B_Y)):
            canvas.rect("met3", line_x - LINE / 2, DEVICE_Y + low, line_x + LINE / 2, top)
            pin = canvas.rect("met3", line_x - LINE / 2, top - EDGE, line_x + LINE / 2, top)
            canvas.port("met3", pin, f"{net}{cell}")

    # ------------------------------------------------------------------
    # Ports at the ends
    # ------------------------------------------------------------------
    for name, x0, x1 in (("bus_p", 0.0, EDGE), ("bus_n", width - EDGE, width)):
        canvas.port("met2", canvas.rect("met2", x0, LOWER - BUS / 2, x1, LOWER + BUS / 2), name)
    for level in (SHIELD_LOW, SHIELD_HIGH):
        for x0, x1 in ((0.0, EDGE), (width - EDGE, width)):
            canvas.port("met2", canvas.rect("met2", x0, level - BUS / 2, x1, level + BUS / 2), "vss")
    canvas.rect("boundary", 0.0, 0.0, width, top)

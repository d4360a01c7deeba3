# ----------------------------------------------------------------------
# devices.py  kit devices, vias and straight wires on sky130A
# ----------------------------------------------------------------------
import os
import pathlib
import subprocess

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 5  # nm

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------
LAYERS = {
    "nwell":    (64, 20),
    "hvi":      (75, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "boundary": (235, 4),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
LABEL_PURPOSE = 5
PIN_PURPOSE   = 16

# cut, size, space, enclosure below and above as (all sides, two opposite sides) in um
CUTS = {
    "li1":  ("mcon", 0.17, 0.19, (0.0,   0.0),   (0.03,  0.06)),
    "met1": ("via1", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.20, 0.20, (0.04,  0.085), (0.065, 0.065)),
    "met3": ("via3", 0.20, 0.20, (0.06,  0.09),  (0.065, 0.065)),
}

# minimum area (um2)
AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

MODELS = {
    "nfet_01v8":        "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt":    "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8":        "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt":    "sky130_fd_pr__pfet_01v8_lvt",
    "nfet_03v3_nvt":    "sky130_fd_pr__nfet_03v3_nvt",
    "res_high_po_0p35": "sky130_fd_pr__res_high_po_0p35",
    "cap_mim_m3_1":     "sky130_fd_pr__cap_mim_m3_1",
}


def nm(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 1000 / GRID)) * GRID


def um(value):
    """Database units back to um."""
    return value / 1000


def snap(value):
    return int(round(value / GRID)) * GRID


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------
class Canvas:
    """One cell being drawn, with its layout's layer indices."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, purpose=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if purpose is None else purpose)

    def box(self, name, box):
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def rect(self, name, x0, y0, x1, y1):
        """A rectangle given in um."""
        return self.box(name, db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def wire(self, name, points, width):
        """Straight segments in um between axis-aligned points, ends extended by half the width."""
        half = nm(width) // 2
        boxes = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"segment {xa, ya} to {xb, yb} is not straight")
            box = db.Box(nm(min(xa, xb)), nm(min(ya, yb)), nm(max(xa, xb)), nm(max(ya, yb))).enlarged(half, half)
            boxes.append(self.box(name, box))
        return boxes

    def cuts(self, below, box):
        """The largest array of cuts from metal below to the one above that fits in box (dbu)."""
        cut, size, space, inner, outer = CUTS[below]
        size, space, margin = nm(size), nm(space), nm(max(inner[1], outer[1]))
        inside = box.enlarged(-margin, -margin)
        count_x = max(1, (inside.width() + space) // (size + space))
        count_y = max(1, (inside.height() + space) // (size + space))
        span_x, span_y = count_x * size + (count_x - 1) * space, count_y * size + (count_y - 1) * space
        x0, y0 = snap(box.center().x - span_x / 2), snap(box.center().y - span_y / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cut, db.Box(x, y, x + size, y + size))
        return db.Box(x0, y0, x0 + span_x, y0 + span_y)

    def via(self, x, y, below, above, width=0.0, height=0.0, along=None, stretch=None):
        """A via stack centred at (x, y) um, its cut arrays filling width by height, with pads on every metal.

        along ("x" or "y") keeps the pads narrow across that direction, for a
        via on a minimum-width wire or between close neighbours. Pads short of
        a metal's minimum area grow in the stretch direction (default along).
        """
        low, high = METALS.index(below), METALS.index(above)
        centre = db.Point(nm(x), nm(y))
        region = db.Box(centre.x - nm(width) // 2, centre.y - nm(height) // 2,
                        centre.x + nm(width) // 2, centre.y + nm(height) // 2)
        for step in range(low, high):
            metal, upper = METALS[step], METALS[step + 1]
            enclose = nm(max(CUTS[metal][3][1], CUTS[metal][4][1]))
            array = self.cuts(metal, region.enlarged(enclose, enclose))
            for name, (small, large) in ((metal, CUTS[metal][3]), (upper, CUTS[metal][4])):
                grow_x, grow_y = (large, small) if along == "x" else (small, large) if along == "y" else (large, large)
                pad = array.enlarged(nm(grow_x), nm(grow_y))
                self.box(name, _at_least(pad, AREA[name], stretch or along))
        return region

    def port(self, name, box, text):
        """A port label with a small pin square at the middle of a solid metal box (dbu)."""
        middle = box.center()
        pin = db.Box(middle.x - 60, middle.y - 60, middle.x + 60, middle.y + 60)
        self.label(name, middle.x / 1000, middle.y / 1000, text, pin)

    def label(self, name, x, y, text, box=None):
        """A port label on metal, with a pin shape over box (dbu) when given."""
        number, _ = LAYERS[name]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        if box is not None:
            self.cell.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(box)

    # ------------------------------------------------------------------
    # Substrate and well taps
    # ------------------------------------------------------------------
    def tap(self, kind, x0, y0, x1, y1):
        """A tap strip in um with licon, li1, mcon and met1 over all of it; kind is "p" (substrate) or "n" (well)."""
        box = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.box("tap", box)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, box.enlarged(nm(0.125), nm(0.125)))
        if kind == "n":
            self.box("nwell", box.enlarged(nm(0.18), nm(0.18)))
        _licons(self, box.enlarged(-nm(0.12), -nm(0.12)))
        li = box.enlarged(-nm(0.04), -nm(0.04))
        self.box("li1", li)
        self.cuts("li1", li)
        self.box("met1", li)
        return box


def _at_least(box, area, along):
    """Stretches a pad to a minimum area, along one direction or square."""
    need = area * 1e6 * 1.02
    if box.width() * box.height() >= need:
        return box
    if along == "x":
        return box.enlarged(snap((need / box.height() - box.width()) / 2 + GRID), 0)
    if along == "y":
        return box.enlarged(0, snap((need / box.width() - box.height()) / 2 + GRID))
    side = need ** 0.5
    return box.enlarged(snap(max(0, side - box.width()) / 2 + GRID), snap(max(0, side - box.height()) / 2 + GRID))


def _licons(canvas, box):
    size, space = nm(0.17), nm(0.17)
    count_x = max(1, (box.width() + space) // (size + space))
    count_y = max(1, (box.height() + space) // (size + space))
    x0 = snap(box.center().x - (count_x * size + (count_x - 1) * space) / 2)
    y0 = snap(box.center().y - (count_y * size + (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            canvas.box("licon", db.Box(x, y, x + size, y + size))


# ----------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------
class Device:
    """A generated device cell and its terminals (dbu, cell coordinates)."""

    def __init__(self, kind, cell, terminals):
        self.kind = kind
        self.cell = cell
        self.terminals = terminals

    def __getitem__(self, name):
        return self.terminals[name]


class Placed:
    """A device instance; terminals come back in the parent's coordinates."""

    def __init__(self, device, trans):
        self.device = device
        self.trans = trans

    def __getitem__(self, name):
        value = self.device.terminals[name]
        if isinstance(value, list):
            return sorted((self.trans * box for box in value), key=lambda box: (box.left, box.bottom))
        return self.trans * value


class Kit:
    """Generates each kit device once through Magic and copies it into the layout."""

    def __init__(self, layout, prefix, folder=None):
        self.layout = layout
        self.prefix = prefix
        self.folder = pathlib.Path(folder or ROOT / "build" / "layout" / "devices")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache = {}
        self.devices = {}

    def _generate(self, model, params):
        words = [MODELS[model]] + [f"{key}{value}" for key, value in sorted(params.items())]
        name = (self.prefix + "__" + "_".join(words).replace("sky130_fd_pr__", "")).replace(".", "p").replace("-", "m")
        if name in self.cache:
            return self.cache[name]
        path = self.folder / f"{name}.gds"
        script = self.folder / f"{name}.tcl"
        settings = " ".join(f"{key} {value}" for key, value in params.items())
        script.write_text(f"source {ROOT / 'layout' / 'devices.tcl'}\n"
                          f"draw_device {name} {MODELS[model]} {{{settings}}} {path}\n"
                          "quit -noprompt\n")
        if not os.environ.get("PDK_ROOT"):
            raise RuntimeError("PDK_ROOT is not set, so the kit's device generators cannot be found")
        rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                             cwd=self.folder, capture_output=True, text=True)
        if run.returncode or not path.exists():
            raise RuntimeError(f"Magic did not draw {name}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        source = db.Layout()
        source.read(str(path))
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        self.cache[name] = cell
        return cell

    def mos(self, model, w, l, nf=1, ring=True):
        """A MOSFET of nf fingers, each w wide, with its guard ring (the body tie) on met1."""
        key = ("mos", model, w, l, nf, ring)
        if key in self.devices:
            return self.devices[key]
        cell = self._generate(model, {"w": w, "l": l, "nf": nf, "guard": int(ring)})
        inner = _shapes(self.layout, cell, "met1")
        for pad in inner:
            if pad.top < 0 or pad.bottom > 0:
                _widen(self.layout, cell, pad)
        frame = _frame(self.layout, cell) if ring else None
        strips = sorted((box for box in inner if box.bottom < 0 < box.top), key=lambda box: box.left)
        terminals = {
            "sd":          strips,
            "gate_top":    sorted((box for box in inner if box.bottom > 0), key=lambda box: box.left),
            "gate_bottom": sorted((box for box in inner if box.top < 0), key=lambda box: box.left),
        }
        if ring:
            terminals.update(_ring(self.layout, cell, frame))
        self.devices[key] = Device("mos", cell, terminals)
        return self.devices[key]

    def resistor(self, l, ring=True):
        """A res_high_po_0p35 drawn vertically; "ends" are its bottom and top met1 heads."""
        key = ("resistor", l, ring)
        if key in self.devices:
            return self.devices[key]
        cell = self._generate("res_high_po_0p35", {"l": l, "guard": int(ring)})
        terminals = {"ends": sorted(_shapes(self.layout, cell, "met1"), key=lambda box: box.bottom)}
        frame = _frame(self.layout, cell) if ring else None
        if ring:
            terminals.update(_ring(self.layout, cell, frame))
        self.devices[key] = Device("resistor", cell, terminals)
        return self.devices[key]

    def mim(self, w, l):
        """A cap_mim_m3_1; "top" is the met4 over the top plate, "bottom" the met4 strip on the bottom plate."""
        cell = self._generate("cap_mim_m3_1", {"w": w, "l": l})
        met4 = sorted(_shapes(self.layout, cell, "met4"), key=lambda box: box.left)
        met3 = _shapes(self.layout, cell, "met3")
        capm = _shapes(self.layout, cell, "capm")
        return Device("mim", cell, {"top": met4[0], "bottom": met4[-1], "plate": met3[0], "capm": capm[0]})


def _shapes(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return [polygon.bbox() for polygon in region.each()]


def _widen(layout, cell, pad):
    """Grows a gate pad sideways to met1's minimum area (m1.6); one finger's pad is short of it."""
    short = nm(0.09 / (pad.height() / 1000)) - pad.width()
    if short > 0:
        cell.shapes(layout.layer(*LAYERS["met1"])).insert(pad.enlarged(snap(short / 2 + GRID), 0))


def _frame(layout, cell):
    """mcon and a met1 frame along the guard ring's li1, drawn here because the kit's ring vias collide at corners."""
    li = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["li1"]))).merged()
    outer = max((polygon.bbox() for polygon in li.each()), key=lambda box: box.area())
    probe = db.Region(db.Box(outer.left, -1, outer.right, 1)) & li
    width = min((polygon.bbox() for polygon in probe.each()), key=lambda box: box.left).width()
    centre = outer.enlarged(-width // 2, -width // 2)
    size, pitch, half = nm(0.17), nm(0.36), nm(0.17) // 2
    mcon = cell.shapes(layout.layer(*LAYERS["mcon"]))

    def line(start, stop, fixed, vertical):
        count = (stop - start) // pitch + 1
        first = snap((start + stop - (count - 1) * pitch) / 2)
        for k in range(count):
            along = first + k * pitch
            x, y = (fixed, along) if vertical else (along, fixed)
            mcon.insert(db.Box(x - half, y - half, x - half + size, y - half + size))

    inset = nm(0.035)  # m1.5: 0.06 of met1 beyond a corner cut in one direction
    line(centre.left + inset, centre.right - inset, centre.bottom, False)
    line(centre.left + inset, centre.right - inset, centre.top, False)
    line(centre.bottom + pitch, centre.top - pitch, centre.left, True)
    line(centre.bottom + pitch, centre.top - pitch, centre.right, True)
    frame = db.Region(centre.enlarged(nm(0.115), nm(0.115))) - db.Region(centre.enlarged(-nm(0.115), -nm(0.115)))
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(frame)
    return centre.enlarged(nm(0.115), nm(0.115))


def _ring(layout, cell, frame):
    """The outer edges of the guard ring's met1 frame and of its tap."""
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["tap"]))).merged()
    outer = max((polygon.bbox() for polygon in tap.each()), key=lambda box: box.area())
    return {"frame": frame, "tap": outer}


def labels(layout, cell, trans):
    """Every port label of a cell, name to its places in um under trans, in the cell's order."""
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_PURPOSE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = trans * shape.text.position()
                found.setdefault(shape.text.string, []).append((um(point.x), um(point.y)))
    return found


def place(canvas, device, x, y, mirror=False):
    """An instance with its origin at (x, y) um; mirror flips it about its vertical axis."""
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
    canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
    return Placed(device, trans)


def row(canvas, devices, x, y, mirrors=None, gap=0.4):
    """Devices left to right from x um, centred on y um, their guard rings gap um apart and joined.

    Rings are not shared: their contacts would overlap off pitch. The gap
    clears the implant spacing; n-wells and met1 frames are bridged across it.
    """
    placed, left = [], nm(x)
    for index, device in enumerate(devices):
        mirror = bool(mirrors and mirrors[index])
        outline = device.cell.bbox()
        origin = left + (outline.right if mirror else -outline.left)
        placed.append(place(canvas, device, origin / 1000, y, mirror))
        if index:
            bridge(canvas, placed[-2], placed[-1])
        left = (placed[-1].trans * outline).right + nm(gap)
    return placed


def bridge(canvas, first, second):
    well = db.Region(first.device.cell.begin_shapes_rec(canvas.layer("nwell"))).transformed(first.trans)
    if not well.is_empty():
        one, two = first.trans * first.device.cell.bbox(), second.trans * second.device.cell.bbox()
        canvas.box("nwell", db.Box(one.right, max(one.bottom, two.bottom), two.left, min(one.top, two.top)))
    one, two = first["frame"], second["frame"]
    low, high = max(one.bottom, two.bottom), min(one.top, two.top)
    middle = (low + high) // 2
    canvas.box("met1", db.Box(one.right - nm(0.1), middle - nm(0.5), two.left + nm(0.1), middle + nm(0.5)))


# ----------------------------------------------------------------------
# Device wiring
# ----------------------------------------------------------------------
def strap(canvas, placed, indices, y, layer="met2", width=0.32):
    """Joins the source or drain strips listed by index at height y um above the device's origin with a bar on met2 or above."""
    strips = placed["sd"]
    y += placed.trans.disp.y / 1000
    chosen = [strips[index] for index in indices]
    for box in chosen:
        canvas.via(box.center().x / 1000, y, "met1", layer, along="y")
    left, right = min(box.center().x for box in chosen), max(box.center().x for box in chosen)
    bar = canvas.rect(layer, left / 1000 - width / 2, y - width / 2, right / 1000 + width / 2, y + width / 2)
    return bar


def gate_bar(canvas, placed, side="top", up_to=None):
    """Joins every finger's gate pad on one side with a met1 bar inside the guard ring.

    up_to puts a via stack from the bar to that metal at the bar's middle,
    which is how a gate leaves the ring.
    """
    pads = placed[f"gate_{side}"]
    bar = db.Box(min(box.left for box in pads), min(box.bottom for box in pads),
                 max(box.right for box in pads), max(box.top for box in pads))
    canvas.box("met1", bar)
    if up_to:
        canvas.via(bar.center().x / 1000, bar.center().y / 1000, "met1", up_to, along="x", stretch="y")
    return bar


def tie(canvas, placed):
    """Ties a dummy's gate, source and drain to its guard ring with met1 over all of it."""
    return canvas.box("met1", placed["frame"])


def even(device):
    return list(range(0, len(device["sd"]), 2))


def odd(device):
    return list(range(1, len(device["sd"]), 2))


# ----------------------------------------------------------------------
# Unit capacitor arrays
# ----------------------------------------------------------------------
def mim_array(canvas, kit, unit, columns, rows, x, y, dummy=4.0, bus=1.0, gap=1.5, sides=None, mirror_left=False,
              order=None):
    """Columns of unit MIM capacitors within a ring of dummies, its lower left corner at (x, y) um.

    columns lists one (top net, bottom net) a column. Each column's top plates
    run up to a met3 bus above the array and its bottom plates down to one below.
    Dummies short their plates: those of the top row to the column's top net,
    of the bottom row to its bottom net, and the side columns to the last net
    of the bottom buses, which is returned as "dummy".
    Returns {net: met3 bus box (dbu)}. A net may be a top net of some columns
    and a bottom net of others (floating capacitors); it then has a bus on each
    side, the returned one is the lower, and sides, when given a dict, gets
    {(net, "top"): box, (net, "bottom"): box} for every bus.
    mirror_left draws the left half of the columns mirrored, bottom-plate strip
    on the left, so that the array is its own mirror image. order, a dict with
    "top" and "bottom" lists of nets, sets the buses' order outward from the
    array (by default the columns' order).
    """
    widths = [dummy] + [unit] * len(columns) + [dummy]
    heights = [dummy] + [unit] * rows + [dummy]
    cells = {(w, h): kit.mim(w, h) for w in set(widths) for h in set(heights)}
    space = nm(1.6)
    grid = {}
    left = nm(x)
    for i, width in enumerate(widths):
        bottom = nm(y)
        for j, height in enumerate(heights):
            device = cells[(width, height)]
            flip = mirror_left and 2 * i < len(widths)
            origin = (left + device["plate"].right if flip else left - device["plate"].left, bottom - device["plate"].bottom)
            grid[i, j] = place(canvas, device, origin[0] / 1000, origin[1] / 1000, flip)
            bottom += device["plate"].height() + space
        left += cells[(width, unit)]["plate"].width() + nm(1.2)  # capm.11: 1.34 from unrelated met3
    columns = [None] + list(columns) + [None]
    order = order or {}
    top_nets = list(dict.fromkeys(list(order.get("top", [])) + [pair[0] for pair in columns if pair]))
    bottom_nets = list(dict.fromkeys(list(order.get("bottom", [])) + [pair[1] for pair in columns if pair])) + ["dummy"]
    last = len(heights) - 1
    array = grid[0, 0]["plate"] + grid[len(widths) - 1, last]["plate"]
    upper, lower = {}, {}
    pitch = nm(bus + gap)
    for k, net in enumerate(top_nets):
        base = array.top + nm(gap) + k * pitch
        upper[net] = canvas.box("met3", db.Box(array.left, base, array.right, base + nm(bus)))
    for k, net in enumerate(bottom_nets):
        top = array.bottom - nm(gap) - k * pitch
        lower[net] = canvas.box("met3", db.Box(array.left, top - nm(bus), array.right, top))
    buses = {**upper, **lower}
    if sides is not None:
        sides.update({(net, "top"): box for net, box in upper.items()})
        sides.update({(net, "bottom"): box for net, box in lower.items()})
    for i, pair in enumerate(columns):
        for j in range(len(heights)):
            unit_here, above = grid[i, j], grid.get((i, j + 1))
            shorted = pair is None or j in (0, last)
            if shorted:
                middle = unit_here["bottom"].center().y
                plate, strip = unit_here["top"], unit_here["bottom"]
                inner = (plate.right, strip.left) if plate.left < strip.left else (strip.right, plate.left)
                bridge = db.Box(inner[0], middle - nm(0.5), inner[1], middle + nm(0.5))
                canvas.box("met4", bridge)
            if above is None:
                continue
            joins_bottom = pair is None or j < last - 1
            joins_top = pair is None or j > 0
            if joins_bottom:
                canvas.box("met3", db.Box(unit_here["plate"].left, unit_here["plate"].top, unit_here["plate"].right, above["plate"].bottom))
                canvas.box("met4", db.Box(unit_here["bottom"].left, unit_here["bottom"].top, unit_here["bottom"].right, above["bottom"].bottom))
            if joins_top:
                canvas.box("met4", db.Box(unit_here["top"].left + nm(1.0), unit_here["top"].top, unit_here["top"].right - nm(1.0), above["top"].bottom))
        lowest, highest = grid[i, 0], grid[i, last]
        if pair is None:
            target = lower["dummy"]
            drop = lowest["bottom"]
            canvas.box("met4", db.Box(drop.left, target.bottom, drop.right, drop.bottom))
            _land(canvas, drop.left, drop.right, target)
            continue
        target = upper[pair[0]]
        rise = highest["top"]
        stem = db.Box(rise.center().x - nm(bus) // 2, rise.top, rise.center().x + nm(bus) // 2, target.top)
        canvas.box("met4", stem)
        _land(canvas, stem.left, stem.right, target)
        target = lower[pair[1]]
        drop = lowest["bottom"]
        canvas.box("met4", db.Box(drop.left, target.bottom, drop.right, drop.bottom))
        _land(canvas, drop.left, drop.right, target)
    return buses


def _land(canvas, left, right, bus):
    """via3 from a met4 stem onto a met3 bus where they cross."""
    region = db.Box(left, bus.bottom, right, bus.top)
    canvas.cuts("met3", region)

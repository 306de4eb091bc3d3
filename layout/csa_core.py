import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met3.label": (70, 5), "met3.pin": (70, 16),
}

# cut, its size, spacing and the enclosure asked of the metals on both sides (nm)
CUTS = {
    ("li", "met1"): ("mcon", 170, 190, 60),
    ("met1", "met2"): ("via", 150, 170, 85),
    ("met2", "met3"): ("via2", 200, 200, 85),
    ("met3", "met4"): ("via3", 200, 200, 90),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

LICON = 170
LICON_PITCH = 340
GATE_CLEAR = 75
COLUMN = LICON + 2 * GATE_CLEAR
# contacts stand further off the capacitor gates, to keep the in to fb fringe small
CAP_CLEAR = 400
DIFF_END = 60
TAP_WIDTH = 410
BUS = 500
STUB = 400
CLEAR = 200

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, layer, x0, y0, x1, y1):
    box = db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
    assert box.width() % 5 == 0 and box.height() % 5 == 0 and box.left % 5 == 0 and box.bottom % 5 == 0, box
    cell.shapes(LAYER[layer]).insert(box)
    return box


def grid(value):
    return int(round(value / 5.0)) * 5


def cut_row(start, stop, size, space):
    count = (stop - start + space) // (size + space)
    assert count >= 1, (start, stop, size)
    used = count * size + (count - 1) * space
    first = grid(start + (stop - start - used) / 2)
    return [first + i * (size + space) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    for x in cut_row(x0, x1, size, space):
        for y in cut_row(y0, y1, size, space):
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, lower, upper):
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)
    for below, above in zip(levels, levels[1:]):
        name, size, space, enclosure = CUTS[(below, above)]
        cuts(cell, name, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size, space)


class Block:
    """A placed device or group: its cell, its pins for the router and its met2 obstacles."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.well = None

    def pin(self, net, *boxes, layer="met1"):
        self.pins.append((net, layer, list(boxes)))

    def bbox(self):
        return self.cell.bbox()


def contacted_strip(cell, x_center, y0, y1, mcon=True):
    """licon column in diffusion with li over it and, unless asked not to, mcons for a met1 strip;
    returns the y extent that strip must cover."""
    x0 = x_center - LICON // 2
    licons = cut_row(y0 + DIFF_END, y1 - DIFF_END, LICON, LICON_PITCH - LICON)
    for y in licons:
        rect(cell, "licon", x0, y, x0 + LICON, y + LICON)
    rect(cell, "li", x0, licons[0] - 80, x0 + LICON, licons[-1] + LICON + 80)
    mcons = cut_row(licons[0], licons[-1] + LICON, 170, 190)
    for y in mcons if mcon else []:
        rect(cell, "mcon", x0, y, x0 + 170, y + 170)
    return mcons[0] - 60, mcons[-1] + 170 + 60


def tap_strip(cell, x0, x1, y0, kind):
    """A contacted tap from x0 to x1, TAP_WIDTH tall; kind n sits in an nwell. Returns its met1 box."""
    y1 = y0 + TAP_WIDTH
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    cuts(cell, "licon", x0 + 120, y0 + 120, x1 - 120, y1 - 120, LICON, LICON)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170, 190)
    return rect(cell, "met1", x0, y0, x1, y1)


def mos(name, kind, w, l, fingers, drain, gate, source, dummies=False, lvt=False, body=None, tap=True,
        series=False):
    """Fingers of one device in one diffusion, sources on even columns. The gate bar runs below the
    diffusion and ends in a pad at each side; sources meet in a met1 bus below, drains in one above.
    With dummies, one shorted finger at each end sits on the source net, so fingers must be even.
    In series, the fingers form a stack from source to drain and only its ends are contacted.
    A tap above the drain bus ties the body to vdd or vss, or to body in a well of its own."""
    block = Block(name)
    cell = block.cell
    assert not dummies or fingers % 2 == 0
    pitch = l + COLUMN
    columns = fingers + 1 + (2 if dummies else 0)
    first = DIFF_END + LICON // 2
    centers = [first + i * pitch for i in range(columns)]
    diff_x1 = centers[-1] + LICON // 2 + DIFF_END
    rect(cell, "diff", 0, 0, diff_x1, w)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, -125, -125, diff_x1 + 125, w + 125)
    if lvt:
        rect(cell, "lvtn", -180, -180, diff_x1 + 180, w + 180)

    # gate fingers and the bar that joins them
    gates = [centers[i] + LICON // 2 + GATE_CLEAR for i in range(columns - 1)]
    active = gates[1:-1] if dummies else gates
    for x in gates:
        rect(cell, "poly", x, -150 if x not in active else -210, x + l, w + 150)
    bar_x0, bar_x1 = active[0], active[-1] + l
    if bar_x1 - bar_x0 < LICON + 160:
        middle = grid((bar_x0 + bar_x1) / 2)
        bar_x0, bar_x1 = middle - 165, middle + 165
    rect(cell, "poly", bar_x0, -540, bar_x1, -210)
    licons = cut_row(bar_x0 + 80, bar_x1 - 80, LICON, LICON)
    for x in licons:
        rect(cell, "licon", x, -460, x + LICON, -290)
    rect(cell, "npc", bar_x0 - 20, -560, bar_x1 + 20, -190)
    pad_left = centers[0] - LICON // 2 - 300 - 500
    pad_right = centers[-1] + LICON // 2 + 300
    rect(cell, "li", pad_left, -540, pad_right + 500, -210)
    pads = []
    for x in (pad_left, pad_right):
        rect(cell, "li", x, -600, x + 500, -150)
        cuts(cell, "mcon", x + 60, -600 + 60, x + 440, -150 - 60, 170, 190)
        pads.append(rect(cell, "met1", x, -600, x + 500, -150))
    if series and fingers > 1:
        # no column lies between the stack's ends, so its gate bar carries a met1 strip as a longer pin
        x0, x1 = centers[0] + 115 + 200, centers[-1] - 115 - 200
        cuts(cell, "mcon", x0 + 60, -540 + 80, x1 - 60, -210 - 80, 170, 190)
        pads.append(rect(cell, "met1", x0, -600, x1, -150))
    block.pin(gate, *pads)

    # source and drain columns
    spans = {source: [], drain: []}
    for i, x in enumerate(centers):
        if series and 0 < i < columns - 1:
            continue
        is_source = i == 0 if series else (i - (1 if dummies else 0)) % 2 == 0 or (dummies and i in (0, columns - 1))
        m0, m1 = contacted_strip(cell, x, 0, w)
        if is_source:
            rect(cell, "met1", x - 115, -1240, x + 115, m1)
        else:
            rect(cell, "met1", x - 115, m0, x + 115, w + 800)
        spans[source if is_source else drain].append(x)

    # dummies: gate, both sides and the source joined in li above the diffusion
    if dummies:
        for ends, gate_x in (((centers[0], centers[1]), gates[0]), ((centers[-2], centers[-1]), gates[-1])):
            pad_x0 = min(gate_x, gate_x + l // 2 - 165)
            pad_x1 = max(gate_x + l, gate_x + l // 2 + 165)
            rect(cell, "poly", pad_x0, w + 150, pad_x1, w + 500)
            for x in cut_row(pad_x0 + 80, pad_x1 - 80, LICON, LICON):
                rect(cell, "licon", x, w + 250, x + LICON, w + 420)
            rect(cell, "npc", pad_x0 - 100, w + 150, pad_x1 + 100, w + 520)
            rect(cell, "li", ends[0] - LICON // 2, 0, ends[1] + LICON // 2, w + 500)

    # both buses run the full width, past the gate pads, so each terminal has room for its run
    full = (pad_left, max(pad_right + 500, pad_left + 3000))
    block.pin(source, rect(cell, "met1", full[0], -1240, full[1], -740))
    if spans[drain]:
        block.pin(drain, rect(cell, "met1", full[0], w + 300, full[1], w + 800))

    if kind == "p":
        block.well = "vdd" if body is None else body
    if tap:
        # a second tap below the source bus keeps tall fingers within the latch-up distance
        for y in [w + 1000] + ([-1240 - 200 - TAP_WIDTH] if w > 12000 else []):
            strip = tap_strip(cell, full[0], full[1], y, "n" if kind == "p" else "p")
            block.pin(body or ("vdd" if kind == "p" else "vss"), strip)
    if body is not None:
        bottom = -1240 - 200 - TAP_WIDTH - 400 if tap and w > 12000 else -400
        rect(cell, "nwell", full[0] - 400, bottom, full[1] + 400, w + 1000 + TAP_WIDTH + 400)
    return block


def ring(block, kind, net, gap=400):
    """A contacted tap ring around a block, placed in a new block that holds both."""
    outer = Block(block.cell.name + "_ring")
    outer.cell.insert(db.CellInstArray(block.cell.cell_index(), db.Trans()))
    box = block.bbox()
    x0, y0, x1, y1 = box.left - gap - TAP_WIDTH, box.bottom - gap - TAP_WIDTH, box.right + gap, box.top + gap
    x0, y0 = grid(x0), grid(y0)
    sides = [
        tap_strip(outer.cell, x0, x1 + TAP_WIDTH, y1, kind),
        tap_strip(outer.cell, x0, x1 + TAP_WIDTH, y0, kind),
    ]
    for x in (x0, x1):
        cell = outer.cell
        rect(cell, "tap", x, y0, x + TAP_WIDTH, y1 + TAP_WIDTH)
        rect(cell, "nsdm" if kind == "n" else "psdm", x - 125, y0 - 125, x + TAP_WIDTH + 125, y1 + TAP_WIDTH + 125)
        cuts(cell, "licon", x + 120, y0 + TAP_WIDTH + 200, x + TAP_WIDTH - 120, y1 - 200, LICON, LICON)
        rect(cell, "li", x, y0, x + TAP_WIDTH, y1 + TAP_WIDTH)
        cuts(cell, "mcon", x + 60, y0 + TAP_WIDTH + 200, x + TAP_WIDTH - 60, y1 - 200, 170, 190)
        rect(cell, "met1", x, y0, x + TAP_WIDTH, y1 + TAP_WIDTH)
    for side, x, link_y0, link_y1 in getattr(block, "links", []):
        rect(outer.cell, "li", x0 + TAP_WIDTH // 2 if side == "left" else x, link_y0,
             x if side == "left" else x1 + TAP_WIDTH // 2, link_y1)
    outer.pins = list(block.pins)
    outer.obstacles = list(getattr(block, "obstacles", []))
    outer.pin(net, *sides)
    outer.well = block.well
    return outer


def capacitor_array(name, w, l, columns, rows, gate, plate, dummies=()):
    """MOS capacitors as separate nfet units in a grid, gate on one net and drain and source on the
    other, body on the substrate. Each row has a gate bus above it and a plate bus below it, joined
    by met2 at the left (gate) and right (plate), and the top row's buses are the pins. Dummy units have every terminal in one li sheet,
    which the ring around the array ties to vss."""
    block = Block(name)
    cell = block.cell
    unit_x = l + 2 * (CAP_CLEAR + LICON + DIFF_END)
    step_x = unit_x + 800
    step_y = w + 3000
    join_gate_x = -1400
    join_plate_x = columns * step_x
    x_end = columns * step_x - 800
    gate_buses, plate_buses = [], []
    block.links = []
    for r in range(rows):
        y = r * step_y
        rect(cell, "nsdm", -125, y - 125, x_end + 125, y + w + 125)
        for c in range(columns):
            x = c * step_x
            dummy = (r, c) in dummies
            rect(cell, "diff", x, y, x + unit_x, y + w)
            gate_x0 = x + DIFF_END + LICON + CAP_CLEAR
            rect(cell, "poly", gate_x0, y - 150, gate_x0 + l, y + w + 530)
            for cx in cut_row(gate_x0 + 80, gate_x0 + l - 80, LICON, LICON):
                rect(cell, "licon", cx, y + w + 280, cx + LICON, y + w + 450)
            rect(cell, "npc", gate_x0 - 20, y + w + 180, gate_x0 + l + 20, y + w + 550)
            rect(cell, "li", gate_x0, y + w + 200, gate_x0 + l, y + w + 530)
            sides = [x + DIFF_END + LICON // 2, x + unit_x - DIFF_END - LICON // 2]
            _, strip_top = contacted_strip(cell, sides[0], y, y + w, mcon=not dummy)
            contacted_strip(cell, sides[1], y, y + w, mcon=False)
            if dummy:
                rect(cell, "li", sides[0] - 85, y - 400, sides[1] + 85, y + w + 530)
                side, edge = ("left", sides[0] - 85) if c == 0 else ("right", sides[1] + 85)
                block.links.append((side, edge, y + w // 2 - 200, y + w // 2 + 200))
            else:
                # the source side reaches the plate bus through the drain side, by li under the unit
                rect(cell, "li", sides[0] - 85, y - 400, sides[1] + 85, y + 200)
                rect(cell, "met1", sides[0] - 115, y - 900, sides[0] + 115, strip_top)
                cuts(cell, "mcon", gate_x0 + 60, y + w + 260, gate_x0 + l - 60, y + w + 470, 170, 190)
        gate_buses.append(rect(cell, "met1", join_gate_x, y + w + 200, x_end, y + w + 700))
        if r < rows - 1:
            # substrate tap between rows, so no unit lies far from a tap
            tap_strip(cell, 0, x_end, y + w + 1000, "p")
            block.links += [("left", 0, y + w + 1000, y + w + 1000 + TAP_WIDTH),
                            ("right", x_end, y + w + 1000, y + w + 1000 + TAP_WIDTH)]
        plate_buses.append(rect(cell, "met1", 0, y - 900, join_plate_x + 600, y - 400))
    block.obstacles = []
    for x, net, buses in ((join_gate_x, gate, gate_buses), (join_plate_x, plate, plate_buses)):
        join = rect(cell, "met2", x, buses[0].bottom, x + 600, buses[-1].top)
        for bus in buses:
            via_stack(cell, x, bus.bottom, x + 600, bus.top, "met1", "met2")
        block.pin(net, buses[-1])
        block.obstacles.append((net, join))
    return block


def mim(name, w, l, top, bottom):
    """cap_mim_m3_1: capm over a met3 bottom plate. Along the side toward the channel the bottom plate
    runs on as a met3 strip and the top plate as a met4 strip 1.5 um beyond it, so the router can
    drop onto either anywhere along its length."""
    block = Block(name)
    cell = block.cell
    rect(cell, "capm", 0, 0, w, l)
    rect(cell, "met3", -500, -500, w + 500, l + 1200)
    cuts(cell, "via3", 200, 200, w - 200, l - 200, 200, 800)
    # a narrow neck crosses the bottom plate's strip, which keeps the plates' stray overlap small
    rect(cell, "met4", 0, 0, w, l)
    rect(cell, "met4", 0, l, min(w, 3000), l + 2700)
    rect(cell, "met4", 0, l + 2700, w, l + 3700)
    block.pin(top, db.Box(0, l + 2700, w, l + 3700), layer="met4")
    block.pin(bottom, db.Box(-500, l + 600, w + 500, l + 1200), layer="met3")
    return block


def flipped(block):
    """The block mirrored top to bottom, for a row above the channel."""
    mirror = db.Trans(db.Trans.M0)
    block.cell.transform(mirror)
    block.pins = [(net, layer, [box.transformed(mirror) for box in boxes]) for net, layer, boxes in block.pins]
    return block


def poly_resistor(name, w, l, segments, a, b, body="vss"):
    """res_high_po as straight segments side by side, in series through li joints at alternate ends;
    the heads carry the kit cell's 2 um licon slots at its pitch."""
    block = Block(name)
    cell = block.cell
    pitch = w + 600
    length = grid(l / segments)
    right = (segments - 1) * pitch + w
    slots = max(1, 1 + (w - 190 - 570) // 710)
    for i in range(segments):
        x = i * pitch
        rect(cell, "poly", x, -2080, x + w, length + 2080)
        rect(cell, "polyres", x, 0, x + w, length)
        rect(cell, "npc", x - 95, -2175, x + w + 95, length + 2175)
        for y in (-2000, length):
            first = x + (w - 190 - (slots - 1) * 710) // 2
            for k in range(slots):
                rect(cell, "licon", first + k * 710, y, first + k * 710 + 190, y + 2000)
            rect(cell, "li", x, y - 80, x + w, y + 2080)
    rect(cell, "psdm", -110, -2190, right + 110, length + 2190)
    margin = max(200, (1270 - w) // 2)
    rect(cell, "rpm", -margin, -2280, right + margin, length + 2280)

    # joints, then the two free heads as pins
    for i in range(segments - 1):
        y = length if i % 2 == 0 else -2000
        rect(cell, "li", i * pitch, y - 80, (i + 1) * pitch + w, y + 2080)
    last = (segments - 1) * pitch
    for net, x, y in ((a, 0, -2000), (b, last, length if segments % 2 else -2000)):
        cuts(cell, "mcon", x, y + 60, x + w, y + 1940, 170, 190)
        middle = x + w // 2
        half = max(250, w // 2)
        outward = (y - 1200, y + 2020) if y < 0 else (y - 20, y + 3200)
        rect(cell, "met1", middle - half, outward[0], middle + half, outward[1])

        # a wide landing beyond the head, away from the other terminal, leaves the router a choice
        y0, y1 = (outward[0], outward[0] + 500) if y < 0 else (outward[1] - 500, outward[1])
        x0, x1 = (middle - 5000, middle + half) if net == a else (middle - half, middle + 5000)
        block.pin(net, rect(cell, "met1", x0, y0, x1, y1))
    return block


def um(value):
    return grid(value * 1000)


def p(name, w, l, fingers, drain, gate, source, **options):
    return mos(name, "p", um(w), um(l), fingers, drain, gate, source, **options)


def n(name, w, l, fingers, drain, gate, source, **options):
    return mos(name, "n", um(w), um(l), fingers, drain, gate, source, **options)


def res(name, w, l, segments, a, b):
    return poly_resistor(name, um(w), um(l), segments, a, b)


# placement: rows above the channel hold the pfets, rows below it the nfets, resistors and the
# feedback capacitor; the large mims lie over the rows below, clear of the input and feedback nets
ABOVE = [
    [
        ring(p("min", 15, 0.5, 60, "dr", "in", "vdd", dummies=True, lvt=True, tap=False), "n", "vdd"),
        p("mrp", 0.42, 0.15, 1, "in", "clearb", "fb"),
        p("mrr", 0.42, 1.5, 1, "in", "rstb", "fb"),
        p("mcr", 1, 0.15, 1, "in", "rstb", "cr"),
        p("mic", 20, 0.5, 20, "fold", "vss", "dr"),
        p("mm1", 20, 1, 2, "o1", "o1", "m1s", lvt=True),
        p("mm2", 20, 1, 2, "o2", "o1", "m2s", lvt=True),
        p("mpu", 20, 2, 20, "out", "vbp", "vdd"),
        p("mskr", 10, 2, 10, "nsk", "vbp", "vdd"),
        p("mvnr", 10, 2, 2, "vnc", "vbp", "vdd"),
        p("mfnb", 4, 0.15, 1, "nskf", "rstb", "nsk"),
        p("mfcb", 4, 0.15, 1, "vncf", "rstb", "vnc"),
        p("mri", 1, 0.15, 1, "rstb", "rst", "vdd"),
        p("mci", 1, 0.15, 1, "clearb", "clear", "vdd"),
        p("mfd", 20, 1, 1, "nskg", "nskg", "nsk", body="nsk"),
        p("mfr", 0.42, 20, 2, "nskf", "nskg", "nsk", body="nsk", series=True),
    ],
    [
        p("mfe", 20, 1, 1, "vncg", "vncg", "vnc", body="vnc"),
        p("mfc", 0.42, 20, 2, "vncf", "vncg", "vnc", body="vnc", series=True),
    ],
]
BELOW = [
    [
        n("msk", 10, 1, 20, "fold", "nskf", "skd"),
        n("mskd", 10, 1, 1, "nsk", "nsk", "skdr"),
        n("mss", 10, 1, 1, "o2", "nskf", "ssd"),
        n("mnc", 10, 1, 8, "o1", "vncf", "fold"),
        n("mvnd", 8, 0.5, 2, "vnc", "vnc", "vncr"),
        n("mo", 8, 0.5, 2, "out", "o2", "vss"),
        n("mopd", 1, 0.15, 1, "o2", "pd", "vss"),
        n("mskpd", 1, 0.15, 1, "nsk", "pd", "vss"),
        n("mvnpd", 1, 0.15, 1, "vnc", "pd", "vss"),
        n("mfnn", 4, 0.15, 1, "nskf", "rst", "nsk"),
        n("mfcn", 4, 0.15, 1, "vncf", "rst", "vnc"),
        n("mrn", 0.42, 0.15, 1, "in", "clear", "fb"),
        n("mrrn", 0.5, 1.5, 1, "in", "rst", "fb"),
        n("mrin", 0.5, 0.15, 1, "rstb", "rst", "vss"),
        n("mcin", 0.5, 0.15, 1, "clearb", "clear", "vss"),
        n("mfs", 0.5, 20, 3, "nskg", "vbn", "vss", series=True),
        n("mft", 0.5, 20, 3, "vncg", "vbn", "vss", series=True),
    ],
    [
        ring(capacitor_array("mcf", um(10), um(10), 5, 3, "in", "fb", dummies=((1, 0), (1, 4))), "p", "vss", gap=600),
        mim("cf", um(5.5), um(3.05), "in", "fb"),
        mim("cr", um(27), um(27), "cr", "fb"),
        res("rvn", 0.69, 310, 10, "vncr", "vss"),
        res("rsk", 5.73, 13.4, 1, "skd", "vss"),
        res("rskd", 0.69, 33.8, 2, "skdr", "vss"),
        res("rss", 0.69, 33.8, 2, "ssd", "vss"),
        res("rm1", 0.69, 9.4, 1, "vdd", "m1s"),
        res("rm2", 0.69, 9.4, 1, "vdd", "m2s"),
        res("rz", 0.69, 1.64, 1, "ccz", "o2"),
    ],
]

# the large mims lie over the rows above the channel. The filter mims keep their bottom plates on vss,
# so they shield the input device and the reset switches beneath them; the miller mim lies further
# along, over the output pull-up and the bias mirrors
OVER_ABOVE = [
    flipped(mim("cfn", um(100), um(100), "nskf", "vss")),
    flipped(mim("cfc", um(50), um(50), "vncf", "vss")),
    flipped(mim("cc", um(110), um(110), "out", "ccz")),
]
OVER_BELOW = []
PORTS = ["in", "out", "fb", "rst", "clear", "vbn", "vbp", "pd", "pdb", "vdd", "vss"]

ROW_GAP = 1500
WELL_GAP = 3000
CHANNEL_GAP = 1200
OVER_GAP = 2500
TRACK_SPACE = 400
SUPPLIES = ("vdd", "vss")


def place_row(top, blocks, y, above):
    """Blocks left to right, their bottoms (above the channel) or tops (below it) on y. A block in a
    well of its own keeps well clear of its neighbours' wells."""
    x = 0
    placed = []
    previous = None
    for block in blocks:
        box = block.bbox()
        own = block.well not in (None, "vdd")
        if previous is not None and (own or previous.well not in (None, "vdd")) and block.well != previous.well:
            x += WELL_GAP - ROW_GAP
        dx = x - box.left
        dy = y - box.bottom if above else y - box.top
        top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(dx, dy)))
        placed.append((block, dx, dy))
        x += box.width() + ROW_GAP
        previous = block
    return placed


def extent(placed):
    boxes = [block.bbox().moved(dx, dy) for block, dx, dy in placed]
    return db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                  max(b.right for b in boxes), max(b.top for b in boxes))


class Router:
    """Straight met2 runs from each pin to its net's met3 track in the channel."""

    def __init__(self, cell, tracks):
        self.cell = cell
        self.tracks = tracks
        self.obstacles = []
        self.reach = {}

    def widths(self, net):
        return (STUB, STUB // 2) if net in SUPPLIES else (STUB // 2,)

    def free(self, net, box):
        grown = box.enlarged(CLEAR, CLEAR)
        return not any((other != net or kind == "run") and grown.overlaps(shape)
                       for other, shape, kind in self.obstacles)

    def connect(self, net, layer, boxes):
        track = self.tracks[net]
        middle = track.center().y

        # a run of the same net that already crosses the pin takes it with one more via
        for other, run, kind in self.obstacles:
            for box in boxes:
                if (other == net and kind == "run" and layer == "met1" and box.left <= run.left
                        and run.right <= box.right and run.bottom <= box.bottom and box.top <= run.top):
                    cuts(self.cell, "via", run.left + 85, box.bottom + 85, run.right - 85, box.top - 85, 150, 170)
                    return
        for half in self.widths(net):
            for box in sorted(boxes, key=lambda b: abs(b.center().y - middle)):
                low, high = box.left + half, box.right - half
                candidates = sorted(range(low, high + 1, 50), key=lambda x: abs(x - box.center().x))
                for x in candidates:
                    run = db.Box(x - half, min(box.bottom, track.bottom), x + half, max(box.top, track.top))
                    if self.free(net, run):
                        self.draw(net, layer, box, x, half, run)
                        return
        raise RuntimeError(f"no free run for {net} from {boxes}")

    def draw(self, net, layer, pin, x, half, run):
        track = self.tracks[net]
        rect(self.cell, "met2", run.left, run.bottom, run.right, run.top)
        if layer == "met1":
            cuts(self.cell, "via", x - half + 85, pin.bottom + 85, x + half - 85, pin.top - 85, 150, 170)
        if layer in ("met3", "met4"):
            cuts(self.cell, "via2", x - half + 85, pin.bottom + 85, x + half - 85, pin.top - 85, 200, 200)
        if layer == "met4":
            rect(self.cell, "met3", x - half, pin.bottom, x + half, pin.top)
            cuts(self.cell, "via3", x - half + 90, pin.bottom + 90, x + half - 90, pin.top - 90, 200, 200)
        cuts(self.cell, "via2", x - half + 85, track.bottom + 85, x + half - 85, track.top - 85, 200, 200)
        self.obstacles.append((net, run, "run"))
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x - half), max(high, x + half))


def pins_of(placed):
    found = []
    for block, dx, dy in placed:
        for net, layer, boxes in block.pins:
            found.append((net, layer, [b.moved(dx, dy) for b in boxes]))
    return found


def build(path):
    top = layout.create_cell("csa_core")
    rows = ABOVE + BELOW + [OVER_ABOVE, OVER_BELOW]

    # channel tracks, supplies outermost
    nets = {net for row in rows for block in row for net, _, _ in block.pins}
    order = ["vdd"] + sorted((nets | set(PORTS)) - set(SUPPLIES)) + ["vss"]
    track_y = {}
    y = 0
    for net in order:
        height = 1000 if net in SUPPLIES else BUS
        track_y[net] = (y - height, y)
        y -= height + TRACK_SPACE
    channel_bottom = y + TRACK_SPACE

    # rows, each with one nwell over its blocks that share vdd
    placed_rows = []
    y = CHANNEL_GAP
    for row in ABOVE:
        placed = place_row(top, row, y, True)
        placed_rows.append(placed)
        y = extent(placed).top + WELL_GAP
    y = channel_bottom - CHANNEL_GAP
    for row in BELOW:
        placed = place_row(top, row, y, False)
        placed_rows.append(placed)
        y = extent(placed).bottom - ROW_GAP
    for placed in placed_rows:
        shared = [entry for entry in placed if entry[0].well == "vdd"]
        if shared:
            box = extent(shared)
            rect(top, "nwell", box.left - 300, box.bottom - 300, box.right + 300, box.top + 300)
    over = place_row(top, OVER_ABOVE, OVER_GAP, True)
    if OVER_BELOW:
        over += place_row(top, OVER_BELOW, channel_bottom - OVER_GAP, False)

    everything = extent([entry for placed in placed_rows + [over] for entry in placed])
    tracks = {net: db.Box(everything.left, y0, everything.right, y1) for net, (y0, y1) in track_y.items()}
    router = Router(top, tracks)
    for block, dx, dy in [entry for placed in placed_rows + [over] for entry in placed]:
        for net, shape in getattr(block, "obstacles", []):
            router.obstacles.append((net, shape.moved(dx, dy), "pin"))

    # runs: signals before supplies and far pins before near ones, rows nearest the channel first
    nearest = placed_rows[:1] + placed_rows[len(ABOVE):len(ABOVE) + 1]
    for placed in nearest + placed_rows[1:len(ABOVE)] + placed_rows[len(ABOVE) + 1:] + [over]:
        def priority(pin):
            return pin[0] in SUPPLIES, -min(abs(b.center().y - tracks[pin[0]].center().y) for b in pin[2])
        for net, layer, boxes in sorted(pins_of(placed), key=priority):
            router.connect(net, layer, boxes)

    # tracks and port labels
    left = everything.left
    for net in order:
        y0, y1 = track_y[net]
        x0, x1 = router.reach.get(net, (left, left + 2000))
        rect(top, "met3", x0 - 300, y0, x1 + 300, y1)
        if net in PORTS:
            x = x0 - 300
            rect(top, "met3.pin", x, y0, x + 600, y1)
            top.shapes(LAYER["met3.label"]).insert(db.Text(net, db.Trans(x + 300, (y0 + y1) // 2)))

    top.flatten(True)
    layout.write(path)
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/csa_core.gds")

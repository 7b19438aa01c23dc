import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, spacing, enclosure below (across, along), enclosure above (across, along)
CUTS = {
    "licon": (170, 170),
    "mcon": (170, 190),
    "via1": (150, 170, (55, 85), (55, 85)),
    "via2": (200, 200, (40, 85), (65, 65)),
    "via3": (200, 200, (60, 90), (65, 65)),
}

GRID = 5


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*spec) for key, spec in LABELS.items()}
        self.pin_index = {key: self.layout.layer(*spec) for key, spec in PINS.items()}
        self.reach = {}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, net, x1, y1, x2, y2):
        self.cell.shapes(self.pin_index[layer]).insert(db.Box(x1, y1, x2, y2))
        center = db.Trans(db.Vector((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.label_index[layer]).insert(db.Text(net, center))
        self.cell.shapes(self.pin_index[layer]).insert(db.Text(net, center))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a region with as many cuts as fit, centred."""
        size, space = CUTS[layer][:2]
        pitch = size + space
        count_x = max(1, (x2 - x1 - size) // pitch + 1)
        count_y = max(1, (y2 - y1 - size) // pitch + 1)
        start_x = snap((x1 + x2 - (count_x - 1) * pitch - size) // 2)
        start_y = snap((y1 + y2 - (count_y - 1) * pitch - size) // 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def touch(self, net, x):
        """Widen the span that the net's channel track must cover to x."""
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def write(self, path):
        self.layout.write(path)


def snap(value):
    return (value // GRID) * GRID


# ---- VIAS ---------------------------------------------------------------------------

def via_stack(canvas, bottom, top, x1, y1, x2, y2):
    """Cuts and metal from layer bottom (met1..met3) to top (met2..met4) over a region
    that every metal in between already covers or that this draws."""
    order = ["met1", "met2", "met3", "met4"]
    cut_of = {"met1": "via1", "met2": "via2", "met3": "via3"}
    for lower in order[order.index(bottom):order.index(top)]:
        cut = cut_of[lower]
        margin = max(CUTS[cut][2][1], CUTS[cut][3][1])
        canvas.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
        canvas.rect(lower, x1, y1, x2, y2)
    canvas.rect(top, x1, y1, x2, y2)


# ---- DEVICES ------------------------------------------------------------------------

STRIPE = 330          # source or drain stripe between gates: licon and 80 nm to each gate
BAR_GAP = 160         # diffusion edge to gate contact bar (licon.9 + psdm.5a)
BAR = 330             # gate contact bar height
ENDCAP = 130
IMPLANT = 125
WELL = 180
METAL1_STRIPE = 260


def mosfet(canvas, x0, y0, width, length, stripes, gates, kind="n", tracks=None,
           extend=()):
    """A row of fingers in one diffusion. stripes holds the net of each source or drain
    stripe, gates (net, side) of each finger with side "top" or "bottom". A met1 line
    on each side joins the gate bars of one net. Stripes whose net is in extend reach
    that side's line. tracks maps a net to a met2 (y1, y2) over the row; every stripe
    and gate line of that net gets via1 there."""
    tracks = tracks or {}
    fingers = len(gates)
    assert len(stripes) == fingers + 1
    pitch = STRIPE + length
    x_end = x0 + (fingers + 1) * STRIPE + fingers * length
    y_top = y0 + width
    canvas.rect("diff", x0, y0, x_end, y_top)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x_end + IMPLANT, y_top + IMPLANT)
    if kind == "p":
        canvas.rect("nwell", x0 - WELL, y0 - WELL, x_end + WELL, y_top + WELL)

    # bars and side lines
    bar_y = {"top": (y_top + BAR_GAP, y_top + BAR_GAP + BAR),
             "bottom": (y0 - BAR_GAP - BAR, y0 - BAR_GAP)}
    groups = []
    for i, (net, side) in enumerate(gates):
        gx = x0 + STRIPE + i * pitch
        if groups and groups[-1][0] == net and groups[-1][1] == side and groups[-1][3] == i - 1:
            groups[-1][3] = i
        else:
            groups.append([net, side, i, i])
        low = bar_y["bottom"][0] if side == "bottom" else y0 - ENDCAP
        high = bar_y["top"][1] if side == "top" else y_top + ENDCAP
        canvas.rect("poly", gx, low, gx + length, high)

    lines = []
    npc_span = {}
    for net, side, first, last in groups:
        gx1 = x0 + STRIPE + first * pitch
        gx2 = x0 + STRIPE + last * pitch + length
        grow = max(0, (270 - length) // 2)
        by1, by2 = bar_y[side]
        canvas.rect("poly", gx1 - grow, by1, gx2 + grow, by2)
        cy1, cy2 = by1 + 80, by2 - 80
        centers = [x0 + STRIPE + i * pitch + length // 2 for i in range(first, last + 1)]
        for cx in centers:
            canvas.rect("licon", cx - 85, cy1, cx + 85, cy2)
            canvas.rect("mcon", cx - 85, cy1, cx + 85, cy2)
        npc = npc_span.setdefault(side, [centers[0], cy1, centers[-1], cy2])
        npc[2] = centers[-1]
        canvas.rect("li", centers[0] - 85, cy1 - 80, centers[-1] + 85, cy2 + 80)
        previous = [line for line in lines if line[1] == side]
        if previous and previous[-1][0] == net:
            previous[-1][4] = centers[-1] + 145
        else:
            lines.append([net, side, centers[0] - 145, cy1 - 60, centers[-1] + 145, cy2 + 60])
        if net in tracks and tracks[net][0] <= cy1 - 60 and tracks[net][1] >= cy2 + 60:
            canvas.cuts("via1", gx1, cy1 - 5, gx2, cy2 + 5)
    for net, side, lx1, ly1, lx2, ly2 in lines:
        canvas.rect("met1", lx1, ly1, lx2, ly2)
    for nx1, ny1, nx2, ny2 in npc_span.values():
        canvas.rect("npc", nx1 - 185, ny1 - 100, nx2 + 185, ny2 + 100)

    # stripes
    licon_count = max(1, (width - 240 + 170) // 340)
    span = licon_count * 340 - 170
    ly0 = y0 + (width - span) // 2
    stripe_x = []
    for i, net in enumerate(stripes):
        sx = x0 + i * pitch + STRIPE // 2
        stripe_x.append(sx)
        for k in range(licon_count):
            cy = ly0 + k * 340
            canvas.rect("licon", sx - 85, cy, sx + 85, cy + 170)
        canvas.rect("li", sx - 85, ly0 - 80, sx + 85, ly0 + span + 80)
        canvas.cuts("mcon", sx - 85, ly0, sx + 85, ly0 + span)
        my1 = min(ly0 - 60, y0 + width // 2 - 200)
        my2 = max(ly0 + span + 60, y0 + width // 2 + 200)
        for net_l, side, lx1, ly1, lx2, ly2 in lines:
            if net_l == net and net in extend and lx1 <= sx <= lx2:
                my1 = min(my1, ly1)
                my2 = max(my2, ly2)
        canvas.rect("met1", sx - METAL1_STRIPE // 2, my1, sx + METAL1_STRIPE // 2, my2)
        if net in tracks:
            ty1, ty2 = tracks[net]
            vy1, vy2 = max(ty1, my1), min(ty2, my2)
            assert vy2 - vy1 >= 320, (net, i)
            canvas.cuts("via1", sx - 75, vy1 + 85, sx + 75, vy2 - 85)
    return {"x": (x0, x_end), "y": (y0, y_top), "stripes": stripe_x, "lines": lines,
            "bars": bar_y}


def tap(canvas, x1, y1, x2, y2, kind="p", inset=0):
    """A substrate (p) or n-well (n) tap strip with li and met1 along it; inset keeps
    its contacts clear of a crossing strip at both ends."""
    canvas.rect("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.rect(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind == "n":
        canvas.rect("nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    if x2 - x1 > y2 - y1:
        x1c, x2c, y1c, y2c = x1 + inset + 150, x2 - inset - 150, y1, y2
    else:
        x1c, x2c, y1c, y2c = x1, x2, y1 + inset + 150, y2 - inset - 150
    canvas.cuts("licon", x1c, y1c, x2c, y2c)
    canvas.rect("li", x1, y1, x2, y2)
    canvas.cuts("mcon", x1c, y1c, x2c, y2c)
    canvas.rect("met1", x1, y1, x2, y2)


def ring(canvas, x1, y1, x2, y2, kind="p", width=300):
    """Four tap strips around a group."""
    tap(canvas, x1, y1, x2, y1 + width, kind)
    tap(canvas, x1, y2 - width, x2, y2, kind)
    tap(canvas, x1, y1, x1 + width, y2, kind, inset=width + 200)
    tap(canvas, x2 - width, y1, x2, y2, kind, inset=width + 200)


def mim(canvas, x1, y1, side):
    """cap_mim_m3_1 of side x side: capm on met3 (bottom plate), met4 top plate on via3."""
    x2, y2 = x1 + side, y1 + side
    canvas.rect("capm", x1, y1, x2, y2)
    canvas.rect("met3", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    canvas.rect("met4", x1 + 200, y1 + 200, x2 - 200, y2 - 200)
    pitch = 800
    inner = side - 900
    count = inner // pitch + 1
    start = x1 + (side - (count - 1) * pitch - 200) // 2
    for i in range(count):
        for j in range(count):
            x = snap(start + i * pitch)
            y = snap(y1 + (start - x1) + j * pitch)
            canvas.rect("via3", x, y, x + 200, y + 200)
    return (x1 - 200, y1 - 200, x2 + 200, y2 + 200)


# ---- PAIR AND TANK ------------------------------------------------------------------

PAIR_UNITS = "ABBA" * 10          # two fingers a unit, common centroid

# The pair keeps 4 um fingers. Each is contacted at one end, about 48 ohm/sq x 4 / 0.15 / 3
# = 430 ohm, 11 ohm for 40 in parallel. 8 um fingers would put 43 ohm in series with the
# pair's 0.2 pF of gate, a Q of 8 at 2.45 GHz beside the tank's 12.
FINGER_W = 4000
PAIR_L = 150
TANK_SIDE = nm(9.3)


def pair(canvas):
    """Cross-coupled pair centred on (0, 0). A (drain tp, gate tn) contacts its gates
    above the row, B (drain tn, gate tp) below, so everything above the axis is tn and
    everything below it tp."""
    stripes = ["tail"]
    gates = [("tail", "top")]
    for unit in PAIR_UNITS:
        drain = "tp" if unit == "A" else "tn"
        gate = ("tn", "top") if unit == "A" else ("tp", "bottom")
        stripes += ["tail", drain]
        gates += [gate, gate]
    stripes += ["tail", "tail"]
    gates += [("tail", "top")]
    fingers = len(gates)
    width = (fingers + 1) * STRIPE + fingers * PAIR_L
    x0 = snap(-width // 2)
    tracks = {"tn": (700, 2600), "tail": (-450, 450), "tp": (-2600, -700)}
    row = mosfet(canvas, x0, -FINGER_W // 2, FINGER_W, PAIR_L, stripes, gates,
                 tracks=tracks)
    x_end = row["x"][1]
    ring(canvas, x0 - 700, -3050, x_end + 700, 3050)
    for dummy in (0, len(stripes) - 1):
        line = [line for line in row["lines"] if line[0] == "tail"][0 if dummy == 0 else -1]
        sx = row["stripes"][dummy]
        canvas.rect("met1", min(sx - 130, line[2]), line[3], max(sx + 130, line[4]), line[5])
        canvas.rect("met1", sx - 130, 0, sx + 130, line[5])
    metal3 = {"tn": (800, 2600), "tail": (-350, 350), "tp": (-2600, -800)}
    for net, (ty1, ty2) in tracks.items():
        canvas.rect("met2", x0, ty1, x_end, ty2)
        my1, my2 = metal3[net]
        via_stack(canvas, "met2", "met3", x0, max(ty1, my1), x_end, min(ty2, my2))
        canvas.rect("met3", x0, my1, x_end, my2)
    return row


def tank(canvas, row):
    """MIM halves above (top plate tp, bottom plate tn) and below (top plate tn, bottom
    plate tp), mirror images about the pair's axis. Each top plate reaches the far
    track of its net on met4 straps across the pair."""
    half = TANK_SIDE // 2
    gap = 3800
    upper = mim(canvas, -half, gap, TANK_SIDE)
    lower = mim(canvas, -half, -gap - TANK_SIDE, TANK_SIDE)
    canvas.rect("met3", -half - 200, 800, half + 200, gap)
    canvas.rect("met3", -half - 200, -gap, half + 200, -800)
    straps = 4
    strap_w = 1500
    pitch = (TANK_SIDE - 400 - strap_w) // (straps - 1)
    for k in range(straps):
        sx = snap(-half + 200 + k * pitch)
        if k % 2 == 0:
            canvas.rect("met4", sx, -2600, sx + strap_w, gap + 200)
            canvas.cuts("via3", sx + 65, -2600 + 90, sx + strap_w - 65, -700 - 90)
        else:
            canvas.rect("met4", sx, -gap - 200, sx + strap_w, 2600)
            canvas.cuts("via3", sx + 65, 700 + 90, sx + strap_w - 65, 2600 - 90)
    return upper, lower


# ---- TAIL DAC -----------------------------------------------------------------------

DAC_X = 23000
TRACK = 330
TRACK_PITCH = 500

# lower channel, top to bottom; tail sits on the pair's axis
CHANNEL = (["vn", "na"] + [f"n{k}" for k in range(5)] + [f"x{k}" for k in range(5)]
           + [f"s{k}" for k in range(5)] + ["da"] + [f"d{k}" for k in range(5)]
           + ["tail", "vss"])
UPPER = ["iref", "en"] + [f"b{k}" for k in range(5)]
MIRROR_NETS = ["iref", "da"] + [f"d{k}" for k in range(5)]

# Drain tracks over each array row, bottom to top. The diode's drain rises to the gate
# line instead of taking a track, and a vss track under the gate line shields it, since a
# drain that jumps when its leg turns on kicks the mirror gate through the wiring (with an
# iref track beside da and d4 under the gate line, settle at ss_1v7_m40 missed by 0.8 mV).
ROW_TRACKS = ["da"] + [f"d{k}" for k in range(5)] + ["vss"]

UNIT_W = 4000
UNIT_L = 1500
ARRAY_ROWS = 4
ARRAY_COLUMNS = 25
ROW_PITCH = 5680
CN_SIDE = nm(44.7)

# legs of the mirror: drain net and fingers of 20 uA
LEGS = {"da": 75, "d4": 64, "d3": 32, "d2": 16, "d1": 8, "d0": 4}

# Switches and dummies take fingers of up to 10 um: at L = 0.15 um a finger contacted at
# one end is about 48 ohm/sq x 10 / 0.15 / 3 = 1.1 kohm, which with its 15 fF of gate
# settles in about 20 ps, against code steps of nanoseconds.
# name, kind, finger width, L, fingers, gate, first stripe, second stripe
ROW = [
    ("resistor",),
    ("XSA", "n", 10000, 150, 2, "en", "da", "tail"),
] + [(f"XE{k}", "n", w, 150, nf, "en", f"s{k}", "tail")
     for k, (w, nf) in enumerate([(2000, 1), (4000, 1), (8000, 1), (8000, 2), (8000, 4)])] + [
    (f"XB{k}", "n", w, 150, nf, f"b{k}", f"d{k}", f"s{k}")
     for k, (w, nf) in enumerate([(2000, 1), (4000, 1), (8000, 1), (8000, 2), (8000, 4)])] + [
    ("XCA", "n", 9500, 3200, 4, "iref", "na", "na"),
] + [(f"XC{k}", "n", w, 3200, nf, "iref", f"n{k}", f"n{k}")
     for k, (w, nf) in enumerate([(2000, 1), (4000, 1), (8000, 1), (8000, 2), (8000, 4)])] + [
    ("XNA", "n", 4000, 150, 1, "en", "na", "vss"),
] + [device for k, w in enumerate([420, 500, 1000, 2000, 4000])
     for device in ((f"XN{k}b", "n", w, 150, 1, f"b{k}", f"n{k}", f"x{k}"),
                    (f"XN{k}e", "n", w, 150, 1, "en", f"x{k}", "vss"))] + [
    ("XPA", "p", 8000, 150, 2, "en", "na", "vn"),
] + [device for k, (wb, nb, we) in enumerate([(4000, 1, 500), (8000, 1, 1000), (8000, 2, 2000),
                                              (8000, 4, 4000), (8000, 8, 8000)])
     for device in ((f"XP{k}b", "p", wb, 150, nb, f"b{k}", f"n{k}", "vn"),
                    (f"XP{k}e", "p", we, 150, 1, "en", f"n{k}", "vn"))]


def track_y(nets, top, net):
    """Bottom edge of a net's track in a channel whose first track's top is at top."""
    return top - TRACK - nets.index(net) * TRACK_PITCH


def drop(canvas, x, y_from, tracks, net):
    """A met1 line from a device down (or up) to its net's met2 track, with via1 there."""
    y_track = tracks[net]
    canvas.rect("met1", x - 130, y_from, x + 130, y_track + (TRACK if y_track > y_from else 0))
    canvas.cuts("via1", x - 75, y_track + 85, x + 75, y_track + TRACK - 85)
    canvas.touch(net, x)


def common_centroid():
    """Leg of each slot (two fingers about one drain) of the unit array. Slots pair off
    through the array's centre; pairs go, nearest the centre first, to the leg with the
    largest share still to place. The diode and one base slot share the central pair,
    and the base leg's odd finger ends row 2."""
    centre_r, centre_c = (ARRAY_ROWS - 1) / 2, (ARRAY_COLUMNS - 1) / 2
    grid = {}
    diode = (ARRAY_ROWS // 2 - 1, ARRAY_COLUMNS // 2)
    grid[diode] = "iref"
    grid[(ARRAY_ROWS - 1 - diode[0], ARRAY_COLUMNS - 1 - diode[1])] = "da"
    left = {net: (units - (2 if net == "da" else 0)) // 4 for net, units in LEGS.items()}
    total = dict(left)
    pairs = [(r, c) for r in range(ARRAY_ROWS // 2) for c in range(ARRAY_COLUMNS)
             if (r, c) != diode]
    pairs.sort(key=lambda s: ((s[0] - centre_r) ** 2 + (s[1] - centre_c) ** 2, s))
    for r, c in pairs:
        net = max(left, key=lambda n: (left[n] / total[n], total[n]))
        left[net] -= 1
        grid[(r, c)] = grid[(ARRAY_ROWS - 1 - r, ARRAY_COLUMNS - 1 - c)] = net
    assert not any(left.values())
    return grid


def array_row(canvas, y0, nets, gate, tracks, single=None):
    """One row of the unit array over its substrate tap: slots of two fingers about a
    drain stripe, vss between slots; floating poly beyond both ends."""
    stripes, gates = ["vss"], []
    for net in nets:
        stripes += [net, "vss"]
        gates += [(gate, "top"), (gate, "top")]
    if single:
        stripes.append(single)
        gates.append((gate, "top"))
    y1 = y0 + 800
    row = mosfet(canvas, DAC_X, y1, UNIT_W, UNIT_L, stripes, gates, extend=("iref",))
    x_end = row["x"][1]
    tap(canvas, DAC_X - 1500, y0, x_end + 600, y0 + 300)
    for x in (DAC_X - 180 - UNIT_L, x_end + 180):
        canvas.rect("poly", x, y1 - 130, x + UNIT_L, y1 + UNIT_W + 130)
    for sx, net in zip(row["stripes"], stripes):
        if net == "vss":
            canvas.rect("met1", sx - 130, y0 + 150, sx + 130, y1 + 400)
        if net in tracks:
            ty = tracks[net]
            canvas.cuts("via1", sx - 75, ty + 85, sx + 75, ty + TRACK - 85)
    return row


def unit_array(canvas, top, columns):
    """Rows of the mirror under a dummy row each side; every row's drain tracks run to
    their met3 columns."""
    grid = common_centroid()
    rows = ARRAY_ROWS + 2
    base = top - rows * ROW_PITCH
    for index in range(rows):
        y0 = base + index * ROW_PITCH
        r = index - 1
        y1 = y0 + 800
        tracks = {net: y1 + 200 + k * 530 for k, net in enumerate(ROW_TRACKS)}
        if 0 <= r < ARRAY_ROWS:
            nets = [grid[(r, c)] for c in range(ARRAY_COLUMNS)]
            single = "da" if r == ARRAY_ROWS // 2 else None
            row = array_row(canvas, y0, nets, "iref", tracks, single)
            for net, ty in tracks.items():
                if net == "vss":
                    canvas.rect("met2", DAC_X, ty, row["x"][1], ty + TRACK)
                    continue
                canvas.rect("met2", DAC_X, ty, columns[net] + 600, ty + TRACK)
                canvas.cuts("via2", columns[net] + 65, ty + 65, columns[net] + 435, ty + TRACK - 65)
            line = row["lines"][0]
            canvas.rect("met1", line[2], line[3], columns["iref"] + 500, line[5])
            via_stack(canvas, "met1", "met3", columns["iref"], line[3], columns["iref"] + 500, line[5])
        else:
            row = array_row(canvas, y0, ["vss"] * ARRAY_COLUMNS, "vss", {})
            line = row["lines"][0]
            canvas.rect("met1", DAC_X - 1500, line[3], line[4], line[5])
    canvas.rect("met1", DAC_X - 1500, base, DAC_X - 1200, top)
    return base


def row_tap(canvas, x, y_row, device_kind, lower):
    kind, net = ("p", "vss") if device_kind == "n" else ("n", "vn")
    tap(canvas, x, y_row, x + 400, y_row + 2000, kind)
    drop(canvas, x + 200, y_row + 200, lower, net)


def resistor(canvas, x, y, ends, tracks):
    """res_high_po 0.69 x 2 um along x, with Magic's own head geometry: a 2.08 um head
    at each end whose 0.19 x 2 um contact starts at the body."""
    head, body, width = 2080, 2000, 690
    x_end = x + 2 * head + body
    canvas.rect("poly", x, y, x_end, y + width)
    canvas.rect("polyres", x + head, y, x + head + body, y + width)
    canvas.rect("rpm", x - 200, y - 290, x_end + 200, y + width + 290)
    canvas.rect("psdm", x - 110, y - 110, x_end + 110, y + width + 110)
    canvas.rect("npc", x - 95, y - 95, x_end + 95, y + width + 95)
    for hx, net in ((x, ends[0]), (x_end - head, ends[1])):
        contact = hx + head - 2000 if hx == x else hx
        canvas.rect("licon", contact, y + 250, contact + 2000, y + 440)
        canvas.rect("li", hx, y, hx + head, y + width)
        canvas.cuts("mcon", hx + 80, y + 80, hx + head - 80, y + width - 80)
        canvas.rect("met1", hx + 30, y + 50, hx + head - 30, y + width - 50)
        drop(canvas, hx + head // 2, y + 50, tracks, net)
    return x_end


def device_row(canvas, y_row, lower_top, upper_bottom):
    """The rail resistor, switches, charge-balancing dummies and NANDs in one row. Each
    stripe drops to its net's track in the lower channel; each gate line rises to the
    upper one. A tap (p on vss, n on vn) opens each 8 um of devices, for latch-up."""
    lower = {net: track_y(CHANNEL, lower_top, net) for net in CHANNEL}
    upper = {net: upper_bottom + (len(UPPER) - 1 - k) * TRACK_PITCH for k, net in enumerate(UPPER)}
    x = DAC_X
    last_tap = None
    well = None
    for item in ROW:
        if item[0] == "resistor":
            x = resistor(canvas, x + 1000, y_row, ("tail", "vn"), lower) + 2000
            continue
        name, kind, width, length, fingers, gate, first, second = item
        if kind == "p" and well is None:
            x += 1000
            well = x - 400
            last_tap = None
        if last_tap is None or x - last_tap > 8000:
            row_tap(canvas, x, y_row, kind, lower)
            last_tap = x
            x += 1400
        stripes = [first if i % 2 == 0 else second for i in range(fingers + 1)]
        device = mosfet(canvas, x, y_row, width, length, stripes, [(gate, "top")] * fingers, kind)
        for sx, net in zip(device["stripes"], stripes):
            drop(canvas, sx, y_row + 300, lower, net)
        line = device["lines"][0]
        gx = device["stripes"][0] + STRIPE // 2 + length // 2
        drop(canvas, gx, line[5] - 100, upper, gate)
        x = device["x"][1] + 1000
    canvas.rect("nwell", well, y_row - 400, x - 1000 + 180, y_row + 8000 + 900)
    return x, lower, upper


def dac(canvas, pair_row):
    lower_top = 165 + (len(CHANNEL) - 2) * TRACK_PITCH
    y_row = lower_top + 1000
    tallest = max(item[2] for item in ROW if len(item) > 1)
    upper_bottom = y_row + tallest + 1180
    x_row_end, lower, upper = device_row(canvas, y_row, lower_top, upper_bottom)
    columns = {}
    base_x = DAC_X + 2 * ARRAY_COLUMNS * (STRIPE + UNIT_L) + 3000
    for k, net in enumerate(MIRROR_NETS):
        columns[net] = base_x + k * 1000
    array_top = track_y(CHANNEL, lower_top, "vss") - 1000
    array_base = unit_array(canvas, array_top, columns)
    channel_end = max(x_row_end, columns[MIRROR_NETS[-1]] + 1500)

    # array columns up to their tracks
    for net, cx in columns.items():
        ty = upper[net] if net == "iref" else lower[net]
        canvas.rect("met3", cx, array_base, cx + 500, ty + TRACK)
        canvas.cuts("via2", cx + 65, ty + 65, cx + 435, ty + TRACK - 65)
        canvas.touch(net, cx + 500)

    # vss: array bus to its track, track to the pair's ring
    canvas.rect("met1", DAC_X - 1500, array_top - 100, DAC_X - 1200, lower["vss"] + TRACK)
    canvas.cuts("via1", DAC_X - 1425, lower["vss"] + 85, DAC_X - 1275, lower["vss"] + TRACK - 85)
    ring_x = pair_row["x"][1] + 700
    canvas.rect("met2", ring_x - 300, lower["vss"], DAC_X - 2000, lower["vss"] + TRACK)
    canvas.cuts("via1", ring_x - 300, lower["vss"] + 85, ring_x, lower["vss"] + TRACK - 85)
    canvas.touch("vss", DAC_X - 2000)

    # tail to the pair
    canvas.rect("met2", pair_row["x"][1] - 500, lower["tail"], DAC_X - 2000, lower["tail"] + TRACK)
    canvas.touch("tail", DAC_X - 2000)

    # reservoir: bottom plate on the vss track, top plate strapped to vn
    side = CN_SIDE
    mim_x = channel_end + 4000
    mim_y = lower["vss"] - side // 2
    mim(canvas, mim_x, mim_y, side)
    canvas.touch("vss", mim_x - 500)
    canvas.rect("met3", mim_x - 1500, lower["vss"] - 200, mim_x, lower["vss"] + TRACK + 200)
    canvas.cuts("via2", mim_x - 1400, lower["vss"] + 65, mim_x - 400, lower["vss"] + TRACK - 65)
    pad_y = mim_y + side + 1600
    canvas.touch("vn", channel_end + 1700)
    canvas.rect("met2", channel_end + 1000, lower["vn"], channel_end + 2000, pad_y + 1000)
    via_stack(canvas, "met2", "met4", channel_end + 1000, pad_y, channel_end + 2000, pad_y + 1000)
    canvas.rect("met4", channel_end + 1000, pad_y, mim_x + 2000, pad_y + 1000)
    canvas.rect("met4", mim_x + 1000, mim_y + side - 1000, mim_x + 2000, pad_y + 1000)

    # channel tracks, each only as long as its net needs; ports start at the left edge
    for net in UPPER:
        canvas.touch(net, DAC_X - 2000)
    for net, ty in list(lower.items()) + list(upper.items()):
        low, high = canvas.reach[net]
        canvas.rect("met2", low - 300, ty, high + 300, ty + TRACK)
    return upper


# ---- TOP ----------------------------------------------------------------------------

def main(path):
    canvas = Canvas("cuelc_core")
    row = pair(canvas)
    tank(canvas, row)
    upper = dac(canvas, row)
    x0, x_end = row["x"]
    canvas.label("met3", "tp", -2000, -2500, -1000, -800)
    canvas.label("met3", "tn", -2000, 800, -1000, 2500)
    canvas.label("met1", "vss", x0 - 700, -1000, x0 - 400, 1000)
    for net, ty in upper.items():
        canvas.label("met2", net, DAC_X - 2000, ty, DAC_X - 1000, ty + TRACK)
    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cuelc_core.gds")

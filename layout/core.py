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
BAR_GAP = 150         # diffusion edge to gate contact bar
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
    inner = side - 700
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
FINGER_W = 4000
PAIR_L = 150
TANK_SIDE = nm(21.7)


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
    straps = 8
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


# ---- TOP ----------------------------------------------------------------------------

def main(path):
    canvas = Canvas("cuelc_core")
    row = pair(canvas)
    tank(canvas, row)
    x0, x_end = row["x"]
    canvas.label("met3", "tp", -2000, -2500, -1000, -800)
    canvas.label("met3", "tn", -2000, 800, -1000, 2500)
    canvas.label("met3", "tail", x0 + 1000, -300, x0 + 2000, 300)
    canvas.label("met1", "vss", x0 - 700, -1000, x0 - 400, 1000)
    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cuelc_core.gds")

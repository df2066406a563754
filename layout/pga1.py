import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
    "met3.label": (70, 5), "met3.pin": (70, 16),
}

# DEVICE RULES (um)
SD = 0.29          # contacted source or drain column
ISLAND_GAP = 0.42  # diffusion break inside a row
TAP_H = 0.41
TAP_GAP = 0.27     # tap to diffusion
BAR_GAP = 0.30     # diffusion to gate bar
BAR_H = 0.47
ENDCAP = 0.13
TOP_TAP = BAR_GAP + BAR_H + BAR_GAP + TAP_H / 2    # diffusion top to the centre of the tap above
BOTTOM_TAP = TAP_GAP + TAP_H / 2                   # tap centre to diffusion bottom
RES_HEAD = 2.08
RES_PITCH_GAP = 0.48


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def centred(self, layer, x, y, width, height, net=None):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred in it."""
        pitch = nm(size + space)
        nx, ny = (max(1, (nm(high - low) - nm(size)) // pitch + 1) for low, high in ((x1, x2), (y1, y2)))
        for i in range(nx):
            for j in range(ny):
                self.centred(layer, (x1 + x2) / 2 + (i - (nx - 1) / 2) * (size + space),
                             (y1 + y2) / 2 + (j - (ny - 1) / 2) * (size + space), size, size)

    def write(self, path):
        self.layout.write(path)

    def pin(self, net, x, y):
        self.centred("met3", x, y, 0.4, 0.6, net)
        self.centred("met3.pin", x, y, 0.4, 0.6)
        self.cell.shapes(self.index["met3.label"]).insert(db.Text(net, db.Trans(nm(x), nm(y))))


# VIAS
def via1(d, x, y, net):
    d.centred("via1", x, y, 0.15, 0.15)
    d.centred("met1", x, y, 0.32, 0.32, net)
    d.centred("met2", x, y, 0.32, 0.32, net)


def via2(d, x, y, net):
    d.centred("via2", x, y, 0.2, 0.2)
    d.centred("met2", x, y, 0.37, 0.37, net)
    d.centred("met3", x, y, 0.4, 0.6, net)


def via3(d, x, y, net):
    d.centred("via3", x, y, 0.2, 0.2)
    d.centred("met3", x, y, 0.4, 0.6, net)
    d.centred("met4", x, y, 0.6, 0.4, net)


def stack(d, x, y, net, top="met3"):
    via1(d, x, y, net)
    via2(d, x, y, net)
    if top == "met4":
        via3(d, x, y, net)


def wire(d, layer, x1, y1, x2, y2, net, width=0.4):
    """A straight horizontal or vertical wire between two points."""
    half = width / 2
    d.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


# TAPS
def tap(d, x1, x2, yc, kind, net):
    """p+ substrate tap (kind n) or n+ well tap (kind p) along x, with its met1 rail."""
    d.rect("tap", x1, yc - TAP_H / 2, x2, yc + TAP_H / 2)
    d.rect("psdm" if kind == "n" else "nsdm", x1 - 0.13, yc - TAP_H / 2 - 0.135, x2 + 0.13, yc + TAP_H / 2 + 0.135)
    d.cuts("licon", x1 + 0.12, yc - 0.085, x2 - 0.12, yc + 0.085, 0.17, 0.17)
    d.rect("li", x1 + 0.04, yc - 0.085, x2 - 0.04, yc + 0.085, net)
    d.cuts("mcon", x1 + 0.12, yc - 0.085, x2 - 0.12, yc + 0.085, 0.17, 0.19)
    d.rect("met1", x1, yc - TAP_H / 2, x2, yc + TAP_H / 2, net)


# MOS ROWS
class Row:
    def __init__(self, y0, w):
        self.y0, self.w = y0, w
        self.columns = []   # (x centre, net)
        self.bars = []      # (x1, x2, gate net)
        self.x1 = self.x2 = None

    @property
    def bar_y(self):
        return self.y0 + self.w + BAR_GAP + BAR_H / 2

    def at(self, net):
        return [x for x, name in self.columns if name == net]

    def bar(self, net):
        spans = [(x1, x2) for x1, x2, name in self.bars if name == net]
        return min(s[0] for s in spans), max(s[1] for s in spans)


def mos_row(d, x0, y0, kind, w, l, items, rail, below=True, above=True, sd=SD):
    """Fingers along x. items: column nets (str), fingers ('g', gate net) and diffusion breaks ('|' or ('|', gap)).

    A rail tap strip lies BOTTOM_TAP below (below) and TOP_TAP above (above) the diffusion. Rail columns join the
    tap below, rail gate bars the tap above, outer rail columns beside rail gates both, and a diode's drain its bar.
    """
    row = Row(y0, w)
    x, start, islands, sequence = x0, x0, [], []
    for item in items:
        if item == "|" or isinstance(item, tuple) and item[0] == "|":
            islands.append((start, x))
            x += ISLAND_GAP if item == "|" else item[1]
            start = x
            sequence.append(None)
        elif isinstance(item, tuple):
            length = item[2] if len(item) > 2 else l
            sequence.append(("g", x, x + length, item[1]))
            x += length
        else:
            row.columns.append((x + sd / 2, item))
            sequence.append(("c", x + sd / 2, item))
            x += sd
    islands.append((start, x))
    row.x1, row.x2 = x0, x
    for x1, x2 in islands:
        d.rect("diff", x1, y0, x2, y0 + w)
    d.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.135, x + 0.125, y0 + w + 0.135)

    # GATES
    yb = y0 + w + BAR_GAP
    groups = []
    for entry in sequence:
        if entry and entry[0] == "g":
            d.rect("poly", entry[1], y0 - ENDCAP, entry[2], yb + BAR_H)
            if groups and groups[-1][2] == entry[3]:
                groups[-1][1] = entry[2]
            else:
                groups.append([entry[1], entry[2], entry[3]])
    for x1, x2, net in groups:
        grow = max(0.0, (0.37 - (x2 - x1)) / 2)
        x1, x2 = x1 - grow, x2 + grow
        row.bars.append((x1, x2, net))
        d.rect("poly", x1, yb, x2, yb + BAR_H)
        d.cuts("licon", x1 + 0.08, yb + 0.15, x2 - 0.08, yb + 0.32, 0.17, 0.17)
        d.rect("li", x1, yb + 0.15, x2, yb + 0.32, net)
        d.cuts("mcon", x1 + 0.06, yb + 0.15, x2 - 0.06, yb + 0.32, 0.17, 0.19)
        d.rect("met1", x1, yb + 0.05, x2, yb + 0.42, net)
        if net == rail and above:
            d.rect("met1", x1, yb + 0.05, x2, y0 + w + TOP_TAP, net)
    d.rect("npc", min(b[0] for b in row.bars) - 0.1, yb + 0.05, max(b[1] for b in row.bars) + 0.1, yb + 0.42)

    # SOURCE AND DRAIN COLUMNS
    count = max(1, nm(w - 0.39) // nm(0.34) + 1)
    span = (count - 1) * 0.34
    for k, entry in enumerate(sequence):
        if not entry or entry[0] != "c":
            continue
        xc, net = entry[1], entry[2]
        for j in range(count):
            d.centred("licon", xc, y0 + w / 2 - span / 2 + j * 0.34, 0.17, 0.17)
        low, high = y0 + w / 2 - min(span / 2 + 0.165, w / 2 - 0.03), y0 + w / 2 + min(span / 2 + 0.165, w / 2 - 0.03)
        low, high = min(low, y0 + w / 2 - 0.18), max(high, y0 + w / 2 + 0.18)
        d.rect("li", xc - 0.085, low, xc + 0.085, high, net)
        d.cuts("mcon", xc - 0.085, low, xc + 0.085, high, 0.17, 0.19)
        beside = [sequence[i] if 0 <= i < len(sequence) else None for i in (k - 1, k + 1)]
        neighbours = [entry[3] for entry in beside if entry]
        outer = None in beside
        bottom, top = y0, y0 + w
        if net == rail and below:
            bottom = y0 - TAP_GAP - 0.05
        if net == rail and outer and neighbours and set(neighbours) == {rail}:
            top = y0 + w + TOP_TAP if above else yb + 0.42
            side = 1 if beside[1] else -1
            finger = beside[1] if beside[1] else beside[0]
            far = k + 2 * side
            other = sequence[far + side] if 0 <= far + side < len(sequence) else None
            edge = finger[2] if side > 0 else finger[1]
            if other is not None:
                edge -= side * 0.2
            d.rect("met1", xc, y0 + w, edge, top, net)
        if net != rail and neighbours and set(neighbours) == {net}:
            top = yb + 0.3
            d.rect("met1", xc - 0.2, yb + 0.05, xc + 0.2, yb + 0.42, net)
        d.rect("met1", xc - 0.13, bottom, xc + 0.13, top, net)
    return row


def track(d, row, net, level, width=0.5, reach=()):
    """A met2 track at height level over the row's diffusion, tied to every column of net and reaching to reach."""
    xs = row.at(net)
    ends = xs + list(reach)
    y = row.y0 + level
    d.rect("met2", min(ends) - 0.2, y - width / 2, max(ends) + 0.2, y + width / 2, net)
    for x in xs:
        via1(d, x, y, net)
    return y


# RESISTORS
def resistor(d, x, y, w, l, nets, horizontal=False):
    """res_high_po from (x, y) along y (or x), heads included; nets of the first and second head.

    Returns the centres of the two heads. RPM and PSDM are drawn by the caller over each array.
    """
    def box(layer, u1, v1, u2, v2, net=None):
        if horizontal:
            d.rect(layer, y_to_x(v1), u1, y_to_x(v2), u2, net)
        else:
            d.rect(layer, u1, v1, u2, v2, net)

    def y_to_x(v):
        return x + (v - y)

    u0 = y if horizontal else x
    top = y + l + 2 * RES_HEAD
    box("poly", u0, y, u0 + w, top)
    box("polyres", u0, y + RES_HEAD, u0 + w, y + RES_HEAD + l)
    box("npc", u0 - 0.095, y - 0.095, u0 + w + 0.095, top + 0.095)
    slots = [u0 + w / 2] if w < 1 else [u0 + 0.35, u0 + w - 0.35]
    heads = []
    for (v1, v2, inward), net in zip(((y, y + RES_HEAD, 1), (top - RES_HEAD, top, -1)), nets):
        for us in slots:
            box("licon", us - 0.095, v1 + 0.08 * (inward > 0), us + 0.095, v2 - 0.08 * (inward < 0))
        box("li", u0, v1 - 0.08 * (inward < 0), u0 + w, v2 + 0.08 * (inward > 0), net)
        mcons = (u0 + 0.06, v1 + 0.1, u0 + w - 0.06, v2 - 0.1)
        if horizontal:
            d.cuts("mcon", y_to_x(mcons[1]), mcons[0], y_to_x(mcons[3]), mcons[2], 0.17, 0.19)
        else:
            d.cuts("mcon", *mcons, 0.17, 0.19)
        box("met1", u0 + 0.05, v1 + 0.03, u0 + w - 0.05, v2 - 0.03, net)
        centre = (u0 + w / 2, (v1 + v2) / 2)
        heads.append((y_to_x(centre[1]), centre[0]) if horizontal else centre)
    return heads


# MIM CAPACITORS
def mim(d, x, y, size, top, bottom):
    """cap_mim_m3_1 of size x size um: met3 bottom plate from (x, y), capm inset 0.2, met4 top plate on via3."""
    d.rect("met3", x, y, x + size + 0.4, y + size + 0.4, bottom)
    d.rect("capm", x + 0.2, y + 0.2, x + size + 0.2, y + size + 0.2)
    d.cuts("via3", x + 0.55, y + 0.55, x + size - 0.15, y + size - 0.15, 0.2, 0.8)
    d.rect("met4", x + 0.4, y + 0.4, x + size, y + size, top)


# ROW CONTENTS
def pairs(drains, gate, rail, left=True, right=True):
    """Fingers in drain-sharing pairs between rail columns, with a rail-gated dummy at each end asked for."""
    items = [rail] + ([("g", rail), rail] if left else [])
    for drain in drains:
        items += [("g", gate), drain, ("g", gate), rail]
    return items + ([("g", rail), rail] if right else [])


def alternate(first, second, count, gate):
    """One device's fingers in a run: columns first, second, first, ..."""
    items = [first]
    for k in range(count):
        items += [("g", gate), second if k % 2 == 0 else first]
    return items


def letters(pattern, a, b):
    return [a if c == "A" else b for c in pattern]


def swap(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def centred_x0(items, l, sd=SD):
    width = sum(sd if isinstance(i, str) and i != "|" else ISLAND_GAP if i == "|" else
                i[1] if i[0] == "|" else (i[2] if len(i) > 2 else l) for i in items)
    return round((XC - width / 2) * 200) / 200


LOADS = "ABBAABBAABBAAB"
D3 = "ABBAABBAAB"
SINKS = "ABBAABBAABBAAB"
M1 = "ABBAABBA"
XC = 69.205

GUTTER = {"vss": -1.0, "vdd": -2.2, "vbn": -3.2, "vpb": -4.0, "vpc": -4.8, "vcas": -5.6, "ib": -6.4, "idac": -7.2}


def mirror(x):
    return 2 * XC - x


def hline(d, layer, x1, x2, y, net, width=0.4):
    wire(d, layer, x1, y, x2, y, net, width)


def vline(d, layer, x, y1, y2, net, width=0.4):
    wire(d, layer, x, y1, x, y2, net, width)


def to_gutter(d, net, x, y):
    """met2 from (x, y) to the net's met3 line in the left gutter."""
    hline(d, "met2", GUTTER[net], x, y, net)
    via2(d, GUTTER[net], y, net)


def build():
    d = Drawing("pga1")
    rows = {}
    big_n, big_p = (17.6, 4.0), (16.0, 4.0)

    # VERTICAL PLAN
    # tap strip centres, bottom up; each row starts BOTTOM_TAP above its strip
    pitch_of = lambda w: w + BOTTOM_TAP + TOP_TAP
    tc = {"n0": -19.35, "n1": 0.0}
    tc["n2"] = tc["n1"] + pitch_of(17.6)
    tc["n3"] = tc["n2"] + pitch_of(17.6)
    tc["nc"] = tc["n3"] + pitch_of(17.6)
    tc["core"] = tc["nc"] + pitch_of(3.3)
    tc["m1b"] = tc["core"] + pitch_of(2.5)
    tc["sw"] = tc["m1b"] + pitch_of(2.5)
    tc["pc"] = 90.3
    tc["p6"] = tc["pc"] + pitch_of(2.0)
    for upper, lower in zip(("p5", "p4", "p3", "p2", "p1", "top"), ("p6", "p5", "p4", "p3", "p2", "p1")):
        tc[upper] = tc[lower] + pitch_of(16.0)
    x_left, x_right = -2.6, 138.71

    # SINKS (NMOS 17.6/4, gate vbn)
    sink = lambda pattern: letters(pattern, "csp", "csn")
    items = pairs(sink(SINKS[:7]) + ["bnr"] + sink(SINKS[7:]), "vbn", "vss")
    rows["n1"] = mos_row(d, centred_x0(items, 4), tc["n1"] + BOTTOM_TAP, "n", *big_n, items, "vss")
    items = pairs(sink(SINKS[::-1][:7]) + ["bnr"] + sink(SINKS[::-1][7:]), "vbn", "vss")
    rows["n2"] = mos_row(d, centred_x0(items, 4), tc["n2"] + BOTTOM_TAP, "n", *big_n, items, "vss")
    s2 = lambda pattern: letters(pattern, "cs2p", "cs2n")
    items = (pairs(s2("ABBAABB"), "vbn", "vss", right=False) + ["|", "cs2p", ("g", "vbn"), "vss", ("g", "vbn"), "cs2n", "|"]
             + pairs(s2("AABBAAB"), "vbn", "vss", left=False))
    rows["n3"] = mos_row(d, centred_x0(items, 4), tc["n3"] + BOTTOM_TAP, "n", *big_n, items, "vss")

    # BIAS REFERENCE (NMOS 17.6/4, gate ib)
    items = ["vss", ("g", "vss"), "vss", "|", "ib", ("g", "ib"), "vss", ("g", "ib"), "vpb", ("g", "ib"), "vss", ("g", "ib"),
             "vpb", ("g", "ib"), "vss", ("g", "ib"), "vpc", "|", "vss", ("g", "vss"), "vss"]
    rows["n0"] = mos_row(d, rows["n1"].x1, tc["n0"] + BOTTOM_TAP, "n", *big_n, items, "vss")

    # NMOS CASCODES (3.3/0.3, gate vcas)
    left = (["vss", ("g", "vss"), "vss", "|", "rdr", ("g", "vcas"), "idac", "|"] + alternate("bnr", "vbn", 4, "vcas") + ["|"]
            + alternate("cs2p", "s2p", 15, "vcas") + ["|"] + alternate("csp", "inp", 28, "vcas"))
    right = (alternate("csn", "inn", 28, "vcas") + ["|"] + alternate("s2n", "cs2n", 15, "vcas") + ["|"]
             + ["vcs", ("g", "vcas"), "vcas", "|", "vss", ("g", "vss"), "vss"])
    x0 = XC - 0.21 - (len([i for i in left if isinstance(i, str) and i != "|"]) * SD
                      + len([i for i in left if isinstance(i, tuple)]) * 0.3 + left.count("|") * ISLAND_GAP)
    rows["nc"] = mos_row(d, round(x0 * 200) / 200, tc["nc"] + BOTTOM_TAP, "n", 3.3, 0.3, left + ["|"] + right, "vss")

    # DAC COMMON-MODE RETURN (NMOS 2/2, gate idac)
    items = ["vss", ("g", "vss"), "vss", "|", "csp", ("g", "idac"), "vss", ("g", "idac"), "rdr", ("g", "idac"), "vss",
             ("g", "idac"), "csn", "|", "vss", ("g", "vss"), "vss"]
    rows["dac"] = mos_row(d, 1.0, tc["nc"] + BOTTOM_TAP, "n", 2.0, 2.0, items, "vss", above=False)

    # COMMON-GATE INPUT (NMOS 2.5/0.3, gate vrep), two rows in common centroid
    unit = {"A": ["inp", ("g", "vrep"), "d1p", ("g", "vrep"), "inp"], "B": ["inn", ("g", "vrep"), "d1n", ("g", "vrep"), "inn"]}
    dummy = ["vss", ("g", "vss"), "vss"]
    for name, pattern, strip in (("m1a", M1, "core"), ("m1b", swap(M1), "m1b")):
        items = list(dummy)
        for c in pattern:
            items += ["|"] + unit[c]
        items += ["|"] + dummy
        rows[name] = mos_row(d, centred_x0(items, 0.3), tc[strip] + BOTTOM_TAP, "n", 2.5, 0.3, items, "vss")
    rows["rep"] = mos_row(d, 110.0, tc["core"] + BOTTOM_TAP, "n", 2.5, 0.3, ["vrep", ("g", "vrep"), "vrs"], "vss", above=False)

    # GAIN STAGE AND FOLLOWER (NMOS, 5 um)
    m2p = ["xp", ("g", "d3p"), "s2p", ("g", "d3p"), "xp", ("g", "d3p"), "s2p", ("g", "d3p"), "xp"]
    m3p = ["vss", ("g", "d1p", 0.3), "d3p", ("g", "d1p", 0.3), "vss"]
    width = 8 * SD + 4 * 0.15 + 2 * 0.3 + 1.0
    rows["gp"] = mos_row(d, rows["m1a"].x1 - 1.6 - width, tc["core"] + BOTTOM_TAP, "n", 5.0, 0.15, m2p + [("|", 1.0)] + m3p,
                         "vss", above=False)
    flip = lambda item: item.replace("p", "n") if isinstance(item, str) else (item[0], item[1].replace("p", "n"), *item[2:])
    items = [flip(i) for i in m3p[::-1]] + [("|", 1.0)] + [flip(i) for i in m2p[::-1]]
    rows["gn"] = mos_row(d, rows["m1a"].x2 + 1.6, tc["core"] + BOTTOM_TAP, "n", 5.0, 0.15, items, "vss", above=False)

    # FEEDBACK SWITCHES (NMOS 4/0.15), each column under its resistor head
    head = [XC + (k - 4.5) * (1.41 + RES_PITCH_GAP) for k in range(10)]
    gap_b = (XC - 3.78 - 0.575) - (head[1] + 0.9)
    items = (["rfp", ("g", "vdd"), "s2p", ("g", "vdd"), "rfp", ("|", gap_b), "rbp", ("g", "gate_bc"), "rbn", ("|", 2.63),
              "rap", ("g", "gate_a"), "ran", ("|", 2.63), "rcp", ("g", "gate_bc"), "rcn", ("|", gap_b),
              "rfn", ("g", "vdd"), "s2n", ("g", "vdd"), "rfn"])
    rows["sw"] = mos_row(d, head[1] - 0.9, tc["sw"] + BOTTOM_TAP, "n", 4.0, 0.15, items, "vss", above=False, sd=0.5)

    # PMOS CASCODES (2/0.15, gate vpc)
    k1p = alternate("l1p", "d1p", 28, "vpc")
    k1n = alternate("l1n", "d1n", 28, "vpc")
    left = ["vdd", ("g", "vdd"), "vdd", "|"] + alternate("pbn", "vbn", 4, "vpc") + ["|"] + k1p
    x0 = XC - 0.21 - (len([i for i in left if isinstance(i, str) and i != "|"]) * SD
                      + len([i for i in left if isinstance(i, tuple)]) * 0.15 + left.count("|") * ISLAND_GAP)
    rows["pc"] = mos_row(d, round(x0 * 200) / 200, tc["pc"] + BOTTOM_TAP, "p", 2.0, 0.15,
                         left + ["|"] + k1n + ["|", "vpcs", ("g", "vpc"), "vpc", "|", "vdd", ("g", "vdd"), "vdd"], "vdd")

    # LOADS (PMOS 16/4, gate vpb)
    load = lambda pattern: letters(pattern, "l1p", "l1n")
    for name, pattern in (("p1", LOADS), ("p2", swap(LOADS)), ("p3", swap(LOADS)[::-1]), ("p4", LOADS[::-1])):
        items = pairs(load(pattern[:7]) + ["vpb"] + load(pattern[7:]), "vpb", "vdd")
        rows[name] = mos_row(d, centred_x0(items, 4), tc[name] + BOTTOM_TAP, "p", *big_p, items, "vdd")
    d3 = lambda pattern: letters(pattern, "d3p", "d3n")
    items = pairs(["pbn", "pbn"] + d3(D3) + ["pbn", "pbn"], "vpb", "vdd")
    rows["p5"] = mos_row(d, centred_x0(items, 4), tc["p5"] + BOTTOM_TAP, "p", *big_p, items, "vdd")
    items = (pairs(["vcas"] + d3(D3[::-1]) + ["vrep"], "vpb", "vdd", right=False)
             + [("g", "vpb"), "vrep", "|", "vdd", ("g", "vdd"), "vdd"])
    rows["p6"] = mos_row(d, rows["p5"].x1, tc["p6"] + BOTTOM_TAP, "p", *big_p, items, "vdd")

    # CONTROL INVERTERS AND OFF SWITCHES
    # each gate's NMOS and PMOS share x, so gate and drain rise on one met3 line each
    y_n, y_p = tc["core"] + BOTTOM_TAP, 66.3 + BOTTOM_TAP
    rows["noff"] = mos_row(d, 1.0, y_n, "n", 0.42, 0.15, ["ib", ("g", "enb"), "vss", ("g", "enb"), "vcas", "|",
                           "vbn", ("g", "enb"), "vss", ("g", "enb"), "idac"], "vss", above=False, sd=0.9)
    rows["poff"] = mos_row(d, 0.0, y_p, "p", 0.42, 0.15, ["vpb", ("g", "en"), "vdd", ("g", "en"), "vpc"], "vdd",
                           above=False, sd=0.9)
    gates = {1: ("en", "enb"), 3: ("sel_anyb", "gate_a"), 4: ("sel1_x4", "sel4b"), 5: ("sel4b", "gate_bc")}
    for slot, x0 in ((1, 9.0), (3, 17.5), (4, 21.0), (5, 24.5)):
        gate, out = gates[slot]
        rows[f"ln{slot}"] = mos_row(d, x0, y_n, "n", 0.42, 0.15, [out, ("g", gate), "vss"], "vss", above=False, sd=1.25)
        rows[f"lp{slot}"] = mos_row(d, x0, y_p, "p", 0.84, 0.15, [out, ("g", gate), "vdd"], "vdd", above=False, sd=1.25)
    rows["ln2"] = mos_row(d, 12.5, y_n, "n", 0.42, 0.15, ["vss", ("g", "sel1_x2"), "sel_anyb", ("g", "sel1_x4"), "vss"],
                         "vss", above=False, sd=1.25)
    rows["lp2"] = mos_row(d, 12.5, y_p, "p", 1.68, 0.15, ["vdd", ("g", "sel1_x2"), "sel_or_m", ("g", "sel1_x4"), "sel_anyb"],
                         "vdd", above=False, sd=1.25)

    # TAP STRIPS AND WELLS
    for name in ("n0", "n1", "n2", "n3", "nc", "core"):
        tap(d, x_left, x_right, tc[name], "n", "vss")
    for name in ("m1b", "sw"):
        tap(d, rows["m1a"].x1 - 0.3, rows["m1a"].x2 + 0.3, tc[name], "n", "vss")
    for name in ("pc", "p6", "p5", "p4", "p3", "p2", "p1", "top"):
        tap(d, x_left, x_right, tc[name], "p", "vdd")
    tap(d, x_left, 27.5, 66.3, "p", "vdd")
    d.rect("nwell", x_left - 0.18, tc["pc"] - TAP_H / 2 - 0.18, x_right + 0.18, tc["top"] + TAP_H / 2 + 0.18)
    d.rect("nwell", x_left - 0.18, 66.3 - TAP_H / 2 - 0.18, 27.7, 69.6)

    # RESISTOR ARRAY: R_F and R_E units with a dummy at each end
    y_res = rows["sw"].y0 + 4.0 + BAR_GAP + BAR_H + 0.6
    units = [("vss", "vss"), ("rfp", "fbp"), ("rbp", "s2p"), ("rbn", "s2n"), ("rap", "s2p"), ("ran", "s2n"),
             ("rcp", "s2p"), ("rcn", "s2n"), ("rfn", "fbn"), ("vss", "vss")]
    heads = [resistor(d, x - 0.705, y_res, 1.41, 7.5, nets) for x, nets in zip(head, units)]
    d.rect("rpm", head[0] - 0.905, y_res - 0.2, head[9] + 0.905, y_res + 11.66 + 0.2)
    d.rect("psdm", head[0] - 0.815, y_res - 0.11, head[9] + 0.815, y_res + 11.66 + 0.11)

    # COMPENSATION: Miller capacitors and zero resistors
    cap_y = 72.0
    rz = {}
    for side, x_cap, x_rz in (("p", 30.0, 46.0), ("n", mirror(44.4), mirror(47.41))):
        mim(d, x_cap, cap_y, 14.0, "d1" + side, "cc" + side)
        rz[side] = resistor(d, x_rz, cap_y + 1.0, 1.41, 8.0, ("cc" + side, "d3" + side))
        d.rect("rpm", x_rz - 0.2, cap_y + 0.8, x_rz + 1.61, cap_y + 1.0 + 12.16 + 0.2)
        d.rect("psdm", x_rz - 0.11, cap_y + 0.89, x_rz + 1.52, cap_y + 1.0 + 12.16 + 0.11)

    # GATE REPLICA CAPACITOR
    mim(d, 115.0, 66.5, 20.0, "vrep", "vss")

    # LONG RESISTORS OF THE BIAS REFERENCE
    longs = {}
    for name, w, l, y, nets in (("cbr", 1.41, 95.0, -3.1, ("vss", "vcs")), ("pcr", 0.69, 84.0, -5.3, ("vdd", "vpcs")),
                                ("rr", 0.69, 56.0, -7.5, ("vss", "vrs"))):
        longs[name] = resistor(d, 39.0, y, w, l, nets, horizontal=True)
    d.rect("rpm", 38.8, -7.7, 39.0 + 95.0 + 2 * RES_HEAD + 0.2, -1.49)
    d.rect("psdm", 38.89, -7.61, 39.0 + 95.0 + 2 * RES_HEAD + 0.11, -1.58)

    connect(d, rows, tc, head, heads, rz, longs)
    return d



def connect(d, rows, tc, head, heads, rz, longs):
    r = rows
    up = lambda row, level: row.y0 + level

    # POWER
    vline(d, "met3", GUTTER["vss"], tc["n0"] - 0.25, tc["nc"] + 0.25, "vss", 0.8)
    vline(d, "met3", GUTTER["vdd"], -5.2, tc["top"] + 0.25, "vdd", 0.8)
    for name in ("n0", "n1", "n2", "n3", "nc"):
        stack(d, GUTTER["vss"], tc[name], "vss")
    for y in [tc[name] for name in ("pc", "p6", "p5", "p4", "p3", "p2", "p1", "top")] + [66.3]:
        stack(d, GUTTER["vdd"], y, "vdd")
    d.pin("vss", GUTTER["vss"], 30.0)
    d.pin("vdd", GUTTER["vdd"], 150.0)

    # BIAS LINES IN THE GUTTER
    spans = {"vbn": (18.61, 92.275), "vpb": (-15.875, 111.06), "vpc": (-12.875, 93.31), "vcas": (62.25, 103.525),
             "ib": (-0.74, 62.8)}
    for net, (y1, y2) in spans.items():
        vline(d, "met3", GUTTER[net], y1 - 0.25, y2 + 0.25, net)
    d.pin("ib", GUTTER["ib"], 30.0)

    # SINKS TO THEIR CASCODES
    for row in ("n1", "n2"):
        track(d, r[row], "csp", 3.0, 0.6, reach=[4.14] if row == "n2" else [])
        track(d, r[row], "csn", 6.0, 0.6)
        track(d, r[row], "bnr", 9.0, 0.6, reach=[40.0])
    track(d, r["n3"], "cs2p", 3.0, 0.6)
    track(d, r["n3"], "cs2n", 6.0, 0.6)
    nc = r["nc"]
    s_level, m_level, d_level = up(nc, 0.6), up(nc, 1.65), up(nc, 2.7)
    for net, reach in (("rdr", [8.72]), ("bnr", []), ("cs2p", []), ("csp", []), ("csn", []), ("cs2n", []), ("vcs", [137.0])):
        track(d, nc, net, 0.6, 0.5, reach=reach)
    track(d, nc, "s2p", 1.65, 0.5, reach=[55.5])
    track(d, nc, "s2n", 1.65, 0.5, reach=[mirror(55.5)])
    for net in ("idac", "vbn", "inp", "inn"):
        track(d, nc, net, 2.7, 0.5)
    for x, net, low in ((60.0, "csp", "n1"), (mirror(60.0), "csn", "n1"), (47.0, "cs2p", "n3"), (mirror(47.0), "cs2n", "n3"),
                        (40.0, "bnr", "n1")):
        level = {"csp": 3.0, "csn": 6.0, "bnr": 9.0, "cs2p": 3.0, "cs2n": 6.0}[net]
        vline(d, "met3", x, up(r[low], level), s_level, net)
        via2(d, x, s_level, net)
        for row in ("n1", "n2") if low == "n1" else ("n3",):
            via2(d, x, up(r[row], level), net)
    # the cascodes' gate line drops onto the sinks' gate bar below
    via2(d, 41.47, d_level, "vbn")
    vline(d, "met3", 41.47, r["n3"].bar_y, d_level, "vbn")
    stack(d, 41.47, r["n3"].bar_y, "vbn")

    # SINK GATES
    vline(d, "met3", 6.0, r["n1"].bar_y, r["n3"].bar_y, "vbn")
    for row in ("n1", "n2", "n3"):
        stack(d, 6.0, r[row].bar_y, "vbn")
    to_gutter(d, "vbn", 6.0, r["n1"].bar_y)

    # DAC COMMON-MODE RETURN
    dac = r["dac"]
    for x, net, row_level in ((4.14, "csp", 3.0), (13.3, "csn", 6.0)):
        stack(d, x, 59.9, net)
        vline(d, "met3", x, up(r["n2"], row_level), 59.9, net)
        via2(d, x, up(r["n2"], row_level), net)
    via1(d, 8.72, s_level, "rdr")
    via1(d, 12.9, dac.bar_y, "idac")
    hline(d, "met2", r["noff"].at("idac")[0], 38.99, 61.15, "idac", 0.3)
    via2(d, 20.0, 61.15, "idac")
    d.pin("idac", 20.0, 61.15)

    # BIAS REFERENCE ROW
    n0 = r["n0"]
    track(d, n0, "vpb", 3.0, 0.6, reach=[GUTTER["vpb"]])
    via2(d, GUTTER["vpb"], up(n0, 3.0), "vpb")
    track(d, n0, "vpc", 6.0, 0.6, reach=[GUTTER["vpc"]])
    via2(d, GUTTER["vpc"], up(n0, 6.0), "vpc")
    via1(d, 6.2, n0.bar_y, "ib")
    to_gutter(d, "ib", 6.2, n0.bar_y)

    # CASCODE GATE LINE
    stack(d, 38.8, nc.bar_y, "vcas", "met4")
    hline(d, "met4", GUTTER["vcas"], 38.8, nc.bar_y, "vcas")
    via3(d, GUTTER["vcas"], nc.bar_y, "vcas")

    # LONG RESISTORS
    cbr, pcr, rr = longs["cbr"], longs["pcr"], longs["rr"]
    for y in (cbr[0][1], rr[0][1]):
        hline(d, "met1", 36.3, 39.6, y, "vss")
    via1(d, 39.6, pcr[0][1], "vdd")
    hline(d, "met2", GUTTER["vdd"], 39.6, pcr[0][1], "vdd")
    via2(d, GUTTER["vdd"], pcr[0][1], "vdd")
    stack(d, 137.0, cbr[1][1], "vcs")
    vline(d, "met3", 137.0, cbr[1][1], s_level, "vcs")
    via2(d, 137.0, s_level, "vcs")
    via1(d, 126.6, pcr[1][1], "vpcs")
    hline(d, "met2", 126.6, 137.9, pcr[1][1], "vpcs")
    via2(d, 137.9, pcr[1][1], "vpcs")
    pc = r["pc"]
    vline(d, "met3", 137.9, pcr[1][1], up(pc, 0.5), "vpcs")
    via2(d, 137.9, up(pc, 0.5), "vpcs")
    via1(d, rr[1][0], rr[1][1], "vrs")
    hline(d, "met2", rr[1][0], 112.5, rr[1][1], "vrs")
    via2(d, 112.5, rr[1][1], "vrs")
    vline(d, "met3", 112.5, rr[1][1], 64.8, "vrs")
    via2(d, 112.5, 64.8, "vrs")
    hline(d, "met2", r["rep"].at("vrs")[0], 112.5, 64.8, "vrs")
    via1(d, r["rep"].at("vrs")[0], 64.8, "vrs")

    # INPUT PAIR
    m1a, m1b = r["m1a"], r["m1b"]
    levels = {"m1a": {"inp": 0.3, "d1p": 0.8, "inn": 1.3, "d1n": 1.8}, "m1b": {"inn": 0.3, "d1n": 0.8, "inp": 1.3, "d1p": 1.8}}
    reach = {"inp": 62.3, "inn": mirror(62.3), "d1p": 59.6, "d1n": mirror(59.6)}
    for name, row in (("m1a", m1a), ("m1b", m1b)):
        for net, level in levels[name].items():
            track(d, row, net, level, 0.32, reach=[reach[net]])
            via2(d, reach[net], up(row, level), net)
    for net in ("inp", "inn"):
        via2(d, reach[net], d_level, net)
        vline(d, "met3", reach[net], d_level, up(m1b, levels["m1b"][net]), net)
        d.pin(net, reach[net], d_level + 0.9)
    pc_d = up(pc, 1.5)
    for net, side in (("d1p", "gp"), ("d1n", "gn")):
        x = reach[net]
        vline(d, "met3", x, up(m1a, levels["m1a"][net]), pc_d, net)
        via2(d, x, pc_d, net)
        bar = sum(r[side].bar(net)) / 2
        stack(d, bar, r[side].bar_y, net)
        hline(d, "met3", x, bar, r[side].bar_y, net)
        via3(d, x, 80.0, net)
    hline(d, "met4", 44.0, 59.6, 80.0, "d1p", 0.6)
    hline(d, "met4", mirror(59.6), mirror(44.0), 80.0, "d1n", 0.6)
    # gate line of the pair, the replica and the replica's capacitor
    for row in (m1a, m1b):
        stack(d, 70.5, row.bar_y, "vrep")
    vline(d, "met3", 70.5, m1a.bar_y, m1b.bar_y, "vrep")
    via3(d, 70.5, 68.0, "vrep")
    hline(d, "met4", 70.5, 110.44, 68.0, "vrep")
    rep = r["rep"]
    stack(d, 110.44, rep.bar_y, "vrep")
    vline(d, "met3", 110.44, rep.bar_y, up(r["p6"], 12.0), "vrep")
    via3(d, 110.44, 68.0, "vrep")
    via3(d, 110.44, 75.5, "vrep")
    hline(d, "met4", 110.44, 115.6, 75.5, "vrep")
    vline(d, "met3", 125.0, 63.1, 66.7, "vss", 0.6)
    stack(d, 125.0, 63.1, "vss")

    # GAIN STAGE AND FOLLOWER
    for side, x_d3, x_s2, x_x in (("p", 53.6, 55.5, 52.0), ("n", mirror(53.6), mirror(55.5), mirror(52.0))):
        row = r["g" + side]
        track(d, row, "x" + side, 1.0, 0.5, reach=[x_x])
        via2(d, x_x, up(row, 1.0), "x" + side)
        d.pin("x" + side, x_x, up(row, 1.0))
        track(d, row, "s2" + side, 2.3, 0.5)
        track(d, row, "d3" + side, 3.6, 0.5, reach=[x_d3])
        via2(d, x_d3, up(row, 3.6), "d3" + side)
        via2(d, x_s2, up(row, 2.3), "s2" + side)
        bar = row.bar("d3" + side)
        edge = bar[0] - 0.5 if side == "p" else bar[1] + 0.5
        d.rect("met1", min(edge - 0.2, bar[0]), row.bar_y - 0.185, max(edge + 0.2, bar[1]), row.bar_y + 0.185, "d3" + side)
        via1(d, x_d3, row.bar_y, "d3" + side)
        d.rect("met1", min(x_d3, edge), row.bar_y - 0.185, max(x_d3, edge), row.bar_y + 0.185, "d3" + side)
        via2(d, x_d3, row.bar_y, "d3" + side)
        # to the loads, through the zero resistor's top head
        top_head = rz[side][1]
        p_level = {"p": 3.0, "n": 6.0}[side]
        vline(d, "met3", x_d3, up(row, 3.6), up(r["p5"], p_level), "d3" + side)
        for prow in ("p6", "p5"):
            track(d, r[prow], "d3" + side, p_level, 0.6)
            via2(d, x_d3, up(r[prow], p_level), "d3" + side)
        stack(d, top_head[0], top_head[1], "d3" + side)
        hline(d, "met3", x_d3, top_head[0], top_head[1], "d3" + side)
        bottom_head = rz[side][0]
        stack(d, bottom_head[0], bottom_head[1], "cc" + side)
        plate = 44.4 if side == "p" else mirror(44.4)
        hline(d, "met3", plate, bottom_head[0], bottom_head[1], "cc" + side, 0.6)
        # S2: cascode drains, follower source, switch and R_E units
        vline(d, "met3", x_s2, m_level, 88.6, "s2" + side)
        via2(d, x_s2, m_level, "s2" + side)

    # SWITCHES AND RESISTOR ARRAY
    sw = r["sw"]
    for net in ("s2p", "s2n"):
        x = sw.at(net)[0]
        via1(d, x, 73.0, net)
        target = 55.5 if net == "s2p" else mirror(55.5)
        hline(d, "met2", x, target, 73.0, net)
        via2(d, target, 73.0, net)
    y_heads = heads[0][0][1]
    for k, net in enumerate(("rfp", "rbp", "rbn", "rap", "ran", "rcp", "rcn", "rfn"), start=1):
        for x in sw.at(net):
            via1(d, x, 75.6, net)
            vline(d, "met2", x, 75.6, y_heads, net, 0.32)
            hline(d, "met2", x, head[k], y_heads, net, 0.32)
        via1(d, head[k], y_heads, net)
    y_top = heads[0][1][1]
    hline(d, "met2", 55.5, head[6], 88.6, "s2p", 0.5)
    via2(d, 55.5, 88.6, "s2p")
    hline(d, "met2", head[3], mirror(55.5), 87.8, "s2n", 0.5)
    via2(d, mirror(55.5), 87.8, "s2n")
    for k in (2, 4, 6):
        via1(d, head[k], 88.6, "s2p")
    for k in (3, 5, 7):
        via1(d, head[k], 87.8, "s2n")
    stack(d, head[1], 87.45, "fbp")
    d.pin("fbp", head[1], 87.45)
    stack(d, head[8], 88.75, "fbn")
    d.pin("fbn", head[8], 88.75)
    for x in (head[0], head[9]):
        d.rect("met1", x - 0.2, tc["sw"], x + 0.2, y_top, "vss")
    # switch gates: vdd for the R_F switches, the selects for the R_E switches
    for (x1, x2, net) in sw.bars:
        if net == "vdd":
            far = x1 - 1.1 if x1 < XC else x2 + 1.1
            d.rect("met1", min(far, x1), sw.bar_y - 0.185, max(far, x2), sw.bar_y + 0.185, "vdd")
            x = far + 0.3 if x1 < XC else far - 0.3
            stack(d, x, sw.bar_y, "vdd")
            vline(d, "met3", x, sw.bar_y, tc["pc"], "vdd")
            stack(d, x, tc["pc"], "vdd")
    drops = {"gate_bc": [], "gate_a": []}
    for (x1, x2, net) in sw.bars:
        if net in drops:
            if x1 < XC - 1.0 or net == "gate_a":
                far = x1 - 1.25 if net == "gate_bc" else x1 - 1.55
                d.rect("met1", far, sw.bar_y - 0.185, x2, sw.bar_y + 0.185, net)
                x = far + 0.25
            else:
                far = x2 + 1.25
                d.rect("met1", x1, sw.bar_y - 0.185, far, sw.bar_y + 0.185, net)
                x = far - 0.25
            stack(d, x, sw.bar_y, net)
            drops[net].append(x)
    levels4 = {"gate_bc": 89.0, "gate_a": 89.7}
    for net, xs in drops.items():
        for x in xs:
            vline(d, "met3", x, sw.bar_y, levels4[net], net)
            via3(d, x, levels4[net], net)

    # PMOS CASCODES, LOADS AND THEIR GATE LINES
    for net, x, level in (("l1p", 58.0, 3.0), ("l1n", mirror(58.0), 6.0)):
        track(d, pc, net, 0.5, 0.5)
        via2(d, x, up(pc, 0.5), net)
        for prow in ("p4", "p3", "p2", "p1"):
            track(d, r[prow], net, level, 0.6)
            via2(d, x, up(r[prow], level), net)
        vline(d, "met3", x, up(pc, 0.5), up(r["p1"], level), net)
    for net in ("d1p", "d1n"):
        track(d, pc, net, 1.5, 0.5)
    track(d, pc, "pbn", 0.5, 0.5)
    track(d, pc, "vpcs", 0.5, 0.5, reach=[137.9])
    track(d, pc, "vbn", 1.5, 0.5, reach=[GUTTER["vbn"]])
    via2(d, GUTTER["vbn"], pc_d, "vbn")
    track(d, r["p5"], "pbn", 9.0, 0.6)
    x = pc.at("pbn")[-1]
    via2(d, x, up(pc, 0.5), "pbn")
    vline(d, "met3", x, up(pc, 0.5), up(r["p5"], 9.0), "pbn")
    via2(d, x, up(r["p5"], 9.0), "pbn")
    stack(d, 54.4, pc.bar_y, "vpc")
    to_gutter(d, "vpc", 54.4, pc.bar_y)
    for prow in ("p6", "p5", "p4", "p3", "p2", "p1"):
        stack(d, 9.8, r[prow].bar_y, "vpb")
    vline(d, "met3", 9.8, r["p6"].bar_y, r["p1"].bar_y, "vpb")
    to_gutter(d, "vpb", 9.8, r["p6"].bar_y)
    track(d, r["p6"], "vcas", 9.0, 0.6, reach=[GUTTER["vcas"]])
    via2(d, GUTTER["vcas"], up(r["p6"], 9.0), "vcas")
    track(d, r["p6"], "vrep", 12.0, 0.6, reach=[110.44])
    via2(d, 110.44, up(r["p6"], 12.0), "vrep")

    # CONTROL LOGIC
    noff, poff = r["noff"], r["poff"]
    for net, y in (("ib", 62.8), ("vcas", 62.25), ("vbn", 61.7), ("idac", 61.15)):
        x = noff.at(net)[0]
        via1(d, x, noff.y0 + 0.21, net)
        vline(d, "met2", x, y, noff.y0 + 0.21, net, 0.32)
        if net != "idac":
            hline(d, "met2", GUTTER[net], x, y, net, 0.3)
            via2(d, GUTTER[net], y, net)
    for net, y in (("vpb", 68.5), ("vpc", 69.1)):
        x = poff.at(net)[0]
        via1(d, x, poff.y0 + 0.21, net)
        vline(d, "met2", x, poff.y0 + 0.21, y, net, 0.32)
        hline(d, "met2", GUTTER[net], x, y, net, 0.3)
        via2(d, GUTTER[net], y, net)
    levels4.update({"en": 71.0, "enb": 71.8, "sel1_x2": 72.6, "sel1_x4": 73.4, "sel_anyb": 74.2, "sel4b": 75.0})
    ends = {}

    def rise(x, y, net):
        stack(d, x, y, net)
        vline(d, "met3", x, y, levels4[net], net)
        via3(d, x, levels4[net], net)
        ends.setdefault(net, []).append(x)

    rise(2.5, noff.bar_y, "enb")
    rise(1.5, poff.bar_y, "en")
    for slot in (1, 2, 3, 4, 5):
        low, high = r[f"ln{slot}"], r[f"lp{slot}"]
        for (x1, x2, net) in low.bars:
            x = (x1 + x2) / 2
            stack(d, x, high.bar_y, net)
            rise(x, low.bar_y, net)
        for row in (low, high):
            for x, net in row.columns:
                if net not in ("vss", "vdd", "sel_or_m") and not (row is high and x in [c for c, _ in low.columns if _ == net]):
                    rise(x, row.y0 + row.w / 2, net)
                elif row is high and net not in ("vdd", "sel_or_m"):
                    stack(d, x, row.y0 + row.w / 2, net)
    ends["gate_bc"] += drops["gate_bc"]
    ends["gate_a"] += drops["gate_a"]
    for net, xs in ends.items():
        hline(d, "met4", min(xs), max(xs), levels4[net], net)
    for net in ("en", "sel1_x2", "sel1_x4"):
        x = max(ends[net])
        d.pin(net, x, levels4[net] - 0.8)


if __name__ == "__main__":
    drawing = build()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pga1.gds")

import sys

import gdstk

# GDS layer, datatype
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, LI, MCON = (66, 44), (95, 20), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN = (89, 44), (93, 44), (94, 20), (125, 44)
POLYRES, URPM = (66, 13), (79, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# cut size, cut spacing, lower enclosure, lower enclosure at the ends, upper enclosure, upper at the ends
CUTS = {
    LICON: (170, 170, 40, 60, 0, 80),     # licon.1, .2, .5a, .5c; li.5
    MCON: (170, 190, 0, 0, 30, 60),       # mcon.1, .2; m1.4, m1.5
    VIA1: (150, 170, 55, 85, 55, 85),     # via.1a, .2, .4a, .5a; m2.4, m2.5
    VIA2: (200, 200, 40, 85, 65, 65),     # via2.1a, .2, .4, .5; m3.4
    VIA3: (200, 200, 60, 90, 65, 65),     # via3.1, .2, .4, .5; m4.3
}
STACK = [LI, M1, M2, M3, M4]
CUT_ABOVE = {LI: MCON, M1: VIA1, M2: VIA2, M3: VIA3}


def snap(v):
    """Round to the 5 nm grid."""
    return int(round(v / 5.0)) * 5


class Layout:
    """A cell drawn in nanometres."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        """A port: its name on the metal's label layer, over a pin shape on that metal."""
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000),
                                  layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        self.rect(PIN[layer], x - 70, y - 70, x + 70, y + 70)

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred."""
        size, space = CUTS[cut][:2]
        nx = max(1, (x2 - x1 - size) // (size + space) + 1)
        ny = max(1, (y2 - y1 - size) // (size + space) + 1)
        ox = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) // 2
        oy = y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) // 2
        for i in range(nx):
            for j in range(ny):
                x = ox + i * (size + space)
                y = oy + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Cuts from metal `lower` up to metal `upper` in the box, which every metal between covers.
        Every cut keeps its larger enclosure on all four sides."""
        i, j = STACK.index(lower), STACK.index(upper)
        for k in range(i, j + 1):
            self.rect(STACK[k], x1, y1, x2, y2)
        for k in range(i, j):
            cut = CUT_ABOVE[STACK[k]]
            e = max(CUTS[cut][3], CUTS[cut][5])
            self.cuts(cut, x1 + e, y1 + e, x2 - e, y2 - e)


# finger array

SD = 280          # source or drain strip between two gates: 55 + 170 + 55 (licon.11, licon.1)
SD_END = 300      # outer strip: 55 + 170 + 75, diffusion past the gate >= 250 (poly.7)
STRAP_GAP = 300   # diffusion edge to the gate strap (poly.4 0.075; poly licon to diffusion 0.235)
STRAP = 350       # gate strap: licon 170 + 2 x 80 of poly (licon.8a)
M1_STRIP = 260    # metal 1 on a strip: via 150 + 2 x 55 (via.4a)


class Fingers:
    """A row of nf gate fingers (w x l each) on one diffusion, with a contacted strip between
    each pair of gates; strip k (0 .. nf) is centred at xs[k].

    sides gives each finger's gate strap, "top" or "bottom" (one value for all), and groups
    splits the straps: neighbouring fingers on the same side share a strap when their groups
    are equal. straps holds (side, group, met1 box) for each strap.
    """

    def __init__(self, lay, kind, x0, y0, w, l, nf, lvt=False, sides="top", groups=None, strip_m1=True):
        self.lay, self.kind, self.w, self.l, self.nf = lay, kind, w, l, nf
        if isinstance(sides, str):
            sides = [sides] * nf
        groups = groups or [0] * nf
        pitch = l + SD
        self.width = 2 * SD_END + nf * l + (nf - 1) * SD
        x1, x2, y1, y2 = x0, x0 + self.width, y0, y0 + w
        self.x1, self.x2, self.y1, self.y2 = x1, x2, y1, y2
        lay.rect(DIFF, x1, y1, x2, y2)
        lay.rect(PSDM if kind == "p" else NSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)  # psd.5a
        if lvt:
            lay.rect(LVTN, x1 - 180, y1 - 180, x2 + 180, y2 + 180)     # lvtn.4b

        # gates
        self.gates = [x0 + SD_END + k * pitch for k in range(nf)]
        for gx, side in zip(self.gates, sides):
            gy1 = y1 - (STRAP_GAP + STRAP if side == "bottom" else 130)   # poly.8
            gy2 = y2 + (STRAP_GAP + STRAP if side == "top" else 130)
            lay.rect(POLY, gx, gy1, gx + l, gy2)

        # strips
        self.xs = []
        for k in range(nf + 1):
            if k == 0:
                cx = x0 + SD_END - 55 - 85
            elif k == nf:
                cx = self.gates[-1] + l + 55 + 85
            else:
                cx = self.gates[k - 1] + l + SD // 2
            self.xs.append(cx)
            lay.cuts(LICON, cx - 85, y1 + 80, cx + 85, y2 - 80)   # li.5: li 0.08 past the end cuts
            lay.rect(LI, cx - 85, y1, cx + 85, y2)
            if strip_m1:
                lay.cuts(MCON, cx - 85, y1 + 80, cx + 85, y2 - 80)
                lay.rect(M1, cx - M1_STRIP // 2, y1, cx + M1_STRIP // 2, y2)

        # gate straps
        self.straps = []
        npc = {}     # one band a side, so that no two pieces fall within npc.2
        k = 0
        while k < nf:
            j = k
            while j + 1 < nf and (sides[j + 1], groups[j + 1]) == (sides[k], groups[k]):
                j += 1
            gx1, gx2 = self.gates[k], self.gates[j] + l
            if gx2 - gx1 < 330:      # room for one poly contact (licon.8a)
                gx1, gx2 = (gx1 + gx2) // 2 - 165, (gx1 + gx2) // 2 + 165
            sy1 = y2 + STRAP_GAP if sides[k] == "top" else y1 - STRAP_GAP - STRAP
            sy2 = sy1 + STRAP
            lay.rect(POLY, gx1, sy1, gx2, sy2)
            npc[sides[k]] = (min(npc.get(sides[k], (gx1,))[0], gx1 - 20), sy1 - 10,
                             max(npc.get(sides[k], (0, 0, gx2))[2], gx2 + 20), sy2 + 10)
            lay.cuts(LICON, gx1 + 80, sy1 + 90, gx2 - 80, sy2 - 90)
            lay.rect(LI, gx1, sy1 + 90, gx2, sy2 - 90)
            lay.cuts(MCON, gx1 + 80, sy1 + 90, gx2 - 80, sy2 - 90)
            lay.rect(M1, gx1, sy1 + 30, gx2, sy2 - 30)
            self.straps.append((sides[k], groups[k], (gx1, sy1 + 30, gx2, sy2 - 30)))
            k = j + 1
        for box in npc.values():
            lay.rect(NPC, *box)

    def bus(self, strips, y1, y2, layer=M2):
        """Joins the strips whose indices are given, with a met2 bar across the array at y1..y2."""
        lay = self.lay
        xa = min(self.xs[k] for k in strips) - M1_STRIP // 2
        xb = max(self.xs[k] for k in strips) + M1_STRIP // 2
        lay.rect(M2, xa, y1, xb, y2)
        for k in strips:
            cx = self.xs[k]
            lay.cuts(VIA1, cx - 75, y1 + 85, cx + 75, y2 - 85)
        return xa, xb


def tap_ring(lay, kind, x1, y1, x2, y2, width=410, metal=True):
    """A tap ring whose inner edge is the box; n tap (kind 'n', in an n well) or p tap."""
    w = width
    boxes = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for bx1, by1, bx2, by2 in boxes:
        lay.rect(TAP, bx1, by1, bx2, by2)
        lay.rect(NSDM if kind == "n" else PSDM, bx1 - 125, by1 - 125, bx2 + 125, by2 + 125)  # nsd.5b
        lay.cuts(LICON, bx1 + 120, by1 + 120, bx2 - 120, by2 - 120)     # licon.7
        if metal:
            lay.cuts(MCON, bx1 + 120, by1 + 120, bx2 - 120, by2 - 120)
    # li and metal 1 as one ring, 40 inside the tap
    for bx1, by1, bx2, by2 in [(x1 - w + 40, y1 - w + 40, x2 + w - 40, y1 - 40),
                               (x1 - w + 40, y2 + 40, x2 + w - 40, y2 + w - 40),
                               (x1 - w + 40, y1 - w + 40, x1 - 40, y2 + w - 40),
                               (x2 + 40, y1 - w + 40, x2 + w - 40, y2 + w - 40)]:
        lay.rect(LI, bx1, by1, bx2, by2)
        if metal:
            lay.rect(M1, bx1, by1, bx2, by2)


def mim(lay, x1, y1, w, l):
    """cap_mim_m3_1 of w x l: capm on a met3 plate that encloses it by 0.14 (capm.3),
    the top plate on met4 through via3 kept 0.2 inside capm (capm.4). Returns the capm box."""
    x2, y2 = x1 + w, y1 + l
    lay.rect(CAPM, x1, y1, x2, y2)
    lay.rect(M3, x1 - 140, y1 - 140, x2 + 140, y2 + 140)
    lay.cuts(VIA3, x1 + 200, y1 + 200, x2 - 200, y2 - 200)
    lay.rect(M4, x1 + 100, y1 + 100, x2 - 100, y2 - 100)
    return x1, y1, x2, y2


# input pair

PAIR_W, PAIR_L = 10000, 500
PAIR_ROWS = ("ABBAABBAAB", "BAABBAABBA")
PAIR_BUS = {"tail": 1000, "fold": 4500, "cc1": 8000}   # bus bottoms above each row's diffusion
BUS = 500


def draw_pair(lay, x0, y0):
    """The input pair: two rows of ten 2-finger units in common centroid (A is xm1a on fb with
    its drain on fold, B is xm1b on vref_int with its drain on cc1), a dummy on tail at each
    row end, in a well of its own on tail. A's gate straps face the channel between the rows
    and are joined there in met1; B's face outwards and are joined in met2.
    Returns the bounding box and each net's shapes."""
    nf = 2 * len(PAIR_ROWS[0]) + 2
    edge = STRAP_GAP + STRAP
    rows = []
    for r, pattern in enumerate(PAIR_ROWS):
        inner, outer = ("top", "bottom") if r == 0 else ("bottom", "top")
        sides = [outer] + [inner if u == "A" else outer for u in pattern for _ in (0, 1)] + [outer]
        groups = ["left"] + [u + str(i) for i, u in enumerate(pattern) for _ in (0, 1)] + ["right"]
        y = y0 + edge + r * (PAIR_W + 2 * edge)
        rows.append((pattern, Fingers(lay, "p", x0, y, PAIR_W, PAIR_L, nf, lvt=True, sides=sides, groups=groups)))
    bottom, top = rows[0][1], rows[1][1]
    shapes = {}

    # dummies: gate strap joined to the outer strip
    for pattern, f in rows:
        for side, group, (bx1, by1, bx2, by2) in f.straps:
            if group == "left":
                cx = f.xs[0]
                lay.rect(M1, cx - M1_STRIP // 2, by1, bx2, by2)
            elif group == "right":
                cx = f.xs[-1]
                lay.rect(M1, bx1, by1, cx + M1_STRIP // 2, by2)
            else:
                continue
            lay.rect(M1, cx - M1_STRIP // 2, min(by1, f.y1), cx + M1_STRIP // 2, max(by2, f.y2))

    # source and drain buses
    tails = [0] + list(range(1, nf, 2)) + [nf]
    for pattern, f in rows:
        drains = {"fold": [2 + 2 * i for i, u in enumerate(pattern) if u == "A"],
                  "cc1": [2 + 2 * i for i, u in enumerate(pattern) if u == "B"]}
        for net, y in PAIR_BUS.items():
            strips = tails if net == "tail" else drains[net]
            f.bus(strips, f.y1 + y, f.y1 + y + BUS)
            box = (f.xs[0] - M1_STRIP // 2, f.y1 + y, f.xs[-1] + M1_STRIP // 2, f.y1 + y + BUS)
            lay.rect(M2, *box)
            shapes.setdefault(net, []).append((M2, box))

    # fb: met1 across the channel, over every A strap
    ch1 = bottom.y2 + STRAP_GAP + 30
    ch2 = top.y1 - STRAP_GAP - 30
    lay.rect(M1, bottom.gates[1], ch1, bottom.gates[-2] + PAIR_L, ch2)

    # vref_int: met2 over every B strap, outside each row
    for pattern, f in rows:
        boxes = [b for side, group, b in f.straps if group.startswith("B")]
        by1, by2 = boxes[0][1], boxes[0][3]
        for bx1, _, bx2, _ in boxes:
            lay.cuts(VIA1, bx1 + 85, by1 + 55, bx2 - 85, by2 - 55)
        box = (f.x1, by1 - 20, boxes[-1][2], by2 + 20)
        lay.rect(M2, *box)
        shapes.setdefault("vref_int", []).append((M2, box))

    # the rows joined by met3 at the ends: fold on the left, cc1 on the right, vref_int beside fold
    x_fold = bottom.xs[0] - M1_STRIP // 2
    x_cc1 = bottom.xs[-1] + M1_STRIP // 2
    x_vref = x_fold + 1000
    for net, xa, xb in (("fold", x_fold, x_fold + BUS), ("cc1", x_cc1 - BUS, x_cc1), ("vref_int", x_vref, x_vref + BUS)):
        ends = [box for layer, box in shapes[net]]
        for box in ends:
            lay.via(M2, M3, xa, box[1], xb, box[3])
        shapes[net + "_join"] = (xa, ends[0][1], xb, ends[-1][3])
        lay.rect(M3, *shapes[net + "_join"])

    # fb out to the left in met2
    fy = (ch1 + ch2) // 2
    lay.via(M1, M2, bottom.gates[1], fy - 250, bottom.gates[1] + 600, fy + 250)

    # the tail well and its ring
    gap = 600
    rx1, ry1 = x0 - gap, y0 - gap
    rx2, ry2 = bottom.x2 + gap, top.y2 + edge + gap
    tap_ring(lay, "n", rx1, ry1, rx2, ry2)
    lay.rect(NWELL, rx1 - 410 - 180, ry1 - 410 - 180, rx2 + 410 + 180, ry2 + 410 + 180)
    for net, box in shapes["tail"]:
        y1, y2 = box[1], box[3]
        lay.rect(M2, rx1 - 410 + 40, y1, rx2 + 410 - 40, y2)
        for x in (rx1 - 410 + 40, rx2 + 40):
            lay.cuts(VIA1, x + 55, y1 + 85, x + 330 - 55, y2 - 85)
    shapes["ring"] = (rx1 - 410, ry1 - 410, rx2 + 410, ry2 + 410)
    lay.rect(M2, rx1 - 410 - 180, fy - 250, bottom.gates[1] + 600, fy + 250)
    shapes["fb"] = [(M2, (rx1 - 410 - 180, fy - 250, bottom.gates[1] + 600, fy + 250))]
    bbox = (rx1 - 410 - 180, ry1 - 410 - 180, rx2 + 410 + 180, ry2 + 410 + 180)
    return bbox, shapes


# folded-cascode stacks

RING = 410         # tap ring width
MARGIN = 400       # ring to the nearest device shape
POLY_END = 130     # gate past the diffusion on the side without a strap (poly.8)
ROW_GAP = 2 * STRAP_GAP + STRAP   # two rows whose straps coincide
UNIT_GAP = 300     # diffusion to diffusion between cascode units (difftap.3)
RISER = 400        # met3 riser
STUB = 400         # met2 pin stub
BAR = 340          # met2 bar on a short strip


def strip_metal(lay, cx, y1, y2):
    """met1 and mcons on the part y1..y2 of a strip (m1.4, m1.5)."""
    lay.rect(M1, cx - M1_STRIP // 2, y1, cx + M1_STRIP // 2, y2)
    lay.cuts(MCON, cx - 85, y1 + 60, cx + 85, y2 - 60)


def bar(lay, xs, y1, y2, x1=None, x2=None, strip=False):
    """A met2 bar at y1..y2 with a via1 on every strip centred at xs; with strip, the met1 on
    those strips is drawn under the bar only."""
    x1 = min(xs) - M1_STRIP // 2 if x1 is None else x1
    x2 = max(xs) + M1_STRIP // 2 if x2 is None else x2
    lay.rect(M2, x1, y1, x2, y2)
    for cx in xs:
        lay.cuts(VIA1, cx - 75, y1 + 85, cx + 75, y2 - 85)
        if strip:
            strip_metal(lay, cx, y1, y2)
    return x1, x2


def riser(lay, x, lands, y1=None, y2=None):
    """A met3 riser at x, with a via2 centred on each landing y."""
    lo = min(lands + ([y1] if y1 is not None else [])) - 165
    hi = max(lands + ([y2] if y2 is not None else [])) + 165
    lay.rect(M3, x - RISER // 2, lo, x + RISER // 2, hi)
    for y in lands:
        lay.rect(VIA2, x - 100, y - 100, x + 100, y + 100)


def gate_tap(lay, x, y):
    """met1 to met3 on a gate strap, centred at (x, y)."""
    lay.via(M1, M3, x - 185, y - 185, x + 185, y + 185)


def centroid_rows(lay, kind, x0, y0, w, l, order):
    """Two rows of finger pairs, `order` in the lower row and its mirror image above.
    Each pair has its own drain strip between two source strips, each row ends in a dummy
    on the source net, and both rows share one gate strap between them. Only the source
    strips carry met1 over their whole length.
    Returns the rows and, per row, the strip indices (sources, drains of A, drains of B)."""
    nf = 2 * len(order) + 2
    groups = [1] + [0] * (nf - 2) + [1]
    low = Fingers(lay, kind, x0, y0, w, l, nf, sides="top", groups=groups, strip_m1=False)
    high = Fingers(lay, kind, x0, y0 + w + ROW_GAP, w, l, nf, sides="bottom", groups=groups,
                   strip_m1=False)
    flipped = order.translate(str.maketrans("AB", "BA"))
    strips = []
    for pattern in (order, flipped):
        drains = {"A": [], "B": []}
        for i, group in enumerate(pattern):
            drains[group].append(2 + 2 * i)
        sources = [k for k in range(nf + 1) if k not in drains["A"] + drains["B"]]
        strips.append((sources, drains["A"], drains["B"]))
    for row, (sources, _, _) in zip((low, high), strips):
        for k in sources:
            strip_metal(lay, row.xs[k], row.y1, row.y2)

    # dummy straps: npc across the gap to the main strap (npc.2), met1 to the end strips
    gates = low.gates
    sy1 = low.y2 + STRAP_GAP
    for gx1, gx2 in ((gates[0] + l, gates[1]), (gates[-2] + l, gates[-1])):
        lay.rect(NPC, gx1, sy1 - 10, gx2, sy1 + STRAP + 10)
    lay.rect(M1, low.xs[0] - M1_STRIP // 2, low.y2, gates[0] + 400, high.y1)
    lay.rect(M1, gates[-1] + l - 400, low.y2, low.xs[-1] + M1_STRIP // 2, high.y1)
    return low, high, strips


def paired_row(lay, kind, x0, y0, w, l, counts, side):
    """Units of two lvt transistors, A and B in turn from A, each unit on its own diffusion
    with its sources on the even strips and no met1 on its strips. One met1 bar joins the
    gate straps.
    Returns [(group, Fingers)] and the strap bar."""
    units = []
    x = x0
    for i, nf in enumerate(counts):
        unit = Fingers(lay, kind, x, y0, w, l, nf, lvt=True, sides=side, strip_m1=False)
        units.append(("AB"[i % 2], unit))
        x = unit.x2 + UNIT_GAP
    # one implant over the row, to avoid narrow gaps between units (nsd.1, psd.1)
    first, last = units[0][1], units[-1][1]
    lay.rect(PSDM if kind == "p" else NSDM, first.x1 - 125, y0 - 125, last.x2 + 125, y0 + w + 125)
    strap = first.straps[0][2]
    box = (units[0][1].gates[0], strap[1], units[-1][1].gates[-1] + l, strap[3])
    lay.rect(M1, *box)
    return units, box


def paired_width(counts, l):
    return sum(2 * SD_END + nf * l + (nf - 1) * SD for nf in counts) + (len(counts) - 1) * UNIT_GAP


def unit_bars(lay, units, nets, rows):
    """met2 bars across a paired row: nets maps (group, 'S' or 'D') to a net and rows
    maps each net to its (y1, y2)."""
    for net, (y1, y2) in rows.items():
        xs = []
        for group, unit in units:
            for k, cx in enumerate(unit.xs):
                if nets[(group, "S" if k % 2 == 0 else "D")] == net:
                    xs.append(cx)
        bar(lay, xs, y1, y2, units[0][1].x1 + 30, units[-1][1].x2 - 30, strip=True)


def ring_via(lay, x1, x2, y1, y2):
    """met1 of a ring side up to met2."""
    lay.via(M1, M2, x1, y1, x2, y2)


def middle(pair):
    y1, y2 = pair
    return (y1 + y2) // 2


# cascode units: A at both ends, so both groups share one centre
CASCODE_UNITS = [2, 4, 4, 4, 4, 4, 4, 4, 4, 4, 2]


def draw_nmos(lay, x0, y0):
    """Sinks xm2a/xm2b and cascodes xm3a/xm3b in a p-tap ring on vss; (x0, y0) is the lower
    left corner of the block. Pins on met2 at the top edge."""
    edge = RING + 125
    ix, iy = x0 + edge, y0 + edge
    sx = ix + MARGIN

    # sinks: 16 fingers of 11.25/3 and four dummies
    low, high, strips = centroid_rows(lay, "n", sx, iy + MARGIN + POLY_END, 11250, 3000, "ABBA")
    xc = (low.x1 + low.x2) // 2

    # cascodes: 20 fingers of 2/0.35 each
    cw = paired_width(CASCODE_UNITS, 350)
    cx0 = snap(xc - cw // 2)
    cy = high.y2 + 600
    units, strap = paired_row(lay, "n", cx0, cy, 2000, 350, CASCODE_UNITS, "top")
    lay.rect(NSDM, low.x1 - 125, high.y2, low.x2 + 125, cy)     # nsd.1

    right = low.x2 + MARGIN
    top = cy + 2000 + STRAP_GAP + STRAP + MARGIN
    tap_ring(lay, "p", ix, iy, right, top)
    bbox = (x0, y0, right + edge, top + edge)

    # sink bars
    lands = {"fold": [], "cc1": []}
    for row, (sources, drains_a, drains_b) in zip((low, high), strips):
        vss = (row.y1 + 800, row.y1 + 1800)
        fold = (row.y2 - 2400, row.y2 - 2000)
        cc1 = (row.y2 - 1200, row.y2 - 800)
        bar(lay, [row.xs[k] for k in sources], *vss, ix - RING + 45, right + RING - 45)
        ring_via(lay, ix - RING + 40, ix - 40, *vss)
        ring_via(lay, right + 40, right + RING - 40, *vss)
        bar(lay, [row.xs[k] for k in drains_a], *fold, strip=True)
        bar(lay, [row.xs[k] for k in drains_b], *cc1, strip=True)
        lands["fold"].append(middle(fold))
        lands["cc1"].append(middle(cc1))
    for k in strips[0][0]:
        lay.rect(M1, low.xs[k] - M1_STRIP // 2, iy - 200, low.xs[k] + M1_STRIP // 2, low.y1)

    # cascode bars
    rows = {"cc1": (cy, cy + BAR), "fold": (cy + 555, cy + 555 + BAR),
            "mirror": (cy + 1110, cy + 1110 + BAR), "drive": (cy + 2000 - BAR, cy + 2000)}
    nets = {("A", "S"): "fold", ("A", "D"): "mirror", ("B", "S"): "cc1", ("B", "D"): "drive"}
    unit_bars(lay, units, nets, rows)

    # risers to the pin stubs
    stub_y = cy + 2000 + 200
    land = stub_y + 185
    places = {"vbcn": xc - 2500, "fold": xc - 1000, "mirror": xc, "cc1": xc + 1000, "drive": xc + 2500}
    riser(lay, places["fold"], lands["fold"] + [middle(rows["fold"]), land])
    riser(lay, places["cc1"], lands["cc1"] + [middle(rows["cc1"]), land])
    mid = low.y2 + STRAP_GAP + STRAP // 2
    gate_tap(lay, xc, mid)
    riser(lay, places["mirror"], [middle(rows["mirror"]), land], y1=mid)
    riser(lay, places["drive"], [middle(rows["drive"]), land])
    x = places["vbcn"]
    lay.rect(VIA1, x - 75, middle(strap[1::2]) - 75, x + 75, middle(strap[1::2]) + 75)

    pins = {}
    for net, x in places.items():
        box = (x - STUB // 2, stub_y, x + STUB // 2, bbox[3])
        lay.rect(M2, *box)
        pins[net] = (M2, box)
    pins["vss"] = (M1, (ix - RING + 40, iy - RING + 40, right + RING - 40, iy - 40))
    return {"bbox": bbox, "pins": pins, "rows": rows, "bar_x1": units[0][1].x1 + 30}


def draw_pmos(lay, x0, y0):
    """Sources xm5a/xm5b, cascodes xm4a/xm4b and tail xm0a..d in one n-well with an n-tap
    ring on vin; (x0, y0) is the lower left corner of the block. Pins on met2 at the bottom edge."""
    edge = RING + 180      # nwell past the n tap
    ix, iy = x0 + edge, y0 + edge

    # cascodes: 20 fingers of 5/0.35 each, straps facing the pins
    cy = iy + MARGIN + STRAP_GAP + STRAP
    units, strap = paired_row(lay, "p", ix + MARGIN, cy, 5000, 350, CASCODE_UNITS, "bottom")

    # sources: 16 fingers of 10/2 and four dummies
    low, high, strips = centroid_rows(lay, "p", ix + MARGIN, cy + 5000 + 600, 10000, 2000, "ABBA")
    xc = (low.x1 + low.x2) // 2

    # tail: 3 fingers of 21.335/4
    ty = cy + 5000 + POLY_END + 210 + STRAP_GAP + STRAP
    tail = Fingers(lay, "p", low.x2 + 600, ty, 21335, 4000, 3, lvt=True, sides="bottom")
    lay.rect(PSDM, low.x1 - 125, cy + 5000, tail.x1, low.y1)     # psd.1
    lay.rect(PSDM, low.x2, low.y1 - 125, tail.x1, high.y2 + 125)

    right = tail.x2 + MARGIN
    top = max(high.y2, tail.y2) + POLY_END + MARGIN
    tap_ring(lay, "n", ix, iy, right, top)
    bbox = (x0, y0, right + edge, top + edge)
    lay.rect(NWELL, *bbox)

    # source bars
    lands = {"upper": [], "cc2": []}
    for row, (sources, drains_a, drains_b) in zip((low, high), strips):
        upper = (row.y1 + 800, row.y1 + 1200)
        cc2 = (row.y1 + 2000, row.y1 + 2400)
        vin = (row.y2 - 1800, row.y2 - 800)
        bar(lay, [row.xs[k] for k in sources], *vin, ix - RING + 45)
        ring_via(lay, ix - RING + 40, ix - 40, *vin)
        bar(lay, [row.xs[k] for k in drains_a], *upper, strip=True)
        bar(lay, [row.xs[k] for k in drains_b], *cc2, strip=True)
        lands["upper"].append(middle(upper))
        lands["cc2"].append(middle(cc2))
    for k in strips[1][0]:
        lay.rect(M1, high.xs[k] - M1_STRIP // 2, high.y2, high.xs[k] + M1_STRIP // 2, top + 200)

    # tail bar and its vin strips to the ring
    tail_bar = (ty + 800, ty + 1600)
    bar(lay, [tail.xs[1], tail.xs[3]], *tail_bar)
    for k in (0, 2):
        lay.rect(M1, tail.xs[k] - M1_STRIP // 2, tail.y2, tail.xs[k] + M1_STRIP // 2, top + 200)

    # cascode bars
    rows = {"drive": (cy + 400, cy + 800), "mirror": (cy + 1700, cy + 2100),
            "upper": (cy + 2900, cy + 3300), "cc2": (cy + 4200, cy + 4600)}
    nets = {("A", "S"): "upper", ("A", "D"): "mirror", ("B", "S"): "cc2", ("B", "D"): "drive"}
    unit_bars(lay, units, nets, rows)

    # risers to the pin stubs
    stub_y = cy - 200
    land = stub_y - 185
    places = {"vbcp": xc - 5000, "mirror": xc - 3000, "vbp": xc, "cc2": xc + 1000,
              "drive": xc + 3000, "tail": (tail.xs[1] + tail.xs[2]) // 2,
              "vtail": (tail.xs[2] + tail.xs[3]) // 2}
    riser(lay, xc - 1000, lands["upper"] + [middle(rows["upper"])])
    riser(lay, places["cc2"], lands["cc2"] + [middle(rows["cc2"]), land])
    mid = low.y2 + STRAP_GAP + STRAP // 2
    gate_tap(lay, xc, mid)
    riser(lay, places["vbp"], [land], y2=mid)
    riser(lay, places["mirror"], [middle(rows["mirror"]), land])
    riser(lay, places["drive"], [middle(rows["drive"]), land])
    riser(lay, places["tail"], [middle(tail_bar), land])
    tail_strap = ty - STRAP_GAP - STRAP // 2
    gate_tap(lay, places["vtail"], tail_strap)
    riser(lay, places["vtail"], [land], y2=tail_strap)
    x = places["vbcp"]
    lay.rect(VIA1, x - 75, middle(strap[1::2]) - 75, x + 75, middle(strap[1::2]) + 75)

    pins = {}
    for net, x in places.items():
        box = (x - STUB // 2, bbox[1], x + STUB // 2, stub_y)
        lay.rect(M2, *box)
        pins[net] = (M2, box)
    pins["vin"] = (M1, (ix - RING + 40, iy - RING + 40, right + RING - 40, iy - 40))
    return {"bbox": bbox, "pins": pins, "rows": rows, "bar_x1": units[0][1].x1 + 30}


# pass device

PASS_WIDTH = 960000   # total pass width in nm
PASS_L = 180
REPLICA_W = 1200
CASCODE_W, CASCODE_L = 4000, 500
WELL_EDGE = 180 + 410     # n-well past the tap (difftap.10), then the tap ring
SIDE_GAP = 400            # diffusion to the ring's inner edge, sides
MIDDLE_GAP = 300          # diffusion to diffusion around the replica
LVT_GAP = 340             # replica to the lvt cascode; lvtn keeps 0.18 past it


def draw_pass(lay, x0, y0, width):
    """The pass pfet with its replica and the replica's cascode, in one n well with an n-tap
    ring on vin. The pass fingers form two halves on either side of the replica column, all on
    one gate strap along the bottom. Returns the bbox and the pin boxes in nm."""

    # finger count and width
    column = MIDDLE_GAP + (2 * SD_END + PASS_L) + LVT_GAP + (2 * SD_END + CASCODE_L) + MIDDLE_GAP
    fixed = 2 * (WELL_EDGE + SIDE_GAP) + column + 2 * (2 * SD_END - SD)
    half = (width - fixed) // (2 * (PASS_L + SD))
    half -= half % 2                     # even fingers a half, so both outer strips are sources
    if half < 2:
        raise ValueError("pass device does not fit in %d nm" % width)
    finger_w = -(-PASS_WIDTH // (2 * half) // 5) * 5
    if finger_w * 2 * half > 1.01 * PASS_WIDTH:
        raise ValueError("pass device does not fit in %d nm" % width)
    spare = width - fixed - 2 * half * (PASS_L + SD)
    side_gap = SIDE_GAP + spare // 2

    # rows
    strap_y1 = y0 + WELL_EDGE + 110
    y1 = strap_y1 + STRAP_GAP + STRAP
    y2 = y1 + finger_w
    ring_top = y2 + 300
    y_top = ring_top + WELL_EDGE
    x_end = x0 + width

    # devices
    xl = x0 + WELL_EDGE + side_gap
    left = Fingers(lay, "p", xl, y1, finger_w, PASS_L, half, sides="bottom")
    replica = Fingers(lay, "p", left.x2 + MIDDLE_GAP, y1, REPLICA_W, PASS_L, 1, sides="bottom")
    # raised 100 so that its poly end keeps poly.2 from the gate strap below
    cascode = Fingers(lay, "p", replica.x2 + LVT_GAP, y1 + 100, CASCODE_W, CASCODE_L, 1,
                      lvt=True, sides="top")
    right = Fingers(lay, "p", cascode.x2 + MIDDLE_GAP, y1, finger_w, PASS_L, half, sides="bottom")
    lay.rect(PSDM, left.x1 - 125, y1 - 125, right.x2 + 125, y2 + 125)   # psdm.1 across the gaps

    # common gate strap
    gx1, gx2 = left.gates[0], right.gates[-1] + PASS_L
    lay.rect(POLY, gx1, strap_y1, gx2, strap_y1 + STRAP)
    lay.rect(NPC, gx1 - 20, strap_y1 - 10, gx2 + 20, strap_y1 + STRAP + 10)
    lay.rect(LI, gx1, strap_y1 + 90, gx2, strap_y1 + STRAP - 90)
    lay.rect(M1, gx1, strap_y1 + 30, gx2, strap_y1 + STRAP - 30)

    # ring and well
    tap_ring(lay, "n", x0 + WELL_EDGE, y0 + WELL_EDGE, x_end - WELL_EDGE, ring_top)
    lay.rect(NWELL, x0, y0, x_end, y_top)

    # source and drain buses, met3 over them
    mid = y1 + finger_w // 2
    drain_top, source_bottom = mid - 200, mid + 200     # m3.3d: 0.4 between wide met3
    for half_array in (left, right):
        sources = range(0, half + 1, 2)
        drains = range(1, half, 2)
        dx1, dx2 = half_array.bus(drains, y1, drain_top)
        sx1, sx2 = half_array.bus(sources, source_bottom, y2)
        lay.cuts(VIA2, dx1 + 85, y1 + 85, dx2 - 85, drain_top - 85)
        lay.cuts(VIA2, sx1 + 85, source_bottom + 85, sx2 - 85, y2 - 85)
    vin_left_x2 = left.xs[-1] + M1_STRIP // 2
    vin_right_x1 = right.xs[0] - M1_STRIP // 2
    lay.rect(M3, x0, y0, x_end, drain_top)
    lay.rect(M3, x0, source_bottom, vin_left_x2, y_top)
    lay.rect(M3, vin_right_x1, source_bottom, x_end, y_top)

    # vin met3 stays off the replica column up to the cascode strap, so that vref_int and
    # repd see little of vin, and is full height above it to carry half the current across
    lay.rect(M3, vin_left_x2, cascode.y2 + STRAP_GAP + STRAP + 300, vin_right_x1, y_top)

    # vin bar on the ring's top side
    bar_y1 = ring_top + 40
    lay.via(M1, M3, x0 + WELL_EDGE, bar_y1, x_end - WELL_EDGE, ring_top + 450)
    lay.rect(M3, x0, bar_y1, x_end, y_top)

    # replica source to the pass sources, replica drain to the cascode source
    jy1, jy2 = y1 + 300, y1 + 900
    lay.rect(M1, left.xs[-1] - M1_STRIP // 2, jy1, replica.xs[0] + M1_STRIP // 2, jy2)
    lay.rect(M1, replica.xs[1] - M1_STRIP // 2, jy1, cascode.xs[0] + M1_STRIP // 2, jy2)

    # gate stub from the strap
    gate_x = replica.gates[0] + PASS_L // 2
    strap_mid = strap_y1 + STRAP // 2
    lay.cuts(VIA1, gate_x - 235, strap_mid - 75, gate_x + 235, strap_mid + 75)
    gate_pin = (gate_x - 320, y0, gate_x + 320, strap_mid + 160)
    lay.rect(M2, *gate_pin)

    # irep down from the cascode drain
    ix = cascode.xs[1]
    lay.cuts(VIA1, ix - 75, cascode.y1 + 85, ix + 75, cascode.y2 - 85)
    irep_pin = (ix - 130, y0, ix + 130, cascode.y2)
    lay.rect(M2, *irep_pin)

    # vref_int down from the cascode's top strap, over its source strip
    vx = cascode.xs[0]
    strap = cascode.straps[0][2]
    vy = (strap[1] + strap[3]) // 2
    lay.rect(M1, vx - 160, strap[1], strap[2], strap[3])
    lay.cuts(VIA1, vx - 75, vy - 75, vx + 75, vy + 75)
    vref_pin = (vx - 130, y0, vx + 130, vy + 160)
    lay.rect(M2, *vref_pin)

    return {
        "bbox": (x0, y0, x_end, y_top),
        "fingers": (2 * half, finger_w),
        "pins": {
            "vout": (M3, (x0, y0, x_end, strap_y1)),
            "vin": (M3, (x0, bar_y1, x_end, y_top)),
            "gate": (M2, gate_pin),
            "irep": (M2, irep_pin),
            "vref_int": (M2, vref_pin),
        },
    }


# psrr booster

K_W, K_L = 2000, 6000       # bench units of the fixed sinks
F_W, F_L = 6000, 1000       # irep sinks, two fingers a side
BC_W, BC_L = 2500, 1000     # injection cascode and its twin, two fingers each
S_W, S_L = 2000, 3500       # fixed sources
SC_W, SC_L = 4000, 500      # their cascodes, four fingers each
SINK_NETS = ("bst", "vss", "bsta", "vss", "bst")   # irep row, ABBA
RES_L = 68000               # each half of the low-pass resistor
RES_HEAD = 2080             # poly past the body at each end, with its 2 um contact
CAP_W, CAP_L, CAP_NF = 12800, 10000, 5   # MOS capacitor, 64 um in 5 fingers


def tap_bar(lay, kind, x1, y1, x2, y2):
    """A straight tap strip, as one side of a tap ring."""
    lay.rect(TAP, x1, y1, x2, y2)
    lay.rect(NSDM if kind == "n" else PSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    lay.cuts(LICON, x1 + 120, y1 + 120, x2 - 120, y2 - 120)
    lay.cuts(MCON, x1 + 120, y1 + 120, x2 - 120, y2 - 120)
    lay.rect(LI, x1 + 40, y1 + 40, x2 - 40, y2 - 40)
    lay.rect(M1, x1 + 40, y1 + 40, x2 - 40, y2 - 40)


def resistor_pair(lay, x0, yc, length=RES_L):
    """Two res_xhigh_po_0p35 along x, 0.83 apart about yc, poly from x0, drawn as the kit's
    own cell draws them. Returns the met1 of the heads: [(left, right) upper, (left, right) lower]."""
    x1, x2 = x0, x0 + length + 2 * RES_HEAD
    lay.rect(URPM, x1 - 200, yc - 1050, x2 + 200, yc + 1050)
    lay.rect(PSDM, x1 - 110, yc - 700, x2 + 110, yc + 700)
    heads = []
    for y in (yc + 415, yc - 415):
        lay.rect(POLY, x1, y - 175, x2, y + 175)
        lay.rect(POLYRES, x1 + RES_HEAD, y - 175, x2 - RES_HEAD, y + 175)
        lay.rect(NPC, x1 - 95, y - 270, x2 + 95, y + 270)
        ends = []
        for a, b, sign in ((x1, x1 + RES_HEAD, 1), (x2, x2 - RES_HEAD, -1)):
            lay.rect(LICON, a + sign * 80, y - 95, b, y + 95)
            lay.rect(LI, a, y - 175, b + sign * 80, y + 175)
            lay.cuts(MCON, min(a + sign * 95, b - sign * 15), y - 85, max(a + sign * 95, b - sign * 15), y + 85)
            box = (min(a + sign * 30, b + sign * 55), y - 125, max(a + sign * 30, b + sign * 55), y + 125)
            lay.rect(M1, *box)
            ends.append(box)
        heads.append(tuple(ends))
    return heads


def draw_booster_sinks(lay, right, rows, nmos_bar_x1):
    """xmb and xmbt with their sinks (xmbk, xmtk on ibias, xmbf, xmtf on vbnf) in a p-tap ring
    whose right edge is at `right`; the cascodes sit level with the sink stack's cascode row,
    whose drive and mirror bars are carried across to them."""
    edge = RING + 125
    k_width = 2 * SD_END + 2 * K_L + SD
    f_width = 2 * SD_END + 4 * F_L + 3 * SD
    ix2 = right - edge
    ix = ix2 - (2 * MARGIN + k_width + 700 + f_width)
    yc = rows["drive"][1] - BC_W
    fy2 = yc - 600
    fy1 = fy2 - F_W
    iy = fy1 - STRAP_GAP - STRAP - MARGIN
    iy2 = yc + BC_W + STRAP_GAP + STRAP + MARGIN

    # bench units AB / BA about a shared strap, irep units ABBA, cascodes A B
    kx = ix + MARGIN
    fx = kx + k_width + 700
    high = Fingers(lay, "n", kx, fy2 - K_W, K_W, K_L, 2, sides="bottom")
    low = Fingers(lay, "n", kx, high.y1 - ROW_GAP - K_W, K_W, K_L, 2, sides="top")
    irep = Fingers(lay, "n", fx, fy1, F_W, F_L, 4, sides="bottom")
    cascodes, strap = paired_row(lay, "n", irep.x2 - paired_width([2, 2], BC_L), yc, BC_W, BC_L, [2, 2], "top")
    lay.rect(NSDM, kx - 125, min(low.y1, fy1) - 125, irep.x2 + 125, yc + BC_W + 125)
    tap_ring(lay, "p", ix, iy, ix2, iy2)

    # sink bars
    x_bst = (low.x2 + fx) // 2
    x_bsta = x_bst - 700
    lands = {"bst": [], "bsta": []}
    for row, nets, order in ((low, ("bst", "vss", "bsta"), ("vss", "bst", "bsta")),
                             (high, ("bsta", "vss", "bst"), ("bsta", "bst", "vss"))):
        for offset, net in zip((100, 780, 1460), order):
            y1, y2 = row.y1 + offset, row.y1 + offset + BAR
            xs = [row.xs[k] for k in range(3) if nets[k] == net]
            xs += [irep.xs[k] for k in range(5) if SINK_NETS[k] == net]
            if net == "vss":
                bar(lay, xs, y1, y2, ix - RING + 45, ix2 + RING - 45)
                ring_via(lay, ix - RING + 40, ix - 40, y1, y2)
                ring_via(lay, ix2 + 40, ix2 + RING - 40, y1, y2)
            else:
                bar(lay, xs, y1, y2, row.x1 + 30, irep.x2 - 30)
                lands[net].append(middle((y1, y2)))

    # cascode bars, drive and mirror carried to the sink stack
    bars = {"bst": (yc + 100, yc + 100 + BAR), "bsta": (yc + 650, yc + 650 + BAR),
            "mirror": rows["mirror"], "drive": rows["drive"]}
    nets = {("A", "S"): "bst", ("A", "D"): "drive", ("B", "S"): "bsta", ("B", "D"): "mirror"}
    unit_bars(lay, cascodes, nets, bars)
    lay.rect(M2, x_bsta - 300, bars["bsta"][0], cascodes[0][1].x1 + 30, bars["bsta"][1])
    for net in ("mirror", "drive"):
        lay.rect(M2, cascodes[-1][1].x2 - 30, bars[net][0], nmos_bar_x1, bars[net][1])

    # risers; bst goes on down to Cps's top plate
    pad = (x_bst - 300, iy - RING - 600, x_bst + 300, iy - RING)
    lay.via(M3, M4, *pad)
    riser(lay, x_bst, lands["bst"] + [middle(bars["bst"])], y1=middle(pad[1::2]))
    riser(lay, x_bsta, lands["bsta"] + [middle(bars["bsta"])])

    return {"bbox": (ix - edge, iy - edge, right, iy2 + edge), "ring": (ix, iy, ix2, iy2), "pad": pad,
            "vbcn": strap, "ibias": low.straps[0][2], "vbnf": irep.straps[0][2]}


def draw_booster_sources(lay, right, rows, pmos_bar_x1):
    """xmbs and xmts (AB / BA about a shared strap on pref, twice) above their cascodes xmbc and xmtc,
    in an n-well that meets the source stack's at `right`; the cascodes sit level with the
    stack's cascode row, whose cc2 and upper bars are carried across to them."""
    s_width = 2 * SD_END + 2 * S_L + SD
    ix2 = right - 180 - RING
    ix = ix2 - (2 * MARGIN + s_width)
    yb = rows["cc2"][1] - SC_W
    iy = yb - STRAP_GAP - STRAP - MARGIN

    # devices
    cascodes, strap = paired_row(lay, "p", ix + MARGIN, yb, SC_W, SC_L, [4, 4], "bottom")
    stack = []
    y = yb + SC_W + 600
    for _ in range(2):
        low = Fingers(lay, "p", ix + MARGIN, y, S_W, S_L, 2, sides="top")
        high = Fingers(lay, "p", ix + MARGIN, low.y2 + ROW_GAP, S_W, S_L, 2, sides="bottom")
        stack += [low, high]
        y = high.y2 + 2 * POLY_END + 340
    top = stack[-1]
    iy2 = top.y2 + POLY_END + MARGIN
    lay.rect(PSDM, ix + MARGIN - 125, yb - 125, max(top.x2, cascodes[-1][1].x2) + 125, top.y2 + 125)
    tap_ring(lay, "n", ix, iy, ix2, iy2)
    lay.rect(NWELL, ix - RING - 180, iy - RING - 180, right, iy2 + RING + 180)
    lay.rect(NSDM, right - 305, iy - RING - 125, right + 305, iy2 + RING + 125)    # nsd.1 between the rings

    # source bars
    x_sb = ix + MARGIN + 1500
    x_sa = x_sb + 800
    lands = {"sb": [], "sa": []}
    pattern = [(("sb", "vin", "sa"), ("vin", "sb", "sa")), (("sa", "vin", "sb"), ("sa", "sb", "vin"))]
    for row, (nets, order) in zip(stack, pattern * 2):
        for offset, net in zip((100, 780, 1460), order):
            y1, y2 = row.y1 + offset, row.y1 + offset + BAR
            xs = [row.xs[k] for k in range(3) if nets[k] == net]
            if net == "vin":
                bar(lay, xs, y1, y2, ix - RING + 45, ix2 + RING - 45)
                ring_via(lay, ix - RING + 40, ix - 40, y1, y2)
                ring_via(lay, ix2 + 40, ix2 + RING - 40, y1, y2)
            else:
                bar(lay, xs, y1, y2, row.x1 + 30, row.x2 - 30)
                lands[net].append(middle((y1, y2)))

    # cascode bars, cc2 and upper carried to the source stack
    bars = {"sb": (yb + 100, yb + 100 + BAR), "sa": (yb + 650, yb + 650 + BAR),
            "upper": rows["upper"], "cc2": rows["cc2"]}
    nets = {("A", "S"): "sb", ("A", "D"): "cc2", ("B", "S"): "sa", ("B", "D"): "upper"}
    unit_bars(lay, cascodes, nets, bars)
    for net in ("upper", "cc2"):
        lay.rect(M2, cascodes[-1][1].x2 - 30, bars[net][0], pmos_bar_x1, bars[net][1])
    riser(lay, x_sb, lands["sb"] + [middle(bars["sb"])])
    riser(lay, x_sa, lands["sa"] + [middle(bars["sa"])])

    # the two pref straps joined in met3 at their left ends, where pref's port lands in met2
    straps = [stack[0].straps[0][2], stack[2].straps[0][2]]
    px = straps[0][0] + 185
    for box in straps:
        gate_tap(lay, px, middle(box[1::2]))
    lay.rect(M3, px - 200, middle(straps[0][1::2]), px + 200, middle(straps[1][1::2]))

    # ring to the source stack's ring
    for y in (iy - RING + 40, iy2 - 600):
        lay.rect(M1, ix2 + 40, y, right + 400, y + 560)
    return {"bbox": (ix - RING - 180, iy - RING - 180, right, iy2 + RING + 180), "vbcp": strap,
            "pref": straps[0]}


def draw_switches(lay, x0, yp):
    """The plate switches xpon and xpoff and the boost_off buffer: the pfets in a row in an
    n-well with an n-tap above, the buffer's nfets below its pfets. Returns the nets' shapes."""
    xs = [x0 + 2000 * k for k in range(4)]        # inverter 1, inverter 2, xpon, xpoff
    widths = (840, 840, 2000, 2000)
    sides = ("bottom", "bottom", "bottom", "top")
    pfets = [Fingers(lay, "p", x, yp, w, 150, 1, sides=side) for x, w, side in zip(xs, widths, sides)]
    yn2 = yp - 2800
    nfets = [Fingers(lay, "n", x, yn2 - 420, 420, 150, 1, sides="top") for x in xs[:2]]
    gates = [x + SD_END + 75 for x in xs]

    # taps: vin above, vss below
    top = yp + 3500
    tap_bar(lay, "n", xs[0] - 300, top, xs[3] + 1050, top + 410)
    lay.rect(NWELL, xs[0] - 600, yp - 1050, xs[3] + 1350, top + 410 + 180)
    tap_bar(lay, "p", xs[0] - 300, yp - 4100, xs[1] + 1050, yp - 3690)
    for f in pfets[:3]:
        lay.rect(M1, f.xs[0] - M1_STRIP // 2, f.y2, f.xs[0] + M1_STRIP // 2, top + 100)
    for f in nfets:
        lay.rect(M1, f.xs[0] - M1_STRIP // 2, yp - 3800, f.xs[0] + M1_STRIP // 2, f.y1)

    # inverters: gates joined in met1, drains in met2
    for k in (0, 1):
        g = gates[k]
        lay.rect(M1, g - 400, yn2 + 330, g + 165, yp - 330)
        d = pfets[k].xs[1]
        lay.rect(M2, d - 130, nfets[k].y1 + 20, d + 130, pfets[k].y1 + 590)
        for f in (pfets[k], nfets[k]):
            lay.cuts(VIA1, d - 75, middle((f.y1, f.y2)) - 75, d + 75, middle((f.y1, f.y2)) + 75)

    # boff_b to the second inverter and, over the row, to xpoff's strap
    d, g = pfets[0].xs[1], gates[1]
    lay.rect(M2, d - 130, yp - 1400, g - 70, yp - 1060)
    lay.rect(VIA1, g - 275, yp - 1305, g - 125, yp - 1155)
    route = yp + 2900
    lay.rect(M2, d - 130, pfets[0].y1 + 590, d + 130, route + 340)
    lay.rect(M2, d - 130, route, gates[3] + 165, route + 340)
    strap = pfets[3].straps[0][2]
    lay.rect(M2, gates[3] - 165, strap[1], gates[3] + 165, route + 340)
    lay.rect(VIA1, gates[3] - 75, middle(strap[1::2]) - 75, gates[3] + 75, middle(strap[1::2]) + 75)

    # boff to xpon's strap
    d = pfets[1].xs[1]
    strap = pfets[2].straps[0][2]
    lay.rect(M2, d - 130, yp - 900, gates[2] + 165, yp - 560)
    lay.rect(M2, gates[2] - 165, yp - 900, gates[2] + 165, strap[3])
    lay.rect(VIA1, gates[2] - 75, middle(strap[1::2]) - 75, gates[2] + 75, middle(strap[1::2]) + 75)

    # plate bar across xpon's drain and xpoff's source
    a, b = pfets[2].xs[1], pfets[3].xs[0]
    bar(lay, [a, b], yp + 1100, yp + 1500)
    plate_x = (a + b) // 2
    lay.via(M2, M3, plate_x - 300, yp + 1100, plate_x + 300, yp + 1500)

    # vin_lp from xpoff's other side
    c = pfets[3].xs[1]
    lay.cuts(VIA1, c - 75, yp + 925, c + 75, yp + 1075)

    return {"plate": (plate_x, yp + 1100), "vin_lp": (c, yp + 1000), "boost_off": gates[0] - 400,
            "tap_n": (xs[0] - 300, top, xs[3] + 1050, top + 410), "tap_p": (xs[0] - 300, yp - 4100, xs[1] + 1050, yp - 3690),
            "well": (xs[0] - 600, yp - 1050, xs[3] + 1350, top + 590), "bottom": yp - 4100 - 125}


def draw_lowpass_cap(lay, right, top):
    """xclp, five fingers in a p-tap ring whose outer edge ends at right and top; gate strap
    along the bottom. Returns the ring box and the strap's met1."""
    edge = RING + 125
    width = 2 * SD_END + CAP_NF * CAP_L + (CAP_NF - 1) * SD
    ix, iy2 = right - edge - 2 * MARGIN - width, top - edge
    x0 = ix - edge
    y2 = iy2 - POLY_END - MARGIN
    f = Fingers(lay, "n", ix + MARGIN, y2 - CAP_W, CAP_W, CAP_L, CAP_NF, sides="bottom")
    ix2 = f.x2 + MARGIN
    iy = f.y1 - STRAP_GAP - STRAP - MARGIN
    tap_ring(lay, "p", ix, iy, ix2, iy2)
    for cx in f.xs:
        lay.rect(M1, cx - M1_STRIP // 2, f.y2, cx + M1_STRIP // 2, iy2 + 200)
    return {"ring": (ix, iy, ix2, iy2), "bbox": (x0, iy - edge, ix2 + edge, top), "strap": f.straps[0][2]}


# core

CC = 22210          # Cc1 and Cc2, capm side, 1.0 pF each
CAP_GAP = 1700      # pair to each capacitor's capm
GAP_N = 1800        # sink stack to pair: fold and cc1 in met3, vbcn and fb out in met2
GAP_P = 4000        # pair to source stack: bias lines out, cc2 to Cc2, tail to the pair's well
GAP_Q = 2200        # source stack to pass device: drive and gate ports, vref_int and irep
AXIS = 5000         # amplifier's axis, right of the pass device's centre so that Cps fits below Cc2
CPS = 22870         # Cps, capm side


def box_of(shape):
    return shape[1]


def draw_core(lay):
    """The core: sink stack at the bottom, the input pair, the source stack, and the pass device
    across the top; Cc2 left and Cc1 right of the pair, the booster down the left side and its
    low-pass along the bottom. The amplifier's axis is x = AXIS."""
    ports = {}

    # blocks
    nmos = draw_nmos(lay, AXIS - 17495, 0)
    top_n = nmos["bbox"][3]
    pair_bbox, pair = draw_pair(lay, AXIS - 8740, top_n + GAP_N + 1190)
    top_pair = pair_bbox[3]
    pmos = draw_pmos(lay, AXIS - 12550, top_pair + GAP_P)
    bottom_p, top_p = pmos["bbox"][1], pmos["bbox"][3]
    passdev = draw_pass(lay, -36280, top_p + GAP_Q, 80000)
    bottom_pass = passdev["bbox"][1]
    left, right = passdev["bbox"][0], passdev["bbox"][2]
    pn, pp, ps = nmos["pins"], pmos["pins"], passdev["pins"]

    def cx(shape):
        b = box_of(shape)
        return (b[0] + b[2]) // 2

    # gap N: fold and cc1 up to the pair in met3, mirror and drive up in met4, vbcn and fb out
    for net in ("fold", "cc1"):
        x1, y1, x2, y2 = box_of(pn[net])
        lay.rect(M2, x1, y1, x2, top_n + 1400)
        lay.via(M2, M3, x1, top_n + 900, x2, top_n + 1400)
        join = pair[net + "_join"]
        xa, xb = (join[0], x2) if net == "fold" else (x1, join[2])
        lay.rect(M3, xa, top_n + 900, xb, top_n + 1400)
        lay.rect(M3, join[0], top_n + 900, join[2], join[3])
    for net in ("mirror", "drive"):
        c = cx(pn[net])
        lay.via(M2, M4, c - 300, top_n - 200, c + 300, top_n + 600)
    x1, y1, x2, y2 = box_of(pn["vbcn"])
    lay.rect(M2, x1, y2 - 200, x2, top_n + 500)
    lay.rect(M2, left, top_n + 100, x2, top_n + 500)
    ports["vbcn"] = (M2, (left, top_n + 100, left + 1000, top_n + 500))
    fb = box_of(pair["fb"][0])
    fx = fb[0] - 1000
    lay.rect(M2, fx, fb[1], fb[0], fb[3])
    lay.rect(M2, fx, top_n + 900, fx + 500, fb[3])
    lay.rect(M2, left, top_n + 900, fx + 500, top_n + 1300)
    ports["fb"] = (M2, (left, top_n + 900, left + 1000, top_n + 1300))

    # mirror and drive over the pair in met4
    mirror_x = cx(pn["mirror"])
    drive_x = cx(pn["drive"])
    lay.rect(M4, mirror_x - 300, top_n, mirror_x + 300, bottom_p)
    lay.rect(M4, drive_x - 300, top_n, drive_x + 300, bottom_p)

    # gap P
    for net, x in (("mirror", mirror_x), ("drive", drive_x)):
        c = cx(pp[net])
        lay.via(M2, M4, c - 300, bottom_p - 600, c + 300, bottom_p)
        lay.rect(M4, min(c, x) - 300, bottom_p - 600, max(c, x) + 300, bottom_p)
    x1, _, x2, _ = box_of(pp["vbcp"])
    lay.rect(M2, x1, bottom_p - 1000, x2, bottom_p)
    lay.rect(M2, left, bottom_p - 1000, x2, bottom_p - 600)
    ports["vbcp"] = (M2, (left, bottom_p - 1000, left + 1000, bottom_p - 600))
    x1, _, x2, _ = box_of(pp["vbp"])
    lay.rect(M2, x1, bottom_p - 2000, x2, bottom_p)
    lay.rect(M2, left, bottom_p - 2000, x2, bottom_p - 1600)
    ports["vbp"] = (M2, (left, bottom_p - 2000, left + 1000, bottom_p - 1600))
    x1, _, x2, _ = box_of(pp["vtail"])
    lay.rect(M2, x1, bottom_p - 1000, x2, bottom_p)
    lay.rect(M2, x1, bottom_p - 1000, right, bottom_p - 600)
    ports["vtail"] = (M2, (right - 1000, bottom_p - 1000, right, bottom_p - 600))

    # tail down to the pair's ring
    x1, _, x2, _ = box_of(pp["tail"])
    ring = pair["ring"]
    tx = ring[2] - 2000
    lay.rect(M2, x1, bottom_p - 1400, x2, bottom_p)
    lay.rect(M2, tx, bottom_p - 1400, x2, bottom_p - 1000)
    lay.rect(M2, tx, ring[3] - 370, tx + 400, bottom_p - 1000)
    lay.cuts(VIA1, tx + 55, ring[3] - 370 + 55, tx + 400 - 55, ring[3] - 40 - 55)

    # Cc1 and Cc2 beside the pair, bottom plates on vout up to the pass device's vout bar
    cy1 = (pair_bbox[1] + pair_bbox[3]) // 2 - CC // 2
    caps = {"cc2": mim(lay, pair_bbox[0] - CAP_GAP - CC, cy1, CC, CC),
            "cc1": mim(lay, pair_bbox[2] + CAP_GAP, cy1, CC, CC)}
    vout_y2 = box_of(ps["vout"])[3]
    c2, c1 = caps["cc2"], caps["cc1"]
    lay.rect(M3, c2[0] - 140, c2[3], c2[0] + 1860, vout_y2)
    lay.rect(M3, c1[2] - 1860, c1[3], c1[2] + 140, vout_y2)

    # cc2: down from the source stack in met2, to Cc2 in met3 and met4
    x1, _, x2, _ = box_of(pp["cc2"])
    lay.rect(M2, x1, bottom_p - 3000, x2, bottom_p)
    lay.via(M2, M3, x1, bottom_p - 3000, x2, bottom_p - 2400)
    cap_x = (c2[0] + c2[2]) // 2
    lay.rect(M3, cap_x - 300, bottom_p - 3000, x2, bottom_p - 2400)
    lay.via(M3, M4, cap_x - 300, bottom_p - 3000, cap_x + 300, bottom_p - 2400)
    lay.rect(M4, cap_x - 300, c2[3] - 400, cap_x + 300, bottom_p - 2400)

    # cc1: from the pair's cc1 join to Cc1 in met4
    join = pair["cc1_join"]
    my = (join[1] + join[3]) // 2
    lay.via(M3, M4, join[0], my - 300, join[2], my + 300)
    lay.rect(M4, join[0], my - 300, c1[0] + 400, my + 300)

    # vref_int: up from the pair in met4 to the replica cascode, and out to the left
    join = pair["vref_int_join"]
    vx1, vx2 = join[0], join[2]
    lay.rect(M3, vx1, join[3], vx2, top_pair + 500)
    lay.via(M3, M4, vx1, top_pair + 100, vx2, top_pair + 500)
    lay.rect(M4, vx1, top_pair + 100, vx2, top_p + 1500)
    lay.via(M2, M4, vx1, top_p + 200, vx2, top_p + 1600)
    x1, _, x2, _ = box_of(ps["vref_int"])
    lay.rect(M3, vx1, top_p + 1100, x2 + 40, top_p + 1600)
    lay.rect(M2, x1, top_p + 1100, x2, bottom_pass + 10)
    lay.rect(M2, x1 - 60, top_p + 1100, x2 + 60, top_p + 1600)
    lay.cuts(VIA2, x1 - 20, top_p + 1185, x2 + 20, top_p + 1515)
    lay.rect(M2, left, top_p + 200, vx2, top_p + 600)
    ports["vref_int"] = (M2, (left, top_p + 200, left + 1000, top_p + 600))

    # drive and gate side by side below the pass device
    # The drive port stays left of the gate stub, clear of irep's met2 to the right edge.
    c = cx(pp["drive"])
    dx = box_of(ps["gate"])[0] - 1280
    lay.rect(M4, c - 300, bottom_p, c + 300, top_p + 800)
    lay.rect(M4, dx, top_p + 200, c + 300, top_p + 700)
    lay.via(M2, M4, dx, top_p + 200, dx + 600, top_p + 700)
    ports["drive"] = (M2, (dx, top_p + 200, dx + 600, top_p + 700))
    x1, _, x2, _ = box_of(ps["gate"])
    lay.rect(M2, x1, top_p + 200, x2, bottom_pass + 10)
    ports["gate"] = (M2, (x1, top_p + 200, x2, top_p + 800))

    # irep out to the right
    x1, _, x2, _ = box_of(ps["irep"])
    lay.rect(M2, x1, top_p + 200, x2, bottom_pass + 10)
    lay.rect(M2, x1, top_p + 200, right, top_p + 600)
    ports["irep"] = (M2, (right - 1000, top_p + 200, right, top_p + 600))

    # the source stack's well and ring to vin, across gap Q in met1
    ring_top = top_p - 180 - 410 + 40
    for x in (AXIS - 11000, AXIS + 24000):
        lay.rect(M1, x, ring_top, x + 1000, bottom_pass + 550)

    # booster sinks left of the sink stack
    sinks = draw_booster_sinks(lay, nmos["bbox"][0] - 400, nmos["rows"], nmos["bar_x1"])
    ring, pad = sinks["ring"], sinks["pad"]
    for y in (ring[1], ring[3] - 600):
        lay.rect(M1, ring[2] + 40, y, nmos["bbox"][0] + 300, y + 560)
    strap = sinks["vbcn"]
    x = strap[2] - 400
    lay.rect(VIA1, x - 75, middle(strap[1::2]) - 75, x + 75, middle(strap[1::2]) + 75)
    lay.rect(M2, x - 200, strap[1], x + 200, top_n + 500)
    for net in ("ibias", "vbnf"):
        strap = sinks[net]
        y = middle(strap[1::2])
        lay.rect(VIA1, strap[0] + 125, y - 75, strap[0] + 275, y + 75)
        lay.rect(M2, left, y - 200, strap[0] + 330, y + 200)
        ports[net] = (M2, (left, y - 200, left + 1000, y + 200))

    # Cps below them, top plate up to the bst riser
    cps_x, cps_top = left + 1820, pad[1] - 1500    # capm.11: 1.34 to other met3
    cps = mim(lay, cps_x, cps_top - CPS, CPS, CPS)
    lay.rect(M4, pad[0], cps[3] - 400, pad[2], pad[3])

    # plate switches and boost_off buffer below Cps
    switches = draw_switches(lay, cps_x + 4460, cps[1] - 140 - 4200)
    x, y = switches["plate"]
    lay.rect(M3, x - 300, y, x + 300, cps[1] + 300)
    well = switches["well"]
    tap = switches["tap_p"]

    # low-pass capacitor under the sink stack, its ring tied to the stack's and the switches' taps
    cap = draw_lowpass_cap(lay, right - 500, -500)
    lay.rect(M1, nmos["bbox"][0] + 165, cap["ring"][3] + 40, cap["ring"][2] - 40, 495)
    lay.rect(M1, tap[2] - 40, tap[1] + 40, cap["ring"][0] - 40, tap[3] - 40)
    lay.rect(M1, cap["ring"][0] - 370, tap[1] + 40, cap["ring"][0] - 40, cap["ring"][1])

    # low-pass resistor: vin on the upper one's left end, vin_lp on the lower one's
    yc = min(cap["bbox"][1], switches["bottom"]) - 1100
    heads = resistor_pair(lay, left + 400, yc)
    (vin_head, mid_upper), (lp_head, mid_lower) = heads
    lay.rect(M1, mid_upper[0], mid_lower[1], mid_upper[2], mid_upper[3])
    lay.rect(M1, vin_head[0], vin_head[1], left + 1000, vin_head[3] + 1000)
    lay.via(M1, M4, left + 400, vin_head[3] + 400, left + 1000, vin_head[3] + 1000)
    lay.rect(M1, lp_head[0], lp_head[1] - 400, lp_head[2], lp_head[3])
    lp_x = lp_head[0] + 1500
    lay.rect(VIA1, lp_x - 75, lp_head[1] - 325, lp_x + 75, lp_head[1] - 175)

    # vin_lp: xpoff, the resistor and the capacitor's strap
    lp_y = cap["bbox"][1] - 700
    c, y = switches["vin_lp"]
    lay.rect(M2, c - 130, lp_y, c + 130, y + 170)
    strap = cap["strap"]
    sx = strap[0] + 300
    lay.rect(VIA1, sx - 75, middle(strap[1::2]) - 75, sx + 75, middle(strap[1::2]) + 75)
    lay.rect(M2, sx - 200, lp_y, sx + 200, strap[3])
    lay.rect(M2, lp_x - 200, lp_head[1] - 410, lp_x + 200, lp_y + 400)
    lay.rect(M2, lp_x - 200, lp_y, sx + 200, lp_y + 400)

    # vin down the left edge to the switches and the resistor
    vx1, vx2 = left + 200, left + 1000
    vin_bar = box_of(ps["vin"])
    lay.via(M3, M4, vx1, vin_bar[1], vx2, vin_bar[3])
    lay.rect(M4, vx1, vin_head[3] + 400, vx2, vin_bar[3])
    tap = switches["tap_n"]
    lay.rect(M1, vx1 + 200, tap[1] - 1600, tap[0] + 590, tap[3] - 40)
    lay.via(M1, M4, vx1 + 200, tap[1] - 1600, vx2, tap[1] - 1000)

    # boost_off
    x1 = switches["boost_off"]
    y = well[1] - 850
    lay.rect(VIA1, x1 + 125, y - 75, x1 + 275, y + 75)
    lay.rect(M2, left, y - 200, x1 + 330, y + 200)
    ports["boost_off"] = (M2, (left, y - 200, left + 1000, y + 200))

    # booster sources left of the source stack
    sources = draw_booster_sources(lay, pmos["bbox"][0], pmos["rows"], pmos["bar_x1"])
    strap = sources["vbcp"]
    x = strap[0] + 400
    lay.rect(VIA1, x - 75, middle(strap[1::2]) - 75, x + 75, middle(strap[1::2]) + 75)
    lay.rect(M2, x - 200, bottom_p - 1000, x + 200, strap[3])
    strap = sources["pref"]
    y = middle(strap[1::2])
    lay.rect(M2, left, y - 200, strap[0] + 330, y + 200)
    ports["pref"] = (M2, (left, y - 200, left + 1000, y + 200))

    # supplies
    ports["vin"] = (M3, box_of(ps["vin"]))
    ports["vout"] = (M3, box_of(ps["vout"]))
    ports["vss"] = pn["vss"]
    for net, (layer, (x1, y1, x2, y2)) in ports.items():
        lay.label(layer, net, (x1 + x2) // 2 if net not in ("vin", "vout") else x2 - 1000, (y1 + y2) // 2)
    return lay


def main(gds):
    lay = Layout("ldo_core")
    draw_core(lay)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(lay.cell)
    lib.write_gds(gds)


if __name__ == "__main__":
    main(sys.argv[1])

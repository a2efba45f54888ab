import os
import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5),
}

SD = 0.45      # source/drain strip: licon 0.17 with 0.14 to each gate
PITCH = 0.42   # routing track pitch: via2 pad to the next track 0.15
TRACK = 0.26   # m2 track height: via 0.15 + 0.055 a side
COL = 0.7      # m3 column pitch (0.33 wide, 0.37 apart)


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        li = self.layout.layer(*LAYERS[layer])
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        li = self.layout.layer(*LAYERS[layer + ".label"])
        self.cell.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def square(c, layer, x, y, size):
    c.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(c, x, y0, y1, cut="licon", edge=0.06):
    """a column of licons (pitch 0.34) or mcons (0.36) centred at x, edge from y0 and y1"""
    pitch = 0.34 if cut == "licon" else 0.36
    span = y1 - y0
    n = max(1, int((span - 2 * edge - 0.17) / pitch + 1e-6) + 1)
    first = y0 + (span - (n - 1) * pitch) / 2
    ys = [round(first + i * pitch, 3) for i in range(n)]
    for y in ys:
        square(c, cut, x, y, 0.17)
    return ys


def via1(c, x, y):
    square(c, "via", x, y, 0.15)
    c.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(c, x, y):
    square(c, "via2", x, y, 0.2)
    c.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    c.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def poly_contact(c, x, y, m1=True):
    """licon on a poly pad centred at (x, y), up to metal 1"""
    square(c, "licon", x, y, 0.17)
    c.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    c.box("npc", x - 0.3, y - 0.185, x + 0.3, y + 0.185)
    c.box("li", x - 0.095, y - 0.165, x + 0.095, y + 0.165)
    if m1:
        square(c, "mcon", x, y, 0.17)
        c.box("m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def tap(c, x0, x1, y, kind):
    """substrate (p) or n-well (n) tap strip, 0.41 um, with its metal-1 rail"""
    c.box("tap", x0, y, x1, y + 0.41)
    c.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    for i in range(int((x1 - x0 - 0.3) / 0.34)):
        square(c, "licon", x0 + 0.235 + i * 0.34, y + 0.205, 0.17)
    for i in range(int((x1 - x0 - 0.3) / 0.36)):
        square(c, "mcon", x0 + 0.235 + i * 0.36, y + 0.205, 0.17)
    c.box("li", x0 + 0.06, y + 0.035, x1 - 0.06, y + 0.375)
    c.box("m1", x0, y, x1, y + 0.41)


def mos(c, x0, base, w, l, strips, gates, kind, lvt=False, up=None):
    """one diffusion island, fingers side by side; strips[i] and strips[i+1] are the
    source/drain nets of finger i, whose gate net is gates[i]. nmos grows up from base
    (gate contacts above), pmos grows down (gate contacts below), unless up says.
    returns the pins: (net, x, y, 'sd'|'gate'|'rail') with y at the island edge each
    pin leaves by."""
    s = (1 if kind == "n" else -1) if up is None else (1 if up else -1)
    y = lambda v: base + s * v
    nf = len(gates)
    x1 = x0 + nf * l + (nf + 1) * SD
    c.box("diff", x0, y(0), x1, y(w))
    c.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y(-0.125), x1 + 0.125, y(w + 0.125))
    if lvt:
        c.box("lvtn", x0 - 0.18, y(-0.18), x1 + 0.18, y(w + 0.18))
    pins = []
    rail = "vss" if kind == "n" else "vdd"
    for i, net in enumerate(strips):
        xs = x0 + SD / 2 + i * (SD + l)
        lo, hi = sorted((y(0), y(w)))
        ys = contacts(c, xs, lo, hi)
        ms = contacts(c, xs, lo, hi, "mcon", 0.12)
        c.box("li", xs - 0.095, ys[0] - 0.165, xs + 0.095, ys[-1] + 0.165)
        c.box("m1", xs - 0.115, ms[0] - 0.145, xs + 0.115, ms[-1] + 0.145)
        pins.append((net, xs, ms[0] if s > 0 else ms[-1], "sd"))
    for i, net in enumerate(gates):
        xg = x0 + SD + l / 2 + i * (SD + l)
        if net == rail:
            # dummy: gate contact on the rail side, li over to the outer strip
            c.box("poly", xg - l / 2, y(-0.6), xg + l / 2, y(w + 0.13))
            yc = y(-0.385)
            poly_contact(c, xg, yc, m1=False)
            xo = x0 + SD / 2 if i == 0 else x1 - SD / 2
            assert strips[0 if i == 0 else -1] == rail
            c.box("li", min(xg, xo) - 0.095, yc - 0.165, max(xg, xo) + 0.095, yc + 0.165)
            square(c, "mcon", xo, yc, 0.17)
            continue
        yc = y(w + 0.385)
        c.box("poly", xg - l / 2, y(-0.13), xg + l / 2, yc)
        poly_contact(c, xg, yc)
        pins.append((net, xg, yc, "gate"))
    return pins, x1


def mim_unit(c, x, y, size):
    """mim unit capacitor: metal 3 bottom plate, capm top plate, via3 to metal 4"""
    c.box("m3", x - 0.14 - size / 2, y - 0.14 - size / 2, x + 0.14 + size / 2, y + 0.14 + size / 2)
    c.box("capm", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    n = max(1, int((size - 0.4) / 0.8))
    for i in range(n):
        for j in range(n):
            square(c, "via3", x + (i - (n - 1) / 2) * 0.8, y + (j - (n - 1) / 2) * 0.8, 0.2)
    c.box("m4", x - size / 2 + 0.05, y - size / 2 + 0.05, x + size / 2 - 0.05, y + size / 2 - 0.05)


def route(c, pins, channels, order, ports, quiet, twins=()):
    """pins of each channel go to their net's metal-2 track; a net in more than one
    channel gets a metal-3 column over the middle of its pins; rails are reached by
    metal 1 directly. tracks follow order in every channel; quiet nets keep 1.4 um
    between their columns; twin nets get tracks of the same span"""
    where, xs_of = {}, {}
    for ch in channels:
        for net, x, *_ in pins[ch["name"]]:
            if net not in ("vss", "vdd"):
                where.setdefault(net, set()).add(ch["name"])
                xs_of.setdefault(net, []).append(x)
    columns = sorted((n for n in order if len(where.get(n, ())) > 1),
                     key=lambda n: sum(xs_of[n]) / len(xs_of[n]))
    col_x = {}
    for n in columns:
        x = sum(xs_of[n]) / len(xs_of[n])
        for m, xm in col_x.items():
            gap = 1.4 if n in quiet and m in quiet else COL
            if abs(x - xm) < gap:
                x = xm + gap
        col_x[n] = round(x / 0.005) * 0.005
    track_y = {}
    for ch in channels:
        nets = [n for n in order if ch["name"] in where.get(n, ())]
        for k, net in enumerate(nets):
            track_y[(ch["name"], net)] = ch["y0"] + 0.25 + k * PITCH
    for ch in channels:
        xs = {}
        for net, x, y, _ in pins[ch["name"]]:
            if net in ("vss", "vdd"):
                c.box("m1", x - 0.115, y, x + 0.115, ch["rail"])
                continue
            ty = track_y[(ch["name"], net)]
            c.box("m1", x - 0.115, y, x + 0.115, ty)
            via1(c, x, ty)
            xs.setdefault(net, []).append(x)
        span = {}
        for net, xl in xs.items():
            xa, xb = min(xl) - 0.16, max(xl) + 0.16
            if net in col_x:
                xa, xb = min(xa, col_x[net] - 0.185), max(xb, col_x[net] + 0.185)
            span[net] = (xa, xb)
        for a, b in twins:
            if a in span and b in span:
                u = (min(span[a][0], span[b][0]), max(span[a][1], span[b][1]))
                span[a] = span[b] = u
        for net, (xa, xb) in span.items():
            ty = track_y[(ch["name"], net)]
            if net in col_x:
                via2(c, col_x[net], ty)
            c.box("m2", xa, ty - TRACK / 2, xb, ty + TRACK / 2)
            if net in ports and net not in col_x:
                c.label("m2", net, (xa + xb) / 2, ty)
    for net, x in col_x.items():
        ys = [y for (ch, n), y in track_y.items() if n == net]
        c.box("m3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)
        if net in ports:
            c.label("m3", net, x, (min(ys) + max(ys)) / 2)
    return max(col_x.values()) + 0.165 if col_x else 0


def comparator(layout):
    c = Cell(layout, "comparator")
    ports = "inp inn rp rn clk outp outn q qb vdd vss".split()
    # mirror order: each latch node meets its twin's neighbours, never its twin
    order = ["xl", "q", "dl", "outp", "tails", "inp", "rn", "clk", "q1", "qb1",
             "rp", "inn", "tailr", "outn", "dr", "qb", "xr"]
    # each island: x, w, l, strips, gates, lvt
    nrow = [
        (0.0, 3.6, 0.6, "vss tails dl tailr dr tails dr tailr dl tails vss",
         "vss inp rn rp inn inn rp rn inp vss", True),      # a c e b b e c a, dummies
        (0.7, 2, 0.15, "tails vss tailr", "clk clk", False),  # clocked tails
        (0.7, 4, 0.15, "dl xl", "xr", False),                 # m5a
        (0.7, 4, 0.15, "xr dr", "xl", False),                 # m6a
        (0.7, 4, 0.15, "dr xr", "xl", False),                 # m6b
        (0.7, 4, 0.15, "xl dl", "xr", False),                 # m5b
        (0.7, 0.5, 0.15, "outp vss outn", "xl xr", False),    # output inverters
        (0.7, 0.84, 0.15, "q vss q", "outn qb", False),       # nor latch
        (0.7, 0.84, 0.15, "qb vss qb", "outp q", False),
    ]
    prow = [
        (0.0, 4, 0.15, "vdd xl vdd xr vdd", "xr xr xl xl", False),  # m7a m7b m8a m8b
        (0.7, 1, 0.15, "xl vdd xr", "clk clk", False),           # latch reset
        (0.7, 1, 0.15, "dl vdd dr", "clk clk", False),           # drain precharge
        (0.7, 1.5, 0.15, "outp vdd outn", "xl xr", False),       # output inverters
        (0.7, 2, 0.15, "q q1 vdd qb1 qb", "outn qb q outp", False),  # nor latch
    ]
    nA = len({n for r in nrow for n in r[3].split()} - {"vss"})
    nBl = len({n for r in nrow for n in r[4].split()} - {"vss"})
    nBu = len({n for r in prow for n in r[4].split()})
    nC = len({n for r in prow for n in r[3].split()} - {"vdd"})
    wn = max(r[1] for r in nrow)
    wp = max(r[1] for r in prow)
    x0 = 1.0
    y_rail = 0.0
    yA = 1.0
    yn = yA + nA * PITCH + 0.8
    yBl = yn + wn + 1.0
    yBu = yBl + nBl * PITCH + 0.3
    yp = yBu + nBu * PITCH + 1.0 + wp
    yC = yp + 0.4
    yt = yC + nC * PITCH + 0.4

    pins = {"A": [], "Bl": [], "Bu": [], "C": []}
    x = x0
    for gap, w, l, strips, gates, lvt in nrow:
        x += gap
        p, x = mos(c, x, yn, w, l, strips.split(), gates.split(), "n", lvt)
        pins["A"] += [q for q in p if q[3] == "sd"]
        pins["Bl"] += [q for q in p if q[3] == "gate"]
    xn_end = x
    x = x0 + 13.0   # pmos latch above the nmos latch
    for gap, w, l, strips, gates, lvt in prow:
        x += gap
        p, x = mos(c, x, yp, w, l, strips.split(), gates.split(), "p", lvt)
        pins["C"] += [q for q in p if q[3] == "sd"]
        pins["Bu"] += [q for q in p if q[3] == "gate"]
    x_right = max(x, xn_end)
    channels = [
        {"name": "A", "y0": yA, "rail": y_rail + 0.2},
        {"name": "Bl", "y0": yBl, "rail": None},
        {"name": "Bu", "y0": yBu, "rail": None},
        {"name": "C", "y0": yC, "rail": yt + 0.2},
    ]
    quiet = ["xl", "xr", "dl", "dr"]
    twins = [("xl", "xr"), ("dl", "dr"), ("outp", "outn"), ("q", "qb")]
    x_end = max(route(c, pins, channels, order, ports, quiet, twins), x_right) + 0.6
    tap(c, 0.0, x_end, y_rail, "p")
    tap(c, 0.0, x_end, yt, "n")
    c.box("nwell", -0.3, yp - wp - 0.9, x_end + 0.3, yt + 0.8)
    c.label("m1", "vss", 0.5, y_rail + 0.2)
    c.label("m1", "vdd", 0.5, yt + 0.2)
    return c


UNIT = 1.44          # mim unit side: 5.24 fF, so C_d is 5 units and C_l 9
PLATE = UNIT + 0.28  # its metal-3 bottom plate (capm.3)
PX = PLATE + 1.2     # unit pitch: plates of other nets 1.2 apart (capm.2b)


def stack(c, x, y, top=False):
    """a capacitor's pin: metal 3 (from metal 4 for a top plate) down to metal 1"""
    if top:
        square(c, "via3", x, y, 0.2)
        square(c, "m4", x, y, 0.5)
    square(c, "m3", x, y, 0.5)
    square(c, "via2", x, y, 0.2)
    c.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    via1(c, x, y)


def capm_unit(c, x, y, size=UNIT):
    """capm on the plate whose lower left corner is (x, y), via3s up to metal 4"""
    x0, y0 = x + 0.14, y + 0.14
    c.box("capm", x0, y0, x0 + size, y0 + size)
    n = int((size - 0.48) / 0.8) + 1
    for i in range(n):
        for j in range(n):
            square(c, "via3", x0 + size / 2 + (i - (n - 1) / 2) * 0.8,
                   y0 + size / 2 + (j - (n - 1) / 2) * 0.8, 0.2)
    c.box("m4", x0 + 0.05, y0 + 0.05, x0 + size - 0.05, y0 + size - 0.05)


def cap_column(c, x, y0, top, groups, ypin, ytop, pins, size=UNIT, tie=None):
    """units stacked from y0, groups (net, count) bottom up on one plate each: the first
    leaves down, the second up over the column and back down in metal 2 beside it; the
    tops by a metal-4 strap to a pin, or down to tie (a metal-4 bar's y)"""
    plate, r = size + 0.28, 0
    for k, (net, n) in enumerate(groups):
        ya = y0 + r * PX
        yb = ya + (n - 1) * PX + plate
        c.box("m3", x, ya, x + plate, yb)
        for i in range(n):
            capm_unit(c, x, ya + i * PX, size)
        if k == 0:
            c.box("m3", x, ypin, x + 0.5, ya)
            stack(c, x + 0.25, ypin)
            pins.append((net, x + 0.25, ypin, "cap"))
        else:
            lx = x + plate + 0.6
            c.box("m3", x, yb, x + 0.5, ytop + 0.25)
            square(c, "via2", x + 0.25, ytop, 0.2)
            c.box("m2", x + 0.065, ytop - 0.14, lx + 0.14, ytop + 0.14)
            c.box("m2", lx - 0.14, ypin, lx + 0.14, ytop + 0.14)
            via1(c, lx, ypin)
            pins.append((net, lx, ypin, "cap"))
        r += n
    ytip = y0 + (r - 1) * PX + 0.19 + size
    if tie is None:
        c.box("m4", x + 0.9, ypin, x + 1.5, ytip)
        stack(c, x + 1.2, ypin, top=True)
        pins.append((top, x + 1.2, ypin, "cap"))
    else:
        c.box("m4", x + 0.9, tie - 0.2, x + 1.5, ytip)


def dummy_ring(c, xl, xr, yb, yt, ys, pins, cuts=()):
    """dummy units on a metal-3 and metal-4 frame, both plates on vss: columns xl and xr,
    rows yb and yt, side units at ys; one pin under its lower left corner; the lower
    metal-4 bar is cut where a metal-4 wire crosses it"""
    xs = [xl + i * PX for i in range(round((xr - xl) / PX) + 1)]
    for y in (yb, yt):
        c.box("m3", xl, y, xr + PLATE, y + PLATE)
        edges = [xl + 0.19] + [e for u in sorted(cuts) if y == yb for e in (u - 0.5, u + 0.5)] \
            + [xr + PLATE - 0.19]
        for e0, e1 in zip(edges[::2], edges[1::2]):
            c.box("m4", e0, y + 0.19, e1, y + PLATE - 0.19)
        for x in xs:
            capm_unit(c, x, y)
        for x in xs[:-1]:
            if y != yb or all(abs(x + PLATE + 0.6 - u) > 0.1 for u in cuts):
                square(c, "via3", x + PLATE + 0.6, y + PLATE / 2, 0.2)
    for x in (xl, xr):
        c.box("m3", x, yb, x + PLATE, yt + PLATE)
        c.box("m4", x + 0.19, yb + 0.19, x + PLATE - 0.19, yt + PLATE - 0.19)
        for y in ys:
            capm_unit(c, x, y)
    c.box("m3", xl, yb - 0.6, xl + 0.5, yb)
    stack(c, xl + 0.25, yb - 0.6)
    pins.append(("vss", xl + 0.25, yb - 0.6, "cap"))
    return 2 * len(xs) + 2 * len(ys)


def tap_island(c, x0, base, w, kind, net, up):
    """a well or substrate tap beside the devices, its pin at the channel edge"""
    s = 1 if up else -1
    lo, hi = sorted((base, base + s * w))
    x1 = x0 + 0.45
    c.box("tap", x0, lo, x1, hi)
    c.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, lo - 0.125, x1 + 0.125, hi + 0.125)
    xs = x0 + 0.225
    ys = contacts(c, xs, lo, hi)
    ms = contacts(c, xs, lo, hi, "mcon", 0.12)
    c.box("li", xs - 0.095, ys[0] - 0.165, xs + 0.095, ys[-1] + 0.165)
    c.box("m1", xs - 0.115, ms[0] - 0.145, xs + 0.115, ms[-1] + 0.145)
    return (net, xs, ms[0] if up else ms[-1], "sd"), x1


def plan_routes(pins, channels, fixed, blocked=(), alone=(), gap=0.5, centre=0.0):
    """a net's metal-2 track in a channel spans its pins there; a net in more than one
    channel gets a metal-3 column (fixed ones at their x, the others at the free place
    nearest the middle of their pins, out of the blocked spans (x0, x1)); nets whose
    spans stay gap apart share a track (first fit, the two sides' counterparts one after
    the other). The nets listed alone (the fast edges) take the tracks nearest the
    devices, most pins first (the fewest and shortest metal-1 drops), with no other net
    on the tracks either side of theirs and no other such net within three tracks, and
    their columns 1.4 um from any other (2.1 um from another such). returns the columns,
    each (channel, net)'s track and the number of tracks a channel needs"""
    where, xs_of = {}, {}
    for ch in channels:
        for net, x, *_ in pins[ch["name"]]:
            if net != ch["rail"][0]:
                where.setdefault(net, set()).add(ch["name"])
                xs_of.setdefault(net, []).append(x)
    col_x = {n: x for n, x in fixed.items() if n in where}
    mid = lambda n: sum(xs_of[n]) / len(xs_of[n])
    for n in sorted((n for n in where if len(where[n]) > 1 and n not in col_x),
                    key=lambda n: (round(abs(mid(n) - centre), 1), mid(n))):
        x0 = round(mid(n) / 0.005) * 0.005
        sep = lambda m: (3 * COL if n in alone and m in alone else 2 * COL) \
            if n in alone or m in alone else COL
        free = lambda x: not any(abs(x - xm) < sep(m) - 1e-6 for m, xm in col_x.items()) \
            and not any(a - COL < x < b + COL for a, b in blocked)
        # the free place nearest the middle of its pins, the centre's side first, so that
        # the two sides' columns come out mirror images
        sides = (1, -1) if x0 < centre else (-1, 1)
        x = next(x0 + s * k * 0.005 for k in range(100000) for s in sides
                 if free(x0 + s * k * 0.005))
        col_x[n] = round(x / 0.005) * 0.005
    track, count = {}, {}
    for ch in channels:
        span = {}
        for net, x, _, kind in pins[ch["name"]]:
            if net == ch["rail"][0]:
                continue
            h = 0.185 if kind == "m3" else 0.16
            a, b = span.get(net, (x - h, x + h))
            span[net] = (min(a, x - h), max(b, x + h))
        for net in span:
            if net in col_x:
                a, b = span[net]
                span[net] = (min(a, col_x[net] - 0.185), max(b, col_x[net] + 0.185))
        used = []   # each track's (x0, x1, net)
        clash = lambda a, b: a[0] < b[1] + gap and b[0] < a[1] + gap
        npins = {}
        for q in pins[ch["name"]]:
            npins[q[0]] = npins.get(q[0], 0) + 1
        order = lambda n: (n not in alone, -npins[n] if n in alone else 0,
                           round(span[n][1] - span[n][0], 1) if n in alone else 0,
                           -round(abs((span[n][0] + span[n][1]) / 2 - centre), 1), span[n][0], n)
        for net in sorted(span, key=order):
            sp = span[net]
            i = 0
            while True:
                while len(used) <= i + 1:
                    used.append([])
                while len(used) <= i + 3:
                    used.append([])
                if not any(clash(sp, u) for u in used[i]) and not any(
                        clash(sp, u) and (net in alone or u[2] in alone)
                        for k in (i - 1, i + 1) if k >= 0 for u in used[k]) and not any(
                        clash(sp, u) and net in alone and u[2] in alone
                        for k in (i - 3, i - 2, i + 2, i + 3) if k >= 0 for u in used[k]):
                    break
                i += 1
            used[i].append((sp[0], sp[1], net))
            track[(ch["name"], net)] = (i, sp)
        count[ch["name"]] = max([i + 1 for i, u in enumerate(used) if u] + [0])
    return col_x, track, count


def draw_routes(c, pins, channels, plan, ports, rails):
    """metal 1 from each pin to its track (rails straight to the rail; a pin from a
    capacitor above the rail comes down in metal 3), the tracks in metal 2, the columns
    in metal 3; ports labelled on their track or column"""
    col_x, track, count = plan
    ty = {}
    for ch in channels:
        n = count[ch["name"]]
        for (name, net), (i, _) in track.items():
            if name == ch["name"]:
                j = n - 1 - i if ch.get("down") else i
                ty[(name, net)] = ch["y0"] + 0.25 + j * PITCH
    for ch in channels:
        for net, x, y, _ in pins[ch["name"]]:
            if net == ch["rail"][0]:
                c.box("m1", x - 0.115, y, x + 0.115, ch["rail"][1])
                continue
            t = ty[(ch["name"], net)]
            if _ == "m3":
                c.box("m3", x - 0.165, t - 0.165, x + 0.165, y)
                via2(c, x, t)
                continue
            c.box("m1", x - 0.115, y, x + 0.115, t)
            via1(c, x, t)
    for (name, net), (_, (xa, xb)) in track.items():
        t = ty[(name, net)]
        if net in col_x:
            via2(c, col_x[net], t)
        c.box("m2", xa, t - TRACK / 2, xb, t + TRACK / 2)
        if net in ports and net not in col_x:
            c.label("m2", net, (xa + xb) / 2, t)
    tops = {}
    for net, x in col_x.items():
        ys = [y for (ch, n), y in ty.items() if n == net]
        if net in rails:
            ys.append(rails[net])
            via2(c, x, rails[net])
            via1(c, x, rails[net])
        c.box("m3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)
        tops[net] = max(ys) + 0.165
        if net in ports and net not in rails:
            c.label("m3", net, x, (min(ys) + max(ys)) / 2)
    return tops


P2N = {"vip": "vin", "ap": "an", "abp": "abn", "xp": "xn", "b0p": "b0n", "sap": "san",
       "sbp": "sbn", "dap": "dan", "dan": "dap", "dapm": "danm", "danb": "dapb",
       "gkp": "gkn", "gtp": "gtn", "bpt": "bnt", "bpb": "bnb", "bppk": "bnpk",
       "bppt": "bnpt", "bpm": "bnm", "bpmt": "bnmt", "bpq": "bnq", "bpc": "bnc", "fpp": "fpn",
       "fnp": "fnn", "pgp": "pgn", "gp": "gn", "vop": "von"}


def mirrored(devs):
    """the N side's devices: the P side's in reverse order, nets exchanged, each island
    turned round (drain and source strips swap ends); a well group keeps its place as one
    item, on the other side's well net, with its devices mirrored, and a chain likewise"""
    out = []
    for d in reversed(devs):
        if d == "tap":
            out.append(d)
            continue
        if d[0] == "well":
            out.append(("well", P2N[d[1]], mirrored(d[2])))
            continue
        if d[0] == "chain":
            out.append(("chain", mirrored(d[1])))
            continue
        name, w, l, nf, nets = d
        out.append((name + "'", w, l, nf, " ".join(P2N.get(n, n) for n in nets.split()), True))
    return out


def cap_single(c, xc, y, size, patch):
    """one mim capacitor of side size centred at xc over its metal-3 plate from y; its
    top contacted by via3s under a central metal-4 patch only (the top plate's metal 4
    extracts to the substrate). returns the plate's box"""
    x = xc - size / 2 - 0.14
    c.box("m3", x, y, x + size + 0.28, y + size + 0.28)
    c.box("capm", x + 0.14, y + 0.14, x + 0.14 + size, y + 0.14 + size)
    yc = y + 0.14 + size / 2
    n = int((patch - 0.33) / 0.8) + 1
    for i in range(n):
        for j in range(n):
            square(c, "via3", xc + (i - (n - 1) / 2) * 0.8, yc + (j - (n - 1) / 2) * 0.8, 0.2)
    square(c, "m4", xc, yc, patch)
    return db.DBox(x, y, x + size + 0.28, y + size + 0.28), yc


def residue(layout):
    c = Cell(layout, "stage1_residue")
    ports = "vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss".split()
    # placement by function: the P side on the left, its mirror image on the right, the
    # phase drivers between them, each side's follower and C_L at its outer end.
    # name, w, l, fingers, "drain gate source"
    # nmos, bodies on vss, outer end first: the flying-capacitor switches beside the
    # follower, the DAC slices, then the boot devices with the switches and ties they
    # drive, nearest the phase drivers (the local phases and top stay short). A ("chain",
    # [...]) draws its devices on one diffusion, a shared node's strip once, where their
    # finger widths and lengths agree, and side by side where a size edit parts them. The
    # boot devices' order keeps the wiring on the lifted gates gkp and gtp least: against
    # pk, pt, q and topb, which fall as the gates rise, it costs the boot twice
    nmos_p = [
        ("XMF2P", 0.5, 0.15, 1, "fnp psd pgp"), ("XMF4P", 0.5, 0.15, 1, "fnp hold vbn"),
        ("XDBP1N", 0.5, 0.15, 1, "danb dan vss"), ("XDBP2N", 1, 0.15, 1, "sbp danb vss"),
        ("XDAPN2", 1, 0.15, 1, "sap dap vss"), ("XDAPN1", 1, 0.15, 1, "sap holdb vss"),
        "tap",
        ("XMSAP", 4, 0.15, 1, "ap gtp vip"), ("XMSXP", 4, 0.15, 1, "xp gtp vip"),
        # the top-gate pull-down's upper pair on its bpc strip, gtp beside the switch gates;
        # the bottom's reset pair on their bpb strip; the tie-gate pull-down on its bpmt strip
        ("chain", [("XMBP12", 2, 0.15, 1, "bpc bppt bpm"), ("XMBP16", 2, 0.15, 1, "gtp vdd bpc")]),
        ("chain", [("XMBP17", 1, 0.15, 1, "bpb psb vss"), ("XMBP18", 1, 0.15, 1, "bpq top bpb")]),
        ("XMBP13", 3, 0.15, 1, "bpm psb vss"),
        ("chain", [("XMBP8", 2, 0.15, 1, "bpmt psb vss"), ("XMBP7", 2, 0.15, 1, "gkp vdd bpmt")]),
        "tap",
        # the bottom's two switches on their bpb strips, XMBP2 four fingers of XMBP3's
        # width; the lift pair on its bpq strip
        ("chain", [("XMBP2", 8, 0.15, 4, "bpb topb vss"), ("XMBP3", 2, 0.15, 1, "bpb gkp vip")]),
        ("XMBP14", 0.42, 0.15, 1, "bppk gkp bpb"),
        ("chain", [("XMBP5", 0.6, 0.15, 1, "bppk ps bpq"),
                   ("XMBP10", 0.6, 0.15, 1, "bppt ps bpq")]),
        ("XMBP15", 0.42, 0.42, 1, "bppt gtp vip"),
        ("XMTAP", 3, 0.15, 1, "abp gkp t"), ("XMTBP", 3, 0.15, 1, "b0p gkp t"),
        "tap",
    ]
    nmos_c = [
        ("XIH3N", 2, 0.5, 1, "holdg hold vss"),
        ("XIH2N", 6, 0.15, 2, "hold holdb vss"), ("XIH1N", 4, 0.15, 1, "holdb ph vss"),
        ("XIS2N", 1, 0.15, 1, "psd psb vss"), ("XIS1N", 4, 0.5, 1, "psb ps vss"),
        ("XNTN1", 4, 0.15, 1, "top psb vss"), ("XNTN2", 1, 0.15, 1, "top pr vss"),
        ("XNTBN", 1, 1, 1, "topb top vss"),
        ("XIRN", 4, 0.15, 1, "prb pr vss"),
    ]
    # pmos, bodies on vdd, outer end first; the boot pmos in an n-well on the boot node
    pmos_p = [
        ("XMF1P", 0.5, 0.15, 1, "fpp psb vg"), ("XMF3P", 0.5, 0.15, 1, "fpp holdb vbp"),
        ("XDBP1P", 1, 0.15, 1, "danb dan vdd"), ("XDBP2P", 2, 0.15, 1, "sbp danb vdd"),
        ("XDAPP2", 4, 0.15, 1, "sap dap dapm"), ("XDAPP1", 4, 0.15, 1, "dapm holdb vdd"),
        "tap",
        ("XMRAP", 2, 0.15, 1, "ap prb vdd"), ("XMRBP", 4, 0.15, 1, "abp prb vdd"),
        ("XMRXP", 8, 0.15, 2, "xp prb vdd"), ("XMRCP", 8, 0.15, 2, "b0p prb vdd"),
        ("XMH2P", 2, 0.15, 1, "xp holdb abp"), ("XMH1P", 2, 0.15, 1, "b0p holdb vb"),
        "tap",
        ("well", "bpt", [("XMBP1", 2, 0.15, 1, "bpt gkp vdd"),
                         ("XMBP4", 2, 0.15, 1, "gkp bppk bpt"),
                         ("XMBP9", 4, 0.15, 2, "gtp bppt bpt"),
                         ("XMBP11", 4, 0.15, 1, "bppt top vdd"),
                         # pk's strip shared between its two pull-ups
                         ("chain", [("XMBP6", 2, 0.15, 1, "vdd ps bppk"),
                                    ("XMBP19", 2, 0.15, 1, "bppk top vdd")])]),
    ]
    pmos_c = [
        ("XIH3P", 4, 0.15, 1, "holdg hold vdd"),
        ("XIH2P", 6, 0.15, 2, "hold holdb vdd"), ("XIH1P", 8, 0.15, 2, "holdb ph vdd"),
        ("XIS2P", 2, 0.15, 1, "psd psb vdd"), ("XIS1P", 8, 0.15, 2, "psb ps vdd"),
        ("XNTP1", 4, 0.15, 1, "ntm psb vdd"), ("XNTP2", 4, 0.15, 1, "top pr ntm"),
        "tap",
        ("XIRP", 8, 0.15, 2, "prb pr vdd"),
        ("XMRT", 2, 0.15, 1, "t top vdd"), ("XNTBP", 0.5, 0.5, 1, "topb top vdd"),
    ]

    # the sampling switches and ties turned over: their plates' columns end one channel up
    turned = {"XMSAP", "XMSXP", "XMTAP", "XMTBP"}

    nrow = nmos_p + nmos_c + mirrored(nmos_p)
    prow = pmos_p + pmos_c + mirrored(pmos_p)
    # the sampling array, each side's half over its own switches: b a a b b a a b in common
    # centroid on the P half, its mirror image on the N half, so that no plate track crosses
    # to the other side; a side's flying capacitor at its own end. No hold group leaves beside
    # a C_a column (a plate's second group comes down in metal 2 on its right)
    cols = [
        ("fpp", [("fnp", 12)]), ("fpp", [("fnp", 12)]), ("fpp", [("fnp", 5)]),
        ("xp", [("hold", 7), ("sap", 5)]), ("ap", [("abp", 12)]), ("ap", [("abp", 12)]),
        ("xp", [("b0p", 12)]), ("xp", [("hold", 2), ("b0p", 10)]),
        ("ap", [("abp", 12)]), ("ap", [("abp", 12)]), ("xp", [("sbp", 5), ("b0p", 7)]),
        ("xn", [("sbn", 5), ("b0n", 7)]), ("an", [("abn", 12)]), ("an", [("abn", 12)]),
        ("xn", [("hold", 2), ("b0n", 10)]), ("xn", [("b0n", 12)]),
        ("an", [("abn", 12)]), ("an", [("abn", 12)]), ("xn", [("hold", 7), ("san", 5)]),
        ("fpn", [("fnn", 5)]), ("fpn", [("fnn", 12)]), ("fpn", [("fnn", 12)]),
    ]
    nrows = 12
    boots = [("bpt", "bpb", 12.7), ("bnt", "bnb", 12.7)]     # boot capacitors, not units
    ct_size = 3.2                                            # XCT, t to topb
    cl_size = 8.51                                           # C_L, 150 fF, one capacitor

    def island(cc, x, base, dev, kind, up, lvt=False):
        name, w, l, nf, nets = dev[:5]
        d, g, s = nets.split()
        strips = [d if i % 2 == 0 else s for i in range(nf + 1)]
        if len(dev) > 5:   # mirrored
            strips = strips[::-1]
        p, x1 = mos(cc, x, base, w / nf, l, strips, [g] * nf, kind, lvt, up)
        gx = [q[1] for q in p if q[3] == "gate"]
        if nf > 1:   # one npc over the gate contacts
            yc = [q[2] for q in p if q[3] == "gate"][0]
            cc.box("npc", gx[0] - 0.3, yc - 0.185, gx[-1] + 0.3, yc + 0.185)
        return p, x1

    def chain(cc, x, base, devs, kind, up):
        """devices on one diffusion where their finger widths and lengths agree and a
        device's end strip is on the next one's net (each turned round as it needs): that
        strip drawn once; apart, 0.7 um, where they do not. returns the pins and the end"""
        runs = []   # [finger width, l, strips, gates, devices]
        for dev in devs:
            name, w, l, nf, nets = dev[:5]
            d, g, s = nets.split()
            strips = [d if i % 2 == 0 else s for i in range(nf + 1)]
            if len(dev) > 5:   # mirrored
                strips = strips[::-1]
            r = runs[-1] if runs and runs[-1][:2] == [w / nf, l] else None
            if r and r[4] == 1 and r[2][-1] not in (strips[0], strips[-1]) \
                    and r[2][0] in (strips[0], strips[-1]):
                r[2].reverse()
                r[3].reverse()
            if r and r[2][-1] == strips[-1]:
                strips = strips[::-1]
            if r and r[2][-1] == strips[0]:
                r[2] += strips[1:]
                r[3] += [g] * nf
                r[4] += 1
            else:
                runs.append([w / nf, l, strips, [g] * nf, 1])
        pins = []
        for k, (wf, l, strips, gates, _) in enumerate(runs):
            if k:
                x += 0.7
            p, x = mos(cc, x, base, wf, l, strips, gates, kind, False, up)
            gq = [q for q in p if q[3] == "gate"]
            if len(gq) > 1:   # one npc over the gate contacts
                cc.box("npc", gq[0][1] - 0.3, gq[0][2] - 0.185, gq[-1][1] + 0.3, gq[0][2] + 0.185)
            pins += p
        return pins, x

    def lay_row(cc, devs, x, y, kind, pins):
        """a row from x: taps where listed, wells of their own for the pmos so listed;
        returns its end and the spans of the main n-well"""
        sd, gt = ("A", "Bl") if kind == "n" else ("C", "Bu")
        rail, tk = ("vss", "p") if kind == "n" else ("vdd", "n")
        up = kind == "n"
        left, spans = x - 0.9, []
        for dev in devs:
            if dev == "tap":
                q, x = tap_island(cc, x, y, 1.0, tk, rail, up)
                pins[sd].append(q)
                x += 0.7
            elif dev[0] == "well":
                spans.append((left, x - 0.7 + 0.4))
                wx = x - 0.7 + 0.4 + 1.5
                x = wx + 0.4
                first = dev[2][0][1][0] if dev[2][0][0] == "chain" else dev[2][0]
                tap_first = not first[0].endswith("'")
                items = (["tap"] if tap_first else []) + list(dev[2]) + \
                    ([] if tap_first else ["tap"])
                for d in items:
                    if d == "tap":
                        q, x = tap_island(cc, x, y, 1.0, "n", dev[1], False)
                        pins[sd].append(q)
                    else:
                        if d[0] == "chain":
                            p, x = chain(cc, x, y, d[1], "p", False)
                        else:
                            p, x = island(cc, x, y, d, "p", False)
                        pins[sd] += [q for q in p if q[3] == "sd"]
                        pins[gt] += [q for q in p if q[3] == "gate"]
                    x += 0.7
                wmax = max(d[1] / d[3] for e in dev[2]
                           for d in (e[1] if e[0] == "chain" else [e]))
                cc.box("nwell", wx, y - wmax - 0.5, x - 0.7 + 0.4, y + 0.5)
                left = x - 0.7 + 0.4 + 1.5
                x = left + 0.9
            elif dev[0] == "chain":
                p, x = chain(cc, x, y, dev[1], kind, up)
                pins[sd] += [q for q in p if q[3] == "sd"]
                pins[gt] += [q for q in p if q[3] == "gate"]
                x += 0.7
            elif kind == "n" and dev[0].rstrip("'") in turned:
                # drains up to the gate channel, nearer the capacitors; gate down
                p, x = island(cc, x, y + dev[1] / dev[3], dev, kind, False)
                pins[gt] += [q for q in p if q[3] == "sd"]
                pins[sd] += [q for q in p if q[3] == "gate"]
                x += 0.7
            else:
                p, x = island(cc, x, y, dev, kind, up)
                pins[sd] += [q for q in p if q[3] == "sd"]
                pins[gt] += [q for q in p if q[3] == "gate"]
                x += 0.7
        spans.append((left, x - 0.7 + 0.4))
        return x - 0.7, spans

    def follower(cc, x, yp, side, pins, gate):
        """a side's followers: the PMOS in an n-well on its output, and the deep n-well with
        the gate switches' island in its ring and the NMOS in a p-well of its own on its
        output; the N side is the mirror image. returns the deep n-well, its hole and the
        end x"""
        out = "vop" if side == "p" else "von"
        g, pg = ("gp", "pgp") if side == "p" else ("gn", "pgn")
        fp = ("XMFPP", 32, 0.18, 8, "vss %s %s" % (pg, out))
        fn = ("XMFNP", 8, 0.25, 2, "vdd %s %s" % (g, out))
        sw = ("ap holdg gp psb vg" if side == "p" else "vg psb gn holdg an").split()

        def pwell(x):
            wx = x
            x += 0.4
            for it in (["tap", "dev"] if side == "p" else ["dev", "tap"]):
                if it == "tap":
                    q, x = tap_island(cc, x, yp, 1.0, "n", out, False)
                    pins["C"].append(q)
                else:
                    p, x = island(cc, x, yp, fp, "p", False)
                    pins["C"] += [q for q in p if q[3] == "sd"]
                    pins["Bu"] += [q for q in p if q[3] == "gate"]
                x += 0.7
            cc.box("nwell", wx, yp - 4 - 0.5, x - 0.7 + 0.4, yp + 0.5)
            return x - 0.7 + 0.4

        def deep(x):
            dx0 = x
            x += 0.6
            holes = []
            parts = ["ntap", "sw", "hole", "ntap"] if side == "p" else \
                ["ntap", "hole", "sw", "ntap"]
            for part in parts:
                if part == "ntap":
                    q, x = tap_island(cc, x, yp, 1.0, "n", "vdd", False)
                    pins["C"].append(q)
                    # the ring's tap also feeds the follower's drain from below: a local
                    # track, not the supply's track across the cell
                    pins["Bu"].append(("vdd_" + side, q[1], q[2] - 0.36, "sd"))
                    x += 0.6
                elif part == "sw":
                    p, x = mos(cc, x, yp, 0.5, 0.15, sw[::2], sw[1::2], "p", False, False)
                    pins["Bu"] += [q for q in p if q[3] == "gate"]
                    for q in p:
                        if q[3] == "sd" and q[0] == g:
                            gate.append(q)
                        elif q[3] == "sd":
                            pins["C"].append(q)
                    x += 0.6
                else:
                    hx = x
                    x += 0.4
                    for item in (["fol", "tap"] if side == "p" else ["tap", "fol"]):
                        if item == "fol":
                            p, x = island(cc, x, yp - 4, fn, "n", True, lvt=True)
                            pins["Bu"] += [(("vdd_" + side) if q[0] == "vdd" else q[0],) + q[1:]
                                           for q in p if q[3] == "sd"]
                            gate.extend(q for q in p if q[3] == "gate")
                        else:
                            q, x = tap_island(cc, x, yp - 4, 1.0, "p", out, True)
                            pins["Bu"].append(q)
                        x += 0.5
                    x += -0.5 + 0.4
                    holes.append(db.DBox(hx, yp - 4.4, x, yp + 0.4))
                    x += 1.0 if side == "p" else 0.6
            return db.DBox(dx0, yp - 4.4 - 1.1, x, yp + 0.4 + 1.1), holes

        if side == "p":
            xw = pwell(x)
            dnw, holes = deep(xw + 5.1)
            return dnw, holes, dnw.right
        dnw, holes = deep(x)
        return dnw, holes, pwell(dnw.right + 5.1)

    wn = max(d[1] / d[3] for e in nrow if isinstance(e, tuple)
             for d in (e[1] if e[0] == "chain" else [e]))
    wp = 4.0

    def build(cc, y):
        """everything but the routes, at the heights in y; returns the pins and geometry"""
        yn, yp, yt = y["yn"], y["yp"], y["yt"]
        pins = {"A": [], "Bl": [], "Bu": [], "C": [], "D": []}
        g = {"gates": {"p": [], "n": []}}
        dnw_p, holes_p, _ = follower(cc, 0.0, yp, "p", pins, g["gates"]["p"])
        x0 = dnw_p.right + 5.1 + 0.9
        scratch = Cell(db.Layout(), "w")
        wn_, _ = lay_row(scratch, nrow, 0.0, 0.0, "n", {k: [] for k in pins})
        wp_, _ = lay_row(scratch, prow, 0.0, 0.0, "p", {k: [] for k in pins})
        width = max(wn_, wp_)
        lay_row(cc, nrow, x0 + (width - wn_) / 2, yn, "n", pins)
        _, spans = lay_row(cc, prow, x0 + (width - wp_) / 2, yp, "p", pins)
        for a, b in spans:
            cc.box("nwell", a, yp - wp - 0.9, b, yt + 0.8)
        x1 = x0 + width + 0.4 + 5.1
        dnw_n, holes_n, x_end = follower(cc, x1, yp, "n", pins, g["gates"]["n"])
        g.update(deeps=[(dnw_p, holes_p), (dnw_n, holes_n)], gaps={}, spans=spans,
                 x_end=x_end, xc=x0 + width / 2)
        # the gate nets: switch strip and follower gates joined in metal 2 over the island
        # tops, straight up in metal 4 to the C_L tops just above the deep n-well (C_L's
        # plate lies over channel C, where no other column may pass)
        y_bar = yp + 0.385
        y_cl = yp + 2.4
        g["drops"], g["cl"] = {}, {}
        for side in "pn":
            # C_L centred over the follower's gates, the drop straight up to its top
            fol = [q[1] for q in g["gates"][side] if q[3] == "gate"]
            xd = round(sum(fol) / len(fol) / 0.005) * 0.005
            g["drops"][side] = xd
            box, yc = cap_single(cc, xd, y_cl, cl_size, 2.0)
            g["cl"][side] = box
            # the bottom plate's pin on a tab of the plate beside the capacitor, so that no
            # via2 of its track lies under the capacitor
            tab = (box.left - 0.8, box.left) if side == "p" else (box.right, box.right + 0.8)
            cc.box("m3", tab[0], box.bottom, tab[1], box.top)
            pg = (tab[0] + tab[1]) / 2
            g["gaps"][side] = pg
            xs = [q[1] for q in g["gates"][side]]
            for q in g["gates"][side]:
                if q[3] == "sd":
                    cc.box("m1", q[1] - 0.115, q[2], q[1] + 0.115, y_bar)
                via1(cc, q[1], y_bar)
            cc.box("m2", min(xs + [xd]) - 0.16, y_bar - TRACK / 2,
                   max(xs + [xd]) + 0.16, y_bar + TRACK / 2)
            via2(cc, xd, y_bar)
            square(cc, "m3", xd, y_bar, 0.5)
            square(cc, "via3", xd, y_bar, 0.2)
            cc.box("m4", xd - 0.2, y_bar - 0.25, xd + 0.2, yc)
            pins["C"].append(("pgp" if side == "p" else "pgn", pg, y_cl + 0.5, "m3"))
        # sampling array and flying capacitors above channel D, centred on the rows
        y_rb = y["y_rb"]
        ypin = y_rb + PLATE + 1.5
        y0 = ypin + 1.5
        ytop = y0 + (nrows - 1) * PX + PLATE + 0.6
        y_rt = ytop + 1.5
        xa = g["xc"] - len(cols) * PX / 2
        xl = xa - PX
        for k, (top, groups) in enumerate(cols):
            cap_column(cc, xa + k * PX, y0, top, groups, ypin, ytop, pins["D"])
        xr = xa + len(cols) * PX
        g["nd"] = dummy_ring(cc, xl, xr, y_rb, y_rt, [y0 + r * PX for r in range(nrows)],
                             pins["D"])
        # each boot capacitor just over the rail beside its side's end of the array, above
        # its boot devices: the bottom plate drops in metal 3, the top by a metal-4 strap
        # over the plate's lower edge to a metal-3 pin under it, both straight into channel C
        size = boots[0][2]
        xb = {"p": xl - size / 2 - 0.14 - 1.5, "n": xr + PLATE + 1.5 + size / 2 + 0.14}
        g["boot"] = {}
        y_bt = yt + 1.5
        for (top, bot, size), side in zip(boots, "pn"):
            box, yc = cap_single(cc, xb[side], y_bt, size, 2.0)
            g["boot"][side] = box
            xq = xb[side]
            cc.box("m4", xq - 0.2, yt + 0.05 - 0.25, xq + 0.2, yc)
            square(cc, "via3", xq, yt + 0.05, 0.2)
            square(cc, "m3", xq, yt + 0.05, 0.5)
            pins["C"].append((top, xq, yt + 0.05, "m3"))
            pins["C"].append((bot, box.left + 0.5 if side == "p" else box.right - 0.5,
                              y_bt + 0.5, "m3"))
        for side in "pn":   # C_L clear of the boot capacitors
            cl, bt = g["cl"][side], g["boot"][side]
            assert cl.right + 1.5 < bt.left or cl.left - 1.5 > bt.right, side
        # a node inside a chain (its strip the net's only pin) needs no route
        npins = {}
        for q in (q for ch in pins.values() for q in ch):
            npins[q[0]] = npins.get(q[0], 0) + 1
        for ch in pins:
            pins[ch] = [q for q in pins[ch] if npins[q[0]] > 1 or q[0] in ports]
        return pins, g

    heights = {"A": 0, "Bl": 0, "Bu": 0, "C": 0, "D": 0}

    def heights_to_y(h):
        y = {"y_rail": 0.0, "yA": 1.0}
        y["yn"] = y["yA"] + h["A"] * PITCH + 0.8
        y["yBl"] = y["yn"] + wn + 1.0
        y["yBu"] = y["yBl"] + h["Bl"] * PITCH + 0.3
        y["yp"] = y["yBu"] + h["Bu"] * PITCH + 1.2 + wp
        y["yC"] = y["yp"] + 0.6
        y["yt"] = y["yC"] + h["C"] * PITCH + 0.4
        y["y_ct"] = y["yt"] + 0.2     # XCT's plate, over the rail and channel D's tracks
        y["yD"] = y["yt"] + 1.0
        y["y_rb"] = y["yD"] + 0.25 + h["D"] * PITCH + 1.1
        return y

    def channels(y):
        return [
            {"name": "A", "y0": y["yA"], "rail": ("vss", y["y_rail"] + 0.2), "down": True},
            {"name": "Bl", "y0": y["yBl"], "rail": (None, None)},
            {"name": "Bu", "y0": y["yBu"], "rail": (None, None), "down": True},
            {"name": "C", "y0": y["yC"], "rail": ("vdd", y["yt"] + 0.2)},
            {"name": "D", "y0": y["yD"], "rail": (None, None)},
        ]

    def plan(pins, g, x_lo):
        fixed = {"vss": x_lo + 0.8, "vdd": g["xc"], "pgp": g["gaps"]["p"],
                 "pgn": g["gaps"]["n"], "vop": g["cl"]["p"].left - 1.7,
                 "von": g["cl"]["n"].right + 1.7}
        blocked = [(xd - 0.5, xd + 0.5) for xd in g["drops"].values()]
        blocked += [(b.left - 1.5, b.right + 1.5) for b in g["cl"].values()]
        blocked += [(b.left - 1.5, b.right + 1.5) for b in g["boot"].values()]
        return plan_routes(pins, channels(heights_to_y(heights)), fixed, blocked, fast,
                           centre=g["xc"])

    # the edges that set the sampling instant, the boot nodes and the gate-side plates
    # keep clear of other nets
    fast = {"ps", "psb", "top", "pr", "prb", "holdb", "holdg", "psd", "gkp", "gtp", "bpt", "bppk",
            "bppt", "ap"}
    fast |= {P2N.get(n, n) for n in fast}
    # first pass: the track counts; x does not depend on the heights
    trial = Cell(db.Layout(), "trial")
    tp, tg = build(trial, heights_to_y(heights))
    x_lo = min(trial.cell.dbbox().left, 0.0) - 3.0
    _, _, count = plan(tp, tg, x_lo)
    heights.update(count)
    y = heights_to_y(heights)
    pins, g = build(c, y)
    routes = plan(pins, g, x_lo)
    assert routes[2] == count
    rails = {"vss": y["y_rail"] + 0.2, "vdd": y["yt"] + 0.2}
    tops = draw_routes(c, pins, channels(y), routes, ports, rails)
    # XCT (t to topb) over the rail and channel D's tracks beside the t and topb columns, 1.34 um
    # clear of any other metal 3 (capm.11): both columns come up past channel C's tracks and over
    # to it in metal 2 under channel D's, topb into a tab of the plate, t to a via stack beside
    # the plate and a metal-4 strap to its top
    col_x = routes[0]
    xt, xb = col_x["t"], col_x["topb"]
    y0 = y["y_ct"]
    plate = ct_size + 0.28
    for side in (1, -1):
        edge = (max(xt, xb) if side > 0 else min(xt, xb)) + side * (0.165 + 1.25)
        tab = sorted((edge, edge + side * 0.8))
        box = sorted((edge + side * 0.8, edge + side * (0.8 + plate)))
        xp = box[1] + 1.45 if side > 0 else box[0] - 1.45     # t's via stack
        lo, hi = min(tab[0], box[0], xp) - 1.35, max(tab[1], box[1], xp) + 1.35
        if not any(lo < x < hi and tops[n] > y0 - 1.35 for n, x in col_x.items()
                   if n not in ("t", "topb")):
            break
    else:
        raise AssertionError("no room for XCT beside the t and topb columns")
    xq = (box[0] + box[1]) / 2
    _, yq = cap_single(c, xq, y0, ct_size, 1.2)
    yb, yt_ = y["yt"] - 0.15, y["yt"] + 0.27     # the topb and t levels in metal 2
    c.box("m3", tab[0], yb - 0.165, tab[1], y0 + plate)
    assert yb - PITCH >= y["yC"] + 0.25 + (heights["C"] - 1) * PITCH - 1e-6
    assert yt_ + PITCH <= y["yD"] + 0.25 + 1e-6
    c.box("m3", xb - 0.165, tops["topb"] - 0.33, xb + 0.165, yb + 0.165)
    via2(c, xb, yb)
    via2(c, (tab[0] + tab[1]) / 2, yb)
    c.box("m2", min(xb, tab[0]), yb - TRACK / 2, max(xb, tab[1]), yb + TRACK / 2)
    c.box("m3", xt - 0.165, tops["t"] - 0.33, xt + 0.165, yt_ + 0.165)
    via2(c, xt, yt_)
    via2(c, xp, yt_)
    c.box("m2", min(xt, xp), yt_ - TRACK / 2, max(xt, xp), yt_ + TRACK / 2)
    c.box("m3", xp - 0.165, yt_ - 0.165, xp + 0.165, yq + 0.25)
    square(c, "via3", xp, yq, 0.2)
    c.box("m4", min(xp, xq) - 0.25, yq - 0.25, max(xp, xq) + 0.25, yq + 0.25)
    for (dnw, holes) in g["deeps"]:
        c.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
        ring = db.Region(dnw.enlarged(db.DVector(0.4, 0.4)).to_itype(0.001))
        for h in holes:
            ring -= db.Region(h.to_itype(0.001))
        c.cell.shapes(layout.layer(*LAYERS["nwell"])).insert(ring)
    x_hi = max(c.cell.dbbox().right, g["x_end"]) + 0.6
    tap(c, x_lo, x_hi, y["y_rail"], "p")
    for a, b in g["spans"]:
        tap(c, a + 0.4, b - 0.3, y["yt"], "n")
    c.box("m1", x_lo, y["yt"], x_hi, y["yt"] + 0.41)
    c.label("m1", "vss", x_lo + 0.3, y["y_rail"] + 0.2)
    c.label("m1", "vdd", x_lo + 0.3, y["yt"] + 0.2)
    return c, g["nd"]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    if os.path.basename(out).startswith("stage1_residue"):
        residue(layout)
    else:
        comparator(layout)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()

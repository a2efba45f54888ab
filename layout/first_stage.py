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


def route2(c, pins, channels, order, ports, fixed, rails, blocked=(), quiet=()):
    """as route, with channel rails by name, columns pinned at fixed x (rail risers,
    which drop to their rail at rails[net]) and kept off blocked x, quiet columns 1.4 um
    apart; tracks in order, the first nearest the devices, unlisted ones in the middle"""
    where, xs_of = {}, {}
    for ch in channels:
        for net, x, *_ in pins[ch["name"]]:
            if net != ch["rail"][0]:
                where.setdefault(net, set()).add(ch["name"])
                xs_of.setdefault(net, []).append(x)
    col_x = {n: x for n, x in fixed.items() if n in where}
    for n in sorted((n for n in where if len(where[n]) > 1 and n not in col_x),
                    key=lambda n: sum(xs_of[n]) / len(xs_of[n])):
        x = sum(xs_of[n]) / len(xs_of[n])
        while True:
            gap = lambda m: 1.4 if n in quiet and m in quiet else COL
            hit = [xm + gap(m) for m, xm in list(col_x.items()) + [(None, b) for b in blocked]
                   if abs(x - xm) < gap(m) - 1e-6]
            if not hit:
                break
            x = max(hit)
        col_x[n] = round(x / 0.005) * 0.005
    rank = {n: (i if i < order.index("|") else i + 1000) for i, n in enumerate(order)}
    track_y = {}
    for ch in channels:
        nets = sorted((n for n in where if ch["name"] in where[n]), key=lambda n: rank.get(n, 500))
        k = len(nets)
        for i, net in enumerate(nets):
            j = k - 1 - i if ch.get("down") else i
            track_y[(ch["name"], net)] = ch["y0"] + 0.25 + j * PITCH
    for ch in channels:
        xs = {}
        for net, x, y, _ in pins[ch["name"]]:
            if net == ch["rail"][0]:
                c.box("m1", x - 0.115, y, x + 0.115, ch["rail"][1])
                continue
            ty = track_y[(ch["name"], net)]
            c.box("m1", x - 0.115, y, x + 0.115, ty)
            via1(c, x, ty)
            xs.setdefault(net, []).append(x)
        for net, xl in xs.items():
            xa, xb = min(xl) - 0.16, max(xl) + 0.16
            ty = track_y[(ch["name"], net)]
            if net in col_x:
                xa, xb = min(xa, col_x[net] - 0.185), max(xb, col_x[net] + 0.185)
                via2(c, col_x[net], ty)
            c.box("m2", xa, ty - TRACK / 2, xb, ty + TRACK / 2)
            if net in ports and net not in col_x:
                c.label("m2", net, (xa + xb) / 2, ty)
    for net, x in col_x.items():
        ys = [y for (ch, n), y in track_y.items() if n == net]
        if net in rails:
            ys.append(rails[net])
            via2(c, x, rails[net])
            via1(c, x, rails[net])
        c.box("m3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)
        if net in ports and net not in rails:
            c.label("m3", net, x, (min(ys) + max(ys)) / 2)
    return track_y, col_x


def residue(layout):
    c = Cell(layout, "stage1_residue")
    ports = "vip vin vop von dap dan ps ph pr vg vbp vbn vb vdd vss".split()
    # name, w, l, fingers, "drain gate source"; bodies on vss
    nmos = [
        ("XIS1N", 1, 0.5, 1, "psb ps vss"), ("XIS2N", 1, 0.15, 1, "psd psb vss"),
        ("XIRN", 4, 0.15, 1, "prb pr vss"), ("XNTN1", 1, 0.15, 1, "top psb vss"),
        ("XNTN2", 1, 0.15, 1, "top pr vss"), ("XIH1N", 2, 0.15, 1, "holdb ph vss"),
        ("XIH2N", 2, 0.15, 1, "hold holdb vss"),
        ("XMBP5", 0.6, 0.15, 1, "bppk ps vss"), ("XMBP2", 1, 0.15, 1, "bpb psb vss"),
        ("XMBP3", 2, 0.15, 1, "bpb gkp vip"), ("XMBP8", 2, 0.15, 1, "bpmt psb vss"),
        ("XMBP7", 2, 0.15, 1, "gkp vdd bpmt"), ("XMBP10", 0.6, 0.15, 1, "bppt top vss"),
        ("XMBP13", 2, 0.15, 1, "bpm psb vss"), ("XMBP12", 1, 0.15, 1, "gtp bppt bpm"),
        ("XMSAP", 4, 0.15, 1, "ap gtp vip"), ("XMSXP", 4, 0.15, 1, "xp gtp vip"),
        ("XMTAP", 3, 0.15, 1, "t gkp abp"), ("XMTBP", 3, 0.15, 1, "t gkp b0p"),
        ("XMTBN", 3, 0.15, 1, "t gkn b0n"), ("XMTAN", 3, 0.15, 1, "t gkn abn"),
        ("XMSXN", 4, 0.15, 1, "xn gtn vin"), ("XMSAN", 4, 0.15, 1, "an gtn vin"),
        ("XMBN12", 1, 0.15, 1, "gtn bnpt bnm"), ("XMBN13", 2, 0.15, 1, "bnm psb vss"),
        ("XMBN10", 0.6, 0.15, 1, "bnpt top vss"), ("XMBN7", 2, 0.15, 1, "gkn vdd bnmt"),
        ("XMBN8", 2, 0.15, 1, "bnmt psb vss"), ("XMBN3", 2, 0.15, 1, "bnb gkn vin"),
        ("XMBN2", 1, 0.15, 1, "bnb psb vss"), ("XMBN5", 0.6, 0.15, 1, "bnpk ps vss"),
        ("XDAPN1", 1, 0.15, 1, "sap holdb vss"), ("XDAPN2", 1, 0.15, 1, "sap dap vss"),
        ("XDBP1N", 0.5, 0.15, 1, "danb dan vss"), ("XDBP2N", 1, 0.15, 1, "sbp danb vss"),
        ("XDANN1", 1, 0.15, 1, "san holdb vss"), ("XDANN2", 1, 0.15, 1, "san dan vss"),
        ("XDBN1N", 0.5, 0.15, 1, "dapb dap vss"), ("XDBN2N", 1, 0.15, 1, "sbn dapb vss"),
        ("XMF2P", 0.5, 0.15, 1, "fnp psd pgp"), ("XMF4P", 0.5, 0.15, 1, "fnp hold vbn"),
        ("XMF4N", 0.5, 0.15, 1, "fnn hold vbn"), ("XMF2N", 0.5, 0.15, 1, "fnn psd pgn"),
    ]
    # bodies on vdd
    pmos = [
        ("XIS1P", 2, 0.15, 1, "psb ps vdd"), ("XIS2P", 2, 0.15, 1, "psd psb vdd"),
        ("XIRP", 8, 0.15, 2, "prb pr vdd"), ("XNTP1", 4, 0.15, 1, "ntm psb vdd"),
        ("XNTP2", 4, 0.15, 1, "top pr ntm"), ("XIH1P", 4, 0.15, 1, "holdb ph vdd"),
        ("XIH2P", 4, 0.15, 1, "hold holdb vdd"), ("XMRT", 2, 0.15, 1, "t top vdd"),
        ("XMRAP", 2, 0.15, 1, "ap prb vdd"), ("XMRBP", 4, 0.15, 1, "abp prb vdd"),
        ("XMRXP", 8, 0.15, 2, "xp prb vdd"), ("XMRCP", 8, 0.15, 2, "b0p prb vdd"),
        ("XMH1P", 2, 0.15, 1, "b0p holdb vb"), ("XMH2P", 2, 0.15, 1, "xp holdb abp"),
        ("XMH2N", 2, 0.15, 1, "xn holdb abn"), ("XMH1N", 2, 0.15, 1, "b0n holdb vb"),
        ("XMRCN", 8, 0.15, 2, "b0n prb vdd"), ("XMRXN", 8, 0.15, 2, "xn prb vdd"),
        ("XMRBN", 4, 0.15, 1, "abn prb vdd"), ("XMRAN", 2, 0.15, 1, "an prb vdd"),
        ("XDAPP1", 4, 0.15, 1, "dapm holdb vdd"), ("XDAPP2", 4, 0.15, 1, "sap dap dapm"),
        ("XDBP1P", 1, 0.15, 1, "danb dan vdd"), ("XDBP2P", 2, 0.15, 1, "sbp danb vdd"),
        ("XDANP1", 4, 0.15, 1, "danm holdb vdd"), ("XDANP2", 4, 0.15, 1, "san dan danm"),
        ("XDBN1P", 1, 0.15, 1, "dapb dap vdd"), ("XDBN2P", 2, 0.15, 1, "sbn dapb vdd"),
        ("XMF1P", 0.5, 0.15, 1, "fpp psb vg"), ("XMF3P", 0.5, 0.15, 1, "fpp holdb vbp"),
        ("XMF3N", 0.5, 0.15, 1, "fpn holdb vbp"), ("XMF1N", 0.5, 0.15, 1, "fpn psb vg"),
    ]
    # pmos in n-wells of their own, bodies on the well's net
    wells = [
        ("bpt", [("XMBP1", 0.5, 0.5, 1, "bpt gkp vdd"), ("XMBP4", 2, 0.15, 1, "gkp bppk bpt"),
                 ("XMBP6", 2, 0.15, 1, "bppk ps vdd"), ("XMBP9", 4, 0.15, 1, "gtp bppt bpt"),
                 ("XMBP11", 2, 0.15, 1, "bppt top vdd")]),
        ("bnt", [("XMBN11", 2, 0.15, 1, "bnpt top vdd"), ("XMBN9", 4, 0.15, 1, "gtn bnpt bnt"),
                 ("XMBN6", 2, 0.15, 1, "bnpk ps vdd"), ("XMBN4", 2, 0.15, 1, "gkn bnpk bnt"),
                 ("XMBN1", 0.5, 0.5, 1, "bnt gkn vdd")]),
        ("vop", [("XMFPP", 32, 0.18, 8, "vss pgp vop")]),
        ("von", [("XMFPN", 32, 0.18, 8, "vss pgn von")]),
    ]
    # deep n-well: a side's gate switches (one island, strips and gates alternating) in its
    # n-well, its nfet_01v8_lvt follower in a p-well of its own on its source
    deep = [("vop", ("XMH3P XMPGP", 0.5, 0.15, "ap holdb gp psb vg"),
             ("XMFNP", 8, 0.25, 2, "vdd gp vop")),
            ("von", ("XMPGN XMH3N", 0.5, 0.15, "vg psb gn holdb an"),
             ("XMFNN", 8, 0.25, 2, "vdd gn von"))]
    # mim units: top net, bottom groups (net, units) bottom up; sampling columns in the
    # common-centroid order a b b' a' a' b' b a | a b b' a' a' b' b a, then C_F and C_L
    cols = [
        ("ap", [("abp", 12)]), ("xp", [("sap", 5), ("hold", 7)]),
        ("xn", [("sbn", 5), ("b0n", 7)]), ("an", [("abn", 12)]),
        ("an", [("abn", 12)]), ("xn", [("b0n", 10), ("hold", 2)]),
        ("xp", [("b0p", 12)]), ("ap", [("abp", 12)]),
        ("ap", [("abp", 12)]), ("xp", [("b0p", 10), ("hold", 2)]),
        ("xn", [("b0n", 12)]), ("an", [("abn", 12)]),
        ("an", [("abn", 12)]), ("xn", [("san", 5), ("hold", 7)]),
        ("xp", [("sbp", 5), ("b0p", 7)]), ("ap", [("abp", 12)]),
        ("fpp", [("fnp", 5)]), ("fpp", [("fnp", 12)]), ("fpp", [("fnp", 12)]), None,
        ("gp", [("pgp", 5)]), ("gp", [("pgp", 12)]), ("gp", [("pgp", 12)]), None,
        ("gn", [("pgn", 12)]), ("gn", [("pgn", 12)]), ("gn", [("pgn", 5)]), None,
        ("fpn", [("fnn", 12)]), ("fpn", [("fnn", 12)]), ("fpn", [("fnn", 5)]),
    ]   # empty sites keep the gate nets' tops off their neighbours
    nrows = 12
    boots = [("bpt", "bpb", 10.99), ("bnt", "bnb", 10.99)]   # boot capacitors, not units
    # tracks: a side's nets at one end of every channel, the other side's at the other
    # end, each gate-side net beside its own capacitor's other plate
    order = ["pgp", "vop", "abp", "ap", "xp", "b0p", "sap", "sbp", "fpp", "fnp", "|",
             "fnn", "fpn", "sbn", "san", "b0n", "xn", "an", "abn", "von", "pgn"]
    quiet = ["pgp", "vop", "abp", "ap", "xp", "pgn", "von", "abn", "an", "xn"]
    every = 7   # devices between substrate or well taps (latch-up, 15 um)

    def island(cc, x, base, dev, kind, up, lvt=False):
        name, w, l, nf, nets = dev
        d, g, s = nets.split()
        strips = [d if i % 2 == 0 else s for i in range(nf + 1)]
        p, x1 = mos(cc, x, base, w / nf, l, strips, [g] * nf, kind, lvt, up)
        gx = [q[1] for q in p if q[3] == "gate"]
        if nf > 1:   # one npc over the gate contacts
            yc = [q[2] for q in p if q[3] == "gate"][0]
            cc.box("npc", gx[0] - 0.3, yc - 0.185, gx[-1] + 0.3, yc + 0.185)
        return p, x1

    def place(cc, yn, yp):
        """devices in their rows and wells; pins by channel, and the gate net's parts"""
        pins = {"A": [], "Bl": [], "Bu": [], "C": [], "D": []}

        def row(devs, y, kind, tap_kind, rail, up, sd_channel, gate_channel):
            x = 0.0
            for i, dev in enumerate(devs):
                if i % every == 0:
                    q, x = tap_island(cc, x, y, 1.0, tap_kind, rail, up)
                    pins[sd_channel].append(q)
                    x += 0.7
                p, x = island(cc, x, y, dev, kind, up)
                pins[sd_channel] += [q for q in p if q[3] == "sd"]
                pins[gate_channel] += [q for q in p if q[3] == "gate"]
                x += 0.7
            return x

        row(nmos, yn, "n", "p", "vss", True, "A", "Bl")
        x = row(pmos, yp, "p", "n", "vdd", False, "C", "Bu")
        main_end = x - 0.7 + 0.4
        cc.box("nwell", -0.9, yp - wp - 0.9, main_end, yt_of(yp) + 0.8)
        x = main_end + 1.5
        for net, devs in wells:
            wx = x
            x += 0.4
            q, x = tap_island(cc, x, yp, 1.0, "n", net, False)
            pins["C"].append(q)
            x += 0.7
            for dev in devs:
                p, x = island(cc, x, yp, dev, "p", False)
                pins["C"] += [q for q in p if q[3] == "sd"]
                pins["Bu"] += [q for q in p if q[3] == "gate"]
                x += 0.7
            wmax = max(d[1] / d[3] for d in devs)
            cc.box("nwell", wx, yp - wmax - 0.5, x - 0.7 + 0.4, yp + 0.5)
            x = x - 0.7 + 0.4 + 1.5
        dx0 = x + 3.6
        x = dx0 + 0.6
        holes, gate = [], {}
        for k, (net, sw, fol) in enumerate(deep):
            parts = []
            if k == 0:
                q, x = tap_island(cc, x, yp, 1.0, "n", "vdd", False)
                pins["C"].append(q)
                parts.append("sw")
                x += 0.6
            parts += ["hole"] if k == 0 else []
            if k == 1:
                parts = ["hole", "sw"]
            for part in parts:
                if part == "sw":
                    name, w, l, nets = sw
                    nets = nets.split()
                    p, x = mos(cc, x, yp, w, l, nets[::2], nets[1::2], "p", False, False)
                    pins["Bu"] += [q for q in p if q[3] == "gate"]
                    for q in p:
                        if q[3] == "sd" and q[0] != fol[4].split()[1]:
                            pins["C"].append(q)
                        elif q[3] == "sd":
                            gate.setdefault(q[0], []).append(q)
                    x += 0.6
                else:
                    hx = x
                    x += 0.4
                    seq = ["fol", "tap"] if k == 0 else ["tap", "fol"]
                    for item in seq:
                        if item == "fol":
                            p, x = island(cc, x, yp - 4, fol, "n", True, lvt=True)
                            pins["Bu"] += [q for q in p if q[3] == "sd"]
                            for q in p:
                                if q[3] == "gate":
                                    gate.setdefault(q[0], []).append(q)
                        else:
                            q, x = tap_island(cc, x, yp - 4, 1.0, "p", net, True)
                            pins["Bu"].append(q)
                        x += 0.5
                    x += -0.5 + 0.4
                    holes.append(db.DBox(hx, yp - 4.4, x, yp + 0.4))
                    x += 0.6 if k == 1 else 1.0
        q, x = tap_island(cc, x, yp, 1.0, "n", "vdd", False)
        pins["C"].append(q)
        dx1 = x + 0.6
        return pins, gate, (dx0, dx1, holes), main_end

    wn = max(d[1] / d[3] for d in nmos)
    wp = max(d[1] / d[3] for d in pmos + [d for _, g in wells for d in g])
    heights = {}
    yt_of = lambda yp: yp + 0.6 + heights.get("C", 0) * PITCH + 0.4

    def count(pins, ch, rail=None):
        return len({q[0] for q in pins[ch]} - {rail})
    trial, _, _, _ = place(Cell(db.Layout(), "trial"), 0.0, 0.0)
    heights = {"A": count(trial, "A", "vss"), "Bl": count(trial, "Bl"),
               "Bu": count(trial, "Bu"), "C": count(trial, "C", "vdd")}
    y_rail = 0.0
    yA = 1.0
    yn = yA + heights["A"] * PITCH + 0.8
    yBl = yn + wn + 1.0
    yBu = yBl + heights["Bl"] * PITCH + 0.3
    yp = yBu + heights["Bu"] * PITCH + 1.2 + wp
    yC = yp + 0.6
    yt = yt_of(yp)
    pins, gate, (dx0, dx1, holes), main_end = place(c, yn, yp)

    dnw = db.DBox(dx0, yp - 4.4 - 1.1, dx1, yp + 0.4 + 1.1)
    c.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    ring = db.Region(dnw.enlarged(db.DVector(0.4, 0.4)).to_itype(0.001))
    for h in holes:
        ring -= db.Region(h.to_itype(0.001))
    c.cell.shapes(layout.layer(*LAYERS["nwell"])).insert(ring)

    # capacitor array above the rails and channel D
    yD = yt + 1.0
    nD = len({t for t, _ in filter(None, cols)} | {b for _, g in filter(None, cols) for b, _ in g}
             | {n for b in boots for n in b[:2]} | {"vss"}) - 2
    y_rb = yD + 0.25 + nD * PITCH + 1.1
    ypin = y_rb + PLATE + 1.5
    y0 = ypin + 1.5
    ytop = y0 + (nrows - 1) * PX + PLATE + 0.6
    y_rt = ytop + 1.5
    xa = (dx0 + dx1) / 2 - 23 * PX - PLATE / 2
    xl = xa - PX
    # gate nets: switch strip and follower gates joined in metal 2 over the island tops,
    # dropped to from the C_L tops in metal 4
    y_bar, ym4 = yp + 0.385, ypin - 0.8
    drops = {}
    for net, _, fol in deep:
        g = fol[4].split()[1]
        xs = [q[1] for q in gate[g]]
        target = sum(xs) / len(xs)
        i = round((target - xl - PLATE - 0.6) / PX)
        xd = xl + i * PX + PLATE + 0.6
        drops[g] = xd
        for q in gate[g]:
            if q[3] == "sd":
                c.box("m1", q[1] - 0.115, q[2], q[1] + 0.115, y_bar)
            via1(c, q[1], y_bar)
        c.box("m2", min(xs + [xd]) - 0.16, y_bar - TRACK / 2, max(xs + [xd]) + 0.16, y_bar + TRACK / 2)
        via2(c, xd, y_bar)
        square(c, "m3", xd, y_bar, 0.5)
        square(c, "via3", xd, y_bar, 0.2)
        c.box("m4", xd - 0.2, y_bar - 0.25, xd + 0.2, ym4 + 0.2)
    for k, col in enumerate(cols):
        if col is None:
            continue
        top, groups = col
        xk = xa + k * PX
        cap_column(c, xk, y0, top, groups, ypin, ytop, pins["D"],
                   tie=ym4 if top in drops else None)
    for g, xd in drops.items():
        xs = [xa + k * PX + 1.2 for k, col in enumerate(cols) if col and col[0] == g] + [xd]
        c.box("m4", min(xs) - 0.3, ym4 - 0.2, max(xs) + 0.3, ym4 + 0.2)
    nd = dummy_ring(c, xl, xa + len(cols) * PX, y_rb, y_rt,
                    [y0 + r * PX for r in range(nrows)], pins["D"], cuts=drops.values())
    xb = xl
    for top, bot, size in boots:
        xb -= size + 0.28 + 1.5
        cap_column(c, xb, y0, top, [(bot, 1)], ypin, ytop, pins["D"], size)

    x_lo = min(xb, 0.0) - 3.0
    x_hi = max(dx1 + 0.4, xa + (len(cols) + 1) * PX) + 0.6
    fixed = {"vss": x_lo + 0.8, "vdd": x_lo + 1.6}
    rails = {"vss": y_rail + 0.2, "vdd": yt + 0.2}
    channels = [
        {"name": "A", "y0": yA, "rail": ("vss", y_rail + 0.2), "down": True},
        {"name": "Bl", "y0": yBl, "rail": (None, None)},
        {"name": "Bu", "y0": yBu, "rail": (None, None), "down": True},
        {"name": "C", "y0": yC, "rail": ("vdd", yt + 0.2)},
        {"name": "D", "y0": yD, "rail": (None, None)},
    ]
    route2(c, pins, channels, order, ports, fixed, rails, blocked=drops.values(), quiet=quiet)
    tap(c, x_lo, x_hi, y_rail, "p")
    tap(c, -0.5, main_end - 0.3, yt, "n")
    c.box("m1", x_lo, yt, x_hi, yt + 0.41)
    c.label("m1", "vss", x_lo + 0.3, y_rail + 0.2)
    c.label("m1", "vdd", x_lo + 0.3, yt + 0.2)
    return c, nd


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

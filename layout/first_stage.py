import os
import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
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


def mos(c, x0, base, w, l, strips, gates, kind, lvt=False):
    """one diffusion island, fingers side by side; strips[i] and strips[i+1] are the
    source/drain nets of finger i, whose gate net is gates[i]. nmos grows up from base
    (gate contacts above), pmos grows down (gate contacts below). returns the pins:
    (net, x, y, 'sd'|'gate'|'rail') with y at the island edge each pin leaves by."""
    s = 1 if kind == "n" else -1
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


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    comparator(layout)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()

import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"li": ("mcon", 0.17), "m1": ("via1", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5}
WIDTH = {"li": 0.2, "m1": 0.2, "m2": 0.2, "m3": 0.3, "m4": 0.3}

# floorplan: + half above the centre line, - half its mirror image below
Y_ROW = 71.0                   # drivers and switches
YA = 14.5                      # Ci array, 12.8 um pitch
X0 = -24.0                     # T switches
XDT = -42.15                   # T switch driver
SPINE = X0 - 1.7
S1, T2 = 2.2, 6.3              # sense-side pmos, rest of the T switch
SENSE_Y = S1 + 0.73            # its drain line
LEFT, RIGHT = -46.3, 80.0
VSS_X, VDD_X, VCM_X = -44.6, -43.4, -45.8
VCM_RIGHT, OUT_X, CMD_X = 75.8, -2.3, 78.0
CMD_Y, PIN_Y, SHIELD_Y = 13.1, 0.69, 1.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
frame = db.DCplxTrans()


def nm(value):
    return int(round(value * 200)) * 5


def place(dx=0, dy=0, rotation=0, flip=False):
    # frame for what is drawn next; returns the one to restore
    global frame
    old = frame
    frame = frame * db.DCplxTrans(1, rotation, flip, dx, dy)
    return old


def at(x, y):
    point = frame * db.DPoint(x, y)
    return point.x, point.y


def box(layer, x0, y0, x1, y1):
    shape = frame * db.DBox(x0, y0, x1, y1)
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(nm(shape.left), nm(shape.bottom), nm(shape.right), nm(shape.top)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    x, y = at(x, y)
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))


def cuts(layer, x0, y0, x1, y1, size, space):
    nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    pitch = size + space
    cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            square(layer, cx + i * pitch, cy + j * pitch, size)


def via(x, y, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in METALS[first:last + 1]:
        square(level, x, y, PAD[level])
    for level in METALS[first:last]:
        square(CUTS[level][0], x, y, CUTS[level][1])


def wire(layer, points, width=None):
    width = width or WIDTH[layer]
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
            max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def tap(x0, y0, x1, kind, metal=True):
    y1 = y0 + 0.41
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    box("li", x0 + 0.02, y0 + 0.08, x1 - 0.02, y1 - 0.08)
    if metal:
        cuts("mcon", x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.19)
        box("m1", x0 + 0.05, y0 + 0.06, x1 - 0.05, y1 - 0.06)


def ring(x0, y0, x1, y1, metal_from):
    # n-tap ring with its own nwell. The left side has no metal1, so the middle node crosses it.
    for ya in (y0, y1 - 0.41):
        tap(x0, ya, x1, "n", metal=False)
        cuts("mcon", metal_from + 0.1, ya + 0.12, x1 - 0.1, ya + 0.29, 0.17, 0.19)
        box("m1", metal_from, ya + 0.06, x1 - 0.05, ya + 0.35)
    for xa in (x0, x1 - 0.41):
        box("tap", xa, y0, xa + 0.41, y1)
        box("nsdm", xa - 0.125, y0 - 0.125, xa + 0.535, y1 + 0.125)
        cuts("licon", xa + 0.12, y0 + 0.6, xa + 0.29, y1 - 0.6, 0.17, 0.17)
        box("li", xa + 0.08, y0 + 0.02, xa + 0.33, y1 - 0.02)
    cuts("mcon", x1 - 0.32, y0 + 0.6, x1 - 0.09, y1 - 0.6, 0.17, 0.19)
    box("m1", x1 - 0.35, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


class Mos:
    # diffusion from (x, y), poly vertical; even columns strap down to a metal1 bar at
    # y - low, odd columns up to one at y + w + high
    END, MID = 0.29, 0.58

    def __init__(self, x, y, kind, w, nf=1, l=0.15, low=0.9, high=0.9, gate="left", pads="top"):
        self.width = 2 * self.END + nf * l + (nf - 1) * self.MID
        box("diff", x, y, x + self.width, y + w)
        box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + self.width + 0.125, y + w + 0.125)

        up = pads == "top"
        self.columns, self.gates = [], []
        edge = x
        for k in range(nf + 1):
            length = self.END if k in (0, nf) else self.MID
            centre = edge + (0.145 if k == 0 else length - 0.145 if k == nf else length / 2)
            self.columns.append(centre)
            edge += length
            if k < nf:
                self.gates.append(edge)
                box("poly", edge, y - (0.13 if up else 0.56), edge + l, y + w + (0.56 if up else 0.13))
                edge += l

        # source and drain straps
        span = max(w - 0.12, 0.17)
        for k, cx in enumerate(self.columns):
            cuts("licon", cx - 0.085, y + (w - span) / 2, cx + 0.085, y + (w + span) / 2, 0.17, 0.17)
            lo = y + w / 2 - max(span / 2 + 0.08, 0.25)
            hi = y + w / 2 + max(span / 2 + 0.08, 0.25)
            box("li", cx - 0.085, lo, cx + 0.085, hi)
            cuts("mcon", cx - 0.085, lo, cx + 0.085, hi, 0.17, 0.19)
            if k % 2 == 0:
                box("m1", cx - 0.115, y - low, cx + 0.115, hi + 0.06)
            else:
                box("m1", cx - 0.115, lo - 0.06, cx + 0.115, y + w + high)
        even, odd = self.columns[0::2], self.columns[1::2]
        box("m1", even[0] - 0.115, y - low - 0.3, even[-1] + 0.115, y - low)
        box("m1", odd[0] - 0.115, y + w + high, odd[-1] + 0.115, y + w + high + 0.3)
        self.even_span = (even[0] - 0.115, even[-1] + 0.115)
        self.odd_span = (odd[0] - 0.115, odd[-1] + 0.115)

        # gate bar and pad
        gx = x - 0.3 if gate == "left" else x + self.width + 0.3
        gy = y + w + 0.385 if up else y - 0.385
        bar = (y + w + 0.1, y + w + 0.56) if up else (y - 0.56, y - 0.1)
        box("poly", min(gx - 0.185, self.gates[0]), bar[0], max(gx + 0.185, self.gates[-1] + l), bar[1])
        square("licon", gx, gy, 0.17)
        square("npc", gx, gy, 0.37)
        square("li", gx, gy, 0.33)
        square("mcon", gx, gy, 0.17)
        square("m1", gx, gy, 0.3)
        self.gate = (gx, gy)


def fingers(w, most):
    nf = 1
    while w / nf > most + 1e-9:
        nf += 1
    return nf, w / nf


# row of drivers and switches: vss tap, nmos, middle bar, pmos, n-tap
YN, YP = 1.6, 5.9
MIDBAR = 4.5
TOPBAR = 10.8
NTAP = 11.4
WELL = (5.3, 12.1)


def inverter(x, wn, wp):
    nf, fn = fingers(wn, 2.0)
    fp = wp / nf
    n = Mos(x, YN, "n", fn, nf, low=YN - 0.36, high=MIDBAR - YN - fn)
    p = Mos(x, YP, "p", fp, nf, low=YP - MIDBAR - 0.3, high=NTAP + 0.06 - YP - fp)
    box("m1", min(n.odd_span[0], p.even_span[0]), MIDBAR, max(n.odd_span[1], p.even_span[1]), MIDBAR + 0.3)
    via(*n.gate, "m1", "m2")
    via(*p.gate, "m1", "m2")
    wire("m2", [n.gate, p.gate])
    return n.width, n.gate[0]


def stages(wn, wp):
    return [(0.42, 0.84), (max(wn / 2, 0.42), max(wp / 2, 0.84)), (2 * wn, 2 * wp), (wn, wp)]


def driver_span(wn, wp):
    span = 0.2
    for sn, sp in stages(wn, wp):
        nf = fingers(sn, 2.0)[0]
        span += 2 * Mos.END + nf * 0.15 + (nf - 1) * Mos.MID + 1.0
    return span


def driver(x, wn=1, wp=2):
    # lsc_drv; returns the x of its in, outb and out lines and of its right edge
    lines = []
    for k, (sn, sp) in enumerate(stages(wn, wp)):
        width, line = inverter(x, sn, sp)
        lines.append(line)
        if k:
            via(line, MIDBAR + 0.15, "m1", "m2")
            box("m1", last, MIDBAR, line + 0.16, MIDBAR + 0.3)
        last = x + width - 0.03
        x += width + 1.0
    out = x - 0.3
    via(out, MIDBAR + 0.15, "m1", "m2")
    box("m1", last, MIDBAR, out + 0.16, MIDBAR + 0.3)
    return lines[0], lines[3], out, out + 0.5


def switch(x, wn, wp=0, body="b", length=0.15):
    # transmission gate from a (outer bars, line on the right) to b (middle bar, line on
    # the left); with wp = 0 an nmos from the vss rail to a, with wn = 0 a pmos from vdd
    if not wn:
        nfp, fp = fingers(wp, 4.0)
        p = Mos(x, YP, "p", fp, nfp, l=length, low=YP - MIDBAR - 0.3, high=NTAP + 0.06 - YP - fp)
        xa = x + p.width + 0.7
        box("m1", p.even_span[0], MIDBAR, xa + 0.16, MIDBAR + 0.3)
        via(xa, MIDBAR + 0.15, "m1", "m2")
        via(p.gate[0], p.gate[1], "m1", "m2")
        tap(x - 0.5, NTAP, xa + 0.2, "n")
        box("nwell", x - 0.7, WELL[0], xa + 0.5, WELL[1])
        return {"pg": p.gate[0], "pg_y": p.gate[1], "a": xa, "a_y": MIDBAR + 0.15}, xa + 0.3
    nfn, fn = fingers(wn, 2.0)
    if not wp:
        n = Mos(x, YN, "n", fn, nfn, l=length, low=YN - 0.36, high=MIDBAR - YN - fn)
        xa = x + n.width + 0.7
        box("m1", n.odd_span[0], MIDBAR, xa + 0.16, MIDBAR + 0.3)
        via(xa, MIDBAR + 0.15, "m1", "m2")
        via(n.gate[0], n.gate[1], "m1", "m2")
        return {"ng": n.gate[0], "ng_y": n.gate[1], "a": xa, "a_y": MIDBAR + 0.15}, xa + 0.3
    nfp, fp = fingers(wp, 4.0)
    n = Mos(x, YN, "n", fn, nfn, l=length, low=YN - 0.8, high=MIDBAR - YN - fn)
    p = Mos(x, YP, "p", fp, nfp, l=length, low=YP - MIDBAR - 0.3, high=TOPBAR - YP - fp, gate="right")
    right = x + max(n.width, p.width)
    xa, xb = right + 0.9, x - 0.9
    box("m1", n.even_span[0], YN - 1.1, xa + 0.16, YN - 0.8)
    box("m1", p.odd_span[0], TOPBAR, xa + 0.16, TOPBAR + 0.3)
    box("m1", xb - 0.16, MIDBAR, max(n.odd_span[1], p.even_span[1]), MIDBAR + 0.3)
    via(xa, YN - 0.95, "m1", "m2")
    via(xa, TOPBAR + 0.15, "m1", "m2")
    via(xb, MIDBAR + 0.15, "m1", "m2")
    via(n.gate[0], n.gate[1], "m1", "m2")
    via(p.gate[0], p.gate[1], "m1", "m2")
    line = xa if body == "a" else xb
    tap(min(xb, x - 0.3) - 0.2, NTAP, max(xa, right + 0.3) + 0.2, "n")
    via(line, NTAP + 0.205, "m1", "m2")
    box("nwell", min(xb, x - 0.5) - 0.4, WELL[0], max(xa, right) + 0.6, WELL[1])
    wire("m2", [(xa, YN - 0.95), (xa, TOPBAR + 0.15)])
    if body == "a":
        wire("m2", [(xa, TOPBAR + 0.15), (xa, NTAP + 0.205)])
    if body == "b":
        wire("m2", [(xb, MIDBAR + 0.15), (xb, NTAP + 0.205)])
    return {"ng": n.gate[0], "pg": p.gate[0], "a": xa, "b": xb,
            "ng_y": n.gate[1], "pg_y": p.gate[1]}, xa + 0.3


def mim(x, y, size, dummy=False):
    # bottom plate reached by a via2 row below the south edge. The top plate takes metal4 at
    # its centre only, because Magic counts metal4 over the plate as metal4 to metal3
    # capacitance (about 10 fF for a full 10.8 um plate), which capm shields in silicon.
    box("capm", x, y, x + size, y + size)
    box("m3", x - 0.14, y - 0.5, x + size + 0.14, y + size + 0.14)
    box("m2", x, y - 0.475, x + size, y - 0.145)
    cuts("via2", x + 0.3, y - 0.39, x + size - 0.3, y - 0.19, 0.2, 1.0)
    cx, cy = x + size / 2, y + size / 2
    if dummy:
        # plates shorted through via3 in the rim, so extraction drops the unit
        box("m4", x + 0.3, y - 0.5, x + size - 0.3, y + size - 0.3)
        cuts("via3", x + 0.8, y - 0.39, x + size - 0.8, y - 0.19, 0.2, 1.0)
        cuts("via3", cx - 1.2, cy - 1.2, cx + 1.2, cy + 1.2, 0.2, 0.6)
    else:
        square("m4", cx, cy, 3.0)
        cuts("via3", cx - 1.2, cy - 1.2, cx + 1.2, cy + 1.2, 0.2, 0.6)
    return cx, cy


TRACK = [12.9 + 0.8 * k for k in range(9)]
BUS = [20.6 + 1.2 * k for k in range(4)]
BELOW = [-1.2, -2.0, -2.8]


def band(net):
    # drivers and switches of one half with their channel and bus. Each driver slot is as
    # wide as the larger driver of the two halves, so the switches mirror.
    lines = {}
    x = 1.0
    drivers = [("px", "ph1n2", 1, 2), ("po", "ph2", 1, 2), ("d1", "ph1", *net["d1"]), ("d2", "ph2", 2, 4)]
    x_start = x
    for name, phase, wn, wp in drivers:
        lines[name] = driver(x, wn, wp)
        x += max(driver_span(wn, wp), driver_span(2, 4) if name == "d1" else 0) + 0.6
    vdd_end = x - 0.6
    x += 2.2
    for name, wn, wp, body, length in [("pv", 1, 2, "b", 0.15), ("xv", 1, 2, "b", 0.15), ("pop", 4, 8, "a", 0.15),
                                       ("ns", *net["ns"]), ("dr", *net["dr"])]:
        lines[name], right = switch(x, wn, wp, body, length)
        lines[name]["x"] = x
        x = right + 3.0
    x_end = x
    tap(x_start - 0.8, 0, x_end, "p")
    tap(x_start - 0.5, NTAP, vdd_end - 0.2, "n")
    box("nwell", x_start - 0.7, WELL[0], vdd_end, WELL[1])

    # channel above the row
    def up(x_line, y_from, track):
        wire("m2", [(x_line, y_from), (x_line, track)])
        via(x_line, track, "m2", "m3")

    def run(track, xs):
        wire("m3", [(min(xs), track), (max(xs), track)])

    for name, phase, wn, wp in drivers:
        up(lines[name][0], 5.0, BUS[["ph1n2", "ph1n", "ph1", "ph2"].index(phase)])
    plan = [("px", "pv", "xv", 1), ("po", "pop", None, 3), ("d1", "ns", None, 5), ("d2", "dr", None, 6)]
    for source, first, second, k in plan:
        x_in, x_outb, x_out, right = lines[source]
        gates = [lines[target] for target in (first, second) if target]
        for x_line, y_line, key in ((x_out, MIDBAR + 0.15, "ng"), (x_outb, 5.0, "pg")):
            users = [gate for gate in gates if key in gate]
            if not users:
                continue
            up(x_line, y_line, TRACK[k])
            for gate in users:
                up(gate[key], gate[key + "_y"], TRACK[k])
            run(TRACK[k], [x_line] + [gate[key] for gate in users])
            k += 1
    up(lines["ns"]["a"], lines["ns"]["a_y"], TRACK[8])
    up(lines["dr"]["a"], TOPBAR + 0.15, TRACK[8])
    run(TRACK[8], [lines["ns"]["a"], lines["dr"]["a"], net.get("reach", lines["dr"]["a"])])
    label("m3", lines["ns"]["a"] + 1.0, TRACK[8], net["out"])

    # P on the lowest track: its lines then cross no track of the mass or cmd drive,
    # whose timing differs between the halves
    up(lines["pv"]["a"], TOPBAR + 0.15, TRACK[0])
    up(lines["pop"]["a"], NTAP + 0.205, TRACK[0])
    run(TRACK[0], [lines["pv"]["a"], lines["pop"]["a"]])
    for k, phase in enumerate(["ph1n2", "ph1n", "ph1", "ph2"]):
        wire("m3", [(LEFT, BUS[k]), (x_end + 6.0, BUS[k])], 0.6)
        label("m3", x_end + 5.0, BUS[k], net[phase])

    # below the row: vcm, output and vref
    for name, k in [("pv", 0), ("xv", 0), ("pop", 1), ("dr", 2)]:
        wire("m2", [(lines[name]["b"], MIDBAR + 0.15), (lines[name]["b"], BELOW[k])])
        via(lines[name]["b"], BELOW[k], "m2", "m3")
    run(BELOW[0], [LEFT, VCM_RIGHT])
    run(BELOW[1], [OUT_X, lines["pop"]["b"]])
    run(BELOW[2], [lines["dr"]["b"], RIGHT])
    label("m3", RIGHT - 0.3, BELOW[2], net["far"])

    # vdd to a pull-up in the ns slot, on metal1 above the switch taps
    if "pg" in lines["ns"]:
        x_pull = lines["ns"]["x"]
        box("m1", vdd_end - 1.0, NTAP + 0.06, vdd_end - 0.7, 12.35)
        box("m1", vdd_end - 1.0, 12.05, x_pull - 0.15, 12.35)
        box("m1", x_pull - 0.45, NTAP + 0.06, x_pull - 0.15, 12.35)

    # rails out to the trunks
    box("m1", VSS_X - 0.2, 0.06, x_start, 0.35)
    via(VSS_X, 0.205, "m1", "m2")
    box("m1", VDD_X - 0.2, NTAP + 0.06, x_start, NTAP + 0.35)
    via(VDD_X, NTAP + 0.205, "m1", "m2")
    return lines


def array():
    # Ci units of one half, two rows of four in a ring of dummies, by (column, row)
    active = {(1, 1): "cb", (2, 1): "cc", (3, 1): "cc", (4, 1): "cc",
              (1, 2): "cc", (2, 2): "cc", (3, 2): "ca", (4, 2): "cc"}
    pad = {}
    for r in range(4):
        for c in range(6):
            pad[c, r] = mim(12.8 * c, YA + 12.8 * r, 10.8, dummy=(c, r) not in active)

    # vcm bottom plates, joined along each row and up both sides
    breaks = {0: [(10.8, 12.8)], 1: [(10.8, 25.6)], 2: [(36.4, 51.2)], 3: [(49.2, 51.2)]}
    for r in range(4):
        y = YA + 12.8 * r
        edges = [-1.15] + [v for gap in breaks[r] for v in gap] + [VCM_RIGHT + 0.15]
        for x0, x1 in zip(edges[0::2], edges[1::2]):
            box("m2", x0, y - 0.475, x1, y - 0.145)
    for x in (-1.0, VCM_RIGHT):
        wire("m2", [(x, YA - 0.31), (x, Y_ROW + BELOW[0])], 0.3)
        via(x, Y_ROW + BELOW[0], "m2", "m3")

    # Cb to the sense trunk, Ca bottom plate up to the xp stack
    box("m2", 11.65, YA + 12.8 - 0.475, 12.8, YA + 12.8 - 0.145)
    box("m2", 49.2, YA + 25.6 - 0.475, 50.35, YA + 25.6 - 0.145)
    wire("m2", [(50.2, YA + 25.6 - 0.31), (50.2, Y_ROW - 4.2)], 0.3)

    # top plates
    wire("m4", [pad[1, 2], pad[1, 1], pad[4, 1], pad[4, 2]], 0.6)
    wire("m4", [pad[1, 2], pad[2, 2]], 0.6)
    row_gap = YA + 12.8 * 2 + 11.3
    wire("m4", [pad[4, 2], (pad[4, 2][0], row_gap), (50.2, row_gap), (50.2, Y_ROW - 4.2)], 0.6)
    wire("m4", [pad[3, 2], (pad[3, 2][0], row_gap), (37.4, row_gap), (37.4, Y_ROW - 5.4)], 0.6)
    via(50.2, Y_ROW - 4.2, "m2", "m4")
    via(37.4, Y_ROW - 5.4, "m2", "m4")


def quad_half():
    # one row of the CCM quad: own side's plate left, other side's right, cmd on top.
    # cmd leaves through the gap between the plates and runs between quad and array, clear
    # of the sense pins on the centre line. The + half carries the same run as a stub, so
    # both sense nodes see it alike.
    left = mim(12.57, 1.0, 11.03)
    right = mim(25.6, 1.0, 11.03)
    wire("m4", [left, right, (right[0], 0)], 0.6)
    wire("m4", [(24.6, left[1]), (24.6, CMD_Y), (CMD_X, CMD_Y)], 0.6)


def tblock():
    # T switch of one half, lying along x: xptp1, xptp2, xnmp, xpmp, xntp2 upward from
    # the centre line, gates and middle node on the left, drains on the right
    global frame
    old = place(X0, 0, 90, True)
    devices = [(S1, "p", 20, 2, 0.5), (T2, "p", 20, 2, 0.9), (T2 + 3.34, "n", 1, 1, 19.9),
               (T2 + 4.94, "p", 2, 1, 18.9), (T2 + 7.24, "n", 10, 2, 10.9)]
    for s, kind, w, nf, high in devices:
        Mos(s, 0, kind, w, nf, high=high, pads="bottom")
    frame = old
    odd = [s + 0.73 for s, kind, w, nf, high in devices]
    pads = [s - 0.3 for s, kind, w, nf, high in devices]

    # the sense-side pmos sits alone in its well, inside an n-tap ring on vcm, so that no
    # output-side junction can inject into a well that holds the sense node
    ring(X0 - 1.45, S1 - 1.2, X0 + 21.4, S1 + 2.32, X0 - 0.7)
    box("m1", X0 + 21.3, S1 + 1.97, -0.84, S1 + 2.26)
    via(-1.0, S1 + 2.115, "m1", "m2")
    tap(X0 - 1.9, S1 + 2.9, X0 + 20.5, "p", metal=False)
    square("mcon", SPINE, S1 + 3.105, 0.17)

    # vcm wells and taps of the output side and the hold pmos
    box("nwell", X0 - 0.6, T2 - 0.3, X0 + 20.5, T2 + 2.64)
    tap(X0, T2 + 1.96, X0 + 20.0, "n")
    box("m1", X0 + 19.9, T2 + 2.02, X0 + 21.2, T2 + 2.31)
    box("nwell", X0 - 0.6, T2 + 4.54, X0 + 3.2, T2 + 6.69)
    tap(X0, T2 + 6.04, X0 + 2.5, "n")
    box("m1", X0 + 2.4, T2 + 6.1, X0 + 21.2, T2 + 6.39)
    tap(X0 - 0.5, T2 + 9.24, X0 + 10.5, "p")
    box("m1", SPINE - 0.15, T2 + 9.3, X0 - 0.4, T2 + 9.59)

    # middle node on the left, drains on the right
    box("m1", X0 - 1.2, S1 + 0.03, X0 - 0.9, T2 + 8.7)
    box("m1", X0 + 20.9, T2 + 2.02, X0 + 21.2, T2 + 6.39)
    via(X0 + 20.65, odd[0], "m1", "m2")
    wire("m2", [(X0 + 20.65, odd[0]), (11.8, odd[0])], 0.3)
    for k in (1, 4):
        box("m1", X0 + 21.2, odd[k] - 0.115, OUT_X + 0.16, odd[k] + 0.115)
        via(OUT_X, odd[k], "m1", "m2")
    wire("m2", [(OUT_X, odd[1]), (OUT_X, Y_ROW + BELOW[1])], 0.3)
    via(OUT_X, Y_ROW + BELOW[1], "m2", "m3")
    box("m1", X0 + 21.2, T2 + 4.59, -0.84, T2 + 4.89)
    via(-1.0, T2 + 4.74, "m1", "m2")
    wire("m2", [(-1.0, S1 + 2.115), (-1.0, YA)], 0.3)

    # gates: tcloseb near the centre line, tclose beyond
    for k in range(5):
        via(X0 - 0.385, pads[k], "m1", "m2")
    wire("m2", [(X0 - 0.385, 0), (X0 - 0.385, pads[2])])
    wire("m2", [(X0 - 0.985, 0), (X0 - 0.985, pads[4])])
    for k in (3, 4):
        wire("m2", [(X0 - 0.985, pads[k]), (X0 - 0.385, pads[k])])


def row_driver(x, wn, wp):
    lines = driver(x, wn, wp)
    tap(x - 0.8, 0, lines[3], "p")
    tap(x - 0.5, NTAP, lines[3] - 0.2, "n")
    box("nwell", x - 0.7, WELL[0], lines[3], WELL[1])
    return lines


def build():
    global frame
    # ns and dr slots: mass to vss and to vref in the + half, cmd to vdd and to cmdset in the - half.
    # The cmd devices are 0.25 um long, because at ff_hot a 0.15 um device leaks microamps into
    # the loop's output while its amplifier autozeroes.
    plus = {"d1": (1, 2), "ns": (4, 0, "", 0.15), "dr": (10, 20, "b", 0.15), "out": "mass", "far": "vref",
            "ph1n2": "ph1n2a", "ph1n": "ph1na", "ph1": "ph1a", "ph2": "ph2a", "o": "outn"}
    minus = {"d1": (2, 4), "ns": (0, 8, "", 0.25), "dr": (10, 20, "a", 0.25), "out": "cmd", "far": "cmdset",
             "ph1n2": "ph1n2b", "ph1n": "ph1nb", "ph1": "ph1b", "ph2": "ph2b", "o": "outp",
             "reach": CMD_X}
    for flip, net in ((False, plus), (True, minus)):
        old = place(flip=flip)
        inner = place(0, Y_ROW)
        lines = band(net)
        frame = inner
        array()
        quad_half()
        tblock()

        # pp and xp from the switches down to the array stacks
        pp, xp = lines["pv"]["a"], lines["xv"]["a"]
        wire("m2", [(pp, Y_ROW + YN - 0.95), (pp, Y_ROW - 5.4), (37.4, Y_ROW - 5.4)], 0.3)
        wire("m2", [(xp, Y_ROW + YN - 0.95), (xp, Y_ROW - 4.2), (50.2, Y_ROW - 4.2)], 0.3)

        # sense trunk from Cb down to the quad
        wire("m2", [(11.8, 0.69), (11.8, YA + 12.8 - 0.31)], 0.3)
        box("m2", 11.65, 0.525, 12.57, 0.855)
        label("m2", OUT_X, 30.0, net["o"])

        # vcm shield outside each sense pin
        wire("m2", [(36.4, SHIELD_Y), (RIGHT, SHIELD_Y)], 0.3)
        wire("m2", [(VCM_RIGHT, SHIELD_Y), (VCM_RIGHT, YA - 0.31)], 0.3)
        frame = old

    # sense pins on the right edge, from the via rows of the quad's right-hand plates
    for y, name in ((PIN_Y, "inn"), (-PIN_Y, "inp")):
        wire("m2", [(36.4, y), (RIGHT, y)], 0.33)
        label("m2", RIGHT - 0.3, y, name)

    # CCM crossing: inp on metal2, inn dips to metal1
    box("m2", 23.6, 0.525, 24.75, 0.855)
    wire("m2", [(24.6, 0.69), (24.6, -0.69)], 0.3)
    box("m2", 24.45, -0.855, 25.6, -0.525)
    box("m2", 23.6, -0.855, 24.26, -0.525)
    box("m2", 24.94, 0.525, 25.6, 0.855)
    via(24.1, -0.69, "m1", "m2")
    via(25.1, 0.69, "m1", "m2")
    wire("m1", [(24.1, -0.69), (24.1, 0.69), (25.1, 0.69)], 0.23)

    # cmd down the right edge to the - half's drive
    wire("m4", [(CMD_X, -CMD_Y), (CMD_X, -Y_ROW - TRACK[8])], 0.6)
    via(CMD_X, -Y_ROW - TRACK[8], "m3", "m4")

    # T switch driver on the centre line
    old = place(0, -6.05)
    x_in, x_outb, x_out, right = row_driver(XDT, 8, 16)
    box("m1", VSS_X - 0.2, 0.06, SPINE + 0.15, 0.35)
    via(VSS_X, 0.205, "m1", "m2")
    box("m1", VDD_X - 0.2, NTAP + 0.06, XDT, NTAP + 0.35)
    via(VDD_X, NTAP + 0.205, "m1", "m2")
    frame = old
    wire("m2", [(x_out, -6.05 + MIDBAR + 0.15), (x_out, -0.6)])
    via(x_out, -0.6, "m2", "m3")
    via(x_outb, 0.6, "m2", "m3")
    wire("m3", [(x_out, -0.6), (X0 - 0.985, -0.6)])
    wire("m3", [(x_outb, 0.6), (X0 - 0.385, 0.6)])
    via(X0 - 0.985, -0.6, "m2", "m3")
    via(X0 - 0.385, 0.6, "m2", "m3")
    wire("m2", [(x_in, 0), (x_in, Y_ROW + BUS[1])])
    via(x_in, Y_ROW + BUS[1], "m2", "m3")

    # centre substrate tap and the T switches' vss spine
    tap(X0 - 1.9, -0.205, X0 + 20.5, "p")
    wire("m1", [(SPINE, -T2 - 9.445), (SPINE, T2 + 9.445)], 0.3)

    # trunks
    for x, y0, y1 in ((VSS_X, -Y_ROW - 0.205, Y_ROW + 0.205), (VDD_X, -Y_ROW - NTAP - 0.205, Y_ROW + NTAP + 0.205)):
        wire("m2", [(x, y0), (x, y1)], 0.4)
    y = Y_ROW + BELOW[0]
    wire("m2", [(VCM_X, -y), (VCM_X, y)], 0.4)
    via(VCM_X, y, "m2", "m3")
    via(VCM_X, -y, "m2", "m3")
    label("m2", VSS_X, 20.0, "vss")
    label("m2", VDD_X, 20.0, "vdd")
    label("m2", VCM_X, 20.0, "vcm")


if __name__ == "__main__":
    build()
    layout.write(sys.argv[1])

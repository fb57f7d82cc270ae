"""The whole receive channel as one strip of a column's pitch (cells/rx_channel.spice): the six
drawn leaves placed as GDS subcells from the PMUT's end (in, at the bottom) to the ADC's end (out,
at the top), and joined by straight wires placed here by hand on met3 to met5.

    y  ^   buf                      out pin on the top edge
       |   tgc                      code pins on the left edge, beside the tgc's decoder
       |   lna_core | bias
       |   lna_in (turned over)
       |   tr_switch (turned over)  tx pin on the left edge above it; in and vref on the bottom edge
       +------------------------> x   (at most 195 um)

vss is a met5 rail and vdd a met4 rail along the strip's left edge, each leaf's own left-edge
rail joining them through a via stack in the margin; the bias block's rails continue the LNA
core's, lna_in's vss rises to the bias block's and the T/R switch's to lna_in's. Leaf ports are
found by their labels in each leaf's GDS; every via stack into a leaf is checked against that
leaf's metal, so that a wire lands on its own pin and on nothing else. Coordinates are integers
in nm.
"""

import pathlib
import sys

import gdstk

from draw import VIA_PAD, Layout, nm

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

METAL = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LEVEL = {68: 1, 69: 2, 70: 3, 71: 4, 72: 5}
PITCH_MAX = 195000          # one wavelength at 7.58 MHz in water: a column's pitch

# met5 and via4: 0.8 um cut, met4 0.19 um and met5 0.31 um round it; met5 1.6 um wide and apart
VIA4 = 800
M4_PAD = 1200
M5_W = 1600
SPACE = {1: 140, 2: 140, 3: 300, 4: 300, 5: 1600}


class Leaf:
    """A drawn leaf: its GDS cell, placed with its lower left corner at (x, y); its port shapes
    and its metal, in the strip's coordinates."""

    def __init__(self, name, mirror=False):
        self.mirror = mirror
        library = gdstk.read_gds(str(GDS / f"{name}.gds"), unit=1e-6)
        tops = [cell for cell in library.top_level() if cell.name == name]
        if not tops:
            sys.exit(f"layout/rx_channel.py: no top cell {name} in build/gds/{name}.gds")
        self.name, self.cell, self.library = name, tops[0], library
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (nm(x0), nm(y0), nm(x1), nm(y1))
        self.width, self.height = self.box[2] - self.box[0], self.box[3] - self.box[1]
        self.x = self.y = 0
        self.metal = {level: [] for level in LEVEL.values()}
        for polygon in self.cell.get_polygons(depth=None):
            if polygon.layer in LEVEL and polygon.datatype == 20:
                (a, b), (c, d) = polygon.bounding_box()
                self.metal[LEVEL[polygon.layer]].append((nm(a), nm(b), nm(c), nm(d)))
        self.ports = {}
        for text in self.cell.labels:
            if text.texttype != 16 or text.layer not in LEVEL:
                continue
            level = LEVEL[text.layer]
            px, py = nm(text.origin[0]), nm(text.origin[1])
            shapes = [r for r in self.metal[level] if r[0] <= px <= r[2] and r[1] <= py <= r[3]]
            if not shapes:
                sys.exit(f"layout/rx_channel.py: {name}'s port {text.text} has no metal under its label")
            self.ports.setdefault(text.text, []).append((level, px, py, shapes))

    def place(self, x, y):
        """lower left corner of the leaf's bounding box at (x, y); a mirrored leaf is turned
        over about its vertical axis"""
        self.x = x + self.box[2] if self.mirror else x - self.box[0]
        self.y = y - self.box[1]

    def point(self, u, v):
        """a point of the leaf in the strip's coordinates"""
        return (self.x - u if self.mirror else self.x + u), self.y + v

    def rect(self, r):
        (a, b), (c, d) = self.point(r[0], r[1]), self.point(r[2], r[3])
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def reference(self):
        if self.mirror:
            return gdstk.Reference(self.cell, (self.x / 1000, self.y / 1000), rotation=3.141592653589793,
                                   x_reflection=True)
        return gdstk.Reference(self.cell, (self.x / 1000, self.y / 1000))

    @property
    def left(self):
        return self.rect(self.box)[0]

    @property
    def right(self):
        return self.rect(self.box)[2]

    @property
    def bottom(self):
        return self.y + self.box[1]

    @property
    def top(self):
        return self.y + self.box[3]

    def port(self, name):
        """level and label point of a port, in the strip's coordinates"""
        if name not in self.ports:
            sys.exit(f"layout/rx_channel.py: {self.name} has no port {name}")
        level, px, py, _ = self.ports[name][0]
        return (level, *self.point(px, py))

    def pin_shapes(self, name):
        level, _, _, shapes = self.ports[name][0]
        return level, [self.rect(r) for r in shapes]

    def clashes(self, level, rect, own=()):
        """the leaf's pieces of metal on a level within its spacing of rect, other than own"""
        a, b, c, d = rect
        s = SPACE[level]
        found = []
        for r in self.metal.get(level, []):
            r = self.rect(r)
            if r in own:
                continue
            if r[0] < c + s and r[2] > a - s and r[1] < d + s and r[3] > b - s:
                found.append(r)
        return found


class Strip:
    def __init__(self, leaves):
        self.lay = Layout("rx_channel")
        self.leaves = leaves

    def check(self, net, level, rect, own=()):
        """a piece of the strip's metal on a level must keep clear of every leaf's metal, except
        the pin it lands on (own)"""
        for leaf in self.leaves.values():
            found = leaf.clashes(level, rect, own)
            if found:
                sys.exit(f"layout/rx_channel.py: {net} on met{level} at {rect} comes within "
                         f"{SPACE[level]} nm of {leaf.name}'s metal at {found[0]}")

    def stack(self, net, x, y, lo, hi, own=()):
        """via stack from met lo to met hi at (x, y), every pad checked"""
        for level in range(lo, hi):
            if level < 4:
                self.lay.via(x, y, level, level + 1)
            else:
                self.lay.box("via4", x, y, VIA4)
                self.lay.box("met4", x, y, M4_PAD)
                self.lay.box("met5", x, y, M5_W)
        pads = {**VIA_PAD, 5: M5_W}
        if hi == 5:
            pads[4] = M4_PAD
        for level in range(lo + 1, hi + 1):
            h = pads[level] // 2
            self.check(net, level, (x - h, y - h, x + h, y + h), own)

    def wire(self, net, level, points, width, own=()):
        """straight segments through the points on one metal, each checked"""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if (x0, y0) == (x1, y1):
                continue
            self.lay.wire(f"met{level}", x0, y0, x1, y1, width)
            h = width // 2
            self.check(net, level, (min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h), own)

    def land(self, net, leaf, port, x=None, y=None, hi=5):
        """a via stack from a leaf's pin up to met hi, at a point on the pin (default: its label)"""
        level, px, py = leaf.port(port)
        x, y = (px if x is None else x), (py if y is None else y)
        _, shapes = leaf.pin_shapes(port)
        if not any(a <= x <= c and b <= y <= d for a, b, c, d in shapes):
            sys.exit(f"layout/rx_channel.py: ({x}, {y}) is not on {leaf.name}'s pin {port}")
        self.stack(net, x, y, level, hi, own=shapes)
        return x, y


# placement, nm: the leaves' left edges in from the rails; 2 um between rows
MARGIN = 6500
ROW_GAP = 2000
COLUMN_GAP = 3000
TR_GAP = 8500       # between the T/R switch and lna_in: tx, hold, por and in_lv cross here
# supply rails in the margin: vss on met5, vdd on met4, each leaf's rail joining them by a stub
VSS_X, VSS_W = 1100, 1800
VDD_X, VDD_W = 4400, 2000
TRACK_W = 500       # met4 signal wires
M5_TRACK = 1600     # met5 signal wires


def build():
    leaves = {"tr_switch": Leaf("tr_switch", mirror=True), "lna_in": Leaf("lna_in", mirror=True),
              "lna_core": Leaf("lna_core"), "bias": Leaf("bias"), "tgc": Leaf("tgc"), "buf": Leaf("buf")}
    trs, lin, core, bias, tgc, buf = (leaves[n] for n in ("tr_switch", "lna_in", "lna_core", "bias", "tgc", "buf"))
    # the T/R switch and lna_in turned over, so that in_lv joins them at the strip's right and their
    # vdd rails face the margin
    trs.place(MARGIN, 0)
    lin.place(MARGIN, trs.top + TR_GAP)
    y_core = lin.top + ROW_GAP
    core.place(MARGIN, y_core)
    bias.place(core.right + COLUMN_GAP, y_core)
    tgc.place(MARGIN, max(core.top, bias.top) + ROW_GAP)
    buf.place(MARGIN, tgc.top + ROW_GAP)
    strip = Strip(leaves)
    lay = strip.lay
    for leaf in leaves.values():
        lay.cell.add(leaf.reference())
    top = buf.top
    width = max(leaf.right for leaf in leaves.values())
    if width > PITCH_MAX:
        sys.exit(f"layout/rx_channel.py: the strip is {width / 1000} um wide, more than a column's {PITCH_MAX / 1000}")

    # ---- supplies --------------------------------------------------------------------------
    lay.rect("met5", VSS_X - VSS_W // 2, 0, VSS_X + VSS_W // 2, top)
    lay.rect("met4", VDD_X - VDD_W // 2, 0, VDD_X + VDD_W // 2, top)
    lay.label("met5", "vss", VSS_X, top // 2, port=True)
    lay.label("met4", "vdd", VDD_X, top // 2, port=True)

    def stub(net, leaf, y, width=410):
        """a met1 stub from the leaf's left edge rail at height y to the net's rail in the margin"""
        x_rail, hi = (VSS_X, 5) if net == "vss" else (VDD_X, 4)
        y = y // 10 * 10
        lay.rect("met1", x_rail - 160, y - width // 2, leaf.left + 410, y + width - width // 2)
        strip.stack(net, x_rail, y, 1, hi)

    lin_vdd = lin.pin_shapes("vdd")[1][0]
    stub("vdd", lin, (lin_vdd[1] + lin_vdd[3]) // 2, 600)
    trs_vdd = trs.pin_shapes("vdd")[1][0]
    stub("vdd", trs, (trs_vdd[1] + trs_vdd[3]) // 2, 600)
    for net in ("vss", "vdd"):
        shape = core.pin_shapes(net)[1][0]
        stub(net, core, (shape[1] + shape[3]) // 2)
        shape = tgc.pin_shapes(net)[1][0]
        stub(net, tgc, (shape[1] + shape[3]) // 2)
        shape = buf.pin_shapes(net)[1][0]
        stub(net, buf, (shape[1] + shape[3]) // 2)
    # the bias block's rails continue the lna core's right-edge rails across the gap
    for net in ("vss", "vdd"):
        shape = bias.pin_shapes(net)[1][0]
        lay.rect("met1", core.right - 410, shape[1], shape[0] + 410, shape[3])
    # lna_in's vss rail (its right edge, turned over) rises to the bias block's vss rail
    shape = lin.pin_shapes("vss")[1][0]
    rail = bias.pin_shapes("vss")[1][0]
    lay.rect("met1", shape[0], shape[3] - 410, shape[2], rail[3])
    # the T/R switch's vss rail (its right edge) rises into the gap, runs along it 0.6 um below
    # lna_in and rises into lna_in's rail, wherever the two rails stand
    trs_vss = trs.pin_shapes("vss")[1][0]
    y_run = lin.bottom - 1200
    links = [(trs_vss[0], trs_vss[3] - 410, trs_vss[2], y_run + 600),
             (min(shape[0], trs_vss[0]), y_run, max(shape[2], trs_vss[2]), y_run + 600),
             (shape[0], y_run, shape[2], shape[1] + 410)]
    for link in links:
        # lna_in's substrate tap along its bottom edge joins its vss rail there
        tap = [r for r in lin.clashes(1, link) if r[1] < lin.bottom + 1000 and r[2] >= shape[0]]
        strip.check("vss", 1, link, own=[trs_vss, shape] + tap)
        lay.rect("met1", *link)

    # ---- in, inn and lna_out: short, at the left, away from the code lines ------------------
    # in: the switch's met3 sheet, which reaches the bottom edge
    _, shapes = trs.pin_shapes("in")
    a, b, c, d = shapes[0]
    lay.label("met3", "in", (a + c) // 2, 600, port=True)

    # in_lv: the switch's bar at its top edge across the gap to lna_in's pin, above the runs of tx,
    # hold and por, whose met3 rises from the switch's pads would meet it where the switch is the
    # wider and in_lv runs left over them
    _, bar_lv = trs.pin_shapes("in_lv")
    _, pin_lv = lin.pin_shapes("in_lv")
    _, x_lv, _ = trs.port("in_lv")
    _, x_lin, y_lin = lin.port("in_lv")
    y_lv = trs.top + 7000
    strip.wire("in_lv", 3, [(x_lv, bar_lv[0][3] - 500), (x_lv, y_lv), (x_lin, y_lv), (x_lin, y_lin)], TRACK_W,
               own=bar_lv + pin_lv)

    # inn: lna_in's top-plate bar up to the core's inn, on met4 over the core's lower half
    _, x_inn, _ = core.port("inn")
    inn_pad = [r for r in (core.rect(r) for r in core.metal[4]) if r[0] <= x_inn <= r[2]]
    y_pad = max(r[1] for r in inn_pad) + 250
    _, bar = lin.pin_shapes("inn")
    strip.wire("inn", 4, [(x_inn, bar[0][1] + 300), (x_inn, y_pad)], TRACK_W, own=bar + inn_pad)

    # lna_out: the core's out (met3, left edge) to the tgc's in (met2), on met4
    _, shapes = core.pin_shapes("out")
    out_core = shapes[0]
    x0 = (out_core[0] + out_core[2]) // 2
    y0 = out_core[3] - 500
    level, xi, yi = tgc.port("in")
    x_lo = xi + 2500
    strip.stack("lna_out", x0, y0, 3, 4, own=shapes)
    strip.wire("lna_out", 4, [(x0, y0), (x_lo, y0), (x_lo, yi)], TRACK_W)
    strip.land("lna_out", tgc, "in", x=x_lo, y=yi, hi=4)
    lay.label("met4", "lna_out", x_lo, (y0 + yi) // 2)

    # tgc_out: the tgc's out (met3, left edge) up to the buffer's in (met2), on met4
    _, shapes = tgc.pin_shapes("out")
    out_tgc = shapes[0]
    x1 = (out_tgc[0] + out_tgc[2]) // 2
    y1 = out_tgc[3] - 500
    _, xb, yb = buf.port("in")
    strip.stack("tgc_out", x1, y1, 3, 4, own=shapes)
    strip.wire("tgc_out", 4, [(x1, y1), (x1, yb)], TRACK_W)
    strip.land("tgc_out", buf, "in", x=x1, y=yb, hi=4)
    pin = buf.pin_shapes("in")[1][0]
    lay.rect("met2", x1 - VIA_PAD[2] // 2, yb - VIA_PAD[2] // 2, pin[2], yb + VIA_PAD[2] // 2)    # no notch at the pin's end
    lay.label("met4", "tgc_out", x1, (y1 + yb) // 2)

    # out: the buffer's out (met2) to the strip's top edge on met3
    _, xo, yo = buf.port("out")
    strip.land("out", buf, "out", hi=3)
    lay.rect("met3", xo - 250, yo, xo + 250, top)
    lay.label("met3", "out", xo, top - 300, port=True)

    # code pins: the tgc's code lines (met3) carried to the strip's left edge
    for name in ("code0", "code1", "code2"):
        _, shapes = tgc.pin_shapes(name)
        a, b, c, d = shapes[0]
        lay.rect("met3", 0, b, a + 500, d)
        lay.label("met3", name, 300, (b + d) // 2, port=True)

    # ---- vref, tx, por and hold; bias lines from the bias block -----------------------------
    # vref: from the bottom edge on met5, over the switch and lna_in, to the core and the tgc
    _, xvc, yvc = core.port("vref")
    _, xvt, yvt = tgc.port("vref")
    x_up = xvc + 5000
    strip.wire("vref", 5, [(x_up, 0), (x_up, yvt), (xvt, yvt)], M5_TRACK)
    strip.land("vref", core, "vref", x=x_up, hi=5)
    strip.land("vref", tgc, "vref", hi=5)
    lay.label("met5", "vref", x_up, 800, port=True)

    # tx: the switch's pad up into the gap and left to the strip's left edge on met3
    _, xt, yt = trs.port("tx")
    _, pad_tx = trs.pin_shapes("tx")
    y_tx = trs.top + 1200
    strip.wire("tx", 3, [(xt, yt), (xt, y_tx), (0, y_tx)], TRACK_W, own=pad_tx)
    lay.label("met3", "tx", 300, y_tx, port=True)

    # hold: the switch's pad up into the gap, left on met4, and up on met5 to the core's reset pin
    _, xh, yh = trs.port("hold")
    _, pad_hold = trs.pin_shapes("hold")
    _, xpc, ypc = core.port("por")
    y_hold = trs.top + 3000
    strip.wire("hold", 3, [(xh, yh), (xh, y_hold)], TRACK_W, own=pad_hold)
    strip.stack("hold", xh, y_hold, 3, 4)
    strip.wire("hold", 4, [(xh, y_hold), (xpc, y_hold)], TRACK_W)
    strip.stack("hold", xpc, y_hold, 4, 5)
    strip.wire("hold", 5, [(xpc, y_hold), (xpc, ypc)], M5_TRACK)
    strip.land("hold", core, "por", hi=5)
    lay.label("met4", "hold", (xh + xpc) // 2, y_hold)

    # por: the bias block's pin straight down on met5, right of lna_in and clear of ib_lna's line
    # along the bias block's lower edge, then left in the gap to the switch's pad
    _, xp, yp = bias.port("por")
    _, xs, ys = trs.port("por")
    _, pad_por = trs.pin_shapes("por")
    y_por = trs.top + 5500
    strip.land("por", bias, "por", hi=5)
    strip.wire("por", 5, [(xp, yp), (xp, y_por)], M5_TRACK)
    strip.stack("por", xp, y_por, 4, 5)
    strip.wire("por", 4, [(xp, y_por), (xs, y_por)], TRACK_W)
    strip.stack("por", xs, y_por, 3, 4)
    strip.wire("por", 3, [(xs, ys), (xs, y_por)], TRACK_W, own=pad_por)
    lay.label("met4", "por", (xp + xs) // 2, y_por)

    # ib_lna: left along the bias block's lower edge, up the gap to the core's ib (met3)
    _, xa, ya = bias.port("ib_lna")
    _, shapes = core.pin_shapes("ib")
    x_ib = (shapes[0][0] + shapes[0][2]) // 2
    y_ib = shapes[0][1] + 5000
    strip.land("ib_lna", bias, "ib_lna", hi=5)
    strip.wire("ib_lna", 5, [(xa, ya), (x_ib, ya), (x_ib, y_ib)], M5_TRACK)
    strip.land("ib_lna", core, "ib", x=x_ib, y=y_ib, hi=5)
    lay.label("met5", "ib_lna", x_ib, (ya + y_ib) // 2)

    # ib_tgc and ib_buf: up the strip's right side on met5, then left to their pins (met1)
    for net, pin, leaf in (("ib_tgc", "ib_tgc", tgc), ("ib_buf", "ib_buf", buf)):
        _, xs, ys = bias.port(pin)
        _, shapes = leaf.pin_shapes("ib")
        a, b, c, d = shapes[0]
        x_end, y_end = c - 1500, (b + d) // 2
        strip.land(net, bias, pin, hi=5)
        strip.wire(net, 5, [(xs, ys), (xs, y_end), (x_end, y_end)], M5_TRACK)
        strip.land(net, leaf, "ib", x=x_end, y=y_end, hi=5)
        lay.label("met5", net, xs, (ys + y_end) // 2)
    return lay, width, top


def main():
    lay, width, height = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(lay.cell, *lay.cell.dependencies(True))
    library.write_gds(GDS / "rx_channel.gds")
    print(f"layout/rx_channel.py: strip {width / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main()

import pathlib
import re
import sys

import gdstk

# sizes as in cells/lna_core.spice: total w (um), l (um), fingers
RFB_L = 20
SIZE = {
    "XM1": (120, 0.5, 12), "XM2": (120, 0.5, 12), "XM3": (168, 1, 21),
    "XM4": (320, 2, 32), "XM5": (320, 2, 32), "XM6": (90, 0.35, 9), "XM7": (90, 0.35, 9),
    "XM8": (10, 0.5, 2), "XM9": (10, 0.5, 2), "XM10": (5, 1, 1), "XM11": (5, 1, 1),
    "XM12": (10, 2, 1), "XM13": (20, 2, 2), "XM14": (6, 1, 1), "XM15": (0.6, 2, 1),
    "XM16": (1.8, 0.5, 1), "XM17": (10, 2, 1), "XM18": (0.6, 2, 1), "XM19": (0.42, RFB_L, 1),
    "XM20": (1, 0.15, 1), "XM21": (0.42, 0.15, 1), "XM22": (0.42, 0.5, 1),
}
CF_SIDE = 12.4

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

# rules in nm
SD = 290        # source/drain strip: 170 contact, 60 to the gate each side
GAP = 340       # diffusion to gate bar: 130 end cap plus 210 poly space
BAR = 350
ENDCAP = 130
TAP = 410       # tap strip: contact plus 120 each side
TRACK = 600


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value):
    return value // 5 * 5


def check_schematic():
    # the table above must say what the schematic says
    text = (ROOT / "cells" / "lna_core.spice").read_text()
    wrong = []
    for name, (w, l, nf) in SIZE.items():
        match = re.search(rf"^{name} .* w=(\S+) l=(\S+)(?: nf=(\d+))?", text, re.M)
        if not match:
            wrong.append(f"{name} missing")
            continue
        given = (float(match.group(1)), float(match.group(2)), int(match.group(3) or 1))
        if given != (float(w), float(l), nf):
            wrong.append(f"{name} schematic {given} table {(w, l, nf)}")
    match = re.search(r"^XC1 .* w=(\S+) l=(\S+)", text, re.M)
    if not match or float(match.group(1)) != CF_SIDE or float(match.group(2)) != CF_SIDE:
        wrong.append("XC1 size")
    if wrong:
        sys.exit("layout/lna_core.py: sizes differ from cells/lna_core.spice: " + "; ".join(wrong))


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=kind))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def label(self, metal, text, x, y, port=False):
        number = LAYER[metal][0]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=16 if port else 5))
        if port:
            self.cell.add(gdstk.rectangle(((x - 100) / 1000, (y - 100) / 1000), ((x + 100) / 1000, (y + 100) / 1000),
                                          layer=number, datatype=16))

    # vertical or horizontal wire on a metal, width w, between two points
    def wire(self, metal, x0, y0, x1, y1, width=300):
        h = width // 2
        if x0 == x1:
            self.rect(metal, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
        elif y0 == y1:
            self.rect(metal, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
        else:
            raise ValueError("wires run straight")

    # via stack from metal lo to metal hi (1..4), with landing pads
    def via(self, x, y, lo, hi):
        pad = {1: 320, 2: 320, 3: 500, 4: 500}
        for level in range(lo, hi):
            size = 150 if level == 1 else 200
            self.box(f"via{level}", x, y, size)
            below = pad[level] if level != 2 else 370
            above = pad[level + 1] if level + 1 != 2 else 370
            self.box(f"met{level}", x, y, below)
            self.box(f"met{level + 1}", x, y, above)


def contacts(length, size, pitch, margin):
    # count and first offset of a centred contact column in a span
    count = max(1, (length - 2 * margin - size) // pitch + 1)
    span = (count - 1) * pitch + size
    return count, snap((length - span) // 2)


class Mos:
    """gates over one diffusion; u runs along the row, v across it"""

    def __init__(self, lay, x, y, kind, w, l, nets, top=(), bottom=(), vertical=False, implant=True):
        self.lay, self.x, self.y, self.w = lay, x, y, w
        self.kind, self.nets, self.vertical = kind, nets, vertical
        self.n = len(nets) - 1
        self.ls = list(l) if isinstance(l, (list, tuple)) else [l] * self.n
        self.length = sum(self.ls) + (self.n + 1) * SD
        self.top, self.bottom = set(top), set(bottom)
        self.strip = {}
        self.draw(implant)

    def xy(self, u, v):
        return (self.x + v, self.y + u) if self.vertical else (self.x + u, self.y + v)

    def rect(self, layer, u0, v0, u1, v1):
        x0, y0 = self.xy(u0, v0)
        x1, y1 = self.xy(u1, v1)
        self.lay.rect(layer, x0, y0, x1, y1)

    def gate_u(self, i):
        return (i + 1) * SD + sum(self.ls[:i])

    def strip_u(self, j):
        return j * SD + sum(self.ls[:j]) + SD // 2

    def draw(self, implant):
        w, length = self.w, self.length
        self.rect("diff", 0, 0, length, w)
        if implant:
            self.rect("nsdm" if self.kind[0] == "n" else "psdm", -125, -125, length + 125, w + 125)
            if "lvt" in self.kind:
                self.rect("lvtn", -180, -180, length + 180, w + 180)
        for i in range(self.n):
            u0 = self.gate_u(i)
            v0 = -(GAP + BAR) if i in self.bottom else -ENDCAP
            v1 = w + GAP + BAR if i in self.top else w + ENDCAP
            self.rect("poly", u0, v0, u0 + self.ls[i], v1)
        count, first = contacts(w, 170, 340, 60)
        column = (count - 1) * 340 + 170
        mcount = max(1, (column - 170) // 360 + 1)
        mspan = (mcount - 1) * 360 + 170
        mfirst = first + snap((column - mspan) // 2)
        for j in range(self.n + 1):
            u = self.strip_u(j)
            for k in range(count):
                self.rect("licon", u - 85, first + k * 340, u + 85, first + k * 340 + 170)
            lo, hi = first - 80, first + column + 80
            if hi - lo < 350:
                lo, hi = (lo + hi) // 2 - 175, (lo + hi) // 2 + 175
            self.rect("li", u - 85, lo, u + 85, hi)
            for k in range(mcount):
                self.rect("mcon", u - 85, mfirst + k * 360, u + 85, mfirst + k * 360 + 170)
            lo, hi = mfirst - 60, mfirst + mspan + 60
            if hi - lo < 370:
                lo, hi = (lo + hi) // 2 - 185, (lo + hi) // 2 + 185
            self.rect("met1", u - 130, lo, u + 130, hi)
            self.strip[j] = (lo, hi)

    def at(self, j, v=None):
        # global point on strip j, at v or at its middle
        lo, hi = self.strip[j]
        return self.xy(self.strip_u(j), (lo + hi) // 2 if v is None else v)

    def extend(self, j, v):
        # lengthen strip j to reach v, beyond the diffusion if need be
        lo, hi = self.strip[j]
        u = self.strip_u(j)
        self.rect("met1", u - 130, min(lo, v - 160), u + 130, max(hi, v + 160))

    def bar(self, gates, side, tie=()):
        """poly bar joining the gates on side top or bottom; returns its met1 strap (u0, u1, v)"""
        u0 = min(self.gate_u(i) for i in gates)
        u1 = max(self.gate_u(i) + self.ls[i] for i in gates)
        if u1 - u0 < 450:
            mid = (u0 + u1) // 2
            u0, u1 = mid - 225, mid + 225
        v0 = self.w + GAP if side == "top" else -(GAP + BAR)
        vc = v0 + BAR // 2
        self.rect("poly", u0, v0, u1, v0 + BAR)
        count, first = contacts(u1 - u0, 170, 340, 80)
        cu0 = u0 + first
        cu1 = cu0 + (count - 1) * 340 + 170
        for k in range(count):
            self.rect("licon", cu0 + k * 340, vc - 85, cu0 + k * 340 + 170, vc + 85)
        self.rect("npc", cu0 - 100, vc - 185, cu1 + 100, vc + 185)
        lu0, lu1 = cu0 - 80, cu1 + 80
        self.rect("li", lu0, vc - 115, lu1, vc + 115)
        mcount, mfirst = contacts(lu1 - lu0, 170, 360, 0)
        mu0 = lu0 + mfirst
        mu1 = mu0 + (mcount - 1) * 360 + 170
        for k in range(mcount):
            self.rect("mcon", mu0 + k * 360, vc - 85, mu0 + k * 360 + 170, vc + 85)
        su0, su1 = mu0 - 60, mu1 + 60
        if su1 - su0 < 350:
            su0, su1 = (su0 + su1) // 2 - 175, (su0 + su1) // 2 + 175
        for j in tie:
            u = self.strip_u(j)
            self.extend(j, vc)
            su0, su1 = min(su0, u - 130), max(su1, u + 130)
        self.rect("met1", su0, vc - 145, su1, vc + 145)
        return su0, su1, vc

    def strap(self, bar, u_to):
        # lengthen a strap along the row to u_to
        su0, su1, vc = bar
        self.rect("met1", min(su0, u_to - 160), vc - 145, max(su1, u_to + 160), vc + 145)

    def track(self, net, v):
        """via every strip of the net up to met2 at v; returns their x"""
        xs = []
        for j, name in enumerate(self.nets):
            if name != net:
                continue
            lo, hi = self.strip[j]
            if not lo + 160 <= v <= hi - 160:
                self.extend(j, v)
            x, y = self.at(j, v)
            self.lay.via(x, y, 1, 2)
            xs.append(x)
        return xs


def tap_strip(lay, x0, y0, x1, y1, kind):
    lay.rect("tap", x0, y0, x1, y1)
    lay.rect("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    lay.rect("li", x0, y0, x1, y1)
    lay.rect("met1", x0, y0, x1, y1)
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    for layer, pitch in (("licon", 340), ("mcon", 360)):
        count, first = contacts(length, 170, pitch, 120)
        for k in range(count):
            a = first + k * pitch
            if horizontal:
                lay.rect(layer, x0 + a, y0 + 120, x0 + a + 170, y0 + 290)
            else:
                lay.rect(layer, x0 + 120, y0 + a, x0 + 290, y0 + a + 170)


def ring(lay, x0, y0, x1, y1, kind):
    tap_strip(lay, x0, y0, x1, y0 + TAP, kind)
    tap_strip(lay, x0, y1 - TAP, x1, y1, kind)
    tap_strip(lay, x0, y0 + TAP, x0 + TAP, y1 - TAP, kind)
    tap_strip(lay, x1 - TAP, y0 + TAP, x1, y1 - TAP, kind)


def abba(count):
    # common-centroid order of 2 * count units
    return ["A" if k % 4 in (0, 3) else "B" for k in range(2 * count)]


def alternate(first, second, nf):
    return [first if j % 2 == 0 else second for j in range(nf + 1)]


def fingers(name):
    w, l, nf = SIZE[name]
    return nm(w) // nf, nm(l), nf


def span(lay, metal, xs, y, width=TRACK):
    lay.rect(metal, min(xs) - 160, y - width // 2, max(xs) + 160, y + width // 2)


def build():
    check_schematic()
    lay = Layout("lna_core")
    via = lay.via

    right = 63910                   # outer right edge of both rings
    x_trunk = 1100                  # out, the full height at the left
    x_hub = 18450                   # inn between the pair, the mim and the feedback devices
    x_xb, x_nb, x_vcn, x_vcp, x_ib = 54500, 56000, 57500, 59000, 61500
    x_por, x_porb = 9300, 10145

    w1, l1, nf1 = fingers("XM1")
    w3, l3, nf3 = fingers("XM3")
    w8, l8, nf8 = fingers("XM8")
    w10, l10, _ = fingers("XM10")

    # nmos region, bottom up: cascodes and mirror, tap, tail, pair
    y3 = 2600
    h3 = max(w8, w10)
    t23 = y3 + h3 + 1000
    y2 = t23 + TAP + 1000
    y1 = y2 + w3 + 690 + 1500 + 690
    p_top = y1 + w1 + 690 + 1500 + TAP
    ring(lay, 0, 0, right, p_top, "p")
    tap_strip(lay, TAP, t23, right - TAP, t23 + TAP, "p")
    lay.label("met1", "vss", 205, 2000, port=True)

    # nmos cascodes as single-finger islands A B B A, then the mirror pair
    x = x0 = 33000
    islands = []
    for side in abba(nf8):
        nets = ["sa", "out"] if side == "A" else ["sb", "xb"]
        islands.append(Mos(lay, x, y3, "nlvt", w8, l8, nets, bottom={0}, implant=False))
        x += islands[-1].length + 300
    mirror = Mos(lay, x, y3, "nlvt", w10, l10, ["sa", "vss", "sb"], bottom={0, 1}, implant=False)
    x1 = mirror.x + mirror.length
    lay.rect("nsdm", x0 - 125, y3 - 125, x1 + 125, y3 + h3 + 125)
    lay.rect("lvtn", x0 - 180, y3 - 180, x1 + 180, y3 + h3 + 180)
    mirror.extend(1, t23 + 200 - y3)
    vcn_y = y3 - 515
    ends = []
    for m in islands:
        su0, su1, _ = m.bar([0], "bottom")
        ends += [m.x + su0, m.x + su1]
    lay.rect("met1", min(ends), vcn_y - 145, max(ends), vcn_y + 145)
    mirror.strap(mirror.bar([0, 1], "bottom"), x_xb - mirror.x)
    via(x_xb, vcn_y, 1, 3)
    via(min(ends) + 160, vcn_y, 1, 2)
    lay.wire("met2", min(ends) + 160, 1160, min(ends) + 160, vcn_y)
    lay.wire("met2", min(ends) + 160, 1160, x_vcn, 1160)
    via(x_vcn, 1160, 2, 3)
    for net, v in (("out", 700), ("sa", 1900), ("sb", 3100), ("xb", 4300)):
        xs = []
        for m in islands + [mirror]:
            if net in m.nets:
                xs += m.track(net, v)
        y = y3 + v
        if net == "out":
            xs.append(x_trunk)
            via(x_trunk, y, 2, 3)
        if net == "xb":
            xs.append(x_xb)
            via(x_xb, y, 2, 3)
        span(lay, "met2", xs, y)
        if net in ("sa", "sb"):
            lay.label("met2", net, xs[0], y)

    # tail, sources down to the tap
    tail = Mos(lay, 26065, y2, "nlvt", w3, l3, alternate("vss", "tail", nf3), top=range(nf3))
    for j, net in enumerate(tail.nets):
        if net == "vss":
            tail.extend(j, t23 + 200 - y2)
    nb_bar = tail.bar(range(nf3), "top")
    tail.strap(nb_bar, x_nb - tail.x)
    nb_y = y2 + nb_bar[2]
    via(x_nb, nb_y, 1, 3)
    tail_xs = tail.track("tail", 4000)

    # input pair: dummy, A A B B B B A A ..., dummy; one orientation, common centroid
    px = 29340
    nets, gates = ["tail", "tail"], ["dummy"]
    for side in abba(nf1 // 2):
        nets += ["fa" if side == "A" else "fb", "tail"]
        gates += [side, side]
    nets.append("tail")
    gates.append("dummy")
    a_gates = [i for i, g in enumerate(gates) if g == "A"]
    b_gates = [i for i, g in enumerate(gates) if g == "B"]
    last = len(gates) - 1
    pair = Mos(lay, px, y1, "nlvt", w1, l1, nets, top=a_gates, bottom=b_gates + [0, last])
    inn_bar = pair.bar(a_gates, "top")
    vref_bar = pair.bar(b_gates, "bottom")
    # dummies: gate and both sides on tail, so they are one net and drop out
    pair.bar([0], "bottom", tie=[0])
    pair.bar([last], "bottom", tie=[last + 1])
    pair_v = {"tail": 1500, "fa": 5000, "fb": 8500}
    x_tail = (30500, 38000, 46000, 49500)
    x_fa, x_fb = (32000, 42000), (34000, 44000)
    reach = {"tail": x_tail, "fa": x_fa, "fb": x_fb}
    for net, v in pair_v.items():
        span(lay, "met2", pair.track(net, v) + list(reach[net]), y1 + v)
    span(lay, "met2", tail_xs + list(x_tail), y2 + 4000)
    for x in x_tail:
        lay.wire("met3", x, y1 + pair_v["tail"], x, y2 + 4000, 500)
        via(x, y1 + pair_v["tail"], 2, 3)
        via(x, y2 + 4000, 2, 3)
    lay.label("met2", "tail", x_tail[0], y2 + 4000)
    lay.label("met1", "vref", px + (vref_bar[0] + vref_bar[1]) // 2, y1 + vref_bar[2], port=True)
    inn_y = y1 + inn_bar[2]
    pair.strap(inn_bar, -600)
    via(px - 400, inn_y, 1, 2)
    lay.wire("met2", x_hub, inn_y, px - 400, inn_y)
    via(x_hub, inn_y, 2, 3)
    lay.label("met2", "inn", px - 1500, inn_y, port=True)

    # feedback capacitor: top plate (capm, via3, met4) on inn, bottom plate (met3) on out
    side = nm(CF_SIDE)
    cx0, cy0 = 4000, 16000
    cx1, cy1 = cx0 + side, cy0 + side
    lay.rect("capm", cx0, cy0, cx1, cy1)
    lay.rect("met3", cx0 - 140, cy0 - 140, cx1 + 140, cy1 + 140)
    lay.rect("met3", x_trunk, cy0 + 5000, cx0 - 140, cy0 + 6000)
    # the top plate is reached by two met4 stripes joined off the plate: met4 over the bottom
    # plate only adds inn-to-out capacitance in the extraction, which the capm shields in silicon
    count, first = contacts(side, 200, 400, 200)
    hub_y = cy1 + 800
    for i in (1, 3):
        x = cx0 + snap(side * i // 4)
        lay.rect("met4", x - 250, cy0 + first - 150, x + 250, hub_y + 300)
        for k in range(count):
            lay.box("via3", x, cy0 + first + k * 400 + 100, 200)
    lay.rect("met4", cx0 + snap(side // 4) - 250, hub_y - 300, x_hub + 250, hub_y + 300)
    via(x_hub, hub_y, 3, 4)

    # reset inverter, nmos half at the top left of the nmos region
    w21, l21, _ = fingers("XM21")
    inv_n = Mos(lay, 10000, p_top - 1790, "n", w21, l21, ["porb", "vss"], bottom={0})
    inv_n.extend(1, 1790 - 205)
    bar = inv_n.bar([0], "bottom")
    inv_n.strap(bar, x_por - inv_n.x)
    por_y0 = inv_n.y + bar[2]
    via(x_por, por_y0, 1, 3)
    porb_y0 = inv_n.at(0)[1]
    via(x_porb, porb_y0, 1, 3)

    # bias sinks at the right of the nmos region, sources to the ring
    w14, l14, nf14 = fingers("XM14")
    diode_nb = Mos(lay, 60200, y2, "nlvt", w14, l14, alternate("nb", "vss", nf14), bottom=range(nf14))
    diode_nb.bar(range(nf14), "bottom", tie=[0])
    w15, l15, nf15 = fingers("XM15")
    sink_vcp = Mos(lay, 60200, 22000, "nlvt", w15, l15, alternate("vcp", "vss", nf15), top=range(nf15))
    bar15 = sink_vcp.bar(range(nf15), "top")
    sink_vcp.strap(bar15, -500)
    y = sink_vcp.y + bar15[2]
    via(59860, y, 1, 2)
    lay.wire("met2", x_vcn, y, 59860, y)
    via(x_vcn, y, 2, 3)
    w18, l18, nf18 = fingers("XM18")
    diode_vcn = Mos(lay, 60200, 26000, "nlvt", w18, l18, alternate("vcn", "vss", nf18), top=range(nf18))
    diode_vcn.bar(range(nf18), "top", tie=[0])
    for m, net, target, side in ((diode_nb, "nb", x_nb, 1), (sink_vcp, "vcp", x_vcp, -1),
                                 (diode_vcn, "vcn", x_vcn, -1)):
        v = min(m.w // 2, 3000)
        y = m.y + v
        span(lay, "met2", m.track(net, v) + [target], y, 300)
        via(target, y, 2, 3)
        # sources leave on the side away from the gate bar, to the ring
        v = m.w + 600 if side > 0 else -600
        xs = [m.at(j)[0] for j, name in enumerate(m.nets) if name == "vss"]
        for j, name in enumerate(m.nets):
            if name == "vss":
                m.extend(j, v)
        lay.wire("met1", min(xs), m.y + v, right - 205, m.y + v, 320)

    # pmos region in one n-well, bottom up: cascodes and bias, then four rows of folding sources
    n_bottom = p_top + 500
    n_ring0 = n_bottom + 180
    yc = n_ring0 + TAP + 1500 + 690
    w6, l6, nf6 = fingers("XM6")
    w16, l16, nf16 = fingers("XM16")
    w12, l12, _ = fingers("XM12")
    w13, l13, _ = fingers("XM13")
    w17, l17, nf17 = fingers("XM17")
    assert (w12, l12) == (w13, l13)
    hc = max(w6, w12, w17)
    assert hc >= 7600
    x = xc0 = 20000
    cascodes = []
    for side in abba(nf6):
        nets = ["fa", "out"] if side == "A" else ["fb", "xb"]
        cascodes.append(Mos(lay, x, yc, "plvt", w6, l6, nets, bottom={0}, implant=False))
        x += cascodes[-1].length + 300
    diode_vcp = Mos(lay, x, yc, "plvt", w16, l16, alternate("vcp", "vdd", nf16), bottom=range(nf16),
                    implant=False)
    xc1 = x + diode_vcp.length
    lay.rect("psdm", xc0 - 125, yc - 125, xc1 + 125, yc + hc + 125)
    lay.rect("lvtn", xc0 - 180, yc - 180, xc1 + 180, yc + hc + 180)
    mirror_p = Mos(lay, xc1 + 1000, yc, "p", w12, l12, ["ib", "vdd", "nb", "vdd"], bottom={0, 1, 2})
    vcn_src = Mos(lay, mirror_p.x + mirror_p.length + 1000, yc, "p", w17, l17, alternate("vdd", "vcn", nf17),
                  bottom=range(nf17))
    t_c = yc + hc + 1000
    vcp_y = yc - 515
    ends = []
    for m in cascodes:
        su0, su1, _ = m.bar([0], "bottom")
        ends += [m.x + su0, m.x + su1]
    su0, su1, _ = diode_vcp.bar(range(nf16), "bottom", tie=[0])
    ends += [diode_vcp.x + su0, diode_vcp.x + su1]
    lay.rect("met1", min(ends), vcp_y - 145, max(ends), vcp_y + 145)
    ib_bar = mirror_p.bar([0, 1, 2], "bottom", tie=[0])
    vcn_src.bar(range(nf17), "bottom")
    lay.rect("met1", mirror_p.x + ib_bar[0], vcp_y - 145, x_ib + 160, vcp_y + 145)
    via(x_ib, vcp_y, 1, 3)
    for m in (diode_vcp, mirror_p, vcn_src):
        for j, net in enumerate(m.nets):
            if net == "vdd":
                m.extend(j, t_c + 200 - yc)
    c_v = {"fa": 1000, "fb": 2000, "out": 3000, "xb": 4000, "vcp": 5000, "nb": 6000, "vcn": 7000}
    target = {"out": [x_trunk], "fa": list(x_fa) + [xc0], "fb": list(x_fb) + [xc1],
              "xb": [x_xb], "vcp": [x_vcp], "nb": [x_nb], "vcn": [x_vcn]}
    for net, v in c_v.items():
        xs = []
        for m in cascodes + [diode_vcp, mirror_p, vcn_src]:
            if net in m.nets:
                xs += m.track(net, v)
        span(lay, "met2", xs + target[net], yc + v)
        for x in target[net]:
            if net not in ("fa", "fb") or x in x_fa + x_fb:
                via(x, yc + v, 2, 3)
    lay.wire("met3", x_xb, vcn_y, x_xb, yc + c_v["xb"], 500)
    lay.wire("met3", x_nb, diode_nb.y + 3000, x_nb, yc + c_v["nb"], 500)
    lay.wire("met3", x_vcn, 1160, x_vcn, yc + c_v["vcn"], 500)
    lay.wire("met3", x_vcp, sink_vcp.y + min(w15 // 2, 3000), x_vcp, yc + c_v["vcp"], 500)
    for net, x in (("xb", x_xb), ("nb", x_nb), ("vcn", x_vcn), ("vcp", x_vcp)):
        lay.label("met3", net, x, yc - 1200)

    # folding sources: four rows of A A B B B B A A ..., a dummy at each end tied to vdd
    w4, l4, nf4 = fingers("XM4")
    rows = 4
    y = t_c
    fold = []
    for r in range(rows):
        tap_strip(lay, 18800, y, right - TAP, y + TAP, "n")
        yr = y + TAP + 1000 + 690
        nets = ["vdd", "vdd"]
        for side in abba(nf4 // rows // 2):
            nets += ["fa" if side == "A" else "fb", "vdd"]
        nets.append("vdd")
        n = len(nets) - 1
        row = Mos(lay, 19000, yr, "p", w4, l4, nets, top={0, n - 1}, bottom=range(1, n - 1))
        ib_row = row.bar(range(1, n - 1), "bottom")
        row.strap(ib_row, x_ib - row.x)
        via(x_ib, yr + ib_row[2], 1, 3)
        row.bar([0], "top", tie=[0])
        row.bar([n - 1], "top", tie=[n])
        for j, net in enumerate(nets):
            if net == "vdd":
                row.extend(j, w4 + 1000 + 200)
        span(lay, "met2", row.track("fa", 3000) + list(x_fa), yr + 3000)
        span(lay, "met2", row.track("fb", 7000) + list(x_fb), yr + 7000)
        fold.append(row)
        y = yr + w4 + 1000
    n_top = y + TAP
    ring(lay, 0, n_ring0, right, n_top, "n")
    lay.rect("nwell", -180, n_bottom, right + 180, n_top + 180)
    lay.label("met1", "vdd", 205, n_ring0 + 3000, port=True)
    lay.wire("met3", x_ib, vcp_y, x_ib, fold[-1].y + ib_row[2], 500)
    lay.label("met3", "ib", x_ib, vcp_y + 1500, port=True)

    # fa and fb: pair drains to cascode sources to folding sources
    for xa, xb in zip(x_fa, x_fb):
        lay.wire("met3", xa, y1 + pair_v["fa"], xa, fold[-1].y + 3000, 500)
        lay.wire("met3", xb, y1 + pair_v["fb"], xb, fold[-1].y + 7000, 500)
        via(xa, y1 + pair_v["fa"], 2, 3)
        via(xb, y1 + pair_v["fb"], 2, 3)
        for row in fold:
            via(xa, row.y + 3000, 2, 3)
            via(xb, row.y + 7000, 2, 3)
    lay.label("met3", "fa", x_fa[0], y1 + pair_v["fa"] + 1500)
    lay.label("met3", "fb", x_fb[0], y1 + pair_v["fb"] + 1500)

    # reset switch and rfb in one vertical diffusion: out, switch, inn, rfb, out
    w19, l19, _ = fingers("XM19")
    w22, l22, _ = fingers("XM22")
    assert w19 == w22
    feedback = Mos(lay, 15000, n_ring0 + TAP + 1200, "plvt", w19, [l22, l19], ["out", "inn", "out"],
                   bottom={0}, top={1}, vertical=True)
    fx = feedback.x + w19 // 2
    out_low = feedback.at(0)[1]
    via(fx, out_low, 1, 2)
    lay.wire("met2", x_trunk, out_low, fx, out_low)
    via(x_trunk, out_low, 2, 3)
    inn_y2 = feedback.at(1)[1]
    via(fx, inn_y2, 1, 2)
    lay.wire("met2", fx, inn_y2, x_hub, inn_y2)
    via(x_hub, inn_y2, 2, 3)
    lay.wire("met3", x_hub, hub_y, x_hub, inn_y2, 500)
    out_high = feedback.at(2)[1]
    via(fx, out_high, 1, 2)
    lay.wire("met2", x_trunk, out_high, fx, out_high)
    via(x_trunk, out_high, 2, 3)
    lay.wire("met3", x_trunk, y3 + 700, x_trunk, out_high, 1000)
    lay.label("met3", "out", x_trunk, y3 + 2000, port=True)
    # rfb gate to vss: a met3 drop to the nmos ring
    su0, su1, vc = feedback.bar([1], "top")
    gx, gy = feedback.xy(su0 + 300, vc)
    via(gx, gy, 1, 3)
    lay.wire("met3", gx, p_top - 205, gx, gy, 500)
    via(gx, p_top - 205, 1, 3)
    # switch gate: its strap grows up to meet porb
    su0, su1, vc = feedback.bar([0], "bottom")
    porb_y1 = feedback.y + su1 + 500
    feedback.strap((su0, su1, vc), su1 + 660)
    gx = feedback.xy(0, vc)[0]
    via(gx, porb_y1, 1, 3)

    # reset inverter, pmos half
    w20, l20, _ = fingers("XM20")
    inv_p = Mos(lay, 10000, porb_y1 - w20 // 2, "p", w20, l20, ["porb", "vdd"], top={0})
    inv_p.extend(1, n_ring0 + 205 - inv_p.y)
    bar = inv_p.bar([0], "top")
    inv_p.strap(bar, x_por - inv_p.x)
    por_y1 = inv_p.y + bar[2]
    via(x_por, por_y1, 1, 3)
    via(x_porb, inv_p.at(0)[1], 1, 3)
    lay.wire("met3", x_por, por_y0, x_por, por_y1, 500)
    lay.wire("met3", x_porb, porb_y0, x_porb, porb_y1, 500)
    lay.wire("met3", x_porb, porb_y1, gx, porb_y1, 500)
    lay.label("met3", "por", x_por, por_y0 + 1500, port=True)
    lay.label("met3", "porb", x_porb, porb_y0 + 1500)
    return lay


def main():
    out = ROOT / "build" / "gds" / "lna_core.gds"
    lay = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(lay.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()

"""Drawing primitives for the gdstk layout scripts: the kit's layers and rules, multi-finger MOS
rows, taps and contacts. Coordinates are integers in nm."""

import math
import re
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "dnwell": (64, 18),
}
# the top metal and its cut, which only the strip's wires use
LAYER.update({"via4": (71, 44), "met5": (72, 20)})
# the thick-oxide (5 V gate, 10.5 V drain) marker over mv devices
LAYER.update({"hvi": (75, 20)})
# the vertical pnp's marker: Magic reads n-well under it as the pnp's base
LAYER.update({"pnpid": (82, 44)})

# rules in nm
SD = 290        # source/drain strip: 170 contact, 60 to the gate each side
GAP = 340       # diffusion to gate bar: 130 end cap plus 210 poly space
BAR = 350
ENDCAP = 130
TAP = 410       # tap strip: contact plus 120 each side
TRACK = 600
VIA_PAD = {1: 320, 2: 370, 3: 500, 4: 500}     # square landing pad of a via stack on each metal


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value):
    return value // 5 * 5


def finger_sizes(sizes, name, snapped=False):
    """one finger's width and length in nm, and the finger count, of a device in a script's size
    table: name -> (total w in um, l in um, fingers)"""
    w, l, nf = sizes[name]
    width = nm(w) // nf
    return (snap(width) if snapped else width), nm(l), nf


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
        for level in range(lo, hi):
            size = 150 if level == 1 else 200
            self.box(f"via{level}", x, y, size)
            self.box(f"met{level}", x, y, VIA_PAD[level])
            self.box(f"met{level + 1}", x, y, VIA_PAD[level + 1])


def contacts(length, size, pitch, margin):
    # count and first offset of a centred contact column in a span
    count = max(1, (length - 2 * margin - size) // pitch + 1)
    span = (count - 1) * pitch + size
    return count, snap((length - span) // 2)


class Mos:
    """gates over one diffusion; u runs along the row, v across it; with li_only the strips stay
    on li and meet met1 only where land puts a contact"""

    def __init__(self, lay, x, y, kind, w, l, nets, top=(), bottom=(), vertical=False, implant=True, sd=SD,
                 li_only=False, gap=GAP):
        self.lay, self.x, self.y, self.w, self.sd, self.li_only, self.gap = lay, x, y, w, sd, li_only, gap
        self.kind, self.nets, self.vertical = kind, nets, vertical
        self.n = len(nets) - 1
        self.ls = list(l) if isinstance(l, (list, tuple)) else [l] * self.n
        self.length = sum(self.ls) + (self.n + 1) * sd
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
        return (i + 1) * self.sd + sum(self.ls[:i])

    def strip_u(self, j):
        return j * self.sd + sum(self.ls[:j]) + self.sd // 2

    def draw(self, implant):
        w, length = self.w, self.length
        self.rect("diff", 0, 0, length, w)
        if implant:
            self.rect("nsdm" if self.kind[0] == "n" else "psdm", -125, -125, length + 125, w + 125)
            if "lvt" in self.kind:
                self.rect("lvtn", -180, -180, length + 180, w + 180)
        for i in range(self.n):
            u0 = self.gate_u(i)
            v0 = -(self.gap + BAR) if i in self.bottom else -ENDCAP
            v1 = w + self.gap + BAR if i in self.top else w + ENDCAP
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
            if self.li_only:
                self.strip[j] = (lo, hi)
                continue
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
        if self.li_only:
            self.rect("li", u - 85, min(lo, v - 85), u + 85, max(hi, v + 85))
        else:
            self.rect("met1", u - 130, min(lo, v - 160), u + 130, max(hi, v + 160))

    def land(self, j, v):
        # contact from an li strip up to a met1 pad at v
        self.extend(j, v)
        u = self.strip_u(j)
        self.rect("mcon", u - 85, v - 85, u + 85, v + 85)
        self.rect("met1", u - 160, v - 160, u + 160, v + 160)

    def bar(self, gates, side, tie=()):
        """poly bar joining the gates on side top or bottom; returns its met1 strap (u0, u1, v)"""
        u0 = min(self.gate_u(i) for i in gates)
        u1 = max(self.gate_u(i) + self.ls[i] for i in gates)
        if u1 - u0 < 450:
            mid = (u0 + u1) // 2
            u0, u1 = mid - 225, mid + 225
        v0 = self.w + self.gap if side == "top" else -(self.gap + BAR)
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
            if self.li_only:
                self.rect("li", min(lu0, u - 85), vc - 115, max(lu1, u + 85), vc + 115)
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
            if self.li_only:
                self.land(j, v)
            elif not lo + 160 <= v <= hi - 160:
                self.extend(j, v)
            x, y = self.at(j, v)
            self.lay.via(x, y, 1, 2)
            xs.append(x)
        return xs


def assign_tracks(spans, gap=1000):
    """{net: track} for nets that each span (lo, hi) along a channel: in order of their left
    ends, each to the lowest track free there, gap clear of the last span on it"""
    free, track = [], {}
    for net in sorted(spans, key=lambda n: spans[n]):
        lo, hi = spans[net]
        k = next((k for k, end in enumerate(free) if end + gap < lo), len(free))
        free[k:k + 1] = [hi]
        track[net] = k
    return track


class Strips:
    """places along one diffusion of gates (length l) between strips (sd wide), from its left end,
    and its gates grouped by net where neighbours share one; for self.gates, self.l and self.sd"""

    def strip_u(self, j):
        return j * (self.sd + self.l) + self.sd // 2

    def gate_mid(self, i):
        return (i + 1) * self.sd + i * self.l + self.l // 2

    def groups(self):
        out = []
        for i, net in enumerate(self.gates):
            if out and out[-1][1] == net:
                out[-1][0].append(i)
            else:
                out.append(([i], net))
        return out


class Resistor:
    """res_high_po unit, body along y centred on (x, y): poly heads with slotted contacts, met1 on
    each head; rpm and psdm are drawn once over the array by array_implants"""

    HEAD = 2080     # head beyond the body: 2.16 um of contact region less the 80 nm polyres overlap

    def __init__(self, lay, x, y, w, l):
        self.lay, self.x, self.y, self.w, self.l = lay, x, y, w, l
        h, e = w // 2, l // 2 + self.HEAD
        lay.rect("poly", x - h, y - e, x + h, y + e)
        lay.rect("polyres", x - h, y - l // 2, x + h, y + l // 2)
        lay.rect("npc", x - h - 95, y - e - 95, x + h + 95, y + e + 95)
        count = (w - 2 * 285 - 190) // 710 + 1
        first = snap((w - (count - 1) * 710 - 190) // 2)
        mcount, mfirst = contacts(w - 160, 170, 360, 0)
        for sign in (1, -1):
            b0, b1 = sorted((y + sign * (l // 2), y + sign * (l // 2 + 2000)))
            for k in range(count):
                lay.rect("licon", x - h + first + k * 710, b0, x - h + first + k * 710 + 190, b1)
            c0, c1 = sorted((y + sign * (l // 2 - 80), y + sign * e))
            lay.rect("li", x - h, c0, x + h, c1)
            for row in range(6):
                v = y + sign * (l // 2 + 10 + row * 360)
                for k in range(mcount):
                    u = x - h + 80 + mfirst + k * 360
                    lay.rect("mcon", u, v, u + 170, v + sign * 170)
            m0, m1 = sorted((y + sign * (l // 2 - 25), y + sign * (l // 2 + 2020)))
            lay.rect("met1", x - h + 20, m0, x + h - 20, m1)
        self.ends = {"bottom": (x, y - l // 2 - 1000), "top": (x, y + l // 2 + 1000)}


def resistor_across(lay, x, y, w, l):
    """res_high_po unit as Resistor draws it, turned a quarter so that its body runs along x,
    centred on (x, y); returns the middle of its left and right heads' met1"""
    scratch = Layout("scratch")
    Resistor(scratch, 0, 0, w, l)
    for shape in scratch.cell.polygons:
        shape.rotate(math.pi / 2)
        shape.translate(x / 1000, y / 1000)
        lay.cell.add(shape)
    return (x - l // 2 - 1000, y), (x + l // 2 + 1000, y)

def array_implants(lay, x0, y0, x1, y1):
    # p+ implant and the resistor marker over the poly of a resistor array
    lay.rect("psdm", x0 - 110, y0 - 110, x1 + 110, y1 + 110)
    lay.rect("rpm", x0 - 200, y0 - 200, x1 + 200, y1 + 200)


def mim(lay, x0, y0, side, reach):
    """cap_mim_m3_1 of side x side from (x0, y0): bottom plate met3 (the caller may widen it),
    top plate through via3 to two met4 stripes that rise to y = reach; returns the stripes' x"""
    x1, y1 = x0 + side, y0 + side
    lay.rect("capm", x0, y0, x1, y1)
    lay.rect("met3", x0 - 140, y0 - 140, x1 + 140, y1 + 140)
    count, first = contacts(side, 200, 400, 200)
    xs = []
    for i in (1, 3):
        x = x0 + snap(side * i // 4)
        lay.rect("met4", x - 250, y0 + first - 150, x + 250, reach)
        for k in range(count):
            lay.box("via3", x, y0 + first + k * 400 + 100, 200)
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


def vpnp(lay, x, y, side):
    """vertical pnp (pnp_05v5) from the lower left corner (x, y) of its collector ring: a p+
    emitter of side x side with a grid of contacts up to met1, 0.4 um inside an n+ base tap ring,
    which its n-well (the base) encloses by 0.2 um under the pnp marker, and a p+ collector tap
    ring 0.3 um outside the well (the kit's reference cell: 0.345, 0.18 and 0.13 um). Returns the
    emitter's centre, the base ring's and the collector ring's outer boxes; the rings' nets are the
    caller's"""
    base = TAP + 300 + 200                  # collector ring, well space, well round the base ring
    size = side + 2 * (base + TAP + 400)
    ring(lay, x, y, x + size, y + size, "p")
    lay.rect("nwell", x + TAP + 300, y + TAP + 300, x + size - TAP - 300, y + size - TAP - 300)
    lay.rect("pnpid", x, y, x + size, y + size)
    ring(lay, x + base, y + base, x + size - base, y + size - base, "n")
    e0 = base + TAP + 400
    x0, y0 = x + e0, y + e0
    lay.rect("diff", x0, y0, x0 + side, y0 + side)
    lay.rect("psdm", x0 - 125, y0 - 125, x0 + side + 125, y0 + side + 125)
    lay.rect("li", x0, y0, x0 + side, y0 + side)
    lay.rect("met1", x0, y0, x0 + side, y0 + side)
    for layer, pitch in (("licon", 340), ("mcon", 360)):
        count, first = contacts(side, 170, pitch, 60)
        for i in range(count):
            for j in range(count):
                a, b = x0 + first + i * pitch, y0 + first + j * pitch
                lay.rect(layer, a, b, a + 170, b + 170)
    centre = (x0 + side // 2, y0 + side // 2)
    return centre, (x + base, y + base, x + size - base, y + size - base), (x, y, x + size, y + size)


def abba(count):
    # common-centroid order of 2 * count units
    return ["A" if k % 4 in (0, 3) else "B" for k in range(2 * count)]


def centroid(count, a, b, common):
    """strip nets and gate roles of a common-centroid pair of 2 count fingers a side, sharing the
    net common, with a dummy gate at each end"""
    nets, roles = [common, common], ["dummy"]
    for side in abba(count):
        nets += [a if side == "A" else b, common]
        roles += [side, side]
    return nets + [common], roles + ["dummy"]


def alternate(first, second, nf):
    return [first if j % 2 == 0 else second for j in range(nf + 1)]


def span(lay, metal, xs, y, width=TRACK):
    lay.rect(metal, min(xs) - 160, y - width // 2, max(xs) + 160, y + width // 2)


def check_sizes(script, schematic, sizes):
    """Exit when a script's size table differs from its schematic: name -> (w, l, fingers)."""
    text = schematic.read_text()
    wrong = []
    for name, (w, l, nf) in sizes.items():
        match = re.search(rf"^{name} .* w=(\S+) l=(\S+)(?: nf=(\d+))?", text, re.M)
        if not match:
            wrong.append(f"{name} missing")
            continue
        given = (float(match.group(1)), float(match.group(2)), int(match.group(3) or 1))
        if given != (float(w), float(l), nf):
            wrong.append(f"{name} schematic {given} table {(w, l, nf)}")
    if wrong:
        sys.exit(f"{script}: sizes differ from {schematic.name}: " + "; ".join(wrong))


def check_mim(script, schematic, name, count, side):
    """Exit when the schematic does not hold count MIM capacitors whose names start with name,
    each side x side um, as the script draws them."""
    found = re.findall(rf"^{name}\S* .* sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", schematic.read_text(), re.M)
    if len(found) != count or any(float(w) != side or float(l) != side for w, l in found):
        sys.exit(f"{script}: sizes differ from {schematic.name}: {count} x {name} of {side} um")


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)

import pathlib
import re
import sys

from draw import (TAP, Layout, Mos, Resistor, Strips, alternate, array_implants, assign_tracks, check_mim,
                  check_sizes, finger_sizes, mim, nm, ring, span, tap_strip, write)

# sizes as in cells/tr_switch.spice: total w (um), l (um), fingers
SIZE = {
    "XMtr": (80, 0.5, 8), "XMsh": (6, 0.15, 2),
    "XMr1": (2, 0.15, 1), "XMr2": (2, 0.15, 1),
    "XMt1": (1, 0.15, 1), "XMt2": (0.5, 0.15, 1), "XMp1": (1, 0.15, 1), "XMp2": (0.5, 0.15, 1),
    "XMd1": (2, 0.15, 1), "XMd2": (0.42, 4, 1), "XMd3": (2, 0.5, 1),
    "XMs1": (1, 0.15, 1), "XMs2": (1, 0.15, 1), "XMs3": (1, 0.15, 1),
    "XMs4": (1.5, 0.15, 1), "XMs5": (1.5, 0.15, 1), "XMs6": (1.5, 0.15, 1),
    "XMs7": (1, 0.15, 1), "XMs8": (0.5, 0.15, 1),
    "XMe1": (2, 0.15, 1), "XMe2": (0.42, 4, 1), "XMe3": (2, 0.5, 1),
    "XMh1": (1, 0.15, 1), "XMh2": (1, 0.15, 1), "XMh3": (1, 0.15, 1),
    "XMh4": (1.5, 0.15, 1), "XMh5": (1.5, 0.15, 1), "XMh6": (1.5, 0.15, 1),
    "XMi1": (1, 0.15, 1), "XMi2": (0.5, 0.15, 1), "XMb": (2, 0.15, 1),
}
# res_high_po strings: name prefix -> (units, w, l in um)
STRING = {"XRr": (4, 0.35, 25), "XRd": (4, 0.35, 20.6), "XRe": (2, 0.35, 26.5)}
# MIM squares (um): reservoir, ring timer, gap timer
MIM = {"XCr": 40, "XCd": 40, "XCe": 20}

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "tr_switch.spice"

SMALL_SD = 1600     # strips of the logic devices: strips and gates 0.875 um apart, so that the other row's
                    # drops fit between them
# the detectors' drains (db, eb) swing on 0.3 uA, so that every fF there adds 3 ns to a timer:
# their strips as narrow as the drops allow
DET_SD = 800        # XMd3, XMe3 (l 0.5 um): strip and gate 0.65 um apart
SOURCE_SD = 400     # XMd2, XMe2 (l 4 um)
CLEAR = 430         # between two met2 drops: a via pad's half, a drop's half and 0.14 um
PITCH = 800         # channel tracks, met3 0.4 um wide: 0.3 um between a via pad and the next track
X_TRUNK = 2400      # in_lv on met3, from Mtr up to the top edge
X_ROW = 18500       # left end of both logic rows, right of Mtr's hvi; rx and the exits to the top pins
                    # run between them
R_PITCH = 1200      # resistor units: npc 0.27 um apart and room for a met2 drop beside each
RAIL = 1200


def check_schematic():
    # the tables above must say what the schematic says
    check_sizes("layout/tr_switch.py", SCHEMATIC, SIZE)
    for name, side in MIM.items():
        check_mim("layout/tr_switch.py", SCHEMATIC, name, 1, side)
    text = SCHEMATIC.read_text()
    for name, (count, w, l) in STRING.items():
        units = re.findall(rf"^{name}\d \S+ \S+ vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", text, re.M)
        if len(units) != count or any((float(a), float(b)) != (w, l) for a, b in units):
            sys.exit(f"layout/tr_switch.py: sizes differ from tr_switch.spice: {count} x {name} of {w} x {l} um")


def fingers(name):
    return finger_sizes(SIZE, name)


class Small(Strips):
    """one logic device, or a series or parallel group in one diffusion, in a row beside the channel:
    gates on bars on the channel's side, rail strips extended to the row's tap, every other strip
    and each gate group a pin that drops on met2 to its net's track"""

    def __init__(self, kind, names, nets, gates, rail, inner=(), also=(), sd=SMALL_SD):
        w, l, nf = fingers(names[0])
        assert all(fingers(name) == (w, l, 1) for name in names) or (len(names) == 1 and nf == len(gates))
        self.kind, self.w, self.l, self.nets, self.gates = kind, w, l, nets, gates
        self.rail, self.inner, self.also, self.sd = rail, set(inner), set(also), sd
        self.length = len(gates) * l + len(nets) * sd

    def pins(self, x):
        # (net, x) of every drop, with the device's left end at x
        out = [(net, x + self.gate_mid(group[0])) for group, net in self.groups()]
        seen = set()
        for j, net in enumerate(self.nets):
            if net in self.inner or (net == self.rail and (net not in self.also or net in seen)):
                continue
            seen.add(net)
            out.append((net, x + self.strip_u(j)))
        return out

    def pins_x(self, x):
        return [px for _, px in self.pins(x)]

    def draw(self, lay, x, y, side, rail_y, channel):
        self.x = x
        bars = set(range(len(self.gates)))
        m = Mos(lay, x, y, self.kind, self.w, self.l, self.nets, top=bars if side == "top" else (),
                bottom=bars if side == "bottom" else (), sd=self.sd, implant=False)
        for group, net in self.groups():
            _, _, vc = m.bar(group, side)
            gx = x + self.gate_mid(group[0])
            lay.via(gx, y + vc, 1, 2)
            channel.drop(net, gx, y + vc)
        pinned = set()
        for j, net in enumerate(self.nets):
            if net in self.inner:
                continue
            if net == self.rail:
                m.extend(j, rail_y - y)
                if net not in self.also or net in pinned:
                    continue
            sx, sy = m.at(j)
            lay.via(sx, sy, 1, 2)
            channel.drop(net, sx, sy)
            pinned.add(net)
        return m


class Channel:
    """met3 tracks between the two rows: each pin or exit drops on met2 to its net's track and lands
    through via2; a met4 line lands through via3; a met3 trunk only touches its track's end"""

    def __init__(self, lay):
        self.lay = lay
        self.drops, self.m4, self.touch, self.reach = {}, {}, {}, {}

    def drop(self, net, x, y):
        self.drops.setdefault(net, []).append((x, y))

    def place(self, net, x, how):
        # a met4 line landing on the track, a trunk touching its end, or (reach) a drop drawn later
        {"m4": self.m4, "touch": self.touch, "reach": self.reach}[how].setdefault(net, []).append(x)

    def assign(self):
        # tracks in order of their left ends, each to the lowest one free there
        self.spans = {}
        for net in set(self.drops) | set(self.m4) | set(self.touch) | set(self.reach):
            xs = [x for x, _ in self.drops.get(net, [])] + self.m4.get(net, []) + self.touch.get(net, [])
            xs += self.reach.get(net, [])
            self.spans[net] = (min(xs), max(xs))
        self.track = assign_tracks(self.spans)
        return max(self.track.values(), default=-1) + 1

    def draw(self, y0):
        lay = self.lay
        self.y = {net: y0 + k * PITCH for net, k in self.track.items()}
        lines = []
        for net, y in self.y.items():
            lo, hi = self.spans[net]
            lay.rect("met3", lo - 250, y - 200, hi + 250, y + 200)
            for x, y_from in self.drops.get(net, []):
                lay.wire("met2", x, y_from, x, y, 200)
                lay.via(x, y, 2, 3)
                lines.append((x, min(y, y_from), max(y, y_from), net))
            for x in self.m4.get(net, []):
                lay.via(x, y, 3, 4)
            # landings of one net closer than a pad and a space: one pad between them
            xs = sorted([x for x, _ in self.drops.get(net, [])] + self.m4.get(net, []))
            for a, b in zip(xs, xs[1:]):
                if b - a < 1000:
                    lay.rect("met2", a, y - 185, b, y + 185)
                    lay.rect("met3", a, y - 250, b, y + 250)
        # no two met2 drops may come within a metal space, but where one net's land on one track
        for i, (x0, a0, b0, n0) in enumerate(lines):
            for x1, a1, b1, n1 in lines[i + 1:]:
                if n0 == n1 and (a0 == a1 or b0 == b1):
                    continue
                if abs(x0 - x1) < CLEAR and a0 < b1 + 400 and a1 < b0 + 400:
                    sys.exit(f"layout/tr_switch.py: drops of {n0} and {n1} meet at x {x0}, {x1}")


def free_x(x, taken):
    # the first x from x on, in 0.5 um steps, 1 um from every x taken
    while any(abs(x - other) < 1000 for other in taken):
        x += 500
    return x


def string_unit(lay, x, y_foot, w, l):
    """res_high_po unit of width 0.35 um, body along y above its foot head: the head holds one
    0.19 x 2.0 um slotted contact, 0.08 um inside the poly; returns the unit"""
    unit = Resistor(lay, x, y_foot + Resistor.HEAD + l // 2, w, l)
    for sign in (1, -1):
        b0, b1 = sorted((unit.y + sign * (l // 2), unit.y + sign * (l // 2 + 2000)))
        lay.rect("licon", x - 95, b0, x + 95, b1)
    return unit


def build():
    check_schematic()
    lay = Layout("tr_switch")
    via = lay.via

    # ---- Mtr: the mv series switch at the bottom, in its p+ guard ring on vss and under hvi; the
    # column's strips (in) outermost, in_lv's four strips between them; gates on one rx bar at the top
    wt, lt, nft = fingers("XMtr")
    ring_x0, ring_y0 = RAIL, 600
    clear = 1000                    # diffusion to the ring: 0.37 um (mv n-diff to mv p-tap) and then some
    xm, ym = ring_x0 + TAP + clear, ring_y0 + TAP + clear
    # nfet_g5v0d10v5: 8 fingers of 10 x 0.5 um; the 0.29 um strips keep their contacts 0.06 um
    # from the gates (licon.11 asks 0.055 for mv too) and overhang the end gates by 0.29 (poly.7)
    mtr = Mos(lay, xm, ym, "n", wt, lt, alternate("in", "in_lv", nft), top=range(nft))
    su0, su1, vc = mtr.bar(range(nft), "top")
    ring_x1 = xm + mtr.length + clear + TAP
    ring_y1 = ym + wt + 340 + 350 + clear + TAP
    ring(lay, ring_x0, ring_y0, ring_x1, ring_y1, "p")
    # hvi over the whole ring: 0.5 um beyond the tap, no lv diffusion within 1 um of it
    hvi_y1 = ring_y1 + 500
    lay.rect("hvi", ring_x0 - 500, ring_y0 - 500, ring_x1 + 500, hvi_y1)
    # in: three 1 um met2 lines over the strips' feet, which merge into one sheet, with a via1 and
    # a via2 at every strip on each, into a met3 sheet that runs down to the cell's bottom edge,
    # 6.6 um wide for the column's peaks
    in_top = 0
    for v in (1200, 2100, 3000):
        xs = mtr.track("in", v)
        span(lay, "met2", xs, ym + v, 1000)
        for x in xs:
            via(x, ym + v, 2, 3)
        in_top = ym + v + 500
    lay.rect("met3", xm, 0, xm + mtr.length, in_top)
    lay.label("met3", "in", xm + mtr.length // 2, 500, port=True)
    # in_lv: two 1 um met2 lines over the strips' heads, out to the trunk on the left
    for v in (6600, 8600):
        xs = mtr.track("in_lv", v)
        span(lay, "met2", xs + [X_TRUNK], ym + v, 1000)
        for x in (X_TRUNK, X_TRUNK + 700):
            via(x, ym + v, 2, 3)
    trunk_y0 = ym + 6600 - 500
    # rx: from the gate strap on met2, over the ring, to its drop right of the hvi
    x_rx = xm + su1 - 200
    y_rx = ym + vc
    via(x_rx, y_rx, 1, 2)
    x_rxd = ring_x1 + 1500
    lay.wire("met2", x_rx, y_rx, x_rxd, y_rx, 200)

    # ---- logic rows: nmos on a p-tap (vss) below, pmos in an n-well (vdd) above, a channel of met3
    # tracks between them
    # the nmos row's p-tap along the bottom edge, its met1 joined to the ring's
    y_nt = ring_y0
    x_nt = ring_x1 + 500 + 1000
    y_n = y_nt + TAP + 800
    ch = Channel(lay)
    ch.drop("rx", x_rxd, y_rx)
    nrow = [
        Small("n", ["XMsh"], ["vss", "in_lv", "vss"], ["sh", "sh"], "vss", also=["vss"]),
        Small("n", ["XMr2"], ["vss", "rx"], ["tx"], "vss"),
        Small("n", ["XMt2"], ["vss", "txb"], ["tx"], "vss"),
        Small("n", ["XMp2"], ["vss", "porb"], ["por"], "vss"),
        Small("n", ["XMd3"], ["vss", "db"], ["d"], "vss", sd=DET_SD),
        Small("n", ["XMs4", "XMs5", "XMs6"], ["sh", "s1", "s2", "vss"], ["db", "txb", "porb"], "vss", inner=["s1", "s2"]),
        Small("n", ["XMs8"], ["vss", "shb"], ["sh"], "vss"),
        Small("n", ["XMe3"], ["vss", "eb"], ["e"], "vss", sd=DET_SD),
        Small("n", ["XMh4", "XMh5", "XMh6"], ["hold", "h1", "h2", "vss"], ["eb", "shb", "porb"], "vss",
              inner=["h1", "h2"]),
        Small("n", ["XMi2"], ["vss", "holdb"], ["hold"], "vss"),
    ]
    prow = [
        Small("p", ["XMr1"], ["vres", "rx"], ["tx"], "vres", also=["vres"]),
        Small("p", ["XMt1"], ["vdd", "txb"], ["tx"], "vdd"),
        Small("p", ["XMp1"], ["vdd", "porb"], ["por"], "vdd"),
        Small("p", ["XMd1"], ["vdd", "d"], ["txb"], "vdd"),
        Small("p", ["XMd2"], ["vdd", "db"], ["vss"], "vdd", sd=SOURCE_SD),
        Small("p", ["XMs1", "XMs2", "XMs3"], ["vdd", "sh", "vdd", "sh"], ["db", "txb", "porb"], "vdd"),
        Small("p", ["XMs7"], ["vdd", "shb"], ["sh"], "vdd"),
        Small("p", ["XMe1"], ["vdd", "e"], ["shb"], "vdd"),
        Small("p", ["XMe2"], ["vdd", "eb"], ["vss"], "vdd", sd=SOURCE_SD),
        Small("p", ["XMh1", "XMh2", "XMh3"], ["vdd", "hold", "vdd", "hold"], ["eb", "shb", "porb"], "vdd"),
        Small("p", ["XMi1"], ["vdd", "holdb"], ["hold"], "vdd"),
        Small("p", ["XMb"], ["vdd", "vres"], ["holdb"], "vdd"),
    ]
    # x places: islands 0.6 um apart under one implant; XMr1's own well (on vres) 1.27 um from the
    # main well, each 0.4 um round its diffusion
    x = X_ROW
    p_x, p_pins = [], []
    for k, dev in enumerate(prow):
        p_x.append(x)
        p_pins += dev.pins_x(x)
        x += dev.length + (400 + 1300 + 400 if k == 0 else 600)
    p_right = x - 600
    # each nmos island at the first place right of its neighbour where its drops clear the pmos row's
    x = X_ROW
    n_x = []
    for dev in nrow:
        while any(abs(a - b) < CLEAR for a in dev.pins_x(x) for b in p_pins):
            x += 5
        n_x.append(x)
        x += dev.length + 600
    n_right = x - 600
    row_right = max(n_right, p_right)
    for dev, px in zip(nrow, n_x):
        dev.draw(lay, px, y_n, "top", y_nt + TAP // 2, ch)
    n_top = y_n + max(dev.w for dev in nrow)
    lay.rect("nsdm", n_x[0] - 125, y_n - 125, n_right + 125, n_top + 125)
    tap_strip(lay, x_nt, y_nt, row_right + 600, y_nt + TAP, "p")
    lay.rect("met1", ring_x1, y_nt, x_nt, y_nt + TAP)

    # exits to the top pins, left of the rows (the farthest pin leaves lowest)
    exits = {"hold": (14500, 19500), "por": (15500, 22000), "tx": (16500, 24500)}

    # the MIMs in a row above the pmos row, right of the top pins: Cd first, so that its top plate
    # comes down onto d's devices; each string's end unit sits under its MIM's met4 stripe, which
    # takes the string's end (d, e, vres) down to the track; the other ends (vss, vdd) drop to
    # the p-tap and the vdd line below them
    p_w = max(dev.w for dev in prow)
    side = {name: nm(s) for name, s in MIM.items()}
    mim_x = {"XCd": 26500}
    mim_x["XCe"] = mim_x["XCd"] + side["XCd"] + 2000        # capm.2b: plates grown 0.14 um, 1.2 um apart
    mim_x["XCr"] = mim_x["XCe"] + side["XCe"] + 2000
    plate_net = {"XCd": "d", "XCe": "e", "XCr": "vres"}
    string_of = {"XCd": "XRd", "XCe": "XRe", "XCr": "XRr"}
    stripe, res_x = {}, {}
    for name, net in plate_net.items():
        x0, s = mim_x[name], side[name]
        pins = [x for x, _ in ch.drops.get(net, [])] + [x for dev, px in zip(prow, p_x) for n, x in dev.pins(px)
                                                         if n == net]
        mid = sum(pins) / len(pins)
        stripe[name] = min((x0 + s // 4, x0 + 3 * s // 4), key=lambda x: abs(x - mid))
        ch.place(net, stripe[name], "m4")
        count = STRING[string_of[name]][0]
        ends = list(range(1, count + 1))
        if name == "XCr":
            ends.reverse()                  # vres at the end unit, vdd at the far one
        for k, unit in enumerate(ends):
            res_x[(string_of[name], unit)] = stripe[name] + k * R_PITCH
    for net, (xe, _) in exits.items():
        ch.drop(net, xe, None)
    ch.place("in_lv", X_TRUNK, "touch")
    for dev, px in zip(prow, p_x):
        for net, x_pin in dev.pins(px):
            ch.place(net, x_pin, "reach")
    tracks = ch.assign()

    y_c0 = n_top + 690 + 1000
    y_p = y_c0 + (tracks - 1) * PITCH + 1000 + 690
    y_pt = y_p + p_w + 700
    for dev, px in zip(prow, p_x):
        dev.draw(lay, px, y_p, "bottom", y_pt + TAP // 2, ch)
    lay.rect("psdm", p_x[0] - 125, y_p - 125, p_x[0] + prow[0].length + 125, y_p + prow[0].w + 125)
    lay.rect("psdm", p_x[1] - 125, y_p - 125, p_right + 125, y_p + p_w + 125)
    # wells and their taps: XMr1's on vres, the rest on vdd, whose tap runs on met1 to the vdd rail
    r1 = prow[0]
    tap_strip(lay, p_x[0], y_pt, p_x[0] + r1.length, y_pt + TAP, "n")
    lay.rect("nwell", p_x[0] - 400, y_p - 400, p_x[0] + r1.length + 400, y_pt + TAP + 400)
    tap_strip(lay, p_x[1], y_pt, p_right, y_pt + TAP, "n")
    lay.rect("nwell", p_x[1] - 400, y_p - 400, p_right + 400, y_pt + TAP + 400)

    # ---- band above the pmos row: a p-tap (vss) under the MIMs, the strings' feet above it
    y_vs = y_pt + TAP + 400 + 800
    y_foot = y_vs + TAP + 1200
    y_m0 = y_foot + Resistor.HEAD + 900      # the feet's via stacks 0.3 um below the bottom plates
    top = y_m0 + max(side.values()) + 140 + 800
    width = mim_x["XCr"] + side["XCr"] + 140 + 800 + RAIL
    lay.rect("met1", p_right, y_pt, width - RAIL, y_pt + TAP)
    tap_strip(lay, 125, y_vs, width - RAIL - 600, y_vs + TAP, "p")     # its implant inside the cell

    units = {}
    for key, xr in res_x.items():
        _, w, l = STRING[key[0]]
        units[key] = string_unit(lay, xr, y_foot, nm(w), nm(l))
    for name in string_of.values():
        xs = [units[key].x for key in units if key[0] == name]
        heads = [units[key].y + units[key].l // 2 + Resistor.HEAD for key in units if key[0] == name]
        array_implants(lay, min(xs) - 175, y_foot, max(xs) + 175, max(heads))
    # links between a string's neighbours: the head (top) or the foot
    for name, count in (("XRr", 4), ("XRd", 4), ("XRe", 2)):
        for k in range(1, count):
            a, b = units[(name, k)], units[(name, k + 1)]
            end = "top" if k % 2 else "bottom"
            ya = a.ends[end][1]
            lay.rect("met1", min(a.x, b.x) - 155, ya - 600, max(a.x, b.x) + 155, ya + 600)
    # ends: vdd to the vdd line, vss to the p-tap, the others up a via stack to their MIM's stripe
    for key, to in ((("XRr", 1), y_pt + TAP // 2), (("XRd", 4), y_vs + TAP // 2), (("XRe", 2), y_vs + TAP // 2)):
        xr, yr = units[key].ends["bottom"]
        via(xr, yr, 1, 2)
        lay.wire("met2", xr, yr, xr, to, 200)
        via(xr, to, 1, 2)
    for name, key in (("XCd", ("XRd", 1)), ("XCe", ("XRe", 1)), ("XCr", ("XRr", 4))):
        xr, yr = units[key].ends["bottom"]
        assert xr == stripe[name]
        via(xr, yr, 1, 4)

    # MIMs: bottom plates (met3) on vss through a via stack to the p-tap, top plates (met4) down
    # from a stripe to their tracks
    drops_x = list(res_x.values()) + [xe for xe, _ in exits.values()]
    for name in ("XCd", "XCe", "XCr"):
        x0, s = mim_x[name], side[name]
        mim(lay, x0, y_m0, s, y_m0 + s - 50)
        xv = free_x(x0 + 1500, drops_x)
        lay.rect("met3", xv - 400, y_vs + TAP // 2 - 250, xv + 400, y_m0)
        via(xv, y_vs + TAP // 2, 1, 3)

    # exits: up from the track to a jog, right on met2 to the pin's column, up to a met3 pad at the
    # top edge
    y_jog = y_vs + TAP + 800
    for k, (net, (xe, xp)) in enumerate(sorted(exits.items(), key=lambda item: -item[1][1])):
        yj = y_jog + k * 1000
        entry = ch.drops[net].index((xe, None))
        ch.drops[net][entry] = (xe, yj)
        lay.wire("met2", xe, yj, xp, yj, 200)
        lay.wire("met2", xp, yj, xp, top - 500, 200)
        via(xp, top - 500, 2, 3)
        lay.rect("met3", xp - 500, top - 1000, xp + 500, top)
        lay.label("met3", net, xp, top - 500, port=True)

    ch.draw(y_c0)
    for name, net in plate_net.items():
        lay.rect("met4", stripe[name] - 250, ch.y[net] - 250, stripe[name] + 250, y_m0 + 200)
    # internal nets that the bench reads, labelled on their tracks
    for net in ("sh", "rx", "d", "e", "vres"):
        lo, _ = ch.spans[net]
        lay.label("met3", net, lo, ch.y[net])

    # in_lv: the trunk up the left side and a bar along the top edge for the strip to land on
    trunk_y0 = min(trunk_y0, ch.y["in_lv"] - 200)
    assert trunk_y0 > in_top + 300
    lay.rect("met3", X_TRUNK - 1000, trunk_y0, X_TRUNK + 1000, top)
    lay.rect("met3", X_TRUNK - 1000, top - 2000, 17000, top)
    lay.label("met3", "in_lv", 9000, top - 1000, port=True)

    # rails along the side edges
    lay.rect("met1", 0, 0, RAIL, top)
    lay.rect("met1", width - RAIL, 0, width, top)
    lay.label("met1", "vss", RAIL // 2, top // 2, port=True)
    lay.label("met1", "vdd", width - RAIL // 2, top // 2, port=True)
    print(f"layout/tr_switch.py: {width / 1000:.1f} x {top / 1000:.1f} um, {tracks} tracks")
    return lay


def main():
    write(build().cell, ROOT / "build" / "gds" / "tr_switch.gds")


if __name__ == "__main__":
    main()

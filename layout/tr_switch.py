"""The transmit/receive switch (cells/tr_switch.spice) in one cell:

    y  ^   Cd (pmos gates over a well on d) | XCr over Rd and Rr | 41 units of 41.2 um (Rb Rs Ru Rp)
       |   ----- vss tap, vdd line -----------------------------------------------------------
       |   pmos row: logic, the two comparators' pairs under Cd         | 11 units of 15 um (Rt)
       |   met3 channel                                                  |
       |   Mtr | nmos row                                                | pnp under p
       +-------------------------------------------------------------------------------> x

in at the bottom edge, the in_lv bar, tx, por and hold at the top edge left, vss and vdd rails on
the side edges. Coordinates are integers in nm.
"""

import pathlib
import re
import sys

from draw import (TAP, Layout, Mos, Resistor, Strips, alternate, array_implants, assign_tracks, check_mim,
                  check_sizes, finger_sizes, mim, nm, ring, span, tap_strip, vpnp, write)

# sizes as in cells/tr_switch.spice: total w (um), l (um), fingers
SIZE = {
    "XMtr": (80, 0.5, 8), "XMsh": (6, 0.15, 2),
    "XMr1": (2, 0.15, 1), "XMr2": (2, 0.15, 1),
    "XMt1": (1, 0.15, 1), "XMt2": (0.5, 0.15, 1), "XMp1": (1, 0.15, 1), "XMp2": (0.5, 0.15, 1),
    "XMd1": (4, 0.15, 1), "XMd2": (4, 0.15, 1), "XCd": (20, 20, 1), "XMb0": (2, 1, 1),
    "XMs1": (1, 0.15, 1), "XMs2": (1, 0.15, 1), "XMs3": (1, 0.15, 1),
    "XMs4": (1.5, 0.15, 1), "XMs5": (1.5, 0.15, 1), "XMs6": (1.5, 0.15, 1),
    "XMs7": (1, 0.15, 1), "XMs8": (0.5, 0.15, 1),
    "XMh1": (1, 0.15, 1), "XMh2": (1, 0.15, 1), "XMh3": (1, 0.15, 1),
    "XMh4": (1.5, 0.15, 1), "XMh5": (1.5, 0.15, 1), "XMh6": (1.5, 0.15, 1),
    "XMi1": (1, 0.15, 1), "XMi2": (0.5, 0.15, 1), "XMb": (2, 0.15, 1),
}
# the two comparators, ring (c) and gap (g), one size for both
for k in "cg":
    SIZE.update({f"XM{k}1": (4, 1, 1), f"XM{k}2": (4, 1, 1), f"XM{k}3": (16, 1, 1), f"XM{k}4": (1, 0.5, 1),
                 f"XM{k}5": (1, 0.5, 1), f"XM{k}6": (1, 0.5, 1), f"XM{k}7": (2, 1, 1), f"XM{k}8": (1, 0.15, 1),
                 f"XM{k}9": (0.5, 0.15, 1)})
CD_M = 4            # XCd's m: its gates one to a diffusion, in two rows about one poly bar
PAIR = 4            # XM?3 drawn as four fingers of XM?2's width, two on each side of it
# res_high_po strings: name prefix -> (units, w, l in um); Rd's count even, so that both its ends
# sit at its feet
STRING = {"XRr": (4, 0.35, 25), "XRd": (10, 2.85, 38.5),
          "XRb": (6, 0.35, 41.2), "XRs": (3, 0.35, 41.2), "XRu": (28, 0.35, 41.2), "XRp": (4, 0.35, 41.2),
          "XRt": (11, 0.35, 15)}
# one array for each unit length, its strings left to right in this order, each turned to start on
# the node where the one before it ends
LONG = ["XRb", "XRs", "XRu", "XRp"]
SHORT = ["XRt"]
PNP = ("XQt", "vss vss p", "sky130_fd_pr__pnp_05v5_W3p40L3p40", 3.4)     # c b e, emitter side (um)
MIM = {"XCr": 40}   # the reservoir, um

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "tr_switch.spice"

SMALL_SD = 1600     # strips of the logic devices: strips and gates 0.875 um apart, so that the other row's
                    # drops fit between them
LONG_SD = 800       # strips of the l 0.5 and 1 um devices: strip and gate 0.65 and 0.9 um apart
CLEAR = 430         # between two met2 drops: a via pad's half, a drop's half and 0.14 um
PITCH = 800         # channel tracks, met3 0.4 um wide: 0.3 um between a via pad and the next track
X_TRUNK = 2400      # in_lv on met3, from Mtr up to the top edge
X_ROW = 18500       # left end of both logic rows, right of Mtr's hvi; rx and the exits to the top pins
                    # run between them
GAP = 600           # between islands of one implant in a row
GAP_VT = 800        # between lvt and standard islands: lvtn 0.18 um round the lvt ones
R_PITCH = 1200      # the reservoir string's units: npc 0.27 um apart and room for a met2 drop beside each
RD_PITCH = 3500     # Rd's units: npc 0.46 um and head metal 0.69 um apart
A_PITCH = 1000      # the divider's and the bias string's units: npc 0.46 um and head metal 0.69 um apart
RAIL = 1200


def check_schematic():
    """the tables above must say what the schematic says, device by device; returns the strings
    as {prefix: [(a, b)]}, unit by unit"""
    check_sizes("layout/tr_switch.py", SCHEMATIC, SIZE)
    for name, side in MIM.items():
        check_mim("layout/tr_switch.py", SCHEMATIC, name, 1, side)
    text = SCHEMATIC.read_text()
    wrong = []
    match = re.search(r"^XCd d vdd d d sky130_fd_pr__pfet_01v8 .* m=(\d+)", text, re.M)
    if not match or int(match.group(1)) != CD_M:
        wrong.append(f"XCd as {CD_M} pfets on vdd over d")
    strings = {}
    for name, (count, w, l) in STRING.items():
        units = re.findall(rf"^{name}(\d+) (\S+) (\S+) vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)
        if len(units) != count or any((float(a), float(b)) != (w, l) for *_, a, b in units):
            wrong.append(f"{count} x {name} of {w} x {l} um")
        strings[name] = [(a, b) for _, a, b, _, _ in sorted(units, key=lambda u: int(u[0]))]
    if STRING["XRd"][0] % 2:
        wrong.append("an odd count of XRd units")
    name, nodes, model, _ = PNP
    if not re.search(rf"^{name} {nodes} {model}$", text, re.M):
        wrong.append(f"{name} as {model} on {nodes}")
    for k in "cg":
        if fingers(f"XM{k}3") != (PAIR * fingers(f"XM{k}2")[0], *fingers(f"XM{k}2")[1:]):
            wrong.append(f"XM{k}3 as {PAIR} fingers of XM{k}2")
    known = set(SIZE) | set(MIM) | {name} | {f"{p}{i + 1}" for p, (n, _, _) in STRING.items() for i in range(n)}
    extra = sorted(set(re.findall(r"^(X\S+)", text, re.M)) - known)
    if extra:
        wrong.append("not drawn: " + " ".join(extra))
    if wrong:
        sys.exit("layout/tr_switch.py: sizes differ from tr_switch.spice: " + "; ".join(wrong))
    return strings


def fingers(name):
    return finger_sizes(SIZE, name)


class Small(Strips):
    """one device, or a series or parallel group in one diffusion, in a row beside the channel:
    gates on bars on the channel's side, rail strips extended to the row's tap, every other strip
    and each gate group a pin that drops on met2 to its net's track; gap: to the next island, which
    a tied one keeps as it is; size: a finger's (w, l) where one device spans islands; a dummy's
    gate is tied to its strips, both on the rail"""

    def __init__(self, kind, names, nets, gates, rail, inner=(), also=(), sd=SMALL_SD, gap=GAP, tied=False,
                 size=None, dummy=False):
        if size:
            w, l = size
        else:
            w, l, nf = fingers(names[0])
            assert all(fingers(name) == (w, l, 1) for name in names) or (len(names) == 1 and nf == len(gates))
        assert not dummy or set(nets) | set(gates) == {rail}
        self.kind, self.w, self.l, self.nets, self.gates = kind, w, l, nets, gates
        self.rail, self.inner, self.also, self.sd = rail, set(inner), set(also), sd
        self.gap, self.tied, self.dummy = gap, tied, dummy
        self.length = len(gates) * l + len(nets) * sd

    def pins(self, x):
        # (net, x) of every drop, with the device's left end at x
        if self.dummy:
            return []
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
        if self.dummy:
            m.bar(list(bars), side, tie=range(len(self.nets)))
            for j in range(len(self.nets)):
                m.extend(j, rail_y - y)
            return m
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


def pair(k, tail, near, far, ref):
    """a comparator's lvt pair, XM{k}2 (gate d) between two islands of two XM{k}3 fingers each
    (gate ref), one orientation and one pitch, a shorted dummy at each end: dummy, B B, A, B B, dummy"""
    unit = fingers(f"XM{k}2")[:2]
    dummy = dict(size=unit, sd=LONG_SD, dummy=True)
    return [
        Small("plvt", [], ["vdd", "vdd"], ["vdd"], "vdd", **dummy),
        Small("plvt", [], [tail, far, tail], [ref, ref], "vdd", size=unit, sd=LONG_SD),
        Small("plvt", [f"XM{k}2"], [tail, near], ["d"], "vdd", sd=LONG_SD),
        Small("plvt", [], [tail, far, tail], [ref, ref], "vdd", size=unit, sd=LONG_SD),
        Small("plvt", [], ["vdd", "vdd"], ["vdd"], "vdd", gap=GAP_VT, **dummy),
    ]


class Channel:
    """met3 tracks between the two rows: each pin or exit drops on met2 to its net's track and lands
    through via2; a met4 line lands through via3; a met3 trunk only touches its track's end"""

    def __init__(self, lay):
        self.lay = lay
        self.drops, self.m4, self.touch, self.reach = {}, {}, {}, {}

    def drop(self, net, x, y):
        # y None: a drop whose top is placed later (settle)
        self.drops.setdefault(net, []).append((x, y))

    def settle(self, net, x, y):
        entry = self.drops[net].index((x, None))
        self.drops[net][entry] = (x, y)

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
        lines, pads = [], []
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
                    pads.append((a, b, y, net))
        # no two met2 drops may come within a metal space, but where one net's land on one track
        for i, (x0, a0, b0, n0) in enumerate(lines):
            for x1, a1, b1, n1 in lines[i + 1:]:
                if n0 == n1 and (a0 == a1 or b0 == b1):
                    continue
                if abs(x0 - x1) < CLEAR and a0 < b1 + 400 and a1 < b0 + 400:
                    sys.exit(f"layout/tr_switch.py: drops of {n0} and {n1} meet at x {x0}, {x1}")
        # nor cross a pad that joins another net's landings
        for a, b, y, net in pads:
            for x, y0_, y1_, other in lines:
                if other != net and a - CLEAR < x < b + CLEAR and y0_ < y + 400 and y1_ > y - 400:
                    sys.exit(f"layout/tr_switch.py: a drop of {other} crosses {net}'s pad at x {x}")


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


def chain(strings, order):
    """an array's units left to right as (name, left node, right node): each string in order,
    turned to start on the node where the one before it ends (the first to end on one that the
    second starts or ends on)"""
    units = []
    for k, prefix in enumerate(order):
        run = [(f"{prefix}{i + 1}", a, b) for i, (a, b) in enumerate(strings[prefix])]
        back = [(name, b, a) for name, a, b in reversed(run)]
        if units:
            run = run if run[0][1] == units[-1][2] else back
            if run[0][1] != units[-1][2]:
                sys.exit(f"layout/tr_switch.py: {prefix} does not go on from {units[-1][0]}")
        elif k + 1 < len(order):
            ends = {strings[order[1]][0][0], strings[order[1]][-1][1]}
            run = run if run[-1][2] in ends else back
        units += run
    return units


def heads_of(units, first):
    """node -> [(column, side)] with the array's units in columns 1.. (0 and len + 1 dummies):
    the first unit's left node on side first, each next unit's on the side of the head it shares
    with the unit before it"""
    heads, side_of = {}, {}
    for c, (_, a, b) in enumerate(units, start=1):
        sa = side_of.get(a, first)
        sb = "top" if sa == "bottom" else "bottom"
        side_of[b] = sb
        heads.setdefault(a, []).append((c, sa))
        heads.setdefault(b, []).append((c, sb))
    return heads


def clusters(places):
    # runs of one node's heads on one side in neighbouring columns, each joined by met1
    runs = []
    for c, s in sorted(places):
        if runs and runs[-1][-1] == (c - 1, s):
            runs[-1].append((c, s))
        else:
            runs.append([(c, s)])
    return runs


class Array:
    """res_high_po units of one size in one row, a dummy at each end, each node's heads joined by
    met1 where its units meet; x0: the left dummy's poly edge, y_foot: the bottom of the feet"""

    def __init__(self, lay, units, first, x0, y_foot, w, l):
        self.units, self.heads = units, heads_of(units, first)
        for node, places in self.heads.items():
            if len(clusters(places)) != 1:
                sys.exit(f"layout/tr_switch.py: the array's node {node} joins units apart")
        self.x = [x0 + w // 2 + c * A_PITCH for c in range(len(units) + 2)]
        self.res = [string_unit(lay, x, y_foot, w, l) for x in self.x]
        self.top = y_foot + 2 * Resistor.HEAD + l
        array_implants(lay, x0, y_foot, self.x[-1] + w // 2, self.top)
        self.y = {side: self.res[0].ends[side][1] for side in ("bottom", "top")}
        for run in map(clusters, self.heads.values()):
            (c0, s), (c1, _) = run[0][0], run[0][-1]
            if c1 > c0:
                lay.rect("met1", self.x[c0] - 155, self.y[s] - 600, self.x[c1] + 155, self.y[s] + 600)
        # the dummies: both heads on one met2 line
        for c in (0, len(units) + 1):
            for s in ("bottom", "top"):
                lay.via(self.x[c], self.y[s], 1, 2)
            lay.wire("met2", self.x[c], self.y["bottom"], self.x[c], self.y["top"], 200)

    def head(self, node):
        # the first column and the side of a node's heads
        return self.heads[node][0]


def mos_cap(lay, x, y):
    """Cd: pfet gates on vdd over their own n-well on d (accumulation), one gate to a diffusion, in
    two rows about one poly bar; every p+ strip runs out to an n-tap on d along the bottom or the top
    edge, and n-tap strips stand between and beside the diffusions, so that no p+ diffusion is 15 um
    from a tap (LU.3); the bar's strap leaves to the left. From the well's lower left corner (x, y);
    returns the well's box, the bottom tap's box and the strap's end (x, y)"""
    w, l, _ = fingers("XCd")
    per = CD_M // 2
    x_t = [x + 400 + k * (TAP + 600 + l + 2 * 290 + 600) for k in range(per + 1)]     # the upright taps
    x_g = [xt + TAP + 600 for xt in x_t[:-1]]                                     # the diffusions
    x1 = x_t[-1] + TAP
    y_tb = y + 400                  # bottom tap, 0.4 um inside the well (0.18 for n-tap and p-diff)
    y_a = y_tb + TAP + 600          # tap to diffusion: 0.6 um, so that nsdm and psdm stay 0.35 um apart
    y_b = y_a + w + 340 + 350 + 340             # the upper row's gates reach down to the lower row's bar
    y_tt = y_b + w + 600
    lower = [Mos(lay, xg, y_a, "p", w, l, ["d", "d"], top={0}) for xg in x_g]
    upper = [Mos(lay, xg, y_b, "p", w, l, ["d", "d"], bottom={0}) for xg in x_g]
    bars = [m.bar([0], "top") for m in lower]
    vc = y_a + bars[0][2]
    lay.rect("poly", x_g[0] + bars[0][0], vc - 175, x_g[-1] + bars[-1][1], vc + 175)
    tap_strip(lay, x_t[0], y_tb, x1, y_tb + TAP, "n")
    tap_strip(lay, x_t[0], y_tt, x1, y_tt + TAP, "n")
    # the upright taps abut the long ones, each with its own contacts; met2 joins the two rows'
    # across the bar, so that d's two halves meet in metal and not only through the well
    for xt in x_t:
        tap_strip(lay, xt, y_tb + TAP, xt + TAP, y_a + w, "n")
        tap_strip(lay, xt, y_b, xt + TAP, y_tt, "n")
        lay.via(xt + TAP // 2, y_a + w - 300, 1, 2)
        lay.via(xt + TAP // 2, y_b + 300, 1, 2)
        lay.wire("met2", xt + TAP // 2, y_a + w - 300, xt + TAP // 2, y_b + 300, 200)
    for a, b in zip(lower, upper):
        for j in range(2):
            a.extend(j, y_tb + TAP // 2 - y_a)
            b.extend(j, y_tt + TAP // 2 - y_b)
    well = (x, y, x1 + 400, y_tt + TAP + 400)
    lay.rect("nwell", *well)
    x_strap = x - 700
    lay.rect("met1", x_strap - 160, vc - 145, x_g[-1] + bars[-1][1], vc + 145)
    lay.via(x_strap, vc, 1, 2)
    return well, (x_t[0], y_tb, x1, y_tb + TAP), (x_strap, vc)


def place_row(devices, x, clear_of=()):
    """left ends of a row's islands from x: each island, or a tied group, at the first place right of
    its neighbour where its drops stand CLEAR from every x in clear_of"""
    groups = []
    for dev in devices:
        if dev.tied:
            groups[-1].append(dev)
        else:
            groups.append([dev])
    xs = []
    for group in groups:
        us, u = [], 0
        for dev in group:
            us.append(u)
            u += dev.length + dev.gap
        while any(abs(a - b) < CLEAR for dev, v in zip(group, us) for a in dev.pins_x(x + v) for b in clear_of):
            x += 5
        xs += [x + v for v in us]
        x += us[-1] + group[-1].length + group[-1].gap
    return xs, x - devices[-1].gap


def build():
    strings = check_schematic()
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
    # tracks between them. The two comparators meet in the middle of the pmos row, under Cd: their
    # pairs side by side, each symmetric about its d device, the rest of each comparator outward
    # from its pair; their nmos mirrors each in one diffusion about a vss strip, XMd1 and XMd2 between them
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
        Small("n", ["XMc9"], ["vss", "db"], ["cz"], "vss"),
        Small("n", ["XMc6"], ["vss", "cz"], ["cy"], "vss", sd=LONG_SD),
        Small("n", ["XMc4", "XMc5"], ["cx", "vss", "cy"], ["cx", "cx"], "vss", sd=LONG_SD),
        Small("n", ["XMd1", "XMd2"], ["vss", "d", "vss"], ["tx", "por"], "vss"),
        Small("n", ["XMg4", "XMg5"], ["gx", "vss", "gy"], ["gx", "gx"], "vss", sd=LONG_SD),
        Small("n", ["XMg6"], ["vss", "gz"], ["gy"], "vss", sd=LONG_SD),
        Small("n", ["XMg9"], ["vss", "eb"], ["gz"], "vss"),
        Small("n", ["XMs4", "XMs5", "XMs6"], ["sh", "s1", "s2", "vss"], ["db", "txb", "porb"], "vss",
              inner=["s1", "s2"]),
        Small("n", ["XMs8"], ["vss", "shb"], ["sh"], "vss"),
        Small("n", ["XMh4", "XMh5", "XMh6"], ["hold", "h1", "h2", "vss"], ["eb", "shb", "porb"], "vss",
              inner=["h1", "h2"]),
        Small("n", ["XMi2"], ["vss", "holdb"], ["hold"], "vss"),
    ]
    prow = [
        Small("p", ["XMr1"], ["vres", "rx"], ["tx"], "vres", also=["vres"], gap=400 + 1300 + 400),
        Small("p", ["XMt1"], ["vdd", "txb"], ["tx"], "vdd"),
        Small("p", ["XMp1"], ["vdd", "porb"], ["por"], "vdd"),
        Small("p", ["XMc8"], ["vdd", "db"], ["cz"], "vdd"),
        Small("p", ["XMc7"], ["vdd", "cz"], ["vb"], "vdd", sd=LONG_SD),
        Small("p", ["XMb0"], ["vdd", "vb"], ["vb"], "vdd", sd=LONG_SD),
        Small("p", ["XMc1"], ["vdd", "ct"], ["vb"], "vdd", sd=LONG_SD, gap=GAP_VT),
        *pair("c", "ct", "cx", "cy", "vt"),
        *pair("g", "gt", "gx", "gy", "vt2"),
        Small("p", ["XMg1"], ["vdd", "gt"], ["vb"], "vdd", sd=LONG_SD),
        Small("p", ["XMg7"], ["vdd", "gz"], ["vb"], "vdd", sd=LONG_SD),
        Small("p", ["XMg8"], ["vdd", "eb"], ["gz"], "vdd"),
        Small("p", ["XMs1", "XMs2", "XMs3"], ["vdd", "sh", "vdd", "sh"], ["db", "txb", "porb"], "vdd"),
        Small("p", ["XMs7"], ["vdd", "shb"], ["sh"], "vdd"),
        Small("p", ["XMh1", "XMh2", "XMh3"], ["vdd", "hold", "vdd", "hold"], ["eb", "shb", "porb"], "vdd"),
        Small("p", ["XMi1"], ["vdd", "holdb"], ["hold"], "vdd"),
        Small("p", ["XMb"], ["vdd", "vres"], ["holdb"], "vdd"),
    ]
    # x places: islands 0.6 um apart under one implant; XMr1's own well (on vres) 1.27 um from the
    # main well, each 0.4 um round its diffusion
    p_x, p_right = place_row(prow, X_ROW)
    p_pins = [px for dev, x in zip(prow, p_x) for px in dev.pins_x(x)]
    n_x, n_right = place_row(nrow, X_ROW, p_pins)
    for dev, px in zip(nrow, n_x):
        dev.draw(lay, px, y_n, "top", y_nt + TAP // 2, ch)
    n_top = y_n + max(dev.w for dev in nrow)
    lay.rect("nsdm", n_x[0] - 125, y_n - 125, n_right + 125, n_top + 125)

    # exits to the top pins, left of the rows (the farthest pin leaves lowest)
    exits = {"hold": (14500, 19500), "por": (15500, 22000), "tx": (16500, 24500)}

    # ---- the arrays right of the rows. Rt below, in the rows' band: 11 units of 15 um and a dummy
    # at each end, vdd's head at the top, up to the vdd line, vt2's and vt's down or up to their
    # tracks. The long array above, in the top band: Rb, Rs, Ru and Rp, 41 units of 41.2 um and a
    # dummy at each end, from vb (top, at the left) through vss (top) to vt and p (feet) and vdd
    # (foot, at the right); its columns line up with Rt's, whose place leaves the long array's
    # drops (vb, vt) in Rt's gaps
    x_a0 = max(n_right, p_right) + 2000
    wa, la = nm(STRING["XRb"][1]), nm(STRING["XRb"][2])
    assert all(nm(STRING[p][1]) == wa and nm(STRING[p][2]) == la for p in LONG)
    w_rt, l_rt = nm(STRING["XRt"][1]), nm(STRING["XRt"][2])
    assert w_rt == wa
    y_rt = y_nt + TAP + 1200                    # Rt's feet: rpm 1 um above the p-tap
    rt_off = 2                                  # Rt's left dummy under the long array's column 2
    rt = Array(lay, chain(strings, SHORT), "top", x_a0 + rt_off * A_PITCH, y_rt, w_rt, l_rt)
    for c in (0, len(rt.units) + 1):
        lay.rect("met1", rt.x[c] - 155, y_nt, rt.x[c] + 155, rt.y["bottom"])
    c, s = rt.head("vt")
    assert s == "bottom" and c == len(rt.units)
    via(rt.x[c], rt.y[s], 1, 2)
    ch.drop("vt", rt.x[c], rt.y[s])
    c, s = rt.head("vt2")
    assert s == "top"
    via(rt.x[c], rt.y[s], 1, 2)
    ch.drop("vt2", rt.x[c], rt.y[s])
    long_units = chain(strings, LONG)
    ar_heads = heads_of(long_units, "top")
    col = {node: ar_heads[node][0] for node in ("vb", "vss", "vt", "p", "vdd")}
    assert [col[n][1] for n in ("vb", "vss", "vt", "p", "vdd")] == ["top", "top", "bottom", "bottom", "bottom"]
    assert col["vdd"][0] == len(long_units)
    x_col = [x_a0 + wa // 2 + c * A_PITCH for c in range(len(long_units) + 2)]
    taken = [rt.x[c] for c in (0, len(rt.units) + 1)] + [rt.x[rt.head("vt")[0]], rt.x[rt.head("vt2")[0]]]
    for node in ("vb", "vt"):
        x = x_col[col[node][0]]
        assert all(abs(x - other) >= 1000 for other in taken)
        ch.drop(node, x, None)
    # the pnp under p's column, its collector ring on the p-tap
    side_e = nm(PNP[3])
    size_q = side_e + 2 * (TAP + 300 + 200 + TAP + 400)
    x_p = x_col[col["p"][0]]
    assert x_p - size_q // 2 > rt.x[-1] + 1500
    e_pnp, base, coll = vpnp(lay, x_p - size_q // 2, y_nt + TAP, side_e)
    assert e_pnp[0] == x_p
    # base ring on its collector ring, both on vss: a met1 bridge across the well's edge
    lay.rect("met1", base[0] + 500, coll[1], base[0] + 1500, base[1] + TAP)
    lay.label("met1", "p", e_pnp[0], e_pnp[1] + 1000)
    tap_strip(lay, x_nt, y_nt, x_col[-1] + 1000, y_nt + TAP, "p")
    lay.rect("met1", ring_x1, y_nt, x_nt, y_nt + TAP)

    # ---- above the pmos row: Cd at the left, over the comparators' pairs and XMd1; the reservoir's
    # MIM beside it over Rd's ten units and the reservoir string, Rd's d end next to Cd's bottom
    # tap. Every string's ends sit at its feet: vdd down to the pmos row's vdd line, d on met1 to
    # Cd, vres up a via stack to a met4 line that takes it down to its track, as d's own stack does
    # from Cd's bottom tap
    x_cw = 26000                                # Cd's well, right of the exits and Cd's vdd drop
    cd_w = 400 + (CD_M // 2) * (TAP + 600 + fingers("XCd")[1] + 2 * 290 + 600) + TAP + 400
    nd, wd, ld = STRING["XRd"]
    wd, ld = nm(wd), nm(ld)
    mim_x = x_cw + cd_w + 1500
    side_m = nm(MIM["XCr"])
    assert mim_x + side_m + 140 + 1500 < x_a0
    # Rd's units from the left (its d end) to the right (vdd), then the reservoir's from vdd to vres
    rd_x = {k: mim_x + wd // 2 + (nd - k) * RD_PITCH for k in range(1, nd + 1)}
    rr_x0 = rd_x[1] + wd // 2 + 1000 + 175
    rr_x = {k: rr_x0 + (k - 1) * R_PITCH for k in range(1, STRING["XRr"][0] + 1)}
    stripe = mim_x + 3 * side_m // 4
    assert stripe < rr_x[1] - 1000
    ch.place("vres", stripe, "m4")
    # d's stack: under Cd, at its pins' middle
    d_pins = [x for x, _ in ch.drops["d"]] + [x for dev, px in zip(prow, p_x) for n, x in dev.pins(px) if n == "d"]
    taken = [x for pts in ch.drops.values() for x, _ in pts] + p_pins
    x_d4 = free_x(min(max(sum(d_pins) // len(d_pins) // 10 * 10, x_cw + 1500), x_cw + cd_w - 1500), taken)
    assert x_d4 < x_cw + cd_w - 1000
    ch.place("d", x_d4, "m4")
    for net, (xe, _) in exits.items():
        ch.drop(net, xe, None)
    ch.place("in_lv", X_TRUNK, "touch")
    for dev, px in zip(prow, p_x):
        for net, x_pin in dev.pins(px):
            ch.place(net, x_pin, "reach")
    tracks = ch.assign()

    y_c0 = n_top + 690 + 1000
    y_p = y_c0 + (tracks - 1) * PITCH + 1000 + 690
    p_w = max(dev.w for dev in prow)
    y_pt = y_p + p_w + 700
    assert y_pt > rt.top + 1000
    for dev, px in zip(prow, p_x):
        dev.draw(lay, px, y_p, "bottom", y_pt + TAP // 2, ch)
    lay.rect("psdm", p_x[0] - 125, y_p - 125, p_x[0] + prow[0].length + 125, y_p + prow[0].w + 125)
    lay.rect("psdm", p_x[1] - 125, y_p - 125, p_right + 125, y_p + p_w + 125)
    lvt = [k for k, dev in enumerate(prow) if "lvt" in dev.kind]
    lay.rect("lvtn", p_x[lvt[0]] - 180, y_p - 180, p_x[lvt[-1]] + prow[lvt[-1]].length + 180,
             y_p + max(prow[k].w for k in lvt) + 180)
    # wells and their taps: XMr1's on vres, the rest on vdd, whose tap runs on met1 to the vdd rail
    r1 = prow[0]
    tap_strip(lay, p_x[0], y_pt, p_x[0] + r1.length, y_pt + TAP, "n")
    lay.rect("nwell", p_x[0] - 400, y_p - 400, p_x[0] + r1.length + 400, y_pt + TAP + 400)
    tap_strip(lay, p_x[1], y_pt, p_right, y_pt + TAP, "n")
    lay.rect("nwell", p_x[1] - 400, y_p - 400, p_right + 400, y_pt + TAP + 400)
    # Rt's vdd head up to the vdd line
    c, s = rt.head("vdd")
    assert s == "top"
    lay.rect("met1", rt.x[c] - 155, rt.y["top"], rt.x[c] + 155, y_pt + TAP)

    # ---- band above the pmos row: a p-tap (vss) under the band, the strings' feet above it
    y_vs = y_pt + TAP + 400 + 800
    y_foot = y_vs + TAP + 1200
    y_m0 = y_foot + Resistor.HEAD + 900      # the feet's via stacks 0.3 um below the bottom plate
    well, tap_d, (x_sv, y_sv) = mos_cap(lay, x_cw, y_vs + TAP + 400)
    assert well[2] == x_cw + cd_w

    ar = Array(lay, long_units, "top", x_a0, y_foot, wa, la)
    assert ar.x == x_col and ar.heads == ar_heads
    width = ar.x[-1] + 2000 + RAIL
    lay.rect("met1", p_right, y_pt, width - RAIL, y_pt + TAP)
    tap_strip(lay, 125, y_vs, width - RAIL - 600, y_vs + TAP, "p")     # its implant inside the cell
    # the long array's nodes: vb and vt down to their tracks, p down to the pnp's emitter, vss from
    # its top heads down a met2 line to the p-tap, vdd with the right dummy to the vdd rail, the
    # left dummy's foot to the p-tap
    for node in ("vb", "vt"):
        c, s = col[node]
        via(ar.x[c], ar.y[s], 1, 2)
        ch.settle(node, ar.x[c], ar.y[s])
    c, s = col["p"]
    via(ar.x[c], ar.y[s], 1, 2)
    lay.wire("met2", ar.x[c], ar.y[s], ar.x[c], e_pnp[1], 200)
    via(ar.x[c], e_pnp[1], 1, 2)
    c, s = col["vss"]
    via(ar.x[c], ar.y[s], 1, 2)
    lay.wire("met2", ar.x[c], ar.y[s], ar.x[c], y_vs + TAP // 2, 200)
    via(ar.x[c], y_vs + TAP // 2, 1, 2)
    c, s = col["vdd"]
    lay.rect("met1", ar.x[c] - 155, ar.y[s] - 600, width, ar.y[s] + 600)
    lay.rect("met1", ar.x[0] - 155, y_vs, ar.x[0] + 155, ar.y["bottom"])
    # Cd's gates: the strap's end down on met2 to the vdd line
    lay.wire("met2", x_sv, y_sv, x_sv, y_pt + TAP // 2, 200)
    via(x_sv, y_pt + TAP // 2, 1, 2)

    rd = {k: Resistor(lay, rd_x[k], y_foot + Resistor.HEAD + ld // 2, wd, ld) for k in rd_x}
    _, wr, lr = STRING["XRr"]
    rr = {k: string_unit(lay, x, y_foot, nm(wr), nm(lr)) for k, x in rr_x.items()}
    rd_top = y_foot + 2 * Resistor.HEAD + ld
    array_implants(lay, rd_x[nd] - wd // 2, y_foot, rr_x[len(rr_x)] + nm(wr) // 2,
                   max(rd_top, rr[1].ends["top"][1] + 1000))
    # links between a string's neighbours: the head (top) or the foot
    for group, half in ((rd, wd // 2 - 20), (rr, 155)):
        for k in range(1, len(group)):
            a, b = group[k], group[k + 1]
            end = "top" if k % 2 else "bottom"
            ya = a.ends[end][1]
            lay.rect("met1", min(a.x, b.x) - half, ya - 600, max(a.x, b.x) + half, ya + 600)
    # Rd's and the reservoir string's vdd ends side by side: one link, one drop to the vdd line
    y_f = rd[1].ends["bottom"][1]
    lay.rect("met1", rd[1].x, y_f - 600, rr[1].x + 155, y_f + 600)
    x_vd = rr[1].x
    via(x_vd, y_f, 1, 2)
    lay.wire("met2", x_vd, y_f, x_vd, y_pt + TAP // 2, 200)
    via(x_vd, y_pt + TAP // 2, 1, 2)
    # d: Rd's end on met1 to Cd's bottom tap
    xr, yr = rd[nd].ends["bottom"]
    lay.rect("met1", tap_d[2] - TAP, tap_d[1], xr, yr + 600)
    # vres: the reservoir string's end up to met4 and across to the MIM's stripe
    xr, yr = rr[len(rr)].ends["bottom"]
    via(xr, yr, 1, 4)
    lay.wire("met4", stripe, yr, xr, yr, 500)
    # d's stack on Cd's bottom tap
    via(x_d4, (tap_d[1] + tap_d[3]) // 2, 1, 4)

    # the MIM: bottom plate (met3) on vss through a via stack to the p-tap, top plate (met4) down
    # from a stripe to its track
    top = max(y_m0 + side_m + 140, well[3], rd_top, ar.top) + 800
    mim(lay, mim_x, y_m0, side_m, y_m0 + side_m - 50)
    xv = free_x(mim_x + 1500, [x_vd] + [xe for xe, _ in exits.values()])
    lay.rect("met3", xv - 400, y_vs + TAP // 2 - 250, xv + 400, y_m0)
    via(xv, y_vs + TAP // 2, 1, 3)

    # exits: up from the track to a jog, right on met2 to the pin's column, up to a met3 pad at the
    # top edge
    y_jog = y_vs + TAP + 800
    for k, (net, (xe, xp)) in enumerate(sorted(exits.items(), key=lambda item: -item[1][1])):
        yj = y_jog + k * 1000
        ch.settle(net, xe, yj)
        lay.wire("met2", xe, yj, xp, yj, 200)
        lay.wire("met2", xp, yj, xp, top - 500, 200)
        via(xp, top - 500, 2, 3)
        lay.rect("met3", xp - 500, top - 1000, xp + 500, top)
        lay.label("met3", net, xp, top - 500, port=True)

    ch.draw(y_c0)
    lay.rect("met4", stripe - 250, ch.y["vres"] - 250, stripe + 250, y_m0 + 200)
    lay.rect("met4", x_d4 - 250, ch.y["d"] - 250, x_d4 + 250, (tap_d[1] + tap_d[3]) // 2 + 250)
    # internal nets that the benches read or may read, labelled on their tracks
    for net in ("sh", "rx", "d", "vt", "vt2", "db", "eb", "vres"):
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

import pathlib
import re
import sys

from draw import (SD, TAP, Layout, Mos, Resistor, abba, alternate, array_implants, centroid, check_sizes, finger_sizes,
                  mim, nm, ring, snap, span, tap_strip, write)

# sizes as in cells/tgc.spice: total w (um), l (um), fingers
SIZE = {
    "XMb0": (24, 1, 4), "XMb1": (48, 1, 8), "XMb2": (6.3, 1, 1), "XMt": (50.4, 1, 8),
    "XM1": (74, 1.12, 12), "XM2": (74, 1.12, 12), "XM3": (84, 1.73, 14), "XM4": (84, 1.73, 14),
    "XM5": (228, 1, 38), "XM6": (113.4, 1, 18),
    "XMc0": (24, 0.35, 4), "XMc1": (19.5, 0.35, 3), "XMc2": (15, 0.35, 2), "XMc3": (12, 0.35, 2),
    "XMc4": (9, 0.35, 2), "XMc5": (7.5, 0.35, 1), "XMc6": (6, 0.35, 1),
    "XRz": (1, 3.0, 1), "XRl1": (4, 1.35, 1),
}
SIZE.update({f"XMs{j}": (16, 0.35, 4) for j in range(8)})
SIZE.update({f"XMk{j}": (0.42, 0.35, 1) for j in range(7)})
DRIVER_L = [0.35, 0.43, 0.56, 0.7, 0.92, 1.1, 1.4]
SIZE.update({f"XMd{j}": (0.42, length, 1) for j, length in enumerate(DRIVER_L)})
# miller capacitor sides, placed left to right: the left group, then the right group
CAP_SIDE = {"XCc0": 21.87, "XCc7": 21.16, "XCc1": 19.69, "XCc2": 17.24, "XCc3": 15.41, "XCc4": 13.32,
            "XCc5": 12.14, "XCc6": 10.84}
# decoder and driver gates: (p w, n w) in um, as in the gate subcircuits
GATE_W = {"inv": (1.3, 0.65), "nand2": (1.3, 1), "nand3": (1.3, 3), "nor2": (2.6, 0.65)}

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "tgc.spice"
LOGIC_SD = 800      # wider strips in the logic, so every gate and output drops on its own met2 line
MAX_TRACKS = 16
TRACK_PITCH = 1200  # channel tracks 0.7 um apart: less coupling between decoder lines
STREET_PITCH = 1400
STREET_ORDER = [0, 4, 1, 5, 2, 6, 3, 7]     # taps of successive codes never side by side
GAP_X = 700         # between columns: 0.38 um of implant space


def schematic():
    """the ladder units and the decoder's gates, read from the schematic, after checking sizes"""
    check_sizes("layout/tgc.py", SCHEMATIC, SIZE)
    text = SCHEMATIC.read_text()
    wrong = []
    for name, side in CAP_SIDE.items():
        match = re.search(rf"^{name} .* w=(\S+) l=(\S+)", text, re.M)
        if not match or float(match.group(1)) != side or float(match.group(2)) != side:
            wrong.append(name)
    units = re.findall(r"^XRl\d+ (\S+) (\S+) vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", text, re.M)
    if len(units) != 81 or any((w, l) != ("4", "1.35") for _, _, w, l in units):
        wrong.append("ladder units")
    gates = re.findall(r"^(X[dgi]\w+) (.*) vdd vss (tgc_\w+)$", text, re.M)
    drivers = re.findall(r"^Xmiller(\d) (\S+) (\S+) (\S+) vdd vss tgc_slow_buffer$", text, re.M)
    for kind, (p, n) in GATE_W.items():
        body = text[text.index(f".subckt tgc_{kind} "):]
        body = body[:body.index(".ends")]
        widths = sorted({float(w) for w in re.findall(r" w=(\S+)", body)})
        if widths != sorted({p, n}):
            wrong.append(f"tgc_{kind} widths")
    if wrong:
        sys.exit("layout/tgc.py: differs from tgc.spice: " + ", ".join(wrong))
    return [(a, b) for a, b, _, _ in units], [(name, pins.split(), kind[4:]) for name, pins, kind in gates], drivers


def fingers(name):
    return finger_sizes(SIZE, name, snapped=True)


class Logic:
    """one row of static cmos columns: nmos on a p-tap rail, pmos under an n-tap rail, the gates'
    poly joined across the gap, contacted there and dropped on met2 to a channel of met3 tracks below"""

    def __init__(self, lay, y_rail):
        self.lay = lay
        self.tracks = {}
        self.y_track = {}
        self.y_rail_n = y_rail                      # vss rail
        wn = max(nm(n) for _, n in GATE_W.values())
        self.y_n = self.y_rail_n + TAP + 900        # nmos diffusion bottom
        self.y_c = self.y_n + wn + 600              # gate contacts
        self.y_p = self.y_n + wn + 1500             # pmos diffusion bottom
        self.y_ib = self.y_p + 2000                 # ib line for the drivers' current sources
        self.y_rail_p = self.y_p + 3200             # vdd rail
        self.top = self.y_rail_p + TAP
        self.pins = {}                              # net -> [(x, y_from)]
        self.ib_x = []

    def track_y(self, k):
        return self.y_rail_n - 900 - k * TRACK_PITCH

    def pin(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def pad(self, x):
        lay, y = self.lay, self.y_c
        lay.box("poly", x, y, 350)
        lay.box("licon", x, y, 170)
        lay.box("npc", x, y, 370)
        lay.box("li", x, y, 330, 230)
        lay.box("mcon", x, y, 170)
        lay.box("met1", x, y, 350, 290)
        lay.via(x, y, 1, 2)

    def column(self, x, gates, nnets, pnets, wn, wp, out, pout=None):
        """nmos and pmos of one gate; returns the column's right edge"""
        lay = self.lay
        n = Mos(lay, x, self.y_n, "n", wn, 150, nnets, sd=LOGIC_SD)
        p = Mos(lay, x, self.y_p, "p", wp, 150, pnets, sd=LOGIC_SD)
        for i, net in enumerate(gates):
            u = n.gate_u(i)
            lay.rect("poly", x + u, self.y_n + wn, x + u + 150, self.y_p)
            self.pad(x + u + 75)
            self.pin(net, x + u + 75, self.y_c)
        for j, net in enumerate(nnets):
            if net == "vss":
                n.extend(j, self.y_rail_n + TAP // 2 - self.y_n)
        for j, net in enumerate(pnets):
            if net == "vdd":
                p.extend(j, self.y_rail_p + TAP // 2 - self.y_p)
        jn = nnets.index(out)
        xo, yo = n.at(jn)
        lay.via(xo, yo, 1, 2)
        pout = pout or out
        xs = [p.at(j)[0] for j, net in enumerate(pnets) if net == pout]
        if pout == out:
            yj = self.y_p + min(wp, 1300) // 2
            for xp in xs:
                lay.via(xp, yj, 1, 2)
            lay.rect("met2", min(xs + [xo]) - 100, yj - 100, max(xs + [xo]) + 100, yj + 100)
            lay.wire("met2", xo, yo, xo, yj, 200)
        self.pin(out, xo, yo)
        return n, p

    def gate(self, x, kind, pins):
        *inputs, y = pins
        wp, wn = (nm(v) for v in GATE_W[kind])
        if kind == "inv":
            n, p = self.column(x, inputs, ["vss", y], ["vdd", y], wn, wp, y)
        elif kind == "nand2":
            n, p = self.column(x, inputs, [y, "x_" + y, "vss"], ["vdd", y, "vdd"], wn, wp, y)
        elif kind == "nand3":
            n, p = self.column(x, inputs, [y, "x1_" + y, "x2_" + y, "vss"], ["vdd", y, "vdd", y], wn, wp, y)
        else:
            n, p = self.column(x, inputs, ["vss", y, "vss"], ["vdd", "x_" + y, y], wn, wp, y)
        return x + max(n.length, p.length)

    def driver(self, x, a, y, z, length):
        """tgc_slow_buffer and its current source: inverter a to x, then x to y with the pull-up
        through the lvt source (gate on ib) beside it"""
        lay = self.lay
        xn = "x_" + y
        n1, p1 = self.column(x, [a], ["vss", xn], ["vdd", xn], nm(0.65), nm(1.3), xn)
        x2 = x + n1.length + GAP_X
        n2, p2 = self.column(x2, [xn], ["vss", y], ["vdd", z], nm(0.65), nm(0.42), y, pout=z)
        x3 = x2 + n2.length + GAP_X
        src = Mos(lay, x3, self.y_p, "plvt", nm(0.42), nm(length), [z, y], top={0}, sd=LOGIC_SD)
        # z: a met1 bridge between the two pmos strips
        zx0 = p2.at(1)[0]
        zx1 = src.at(0)[0]
        lay.rect("met1", zx0, self.y_p + 25, zx1, self.y_p + 395)
        # y: the source's drain to the nmos drain, on met2
        xy, yy = src.at(1)
        xo = n2.at(1)[0]
        lay.via(xy, yy, 1, 2)
        lay.rect("met2", xo - 100, yy - 100, xy + 100, yy + 100)
        lay.wire("met2", xo, n2.at(1)[1], xo, yy, 200)
        bar = src.bar([0], "top")
        bx = x3 + (bar[0] + bar[1]) // 2
        lay.via(bx, self.y_p + bar[2], 1, 2)
        lay.wire("met2", bx, self.y_p + bar[2], bx, self.y_ib, 200)
        self.ib_x.append(bx)
        return x3 + src.length

    def finish(self, x0, x1, exits):
        """rails, the ib line, and every net's drops onto its met3 track; tracks are given in order
        of their left ends, each to the lowest one free there; exits: net -> x beyond the row"""
        lay = self.lay
        tap_strip(lay, x0, self.y_rail_n, x1, self.y_rail_n + TAP, "p")
        tap_strip(lay, x0, self.y_rail_p, x1, self.y_rail_p + TAP, "n")
        lay.rect("nwell", x0 - 180, self.y_p - 980, x1 + 180, self.top + 180)
        spans = {}
        for net, points in self.pins.items():
            xs = [x for x, _ in points] + exits.get(net, [])
            if len(xs) > 1:
                spans[net] = (min(xs), max(xs))
        free = []
        for net in sorted(spans, key=lambda n: spans[n]):
            lo, hi = spans[net]
            k = next((k for k, end in enumerate(free) if end + 1200 < lo), len(free))
            free[k:k + 1] = [hi]
            self.tracks[net] = k
        if len(free) > MAX_TRACKS:
            sys.exit(f"layout/tgc.py: the logic needs {len(free)} tracks")
        for net, k in self.tracks.items():
            y = self.track_y(k)
            self.y_track[net] = y
            for x, y0 in self.pins[net]:
                lay.wire("met2", x, y0, x, y, 200)
                lay.via(x, y, 2, 3)
            lo, hi = spans[net]
            lay.rect("met3", lo - 250, y - 250, hi + 250, y + 250)


def build():
    units, gates, drivers = schematic()
    lay = Layout("tgc")
    via = lay.via

    # x plan: analog column, street of the tap-switch gates, switch column, ladder
    x_vss, x_vdd, x_out = 205, 1100, 2200
    x_left = 2800                   # analog devices start
    p_right = 42000                 # p-ring of the nmos rows
    x_ib = 71900                    # ib trunk, met4, right of the bias mirror
    n_right = x_ib + 1000           # n-ring of the pmos rows
    x_shield = n_right - 205        # vdd on met4 between ib and the tap switches' gates
    x_street = [n_right + 800 + STREET_PITCH * STREET_ORDER.index(j) for j in range(8)]   # swb0..7, met4
    ws, ls, nfs = fingers("XMs0")
    x_sw = max(x_street) + 1300     # tap switch diffusion, left edge
    x_inm = x_sw + 800              # inm and tap lines over the switches, strips on li
    x_t = x_sw + ws - 800
    x_lad = x_sw + ws + 3000        # ladder array, left edge of the dummy column
    x_tail = (8000, 18000, 28000, 38000)
    x_d1 = (12000, 32000)
    x_n1 = (14000, 34000)
    x_nb = 41000

    # nmos rows in a p-ring: mirror row (nb), input pair
    wm, lm, _ = fingers("XMt")
    assert fingers("XM6")[:2] == fingers("XMb2")[:2] == (wm, lm)
    y_m = 2400
    # drains of tail (T) and sink (O), two fingers each, interleaved; the nb diode's finger at the end
    drains = "OOTOOTOTOOTOO"
    assert drains.count("T") * 2 == SIZE["XMt"][2] and drains.count("O") * 2 == SIZE["XM6"][2]
    nets = ["vss", "vss"]
    for d in drains:
        nets += ["tail" if d == "T" else "out", "vss"]
    nets += ["nb", "nb"]
    last = len(nets) - 2
    mirror = Mos(lay, 3000, y_m, "n", wm, lm, nets, top=range(1, last), bottom={0, last})
    for j, net in enumerate(nets):
        if net == "vss":
            mirror.extend(j, 205 - y_m)
    nb_bar = mirror.bar(range(1, last), "top", tie=[last])
    mirror.strap(nb_bar, x_nb - mirror.x)
    via(x_nb, y_m + nb_bar[2], 1, 3)
    mirror.bar([0], "bottom", tie=[0, 1])
    mirror.bar([last], "bottom", tie=[last, last + 1])
    span(lay, "met2", mirror.track("tail", 1500) + list(x_tail), y_m + 1500)
    span(lay, "met2", mirror.track("out", 3150) + [x_out], y_m + 3150)
    via(x_out, y_m + 3150, 2, 3)
    lay.label("met2", "tail", x_tail[0], y_m + 1500)

    w1, l1, nf1 = fingers("XM1")
    y_p = 11500
    nets, roles = centroid(nf1 // 2, "d1", "n1", "tail")
    a_gates = [i for i, g in enumerate(roles) if g == "A"]
    b_gates = [i for i, g in enumerate(roles) if g == "B"]
    last = len(roles) - 1
    # strips on li and bars 0.8 um off the diffusion, for less of inm on d1, tail and in
    pair = Mos(lay, 3300, y_p, "nlvt", w1, l1, nets, top=a_gates, bottom=b_gates + [0, last], li_only=True,
               gap=550)
    inm_bar = pair.bar(a_gates, "top")
    in_bar = pair.bar(b_gates, "bottom")
    pair.bar([0], "bottom", tie=[0, 1])
    pair.bar([last], "bottom", tie=[last, last + 1])
    for net, v, reach in (("tail", 1000, x_tail), ("d1", 3000, x_d1), ("n1", 5000, x_n1)):
        span(lay, "met2", pair.track(net, v) + list(reach), y_p + v)
        for x in reach:
            via(x, y_p + v, 2, 3)
    for x in x_tail:
        via(x, y_m + 1500, 2, 3)
        lay.wire("met3", x, y_m + 1500, x, y_p + 1000, 500)
    # in: the b gates' strap, out to the left; inm: the a gates' strap, out to the right
    y_in = y_p + in_bar[2]
    via(pair.x + in_bar[0] + 160, y_in, 1, 2)
    lay.wire("met2", x_left, y_in, pair.x + in_bar[0] + 160, y_in)
    lay.label("met2", "in", x_left, y_in, port=True)
    y_inm = y_p + inm_bar[2]
    x_up = pair.x + inm_bar[1] - 160
    via(x_up, y_inm, 1, 2)
    lay.wire("met2", x_up, y_inm, x_inm, y_inm, 140)      # minimum width
    lay.label("met2", "inm", p_right + 2000, y_inm)
    p_top = y_inm + 1800 + TAP
    ring(lay, 0, 0, p_right, p_top, "p")
    lay.label("met1", "vss", 205, 1500, port=True)
    via(x_vss, 205, 1, 4)

    # pmos rows in an n-ring: loads, then the second stage and the bias mirror
    n_ring0 = p_top + 680
    w3, l3, nf3 = fingers("XM3")
    y_l = n_ring0 + TAP + 1000 + 690
    nets = ["vdd", "vdd"]
    for side in abba(nf3 // 2):
        nets += ["d1" if side == "A" else "n1", "vdd"]
    nets.append("vdd")
    last = len(nets) - 2
    loads = Mos(lay, x_left, y_l, "plvt", w3, l3, nets, bottom=range(1, last), top={0, last})
    d1_bar = loads.bar(range(1, last), "bottom")
    for x in x_d1:
        via(x, y_l + d1_bar[2], 1, 3)
    loads.bar([0], "top", tie=[0, 1])
    loads.bar([last], "top", tie=[last, last + 1])
    t_mid = y_l + w3 + 1300
    for net, v, reach in (("d1", 1500, x_d1), ("n1", 4500, x_n1)):
        span(lay, "met2", loads.track(net, v) + list(reach), y_l + v)
        for x in reach:
            via(x, y_l + v, 2, 3)
    for x in x_d1:
        lay.wire("met3", x, y_p + 3000, x, y_l + 1500, 500)
    lay.label("met3", "d1", x_d1[0], y_l - 1500)
    tap_strip(lay, TAP, t_mid, n_right - TAP, t_mid + TAP, "n")
    for j, net in enumerate(nets):
        if net == "vdd":
            loads.extend(j, t_mid + 200 - y_l)

    w5, l5, nf5 = fingers("XM5")
    y_s = t_mid + TAP + 1000 + 690
    second = Mos(lay, x_left, y_s, "plvt", w5, l5, alternate("vdd", "out", nf5), top=range(nf5))
    n1_bar = second.bar(range(nf5), "top")
    for x in x_n1:
        via(x, y_s + n1_bar[2], 1, 3)
    span(lay, "met2", second.track("out", 1500) + [x_out], y_s + 1500)
    via(x_out, y_s + 1500, 2, 3)
    wb, lb, _ = fingers("XMb0")
    assert fingers("XMb1")[:2] == (wb, lb)
    bias_drains = "NINNIN"
    nets = ["vdd", "vdd"]
    for d in bias_drains:
        nets += ["ib" if d == "I" else "nb", "vdd"]
    nets.append("vdd")
    last = len(nets) - 2
    bias = Mos(lay, second.x + second.length + 1000, y_s, "plvt", wb, lb, nets, top=range(1, last),
               bottom={0, last})
    ib_bar = bias.bar(range(1, last), "top", tie=[j for j, net in enumerate(nets) if net == "ib"])
    bias.strap(ib_bar, x_ib - bias.x)
    via(x_ib, y_s + ib_bar[2], 1, 4)
    lay.label("met1", "ib", bias.x + ib_bar[0] + 300, y_s + ib_bar[2], port=True)
    bias.bar([0], "bottom", tie=[0, 1])
    bias.bar([last], "bottom", tie=[last, last + 1])
    span(lay, "met2", bias.track("nb", 4500) + [x_nb], y_s + 4500)
    via(x_nb, y_s + 4500, 2, 3)
    lay.wire("met3", x_nb, y_m + nb_bar[2], x_nb, y_s + 4500, 500)
    lay.label("met3", "nb", x_nb, y_s - 2000)
    for m in (second, bias):
        for j, net in enumerate(m.nets):
            if net == "vdd":
                m.extend(j, t_mid + 200 - y_s)
    for x in x_n1:
        lay.wire("met3", x, y_p + 5000, x, y_s + n1_bar[2], 500)
    lay.label("met3", "n1", x_n1[0], y_l - 1500)
    n_top = y_s + n1_bar[2] + 1500 + TAP
    ring(lay, 0, n_ring0, n_right, n_top, "n")
    lay.rect("nwell", -180, n_ring0 - 180, n_right + 180, n_top + 180)
    lay.label("met1", "vdd", 205, n_ring0 + 3000, port=True)
    lay.rect("met1", 205, n_ring0 + 1500, x_vdd + 160, n_ring0 + 1900)
    via(x_vdd, n_ring0 + 1700, 1, 4)
    lay.wire("met3", x_out, y_m + 3150, x_out, y_s + 1500, 500)

    # nulling resistor above the n-ring, on the n1 trunk
    wz, lz = nm(SIZE["XRz"][0]), nm(SIZE["XRz"][1])
    xz = x_n1[1]
    yz = n_top + 600 + Resistor.HEAD + lz // 2
    rz = Resistor(lay, xz, yz, wz, lz)
    array_implants(lay, xz - wz // 2, yz - lz // 2 - Resistor.HEAD, xz + wz // 2, yz + lz // 2 + Resistor.HEAD)
    lay.wire("met3", xz, y_s + n1_bar[2], xz, rz.ends["bottom"][1], 500)
    via(*rz.ends["bottom"], 1, 3)

    # tap switches, one column beside the ladder, tap 7 lowest; gates on the left, met1 strips to
    # inm and the tap on the right
    pitch_sw = 4100
    y_sw = {j: 2400 + (7 - j) * pitch_sw for j in range(8)}
    switches = {}
    for j in range(8):
        sw = Mos(lay, x_sw, y_sw[j], "plvt", ws, ls, alternate(f"t{j}", "inm", nfs), bottom=range(nfs),
                 vertical=True, li_only=True)
        su0, su1, vc = sw.bar(range(nfs), "bottom")
        yc = y_sw[j] + (su0 + su1) // 2
        lay.rect("met1", x_street[j] - 160, yc - 145, x_sw + vc, yc + 145)
        via(x_street[j], yc, 1, 4)
        for k, net in enumerate(sw.nets):
            x = x_inm if net == "inm" else x_t
            sw.land(k, x - x_sw)
            via(x, sw.at(k, x - x_sw)[1], 1, 2)
        ts = [sw.at(k)[1] for k, net in enumerate(sw.nets) if net != "inm"]
        lay.wire("met2", x_t, min(ts), x_t, max(ts))
        via(x_t, yc, 2, 3)
        switches[j] = yc
    sw_top = y_sw[0] + sw.length
    lay.wire("met2", x_inm, y_sw[7], x_inm, sw_top, 140)
    nw_sw = (x_sw - 600, 1500, x_sw + ws + 1500, sw_top + 1600)
    tap_strip(lay, nw_sw[0] + 300, sw_top + 800, nw_sw[2] - 300, sw_top + 800 + TAP, "n")
    tap_strip(lay, x_sw + ws + 600, nw_sw[1] + 300, x_sw + ws + 600 + TAP, sw_top + 800, "n")
    lay.rect("nwell", *nw_sw)
    lay.rect("met1", n_right - 205, sw_top + 850, nw_sw[0] + 500, sw_top + 1160)

    # ladder: 81 units in 9 rows of 9 with a dummy at each end, in series row by row (serpentine);
    # every node sits on heads of adjacent units; taps leave on met3 at their switch's height
    wr, lr = nm(4), nm(1.35)
    pitch_x, pitch_y = wr + 480, 2 * (lr // 2 + Resistor.HEAD) + 1000
    y_lad = 1800
    per_row = 9
    rows = len(units) // per_row

    def centre(r, c):
        return x_lad + c * pitch_x + wr // 2, y_lad + r * pitch_y + lr // 2 + Resistor.HEAD

    heads = {}                      # node -> [(r, c, side)]
    side_of = {}
    for i, (a, b) in enumerate(units):
        r, k = divmod(i, per_row)
        c = k + 1 if r % 2 == 0 else per_row - k
        sa = "bottom" if k == 0 else side_of[a]
        sb = "top" if sa == "bottom" else "bottom"
        side_of[b] = sb
        heads.setdefault(a, []).append((r, c, sa))
        heads.setdefault(b, []).append((r, c, sb))
    res = {}
    for r in range(rows):
        for c in range(per_row + 2):
            res[r, c] = Resistor(lay, *centre(r, c), wr, lr)
    array_implants(lay, x_lad, y_lad, x_lad + (per_row + 2) * pitch_x - 480, y_lad + rows * pitch_y - 1000)
    for node, places in heads.items():
        places = sorted(set(places))
        for (r0, c0, s0), (r1, c1, s1) in zip(places, places[1:]):
            p0, p1 = res[r0, c0].ends[s0], res[r1, c1].ends[s1]
            if r0 == r1 and s0 == s1 and abs(c1 - c0) == 1:
                lay.rect("met1", min(p0[0], p1[0]), p0[1] - 600, max(p0[0], p1[0]), p0[1] + 600)
            elif c0 == c1 and (s0, s1) == ("top", "bottom") and r1 == r0 + 1:
                lay.rect("met1", p0[0] - 1500, p0[1], p0[0] + 1500, p1[1])
            elif c0 == c1:
                via(*p0, 1, 2)
                via(*p1, 1, 2)
                lay.wire("met2", p0[0], p0[1], p1[0], p1[1], 400)
            else:
                sys.exit(f"layout/tgc.py: ladder node {node} joins units apart")
    # dummies: both heads to vss, down a met2 line to the p-tap under the array
    tap_strip(lay, p_right, 0, x_lad + (per_row + 2) * pitch_x, TAP, "p")
    for c in (0, per_row + 1):
        x = centre(0, c)[0]
        for r in range(rows):
            for s in ("bottom", "top"):
                via(*res[r, c].ends[s], 1, 2)
        via(x, 205, 1, 2)
        lay.wire("met2", x, 205, x, res[rows - 1, c].ends["top"][1], 400)
    # vref and out at the ends of the chain
    r, c, s = heads["vref"][0]
    lay.label("met1", "vref", *res[r, c].ends[s], port=True)
    # the ladder node that each tap switch takes
    taps = {j: f"t{j}" for j in range(8)}
    for j, node in taps.items():
        r, c, s = max(heads[node])
        x, y = res[r, c].ends[s]
        via(x, y, 1, 2)
        lay.wire("met2", x, y, x, switches[j], 400)
        via(x, switches[j], 2, 3)
        lay.wire("met3", x_t, switches[j], x, switches[j], 500)
        lay.label("met3", node, x_t + 2000, switches[j])
    r, c, s = max(heads["out"])
    x_lad_out, y_lad_out = res[r, c].ends[s]
    lad_top = y_lad + rows * pitch_y

    # miller capacitors in one row, bottom plates on out; left group over the analog column,
    # right group over the ladder
    y_cap = lad_top + 1200
    tall = max(nm(s) for s in CAP_SIDE.values())
    y_tie = y_cap + tall + 100              # plate ties, over the capacitors' top edge
    y_sub = y_tie + 1300                    # their p-tap strip, on vss
    y_strip = y_sub + TAP + 400             # n-well of the miller switches
    y_msw = y_strip + 1400                  # their diffusion
    v_nc, v_nz = 1000, 3000
    y_nz = y_msw + v_nz
    caps = {}
    x = 1500
    for name, side in CAP_SIDE.items():
        if name == "XCc2":
            x = max(x_street) + 1200
        j = name[3]
        reach = y_nz if j == "7" else y_msw + v_nc
        caps[j] = (x, nm(side), mim(lay, x, y_cap, nm(side), reach))
        x += nm(side) + 1000
    cap_right = x - 1000
    left_end = caps["1"][0] + caps["1"][1]
    lay.rect("met3", 1360, y_cap - 140, left_end + 140, y_cap + tall + 140)
    lay.rect("met3", caps["2"][0] - 140, y_cap - 140, cap_right + 140, y_cap + tall + 140)
    # out between the groups, under the street on met2
    xa, xb = left_end + 1000, caps["2"][0] - 1000
    lay.rect("met3", left_end, y_cap + 100, xa + 300, y_cap + 1100)
    lay.rect("met3", xb - 300, y_cap + 100, caps["2"][0], y_cap + 1100)
    via(xa, y_cap + 600, 2, 3)
    via(xb, y_cap + 600, 2, 3)
    lay.wire("met2", xa, y_cap + 600, xb, y_cap + 600, 600)
    lay.wire("met3", x_out, y_s + 1500, x_out, y_cap, 500)
    via(x_lad_out, y_lad_out, 1, 3)
    lay.wire("met3", x_lad_out, y_lad_out, x_lad_out, y_cap, 500)
    lay.label("met3", "out", x_out, y_cap - 1500, port=True)
    for stripe in caps["7"][2]:
        via(stripe, y_nz, 3, 4)

    # miller switches above their capacitors; right of each right stripe, the nfet that ties the
    # plate to out while the switch is off, its gate on the switch's strap
    width = cap_right + 1500
    tap_strip(lay, 300, y_strip, width - 300, y_strip + TAP, "n")
    via(x_vdd, y_strip + 205, 1, 4)
    tap_strip(lay, 300, y_sub, width - 300, y_sub + TAP, "p")
    via(x_vss, y_sub + 205, 1, 4)
    msw = {}
    strip_top = 0
    for j in range(7):
        wc, lc, nfc = fingers(f"XMc{j}")
        cx, side, stripes = caps[str(j)]
        m = Mos(lay, cx + side // 2 - (nfc * lc + (nfc + 1) * 290) // 2, y_msw, "plvt", wc, lc,
                alternate("nz", f"nc{j}", nfc), top=range(nfc))
        for k, net in enumerate(m.nets):
            if net == "nz":
                x, y = m.at(k, v_nz)
                via(x, y, 1, 3)
        xs = m.track(f"nc{j}", v_nc)
        span(lay, "met2", xs + stripes, y_msw + v_nc, 400)
        for stripe in stripes:
            via(stripe, y_msw + v_nc, 2, 4)
        bar = m.bar(range(nfc), "top")
        msw[j] = (m, bar)
        strip_top = max(strip_top, y_msw + wc + 690)
        wk, lk, _ = fingers(f"XMk{j}")
        tie = Mos(lay, stripes[1] - SD // 2, y_tie, "nlvt", wk, lk, [f"nc{j}", "out"], top={0})
        (xd, yd), (xt, yt) = tie.at(0), tie.at(1)
        via(xd, yd, 1, 2)
        lay.wire("met2", xd, yd, xd, y_msw + v_nc, 200)
        via(xt, yt, 1, 3)
        tie_bar = tie.bar([0], "top")
        tie.strap(tie_bar, tie.strip_u(1))
        m.strap(bar, xt - m.x)
        via(xt, y_tie + tie_bar[2], 1, 2)
        via(xt, y_msw + bar[2], 1, 2)
        lay.wire("met2", xt, y_tie + tie_bar[2], xt, y_msw + bar[2], 200)
    lay.rect("met3", 2500, y_nz - 250, width - 2500, y_nz + 250)
    lay.label("met3", "nz", 2600, y_nz)
    lay.wire("met2", xz, rz.ends["top"][1], xz, y_nz)
    via(*rz.ends["top"], 1, 2)
    via(xz, y_nz, 2, 3)
    lay.rect("nwell", 0, y_strip - 180, width, strip_top + 500)

    # decoder and drivers: one row at the top, far from inm, each driver over its miller switch
    logic = Logic(lay, strip_top + 1800 + MAX_TRACKS * TRACK_PITCH)
    zones = []
    for j, a, y, z in drivers:
        cx, side, _ = caps[j]
        x0 = cx + side // 2 - 3500
        zones.append((x0 - GAP_X, logic.driver(x0, a, y, z, DRIVER_L[int(j)]) + GAP_X))
    x = 2500
    for name, pins, kind in gates:
        inputs = len(pins) - 1
        width = (inputs + 1) * LOGIC_SD + inputs * 150
        for z0, z1 in sorted(zones):
            if x < z1 and x + width > z0:
                x = z1
        x = logic.gate(x, kind, pins) + GAP_X
    exits = {f"code{k}": [1500] for k in range(3)}
    exits.update({f"swb{j}": [x_street[j]] for j in range(8)})
    if x > cap_right + 1500:
        sys.exit("layout/tgc.py: the logic row overruns the capacitor row")
    logic.finish(0, cap_right + 1500, exits)
    for k in range(3):
        lay.label("met3", f"code{k}", 1500, logic.y_track[f"code{k}"], port=True)
    for j in range(8):
        y = logic.y_track[f"swb{j}"]
        via(x_street[j], y, 3, 4)
        lay.wire("met4", x_street[j], switches[j], x_street[j], y, 300)
    for j in range(7):
        (xo, yo), = logic.pins[f"miller{j}"]
        m, bar = msw[j]
        m.strap(bar, xo - m.x)
        yb = y_msw + bar[2]
        via(xo, yb, 1, 2)
        lay.wire("met2", xo, yb, xo, yo, 200)
    lay.rect("met2", min(logic.ib_x + [x_ib]) - 250, logic.y_ib - 150, max(logic.ib_x + [x_ib]) + 250,
             logic.y_ib + 150)
    via(x_ib, logic.y_ib, 2, 4)
    lay.wire("met4", x_ib, y_s + ib_bar[2], x_ib, logic.y_ib, 400)
    via(x_shield, n_top - 205, 1, 4)
    via(x_shield, logic.y_rail_p + TAP // 2, 1, 4)
    lay.wire("met4", x_shield, n_top - 205, x_shield, logic.y_rail_p + TAP // 2, 300)
    # supplies: met4 trunks at the left edge
    via(x_vss, logic.y_rail_n + TAP // 2, 1, 4)
    lay.wire("met4", x_vss, 205, x_vss, logic.y_rail_n + TAP // 2, 400)
    via(x_vdd, logic.y_rail_p + TAP // 2, 1, 4)
    lay.wire("met4", x_vdd, n_ring0 + 1700, x_vdd, logic.y_rail_p + TAP // 2, 400)
    return lay


def main():
    lay = build()
    write(lay.cell, ROOT / "build" / "gds" / "tgc.gds")


if __name__ == "__main__":
    main()

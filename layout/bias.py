import pathlib
import re
import sys

from draw import (SD, TAP, Layout, Mos, Resistor, Strips, abba, array_implants, assign_tracks, check_sizes,
                  finger_sizes, mim, nm, snap, span, tap_strip, write)

# sizes as in cells/bias.spice: total w (um), l (um), fingers
SIZE = {
    "XP1": (40, 4, 4), "XP2": (40, 4, 4), "XPC1": (20, 1, 2), "XPC2": (20, 1, 2),
    "XM1": (12, 4, 2), "XM2a": (12, 4, 2), "XM2b": (12, 4, 2), "XM2c": (12, 4, 2), "XM2d": (12, 4, 2),
    "XMC1": (12, 1, 2), "XMC2": (12, 1, 2),
    "XPB": (5, 4, 1), "XMB": (6, 4, 1), "XPD": (20, 4, 2), "XND": (1, 4, 1),
    "XMO1": (12, 4, 2), "XMO2": (12, 4, 2), "XMO3": (12, 4, 2), "XMOC2": (12, 1, 2), "XMOC3": (12, 1, 2),
    "XPSa": (0.42, 20, 1), "XPSb": (0.42, 20, 1), "XPSc": (0.42, 20, 1), "XMS": (2, 1, 1),
    "XMK1": (1, 0.5, 1), "XMK2": (1, 0.5, 1),
    "XPT": (4, 4, 1), "XMR": (0.42, 0.5, 1), "XML": (0.42, 0.5, 1),
    "XVP": (2, 2, 1), "XVN": (0.42, 4, 1), "XVM": (4.2, 4, 1), "XVU": (0.42, 20, 1),
    "XST1": (1, 0.35, 1), "XST2": (1, 0.35, 1), "XST3": (1, 0.35, 1),
    "XST4": (0.5, 0.5, 1), "XST5": (0.5, 0.5, 1), "XST6": (0.5, 0.5, 1),
    "XI1P": (1, 0.15, 1), "XI1N": (0.42, 0.15, 1), "XI2P": (2, 0.35, 1), "XI2N": (1, 0.15, 1),
}
R_UNIT = (1, 4.57)      # XR1a..d, w and l (um)
CT_SIDE = 23            # XCT, um

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "bias.spice"
SMALL_SD = 800          # strips of the small devices: every gate and strip drops on its own met2 line
PITCH = 900             # channel tracks, met3 0.4 um wide
GAP = 300               # between islands of one implant (lvtn merges)
GAP_VT = 800            # between lvt and standard islands
P_SHIFT = -1200         # pmos small row against the nmos one, so that no two drops of the channel meet


def check_schematic():
    # the tables above must say what the schematic says
    check_sizes("layout/bias.py", SCHEMATIC, SIZE)
    text = SCHEMATIC.read_text()
    units = re.findall(r"^XR1[a-d] \S+ \S+ vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", text, re.M)
    wrong = [] if len(units) == 4 and all((float(w), float(l)) == R_UNIT for w, l in units) else ["XR1 units"]
    match = re.search(r"^XCT .* w=(\S+) l=(\S+)", text, re.M)
    if not match or float(match.group(1)) != CT_SIDE or float(match.group(2)) != CT_SIDE:
        wrong.append("XCT size")
    if re.search(r"^C", text, re.M):
        wrong.append("an ideal capacitor")
    if wrong:
        sys.exit("layout/bias.py: differs from bias.spice: " + ", ".join(wrong))


def fingers(name):
    return finger_sizes(SIZE, name, snapped=True)


class Channel:
    """met3 tracks between the two rows of small devices: each pin drops on met2 to its net's
    track, each exit (a met4 line from elsewhere) lands on it through via3"""

    def __init__(self, lay):
        self.lay = lay
        self.pins = {}
        self.exits = {}
        self.lines = []

    def pin(self, net, x, y=None):
        self.pins.setdefault(net, []).append([x, y])

    def exit(self, net, x):
        self.exits.setdefault(net, []).append(x)

    def assign(self):
        # tracks in order of their left ends, each to the lowest one free there
        self.spans = {}
        for net in set(self.pins) | set(self.exits):
            xs = [x for x, _ in self.pins.get(net, [])] + self.exits.get(net, [])
            self.spans[net] = (min(xs), max(xs))
        self.track = assign_tracks(self.spans)
        return max(self.track.values(), default=-1) + 1

    def draw(self, y0):
        lay = self.lay
        self.y = {net: y0 + k * PITCH for net, k in self.track.items()}
        for net, y in self.y.items():
            lo, hi = self.spans[net]
            lay.rect("met3", lo - 250, y - 200, hi + 250, y + 200)
            for x, y_from in self.pins.get(net, []):
                lay.wire("met2", x, y_from, x, y, 200)
                lay.via(x, y, 2, 3)
                self.lines.append((x, min(y, y_from), max(y, y_from), net))
            for x in self.exits.get(net, []):
                lay.via(x, y, 3, 4)
        # no two met2 drops may come within a metal space, of one net or not
        for i, (x0, a0, b0, n0) in enumerate(self.lines):
            for x1, a1, b1, n1 in self.lines[i + 1:]:
                if abs(x0 - x1) < 420 and a0 < b1 + 400 and a1 < b0 + 400:
                    sys.exit(f"layout/bias.py: drops of {n0} and {n1} meet at x {x0}, {x1}")


class Small(Strips):
    """one small device or a few in one diffusion, for a row beside the channel: gates on bars on
    the channel's side, rail strips extended to the tap on the other side, every other strip and
    each gate group a pin"""

    def __init__(self, kind, names, nets, gates, sd=SD):
        w, l, _ = fingers(names[0])
        assert all(fingers(name) == (w, l, 1) for name in names) and len(names) == len(gates)
        self.kind, self.w, self.l, self.nets, self.gates, self.sd = kind, w, l, nets, gates, sd
        self.length = len(gates) * self.l + len(nets) * sd

    def place(self, x, rail):
        self.x = x
        self.pin_x = [(net, x + self.strip_u(j)) for j, net in enumerate(self.nets) if net != rail]
        self.pin_x += [(net, x + self.gate_mid(group[0])) for group, net in self.groups()]

    def draw(self, lay, y, side, rail, rail_y, channel):
        bars = set(range(len(self.gates)))
        m = Mos(lay, self.x, y, self.kind, self.w, self.l, self.nets,
                top=bars if side == "top" else (), bottom=bars if side == "bottom" else (), sd=self.sd)
        points = {}
        for group, net in self.groups():
            su0, su1, vc = m.bar(group, side)
            gx = self.x + self.gate_mid(group[0])
            lay.via(gx, y + vc, 1, 2)
            points.setdefault(net, []).append((gx, y + vc))
        for j, net in enumerate(self.nets):
            if net == rail:
                m.extend(j, rail_y - y)
            else:
                sx, sy = m.at(j)
                lay.via(sx, sy, 1, 2)
                points.setdefault(net, []).append((sx, sy))
        for net, pts in points.items():
            for px, py in pts:
                for entry in channel.pins[net]:
                    if entry[0] == px and entry[1] is None:
                        entry[1] = py
                        break
        return m


def bridge(lay, row):
    """one implant (and lvtn where both are lvt) across the gaps of a row of islands at one y"""
    for a, b in zip(row, row[1:]):
        x0, x1 = a.x + a.length, b.x
        top = a.y + min(a.w, b.w)
        lay.rect("nsdm" if a.kind[0] == "n" else "psdm", x0 - 10, a.y - 125, x1 + 10, top + 125)
        if "lvt" in a.kind and "lvt" in b.kind:
            lay.rect("lvtn", x0 - 10, a.y - 180, x1 + 10, top + 180)


def met2_tracks(lay, devices, y0, plan, up=None):
    """met2 tracks over a row: for each (net, height, trunk x), every strip of the net in the
    devices up to its track, and the track to its trunks, each via'd up to met3 (or up[x])"""
    for net, v, reach in plan:
        xs = []
        for m in devices:
            if net in m.nets:
                xs += m.track(net, v)
        span(lay, "met2", xs + reach, y0 + v)
        for xr in reach:
            lay.via(xr, y0 + v, 2, (up or {}).get(xr, 3))


def build():
    check_schematic()
    lay = Layout("bias")
    via = lay.via
    x0 = 1000

    # ---- nmos rows: the beta multiplier's pair and the output sinks on one gate line nb, the
    # cascodes above them, the degeneration resistor beside the cascodes
    wn, ln, _ = fingers("XM1")
    assert all(fingers(k)[:2] == (wn, ln) for k in ("XM2a", "XMO1", "XMO2", "XMO3")) and fingers("XMB")[1] == ln
    y_n1 = 1900
    # pair: dummy, XM2a+b, XM1, XM2c+d, dummy (1 : 4 units, common centroid)
    pair_plan = [("d", ["vss", "vss"]), ("B", ["nr", "m2d", "nr", "m2d", "nr"]), ("A", ["vss", "m1d", "vss"]),
                 ("B", ["nr", "m2d", "nr", "m2d", "nr"]), ("d", ["vss", "vss"])]
    x = x0
    pair, straps = [], []
    for role, nets in pair_plan:
        n = len(nets) - 1
        if role == "d":
            m = Mos(lay, x, y_n1, "n", wn, ln, nets, bottom={0})
            m.bar([0], "bottom", tie=[0, 1])
        else:
            m = Mos(lay, x, y_n1, "n", wn, ln, nets, top=range(n))
            su0, su1, vc = m.bar(range(n), "top")
            straps += [x + su0, x + su1]
        for j, net in enumerate(nets):
            if net == "vss":
                m.extend(j, 205 - y_n1)
        pair.append(m)
        x += m.length + GAP
    bridge(lay, pair)
    # sinks: XMB (vpc), XMO1 (ib_lna), XMO2 (o2), XMO3 (o3), a dummy at the right end
    x_s = x + 400
    sink_nets = ["vpc", "vss", "ib_lna", "vss", "o2", "vss", "o3", "vss", "vss"]
    sinks = Mos(lay, x_s, y_n1, "n", wn, ln, sink_nets, top=range(7), bottom={7})
    su0, su1, vc = sinks.bar(range(7), "top")
    straps += [x_s + su0, x_s + su1]
    sinks.bar([7], "bottom", tie=[7, 8])
    for j, net in enumerate(sink_nets):
        if net == "vss":
            sinks.extend(j, 205 - y_n1)
    nb_y = y_n1 + vc
    lay.rect("met1", min(straps), nb_y - 145, max(straps), nb_y + 145)
    lay.label("met1", "nb", min(straps) + 300, nb_y)
    x_sink = {net: sinks.at(j)[0] for j, net in enumerate(sink_nets) if net != "vss"}

    # met4 lines that bring the core's nets into the small devices' channel, left to right
    x_pb_x = x_s + 2800
    x_nb_x, x_vpc_x, x_vnc_x = x_pb_x + 1000, x_pb_x + 2000, x_pb_x + 3000

    # cascodes above: XMC1/XMC2 as single-finger islands A B B A over the pair's centre
    y_n2 = y_n1 + wn + 690 + 510
    wc, lc, _ = fingers("XMC1")
    centre = pair[2].x + pair[2].length // 2
    group = 4 * (2 * SD + lc) + 3 * GAP
    x = centre - group // 2
    cascodes, vnc_straps = [], []
    for side in abba(2):
        nets = ["m1d", "nb"] if side == "A" else ["m2d", "pb"]
        m = Mos(lay, x, y_n2, "n", wc, lc, nets, top={0})
        su0, su1, vc2 = m.bar([0], "top")
        vnc_straps += [x + su0, x + su1]
        cascodes.append(m)
        x += m.length + GAP
    bridge(lay, cascodes)
    # output cascodes straight above their sinks
    outc = {}
    for net, drain in (("o2", "ib_tgc"), ("o3", "ib_buf")):
        m = Mos(lay, x_sink[net] - SD // 2, y_n2, "n", wc, lc, [net, drain, net], top={0, 1})
        su0, su1, vc2 = m.bar([0, 1], "top")
        vnc_straps += [m.x + su0, m.x + su1]
        outc[net] = m
    vnc_y = y_n2 + vc2
    lay.rect("met1", min(vnc_straps), vnc_y - 145, max(vnc_straps + [x_vnc_x + 160]), vnc_y + 145)
    lay.label("met1", "vnc", min(vnc_straps) + 300, vnc_y)

    # trunks on met3 between the rows
    x_m1d, x_m2d = x + 800, x + 1800
    # degeneration resistor: four units and a dummy at each end, left of the cascodes
    wr, lr = nm(R_UNIT[0]), nm(R_UNIT[1])
    pitch_r = wr + 480
    x_r0 = 2000
    y_rb = y_n2 + 300
    y_rc = y_rb + Resistor.HEAD + lr // 2
    units = [Resistor(lay, x_r0 + c * pitch_r + wr // 2, y_rc, wr, lr) for c in range(6)]
    y_rt = y_rb + 2 * Resistor.HEAD + lr
    array_implants(lay, x_r0, y_rb, x_r0 + 6 * pitch_r - 480, y_rt)
    y_t1 = y_rt + 700
    # nr at unit 1's foot; 1-2 at the top, 2-3 at the foot, 3-4 at the top, 4 to vss at the foot
    for (a, b, end) in ((1, 2, "top"), (2, 3, "bottom"), (3, 4, "top"), (4, 5, "bottom")):
        pa, pb_ = units[a].ends[end], units[b].ends[end]
        lay.rect("met1", pa[0], pa[1] - 600, pb_[0], pa[1] + 600)
    for c in (0, 5):
        xc = units[c].x
        lay.rect("met1", xc - 480, units[c].ends["bottom"][1] - 1000, xc + 480, y_t1 + 300)
    x_nr, y_nr = units[1].ends["bottom"]
    via(x_nr, y_nr, 1, 3)

    # n1 tracks (met2 inside the diffusion) and their trunks
    met2_tracks(lay, pair, y_n1, (("nr", 1000, [x_nr]), ("m2d", 3000, [x_m2d]), ("m1d", 5000, [x_m1d])))
    lay.wire("met3", x_nr, y_n1 + 1000, x_nr, y_nr, 500)
    span(lay, "met2", sinks.track("vpc", 1000) + [x_vpc_x], y_n1 + 1000)
    via(x_vpc_x, y_n1 + 1000, 2, 4)
    for net in ("ib_lna", "o2", "o3"):
        via(x_sink[net], y_n1 + 5000, 1, 3)
    lay.label("met3", "ib_lna", x_sink["ib_lna"], y_n1 + 5000, port=True)
    for net, m in outc.items():
        m.track(net, 1000)
        span(lay, "met2", [m.at(0)[0], m.at(2)[0]], y_n2 + 1000)
        via(x_sink[net], y_n2 + 1000, 2, 3)
        lay.wire("met3", x_sink[net], y_n1 + 5000, x_sink[net], y_n2 + 1000, 500)
        lay.label("met3", net, x_sink[net], y_n1 + 6000)
        xd, yd = m.at(1, 3000)
        via(xd, yd, 1, 3)
        lay.label("met3", "ib_tgc" if net == "o2" else "ib_buf", xd, yd, port=True)

    # ---- pmos rows in one n-well: cascodes and XPB, then the mirror with XPD and XPT
    y_nw0 = y_t1 + TAP + 600
    wp, lp, _ = fingers("XPC1")
    y_p2 = y_nw0 + 1400
    y_t3 = y_p2 + wp + 500
    wm, lm, _ = fingers("XP1")
    assert fingers("XPD")[:2] == (wm, lm)
    y_p1 = y_t3 + TAP + 1000 + 690
    y_t4 = y_p1 + wm + 690 + 500        # above the dummies' top bars

    # mirror row: dummy, XP1 XP2 XP2 XP1 by drain strips (two fingers each), XPD, dummy; then XPT
    mirror_nets = ["vdd", "vdd", "p1s", "vdd", "p2s", "vdd", "p2s", "vdd", "p1s", "vdd", "vnc", "vdd", "vdd"]
    last = len(mirror_nets) - 2
    mirror = Mos(lay, x0, y_p1, "plvt", wm, lm, mirror_nets, bottom=range(1, last), top={0, last})
    pb_bar = mirror.bar(range(1, last), "bottom")
    mirror.bar([0], "top", tie=[0, 1])
    mirror.bar([last], "top", tie=[last, last + 1])
    wt, lt, _ = fingers("XPT")
    xpt = Mos(lay, x0 + mirror.length + GAP, y_p1, "plvt", wt, lt, ["vdd", "ramp"], bottom={0})
    xpt_bar = xpt.bar([0], "bottom")
    bridge(lay, [mirror, xpt])
    pb_y = y_p1 + pb_bar[2]
    lay.rect("met1", x0 + pb_bar[0], pb_y - 145, xpt.x + xpt_bar[1], pb_y + 145)
    for m in (mirror, xpt):
        for j, net in enumerate(m.nets):
            if net == "vdd":
                m.extend(j, y_t4 + 205 - y_p1)
    x_ramp, y_ramp_p = xpt.at(1, wt // 2)
    via(x_ramp, y_ramp_p, 1, 4)
    p_right = xpt.x + xpt.length

    # cascode row: XPB, then XPC1/XPC2 as single-finger islands A B B A
    x_nbA, x_pbA, x_vncA, x_p1sA, x_p2sA = 44000, 45000, 46000, 47000, 48000
    wb, lb, _ = fingers("XPB")
    x = x_nbA - 2000 - (4 * (2 * SD + lp) + 3 * GAP) - GAP - (2 * SD + lb)
    xpb = Mos(lay, x, y_p2, "plvt", wb, lb, ["vdd", "vpc"], bottom={0})
    xpb_bar = xpb.bar([0], "bottom", tie=[1])
    xpb.extend(0, y_t3 + 205 - y_p2)
    x += xpb.length + GAP
    pcas = []
    for side in abba(2):
        nets = ["p1s", "pb"] if side == "A" else ["p2s", "nb"]
        m = Mos(lay, x, y_p2, "plvt", wp, lp, nets, bottom={0})
        m.bar([0], "bottom")
        pcas.append(m)
        x += m.length + GAP
    bridge(lay, [xpb] + pcas)
    vpc_y = y_p2 + xpb_bar[2]
    lay.rect("met1", xpb.x + xpb_bar[0], vpc_y - 145, x_vpc_x + 160, vpc_y + 145)
    via(x_vpc_x, vpc_y, 1, 4)
    for net, v, trunk in (("p1s", 1000, x_p1sA), ("p2s", 3000, x_p2sA), ("nb", 5000, x_nbA), ("pb", 7000, x_pbA)):
        xs = []
        for m in pcas:
            if net in m.nets:
                xs += m.track(net, v)
        span(lay, "met2", xs + [trunk], y_p2 + v)
        via(trunk, y_p2 + v, 2, 3)
    for net, v, trunk in (("p1s", 1000, x_p1sA), ("p2s", 3000, x_p2sA), ("vnc", 5000, x_vncA)):
        span(lay, "met2", mirror.track(net, v) + [trunk], y_p1 + v)
        via(trunk, y_p1 + v, 2, 3)
    lay.label("met2", "p1s", x_p1sA, y_p1 + 1000)
    lay.label("met2", "p2s", x_p2sA, y_p1 + 3000)

    # n2 tracks and the trunks through both rows
    met2_tracks(lay, cascodes, y_n2, (("m1d", 1000, [x_m1d]), ("m2d", 2000, [x_m2d]), ("nb", 3000, [x_nbA]),
                                      ("pb", 4000, [x_pbA, x_pb_x])), up={x_pb_x: 4})
    lay.wire("met3", x_m1d, y_n1 + 5000, x_m1d, y_n2 + 1000, 500)
    lay.wire("met3", x_m2d, y_n1 + 3000, x_m2d, y_n2 + 2000, 500)
    via(x_nbA, nb_y, 1, 3)
    lay.wire("met3", x_nbA, nb_y, x_nbA, y_p2 + 5000, 500)
    lay.wire("met3", x_pbA, y_n2 + 4000, x_pbA, pb_y, 500)
    via(x_pbA, pb_y, 1, 3)
    via(x_vncA, vnc_y, 1, 3)
    lay.wire("met3", x_vncA, vnc_y, x_vncA, y_p1 + 5000, 500)
    lay.wire("met3", x_p1sA, y_p2 + 1000, x_p1sA, y_p1 + 1000, 500)
    lay.wire("met3", x_p2sA, y_p2 + 3000, x_p2sA, y_p1 + 3000, 500)
    lay.label("met3", "pb", x_pbA, y_t3 + 205)

    # ---- right of the pmos rows: start-up, supply detector, schmitt trigger and por buffer in
    # two rows of small devices, nmos below and pmos above a channel of met3 tracks
    ch = Channel(lay)
    s = SMALL_SD
    nrow = [
        (Small("n", ["XMS"], ["vss", "off"], ["nb"]), GAP),
        (Small("n", ["XMK1", "XMK2"], ["pb", "vss", "vpc"], ["off", "off"], s), GAP),
        (Small("n", ["XMR", "XML"], ["ramp", "vss", "ramp"], ["off", "supply_low"], s), GAP),
        (Small("n", ["XST4", "XST5"], ["vss", "sn", "st"], ["ramp", "ramp"], s), GAP),
        (Small("n", ["XST6"], ["sn", "vdd"], ["st"], s), GAP),
        (Small("n", ["XI2N"], ["vss", "por"], ["stb"], s), GAP),
        (Small("n", ["XND"], ["vss", "vnc"], ["vnc"]), GAP_VT),
        (Small("nlvt", ["XI1N"], ["vss", "stb"], ["st"], s), GAP),
        (Small("nlvt", ["XVN"], ["vss", "det"], ["det"]), GAP),
        (Small("nlvt", ["XVM"], ["vss", "supply_low"], ["det"]), 0),
    ]
    prow = [
        (Small("plvt", ["XST1", "XST2"], ["vdd", "sp", "st"], ["ramp", "ramp"], s), GAP),
        (Small("plvt", ["XST3"], ["sp", "vss"], ["st"], s), GAP),
        (Small("plvt", ["XI2P"], ["vdd", "por"], ["stb"], s), GAP_VT),
        (Small("p", ["XI1P"], ["vdd", "stb"], ["st"], s), GAP),
        (Small("p", ["XVP"], ["vdd", "det"], ["det"]), 0),
    ]
    x_nrow = x_vnc_x + 1200
    x = x_nrow
    for dev, gap in nrow:
        dev.place(x, "vss")
        x += dev.length + gap
    n_right = x
    x = x_nrow + P_SHIFT
    for dev, gap in prow:
        dev.place(x, "vdd")
        x += dev.length + gap
    for dev, _ in nrow + prow:
        for net, px in dev.pin_x:
            ch.pin(net, px)

    # long pfets (start-up pull-up XPSa..c, detector pull-up XVU) in one row under the top rail
    y_lr = y_t4 + TAP + 1000 + 690
    wl, ll, _ = fingers("XPSa")
    chain = Mos(lay, x0 + 500, y_lr, "plvt", wl, ll, ["vdd", "pu", "pv", "off"], bottom={0, 1, 2})
    xvu = Mos(lay, chain.x + chain.length + GAP, y_lr, "plvt", wl, ll, ["vdd", "supply_low"], bottom={0})
    y_t5 = y_lr + wl + 500
    bridge(lay, [chain, xvu])
    chain.extend(0, y_t5 + 205 - y_lr)
    xvu.extend(0, y_t5 + 205 - y_lr)
    g0 = chain.bar([0, 1, 2], "bottom")
    g1 = xvu.bar([0], "bottom")
    vss_top = y_lr + g0[2]
    x_off, y_off = chain.at(3)
    x_sl, y_sl = xvu.at(1)
    via(x_off, y_off, 1, 4)
    via(x_sl, y_sl, 1, 4)
    x_vss_x = max(x_sl + 1500, n_right - 3000)
    x_vdd_x = x_vss_x + 1000
    lay.rect("met1", chain.x + g0[0], vss_top - 145, x_vss_x + 160, vss_top + 145)
    via(x_vss_x, vss_top, 1, 4)

    for net, xe in (("ramp", x_ramp), ("pb", x_pb_x), ("nb", x_nb_x), ("vpc", x_vpc_x), ("vnc", x_vnc_x),
                    ("off", x_off), ("supply_low", x_sl), ("vss", x_vss_x), ("vdd", x_vdd_x)):
        ch.exit(net, xe)
    tracks = ch.assign()

    y_nm = y_t1 + TAP + 900
    w_top = max(dev.w for dev, _ in nrow)
    y_c0 = y_nm + w_top + 690 + 900
    y_pm = y_c0 + (tracks - 1) * PITCH + 900 + 690
    assert y_pm + max(dev.w for dev, _ in prow) + 800 < y_t4
    bridge(lay, [dev.draw(lay, y_nm, "top", "vss", y_t1 + 205, ch) for dev, _ in nrow])
    bridge(lay, [dev.draw(lay, y_pm, "bottom", "vdd", y_t4 + 205, ch) for dev, _ in prow])
    ch.draw(y_c0)
    lay.label("met3", "por", ch.spans["por"][0] - 100, ch.y["por"], port=True)

    # met4 exits into the channel
    lay.wire("met4", x_nb_x, nb_y, x_nb_x, ch.y["nb"], 300)
    via(x_nb_x, nb_y, 1, 4)
    lay.wire("met4", x_pb_x, y_n2 + 4000, x_pb_x, ch.y["pb"], 300)
    lay.wire("met4", x_vpc_x, y_n1 + 1000, x_vpc_x, ch.y["vpc"], 300)
    via(x_vnc_x, vnc_y, 1, 4)
    lay.wire("met4", x_vnc_x, vnc_y, x_vnc_x, ch.y["vnc"], 300)
    lay.wire("met4", x_off, y_off, x_off, ch.y["off"], 300)
    lay.wire("met4", x_sl, y_sl, x_sl, ch.y["supply_low"], 300)
    via(x_vss_x, y_t1 + 205, 1, 4)
    lay.wire("met4", x_vss_x, y_t1 + 205, x_vss_x, vss_top, 300)
    via(x_vdd_x, y_t4 + 205, 1, 4)
    lay.wire("met4", x_vdd_x, ch.y["vdd"], x_vdd_x, y_t4 + 205, 300)

    # por timer capacitor over the mirror: bottom plate (met3) on vss shields the mirror from ramp;
    # top plate through two met4 stripes to a met4 line over the top rail, on to XPT and the channel
    y_ramp_h = y_t4 + 600
    ct = nm(CT_SIDE)
    cx0, cy0 = 1500, y_nw0 + 800
    assert cy0 + ct + 140 < y_t4
    stripes = mim(lay, cx0, cy0, ct, y_ramp_h + 250)
    lay.rect("met4", stripes[0] - 250, y_ramp_h - 250, x_ramp + 250, y_ramp_h + 250)
    lay.wire("met4", x_ramp, ch.y["ramp"], x_ramp, y_ramp_h, 300)
    lay.rect("met3", cx0 + 1000, y_t1 + 50, cx0 + 4000, cy0)
    for xv in (cx0 + 1500, cx0 + 3500):
        via(xv, y_t1 + 205, 1, 3)
    lay.label("met4", "ramp", stripes[0], y_ramp_h)

    # ---- rails, taps and wells
    right = max(n_right, x_vdd_x + 1000, xvu.x + xvu.length + 1000) + 600
    tap_strip(lay, 0, 0, right, TAP, "p")
    tap_strip(lay, 0, y_t1, right, y_t1 + TAP, "p")
    tap_strip(lay, 0, TAP, TAP, y_t1, "p")
    tap_strip(lay, right - TAP, TAP, right - 0, y_t1, "p")
    tap_strip(lay, 0, y_t3, p_right + 300, y_t3 + TAP, "n")
    tap_strip(lay, 0, y_t4, right, y_t4 + TAP, "n")
    tap_strip(lay, 0, y_t5, right, y_t5 + TAP, "n")
    tap_strip(lay, 0, y_t3 + TAP, TAP, y_t4, "n")
    tap_strip(lay, 0, y_t4 + TAP, TAP, y_t5, "n")
    tap_strip(lay, right - TAP, y_t4 + TAP, right, y_t5, "n")
    nw_a = p_right + 800
    lay.rect("nwell", -180, y_nw0, nw_a, y_t5 + TAP + 180)
    lay.rect("nwell", nw_a - 10, y_pm - 1100, right + 180, y_t5 + TAP + 180)
    lay.label("met1", "vss", 205, 205, port=True)
    lay.label("met1", "vdd", 205, y_t5 + 205, port=True)
    return lay



def main():
    write(build().cell, ROOT / "build" / "gds" / "bias.gds")


if __name__ == "__main__":
    main()

import pathlib

from draw import (SD, TAP, Layout, Mos, abba, alternate, centroid, check_mim, check_sizes, finger_sizes, mim, nm, ring,
                  span, tap_strip, write)

# sizes as in cells/lna_core.spice: total w (um), l (um), fingers
RFB_L = 20
SIZE = {
    "XM1": (156, 0.5, 12), "XM2": (156, 0.5, 12), "XM3": (422.4, 2, 32),
    "XM4": (400, 2, 32), "XM5": (400, 2, 32), "XM6": (90, 0.35, 9), "XM7": (90, 0.35, 9),
    "XM8": (10, 0.5, 2), "XM9": (10, 0.5, 2), "XM10": (5, 1, 1), "XM11": (5, 1, 1),
    "XM12": (10, 2, 1), "XM13": (20, 2, 2), "XM14": (12, 2, 2), "XM15": (0.6, 2, 1),
    "XM16": (1.8, 0.5, 1), "XM17": (10, 2, 1), "XM18": (0.6, 2, 1), "XM19": (0.42, RFB_L, 1),
    "XM20": (1, 0.15, 1), "XM21": (0.42, 0.15, 1), "XM22": (0.84, 0.5, 2), "XM23": (0.42, 0.5, 1),
}
CF_SIDE = 12.4

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "lna_core.spice"


def check_schematic():
    # the table above must say what the schematic says
    check_sizes("layout/lna_core.py", SCHEMATIC, SIZE)
    check_mim("layout/lna_core.py", SCHEMATIC, "XC1", 1, CF_SIDE)


def fingers(name):
    return finger_sizes(SIZE, name)


def build():
    check_schematic()
    lay = Layout("lna_core")
    via = lay.via

    right = 83060                   # outer right edge of both rings
    x_trunk = 1100                  # out, from the nmos cascodes to the feedback devices
    x_rfb, x_pair = 2400, 24500     # feedback devices in the pmos band; input pair
    x_xb, x_nb, x_vcn, x_vcp, x_ib = 61000, 62500, 64000, 65500, 80650

    w1, l1, nf1 = fingers("XM1")
    w3, l3, nf3 = fingers("XM3")
    w8, l8, nf8 = fingers("XM8")
    w10, l10, _ = fingers("XM10")
    w19, l19, _ = fingers("XM19")
    w22, l22, nf22 = fingers("XM22")
    assert w19 == w22 == fingers("XM23")[0] and nf22 == 2
    # inn at the right end of the long rfb, below the reset switch's inn end
    x_hub = x_rfb + 2 * 290 + l19 - 145

    # nmos region, bottom up: cascodes and mirror, tap, tail, then the pair beside cf and the bias sinks
    y3 = 2600
    h3 = max(w8, w10)
    t23 = y3 + h3 + 1000
    y2 = t23 + TAP + 1000
    y1 = y2 + w3 + 690 + 1500 + 690
    p_top = y1 + w1 + 690 + 1500 + TAP
    ring(lay, 0, 0, right, p_top, "p")
    tap_strip(lay, TAP, t23, right - TAP, t23 + TAP, "p")
    # a second tap between tail and pair keeps every n-diffusion within 15 um of a p-tap
    t12 = y2 + w3 + 690 + (1500 - TAP) // 2
    tap_strip(lay, TAP, t12, right - TAP, t12 + TAP, "p")
    lay.label("met1", "vss", 205, 2000, port=True)

    # nmos cascodes as single-finger islands A B B A, then the mirror pair
    x = x0 = 30000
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

    # tail across the whole region, sources down to the tap; its gate bar carries nb
    tail_length = nf3 * (l3 + 290) + 290
    tail = Mos(lay, (right - tail_length) // 2, y2, "nlvt", w3, l3, alternate("vss", "tail", nf3),
               top=range(nf3))
    for j, net in enumerate(tail.nets):
        if net == "vss":
            tail.extend(j, t23 + 200 - y2)
    nb_bar = tail.bar(range(nf3), "top")
    nb_y = y2 + nb_bar[2]
    via(x_nb, nb_y, 1, 3)
    tail_xs = tail.track("tail", 4000)

    # input pair: dummy, A A B B B B A A ..., dummy; one orientation, common centroid
    px = x_pair
    nets, gates = centroid(nf1 // 2, "fa", "fb", "tail")
    a_gates = [i for i, g in enumerate(gates) if g == "A"]
    b_gates = [i for i, g in enumerate(gates) if g == "B"]
    last = len(gates) - 1
    pair = Mos(lay, px, y1, "nlvt", w1, l1, nets, top=a_gates, bottom=b_gates + [0, last])
    inn_bar = pair.bar(a_gates, "top")
    vref_bar = pair.bar(b_gates, "bottom")
    # dummies: gate and both sides on tail, so they are one net and drop out
    pair.bar([0], "bottom", tie=[0])
    pair.bar([last], "bottom", tie=[last + 1])
    pair_v = {"tail": 1500, "fa": 6000, "fb": 10500}
    x_tail = (px + 1160, px + 8660, px + 16660, px + 20160)
    x_fa, x_fb = (px + 2660, px + 12660), (px + 4660, px + 14660)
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

    # feedback capacitor left of the pair: top plate (capm, via3, met4) on inn, bottom plate (met3) on out
    side = nm(CF_SIDE)
    cx0, cy0 = 4000, y1 - 400
    # the top plate is reached by two met4 stripes joined off the plate: met4 over the bottom
    # plate only adds inn-to-out capacitance in the extraction, which the capm shields in silicon
    hub_y = cy0 + side + 800
    stripes = mim(lay, cx0, cy0, side, hub_y + 300)
    lay.rect("met3", x_trunk, cy0 + 5000, cx0 - 140, cy0 + 6000)
    lay.rect("met4", stripes[0] - 250, hub_y - 300, x_hub + 250, hub_y + 300)
    via(x_hub, hub_y, 3, 4)

    # reset inverter, nmos half between cf and the pair
    w21, l21, _ = fingers("XM21")
    inv_n = Mos(lay, 19000, p_top - 1790, "n", w21, l21, ["porb", "vss"], bottom={0})
    inv_n.extend(1, 1790 - 205)
    x_por, x_porb = inv_n.x - 700, inv_n.x + 145
    bar = inv_n.bar([0], "bottom")
    inv_n.strap(bar, x_por - inv_n.x)
    por_y0 = inv_n.y + bar[2]
    via(x_por, por_y0, 1, 3)
    porb_y0 = inv_n.at(0)[1]
    via(x_porb, porb_y0, 1, 3)

    # bias sinks at the right of the pair, sources to the ring
    x_sink = 67000
    w14, l14, nf14 = fingers("XM14")
    diode_nb = Mos(lay, x_sink, y1, "nlvt", w14, l14, alternate("nb", "vss", nf14), bottom=range(nf14))
    diode_nb.bar(range(nf14), "bottom", tie=[0])
    w15, l15, nf15 = fingers("XM15")
    sink_vcp = Mos(lay, x_sink, y1 + 8000, "nlvt", w15, l15, alternate("vcp", "vss", nf15), top=range(nf15))
    bar15 = sink_vcp.bar(range(nf15), "top")
    sink_vcp.strap(bar15, -500)
    y = sink_vcp.y + bar15[2]
    via(x_sink - 340, y, 1, 2)
    lay.wire("met2", x_vcn, y, x_sink - 340, y)
    via(x_vcn, y, 2, 3)
    w18, l18, nf18 = fingers("XM18")
    diode_vcn = Mos(lay, x_sink, y1 + 11000, "nlvt", w18, l18, alternate("vcn", "vss", nf18), top=range(nf18))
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

    # pmos region in one n-well, bottom up: a band with the feedback devices, the reset inverter,
    # the cascodes and the bias, then two rows of folding sources across the whole width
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
    x = xc0 = 25000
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
    lay.wire("met3", x_nb, nb_y, x_nb, yc + c_v["nb"], 500)
    lay.wire("met3", x_vcn, 1160, x_vcn, yc + c_v["vcn"], 500)
    lay.wire("met3", x_vcp, sink_vcp.y + min(w15 // 2, 3000), x_vcp, yc + c_v["vcp"], 500)
    for net, x in (("xb", x_xb), ("nb", x_nb), ("vcn", x_vcn), ("vcp", x_vcp)):
        lay.label("met3", net, x, yc - 1200)

    # folding sources: two rows of A A B B B B A A ..., a dummy at each end tied to vdd
    w4, l4, nf4 = fingers("XM4")
    rows = 2
    fold_v = {"fa": 3000, "fb": w4 - 3000}
    y = t_c
    fold = []
    for r in range(rows):
        tap_strip(lay, TAP, y, right - TAP, y + TAP, "n")
        yr = y + TAP + 1000 + 690
        nets = ["vdd", "vdd"]
        for side in abba(nf4 // rows // 2):
            nets += ["fa" if side == "A" else "fb", "vdd"]
        nets.append("vdd")
        n = len(nets) - 1
        row = Mos(lay, 1500, yr, "p", w4, l4, nets, top={0, n - 1}, bottom=range(1, n - 1))
        ib_row = row.bar(range(1, n - 1), "bottom")
        row.strap(ib_row, x_ib - row.x)
        via(x_ib, yr + ib_row[2], 1, 3)
        row.bar([0], "top", tie=[0])
        row.bar([n - 1], "top", tie=[n])
        for j, net in enumerate(nets):
            if net == "vdd":
                row.extend(j, w4 + 1000 + 200)
        span(lay, "met2", row.track("fa", fold_v["fa"]) + list(x_fa), yr + fold_v["fa"])
        span(lay, "met2", row.track("fb", fold_v["fb"]) + list(x_fb), yr + fold_v["fb"])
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
        lay.wire("met3", xa, y1 + pair_v["fa"], xa, fold[-1].y + fold_v["fa"], 500)
        lay.wire("met3", xb, y1 + pair_v["fb"], xb, fold[-1].y + fold_v["fb"], 500)
        via(xa, y1 + pair_v["fa"], 2, 3)
        via(xb, y1 + pair_v["fb"], 2, 3)
        for row in fold:
            via(xa, row.y + fold_v["fa"], 2, 3)
            via(xb, row.y + fold_v["fb"], 2, 3)
    lay.label("met3", "fa", x_fa[0], y1 + pair_v["fa"] + 1500)
    lay.label("met3", "fb", x_fb[0], y1 + pair_v["fb"] + 1500)

    # rfb alone in a horizontal diffusion at the band's top: out, rfb, inn
    fy = yc + 5500
    feedback = Mos(lay, x_rfb, fy, "plvt", w19, l19, ["out", "inn"], bottom={0})
    out_x0, out_y = feedback.at(0)
    via(out_x0, out_y, 1, 2)
    lay.wire("met2", x_trunk, out_y, out_x0, out_y)
    via(x_trunk, out_y, 2, 3)
    inn_x, inn_y2 = feedback.at(1)
    assert inn_x == x_hub
    via(x_hub, inn_y2, 1, 3)
    lay.wire("met3", x_trunk, y3 + 700, x_trunk, out_y, 1000)
    lay.label("met3", "out", x_trunk, y3 + 2000, port=True)
    # rfb gate to vss: a met3 drop to the nmos ring
    su0, su1, vc = feedback.bar([0], "bottom")
    gx, gy = feedback.xy(su0 + 300, vc)
    via(gx, gy, 1, 3)
    lay.wire("met3", gx, p_top - 205, gx, gy, 500)
    via(gx, p_top - 205, 1, 3)

    # reset switch and its dummy in one diffusion just above rfb's inn end, one orientation and
    # finger width, so that the dummy's channel matches half the switch's:
    # inn, dummy XM23 (por), inn, XM22 (porb), out, XM22 (porb), inn
    l23 = fingers("XM23")[1]
    sw_length = 4 * SD + l23 + 2 * l22
    # the dummy's gate bar below clears rfb's poly end cap by 0.28 um
    sy = fy + w19 + 1100
    switch = Mos(lay, x_hub + SD // 2 - sw_length, sy, "plvt", w22, [l23, l22, l22], ["inn", "inn", "out", "inn"],
                 bottom={0}, top={1, 2})
    # inn: the three strips on met2 across the out strip, down rfb's inn stack on met3
    inn_xs = switch.track("inn", w22 // 2)
    assert inn_xs[-1] == x_hub
    lay.wire("met2", inn_xs[0], sy + w22 // 2, x_hub, sy + w22 // 2)
    via(x_hub, sy + w22 // 2, 2, 3)
    lay.wire("met3", x_hub, hub_y, x_hub, sy + w22 // 2, 500)
    # out: its strip down on met1 past the diffusion, then met2 down to the band's out track
    out_x2 = switch.at(2)[0]
    out_v = -515
    switch.extend(2, out_v)
    via(out_x2, sy + out_v, 1, 2)
    lay.wire("met2", out_x2, yc + c_v["out"], out_x2, sy + out_v)
    # switch gates: porb on the bar above, strapped on met1 to the inverter's output line
    bar = switch.bar([1, 2], "top")
    switch.strap(bar, x_porb - switch.x)
    porb_y1 = sy + bar[2]
    via(x_porb, porb_y1, 1, 3)
    # dummy gate: por on the bar below, strapped on met1 to the inverter's input line
    bar = switch.bar([0], "bottom")
    switch.strap(bar, x_por - switch.x)
    por_y2 = sy + bar[2]
    via(x_por, por_y2, 1, 3)

    # reset inverter, pmos half below the feedback devices
    w20, l20, _ = fingers("XM20")
    inv_p = Mos(lay, inv_n.x, yc - 500, "p", w20, l20, ["porb", "vdd"], top={0})
    inv_p.extend(1, n_ring0 + 205 - inv_p.y)
    bar = inv_p.bar([0], "top")
    inv_p.strap(bar, x_por - inv_p.x)
    por_y1 = inv_p.y + bar[2]
    via(x_por, por_y1, 1, 3)
    via(x_porb, inv_p.at(0)[1], 1, 3)
    lay.wire("met3", x_por, por_y0, x_por, por_y2, 500)
    lay.wire("met3", x_porb, porb_y0, x_porb, porb_y1, 500)
    lay.label("met3", "por", x_por, por_y0 + 1500, port=True)
    lay.label("met3", "porb", x_porb, porb_y0 + 1500)
    return lay


def main():
    write(build().cell, ROOT / "build" / "gds" / "lna_core.gds")


if __name__ == "__main__":
    main()

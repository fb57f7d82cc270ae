import pathlib

from draw import TAP, Layout, Mos, alternate, check_sizes, finger_sizes, nm, ring, span, tap_strip, write

# sizes as in cells/buf.spice: total w (um), l (um), fingers
SIZE = {
    "XPD": (16, 1, 4), "XPM": (32, 1, 8), "XND": (12, 0.5, 1), "XMS": (216, 0.5, 18),
    "XMF": (200, 0.5, 40),
}

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "buf.spice"

# deep n-well tub: n-well 0.4 um outside its edge and 1.03 um inside (nwell.5a, nwell.6);
# other n-wells 4.5 um away (nwell.7)
DNW_OUT, DNW_IN, DNW_SPACE = 400, 1030, 4500


def fingers(name):
    return finger_sizes(SIZE, name)


def build():
    check_sizes("layout/buf.py", SCHEMATIC, SIZE)
    lay = Layout("buf")
    via = lay.via

    # vss rail: a p-tap strip along the bottom edge
    width = 36200
    tap_strip(lay, 0, 0, width, TAP, "p")
    lay.label("met1", "vss", 300, TAP // 2, port=True)

    # sink: 9 fingers of XMS | XND | 9 fingers of XMS, one orientation, gates on one nd bar at
    # the top; strips on li only, so that out's strips couple less to the vss strips between them
    ws, ls, nfs = fingers("XMS")
    wd, ld, _ = fingers("XND")
    assert (ws, ls) == (wd, ld)
    half = nfs // 2
    x, y_s = 1000, 1000
    sinks = []
    for nets in (alternate("out", "vss", half), ["vss", "nd"], alternate("vss", "out", half)):
        m = Mos(lay, x, y_s, "n", ws, ls, nets, top=range(len(nets) - 1), implant=False, li_only=True)
        sinks.append(m)
        x += m.length + 600
    sink_x1 = x - 600
    lay.rect("nsdm", 1000 - 125, y_s - 125, sink_x1 + 125, y_s + ws + 125)
    ends = []
    for m in sinks:
        tie = [1] if m.nets == ["vss", "nd"] else []
        su0, su1, vc = m.bar(range(m.n), "top", tie=tie)
        ends += [m.x + su0, m.x + su1]
        for j, net in enumerate(m.nets):
            if net == "vss":
                m.extend(j, TAP // 2 - y_s)
    y_nd = y_s + vc
    x_nd = sink_x1 + 700
    lay.rect("met1", min(ends), y_nd - 145, x_nd + 160, y_nd + 145)
    via(x_nd, y_nd, 1, 2)
    # out leaves the sink's drains on met2 near their top, towards the tub
    y_out_s = y_s + ws - 1000
    out_xs = []
    for m in sinks:
        out_xs += m.track("out", ws - 1000) if "out" in m.nets else []
    span(lay, "met2", out_xs, y_out_s, 370)

    # bias mirror: XPD and XPM interleaved on one diffusion, drains nd ib nd nd ib nd between
    # vdd sources, gates on one ib bar at the bottom; its own n-well right of the sink
    wp, lp, nfp = fingers("XPM")
    assert (wp, lp) == fingers("XPD")[:2]
    nets = ["vdd"]
    for drain in ("nd", "ib", "nd", "nd", "ib", "nd"):
        nets += [drain, "vdd"]
    x_p, y_p = sink_x1 + 1500, 2000
    mirror = Mos(lay, x_p, y_p, "plvt", wp, lp, nets, bottom=range(len(nets) - 1))
    ib_bar = mirror.bar(range(mirror.n), "bottom", tie=[j for j, n in enumerate(nets) if n == "ib"])
    lay.label("met1", "ib", x_p + ib_bar[0] + 300, y_p + ib_bar[2], port=True)
    ntap_y = y_p + wp + 600
    tap_strip(lay, x_p, ntap_y, x_p + mirror.length, ntap_y + TAP, "n")
    pwell_top = ntap_y + TAP + DNW_OUT
    lay.rect("nwell", x_p - 400, y_p - 1100, x_p + mirror.length + 400, pwell_top)
    y_nd_p = y_p + wp // 2
    span(lay, "met2", mirror.track("nd", wp // 2) + [x_nd], y_nd_p, 370)
    lay.wire("met2", x_nd, y_nd_p, x_nd, y_nd)
    lay.label("met2", "nd", x_nd, (y_nd_p + y_nd) // 2)

    # the follower's tub: deep n-well, an n-well ring on vdd round its edge, and inside the
    # ring's hole (the isolated p-well) the follower over a p-tap strip on out, its body
    xd0 = 600
    yd0 = max(y_s + ws + 1200 + DNW_OUT, pwell_top + DNW_SPACE)
    wf, lf, nff = fingers("XMF")
    hx0, hy0 = xd0 + DNW_IN, yd0 + DNW_IN
    ptap_y = hy0 + 250
    x_f, y_f = hx0 + 500, ptap_y + TAP + 500
    follower = Mos(lay, x_f, y_f, "nlvt", wf, lf, alternate("vdd", "out", nff), top=range(nff), li_only=True)
    hx1 = x_f + follower.length + 500
    in_bar = follower.bar(range(nff), "top")
    hy1 = y_f + wf + 340 + 350 + 300
    xd1, yd1 = hx1 + DNW_IN, hy1 + DNW_IN
    lay.rect("dnwell", xd0, yd0, xd1, yd1)
    lay.rect("nwell", xd0 - DNW_OUT, yd0 - DNW_OUT, xd1 + DNW_OUT, hy0)
    lay.rect("nwell", xd0 - DNW_OUT, hy1, xd1 + DNW_OUT, yd1 + DNW_OUT)
    lay.rect("nwell", xd0 - DNW_OUT, hy0, hx0, hy1)
    lay.rect("nwell", hx1, hy0, xd1 + DNW_OUT, hy1)
    ring(lay, xd0, yd0, xd1, yd1, "n")
    assert xd1 + DNW_OUT <= width
    tap_strip(lay, hx0 + 250, ptap_y, hx1 - 250, ptap_y + TAP, "p")

    # follower drains to a met2 line that meets the ring's sides; vdd rail on the ring's top
    y_vdd = y_f + wf - 1000
    xs = follower.track("vdd", wf - 1000)
    for x in (xd0 + TAP // 2, xd1 - TAP // 2):
        via(x, y_vdd, 1, 2)
    span(lay, "met2", xs + [xd0 + TAP // 2, xd1 - TAP // 2], y_vdd, 370)
    lay.rect("met1", 0, yd1 - TAP, width, yd1)
    lay.label("met1", "vdd", 300, yd1 - TAP // 2, port=True)
    # the mirror's sources rise on met1 to the ring's bottom side
    for j, net in enumerate(nets):
        if net == "vdd":
            mirror.extend(j, yd0 + TAP // 2 - y_p)

    # out: the follower's sources on a met2 line near their bottom, two met2 drops to the sink's
    # drains; the body tie is a via where each drop crosses the tub's p-tap; lines as wide as
    # their via pads, so that a drop beside a pad leaves no notch
    y_out = y_f + 1000
    xs = follower.track("out", 1000)
    span(lay, "met2", xs, y_out, 370)
    drops = [sinks[0].at(4)[0], sinks[2].at(5)[0]]
    for x in drops:
        lay.wire("met2", x, y_out_s, x, y_out)
    # body: the tub's p-tap on out
    for x in drops:
        via(x, ptap_y + TAP // 2, 1, 2)
    lay.label("met2", "out", max(xs), y_out, port=True)

    # in: the gate bar's strap, out to the left edge on met2 over the ring
    y_in = y_f + in_bar[2]
    x_in = x_f + in_bar[0] + 160
    via(x_in, y_in, 1, 2)
    lay.wire("met2", 0, y_in, x_in, y_in)
    lay.label("met2", "in", 300, y_in, port=True)
    return lay


def main():
    write(build().cell, ROOT / "build" / "gds" / "buf.gds")


if __name__ == "__main__":
    main()

import pathlib

from draw import BAR, TAP, Layout, Mos, check_mim, check_sizes, finger_sizes, mim, nm, tap_strip, write

# sizes as in cells/lna_in.spice: total w (um), l (um), fingers
SIZE = {f"XM{k}": (0.42, 20, 1) for k in range(1, 7)}
SIZE.update({"XM7": (1, 0.15, 1), "XM8": (0.42, 0.15, 1), "XM9": (4, 0.35, 1)})
CIN_SIDE = 31.47

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "lna_in.spice"


def check_schematic():
    # the table above must say what the schematic says
    check_sizes("layout/lna_in.py", SCHEMATIC, SIZE)
    check_mim("layout/lna_in.py", SCHEMATIC, "XC", 4, CIN_SIDE)


def fingers(name):
    return finger_sizes(SIZE, name)


def build():
    check_schematic()
    lay = Layout("lna_in")
    via = lay.via

    # a device band at the bottom (the strip's input end), Cin above it, inn on met4 at the top;
    # vss rail on the left edge, vdd rail on the right edge, in on met3 down to the bottom edge
    rail = 1200
    width = 135500
    # Rin's row, in at its left end beside the in strap; 1.6 um up, so that its gate bar's contacts
    # keep 0.235 um from the substrate tap's p+ implant (licon.9)
    x_rin, y_rin = 1700, 1600
    y_bus = 3600                    # vdd bus across the band, n-tap where it crosses a vdd well
    y_tap = 125                     # substrate tap along the bottom edge, its implant inside the cell

    # substrate tap on vss
    tap_strip(lay, y_tap, y_tap, width - rail - 300, y_tap + TAP, "p")

    # Rin: six 20 um gates in one diffusion, in to vref, gates on vss through the bar below
    w1, l1, _ = fingers("XM1")
    rin = Mos(lay, x_rin, y_rin, "plvt", w1, [l1] * 6, ["in", "r1", "r2", "r3", "r4", "r5", "vref"],
              bottom=range(6))
    su0, su1, vc = rin.bar(range(6), "bottom")
    lay.rect("met1", x_rin + su0, y_tap + TAP - 100, x_rin + su1, y_rin + vc)
    rin_end = x_rin + rin.length
    tap_strip(lay, x_rin, y_bus, rin_end, y_bus + TAP, "n")
    lay.rect("nwell", x_rin - 180, y_rin - 180, rin_end + 180, y_bus + TAP + 180)
    lay.rect("met1", x_rin, y_bus, width, y_bus + TAP)
    x_in, y_in = rin.at(0)
    via(x_in, y_in, 1, 3)

    # XM9 across the band in its own n-well on vref, the well tapped on its left
    w9, l9, _ = fingers("XM9")
    # 1.27 um between the vdd and vref wells (nwell.2a); 1.2 um up for 0.38 um of p+ implant space
    # to the substrate tap (psdm.1)
    x9, y9 = rin_end + 2640, 1200
    sw = Mos(lay, x9, y9, "plvt", w9, l9, ["vref", "in"], top={0}, vertical=True)
    tap_strip(lay, x9 - 1010, y9, x9 - 600, y9 + sw.length, "n")
    lay.rect("nwell", x9 - 1190, y9 - 180, x9 + w9 + 180, y9 + sw.length + 180)
    y_vref = sw.at(0)[1]
    lay.rect("met1", x9 - 1010, y_vref - 130, x9 + 300, y_vref + 130)
    x_r6, y_r6 = rin.at(6)
    lay.wire("met1", x_r6, y_r6, x9 - 805, y_r6)
    lay.label("met1", "vref", x9 - 805, y9 + sw.length // 2, port=True)
    x_sw, y_sw = x9 + w9 // 2, sw.at(1)[1]
    via(x_sw, y_sw, 1, 3)
    su0, su1, vc = sw.bar([0], "top")
    x_g, y_g = sw.xy((su0 + su1) // 2, vc)
    via(x_g, y_g, 1, 2)

    # reset driver beside the switch: XM8 on the substrate tap, XM7 under the vdd bus in a well
    # of its own, both gates on one poly bar
    x_d = x9 + w9 + 180 + 1270 + 180   # 1.27 um between XM9's well and XM7's
    w8, l8, _ = fingers("XM8")
    w7, l7, _ = fingers("XM7")
    inv_n = Mos(lay, x_d, 825, "n", w8, l8, ["porb", "vss"], top={0})
    inv_n.extend(1, y_tap + TAP // 2 - inv_n.y)
    bar = inv_n.bar([0], "top")
    y_p = inv_n.y + bar[2]
    inv_p = Mos(lay, x_d, y_p + 515, "p", w7, l7, ["porb", "vdd"], bottom={0})
    bar_p = inv_p.bar([0], "bottom")
    assert inv_p.y + bar_p[2] == y_p
    inv_p.extend(1, y_bus + 200 - inv_p.y)
    tap_strip(lay, x_d, y_bus, width - rail - 400, y_bus + TAP, "n")
    lay.rect("nwell", x_d - 180, inv_p.y - 180, width - rail - 220, y_bus + TAP + 180)
    # por brought up to met3 right of the driver, where the strip's wire lands on it clear of
    # porb: the gate bar's poly runs on past XM8's vss strip to a contact of its own
    x_por = x_d + inv_n.length + 400
    lay.rect("poly", x_d + 300, y_p - BAR // 2, x_por + 250, y_p + BAR // 2)
    lay.box("licon", x_por, y_p, 170)
    lay.box("npc", x_por, y_p, 370)
    lay.rect("li", x_por - 165, y_p - 115, x_por + 165, y_p + 115)
    lay.box("mcon", x_por, y_p, 170)
    lay.rect("met1", x_por - 175, y_p - 145, x_por + 175, y_p + 145)
    via(x_por, y_p, 1, 3)
    lay.label("met3", "por", x_por, y_p, port=True)
    x_porb = inv_n.at(0)[0]
    for m in (inv_n, inv_p):
        via(x_porb, m.at(0)[1], 1, 2)
    lay.wire("met2", x_porb, inv_n.at(0)[1], x_porb, inv_p.at(0)[1])
    lay.wire("met2", x_g, y_g, x_porb, y_g)
    lay.label("met2", "porb", x_porb, (inv_n.at(0)[1] + inv_p.at(0)[1]) // 2)

    # Cin: four squares side by side on one met3 sheet (in), top plates to a met4 bar (inn)
    side = nm(CIN_SIDE)
    gap = 2000                      # capm.2b: 1.2 um between the plates grown 0.14 um round each capm, 1.72 drawn
    x_c, y_c = 2000, y_bus + TAP + 180 + 800
    top = y_c + side + 1100
    stripes = []
    for k in range(4):
        stripes += mim(lay, x_c + k * (side + gap), y_c, side, top)
    lay.rect("met3", x_c - 140, y_c - 140, x_c + 4 * side + 3 * gap + 140, y_c + side + 140)
    lay.rect("met4", stripes[0] - 250, top - 600, stripes[-1] + 250, top)
    lay.label("met4", "inn", (stripes[3] + stripes[4]) // 2, top - 300, port=True)

    # in: the strap from the sheet down to the bottom edge, and the switch's drain up to the sheet
    lay.rect("met3", x_in - 500, 0, x_in + 500, y_c)
    lay.rect("met3", x_sw - 500, y_sw - 250, x_sw + 500, y_c)
    lay.label("met3", "in", x_in, 300, port=True)

    # rails along the side edges
    lay.rect("met1", 0, 0, rail, top)
    lay.rect("met1", width - rail, 0, width, top)
    lay.label("met1", "vss", rail // 2, top // 2, port=True)
    lay.label("met1", "vdd", width - rail // 2, top // 2, port=True)
    return lay


def main():
    write(build().cell, ROOT / "build" / "gds" / "lna_in.gds")


if __name__ == "__main__":
    main()

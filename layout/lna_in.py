import pathlib

from draw import (TAP, Layout, Mos, Resistor, array_implants, check_mim, check_sizes, finger_sizes, mim, nm,
                  resistor_across, tap_strip, write)

# sizes as in cells/lna_in.spice: total w (um), l (um), fingers
SIZE = {f"XM{k}": (0.5, 20, 1) for k in range(1, 7)}
SIZE.update({"XM7": (21, 4, 6), "XM8": (10.5, 4, 3)})
LEGS = 13
SIZE.update({f"XR{k}": (1, 108, 1) for k in range(1, LEGS + 1)})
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

    # Rin's string in a band at the bottom (the strip's input end); the feed resistor, the replica
    # and the gate line's decoupling under Cin, whose met3 plate (in_lv) sits on top; inn on met4 at
    # the top; vss rail on the left edge, vdd rail on the right edge, in_lv on met3 down to the
    # bottom edge
    rail = 1200
    width = 135500
    x_rin, y_rin = 1700, 1200      # 0.665 um of diffusion space to the substrate tap below
    y_tap = 125                     # substrate tap along the bottom edge, its implant inside the cell
    x_vg = 12000                    # the gate line vg, on met2, rises here from the string to the replica

    # substrate tap on vss
    tap_strip(lay, y_tap, y_tap, width - rail - 300, y_tap + TAP, "p")

    # Rin: six 20 um gates in one diffusion, in_lv to vss, gates on the bar above
    w1, l1, _ = fingers("XM1")
    rin = Mos(lay, x_rin, y_rin, "n", w1, [l1] * 6, ["in_lv", "r1", "r2", "r3", "r4", "r5", "vss"], top=range(6))
    su0, su1, vc = rin.bar(range(6), "top")
    y_gate = y_rin + vc
    rin.extend(6, y_tap + TAP // 2 - y_rin)
    via(x_vg, y_gate, 1, 2)
    x_in, y_in = rin.at(0)
    via(x_in, y_in, 1, 3)

    # Cin's place: four squares side by side on one met3 sheet (in_lv)
    side = nm(CIN_SIDE)
    gap = 2000                      # capm.2b: 1.2 um between the plates grown 0.14 um round each capm, 1.72 drawn
    x_c, y_c = 2000, 4990
    top = y_c + side + 1100

    # feed resistor under Cin: thirteen legs across the cell, joined end to end; vdd on the first
    # leg's right head, vg on the last leg's left head, right above the gate line
    wr, lr, _ = fingers("XR1")
    pitch = wr + 480
    x_rc = x_vg + lr // 2 + 1000
    y_r0 = y_c + 1200
    ends = [resistor_across(lay, x_rc, y_r0 + k * pitch, wr, lr) for k in range(LEGS)]
    array_implants(lay, x_rc - lr // 2 - Resistor.HEAD, y_r0 - wr // 2,
                   x_rc + lr // 2 + Resistor.HEAD, y_r0 + (LEGS - 1) * pitch + wr // 2)
    for k in range(LEGS - 1):
        side_k = 0 if k % 2 == 0 else 1           # legs k and k + 1 meet on the left when k is even
        x_j = ends[k][side_k][0]
        lay.rect("met1", x_j - 500, ends[k][side_k][1], x_j + 500, ends[k + 1][side_k][1])
    x_vdd, y_vdd = ends[0][1]
    lay.rect("met1", x_vdd, y_vdd - 250, width - rail, y_vdd + 250)
    x_top, y_top = ends[-1][0]
    assert x_top == x_vg
    via(x_vg, y_top, 1, 2)

    # replica XM7 (six fingers, drains on vg) and decoupling XM8 (three gates between vss strips)
    # in one diffusion above the resistor, on a substrate tap of their own that meets the vss rail
    w7, l7, _ = fingers("XM7")
    w8, l8, _ = fingers("XM8")
    assert w7 == w8
    y_t = y_r0 + (LEGS - 1) * pitch + wr // 2 + 1100
    x_m, y_m = 5000, y_t + 1000
    nets = ["vss", "vg", "vss", "vg", "vss", "vg", "vss", "vss", "vss", "vss"]
    rep = Mos(lay, x_m, y_m, "n", w7, [l7] * 9, nets, top=range(9))
    bar = rep.bar(range(9), "top", tie=(1, 3, 5))
    y_bar = y_m + bar[2]
    tap_strip(lay, 600, y_t, x_m + rep.length, y_t + TAP, "p")
    for j, net in enumerate(nets):
        if net == "vss":
            rep.extend(j, y_t + TAP // 2 - y_m)
    via(x_vg, y_bar, 1, 2)
    assert y_bar + 1000 < y_c + side

    # the gate line: met2 from the string's bar up past the resistor's end to the replica's bar
    lay.wire("met2", x_vg, y_gate, x_vg, y_bar)
    lay.label("met2", "vg", x_vg, (y_gate + y_top) // 2)

    # Cin: top plates to a met4 bar (inn)
    stripes = []
    for k in range(4):
        stripes += mim(lay, x_c + k * (side + gap), y_c, side, top)
    lay.rect("met3", x_c - 140, y_c - 140, x_c + 4 * side + 3 * gap + 140, y_c + side + 140)
    lay.rect("met4", stripes[0] - 250, top - 600, stripes[-1] + 250, top)
    lay.label("met4", "inn", (stripes[3] + stripes[4]) // 2, top - 300, port=True)

    # in_lv: the strap from the sheet down to the bottom edge
    lay.rect("met3", x_in - 500, 0, x_in + 500, y_c)
    lay.label("met3", "in_lv", x_in, 300, port=True)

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

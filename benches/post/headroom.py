"""Least saturation margin of each stacked device over the last cycles of the near echo."""

import os

import measure

SETTLED = 1.5e-6


def label(device):
    # @m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt -> lna_core_xm1 style names
    path = device.split(".")[2:-1]
    return "_".join(part[1:] if part.startswith("x") and part != path[-1] else part for part in path)


def main(folder):
    data = measure.read_wrdata(os.path.join(folder, "headroom.txt"))
    margins = measure.saturation_margins(data, SETTLED)
    for device, margin in sorted(margins.items()):
        measure.report(f"margin_{label(device)}_mv", margin * 1e3)
    time = measure.column(data, "time")
    lna_out = measure.column(data, "xdut.lna_out")
    measure.report("lna_out_pp", 2 * measure.half_peak_to_peak(time, lna_out, SETTLED, time[-1]))
    measure.report("headroom_mv", min(margins.values()) * 1e3)


if __name__ == "__main__":
    measure.run(main)

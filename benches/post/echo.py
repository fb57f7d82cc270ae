"""Echo gain at code 7, the seven echo-to-echo steps, the glitch at each code step, and recovery
after an overload echo."""

import argparse
import math
import os

import measure

F0 = 7.58e6


def main(folder, args):
    data = measure.read_wrdata(os.path.join(folder, "echo.txt"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    bits, threshold = measure.code_pins(data)
    echoes, starts = measure.echo_amplitudes(time, out, measure.column(data, "v(oc)"),
                                             bits, threshold, args.settle, args.margin)
    gains = [20 * math.log10(a_out / a_ref) for a_out, a_ref in echoes]
    steps = measure.code_steps(gains)
    measure.report("gain_db", gains[7])
    measure.report("gain0_db", gains[0])
    for index, step in enumerate(steps, start=1):
        measure.report(f"step{index}_db", step)
    measure.report("step_min_db", min(steps))
    measure.report("step_max_db", max(steps))

    glitches = [measure.step_glitch(time, out, start, args.glitch_window, args.glitch_quiet)
                for start in starts[1:8]]
    for index, glitch in enumerate(glitches, start=1):
        measure.report(f"glitch{index}_mv", glitch * 1e3)
    measure.report("glitch_mv", max(glitches) * 1e3)

    burst_start = starts[8] + args.overload_delay
    burst_end = burst_start + 3 / F0
    baseline = measure.baseline(time, out, starts[8], burst_start)
    recovered = measure.settle_time(time, out, baseline, args.tolerance)
    if recovered < burst_end:
        raise measure.MeasureError("the overload echo did not move the output")
    measure.report("recovery_us", (recovered - burst_end) * 1e6)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=float, default=0.3e-6)
    parser.add_argument("--margin", type=float, default=0.05e-6)
    parser.add_argument("--overload-delay", type=float, default=0.4e-6)
    parser.add_argument("--tolerance", type=float, default=0.010)
    parser.add_argument("--glitch-window", type=float, default=0.2e-6)
    parser.add_argument("--glitch-quiet", type=float, default=0.1e-6)
    arguments = parser.parse_args()
    measure.run(lambda folder: main(folder, arguments))

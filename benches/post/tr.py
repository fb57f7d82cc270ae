"""Transmit and receive on one column: in_lv's largest excursion while the switch isolates the
channel, the echoes after a transmit against the same echoes without one, and the output's
recovery after the transmit with the motional branch open."""

import argparse
import math
import os

import measure

F0 = 7.58e6


def sequence(data):
    """tx's rise and fall and hold's fall after tx's, at half of tx's high level, and that level."""
    time = measure.column(data, "time")
    tx = measure.column(data, "v(tx)")
    level = 0.5 * float(tx.max())
    if level < 0.5:
        raise measure.MeasureError("tx never rises to a logic level")
    rise = measure.edge(time, tx, level, rising=True)
    fall = measure.edge(time, tx, level, rising=False, after=rise)
    hold = measure.edge(time, measure.column(data, "hold"), level, rising=False, after=fall)
    return rise, fall, hold, level


def shunt_opens(data, level, fall):
    """When the shunt's gate sh falls through the same level after tx's fall."""
    return measure.edge(measure.column(data, "time"), measure.column(data, "sh"), level, rising=False, after=fall)


def echo(folder, args):
    transmit = measure.read_wrdata(os.path.join(folder, "tr_transmit.txt"))
    quiet = measure.read_wrdata(os.path.join(folder, "tr_quiet.txt"))
    rise, fall, hold, level = sequence(transmit)
    time = measure.column(transmit, "time")
    measure.report("in_peak_v", measure.largest_magnitude(time, measure.column(transmit, "in_lv"), rise, hold))
    measure.report("t_ring_ns", (shunt_opens(transmit, level, fall) - fall) * 1e9)
    measure.report("t_release_ns", (hold - fall) * 1e9)
    for name, delay in (("1mm", args.echo_1mm), ("2mm", args.echo_2mm)):
        start = args.fire + delay
        if start < hold:
            raise measure.MeasureError(f"the {name} echo arrives before hold falls")
        amplitudes = [measure.tone_amplitude(measure.column(record, "time"), measure.column(record, "v(out)"),
                                             F0, start, args.cycles) for record in (transmit, quiet)]
        if min(amplitudes) <= 0:
            raise measure.MeasureError(f"no {name} echo at the output")
        measure.report(f"echo_{name}_db", 20 * math.log10(amplitudes[0] / amplitudes[1]))


def recovery(folder, args):
    data = measure.read_wrdata(os.path.join(folder, "tr_recovery.txt"))
    rise, fall, _, _ = sequence(data)
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    idle = measure.baseline(time, out, rise - args.idle, rise)
    settled = measure.settle_time(time, out, idle, args.tolerance)
    measure.report("recovery_us", max(settled - fall, 0.0) * 1e6)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["echo", "recovery"])
    parser.add_argument("--fire", type=float, default=0.5e-6)
    parser.add_argument("--echo-1mm", type=float, default=1.35e-6)
    parser.add_argument("--echo-2mm", type=float, default=2.70e-6)
    parser.add_argument("--cycles", type=int, default=5)
    parser.add_argument("--idle", type=float, default=0.2e-6)
    parser.add_argument("--tolerance", type=float, default=0.010)
    arguments = parser.parse_args()
    job = echo if arguments.what == "echo" else recovery
    measure.run(lambda folder: job(folder, arguments))

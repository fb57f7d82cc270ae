"""Start-up after a slow supply ramp: reference current within 5% and LNA output within 10 mV
of the values of the operating point at full supply, the later, counted from the end of the
ramp; the supply at which por is released."""

import os

import numpy as np

import measure
from startup import settle_times


def release_supply(time, por, supply):
    """Supply at the last fall of por through half the supply; por must end low."""
    high = np.asarray(por, dtype=float) > 0.5 * np.asarray(supply, dtype=float)
    if high[-1]:
        raise measure.MeasureError("por is still high at the end of the record")
    if not high.any():
        raise measure.MeasureError("por never rose above half the supply")
    last = int(np.nonzero(high)[0][-1])
    return float(supply[last + 1])


def main(folder):
    op = measure.read_wrdata(os.path.join(folder, "startup_op.txt"), minimum_rows=1)
    data = measure.read_wrdata(os.path.join(folder, "startup_slow.txt"))
    time = measure.column(data, "time")
    ramp_end = float(measure.column(op, "ramp_end")[0])
    if not time[0] < ramp_end < time[-1]:
        raise measure.MeasureError(f"ramp end {ramp_end:g} s outside the record")
    measure.report("por_vdd_v", release_supply(time, measure.column(data, "por"), measure.column(data, "supply")))
    t_ref, t_lna = settle_times(op, data)
    measure.report("ref_us", max(t_ref - ramp_end, 0.0) * 1e6)
    measure.report("lna_us", max(t_lna - ramp_end, 0.0) * 1e6)
    measure.report("settle_us", max(t_ref - ramp_end, t_lna - ramp_end, 0.0) * 1e6)


if __name__ == "__main__":
    measure.run(main)

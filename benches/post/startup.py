"""Start-up time: reference current within 5% and LNA output within 10 mV of the values
of the operating point at full supply, whichever is later."""

import os

import measure

CURRENT_SHARE = 0.05
OUTPUT_TOLERANCE = 0.010


def settle_times(op, data):
    """Times at which the reference current and the LNA output settle to the operating point."""
    time = measure.column(data, "time")
    iref_final = float(measure.column(op, "iref_op")[0])
    lna_final = float(measure.column(op, "lna_op")[0])
    if iref_final <= 0:
        raise measure.MeasureError("reference current of the operating point is not positive")
    t_ref = measure.settle_time(time, measure.column(data, "iref"), iref_final, CURRENT_SHARE * iref_final)
    t_lna = measure.settle_time(time, measure.column(data, "lna_out"), lna_final, OUTPUT_TOLERANCE)
    return t_ref, t_lna


def main(folder):
    op = measure.read_wrdata(os.path.join(folder, "startup_op.txt"), minimum_rows=1)
    data = measure.read_wrdata(os.path.join(folder, "startup.txt"))
    t_ref, t_lna = settle_times(op, data)
    measure.report("ref_us", t_ref * 1e6)
    measure.report("lna_us", t_lna * 1e6)
    measure.report("settle_us", max(t_ref, t_lna) * 1e6)


if __name__ == "__main__":
    measure.run(main)

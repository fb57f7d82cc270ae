"""THD of the output over the last whole cycles of the transient."""

import os

import measure

F0 = 7.58e6
CYCLES = 10


def main(folder):
    data = measure.read_wrdata(os.path.join(folder, "thd.txt"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    grid, samples = measure.uniform(time, out, time[-1] - CYCLES / F0, time[-1], CYCLES * 64)
    measure.report("vout_pp", float(samples.max() - samples.min()))
    measure.report("thd_db", measure.harmonic_distortion(time, out, F0, CYCLES))


if __name__ == "__main__":
    measure.run(main)

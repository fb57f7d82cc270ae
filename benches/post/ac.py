"""Gain at 7.58 MHz for every code, gain steps and range, -3 dB points at code 7."""

import os

import measure

F0 = 7.58e6


def main(folder):
    gains = []
    for code in range(8):
        data = measure.read_wrdata(os.path.join(folder, f"ac_code{code}.txt"))
        freq = measure.column(data, "frequency").real
        gain = measure.db(measure.column(data, "v(out)") / measure.column(data, "v(src)"))
        gains.append(measure.value_at(freq, gain, F0))

    # passband at code 7, the last sweep
    f_low, f_high = measure.band_edges(freq, gain)
    steps = measure.code_steps(gains)

    for code, value in enumerate(gains):
        measure.report(f"gain{code}_db", value)
    measure.report("step_min_db", min(steps))
    measure.report("step_max_db", max(steps))
    measure.report("range_db", gains[7] - gains[0])
    measure.report("f_low_mhz", f_low / 1e6)
    measure.report("f_high_mhz", f_high / 1e6)


if __name__ == "__main__":
    measure.run(main)

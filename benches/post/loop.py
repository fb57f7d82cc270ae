"""Phase margin from the output impedance with the loop closed and with it killed.

Usage: loop.py NAME [NAME ...]; each NAME has NAME_closed.txt and NAME_killed.txt with the
complex voltage probe for a 1 A injection. The worst margin is printed as pm_deg.
"""

import os
import sys

import measure


def main(folder, names):
    if not names:
        raise measure.MeasureError("no loop named")
    margins = []
    for name in names:
        closed = measure.read_wrdata(os.path.join(folder, f"{name}_closed.txt"))
        killed = measure.read_wrdata(os.path.join(folder, f"{name}_killed.txt"))
        freq = measure.column(closed, "frequency").real
        if len(freq) != len(measure.column(killed, "frequency")):
            raise measure.MeasureError(f"{name}: sweeps differ")
        loop = measure.return_ratio(measure.column(closed, "probe"), measure.column(killed, "probe"))
        margin, crossover = measure.phase_margin(freq, loop)
        measure.report(f"pm_{name}_deg", margin)
        measure.report(f"fc_{name}_mhz", crossover / 1e6)
        margins.append(margin)
    measure.report("pm_deg", min(margins))


if __name__ == "__main__":
    measure.run(lambda folder: main(folder, sys.argv[1:]))

"""Long records on the channel's Verilog-A model: echoes across depth and the output spectrum.

Usage: records.py CARD FOLDER. CARD is the model card (rx_channel_fit.spice) of a model bench
run; the header.spice beside it gives that run's supply, reference and temperature. Runs
benches/model/records_echo.sp and records_spectrum.sp in FOLDER and prints their tables and
figures; doc/img/model_records.py draws them from FOLDER.
"""

import argparse
import importlib.util
import math
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import measure  # noqa: E402

F0 = 7.58e6
SOUND = 1500.0
NEAR, FAR = 1e-3, 5e-3
LOSS_DB = 14.0
ECHO_WINDOW = 0.5e-6
PERIODS = 1000
POINTS_PER_PERIOD = 256
HARMONICS = 9

# the two spectrum records: label, file, tag of their figures
SPECTRA = [("0.4 Vpp by small-signal gain", "records_spectrum_04.txt", "04"),
           ("10 dB more drive", "records_spectrum_over.txt", "over")]


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def depths():
    return [NEAR + k * (FAR - NEAR) / 7 for k in range(8)]


def echoes(folder):
    """Each reflector's echo: depth, arrival, code, open-circuit and output amplitude."""
    data = measure.read_wrdata(os.path.join(folder, "records_echo.txt"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    oc = measure.column(data, "v(oc)")
    bits, threshold = measure.code_pins(data)
    word = measure.code_word(bits, threshold)
    rows = []
    for depth in depths():
        start = 2 * depth / SOUND
        stop = start + ECHO_WINDOW
        inside = (time >= start) & (time <= stop)
        codes = sorted(set(word[inside].tolist()))
        rows.append({
            "depth_mm": depth * 1e3,
            "arrival_us": start * 1e6,
            "codes": codes,
            "oc_mv": measure.half_peak_to_peak(time, oc, start, stop) * 1e3,
            "out_mv": measure.half_peak_to_peak(time, out, start, stop) * 1e3,
        })
    near_out = rows[0]["out_mv"]
    near_oc = rows[0]["oc_mv"]
    for row in rows:
        row["gain_db"] = 20 * math.log10(row["out_mv"] / row["oc_mv"])
        row["oc_db"] = 20 * math.log10(row["oc_mv"] / near_oc)
        row["out_db"] = 20 * math.log10(row["out_mv"] / near_out)
    return rows, (time, out, word)


def spectrum(folder, name):
    """Amplitudes of the first harmonics over the last PERIODS periods, by a coherent DFT."""
    data = measure.read_wrdata(os.path.join(folder, name))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    stop = float(time[-1])
    start = stop - PERIODS / F0
    grid, samples = measure.uniform(time, out, start, stop, PERIODS * POINTS_PER_PERIOD)
    samples = samples - samples.mean()
    bins = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    freq = np.fft.rfftfreq(samples.size, grid[1] - grid[0])
    harmonics = [float(bins[PERIODS * order]) for order in range(1, HARMONICS + 1)]
    if harmonics[0] <= 0:
        raise measure.MeasureError(f"{name}: no fundamental")
    return freq, bins, harmonics, float(out[time >= start].max() - out[time >= start].min())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("card")
    parser.add_argument("folder")
    args = parser.parse_args()

    header = os.path.join(os.path.dirname(os.path.abspath(args.card)), "header.spice")
    for path in (args.card, header):
        if not os.path.isfile(path):
            raise measure.MeasureError(f"no {path}: run the model bench at tt first")
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(args.card, os.path.join(folder, "rx_channel_fit.spice"))
    bench = bench_module()
    if not os.path.isfile(os.path.join(ROOT, bench.OSDI)):
        raise measure.MeasureError(f"no {bench.OSDI}: run make build")
    bench.simulate(folder, "records_echo", [header])
    lines = bench.simulate(folder, "records_spectrum", [header])

    rows, _ = echoes(folder)
    print("| depth (mm) | round trip (us) | code | echo at the PMUT (mV) | output (mV) | gain (dB) | PMUT echo against the near one (dB) | output against the near one (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        codes = " to ".join(str(code) for code in (row["codes"][0], row["codes"][-1])) \
            if len(row["codes"]) > 1 else str(row["codes"][0])
        print(f"| {row['depth_mm']:.2f} | {row['arrival_us']:.3f} | {codes} | {row['oc_mv']:.3f} | "
              f"{row['out_mv']:.1f} | {row['gain_db']:.2f} | {row['oc_db']:.2f} | {row['out_db']:.2f} |")
    outputs = [row["out_db"] for row in rows]
    measure.report("echo_oc_loss_db", -rows[-1]["oc_db"])
    measure.report("echo_out_far_db", rows[-1]["out_db"])
    measure.report("echo_out_min_db", min(outputs))
    measure.report("echo_out_max_db", max(outputs))

    drive = bench.printed(lines, "drive_04_mv")
    measure.report("drive_04_mv", drive)
    for _, name, tag in SPECTRA:
        _, _, harmonics, peak_to_peak = spectrum(folder, name)
        measure.report(f"vpp_{tag}", peak_to_peak)
        for order in (2, 3, 5, 7):
            measure.report(f"hd{order}_{tag}_dbc", 20 * math.log10(max(harmonics[order - 1], 1e-15) / harmonics[0]))
        rest = math.sqrt(sum(a * a for a in harmonics[1:]))
        measure.report(f"thd_{tag}_db", 20 * math.log10(rest / harmonics[0]))


if __name__ == "__main__":
    measure.command("records", main)

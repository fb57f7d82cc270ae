"""Draws the long records' pictures, model_echo_depth.png and model_spectrum.png, beside this
script from the folder of a records run (`make records`, benches/model/records.py).

Usage: model_records.py FOLDER
"""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import measure  # noqa: E402
import records  # noqa: E402


def draw(img, echo_rows, echo_trace, spectra):
    """model_echo_depth.png and model_spectrum.png into the folder img."""

    time, out, word = echo_trace
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    top.plot(time * 1e6, out, linewidth=0.6, color="tab:blue")
    top.set_xlabel("time after transmit (us)")
    top.set_ylabel("output (V)")
    code_axis = top.twinx()
    code_axis.step(time * 1e6, word, where="post", color="tab:orange", linewidth=0.8)
    code_axis.set_ylabel("code", color="tab:orange")
    code_axis.set_ylim(-0.5, 7.5)
    top.set_title("Echoes from 1 to 5 mm, tgc_seq stepping the code (model, tt)", fontsize=9)
    depth = [row["depth_mm"] for row in echo_rows]
    bottom.plot(depth, [row["oc_db"] for row in echo_rows], "o-", label="echo at the PMUT, open circuit")
    bottom.plot(depth, [row["out_db"] for row in echo_rows], "s-", label="channel output")
    bottom.set_xlabel("depth (mm)")
    bottom.set_ylabel("amplitude against the near echo (dB)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(img, "model_echo_depth.png"), dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for (label, (freq, bins)), color in zip(reversed(list(spectra.items())), ["tab:orange", "tab:blue"]):
        axis.plot(freq / 1e6, 20 * np.log10(np.maximum(bins, 1e-12)), linewidth=0.7, color=color, label=label)
    axis.set_xlim(0, 80)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output amplitude (dBV)")
    axis.set_title("Output spectrum at code 7, 1000 periods (model, tt)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(img, "model_spectrum.png"), dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        raise measure.MeasureError("usage: model_records.py FOLDER")
    folder = sys.argv[1]
    rows, trace = records.echoes(folder)
    spectra = {}
    for label, name, _ in records.SPECTRA:
        freq, bins, _, _ = records.spectrum(folder, name)
        spectra[label] = (freq, bins)
    draw(HERE, rows, trace, spectra)


if __name__ == "__main__":
    measure.command("model_records", main)

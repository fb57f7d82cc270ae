"""Fit the channel's Verilog-A model from block runs at the corner, run it, compare it with transistors.

Writes the model card (rx_channel_fit.spice) and model_ac.txt, the model's gain at every code
beside the transistor channel's at code 7, into $SIGNOFF_DIR.
"""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402

F0 = fit.F0
C_ADC = 2e-12
TRANSISTOR_DECKS = ["lna", "tgc", "buf", "channel"]
CARD = "rx_channel_fit.spice"
OSDI = os.path.join("build", "model", "rx_channel.osdi")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def deck(text, includes):
    """A bench deck with $ROOT put in and the given files included after its title."""
    title, _, body = text.replace("$ROOT", ROOT).partition("\n")
    return "\n".join([title, *[f".include {path}" for path in includes], body])


def simulate(folder, name, includes):
    """Run benches/model/NAME.sp in folder; its log's lines. Fails on any ngspice error."""
    with open(os.path.join(ROOT, "benches", "model", f"{name}.sp")) as handle:
        text = deck(handle.read(), includes)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    return measure.ngspice(folder, f"{name}.sp")


def response(folder, file_name, output, source):
    data = measure.read_wrdata(os.path.join(folder, file_name))
    freq = measure.column(data, "frequency").real
    return freq, measure.column(data, output) / measure.column(data, source)


def fit_corner(folder, c0):
    """The model's parameters from the block runs and the channel's noise."""
    freq, gain = response(folder, "lna.txt", "v(lna_out)", "v(src)")
    data = measure.read_wrdata(os.path.join(folder, "lna.txt"))
    admittance = measure.column(data, "isrc") / measure.column(data, "v(src)")
    parameters = fit.lna(freq, gain, admittance, c0)

    gains = []
    for code in range(fit.CODES):
        freq, gain = response(folder, f"tgc_code{code}.txt", "v(tgc_out)", "v(src)")
        gains.append(gain)
    parameters.update(fit.tgc(freq, gains))

    freq, gain = response(folder, "buf_ac.txt", "v(out)", "v(src)")
    sweep = measure.read_wrdata(os.path.join(folder, "buf_dc.txt"))
    v_ref = float(measure.environment("SIGNOFF_VREF"))
    parameters.update(fit.buffer(freq, gain, measure.column(sweep, "vin").real,
                                 measure.column(sweep, "v(out)").real, v_ref, C_ADC))

    spectrum = measure.read_wrdata(os.path.join(folder, "channel_noise.txt"))
    at_f0 = measure.read_wrdata(os.path.join(folder, "channel_noise_f0.txt"), minimum_rows=1)
    density_f0 = float(measure.column(at_f0, "inoise_spectrum").real[0])
    parameters.update(fit.noise(measure.column(spectrum, "frequency").real,
                                measure.column(spectrum, "inoise_spectrum").real, density_f0))
    return parameters


def printed(lines, name):
    values = [match.group(2) for match in map(FIGURE.match, lines) if match and match.group(1) == name]
    if len(values) != 1:
        raise measure.MeasureError(f"the model run printed {name} {len(values)} times")
    return float(values[0])


def write_table(folder, freq, model_db, channel_db):
    header = ["frequency", *[f"model_code{code}" for code in range(fit.CODES)], "channel_code7"]
    with open(os.path.join(folder, "model_ac.txt"), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for index, frequency in enumerate(freq):
            row = [frequency, *[curve[index] for curve in model_db], channel_db[index]]
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def main():
    folder = measure.environment("SIGNOFF_DIR")
    header = measure.environment("SIGNOFF_HEADER")
    netlist = measure.environment("SIGNOFF_NETLIST")
    osdi = os.path.join(ROOT, OSDI)
    if not os.path.isfile(osdi):
        raise measure.MeasureError(f"no {OSDI}: run make build")
    with open(os.path.join(ROOT, "benches", "lib", "pmut.spice")) as handle:
        c0 = fit.pmut_c0(handle.read())

    for name in TRANSISTOR_DECKS:
        simulate(folder, name, [header, netlist])
    parameters = fit_corner(folder, c0)
    with open(os.path.join(folder, CARD), "w") as handle:
        handle.write(fit.model_card("rx_channel_fit", parameters))
    lines = simulate(folder, "model", [header])

    # the model's gain at every code
    model_db = []
    for code in range(fit.CODES):
        freq, gain = response(folder, f"model_code{code}.txt", "v(out)", "v(src)")
        model_db.append(measure.db(gain))
    gains = [measure.value_at(freq, curve, F0) for curve in model_db]
    steps = measure.code_steps(gains)
    f_low, f_high = measure.band_edges(freq, model_db[-1])

    # output range from the overdriven transient, after its first microsecond
    clip = measure.read_wrdata(os.path.join(folder, "model_clip.txt"))
    time = measure.column(clip, "time")
    out = measure.column(clip, "v(out)")
    settled = time >= 1e-6
    if np.count_nonzero(settled) < 100:
        raise measure.MeasureError("the clipping record is too short")

    # the transistor channel at code 7
    channel_freq, channel = response(folder, "channel_ac.txt", "v(out)", "v(src)")
    if channel_freq.shape != freq.shape or not np.allclose(channel_freq, freq, rtol=1e-9):
        raise measure.MeasureError("the model's and the channel's sweeps differ")
    channel_db = measure.db(channel)
    channel_gain = measure.value_at(freq, channel_db, F0)
    channel_low, channel_high = measure.band_edges(freq, channel_db)
    write_table(folder, freq, model_db, channel_db)

    measure.report("gain_err_db", abs(gains[-1] - channel_gain))
    measure.report("channel_gain7_db", channel_gain)
    for code, value in enumerate(gains):
        measure.report(f"gain{code}_db", value)
    measure.report("step_min_db", min(steps))
    measure.report("step_max_db", max(steps))
    measure.report("range_db", gains[-1] - gains[0])
    measure.report("f_low_mhz", f_low / 1e6)
    measure.report("f_high_mhz", f_high / 1e6)
    measure.report("vn_in_nv", printed(lines, "vn_in_nv"))
    measure.report("clip_low_v", float(out[settled].min()))
    measure.report("clip_high_v", float(out[settled].max()))
    measure.report("channel_f_low_mhz", channel_low / 1e6)
    measure.report("channel_f_high_mhz", channel_high / 1e6)

    units = {"c_in": ("c_in_pf", 1e12), "c_f": ("c_f_pf", 1e12), "f_lna_low": ("f_lna_low_mhz", 1e-6),
             "f_lna_high": ("f_lna_high_mhz", 1e-6), "f_tgc": ("f_tgc_mhz", 1e-6), "v_mid": ("v_mid_v", 1),
             "v_sw": ("v_sw_v", 1), "r_out": ("r_out_ohm", 1), "e_n": ("e_n_nv", 1e9),
             "f_corner": ("f_corner_mhz", 1e-6)}
    for key in fit.NAMES:
        label, scale = units.get(key, (key, 1))
        measure.report(label, parameters[key] * scale)
    measure.report("clip_fit_rms_mv", parameters["clip_rms"] * 1e3)


if __name__ == "__main__":
    measure.command("model", main)

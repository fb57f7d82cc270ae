import importlib.util
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
FREQ = np.logspace(4, 9, 201)
F0 = 7.58e6
C0 = 5.72e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lna_response(c_in, c_f, f_low=0.25e6, f_high=90e6, series_ohm=500.0, freq=FREQ):
    """The lna through C0: gain and the admittance the source sees, with a virtual ground of series_ohm."""
    s = 2j * math.pi * freq
    gain = -(C0 * c_in / (C0 + c_in)) / c_f * fit.band_shape(freq, f_low, f_high)
    admittance = 1 / (1 / (s * C0) + 1 / (s * c_in) + series_ohm)
    return gain, admittance


# band-pass corners

@pytest.mark.parametrize("f_low, f_high", [(0.25e6, 90e6), (1e6, 20e6), (0.1e6, 300e6), (2e6, 12e6)])
def test_band_poles_read_back(f_low, f_high):
    freq = np.logspace(3, 10, 1401)
    edges = fit.edges_about(freq, measure.db(fit.band_shape(freq, f_low, f_high)), F0)
    low, high = fit.band_poles(*edges, F0)
    assert low == pytest.approx(f_low, rel=2e-3)
    assert high == pytest.approx(f_high, rel=2e-3)


def test_band_poles_differ_from_the_edges_when_close():
    # corners a decade apart: each -3 dB point lies well outside its corner
    freq = np.logspace(3, 10, 1401)
    edges = fit.edges_about(freq, measure.db(fit.band_shape(freq, 1e6, 10e6)), F0)
    assert edges[0] < 0.95e6 and edges[1] > 10.5e6
    low, high = fit.band_poles(*edges, F0)
    assert low == pytest.approx(1e6, rel=2e-3)
    assert high == pytest.approx(10e6, rel=2e-3)


def test_edges_about_f0_ignore_a_peak_above_it():
    # a 2 dB resonant lift at 30 MHz: the upper edge is read against the gain at f0
    freq = np.logspace(4, 9, 1001)
    lift = 1 + 0.26 / (1 + 1j * 2 * (freq / 30e6 - 30e6 / freq))
    gain = fit.band_shape(freq, 0.25e6, 90e6) * lift
    low_peak, _ = measure.band_edges(freq, measure.db(gain))
    low, _ = fit.edges_about(freq, measure.db(gain), F0)
    assert low_peak > 1.2 * low


def test_band_poles_out_of_order_or_too_close_fail():
    with pytest.raises(measure.MeasureError):
        fit.band_poles(20e6, 1e6, F0)
    with pytest.raises(measure.MeasureError):
        fit.band_poles(8e6, 20e6, F0)
    with pytest.raises(measure.MeasureError):
        fit.band_poles(7e6, 8.2e6, F0)


# lna: C0, c_in, c_f divider

@pytest.mark.parametrize("scale", [1.0, 0.9, 1.1], ids=["nominal", "cap_low", "cap_high"])
def test_lna_reads_c_in_and_c_f_at_each_cap_corner(scale):
    c_in, c_f = 8e-12 * scale, 0.3e-12 * scale
    gain, admittance = lna_response(c_in, c_f)
    result = fit.lna(FREQ, gain, admittance, C0)
    assert result["c_in"] == pytest.approx(c_in, rel=1e-3)
    assert result["c_f"] == pytest.approx(c_f, rel=2e-3)
    assert result["f_lna_low"] == pytest.approx(0.25e6, rel=5e-3)
    assert result["f_lna_high"] == pytest.approx(90e6, rel=5e-3)


def test_lna_cap_low_is_not_read_as_nominal():
    # C0 stays while c_in and c_f move: holding c_in at its drawn 8 pF would misread cap low
    gain, admittance = lna_response(7.2e-12, 0.27e-12)
    result = fit.lna(FREQ, gain, admittance, C0)
    assert result["c_in"] == pytest.approx(7.2e-12, rel=1e-3)
    held = C0 * 8e-12 / (C0 + 8e-12) / (C0 * 7.2e-12 / (C0 + 7.2e-12))
    assert 20 * math.log10(held) > 0.3


def test_lna_gain_at_f0_is_exact_with_the_fitted_values():
    gain, admittance = lna_response(8.3e-12, 0.31e-12, f_low=0.2e6, f_high=60e6)
    result = fit.lna(FREQ, gain, admittance, C0)
    model = (C0 * result["c_in"] / (C0 + result["c_in"])) / result["c_f"] * abs(
        fit.band_shape(F0, result["f_lna_low"], result["f_lna_high"]))
    measured = 10 ** (measure.value_at(FREQ, measure.db(gain), F0) / 20)
    assert 20 * math.log10(model / measured) == pytest.approx(0, abs=2e-3)


def test_lna_c_in_and_c_f_are_not_swapped():
    gain, admittance = lna_response(4e-12, 0.5e-12)
    result = fit.lna(FREQ, gain, admittance, C0)
    assert result["c_in"] == pytest.approx(4e-12, rel=1e-3)
    assert result["c_f"] == pytest.approx(0.5e-12, rel=2e-3)


def test_lna_inductive_input_fails():
    gain, admittance = lna_response(8e-12, 0.3e-12)
    with pytest.raises(measure.MeasureError):
        fit.lna(FREQ, gain, np.conj(admittance), C0)


def test_lna_series_capacitance_above_c0_fails():
    gain, admittance = lna_response(8e-12, 0.3e-12)
    with pytest.raises(measure.MeasureError):
        fit.lna(FREQ, gain, admittance, 2e-12)


def test_lna_garbled_response_fails():
    gain, admittance = lna_response(8e-12, 0.3e-12)
    gain[50] = np.nan
    with pytest.raises(measure.MeasureError):
        fit.lna(FREQ, gain, admittance, C0)
    with pytest.raises(measure.MeasureError):
        fit.lna(FREQ, gain[:-1], admittance, C0)


# tgc

def tgc_gains(values, poles):
    return [value / (1 + 1j * FREQ / pole) for value, pole in zip(values, poles)]


def test_tgc_reads_gains_and_the_code7_pole():
    values = [2.0, 2.5, 3.2, 4.0, 5.0, 6.3, 8.0, 10.0]
    poles = [50e6] * 7 + [30e6]
    result = fit.tgc(FREQ, tgc_gains(values, poles))
    assert result["f_tgc"] == pytest.approx(30e6, rel=2e-3)
    assert result["g_code7"] == pytest.approx(10.0, rel=1e-3)
    # every code exact at f0 with the one pole
    for code, (value, pole) in enumerate(zip(values, poles)):
        model = result[f"g_code{code}"] / abs(1 + 1j * F0 / result["f_tgc"])
        assert model == pytest.approx(value / abs(1 + 1j * F0 / pole), rel=1e-4)


def test_tgc_codes_in_both_orders():
    values = [10.0, 8.0, 6.3, 5.0, 4.0, 3.2, 2.5, 2.0]
    result = fit.tgc(FREQ, tgc_gains(values, [30e6] * 8))
    assert result["g_code0"] == pytest.approx(10.0, rel=1e-3)
    assert result["g_code7"] == pytest.approx(2.0, rel=1e-3)


def test_tgc_missing_code_fails():
    with pytest.raises(measure.MeasureError):
        fit.tgc(FREQ, tgc_gains([2.0] * 7, [30e6] * 7))


def test_tgc_without_a_corner_fails():
    with pytest.raises(measure.MeasureError):
        fit.tgc(FREQ, tgc_gains([2.0] * 8, [1e12] * 8))


# buffer

def buffer_sweep(v_mid, low, high, gain=0.98, v_ref=1.0, top=1.8):
    v_in = np.linspace(0, top, 901)
    return v_in, np.clip(v_mid + gain * (v_in - v_ref), low, high)


@pytest.mark.parametrize("low, high, swing", [(0.0, 1.2, 0.45), (-0.5, 0.75, 0.30)],
                         ids=["low_nearer", "high_nearer"])
def test_buffer_reads_level_and_nearer_swing(low, high, swing):
    v_in, v_out = buffer_sweep(0.45, low, high)
    gain = 0.98 / (1 + 1j * FREQ / 500e6)
    result = fit.buffer(FREQ, gain, v_in, v_out, 1.0, 2e-12)
    assert result["v_mid"] == pytest.approx(0.45, abs=1e-6)
    assert result["v_sw"] == pytest.approx(swing, abs=1e-6)
    assert result["g_buf"] == pytest.approx(0.98, rel=1e-4)
    assert result["r_out"] == pytest.approx(1 / (2 * math.pi * 500e6 * 2e-12), rel=3e-3)


# buffer: the clipping knee

def knee_sweep(n, v_mid=0.45, v_sw=0.45, gain=0.98, v_ref=1.0, start=0.0, stop=1.8, step=2e-3):
    v_in = np.arange(start, stop + step / 2, step)
    return v_in, v_mid + v_sw * fit.limiter(gain * (v_in - v_ref) / v_sw, n)


@pytest.mark.parametrize("n", [1.0, 1.7, 3.0, 4.4, 8.0])
def test_limiter_has_unit_slope_and_ends_at_one(n):
    assert fit.limiter(1e-6, n) / 1e-6 == pytest.approx(1, abs=1e-11)
    assert fit.limiter(1e3, n) == pytest.approx(1, abs=1e-6)
    assert fit.limiter(-1e3, n) == pytest.approx(-1, abs=1e-6)
    assert fit.limiter(1.0, n) == pytest.approx(2 ** (-0.5 / n), rel=1e-12)


def test_limiter_of_one_is_x_over_root_one_plus_x_squared():
    x = np.linspace(-5, 5, 101)
    np.testing.assert_allclose(fit.limiter(x, 1), x / np.sqrt(1 + x * x), rtol=1e-14)


@pytest.mark.parametrize("n", [1.5, 3.0, 6.0])
def test_clip_sharpness_reads_a_known_knee(n):
    v_in, v_out = knee_sweep(n)
    n_clip, rms = fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)
    assert n_clip == pytest.approx(n, rel=1e-6)
    assert rms < 1e-9


def test_clip_sharpness_of_a_tanh_is_near_one():
    # tanh nears its end faster than x / sqrt(1 + x^2), so it reads a little above 1 (1.33)
    v_in = np.arange(0, 1.8 + 1e-3, 2e-3)
    v_out = 0.45 + 0.45 * np.tanh(0.98 * (v_in - 1.0) / 0.45)
    n_clip, _ = fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)
    assert 1.0 <= n_clip < 1.4


def test_clip_sharpness_leaves_out_a_side_without_a_knee():
    # the follower's upper side runs linear past v_mid + v_sw, as the buffer's does
    v_in, v_out = knee_sweep(3.0)
    upper = v_in > 1.0
    v_out[upper] = 0.45 + 0.98 * (v_in[upper] - 1.0)
    n_clip, rms = fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)
    assert n_clip == pytest.approx(3.0, rel=1e-6)
    assert rms < 1e-9


def test_clip_sharpness_stays_within_its_bounds():
    v_in = np.arange(0, 1.8 + 1e-3, 2e-3)
    v_out = np.clip(0.45 + 0.98 * (v_in - 1.0), 0.0, 0.9)
    n_clip, _ = fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)
    assert n_clip == pytest.approx(fit.N_CLIP_BOUNDS[1], abs=1e-6)


def test_buffer_reads_the_knee_from_its_sweep():
    # v_ref 0.9 and v_mid 0.3: the sweep reaches x = +/-2.9, where the limiter is within 3e-4 of its end
    v_in, v_out = knee_sweep(3.0, v_mid=0.3, v_sw=0.3, v_ref=0.9)
    gain = 0.98 / (1 + 1j * FREQ / 500e6)
    result = fit.buffer(FREQ, gain, v_in, v_out, 0.9, 2e-12)
    assert result["v_sw"] == pytest.approx(0.3, rel=1e-3)
    assert result["n_clip"] == pytest.approx(3.0, abs=0.02)
    assert result["clip_rms"] < 1e-4


def test_clip_sharpness_sweep_short_of_the_knee_fails():
    v_in, v_out = knee_sweep(3.0, start=0.4, stop=1.4)
    with pytest.raises(measure.MeasureError):
        fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)
    gain = 0.98 / (1 + 1j * FREQ / 500e6)
    v_in, v_out = knee_sweep(3.0, start=0.6)
    with pytest.raises(measure.MeasureError):
        fit.buffer(FREQ, gain, v_in, v_out, 1.0, 2e-12)


def test_clip_sharpness_too_few_points_fails():
    v_in, v_out = knee_sweep(3.0, step=0.1)
    with pytest.raises(measure.MeasureError):
        fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)


def test_clip_sharpness_garbled_sweep_fails():
    v_in, v_out = knee_sweep(3.0)
    with pytest.raises(measure.MeasureError):
        fit.clip_sharpness(v_in, v_out[::-1], 1.0, 0.98, 0.45, 0.45)
    with pytest.raises(measure.MeasureError):
        fit.clip_sharpness(v_in, v_out[:-1], 1.0, 0.98, 0.45, 0.45)
    v_out[100] = np.inf
    with pytest.raises(measure.MeasureError):
        fit.clip_sharpness(v_in, v_out, 1.0, 0.98, 0.45, 0.45)
    with pytest.raises(measure.MeasureError):
        fit.clip_sharpness(*knee_sweep(3.0), 1.0, 0.98, 0.45, 0.0)


def test_buffer_sweep_not_through_vref_fails():
    v_in, v_out = buffer_sweep(0.45, 0.0, 1.2)
    gain = 0.98 / (1 + 1j * FREQ / 500e6)
    with pytest.raises(measure.MeasureError):
        fit.buffer(FREQ, gain, v_in[:300], v_out[:300], 1.0, 2e-12)


def test_buffer_garbled_sweep_fails():
    v_in, v_out = buffer_sweep(0.45, 0.0, 1.2)
    v_out[10] = np.nan
    gain = 0.98 / (1 + 1j * FREQ / 500e6)
    with pytest.raises(measure.MeasureError):
        fit.buffer(FREQ, gain, v_in, v_out, 1.0, 2e-12)


# noise

def test_noise_reads_white_level_and_corner():
    freq = np.logspace(5, 8, 31)
    e_n, corner = 4.9e-9, 0.6e6
    density = e_n * np.sqrt(1 + corner / freq)
    result = fit.noise(freq, density, e_n * math.sqrt(1 + corner / F0))
    assert result["e_n"] == pytest.approx(e_n, rel=1e-6)
    assert result["f_corner"] == pytest.approx(corner, rel=1e-5)


def test_noise_white_has_no_corner():
    freq = np.logspace(5, 8, 31)
    result = fit.noise(freq, np.full(freq.shape, 5e-9), 5e-9)
    assert result["e_n"] == pytest.approx(5e-9, rel=1e-9)
    assert result["f_corner"] == pytest.approx(0, abs=1e-3)


def test_noise_without_points_in_band_fails():
    freq = np.logspace(5, 6, 11)
    with pytest.raises(measure.MeasureError):
        fit.noise(freq, np.full(freq.shape, 5e-9), 5e-9)


def test_noise_garbled_fails():
    freq = np.logspace(5, 8, 31)
    density = np.full(freq.shape, 5e-9)
    density[20] = -1
    with pytest.raises(measure.MeasureError):
        fit.noise(freq, density, 5e-9)
    with pytest.raises(measure.MeasureError):
        fit.noise(freq, np.full(freq.shape, 5e-9), float("nan"))


# model card and C0

def test_model_card_round_trip():
    with open(os.path.join(CASES, "rx_channel_card.spice")) as handle:
        parameters = fit.read_model_card(handle.read())
    assert parameters["c_in"] == 8e-12 and parameters["g_code7"] == 10
    again = fit.read_model_card(fit.model_card("rx_channel_card", parameters))
    assert again == parameters


def test_model_card_missing_parameter_fails():
    with open(os.path.join(CASES, "rx_channel_card.spice")) as handle:
        parameters = fit.read_model_card(handle.read())
    del parameters["f_tgc"]
    with pytest.raises(measure.MeasureError):
        fit.model_card("rx_channel_card", parameters)
    with pytest.raises(measure.MeasureError):
        fit.read_model_card(".model rx_channel_card rx_channel\n+ c_in=8e-12\n")


def test_pmut_c0():
    with open(os.path.join(ROOT, "benches", "lib", "pmut.spice")) as handle:
        assert fit.pmut_c0(handle.read()) == pytest.approx(5.72e-12)
    with pytest.raises(measure.MeasureError):
        fit.pmut_c0("C0 top bottom 5.72\n")


# the bench's fit from its run folder

def write_wrdata(path, columns):
    names, rows = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*rows):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def block_runs(folder):
    ones = np.ones(FREQ.shape, dtype=complex)
    gain, admittance = lna_response(8e-12, 0.3e-12)
    write_wrdata(folder / "lna.txt", [("frequency", FREQ), ("v(lna_out)", gain), ("v(src)", ones),
                                      ("isrc", admittance)])
    values = [2.0, 2.5, 3.2, 4.0, 5.0, 6.3, 8.0, 10.0]
    for code, curve in enumerate(tgc_gains(values, [35e6] * 8)):
        write_wrdata(folder / f"tgc_code{code}.txt", [("frequency", FREQ), ("v(tgc_out)", curve), ("v(src)", ones)])
    write_wrdata(folder / "buf_ac.txt", [("frequency", FREQ), ("v(out)", 0.98 / (1 + 1j * FREQ / 500e6)),
                                         ("v(src)", ones)])
    v_in, v_out = buffer_sweep(0.45, 0.0, 1.2)
    write_wrdata(folder / "buf_dc.txt", [("v-sweep", v_in), ("vin", v_in), ("v(out)", v_out)])
    noise_freq = np.logspace(5, 8, 31)
    write_wrdata(folder / "channel_noise.txt", [("frequency", noise_freq),
                                                ("inoise_spectrum", 5e-9 * np.sqrt(1 + 0.5e6 / noise_freq))])
    write_wrdata(folder / "channel_noise_f0.txt", [("frequency", [F0, F0 + 1e4]),
                                                   ("inoise_spectrum", [5e-9 * math.sqrt(1 + 0.5e6 / F0)] * 2)])


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    return load_bench()


def test_bench_fits_its_run_folder(tmp_path, bench):
    block_runs(tmp_path)
    result = bench.fit_corner(str(tmp_path), C0)
    assert result["c_in"] == pytest.approx(8e-12, rel=1e-3)
    assert result["g_code3"] == pytest.approx(4.0, rel=1e-3)
    assert result["v_sw"] == pytest.approx(0.45, abs=1e-6)
    assert result["n_clip"] == pytest.approx(fit.N_CLIP_BOUNDS[1], abs=1e-6)
    assert result["e_n"] == pytest.approx(5e-9, rel=1e-5)


@pytest.mark.parametrize("name", ["lna.txt", "tgc_code5.txt", "buf_dc.txt", "channel_noise_f0.txt"])
def test_bench_missing_block_run_fails(tmp_path, bench, name):
    block_runs(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(measure.MeasureError):
        bench.fit_corner(str(tmp_path), C0)


def test_bench_garbled_block_run_fails(tmp_path, bench):
    block_runs(tmp_path)
    shutil.copy(os.path.join(CASES, "lna_garbled.txt"), tmp_path / "lna.txt")
    with pytest.raises(measure.MeasureError):
        bench.fit_corner(str(tmp_path), C0)


def test_bench_without_environment_fails(monkeypatch, bench):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        bench.main()


def test_bench_table_columns(tmp_path, bench):
    model_db = [np.full(FREQ.shape, 20.0 + 2 * code) for code in range(8)]
    bench.write_table(str(tmp_path), FREQ, model_db, np.full(FREQ.shape, 40.5))
    table = measure.read_wrdata(str(tmp_path / "model_ac.txt"))
    assert list(table) == ["frequency", *[f"model_code{code}" for code in range(8)], "channel_code7"]
    assert table["model_code7"][0] == pytest.approx(34.0)
    assert table["channel_code7"][-1] == pytest.approx(40.5)


def test_bench_printed_figure_once(bench):
    assert bench.printed(["vn_in_nv = 5.05", "other = 1"], "vn_in_nv") == pytest.approx(5.05)
    with pytest.raises(measure.MeasureError):
        bench.printed(["other = 1"], "vn_in_nv")
    with pytest.raises(measure.MeasureError):
        bench.printed(["vn_in_nv = 5.05", "vn_in_nv = 5.1"], "vn_in_nv")

import importlib.util
import math
import os

import numpy as np
import pytest

import measure

ROOT = os.path.join(os.path.dirname(__file__), "..")
F0 = 7.58e6


def load_records():
    spec = importlib.util.spec_from_file_location("model_records", os.path.join(ROOT, "benches", "model", "records.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


records = load_records()


def write_wrdata(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(name for name, _ in columns) + "\n")
        for row in zip(*[values for _, values in columns]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_spectrum_reads_known_harmonics(tmp_path):
    time = np.arange(0, 1010 / F0, 0.5e-9)
    phase = 2 * math.pi * F0 * time
    out = 0.45 + 0.2 * np.sin(phase) + 2e-4 * np.sin(2 * phase) + 2e-3 * np.sin(3 * phase)
    write_wrdata(tmp_path / "spectrum.txt", [("time", time), ("v(out)", out)])
    _, _, harmonics, peak_to_peak = records.spectrum(str(tmp_path), "spectrum.txt")
    assert harmonics[0] == pytest.approx(0.2, rel=1e-3)
    assert 20 * math.log10(harmonics[1] / harmonics[0]) == pytest.approx(-60, abs=0.1)
    assert 20 * math.log10(harmonics[2] / harmonics[0]) == pytest.approx(-40, abs=0.05)
    assert harmonics[4] < 1e-6
    assert peak_to_peak == pytest.approx(0.4, rel=2e-2)


def test_spectrum_too_short_fails(tmp_path):
    time = np.arange(0, 100 / F0, 0.5e-9)
    write_wrdata(tmp_path / "spectrum.txt", [("time", time), ("v(out)", np.sin(2 * math.pi * F0 * time))])
    with pytest.raises(measure.MeasureError):
        records.spectrum(str(tmp_path), "spectrum.txt")


def echo_record(folder, out_amplitudes, oc_amplitudes, pins_high=1.8):
    time = np.arange(0, 8e-6, 0.5e-9)
    out = np.full(time.shape, 0.45)
    oc = np.zeros(time.shape)
    code = np.zeros(time.shape, dtype=int)
    for k, depth in enumerate(records.depths()):
        start = 2 * depth / records.SOUND
        burst = (time >= start) & (time < start + 3 / F0)
        wave = np.sin(2 * math.pi * F0 * (time - start))
        out += np.where(burst, out_amplitudes[k] * wave, 0)
        oc += np.where(burst, oc_amplitudes[k] * wave, 0)
        code[time >= start - 0.15e-6] = k
    bits = [pins_high * ((code >> bit) & 1) for bit in range(3)]
    write_wrdata(folder / "records_echo.txt", [("time", time), ("v(out)", out), ("v(oc)", oc),
                                               ("v(code0)", bits[0]), ("v(code1)", bits[1]), ("v(code2)", bits[2])])


def test_echoes_read_amplitudes_codes_and_levels(tmp_path):
    oc = [1e-3 * 10 ** (-2 * k / 20) for k in range(8)]
    out = [0.1 * 10 ** (-0.5 * k / 20) for k in range(8)]
    echo_record(tmp_path, out, oc)
    rows, _ = records.echoes(str(tmp_path))
    assert [row["codes"] for row in rows] == [[k] for k in range(8)]
    assert rows[7]["oc_db"] == pytest.approx(-14, abs=0.02)
    assert rows[7]["out_db"] == pytest.approx(-3.5, abs=0.02)
    assert rows[3]["gain_db"] == pytest.approx(40 + 6 - 1.5, abs=0.02)


def test_echoes_rising_level_keeps_its_sign(tmp_path):
    oc = [1e-3] * 8
    out = [0.05 * 10 ** (k / 20) for k in range(8)]
    echo_record(tmp_path, out, oc)
    rows, _ = records.echoes(str(tmp_path))
    assert rows[7]["out_db"] == pytest.approx(7, abs=0.02)


def test_echoes_without_code_pins_fail(tmp_path):
    echo_record(tmp_path, [0.1] * 8, [1e-3] * 8, pins_high=0.2)
    with pytest.raises(measure.MeasureError):
        records.echoes(str(tmp_path))


def test_echoes_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        records.echoes(str(tmp_path))

import math

import numpy as np
import pytest

import measure


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def write_complex(path, freq, vectors):
    names, columns = ["frequency"], [freq]
    for name, value in vectors.items():
        names += [name, name]
        columns += [np.real(value), np.imag(value)]
    write_table(path, names, columns)


# result files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 1\n1e-9 nonsense\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(out)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_complex_pairs_are_joined(tmp_path):
    path = tmp_path / "ac.txt"
    freq = np.array([1e3, 1e4, 1e5])
    write_complex(str(path), freq, {"v(out)": np.array([1 + 2j, 3 - 1j, -2j])})
    data = measure.read_wrdata(str(path))
    assert data["v(out)"][0] == 1 + 2j
    assert data["v(out)"][2] == -2j
    with pytest.raises(measure.MeasureError):
        measure.column(data, "v(in)")


# frequency response

def bandpass(freq, gain, f_low, f_high):
    s = 1j * freq
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def test_band_edges_of_a_known_bandpass():
    freq = np.logspace(4, 9, 501)
    gain_db = measure.db(bandpass(freq, 100, 0.3e6, 30e6))
    low, high = measure.band_edges(freq, gain_db)
    assert low == pytest.approx(0.3e6, rel=0.02)
    assert high == pytest.approx(30e6, rel=0.02)
    assert measure.value_at(freq, gain_db, 7.58e6) == pytest.approx(40 - 0.27, abs=0.05)


def test_band_edge_outside_the_sweep_fails():
    freq = np.logspace(6, 9, 301)
    with pytest.raises(measure.MeasureError):
        measure.band_edges(freq, measure.db(bandpass(freq, 10, 0.3e6, 30e6)))


def test_code_steps_keep_their_sign_and_order():
    assert measure.code_steps([6.0, 8.5, 9.0]) == [2.5, 0.5]
    assert measure.code_steps([9.0, 8.5, 6.0]) == [-0.5, -2.5]


# loop gain

def two_pole_loop(freq, dc_gain, p1, p2):
    s = 1j * freq
    return dc_gain / (1 + s / p1) / (1 + s / p2)


def exact_margin(dc_gain, p1, p2):
    # |T| = 1 on a grid fine enough to stand for the closed form
    freq = np.logspace(0, 12, 2000001)
    loop = two_pole_loop(freq, dc_gain, p1, p2)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index]))


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(3, 10, 701)
    for p2 in (50e6, 200e6):
        margin, crossover = measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e5, p2))
        assert margin == pytest.approx(exact_margin(1000, 1e5, p2), abs=0.5)
    slow, _ = measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e5, 50e6))
    fast, _ = measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e5, 200e6))
    assert slow < fast


def test_phase_margin_refuses_positive_feedback_and_no_crossover():
    freq = np.logspace(3, 10, 701)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole_loop(freq, 1000, 1e5, 1e8))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole_loop(freq, 1000, 1e5, 1e8) * 1e-4)


def test_return_ratio_from_impedances():
    freq = np.logspace(3, 10, 71)
    loop = two_pole_loop(freq, 1000, 1e5, 1e8)
    z_killed = 1e4 / (1 + 1j * freq / 1e7)
    assert np.allclose(measure.return_ratio(z_killed / (1 + loop), z_killed), loop)


# time domain

def test_distortion_of_a_known_harmonic():
    f0 = 7.58e6
    time = np.linspace(0, 20 / f0, 20 * 400 + 1)
    base = 0.2 * np.sin(2 * np.pi * f0 * time) + 0.55
    for share, expected in ((0.01, -40.0), (0.02, -33.98)):
        value = base + share * 0.2 * np.sin(2 * np.pi * 2 * f0 * time + 0.3)
        assert measure.harmonic_distortion(time, value, f0, 10) == pytest.approx(expected, abs=0.1)


def test_half_peak_to_peak_inside_the_window_only():
    time = np.linspace(0, 2e-6, 4001)
    value = np.where(time < 1e-6, 0.5 * np.sin(2e7 * time), 0.1 * np.sin(2e7 * time))
    assert measure.half_peak_to_peak(time, value, 1.1e-6, 1.9e-6) == pytest.approx(0.1, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.half_peak_to_peak(time, value, 1.5e-6, 2.5e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 - np.exp(-time / 1e-6)
    assert measure.settle_time(time, value, 1.0, 0.01) == pytest.approx(4.605e-6, abs=2e-9)
    falling = np.exp(-time / 1e-6)
    assert measure.settle_time(time, falling, 0.0, 0.01) == pytest.approx(4.605e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 2.0, 0.01)


# echoes

F0 = 7.58e6
STEP = 1.5e-6


def synthetic_echoes(amplitudes, swap_bits=False):
    """Eight 3-cycle bursts on a baseline that settles 20 mV lower after every code change."""
    time = np.arange(0, 13.5e-6, 0.5e-9)
    first = 1.0e-6
    out = np.full(time.size, 0.55)
    reference = np.zeros(time.size)
    code = np.zeros(time.size, dtype=int)
    for k in range(8):
        step_at = first + k * STEP
        if k:
            later = time >= step_at
            code[later] = k
            out[later] -= 0.020 * (1 - np.exp(-(time[later] - step_at) / 30e-9))
        burst = (time >= step_at + 0.4e-6) & (time < step_at + 0.4e-6 + 3 / F0)
        phase = 2 * np.pi * F0 * (time[burst] - step_at - 0.4e-6)
        out[burst] += amplitudes[k] * np.sin(phase)
        reference[burst] += 1e-3 * np.sin(phase)
    bits = [1.8 * ((code >> bit) & 1) for bit in range(3)]
    if swap_bits:
        bits = bits[::-1]
    return time, out, reference, bits


def test_echo_amplitudes_on_a_stepped_baseline():
    amplitudes = [0.01 * 10 ** (k / 10) for k in range(8)]
    time, out, reference, bits = synthetic_echoes(amplitudes)
    echoes, starts = measure.echo_amplitudes(time, out, reference, bits, 0.9, 0.3e-6, 0.05e-6)
    for (a_out, a_ref), expected in zip(echoes, amplitudes):
        assert a_out == pytest.approx(expected, rel=0.01)
        assert a_ref == pytest.approx(1e-3, rel=0.01)
    assert starts[1] == pytest.approx(2.5e-6, abs=1e-9)
    gains = [20 * math.log10(a / r) for a, r in echoes]
    assert measure.code_steps(gains) == pytest.approx([2.0] * 7, abs=0.1)


def test_echo_window_that_holds_the_step_is_caught_by_amplitude():
    # opening the window at the code step takes the 20 mV step into the amplitude
    amplitudes = [0.01] * 8
    time, out, reference, bits = synthetic_echoes(amplitudes)
    echoes, _ = measure.echo_amplitudes(time, out, reference, bits, 0.9, 0.0, 0.05e-6)
    assert echoes[3][0] > 0.013


def test_echo_code_pins_in_the_wrong_order_fail():
    time, out, reference, bits = synthetic_echoes([0.01] * 8, swap_bits=True)
    with pytest.raises(measure.MeasureError):
        measure.echo_amplitudes(time, out, reference, bits, 0.9, 0.3e-6, 0.05e-6)


# code-step glitches

def stepped_record(step_size, spike, spike_at=2e-9, undershoot=0.0):
    """A 0.45 V level that steps by step_size at 1 us (30 ns settling, or abrupt with an
    undershoot that decays in 30 ns), with a 1 ns wide spike spike_at after the step."""
    time = np.arange(0, 2e-6, 0.5e-9)
    value = np.full(time.size, 0.45)
    later = time >= 1e-6
    since = time[later] - 1e-6
    if undershoot:
        value[later] += step_size + undershoot * np.exp(-since / 30e-9)
    else:
        value[later] += step_size * (1 - np.exp(-since / 30e-9))
    value += spike * np.exp(-0.5 * ((time - 1e-6 - spike_at) / 1e-9) ** 2)
    return time, value


def test_glitch_of_a_known_spike_either_sign():
    for spike in (8e-3, -8e-3):
        time, value = stepped_record(0.0, spike)
        assert measure.step_glitch(time, value, 1e-6, 0.2e-6, 0.1e-6) == pytest.approx(8e-3, rel=0.01)


def test_glitch_ignores_a_settled_step_and_counts_an_overshoot():
    for size in (0.02, -0.02):
        time, value = stepped_record(size, 0.0)
        assert measure.step_glitch(time, value, 1e-6, 0.2e-6, 0.1e-6) < 1e-5
    # an abrupt 20 mV step down that lands 5 mV past its new level
    time, value = stepped_record(-0.02, 0.0, undershoot=-0.005)
    assert measure.step_glitch(time, value, 1e-6, 0.2e-6, 0.1e-6) == pytest.approx(5e-3, rel=0.02)


def test_glitch_near_the_end_of_the_record_fails():
    time, value = stepped_record(0.0, 8e-3)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(time, value, 1.9e-6, 0.2e-6, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_glitch(time[::400], value[::400], 1e-6, 0.2e-6, 0.1e-6)


def test_values_records_read_back_in_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,40.1,dB,schematic\n\n"
                    "gain,ss_cold, 39.2 ,dB,schematic\n")
    records = list(measure.values_records(path))
    assert [r[1:] for r in records] == [("gain", "tt", "40.1", "dB", "schematic"),
                                         ("gain", "ss_cold", "39.2", "dB", "schematic")]
    assert records[1][0].endswith("values.csv:4")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ngain,tt,40.1,dB\n", "header"),
    ("row,where,value,unit,netlist\ngain,tt,40.1,dB\n", "4 fields, expected 5"),
    ("row,where,value,unit,netlist\ngain,tt,\"40.1,dB,schematic\n", "values.csv"),
])
def test_values_records_garbled_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        list(measure.values_records(path))


def test_values_records_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        list(measure.values_records(tmp_path / "values.csv"))


def test_config_files_read_included_files_first(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "models"\n')
    (tmp_path / "chan.toml").write_text('include = "limits.toml"\nname = "chan"\n')
    files = list(measure.config_files(tmp_path / "chan.toml", tmp_path))
    assert [(file.name, included) for file, _, included in files] == [("limits.toml", True), ("chan.toml", False)]
    assert files[0][1]["kind"] == "models" and files[1][1]["name"] == "chan"


@pytest.mark.parametrize("text, message", [('include = "nothing.toml"\n', "cannot read"),
                                           ("kind = \n", "chan.toml")])
def test_config_files_missing_or_garbled_fail(tmp_path, text, message):
    (tmp_path / "chan.toml").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        list(measure.config_files(tmp_path / "chan.toml", tmp_path))


def test_environment_unset_or_empty_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert measure.environment("SIGNOFF_DIR") == "/tmp/run"
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR is not set"):
        measure.environment("SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR is not set"):
        measure.environment("SIGNOFF_DIR")


def test_ngspice_returns_the_log_of_a_good_deck(tmp_path):
    (tmp_path / "ok.sp").write_text("divider\nV1 a 0 dc 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
                                    "let half = v(b)\necho \"half = $&half\"\n.endc\n.end\n")
    lines = measure.ngspice(tmp_path, "ok.sp")
    assert "half = 1" in lines
    assert (tmp_path / "ok.log").is_file()


def test_ngspice_garbled_deck_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("garbled\nR1 a 0 1k\nXnothing a b no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError, match="bad.sp"):
        measure.ngspice(tmp_path, "bad.sp")


def test_command_exits_1_on_a_measure_error(capsys):
    def main():
        raise measure.MeasureError("no record")
    with pytest.raises(SystemExit) as stop:
        measure.command("bench", main)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "bench: no record\n"

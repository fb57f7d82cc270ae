"""The transmit/receive measurements: in_lv's largest excursion over the isolation window, the
echo ratio after a transmit by the tone amplitude at 7.58 MHz, and the output's recovery."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import measure

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "post", "tr.py")
F0 = 7.58e6
VDD = 1.8


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def pulse(time, start, stop, high=VDD):
    return np.where((time >= start) & (time < stop), high, 0.0)


def tone(time, start, amplitude, cycles=3):
    inside = (time >= start) & (time < start + cycles / F0)
    return amplitude * np.sin(2 * np.pi * F0 * (time - start)) * inside


# the measurements

def test_tone_amplitude_of_a_known_sine_on_a_ramp():
    time = np.linspace(0, 2e-6, 40001)
    value = 0.5 + 0.2 * time / 1e-6 + 0.03 * np.sin(2 * np.pi * F0 * time + 0.4)
    assert measure.tone_amplitude(time, value, F0, 0.5e-6, 5) == pytest.approx(0.03, rel=0.02)
    assert measure.tone_amplitude(time, 2 * value, F0, 0.5e-6, 5) == pytest.approx(0.06, rel=0.02)


def test_tone_amplitude_needs_whole_cycles_inside_the_record():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, time, F0, 0.5e-6, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, time, F0, 0.8e-6, 5)


def test_largest_magnitude_takes_either_sign_in_either_order():
    time = np.linspace(0, 1e-6, 1001)
    value = np.zeros_like(time)
    value[300], value[600] = 0.1, -0.3
    assert measure.largest_magnitude(time, value, 0.2e-6, 0.8e-6) == pytest.approx(0.3)
    value[300], value[600] = -0.3, 0.1
    assert measure.largest_magnitude(time, value, 0.2e-6, 0.8e-6) == pytest.approx(0.3)
    # only inside the window
    assert measure.largest_magnitude(time, value, 0.35e-6, 0.8e-6) == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude(time, value, 0.5e-6, 2e-6)


def test_edge_takes_the_direction_asked_for():
    time = np.linspace(0, 1e-6, 1001)
    tx = pulse(time, 0.2e-6, 0.6e-6)
    assert measure.edge(time, tx, 0.9, rising=True) == pytest.approx(0.1995e-6, abs=1e-9)
    assert measure.edge(time, tx, 0.9, rising=False) == pytest.approx(0.5995e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, tx, 0.9, rising=True, after=0.3e-6)


# the post script on written records

def transmit_record(time, fire, in_lv_peak, echo_gain, release):
    tx = pulse(time, fire - 20e-9, fire + 0.4e-6)
    hold = pulse(time, fire - 20e-9, fire + 0.4e-6 + release)
    sh = pulse(time, fire - 20e-9, fire + 0.4e-6 + release - 50e-9)
    in_lv = np.zeros_like(time)
    in_lv[np.argmin(abs(time - (fire + 0.2e-6)))] = in_lv_peak
    out = 0.45 + echo_gain * (tone(time, fire + 1.35e-6, 0.02) + tone(time, fire + 2.70e-6, 0.02))
    return ["time", "v(out)", "v(in)", "v(tx)", "in_lv", "hold", "sh"], [time, out, 0 * time, tx, in_lv, hold, sh]


def run_post(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(folder / "run.log", "w") as handle:
        handle.write("ngspice\n")
    return subprocess.run([sys.executable, POST, *args], capture_output=True, text=True, env=env)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_echo_figures_of_known_records(tmp_path):
    time = np.linspace(0, 3.9e-6, 39001)
    write_table(tmp_path / "tr_transmit.txt", *transmit_record(time, 0.5e-6, -0.15, 0.5, 0.35e-6))
    write_table(tmp_path / "tr_quiet.txt", *transmit_record(time, 0.5e-6, 0.0, 1.0, 0.35e-6))
    result = run_post(tmp_path, "echo")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["in_peak_v"] == pytest.approx(0.15)
    assert found["echo_1mm_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert found["echo_2mm_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert found["t_release_ns"] == pytest.approx(350, abs=0.5)


def test_an_echo_before_the_release_fails(tmp_path):
    time = np.linspace(0, 3.9e-6, 39001)
    write_table(tmp_path / "tr_transmit.txt", *transmit_record(time, 0.5e-6, 0.0, 1.0, 1.0e-6))
    write_table(tmp_path / "tr_quiet.txt", *transmit_record(time, 0.5e-6, 0.0, 1.0, 1.0e-6))
    result = run_post(tmp_path, "echo")
    assert result.returncode != 0 and "before hold falls" in result.stderr


def test_a_missing_or_garbled_record_fails(tmp_path):
    time = np.linspace(0, 3.9e-6, 39001)
    write_table(tmp_path / "tr_transmit.txt", *transmit_record(time, 0.5e-6, 0.0, 1.0, 0.35e-6))
    assert run_post(tmp_path, "echo").returncode != 0
    with open(tmp_path / "tr_quiet.txt", "w") as handle:
        handle.write("time v(out)\n0 0.4\n1e-9 zz\n2e-9 0.4\n")
    assert run_post(tmp_path, "echo").returncode != 0


def test_recovery_of_a_known_decay_either_sign(tmp_path):
    time = np.linspace(0, 3.5e-6, 35001)
    tx = pulse(time, 0.98e-6, 1.4e-6)
    hold = pulse(time, 0.98e-6, 1.75e-6)
    after = time >= 1.75e-6
    for sign in (1, -1):
        out = 0.45 + sign * 0.04 * np.exp(-(time - 1.75e-6) / 0.5e-6) * after
        write_table(tmp_path / "tr_recovery.txt", ["time", "v(out)", "v(tx)", "hold"], [time, out, tx, hold])
        result = run_post(tmp_path, "recovery")
        assert result.returncode == 0, result.stderr
        # 40 mV to 10 mV in 0.5 us ln 4, from the release 0.35 us after tx fell
        assert figures(result.stdout)["recovery_us"] == pytest.approx(0.35 + 0.5 * math.log(4), abs=0.002)


def test_recovery_that_never_settles_fails(tmp_path):
    time = np.linspace(0, 3.5e-6, 35001)
    tx = pulse(time, 0.98e-6, 1.4e-6)
    out = 0.45 + 0.05 * (time > 1.75e-6)
    write_table(tmp_path / "tr_recovery.txt", ["time", "v(out)", "v(tx)", "hold"], [time, out, tx, tx])
    assert run_post(tmp_path, "recovery").returncode != 0

"""The post scripts: known answers, worst-case picks in either order, refusal of missing results."""

import numpy as np
import pytest

import ac
import echo
import loop
import measure
import startup
import thd
from test_measure import bandpass, synthetic_echoes, two_pole_loop, write_complex, write_table


def write_codes(folder, gains_db):
    freq = np.logspace(4, 9, 501)
    for code, gain in enumerate(gains_db):
        response = bandpass(freq, 10 ** (gain / 20), 0.3e6, 30e6)
        write_complex(str(folder / f"ac_code{code}.txt"), freq,
                      {"v(out)": response, "v(src)": np.ones(freq.size)})


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


@pytest.mark.parametrize("order", [1, -1])
def test_ac_picks_smallest_and_largest_step_in_either_order(tmp_path, capsys, order):
    steps = [2.0, 1.7, 2.0, 2.3, 2.0, 2.0, 2.0][::order]
    gains = np.concatenate([[26.0], 26.0 + np.cumsum(steps)])
    write_codes(tmp_path, gains)
    ac.main(str(tmp_path))
    printed = figures(capsys)
    assert printed["step_min_db"] == pytest.approx(1.7, abs=0.01)
    assert printed["step_max_db"] == pytest.approx(2.3, abs=0.01)
    assert printed["range_db"] == pytest.approx(14.0, abs=0.01)
    assert printed["gain7_db"] == pytest.approx(40.0 - 0.27, abs=0.05)
    assert printed["f_low_mhz"] == pytest.approx(0.3, rel=0.02)


def test_ac_missing_code_fails(tmp_path):
    write_codes(tmp_path, [26 + 2 * k for k in range(7)])
    with pytest.raises(measure.MeasureError):
        ac.main(str(tmp_path))


def write_loop(folder, name, p2):
    freq = np.logspace(3, 10, 701)
    z_killed = 1e4 / (1 + 1j * freq / 1e7)
    closed = z_killed / (1 + two_pole_loop(freq, 1000, 1e5, p2))
    write_complex(str(folder / f"{name}_closed.txt"), freq, {"probe": closed})
    write_complex(str(folder / f"{name}_killed.txt"), freq, {"probe": z_killed})


@pytest.mark.parametrize("names", [["code0", "code1"], ["code1", "code0"]])
def test_loop_prints_the_worst_margin_in_either_order(tmp_path, capsys, names):
    write_loop(tmp_path, "code0", 50e6)
    write_loop(tmp_path, "code1", 400e6)
    loop.main(str(tmp_path), names)
    printed = figures(capsys)
    assert printed["pm_deg"] == pytest.approx(printed["pm_code0_deg"])
    assert printed["pm_code0_deg"] < printed["pm_code1_deg"] - 10


def test_loop_with_a_missing_half_fails(tmp_path):
    write_loop(tmp_path, "code0", 50e6)
    (tmp_path / "code0_killed.txt").unlink()
    with pytest.raises(measure.MeasureError):
        loop.main(str(tmp_path), ["code0"])


# start-up

def write_startup(folder, ref_tau, lna_tau):
    time = np.linspace(0, 15e-6, 15001)
    iref = 10e-6 * (1 - np.exp(-time / ref_tau))
    lna = 1.0 - 0.5 * np.exp(-time / lna_tau)
    write_table(str(folder / "startup.txt"), ["time", "lna_out", "iref"], [time, lna, iref])
    write_table(str(folder / "startup_op.txt"), ["lna_op", "iref_op"], [[1.0], [10e-6]])


@pytest.mark.parametrize("ref_tau, lna_tau", [(0.5e-6, 1.0e-6), (1.0e-6, 0.5e-6)])
def test_startup_takes_the_later_of_reference_and_output(tmp_path, capsys, ref_tau, lna_tau):
    write_startup(tmp_path, ref_tau, lna_tau)
    startup.main(str(tmp_path))
    printed = figures(capsys)
    # 5 % of the reference: ln(20) tau; 10 mV of a 0.5 V step: ln(50) tau
    assert printed["ref_us"] == pytest.approx(np.log(20) * ref_tau * 1e6, abs=0.002)
    assert printed["lna_us"] == pytest.approx(np.log(50) * lna_tau * 1e6, abs=0.002)
    assert printed["settle_us"] == pytest.approx(max(printed["ref_us"], printed["lna_us"]))


def test_startup_without_operating_point_fails(tmp_path):
    write_startup(tmp_path, 0.5e-6, 1e-6)
    (tmp_path / "startup_op.txt").unlink()
    with pytest.raises(measure.MeasureError):
        startup.main(str(tmp_path))


# echo

class EchoArguments:
    settle = 0.3e-6
    margin = 0.05e-6
    overload_delay = 0.4e-6
    tolerance = 0.010
    glitch_window = 0.2e-6
    glitch_quiet = 0.1e-6


def write_echo(folder, recovery_tau, glitches=None):
    amplitudes = [0.01 * 10 ** (k / 10) for k in range(8)]
    time, out, reference, bits = synthetic_echoes(amplitudes)
    # a 1 ns wide spike 3 ns after the step to code k, at 1.0 + 1.5 k us
    for step, height in (glitches or {}).items():
        at = 1.0e-6 + step * 1.5e-6 + 3e-9
        out += height * np.exp(-0.5 * ((time - at) / 1e-9) ** 2)
    time = np.concatenate([time, np.arange(time[-1] + 0.5e-9, 20e-6, 0.5e-9)])
    extra = time.size - out.size
    out = np.concatenate([out, np.full(extra, out[-1])])
    reference = np.concatenate([reference, np.zeros(extra)])
    bits = [np.concatenate([b, np.full(extra, b[-1])]) for b in bits]
    # overload 0.4 us after the window of code 7 closes, then an exponential return
    burst_start = 1.0e-6 + 8 * 1.5e-6 + 0.4e-6
    burst_end = burst_start + 3 / 7.58e6
    inside = (time >= burst_start) & (time < burst_end)
    out[inside] += 0.8 * np.sin(2 * np.pi * 7.58e6 * (time[inside] - burst_start))
    after = time >= burst_end
    out[after] += 0.1 * np.exp(-(time[after] - burst_end) / recovery_tau)
    write_table(str(folder / "echo.txt"),
                ["time", "v(out)", "v(oc)", "v(code0)", "v(code1)", "v(code2)"],
                [time, out, reference, bits[0], bits[1], bits[2]])


def test_echo_gain_steps_and_recovery(tmp_path, capsys):
    write_echo(tmp_path, 0.5e-6)
    echo.main(str(tmp_path), EchoArguments)
    printed = figures(capsys)
    assert printed["gain_db"] == pytest.approx(20 * np.log10(0.01 * 10 ** 0.7 / 1e-3), abs=0.05)
    assert printed["step_min_db"] == pytest.approx(2.0, abs=0.05)
    assert printed["step_max_db"] == pytest.approx(2.0, abs=0.05)
    # 0.1 V decaying to 10 mV: ln(10) tau
    assert printed["recovery_us"] == pytest.approx(np.log(10) * 0.5, abs=0.01)


def beyond_band(height):
    # the synthetic level 3 ns into its 20 mV, 30 ns step down, against the band 0.51 to 0.53 V
    level = 0.53 - 0.02 * (1 - np.exp(-0.1))
    return 1e3 * max(level + height - 0.53, 0.51 - level - height)


@pytest.mark.parametrize("glitches", [{2: 0.025, 5: -0.030}, {2: -0.030, 5: 0.025}])
def test_echo_glitch_picks_the_largest_step_in_either_order(tmp_path, capsys, glitches):
    write_echo(tmp_path, 0.5e-6, glitches)
    echo.main(str(tmp_path), EchoArguments)
    printed = figures(capsys)
    assert printed["glitch_mv"] == pytest.approx(beyond_band(0.025), abs=0.2)
    assert printed["glitch2_mv"] == pytest.approx(beyond_band(glitches[2]), abs=0.2)
    assert printed["glitch5_mv"] == pytest.approx(beyond_band(glitches[5]), abs=0.2)
    assert printed["glitch1_mv"] < 0.05


def test_echo_without_recovery_fails(tmp_path):
    write_echo(tmp_path, 50e-6)
    with pytest.raises(measure.MeasureError):
        echo.main(str(tmp_path), EchoArguments)


# headroom

def test_saturation_margin_picks_each_device_worst_in_either_order():
    time = np.linspace(0, 2e-6, 201)
    swing = 0.05 * np.sin(2 * np.pi * 5e6 * time)
    for order in (1, -1):
        columns = {
            "time": time,
            "@m.a[vds]": (0.40 + swing)[::order], "@m.a[vdsat]": np.full(time.size, 0.30),
            "@m.b[vds]": np.full(time.size, -0.50), "@m.b[vdsat]": np.full(time.size, -0.20),
        }
        margins = measure.saturation_margins(columns, 0.0)
        assert margins["@m.a"] == pytest.approx(0.05, abs=1e-3)
        assert margins["@m.b"] == pytest.approx(0.30)


def test_saturation_margin_without_vdsat_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.saturation_margins({"time": time, "@m.a[vds]": time}, 0.0)


# distortion



def test_thd_post_on_a_known_harmonic(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 16001)
    out = 0.45 + 0.2 * np.sin(2 * np.pi * 7.58e6 * time) + 0.002 * np.sin(2 * np.pi * 3 * 7.58e6 * time)
    write_table(str(tmp_path / "thd.txt"), ["time", "v(out)"], [time, out])
    thd.main(str(tmp_path))
    printed = figures(capsys)
    assert printed["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert printed["vout_pp"] == pytest.approx(0.4, abs=0.005)

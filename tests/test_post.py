"""The post scripts' worst-case picks and their refusal of missing results."""

import numpy as np
import pytest

import ac
import loop
import measure
from test_measure import bandpass, two_pole_loop, write_complex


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

"""The slow supply ramp's start-up: times counted from the end of the ramp, por's release supply."""

import numpy as np
import pytest

import measure
import startup_slow
from test_measure import write_table
from test_post import figures

RAMP = 100e-6
VDD = 1.62


def write_ramp(folder, ref_tau, lna_tau, release_vdd=1.2, por_end_high=False):
    time = np.linspace(0, 130e-6, 13001)
    supply = VDD * np.minimum(time / RAMP, 1.0)
    after = np.maximum(time - RAMP, 0.0)
    iref = 10e-6 * (1 - np.exp(-after / ref_tau))
    lna = 1.0 - 0.5 * np.exp(-after / lna_tau)
    por = np.where(supply < release_vdd, supply, 0.0)
    if por_end_high:
        por = supply.copy()
    write_table(str(folder / "startup_slow.txt"), ["time", "lna_out", "iref", "por", "supply"],
                [time, lna, iref, por, supply])
    write_table(str(folder / "startup_op.txt"), ["lna_op", "iref_op", "ramp_end"], [[1.0], [10e-6], [RAMP]])


@pytest.mark.parametrize("ref_tau, lna_tau", [(0.5e-6, 2.0e-6), (2.0e-6, 0.5e-6)])
def test_times_count_from_the_end_of_the_ramp(tmp_path, capsys, ref_tau, lna_tau):
    write_ramp(tmp_path, ref_tau, lna_tau)
    startup_slow.main(str(tmp_path))
    printed = figures(capsys)
    # 5 % of the reference: ln(20) tau; 10 mV of a 0.5 V step: ln(50) tau
    assert printed["ref_us"] == pytest.approx(np.log(20) * ref_tau * 1e6, abs=0.02)
    assert printed["lna_us"] == pytest.approx(np.log(50) * lna_tau * 1e6, abs=0.02)
    assert printed["settle_us"] == pytest.approx(max(printed["ref_us"], printed["lna_us"]))


@pytest.mark.parametrize("release_vdd", [0.76, 1.35])
def test_release_supply(tmp_path, capsys, release_vdd):
    write_ramp(tmp_path, 0.5e-6, 0.5e-6, release_vdd=release_vdd)
    startup_slow.main(str(tmp_path))
    assert figures(capsys)["por_vdd_v"] == pytest.approx(release_vdd, abs=0.005)


def test_por_never_released_fails(tmp_path):
    write_ramp(tmp_path, 0.5e-6, 0.5e-6, por_end_high=True)
    with pytest.raises(measure.MeasureError):
        startup_slow.main(str(tmp_path))


def test_output_not_settled_fails(tmp_path):
    write_ramp(tmp_path, 0.5e-6, 100e-6)
    with pytest.raises(measure.MeasureError):
        startup_slow.main(str(tmp_path))


def test_missing_ramp_end_fails(tmp_path):
    write_ramp(tmp_path, 0.5e-6, 0.5e-6)
    write_table(str(tmp_path / "startup_op.txt"), ["lna_op", "iref_op"], [[1.0], [10e-6]])
    with pytest.raises(measure.MeasureError):
        startup_slow.main(str(tmp_path))

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "rx_channel.osdi")
CARD = os.path.join(ROOT, "tests", "cases", "model", "rx_channel_card.spice")
F0 = 7.58e6
C0 = 5.72e-12
C_LOAD = 2e-12
VDD = 1.8

DECK = """model test
.include {card}
Vsrc src 0 dc 0 ac 1 sin(0 {amplitude} 7.58e6)
C0 src in 5.72p
Vref vref 0 dc 1.0
Vdd vdd 0 dc {vdd}
Vcode0 code0 0 dc {bit0}
Vcode1 code1 0 dc {bit1}
Vcode2 code2 0 dc {bit2}
Cload out 0 2p
Ndut in out vref code0 code1 code2 vdd 0 rx_channel_card
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def parameters():
    with open(CARD) as handle:
        return fit.read_model_card(handle.read())


def simulate(folder, analysis, code=7, amplitude=0.0, levels=(0.0, VDD)):
    """Run the model on C0 with the round-valued card; code pins at levels[bit]."""
    if not os.path.isfile(OSDI):
        raise AssertionError(f"no {OSDI}: run make build")
    bits = [levels[(code >> bit) & 1] for bit in range(3)]
    text = DECK.format(card=CARD, osdi=OSDI, vdd=VDD, amplitude=amplitude, analysis=analysis,
                       bit0=bits[0], bit1=bits[1], bit2=bits[2])
    with open(folder / "model.sp", "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error", log, flags=re.IGNORECASE | re.MULTILINE), log
    return log


def expected(freq, code):
    """The model's equations with C0 and the load of the deck, out over src."""
    p = parameters()
    s = 2j * math.pi * freq
    v_in = s * C0 / (s * (C0 + p["c_in"]) + 1 / 1.25e7)
    i_in = s * p["c_in"] * v_in
    lna = -i_in / (p["c_f"] * (s + 2 * math.pi * p["f_lna_low"]))
    band = lna / (1 + s / (2 * math.pi * p["f_lna_high"]))
    tgc = p[f"g_code{code}"] * band / (1 + s / (2 * math.pi * p["f_tgc"]))
    return p["g_buf"] * tgc / (1 + s * p["r_out"] * C_LOAD)


@pytest.mark.parametrize("code", [0, 3, 7])
def test_gain_against_code_and_frequency(tmp_path, code):
    simulate(tmp_path, "ac dec 20 100k 100meg\nwrdata ac.txt v(out)", code=code)
    data = measure.read_wrdata(str(tmp_path / "ac.txt"))
    freq = measure.column(data, "frequency").real
    out = measure.column(data, "v(out)")
    np.testing.assert_allclose(out, expected(freq, code), rtol=1e-3)


def test_the_lna_inverts(tmp_path):
    simulate(tmp_path, "ac lin 1 7.58e6 7.58e6\nwrdata ac.txt v(out)")
    out = measure.column(measure.read_wrdata(str(tmp_path / "ac.txt"), minimum_rows=1), "v(out)")[0]
    assert out.real < 0


def test_code_pins_switch_at_half_vdd(tmp_path):
    # pins 0.2 V either side of vdd/2 read as clean bits
    low, high = VDD / 2 - 0.2, VDD / 2 + 0.2
    simulate(tmp_path, "ac lin 1 7.58e6 7.58e6\nwrdata ac.txt v(out)", code=5, levels=(low, high))
    out = measure.column(measure.read_wrdata(str(tmp_path / "ac.txt"), minimum_rows=1), "v(out)")[0]
    assert abs(out) == pytest.approx(abs(expected(F0, 5)), rel=1e-3)


def test_noise_reads_the_input_density(tmp_path):
    log = simulate(tmp_path, "noise v(out) vsrc lin 2 7.58e6 7.59e6\nsetplot previous\n"
                             "let vn = inoise_spectrum[0] * 1e9\necho \"vn_in_nv = $&vn\"")
    value = float(re.search(r"^vn_in_nv = (\S+)$", log, flags=re.MULTILINE).group(1))
    p = parameters()
    assert value == pytest.approx(p["e_n"] * 1e9 * math.sqrt(1 + p["f_corner"] / F0), rel=2e-3)


def test_output_clips_at_v_mid_and_v_sw_into_the_load(tmp_path):
    simulate(tmp_path, "tran 0.5n 2u 0 0.5n\nwrdata tran.txt v(out)", amplitude=0.2)
    data = measure.read_wrdata(str(tmp_path / "tran.txt"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")[time > 1e-6]
    p = parameters()
    assert out.min() == pytest.approx(p["v_mid"] - p["v_sw"], abs=2e-3)
    assert out.max() == pytest.approx(p["v_mid"] + p["v_sw"], abs=2e-3)


def test_output_follows_the_limiter_at_its_knee(tmp_path):
    # drive for x = 1 at the peaks, where the limiter gives v_sw 2^(-1/(2 n_clip)), 356 mV with the
    # card's n_clip = 3; tanh would give 52 mV less, and n_clip one lower or higher 20 mV less or 10 mV more
    p = parameters()
    load = abs(1 + 2j * math.pi * F0 * p["r_out"] * C_LOAD)
    amplitude = p["v_sw"] / (abs(expected(F0, 7)) * load)
    simulate(tmp_path, "tran 0.5n 6u 0 0.5n\nwrdata tran.txt v(out)", amplitude=amplitude)
    data = measure.read_wrdata(str(tmp_path / "tran.txt"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")[time > 5e-6]
    knee = p["v_sw"] * float(fit.limiter(1.0, p["n_clip"]))
    assert out.max() - p["v_mid"] == pytest.approx(knee, abs=1e-3)
    assert p["v_mid"] - out.min() == pytest.approx(knee, abs=1e-3)


def test_model_is_continuous_in_time():
    with open(os.path.join(ROOT, "model", "rx_channel.va")) as handle:
        code = re.sub(r"//.*", "", handle.read())
    for name in ["cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "slew"]:
        assert not re.search(rf"\b{name}\s*\(", code), name

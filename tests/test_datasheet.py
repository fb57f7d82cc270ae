"""The datasheet generator: figures read back, places checked, sources marked, curves and the document."""

import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "img"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from test_measure import bandpass, write_complex, write_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = {"tt": (40.15, 5.05), "ss_hot": (39.18, 6.15), "ff_hot": (40.95, 5.32)}


def write_curves(run, corners=CORNERS):
    """ac, noise and echo outputs of the channel run at each corner, with the figures of values.csv."""
    freq = np.logspace(4, 9, 201)
    for corner, (gain7, noise) in corners.items():
        ac = run / "spec" / "ac" / corner
        ac.mkdir(parents=True, exist_ok=True)
        for code in range(8):
            response = bandpass(freq, 10 ** ((gain7 - 2 * (7 - code) + 0.27) / 20), 0.3e6, 30e6)
            write_complex(str(ac / f"ac_code{code}.txt"), freq, {"v(out)": response, "v(src)": np.ones(freq.size)})
        folder = run / "spec" / "noise" / corner
        folder.mkdir(parents=True, exist_ok=True)
        spectrum = np.logspace(5, 8, 61)
        density = noise * 1e-9 * np.sqrt(1 + (1e6 / spectrum) ** 2) / np.sqrt(1 + (1e6 / 7.58e6) ** 2)
        write_table(str(folder / "noise_spectrum.txt"), ["frequency", "inoise_spectrum", "onoise_spectrum"],
                    [spectrum, density, 100 * density])
    time = np.linspace(0, 18e-6, 18001)
    code = np.clip(np.floor((time - 0.56e-6) / 1.5e-6), 0, 7).astype(int)
    out = 0.45 + 0.002 * 10 ** (code / 10) * np.sin(2 * np.pi * 7.58e6 * time)
    bits = [1.8 * ((code >> bit) & 1) for bit in range(3)]
    write_table(str(run / "spec" / "echo" / "tt" / "echo.txt"),
                ["time", "v(out)", "v(oc)", "v(code0)", "v(code1)", "v(code2)"], [time, out, out / 100, *bits])


def write_layout(run, width=10.0, height=20.0):
    import gdstk

    library = gdstk.Library()
    top = library.new_cell("lna_core")
    top.add(gdstk.rectangle((0, 0), (width, height), layer=68, datatype=20))
    folder = run / "cells" / "lna_core"
    folder.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / "flat.gds"))


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASES, root)
    write_curves(root / "run_chan")
    write_layout(root / "run_core")
    images = tmp_path / "doc" / "img"
    images.mkdir(parents=True)
    (images / "lna_core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    return root


def chan(root):
    return datasheet.open_run(root / "run_chan", root)


def core(root):
    return datasheet.open_run(root / "run_core", root)


def edit_values(root, change):
    path = root / "run_chan" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


# figures read back

def test_min_typical_max_of_a_corner_row(case):
    run = chan(case)
    summary = datasheet.summarise(run.config.rows["gain"], run.values["gain"])
    assert summary.low == (pytest.approx(39.18), "ss_hot")
    assert summary.high == (pytest.approx(40.95), "ff_hot")
    assert [value for value, _ in summary.typical] == [pytest.approx(40.15)]


@pytest.mark.parametrize("order", [1, -1])
def test_min_and_max_in_either_order_of_the_file(case, order):
    edit_values(case, lambda lines: lines[:1] + lines[1:][::order])
    run = chan(case)
    noise = datasheet.summarise(run.config.rows["noise"], run.values["noise"])
    assert noise.low == (pytest.approx(5.05), "tt")
    assert noise.high == (pytest.approx(6.15), "ss_hot")
    thd = datasheet.summarise(run.config.rows["thd_supply"], run.values["thd_supply"])
    assert thd.low == (pytest.approx(-47.7), "ff_hot, 1.98 V")
    assert thd.high == (pytest.approx(-40.97), "ff_hot, 1.62 V")
    assert sorted(value for value, _ in thd.typical) == [pytest.approx(-47.45), pytest.approx(-45.7)]


def test_mismatch_rows(case):
    run = chan(case)
    gain = datasheet.summarise(run.config.rows["gain_mc"], run.values["gain_mc"])
    assert gain.low == (pytest.approx(40.11), "sample 2")
    assert gain.high == (pytest.approx(40.21), "sample 1")
    assert gain.typical[0][0] == pytest.approx((40.21 + 40.11 + 40.17) / 3)
    offset = datasheet.summarise(run.config.rows["offset"], run.values["offset"])
    assert offset.low[0] == pytest.approx(-53.19)
    assert offset.high[0] == pytest.approx(44.9)
    assert offset.typical[0][0] == pytest.approx((-53.19 + 44.9) / 2)


def test_single_place_row_has_only_a_typical(case):
    run = chan(case)
    summary = datasheet.summarise(run.config.rows["idd"], run.values["idd"])
    assert summary.low is None and summary.high is None
    assert summary.typical[0][0] == pytest.approx(1.76)


# missing and garbled inputs

def test_missing_corner_fails(case):
    edit_values(case, lambda lines: [line for line in lines if line != "gain,ff_hot,40.95,dB,schematic"])
    with pytest.raises(DatasheetError, match="gain: no value at ff_hot"):
        chan(case)


def test_missing_supply_setting_fails(case):
    edit_values(case, lambda lines: [line for line in lines if not line.startswith("thd_supply,ss_hot vdd=1.98")])
    with pytest.raises(DatasheetError, match="ss_hot, 1.98 V"):
        chan(case)


def test_missing_sample_fails(case):
    edit_values(case, lambda lines: [line for line in lines if not line.startswith("gain_mc,tt sample 3")])
    with pytest.raises(DatasheetError, match="sample 3"):
        chan(case)


@pytest.mark.parametrize("line", [
    "gain,ss_hot,39.1x,dB,schematic",
    "gain,ss_hot,39.18,dB",
    "gain,ss_hot,39.18,mV,schematic",
    "gain,ss_cold,39.18,dB,schematic",
    "gain,ss_hot,nan,dB,schematic",
    "gains,ss_hot,39.18,dB,schematic",
    'gain,"ss_hot,39.18,dB,schematic',
])
def test_garbled_line_fails(case, line):
    edit_values(case, lambda lines: [line if text == "gain,ss_hot,39.18,dB,schematic" else text for text in lines])
    with pytest.raises(DatasheetError):
        chan(case)


def test_missing_values_file_fails(case):
    (case / "run_chan" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="cannot read"):
        chan(case)


def test_run_older_than_the_configuration_fails(case):
    path = case / "run_chan" / "report.json"
    path.write_text(path.read_text().replace('"name": "psrr"', '"name": "psrr_old"'))
    with pytest.raises(DatasheetError, match="differ"):
        chan(case)


def test_partial_run_fails(case):
    path = case / "run_chan" / "report.json"
    path.write_text(path.read_text().replace('"verdict": "OPEN"', '"verdict": "PARTIAL"'))
    with pytest.raises(DatasheetError, match="whole run"):
        chan(case)


# sources and status

def test_source_of_a_channel_a_model_and_an_rtl_figure(case):
    run = chan(case)
    assert datasheet.source(run, "gain") == "extracted LNA core, other blocks schematic"
    assert datasheet.source(run, "psrr") == "extracted LNA core, other blocks schematic"
    assert datasheet.source(run, "model_gain7") == "model"
    assert datasheet.source(run, "model_gain") == "model against transistors (extracted LNA core, other blocks schematic)"
    assert datasheet.source(run, "seq_bench") == "RTL in Icarus"
    assert datasheet.source(core(case), "lna_noise") == "extracted LNA core"


def test_source_follows_the_cells_simulated_not_the_values_column(case):
    cells = case / "run_chan" / "spec" / "ac" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("* lna_core, extracted by Magic", "* lna_core"))
    assert datasheet.source(chan(case), "gain") == "schematic"
    cells.write_text("* The cells of bench ac\n* lna_core, extracted by Magic\n")
    with pytest.raises(DatasheetError, match="says schematic"):
        datasheet.source(chan(case), "gain")


def test_status_of_stretch_and_pending_rows(case):
    run = chan(case)
    assert datasheet.status_text(run, "noise_stretch") == "stretch, missed"
    assert datasheet.status_text(run, "gain") == "met"
    assert datasheet.status_text(run, "seq_route") == "not measured (pending: the stock-flow script is not built yet)"


# curves

def test_model_against_transistors_known_answer(case):
    freq, model, channel = datasheet.model_table(chan(case))
    assert datasheet.model_error(freq, model, channel) == pytest.approx(0.12, abs=1e-6)
    assert model[0][2] == pytest.approx(26.27)


def test_missing_model_table_fails(case):
    (case / "run_chan" / "spec" / "model" / "tt" / "model_ac.txt").unlink()
    with pytest.raises(DatasheetError, match="model_ac.txt"):
        datasheet.model_table(chan(case))


def test_code_gains_at_the_echo_frequency(case):
    gains = datasheet.code_gains(chan(case))
    assert gains["ss_hot"][7] == pytest.approx(39.18, abs=0.05)
    assert gains["tt"][7] - gains["tt"][0] == pytest.approx(14.0, abs=0.01)


def test_noise_spectrum_at_odds_with_the_printed_figure_fails(case):
    write_curves(case / "run_chan", dict(CORNERS, ss_hot=(39.18, 3.07)))
    with pytest.raises(DatasheetError, match="printed 6.15"):
        datasheet.noise_spectra(chan(case))


def test_missing_noise_spectrum_fails(case):
    (case / "run_chan" / "spec" / "noise" / "ff_hot" / "noise_spectrum.txt").unlink()
    with pytest.raises(DatasheetError, match="noise_spectrum.txt"):
        datasheet.noise_spectra(chan(case))


def test_layout_size(case):
    width, height, area = datasheet.layout_size(core(case), "lna_core")
    assert (width, height, area) == (pytest.approx(10.0), pytest.approx(20.0), pytest.approx(200.0))


# the document

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def generate(case, *extra):
    doc = case.parent / "doc" / "datasheet.md"
    status = datasheet.main([str(case / "run_chan"), str(case / "run_core"), "--root", str(case),
                             "--doc", str(doc), "--images", str(doc.parent / "img"), *extra])
    return status, doc


def test_document(case, capsys):
    status, doc = generate(case)
    assert status == 0
    assert "14 rows" in capsys.readouterr().out
    text = doc.read_text()
    assert text.startswith("# rx_channel datasheet\n\nGenerated by doc/img/datasheet.py")
    gain = next(line for line in text.splitlines() if line.startswith("| `gain` |"))
    assert "| 39.18 (ss_hot) | 40.15 | 40.95 (ff_hot) |" in gain
    assert "extracted LNA core, other blocks schematic" in gain
    assert "| met | chan, " in gain
    assert "| `psrr` |" in text
    assert "stretch, missed" in text
    assert "| tt | 1.8 | 1.76 | 3.17 |" in text
    assert "reads +0.12 dB against the transistors" in text
    assert "10.0 x 20.0 um" in text
    assert "![LNA core layout](img/lna_core_layout.png)" in text
    for name in ("gain", "noise", "echo", "model"):
        assert png_size(doc.parent / "img" / f"{name}.png") == (600, 400)


def test_document_without_a_model_bench_says_so(case):
    config = case / "signoff" / "chan.toml"
    text = config.read_text()
    config.write_text(text.replace('name = "model"\ncommand', 'name = "model_none"\ncommand'))
    status, doc = generate(case)
    assert status == 0
    assert "The Verilog-A model is not built yet" in doc.read_text()


def test_document_fails_without_the_layout_picture(case, capsys):
    (case.parent / "doc" / "img" / "lna_core_layout.png").unlink()
    status, doc = generate(case)
    assert status == 1
    assert "lna_core_layout.png" in capsys.readouterr().err
    assert not doc.exists()


def test_bench_run_must_agree_with_the_signoff_run(case, tmp_path, capsys):
    separate = tmp_path / "noise_run"
    shutil.copytree(case / "run_chan" / "spec" / "noise", separate / "spec" / "noise")
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{noise},nV/rtHz,schematic"
                                                for row in ("noise", "noise_stretch")
                                                for corner, (_, noise) in CORNERS.items()]
    (separate / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    status, doc = generate(case, "--bench-run", f"noise={separate}")
    assert status == 0
    assert "signoff sim signoff/chan.toml noise" in doc.read_text()
    (separate / "spec" / "values.csv").write_text("\n".join(lines).replace("6.15", "6.2") + "\n")
    status, _ = generate(case, "--bench-run", f"noise={separate}")
    assert status == 1
    assert "the sign-off run's is 6.15" in capsys.readouterr().err

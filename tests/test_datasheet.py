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


def write_layout(run, width=10.0, height=20.0, cell="lna_core"):
    import gdstk

    library = gdstk.Library()
    top = library.new_cell(cell)
    top.add(gdstk.rectangle((0, 0), (width, height), layer=68, datatype=20))
    folder = run / "cells" / cell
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


def draw_tgc(root):
    """The TGC drawn too: its run's GDS and picture, a layout key in the channel, extracted in its benches."""
    write_layout(root / "run_tgc", 15.0, 10.0, "tgc")
    (root.parent / "doc" / "img" / "tgc_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    config = root / "signoff" / "chan.toml"
    config.write_text(config.read_text().replace(
        '[[bench]]\nname = "ac"', '[[cell]]\nname = "tgc"\nlayout = "build/gds/tgc.gds"\n\n[[bench]]\nname = "ac"'))
    for cells in (root / "run_chan" / "spec").glob("*/tt/cells.spice"):
        cells.write_text(cells.read_text().replace("* tgc\n", "* tgc, extracted by Magic\n"))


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


def generate(case, *extra, runs=("run_chan", "run_core")):
    doc = case.parent / "doc" / "datasheet.md"
    status = datasheet.main([*(str(case / run) for run in runs), "--root", str(case),
                             "--doc", str(doc), "--images", str(doc.parent / "img"), *extra])
    return status, doc


def test_document(case, capsys):
    status, doc = generate(case)
    assert status == 0
    assert "16 rows" in capsys.readouterr().out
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
    assert "The TGC, the buffer and the bias block are not laid out yet." in text
    for name in ("gain", "noise", "echo", "model"):
        assert png_size(doc.parent / "img" / f"{name}.png") == (600, 400)
    assert png_size(doc.parent / "img" / "tr_sequence.png") == (600, 500)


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


# drawn blocks

def layout_entries(text):
    section = text[text.index("## Layout\n"):text.index("## Sequencer")]
    return [line[4:] for line in section.splitlines() if line.startswith("### ")], section


@pytest.mark.parametrize("runs", [("run_chan", "run_core", "run_tgc"), ("run_tgc", "run_chan", "run_core")])
def test_two_analog_runs_give_two_layout_entries_in_signal_order(case, runs):
    order = ["LNA core", "TGC"]
    draw_tgc(case)
    status, doc = generate(case, runs=runs)
    assert status == 0
    text = doc.read_text()
    entries, section = layout_entries(text)
    assert entries == order
    assert "The LNA core (`lna_core`) is 10.0 x 20.0 um (200 um2 as sign-off measures it)" in section
    assert "The TGC (`tgc`) is 15.0 x 10.0 um (150 um2 as sign-off measures it)" in section
    assert "checked in run tgc, " in section and "(SIGNOFF PASS)" in section
    assert section.index("![TGC layout](img/tgc_layout.png)") > section.index("### TGC")
    assert "The buffer and the bias block are not laid out yet." in section
    tgc = next(line for line in text.splitlines() if line.startswith("| `tgc_gain7` |"))
    assert "| 19.81 (ss_hot) | 20.02 | 20.02 (tt) | dB | extracted TGC | met | tgc, " in tgc
    gain = next(line for line in text.splitlines() if line.startswith("| `gain` |"))
    assert "| extracted LNA core and TGC, other blocks schematic |" in gain


def test_every_block_drawn_leaves_no_sentence_on_the_others(case):
    config = case / "signoff" / "chan.toml"
    config.write_text(config.read_text().replace('schematic = "cells/{cell}.spice"',
                                                 'schematic = "cells/{cell}.spice"\nlayout = "build/gds/{cell}.gds"'))
    text = datasheet.sources_text(chan_config(case))
    assert 'simulate every block extracted from its layout (capacitance only), shown as "extracted LNA core, TGC, ' \
           'buffer and bias"' in " ".join(text.split())
    assert "not laid out" not in text
    assert "Sign-off's own tables call such a figure configured." in sentence(text)


def test_missing_layout_picture_of_a_second_block_fails(case, capsys):
    draw_tgc(case)
    (case.parent / "doc" / "img" / "tgc_layout.png").unlink()
    status, doc = generate(case, runs=("run_chan", "run_core", "run_tgc"))
    assert status == 1
    assert "draw it with doc/img/layout.py tgc" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("edit", [lambda text: text.replace('layout = "build/gds/tgc.gds"\n', ""),
                                  lambda text: text.replace('layout = "build/gds/tgc.gds"', 'layout = ""')])
def test_analog_run_without_a_drawn_cell_fails(case, capsys, edit):
    draw_tgc(case)
    config = case / "signoff" / "tgc.toml"
    config.write_text(edit(config.read_text()))
    status, _ = generate(case, runs=("run_chan", "run_core", "run_tgc"))
    assert status == 1
    assert "has no cell with a layout" in capsys.readouterr().err


def test_channel_drawing_a_block_that_no_run_checks_fails(case, capsys):
    draw_tgc(case)
    status, _ = generate(case)
    assert status == 1
    assert "simulates tgc from a layout, and no analog run checks it" in capsys.readouterr().err


def test_run_of_a_block_that_the_channel_simulates_on_its_schematic_fails(case, capsys):
    write_layout(case / "run_tgc", 15.0, 10.0, "tgc")
    (case.parent / "doc" / "img" / "tgc_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    status, _ = generate(case, runs=("run_chan", "run_core", "run_tgc"))
    assert status == 1
    assert "runs draw tgc, which" in capsys.readouterr().err


def test_the_same_run_twice_fails(case, capsys):
    status, _ = generate(case, runs=("run_chan", "run_core", "run_core"))
    assert status == 1
    assert "two runs of one configuration" in capsys.readouterr().err


def test_bench_that_ran_a_drawn_block_on_its_schematic_fails(case, capsys):
    draw_tgc(case)
    cells = case / "run_chan" / "spec" / "psrr" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("* tgc, extracted by Magic\n", "* tgc\n"))
    status, _ = generate(case, runs=("run_chan", "run_core", "run_tgc"))
    assert status == 1
    assert "tgc simulated schematic" in capsys.readouterr().err


# the sources sentence

def chan_config(root):
    return datasheet.load_config(root / "signoff" / "chan.toml", root)


def sentence(text):
    return " ".join(text.split())


def reorder(root, library, cells):
    """The channel's library list and its [[cell]] entries of drawn blocks, in the order given."""
    config = root / "signoff" / "chan.toml"
    text = config.read_text()
    text = text.replace('cells = ["lna_core", "tgc", "buf", "bias"]\nschematic',
                        f'cells = {library!r}\nschematic'.replace("'", '"'))
    text = text.replace('[[cell]]\nname = "lna_core"\nlayout = "build/gds/lna_core.gds"\nparasitics = "c"\n', "")
    entries = "".join(f'[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\nparasitics = "c"\n\n'
                      for cell in cells)
    config.write_text(text.replace("[[bench]]\nname = \"ac\"", entries + "[[bench]]\nname = \"ac\"", 1))


ONE_DRAWN = ('The channel benches simulate the LNA core extracted from its layout (capacitance only) with the TGC, '
             'the buffer and the bias block on their schematics, shown as "extracted LNA core, other blocks '
             'schematic". Sign-off\'s own tables call such a figure schematic while any block has no layout.')
TWO_DRAWN = ('The channel benches simulate the LNA core and the TGC extracted from their layouts (capacitance only) '
             'with the buffer and the bias block on their schematics, shown as "extracted LNA core and TGC, other '
             'blocks schematic". Sign-off\'s own tables call such a figure schematic while any block has no layout.')


@pytest.mark.parametrize("library", [["lna_core", "tgc", "buf", "bias"], ["bias", "buf", "tgc", "lna_core"]])
def test_sources_sentence_with_one_drawn_block(case, library):
    reorder(case, library, ["lna_core"])
    assert ONE_DRAWN in sentence(datasheet.sources_text(chan_config(case)))


@pytest.mark.parametrize("library", [["lna_core", "tgc", "buf", "bias"], ["bias", "buf", "tgc", "lna_core"]])
@pytest.mark.parametrize("cells", [["lna_core", "tgc"], ["tgc", "lna_core"]])
def test_sources_sentence_with_two_drawn_blocks(case, library, cells):
    reorder(case, library, cells)
    assert TWO_DRAWN in sentence(datasheet.sources_text(chan_config(case)))


def test_sources_sentence_with_one_block_on_its_schematic(case):
    reorder(case, ["lna_core", "tgc", "buf", "bias"], ["lna_core", "tgc", "buf"])
    text = sentence(datasheet.sources_text(chan_config(case)))
    assert ("the LNA core, the TGC and the buffer extracted from their layouts (capacitance only) with the bias block "
            'on its schematic, shown as "extracted LNA core, TGC and buffer, bias schematic"') in text


def test_sources_sentence_with_no_block_drawn(case):
    reorder(case, ["lna_core", "tgc", "buf", "bias"], [])
    text = sentence(datasheet.sources_text(chan_config(case)))
    assert 'The channel benches simulate every block on its schematic, shown as "schematic"' in text


def test_sources_sentence_names_resistance_where_a_block_extracts_it(case):
    config = case / "signoff" / "chan.toml"
    reorder(case, ["lna_core", "tgc", "buf", "bias"], ["lna_core"])
    config.write_text(config.read_text().replace('parasitics = "c"', 'parasitics = "rc"'))
    assert "extracted from its layout (resistance and capacitance) with" in sentence(
        datasheet.sources_text(chan_config(case)))
    reorder(case, ["lna_core", "tgc", "buf", "bias"], ["tgc"])
    assert ("the LNA core and the TGC extracted from their layouts (capacitance only for the TGC; resistance and "
            "capacitance for the LNA core) with") in sentence(datasheet.sources_text(chan_config(case)))
    config.write_text(config.read_text().replace('parasitics = "rc"', 'parasitics = "r"'))
    with pytest.raises(DatasheetError, match="parasitics r "):
        datasheet.sources_text(chan_config(case))


@pytest.mark.parametrize("first", ["lna_core", "tgc"])
def test_source_mark_of_two_extracted_blocks_in_either_order_of_the_cells_file(case, first):
    draw_tgc(case)
    extracted = {cell: f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n" for cell in ("lna_core", "tgc")}
    second = "tgc" if first == "lna_core" else "lna_core"
    plain = "* bias\n.subckt bias a\n.ends\n* buf\n.subckt buf a\n.ends\n"
    cells = case / "run_chan" / "spec" / "ac" / "tt" / "cells.spice"
    cells.write_text("* The cells of bench ac\n" + extracted[first] + extracted[second] + plain)
    assert datasheet.source(chan(case), "gain") == "extracted LNA core and TGC, other blocks schematic"


# transmit and receive

def draw_switch(root):
    """The T/R switch in the channel and drawn: its run's GDS and picture, a layout key in the channel,
    extracted in the channel's benches."""
    write_layout(root / "run_switch", 6.0, 10.0, "tr_switch")
    (root.parent / "doc" / "img" / "tr_switch_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    config = root / "signoff" / "chan.toml"
    text = config.read_text().replace('cells = ["lna_core", "tgc", "buf", "bias"]\nschematic',
                                      'cells = ["tr_switch", "lna_core", "tgc", "buf", "bias"]\nschematic')
    config.write_text(text.replace('[[bench]]\nname = "ac"', '[[cell]]\nname = "tr_switch"\n'
                                   'layout = "build/gds/tr_switch.gds"\nparasitics = "c"\n\n[[bench]]\nname = "ac"'))
    for cells in (root / "run_chan" / "spec").glob("*/tt/cells.spice"):
        cells.write_text(cells.read_text() + "* tr_switch, extracted by Magic\n.subckt tr_switch in in_lv tx por hold "
                         "vdd vss\n.ends\n")


def transmit_path(root):
    return root / "run_chan" / "spec" / "tr_echo" / "tt" / "tr_transmit.txt"


def test_transmit_record_known_answer(case):
    record = datasheet.transmit_record(chan(case))
    assert record.rise == pytest.approx(0.975e-6)
    assert record.fall == pytest.approx(1.355e-6)
    assert record.opened == pytest.approx(1.62e-6)
    assert record.release == pytest.approx(1.66e-6)
    assert record.peak == pytest.approx(0.032)


def test_transmit_rows_at_each_corner(case):
    run = chan(case)
    assert datasheet.transmit_rows(run) == ["tr_in_peak", "tr_noise"]
    assert datasheet.corner_figures(run, "tr_noise") == ["5.30", "6.50 (outside)", "5.60"]
    assert datasheet.corner_figures(run, "tr_in_peak") == ["0.0320", "0.0410", "0.0290"]


def test_document_with_transmit_and_receive(case):
    status, doc = generate(case)
    assert status == 0
    text = doc.read_text()
    section = text[text.index("## Transmit and receive\n"):text.index("## Model against transistors")]
    assert "| row | figure | limit | tt | ss_hot | ff_hot | unit | source | status |" in section
    noise = next(line for line in section.splitlines() if line.startswith("| `tr_noise` |"))
    assert "| at most 6 | 5.30 | 6.50 (outside) | 5.60 | nV/rtHz |" in noise
    assert "| missed (pending: " in noise
    assert "![transmit and receive at tt](img/tr_sequence.png)" in section
    assert "(tr_echo bench `benches/tr_echo.sp`, extracted LNA core, other blocks schematic, run chan, " in section
    assert "the shunt opens 265 ns after tx falls and hold falls 305 ns after tx falls" in section
    assert "largest magnitude from tx's rise to hold's fall is 32.0 mV" in section
    assert "| tx | digital in | 0 / vdd | high while the pulser drives the column |" in text


def test_document_fails_without_the_transmit_record(case, capsys):
    transmit_path(case).unlink()
    status, doc = generate(case)
    assert status == 1
    assert "tr_transmit.txt" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("edit, error", [
    (lambda text: text.replace("3.2000000000e-02", "9.0000000000e-02"),
     "in_lv's peak is 0.09 V, the bench printed 0.032"),
    (lambda text: text.replace("in_lv ", "in_hv "), "no vector in_lv"),
    (lambda text: text.replace("1.8000000000e+00", "0.3000000000e+00"), "tx never rises"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "fewer than 2 data rows"),
])
def test_garbled_transmit_record_fails(case, capsys, edit, error):
    path = transmit_path(case)
    path.write_text(edit(path.read_text()))
    status, doc = generate(case)
    assert status == 1
    assert error in capsys.readouterr().err
    assert not doc.exists()


def test_document_without_a_transmit_bench_says_so(case):
    config = case / "signoff" / "chan.toml"
    config.write_text(config.read_text().replace('name = "tr_echo"\ndeck', 'name = "tr_none"\ndeck'))
    status, doc = generate(case)
    assert status == 0
    assert "has no tr_echo bench, so there is no record of a transmit" in doc.read_text()
    assert not (doc.parent / "img" / "tr_sequence.png").exists()


def test_switch_on_its_schematic_is_said(case):
    config = case / "signoff" / "chan.toml"
    config.write_text(config.read_text().replace('cells = ["lna_core", "tgc", "buf", "bias"]\nschematic',
                                                 'cells = ["tr_switch", "lna_core", "tgc", "buf", "bias"]\nschematic'))
    status, doc = generate(case)
    assert status == 0
    assert "The channel simulates the T/R switch on its schematic" in doc.read_text()


def test_document_with_the_switch_drawn(case):
    draw_switch(case)
    status, doc = generate(case, runs=("run_chan", "run_core", "run_switch"))
    assert status == 0
    text = doc.read_text()
    section = text[text.index("## Transmit and receive\n"):text.index("## Model against transistors")]
    assert ("The T/R switch's own rows on its block bench (`benches/block/tr_switch.sp`) at each corner "
            "(run switch, ") in section
    assert "| row | figure | limit | tt | ss_hot | unit | source | status |" in section
    ron = next(line for line in section.splitlines() if line.startswith("| `tr_ron` |"))
    assert "| at most 100 | 47.5 | 72.4 | Ohm | extracted T/R switch | met |" in ron
    ring = next(line for line in section.splitlines() if line.startswith("| `tr_t_ring` |"))
    assert "| 250 to 350 | 280.1 | 345.3 | ns |" in ring
    assert "extracted T/R switch and LNA core, other blocks schematic" in section
    entries, _ = layout_entries(text)
    assert entries == ["T/R switch", "LNA core"]


def test_channel_drawing_the_switch_needs_its_run(case, capsys):
    draw_switch(case)
    status, _ = generate(case)
    assert status == 1
    assert "simulates tr_switch from a layout, and no analog run checks it" in capsys.readouterr().err


def test_pin_table_is_the_channels():
    datasheet.check_pins()
    assert [pin for pin, *_ in datasheet.PINS].index("tx") == 6


# the whole channel drawn as one strip

STRIP_PINS = {
    # pin: (layer, rect in the macro's coordinates); the outline runs from y = -0.005 (ORIGIN 0 0.005)
    "vss": ("met5", (0.2, 140.46, 2.0, 257.17)),
    "vdd": ("met4", (3.4, 104.82, 5.4, 160.65)),
    "in": ("met3", (139.655, 0.0, 140.655, 1.67)),
    "out": ("met3", (39.485, 275.485, 39.985, 281.765)),
    "code0": ("met3", (0.0, 244.68, 9.915, 245.18)),
    "code1": ("met3", (0.0, 243.48, 26.35, 243.98)),
    "code2": ("met3", (0.0, 242.28, 33.7, 242.78)),
    "tx": ("met3", (0.0, 60.2, 12.4, 60.7)),
    "vref": ("met5", (14.83, 0.0, 18.03, 3.2)),
}


def write_lef(path, pins=STRIP_PINS, size=(191.03, 281.77), origin=(0.0, 0.005)):
    lines = ["VERSION 5.7 ;", "MACRO rx_channel", "  CLASS BLOCK ;", f"  ORIGIN {origin[0]:.3f} {origin[1]:.3f} ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
    for pin, (layer, rect) in pins.items():
        lines += [f"  PIN {pin}", "    PORT", f"      LAYER {layer} ;",
                  "        RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;", "    END", f"  END {pin}"]
    lines += ["  OBS", "      LAYER met1 ;", "        RECT 1.000 1.000 190.000 280.000 ;", "  END",
              "END rx_channel", "END LIBRARY"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def strip_case(case):
    write_layout(case / "run_strip", 191.03, 281.765, "rx_channel")
    write_lef(case / "build" / "lef" / "rx_channel.lef")
    (case.parent / "doc" / "img" / "rx_channel_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    return case


def strip(root):
    return datasheet.open_run(root / "run_strip", root)


def edit_strip_values(root, change):
    path = root / "run_strip" / "spec" / "values.csv"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


STRIP_RUNS = ("run_chan", "run_core", "run_strip")


def test_layout_row_is_one_value_from_the_layout(strip_case):
    run = strip(strip_case)
    (entry,) = run.values["strip_width"]
    assert (entry.value, entry.corner, entry.netlist) == (pytest.approx(191.03), None, "layout")
    summary = datasheet.summarise(run.config.rows["strip_width"], run.values["strip_width"])
    assert summary.low is None and summary.high is None
    assert summary.typical == [(pytest.approx(191.03), "bounding box")]
    assert datasheet.source(run, "strip_width") == "layout"
    assert datasheet.row_line(run, "strip_width")[3:7] == ["", "191.03 (bounding box)", "", "um"]


def test_strip_rows_say_the_strips_flat_extraction(strip_case):
    run = strip(strip_case)
    assert datasheet.source(run, "strip_gain") == "the strip's flat extraction"
    summary = datasheet.summarise(run.config.rows["strip_gain"], run.values["strip_gain"])
    assert summary.low == (pytest.approx(39.14), "ss_hot")
    assert summary.high == (pytest.approx(40.92), "ff_hot")


@pytest.mark.parametrize("line, error", [
    ("strip_width,tt,191.03,um,layout", "is not 'the bounding box of rx_channel'"),
    ("strip_width,the bounding box of tgc,191.03,um,layout", "is not 'the bounding box of rx_channel'"),
    ("strip_width,the bounding box of rx_channel,191.03,um,schematic", "says 'schematic', not layout"),
    ("strip_width,the bounding box of rx_channel,191.0x,um,layout", "not a number"),
    ("strip_width,the bounding box of rx_channel,191.03,mm,layout", "in 'mm'"),
])
def test_garbled_layout_row_fails(strip_case, line, error):
    edit_strip_values(strip_case, lambda lines: [line if text.startswith("strip_width,") else text for text in lines])
    with pytest.raises(DatasheetError, match=error):
        strip(strip_case)


def test_layout_row_given_twice_or_missing_fails(strip_case):
    edit_strip_values(strip_case, lambda lines: lines + [lines[1]])
    with pytest.raises(DatasheetError, match="strip_width: 2 values, a layout row has one"):
        strip(strip_case)
    edit_strip_values(strip_case, lambda lines: [text for text in lines if not text.startswith("strip_width,")][:-1])
    with pytest.raises(DatasheetError, match="strip_width: met in"):
        strip(strip_case)


def test_pin_places_known_answer(strip_case):
    abstract = datasheet.read_lef(strip_case / "build" / "lef" / "rx_channel.lef")
    assert abstract.size == (pytest.approx(191.03), pytest.approx(281.77))
    place = {pin: datasheet.pin_place(abstract, shapes) for pin, shapes in abstract.pins.items()}
    assert place["in"][:3] == ("met3", "bottom", "x = 140.16 um")
    assert place["vref"][:3] == ("met5", "bottom", "x = 16.43 um")
    assert place["tx"][:3] == ("met3", "left", "y = 60.46 um")
    assert place["out"][:3] == ("met3", "top", "x = 39.73 um")
    assert place["code2"][:3] == ("met3", "left", "y = 242.53 um")
    assert place["vss"] == ("met5", "rail 0.2 um in from the left edge",
                            "x = 0.20 to 2.00 um, y = 140.47 to 257.18 um", "1.80 x 116.71 um")
    assert place["vdd"][:2] == ("met4", "rail 3.4 um in from the left edge")


def test_document_with_the_strip(strip_case):
    status, doc = generate(strip_case, runs=STRIP_RUNS)
    assert status == 0
    text = doc.read_text()
    section = text[text.index("### The whole channel as one strip"):text.index("### LNA core")]
    assert "The strip is 191.030 x 281.765 um (53826 um2 as sign-off measures it)" in section
    assert "Row `strip_width` holds its width, 191.03 um, to at most 195 um" in section
    assert "3.97 um to spare" in section
    assert "![strip layout](img/rx_channel_layout.png)" in section
    assert "the LEF abstract (`build/lef/rx_channel.lef`" in section
    assert "9 pins; 191.03 by 281.77 um" in section
    assert "| `in` | met3 | bottom | x = 140.16 um | 1.00 x 1.67 um |" in section
    assert "| `code0` | met3 | left | y = 244.94 um |" in section
    width = next(line for line in text.splitlines() if line.startswith("| `strip_width` |"))
    assert "| at most 195 |  | 191.03 (bounding box) |  | um | layout | met | strip, " in width
    gain = next(line for line in text.splitlines() if line.startswith("| `strip_gain` |"))
    assert "| the strip's flat extraction | met | strip, " in gain
    assert 'For the strip\'s rows, "the strip\'s flat extraction" is the whole channel' in text
    assert "Each pin's place on the strip is given under Layout" in text
    entries, _ = layout_entries(text)
    assert entries == ["The whole channel as one strip", "LNA core"]


def test_document_without_the_strip_says_so(case):
    status, doc = generate(case)
    assert status == 0
    assert "The channel is not drawn as one strip yet" in doc.read_text()


@pytest.mark.parametrize("edit, error", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: write_lef(path, size=(200.0, 281.77)), "rebuild the LEF"),
    (lambda path: write_lef(path, pins={pin: STRIP_PINS[pin] for pin in STRIP_PINS if pin != "vref"}),
     "not those of the pin table"),
    (lambda path: path.write_text(path.read_text().replace("RECT 14.830", "RECT 14.8x0")), "garbled RECT"),
    (lambda path: path.write_text(path.read_text().replace("MACRO rx_channel", "MACRO other")), "no MACRO rx_channel"),
    (lambda path: write_lef(path, pins=dict(STRIP_PINS, out=("met3", (39.485, 275.485, 39.985, 290.0)))),
     "reaches beyond"),
])
def test_missing_or_garbled_lef_fails(strip_case, capsys, edit, error):
    edit(strip_case / "build" / "lef" / "rx_channel.lef")
    status, doc = generate(strip_case, runs=STRIP_RUNS)
    assert status == 1
    assert error in capsys.readouterr().err
    assert not doc.exists()


def test_strip_without_its_picture_fails(strip_case, capsys):
    (strip_case.parent / "doc" / "img" / "rx_channel_layout.png").unlink()
    status, _ = generate(strip_case, runs=STRIP_RUNS)
    assert status == 1
    assert "rx_channel_layout.png" in capsys.readouterr().err


def test_strip_whose_lef_check_did_not_pass_fails(strip_case, capsys):
    path = strip_case / "run_strip" / "report.json"
    path.write_text(path.read_text().replace('"lef": {\n   "status": "pass"', '"lef": {\n   "status": "fail"'))
    status, _ = generate(strip_case, runs=STRIP_RUNS)
    assert status == 1
    assert "the strip's LEF check did not pass" in capsys.readouterr().err


def test_default_runs_are_the_makefiles():
    makefile = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    line = next(line for line in makefile.splitlines() if line.startswith("DATASHEET_RUNS ?="))
    assert line.split("?=", 1)[1].split() == datasheet.DEFAULT_RUNS

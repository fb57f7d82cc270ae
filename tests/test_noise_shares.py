"""The noise-shares command: groups by nets and by instance, a known split, refusal of missing
groups, missing contributions, shares that do not add up and garbled results."""

import os

import numpy as np
import pytest

import headroom
import measure
import noise_shares

CASES = os.path.join(os.path.dirname(__file__), "cases")

# the made-up contributions' split, in percent of the output noise power
EXPECTED = {
    "input_pair": 50, "folding_sources": 20, "pmos_cascodes": 1, "nmos_cascodes": 1,
    "nmos_mirror": 5, "tail_bias": 6, "ib_diode": 1, "cascode_bias": 2, "feedback": 2,
    "lna_rest": 3, "tgc": 4, "buf": 2, "bias": 2, "bench": 1, "other": 0,
}


def netlist(drop=()):
    with open(os.path.join(CASES, "noise_shares_netlist.spice")) as handle:
        lines = [line for line in handle if line.split()[:1] not in [[name] for name in drop]]
    return headroom.subcircuits("".join(lines))


def columns():
    return measure.read_wrdata(os.path.join(CASES, "noise_shares.txt"))


def without(data, path):
    """The result with a device's contribution and its generators taken out."""
    return {name: value for name, value in data.items() if path not in name}


def test_core_devices_grouped_by_nets_with_swapped_ends_and_fingers():
    members = noise_shares.core_members(netlist())
    assert [name for name, group in sorted(members.items()) if group == "input_pair"] == ["x0", "x1", "x2"]
    assert members["x8"] == "nmos_cascodes"
    assert members["x9"] == "nmos_mirror"
    assert members["x13"] == "tail_bias"
    assert members["x14"] == "ib_diode"
    assert members["x20"] == "feedback"
    assert members["x22"] == "lna_rest"
    assert "x23" not in members


def test_known_split():
    cells = netlist()
    result, input_noise = noise_shares.shares(columns(), cells, noise_shares.core_members(cells))
    assert set(result) == set(EXPECTED)
    for group, share in EXPECTED.items():
        assert result[group] == pytest.approx(share, abs=1e-4), group
    assert input_noise == pytest.approx(5e-9, rel=1e-6)


def test_report_prints_percent_and_nanovolts(tmp_path, capsys):
    with open(os.path.join(CASES, "noise_shares.txt")) as source:
        (tmp_path / "noise_shares.txt").write_text(source.read())
    cells = netlist()
    noise_shares.report(str(tmp_path), cells, noise_shares.core_members(cells))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["share_input_pair"]) == pytest.approx(50, abs=1e-3)
    assert float(printed["share_tgc"]) == pytest.approx(4, abs=1e-3)
    assert float(printed["vn_in_nv"]) == pytest.approx(5.0, abs=1e-4)
    # the lna's groups make 91 % of the output noise power
    assert float(printed["vn_lna_nv"]) == pytest.approx(5.0 * 0.91 ** 0.5, abs=1e-4)


def test_lna_part_leaves_out_the_other_blocks():
    result = {group: 0.0 for group in noise_shares.GROUPS}
    result.update(input_pair=64.0, tgc=36.0)
    assert noise_shares.lna_part(result) == pytest.approx(0.8)
    result.update(input_pair=36.0, tgc=64.0)
    assert noise_shares.lna_part(result) == pytest.approx(0.6)


def test_device_paths():
    assert noise_shares.device_path("onoise.m.xdut.x1.mnfet") == ("xdut", "x1", "mnfet")
    assert noise_shares.device_path("onoise_r.xpmut.rm") == ("xpmut", "rm")
    assert noise_shares.device_path("onoise_rsupply") == ("rsupply",)
    with pytest.raises(measure.MeasureError):
        noise_shares.device_path("inoise_spectrum")


@pytest.mark.parametrize("drop, group", [(["X7", "X8"], "nmos_cascodes"), (["X14"], "ib_diode"),
                                         (["X0"], "input_pair")])
def test_group_or_pattern_that_matches_nothing_fails(drop, group):
    with pytest.raises(measure.MeasureError, match=group):
        noise_shares.core_members(netlist(drop))


def test_device_in_two_groups_fails():
    groups = {"input_pair": [("fa", "inn", "tail")], "pair_again": [("tail", "inn", "fa")]}
    with pytest.raises(measure.MeasureError, match="both"):
        noise_shares.core_members(netlist(), groups)


def test_block_group_without_device_fails():
    cells = netlist()
    data = without(columns(), ".xdut.xbuf.")
    with pytest.raises(measure.MeasureError, match="buf"):
        noise_shares.shares(data, cells, noise_shares.core_members(cells))


def test_core_device_without_contribution_fails():
    cells = netlist()
    data = without(columns(), ".xcore.x5.")
    with pytest.raises(measure.MeasureError, match="x5"):
        noise_shares.shares(data, cells, noise_shares.core_members(cells))


def test_contribution_of_a_device_the_netlist_lacks_fails():
    cells = netlist(["X23"])
    with pytest.raises(measure.MeasureError, match="x23"):
        noise_shares.shares(columns(), cells, noise_shares.core_members(cells))


@pytest.mark.parametrize("change", ["total", "device", "squared"])
def test_shares_that_do_not_add_up_fail(change):
    cells = netlist()
    data = columns()
    if change == "total":
        data["onoise_spectrum"] = data["onoise_spectrum"] * 1.1
    elif change == "device":
        data = without(data, ".xdut.xtgc.xm1.")
    else:
        data = {name: value ** 2 if name.startswith("onoise") else value for name, value in data.items()}
    with pytest.raises(measure.MeasureError, match="add up"):
        noise_shares.shares(data, cells, noise_shares.core_members(cells))


def test_wrong_frequency_fails():
    cells = netlist()
    data = columns()
    data["frequency"] = data["frequency"] * 2
    with pytest.raises(measure.MeasureError, match="not 7.58"):
        noise_shares.shares(data, cells, noise_shares.core_members(cells))


def test_missing_result_fails(tmp_path):
    cells = netlist()
    with pytest.raises(measure.MeasureError, match="no result file"):
        noise_shares.report(str(tmp_path), cells, noise_shares.core_members(cells))


@pytest.mark.parametrize("garble", ["word", "short"])
def test_garbled_result_fails(tmp_path, garble):
    with open(os.path.join(CASES, "noise_shares.txt")) as source:
        lines = source.read().splitlines()
    if garble == "word":
        lines[1] = lines[1].replace("e-09", "e-0x", 1)
    else:
        lines[2] = " ".join(lines[2].split()[:-3])
    (tmp_path / "noise_shares.txt").write_text("\n".join(lines) + "\n")
    cells = netlist()
    with pytest.raises(measure.MeasureError):
        noise_shares.report(str(tmp_path), cells, noise_shares.core_members(cells))


def test_result_without_contributions_fails():
    cells = netlist()
    data = {name: value for name, value in columns().items()
            if not name.startswith("onoise") or name == "onoise_spectrum"}
    with pytest.raises(measure.MeasureError):
        noise_shares.shares(data, cells, noise_shares.core_members(cells))


def test_deck_gets_header_and_netlist_and_keeps_its_control():
    bench = "title\n.include $ROOT/lib.spice\n.control\nnoise v(out) vsrc lin 2 1 2 1\n.endc\n.end\n"
    text = headroom.deck(bench, "/h.spice", "/n.spice", "/root", {}).splitlines()
    assert text[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert "noise v(out) vsrc lin 2 1 2 1" in text
    assert not any("gds_tap" in line for line in text)

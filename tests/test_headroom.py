"""The headroom command: stacked devices found by their nets, worst finger taken, missing ones refused."""

import os

import numpy as np
import pytest

import headroom
import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")

STACKED = {
    "lna_core": [("xm1", "fa", "inn", "tail"), ("xm4", "fa", "ib", "vdd"), ("xm6", "out", "vcp", "fa")],
    "buf": [("xmf", "vdd", "in", "out")],
}


def cells():
    with open(os.path.join(CASES, "headroom_netlist.spice")) as handle:
        return headroom.subcircuits(handle.read())


def test_devices_found_by_their_nets_with_every_finger():
    found = headroom.find_devices(cells(), STACKED)
    assert found[("lna_core", "xm1")] == [("x1", "sky130_fd_pr__nfet_01v8_lvt"),
                                          ("x2", "sky130_fd_pr__nfet_01v8_lvt")]
    assert found[("lna_core", "xm4")] == [("x3", "sky130_fd_pr__pfet_01v8")]
    assert found[("buf", "xmf")] == [("xmf", "sky130_fd_pr__nfet_01v8_lvt")]


def test_gate_and_channel_are_not_confused():
    # a device with fa on its gate is not the one with fa on its drain
    stacked = {"lna_core": [("xm4", "fa", "vdd", "ib")]}
    with pytest.raises(measure.MeasureError, match="xm4"):
        headroom.find_devices(cells(), stacked)


def test_missing_device_fails():
    stacked = {"lna_core": STACKED["lna_core"] + [("xm8", "out", "vcn", "sa")]}
    with pytest.raises(measure.MeasureError, match="xm8"):
        headroom.find_devices(cells(), stacked)


def test_missing_cell_fails():
    with pytest.raises(measure.MeasureError, match="tgc"):
        headroom.find_devices(cells(), {"tgc": [("xm1", "d1", "inm", "tail")]})


@pytest.mark.parametrize("order", [(0.30, 0.10), (0.10, 0.30)])
def test_margin_is_the_worst_finger_in_either_order(order):
    found = {("lna_core", "xm1"): [("x1", "nmos"), ("x2", "nmos")]}
    time = np.linspace(0, 3e-6, 31)
    columns = {"time": time}
    for (instance, model), margin in zip(found[("lna_core", "xm1")], order):
        device = headroom.probe("lna_core", instance, model)
        columns[device + "[vds]"] = np.full(time.size, 0.5)
        columns[device + "[vdsat]"] = np.full(time.size, 0.5 - margin)
    assert headroom.margins(columns, found)["lna_core_xm1"] == pytest.approx(0.10)


def test_margin_of_a_device_left_out_of_the_result_fails():
    found = {("lna_core", "xm1"): [("x1", "nmos")], ("lna_core", "xm4"): [("x3", "pmos")]}
    time = np.linspace(0, 3e-6, 31)
    device = headroom.probe("lna_core", "x1", "nmos")
    columns = {"time": time, device + "[vds]": np.full(time.size, 0.5),
               device + "[vdsat]": np.full(time.size, 0.2)}
    with pytest.raises(measure.MeasureError, match="x3"):
        headroom.margins(columns, found)


def test_deck_gets_header_netlist_and_saves_before_control():
    found = {("lna_core", "xm6"): [("x4", "sky130_fd_pr__pfet_01v8_lvt")]}
    bench = "title\n.include $ROOT/lib.spice\n.control\nrun\n.endc\n.end\n"
    text = headroom.deck(bench, "/h.spice", "/n.spice", "/root", found).splitlines()
    assert text[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert ".include /root/lib.spice" in text
    save = text.index(".save @m.xdut.xlna.xcore.x4.msky130_fd_pr__pfet_01v8_lvt[vds] "
                      "@m.xdut.xlna.xcore.x4.msky130_fd_pr__pfet_01v8_lvt[vdsat]")
    assert save < text.index(".control")


def test_deck_without_control_fails():
    with pytest.raises(measure.MeasureError):
        headroom.deck("title\n.end\n", "/h", "/n", "/r", {})


def tap_cells(old="", new=""):
    with open(os.path.join(CASES, "tgc_taps.spice")) as handle:
        text = handle.read()
    return headroom.subcircuits(text.replace(old, new) if old else text)


def test_tap_switch_found_by_its_nets_with_every_finger():
    model = "sky130_fd_pr__pfet_01v8_lvt"
    assert headroom.find_tap(tap_cells()) == [("x0", model), ("x1", model), ("x3", model), ("x6", model)]


@pytest.mark.parametrize("name", ["xd0_y", "xdec_swb0", "xdec_xd0_y"])
def test_tap_gate_under_a_flattened_name_is_taken(name):
    assert len(headroom.find_tap(tap_cells(" swb0 ", f" {name} "))) == 4


@pytest.mark.parametrize("old, new", [(" swb0 ", " swb1 "), ("X3 t0 swb0", "X3 t0 a_12_34#")])
def test_tap_gate_on_another_net_fails(old, new):
    with pytest.raises(measure.MeasureError, match="gate"):
        headroom.find_tap(tap_cells(old, new))


def test_missing_tap_switch_fails():
    with pytest.raises(measure.MeasureError, match="t0 and inm"):
        headroom.find_tap(tap_cells(" t0 ", " t9 "))
    with pytest.raises(measure.MeasureError, match="tgc"):
        headroom.find_tap(cells())


def test_tap_conductance_sums_every_finger_before_its_use():
    tap = [("x0", "sky130_fd_pr__pfet_01v8_lvt"), ("x3", "sky130_fd_pr__pfet_01v8_lvt")]
    bench = "title\n.control\n* reads gds_tap\nop\nlet ron = 1 / gds_tap\n.endc\n.end\n"
    text = headroom.deck(bench, "/h", "/n", "/r", {}, tap).splitlines()
    line = ("let gds_tap = @m.xdut.xtgc.x0.msky130_fd_pr__pfet_01v8_lvt[gds]"
            " + @m.xdut.xtgc.x3.msky130_fd_pr__pfet_01v8_lvt[gds]")
    assert text.index(line) == text.index("op") + 1
    assert text.index(line) + 1 == text.index("let ron = 1 / gds_tap")


def test_deck_that_never_reads_the_tap_fails():
    bench = "title\n.control\nop\nlet ron = 1 / @m.xdut.xtgc.xms0.mpfet[gds]\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError, match="gds_tap"):
        headroom.deck(bench, "/h", "/n", "/r", {}, [("x0", "pfet")])

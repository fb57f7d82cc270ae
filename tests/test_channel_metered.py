"""The metered fixture (benches/lib/channel_metered.spice) wires rx_channel's blocks as the cell
does: with its 0 V meters shorted, every instance sits on the same nets as in cells/rx_channel.spice,
and each meter is a 0 V source. A crossed net, a missing meter or a missing subcircuit fails."""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "rx_channel.spice"
METERED = ROOT / "benches" / "lib" / "channel_metered.spice"


def subcircuit(text, name):
    """Ports and element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise ValueError(f"no subcircuit {name}")


def wiring(text, name):
    """Instances of a subcircuit as {instance: (cell, nets)}, its 0 V sources merged away."""
    ports, body = subcircuit(text, name)
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    meters = [words for words in body if words[0].lower().startswith("v")]
    for words in meters:
        if len(words) != 5 or words[3].lower() != "dc" or float(words[4]) != 0:
            raise ValueError(f"{words[0]} is not a 0 V source")
        # the sink side takes the name of the net that the cell gives it
        parent[find(words[2])] = find(words[1])
    instances = {}
    for words in body:
        if words[0].lower().startswith("x"):
            instances[words[0].lower()] = (words[-1], tuple(find(net) for net in words[1:-1]))
        elif not words[0].lower().startswith("v"):
            raise ValueError(f"unexpected element {words[0]}")
    return ports, instances, len(meters)


def compare(cell_text, metered_text):
    ports, cell, _ = wiring(cell_text, "rx_channel")
    metered_ports, metered, meters = wiring(metered_text, "rx_channel_metered")
    if ports != metered_ports:
        raise ValueError(f"ports {metered_ports} against {ports}")
    if metered != cell:
        raise ValueError(f"wiring {metered} against {cell}")
    return meters


def test_the_metered_fixture_wires_the_cell():
    assert compare(CELL.read_text(), METERED.read_text()) == 3


def test_a_crossed_net_fails():
    text = METERED.read_text().replace("ib_tgc vdd vss tgc", "ib_buf vdd vss tgc")
    with pytest.raises(ValueError, match="wiring"):
        compare(CELL.read_text(), text)


def test_a_missing_meter_fails():
    text = "\n".join(line for line in METERED.read_text().splitlines() if not line.startswith("Vib_tgc"))
    with pytest.raises(ValueError, match="wiring"):
        compare(CELL.read_text(), text)


def test_a_meter_that_is_not_0_v_fails():
    text = METERED.read_text().replace("Vib_lna ib_lna ib_lna_sink dc 0", "Vib_lna ib_lna ib_lna_sink dc 0.1")
    with pytest.raises(ValueError, match="not a 0 V source"):
        compare(CELL.read_text(), text)


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        compare(CELL.read_text(), "* empty\n")

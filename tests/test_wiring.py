"""The strip's wiring between blocks (benches/lib/wiring.py): each net's capacitance in the strip
less its leaves' own, on netlists with known answers; a missing net, cell or value fails."""

import pytest

import wiring

LEAF = """* a leaf
.subckt leaf a b vss
Cw0 a vss 2e-15
Cw1 a b 1e-15
.ends
"""


def test_capacitance_counts_each_capacitor_on_both_nets():
    totals = wiring.capacitance(LEAF, "leaf")
    assert totals["a"] == pytest.approx(3e-15)
    assert totals["b"] == pytest.approx(1e-15)
    assert totals["vss"] == pytest.approx(2e-15)


def test_capacitance_of_a_missing_cell_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        wiring.capacitance(LEAF, "other")


def test_a_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.capacitance(LEAF.replace("2e-15", "2e-15x"), "leaf")


def leaves(scale=1.0):
    ports = {}
    for _, pairs in wiring.NETS.values():
        for leaf, port in pairs:
            ports.setdefault(leaf, {})[port] = 1e-15 * scale
    return ports


def test_the_strip_adds_its_own_part_on_every_net():
    strip = {net: 1e-15 * len(pairs) + 5e-15 * (k + 1) for k, (net, (_, pairs)) in enumerate(wiring.NETS.items())}
    added = wiring.wiring(strip, leaves())
    for k, net in enumerate(wiring.NETS):
        assert added[net] == pytest.approx(5e-15 * (k + 1))


def test_a_net_missing_from_the_strip_fails():
    strip = {net: 1e-13 for net in wiring.NETS if net != "lna_out"}
    with pytest.raises(wiring.WiringError, match="no net lna_out"):
        wiring.wiring(strip, leaves())


def test_a_leaf_port_missing_fails():
    ports = leaves()
    del ports["tgc"]["in"]
    with pytest.raises(wiring.WiringError, match="tgc: no port in"):
        wiring.wiring({net: 1e-13 for net in wiring.NETS}, ports)


def test_a_strip_below_its_leaves_fails():
    with pytest.raises(wiring.WiringError, match="less than its leaves"):
        wiring.wiring({net: 1e-16 for net in wiring.NETS}, leaves())


def test_the_fixture_holds_the_strips_wiring():
    """benches/lib/wiring.spice against the strip's and the leaves' extractions in build/extracted
    (make test extracts them first); a missing extraction fails."""
    added = wiring.measure(wiring.HERE.parents[1] / "build" / "extracted")
    held = {}
    for line in (wiring.HERE / "wiring.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw_"):
            held[words[1]] = float(words[3].rstrip("f")) * 1e-15
    assert set(held) == {node for node, _ in wiring.NETS.values()}
    for net, (node, _) in wiring.NETS.items():
        assert held[node] == pytest.approx(added[net], abs=0.06e-15), net

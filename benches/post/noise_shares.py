"""Shares of the channel's output noise power at 7.58 MHz, code 7, by group of devices.

Runs benches/noise_shares.sp on the netlist that signoff hands over and reads ngspice's noise
contribution of every device. The LNA core's devices are grouped by the nets on their drain,
gate and source, which its extraction keeps while it renumbers devices and splits fingers; the
other blocks' devices by the instance they sit in. A group that matches no device, a device of
a group without its contribution, or shares that do not add up to the output noise fail the run.
"""

import os

import numpy as np

import headroom
import measure

FREQUENCY = 7.58e6
TOLERANCE = 1e-3
DUT = "xdut"

# lna core groups: drain, gate, source (drain and source may come swapped)
CORE_GROUPS = {
    "input_pair": [("fa", "inn", "tail"), ("fb", "vref", "tail")],
    "folding_sources": [("fa", "ib", "vdd"), ("fb", "ib", "vdd")],
    "pmos_cascodes": [("out", "vcp", "fa"), ("xb", "vcp", "fb")],
    "nmos_cascodes": [("out", "vcn", "sa"), ("xb", "vcn", "sb")],
    "nmos_mirror": [("sa", "xb", "vss"), ("sb", "xb", "vss")],
    "tail_bias": [("tail", "nb", "vss"), ("nb", "nb", "vss"), ("nb", "ib", "vdd")],
    "ib_diode": [("ib", "ib", "vdd")],
    "cascode_bias": [("vcp", "vcn", "vss"), ("vcp", "vcp", "vdd"), ("vcn", "ib", "vdd"), ("vcn", "vcn", "vss")],
    "feedback": [("out", "vss", "inn"), ("out", "porb", "inn")],
    "lna_rest": [("porb", "por", "vdd"), ("porb", "por", "vss")],
}

# groups by instance, after the core: every device under the place
BLOCK_GROUPS = {
    "lna_rest": "xdut.xlna",
    "tgc": headroom.PLACES["tgc"],
    "buf": headroom.PLACES["buf"],
    "bias": headroom.PLACES["bias"],
}

# outside the channel: source, supply, reference and code pin impedances, the pmut
BENCH = "bench"
OTHER = "other"
GROUPS = [*CORE_GROUPS, "tgc", "buf", "bias", BENCH, OTHER]


def core_members(cells, groups=CORE_GROUPS):
    """Group of each lna core instance that a group's nets match; each pattern must match."""
    members = {}
    for group, patterns in groups.items():
        for drain, gate, source in patterns:
            found = headroom.find_devices(cells, {"lna_core": [(group, drain, gate, source)]})
            for instance, _ in found[("lna_core", group)]:
                if members.get(instance, group) != group:
                    raise measure.MeasureError(
                        f"lna_core: {instance} is in both {members[instance]} and {group}")
                members[instance] = group
    return members


def device_path(name):
    """Instance path of a contribution: onoise.m.xdut.x1.mnfet -> (xdut, x1, mnfet)."""
    if not name.startswith(("onoise.", "onoise_")):
        raise measure.MeasureError(f"{name} is not a noise contribution")
    parts = name[len("onoise") + 1:].split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if not all(parts):
        raise measure.MeasureError(f"{name}: empty part in its instance path")
    return tuple(parts)


def contributions(columns):
    """Each device's output noise density at the first point, V/rtHz, by instance path.

    ngspice names a device's generators (id, 1overf, thermal) after the device with a suffix,
    so a vector whose name starts with another's name and a separator is one of its generators.
    """
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    devices = {}
    for name in names:
        if any(name[:index] in known for index, char in enumerate(name) if char in "._"):
            continue
        path = device_path(name)
        if path in devices:
            raise measure.MeasureError(f"two contributions of {'.'.join(path)}")
        devices[path] = float(np.real(columns[name][0]))
    if not devices:
        raise measure.MeasureError("no device contributions in the result")
    return devices


def classify(path, members, core_instances):
    """Group of one device from its instance path."""
    core = tuple(headroom.PLACES["lna_core"].split("."))
    if path[:len(core)] == core:
        instance = path[len(core)] if len(path) > len(core) else ""
        if instance not in core_instances:
            raise measure.MeasureError(f"{'.'.join(path)} is no transistor of the netlist's lna_core")
        return members.get(instance, OTHER)
    for group, place in BLOCK_GROUPS.items():
        prefix = tuple(place.split("."))
        if path[:len(prefix)] == prefix:
            return group
    return OTHER if path[0] == DUT else BENCH


def group_powers(devices, cells, members):
    """Output noise power of each group, V^2/Hz; fails on a group with no device and on a core
    device of a group that has no contribution."""
    core_instances = {entry[0] for entry in cells["lna_core"]}
    powers = {group: 0.0 for group in GROUPS}
    counts = {group: 0 for group in GROUPS}
    seen = set()
    for path, density in devices.items():
        group = classify(path, members, core_instances)
        powers[group] += density ** 2
        counts[group] += 1
        seen.add(path)
    core = tuple(headroom.PLACES["lna_core"].split("."))
    covered = {path[len(core)] for path in seen if path[:len(core)] == core}
    for instance, group in sorted(members.items()):
        if instance not in covered:
            raise measure.MeasureError(f"no noise contribution of lna_core {instance} ({group})")
    for group in GROUPS:
        if group != OTHER and counts[group] == 0:
            raise measure.MeasureError(f"group {group} matches no device")
    return powers


def shares(columns, cells, members):
    """Shares of the output noise power in percent, and the input-referred noise in V/rtHz."""
    frequency = np.real(measure.column(columns, "frequency"))
    if abs(frequency[0] - FREQUENCY) > 1.0:
        raise measure.MeasureError(f"first point at {frequency[0]:g} Hz, not {FREQUENCY:g} Hz")
    total = float(np.real(measure.column(columns, "onoise_spectrum"))[0]) ** 2
    if total <= 0:
        raise measure.MeasureError("no output noise")
    powers = group_powers(contributions(columns), cells, members)
    summed = sum(powers.values())
    if abs(summed - total) > TOLERANCE * total:
        raise measure.MeasureError(
            f"contributions add up to {summed:.4g} V^2/Hz, the output noise is {total:.4g} V^2/Hz")
    result = {group: 100.0 * power / total for group, power in powers.items()}
    return result, float(np.real(measure.column(columns, "inoise_spectrum"))[0])


def report(folder, cells, members):
    columns = measure.read_wrdata(os.path.join(folder, "noise_shares.txt"))
    result, input_noise = shares(columns, cells, members)
    for group in GROUPS:
        measure.report(f"share_{group}", result[group])
    measure.report("vn_in_nv", input_noise * 1e9)
    measure.report("vn_lna_nv", input_noise * 1e9 * lna_part(result))


def lna_part(result):
    """Fraction of the input-referred noise voltage that the LNA's own devices make."""
    return float(np.sqrt(sum(result[group] for group in CORE_GROUPS) / 100.0))


def main():
    root = os.getcwd()
    folder = measure.environment("SIGNOFF_DIR")
    netlist = measure.environment("SIGNOFF_NETLIST")
    header = measure.environment("SIGNOFF_HEADER")
    with open(netlist) as handle:
        cells = headroom.subcircuits(handle.read())
    members = core_members(cells)
    with open(os.path.join(root, "benches", "noise_shares.sp")) as handle:
        text = headroom.deck(handle.read(), header, netlist, root, {})
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    measure.ngspice(folder, "run.sp")
    report(folder, cells, members)


if __name__ == "__main__":
    measure.command("noise_shares", main)

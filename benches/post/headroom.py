"""Least saturation margin of each stacked device over the last cycles of the near echo.

Runs benches/headroom.sp on the netlist that signoff hands over. A drawn block's devices
are renumbered and split into fingers by its extraction, so each stacked device is found by
the nets on its drain, gate and source, which the drawn core labels in its top cell. A
device that matches nothing fails the run.
"""

import os
import re

import measure

SETTLED = 1.5e-6
FIGURE = re.compile(r"^\w+ = [-+0-9.eE]+$")

# instance of each block in the bench
PLACES = {"lna_core": "xdut.xlna.xcore", "tgc": "xdut.xtgc", "buf": "xdut.xbuf", "bias": "xdut.xbias"}

# stacked devices: name, drain, gate, source (drain and source may come swapped)
STACKED = {
    "lna_core": [
        ("xm1", "fa", "inn", "tail"),
        ("xm2", "fb", "vref", "tail"),
        ("xm3", "tail", "nb", "vss"),
        ("xm4", "fa", "ib", "vdd"),
        ("xm5", "fb", "ib", "vdd"),
        ("xm6", "out", "vcp", "fa"),
        ("xm7", "xb", "vcp", "fb"),
        ("xm8", "out", "vcn", "sa"),
        ("xm9", "xb", "vcn", "sb"),
        ("xm10", "sa", "xb", "vss"),
        ("xm11", "sb", "xb", "vss"),
    ],
    "tgc": [
        ("xmt", "tail", "nb", "vss"),
        ("xm1", "d1", "inm", "tail"),
        ("xm2", "n1", "in", "tail"),
        ("xm4", "n1", "d1", "vdd"),
        ("xm5", "out", "n1", "vdd"),
        ("xm6", "out", "nb", "vss"),
    ],
    "buf": [
        ("xmf", "vdd", "in", "out"),
        ("xms", "out", "nd", "vss"),
    ],
    "bias": [
        ("xmo1", "ib_lna", "nb", "vss"),
        ("xmo2", "o2", "nb", "vss"),
        ("xmo3", "o3", "nb", "vss"),
        ("xmoc2", "ib_tgc", "vnc", "o2"),
        ("xmoc3", "ib_buf", "vnc", "o3"),
    ],
}


def subcircuits(text):
    """MOS instances of each subcircuit: name -> [(instance, drain, gate, source, model)]."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) == 5 and "fet" in nodes[4]:
                current.append((words[0].lower(), nodes[0], nodes[1], nodes[2], nodes[4]))
    return cells


def find_devices(cells, stacked=STACKED):
    """Instances of each stacked device, by its nets: (cell, name) -> [(instance, model)]."""
    found = {}
    for cell, devices in stacked.items():
        if cell not in cells:
            raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
        for name, drain, gate, source in devices:
            matches = [(instance, model) for instance, d, g, s, model in cells[cell]
                       if g == gate and {d, s} == {drain, source}]
            if not matches:
                raise measure.MeasureError(
                    f"{cell}: no device with drain {drain}, gate {gate} and source {source} ({name})")
            found[(cell, name)] = matches
    return found


def probe(cell, instance, model):
    return f"@m.{PLACES[cell]}.{instance}.m{model}"


def saves(found):
    lines = []
    for (cell, _), matches in found.items():
        for instance, model in matches:
            device = probe(cell, instance, model)
            lines.append(f".save {device}[vds] {device}[vdsat]")
    return lines


def deck(bench, header, netlist, root, found):
    """The bench deck with the corner's header, the netlist and the saves put in."""
    text = bench.replace("$ROOT", root)
    title, _, body = text.partition("\n")
    head, marker, control = body.partition(".control")
    if not marker:
        raise measure.MeasureError("the headroom deck has no .control section")
    return "\n".join([title, f".include {header}", f".include {netlist}", head.rstrip(),
                      *saves(found), "", marker + control])


def margins(columns, found):
    """Least margin of each stacked device over all of its instances, in V."""
    each = measure.saturation_margins(columns, SETTLED)
    result = {}
    for (cell, name), matches in found.items():
        values = []
        for instance, model in matches:
            device = probe(cell, instance, model)
            if device not in each:
                raise measure.MeasureError(f"no [vds] and [vdsat] of {device} in the result")
            values.append(each[device])
        result[f"{cell}_{name}"] = min(values)
    return result


def report(folder, found):
    data = measure.read_wrdata(os.path.join(folder, "headroom.txt"))
    least = margins(data, found)
    for label, margin in sorted(least.items()):
        measure.report(f"margin_{label}_mv", margin * 1e3)
    time = measure.column(data, "time")
    lna_out = measure.column(data, "xdut.lna_out")
    measure.report("lna_out_pp", 2 * measure.half_peak_to_peak(time, lna_out, SETTLED, time[-1]))
    measure.report("headroom_mv", min(least.values()) * 1e3)


def main():
    root = os.getcwd()
    folder = measure.environment("SIGNOFF_DIR")
    netlist = measure.environment("SIGNOFF_NETLIST")
    header = measure.environment("SIGNOFF_HEADER")
    with open(netlist) as handle:
        found = find_devices(subcircuits(handle.read()))
    with open(os.path.join(root, "benches", "headroom.sp")) as handle:
        text = deck(handle.read(), header, netlist, root, found)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    lines = measure.ngspice(folder, "run.sp")
    for line in [line for line in lines if FIGURE.match(line)]:
        print(line)
    report(folder, found)


if __name__ == "__main__":
    measure.command("headroom", main)

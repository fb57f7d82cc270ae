"""Least saturation margin of each stacked device over the last cycles of the near echo, and
the on-resistance of the code-0 tap switch.

Runs benches/headroom.sp on the netlist that signoff hands over. A drawn block's devices
are renumbered and split into fingers by its extraction, so each stacked device and the tap
switch are found by the nets on their drain, gate and source, which a drawn block labels in its
top cell; the switch's conductance is summed over its fingers. A device that matches nothing
fails the run.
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


# code-0 tap switch: ladder tap t0 to inm, gate swb0 from the decoder's Xd0
TAP = {"t0", "inm"}
TAP_GATE = re.compile(r"(x\w*_)?(swb0|xd0_y)")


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


def find_tap(cells):
    """Fingers of the code-0 tap switch: [(instance, model)].

    Its gate is swb0, or the same net under a name that a flattened extraction gives it: one
    level down (x1_swb0) or the decoder gate's output (xd0_y). Any other gate fails, so that a
    renamed net is looked at rather than taken.
    """
    if "tgc" not in cells:
        raise measure.MeasureError("no subcircuit tgc in the netlist")
    fingers = [(instance, gate, model) for instance, drain, gate, source, model in cells["tgc"]
               if {drain, source} == TAP]
    if not fingers:
        raise measure.MeasureError("tgc: no device between t0 and inm (the code-0 tap switch)")
    gates = sorted({gate for _, gate, _ in fingers})
    if len(gates) > 1 or not TAP_GATE.fullmatch(gates[0]):
        raise measure.MeasureError(
            f"tgc: the device between t0 and inm has its gate on {', '.join(gates)}, not on swb0 alone")
    return [(instance, model) for instance, _, model in fingers]


def tap_conductance(tap):
    """The control line that sums the tap switch's gds over its fingers into gds_tap."""
    return "let gds_tap = " + " + ".join(f"{probe('tgc', instance, model)}[gds]" for instance, model in tap)


def probe(cell, instance, model):
    return f"@m.{PLACES[cell]}.{instance}.m{model}"


def saves(found):
    lines = []
    for (cell, _), matches in found.items():
        for instance, model in matches:
            device = probe(cell, instance, model)
            lines.append(f".save {device}[vds] {device}[vdsat]")
    return lines


def deck(bench, header, netlist, root, found, tap=None):
    """The bench deck with the corner's header, the netlist and the saves put in, and with
    the tap switch's conductance defined before the first control line that reads gds_tap."""
    text = bench.replace("$ROOT", root)
    title, _, body = text.partition("\n")
    head, marker, control = body.partition(".control")
    if not marker:
        raise measure.MeasureError("the bench deck has no .control section")
    if tap is not None:
        lines = control.split("\n")
        uses = [index for index, line in enumerate(lines)
                if "gds_tap" in line and not line.lstrip().startswith("*")]
        if not uses:
            raise measure.MeasureError("the headroom deck never reads gds_tap")
        lines.insert(uses[0], tap_conductance(tap))
        control = "\n".join(lines)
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
        cells = subcircuits(handle.read())
    found = find_devices(cells)
    tap = find_tap(cells)
    with open(os.path.join(root, "benches", "headroom.sp")) as handle:
        text = deck(handle.read(), header, netlist, root, found, tap)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    lines = measure.ngspice(folder, "run.sp")
    for line in [line for line in lines if FIGURE.match(line)]:
        print(line)
    report(folder, found)


if __name__ == "__main__":
    measure.command("headroom", main)

"""The datasheet of rx_channel (doc/datasheet.md) and its curves (beside this script, doc/img/),
from sign-off runs.

Each run folder is what `signoff run signoff/NAME.toml` leaves: report.json, spec/values.csv and
each bench's outputs in spec/BENCH/CORNER/. The configuration is signoff/NAME.toml, NAME being
the report's name, with the limits that it includes. One run is of the channel, and one of kind
analog checks each block that the channel simulates from its layout. Any input that is missing,
garbled or at odds with another stops the script.
"""

import argparse
import datetime
import itertools
import json
import math
import os
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import tr as tr_post  # noqa: E402

SCRIPT = "doc/img/datasheet.py"
DEFAULT_RUNS = ["build/signoff/rousonic", "build/signoff/lna_core", "build/signoff/tgc", "build/signoff/lna_in",
                "build/signoff/buf", "build/signoff/bias", "build/signoff/rx_channel", "build/signoff/tr_switch"]
F0 = 7.58e6
CODES = range(8)

# what a bench simulates, where the cells it holds do not tell
BENCH_SOURCES = {
    "seq_tb": "RTL in Icarus",
    "seq_flow": "routed sequencer, stock flow",
}
MODEL_BENCH = "model"
MODEL_AGAINST_TRANSISTORS = {"gain_err_db"}

# the blocks in signal order, as a source mark names them and as a sentence does
CELL_NAMES = {"tr_switch": "T/R switch", "lna_in": "LNA input network", "lna_core": "LNA core", "tgc": "TGC",
              "buf": "buffer", "bias": "bias"}
BLOCK_NAMES = {"tr_switch": "the T/R switch", "lna_in": "the LNA input network", "lna_core": "the LNA core",
               "tgc": "the TGC", "buf": "the buffer", "bias": "the bias block"}
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

# the whole channel drawn as one strip: its run draws this cell alone, and holds the leaves as subcells
STRIP = "rx_channel"
# a layout figure, CELL.QUANTITY, measured once on the bounding box of the cell's GDS
SIZES = ("area_um2", "width_um", "height_um")
SIZE_WHERE = "the bounding box of {cell}"
# the wiring between the blocks that the channel benches' fixture carries
WIRING = "benches/lib/wiring.spice"

# transmit and receive: the switch's cell, the channel's benches of it (named tr_...), and the record of a
# transmit at tt that the tr_echo bench writes in its run folder, with the columns drawn from it
TR_CELL = "tr_switch"
TR_PREFIX = "tr_"
TR_BENCH = "tr_echo"
TR_RECORD = "tr_transmit.txt"
TR_COLUMNS = ["time", "v(tx)", "hold", "sh", "v(in)", "in_lv", "v(out)"]
TR_PEAK = f"{TR_BENCH}.in_peak_v"

# least decimals shown, by unit
DECIMALS = {"dB": 2, "deg": 1, "mV": 1, "um": 2}
# at least these decimals, by unit (a time window's margin is a few ns in some hundred)
MIN_DECIMALS = {"ns": 1}

PINS = [
    ("in", "analog in", "0 V DC in receive, 0 to 10 V in transmit",
     "PMUT column, shared with the pulser; at vss in receive through the T/R switch (Mtr on, Rin to vss), "
     "isolated from the LNA while tx is high"),
    ("out", "analog out", "0.45 V DC at tt", "to the ADC input (2 pF)"),
    ("vref", "supply", "1.0 V", "reference from the board, 100 nF to ground at the pin"),
    ("code0", "digital in", "0 / vdd", "TGC code, least significant bit"),
    ("code1", "digital in", "0 / vdd", "TGC code"),
    ("code2", "digital in", "0 / vdd", "TGC code, most significant bit"),
    ("tx", "digital in", "0 / vdd", "high while the pulser drives the column"),
    ("vdd", "supply", "1.62 to 1.98 V", "supply"),
    ("vss", "supply", "0 V", "ground"),
]

SEQUENCER_PINS = [
    ("clk", "in", "clock (40 MHz in the echo bench)"),
    ("rst_n", "in", "asynchronous reset, active low"),
    ("fire", "in", "starts a sweep on its rising edge"),
    ("n_step[7:0]", "in", "clock cycles a step, 0 counts as 256"),
    ("code[2:0]", "out", "TGC code, registered"),
]

CONDITIONS = [
    ("supply vdd", "1.62 to 1.98 V"),
    ("temperature", "0 to 85 C"),
    ("reference vref", "1.0 V from the board through 50 Ohm, 100 nF at the pin; vref must be settled before vdd "
                       "rises, and the start-up figures assume it"),
    ("load on out", "2 pF (ADC input)"),
    ("source", "PMUT, Butterworth-Van Dyke: C0 5.72 pF, motional branch at 7.58 MHz, -6 dB bandwidth 4.55 MHz"),
    ("echo", "three cycles at 7.58 MHz of 15 mV in the motional branch; the overload echo 10 times that (150 mV)"),
    ("gain code", "0 to 7, 6 to 20 dB in the TGC in 2 dB steps"),
    ("sequencer clock", "40 MHz in the echo bench, a code step every 60 clocks (1.5 us)"),
    ("transmit", "0 to 10 V on in, unipolar; tx high from at least 20 ns before the pulser's first edge to at "
                 "least 20 ns after its last"),
]


class DatasheetError(Exception):
    """An input that is missing, garbled or inconsistent with the configuration."""


# configuration

@dataclass
class Config:
    name: str
    path: Path
    kind: str
    rows: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    benches: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)
    library: list = field(default_factory=list)
    defaults: dict = field(default_factory=dict)     # [library] keys that every cell takes


def load_config(path, root=ROOT):
    """Rows (each marked as the specification's or the project's own), corners, benches, cells."""
    config = Config(name=Path(path).stem, path=Path(path), kind="")

    try:
        files = list(measure.config_files(path, root))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    for file, data, included in files:
        origin = "specification" if included else "project"
        config.kind = data.get("kind", config.kind)
        for corner in data.get("corner", []):
            if not {"name", "process", "vdd"} <= corner.keys():
                raise DatasheetError(f"{file}: corner {corner.get('name')!r} lacks a name, process or vdd")
            config.corners[corner["name"]] = corner
        for bench in data.get("bench", []):
            config.benches[bench["name"]] = bench
        for cell in data.get("cell", []):
            config.cells[cell["name"]] = cell
        config.library += data.get("library", {}).get("cells", [])
        config.defaults.update({key: value for key, value in data.get("library", {}).items() if key != "cells"})
        for spec in data.get("spec", []):
            if "name" not in spec or "." not in spec.get("figure", ""):
                raise DatasheetError(f"{file}: row {spec.get('name')!r} has no name or no figure BENCH.NAME")
            if spec["name"] in config.rows:
                raise DatasheetError(f"{file}: row {spec['name']} is given twice")
            config.rows[spec["name"]] = dict(spec, origin=origin)

    if not config.corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return config


def cell_setting(config, cell, key, default=""):
    """A [[cell]] entry's key over [library]'s, as sign-off reads them: an empty value takes a default away."""
    value = config.cells.get(cell, {}).get(key, config.defaults.get(key, default))
    return value if value not in (None, "", [], [""]) else default


def blocks(config):
    """The configuration's cells in signal order, those of unknown blocks after, in the file's order."""
    return signal_order(dict.fromkeys(config.library + list(config.cells)))


def drawn(config):
    """The cells with a layout, which sign-off extracts and simulates in place of their schematics."""
    return [cell for cell in blocks(config) if cell_setting(config, cell, "layout")]


def signal_order(cells):
    known = list(CELL_NAMES)
    return sorted(cells, key=lambda cell: known.index(cell) if cell in known else len(known))


# values.csv

@dataclass
class Entry:
    where: str
    value: float
    netlist: str
    corner: str
    settings: tuple
    sample: int | None
    statistic: str | None


STATISTIC_WHERE = re.compile(r"^(?P<base>.+), (?P<statistic>\S+) of (?P<count>\d+) samples$")
SAMPLE_WHERE = re.compile(r"^(?P<base>.+) sample (?P<sample>\d+)$")


def setting_value(text):
    try:
        return repr(float(text))
    except ValueError:
        return str(text)


def parse_where(where, corners, origin):
    """Corner, settings, sample and statistic of a where field."""
    statistic = sample = None
    base = where
    if match := STATISTIC_WHERE.match(where):
        base, statistic = match["base"], match["statistic"]
    elif match := SAMPLE_WHERE.match(where):
        base, sample = match["base"], int(match["sample"])
    words = base.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{origin}: corner of {where!r} is not in the configuration")
    settings = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise DatasheetError(f"{origin}: where {where!r} is not CORNER [NAME=VALUE ...]")
        settings.append((name, setting_value(value)))
    return words[0], tuple(sorted(settings)), sample, statistic


def size_cell(row, config):
    """The cell whose layout a row measures (figure CELL.area_um2, width_um or height_um), or None."""
    bench, quantity = row["figure"].split(".", 1)
    known = bench in config.cells or bench in config.library
    return bench if quantity in SIZES and known and bench not in config.benches else None


def read_values(path, config):
    """Entries of each row of values.csv, in the file's order."""
    values = {}
    try:
        for origin, name, where, text, unit, netlist in measure.values_records(path):
            if name not in config.rows:
                raise DatasheetError(f"{origin}: row {name!r} is not in {config.path}")
            row = config.rows[name]
            if unit != row.get("unit", ""):
                raise DatasheetError(f"{origin}: row {name} in {unit!r}, the configuration has {row.get('unit', '')!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{origin}: value {text!r} of row {name} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{origin}: value {text!r} of row {name} is not finite")
            if netlist not in ("schematic", "layout", "configured"):
                raise DatasheetError(f"{origin}: netlist {netlist!r} is not schematic, layout or configured")
            if cell := size_cell(row, config):
                if where != SIZE_WHERE.format(cell=cell):
                    raise DatasheetError(f"{origin}: where {where!r} of layout row {name} is not "
                                         f"{SIZE_WHERE.format(cell=cell)!r}")
                if netlist != "layout":
                    raise DatasheetError(f"{origin}: layout row {name} says {netlist!r}, not layout")
                corner, settings, sample, stat = None, (), None, None
            else:
                corner, settings, sample, stat = parse_where(where, config.corners, origin)
            values.setdefault(name, []).append(Entry(where, value, netlist, corner, settings, sample, stat))
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return values


def expected_places(row, config):
    """(corner, settings, sample, statistic) of every value that a row must have; a layout row has one, at
    no corner."""
    if size_cell(row, config):
        return {(None, (), None, None)}
    samples = row.get("samples")
    statistic = row.get("statistic", "worst")
    corners = row.get("corners") or (["tt"] if samples else list(config.corners))
    for corner in corners:
        if corner not in config.corners:
            raise DatasheetError(f"row {row['name']}: corner {corner} is not in the configuration")
    at = row.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    places = set()
    for corner in corners:
        for combination in itertools.product(*choices):
            settings = tuple(sorted(zip(names, map(setting_value, combination))))
            if not samples:
                places.add((corner, settings, None, None))
            elif statistic == "worst":
                places |= {(corner, settings, sample, None) for sample in range(1, samples + 1)}
            else:
                places.add((corner, settings, None, statistic))
    return places


def check_places(row, entries, config):
    if size_cell(row, config) and len(entries) != 1:
        raise DatasheetError(f"row {row['name']}: {len(entries)} values, a layout row has one")
    wanted = expected_places(row, config)
    found = {(entry.corner, entry.settings, entry.sample, entry.statistic) for entry in entries}
    if missing := wanted - found:
        shown = ", ".join(sorted(describe_place(*place) for place in missing))
        raise DatasheetError(f"row {row['name']}: no value at {shown}")
    if extra := found - wanted:
        shown = ", ".join(sorted(describe_place(*place) for place in extra))
        raise DatasheetError(f"row {row['name']}: values at {shown}, which the configuration does not ask for")


def describe_settings(settings):
    words = []
    for name, value in settings:
        try:
            number = float(value)
            words.append(f"{number:g} V" if name == "vdd" else f"{name} {number:g}")
        except ValueError:
            words.append(f"{name} {value}")
    return ", ".join(words)


def describe_place(corner, settings, sample=None, statistic=None):
    if corner is None:
        return "the bounding box"
    words = [corner] + ([describe_settings(settings)] if settings else [])
    if sample is not None:
        words.append(f"sample {sample}")
    if statistic:
        words.append(statistic)
    return ", ".join(words)


# summary of a row

@dataclass
class Summary:
    low: tuple | None       # (value, place)
    high: tuple | None
    typical: list           # [(value, label)]
    count: int
    mismatch: str = ""      # how the mismatch values were taken


def summarise(row, entries):
    """Least and greatest value with their places, and the typical value(s)."""
    if not entries:
        raise DatasheetError(f"row {row['name']}: no values")
    samples = row.get("samples")
    statistic = row.get("statistic", "worst")
    values = [entry.value for entry in entries]
    if samples and statistic != "worst":
        if statistic == "3sigma":
            if len(entries) != 2:
                raise DatasheetError(f"row {row['name']}: a 3sigma row needs two values, mean -/+ 3 sigma, not {len(entries)}")
            low, high = min(values), max(values)
            return Summary((low, "mean - 3 sigma"), (high, "mean + 3 sigma"), [((low + high) / 2, "mean")], samples,
                           f"mean -/+ 3 sigma over {samples} samples")
        if len(entries) != 1:
            raise DatasheetError(f"row {row['name']}: a {statistic} row needs one value, not {len(entries)}")
        return Summary(None, None, [(values[0], statistic)], samples, f"{statistic} over {samples} samples")

    low = min(entries, key=lambda entry: entry.value)
    high = max(entries, key=lambda entry: entry.value)
    if samples:
        ends = [f"sample {low.sample}", f"sample {high.sample}"]
        typical = [(statistics.fmean(values), "mean")]
        mismatch = f"least and greatest of {samples} samples"
    else:
        if len({(entry.corner, entry.settings) for entry in entries}) == 1:
            entry = entries[0]
            if entry.corner is None:
                return Summary(None, None, [(entry.value, "bounding box")], 1)
            label = describe_settings(entry.settings) if entry.corner == "tt" else describe_place(entry.corner, entry.settings)
            return Summary(None, None, [(entry.value, label)], 1)
        ends = [describe_place(low.corner, low.settings), describe_place(high.corner, high.settings)]
        typical = [(entry.value, describe_settings(entry.settings)) for entry in entries if entry.corner == "tt"]
        mismatch = ""
    if low.value == high.value:
        ends = ["every sample" if samples else "every corner"] * 2
    return Summary((low.value, ends[0]), (high.value, ends[1]), typical, len(entries), mismatch)


# the runs

@dataclass
class Run:
    folder: Path
    config: Config
    report: dict
    date: str
    values: dict
    status: dict
    extra: dict = field(default_factory=dict)     # bench -> folder of a separate run of it

    @property
    def label(self):
        return f"{self.config.name}, {self.date}"

    def bench_folder(self, bench, corner):
        base = self.extra.get(bench, self.folder)
        folder = base / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"no folder {folder}: bench {bench} did not run at {corner} in {base}")
        return folder


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}: a datasheet needs a whole run")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (.+?): ")


def row_status(report, config, origin):
    """Each row's status as the run judged it: met, missed or not measured, and any pending reason."""
    spec = report["checks"]["spec"]
    judged = {}
    for item in spec.get("items", []):
        name = item.get("name", "")
        base, _, part = name.partition("/")
        if base == "corners" and base not in config.rows:
            continue
        judged.setdefault(base, []).append((part, item))
    status = {}
    for base, parts in judged.items():
        items = dict(parts)
        item = items.get("schematic", items.get(""))
        word = "met" if item["status"] == "pass" else "missed"
        if "schematic" in items:
            word += " on the schematic, no layout"
        status[base] = {"word": word, "pending": item.get("pending", "") or items.get("", {}).get("pending", ""),
                        "text": item.get("text", "")}
    for note in spec.get("notes", []):
        if match := STRETCH_NOTE.match(note):
            word = match[2]
            word = "missed" if word.startswith("missed") else "met" if word.startswith("met") else word
            status[match[1]] = {"word": word, "pending": "", "text": note}
    if unknown := set(status) - set(config.rows):
        raise DatasheetError(f"{origin}: rows {', '.join(sorted(unknown))} are not in {config.path}: the run and the configuration differ")
    if absent := set(config.rows) - set(status):
        raise DatasheetError(f"{origin}: rows {', '.join(sorted(absent))} of {config.path} were not judged: "
                             "the run is older than the configuration")
    return status


def open_run(folder, root=ROOT):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    report = read_report(folder)
    config = load_config(Path(root) / "signoff" / f"{report['name']}.toml", root)
    values = read_values(folder / "spec" / "values.csv", config)
    status = row_status(report, config, folder / "report.json")
    for name, row in config.rows.items():
        if name in values:
            check_places(row, values[name], config)
        elif status[name]["word"] != "missed":
            raise DatasheetError(f"row {name}: {status[name]['word']} in {folder / 'report.json'}, "
                                 f"and no value in {folder / 'spec' / 'values.csv'}")
    stamp = (folder / "report.json").stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    return Run(folder, config, report, date, values, status)


def attach_bench_run(run, bench, folder):
    """Take a bench's outputs from a separate `signoff sim` run whose figures equal the run's."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", run.config)
    rows = [name for name, row in run.config.rows.items() if row["figure"].split(".")[0] == bench]
    if not rows:
        raise DatasheetError(f"{folder}: no row of {run.config.path} uses bench {bench}")
    for name in rows:
        theirs = {entry.where: entry.value for entry in values.get(name, [])}
        ours = {entry.where: entry.value for entry in run.values.get(name, []) if entry.sample is None}
        if missing := set(ours) - set(theirs):
            raise DatasheetError(f"{folder}: row {name} has no value at {', '.join(sorted(missing))}")
        for where, value in ours.items():
            if abs(theirs[where] - value) > 1e-5 * max(abs(value), abs(theirs[where])):
                raise DatasheetError(f"{folder}: row {name} at {where} is {theirs[where]:g}, the sign-off run's is {value:g}")
    run.extra[bench] = folder
    return values


# what a figure comes from

EXTRACTED_HEADER = re.compile(r"^\* (\w+), extracted by Magic\s*$")
SCHEMATIC_HEADER = re.compile(r"^\* (\w+)\s*$")


def simulated_cells(path, library):
    """{cell: 'extracted' or 'schematic'} from a bench run's cells.spice."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path}: not a cells file of a bench run")
    held = {}
    for line in lines[1:]:
        if match := EXTRACTED_HEADER.match(line):
            held[match[1]] = "extracted"
        elif (match := SCHEMATIC_HEADER.match(line)) and match[1] in library:
            held[match[1]] = "schematic"
    return held


def spoken_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cell_list(cells):
    return spoken_list(CELL_NAMES.get(cell, cell) for cell in signal_order(cells))


def block_name(cell):
    return BLOCK_NAMES.get(cell, f"the {cell} block")


def block_list(cells):
    return spoken_list(block_name(cell) for cell in signal_order(cells))


def capital(text):
    return text[:1].upper() + text[1:]


def mark_cells(held):
    """A figure's source from {cell: 'extracted' or 'schematic'}, the blocks in signal order."""
    extracted = [cell for cell, how in held.items() if how == "extracted"]
    if not held:
        return ""
    if not extracted:
        return "schematic"
    if held.get(STRIP) == "extracted":
        return "the strip's flat extraction"
    if len(extracted) == len(held):
        return f"extracted {cell_list(extracted)}"
    others = "other blocks" if len(held) - len(extracted) > 1 else cell_list([c for c in held if c not in extracted])
    return f"extracted {cell_list(extracted)}, {others} schematic"


def check_marks(run):
    """Each bench that gave a value simulated every cell as the configuration draws it."""
    layouts = set(drawn(run.config))
    benches = dict.fromkeys(run.config.rows[name]["figure"].split(".")[0] for name in run.values)
    for bench in benches:
        if bench not in run.config.benches:
            continue
        path = first_bench_folder(run, bench)
        for cell, how in simulated_cells(path, run.config.library).items():
            if (how == "extracted") != (cell in layouts):
                meant = "extracted" if cell in layouts else "schematic"
                raise DatasheetError(f"{path}: {cell} simulated {how}, and {run.config.path} has it {meant}: "
                                     "the run and the configuration differ")


def first_bench_folder(run, bench):
    base = run.extra.get(bench, run.folder) / "spec" / bench
    folders = sorted(base.glob("*/cells.spice")) if base.is_dir() else []
    if not folders:
        raise DatasheetError(f"no run of bench {bench} in {base}")
    if (base / "tt" / "cells.spice").is_file():
        return base / "tt" / "cells.spice"
    return folders[0]


def source(run, name):
    """What a row's figure was simulated on: model, schematic, extracted, RTL or the routed block."""
    row = run.config.rows[name]
    bench, figure = row["figure"].split(".", 1)
    if bench in run.config.cells and bench not in run.config.benches:
        return "layout"
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if bench == MODEL_BENCH and figure not in MODEL_AGAINST_TRANSISTORS:
        return "model"
    held = simulated_cells(first_bench_folder(run, bench), run.config.library) if name in run.values else {}
    mark = mark_cells(held)
    netlists = {entry.netlist for entry in run.values.get(name, [])}
    if "schematic" in netlists and held and all(how == "extracted" for how in held.values()):
        raise DatasheetError(f"row {name}: values.csv says schematic, and bench {bench} ran every cell extracted")
    if "layout" in netlists and any(how == "schematic" for how in held.values()):
        raise DatasheetError(f"row {name}: values.csv says layout, and bench {bench} ran a schematic")
    if bench == MODEL_BENCH:
        return f"model against transistors ({mark})" if mark else "model against transistors"
    if not mark:
        return "not simulated"
    return mark


# numbers

def number(value, unit):
    if unit == "" and float(value).is_integer():
        return f"{value:.0f}"
    if unit in DECIMALS:
        decimals = DECIMALS[unit]
    elif value == 0:
        return "0"
    else:
        decimals = max(MIN_DECIMALS.get(unit, 0), 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def cell(text):
    return str(text).replace("|", r"\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return out


# curves

def read_table(path, names):
    data = measure.read_wrdata(str(path))
    return [np.real(measure.column(data, name)) for name in names]


def gains(run, corner):
    """Gain in dB against frequency at each code from the ac bench's files."""
    folder = run.bench_folder("ac", corner)
    curves = []
    for code in CODES:
        data = measure.read_wrdata(str(folder / f"ac_code{code}.txt"))
        freq = np.real(measure.column(data, "frequency"))
        curves.append((freq, measure.db(measure.column(data, "v(out)") / measure.column(data, "v(src)"))))
    return curves


def code_gains(run):
    """{corner: [gain at F0 for each code]} over the configuration's corners."""
    return {corner: [measure.value_at(freq, gain, F0) for freq, gain in gains(run, corner)]
            for corner in run.config.corners}


def noise_spectra(run):
    """{corner: (frequency, input-referred noise in nV/rtHz)}; each agrees with the printed figure."""
    printed = {entry.corner: entry.value for name, row in run.config.rows.items()
               if row["figure"] == "noise.vn_in_nv" for entry in run.values.get(name, [])}
    spectra = {}
    for corner in run.config.corners:
        path = run.bench_folder("noise", corner) / "noise_spectrum.txt"
        if not path.is_file():
            raise DatasheetError(f"no {path}: the noise bench of this run wrote no spectrum")
        freq, density = read_table(path, ["frequency", "inoise_spectrum"])
        density = density * 1e9
        at_f0 = 10 ** measure.value_at(freq, np.log10(density), F0)
        if corner in printed and abs(at_f0 / printed[corner] - 1) > 0.03:
            raise DatasheetError(f"{path}: {at_f0:.3g} nV/rtHz at 7.58 MHz, the bench printed {printed[corner]:.3g}")
        spectra[corner] = (freq, density)
    return spectra


def echo_record(run):
    data = measure.read_wrdata(str(run.bench_folder("echo", "tt") / "echo.txt"))
    time = np.real(measure.column(data, "time"))
    bits = [np.real(measure.column(data, f"v(code{bit})")) for bit in range(3)]
    high = max(float(bit.max()) for bit in bits)
    if high < 1.0:
        raise DatasheetError(f"echo.txt: code pins never rise above {high:.3g} V")
    return time, np.real(measure.column(data, "v(out)")), measure.code_word(bits, high / 2)


def model_table(run):
    """Frequency, model gain at each code and the transistors' gain at code 7, from model_ac.txt."""
    path = run.bench_folder(MODEL_BENCH, "tt") / "model_ac.txt"
    if not path.is_file():
        raise DatasheetError(f"no {path}: the model bench must write model_ac.txt")
    names = ["frequency"] + [f"model_code{code}" for code in CODES] + ["channel_code7"]
    try:
        columns = read_table(path, names)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return columns[0], columns[1:9], columns[9]


def model_error(freq, model, channel):
    """Model gain at code 7 minus the transistors', at F0, in dB."""
    return measure.value_at(freq, model[7], F0) - measure.value_at(freq, channel, F0)


@dataclass
class TransmitRecord:
    path: Path
    columns: dict          # TR_COLUMNS -> values against time
    rise: float            # tx's rise, s
    fall: float            # tx's fall
    opened: float          # sh's fall after tx's: the shunt opens
    release: float         # hold's fall after tx's: the LNA is released
    peak: float            # largest |in_lv| from tx's rise to hold's fall, V


def transmit_record(run):
    """The transmit at tt from the tr_echo bench's record, its edges found as the bench's post step finds them;
    in_lv's peak agrees with the printed figure."""
    path = run.bench_folder(TR_BENCH, "tt") / TR_RECORD
    if not path.is_file():
        raise DatasheetError(f"no {path}: the {TR_BENCH} bench must write {TR_RECORD}")
    try:
        data = measure.read_wrdata(str(path))
        columns = {name: np.real(measure.column(data, name)) for name in TR_COLUMNS}
        rise, fall, release, level = tr_post.sequence(data)
        opened = tr_post.shunt_opens(data, level, fall)
        peak = measure.largest_magnitude(columns["time"], columns["in_lv"], rise, release)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    printed = [entry.value for name, row in run.config.rows.items() if row["figure"] == TR_PEAK
               for entry in run.values.get(name, []) if entry.corner == "tt" and entry.sample is None]
    for value in printed:
        if abs(peak - value) > 0.01 * abs(value):
            raise DatasheetError(f"{path}: in_lv's peak is {peak:.4g} V, the bench printed {value:.4g}")
    return TransmitRecord(path, columns, rise, fall, opened, release, peak)


def layout_size(run, cell):
    """Width and height in um of a cell's GDS as the run checked it, and its area figure."""
    import gdstk

    path = run.folder / "cells" / cell / "flat.gds"
    if not path.is_file():
        raise DatasheetError(f"no {path}: the run did not check {cell}'s layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise DatasheetError(f"{path}: not one drawn top cell")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    area = run.report["figures"].get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"{run.folder / 'report.json'}: no figure {cell}.area_um2")
    return x1 - x0, y1 - y0, float(area)


def plots():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return pyplot


def save(pyplot, figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def draw_gain(pyplot, run, path):
    colours = pyplot.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    typical = gains(run, "tt")
    spread = {corner: gains(run, corner) for corner in run.config.corners if corner != "tt"}
    figure, axes = pyplot.subplots(figsize=(6, 4), layout="constrained")
    for code, (freq, gain) in enumerate(typical):
        axes.semilogx(freq, gain, color=colours[code], label=f"code {code}")
    for code in (0, 7):
        stack = np.array([np.interp(typical[code][0], curve[code][0], curve[code][1]) for curve in spread.values()]
                         + [typical[code][1]])
        axes.fill_between(typical[code][0], stack.min(axis=0), stack.max(axis=0), color=colours[code], alpha=0.2,
                          linewidth=0)
    axes.axvline(F0, color="grey", linestyle=":")
    top = max(float(gain.max()) for _, gain in typical)
    axes.set_xlim(1e5, 3e8)
    axes.set_ylim(math.floor(top / 5) * 5 - 35, math.ceil(top / 5) * 5 + 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"gain at each code, tt; band: codes 0 and 7 over {', '.join(run.config.corners)}")
    axes.legend(ncol=4, loc="lower center")
    save(pyplot, figure, path)


def draw_noise(pyplot, run, spectra, path):
    from matplotlib import ticker

    figure, axes = pyplot.subplots(figsize=(6, 4), layout="constrained")
    for corner, (freq, density) in spectra.items():
        axes.loglog(freq, density, label=corner, linewidth=1.6 if corner == "tt" else 0.9)
    for name, row in run.config.rows.items():
        if row["figure"] == "noise.vn_in_nv" and "max" in row:
            axes.axhline(row["max"], color="grey", linestyle="--" if row.get("stretch") else "-", linewidth=0.8)
            axes.annotate(f"{row['max']:g} ({'stretch' if row.get('stretch') else 'limit'})", (1.2e5, row["max"]),
                          textcoords="offset points", xytext=(0, 2))
    axes.axvline(F0, color="grey", linestyle=":")
    axes.yaxis.set_major_locator(ticker.FixedLocator([2, 3, 5, 10, 20, 30, 50, 100]))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("input-referred noise, code 7 (.noise)")
    axes.legend()
    save(pyplot, figure, path)


def draw_echo(pyplot, time, out, code, path):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True, layout="constrained",
                                             gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time * 1e6, out, linewidth=0.6)
    upper.set_ylabel("out (V)")
    upper.set_title("echo through the PMUT model, tt")
    lower.step(time * 1e6, code, where="post", color="C1")
    lower.set_yticks(range(0, 8, 2))
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    save(pyplot, figure, path)


def draw_model(pyplot, freq, model, channel, path):
    colours = pyplot.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    figure, axes = pyplot.subplots(figsize=(6, 4), layout="constrained")
    for code in CODES:
        axes.semilogx(freq, model[code], color=colours[code], label=f"model, code {code}")
    axes.semilogx(freq, channel, color="black", linestyle="--", label="transistors, code 7")
    axes.axvline(F0, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Verilog-A model against the transistors")
    axes.legend(ncol=3, fontsize=6, loc="lower center")
    save(pyplot, figure, path)


def draw_transmit(pyplot, record, path):
    columns = record.columns
    time = columns["time"] * 1e6
    figure, (logic, column, low, out) = pyplot.subplots(4, 1, figsize=(6, 5), sharex=True, layout="constrained",
                                                        gridspec_kw={"height_ratios": [1, 2, 2, 2]})
    logic.plot(time, columns["v(tx)"], label="tx")
    logic.plot(time, columns["hold"], label="hold")
    logic.set_ylabel("V")
    logic.legend(loc="upper right", ncol=2)
    logic.set_title("transmit and receive, tt; dotted: tx falls, the shunt opens, hold falls")
    column.plot(time, columns["v(in)"], color="C2")
    column.set_ylabel("in, column (V)")
    low.plot(time, columns["in_lv"] * 1e3, color="C3")
    low.set_ylabel("in_lv (mV)")
    out.plot(time, columns["v(out)"], color="C0", linewidth=0.6)
    out.set_ylabel("out (V)")
    out.set_xlabel("time (us)")
    for axes in (logic, column, low, out):
        for moment in (record.fall, record.opened, record.release):
            axes.axvline(moment * 1e6, color="grey", linestyle=":", linewidth=0.8)
    save(pyplot, figure, path)


# the document

INTRODUCTION = """\
rx_channel is a low-noise receive channel for a monolithic PMUT-on-CMOS ultrasound imager on
SKY130. One channel serves one column of a pulse-echo array imaging through 1 to 5 mm of liquid.
It amplifies the PMUT's echo at 7.58 MHz with 26 to 40 dB of gain, stepped in 2 dB steps by the
sequencer tgc_seq while the echo comes back, and drives a 2 pF ADC input.

The column is shared with the system's 10 V pulser: a transmit/receive switch ahead of the LNA
isolates the channel while tx is high, shunts the transducer's ring to vss after the burst and
holds the LNA core in reset until the ring has decayed. The signal path is then a
capacitive-feedback transimpedance LNA on a single-stage folded-cascode OTA, whose DC point is set
by a long-channel MOS feedback resistor, then a non-inverting TGC amplifier with a res_high_po
ladder, then an nfet_01v8_lvt source follower. A beta-multiplier reference with start-up biases
the three."""

SOURCES_OTHERS = """\
"model" is the Verilog-A model, "RTL in Icarus" the sequencer's RTL, "routed sequencer, stock
flow" its routed netlist from the stock flow, and "layout" the drawn GDS."""


def sources_text(config):
    """What the channel benches simulate, from the channel configuration's cells and their layouts."""
    cells = blocks(config)
    if not cells:
        raise DatasheetError(f"{config.path}: no cell in [library] or [[cell]]")
    extracted = drawn(config)
    plain = [cell for cell in cells if cell not in extracted]
    mark = mark_cells({cell: "extracted" if cell in extracted else "schematic" for cell in cells})
    kinds = {}
    for cell in extracted:
        kinds.setdefault(cell_setting(config, cell, "parasitics", "c"), []).append(cell)
    if unknown := set(kinds) - set(PARASITICS):
        raise DatasheetError(f"{config.path}: parasitics {', '.join(sorted(unknown))} is neither c nor rc")
    if len(kinds) == 1:
        what = PARASITICS[next(iter(kinds))]
    else:
        what = "; ".join(f"{PARASITICS[kind]} for {block_list(cells)}" for kind, cells in sorted(kinds.items()))
    text = "The source column says what each figure was simulated on. "
    if not extracted:
        text += (f'The channel benches simulate every block on its schematic, shown as "{mark}", as sign-off\'s own '
                 "tables do. ")
    elif not plain:
        text += (f"The channel benches simulate every block extracted from its layout ({what}), shown as "
                 f'"{mark}". Sign-off\'s own tables call such a figure '
                 f'{"configured" if config.kind == "models" else "layout"}. ')
    else:
        layouts, schematics = ("its layout", "their layouts")[len(extracted) > 1], ("its", "their")[len(plain) > 1]
        text += (f"The channel benches simulate {block_list(extracted)} extracted from {layouts} ({what}) with "
                 f"{block_list(plain)} on {schematics} schematic{'s' * (len(plain) > 1)}, shown as \"{mark}\". "
                 "Sign-off's own tables call such a figure schematic while any block has no layout. ")
    if extracted and (config.path.parent.parent / WIRING).is_file():
        text += (f"Each leaf's extraction carries its own metal; the channel benches' fixture adds the wires "
                 f"between the blocks, each net as one capacitor to ground from the strip's extraction less its "
                 f"leaves' ({WIRING}). ")
    return textwrap.fill(text, 100) + "\n" + SOURCES_OTHERS


def strip_sources_text(run):
    """What the strip's rows were simulated on."""
    what = PARASITICS.get(cell_setting(run.config, STRIP, "parasitics", "c"))
    if what is None:
        raise DatasheetError(f"{run.config.path}: parasitics of {STRIP} is neither c nor rc")
    return textwrap.fill(f'For the strip\'s rows, "the strip\'s flat extraction" is the whole channel drawn as one strip ({STRIP}) and '
                         f"extracted flat ({what}) with the wires between its blocks, in run {run.label}, without "
                         f"the fixture's wiring capacitors.", 100) + "\n"

READING_TEXT = """\
Minimum and maximum are taken over the corners, with the corner (and the supply, where a row
sets it) in parentheses, and typical is the tt corner. A row over mismatch samples is run at tt
alone. Its minimum and maximum are the least and greatest sample, or mean -/+ 3 sigma where the
row says so, and its typical value is the samples' mean. A row measured at one corner alone gives
only its typical value. A stretch row gates nothing. A row that the run could not measure is
printed as not measured, with the reason from the pending list."""


def status_text(run, name):
    entry = run.status[name]
    word = entry["word"]
    if name not in run.values:
        word = "not measured"
    if run.config.rows[name].get("stretch"):
        word = f"stretch, {word}"
    if entry["pending"]:
        word += f" (pending: {entry['pending']})"
    return word


def row_line(run, name):
    row = run.config.rows[name]
    unit = row.get("unit", "")
    about = row.get("about", name)
    low = typical = high = ""
    if name in run.values:
        summary = summarise(row, run.values[name])
        low, high = (f"{number(end[0], unit)} ({end[1]})" if end else "" for end in (summary.low, summary.high))
        typical = ", ".join(number(value, unit) + (f" ({label})" if label else "") for value, label in summary.typical)
        if summary.mismatch:
            about = f"{about} [{summary.mismatch}, tt]"
    return [f"`{name}`", about, limit_text(row), low, typical, high, unit,
            source(run, name), status_text(run, name), run.label]


ROW_HEADER = ["row", "figure", "limit", "min", "typ (tt)", "max", "unit", "source", "status", "run"]


def rows_of(runs, origin):
    return [(run, name) for run in runs for name, row in run.config.rows.items() if row["origin"] == origin]


def rows_using(run, bench):
    return [name for name, row in run.config.rows.items() if row["figure"].split(".")[0] == bench]


def write(runs, doc, images, bench_runs=(), root=ROOT):
    """doc/datasheet.md and the PNGs; returns the number of rows in the characteristics tables."""
    channel = [run for run in runs if "ac" in run.config.benches]
    if len(channel) != 1:
        raise DatasheetError("exactly one run must be of the channel (a configuration with the ac bench)")
    channel = channel[0]
    if len({run.config.name for run in runs}) != len(runs):
        raise DatasheetError("two runs of one configuration: give each configuration's run once")
    strip = strip_of(runs)
    layouts = drawn_blocks(runs, channel, strip)
    for bench, folder in bench_runs:
        attach_bench_run(channel, bench, folder)
    for run in runs:
        check_marks(run)
    images = Path(images)
    doc = Path(doc)

    def picture(name):
        return os.path.relpath(images / name, doc.parent)

    check_pins()
    for run, cell in layouts + ([(strip, STRIP)] if strip else []):
        png = images / f"{cell}_layout.png"
        if not png.is_file():
            raise DatasheetError(f"no {png}: draw it with doc/img/layout.py {cell}")

    # numbers and curves first, so that a bad input stops before anything is written
    per_code = code_gains(channel)
    spectra = noise_spectra(channel)
    time, out, code = echo_record(channel)
    model = model_table(channel) if MODEL_BENCH in channel.config.benches else None
    transmit = transmit_record(channel) if TR_BENCH in channel.config.benches else None
    sizes = [(run, cell, layout_size(run, cell)) for run, cell in layouts]
    if strip:
        strip_size = layout_size(strip, STRIP)
        lef_path, abstract = strip_abstract(strip, root)
        pitch = pitch_row(strip)
        if pitch not in strip.values:
            raise DatasheetError(f"{strip.folder}: no value of row {pitch}")
        places = [(f"`{pin}`", *pin_place(abstract, abstract.pins[pin])) for pin, *_ in PINS]
    sources = sources_text(channel.config)
    specification = rows_of(runs, "specification")
    own = rows_of(runs, "project")
    lines_spec = [row_line(run, name) for run, name in specification]
    lines_own = [row_line(run, name) for run, name in own]

    pyplot = plots()
    draw_gain(pyplot, channel, images / "gain.png")
    draw_noise(pyplot, channel, spectra, images / "noise.png")
    draw_echo(pyplot, time, out, code, images / "echo.png")
    if model:
        draw_model(pyplot, *model, images / "model.png")
    if transmit:
        draw_transmit(pyplot, transmit, images / "tr_sequence.png")

    text = []
    say = text.append
    runs_named = spoken_list(f"`signoff run {run.config.path.relative_to(run.config.path.parents[1])}` on {run.date}"
                             for run in runs)
    say("# rx_channel datasheet\n")
    separate = "".join(f", with the {bench} bench's curves from `signoff sim` of that bench alone"
                       for bench in channel.extra)
    say(f"Generated by {SCRIPT} (`make datasheet`) from {runs_named}{separate}; edit the script, not this file.\n")
    say(INTRODUCTION + "\n")

    say("## Pins\n")
    say("\n".join(table(["pin", "direction", "level", "function"], PINS)) + "\n")
    if strip:
        say("Each pin's place on the strip is given under Layout (The whole channel as one strip).\n")

    say("## Operating conditions\n")
    say("\n".join(table(["condition", "range"], CONDITIONS)) + "\n")
    say("The figures below are simulated at the corners of the channel's configuration:\n")
    corner_lines = [(name, corner["process"], f"{corner['vdd']:g} V", f"{corner.get('temp', 27):g} C",
                     corner.get("res", "typical"), corner.get("cap", "typical"),
                     ", ".join(f"{key} = {value:g}" for key, value in corner.get("params", {}).items()))
                    for name, corner in channel.config.corners.items()]
    say("\n".join(table(["corner", "process", "vdd", "temperature", "resistors", "capacitors", "parameters"],
                        corner_lines)) + "\n")

    say("## Electrical characteristics\n")
    say(READING_TEXT + "\n")
    say(sources + "\n")
    if strip:
        say(strip_sources_text(strip))
    say("### Rows of the specification\n")
    say("\n".join(table(ROW_HEADER, lines_spec)) + "\n")
    say("### The project's own rows\n")
    say("\n".join(table(ROW_HEADER, lines_own)) + "\n")

    mark = source_of_bench(channel, "ac")
    say("## Gain\n")
    code_lines = []
    for index in CODES:
        low = min(channel.config.corners, key=lambda corner: per_code[corner][index])
        high = max(channel.config.corners, key=lambda corner: per_code[corner][index])
        code_lines.append((str(index), f"{per_code['tt'][index]:.2f}", f"{per_code[low][index]:.2f} ({low})",
                           f"{per_code[high][index]:.2f} ({high})"))
    say(f"Gain at 7.58 MHz from the source in series with C0 to out, with the motional branch open, at each code "
        f"(ac bench, {mark}, run {channel.label}):\n")
    say("\n".join(table(["code", "typ (tt), dB", "min, dB", "max, dB"], code_lines)) + "\n")
    say(f"![gain against frequency at each code]({picture('gain.png')})\n")
    say(f"Gain against frequency at every code at tt, with the spread of codes 0 and 7 over the corners shaded "
        f"(ac bench, {mark}, run {channel.label}).\n")

    say("## Noise\n")
    noise_mark = source_of_bench(channel, "noise")
    say("The input-referred noise is a .noise result: ngspice's small-signal noise analysis at a fixed code (code 7), "
        "referred to the source in series with C0 with the motional branch open. ngspice has no periodic noise "
        "analysis, so noise of the sequencer's clocked steps is not in it.\n")
    say(figure_paragraph(channel, "noise", "Input-referred noise at 7.58 MHz"))
    say(f"![input-referred noise against frequency]({picture('noise.png')})\n")
    say(f"Input-referred noise against frequency at each corner, code 7 (.noise, {noise_mark}, "
        f"{curve_run(channel, 'noise')}).\n")

    say("## Offset, supply rejection and supply current\n")
    say(figure_paragraph(channel, "offset", "Output DC offset at code 7 without trim, the TGC output against vref"))
    psrr_rows = rows_using(channel, "psrr")
    if psrr_rows:
        say(figure_paragraph(channel, "psrr", "Supply rejection"))
    elif "psrr" in channel.config.benches:
        say("The psrr bench is in the configuration, but no row uses it, so the run did not simulate it.\n")
    else:
        say("No supply-rejection bench was in the run's configuration.\n")
    say(power_paragraph(channel))

    say("## Echo\n")
    say(f"![echo and code steps]({picture('echo.png')})\n")
    say(f"Eight equal 3-cycle 7.58 MHz echoes through the PMUT model while tgc_seq steps the code every 1.5 us, then "
        f"a 10x overload echo at code 7: the output and the code against time at tt (echo bench, "
        f"{source_of_bench(channel, 'echo')}, with the sequencer's RTL in Icarus through d_cosim, run "
        f"{channel.label}).\n")

    say(transmit_section(channel, layouts, transmit, picture))

    say("## Model against transistors\n")
    if model:
        error = model_error(*model)
        say(f"![model against transistors]({picture('model.png')})\n")
        say(f"Gain of the Verilog-A model at each code against the transistor channel at code 7 (model bench, "
            f"run {channel.label}). At 7.58 MHz and code 7 the model reads {error:+.2f} dB against the transistors.\n")
    else:
        say("The Verilog-A model is not built yet, so the run has no model bench and this curve is missing.\n")

    say("## Layout\n")
    if strip:
        say(strip_section(strip, strip_size, pitch, lef_path, abstract, places, picture, blocks(channel.config)))
    else:
        say("The channel is not drawn as one strip yet; its blocks are drawn one by one.\n")
    for run, cell, (width, height, area) in sizes:
        name = CELL_NAMES.get(cell, cell)
        say(f"### {capital(name)}\n")
        say(f"{capital(block_name(cell))} (`{cell}`) is {width:.1f} x {height:.1f} um ({area:.0f} um2 "
            f"as sign-off measures it), from the GDS checked in run {run.label} (SIGNOFF {run.report['verdict']}).\n")
        say(f"![{name} layout]({picture(f'{cell}_layout.png')})\n")
    if missing := [cell for cell in blocks(channel.config) if cell not in drawn(channel.config)]:
        verb = "are" if len(missing) > 1 else "is"
        say(f"{capital(block_list(missing))} {verb} not laid out yet.\n")

    say("## Sequencer tgc_seq\n")
    say("tgc_seq steps the code 0, 1, ... 7 every n_step clock cycles after a rising edge on fire, then holds 7. "
        "A new rising edge of fire during a sweep restarts it at code 0, and rst_n low gives code 0.\n")
    say("\n".join(table(["port", "direction", "function"], SEQUENCER_PINS)) + "\n")
    say("fire has no timing relation to clk. It passes through two flip-flops before the edge detect, so it must "
        "be high for at least two clock periods and low for two between fires. The code goes to 0 on the third or "
        "fourth rising clock edge after fire rises, and code k follows k n_step periods later. n_step is sampled "
        "when the sweep starts.\n")
    say("The slack and routing rows come from the kit's stock OpenROAD flow on the RTL (flow/tgc_seq, sky130hd), "
        "routed and timed at its slow and fast corners with a 5% derate and a 25 ns (40 MHz) clock; the flow's "
        "LVS and a DRC of its GDS are not run.\n")
    seq = [name for name in channel.config.rows if channel.config.rows[name]["figure"].split(".")[0].startswith("seq_")]
    seq_lines = [(f"`{name}`", channel.config.rows[name].get("about", name), limit_text(channel.config.rows[name]),
                  ", ".join(number(e.value, channel.config.rows[name].get("unit", "")) for e in channel.values.get(name, []))
                  or "", source(channel, name), status_text(channel, name)) for name in seq]
    if seq_lines:
        say("\n".join(table(["row", "figure", "limit", "value", "source", "status"], seq_lines)) + "\n")

    say("## Runs\n")
    run_lines = [(f"`signoff run {run.config.path.parent.name}/{run.config.path.name}`", run.date,
                  f"signoff {run.report.get('version', '?')}", f"SIGNOFF {run.report['verdict']}",
                  str(len(run.config.rows))) for run in runs]
    say("\n".join(table(["run", "date", "tool", "verdict", "rows"], run_lines)) + "\n")
    unmeasured = [(run, name) for run in runs for name in run.config.rows if name not in run.values]
    if unmeasured:
        say("Not measured in these runs: " + ", ".join(f"`{name}` ({run.status[name]['pending'] or run.status[name]['text']})"
                                                       for run, name in unmeasured) + ".\n")

    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(text))
    return len(lines_spec) + len(lines_own)


COUNTS = {4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}


TRANSMIT_TEXT = """\
The column is shared with the pulser. While tx is high the series switch Mtr (nfet_g5v0d10v5) is
open, the shunt Msh holds in_lv at vss and the LNA core is held in reset (hold). When tx falls Mtr
closes, and Msh stays closed for the ring time t_ring, so that the transducer's ring flows through
Mtr and Msh to vss while the LNA is still held; hold falls t_gap after Msh opens and releases the
LNA. In receive, in and in_lv sit at vss through Mtr and Rin. Each echo after a transmit (tr_echo) is
taken as the 7.58 MHz component of out over five cycles from the echo's start, after a straight line
is removed, and compared with the same echo with the pulser idle. tr_recovery and start-up are
measured with every block extracted alone. On the strip's flat extraction the hold line couples
onto the LNA input, so the output steps when hold falls: tr_recovery fails its 1 us row at every
corner there, and start-up there takes about a microsecond longer, within its row."""


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def corner_figures(run, name):
    """A row's value at each corner of its run's configuration, a value outside the row's limit marked."""
    row = run.config.rows[name]
    unit = row.get("unit", "")
    cells = []
    for corner in run.config.corners:
        values = [entry.value for entry in run.values.get(name, []) if entry.corner == corner]
        if not values:
            cells.append("")
            continue
        low, high = min(values), max(values)
        text = number(low, unit) if low == high else f"{number(low, unit)} to {number(high, unit)}"
        cells.append(text + (" (outside)" if any(outside(row, value) for value in values) else ""))
    return cells


def corner_table(run, names):
    """Rows with their value at each corner, as the run judged them."""
    lines = [[f"`{name}`", run.config.rows[name].get("about", name), limit_text(run.config.rows[name]),
              *corner_figures(run, name), run.config.rows[name].get("unit", ""), source(run, name),
              status_text(run, name)] for name in names]
    return "\n".join(table(["row", "figure", "limit", *run.config.corners, "unit", "source", "status"], lines)) + "\n"


def transmit_rows(run):
    """The channel's rows on transmit and receive: those of its tr_ benches, in the configuration's order."""
    return [name for name in run.config.rows if run.config.rows[name]["figure"].split(".")[0].startswith(TR_PREFIX)]


def transmit_section(channel, layouts, record, picture):
    """The sequence, the channel's T/R rows and the switch's own at each corner, and the transmit at tt."""
    text = ["## Transmit and receive\n", TRANSMIT_TEXT + "\n"]
    if names := transmit_rows(channel):
        text.append(f"The channel's rows on transmit and receive at each corner (run {channel.label}); a value "
                    "outside its row's limit is marked:\n")
        text.append(corner_table(channel, names))
    switch = [run for run, cell in layouts if cell == TR_CELL]
    if switch:
        run = switch[0]
        names = [name for name, row in run.config.rows.items() if not size_cell(row, run.config)]
        decks = spoken_list(f"`{run.config.benches[bench]['deck']}`" for bench in
                            dict.fromkeys(run.config.rows[name]["figure"].split(".")[0] for name in names)
                            if "deck" in run.config.benches.get(bench, {}))
        text.append(f"The T/R switch's own rows on its block bench ({decks}) at each corner (run {run.label}):\n")
        text.append(corner_table(run, names))
    elif TR_CELL in blocks(channel.config):
        text.append("The channel simulates the T/R switch on its schematic, and no run of the switch alone is "
                    "among these runs.\n")
    if record is None:
        text.append(f"The channel's configuration has no {TR_BENCH} bench, so there is no record of a transmit.\n")
        return "\n".join(text)
    deck = channel.config.benches[TR_BENCH].get("deck")
    text.append(f"![transmit and receive at tt]({picture('tr_sequence.png')})\n")
    text.append(f"tx, hold, the column (in), in_lv and out against time at tt, through a transmit and the echoes "
                f"after it ({TR_BENCH} bench{f' `{deck}`' if deck else ''}, {source_of_bench(channel, TR_BENCH)}, "
                f"run {channel.label}). In this record the shunt opens {(record.opened - record.fall) * 1e9:.0f} ns "
                f"after tx falls and hold falls {(record.release - record.fall) * 1e9:.0f} ns after tx falls; "
                f"in_lv's largest magnitude from tx's rise to hold's fall is {record.peak * 1e3:.1f} mV.\n")
    return "\n".join(text)


def strip_section(run, size, pitch, lef_path, abstract, places, picture, leaves):
    """The whole channel drawn as one strip: size against the pitch, picture, views shipped, pins' places."""
    width, height, area = size
    row = run.config.rows[pitch]
    (entry,) = run.values[pitch]
    count = COUNTS.get(len(leaves), str(len(leaves)))
    start = ("the T/R switch by in and vref with tx at the left edge above it, then the LNA input network"
             if TR_CELL in leaves else "the LNA input network by in and vref")
    text = [f"### The whole channel as one strip\n",
            f"rx_channel is drawn as one strip (`layout/rx_channel.py`): the {count} blocks placed as subcells and "
            f"joined by hand on met3 to met5. The strip is {width:.3f} x {height:.3f} um ({area:.0f} um2 as "
            f"sign-off measures it), from the GDS checked in run {run.label} (SIGNOFF {run.report['verdict']}). "
            f"Row `{pitch}` holds its width, {number(entry.value, row.get('unit', ''))} um, to {limit_text(row)} um, "
            f"the pitch of a column ({status_text(run, pitch)}), {row['max'] - entry.value:.2f} um to spare.\n",
            f"![strip layout]({picture(f'{STRIP}_layout.png')})\n",
            "The strip's layout (drawn by `doc/img/layout.py rx_channel` from `build/gds/rx_channel.gds`), from the "
            f"PMUT's end at the bottom to the ADC's end at the top: {start}, the LNA "
            "core with the bias block beside it, the TGC with the code pins at its left, and the buffer by out; "
            "the vss and vdd rails run along the left edge.\n",
            "The IP ships these views of rx_channel: the GDS (`build/gds/rx_channel.gds`, built by `make build`), "
            f"the LEF abstract (`{lef_path}`, written by Magic through `layout/lef.tcl` from that GDS: its size, "
            "each pin's shapes and the rest of the metal as obstructions), the extracted netlist (`signoff extract "
            f"{run.config.path.parent.name}/{run.config.path.name} {STRIP}`, flat, capacitance only), the schematic "
            "(`cells/rx_channel.spice`), the Verilog-A model (`model/rx_channel.va`) and this datasheet. "
            f"Run {run.label} checked the LEF against the GDS ({lef_summary(run)}).\n",
            f"The pins as the LEF places them, measured from the lower-left corner of the LEF's outline (SIZE "
            f"{abstract.size[0]:.3f} x {abstract.size[1]:.3f} um); a position along an edge is the pin's centre, and "
            "a rail's is its extent:\n",
            "\n".join(table(["pin", "layer", "edge", "position", "shape"], places)) + "\n"]
    return "\n".join(text)


def lef_summary(run):
    """What the run's lef check said, in its own words."""
    items = run.report["checks"].get("lef", {}).get("items", [])
    if run.report["checks"].get("lef", {}).get("status") != "pass" or not items:
        raise DatasheetError(f"{run.folder / 'report.json'}: the strip's LEF check did not pass")
    return "; ".join(item["text"] for item in items)


def strip_of(runs):
    """The run that draws the whole channel as one strip, or None; it draws that cell alone."""
    strips = [run for run in runs if run.config.kind == "analog" and STRIP in drawn(run.config)]
    if len(strips) > 1:
        raise DatasheetError(f"runs {', '.join(str(run.folder) for run in strips)} each draw {STRIP}: give one")
    if strips and (others := [cell for cell in drawn(strips[0].config) if cell != STRIP]):
        raise DatasheetError(f"{strips[0].config.path} draws {', '.join(others)} beside {STRIP}: the strip's run "
                             "holds its leaves as subcells and draws the strip alone")
    return strips[0] if strips else None


def drawn_blocks(runs, channel, strip):
    """(run, cell) for each block that an analog run draws, the blocks in signal order; each one that the channel
    simulates extracted, and no other. The strip's run is not among them."""
    layouts = []
    for run in runs:
        if run.config.kind != "analog" or run is strip:
            continue
        cells = drawn(run.config)
        if not cells:
            raise DatasheetError(f"{run.folder}: an analog run whose configuration {run.config.path} has no cell "
                                 "with a layout")
        for cell in cells:
            if earlier := [other for other, name in layouts if name == cell]:
                raise DatasheetError(f"{run.folder}: {cell} is drawn in run {earlier[0].folder} too")
            layouts.append((run, cell))
    checked = {cell for _, cell in layouts}
    extracted = set(drawn(channel.config))
    if missing := sorted(extracted - checked):
        raise DatasheetError(f"{channel.config.path} simulates {', '.join(missing)} from a layout, and no analog run "
                             "checks it: give its run")
    if extra := sorted(checked - extracted):
        raise DatasheetError(f"runs draw {', '.join(extra)}, which {channel.config.path} simulates on its schematic: "
                             "the runs and the configuration differ")
    order = list(signal_order(cell for _, cell in layouts))
    return sorted(layouts, key=lambda item: order.index(item[1]))


def curve_run(run, bench):
    """The run that a bench's curve comes from."""
    if bench not in run.extra:
        return f"run {run.label}"
    return (f"from `signoff sim {run.config.path.parent.name}/{run.config.path.name} {bench}` at every corner on "
            f"{date_of(run.extra[bench] / 'spec' / 'values.csv')}, whose figures equal those of run {run.label}, "
            f"which kept no {bench} curve")


def date_of(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def source_of_bench(run, bench):
    rows = [name for name in rows_using(run, bench) if name in run.values]
    if not rows:
        raise DatasheetError(f"no row of bench {bench} has a value in {run.folder}")
    return source(run, rows[0])


def figure_paragraph(run, bench, title):
    rows = rows_using(run, bench)
    if not rows:
        return f"{title}: no row of the configuration uses the {bench} bench.\n"
    parts = []
    for name in rows:
        row = run.config.rows[name]
        unit = row.get("unit", "")
        if name not in run.values:
            parts.append(f"`{name}` is not measured")
            continue
        summary = summarise(row, run.values[name])
        if summary.low and summary.high:
            span = f"{number(summary.low[0], unit)} ({summary.low[1]}) to {number(summary.high[0], unit)} ({summary.high[1]})"
        else:
            span = ", ".join(number(value, unit) for value, _ in summary.typical)
        context = f", {summary.mismatch} at tt" if summary.mismatch else ""
        parts.append(f"`{name}` {span} {unit} against {limit_text(row)}{context} ({status_text(run, name)})")
    return f"{title} ({source_of_bench(run, bench)}, run {run.label}): " + "; ".join(parts) + ".\n"


def power_paragraph(run):
    rows = [name for name in rows_using(run, "idd") if name in run.values]
    if not rows:
        raise DatasheetError(f"no supply current row has a value in {run.folder}")
    lines = []
    for entry in run.values[rows[0]]:
        settings = dict(entry.settings)
        vdd = float(settings.get("vdd", run.config.corners[entry.corner]["vdd"]))
        lines.append((describe_place(entry.corner, entry.settings), f"{vdd:g}", number(entry.value, "mA"),
                      number(entry.value * vdd, "mW")))
    return (f"Idle supply current, from a transient after power-up, and the power it draws (idd times vdd; "
            f"{source_of_bench(run, 'idd')}, run {run.label}):\n\n"
            + "\n".join(table(["corner", "vdd, V", "idd, mA", "power, mW"], lines)) + "\n")


# the strip's LEF abstract

@dataclass
class Abstract:
    path: Path
    size: tuple            # (width, height) in um
    origin: tuple          # where the macro's lower-left corner lies in its own coordinates, negated
    pins: dict             # pin -> [(layer, (x0, y0, x1, y1))] in the macro's coordinates


def read_lef(path, cell=STRIP):
    """Size, origin and pin shapes of one macro of a LEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    macro = re.search(rf"^\s*MACRO\s+{cell}\s*$(.*?)^\s*END\s+{cell}\s*$", text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    body = macro[1]
    number_pattern = r"(-?\d+(?:\.\d+)?)"
    size = re.search(rf"^\s*SIZE\s+{number_pattern}\s+BY\s+{number_pattern}\s*;", body, re.M)
    if not size:
        raise DatasheetError(f"{path}: MACRO {cell} has no SIZE")
    origin = re.search(rf"^\s*ORIGIN\s+{number_pattern}\s+{number_pattern}\s*;", body, re.M)
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        shapes, layer = [], None
        for line in pin[2].splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"] and len(words) >= 2:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                try:
                    x0, y0, x1, y1 = map(float, words[1:5])
                except ValueError:
                    raise DatasheetError(f"{path}: pin {pin[1]} has a garbled RECT: {line.strip()}") from None
                if layer is None:
                    raise DatasheetError(f"{path}: pin {pin[1]} has a RECT under no LAYER")
                shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        if not shapes:
            raise DatasheetError(f"{path}: pin {pin[1]} has no shape")
        pins[pin[1]] = shapes
    return Abstract(path, (float(size[1]), float(size[2])),
                    (float(origin[1]), float(origin[2])) if origin else (0.0, 0.0), pins)


EDGE_TOLERANCE = 0.1    # um: a pin this close to the outline reaches the edge


def pin_place(abstract, shapes):
    """(layers, edge, position) of a pin, measured from the strip's lower-left corner."""
    width, height = abstract.size
    dx, dy = abstract.origin
    boxes = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for _, (x0, y0, x1, y1) in shapes]
    x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    layers = ", ".join(dict.fromkeys(layer for layer, _ in shapes))
    if x0 < -EDGE_TOLERANCE or y0 < -EDGE_TOLERANCE or x1 > width + EDGE_TOLERANCE or y1 > height + EDGE_TOLERANCE:
        raise DatasheetError(f"{abstract.path}: a pin reaches beyond the macro's {width:g} x {height:g} um")
    span = f"{x1 - x0:.2f} x {y1 - y0:.2f} um"
    if y0 <= EDGE_TOLERANCE:
        return layers, "bottom", f"x = {(x0 + x1) / 2:.2f} um", span
    if y1 >= height - EDGE_TOLERANCE:
        return layers, "top", f"x = {(x0 + x1) / 2:.2f} um", span
    if x0 <= EDGE_TOLERANCE:
        return layers, "left", f"y = {(y0 + y1) / 2:.2f} um", span
    if x1 >= width - EDGE_TOLERANCE:
        return layers, "right", f"y = {(y0 + y1) / 2:.2f} um", span
    side = min((x0, "left"), (width - x1, "right"), (y0, "bottom"), (height - y1, "top"))
    return (layers, f"rail {side[0]:.1f} um in from the {side[1]} edge",
            f"x = {x0:.2f} to {x1:.2f} um, y = {y0:.2f} to {y1:.2f} um", span)


def strip_abstract(run, root):
    """The strip's LEF as its run's configuration names it, held to the GDS that the run checked."""
    lef = cell_setting(run.config, STRIP, "lef", [])
    lef = [lef] if isinstance(lef, str) else list(lef)
    if len(lef) != 1:
        raise DatasheetError(f"{run.config.path}: {STRIP} names {len(lef)} LEF files, not one")
    abstract = read_lef(Path(root) / lef[0])
    if sorted(abstract.pins) != sorted(pin for pin, *_ in PINS):
        raise DatasheetError(f"{abstract.path}: pins {', '.join(sorted(abstract.pins))} are not those of the pin table")
    width, height, _ = layout_size(run, STRIP)
    if abs(abstract.size[0] - width) > 0.01 or abs(abstract.size[1] - height) > 0.01:
        raise DatasheetError(f"{abstract.path}: {abstract.size[0]:g} x {abstract.size[1]:g} um, and the GDS that run "
                             f"{run.label} checked is {width:.3f} x {height:.3f} um: rebuild the LEF (make build)")
    return Path(lef[0]), abstract


def pitch_row(run):
    """The strip's width row: its name and its limit, the pitch of a column."""
    rows = [name for name, row in run.config.rows.items() if row["figure"] == f"{STRIP}.width_um" and "max" in row]
    if len(rows) != 1:
        raise DatasheetError(f"{run.config.path}: no single row {STRIP}.width_um with a max, the pitch of a column")
    return rows[0]


def check_pins(root=ROOT):
    """The pin table against the .subckt line of cells/rx_channel.spice."""
    path = Path(root) / "cells" / "rx_channel.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\.subckt\s+rx_channel\s+(.+)$", text, re.M | re.I)
    if not match or match[1].split() != [pin for pin, *_ in PINS]:
        raise DatasheetError(f"{path}: the ports of rx_channel are not those of the pin table")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet of rx_channel from sign-off runs")
    parser.add_argument("runs", nargs="*", default=DEFAULT_RUNS, help="run folders of signoff run")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--images", default=str(ROOT / "doc" / "img"))
    parser.add_argument("--root", default=str(ROOT), help="the project, whose signoff/NAME.toml made each run")
    parser.add_argument("--bench-run", action="append", default=[], metavar="BENCH=FOLDER",
                        help="take a bench's outputs from a `signoff sim` folder whose figures equal the run's")
    args = parser.parse_args(argv)
    try:
        bench_runs = []
        for item in args.bench_run:
            bench, equals, folder = item.partition("=")
            if not equals or not bench or not folder:
                raise DatasheetError(f"--bench-run {item!r} is not BENCH=FOLDER")
            bench_runs.append((bench, folder))
        runs = [open_run(folder, args.root) for folder in args.runs]
        count = write(runs, args.doc, args.images, bench_runs, args.root)
    except (DatasheetError, measure.MeasureError) as error:
        sys.stderr.write(f"datasheet: {error}\n")
        return 1
    print(f"{args.doc}: {count} rows from {', '.join(str(run.folder) for run in runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

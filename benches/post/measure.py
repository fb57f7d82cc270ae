"""Measurements on ngspice results: gains, corners, distortion, loop margin, settling, echoes."""

import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A result that cannot be measured: missing, garbled or out of range."""


# ngspice wrdata files

def read_wrdata(path, minimum_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, imaginary) and comes back
    complex; the scale (time or frequency) is returned under its own name.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no result file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + minimum_rows:
        raise MeasureError(f"{path}: fewer than {minimum_rows} data rows")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    scale = np.real(columns[names[0]])
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale {names[0]} not ascending")
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no vector {name} in the result (has {', '.join(columns)})")
    return columns[name]


# frequency response

def db(x):
    return 20.0 * np.log10(np.abs(x))


def value_at(freq, gain_db, f0):
    """Gain in dB at f0, interpolated on a log frequency axis."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(freq), gain_db))


def _crossing(freq, y, level, index_a, index_b):
    """Log-frequency interpolation of y = level between two adjacent points."""
    fa, fb = math.log10(freq[index_a]), math.log10(freq[index_b])
    ya, yb = y[index_a], y[index_b]
    return 10 ** (fa + (level - ya) * (fb - fa) / (yb - ya))


def band_edges(freq, gain_db):
    """Lower and upper -3 dB points against the peak gain of the sweep."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0
    below = np.nonzero(gain_db[:peak] < level)[0]
    above = np.nonzero(gain_db[peak:] < level)[0]
    if below.size == 0:
        raise MeasureError("no lower -3 dB point inside the sweep")
    if above.size == 0:
        raise MeasureError("no upper -3 dB point inside the sweep")
    low = below[-1]
    high = peak + above[0]
    return (_crossing(freq, gain_db, level, low, low + 1),
            _crossing(freq, gain_db, level, high - 1, high))


def code_steps(gains_db):
    """Steps between successive codes, code k+1 over code k, in dB."""
    gains_db = list(gains_db)
    if len(gains_db) < 2:
        raise MeasureError("fewer than two codes")
    return [b - a for a, b in zip(gains_db, gains_db[1:])]


# loop gain

def return_ratio(z_closed, z_killed):
    """Return ratio from Blackman's formula, Z_closed = Z_killed / (1 + T)."""
    z_closed = np.asarray(z_closed, dtype=complex)
    if np.any(z_closed == 0):
        raise MeasureError("closed-loop impedance is zero")
    return np.asarray(z_killed, dtype=complex) / z_closed - 1.0


def phase_margin(freq, loop):
    """Phase margin in degrees at the first fall of |T| through 1, and that frequency."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = db(loop)
    if magnitude[0] <= 0:
        raise MeasureError("loop gain is not above 1 at the start of the sweep")
    if loop[0].real <= 0:
        raise MeasureError("loop gain at the start of the sweep is not negative feedback")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 1 inside the sweep")
    index = falls[0]
    crossover = _crossing(freq, magnitude, 0.0, index, index + 1)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at = float(np.interp(math.log10(crossover), np.log10(freq), phase))
    return 180.0 + phase_at, crossover


# time domain

def uniform(time, value, start, stop, points):
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def harmonic_distortion(time, value, f0, cycles, harmonics=9, points_per_cycle=256):
    """THD in dB over the last whole cycles of the record, by a DFT at each harmonic."""
    stop = float(time[-1])
    start = stop - cycles / f0
    grid, samples = uniform(time, value, start, stop, cycles * points_per_cycle)
    samples = samples - samples.mean()
    amplitudes = []
    for order in range(1, harmonics + 1):
        basis = np.exp(-2j * math.pi * order * f0 * (grid - start))
        amplitudes.append(2.0 * abs(np.mean(samples * basis)))
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if rest == 0:
        return -math.inf
    return 20.0 * math.log10(rest / amplitudes[0])


def half_peak_to_peak(time, value, start, stop, minimum_points=20):
    """Half the peak-to-peak of value inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < minimum_points:
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few points")
    window = value[inside]
    return 0.5 * float(window.max() - window.min())


def tone_amplitude(time, value, f0, start, cycles, points_per_cycle=256):
    """Amplitude of the f0 component of value over whole cycles from start, by a DFT after a
    straight line through the window is taken out, so that a slow drift does not count (the line
    takes about 1% of the tone itself over five cycles, the same in any two records compared)."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"{cycles} is not a whole number of cycles")
    points = int(cycles * points_per_cycle)
    grid, window = uniform(time, value, start, start + cycles / f0, points)
    window = window - np.polyval(np.polyfit(grid, window, 1), grid)
    phase = 2 * np.pi * f0 * grid
    return float(2 * abs(np.mean(window * np.exp(-1j * phase))))


def largest_magnitude(time, value, start, stop):
    """Largest |value| inside [start, stop], the samples at the window's ends included."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, value)
    return float(max(np.abs(value[inside]).max(initial=0.0), np.abs(ends).max()))


def settle_time(time, value, final, tolerance):
    """First time after which value stays within tolerance of final to the end of the record."""
    time = np.asarray(time, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(value, dtype=float) - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"not within {tolerance:g} of {final:g} at the end of the record")
    return float(time[last + 1])


def _crossings(time, value, threshold):
    """Samples after which value crosses threshold, each with its linearly interpolated time and
    whether it rises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    index = np.nonzero(np.sign(value[:-1]) != np.sign(value[1:]))[0]
    index = index[value[index] != value[index + 1]]
    moments = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return moments, value[index + 1] > value[index]


def edges(time, value, threshold):
    """Times at which value crosses threshold, rising or falling, linearly interpolated."""
    return _crossings(time, value, threshold)[0]


def edge(time, value, threshold, rising, after=None):
    """First crossing of threshold in the given direction, after a time if one is given."""
    for moment, rises in zip(*_crossings(time, value, threshold)):
        if rises == rising and (after is None or moment > after):
            return float(moment)
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {threshold:g}" + ("" if after is None else f" after {after:g} s"))


def code_pins(columns):
    """The three code pins' traces, lowest bit first, and their threshold, half their high
    level; fails where the pins never rise to a logic level."""
    bits = [column(columns, f"v(code{bit})") for bit in range(3)]
    high = float(max(bit.max() for bit in bits))
    if high < 1.0:
        raise MeasureError(f"code pins never rise above {high:.3g} V")
    return bits, 0.5 * high


def code_word(bits, threshold):
    """Code from the bit waveforms, least significant first."""
    word = np.zeros(len(bits[0]), dtype=int)
    for weight, bit in enumerate(bits):
        word += (np.asarray(bit) > threshold).astype(int) << weight
    return word


def code_changes(time, bits, threshold):
    """Times at which the code word changes, with the code taken on."""
    word = code_word(bits, threshold)
    index = np.nonzero(np.diff(word))[0] + 1
    return [(float(time[i]), int(word[i])) for i in index]


def report(name, number):
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {number:.6g}")


# echoes

def code_intervals(time, bits, threshold, minimum_dwell):
    """Start times of codes 1..7 from the code pins, glitches shorter than minimum_dwell dropped."""
    changes = code_changes(time, bits, threshold)
    steady = []
    for index, (start, code) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else float(time[-1])
        if end - start >= minimum_dwell:
            if steady and steady[-1][1] == code:
                continue
            steady.append((start, code))
    codes = [code for _, code in steady]
    if codes != list(range(1, 8)):
        raise MeasureError(f"code pins step through {codes}, not 1 to 7")
    return [start for start, _ in steady]


def echo_amplitudes(time, out, reference, bits, threshold, settle, margin, minimum_dwell=20e-9):
    """Each code's echo amplitude at the output and at the open-circuit reference.

    The window of code k opens settle after its code step and closes margin before the
    next one; code 0's step lies one mean step period before code 1's. Amplitude is half
    the peak-to-peak inside the window, so a DC step that settled before the window
    does not count.
    """
    starts = code_intervals(time, bits, threshold, minimum_dwell)
    period = (starts[-1] - starts[0]) / (len(starts) - 1)
    starts = [starts[0] - period] + starts + [starts[-1] + period]
    result = []
    for code in range(8):
        open_at = starts[code] + settle
        close_at = starts[code + 1] - margin
        result.append((half_peak_to_peak(time, out, open_at, close_at),
                       half_peak_to_peak(time, reference, open_at, close_at)))
    return result, starts


def baseline(time, value, start, stop):
    """Median of value inside [start, stop]: the quiet level before an echo."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"baseline window {start:g} to {stop:g} s holds too few points")
    return float(np.median(np.asarray(value)[inside]))


def step_glitch(time, value, step, window, quiet):
    """Largest excursion of value outside its levels before and after a step at time step.

    The level before is the median over quiet up to the step, the level after the median over
    quiet from window after it; the excursion is taken inside [step, step + window] beyond the
    band between the two levels, so a step that settles inside the window does not count.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if step - quiet < time[0] or step + window + quiet > time[-1]:
        raise MeasureError(f"step at {step:g} s too close to the ends of the record")
    before = baseline(time, value, step - quiet, step)
    after = baseline(time, value, step + window, step + window + quiet)
    inside = (time >= step) & (time <= step + window)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"glitch window at {step:g} s holds too few points")
    window_values = value[inside]
    high = float(window_values.max()) - max(before, after)
    low = min(before, after) - float(window_values.min())
    return max(high, low, 0.0)


def run(main):
    """Run a post script's main on $SIGNOFF_DIR (or the current folder); fail on any error,
    and on a deck whose log shows a failed operating point."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck_log(folder)
        main(folder)
    except MeasureError as error:
        sys.stderr.write(f"measure: {error}\n")
        sys.exit(1)


# operating region

def saturation_margins(columns, start):
    """Least |vds| - |vdsat| of each device from start to the end of the record.

    Devices are found as pairs of vectors DEVICE[vds] and DEVICE[vdsat].
    """
    time = np.asarray(column(columns, "time"))
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"nothing recorded after {start:g} s")
    margins = {}
    for name in columns:
        if not name.endswith("[vds]"):
            continue
        device = name[:-len("[vds]")]
        vdsat = column(columns, device + "[vdsat]")
        margin = np.abs(columns[name][inside]) - np.abs(vdsat[inside])
        margins[device] = float(margin.min())
    if not margins:
        raise MeasureError("no [vds] and [vdsat] vectors in the result")
    return margins


VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def values_records(path):
    """Records of a sign-off run's spec/values.csv: (origin, row, where, value text, unit,
    netlist), each field stripped, with the header and the field count checked; blank lines are
    passed over. Whether a record makes sense is the caller's to judge."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.reader(handle, strict=True)
        try:
            header = next(reader, None)
            if header != VALUES_COLUMNS:
                raise MeasureError(f"{path}:1: header {header}, expected {','.join(VALUES_COLUMNS)}")
            for record in reader:
                origin = f"{path}:{reader.line_num}"
                if not record:
                    continue
                if len(record) != len(VALUES_COLUMNS):
                    raise MeasureError(f"{origin}: {len(record)} fields, expected {len(VALUES_COLUMNS)}")
                yield (origin, *(item.strip() for item in record))
        except csv.Error as error:
            raise MeasureError(f"{path}:{reader.line_num}: {error}") from None


def config_files(path, root):
    """Each file of a sign-off configuration, the files it includes (paths from root) first:
    (file, its TOML data, whether it was included)."""

    def visit(file, included):
        try:
            with open(file, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise MeasureError(f"cannot read configuration {file}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{file}: {error}") from None
        names = data.get("include", [])
        for name in [names] if isinstance(names, str) else names:
            yield from visit(Path(root) / name, True)
        yield file, data, included

    yield from visit(Path(path), False)


# ngspice logs

TRANSIENT_OP = "transient op started"


def true_operating_point(lines, source):
    """Fail where ngspice gave up on the operating point (gmin and source stepping) and took
    its transient one instead: every figure of that run would come from a false point."""
    for line in lines:
        if TRANSIENT_OP in line.lower():
            raise MeasureError(f"{source}: the operating point failed and ngspice fell back to its "
                               "transient one, so the run's figures are a false point's")


def deck_log(folder, name="run.log"):
    """The lines of a deck's log, which signoff writes beside the deck; fails where it is missing
    or shows a failed operating point."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"no ngspice log {path}")
    with open(path, errors="replace") as log:
        lines = log.read().splitlines()
    true_operating_point(lines, path)
    return lines


# commands

def environment(name):
    """A variable that signoff sets for a command bench; fails where it is unset or empty."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def ngspice(folder, deck_name):
    """Run ngspice in batch on folder/deck_name, its log beside it as NAME.log; the log's lines.
    Fails on a non-zero exit, or on a log line that starts with 'error' or holds 'fatal'."""
    name = os.path.splitext(deck_name)[0]
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        lines = [line.strip() for line in log]
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck_name}, see {name}.log")
    errors = [line for line in lines if line.lower().startswith("error") or "fatal" in line.lower()]
    if errors:
        raise MeasureError(f"ngspice on {deck_name}: {errors[0]}")
    true_operating_point(lines, f"{name}.log")
    return lines


def command(name, main):
    """Run a command's main(); a measurement or file error fails it with one line on stderr."""
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.stderr.write(f"{name}: {error}\n")
        sys.exit(1)

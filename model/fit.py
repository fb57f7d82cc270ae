"""Parameters of the channel's Verilog-A model (model/rx_channel.va) from block runs at one corner."""

import math
import re

import numpy as np

import measure

F0 = 7.58e6
CODES = 8

# parameters in the order the model card lists them
NAMES = ["c_in", "c_f", "f_lna_low", "f_lna_high",
         *[f"g_code{code}" for code in range(CODES)], "f_tgc",
         "g_buf", "v_mid", "v_sw", "n_clip", "r_out", "e_n", "f_corner"]

# the clipping knee: n_clip within these bounds, fitted out to X_FIT on the limiter's argument
# x = g_buf (v_in - v_ref) / v_sw, from a sweep that reaches at least X_REACH
N_CLIP_BOUNDS = (1.0, 8.0)
X_FIT = 2.0
X_REACH = 1.5
FIT_POINTS = 20
FIT_RMS = 0.05


def _response(freq, *curves):
    """Frequencies and curves as arrays of one length, ascending and finite."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise measure.MeasureError("fewer than two frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise measure.MeasureError("frequencies not positive and ascending")
    arrays = []
    for curve in curves:
        curve = np.asarray(curve, dtype=complex)
        if curve.shape != freq.shape:
            raise measure.MeasureError("a response and its frequencies differ in length")
        if not np.all(np.isfinite(curve)) or np.any(curve == 0):
            raise measure.MeasureError("a response holds a zero or a non-finite value")
        arrays.append(curve)
    return freq, arrays


def _at(freq, values, f0):
    """A real quantity at f0, interpolated on a log frequency axis."""
    if not freq[0] <= f0 <= freq[-1]:
        raise measure.MeasureError(f"{f0:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(freq), values))


def single_pole(freq, gain_db):
    """Pole of a first-order low-pass from its -3 dB point against the sweep's first gain.

    3.0 dB down is a power ratio of 10^0.3, not 2, so the pole lies 0.24% above that point.
    """
    return upper_edge(freq, gain_db, gain_db[0]) / math.sqrt(10 ** 0.3 - 1)


def upper_edge(freq, gain_db, reference_db):
    """First frequency at which the gain falls 3 dB below reference_db, log-interpolated."""
    level = reference_db - 3.0
    below = np.nonzero(np.asarray(gain_db) < level)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("no upper -3 dB point inside the sweep")
    index = below[0]
    fa, fb = math.log10(freq[index - 1]), math.log10(freq[index])
    ya, yb = gain_db[index - 1], gain_db[index]
    return 10 ** (fa + (level - ya) * (fb - fa) / (yb - ya))


# lna

def band_shape(freq, f_low, f_high):
    """(s/w_low) / (1 + s/w_low) / (1 + s/w_high) at the frequencies given."""
    s = 1j * np.asarray(freq, dtype=float)
    return (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def edges_about(freq, gain_db, f0):
    """Frequencies below and above f0 at which the gain falls 3 dB under its value at f0."""
    gain_db = np.asarray(gain_db, dtype=float)
    level = measure.value_at(freq, gain_db, f0) - 3.0
    split = int(np.searchsorted(freq, f0))
    below = np.nonzero(gain_db[:split] < level)[0]
    above = np.nonzero(gain_db[split:] < level)[0]
    if below.size == 0:
        raise measure.MeasureError("no lower -3 dB point inside the sweep")
    if above.size == 0:
        raise measure.MeasureError("no upper -3 dB point inside the sweep")
    low, high = below[-1], split + above[0]
    if low + 1 >= split or high - 1 < split:
        raise measure.MeasureError(f"a -3 dB point lies within one step of {f0:g} Hz")

    def crossing(a, b):
        fa, fb = math.log10(freq[a]), math.log10(freq[b])
        return 10 ** (fa + (level - gain_db[a]) * (fb - fa) / (gain_db[b] - gain_db[a]))

    return crossing(low, low + 1), crossing(high - 1, high)


def shape_edges(f_low, f_high, f0):
    """Frequencies at which band_shape falls 3 dB under its value at f0.

    With u = f^2, 1/|shape|^2 = (1 + f_low^2/u)(1 + u/f_high^2), so the edges are the roots
    of u^2/f_high^2 + (1 + f_low^2/f_high^2 - K) u + f_low^2 = 0, K being 10^0.3 over |shape(f0)|^2;
    their product is (f_low f_high)^2.
    """
    a, b = f_low ** 2, f_high ** 2
    level = 10 ** 0.3 * (1 + a / f0 ** 2) * (1 + f0 ** 2 / b)
    linear = 1 + a / b - level
    upper = (-linear + math.sqrt(linear * linear - 4 * a / b)) * b / 2
    return math.sqrt(a * b / upper), math.sqrt(upper)


def band_poles(edge_low, edge_high, f0=F0, iterations=200):
    """Corners f_low, f_high of band_shape whose -3 dB points, against its value at f0, are the given ones."""
    if not 0 < edge_low < f0 < edge_high:
        raise measure.MeasureError(f"-3 dB points {edge_low:g} and {edge_high:g} Hz do not enclose {f0:g} Hz")
    f_low, f_high = edge_low, edge_high
    for _ in range(iterations):
        if not f_low < f0 < f_high:
            break
        low, high = shape_edges(f_low, f_high, f0)
        f_low *= edge_low / low
        f_high *= edge_high / high
        if abs(low / edge_low - 1) < 1e-10 and abs(high / edge_high - 1) < 1e-10:
            return f_low, f_high
    raise measure.MeasureError(f"no band-pass with -3 dB points at {edge_low:g} and {edge_high:g} Hz")


def lna(freq, gain, admittance, c0, f0=F0):
    """c_in, c_f, f_lna_low, f_lna_high from the lna driven through C0.

    gain is v(lna_out) over the source behind C0; admittance is the current that source
    delivers over its voltage. The corners come from the -3 dB points against the gain at
    f0, not against the peak: the lna peaks a few tenths of a dB above f0, which the model
    cannot follow. The reactance at f0 gives C0 in series with c_in; a series resistance,
    such as the virtual ground's, leaves it unchanged.
    """
    freq, (gain, admittance) = _response(freq, gain, admittance)
    if not c0 > 0:
        raise measure.MeasureError("C0 is not positive")
    f_low, f_high = band_poles(*edges_about(freq, measure.db(gain), f0), f0)

    reactance = np.imag(1 / admittance)
    near = slice(max(np.searchsorted(freq, f0) - 1, 0), np.searchsorted(freq, f0) + 1)
    if np.any(reactance[near] >= 0):
        raise measure.MeasureError(f"the input impedance is not capacitive at {f0:g} Hz")
    series = _at(freq, -1 / (2 * math.pi * freq * np.minimum(reactance, -1e-300)), f0)
    if not 0 < series < c0:
        raise measure.MeasureError(f"C0 in series with c_in reads {series:g} F against C0 of {c0:g} F")
    c_in = 1 / (1 / series - 1 / c0)

    magnitude = 10 ** (measure.value_at(freq, measure.db(gain), f0) / 20)
    c_f = series * abs(band_shape(f0, f_low, f_high)) / magnitude
    return {"c_in": c_in, "c_f": c_f, "f_lna_low": f_low, "f_lna_high": f_high}


# tgc

def tgc(freq, gains, f0=F0):
    """g_code0..g_code7 and f_tgc from the tgc's gain at every code; the pole from code 7."""
    if len(gains) != CODES:
        raise measure.MeasureError(f"{len(gains)} codes of the tgc, not {CODES}")
    freq, gains = _response(freq, *gains)
    f_tgc = single_pole(freq, measure.db(gains[-1]))
    pole = abs(1 + 1j * f0 / f_tgc)
    result = {f"g_code{code}": 10 ** (measure.value_at(freq, measure.db(gain), f0) / 20) * pole
              for code, gain in enumerate(gains)}
    result["f_tgc"] = f_tgc
    return result


# buffer

def limiter(x, n):
    """x / (1 + x^(2n))^(1/(2n)): slope 1 at 0, tending to +/-1, its knee sharper as n grows."""
    x = np.asarray(x, dtype=float)
    return x / (1 + (x * x) ** n) ** (0.5 / n)


def _least(cost, low, high, tolerance=1e-9):
    """The argument of cost's least value on [low, high]: a grid, then golden sections."""
    grid = np.linspace(low, high, 141)
    index = int(np.argmin([cost(value) for value in grid]))
    a, b = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    while b - a > tolerance:
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if cost(c) < cost(d):
            b = d
        else:
            a = c
    return (a + b) / 2


def clip_sharpness(v_in, v_out, v_ref, g_buf, v_mid, v_sw, bounds=N_CLIP_BOUNDS):
    """n_clip of v_mid + v_sw limiter(x, n_clip), x = g_buf (v_in - v_ref) / v_sw, and its rms error in V.

    A least-squares fit against the DC sweep on each side whose end lies within 5% of v_sw
    from v_mid, out to |x| = X_FIT. A side whose output runs further is linear over the
    model's swing and holds no knee, so it is left out. Each side fitted must reach
    |x| = X_REACH and the fit must follow the sweep within FIT_RMS of v_sw rms.
    """
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.shape != v_out.shape or not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise measure.MeasureError("the buffer's sweep is missing or garbled")
    if not (g_buf > 0 and v_sw > 0 and math.isfinite(v_mid)):
        raise measure.MeasureError("no buffer gain, level or swing to fit the knee against")
    x = g_buf * (v_in - v_ref) / v_sw
    y = (v_out - v_mid) / v_sw
    window = np.zeros(x.shape, dtype=bool)
    for side in (-1, 1):
        half = side * x >= 0
        if not np.any(half) or (side * y[half]).max() > 1.05:
            continue
        if (side * x[half]).max() < X_REACH:
            raise measure.MeasureError(f"the buffer's sweep stops short of its knee, x = {side * X_REACH:g}")
        window |= half & (side * x <= X_FIT)
    if np.count_nonzero(window) < FIT_POINTS:
        raise measure.MeasureError(f"fewer than {FIT_POINTS} points of the buffer's sweep about its knee")
    x, y = x[window], y[window]
    n_clip = _least(lambda n: float(np.sum((limiter(x, n) - y) ** 2)), *bounds)
    rms = float(np.sqrt(np.mean((limiter(x, n_clip) - y) ** 2)))
    if not rms <= FIT_RMS:
        raise measure.MeasureError(f"the limiter follows the buffer's sweep only within {rms:.3g} of v_sw rms")
    return float(n_clip), rms * v_sw


def buffer(freq, gain, v_in, v_out, v_ref, c_load, f0=F0):
    """g_buf, r_out, v_mid, v_sw, n_clip from the buffer into its load c_load; clip_rms, the knee's fit error.

    The output pole r_out c_load is the buffer's upper corner. v_mid is the output with
    the input at v_ref; v_sw is the distance from v_mid to the nearer end of the output's
    range, the input swept over the supply; n_clip is the knee that clip_sharpness fits there.
    """
    freq, (gain,) = _response(freq, gain)
    gain_db = measure.db(gain)
    f_buf = single_pole(freq, gain_db)
    g_buf = 10 ** (measure.value_at(freq, gain_db, f0) / 20) * abs(1 + 1j * f0 / f_buf)
    r_out = 1 / (2 * math.pi * f_buf * c_load)

    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.shape != v_out.shape or v_in.size < 3 or not np.all(np.isfinite(v_out)):
        raise measure.MeasureError("the buffer's sweep is missing or garbled")
    if np.any(np.diff(v_in) <= 0) or not v_in[0] < v_ref < v_in[-1]:
        raise measure.MeasureError(f"the buffer's sweep does not run through {v_ref:g} V")
    v_mid = float(np.interp(v_ref, v_in, v_out))
    swing = min(v_mid - v_out.min(), v_out.max() - v_mid)
    if not swing > 0:
        raise measure.MeasureError("the buffer's output has no range about its level")
    n_clip, clip_rms = clip_sharpness(v_in, v_out, v_ref, g_buf, v_mid, swing)
    return {"g_buf": g_buf, "r_out": r_out, "v_mid": v_mid, "v_sw": swing, "n_clip": n_clip,
            "clip_rms": clip_rms}


# noise

def noise(freq, density, density_f0, f0=F0, band=None):
    """e_n and f_corner of e_n^2 (1 + f_corner/f), through density_f0 at f0.

    The corner is a least-squares fit of the density over band, the echo's band f0/2 to
    2 f0 unless given. Below it the feedback and bias resistors' noise rises faster than
    1/f, which a wider band would read as a higher corner.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise measure.MeasureError("the noise density is missing or garbled")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("the noise density holds a zero or a non-finite value")
    if not (math.isfinite(density_f0) and density_f0 > 0):
        raise measure.MeasureError("no noise density at f0")
    lowest, highest = (f0 / 2, 2 * f0) if band is None else band
    inside = (freq >= lowest) & (freq <= highest)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than three noise points from {lowest:g} to {highest:g} Hz")

    # y = density^2 / density_f0^2 = (1 + c/f) / (1 + c/f0), so c (y/f0 - 1/f) = 1 - y
    y = (density[inside] / density_f0) ** 2
    x = y / f0 - 1 / freq[inside]
    corner = max(float(np.dot(x, 1 - y) / np.dot(x, x)), 0.0)
    e_n = density_f0 / math.sqrt(1 + corner / f0)
    return {"e_n": e_n, "f_corner": corner}


# model card

def model_card(name, parameters):
    """The .model line of rx_channel with its parameters."""
    missing = [key for key in NAMES if key not in parameters]
    if missing:
        raise measure.MeasureError(f"no value for {', '.join(missing)}")
    for key in NAMES:
        if not math.isfinite(parameters[key]):
            raise measure.MeasureError(f"{key} is not finite")
    lines = [f".model {name} rx_channel"]
    lines += [f"+ {key}={parameters[key]:.8g}" for key in NAMES]
    return "\n".join(lines) + "\n"


def read_model_card(text):
    """Parameters of a .model card written by model_card."""
    values = dict(re.findall(r"^\+\s*(\w+)=(\S+)$", text, flags=re.MULTILINE))
    missing = [key for key in NAMES if key not in values]
    if missing:
        raise measure.MeasureError(f"model card without {', '.join(missing)}")
    try:
        return {key: float(values[key]) for key in NAMES}
    except ValueError as error:
        raise measure.MeasureError(f"model card: unparsed value ({error})") from None


def pmut_c0(text):
    """C0 of the PMUT model from its subcircuit, in F."""
    match = re.search(r"^C0\s+\S+\s+\S+\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)p\s*$", text, flags=re.MULTILINE)
    if not match:
        raise measure.MeasureError("no C0 in the PMUT model")
    return float(match.group(1)) * 1e-12

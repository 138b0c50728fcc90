# ----------------------------------------------------------------------
# waves.py   Figures from the benches' transient records
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

WINDOW_START     = 150e-9
WINDOW_STOP      = 200e-9
STRESS_SPAN      = 50e-9
MIN_CYCLES       = 20
SETTLED_FRACTION = 0.9
LOCK_TOLERANCE   = 1e-4
PERIOD_SPREAD    = 0.25
HARMONICS        = 5
MIN_SIDE_CURRENT = 1e-6

QVCO_COLUMNS = (
    "time",
    "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)",
    "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)",
    "v(vtune)", "v(vdd_src)", "i(vdd)", "v(en)",
    "v(xdut.xcore.xsi.tail)", "v(xdut.xcore.xsq.tail)",
    "v(xdut.xcore.xpiq.s1)", "v(xdut.xcore.xpiq.s2)",
    "v(xdut.xcore.xpqi.s1)", "v(xdut.xcore.xpqi.s2)",
    "v(xdut.xcore.xpiq.sd0)", "v(xdut.xcore.xpqi.sd0)",
    "v(xdut.vb)", "v(xdut.vbc)",
    "v(xdut.xcore.xpiq.sd1)", "v(xdut.xcore.xpiq.sd2)",
    "v(xdut.xcore.xpqi.sd1)", "v(xdut.xcore.xpqi.sd2)",
    "v(xdut.xcore.xpiq.gp)", "v(xdut.xcore.xpiq.gn)",
    "v(xdut.xcore.xpqi.gp)", "v(xdut.xcore.xpqi.gn)",
    "v(xdut.xcore.xpiq.tg1)", "v(xdut.xcore.xpiq.tg2)",
    "v(xdut.xcore.xpqi.tg1)", "v(xdut.xcore.xpqi.tg2)",
)

# drain, gate and source of each cross-coupled and shifter device
STRESSED_DEVICES = (
    ("v(xdut.ip)", "v(xdut.in)", "v(xdut.xcore.xsi.tail)"),
    ("v(xdut.in)", "v(xdut.ip)", "v(xdut.xcore.xsi.tail)"),
    ("v(xdut.qp)", "v(xdut.qn)", "v(xdut.xcore.xsq.tail)"),
    ("v(xdut.qn)", "v(xdut.qp)", "v(xdut.xcore.xsq.tail)"),
    ("v(xdut.qp)", "v(xdut.xcore.xpiq.gp)", "v(xdut.xcore.xpiq.s1)"),
    ("v(xdut.qn)", "v(xdut.xcore.xpiq.gn)", "v(xdut.xcore.xpiq.s2)"),
    ("v(xdut.in)", "v(xdut.xcore.xpqi.gp)", "v(xdut.xcore.xpqi.s1)"),
    ("v(xdut.ip)", "v(xdut.xcore.xpqi.gn)", "v(xdut.xcore.xpqi.s2)"),
    # direct-path unit 0, off at mid code with its source floating
    ("v(xdut.qn)", "v(xdut.xcore.xpiq.gp)", "v(xdut.xcore.xpiq.sd0)"),
    ("v(xdut.qp)", "v(xdut.xcore.xpiq.gn)", "v(xdut.xcore.xpiq.sd0)"),
    ("v(xdut.ip)", "v(xdut.xcore.xpqi.gp)", "v(xdut.xcore.xpqi.sd0)"),
    ("v(xdut.in)", "v(xdut.xcore.xpqi.gn)", "v(xdut.xcore.xpqi.sd0)"),
)


class WaveformError(Exception):
    pass


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def _first_bad_line(lines, width):
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {number} has {len(fields)} fields, the header has {width}"
        try:
            values = [float(field) for field in fields]
        except ValueError:
            return f"line {number} is not numeric"
        if not all(math.isfinite(value) for value in values):
            return f"line {number} holds a value that is not finite"
    return "unreadable rows"


def load_record(path, columns=(), until=None, axis="time"):
    """Read a wrdata record (wr_singlescale, wr_vecnames) into named columns."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the record ({error.strerror or error})") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise WaveformError(f"{path}: the record is empty")
    names = lines[0].split()
    if names[0] != axis:
        raise WaveformError(f"{path}: the first column is '{names[0]}', not '{axis}'")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    # Parse fast, and rescan line by line only to name the bad line.
    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise WaveformError(f"{path}: the record has fewer than two rows")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError:
        raise WaveformError(f"{path}: {_first_bad_line(lines[1:], len(names))}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: {_first_bad_line(lines[1:], len(names))}")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise WaveformError(f"{path}: {axis} does not increase at line {row}")
    if until is not None and time[-1] < until * (1 - 1e-9):
        raise WaveformError(
            f"{path}: the record ends at {time[-1] * 1e9:.3f} ns, before {until * 1e9:.3f} ns")

    return {name: data[:, index] for index, name in enumerate(names)}


def window(time, signal, start, stop):
    """Samples in [start, stop], with both ends interpolated onto the edges."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], signal[inside], [edges[1]])))


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def time_average(time, signal, start, stop):
    """Mean over [start, stop], weighted by time on an uneven grid."""
    t, x = window(time, signal, start, stop)
    return float(np.sum(trapezoid_weights(t) * x) / (stop - start))


# ----------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------

def rising_crossings(time, signal, start=-np.inf, stop=np.inf):
    """Interpolated times at which the signal rises through zero."""
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    t0, t1 = time[index], time[index + 1]
    x0, x1 = signal[index], signal[index + 1]
    crossings = t0 - x0 * (t1 - t0) / (x1 - x0)
    return crossings[(crossings >= start) & (crossings <= stop)]


def edge_time(time, signal, level):
    """First time the signal rises through level (a number or a column)."""
    crossings = rising_crossings(time, signal - level)
    if not crossings.size:
        raise WaveformError("the signal never rises through its level")
    return float(crossings[0])


def frequency(time, signal, start, stop):
    """Frequency from the slope of rising zero crossings against their index."""
    crossings = rising_crossings(time, signal, start, stop)
    cycles = len(crossings) - 1
    if cycles < MIN_CYCLES:
        raise WaveformError(
            f"{max(cycles, 0)} cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
            f"at least {MIN_CYCLES} are needed")

    # Refuse crossings from noise or a second tone before fitting a line through them.
    periods = np.diff(crossings)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > PERIOD_SPREAD * typical):
        raise WaveformError(
            f"irregular zero crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    slope = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    return float(1 / slope)


# ----------------------------------------------------------------------
# Sine fit, phase and amplitude
# ----------------------------------------------------------------------

def phasor(time, signal, hertz, start, stop):
    """Fundamental phasor A exp(j phi) of A cos(w t + phi), t from start."""
    cycles = math.floor((stop - start) * hertz)
    if cycles < MIN_CYCLES:
        raise WaveformError(f"{cycles} cycles in the fit, at least {MIN_CYCLES} are needed")
    t, x = window(time, signal, start, start + cycles / hertz)

    # Fit the low harmonics too and weight by time, so neither distortion nor
    # the dense parts of an uneven grid pull the fundamental.
    root = np.sqrt(trapezoid_weights(t))
    angle = 2 * np.pi * hertz * (t - start)
    basis = [np.ones_like(t)]
    for order in range(1, HARMONICS + 1):
        basis += [np.cos(order * angle), np.sin(order * angle)]
    basis = np.column_stack(basis)
    solution = np.linalg.lstsq(basis * root[:, None], x * root, rcond=None)[0]
    return complex(solution[1], -solution[2])


def amplitude(time, signal, start, stop, hertz=None):
    """Peak of the fundamental, at the signal's own frequency unless given."""
    # Fundamental peak, because harmonics and a grid that misses the crest do not bias it.
    if hertz is None:
        hertz = frequency(time, signal, start, stop)
    return abs(phasor(time, signal, hertz, start, stop))


def phase_lead_deg(time, lead, lag, start, stop):
    """Phase by which lead leads lag, in degrees within (-180, 180]."""
    lead_hertz = frequency(time, lead, start, stop)
    lag_hertz = frequency(time, lag, start, stop)
    if abs(lag_hertz - lead_hertz) > LOCK_TOLERANCE * lead_hertz:
        raise WaveformError(
            f"the two signals are not locked ({lead_hertz / 1e9:.6f} and {lag_hertz / 1e9:.6f} GHz)")

    ratio = phasor(time, lead, lead_hertz, start, stop) / phasor(time, lag, lead_hertz, start, stop)
    degrees = math.degrees(np.angle(ratio))
    return degrees + 360 if degrees <= -180 else degrees


# ----------------------------------------------------------------------
# Envelope and settling
# ----------------------------------------------------------------------

def crest(time, signal, index):
    """Vertex of the parabola through a sample and its two neighbours."""
    if index == 0 or index == len(signal) - 1:
        return time[index], signal[index]
    before = time[index - 1] - time[index]
    after = time[index + 1] - time[index]
    x0, x1, x2 = signal[index - 1:index + 2]
    left = (x1 - x0) / -before
    right = (x2 - x1) / after
    curvature = (right - left) / (after - before)
    if curvature >= 0:
        return time[index], x1
    slope = (left * after - right * before) / (after - before)
    offset = -slope / (2 * curvature)
    return time[index] + offset, x1 + slope * offset / 2


def envelope(time, signal):
    """Peak of every whole cycle between rising zero crossings, and its time."""
    # Refine each crest with a parabola, because a coarse grid can miss the crest by a percent.
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    times = np.empty(max(len(index) - 1, 0))
    peaks = np.empty_like(times)
    for cycle, (first, last) in enumerate(zip(index[:-1], index[1:])):
        top = first + int(np.argmax(signal[first:last]))
        times[cycle], peaks[cycle] = crest(time, signal, top)
    return times, peaks


def settling_time(time, signal, start, stop, fraction=SETTLED_FRACTION):
    """First time the envelope reaches fraction of its mean over [start, stop]."""
    times, peaks = envelope(time, signal)
    steady = (times >= start) & (times <= stop)
    if np.count_nonzero(steady) < MIN_CYCLES:
        raise WaveformError(
            f"fewer than {MIN_CYCLES} cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    level = fraction * peaks[steady].mean()

    reached = int(np.flatnonzero(peaks >= level)[0])
    if reached == 0:
        raise WaveformError("the envelope is already settled at its first cycle")

    # Interpolate across the level
    t0, t1 = times[reached - 1], times[reached]
    p0, p1 = peaks[reached - 1], peaks[reached]
    return float(t0 + (level - p0) * (t1 - t0) / (p1 - p0))


# ----------------------------------------------------------------------
# Shifter linearity
# ----------------------------------------------------------------------

def peak_ratio(time, current, hertz, start, stop, name="the current"):
    """Fundamental peak of a drain current over its own mean, over whole cycles."""
    cycles = math.floor((stop - start) * hertz)
    mean = time_average(time, current, start, start + cycles / hertz)
    if mean < MIN_SIDE_CURRENT:
        raise WaveformError(f"{name} averages {mean * 1e6:.4g} uA, so it has no peak ratio")
    return abs(phasor(time, current, hertz, start, stop)) / mean


# ----------------------------------------------------------------------
# qvco bench
# ----------------------------------------------------------------------

def qvco_figures(record, start=WINDOW_START, stop=WINDOW_STOP):
    """Figures of the qvco bench, in print order, from a loaded record."""
    time = record["time"]
    tank_i = record["v(xdut.ip)"] - record["v(xdut.in)"]
    tank_q = record["v(xdut.qp)"] - record["v(xdut.qn)"]
    out_i = record["v(out_ip)"] - record["v(out_in)"]
    out_q = record["v(out_qp)"] - record["v(out_qn)"]
    supply = record["v(vdd_src)"]
    middle = (start + stop) / 2

    # Frequency and drift
    hertz = frequency(time, tank_i, start, stop)
    first_hertz = frequency(time, tank_i, start, middle)
    second_hertz = frequency(time, tank_i, middle, stop)

    # Quadrature at the outputs
    iq_phase = phase_lead_deg(time, out_i, out_q, start, stop)
    out_hertz = frequency(time, out_i, start, stop)
    imbalance = 20 * math.log10(amplitude(time, out_i, start, stop, out_hertz)
                                / amplitude(time, out_q, start, stop, out_hertz))

    # Tank swing
    swing_i = amplitude(time, tank_i, start, stop, hertz)
    swing_q = amplitude(time, tank_q, start, stop, hertz)

    # Start-up from the enable edge
    try:
        enabled = edge_time(time, record["v(en)"], supply / 2)
    except WaveformError:
        raise WaveformError("EN never crosses half the supply") from None
    settled = max(settling_time(time, tank_i, start, stop),
                  settling_time(time, tank_q, start, stop))

    # Supply power
    power = -time_average(time, supply * record["i(vdd)"], start, stop)

    # Varactor stress
    stressed = (time >= stop - STRESS_SPAN) & (time <= stop)
    nodes = ("v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)")
    gate = np.stack([record[name][stressed] for name in nodes])
    stress = float(np.max(gate - record["v(vtune)"][stressed]))

    # Pair stress, magnitudes because either terminal can be the higher one
    terminal = {name: record[name][stressed] for device in STRESSED_DEVICES for name in device}
    vds = max(np.max(np.abs(terminal[d] - terminal[s])) for d, g, s in STRESSED_DEVICES)
    vgs = max(np.max(np.abs(terminal[g] - terminal[s])) for d, g, s in STRESSED_DEVICES)
    vgd = max(np.max(np.abs(terminal[g] - terminal[d])) for d, g, s in STRESSED_DEVICES)

    return {
        "f_ghz":          hertz / 1e9,
        "f_first_ghz":    first_hertz / 1e9,
        "f_second_ghz":   second_hertz / 1e9,
        "f_drift_pct":    (second_hertz / first_hertz - 1) * 100,
        "iq_phase_deg":   iq_phase,
        "iq_err_deg":     iq_phase - 90,
        "amp_imb_db":     imbalance,
        "swing_mv":       min(swing_i, swing_q) * 1e3,
        "swing_i_mv":     swing_i * 1e3,
        "swing_q_mv":     swing_q * 1e3,
        "t90_ns":         (settled - enabled) * 1e9,
        "power_mw":       power * 1e3,
        "var_vgs_max_v":  stress,
        "vds_max_v":      float(vds),
        "vgs_max_v":      float(vgs),
        "vgd_max_v":      float(vgd),
        "device_v_max_v": float(max(vds, vgs, vgd)),
    }


# ----------------------------------------------------------------------
# Short runs: core bench and tuning steps
# ----------------------------------------------------------------------

SHORT_START   = 90e-9
SHORT_STOP    = 120e-9
SHORT_COLUMNS = ("time", "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)",
                 "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(vtune)")


def short_figures(record, start=SHORT_START, stop=SHORT_STOP):
    """VTUNE, frequency, I/Q phase at the outputs and the smaller tank swing."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    tank_i = record["v(xdut.ip)"] - record["v(xdut.in)"]
    tank_q = record["v(xdut.qp)"] - record["v(xdut.qn)"]
    out_i = record["v(out_ip)"] - record["v(out_in)"]
    out_q = record["v(out_qp)"] - record["v(out_qn)"]
    hertz = frequency(time, tank_i, start, stop)
    swing_i = amplitude(time, tank_i, start, stop, hertz)
    swing_q = amplitude(time, tank_q, start, stop, hertz)
    return {
        "vtune_v":      float(np.mean(record["v(vtune)"][inside])),
        "f_ghz":        hertz / 1e9,
        "iq_phase_deg": phase_lead_deg(time, out_i, out_q, start, stop),
        "swing_mv":     min(swing_i, swing_q) * 1e3,
        "swing_i_mv":   swing_i * 1e3,
        "swing_q_mv":   swing_q * 1e3,
    }


# ----------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------

def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6f}")

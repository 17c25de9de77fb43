import math
import warnings
from pathlib import Path
from typing import NamedTuple

import numpy as np

MIN_SAMPLES_PER_PERIOD = 10
TIME_TOLERANCE = 1e-14  # s, wrdata prints time to nine significant digits


class MeasureError(ValueError):
    pass


# WAVE FILES

def read_wave(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wave file")

    with path.open() as handle:
        names = handle.readline().split()
    if not names:
        raise MeasureError(f"{path}: empty file, no header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")
    wanted = ["time"] + [name for name in columns if name != "time"]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)} (header has {', '.join(names)})")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            rows = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.shape[0] < 2:
        raise MeasureError(f"{path}: {rows.shape[0]} data row(s), a waveform needs at least 2")
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} values per row but {len(names)} names in header")
    if not np.all(np.isfinite(rows)):
        line = 2 + int(np.flatnonzero(~np.all(np.isfinite(rows), axis=1))[0])
        raise MeasureError(f"{path}:{line}: value is not a finite number")

    wave = {name: rows[:, names.index(name)] for name in wanted}
    steps = np.diff(wave["time"])
    if np.any(steps <= 0):
        line = 3 + int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{path}:{line}: time does not increase")
    return wave


# WINDOWS

def whole_periods(periods):
    count = round(periods)
    if count < 1 or abs(periods - count) > 1e-6:
        raise MeasureError(f"a tone window must span a whole number of periods, got {periods}")
    return count


def _window(t, v, t0, t1):
    """Samples of the piecewise-linear waveform on [t0, t1], end points interpolated."""
    first, last = t[0] - TIME_TOLERANCE, t[-1] + TIME_TOLERANCE
    if not (first <= t0 <= last and first <= t1 <= last):
        raise MeasureError(f"window {t0:.6g} s to {t1:.6g} s is outside the record "
                           f"{t[0]:.6g} s to {t[-1]:.6g} s")
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:.6g} s to {t1:.6g} s")
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])
    inside = slice(np.searchsorted(t, t0, "right"), np.searchsorted(t, t1, "left"))
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def _segment_weights(theta):
    """g0 = int_0^1 exp(-j theta u) du and g1 = int_0^1 u exp(-j theta u) du."""
    z = -1j * theta
    small = np.abs(theta) < 0.05
    zs = np.where(small, 1.0, z)
    g0 = (np.exp(zs) - 1) / zs
    g1 = (np.exp(zs) * (zs - 1) + 1) / zs**2

    # Closed forms cancel badly for short segments, so those use the series.
    series0 = np.zeros_like(z)
    series1 = np.zeros_like(z)
    power = np.ones_like(z)
    for k in range(8):
        series0 += power / math.factorial(k + 1)
        series1 += power / (math.factorial(k) * (k + 2))
        power = power * z
    return np.where(small, series0, g0), np.where(small, series1, g1)


def mean(t, v, t0, t1):
    times, values = _window(t, v, t0, t1)
    return float(np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2) / (times[-1] - times[0]))


def tone(t, v, f, t0, periods):
    """Phasor X with v ~ |X| cos(2 pi f t + angle X), t from the start of the record."""
    count = whole_periods(periods)
    span = count / f
    times, values = _window(t, v, t0, t0 + span)
    if len(times) - 2 < MIN_SAMPLES_PER_PERIOD * count:
        raise MeasureError(f"{len(times) - 2} samples in {count} period(s) at {f:.6g} Hz "
                           f"starting {t0:.6g} s, too few to resolve the tone")

    omega = 2 * math.pi * f
    steps = np.diff(times)
    g0, g1 = _segment_weights(omega * steps)
    start_phase = np.exp(-1j * omega * times[:-1])
    integral = np.sum(steps * start_phase * (values[:-1] * (g0 - g1) + values[1:] * g1))
    return complex(2 * integral / span)


# POWER

def phasor_power(phasor, resistance=50.0):
    return abs(phasor) ** 2 / (2 * resistance)


def dbm(power):
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def drain_efficiency(output_power, supply_power):
    if not supply_power > 0:
        raise MeasureError(f"supply power {supply_power:.6g} W is not positive, drain efficiency undefined")
    return output_power / supply_power


# PHASE LINES

def wrap_degrees(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def phase_error(phasors, step=45.0):
    """Line L must lag line 0 by L * step degrees. Returns worst |error| and the errors."""
    phasors = np.asarray(phasors, dtype=complex)
    if np.any(phasors == 0):
        raise MeasureError("a phase line has no component at the carrier, its phase is undefined")
    lag = -np.degrees(np.angle(phasors / phasors[0]))
    errors = wrap_degrees(lag - step * np.arange(len(phasors)))
    return float(np.max(np.abs(errors))), errors


# RIPPLE SIDEBANDS

class Sidebands(NamedTuple):
    carrier: complex
    lower: complex
    upper: complex
    worst_dbc: float


def sidebands(t, v, fc, fr, t0, ripple_periods):
    ratio = fc / fr
    carrier = tone(t, v, fc, t0, ripple_periods * ratio)
    lower = tone(t, v, fc - fr, t0, ripple_periods * (ratio - 1))
    upper = tone(t, v, fc + fr, t0, ripple_periods * (ratio + 1))
    if carrier == 0:
        raise MeasureError("no carrier, sidebands cannot be referred to it")
    worst = max(abs(lower), abs(upper)) / abs(carrier)
    worst_dbc = 20 * math.log10(worst) if worst > 0 else -math.inf
    return Sidebands(carrier, lower, upper, worst_dbc)


# ENVELOPE AND SETTLING

def envelope(t, v, f, t_begin, t_end):
    """Amplitude at f over consecutive whole periods ending at t_end, stamped at each period's centre."""
    period = 1 / f
    count = math.floor((t_end - t_begin) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"no whole period of {f:.6g} Hz between {t_begin:.6g} s and {t_end:.6g} s")
    starts = t_end - period * np.arange(count, 0, -1)
    amplitudes = np.array([abs(tone(t, v, f, start, 1)) for start in starts])
    return starts + period / 2, amplitudes


def final_value(t, v, f, t_end, periods=3):
    return abs(tone(t, v, f, t_end - periods / f, periods))


def settle_time(times, amplitudes, final, t_ref, tolerance_db=1.0):
    """Time from t_ref to the first moment after which the envelope stays within tolerance of final."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not final > 0:
        raise MeasureError("final envelope value is zero, settling is undefined")
    low = final * 10 ** (-tolerance_db / 20)
    high = final * 10 ** (tolerance_db / 20)
    outside = (amplitudes < low) | (amplitudes > high)
    if outside[-1]:
        raise MeasureError("envelope has not settled by the end of the record")
    if not outside.any():
        raise MeasureError("envelope is within tolerance from the first period, no settling event in the record")

    last = int(np.flatnonzero(outside)[-1])
    bound = low if amplitudes[last] < low else high
    fraction = (bound - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_ref)


# VECTOR ERROR

class VectorError(NamedTuple):
    worst_pct: float
    errors_pct: np.ndarray
    gain: complex


def vector_error(measured, expected, full_scale):
    """Fit one complex gain g over all codes, then |m - g e| in percent of |g| * full_scale."""
    measured = np.asarray(measured, dtype=complex)
    expected = np.asarray(expected, dtype=complex)
    if measured.shape != expected.shape or measured.size == 0:
        raise MeasureError(f"{measured.size} measured vectors against {expected.size} expected")
    norm = np.sum(np.abs(expected) ** 2)
    if norm == 0:
        raise MeasureError("every expected vector is zero")
    gain = complex(np.sum(measured * np.conj(expected)) / norm)
    if gain == 0 or not full_scale > 0:
        raise MeasureError("fitted gain or full scale is zero, vector error undefined")
    errors = 100 * np.abs(measured - gain * expected) / (abs(gain) * full_scale)
    return VectorError(float(np.max(errors)), errors, gain)


# CROSSINGS AND DELAYS

def crossings(t, v, level, edge="both"):
    """Times where v crosses level, linearly interpolated. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    before, after = v[:-1] - level, v[1:] - level
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    selected = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(selected)
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def delays_to_next(starts, ends):
    """For each start, the time to the first end at or after it. Starts with no end are dropped."""
    ends = np.asarray(ends, dtype=float)
    index = np.searchsorted(ends, starts, "left")
    keep = index < len(ends)
    return ends[index[keep]] - np.asarray(starts, dtype=float)[keep]


def caused_delays(causes, effects, limit):
    """Delay from each cause to its own effect, every cause having exactly one effect within limit."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    if len(causes) == 0:
        raise MeasureError("no causing edge in the window")

    # Pairing in order only holds when the counts agree, because an effect that lands past the
    # limit would otherwise be paired with the next cause and read short.
    inside = effects[(effects >= causes[0]) & (effects < causes[-1] + limit)]
    if len(inside) != len(causes):
        raise MeasureError(f"{len(causes)} causing edges but {len(inside)} output crossings within "
                           f"{1e12 * limit:.0f} ps of them")
    delays = inside - causes
    if np.any(delays < 0) or np.any(delays >= limit):
        worst = delays[np.argmax(np.abs(delays))]
        raise MeasureError(f"an output crossing is {1e12 * worst:.0f} ps from its causing edge, "
                           f"outside 0 to {1e12 * limit:.0f} ps")
    return delays


# SLOW MODULATION

def modulation(times, values, f, t0, periods, drift_order=3):
    """Phasor X at f of samples over whole periods from t0, v ~ |X| cos(2 pi f t + angle X).

    The fit also takes a polynomial drift and a term that alternates from sample to sample,
    so a supply still settling and unequal rising and falling edges stay out of X.
    """
    count = whole_periods(periods)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise MeasureError(f"{times.size} sample times against {values.size} values")
    stop = t0 + count / f
    inside = (times >= t0 - TIME_TOLERANCE) & (times < stop - TIME_TOLERANCE)
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * count:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in {count} period(s) at {f:.6g} Hz "
                           f"starting {t0:.6g} s, too few to resolve the modulation")
    times, values = times[inside], values[inside]
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample of the modulation is not a finite number")

    omega = 2 * math.pi * f
    scaled = 2 * (times - t0) / (stop - t0) - 1
    columns = [np.cos(omega * times), np.sin(omega * times), (-1.0) ** np.arange(len(times))]
    columns += [scaled**order for order in range(drift_order + 1)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if rank < len(columns):
        raise MeasureError("samples too sparse to separate the modulation from drift")
    return complex(solution[0], -solution[1])


def period_means(t, v, t0, period, count):
    """Mean of v over each of count consecutive periods from t0, stamped at their centres."""
    starts = t0 + period * np.arange(count)
    means = np.array([mean(t, v, start, start + period) for start in starts])
    return starts + period / 2, means


def edge_delays(t, source, target, level_source, level_target, edge, t0, t1):
    """Delay from each crossing of source in [t0, t1) to the next crossing of target in the same sense."""
    starts = crossings(t, source, level_source, edge)
    starts = starts[(starts >= t0) & (starts < t1)]
    delays = delays_to_next(starts, crossings(t, target, level_target, edge))
    if len(delays) < len(starts):
        raise MeasureError(f"{len(starts) - len(delays)} {edge} edge(s) after {t0:.6g} s have no answering edge")
    return delays


# CHARGE

def charge(t, i, t0, t1):
    return mean(t, i, t0, t1) * (t1 - t0)


def overlap_charge(t, first, second, t0, t1):
    """Charge that passes through two devices in series at once: the smaller current where both are positive."""
    times, a = _window(t, first, t0, t1)
    _, b = _window(t, second, t0, t1)
    common = np.clip(np.minimum(a, b), 0, None)
    return float(np.sum(np.diff(times) * (common[:-1] + common[1:]) / 2))


# PHASE ORDER

def order_time(t, lines, level, period, tolerance_deg, release, confirm=2):
    """Time from release until every line rises in order and stays so.

    Line k must rise k/len(lines) of a period after line 0, within tolerance, once a period. The
    grid is set by the last rising edge of line 0. Each line joins at the edge from which all its
    rising edges to the end of the record lie on the grid a period apart, and it must rise at least
    confirm times from there. The order holds from the latest join."""
    if len(lines) < 2:
        raise MeasureError(f"phase order needs at least two lines, got {len(lines)}")
    tolerance = tolerance_deg / 360 * period
    rises = [crossings(t, v, level, "rise") for v in lines]
    rises = [edges[edges >= release] for edges in rises]
    if len(rises[0]) == 0:
        raise MeasureError(f"line 0 never rises after {release:.6g} s")
    reference = rises[0][-1]

    joins = []
    for line, edges in enumerate(rises):
        if len(edges) == 0 or t[-1] - edges[-1] > period + tolerance:
            raise MeasureError(f"line {line} stops rising before the end of the record")
        offset = (edges - reference) / period - line / len(lines)
        on_grid = np.abs(offset - np.round(offset)) * period <= tolerance
        spaced = np.abs(np.diff(edges) - period) <= tolerance
        first = len(edges) - 1
        if not on_grid[first]:
            raise MeasureError(f"line {line} is not in order at the end of the record "
                               f"({360 * (offset[first] - round(offset[first])):+.0f} deg)")
        while first > 0 and on_grid[first - 1] and spaced[first - 1]:
            first -= 1
        if len(edges) - first < confirm:
            raise MeasureError(f"line {line} in order for only {len(edges) - first} period(s), needs {confirm}")
        joins.append(edges[first])
    return max(joins) - release


def half_period_margins(t, clock, level, clock_edge, signals):
    """Margins of signal edges inside the half clock period that the last clock_edge before them opens.

    signals is a list of (wave, edge) pairs, each of which must cross level exactly once. Returns the
    time from the opening clock edge to the first signal edge and from the last signal edge to the
    closing clock edge, which is negative when a signal changes after the half period closes."""
    changes = []
    for wave, edge in signals:
        found = crossings(t, wave, level, edge)
        if len(found) != 1:
            raise MeasureError(f"a signal has {len(found)} {edge} crossing(s), expected one")
        changes.append(found[0])
    opposite = "rise" if clock_edge == "fall" else "fall"
    opens = crossings(t, clock, level, clock_edge)
    opens = opens[opens <= min(changes)]
    if len(opens) == 0:
        raise MeasureError(f"no {clock_edge} clock edge before the first signal edge at {min(changes):.6g} s")
    closes = crossings(t, clock, level, opposite)
    closes = closes[closes > opens[-1]]
    if len(closes) == 0:
        raise MeasureError(f"no {opposite} clock edge after {opens[-1]:.6g} s")
    return min(changes) - opens[-1], closes[0] - max(changes)

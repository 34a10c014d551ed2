"""Waveform measurements for the cooqclk benches (seconds, hertz and degrees)."""

import math
import warnings
from pathlib import Path

import numpy as np

PHASES = ("i", "q", "ib", "qb")
SPACINGS = ("i->q", "q->ib", "ib->qb", "qb->i")


class MeasureError(ValueError):
    """A figure could not be measured from the data given."""


# Input checks

def _vector(values, name, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _count(value, name, minimum=0):
    try:
        count = int(value)
    except (TypeError, ValueError, OverflowError):
        count = None
    if count is None or count != value or count < minimum:
        raise MeasureError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return count


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        first = int(np.argmax(np.diff(array) <= 0)) + 1
        raise MeasureError(f"{name} does not increase at entry {first + 1} ({array[first]:.9g})")
    return array


def _waveform(t, v):
    t = _increasing(_vector(t, "time", 2), "time")
    v = _vector(v, "waveform", 2)
    if v.size != t.size:
        raise MeasureError(f"time has {t.size} points and the waveform {v.size}")
    return t, v


def _edges(edges, name, min_length=1):
    return _increasing(_vector(edges, name, min_length), name)


def _phase_edges(edges):
    if not isinstance(edges, dict):
        raise MeasureError("edges must be a dict with keys " + ", ".join(PHASES))
    missing = [phase for phase in PHASES if phase not in edges]
    if missing:
        raise MeasureError("edges lack phase " + ", ".join(missing))
    return {phase: _edges(edges[phase], f"{phase} edges", 0) for phase in PHASES}


# ngspice wrdata files

def read_wrdata(path, merge_repeats=False):
    """Read a file from `wrdata` with wr_singlescale and wr_vecnames set.

    Leading lines that start with '#' are skipped. Returns a dict from each
    column name (the first is time) to a numpy array. With merge_repeats, rows
    that repeat the time before them are merged into the last of them.
    """
    path = Path(path)
    try:
        with path.open() as stream:
            skipped = 0
            for line in stream:
                skipped += 1
                names = line.split()
                if names and not names[0].startswith("#"):
                    break
            else:
                raise MeasureError(f"{path} holds no header line")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if names[0].lower() != "time":
        raise MeasureError(f"{path}:{skipped}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{skipped}: a column name is repeated")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=skipped, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}, data after line {skipped}: {error}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path} has {table.shape[0]} rows of data, at least 2 needed")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns of data and {len(names)} names")
    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasureError(f"{path}: data row {row + 1} holds a value that is not finite")

    # Printed times repeat once a time step falls below the last printed digit.
    # A long run needs `set numdgt=12` before wrdata, and ngspice's tiny steps after a
    # breakpoint still repeat at 12 digits.
    if merge_repeats:
        if np.any(np.diff(table[:, 0]) < 0):
            _increasing(table[:, 0], f"{path}: time")
        table = table[np.append(np.diff(table[:, 0]) > 0, True)]
    _increasing(table[:, 0], f"{path}: time")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# Crossings, frequency and duty cycle

def crossings(t, v, level, rising=True):
    """Times where v crosses level, by linear interpolation.

    A sample at exactly the level counts as high and gives one crossing.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    high = v >= level
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] + (level - v[index]) / slope


def frequency(t, v, level, skip=0, cycles=None):
    """Mean frequency over whole periods between rising crossings."""
    skip = _count(skip, "skip")
    rises = crossings(t, v, level)[skip:]
    cycles = rises.size - 1 if cycles is None else _count(cycles, "cycles", 1)
    if cycles < 1 or rises.size < cycles + 1:
        raise MeasureError(
            f"{rises.size} rising crossings after skipping {skip}, {max(cycles, 1) + 1} needed")
    return cycles / (rises[cycles] - rises[0])


def trap_warp(t, f, t0=None, t1=None):
    """Fraction by which the trapezoidal rule slows an oscillation of f over [t0, t1].

    Each step h of the run shifts a tank by (2 pi f h)^2 / 12, so the window's share is
    (2 pi f)^2 sum(h^3) / (12 sum(h)) over its own time points, step cuts included.
    """
    t = _increasing(_vector(t, "time", 2), "time")
    f = _scalar(f, "frequency")
    if f <= 0:
        raise MeasureError(f"frequency {f!r} is not positive")
    t0 = t[0] if t0 is None else _scalar(t0, "t0")
    t1 = t[-1] if t1 is None else _scalar(t1, "t1")
    inside = t[(t >= t0) & (t <= t1)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two time points in [{t0:.4g}, {t1:.4g}] s")
    steps = np.diff(inside)
    return float((2 * math.pi * f) ** 2 * np.sum(steps ** 3) / (12 * np.sum(steps)))


def true_frequency(t, f, t0=None, t1=None):
    """A frequency read from a trapezoidal run, with the run's own warping taken out."""
    return float(f) / (1.0 - trap_warp(t, f, t0, t1))


def _high_fraction(rises, falls, t0, t1, min_cycles, name):
    first = np.searchsorted(rises, t0, side="left")
    last = np.searchsorted(rises, t1, side="right")
    starts = rises[first:last]
    if starts.size - 1 < min_cycles:
        raise MeasureError(
            f"{name}: {max(starts.size - 1, 0)} whole periods in [{t0:.4g}, {t1:.4g}] s,"
            f" at least {min_cycles} needed")
    ends = starts[1:]
    starts = starts[:-1]
    low = np.searchsorted(falls, starts, side="right")
    high = np.searchsorted(falls, ends, side="left")
    count = high - low
    if np.any(count != 1):
        bad = int(np.argmax(count != 1))
        raise MeasureError(
            f"{name}: {count[bad]} falling crossings in the period from {starts[bad]:.6g} s")
    high_time = falls[low] - starts
    return float(np.sum(high_time) / np.sum(ends - starts))


def duty_cycle(t, v, level, t0, t1, min_cycles=8):
    """Mean high time over mean period in [t0, t1], whole periods only, in percent."""
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if t1 <= t0:
        raise MeasureError(f"empty window [{t0}, {t1}]")
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    return 100.0 * _high_fraction(rises, falls, t0, t1, min_cycles, "duty cycle")


def duty_error(t, v, level, t0, t1, min_cycles=8):
    """Duty cycle in percent and its distance from 50 % over [t0, t1].

    A wave with fewer than min_cycles whole periods there has no duty cycle. It gives
    None and a distance of 50, so a phase that stops crossing the level fails a duty limit.
    """
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    rises = crossings(t, v, level)
    if np.count_nonzero((rises >= t0) & (rises <= t1)) - 1 < min_cycles:
        return None, 50.0
    duty = duty_cycle(t, v, level, t0, t1, min_cycles)
    return duty, abs(duty - 50.0)


def swing_pct(t, v, vdd, t0, t1, period):
    """Least peak-to-peak swing of v over the whole periods in [t0, t1], in percent of vdd.

    Each period is taken on its own, so a drift of the mean does not read as swing.
    """
    t, v = _waveform(t, v)
    vdd = _scalar(vdd, "vdd")
    period = _scalar(period, "period")
    t0 = _scalar(t0, "t0")
    if not (vdd > 0 and period > 0):
        raise MeasureError(f"vdd and period must be positive, got {vdd} and {period}")
    periods = math.floor((min(_scalar(t1, "t1"), t[-1]) - max(t0, t[0])) / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"no whole period of {period:.4g} s in [{t0:.4g}, {t1:.4g}] s")
    least = math.inf
    for k in range(periods):
        start = max(t0, t[0]) + k * period
        keep = (t >= start) & (t <= start + period)
        if np.count_nonzero(keep) < 8:
            raise MeasureError(f"fewer than 8 samples in the period from {start:.6g} s")
        least = min(least, float(np.ptp(v[keep])))
    return 100.0 * least / vdd


# Four phases

def _spacings(edges, t0, t1, min_cycles):
    reference = edges["i"]
    first = np.searchsorted(reference, t0, side="left")
    last = np.searchsorted(reference, t1, side="right")
    starts = reference[first:last]
    if starts.size - 1 < min_cycles:
        raise MeasureError(
            f"{max(starts.size - 1, 0)} whole i periods in the window, at least {min_cycles} needed")
    ends = starts[1:]
    starts = starts[:-1]
    period = ends - starts

    # Each phase is placed by its first edge in every i period and taken modulo
    # a turn, so a phase that comes early reads as nearly a whole period late.
    angle = {}
    for phase in PHASES[1:]:
        times = edges[phase]
        index = np.searchsorted(times, starts, side="left")
        inside = index < times.size
        inside[inside] &= times[index[inside]] < ends[inside]
        if not np.all(inside):
            where = starts[int(np.argmax(~inside))]
            raise MeasureError(f"no {phase} edge in the i period from {where:.6g} s")
        angle[phase] = 360.0 * (times[index] - starts) / period

    spacing = np.vstack([
        angle["q"],
        angle["ib"] - angle["q"],
        angle["qb"] - angle["ib"],
        360.0 - angle["qb"],
    ]) % 360.0
    return spacing.mean(axis=1)


def spacings_deg(edges, t0=None, t1=None, min_cycles=8):
    """Rising-edge spacings i->q, q->ib, ib->qb and qb->i in degrees.

    Each is averaged over the whole i periods in [t0, t1] (the whole record by default).
    """
    edges = _phase_edges(edges)
    t0 = -math.inf if t0 is None else _scalar(t0, "t0")
    t1 = math.inf if t1 is None else _scalar(t1, "t1")
    return _spacings(edges, t0, t1, min_cycles)


def quad_error_deg(edges, t0=None, t1=None, min_cycles=8):
    """Largest deviation of the four spacings from 90 degrees."""
    return float(np.max(np.abs(spacings_deg(edges, t0, t1, min_cycles) - 90.0)))


def phase_order_errors(edges):
    """Count rising edges whose predecessor is not the phase before them in i, q, ib, qb."""
    edges = _phase_edges(edges)
    times = np.concatenate([edges[phase] for phase in PHASES])
    if times.size < 2:
        raise MeasureError(f"{times.size} phase edges in all, at least 2 needed")
    labels = np.concatenate([np.full(edges[phase].size, k) for k, phase in enumerate(PHASES)])
    labels = labels[np.argsort(times, kind="stable")]
    return int(np.count_nonzero(labels[1:] != (labels[:-1] + 1) % len(PHASES)))


def settled_start(t, waves, level, window_cycles=8, gap_s=0.0,
                  duty_tol_pct=0.1, spacing_tol_deg=0.1):
    """Start of the first window of i periods from which the phases stay settled.

    A window is settled when it agrees with the next window that starts at
    least gap_s after its end, within duty_tol_pct on the duty cycle of every
    phase and within spacing_tol_deg on the four spacings. Every later window
    that has such a partner in the record must be settled too.
    """
    if not isinstance(waves, dict) or any(phase not in waves for phase in PHASES):
        raise MeasureError("waves must be a dict with keys " + ", ".join(PHASES))
    window_cycles = _count(window_cycles, "window_cycles", 2)
    gap_s = _scalar(gap_s, "gap_s")
    duty_tol = _scalar(duty_tol_pct, "duty_tol_pct") / 100.0
    spacing_tol = _scalar(spacing_tol_deg, "spacing_tol_deg")
    if gap_s < 0 or duty_tol <= 0 or spacing_tol <= 0:
        raise MeasureError("gap_s must not be negative and the tolerances must be positive")

    rises = {phase: crossings(t, waves[phase], level) for phase in PHASES}
    falls = {phase: crossings(t, waves[phase], level, rising=False) for phase in PHASES}
    reference = rises["i"]
    measured = {}

    def window(start):
        if start not in measured:
            end = reference[start + window_cycles]
            try:
                duty = [_high_fraction(rises[phase], falls[phase], reference[start], end, 1, phase)
                        for phase in PHASES]
                measured[start] = (np.array(duty),
                                   _spacings(rises, reference[start], end, window_cycles))
            except MeasureError:
                measured[start] = None
        return measured[start]

    # Windows whose partner still fits in the record, latest first
    settled = None
    partners = np.searchsorted(reference, reference[window_cycles:] + gap_s, side="left")
    for start in range(partners.size - 1, -1, -1):
        if partners[start] + window_cycles >= reference.size:
            continue
        first, second = window(start), window(partners[start])
        if (first is None or second is None
                or np.any(np.abs(first[0] - second[0]) > duty_tol)
                or np.any(np.abs(first[1] - second[1]) > spacing_tol)):
            break
        settled = start
    if settled is None:
        raise MeasureError(
            f"the four phases do not settle within {duty_tol_pct} % and {spacing_tol_deg} deg"
            f" over {reference.size} i edges")
    return float(reference[settled])


# Loop

def phase_errors(ref_edges, div_edges):
    """Time from each reference rising edge to its divider edge (div minus ref).

    Every reference edge needs its own divider edge within half a reference period.
    """
    ref = _edges(ref_edges, "reference edges", 2)
    div = _edges(div_edges, "divider edges", 1)
    period = np.diff(ref)
    half = 0.5 * np.append(period, period[-1])

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    take_before = np.abs(div[before] - ref) < np.abs(div[after] - ref)
    nearest = np.where(take_before, before, after)
    errors = div[nearest] - ref

    outside = np.abs(errors) >= half
    if np.any(outside):
        k = int(np.argmax(outside))
        raise MeasureError(
            f"no divider edge within half a period of the reference edge at {ref[k]:.6g} s")
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("one divider edge pairs with two reference edges")
    return errors


def held_cycles(errors, window=10, tol=5e-12, mean_tol=25e-12):
    """Count of trailing cycles that are held.

    A cycle is held when its error lies within tol of the mean over the last
    `window` cycles (itself included) and that mean lies within mean_tol of zero.
    """
    window = _count(window, "window", 1)
    errors = _vector(errors, "phase errors", window)
    tol = _scalar(tol, "tol")
    mean_tol = _scalar(mean_tol, "mean_tol")
    if tol < 0 or mean_tol < 0:
        raise MeasureError("tol and mean_tol must not be negative")

    mean = np.convolve(errors, np.ones(window) / window, mode="valid")
    current = errors[window - 1:]
    held = (np.abs(current - mean) <= tol) & (np.abs(mean) <= mean_tol)
    if np.all(held):
        return int(held.size)
    return int(held.size - 1 - np.flatnonzero(~held)[-1])


def count_errors(ref_edges, osc_edges, n=32, skip=3):
    """Reference cycles after the first `skip` whose oscillator edge count is not n."""
    ref = _edges(ref_edges, "reference edges", 2)
    osc = _edges(osc_edges, "oscillator edges", 0)
    skip = _count(skip, "skip")
    n = _count(n, "n", 1)
    if ref.size - 1 <= skip:
        raise MeasureError(f"{ref.size - 1} reference cycles, more than {skip} needed")
    counts = np.diff(np.searchsorted(osc, ref, side="left"))
    return int(np.count_nonzero(counts[skip:] != n))


def correction_ratio(errors, after=10, min_start=1e-12):
    """|error after `after` cycles| over |starting error|, below 1 when the loop corrects."""
    after = _count(after, "after", 1)
    errors = _vector(errors, "phase errors", after + 1)
    if abs(errors[0]) < min_start:
        raise MeasureError(f"starting error {errors[0]:.3g} s is below {min_start:.3g} s")
    return float(abs(errors[after]) / abs(errors[0]))



def cycle_mean(t, v, edges, t0, t1):
    """Mean of v over the whole periods between edges that lie in [t0, t1]."""
    t, v = _waveform(t, v)
    edges = _edges(edges, "edges", 2)
    t0, t1 = _scalar(t0, "t0"), _scalar(t1, "t1")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} edges in [{t0:.4g}, {t1:.4g}] s, at least 2 needed")
    grid = np.union1d(t[(t > inside[0]) & (t < inside[-1])], inside[[0, -1]])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (inside[-1] - inside[0]))


def edge_delay(cause, effect):
    """Mean time from each effect edge back to the latest cause edge before it."""
    cause = _edges(cause, "cause edges")
    effect = _edges(effect, "effect edges")
    index = np.searchsorted(cause, effect, side="left") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no effect edge follows a cause edge")
    return float(np.mean(effect[keep] - cause[index[keep]]))


def chain_delay(stages):
    """Sum of the stage delays along a chain of edge lists, first cause to last effect.

    Each stage must be faster than its cause's period, which is why a chain is read
    stage by stage and not end to end.
    """
    if len(stages) < 2:
        raise MeasureError("a delay chain needs at least two edge lists")
    return sum(edge_delay(cause, effect) for cause, effect in zip(stages, stages[1:]))


def period_error(edges, period, t0=-math.inf, t1=math.inf):
    """Mean period of the edges in [t0, t1] over the given period, less one."""
    edges = _edges(edges, "edges")
    period = _scalar(period, "period")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} edges in the window, at least 2 needed")
    return float((inside[-1] - inside[0]) / (inside.size - 1) / period - 1.0)


def agreement_pct(model, measured, start=None):
    """Largest difference, cycle by cycle, between two phase-error records, over the starting error.

    The records are compared over the cycles both hold; the starting error is the
    measured record's first unless given.
    """
    model = _vector(model, "model errors", 2)
    measured = _vector(measured, "measured errors", 2)
    start = measured[0] if start is None else _scalar(start, "start")
    if abs(start) < 1e-12:
        raise MeasureError(f"starting error {start:.3g} s is below 1 ps")
    cycles = min(model.size, measured.size)
    return float(100.0 * np.max(np.abs(model[:cycles] - measured[:cycles])) / abs(start))

# Oscillator bands

def _bands(bands):
    try:
        table = [(code, float(low), float(high)) for code, low, high in bands]
    except (TypeError, ValueError):
        raise MeasureError("bands must be (code, f_at_vlow, f_at_vhigh) triples") from None
    if not table:
        raise MeasureError("no bands given")
    edges = _vector([value for _, low, high in table for value in (low, high)], "band frequencies")
    if np.any(edges <= 0):
        raise MeasureError("a band frequency is not positive")
    codes = [code for code, _, _ in table]
    if len(set(codes)) != len(codes):
        raise MeasureError("a band code is repeated")
    return [(code, min(low, high), max(low, high)) for code, low, high in table]


def f_low(bands):
    """Lowest frequency reached by any band, in Hz."""
    return min(bottom for _, bottom, _ in _bands(bands))


def f_high(bands):
    """Highest frequency reached by any band, in Hz."""
    return max(top for _, _, top in _bands(bands))


def overlap_mhz(bands):
    """Least overlap of neighbouring bands in MHz, negative for a gap.

    Bands are put in frequency order by their centres, and each pair gives the
    lower band's top minus the upper band's bottom.
    """
    table = sorted(_bands(bands), key=lambda band: band[1] + band[2])
    if len(table) < 2:
        raise MeasureError("an overlap needs at least two bands")
    return min(lower[2] - upper[1] for lower, upper in zip(table, table[1:])) / 1e6


def kvco_slope(f1, f2, v1, v2):
    """Oscillator gain between two points, in MHz/V."""
    f1, f2, v1, v2 = (_scalar(value, name) for value, name in
                      ((f1, "f1"), (f2, "f2"), (v1, "v1"), (v2, "v2")))
    if v1 == v2:
        raise MeasureError("the two control voltages are equal")
    return (f2 - f1) / (v2 - v1) / 1e6


# Reference spur

def spur_dbc(t, vctrl, fref, kvco_hz_per_v, t0=None, points_per_period=512):
    """Reference spur in dBc from the control-voltage ripple at fref.

    The window is the largest whole number of reference periods after t0 that
    ends at the last sample. A linear drift is removed first.
    """
    t, vctrl = _waveform(t, vctrl)
    fref = _scalar(fref, "fref")
    kvco = _scalar(kvco_hz_per_v, "kvco_hz_per_v")
    if fref <= 0:
        raise MeasureError(f"fref must be positive, got {fref}")
    points_per_period = _count(points_per_period, "points_per_period", 16)
    start = t[0] if t0 is None else max(_scalar(t0, "t0"), t[0])
    period = 1.0 / fref
    periods = int(math.floor((t[-1] - start) / period * (1 + 1e-12)))
    if periods < 2:
        raise MeasureError(f"{periods} whole reference periods in the record, at least 2 needed")

    # Resample onto a uniform grid so that the DFT bin at fref is exact.
    samples = periods * points_per_period
    grid = t[-1] - periods * period + np.arange(samples) * (period / points_per_period)
    wave = np.interp(grid, t, vctrl).reshape(periods, points_per_period)

    # The drift comes from the means of the first and last periods, which a
    # periodic ripple leaves alone where a least-squares line would not.
    means = wave.mean(axis=1)
    slope = (means[-1] - means[0]) / ((periods - 1) * period)
    ripple = wave.ravel() - slope * (grid - grid[0])
    phase = np.exp(-2j * np.pi * np.arange(samples) / points_per_period)
    amplitude = 2.0 * abs(np.sum(ripple * phase)) / samples

    ratio = abs(kvco) * amplitude / (2.0 * fref)
    if not ratio > 1e-12:
        raise MeasureError(f"no ripple at fref in vctrl (amplitude {amplitude:.3g} V)")
    return 20.0 * math.log10(ratio)


# Worst case

def worst(values, pick=max):
    """Worst of a set of figures, picked by max or min."""
    if pick not in (max, min):
        raise MeasureError("pick must be max or min")
    values = _vector(list(values), "values")
    return float(pick(values))

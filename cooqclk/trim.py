"""Tank figures, trim curves and detector decisions for the qdiv bench."""

import math

import numpy as np

from cooqclk.measure import MeasureError, _scalar, _vector, _waveform, crossings, spacings_deg

TRIMMED = ("q", "ib", "qb")

# selection {sel1, sel0}: (A, B, C)
SELECTIONS = {1: ("i", "q", "ib"), 2: ("q", "ib", "qb"), 3: ("ib", "qb", "i")}


# Tank

def phasor(t, v, freq, t0, t1):
    """Complex amplitude of v at freq over the whole periods in [t0, t1] (peak, cosine phase)."""
    t, v = _waveform(t, v)
    freq = _scalar(freq, "freq")
    t0 = max(_scalar(t0, "t0"), t[0])
    t1 = min(_scalar(t1, "t1"), t[-1])
    if freq <= 0:
        raise MeasureError(f"freq must be positive, got {freq}")
    periods = math.floor((t1 - t0) * freq * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"no whole period of {freq:.4g} Hz in [{t0:.4g}, {t1:.4g}] s")

    # uniform grid of 64 points a period, ending at t1
    points = 64 * periods
    grid = t1 - periods / freq + np.arange(points) / (64 * freq)
    wave = np.interp(grid, t, v)
    return 2.0 * np.mean(wave * np.exp(-2j * np.pi * freq * grid))


def tank_figures(t, outp, outn, probe, freq_guess, t0, t1):
    """Frequency, common mode, fundamental amplitude and divider admittance of a running tank.

    probe is the current from outp into the divider's clkp. The admittance is
    that current's fundamental over the voltage's, per side.
    """
    t, outp = _waveform(t, outp)
    _, outn = _waveform(t, outn)
    _, probe = _waveform(t, probe)
    rises = crossings(t, outp - outn, 0.0)
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} tank crossings in [{t0:.4g}, {t1:.4g}] s, at least 3 needed")
    freq = (rises.size - 1) / (rises[-1] - rises[0])
    if abs(freq / freq_guess - 1) > 0.3:
        raise MeasureError(f"tank runs at {freq / 1e9:.3f} GHz, far from {freq_guess / 1e9:.3f} GHz")

    start, stop = rises[0], rises[-1]
    keep = (t >= start) & (t <= stop)
    common = float(np.trapezoid(0.5 * (outp + outn)[keep], t[keep]) / (stop - start))
    voltage = phasor(t, outp - common, freq, start, stop)
    current = phasor(t, probe, freq, start, stop)
    if abs(voltage) < 0.05:
        raise MeasureError(f"tank amplitude {abs(voltage):.3f} V per side: the oscillator did not start")
    return {"freq": freq, "common": common, "amplitude": float(abs(voltage)),
            "admittance": complex(current / voltage)}


def tank_drive(freq, amplitude, admittance, coil_l, coil_r, fixed_c, r_common):
    """Capacitance and current of a driven tank that matches the oscillator's, per side.

    The replica is the coil across the two nodes with a capacitor on each node that
    tunes it to freq, a resistor to the common mode, and a sine current into each
    node. It puts amplitude on the node at freq through the impedance that the real
    tank shows there, with the divider's admittance included.
    """
    for value, name in ((freq, "freq"), (amplitude, "amplitude"), (coil_l, "coil_l"),
                        (coil_r, "coil_r"), (r_common, "r_common")):
        if not _scalar(value, name) > 0:
            raise MeasureError(f"{name} must be positive, got {value}")
    fixed_c = _scalar(fixed_c, "fixed_c")
    omega = 2 * math.pi * freq
    # the coil seen from one node to the virtual ground at its middle
    coil = 2.0 / (coil_r + 1j * omega * coil_l)
    divider = complex(admittance)
    capacitance = -(coil.imag + divider.imag) / omega - fixed_c
    if capacitance <= 0:
        raise MeasureError(f"the tank needs {capacitance * 1e15:.1f} fF to tune to {freq / 1e9:.3f} GHz")
    conductance = coil.real + divider.real + 1.0 / r_common
    return {"capacitance": capacitance, "current": amplitude * conductance, "conductance": conductance}


# Trim curves

def phase_angles(edges, t0, t1, min_cycles=8):
    """Angles of q, ib and qb after i in degrees, averaged over the i periods in [t0, t1]."""
    spacing = spacings_deg(edges, t0, t1, min_cycles)
    return np.cumsum(spacing[:3])


class TrimCurves:
    """Angle of each trimmed phase after i against its own code, linear between measured codes."""

    def __init__(self, codes, angles):
        codes = _vector(codes, "codes", 2)
        if np.any(np.diff(codes) <= 0):
            raise MeasureError("codes must increase")
        if codes[0] > 0 or codes[-1] < 63:
            raise MeasureError(f"codes {codes[0]:g} to {codes[-1]:g} do not span 0 to 63")
        try:
            table = {phase: _vector(angles[phase], f"{phase} angles", codes.size) for phase in TRIMMED}
        except (KeyError, TypeError):
            raise MeasureError("angles must give q, ib and qb") from None
        if any(values.size != codes.size for values in table.values()):
            raise MeasureError("every phase needs one angle a code")
        self.codes = codes
        self.angles = table

    def angle(self, phase, code):
        if not 0 <= code <= 63:
            raise MeasureError(f"code {code} is outside 0 to 63")
        return float(np.interp(code, self.codes, self.angles[phase]))

    def spacings(self, codes):
        """i->q, q->ib, ib->qb and qb->i at the codes (q, ib, qb)."""
        q, ib, qb = (self.angle(phase, code) for phase, code in zip(TRIMMED, codes))
        return np.array([q, ib - q, qb - ib, 360.0 - qb])

    def quad_error(self, codes):
        return float(np.max(np.abs(self.spacings(codes) - 90.0)))

    def step_deg(self, phase):
        """Mean angle a code over the whole range."""
        values = self.angles[phase]
        return float((values[-1] - values[0]) / (self.codes[-1] - self.codes[0]))


def lateness_deg(spacings, sel):
    """How late B is, in degrees: half of (A->B) less (B->C)."""
    if sel not in SELECTIONS:
        raise MeasureError(f"selection {sel} is not 1, 2 or 3")
    spacing = _vector(spacings, "spacings", 4)
    if spacing.size != 4:
        raise MeasureError(f"{spacing.size} spacings, 4 needed")
    before, after = spacing[sel - 1], spacing[sel % 4]
    return 0.5 * (before - after)



# Detector

def edge_time(t, v, vdd, t0, t1, rising, min_edges=4):
    """Mean 20 to 80 % time of the edges that start in [t0, t1], stretched to the whole swing."""
    low = crossings(t, v, 0.2 * vdd, rising)
    high = crossings(t, v, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    first = first[(first >= t0) & (first <= t1)]
    if second.size == 0:
        raise MeasureError("no edge reaches the far level")
    times = [second[np.searchsorted(second, start)] - start for start in first if start < second[-1]]
    if len(times) < min_edges:
        raise MeasureError(f"{len(times)} whole edges in [{t0:.4g}, {t1:.4g}] s, at least {min_edges} needed")
    return float(np.mean(times)) / 0.6


def window_readings(t, outp, outn, window_end, vdd, clock_falls, delay):
    """Capacitor voltages a short delay after each integration window closes.

    window_end rises when a window closes (the detector's en_b). The window of each
    clock_falls entry must close within 2 ns after that fall.
    """
    t, outp = _waveform(t, outp)
    _, outn = _waveform(t, outn)
    _, window_end = _waveform(t, window_end)
    closes = crossings(t, window_end, 0.5 * _scalar(vdd, "vdd"))
    found = {"close": [], "outp": [], "outn": [], "difference": []}
    for k, fall in enumerate(_vector(clock_falls, "clock_falls")):
        close = closes[(closes > fall - 0.1e-9) & (closes < fall + 2e-9)]
        if close.size == 0:
            raise MeasureError(f"window {k}: the detector window never closed")
        read = close[0] + _scalar(delay, "delay")
        if read > t[-1]:
            raise MeasureError(f"window {k}: the run ends before the reading")
        p, n = float(np.interp(read, t, outp)), float(np.interp(read, t, outn))
        found["close"].append(float(close[0]))
        found["outp"].append(p)
        found["outn"].append(n)
        found["difference"].append(p - n)
    return {name: np.array(values) for name, values in found.items()}


def chop_balance(early, late, skew):
    """Gains and balance points from readings with B early and late by skew degrees.

    early and late hold six readings each in the order (sel 1, chop 0), (sel 1, chop 1),
    (sel 2, chop 0) ..., signed so that a late B reads positive. Returns the six gains
    (V/deg) and the balance points in degrees of B lateness for chop low and chop high.
    """
    early = _vector(early, "early readings", 6)
    late = _vector(late, "late readings", 6)
    skew = _scalar(skew, "skew")
    if early.size != 6 or late.size != 6:
        raise MeasureError(f"{early.size} and {late.size} readings, 6 each needed")
    if not skew > 0:
        raise MeasureError(f"skew must be positive, got {skew}")
    gains = (late - early) / (2 * skew)
    if np.min(gains) <= 0:
        raise MeasureError(f"the detector reads a later B as earlier (gains {gains * 1e3} mV/deg)")
    balance = -0.5 * (early + late) / gains
    return gains, tuple(float(value) for value in balance[0::2]), tuple(float(value) for value in balance[1::2])


def paused_time(rises, falls, period, start, run_before, run_after):
    """Corners of a clock for the phase sources that stands still between detector windows.

    The phases run from about run_before ahead of each logic clock rise until run_after
    past its fall, and hold in between at an eighth of a period, where every phase of the
    quadrature set is far from its edges. Each pause lasts a whole number of periods,
    so every window meets the phases at the same angle as in a run that never pauses.
    Returns (time, phase clock) pairs for a piecewise-linear source.
    """
    rises = _vector(rises, "rises")
    falls = _vector(falls, "falls", rises.size)
    if falls.size != rises.size or np.any(falls <= rises):
        raise MeasureError("every window needs a rise and a later fall")
    period = _scalar(period, "period")
    rest = _scalar(start, "start") + period / 8

    def aligned_after(time):
        return rest + math.ceil((time - rest) / period) * period

    def aligned_before(time):
        return rest + math.floor((time - rest) / period) * period

    resume = aligned_before(rises[0] - run_before)
    if resume < 0:
        raise MeasureError("the first window starts too early to run the phases before it")
    points = [(0.0, rest), (resume, rest)]
    lag = resume - rest
    for k in range(rises.size):
        pause = aligned_after(falls[k] + run_after)
        if k + 1 < rises.size:
            following = aligned_before(rises[k + 1] - run_before)
            if following <= pause:
                raise MeasureError(f"windows {k} and {k + 1} are too close to pause the phases between them")
            points += [(pause, pause - lag), (following, pause - lag)]
            lag += following - pause
        else:
            points.append((pause, pause - lag))
    return points


def phase_expression(vdd, period, start, angle, duty, rise, clock, skew=None):
    """B-source expression of one phase: a smoothed square wave on the paused phase clock.

    angle is where the phase rises (deg), duty its high share, rise its 20 to 80 % time,
    clock the (time, phase clock) corners and skew optional (time, degrees) corners that
    move the phase later. No corner of the wave itself is a breakpoint.
    """
    duty = _scalar(duty, "duty")
    rise = _scalar(rise, "rise")
    if not 0.2 < duty < 0.8:
        raise MeasureError(f"duty {duty} is outside 0.2 to 0.8")
    if not 0 < rise < 0.3 * period:
        raise MeasureError(f"rise time {rise} s does not fit a period of {period} s")
    level = math.sin(math.pi * (0.5 - duty))
    sharpness = 2 * math.atanh(0.6) / (2 * math.pi / period * rise * math.cos(math.asin(level)))
    corners = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in clock)
    argument = f"{2 * math.pi / period:.9e}*(pwl(time, {corners}) - {start:.6e}) - {math.radians(angle) - math.asin(level):.9f}"
    if skew:
        corners = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in skew)
        argument += f" - {math.pi / 180:.9f}*pwl(time, {corners})"
    return f"{vdd / 2:.6g}*(1 + tanh({sharpness:.6g}*(sin({argument}) - {level:.9f})))"


def window_segments(t, v, opened, closed, split, period, skip, delay):
    """Discharge of one integrating capacitor over a window, and its charge per pulse before and after split.

    opened and closed are the window edges, split a time between pulses where the phases
    changed. The first skip pulses are left out of the rate before split, since the window
    opens with a charge share. Returns the whole drop, the pulse count and the drop per
    pulse before and after split.
    """
    t, v = _waveform(t, v)
    period = _scalar(period, "period")
    opened, closed, split = (_scalar(value, name) for value, name in ((opened, "opened"), (closed, "closed"), (split, "split")))
    pulses = round((closed - opened) / period)
    before = round((split - opened) / period)
    if not 0 <= skip < before < pulses:
        raise MeasureError(f"split after {before} of {pulses} pulses, {skip} skipped: no pulse to rate on one side")
    if closed + delay > t[-1] or opened - delay < t[0]:
        raise MeasureError("the run does not cover the window")
    level = lambda time: float(np.interp(time, t, v))  # noqa: E731
    start, middle, end = level(opened + skip * period), level(opened + before * period), level(closed + delay)
    return {"drop": level(opened - delay) - end, "pulses": pulses, "before": before,
            "rate_before": (start - middle) / (before - skip), "rate_after": (middle - end) / (pulses - before)}


# quarter stack (lead phase index) that each path integrates: path n takes sel - 1 + chop, path p sel - chop
def stacks(sel, chop):
    return (sel - 1 + chop) % 4, (sel - chop) % 4


def window_offsets(segments, windows, skew, pulses):
    """Chop-low and chop-high offsets of all three selections, one window each.

    windows lists (sel, chop) of every selection and chop once, and segments[k] the
    window_segments of (outn, outp) in window k, where phase i moved later by skew degrees
    at the split. Each capacitor's drop is taken back to no skew and to the given pulse
    count. The windows whose paths hold stack 0 or 3 give each path's charge per degree.
    Returns (low, high) offsets in degrees of B lateness and the gain in V/deg.
    """
    skew = _scalar(skew, "skew")
    if not skew > 0:
        raise MeasureError(f"skew must be positive, got {skew}")
    if len(segments) != len(windows) or sorted(windows) != [(sel, chop) for sel in (1, 2, 3) for chop in (0, 1)]:
        raise MeasureError("one window of each selection and chop is needed")
    drops = {}
    rates = [[], []]
    for (sel, chop), pair in zip(windows, segments):
        both = []
        for path, (stack, found) in enumerate(zip(stacks(sel, chop), pair)):
            # phase i later shortens stack 0 (i to q) and lengthens stack 3 (qb to i)
            sign = {0: -1, 3: 1}.get(stack, 0)
            if sign:
                rates[path].append(sign * (found["rate_after"] - found["rate_before"]) / skew)
            after = found["pulses"] - found["before"]
            share = found["drop"] - found["before"] * found["rate_before"] - after * found["rate_after"]
            both.append(share + pulses * found["rate_before"])
        drops[(sel, chop)] = both
    if not rates[0] or not rates[1]:
        raise MeasureError("no window gives the charge per degree of both paths")
    gain = pulses * (float(np.mean(rates[0])) + float(np.mean(rates[1])))
    if gain <= 0:
        raise MeasureError(f"the detector reads a later B as earlier (gain {gain * 1e3:.3g} mV/deg)")
    # outp - outn is the drop of outn less the drop of outp; chop high reads the other way
    low = tuple(-(drops[(sel, 0)][0] - drops[(sel, 0)][1]) / gain for sel in (1, 2, 3))
    high = tuple(-(drops[(sel, 1)][1] - drops[(sel, 1)][0]) / gain for sel in (1, 2, 3))
    return low, high, gain

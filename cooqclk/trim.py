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


def detector_offsets(lateness, base, skewed, skew):
    """Offset of each selection and chop from integrator readings, in degrees of B lateness.

    lateness holds B's lateness for sel 1, 2 and 3, base the six readings in the order
    (sel 1, chop 0), (sel 1, chop 1), (sel 2, chop 0) ..., and skewed the readings of sel 1
    with chop 0 and 1 after B moved later by skew. Readings are signed so that a late B
    reads positive. Returns the gains and offsets[chop][sel - 1].
    """
    lateness = _vector(lateness, "lateness", 3)
    base = _vector(base, "readings", 6)
    skewed = _vector(skewed, "skewed readings", 2)
    if lateness.size != 3 or base.size != 6 or skewed.size != 2:
        raise MeasureError("3 latenesses, 6 readings and 2 skewed readings needed")
    gain = [(skewed[chop] - base[chop]) / _scalar(skew, "skew") for chop in (0, 1)]
    if min(gain) <= 0:
        raise MeasureError(f"the detector reads a later B as earlier (gain {gain[0]:.4g} and {gain[1]:.4g} V/deg)")
    offsets = tuple(tuple(float(lateness[sel] - base[2 * sel + chop] / gain[chop]) for sel in range(3))
                    for chop in (0, 1))
    return gain, offsets

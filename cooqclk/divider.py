"""Count and delay figures of the feedback divider tspc_div16."""

import numpy as np

from cooqclk.measure import MeasureError, _edges, _scalar, _waveform, chain_delay


def stage_word(levels, vdd):
    """The word {s3, s2, s1, s0} from the four stage voltages, s0 first."""
    vdd = _scalar(vdd, "vdd")
    if len(levels) != 4:
        raise MeasureError(f"a stage word needs four levels, got {len(levels)}")
    word = 0
    for bit, level in enumerate(levels):
        level = _scalar(level, f"s{bit}")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"s{bit} sits at {level:.3f} V, between the logic levels")
        word |= int(level > 0.5 * vdd) << bit
    return word


def fine_count(div_rises, word_before, word_after):
    """Gated clock edges in a stopped-to-stopped window, from div and the stage words.

    The stage word counts down once an edge and div rises at the step from 0 to 15,
    so the count is 16 a div rise plus the signed fall of the word.
    """
    for name, word in (("word_before", word_before), ("word_after", word_after)):
        if int(word) != word or not 0 <= word <= 15:
            raise MeasureError(f"{name} must be a 4-bit word, got {word!r}")
    rises = int(div_rises)
    if rises != div_rises or rises < 0:
        raise MeasureError(f"div_rises must be a whole number, got {div_rises!r}")
    return 16 * rises + int(word_before) - int(word_after)


def edges_between(edges, t0, t1):
    """Number of edges in (t0, t1]."""
    edges = np.asarray(edges, dtype=float)
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if not t1 > t0:
        raise MeasureError(f"window ({t0:.4g}, {t1:.4g}] is empty")
    return int(np.count_nonzero((edges > t0) & (edges <= t1)))


def ripple_delay(ck_rises, gclk_rises, stage_rises, div_rises):
    """Clock edge to div rise, stage by stage through the gate, the chain and the buffer.

    stage_rises holds the rising edges of s0 to s3 in order. Every list must have edges,
    so a divider that never produced div fails here.
    """
    if len(stage_rises) != 4:
        raise MeasureError(f"four stage edge lists needed, got {len(stage_rises)}")
    chain = [_edges(ck_rises, "ck_i rises"), _edges(gclk_rises, "gclk rises")]
    chain += [_edges(edges, f"s{k} rises") for k, edges in enumerate(stage_rises)]
    chain.append(_edges(div_rises, "div rises"))
    return chain_delay(chain)


def supply_power(t, current, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1], from the current of its source.

    ngspice gives a source's current flowing into its positive node, so a supply that
    delivers power shows a negative current.
    """
    t, current = _waveform(t, current)
    vdd = _scalar(vdd, "vdd")
    keep = _window(t, t0, t1)
    return -vdd * float(np.trapezoid(current[keep], t[keep])) / float(t[keep][-1] - t[keep][0])


def pin_capacitance(t, current, voltage, t0, t1, clock_hz):
    """Charge drawn into a clock pin a cycle over the clock's swing, over [t0, t1]."""
    t, current = _waveform(t, current)
    _, voltage = _waveform(t, voltage)
    clock_hz = _scalar(clock_hz, "clock_hz")
    if not clock_hz > 0:
        raise MeasureError(f"clock_hz must be positive, got {clock_hz}")
    keep = _window(t, t0, t1)
    swing = float(np.ptp(voltage[keep]))
    if swing <= 0:
        raise MeasureError("the clock does not move in the window")
    charge = float(np.trapezoid(np.clip(current[keep], 0, None), t[keep]))
    cycles = float(t[keep][-1] - t[keep][0]) * clock_hz
    return charge / cycles / swing


def _window(t, t0, t1):
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples in [{t0:.4g}, {t1:.4g}]")
    return keep


def divide_errors(clock_rises, div_rises, t0, t1, ratio=16):
    """Div periods in [t0, t1] that are not ratio clock periods, and the div rises missing there.

    The window must hold at least two div rises' worth of clock periods, so a divider
    that never toggles reads at least 2.
    """
    clock = _edges(clock_rises, "clock rises", 0)
    div = _edges(div_rises, "div rises", 0)
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    ratio = int(ratio)
    clock = clock[(clock >= t0) & (clock <= t1)]
    div = div[(div >= t0) & (div <= t1)]
    expected = (clock.size - 1) // ratio
    if expected < 2:
        raise MeasureError(f"{clock.size} clock rises in [{t0:.4g}, {t1:.4g}] s, "
                           f"at least {2 * ratio + 1} needed to judge a divide by {ratio}")
    periods = np.diff(np.searchsorted(clock, div))
    return int(np.count_nonzero(periods != ratio)) + max(expected - div.size, 0)

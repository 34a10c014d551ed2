"""Count and delay figures of the feedback divider tspc_div16."""

import numpy as np

from cooqclk.measure import MeasureError, _edges, _scalar, chain_delay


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

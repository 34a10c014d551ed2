import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import qdiv  # noqa: E402
from cooqclk import measure  # noqa: E402
from cooqclk.measure import MeasureError  # noqa: E402


def runs(settles_at):
    holds = []

    def run(hold):
        holds.append(hold)
        if hold < settles_at:
            raise MeasureError("the four phases do not settle")
        return hold

    return run, holds


def test_held_runs_once_when_settled():
    run, holds = runs(qdiv.SETTLED_STOP)
    assert qdiv.held("test", run) == qdiv.SETTLED_STOP
    assert holds == [qdiv.SETTLED_STOP]


def test_held_runs_again_for_the_long_hold():
    run, holds = runs(qdiv.LONG_STOP)
    assert qdiv.held("test", run) == qdiv.LONG_STOP
    assert holds == [qdiv.SETTLED_STOP, qdiv.LONG_STOP]
    assert qdiv.LONG_STOP > qdiv.SETTLED_STOP


def test_held_fails_when_the_long_hold_does_not_settle():
    run, holds = runs(2 * qdiv.LONG_STOP)
    with pytest.raises(MeasureError):
        qdiv.held("test", run)
    assert holds == [qdiv.SETTLED_STOP, qdiv.LONG_STOP]


def test_driven_loads_are_the_clock_squarers_without_the_bias_cell():
    driven = qdiv.neighbours(bias=False)
    assert driven.count("tspc_clock_squarer") == 4
    assert "xbias" not in driven and "tspc_dummy" not in driven
    assert "xbias" in qdiv.neighbours(bias=True)


# span figures

VDD = 1.14
TANK = 6.4e9
SPAN_STOP = qdiv.SPAN_CYCLES * 2 / TANK


def span_wave(swing=0.9, div_ratio=16, stop=SPAN_STOP):
    t = np.arange(0.0, stop + 1e-13, 5e-12)
    clock = 2 * np.pi * TANK / 2 * t
    wave = {"time": t, "v(clkp)": 0.55 + 0.45 * np.sin(2 * clock), "v(clkn)": 0.55 - 0.45 * np.sin(2 * clock)}
    for index, phase in enumerate(qdiv.PHASES):
        wave[f"v(ck_{phase})"] = VDD / 2 + swing * VDD / 2 * np.tanh(4 * np.sin(clock - index * np.pi / 2))
    wave["v(div)"] = VDD / 2 + VDD / 2 * np.tanh(8 * np.sin(clock / div_ratio - 1.0))
    return wave


def test_span_figures_of_a_clean_divider():
    result = qdiv.span_figures(span_wave(), VDD, TANK, SPAN_STOP)
    assert result["swing"] == pytest.approx(90.0, abs=0.5)
    assert result["duty_error"] < 0.1
    assert result["count_errors"] == 0
    assert "settled" in result["window"]


def test_span_figures_of_a_divider_too_small_to_count():
    wave = span_wave(swing=0.2, div_ratio=1e6)
    for phase in ("q", "qb"):
        wave[f"v(ck_{phase})"] += 0.2
    result = qdiv.span_figures(wave, VDD, TANK, SPAN_STOP)
    assert result["swing"] == pytest.approx(20.0, abs=0.5)
    assert result["duty_error"] == 50.0
    assert result["count_errors"] == 2


def test_span_figures_of_a_truncated_run_fail():
    wave = {name: values[:len(values) // 2] for name, values in span_wave().items()}
    with pytest.raises(MeasureError):
        qdiv.span_figures(wave, VDD, TANK, SPAN_STOP)


def test_span_figures_of_a_garbled_file_fail(tmp_path):
    wave = span_wave()
    path = tmp_path / "span.txt"
    rows = np.column_stack(list(wave.values()))
    lines = [" " + " ".join(wave)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        qdiv.span_figures(measure.read_wrdata(path, merge_repeats=True), VDD, TANK, SPAN_STOP)


def own(lateness, gain, offset):
    """An own run whose every selection reads gain x (lateness - offset)."""
    reading = {(sel, chop): gain[sel - 1] * (lateness[sel - 1] - offset[sel - 1][chop])
               for sel in (1, 2, 3) for chop in (0, 1)}
    return {"lateness": list(lateness), "reading": reading}


def test_own_detector_gives_back_gain_and_offset():
    gain = (0.0136, 0.0146, 0.0157)
    offset = ((1.39, 1.38), (-0.15, -0.10), (1.13, 1.16))
    gains, offsets = qdiv.own_detector(own((0.18, -0.03, 0.11), gain, offset),
                                       own((3.02, -3.84, 2.96), gain, offset))
    for sel in (1, 2, 3):
        for chop in (0, 1):
            assert gains[(sel, chop)] == pytest.approx(gain[sel - 1])
            assert offsets[(sel, chop)] == pytest.approx(offset[sel - 1][chop])
    low, high = qdiv.offset_pair(offsets)
    assert low == pytest.approx([pair[0] for pair in offset])
    assert high == pytest.approx([pair[1] for pair in offset])


def test_own_detector_fails_on_runs_too_close():
    gain = (0.014,) * 3
    offset = ((0.5, 0.5),) * 3
    with pytest.raises(MeasureError):
        qdiv.own_detector(own((0.1, 0.1, 0.1), gain, offset), own((0.5, 2.0, 2.0), gain, offset))


def test_own_detector_fails_when_a_later_b_reads_earlier():
    offset = ((0.5, 0.5),) * 3
    with pytest.raises(MeasureError):
        qdiv.own_detector(own((0.0, 0.0, 0.0), (0.014, -0.014, 0.014), offset),
                          own((2.0, -2.0, 2.0), (0.014, -0.014, 0.014), offset))


def test_core_loads_hold_the_detector_and_the_feedback_divider():
    rises, falls = qdiv.own_times()
    loads = qdiv.core_loads(1.2, qdiv.OWN_WINDOWS, rises, falls)
    assert "xqdet vdd_load 0 lclk ck_i ck_q ck_ib ck_qb sel0 sel1 chop outp outn qdet" in loads
    assert "xcmp vdd_load 0 lclk outp outn cmp latch_cmp" in loads
    assert "xdiv vdd_load 0 ck_i cnt_en div" in loads
    assert all(f"c_spine_{phase} ck_{phase} 0 200f" in loads for phase in measure.PHASES)
    assert loads.count("sg13g2_buf_4") == 1

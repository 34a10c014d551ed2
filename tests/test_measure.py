from pathlib import Path

import numpy as np
import pytest

from cooqclk import measure
from cooqclk.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 312.5e-12
REF_PERIOD = 5e-9


def four_phases(angles, cycles=12, period=PERIOD, start=40e-12):
    base = start + period * np.arange(cycles)
    return {phase: base + period * angle / 360.0 for phase, angle in angles.items()}


def square_wave(high_fraction, cycles=20, period=PERIOD, edge=20e-12, vdd=1.2, delay=30e-12):
    points = []
    for k in range(cycles):
        rise = delay + k * period
        fall = rise + high_fraction * period
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
    levels = np.tile([0.0, vdd, vdd, 0.0], cycles)
    t = np.linspace(0.0, cycles * period + delay, 40 * cycles)
    return t, np.interp(t, points, levels)


# read_wrdata

def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "quad_skew3.txt")
    assert list(data) == ["time", "v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)"]
    assert data["time"].size == 134
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(ck_ib)"][0] == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["quad_truncated.txt", "quad_garbled.txt",
                                  "time_repeat.txt", "one_row.txt", "no_such_file.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_merges_repeated_times_when_asked(tmp_path):
    rows = [(0.0, 0.0), (1e-12, 0.1), (1e-12, 0.2), (1e-12, 0.3), (2e-12, 0.4)]
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n" + "".join(f" {t:.12e} {v:.12e}\n" for t, v in rows))
    data = measure.read_wrdata(path, merge_repeats=True)
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]
    assert list(data["v(a)"]) == [0.0, 0.3, 0.4]
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_still_rejects_time_running_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 0 0\n 2e-12 1\n 1e-12 2\n 3e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, merge_repeats=True)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " v(a) v(b)\n 1 2\n 3 4\n",
    " time v(a)\n 0 0.1\n 1e-12 nan\n 2e-12 0.3\n",
    " time v(a) v(a)\n 0 1 1\n 1e-12 1 1\n",
])
def test_read_wrdata_rejects_bad_text(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# Crossings, frequency and duty cycle

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.2, 1.0])
    assert measure.crossings(t, v, 0.6) == pytest.approx([0.6, 3.5])
    assert measure.crossings(t, v, 0.6, rising=False) == pytest.approx([1.4])


def test_crossing_at_a_sample_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([4.0])


@pytest.mark.parametrize("t, v", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_frequency_of_a_sine():
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(1e-12, 3e-12, 20000))
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 6.4e9 * t + 0.3)
    assert measure.frequency(t, v, 0.6) == pytest.approx(6.4e9, rel=1e-5)
    assert measure.frequency(t, v, 0.6, skip=10, cycles=100) == pytest.approx(6.4e9, rel=1e-5)


def test_frequency_needs_a_whole_period():
    t = np.linspace(0.0, 1.2 / 6.4e9, 200)
    v = np.sin(2 * np.pi * 6.4e9 * t)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, skip=1)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, cycles=5)


@pytest.mark.parametrize("fraction", [0.48, 0.52])
def test_duty_cycle_of_a_known_square_wave(fraction):
    t, v = square_wave(fraction)
    assert measure.duty_cycle(t, v, 0.6, 0.0, t[-1]) == pytest.approx(100 * fraction, abs=0.01)


def test_duty_cycle_of_a_truncated_wave_fails():
    t, v = square_wave(0.48, cycles=5)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, 0.6, 0.0, t[-1])
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, 0.6, 1e-9, 0.5e-9)


# duty error and swing

def test_duty_error_of_a_known_square_wave():
    t, v = square_wave(0.4)
    duty, error = measure.duty_error(t, v, 0.6, 0.0, t[-1])
    assert duty == pytest.approx(40.0, abs=0.01)
    assert error == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_duty_error_of_a_wave_that_never_crosses_is_fifty(offset):
    t, v = square_wave(0.5)
    duty, error = measure.duty_error(t, 0.1 * v + 0.54 + offset, 0.6, 0.0, t[-1])
    assert duty is None
    assert error == 50.0


def test_swing_of_a_known_square_wave():
    t, v = square_wave(0.5)
    assert measure.swing_pct(t, 0.75 * v + 0.1, 1.2, 0.0, t[-1], PERIOD) == pytest.approx(75.0, abs=0.01)


def test_swing_takes_the_least_period_and_ignores_a_drifting_mean():
    t = np.linspace(0.0, 20 * PERIOD, 2001)
    amplitude = np.where(t < 10 * PERIOD, 0.3, 0.1)
    v = 0.6 + 0.2 * t / t[-1] + amplitude * np.sin(2 * np.pi * t / PERIOD)
    # 0.2 V of peak-to-peak, less the 0.005 V that the mean drifts from peak to trough
    assert measure.swing_pct(t, v, 1.2, 0.0, t[-1], PERIOD) == pytest.approx(100 * 0.195 / 1.2, abs=0.05)


def test_swing_of_a_truncated_wave_fails():
    t, v = square_wave(0.5, cycles=3)
    with pytest.raises(MeasureError):
        measure.swing_pct(t, v, 1.2, 2.5 * PERIOD, 10 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        measure.swing_pct(t, v[:-1], 1.2, 0.0, t[-1], PERIOD)


# Four phases

def test_skewed_pair_from_file():
    data = measure.read_wrdata(CASES / "quad_skew3.txt")
    t = data["time"]
    edges = {phase: measure.crossings(t, data[f"v(ck_{phase})"], 0.6) for phase in measure.PHASES}
    assert measure.spacings_deg(edges) == pytest.approx([93.0, 87.0, 90.0, 90.0], abs=0.01)
    assert measure.quad_error_deg(edges) == pytest.approx(3.0, abs=0.05)
    assert measure.phase_order_errors(edges) == 0
    for phase in measure.PHASES:
        duty = measure.duty_cycle(t, data[f"v(ck_{phase})"], 0.6, 0.0, t[-1])
        assert duty == pytest.approx(50.0, abs=0.01)


def test_swapped_quadrature_pair():
    # q and qb exchanged, so q comes a quarter period before i
    edges = four_phases({"i": 0.0, "q": 270.0, "ib": 180.0, "qb": 90.0})
    assert measure.quad_error_deg(edges) == pytest.approx(180.0, abs=0.05)
    assert measure.phase_order_errors(edges) > 0

    # i and q exchanged
    edges = four_phases({"i": 90.0, "q": 0.0, "ib": 180.0, "qb": 270.0})
    assert measure.quad_error_deg(edges) == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("angles, expected", [
    ({"i": 0.0, "q": 95.0, "ib": 181.0, "qb": 271.0}, 5.0),
    ({"i": 0.0, "q": 91.0, "ib": 182.0, "qb": 275.0}, 5.0),
])
def test_quad_error_takes_the_largest_in_either_place(angles, expected):
    assert measure.quad_error_deg(four_phases(angles)) == pytest.approx(expected, abs=0.01)


def test_spacings_use_the_window():
    edges = four_phases({"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}, cycles=30)
    late = edges["q"][15:] + PERIOD * 4 / 360
    edges["q"] = np.concatenate([edges["q"][:15], late])
    assert measure.quad_error_deg(edges, t1=edges["i"][15]) == pytest.approx(0.0, abs=1e-6)
    assert measure.quad_error_deg(edges, t0=edges["i"][15]) == pytest.approx(4.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.quad_error_deg(edges, t0=edges["i"][25])


def test_spacings_fail_on_a_dead_phase():
    edges = four_phases({"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0})
    edges["ib"] = np.array([])
    with pytest.raises(MeasureError):
        measure.quad_error_deg(edges)
    del edges["ib"]
    with pytest.raises(MeasureError):
        measure.spacings_deg(edges)


def test_phase_order_counts_missing_and_extra_edges():
    edges = four_phases({"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0})
    assert measure.phase_order_errors(edges) == 0

    missing = dict(edges, q=np.delete(edges["q"], 5))
    assert measure.phase_order_errors(missing) == 1

    extra = dict(edges, i=np.sort(np.append(edges["i"], edges["i"][4] + 10e-12)))
    assert measure.phase_order_errors(extra) == 1

    with pytest.raises(MeasureError):
        measure.phase_order_errors({phase: np.array([]) for phase in measure.PHASES})


def test_settled_start_after_a_step():
    # q sits 5 degrees late for the first 30 cycles and then on time
    cycles = 60
    step = 30
    t = np.linspace(0.0, (cycles + 1) * PERIOD, 100 * (cycles + 1))
    waves = {}
    for phase, angle in {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}.items():
        rises = 40e-12 + PERIOD * (np.arange(-1, cycles + 1) + angle / 360.0)
        if phase == "q":
            rises[: step + 1] += PERIOD * 5 / 360
        points = np.sort(np.concatenate([rises - 10e-12, rises + 10e-12,
                                         rises + PERIOD / 2 - 10e-12, rises + PERIOD / 2 + 10e-12]))
        levels = np.tile([0.0, 1.2, 1.2, 0.0], rises.size)
        waves[phase] = np.interp(t, points, levels)

    i_edges = measure.crossings(t, waves["i"], 0.6)
    start = measure.settled_start(t, waves, 0.6)
    assert start == pytest.approx(i_edges[step], abs=1e-15)
    start = measure.settled_start(t, waves, 0.6, gap_s=10 * PERIOD)
    assert start == pytest.approx(i_edges[step], abs=1e-15)


def test_settled_start_fails_on_a_drift():
    cycles = 60
    t = np.linspace(0.0, (cycles + 1) * PERIOD, 100 * (cycles + 1))
    waves = {}
    for phase, angle in {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}.items():
        rises = 40e-12 + PERIOD * (np.arange(-1, cycles + 1) + angle / 360.0)
        if phase == "q":
            rises += PERIOD * 0.1 * np.arange(rises.size) / 360
        points = np.sort(np.concatenate([rises - 10e-12, rises + 10e-12,
                                         rises + PERIOD / 2 - 10e-12, rises + PERIOD / 2 + 10e-12]))
        waves[phase] = np.interp(t, points, np.tile([0.0, 1.2, 1.2, 0.0], rises.size))
    with pytest.raises(MeasureError):
        measure.settled_start(t, waves, 0.6)


# Loop

def test_phase_errors_sign_and_pairing():
    ref = 1e-9 + REF_PERIOD * np.arange(6)
    expected = np.array([100e-12, 80e-12, -20e-12, 2.4e-9, -2.4e-9, 0.0])
    div = np.sort(ref + expected)
    assert measure.phase_errors(ref, div) == pytest.approx(expected, abs=1e-16)


def test_phase_errors_need_a_divider_edge_for_every_reference_edge():
    ref = 1e-9 + REF_PERIOD * np.arange(6)
    div = ref + 100e-12
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.delete(div, 3))
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, div[:-1])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref + 2.6e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref[:1], div[:1])


def test_phase_errors_pair_each_divider_edge_once():
    # After a long reference gap, the edge at 1.45 ns is the nearest for both 1 ns and 2 ns
    ref = np.array([0.0, 1e-9, 2e-9, 10e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.array([0.1e-9, 1.45e-9, 10.1e-9]))


def test_held_cycles_after_a_step():
    # The window holds no 100 ps value from cycle 29 on, so 21 of 50 cycles are held
    errors = np.concatenate([np.full(20, 100e-12), np.zeros(30)])
    assert measure.held_cycles(errors) == 21


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_held_cycles_of_a_decaying_error(sign):
    # Cycle 11 is the first whose 10-cycle mean (4.995 ps) lies within 5 ps of its error
    errors = sign * 100e-12 * 0.5 ** np.arange(40)
    assert measure.held_cycles(errors) == 29


def test_held_cycles_reject_a_static_offset():
    assert measure.held_cycles(np.full(40, 30e-12)) == 0
    assert measure.held_cycles(np.full(40, 20e-12)) == 31


def test_held_cycles_reject_short_or_bad_input():
    with pytest.raises(MeasureError):
        measure.held_cycles(np.zeros(9))
    with pytest.raises(MeasureError):
        measure.held_cycles(np.append(np.zeros(20), np.nan))


def oscillator_edges(ref, n=32):
    return (ref[:-1, None] + (np.arange(n) + 0.5) * np.diff(ref)[:, None] / n).ravel()


def test_count_errors():
    ref = REF_PERIOD * np.arange(12)
    osc = oscillator_edges(ref)
    assert measure.count_errors(ref, osc) == 0
    assert measure.count_errors(ref, np.delete(osc, 6 * 32 + 7)) == 1
    assert measure.count_errors(ref, np.delete(osc, 1 * 32 + 7)) == 0
    assert measure.count_errors(ref, np.sort(np.append(osc, ref[8] + 1e-12))) == 1
    assert measure.count_errors(ref, oscillator_edges(ref, 33)) == 8
    assert measure.count_errors(ref, np.array([])) == 8


def test_count_errors_need_cycles_after_the_skip():
    ref = REF_PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        measure.count_errors(ref, oscillator_edges(ref))


def test_correction_ratio():
    correcting = 100e-12 * 0.8 ** np.arange(20)
    assert measure.correction_ratio(correcting) == pytest.approx(0.8 ** 10)
    overshooting = 100e-12 * (-0.8) ** np.arange(20)
    assert measure.correction_ratio(overshooting) == pytest.approx(0.8 ** 10)

    # a pump of the wrong sign pushes the error away
    diverging = -100e-12 * 1.05 ** np.arange(20)
    assert measure.correction_ratio(diverging) == pytest.approx(1.05 ** 10)
    assert measure.correction_ratio(diverging) > 1


def test_correction_ratio_fails_without_a_start():
    with pytest.raises(MeasureError):
        measure.correction_ratio(np.append(0.0, np.full(20, 10e-12)))
    with pytest.raises(MeasureError):
        measure.correction_ratio(np.full(10, 10e-12))


# Oscillator bands

BANDS = [(0, 6.20e9, 6.25e9), (1, 6.24e9, 6.29e9), (2, 6.27e9, 6.33e9), (3, 6.325e9, 6.38e9)]


def test_band_coverage():
    assert measure.f_low(BANDS) == pytest.approx(6.20e9)
    assert measure.f_high(BANDS) == pytest.approx(6.38e9)
    assert measure.f_low(BANDS[::-1]) == pytest.approx(6.20e9)
    assert measure.f_high(BANDS[::-1]) == pytest.approx(6.38e9)


def test_overlap_least_first_and_last():
    first = [(0, 6.20e9, 6.25e9), (1, 6.248e9, 6.30e9), (2, 6.28e9, 6.35e9)]
    last = [(0, 6.20e9, 6.25e9), (1, 6.23e9, 6.30e9), (2, 6.298e9, 6.35e9)]
    assert measure.overlap_mhz(first) == pytest.approx(2.0)
    assert measure.overlap_mhz(last) == pytest.approx(2.0)
    assert measure.overlap_mhz(first[::-1]) == pytest.approx(2.0)
    assert measure.overlap_mhz(BANDS) == pytest.approx(5.0)


def test_overlap_orders_by_frequency_and_reports_a_gap():
    # a binary bank can run its codes downwards in frequency
    bands = [(0, 6.35e9, 6.30e9), (1, 6.31e9, 6.26e9), (2, 6.25e9, 6.20e9)]
    assert measure.overlap_mhz(bands) == pytest.approx(-10.0)


def test_band_input_errors():
    with pytest.raises(MeasureError):
        measure.overlap_mhz(BANDS[:1])
    with pytest.raises(MeasureError):
        measure.f_low([])
    with pytest.raises(MeasureError):
        measure.f_low([(0, 6.2e9, float("nan"))])
    with pytest.raises(MeasureError):
        measure.overlap_mhz([(0, 6.2e9, 6.3e9), (0, 6.25e9, 6.35e9)])


def test_kvco_slope():
    assert measure.kvco_slope(6.385e9, 6.415e9, 0.45, 0.65) == pytest.approx(150.0)
    assert measure.kvco_slope(6.415e9, 6.385e9, 0.45, 0.65) == pytest.approx(-150.0)
    with pytest.raises(MeasureError):
        measure.kvco_slope(6.3e9, 6.4e9, 0.6, 0.6)


# Reference spur

def ripple_record(amplitude, fref=200e6, periods=40, drift=1e4, seed=3):
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(1e-12, 4e-12, int(periods / fref / 2.5e-12)))
    v = (0.6 + drift * t + amplitude * np.sin(2 * np.pi * fref * t + 0.7)
         + 0.5e-3 * np.sin(4 * np.pi * fref * t))
    return t, v


def test_spur_of_a_known_ripple():
    # 150 MHz/V x 1 mV / 400 MHz is 3.75e-4, or -68.52 dBc
    t, v = ripple_record(1e-3)
    assert measure.spur_dbc(t, v, 200e6, 150e6) == pytest.approx(-68.52, abs=0.05)
    t, v = ripple_record(2e-3)
    assert measure.spur_dbc(t, v, 200e6, 150e6) == pytest.approx(-62.50, abs=0.05)


def test_spur_fails_without_ripple_or_periods():
    t = np.linspace(0.0, 50e-9, 5000)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.full(t.size, 0.6), 200e6, 150e6)
    t, v = ripple_record(1e-3, periods=1.5)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 200e6, 150e6)


# Worst case

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_max_in_either_place(values):
    assert measure.worst(values, max) == 3.0


@pytest.mark.parametrize("values", [[47.5, 49.0, 48.0], [49.0, 48.0, 47.5]])
def test_worst_min_in_either_place(values):
    assert measure.worst(values, min) == 47.5


def test_worst_rejects_empty_or_bad_input():
    with pytest.raises(MeasureError):
        measure.worst([], max)
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], max)
    with pytest.raises(MeasureError):
        measure.worst([1.0, 2.0], sorted)

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cooqclk import qtrim, trim
from cooqclk.measure import MeasureError

FREQ = 6.4e9
PERIOD = 1 / FREQ


def sine(amplitude, phase=0.0, common=0.0, cycles=20, points=80):
    t = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    return t, common + amplitude * np.cos(2 * np.pi * FREQ * t + phase)


def linear_curves(q_shift=0.0, ib_shift=0.0, qb_shift=0.0, step=0.25):
    codes = np.array([0, 16, 32, 48, 63])
    return trim.TrimCurves(codes, {
        "q": 90 + q_shift + step * (codes - 32),
        "ib": 180 + ib_shift + step * (codes - 32),
        "qb": 270 + qb_shift + step * (codes - 32),
    })


# phasor

def test_phasor_amplitude_and_phase():
    t, v = sine(0.4, phase=0.5, common=0.52)
    value = trim.phasor(t, v - 0.52, FREQ, t[0], t[-1])
    assert abs(value) == pytest.approx(0.4, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-3)


def test_phasor_ignores_a_second_harmonic():
    t, v = sine(0.4)
    v = v + 0.2 * np.cos(4 * np.pi * FREQ * t)
    assert abs(trim.phasor(t, v, FREQ, t[0], t[-1])) == pytest.approx(0.4, rel=1e-3)


def test_phasor_needs_a_whole_period():
    t, v = sine(0.4, cycles=3)
    with pytest.raises(MeasureError):
        trim.phasor(t, v, FREQ, t[0], t[0] + 0.5 * PERIOD)


def test_phasor_rejects_a_garbled_wave():
    t, v = sine(0.4)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        trim.phasor(t, v, FREQ, t[0], t[-1])


# tank figures

def tank(amplitude=0.45, common=0.52, conductance=0.2e-3, capacitance=50e-15):
    t, wave = sine(amplitude)
    outp = common + wave
    outn = common - wave
    # the divider's current, G v + C dv/dt
    slope = -amplitude * 2 * np.pi * FREQ * np.sin(2 * np.pi * FREQ * t)
    probe = conductance * wave + capacitance * slope
    return t, outp, outn, probe


def test_tank_figures_known_tank():
    t, outp, outn, probe = tank()
    found = trim.tank_figures(t, outp, outn, probe, FREQ, t[0], t[-1])
    assert found["freq"] == pytest.approx(FREQ, rel=1e-4)
    assert found["common"] == pytest.approx(0.52, abs=1e-3)
    assert found["amplitude"] == pytest.approx(0.45, rel=1e-3)
    assert found["admittance"].real == pytest.approx(0.2e-3, rel=1e-2)
    assert found["admittance"].imag / (2 * np.pi * FREQ) == pytest.approx(50e-15, rel=1e-2)


def test_tank_figures_dead_oscillator_fails():
    t, outp, outn, probe = tank(amplitude=0.01)
    with pytest.raises(MeasureError):
        trim.tank_figures(t, outp, outn, probe, FREQ, t[0], t[-1])


def test_tank_figures_truncated_record_fails():
    t, outp, outn, probe = tank()
    keep = t < 1.5 * PERIOD
    with pytest.raises(MeasureError):
        trim.tank_figures(t[keep], outp[keep], outn[keep], probe[keep], FREQ, t[0], t[-1])


# tank replica

def test_tank_drive_tunes_and_matches_the_loss():
    coil_l, coil_r = 0.8e-9, 3.2
    drive = trim.tank_drive(FREQ, 0.45, 0.2e-3 + 1j * 2 * np.pi * FREQ * 50e-15, coil_l, coil_r, 38e-15, 1e3)
    omega = 2 * np.pi * FREQ
    coil = 2 / (coil_r + 1j * omega * coil_l)
    total = coil + 0.2e-3 + 1j * omega * (50e-15 + 38e-15 + drive["capacitance"]) + 1e-3
    assert abs(total.imag) < 1e-9
    assert drive["current"] == pytest.approx(0.45 * total.real, rel=1e-9)
    # about 1.4 pF a side for 0.8 nH at 6.4 GHz
    assert 1.2e-12 < drive["capacitance"] < 1.6e-12


def test_tank_drive_out_of_reach_fails():
    with pytest.raises(MeasureError):
        trim.tank_drive(FREQ, 0.45, 1j * 2 * np.pi * FREQ * 2e-12, 0.8e-9, 3.2, 38e-15, 1e3)


# curves and decisions

def test_curves_interpolate_and_close_the_turn():
    curves = linear_curves(q_shift=2.0)
    assert curves.angle("q", 24) == pytest.approx(90.0)
    spacing = curves.spacings((24, 32, 32))
    assert spacing == pytest.approx([90, 90, 90, 90])
    assert sum(curves.spacings((5, 40, 60))) == pytest.approx(360)
    assert curves.quad_error((32, 32, 32)) == pytest.approx(2.0)
    assert curves.step_deg("ib") == pytest.approx(0.25)


def test_curves_reject_codes_out_of_order():
    with pytest.raises(MeasureError):
        trim.TrimCurves([0, 32, 16, 63], {phase: [0, 1, 2, 3] for phase in trim.TRIMMED})


def test_curves_need_the_whole_range_and_every_phase():
    with pytest.raises(MeasureError):
        trim.TrimCurves([0, 32, 48], {phase: [0, 1, 2] for phase in trim.TRIMMED})
    with pytest.raises(MeasureError):
        trim.TrimCurves([0, 63], {"q": [0, 1], "ib": [0, 1]})


@pytest.mark.parametrize("sel, expected", [(1, 2.0), (2, -1.5), (3, 1.0)])
def test_lateness_of_each_selection(sel, expected):
    # i->q 92, q->ib 88, ib->qb 91, qb->i 89
    assert trim.lateness_deg([92, 88, 91, 89], sel) == pytest.approx(expected)


def test_lateness_rejects_idle_selection():
    with pytest.raises(MeasureError):
        trim.lateness_deg([90, 90, 90, 90], 0)


# detector

def trapezoids(rise, fall, cycles=12, vdd=1.2):
    points, levels = [], []
    for k in range(cycles):
        start = 20e-12 + k * PERIOD
        points += [start, start + rise, start + PERIOD / 2, start + PERIOD / 2 + fall]
        levels += [0.0, vdd, vdd, 0.0]
    t = np.linspace(0, cycles * PERIOD, cycles * 400)
    return t, np.interp(t, points, levels)


def test_edge_time_tells_rise_from_fall():
    t, v = trapezoids(rise=60e-12, fall=30e-12)
    assert trim.edge_time(t, v, 1.2, t[0], t[-1], True) == pytest.approx(60e-12, rel=0.02)
    assert trim.edge_time(t, v, 1.2, t[0], t[-1], False) == pytest.approx(30e-12, rel=0.02)
    t, v = trapezoids(rise=30e-12, fall=60e-12)
    assert trim.edge_time(t, v, 1.2, t[0], t[-1], True) == pytest.approx(30e-12, rel=0.02)
    assert trim.edge_time(t, v, 1.2, t[0], t[-1], False) == pytest.approx(60e-12, rel=0.02)


def test_edge_time_needs_whole_edges():
    t, v = trapezoids(rise=60e-12, fall=30e-12, cycles=2)
    with pytest.raises(MeasureError):
        trim.edge_time(t, v, 1.2, t[0], t[-1], True)


def test_chop_balance_known_answer():
    # sel 1 chop low has 10 mV/deg and a balance at +0.2 deg, sel 3 chop high 5 mV/deg at -0.4 deg
    gains = np.array([10, 12, 14, 16, 18, 5]) * 1e-3
    balance = np.array([0.2, 0.1, 0.0, -0.1, 0.3, -0.4])
    early = gains * (-0.5 - balance)
    late = gains * (0.5 - balance)
    found, low, high = trim.chop_balance(early, late, 0.5)
    assert found == pytest.approx(gains)
    assert low == pytest.approx([0.2, 0.0, 0.3])
    assert high == pytest.approx([0.1, -0.1, -0.4])


def test_chop_balance_backwards_gain_fails():
    with pytest.raises(MeasureError):
        trim.chop_balance([1e-3] * 6, [1e-3] * 5 + [-1e-3], 0.5)


def test_chop_balance_short_readings_fail():
    with pytest.raises(MeasureError):
        trim.chop_balance([1e-3] * 5, [2e-3] * 5, 0.5)


def window_wave(falls, closes, ends, vdd=1.2):
    """outp falls to each end value while the window is open; en_b rises at each close."""
    t = np.linspace(0, falls[-1] + 3e-9, 20001)
    outp = np.full(t.size, vdd)
    window_end = np.full(t.size, vdd)
    for fall, close, end in zip(falls, closes, ends):
        opened = fall - 5e-9
        inside = (t >= opened) & (t < close)
        outp[inside] = vdd - (vdd - end) * (t[inside] - opened) / (close - opened)
        outp[(t >= close) & (t < close + 2e-9)] = end
        window_end[inside] = 0.0
    return t, outp, window_end


def test_window_readings_read_after_each_close():
    falls, closes, ends = [7e-9, 17e-9], [7.6e-9, 17.5e-9], [0.7, 0.8]
    t, outp, window_end = window_wave(falls, closes, ends)
    found = trim.window_readings(t, outp, np.full(t.size, 0.75), window_end, 1.2, falls, 100e-12)
    assert found["close"] == pytest.approx(closes, abs=2e-12)
    assert found["difference"] == pytest.approx([-0.05, 0.05], abs=1e-3)


def test_window_readings_fail_when_a_window_never_closes():
    t, outp, window_end = window_wave([7e-9, 17e-9], [7.6e-9, 17.5e-9], [0.7, 0.8])
    window_end[(t > 15e-9)] = 0.0
    with pytest.raises(MeasureError):
        trim.window_readings(t, outp, outp, window_end, 1.2, [7e-9, 17e-9], 100e-12)


def test_paused_time_keeps_the_phase_of_every_window():
    period = 312.5e-12
    rises = [2e-9, 12e-9, 22e-9 + 0.25 * period]
    falls = [rise + 5e-9 for rise in rises]
    corners = trim.paused_time(rises, falls, period, 100e-12, 1e-9, 1.3e-9)
    times, clock = (np.array(values) for values in zip(*corners))
    assert np.all(np.diff(times) > 0)
    for rise, fall in zip(rises, falls):
        # running: the phase clock moves with time and keeps its angle modulo a period
        for moment in (rise - 0.9e-9, rise, fall + 1.2e-9):
            lag = moment - np.interp(moment, times, clock)
            assert lag / period == pytest.approx(round(lag / period), abs=1e-6)
            assert np.interp(moment + 1e-12, times, clock) - np.interp(moment, times, clock) == pytest.approx(1e-12, rel=1e-3)
    # standing still between windows, an eighth of a period past an edge
    held = np.interp([9.5e-9, 9.7e-9], times, clock)
    assert held[0] == held[1]
    assert ((held[0] - 100e-12) / period) % 1 == pytest.approx(0.125, abs=1e-6)


def test_paused_time_rejects_windows_too_close():
    with pytest.raises(MeasureError):
        trim.paused_time([2e-9, 4e-9], [3.5e-9, 5.5e-9], 312.5e-12, 100e-12, 1e-9, 1.3e-9)


def evaluate(expression, t):
    def pwl(x, *pairs):
        return np.interp(x, pairs[0::2], pairs[1::2])
    return eval(expression, {"pwl": pwl, "tanh": np.tanh, "sin": np.sin, "time": t})


def test_phase_expression_rises_at_its_angle_with_its_duty_and_edge():
    period = 312.5e-12
    t = np.linspace(0, 20 * period, 200001)
    clock = [(0.0, 0.0), (1.0, 1.0)]
    v = evaluate(trim.phase_expression(1.2, period, 0.0, 90, 0.45, 15e-12, clock), t)
    rises = trim.crossings(t, v, 0.6)
    assert (rises[3] % period) / period * 360 == pytest.approx(90, abs=0.05)
    assert trim.edge_time(t, v, 1.2, 0, t[-1], True) * 0.6 == pytest.approx(15e-12, rel=0.03)
    assert v[(t > period) & (t < 19 * period)].mean() / 1.2 == pytest.approx(0.45, abs=0.01)
    # a skew of 2 deg moves the rise later by 2 deg
    skewed = evaluate(trim.phase_expression(1.2, period, 0.0, 90, 0.45, 15e-12, clock, [(0.0, 2.0), (1.0, 2.0)]), t)
    later = trim.crossings(t, skewed, 0.6)
    assert (later[3] - rises[3]) / period * 360 == pytest.approx(2.0, abs=0.05)


def test_phase_expression_rejects_a_bad_duty():
    with pytest.raises(MeasureError):
        trim.phase_expression(1.2, 312.5e-12, 0.0, 0, 0.9, 15e-12, [(0.0, 0.0), (1.0, 1.0)])


def staircase(step, rate_before, rate_after, pulses=16, split_after=8, period=312.5e-12):
    """Capacitor falling by a charge share at the opening, then one step a period."""
    opened = 1e-9
    t = np.linspace(0, opened + (pulses + 2) * period, 40001)
    v = np.full(t.size, 1.2)
    v[t >= opened] -= step
    for k in range(pulses):
        middle = opened + (k + 0.5) * period
        v[t >= middle] -= rate_before if k < split_after else rate_after
    return t, v, opened, opened + pulses * period, opened + split_after * period


def test_window_segments_known_answer():
    t, v, opened, closed, split = staircase(0.05, 0.020, 0.021)
    found = trim.window_segments(t, v, opened, closed, split, 312.5e-12, 2, 100e-12)
    assert found["pulses"] == 16 and found["before"] == 8
    assert found["rate_before"] == pytest.approx(0.020, abs=1e-6)
    assert found["rate_after"] == pytest.approx(0.021, abs=1e-6)
    assert found["drop"] == pytest.approx(0.05 + 8 * 0.020 + 8 * 0.021, abs=1e-6)


def test_window_segments_need_pulses_on_both_sides():
    t, v, opened, closed, _ = staircase(0.05, 0.020, 0.021)
    with pytest.raises(MeasureError):
        trim.window_segments(t, v, opened, closed, opened + 312.5e-12, 312.5e-12, 2, 100e-12)


def window_case(per_degree=(0.5e-3, 0.6e-3), widths=(0.0, 0.2, -0.1, 0.3), steps=(0.04, 0.05),
                offsets=(0.002, -0.001), skew=3.0, pulses=(16, 17, 16, 17, 16, 17)):
    """Each capacitor loses a step at the opening and per_degree x (stack width in deg) + its offset a pulse."""
    windows = [(sel, chop) for sel in (1, 2, 3) for chop in (0, 1)]
    segments = []
    for (sel, chop), count in zip(windows, pulses):
        pair = []
        for path, stack in enumerate(trim.stacks(sel, chop)):
            rate = 0.02 + per_degree[path] * widths[stack] + offsets[path]
            change = {0: -skew, 3: skew}.get(stack, 0.0) * per_degree[path]
            pair.append({"drop": steps[path] + 8 * rate + (count - 8) * (rate + change), "pulses": count,
                         "before": 8, "rate_before": rate, "rate_after": rate + change})
        segments.append(pair)
    return segments, windows


def test_window_offsets_known_answer():
    per_degree, widths, steps, offsets = (0.5e-3, 0.6e-3), (0.0, 0.2, -0.1, 0.3), (0.04, 0.05), (0.002, -0.001)
    segments, windows = window_case(per_degree, widths, steps, offsets)
    low, high, gain = trim.window_offsets(segments, windows, 3.0, 16)
    assert gain == pytest.approx(16 * sum(per_degree))
    drop = [[steps[path] + 16 * (0.02 + per_degree[path] * widths[stack] + offsets[path]) for stack in range(4)]
            for path in (0, 1)]
    for sel in (1, 2, 3):
        a, b = (sel - 1) % 4, sel % 4
        assert low[sel - 1] == pytest.approx(-(drop[0][a] - drop[1][b]) / gain)
        assert high[sel - 1] == pytest.approx(-(drop[1][a] - drop[0][b]) / gain)
    # a wider A to B stack reads as a later B, so the balance moves early
    wide, _ = window_case(widths=(1.0, 0.0, 0.0, 0.0), offsets=(0.0, 0.0), steps=(0.0, 0.0))
    low, high, _ = trim.window_offsets(wide, windows, 3.0, 16)
    assert low[0] < 0 and high[0] < 0


def test_window_offsets_need_every_selection_and_chop():
    segments, windows = window_case()
    with pytest.raises(MeasureError):
        trim.window_offsets(segments[:5], windows[:5], 3.0, 16)


def test_window_offsets_backwards_gain_fails():
    segments, windows = window_case(per_degree=(-0.5e-3, -0.6e-3))
    with pytest.raises(MeasureError):
        trim.window_offsets(segments, windows, 3.0, 16)


# trim search harness

def test_parse_harness_output():
    found = qtrim.parse("trq = 24\ntrib = 32\ntrqb = 40\ndone = 1\nfail = 0\ncycles = 316\n")
    assert found == {"codes": (24, 32, 40), "done": 1, "fail": 0, "cycles": 316}


def test_parse_harness_output_missing_a_code_fails():
    with pytest.raises(MeasureError):
        qtrim.parse("trq = 24\ntrqb = 40\ndone = 1\nfail = 0\ncycles = 316\n")


class Runner:
    def __init__(self, folder):
        self.folder = folder

    def command(self, name, argv):
        done = subprocess.run(argv, cwd=self.folder, capture_output=True, text=True)
        return done.returncode, done.stdout + done.stderr


def test_search_finds_a_known_skew(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    # q 2 deg late and qb 1.5 deg early at code 32, so q wants 24 and qb 38
    curves = linear_curves(q_shift=2.0, qb_shift=-1.5)
    found = qtrim.run_search(Runner(tmp_path), curves, ((0.0,) * 3, (0.0,) * 3))
    assert found["done"] == 1 and found["fail"] == 0
    q, ib, qb = found["codes"]
    assert abs(q - 24) <= 1 and abs(ib - 32) <= 1 and abs(qb - 38) <= 1
    assert curves.quad_error(found["codes"]) < 0.5

    # a chop-low offset of +1 deg and chop-high of -1 deg cancel in the mean
    found = qtrim.run_search(Runner(tmp_path), curves, ((1.0,) * 3, (-1.0,) * 3))
    assert curves.quad_error(found["codes"]) < 0.5

    # the same offset with both chops is not cancelled: every B ends about 1 deg late
    found = qtrim.run_search(Runner(tmp_path), curves, ((1.0,) * 3, (1.0,) * 3))
    assert curves.quad_error(found["codes"]) > 1.0


def test_make_lists_reads_each_list():
    text = ("VM_CLASSES_FAST += \\\n  Vqtrim \\\n  Vqtrim___024root__0 \\\n\n"
            "VM_SUPPORT_FAST += \\\n\n"
            "VM_GLOBAL_FAST += \\\n  verilated \\\n  verilated_threads \\\n\n")
    lists = qtrim.make_lists(text)
    assert lists["VM_CLASSES_FAST"] == ["Vqtrim", "Vqtrim___024root__0"]
    assert lists["VM_GLOBAL_FAST"] == ["verilated", "verilated_threads"]
    assert lists["VM_SUPPORT_FAST"] == []


def test_unity_source_without_runtime_fails(tmp_path):
    with pytest.raises(MeasureError):
        qtrim.unity_source(tmp_path, tmp_path, {"VM_CLASSES_FAST": ["Vqtrim"]})


def test_unity_source_with_a_missing_file_fails(tmp_path):
    (tmp_path / "Vqtrim.cpp").write_text("")
    with pytest.raises(MeasureError):
        qtrim.unity_source(tmp_path, tmp_path, {"VM_CLASSES_FAST": ["Vqtrim"], "VM_GLOBAL_FAST": ["verilated"]})

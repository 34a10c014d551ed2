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


def test_detector_offsets_known_answer():
    # gain 10 mV/deg with chop low and 5 mV/deg with chop high, B 0.5 deg late for sel 1
    lateness = [0.5, 0.0, -0.2]
    offsets = [[0.1, -0.3, 0.4], [0.2, 0.0, -0.5]]
    gains = [10e-3, 5e-3]
    base = [gains[chop] * (lateness[sel] - offsets[chop][sel]) for sel in range(3) for chop in (0, 1)]
    skewed = [base[0] + gains[0], base[1] + gains[1]]
    gain, found = trim.detector_offsets(lateness, base, skewed, 1.0)
    assert gain == pytest.approx(gains)
    assert np.array(found) == pytest.approx(np.array(offsets))


def test_detector_offsets_backwards_gain_fails():
    with pytest.raises(MeasureError):
        trim.detector_offsets([0, 0, 0], [1e-3] * 6, [0.5e-3, 2e-3], 1.0)


def test_detector_offsets_short_readings_fail():
    with pytest.raises(MeasureError):
        trim.detector_offsets([0, 0, 0], [1e-3] * 5, [2e-3, 2e-3], 1.0)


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


@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")
def test_search_finds_a_known_skew(tmp_path):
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

import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cooqclk.model import (Loop, continuous_step, discrete_step, fit_gain, open_loop,
                           phase_margin_deg, settled_cycle, sweep, unity_gain_hz, worst_loop)

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


# open loop

def test_margin_without_lag_is_zero_minus_pole():
    loop = Loop()
    w = 2 * math.pi * unity_gain_hz(loop, lag=False)
    expected = math.degrees(math.atan(w * loop.r * loop.c1) - math.atan(w * loop.r * loop.cs))
    assert phase_margin_deg(loop, lag=False) == pytest.approx(expected, abs=1e-6)
    # by hand: wc = 20.49 Mrad/s, atan(4.063) - atan(0.2041) = 76.17 - 11.53 deg
    assert phase_margin_deg(loop, lag=False) == pytest.approx(64.64, abs=0.05)


def test_nominal_loop():
    loop = Loop()
    assert abs(open_loop(loop, 2j * math.pi * unity_gain_hz(loop))) == pytest.approx(1, abs=1e-9)
    assert unity_gain_hz(loop) / 1e6 == pytest.approx(3.26, abs=0.01)
    assert phase_margin_deg(loop) == pytest.approx(60.8, abs=0.1)


def test_lag_costs_wc_times_delay():
    loop = Loop()
    w = 2 * math.pi * unity_gain_hz(loop)
    cost = phase_margin_deg(loop, lag=False) - phase_margin_deg(loop)
    assert cost == pytest.approx(math.degrees(w * (loop.t / 2 + loop.td)), abs=1e-6)


def test_double_pump_current_nearly_doubles_bandwidth():
    loop = Loop()
    ratio = unity_gain_hz(replace(loop, icp=2 * loop.icp)) / unity_gain_hz(loop)
    assert 1.7 < ratio < 2.0
    ratio = unity_gain_hz(replace(loop, icp=loop.icp / 2)) / unity_gain_hz(loop)
    assert 0.5 < ratio < 0.6


# step responses

def test_worst_loop_in_both_orders():
    window = (2e6, 5e6)
    # 4.9 MHz is 0.1 MHz from the top, 2.2 MHz 0.2 MHz from the bottom
    points = [(3.3e6, 57.2), (4.9e6, 55.6), (2.2e6, 56.1)]
    assert worst_loop(points, window) == (4.9e6, 55.6)
    assert worst_loop(points[::-1], window) == (4.9e6, 55.6)
    points = [(2.05e6, 58.0), (4.8e6, 54.9)]
    assert worst_loop(points, window) == (2.05e6, 54.9)
    assert worst_loop(points[::-1], window) == (2.05e6, 54.9)
    # a bandwidth outside the window is the furthest gone
    assert worst_loop([(5.3e6, 60.0), (2.0e6, 61.0)], window) == (5.3e6, 60.0)
    assert worst_loop([(2.0e6, 61.0), (5.3e6, 60.0)], window) == (5.3e6, 60.0)
    with pytest.raises(ValueError):
        worst_loop([], window)


def test_discrete_step_decays():
    errors = discrete_step(Loop(), 400, 100e-12)
    assert errors[0] == pytest.approx(100e-12)
    assert abs(errors[10]) < 0.6 * errors[0]
    assert np.all(np.abs(errors[300:]) < 1e-12)
    # by the design review, -16 ps at cycle 40 and 77 to 134 cycles to stay within a few ps
    assert errors[40] == pytest.approx(-16e-12, abs=1e-12)
    assert 77 <= settled_cycle(errors) <= 134


def test_discrete_step_reverses_with_kvco():
    loop = Loop()
    errors = discrete_step(replace(loop, kvco=-loop.kvco), 20, 100e-12)
    assert errors[10] > 1.2 * errors[0]
    errors = discrete_step(loop, 20, -100e-12)
    assert -0.6 * 100e-12 < errors[10] < 0


def test_discrete_step_follows_frequency_offset():
    loop = Loop()
    # vctrl 10 mV high is 1.5 MHz fast, so the divider pulls 1.17 ps ahead in the first cycle
    errors = discrete_step(loop, 1, 0.0, dv=0.01)
    assert errors[1] == pytest.approx(-0.01 * loop.kvco / (loop.n * loop.fref) * loop.t, rel=0.02)


def test_discrete_and_continuous_agree():
    loop = Loop()
    difference = discrete_step(loop, 150, 100e-12) - continuous_step(loop, 150, 100e-12)
    # The continuous lag holds back the first cycles, where the sampled pump has already acted.
    assert np.max(np.abs(difference)) < 10e-12
    assert np.max(np.abs(difference[20:])) < 2e-12


def test_delay_slows_first_cycle():
    loop = Loop()
    early = discrete_step(replace(loop, td=0.0), 2, 100e-12)
    late = discrete_step(replace(loop, td=3e-9), 2, 100e-12)
    assert early[1] < late[1]
    whole_cycle = discrete_step(replace(loop, td=6e-9), 2, 100e-12)
    assert whole_cycle[1] == pytest.approx(100e-12)


def test_settled_cycle():
    band = 5e-12
    assert settled_cycle(np.array([10, -6, 4, 6, 3, 1]) * 1e-12, band) == 4
    assert settled_cycle(np.array([1, 2, 3]) * 1e-12, band) == 0
    assert settled_cycle(np.array([10, 3, 7]) * 1e-12, band) is None


def test_fit_recovers_gain():
    loop = Loop()
    measured = discrete_step(replace(loop, icp=1.3 * loop.icp), 100, 100e-12, dv=0.005)
    assert fit_gain(loop, measured, dv=0.005) == pytest.approx(1.3, rel=1e-3)
    measured = discrete_step(replace(loop, icp=0.7 * loop.icp), 100, 100e-12)
    assert fit_gain(loop, measured) == pytest.approx(0.7, rel=1e-3)


def test_fit_refuses_diverging_response():
    loop = Loop()
    measured = discrete_step(replace(loop, kvco=-loop.kvco), 60, 100e-12)
    with pytest.raises(ValueError):
        fit_gain(loop, measured)


# corners

def test_sweep_extremes():
    rows = sweep(Loop())
    assert len(rows) == 81
    low = min(rows, key=lambda row: row[1])
    high = max(rows, key=lambda row: row[1])
    assert low[0][:2] == (0.8, 0.9)
    assert high[0][:2] == (1.2, 1.1)
    assert low[1] < unity_gain_hz(Loop()) < high[1]
    assert all(row[3] is not None for row in rows)


# ngspice decks

def run(arguments, cwd):
    result = subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures(result.stdout)


def test_osc_fit_alone():
    found = run(["ngspice", "-b", "osc_fit_check.sp"], ROOT / "model")
    assert abs(found["div_error_one"]) < 1e-5
    assert abs(found["div_error_two"]) < 1e-5
    assert abs(found["kvco_error"]) < 1e-3
    assert found["first_edge_ps"] == pytest.approx(501, abs=2)
    assert 25 < found["rise_ps"] < 35
    assert 25 < found["fall_ps"] < 35


def test_behavioural_loop_against_model():
    found = run([sys.executable, "model/compare_loop.py"], ROOT)
    assert found["correction_sign"] == 1
    assert found["vlock"] == pytest.approx(found["vlock_expected"], abs=1e-3)
    assert abs(found["settle_cycles"] - found["settle_cycles_model"]) <= 2
    assert found["bw_step_mhz"] == pytest.approx(found["bw_model_mhz"], rel=0.03)
    assert found["difference_pct"] < 5

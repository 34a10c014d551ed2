"""Figures of the pump bench from its ngspice results."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "pump_bench", Path(__file__).resolve().parent.parent / "benches" / "pump.py")
pump = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pump)

LOG = """\
Circuit: cooqclk pump bench, static currents
result iup = 4.0878E-04
result idn = 0.000410
No. of Data Rows : 1
"""


# results

def test_results_reads_each_name():
    found = pump.results(LOG, ["iup", "idn"], "currents")
    assert found == {"iup": pytest.approx(408.78e-6), "idn": pytest.approx(410e-6)}


def test_results_missing_name_fails():
    with pytest.raises(pump.BenchError, match="ioff"):
        pump.results(LOG, ["iup", "ioff"], "currents")


def test_results_empty_value_fails():
    # a vector that did not survive into the last plot echoes as nothing
    with pytest.raises(pump.BenchError):
        pump.results(LOG + "result ioff = \n", ["ioff"], "currents")


def test_results_garbled_value_fails():
    with pytest.raises(pump.BenchError, match="not a number"):
        pump.results(LOG + "result ioff = 1.2.3\n", ["ioff"], "currents")


def test_results_repeated_name_fails():
    with pytest.raises(pump.BenchError, match="twice"):
        pump.results(LOG + "result iup = 4e-4\n", ["iup"], "currents")


def test_results_nan_fails():
    with pytest.raises(pump.BenchError):
        pump.results("result q2 = nan\n", ["q2"], "lock")


# up/down match

def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(404e-6, 396e-6) == pytest.approx(2.0)
    assert pump.mismatch_pct(396e-6, 404e-6) == pytest.approx(-2.0)


def test_mismatch_needs_both_currents():
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct(400e-6, 0.0)


# static offset

def test_offset_of_a_late_div_with_extra_up_charge():
    # div 10 ps late puts 4 fC of up charge in at 400 uA: no other offset
    assert pump.static_offset(10e-12, 4e-15, 0.0, 400e-6) == pytest.approx(0.0, abs=1e-18)


def test_offset_sign_follows_the_charge():
    assert pump.static_offset(0.0, 2e-15, 0.0, 400e-6) == pytest.approx(-5e-12)
    assert pump.static_offset(0.0, -2e-15, 0.0, 400e-6) == pytest.approx(5e-12)


def test_leak_into_vctrl_counts_over_a_whole_period():
    # 0.4 uA for 5 ns is 2 fC, which the pump must take back by running div early
    assert pump.static_offset(0.0, 0.0, 0.4e-6, 400e-6) == pytest.approx(-5e-12)


def test_offset_needs_a_pump_current():
    with pytest.raises(pump.BenchError):
        pump.static_offset(0.0, 1e-15, 0.0, 0.0)


# worst of the read cycles

def test_largest_keeps_the_sign_in_both_orders():
    assert pump.largest([3e-12, -9e-12]) == -9e-12
    assert pump.largest([-9e-12, 3e-12]) == -9e-12
    assert pump.largest([9e-12, -3e-12]) == 9e-12


def test_largest_of_nothing_fails():
    with pytest.raises(pump.BenchError):
        pump.largest([])


# tank frequency

def tank_file(path, frequency, step=3e-12):
    t = np.arange(0, 3e-9, step)
    swing = 0.3 * np.sin(2 * math.pi * frequency * t - 0.2)
    rows = "\n".join(f"{a:.12e} {0.6 + b:.12e} {0.6 - b:.12e}" for a, b in zip(t, swing))
    path.write_text("time v(outp) v(outn)\n" + rows + "\n")
    return path


def test_tank_frequency_is_read_and_true(tmp_path):
    path = tank_file(tmp_path / "tank0.txt", 6.4e9)
    read, true = pump.tank_frequency(path, 6.4e9)
    assert read == 6.4e9
    warp = (2 * math.pi * 6.4e9 * 3e-12) ** 2 / 12
    assert true == pytest.approx(6.4e9 / (1 - warp), rel=1e-6)



def test_tank_frequency_finds_a_span_counted_one_rise_later(tmp_path):
    # a tank that slows as it starts reads another frequency over each span of six periods
    t = np.arange(0, 3.2e-9, 3e-12)
    phase = 2 * math.pi * 6.4e9 * (t - 0.02 * 0.5e-9 * np.exp(-t / 0.5e-9))
    swing = 0.3 * np.sin(phase)
    path = tmp_path / "tank1.txt"
    path.write_text("time v(outp) v(outn)\n" + "\n".join(f"{a:.12e} {0.6 + b:.12e} {0.6 - b:.12e}"
                                                        for a, b in zip(t, swing)) + "\n")
    rises = pump.measure.crossings(t, 2 * swing, 0.0)
    later = 6 / (rises[17] - rises[11])
    earlier = 6 / (rises[16] - rises[10])
    assert abs(later / earlier - 1) > 1e-4
    for read in (later, earlier):
        assert pump.tank_frequency(path, read)[0] == read


def test_tank_frequency_must_match_the_log(tmp_path):
    path = tank_file(tmp_path / "tank0.txt", 6.4e9)
    with pytest.raises(pump.BenchError):
        pump.tank_frequency(path, 6.41e9)
    with pytest.raises(pump.BenchError):
        pump.tank_frequency(tank_file(tmp_path / "tank1.txt", 2e9), 2e9)

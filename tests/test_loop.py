import math
from pathlib import Path

import numpy as np
import pytest

from cooqclk import blocks, loopbench, measure
from cooqclk.measure import MeasureError

VDD = 1.2
T_REF = blocks.T_REF


def square(edges_at, t, vdd=VDD, width=0.5e-9, edge=20e-12):
    """Pulses of the given width rising at each time, sampled on t."""
    v = np.zeros_like(t)
    for rise in edges_at:
        v += np.interp(t, [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2],
                       [0, vdd, vdd, 0], left=0, right=0)
    return v


# cycle_mean

def test_cycle_mean_drops_a_whole_period_ripple():
    t = np.linspace(0, 10e-9, 20001)
    period = 156e-12
    v = 2e-6 + 1e-3 * np.sin(2 * np.pi * t / period + 0.3)
    edges = np.arange(0.1e-9, 10e-9, period)
    assert measure.cycle_mean(t, v, edges, 1e-9, 9e-9) == pytest.approx(2e-6, abs=2e-8)
    # a plain window mean keeps a part of the ripple
    keep = (t >= 1e-9) & (t <= 9e-9)
    assert abs(np.mean(v[keep]) - 2e-6) > 1e-7


def test_cycle_mean_needs_two_edges_in_the_window():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_mean(t, np.ones_like(t), [0.2e-9, 0.8e-9], 0.3e-9, 0.7e-9)


# edge and chain delays

def test_edge_delay_takes_the_latest_cause():
    cause = np.arange(10) * 100e-12
    effect = cause[2:] + 30e-12
    assert measure.edge_delay(cause, effect) == pytest.approx(30e-12)
    # a swapped pair reads the remainder of the period, not a negative delay
    assert measure.edge_delay(effect, cause[3:]) == pytest.approx(70e-12)


def test_chain_delay_adds_stages_longer_than_a_period_in_sum():
    tank = np.arange(200) * 156e-12
    first = tank[::2] + 100e-12
    second = first + 120e-12
    assert measure.chain_delay([tank, first, second]) == pytest.approx(220e-12)
    # read end to end, the same chain folds into one tank period
    assert measure.edge_delay(tank, second) < 156e-12


def test_chain_delay_fails_on_short_or_unmatched_input():
    with pytest.raises(MeasureError):
        measure.chain_delay([np.arange(3.0)])
    with pytest.raises(MeasureError):
        measure.edge_delay([5.0, 6.0], [1.0, 2.0])


# period error

@pytest.mark.parametrize("error", [2e-4, -7e-4])
def test_period_error_sign(error):
    edges = 1e-9 + np.arange(5) * T_REF * (1 + error)
    assert measure.period_error(edges, T_REF) == pytest.approx(error, rel=1e-9)


def test_period_error_uses_the_window_and_fails_when_empty():
    edges = np.array([1e-9, 5e-9, 10.004e-9, 15.004e-9])
    assert measure.period_error(edges, T_REF, t0=5e-9) == pytest.approx(0.0004, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.period_error(edges, T_REF, t0=12e-9)


# agreement

def test_agreement_is_the_largest_difference_over_the_start():
    measured = np.array([100e-12, 80e-12, 60e-12, 40e-12])
    model = np.array([100e-12, 70e-12, 65e-12, 40e-12])
    assert measure.agreement_pct(model, measured) == pytest.approx(10.0)
    # in either order
    assert measure.agreement_pct(measured, model) == pytest.approx(10.0)
    assert measure.agreement_pct(model, -measured, start=100e-12) == pytest.approx(200.0)


def test_agreement_needs_a_start_and_numbers():
    with pytest.raises(MeasureError):
        measure.agreement_pct([0.0, 1e-12], [0.0, 1e-12])
    with pytest.raises(MeasureError):
        measure.agreement_pct(["x", 1], [1e-10, 1e-10])


# vctrl load of a fit

def load_current(capacitance, leak, r_branch=None, points=40001):
    t = np.linspace(0, blocks.LOAD_STOP, points)
    slope = blocks.RAMP_V / blocks.RAMP_T
    dv = np.interp(t, [0, blocks.HOLD, blocks.HOLD + blocks.RAMP_T, blocks.LOAD_STOP],
                   [0, 0, blocks.RAMP_V, 0])
    ramp = np.gradient(dv, t) * capacitance
    ripple = 1e-4 * np.sin(2 * np.pi * 12.8e9 * t)
    branch = 0 if r_branch is None else dv / r_branch
    return t, leak + ramp + ripple + branch, slope


def test_vctrl_load_reads_capacitance_and_leak():
    t, current, _ = load_current(150e-15, 2e-6, r_branch=11.4e3)
    edges = np.arange(0, blocks.LOAD_STOP, 1 / 6.4e9)
    hold, capacitance = blocks.vctrl_load(t, current, edges)
    assert hold == pytest.approx(2e-6, abs=2e-8)
    assert capacitance == pytest.approx(150e-15, rel=0.02)


def test_vctrl_load_capacitance_halves_with_the_current():
    t, current, _ = load_current(300e-15, 0.0)
    edges = np.arange(0, blocks.LOAD_STOP, 1 / 6.4e9)
    full = blocks.vctrl_load(t, current, edges)[1]
    half = blocks.vctrl_load(t, current / 2, edges)[1]
    assert full == pytest.approx(2 * half, rel=1e-6)
    assert full == pytest.approx(300e-15, rel=0.02)


def test_read_fit_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_fit(tmp_path, load=True)


# loop filter step

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in table) + "\n")


def test_read_filter_recovers_r_and_c1(tmp_path):
    r, c1 = 11.4e3, 17.4e-12
    start, stop = blocks.FILTER_T
    t = np.linspace(0, stop, 3001)
    current = np.where(t > start, blocks.FILTER_STEP / r * np.exp(-(t - start) / (r * c1)), 0.0)
    write_wrdata(tmp_path / "filter.txt", {"time": t, "v(src_vctrl)": 0.6 + 10 * current,
                                           "v(vctrl)": np.full_like(t, 0.6)})
    got_r, got_c1 = blocks.read_filter(tmp_path)
    assert got_r == pytest.approx(r, rel=1e-3)
    assert got_c1 == pytest.approx(c1, rel=1e-3)


# pump's load behind its sense filter

def sense_wave(path, c_fast, r_branch=None, c_branch=0.0, leak=1e-9, volts=0.6, dt=2e-12):
    """The sense run's source and vctrl for a capacitor, a leak and an R-C branch."""
    start, stop = blocks.SENSE_T
    t = np.arange(0.0, stop + dt / 2, dt)
    v = volts + np.interp(t, [0, blocks.HOLD, blocks.HOLD + blocks.RAMP_T, blocks.HOLD + 2 * blocks.RAMP_T,
                              start, start + 30e-12, stop],
                          [0, 0, blocks.RAMP_V, 0, 0, blocks.SENSE_STEP, blocks.SENSE_STEP])
    current = c_fast * np.gradient(v, t) + leak
    if r_branch is not None:
        inner = np.empty_like(t)
        inner[0] = v[0]
        for k in range(1, t.size):
            inner[k] = inner[k - 1] + (v[k - 1] - inner[k - 1]) * dt / (r_branch * c_branch)
        current += (v - inner) / r_branch
    write_wrdata(path, {"time": t, "v(src_vctrl)": v + 10 * current, "v(vctrl)": v})


def test_read_sense_finds_nothing_behind_a_plain_capacitor(tmp_path):
    sense_wave(tmp_path / "sense.txt", 100e-15)
    assert blocks.read_sense(tmp_path) == pytest.approx(0.0, abs=2e-15)


@pytest.mark.parametrize("c_branch", [200e-15, 400e-15])
def test_read_sense_reads_a_slow_branch_less_the_ramps_share(tmp_path, c_branch):
    # 1.5 ns against the 0.75 ns ramps: they read 0.058 of the branch
    sense_wave(tmp_path / "sense.txt", 100e-15, r_branch=1.5e-9 / c_branch, c_branch=c_branch)
    assert blocks.read_sense(tmp_path) == pytest.approx(0.942 * c_branch, rel=0.02)


def test_read_sense_fails_on_a_branch_still_charging(tmp_path):
    sense_wave(tmp_path / "sense.txt", 100e-15, r_branch=5e3, c_branch=10e-12)
    with pytest.raises(blocks.BenchError):
        blocks.read_sense(tmp_path)


def test_read_sense_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_sense(tmp_path)


def test_read_filter_fails_without_a_decay(tmp_path):
    t = np.linspace(0, blocks.FILTER_T[1], 301)
    write_wrdata(tmp_path / "filter.txt", {"time": t, "v(src_vctrl)": np.full_like(t, 0.6),
                                           "v(vctrl)": np.full_like(t, 0.6)})
    with pytest.raises(blocks.BenchError):
        blocks.read_filter(tmp_path)


def test_edges_pwl_toggles():
    text = blocks.edges_pwl([1e-9, 2e-9], VDD)
    values = [float(x) for x in text[4:-1].split()]
    levels = values[1::2]
    assert levels == [0.0, 0.0, VDD, VDD, 0.0]


# band search

class FakeFitter(blocks.Fitter):
    def __init__(self, bank):
        super().__init__(None, None, VDD)
        self.bank = bank
        self.runs = 0

    def point(self, band, volts):
        key = (band, round(volts, 4))
        if key not in self.points:
            self.runs += 1
            self.points[key] = blocks.Point(self.bank(band))
        return self.points[key]


@pytest.mark.parametrize("target, nearest", [(6.4e9, 16), (6.37e9, 17), (6.2e9, 22), (6.85e9, 2)])
def test_search_keeps_the_nearest_band(target, nearest):
    bank = lambda code: 6.9e9 - 31.25e6 * code  # noqa: E731  band 16 at 6.4 GHz
    fitter = FakeFitter(bank)
    assert fitter.search(target, 0.6) == nearest
    assert fitter.runs <= 5


def test_search_fails_beyond_the_bank():
    fitter = FakeFitter(lambda code: 6.9e9 - 31.25e6 * code)
    with pytest.raises(blocks.BenchError):
        fitter.search(7.2e9, 0.6)


# start of the loop runs

def quiet_wave(period, lag=40e-12, first=1.3e-9):
    t = np.linspace(0, loopbench.T_ON, 40001)
    div = first + period * np.arange(5)
    ref = lag + T_REF * np.arange(5)
    return {"time": t, "v(div)": square(div, t), "v(ref)": square(ref, t, width=2.4e-9)}


def test_schedule_puts_the_reference_ahead_by_the_start_error():
    wave = quiet_wave(T_REF)
    timing = loopbench.schedule(wave, VDD)
    # the first divider edge after T_ON is at 21.3 ns; ref must come 100 ps before, less its lag
    assert timing.delay == pytest.approx(21.3e-9 - loopbench.START_ERROR - 40e-12 - 20e-9, abs=1e-13)
    assert timing.cycle0 == pytest.approx(21.3e-9 - loopbench.START_ERROR - 40e-12, abs=1e-13)


def test_schedule_for_a_later_first_cycle_extrapolates_the_divider():
    wave = quiet_wave(T_REF)
    timing = loopbench.schedule(wave, VDD, first=6, minimum=0.3e-9)
    assert timing.first == 6
    assert timing.cycle0 == pytest.approx(31.3e-9 - loopbench.START_ERROR - 40e-12, abs=1e-13)
    assert timing.release == pytest.approx(timing.delay - 0.2e-9)
    assert timing.delay >= 0.3e-9


def test_schedule_takes_a_delayed_reference_lag_off():
    wave = quiet_wave(T_REF, lag=40e-12 + 1.5e-9)
    plain = loopbench.schedule(quiet_wave(T_REF), VDD)
    assert loopbench.schedule(wave, VDD, delay=1.5e-9).delay == pytest.approx(plain.delay, abs=1e-13)


def test_schedule_takes_a_given_lag_without_a_reference():
    wave = quiet_wave(T_REF)
    del wave["v(ref)"]
    timing = loopbench.schedule(wave, VDD, lag=40e-12)
    assert timing.delay == pytest.approx(loopbench.schedule(quiet_wave(T_REF), VDD).delay, abs=1e-13)


def test_schedule_carries_one_edge_on_at_a_given_period():
    t = np.linspace(0, 9.6e-9, 9601)
    wave = {"time": t, "v(div)": square([8.3e-9], t)}
    timing = loopbench.schedule(wave, VDD, lag=40e-12, period=T_REF)
    assert timing.cycle0 == pytest.approx(23.3e-9 - loopbench.START_ERROR - 40e-12, abs=1e-13)
    with pytest.raises(blocks.BenchError):
        loopbench.schedule(wave, VDD, lag=40e-12)


def test_schedule_follows_a_correction():
    slow = quiet_wave(T_REF * 1.001)
    plain = loopbench.schedule(slow, VDD).delay
    corrected = loopbench.schedule(slow, VDD, error=0.001).delay
    # scaling the edges by 1/1.001 moves the edge after T_ON earlier by about 21 ps
    assert plain - corrected == pytest.approx(21.3e-9 * 0.001, rel=0.05)


def test_logic_first_cycle_follows_lclk():
    t = np.linspace(0, loopbench.T_ON, 20001)
    early = {"time": t, "v(lclk)": square([0.12e-9, 10.12e-9], t, width=5e-9)}
    late = {"time": t, "v(lclk)": square([5.12e-9, 15.12e-9], t, width=5e-9)}
    assert loopbench.logic_first_cycle(early, VDD) == 5
    assert loopbench.logic_first_cycle(late, VDD) == 6
    with pytest.raises(blocks.BenchError):
        loopbench.logic_first_cycle({"time": t, "v(lclk)": np.zeros_like(t)}, VDD)


def test_logic_lines_keep_the_bit_order():
    text = loopbench.logic_lines(VDD, 0b10110, "/x/ctrl_cosim.so", 1e-9, trims=(5, 48, 3))
    inputs = next(line for line in text.splitlines() if line.startswith("a_logic_in"))
    analog = inputs.split("[")[1].split("]")[0].split()
    assert analog[:4] == ["lclk", "div", "src_rst_n", "logic_high"]
    band = analog[10:15]
    assert band == ["logic_high", "logic_low", "logic_high", "logic_high", "logic_low"]
    trq = analog[15:21]
    assert trq == ["logic_low"] * 3 + ["logic_high", "logic_low", "logic_high"]
    assert "r_logic_en o_en en 1k" in text
    assert "rise_delay=1p" in text and "t_rise=50p" in text


def test_check_enable_rejects_a_late_pump():
    timing = loopbench.Schedule(1e-9, 6)
    t = np.linspace(0, 40e-9, 4001)
    good = {"time": t, "v(en)": np.where(t > 26.2e-9, VDD, 0.0)}
    late = {"time": t, "v(en)": np.where(t > 31.5e-9, VDD, 0.0)}
    assert loopbench.check_enable(good, VDD, timing) == pytest.approx(26.2e-9, abs=2e-11)
    with pytest.raises(blocks.BenchError):
        loopbench.check_enable(late, VDD, timing)


def test_quiet_error_reads_a_slow_divider():
    assert loopbench.quiet_error(quiet_wave(T_REF * 1.0005), VDD) == pytest.approx(5e-4, rel=1e-3)
    assert loopbench.quiet_error(quiet_wave(T_REF * 0.9996), VDD) == pytest.approx(-4e-4, rel=1e-3)


def test_quiet_error_fails_without_divider_edges():
    wave = quiet_wave(T_REF)
    wave["v(div)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        loopbench.quiet_error(wave, VDD)


def test_model_params_carry_every_key():
    lock = blocks.Lock(16, 0.61, 150e6, 1e6, 3e-7, 1.4e-12, (6.3e9, 6.4e9, 6.5e9))
    pump = blocks.Pump(-3e-9, 1.25e-12, 410e-6, 400e-6, 0.48e-9)
    start = loopbench.Start(lock, pump, 11.4e3, 17.4e-12, 0.612, loopbench.Schedule(1e-9, 4), 0.2e-9, 1.1e-9, 0.08e-9)
    keys = {"vdd", "vlock", "vstart", "kvco", "k2", "icp_up", "icp_dn", "r", "c1", "c2", "i_leak", "tdiv", "tpump"}
    assert set(start.params(VDD)) == keys
    oscillator = start.oscillator()
    assert oscillator.cvctrl == pytest.approx(0.15e-12)
    assert oscillator.ileak == pytest.approx(3.03e-7)
    assert oscillator.tdiv == pytest.approx(1.22e-9)
    assert start.params(VDD)["tdiv"] == pytest.approx(1.3e-9)
    assert math.isclose(start.params(VDD)["c2"], 1.4e-12)


@pytest.mark.parametrize("quiet", [1e-4, -1e-4])
def test_model_locks_where_the_quiet_cycles_put_the_tank(quiet):
    lock = blocks.Lock(16, 0.61, 150e6, 1e6, 3e-7, 1.4e-12, (6.3e9, 6.4e9, 6.5e9))
    pump = blocks.Pump(-3e-9, 1.25e-12, 410e-6, 400e-6, 0.48e-9, hidden=0.3e-12)
    start = loopbench.Start(lock, pump, 11.4e3, 17.4e-12, 0.612, loopbench.Schedule(1e-9, 4), 0.2e-9, 1.1e-9, 0.08e-9)
    start.quiet = quiet
    params = start.params(VDD)

    # a slow tank at the preset locks above it
    assert params["vstart"] == 0.612
    assert params["vlock"] - 0.612 == pytest.approx(quiet * 6.4e9 / 150e6)
    assert params["c2"] == pytest.approx(1.7e-12)


# lock voltage

class CurveFitter(FakeFitter):
    def __init__(self, kvco, k2, f_mid):
        super().__init__(lambda code: f_mid)
        self.curve = lambda v: f_mid + kvco * (v - 0.6) + k2 * (v - 0.6) ** 2

    def measure(self, wanted):
        for band, volts in wanted:
            self.points[(band, round(volts, 4))] = blocks.Point(self.curve(volts))


@pytest.mark.parametrize("kvco, k2", [(150e6, -40e6), (120e6, 60e6)])
def test_lock_curve_finds_the_lock_voltage(kvco, k2):
    fitter = CurveFitter(kvco, k2, 6.39e9)
    lock = blocks.lock_curve(fitter, 16, 6.4e9, 0.6)
    assert fitter.curve(lock.vlock) == pytest.approx(6.4e9, abs=1e3)
    assert lock.vlock > 0.6
    assert lock.kvco == pytest.approx(kvco + 2 * k2 * (lock.vlock - 0.6), rel=1e-6)
    assert lock.k2 == pytest.approx(k2, rel=1e-6)


def test_lock_curve_fails_out_of_reach():
    with pytest.raises(blocks.BenchError):
        blocks.lock_curve(CurveFitter(150e6, 0.0, 6.0e9), 16, 6.4e9, 0.6)


def test_with_load_moves_a_slow_point_up():
    lock = blocks.Lock(16, 0.62, 150e6, 0.0)
    slow = blocks.with_load(lock, blocks.Point(6.4e9 - 1.5e6, 4e-7, 1.4e-12), 6.4e9)
    assert slow.vlock == pytest.approx(0.63)
    assert (slow.current, slow.capacitance) == (4e-7, 1.4e-12)
    fast = blocks.with_load(lock, blocks.Point(6.4e9 + 1.5e6), 6.4e9)
    assert fast.vlock == pytest.approx(0.61)


# whole top or core

def test_whole_top_names_inner_nodes_one_level_down(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.Top, "detector", True)
    assert blocks.inner_nodes(".ic v(xtop.outp)=0.7\nxtop vdd 0 ref") == ".ic v(xtop.xcore.outp)=0.7\nxtop vdd 0 ref"
    assert blocks.top_pins()[-4:] == ["sel0", "sel1", "chop", "cmp"]
    assert blocks.top_instance().endswith(" cooqclk")
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "w.txt", {"time": t, "v(xtop.xcore.outp)": t, "v(div)": t})
    assert set(blocks.read_top(tmp_path / "w.txt")) == {"time", "v(xtop.outp)", "v(div)"}


def test_core_top_carries_the_detector_loads(monkeypatch):
    monkeypatch.setattr(blocks.Top, "detector", False)
    text = blocks.top_instance()
    assert " cooqclk_core" in text and "sel0" not in text
    assert text.count("c_detector_") == 5
    assert blocks.inner_nodes("v(xtop.outp)") == "v(xtop.outp)"
    # without the detector the logic's cmp input is held low
    assert " logic_low " in loopbench.logic_lines(VDD, 16, "/x.so", 1e-9).split("\n")[3]


def tank_wave(period, stop=10e-9):
    t = np.linspace(0, stop, 400001)
    swing = 0.4 * np.sin(2 * np.pi * t / period)
    return {"time": t, "v(xtop.outp)": 0.55 + swing, "v(xtop.outn)": 0.55 - swing, "v(div)": np.zeros_like(t)}


def test_quiet_error_reads_the_tank_on_the_top():
    # the tank runs 32 times the divider's rate, whatever div shows
    assert loopbench.quiet_error(tank_wave(T_REF / 32 * 1.0005), VDD) == pytest.approx(5e-4, rel=2e-3)
    assert loopbench.quiet_error(tank_wave(T_REF / 32 * 0.9996), VDD) == pytest.approx(-4e-4, rel=2e-3)


def test_quiet_error_fails_on_a_stopped_tank():
    wave = tank_wave(T_REF / 32)
    wave["v(xtop.outp)"] = wave["v(xtop.outn)"] = np.full_like(wave["time"], 0.55)
    with pytest.raises(MeasureError):
        loopbench.quiet_error(wave, VDD)


def test_tank_kick_is_centred_on_the_given_level():
    assert blocks.tank_kick(VDD, 0.55) == "v(xtop.outp)=0.6000 v(xtop.outn)=0.5000"
    assert blocks.tank_kick(VDD) == blocks.tank_kick(VDD, blocks.TANK_MIDDLE * VDD)


@pytest.mark.parametrize("middle, frequency", [(0.546, 6.4e9), (0.62, 6.3e9)])
def test_read_fit_gives_the_tank_level(tmp_path, middle, frequency):
    t = np.linspace(0, blocks.SHORT_STOP, 30001)
    swing = 0.4 * np.sin(2 * np.pi * frequency * t)
    # a second harmonic moves the peaks but not the mean
    shape = 0.05 * np.cos(4 * np.pi * frequency * t)
    write_wrdata(tmp_path / "fit.txt", {"time": t, "v(xtop.outp)": middle + swing + shape,
                                        "v(xtop.outn)": middle - swing + shape,
                                        "v(src_vctrl)": np.full_like(t, 0.6), "v(vctrl)": np.full_like(t, 0.6)})
    point = blocks.read_fit(tmp_path)
    assert point.middle == pytest.approx(middle, abs=1e-4)
    assert point.frequency == pytest.approx(frequency, rel=1e-4)


class LevelSpice:
    """Writes fit waves whose tank level is `level(run)`, and keeps the kicks it was given."""

    def __init__(self, level):
        self.level = level
        self.kicks = []

    def run(self, folder, name, deck):
        kick = float(deck.split("v(xtop.outp)=")[1].split()[0]) - blocks.KICK
        self.kicks.append(kick)
        t = np.linspace(0, blocks.SHORT_STOP, 30001)
        swing = 0.4 * np.sin(2 * np.pi * 6.4e9 * t)
        middle = self.level(len(self.kicks))
        write_wrdata(Path(folder) / f"{name}.txt", {"time": t, "v(xtop.outp)": middle + swing,
                                                    "v(xtop.outn)": middle - swing,
                                                    "v(src_vctrl)": t * 0, "v(vctrl)": t * 0})

    def both(self, first, second):
        self.run(*first)
        self.run(*second)


def test_fitter_refits_a_point_kicked_off_the_tank_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    spice = LevelSpice(lambda run: 0.60)
    fitter = blocks.Fitter(spice, tmp_path, VDD)
    fitter.point(16, 0.6)
    fitter.point(17, 0.6)
    assert spice.kicks == pytest.approx([blocks.TANK_MIDDLE * VDD, 0.60, 0.60], abs=1e-4)
    assert fitter.runs == 3


def test_fitter_refits_a_point_only_once(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    spice = LevelSpice(lambda run: 0.5 + 0.02 * run)
    fitter = blocks.Fitter(spice, tmp_path, VDD)
    fitter.measure([(16, 0.5), (16, 0.7)])
    assert fitter.runs == 4
    assert set(fitter.points) == {(16, 0.5), (16, 0.7)}


@pytest.mark.parametrize("charge", [15e-15, -8e-15])
def test_startup_charge_leaves_the_steady_current_out(charge):
    t = np.linspace(0, blocks.LOAD_STOP, 96001)
    # the top pushes the charge out in the first 0.5 ns, then draws 200 nA, with varactor ripple
    burst = np.where(t < 0.5e-9, -charge / 0.5e-9, 0.0)
    current = burst + 2e-7 + 5e-5 * np.cos(2 * np.pi * 12.8e9 * t)
    edges = np.arange(0, blocks.LOAD_STOP, 1 / 6.4e9)
    assert blocks.startup_charge(t, current, edges, 2e-7) == pytest.approx(charge, abs=0.1e-15)


@pytest.mark.parametrize("first, cycles", [(6.4e-9, 2), (7.9e-9, 2), (9.2e-9, 3), (10.5e-9, 3), (2.0e-9, 2)])
def test_bench_quiet_cycles_wait_for_the_first_divider_edge(first, cycles):
    t = np.linspace(0, blocks.LOAD_STOP, 11601)
    wave = {"time": t, "v(div)": square([first], t)}
    assert loopbench.bench_quiet_cycles(wave, VDD) == cycles


def test_bench_quiet_cycles_fail_without_a_divider_edge():
    t = np.linspace(0, blocks.LOAD_STOP, 11601)
    with pytest.raises(blocks.BenchError):
        loopbench.bench_quiet_cycles({"time": t, "v(div)": np.zeros_like(t)}, VDD)


@pytest.mark.parametrize("leak", [3e-9, -40e-9])
def test_load_fit_takes_the_dc_current_from_the_operating_point(tmp_path, leak):
    t, current, _ = load_current(1.3e-12, 0.0, points=116001)
    # the varactors' start-up current decays through the hold; the operating point has only the leak
    current = current + np.where(t > 0, -2.5e-7 * np.exp(-t / 10e-9), 0.0) + leak
    swing = 0.4 * np.sin(2 * np.pi * 6.4e9 * t)
    vctrl = np.full_like(t, 0.69)
    write_wrdata(tmp_path / "fit.txt", {"time": t, "v(xtop.outp)": 0.55 + swing, "v(xtop.outn)": 0.55 - swing,
                                        "v(src_vctrl)": vctrl + 10.0 * current, "v(vctrl)": vctrl})
    point = blocks.read_fit(tmp_path, load=True)
    assert point.current == pytest.approx(-leak, rel=1e-6)
    assert point.capacitance == pytest.approx(1.3e-12, rel=0.03)


# runs side by side

class LaneSpice(blocks.Spice):
    """Keeps the order in which runs start and finish, without ngspice."""

    def __init__(self, failing=()):
        super().__init__()
        self.events = []
        self.failing = failing

    def start(self, folder, name, deck):
        self.events.append(("start", name))
        return name

    def finish(self, run):
        self.events.append(("finish", run))
        if run in self.failing:
            raise blocks.BenchError(f"{run} failed")
        return 0.0


def test_beside_runs_the_others_in_order_and_waits_for_the_first():
    spice = LaneSpice()
    spice.beside((None, "a", ""), [(None, "b", ""), (None, "c", "")])
    assert spice.events == [("start", "a"), ("start", "b"), ("finish", "b"), ("start", "c"), ("finish", "c"),
                            ("finish", "a")]


def test_beside_waits_for_the_first_run_before_a_lane_failure():
    spice = LaneSpice(failing=("b",))
    with pytest.raises(blocks.BenchError, match="b failed"):
        spice.beside((None, "a", ""), [(None, "b", ""), (None, "c", "")])
    assert spice.events[-1] == ("finish", "a")
    assert ("start", "c") not in spice.events


# stepped fits

def test_step_windows_read_the_first_point_as_a_lone_fit():
    windows = blocks.step_windows([blocks.SHORT_STOP, 3e-9, 2e-9])
    flat = [time for window in windows for time in window]
    assert flat == pytest.approx([blocks.READ, blocks.SHORT_STOP, 5e-9, 6e-9, 7e-9, 8e-9])


def test_read_steps_gives_each_segment_its_frequency(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    dwells = [blocks.SHORT_STOP, 3e-9, 3e-9]
    deck = blocks.stepped_deck(VDD, 16, [0.6, 0.5, 0.7], dwells)
    assert "pwl(0.000000e+00 0.60000 3.000000e-09 0.60000 3.050000e-09 0.50000 6.000000e-09 0.50000" in deck
    t = np.linspace(0, sum(dwells), 180001)
    frequency = np.where(t < 3e-9, 6.40e9, np.where(t < 6e-9, 6.38e9, 6.42e9))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(np.diff(t) * frequency[1:])])
    swing = 0.4 * np.sin(phase)
    write_wrdata(tmp_path / "steps.txt", {"time": t, "v(xtop.outp)": 0.55 + swing, "v(xtop.outn)": 0.55 - swing,
                                          "v(src_vctrl)": t * 0, "v(vctrl)": t * 0})
    assert blocks.read_steps(tmp_path, dwells) == pytest.approx([6.40e9, 6.38e9, 6.42e9], rel=1e-4)

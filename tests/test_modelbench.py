import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cooqclk import measure
from cooqclk import modelbench as mb
from cooqclk.model import Loop, discrete_step


@pytest.fixture
def simulators():
    # a missing simulator is a failure, never a skip
    missing = [tool for tool in ("ngspice", "openvaf") if shutil.which(tool) is None]
    if missing:
        pytest.fail("not installed: " + ", ".join(missing))


# band map

def ideal_bank(c0=2.0, weights=(0.02, 0.04, 0.08, 0.16, 0.32)):
    codes = np.arange(32)
    total = c0 + sum(((codes >> k) & 1) * w for k, w in enumerate(weights))
    return 6.4e9 * math.sqrt(2.5) / np.sqrt(total)


def test_band_map_rebuilds_a_binary_bank():
    bank = ideal_bank()
    fmap = mb.band_map([bank[code] for code in mb.CHAIN])
    assert np.allclose(fmap, bank, rtol=1e-12)
    assert np.all(np.diff(fmap) < 0)


def test_band_map_refuses_a_bit_that_raises_the_frequency():
    chain = [ideal_bank()[code] for code in mb.CHAIN]
    chain[1], chain[2] = chain[2], chain[1]
    with pytest.raises(mb.BenchError):
        mb.band_map(chain)
    with pytest.raises(mb.BenchError):
        mb.band_map(chain[:5])
    with pytest.raises(mb.BenchError):
        mb.band_map([6e9, 6e9, 0.0, 5e9, 4e9, 7e9])


# tuning

def test_fit_tuning_recovers_cubic_and_exponent():
    fmap = ideal_bank()
    vmid = 0.6
    k = (150e6, 20e6, -200e6)
    p = 3.0

    def f(band, v):
        dv = v - vmid
        return fmap[band] + (fmap[band] / fmap[mb.GAIN_BAND]) ** p * (k[0] * dv + k[1] * dv ** 2 + k[2] * dv ** 3)

    # the staircase shares one lag, which the fit must ignore
    points = [(v, f(mb.GAIN_BAND, v) - 3e6) for v in (0.3, 0.45, 0.6, 0.75, 0.9)]
    side = {band: (f(band, vmid + 0.15) - f(band, vmid - 0.15)) / 0.3 for band in (31, 0)}
    tuning = mb.fit_tuning(fmap, vmid, points, side)
    assert np.allclose(tuning.k, k, rtol=1e-6)
    assert tuning.p == pytest.approx(p, abs=1e-6)
    assert tuning.frequency(5, 0.7) == pytest.approx(f(5, 0.7), rel=1e-12)
    assert tuning.gain(mb.GAIN_BAND, vmid) == pytest.approx(150e6)


def test_lock_voltage_and_search():
    fmap = ideal_bank()
    tuning = mb.Tuning(fmap, 0.6, (150e6, 0.0, 0.0), 0.0)
    band = tuning.search(6.4e9)
    assert abs(fmap[band] - 6.4e9) == np.min(np.abs(fmap - 6.4e9))
    target = fmap[band] + 15e6
    assert tuning.lock_voltage(band, target, (0.3, 0.9)) == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(mb.BenchError):
        tuning.lock_voltage(band, fmap[band] + 200e6, (0.3, 0.9))


def test_segment_frequencies_take_out_the_warping():
    step = 3e-12
    read = 6.4e9
    t = np.arange(0, 4e-9, step)
    swing = 0.4 * np.sin(2 * math.pi * read * t + 0.3)
    wave = {"time": t, "v(outp)": 0.6 + swing, "v(outn)": 0.6 - swing}
    schedule = mb.Schedule([16, 16], [0.6, 0.6], [2e-9, 2e-9])
    warp = (2 * math.pi * read * step) ** 2 / 12
    for f in mb.segment_frequencies(wave, schedule):
        assert f == pytest.approx(read / (1 - warp), rel=1e-5)
    assert mb.mean_frequency(t, 2 * swing, 2e-9, 3e-9)[0] == pytest.approx(read, rel=1e-5)


def test_lock_points_take_the_searched_band_or_the_nearest():
    fmap = ideal_bank()
    tuning = mb.Tuning(fmap, 0.6, (150e6, 0.0, 0.0), 0.0)
    pump = {"voltages": [0.3, 0.6, 0.9], "up": [300e-6, 400e-6, 500e-6], "dn": [300e-6, 400e-6, 500e-6],
            "c2_lpf": 0.75e-12, "cp_cap": 0.2e-12, "r": 11.4e3, "c1": 17.4e-12, "tpump": 0.5e-9}
    blocks = SimpleNamespace(tuning=tuning, pump=pump, cap_osc=0.2e-12, tdiv=0.9e-9,
                             corner=SimpleNamespace(window=(0.3, 0.9)))
    nearest = tuning.search(32 * 200e6)
    low, middle, far = mb.lock_points(blocks, (195e6, 200e6, 400e6), [None, nearest + 1, None])
    assert low.band == tuning.search(32 * 195e6) and not low.searched
    assert middle.band == nearest + 1 and middle.searched
    assert far is None
    assert tuning.frequency(middle.band, middle.vlock) == pytest.approx(6.4e9, rel=1e-9)
    assert middle.loop.icp == pytest.approx(300e-6 + (middle.vlock - 0.3) / 0.3 * 100e-6, rel=1e-9)
    assert middle.loop.fref == 200e6 and low.loop.fref == 195e6
    assert middle.loop.c2 == pytest.approx(1.15e-12)
    assert middle.loop.td == pytest.approx(1.4e-9)


def test_drift_extremes_both_orders():
    ends = {"low": (0.4, (0.41, 0.62), (True, True)), "high": (0.7, (0.74, 0.99), (True, False))}
    assert mb.drift_extremes(ends) == (0.41, 0.99)
    swapped = {"high": (0.7, (0.99, 0.74), (True, True)), "low": (0.4, (0.62, 0.41), (True, True))}
    assert mb.drift_extremes(swapped) == (0.41, 0.99)
    with pytest.raises(mb.BenchError):
        mb.drift_extremes({})
    with pytest.raises(mb.BenchError):
        mb.drift_extremes({"low": (0.4, (float("nan"), 0.5), (True, True))})


# filter

def admittance(freqs, r, c1, c2):
    w = 2 * np.pi * np.asarray(freqs)
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def test_fit_filter_known_answer():
    freqs = np.logspace(5, 9, 41)
    r, c1, c2 = mb.fit_filter(freqs, admittance(freqs, 11.4e3, 17.4e-12, 0.75e-12))
    assert r == pytest.approx(11.4e3, rel=1e-6)
    assert c1 == pytest.approx(17.4e-12, rel=1e-6)
    assert c2 == pytest.approx(0.75e-12, rel=1e-6)
    r, c1, c2 = mb.fit_filter(freqs, admittance(freqs, 5.7e3, 17.4e-12, 0.75e-12))
    assert r == pytest.approx(5.7e3, rel=1e-6)


def test_fit_filter_refuses_garbage():
    freqs = np.logspace(5, 9, 41)
    with pytest.raises(mb.BenchError):
        mb.fit_filter(freqs[:2], admittance(freqs[:2], 11.4e3, 17.4e-12, 0.75e-12))
    bad = admittance(freqs, 11.4e3, 17.4e-12, 0.75e-12)
    bad[5] = np.nan
    with pytest.raises(mb.BenchError):
        mb.fit_filter(freqs, bad)
    with pytest.raises(mb.BenchError):
        mb.fit_filter(freqs, np.full(freqs.size, 1e-4 + 0j))


def test_pump_points_follow_the_index():
    voltages = [0.3, 0.6, 0.9]
    table = [[k, 1e-6 * (k + 1)] for k in range(9)]
    points = mb.pump_points(table, voltages)
    assert points["up"] == [(0.3, 1e-6), (0.6, 2e-6), (0.9, 3e-6)]
    assert points["off"][2] == (0.9, pytest.approx(9e-6))
    with pytest.raises(mb.BenchError):
        mb.pump_points(table[:8], voltages)
    with pytest.raises(mb.BenchError):
        mb.pump_points(table[::-1], voltages)
    with pytest.raises(mb.BenchError):
        mb.pump_points([[k, float("nan")] for k in range(9)], voltages)


def test_pump_timing_clears_the_pfd_before_its_aligned_pair(tmp_path):
    corner = mb.Corner("tt", 1.2, 25, "header.spice", "cells.spice", tmp_path)
    deck = mb.pump_timing_deck(corner, 0.6)

    def rises(name):
        line = next(line for line in deck.splitlines() if line.startswith(f"v_{name} "))
        values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
        points = list(zip(values[::2], values[1::2]))
        return [t for (t, v), (_, after) in zip(points, points[1:]) if v == 0 and after == 1.2]

    assert rises("ref") == pytest.approx([1e-9, 3e-9, 6e-9])
    assert rises("div") == pytest.approx([1e-9, 3e-9, 7e-9])


def test_pump_tables_fall_to_zero_at_the_rails():
    plant = mb.Plant(1.2, 6.4e9, 0.6, (150e6, 0, 0), 1e-9, 0.3e-9, 0.15e-9, (0.3, 0.6, 0.9),
                     (390e-6, 400e-6, 380e-6), (380e-6, 400e-6, 395e-6), 0.0, 0.2e-12)
    up, dn = mb.pump_tables(plant)
    up = [float(x) for x in up.split(",")]
    dn = [float(x) for x in dn.split(",")]
    assert up[-2:] == [1.2, 0.0] and up[-3] == pytest.approx(380e-6)
    assert dn[:2] == [0.0, 0.0] and dn[3] == pytest.approx(380e-6)


# divider delay

def ripple_waves(delay_stage, delay_buffer, period=312.5e-12, cycles=40, step=1e-12):
    """ck_i and an ideal down-counting ripple chain with a known delay a stage."""
    t = np.arange(0, cycles * period, step)
    ck = (np.floor(t / (period / 2)) % 2 == 0).astype(float) * 1.2
    waves = {"v(ck_i)": ck}
    source = t
    for k in range(4):
        source = source - delay_stage
        edges = np.floor(source / period)
        count = (-edges) % 16
        waves[f"v(s{k})"] = ((count.astype(int) >> k) & 1) * 1.2
    waves["v(div)"] = np.interp(t - delay_buffer, t, waves["v(s3)"], left=0)
    tank = np.sin(2 * np.pi * 2 / period * (t + 80e-12))
    waves["v(outp)"] = tank
    waves["v(outn)"] = -tank
    return t, waves


def test_divider_delay_traces_the_chain():
    t, waves = ripple_waves(60e-12, 90e-12)
    delay, lag = mb.divider_delay(t, waves, 1.2, 1e-9)
    assert delay == pytest.approx(4 * 60e-12 + 90e-12, abs=3e-12)
    assert lag == pytest.approx(80e-12, abs=3e-12)


def test_divider_delay_needs_a_divider_edge():
    t, waves = ripple_waves(60e-12, 90e-12)
    waves["v(div)"] = np.zeros_like(t)
    with pytest.raises(mb.BenchError):
        mb.divider_delay(t, waves, 1.2, 1e-9)


# behavioural loop

PARAMS = dict(vdd=1.2, vlock=0.6, kvco=150e6, k2=0.0, icp_up=400e-6, icp_dn=400e-6, r=11.4e3,
              c1=17.4e-12, c2=0.92e-12, i_leak=0.0, tdiv=0.5e-9, tpump=0.3e-9)


@pytest.mark.usefixtures("simulators")
def test_phase_step_follows_the_discrete_model(tmp_path):
    errors = mb.phase_step(tmp_path / "step", PARAMS, 40, 100e-12)
    assert errors.size == 41
    assert errors[0] == pytest.approx(100e-12, abs=2e-12)
    model = discrete_step(Loop(td=0.8e-9), 40, 100e-12)
    assert np.max(np.abs(errors - model)) < 10e-12
    late = mb.phase_step(tmp_path / "late", PARAMS, 10, -60e-12)
    assert late[0] == pytest.approx(-60e-12, abs=2e-12)
    assert -60e-12 < late[10] < 0


@pytest.mark.usefixtures("simulators")
def test_phase_step_halves_bandwidth_with_half_pump(tmp_path):
    half = dict(PARAMS, icp_up=200e-6, icp_dn=200e-6)
    full = mb.phase_step(tmp_path / "full", PARAMS, 10, 100e-12)
    slow = mb.phase_step(tmp_path / "half", half, 10, 100e-12)
    assert full[10] < 0.6 * slow[10]


@pytest.mark.usefixtures("simulators")
def test_phase_step_starts_a_slow_oscillator_at_the_start_error(tmp_path):
    nominal = mb.phase_step(tmp_path / "nominal", PARAMS, 10, 100e-12)
    slow = mb.phase_step(tmp_path / "slow", dict(PARAMS, vstart=0.594), 10, 100e-12)
    fast = mb.phase_step(tmp_path / "fast", dict(PARAMS, vstart=0.606), 10, 100e-12)
    assert slow[0] == pytest.approx(100e-12, abs=2e-12)
    assert fast[0] == pytest.approx(100e-12, abs=2e-12)
    assert fast[10] < nominal[10] - 5e-12
    assert slow[10] > nominal[10] + 5e-12


def test_phase_step_refuses_missing_parameters(tmp_path):
    params = dict(PARAMS)
    del params["icp_dn"]
    with pytest.raises(mb.BenchError):
        mb.phase_step(tmp_path, params, 10, 100e-12)


# temperature ramp

RAMP_DECK = """* held ramp
b_level level 0 v = {ramp}
r_level level 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10n 4u
wrdata ramp.txt v(level)
.endc
.end
"""


@pytest.mark.usefixtures("simulators")
@pytest.mark.parametrize("before, after", [(6.42, 6.40), (0.95, 1.0)])
def test_held_ramp_stops_at_its_last_level(tmp_path, before, after):
    from cooqclk import measure

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    mb.ngspice(tmp_path, "ramp", RAMP_DECK.format(ramp=mb.held_ramp(1e-6, 3e-6, 4e-6, before, after)))
    wave = measure.read_wrdata(tmp_path / "ramp.txt")
    level = np.interp([0.5e-6, 2e-6, 3.5e-6, 4e-6], wave["time"], wave["v(level)"])
    assert level == pytest.approx([before, (before + after) / 2, after, after], abs=1e-6)


def test_held_ramp_refuses_a_ramp_past_the_stop():
    with pytest.raises(mb.BenchError):
        mb.held_ramp(1e-6, 3e-6, 2e-6, 1.0, 0.9)
    with pytest.raises(mb.BenchError):
        mb.held_ramp(3e-6, 1e-6, 4e-6, 1.0, 0.9)


# oscillator count

COUNT_DECK = """* fine count of the oscillator model
vsup vdd 0 1.2
v_band fband 0 {fband}
v_gain gain 0 1
v_vctrl vctrl 0 0.6
v_en cnt_en 0 pwl(0 0 {open:.6e} 0 {rise:.6e} 1.2 {close:.6e} 1.2 {fall:.6e} 0)
n_osc vctrl fband gain cnt_en div s0 s1 s2 s3 vdd 0 osc_model
.model osc_model cooqclk_osc f0=6.4e9 v0=0.6 k1=150e6 tdiv=0.8e-9
c_div div 0 10f
.control
pre_osdi osc.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap reltol=1e-5
tran 10p {stop:.6e}
wrdata count.txt v(div) v(s0) v(s1) v(s2) v(s3)
.endc
.end
"""


def stage_word(wave, index):
    return sum(int(wave[f"v(s{k})"][index] > 0.6) << k for k in range(4))


@pytest.mark.usefixtures("simulators")
@pytest.mark.parametrize("fband", [6.4, 6.3])
def test_fine_count_of_a_window(tmp_path, fband):
    from cooqclk import measure

    mb.compile_models(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    open_at, close_at, stop = 20e-9, 340e-9, 380e-9
    deck = COUNT_DECK.format(fband=fband, open=open_at, rise=open_at + 50e-12, close=close_at,
                             fall=close_at + 50e-12, stop=stop)
    mb.ngspice(tmp_path, "count", deck)
    wave = measure.read_wrdata(tmp_path / "count.txt")
    t = wave["time"]
    div = measure.crossings(t, wave["v(div)"], 0.6)
    before = stage_word(wave, np.searchsorted(t, open_at - 1e-9))
    after = stage_word(wave, -1)
    count = 16 * np.count_nonzero(div > open_at) + before - after
    expected = fband * 1e9 / 2 * (close_at - open_at)
    assert abs(count - expected) <= 2


# detector offsets

def test_until_keeps_the_run_before_its_stop():
    wave = {"time": np.linspace(0, 10e-9, 11), "v(ck_i)": np.arange(11.0)}
    early = mb.until(wave, 4e-9)
    assert list(early["v(ck_i)"]) == [0, 1, 2, 3, 4]
    assert early["time"][-1] == pytest.approx(4e-9)
    with pytest.raises(mb.BenchError):
        mb.until(wave, -1e-9)


def test_qdiv_bench_gives_its_detector_measurement():
    assert callable(mb.qdiv_bench().detector_offsets)


@pytest.mark.usefixtures("simulators")
def test_detector_runner_runs_a_deck_and_reads_it_back(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    corner = mb.Corner("tt", 1.2, 25, "header", "netlist", tmp_path)
    runner = mb.DetectorRunner(corner)
    deck = """* divider copy
v_a a 0 pwl(0 0 1n 1.2)
r_a a 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata probe.txt v(a)
.endc
.end
"""
    wave = runner.ngspice("probe", deck)
    assert np.interp(0.5e-9, wave["time"], wave["v(a)"]) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(mb.BenchError):
        runner.ngspice("broken", deck.replace("r_a a 0 1k", "r_a a 0 nothing"))
    assert runner.cpu["probe"] > 0


class FakeQdiv:
    def __init__(self, offsets):
        self.offsets = offsets

    def detector_offsets(self, runner, wave):
        runner.cpu["detector"] = 12.5
        return self.offsets


def test_measure_detector_returns_both_chops_and_charges_its_cpu(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("")
    corner = mb.Corner("tt", 1.2, 25, "header", "netlist", tmp_path, {"bands": 40.0})
    monkeypatch.setattr(mb, "qdiv_bench", lambda: FakeQdiv(([0.2, -0.1, 0.3], [0.4, 0.0, -0.2])))
    assert mb.measure_detector(corner, {"untrimmed": {}}) == ((0.2, -0.1, 0.3), (0.4, 0.0, -0.2))
    assert corner.cpu == {"bands": 40.0, "detector": 12.5}


@pytest.mark.parametrize("offsets", [([0.2, float("nan"), 0.3], [0.4, 0.0, -0.2]), ([0.2, 0.3], [0.4, 0.0, -0.2])])
def test_measure_detector_refuses_a_garbled_reading(tmp_path, monkeypatch, offsets):
    (tmp_path / ".spiceinit").write_text("")
    corner = mb.Corner("tt", 1.2, 25, "header", "netlist", tmp_path)
    monkeypatch.setattr(mb, "qdiv_bench", lambda: FakeQdiv(offsets))
    with pytest.raises(mb.BenchError):
        mb.measure_detector(corner, {"untrimmed": {}})


# quadrature plant

QUAD_DECK = """* detector decisions of the quadrature plant
vsup vdd 0 1.2
vlow low 0 0
{instances}
.model quad_model cooqclk_quad q0=91 ib0=180 qb0=270 {offsets}
.control
pre_osdi quad.osdi
op
print {probes}
.endc
.end
"""


def quad_decisions(folder, low, high):
    """cmp of each selection with chop low, then with chop high, at code 32 on every trim."""
    trims = " ".join(["low"] * 5 + ["vdd"])
    levels = {0: "low", 1: "vdd"}
    cases = [(sel, chop) for chop in (0, 1) for sel in (1, 2, 3)]
    instances = "\n".join(f"n_{k} {trims} {trims} {trims} {levels[sel & 1]} {levels[sel >> 1]} {levels[chop]} cmp{k} vdd 0 quad_model"
                          for k, (sel, chop) in enumerate(cases))
    offsets = " ".join(f"offset_{name}{sel}={value}" for name, values in (("low", low), ("high", high))
                       for sel, value in zip((1, 2, 3), values))
    folder.mkdir()
    mb.compile_models(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = mb.ngspice(folder, "quad", QUAD_DECK.format(instances=instances, offsets=offsets,
                                                      probes=" ".join(f"v(cmp{k})" for k in range(6))))
    found = dict(re.findall(r"v\(cmp(\d)\) = ([-+.\deE]+)", log))
    if len(found) != 6:
        raise AssertionError(f"the deck printed {len(found)} decisions:\n{log[-800:]}")
    return [int(float(found[str(k)]) > 0.6) for k in range(6)]


@pytest.mark.usefixtures("simulators")
def test_quad_plant_takes_each_selection_and_chop_its_own_offset(tmp_path):
    # B lateness of selections 1 to 3 is +1, -0.5 and 0 deg with q at 91 deg
    low, high = (-1.5, -0.25, 0.25), (-0.25, -1.5, 0.25)
    assert quad_decisions(tmp_path / "given", low, high) == [1, 0, 0, 0, 0, 1]
    assert quad_decisions(tmp_path / "swapped", high, low) == [1, 1, 0, 0, 1, 1]


# trim curves

def drifting_phases(drift_deg_per_ns, period=312.5e-12, stop=4e-9):
    """Four square phases at quadrature with q moving later at the given rate."""
    t = np.arange(0, stop, 1e-12)
    wave = {"time": t}
    for k, phase in enumerate(("i", "q", "ib", "qb")):
        angle = 90 * k + (drift_deg_per_ns * t * 1e9 if phase == "q" else 0)
        wave[f"v(ck_{phase})"] = 0.6 + 0.6 * np.sin(2 * np.pi * t / period - np.radians(angle))
    return t, wave


def test_settling_reads_a_moving_phase():
    t, still = drifting_phases(0.0)
    assert mb.settling(t, still, 1.2, 1.5e-9, 3.7e-9) < 0.02
    assert mb.positions(t, still, 1.2, 1.5e-9, 3.7e-9) == pytest.approx([90, 180, 270], abs=0.02)
    t, moving = drifting_phases(1.0)
    assert mb.settling(t, moving, 1.2, 1.5e-9, 3.7e-9) == pytest.approx(1.1, abs=0.15)
    t, backwards = drifting_phases(-2.0)
    assert mb.settling(t, backwards, 1.2, 1.5e-9, 3.7e-9) == pytest.approx(2.2, abs=0.3)


def test_settling_needs_whole_periods():
    t, still = drifting_phases(0.0)
    with pytest.raises(measure.MeasureError):
        mb.settling(t, still, 1.2, 1.5e-9, 1.9e-9)


def test_fit_trims_line_from_two_codes_and_curve_from_more():
    line = mb.fit_trims([32, 0], [[90.0, 180.0, 270.0], [82.0, 172.0, 262.0]])
    assert line[0] == pytest.approx((90.0, 0.25, 0.0))
    codes = [32, 0, 63, 16, 48]
    rows = [[90 + 0.25 * (c - 32) - 0.001 * (c - 32) ** 2, 180 + 0.2 * (c - 32), 270 - 0.1 * (c - 32)]
            for c in codes]
    curve = mb.fit_trims(codes, rows)
    assert curve[0] == pytest.approx((90.0, 0.25, -0.001), abs=1e-9)
    assert curve[2] == pytest.approx((270.0, -0.1, 0.0), abs=1e-9)
    with pytest.raises(mb.BenchError):
        mb.fit_trims([32], [[90.0, 180.0, 270.0]])
    with pytest.raises(mb.BenchError):
        mb.fit_trims([32, 0], [[90.0, 180.0, 270.0]])

"""Quadrature divider bench: tank figures, trim curves, the logic's trim search and the trimmed run."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cooqclk import bandsearch, measure, qtrim, trim  # noqa: E402
from cooqclk.divider import divide_errors  # noqa: E402

PHASES = measure.PHASES
NOMINAL = 6.4e9
UNTRIMMED = (6.24e9, 6.56e9)
CURVE_CODES = (0, 16, 31, 48, 63)
# 5 ps (31 steps a 6.4 GHz cycle) reads the same spacings and duty as 3 ps within 0.01 deg
# and 0.01 %, at 70 % of the CPU time
STEP = "5p"

# run lengths
TANK_STOP = 3e-9
TANK_WINDOW = 1e-9
SETTLED_STOP = 12e-9
# A run whose phases have not settled by SETTLED_STOP runs again for LONG_STOP. At ss,
# -40 C and 1.14 V they settle only after 9 ns at 6.56 GHz, and the drawn divider at ss_hot
# only after about 14 ns at 6.24 GHz.
LONG_STOP = 20e-9
CODE_SETTLE = 1.2e-9
CODE_CYCLES = 6

# span runs, 6.24 GHz to the fastest band searched with a 205 MHz reference
# At ss, -40 C and 1.14 V the phases reach their full swing only after about 25 ck_i cycles
# and do not settle within the run, so the fixed read window is the last 36 of 64 cycles.
# It holds two whole div periods.
SPAN_REFERENCE = 205e6
SPAN_CYCLES = 64
READ_CYCLES = 36

# Settling time constant of the phase buffers' self-bias, 1.2 to 1.3 ns at tt and at ss,
# -40 C. It is well under the couplings' own RC (0.95 pF with 3 kOhm into the output
# stage), because each stage's gain speeds its loop.
BUFFER_TAU = 1.2e-9

# Detector windows on the 100 MHz logic clock. The detector runs on copies of the divider's
# phases at exact quadrature, each with its own duty cycle and rise time, and the copies stand
# still between windows. One window runs each selection and chop, and phase i moves later by
# GAIN_SKEW halfway through each window for the gain.
DETECTOR_WINDOWS = [(1, 0), (1, 1), (2, 0), (2, 1), (3, 0), (3, 1)]
DETECTOR_PERIOD = 10e-9
DETECTOR_HIGH = 5e-9
DETECTOR_FIRST_RISE = 2e-9
DETECTOR_PULSES = 16
DETECTOR_STEP = "10p"
PHASE_START = 100e-12
RUN_BEFORE = 1e-9
RUN_AFTER = 1.3e-9
RESET_CHANGE = 3e-9
READ_DELAY = 100e-12
REPLAY_PERIODS = 8
GAIN_SKEW = 3.0
SKIP_PULSES = 2

# Detector on the divider's own phases at fixed codes. The first window only brings the
# detector to the state that the others start from, while the phases settle. latch_cmp's
# output is read between its decision and the next window.
OWN_WINDOWS = [(1, 0)] + DETECTOR_WINDOWS
OWN_FIRST_RISE = 0.5e-9
CMP_READ = 3e-9
# each B moves by 3 to 4 deg against its neighbours between the first two own runs
OWN_CODE_STEP = (6, -6, 6)
OWN_LATENESS_STEP = 1.0

# tank replica, from spice/coil.sp and spice/wires.sp
COIL_L = 0.8e-9
COIL_R = 2 * math.pi * 6.4e9 * 0.8e-9 / 10
COIL_END_C = 30e-15
TANK_WIRE_C = 8e-15
COMMON_R = 1e3
BAND = 16

# The oscillator deck starts from an operating point, which needs 1 Gohm on every node
# as in the loop bench. The driven decks start from power-up instead (uic).
SHUNT = "option rshunt=1e9\n"

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


# run folder and ngspice

class Runner:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "qdiv"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.cpu = {}
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in KIT_OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def includes(self):
        files = [self.header, self.netlist]
        # The divider's own configuration extracts qdiv alone, so its tank replica takes the
        # oscillator and bias from their schematics.
        cells = included_text(Path(self.netlist))
        files += [ROOT / "build" / f"{cell}.sp" for cell in ("vco", "bias") if f".subckt {cell} " not in cells]
        files += [ROOT / "spice" / name for name in ("coil.sp", "tspc_div16.sp", "wires.sp")]
        return "\n".join(f'.include "{name}"' for name in files)

    def command(self, name, argv, cwd=None):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(argv, cwd=cwd or self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = self.cpu.get(name, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        return done.returncode, log

    def ngspice(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        code, log = self.command(name, ["ngspice", "-b", f"{name}.sp"])
        if code != 0 or any(word in log for word in ("Error", "simulation(s) aborted", "Timestep too small")):
            tail = "\n".join(log.splitlines()[-15:])
            raise BenchError(f"ngspice failed in {name} (exit {code}):\n{tail}")
        return measure.read_wrdata(self.folder / f"{name}.txt", merge_repeats=True)


def included_text(path):
    """A netlist's text with the files it includes, lower case."""
    text = path.read_text().lower()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".include":
            text += "\n" + included_text(path.parent / words[1].strip('"'))
    return text


# deck pieces

def divider(trims, vbn="vbn"):
    # The kit draws each device's mismatch from the seed in instance order, so the divider
    # comes first in every deck to be the same sample in all of them.
    return f"xqdiv vdd 0 clkp clkn {vbn} {trims} ck_i ck_q ck_ib ck_qb qdiv\n"


def trim_pins():
    return " ".join(f"{prefix}{k}" for prefix in ("trq", "trib", "trqb") for k in range(6))


def code_sources(vdd, schedule):
    """Trim bits from the logic through 1 kOhm, each code held from its start time.

    schedule is a list of (start, (q, ib, qb)). The bits change with 50 ps edges.
    """
    lines = []
    for index, prefix in enumerate(("trq", "trib", "trqb")):
        for k in range(6):
            levels = [((codes[index] >> k) & 1) * vdd for _, codes in schedule]
            points = [f"0 {levels[0]}"]
            for (start, _), before, level in zip(schedule[1:], levels, levels[1:]):
                points.append(f"{start:.6e} {before} {start + 50e-12:.6e} {level}")
            lines.append(f"v_{prefix}{k} src_{prefix}{k} 0 pwl({' '.join(points)})")
            lines.append(f"r_{prefix}{k} src_{prefix}{k} {prefix}{k} 1k")
    return "\n".join(lines)


def spine():
    return "\n".join(f"c_spine_{phase} ck_{phase} 0 200f" for phase in PHASES)


def neighbours(bias=True):
    """Spine and the clock loads of the feedback divider and its dummies, and the bias cell.

    Each phase carries the clock squarer that is the input of tspc_div16 and of tspc_dummy.
    The sampler and clock gate behind it load the phase only through the squarer's own
    Miller capacitance, but they set most of the CPU time of a driven deck, so they are
    left off. The ripple chain and the detector's input inverters (about 4 fF a phase) are
    left off for the same reason. The driven decks need no bias cell, because vbn is unused
    inside the divider. The loads and the bias run from vdd_load, so their power stays out
    of the divider's figure.
    """
    squarers = "\n".join(f"xsquare{phase} vdd_load 0 ck_{phase} square_{phase} tspc_clock_squarer" for phase in PHASES)
    cell = """xbias vdd_load 0 0 icp vbp vbn vmid vvar bias
v_icp icp_sink 0 0
r_icp icp icp_sink 1k
""" if bias else ""
    return f"""{cell}{spine()}
{squarers}
"""


def feedback_loads(vdd):
    """Phase loads as in cooqclk_core, with tspc_div16 counting on ck_i and cnt_en high through 1 kOhm."""
    dummies = "\n".join(f"xdummy{phase} vdd_load 0 ck_{phase} tspc_dummy" for phase in PHASES[1:])
    return f"""{spine()}
xdiv vdd_load 0 ck_i cnt_en div s0 s1 s2 s3 tspc_div16
{dummies}
xwdiv 0 div cnt_en s0 s1 s2 s3 wires_div
v_cnt_en src_cnt_en 0 {vdd}
r_cnt_en src_cnt_en cnt_en 1k
"""


def control(stop, probes, name, extra="", uic=True):
    start = " uic" if uic else ""
    return f""".control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
{extra}tran {STEP} {stop:.6e} 0 {STEP}{start}
wrdata {name}.txt {probes}
.endc
.end
"""


def tank_deck(runner, band=BAND, name="tank"):
    vdd = runner.vdd
    bits = "\n".join(f"v_band{k} band{k} 0 {((band >> k) & 1) * vdd}" for k in range(5))
    fixed = " ".join(["0"] * 5 + ["vdd_load"])
    return f"""* qdiv bench, the oscillator with the divider on its tank
{runner.includes()}
{divider(" ".join([fixed] * 3))}
v_sup vdd 0 {vdd}
v_load vdd_load 0 {vdd}
v_vco vdd_vco 0 {vdd}
{neighbours()}
v_probep outp clkp 0
v_proben outn clkn 0
xvco vdd_vco 0 outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil
xwvco 0 outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
{bits}
v_vctrl src_vctrl 0 {vdd / 2}
r_vctrl src_vctrl vctrl 100
.ic v(outp)={0.55 * vdd + 0.05:.4f} v(outn)={0.55 * vdd - 0.05:.4f}
{control(TANK_STOP, "v(outp) v(outn) i(v_probep)", name, SHUNT, uic=False)}"""


def drive_deck(runner, tank, freq, schedule, stop, name, loads=None, probes=""):
    vdd = runner.vdd
    loads = loads or neighbours(bias=False)
    drive = trim.tank_drive(freq, tank["amplitude"], tank["admittance"], COIL_L, COIL_R,
                            COIL_END_C + TANK_WIRE_C, COMMON_R)
    common = tank["common"]
    return f"""* qdiv bench, divider on a driven tank at {freq / 1e9:.3f} GHz
{runner.includes()}
{divider(trim_pins(), vbn="0")}
v_sup vdd 0 {vdd}
v_load vdd_load 0 {vdd}
{loads}
{code_sources(vdd, schedule)}
xcoil clkp clkn coil
c_wirep clkp 0 {TANK_WIRE_C:.4e}
c_wiren clkn 0 {TANK_WIRE_C:.4e}
c_tankp clkp 0 {drive['capacitance']:.5e}
c_tankn clkn 0 {drive['capacitance']:.5e}
v_common common 0 {common:.5f}
r_commonp clkp common {COMMON_R:g}
r_commonn clkn common {COMMON_R:g}
i_drivep 0 clkp sin(0 {drive['current']:.6e} {freq:.6e})
i_driven 0 clkn sin(0 {-drive['current']:.6e} {freq:.6e})
.ic v(clkp)={common:.5f} v(clkn)={common:.5f}
{control(stop, "v(clkp) v(clkn) v(ck_i) v(ck_q) v(ck_ib) v(ck_qb) i(v_sup)" + probes, name)}"""


# measurements

def tank_run(runner, band=BAND, name="tank"):
    wave = runner.ngspice(name, tank_deck(runner, band, name))
    tank = trim.tank_figures(wave["time"], wave["v(outp)"], wave["v(outn)"], wave["i(v_probep)"],
                             NOMINAL, TANK_STOP - TANK_WINDOW, TANK_STOP)
    tank["true_freq"] = measure.true_frequency(wave["time"], tank["freq"], TANK_STOP - TANK_WINDOW, TANK_STOP)
    return tank


def phase_edges(wave, vdd):
    return {phase: measure.crossings(wave["time"], wave[f"v(ck_{phase})"], vdd / 2) for phase in PHASES}


def window_figures(wave, vdd, start, stop, freq, label):
    """Spacings, duty, divide ratio and power between start and stop."""
    t = wave["time"]
    edges = phase_edges(wave, vdd)
    tank = wave["v(clkp)"] - wave["v(clkn)"]
    tank_rises = measure.crossings(t, tank, 0.0)
    tank_rises = tank_rises[(tank_rises >= start) & (tank_rises <= stop)]
    if tank_rises.size < 17:
        raise measure.MeasureError(f"{label}: {tank_rises.size} tank edges in the window")
    f_tank = (tank_rises.size - 1) / (tank_rises[-1] - tank_rises[0])
    if abs(f_tank / freq - 1) > 1e-3:
        raise measure.MeasureError(f"{label}: the tank runs at {f_tank / 1e9:.4f} GHz")
    ratio = {}
    for phase in PHASES:
        rises = edges[phase][(edges[phase] >= start) & (edges[phase] <= stop)]
        if rises.size < 9:
            raise measure.MeasureError(f"{label}: {rises.size} {phase} edges in the window")
        ratio[phase] = f_tank * (rises[-1] - rises[0]) / (rises.size - 1)
    if any(abs(value - 2.0) > 1e-3 for value in ratio.values()):
        raise measure.MeasureError(f"{label}: divide ratio {ratio}, not 2")

    spacing = measure.spacings_deg(edges, start, stop)
    duty = np.array([measure.duty_cycle(t, wave[f"v(ck_{phase})"], vdd / 2, start, stop) for phase in PHASES])
    window = (t >= start) & (t <= stop)
    power = -vdd * np.trapezoid(wave["i(v_sup)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {"start": start, "ratio": max(ratio.values(), key=lambda value: abs(value - 2.0)),
            "spacing": spacing, "quad": float(np.max(np.abs(spacing - 90.0))),
            "duty": duty, "power_mw": 1e3 * power}


def settled_figures(wave, vdd, stop, freq, label):
    t = wave["time"]
    keep = t <= stop
    waves = {phase: wave[f"v(ck_{phase})"][keep] for phase in PHASES}
    start = measure.settled_start(t[keep], waves, vdd / 2, window_cycles=8, gap_s=BUFFER_TAU)
    return window_figures(wave, vdd, start, stop, freq, label)


def describe(label, result):
    return (f"* {label}: from {result['start'] * 1e9:.2f} ns, ratio {result['ratio']:.5f}, "
            f"spacings {' '.join(f'{value:.2f}' for value in result['spacing'])} deg, "
            f"quad {result['quad']:.3f} deg, duty {' '.join(f'{value:.2f}' for value in result['duty'])} %, "
            f"power {result['power_mw']:.2f} mW")


def held(label, run):
    """run(hold) for SETTLED_STOP, and again for LONG_STOP when it finds no settled window."""
    try:
        return run(SETTLED_STOP)
    except measure.MeasureError as fault:
        print(f"* {label}: no settled window in {SETTLED_STOP * 1e9:.0f} ns ({fault}), "
              f"so it runs again for {LONG_STOP * 1e9:.0f} ns")
        return run(LONG_STOP)


def curve_run(runner, tank, hold=SETTLED_STOP):
    """Code 32 until the phases settle, then the other codes one after another in the same transient."""
    period = 2.0 / NOMINAL
    segment = CODE_SETTLE + (CODE_CYCLES + 1) * period
    schedule = [(0.0, (32, 32, 32))]
    schedule += [(hold + k * segment, (code,) * 3) for k, code in enumerate(CURVE_CODES)]
    stop = hold + len(CURVE_CODES) * segment
    wave = runner.ngspice("curves", drive_deck(runner, tank, NOMINAL, schedule, stop, "curves"))

    untrimmed = settled_figures(wave, runner.vdd, hold, NOMINAL, "6.40 GHz code 32")
    edges = phase_edges(wave, runner.vdd)
    angles = {32: trim.phase_angles(edges, untrimmed["start"], hold)}
    drift = 0.0
    for k, code in enumerate(CURVE_CODES):
        end = hold + (k + 1) * segment
        begin = end - CODE_CYCLES * period
        angles[code] = trim.phase_angles(edges, begin - 1e-12, end, CODE_CYCLES - 1)
        # the first and second halves of the window must agree
        half = begin + 0.5 * CODE_CYCLES * period
        first = trim.phase_angles(edges, begin - 1e-12, half + 1e-12, CODE_CYCLES // 2 - 1)
        second = trim.phase_angles(edges, half - 1e-12, end, CODE_CYCLES // 2 - 1)
        drift = max(drift, float(np.max(np.abs(first - second))))
    codes = sorted(angles)
    curves = trim.TrimCurves(codes, {phase: [angles[code][index] for code in codes]
                                     for index, phase in enumerate(trim.TRIMMED)})
    return untrimmed, curves, drift, wave


def final_run(runner, tank, freq, codes, name, hold=SETTLED_STOP):
    wave = runner.ngspice(name, drive_deck(runner, tank, freq, [(0.0, codes)], hold, name))
    return settled_figures(wave, runner.vdd, hold, freq, f"{freq / 1e9:.2f} GHz codes {codes}")


# detector offsets

def copy_shapes(wave, vdd, stop):
    """Period, and each phase's duty cycle and 20 to 80 % rise time, over the last periods before stop."""
    t = wave["time"]
    rises = measure.crossings(t, wave["v(ck_i)"], vdd / 2)
    rises = rises[rises <= stop]
    if rises.size < REPLAY_PERIODS + 1:
        raise measure.MeasureError(f"{rises.size} i edges to copy, {REPLAY_PERIODS + 1} needed")
    t0, t1 = rises[-REPLAY_PERIODS - 1], rises[-1]
    shapes = []
    for phase in PHASES:
        v = wave[f"v(ck_{phase})"]
        rise = 0.6 * trim.edge_time(t, v, vdd, t0, t1, True)
        duty = measure.duty_cycle(t, v, vdd / 2, t0 - 1e-12, t1 + 1e-12, REPLAY_PERIODS - 1) / 100
        shapes.append((duty, rise))
    return (t1 - t0) / REPLAY_PERIODS, shapes


def detector_times(period):
    rises = [DETECTOR_FIRST_RISE + k * DETECTOR_PERIOD for k in range(len(DETECTOR_WINDOWS))]
    falls = [rise + DETECTOR_HIGH for rise in rises]
    # phase i moves while it is static and between the pulses of the two selected stacks:
    # at 270 deg for sel 1 and at 90 deg otherwise, near the middle of the window
    splits = []
    for rise, (sel, _) in zip(rises, DETECTOR_WINDOWS):
        angle = 270 if sel == 1 else 90
        first = PHASE_START + angle / 360 * period
        splits.append(first + math.ceil((rise + DETECTOR_HIGH / 2 - first) / period) * period)
    return rises, falls, splits


def logic_sources(vdd, supply, windows, rises, falls):
    """Logic clock through a kit buffer, and sel and chop through 1 kOhm, for each window.

    sel and chop change while the capacitors are being reset.
    """
    def select(bit):
        levels = [bit(window) * vdd for window in windows]
        points = [f"0 {levels[0]}"]
        for fall, before, level in zip(falls, levels, levels[1:]):
            points.append(f"{fall + RESET_CHANGE:.6e} {before} {fall + RESET_CHANGE + 50e-12:.6e} {level}")
        return f"pwl({' '.join(points)})"

    clock_points = " ".join(f"{rise - 25e-12:.6e} 0 {rise + 25e-12:.6e} {vdd} {fall - 25e-12:.6e} {vdd} {fall + 25e-12:.6e} 0"
                            for rise, fall in zip(rises, falls))
    return f"""v_lclk lclk_src 0 pwl(0 0 {clock_points})
xlclk lclk lclk_src {supply} 0 sg13g2_buf_4
v_sel0 sel0_src 0 {select(lambda window: window[0] & 1)}
v_sel1 sel1_src 0 {select(lambda window: window[0] >> 1)}
v_chop chop_src 0 {select(lambda window: window[1])}
r_sel0 sel0_src sel0 1k
r_sel1 sel1_src sel1 1k
r_chop chop_src chop 1k"""


def detector_deck(runner, period, shapes):
    vdd = runner.vdd
    rises, falls, splits = detector_times(period)
    clock = trim.paused_time(rises, falls, period, PHASE_START, RUN_BEFORE, RUN_AFTER)
    skew = [(0.0, 0.0)]
    for split, fall in zip(splits, falls):
        skew += [(split - 20e-12, 0.0), (split + 20e-12, GAIN_SKEW), (fall + RESET_CHANGE, GAIN_SKEW),
                 (fall + RESET_CHANGE + 50e-12, 0.0)]
    sources = []
    for index, (phase, (duty, rise)) in enumerate(zip(PHASES, shapes)):
        shape = trim.phase_expression(vdd, period, PHASE_START, 90 * index, duty, rise, clock,
                                      skew if phase == "i" else None)
        sources += [f"b_{phase} src_{phase} 0 v = {shape}", f"r_{phase} src_{phase} ph_{phase} 10"]

    stop = falls[-1] + RUN_AFTER
    newline = "\n"
    return f"""* qdiv bench, detector offsets on copies of the divider's phases
{runner.includes()}
xqdet vdd_det 0 lclk ph_i ph_q ph_ib ph_qb sel0 sel1 chop outp outn qdet
xcmp vdd_det 0 lclk outp outn cmp latch_cmp
v_det vdd_det 0 {vdd}
{newline.join(sources)}
{logic_sources(vdd, "vdd_det", DETECTOR_WINDOWS, rises, falls)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
{SHUNT}tran {DETECTOR_STEP} {stop:.6e} 0 {DETECTOR_STEP}
wrdata detector.txt v(xqdet.en_b) v(outp) v(outn)
.endc
.end
"""


def detector_offsets(runner, wave):
    """Offsets in degrees of B lateness for each selection with chop low and chop high."""
    vdd = runner.vdd
    period, shapes = copy_shapes(wave, vdd, SETTLED_STOP)
    for phase, (duty, rise) in zip(PHASES, shapes):
        print(f"* detector copy of {phase}: duty {duty * 100:.2f} %, rise {rise * 1e12:.1f} ps (20 to 80 %)")
    result = runner.ngspice("detector", detector_deck(runner, period, shapes))
    t = result["time"]
    rises, falls, splits = detector_times(period)
    opens = measure.crossings(t, result["v(xqdet.en_b)"], vdd / 2, rising=False)
    closes = measure.crossings(t, result["v(xqdet.en_b)"], vdd / 2)
    segments = []
    for (sel, chop), rise, fall, split in zip(DETECTOR_WINDOWS, rises, falls, splits):
        opened = opens[(opens > rise) & (opens < fall)]
        closed = closes[(closes > fall - 0.1e-9) & (closes < fall + RUN_AFTER)]
        if opened.size == 0 or closed.size == 0:
            raise measure.MeasureError(f"sel {sel} chop {chop}: the detector window did not open and close")
        # the window opens between pulses, so whole periods after it are between pulses too
        split = opened[0] + round((split - opened[0]) / period) * period
        segments.append([trim.window_segments(t, result[f"v({name})"], opened[0], closed[0], split, period,
                                              SKIP_PULSES, READ_DELAY) for name in ("outn", "outp")])
    low, high, gain = trim.window_offsets(segments, DETECTOR_WINDOWS, GAIN_SKEW, DETECTOR_PULSES)
    print(f"* detector gain {gain * 1e3:.2f} mV/deg over {DETECTOR_PULSES} pulses; the comparator's own offset "
          "is not in these offsets")
    for sel in (1, 2, 3):
        print(f"* detector sel {sel}: offset {low[sel - 1]:+.4f} deg with chop low, {high[sel - 1]:+.4f} with chop high")
    print(f"detector_offset_low_deg = {max(low, key=abs):.4f}")
    print(f"detector_offset_high_deg = {max(high, key=abs):.4f}")
    residual = [0.5 * (a + b) for a, b in zip(low, high)]
    print(f"detector_residual_deg = {max(residual, key=abs):.4f}")
    print(f"detector_cpu_s = {runner.cpu['detector']:.1f}")
    return low, high


# detector on the divider's own phases

def core_loads(vdd, windows, rises, falls):
    """Phase loads of cooqclk_core: the feedback divider and its dummies, the spine, qdet and latch_cmp."""
    return f"""{feedback_loads(vdd)}
xqdet vdd_load 0 lclk ck_i ck_q ck_ib ck_qb sel0 sel1 chop outp outn qdet
xcmp vdd_load 0 lclk outp outn cmp latch_cmp
{logic_sources(vdd, "vdd_load", windows, rises, falls)}
"""


def own_times():
    rises = [OWN_FIRST_RISE + k * DETECTOR_PERIOD for k in range(len(OWN_WINDOWS))]
    return rises, [rise + DETECTOR_HIGH for rise in rises]


def own_run(runner, tank, codes, name):
    """qdet and latch_cmp on the divider's own phases at fixed codes, one window each selection and chop.

    Returns the true spacings and lateness of q, ib and qb, and for each selection and chop
    the detector's reading (outp - outn over 16 pulses, signed so that a late B reads
    positive) and latch_cmp's decision (1 for late).
    """
    vdd = runner.vdd
    rises, falls = own_times()
    stop = falls[-1] + CMP_READ
    loads = core_loads(vdd, OWN_WINDOWS, rises, falls)
    wave = runner.ngspice(name, drive_deck(runner, tank, NOMINAL, [(0.0, codes)], stop, name, loads,
                                           " v(outp) v(outn) v(cmp) v(xqdet.en_b)"))
    t = wave["time"]
    period = 2.0 / NOMINAL

    # the phases must have settled before the first measured window opens
    keep = t <= stop
    settled = measure.settled_start(t[keep], {phase: wave[f"v(ck_{phase})"][keep] for phase in PHASES},
                                    vdd / 2, window_cycles=8, gap_s=BUFFER_TAU)
    if settled > rises[1]:
        raise measure.MeasureError(f"{name}: the phases settle only from {settled * 1e9:.2f} ns, after the "
                                   f"first window at {rises[1] * 1e9:.2f} ns")
    figures = window_figures(wave, vdd, rises[1], falls[-1], NOMINAL, f"{name} codes {codes}")
    edges = phase_edges(wave, vdd)
    drift = max(float(np.max(np.abs(measure.spacings_deg(edges, rise, fall) - figures["spacing"])))
                for rise, fall in zip(rises[1:], falls[1:]))

    opens = measure.crossings(t, wave["v(xqdet.en_b)"], vdd / 2, rising=False)
    closes = measure.crossings(t, wave["v(xqdet.en_b)"], vdd / 2)
    reading = {}
    decision = {}
    for (sel, chop), rise, fall in zip(OWN_WINDOWS[1:], rises[1:], falls[1:]):
        opened = opens[(opens > rise) & (opens < fall)]
        closed = closes[(closes > fall - 0.1e-9) & (closes < fall + RUN_AFTER)]
        if opened.size == 0 or closed.size == 0:
            raise measure.MeasureError(f"{name} sel {sel} chop {chop}: the detector window did not open and close")
        pulses = round((closed[0] - opened[0]) / period)
        split = opened[0] + (pulses // 2) * period
        drops = []
        for node in ("outn", "outp"):
            found = trim.window_segments(t, wave[f"v({node})"], opened[0], closed[0], split, period,
                                         SKIP_PULSES, READ_DELAY)
            rate = ((found["before"] - SKIP_PULSES) * found["rate_before"]
                    + (pulses - found["before"]) * found["rate_after"]) / (pulses - SKIP_PULSES)
            drops.append(found["drop"] - (pulses - DETECTOR_PULSES) * rate)

        # a late B discharges the capacitor of A to B more, and chop swaps the capacitors
        difference = drops[0] - drops[1]
        reading[(sel, chop)] = difference if chop == 0 else -difference
        out = float(np.interp(fall + CMP_READ, t, wave["v(cmp)"])) > vdd / 2
        decision[(sel, chop)] = int(out) ^ chop

    lateness = [trim.lateness_deg(figures["spacing"], sel) for sel in (1, 2, 3)]
    print(describe(f"{name}, codes {codes}", figures))
    print(f"* {name}: the spacings move by at most {drift:.3f} deg from window to window")
    return {"name": name, "codes": codes, "figures": figures, "angles": np.cumsum(figures["spacing"][:3]),
            "lateness": lateness, "reading": reading, "decision": decision, "drift": drift}


def own_detector(first, second):
    """Gain and offset of each selection and chop from two own runs whose lateness differs.

    The reading is taken as gain x (lateness - offset) along the line between the two
    runs' codes. Returns gains in V/deg and offsets in degrees of B lateness, keyed by
    (sel, chop).
    """
    gains, offsets = {}, {}
    for key in first["reading"]:
        sel = key[0]
        step = second["lateness"][sel - 1] - first["lateness"][sel - 1]
        if abs(step) < OWN_LATENESS_STEP:
            raise measure.MeasureError(f"sel {sel}: the two runs differ by only {step:.3f} deg of lateness")
        gains[key] = (second["reading"][key] - first["reading"][key]) / step
        if gains[key] <= 0:
            raise measure.MeasureError(f"sel {sel} chop {key[1]}: the detector reads a later B as earlier "
                                       f"({gains[key] * 1e3:.2f} mV/deg)")
        offsets[key] = first["lateness"][sel - 1] - first["reading"][key] / gains[key]
    return gains, offsets


def own_report(run, gains):
    """Lateness, reading and decision of each trimmed phase; offsets as the run reads them."""
    words = ("early", "late")
    offsets = {}
    for sel, phase in zip((1, 2, 3), trim.TRIMMED):
        late = run["lateness"][sel - 1]
        read = [run["reading"][(sel, chop)] / gains[(sel, chop)] for chop in (0, 1)]
        for chop in (0, 1):
            offsets[(sel, chop)] = late - read[chop]
        print(f"* {run['name']} {phase}: {late:+.3f} deg late against its neighbours, the detector reads "
              f"{read[0]:+.3f} and {read[1]:+.3f} deg (chop low, high), latch_cmp decides "
              f"{words[run['decision'][(sel, 0)]]} and {words[run['decision'][(sel, 1)]]}")
    return offsets


def offset_pair(offsets):
    return tuple(tuple(offsets[(sel, chop)] for sel in (1, 2, 3)) for chop in (0, 1))


def own_main(runner):
    """The trim search on the detector's offsets read through latch_cmp on the divider's own phases.

    Two own runs a few codes apart give each selection's gain and offset, the search runs
    on those, and a third own run at the codes it ends with gives the figures.
    """
    vdd = runner.vdd
    tank = tank_run(runner)
    print(f"* tank: {tank['freq'] / 1e9:.4f} GHz on band {BAND}, common mode {tank['common']:.4f} V, "
          f"{tank['amplitude']:.4f} V peak a side")
    untrimmed, curves, _, _ = held("curves", lambda hold: curve_run(runner, tank, hold))
    print(describe("6.40 GHz untrimmed", untrimmed))
    program = qtrim.build_search(runner)
    ideal = qtrim.run_search(runner, curves, ((0.0,) * 3, (0.0,) * 3), program)
    print(f"* search with an ideal detector: codes {ideal['codes']}")

    runs = []
    for name, codes in (("own_a", ideal["codes"]),
                        ("own_b", tuple(min(63, max(0, code + step))
                                        for code, step in zip(ideal["codes"], OWN_CODE_STEP)))):
        runs.append(own_run(runner, tank, codes, name))
    gains, offsets = own_detector(*runs)
    for sel in (1, 2, 3):
        print(f"* sel {sel}: gain {gains[(sel, 0)] * 1e3:.2f} and {gains[(sel, 1)] * 1e3:.2f} mV/deg, offset "
              f"{offsets[(sel, 0)]:+.3f} and {offsets[(sel, 1)]:+.3f} deg (chop low, high)")
    for run in runs:
        own_report(run, gains)

    # The own runs carry the loads of cooqclk_core and the curves those of the qdiv bench,
    # so the search takes the curves through the angles of the first own run.
    anchored = trim.TrimCurves(curves.codes, {
        phase: np.array(curves.angles[phase]) + runs[0]["angles"][index] - curves.angle(phase, codes)
        for index, (phase, codes) in enumerate(zip(trim.TRIMMED, runs[0]["codes"]))})
    found = qtrim.run_search(runner, anchored, offset_pair(offsets), program)
    print(f"* search on those offsets: codes {found['codes']}, done {found['done']}, fail {found['fail']}")
    final = own_run(runner, tank, found["codes"], "own_final")
    read_offsets = own_report(final, gains)
    again = qtrim.run_search(runner, anchored, offset_pair(read_offsets), program)
    moved = max(abs(a - b) for a, b in zip(again["codes"], found["codes"]))
    print(f"* the search on the offsets read at the final codes ends at {again['codes']}, {moved} codes away")

    residual = [0.5 * (offsets[(sel, 0)] + offsets[(sel, 1)]) for sel in (1, 2, 3)]
    print(f"quad_untrimmed_deg = {untrimmed['quad']:.4f}")
    print(f"trim_done = {found['done']}")
    print(f"trim_fail = {found['fail']}")
    print(f"own_gain_mv_per_deg = {min(gains.values()) * 1e3:.3f}")
    print(f"own_residual_deg = {max(residual, key=abs):.4f}")
    print(f"own_final_reading_deg = {max((final['reading'][key] / gains[key] for key in gains), key=abs):.4f}")
    print(f"search_moved_codes = {moved}")
    print(f"own_spacing_drift_deg = {max(run['drift'] for run in runs + [final]):.4f}")
    print(f"quad_trimmed_deg = {final['figures']['quad']:.4f}")
    print("* cpu: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in runner.cpu.items()))
    print(f"qdiv_own_cpu_s = {sum(runner.cpu.values()):.1f}")


def duty_main(runner):
    """The drawn divider alone on the driven tank, untrimmed across the tracking range."""
    tank = tank_run(runner)
    print(f"* tank: {tank['freq'] / 1e9:.4f} GHz on band {BAND}, common mode {tank['common']:.4f} V, "
          f"{tank['amplitude']:.4f} V peak a side")
    results = {}
    for freq in (UNTRIMMED[0], NOMINAL, UNTRIMMED[1]):
        name = f"untrimmed_{freq / 1e9:.2f}"
        results[freq] = held(name, lambda hold: final_run(runner, tank, freq, (32, 32, 32), name, hold))
        print(describe(f"{freq / 1e9:.2f} GHz untrimmed", results[freq]))
    duty = np.concatenate([result["duty"] for result in results.values()])
    print(f"duty_min_pct = {duty.min():.3f}")
    print(f"duty_max_pct = {duty.max():.3f}")
    print(f"duty_error_pct = {float(np.max(np.abs(duty - 50.0))):.3f}")
    print(f"quad_untrimmed_deg = {max(result['quad'] for result in results.values()):.4f}")
    print(f"qdiv_power_mw = {results[NOMINAL]['power_mw']:.3f}")
    print(f"qdiv_cpu_s = {sum(runner.cpu.values()):.1f}")


# span of the tracking range

def search_bands(runner):
    """Tank runs on the bands that the band search measures with the fastest reference."""
    tanks = {}

    def freq_of(band):
        tank = tanks[band] = tank_run(runner, band, f"tank_band{band}")
        print(f"* band {band}: {tank['true_freq'] / 1e9:.4f} GHz true, {tank['freq'] / 1e9:.4f} GHz at the run's "
              f"own steps, count {bandsearch.window_count(tank['true_freq'], SPAN_REFERENCE)}, "
              f"common mode {tank['common']:.4f} V, {tank['amplitude']:.4f} V peak a side")
        return tank["true_freq"]

    visited, band, fail, top = bandsearch.fastest_band(freq_of, SPAN_REFERENCE)
    print(f"* band search at {SPAN_REFERENCE / 1e6:.0f} MHz: measures bands {' '.join(map(str, visited))}, "
          f"settles on band {band}, fail {int(fail)}, fastest band {top}")
    return tanks, top


def span_window(wave, vdd, stop, period):
    """Settled window to the end of the run when it holds READ_CYCLES, else the last READ_CYCLES."""
    fixed = stop - READ_CYCLES * period
    try:
        start = measure.settled_start(wave["time"], {phase: wave[f"v(ck_{phase})"] for phase in PHASES}, vdd / 2,
                                      window_cycles=8, gap_s=BUFFER_TAU)
    except measure.MeasureError as fault:
        return fixed, f"a fixed window, since no window settles ({fault})"
    if start > fixed:
        return fixed, f"a fixed window, since the phases settle only from {start * 1e9:.2f} ns"
    return start, "a settled window"


def span_figures(wave, vdd, freq, stop):
    """Swing, duty and feedback count of the loaded divider, driven at freq until stop."""
    t = wave["time"]
    if t[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    period = 2.0 / freq
    start, window = span_window(wave, vdd, stop, period)
    swing = [measure.swing_pct(t, wave[f"v(ck_{phase})"], vdd, start, stop, period) for phase in PHASES]
    duty = [measure.duty_error(t, wave[f"v(ck_{phase})"], vdd / 2, start, stop) for phase in PHASES]

    # The ck_i periods are counted as pairs of tank periods. At ss, -40 C and 1.14 V the mean
    # of ck_i still drifts through the read window, and a level of its own would miss edges.
    tank = measure.crossings(t, wave["v(clkp)"] - wave["v(clkn)"], 0.0)
    clock = tank[(tank >= start) & (tank <= stop)][::2]
    div_rises = measure.crossings(t, wave["v(div)"], vdd / 2)
    errors = divide_errors(clock, div_rises, start, stop)

    duties = " ".join("none" if value is None else f"{value:.2f}" for value, _ in duty)
    window = f"read from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {window}"
    detail = (f"swing {' '.join(f'{value:.1f}' for value in swing)} % of vdd, duty {duties} % (i q ib qb), "
              f"{np.count_nonzero((div_rises >= start) & (div_rises <= stop))} div rises, count errors {errors}")
    return {"swing": min(swing), "duty_error": max(error for _, error in duty), "count_errors": errors,
            "window": window, "detail": detail}


def span_run(runner, tanks, freq):
    """The loaded divider on the tank of the visited band nearest freq."""
    band = min(tanks, key=lambda code: abs(tanks[code]["true_freq"] - freq))
    stop = SPAN_CYCLES * 2.0 / freq
    name = f"span_{freq / 1e9:.3f}"
    deck = drive_deck(runner, tanks[band], freq, [(0.0, (32, 32, 32))], stop, name, feedback_loads(runner.vdd),
                      " v(div)")
    result = span_figures(runner.ngspice(name, deck), runner.vdd, freq, stop)
    print(f"* {freq / 1e9:.3f} GHz on the tank of band {band}: {result['window']}")
    print(f"* {freq / 1e9:.3f} GHz: {result['detail']}")
    return result


def span_main(runner):
    """The loaded divider from 6.24 GHz to the fastest band that the band search measures."""
    tanks, top = search_bands(runner)
    f_top = tanks[top]["true_freq"]
    if f_top <= UNTRIMMED[0]:
        raise measure.MeasureError(f"the fastest band measured runs at {f_top / 1e9:.4f} GHz, under 6.24 GHz")
    results = [span_run(runner, tanks, freq) for freq in (UNTRIMMED[0], 0.5 * (UNTRIMMED[0] + f_top), f_top)]
    print(f"swing_min_pct = {min(result['swing'] for result in results):.2f}")
    print(f"duty_error_pct = {max(result['duty_error'] for result in results):.3f}")
    print(f"count_errors = {sum(result['count_errors'] for result in results)}")
    print(f"f_top_ghz = {f_top / 1e9:.4f}")
    print("* cpu: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in runner.cpu.items()))
    print(f"qdiv_span_cpu_s = {sum(runner.cpu.values()):.1f}")


MODES = {"duty": duty_main, "span": span_main, "own": own_main}


def main(argv):
    if len(argv) == 1 and argv[0] in MODES:
        MODES[argv[0]](Runner())
        return
    if argv:
        raise BenchError(f"unknown arguments {argv}; the crossings run through benches/crossings.toml")
    runner = Runner()
    vdd = runner.vdd

    tank = tank_run(runner)
    print(f"* tank: {tank['freq'] / 1e9:.4f} GHz on band {BAND} at vctrl {vdd / 2:.2f} V, common mode "
          f"{tank['common']:.4f} V, {tank['amplitude']:.4f} V peak a side, divider "
          f"{tank['admittance'].real * 1e3:.3f} mS and {tank['admittance'].imag / (2 * math.pi * tank['freq']) * 1e15:.1f} fF a side")
    print(f"tank_cm_v = {tank['common']:.4f}")
    print(f"tank_amplitude_v = {tank['amplitude']:.4f}")

    untrimmed, curves, drift, wave = held("curves", lambda hold: curve_run(runner, tank, hold))
    results = {NOMINAL: untrimmed}
    print(describe("6.40 GHz untrimmed", untrimmed))
    for phase in trim.TRIMMED:
        values = " ".join(f"{code}:{angle:.2f}" for code, angle in zip(curves.codes, curves.angles[phase]))
        print(f"* curve {phase} (code:deg after i): {values}, {curves.step_deg(phase):.4f} deg a code")
    print(f"curve_codes = {len(curves.codes)}")
    print(f"curve_settle_deg = {drift:.4f}")

    for freq in UNTRIMMED:
        name = f"untrimmed_{freq / 1e9:.2f}"
        results[freq] = held(name, lambda hold: final_run(runner, tank, freq, (32, 32, 32), name, hold))
        print(describe(f"{freq / 1e9:.2f} GHz untrimmed", results[freq]))

    offsets = detector_offsets(runner, wave)
    found = qtrim.run_search(runner, curves, offsets)
    codes = found["codes"]
    print(f"* search: codes q {codes[0]}, ib {codes[1]}, qb {codes[2]}, done {found['done']}, fail {found['fail']}, "
          f"{found['cycles']} logic cycles; the curves give {curves.quad_error(codes):.3f} deg there")
    print(f"trim_done = {found['done']}")
    print(f"trim_fail = {found['fail']}")

    trimmed = held("trimmed", lambda hold: final_run(runner, tank, NOMINAL, codes, "trimmed", hold))
    print(describe("6.40 GHz trimmed", trimmed))
    predicted = curves.spacings(codes)
    print(f"curve_error_deg = {float(np.max(np.abs(predicted - trimmed['spacing']))):.4f}")

    duty = np.concatenate([result["duty"] for result in results.values()])
    print(f"quad_trimmed_deg = {trimmed['quad']:.4f}")
    print(f"quad_untrimmed_deg = {max(result['quad'] for result in results.values()):.4f}")
    print(f"duty_min_pct = {duty.min():.3f}")
    print(f"duty_max_pct = {duty.max():.3f}")
    print(f"duty_error_pct = {float(np.max(np.abs(duty - 50.0))):.3f}")
    print(f"divide_ratio = {max((result['ratio'] for result in results.values()), key=lambda value: abs(value - 2)):.5f}")
    print(f"qdiv_power_mw = {untrimmed['power_mw']:.3f}")
    print("* cpu: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in runner.cpu.items()))
    print(f"qdiv_cpu_s = {sum(runner.cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as fault:
        print(f"qdiv bench failed: {fault}", file=sys.stderr)
        sys.exit(1)

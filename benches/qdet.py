"""Detector bench: gain, chop offsets, decisions and reading against the logic clock phase."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cooqclk import measure, trim  # noqa: E402

PERIOD = 312.5e-12
START = 100e-12
# 0 to 100 % edge time of the sources, as the qdiv phase buffer's input sees
EDGE = 20e-12
# Default tolerances with a 7 ps step. With 10 ps the reading moved by 0.13 deg with the logic
# clock phase at tt, where 3 to 7 ps agree within 0.03 deg; looser tolerances lose the 0.9 ps a degree.
STEP = "7p"

CLOCK_PERIOD = 10e-9
CLOCK_HIGH = 5e-9
FIRST_RISE = 2e-9
# sel, chop and skew change 3 ns after clk falls, while the capacitors are being reset
CHANGE_AFTER_FALL = 3e-9
READ_DELAY = 100e-12
SKEW = 0.5
# the phases pause from 1.3 ns after clk falls, once the window has closed, until 0.7 ns before it rises
RUN_BEFORE = 0.7e-9
RUN_AFTER = 1.3e-9

# (sel, chop, skew in degrees, logic clock shift in output periods); the first window only
# brings the detector to the state that every later window starts from, and is not read
WINDOWS = ([(1, 0, 0.0, 0.0)]
           + [(sel, chop, -SKEW, 0.0) for sel in (1, 2, 3) for chop in (0, 1)]
           + [(sel, chop, SKEW, 0.0) for sel in (1, 2, 3) for chop in (0, 1)]
           + [(1, 0, SKEW, shift) for shift in (0.25, 0.5, 0.75)])
PHASE_REFERENCE = 6  # (1, 0, +0.5 deg) among the windows that are read

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


def rises(windows):
    return [FIRST_RISE + k * CLOCK_PERIOD + shift * PERIOD for k, (_, _, _, shift) in enumerate(windows)]


def changes(windows):
    return [FIRST_RISE + k * CLOCK_PERIOD + CLOCK_HIGH + CHANGE_AFTER_FALL for k in range(len(windows) - 1)]


def phase_sources(vdd, windows):
    """Phases that pause between windows; q, ib and qb move 3, 4 and 3 times the skew, so B is late by exactly the skew."""
    clock = trim.paused_time(rises(windows), [rise + CLOCK_HIGH for rise in rises(windows)], PERIOD, START,
                             RUN_BEFORE, RUN_AFTER)
    times = changes(windows)
    lines = []
    for index, (phase, share) in enumerate(zip(measure.PHASES, (0, 3, 4, 3))):
        skew = [(0.0, share * windows[0][2])]
        for time, before, after in zip(times, windows, windows[1:]):
            skew += [(time, share * before[2]), (time + 0.1e-9, share * after[2])]
        shape = trim.phase_expression(vdd, PERIOD, START, 90 * index, 0.5, 0.6 * EDGE, clock, skew)
        lines.append(f"b_{phase} src_{phase} 0 v = {shape}")
        lines.append(f"r_{phase} src_{phase} drive_{phase} 50")
        lines.append(f"xdrive_{phase} drive_{phase} ck_{phase} vdd phase_drive")
        lines.append(f"c_spine_{phase} ck_{phase} 0 200f")
    return "\n".join(lines)


def step_source(name, vdd, levels, times, edge=50e-12):
    points = [f"0 {levels[0] * vdd}"]
    for time, before, level in zip(times, levels, levels[1:]):
        points.append(f"{time:.6e} {before * vdd} {time + edge:.6e} {level * vdd}")
    return f"v_{name} {name}_src 0 pwl({' '.join(points)})\nr_{name} {name}_src {name} 1k"


def clock_source(vdd, windows):
    points = ["0 0"]
    for rise in rises(windows):
        fall = rise + CLOCK_HIGH
        points.append(f"{rise - 25e-12:.6e} 0 {rise + 25e-12:.6e} {vdd} {fall - 25e-12:.6e} {vdd} {fall + 25e-12:.6e} 0")
    return f"v_lclk lclk_src 0 pwl({' '.join(points)})\nxlclk lclk lclk_src vdd 0 sg13g2_buf_4"


def deck(header, netlist, vdd, windows, stop):
    times = changes(windows)
    return f"""* qdet bench
.include "{header}"
.include "{netlist}"
.subckt phase_drive in out vdd
* last two stages of a qdiv phase buffer
xp3 mid in vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=9 ad=4.092p as=4.092p pd=25.72u ps=25.72u
xn3 mid in 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xp4 out mid vdd vdd sg13_lv_pmos w=57.6u l=0.13u ng=26 ad=10.94p as=11.61p pd=67.48u ps=72.51u
xn4 out mid 0 0 sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
.ends
v_sup vdd 0 {vdd}
v_det vdd_det 0 {vdd}
v_cmp vdd_cmp 0 {vdd}
{phase_sources(vdd, windows)}
{clock_source(vdd, windows)}
{step_source("sel0", vdd, [sel & 1 for sel, _, _, _ in windows], times)}
{step_source("sel1", vdd, [sel >> 1 for sel, _, _, _ in windows], times)}
{step_source("chop", vdd, [chop for _, chop, _, _ in windows], times)}
xdut vdd_det 0 lclk ck_i ck_q ck_ib ck_qb sel0 sel1 chop outp outn qdet
xcmp vdd_cmp 0 lclk outp outn cmp latch_cmp
* a kit inverter stands in for the logic's input gate
xcapture cmp_load cmp vdd 0 sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
option rshunt=1e9
tran {STEP} {stop:.6e} 0 {STEP}
wrdata qdet.txt v(outp) v(outn) v(cmp) v(xdut.en_b) i(v_det) i(v_cmp)
.endc
.end
"""


def run(folder, text):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "qdet.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "qdet.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    (folder / "qdet.log").write_text(log)
    if done.returncode != 0 or any(word in log for word in ("Error", "simulation(s) aborted", "Timestep too small")):
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed (exit {done.returncode}):\n{tail}")
    return measure.read_wrdata(folder / "qdet.txt", merge_repeats=True), cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "qdet"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST_RISE + len(WINDOWS) * CLOCK_PERIOD - 0.5e-9
    wave, cpu = run(folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, WINDOWS, stop))

    # capacitors where each window closes, and the decision before the next clock rises
    clock_falls = [rise + CLOCK_HIGH for rise in rises(WINDOWS)]
    readings = trim.window_readings(wave["time"], wave["v(outp)"], wave["v(outn)"], wave["v(xdut.en_b)"],
                                    vdd, clock_falls, READ_DELAY)
    chops = np.array([chop for _, chop, _, _ in WINDOWS])
    signed = (readings["difference"] * (1 - 2 * chops))[1:]
    decided = np.interp(np.array(clock_falls) + CLOCK_HIGH - 0.2e-9, wave["time"], wave["v(cmp)"]) > vdd / 2
    late = (decided ^ chops.astype(bool))[1:]
    ends = readings["outn"][1:]

    early, later = signed[0:6], signed[6:12]
    gains, low, high = trim.chop_balance(early, later, SKEW)
    residual = [0.5 * (a + b) for a, b in zip(low, high)]
    print("* sel chop  gain (mV/deg)  balance (deg)  reading at -0.5, +0.5 deg (mV)  outn at window end (V)")
    for m in range(6):
        balance = (low, high)[m % 2][m // 2]
        print(f"* {m // 2 + 1} {m % 2}  {gains[m] * 1e3:.2f}  {balance:+.4f}  {early[m] * 1e3:+.2f} {later[m] * 1e3:+.2f}  "
              f"{ends[6 + m]:.3f}")
    for s in range(3):
        print(f"* sel {s + 1}: balance {low[s]:+.4f} deg with chop low, {high[s]:+.4f} with chop high, residual {residual[s]:+.4f}")

    phases = signed[[PHASE_REFERENCE, 12, 13, 14]] / gains[0] - SKEW
    print("* reading at 0, 1/4, 1/2, 3/4 of an output period (deg of B lateness): "
          + " ".join(f"{value:+.4f}" for value in phases))
    errors = int(np.sum(late[0:6]) + np.sum(~late[6:12]))
    print("* late decisions at -0.5 deg: " + " ".join(str(int(value)) for value in late[0:6]))
    print("* late decisions at +0.5 deg: " + " ".join(str(int(value)) for value in late[6:12]))

    # The phases pause between windows, so qdet's power is taken while clk is high and
    # latch_cmp's over whole logic clock periods.
    t = wave["time"]
    running = np.zeros(t.size, dtype=bool)
    for rise in rises(WINDOWS)[1:13]:
        running |= (t >= rise) & (t <= rise + CLOCK_HIGH)
    whole = (t >= rises(WINDOWS)[1]) & (t <= rises(WINDOWS)[13])
    detector = -vdd * np.trapezoid(np.where(running, wave["i(v_det)"], 0.0), t) / (12 * CLOCK_HIGH)
    comparator = -vdd * np.trapezoid(wave["i(v_cmp)"][whole], t[whole]) / (t[whole][-1] - t[whole][0])
    print(f"* power: qdet {detector * 1e6:.1f} uW, latch_cmp {comparator * 1e6:.1f} uW")

    print(f"qdet_gain_mv_per_deg = {min(gains) * 1e3:.3f}")
    print(f"qdet_offset_low_deg = {max(low, key=abs):.4f}")
    print(f"qdet_offset_high_deg = {max(high, key=abs):.4f}")
    print(f"qdet_residual_deg = {max(residual, key=abs):.4f}")
    print(f"qdet_phase_sensitivity_deg = {float(np.ptp(phases)):.4f}")
    print(f"qdet_decision_errors = {errors}")
    print(f"qdet_power_uw = {(detector + comparator) * 1e6:.1f}")
    print(f"qdet_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as fault:
        print(f"qdet bench failed: {fault}", file=sys.stderr)
        sys.exit(1)

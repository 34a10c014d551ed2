"""Closed-loop bench of cooqclk at one corner.

We fit the oscillator on the transistor top (band search and lock voltage), then
make two runs from the same start: forty reference cycles with every analog block
as transistors, and a settling run of at least 150 cycles in which the transistor
pfd, cp, lpf and bias drive an oscillator and divider fitted at this corner.
"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from cooqclk import measure

ROOT = Path.cwd()
N = 32
F_REF = 200e6
T_REF = 1.0 / F_REF
START_ERROR = 100e-12
QUIET_CYCLES = 4
TRANSISTOR_CYCLES = 40
SETTLING_CYCLES = 160
LOAD = "200f"
STEP = "3p"
# ck_i to div through tspc_div16 (hand decks at 3.2 GHz) plus about 0.15 ns of tank to ck_i
DIVIDER_DELAY = {"tt": 1.05e-9, "ss_hot": 1.41e-9, "ff_cold": 0.82e-9}
# estimate of the varactors' share of the capacitance on vctrl (the pump bench measures the total)
CVCTRL = 0.1e-12

# Every deck puts 1 Gohm from each node to ground (option rshunt): without it the operating
# point of the whole top fails at ss_hot, because the divider latches and the bias have
# more than one solution. It leaks 0.6 nA from vctrl, far below the pump's 400 uA.
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


# run folder and ngspice

def run_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    failed = done.returncode != 0 or "Error" in log or "simulation(s) aborted" in log
    if failed:
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}):\n{tail}")
    return cpu


def includes():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spice = ROOT / "spice"
    files = [header, netlist] + [spice / f for f in ("coil.sp", "tspc_div16.sp", "wires.sp", "cooqclk.sp")]
    return "\n".join(f'.include "{f}"' for f in files)


def control_bits(vdd, band, trims=(32, 32, 32)):
    """Static inputs of the top from bench sources through 1 kohm."""
    lines = []
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    for prefix, code in zip(("trq", "trib", "trqb"), trims):
        bits.update({f"{prefix}{k}": (code >> k) & 1 for k in range(6)})
    bits.update({"pd": 0, "preset": 0, "cnt_en": 1})
    for name, level in bits.items():
        lines.append(f"v_{name} src_{name} 0 {level * vdd}")
        lines.append(f"r_{name} src_{name} {name} 1k")
    return "\n".join(lines)


TOP_PINS = ("ref pd en preset cnt_en band0 band1 band2 band3 band4 "
            "trq0 trq1 trq2 trq3 trq4 trq5 trib0 trib1 trib2 trib3 trib4 trib5 "
            "trqb0 trqb1 trqb2 trqb3 trqb4 trqb5 ck_i ck_q ck_ib ck_qb div s0 s1 s2 s3 wide vctrl")

OUTPUT_LOADS = "\n".join(f"c_{p} {p} 0 {LOAD}" for p in ("ck_i", "ck_q", "ck_ib", "ck_qb"))


def tank_kick(vdd):
    """The tank starts from a small differential offset, or the symmetric core never leaves its balance point."""
    return f".ic v(xtop.outp)={0.55 * vdd + 0.05:.4f} v(xtop.outn)={0.55 * vdd - 0.05:.4f}"


# oscillator fit on the transistor top

def fit_deck(vdd, band, vctrl, stop):
    """The oscillator with its bias, coil, wire loads and divider load, vctrl from the bench."""
    bits = "\n".join(f"v_band{k} band{k} 0 {((band >> k) & 1) * vdd}" for k in range(5))
    trims = " ".join(["0"] * 5 + ["vdd"]) 
    return f"""* cooqclk oscillator fit, band {band}, vctrl {vctrl:.4f}
{includes()}
vsup vdd 0 {vdd}
{bits}
v_vctrl src_vctrl 0 {vctrl}
r_vctrl src_vctrl vctrl 100
xbias vdd 0 0 icp vbp vbn vmid vvar bias
v_icp icp_sink 0 0
r_icp icp icp_sink 1k
xvco vdd 0 outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil
xqdiv vdd 0 outp outn vbn {trims} {trims} {trims} ck_i ck_q ck_ib ck_qb qdiv
xwvco 0 outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
{OUTPUT_LOADS}
.ic v(outp)={0.55 * vdd + 0.05:.4f} v(outn)={0.55 * vdd - 0.05:.4f}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
option rshunt=1e9
tran {STEP} {stop}
wrdata fit.txt v(outp) v(outn)
.endc
.end
"""


def tank_frequency(folder, t_skip):
    wave = measure.read_wrdata(folder / "fit.txt")
    t = wave["time"]
    diff = wave["v(outp)"] - wave["v(outn)"]
    keep = t >= t_skip
    return measure.frequency(t[keep], diff[keep], 0.0)


class Fitter:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.cpu = 0.0
        self.points = {}

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.points:
            self.cpu += ngspice(self.folder, "fit", fit_deck(self.vdd, band, vctrl, "6n"))
            self.points[key] = tank_frequency(self.folder, 2.5e-9)
        return self.points[key]

    def search(self, target, vmid):
        """Successive approximation on the band code, then the nearer neighbour."""
        code = 0
        for bit in reversed(range(5)):
            trial = code | (1 << bit)
            if self.frequency(trial, vmid) > target:
                code = trial
        nearest = min((c for c in (code - 1, code, code + 1) if 0 <= c < 32),
                      key=lambda c: abs(self.frequency(c, vmid) - target))
        return nearest


def lock_fit(fitter, band, target, vmid):
    volts = np.array([vmid - 0.1, vmid, vmid + 0.1])
    freqs = np.array([fitter.frequency(band, v) for v in volts])
    k2, k1, k0 = np.polyfit(volts - vmid, freqs, 2)
    roots = np.roots([k2, k1, k0 - target]) if abs(k2) > 0 else np.array([-(k0 - target) / k1])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and abs(r.real) < 0.4]
    if not real:
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz within vmid +- 0.4 V")
    offset = min(real, key=abs)
    vlock = vmid + offset
    kvco = k1 + 2 * k2 * offset
    return vlock, kvco, k2, freqs


# closed-loop runs

def reference_source(vdd, delay):
    edge = 30e-12
    high = T_REF / 2 - edge
    return (f"v_ref src_ref 0 pulse(0 {vdd} {delay:.6e} {edge} {edge} {high:.6e} {T_REF:.6e})\n"
            f"r_ref src_ref ref 100")


def enable_source(vdd, t_on):
    return (f"v_en src_en 0 pwl(0 0 {t_on:.6e} 0 {t_on + 50e-12:.6e} {vdd})\n"
            f"r_en src_en en 1k")


def transistor_deck(vdd, band, vlock, ref_delay, stop, probes):
    t_on = QUIET_CYCLES * T_REF
    return f"""* cooqclk closed loop, all transistors
{includes()}
vsup vdd 0 {vdd}
{control_bits(vdd, band)}
{enable_source(vdd, t_on)}
{reference_source(vdd, ref_delay)}
{OUTPUT_LOADS}
xtop vdd 0 {TOP_PINS} cooqclk
{tank_kick(vdd)} v(vctrl)={vlock:.5f} v(xtop.xlpf.{FILTER_NODE})={vlock:.5f}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
option rshunt=1e9
tran {STEP} {stop:.6e}
wrdata loop.txt {probes}
.endc
.end
"""


def settling_deck(vdd, band_fit, vlock, ref_delay, stop, tdiv):
    f0, kvco, k2, cvctrl = band_fit
    t_on = QUIET_CYCLES * T_REF
    return f"""* cooqclk settling run, transistor pump with a fitted oscillator
{includes()}
.include "{ROOT / 'spice' / 'osc_fit.sp'}"
vsup vdd 0 {vdd}
v_pd src_pd 0 0
r_pd src_pd pd 1k
v_preset src_preset 0 0
r_preset src_preset preset 1k
{enable_source(vdd, t_on)}
{reference_source(vdd, ref_delay)}
xbias vdd 0 pd icp vbp vbn vmid vvar bias
xpfd vdd 0 ref div up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
xlpf vctrl 0 lpf
xosc vdd 0 vctrl div osc_fit f0={f0:.6e} v0={vlock:.5f} kvco={kvco:.6e} k2={k2:.6e} cvctrl={cvctrl:.4e} tdiv={tdiv:.3e}
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump
cvbp vbp 0 100f
cvbn vbn 0 100f
cvvar vvar 0 100f
.ic v(vctrl)={vlock:.5f} v(xlpf.{FILTER_NODE})={vlock:.5f}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
option rshunt=1e9
tran 10p {stop:.6e}
wrdata settle.txt v(ref) v(div) v(vctrl)
.endc
.end
"""


FILTER_NODE = "zero"


def rising(wave, name, vdd, after=0.0):
    edges = measure.crossings(wave["time"], wave[name], vdd / 2)
    return edges[edges > after]


def start_delay(quiet, vdd, t_on):
    """Reference delay that puts the first enabled reference edge START_ERROR ahead of the divider.

    The quiet run has the reference source undelayed, so its first crossing gives the
    source's own lag (half its edge and the source resistance) to take off.
    """
    div_edges = rising(quiet, "v(div)", vdd)
    if len(div_edges) < 2:
        raise BenchError("the divider gave fewer than two edges before the pump was enabled")
    lag = rising(quiet, "v(ref)", vdd)[0] % T_REF
    period = div_edges[-1] - div_edges[-2]
    target = div_edges[-1]
    while target < t_on:
        target += period
    return (target - START_ERROR - lag) % T_REF


def cycle_log(folder, name, errors):
    lines = [f"{k} {e * 1e12:.3f}" for k, e in enumerate(errors)]
    (folder / f"{name}_errors.txt").write_text("cycle error_ps\n" + "\n".join(lines) + "\n")


def fit(folder, vdd, corner):
    """Band from the search, then the lock voltage and gain on that band."""
    target = N * F_REF
    vmid = vdd / 2
    fitter = Fitter(folder, vdd)
    band = fitter.search(target, vmid)
    vlock, kvco, k2, curve = lock_fit(fitter, band, target, vmid)
    print(f"* {corner}: band {band}, vlock {vlock:.4f} V, kvco {kvco / 1e6:.1f} MHz/V, "
          f"f(vmid-0.1, vmid, vmid+0.1) = {', '.join(f'{f / 1e9:.4f}' for f in curve)} GHz")
    print(f"fit_cpu_s = {fitter.cpu:.1f}")
    return band, vlock, kvco, k2


def transistor_run(folder, vdd, band, vlock, cycles):
    """Quiet cycles to find the divider phase, then `cycles` reference cycles with the pump on."""
    t_on = QUIET_CYCLES * T_REF
    probes = "v(ref) v(div) v(ck_i) v(ck_q) v(ck_ib) v(ck_qb) v(vctrl) v(xtop.outp) v(xtop.outn) i(vsup)"
    ngspice(folder, "phase", transistor_deck(vdd, band, vlock, 0.0, t_on, probes))
    quiet = measure.read_wrdata(folder / "loop.txt")
    delay = start_delay(quiet, vdd, t_on)

    stop = t_on + cycles * T_REF + 0.2e-9
    cpu = ngspice(folder, "transistor", transistor_deck(vdd, band, vlock, delay, stop, probes))
    return measure.read_wrdata(folder / "loop.txt"), stop, cpu


def transistor_figures(folder, vdd, wave, stop):
    t_on = QUIET_CYCLES * T_REF
    ref = rising(wave, "v(ref)", vdd, t_on - 0.1e-9)
    div = rising(wave, "v(div)", vdd, t_on - T_REF / 2)
    errors = measure.phase_errors(ref, div)
    cycle_log(folder, "transistor", errors)
    t = wave["time"]
    tank = wave["v(xtop.outp)"] - wave["v(xtop.outn)"]
    osc = measure.crossings(t, tank, 0.0)
    edges = {p: rising(wave, f"v(ck_{p})", vdd, t_on) for p in ("i", "q", "ib", "qb")}
    window = t >= stop - 20 * T_REF
    power = -np.trapezoid(wave["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0]) * vdd

    print(f"count_errors = {measure.count_errors(div, osc, n=N, skip=3)}")
    print(f"correction_ratio = {measure.correction_ratio(errors, after=10):.4f}")
    print(f"phase_order_errors = {measure.phase_order_errors(edges)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print("* transistor run, phase error by cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))


def settling_run(folder, vdd, vlock, kvco, k2, corner):
    t_on = QUIET_CYCLES * T_REF
    fitted = (N * F_REF, kvco, k2, CVCTRL)
    ngspice(folder, "settle_phase", settling_deck(vdd, fitted, vlock, 0.0, t_on, DIVIDER_DELAY[corner]))
    quiet = measure.read_wrdata(folder / "settle.txt")
    delay = start_delay(quiet, vdd, t_on)

    stop = t_on + SETTLING_CYCLES * T_REF + 0.2e-9
    cpu = ngspice(folder, "settling", settling_deck(vdd, fitted, vlock, delay, stop, DIVIDER_DELAY[corner]))
    wave = measure.read_wrdata(folder / "settle.txt")
    ref = rising(wave, "v(ref)", vdd, t_on - 0.1e-9)
    div = rising(wave, "v(div)", vdd, t_on - T_REF / 2)
    errors = measure.phase_errors(ref, div)
    cycle_log(folder, "settling", errors)
    print(f"held_cycles = {measure.held_cycles(errors)}")
    print(f"settling_cpu_s = {cpu:.1f}")
    print("* settling run, phase error by cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))


CORNERS = {
    "tt": ("tt", "typ", 1.2, 25),
    "ss_hot": ("ss", "wcs", 1.14, 105),
    "ff_cold": ("ff", "bcs", 1.26, -40),
}


def own_setup(corner, folder):
    """Header and cell list for a run outside signoff (the long make target)."""
    process, passives, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    libs = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
            ("cornerRES.lib", f"res_{passives}"), ("cornerCAP.lib", f"cap_{passives}"),
            ("cornerHBT.lib", f"hbt_{passives}"), ("cornerDIO.lib", f"dio_{process}")]
    header = [f"* {corner}"] + [f".lib {models / name} {section}" for name, section in libs]
    header += [f".include {models / 'sg13g2_bondpad.lib'}", f'.include "{cells}"',
               ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    netlists = [f'.include "{ROOT / "build" / (cell + ".sp")}"' for cell in
                ("vco", "qdiv", "tspc_div2", "pfd", "cp", "lpf", "bias")]
    (folder / "cells.spice").write_text("\n".join(netlists) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner)


def main(argv):
    if argv[:1] == ["--long"]:
        os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / f"long_{argv[2]}")
        own_setup(argv[2], run_dir())
    folder = run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    band, vlock, kvco, k2 = fit(folder, vdd, corner)

    # the long all-transistor run that decides the settling run's form: make long-run, outside CI
    if argv[:1] == ["--long"]:
        cycles = int(argv[1])
        wave, stop, cpu = transistor_run(folder, vdd, band, vlock, cycles)
        cycle_log(folder, "long", measure.phase_errors(rising(wave, "v(ref)", vdd, QUIET_CYCLES * T_REF - 0.1e-9),
                                                       rising(wave, "v(div)", vdd, QUIET_CYCLES * T_REF - T_REF / 2)))
        print(f"long_run_cycles = {cycles}")
        print(f"long_run_cpu_s = {cpu:.1f}")
        return

    wave, stop, cpu = transistor_run(folder, vdd, band, vlock, TRANSISTOR_CYCLES)
    transistor_figures(folder, vdd, wave, stop)
    print(f"transistor_cpu_s = {cpu:.1f}")
    settling_run(folder, vdd, vlock, kvco, k2, corner)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as fault:
        print(f"loop bench failed: {fault}", file=sys.stderr)
        sys.exit(1)

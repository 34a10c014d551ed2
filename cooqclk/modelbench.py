"""Model bench of cooqclk."""

import importlib.util
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cooqclk import measure
from cooqclk.model import Loop, phase_margin_deg, unity_gain_hz, worst_loop

ROOT = Path(__file__).resolve().parents[1]
N = 32
F_REF = 200e6
T_REF = 1 / F_REF
COUNT_HZ = 6.25e6
STEP = "3p"
LOAD = "200f"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TRIMS = ("trq", "trib", "trqb")


class BenchError(RuntimeError):
    pass


# run folder and ngspice

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: str
    folder: Path
    cpu: dict = field(default_factory=dict)

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def window(self):
        return 0.3, self.vdd - 0.3


def corner_from(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(env.get("PDK_ROOT", os.environ["PDK_ROOT"])) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return Corner(env.get("SIGNOFF_CORNER", "tt"), float(env["SIGNOFF_VDD"]),
                  float(env.get("SIGNOFF_TEMP", 25)), env["SIGNOFF_HEADER"],
                  env["SIGNOFF_NETLIST"], folder)


def ngspice(folder, name, deck, cpu=None):
    """Run one deck in batch mode, charging its own CPU time to cpu[name]."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log_file:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                 stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if cpu is not None:
        cpu[name] = cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    if child.returncode != 0 or "Error" in log or "simulation(s) aborted" in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {name} (exit {child.returncode}):\n{tail}")
    return log


def includes(corner, top=True):
    files = [corner.header, corner.netlist]
    if top:
        files += [ROOT / "spice" / f for f in ("coil.sp", "tspc_div16.sp", "wires.sp", "cooqclk.sp")]
    return "\n".join(f'.include "{f}"' for f in files)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def bit_steps(codes, times, bit, vdd, edge=30e-12):
    """PWL of one bit of a code that changes at the given times."""
    level = ((codes[0] >> bit) & 1) * vdd
    points = [(0.0, level)]
    for t, code in zip(times[1:], codes[1:]):
        new = ((code >> bit) & 1) * vdd
        if new != level:
            points += [(t, level), (t + edge, new)]
            level = new
    return points


def segment_times(segments, start=0.0):
    """Start times of consecutive segments given as (..., dwell) tuples, and the stop time."""
    times = []
    t = start
    for segment in segments:
        times.append(t)
        t += segment[-1]
    return times, t


def mean_frequency(t, diff, t0, t1, true=False):
    """Tank frequency over whole periods in [t0, t1], and its edges.

    With true, the trapezoidal rule's slowing over the window's own time points is
    taken out.
    """
    edges = measure.crossings(t, diff, 0.0)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 4:
        raise BenchError(f"{edges.size} tank edges in [{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns, the tank is not running")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if true:
        frequency = measure.true_frequency(t, frequency, edges[0], edges[-1])
    return frequency, edges


# oscillator runs

OSC_PROBES = "v(outp) v(outn) v(vctrl) i(v_force)"
DIVIDER_PROBES = OSC_PROBES + " v(ck_i) v(ck_q) v(ck_ib) v(ck_qb) v(s0) v(s1) v(s2) v(s3) v(div)"
WINDOW = 1.0e-9


@dataclass
class Schedule:
    """Piecewise-constant band, trim codes and vctrl of one oscillator run."""
    bands: list
    vctrl: list
    dwell: list
    trims: list = None

    def __post_init__(self):
        if self.trims is None:
            self.trims = [(32, 32, 32)] * len(self.bands)
        self.times, self.stop = segment_times([(d,) for d in self.dwell])

    def windows(self):
        return [(t + d - WINDOW, t + d) for t, d in zip(self.times, self.dwell)]


def schedule_sources(schedule, vdd):
    lines = []
    for k in range(5):
        lines.append(f"v_band{k} src_band{k} 0 {pwl(bit_steps(schedule.bands, schedule.times, k, vdd))}")
        lines.append(f"r_band{k} src_band{k} band{k} 1k")
    for j, prefix in enumerate(TRIMS):
        codes = [trim[j] for trim in schedule.trims]
        for k in range(6):
            lines.append(f"v_{prefix}{k} src_{prefix}{k} 0 {pwl(bit_steps(codes, schedule.times, k, vdd))}")
            lines.append(f"r_{prefix}{k} src_{prefix}{k} {prefix}{k} 1k")
    points = [(0.0, schedule.vctrl[0])]
    for t, v, last in zip(schedule.times[1:], schedule.vctrl[1:], schedule.vctrl):
        if v != last:
            points += [(t, last), (t + 50e-12, v)]
    lines.append(f"v_force src_vctrl 0 {pwl(points)}")
    lines.append("r_force src_vctrl vctrl 10")
    return "\n".join(lines)


def oscillator_deck(corner, schedule, divider=False, temp=None, step=STEP, run_on=0.0):
    """The oscillator with its bias, coil, wire loads and qdiv, vctrl held from the bench.

    With divider, tspc_div16 runs on ck_i and its dummies load the other phases as in the top.
    With run_on, the run goes on past the schedule until div has risen after DIV_AFTER, for
    at most run_on.
    """
    vdd = corner.vdd
    trims = " ".join(f"{p}{k}" for p in TRIMS for k in range(6))
    dividers = ""
    probes = OSC_PROBES
    if divider:
        dividers = (f"v_cnt_en cnt_en 0 {vdd}\nxdiv vdd 0 ck_i cnt_en div s0 s1 s2 s3 tspc_div16\n"
                    "xdummyq vdd 0 ck_q tspc_dummy\nxdummyib vdd 0 ck_ib tspc_dummy\n"
                    "xdummyqb vdd 0 ck_qb tspc_dummy\nxwdiv 0 div cnt_en s0 s1 s2 s3 wires_div")
        probes = DIVIDER_PROBES
    option = f"option temp={temp}\n" if temp is not None else ""
    if run_on:
        dividers += f"""
* div edge probe, armed once div is low after {DIV_AFTER * 1e9:g} ns and set once div then rises
b_armed 0 armed i = (time > {DIV_AFTER:.4e} && v(div) < {0.1 * vdd:.4f}) ? 1e-3 * (1 - v(armed)) : 0
c_armed armed 0 1p
b_seen 0 seen i = (v(armed) > 0.5 && v(div) > {0.9 * vdd:.4f}) ? 1e-3 * (1 - v(seen)) : 0
c_seen seen 0 1p"""
        option += f"stop when time > {schedule.stop:.6e} when v(seen) > 0.5\n"
    loads = "\n".join(f"c_{p} {p} 0 {LOAD}" for p in ("ck_i", "ck_q", "ck_ib", "ck_qb"))
    return f"""* cooqclk model bench, oscillator and dividers
{includes(corner)}
vsup vdd 0 {vdd}
{schedule_sources(schedule, vdd)}
v_pd pd 0 0
xbias vdd 0 pd icp vbp vbn vmid vvar bias
v_icp icp_sink 0 0
r_icp icp icp_sink 1k
xvco vdd 0 outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil
xqdiv vdd 0 outp outn vbn {trims} ck_i ck_q ck_ib ck_qb qdiv
xwvco 0 outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
{loads}
{dividers}
.ic v(outp)={0.55 * vdd + 0.05:.4f} v(outn)={0.55 * vdd - 0.05:.4f}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{option}option method=trap
option rshunt=1e9
tran {step} {schedule.stop + run_on:.6e}
wrdata osc.txt {probes}
.endc
.end
"""


# div edges before this are left out, while the tank and the counter start
DIV_AFTER = 2.5e-9


def run_schedule(corner, name, schedule, divider=False, temp=None, step=STEP, run_on=0.0):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    ngspice(folder, name, oscillator_deck(corner, schedule, divider, temp, step, run_on), corner.cpu)
    return measure.read_wrdata(folder / "osc.txt")


def segment_frequencies(wave, schedule):
    """True tank frequency at the end of each segment."""
    t = wave["time"]
    diff = wave["v(outp)"] - wave["v(outn)"]
    return [mean_frequency(t, diff, t0, t1, true=True)[0] for t0, t1 in schedule.windows()]


# band map and gain

# The bank switches off within about a nanosecond but takes several to switch on,
# because the switch nodes discharge through the rppd pulls. We therefore clear one
# bit at a time from code 31 and get the other codes from the sum of the branch
# capacitances, which 1/f^2 follows.
CHAIN = (31, 30, 28, 24, 16, 0)
START_DWELL = 3.5e-9
GAIN_DWELL = 1.5e-9
# Switch-off time grows with the branch: bits 0 to 4 cleared on the way down the chain.
# The tail of a switch-off is slow too. With half these dwells band 16 read 4 MHz low
# at tt, and with one and a half times them only 0.4 MHz higher than now.
BAND_DWELL = (3.2e-9, 3.6e-9, 4.4e-9, 6.0e-9, 9.0e-9)
GAIN_BAND = 16


def staircase(vmid, low, high):
    """Equal vctrl steps upwards, so the varactor gates' slow relaxation lags every point alike."""
    step = (high - low) / 4
    return [low - step] + [low + k * step for k in range(5)]


def band_schedule(corner):
    vmid = corner.vmid
    low, high = corner.window
    side = [vmid - 0.3, vmid - 0.15, vmid, vmid + 0.15]
    rows = [(31, vmid, START_DWELL)] + [(31, v, GAIN_DWELL) for v in side]
    rows += [(code, vmid, BAND_DWELL[k]) for k, code in enumerate(CHAIN[1:5])]
    rows += [(GAIN_BAND, v, GAIN_DWELL) for v in staircase(vmid, low, high)]
    rows += [(0, vmid, BAND_DWELL[4])] + [(0, v, GAIN_DWELL) for v in side]
    return Schedule([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows])


def band_map(chain_hz):
    """All 32 band frequencies from codes 31, 30, 28, 24, 16 and 0 measured at vmid."""
    chain = dict(zip(CHAIN, chain_hz))
    if len(chain) != len(CHAIN) or any(not f > 0 for f in chain.values()):
        raise BenchError("the band chain needs a positive frequency for each of codes " + str(CHAIN))
    inverse = {code: 1 / f ** 2 for code, f in chain.items()}
    weights = [inverse[CHAIN[4 - k]] - inverse[CHAIN[5 - k]] for k in range(5)]
    weights.reverse()
    if any(w <= 0 for w in weights):
        raise BenchError("a bank bit does not lower the frequency")
    codes = np.arange(32)
    total = inverse[0] + sum(((codes >> k) & 1) * w for k, w in enumerate(weights))
    return 1 / np.sqrt(total)


@dataclass
class Tuning:
    """f(band, v) = fmap[band] + (fmap[band] / fmap[GAIN_BAND])^p * (k1 dv + k2 dv^2 + k3 dv^3), dv = v - vmid."""
    fmap: np.ndarray
    vmid: float
    k: tuple
    p: float

    def scale(self, band):
        return (self.fmap[band] / self.fmap[GAIN_BAND]) ** self.p

    def frequency(self, band, v):
        dv = v - self.vmid
        k1, k2, k3 = self.k
        return self.fmap[band] + self.scale(band) * (k1 * dv + k2 * dv ** 2 + k3 * dv ** 3)

    def gain(self, band, v):
        dv = v - self.vmid
        k1, k2, k3 = self.k
        return self.scale(band) * (k1 + 2 * k2 * dv + 3 * k3 * dv ** 2)

    def search(self, target):
        """The band nearest the target at vmid, as the band search ends."""
        return int(np.argmin(np.abs(self.fmap - target)))

    def lock_voltage(self, band, target, window):
        low, high = window
        v = np.linspace(low - 0.1, high + 0.1, 2001)
        error = self.frequency(band, v) - target
        change = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
        if change.size == 0:
            raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz near the vctrl window")
        k = change[np.argmin(np.abs(v[change] - self.vmid))]
        return float(v[k] - error[k] * (v[k + 1] - v[k]) / (error[k + 1] - error[k]))


def fit_tuning(fmap, vmid, gain_points, side_gains):
    """Cubic through the gain band's staircase, and the exponent of the gain's scaling with frequency.

    gain_points: (v, f) on GAIN_BAND; side_gains: {band: slope over vmid +- 0.15 V}.
    The staircase shares one lag, so only the shape of the cubic is kept and the
    band map sets its value at vmid.
    """
    v = np.array([p[0] for p in gain_points]) - vmid
    f = np.array([p[1] for p in gain_points])
    if v.size < 4:
        raise BenchError("the gain band needs at least four points")
    k3, k2, k1, _ = np.polyfit(v, f, 3)
    k = (k1, k2, k3)
    middle = k1 + k3 * 0.15 ** 2
    if middle <= 0:
        raise BenchError(f"the gain band's slope at vmid is {middle / 1e6:.1f} MHz/V")
    exponents = []
    for band, slope in side_gains.items():
        ratio = fmap[band] / fmap[GAIN_BAND]
        if slope <= 0 or abs(math.log(ratio)) < 1e-3:
            raise BenchError(f"band {band} gives a gain of {slope / 1e6:.1f} MHz/V")
        exponents.append(math.log(slope / middle) / math.log(ratio))
    return Tuning(np.asarray(fmap, float), vmid, tuple(float(x) for x in k), float(np.mean(exponents)))


def measure_bands(corner):
    schedule = band_schedule(corner)
    wave = run_schedule(corner, "bands", schedule)
    freqs = segment_frequencies(wave, schedule)
    rows = list(zip(schedule.bands, schedule.vctrl, freqs))
    vmid = corner.vmid
    first = {}
    for k, (band, v, f) in enumerate(rows):
        first.setdefault(band, k)
    fmap = band_map([rows[first[code]][2] for code in CHAIN])
    t = wave["time"]
    diff = wave["v(outp)"] - wave["v(outn)"]
    read, _ = mean_frequency(t, diff, *schedule.windows()[first[GAIN_BAND]])
    print(f"* band {GAIN_BAND} at vmid: {read / 1e9:.5f} GHz read at {STEP}s steps, {fmap[GAIN_BAND] / 1e9:.5f} GHz "
          "true, and every frequency of the band map and gain fit is true (oscillator run)")
    side = {}
    for band in (31, 0):
        points = rows[first[band] + 2:first[band] + 5]
        side[band] = (points[2][2] - points[0][2]) / (points[2][1] - points[0][1])
    points = [(v, f) for band, v, f in rows[first[GAIN_BAND] + 2:first[GAIN_BAND] + 7]]
    tuning = fit_tuning(fmap, vmid, points, side)

    # vctrl load of the oscillator
    # The charge into vctrl after the staircase step onto vmid, over whole tank
    # periods so that the varactors' ripple current cancels.
    current = wave["i(v_force)"]
    step = first[GAIN_BAND] + 4
    delta = rows[step][1] - rows[step - 1][1]
    _, before = mean_frequency(t, diff, *schedule.windows()[step - 1])
    keep = (t >= before[0]) & (t <= before[-1])
    base = np.trapezoid(current[keep], t[keep]) / (before[-1] - before[0])
    _, after = mean_frequency(t, diff, schedule.times[step], schedule.times[step] + schedule.dwell[step])
    keep = (t >= schedule.times[step]) & (t <= after[-1])
    cap = -np.trapezoid(current[keep] - base, t[keep]) / delta
    print(f"* gain over vmid +- 0.15 V: band 31 {side[31] / 1e6:.1f}, band 0 {side[0] / 1e6:.1f} MHz/V (oscillator run)")
    return tuning, rows, cap


# pump, detector and filter

PUMP_STATES = ("up", "dn", "off")


def pump_dc_deck(corner, voltages, band):
    """Every pump state and vctrl point as one DC sweep of an index.

    Each point starts from the last one. Separate operating points each needed gmin
    stepping at ff_cold and took twice the CPU.
    """
    vdd = corner.vdd
    bits = "\n".join(f"v_band{k} band{k} 0 {((band >> k) & 1) * vdd}" for k in range(5))
    levels = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    points = [(levels[state], v) for state in PUMP_STATES for v in voltages]

    def source(name, values):
        table = ", ".join(f"{k}, {value:.6g}" for k, value in enumerate(values))
        return f"b_{name} src_{name} 0 v = pwl(v(index), {table})"

    switches = "\n".join(source(name, [level[j] for level, _ in points]) + f"\nr_{name} src_{name} {name} 1k"
                         for j, name in enumerate(("up", "upb", "dn", "dnb")))
    return f"""* cooqclk model bench, pump currents and DC current into vctrl
{includes(corner, top=False)}
.include "{ROOT / 'spice' / 'coil.sp'}"
vsup vdd 0 {vdd}
v_pd pd 0 0
xbias vdd 0 pd icp vbp vbn vmid vvar bias
v_index index 0 0
{switches}
v_en src_en 0 {vdd}
r_en src_en en 1k
v_preset src_preset 0 0
r_preset src_preset preset 1k
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
{bits}
xvco vdd 0 outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil
{source("set", [v for _, v in points])}
v_out vctrl src_set 0
.control
option rshunt=1e9
dc v_index 0 {len(points) - 1} 1
wrdata pump_dc.txt i(v_out)
.endc
.end
"""


# The operating point can leave a pfd flip-flop set, and at tt with bcs passives it
# did so at one lock voltage, so up never rose on the aligned edges. A first aligned
# pair clears the pfd, the second gives the reset pulse, and a late div the delay.
ALIGNED_EDGES = (1e-9, 3e-9)
LATE_REF = 6e-9


def pump_timing_deck(corner, vlock):
    # Steps of 10 ps read the delay and the reset pulse within 1 ps of 5 ps steps (tt).
    vdd = corner.vdd
    edge = 30e-12
    first, second = ALIGNED_EDGES

    def clock(late):
        points = [(0, 0)]
        for rise, fall in ((first, first + 1e-9), (second, second + 1.5e-9)):
            points += [(rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
        points += [(late, 0), (late + edge, vdd)]
        return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)

    return f"""* cooqclk model bench, reference to pump delay and reset pulse
{includes(corner, top=False)}
.include "{ROOT / 'spice' / 'wires.sp'}"
vsup vdd 0 {vdd}
v_pd pd 0 0
xbias vdd 0 pd icp vbp vbn vmid vvar bias
v_ref src_ref 0 pwl({clock(LATE_REF)})
r_ref src_ref ref 100
v_div src_div 0 pwl({clock(LATE_REF + 1e-9)})
r_div src_div div 100
v_en src_en 0 {vdd}
r_en src_en en 1k
v_preset src_preset 0 0
r_preset src_preset preset 1k
xpfd vdd 0 ref div up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump
v_out vctrl 0 {vlock:.5f}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap
option rshunt=1e9
tran 10p 7.5n
wrdata pump.txt v(ref) v(div) v(up) v(dn) i(v_out)
.endc
.end
"""


def filter_deck(corner, vlock):
    vdd = corner.vdd
    return f"""* cooqclk model bench, loop filter and pump output admittance
{includes(corner, top=False)}
vsup vdd 0 {vdd}
v_lpf lpf_in 0 dc {vlock:.5f} ac 1
xlpf lpf_in 0 lpf
v_pd pd 0 0
xbias vdd 0 pd icp vbp vbn vmid vvar bias
v_up up 0 0
v_upb upb 0 {vdd}
v_dn dn 0 0
v_dnb dnb 0 {vdd}
v_en en 0 {vdd}
v_preset preset 0 0
xcp vdd 0 up upb dn dnb icp en preset vmid cp_out cp
v_cp cp_out 0 dc {vlock:.5f} ac 1
.control
option rshunt=1e9
ac dec 10 100k 1g
let ylpf = -i(v_lpf)
let ycp = -i(v_cp)
wrdata filter.txt real(ylpf) imag(ylpf) real(ycp) imag(ycp)
.endc
.end
"""


def fit_filter(freqs, admittance):
    """R, C1 and C2 of a series R-C1 branch beside C2, from its admittance at a set of frequencies."""
    from scipy.optimize import least_squares

    freqs = np.asarray(freqs, float)
    y = np.asarray(admittance, complex)
    if freqs.size < 3 or freqs.size != y.size or not np.all(np.isfinite(y)):
        raise BenchError("the filter admittance needs at least three finite points")
    w = 2 * np.pi * freqs
    total = np.imag(y[0]) / w[0]
    r0 = 1 / np.real(y[-1]) if np.real(y[-1]) > 0 else 1e4
    if not total > 0:
        raise BenchError("the filter admittance is not that of a capacitive network")
    start = np.log([r0, 0.95 * total, 0.05 * total])
    if not np.all(np.isfinite(start)):
        raise BenchError("the filter admittance is not that of a capacitive network")

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    best = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residual(best.x))) > 0.05:
        raise BenchError("the filter admittance does not fit R in series with C1 beside C2")
    return tuple(float(x) for x in np.exp(best.x))


def pump_points(table, voltages):
    """Current into v_out for each pump state and vctrl point of the index sweep."""
    table = np.atleast_2d(np.asarray(table, float))
    count = len(PUMP_STATES) * len(voltages)
    if table.shape != (count, 2) or not np.all(np.isfinite(table)) \
            or not np.array_equal(np.rint(table[:, 0]), np.arange(count)):
        raise BenchError(f"the pump run gave {table.shape[0]} points, {count} needed")
    current = table[:, 1]
    return {state: [(v, float(current[s * len(voltages) + k])) for k, v in enumerate(voltages)]
            for s, state in enumerate(PUMP_STATES)}


def measure_pump(corner, vlock, band):
    low, high = corner.window
    voltages = sorted({low, corner.vmid - 0.15, vlock, corner.vmid + 0.15, high})
    folder = corner.folder / "pump"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    ngspice(folder, "pump_dc", pump_dc_deck(corner, voltages, band), corner.cpu)
    points = pump_points(np.loadtxt(folder / "pump_dc.txt", ndmin=2), voltages)
    off = np.array([i for _, i in points["off"]])
    up = np.array([i for _, i in points["up"]]) - off
    dn = off - np.array([i for _, i in points["dn"]])
    at = voltages.index(vlock)
    if not np.all(up > 0) or not np.all(dn > 0):
        raise BenchError("the pump does not source on up and sink on dn over the window")

    ngspice(folder, "pump_timing", pump_timing_deck(corner, vlock), corner.cpu)
    wave = measure.read_wrdata(folder / "pump.txt")
    t = wave["time"]
    half = corner.vdd / 2
    ref = measure.crossings(t, wave["v(ref)"], half)
    up_rise = measure.crossings(t, wave["v(up)"], half)
    up_fall = measure.crossings(t, wave["v(up)"], half, rising=False)
    current = measure.crossings(t, wave["i(v_out)"], up[at] / 2)
    late = ref[ref > LATE_REF - 0.5e-9]
    aligned = up_rise[(up_rise > ALIGNED_EDGES[1] - 0.1e-9) & (up_rise < LATE_REF - 0.5e-9)]
    if late.size == 0 or aligned.size == 0 or current[current > LATE_REF - 0.5e-9].size == 0:
        raise BenchError("the pump timing run shows no up pulse")
    tpump = current[current > late[0]][0] - late[0]
    reset = up_fall[up_fall > aligned[0]][0] - aligned[0]

    ngspice(folder, "filter", filter_deck(corner, vlock), corner.cpu)
    table = np.loadtxt(folder / "filter.txt")
    freqs = table[:, 0]
    # wrdata gives each vector its own frequency column
    lpf = table[:, 1] + 1j * table[:, 3]
    cp = table[:, 5] + 1j * table[:, 7]
    r, c1, c2 = fit_filter(freqs, lpf)
    band = (freqs >= 1e6) & (freqs <= 100e6)
    cp_cap = float(np.median(cp.imag[band] / (2 * np.pi * freqs[band])))
    return {"voltages": voltages, "up": up, "dn": dn, "icp_up": up[at], "icp_dn": dn[at],
            "leak": off[at], "tpump": tpump, "treset": reset, "r": r, "c1": c1,
            "c2_lpf": c2, "cp_cap": cp_cap}


# divider delay and trim curves

def rising_before(edges, t):
    earlier = edges[edges < t]
    if earlier.size == 0:
        raise BenchError(f"no edge before {t * 1e9:.3f} ns to trace the divider back to")
    return earlier[-1]


def divider_delay(t, wave, vdd, after):
    """ck_i rising edge to div rising edge through the ripple chain, and tank to ck_i."""
    half = vdd / 2
    edges = {name: measure.crossings(t, wave[f"v({name})"], half) for name in
             ("ck_i", "s0", "s1", "s2", "s3", "div")}
    divs = edges["div"][edges["div"] > after]
    if divs.size == 0:
        raise BenchError("the divider gave no rising edge in the divider run")
    delays = []
    for edge in divs:
        source = edge
        for name in ("s3", "s2", "s1", "s0", "ck_i"):
            source = rising_before(edges[name], source)
        delays.append(edge - source)
    tank = measure.crossings(t, wave["v(outp)"] - wave["v(outn)"], 0.0)
    clocks = edges["ck_i"][edges["ck_i"] > after]
    lags = [c - rising_before(tank, c) for c in clocks]
    return float(np.mean(delays)), float(np.mean(lags))


def positions(t, wave, vdd, t0, t1, min_cycles=6):
    """Rising-edge positions of q, ib and qb after i (deg), over whole i periods in the window."""
    edges = {p: measure.crossings(t, wave[f"v(ck_{p})"], vdd / 2) for p in measure.PHASES}
    spacing = measure.spacings_deg(edges, t0, t1, min_cycles=min_cycles)
    return np.cumsum(spacing)[:3]


def settling(t, wave, vdd, t0, t1):
    """Largest change of the positions from the first half of the window to the second (deg)."""
    middle = (t0 + t1) / 2
    early = positions(t, wave, vdd, t0, middle, min_cycles=2)
    late = positions(t, wave, vdd, middle, t1, min_cycles=2)
    return float(np.max(np.abs(late - early)))


# The cold start's search reads only the sign of each decision near code 32, so the
# model bench takes a slope from two codes. The trim draws need the whole curve.
TRIM_SLOPE = ((32, 32, 32), (0, 0, 0))
TRIM_CURVE = ((32, 32, 32), (0, 0, 0), (63, 63, 63), (16, 16, 16), (48, 48, 48))
# The phase buffers settle within a few nanoseconds of the tank's start, and last at ss,
# -40 C and 1.14 V. Read over 3.8 to 6 ns there, code 32 lay 2.5 to 5 deg short of its
# settled positions and the search ended in trim_fail, so code 32 now runs 7.5 ns and
# every code is read over the last 2.2 ns of its state, from 1.3 ns after a change.
TRIM_START = 7.5e-9
TRIM_DWELL = 3.5e-9
TRIM_READ = 2.2e-9
# The first div edge comes within 16 ck_i cycles and the ripple of the start, at 7.5 ns
# at tt and 8.3 ns at ss_hot but about 11 ns at ss, -40 C and 1.14 V, where ck_i starts
# late. The run therefore goes on after the trim states until div has risen.
DIVIDER_STOP = 9.5e-9
DIVIDER_RUN_ON = 10e-9
# The divider run reads delays and edge positions, and its tank frequency only as a
# check. At 5 ps steps they came within 0.3 ps and 0.02 deg of 3 ps steps (tt) in 60 %
# of the CPU.
DIVIDER_STEP = "5p"


def fit_trims(codes, rows):
    """Offset, slope and curvature of each phase's position against its own code (from code 32).

    Two codes give a straight line, with no curvature.
    """
    n = np.array(codes, float) - 32
    if len(set(n)) < 2 or len(n) != len(rows):
        raise BenchError("trim curves need at least two codes")
    rows = np.asarray(rows, float)
    order = min(2, len(set(n)) - 1)
    fits = []
    for j in range(3):
        c = np.polyfit(n, rows[:, j], order)[::-1]
        fits.append((float(c[0]), float(c[1]), float(c[2]) if order == 2 else 0.0))
    return fits


def measure_divider(corner, band, vlock, trims=TRIM_SLOPE):
    """Ripple and tank delays, and with trims the positions against the given trim states."""
    states = trims or TRIM_SLOPE[:1]
    dwell = [TRIM_START] + [TRIM_DWELL] * (len(states) - 1)
    dwell[-1] = max(dwell[-1], DIVIDER_STOP - sum(dwell[:-1]))
    schedule = Schedule([band] * len(states), [vlock] * len(states), dwell, list(states))
    wave = run_schedule(corner, "divider", schedule, divider=True, step=DIVIDER_STEP, run_on=DIVIDER_RUN_ON)
    t = wave["time"]
    tdiv, tank = divider_delay(t, wave, corner.vdd, DIV_AFTER)
    result = {"tdiv_ck": tdiv, "tank_ck": tank, "untrimmed": until(wave, schedule.windows()[0][1])}

    # the tank at the lock point, as a check of the band map's lock voltage
    diff = wave["v(outp)"] - wave["v(outn)"]
    window = (TRIM_START - TRIM_READ, TRIM_START)
    result["tank_read"] = mean_frequency(t, diff, *window)[0]
    result["tank_true"] = mean_frequency(t, diff, *window, true=True)[0]
    if trims:
        rows = [positions(t, wave, corner.vdd, t1 - TRIM_READ, t1) for _, t1 in schedule.windows()]
        result["trim_rows"] = rows
        result["trim_codes"] = [state[0] for state in states]
        result["trim_settle"] = max(settling(t, wave, corner.vdd, t1 - TRIM_READ, t1) for _, t1 in schedule.windows())
        result["trim_fit"] = fit_trims(result["trim_codes"], rows)
    return result


def until(wave, stop):
    """The columns of a run up to stop."""
    keep = wave["time"] <= stop
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"the run holds no points before {stop * 1e9:.2f} ns")
    return {name: values[keep] for name, values in wave.items()}


# detector offsets

def qdiv_bench():
    """The qdiv bench's module, loaded apart from the one signoff runs."""
    spec = importlib.util.spec_from_file_location("qdiv_bench", ROOT / "benches" / "qdiv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class DetectorRunner:
    """What the qdiv bench's detector measurement asks of its runner, in the model's run folder."""

    def __init__(self, corner):
        self.folder = corner.folder / "detector"
        self.folder.mkdir(exist_ok=True)
        (self.folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
        self.vdd = corner.vdd
        self.corner = corner
        self.cpu = {}

    def includes(self):
        files = [self.corner.header, self.corner.netlist]
        files += [ROOT / "spice" / name for name in ("coil.sp", "tspc_div16.sp", "wires.sp")]
        return "\n".join(f'.include "{name}"' for name in files)

    def ngspice(self, name, deck):
        log = ngspice(self.folder, name, deck, self.cpu)
        if "Timestep too small" in log:
            raise BenchError(f"ngspice stopped on a small time step in {name}")
        return measure.read_wrdata(self.folder / f"{name}.txt", merge_repeats=True)


def measure_detector(corner, divider):
    """qdet's chop-low and chop-high offsets (deg) of each selection, on copies of the divider's phases at code 32."""
    runner = DetectorRunner(corner)
    try:
        low, high = qdiv_bench().detector_offsets(runner, divider["untrimmed"])
    finally:
        for name, seconds in runner.cpu.items():
            corner.cpu[name] = corner.cpu.get(name, 0.0) + seconds
    offsets = (tuple(float(x) for x in low), tuple(float(x) for x in high))
    if any(len(chop) != 3 or not all(math.isfinite(x) for x in chop) for chop in offsets):
        raise BenchError(f"the detector run gave offsets {offsets}, three finite ones a chop needed")
    return offsets


# drift between the temperature extremes

DRIFT_TEMPS = (-40, 105)


def measure_drift(corner, band, pool):
    vmid = corner.vmid
    schedule = Schedule([band] * 3, [vmid, vmid - 0.15, vmid + 0.15], [START_DWELL, GAIN_DWELL, GAIN_DWELL])
    jobs = [pool.submit(run_schedule, corner, f"drift_{'cold' if temp < 0 else 'hot'}", schedule, False, temp)
            for temp in DRIFT_TEMPS]
    curves = []
    for job in jobs:
        f_mid, f_low, f_high = segment_frequencies(job.result(), schedule)
        k1 = (f_high - f_low) / 0.3
        k2 = (f_high + f_low - 2 * f_mid) / (2 * 0.15 ** 2)
        curves.append((f_mid, k1, k2))
    return curves


# loop figures

# bw_mhz is kept to this window
BW_WINDOW = (2e6, 5e6)


def loop_at(tuning, pump, cap_osc, tdiv, band, vlock, fref=F_REF):
    """The loop at one lock point, with the pump's currents read at its lock voltage."""
    c2 = pump["c2_lpf"] + pump["cp_cap"] + cap_osc
    up = np.interp(vlock, pump["voltages"], pump["up"])
    dn = np.interp(vlock, pump["voltages"], pump["dn"])
    return Loop(icp=float(up + dn) / 2, r=pump["r"], c1=pump["c1"], c2=c2, kvco=tuning.gain(band, vlock),
                n=N, fref=fref, td=tdiv + pump["tpump"])


@dataclass
class LockPoint:
    fref: float
    band: int
    vlock: float
    loop: Loop
    searched: bool

    @property
    def bw(self):
        return unity_gain_hz(self.loop)

    @property
    def pm(self):
        return phase_margin_deg(self.loop)


def lock_points(blocks, targets, searched=None):
    """The loop at each reference, on the band its cold start ended on.

    searched holds each cold start's band, or None where it did not reach ready. Those
    without one take the band nearest the target at vmid. A point whose band does not
    reach its target is None.
    """
    searched = searched or [None] * len(targets)
    points = []
    for fref, band in zip(targets, searched):
        chosen = blocks.tuning.search(N * fref) if band is None else band
        try:
            vlock = blocks.tuning.lock_voltage(chosen, N * fref, blocks.corner.window)
        except BenchError as fault:
            print(f"* lock point {fref / 1e6:g} MHz: {fault}")
            points.append(None)
            continue
        loop = loop_at(blocks.tuning, blocks.pump, blocks.cap_osc, blocks.tdiv, chosen, vlock, fref)
        points.append(LockPoint(fref, chosen, vlock, loop, band is not None))
    return points


# behavioural loop

def compile_models(folder):
    built = {}
    for name in ("osc", "quad"):
        target = Path(folder) / f"{name}.osdi"
        done = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not target.exists():
            raise BenchError(f"openvaf failed on model/{name}.va:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
        built[name] = target
    return built


@dataclass
class Plant:
    """Everything the behavioural loop takes from the block measurements."""
    vdd: float
    f0: float
    v0: float
    k: tuple
    tdiv: float
    tpump: float
    treset: float
    pump_v: tuple
    pump_up: tuple
    pump_dn: tuple
    leak: float
    c_extra: float
    filter: tuple = None


def table(xs, ys):
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(xs, ys))


def pump_tables(plant, edge=0.05):
    """Up and dn current against vctrl, falling to zero at the rails."""
    inside = [(v, up, dn) for v, up, dn in zip(plant.pump_v, plant.pump_up, plant.pump_dn)
              if edge < v < plant.vdd - edge]
    if not inside:
        raise BenchError("no pump current inside the rails")
    up = [(v, i) for v, i, _ in inside] + [(plant.vdd - edge, inside[-1][1]), (plant.vdd, 0.0)]
    dn = [(0.0, 0.0), (edge, inside[0][2])] + [(v, i) for v, _, i in inside]
    return table(*zip(*up)), table(*zip(*dn))


def loop_lines(plant, pump_on, fband, gain, cnt_en):
    """Oscillator, detector, pump and filter between the nodes ref and vctrl."""
    vdd = plant.vdd
    up_table, dn_table = pump_tables(plant)
    k1, k2, k3 = plant.k
    if plant.filter is None:
        filter_lines = "xlpf vctrl 0 lpf"
    else:
        r, c1 = plant.filter
        filter_lines = f"r_filter vctrl zero {r:.6g}\nc_filter zero 0 {c1:.6g}"
    return f"""* oscillator and dividers
b_fband fband 0 v = {fband}
b_gain gain 0 v = {gain}
n_osc vctrl fband gain {cnt_en} div s0 s1 s2 s3 vdd 0 osc_model
.model osc_model cooqclk_osc f0={plant.f0:.9g} v0={plant.v0:.6g} k1={k1:.6g} k2={k2:.6g} k3={k3:.6g} tdiv={plant.tdiv:.6g}
c_div div 0 10f
c_s0 s0 0 10f
c_s1 s1 0 10f
c_s2 s2 0 10f
c_s3 s3 0 10f

* tristate detector
a_detect [ref div vdd] [refd divd one] threshold
a_up one refd null reset up upb flop
a_dn one divd null reset dn dnb flop
a_reset [up dn] reset resetgate
a_pump [up dn] [upa dna] level
.model threshold adc_bridge(in_low={vdd / 2 - 1e-3:.6g} in_high={vdd / 2 + 1e-3:.6g} rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay={plant.tpump:.6g} reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model resetgate d_and(rise_delay={plant.treset:.6g} fall_delay=1e-12)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)

* wide flag: up or dn longer than 1 ns, held about a reference cycle
* The pulse ramp crosses 1 V after 1 ns and settles at 2 V. It decays with 1 ns
* between pulses, which leaves under 40 mV for the next pulse and spares the
* solver the small steps of a fast decay.
b_width 0 width i = (v(upa) + v(dna) > 0.5) ? (2 - v(width)) / 1443 : -v(width) / 1000
c_width width 0 1p
b_hold 0 hold i = v(width) > 1 ? (1 - v(hold)) * 1e-2 : -v(hold) / 7.5e3
c_hold hold 0 1p

* pump, leak and filter
b_pump 0 vctrl i = ({pump_on}) * (v(upa) * pwl(v(vctrl), {up_table}) - v(dna) * pwl(v(vctrl), {dn_table}))
i_leak 0 vctrl dc {plant.leak:.6g}
c_extra vctrl 0 {plant.c_extra:.6g}
{filter_lines}
"""


def errors_from(wave, vdd, after):
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2)
    div = measure.crossings(t, wave["v(div)"], vdd / 2)
    ref = ref[ref > after]
    return measure.phase_errors(ref[:-1], div), ref


def model_control(stop, probes, step="20p", extra="", reltol=1e-5, longest=None):
    return f""".control
pre_osdi osc.osdi
pre_osdi quad.osdi
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=trap reltol={reltol}
{extra}
save {probes}
tran {step} {stop:.6e}{f' 0 {longest}' if longest else ''}
wrdata model.txt {probes}
.endc
.end
"""


def phase_step(folder, params, cycles, start_error):
    """Phase error (s) at each reference edge of the behavioural loop after a phase step.

    The first entry is the starting error, so the array holds cycles + 1 values.
    params may also give vstart, the vctrl the loop starts from (vlock when absent).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_models(folder)
    required = ("vdd", "vlock", "kvco", "k2", "icp_up", "icp_dn", "r", "c1", "c2", "i_leak", "tdiv", "tpump")
    missing = [key for key in required if key not in params]
    if missing:
        raise BenchError("phase_step lacks " + ", ".join(missing))
    p = {key: float(params[key]) for key in required}
    fref = float(params.get("fref", F_REF))
    period = 1 / fref
    f0 = N * fref
    window = (p["vlock"] - 0.5, p["vlock"] + 0.5)
    plant = Plant(p["vdd"], f0, p["vlock"], (p["kvco"], p["k2"], 0.0), p["tdiv"], p["tpump"],
                  float(params.get("treset", 150e-12)), window, (p["icp_up"],) * 2, (p["icp_dn"],) * 2,
                  p["i_leak"], p["c2"], (p["r"], p["c1"]))

    # The loop may start at vstart, off the oscillator's target voltage, and the
    # reference is then placed from the oscillator's own frequency there.
    vstart = float(params.get("vstart", p["vlock"]))
    offset = vstart - p["vlock"]
    f_start = f0 + p["kvco"] * offset + p["k2"] * offset ** 2

    # first divider edge of the model: ck_i edge 1 plus tdiv
    first_div = 2 / f_start + p["tdiv"]
    quiet = 2
    first_ref = first_div + quiet * N / f_start - start_error
    t_on = first_ref - period / 2
    ref_start = first_ref - period * math.floor(first_ref / period)
    edge = 30e-12
    stop = first_ref + (cycles + 1.5) * period
    deck = f"""* cooqclk model, phase step
vsup vdd 0 {p['vdd']}
v_ref ref 0 pulse(0 {p['vdd']} {ref_start - edge / 2:.9e} {edge} {edge} {period / 2 - edge:.9e} {period:.9e})
v_on pump_on 0 pwl(0 0 {t_on:.9e} 0 {t_on + 10e-12:.9e} 1)
{loop_lines(plant, 'v(pump_on)', f'{f0 / 1e9:.12g}', '1', 'vdd')}
.ic v(vctrl)={vstart:.6g} v(zero)={vstart:.6g}
{model_control(stop, 'v(ref) v(div) v(vctrl)', step='10p')}"""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngspice(folder, "phase_step", deck)
    wave = measure.read_wrdata(folder / "model.txt")
    errors, _ = errors_from(wave, p["vdd"], t_on)
    if errors.size < cycles + 1:
        raise BenchError(f"the phase-step model gave {errors.size} cycles, {cycles + 1} needed")
    return errors[:cycles + 1]


# temperature drift in the model

DRIFT_HOLD = 1.0e-6
DRIFT_RAMP = 2.0e-6
# At reltol 1e-3 and steps of at most 200 ps the drift run ended within 0.6 mV of
# its vctrl at 1e-5 and 20 ps (tt, upper target) in a quarter of the CPU.
DRIFT_RELTOL = 1e-3
DRIFT_LONGEST = "200p"


def held_ramp(t1, t2, stop, before, after):
    """A B-source pwl of time from before to after between t1 and t2, held until past stop.

    ngspice's pwl function carries on along its last segment beyond its last point, so
    the run would warm the oscillator past 105 C. The level is therefore repeated at
    twice the stop time.
    """
    if not 0 <= t1 < t2 < stop:
        raise BenchError(f"the ramp from {t1:.3e} to {t2:.3e} s must end before the stop at {stop:.3e} s")
    points = [(0.0, before), (t1, before), (t2, after), (2 * stop, after)]
    return "pwl(time, " + ", ".join(f"{t:.4e}, {v:.9g}" for t, v in points) + ")"


def plant_from(corner, tuning, pump, cap_osc, tdiv):
    return Plant(corner.vdd, N * F_REF, corner.vmid, tuning.k, tdiv, pump["tpump"], pump["treset"],
                 tuple(pump["voltages"]), tuple(pump["up"]), tuple(pump["dn"]),
                 pump["leak"], pump["cp_cap"] + cap_osc)


def model_folder(corner, name):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    compile_models(folder)
    return folder


def drift_run(corner, plant, target, cold, hot, name):
    """Lock at -40 C with the band held, warm to 105 C, and read vctrl at both ends."""
    folder = model_folder(corner, name)
    (f_cold, k1_cold, k2_cold), (f_hot, k1_hot, _) = cold, hot
    fref = target / N
    period = 1 / fref
    plant = Plant(**{**plant.__dict__, "f0": target, "k": (k1_cold, k2_cold, 0.0)})
    curve = Tuning(np.array([f_cold] * 32), corner.vmid, (k1_cold, k2_cold, 0.0), 0.0)
    v_cold = curve.lock_voltage(GAIN_BAND, target, (0.0, corner.vdd))
    t1 = DRIFT_HOLD
    t2 = t1 + DRIFT_RAMP
    stop = t2 + DRIFT_HOLD
    fband = held_ramp(t1, t2, stop, f_cold / 1e9, f_hot / 1e9)
    gain = held_ramp(t1, t2, stop, 1.0, k1_hot / k1_cold)
    first_div = 2 / target + plant.tdiv
    ref_start = first_div - period * math.floor(first_div / period)
    edge = 30e-12
    deck = f"""* cooqclk model, lock at -40 C and warm to 105 C with the band held
{includes(corner, top=False)}
vsup vdd 0 {corner.vdd}
v_ref ref 0 pulse(0 {corner.vdd} {ref_start - edge / 2:.9e} {edge} {edge} {period / 2 - edge:.9e} {period:.9e})
{loop_lines(plant, '1', fband, gain, 'vdd')}
.ic v(vctrl)={v_cold:.6g} v(xlpf.zero)={v_cold:.6g}
{model_control(stop, 'v(ref) v(div) v(vctrl)', reltol=DRIFT_RELTOL, longest=DRIFT_LONGEST)}"""
    ngspice(folder, name, deck, corner.cpu)
    wave = measure.read_wrdata(folder / "model.txt")
    t = wave["time"]
    v = wave["v(vctrl)"]
    try:
        errors, ref = errors_from(wave, corner.vdd, 0.0)
    except measure.MeasureError:
        errors, ref = np.array([1.0]), np.array([0.0, stop])
    ends = []
    locked = []
    for t_end in (t1, stop):
        keep = (t >= t_end - 0.3e-6) & (t <= t_end)
        ends.append(float(np.mean(v[keep])))
        tail = errors[(ref[:-1] >= t_end - 0.3e-6) & (ref[:-1] <= t_end)]
        locked.append(bool(tail.size > 0 and np.max(np.abs(tail)) < 100e-12))
    return v_cold, ends, locked


def drift_extremes(ends):
    """Lowest and highest vctrl over the drift runs, each given as (start, (cold, hot), ...)."""
    voltages = [v for result in ends.values() for v in result[1]]
    if not voltages or not all(math.isfinite(v) for v in voltages):
        raise BenchError("the drift runs gave no locked vctrl")
    return min(voltages), max(voltages)


def drift_figures(corner, tuning, plant, band, curves, pool):
    """The band's lowest and highest reference targets at -40 C, each warmed to 105 C."""
    cold, hot = curves
    ratio = cold[0] / tuning.fmap[band]
    upper = (tuning.fmap[band - 1] - tuning.fmap[band]) / 2 if band > 0 else 0.0
    lower = (tuning.fmap[band] - tuning.fmap[band + 1]) / 2 if band < 31 else 0.0
    targets = {"drift_low": cold[0] - ratio * lower - COUNT_HZ,
               "drift_high": cold[0] + ratio * upper + COUNT_HZ}
    jobs = {name: pool.submit(drift_run, corner, plant, target, cold, hot, name)
            for name, target in targets.items()}
    return targets, {name: job.result() for name, job in jobs.items()}


# cold start with the logic

COLD_TARGETS = (195e6, 200e6, 205e6)
COLD_STOP = 24e-6
# The cold start reads a time to ready, not picoseconds of phase. At reltol 1e-2 and
# steps of at most 200 ps it reached ready in the same logic cycle as at 1e-4 and
# 50 ps, with vctrl 0.2 mV apart (tt, 200 MHz), in a quarter of the CPU.
COLD_RELTOL = 1e-2
COLD_LONGEST = "200p"
RESET_RELEASE = 50e-9
LOGIC_INPUTS = (["clk", "div_d", "rst_n", "warm", "wide_d", "cmp_d"] + [f"stage{k}" for k in (3, 2, 1, 0)]
                + ["low"] * 23)
LOGIC_OUTPUTS = (["pd", "en", "preset", "cnt_en", "ready", "cal_fail", "trim_fail", "chop", "sel1", "sel0"]
                 + [f"band{k}" for k in (4, 3, 2, 1, 0)]
                 + [f"{p}{k}" for p in TRIMS for k in (5, 4, 3, 2, 1, 0)])


def logic_library(folder, cpu=None):
    """The logic's d_cosim library, after a check of its bit order against the deck's."""
    from cooqclk import cosim

    inputs = ["clk", "div", "rst_n", "warm", "wide", "cmp", "s3", "s2", "s1", "s0"]
    if list(cosim.INPUTS[:10]) != inputs or len(cosim.INPUTS) != len(LOGIC_INPUTS) \
            or list(cosim.OUTPUTS) != LOGIC_OUTPUTS:
        raise BenchError("the logic wrapper's bit order is not the one this deck wires")
    # build_logic points ngspice at its patched shim through a .spiceinit in its own
    # folder. signoff sets SPICE_USERINIT_DIR, which ngspice reads instead, and the
    # stock shim drops din[32], the logic clock, so we point the variable there too.
    logic = Path(folder) / "logic"
    logic.mkdir(parents=True, exist_ok=True)
    saved = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(logic.resolve())
    # Verilator's make takes its optimisation from MAKEFLAGS. The logic's share of a
    # cold start is small, so we build at -O0, which saves a few seconds of compile.
    saved_flags = os.environ.get("MAKEFLAGS")
    os.environ["MAKEFLAGS"] = " ".join(filter(None, [saved_flags, "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return Path(cosim.build_logic(logic))
    finally:
        if saved_flags is None:
            del os.environ["MAKEFLAGS"]
        else:
            os.environ["MAKEFLAGS"] = saved_flags
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if cpu is not None:
            cpu["logic_build"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if saved is None:
            del os.environ["SPICE_USERINIT_DIR"]
        else:
            os.environ["SPICE_USERINIT_DIR"] = saved


def band_source(tuning):
    code = " + ".join(f"{1 << k} * (v(band{k}) > {0.5})" for k in range(5))
    points = ", ".join(f"{b}, {f / 1e9:.9g}" for b, f in enumerate(tuning.fmap))
    return code, f"pwl(v(code), {points})"


def cold_start_deck(corner, tuning, plant, quad, library, fref):
    vdd = corner.vdd
    period = 1 / fref
    edge = 30e-12
    code, fband = band_source(tuning)
    gain = f"(v(fband) / {tuning.fmap[GAIN_BAND] / 1e9:.9g}) ^ {tuning.p:.6g}"
    analog_outputs = [n for n in LOGIC_OUTPUTS]
    bridges = " ".join(f"{n}_d" for n in analog_outputs)
    trims = " ".join(f"{p}{k}" for p in TRIMS for k in range(6))
    (q, ib, qb), (offset_low, offset_high) = quad
    offsets = " ".join(f"offset_{chop}{sel + 1}={values[sel]:.6g}"
                       for chop, values in (("low", offset_low), ("high", offset_high)) for sel in range(3))
    ins = " ".join("low_d" if n == "low" else (n if n in ("clk", "rst_n", "warm") or n.endswith("_d")
                                                else f"{n}_d") for n in LOGIC_INPUTS)
    # only the rising edge of ref is used, and a sharp fall costs the solver small steps
    fall = 1e-9
    return f"""* cooqclk model, cold start with the logic
{includes(corner, top=False)}
vsup vdd 0 {vdd}
v_ref ref 0 pulse(0 {vdd} {period / 2:.9e} {edge} {fall:.3e} {period / 2 - fall:.9e} {period:.9e})
v_rst rst_a 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})
v_low low_a 0 0
b_code code 0 v = {code}
{loop_lines(plant, f'v(en) / {vdd} * (1 - v(pd) / {vdd})', fband, gain, 'cnt_en')}
b_preset 0 vctrl i = v(preset) / {vdd} * ({corner.vmid} - v(vctrl)) / 500

* quadrature plant
n_quad {trims} sel0 sel1 chop cmp vdd 0 quad_model
.model quad_model cooqclk_quad q0={q[0]:.6g} q1={q[1]:.6g} q2={q[2]:.6g} ib0={ib[0]:.6g} ib1={ib[1]:.6g}
+ ib2={ib[2]:.6g} qb0={qb[0]:.6g} qb1={qb[1]:.6g} qb2={qb[2]:.6g}
+ {offsets}
c_cmp cmp 0 10f

* logic clock, the reference divided by 2
a_lclk clkb refd null null clk clkb toggle
.model toggle d_dff(clk_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)

* logic
a_in [rst_a low_a div hold cmp s3 s2 s1 s0] [rst_n low_d div_d wide_d cmp_d stage3_d stage2_d stage1_d stage0_d] threshold
a_warm [low_a] [warm] threshold
a_ctrl [{ins}] [{bridges}] ctrl_model
.model ctrl_model d_cosim(simulation="{library}")
a_out [{bridges}] [{' '.join(analog_outputs)}] outlevel
.model outlevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20e-12 t_fall=20e-12)
.ic v(vctrl)={corner.vmid} v(xlpf.zero)={corner.vmid}
{model_control(COLD_STOP, 'v(ref) v(div) v(vctrl) v(ready) v(cal_fail) v(trim_fail) v(sel0) v(sel1) v(band0) v(band1) v(band2) v(band3) v(band4)', step='50p', extra=f'stop when v(ready) > {0.9 * vdd:.3f}', reltol=COLD_RELTOL, longest=COLD_LONGEST)}"""


@dataclass
class ColdStart:
    ready: float
    band: int
    vctrl: float
    track: float
    flags: tuple = ()


def cold_start(corner, tuning, plant, quad, library, fref):
    name = f"cold_{fref / 1e6:g}"
    folder = model_folder(corner, name)
    ngspice(folder, name, cold_start_deck(corner, tuning, plant, quad, library, fref), corner.cpu)
    wave = measure.read_wrdata(folder / "model.txt")
    t = wave["time"]
    half = corner.vdd / 2
    # ready never rises after either flag, so the start counts as failed
    flags = tuple(flag for flag in ("cal_fail", "trim_fail") if np.any(wave[f"v({flag})"] > half))
    ready = measure.crossings(t, wave["v(ready)"], half)
    band = sum(int(wave[f"v(band{k})"][-1] > half) << k for k in range(5))
    selected = np.flatnonzero((wave["v(sel0)"] > half) | (wave["v(sel1)"] > half))
    return ColdStart(float(ready[0]) if ready.size and not flags else None, band, float(wave["v(vctrl)"][-1]),
                     float(t[selected[0]]) if selected.size else None, flags)


# model mode

@dataclass
class Blocks:
    """What the behavioural loop takes from the block runs at one corner."""
    corner: Corner
    tuning: Tuning
    cap_osc: float
    band: int
    vlock: float
    pump: dict
    divider: dict
    tdiv: float
    plant: Plant
    library: Path = None
    curves: list = None
    detector: object = None


def measure_blocks(corner, pool, cold=True, drift=True, trims=TRIM_SLOPE):
    """Run the block decks at the corner and print what they give."""
    library = logic_library(corner.folder, corner.cpu) if cold else None

    # oscillator at the corner
    tuning, rows, cap_osc = measure_bands(corner)
    target = N * F_REF
    band = tuning.search(target)
    vlock = tuning.lock_voltage(band, target, corner.window)
    kvco = tuning.gain(band, vlock)
    print(f"* {corner.name}: band map at vmid (GHz, oscillator run): "
          + " ".join(f"{f / 1e9:.4f}" for f in tuning.fmap))
    print(f"* gain polynomial on band {GAIN_BAND}: {tuning.k[0] / 1e6:.1f} MHz/V, "
          f"{tuning.k[1] / 1e6:.1f} MHz/V^2, {tuning.k[2] / 1e6:.1f} MHz/V^3, scaled by f^{tuning.p:.2f}")
    print(f"* lock at 200 MHz: band {band}, vlock {vlock:.4f} V, kvco {kvco / 1e6:.1f} MHz/V")

    # pump, filter, divider and drift
    pump_job = pool.submit(measure_pump, corner, vlock, band)
    divider_job = pool.submit(measure_divider, corner, band, vlock, trims if cold else None)
    pump = pump_job.result()
    curves = measure_drift(corner, band, pool) if drift else None
    divider = divider_job.result()
    tdiv = divider["tdiv_ck"] + divider["tank_ck"]
    print(f"* tank at band {band}, {vlock:.4f} V in the divider run: {divider['tank_read'] / 1e9:.5f} GHz read at "
          f"{DIVIDER_STEP}s steps, {divider['tank_true'] / 1e9:.5f} GHz true, against {target / 1e9:.4f} GHz")
    plant = plant_from(corner, tuning, pump, cap_osc, tdiv)

    # the detector runs beside the drift runs, and only the cold start waits for it
    detector = pool.submit(measure_detector, corner, divider) if cold else None
    return Blocks(corner, tuning, cap_osc, band, vlock, pump, divider, tdiv, plant, library, curves, detector)


def detector_offsets(blocks):
    """The measured offsets, which the cold start's trim search sees."""
    offsets = blocks.detector.result()
    print("* the cold starts run their trim on the detector offsets above (qdet and latch_cmp on copies "
          "of the divider's phases at code 32)")
    return offsets


def cold_starts(blocks, targets, pool):
    """Cold starts with the logic at the given reference frequencies, each printed."""
    quad = (blocks.divider["trim_fit"], detector_offsets(blocks))
    jobs = [pool.submit(cold_start, blocks.corner, blocks.tuning, blocks.plant, quad, blocks.library, fref)
            for fref in targets]
    results = [job.result() for job in jobs]
    for fref, result in zip(targets, results):
        when = (f"ready at {result.ready * 1e6:.3f} us" if result.ready
                else " and ".join(result.flags) + " raised" if result.flags
                else f"no ready within {COLD_STOP * 1e6:.0f} us")
        print(f"* cold start at {fref / 1e6:g} MHz: {when}, band {result.band}, "
              f"vctrl {result.vctrl:.4f} V (model run)")
    return results


def model_figures(folder, env, cold=True):
    """Measure the blocks at the corner, print the model's figures and return them."""
    from concurrent.futures import ThreadPoolExecutor

    corner = corner_from(env, folder)
    figures = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks = measure_blocks(corner, pool, cold)
        tuning, pump, band = blocks.tuning, blocks.pump, blocks.band
        figures.update(lock_band=band, vlock_v=blocks.vlock, kvco_mhz_per_v=tuning.gain(band, blocks.vlock) / 1e6,
                       vctrl_cap_osc_ff=blocks.cap_osc * 1e15)
        figures.update(icp_up_ua=pump["icp_up"] * 1e6, icp_dn_ua=pump["icp_dn"] * 1e6,
                       pump_mismatch_pct=200 * (pump["icp_up"] - pump["icp_dn"]) / (pump["icp_up"] + pump["icp_dn"]),
                       vctrl_leak_na=pump["leak"] * 1e9, r_kohm=pump["r"] / 1e3, c1_pf=pump["c1"] * 1e12,
                       tdiv_ns=blocks.tdiv * 1e9, tpump_ns=pump["tpump"] * 1e9)
        if "trim_rows" in blocks.divider:
            for code, row in zip(blocks.divider["trim_codes"], blocks.divider["trim_rows"]):
                print(f"* divider at trim code {code}: q {row[0]:.2f}, ib {row[1]:.2f}, qb {row[2]:.2f} deg after i "
                      "(divider run)")
            figures["trim_settle_deg"] = blocks.divider["trim_settle"]

        # drift from -40 C to 105 C with the band held
        targets, ends = drift_figures(corner, tuning, blocks.plant, band, blocks.curves, pool)
        (cold_curve, hot_curve) = blocks.curves
        figures["drift_mhz"] = (hot_curve[0] - cold_curve[0]) / 1e6
        low_v, high_v = drift_extremes(ends)
        figures["drift_vctrl_min_v"], figures["drift_vctrl_max_v"] = low_v, high_v
        for name, (start, (at_cold, at_hot), locked) in ends.items():
            states = ["locked" if held else "NOT locked" for held in locked]
            print(f"* {name}: target {targets[name] / 1e9:.4f} GHz on band {band}, vctrl {at_cold:.4f} V "
                  f"({states[0]}) at -40 C and {at_hot:.4f} V ({states[1]}) at 105 C (model run)")
        low, high = corner.window
        inside = low <= low_v and high_v <= high and all(all(result[2]) for result in ends.values())
        figures["drift_in_window"] = int(inside)
        print(f"* drift with the band held: vctrl {low_v:.3f} to {high_v:.3f} V against the pump's window "
              f"{low:.2f} to {high:.2f} V, " + ("inside and locked" if inside else "outside or lock lost"))

        # cold start
        searched = None
        if blocks.library is None:
            print("* lock_us not printed: the cold start was not asked for")
        else:
            results = cold_starts(blocks, COLD_TARGETS, pool)
            searched = [r.band if r.ready is not None else None for r in results]
            if all(r.ready is not None for r in results):
                figures["lock_us"] = max(r.ready for r in results) * 1e6
            else:
                print("* lock_us not printed: a cold start did not reach ready")

        # bandwidth and phase margin at each lock point
        points = lock_points(blocks, COLD_TARGETS, searched)
        figures["c2_pf"] = loop_at(tuning, pump, blocks.cap_osc, blocks.tdiv, band, blocks.vlock).c2 * 1e12
        for point in filter(None, points):
            how = "its cold start's band" if point.searched else "nearest band at vmid"
            print(f"* lock point {point.fref / 1e6:g} MHz: band {point.band} ({how}), vlock {point.vlock:.4f} V, "
                  f"kvco {point.loop.kvco / 1e6:.1f} MHz/V, icp {point.loop.icp * 1e6:.1f} uA, "
                  f"bw {point.bw / 1e6:.3f} MHz, pm {point.pm:.2f} deg (model)")
        if None in points:
            print("* bw_mhz and pm_deg not printed: a lock point has no lock voltage")
        else:
            bw, pm = worst_loop([(p.bw, p.pm) for p in points], BW_WINDOW)
            figures["bw_mhz"] = bw / 1e6
            figures["pm_deg"] = pm

    figures["model_cpu_s"] = sum(corner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("* cpu by run: " + ", ".join(f"{k} {v:.1f} s" for k, v in corner.cpu.items()))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    try:
        model_figures(folder, os.environ)
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError, RuntimeError) as fault:
        print(f"model bench failed: {fault}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

"""Block measurements at one corner for the loop and model benches."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cooqclk import measure

ROOT = Path.cwd()
N = 32
F_REF = 200e6
T_REF = 1.0 / F_REF
TARGET = N * F_REF
LOAD = "200f"
STEP = "3p"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CELLS = ("vco", "qdiv", "tspc_div2", "pfd", "cp", "lpf", "bias", "qdet", "latch_cmp")

# Decks set option rshunt=1e9 (1 Gohm from every node to ground): without it the
# operating point of the whole top fails at ss_hot, because the divider latches and
# the bias have more than one solution. It leaks 0.6 nA from vctrl. The operating point
# also starts with gmin stepping (noopiter): at ss_hot the plain Newton start ends where
# neither gmin nor source stepping recovers the top with its class-A phase buffers. At tt
# both starts give the same operating point within 1e-11 V.
OPTIONS = "option method=trap\noption rshunt=1e9\noption noopiter"


class BenchError(RuntimeError):
    pass


# corner and run folders

def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def run_folder(path):
    folder = Path(path)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def includes(*extra):
    files = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    files += [ROOT / "spice" / name for name in ("coil.sp", "tspc_div16.sp", "wires.sp", "cooqclk.sp")]
    files += list(extra)
    return "\n".join(f'.include "{name}"' for name in files)


# ngspice runs

@dataclass
class Run:
    name: str
    folder: Path
    process: subprocess.Popen
    log: object


@dataclass
class Spice:
    """ngspice runs in batch mode, each with its own CPU time."""
    cpu: dict = field(default_factory=dict)

    def start(self, folder, name, deck):
        folder = Path(folder)
        (folder / f"{name}.sp").write_text(inner_nodes(deck))
        log = open(folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        return Run(name, folder, process, log)

    def finish(self, run):
        # wait4 gives this child's own rusage, which stays right with two runs at once
        _, status, usage = os.wait4(run.process.pid, 0)
        run.process.returncode = os.waitstatus_to_exitcode(status)
        run.log.close()
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu[run.name] = self.cpu.get(run.name, 0.0) + cpu
        text = (run.folder / f"{run.name}.log").read_text(errors="replace")
        if run.process.returncode != 0 or "Error" in text or "simulation(s) aborted" in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"ngspice failed in {run.folder / run.name} "
                             f"(exit {run.process.returncode}):\n{tail}")
        return cpu

    def run(self, folder, name, deck):
        return self.finish(self.start(folder, name, deck))

    def beside(self, first, then):
        """One run, and others one after another beside it; every run is waited for before a failure is raised."""
        running = self.start(*first)
        errors = []
        try:
            for run in then:
                self.run(*run)
        except (BenchError, OSError) as error:
            errors.append(str(error))
        try:
            self.finish(running)
        except BenchError as error:
            errors.insert(0, str(error))
        if errors:
            raise BenchError("\n".join(errors))

    def both(self, first, second):
        """Two runs at once, each (folder, name, deck); both are waited for before a failure is raised."""
        runs = [self.start(*first), self.start(*second)]
        errors = []
        for run in runs:
            try:
                self.finish(run)
            except BenchError as error:
                errors.append(str(error))
        if errors:
            raise BenchError("\n".join(errors))


def control(*probes, stop, step=STEP, data="out.txt"):
    return f""".control
set wr_singlescale
set wr_vecnames
set numdgt=12
{OPTIONS}
save {' '.join(probes)}
tran {step} {stop:.6e}
wrdata {data} {' '.join(probes)}
.endc
.end
"""


def sources(levels, vdd, impedance="1k"):
    """Static inputs from bench sources through a resistance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v_{name} src_{name} 0 {level * vdd}")
        lines.append(f"r_{name} src_{name} {name} {impedance}")
    return "\n".join(lines)


def code_bits(band, trims=(32, 32, 32)):
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    for prefix, code in zip(("trq", "trib", "trqb"), trims):
        bits.update({f"{prefix}{k}": (code >> k) & 1 for k in range(6)})
    return bits


def reference_source(vdd, delay, name="ref"):
    edge = 30e-12
    high = T_REF / 2 - edge
    return (f"v_{name} src_{name} 0 pulse(0 {vdd} {delay:.6e} {edge} {edge} {high:.6e} {T_REF:.6e})\n"
            f"r_{name} src_{name} {name} 100")


def output_loads():
    return "\n".join(f"c_{p} {p} 0 {LOAD}" for p in ("ck_i", "ck_q", "ck_ib", "ck_qb"))


# The tank's mean level while it oscillates, as a fraction of vdd, for the first fit of
# a run (0.455 at tt); every later start takes the level its previous fit measured.
TANK_MIDDLE = 0.455
KICK = 0.05
KICK_TOLERANCE = 0.005


def tank_kick(vdd, middle=None):
    """A small differential offset around the tank's running mean, to leave the balance point.

    The kick must be centred on the mean that the oscillating tank settles to. A common
    offset reaches the varactor gates through their coupling capacitors and pulls vvar,
    whose divider and decoupling take about 10 ns to recover, and the tank frequency
    drifts with it.
    """
    middle = TANK_MIDDLE * vdd if middle is None else middle
    return f"v(xtop.outp)={middle + KICK:.4f} v(xtop.outn)={middle - KICK:.4f}"


# analog top

TOP_PINS = ["ref", "pd", "en", "preset", "cnt_en",
            *(f"band{k}" for k in range(5)),
            *(f"{bus}{k}" for bus in ("trq", "trib", "trqb") for k in range(6)),
            "ck_i", "ck_q", "ck_ib", "ck_qb", "div", "s0", "s1", "s2", "s3", "wide", "vctrl", "lclk"]
DETECTOR_PINS = ["sel0", "sel1", "chop", "cmp"]
FILTER_NODE = "xtop.xlpf.zero"
SENSE_NODE = "xtop.xcp.vsense"


class Top:
    """The whole top with the detector, or its core with the detector's input loads.

    Decks name inner nodes as xtop.NODE; the whole top has them one level down, in
    xtop.xcore, and decks and waves are renamed on the way in and out.
    """
    detector = False

    @classmethod
    def inner(cls):
        return "xtop.xcore" if cls.detector else "xtop"


def top_pins():
    return TOP_PINS + (DETECTOR_PINS if Top.detector else [])


def top_instance():
    if Top.detector:
        return "xtop vdd 0 " + " ".join(top_pins()) + " cooqclk"
    # qdet's input inverters and the clock inputs of qdet and latch_cmp
    loads = [f"c_detector_{p} {p} 0 3f" for p in ("ck_i", "ck_q", "ck_ib", "ck_qb")] + ["c_detector_lclk lclk 0 5f"]
    return "xtop vdd 0 " + " ".join(top_pins()) + " cooqclk_core\n" + "\n".join(loads)


def inner_nodes(deck):
    return deck.replace("(xtop.", f"({Top.inner()}.")


def read_top(path):
    wave = measure.read_wrdata(path)
    return {name.replace(f"({Top.inner()}.", "(xtop."): values for name, values in wave.items()}


# oscillator fit on the top
#
# vctrl is held from a source through 10 ohm with the pump off and the reference
# idle. Every fit reads the tank frequency from READ to SHORT_STOP. A load fit
# takes the DC current into vctrl from its operating point, holds until HOLD, then
# ramps up by RAMP_V and back, and the two ramps give the capacitance on vctrl. It
# runs on long enough for one divider edge after READ, for the divider delay, which
# at ss_hot comes at 10 ns.

READ = 2.0e-9
SHORT_STOP = 3.0e-9
HOLD = 3.5e-9
RAMP_T = 0.75e-9
RAMP_V = 0.03
LOAD_STOP = 11.6e-9
CHAIN_PROBES = ["v(xtop.xqdiv.m)", "v(ck_i)", "v(xtop.xdiv.gclk)", "v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(div)"]


def vctrl_wave(volts):
    return (f"pwl(0 {volts:.5f} {HOLD:.4e} {volts:.5f} {HOLD + RAMP_T:.4e} {volts + RAMP_V:.5f} "
            f"{HOLD + 2 * RAMP_T:.4e} {volts:.5f})")


def fit_deck(vdd, band, volts, load=False, data="fit.txt", middle=None):
    levels = code_bits(band) | {"pd": 0, "preset": 0, "en": 0, "cnt_en": 1, "ref": 0}
    levels |= {name: 0 for name in ("sel0", "sel1", "chop") if name in top_pins()}
    wave = vctrl_wave(volts) if load else f"{volts:.5f}"
    stop = LOAD_STOP if load else SHORT_STOP
    probes = ["v(xtop.outp)", "v(xtop.outn)", "v(src_vctrl)", "v(vctrl)"] + (CHAIN_PROBES if load else [])
    return f"""* cooqclk oscillator fit on the top, band {band}, vctrl {volts:.4f}
{includes()}
vsup vdd 0 {vdd}
{sources(levels, vdd)}
v_vctrl src_vctrl 0 {wave}
r_vctrl src_vctrl vctrl 10
{output_loads()}
{top_instance()}
.ic {tank_kick(vdd, middle)}
{control(*probes, stop=stop, data=data)}"""


@dataclass
class Point:
    frequency: float
    current: float = float("nan")
    capacitance: float = float("nan")
    wave: dict = None
    middle: float = float("nan")
    charge: float = float("nan")


def vctrl_load(t, current, edges):
    """Mean current drawn from vctrl in the hold, and the capacitance from the two ramps.

    Each mean is over whole tank periods, so the 12.8 GHz ripple that the varactors put
    on vctrl drops out. The lpf branch carries the same current in both ramps, and the
    difference of their means is twice the ramp current.
    """
    slope = RAMP_V / RAMP_T
    hold = measure.cycle_mean(t, current, edges, READ, HOLD)
    up = measure.cycle_mean(t, current, edges, HOLD, HOLD + RAMP_T)
    down = measure.cycle_mean(t, current, edges, HOLD + RAMP_T, HOLD + 2 * RAMP_T)
    return hold, (up - down) / (2 * slope)


def startup_charge(t, current, edges, hold):
    """Charge that the top puts on vctrl while the tank starts, less the steady current's.

    The varactors' mean charge changes as the swing grows, and on a free vctrl this
    charge lifts it by charge over capacitance within the first nanosecond.
    """
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    delivered = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))])
    return -measure.cycle_mean(t, delivered - hold * t, edges, READ, HOLD)


def read_fit(folder, load=False, name="fit.txt"):
    wave = read_top(Path(folder) / name)
    t = wave["time"]
    tank = wave["v(xtop.outp)"] - wave["v(xtop.outn)"]
    edges = measure.crossings(t, tank, 0.0)
    hold = edges[(edges >= READ) & (edges <= SHORT_STOP)]
    if hold.size < 4:
        raise BenchError(f"{hold.size} tank edges in the fit's read window")
    frequency = (hold.size - 1) / (hold[-1] - hold[0])
    middle = measure.cycle_mean(t, 0.5 * (wave["v(xtop.outp)"] + wave["v(xtop.outn)"]), edges, READ, SHORT_STOP)
    if not load:
        return Point(frequency, middle=middle)
    # Current from the source into vctrl, through its 10 ohm. The DC current is the
    # operating point's, since the hold still carries the varactors' start-up current
    # (tenths of a microamp, decaying with vvar over tens of nanoseconds).
    delivered = (wave["v(src_vctrl)"] - wave["v(vctrl)"]) / 10.0
    hold, capacitance = vctrl_load(t, delivered, edges)
    charge = startup_charge(t, delivered, edges, hold)
    return Point(frequency, -float(delivered[0]), capacitance, wave, middle, charge)


class Fitter:
    """Fit points on the top, one transient each, kept by (band, vctrl)."""

    def __init__(self, spice, folder, vdd):
        self.spice = spice
        self.folder = folder
        self.vdd = vdd
        self.points = {}
        self.middle = TANK_MIDDLE * vdd
        self.runs = 0

    def point(self, band, volts):
        self.measure([(band, volts)])
        return self.points[(band, round(volts, 4))]

    def measure(self, wanted):
        """Fit points not yet known, two at a time.

        A point whose kick missed the tank's measured mean by more than KICK_TOLERANCE
        is fitted again from that mean. Only the first fit of a run can miss it.
        """
        todo = []
        for band, volts in wanted:
            key = (band, round(volts, 4))
            if key not in self.points and key not in todo:
                todo.append(key)
        refitted = set()
        while todo:
            pair, todo = todo[:2], todo[2:]
            middle = self.middle
            runs = [(self.folder, f"fit{k}", fit_deck(self.vdd, band, volts, data=f"fit{k}.txt", middle=middle))
                    for k, (band, volts) in enumerate(pair)]
            if len(runs) == 2:
                self.spice.both(*runs)
            else:
                self.spice.run(*runs[0])
            self.runs += len(runs)
            for k, key in enumerate(pair):
                point = read_fit(self.folder, name=f"fit{k}.txt")
                self.middle = point.middle
                if abs(point.middle - middle) > KICK_TOLERANCE and key not in refitted:
                    refitted.add(key)
                    todo.insert(0, key)
                else:
                    self.points[key] = point

    def frequency(self, band, volts):
        return self.point(band, volts).frequency

    def search(self, target, vmid, start=16, step=35e6, tries=8):
        """Nearest band to the target at vmid.

        A higher code lowers the frequency. We jump by the band spacing seen so far
        until two neighbouring codes bracket the target, then keep the nearer.
        """
        code = start
        for _ in range(tries):
            f = self.frequency(code, vmid)
            seen = {c: p.frequency for (c, v), p in self.points.items() if v == round(vmid, 4)}
            for lower in sorted(seen):
                upper = lower + 1
                if upper in seen and seen[lower] >= target >= seen[upper]:
                    return min((lower, upper), key=lambda c: abs(seen[c] - target))
            if len(seen) >= 2:
                codes = sorted(seen)
                spacing = -np.polyfit(codes, [seen[c] for c in codes], 1)[0]
                if spacing > 0:
                    step = spacing

            jump = int(round((f - target) / step))
            if jump == 0:
                jump = 1 if f > target else -1
            next_code = int(np.clip(code + jump, 0, 31))
            if next_code in seen:
                next_code = code + (1 if f > target else -1)
            if not 0 <= next_code <= 31:
                raise BenchError(f"band {code} gives {f / 1e9:.4f} GHz at vmid, and the bank "
                                 f"ends before {target / 1e9:.4f} GHz")
            code = next_code
        raise BenchError(f"no two neighbouring bands bracket {target / 1e9:.4f} GHz after {tries} fits")


@dataclass
class Lock:
    band: int
    vlock: float
    kvco: float
    k2: float
    current: float = float("nan")
    capacitance: float = float("nan")
    frequencies: tuple = ()


def lock_curve(fitter, band, target, vmid, span=0.1):
    """Lock voltage, gain and curvature from fits at vmid and vmid +- span."""
    volts = np.array([vmid - span, vmid, vmid + span])
    fitter.measure([(band, v) for v in volts])
    freqs = np.array([fitter.frequency(band, v) for v in volts])
    k2, k1, k0 = np.polyfit(volts - vmid, freqs, 2)
    roots = np.roots([k2, k1, k0 - target]) if abs(k2) > 0 else np.array([-(k0 - target) / k1])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and abs(r.real) < 0.4]
    if not real:
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz within vmid +- 0.4 V")
    offset = min(real, key=abs)
    return Lock(band, vmid + offset, k1 + 2 * k2 * offset, k2, frequencies=tuple(freqs))


def with_load(lock, point, target):
    """The load fit at the lock voltage: its current and capacitance, and one more Newton step."""
    vlock = lock.vlock + (target - point.frequency) / lock.kvco
    return Lock(lock.band, vlock, lock.kvco, lock.k2, point.current, point.capacitance, lock.frequencies)


# stepped fit, kept to compare with the per-point fits
#
# One start, then vctrl steps with the tank running. The first segment is read from
# READ to SHORT_STOP as a lone fit is, and every later one over the last STEP_READ of
# its dwell. A step reaches the varactor gates through the varactors themselves, and
# vvar takes about 10 ns to pull them back, so a stepped point reads a lagging tank.

STEP_READ = 1.0e-9
STEP_EDGE = 50e-12


def step_windows(dwells):
    starts = np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    return [(READ, SHORT_STOP)] + [(start + dwell - STEP_READ, start + dwell)
                                   for start, dwell in zip(starts[1:], dwells[1:])]


def stepped_deck(vdd, band, volts, dwells, data="steps.txt", middle=None):
    levels = code_bits(band) | {"pd": 0, "preset": 0, "en": 0, "cnt_en": 1, "ref": 0}
    levels |= {name: 0 for name in ("sel0", "sel1", "chop") if name in top_pins()}
    points = [(0.0, volts[0])]
    t = 0.0
    for dwell, last, new in zip(dwells, volts, volts[1:]):
        t += dwell
        points += [(t, last), (t + STEP_EDGE, new)]
    wave = " ".join(f"{time:.6e} {v:.5f}" for time, v in points)
    probes = ["v(xtop.outp)", "v(xtop.outn)", "v(src_vctrl)", "v(vctrl)"]
    return f"""* cooqclk stepped oscillator fit on the top, band {band}
{includes()}
vsup vdd 0 {vdd}
{sources(levels, vdd)}
v_vctrl src_vctrl 0 pwl({wave})
r_vctrl src_vctrl vctrl 10
{output_loads()}
{top_instance()}
.ic {tank_kick(vdd, middle)}
{control(*probes, stop=sum(dwells), data=data)}"""


def read_steps(folder, dwells, name="steps.txt"):
    wave = read_top(Path(folder) / name)
    t = wave["time"]
    edges = measure.crossings(t, wave["v(xtop.outp)"] - wave["v(xtop.outn)"], 0.0)
    frequencies = []
    for t0, t1 in step_windows(dwells):
        inside = edges[(edges >= t0) & (edges <= t1)]
        if inside.size < 4:
            raise BenchError(f"{inside.size} tank edges from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


# pump side at the lock voltage
#
# bias, pfd, cp, lpf and their wires, with vctrl held as in the load fit. The first
# part repeats the load fit with the pump off and dn set, as the top's pfd is set in
# the fit after the first divider edge, so the difference is the oscillator's share.
# Then the pump is enabled, and dn and up each switch on from the idle state, as in
# lock: ref resets dn, div sets dn, ref resets it, and ref sets up.

PUMP_T = {"en": 7e-9, "ref": (9e-9, 14e-9, 18e-9), "div": 11e-9, "end": 21e-9}
PULSE_READ = (0.3e-9, 1.0e-9)


def edges_pwl(times, vdd, start=0.0, edge=30e-12):
    """A wave that starts at `start` and toggles at each time."""
    points = [(0.0, start)]
    level = start
    for time in times:
        points += [(time, level), (time + edge, vdd - level)]
        level = vdd - level
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def pump_deck(vdd, volts):
    t = PUMP_T
    first, second, third = t["ref"]
    ref = edges_pwl([first, first + 2e-9, second, second + 2e-9, third], vdd)
    div = edges_pwl([0.5e-9, t["div"] - 1e-9, t["div"]], vdd)
    en = edges_pwl([t["en"]], vdd)
    return f"""* cooqclk pump side at vctrl {volts:.4f}
{includes()}
vsup vdd 0 {vdd}
{sources({"pd": 0, "preset": 0}, vdd)}
v_ref src_ref 0 {ref}
r_ref src_ref ref 100
v_div src_div 0 {div}
r_div src_div div 100
v_en src_en 0 {en}
r_en src_en en 1k
v_vctrl src_vctrl 0 {vctrl_wave(volts)}
r_vctrl src_vctrl vctrl 10
xbias vdd 0 pd icp vbp vbn vmid vvar bias
xpfd vdd 0 ref div up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
xlpf vctrl 0 lpf
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump
cvbp vbp 0 100f
cvbn vbn 0 100f
cvvar vvar 0 100f
.ic v(vctrl)={volts:.5f} v(xlpf.zero)={volts:.5f}
{control("v(ref)", "v(div)", "v(src_vctrl)", "v(vctrl)", stop=PUMP_T["end"], step="10p", data="pump.txt")}"""


@dataclass
class Pump:
    current: float
    capacitance: float
    icp_up: float
    icp_dn: float
    tpump: float
    hidden: float = 0.0


def read_pump(folder, vdd, name="pump.txt"):
    wave = measure.read_wrdata(Path(folder) / name)
    t = wave["time"]
    into = -(wave["v(src_vctrl)"] - wave["v(vctrl)"]) / 10.0

    # the load fit's windows, on a 0.1 ns grid in place of tank edges
    grid = np.arange(0.0, LOAD_STOP + 1e-12, 0.1e-9)
    hold, capacitance = vctrl_load(t, -into, grid)

    # Each current is read once it has turned on, past the spike of its switch's edge,
    # and the reference-to-pump delay is the time to half the up current.
    def pulse(name, index, sign):
        edge = rising_after(t, wave[name], vdd, 0.0)[index]
        settled = measure.cycle_mean(t, into, t, edge + 1.5e-9, edge + 2.5e-9)
        half = measure.crossings(t, sign * into, 0.5 * sign * settled)
        half = half[half > edge]
        if half.size == 0:
            raise BenchError(f"the pump current never reached half its value after the {name} edge")
        start = half[0] + PULSE_READ[0]
        return half[0] - edge, measure.cycle_mean(t, into, t, start, start + PULSE_READ[1])

    _, dn = pulse("v(div)", 1, -1)
    tpump, up = pulse("v(ref)", 2, 1)
    return Pump(-hold, capacitance, up, -dn, float(tpump))


def rising_after(t, v, vdd, after):
    edges = measure.crossings(t, v, vdd / 2)
    return edges[edges > after]




# pump's vctrl load behind its sense filter
#
# The dummy buffer reads vctrl through about 5 kohm and 0.2 pF, and its input pair sits
# behind the same resistor. That part of the load settles in 2 to 3 ns, so the 0.75 ns
# ramps of the load fit see only a little of it. The cp alone gets the same ramps, then
# a step once the ramps have settled, held for 30 ns. The step's charge over its
# height, less what the ramps read, is the part the ramps miss.

SENSE_STEP = 0.02
SENSE_T = (25e-9, 55e-9)


def sense_deck(vdd, volts):
    start, stop = SENSE_T
    wave = vctrl_wave(volts)[:-1] + f" {start:.4e} {volts:.5f} {start + 30e-12:.4e} {volts + SENSE_STEP:.5f})"
    levels = {"pd": 0, "preset": 0, "en": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    return f"""* cooqclk pump's vctrl load at {volts:.4f}
{includes()}
vsup vdd 0 {vdd}
{sources(levels, vdd)}
v_vctrl src_vctrl 0 {wave}
r_vctrl src_vctrl vctrl 10
xbias vdd 0 pd icp vbp vbn vmid vvar bias
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump
cvbp vbp 0 100f
cvbn vbn 0 100f
cvvar vvar 0 100f
{control("v(src_vctrl)", "v(vctrl)", stop=stop, step="10p", data="sense.txt")}"""


def read_sense(folder, name="sense.txt"):
    """Capacitance on vctrl that the load fit's ramps do not see."""
    wave = measure.read_wrdata(Path(folder) / name)
    t = wave["time"]
    delivered = (wave["v(src_vctrl)"] - wave["v(vctrl)"]) / 10.0
    grid = np.arange(0.0, SENSE_T[0], 0.1e-9)
    hold, ramp = vctrl_load(t, delivered, grid)

    start, stop = SENSE_T
    step = (t >= start - 0.1e-9) & (t <= stop)
    charge = np.trapezoid(delivered[step] - hold, t[step])
    if not charge > 0:
        raise BenchError("the step on the pump's vctrl gave no charge")

    # Before the step and at its end the current must be back at the hold's.
    for t0, t1 in ((start - 2e-9, start - 0.1e-9), (stop - 2e-9, stop)):
        rest = measure.cycle_mean(t, delivered, t, t0, t1) - hold
        if abs(rest) * (stop - start) > 0.05 * charge:
            raise BenchError(f"the pump's vctrl load has not settled from {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns")
    return float(charge / SENSE_STEP - ramp)


# loop filter alone: a 20 mV step on vctrl, whose R C1 branch current decays

FILTER_STEP = 0.02
FILTER_T = (1e-9, 60e-9)


def filter_deck(volts):
    start, stop = FILTER_T
    return f"""* cooqclk loop filter step at {volts:.4f}
{includes()}
v_vctrl src_vctrl 0 pwl(0 {volts:.5f} {start:.4e} {volts:.5f} {start + 30e-12:.4e} {volts + FILTER_STEP:.5f})
r_vctrl src_vctrl vctrl 10
xlpf vctrl 0 lpf
.ic v(xlpf.zero)={volts:.5f}
{control("v(src_vctrl)", "v(vctrl)", stop=stop, step="50p", data="filter.txt")}"""


def read_filter(folder, name="filter.txt"):
    """R from the branch current just after the step, C1 from its decay."""
    wave = measure.read_wrdata(Path(folder) / name)
    t = wave["time"]
    current = (wave["v(src_vctrl)"] - wave["v(vctrl)"]) / 10.0
    start, stop = FILTER_T
    keep = (t > start + 2e-9) & (t < stop - 1e-9)
    if np.any(current[keep] <= 0):
        raise BenchError("the filter current after the step is not a decay")
    slope, intercept = np.polyfit(t[keep] - start, np.log(current[keep]), 1)
    r = FILTER_STEP / np.exp(intercept)
    return float(r), float(-1.0 / (slope * r))


def pump_side(folder, volts, vdd):
    """The pump side, the filter step and the pump's sense run, one after another."""
    return [(folder, "pump", pump_deck(vdd, volts)), (folder, "filter", filter_deck(volts)),
            (folder, "sense", sense_deck(vdd, volts))]

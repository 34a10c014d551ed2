"""Closed-loop runs of cooqclk at one corner: transistor run, settling run and the comparison."""

import importlib.util
import math
import os
import resource
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cooqclk import blocks, cosim, measure
from cooqclk.blocks import N, ROOT, T_REF, TARGET, BenchError

START_ERROR = 100e-12
QUIET_CYCLES = 4
BENCH_QUIET_CYCLES = 2
TRANSISTOR_CYCLES = 12
CORRECTION_CYCLE = 10
LOCK_CYCLES = 40
LONG_CYCLES = 150
SETTLING_CYCLES = 150
QUIET_TOLERANCE = 2e-4
QUIET_RUNS = 2
T_ON = QUIET_CYCLES * T_REF
BENCH_T_ON = BENCH_QUIET_CYCLES * T_REF
QUIET_RUN = 16e-9
QUIET_READ = 3e-9

TOP_PROBES = ["v(ref)", "v(div)", "v(vctrl)", "v(xtop.outp)", "v(xtop.outn)",
              "v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)", "i(vsup)"]


# decks

def enable_source(vdd, t_on):
    return (f"v_en src_en 0 pwl(0 0 {t_on:.6e} 0 {t_on + 50e-12:.6e} {vdd})\n"
            f"r_en src_en en 1k")


# The logic's outputs follow its clock by 100 ps, about a flip-flop's clock to output,
# and reach the top through dac_bridges with 50 ps edges and 1 kohm, about a small
# cell's drive. Its inputs are read at vdd/2 by adc_bridges with 1 ps delays. The
# bridges' and d_cosim's 1 ns defaults would move the pump enable by a nanosecond.
LOGIC_MODELS = """.model logic_adc adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="{library}" delay=100p)"""


def logic_lines(vdd, band, library, release, trims=(32, 32, 32)):
    """ctrl through d_cosim, warm high, reset released at `release`, stored codes on its pins."""
    stored = blocks.code_bits(band, trims)
    analog = {"clk": "lclk", "rst_n": "src_rst_n", "warm": "logic_high"}

    # The logic reads the stage taps only while the divider is stopped for the fine
    # count, never in a warm start. We hold them low, because their edges through
    # adc_bridges, up to 1.6 GHz, add a quarter more time points to the run.
    analog |= {f"s{k}": "logic_low" for k in range(4)}
    if "cmp" not in blocks.top_pins():
        analog["cmp"] = "logic_low"
    for name in cosim.INPUTS:
        code = name.replace("_in", "")
        if code in stored:
            analog[name] = "logic_high" if stored[code] else "logic_low"
    driven = [name for name in cosim.OUTPUTS if name in blocks.top_pins()]
    lines = [f"v_logic_high logic_high 0 {vdd}", "v_logic_low logic_low 0 0",
             f"v_rst_n src_rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})",
             f"a_logic_in [{' '.join(analog.get(n, n) for n in cosim.INPUTS)}] "
             f"[{' '.join('d_' + n for n in cosim.INPUTS)}] logic_adc",
             f"a_logic [{' '.join('d_' + n for n in cosim.INPUTS)}] "
             f"[{' '.join('q_' + n for n in cosim.OUTPUTS)}] logic",
             f"a_logic_out [{' '.join('q_' + n for n in cosim.OUTPUTS)}] "
             f"[{' '.join('o_' + n for n in cosim.OUTPUTS)}] logic_dac"]
    lines += [f"r_logic_{n} o_{n} {n} 1k" for n in driven]
    lines += [f"r_logic_{n} o_{n} 0 1meg" for n in cosim.OUTPUTS if n not in driven]
    lines.append(LOGIC_MODELS.format(half=vdd / 2, vdd=vdd, library=library))
    return "\n".join(lines)


def static_lines(vdd, band, t_on=BENCH_T_ON):
    levels = blocks.code_bits(band) | {"pd": 0, "preset": 0, "cnt_en": 1}
    levels |= {name: 0 for name in ("sel0", "sel1", "chop") if name in blocks.top_pins()}
    return blocks.sources(levels, vdd) + "\n" + enable_source(vdd, t_on)


def bench_quiet_cycles(wave, vdd):
    """Quiet cycles before the bench enables the pump: at least two, and past the first divider edge.

    The pfd must be idle at the enable. A reference edge with no divider edge before
    the enable leaves up set, and the pump would then run until the divider's edge.
    """
    div = rising(wave, "v(div)", vdd)
    if div.size == 0:
        raise BenchError("the divider gave no edge in the load fit")
    return max(BENCH_QUIET_CYCLES, math.ceil((div[0] + 1e-9) / T_REF))


def top_deck(vdd, band, volts, ref_delay, stop, probes, data="loop.txt", logic=None, release=None, middle=None,
             jump=0.0, t_on=BENCH_T_ON):
    """The whole top from vctrl preset with the pump off, enabled after the quiet cycles.

    vctrl starts `jump` below the preset, the step that the tank's start-up puts on it,
    so that it sits at the preset once the tank runs and the filter has nothing to share.
    The pump's sense node starts at the preset too, or it would take part of that step
    back over the first few nanoseconds.

    Without a logic library the bench's own sources hold the codes and enable the
    pump at t_on; with one, the logic's warm start does.
    """
    inputs = static_lines(vdd, band, t_on) if logic is None else logic_lines(vdd, band, logic, release)
    held = "" if logic is None else " " + logic_start(vdd, band)
    return f"""* cooqclk closed loop, all transistors
{blocks.includes()}
vsup vdd 0 {vdd}
{inputs}
{blocks.reference_source(vdd, ref_delay)}
{blocks.output_loads()}
{blocks.top_instance()}
.ic {blocks.tank_kick(vdd, middle)} v(vctrl)={volts - jump:.5f} v({blocks.FILTER_NODE})={volts:.5f} v({blocks.SENSE_NODE})={volts:.5f}{held}
{blocks.control(*probes, stop=stop, data=data)}"""


def logic_start(vdd, band, trims=(32, 32, 32)):
    """The stored codes on the logic-driven pins for the operating point.

    d_cosim's outputs are low in the operating point and take their reset values only
    one output delay after time zero, so without these the top would start from band 0
    with the divider stopped.
    """
    levels = blocks.code_bits(band, trims) | {"pd": 0, "preset": 0, "en": 0, "cnt_en": 1}
    return " ".join(f"v({name})={level * vdd:.3f}" for name, level in levels.items())


@dataclass
class Oscillator:
    """osc_fit's parameters at this corner."""
    v0: float
    kvco: float
    k2: float
    cvctrl: float
    ileak: float
    tdiv: float

    def instance(self):
        return (f"xosc vdd 0 vctrl s3 osc_fit f0={TARGET:.6e} v0={self.v0:.5f} kvco={self.kvco:.6e} "
                f"k2={self.k2:.6e} cvctrl={self.cvctrl:.4e} ileak={self.ileak:.4e} tdiv={self.tdiv:.4e}")


def settling_deck(vdd, oscillator, ref_delay, stop):
    """Transistor pfd, cp, lpf and bias around the fitted oscillator and divider."""
    # osc_fit stops at s3, and the divider's own buf_2 and wire drive div. The pfd's
    # inputs are skewed for that slow edge, so osc_fit's 30 ps edge on div read as
    # about +24 ps of static error at ss_hot.
    levels = {"pd": 0, "preset": 0}
    return f"""* cooqclk settling run, transistor pump with a fitted oscillator
{blocks.includes(ROOT / 'spice' / 'osc_fit.sp')}
vsup vdd 0 {vdd}
{blocks.sources(levels, vdd)}
{enable_source(vdd, T_ON)}
{blocks.reference_source(vdd, ref_delay)}
xbias vdd 0 pd icp vbp vbn vmid vvar bias
xpfd vdd 0 ref div up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
xlpf vctrl 0 lpf
{oscillator.instance()}
xdivbuf div s3 vdd 0 sg13g2_buf_2
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump
xwdiv 0 div cnt_en s0 s1 s2 s3 wires_div
cvbp vbp 0 100f
cvbn vbn 0 100f
cvvar vvar 0 100f
.ic v(vctrl)={oscillator.v0:.5f} v(xlpf.zero)={oscillator.v0:.5f}
{blocks.control("v(ref)", "v(div)", "v(vctrl)", stop=stop, step="20p", data="settle.txt")}"""


# edges and delays

def rising(wave, name, vdd, after=0.0, level=None):
    level = vdd / 2 if level is None else level
    edges = measure.crossings(wave["time"], wave[name], level)
    return edges[edges > after]


def tank_edges(wave):
    return measure.crossings(wave["time"], wave["v(xtop.outp)"] - wave["v(xtop.outn)"], 0.0)


def divider_delay(wave, vdd, after=QUIET_READ):
    """Tank to div, stage by stage: latch, phase buffer, clock gate, four TSPC stages, buffer."""
    master = wave["v(xtop.xqdiv.m)"]
    window = wave["time"] > after
    stages = [tank_edges(wave),
              rising(wave, "v(xtop.xqdiv.m)", vdd, level=float(np.mean(master[window]))),
              rising(wave, "v(ck_i)", vdd),
              rising(wave, "v(xtop.xdiv.gclk)", vdd)]
    stages += [rising(wave, f"v(s{k})", vdd) for k in range(4)]
    stages.append(rising(wave, "v(div)", vdd))
    stages = [edges[edges > after] for edges in stages]
    tank_to_ck_i = measure.chain_delay(stages[:3])
    ck_i_to_div = measure.chain_delay(stages[2:])
    s3_to_div = measure.chain_delay(stages[-2:])
    return tank_to_ck_i, ck_i_to_div, s3_to_div


@dataclass
class Schedule:
    """Reference delay, and cycle 0 as an index of reference edges from the first."""
    delay: float
    first: int

    @property
    def cycle0(self):
        return self.delay + self.first * T_REF

    @property
    def release(self):
        return self.delay - 0.2e-9


def schedule(quiet, vdd, first=QUIET_CYCLES, error=0.0, minimum=0.1e-9, delay=0.0, lag=None, period=None):
    """Reference delay that puts the reference edge of cycle 0 START_ERROR ahead of the divider.

    The quiet run has the reference source undelayed, so its first crossing gives the
    source's own lag (half its edge and the source resistance) to take off. Divider
    edges past the quiet run are extrapolated by its last period, and scaled by a
    period error when the preset is to be corrected by it. A run whose reference was
    delayed gives its delay, and one without a reference gives the lag. A short run
    gives the period to carry its last edge on with.
    """
    div_edges = rising(quiet, "v(div)", vdd, after=QUIET_READ)
    div_edges = div_edges[div_edges < min(T_ON, quiet["time"][-1])] / (1.0 + error)
    if len(div_edges) < (1 if period else 2):
        raise BenchError(f"the divider gave {len(div_edges)} edges before the pump was enabled")
    if lag is None:
        lag = (rising(quiet, "v(ref)", vdd)[0] - delay) % T_REF
    if period is None:
        period = div_edges[-1] - div_edges[-2]
    target = div_edges[-1]
    while target - START_ERROR - lag - first * T_REF < minimum:
        target += period
    return Schedule(target - START_ERROR - lag - first * T_REF, first)


def logic_first_cycle(quiet, vdd):
    """Cycle 0 under the warm start: one reference edge after the logic enables the pump.

    With reset released before the first reference edge, the logic takes the stored
    codes at the first rising lclk edge and enables the pump two lclk edges later.
    """
    lclk = rising(quiet, "v(lclk)", vdd, after=0.0)
    if lclk.size == 0:
        raise BenchError("lclk did not rise in the quiet run")
    return int(lclk[0] // T_REF) + 5


def quiet_error(quiet, vdd, t1=T_ON):
    """Divider period over the quiet cycles once the tank has started, against the reference's.

    On the top it is read from the tank, whose 32 periods make one divider period.
    Two quiet cycles hold only one or two divider periods, and ck_i is no help, since
    the divider's delay from the tank is still shrinking by about 1 ps a period until
    7 ns. A deck without the tank gives it from the divider itself.
    """
    if "v(xtop.outp)" in quiet:
        return measure.period_error(tank_edges(quiet), T_REF / N, t0=QUIET_READ, t1=t1)
    return measure.period_error(rising(quiet, "v(div)", vdd), T_REF, t0=QUIET_READ, t1=t1)


def errors_from(wave, vdd, cycle0=T_ON):
    ref = rising(wave, "v(ref)", vdd, cycle0 - 0.1e-9)
    div = rising(wave, "v(div)", vdd, cycle0 - T_REF / 2)
    return measure.phase_errors(ref, div)


def cycle_log(folder, name, errors):
    lines = [f"{k} {e * 1e12:.3f}" for k, e in enumerate(errors)]
    (Path(folder) / f"{name}_errors.txt").write_text("cycle error_ps\n" + "\n".join(lines) + "\n")


def show(name, errors):
    print(f"* {name}, phase error by cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))


# corner preparation

@dataclass
class Start:
    lock: blocks.Lock
    pump: blocks.Pump
    r: float
    c1: float
    preset: float
    timing: Schedule
    tank_to_ck_i: float
    ck_i_to_div: float
    s3_to_div: float
    middle: float = None
    jump: float = 0.0
    quiet: float = 0.0

    @property
    def tdiv(self):
        return self.tank_to_ck_i + self.ck_i_to_div

    def oscillator(self):
        # the top's vctrl load less the pump side's leaves the oscillator's share
        return Oscillator(self.preset, self.lock.kvco, self.lock.k2,
                          self.lock.capacitance - self.pump.capacitance,
                          self.lock.current - self.pump.current, self.tdiv - self.s3_to_div)

    def params(self, vdd):
        """The model's parameters from this corner's measurements.

        The model starts at the preset, as the transistor run does. Its oscillator
        reaches the target where the transistor run's quiet cycles put it, off the
        preset by the quiet error, because the free-running tank of that run is not
        quite the tank that the fits read from 2 to 3 ns with vctrl held.
        """
        return {"vdd": vdd, "vlock": self.preset + self.quiet * TARGET / self.lock.kvco, "vstart": self.preset,
                "kvco": self.lock.kvco, "k2": self.lock.k2,
                "icp_up": self.pump.icp_up, "icp_dn": self.pump.icp_dn, "r": self.r, "c1": self.c1,
                "c2": self.lock.capacitance + self.pump.hidden, "i_leak": self.lock.current,
                "tdiv": self.tdiv, "tpump": self.pump.tpump}

    def correct(self, quiet, vdd, error, delay=0.0):
        """Move the preset by a quiet period error, and the reference with it."""
        self.preset += error * TARGET / self.lock.kvco
        self.timing = schedule(quiet, vdd, self.timing.first, error, self.minimum, delay)

    @property
    def minimum(self):
        return 0.1e-9 if self.timing.first <= QUIET_CYCLES else 0.3e-9


def prepare(spice, folder, vdd, library=None):
    """Band, lock voltage and loads from fits on the top, then the quiet cycles at the lock voltage.

    Runs that do not wait for each other go two at a time: the fit's side points, the
    load fit beside the pump side, the filter step and the sense run, and the quiet run
    beside the settling run's.
    """
    fit_folder = blocks.run_folder(folder / "fit")
    fitter = blocks.Fitter(spice, fit_folder, vdd)
    vmid = vdd / 2
    band = fitter.search(TARGET, vmid)
    lock = blocks.lock_curve(fitter, band, TARGET, vmid)
    middle = fitter.middle
    spice.beside((fit_folder, "load", blocks.fit_deck(vdd, band, lock.vlock, load=True, data="load.txt", middle=middle)),
                 blocks.pump_side(fit_folder, lock.vlock, vdd))
    point = blocks.read_fit(fit_folder, load=True, name="load.txt")
    pump = blocks.read_pump(fit_folder, vdd)
    r, c1 = blocks.read_filter(fit_folder)
    pump.hidden = blocks.read_sense(fit_folder)
    lock = blocks.with_load(lock, point, TARGET)
    tank_to_ck_i, ck_i_to_div, s3_to_div = divider_delay(point.wave, vdd, after=blocks.READ)
    print(f"* band {band}, vlock {lock.vlock:.4f} V, kvco {lock.kvco / 1e6:.1f} MHz/V, "
          f"k2 {lock.k2 / 1e6:.1f} MHz/V^2, {fitter.runs + 1} fit runs, "
          "f(vmid-0.1, vmid, vmid+0.1) = " + ", ".join(f"{f / 1e9:.4f}" for f in lock.frequencies) + " GHz")
    print(f"* top's vctrl load at lock, pump off: {lock.capacitance * 1e15:.1f} fF, "
          f"{lock.current * 1e9:.1f} nA into vctrl")
    print(f"* pump side at lock, pump off: {pump.capacitance * 1e15:.1f} fF, {pump.current * 1e9:.1f} nA "
          f"into vctrl; up {pump.icp_up * 1e6:.1f} uA, dn {pump.icp_dn * 1e6:.1f} uA, "
          f"ref to pump {pump.tpump * 1e12:.0f} ps; R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF; "
          f"behind the pump's sense filter {pump.hidden * 1e15:.1f} fF")
    print(f"* delays: tank to ck_i {tank_to_ck_i * 1e12:.1f} ps, ck_i to div {ck_i_to_div * 1e12:.1f} ps, "
          f"of which s3 to div {s3_to_div * 1e12:.1f} ps")
    print(f"* tank mean level {point.middle:.4f} V, started at {middle:.4f} V; start-up charge on vctrl "
          f"{point.charge * 1e15:.2f} fC, {point.charge / lock.capacitance * 1e3:.2f} mV")
    print(f"fit_cpu_s = {sum(spice.cpu.values()):.1f}")

    start = Start(lock, pump, r, c1, lock.vlock, Schedule(0.0, QUIET_CYCLES), tank_to_ck_i, ck_i_to_div, s3_to_div,
                  middle, point.charge / lock.capacitance)
    settling_folder = blocks.run_folder(folder / "settling")
    settle_run = (settling_folder, "settle_quiet", settling_deck(vdd, start.oscillator(), 0.0, T_ON))
    if library is None:
        # Bench sources start the top exactly as in the load fit, so its divider edges,
        # carried on at the reference period, place the reference; the transistor run's
        # own quiet cycles then give the quiet error.
        spice.run(*settle_run)
        settle_quiet = measure.read_wrdata(settling_folder / "settle.txt")
        lag = rising(settle_quiet, "v(ref)", vdd)[0] % T_REF
        quiet = bench_quiet_cycles(point.wave, vdd)
        start.timing = schedule(point.wave, vdd, quiet, minimum=start.minimum, lag=lag, period=T_REF)
        print(f"* the bench enables the pump after {quiet} quiet cycles")
    else:
        quiet_folder = blocks.run_folder(folder / "quiet")
        probes = TOP_PROBES + ["v(lclk)"]
        spice.both((quiet_folder, "quiet", top_deck(vdd, band, lock.vlock, 0.0, QUIET_RUN, probes, "quiet.txt",
                                                    logic=library, release=1e-12, middle=middle,
                                                    jump=start.jump)), settle_run)
        quiet = blocks.read_top(quiet_folder / "quiet.txt")
        error = quiet_error(quiet, vdd)
        print(f"* quiet run at {lock.vlock:.5f} V: divider period error {error * 100:+.4f} %")
        print(f"quiet_cpu_s = {spice.cpu['quiet']:.1f}")
        first = logic_first_cycle(quiet, vdd)
        start.timing = Schedule(0.0, first)
        start.timing = schedule(quiet, vdd, first, minimum=start.minimum)
        if abs(error) > QUIET_TOLERANCE:
            start.correct(quiet, vdd, error)
        settle_quiet = measure.read_wrdata(settling_folder / "settle.txt")

    print(f"* settling run's quiet error {quiet_error(settle_quiet, vdd) * 100:+.4f} %")
    return start, schedule(settle_quiet, vdd).delay


# closed-loop runs

def transistor_figures(wave, vdd, errors, cycle0):
    t = wave["time"]
    edges = {p: rising(wave, f"v(ck_{p})", vdd, cycle0 - T_REF) for p in measure.PHASES}
    # oscillator periods in each divider period, as the divider counts them
    div = rising(wave, "v(div)", vdd, cycle0 - T_REF / 2)
    window = t >= cycle0
    power = -np.trapezoid(wave["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0]) * vdd
    print(f"count_errors = {measure.count_errors(div, tank_edges(wave), n=N, skip=3)}")
    print(f"correction_ratio = {measure.correction_ratio(errors, after=CORRECTION_CYCLE):.4f}")
    print(f"phase_order_errors = {measure.phase_order_errors(edges)}")
    print(f"power_mw = {power * 1e3:.3f}")


def agreement(folder, params, errors):
    if importlib.util.find_spec("cooqclk.modelbench") is None:
        print("* agreement_pct not printed: cooqclk.modelbench.phase_step is not in this tree")
        return
    from cooqclk import modelbench
    model = modelbench.phase_step(Path(folder) / "model", params, len(errors) - 1, errors[0])
    model = np.asarray(model, dtype=float)
    cycle_log(folder, "model", model)
    show("model from the same start", model)
    print(f"agreement_pct = {measure.agreement_pct(model, errors):.2f}")


def build_logic(spice, folder):
    # signoff points SPICE_USERINIT_DIR at its own start-up file, and ngspice then never
    # reads the one that build_logic writes in its folder to put the patched shim first.
    # Without that shim the clock bit din[32] is lost, so we point it at the folder.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    saved = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    try:
        library = cosim.build_logic(folder)
    finally:
        if saved is None:
            del os.environ["SPICE_USERINIT_DIR"]
        else:
            os.environ["SPICE_USERINIT_DIR"] = saved
    if "shim/verilator_shim.cpp" not in (folder / "vlnggen.log").read_text():
        raise BenchError(f"the logic was built without the patched shim, see {folder / 'vlnggen.log'}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.cpu["logic_build"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return library


def check_enable(wave, vdd, timing):
    """The logic must enable the pump in the reference cycle before cycle 0."""
    enable = rising(wave, "v(en)", vdd, after=0.0)
    if enable.size == 0 or not timing.cycle0 - T_REF < enable[0] < timing.cycle0:
        when = "never" if enable.size == 0 else f"at {enable[0] * 1e9:.3f} ns"
        raise BenchError(f"the logic enabled the pump {when}, not in the cycle before "
                         f"{timing.cycle0 * 1e9:.3f} ns")
    return enable[0]


def loop(folder, cycles=TRANSISTOR_CYCLES, settling=True, logic=True):
    """Two runs from the same start, at once: all transistors, and the settling run."""
    folder = blocks.run_folder(folder)
    vdd = blocks.vdd()
    spice = blocks.Spice()
    print("* top: " + ("cooqclk, detector included" if blocks.Top.detector
                       else "cooqclk_core with the detector's input loads"))
    library = build_logic(spice, folder / "logic") if logic else None
    began = time.monotonic()
    start, settle_delay = prepare(spice, folder, vdd, library)
    prepared = time.monotonic()
    oscillator = start.oscillator()
    print(f"* osc_fit: cvctrl {oscillator.cvctrl * 1e15:.1f} fF, ileak {oscillator.ileak * 1e9:.1f} nA, "
          f"tdiv {oscillator.tdiv * 1e12:.1f} ps")

    transistor_folder = blocks.run_folder(folder / "transistor")
    settling_folder = blocks.run_folder(folder / "settling")
    probes = TOP_PROBES + (["v(en)"] if logic else [])

    def transistor():
        timing = start.timing
        stop = timing.cycle0 + cycles * T_REF + 0.2e-9
        deck = top_deck(vdd, start.lock.band, start.preset, timing.delay, stop, probes,
                        logic=library, release=timing.release, middle=start.middle, jump=start.jump,
                        t_on=timing.first * T_REF)
        return transistor_folder, "transistor", deck

    if settling:
        settle_stop = T_ON + SETTLING_CYCLES * T_REF + 0.2e-9
        spice.both(transistor(), (settling_folder, "settling",
                                  settling_deck(vdd, oscillator, settle_delay, settle_stop)))
    else:
        spice.run(*transistor())
    ran = time.monotonic()

    # The transistor run's own quiet cycles check the preset. Under the logic a miss
    # is corrected once more and the run repeated; the CI run only reports it, because
    # a second transistor run would pass the bench's time limit.
    runs = QUIET_RUNS if logic else 1
    for attempt in range(runs):
        wave = blocks.read_top(transistor_folder / "loop.txt")
        timing = start.timing
        error = quiet_error(wave, vdd, t1=timing.cycle0 - T_REF)
        print(f"* transistor run {attempt + 1}: preset {start.preset:.5f} V, reference delay "
              f"{timing.delay * 1e9:.4f} ns, quiet error {error * 100:+.4f} %")
        if abs(error) <= QUIET_TOLERANCE or attempt == runs - 1:
            break
        start.correct(wave, vdd, error, timing.delay)
        spice.run(*transistor())
    print(f"quiet_error_pct = {error * 100:.4f}")
    start.quiet = error
    if logic:
        enable = check_enable(wave, vdd, timing)
        print(f"* the logic enabled the pump at {enable * 1e9:.3f} ns, cycle 0 at {timing.cycle0 * 1e9:.3f} ns")
    else:
        print("* the transistor run's codes and enable come from static sources, not the logic")

    errors = errors_from(wave, vdd, timing.cycle0)
    cycle_log(folder, "transistor", errors)
    transistor_figures(wave, vdd, errors, timing.cycle0)
    show("transistor run", errors)
    print(f"transistor_cpu_s = {spice.cpu['transistor']:.1f}")

    if settling:
        settle = measure.read_wrdata(settling_folder / "settle.txt")
        settle_errors = errors_from(settle, vdd)
        cycle_log(folder, "settling", settle_errors)
        print(f"held_cycles = {measure.held_cycles(settle_errors)}")
        show("settling run", settle_errors)
        print(f"settling_cpu_s = {spice.cpu['settle_quiet'] + spice.cpu['settling']:.1f}")

    agreement(folder, start.params(vdd), errors)
    print(f"loop_cpu_s = {sum(spice.cpu.values()):.1f}")
    done = time.monotonic()
    print(f"* wall time: {prepared - began:.0f} s to prepare, {ran - prepared:.0f} s for the two runs, "
          f"{done - ran:.0f} s for the model, {done - began:.0f} s in all")
    return errors


# stepped fits against lone fits

STEP_DWELL = 3e-9


def curve(volts, frequencies, vmid):
    k2, k1, k0 = np.polyfit(np.asarray(volts) - vmid, frequencies, 2)
    roots = [r.real for r in np.roots([k2, k1, k0 - TARGET]) if abs(r.imag) < 1e-9]
    offset = min(roots, key=abs)
    return vmid + offset, k1 + 2 * k2 * offset, k2


def compare_steps(folder, band=16, middle=None):
    """The lock curve's three points from one stepped run and from three lone fits."""
    folder = blocks.run_folder(folder)
    vdd = blocks.vdd()
    vmid = vdd / 2
    volts = [vmid, vmid - 0.1, vmid + 0.1]
    dwells = [blocks.SHORT_STOP] + [STEP_DWELL] * 2
    middle = blocks.TANK_MIDDLE * vdd if middle is None else middle
    spice = blocks.Spice()
    lone = [(folder, f"fit{k}", blocks.fit_deck(vdd, band, v, data=f"fit{k}.txt", middle=middle))
            for k, v in enumerate(volts)]
    spice.beside((folder, "steps", blocks.stepped_deck(vdd, band, volts, dwells, middle=middle)), lone)
    stepped = blocks.read_steps(folder, dwells)
    single = [blocks.read_fit(folder, name=f"fit{k}.txt").frequency for k in range(len(volts))]
    for v, f_step, f_single in zip(volts, stepped, single):
        print(f"* band {band} at {v:.3f} V: stepped {f_step / 1e9:.6f} GHz, lone {f_single / 1e9:.6f} GHz, "
              f"{(f_step / f_single - 1) * 1e6:+.0f} ppm")
    for name, frequencies in (("stepped", stepped), ("lone", single)):
        vlock, kvco, k2 = curve(volts, frequencies, vmid)
        print(f"* {name}: vlock {vlock:.5f} V, kvco {kvco / 1e6:.2f} MHz/V, k2 {k2 / 1e6:.1f} MHz/V^2")
    cpu = sum(spice.cpu[f"fit{k}"] for k in range(len(volts)))
    print(f"* CPU: stepped run {spice.cpu['steps']:.1f} s for {sum(dwells) * 1e9:.0f} ns, "
          f"lone fits {cpu:.1f} s for {len(volts) * blocks.SHORT_STOP * 1e9:.0f} ns")


# runs outside signoff

CORNERS = {
    "tt": ("tt", "typ", 1.2, 25),
    "ss_hot": ("ss", "wcs", 1.14, 105),
    "ff_cold": ("ff", "bcs", 1.26, -40),
}


def own_setup(corner, folder):
    """Header and cell list for a make target, as signoff would give them."""
    process, passives, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    libs = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
            ("cornerRES.lib", f"res_{passives}"), ("cornerCAP.lib", f"cap_{passives}"),
            ("cornerHBT.lib", f"hbt_{passives}"), ("cornerDIO.lib", f"dio_{process}")]
    header = [f"* {corner}"] + [f".lib {models / name} {section}" for name, section in libs]
    header += [f".include {models / 'sg13g2_bondpad.lib'}", f'.include "{cells}"',
               ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    netlists = [f'.include "{ROOT / "build" / (cell + ".sp")}"' for cell in blocks.CELLS]
    (folder / "cells.spice").write_text("\n".join(netlists) + "\n")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner)

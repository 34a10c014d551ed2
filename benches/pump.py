"""Pump bench: pfd, cp, lpf and bias with the oscillator and divider on vctrl."""

import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cooqclk import blocks, measure  # noqa: E402
from cooqclk.blocks import BenchError  # noqa: E402

F_REF = 200e6
T_REF = 1.0 / F_REF
TARGET = 32 * F_REF

# Pump clocks. The operating point can leave a pfd flip-flop set, which drives one
# side into vctrl and pulls the dummy node to a rail, and the dummy buffer then
# needs about 5 ns to bring it back. So en stays low, with both sides parked on the
# dummy, until the first edge pair has cleared the pfd, and vctrl is held until then.
FIRST_EDGE = 1.0e-9
ENABLE = 2.6e-9
RELEASE = 2.8e-9
READ_EDGE = FIRST_EDGE + T_REF
DIV_LEAD = 80e-12
# the delay cycle of the pump-only run, div 1 ns late with vctrl held again
HOLD_AGAIN = READ_EDGE + 4.7e-9
DELAY_EDGE = READ_EDGE + T_REF
PUMP_STOP = DELAY_EDGE + 1.2e-9

# The tank runs and the lock run share one step. The trapezoidal rule slows the tank
# by 0.12 % at 3 ps, so the lock voltage from the tank runs puts the lock run's tank
# at the frequency they read. The spur takes the true gain, and the DC currents are
# read at the true lock voltage.
STEP = "3p"


def bits(band, vdd):
    return {f"band{k}": vdd * ((band >> k) & 1) for k in range(5)}


def results(text, names, deck):
    """The 'result NAME = VALUE' lines of a run log, each name exactly once."""
    found = {}
    for match in re.finditer(r"^result (\w+) = (\S+)\s*$", text, re.M):
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"{deck}: result {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{deck}: result {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{deck}: result {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no result for {', '.join(missing)}")
    return found


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent."""
    if not (up > 0 and down > 0):
        raise BenchError(f"pump currents must both be positive, got up {up} and down {down}")
    return 200.0 * (up - down) / (up + down)


def static_offset(skew, charge, leak, icp, period=T_REF):
    """div minus ref at the pfd pins where the net charge a cycle on vctrl is zero.

    charge is the pump's own net charge into vctrl over one cycle at the pin skew,
    and leak the other DC current into vctrl. A later div lengthens up, so every
    extra second of skew adds icp seconds of charge.
    """
    if not icp > 0:
        raise BenchError(f"pump current must be positive, got {icp}")
    return skew - (charge + leak * period) / icp


def tank_frequency(path, read):
    """ngspice's reading of a tank run, and the true frequency from the run's own time points.

    ngspice at times counts one rise more than we do from the tank's start (a
    difference that starts at exactly zero), so we take the span of the same number of
    periods, starting within two rises of ours, that gives its reading again.
    """
    wave = measure.read_wrdata(path, merge_repeats=True)
    t = wave["time"]
    rises = measure.crossings(t, wave["v(outp)"] - wave["v(outn)"], 0.0)
    first, last = TANK_RISES
    periods = last - first
    starts = [k for k in range(first - 3, first + 2) if 0 <= k and k + periods < rises.size]
    if not starts:
        raise BenchError(f"{path.name}: {rises.size} tank periods, {last} needed")
    k = min(starts, key=lambda k: abs(periods / (rises[k + periods] - rises[k]) / read - 1))
    t0, t1 = rises[k], rises[k + periods]
    if abs(periods / (t1 - t0) / read - 1) > 2e-5:
        raise BenchError(f"{path.name}: no span of {periods} periods gives the log's {read / 1e9:.6f} GHz")
    return read, measure.true_frequency(t, read, t0, t1)


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the largest from")
    return max(values, key=abs)


# deck pieces

def header(title):
    files = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             ROOT / "spice" / "coil.sp", ROOT / "spice" / "wires.sp"]
    lines = [f"cooqclk pump bench, {title}"] + [f'.include "{name}"' for name in files]
    return "\n".join(lines)


def control(body, shunt=False):
    # 1 Gohm on every node lets the operating point of the decks with the pfd converge
    # without source stepping. It is left out where a DC current on vctrl is read.
    options = "option method=trap" + ("\noption rshunt=1e9" if shunt else "")
    return f""".control
set num_threads=1
{options}
{body.strip()}
.endc
.end
"""


def echo(*names):
    return "\n".join(f'echo "result {name} = $&{name}"' for name in names)


def declare(*names):
    # Vectors made before the first analysis live in the const plot, which every later plot can read.
    return "\n".join(f"let {name} = 0" for name in names)


def band_sources(band, vdd):
    return "\n".join(f"vb{k} band{k} 0 {level}" for k, level in enumerate(bits(band, vdd).values()))


def tank_blocks(vctrl_node):
    return f"""xvco vddo 0 outp outn {vctrl_node} vvar band0 band1 band2 band3 band4 vbp vco
xqdiv vddo 0 outp outn vbn 0 0 0 0 0 trim 0 0 0 0 0 trim 0 0 0 0 0 trim ck_i ck_q ck_ib ck_qb qdiv
xcoil outp outn coil
vtrim trim 0 {{vdd}}
cspi ck_i 0 200f
cspq ck_q 0 200f
cspib ck_ib 0 200f
cspqb ck_qb 0 200f
xwvco 0 outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
ikick outp outn pulse(0 1m 0.1n 10p 10p 100p 1)"""


def hold(level, times):
    """vctrl tied to vforce by 1 S while vhold is 1, from a PWL of (time, 0 or 1)."""
    points = " ".join(f"{t:.6e} {state}" for t, state in times)
    return f"""vforce force 0 {level:.6f}
vhold hold 0 pwl({points})
bhold vctrl 0 i = v(hold) * (v(vctrl) - v(force))"""


def clocks(vdd, ref_edges, div_edges):
    """ref through 100 Ohm and div from the tspc_div16 output driver and its wire."""
    def pwl(edges):
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge:.6e} 0", f"{edge + 30e-12:.6e} {vdd}",
                       f"{edge + T_REF / 2:.6e} {vdd}", f"{edge + T_REF / 2 + 30e-12:.6e} 0"]
        return " ".join(points)
    return f"""vrefs refsrc 0 pwl({pwl(ref_edges)})
rrefs refsrc ref 100
vdivs divsrc 0 pwl({pwl(div_edges)})
rdivs divsrc divin 50"""


# The kit draws each device's mismatch from the seed in instance order, so every deck
# places bias, cp, lpf, pfd and the div buffer first and in this order, and they are
# the same sample in the current, pump-only and lock decks. The tank deck has only
# bias ahead of the oscillator, so its oscillator and divider are another draw.
def pump_blocks():
    return """xbias vdd 0 pd icpbias vbp vbn vmid vvar bias
vicp icpbias icp 0
xcp vdd 0 up upb dn dnb icp en preset vmid vcp cp
vpump vcp vctrl 0
xlpf vctrl 0 lpf
xpfd vddd 0 ref div up upb dn dnb wide pfd
xbdiv div divin vddc 0 sg13g2_buf_2
xwdiv 0 div 0 0 0 0 0 wires_div
xwpump 0 ref up upb dn dnb wide icp vmid en preset pd wires_pump"""


def enable(vdd):
    return f"ven en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + 50e-12:.6e} {vdd})"


def supplies():
    # cp and bias alone on vdd, so their power reads apart
    return """vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}
vpd pd 0 0
vpre preset 0 0"""


# Band nearest 6.4 GHz and the lock voltage. Pump and clocks are left out, vctrl is
# held. Each run reads 6 tank periods after about 1.7 ns of start-up. Band 16 at vmid and
# 0.1 V towards the target give the gain. A band step of 35 MHz, then the step between
# the bands run, points to at most two more bands at vmid. The varactor gates take
# about 40 ns to settle after the tank starts and pass charge into vctrl meanwhile, so
# the oscillator's settled current on vctrl is read in an operating point.
TANK_NAMES = ["pumpok", "band", "runs", "kvco", "vlock", "fa", "fbest", "iosc", "bestrun", "vsecond"]
TANK_RISES = (12, 18)
TANK_RUNS = 5


def tank_deck(vdd):
    tank_files = "\n".join(f"  if run = {k}\n    wrdata tank{k}.txt v(outp) v(outn)\n  end" for k in range(TANK_RUNS))
    return f"""{header("tank: band, gain and the oscillator's current on vctrl")}
vdd vdd 0 {{vdd}}
vddo vddo 0 {{vdd}}
vpd pd 0 0
{band_sources(16, vdd)}
xbias vdd 0 pd icp vbp vbn vmid vvar bias
* icp into a source near the pump's reference input, which this deck leaves out
vicp icp 0 {vdd / 2}
{tank_blocks("vcovctrl")}
vleak vctrl vcovctrl 0
{hold(vdd / 2, [(0, 1), (1, 1)])}
{control(f'''
set wr_singlescale
set wr_vecnames
set numdgt=12
let vdd_v = {vdd}
let vmid_v = vdd_v/2
let target = {TARGET}
let pumpok = 1
let run = 0
let band = 16
let best = 16
let fa = 0
let fbest = 0
let fnow = 0
let kvco = 0
let vlock = 0
let vsecond = vmid_v
let step = 35e6
let tried = 16
let vset = vmid_v
let next = 16
let ta = -1
let tb = -1
let iosc = 0
let runs = 0
let bestrun = 0
while run < {TANK_RUNS}
  let b = band
  let v0 = vdd_v*(b - 2*floor(b/2))
  let v1 = vdd_v*(floor(b/2) - 2*floor(b/4))
  let v2 = vdd_v*(floor(b/4) - 2*floor(b/8))
  let v3 = vdd_v*(floor(b/8) - 2*floor(b/16))
  let v4 = vdd_v*floor(b/16)
  alter vb0 dc=$&v0
  alter vb1 dc=$&v1
  alter vb2 dc=$&v2
  alter vb3 dc=$&v3
  alter vb4 dc=$&v4
  alter vforce dc=$&vset
  save v(outp) v(outn)
  tran {STEP} 3.0n 0 {STEP}
{tank_files}
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise={TANK_RISES[0]}
  meas tran tb when v(outp)=v(outn) rise={TANK_RISES[1]}
  if ta > 0 and tb > ta
    let fnow = {TANK_RISES[1] - TANK_RISES[0]}/(tb - ta)
  else
    echo "pump bench: no tank period on band $&b at $&vset V"
    let pumpok = 0
    break
  end
  if run = 0
    let fa = fnow
    let fbest = fnow
    let vsecond = vmid_v + 0.1
    if fa > target
      let vsecond = vmid_v - 0.1
    end
    let vset = vsecond
  end
  if run = 1
    let kvco = (fnow - fa)/(vsecond - vmid_v)
    let vset = vmid_v
  end
  if run > 1
    let step = abs(fnow - fa)/abs(band - 16)
    if step < 5e6
      let step = 35e6
    end
    if abs(fnow - target) < abs(fbest - target)
      let best = band
      let fbest = fnow
      let bestrun = run
    end
  end
  let next = best + floor((fbest - target)/step + 0.5)
  if next < 0
    let next = 0
  end
  if next > 31
    let next = 31
  end
  if run > 0 and (next = best or next = tried)
    break
  end
  if run > 0
    let tried = band
    let band = next
  end
  let run = run + 1
end
let band = best
let runs = run + 1
if kvco > 20e6
  let vlock = vmid_v + (target - fbest)/kvco
else
  echo "pump bench: tank frequency does not rise with vctrl"
  let pumpok = 0
end

* oscillator's DC current on vctrl at the lock voltage, tank unpowered
let b = band
let v0 = vdd_v*(b - 2*floor(b/2))
let v1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let v2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let v3 = vdd_v*(floor(b/8) - 2*floor(b/16))
let v4 = vdd_v*floor(b/16)
alter vb0 dc=$&v0
alter vb1 dc=$&v1
alter vb2 dc=$&v2
alter vb3 dc=$&v3
alter vb4 dc=$&v4
alter vforce dc=$&vlock
alter vddo dc=0
save i(vleak)
op
let iosc = -i(vleak)
{echo(*TANK_NAMES)}
''')}"""


# Static currents at the true lock voltage: each side alone into vctrl, then at both
# ends of the vctrl window, and both sides off with the pump enabled. Each side again
# at the lock run's voltage, for its offset.
CURRENT_NAMES = ["ioff", "icpin", "iup", "idn", "iwinmin", "iwinmax", "iuprun", "idnrun"]


def current_deck(vdd, vlock, vrun):
    level = {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
    drives = "\n".join(f"v{name} {name}src 0 {value}\nr{name} {name}src {name} 1k"
                       for name, value in level.items())
    return f"""{header("static currents")}
{supplies()}
xbias vdd 0 pd icpbias vbp vbn vmid vvar bias
vicp icpbias icp 0
xcp vdd 0 up upb dn dnb icp en preset vmid vctrl cp
ven en 0 {{vdd}}
{drives}
vctrl vctrl 0 {vlock:.6f}
{control(f'''
let vtop = {vdd} - 0.3
let vstep = vtop - 0.3
{declare(*CURRENT_NAMES, "imin", "imax")}
op
let ioff = i(vctrl)
let icpin = i(vicp)
alter vup dc={vdd}
alter vupb dc=0
op
let iup = i(vctrl)
dc vctrl 0.3 $&vtop $&vstep
let iwinmin = vecmin(i(vctrl))
let iwinmax = vecmax(i(vctrl))
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let idn = -i(vctrl)
dc vctrl 0.3 $&vtop $&vstep
let imin = vecmin(-i(vctrl))
let imax = vecmax(-i(vctrl))
if imin < iwinmin
  let iwinmin = imin
end
if imax > iwinmax
  let iwinmax = imax
end
alter vctrl dc={vrun:.6f}
op
let idnrun = -i(vctrl)
alter vdn dc=0
alter vdnb dc={vdd}
alter vup dc={vdd}
alter vupb dc=0
op
let iuprun = i(vctrl)
{echo(*CURRENT_NAMES)}
''')}"""


# Pump-only run. Oscillator and divider left out, vctrl free after the first edge
# pair. The net charge of the read cycle gives a first offset along the pump current.
# Then vctrl is held again and div comes 1 ns late, which gives the delay from the
# reference edge to half the up current.
def pump_deck(vdd, vlock):
    ref = [FIRST_EDGE, READ_EDGE, DELAY_EDGE]
    div = [FIRST_EDGE - DIV_LEAD, READ_EDGE - DIV_LEAD, DELAY_EDGE + 1e-9]
    half = vdd / 2
    return f"""{header("pump-only run")}
{supplies()}
{pump_blocks()}
{enable(vdd)}
{clocks(vdd, ref, div)}
{hold(vlock, [(0, 1), (RELEASE, 1), (RELEASE + 10e-12, 0), (HOLD_AGAIN, 0), (HOLD_AGAIN + 10e-12, 1)])}
{control(f'''
save v(ref) v(div) i(vpump)
tran 40p {PUMP_STOP:.6e} 0 40p
let tref1 = -1
let tdiv1 = -1
let tref2 = -1
let tpump = -1
meas tran tref1 when v(ref)={half} rise=2
meas tran tdiv1 when v(div)={half} rise=2
meas tran tref2 when v(ref)={half} rise=3
meas tran tpump when i(vpump)=200e-6 rise=1 td={DELAY_EDGE - 0.1e-9:.6e}
let skew1 = tdiv1 - tref1
let w0 = tref1 - 0.5e-9
let w1 = tref1 + 4.5e-9
let q1m = 0
meas tran q1m avg i(vpump) from=$&w0 to=$&w1
let q1 = q1m*(w1 - w0)
let delay = tpump - tref2
{echo("tref1", "tdiv1", "skew1", "q1", "delay")}
''', shunt=True)}"""


# Lock run. Oscillator and divider on, vctrl free at the first offset after the
# first edge pair. The tank runs near 32 times the reference but not locked to it, so
# its phase at the pump's edges moves from one cycle to the next, and its ripple on
# vctrl can change the pump's charge with that phase. Two cycles are read, and the
# worse gives the offset. The charge is taken up to 2 ns after the reference edge, when the
# pump has been idle for at least 0.5 ns at every corner, and the spur over the whole
# first cycle. Both ends of the charge window sit on rising crossings of the tank,
# because the ripple's current into the pump's output capacitance is several fC over
# a part of a tank period.
READS = (2, 3)
CHARGE_SPAN = 2e-9
LOCK_STOP = FIRST_EDGE + (READS[-1] - 1) * T_REF + CHARGE_SPAN + 0.3e-9
LOCK_NAMES = ([f"{name}{k}" for k in READS for name in ("tref", "tdiv", "skew", "q")]
              + ["amp", "vlr", "iddm", "tank_p", "tank_n", "tank_cm", "tank_f"])


def cycle_charge(k, half):
    return f"""let tref{k} = -1
let tdiv{k} = -1
meas tran tref{k} when v(ref)={half} rise={k}
meas tran tdiv{k} when v(div)={half} rise={k}
let skew{k} = tdiv{k} - tref{k}
let w0{k} = tref{k} - 0.5e-9
let w1{k} = tref{k} + {CHARGE_SPAN}
meas tran c0{k} when v(outp)=v(outn) rise=1 td=$&w0{k}
meas tran c1{k} when v(outp)=v(outn) rise=1 td=$&w1{k}
meas tran qm avg i(vpump) from=$&c0{k} to=$&c1{k}
let q{k} = qm*(c1{k} - c0{k})
let w1{k} = tref{k} + 4.5e-9"""


def cycle_ripple(k):
    return f"""let w = (tt ge w0{k}) and (tt lt w1{k})
let nw = mean(w)
let mt = mean(w*tt)/nw
let mx = mean(w*x)/nw
let slope = (mean(w*tt*x)/nw - mt*mx)/(mean(w*tt*tt)/nw - mt*mt)
let r = x - mx - slope*(tt - mt)
let cc = 2*mean(w*r*cos(wr*tt))/nw
let ss = 2*mean(w*r*sin(wr*tt))/nw
let amp = sqrt(cc*cc + ss*ss)"""


def lock_deck(vdd, vlock, band, lead):
    ref = [FIRST_EDGE + k * T_REF for k in range(READS[-1])]
    div = [edge - lead for edge in ref]
    half = vdd / 2
    first = READS[0]
    charges = "\n\n".join(cycle_charge(k, half) for k in READS)
    ripple = cycle_ripple(first)
    return f"""{header("lock run")}
{supplies()}
{pump_blocks()}
{band_sources(band, vdd)}
{tank_blocks("vctrl")}
{enable(vdd)}
{clocks(vdd, ref, div)}
{hold(vlock, [(0, 1), (RELEASE, 1), (RELEASE + 10e-12, 0)])}
{control(f'''
{declare(*LOCK_NAMES, *(f"{name}{edge}{k}" for k in READS for edge in (0, 1) for name in "wc"),
          "qm", "o1", "o2", "start", "stop")}
save v(ref) v(div) v(vctrl) v(outp) v(outn) i(vpump) i(vdd)
tran {STEP} {LOCK_STOP:.6e} 0 {STEP}
meas tran start when v(ref)={half} rise={first}
let start = start - 0.5e-9
let stop = start + {T_REF}
meas tran vlr avg v(vctrl) from=$&start to=$&stop
meas tran iddm avg i(vdd) from=$&start to=$&stop
meas tran tank_p pp v(outp) from=$&start to=$&stop
meas tran tank_n pp v(outn) from=$&start to=$&stop
meas tran tank_cm avg v(outp) from=$&start to=$&stop
meas tran o1 when v(outp)=v(outn) rise=1 td=$&start
meas tran o2 when v(outp)=v(outn) rise=31 td=$&start
let tank_f = 30/(o2 - o1)

{charges}

* fundamental at fref over the first read cycle, drift taken out
linearize v(vctrl)
let tt = time
let x = v(vctrl)
let wr = 2*pi*{F_REF}

{ripple}
{echo(*LOCK_NAMES)}
''', shunt=True)}"""


def main():
    folder = blocks.run_folder(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump"))
    vdd = blocks.vdd()
    spice = blocks.Spice()

    def run(name, deck, names):
        spice.run(folder, name, deck)
        return results((folder / f"{name}.log").read_text(errors="replace"), names, name)

    try:
        tank = run("tank", tank_deck(vdd), TANK_NAMES)
        if tank["pumpok"] != 1:
            raise BenchError("the tank runs found no band and gain (see tank.log)")
        vlock, kvco, band = tank["vlock"], tank["kvco"], int(tank["band"])
        if not 0.3 <= vlock <= vdd - 0.3:
            raise BenchError(f"lock voltage {vlock:.4f} V outside the vctrl window")

        # true gain and lock voltage from the band 16 runs and the best one
        middle = tank_frequency(folder / "tank0.txt", tank["fa"])
        second = tank_frequency(folder / "tank1.txt", tank["fa"] + kvco * (tank["vsecond"] - vdd / 2))
        best = tank_frequency(folder / f"tank{int(tank['bestrun'])}.txt", tank["fbest"])
        kvco_true = (second[1] - middle[1]) / (tank["vsecond"] - vdd / 2)
        vlock_true = vdd / 2 + (TARGET - best[1]) / kvco_true
        if not 0.3 <= vlock_true <= vdd - 0.3:
            raise BenchError(f"true lock voltage {vlock_true:.4f} V outside the vctrl window")

        static = run("currents", current_deck(vdd, vlock_true, vlock), CURRENT_NAMES)
        mismatch = mismatch_pct(static["iup"], static["idn"])
        icp = 0.5 * (static["iuprun"] + static["idnrun"])
        if min(static["iup"], static["idn"], icp) < 200e-6:
            raise BenchError(f"pump current {icp * 1e6:.1f} uA, below 200 uA")

        pump = run("pump", pump_deck(vdd, vlock), ["tref1", "tdiv1", "skew1", "q1", "delay"])
        pump_only = static_offset(pump["skew1"], pump["q1"], tank["iosc"], icp)
        lead = DIV_LEAD + pump["skew1"] - pump_only

        lock = run("lock", lock_deck(vdd, vlock, band, lead), LOCK_NAMES)
        if lock["tank_p"] < 0.2:
            raise BenchError("the oscillator is not running in the lock run")
        if not 5e9 < lock["tank_f"] < 8e9:
            raise BenchError(f"tank frequency {lock['tank_f']:.4g} Hz in the lock run")
        if not 0 < pump["delay"] < 2e-9:
            raise BenchError(f"the reference-to-pump delay did not measure ({pump['delay']})")

        # The pump's own off current is already in its charge a cycle.
        leak = tank["iosc"] + static["ioff"]
        offsets = [static_offset(lock[f"skew{k}"], lock[f"q{k}"], tank["iosc"], icp) for k in READS]
        offset = largest(offsets)
        ripple = lock["amp"]
        if not ripple > 0:
            raise BenchError("no ripple at fref on vctrl in the lock run")
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"pump bench failed, no figures printed: {error}", file=sys.stderr)
        return 1

    spur = 20 * math.log10(kvco_true * ripple / (2 * F_REF))
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(spice.cpu.values()) + own.ru_utime + own.ru_stime

    print(f"pump_cpu_s = {cpu:.1f}")
    print(f"cp_mismatch_pct = {abs(mismatch):.4f}")
    print(f"leak_ua = {abs(leak) * 1e6:.4f}")
    print(f"static_offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"ref_to_pump_ns = {pump['delay'] * 1e9:.4f}")
    print(f"* band {band} after {tank['runs']:.0f} tank runs, lock voltage {vlock:.4f} V, "
          f"kvco_mhz_per_v = {kvco / 1e6:.2f}, vctrl {lock['vlr']:.4f} V in the lock run (all at {STEP}s steps)")
    print(f"* true: band {band} at {best[1] / 1e9:.5f} GHz against {best[0] / 1e9:.5f} GHz read, "
          f"kvco {kvco_true / 1e6:.2f} MHz/V (the spur's), lock voltage {vlock_true:.4f} V")
    print(f"* cp_bias_mw = {-lock['iddm'] * vdd * 1e3:.3f} in the lock run")
    print(f"* cp_mismatch_signed_pct = {mismatch:.4f} (up {static['iup'] * 1e6:.2f} uA, "
          f"down {static['idn'] * 1e6:.2f} uA at the true lock voltage; {static['iuprun'] * 1e6:.2f} and "
          f"{static['idnrun'] * 1e6:.2f} uA, {mismatch_pct(static['iuprun'], static['idnrun']):.4f} %, at the "
          "lock run's)")
    print(f"* pump current over vctrl 0.3 V to vdd - 0.3 V: {static['iwinmin'] * 1e6:.2f} to "
          f"{static['iwinmax'] * 1e6:.2f} uA, from {static['icpin'] * 1e6:.2f} uA of bias current")
    print(f"* leak_signed_ua = {leak * 1e6:.5f} (positive flows into vctrl): oscillator "
          f"{tank['iosc'] * 1e6:.5f}, pump off {static['ioff'] * 1e6:.5f}")
    print(f"* tank in the lock run: {lock['tank_f'] / 1e9:.4f} GHz, common mode {lock['tank_cm']:.4f} V, "
          f"{lock['tank_p']:.4f} and {lock['tank_n']:.4f} V peak to peak")
    print(f"* static_offset_signed_ps = {offset * 1e12:.3f} (div minus ref at the pfd pins), "
          f"{pump_only * 1e12:.3f} in the pump-only run")
    for k, value in zip(READS, offsets):
        print(f"* lock cycle {k}: offset {value * 1e12:.3f} ps from {lock[f'skew{k}'] * 1e12:.3f} ps and "
              f"{lock[f'q{k}'] * 1e15:.3f} fC")
    print(f"* vctrl ripple at fref {lock['amp'] * 1e3:.4f} mV over cycle {READS[0]}")
    print("* ngspice CPU s: " + ", ".join(f"{name} {value:.1f}" for name, value in spice.cpu.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

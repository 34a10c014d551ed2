# Loop model

The model bench (`cooqclk/modelbench.py`, bench `model`) measures at each corner the few
block figures that the loop model needs, with short transistor runs through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It then gives the loop bandwidth and phase
margin at the 195, 200 and 205 MHz lock points from the phase-domain equations of
`cooqclk/model.py`, runs the behavioural loop
from −40 to 105 °C with the band held, and runs a cold start with the logic through
d_cosim at 195, 200 and 205 MHz, whose trim search sees the detector offsets measured at
the corner. `python3 benches/pll.py model` calls the same code
through `model_figures`. Every figure below comes from the schematics, and those named
"model run" from the behavioural deck built on them.

## Oscillator

The oscillator is `model/osc.va`, compiled by OpenVAF into the run folder. Its frequency is

    f = fband + g · (k1·dv + k2·dv² + k3·dv³),   dv = vctrl − vmid

where fband is the band's frequency at vmid and g = (fband / f16)^p scales the gain
from the gain band (code 16) to the others. The count phase ψ of the gated ck_i, in
ck_i cycles, follows

    dψ/dt = f/2 · m,   m = e + (1 − e) · s(cos²(πψ))

where e is cnt_en as a smooth level and s a smooth step that is 1 away from the middle
of a ck_i period and 0 within about 0.1 cycle of it. Gated edge k passes as ψ crosses k,
so with cnt_en low the count runs on into the middle of the next period and stays
there, as the retimed gate lets the edge in flight through. The ripple delay of
tspc_div16 and the tank-to-ck_i delay together are a first-order lag tdiv on ψ, which
at a steady rate is the same phase as a pure delay and never runs backwards when the
count starts or stops. div rises as the lagged phase crosses 1 (mod 16), that is at
the step of the stage word from 0000 to 1111. The stage outputs give
{s3, s2, s1, s0} = (−⌊ψ⌋) mod 16 while the divider is stopped, and read 0000 while it
counts, which spares the solver the 1.6 GHz edges of s0. The logic reads them only when
stopped.

Only continuous-time operators are used (no cross, timer, transition, idtmod or
absdelay).

## Quadrature plant, detector, pump and filter

`model/quad.va` places the rising edges of q, ib and qb after i at p0 + p1·n + p2·n²
degrees, n being the trim code less 32, and compares the B lateness of the selected
triple, ((B − A) − (C − B)) / 2, with that selection's chop-low or chop-high offset. cmp
is that decision, inverted when chop is high. The pfd is two XSPICE flip-flops with the measured
reference-to-pump delay and reset pulse. The pump is a current against vctrl taken from
the measured up and down currents, falling to zero at the rails, with the measured DC
current into vctrl beside it. The filter is the lpf cell itself (rppd and cap_cmim at
the corner), and the rest of the vctrl capacitance (pump output, varactors, wire) is a
capacitor of the measured value.

## Loop equations

Bandwidth and phase margin are the unity-gain frequency and its margin of

    G(s) = Icp/(2π) · Z(s) · 2π·Kvco/s / N · exp(−s·(T/2 + td))
    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2)))

with N = 32, T = 1/fref, Icp the mean of the up and down currents, C2 the whole
capacitance on vctrl and td = tdiv + tpump. The T/2 term is the sampling lag of a
pump that acts once a reference cycle.

The equations are solved at three lock points, one for each reference of 195, 200 and
205 MHz. A point sits on the band its cold start ended on, or on the band nearest
32·fref at vmid where the cold start did not reach ready or was not run. Its lock
voltage and local Kvco come from that band's curve, and Icp from the up and down
currents of the `pump_dc` sweep read at that voltage. The filter, the rest of the vctrl
load, tdiv and tpump are the corner's. pm_deg is the least margin of the three, and
bw_mhz is the bandwidth nearest to either edge of the 2 to 5 MHz window. For example,
bandwidths of 2.4, 3.2 and 4.7 MHz give bw_mhz = 4.7, which is 0.3 MHz from the top,
against 0.4 MHz from the bottom. The bench prints each point as a comment line with
its band and lock voltage. A point whose band does not reach its target within
0.1 V of the window leaves both figures unprinted.

## True frequencies

The trapezoidal rule slows a tank by (ωh)²/12 at a fixed step h, which is 0.12 %
(7.8 MHz) at 3 ps and 6.4 GHz and 0.34 % at 5 ps. Every tank frequency that the model
takes from a transient is therefore corrected to a true one: the frequency of each
reading window is divided by 1 − ω²Σh³/(12Σh) over that window's own time points, so
that the steps ngspice cuts at the bank and vctrl changes count as they were run
(`measure.true_frequency`). At tt the band run reads band 16 at vmid at 6.40273 GHz
and takes 6.41051 GHz.

| Run | Step | Frequency it gives | Used as |
|---|---|---|---|
| `bands` | 3 ps | band map, gain polynomial and exponent | true, for the lock band and voltage, Kvco, the cold start's band search and the three lock points |
| `drift_cold`, `drift_hot` | 3 ps | the lock band's curve at −40 and 105 °C | true, for drift_mhz and the drift targets |
| `divider` | 5 ps | none that the model uses | the tank at the lock point is printed, read and true, as a check of the lock voltage |
| `detector` | | copies built at the divider run's ck_i period | as read, 0.34 % long. Offsets that scale with frequency would move by under 0.01° at 1.5° or less, which was not checked by a run |
| `pump_dc`, `pump_timing`, `filter` | | none | |

The behavioural runs (drift, cold start, phase step) need no correction. The model's
oscillator integrates a frequency, not a tank, and the trapezoidal rule integrates a
constant rate exactly.

A transistor run that is compared with the model, or preset from it, needs the curve
warped at its own step instead. The loop bench does this itself: `phase_step` takes
vlock, Kvco, k2, the pump, the filter and the delays from its caller, and the loop bench
gives it its own fits at 3 ps. Nothing in `phase_step` reads the model bench's band map
or gain fit, so the true curves above never reach that comparison.

## What is measured at the corner

| Figure | Run | How |
|---|---|---|
| band map at vmid | `bands`: vco, coil, bias, qdiv with its 200 fF loads and wire loads, vctrl held through 10 Ω, one transient | codes 31, 30, 28, 24, 16 and 0, one bit cleared at a time, and the other 26 codes from the sum of the branch capacitances in 1/f² |
| gain polynomial k1, k2, k3 | `bands` | cubic through five points of code 16 from 0.3 V to vdd − 0.3 V, reached by equal upward steps |
| gain exponent p | `bands` | slopes over vmid ± 0.15 V on codes 31 and 0 against code 16 |
| varactor and wire capacitance on vctrl | `bands` | charge through the holding source after the 0.15 V step onto vmid, over whole tank periods |
| up and down currents, DC current into vctrl | `pump_dc`: bias, cp and vco at the lock band, one DC sweep over the pump states and points | at 0.3 V, vmid ± 0.15 V, the lock voltage and vdd − 0.3 V |
| reference-to-pump delay, reset pulse | `pump_timing`: pfd, cp, bias, wire loads, 30 ps edges | reference edge to half the up current, and the up pulse on the second of two aligned edge pairs (the first clears what the operating point left in the pfd) |
| R, C1, C2 of lpf, pump output capacitance | `filter`: lpf alone, and cp with bias, AC at the lock voltage | R, C1 and C2 fitted to the lpf admittance from 100 kHz to 1 GHz |
| ck_i-to-div and tank-to-ck_i delays | `divider`: as `bands` with tspc_div16 and its dummies, at the lock band and voltage, 5 ps steps, run on until div has risen | each div rising edge traced back through s3, s2, s1, s0 to its ck_i edge |
| spacings against trim code | `divider` | codes 32 and 0 on all three trims at once, stepped in time, for a straight line (the trim draws take 32, 0, 63, 16 and 48 for a quadratic). Code 32 holds for 7.5 ns from the start and each other code for 3.5 ns, and each is read over the last 2.2 ns of its state |
| drift | `drift_cold`, `drift_hot`: as `bands` on the lock band at −40 and 105 °C | vmid and vmid ± 0.15 V |
| detector offsets, chop low and chop high, each selection | `detector`: qdet and latch_cmp on copies of the divider's four phases at code 32, through the qdiv bench's own `detector_offsets` and its deck | one logic-clock window for each selection and chop, with i moved 3° later halfway through for the gain |

The bank switches off within one or two nanoseconds, apart from a tail of a few MHz
that lasts a few more, but takes several to switch on, because the switch nodes then
discharge through the rppd pulls. Each code of the chain is therefore read after 3.2
to 9.0 ns. Stepping all 32 codes
through one transient therefore either waits about ten nanoseconds a code or reads codes
that are still moving, so we clear one bit at a time from code 31 and take the rest from
the capacitance sum. The varactor gates relax with a few nanoseconds' time constant after
a vctrl step, so the gain points are reached by equal steps in one direction. Each point
then lags by about the same amount, which leaves the slope alone, and only the shape of
the cubic is kept.

## Results

All figures come from `signoff sim -j 1 signoff/cooqclk.toml model --corner CORNER
--samples 0` on the schematics, one run a corner of the present bench (`--out
build/sim/model_tt`, `model_ss_hot` and `model_ff_cold`; model runs on parameters
measured from the schematics). Every frequency behind them is true.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| lock band nearest 6.4 GHz at vmid, lock voltage | 17, 0.638 V | 18, 0.514 V | 12, 0.650 V | |
| Kvco there (MHz/V) | 153.6 | 161.6 | 143.3 | |
| up and down current there (µA) | 408.6, 409.3 | 345.4, 345.4 | 485.0, 484.3 | |
| DC current into vctrl there (nA) | −4.4 | −2.6 | −4.2 | |
| R (kΩ), C1 (pF) | 11.40, 17.41 | 12.73, 19.15 | 10.18, 15.66 | |
| varactor and wire capacitance on vctrl (fF) | 178.4 | 202.4 | 180.8 | |
| C2 in all (pF) | 1.184 | 1.242 | 1.072 | |
| tdiv, tank to div (ns) | 0.861 | 1.382 | 0.969 | |
| tpump, reference to pump (ns) | 0.585 | 0.804 | 0.426 | |
| q, ib, qb after i at trim code 32 (deg) | 89.97, 179.93, 269.95 | 89.99, 179.96, 269.95 | 89.92, 179.91, 269.92 | |
| the same at trim code 0 (deg) | 81.30, 171.27, 261.30 | 79.81, 169.78, 259.81 | 84.46, 174.46, 264.43 | |
| detector offsets, chop low (deg) | +0.186 to +0.229 | +0.570 to +0.964 | −0.201 to −0.101 | |
| detector offsets, chop high (deg) | +0.197 to +0.244 | +1.006 to +1.496 | −0.248 to −0.162 | |
| lock point 195 MHz: band, vlock, Kvco | 26, 0.584 V, 140.1 MHz/V | 27, 0.557 V, 156.1 MHz/V | 23, 0.653 V, 132.9 MHz/V | |
| lock point 200 MHz: band, vlock, Kvco | 17, 0.638 V, 153.6 MHz/V | 19, 0.631 V, 163.1 MHz/V | 12, 0.650 V, 143.3 MHz/V | |
| lock point 205 MHz: band, vlock, Kvco | 8, 0.643 V, 164.5 MHz/V | 10, 0.531 V, 172.9 MHz/V | 2, 0.661 V, 155.6 MHz/V | |
| bandwidth at 195, 200, 205 MHz (MHz) | 3.055, 3.317, 3.527 | 3.141, 3.267, 3.440 | 3.140, 3.355, 3.610 | |
| phase margin at 195, 200, 205 MHz (deg) | 57.25, 56.94, 56.61 | 56.56, 56.24, 55.74 | 56.50, 56.58, 56.52 | |
| **bw_mhz** | **3.055** | **3.141** | **3.140** | 2 to 5 |
| **pm_deg** | **56.61** | **55.74** | **56.50** | at least 55 |
| **lock_us**, worst of 195, 200, 205 MHz | **6.784** | **7.255** | **6.784** | at most 20 |
| tank at the lock point in the divider run, true (GHz) | 6.4015 | 6.4039 | 6.4035 | |
| drift from −40 to 105 °C at vmid (MHz) | −3.5 | −15.1 | +8.1 | |
| drift_vctrl_min_v | 0.488 | 0.472 | 0.480 | at least 0.30 |
| drift_vctrl_max_v | 0.736 | 0.793 | 0.751 | at most vdd − 0.3 V |
| drift_in_window | 1 | 1 | 1 | |
| band run (CPU-s) | 50.2 | 44.0 | 58.7 | |
| detector run (CPU-s) | 39.2 | 42.2 | 59.9 | |
| model_cpu_s | 165.3 | 155.1 | 213.0 | |

The CPU figure counts every ngspice run and the Verilator build of the logic. The same
bench before the frequencies were made true took 203.8, 213.8 and 209.4 CPU-s
(build/sim/model_CORNER_before). The band run is now 13 ns longer, because every dwell
after a bank bit is cleared was doubled ("model: band map read before the bank had
switched off"), and the rest of the difference is the load of the shared machine.
Before the cuts described in "model: the bench spent twice its CPU target" the bench
took 408 s at tt.

Bandwidth, phase margin and cold start are met at every corner, and every drift run
stays in the pump's window. The least margin is at 205 MHz at ss_hot, 55.74°, where
band 10 has the highest Kvco of any lock point. The cold starts reach ready at 6.6 to
7.3 µs. The search may end on the other of two bands that lie almost equally far from
the target: at ss_hot it ends on band 19 at 200 MHz, where band 18 is nearest at vmid,
so the 200 MHz lock point sits on band 19 while the pump and divider runs use band 18.
At ss_hot the trim settles near the mean of the chop-low and chop-high offsets, about
1° of B lateness, as the qdiv bench finds there, and the search still ends with done.

The divider run holds the lock band at the lock voltage and reads the tank there 1.5
to 3.9 MHz above 6.4 GHz once its 5 ps warping is taken out. About 4 MHz of that is
expected, because that run reads a young tank whose varactor gates are still settling
(see the limits below).

The charge into vctrl after the step onto vmid, which gives the varactor and wire
capacitance, moved from 150.9 to 202.4 fF at ss_hot and by under 5 fF at the other
corners when the band run grew longer. It depends on how far the varactor gates have
settled, which this run does not control.

At the crossing tt with bcs passives (`signoff sim benches/crossings.toml model
--corner tt_bcs --samples 0 --out build/crossings/model_tt_bcs`) the band map puts
band 31 at 6.2863 GHz at vmid, and its curve flattens before it reaches 6.24 GHz within
0.1 V of the window. The cold start at 195 MHz ends in cal_fail on band 31, so lock_us
is not printed, and the 195 MHz lock point has no lock voltage, so bw_mhz and pm_deg
are not printed either. The 200 and 205 MHz points give 3.177 and 3.405 MHz and 56.34
and 56.36°, on bands 23 and 13. The bench before the correction
(build/crossings/model_tt_bcs_before) read band 31 at 6.2789 GHz, also ended in
cal_fail at 195 MHz, and printed bw_mhz 3.211 and pm_deg 56.03 for 200 MHz alone. This
crossing needed a lower bottom band in the bank. With the wider bank that followed
(doc/failures/vco-bank-bottom.md) the same crossing reaches ready at 195 MHz as well,
lock_us 6.76 µs, with bw_mhz 3.067 and pm_deg 56.43 over the three lock points
(build/crossings/model_tt_bcs, `make crossings`).

At the crossing ss, −40 °C and 1.14 V the cold starts reached ready by 7.87 µs, but the
phase margin read 54.77°, because tdiv had grown to 1.73 ns there ("model: ss, −40 °C,
1.14 V misses phase margin and the trim"). That run predates the true frequencies and
the three lock points. On the tree with the wider bank, `make crossings` reads 54.26°
there at the 205 MHz lock point (55.13° at 195 MHz and 54.68° at 200 MHz), with tdiv
1.645 ns and a Kvco of 181.8 MHz/V on band 9, and every cold start reaches ready by
7.38 µs (build/crossings/model_ss_cold). That miss is listed in signoff/pending.

The table above was run before the wider bank joined the tree. On the merged tree the
clean-clone CI run of e68d513 gives bw_mhz 3.166, 3.023 and 3.216 MHz, pm_deg 56.63,
55.32 and 56.36° and lock_us 6.95, 7.25 and 7.13 µs at tt, ss_hot and ff_cold (README,
Results). The least margin is again at 205 MHz at ss_hot, on band 8 with 174.3 MHz/V.

## Temperature drift with the band held

The drift runs lock the behavioural loop at −40 °C and warm it to 105 °C over 2 µs with
the band held. The oscillator moves between the two curves of the lock band that
`drift_cold` and `drift_hot` measure on transistors at the corner, and the pump, filter,
divider delay and vctrl load are the corner's own. The reference sits at either edge
of that band's capture range: half the step to the neighbouring band plus one count
(6.25 MHz) above or below the band at vmid. The bench prints the lowest and highest
vctrl of the two runs and drift_in_window, which is 1 only when both stay in the pump's
window (0.3 V to vdd − 0.3 V) and locked at both temperatures.

The band falls by 3.5 MHz at tt and 15.0 MHz at ss_hot as it warms, so vctrl rises, and
at ff_cold it rises by 8.2 MHz, so vctrl falls. The highest vctrl is 0.793 V at ss_hot
against 0.84 V, and every run stays locked and inside the window (second review, case
4). The reach left at the upper edge, about 6 MHz at ss_hot, is wider than the vco
bench's drift_margin there (0.56 MHz), because the model takes the step and reach of
the lock band itself, while drift_margin takes the widest step and the least reach over
all bands.

The oscillator's band and gain follow `pwl(time, ...)` sources from the −40 °C curve to
the 105 °C curve. Both repeat their last value well past the stop, because ngspice's
pwl function otherwise carries on along its last segment, and the hold after the ramp
then warmed the part by another 72 °C ("model: the drift run kept warming after its ramp").

## Cold start over the reference range

`make band-sweep` runs the blocks at tt and then the cold start at 195 to 205 MHz in
0.25 MHz steps, one start after the other. It prints the number of starts that never
reach ready, the worst |vctrl − vmid| at ready, and the worst time to ready. The figures
below come from `python3 -m cooqclk.modelruns band-sweep build/band_sweep`, which is the
same target without its netlist step (log in build/band_sweep.log, 41 starts, 412 CPU-s
in all, 262 s of it in the starts), with true frequencies and the doubled band dwells.

| Figure (tt, model run) | Value |
|---|---|
| starts, failed | 41, 0 |
| worst \|vctrl − vmid\| at ready | 0.060 V (199.5 MHz, band 18, vctrl 0.660 V) |
| vctrl at ready over the sweep | 0.553 to 0.660 V |
| worst time to ready | 7.123 µs (195.25 MHz) |

Every start but one ends on the band nearest its target at vmid. At 202.25 MHz the
search ends on band 13, 9.3 MHz from the target, where band 12 is 7.5 MHz from it, and
vctrl sits at 0.659 V. vctrl climbs by about 50 mV for each 0.25 MHz step on one band
and falls back when the search moves to the next band.

## Trim over mismatch

`make trim-draws` runs the blocks at tt with the divider's trim states at codes 32, 0,
63, 16 and 48, fits a quadratic to each phase, and drives the logic's own trim
(`rtl/qtrim.sv` through Verilator, `benches/qtrim_search.cpp`) on 1000 draws of those
curves. Each draw moves the four edges by independent Gaussian delays. Their spread,
1.97° an edge, is fitted to the offsets at code 32 of the qdiv bench's ten mismatch
samples at tt. The draws are repeated with each of the six detector offsets drawn
evenly within ±0.3°, the plan's budget. The time to ready of a draw is the later of the
model's own ready at 200 MHz and the end of its trim, which starts with tracking.

| Figure (tt, 1000 draws, divider with the self-biased output stage) | Ideal detector | Detector offsets within ±0.3° |
|---|---|---|
| trim_fail | 13 | 20 |
| quadrature error after trim, mean | 0.23° | 0.34° |
| worst of the draws without trim_fail | 0.55° | 0.91° |
| time to ready, worst, draws without trim_fail | 9.82 µs | 9.34 µs |

The draws with trim_fail carry an offset on one phase beyond the trim's reach (−8.7 to
+7.8° from code 32 at tt, 0.262° a code), and the logic reports them as it should. With
the earlier output stage the same run gave 23 and 28 (reach −8.2 to +6.9°). A bank 2.4
times larger gave none, but the divider's phases then no longer drive tspc_div16 at ss,
−40 °C and 1.14 V ("Trim cannot reach the worst mismatch draws"). The trim itself converges: no
draw that passes is worse than 0.55° with an ideal detector, within the plan's 0.6°
budget, and with the detector offsets the worst is 0.91°, inside the 2° limit.

The draws use seed 1. They were run before the frequencies were made true and have
not been repeated. Their curves come from the divider run, which reads no frequency
for the model, but the lock voltage it is held at has moved since.

## Phase step

`phase_step(folder, params, cycles, start_error)` runs the same oscillator, detector,
pump and filter from a start with the given phase error and vctrl at its lock voltage
(or at `vstart` when params give it, with the reference placed from the oscillator's
frequency there), with a plain R and C from params, and returns the phase error at each reference edge
(cycles + 1 values, the first being the start). The loop bench compares it with its
transistor run for agreement_pct. With the plan's values it stays within 10 ps of the
discrete model of `cooqclk/model.py` over 40 cycles after a 100 ps step
(`tests/test_modelbench.py`).

## Fault

`tests/faults/lpf_resistor_half_length.patch` draws the filter resistor at half its
length. The model bench measures R from the lpf cell, so the zero moves up and the phase
margin falls below 55°, which fails the phase_margin row.

## Limits of the model

- The band map is exact at the six measured codes and follows the capacitance sum at
  the others. It has not been checked against a code-by-code measurement, but the one
  direct reading we have disagrees by half a band step: at ss_hot the drift_hot run
  reads band 18 at 6.4067 GHz at vmid, where the map gives 6.4183 GHz at the same
  temperature (build/sim/model_ss_hot_base, both read at 3 ps before the correction).
- The divider run reads its tank from 5.3 to 7.5 ns after the start. A hand run at tt
  held band 16 from the start without the divider (build/scratch/band16, the bench's
  oscillator deck, schematics) and read 6.40877 GHz at 0.5572 V there, as the divider
  run did, but 6.40496 GHz over 20 to 24 ns, once the varactor gates had settled. The
  divider's loads play no part, and its tank reads about 4 MHz high for its age.
- With the doubled dwells the band map reads band 16 at 6.41051 GHz true at tt, against
  6.41182 GHz for band 16 held from the start and read at a similar age. Tripled dwells
  gave 6.41087 GHz.
- The correction of the warping was checked on an ideal tank at 3 and 1.5 ps, not on
  the oscillator at a quarter of the step.
- The tank-to-ck_i delay is read as the shortest delay from a tank edge to a ck_i edge.
  If the true delay is a tank period longer, td is 0.16 ns short, which is about 0.2° of
  margin at 3.3 MHz.
- The detector offsets come from ideal copies of the divider's phases with their duty
  cycle and rise time, not from the phases themselves, and they leave out the
  comparator's own offset. The trim draws take them from an even spread of ±0.3°.
- In CI the trim curves are straight lines through codes 32 and 0, which is all the
  cold start's search reads. The trim draws fit a quadratic through five codes.
- The phases are read after 7.5 ns from the tank's start. They have settled to within
  0.04 to 0.10° between the two halves of the reading window at the corners
  (trim_settle_deg), and to within 0.28° at ss, −40 °C and 1.14 V.
- The cold start runs at reltol 1e-2 and the drift runs at 1e-3 (see
  "model: the bench spent twice its CPU target"). Both read times and voltages, not picoseconds of
  phase, and `phase_step` keeps its own tighter settings.
- The pump current is read at DC, and the temperature of the drift runs moves only the
  oscillator, not the filter or the pump.

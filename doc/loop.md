# Closed-loop bench

The loop bench closes the PLL at one corner on transistors and checks that it holds
lock. It is one script with the model bench: `python3 benches/pll.py loop` runs the
loop and `python3 benches/pll.py model` runs the model (`cooqclk/modelbench.py`). The
loop's equations and measurements are in `cooqclk/loopbench.py` and `cooqclk/blocks.py`.
Each mode measures only what its own runs use.

## How a run goes

Every step below runs at the corner that signoff gives, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. Runs that do not wait for each other go two at a time.

1. **Band.** Short fits on the top itself (`spice/cooqclk.sp` with tspc_div16, the
   dummies and the wire loads), with vctrl held at vmid through 10 ohm and the pump
   off, read the tank frequency from 2 to 3 ns. We start at band 16 and jump by the
   band spacing seen so far until two neighbouring bands bracket 6.4 GHz, then keep
   the nearer. This stands in for the logic's search and finds the same band.
   Every top run starts the tank with ±50 mV on outp and outn around the tank's mean
   level while it oscillates. Each fit measures that level, and the next run takes
   it. The first fit starts from 0.455 vdd and is repeated if it lands more than 5 mV
   away (see Start-up below). Every fit is its own transient. A stepped run that
   moves vctrl with the tank running reads the tank 200 ppm off, because the step
   drags the varactor gates and vvar with it (doc/failures/loop-stepped-fits.md).
2. **Lock voltage.** Fits at vmid and vmid ± 0.1 V on that band give a quadratic,
   its root at 6.4 GHz, the local Kvco and the curvature.
3. **Loads on vctrl.** A load fit at the lock voltage holds vctrl, then ramps it by
   30 mV and back. Its operating point gives the DC current into vctrl, and the
   difference of the two ramps' currents, as means over whole tank periods, gives the
   capacitance. The charge its source takes while the tank starts gives the start-up
   step (see Start-up below). The same waveform on the pump side alone (bias, pfd, cp, lpf
   and their wires, pump off) gives that side's share, and the difference is the
   oscillator's. The load fit's own frequency moves the lock voltage by one more
   Newton step, and its stage edges give the divider delay, stage by stage (tank to
   the divider latch to ck_i, then ck_i through the clock gate and the four TSPC
   stages to div). Three shorter runs go one after another beside it. The pump side
   gives the up and down currents, read once each has turned on past its switch's
   spike, and the reference-to-pump delay to half the up current. A step on the filter
   alone gives R and C1. The cp alone then takes the load fit's ramps and a 20 mV step
   held for 30 ns. Its dummy
   buffer reads vctrl through a 5 kohm and 0.2 pF sense filter, with the buffer's
   input pair behind the same resistor, and that load settles in 2 to 3 ns, so the
   ramps see little of it. The step's charge over its height, less what the ramps
   read, is the part they miss (412 fF at ff_cold), and the model's C2 gets it.
4. **Start.** The top starts from the operating point with the filter's C1 node and the
   pump's sense node at the preset and vctrl below it by the start-up step (see
   Start-up below), the pump off. In the CI run the bench's sources hold the codes and
   enable the pump after two reference cycles, or three when the load fit's first
   divider edge comes later than 9 ns, so that the pfd is idle at the enable. The top
   starts exactly as in the load fit, so the load fit's last divider edge, carried on
   at the reference period, places the reference: cycle 0, the first reference edge
   after the enable, leads the divider by 100 ps. The transistor run's own quiet cycles then give quiet_error_pct,
   the divider period against the reference's, which must be within 0.02 %. Two quiet
   cycles hold only one or two divider periods, so the bench reads the tank from 3 ns
   to one reference period before cycle 0 and counts 32 of its periods as one of the
   divider's. ck_i would not do, because the divider's delay from the tank still
   shrinks by about 1 ps a period until 7 ns. Under the logic (below), the warm start
   keeps its four quiet cycles, a separate quiet run checks the preset first, the
   preset moves by the error over Kvco when it is out, and the transistor run checks
   again.
5. **Two runs at once, from the same start.**
   - The transistor run is the top on transistors for 12 reference cycles from cycle
     0. It gives count_errors (oscillator periods in each divider period after the
     first three), correction_ratio (error at cycle 10 over the error at cycle 0),
     phase_order_errors and power_mw (supply power from cycle 0 on, with the 200 fF
     spine loads).
   - The settling run is the transistor bias, pfd, cp and lpf around `spice/osc_fit.sp`,
     an oscillator and divide-by-32 that carries this corner's lock voltage, Kvco,
     curvature, the oscillator's share of the vctrl capacitance and DC current, and the
     divider delay up to s3. The divider's own output buffer (sg13g2_buf_2) and its
     wire loads then drive div, because the pfd's inputs are skewed for that edge. It
     has no 6.4 GHz wave, and its 20 ps maximum step, which the pfd's switching needs,
     sets its cost. It runs 150 cycles after four quiet ones and gives held_cycles.
     It has no early stop. The plan asks for at least 150 cycles, and held_cycles
     counts the held cycles at the end of the run, so it is not known before the
     last one.
6. **Model.** `modelbench.phase_step` runs the model from the same start with the
   corner's figures, and agreement_pct is the largest difference from the transistor
   run, cycle by cycle, over the starting error. The same start includes the tank's
   frequency. The model starts at the preset, but its oscillator reaches 6.4 GHz where
   the transistor run's quiet cycles put the tank, the preset plus the quiet error
   times 6.4 GHz over Kvco. The fits read the tank from 2 to 3 ns with vctrl held, and
   in the transistor run it is off that by -0.005 to +0.013 % at the preset.

Every run logs its phase error cycle by cycle (`transistor_errors.txt`,
`settling_errors.txt`, `model_errors.txt` in the run folder), and the bench prints
fit_cpu_s (fits, pump side, filter and sense), transistor_cpu_s, settling_cpu_s (with
its own quiet run) and loop_cpu_s (every run), and quiet_cpu_s where a quiet run is made.
Its last line gives the wall time to prepare, for the two runs and for the model.

## Start-up

The top's slowest node is vvar. Its rsil and rhigh divider, its 1 pF decoupling and
the two varactor gates it biases through their coupling capacitors settle with a time
constant of about 10 ns. Anything that moves the gates' mean level at the start pulls
vvar with it, and the tank's frequency then drifts for 30 ns or more, by Kvco times
vvar's offset (the varactors see the gate-to-vctrl voltage). The kick on the tank is
the main culprit. An offset that starts the tank 0.11 V above its running level
(0.55 vdd against 0.455 vdd at tt) pulled vvar 31 mV down and the frequency drifted
by about 5 MHz after the fit had read it (doc/failures/loop-agreement-after-merge.md).
Centred on the measured level, the same start drifts by about 0.6 MHz from 3 to 18 ns.

The varactors' mean charge also changes while the swing grows. With vctrl held, as in
the fits, the source takes this charge, but on the free vctrl of the transistor run
it lifts vctrl by the charge over its capacitance within the first nanosecond, and
the filter then shares it out over R times the series C, about 15 ns. The load fit
integrates the current from its source, less the steady current, over the hold
(11.2 fC at tt, a 17.4 mV step on 643.9 fF). The transistor run starts vctrl that far
below the preset, so vctrl sits at the preset once the tank runs. The pump's sense node
must start at the preset as well. Left to the operating point, it sat at vctrl's start
and took part of the step back over the next few nanoseconds, and vctrl stayed 3 to
7 mV low through the quiet cycles at ff_cold.

Even centred, the tank of the transistor run is not quite the fits' tank. At ff_cold it
runs 0.65 MHz below the fitted curve from 2 ns on, with vctrl free, and drifts a further
0.4 MHz by 10 ns. The model therefore takes the tank's frequency from the quiet cycles
(step 6).

## The whole top and the logic

The top (`cooqclk` in `spice/cooqclk.sp`) has the logic clock lclk (one tspc_div2 on
ref) and qdet and latch_cmp on the four phases, with the ports lclk, sel0, sel1, chop
and cmp. Its core, `cooqclk_core`, is everything but the detector.

`python3 benches/pll.py whole CORNER` runs the bench on the whole top with the logic
(`rtl/ctrl.sv` through d_cosim, built by `cosim.build_logic` into the run folder) in
its warm start: warm high, reset released before the first reference edge. The logic
takes the stored codes at the first rising edge of lclk and enables the pump two lclk
edges later, so cycle 0 falls five or six reference edges after the first, depending
on which edge lclk first rises on. Its outputs reach the top through dac_bridges
(50 ps edges, 1 kohm) 100 ps after its clock, and its inputs are read at vdd/2 with
1 ps delays. The stage taps s0 to s3 are held low at its inputs, since the logic reads
them only for the fine count. `make lock` (40 cycles at tt) and `make long-run` (150
cycles at ss_hot, against the model) run the same way.

`make lock` ran once on commit 39e61a1 (build/lock, schematic, whole top with qdet,
latch_cmp and the logic through d_cosim), before the pfd's own flip-flops, the divider's
new output stage and the loop bench's sense run. The logic enabled the pump at 22.6 ns
and cycle 0 fell at 27.1 ns. From the 100 ps start the error crosses zero near cycle 16,
undershoots to -22.4 ps at cycle 28 and is back at -17.3 ps by cycle 40, while the model
from the same start reaches -22.8 ps at cycle 33 (agreement_pct 10.28, correction_ratio
0.310, quiet error -0.0039 %, no count or phase order error, 23.7 mW with the detector
and comparator). The transistor run took 3754 CPU-s for its 227 ns, about 16.5 CPU-s a
simulated nanosecond, and the whole target 4810 CPU-s. `doc/plots/lock.png` is drawn from
this run.

The CI run (`python3 benches/pll.py loop`) takes the core instead, with the detector's
input loads as capacitors (3 fF on each phase, 5 fF on lclk), and bench sources for the
codes and the pump enable. Both the detector and the logic cost more time than the
bench has. These hand runs of 8 ns of quiet cycles at tt, two at a time, show it:

| Top | Codes and enable | CPU | Time points |
|---|---|---|---|
| core | bench sources | 74 s | 2703 |
| core | logic through d_cosim | 96 s | 3376 |
| whole, with qdet and latch_cmp | logic through d_cosim | 136 s | 3376 |

The logic's bridges, with the stage taps connected, add a quarter more time points,
and the detector's 179 devices, switching at 3.2 GHz, add 40 % to the cost of each. On the core
with the logic the CI run timed out at 20 minutes (build/sim/tt4); on the core with
bench sources and a separate quiet run it took 18.7 minutes (build/sim/tt5), so the CI
run now places the reference from the load fit instead.

The logic's outputs are low in d_cosim's operating point and take their reset values
100 ps after time zero. The deck holds the stored codes on those pins with `.ic` for
the operating point, but they still dip for about 135 ps. With the logic the quiet
error at tt was -0.0203 % at 0.6266 V (build/sim/tt4), and with bench sources it was
+0.0016 % at the same preset (build/sim/tt5), so the dip costs about 0.02 % of
frequency for a while after the start. The quiet runs and the transistor runs under
the logic share the same dip, so they still agree with each other.

## Results

Every column comes from `signoff sim signoff/cooqclk.toml loop --corner CORNER
--samples 0 --out build/sim/NAME` on the schematic netlists, one corner at a time, with
the folders named below. The transistor run is the core with bench sources, the
settling run the transistor pump with osc_fit, and the model `modelbench.phase_step`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock voltage | 16, 0.5800 V | 18, 0.5654 V | 11, 0.6215 V |
| Kvco, curvature at lock | 159.5 MHz/V, -9.5 MHz/V² | 171.0 MHz/V, -36.9 MHz/V² | 149.8 MHz/V, 7.2 MHz/V² |
| fit runs | 5 | 8 | 7 |
| tank level, start-up step on vctrl | 0.5464 V, 17.42 mV | 0.5338 V, 15.79 mV | 0.5708 V, 20.31 mV |
| vctrl load on the top: capacitance, DC current in | 643.8 fF, -8.5 nA | 673.4 fF, -7.6 nA | 608.7 fF, -8.9 nA |
| pump load behind the sense filter | 461.2 fF | 518.7 fF | 412.2 fF |
| osc_fit: cvctrl, ileak, tdiv | 134.0 fF, -3.2 nA, 1284.3 ps | 120.4 fF, -3.3 nA, 1804.6 ps | 141.1 fF, -3.4 nA, 934.1 ps |
| pump up, dn, ref to pump | 421.2, 403.4 µA, 586 ps | 362.5, 343.0 µA, 803 ps | 492.6, 476.1 µA, 429 ps |
| R, C1 | 11.40 kΩ, 17.49 pF | 12.72 kΩ, 19.24 pF | 10.17 kΩ, 15.74 pF |
| model: C2, lock voltage | 1105.0 fF, 0.5814 V | 1192.1 fF, 0.5634 V | 1020.9 fF, 0.6271 V |
| quiet cycles | 2 | 2 | 2 |
| quiet_error_pct (within ±0.02) | 0.0034 | -0.0051 | 0.0131 |
| error at cycle 0, cycle 10 (transistor run) | 101.0, 45.9 ps | 99.0, 42.6 ps | 101.2, 46.0 ps |
| cycle 10: settling run, model | 38.5, 28.7 ps | 43.9, 26.6 ps | 36.8, 29.8 ps |
| correction_ratio (≤ 0.8) | 0.4546 | 0.4303 | 0.4549 |
| count_errors, phase_order_errors (0) | 0, 0 | 0, 0 | 0, 0 |
| power_mw (≤ 36) | 21.989 | 17.081 | 26.461 |
| held_cycles (≥ 10), settling run's last error | 123, 5.8 ps | 121, 9.7 ps | 121, 6.8 ps |
| agreement_pct (≤ 20) | 18.62 | 19.46 | 16.71 |
| CPU: fits, transistor run, settling run | 155.9, 382.5, 204.5 s | 211.8, 368.0, 174.8 s | 237.6, 417.0, 211.7 s |
| loop_cpu_s | 743.0 | 754.6 | 866.3 |
| wall: prepare, two runs, model, in all | 126, 383, 2, 510 s | 177, 368, 2, 548 s | 205, 417, 2, 624 s |
| run folder | build/sim/loop_tt | build/sim/loop_ss_hot | build/sim/loop_ff_cold |

These runs were made before the wider oscillator bank joined the tree. On the merged
tree the clean-clone CI run of e68d513 gives held_cycles 124, 122 and 121,
correction_ratio 0.431, 0.414 and 0.452, power 22.0 mW at tt and agreement_pct 16.79,
18.88 and 16.63 % at tt, ss_hot and ff_cold, with no count or phase-order error. Its loop
runs took 726 to 795 CPU-s and 9.0 to 10.4 minutes of wall time a corner.

agreement_pct is met at every corner. In the clean-clone CI run of 39e61a1 it read
19.29, 12.25 and 22.22 %, because the model lacked the pump's load behind its sense
filter, the transistor run's vctrl sagged below the preset while the sense node charged,
and the model started at the fits' frequency, not the tank's
(doc/failures/loop-agreement-ff-cold.md). The transistor run still corrects more slowly
than the model. Its tank falls a further 0.6 to 0.9 MHz below the fitted curve while
vctrl rises in the first cycles, and the pump moves less charge while its dummy node
lags vctrl. The model has neither.

Every figure at tt is the one that the bench gave before the load fit shared its
slot with the pump side, filter step and sense run (build/sim/loop_tt_before), and the
runs have the same time points. The same holds at ss_hot and ff_cold
(build/sim/loop_ss_hot_before and build/sim/loop_ff_cold_before), and a later tt run of
the bench as committed (build/sim/loop_tt_final) gave every figure again.

held_cycles is met at ss_hot since the settling run drives div through the divider's
buf_2 and wire. With osc_fit's 30 ps edge directly on div, the pfd's input skew, which
is there for the buf_2's slower edge, read as a static error of about +24 ps at ss_hot
(doc/failures/loop-held-ss-hot.md).

The DC current on vctrl now comes from the load fit's operating point and is a few
nanoamps at every corner. The current in the hold, which this bench used to read, is the
varactors' start-up current and changes sign with the kick. The pump bench met the same
effect in its leak reading and now reads the settled current
(doc/failures/pump-leak-settling.md).

## CPU

The transistor run sets the bench's wall time. It is 12 reference cycles after two
quiet ones at the top's 3 ps step, 24 488 time points at tt, and the settling run
finishes beside it. Almost all of the top's cost is its device models: of a 17.4 s
analysis of one fit, 15.5 s went to matrix load and 1.3 s to factor and solve, and
`option sparse` ran as fast as the default solver, so no solver option helps.

Before the two runs, the bench prepares in series. The search takes one 3 ns fit at a
time, and the curve's two side fits run side by side (about 20 CPU-s each). The load
fit of 11.6 ns then runs beside the pump side, the filter step and the sense run, which
follow one another in the other slot, and last comes the settling run's quiet run. We
tried to fold the fits into one stepped run, but a vctrl step drags the varactor gates
and vvar, and the tank then reads 200 ppm off for longer than a lone fit lasts
(doc/failures/loop-stepped-fits.md). `python3 benches/pll.py steps tt` shows it.

At the three corners the fits, with the pump side, filter step and sense run, took 156
to 238 CPU-s, the transistor run 368 to 417 and the settling run 175 to 212 (Results
above). A corner took 8.5 to 10.4 minutes of wall time, 126 to 205 s of it to prepare
and 368 to 417 s for the two runs, and the model took 2 s.

The CPU figures move by up to a third with the machine's load, with the same time
points. The bench before the load fit shared its slot took 976.2 CPU-s and 685 s at tt
(build/sim/loop_tt_before) in a busier hour than the 743.0 CPU-s and 510 s of
build/sim/loop_tt. Even on this shared machine, with other benches running, no corner
took more than 11.4 minutes, within the 15 minutes that CI allows a bench run
(doc/failures/loop-ci-budget-fix.md).

The settling run's cost is set by its 20 ps maximum step, which gives about 40 000 time
points. Hand runs of the settling deck of build/chk/loop_tt (160 cycles,
build/diag/settle, not committed) show what the step buys:

| Maximum step | Time points | CPU | Largest difference from 20 ps | Last error, held cycles |
|---|---|---|---|---|
| 20 ps (the bench) | 43 487 | 367 s with its quiet run | | 13.6 ps, 133 |
| 40 ps | 24 160 | 210 s | 10.4 ps, cycles 10 to 40 | 14.4 ps and still rising 0.3 ps a cycle, 135 |
| 200 ps | 11 183 | 153 s | 11.2 ps | 20.6 ps, 137 |

Left to its own error control the deck places the pfd's and pump's switching too
loosely, so we kept 20 ps and cut the run from 160 cycles to 150, the least a settling
run may have. ngspice's KLU solver was no faster than its default one (43.4 s for both on
100 ns of the same deck).

## The long run at ss_hot

`make long-run` runs 150 cycles on the whole top at ss_hot, detector and logic
included, and compares them cycle by cycle with `modelbench.phase_step` from the same
start. It ran once on commit 39e61a1 (build/long_ss_hot, schematic), before the pfd's
own flip-flops, the divider's new output stage and the loop bench's sense run. The fits
put the lock at 0.5654 V on band 18. The logic enabled the pump at 24.8 ns, and cycle 0
fell at 29.2 ns with 109.6 ps of error.

| Cycle | 0 | 10 | 20 | 28 | 40 | 60 | 100 | 150 |
|---|---|---|---|---|---|---|---|---|
| Transistor run (ps) | 109.6 | 33.3 | -16.9 | -22.7 | -15.8 | -7.3 | -1.6 | +0.7 |
| Model from the same start (ps) | 110.7 | 24.9 | -15.9 | -23.1 | -22.7 | -17.2 | -12.1 | -9.3 |

Both undershoot to about -23 ps near cycle 28, as the 57 deg of phase margin predicts.
The transistors then return faster than the model and end at +0.6 ps over the last ten
cycles, against -9.5 ps for the model. The largest difference is 10.5 ps at cycle 97,
so agreement_pct reads 9.58 over the whole 150 cycles, within the 20 % of the CI rows.
The model's slower tail means its filter zero or its pump current near lock is a little
off, but we have not traced which. The static error of the transistors, +0.6 ps, agrees
with the pump bench's static offset at ss_hot (3.2 ps on the same commit) and with the settling
run's -0.4 ps. No count or phase order error occurred, the correction ratio was 0.304
and the top took 18.4 mW with the detector and comparator running.

The transistor run took 9606 CPU-s, about 12.3 CPU-s a simulated nanosecond, and the
whole target 10294 CPU-s, one core for 2 h 52 min. The last long run before this, on
the top before the detector and the logic, settled at -48.5 ps, which the pfd's
matched input buffers and the pump's mirrors have since mended.

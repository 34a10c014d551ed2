# Quadrature divider bench

The qdiv bench (`benches/qdiv.py`, bench `qdiv` in `signoff/cooqclk.toml`) measures the
divide-by-2, its phase buffers and its trim loads at one corner and one mismatch sample.
It gives the quadrature error before and after trim, the duty cycle of the four phases
from 6.24 to 6.56 GHz, and the divider's power. A transistor search of the trim at
6.4 GHz would take hours, so the bench splits it. The trim curves are measured on
transistors, the logic's own search (`rtl/qtrim.sv`, through Verilator) runs on those
curves, and one last transistor run checks the codes that it settles on.

## Phase buffers and trim

Each phase buffer is a chain of four inverters. The first takes its latch output through
a 106 fF coupling cap and is self-biased through 11.6 kOhm, the second and third follow
it directly, and the third drives the output stage through a second coupling cap of
about 0.42 pF (cap_cmim, 16 x 16 um). The output stage is self-biased from its own
output through about 3 kOhm, so the mean of each phase sits at that stage's trip point.
A waveform with straight edges has a mean of vdd times its duty cycle at vdd/2, so the
duty cycle stays near 50 % both where the stage switches rail to rail into its slow
rising edge (ss_hot) and where it only swings around its trip point (ss, -40 C, 1.14 V).
A P/N of 1.9 (60.8 um PMOS, 32 um NMOS) puts that trip point close to vdd/2 at every
corner. The earlier buffer, with the second coupling in front of the third stage and
the output stage DC-coupled to it, is described in doc/failures/qdiv-duty-ss-hot-mismatch.md.

The trim bank on q, ib and qb is six binary-weighted cap_cmim loads (1.14 x 2.5 um
unit, about 4 fF; bits 4 and 5 are two and four 1.14 x 20 um plates, the longest that
the kit's layout generator draws) switched to ground by NMOS on the output node, and
phase i carries the code-32 load for good. Its reach is short of the phases' mismatch spread
(doc/failures/trim-reach-mismatch.md). A bank 2.4 times as large reached far enough at
tt and ff_cold, but at ss, -40 C and 1.14 V it left the phases too small a swing for
tspc_div16 to count on, so the bank kept its former size.

## How a run goes

1. **Tank.** The vco with its coil, tank wires and bias cell runs for 3 ns with the
   divider and its loads on the tank (band 16, vctrl at vdd/2). From the last
   nanosecond we take the tank's common mode, the amplitude of its fundamental on each
   side and the divider's input admittance at that frequency (current through a 0 V
   probe in each clock lead).
2. **Driven tank.** Every other deck drives the divider from a replica of that tank: the
   coil of `spice/coil.sp` across clkp and clkn, a capacitor on each node that tunes it
   to the wanted frequency with the divider's own capacitance included, 1 kOhm from
   each node to the common mode, and a sine current into each node that puts the
   measured amplitude there. The divider sees the tank's real impedance at the
   fundamental and the tank capacitance at the harmonics, and we can set the frequency
   exactly. At tt the replica at the oscillator's own 6.398 GHz read duty cycles within
   0.03 % and power within 0.06 mW of a 12 ns run with the oscillator itself.
3. **Curves.** One transient at 6.4 GHz holds code 32 for 12 ns, then steps q, ib and qb
   together to 0, 16, 31, 48 and 63, each for 1.2 ns of settling and six output cycles
   of measurement. Each code loads only its own phase, so one sweep gives the angle of
   q, ib and qb after i against its own code. The code-32 part is also the untrimmed
   run at 6.4 GHz.
4. **Untrimmed runs** at 6.24 and 6.56 GHz (the lowest lock frequency and 205 MHz x 32).
5. **Detector offsets.** qdet and latch_cmp run on copies of the divider's phases at
   exact quadrature, each with the duty cycle and rise time that the code-32 part of the
   curves shows, through 10 ohm. Six windows of the 100 MHz logic clock run sel 1, 2
   and 3 with chop low and high, and the copies stand still between them. Halfway
   through each window phase i moves 3 deg later, which gives the charge per degree of
   each capacitor whose stack ends or starts on i. The offset of each selection and chop is minus
   its reading over the gain, and the two chops stay apart. The comparator's own offset
   is not in these figures. The run prints detector_cpu_s.
6. **Search.** A small C++ harness (`benches/qtrim_search.cpp`) is built with Verilator
   into the run folder and clocks qtrim from reset and start. Verilator writes the model,
   and the bench compiles it with Verilator's runtime and the harness as one C++ file,
   which takes about 6 CPU-s against 15 s through Verilator's own makefile. Each
   window's answer comes from the curves (linear between measured codes): B's lateness
   is half of A->B less B->C, the decision is late when that exceeds the offset of the
   present selection and chop, and cmp = late XOR chop. The answer reaches cmp two edges after its window
   closes, and a window in which sel, chop or a code changed answers wrongly, so a logic
   that used one would show it.
7. **Trimmed run** at 6.4 GHz with the final codes.

Every figure is read from the first window after which two 8-cycle windows, a buffer
time constant (1.2 ns) apart, agree within 0.1 % of duty and 0.1 deg of spacing
(`measure.settled_start`). The untrimmed and trimmed runs last 12 ns. A run that finds
no settled window in that time is run again for 16 ns and says so in its log. Every
corner and sample in CI settles within 5.3 ns, but at ss, -40 C and 1.14 V the phases
settle only after about 9 ns at 6.56 GHz, and the two windows and their gap take another
6.1 ns. A run fails when the phases never settle, when the tank and any phase do not
divide by exactly 2, or when ngspice fails.

## Figures

| Figure | Meaning |
|---|---|
| quad_untrimmed_deg | largest deviation of the four spacings from 90 deg, code 32, worst of 6.24, 6.4 and 6.56 GHz |
| quad_trimmed_deg | the same at 6.4 GHz with the search's codes |
| duty_min_pct, duty_max_pct | lowest and highest duty cycle of any phase, untrimmed, over the three frequencies |
| duty_error_pct | largest distance of any phase's duty cycle from 50 % |
| divide_ratio | tank frequency over phase frequency, the one furthest from 2 |
| trim_done, trim_fail | qtrim's done and fail when the search stopped |
| curve_codes | codes measured on the curves (32 included) |
| curve_settle_deg | largest change of an angle between the two halves of a code's window |
| curve_error_deg | largest difference between the spacings the curves predict at the final codes and the trimmed run |
| tank_cm_v, tank_amplitude_v | oscillator common mode and fundamental amplitude a side |
| qdiv_power_mw | divider and buffer supply at 6.4 GHz, untrimmed, loads on their own supply |
| qdiv_cpu_s | CPU time of every simulation and of the Verilator build |

## Mismatch

A command bench gets its sample from the seed in `$SIGNOFF_HEADER`, and the kit draws the
mismatch of each device in the order the instances appear. The divider is therefore the
first instance of every deck, so the tank run, the curves and the trimmed run all see
the same divider. A deck with an extra vco instance after the divider gave the same
phase waveforms within 1.5 mV, and a deck with the bias cell moved ahead of it did not
(0.9 V apart), at seed 10003 at tt.

## Loads

The divider runs as its extraction (doc/layout.md), which carries its own wires up to
its pins. The phases carry the 200 fF spine and the clock squarer of tspc_div16 each (`tspc_clock_squarer`, the input of both tspc_div16 and `tspc_dummy`).
The sampler and clock gate behind the squarer reach the phase only through the squarer's
Miller capacitance, but they took more than half of the CPU time of every deck, so the
bench leaves them off. Without them, a tt run of the previous cell read the duty cycles
within 0.002 %, the untrimmed and trimmed errors within 0.002 deg and the curves within
0.01 deg of the run with them, in 69 CPU-s against 165 s. The ripple chain behind the
gate and the detector's input inverters (about 4 fF a phase, 2 % of the spine) are left
off for the same reason. vbn is unused inside the divider, so the driven decks ground it and leave
the bias cell out. The tank run keeps the bias cell, which the oscillator needs. The
loads and the bias cell have their own supply.

## Whole search on transistors

`make trim-search` runs the split search at tt, then the whole search on transistors: the
divider on the same driven tank, qdet and latch_cmp on the four phases clocked by a
100 MHz logic clock, and qtrim through d_cosim (`benches/qtrim_cosim.v`), for 8 us. It
prints both sets of codes and their largest difference. It has not been run whole. Its
first 40 ns (reset, start and the first decision windows, with the present loads) took
238 CPU-s, about 6 CPU-s a simulated nanosecond, so 8 us would take about 13 CPU-hours
on one core (build/trim_search_short, tt).

## Span at the slow cold crossing

`python3 benches/qdiv.py span` (bench qdiv_span) checks that the drawn divider still clocks
tspc_div16 over the whole tracking range. It follows the band search of
rtl/band_search.sv with a 205 MHz reference. Every trial code falls as the reference
rises, so that reference gives the fastest bands of the range. The tank deck runs once for
each band that the search measures, and the band's count is floor(32 f / f_ref), with f
the true frequency of the run (the trapezoidal warping of its own steps taken out). The
fastest band measured gives f_top_ghz.

The divider then runs on the driven tank at 6.24 GHz, at f_top and halfway between, each
time with the tank figures of the measured band nearest in frequency and the trims at
code 32. It carries the loads of cooqclk_core: tspc_div16 on ck_i with cnt_en held high
through 1 kOhm, tspc_dummy on the other phases, the 200 fF spine and wires_div. A run
lasts 64 ck_i cycles. Its figures come from the settled window to the end of the run when
that holds at least 36 cycles, and otherwise from the last 36 cycles, and a comment line
says which.

swing_min_pct is the least peak-to-peak swing of any phase in one ck_i period, in % of
vdd. duty_error_pct is the largest distance of a duty cycle at vdd/2 from 50 %, and a
phase with fewer than 8 whole periods across vdd/2 reads 50. count_errors adds up the div
periods that do not span 16 ck_i periods and the div rises missing from each window, so a
divider that never toggles reads 2 a run. The ck_i periods are counted as pairs of tank
periods, because the mean of ck_i still drifts through the window at the cold crossing.

Three rows of signoff/cooqclk.toml run the bench at ss_hot with the temperature at
-40 C, that is ss, 1.14 V and wcs passives: qdiv_cold_swing (at least 80 %),
qdiv_cold_duty (at most 3 %) and qdiv_cold_count (0). On the present extraction all three
miss (`signoff sim signoff/cooqclk.toml qdiv_span --corner ss_hot --at temp=-40
--samples 0`, build/span_work/cold, 61.8 CPU-s). The search measures bands 16, 8, 12, 10
and 9, and band 8 is the fastest at 6.5925 GHz. The phases never settle within a run.
They swing 0.31 to 0.33 V at 6.24 GHz and only 0.19 to 0.20 V at 6.59 GHz, their duty
cycles read 51.2 to 55.9 % while their mean still drifts, and tspc_div16 gives no div
edge at any of the three frequencies. The figures are swing_min_pct 16.53,
duty_error_pct 5.919 and count_errors 6. The same bench at tt reads 99.84, 0.402 and 0 at
-40 C (69.7 CPU-s) and 99.00, 0.339 and 0 at 25 C (68.1 CPU-s), with f_top on band 4 at
6.60 GHz.

The 3 ns tank runs read the bands about 15 MHz faster than the vco bench at this crossing
(band 16 at 6.419 against 6.405 GHz, band 8 at 6.593 against 6.576 GHz). The path is the
same, but band 9 counts exactly 1024 here, one count short of a fast decision.

## Results

The figures of this section are the schematic's, before the divider was drawn. The same
bench on the extracted divider, beside the schematic, is in doc/layout.md.

Schematic netlists, `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner CORNER --samples 0
--out build/sim/qdiv_CORNER`, with the detector offsets measured in the same run. Every
run divided by exactly 2 (ratio within 0.00012) and settled within 5.3 ns.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tank common mode, amplitude a side | 0.543 V, 0.495 V | 0.529 V, 0.424 V | 0.567 V, 0.556 V |
| tank frequency on band 16 at vdd/2 | 6.399 GHz | 6.437 GHz | 6.330 GHz |
| divider input, a side | 0.117 mS, 47.5 fF | 0.136 mS, 44.9 fF | 0.129 mS, 50.7 fF |
| quad_untrimmed_deg (6.24, 6.4, 6.56 GHz) | 0.102 | 0.109 | 0.116 |
| detector_residual_deg | 0.237 | 0.958 | -0.210 |
| final codes q, ib, qb | 36, 37, 36 | 43, 46, 43 | 31, 30, 31 |
| quad_trimmed_deg | 0.959 | **2.496** | 0.428 |
| duty_min_pct to duty_max_pct | 50.50 to 50.63 | 49.63 to 49.75 | 50.61 to 50.76 |
| duty_error_pct | 0.64 | 0.37 | 0.76 |
| trim step, code 0 and 63 against code 32 (q) | 0.261 deg, -8.7 and +7.8 deg | 0.260 deg, -10.0 and +6.3 deg | 0.169 deg, -5.4 and +5.2 deg |
| curve_error_deg | 0.037 | 0.034 | 0.071 |
| qdiv_power_mw | 15.36 | 11.88 | 18.12 |
| qdiv_cpu_s | 109.6 | 105.9 | 98.3 |

The same runs of the previous cell (DC-coupled output stage at P/N 1.65) read
quad_trimmed_deg 0.944, 2.970 and 0.421, duty 49.91 to 50.17, 47.86 to 48.21 and 50.44
to 50.53 %, trim reach -8.7 and +7.6, -11.3 and +9.0, -5.8 and +5.3 deg, 15.06, 11.54
and 17.63 mW, and 110.7, 144.4 and 163.9 CPU-s (build/sim/base_CORNER). The duty cycle at
ss_hot moved from 2.1 % to 0.4 % off 50 %, and at tt from 0.2 % to 0.6 %. The trimmed
error is set by the detector's residual. It fell by 0.47 deg at ss_hot and rose by
0.015 deg at tt and 0.007 deg at ff_cold, where the searches end on neighbouring codes.
The late side of the trim at ss_hot is 2.7 deg shorter than before, because with the
duty cycle held an added load delays both edges about equally instead of mostly the slow
rising edge. The tank's frequency and common mode and the divider's input capacitance
read as before, and its input conductance within 0.01 mS, since the latches and their
loads did not change, so the vco bench was not run again.

The crossings are in doc/corners.md. The duty cycle holds at all of them, but at ss,
-40 C and 1.14 V the late side of the trim reaches only +3.6 deg and the search ends in
trim_fail there.

### Mismatch at tt

`signoff sim -j 2 signoff/cooqclk.toml qdiv --corner tt --samples 10 --out
build/sim/qdiv_tt_samples`, with the detector offsets read on each sample from qdet's
capacitors on B-source copies of that sample's phases (step 5 above).

| Sample | quad_untrimmed_deg | detector_residual_deg | codes q, ib, qb | trim_fail | quad_trimmed_deg | duty_min_pct | duty_max_pct | qdiv_cpu_s |
|---|---|---|---|---|---|---|---|---|
| 1 | 3.618 | -3.767 | 37, 16, 32 | 0 | 5.711 | 50.24 | 50.62 | 96.5 |
| 2 | 5.911 | 1.329 | 51, 58, 31 | 0 | 2.090 | 50.25 | 51.10 | 95.0 |
| 3 | 3.570 | -4.601 | 40, 37, 46 | 0 | 4.981 | 50.32 | 50.91 | 94.7 |
| 4 | 4.424 | 4.362 | 63, 37, 44 | 1 | 3.782 | 50.06 | 50.97 | 95.3 |
| 5 | 5.276 | -1.932 | 14, 27, 26 | 0 | 3.544 | 50.38 | 50.75 | 94.1 |
| 6 | 4.360 | 2.209 | 52, 54, 52 | 0 | 3.103 | 50.34 | 50.82 | 110.4 |
| 7 | 6.839 | 2.040 | 35, 63, 47 | 1 | 3.070 | 50.16 | 50.71 | 112.8 |
| 8 | 1.689 | 4.976 | 25, 48, 58 | 0 | 7.966 | 50.44 | 50.75 | 104.2 |
| 9 | 1.543 | 3.034 | 27, 34, 46 | 0 | 4.497 | 50.39 | 50.77 | 104.3 |
| 10 | 2.941 | 3.504 | 54, 31, 25 | 0 | 4.131 | 50.22 | 50.75 | 107.2 |

The trimmed error follows the detector's own mismatch (residuals of -4.6 to +5.0 deg),
so every sample misses 2 deg, and samples 4 and 7 end with a code at 63 and trim_fail,
as they did with the previous cell (1.50 to 7.38 deg in the CI run of 3c94849). The
trim covers -8.1 to -9.0 deg and +7.4 to +8.1 deg on every phase over the samples. The
offsets of q, ib and qb at code 32 against the run without mismatch give an edge spread
of 1.97 deg, which `make trim-draws` takes from `cooqclk/modelruns.py`.

### Mismatch at ss_hot

CI runs the mismatch rows at tt only. One run with 10 samples at ss_hot checks the duty
cycle, which had the least margin there (`signoff sim -j 2 signoff/cooqclk.toml qdiv
--corner ss_hot --samples 10 --out build/sim/qdiv_ss_hot_samples`).

| Sample | quad_untrimmed_deg | detector_residual_deg | codes q, ib, qb | trim_fail | quad_trimmed_deg | duty_min_pct | duty_max_pct | qdiv_cpu_s |
|---|---|---|---|---|---|---|---|---|
| 1 | 3.071 | 8.060 | 52, 9, 27 | 0 | 12.060 | 49.44 | 49.81 | 104.1 |
| 2 | 5.841 | 3.753 | 63, 63, 34 | 1 | 4.372 | 49.52 | 50.19 | 95.0 |
| 3 | 3.122 | 7.066 | 63, 42, 62 | 1 | 6.982 | 49.41 | 49.97 | 97.6 |
| 4 | 4.075 | 11.808 | 63, 36, 40 | 1 | 2.964 | 49.31 | 50.03 | 107.8 |
| 5 | 4.778 | -3.085 | 22, 38, 29 | 0 | 3.359 | 49.60 | 49.92 | 109.5 |
| 6 | 3.528 | 4.657 | 53, 63, 63 | 1 | 4.821 | 49.52 | 49.96 | 103.0 |
| 7 | 6.303 | 6.106 | 42, 63, 42 | 1 | 4.303 | 49.26 | 49.87 | 101.1 |
| 8 | 2.753 | 7.382 | 28, 59, 63 | 1 | 8.680 | 49.50 | 49.87 | 92.2 |
| 9 | 2.037 | 6.269 | 34, 46, 63 | 1 | 7.748 | 49.55 | 49.89 | 90.1 |
| 10 | 3.085 | 11.491 | 63, 19, 2 | 1 | 8.693 | 49.37 | 49.86 | 93.7 |

The duty cycle of every phase stays within 49.26 to 50.19 % over the samples, against
46.73 to 47.90 % for the lowest phase with the previous cell. The divider's own spread
is the same as at tt (an edge spread of 1.92 deg from the offsets at code 32), and the
trim covers -9.6 to -10.5 deg and +5.9 to +6.8 deg. The detector, however, reads up to
11.8 deg of residual at ss_hot under mismatch, and in eight samples it drives a code to
63, so the search ends in trim_fail. These are the detector's errors, not the divider's
(see qdet_corners in signoff/pending), although the short late side of the trim at
ss_hot lets them reach the limit sooner. The previous cell was not run with the
detector at ss_hot under mismatch.

### Earlier runs with the detector

With the detector offsets read on copies of the divider's phases (`--detector`) the figures
change, because the two chops leave a residual (doc/failures/qdiv-detector-residual.md).
These runs were made with the earlier output stage (P/N 1.8) and the earlier loads.

| Run (tt) | residual, sel 1, 2, 3 (deg) | codes q, ib, qb | trim_fail | quad_trimmed_deg | CPU |
|---|---|---|---|---|---|
| first detector cut, no mismatch | +0.56, +0.19, +0.36 | 38, 39, 38 | 0 | 1.300 | 473 s |
| current detector, no mismatch | +0.04, +0.05, -0.04 | 33, 33, 33 | 0 | 0.174 | not printed, the run stopped at the first reading |
| current detector, sample 1 | -2.68, -2.66, -1.82 | 46, 45, 55 | 1 | 2.806 | 817 s |
| current detector, sample 2 | +0.34, +5.51, -5.99 | 49, 63, 5 | 1 | 8.292 | 849 s |
| current detector, sample 3 | -3.83, -1.27, +3.31 | 0, 10, 28 | 1 | 8.848 | 874 s |

All three samples tried miss the 2 deg limit and set trim_fail once the detector's own
mismatch is in the loop, while the CI figures for them (offsets at 0) are 0.19, 0.38
and 0.23 deg.

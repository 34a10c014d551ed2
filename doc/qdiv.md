# Quadrature divider bench

The qdiv bench (`benches/qdiv.py`, bench `qdiv` in `signoff/cooqclk.toml`) measures the
divide-by-2, its phase buffers and its trim loads at one corner and one mismatch sample.
It gives the quadrature error before and after trim, the duty cycle of the four phases
from 6.24 to 6.56 GHz, and the divider's power. A transistor search of the trim at
6.4 GHz would take hours, so the bench splits it. The trim curves are measured on
transistors, the logic's own search (`rtl/qtrim.sv`, through Verilator) runs on those
curves, and one last transistor run checks the codes that it settles on.

## Phase buffers and trim

Each phase buffer has three class-A front stages and a self-biased output stage. An
inverter self-biased at vdd/2 would sit at the threshold of both its devices at ss,
-40 C and 1.14 V and have no gain left at 3.3 GHz, so each front stage drives one device
straight from the node before it and couples the other through a cap_cmim, self-biased
from its own output through 12 kOhm of rppd. Stage 1 takes its NMOS gate (4 um) from the
latch output, whose common mode sets its current, and couples its PMOS (6.6 um) through
about 60 fF. Stage 2 takes its PMOS gate (9.9 um) from y1, which sits at stage 1's own
PMOS gate level, so it carries 1.5 times that current, and couples its NMOS (6 um). Stage
3 takes its NMOS gate (16 um) from y2 in the same way and couples its PMOS (30.8 um)
through about 165 fF. Every cap has its bottom plate, which carries the larger
parasitic, on the node that drives it, except the first, whose bottom plate sits on the
coupled gate to keep the latch light.

Stage 3 drives the output stage through about 0.95 pF (cap_cmim, 24 x 24 um). The output
stage is self-biased from its own output through about 3 kOhm, so the mean of each phase
sits at that stage's trip point. A waveform with straight edges has a mean of vdd times
its duty cycle at vdd/2, so the duty cycle stays near 50 % at every corner. A P/N of 1.9
(45.6 um PMOS, 24 um NMOS) puts that trip point close to vdd/2. The stage is no wider,
because with the steep edges of the class-A front a stronger stage moves its edges less
for a trim code and shortens the trim's reach. In driven-tank runs of the
extraction at tt and at ss, -40 C, the duty cycle of ck_i came within 0.05 % of its final
value about 7 ns after start, a time constant of 1.2 to 1.3 ns. That is well under the
couplings' own RC, because each stage's gain speeds its self-bias loop. The earlier
buffers, four inverters self-biased at vdd/2, are described in
doc/failures/qdiv-duty-ss-hot-mismatch.md and doc/failures/qdiv-ss-cold-buffer-gain.md.

The trim bank on q, ib and qb is six binary-weighted cap_cmim loads (1.14 x 2.5 um
unit, about 4 fF; bits 4 and 5 are two and four 1.14 x 20 um plates, the longest that
the kit's layout generator draws) switched to ground by NMOS on the output node, and
phase i carries the code-32 load for good. Its reach is short of the phases' mismatch spread
(doc/failures/trim-reach-mismatch.md). A bank 2.4 times as large reached far enough at
tt and ff_cold, but with the former buffers at ss, -40 C and 1.14 V it left the phases too
small a swing for tspc_div16 to count on, so the bank kept its former size.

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
no settled window in that time is run again for 20 ns and says so in its log. At tt,
ff_cold and ss, -40 C, 1.14 V the phases settle within 5.4 ns, but at ss_hot only from
5.9 to 6.8 ns on, and the two windows and their gap take another 6.1 ns, so the runs
there go again for 20 ns. A run fails when the phases never settle, when the tank and any phase do not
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

## Detector on the divider's own phases

The copies of step 5 stand at exact quadrature with four edges of the same shape, and
latch_cmp decides nothing there. `python3 benches/qdiv.py own` (bench qdiv_own) runs qdet
and latch_cmp on the extracted divider's own phases instead. The phases carry the loads
of cooqclk_core: the 200 fF spine, tspc_div16 on ck_i with cnt_en high, tspc_dummy on the
other phases, wires_div, and qdet itself. Each own run holds one set of codes on the
driven tank at 6.4 GHz for seven windows of the 100 MHz logic clock. The first window
only brings the detector to its working state while the phases settle. The other six
run sel 1 to 3 with chop low and high. A run reads the true spacings from 10.5 ns on and
fails when the phases have not settled by then. In each window it takes outp - outn
over 16 pulses (the drop of each capacitor taken to 16 pulses at its mean rate) and
latch_cmp's decision 3 ns after clk falls.

The trim changes the edge that qdet sees as well as its time, so a shift of phase i on
copies does not give the gain along the trim. The bench therefore takes it from two own
runs:

1. The curves and the search with an ideal detector give the first codes (run own_a).
2. Run own_b moves q and qb 6 codes later and ib 6 codes earlier, which moves each B
   by about 3 to 4 deg against its neighbours. The two runs give each selection's gain and
   offset along that line, with the reading taken as gain x (lateness - offset).
3. The search runs on those offsets, with the curves shifted through the angles of
   own_a, since the curves carry the qdiv bench's loads.
4. Run own_final at the codes it ends with gives quad_trimmed_deg, and prints the true
   lateness of q, ib and qb against their neighbours, the detector's reading and
   latch_cmp's decisions. The search is run once more on the offsets read there, and
   search_moved_codes says how far from own_final's codes that one ends.

| Figure | Meaning |
|---|---|
| quad_trimmed_deg | largest deviation of the four spacings from 90 deg in own_final |
| trim_done, trim_fail | qtrim's flags when the search on the own offsets stopped |
| own_gain_mv_per_deg | least gain along the trim over the selections and chops |
| own_residual_deg | largest chop mean of the offsets |
| own_final_reading_deg | largest reading in own_final, in degrees of that gain |
| search_moved_codes | largest code step of the search on the offsets read in own_final |
| own_spacing_drift_deg | largest change of a spacing between windows |
| qdiv_own_cpu_s | CPU time of every simulation and of the Verilator build |

The row quad_trimmed_own_phases (at most 2 deg) runs it at ss_hot. On the extraction of
ea37312 (`signoff sim signoff/cooqclk.toml qdiv_own --corner ss_hot --samples 0`, 464
CPU-s) the gain along the trim is 13.6 to 15.7 mV/deg, and the offsets are +1.39, -0.12
and +1.14 deg (chop mean, q, ib, qb). The search ends at 37, 42, 36, where the detector
reads every B within 0.22 deg of balance and latch_cmp agrees in both chops. The true
lateness there is +1.47, -0.15 and +1.19 deg, and the error after trim is 2.650 deg
against the row's 2 deg. The search on the offsets read in own_final ends 3 codes away.
The copies read a gain of 5.7 mV/deg at the same corner. qdet reads a difference in
edge shape as a difference in time at ss_hot (doc/failures/qdiv-own-phase-trim.md).
The same bench outside CI (`--corner tt` and `--corner ff_cold`, build/chk/own_tt and
own_ff_cold, 466 and 468 CPU-s) ends at 32, 34, 32 with 1.184 deg at tt and at 32, 35, 32
with 0.714 deg at ff_cold. The gains there are 31.0 to 31.9 and 23.9 to 25.0 mV/deg, and
the offsets +0.56, -0.30, +0.57 and +0.30, -0.16, +0.33 deg.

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
qdiv_cold_duty (at most 3 %) and qdiv_cold_count (0). On the extraction of commit ea37312
(`signoff sim signoff/cooqclk.toml qdiv_span --corner ss_hot --at temp=-40 --samples 0`,
71.4 CPU-s) the search measures bands 16, 8, 12, 10, 9 and 10 and settles on band 9, and
band 8 is the fastest at 6.5928 GHz. Every run reads from a settled window, from 5.2 to
5.4 ns on.

| Frequency | Least swing (% of vdd) | Duty cycles (%) | div rises, count errors |
|---|---|---|---|
| 6.240 GHz | 93.7 | 49.80 to 49.83 | 3, 0 |
| 6.416 GHz | 92.6 | 49.72 to 49.75 | 3, 0 |
| 6.593 GHz | 91.3 | 49.64 to 49.67 | 3, 0 |

The figures are swing_min_pct 91.28, duty_error_pct 0.36 and count_errors 0. The former
phase buffers read 16.53, 5.919 and 6 there, with no div edge at all
(doc/failures/qdiv-ss-cold-buffer-gain.md).

The 3 ns tank runs read the bands about 15 MHz faster than the vco bench at this crossing
(band 16 at 6.420 against 6.405 GHz, band 8 at 6.593 against 6.576 GHz). The
fastest band is the same, but band 9 counts 1025 here, one count over the target, so a
small shift of the tank moves the search's last steps.

## Results

Extracted divider on commit ea37312, `signoff sim signoff/cooqclk.toml qdiv --corner CORNER
--samples 0 --out build/chk/qdiv_CORNER`, with the detector offsets measured in the same
run. Every run divided by exactly 2 (ratio within 0.00005). At ss_hot the phases settle
only from 5.9 to 6.8 ns on, too late for two windows within 12 ns, so each driven run
there ran again for 20 ns.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tank on band 16 at the run's own 5 ps steps | 6.349 GHz | 6.382 GHz | 6.287 GHz |
| tank common mode, amplitude a side | 0.541 V, 0.493 V | 0.531 V, 0.421 V | 0.568 V, 0.555 V |
| divider input, a side | 0.083 mS, 55.7 fF | 0.108 mS, 53.7 fF | 0.081 mS, 57.5 fF |
| quad_untrimmed_deg (6.24, 6.4, 6.56 GHz) | 1.323 | 1.480 | 0.852 |
| detector_residual_deg | +0.300 | +1.190 | -0.258 |
| final codes q, ib, qb | 31, 35, 31 | 39, 51, 39 | 26, 30, 26 |
| quad_trimmed_deg | 0.535 | **3.113** | 0.526 |
| duty_min_pct to duty_max_pct | 50.24 to 50.29 | 49.67 to 49.82 | 49.65 to 49.94 |
| trim step, code 0 and 63 against code 32 (q) | 0.278 deg, -9.4 and +8.1 deg | 0.285 deg, -11.6 and +6.4 deg | 0.170 deg, -5.5 and +5.2 deg |
| curve_error_deg | 0.099 | 0.092 | 0.047 |
| qdiv_power_mw | 15.87 | 12.64 | 18.82 |
| qdiv_cpu_s | 59.4 | 99.7 | 61.8 |

The untrimmed error of about 1 deg comes from the core's feedback crossing, which puts
q and qb late (doc/layout.md). The trimmed error is set by the detector's residual, which
at ss_hot leaves 3.1 deg (signoff/pending). The schematic beside the extraction and the
crossings are in doc/layout.md and doc/corners.md.

### Mismatch at tt

`signoff sim -j 2 signoff/cooqclk.toml qdiv --corner tt --samples 10 --out
build/chk/qdiv_tt_mm` on the extraction of ea37312, with the detector offsets read on each
sample from qdet's capacitors on B-source copies of that sample's phases (step 5 above).

| Sample | quad_untrimmed_deg | detector_residual_deg | codes q, ib, qb | trim_fail | quad_trimmed_deg | duty_min_pct | duty_max_pct | qdiv_cpu_s |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.528 | +2.652 | 36, 19, 19 | 0 | 4.807 | 50.28 | 50.41 | 62.3 |
| 2 | 5.276 | +1.842 | 16, 22, 47 | 0 | 1.904 | 50.01 | 50.64 | 60.0 |
| 3 | 3.580 | -4.477 | 28, 16, 34 | 0 | 4.731 | 50.14 | 50.56 | 59.9 |
| 4 | 3.486 | +3.638 | 57, 63, 46 | 1 | 5.445 | 50.00 | 50.57 | 54.1 |
| 5 | 4.200 | -1.522 | 10, 20, 8 | 0 | 3.011 | 50.22 | 50.49 | 53.9 |
| 6 | 2.569 | +1.419 | 35, 35, 32 | 0 | 2.466 | 50.09 | 50.49 | 54.4 |
| 7 | 3.919 | +2.608 | 39, 47, 35 | 0 | 3.368 | 50.27 | 50.80 | 55.0 |
| 8 | 5.202 | -5.857 | 4, 49, 49 | 0 | 8.118 | 49.67 | 50.24 | 56.3 |
| 9 | 5.691 | +3.647 | 18, 30, 47 | 0 | 5.286 | 50.14 | 50.73 | 55.0 |
| 10 | 2.148 | +3.747 | 43, 24, 22 | 0 | 4.147 | 49.86 | 50.53 | 62.2 |

The duty cycle holds within 49.67 to 50.80 %. The trimmed error follows the detector's
own mismatch (residuals of -5.9 to +3.7 deg), so nine samples miss 2 deg, and sample 4
ends with ib at 63 and trim_fail (see quad_trimmed_mismatch and qdiv_trim_done_mismatch
in signoff/pending).

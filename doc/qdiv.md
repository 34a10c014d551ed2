# Quadrature divider bench

The qdiv bench (`benches/qdiv.py`, bench `qdiv` in `signoff/cooqclk.toml`) measures the
divide-by-2, its phase buffers and its trim loads at one corner and one mismatch sample.
It gives the quadrature error before and after trim, the duty cycle of the four phases
from 6.24 to 6.56 GHz, and the divider's power. A transistor search of the trim at
6.4 GHz would take hours, so the bench splits it. The trim curves are measured on
transistors, the logic's own search (`rtl/qtrim.sv`, through Verilator) runs on those
curves, and one last transistor run checks the codes that it settles on.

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
   into the run folder and clocks qtrim from reset and start. Each window's answer comes
   from the curves (linear between measured codes): B's lateness is half of A->B less
   B->C, the decision is late when that exceeds the offset of the present selection and
   chop, and cmp = late XOR chop. The answer reaches cmp two edges after its window
   closes, and a window in which sel, chop or a code changed answers wrongly, so a logic
   that used one would show it.
7. **Trimmed run** at 6.4 GHz with the final codes.

Every figure is read from the first window after which two 8-cycle windows, a buffer
time constant (1.2 ns) apart, agree within 0.1 % of duty and 0.1 deg of spacing
(`measure.settled_start`). A run fails when the phases never settle, when the tank and
any phase do not divide by exactly 2, or when ngspice fails.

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

The phases carry the 200 fF spine, the wires of `wires_qdiv` and a `tspc_dummy` each. The
real ck_i load is tspc_div16, whose clock pin is the same sampler and clock gate as the
dummy. The ripple chain behind the gate does not load ck_i and doubled the CPU time, so
the bench leaves it out. The detector's input inverters (about 4 fF a phase, 2 % of the
spine) are left off too, because qdet switches inside at 3.2 GHz and more than doubled
the time of every deck. The loads and the bias cell have their own supply.

## Whole search on transistors

`make trim-search` runs the split search at tt, then the whole search on transistors: the
divider on the same driven tank, qdet and latch_cmp on the four phases clocked by a
100 MHz logic clock, and qtrim through d_cosim (`benches/qtrim_cosim.v`), for 8 us. It
prints both sets of codes and their largest difference. It has not been run: the
detector alone takes about 8 CPU-s a nanosecond with the divider's phases, so 8 us
would take many hours. Its d_cosim library was built and its deck written once.

## Results

Schematic netlists, `signoff sim signoff/cooqclk.toml qdiv --corner CORNER --samples 0`,
with every detector offset at 0.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tank common mode, amplitude a side | 0.541 V, 0.496 V | 0.531 V, 0.423 V | 0.568 V, 0.557 V |
| tank frequency on band 16 at vdd/2 | 6.385 GHz | 6.419 GHz | 6.316 GHz |
| quad_untrimmed_deg (6.24, 6.4, 6.56 GHz) | 0.098 | 0.103 | 0.100 |
| final codes q, ib, qb | 32, 31, 32 | 33, 33, 33 | 32, 31, 32 |
| quad_trimmed_deg | 0.475 | 0.172 | 0.319 |
| duty_min_pct to duty_max_pct | 50.98 to 51.17 | 50.20 to 50.34 | 51.13 to 51.25 |
| duty_error_pct | 1.17 | 0.34 | 1.25 |
| trim step, code 0 to 63 against code 32 (q) | 0.239 deg, -8.1 to +7.0 deg | 0.256 deg, -9.7 to +6.5 deg | 0.166 deg, -5.5 to +4.9 deg |
| curve_error_deg | 0.034 | 0.010 | 0.005 |
| qdiv_power_mw | 15.23 | 11.69 | 17.84 |
| qdiv_cpu_s | 157 | 147 | 154 |

The crossings are in doc/corners.md. At ss, -40 C and 1.14 V the duty cycle misses
(53.2 to 57.7 %).

Every run divided by exactly 2 (ratio within 0.0001) and finished the search with done
and without fail. The trim is worse than no trim at these nominal corners because the
search stops next to the balance point and a single code across the 31 to 32 carry is
worth up to 0.44 deg (doc/failures/qdiv-trim-carry.md). The trim range at ff_cold is
short of the plan's +-8 deg (doc/failures/qdiv-trim-range-ff.md).

### Mismatch at tt

`signoff sim signoff/cooqclk.toml qdiv --corner tt --samples 10`, detector offsets at 0.

| Sample | quad_untrimmed_deg | codes q, ib, qb | quad_trimmed_deg | duty_min_pct | duty_max_pct | qdiv_cpu_s |
|---|---|---|---|---|---|---|
| 1 | 3.058 | 35, 37, 46 | 0.193 | 50.52 | 51.63 | 161 |
| 2 | 5.258 | 48, 55, 32 | 0.377 | 50.76 | 51.69 | 155 |
| 3 | 4.073 | 35, 52, 41 | 0.229 | 50.46 | 51.89 | 154 |
| 4 | 4.654 | 50, 31, 46 | 0.299 | 50.34 | 51.57 | 175 |
| 5 | 5.518 | 22, 44, 38 | 0.098 | 50.58 | 51.62 | 173 |
| 6 | 3.841 | 48, 45, 41 | 0.219 | 50.97 | 51.28 | 154 |
| 7 | 7.044 | 25, 54, 46 | 0.271 | 50.82 | 51.59 | 157 |
| 8 | 1.298 | 32, 27, 30 | 0.331 | 50.83 | 51.62 | 152 |
| 9 | 1.705 | 28, 23, 27 | 0.254 | 50.88 | 51.51 | 146 |
| 10 | 3.016 | 38, 26, 32 | 0.186 | 50.70 | 51.03 | 149 |

The search finished with done in every sample, and the curves predicted the trimmed
spacings within 0.13 deg (curve_error_deg 0.025 to 0.125).

With the detector offsets measured on the divider's phases (`--detector`) the figures
change, because the two chops leave a residual (doc/failures/qdiv-detector-residual.md).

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

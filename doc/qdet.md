# Quadrature detector and comparator

The trim loop needs one bit per logic-clock cycle that says whether a phase B sits late or early between its neighbours A and C. qdet turns the two quarter periods A to B and B to C into charge on two capacitors, and latch_cmp compares the two voltages once per logic-clock cycle. Both are xschem schematics written by `xschem/detector_cells.py`, on sg13_lv devices, cap_cmim and rppd.

## Ports

| qdet port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| clk | in | logic clock lclk; the window is its high half |
| i, q, ib, qb | in | the four phases, about 4 fF of gate each |
| sel0, sel1 | in | sel 1: B = q, A = i, C = ib; sel 2: B = ib; sel 3: B = qb; sel 0 picks B = i |
| chop | in | swaps the phases entering the two integrators |
| outp, outn | out | integrating capacitors, to latch_cmp inp and inn |

| latch_cmp port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| clk | in | logic clock |
| inp, inn | in | from qdet outp and outn |
| out | out | 1 when inp was above inn in the last decision |

With chop low, out = 1 means B is late (A to B longer than B to C). With chop high the meaning inverts, so the logic takes late = out xor chop.

## How the detector works

Each integrator is a stack of four NMOS devices from its capacitor to ground: a window switch, a trail switch, a lead switch and a current sink of about 160 uA. The leading switch is on while the leading phase is high and the trail switch is on until the trailing phase rises, so the stack conducts from the leading edge to the trailing edge, a quarter period. With chop low, path n takes A as lead and B as trail and discharges outn, and path p takes B and C and discharges outp. A late B lengthens the first train and shortens the second, so outp ends higher than outn.

Each phase enters through an inverter of 1.5/3 um, the only load on the clock output (about 7 fF of gate), and a 6/12 um buffer. The buffered phases reach the switches through 4:1 selectors and chains of inverters. A selector is four tristate inverters on one node, enabled by one-hot lines. Every position is the same circuit, so the delay does not depend on which phase is selected. The lines come from static decode, each with its own buf_4 or inv_4 and 380 fF, because the selectors kick them at every edge. The leading chain has one stage more than the trail chain, so each pulse is a quarter period less one stage delay, about 52 ps at tt. A narrower pulse makes the difference of the two trains a larger share of their charge, and so raises the gain for the same swing.

Every phase drives exactly two enabled selector inputs in every selection, one at position sel - 1 and one at sel. Three dummy selectors fill up A and the unused phase. With one input for A, two for B and C and none for the fourth phase, the Miller load of the enabled inputs made B read about 1 degree late in both chops (doc/failures/qdet-phase-loading.md).

chop swaps which phases enter which path, and leaves the paths, their sinks, biases and capacitors in place. Every offset behind the selectors therefore changes sign with chop, and the mean of a search with chop low and one with chop high cancels it. What is left is the residual, the part that does not change sign, for example from the phase inputs.

## Timing

The capacitors integrate while clk is high. clk is sampled twice by TSPC flip-flops clocked by C, so the window opens and closes a fixed delay after a C edge and always spans whole output periods (16 or 17, depending on the phase of clk). Integrating a periodic current over whole periods gives the same charge wherever the window starts, so no 3.2 GHz ripple reaches the reading. The window edges fall between the end of the B to C pulse and the start of the next A to B pulse, about 80 ps from either at tt. The switch chains are as long as the path from C to the window switches, so the edges follow the pulses over corners.

After clk falls, latch_cmp evaluates in a pulse from about 1.2 to 1.6 ns, and its NAND latch holds out until the next decision, so out is settled more than 8 ns before the next rising edge of clk. From about 2.4 ns after clk falls until clk rises, two PMOS switches reset both capacitors to vdd. latch_cmp is back in precharge before the reset, because precharge pulls the channel charge out of its input pair (doc/failures/qdet-comparator-kick.md). Both delays are RC stages of rppd and cap_cmim that settle well within the low half of clk, so they move with the passives and not with how far a node had charged.

| Event, after clk falls | tt |
|---|---|
| window closes (depends on the phase of clk against C) | 0.45 to 0.8 ns |
| comparator evaluates | 1.2 to 1.6 ns |
| capacitors reset | 2.4 ns until clk rises |

## Sizing

The capacitors are 198 fF of cap_cmim. With about 160 uA for 52 ps, 16 or 17 pulses take each one from 1.2 V to about 0.73 V at tt, which leaves the StrongARM's NMOS pair a common mode above 0.7 V. Each sink has its own rppd, diode and 200 fF, since a shared bias was kicked by one path while the other conducted (doc/failures/qdet-shared-bias.md). The comparator's input pair is 8/0.5 um a side, about 2.8 mV of offset sigma from the kit's mismatch model. In precharge its tail is pulled to vdd as well, so the pair is off and does not couple the two capacitors while they integrate.

## Results

All figures come from the schematic netlists through `signoff sim signoff/cooqclk.toml qdet --corner CORNER --samples 0`, in the run folders build/sim/qdet_tt7 and build/sim/qdet_ff7, made while the bench was still in that configuration. A run takes about 24 CPU-minutes, over CI's limit for one run, so the bench now runs outside CI with `make qdet-bench` (configuration benches/qdet.toml). At ss_hot the detector does not work yet. The selector outputs no longer swing fully, the window never opens and the bench prints no figures (doc/failures/qdet-ss-hot-selectors.md). No mismatch run and no crossing has been made yet (doc/corners.md).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| qdet_gain_mv_per_deg | 22.6 | no figure | 23.9 |
| qdet_offset_low_deg | 0.125 | no figure | 0.074 |
| qdet_offset_high_deg | 0.125 | no figure | 0.074 |
| qdet_residual_deg (row within 0.3) | 0.125 | no figure | 0.074 |
| qdet_phase_sensitivity_deg (row at most 0.1) | 0.032 | no figure | 0.012 |
| qdet_decision_errors (row 0) | 0 | no figure | 6, see below |
| capacitor voltage at the end of a window (V) | 0.74 | | 0.32 to 0.36 |
| qdet_power_uw | 4425 | no figure | 5192 |
| qdet_cpu_s | 1413 | | 1451 |

At tt the balance points are +0.103, -0.047 and +0.125 deg for sel 1, 2 and 3, the same with chop low and chop high to within 0.001 deg. So nearly all of the offset is common to both chops and stays in the residual. At ff_cold they are +0.066, +0.057 and +0.074 deg. The capacitor readings at ff_cold are good, but latch_cmp did not decide at all there (doc/failures/qdet-ff-cold-comparator.md), so six of the twelve decisions had the wrong sign. The decision counts above were recounted from the logged comparator outputs, because the deck of these runs compared with a `>` that ngspice read as a redirection. The committed deck uses `gt` and `lt`. The power is dominated by the selectors and buffers toggling at 3.2 GHz, about 4.4 mW against 1.7 mW budgeted for pfd, cp, bias, qdet and latch_cmp together.

The bench's own limits, which stand in signoff/pending until the bench fits CI, hold the residual within 0.3 deg (the quadrature budget's detector residual), no wrong decision at 0.5 deg, a reading that moves by less than 0.1 deg with the logic-clock phase, and a gain of at least 10 mV/deg, so that one trim step (0.25 deg) gives at least 2.5 mV against the comparator's 2.8 mV sigma. The residual is to be repeated with three mismatch samples.

## Bench

benches/qdet.sp drives the detector from four pulse sources at 3.2 GHz with 20 ps edges through 50 ohm and the last two inverters of a qdiv phase buffer, each into 200 fF of spine. The skew moves q, ib and qb by 3, 4 and 3 times the skew, which makes B late by exactly the skew for all three selections at once. It runs three transients, at -0.5, 0 and +0.5 deg, each with sel 1 to 3 and chop low and high in six windows of a 100 MHz logic clock. The run at 0 deg adds three windows of sel 1 with the logic clock moved by a quarter, a half and three quarters of an output period. sel and chop come through 1 kohm, and a kit inverter stands in for the logic input on out.

| Figure | Meaning |
|---|---|
| qdet_gain_mv_per_deg | least slope of outp - outn at the end of a window, over the six selections and chops |
| qdet_offset_low_deg, qdet_offset_high_deg | balance point in degrees of B lateness from a straight line through the three readings, worst selection, chop low and high apart |
| qdet_residual_deg | half the sum of the two balance points, worst selection |
| qdet_phase_sensitivity_deg | spread of the reading at 0 deg over the four logic-clock phases |
| qdet_decision_errors | decisions at -0.5 and +0.5 deg whose late = out xor chop has the wrong sign |
| qdet_power_uw | qdet and latch_cmp together, at 0 deg |
| qdet_cpu_s | CPU time of the deck |

The balance points come from the capacitor voltages, so they leave out the comparator's own offset. That offset is a voltage at the comparator input and changes sign with chop like every other offset behind the selectors.

# Quadrature detector and comparator

The trim loop needs one bit per logic-clock cycle that says whether a phase B sits late or early between its neighbours A and C. qdet turns the two quarter periods A to B and B to C into charge on two capacitors, and latch_cmp compares the two voltages once per logic-clock cycle. Both are xschem schematics on sg13_lv devices, cap_cmim and rppd, with the reason for each size written beside the device.

## Ports

| qdet port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| clk | in | logic clock lclk; the window is its high half |
| i, q, ib, qb | in | the four phases, one 1.5/3 um inverter each |
| sel0, sel1 | in | sel 1: B = q, A = i, C = ib; sel 2: B = ib; sel 3: B = qb; sel 0 idles on B = i |
| chop | in | swaps the stacks between the two capacitors |
| outp, outn | out | integrating capacitors, to latch_cmp inp and inn |

| latch_cmp port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| clk | in | logic clock |
| inp, inn | in | from qdet outp and outn |
| out | out | 1 when inp was above inn in the last decision |

With chop low, out = 1 means B is late (A to B longer than B to C). With chop high the meaning inverts, so the logic takes late = out xor chop.

## How the detector works

Four quarter stacks do the timing. Stack k runs from the rise of phase k to the rise of phase k + 1 (stack 0 is i to q, stack 3 is qb to i). Each is a trail switch over a lead switch: the leading switch is on while phase k is high and the trail switch is on until phase k + 1 rises. All four stacks conduct in every period whatever the selection, so every phase drives the same gates in every selection.

The selection only steers currents. Static switches connect the top and bottom of each stack either to path n (window switch, outn and its own current sink), to path p, or to vdd and a dump sink. Path n takes stack a = sel - 1 + chop and path p takes stack b = sel - chop. With chop low, path n integrates A to B and discharges outn, and path p integrates B to C on outp. A late B lengthens the first train and shortens the second, so outp ends higher than outn. chop swaps the two stacks between the paths, so every offset of the sinks, window switches, capacitors and comparator changes sign with chop, and the mean of a search with chop low and one with chop high cancels it. What is left is the residual, the part that does not change sign.

Each phase enters through a 1.5/3 um inverter, the only load on the clock output. A chain of 1/2 um stages drives the leading switch one stage later than the trail switch, so each pulse is a quarter period less one stage, about 50 ps at tt. The trail switch has its own driver, so the Miller load of a stack that a path takes reaches only edges that are loaded the same way in both trains (doc/failures/qdet-stack-loading.md). The one-hot lines come from four std-cell NOR gates on sel and transmission gates on chop.

## Timing

The capacitors integrate while the window is open. clk is sampled twice by TSPC flip-flops clocked by A, so the window opens and closes a fixed delay after an A edge and always spans whole output periods (16 or 17). Integrating a periodic current over whole periods gives the same charge wherever the window starts, so no 3.2 GHz ripple reaches the reading. Transmission gates pick A from a tap of three stages on each input stage. Std-cell pickers lost the pulse at ss_hot, and a shorter tap loaded the picked phase enough to move the balance point by 0.5 to 2 deg (doc/failures/qdet-retime-tap.md). At tt the window edges fall 62 to 69 ps after A rises, between the end of the B to C pulse and the start of the next A to B pulse at 118 ps. The retiming path is about 375 ps long at tt and 496 ps at ss_hot, so it moves much more over corners than the gap between the pulses does. At ss_hot the edges come 183 to 190 ps after A and fall 20 to 26 ps inside the A to B pulse, which starts at 164 ps (doc/failures/qdet-window-placement.md).

After clk falls, latch_cmp evaluates in a pulse from about 1.2 to 1.6 ns and its latch holds out until the next decision. Inverters sit between the StrongARM and the latch, so neither output is loaded by the state of the last decision (doc/failures/latch-cmp-memory.md). From about 2.4 ns after clk falls until clk rises, two PMOS switches reset both capacitors to vdd.

| Event, after clk falls | tt |
|---|---|
| window closes (depends on the phase of clk against A) | about 0.6 to 0.9 ns |
| comparator evaluates | 1.2 to 1.6 ns |
| capacitors reset | 2.4 ns until clk rises |

## Sizing

The capacitors are 198 fF of cap_cmim. Each path's sink takes about 100 uA from its own rppd, diode and 200 fF, and 16 pulses take each capacitor from 1.2 V to about 0.77 V at tt. The comparator's input pair is 8/0.5 um a side, about 2.8 mV of offset sigma from the kit's mismatch model.

## Bench

benches/qdet.py is a command bench. It drives the detector from four smooth square waves at 3.2 GHz with 12 ps 20 to 80 % edges, each through 50 ohm and the last two inverters of a qdiv phase buffer into 200 fF of spine. A skew moves q, ib and qb by 3, 4 and 3 times its value, which makes B late by exactly the skew for all three selections at once. One transient runs 16 windows of a 100 MHz logic clock. The first only brings the detector to the state the others start from. Then sel 1 to 3 run with chop low and high at -0.5 deg, the same at +0.5 deg, and three windows of sel 1 with chop low at +0.5 deg with the logic clock moved by a quarter, a half and three quarters of an output period. sel and chop come through 1 kohm, and a kit inverter stands in for the logic input on out.

Between windows the phases stand still, from 1.3 ns after clk falls (the window has closed) until 0.7 ns before it rises. Each pause lasts whole periods, so every window meets the phases at the same angle as a run that never pauses. This cuts the CPU time of a run by about a quarter, and the sources have no corners, so the time step follows the circuit and not the sources. The largest step is 7 ps. With 10 ps the reading moved by 0.13 deg with the logic clock phase at tt, and the row against the phase read that as a property of the detector (doc/failures/qdet-bench-step.md).

| Figure | Meaning |
|---|---|
| qdet_gain_mv_per_deg | least slope of outp - outn at the end of a window, over the six selections and chops |
| qdet_offset_low_deg, qdet_offset_high_deg | balance point in degrees of B lateness from the readings at -0.5 and +0.5 deg, the largest of the three selections, chop low and high apart |
| qdet_residual_deg | half the sum of the two balance points, the largest of the three selections |
| qdet_phase_sensitivity_deg | spread of the reading over the four logic-clock phases |
| qdet_decision_errors | decisions at -0.5 and +0.5 deg whose late = out xor chop has the wrong sign |
| qdet_power_uw | qdet while clk is high and the phases run, and latch_cmp over whole periods |
| qdet_cpu_s | CPU time of the transient |

The balance points come from the capacitor voltages, so they leave out the comparator's own offset. That offset is a voltage at the comparator input and changes sign with chop like every other offset behind the stacks. The bench's own rows hold the residual within 0.3 deg (the quadrature budget's detector residual), no wrong decision at 0.5 deg, a reading that moves by less than 0.1 deg with the logic-clock phase, and a gain of at least 10 mV/deg, so that one trim step (0.25 deg) gives at least 2.5 mV against the comparator's 2.8 mV sigma.

## Results

All figures come from the schematic netlists through `signoff sim benches/qdet.toml qdet --corner CORNER --samples 0 --out build/qdet/CORNER` (the bench as proposed for CI). The detector decides at every corner. tt and ff_cold meet every row, and latch_cmp decides at ff_cold with its inputs ending at 0.50 to 0.52 V. At ss_hot each pulse is only 36 to 41 ps wide at the switch gates, the swing is about 0.17 V, and the reading depends on the edge shapes, so ss_hot misses the residual, gain, phase and decision rows (doc/failures/qdet-ss-hot-selectors.md). The window edges also cut into the A to B pulse there. Taking the retiming clock from D, whose edges set no measured pulse, moves them between the pulses and takes the ss_hot residual to -0.25 deg in a hand deck, but it moves the tt residual to -0.52 deg (-0.54 deg in the whole bench), so it was not kept (doc/failures/qdet-window-placement.md). The detector under mismatch is measured in the qdiv bench (below), and the crossings are in doc/corners.md.

| Figure | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| qdet_gain_mv_per_deg | at least 10 | 18.3 | 6.8 | 13.0 |
| qdet_offset_low_deg | | +0.270 | +0.665 | +0.189 |
| qdet_offset_high_deg | | +0.288 | +1.097 | +0.195 |
| qdet_residual_deg | within 0.3 | +0.279 | +0.825 | +0.192 |
| qdet_phase_sensitivity_deg | at most 0.1 | 0.042 | 0.260 | 0.033 |
| qdet_decision_errors | 0 | 0 | 4 | 0 |
| outn at the end of a window (V) | | 0.76 to 0.78 | 0.96 to 0.98 | 0.50 to 0.52 |
| qdet_power_uw | | 1979 | 1648 | 2322 |
| qdet_cpu_s | at most 240 for CI | 230.6 | 236.7 | 245.4 |

The runs are build/qdet/tt7b, ss_hot7b and ff_cold7b, made while the machine was shared with other simulations. A run with the old 10 ps step took 202.2 CPU-s at tt at the same time, so the smaller step costs about a quarter more, of which resuming the phases 0.3 ns later wins back about a tenth.

The balance points are positive, so B reads early by about 0.2 to 0.3 deg at tt in every selection and both chops, and by 0.1 to 1.1 deg at ss_hot. The power is the phase chains and switch drivers toggling at 3.2 GHz, still above the 1.7 mW budgeted for pfd, cp, bias, qdet and latch_cmp together.

## Offsets in the qdiv bench

Every qdiv run measures the detector's chop-low and chop-high offsets on copies of its own phases and runs the logic's search with them (doc/qdiv.md). The figures below come from `signoff sim signoff/cooqclk.toml qdiv --corner CORNER --samples 0 --out build/sim/qdiv_CORNER`.

| Run | offsets sel 1, 2, 3, chop low / high (deg) | gain (mV/deg) | codes q, ib, qb | trim_done | quad_trimmed_deg | detector_cpu_s | qdiv_cpu_s |
|---|---|---|---|---|---|---|---|
| tt | +0.224 +0.231 +0.211 / +0.225 +0.238 +0.233 | 18.7 | 36, 37, 36 | 1 | 0.870 | 71.0 | 210.2 |
| ss_hot | +1.452 +1.230 +0.509 / +1.380 +1.373 +1.389 | 5.9 | 50, 56, 48 | 1 | 3.950 | 76.0 | 212.6 |
| ff_cold | -0.191 -0.130 -0.157 / -0.187 -0.128 -0.154 | 17.8 | 31, 30, 31 | 1 | 0.399 | 82.2 | 243.6 |
| tt sample 1 | +2.458 -3.719 -0.807 / +2.548 -3.550 -0.590 | 19.2 | 33, 14, 32 | 1 | 5.280 | 64.3 | |
| tt sample 2 | +0.989 +0.685 -0.367 / +0.682 +0.473 -0.540 | 18.6 | 54, 59, 31 | 1 | 1.303 | 76.3 | |
| tt sample 3 | +2.965 -4.263 +3.321 / +2.828 -4.429 +3.198 | 18.9 | 40, 40, 49 | 1 | 4.504 | 62.5 | |
The samples come from `signoff sim signoff/cooqclk.toml qdiv --corner tt --samples 3 --out build/sim/qdiv_samples` (qdiv_cpu_s 210.6 to 229.4). The detector part takes 62 to 82 CPU-s against the 45 CPU-s it was meant to cost. On the divider's own phases, whose edges are slower than the bench's, the sign of the tt and ff_cold offsets differs from the qdet bench, which is a further sign that the window edges sit too close to the pulses. The tt run shows what the search does with a residual common to both chops: it settles about 0.9 deg off, where an ideal detector gave 0.23 deg. At ss_hot the residual of 1.4 deg takes the trimmed spacing to 3.95 deg, over the 2 deg row. Under mismatch the offsets reach 4.4 deg and hardly change with chop, because the width of each quarter stack's pulse depends on its own phase chain and switches, which chop does not swap. Every sample ends with done and no trim_fail (the old detector ended samples 1 to 3 at 2.81, 8.29 and 8.85 deg with trim_fail), but samples 1 and 3 miss the 2 deg row. This is the main weakness of the fixed stacks: the pulse widths must come from matched devices, or chop must swap the stacks' phase chains as well. Doubling the width of the leading and trail switches, of the chain stages behind them, or of both did not bring the sample offsets down (worst 3.72 to 2.71 deg in sample 1, but 4.43 to 4.78 deg in sample 3, with less gain), so the cell was left as it is (doc/failures/qdet-mismatch-residual.md). A fourth attempt swapped the measuring stacks with chop, as proposed there. Two stacks, each fixed to its own path, took their phases through transmission-gate pickers, so every stack, chain and path error changed sign with chop. The delay that chop cannot cancel, from each phase input through its picker, then grew to 70 to 110 ps at tt. In the same three samples the chop means reached -6.25 deg and every search ended in trim_fail (quad_trimmed_deg 5.53 to 11.01), so that cell was not kept either (doc/failures/qdet-chopped-stacks.md).

On the divider's own phases the trim changes the edge that qdet sees as well as its time, and at ss_hot qdet reads a 10 ps faster edge about 10 deg early, against 5 deg at tt. The qdiv_own bench reads the detector through latch_cmp on those phases (doc/qdiv.md, doc/failures/qdiv-own-phase-trim.md).

# loop: the bench within CI's budget (review cases C8 and D4)

**Seen.** CI must spend at most 150 CPU-minutes in a clean-clone run on a quiet machine, and every bench run must take at most 15 minutes there, so that a host 40 % slower still passes on 2 cores under the 30-minute time-out. The loop bench is the longest run. Unchanged, at tt it took 976.2 CPU-s (198.9 for the fits, 509.4 for the transistor run and 268.0 for the settling run with its quiet cycles) and 685 s of wall time: 171 s to prepare, 512 s for the two runs side by side and 2 s for the model (build/sim/loop_tt_before). In the clean-clone runs of the review its fits alone took 157 to 218 CPU-s, and 380 CPU-s on a loaded host.

**Cause.** Most of the bench is fixed by the plan. The transistor run is 12 reference cycles on the top at its 3 ps step after two quiet cycles, 24 488 time points, and sets the wall time. The settling run beside it is 150 cycles at a 20 ps maximum step. What is left to cut is the preparation: four to seven 3 ns fits, the 11.6 ns load fit, and the short pump, filter, sense and quiet runs.

**Attempts.**
1. Stepped fits (doc/failures/loop-stepped-fits.md). A vctrl step drags the varactor gates and vvar, and a stepped point reads the tank 200 ppm off its lone fit after 3 ns, which moves Kvco by 8.9 %. A band step reads right after 2.5 to 3 ns when it sets one bit, but costs as much as a lone fit. The fits stay one transient a point.
2. The transistor run placed from the pump side's reference lag, so that the settling run's quiet cycles could run beside it. The pump side and the settling run read the same lag to 0.01 ps (16.70 ps at tt), but the transistor run's reference moved by those 0.01 ps and agreement_pct went from 18.62 to 18.65 at tt. We undid it, because agreement must not lose anything.
3. The load fit now runs beside a lane of the pump side, the filter step and the sense run, one after another, where the filter and sense runs used to follow it as a pair. Every deck is the one it was, with the same time points.

We also checked the solver. Of a 17.4 s analysis of one fit, 15.5 s is matrix load (the PSP models) and 1.3 s factor and solve, and `option sparse` ran as fast as the default (19.5 against 19.3 s in all), so no solver option helps.

The settling run gets no early stop. The plan asks for at least 150 cycles and the run has exactly 150 after its quiet ones, and held_cycles is the count of held cycles at its end, which is not known before the last cycle.

**Result.** Every loop figure at tt is the one before to the last digit (held_cycles 123, count_errors 0, correction_ratio 0.4546, phase_order_errors 0, power_mw 21.989, agreement_pct 18.62), and the transistor and settling runs have the same time points. The bench is within D4 with its present cost, and the change saves the filter and sense runs' 8 s of wall time a corner. The CPU figures below move with the machine's load far more than that.

| Corner | Run | held | count | correction | order | power (mW) | agreement (%) | CPU: fits, transistor, settling (s) | Wall: prepare, runs, model, all (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | build/sim/loop_tt_before (unchanged) | 123 | 0 | 0.4546 | 0 | 21.989 | 18.62 | 198.9, 509.4, 268.0 | 171, 512, 2, 685 |
| tt | build/sim/loop_tt | 123 | 0 | 0.4546 | 0 | 21.989 | 18.62 | 155.9, 382.5, 204.5 | 126, 383, 2, 510 |

**Run.** `signoff sim signoff/cooqclk.toml loop --corner CORNER --samples 0 --out build/sim/NAME`, schematic netlists, one corner at a time, two ngspice processes side by side. The wall times of the run before come from its files' times. The solver check ran one fit deck of build/sim/loop_tt_before with `rusage all`, with and without `option sparse` (build/exp/klu, not committed).

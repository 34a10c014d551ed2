# loop: the bench within CI's budget (Design review of the cooqclk plan, C8 and D4)

**Seen.** CI must spend at most 150 CPU-minutes in a clean-clone run on a quiet machine, and every bench run must take at most 15 minutes there, so that a host 40 % slower still passes on 2 cores under the 30-minute time-out. The loop bench is the longest run. Unchanged, at tt it took 976.2 CPU-s (198.9 for the fits, 509.4 for the transistor run and 268.0 for the settling run with its quiet cycles) and 685 s of wall time: 171 s to prepare, 512 s for the two runs side by side and 2 s for the model (build/sim/loop_tt_before). In the clean-clone CI run of 25b8d7e it took 1315 to 1422 CPU-s a corner, and on a slow host its fits alone took 380 CPU-s and the ff_cold run passed its time-out (doc/failures/ci-budget.md).

**Cause.** Most of the bench is fixed by the plan. The transistor run is 12 reference cycles on the top at its 3 ps step after two quiet cycles, 24 488 time points, and sets the wall time. The settling run beside it is 150 cycles at a 20 ps maximum step. What is left to cut is the preparation: four to seven 3 ns fits, the 11.6 ns load fit, and the short pump, filter, sense and quiet runs.

**Attempts.**
1. Stepped fits (doc/failures/loop-stepped-fits.md). A vctrl step drags the varactor gates and vvar, and a stepped point reads the tank 200 ppm off its lone fit after 3 ns, which moves Kvco by 8.9 %. A band step reads right after 2.5 to 3 ns when it sets one bit, but costs as much as a lone fit. The fits stay one transient a point.
2. The transistor run placed from the pump side's reference lag, so that the settling run's quiet cycles could run beside it. The pump side and the settling run read the same lag to 0.01 ps (16.70 ps at tt), but the transistor run's reference moved by those 0.01 ps and agreement_pct went from 18.62 to 18.65 at tt (a run of aad8c97 in build/sim/loop_tt, which the final run replaced). We undid it, because agreement must not lose anything.
3. The load fit now runs beside a lane of the pump side, the filter step and the sense run, one after another, where the filter and sense runs used to follow it as a pair. Every deck is the one it was, with the same time points.

We also checked the solver. Of a 17.4 s analysis of one fit, 15.5 s is matrix load (the PSP models) and 1.3 s factor and solve, and `option sparse` ran as fast as the default (19.5 against 19.3 s in all), so no solver option helps.

The settling run gets no early stop. The plan asks for at least 150 cycles and the run has exactly 150 after its quiet ones, and held_cycles is the count of held cycles at its end, which is not known before the last cycle.

**Result.** Every loop figure is the one before to the last digit at all three corners, and the transistor and settling runs have the same time points (24 488 and 40 912 at tt, 25 080 and 41 048 at ss_hot, 24 058 and 41 170 at ff_cold). The bench is within D4 with its present cost, since no corner took more than 11.4 minutes on this shared machine, before or after. The change saves the filter and sense runs' 8 s of wall time a corner, and the CPU figures move with the machine's load far more than that (the ff_cold fits took 191.2 CPU-s before and 237.6 after, with the same runs).

| Corner | Run | held | count | correction | order | power (mW) | agreement (%) | CPU: fits, transistor, settling (s) | Wall: prepare, runs, model, all (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | build/sim/loop_tt_before | 123 | 0 | 0.4546 | 0 | 21.989 | 18.62 | 198.9, 509.4, 268.0 | 171, 512, 2, 685 |
| tt | build/sim/loop_tt | 123 | 0 | 0.4546 | 0 | 21.989 | 18.62 | 155.9, 382.5, 204.5 | 126, 383, 2, 510 |
| ss_hot | build/sim/loop_ss_hot_before | 121 | 0 | 0.4303 | 0 | 17.081 | 19.46 | 256.9, 371.7, 205.9 | 230, 372, 2, 605 |
| ss_hot | build/sim/loop_ss_hot | 121 | 0 | 0.4303 | 0 | 17.081 | 19.46 | 211.8, 368.0, 174.8 | 177, 368, 2, 548 |
| ff_cold | build/sim/loop_ff_cold_before | 121 | 0 | 0.4549 | 0 | 26.461 | 16.71 | 191.2, 422.5, 208.1 | 168, 423, 2, 593 |
| ff_cold | build/sim/loop_ff_cold | 121 | 0 | 0.4549 | 0 | 26.461 | 16.71 | 237.6, 417.0, 211.7 | 205, 417, 2, 624 |

**Run.** `signoff sim signoff/cooqclk.toml loop --corner CORNER --samples 0 --out build/sim/NAME`, schematic netlists, one corner at a time, two ngspice processes side by side, on a machine shared with other benches. The runs before at ss_hot and ff_cold ran from an export of the tree before the change (build/before_tree, the same netlists), and their wall times come from their files' times. The runs after ran the bench of cfa1b9d and print their own wall times. Its lane helper was simplified afterwards, and a tt run of the final bench (build/sim/loop_tt_final) gave every figure again, in 748.1 CPU-s (145.8, 386.5 and 215.8) and 505 s. The solver check ran one fit deck of build/sim/loop_tt_before with `rusage all`, with and without `option sparse` (build/exp/klu, not committed).

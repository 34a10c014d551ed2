# Quadrature trim: a detector residual common to both chops stays in the spacings

**Seen.** The first version of the logic bench's detector_offset case had the decision flip at +0.6° of B lateness with chop low and at -0.4° with chop high, that is the two-step offset that chopping swaps plus 0.1° common to both. The trim settled at 0.72° against 0.6°. With the offset at +0.5° and -0.5° alone the case settles at 0.14°.

**Cause.** The mean of the chop-low and chop-high codes cancels only the part of the offset that changes sign with chop. A common residual r balances each selection at r degrees of lateness, and with all three selections biased alike the spacings i to q, q to ib, ib to qb and qb to i settle at 90° + 3r, 90° + r, 90° - r and 90° - 3r. With r = 0.1° that is 0.3°.

The rest of the 0.72° comes from the tracking passes, not from the rounding. In the residual case the continuous balance points are codes 29.1, 49.5, 24.5 (q, ib, qb) for the chop-low pass and 16.6, 32.8, 12.0 for the chop-high pass, whose mean 22.8, 41.2, 18.3 would round to 23, 41, 18 and give 0.34°. A Python copy of qtrim's decisions on the bench's quadrature model (not committed), which ends at the same codes as the RTL, shows that the passes instead end in a dither where all three codes step up and down together (29/30, 50/51, 25/26 and 17/18, 34/35, 13/14). A step of every code at once hardly changes what the detector sees, because the ib selection compares ib with the mean of q and qb, and the q and qb selections see only half of it. Such a dither is stable, and where it settles depends on the path into it. Both passes settled 0.4 to 1.7 codes above their balance points, the means came out at 23.5, 42.5 and 19.5, and rounding them up gave 24, 43, 20 and 0.72° on qb to i.

**Attempt 1.** None in the logic. The detector bench should give its offsets in degrees of lateness for each chop, and the quadrature row is judged on the qdiv curves with those offsets. The logic bench keeps both cases, detector_offset with the opposite offsets only (passes) and detector_offset_residual with +0.6°/-0.4° (listed miss).

**Attempt 2, the reversal rule.** A code counted as reversed twice only when its last two steps were both reversals, so that a code still drifting between reversals starts its count again. The residual case settled exactly as before (0.72°, codes 24, 43, 20), because the in-phase dither reverses every code at every step, and both rules end each pass in the same round. detector_offset became ready 0.11 µs later.

**Attempt 3, the precision of the code mean.** Each pass kept the sum of the last four values of each code in place of two, and the trim took the mean of the eight values. The residual case gave 0.72° and codes 24, 43, 20 again, because the last four values of a period-two dither have the same mean as the last two.

Neither change is kept. We also ran the Python copy on 4000 parts with mismatch within ±6° a phase, chop offsets within ±0.5° and a common residual within ±0.1°. The present logic ends 18 of its 3919 finished parts above 0.6°, and 81 parts have a pass that does not finish within 24 rounds. The mean of the two passes' exact balance points, rounded in the same way, never exceeds 0.42°. Five other decision orders moved the residual case to between 0.34° and 0.58° and put 12 to 26 parts above 0.6°, so an order that passes this case does so by chance, and we kept the present one. A decision by single code steps of 0.24° resolves each selection's lateness only to about half a step, and the detector's geometry magnifies that along the in-phase direction. A finer trim step, or a residual well below 0.1°, is what would meet 0.6° with margin.

One order is worth a note for the pass limit rather than for this case. Deciding ib twice a round (q, ib, qb, ib) left 5 parts unfinished in place of 81, with 16 above 0.6°, at about 11 % more decisions.

**Run.** `signoff sim signoff/cooqclk.toml logic --out build/sim/logic` (Icarus RTL simulation, behavioural quadrature plant), on this tree and on copies of it with the change of each attempt. The testbench prints the codes at ready.

| Attempt | Change | detector_offset_residual | detector_offset | failures | CPU |
|---|---|---|---|---|---|
| 1 | none | 0.72°, ready at 7.75 µs, codes 24, 43, 20 | 0.14°, 7.88 µs, codes 21, 39, 17 | 1 | 20.5 s |
| 2 | reversal counted only on consecutive reversals | 0.72°, ready at 7.75 µs, codes 24, 43, 20 | 0.14°, 7.99 µs, codes 21, 39, 17 | 1 | 21.6 s |
| 3 | mean of the last four values of each pass | 0.72°, ready at 7.75 µs, codes 24, 43, 20 | 0.14°, 7.88 µs, codes 21, 39, 17 | 1 | 18.6 s |

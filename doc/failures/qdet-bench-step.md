# qdet bench: the reading against the logic clock phase came from the time step

**Seen.** The committed detector missed the row against the logic clock phase at every corner (0.143 deg at tt, limit 0.1). In a hand deck of sel 1 at +0.5 deg, its reading was +5.23, +7.65, +6.62 and +7.48 mV with the logic clock moved by 0, a quarter, a half and three quarters of an output period. The window edges stayed within 1 ps of 62 and 68 ps after A in all four windows, so the window timing did not move.

**Cause.** The time step. The same deck with a smaller largest step, or with a tighter reltol, gave a spread of 0.03 deg or less:

| Step | Readings at the four phases (mV) | Spread (deg) | CPU-s |
|---|---|---|---|
| 10 ps | +5.23 +7.65 +6.62 +7.48 | 0.13 | 70.8 |
| 10 ps, reltol 1e-4, vntol 1e-7 | +4.49 +4.36 +4.68 +4.38 | 0.017 | 233.8 |
| 7 ps | +3.81 +4.29 +4.16 +3.68 | 0.03 | 89.2 |
| 5 ps | +4.06 +4.27 +4.28 +4.15 | 0.011 | 112.1 |
| 3 ps | +4.01 +4.14 +4.24 +4.04 | 0.012 | 174.5 |

The 10 ps step also moves the reading itself by 1 to 3.5 mV, about 0.05 to 0.2 deg of balance. The window with half a period of shift spans 17 output periods, the others 16, which accounts for only about 0.01 deg.

**Fix.** The bench runs with a 7 ps step. The qdet bench at tt then reads 0.049 deg against the logic clock phase and meets every row, at 252.3 CPU-s, where the 10 ps step took 202.2 CPU-s in a run at the same time (build/qdet/tt10). Resuming the phases 0.7 ns before clk rises instead of 1 ns then brings tt to 230.6 CPU-s with the same figures within 0.01 deg at tt and ff_cold (build/qdet/tt7b and ff_cold7b). At ss_hot, where the window cuts into a pulse, the residual moved from +1.00 to +0.82 deg between the two. The detector deck of the qdiv bench keeps its 10 ps step. Rerun with 7 ps on the tt copies and the committed cell, its offsets move by 0.01 to 0.02 deg only (+0.266, +0.220, +0.208 and +0.237, +0.226, +0.230 deg with 10 ps, +0.277, +0.236, +0.227 and +0.248, +0.242, +0.249 deg with 7 ps, 70.7 and 73.5 CPU-s), so it needs no change.

**Run.** The qdet bench's deck cut to five windows (the settling window, then sel 1 with chop low at +0.5 deg and the four logic clock phases), committed cell, tt, schematic, with the step and tolerances of the table (build/hand/ph_*). The bench figures come from `signoff sim benches/qdet.toml qdet --corner tt --samples 0 --out build/qdet/tt7`.

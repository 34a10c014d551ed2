# model: ss, −40 °C, 1.14 V misses phase margin and the trim

**Seen.** At the crossing ss, −40 °C and 1.14 V the model bench gives 3.374 MHz of
bandwidth but 54.62° of phase margin against 55°, and all three cold starts end in
trim_fail, so lock_us is not printed (`signoff sim signoff/cooqclk.toml model --corner
ss_hot --at temp=-40 --samples 0 --out build/cross/model_ss_cold3`, schematics, 252
CPU-s). Before this round the bench stopped earlier there, in its divider run.

**Cause.** Two of the divider's figures at this crossing.

- The loop delay is the longest of any run: tdiv 1.507 ns and tpump 0.771 ns, with
  Kvco at 172.5 MHz/V on band 17. That costs the margin, as at ss_hot (55.27°).
- The phase buffers no longer swing rail to rail there, and the trim loads barely move
  the phases. From code 32 to code 0 the divider run reads q 87.68 to 85.96°, ib
  175.37 to 175.95° (the wrong way) and qb 267.01 to 265.82°, against about 8° at tt,
  while code 32 already leaves 3.0° of quadrature error. The search cannot balance
  that and reports trim_fail, as it should.

The divider run itself needed a change first: ck_i starts late at this crossing, and the
first div edge came at 10.49 ns, after the 9.5 ns of the trim states. The run now goes
on until div has risen.

**Fix.** None in the model. The trim range at ss and −40 °C is qdiv's
(crossing_ss_cold_qdiv), and the loop delay is the divider's and the pump's.

**Run.** As above. The other figures there: lock band 17 at 0.550 V, icp 349.3 and
351.0 µA, R 12.42 kΩ, C1 19.14 pF, C2 1.348 pF, drift −20.4 MHz, drift vctrl 0.424 to
0.977 V (window top 0.84 V).

## Attempt 2, on the merged tree

**Seen.** On the merged tree the crossing read pm_deg 54.77 with tdiv 1.73 ns, and all
three cold starts still ended in trim_fail (build/cross3/model_ss_cold, from the first
CI round). The qdiv bench at the same crossing, on the same divider, reads 0.21° a code
on every trim and finishes its search (build/cross3/qdiv_ss_cold2).

**Cause.** The model's reading of the trim range, not the divider's reach. The divider
run read code 32 over 3.8 to 6 ns after the tank's start. At this crossing the phases
are still settling then: q moved from 86.8° to 90.1° and ib from 173.1° to 180.1° within
that window, so the average came out at 87.60°, 174.97° and 266.90°, up to 5° short of
the settled 90.1°, 180.1° and 269.5°. The slopes through code 0 (81.41°, 171.46°,
261.39°, which had settled) were then 0.11 to 0.19° a code, and the search needed ib
codes past 63.

**Fix.** Code 32 now holds for 7.5 ns and code 0 for 3.5 ns, and each is read over the
last 2.2 ns of its state, that is from 1.3 ns after a change. The bench prints the
positions at both codes and trim_settle_deg, the largest change between the two halves
of any reading window.

**Run.** `signoff sim -j 1 signoff/cooqclk.toml model --corner ss_hot --at temp=-40
--samples 0 --out build/cross/model_ss_cold` (schematic and model run, 314 CPU-s on the
shared machine). Code 32 reads 89.97°, 180.10° and 269.73°, code 0 81.52°, 171.45° and
261.34°, trim_settle_deg 0.28, and every cold start reaches ready on the measured
detector offsets (+0.46 to +1.78°), so lock_us reads 7.870 µs. The phase margin stays at
54.77° with tdiv 1.729 ns and tpump 0.770 ns. The loop equations give 55.0° once tdiv
falls to 1.536 ns with the same filter and pump, so the remaining miss belongs to the
divider's delay.

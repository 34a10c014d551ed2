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

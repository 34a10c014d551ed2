# model: the bench spent twice its CPU target

**Seen.** The model bench took 408 CPU-s at tt against its 200 (`signoff sim
signoff/cooqclk.toml model --corner tt --samples 0 --out build/sim/model_tt`). By run:
logic build 19 s, bands 71 s, pump 22 s, drift_cold and drift_hot 26 s, divider 100 s,
drift_low and drift_high 41 s, and the three cold starts 131 s.

**Cause.** Two kinds of waste.

- The behavioural decks took small steps they did not need. A cold start spent about
  150 time points on every 5 ns reference cycle: some 50 on the wide flag's node, which
  decayed with 100 ps between pulses and was followed by the error control down to
  microvolts, about 20 on the reference's falling edge, which nothing reads, and the rest
  at reltol 1e-4 around the pump pulses. The drift runs used 20 ps steps at reltol 1e-5.
  ngspice also saved every node of these decks at every point.
- The divider run held five trim states after the start, 18 ns with tspc_div16 and its
  dummies at about 5 CPU-s a nanosecond. The cold start's trim search needs only the
  sign of each decision near code 32, which a slope from two codes gives.

**Fix.** The wide flag decays with 1 ns (under 40 mV left for the next pulse), the
reference of the cold start falls in 1 ns, and each behavioural deck saves only its
probes. The cold start runs at reltol 1e-2 with steps of at most 200 ps, and the drift
runs at reltol 1e-3 with 200 ps. The divider run holds codes 32 and 0 (9.5 ns, for its
first div edge at 8.3 ns at ss_hot) at 5 ps steps, and the trim draws, outside CI, take
all five codes. The pump currents come from one DC sweep of an index instead of 15
operating points, each of which needed gmin stepping at ff_cold. The pump timing run
uses 10 ps steps, and the logic is compiled at -O0. Each change was checked on one deck
at tt against the deck before it:

| Deck (tt) | Before | After |
|---|---|---|
| cold start at 200 MHz | ready at 6.9536 µs, vctrl 0.5377 V | ready at 6.9536 µs, vctrl 0.5379 V |
| drift_high | vctrl 0.7375 and 0.9124 V | vctrl 0.7376 and 0.9118 V |
| divider, 5 ps against 3 ps | tdiv 859.6 ps, tank lag 45.1 ps | tdiv 859.4 ps, tank lag 44.9 ps, positions within 0.011° |
| pump_timing | tpump 568.9 ps, reset 453.2 ps | tpump 569.8 ps, reset 454.1 ps |

We also tried 5 ps steps on the drift oscillators. They moved the band by −14 MHz
through the trapezoidal rule's frequency error and the drift by 0.2 MHz for 10 % less
CPU, so those runs stay at 3 ps like the band run.

**Run.** `signoff sim signoff/cooqclk.toml model --corner CORNER --samples 0 --out
build/sim/model_CORNER`, first attempt at the target:

| Run | model_cpu_s | bands | divider | cold starts | pm_deg |
|---|---|---|---|---|---|
| tt, before | 408 | 71 | 100 | 131 | 56.337 |
| tt, behavioural decks and two trim codes (model_tt3) | 229 | 70 | 57 | 36 | 56.336 |
| tt, divider at 5 ps (model_tt4) | 167 | 50 | 31 | 31 | 56.336 |
| ss_hot | 200 | 62 | 35 | 38 | 55.267 |
| ff_cold | 201 | 69 | 32 | 34 | 55.463 |
| ff_cold, pump sweep (model_ff_cold2) | 204 | 71 | 40 | 35 | 55.463 |
| tt, divider run on until div is high (model_tt5) | 155 | 48 | 29 | 30 | 56.336 |
| ss_hot, the same (model_ss_hot_final) | 194 | 61 | 35 | 38 | 55.267 |
| ff_cold, the same (model_ff_cold_final) | 207 | 63 | 45 | 37 | 55.463 |
| ff_cold, divider run stops once div has risen (model_ff_cold_final2) | 178 | 56 | 35 | 27 | 55.463 |
| tt, the same (model_tt6) | 162 | 44 | 27 | 35 | 56.336 |

lock_us, bw_mhz and the drift figures stayed the same. With the present bench the target
is met at every corner (162, 194 and 178 s), but not with much room: the band run alone
varied from 44 to 71 CPU-s between identical runs on the busy machine. The transistor runs
(bands, divider and the two drift oscillators, about 120 to 140 CPU-s) are at the steps
their frequency readings need, and every segment of them is read by a figure.

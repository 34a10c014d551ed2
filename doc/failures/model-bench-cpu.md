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
first div edge at 8.3 ns at ss_hot), and the trim draws, outside CI, take all five
codes. The pump timing run uses 10 ps steps, and the logic is compiled at -O0. Each
change was checked on one deck at tt against the deck before it:

| Deck (tt) | Before | After |
|---|---|---|
| cold start at 200 MHz | ready at 6.9536 µs, vctrl 0.5377 V | ready at 6.9536 µs, vctrl 0.5379 V |
| drift_high | vctrl 0.7375 and 0.9124 V | vctrl 0.7376 and 0.9118 V |
| pump_timing | tpump 568.9 ps, reset 453.2 ps | tpump 569.8 ps, reset 454.1 ps |

**Run.** The bench then took 229 CPU-s at tt with the same bw_mhz, pm_deg (56.336°
against 56.337°) and lock_us (7.132 µs) (`--out build/sim/model_tt3`). The transistor
runs (bands, divider, pump and the two drift oscillators, about 155 CPU-s) are at 3 ps
steps, which the frequency readings need, and every segment of them is read by a figure.

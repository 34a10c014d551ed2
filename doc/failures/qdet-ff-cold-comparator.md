# latch_cmp: no decision at ff_cold

**Seen.** At ff_cold the capacitors end a window at 0.32 to 0.36 V, and latch_cmp's output stayed low in all 21 windows of the qdet bench, so six of the twelve decisions at 0.5 deg had the wrong sign. The capacitor readings themselves were fine (gain 23.9 mV/deg, residual 0.074 deg). Run build/sim/qdet_ff7.

**Cause.** The sink current rises and the cap_cmim falls at ff_cold, so 16 or 17 pulses swing each capacitor by about 0.87 V instead of 0.47 V at tt. At -40 C the StrongARM's NMOS input pair then has less gate voltage than its threshold and never pulls either side down.

**Fix.** Not made yet. Either the sink current must follow the capacitor and the supply (a bias from an rppd in series with a cap_cmim-sized reference, or a smaller nominal swing), or the comparator needs a PMOS input pair that works down to 0.3 V.

**Run.** `signoff sim signoff/cooqclk.toml qdet --corner ff_cold --samples 0 --out build/sim/qdet_ff7`.

**Attempt 1.** The sinks now take about 100 uA instead of 160 uA, and latch_cmp has inverters between the StrongARM and its latch (doc/failures/latch-cmp-memory.md). At ff_cold the capacitors now end a window at 0.51 to 0.53 V and every decision at -0.5 and +0.5 deg has the right sign (residual +0.19 deg, gain 10.4 mV/deg; `signoff sim benches/qdet.toml qdet --corner ff_cold --samples 0 --out build/qdet/ff_cold`, 349.9 CPU-s). This note's fault is mended.

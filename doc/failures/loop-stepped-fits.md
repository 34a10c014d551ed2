# loop: a stepped fit does not read what a lone fit reads

**Seen.** To cut the fits' CPU we tried one transient on band 16 at tt that starts at vmid, as a lone fit does, and then steps vctrl to vmid - 0.1 V and vmid + 0.1 V, 3 ns each, reading the last nanosecond of each dwell. The first point matches its lone fit exactly, since it is the same run up to 3 ns. The stepped points do not.

| vctrl | Lone fit | Stepped | Difference |
|---|---|---|---|
| 0.6 V (the start) | 6.403182 GHz | 6.403182 GHz | 0 |
| 0.5 V (step of -0.1 V) | 6.387162 GHz | 6.388627 GHz | +229 ppm |
| 0.7 V (step of +0.2 V) | 6.418984 GHz | 6.417685 GHz | -202 ppm |

The lock curve through the stepped points puts vlock 1.9 mV lower (0.57811 against 0.58003 V) and Kvco 8.9 % lower (145.41 against 159.54 MHz/V), with k2 at -2.6 against -10.9 MHz/V². The model takes Kvco and k2 from this curve, and agreement_pct has 1.4 % of room at tt, so the stepped curve can't be used. The stepped run took 50.5 CPU-s for its 9 ns and the three lone fits 65.5 CPU-s.

**Cause.** A step on vctrl reaches the varactor gates through the varactors' own capacitance, against the 400 fF coupling cap_cmim, and 1.5 ns after a step of -0.1 V the gates sat 11 mV low. They go back to vvar through their 5.7 kΩ rppd while vvar itself is pulled and recovers over about 10 ns, so the tank reads a vctrl that lags the step. At 0.5 V the lag fell only from +299 ppm after 1.5 ns to +267, +248, +229 and +200 ppm after 2, 2.5, 3 and 4 ns. A dwell long enough to lose it costs more than a lone fit.

A lone fit's start is cheap. Of a 19.5 CPU-s fit at tt, the operating point took 2.5 s and reading and expanding the netlist 3 s (ngspice's `rusage all`), and the tank reads right 2 ns after its kick. A stepped point that needs 3 ns of dwell saves only the operating point and the netlist, and runs in series where two lone fits run side by side.

**Attempts.**
1. vctrl steps of 1.5 to 4 ns: the table above, and the lags by dwell.
2. Each stepped point moved by the mean gate voltage of its read window against the start's, times Kvco. This left +51 ppm at 0.5 V and +154 ppm at 0.7 V, because the mean gate voltage under the tank's swing does not stand for what the varactors see.
3. Band steps at vmid. Setting bit 0 (band 16 at 0.7 V to band 17 at 0.6 V) read within +18 ppm of the lone fit after 2.5 ns and +4 ppm after 3 ns, but a step from 17 to 15, which turns bits 1 to 3 on, was still -1105 ppm off after 5 ns. Where it reads right it costs as much as a lone fit, so the search gains nothing.

**Fix.** The fits stay one transient a point, and the loop bench keeps its cost (doc/failures/loop-ci-budget-fix.md). `python3 benches/pll.py steps tt` repeats the comparison of the lock curve (build/steps_tt).

**Run.** `python3 benches/pll.py steps tt` (build/steps_tt, schematic, the header that `pll.py whole` writes, 3 ps steps, band 16, tank kick centred on 0.546 V) gives the table. The lags by dwell and attempts 2 and 3 come from hand runs of the same decks with more segments, each beside lone fits of its points: vmid, vmid - 0.1 V, vmid, vmid + 0.1 V with gate and vvar probes (build/exp/gates_tt, 67.1 CPU-s for 12 ns), and the same followed by band 17 and band 15 at vmid (build/exp/steps_tt, 119.9 CPU-s for 24 ns). Those two folders are not committed.

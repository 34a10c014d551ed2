# pump: static offset of up to 29 ps over the mismatch samples

**Seen.** Over CI's five pump samples at tt the static offset read 5.7 to 29.4 ps, against the plan's 20 ps, so one sample in five would miss the held rule. The up/down match of those samples read 1.38 to 2.75 %, but it came from a second pump in the deck, which is another draw than the pump that set the offset.

**Cause.** Three things added up. The pump's mirrors (0.5 um long) gave an up/down sigma of 1.37 % over 12 seeds of the currents deck, which is 7 ps over the 0.5 ns reset pulse. The bench read the dummy node while it still recovered from the operating point (doc/failures/pump-dummy-start.md) and took the pump's charge over a part of a tank period (doc/failures/pump-charge-window.md). And the tank added 7 to 12 ps to the offset of the nominal run and of every sample against the pump-only run (build/sim/v6_samples). We take it to be the dummy buffer's input pairs rectifying the tank's ripple on vctrl, because dum must sit on vctrl within a mV or so (about 1.4 ps a mV, from sample 1's pump-only runs in doc/failures/pump-dummy-start.md) and filtering the pairs' input halved the tank's share.

**Fix.** Three attempts on the pump, each run with the bench's decks at tt.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | mirror devices MN1, MN3, MN5, MP1 and MP5 at twice the length and width (L = 1 um) | up/down sigma 0.68 % over the same 12 seeds, 0.40 to 0.83 % over CI's samples; offsets 9.5, 15.3, 1.4, 22.2 and 29.2 ps with the bench's earlier start | mc (currents deck, seeds 1 to 12), build/sim/v5_samples |
| 2 | dummy buffer at twice the tail current and width | dum within 1.3 mV of attempt 1 and the charge within 1 fC in every sample, so not kept | p1 (pump-only deck, nominal and samples 1 to 5) |
| 3 | buffer input through 5 kOhm and 0.2 pF (RS, CS) so the pairs see vctrl without the tank's ripple | the tank's share of the offset at tt fell from +9.6 to +4.7 ps | build/sim/v6_samples (tt) and build/sim/rc_tt |

Attempts 1 and 3 are kept, together with the two bench fixes. The final runs are below (schematic, bench benches/pump.py through `signoff sim`, samples at tt).

| Run | static_offset_ps (signed) | pump-only run (ps) | cp_mismatch_pct (signed) | leak_ua | spur_dbc | ref_to_pump_ns | lock voltage, band | pump_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | +1.54 | -3.09 | -0.30 | 0.0001 | -60.9 | 0.574 | 0.682 V, 16 | 58.8 |
| ss_hot | +3.17 | +6.66 | -0.26 | 0.0009 | -58.0 | 0.795 | 0.565 V, 17 | 44.9 |
| ff_cold | -1.54 | -7.34 | +0.02 | 0.0002 | -64.2 | 0.419 | 0.692 V, 13 | 69.1 |
| tt sample 1 | +6.14 | +1.85 | +0.83 | 0.0002 | -63.7 | 0.572 | 0.506 V, 15 | 66.9 |
| tt sample 2 | -0.82 | -5.46 | -0.76 | 0.0001 | -60.6 | 0.583 | 0.642 V, 16 | 48.7 |
| tt sample 3 | +4.20 | +2.84 | -0.79 | 0.0000 | -60.8 | 0.577 | 0.717 V, 16 | 53.5 |
| tt sample 4 | +5.39 | +2.82 | -0.50 | 0.0001 | -61.9 | 0.577 | 0.579 V, 16 | 45.9 |
| tt sample 5 | -4.62 | -6.87 | +0.40 | 0.0002 | -63.6 | 0.568 | 0.531 V, 15 | 48.2 |

Offsets are div minus ref at the pfd pins, the worse of the lock run's two read cycles. The tank's share, the lock run against the pump-only run, is now -3.5 to +5.8 ps. The pump current over the vctrl window reads 403 to 410 uA at tt, 339 to 348 uA at ss_hot and 479 to 486 uA at ff_cold, within 1 % of the first cut's (401 to 409 uA at tt), so Icp and the loop's bandwidth are unchanged. The pump and its bias draw 1.83 mW at tt in the lock run (1.88 before). The samples' lock voltages spread from 0.51 to 0.72 V because the tank deck's oscillator is another mismatch draw than the lock run's.

**Run.** mc: the bench's currents deck at vctrl = 0.68 V with the kit's mismatch libraries, seeds 1 to 12, by hand (build/mc). p1: the bench's pump-only deck of each sample, by hand (build/study/p1). The final runs: `signoff sim signoff/cooqclk.toml pump -j 1 --corner tt --samples 5 --out build/sim/final_tt`, and the same with `--corner ss_hot --samples 0` and `--corner ff_cold --samples 0`.

**Later.** In the clean-clone CI run of 3c94849, with the new oscillator bank and the
lpf's 0.45 pF C2 in the deck, the five samples read 9.59, 20.38, 0.74, 2.48 and
8.46 ps, so sample 2 misses the 20 ps row by 0.38 ps. The mismatch draws fall on other
devices once the netlist changes, and the match left little room. Not mended.

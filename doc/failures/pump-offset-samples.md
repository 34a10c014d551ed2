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

## Attempt 4: the pfd's flip-flops

**Seen.** In the clean-clone CI run of 39e61a1, with the new oscillator bank and the lpf's 0.45 pF C2 in the deck, the five tt samples read 9.59, 20.38, 0.74, 2.48 and 8.46 ps, so sample 2 missed the 20 ps row. The same bench on this tree repeats them exactly (signed +9.59, -20.38, -0.74, +2.48 and -8.46 ps, nominal -4.01 ps, build/sim/base_samples). In sample 2 the up/down currents match within 0.25 % at the lock voltage, which is about 1 ps over the reset pulse, and the leak is 0.0002 uA, so neither sets the offset.

**Cause.** We split sample 2 by device group. A copy of the kit's mismatch libraries scales every drawn deviation by the instance's mm_ok, and a group is switched off with mm_ok = 1e-6 rather than 0, because a zero variation skips the draw and hands every later device another number. A listing of the expanded netlist confirmed that only the scaled group's values move. The runs below are the bench's pump-only deck of sample 2 at a 5 ps step (the bench uses 40 ps there, see below), each with one group's mismatch on.

| Mismatch on | Offset | Change against none |
|---|---|---|
| none | -3.00 ps | |
| every device (the sample) | -13.69 ps | -10.69 ps |
| up flip-flop (sg13g2_dfrbp_1) | -10.20 ps | -7.20 ps |
| down flip-flop | -8.15 ps | -5.15 ps |
| both flip-flops | -15.31 ps | -12.31 ps |
| both flip-flops, no length or width error | -12.02 ps | -9.02 ps |
| rest of the pfd (input buffers, reset, output inverters) | | -0.09 to +0.70 ps each |
| tspc_div16's buf_2 on div | -3.17 ps | -0.17 ps |
| pump mirrors and cascodes | -1.93 ps | +1.07 ps |
| switch drivers, switches, dummy buffer | | -0.39 to -0.28 ps each |
| bias, lpf | | 0.05 ps at most |

The offset is the pfd's, not the pump's. A static phase offset follows any difference between the two flip-flops' clock-to-q delay less their reset-to-q delay, and the kit cell is built of 0.42 um by 0.13 um devices, whose threshold sigma is about 17 mV for the NMOS. The kit also draws a length error of 2 nm sigma for every device whatever its width, which is 1.5 % at 0.13 um and gave about a quarter of the flip-flops' share here.

Nothing in the pump changed with the bank and C2. The bias cell's vvar divider changed (two resistors became three, and the replica MR joined), and because bias comes first in instance order, every later device now draws other numbers, so the five samples are five new draws. With C2 put back at 0.75 pF and the same draws, the lock run reads -17.57 ps on sample 2 and +12.83 ps on sample 1 (against -20.38 and +9.59 ps), so the smaller C2 moves both by about -3 ps. That helps sample 1 as much as it hurts sample 2, and C2 is not what makes sample 2 miss. The lock run adds a share of its own to the pump-only offset, 4.5 ps rms over the five samples about the nominal's, which we have not traced. The dummy buffer's 9.2 mV at ss_hot was not looked at, because the dummy buffer moves sample 2 by only 0.3 ps.

The bench itself carries some numerical error. Its pump-only run, which only places div for the lock run, reads -5.2 ps at tt and -5.1 ps at ff_cold with its 40 ps step, and -3.0 and -13.3 ps at 5 ps. The lock run's 8 ps step against 4 ps moves the offset by about 2 ps (ff_cold -1.83 and -2.99 ps against -0.24 and +0.18 ps, sample 2 -20.38 and -19.59 ps against -18.21 and -19.17 ps). The bench was left as it is, because a finer step would add CPU to every run.

**Fix.** The pfd's two flip-flops are now our own cell, pfd_ff, the kit's dfrbp_1 transistor for transistor with D tied high and every width four times the kit's at the kit's length. That halves the threshold sigma of each device. It does nothing for the length error, and longer devices were not kept (below). The larger clock pins load the matched input buffers more, which moved the nominal offset, so the dummy load on refd grows by an inv_1 beside the inv_2 to bring it back. The pump, bias, lpf and the pump's output capacitance are unchanged.

We compared the flip-flop sizes on the same draws: scaled copies of the kit cell keep the device count and order, so each sample gets exactly the same random numbers. Spreads are the rms of the offsets about each design's own nominal.

| Flip-flop devices | Pump-only run, samples 1 to 5 | Lock run, samples 1 to 5 and seeds 6 to 11 |
|---|---|---|
| kit, 0.42 to 1.12 um by 0.13 um | 6.0 ps | 7.8 ps |
| four times the width | 3.2 ps | 5.9 ps |
| eight times the width | 3.9 ps | not run |
| twice the width and length | 4.8 ps | not run |
| four times the width, twice the length | 4.6 ps | not run |
| four times the width, buf_4 input buffers | 2.7 ps | not run |

Eight times the width and the longer devices load the buf_1 input buffers so much that the buffers' own mismatch comes back, and buf_4 inputs shifted the nominal by 12 ps, which the dummy load would have to undo at every corner. In the lock run the gain is smaller than in the pump-only run, because the lock run's own share stays. Sample 2 moves from 16.9 ps below its nominal to 11.8 ps below it.

The bench on the committed schematic is below (schematic, benches/pump.py through `signoff sim`). The samples are other draws than before, because the pfd's device count changed.

| Run | static_offset_ps (signed) | pump-only run | cp_mismatch_pct | spur_dbc | ref_to_pump_ns | pump_cpu_s |
|---|---|---|---|---|---|---|
| tt | +3.97 | +4.25 | 0.08 | -56.5 | 0.608 | 45.5 |
| ss_hot | +6.52 | +14.08 | 0.12 | -53.2 | 0.816 | 54.3 |
| ff_cold | -1.58 | -5.51 | 0.30 | -59.4 | 0.441 | 71.7 |
| tt sample 1 | +5.29 | +7.73 | | -58.1 | 0.606 | 54.9 |
| tt sample 2 | +16.31 | +11.82 | | -58.0 | 0.607 | 49.1 |
| tt sample 3 | +8.13 | +2.72 | | -57.6 | 0.606 | 46.9 |
| tt sample 4 | +5.04 | +5.03 | | -58.2 | 0.602 | 47.9 |
| tt sample 5 | +9.26 | +6.97 | | -57.5 | 0.603 | 49.2 |

Before the change the corners read -4.01, -3.22 and -2.99 ps, the spur -58.3, -55.1 and -61.2 dBc and the reference-to-pump delay 0.576, 0.795 and 0.421 ns. The extra 20 to 32 ps of pfd delay costs about 0.04 degrees of phase margin at 3.3 MHz. The six extra seeds on the committed schematic (tt lock run at the nominal lock voltage and div placement) read -14.4, +10.1, -8.0, -1.1, -13.0 and +3.3 ps against a nominal of -1.3 ps there.

The row is met on CI's five samples, but the spread is far from gone. About the nominal, the same-draw comparison leaves 5.9 ps rms and the committed schematic's eleven draws (the five samples and the six seeds) 8.0 ps rms. With a nominal of +4 ps and the limit at 20 ps, a run of five fresh draws would still miss the row 2 to 12 % of the time by a normal estimate, and any change that adds devices ahead of the pfd in instance order gives CI other draws. In the new sample 2 the lock run reads +16.31 ps with every device drawn, +13.90 ps with only the flip-flops' and the oscillator's deviations, and +6.94 ps with only the oscillator's (nominal +3.97 ps), so the flip-flops still give about 7 ps of it. The next levers are the length error of the flip-flops (longer devices with stronger input buffers, at some pfd delay), the pump mirrors (1 ps in sample 2) and the lock run's own share.

**Run.** Group split: build/study/prep.py, run.py and attrib.py (not committed), the bench's pump-only deck of sample 2 with the scaled libraries, about 20 CPU s each. Sizes: the bench's pump-only and lock decks of samples 1 to 5 and of seeds 6 to 11 (sample 1's header with the seed changed, nominal tt lock deck), with the pfd netlist edited, about 20 and 40 CPU s each. C2: the lock decks of samples 1 and 2 with C2 at 22.31 um square. Bench: `signoff sim -j 1 signoff/cooqclk.toml pump --corner tt --samples 5 --out build/sim/ff4_samples`, and `--corner ss_hot` and `--corner ff_cold` with `--samples 0` (build/sim/ff4_ss_hot, ff4_ff_cold). Before: the same commands on 39e61a1 (build/sim/base_samples, base_ss_hot, base_ff_cold).

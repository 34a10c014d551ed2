# loop: static phase offset too large and moving with vctrl

**Seen.** In the settling run at tt (transistor pfd, cp, lpf and bias driving osc_fit locked at 0.675 V) the divider edge settled about 24 ps ahead of the reference, against a lock window of ±25 ps. To see how the offset depends on vctrl we used a quicker probe. It holds vctrl with a source, reads the net pump charge per cycle at div delays of 0 and -20 ps, and takes the zero of the line through the two points. Before the fix it gave these offsets (div - ref, so a negative offset means div is early):

| Corner | vctrl 0.45 V | vctrl 0.6 V | vctrl 0.8 V |
|---|---|---|---|
| tt | -18.6 ps | -12.0 ps | +6.6 ps |
| ss_hot | -24.9 ps | -13.2 ps | +31.9 ps |
| ff_cold | -13.9 ps | -9.9 ps | +0.7 ps |

**Cause.** The up/down current mismatch across the reset pulse accounts for only a few picoseconds. The DC mismatch at tt changes by 1.2 % between 0.45 V and 0.8 V, which is about 4 ps over the 350 ps for which both switches conduct. We removed both reset delay buffers from the pfd as a test. The pulse at the pfd outputs shrank from 459 ps to 374 ps at tt, but the offset moved by less than 1.5 ps at every vctrl, so the pfd was left as it was. Most of the offset comes from two effects in the cp:

- The cross-coupled inverters on the switch gates held each crossing at vdd/2. At that level both switches of a pair are nearly off, because the PMOS sources sit near 0.7 V and the NMOS sources near 0.3 to 0.5 V. During the gap pout rose by 184 mV and nout fell by 256 mV (tt, vctrl 0.6 V), and the stored charge was then dumped into whichever side turned on next.
- dum does not follow vctrl closely enough. With the switches idle, dum - vctrl ran from +14 mV at vctrl = 0.4 V to -30 mV at 0.85 V (DC, tt), and pout and nout carry that step into vctrl at every switch edge. We replaced the buffer with an ideal follower in a test copy, and the tt offsets then became -7.8 ps at 0.45 V and +1.0 ps at 0.8 V. With the buffer they were -12.0 ps and +11.8 ps.

**Fix.** The cross-coupled inverter pairs on the four switch gates were removed, which shifted the offset by about +6 ps at every vctrl. The dummy buffer now runs at 100 uA for each pair instead of 25 uA, with its pairs and mirrors at L = 1 um. A larger dummy capacitor (4 pF) made no difference, so it stays at 1 pF. The pump's DC currents are unchanged at all three corners (388 to 404 uA, matched within 3.4 %), and the first pulse after enable still delivers 99.7 % (up) and 100.1 % (down) of the settled charge at tt. With the fix, the probe gives these offsets:

| Corner | vctrl 0.45 V | vctrl 0.6 V | vctrl 0.8 V |
|---|---|---|---|
| tt | -10.5 ps | -6.7 ps | +6.8 ps |
| ss_hot | -15.0 ps | -6.8 ps | +26.2 ps |
| ff_cold | -7.4 ps | -5.0 ps | +3.0 ps |

The closed loop improved as well (mean of the last 10 of 60 cycles):

| Run | Before | After |
|---|---|---|
| tt, locked at 0.675 V | -24.1 ps | -16.3 ps |
| ss_hot, locked at 0.57 V | -31.3 ps | -21.6 ps |

The target of ±8 ps over vctrl 0.45 to 0.8 V is still missed, most of all at ss_hot near the top of the window. Note that the probe reads more positive than the closed loop. At tt and 0.675 V it gives about -3 ps with vctrl held. When only the filter's zero node is held and vctrl is left free on R and C2, it gives -10.1 ps after the fix (and -17.1 ps before). The 60-cycle loop runs were still drifting by about +0.1 ps a cycle when they ended, so the free-vctrl figure is probably closer to the settled value. We have not traced the difference between held and free vctrl. Use the closed loop or the free-vctrl probe for absolute figures, and the held probe only for trends.

**Remaining work.** The next step is a dummy buffer with enough gain to keep dum within a few millivolts of vctrl, then switch-gate drive that makes before it breaks without an extra gate stage. The interlock we tried is in cp-steering-interlock.md. Skewing the up driver alone (inv_2 instead of inv_4 on the up switch gate) moved the free-vctrl offset by only +1.2 ps, so it was not kept.

**Run.** All runs are hand decks from the schematics, with the pump wire loads from spice/wires.sp. The closed loop used pfd, cp, lpf and bias with osc_fit (f0 = 6.4 GHz, kvco = 150 MHz/V, k2 = 0, cvctrl = 0.1 pF, tdiv = 1 ns), a 30 ps reference pulse through 100 Ohm and a +18 ps start. Each run took 194 to 237 s of wall-clock time on one thread. The probe used the same cells with div as a 30 ps pulse through 100 Ohm and integrated over two cycles after five. It took 30 to 50 s for each pair of delays (110 s with vctrl free, over 15 cycles). The DC figures come from a sweep of the cp alone with 100 uA into icp, and the dum figures from the same sweep with the switches idle.

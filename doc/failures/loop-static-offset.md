# loop: static phase offset moves with vctrl

**Seen.** In the settling run at tt (transistor pfd, cp, lpf and bias driving osc_fit with v0 = 0.675 V, 60 reference cycles from +18 ps) the error reached -26.4 ps and was -24.1 ps as a mean of the last ten cycles, still drifting by about +0.12 ps a cycle. The lock window is ±25 ps, so this is marginal. A quicker probe holds vctrl with a source and reads the net pump charge per cycle at div delays of 0 and -20 ps, and the offset is where the line through the two points crosses zero. It shows that the offset follows vctrl (schematic, present cp and pfd):

| Corner | vctrl 0.45 V | vctrl 0.6 V | vctrl 0.8 V | Slope (µA) |
|---|---|---|---|---|
| tt | -18.6 ps | -12.0 ps | +6.6 ps | 421 to 449 |
| ss_hot | -24.9 ps | -13.2 ps | +31.9 ps | 325 to 363 |
| ff_cold | -13.9 ps | -9.9 ps | +0.7 ps | 522 to 559 |

The sign is div - ref, so a negative offset means div is early. The slope is the pump current that the bias cell supplies at that corner. Note that the probe and the closed loop do not yet agree. The probe gives about -5 ps at 0.675 V where the loop gives -24 ps, and we have not found the cause. The closed loop remains the reference, and the probe is only good for trends.

**Cause.** The up/down current mismatch over the reset pulse is small. The DC mismatch changes by only 1.2 % between 0.45 V and 0.8 V at tt, which is about 4 ps over the 350 ps of overlap. Removing both reset delay buffers in the pfd shortened the pulse at the pfd outputs from 459 ps to 374 ps but moved the offset by less than 1.5 ps at every vctrl at tt. Most of the offset comes from the switch edges instead. Each steering pair is driven by complementary gates whose crossing is held at vdd/2 by the cross-coupled inverters. At that level the PMOS pair (sources near 0.7 V) and the NMOS pair (sources near 0.3 to 0.5 V) are both nearly off, so every transition breaks before it makes. During the gap pout rises by 184 mV and nout falls by 256 mV (tt, vctrl 0.6 V), and the charge is dumped as a spike (862 µA peak on the up side) into whichever side turns on next. Near the window ends the gap pushes the output cascodes out of saturation and some of that charge is lost. The up side loses charge at high vctrl and the down side at low vctrl, which matches the trend in the table. The down switch gate also crosses vdd/2 32 ps before the up switch gate when the pulse starts and 22 ps before it when the pulse ends.

**Fix.** Not fixed, so the cells are unchanged. The fix will need make-before-break drive on both steering pairs, with an edge skew that does not depend on vctrl. A first try interlocked each pair with cross-coupled NAND2 gates, so that each dummy switch turns off only after its main switch is on. That cut the pout and nout excursions to 60 mV and 100 mV. The extra gate stage was too slow into the inv_4 drivers of the 56 µm PMOS switches, though, and the up switch then turned on 100 ps after the down switch. The offset went to +80 ps at 0.6 V and +153 ps at 0.8 V (tt). Larger drivers (inv_8, buf_4) did not help (+93 ps at 0.6 V). The next step is to drive the switch gates with a limited swing, or to set the crossing level with skewed drivers so that no extra stage is needed, and to keep the two sides built from the same gates.

**Run.** All runs are hand decks from the schematics. The closed loop used pfd, cp, lpf, bias and the pump wire loads from spice/wires.sp, with osc_fit (f0 = 6.4 GHz, kvco = 150 MHz/V, k2 = 0, cvctrl = 0.1 pF, tdiv = 1 ns). Its reference was a 30 ps pulse through 100 Ω, and the run took 194 s of wall time for 60 cycles. The probe used the same cells with vctrl held by a source and div from a 30 ps pulse through 100 Ω. It integrated over two reference cycles after five, and took 30 to 50 s for each pair of delays.

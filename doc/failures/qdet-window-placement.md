# qdet: window edges inside the A to B pulse at ss_hot

**Seen.** At ss_hot the committed detector misses the residual (+1.13 deg) and the row against the logic clock phase. In a hand deck of sel 1 the window switch of path n opens and closes 62 to 69 ps after the rise of A at tt and 183 to 190 ps after it at ss_hot (times at the detector's clock inputs). The A to B pulse runs from 118 to 167 ps at tt and from 164 to 199 ps at ss_hot (half-supply crossings of the leading and trailing gates). At ss_hot both window edges therefore fall 20 to 26 ps inside an A to B pulse.

**Cause.** The retiming path from A (three tap stages, the picker, two stages, two flip-flops and the window drivers) takes about 375 ps at tt and 496 ps at ss_hot. It moves by about 120 ps between the two corners, while the gap between the end of the B to C pulse and the start of the next A to B pulse moves by about 40 ps.

**Fix.** Four placements were tried on the committed cell, each in a five-window hand deck at tt and ss_hot.

| Attempt | Change | Window edges after A, tt / ss_hot (ps) | Residual tt (deg) | Residual ss_hot (deg) | Gain ss_hot (mV/deg) |
|---|---|---|---|---|---|
| none | committed cell | 62 to 69 / 183 to 190 | +0.291 | | |
| 4a | one 1/2 um tap stage instead of three | 10 to 16 / 106 to 113 | -0.853 | -0.711 | 8.4 and 9.3 |
| 4b | two tap stages (0.5/1 and 2/4 um), one stage less behind the picker | 3 to 10 / none | -0.373 | window never closed | |
| 4c | three tap stages, picker takes D | -16 to -9 / 106 to 113 | -0.523 | -0.252 | 9.0 and 9.7 |
| 4d | as 4c, with the leading switch above the trailing one | | -0.434 | -0.239 | 10.6 and 10.5 |

Retiming from D (4c) puts the window between the pulses at both corners and takes the residual at ss_hot from +1.13 to -0.25 deg. At tt, though, the residual moves to -0.52 deg, over the 0.3 deg row, although every placement keeps the edges 60 to 100 ps away from the pulses. The whole qdet bench with its 7 ps step (doc/failures/qdet-bench-step.md) confirms the trade. With 4c it reads -0.541 deg and 6 wrong decisions at tt, and -0.468 deg, 7.07 mV/deg, 0.359 deg against the logic clock phase and 2 wrong decisions at ss_hot, against +0.279 deg at tt and +0.825 deg at ss_hot for the committed cell (build/qdet/tt_d and ss_hot_d, 239.7 and 232.6 CPU-s). A shorter tap (4a, 4b) also moves it, through the load that the picked tap puts on its phase's input stage (doc/failures/qdet-retime-tap.md). Something besides the pulses is counted unequally between the two paths. One candidate is the recharge of each stack's middle node from the capacitor when its trailing switch turns on again (18 and 96 ps after A at tt for the A to B and B to C stacks). Moving the leading switch above the trailing one (4d) places every such charge inside its own pulse. That took tt only to -0.43 deg and lowered outn at the end of a window to 0.44 V at tt, where the fixed design ends at 0.77 V, so ff_cold would leave the comparator's input range. The second flip-flop's output also dips to 0.39 V once a period while the window is open, which is the usual TSPC output glitch, but the window drivers hold the switch gate above 1.19 V, so that glitch is not the cause either. None of the four was kept, and the cell is unchanged.

**Run.** The qdet bench's deck at tt and ss_hot cut to five windows (sel 1 at 0 deg and +1 deg, chop low and high, after the settling window), with the netlist edited as in the table and the window switch gate probed, at the bench's former 10 ps step. Schematic, 83 to 112 CPU-s a run on a shared machine. The glitch was read in the same deck of the committed cell with the logic clock moved by a quarter, a half and three quarters of a period, where the window edges stayed within 1 ps of 62 and 68 ps after A. The committed cell's bench figures are those of the CI run of 3c94849.

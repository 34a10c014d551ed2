# vco: the bench takes 750 to 800 CPU seconds a run

**Seen.** The vco bench took 794 s of CPU at tt, 754 s at ss_hot and 783 s at ff_cold
(`signoff sim signoff/cooqclk.toml vco --corner CORNER --out build/sim/vco_CORNER`,
schematic), where the CI budget allows about 300 s a run. At tt the map and gain transient
has 92746 points for 276 ns, so every step sits at the 3 ps maximum, and the two drift
starts add about 2700 points each.

**Cause.** The cost is the number of 3 ps steps times about 8 ms a step. We cut 6 ns decks
from the bench's tt deck (band code 0, vctrl at 0.3 V, hand runs, schematic) and measured
12 periods after the tenth rising crossing:

| Deck | f (GHz) | Points (rejected) | CPU (s) |
|---|---|---|---|
| 3 ps max step, as the bench | 6.83253 | 2037 (6) | 18.0 |
| 5 ps max step | 6.81596 | 1241 (7) | 12.0 |
| 10 ps max step, steps left to the truncation error | 6.82271 | 1507 (717) | 18.4 |
| 3 ps, reltol 2e-3 | 6.83250 | 2031 (1) | 16.9 |
| 3 ps, reltol 5e-3, vntol 1e-5, abstol 1e-11 | 6.83243 | 2026 (1) | 17.0 |
| 3 ps, bias cell replaced by sources at its operating point | 6.83187 | 2037 (6) | 16.9 |
| 3 ps, without qdiv and its loads | 6.94463 | 2037 (12) | 6.8 |

Trap lowers the tank frequency by about (2 pi f h)^2/12, which is 9 MHz at 3 ps and grows
to 26 MHz at 5 ps, so the step must stay at 3 ps. Looser tolerances save only 5 %, and
qdiv must stay on the tank because it detunes it by about 110 MHz. The simulated time
was the lever left.

**Fix.** The bench now simulates about 150 ns in place of 292 ns, and each step is cheaper:

- The four tspc_div2 stages on qdiv's outputs are replaced by their clock-input
  transistors (M2, M4, M6 and M8 as drawn, with their other ends on the rails). In a hand
  run of 8 ns (band 16, vctrl 0.6 V, tt) the tank read 6.387674 GHz with the full stages and
  with the clock inputs alike (6.387678 GHz with no stage at all), and the run took 16.5 s
  of CPU against 19.7 s.
- A map step is read over two periods in its last 0.5 ns, where it used four periods in
  the last 0.85 ns. The bank nodes now recharge through pulls scaled to their branch
  (doc/failures/vco-drift-margin.md), so a step waits 0.7 to 0.75 ns after bit 0 or 1
  flips and 1 to 3.5 ns after the larger bits, where it waited 1.4 to 8 ns.
- The passes run codes 0 to 15 and then 16 to 31 at each level, so vctrl changes level
  twice instead of four times, with 8 ns for each change. Every code is then reached the
  same way at all three levels, and a settling tail shifts its three readings alike.
- Each gain band settles for 1 ns and is swept across vmid +- 0.26 V in 4 ns each way with
  0.4 ns holds (it was 6 ns, 10 ns and 1 ns). The faster sweep makes the varactor gates lag
  by tens of mV, so each slope is taken against vctrl less the gates' mean level, which is
  what the gain at rest is taken against.
- Each drift start lasts 5.1 ns and reads eight periods from 3.6 ns (it was 8 ns and ten
  periods from 6 ns). In a hand run of band 16 at vmid (tt, 8 ns), the drift read
  -11.241 MHz over the new window and -11.247 MHz over the old one.
- reltol is 2e-3, which moved the 6 ns deck above by 0.03 MHz and saves about 6 %.

A map step's reading also had a hidden floor. meas keeps seven digits of a crossing time,
which is 0.1 ps at 130 ns and worth 2 MHz on two periods (1 MHz on the old four), so the
readings late in the run came in steps of that size. Every period is now a trig-targ span,
whose seven digits are of the span itself.

The old and the new bench on the same design at tt:

| Figure | Old bench | New bench |
|---|---|---|
| f_low_ghz | 6.11434 | 6.11525 |
| f_high_ghz | 6.74263 | 6.74190 |
| overlap_mhz | 52.16 | 51.80 |
| kvco_mhz_per_v (band 16 at vmid) | 157.54 | 157.62 |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | 108.18, 157.54 | 131.17, 175.94 |
| drift_mhz | -11.33 | -11.09 |
| least reach from vmid, widest band step (MHz) | 31.03, 25.46 | 32.21, 23.97 |
| drift_margin_mhz | 0.72 | 2.88 |
| settle_mhz | 2.08 | 2.27 |
| tail_vds_v, vco_power_mw | 0.1991, 3.259 | 0.1989, 3.266 |
| vco_cpu_s | 718 | 267 |

Both are hand runs of the signoff tt deck on the same netlists, those of the bank and
replica bias of attempt 2 in doc/failures/vco-drift-margin.md (build/hand/oldbench_tt and
build/hand/newbench_tt, each deck being the bench's text between the signoff header and
its trailer). The map figures agree within 1.5 MHz. The gain at the lock point agrees with
a static hand run (band 16 held at vmid +- 25 mV for 11 ns, 156.4 MHz/V) within 1 %. The
two benches part on the gain points at vmid +- 0.15 V. There the old bench's 10 ns sweep
read the varactor gates' lag as a lower slope early in each sweep, and the new bench takes
the slope against vctrl less the gates' level, so its smallest gain is 23 MHz/V higher.
The runs of the final design take 201 to 264 CPU s (doc/corners.md).

**Run.** The three corner runs of the old bench above, the hand-run 6 ns and 8 ns decks at
tt, and the comparison runs named in the table.

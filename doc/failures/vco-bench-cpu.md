# vco: the bench takes 750 to 800 CPU seconds a run

**Seen.** The vco bench took 794 s of CPU at tt, 754 s at ss_hot and 783 s at ff_cold
(`signoff sim signoff/cooqclk.toml vco --corner CORNER --out build/sim/vco_CORNER`,
schematic), where the CI budget allows about 180 s. At tt the map and gain transient has
92746 points for 276 ns, so every step sits at the 3 ps maximum, and the two drift starts
add about 2700 points each.

**Cause.** The cost is the number of 3 ps steps times about 8 ms a step, and neither
factor moves without moving the figures. We cut 6 ns decks from the bench's tt deck
(band code 0, vctrl at 0.3 V, hand runs, schematic) and measured 12 periods after the
tenth rising crossing:

| Deck | f (GHz) | Points (rejected) | CPU (s) |
|---|---|---|---|
| 3 ps max step, as the bench | 6.83253 | 2037 (6) | 18.0 |
| 5 ps max step | 6.81596 | 1241 (7) | 12.0 |
| 10 ps max step, steps left to the truncation error | 6.82271 | 1507 (717) | 18.4 |
| 3 ps, reltol 2e-3 | 6.83250 | 2031 (1) | 16.9 |
| 3 ps, reltol 5e-3, vntol 1e-5, abstol 1e-11 | 6.83243 | 2026 (1) | 17.0 |
| 3 ps, bias cell replaced by sources at its operating point | 6.83187 | 2037 (6) | 16.9 |
| 3 ps, without qdiv and its loads | 6.94463 | 2037 (12) | 6.8 |

Trap lowers the tank frequency by about (2 pi f h)^2/12, which is 9 MHz at 3 ps and
grows to 26 MHz at 5 ps, so a larger step moves every point of the map by far more than
1 MHz. Left to the truncation error, ngspice steps at about 4 ps and rejects a third of
its steps, so a coarse step between the measurement windows would save nothing even if
a transient could change its maximum step, and ngspice keeps one maximum step for the
whole run. The solver makes no difference (KLU and Sparse 1.3 within 6 % on a 4 ns deck),
and looser tolerances save only 5 %. qdiv and its four tspc_div2 loads take about 60 %
of the time per step and the bias cell about 5 %, and both must stay on the tank.

**Fix.** None yet, and the bench is unchanged. Within one transient after a single
start, with the real divider on the tank, the run stays near 800 s at every corner.
Reaching the budget needs a decision on the bench itself, for example fewer map passes
or the map spread over more than one start.

**Run.** The three corner runs above, and the hand-run 6 ns decks at tt.

# loop: settling run at ss_hot settles outside the held window

**Seen.** With the DC current on vctrl taken from the load fit's operating point, the settling run at ss_hot ends at +28.2 ps (build/sim/loop_ss_hot2) and, after the merge of this round's cells, at +25.1 ps while still creeping up by 0.013 ps a cycle (build/chk2/loop_ss_hot). The held rule wants the mean of the last 10 cycles within ±25 ps, so held_cycles reads 0 and lock_corners misses at ss_hot. tt ends at +20.2 ps and ff_cold at +13.8 ps, and both hold (123 and 124 cycles). The last error grows with the divider delay that osc_fit carries (0.99, 1.37 and 1.91 ns at ff_cold, tt and ss_hot), which a type-II loop should not show at the pfd.

**Cause.** The settling run drove the pfd's div pin with osc_fit's own edge, 30 ps from 10 to 90 % through 100 Ohm. In the top, div comes from the sg13g2_buf_2 at the end of tspc_div16 with its 15 fF wire, and at ss_hot that edge takes 94 ps against osc_fit's 32 ps. The pfd's inputs are skewed on purpose for the slow edge (a dummy sg13g2_inv_2 on the ref buffer holds the up flip-flop back, doc/failures/pump-static-offset.md), so with a fast div edge the same skew shows as div arriving late. The skew is a gate delay, and it grows from ff_cold to ss_hot as the divider delay does, which is why the two looked related. The pump bench drives div through the same buf_2 and reads +3.2 ps at ss_hot.

We ruled the other suspects out with hand runs of the settling deck of build/chk2/loop_ss_hot at ss_hot, one at a time, 150 cycles unless stated.

| Run | Change to the deck | Error at cycle 140 | Last error | held_cycles |
|---|---|---|---|---|
| diag | none, but the lpf as now committed (C2 0.45 pF) | +23.77 ps | +23.93 ps | 124 |
| t0 | tdiv 0, phi0 moved by f0 tdiv to keep the start | +23.76 ps | +23.91 ps | 124 |
| long | 296 cycles | +23.77 ps | +24.45 ps | 270 |
| ideal | dum forced onto vctrl by a controlled source (scratch copy of cp) | +19.24 ps | +19.41 ps | 123 |

- The run of build/chk2/loop_ss_hot read the lpf netlist from before C2 went to 0.45 pF. build/lpf.sp was rewritten 46 s after its settling deck ended. With the committed lpf the same deck ends at +23.9 ps and holds 124 cycles, 1.1 ps inside the rule.
- osc_fit's delay term is not the cause. Setting tdiv to 0 moves the last error by 0.02 ps.
- The run has settled. Over 296 cycles the error ends at +24.45 ps, the last 10 cycles within 0.03 ps, so the 150-cycle run is 0.5 ps short of its end value.
- The error is div minus ref at the pfd pins, both read at vdd/2, and holds no fixed delay. The pump's net charge a cycle is within 0.2 fC of zero at cycle 140 (diag run, a 0 V source in series with the cp output).
- The dummy buffer holds dum 9.2 mV below vctrl, and pout and nout carry that step into vctrl at each switch edge. Forcing dum onto vctrl lowers the error by 4.5 ps, so the buffer's offset is a part of the error but not the cause of the miss.

**Fix.** Attempt 1 took the DC current on vctrl from the load fit's operating point instead of the hold (doc/failures/loop-agreement-after-merge.md) and ended at +28.2 ps. Attempt 2 stops osc_fit at s3. The settling deck drives div from it through an sg13g2_buf_2 with tspc_div16's wire loads, as in the top, and the load fit's s3-to-div delay comes off osc_fit's tdiv, so the loop's delay is unchanged (141.8 ps of the 1938.3 ps at ss_hot). The transistor run and the model are untouched. The settling run at ss_hot now ends at -0.4 ps and holds 123 cycles (build/sim/loop_ss_hot3), close to the pump bench's +3.2 ps.

**Run.** Hand decks from build/chk2/loop_ss_hot/spec/loop/ss_hot/settling (schematic, ngspice, one thread), 200 to 540 CPU-s each, folders build/scratch/diag, t0, long and ideal, not committed. The bench: `signoff sim signoff/cooqclk.toml loop --corner CORNER --samples 0 --out build/sim/NAME`, schematic, transistor pump with osc_fit, 150 cycles at a 20 ps maximum step.

| Run | Corner | Settling deck | Last error | held_cycles | CPU |
|---|---|---|---|---|---|
| build/chk/loop_ss_hot | ss_hot | +278.0 nA (hold, old kick) | +24.1 ps | 134 | 373 s |
| build/sim/loop_ss_hot | ss_hot | -256.7 nA (hold, centred kick) | +31.0 ps | 0 | 298 s |
| build/sim/loop_ss_hot2 | ss_hot | -3.5 nA (operating point), attempt 1 | +28.2 ps | 0 | 293 s |
| build/sim/loop_ff_cold | ff_cold | -2.8 nA (operating point), attempt 1 | +13.8 ps | 124 | 271 s |
| build/chk2/loop_ss_hot | ss_hot | merged cells, lpf before C2 0.45 pF | +25.1 ps | 0 | 297 s |
| build/sim/loop_ss_hot3 | ss_hot | merged cells, div through buf_2 and wires, attempt 2 | -0.4 ps | 123 | 285 s |
| build/sim/loop_tt4 | tt | merged cells, div through buf_2 and wires, attempt 2 | -0.2 ps | 123 | 338 s |

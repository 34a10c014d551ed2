# loop: agreement at ff_cold after the pump's sense filter and the 0.45 pF C2

**Seen.** The clean-clone CI run of 39e61a1 (and of 3c94849 before it) read
agreement_pct 22.22 % at ff_cold against 20, with 19.29 % at tt and 12.25 % at ss_hot
(loop bench, schematic). The previous round's cells read 1.00 % at ff_cold
(build/sim/loop_ff_cold of that round). Of the three trajectories, the model moved most.

| Run at ff_cold | Transistor, cycle 10 | Settling, cycle 10 | Model, cycle 10 | agreement_pct |
|---|---|---|---|---|
| previous round's cells | 41.7 ps | 38.5 ps | 41.4 ps | 1.00 |
| CI run of 39e61a1 | 44.8 ps | 30.6 ps | 22.3 ps | 22.22 |

The model's vctrl capacitance fell from 1335.2 to 608.7 fF between the two, and the
pump side's share of it from 1184.6 to 467.5 fF. The transistor run hardly changed,
and its vctrl after the first pulse rose by only 52 mV where the model's rose by 77 mV.

**Cause.** Two things changed at once in the pump side. The lpf's C2 went from 0.75 to
0.45 pF, which the model follows correctly. The cp's dummy buffer now reads vctrl
through a 5 kOhm and 0.2 pF sense filter, and its input pair sits behind the same
resistor. That part of the vctrl load settles in about 2 ns, and the load fit's 0.75 ns
ramps see only a little of it. A 20 mV step on the cp alone, held for 29 ns, takes
9.5 fC (474 fF), of which the ramps read about 60 fF. The model's C2 therefore lacked
about 0.4 pF, and its proportional kick was too large. The settling run has the real
cp, so it kept the load.

The transistor run was also slower than it should be. The pump's sense node took its
operating point at the start voltage of vctrl, 20.3 mV below the preset, and took part of
the start-up step back over the first nanoseconds, so vctrl sat 3 to 7 mV below the
preset through the quiet cycles (quiet error +0.0255 %). With the sense node started at
the preset, vctrl stays within 0.7 mV of it, and the quiet error falls to +0.0132 %
(hand run build/diag/tr1). The rest of that error is the tank itself. At the same
vctrl it runs 0.65 MHz below the load fit's curve from 2 ns on, and drifts a further
0.4 MHz by 10 ns. The load fit itself, with vctrl held, drifts by 0.6 MHz from 2 to
10 ns, its ramp included. The fits read the tank from 2 to 3 ns, so the model started
at a frequency the transistor run never had.

The divider delay is carried once in each run. The model's tdiv is the tank to ck_i
and ck_i to div delays (996.3 ps at ff_cold), and osc_fit stops 71.3 ps short of it for
the buf_2 that drives div in the settling deck.

**Fix.** Attempt 3 (attempt 1, the centred kick, is in
doc/failures/loop-agreement-after-merge.md; attempt 2, div through the divider's buf_2
in the settling run, in doc/failures/loop-held-ss-hot.md). The bench now measures the cp
alone with the load fit's ramps and then a 20 mV step. The step's charge over its
height, less what the ramps read, is the load the ramps miss, and it is added to the
model's C2 (412.1 fF at ff_cold, 461.0 fF at tt and 518.8 fF at ss_hot). The run costs
about 8 CPU-s beside the filter step. The step comes 20 ns after the ramps, because the
branch settles with a time constant of about 3 ns at ss_hot. A first version with the
step at 15 ns stopped at ss_hot on its own settling check.

The transistor run starts the pump's sense node at the preset. The model starts at the
preset too, but locks where the transistor run's quiet cycles put the tank, the preset
plus the quiet error times 6.4 GHz over Kvco (`vstart` in `modelbench.phase_step`).

Neither the divider delay nor the definition of agreement_pct changed, and no figure is
set by hand. Two effects are left in the difference. While vctrl rises by 70 mV in the
first cycles, the transistor run's tank falls a further 0.6 to 0.9 MHz below the fitted
curve. The pump also delivers less charge while its dummy node lags vctrl through the
sense filter. The settling run's pump moved 35.7 fC in the first cycle at 101 ps, where
the model moves 49 fC.

**Run.** The loop bench, schematic, with the transistor top on bench sources, the
transistor pump with osc_fit, and the model from `modelbench.phase_step`. The first
`signoff sim ... loop --corner ff_cold` stopped at its 20-minute limit in
build/sim/loop_ff_cold with the transistor run at 65 of 72 ns, because the shared
machine gave each run about 60 % of a core. The bench was then run by its own command,
`python3 benches/pll.py loop`, with signoff's header for the corner in
build/run/loop_CORNER, and at every corner once more through signoff sim with the final
code (build/sim/loop_ff_cold2, loop_tt and loop_ss_hot, 11 to 12 minutes each). The time
points are those of the CI run (24 072 against 24 070 in the transistor run, 41 204 in
both settling runs), so the spread of the CPU figures comes from the machine's load.

| Run | Corner | Quiet error | Cycle 10: transistor, settling, model | agreement_pct | correction_ratio | held_cycles | CPU (fit, transistor, settling, loop) |
|---|---|---|---|---|---|---|---|
| CI run of 39e61a1 | ff_cold | +0.0255 % | 44.8, 30.6, 22.3 ps | 22.22 | 0.4377 | 123 | 329.9, 518.3, 286.6, 1134.7 s |
| build/run/loop_ff_cold | ff_cold | +0.0128 % | 43.3, 30.6, 29.4 ps | 13.94 | 0.4281 | 123 | 367.1, 590.9, 344.5, 1302.5 s |
| build/sim/loop_ff_cold2, final | ff_cold | +0.0128 % | 43.3, 30.6, 29.6 ps | 13.74 | 0.4281 | 123 | 239.7, 488.8, 236.4, 964.9 s |
| CI run of 39e61a1 | tt | +0.0152 % | 41.3, 33.3, 22.1 ps | 19.29 | 0.4080 | 123 | 234.4, 512.6, 307.2, 1054.2 s |
| build/run/loop_tt | tt | +0.0031 % | 39.7, 33.3, 28.5 ps | 11.83 | 0.3970 | 123 | 223.0, 601.0, 317.1, 1141.1 s |
| build/sim/loop_tt, final | tt | +0.0031 % | 39.7, 33.3, 28.5 ps | 11.83 | 0.3970 | 123 | 198.8, 483.4, 256.5, 938.8 s |
| CI run of 39e61a1 | ss_hot | +0.0073 % | 33.4, 36.1, 21.6 ps | 12.25 | 0.3434 | 123 | 327.5, 488.2, 296.5, 1112.2 s |
| build/run/loop_ss_hot | ss_hot | -0.0050 % | 31.7, 36.1, 25.1 ps | 8.62 | 0.3299 | 123 | 267.7, 521.2, 286.5, 1075.4 s |
| build/sim/loop_ss_hot, final | ss_hot | -0.0050 % | 31.7, 36.1, 25.1 ps | 8.62 | 0.3299 | 123 | 229.3, 444.7, 253.8, 927.9 s |

The runs in build/run/loop_tt and loop_ff_cold took the sense step at 15 ns. Taken again
with the step at 25 ns (build/run/loop_CORNER/sense2, 13 CPU-s for both), the load
behind the sense filter reads 461.0 and 412.1 fF, and the model rerun on the same
transistor runs gives 11.83 and 13.74 %, as signoff sim then gave at both corners.

Hand runs at ff_cold, not committed, one thread each:

| Folder | Deck | Result | CPU |
|---|---|---|---|
| build/diag/pq | pump side, vctrl held, ref 100, 70, 40, 20, 0, -20 and -50 ps ahead of a 30 ps div edge | 38.9 fC at 100 ps steady, 0.45 to 0.59 fC/ps | 57, 74 s |
| build/diag/sense | cp alone, 20 mV step on vctrl | 9.47 fC, 4.4 uA at the step, settled 6 ns after it | 6 s |
| build/diag/tr1 | transistor run of the CI deck with the sense node at the preset | quiet error +0.0132 %, cycle 10 at 43.3 ps | 685 s |
| build/diag/m* | CI model deck with a 4.6 kOhm, 180 fF sense branch, C2 at 1.0 pF, the lock voltage 5.7 mV above the start, or the last two | cycle 10 at 23.6, 25.6, 27.3 and 31.0 ps against 22.3 ps | 0.3 s each |

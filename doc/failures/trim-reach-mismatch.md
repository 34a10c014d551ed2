# Trim cannot reach the worst mismatch draws

**Seen.** In the model's trim over 1000 mismatch draws at tt, 23 draws with an ideal
detector and 28 with detector offsets within ±0.3° end with trim_fail, one code at 0 or
63, and a quadrature error of up to 3.49° (`make trim-draws`, model run on the divider's
trim curves from the schematics).

**Cause.** The draws take an edge spread of 1.94°, fitted to the codes on which the qdiv
bench's ten mismatch samples settled, so each phase's offset against i has a spread of
2.7°. The trim reaches −8.2 to +6.9° from code 32 at tt, which is 2.5 to 3 of those
spreads, and the failing draws carry 6.1 to 10.8° on one phase.

**Fix.** None in the model or the logic, which report these parts as they should. The
trim loads of qdiv need more range on the late side (or less mismatch in the divider)
for the failures to become rare. The draws that pass all end within 0.92°.

**Run.** `make trim-draws` (build/trim_draws.log), 1000 draws with seed 1.

## Second attempt: a 2.4 times wider trim bank

**Spread at each corner.** The same six mismatch draws (seeds 11 to 16, driven deck at
6.4 GHz, code 32, previous cell) give an edge spread of 1.55° at tt, 1.68° at ss_hot and
1.14° at ff_cold, so the spread in degrees falls with the trim step at ff_cold but
stays about the same at ss_hot. With the tt spread of 2.01° from the qdiv samples, the
offset of one phase against i has a spread of 2.84° at tt, 3.08° at ss_hot and 2.09° at
ff_cold, and ±4.5 of those are ±12.8°, ±13.9° and ±9.4°. The ten samples of the new
cell read 2.01° at tt and 1.91° at ss_hot, so the ss_hot figure is on the safe side.
Switching the mismatch off by
parts (mm_ok = 0) showed that most of the spread comes from the phase buffers, and more
from the first two stages than from the last two. In three draws, doubling the width of
those two stages narrowed it by about a tenth, and doubling their length as well widened
it, so we left them as they are.

**Fix.** The bank unit grew from 1.14 x 2.5 um to 2.74 x 2.5 um (2.4 times), and the
output stage is 1.4 times wider to drive it. The output stage became self-biased in the
same change (doc/failures/qdiv-duty-ss-hot-mismatch.md), which shortens the late side at
ss_hot. The reach against code 32 (q, qdiv bench, schematic) in units of one phase's
spread:

| Corner | Step | Code 0, code 63 | In spreads | Previous cell | In spreads |
|---|---|---|---|---|---|
| tt | 0.424° | -14.9°, +11.8° | -5.2, +4.2 | -8.7°, +7.6° | -3.1, +2.7 |
| ss_hot | 0.382° | -16.5°, +7.6° | -5.4, +2.5 | -11.3°, +9.0° | -3.7, +2.9 |
| ff_cold | 0.294° | -9.7°, +8.8° | -4.6, +4.2 | -5.8°, +5.3° | -2.8, +2.5 |

The early side reaches 4.5 spreads at every corner and the late side does so nowhere.
At ss_hot the late side is shorter than before, because a heavily loaded output stage
stops reaching the rails there and every further code adds less delay (4.7° from code 32
to 48 and 2.9° from 48 to 63). The step stays below 0.43° a code, with up to 0.8° across
the code 31 to 32 carry, which keeps the trimmed error well inside 2° when the detector
is exact.

`make trim-draws` now takes the spread from the offsets of the qdiv samples at code 32
(edge spread 2.01°), since the codes those samples settle on carry the detector's
mismatch too. On the new curves at tt (0.427° a code) no draw ends in trim_fail, with an
ideal detector or with detector offsets within ±0.3°:

| Figure (tt, 1000 draws, seed 1) | Ideal detector | Detector offsets within ±0.3° | Previous cell, ideal and ±0.3° |
|---|---|---|---|
| trim_fail | 0 | 0 | 23, 28 |
| quadrature error after trim, mean | 0.35° | 0.41° | 0.21°, 0.34° |
| worst of all draws | 0.93° | 1.24° | 3.49°, 3.49° |
| share over 1° | 0 % | 0.1 % | 0.7 %, 0.8 % |
| time to ready, mean and worst | 7.00, 9.10 µs | 7.01, 9.46 µs | 7.26, 9.82 µs |

The coarser step shows in the mean and in the worst draw, which is now above the plan's
0.6° budget for the trimmed error with an ideal detector, but inside the 1° stretch.

This version was not kept. At ss, -40 C and 1.14 V the heavier load leaves the phases
swinging only 0.33 to 0.83 V at 6.56 GHz (0.16 to 0.99 V before), and tspc_div16
counts 11 of 16 clocks on them at 3.28 GHz (`python3 benches/tspc.py ss_cold 3.28`).
A 1.5 times wider output stage, with or without a wider third stage, did not raise the
swing, and a DC-coupled output stage with the same bank swung 0.32 to 0.82 V, so the
bank itself is what the cold corner cannot drive.

**Run.** Probe runs of the driven deck (build/probe), the qdiv bench at tt, ss_hot and
ff_cold (`signoff sim -j 1 signoff/cooqclk.toml qdiv --corner CORNER --samples 0`) and
at tt with 10 samples (build/sim/qdiv_tt_samples_bank24), then `make trim-draws`
(build/trim_draws_bank24.log), all on the schematic of this version.

## Third attempt: the former bank behind the self-biased output stage

**Fix.** The kept cell has the self-biased output stage of the duty fix at its former
size (P/N 1.9) and the former bank, which the cold crossing can drive (0.26 to 0.92 V at
6.56 GHz, tspc_div16 counting 17 of 17 at 3.28 GHz). The reach against code 32 is -8.7
and +7.8° at tt (-3.1 and +2.7 spreads), -10.0 and +6.3° at ss_hot (-3.3 and +2.1) and
-5.4 and +5.2° at ff_cold (-2.6 and +2.5), which is where the previous cell stood at tt
and ff_cold and 2.7° shorter on the late side at ss_hot.

`make trim-draws` on the kept cell's curves at tt (0.262° a code, edge spread 1.97° from
the offsets of its ten qdiv samples) ends 13 draws with an ideal detector and 20 with
detector offsets within ±0.3° in trim_fail, against 23 and 28 before. The draws that
pass end within 0.55° and 0.91°, with means of 0.23° and 0.34°, and reach ready within
9.82 and 9.34 µs. At ss, -40 C and 1.14 V the late side reaches only +3.6° (0.163° a
code, +5.2° before), and the detector's offsets there (+0.38 to +1.04°), which add up
along the chain of phases, drive ib to code 63 and end the search in trim_fail
(build/cross/qdiv_ss_cold). The row stays unmet
after three attempts.

A middle bank, 1.4 times the unit with a 1.2 times wider output stage, was probed in the
driven deck only. It reached -10.6 and +9.2° at tt, -12.3 and +7.0° at ss_hot and -6.8
and +6.4° at ff_cold, and tspc_div16 still counted 17 of 17 at 3.28 GHz at the cold
crossing on its 0.29 to 0.87 V swing. Its margin there is unknown, since 0.33 to 0.83 V
already failed.

**Run.** The qdiv bench at tt, ss_hot and ff_cold (build/sim/qdiv_CORNER) and at tt with
10 samples (build/sim/qdiv_tt_samples), `make trim-draws` (build/trim_draws.log),
`python3 benches/tspc.py ss_cold 3.28`, and probe runs (build/probe), all schematic.

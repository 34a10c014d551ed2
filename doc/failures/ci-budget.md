# CI over its CPU budget, and the loop bench past 20 minutes at ff_cold

**Seen.** The clean-clone `.ci/run` of 25b8d7e ended SIGNOFF OPEN with exit 0. It spent 201.0 CPU-minutes against 180, in 39.4 minutes of wall time on 8 cores. The run of 39e61a1 had spent 158.6.

The same tree was run again on a fresh clone of 17a8606, which changes only documents. There the loop bench at ff_cold had not finished after signoff's 20 minutes, so the lock and agreement rows gave no value at ff_cold and the spec check ended in ERROR. Its fits alone took 380 CPU-s against 232 CPU-s in build/pre/loop_ff_cold. The tt and ss_hot loop runs took 1414 and 1506 CPU-s.

The pump bench run alone on a quiet machine in the same hour took 72 to 79 CPU-s. Earlier in the day it took 45.5 CPU-s on the same circuit, so the host's speed moved by about 40 % between runs.

**Cause.** This round added three costs:
- the model bench's detector-offset run, 60 to 95 CPU-s a run, six runs with its fault;
- the qdet bench's 7 ps step, about 14 % more;
- the loop bench's sense run, 8 CPU-s a corner.

The loop bench was already within a few minutes of its 20-minute wall limit (loop_cpu in signoff/pending). When the host runs slow, the fits, the transistor run and the settling run of one corner no longer fit in 20 minutes.

**Fix.** None yet. The loop bench needs a cheaper start, because it has the least room. The levers are fewer fit runs (each fit is 3 ns at a 3 ps step) and a settling run that stops once held_cycles is decided. The model's detector offsets could come at a coarser step (20 ps gave 46.6 CPU-s, offsets within 0.15 deg; doc/failures/model-detector-cpu.md). Attempt 1 of the budget is the present state.

**Run.** Two clean-clone runs of `.ci/run` with an empty HOME:
- 25b8d7e, /usr/bin/time: 11923 s user and 139 s system, 39:21 wall;
- 17a8606: 10978 s user and 135 s system (185.2 CPU-minutes), 41:35 wall, SIGNOFF FAIL with exit 2, because the loop bench at ff_cold timed out (build/signoff/cooqclk/spec/loop/ff_cold/command.log); the faults were caught, 3 of 3.

**Resolved.** The clean-clone `.ci/run` of e68d513, with nothing else running on the 8-core
machine, spent 119.1 CPU-minutes (7059 s user and 85 s system) in 22:35 of wall time and
ended SIGNOFF OPEN with exit 0, the faults caught 3 of 3. That is within the 150
CPU-minutes that a host 40 % slower on 2 cores can afford. The longest bench run was the
loop bench at ff_cold, 10.4 minutes of wall time (281 s to prepare, 339 s for the two
runs), within 15 minutes with minutes = 30 on the model and loop benches. Most of the
difference from the runs above is the quiet machine: the same loop bench took 726 to 795
CPU-s a corner there, against 1315 to 1422 with other simulations sharing the machine
(doc/failures/loop-ci-budget-fix.md).

## Over budget again with the drawn divider

**Seen.** The clean-clone `.ci/run` of 4eb241a passed (SIGNOFF OPEN for cooqclk, SIGNOFF
PASS for qdiv) but spent 194.7 CPU-minutes (192.7 user, 2.0 system) in 37.7 minutes of
wall time, against 150 on a quiet machine (D4 of the Design review of the cooqclk plan). The faults alone took about 34 of them: the
bank-bit swap reruns the vco bench at three corners (346 to 379 CPU-s a run there), the
filter fault the model bench at three corners (274 to 297), and the logic fault the
logic bench (108), 2032 CPU-s in all.

**Cause.** Measured this round, each run on its own deck and tree:
- The extraction costs the oscillator's benches little. `signoff sim signoff/cooqclk.toml
  vco --corner tt` took 326.0 CPU-s on the extraction and 321.8 with `--schematic`, the
  two side by side on the 8-core machine. One fit deck of the loop bench took 31.0 CPU-s
  with the extracted qdiv and 31.1 with build/qdiv.sp in its place, side by side.
- The host's speed moves far more than any change here. The same fit deck took 21.7 to
  33.1 CPU-s alone at different hours of one evening, and the settling deck of the loop
  bench at tt took 224.3 CPU-s alone against 324.5 inside the CI run below. Eight copies
  of the fit deck at once took 23.4 to 27.3 CPU-s each against 21.7 for one alone, so
  the benches' own parallel runs add about 15 %. The whole loop bench at tt through
  `signoff sim` after the CI run, beside only a few short decks, took 1229.8 CPU-s
  (fits 323.7, transistor run 588.0, settling run 318.1) against 1201.7 inside it.
- The faults were the one cost that the plan itself had sized to the budget ("faults aim
  at short benches", C8 and D4), and two of them reran the longest block benches.

**Attempts.** The budget was met from e68d513 on (above), so the attempts on this miss are
numbered afresh; the loop bench's three earlier ones are in doc/failures/loop-ci-budget-fix.md.
1. ngspice's KLU solver, in place of the default, on three decks side by side with the
   default: one loop fit deck 28.9 to 30.2 CPU-s against 31.3 to 31.6 (three pairs), the
   qdiv bench's detector deck 68.8 against 65.0, the vco bench at tt 370 against 376, each
   with the same time points and iterations. At most 6 to 8 % and not on every deck, so
   it was not taken.
2. Faults aim at short benches. The bank-bit swap runs only with `signoff run --release`,
   and a pump fault (tests/faults/cp_sink_short_length.patch: the down sink drawn at its
   cascode's length) stands for the circuits in every CI run. It fails static_offset at
   every corner (86.2, 158.1 and 49.1 ps at tt, ss_hot and ff_cold) for three pump runs
   of 68 to 94 CPU-s (doc/corners.md). The filter fault stays, since one circuit fault
   must move a model row.
3. The settling run at a 40 ps maximum step in place of 20 ps, on the tt settling deck of
   the CI run below, both steps side by side: 24 170 time points and 244 CPU-s against
   41 296 and 328, but the phase errors moved by up to 23 ps and held_cycles fell from
   122 to 9, so the 20 ps step stays. It was tried after the run below and changes
   nothing in it.

**Result.** The clean-clone `.ci/run` of 4877766 (empty HOME, CI=true, nothing else
running) ended with exit 0, SIGNOFF OPEN for cooqclk with the faults caught 3 of 3 and
the bank-bit swap noted as planted only at a release, and SIGNOFF PASS for qdiv. Every
figure is the one of 4eb241a to the last digit. It spent 176.4 CPU-minutes (174.4 user,
2.0 system) in 33.0 minutes of wall time, still over
D4's 150 (ci_cpu in signoff/pending). The faults took 1132 CPU-s against 2032 in the run of 4eb241a (vco 346 to 379 a run, model 274 to 297, logic 108).
The longest run was the loop bench at ff_cold, 897 s (14.95 minutes) of wall time, just
within D4's 15 minutes with minutes = 30.

| Bench | Runs | CPU-s a run, 4eb241a | CPU-s a run, 4877766 |
|---|---|---|---|
| loop | 3 | 1109 to 1191 | 1198 to 1225 |
| qdiv | 13 | 149 to 233 | 112 to 212 |
| vco | 3 | 407 to 440 | 357 to 378 |
| qdet | 3 | 242 to 322 | 286 to 329 |
| model | 3 | 255 to 259 | 261 to 285 |
| pump | 8 | 94 to 117 | 71 to 91 |
| logic | 1 | 78 | 92 |
| faults | | vco 3 (346 to 379), model 3 (274 to 297), logic 1 (108) | pump 3 (68 to 94), model 3 (262 to 268), logic 1 (85) |

The loop bench is now a third of the run. Its parts at tt in the CI run were 331.1 CPU-s
of fits (8 fit runs), 546.1 for the transistor run and 324.5 for the settling run, all of
which the plan fixes in length and step (doc/failures/loop-ci-budget-fix.md). A second
clean-clone run, of 14af952 (documents only since 4877766), gave every figure again to the
last digit and took 182.4 CPU-minutes (180.4 user, 2.0 system) in 33.6 minutes of wall
time; its loop bench took 1234 to 1244 CPU-s a corner and 921 to 929 s of wall time, so
at ff_cold it passed D4's 15 minutes by half a minute (the time-out is 30). After these
three attempts the row stands pending with 176.4 CPU-minutes as its best figure. The levers
left are a band search that starts nearer the lock band (one fit fewer at tt, about
40 CPU-s), one Verilator build a tree for the model and qdiv benches in place of one a
run (about 200 CPU-s over the run), and a host that runs as fast as the one of e68d513.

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

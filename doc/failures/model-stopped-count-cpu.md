# model: cold start too slow while the divider was stopped

**Seen.** The cold-start deck took 60 s of CPU for each simulated microsecond, about
400 time points a nanosecond, while cnt_en was low. The same deck with cnt_en held high
took 2.4 s for 0.3 µs (hand runs, tt, 200 MHz, model).

**Cause.** The count phase was the oscillator phase less the phase lost while stopped.
While stopped, the lost phase grew by 3.2 billion cycles a second, and the small
difference of the two large node values set the solver's time step.

**Fix.** The count phase is a node of its own that integrates f/2 only while the count
moves, so it stands still when stopped. The stopped 0.3 µs then took 0.86 s, and the
whole cold start to ready took 47 s at reltol 1e-4 (hand run, tt, 200 MHz, model).

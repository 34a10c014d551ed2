# qdet bench: relaxed tolerances lose the pulse difference

**Seen.** With `.options reltol=2e-3 trtol=10` the tt run read 0.01 mV for sel 1 at -0.5 deg skew, where the same netlist with the default tolerances reads -16.7 mV. sel 2 read -27.6 mV in the same run, so the gain seemed to change with the selection.

**Cause.** The 50 ps current pulses are resolved by the time step alone. With a looser truncation error the steps over the pulse edges became coarse enough to lose the 0.9 ps difference between the two trains.

**Fix.** The bench uses ngspice's default tolerances with a 10 ps maximum step. An earlier check of two windows at 1 ps and reltol 1e-4 read within 0.6 mV of the default.

**Run.** `signoff sim signoff/cooqclk.toml qdet --corner tt` (build/sim/qdet_tt6, stopped) and hand decks build/dbg6/a.sp and b.sp from its run.sp, one window of sel 1 with chop low at -0.5 deg; not kept in the project.

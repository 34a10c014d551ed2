# qdet: B drives two selectors, A and C one each

**Seen.** At 0 deg skew the reading was +14 mV with chop low and -14 mV with chop high, so B read late by about 1 degree in both chops. The A to B pulses were 53.6 ps wide and the B to C pulses 52.6 ps.

**Cause.** The phase inverters are shared by all selectors. In every selection B feeds two selected selector inputs (the trail of one path and the lead of the other), C feeds two (a trail and the retiming selector), A one and the fourth phase none. The selected inputs switch a larger load, and their Miller charge made the B inverter 0.3 ps slower than the A inverter and the B selectors 0.3 ps slower again. A tighter time step (1 ps, reltol 1e-4) gave the same reading, so it was not numerical.

**Fix.** Three dummy selectors take A once and the fourth phase twice, so every phase feeds exactly two selected inputs in every selection. A 4/6 um buffer after each 1/1.5 um phase input drives the selectors, so the load on the clock phases stays at about 4 fF. The reading at 0 deg fell to 0.12 mV.

**Run.** Hand testbench build/dbg/num.sp and dbg3.sp at tt, sel 1, windows with chop low and high; not kept in the project.

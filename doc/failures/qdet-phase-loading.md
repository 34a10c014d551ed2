# qdet: selected inputs load the phases unequally

**Seen.** At 0 deg skew the reading was +14 mV with chop low and -14 mV with chop high, so B read late by about 1 degree in both chops. The A to B pulses were 53.6 ps wide and the B to C pulses 52.6 ps. A tighter time step (1 ps, reltol 1e-4) gave the same reading, so it was not numerical.

**Cause.** The phase buffers are shared by all selectors. In every selection B fed two selected inputs (the trail of one path and the leading input of the other), C two, A one and the fourth phase none. A selected input switches a larger load, and its Miller charge made the B buffer 0.3 ps slower than the A buffer and the B selectors 0.3 ps slower again. With NAND selectors a second effect showed up: the delay of a four-input NAND depends on the stack position of the selected input, and the A to B train always uses position sel - 1 while B to C uses sel, whatever chop is. That left 0.8 degree.

**Fix.** Three dummy selectors, so every phase feeds exactly two enabled inputs, one at position sel - 1 and one at sel, in every selection. The selectors are four identical tristate inverters on one node, so the position no longer matters (51.5 ps through every position at tt), and each phase input has a 6/12 um buffer after the 1.5/3 um input inverter. The reading at 0 deg is now -0.8 mV with chop low and +0.8 mV with chop high.

**Run.** Hand testbenches build/dbg/num.sp, num2.sp and dbg3.sp at tt, sel 1, windows with chop low and high; not kept in the project.

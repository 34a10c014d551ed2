# latch_cmp: the last decision loads its own side

**Seen.** In the qdet bench at tt, readings of +6.9 mV (sel 1, chop high, -0.5 deg) and +5.4 mV decided low, while +13.7 mV decided high. A hand testbench of latch_cmp alone, fed through 20 kOhm into 198 fF at 0.77 V of common mode, decided +9 mV low right after a -9 mV decision and high right after a +6 mV one. The StrongARM outputs both fell to about 0.6 V and the side of the last decision lost the race.

**Cause.** oa and ob went straight into the NAND latch. The NAND whose other input is high works as an inverter, so the Miller load on its StrongARM output depends on the latch state. The side that decided last was loaded more and slower, which is about 10 mV of memory.

**Fix.** One inverter on each StrongARM output and a second one into the latch. Each output now sees the same input in every state. The hand testbench then decided -9, +9, -9, +6, -6, +3 mV as 0, 1, 0, 1, 0, 1, and a falling ramp in 3 mV steps flipped between 0 and -3 mV.

**Run.** Hand testbenches build/dbg/cmp/cmp.sp, cmp2.sp and cmp3.sp at tt with the tt header of the qdet bench; not kept in the project. The qdet run that showed it is build/dbg/b_tt (tt, 245.6 CPU-s).

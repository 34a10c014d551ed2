# qdet: one sink bias for both integrators

**Seen.** With one diode and one 200 fF capacitor biasing both current sinks, the detector read B early by about 1 degree with chop low and with chop high alike (window readings of -27 mV and -22 mV at 0 deg skew, tt). The bias node moved by 24 mV in step with the pulses.

**Cause.** Each sink leaves triode at the start of its pulse and kicks the shared gate. The B to C pulse starts right after an A to B pulse, while the bias is still recovering from it, and the A to B pulse follows a long quiet stretch. So the two trains see different sink currents, and this does not change sign with chop.

**Fix.** Each path has its own rppd, diode and 200 fF. A path now only sees its own kicks, which are the same for both paths. The mismatch of the two biases moves with the path and is cancelled by chop.

**Run.** Hand testbench of qdet and latch_cmp from the schematic at tt, two windows (sel 1, chop low and high), build/dbg/dbg1.sp before the fix and dbg2.sp after; not kept in the project.

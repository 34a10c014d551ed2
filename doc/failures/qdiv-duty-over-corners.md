# qdiv: duty cycle moves with the corner

**Seen.** Once the latches divided at every corner, the duty cycle of the four outputs still moved by about 5 % between corners. One version read 52.9 % at tt and 46.2 % at ss_hot (6.6 GHz), and trimming the P/N ratio of a single stage only shifted both ends together.

**Cause.** Three things added up. The 3 um clocked loads lifted the latch common mode during tracking, when the latch output crosses, so the single-ended output was above its own mean for about 52.5 % of the period. The inverters had a P/N ratio of 2.2, which puts their trip point 10 to 23 mV above vdd/2 depending on the corner, and an AC-coupled self-biased stage turns that into a duty error. The third stage drove the last stage and the trim bank at a fan-out of about 6, so at ss_hot it did not reach the rails and amplified whatever error it was given.

**Fix.** The clocked loads are 1 um, which keeps the latch output within about 1.5 % of a 50 % duty cycle. The inverters have P/N = 1.65, which keeps their trip point within 7 mV of vdd/2 at tt, ss_hot and ff_cold (DC sweep). The stages are 4, 6, 12 and 32 um of NMOS, the third one is AC-coupled and self-biased, and the trim bank moved to the output. The last stage drives the spine and the trim bank, and its P/N of 1.8 balances its edges into that load. The qdiv testbench now reads 50.8 to 51.1 % at tt, 50.2 to 50.4 % at ss_hot and 51.1 to 51.2 % at ff_cold over the three frequencies.

**Run.** qdiv testbench at the three corners, single-frequency probe runs of the qdiv testbench at 6.4 GHz at the three corners, with the duty cycle read at every buffer node, and a DC sweep of the inverter trip point at each corner (schematic).

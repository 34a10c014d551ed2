# qdet: window edges inside a pulse

**Seen.** The first retimed window lasted 16.82 output periods instead of a whole number, and later ones opened 31 ps into an A to B pulse. The reading then depended on which pulse the window edge cut.

**Cause.** One TSPC flip-flop sampled clk on the C edge. clk has no fixed phase against C, so the flip-flop missed its setup time on one edge and went slow on the other. Once that was cured, the window edges still came about 160 ps after C while the pulses had moved.

**Fix.** Two TSPC flip-flops in series, so both window edges come a fixed delay after C. The switch drivers were lengthened to seven and six stages, as long as the path from C to the window switches, so the edges sit 78 and 100 ps from the nearest pulse at tt and move with the pulses over corners. The two window drivers are skewed so that the window opens and closes at the same delay (15.995 periods).

**Run.** Hand testbench build/dbg/dbg2.sp and dbg3.sp at tt, lclk moved by 0 and 156 ps; not kept in the project.

# qdiv bench: detector offsets too slow for CI

**Seen.** Measuring the detector offsets on the divider's phases took about 666 CPU-s at tt, four times the rest of the qdiv bench, so CI ran the search with every offset at 0.

**Cause.** The detector deck ran eight windows of the 100 MHz logic clock (82 ns) at the divider decks' 5 ps largest step, through the old detector of about 500 devices, on trapezoid copies whose corners were all breakpoints: about 8 CPU-s a simulated ns. Six windows gave the offsets and two more the gain of each chop.

**Fix.** Attempt 1: four windows (sel 1 and 3, chop low and high) give each path every quarter stack of the new detector, and the readings of sel 2 are sums of those. Phase i moves 3 deg later halfway through each window, so each capacitor's charge per degree comes from the same windows. The copies are smooth square waves at exact quadrature with each phase's duty cycle and rise time, they stand still between windows, and the step is 10 ps. The figure is in doc/qdet.md and in the qdiv runs' detector_cpu_s.

**Run.** The qdiv runs named in doc/qdet.md.

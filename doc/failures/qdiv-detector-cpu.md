# qdiv bench: detector offsets too slow for CI

**Seen.** Measuring the detector offsets on the divider's phases took about 666 CPU-s at tt, four times the rest of the qdiv bench, so CI ran the search with every offset at 0.

**Cause.** The detector deck ran eight windows of the 100 MHz logic clock (82 ns) at the divider decks' 5 ps largest step, through the old detector of about 500 devices, on trapezoid copies whose corners were all breakpoints: about 8 CPU-s a simulated ns. Six windows gave the offsets and two more the gain of each chop.

**Fix.** Attempt 1: four windows (sel 1 and 3, chop low and high) gave each path every quarter stack of the new detector, and the readings of sel 2 were sums of those. Phase i moves 3 deg later halfway through each window, so each capacitor's charge per degree comes from the same windows. The copies are smooth square waves at exact quadrature with each phase's duty cycle and rise time, they stand still between windows, and the step is 10 ps. This took 52.9 CPU-s at tt, but sel 2 read -0.23 and -0.26 deg where sel 1 and 3 read +0.22 to +0.25 deg, while the qdet bench, which runs every selection, reads sel 2 like the others. The detector is not the sum of its stacks, because the retiming tap and the window edges move with the selection (doc/failures/qdet-retime-tap.md). Attempt 2: one window for each selection and chop, with the same copies and gain, so the offsets are measured and not summed. sel 2 then reads +0.23 and +0.24 deg at tt like the other two, and the detector part takes 71.0 CPU-s at tt, 76.0 at ss_hot and 82.2 at ff_cold, still over 45. The next step is a detector with fewer devices and a shorter pause margin.

**Run.** `signoff sim signoff/cooqclk.toml qdiv --corner tt --samples 0 --out build/sim/qdiv_tt` for attempt 1 (qdiv_cpu_s 200.3, detector_cpu_s 52.9; the folder was reused by attempt 2) and the qdiv runs named in doc/qdet.md for attempt 2.

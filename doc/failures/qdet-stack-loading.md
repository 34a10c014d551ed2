# qdet: steered stacks load the phase chains unequally

**Seen.** In the first cut of the fixed quarter stacks the qdet bench at tt read a residual of -0.64 deg, the same in all three selections and both chops (balance points -0.43 to -0.65 deg, so B read late). Pulses at the switch gates were 55.2 ps for A to B and 53.8 ps for B to C with B 0.5 deg late, about 0.5 ps more difference than the skew gives.

**Cause.** B drives the trail switch of the A to B stack and the leading switch of the B to C stack, and both are taken by a path. A and C each drive one taken stack and D none. The trail switch sat on the same inverter that fed the leading stage, so the Miller load of a taken stack reached the leading edge of the same phase. It is the phase loading of the old selectors again, in a smaller form.

**Fix.** The trail switch has its own driver, so only taken stacks load the edges that set the two pulses. The residual at tt fell to -0.21 deg. On the way, an 0.5/1 um stage in front of the leading driver cut the pulses to 28 ps and halved the swing; it is 1/2 um now.

**Run.** `signoff sim` of the qdet bench at tt (build/dbg/b_tt, 265 CPU-s before the fix, 246 CPU-s after it) and hand decks of three windows (build/dbg/s_tt); not kept in the project.

# qdet: comparator precharge during the window

**Seen.** Both integrating capacitors jumped by about 0.12 V about 1 ns into each window, and the readings at 0 and 0.5 deg skew were not consistent with a straight line (gains of 7.5 to 15 mV/deg over the six selections, `signoff sim ... qdet --corner tt`, run build/sim/qdet_tt2).

**Cause.** The StrongARM stayed in evaluation until 0.8 ns after clk rose, so it went back to precharge while the capacitors were already integrating. Precharge pulls the channel charge out of the 4 um2 input pair, and the side that had decided low kicked harder than the other, so each reading depended on the previous decision.

**Fix.** latch_cmp now evaluates in a pulse of about 0.6 ns that starts 0.9 ns after clk falls. It is back in precharge before the detector resets its capacitors, so the kick is cleared by the reset.

**Run.** Hand testbench build/dbg/dbg5.sp at tt, one window, and the qdet bench run above; not kept in the project.

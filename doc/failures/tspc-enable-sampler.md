# tspc_div16: runts on the gated clock at ss_hot

**Seen.** The first clock gate sampled cnt_en with a kit flip-flop (sg13g2_dfrbp_1) ahead of the clock-gating cell (sg13g2_lgcp_1). At ss_hot with a 3.3 GHz clock, gclk carried runts at two of the three restarts and at one stop (peaks of 0.67 V and 0.99 V, high times of 43 to 97 ps), and the stage outputs no longer matched the number of gclk pulses. At tt and 3.2 GHz the same circuit was clean.

**Cause.** The runts came at the restarts, where en_sync from the kit flip-flop reached the gate latch just as it closed on the next rising edge. The flip-flop's clock-to-output delay at ss_hot is a large part of the 303 ps period, so the timing has no margin. The delay itself was not measured on its own.

**Fix.** The enable is now sampled by a TSPC D flip-flop (tspc_en_sampler in spice/tspc_div16.sp). Its output moves early in the cycle at every corner, while the gate latch is closed or has just opened. This also saves power, because the kit flip-flop's clock buffers toggled at 3.2 GHz in tspc_div16 and in every dummy. The three dummies now take 269 µW at tt instead of 460 µW.

**Runs.** Hand testbench of tspc_div16 with three dummies, from the schematic, at ss_hot with a 3.3 GHz clock. Before the fix, div was loaded by a kit flip-flop. After it, div was loaded by the pfd, and gclk had no runts. The missed counts that remained are the subject of tspc-restart-missed-edge.md.

# loop: settling run at ss_hot settles outside the held window

**Seen.** With the DC current on vctrl taken from the load fit's operating point, the settling run at ss_hot ends at +28.2 ps and is still creeping up by about 0.01 ps a cycle. The held rule wants the mean of the last 10 cycles within ±25 ps, so held_cycles reads 0 and lock_corners misses at ss_hot. tt ends at +20.2 ps and ff_cold at +13.8 ps, and both hold (123 and 124 cycles).

**Cause.** Not traced. The row was met before only because the current read in the load fit's hold (+278 nA at ss_hot) was the varactors' start-up current, not a DC current. As a leak in osc_fit it moved the static error by about -4 ps, to +24.1 ps (build/chk/loop_ss_hot). The operating point gives -5.7 nA on the top and -3.5 nA for the oscillator's share, so the +28 ps is the pump side's own static error against the fitted oscillator. The pump bench reads a static offset of 4.0 ps at ss_hot (schematic, README's results), so the difference lies in how the settling run closes the loop, not in the pump's mismatch alone. The settling run's last error grows with the divider delay that osc_fit carries (+13.8, +20.2 and +28.2 ps for 0.99, 1.37 and 1.91 ns at ff_cold, tt and ss_hot), which points at osc_fit's delay term or the pfd's response to a late divider edge. We have not run a deck that separates them.

**Fix.** None yet. The next run is the settling deck of build/sim/loop_ss_hot2 with tdiv set to 0, to see whether the static error follows it.

**Run.** `signoff sim signoff/cooqclk.toml loop --corner CORNER --samples 0 --out build/sim/NAME`, schematic, transistor pump with osc_fit, 150 cycles at a 20 ps maximum step.

| Run | Corner | DC current in osc_fit | Last error | held_cycles | CPU |
|---|---|---|---|---|---|
| build/chk/loop_ss_hot | ss_hot | +278.0 nA (hold, old kick) | +24.1 ps | 134 | 373 s |
| build/sim/loop_ss_hot | ss_hot | -256.7 nA (hold, centred kick) | +31.0 ps | 0 | 298 s |
| build/sim/loop_ss_hot2 | ss_hot | -3.5 nA (operating point) | +28.2 ps | 0 | 293 s |
| build/sim/loop_ff_cold | ff_cold | -2.8 nA (operating point) | +13.8 ps | 124 | 271 s |

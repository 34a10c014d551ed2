# tspc_div2: missed toggles after a restart at ss_hot

**Seen.** With the enable sampler fixed, the first stage of tspc_div16 at ss_hot and 3.3 GHz skipped the first two gclk pulses after a restart, so the count read during the next stop was one short. Continuous running still divided by exactly 16.

**Cause.** The gate cell (sg13g2_lgcp_1) rises slowly into the first stage's clock load, so the stage sees a high phase of only 100 to 135 ps. In that time `pre` must fall and `state` must rise past the threshold of the qb inverter. After a stop `state` only reached about 0.8 V before the clock fell, then the keeper pulled it back. In continuous running `pre` is never fully precharged, which hides the problem.

**Fix.** A skewed two-inverter buffer of our own transistors now sits between the gate cell and the first stage. It favours the rising edge of gclk and gives a high phase of about 160 ps at ss_hot. An sg13g2_buf_2 in the same place was not enough in the divider, and an sg13g2_buf_4 made things worse because it cut the high phase to about 25 % of the cycle. Any change to this buffer needs the duty cycle of gclk checked again at ss_hot, because too much skew starves the low phase instead (a 63 % high phase failed at 3.6 GHz).

**Runs.** Hand testbenches from the schematic at ss_hot: tspc_div16 at 3.3 GHz with stops and restarts, and a shorter restart testbench of tspc_div16 alone at 3.3 and 3.6 GHz.

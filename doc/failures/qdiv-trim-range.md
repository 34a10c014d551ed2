# qdiv: lopsided trim range

**Seen.** With the trim bank on the third buffer stage, code 0 moved q by -10.1 deg and code 63 by +7.9 deg from code 32. A cap_cmim bank on the same node read -14.3 and +9.8 deg, about 0.38 deg a code.

**Cause.** The third stage is a small driver, and the bank at mid code was about as large as the rest of its load. The delay then grows more slowly than the added capacitance, so the lower half of the codes covers more phase than the upper half. The MOS capacitors of the first bank added a dependence on the threshold voltage as well.

**Fix.** The bank is now cap_cmim (1.14 x 2.5 um unit, about 4 fF) with NMOS switches to ground, on the output node, where the last stage drives it together with the 200 fF spine. At tt, code 0 gives -7.9 deg and code 63 gives +7.0 deg, which is 0.24 deg a code. Moving the bank there raised the qdiv power at tt from about 12.6 to 14.5 mW in the probe runs.

**Run.** Single-frequency probe runs of the qdiv testbench at 6.4 GHz at tt with codeq at 0, 32 and 63 (schematic).

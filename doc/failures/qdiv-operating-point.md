# qdiv: no operating point in some mismatch samples

**Seen.** With the third buffer stage AC-coupled, three of ten mismatch samples at tt (seeds 1, 9 and 10) stopped before the transient. Gmin and source stepping both failed and ngspice reported trouble at clkp or at the master output. The same samples without mismatch, and the other seven, ran normally.

**Cause.** At DC both tank nodes sit at the crossing, so both rails of each latch are half on and the hold pairs close a positive-feedback loop through the two latches. With some mismatch draws the Newton iteration does not find one of the several solutions. A node-set on the slave outputs and a sine started at its peak did not help, and a shunt of 1e12 ohm on every node did not either.

**Fix.** The testbench starts every transient from power-up (uic) instead of from an operating point. The divider starts on its own within the first nanoseconds, and the settled-window rule of benches/qdiv_post.py decides where the measurement begins.

**Run.** Single-frequency probe runs of the qdiv testbench at 6.4 GHz at tt with mismatch seeds 1 to 10 (schematic).

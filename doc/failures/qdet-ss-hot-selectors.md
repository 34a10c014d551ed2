# qdet: no window at ss_hot

**Seen.** At ss_hot (1.14 V, 105 C, passives wcs) the selector outputs swing only from 0 to 0.9 V. The six- and seven-stage switch drivers lose these pulses, the leading switch stays on, the retiming clock stays high, and the window never opens, so the capacitors do not move. The bench then prints no figures. At tt the same netlist works (hand testbench and the tt run of the qdet bench).

**Cause.** Each buffered phase drives eight tristate inputs, about 60 fF, and at ss_hot its edges take about 100 ps. The low half of the buffered phase shrinks to about 110 ps, and the stacked PMOS of the tristate cannot pull the selector node up within it. Larger tristates make the load on the buffer larger, and a three-stage taper flips the phase and did not help within the time tried.

**Fix.** Not found yet. The next step is a selector whose output edge only follows the rising phase edges (a pulse or a set-reset stage), so that duty-cycle loss along the chains no longer matters, and a taper sized for the 60 fF load at ss_hot.

**Run.** Hand testbenches build/dbgss/d2.sp and d4.sp from the ss_hot deck of `signoff sim signoff/cooqclk.toml qdet --corner ss_hot` (run build/sim/qdet_ss4 on an earlier netlist, which printed "the window never closed" for every window), rerun with the default tolerances; not kept in the project.

# qdet: no window at ss_hot

**Seen.** At ss_hot (1.14 V, 105 C, passives wcs) the selector outputs swing only from 0 to 0.9 V. The six- and seven-stage switch drivers lose these pulses, the leading switch stays on, the retiming clock stays high, and the window never opens, so the capacitors do not move. The bench then prints no figures. At tt the same netlist works (hand testbench and the tt run of the qdet bench).

**Cause.** Each buffered phase drives eight tristate inputs, about 60 fF, and at ss_hot its edges take about 100 ps. The low half of the buffered phase shrinks to about 110 ps, and the stacked PMOS of the tristate cannot pull the selector node up within it. Larger tristates make the load on the buffer larger, and a three-stage taper flips the phase and did not help within the time tried.

**Fix.** Not found yet. The next step is a selector whose output edge only follows the rising phase edges (a pulse or a set-reset stage), so that duty-cycle loss along the chains no longer matters, and a taper sized for the 60 fF load at ss_hot.

**Run.** Hand testbenches build/dbgss/d2.sp and d4.sp from the ss_hot deck of `signoff sim signoff/cooqclk.toml qdet --corner ss_hot` (run build/sim/qdet_ss4 on an earlier netlist, which printed "the window never closed" for every window), rerun with the default tolerances; not kept in the project.

**Attempt 1 (fixed stacks).** The selectors are gone. Four quarter stacks, one for each pair of neighbouring phases, now run from the phase chains directly, and the selection only steers their currents with static switches, so no gate switches a 60 fF node at 3.2 GHz. The retiming clock still needs one phase picked at 3.2 GHz. With std-cell pickers (nand2_1 into nand4_1, then a22oi_1 into nand2_1) the picked node swung only 0.31 to 1.25 V at tt and 0 to 0.88 V at ss_hot, and the window never opened at ss_hot (hand deck from the qdet bench at ss_hot, not kept). Transmission gates fed by a 1/2 um tap on the input stage open and close the window at every corner.

**Attempt 2 (narrow pulses).** With the window working, ss_hot decides, but each pulse is a quarter period less one stage, which at ss_hot leaves 36 to 41 ps at the switch gates and a swing of only 0.17 V in a window. The reading then depends on the edge shapes: with the transmission-gate retiming the residual was -0.94 deg, the gain 6.1 mV/deg and the spread against the logic clock phase 0.51 deg (qdet bench at ss_hot, 271.5 CPU-s, run folder reused since). A faster lead stage, a trail chain of its own from the input stage, one dump sink for each stack and a NAND tree for the retiming clock brought ss_hot to -0.55 deg but moved tt from -0.2 to -1.18 deg (322.4 CPU-s), so they were taken out again.

**Attempt 3 (three-stage retiming tap).** The committed netlist (doc/failures/qdet-retime-tap.md) reads at ss_hot a residual of +1.13 deg, gain 5.8 mV/deg, 0.34 deg against the logic clock phase and 4 wrong decisions at +0.5 deg (`signoff sim benches/qdet.toml qdet --corner ss_hot --samples 0 --out build/qdet/ss_hot`, 245.2 CPU-s).

**Fix.** Not found. The pulses must stay narrow for the gain (at least 10 mV/deg at ss_hot) without a swing that leaves the comparator below its input range at ff_cold, and at ss_hot they are then too short for the switches. The next step is a pulse whose width does not shrink with the stage delay (complementary phases from matched paths), with the sink current set against the capacitor.

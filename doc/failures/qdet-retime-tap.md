# qdet: the retiming tap moves the balance point

**Seen.** With the retiming clock picked by transmission gates from a 1/2 um tap on each input stage, the qdet bench read a residual of -0.81 deg at tt and -1.99 deg at ff_cold, the same in all selections and both chops (run build/qdet/ff_cold, 309.8 CPU-s; the tt run of that netlist was overwritten). The same detector with a 0.5/1 um tap into a22oi_1 gates read -0.21 deg at tt, but its window never opened at ss_hot (doc/failures/qdet-ss-hot-selectors.md).

**Cause.** The tap of the picked phase, A, drives a conducting gate and the shared node, and the others drive gates that are off. So A's input stage sees a load that the other phases do not, and it sets both the start of the A to B pulse and, through the window edges, where the window cuts the period. A stage more or less between the tap and the gates moves the window edges by one stage against the pulses.

**Fix.** Attempt 1: two stages from the input stage to the gate read -0.51 deg at tt (build/qdet/tt, 260.6 CPU-s). Attempt 2: three stages (0.5/1, 0.5/1 and 1/2 um) read +0.30 deg at tt, with no wrong decision, gain 16.9 mV/deg and 0.15 deg against the logic clock phase (build/qdet/tt3, 224.2 CPU-s), but at ss_hot that tap was too weak and the window closed 1.85 ns after clk fell, after the phases had paused. Attempt 3: the same with 1/2 and 2/4 um in the last two stages, the committed netlist. It reads +0.29 deg at tt (build/qdet/tt, 248.2 CPU-s) and +1.13 deg at ss_hot (build/qdet/ss_hot). The sign change between two and three stages shows that the window edges still sit close enough to a pulse to matter, so the next step is to centre them between the pulses at every corner and to take the retiming clock from a phase whose edges set no measured pulse.

**Run.** `signoff sim benches/qdet.toml qdet --corner tt --samples 0 --out build/qdet/tt3` and the runs named above.

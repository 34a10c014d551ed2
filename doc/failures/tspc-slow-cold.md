# tspc_div16: gated clock stuck high at ss, -40 C

**Seen.** The model bench at the ss crossing (ss, 1.14 V, -40 °C) saw s0 toggle twice and s1 once, after which tspc_div16 stood still and div never rose within 18 ns. A hand testbench with the qdiv cell driven from a 50 Ω tank sine repeats it. At 3.2 GHz gclk rose six times in 22 ns and then stayed high, and at 3.3 GHz it never rose at all. tt, ss_hot and ff_cold were not affected.

**Cause.** At this crossing ck_i is a slow, almost sinusoidal wave (0.11 to 1.18 V at 3.2 GHz, 0.26 to 1.16 V at 3.3 GHz). The gate cell (sg13g2_lgcp_1) forms gclk with a NAND whose one 0.84 um pull-up is at its weakest at ss and -40 °C, so it only answers the bottom of the ck_i swing. Its output had a low pulse of 60 to 100 ps per cycle. The skewed buffer after it favours the rising edge of gclk on purpose (tspc-restart-missed-edge.md) and shrank that pulse to a runt of 0.2 to 0.7 V, so the first stage never precharged and stopped. The gate's latch is transparent only in that same short low phase, so at 3.3 GHz it never even took the enable.

**Fix.** Two inverters of our own (tspc_clock_squarer in spice/tspc_div16.sp) now take ck_i and clock both the enable sampler and the gate cell, in tspc_div16 and in tspc_dummy alike. The first one is P/N 2.1 (3.4 um / 1.6 um), so it switches much nearer mid swing than the gate's NAND. Its 5.0 um of gate width replaces 5.1 um of sampler and gate clock pins on ck_i, so the load on the four phases stays about the same (gate width compared, input capacitance not measured). tspc_div2, the sampler and the skewed buffer are unchanged.

We also tried higher ratios. At P/N 4 the divider counted at ss -40 °C and 3.3 GHz, but the gated high phase at ss_hot fell to 110 to 140 ps and the first stage lost two counts after a restart, which is the fault of tspc-restart-missed-edge.md again. P/N 3 kept ss_hot but miscounted at ss -40 °C and 3.3 GHz. The skewed buffer wants a long high phase at ss_hot and a long low phase at ss -40 °C, and with the present first stage no ratio gives both at 3.3 GHz.

**Still open.** At ss -40 °C and 3.3 GHz the gate still passes no clock. The crossing's lock range ends at 3.28 GHz (6.56 GHz at the oscillator), and 3.12 and 3.2 GHz count correctly, so the margin is small. The ck_i-to-div delay in this testbench is 1.63 ns at ss_hot, above the 1.3 ns we aim for. Most of it is the ripple through the four stages. The squarer adds 70 ps there (1.56 ns before), and its four copies raise the power of the divider and dummies from 456 to 855 µW at ss_hot.

**Run.** Hand testbench from the schematics (not committed): the qdiv cell from a 50 Ω differential tank sine as in benches/qdiv.sp, tspc_div16 on ck_i with tspc_dummy on the other three phases, wires.sp loads, div into an sg13g2_dfrbp_1, kit corner libraries, 22 ns with a 2 ps step, one thread. cnt_en is high to 10 ns, low to 13 ns, high to 18 ns and low again, and the count check compares the fine count (16 × div rises + v at 12.9 ns − v at 21.9 ns) with the gclk rises in that window. Delay runs from the ck_i edge that starts a div rise, and power is the divider plus three dummies from 6 to 22 ns. CPU is ngspice's analysis time.

| Run | Design | Corner | Phase clock | gclk rises | Count check | ck_i to div | Power | CPU |
|---|---|---|---|---|---|---|---|---|
| q_ss_cold0 | before | ss, 1.14 V, -40 °C | 3.2 GHz | 6, then stuck | no div | none | not separated | 110 s |
| b_ss_cold | before | ss, 1.14 V, -40 °C | 3.3 GHz | 1 | no div | none | 106 µW | 120 s |
| b_ss_hot | before | ss_hot | 3.3 GHz | 42 | 17 of 17 | 1.56 ns | 456 µW | 131 s |
| a_ss_cold_low | after | ss, 1.14 V, -40 °C | 3.12 GHz | 36 | 16 of 16 | 1.69 ns | 814 µW | 126 s |
| q2_ss_cold | after | ss, 1.14 V, -40 °C | 3.2 GHz | 34 | 16 of 16 | 1.69 ns | not separated | 165 s |
| a_ss_cold | after | ss, 1.14 V, -40 °C | 3.3 GHz | 0 | no div | none | 591 µW | 144 s |
| a_tt | after | tt | 3.3 GHz | 44 | 16 of 16 | 1.17 ns | 983 µW | 143 s |
| a_ss_hot | after | ss_hot | 3.3 GHz | 39 | 17 of 17 | 1.63 ns | 855 µW | 139 s |
| a_ff_cold | after | ff_cold | 3.3 GHz | 48 | 17 of 17 | 0.86 ns | 1135 µW | 124 s |
| a_ff_hot | after | ff, 1.14 V, 105 °C | 3.3 GHz | 45 | 16 of 16 | 1.03 ns | 915 µW | 127 s |
| v1_ss_cold | P/N 4 | ss, 1.14 V, -40 °C | 3.3 GHz | 35 | 16 of 16 | 1.71 ns | 771 µW | 135 s |
| c_ss_hot | P/N 4 | ss_hot | 3.3 GHz | 41 | 15 of 17 | 1.66 ns | 785 µW | 113 s |
| d_ss_hot | P/N 3 | ss_hot | 3.3 GHz | 41 | 17 of 17 | 1.65 ns | 788 µW | 145 s |
| d_ss_cold | P/N 3 | ss, 1.14 V, -40 °C | 3.3 GHz | 37 | 9 of 17 | 1.67 ns | 712 µW | 148 s |

The before design was not rerun at tt or ff_cold in this testbench.

# tspc_div16: gated clock stuck high at ss, -40 C

**Seen.** The model bench at the ss crossing (ss, 1.14 V, -40 °C) saw s0 toggle twice and s1 once, after which tspc_div16 stood still and div never rose within 18 ns. A hand testbench with the qdiv cell driven from a 50 Ω tank sine repeats it. At 3.2 GHz gclk rose six times in 22 ns and then stayed high, and at 3.3 GHz it never rose at all. tt, ss_hot and ff_cold were not affected.

**Cause.** At this crossing ck_i is a slow, almost sinusoidal wave (0.11 to 1.18 V at 3.2 GHz, 0.26 to 1.16 V at 3.3 GHz). The gate cell (sg13g2_lgcp_1) forms gclk with a NAND whose one 0.84 um pull-up is at its weakest at ss and -40 °C, so it only answers the bottom of the ck_i swing. Its output had a low pulse of 60 to 100 ps per cycle. The skewed buffer after it favours the rising edge of gclk on purpose (tspc-restart-missed-edge.md) and shrank that pulse to a runt of 0.2 to 0.7 V, so the first stage never precharged and stopped. The gate's latch is transparent only in that same short low phase, so at 3.3 GHz it never even took the enable.

**Attempt 1.** Two inverters of our own (tspc_clock_squarer in spice/tspc_div16.sp) now take ck_i and clock both the enable sampler and the gate cell, in tspc_div16 and in tspc_dummy alike. The first one is P/N 2.1 (3.4 um / 1.6 um), so it switches much nearer mid swing than the gate's NAND. Its 5.0 um of gate width replaces 5.1 um of sampler and gate clock pins on ck_i, so the load on the four phases stays about the same (gate width compared, input capacitance not measured). tspc_div2, the sampler and the skewed buffer are unchanged.

We also tried higher ratios. At P/N 4 the divider counted at ss -40 °C and 3.3 GHz, but the gated high phase at ss_hot fell to 110 to 140 ps and the first stage lost two counts after a restart, which is the fault of tspc-restart-missed-edge.md again. P/N 3 kept ss_hot but miscounted at ss -40 °C and 3.3 GHz. The skewed buffer wants a long high phase at ss_hot and a long low phase at ss -40 °C, and with the present first stage no ratio gives both at 3.3 GHz.

**Left open by attempt 1.** At ss -40 °C and 3.3 GHz the gate still passes no clock. The crossing's lock range ends at 3.28 GHz (6.56 GHz at the oscillator), and 3.12 and 3.2 GHz count correctly, so the margin is small. The ck_i-to-div delay in this testbench is 1.63 ns at ss_hot, above the 1.3 ns we aim for. Most of it is the ripple through the four stages. The squarer adds 70 ps there (1.56 ns before), and its four copies raise the power of the divider and dummies from 456 to 855 µW at ss_hot.

**Run of attempt 1.** Hand testbench from the schematics (not committed): the qdiv cell from a 50 Ω differential tank sine as in benches/qdiv.sp, tspc_div16 on ck_i with tspc_dummy on the other three phases, wires.sp loads, div into an sg13g2_dfrbp_1, kit corner libraries, 22 ns with a 2 ps step, one thread. cnt_en is high to 10 ns, low to 13 ns, high to 18 ns and low again, and the count check compares the fine count (16 × div rises + v at 12.9 ns − v at 21.9 ns) with the gclk rises in that window. Delay runs from the ck_i edge that starts a div rise, and power is the divider plus three dummies from 6 to 22 ns. CPU is ngspice's analysis time.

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

**Attempt 2.** The squarer now sets its own threshold. ck_i reaches the first inverter through a cap_cmim of 5.8 by 5.8 µm (about 51 fF), and a 100 kΩ rhigh from the inverter's output back to its gate biases it at its switching point. The threshold then sits in the middle of ck_i at every corner, wherever ck_i's own middle lies and however little it swings, so the squared clock ck stays near half duty. The gate's latch gets a low phase at ss -40 °C, and the first stage keeps its high phase at ss_hot, which no fixed P/N ratio gave in attempt 1. The inverters, the sampler, the gate and the skewed buffer keep their sizes, and tspc_dummy takes the same squarer, so the four phases stay loaded alike. The capacitor's bottom plate is on the inverter side to keep its parasitic off ck_i.

The divider now counts at 3.4 GHz at every corner and crossing we ran, with ss -40 °C and 1.14 V the slowest. There ck is high for 55 % of the cycle at 3.4 GHz, against 59 % at 3.2 GHz before. At 3.5 GHz and ss -40 °C it miscounts (8 of 17). There ck_i itself only swings from 0.46 to 1.01 V, and ck falls to 37 % duty. Against attempt 1 at 3.3 GHz, the divider and its three dummies take 2.9 to 5.4 % more power, and the charge that the divider's clock pin draws from ck_i grows by at most 2.5 %. The ck_i-to-div delay moves by 5 to 28 ps.

The benches that carry the divider or its dummies were rerun once at tt with `signoff sim ... --corner tt --samples 0`. The model bench (build/sim/model_tt, 354 CPU-s) reads tdiv_ns 0.911 against 0.905 in CI's run of attempt 1, with pm_deg 56.33, bw_mhz 3.215 and lock_us 7.13 as before. The qdiv bench (build/sim/qdiv_tt, 154 CPU-s), whose decks start without an operating point, reads quad_trimmed_deg 0.478, quad_untrimmed_deg 0.110 and duty 50.96 to 51.15 %, as before. The loop bench was not rerun.

**Run of attempt 2.** `python3 benches/tspc.py CORNER GHZ --out build/tspc/v1_CORNER_GHZ` (committed) rebuilds the testbench of attempt 1 from the schematics: qdiv at trim code 32 driven from a 50 Ω sine a side with the tank's common mode and amplitude at the corner (from the qdiv bench and its crossing runs), a 200 fF spine and the wires.sp load on each phase, tspc_div16 on ck_i and tspc_dummy on the other three phases, div into an sg13g2_dfrbp_1, 22 ns with a 2 ps step, one thread. cnt_en is high to 10 ns, low to 13 ns, high to 18 ns and low again. The count check compares the fine count (16 × div rises + v at 12.9 ns − v at 21.9 ns) with the gclk rises in that window. Delay is taken stage by stage from ck_i through gclk and s0 to s3 to div, power is the divider plus the three dummies from 6 to 22 ns, and the ck_i load is the charge into the divider's clock pin per cycle over ck_i's swing, from 6 to 10 ns. The corners carry their passives (ss with wcs, ff with bcs). The attempt 1 rows (base) are the same script on a copy of the tree with the earlier spice/tspc_div16.sp. CPU is ngspice's, user and system.

| Run | Design | Corner | Phase clock | Count check | ck duty | ck_i to div | Power | ck_i load | CPU |
|---|---|---|---|---|---|---|---|---|---|
| base_ss_cold_3.3 | attempt 1 | ss, 1.14 V, -40 °C | 3.3 GHz | no gclk | | none | 651 µW | 8.87 fF | 128 s |
| base_ss_cold_3.2 | attempt 1 | ss, 1.14 V, -40 °C | 3.2 GHz | 16 of 16 | 59.0 % | 1.704 ns | 823 µW | 8.91 fF | 121 s |
| base_tt_3.3 | attempt 1 | tt | 3.3 GHz | 16 of 16 | 50.7 % | 1.135 ns | 977 µW | 9.26 fF | 144 s |
| base_tt_3.4 | attempt 1 | tt | 3.4 GHz | 17 of 17 | 50.6 % | 1.136 ns | 1008 µW | 9.56 fF | 101 s |
| base_ss_hot_3.3 | attempt 1 | ss_hot | 3.3 GHz | 17 of 17 | 50.7 % | 1.580 ns | 854 µW | 9.21 fF | 146 s |
| base_ff_cold_3.3 | attempt 1 | ff_cold | 3.3 GHz | 17 of 17 | 51.1 % | 0.821 ns | 1118 µW | 9.63 fF | 136 s |
| base_ff_hot_3.3 | attempt 1 | ff, 1.14 V, 105 °C | 3.3 GHz | 16 of 16 | 51.2 % | 0.994 ns | 916 µW | 9.53 fF | 118 s |
| v1_ss_cold_3.12 | attempt 2 | ss, 1.14 V, -40 °C | 3.12 GHz | 16 of 16 | 55.4 % | 1.728 ns | 838 µW | 9.47 fF | 103 s |
| v1_ss_cold_3.2 | attempt 2 | ss, 1.14 V, -40 °C | 3.2 GHz | 16 of 16 | 57.0 % | 1.732 ns | 847 µW | 8.85 fF | 129 s |
| v1_ss_cold_3.3 | attempt 2 | ss, 1.14 V, -40 °C | 3.3 GHz | 17 of 17 | not probed | 1.587 ns | 830 µW | 9.00 fF | 129 s |
| v1_ss_cold_3.4 | attempt 2 | ss, 1.14 V, -40 °C | 3.4 GHz | 18 of 18 | 55.4 % | 1.500 ns | 745 µW | 8.19 fF | 118 s |
| v1_ss_cold_3.5 | attempt 2 | ss, 1.14 V, -40 °C | 3.5 GHz | **8 of 17** | 36.8 % | 1.526 ns | 535 µW | 7.49 fF | 126 s |
| v1_tt_3.3 | attempt 2 | tt | 3.3 GHz | 16 of 16 | 50.6 % | 1.141 ns | 1019 µW | 9.49 fF | 134 s |
| v1_tt_3.4 | attempt 2 | tt | 3.4 GHz | 17 of 17 | 50.2 % | 1.142 ns | 1052 µW | 9.71 fF | 111 s |
| v1_tt_wcs_3.4 | attempt 2 | tt, wcs passives | 3.4 GHz | 17 of 17 | 50.2 % | 1.142 ns | 1050 µW | 9.82 fF | 152 s |
| v1_tt_bcs_3.4 | attempt 2 | tt, bcs passives | 3.4 GHz | 17 of 17 | 50.7 % | 1.141 ns | 1054 µW | 9.60 fF | 118 s |
| v1_ss_hot_3.3 | attempt 2 | ss_hot | 3.3 GHz | 17 of 17 | 52.1 % | 1.585 ns | 884 µW | 9.21 fF | 104 s |
| v1_ss_hot_3.4 | attempt 2 | ss_hot | 3.4 GHz | 17 of 17 | 52.2 % | 1.580 ns | 897 µW | 8.97 fF | 126 s |
| v1_ff_cold_3.3 | attempt 2 | ff_cold | 3.3 GHz | 17 of 17 | 50.3 % | 0.827 ns | 1171 µW | 9.86 fF | 115 s |
| v1_ff_cold_3.4 | attempt 2 | ff_cold | 3.4 GHz | 17 of 17 | 50.3 % | 0.827 ns | 1199 µW | 10.24 fF | 139 s |
| v1_ff_hot_3.3 | attempt 2 | ff, 1.14 V, 105 °C | 3.3 GHz | 16 of 16 | 50.7 % | 0.999 ns | 965 µW | 9.68 fF | 117 s |
| v1_ff_hot_3.4 | attempt 2 | ff, 1.14 V, 105 °C | 3.4 GHz | 17 of 17 | 50.7 % | 0.999 ns | 994 µW | 10.01 fF | 124 s |

The ck_i-to-div delay at ss_hot is still 1.58 ns, above the 1.3 ns we aim for, and most of it is the ripple through the four stages, which this attempt leaves as it was.

## The ck_i-to-div delay

**Seen.** The ck_i-to-div delay of tspc_div16 and its output buffer reads 1.58 ns at ss_hot against the plan's 0.8 ns of loop delay, and the model bench at ss, -40 °C and 1.14 V reads pm 54.77 degrees with 1.73 ns there. On the present tree the divider also stops counting correctly at 3.4 GHz at ss, -40 °C and 1.14 V (16 of 18, ck duty 45.7 %, ck_i from 0.28 to 0.96 V), before any change of this section. Attempt 2 read 18 of 18 there with an earlier qdiv. 3.3 GHz still counts.

**Cause.** We followed each div rise back edge by edge to the ck_i edge that started it (ck_i, the squared ck, gclk, s0 to s3, div). At ss_hot and 3.3 GHz the 1.65 ns go as follows.

| Step | Delay |
|---|---|
| squarer, ck_i to ck | 83 ps |
| clock gate and skewed buffer, ck to gclk | 185 ps |
| stage 0, gclk to s0 | 275 ps |
| stages 1, 2 and 3 | 317, 322 and 322 ps |
| buf_2 into the pfd pin and its wire, s3 to div | 143 ps |

The ripple through the four stages is three quarters of the delay. Stages 1 to 3 are about 45 ps slower than stage 0, although they run at half the rate or less, because each q drives the 10 fF wire to the logic beside the next stage's clock. The same wire on s3 slows buf_2's input. The stages themselves are small (0.25 um pull-down ahead of a 1.2 um output), and stage 0 already takes 275 ps of a 303 ps gclk period at ss_hot, so it leaves no room to load.

Note that the benches read this delay stage by stage (divider.ripple_delay and the model's CHAIN_PROBES), pairing each edge with the latest edge of its cause. A step longer than its cause's period is paired with the wrong edge and the sum comes out one period short. At ss, -40 °C and 3.4 GHz, ck_i to gclk takes 308 ps against a 294 ps period, and the tspc bench reads 1.455 ns where the edge-by-edge walk gives 1.73 ns. Attempt 2's 1.500 ns at that crossing is the same misreading. A first try that also moved s0 behind an inverter read 1.169 ns at ss_hot for the same reason (1.57 ns walked), so s0 stays on q.

**Fix.** Stages 1 to 3 now drive their wire to the logic through an sg13g2_inv_1 on qb, and q only clocks the next stage (or buf_2). The word on s1 to s3 is unchanged, because the logic only reads it while the chain is stopped. s0 keeps its wire on q. The four dummies, the gate and the squarer are unchanged.

| Corner | Phase clock | Count check | Delay walked, before and after | Delay as the bench reads it, before and after | Power after | CPU after |
|---|---|---|---|---|---|---|
| tt | 3.3 GHz | 16 of 16 | 1.180, 1.137 ns | 1.141, 1.089 ns | 1027 µW | 90 s |
| ss_hot | 3.3 GHz | 17 of 17 | 1.647, 1.587 ns | 1.583, 1.503 ns | 892 µW | 81 s |
| ff_cold | 3.3 GHz | 17 of 17 | 0.856, 0.832 ns | 0.827, 0.797 ns | 1180 µW | 90 s |
| ss, -40 °C, 1.14 V | 3.2 GHz | 16 of 16 | 1.709, 1.635 ns | 1.730, 1.539 ns | 858 µW | 88 s |
| ss, -40 °C, 1.14 V | 3.3 GHz | 17 of 17 | 1.644 ns after | 1.540 ns after | 859 µW | 96 s |
| ss, -40 °C, 1.14 V | 3.4 GHz | 16 of 18, as before | | | 774 µW | 91 s |

The cut is 24 to 74 ps, about 4 %, for 7 to 9 µW more. At 3.3 MHz that gives back about 0.1 degree of phase margin at ss, -40 °C, which is not enough for the 55 degree row there (about 0.23 degree short). The bench's own reading at ss, -40 °C and 3.2 GHz falls by more than the walk because its mean over every edge pairs a few edges differently. The rest of the delay is in the stages themselves. Faster stages 1 to 3 (wider output inverters, as a second cell, since they run at 1.7 GHz or less) or a gate and buffer with a shorter path are the next levers. The loop and model benches were not rerun.

**Run.** `python3 benches/tspc.py CORNER GHZ --out build/tspc/v3_CORNER_GHZ` after the change and the same script on a copy of the tree with the earlier spice/tspc_div16.sp for the before figures (build/tspc/base_CORNER_GHZ and build/tspc/ss_hot_3.3). The walked delays come from the waveforms those runs write (tspc.txt), taking the last div rise of each run.

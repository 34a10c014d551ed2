# qdiv: duty cycle at ss_hot under mismatch

**Seen.** With the output stage at P/N 1.65 and DC-coupled to the self-biased third stage, the nominal duty cycle at ss_hot read 47.87 % at 6.56 GHz, and two of ten mismatch samples fell below 47 % (46.73 % and 46.996 %). A P/N of 1.65 had been chosen for the slow and cold crossing, where the same stage reads 51.64 % (first attempt, doc/failures/qdiv-duty-ss-cold.md).

**Cause.** At ss_hot the output stage switches rail to rail into 200 fF of spine plus the trim bank, and its rising edge is slower than its falling edge, so the high time at vdd/2 is short. At ss, -40 C and 1.14 V the same stage never reaches the rails, so there its output sits around its trip point and any P/N away from that of the stage in front of it moves the duty cycle by the stage's gain. One P/N cannot serve both while the output stage takes its DC level from the third stage.

**Fix.** This is the second attempt. The second AC coupling now sits in front of the output stage instead of the third stage (cap_cmim 16 x 16 um, about 0.42 pF), and the output stage is self-biased from its own output through about 3 kOhm of rppd (1.2 ns). The third stage is DC-coupled from the second. With no DC current through the feedback resistor, the mean of ck_i equals the stage's input level, which settles at the stage's own trip point. For a waveform with straight edges the mean equals vdd times the duty cycle at vdd/2, so the edge asymmetry at ss_hot no longer moves the duty cycle, and at the cold crossing the output is centred on the stage's own trip point instead of an amplified mismatch of two trip points. The output stage's P/N then only sets where that trip point sits, and 1.9 puts it near vdd/2 at both corners (60.8 um PMOS, 32 um NMOS).

We probed the levers in the driven deck at 6.56 GHz, code 32, without mismatch:

| Probe | ss_hot | ss, -40 C, 1.14 V | trim at ss_hot, code 0 and 63 |
|---|---|---|---|
| as before (DC-coupled, P/N 1.65) | 47.87 % | 51.64 % | -11.3, +9.0 deg |
| output stage self-biased, P/N 1.65 | 48.51 % | 48.86 % | -10.8, +6.3 deg |
| output stage self-biased, P/N 1.8 | 49.24 % | 49.58 % | -10.3, +6.0 deg |
| DC-coupled, output stage at P/N 2.0, 1.4 times wider, bank 2.4 times | 57.03 % | 72.12 % at 6.4 GHz, no settled window at 6.56 GHz | -7.7, -0.3 deg |
| DC-coupled, stage 4 1.4 times, bank 2.4 times, cross-coupled inverter pairs (8 and 5 um) between ck_i and ck_ib and between ck_q and ck_qb | 46.16 % | not run | -20.1, +12.1 deg (q) |
| third stage self-biased from a small inverter on ck_i, stage 4 1.4 times, bank 2.4 times | 50.98 % | no settled window at 6.4 GHz in 16 ns | -15.0, +5.8 deg |
| self-biased output stage, P/N 1.9, 1.4 times wider, bank 2.4 times | 49.25 % | 49.97 % | -16.8, +7.9 deg |
| self-biased output stage, P/N 1.9, 1.2 times wider, bank 1.4 times | 49.50 % | 49.90 % | -12.3, +7.0 deg |
| kept: self-biased output stage, P/N 1.9, former size and bank | 49.64 % | 49.96 % | -10.0, +6.3 deg |

At ss_hot every lever that holds the duty cycle also shortens the late side of the trim. A loaded phase used to gain most of its delay on the slow rising edge, and with the duty cycle held the extra load delays both edges about equally. At tt the self-biased stage with the former bank reached -10.1 and +8.8 deg against -8.7 and +7.6 deg before, so there it costs no reach. The version with the 2.4 times bank ran through the bench at every corner, but at ss, -40 C and 1.14 V its phases swing only 0.33 to 0.83 V at 6.56 GHz, and tspc_div16 miscounts on them (11 of 16 at 3.28 GHz, benches/tspc.py). With the former bank and output stage size the swing there is 0.26 to 0.92 V and the divider counts 17 of 17, so that version was kept (doc/failures/trim-reach-mismatch.md).

**Run.** Probe runs of the driven deck with the bench's own tank figures at ss_hot and at ss_hot with temp = -40 C and vdd = 1.14 V (build/probe, schematic), then `signoff sim -j 2 signoff/cooqclk.toml qdiv --corner ss_hot --samples 10 --out build/sim/qdiv_ss_hot_samples` and the crossing `--corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold`. The figures of the final cell are in doc/qdiv.md.

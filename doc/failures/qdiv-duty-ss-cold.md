# qdiv: duty cycle at ss, -40 C and 1.14 V

**Seen.** At the slow and cold crossing (ss_hot with temp = -40 C, 1.14 V) the untrimmed duty cycle of every phase was 53.2 % at 6.24 GHz, 55.1 % at 6.4 GHz and 57.7 % at 6.56 GHz, against the specification's 47 to 53 %. The quadrature error stayed small (0.08 deg untrimmed, 0.07 deg trimmed), but the trim range shrank to -3.5 and +1.3 deg on q (code 0 and 63 against 32). The bench could not give these figures there, because at 6.4 GHz the phases took until 7.5 ns to settle and the rule needs two windows after that within the 12 ns that the curves run held code 32.

**Cause.** At this corner the threshold voltages are close to vdd/2, so the buffer stages work as linear amplifiers with little gain at 3.2 GHz and none of them reaches the rails. In a probe at 6.56 GHz the third stage (i_y3) swung from 0.16 to 0.91 V around 0.56 V, which is the trip point of that self-biased stage. The output stage had a P/N of 1.8 against 1.65 in the stages before it, so its trip point was lower, and with that small input it put ck_i at 0.24 to 1.05 V around a mean of 0.64 V. The crossings at vdd/2 (0.57 V) then gave a high time of 57.6 %, although the duty at the waveform's own mean was 52.2 %. The heavier trim codes lowered the swing more than they moved that offset crossing, which is why the trim range shrank.

**Fix.** The output stage now has the same P/N of 1.65 as the other stages (52.8 um PMOS in 24 fingers, 32 um NMOS unchanged), so its trip point follows the self-biased stage in front of it. We tried three changes, each in a probe of the driven deck at 6.56 GHz with code 32 and the nodes of buffer i saved:

| Attempt | Change | ck_i swing | ck_i duty at vdd/2 |
|---|---|---|---|
| none | as before | 0.24 to 1.05 V | 57.6 % |
| 1 | third and output stage 1.5 times wider | 0.35 to 1.04 V | 62.9 % |
| 2 | output stage at P/N 1.65 | 0.16 to 0.99 V | 51.5 % |
| 3 | attempt 2 with the feedback rppd halved (0.6 ns) | 0.34 to 0.85 V | 53.0 % |

Attempt 1 loaded the second stage, so the swing into the third stage fell. Attempt 3 loaded the self-biased inputs, so the swing fell and the duty settled more slowly. Attempt 2 was kept. A P/N of 1.72 on the output stage, between the old and the new one, read 49.1 % at ss_hot but 54.7 % at the crossing (both at 6.56 GHz), so 1.65 stays. The crossing also settles late (7.5 ns at 6.4 GHz and 9.1 ns at 6.56 GHz), mostly through the coupling time constant, which rises with the wcs rppd of the ss_hot corner. The bench now holds each frequency for 16 ns, which leaves room for the rule's two windows after 9.1 ns.

With the fix the crossing reads 49.90 to 51.57 % with a trim range of -7.98 and +5.24 deg on q. At tt the duty moved from 50.95 to 51.15 % to 49.91 to 50.17 %, and at ss_hot from 50.20 to 50.34 % to 47.85 to 48.20 %, which is the corner with the least margin now. At ss_hot with mismatch the lowest duty reads 46.73 % (sample 3 of 10), so the two corners pull the output stage in opposite directions. There it switches rail to rail and wants a stronger PMOS for its load, while at the crossing it works as a small-signal stage and wants its trip point matched to the stage before it. Probes at 6.56 GHz with the third and output stages both at P/N 1.72 read 48.37 % at ss_hot and 52.59 % at the crossing, and both at 1.8 read 48.70 % and 53.31 %, against 47.84 % and 51.53 % with 1.65. A matched P/N near 1.68 would share the margin about equally (about 1 % on each side), which is not enough for the mismatch at ss_hot either. The figures of every run are in doc/qdiv.md and doc/corners.md. The second attempt, which gives the output stage its own coupling and self-bias, is in doc/failures/qdiv-duty-ss-hot-mismatch.md.

**Run.** `signoff sim signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold` before the fix (no settled window at 6.4 GHz) and after it, the same bench by hand with code 32 held for 20 ns before the fix (build/cross/qdiv_ss_cold_long), probe runs of the driven deck at 6.4 and 6.56 GHz for each attempt and for the P/N of 1.72 at both corners (build/probe), all schematic.

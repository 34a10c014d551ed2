# qdiv: detector offsets that chopping does not cancel

**Seen.** With the detector's offsets measured on the divider's own phases at tt (no mismatch), the split search ended at q 38, ib 39 and qb 38, and the trimmed run read 1.30 deg (spacings 91.30, 90.19, 89.76 and 88.74 deg). The untrimmed error at 6.4 GHz is 0.09 deg, and the same search with every offset at 0 ends at 32, 31 and 32 with 0.47 deg. The 2 deg limit holds, the 1 deg stretch does not.

**Cause.** The offsets of each selection have the same sign with chop low and chop high, so their mean survives the two-pass search. In degrees of B lateness:

| sel | chop low | chop high | mean |
|---|---|---|---|
| 1 (B = q) | +0.847 | +0.276 | +0.561 |
| 2 (B = ib) | -0.210 | +0.595 | +0.193 |
| 3 (B = qb) | +0.629 | +0.099 | +0.364 |

The gain was 9.8 mV/deg with chop low and 11.6 mV/deg with chop high. The plan allows a residual of 0.3 deg common to the three selections. Here it is up to 0.56 deg and differs between selections, which the trim turns into the 1.3 deg above. The comparator's own offset is not in these figures, and the bench does not show what inside qdet sets them.

**Fix.** Not fixed here. The detector cells belong to the qdet bench. The qdiv bench measures these offsets only with `--detector`, because the detector run takes 328 CPU-s at tt, twice the rest of the bench, so CI runs the search with every offset at 0 and says so in its log.

**Run.** `python3 benches/qdiv.py --detector` with the header and cells of `signoff sim signoff/cooqclk.toml qdiv --corner tt` (build/detector_tt, schematic), 473 CPU-s in all. A trial of the detector deck alone with pulse copies of the phases gave offsets within 0.2 deg of these. A trial with the clock low for only 3 ns and a 10 ps step differed by up to 0.6 deg, so the bench keeps the logic clock's 5 ns low phase.

# qdiv: detector offsets that chopping does not cancel

**Seen.** The split search was run with the detector offsets measured on the divider's own phases (`--detector`). With the first detector cut (merged from the qdet branch at 9ddd35d) the search at tt without mismatch ended at q 38, ib 39 and qb 38, and the trimmed run read 1.30 deg, against 0.47 deg with every offset at 0. With the current detector the same run reads 0.17 deg. In the mismatch samples at tt, though, the search sets trim_fail and the trimmed run misses the 2 deg limit: 2.81 deg in sample 1 (codes 46, 45, 55), 8.29 deg in sample 2 (49, 63, 5) and 8.85 deg in sample 3 (0, 10, 28). With every offset at 0 the same samples read 0.19, 0.38 and 0.23 deg.

**Cause.** Offsets that keep their sign when chop changes survive the mean of the two searches. In degrees of B lateness:

| Run | sel | chop low | chop high | mean |
|---|---|---|---|---|
| first cut, tt | 1, 2, 3 | +0.85, -0.21, +0.63 | +0.28, +0.60, +0.10 | +0.56, +0.19, +0.36 |
| current, tt | 1, 2, 3 | +0.04, +0.04, -0.04 | +0.05, +0.05, -0.04 | +0.04, +0.05, -0.04 |
| current, tt sample 1 | 1, 2, 3 | +1.93, +2.39, +2.97 | -7.29, -7.71, -6.62 | -2.68, -2.66, -1.82 |
| current, tt sample 2 | 1, 2, 3 | -0.75, +5.24, -7.50 | +1.44, +5.78, -4.49 | +0.34, +5.51, -5.99 |
| current, tt sample 3 | 1, 2, 3 | -4.76, -3.59, +1.64 | -2.90, +1.04, +4.98 | -3.83, -1.27, +3.31 |

The gains were 9.8 and 11.6 mV/deg (first cut), 25.5 and 25.4 mV/deg (current, tt) and 21.5 to 25.7 mV/deg in the samples. In sample 1 the integrator readings before the sign for chop are -50 mV with chop low and -156 mV with chop high on sel 1, so about 53 mV of the difference changes sign with chop, and that part is a residual of about 2 deg. The plan allows 0.3 deg, and the samples leave up to 6 deg, which drives codes to their limits (ib 63 in sample 2, q 0 in sample 3). The comparator's own offset is not in these figures. The bench does not show which devices of qdet set the residual.

**Fix.** Not fixed here, since the detector cells belong to the qdet bench. Its own mismatch row on the residual should show the same. The qdiv bench measures these offsets only with `--detector`, because the detector run takes 330 CPU-s at tt with the first cut and 666 CPU-s with the current one. CI runs the search with every offset at 0 and says so in its log, so its quad_trimmed figures hold for an ideal detector only.

**Run.** `python3 benches/qdiv.py --detector` with the header and cells of `signoff sim signoff/cooqclk.toml qdiv --corner tt` (build/detector_tt) and of its samples 1 to 3 (build/detector_tt_sample_N), schematic, 817 to 874 CPU-s a sample. The first runs of tt and sample 1 with the current detector read each window at the wrong edge of the window node, which a sel change glitches during reset. Their offsets, search and trimmed run above were made again from the saved waveforms after the fix. Samples 2 and 3 ran with the fix.

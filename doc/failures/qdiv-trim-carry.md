# qdiv: trim step across the code 31 to 32 carry

**Seen.** At tt without mismatch the split trim search ended at ib 31 with q and qb at 32, and the trimmed transistor run read 0.48 deg where the untrimmed one read 0.09 deg. The first curves had no point between codes 16 and 32, so they put ib at 31 only 0.24 deg early and predicted 0.26 deg; the transistor run was off from that by 0.22 deg (curve_error_deg).

**Cause.** The step from code 31 to code 32 moves each phase by 0.36 to 0.46 deg against a mean of 0.24 deg a code (tt, sample 1: q 0.43, ib 0.36, qb 0.46 deg). Code 31 has the five small bits on and code 32 the large one, so the carry is where the bank departs most from binary weighting. With no decision noise the search stops next to the balance point, and here the nearest codes lie 0.01 and 0.44 deg away, so a one-code miss costs up to 0.44 deg.

**Fix.** The curves now measure code 31 beside code 32, so the search sees the carry and the bench's prediction at the final codes agrees with the transistor run within 0.04 deg at tt. The carry itself stays in the cell. It leaves the trimmed error within the 2 deg limit and the 1 deg stretch, but costs most of the 0.6 deg budget on its own. Wider switches on the small bits would bring the step closer to 0.24 deg and were not tried.

**Run.** qdiv bench through `signoff sim signoff/cooqclk.toml qdiv --corner tt`, before the change (curves at 0, 16, 32, 48, 63) and after it (0, 16, 31, 32, 48, 63), and sample 1 of `--samples 10` at tt (schematic).

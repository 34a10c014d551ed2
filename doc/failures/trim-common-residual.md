# Quadrature trim: a detector residual common to both chops stays in the spacings

**Seen.** The first version of the logic bench's detector_offset case had the decision flip at +0.6° of B lateness with chop low and at -0.4° with chop high, that is the two-step offset that chopping swaps plus 0.1° common to both. The trim settled at 0.72° against 0.6°. With the offset at +0.5° and -0.5° alone the case settles at 0.14°.

**Cause.** The mean of the chop-low and chop-high codes cancels only the part of the offset that changes sign with chop. A common residual r balances each selection at r degrees of lateness, and with all three selections biased alike the spacings settle at 90° + 3r, 90° + r, 90° + r and 90° - 3r (q to ib and ib to qb are nearly balanced, i to q and qb to i take the rest). With r = 0.1° that is 0.3°, and the codes' 0.24° steps add up to one step on a spacing. In a small Python model of the same search and tracking over 2000 draws (3σ of 6°, chop offsets up to ±0.5°), the worst spacing error was 0.48° with r = 0, 0.74° with r = 0.1° and 0.91° with r = 0.15°.

**Fix.** None in the logic, which has no way to see a residual that does not change with chop. The plan's 0.3° detector residual, read as a difference of A→B and B→C, is 0.15° of lateness and gives about 0.45° before the code steps. The detector bench should give its offsets in degrees of lateness for each chop, and the quadrature row is judged on the qdiv curves with those offsets. The logic bench's detector_offset case now carries the two-step offset of opposite signs only.

**Run.** Logic bench (Icarus, behavioural quadrature plant), detector_offset case with offsets +0.6°/-0.4° (0.72°) and +0.5°/-0.5° (0.14°). The draw statistics are from a throwaway Python model that is not in the project.

# Quadrature trim: a detector residual common to both chops stays in the spacings

**Seen.** The first version of the logic bench's detector_offset case had the decision flip at +0.6° of B lateness with chop low and at -0.4° with chop high, that is the two-step offset that chopping swaps plus 0.1° common to both. The trim settled at 0.72° against 0.6°. With the offset at +0.5° and -0.5° alone the case settles at 0.14°.

**Cause.** The mean of the chop-low and chop-high codes cancels only the part of the offset that changes sign with chop. A common residual r balances each selection at r degrees of lateness, and with all three selections biased alike the spacings i to q, q to ib, ib to qb and qb to i settle at 90° + 3r, 90° + r, 90° - r and 90° - 3r. With r = 0.1° that is 0.3°, and the codes' 0.24° steps can add up to about one more step on a spacing.

**Fix.** None in the logic, which has no way to see a residual that does not change with chop. The plan's 0.3° detector residual, read as a difference of A→B and B→C, is 0.15° of lateness and gives about 0.45° before the code steps. The detector bench should give its offsets in degrees of lateness for each chop, and the quadrature row is judged on the qdiv curves with those offsets. The logic bench keeps both cases. detector_offset carries the two-step offset of opposite signs only and passes. detector_offset_residual carries the first version's +0.6°/-0.4° and stays in as a listed miss, so logic.failures is 1 and logic_bench fails until the trim can meet 0.6° with such a residual.

**Run.** `signoff sim signoff/cooqclk.toml logic --corner tt` (Icarus RTL simulation, behavioural quadrature plant): detector_offset_residual (+0.6°/-0.4°) ready at 7.75 µs with 0.72°, printed as `MISS detector_offset_residual: 1 checks failed, ready after 7.75 us, quadrature error 0.72 deg`, and detector_offset (+0.5°/-0.5°) ready at 7.88 µs with 0.14°. failures 1, cases 22, 27.8 CPU seconds.

# model: the detector offsets cost more than the bench's CPU room

**Seen.** The model bench now measures qdet's chop-low and chop-high offsets at the
corner, on copies of the divider's phases, through the qdiv bench's own
`detector_offsets` and its deck. That one run took 89.3 CPU-s at tt and 84.9 CPU-s at
ss_hot, where the bench may grow by at most 40 CPU-s a corner (build/sim/model_tt_det,
build/sim/model_ss_hot; the machine was shared, and the band run took 76 to 79 CPU-s in
the same runs against 46 CPU-s on a quieter machine).

**Cause.** The deck runs six windows of the logic clock, one for each selection and
chop, about 58 ns in all, through about 250 kit devices. Its time step is held at
10 ps, and nearly every step is at that limit (5936 points). The offsets are read from
pulse edges about 0.9 ps a degree apart, so they need that step.

**Fix.** None found that reads the same figure for less. Each attempt ran the same
deck on the tt divider run's phases (build/sim/model_tt_det) by hand, through the same
function with one setting changed:

| Attempt | Change | sel 1, low / high (deg) | sel 2 | sel 3 | Gain (mV/deg) | CPU-s |
|---|---|---|---|---|---|---|
| reference | 5 ps step | +0.248 / +0.220 | +0.199 / +0.205 | +0.285 / +0.307 | 18.51 | 171.9 |
| as used | 10 ps step, as in the qdiv bench | +0.226 / +0.203 | +0.177 / +0.193 | +0.259 / +0.293 | 18.89 | 81.3 to 94.7 |
| 1 | 20 ps step | +0.127 / +0.076 | +0.088 / +0.219 | +0.167 / +0.140 | 21.01 | 46.6 |
| 2 | 15 ps step | +0.093 / +0.152 | +0.031 / −0.065 | +0.335 / +0.149 | 19.50 | 69.2 |
| 3 | 10 ps step on the KLU solver | same as 10 ps to 0.0001° | | | 18.89 | 66.5 and 94.7 |

The 10 ps step stays within 0.03° of the 5 ps reference. The 20 ps step moves the
offsets by up to 0.15° and the 15 ps step by up to 0.27°, which is as large as the
budget of ±0.3° that they are meant to check, so neither reads the same figure. KLU gave
the same offsets, and its two runs took 66.5 and 94.7 CPU-s as the machine's load
changed, so no saving could be shown. The bench therefore runs the deck at 10 ps and
stays over its room by 45 to 55 CPU-s a corner on the shared machine. The lever left is
a detector that is cheaper to simulate.

**Run.** The hand runs above (build/hand/det_tt_*), each of which called
`detector_offsets` from `benches/qdiv.py` with the model bench's runner.

# qdiv: untrimmed quadrature error under mismatch

**Seen.** The qdiv testbench at tt with 10 mismatch samples gives an untrimmed quadrature error of 1.8 to 15.6 deg (worst over 6.24, 6.4 and 6.6 GHz) and a lowest duty cycle of 45.9 %. Without mismatch the same run gives 0.03 deg and 49.9 to 50.0 %. The budget is 6 deg at 3 sigma and the trim reaches only about -10 to +8 deg, so several samples cannot be trimmed.

**Cause.** Much of the error is between phases that come from the same latch. In sample 1, i and ib are 164 deg apart instead of 180, and i has a duty cycle of 46.6 % while ib has 50.8 %, so the buffers add most of it. The first two buffer stages do not swing rail to rail at 3.2 GHz (the self-biased inverter output spans about 0.13 to 1.10 V at tt). A small trip-point offset in those stages therefore turns into several picoseconds of edge shift, and the smallest devices (2 um and 3 um NMOS) have the largest offsets.

**Fix.** Partly done. Followed stage by stage through one sample, each of the four inverters added 1 to 2.5 deg. The third stage is now AC-coupled and self-biased like the first, so its trip point follows the signal it is given and most of the offset of the first two stages stops there. With the same 10 samples the untrimmed error is now 1.13 to 6.03 deg (all four spacings at the three frequencies, rms 2.7 deg against 3.3 deg before) and the duty cycle 49.9 to 51.8 %. The worst sample still sits just above 6 deg and the rms is above the 2 deg that a 6 deg 3-sigma budget needs, although every sample lies inside the trim range. Doubling every buffer stage instead cut one sample only from 6.6 to 5.3 deg and pulled the ss_hot duty cycle down to 43 %, so it was not kept.

**Run.** qdiv testbench at tt with `--samples 10` (schematic), figures from benches/qdiv_post.py on each sample's folder, before and after the fix. Single-frequency probe runs at 6.4 GHz with the same seeds and every buffer node saved, for the stage-by-stage comparison.

# qdiv: untrimmed quadrature error under mismatch

**Seen.** The qdiv testbench at tt with 10 mismatch samples gives an untrimmed quadrature error of 1.8 to 15.6 deg (worst over 6.24, 6.4 and 6.6 GHz) and a lowest duty cycle of 45.9 %. Without mismatch the same run gives 0.03 deg and 49.9 to 50.0 %. The budget is 6 deg at 3 sigma and the trim reaches only about -10 to +8 deg, so several samples cannot be trimmed.

**Cause.** Much of the error is between phases that come from the same latch. In sample 1, i and ib are 164 deg apart instead of 180, and i has a duty cycle of 46.6 % while ib has 50.8 %, so the buffers add most of it. The first two buffer stages do not swing rail to rail at 3.2 GHz (the self-biased inverter output spans about 0.13 to 1.10 V at tt). A small trip-point offset in those stages therefore turns into several picoseconds of edge shift, and the smallest devices (2 um and 3 um NMOS) have the largest offsets.

**Fix.** Not done yet. The front of each buffer needs more swing and faster edges, which also cures the ss_hot failure, and larger devices in the first two stages.

**Run.** qdiv testbench at tt with `--samples 10` (schematic), figures from benches/qdiv_post.py on each sample's folder.

# qdet: stacks swapped by chop leave a larger residual under mismatch

**Seen.** We tried a detector in which chop also swaps the stacks that measure A to B and B to C. Two measuring stacks, X always on path n and Y always on path p, take their leading and trailing phases through transmission-gate pickers. With chop low X measures A to B and Y measures B to C, and with chop high the pickers give X the pair B, C and Y the pair A, B. A constant error of a stack, its chain, its path or the comparator then enters the two searches with opposite signs. Spare pickers keep one leading and one trailing load on every phase in every selection. Without mismatch the detector met every qdet row at tt. Under mismatch it was clearly worse than the committed fixed stacks. In the qdiv bench's three tt samples the chop means of the offsets reached -6.25 deg, all three searches ended in trim_fail, and the trimmed spacing read 5.53 to 11.01 deg. The committed cell reads 1.30 to 5.28 deg on the same samples, with offsets up to 4.4 deg.

| Cut | Change | Run | Result |
|---|---|---|---|
| 4a | pickers 1/2 um on a second phase stage of 3/6 um, four spare pickers into dummy switch gates, retiming from B through two tap stages, sinks 8/0.5 um | qdet bench, tt | gain 17.38 mV/deg, offsets -0.243 and -0.292 deg, residual -0.245 deg, phase 0.076 deg, no wrong decision, 2469 uW, 376 CPU-s |
| 4a | as above | qdet bench, ff_cold | gain 28.4 mV/deg, residual -0.109 deg, phase 0.067 deg, 6 wrong decisions (inputs end at 0.41 to 0.45 V and latch_cmp decides 0 every time), 2937 uW, 475 CPU-s |
| 4a | as above | qdet bench, ss_hot | the window never closed: the 1/2 um tap stage did not swing the retiming picker |
| 4b | tap stages 1/2 and 2/4 um | five-window hand deck, ss_hot | gain 8.7 and 8.1 mV/deg, balance -0.665 and -0.793 deg, residual -0.73 deg |
| 4c | spare pickers drive two more stacks, C to D and D to A, into a dump sink | five-window hand deck, tt | gain 21.6 and 21.9 mV/deg, residual -0.244 deg |
| 4c | as above | qdiv bench, tt and samples 1 to 3 | see the table below |
| 4d | no second phase stage, pickers 0.5/1 um on the input stage | five-window hand deck, tt | B reads 2.87 deg early in both chops, because the trailing chain from C runs 4.3 ps slower than the one from B |
| 4d | as above | detector deck of qdiv sample 1 | chop means -1.78, +6.29 and -5.59 deg |

Offsets of cut 4c in the qdiv bench, in degrees of B lateness for sel 1, 2 and 3 (the tt run used cut 4b, which differs only in the spare loads):

| Run | chop low | chop high | chop mean | quad_trimmed_deg | trim_done |
|---|---|---|---|---|---|
| tt | -0.320 -0.342 -0.350 | -0.320 -0.341 -0.350 | -0.32 to -0.35 | 0.829 | 1 |
| tt sample 1 | -7.112 +2.503 -7.827 | -4.207 +6.550 -3.180 | -5.66 +4.53 -5.50 | 11.013 | 0 |
| tt sample 2 | +1.533 -1.229 -7.319 | +5.941 +2.470 -5.189 | +3.74 +0.62 -6.25 | 8.228 | 0 |
| tt sample 3 | -3.835 +4.501 +0.739 | -5.473 +3.514 +0.989 | -4.65 +4.01 +0.86 | 5.532 | 0 |

The chop-low and chop-high offsets now differ by up to 4.6 deg, which is the stack and path part that the mean cancels. What is left is larger than the whole offset of the fixed stacks.

**Cause.** Chop cannot cancel any delay between a phase input and a picker output. The input stages act as real phase errors, and eight picker branches enter the mean of the two searches. In these cuts that path took 70 to 110 ps at tt (38 ps input stage, 39 ps second stage, 30 to 33 ps picker), because every phase drives eight picker branches and every picker node carries four branches and a stage. The kit's mismatch moves the length of every device by 2 nm sigma whatever its area, which alone is 2 to 3 % of a stage delay. With 70 to 110 ps of unshared path that gives 1 to 2 ps of sigma, and the picker gates run at a low overdrive, so they are worse than an inverter. The offsets also depend on the shape of the phases. With nominal devices, cut 4d reads -1.52, +0.22 and -0.48 deg on the copies of sample 1, whose duty cycles differ by 0.9 %, where the committed cell reads -0.34, +0.47 and +0.28 deg. We think the slow picker nodes carry part of each falling edge into the following rising edge. For a chop mean within 0.5 deg the unshared path would have to stay near 20 ps, and eight branches on each phase do not allow that within the load limit on the clock phases.

**Fix.** None kept. The committed fixed stacks stay, and the cut that swapped the stacks is not in the tree. The dump stacks of cut 4c did not change the tt residual (-0.17 deg with dummy gates in cut 4a's hand deck, -0.24 deg with the stacks), so the spare loads are not what sets the systematic part either. The topology only pays once the pickers sit on the phases with a delay of a few ps, which needs a much stronger input stage than the phase load allows.

**Run.** `signoff sim benches/qdet.toml qdet --corner tt --samples 0 --out build/qdet/tt` and the same for ff_cold and ss_hot (cut 4a, schematic). `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner tt --samples 3 --out build/sim/qdiv_samples` (cut 4b for tt and cut 4c for the samples, schematic and RTL, qdiv_cpu_s 139.3 to 181.7, detector_cpu_s 79.7 to 112.5). The hand decks are the qdet bench's deck cut to five windows (sel 1 at 0 deg with chop low and high, and at +1 deg with chop low and high, after the settling window), and the qdiv detector deck of sample 1 rerun with cut 4d, and with the committed cell and nominal devices. These runs used the qdet bench's former 10 ps step, which moves a reading by up to about 0.2 deg (doc/failures/qdet-bench-step.md), small against the sample offsets. CPU times were taken while the machine was shared. The committed cell took 119.8 CPU-s for the same five windows against 125.3 CPU-s for cut 4a.

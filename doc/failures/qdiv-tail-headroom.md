# qdiv: no division with the real bias and tank

**Seen.** With the bench changed to the bias cell's real vbn (100 uA into a 10u/0.5u diode, not 400 uA) and to the vco cell's own tank (0.52 V common mode, 0.42 V peak per side, not 0.7 V and 0.4 V), the divider with a vbn-mirrored tail stopped dividing at tt. All four latch outputs sat together near 1.0 to 1.1 V and every phase output stayed at a rail. A version with a 10x mirror (100u/0.5u tail) did the same.

**Cause.** The rails are gated straight from the tank. At the crossing the tank is only 0.52 V, so a rail conducts only with its source within about 0.1 V of ground. A current-source tail below the rails needs more than that, so it sits in triode and starves the latch, and the differential gain falls below what the master-slave loop needs to start and hold its state.

**Fix.** The tail is gone and the rails go to ground, as in the dynamic MCML latch of Yu, Fully-integrated CMOS building blocks for phase-locked loops in the multi-GHz range, section 7.2. The latch current is set by the rails and the clocked loads. An rppd load on each output (1u x 5u) holds the common mode and keeps the two latches out of the all-high/all-low state, which the tail did before. vbn is no longer used inside the cell. Rails are 16 um, track pair 8 um, hold pair 6 um and clocked loads 1 um.

**Run.** Hand-run probes of the qdiv testbench at 6.4 GHz (schematic, tt and ss_hot), then the qdiv testbench through signoff at tt.

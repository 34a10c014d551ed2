# model and pump: tank frequencies read slow at their own step

**Seen.** Every band map, gain fit and lock voltage of the model bench came from
transients at 3 ps, and the trapezoidal rule slows a tank by (ωh)²/12 there, 0.12 % or
7.8 MHz at 6.4 GHz. At tt the first band run with the correction read band 16 at vmid
at 6.39868 GHz, which is 6.40644 GHz with the run's own warping taken out. The lock voltage
that the model took for 200 MHz was therefore about 50 mV high, and its Kvco was read
on the wrong part of the cubic. The pump bench's lock run used 8 ps steps, where its
tank ran at 6.350 to 6.359 GHz, where its 3 ps band search had read 6.400 GHz at the
same lock voltage. bw_mhz and pm_deg were printed for the 200 MHz lock point only.

**Cause.** The step of each transient, not the circuit. The warping grows with the
square of the step, so the pump's 8 ps lock run lost 0.85 %, and the divider run at
5 ps loses 0.34 %.

**Fix.**

- The model bench corrects every tank frequency it reads by ω²Σh³/(12Σh) over the
  reading window's own time points (band map, gain fit, drift curves). The lock band
  and voltage, Kvco, the cold start's band search and the drift targets are now true.
  The divider run prints the tank at the lock point, read and true, as a check.
- bw_mhz and pm_deg are the worst over the 195, 200 and 205 MHz lock points, each on
  its cold start's band, at its own lock voltage, Kvco and pump current.
- The pump bench runs its lock run at 3 ps, the step of its band search, so its tank
  runs at the frequency the search read. Its spur takes the true Kvco, and its DC
  currents (cp_mismatch_pct and the pump's part of leak_ua) are read at the true lock
  voltage. The offset's own pump current is read at the lock run's voltage.

**Runs.** Model bench: `signoff sim -j 1 signoff/cooqclk.toml model --corner CORNER
--samples 0 --out build/sim/model_CORNER_before` on the tree before the change, and
`--out build/sim/model_CORNER` after it. Pump bench: the same with `pump` and
build/sim/pump_CORNER_before and build/sim/pump_CORNER. All on the schematics, the
loop figures from the model. The lock points before the change were not printed by
that bench. We recomputed them from the before runs' own files (bands, pump and divider
outputs) with the present lock-point code on the curve as read at 3 ps, which gives the
printed 200 MHz figures again to the last digit.

| Model bench | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| band nearest 6.4 GHz at vmid | 16 | 17 | 18 | 18 | 11 | 12 |
| vlock (V) | 0.6087 | 0.6378 | 0.5868 | 0.5136 | 0.6052 | 0.6496 |
| Kvco at vlock (MHz/V) | 152.7 | 153.6 | 165.9 | 161.6 | 137.9 | 143.3 |
| bw at 195, 200, 205 MHz (MHz) | 3.091, 3.306, 3.555 | 3.055, 3.317, 3.527 | 3.095, 3.324, 3.504 | 3.141, 3.267, 3.440 | 2.375, 3.249, 3.526 | 3.140, 3.355, 3.610 |
| pm at 195, 200, 205 MHz (deg) | 57.45, 57.23, 56.84 | 57.25, 56.94, 56.61 | 56.86, 56.23, 55.70 | 56.56, 56.24, 55.74 | 55.30, 56.79, 56.80 | 56.50, 56.58, 56.52 |
| bw_mhz as printed | 3.306 | 3.055 | 3.324 | 3.141 | 3.249 | 3.140 |
| pm_deg as printed | 57.23 | 56.61 | 56.23 | 55.74 | 56.79 | 56.50 |
| lock_us | 7.132 | 6.784 | 7.074 | 7.255 | 7.132 | 6.784 |
| tank at the lock point in the divider run, true (GHz) | 6.4171 | 6.4015 | 6.4167 | 6.4039 | 6.4087 | 6.4035 |

The after runs also carry the longer band dwells of "model: band map read before the
bank had switched off". The first runs with the correction alone (summaries in
build/model_CORNER_run1.out, their folders reused) gave vlock 0.5572, 0.5401 and
0.6678 V, bw_mhz 3.066, 3.130 and 3.142 and pm_deg 57.33, 55.84 and 56.42 at tt,
ss_hot and ff_cold, with the lock on bands 16, 18 and 12.

The bands of the three lock points are those of the cold starts: 26, 16 and 7 at tt
before against 26, 17 and 8 after, 27, 18 and 10 at ss_hot before against 27, 19 and
10 after, and 21, 11 and 1 at ff_cold before against 23, 12 and 2 after. At ff_cold the
195 MHz point before the change sat on band 21 at 0.478 V, low on the cubic, where
Kvco was 96 MHz/V and the margin 55.30°. With true frequencies the cold start picks
band 23 there and the point moves to 0.653 V.

| Pump bench | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| static_offset_ps (signed) | +4.072 | +5.897 | +6.444 | +5.848 | −1.608 | +2.192 |
| spur_dbc | −56.298 | −56.484 | −55.512 | −55.619 | −59.361 | −60.080 |
| cp_mismatch_pct (signed) | +0.0805 | +0.2508 | −0.0666 | +0.2571 | +0.3032 | +0.4552 |
| leak_ua | 0.0002 | 0.0002 | 0.0010 | 0.0011 | 0.0005 | 0.0005 |
| lock voltage of the search, true lock voltage (V) | 0.5615 | 0.5615, 0.5145 | 0.5233 | 0.5233, 0.4672 | 0.5929 | 0.5929, 0.5397 |
| tank in the lock run (GHz, read) | 6.3587 | 6.3994 | 6.3505 | 6.3953 | 6.3581 | 6.3968 |
| lock run, whole bench (CPU-s) | 28.6, 43.6 | 40.0, 53.1 | 23.4, 43.5 | 40.2, 55.6 | 27.7, 47.7 | 42.9, 59.4 |

The lock run at 3 ps costs 12 to 17 CPU-s more than at 8 ps, and the whole bench
took 53 to 59 CPU-s against 44 to 48 before. We found nothing to cut from it without
losing a figure: it already stops 0.3 ns after the second charge window, and each of
its two read cycles is needed for the worse-of offset. The currents at the true lock
voltage raise cp_mismatch_pct by 0.15 to 0.32 points, because the mismatch grows as
vctrl falls towards 0.3 V. At the lock run's voltage the same deck reads the figures
of the runs before.

At the crossing tt with bcs passives (`signoff sim benches/crossings.toml model --corner
tt_bcs --samples 0`, build/crossings/model_tt_bcs_before and model_tt_bcs) band 31
moves from 6.2789 to 6.2863 GHz at vmid. The cold start at 195 MHz ends in cal_fail on
band 31 before and after, and after the change the 195 MHz lock point has no lock
voltage, so bw_mhz and pm_deg are no longer printed there. The 200 MHz point gives
3.177 MHz and 56.34° (3.211 MHz and 56.03° before). The bank's bottom band is not the
model's to fix.

# Model bench at the crossings

The model bench ran once at the crossing ss, −40 °C and 1.14 V on this tree, outside
CI, with `signoff sim -j 1 signoff/cooqclk.toml model --corner ss_hot --at temp=-40
--samples 0 --out build/cross/model_ss_cold`. The other crossings were not rerun with
the detector offsets and the held drift ramp.

| Crossing | Figures | Run | CPU |
|---|---|---|---|
| ss, −40 °C, 1.14 V | bw_mhz 3.353, **pm_deg 54.77** (limit 55), lock_us 7.870, drift vctrl 0.478 to 0.787 V (window top 0.84 V), drift_in_window 1, tdiv 1.729 ns, tpump 0.770 ns, lock band 19 at 0.609 V, detector offsets +0.46 to +1.22° (chop low) and +0.66 to +1.78° (chop high), trim_settle_deg 0.28 | build/cross/model_ss_cold | 314 CPU-s, 85 of it the detector |

The phase margin misses by 0.23° because of the loop delay. With the same filter and
pump, tdiv would have to fall from 1.729 ns to 1.536 ns for 55°.

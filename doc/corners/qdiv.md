# qdiv at the crossings

The qdiv bench ran once at each crossing with the self-biased output stage and the wider
trim bank, with `--samples 0` and schematic netlists. The ss_hot and ff_cold corners
carry wcs and bcs passives, and the two tt crossings use `python3 benches/qdiv.py
--passives wcs|bcs`, since signoff's `--at` cannot move the passive corners.

| Crossing | quad_untrimmed_deg | detector_residual_deg | codes q, ib, qb | quad_trimmed_deg | duty_min_pct to duty_max_pct | trim step, code 0 and 63 (q) | qdiv_power_mw | tank cm, amplitude | Run | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V, wcs passives | 0.306 | not measured | not measured | **not measured** | 49.65 to 50.42 | 0.257 deg, -11.4 and +4.8 deg | 10.49 | 0.540 V, 0.446 V | `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold` | failed after the untrimmed runs |
| ff, 105 C, 1.14 V, bcs passives | 0.310 | 0.242 | 35, 35, 35 | 0.735 | 51.04 to 51.06 | 0.355 deg, -12.2 and +10.2 deg | 19.05 | 0.517 V, 0.465 V | `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdiv_ff_hot` | 87 s |
| tt, wcs passives | 0.330 | 0.267 | 35, 36, 35 | 1.011 | 50.44 to 50.60 | 0.451 deg, -16.2 and +12.3 deg | 20.91 | 0.536 V, 0.474 V | `python3 benches/qdiv.py --passives wcs` (build/cross/qdiv_tt_wcs) | 96 s |
| tt, bcs passives | 0.348 | 0.247 | 35, 36, 35 | 0.798 | 50.58 to 50.69 | 0.392 deg, -13.5 and +11.2 deg | 20.10 | 0.550 V, 0.514 V | `python3 benches/qdiv.py --passives bcs` (build/cross/qdiv_tt_bcs) | 126 s |

At ss, -40 C and 1.14 V the divider divides and holds its duty cycle, but the phases
swing only from 0.27 to 0.89 V at code 32 (the previous cell reached 0.16 to 0.99 V). The
bench copies each phase for the detector with its 20 to 80 % rise time, and no edge
crosses both of those levels, so the run stops before the detector and the search and
prints no quad_trimmed_deg. The tt run with wcs passives reads 1.011 deg after trim,
inside the 2 deg limit and just over the 1 deg stretch, because the search settles at
codes 35, 36 and 35 on the detector's +0.27 deg residual with a step of 0.45 deg.

# qdiv at the crossings

The qdiv bench ran once at each crossing with the self-biased output stage, with
`--samples 0` and schematic netlists. The ss_hot and ff_cold corners carry wcs and bcs
passives, and the two tt crossings use `python3 benches/qdiv.py --passives wcs|bcs`,
since signoff's `--at` cannot move the passive corners.

| Crossing | quad_untrimmed_deg | detector_residual_deg | codes q, ib, qb | quad_trimmed_deg | duty_min_pct to duty_max_pct | trim step, code 0 and 63 (q) | qdiv_power_mw | tank cm, amplitude | Run | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V, wcs passives | 0.100 | 0.866 | 56, 63, 56, **trim_fail** | **2.956** | 49.33 to 49.97 | 0.163 deg, -6.6 and +3.6 deg | 9.16 | 0.540 V, 0.446 V | `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold` | 134 s |
| ff, 105 C, 1.14 V, bcs passives | 0.064 | 0.225 | 36, 37, 36 | 0.760 | 51.00 to 51.02 | 0.210 deg, -6.9 and +6.3 deg | 14.42 | 0.517 V, 0.465 V | `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdiv_ff_hot` | 89 s |
| tt, wcs passives | 0.071 | 0.256 | 35, 36, 35 | 0.753 | 50.42 to 50.59 | 0.283 deg, -9.4 and +8.4 deg | 15.47 | 0.536 V, 0.474 V | `python3 benches/qdiv.py --passives wcs` (build/cross/qdiv_tt_wcs) | 105 s |
| tt, bcs passives | 0.108 | 0.227 | 36, 37, 36 | 0.868 | 50.55 to 50.65 | 0.239 deg, -7.9 and +7.2 deg | 15.25 | 0.550 V, 0.514 V | `python3 benches/qdiv.py --passives bcs` (build/cross/qdiv_tt_bcs) | 111 s |

The duty cycle holds at every crossing. At ss, -40 C and 1.14 V the late side of the trim
reaches only +3.6 deg, and the detector's offsets there drive ib to code 63, so the
search ends in trim_fail and the trimmed error reads 2.96 deg. The previous cell read
49.92 to 51.64 % and 2.52 deg there, with codes 47, 52 and 47 and no trim_fail.

tspc_div16 on the phases of this cell at the same crossing (`python3 benches/tspc.py
ss_cold GHZ --out build/tspc/final_ss_cold_GHZ`) counts 17 of 17 clocks at 3.28 GHz, on
a swing of 0.27 to 0.91 V, and none at 3.4 GHz (0.35 to 0.82 V), where the previous cell
still counted 18 of 18. The version with a 2.4 times trim bank left 0.33 to 0.83 V at
3.28 GHz and miscounted there (doc/failures/trim-reach-mismatch.md).

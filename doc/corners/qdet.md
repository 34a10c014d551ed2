# qdet crossings

All four crossings were run with the committed detector and the qdet bench with its 7 ps step, from the schematic netlists. `signoff sim --at` cannot move the kit's resistor and capacitor corners, so the passive crossings ran the bench script directly with the tt header's libraries swapped for res_wcs and cap_wcs, or res_bcs and cap_bcs.

| Crossing | Gain (mV/deg) | Residual (deg) | Phase sensitivity (deg) | Wrong decisions | Power (uW) | Run | CPU-s |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V | **8.78** | **+0.681** | **0.172** | **3** | 1670 | build/cross/qdet_ss_cold | 210.2 |
| ff, 105 C, 1.14 V | 16.42 | +0.261 | 0.056 | 0 | 1878 | build/cross/qdet_ff_hot | 225.2 |
| tt, wcs passives | 16.47 | +0.294 | 0.043 | 0 | 1972 | build/cross/qdet_tt_wcs7 | 227.7 |
| tt, bcs passives | 20.44 | +0.266 | 0.038 | 0 | 1988 | build/cross/qdet_tt_bcs7 | 215.8 |

Bold figures miss their row. The crossing with ss at -40 C fails on the same rows as ss_hot. The other three meet every row, the wcs passives by 0.006 deg on the residual.

The commands were `signoff sim signoff/cooqclk.toml qdet --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdet_ss_cold`, `signoff sim signoff/cooqclk.toml qdet --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdet_ff_hot`, and `SIGNOFF_HEADER=build/cross/qdet_tt_wcs7/header.spice SIGNOFF_NETLIST=build/cross/qdet_tt_wcs7/cells.spice SIGNOFF_VDD=1.2 SIGNOFF_DIR=build/cross/qdet_tt_wcs7 python3 benches/qdet.py` with the same for bcs. With the old 10 ps step the passive crossings read 0.110 and 0.156 deg against the logic clock phase (build/cross/qdet_tt_wcs, qdet_tt_bcs), which came from the step (doc/failures/qdet-bench-step.md).

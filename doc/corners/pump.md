# Pump bench at the crossings

The pump bench (benches/pump.py) was run once at each crossing with the pfd's own flip-flops (pfd_ff) in place. The two temperature and supply crossings went through `signoff sim -j 1 signoff/cooqclk.toml pump --samples 0` with `--corner ss_hot --at temp=-40 --at vdd=1.14` and `--corner ff_cold --at temp=105 --at vdd=1.14`. `--at` cannot move the kit's resistor and capacitor corners, so the passive crossings ran the bench script by hand with a copy of the tt header that loads res_wcs and cap_wcs, or res_bcs and cap_bcs. The kit flip-flop rows are the same commands with the pfd netlist of 39e61a1. All figures are from the schematic netlists, and offsets are div minus ref at the pfd pins.

| Crossing | pfd | static_offset_ps (signed) | spur_dbc | ref_to_pump_ns | cp_mismatch_pct | leak_ua | Run | CPU |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 1.14 V | pfd_ff | +12.13 | -53.6 | 0.804 | 0.40 | 0.0000 | build/cross/pump_ss_cold | 39.2 s |
| ff, 105 °C, 1.14 V | pfd_ff | -4.10 | -55.6 | 0.537 | 0.52 | 0.0014 | build/cross/pump_ff_hot | 33.8 s |
| tt, wcs passives | pfd_ff | +3.27 | -57.0 | 0.610 | 0.20 | 0.0001 | build/cross/hand/tt_wcs | 61.2 s |
| tt, bcs passives | pfd_ff | +4.34 | -55.1 | 0.604 | 0.05 | 0.0001 | build/cross/hand/tt_bcs | 63.2 s |
| ss, -40 °C, 1.14 V | kit | +3.96 | -55.7 | 0.778 | 0.40 | 0.0000 | build/cross/kit_ss_cold | 59.2 s |
| ff, 105 °C, 1.14 V | kit | -5.54 | -57.0 | 0.517 | 0.52 | 0.0014 | build/cross/kit_ff_hot | 51.8 s |

Every crossing meets the static_offset and ref_spur limits. Note that the nominal offset at ss, -40 °C moves from +4 to +12 ps with the new flip-flops. The extra load on refd that recentres tt slows the up path most where the gates are slowest, so the mismatch spread has less room at that crossing than at the three corners.

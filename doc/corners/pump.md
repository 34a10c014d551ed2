# Pump bench at the crossings

The pump bench (benches/pump.sp) ran once at each crossing, outside CI, on the schematics. The two passive crossings are hand runs of the bench's tt deck with the kit's corner libraries swapped, because `signoff sim --at` moves only vdd, temperature and parameters.

| Crossing | Lock voltage, band | static_offset_ps (signed) | cp_mismatch_pct (signed) | vctrl_leak_ua (signed) | spur_dbc | vctrl_cap_pf | ref_to_pump_ns | Run | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 1.14 V, wcs passives | 0.622 V, band 18 | -2.9 | -0.59 | +0.45 | -55.1 | 1.44 | 0.772 | build/cross/pump_ss_cold, `signoff sim --corner ss_hot --at temp=-40` | 178 s |
| ff, 105 °C, 1.14 V, bcs passives | 0.587 V, band 15 | -4.3 | +0.13 | +0.13 | -66.4 | 1.31 | 0.505 | build/cross/pump_ff_hot, `signoff sim --corner ff_cold --at temp=105 --at vdd=1.14` | 185 s |
| tt, wcs passives | 0.627 V, band 13 | -5.5 | -0.15 | +0.10 | -66.7 | 1.43 | 0.570 | build/cross/tt_wcs, hand run | 231 s |
| tt, bcs passives | 0.657 V, band 20 | -6.9 | -0.36 | +0.19 | -64.5 | 1.30 | 0.566 | build/cross/tt_bcs, hand run | 291 s |

Offsets are div minus ref at the pfd pins, and a positive leak flows into vctrl.

The static offset stays within 7 ps, the up/down match within 0.6 % and the spur at or below -55 dBc at every crossing. The leak reads 0.45 uA at ss and -40 °C, over the 0.4 uA target. The lock run reads it 16 to 21 ns after the tank starts, while the varactor gates are still settling, so it is larger than the settled current (0.005 uA after 60 ns in a long hand run at ss_hot). At ss and -40 °C the bench reads a Kvco of 320 MHz/V from its two tank runs on band 18, about twice the other corners. We have not checked it against the vco bench, and it only enters the spur figure.

The pump current follows the bias, which scales it with the filter resistor's corner (4.00 to 4.03 times the bias current in every run). Over the vctrl window it reads 346 to 351 uA at ss and -40 °C, 417 to 430 uA at ff and 105 °C, 367 to 373 uA with wcs passives and 443 to 452 uA with bcs passives, against 401 to 409 uA at tt, 337 to 345 uA at ss_hot and 478 to 484 uA at ff_cold. Only the tt runs (typical and wcs passives) and the ff, 105 °C crossing stay within 10 % of 400 uA.

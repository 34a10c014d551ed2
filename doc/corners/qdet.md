# qdet crossings

The passive crossings were run with the committed detector through the qdet bench script, with the tt header's resistor and capacitor libraries swapped for the kit's wcs or bcs ones, because `signoff sim --at` cannot move them. The two supply and temperature crossings are from the earlier runs named in signoff/pending (crossing_qdet). All figures come from the schematic netlists.

| Crossing | Gain (mV/deg) | Residual (deg) | Phase sensitivity (deg) | Wrong decisions | Power (uW) | Run | CPU-s |
|---|---|---|---|---|---|---|---|
| tt, wcs passives | 16.33 | +0.299 | 0.110 | 0 | 1973 | build/cross/qdet_tt_wcs | 197.5 |
| tt, bcs passives | 20.01 | +0.271 | 0.156 | 0 | 1989 | build/cross/qdet_tt_bcs | 194.1 |
| ss, -40 C, 1.14 V | 8.28 | +0.891 | 0.207 | 4 | | build/cross3/qdet_ss_cold2 | |
| ff, 105 C, 1.14 V | 16.2 | +0.301 | 0.088 | 0 | | build/cross3/qdet_ff_hot | |

Both passive crossings decide correctly and keep the residual within 0.3 deg, by 0.001 deg with wcs passives. Like the tt corner they miss the 0.1 deg row against the logic clock's phase. The passive runs were made by `SIGNOFF_HEADER=build/cross/qdet_tt_wcs/header.spice SIGNOFF_NETLIST=build/cross/qdet_tt_wcs/cells.spice SIGNOFF_VDD=1.2 SIGNOFF_DIR=build/cross/qdet_tt_wcs python3 benches/qdet.py`, and the same with bcs.

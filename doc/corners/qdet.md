# qdet crossings

None of the four crossings has been run yet. The qdet bench takes about 20 CPU-minutes a run, and the time went to the ss_hot failure (doc/failures/qdet-ss-hot-selectors.md). The detector already fails at ss_hot, so the crossing with ss at -40 C and the one with ff at 105 C and 1.14 V are expected to show the same selector failure until that is mended.

| Crossing | Command | Figures | Run | CPU |
|---|---|---|---|---|
| ss, -40 C, 1.14 V | `signoff sim signoff/cooqclk.toml qdet --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdet_ss_cold` | not run | | |
| ff, 105 C, 1.14 V | `signoff sim signoff/cooqclk.toml qdet --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdet_ff_hot` | not run | | |
| tt, wcs passives | hand deck: the tt run.sp with `res_wcs` and `cap_wcs` | not run | | |
| tt, bcs passives | hand deck: the tt run.sp with `res_bcs` and `cap_bcs` | not run | | |

`signoff sim --at` sets vdd, temp or a deck parameter, but not the kit's res and cap corners. The two passive crossings therefore need a hand deck, made by replacing the `cornerRES.lib res_typ` and `cornerCAP.lib cap_typ` lines of the tt run.sp.

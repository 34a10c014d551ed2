# Model bench at the crossings

Each crossing ran the model bench once, outside CI, on the schematics. The ss and ff
crossings ran through `signoff sim signoff/cooqclk.toml model --corner CORNER --at ...
--samples 0 --out build/cross/NAME`. `--at` moves only vdd, temp and parameters, not the
kit's res and cap sections, so the two tt crossings ran `python3 -m cooqclk.modelbench`
by hand with a header that loads mos_tt, dio_tt and res, cap and hbt at wcs or bcs
(vdd 1.2 V, 25 °C).

| Crossing | bw_mhz | pm_deg | lock_us | drift_vctrl_min_v, max_v | model_cpu_s | Run |
|---|---|---|---|---|---|---|
| ss, 1.14 V, −40 °C | not measured | not measured | not measured | not measured | | `--corner ss_hot --at temp=-40` |
| ff, 1.14 V, 105 °C | 3.374 | 55.23 | 7.132 | 0.404, 1.038 | 342 | `--corner ff_cold --at temp=105 --at vdd=1.14` |
| tt, wcs passives | 3.365 | 55.49 | 7.132 | 0.440, 1.002 | 334 | hand header, res/cap/hbt wcs |
| tt, bcs passives | 3.151 | 55.96 | 6.954 | 0.451, 1.004 | 377 | hand header, res/cap/hbt bcs |

At ss, 1.14 V and −40 °C the bench stops in its divider run: tspc_div16 on ck_i toggles
s0 twice and s1 once and then stands still, so div never rises within 18 ns, and the
bench has no divider delay to give the loop. The divider there is not the model's, and
the crossing is reported to the divider's owner. Bandwidth, phase margin and cold start
are met at the other crossings, with the margin as thin as at the corners. vctrl leaves
the pump's window in the drift runs at every crossing that ran, as at the corners.

# vco: the lowest band sits above 6.24 GHz with bcs passives

**Seen.** At tt with bcs passives the vco bench read f_low_ghz = 6.239 (band 31 at
vctrl = 0.3 V) and band 31 at vmid 6.2749 GHz, both at 3 ps before any correction
(`signoff sim benches/crossings.toml vco --corner tt_bcs --samples 0`, unchanged bench
and schematic, build/crossings/before_vco_tt_bcs). The fixed-step warping formula puts
band 31 at vmid at about 6.282 GHz. A 195 MHz reference asks for 6.24 GHz, and the
earlier crossing run of the model bench ended its 195 MHz cold start in cal_fail at
band 31 (Corners and crossings, Crossings of this tree).

**Cause.** The cap_cmim bank and the fixed capacitor both shrink by 10 % with bcs
passives, which lifts the whole map by about 120 MHz against tt. The bank covered
6.15 to 6.69 GHz at vmid at tt, and nothing was left at the bottom for that shift. The
top has little room either: band 0 at vmid at ff_cold is only about 6.586 GHz true, so
the map cannot simply be moved down.

**Fix.** The bank has to span more, and the fixed capacitor takes what the top can give:

- Every bank capacitor has 6.9 % more area (bit 0 from 3.182 um to 3.29 um square, bit 4
  from 11.26 um to 11.642 um), about 7 % more span at vmid. The switches and pull-downs
  keep their size, which should lower the branch Q by about 7 % (scaled, no AC run).
- The fixed capacitor goes from 7.617 um to 7.709 um square, which brings band 0 at vmid
  at ff_cold to 6.564 GHz.
- The varactor goes from 13.2 um to 13.5 um. Wider steps eat into drift_margin through
  half the widest step, and the extra gain gives some of it back through the reach.

The bench's map also waits longer after bits 2 to 4 flip (3.5 to 6 ns in place of 1 to
3.5 ns), because the codes read just after those flips were up to 5 MHz off a fit of the
bank at ss_hot and set the widest step.

| Attempt (limit) | Change | Corner | Result | Run |
|---|---|---|---|---|
| band bottom 1 | bank +8.5 % area, fixed 7.747 um, varactor 13.5 um | tt_bcs | f_bottom 6.2075, band 0 at vmid 6.7510 GHz. The fixed capacitor took band 0 at ff_cold to about 6.555 GHz (scaled from the tt_bcs shift, not run) | build/crossings/try1_vco_tt_bcs |
| band bottom 2 | bank +6.9 %, fixed 7.709 um | ff_cold | f_top 6.5638, f_high 6.6131 GHz | build/sim/try2_vco_ff_cold |
| drift margin 1 | same | ss_hot | drift_margin -0.94 MHz (reach 33.76, widest step 27.10 at code 6 to 7, drift -14.90) | build/sim/try2_vco_ss_hot |
| drift margin 2 | same, map waits 3.5 to 6 ns after bits 2 to 4 | ss_hot | drift_margin 0.11 MHz (reach 34.39, widest step 26.27 at code 1 to 2) | build/sim/try3_vco_ss_hot |
| band bottom 2 | same, map waits 3.5 to 6 ns | tt_bcs | f_bottom 6.2225 GHz | build/crossings/try3_vco_tt_bcs |
| drift margin 3 | same, bits 0 and 1 wait 1.2 ns after turning off | ss_hot, ss_cold | drift_margin -0.64 and -0.79 MHz (widest step 27.54 and 27.84 at code 4 to 5) | build/sim/try4_vco_ss_hot, build/crossings/try4_vco_ss_cold |

The third drift-margin attempt left the codes reached by turning bit 1 off 2 to 3 MHz low,
as before, and only moved which step read widest, so the bench went back to the waits of
the second. Those three attempts are the drift_margin record at ss. Its best figure is
the one of the second, and the map reads single codes to within about 3 MHz, so the margin at ss is
zero to within the bench's own error.

The runs of the final circuit are build/sim/vco_CORNER and build/crossings/vco_CROSSING
(`signoff sim signoff/cooqclk.toml vco --corner CORNER --samples 0` and `signoff sim
benches/crossings.toml vco --corner CROSSING --samples 0`, schematic). The runs before
are the unchanged bench and schematic in build/sim/before_vco_CORNER and
build/crossings/before_vco_CROSSING, whose readings are raw at 3 ps, about 7 to 9 MHz low.

| Corner | Band 31 at vmid before, raw (GHz) | f_bottom_ghz after, true | Band 0 at vmid before, raw (GHz) | f_top_ghz after, true | drift_margin_mhz before, after |
|---|---|---|---|---|---|
| tt | 6.1522 | 6.0978 | 6.6940 | 6.6768 | 10.47, 8.87 |
| ss_hot | 6.1595 | 6.0991 | 6.7743 | 6.7540 | 0.53, 0.11 |
| ff_cold | 6.1152 | 6.0677 | 6.5779 | 6.5637 | 6.13, 4.92 |
| ss, -40 C, 1.14 V | 6.1730 | 6.1123 | 6.7913 | 6.7710 | 0.58, **-0.50** |
| ff, 105 C, 1.14 V | 6.1770 | 6.1274 | 6.6552 | 6.6399 | 12.22, 12.00 |
| tt, wcs passives | 6.0399 | 5.9831 | 6.6200 | 6.6016 | 2.80, 1.12 |
| tt, bcs passives | **6.2749** | 6.2225 | 6.7757 | 6.7595 | 18.04, 16.71 |

Band 31 at vmid now sits 5 MHz under the 6.2275 GHz of band_bottom at tt with bcs
passives, and band 0 at vmid 3.7 MHz over 6.56 GHz at ff_cold, so both ends are used
up. The widest band step grew from 21.1 to 22.7 MHz at tt and from 24.8 to 26.3 MHz at
ss_hot, against a mean step of 18.7 and 21.1 MHz. Kvco at vmid went up by 2 to 5 %
(164.5 MHz/V at tt, 178.3 at ss, -40 C, 1.14 V), partly from the varactor and partly
because the lock band changed. The model bench, which measures the oscillator on its
own, was run on the new schematic at four corners (`signoff sim ... model --samples 0`,
schematic and model run):

| Corner | kvco_mhz_per_v at lock | bw_mhz | pm_deg | Cold starts at 195, 200, 205 MHz | Run |
|---|---|---|---|---|---|
| tt | 150.7 | 3.266 | 57.27 | ready on bands 22, 13, 5 | build/sim/model_tt |
| ss_hot | 170.6 | 3.404 | 55.87 | ready on bands 23, 15, 8 | build/sim/model_ss_hot |
| ss, -40 C, 1.14 V | 174.9 | 3.465 | 55.46 | ready on bands 24, 16, 8 | build/crossings/model_ss_cold |
| tt, bcs passives | 148.8 | 3.269 | 55.97 | ready on bands 30, 20, 10 | build/crossings/model_tt_bcs |

The phase margin at ss_hot is 0.36 deg under the 56.23 deg of the last CI run on the
earlier oscillator. The model bench reads its own band map raw at 3 ps, so its band
decisions are not on true frequencies yet.

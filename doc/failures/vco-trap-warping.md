# vco: every frequency in the vco bench read low by the trapezoidal step

**Seen.** The vco bench integrates at 3 ps with trap and took its band map, overlap, gain
and drift straight from the zero crossings of the tank. The design review (Review of the
corners, C5) found band 16 at tt 0.12 % (7.8 MHz, 1.25 counts) low against runs at a
finer step. The lowest band at tt with bcs passives read 6.239 GHz at vctrl = 0.3 V and
passed osc_low (unchanged bench, build/crossings/before_vco_tt_bcs), where the fixed-step
formula puts it at about 6.246 GHz.

**Cause.** Trap slows a lossless tank by (ωh)²/12 at a fixed step h. ngspice cuts the
step at every corner of the PWL drives, and a window that holds such a cut is off by up
to 0.045 % from the fixed-step figure, so a single factor per run is not good enough.

**Fix.** Every frequency that feeds a figure is now corrected by
1/(1 - ω²Σh³/(12Σh)), with the sums taken over the run's own time points between the
two crossings that bound the reading (two periods in the map and the gain, eight in the
drift runs). In the deck, the steps come from the time vector against itself shifted by
one point, a 0/1 mask from `ge` and `le` picks the window, and the ratio of two means
gives the sums. This is the same formula as `trap_warp` in the measurement package.
The bench prints the largest correction of the run (warp_max_mhz, also as a comment line)
and takes its step from the deck parameter tstep (3 ps unless set). settle_mhz stays a
raw difference of two periods, where the correction is under 0.01 MHz.

**Check.** The bench at tt ran once more at a quarter of the step (`signoff sim
signoff/cooqclk.toml vco --corner tt --samples 0 --at tstep=0.75p --out
build/sim/vco_tt_quarter`), on the same schematic as the 3 ps run in build/sim/vco_tt.

At 0.75 ps the correction itself is at most 0.56 MHz, so the finer run is close to true
on its own. The corrected 3 ps bands agree with the corrected 0.75 ps bands within
0.018 % at every code and level, 0.002 % on average:

| Reading | Worst band difference, 3 ps against 0.75 ps | Mean difference |
|---|---|---|
| 32 bands at vctrl = 0.3 V | 0.0096 % (code 25) | -0.0017 % |
| 32 bands at vmid | 0.0177 % (code 15) | -0.0020 % |
| 32 bands at vctrl = vdd - 0.3 V | 0.0166 % (code 5) | -0.0019 % |

| Figure | 3 ps, corrected | 0.75 ps, corrected |
|---|---|---|
| f_low_ghz | 6.06662 | 6.06700 |
| f_high_ghz | 6.72517 | 6.72522 |
| f_bottom_ghz | 6.09783 | 6.09855 |
| overlap_mhz | 52.96 | 52.77 |
| kvco_mhz_per_v | 164.5 | 166.7 |
| drift_mhz | -4.73 | -4.84 |
| drift_margin_mhz | 8.87 | 8.75 |
| warp_max_mhz | 8.98 | 0.56 |
| vco_cpu_s | 226 | 811 |

The corrections at 3 ps run from 8.5 MHz (ff_cold) to 9.4 MHz (ss, -40 C, 1.14 V) over
the seven corners and crossings. The gain differs by 1.3 %, nearly all of it in the down
sweep (149.1 against 152.8 MHz/V, band 14), while the correction moves a slope by only
about 0.4 %. The up and down sweeps of one run lie 30 MHz/V apart there, so the gain
carries a few percent of the bench's own settling either way.

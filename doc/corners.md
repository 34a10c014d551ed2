# Corners and crossings

Every row that needs no layout runs at tt, ss_hot and ff_cold in CI. Before the corners
count as closed, each block's shortest bench also runs once, outside CI, at the crossings
that the specification's ranges allow: ss at -40 °C and 1.14 V, ff at 105 °C and 1.14 V,
and tt transistors with wcs and with bcs passives. benches/crossings.toml defines these
four as corners of its own (ss_cold with wcs passives, ff_hot with bcs passives, tt_wcs
and tt_bcs), and `make -j4 crossings` runs the vco, qdiv, qdiv_span, pump, model and qdet
benches at each of them through `signoff sim benches/crossings.toml BENCH --corner
CROSSING --samples 0 --out build/crossings/BENCH_CROSSING`. That file is kept outside
signoff/, so CI does not run it. Passives are crossed only against typical transistors.
With slow transistors and bcs passives the lowest band does not reach 6.24 GHz, and with
fast transistors and wcs passives the highest band does not reach 6.56 GHz, so there the
reference range is narrower than 195 to 205 MHz. The table at the top of the page comes
from the extracted divider; the block sections further down keep the runs made on the
schematics while each block was designed, and say so. The model figures come from the
model bench's own block runs at the crossing.

## Crossings of this tree

The table comes from `make -j5 crossings` on the extraction of commit ea37312, the class-A
phase buffers. The model bench's four runs were repeated after its operating point was
set to start from gmin stepping (cooqclk/blocks.py), and read the same figures to the
last digit.

| Bench | Figure | ss_cold | ff_hot | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| vco | f_low / f_high (GHz) | 6.074 / 6.817 | 6.088 / 6.678 | 5.952 / 6.648 | 6.182 / 6.802 |
| vco | lowest / highest band at vmid (GHz) | 6.109 / 6.767 | 6.124 / 6.635 | 5.981 / 6.598 | 6.2175 / 6.752 |
| vco | overlap (MHz) | 57.0 | 56.1 | 50.1 | 60.2 |
| vco | kvco at vmid (MHz/V) | 162.1 | 179.1 | 174.4 | 161.4 |
| vco | drift (MHz) / drift_margin (MHz) | -14.68 / 0.18 | -6.76 / 13.07 | -8.17 / 1.99 | -1.51 / 17.17 |
| vco | tail_vds (V) | **0.140** | 0.211 | 0.214 | 0.181 |
| qdiv | quad_untrimmed / quad_trimmed (deg) | 1.47 / **2.80** | 1.10 / 1.02 | 1.45 / 0.60 | 1.22 / 0.46 |
| qdiv | duty (%) | 49.65 to 49.83 | 50.42 to 50.59 | 50.25 to 50.30 | 50.18 to 50.28 |
| qdiv | detector residual (deg) | 0.92 | 0.25 | 0.29 | 0.30 |
| qdiv_span | least swing (% of vdd) / duty error (%) / count errors | 91.28 / 0.36 / 0 | 98.21 / 0.59 / 0 | 98.51 / 0.30 / 0 | 98.27 / 0.28 / 0 |
| qdiv_span | fastest band searched (GHz) | 6.593 | 6.573 | 6.587 | 6.615 |
| pump | static_offset (ps) / spur (dBc) | 11.77 / -41.5 | 3.81 / -54.7 | 2.67 / -55.4 | 4.80 / -54.3 |
| model | bw (MHz) / pm (deg), worst lock point | 3.692 / 55.27 | 3.726 / 56.56 | 3.771 / 57.85 | 3.168 / 56.53 |
| model | tdiv (ns) | 1.430 | 0.707 | 0.861 | 0.845 |
| model | lock_us, worst of 195, 200, 205 MHz | 6.76 | 7.13 | 7.13 | 7.13 |
| model | drift vctrl (V) | 0.467 to 0.787 | 0.483 to 0.729 | 0.482 to 0.762 | 0.505 to 0.720 |
| qdet | residual (deg) / gain (mV/deg) | **0.681** / **8.78** | 0.261 / 16.42 | 0.294 / 16.47 | 0.266 / 20.44 |
| qdet | decisions wrong / phase sensitivity (deg) | **3** / **0.172** | 0 / 0.056 | 0 / 0.043 | 0 / 0.038 |
| | bench CPU (s): vco, qdiv, qdiv_span, pump, model, qdet | 160, 57, 67, 39, 114, 129 | 156, 58, 71, 41, 115, 128 | 156, 71, 69, 37, 116, 130 | 159, 55, 74, 38, 114, 126 |

Bold figures miss the limit of the row they would feed, and each stands in
signoff/pending with its reason.

At ss, -40 °C, 1.14 V the divider's phases keep 91 to 94 % of vdd of swing from 6.24 GHz
to band 8 at 6.593 GHz, the fastest band that the band search measures with a 205 MHz
reference there, and tspc_div16 on ck_i divides by exactly 16 at each frequency. The same
crossing is a row in CI (qdiv_cold_swing, qdiv_cold_duty and qdiv_cold_count). The qdiv
search finishes there but leaves 2.80 deg, because the detector reads 0.92 deg of
residual. The model reads a ck_i-to-div delay of 1.430 ns there, against 1.645 ns in the
earlier crossing run on the former schematic divider, and its phase margin at the worst
lock point is 55.27 deg, over its limit. The drift margin there reads +0.18 MHz, within the map's own error of about 3 MHz
of zero. The oscillator tail keeps 0.140 V against the plan's 0.15 V.

The pump bench's spur at ss, -40 °C reads -41.5 dBc because its gain comes from two
3 ns tank runs, 0.1 V apart on band 16, taken before the varactor gates settle, so the
spur is overstated (design review E6). The row is still met, and the gain reading was
left as it is.

## vco bench at the corners and crossings

The vco bench (benches/vco.sp) hangs the oscillator on the coil with its real
neighbours: qdiv at mid trim codes with a 200 fF spine on each phase and the clock-input
transistors of a tspc_div2 on every phase, the wire loads of spice/wires.sp, and vbp and
vvar from the bias cell, whose icp feeds a copy of the pump's reference input. vctrl is
driven through the filter's series resistor. After one start the band code is stepped in
Gray order in six passes (codes 0 to 15 and 16 to 31 at vctrl 0.3 V, vmid and vdd - 0.3 V
in turn), then the bands nearest 6.24, 6.4 and 6.56 GHz are swept up and down across vmid
for the local gain. Two more starts, at -40 and 105 C, give the drift of the band nearest
6.4 GHz at vmid. Every figure below is from the schematic netlists.

### True frequencies and the wider bank

Every frequency the bench turns into a figure is now true: each reading is corrected by
1/(1 - w^2 sum(h^3)/(12 sum(h))) over the run's own steps inside its window
(doc/failures/vco-trap-warping.md, where a run at 0.75 ps agrees within 0.018 %), and
warp_max_mhz prints the largest correction of the run. f_bottom_ghz and f_top_ghz are the
lowest and highest bands at vmid. The bank capacitors have 6.9 % more area, the fixed
capacitor is 7.709 um square and the varactor 13.5 um wide, so the lowest band at vmid
sits two counts under 6.24 GHz with bcs passives (doc/failures/vco-bank-bottom.md). The
map also waits 3.5 to 6 ns after bits 2 to 4 flip.

Runs: `signoff sim signoff/cooqclk.toml vco --corner CORNER --samples 0 --out
build/sim/vco_CORNER` and `signoff sim benches/crossings.toml vco --corner CROSSING
--samples 0 --out build/crossings/vco_CROSSING`.

| Corner | f_low_ghz | f_high_ghz | f_bottom_ghz | f_top_ghz | overlap_mhz | kvco at vmid | drift_mhz | least reach, widest step (MHz) | drift_margin_mhz | tail_vds_v | warp_max_mhz | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.0666 | 6.7252 | 6.0978 | 6.6768 | 52.96 | 164.5 | -4.73 | 31.21, 22.72 | 8.87 | 0.197 | 8.98 | 226 |
| ss_hot | 6.0647 | 6.7993 | 6.0991 | 6.7540 | 52.02 | 171.2 | -14.90 | 34.39, 26.27 | 0.11 | 0.176 | 9.28 | 209 |
| ff_cold | 6.0396 | 6.6130 | 6.0677 | 6.5637 | 53.30 | 157.4 | 6.44 | 27.77, 20.33 | 4.92 | 0.211 | 8.54 | 183 |
| ss, -40 C, 1.14 V (ss_cold) | 6.0782 | 6.8202 | 6.1123 | 6.7710 | 55.18 | 178.3 | -14.87 | 34.03, 26.82 | **-0.50** | **0.140** | 9.37 | 208 |
| ff, 105 C, 1.14 V (ff_hot) | 6.0919 | 6.6822 | 6.1274 | 6.6399 | 54.56 | 171.5 | -6.87 | 35.17, 20.10 | 12.00 | 0.212 | 8.81 | 196 |
| tt, wcs passives (tt_wcs) | 5.9550 | 6.6501 | 5.9831 | 6.6016 | 48.13 | 169.4 | -7.87 | 28.10, 25.71 | 1.12 | 0.214 | 8.69 | 194 |
| tt, bcs passives (tt_bcs) | 6.1872 | 6.8076 | 6.2225 | 6.7595 | 58.31 | 157.4 | -1.43 | 35.32, 21.84 | 16.71 | 0.181 | 9.32 | 188 |

Both ends of the bank are now used up: band 31 at vmid is 5 MHz under the 6.2275 GHz of
band_bottom at tt with bcs passives, and band 0 at vmid is 3.7 MHz over 6.56 GHz at
ff_cold. The wider steps cost drift_margin about a megahertz at ss, so it misses by
0.50 MHz at ss, -40 C, 1.14 V. The map reads single codes to within about 3 MHz of a fit
of the bank, so that margin is zero to within the bench's own error. The lock band is
14 at tt and 16 at ss, -40 C. At that crossing the down sweep of band 16 at vmid + 0.15 V
read 31 MHz/V, which sets kvco_min_mhz_per_v to 108.3 there; the gain at vmid is not
affected.

The tables below are from the earlier bank and raw 3 ps readings.

### Corners

Runs: `signoff sim signoff/cooqclk.toml vco --corner CORNER --samples 0 --out build/sim/vco_CORNER`
on the bank, varactor and replica vvar of doc/failures/vco-drift-margin.md (attempt 3).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_low_ghz | at most 6.24 | 6.120 | 6.125 | 6.087 |
| f_high_ghz | at least 6.56 | 6.742 | 6.819 | 6.627 |
| overlap_mhz | at least 1 | 53.95 | 51.35 | 52.99 |
| kvco_mhz_per_v at vmid | 150 +- 20 % (own check) | 158.9 | 167.2 | 151.9 |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | printed | 128.1, 172.9 | 143.0, 183.3 | 130.7, 156.2 |
| drift_mhz, -40 to 105 C | printed | -4.54 | -14.69 | 6.52 |
| least reach from vmid (MHz) | printed | 31.81 | 33.92 | 28.15 |
| widest band step at vmid (MHz) | printed | 21.20 | 24.82 | 18.53 |
| drift_margin_mhz | at least 0 | 10.43 | 0.56 | 6.12 |
| settle_mhz | printed | 2.55 | 2.10 | 2.37 |
| tail_vds_v | at least 0.15 (plan) | 0.199 | 0.177 | 0.209 |
| vco_power_mw | printed | 3.29 | 2.46 | 4.29 |
| vco_cpu_s | 300 (target) | 212 | 201 | 264 |

The lock band is 16 at tt, 18 at ss_hot and 11 at ff_cold. The bank steps by about 18 MHz a
code near 6.4 GHz at tt and by up to 21 MHz at its top. settle_mhz is the largest change
from the first to the second period of a map step's reading, so the map carries about
2 MHz of settling error. The gain is the mean of the up and down sweeps, each taken
against vctrl less the varactor gates' mean level. At tt, band 16 held still at
vmid +- 25 mV for 11 ns gave 156.4 MHz/V (hand run on the attempt 2 netlists), where
the bench read 157.6 and the old bench 157.5 on the same netlists
(doc/failures/vco-bench-cpu.md).

The runs before this design (old bench, rsil over rhigh vvar, 32 bands of about 30 MHz):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz, f_high_ghz | 5.984, 6.921 | 5.973, 7.034 | 5.965, 6.771 |
| overlap_mhz | 36.2 | 29.5 | 37.7 |
| kvco_mhz_per_v at vmid | 135.6 | 147.2 | 136.7 |
| drift_mhz | -13.85 | -19.81 | -4.44 |
| drift_margin_mhz | -15.77 | -22.22 | -5.33 |
| vco_cpu_s | 794 | 754 | 783 |

### Crossings

Runs: `signoff sim ... --samples 0 --out build/cross/NAME` with the settings below.

| Crossing | f_low_ghz | f_high_ghz | overlap_mhz | kvco at vmid (min, max) | drift_mhz | least reach, widest step (MHz) | drift_margin_mhz | tail_vds_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V (`--corner ss_hot --at temp=-40`, build/cross/vco_ss_cold) | 6.139 | 6.839 | 55.74 | 174.0 (148.8, 192.1) | -14.69 | 33.84, 24.75 | 0.53 | **0.140** | 222 |

The lock band there is 18, as at ss_hot. The map is taken at -40 C while drift_mhz is the
same two starts as at ss_hot, so the margin differs from ss_hot only through the reach and
the steps. The tail keeps 0.140 V, as before this work, under the 0.15 V that the plan asks
for at ss_hot. The other three crossings were not rerun on this design.

The earlier crossings of the old design, for reference. Their two passive crossings were
hand runs of the signoff tt deck with `res_wcs`/`cap_wcs` or `res_bcs`/`cap_bcs` in its
library lines (build/cross/vco_tt_wcs and vco_tt_bcs), made before benches/crossings.toml
gave those crossings corners of their own.

| Crossing | f_low_ghz | f_high_ghz | overlap_mhz | kvco at vmid | drift_mhz | drift_margin_mhz | tail_vds_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V (`--corner ss_hot --at temp=-40`) | 5.988 | 7.060 | 34.5 | 156.8 | -19.74 | **-21.44** | **0.140** | 727 |
| ff, 105 C, 1.14 V (`--corner ff_cold --at temp=105 --at vdd=1.14`) | 6.011 | 6.835 | 35.5 | 156.5 | -18.36 | **-19.16** | 0.212 | 677 |
| tt, passives wcs (hand run) | 5.869 | 6.870 | 31.4 | 153.6 | -15.48 | **-21.81** | 0.214 | 692 |
| tt, passives bcs (hand run) | 6.107 | 6.977 | 41.5 | 137.2 | -11.99 | **-9.17** | 0.180 | 728 |

### Bias cell outputs

vvar now comes from a weak-inversion replica of the varactor (sg13_lv_nmos 320 um by
0.5 um, about 10 uA through an 8 kOhm feed from the switched top) over a tap of rppd over
rhigh at 0.73 of vdd. An operating point of the bias cell alone, with icp held at 0.4 V,
gives:

| Process, vdd | Temperature (C) | icp (uA) | vbp (V) | vbn (V) | vmid (V) | tap (V) | vvar (V) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 103.4 | 0.5514 | 0.4605 | 0.5967 | 0.9050 | 1.1681 |
| tt, 1.2 V | 25 | 102.2 | 0.5601 | 0.4430 | 0.5964 | 0.8833 | 1.1221 |
| tt, 1.2 V | 105 | 100.5 | 0.5854 | 0.4207 | 0.5969 | 0.8563 | 1.0448 |
| ss, wcs, 1.14 V | -40 | 89.1 | 0.4687 | 0.4963 | 0.5660 | 0.8798 | 1.1172 |
| ss, wcs, 1.14 V | 105 | 86.5 | 0.5020 | 0.4526 | 0.5658 | 0.8273 | 1.0373 |
| ff, bcs, 1.26 V | -40 | 121.0 | 0.6356 | 0.4271 | 0.6284 | 0.9242 | 1.1853 |
| ff, bcs, 1.26 V | 105 | 117.9 | 0.6696 | 0.3930 | 0.6296 | 0.8699 | 1.0363 |

vvar falls 123 mV from -40 to 105 C at tt, 80 mV at ss and 149 mV at ff. At ss and -40 C
only 23 mV is left across the feed, which is why the ss fall is the smallest. In the
running oscillator vvar stays within about 1 mV of these operating points (1.1232 V at tt
in the vco bench). The replica's 10 uA and the tap's 92 uA add about 0.12 mW to the bias cell.

### Fault

The planted bank-bit swap (tests/faults/vco_band_bits_swapped.patch, regenerated against
the present schematic with the same swap of band3 and band4 on the switches, inverters and
pull-downs) applied to a copy of the tree gives overlap_mhz = -79.44 at tt (limit at least
1), so osc_overlap fails as it should. drift_margin_mhz reads -107.2 there, with a widest
step of 256 MHz (`signoff sim signoff/cooqclk.toml vco --corner tt --samples 0` in the
copy, 242 CPU s).

On the wider bank and the bench on true frequencies, the patch was regenerated once more
with the same swap. In a copy of the tree it gives overlap_mhz = -88.64 at tt and
drift_margin_mhz = -117.97, because band 16 at vmid now sits 276 MHz above band 15, the
only place where the band code runs the wrong way (build/sim/fault_vco_tt, 258 CPU s).

Since the divider was drawn this fault runs only in `signoff run --release`. It reruns
the vco bench at three corners, 346 to 379 CPU-s a run in the clean-clone CI run of
4eb241a, and the plan sizes faults to CI's budget. The pump fault below stands for the
circuits in every CI run.

## qdiv at the crossings

The qdiv bench was run once at each crossing with `--samples 0`, schematic netlists and
every detector offset at 0, after the output stage of the phase buffers went to P/N 1.65
(doc/failures/qdiv-duty-ss-cold.md). The two passive crossings of this section ran
through an option of the qdiv script, since removed, which wrote its own header with the
kit's res, cap and hbt corner libraries at tt. The crossings of this tree at the top of
the page replace them.

| Crossing | quad_untrimmed_deg | codes q, ib, qb | quad_trimmed_deg | duty_min_pct to duty_max_pct | duty_error_pct | trim step, code 0 and 63 (q) | qdiv_power_mw | tank cm, amplitude | Run | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V, wcs passives | 0.115 | 32, 31, 32 | 0.420 | 49.90 to 51.57 | 1.57 | 0.210 deg, -8.0 and +5.2 deg | 9.80 | 0.541 V, 0.446 V | `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold` | 119 s |
| ff, 105 C, 1.14 V, bcs passives | 0.084 | 32, 31, 32 | 0.420 | 50.41 to 50.49 | 0.49 | 0.214 deg, -7.2 and +6.3 deg | 14.14 | 0.514 V, 0.464 V | `signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdiv_ff_hot` | 57 s |
| tt, wcs passives | 0.089 | 32, 31, 32 | 0.530 | 49.73 to 50.03 | 0.27 | 0.283 deg, -9.5 and +8.3 deg | 15.18 | 0.534 V, 0.474 V | `python3 benches/qdiv.py --passives wcs` (build/cross/qdiv_tt_wcs) | 56 s |
| tt, bcs passives | 0.109 | 32, 31, 32 | 0.490 | 50.07 to 50.29 | 0.29 | 0.236 deg, -7.9 and +7.0 deg | 14.96 | 0.555 V, 0.515 V | `python3 benches/qdiv.py --passives bcs` (build/cross/qdiv_tt_bcs) | 60 s |

Every run divided by exactly 2 and the search finished with done and without fail, so
every crossing meets quad_trimmed (2 deg and the 1 deg stretch), the duty cycle of 47 to
53 % and trim_done.

The slow and cold crossing settles late. At 6.56 GHz the phases settle only after
9.1 ns, so each of its four driven runs found no settled window within 12 ns and ran
again for 16 ns, which is why it takes twice the CPU time of the others. Its curves also
drift by up to 0.29 deg within a code step (curve_settle_deg), but they predict the
trimmed spacings within 0.03 deg. Before the output stage was changed, the same crossing
read 53.2 to 57.7 % with a trim range of -3.5 and +1.3 deg on q.

## Pump bench at the crossings

The pump bench (benches/pump.py) ran once at each crossing, outside CI, on the schematics, while it was designed. The two passive crossings of this section were hand runs of the script with a header that loads the kit's res, cap and hbt corner libraries at tt. The crossings of this tree at the top of the page replace them.

| Crossing | Lock voltage, band | static_offset_ps (signed) | cp_mismatch_pct (signed) | leak_ua (signed) | spur_dbc | ref_to_pump_ns | Run | CPU |
|---|---|---|---|---|---|---|---|---|
| ss, -40 °C, 1.14 V, wcs passives | 0.577 V, band 17 | +10.2 | -0.51 | +0.00002 | -55.2 | 0.778 | build/cross/pump_ss_cold, `signoff sim --corner ss_hot --at temp=-40` | 57 s |
| ff, 105 °C, 1.14 V, bcs passives | 0.575 V, band 15 | -1.4 | +0.34 | +0.0015 | -61.2 | 0.516 | build/cross/pump_ff_hot, `signoff sim --corner ff_cold --at temp=105 --at vdd=1.14` | 55 s |
| tt, wcs passives | 0.671 V, band 13 | +2.3 | -0.20 | +0.0001 | -62.2 | 0.577 | build/cross/pump_tt_wcs, hand run | 68 s |
| tt, bcs passives | 0.671 V, band 20 | +1.6 | -0.35 | +0.0001 | -59.9 | 0.572 | build/cross/pump_tt_bcs, hand run | 66 s |

Offsets are div minus ref at the pfd pins, and a positive leak flows into vctrl. The leak is read in operating points at the lock voltage (doc/failures/pump-leak-settling.md).

The static offset stays within 10.2 ps, the up/down match within 0.6 % and the spur at or below -55 dBc at every crossing. At ss and -40 °C the bench reads a Kvco of 240 MHz/V from its two tank runs on band 16, well above the other corners. We have not checked it against the vco bench, and it only enters the spur figure.

The pump current follows the bias, which scales it with the filter resistor's corner. Over the vctrl window it reads 348 to 353 uA at ss and -40 °C, 420 to 434 uA at ff and 105 °C, 369 to 374 uA with wcs passives and 445 to 454 uA with bcs passives, against 403 to 410 uA at tt, 339 to 348 uA at ss_hot and 479 to 486 uA at ff_cold.

### Fault

tests/faults/cp_sink_short_length.patch draws the pump's down sink MN5 at its cascode's
0.5 um length instead of 1 um, at the same width. In a copy of the tree at 54f83f1 with
the patch applied, `signoff sim signoff/cooqclk.toml pump --corner CORNER --samples 0`
read these figures (schematics, runs not committed):

| Corner | cp_mismatch_pct | static_offset_ps (limit at most 20) | spur_dbc | CPU |
|---|---|---|---|---|
| tt | 17.5 | 86.2 | -47.8 | 114.6 s |
| ss_hot | 22.3 | 158.1 | -46.2 | 92.3 s |
| ff_cold | 13.4 | 49.1 | -51.5 | 117.4 s |

static_offset fails at every corner, and the spur still meets its -40 dBc. The sink
takes 13 to 22 % more than the up source, well under the twice that its W/L alone would
suggest; why was not traced, since the row fails either way. The fault costs
three pump runs, about a quarter of the vco bench's three.

## Model bench at the crossings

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

## qdet crossings

None of the four crossings has been run yet. The qdet bench takes about 20 CPU-minutes a run, and the time went to the ss_hot failure (doc/failures/qdet-ss-hot-selectors.md). The detector already fails at ss_hot, so the crossing with ss at -40 C and the one with ff at 105 C and 1.14 V are expected to show the same selector failure until that is mended.

| Crossing | Command | Figures | Run | CPU |
|---|---|---|---|---|
| ss, -40 C, 1.14 V | `signoff sim signoff/cooqclk.toml qdet --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdet_ss_cold` | not run | | |
| ff, 105 C, 1.14 V | `signoff sim signoff/cooqclk.toml qdet --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdet_ff_hot` | not run | | |
| tt, wcs passives | hand deck: the tt run.sp with `res_wcs` and `cap_wcs` | not run | | |
| tt, bcs passives | hand deck: the tt run.sp with `res_bcs` and `cap_bcs` | not run | | |

`signoff sim --at` sets vdd, temp or a deck parameter, but not the kit's res and cap corners. The two passive crossings therefore need a hand deck, made by replacing the `cornerRES.lib res_typ` and `cornerCAP.lib cap_typ` lines of the tt run.sp.

## tspc_div16 at the crossings

These runs clocked tspc_div16 from the schematic divider of their time, with its former
phase buffers. On the extracted divider the count at the crossings is the qdiv_span
figure at the top of the page.

Each crossing ran the divider check bench (`python3 benches/tspc.py CROSSING GHZ --out build/tspc/v1_CROSSING_GHZ`, described in doc/failures/tspc-slow-cold.md) once, outside CI, on the schematics with the kit's corner libraries. The ss and ff crossings carry the passives of their corner (wcs with ss, bcs with ff). The design is the one with the self-biased clock squarer, which puts a cap_cmim and an rhigh into tspc_div16 and its dummies, so the tt crossings with wcs and bcs passives were run as well.

| Crossing | Phase clock | Count check | ck duty | ck_i to div | Power | ck_i load | Run | CPU |
|---|---|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 °C | 3.12 GHz | 16 of 16 | 55.4 % | 1.728 ns | 838 µW | 9.47 fF | v1_ss_cold_3.12 | 103 s |
| ss, 1.14 V, -40 °C | 3.2 GHz | 16 of 16 | 57.0 % | 1.732 ns | 847 µW | 8.85 fF | v1_ss_cold_3.2 | 129 s |
| ss, 1.14 V, -40 °C | 3.3 GHz | 17 of 17 | not probed | 1.587 ns | 830 µW | 9.00 fF | v1_ss_cold_3.3 | 129 s |
| ss, 1.14 V, -40 °C | 3.4 GHz | 18 of 18 | 55.4 % | 1.500 ns | 745 µW | 8.19 fF | v1_ss_cold_3.4 | 118 s |
| ss, 1.14 V, -40 °C | 3.5 GHz | **8 of 17** | 36.8 % | 1.526 ns | 535 µW | 7.49 fF | v1_ss_cold_3.5 | 126 s |
| ff, 1.14 V, 105 °C | 3.3 GHz | 16 of 16 | 50.7 % | 0.999 ns | 965 µW | 9.68 fF | v1_ff_hot_3.3 | 117 s |
| ff, 1.14 V, 105 °C | 3.4 GHz | 17 of 17 | 50.7 % | 0.999 ns | 994 µW | 10.01 fF | v1_ff_hot_3.4 | 124 s |
| tt, wcs passives | 3.4 GHz | 17 of 17 | 50.2 % | 1.142 ns | 1050 µW | 9.82 fF | v1_tt_wcs_3.4 | 152 s |
| tt, bcs passives | 3.4 GHz | 17 of 17 | 50.7 % | 1.141 ns | 1054 µW | 9.60 fF | v1_tt_bcs_3.4 | 118 s |

In those runs the divider counted at 3.4 GHz at every crossing, and from 3.12 to 3.4 GHz at ss and -40 °C. At ss and -40 °C it miscounted at 3.5 GHz, where ck_i from the schematic qdiv of that time swung only from 0.46 to 1.01 V.

The model bench, which stopped in its divider run at this crossing before, now runs through (`signoff sim signoff/cooqclk.toml model --corner ss_hot --at temp=-40 --samples 0 --out build/cross/model_ss_cold`, 394 CPU-s). It reads a ck_i-to-div delay of 1.666 ns, bw_mhz 3.374, lock_us 7.91 and pm_deg 54.43, under its limit of 55°, with lock band 17 at 0.550 V and a drift run from 0.424 to 0.977 V.

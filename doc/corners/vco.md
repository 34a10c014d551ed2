# vco bench at the corners and crossings

The vco bench (benches/vco.sp) hangs the oscillator on the coil with its real
neighbours: qdiv at mid trim codes with a 200 fF spine on each phase and a tspc_div2 on
every phase, the wire loads of spice/wires.sp, and vbp and vvar from the bias cell, whose
icp feeds a copy of the pump's reference input. vctrl is driven through the filter's
series resistor. After one start the band code is stepped in Gray order in six passes
(vctrl at 0.3 V, vmid and vdd - 0.3 V for each half of the bank), then the bands nearest
6.24, 6.4 and 6.56 GHz are swept up and down across vmid for the local gain. Two more
starts, at -40 and 105 C, give the drift of the band nearest 6.4 GHz at vmid. Every figure
below is from the schematic netlists.

## Corners

Runs: `signoff sim signoff/cooqclk.toml vco --corner CORNER --out build/sim/vco_CORNER`.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_low_ghz | at most 6.24 | 5.984 | 5.973 | 5.965 |
| f_high_ghz | at least 6.56 | 6.921 | 7.034 | 6.771 |
| overlap_mhz | at least 1 | 36.2 | 29.5 | 37.7 |
| kvco_mhz_per_v at vmid | 150 +- 20 % (own check) | 135.6 | 147.2 | 136.7 |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | printed | 109.1, 159.3 | 120.6, 166.1 | 88.1, 140.7 |
| drift_mhz, -40 to 105 C | printed | -13.85 | -19.81 | -4.44 |
| least reach from vmid (MHz) | printed | 24.5 | 27.4 | 22.3 |
| widest band step at vmid (MHz) | printed | 40.3 | 47.0 | 33.9 |
| drift_margin_mhz | at least 0 | **-15.77** | **-22.22** | **-5.33** |
| settle_mhz | printed | 4.0 | 3.8 | 3.8 |
| tail_vds_v | at least 0.15 (plan) | 0.199 | 0.177 | 0.209 |
| vco_power_mw | printed | 3.27 | 2.43 | 4.28 |
| vco_cpu_s | 180 (target) | **794** | **754** | **783** |

The lock band is 16 at tt, 17 at ss_hot and 12 at ff_cold. settle_mhz is the largest
difference between the two halves of a map step's four-period window, so the map carries
a few MHz of settling and crossing-time error. The gain is the mean of the up and down
sweeps, which differ by up to 30 % where a bank is still settling.

## Crossings

Runs: `signoff sim ... --samples 0 --out build/cross/NAME` with the settings below. The
sign-off tool's `--at` moves only vdd, temperature and parameters, not the kit's resistor
and capacitor corners, so the two passive crossings are hand runs of the signoff tt deck
with `res_wcs`/`cap_wcs` or `res_bcs`/`cap_bcs` in its library lines
(build/cross/vco_tt_wcs and vco_tt_bcs).

| Crossing | f_low_ghz | f_high_ghz | overlap_mhz | kvco at vmid | drift_mhz | drift_margin_mhz | tail_vds_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V (`--corner ss_hot --at temp=-40`) | 5.988 | 7.060 | 34.5 | 156.8 | -19.74 | **-21.44** | **0.140** | 727 |
| ff, 105 C, 1.14 V (`--corner ff_cold --at temp=105 --at vdd=1.14`) | 6.011 | 6.835 | 35.5 | 156.5 | -18.36 | **-19.16** | 0.212 | 677 |
| tt, passives wcs (hand run) | 5.869 | 6.870 | 31.4 | 153.6 | -15.48 | **-21.81** | 0.214 | 692 |
| tt, passives bcs (hand run) | 6.107 | 6.977 | 41.5 | 137.2 | -11.99 | **-9.17** | 0.180 | 728 |

The bank covers 6.24 to 6.56 GHz with overlap, and the gain at vmid stays within
150 MHz/V +- 20 %, at every crossing. At ss and -40 C the tail keeps only 0.140 V, under
the 0.15 V that the plan asks for at ss_hot. drift_margin_mhz is missed everywhere.

## Bias cell outputs

vvar now comes from an rsil resistor over an rhigh resistor in place of the rppd string.
The other outputs were checked with an operating point of the bias cell alone, loaded
with the pump's reference input and the oscillator tail, before and after the change.

| Corner | icp (uA) | vbp (V) | vbn (V) | vmid (V) | vvar before (V) | vvar after (V) |
|---|---|---|---|---|---|---|
| tt, 25 C | 101.56 / 101.55 | 0.5599 / 0.5599 | 0.4431 / 0.4431 | 0.5973 / 0.5973 | 1.1207 | 1.1208 |
| tt, -40 C | 102.45 / 102.44 | 0.5513 / 0.5513 | 0.4606 / 0.4606 | 0.5975 / 0.5974 | 1.1217 | 1.1407 |
| tt, 105 C | 100.08 / 100.06 | 0.5852 / 0.5852 | 0.4209 / 0.4209 | 0.5977 / 0.5976 | 1.1199 | 1.0906 |
| ss_hot | 85.93 / 85.91 | 0.5017 / 0.5018 | 0.4528 / 0.4528 | 0.5670 / 0.5669 | 1.0621 | 1.0413 |
| ff_cold | 120.14 / 120.13 | 0.6355 / 0.6355 | 0.4271 / 0.4271 | 0.6287 / 0.6287 | 1.1799 | 1.1934 |

icp moves by at most 0.02 %, and vbp, vbn and vmid by at most 0.11 mV.

## Fault

The planted bank-bit swap (tests/faults/vco_band_bits_swapped.patch) applied to a copy of
the tree gives overlap_mhz = -192.7 at tt (limit at least 1), so osc_overlap fails as it
should (767 CPU s; run before the gain sweeps got their end holds, which leaves the map
and the overlap unchanged).

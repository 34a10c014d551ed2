# vco: drift margin below zero

**Seen.** After the rsil over rhigh vvar divider (attempt 1, doc/failures/vco-temperature-drift.md),
drift_margin_mhz read -15.8 at tt, -22.2 at ss_hot and -5.3 at ff_cold. At tt the least
reach of the vctrl window from vmid was 24.5 MHz and the widest band step 40.3 MHz, so even
without drift the margin would have been -1.9 MHz. The bank covered 5.98 to 6.92 GHz at tt,
where 6.24 to 6.56 GHz at every corner is all the loop needs.

**Cause.** Three terms were too large at once:

- The unit step was 30 MHz on average and reached 40 MHz at tt, so half a step ate most of
  the reach.
- The old map read some codes before their bank had settled. A large bit that turns on
  leaves a tail of several MHz, and its bank node took up to 8 ns to climb back through a
  21 kOhm pull when it turned off. A reading taken in such a tail shortens the reach on one
  side and widens a step.
- vvar fell only 50 mV from -40 to 105 C, where about 150 mV would cancel the tank's drift
  at tt. A divider this close to vdd cannot give more.

**Fix.** Attempt 2 changed the bank, the varactor and the vvar source together:

- Bank capacitors at about 0.6 of their old size (15.7, 27.6, 50, 97 and 192 fF per side),
  with bits 0 and 1 drawn 1.3 and 1.15 times their binary share, because at binary size
  the tt map gave them 0.77 and 0.87 of it. Switches scale with their capacitor, so the
  branch Q stays near 35 at ss_hot (scaled from the AC run of
  doc/failures/vco-bank-switch-q.md, not rerun). The fixed tank capacitor grew from 5.9 um to 7.66 um square to bring band 16 back
  to 6.4 GHz at tt.
- Pulls of 21, 21, 16, 8 and 4 kOhm on bits 0 to 4, so every bank node recharges in about
  0.6 ns after its bit turns off.
- Varactor 13.2 um in place of 12 um.
- vvar from a weak-inversion replica of the varactor (sg13_lv_nmos 320 um by 0.5 um, 10 uA
  from an 8 kOhm feed) over a 0.73 vdd tap of rppd. Its Vgs falls with temperature like the
  varactor threshold, and vvar fell 77 mV from -40 to 105 C at tt (operating point of the
  bias cell alone).

Attempt 3 made the tap's lower resistor rhigh, which falls with temperature, so vvar falls
123 mV at tt, 80 mV at ss and 149 mV at ff (bias cell alone, 1.168 to 1.045 V at tt).
The first ss_hot run of attempt 3 then showed a settling error of 19.8 MHz on code 3, read
0.75 ns after bit 1 turned on. The bank pull-downs, scaled down with the capacitors, were
too weak there, so the pull-downs were doubled to about 29 um per pF of branch capacitor.
The first codes of the vmid and vhigh passes were then still settling 5 ns after their
level change at ss_hot (code 0 read 29.4 MHz below vmid, against 37 to 41 MHz
for codes 4 to 11), so the bench now gives each level change 8 ns. Last, the fixed tank
capacitor went from 7.66 um to 7.617 um square, because the larger pull-downs had moved
band 15 nearer 6.4 GHz than band 16 at tt.

| Attempt | Corner | Least reach (MHz) | Widest step (MHz) | drift_mhz | drift_margin_mhz | Run |
|---|---|---|---|---|---|---|
| 1 | tt, ss_hot, ff_cold | 24.5, 27.4, 22.3 | 40.3, 47.0, 33.9 | -13.85, -19.81, -4.44 | -15.77, -22.22, -5.33 | old bench, doc/corners.md |
| 2 | tt | 31.85 | 24.00 | -11.15 | 2.45 | new bench on the attempt 2 netlists (build/hand/newbench_tt) |
| 2 | ss_hot | 29.42 | 29.43 | -17.35 | -8.90 | build/sim/vco_ss_hot, map started after 3.5 ns |
| 2 | ff_cold | 27.74 | 18.15 | -2.87 | 9.55 | build/sim/vco_ff_cold |
| 3, first pull-downs | tt | 31.20 | 21.93 | -4.70 | 9.29 | build/sim/vco_tt |
| 3, first pull-downs | ss_hot | 29.34 | 31.92 | -14.86 | -7.74 | build/sim/vco_ss_hot |
| 3, pull-downs doubled | ss_hot | 29.59 | 24.16 | -14.73 | -3.47 | build/sim/vco_ss_hot, 5 ns level changes |
| 3, final | tt | 31.81 | 21.20 | -4.54 | 10.43 | build/sim/vco_tt |
| 3, final | ss_hot | 33.92 | 24.82 | -14.69 | 0.56 | build/sim/vco_ss_hot |
| 3, final | ff_cold | 28.15 | 18.53 | 6.52 | 6.12 | build/sim/vco_ff_cold |
| 3, final | ss, -40 C, 1.14 V | 33.84 | 24.75 | -14.69 | 0.53 | build/cross/vco_ss_cold |

drift_margin is now met at every corner, with little room at ss_hot. There the drift of
-14.7 MHz is the largest term, because at 1.14 V the replica's feed has only 23 mV left
at -40 C, so vvar falls 80 mV where it falls 123 mV at tt. ff_cold is overcompensated
(+6.5 MHz). The gain at vmid rose with the varactor to 158.9, 167.2 and 151.9 MHz/V at tt,
ss_hot and ff_cold, still inside 150 MHz/V +- 20 %, and the loop's bandwidth and phase
margin must be checked again with these figures.

**Run.** `signoff sim signoff/cooqclk.toml vco --corner CORNER --samples 0 --out build/sim/vco_CORNER`
(schematic) after each change, and operating points of the bias cell alone at -40, 25 and
105 C for the vvar figures.

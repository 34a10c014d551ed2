# pump bench: vctrl leak of 0.3 to 1.7 uA read while the varactor gates settle

**Seen.** CI's pump bench read a DC current on vctrl of 0.57 uA at tt, 0.30 at ss_hot and 0.69 at ff_cold, and up to 1.66 uA over the five mismatch samples, against the plan's 0.4 uA. The lock run read it 16 to 21 ns after the tank started, and the static offset took it in (0.57 uA over a 5 ns period is 7 ps at tt).

**Cause.** It is settling, not leak. We ran the tank deck alone (bias, oscillator, coil and divider with its loads, band 16) with vctrl held at the tt lock voltage of 0.679 V for 80 ns (hand run at tt, schematic, 68 CPU s). The current into vctrl was averaged over 30 whole tank periods, with the charge interpolated at the tank crossings that bound each window.

| Window start | Current into vctrl | Varactor gate DC minus vvar |
|---|---|---|
| 0.1 ns | 0.73 uA | -23.8 mV |
| 7.9 ns | 0.27 uA | -5.0 mV |
| 15.8 ns | 0.069 uA | -1.9 mV |
| 23.6 ns | 0.077 uA | -0.75 mV |
| 35.4 ns | 0.0070 uA | -0.19 mV |
| 55.1 ns | 0.0009 uA | -0.019 mV |
| 74.8 ns | 0.0002 uA | -0.002 mV |

The tank's common mode falls when it starts, which pulls the AC-coupled varactor gates about 24 mV below vvar. They recover through the gate rppd and vvar's divider and capacitor over about 40 ns, and the channel charge that follows them flows into vctrl. Between 19 and 32 ns the readings swing between -0.09 and +0.08 uA as the amplitude settles, then the current decays with the gate error and reaches 0.0002 uA, so no DC path of that size exists. An operating point with the tank unpowered reads 0.00002 uA from the oscillator at the same voltage. The same run on mismatch sample 1 at tt (its oscillator draw, band 15, vctrl at its lock voltage of 0.506 V) fell from 0.27 uA at 8 ns and 0.11 uA at 16 ns to within 0.03 uA of zero after 39 ns, with the gate error going from -21 to -0.006 mV.

Note that the average needs whole tank periods with interpolated ends. The varactors carry about 1 mA of tank current, so dropping the partial time steps at the two ends of a 1.6 ns window gave a steady 2.26 uA in the same run, which is wrong.

**Fix.** The bench reads the leak at the lock voltage in operating points: the oscillator's current with the tank unpowered (tank deck) and the pump's current with both sides off and en high (currents deck). The static offset takes the oscillator's part in, and the pump's own off current is already in its charge a cycle. leak_ua is their sum. No circuit change was needed.

| leak_ua (schematic) | tt | ss_hot | ff_cold | samples 1 to 5 at tt |
|---|---|---|---|---|
| before, lock run 16 to 21 ns | 0.57 | 0.30 | 0.69 | up to 1.66 |
| after, operating points | 0.0001 | 0.0009 | 0.0002 | 0.0002 at most |

**Run.** leak_long: the hand deck described above (build/prof/leak_long.sp), and leak_s1, the same deck with sample 1's header (build/prof/leak_s1.sp, 53 CPU s). Before: CI's pump bench on commit bb07f9e. After: the final runs listed in doc/failures/pump-offset-samples.md.

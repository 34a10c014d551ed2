# vco: the lock band drifts 21 MHz from -40 to 105 C

**Seen.** With vvar taken from a divider of rppd units (a fixed 0.93 of vdd), band 16 at
vmid fell from 6.3919 GHz at -40 C to 6.3877 GHz at 25 C and 6.3712 GHz at 105 C,
20.8 MHz in all (hand-run deck of the vco bench's circuit, one start at each
temperature, tt, schematic). The first full run of the new bench at tt
(`signoff sim signoff/cooqclk.toml vco --corner tt`, schematic) found the least reach of
the vctrl window from vmid at 24.5 MHz and the widest band step at 40.3 MHz, so
drift_margin_mhz would have been -22.7.

**Cause.** The tank capacitance grows with temperature, mostly above 25 C: the varactor
threshold falls and the core and divider parasitics grow. A vvar that tracks only vdd
leaves the varactor curve where it was.

**Fix.** vvar now comes from an rsil resistor over an rhigh resistor. rsil rises with
temperature and rhigh falls, so vvar drops 50 mV from -40 to 105 C at tt (1.141, 1.121
and 1.091 V) and the varactors give back part of the drift. The same hand-run deck then
gives -13.9 MHz at tt. We tried a PMOS in triode as the top leg, which gave only 42 mV
and was dropped. The top leg of a divider this close to vdd has only 80 mV across it,
so no element there can give the 150 mV that full cancellation needs at tt.

This divider was replaced later by a replica of the varactor over a temperature-dependent
tap (doc/failures/vco-drift-margin.md, attempts 2 and 3). With the divider, the
drift_margin row stayed unmet. Even with no drift at all, the tt bank left
24.5 - 40.3/2 - 6.25 = -1.9 MHz, because the steps at the bit 2 and bit 3 boundaries
reach 34 to 40 MHz and the lowest bands have less reach below vmid. The figures at each
corner are in doc/corners.md.

**Run.** Hand-run drift decks with the old and the new bias cell at tt, and the vco bench
at tt, ss_hot and ff_cold.

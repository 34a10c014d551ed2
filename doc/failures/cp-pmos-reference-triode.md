# cp: PMOS reference copy in triode at ss_hot

**Seen.** In the first cut the up current was 370 uA at vmid and fell to 314 uA at vctrl = 0.84 V at ss_hot (1.14 V, 105 °C), against 400 uA asked. Up and down differed by 21 % at the top of the window.

**Cause.** The NMOS copy that feeds the PMOS reference had its drain on the PMOS cascode gate, which sat at 0.29 V at ss_hot. That left the copy's cascode with 80 mV and put it in triode, so the PMOS side ran short of current. The narrow cascodes and 6 um / 20 um switches also ate most of the 0.3 V headroom at the window ends.

**Fix.** Wider PMOS references (40 um per quarter) lift the cascode gate, both cascodes are twice as wide at L = 0.5 um, the self-bias resistors drop to 1.4 kOhm, and the switches grow to 20 um (NMOS) and 56 um (PMOS).

**Run.** Hand DC sweep of vctrl with 100 uA into icp, up or dn held (cp alone, schematic, tt, ss_hot and ff_cold). After the fix the currents stay within 388 to 404 uA over 0.3 V to vdd - 0.3 V and up and down match within 3.4 % at every corner.

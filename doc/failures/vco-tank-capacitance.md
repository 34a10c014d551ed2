# vco: first cut ran at 9.4 GHz

**Seen.** The first schematic, with only the core, varactors and the 5-bit bank on the tank, oscillated at 9.39 GHz on code 16 at vctrl = 0.6 V (hand-run single-code transient, tt, schematic).

**Cause.** The plan's 0.77 pF of differential tank capacitance assumed that the core, bank and load parasitics would make up most of it. In the schematic they came to only about 0.36 pF differential on code 16.

**Fix.** Two fixed cap_cmim across outp/outn, turned opposite ways so that each side carries one bottom plate, now set the bank centre. With the wider core devices and switches that followed, code 16 covers 6.33 to 6.40 GHz over the vctrl window (benches/vco.sp, tt, schematic).

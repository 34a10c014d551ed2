# vco: tail out of headroom

**Seen.** With a 48 µm PMOS pair and a 120 µm tail, the tail carried 1.5 mA instead of 2.5 mA, and its Vds was 0.156 V at tt (hand-run single-code transient, tt, schematic). The slow corner would have been worse.

**Cause.** The tank common mode plus the PMOS pair's |Vgs| left too little of the supply for the tail, which then ran in triode.

**Fix.** The PMOS pair was widened to 256 µm (bulk on vtail) and the tail to 360 µm at L = 0.3 µm, fed as a 1:10 copy of a 280 µA diode. The tank now sits near 0.53 V instead of the 0.7 V that the plan expected, and the tail has 0.163 V at ss_hot (benches/vco.sp, ss_hot, schematic).

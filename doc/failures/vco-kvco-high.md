# vco: tuning gain too high and off centre

**Seen.** With a 20 µm by 0.5 µm varactor per side, the local gain on code 16 peaked at 245 MHz/V (vvar swept from 0.9 to 1.2 V, hand-run transients, tt, schematic). After the varactor was cut to 12 µm, the gain at vmid + 0.15 V was 112 to 120 MHz/V while it was 155 to 167 MHz/V at vmid - 0.15 V (benches/vco.sp, tt, vvar 1.05 V from a replica of one varactor finger).

**Cause.** The varactor area had been sized from the small-signal C-V curve, and the swing on the gate spreads the large-signal curve less than expected. A vvar 0.45 V above vmid put the steepest part of the curve below vmid. Lowering vvar moved it further down (95 MHz/V at vmid + 0.15 V). A replica held at a constant current then overshot at ss_hot (1.15 V, above the supply) because its Vgs rises with temperature faster than the varactor's threshold falls.

**Fix.** The varactor stays at 12 µm, and vvar is held exactly 0.5 V above vmid. The nine gain points then lie between 127.6 and 164.8 MHz/V over tt, ss_hot and ff_cold (benches/vco.sp, schematic).

# vco: tuning gain too high and off centre

**Seen.** With a 20 µm by 0.5 µm varactor per side, the local gain on code 16 peaked at 245 MHz/V (vvar swept from 0.9 to 1.2 V, hand-run transients, tt, schematic). After the varactor was cut to 12 µm, the gain at vmid + 0.15 V was 112 to 120 MHz/V while it was 155 to 167 MHz/V at vmid - 0.15 V (benches/vco.sp, tt, vvar 1.05 V).

**Cause.** The varactor area had been sized from the small-signal C-V curve, and the swing on the gate spreads the large-signal curve less than expected. The replica that makes vvar held the gate 0.45 V above vmid, which put the steepest part of the curve below vmid. Lowering vvar to 1.00 V moved it further down and the gain at vmid + 0.15 V dropped to 95 MHz/V.

**Fix.** The varactor stays at 12 µm, and the replica current was raised from 8 µA to 24 µA so that vvar sits about 0.53 V above vmid (1.13 V at tt). The gain then lies between 126 and 164 MHz/V at tt with 16 µA, and the final setting is reported by the bench at each corner.

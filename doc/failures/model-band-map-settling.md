# model: band map read before the bank had switched off

**Seen.** Once the model bench read true frequencies, its divider run still found the
tank 6.3 to 8.8 MHz above 6.4 GHz at the model's lock point, both true (tt +8.8,
ss_hot +8.6 and ff_cold +6.3 MHz, in the first runs with the correction, whose folders
the final runs reused). At tt that is 60 mV of vctrl.

**Cause.** Two parts, split by hand runs at tt on the bench's own oscillator deck
(schematics).

| Run | Band 16 at vmid, true | Lock voltage at 200 MHz | Folder |
|---|---|---|---|
| band run, dwells of 1.6 to 4.5 ns after each bit is cleared | 6.40644 GHz | 0.5572 V | first model run with the correction (summary in build/model_tt_run1.out, folder reused) |
| band run, dwells doubled | 6.41051 GHz | 0.5290 V | build/scratch/dwell |
| band run, dwells tripled | 6.41087 GHz | 0.5264 V | build/scratch/dwell3 |
| band 16 held from the start, read over 20 to 24 ns | 6.41182 GHz | | build/scratch/band16 |

- The bank's switch-off has a slow tail. Band 16 is reached by clearing bit 3 and was
  read 3 ns later, about 4 MHz below its settled value. The other codes of the chain
  moved by up to 8 MHz (code 0) with longer dwells.
- The divider run reads its tank from 5.3 to 7.5 ns after the start, while the varactor
  gates still settle. Band 16 held from the start at 0.5572 V read 6.40877 GHz there
  and 6.40496 GHz over 20 to 24 ns, about 4 MHz less.

**Fix.** Every dwell after a bit is cleared is doubled (3.2 to 9.0 ns). Tripled dwells
moved band 16 by only 0.36 MHz more and cost 68.6 CPU-s for the band run against
41.3 CPU-s doubled. The divider run is left as it is, because it reads delays and
positions, and its tank reading is only a check.

**Run.** The final model runs listed in the loop model document (build/sim/model_tt,
model_ss_hot and model_ff_cold). At tt band 16 reads 6.41051 GHz true at vmid, the lock
point moves to band 17 at 0.6378 V, and the divider run reads the tank 1.5 MHz above
6.4 GHz there. The band run took 50.2 CPU-s at tt against 36.0 to 45.5 CPU-s before.

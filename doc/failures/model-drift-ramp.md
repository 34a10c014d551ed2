# model: the drift run kept warming after its ramp

**Seen.** In the model bench's drift run at ss_hot the upper target ended at 0.846 V
against the pump's window top of 0.84 V, while the vco bench met drift_margin there
(0.56 MHz). vctrl reached 0.794 V at the end of the 2 µs warming ramp and then kept
climbing at about 63 mV/µs through the hold at 105 °C, to 0.857 V at the stop, with the
loop locked all the way (`signoff sim signoff/cooqclk.toml model --corner ss_hot
--samples 0 --out build/sim/model_ss_hot_base`, schematic and model run).

**Cause.** The oscillator's band frequency and gain follow B-source `pwl(time, ...)`
expressions from the −40 °C curve to the 105 °C curve. ngspice's pwl function does not
hold its last value. Past its last point it carries on along the last segment, so
during the 1 µs hold the band went on falling as if the part warmed to about 177 °C
(another 7.5 MHz at ss_hot). The hold was meant to let vctrl settle at 105 °C, and
instead it added half the drift again. The drift inputs themselves were right: the
model's own drift runs read −14.97 MHz on band 18 against −14.69 MHz in the vco bench.

**Fix.** Both expressions end with a point at twice the stop time that repeats the
105 °C value (`held_ramp` in `cooqclk/modelbench.py`, with a test that runs the source
in ngspice past its ramp). No change to the bias cell or the oscillator.

**Run.** A hand rerun of the ss_hot drift_high deck with the held ramp ended at 0.793 V
(build/hand/drift_high). The bench runs after the fix are listed in doc/model.md.

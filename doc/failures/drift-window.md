# vctrl leaves the pump's window when the part warms with its band held

**Seen.** With the band found at −40 °C held while the part warms to 105 °C, the
reference at the upper edge of the band's capture range (half the step to the next
band plus one count above the band at vmid) needs vctrl beyond vdd − 0.3 V. At tt the
loop ends at 0.998 V against 0.90 V, and at ss_hot it runs to 1.09 V against 0.84 V
and loses lock (`signoff sim ... model`, drift_high runs, model on the schematics'
measured band, gain and drift).

**Cause.** The band falls by 20.7 MHz (tt) and 27.6 MHz (ss_hot) from −40 to 105 °C at
vmid, while the window above vmid reaches only about 41 MHz at tt, less than half a
band step, one count and the drift together. This is the second review's case 4.

**Fix.** None in the model. The drift has to be taken up by the oscillator's bank and
vvar, and the model run repeats the check at every corner (drift_vctrl_min_v,
drift_vctrl_max_v and drift_in_window).

**Run.** On the present oscillator the drift is smaller (−13.2 MHz at tt, −20.6 MHz at
ss_hot, −3.2 MHz at ff_cold) and every drift run stays locked in the model, but vctrl
still ends at 0.912 V at tt against 0.90 V and at 1.063 V at ss_hot against 0.84 V.
ff_cold stays inside, 0.515 to 0.869 V against 0.96 V (`signoff sim
signoff/cooqclk.toml model --corner CORNER --samples 0 --out build/sim/model_CORNER`).

After the bank and vvar change the model still read 0.846 V at ss_hot against 0.84 V,
while drift_margin was met there. That last overshoot was the model's own: its warming
ramp ran on past 105 °C during the hold (doc/failures/model-drift-ramp.md).
